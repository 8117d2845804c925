import shutil
from pathlib import Path

import numpy as np
import pytest
import skrf

from measure import touchstone
from measure.spicedata import MeasureError
from test_measure_datasheet import run_folder
from test_measure_post import write
from test_measure_stability import port_files, single_ended

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.array([1e9, 60e9, 200e9])


def parameters(state):
    # s21 and s12 differ in size and sign, so a swap of the ports shows
    s11 = np.array([0.1, 0.2j, -0.3]) + 0.01 * state
    s21 = np.array([0.5 + 0.5j, 1.2 - 0.4j, 0.05j]) * np.exp(-1j * np.radians(22.5 * state))
    s12 = np.array([-0.01, 0.002j, 0.02 + 0.01j])
    s22 = np.array([0.4, -0.1j, 0.6 + 0.2j])
    return s11, s21, s12, s22


def rf_files(folder, reverse_frequency=None):
    # a common mode unlike the differential one, so that a mix-up of the modes shows
    for state in range(16):
        s11, s21, s12, s22 = parameters(state)
        differential = np.stack([np.stack([s11, s12], axis=-1), np.stack([s21, s22], axis=-1)], axis=-2)
        common = np.stack([np.stack([s22, -s21], axis=-1), np.stack([0.3 * s12, s11], axis=-1)], axis=-2)
        port_files(folder, state, FREQUENCY, single_ended(differential, common), reverse_frequency)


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
    (folder / "port2_12.txt").unlink()
    with pytest.raises(MeasureError, match="port2_12.txt missing"):
        touchstone.networks(folder)

    rf_files(folder)
    shutil.copy(CASES / "wrdata_word.txt", folder / "port1_3.txt")
    with pytest.raises(MeasureError, match="port1_3.txt, line 3: a value is not a number"):
        touchstone.networks(folder)

    rf_files(folder, reverse_frequency=np.array([1e9, 61e9, 200e9]))
    with pytest.raises(MeasureError, match="port1_0.txt and port4_0.txt hold different frequencies"):
        touchstone.networks(folder)

    rf_files(folder)
    columns = [(f"s{port}3", np.ones(3) if port == 2 else np.zeros(3, complex)) for port in range(1, 5)]
    write(folder / "port3_5.txt", [("frequency", FREQUENCY)] + columns)
    with pytest.raises(MeasureError, match="vector s23 is real"):
        touchstone.networks(folder)

    assert touchstone.main(["--run", str(tmp_path / "missing"), "--out", str(tmp_path / "out")]) == 1
    assert "measure.touchstone:" in capsys.readouterr().err and not (tmp_path / "out").exists()
