import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import datasheet, runfolder
from measure.spicedata import MeasureError
from test_measure_post import compression_files, write
from test_measure_switching import write_run as switching_files

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CONFIG = ROOT / "signoff" / "onevane.toml"
STATE = np.arange(16)
FREQUENCY = np.arange(57e9, 64.5e9, 1e9)
ERRORS = np.where(STATE % 2 == 1, 3.0, -2.0)
GAINS = np.where(STATE % 4 == 1, 0.5, -1.0)
ERRORS[0] = 0.0
SETTLE = 150e-12


def run_folder(root, bench, samples=0, extracted=True):
    (root / "spec" / bench / "tt").mkdir(parents=True)
    for sample in range(1, samples + 1):
        (root / "spec" / bench / f"tt_sample_{sample}").mkdir()
    netlists = root / "netlists"
    netlists.mkdir(exist_ok=True)
    (netlists / "input_gm.schematic.spice").write_text("")
    (netlists / ("vga_array.spice" if extracted else "vga_array.schematic.spice")).write_text("")
    return root / "spec" / bench / "tt"


def sparam_files(folder, frequency=FREQUENCY):
    # 40 deg/GHz common to all states, and state 9 a further 30 deg/GHz, so its delay passes 180 deg in band
    for state in STATE:
        slope = 40.0 + (30.0 if state == 9 else 0.0)
        phase = -30 - 22.5 * state + ERRORS[state] - slope * (frequency - 60e9) / 1e9
        response = 10 ** (GAINS[state] / 20) * np.exp(1j * np.radians(phase))
        write(folder / f"s21_{state}.txt", [("frequency", frequency), ("s21", response)])


def expected_delay(frequency=FREQUENCY):
    delay = 22.5 * STATE[:, None] - ERRORS[:, None] + np.zeros(len(frequency))
    delay[9] += 30.0 * (frequency - 60e9) / 1e9
    return delay


# sparam

def test_phase_delay_and_gain(tmp_path):
    sparam_files(tmp_path)
    frequency, s21 = datasheet.state_responses(tmp_path)
    assert frequency == pytest.approx(FREQUENCY)
    delay = datasheet.phase_delay(frequency, s21)
    assert delay == pytest.approx(expected_delay(), abs=1e-5)
    assert delay[15, 3] == pytest.approx(334.5)
    assert datasheet.gain_db(s21) == pytest.approx(GAINS[:, None] + np.zeros(len(FREQUENCY)), abs=1e-6)


def test_polar_points(tmp_path):
    sparam_files(tmp_path)
    magnitude, phase = datasheet.polar_points(*datasheet.state_responses(tmp_path))
    linear = 10 ** (GAINS / 20)
    assert magnitude == pytest.approx(linear / np.mean(linear))
    assert np.exp(1j * phase) == pytest.approx(np.exp(1j * np.radians(-22.5 * STATE + ERRORS)))


def test_sparam_failures(tmp_path):
    sparam_files(tmp_path)
    (tmp_path / "s21_15.txt").unlink()
    with pytest.raises(MeasureError, match="s21_15.txt missing"):
        datasheet.state_responses(tmp_path)

    sparam_files(tmp_path)
    shutil.copy(CASES / "wrdata_word.txt", tmp_path / "s21_3.txt")
    with pytest.raises(MeasureError, match="s21_3.txt, line 3: a value is not a number"):
        datasheet.state_responses(tmp_path)

    sparam_files(tmp_path)
    write(tmp_path / "s21_7.txt", [("frequency", FREQUENCY + 1e8), ("s21", np.ones(len(FREQUENCY), complex))])
    with pytest.raises(MeasureError, match="s21_7.txt: frequencies differ"):
        datasheet.state_responses(tmp_path)

    sparam_files(tmp_path, frequency=np.array([57e9, 64e9]))
    with pytest.raises(MeasureError, match="no point within 1 MHz of 60 GHz"):
        datasheet.phase_delay(*datasheet.state_responses(tmp_path))


# compression

