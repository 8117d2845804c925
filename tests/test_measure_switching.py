import numpy as np
import pytest

from measure import switching, tone
from measure.spicedata import MeasureError
from test_measure_post import printed_figures, write

FREQUENCY = 60e9
OMEGA = 2 * np.pi * FREQUENCY
FIRST, HOLD, CLOCK = 2e-9, 8e-9, 2e-9


def state_phase(state):
    # every state is 22.5 degrees behind the one before, state 8 and 9 with an error of their own
    return 40.0 - 22.5 * state + {8: 1.5, 9: -0.8}.get(state, 0.0)


def state_gain(state):
    return {8: 0.9, 9: 1.05}.get(state, 1.0)


def uneven_time(stop, seed=3):
    # steps of 0.3 to 1 ps, as the simulator's own control leaves them
    steps = np.random.default_rng(seed).uniform(0.3e-12, 1.0e-12, int(stop / 0.3e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def settling_signal(transitions, hold=HOLD):
    """Tone records for (before, after, phase tau, gain tau, gain error) strobed from FIRST on."""
    stop = FIRST + hold * len(transitions)
    time = uneven_time(stop)
    phase = np.full(len(time), state_phase(transitions[0][0]))
    gain = np.full(len(time), state_gain(transitions[0][0]))
    for index, (before, after, phase_tau, gain_tau, error) in enumerate(transitions):
        strobe = FIRST + index * hold
        after_strobe = time >= strobe
        elapsed = time[after_strobe] - strobe
        step = state_phase(after) - state_phase(before)
        phase[after_strobe] = state_phase(after) - step * np.exp(-elapsed / phase_tau)
        gain[after_strobe] = state_gain(after) * (1 + error * np.exp(-elapsed / gain_tau))
    source = 20e-3 * np.sin(OMEGA * time)
    output = 0.5 * gain * 10e-3 * np.sin(OMEGA * time + np.radians(phase)) + 1e-3
    return time, source, output


def write_run(folder, transitions, hold=HOLD, source_scale=1.0):
    time, source, output = settling_signal(transitions, hold)
    write(folder / "switching.txt", [("time", time), ("vsrc", source * source_scale), ("vout", output)])
    strobe = FIRST + hold * np.arange(len(transitions))
    write(folder / "strobes.txt", [
        ("transition", np.arange(len(transitions))), ("strobe", strobe), ("end", strobe + hold),
        ("before", [row[0] for row in transitions]), ("after", [row[1] for row in transitions]),
        ("clock", np.full(len(transitions), CLOCK)),
    ])


def expected(phase_step, phase_tau, gain_tau, error, hold=HOLD):
    # time for the phase to come within 1 degree and the gain within 0.1 dB of the fit that
    # ends the hold, which still holds the tail of the settling; that fit is centred half a
    # 6-period window before the end
    final = hold - 3 / FREQUENCY
    phase_time = -phase_tau * np.log(1 / abs(phase_step) + np.exp(-final / phase_tau))
    edge = 10 ** (0.1 / 20 if error > 0 else -0.1 / 20)
    tail = 1 + error * np.exp(-final / gain_tau)
    return max(phase_time, -gain_tau * np.log((edge * tail - 1) / error))


def run(capsys, folder, *options):
    code = switching.main(["--dir", str(folder), *options])
    out, err = capsys.readouterr()
    return code, printed_figures(out), out, err


def fails(capsys, folder, message, *options):
    code, figures, _, err = run(capsys, folder, *options)
    assert code != 0
    assert figures == {}
    assert "measure.switching:" in err and message in err, err


def test_sliding_fit_matches_the_phasor():
    time = uneven_time(1e-9)
    source = 20e-3 * np.sin(OMEGA * time)
    output = 3e-3 * np.cos(OMEGA * time - 0.7) + 2e-4 * np.cos(3 * OMEGA * time) + 1e-3
    centre, s21 = switching.sliding_s21(time, source, output, FREQUENCY, 6)
    index = np.searchsorted(centre, 0.5e-9)
    window = 6 / FREQUENCY
    reference = 2 * tone.phasor(time, output, FREQUENCY, centre[index] - window / 2, centre[index] + window / 2) / \
        tone.phasor(time, source, FREQUENCY, centre[index] - window / 2, centre[index] + window / 2)
    assert s21[index] == pytest.approx(reference, rel=2e-3)
    assert abs(s21[index]) == pytest.approx(0.3, rel=1e-3)
    assert np.degrees(np.angle(s21[index])) == pytest.approx(np.degrees(-0.7) + 90, abs=0.1)


def test_settling_read_back(tmp_path, capsys):
    # phase settles with a 1 ns time constant from a 180 degree step, gain with 0.8 ns from +20 %
    write_run(tmp_path, [(0, 8, 1e-9, 0.8e-9, 0.2)])
    code, figures, out, err = run(capsys, tmp_path)
    assert code == 0, err
    want = expected(state_phase(8) - state_phase(0), 1e-9, 0.8e-9, 0.2)
    assert figures["switch_time_0_8_ns"] == pytest.approx(want * 1e9, abs=0.1)
    assert figures["switch_time_ns"] == figures["switch_time_0_8_ns"]
    assert figures["phase_step_0_8_deg"] == pytest.approx(181.5, abs=0.1)
    assert figures["gain_step_0_8_db"] == pytest.approx(20 * np.log10(0.9), abs=0.01)
    assert "0 to 8: i1 straight to crossed, i2 straight to crossed, i3 straight to crossed" in out


def test_gain_that_settles_last(tmp_path, capsys):
    # a 24.8 degree step settles in 3.2 ns, the gain from 40 % low in 4.3 ns
    write_run(tmp_path, [(8, 9, 1e-9, 1.2e-9, -0.4)])
    code, figures, _, err = run(capsys, tmp_path)
    assert code == 0, err
    want = expected(state_phase(9) - state_phase(8), 1e-9, 1.2e-9, -0.4)
    assert want > expected(state_phase(9) - state_phase(8), 1e-9, 1.2e-9, -0.01) + 1e-9
    assert figures["switch_time_8_9_ns"] == pytest.approx(want * 1e9, abs=0.12)
    assert figures["phase_step_8_9_deg"] == pytest.approx(-22.5 - 2.3, abs=0.05)


@pytest.mark.parametrize("transitions", [
    [(0, 8, 1.2e-9, 0.5e-9, 0.1), (8, 0, 0.5e-9, 0.5e-9, 0.1)],
    [(0, 8, 0.5e-9, 0.5e-9, 0.1), (8, 0, 1.2e-9, 0.5e-9, 0.1)],
])
def test_worst_transition_in_either_order(tmp_path, capsys, transitions):
    write_run(tmp_path, transitions, hold=10e-9)
    code, figures, _, err = run(capsys, tmp_path)
    assert code == 0, err
    times = {}
    for before, after, phase_tau, gain_tau, error in transitions:
        times[f"{before}_{after}"] = expected(state_phase(after) - state_phase(before), phase_tau, gain_tau, error,
                                              hold=10e-9) * 1e9
        assert figures[f"switch_time_{before}_{after}_ns"] == pytest.approx(times[f"{before}_{after}"], abs=phase_tau / 10 * 1e9)
    slow = max(times, key=times.get)
    assert figures["switch_time_ns"] == figures[f"switch_time_{slow}_ns"]
    assert figures["phase_step_0_8_deg"] == pytest.approx(181.5, abs=0.1)
    assert figures["phase_step_8_0_deg"] == pytest.approx(178.5, abs=0.1)


def test_worst_of_none():
    with pytest.raises(MeasureError, match="no transitions"):
        switching.worst({})
    assert switching.worst({"0_8": 2e-9, "8_9": 3e-9}) == 3e-9
    assert switching.worst({"8_9": 3e-9, "0_8": 2e-9}) == 3e-9


def test_missing_files(tmp_path, capsys):
    write_run(tmp_path, [(0, 8, 1e-9, 0.8e-9, 0.2)])
    (tmp_path / "strobes.txt").unlink()
    fails(capsys, tmp_path, "strobes.txt: no such file")
    write_run(tmp_path, [(0, 8, 1e-9, 0.8e-9, 0.2)])
    (tmp_path / "switching.txt").unlink()
    fails(capsys, tmp_path, "switching.txt: no such file")
    fails(capsys, tmp_path / "nothing", "no such folder")


def test_garbled_files(tmp_path, capsys):
    write_run(tmp_path, [(0, 8, 1e-9, 0.8e-9, 0.2)])
    lines = (tmp_path / "switching.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    (tmp_path / "switching.txt").write_text("\n".join(lines) + "\n")
    fails(capsys, tmp_path, "line 501: a value is not a number")

    write_run(tmp_path, [(0, 8, 1e-9, 0.8e-9, 0.2)])
    lines = (tmp_path / "strobes.txt").read_text().splitlines()
    (tmp_path / "strobes.txt").write_text("\n".join(lines[:1] + [lines[1].rsplit(maxsplit=1)[0]]) + "\n")
    fails(capsys, tmp_path, "5 columns where the header names 6")


def test_strobe_table_that_does_not_match(tmp_path, capsys):
    write_run(tmp_path, [(0, 8, 1e-9, 0.8e-9, 0.2), (8, 9, 1e-9, 0.8e-9, 0.2)])
    text = (tmp_path / "strobes.txt").read_text().splitlines()
    fields = text[2].split()
    fields[3] = "3.00000000e+00"
    (tmp_path / "strobes.txt").write_text("\n".join(text[:2] + [" ".join(fields)]) + "\n")
    fails(capsys, tmp_path, "must start from the state")

    write_run(tmp_path, [(0, 8, 1e-9, 0.8e-9, 0.2)], hold=7e-9)
    fails(capsys, tmp_path, "whole number of clock periods")


def test_record_shorter_than_the_strobes(tmp_path, capsys):
    write_run(tmp_path, [(0, 8, 1e-9, 0.8e-9, 0.2)])
    lines = (tmp_path / "switching.txt").read_text().splitlines()
    (tmp_path / "switching.txt").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    fails(capsys, tmp_path, "does not cover")


def test_hold_shorter_than_the_window(tmp_path, capsys):
    write_run(tmp_path, [(0, 8, 1e-9, 0.8e-9, 0.2)])
    fails(capsys, tmp_path, "leaves no room for the window", "--periods", "480")


def test_transition_that_never_settles(tmp_path, capsys):
    # 4 ns phase time constant: 180 degrees take 20.8 ns to come within 1 degree
    write_run(tmp_path, [(0, 8, 4e-9, 0.8e-9, 0.2)])
    fails(capsys, tmp_path, "transition 0 to 8 does not stay within")


def test_no_tone(tmp_path, capsys):
    write_run(tmp_path, [(0, 8, 1e-9, 0.8e-9, 0.2)], source_scale=0.0)
    fails(capsys, tmp_path, "no tone in vsrc")


def test_run_folder_from_the_environment(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, [(0, 8, 1e-9, 0.8e-9, 0.2)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert switching.main([]) == 0
    assert "switch_time_ns = " in capsys.readouterr().out
    monkeypatch.delenv("SIGNOFF_DIR")
    assert switching.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
