import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import ring, states
from measure.spicedata import MeasureError
from test_measure_post import write

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
START, DELAY, WINDOW = 60e-12, 1e-9, 100e-12


def damped_sine(ratio, frequency=67e9, drift=True, seed=5):
    # ratio over DELAY, on uneven time steps of 0.1 to 0.3 ps, after a kick at 10 ps;
    # the drift is a 1.4 GHz supply ring ten times the size of the kicked ring
    steps = np.random.default_rng(seed).uniform(0.1e-12, 0.3e-12, 7000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < 1.25e-9], 1.25e-9)
    rate = np.log(ratio) / DELAY
    after = np.clip(time - 10e-12, 0, None)
    signal = 1e-3 * np.exp(rate * after) * np.sin(2 * np.pi * frequency * after + 0.4) * (time > 10e-12)
    if drift:
        signal += 1.5e-3 + 1e-2 * np.sin(2 * np.pi * 1.4e9 * time)
    return time, signal


@pytest.mark.parametrize("ratio, drift, tolerance", [
    (0.5, True, 2e-3), (1.02 ** 10, True, 2e-3), (1e-4, False, 1e-3),
    # the drift's leakage, about 1e-5 of its size, is 3 % of the ring's late window here
    (3e-3, True, 5e-2),
])
def test_ring_ratio_of_a_damped_sine(ratio, drift, tolerance):
    time, signal = damped_sine(ratio, drift=drift)
    found, frequency = ring.ring_ratio(time, signal, START, DELAY, WINDOW)
    assert found == pytest.approx(ratio, rel=tolerance)
    assert frequency == pytest.approx(67e9, abs=0.15e9)


def test_growth_and_decay_are_told_apart():
    growing, _ = ring.ring_ratio(*damped_sine(1.02 ** 10), START, DELAY, WINDOW)
    decaying, _ = ring.ring_ratio(*damped_sine(1.02 ** -10), START, DELAY, WINDOW)
    assert growing == pytest.approx(1.21899, rel=2e-3)
    assert decaying == pytest.approx(1 / 1.21899, rel=2e-3)


def test_amplitude_and_frequency_of_a_steady_tone():
    time = np.linspace(0, 0.5e-9, 2001)
    signal = 0.2 - 3e-3 * np.cos(2 * np.pi * 71e9 * time)
    assert ring.ring_frequency(time, signal, 0, 0.5e-9) == pytest.approx(71e9, abs=0.2e9)
    assert ring.amplitude(time, signal, 71e9, 0.1e-9, 0.1e-9) == pytest.approx(3e-3, rel=1e-6)


def test_worst_ratio_in_either_order():
    assert ring.worst_ratio([0.2, 1.3]) == 1.3
    assert ring.worst_ratio([1.3, 0.2]) == 1.3
    with pytest.raises(MeasureError, match="no ring ratios"):
        ring.worst_ratio([])


def test_records_that_cannot_be_measured():
    time, signal = damped_sine(0.5)
    with pytest.raises(MeasureError, match="outside the record"):
        ring.ring_ratio(time, signal, START, 1.2e-9, WINDOW)
    with pytest.raises(MeasureError, match="time does not rise"):
        ring.ring_ratio(time[::-1], signal, START, DELAY, WINDOW)
    with pytest.raises(MeasureError, match="fewer than two periods"):
        ring.amplitude(time, signal, 67e9, START, 20e-12)
    with pytest.raises(MeasureError, match="edge of"):
        ring.ring_ratio(time, 1.5e-3 + 1e-2 * np.sin(2 * np.pi * 1.4e9 * time), START, DELAY, WINDOW)
    with pytest.raises(MeasureError, match="no larger than"):
        ring.ring_ratio(time, np.random.default_rng(2).normal(0, 1e-3, len(time)), START, DELAY, WINDOW)
    with pytest.raises(MeasureError, match="NaN"):
        ring.ring_ratio(time, np.where(time > 0.5e-9, np.nan, signal), START, DELAY, WINDOW)


def kick_files(folder, ratios):
    for state, ratio in ratios.items():
        time, signal = damped_sine(ratio, seed=state)
        write(folder / f"kick_{state}.txt", [("time", time), ("vcm", signal)])


def test_kick_figures(tmp_path, capsys):
    kick_files(tmp_path, {0: 1.2, 8: 0.4})
    options = ["--dir", str(tmp_path), "--start", "60e-12", "--delay", "1e-9", "--window", "100e-12"]
    assert ring.main(options) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert sorted(figures) == ["ring_freq_ghz_0", "ring_freq_ghz_8", "ring_ratio", "ring_ratio_0", "ring_ratio_8"]
    assert float(figures["ring_ratio_0"]) == pytest.approx(1.2, rel=2e-3)
    assert float(figures["ring_ratio_8"]) == pytest.approx(0.4, rel=2e-3)
    assert float(figures["ring_ratio"]) == float(figures["ring_ratio_0"])
    assert float(figures["ring_freq_ghz_8"]) == pytest.approx(67, abs=0.15)

    kick_files(tmp_path, {0: 0.4, 8: 1.2})
    assert ring.main(options) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["ring_ratio"]) == float(figures["ring_ratio_8"]) == pytest.approx(1.2, rel=2e-3)


def test_kick_failures(tmp_path, capsys):
    options = ["--dir", str(tmp_path), "--start", "60e-12"]
    kick_files(tmp_path, {0: 1.2})
    assert ring.main(options) == 1
    assert "measure.ring:" in capsys.readouterr().err

    kick_files(tmp_path, {0: 1.2, 8: 0.4})
    shutil.copy(CASES / "wrdata_word.txt", tmp_path / "kick_8.txt")
    assert ring.main(options) == 1
    assert "kick_8.txt, line 3: a value is not a number" in capsys.readouterr().err

    time, signal = damped_sine(0.4)
    write(tmp_path / "kick_8.txt", [("time", time[time < 0.5e-9]), ("vcm", signal[time < 0.5e-9])])
    assert ring.main(options) == 1
    err = capsys.readouterr().err
    assert "kick_8.txt: " in err and "outside the record" in err

    assert ring.main(["--dir", str(tmp_path / "missing"), "--start", "60e-12"]) == 1
    assert "no such folder" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        ring.main(options + ["--states", "0,16"])


def test_kick_deck_runs_states_0_and_8():
    text = (ROOT / "bench" / "kick.sp").read_text()
    first = re.search(r"^\.param word_i=(\d+) word_q=(\d+)$", text, re.M)
    second = re.findall(r"^alterparam (word_[iq]) = (\d+)$", text, re.M)
    words = [states.as_word(bits) for bits in states.controls(0)]
    assert [int(first[1]), int(first[2])] == words
    assert dict(second) == {name: str(states.as_word(bits)) for name, bits in zip(("word_i", "word_q"), states.controls(8))}
    assert re.findall(r"^wrdata (kick_\d+)\.txt vcm$", text, re.M) == ["kick_0", "kick_8"]
