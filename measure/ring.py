import argparse
import math
import sys
from pathlib import Path

import numpy as np

from measure import spicedata
from measure.post import report, run_folder
from measure.spicedata import MeasureError

BAND = (20e9, 150e9)
STEP = 0.25e-12
SEARCH = 0.05e9
TREND = 3


def _record(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or len(time) != len(signal) or len(time) < 2:
        raise MeasureError("time and signal must be vectors of one length, two points or more")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not rise")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("the record holds NaN or infinite values")
    return time, signal


def _window(time, signal, frequency, start, window):
    if start < time[0] or start + window > time[-1]:
        raise MeasureError(f"{start:.4g} to {start + window:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    if window * frequency < 2:
        raise MeasureError(f"a window of {window:.4g} s holds fewer than two periods at {frequency / 1e9:.4g} GHz")
    grid = np.linspace(start, start + window, int(round(window / STEP)) + 1)
    offset = (grid - start) / window - 0.5
    trend = np.column_stack([offset ** power for power in range(TREND + 1)])
    return grid, np.interp(grid, time, signal), trend


def _fit(grid, values, trend, frequency):
    # least squares of a tone over a cubic trend, which takes up the slow settling of the supply
    angle = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.cos(angle), np.sin(angle), trend])
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return math.hypot(solution[0], solution[1]), values - basis @ solution


def amplitude(time, signal, frequency, start, window):
    """Amplitude of the tone at frequency in start to start + window."""
    time, signal = _record(time, signal)
    grid, values, trend = _window(time, signal, frequency, start, window)
    return _fit(grid, values, trend, frequency)[0]


def ring_frequency(time, signal, start, window, band=BAND):
    """Frequency within band of the strongest tone in start to start + window."""
    time, signal = _record(time, signal)
    grid, values, trend = _window(time, signal, band[0], start, window)
    candidates = np.arange(band[0], band[1] + SEARCH / 2, SEARCH)
    sizes = [_fit(grid, values, trend, frequency)[0] for frequency in candidates]
    best = int(np.argmax(sizes))
    if best in (0, len(candidates) - 1):
        raise MeasureError(f"the strongest tone lies at the edge of {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz, "
                           "so no ring was found inside it")
    size, residual = _fit(grid, values, trend, candidates[best])
    if size < np.std(residual):
        raise MeasureError(f"the ring at {candidates[best] / 1e9:.4g} GHz is no larger than what is left around it")
    return float(candidates[best])


def ring_ratio(time, signal, start, delay, window, band=BAND):
    """Envelope of the ring at start + delay over its envelope at start, and the ring's frequency."""
    time, signal = _record(time, signal)
    frequency = ring_frequency(time, signal, start, window, band)
    first = amplitude(time, signal, frequency, start, window)
    return amplitude(time, signal, frequency, start + delay, window) / first, frequency


def worst_ratio(ratios):
    if not ratios:
        raise MeasureError("no ring ratios to choose from")
    return max(ratios)


def kick(directory, states, start, delay, window):
    figures = {}
    for state in states:
        path = directory / f"kick_{state}.txt"
        data = spicedata.read(path, ("time", "vcm"))
        try:
            ratio, frequency = ring_ratio(data["time"], data["vcm"], start, delay, window)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        figures[f"ring_ratio_{state}"] = ratio
        figures[f"ring_freq_ghz_{state}"] = frequency / 1e9
    figures["ring_ratio"] = worst_ratio([figures[f"ring_ratio_{state}"] for state in states])
    return figures


def positive(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def states(text):
    try:
        values = [int(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of states such as 0,8") from None
    if not values or any(not 0 <= value < 16 for value in values) or len(set(values)) != len(values):
        raise argparse.ArgumentTypeError(f"'{text}' must name distinct states from 0 to 15")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.ring")
    parser.add_argument("--dir", type=Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--states", type=states, default=[0, 8])
    parser.add_argument("--start", type=positive, required=True, help="start of the first window (s)")
    parser.add_argument("--delay", type=positive, default=1e-9, help="from the first window to the second (s)")
    parser.add_argument("--window", type=positive, default=100e-12, help="length of each window (s)")
    options = parser.parse_args(argv)
    return report("measure.ring",
                  lambda: kick(run_folder(options.dir), options.states, options.start, options.delay, options.window))


if __name__ == "__main__":
    sys.exit(main())
