import shutil
from pathlib import Path

import numpy as np
import pytest
import skrf

from measure import touchstone
from measure.spicedata import MeasureError
from test_measure_datasheet import run_folder
from test_measure_post import write

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.array([1e9, 60e9, 200e9])


def parameters(state):
    # s21 and s12 differ in size and sign, so a swap of the ports shows
    s11 = np.array([0.1, 0.2j, -0.3]) + 0.01 * state
    s21 = np.array([0.5 + 0.5j, 1.2 - 0.4j, 0.05j]) * np.exp(-1j * np.radians(22.5 * state))
    s12 = np.array([-0.01, 0.002j, 0.02 + 0.01j])
    s22 = np.array([0.4, -0.1j, 0.6 + 0.2j])
    return s11, s21, s12, s22


def rf_files(folder, reverse_frequency=FREQUENCY):
    for state in range(16):
        s11, s21, s12, s22 = parameters(state)
        write(folder / f"fwd_{state}.txt", [("frequency", FREQUENCY), ("s11", s11), ("s21", s21)])
        write(folder / f"rev_{state}.txt", [("frequency", reverse_frequency), ("s12", s12), ("s22", s22)])


def test_files_read_back(tmp_path):
    run = tmp_path / "run"
    rf_files(run_folder(run, "rf_stability"))
    assert touchstone.main(["--run", str(run), "--out", str(tmp_path / "out")]) == 0
    written = sorted(path.name for path in (tmp_path / "out").iterdir())
    assert written == [f"onevane_state{state:02d}.s2p" for state in range(16)]

    network = skrf.Network(str(tmp_path / "out" / "onevane_state07.s2p"))
    s11, s21, s12, s22 = parameters(7)
    assert network.f == pytest.approx(FREQUENCY)
    assert network.s[:, 1, 0] == pytest.approx(s21, abs=1e-7)
    assert network.s[:, 0, 1] == pytest.approx(s12, abs=1e-7)
    assert network.s[:, 0, 0] == pytest.approx(s11, abs=1e-7)
    assert network.s[:, 1, 1] == pytest.approx(s22, abs=1e-7)
    assert network.z0 == pytest.approx(100.0)

    text = (tmp_path / "out" / "onevane_state07.s2p").read_text()
    assert "onevane state 7 (157.5 degrees of delay), corner tt" in text
    assert f"signoff sim signoff/onevane.toml rf_stability --corner tt --samples 0 --out {run}, extracted array, rest schematic" in text


def test_failures(tmp_path, capsys):
    folder = run_folder(tmp_path, "rf_stability")
    rf_files(folder)
    (folder / "rev_12.txt").unlink()
    with pytest.raises(MeasureError, match="rev_12.txt missing"):
        touchstone.networks(folder)

    rf_files(folder)
    shutil.copy(CASES / "wrdata_word.txt", folder / "fwd_3.txt")
    with pytest.raises(MeasureError, match="fwd_3.txt, line 3: a value is not a number"):
        touchstone.networks(folder)

    rf_files(folder, reverse_frequency=np.array([1e9, 61e9, 200e9]))
    with pytest.raises(MeasureError, match="fwd_0.txt and rev_0.txt hold different frequencies"):
        touchstone.networks(folder)

    rf_files(folder)
    write(folder / "rev_5.txt", [("frequency", FREQUENCY), ("s12", np.ones(3)), ("s22", np.zeros(3, complex))])
    with pytest.raises(MeasureError, match="vector s12 is real"):
        touchstone.networks(folder)

    assert touchstone.main(["--run", str(tmp_path / "missing"), "--out", str(tmp_path / "out")]) == 1
    assert "measure.touchstone:" in capsys.readouterr().err and not (tmp_path / "out").exists()
