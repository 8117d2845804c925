"""The compression bench's source and control section, run on a tanh limiter whose compression is known."""
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import post, spicedata, tone

DECK = Path(__file__).resolve().parent.parent / "bench/compression.sp"
FREQ = 60e9
FIT = 250e-12


def bench_parts():
    text = DECK.read_text()
    source = re.search(r"^\.param freq=.*?^bsn .*?$", text, re.M | re.S)
    control = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert source and control, "compression.sp has lost its source lines or its control section"
    below = re.search(r"^compose below values ([\d ]+)$", text, re.M)
    timing = {name: seconds(value) for name, value in re.findall(r"(\w+)=(\S+)", source.group(0).splitlines()[0])}
    return source.group(0), control.group(0), [int(word) for word in below.group(1).split()], timing


def seconds(value):
    scale = {"n": 1e-9, "p": 1e-12}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)


def limiter_gain_db(amplitude, vsat):
    """Gain of the fundamental through vsat*tanh(v/vsat) for a sine of this amplitude."""
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    output = vsat * np.tanh(amplitude * np.sin(phase) / vsat)
    return 20 * np.log10(2 * np.mean(output * np.sin(phase)) / amplitude)


def expected(vsat, below):
    """Last level that the deck runs and the 1 dB point that the post finds from those levels."""
    power_in = -np.array(below, dtype=float)
    amplitude = np.sqrt(8 * 100 * 1e-3 * 10 ** (power_in / 10))
    gain = np.array([limiter_gain_db(value, vsat) for value in amplitude])
    compression = (gain[0] + gain[1]) / 2 - gain
    over = [index for index in range(2, len(below)) if compression[index] > 1.1]
    last = over[0] if over else len(below) - 1
    try:
        point = tone.p1db_in(power_in[:last + 1], gain[:last + 1])
    except post.MeasureError:
        point = None
    return last, point


def run_deck(tmp_path, vsat):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    source, control, _, _ = bench_parts()
    deck = "\n".join([
        "compression deck on a tanh limiter",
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
    return spicedata.read(tmp_path / "schedule.txt", post.COMPRESSION_SCHEDULE)


@pytest.mark.parametrize("vsat", [0.25, 0.5])
def test_deck_stops_after_the_compression_point(tmp_path, vsat):
    _, _, below, timing = bench_parts()
    last, point = expected(vsat, below)
    assert 2 < last < len(below) - 1, "the limiter must compress inside the sweep"
    schedule = run_deck(tmp_path, vsat)
    assert list(schedule["level"]) == list(range(last + 1))
    assert schedule["pin_dbm"] == pytest.approx(-np.array(below[:last + 1]), abs=1e-9)

    # the post step reads back the limiter's 1 dB point from the one record
    settle = timing["hold"] - timing["edge"] - FIT
    power_in, _, gain = post.compression_curve(tmp_path, FREQ, FIT, settle)
    assert tone.p1db_in(power_in, gain) == pytest.approx(point, abs=0.01)


def test_deck_runs_every_level_without_compression(tmp_path):
    _, _, below, timing = bench_parts()
    schedule = run_deck(tmp_path, 100.0)
    assert list(schedule["level"]) == list(range(len(below)))
    ends = timing["first"] + timing["hold"] * np.arange(len(below))
    assert schedule["finish"] == pytest.approx(ends, rel=1e-9)
    assert schedule["flat"][1:] == pytest.approx(ends[:-1] + timing["edge"], rel=1e-9)

    # every level holds its own drive and the limiter's small-signal gain
    power_in, _, gain = post.compression_curve(tmp_path, FREQ, FIT, timing["hold"] - timing["edge"] - FIT)
    assert power_in == pytest.approx(-np.array(below), abs=0.01)
    assert gain == pytest.approx(10 * np.log10(4), abs=0.01)
