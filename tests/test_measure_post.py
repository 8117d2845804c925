import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import post, spicedata
from test_measure_vectorsum import FOUR_POINT_TWO

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
OMEGA = 2 * np.pi * 60e9
STATE = np.arange(16)
FIGURE = re.compile(r"(\w+) = (\S+)")


def write(path, columns):
    # the layout of ngspice wrdata under wr_singlescale and wr_vecnames
    names, table = [], []
    for name, values in columns:
        values = np.atleast_1d(values)
        if np.iscomplexobj(values):
            names += [name, name]
            table += [values.real, values.imag]
        else:
            names.append(name)
            table.append(values)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in np.column_stack(table)]
    path.write_text("\n".join(lines) + "\n")


def printed_figures(out):
    """The 'name = value' lines of a measurement's output, which may hold no other '='."""
    figures = {}
    for line in out.splitlines():
        if "=" in line:
            match = FIGURE.fullmatch(line)
            assert match, f"stray line with '=': {line}"
            figures[match[1]] = float(match[2])
    return figures


def run(capsys, bench, directory, *options):
    code = post.main([bench, "--dir", str(directory), *options])
    out, err = capsys.readouterr()
    return code, printed_figures(out), err


def fails(capsys, bench, directory, message, *options):
    code, figures, err = run(capsys, bench, directory, *options)
    assert code != 0
    assert figures == {}
    assert f"measure.post {bench}:" in err and message in err, err


# sparam

def sparam_files(directory, frequency=(56e9, 57e9, 60e9, 64e9, 65e9)):
    # 3 deg RMS at 60 GHz, 5 at 57, none at 64; states 4 and 5 swap signs so that I and Q differ
    sign = (-1.0) ** STATE
    sign[4], sign[5] = -1.0, 1.0
    errors = {57e9: 5 * sign, 60e9: 3 * sign, 64e9: 0 * sign}
    gains = -1 + 0.5 * sign
    # the band edges sit 1 dB lower and 2 dB higher than the centre
    offsets = {57e9: -1.0, 64e9: 2.0}
    for state in STATE:
        response = []
        for point in frequency:
            phase = -30 - 22.5 * state + errors.get(point, np.zeros(16))[state]
            gain = gains[state] + offsets.get(point, 0.0)
            response.append(10 ** (gain / 20) * np.exp(1j * np.radians(phase)))
        write(directory / f"s21_{state}.txt", [("frequency", np.array(frequency)), ("s21", np.array(response))])


def test_sparam(capsys, tmp_path):
    sparam_files(tmp_path)
    code, figures, _ = run(capsys, "sparam", tmp_path)
    assert code == 0
    assert figures == pytest.approx({
        "phase_rms_57_deg": 5.0, "phase_rms_60_deg": 3.0, "phase_rms_64_deg": 0.0,
        "gain_rms_60_db": 0.5, "gain_avg_60_db": -1.0,
        "gain_avg_57_db": -2.0, "gain_avg_64_db": 1.0,
        "iq_phase_60_deg": 96.0, "iq_gain_60_db": -1.0,
    }, abs=1e-4)


def test_sparam_needs_every_state_and_frequency(capsys, tmp_path):
    sparam_files(tmp_path)
    (tmp_path / "s21_15.txt").unlink()
    fails(capsys, "sparam", tmp_path, "s21_15.txt missing")

    sparam_files(tmp_path, frequency=(57e9, 60.002e9, 64e9))
    fails(capsys, "sparam", tmp_path, "no point within 1 MHz of 60 GHz")

    sparam_files(tmp_path)
    write(tmp_path / "s21_3.txt", [("frequency", np.array([57e9, 60e9, 64e9])), ("s21", np.ones(3))])
    fails(capsys, "sparam", tmp_path, "s21 is real")


# compression

HOLD = 0.6e-9
EDGE = 50e-12


