import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import post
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


def run(capsys, bench, directory, *options):
    code = post.main([bench, "--dir", str(directory), *options])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        if "=" in line:
            match = FIGURE.fullmatch(line)
            assert match, f"stray line with '=': {line}"
            figures[match[1]] = float(match[2])
    return code, figures, err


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
    for state in STATE:
        response = []
        for point in frequency:
            phase = -30 - 22.5 * state + errors.get(point, np.zeros(16))[state]
            response.append(10 ** (gains[state] / 20) * np.exp(1j * np.radians(phase)))
        write(directory / f"s21_{state}.txt", [("frequency", np.array(frequency)), ("s21", np.array(response))])


def test_sparam(capsys, tmp_path):
    sparam_files(tmp_path)
    code, figures, _ = run(capsys, "sparam", tmp_path)
    assert code == 0
    assert figures == pytest.approx({
        "phase_rms_57_deg": 5.0, "phase_rms_60_deg": 3.0, "phase_rms_64_deg": 0.0,
        "gain_rms_60_db": 0.5, "gain_avg_60_db": -1.0,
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


# rf_stability

def rf_files(directory, reverse_frequency=None, frequency=(1e9, 60e9, 100e9, 200e9)):
    # mu of 4 but 1.68078 in state 9 at 100 GHz and 2 in state 3 at 60 GHz
    frequency = np.array(frequency)
    points = len(frequency)
    for state in STATE:
        s11, s12, s21, s22 = np.zeros(points, complex), np.full(points, 0.5 + 0j), np.full(points, 0.5 + 0j), np.zeros(points, complex)
        if state == 9:
            s11[-2], s12[-2], s21[-2], s22[-2] = 0.5, 0.1, 2, 0.3j
        if state == 3 and 60e9 in frequency:
            s21[list(frequency).index(60e9)] = 1
        write(directory / f"fwd_{state}.txt", [("frequency", frequency), ("s11", s11), ("s21", s21)])
        write(directory / f"rev_{state}.txt", [("frequency", reverse_frequency if reverse_frequency is not None else frequency), ("s12", s12), ("s22", s22)])


def test_rf_stability(capsys, tmp_path):
    rf_files(tmp_path)
    code, figures, _ = run(capsys, "rf_stability", tmp_path)
    assert code == 0
    assert figures == {"mu_min": pytest.approx(1.68078, abs=1e-5), "mu_min_freq_ghz": 100, "mu_min_band": pytest.approx(2.0)}


def test_rf_stability_failures(capsys, tmp_path):
    rf_files(tmp_path, reverse_frequency=np.array([1e9, 60e9, 101e9, 200e9]))
    fails(capsys, "rf_stability", tmp_path, "different frequencies")

    rf_files(tmp_path, frequency=(1e9, 100e9, 200e9))
    fails(capsys, "rf_stability", tmp_path, "no frequency point from 50 to 70 GHz")

    (tmp_path / "rev_12.txt").write_text((CASES / "wrdata_word.txt").read_text())
    fails(capsys, "rf_stability", tmp_path, "rev_12.txt, line")


# compression

def tone_files(directory, levels):
    # tanh stage of gain one half from the EMF, 1 dB down at 0.142539 V peak EMF (-15.9522 dBm)
    steps = np.random.default_rng(3).uniform(0.3e-12, 1.2e-12, 2000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < 0.6e-9], 0.6e-9)
    for index, level in enumerate(levels):
        emf = np.sqrt(0.8 * 10 ** (level / 10)) * np.cos(OMEGA * time)
        write(directory / f"tone_{index}.txt", [("time", time), ("vsrc", emf), ("vout", 0.1 * np.tanh(emf / 0.2))])


def test_compression(capsys, tmp_path):
    tone_files(tmp_path, np.concatenate([[-60, -55], np.arange(-22, -8, 0.5)]))
    code, figures, _ = run(capsys, "compression", tmp_path, "--fit", "0.3e-9")
    assert code == 0
    assert figures == {"p1db_in_dbm": pytest.approx(-15.952, abs=0.03)}


def test_compression_failures(capsys, tmp_path):
    tone_files(tmp_path, [-60, -55, -50, -45])
    fails(capsys, "compression", tmp_path, "never falls 1 dB", "--fit", "0.3e-9")

    (tmp_path / "tone_2.txt").unlink()
    fails(capsys, "compression", tmp_path, "without a gap", "--fit", "0.3e-9")

    with pytest.raises(SystemExit):
        post.main(["compression", "--dir", str(tmp_path)])
    assert "--fit" in capsys.readouterr().err


# operating

def operating_files(directory, icc=12e-3):
    time = np.linspace(0, 2e-6, 201)
    ones = np.ones_like(time)
    write(directory / "supply.txt", [("time", time), ("vcc", 2.5 * ones), ("icc", icc * ones), ("vdig", 1.2 * ones), ("idig", 0.1e-3 * ones)])
    first = np.where(time < 1e-6, 1.9, 1.31)
    second = np.full_like(time, 1.36)
    write(directory / "vce.txt", [("time", time), ("vce_xgm.q1", first), ("vce_xout.q2", second)])
    write(directory / "rails.txt", [("time", time), ("vcc", 2.5 * ones), ("vb_on", 2.03 * ones), ("vb_off", 1.68 * ones),
                                    ("vbc_input_p", 0.12 * ones), ("vbc_input_n", np.where(time < 1e-6, 0.4, -0.05))])


def test_operating(capsys, tmp_path):
    operating_files(tmp_path)
    code, figures, _ = run(capsys, "operating", tmp_path)
    assert code == 0
    assert figures == pytest.approx({"power_mw": 30.12, "vce_max_v": 1.36, "vb_on_drop_v": 0.47, "vb_off_drop_v": 0.82,
                                "vbc_input_max_v": 0.12})


def test_operating_failures(capsys, tmp_path):
    operating_files(tmp_path, icc=-12e-3)
    fails(capsys, "operating", tmp_path, "negative")

    operating_files(tmp_path)
    (tmp_path / "rails.txt").write_text((CASES / "wrdata_nan.txt").read_text())
    fails(capsys, "operating", tmp_path, "rails.txt, line 3: a value is NaN")

    operating_files(tmp_path)
    write(tmp_path / "vce.txt", [("time", np.linspace(0, 1e-6, 11)), ("vce_xgm.q1", np.ones(11)), ("xout.q2", np.ones(11))])
    fails(capsys, "operating", tmp_path, "every vector but time must be a vce_NAME")

    (tmp_path / "vce.txt").unlink()
    fails(capsys, "operating", tmp_path, "vce.txt: no such file")


# function

def function_files(directory, errors, t0=5e-9, hold=20e-9, emf=0.02, tail=0.0):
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

    strobe = np.linspace(0, 40e-9, 4001)
    base = np.where(strobe <= 10e-9, 1.68, 2.03 + (1.68 - 2.03) * np.exp(-(strobe - 10e-9) / 1e-9))
    write(directory / "settle.txt", [("time", strobe), ("base", base)])


def test_function(capsys, tmp_path):
    function_files(tmp_path, FOUR_POINT_TWO)
    code, figures, _ = run(capsys, "function", tmp_path, "--t0", "5e-9", "--strobe", "10e-9")
    assert code == 0
    assert figures == {
        "states_in_place": 16,
        "phase_rms_function_deg": pytest.approx(4.2, abs=0.01),
        "base_settle_ns": pytest.approx(np.log(70), abs=0.01),
    }

    errors = np.zeros(16)
    errors[6], errors[7] = 15, -15
    function_files(tmp_path, errors)
    code, figures, _ = run(capsys, "function", tmp_path, "--t0", "5e-9")
    assert code == 0
    assert figures == {"states_in_place": 14, "phase_rms_function_deg": pytest.approx(np.sqrt(2 * 15**2 / 16), abs=0.01)}


def test_function_guard(capsys, tmp_path):
    function_files(tmp_path, FOUR_POINT_TWO, tail=90.0)
    _, figures, _ = run(capsys, "function", tmp_path, "--t0", "5e-9")
    assert figures["phase_rms_function_deg"] > 5.0

    code, figures, _ = run(capsys, "function", tmp_path, "--t0", "5e-9", "--guard", "50e-12", "--fit", "0.25e-9")
    assert code == 0
    assert figures["phase_rms_function_deg"] == pytest.approx(4.2, abs=0.01)
    fails(capsys, "function", tmp_path, "the fit must lie within the tone", "--t0", "5e-9", "--guard", "0.3e-9")
    fails(capsys, "function", tmp_path, "the guard must not be negative", "--t0", "5e-9", "--guard=-50e-12")


def test_function_failures(capsys, tmp_path):
    function_files(tmp_path, np.zeros(15))
    fails(capsys, "function", tmp_path, "state 15: fit window", "--t0", "5e-9")
    fails(capsys, "function", tmp_path, "outside the record", "--t0", "5e-9")

    function_files(tmp_path, np.zeros(16), emf=0.0)
    fails(capsys, "function", tmp_path, "state 0: no tone in vsrc", "--t0", "5e-9")

    function_files(tmp_path, np.zeros(16))
    fails(capsys, "function", tmp_path, "fewer than the 16 states", "--t0", "5e-9", "--states", "8")
    fails(capsys, "function", tmp_path, "the fit must lie within the tone", "--t0", "5e-9", "--fit", "0.6e-9")

    (tmp_path / "settle.txt").unlink()
    fails(capsys, "function", tmp_path, "settle.txt: no such file", "--t0", "5e-9", "--strobe", "10e-9")


# startup

def startup_files(directory, finals, workpoint=(0.1,)):
    write(directory / "workpoint.txt", [("v(vcc)", np.full(len(workpoint), 2.5)), ("vr", np.array(workpoint))])
    time = np.linspace(0, 10e-6, 11)
    for name, final in finals.items():
        write(directory / f"startup_{name}.txt", [("time", time), ("vr", np.linspace(0, final, 11))])


@pytest.mark.parametrize("finals, worst", [
    ({"cold": 0.104, "hot": 0.093}, 0.93),
    ({"cold": 0.093, "hot": 0.104}, 0.93),
])
def test_startup(capsys, tmp_path, finals, worst):
    startup_files(tmp_path, finals)
    code, figures, _ = run(capsys, "startup", tmp_path)
    assert code == 0
    assert figures == pytest.approx({"ref_ratio": worst, "ref_ratio_cold": finals["cold"] / 0.1, "ref_ratio_hot": finals["hot"] / 0.1})


def test_startup_failures(capsys, tmp_path):
    startup_files(tmp_path, {}, workpoint=(0.1,))
    fails(capsys, "startup", tmp_path, "no startup_NAME.txt")

    startup_files(tmp_path, {"ramp": 0.1}, workpoint=(0.1, 0.11))
    fails(capsys, "startup", tmp_path, "2 rows")

    startup_files(tmp_path, {"ramp": 0.1})
    write(tmp_path / "startup_ramp.txt", [("time", np.linspace(0, 1e-6, 11)), ("v(ref)", np.ones(11))])
    fails(capsys, "startup", tmp_path, "startup_ramp.txt: no vector vr")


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