def test_compression_curve(tmp_path):
    levels = np.concatenate([[-60, -55], np.arange(-22, -8, 0.5)])
    compression_files(tmp_path, levels)
    power_in, power_out, gain, p1db = datasheet.compression_curve(tmp_path, 60e9, 0.3e-9, 0.2e-9)
    assert power_in == pytest.approx(levels, abs=0.01)
    assert gain[:2] == pytest.approx([0.0, 0.0], abs=0.01)
    assert power_out == pytest.approx(power_in + gain)
    assert gain[-1] < -2
    assert p1db == pytest.approx(-15.952, abs=0.03)


def test_compression_failures(tmp_path):
    with pytest.raises(MeasureError, match="schedule.txt: no such file"):
        datasheet.compression_curve(tmp_path, 60e9, 0.3e-9, 0.2e-9)

    compression_files(tmp_path, [-60, -55, -50, -45])
    (tmp_path / "tone.txt").unlink()
    with pytest.raises(MeasureError, match="tone.txt: no such file"):
        datasheet.compression_curve(tmp_path, 60e9, 0.3e-9, 0.2e-9)

    compression_files(tmp_path, [-60, -55, -50, -45])
    shutil.copy(CASES / "wrdata_word.txt", tmp_path / "schedule.txt")
    with pytest.raises(MeasureError, match="schedule.txt, line 3: a value is not a number"):
        datasheet.compression_curve(tmp_path, 60e9, 0.3e-9, 0.2e-9)


def test_compression_options_follow_the_config(tmp_path):
    assert datasheet.compression_options(CONFIG) == (60e9, 250e-12, SETTLE)

    config = tmp_path / "nosettle.toml"
    config.write_text('[[bench]]\nname = "compression"\npost = "python3 -m measure.post compression --freq 60e9 --fit 250e-12"\n')
    with pytest.raises(MeasureError, match="does not parse"):
        datasheet.compression_options(config)

    config.write_text('[[bench]]\nname = "sparam"\npost = "python3 -m measure.post sparam"\n')
    with pytest.raises(MeasureError, match="0 benches named compression"):
        datasheet.compression_options(config)

    with pytest.raises(MeasureError, match="no such file"):
        datasheet.compression_options(tmp_path / "missing.toml")


# mismatch

def mismatch_run(root, samples=3, case="datasheet_values.csv"):
    run_folder(root, "sparam", samples=samples)
    shutil.copy(CASES / case, root / "spec" / "values.csv")
    return root


def test_mismatch_values(tmp_path):
    values = datasheet.mismatch_values(mismatch_run(tmp_path))
    assert values == pytest.approx([3.03104, 6.38117, 2.84962])


def test_mismatch_failures(tmp_path):
    with pytest.raises(MeasureError, match="values.csv: no such file"):
        datasheet.mismatch_values(tmp_path)

    with pytest.raises(MeasureError, match=r"line 4: value '6.381l7' of phase_rms_60_mismatch is not a number"):
        datasheet.mismatch_values(mismatch_run(tmp_path / "garbled", case="datasheet_values_garbled.csv"))

    with pytest.raises(MeasureError, match="values for 3 tt samples, and the run holds 4 sample folders"):
        datasheet.mismatch_values(mismatch_run(tmp_path / "short", samples=4))

    gap = mismatch_run(tmp_path / "gap")
    path = gap / "spec" / "values.csv"
    path.write_text(path.read_text().replace("tt sample 2,", "tt sample 4,"))
    with pytest.raises(MeasureError, match="every sample needs one value"):
        datasheet.mismatch_values(gap)

    path.write_text(path.read_text().replace("tt sample 4,", "tt sample 1,"))
    with pytest.raises(MeasureError, match="tt sample 1 of phase_rms_60_mismatch appears twice"):
        datasheet.mismatch_values(gap)

    path.write_text("row;where;value\n")
    with pytest.raises(MeasureError, match="the header does not name"):
        datasheet.mismatch_values(gap)

    path.write_text("row,where,value,unit,netlist\nphase_rms_60,tt,2.9,deg,schematic\n")
    with pytest.raises(MeasureError, match="no tt sample values"):
        datasheet.mismatch_values(gap)


# run folders