def compression_files(directory, levels):
    # one record of every level, each HOLD long, through a tanh stage of gain one half from
    # the EMF, 1 dB down at 0.142539 V peak EMF (-15.9522 dBm)
    levels = np.asarray(levels, dtype=float)
    steps = np.random.default_rng(3).uniform(0.3e-12, 1.2e-12, int(1.6 * HOLD * len(levels) / 1e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < HOLD * len(levels)], HOLD * len(levels))
    level = np.minimum((time / HOLD).astype(int), len(levels) - 1)
    emf = np.sqrt(0.8 * 10 ** (levels[level] / 10)) * np.cos(OMEGA * time)
    write(directory / "tone.txt", [("time", time), ("vsrc", emf), ("vout", 0.1 * np.tanh(emf / 0.2))])

    start = HOLD * np.arange(len(levels))
    write(directory / "schedule.txt", [("level", np.arange(len(levels))), ("pin_dbm", levels), ("start", start),
                                       ("flat", start + EDGE), ("finish", start + HOLD)])


def compression_fails(capsys, directory, message, settle="0.2e-9"):
    fails(capsys, "compression", directory, message, "--fit", "0.3e-9", "--settle", settle)


def test_compression(capsys, tmp_path):
    compression_files(tmp_path, np.concatenate([[-60, -55], np.arange(-22, -8, 0.5)]))
    code, figures, _ = run(capsys, "compression", tmp_path, "--fit", "0.3e-9", "--settle", "0.2e-9")
    assert code == 0
    assert figures == {"p1db_in_dbm": pytest.approx(-15.952, abs=0.03)}


def test_compression_failures(capsys, tmp_path):
    compression_files(tmp_path, [-60, -55, -50, -45])
    compression_fails(capsys, tmp_path, "never falls 1 dB")
    compression_fails(capsys, tmp_path, "level 0 starts 250 ps after its edge, sooner than the 300 ps", settle="0.3e-9")

    (tmp_path / "tone.txt").unlink()
    compression_fails(capsys, tmp_path, "tone.txt: no such file")

    compression_files(tmp_path, [-60, -55, -50, -45])
    (tmp_path / "schedule.txt").unlink()
    compression_fails(capsys, tmp_path, "schedule.txt: no such file")

    compression_files(tmp_path, [-60, -55, -50, -45])
    shutil.copy(CASES / "wrdata_word.txt", tmp_path / "tone.txt")
    compression_fails(capsys, tmp_path, "tone.txt, line 3: a value is not a number")

    with pytest.raises(SystemExit):
        post.main(["compression", "--dir", str(tmp_path), "--fit", "0.3e-9"])
    assert "--settle" in capsys.readouterr().err


def edit_schedule(directory, column, row, value):
    data = spicedata.read(directory / "schedule.txt")
    data[column][row] = value
    write(directory / "schedule.txt", list(data.items()))


@pytest.mark.parametrize("column, row, value, message", [
    ("pin_dbm", 2, -49.0, "level 2 holds -50.000 dBm where schedule.txt gives -49.000 dBm"),
    ("level", 3, 4.0, "numbered from 0 without a gap"),
    ("start", 2, 1.1e-9, "starts before the level ahead of it finishes"),
    ("flat", 1, 1.3e-9, "in that order"),
    ("finish", 3, 2.5e-9, "lies outside the record"),
])
def test_compression_fails_on_a_schedule_that_does_not_match(capsys, tmp_path, column, row, value, message):
    compression_files(tmp_path, [-60, -55, -50, -45])
    edit_schedule(tmp_path, column, row, value)
    compression_fails(capsys, tmp_path, message)


# operating

def operating_files(directory, icc=12e-3):
    # each device passes the others only before the last fifth of the run
    time = np.linspace(0, 2e-6, 201)
    ones = np.ones_like(time)
    write(directory / "supply.txt", [("time", time), ("vcc_pad", 2.5 * ones), ("icc", icc * ones), ("vdig_pad", 1.2 * ones),
                                     ("idig", 0.1e-3 * ones)])
    first = np.where(time < 1e-6, 1.9, 1.31)
    second = np.full_like(time, 1.36)
    tail = np.where(time < 1e-6, 0.1, 0.38)
    follower = np.where(time < 1e-6, 1.5, 0.41)
    write(directory / "vce.txt", [("time", time), ("vce_xgm.q1", first), ("vce_xout.q2", second), ("vce_xgm.tail", tail),
                                  ("vce_xbias.follower", follower)])
    write(directory / "rails.txt", [("time", time), ("vcc", 2.5 * ones), ("vb_on", 2.03 * ones), ("vb_off", 1.68 * ones),
                                    ("vbc_input_p", 0.12 * ones), ("vbc_input_n", np.where(time < 1e-6, 0.4, -0.05))])


