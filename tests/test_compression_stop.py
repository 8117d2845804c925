"""The compression bench's sweep, run on a tanh limiter whose compression is known."""
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import post, tone

DECK = Path(__file__).resolve().parent.parent / "bench/compression.sp"
FREQ = 60e9


def bench_parts():
    text = DECK.read_text()
    source = re.findall(r"^(?:\.param amplitude=.*|\.csparam .*|bsp .*|bsn .*)$", text, re.M)
    control = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert len(source) == 4 and control, "compression.sp has lost its source lines or its control section"
    below = re.search(r"^compose below values ([\d ]+)$", text, re.M)
    return "\n".join(source), control.group(0), [int(word) for word in below.group(1).split()]


def limiter_gain_db(amplitude, vsat):
    """Gain of the fundamental through vsat*tanh(v/vsat) for a sine of this amplitude."""
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    output = vsat * np.tanh(amplitude * np.sin(phase) / vsat)
    return 20 * np.log10(2 * np.mean(output * np.sin(phase)) / amplitude)


def sweep(tmp_path, vsat):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    source, control, _ = bench_parts()
    deck = "\n".join([
        "compression sweep on a tanh limiter",
        source,
        f".param vsat={vsat}",
        "bout_p out_p 0 v = 0.5*vsat*tanh((v(sp) - v(sn))/vsat)",
        "bout_n out_n 0 v = -0.5*vsat*tanh((v(sp) - v(sn))/vsat)",
        ".options method=trap reltol=1e-4",
        control,
        ".end",
    ])
    (tmp_path / "deck.sp").write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "rror" not in result.stdout + result.stderr
    return sorted(int(path.stem.split("_")[1]) for path in tmp_path.glob("tone_*.txt"))


def expected_stop(vsat, below):
    # each level's differential amplitude is twice the emf of one side
    amplitude = [2 * np.sqrt(8 * 100 * 1e-3 * 10 ** (-level / 10)) / 2 for level in below]
    gain = np.array([limiter_gain_db(value, vsat) for value in amplitude])
    compression = (gain[0] + gain[1]) / 2 - gain
    over = [index for index in range(2, len(below)) if compression[index] > 1.1]
    return over[0] if over else len(below) - 1


@pytest.mark.parametrize("vsat", [0.25, 0.5])
def test_sweep_stops_after_the_compression_point(tmp_path, vsat):
    _, _, below = bench_parts()
    last = expected_stop(vsat, below)
    assert 2 < last < len(below) - 1, "the limiter must compress inside the sweep"
    assert sweep(tmp_path, vsat) == list(range(last + 1))

    # the post step finds the 1 dB point between the last two levels
    power_in, _, gain = post.compression_curve(tmp_path, FREQ, 250e-12)
    p1db = tone.p1db_in(power_in, gain)
    assert power_in[last - 1] < p1db < power_in[last]


def test_sweep_runs_every_level_without_compression(tmp_path):
    _, _, below = bench_parts()
    assert sweep(tmp_path, 100.0) == list(range(len(below)))