def test_view_and_command(tmp_path):
    run_folder(tmp_path / "extracted", "sparam", samples=3)
    assert runfolder.view(tmp_path / "extracted") == "extracted array, rest schematic"
    assert runfolder.command(tmp_path / "extracted", "sparam") == (
        f"signoff sim signoff/onevane.toml sparam --corner tt --samples 3 --out {tmp_path / 'extracted'}")

    run_folder(tmp_path / "schematic", "compression", extracted=False)
    assert runfolder.view(tmp_path / "schematic") == "schematic"
    assert runfolder.command(tmp_path / "schematic", "compression").endswith("--samples 0 --schematic --out " + str(tmp_path / "schematic"))

    (tmp_path / "bare" / "spec" / "sparam" / "tt").mkdir(parents=True)
    with pytest.raises(MeasureError, match="no netlists"):
        runfolder.view(tmp_path / "bare")
    with pytest.raises(MeasureError, match="holds no rf_stability run"):
        runfolder.command(tmp_path / "bare", "rf_stability")


def test_limit(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    assert runfolder.limit(CONFIG, "phase_rms_60_mismatch") == 13
    with pytest.raises(MeasureError, match="no row phase_rms_60_mismatch with a min"):
        runfolder.limit(CONFIG, "phase_rms_60_mismatch", "min")

    config = tmp_path / "nolimits.toml"
    config.write_text('name = "onevane"\n')
    with pytest.raises(MeasureError, match="no include"):
        runfolder.limit(config, "phase_rms_60_mismatch")


# whole script

def datasheet_runs(root):
    sparam_files(run_folder(root / "sparam", "sparam"))
    compression = run_folder(root / "compression", "compression")
    compression_files(compression, np.concatenate([[-40, -35], np.arange(-24, -7, 2)]))
    mismatch_run(root / "mismatch")
    switching_files(run_folder(root / "switching", "switching"), [(0, 8, 0.4e-9, 0.6e-9, 0.05), (8, 9, 0.2e-9, 0.3e-9, -0.03)])
    return root


def test_main_writes_every_plot(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    runs = datasheet_runs(tmp_path / "runs")
    assert datasheet.main(["--runs", str(runs), "--out", str(tmp_path / "doc"), "--config", str(CONFIG)]) == 0
    written = sorted(path.name for path in (tmp_path / "doc").iterdir())
    assert written == ["compression_45.png", "gain_states.png", "mismatch_phase_rms.png", "phase_states.png", "polar_states.png",
                       "switching.png"]
    for name in written:
        data = (tmp_path / "doc" / name).read_bytes()
        assert data.startswith(b"\x89PNG") and len(data) < 80_000


def test_main_fails_plainly(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    runs = datasheet_runs(tmp_path / "runs")
    shutil.rmtree(runs / "compression" / "spec" / "compression" / "tt")
    assert datasheet.main(["--runs", str(runs), "--out", str(tmp_path / "doc")]) == 1
    assert "measure.datasheet:" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


# switching

def test_switching_traces(tmp_path):
    from test_measure_switching import state_phase
    switching_files(tmp_path, [(0, 8, 0.4e-9, 0.6e-9, 0.05), (8, 9, 0.2e-9, 0.3e-9, -0.03)])
    traces = datasheet.switching_traces(tmp_path, 6, 0.5e-9, 60e9)
    assert [(before, after) for before, after, *_ in traces] == [(0, 8), (8, 9)]
    for (before, after, elapsed, phase, gain), tau in zip(traces, (0.4e-9, 0.2e-9)):
        step = state_phase(after) - state_phase(before)
        later = np.flatnonzero(elapsed >= 3 * tau)[0]
        assert phase[later] == pytest.approx(-step * np.exp(-elapsed[later] / tau), abs=0.02 * abs(step))
        assert abs(phase[-1]) < 0.05 and abs(gain[-1]) < 0.01


def test_switching_options_follow_the_config(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    assert datasheet.switching_options(CONFIG) == (6, 0.5e-9, 60e9)
    config = tmp_path / "other.toml"
    config.write_text('[[bench]]\nname = "switching"\npost = "python3 -m measure.post switching"\n')
    with pytest.raises(MeasureError, match="is not 'python3 -m measure.switching"):
        datasheet.switching_options(config)


def test_main_fails_without_a_switching_run(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    runs = datasheet_runs(tmp_path / "runs")
    (runs / "switching" / "spec" / "switching" / "tt" / "strobes.txt").unlink()
    assert datasheet.main(["--runs", str(runs), "--out", str(tmp_path / "doc")]) == 1
    assert "strobes.txt" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()