def test_operating(capsys, tmp_path):
    operating_files(tmp_path)
    code, figures, _ = run(capsys, "operating", tmp_path)
    assert code == 0
    assert figures == pytest.approx({"power_mw": 30.12, "vce_max_v": 1.36, "vce_min_v": 0.38, "vb_on_drop_v": 0.47,
                                     "vb_off_drop_v": 0.82, "vbc_input_max_v": 0.12})


def test_operating_names_the_extreme_devices(capsys, tmp_path):
    operating_files(tmp_path)
    post.main(["operating", "--dir", str(tmp_path)])
    out = capsys.readouterr().out.splitlines()
    assert "highest Vce in vce_xout.q2" in out
    assert "lowest Vce in vce_xgm.tail" in out


def test_operating_failures(capsys, tmp_path):
    operating_files(tmp_path, icc=-12e-3)
    fails(capsys, "operating", tmp_path, "negative")

    operating_files(tmp_path)
    (tmp_path / "rails.txt").write_text((CASES / "wrdata_nan.txt").read_text())
    fails(capsys, "operating", tmp_path, "rails.txt, line 3: a value is NaN")

    operating_files(tmp_path)
    write(tmp_path / "vce.txt", [("time", np.linspace(0, 1e-6, 11)), ("vce_xgm.q1", np.ones(11)), ("xout.q2", np.ones(11))])
    fails(capsys, "operating", tmp_path, "every vector but time must be a vce_NAME")

    operating_files(tmp_path)
    write(tmp_path / "supply.txt", [("time", np.linspace(0, 1e-6, 11)), ("vcc", np.ones(11)), ("icc", np.ones(11)),
                                    ("vdig", np.ones(11)), ("idig", np.ones(11))])
    fails(capsys, "operating", tmp_path, "supply.txt: no vector vcc_pad")

    operating_files(tmp_path)
    (tmp_path / "vce.txt").unlink()
    fails(capsys, "operating", tmp_path, "vce.txt: no such file")


# function

BASES = [f"b{side}{cell}" for side in "iq" for cell in range(9)]
TIMING = ("--t0", "5e-9", "--hold", "20e-9")
# one 0.35 V step of a 1 ns time constant settles within 5 mV in ln(70) ns
STEP = [(1, "bq0", 0.35, 1e-9, 0.0)]
# state, depth of the supply's dip after its strobe
DIPS = [(2, 12e-3)]


def function_files(directory, errors, t0=5e-9, hold=20e-9, emf=0.02, tail=0.0, steps=STEP, bases=BASES, dips=DIPS):
    # sparse while a state settles, 1 ps steps while its tone runs
    time, phase = [np.linspace(0, t0, 5)], [np.zeros(5)]
    for state, error in enumerate(errors):
        start = t0 + state * hold
        held = np.concatenate([np.linspace(start, start + hold - 0.6e-9, 4)[1:], np.linspace(start + hold - 0.5e-9, start + hold, 501)])
        time.append(held)
        # the last 50 ps of odd states carry a wrong phase where a tail is asked for
        wrong = np.where(held > start + hold - 50e-12, tail * (state % 2), 0.0)
        phase.append(np.radians(-40 - 22.5 * state + error + wrong))
    time, phase = np.concatenate(time), np.concatenate(phase)
    write(directory / "function.txt", [("time", time), ("vsrc", emf * np.cos(OMEGA * time)), ("vout", 0.012 * np.cos(OMEGA * time + phase))])

    # base nets at 1.88 V, with exponential steps (state, net, size, time constant, delay after the strobe)
    time = np.arange(0, t0 + len(errors) * hold + 25e-12, 50e-12)
    level = {base: np.full(len(time), 1.88) for base in bases}
    for state, base, size, constant, delay in steps:
        moved = np.clip(time - t0 - state * hold - delay, 0, None)
        level[base] += size * (1 - np.exp(-moved / constant))
    write(directory / "settle.txt", [("time", time), *level.items()])

    # vcc dips for 1 ns after a strobe, and a 30 mV tone at 60 GHz rides on it in the last 0.5 ns of every state
    tones = [np.arange(t0 + (state + 1) * hold - 0.5e-9, t0 + (state + 1) * hold, 2e-12) for state in range(len(errors))]
    time = np.unique(np.concatenate([np.arange(0, t0 + len(errors) * hold + 25e-12, 50e-12), *tones]))
    since = (time - t0) % hold
    vcc = 2.5 + np.where(since > hold - 0.5e-9, 15e-3 * np.sin(OMEGA * time), 0.0)
    for state, depth in dips:
        strobe = t0 + state * hold
        vcc -= np.where((time > strobe + 0.2e-9) & (time < strobe + 1.2e-9), depth, 0.0)
    write(directory / "vcc.txt", [("time", time), ("vcc", vcc)])


def test_function(capsys, tmp_path):
    function_files(tmp_path, FOUR_POINT_TWO)
    code, figures, _ = run(capsys, "function", tmp_path, *TIMING)
    assert code == 0
    assert figures == {
        "states_in_place": 16,
        "phase_rms_function_deg": pytest.approx(4.2, abs=0.01),
        "base_settle_ns": pytest.approx(np.log(70), abs=0.01),
        "vcc_ripple_mv": pytest.approx(12.0, abs=1e-6),
    }

    errors = np.zeros(16)
    errors[6], errors[7] = 15, -15
    function_files(tmp_path, errors)
    code, figures, _ = run(capsys, "function", tmp_path, *TIMING)
    assert code == 0
    assert figures["states_in_place"] == 14
    assert figures["phase_rms_function_deg"] == pytest.approx(np.sqrt(2 * 15**2 / 16), abs=0.01)


@pytest.mark.parametrize("slow, fast", [((3, "bi4"), (9, "bq7")), ((9, "bq7"), (3, "bi4"))])
def test_function_takes_the_slowest_base(capsys, tmp_path, slow, fast):
    # a falling and a rising step, and a 4 mV kick on every net that stays inside the band
    steps = [(*slow, -0.35, 1.2e-9, 0.0), (*fast, 0.35, 1e-9, 0.0)]
    steps += [(5, base, 4e-3, 3e-9, 0.0) for base in BASES]
    function_files(tmp_path, np.zeros(16), steps=steps)
    assert post.main(["function", "--dir", str(tmp_path), *TIMING]) == 0
    out = capsys.readouterr().out
    assert f"base_settle_ns = {1.2 * np.log(70):.4f}" in out
    assert f"slowest base settling: {slow[1]} after the strobe of state {slow[0]}" in out


@pytest.mark.parametrize("dips, worst", [([(3, 20e-3), (11, 35e-3)], (11, 35.0)), ([(3, 35e-3), (11, 20e-3)], (3, 35.0))])
def test_function_vcc_ripple_is_the_largest_before_the_tones(capsys, tmp_path, dips, worst):
    function_files(tmp_path, np.zeros(16), dips=dips)
    assert post.main(["function", "--dir", str(tmp_path), *TIMING]) == 0
    out = capsys.readouterr().out.splitlines()
    assert f"vcc_ripple_mv = {worst[1]:g}" in out
    assert f"largest vcc ripple after the strobe of state {worst[0]}" in out


def test_function_vcc_record(capsys, tmp_path):
    function_files(tmp_path, np.zeros(16))
    # the record ends 170 ns in, inside state 8
    lines = (tmp_path / "vcc.txt").read_text().splitlines()
    (tmp_path / "vcc.txt").write_text("\n".join(lines[:1] + [line for line in lines[1:] if float(line.split()[0]) < 170e-9]) + "\n")
    fails(capsys, "function", tmp_path, "vcc.txt: state 8 (1.65e-07 to 1.845e-07 s) lies outside the record", *TIMING)

    function_files(tmp_path, np.zeros(16))
    write(tmp_path / "vcc.txt", [("time", np.linspace(0, 400e-9, 11)), ("v(vcc)", np.ones(11))])
    fails(capsys, "function", tmp_path, "vcc.txt: no vector vcc", *TIMING)

    (tmp_path / "vcc.txt").unlink()
    fails(capsys, "function", tmp_path, "vcc.txt: no such file", *TIMING)


def test_function_base_still_moving_at_the_tone(capsys, tmp_path):
    # a step that starts 18 ns after the strobe is within 5 mV of its end only 19.71 ns after it
    function_files(tmp_path, np.zeros(16), steps=STEP + [(6, "bi2", 0.35, 0.5e-9, 18e-9)])
    fails(capsys, "function", tmp_path, "bi2 settles 19.7 ns after the strobe of state 6, but the tone starts 19.5 ns after it", *TIMING)

    function_files(tmp_path, np.zeros(16), steps=STEP + [(6, "bi2", 0.35, 0.5e-9, 17e-9)])
    code, figures, _ = run(capsys, "function", tmp_path, *TIMING)
    assert code == 0
    assert figures["base_settle_ns"] == pytest.approx(17 - 0.5 * np.log(5e-3 / 0.35 + np.exp(-6)), abs=0.01)


def test_function_guard(capsys, tmp_path):
    function_files(tmp_path, FOUR_POINT_TWO, tail=90.0)
    _, figures, _ = run(capsys, "function", tmp_path, *TIMING)
    assert figures["phase_rms_function_deg"] > 5.0

    code, figures, _ = run(capsys, "function", tmp_path, *TIMING, "--guard", "50e-12", "--fit", "0.25e-9")
    assert code == 0
    assert figures["phase_rms_function_deg"] == pytest.approx(4.2, abs=0.01)
    fails(capsys, "function", tmp_path, "the fit must lie within the tone", *TIMING, "--guard", "0.3e-9")
    fails(capsys, "function", tmp_path, "the guard must not be negative", *TIMING, "--guard=-50e-12")


def test_function_failures(capsys, tmp_path):
    function_files(tmp_path, np.zeros(15))
    fails(capsys, "function", tmp_path, "state 15: fit window", *TIMING)
    fails(capsys, "function", tmp_path, "outside the record", *TIMING)

    function_files(tmp_path, np.zeros(16), emf=0.0)
    fails(capsys, "function", tmp_path, "state 0: no tone in vsrc", *TIMING)

    function_files(tmp_path, np.zeros(16))
    fails(capsys, "function", tmp_path, "fewer than the 16 states", *TIMING, "--states", "8")
    fails(capsys, "function", tmp_path, "the fit must lie within the tone", *TIMING, "--fit", "0.6e-9")
    with pytest.raises(SystemExit):
        post.main(["function", "--dir", str(tmp_path), "--t0", "5e-9"])
    capsys.readouterr()

    # the base record alone too short, short of a net, flat, or gone
    function_files(tmp_path, np.zeros(16))
    settle = (tmp_path / "settle.txt").read_text().splitlines()
    (tmp_path / "settle.txt").write_text("\n".join(settle[:len(settle) // 2]) + "\n")
    fails(capsys, "function", tmp_path, "settle.txt: state 7 (1.45e-07 to 1.65e-07 s) lies outside the record", *TIMING)

    function_files(tmp_path, np.zeros(16), bases=BASES[:-1])
    fails(capsys, "function", tmp_path, "settle.txt: no vector bq8", *TIMING)

    function_files(tmp_path, np.zeros(16), steps=[])
    fails(capsys, "function", tmp_path, "no base net moved by more than 5 mV after any strobe", *TIMING)

    (tmp_path / "settle.txt").unlink()
    fails(capsys, "function", tmp_path, "settle.txt: no such file", *TIMING)


# startup

WORKPOINT = {"vr": 0.1, "drop_on": 0.26, "drop_off": 0.61, "drop_in": 1.2}


def startup_files(directory, finals, workpoint=WORKPOINT, rows=1):
    write(directory / "workpoint.txt", [("v(vcc)", np.full(rows, 2.5))] + [(name, np.full(rows, value)) for name, value in workpoint.items()])
    time = np.linspace(0, 10e-6, 11)
    for name, final in finals.items():
        # every quantity ends on its working point unless the run names another end
        ends = dict(workpoint, **final)
        write(directory / f"startup_{name}.txt", [("time", time)] + [(quantity, np.linspace(0, end, 11)) for quantity, end in ends.items()])


@pytest.mark.parametrize("finals, worst", [
    ({"cold": {"vr": 0.104}, "hot": {"vr": 0.093}}, 0.93),
    ({"cold": {"vr": 0.093}, "hot": {"vr": 0.104}}, 0.93),
    ({"cold": {"drop_on": 0.27}, "hot": {"drop_in": 1.14}}, 0.95),
    ({"cold": {"drop_in": 1.14}, "hot": {"drop_on": 0.27}}, 0.95),
])
def test_startup(capsys, tmp_path, finals, worst):
    startup_files(tmp_path, finals)
    code, figures, _ = run(capsys, "startup", tmp_path)
    assert code == 0
    assert figures["ref_ratio"] == pytest.approx(worst)
    assert set(figures) == {"ref_ratio", "ref_ratio_cold", "ref_ratio_hot"}


def test_startup_ratio_is_the_worst_quantity_of_each_run(capsys, tmp_path):
    startup_files(tmp_path, {"slow": {"vr": 0.102, "drop_off": 0.57}, "held": {"drop_on": 0.27, "drop_in": 1.32}})
    code, figures, _ = run(capsys, "startup", tmp_path)
    assert code == 0
    assert figures == pytest.approx({"ref_ratio": 1.1, "ref_ratio_slow": 0.57 / 0.61, "ref_ratio_held": 1.1}, rel=1e-5)


@pytest.mark.parametrize("rail, stuck", [("drop_on", 0.0), ("drop_off", 0.0), ("drop_in", 2.5), ("vr", 0.0)])
def test_startup_catches_a_stuck_rail(capsys, tmp_path, rail, stuck):
    # a rail at vcc has no drop, and one at ground drops the whole supply
    startup_files(tmp_path, {"held": {rail: stuck}, "fast": {}})
    code, figures, _ = run(capsys, "startup", tmp_path)
    assert code == 0
    assert figures["ref_ratio"] == pytest.approx(stuck / WORKPOINT[rail], rel=1e-5)
    assert not 0.9 <= figures["ref_ratio"] <= 1.1
    assert figures["ref_ratio_fast"] == pytest.approx(1.0)


def test_startup_failures(capsys, tmp_path):
    startup_files(tmp_path, {})
    fails(capsys, "startup", tmp_path, "no startup_NAME.txt")

    startup_files(tmp_path, {"ramp": {}}, rows=2)
    fails(capsys, "startup", tmp_path, "2 rows")

    startup_files(tmp_path, {"ramp": {}}, workpoint=dict(WORKPOINT, drop_off=-0.61))
    fails(capsys, "startup", tmp_path, "startup_ramp.txt: working-point value -0.61 is not positive")

    startup_files(tmp_path, {"ramp": {}})
    write(tmp_path / "workpoint.txt", [("vr", np.array([0.1])), ("drop_on", np.array([0.26]))])
    fails(capsys, "startup", tmp_path, "workpoint.txt: no vector drop_off")

    startup_files(tmp_path, {"ramp": {}})
    write(tmp_path / "startup_ramp.txt", [("time", np.linspace(0, 1e-6, 11)), ("v(ref)", np.ones(11))])
    fails(capsys, "startup", tmp_path, "startup_ramp.txt: no vector vr")

    startup_files(tmp_path, {"ramp": {}})
    write(tmp_path / "startup_ramp.txt", [("time", np.linspace(0, 1e-6, 11)), ("vr", np.ones(11)), ("drop_on", np.ones(11))])
    fails(capsys, "startup", tmp_path, "startup_ramp.txt: no vector drop_off")


# stability

def loop_curve(margin, crossing=1e6, floor=1e-3):
    frequency = np.logspace(3, 10, 300)
    decades = np.log10(frequency / crossing)
    phase = -(180.0 - margin) - 50.0 * decades
    return frequency, np.maximum(10 ** -decades, floor) * np.exp(1j * np.radians(phase))


def write_loop(path, frequency, t):
    write(path, [("frequency", frequency), ("t", t)])


def test_stability(capsys, tmp_path):
    write_loop(tmp_path / "loop_buffer.txt", *loop_curve(60.0))
    write_loop(tmp_path / "loop_mirror.txt", *loop_curve(50.0, crossing=3e7))
    frequency = np.logspace(3, 10, 50)
    write_loop(tmp_path / "core_ptat.txt", frequency, 0.32 / (1 + 1j * frequency / 1e8))
    write_loop(tmp_path / "loop_quiet.txt", frequency, 0.5 / (1 + 1j * frequency / 1e8))

    code, figures, _ = run(capsys, "stability", tmp_path)
    assert code == 0
    assert figures == pytest.approx({"phase_margin_deg": 50.0, "pm_buffer": 60.0, "pm_mirror": 50.0, "core_gain_max": 0.32}, abs=1e-3)

    write_loop(tmp_path / "loop_output.txt", *loop_curve(30.0))
    code, figures, _ = run(capsys, "stability", tmp_path)
    assert figures["phase_margin_deg"] == pytest.approx(30.0, abs=1e-3)
    assert figures["phase_margin_deg"] < 45


def test_stability_failures(capsys, tmp_path):
    frequency = np.logspace(3, 10, 50)
    write_loop(tmp_path / "core_ptat.txt", frequency, 0.32 / (1 + 1j * frequency / 1e8))
    write_loop(tmp_path / "loop_quiet.txt", frequency, 0.5 / (1 + 1j * frequency / 1e8))
    fails(capsys, "stability", tmp_path, "no loop_NAME.txt crosses 0 dB")

    write_loop(tmp_path / "loop_short.txt", *loop_curve(60.0, crossing=1e11))
    fails(capsys, "stability", tmp_path, "still")

    (tmp_path / "loop_short.txt").unlink()
    (tmp_path / "core_ptat.txt").unlink()
    write_loop(tmp_path / "loop_buffer.txt", *loop_curve(60.0))
    fails(capsys, "stability", tmp_path, "no core_NAME.txt")


# as a post script

def test_module_reads_signoff_dir(tmp_path):
    operating_files(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "measure.post", "operating"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "power_mw = 30.12" in lines
    assert all(FIGURE.fullmatch(line) for line in lines if "=" in line)


def test_module_without_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "measure.post", "startup"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr

    result = subprocess.run([sys.executable, "-m", "measure.post", "startup", "--dir", str(tmp_path / "absent")], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such folder" in result.stderr


def test_function_repeated_time_points(capsys, tmp_path):
    # the simulator repeats a time point while it settles the decoder's events: the record
    # with repeats, first holding a stale value, reads as without them
    function_files(tmp_path, FOUR_POINT_TWO)
    _, clean, _ = run(capsys, "function", tmp_path, *TIMING)
    lines = (tmp_path / "settle.txt").read_text().splitlines()
    index = next(number for number, line in enumerate(lines[1:], start=1) if float(line.split()[0]) > 5.5e-9)
    stale = " ".join([lines[index].split()[0]] + ["9.9"] * len(BASES))
    (tmp_path / "settle.txt").write_text("\n".join(lines[:index] + [stale, stale] + lines[index:]) + "\n")
    code, figures, _ = run(capsys, "function", tmp_path, *TIMING)
    assert code == 0
    assert figures == clean

    # time that falls is a garbled record
    lines[index], lines[index + 1] = lines[index + 1], lines[index]
    (tmp_path / "settle.txt").write_text("\n".join(lines) + "\n")
    fails(capsys, "function", tmp_path, "settle.txt: time falls", *TIMING)


# supply impedance

SWEEP = np.logspace(8, 11, 3001)


def tank(frequency, resistance, inductance, capacitance):
    # parallel rlc: peak resistance at 1/(2 pi sqrt(lc)), q = r sqrt(c/l)
    omega = 2 * np.pi * frequency
    return 1 / (1 / resistance + 1 / (1j * omega * inductance) + 1j * omega * capacitance)


def supply_files(directory, vcc, vdig, frequency=SWEEP):
    write(directory / "z_vcc.txt", [("frequency", frequency), ("z", vcc)])
    write(directory / "z_vdig.txt", [("frequency", frequency), ("z", vdig)])


def test_supply_impedance(capsys, tmp_path):
    # 7 ohm at 1.30 GHz with q = 1.71 on vcc, 31.6 ohm at 5.03 GHz with q = 2 on vdd_dig
    vcc = tank(SWEEP, 7.0, 0.5e-9, 30e-12)
    supply_files(tmp_path, vcc, tank(SWEEP, 10 * np.sqrt(10), 0.5e-9, 2e-12))
    code, figures, _ = run(capsys, "supply_impedance", tmp_path)
    assert code == 0
    assert figures == pytest.approx({
        "vcc_z_peak_ohm": 7.0, "vcc_z_peak_freq_ghz": 1.2995, "vcc_z_60_ohm": float(np.abs(tank(60e9, 7.0, 0.5e-9, 30e-12))),
        "vdig_z_peak_ohm": 31.62, "vdig_z_peak_freq_ghz": 5.0329, "vdig_q": 2.0,
    }, rel=2e-3)
    assert figures["vcc_z_60_ohm"] == pytest.approx(0.0884, rel=1e-2)


def resonance(frequency, resistance, q, centre):
    impedance = resistance / q
    omega = 2 * np.pi * centre
    return tank(frequency, resistance, impedance / omega, 1 / (impedance * omega))


@pytest.mark.parametrize("low, high", [(12.0, 6.0), (6.0, 12.0)])
def test_supply_impedance_takes_the_higher_peak(capsys, tmp_path, low, high):
    # tanks at 0.5 and 30 GHz in series, far enough apart to leave each other's peak alone
    twin = resonance(SWEEP, low, 5, 0.5e9) + resonance(SWEEP, high, 5, 30e9)
    quad = resonance(SWEEP, 4 * low, 4, 0.5e9) + resonance(SWEEP, 4 * high, 8, 30e9)
    supply_files(tmp_path, twin, quad)
    code, figures, _ = run(capsys, "supply_impedance", tmp_path)
    assert code == 0
    assert figures["vcc_z_peak_ohm"] == pytest.approx(12.0, rel=5e-3)
    assert figures["vcc_z_peak_freq_ghz"] == pytest.approx(0.5 if low > high else 30.0, rel=5e-3)
    assert figures["vdig_z_peak_ohm"] == pytest.approx(48.0, rel=5e-3)
    assert figures["vdig_z_peak_freq_ghz"] == pytest.approx(0.5 if low > high else 30.0, rel=5e-3)
    assert figures["vdig_q"] == pytest.approx(4.0 if low > high else 8.0, rel=1e-2)


def test_supply_impedance_failures(capsys, tmp_path):
    good = tank(SWEEP, 7.0, 0.5e-9, 30e-12)
    supply_files(tmp_path, good, good)
    (tmp_path / "z_vdig.txt").unlink()
    fails(capsys, "supply_impedance", tmp_path, "z_vdig.txt: no such file")

    supply_files(tmp_path, good, np.abs(good))
    fails(capsys, "supply_impedance", tmp_path, "z_vdig.txt: vector z is real")

    supply_files(tmp_path, good, good)
    (tmp_path / "z_vcc.txt").write_text((CASES / "wrdata_nan.txt").read_text())
    fails(capsys, "supply_impedance", tmp_path, "z_vcc.txt, line 3: a value is NaN")

    supply_files(tmp_path, good, good)
    write(tmp_path / "z_vcc.txt", [("frequency", SWEEP), ("zvcc", good)])
    fails(capsys, "supply_impedance", tmp_path, "z_vcc.txt: no vector z")

    short = SWEEP[SWEEP < 70e9]
    supply_files(tmp_path, tank(short, 7.0, 0.5e-9, 30e-12), tank(short, 7.0, 0.5e-9, 30e-12), frequency=short)
    fails(capsys, "supply_impedance", tmp_path, "does not cover 0.1 to 100 GHz")

    # still rising at 100 GHz, so its peak lies beyond the sweep
    supply_files(tmp_path, tank(SWEEP, 7.0, 0.5e-9, 3e-15), good)
    fails(capsys, "supply_impedance", tmp_path, "z_vcc.txt: the highest |Z| lies at the sweep's edge")

    # a tank of q = 0.25 at 0.3 GHz falls to half power only below 0.1 GHz
    supply_files(tmp_path, good, resonance(SWEEP, 5.0, 0.25, 0.3e9))
    fails(capsys, "supply_impedance", tmp_path, "z_vdig.txt: the lower half-power edge")

    supply_files(tmp_path, good, resonance(SWEEP, 5.0, 0.5, 80e9))
    fails(capsys, "supply_impedance", tmp_path, "z_vdig.txt: the upper half-power edge")

    # q = 400 spans fewer grid points than its own half-power band needs
    supply_files(tmp_path, good, resonance(SWEEP, 4000.0, 400, 5e9))
    fails(capsys, "supply_impedance", tmp_path, "z_vdig.txt: the peak at 5 GHz is narrower than the grid")
