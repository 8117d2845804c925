import argparse
import math
import sys
from pathlib import Path

import numpy as np

from measure import spicedata, states
from measure.post import positive, report, run_folder
from measure.spicedata import MeasureError

FREQUENCY = 60e9
SAMPLES_PER_PERIOD = 64
PHASE_TOLERANCE = 1.0
GAIN_TOLERANCE = 0.1
STEP_DEGREES = 22.5
ROLES = ("straight", "crossed", "dump")


def _wrap(degrees):
    return 180.0 - np.mod(180.0 - np.asarray(degrees), 360.0)


def record(path):
    data = spicedata.read(path, ("time", "vsrc", "vout"))
    time = data["time"]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time falls")
    # the decoder's events repeat a time point while the simulator settles them; the last
    # sample of each repeat is the settled one
    last = np.append(np.diff(time) > 0, True)
    return time[last], data["vsrc"][last], data["vout"][last]


def sliding_s21(time, source, output, frequency, periods):
    """S21 of every window of whole periods, on a uniform grid, and the time of each fit."""
    if periods < 1 or periods != int(periods):
        raise MeasureError(f"the window must be a whole number of periods, not {periods}")
    step = 1 / (frequency * SAMPLES_PER_PERIOD)
    count = int(periods) * SAMPLES_PER_PERIOD
    grid = time[0] + step * np.arange(int((time[-1] - time[0]) / step) + 1)
    if len(grid) <= count:
        raise MeasureError(f"the record ({time[-1] - time[0]:.4g} s) is shorter than one window of {periods} periods")

    # on a uniform grid of whole periods, 1, cos and sin are orthogonal, so the least-squares
    # phasor of each window is a running sum of the signal against exp(-j omega t)
    rotor = np.exp(-2j * np.pi * frequency * grid)
    phasors = []
    for signal in (source, output):
        running = np.concatenate([[0], np.cumsum(np.interp(grid, time, signal) * rotor)])
        phasors.append(2 / count * (running[count:] - running[:-count]))
    source, output = phasors

    # each fit is placed at its window's centre, where a symmetric least-squares window
    # estimates a smooth envelope to second order; placing it at the end would add half a
    # window to every switch time
    centre = grid[:len(source)] + (count - 1) * step / 2
    if np.max(np.abs(source)) == 0:
        raise MeasureError("no tone in vsrc")
    if np.any(np.abs(source) < 1e-3 * np.max(np.abs(source))):
        raise MeasureError("vsrc has no tone over part of the record")
    return centre, 2 * output / source


def strobe_table(path):
    data = spicedata.read(path, ("strobe", "end", "before", "after", "clock"))
    table = {name: np.atleast_1d(data[name]) for name in ("strobe", "end", "before", "after", "clock")}
    for name in ("before", "after"):
        values = table[name]
        if np.any(values != np.round(values)) or np.any((values < 0) | (values > 15)):
            raise MeasureError(f"{path}: {name} must hold states 0 to 15")
        table[name] = values.astype(int)
    if np.any(table["end"] <= table["strobe"]) or np.any(table["strobe"][1:] < table["end"][:-1]):
        raise MeasureError(f"{path}: each hold must end after its strobe and before the next strobe")
    if np.any(table["before"][1:] != table["after"][:-1]):
        raise MeasureError(f"{path}: each transition must start from the state the one before it left")
    holds = (table["end"] - table["strobe"]) / table["clock"]
    if np.any(table["clock"] <= 0) or np.any(np.abs(holds - np.round(holds)) > 1e-6) or np.any(np.round(holds) < 1):
        raise MeasureError(f"{path}: every hold must be a whole number of clock periods, one or more")
    return table


def moved_cells(before, after):
    moves = []
    for path, old, new in zip("iq", states.controls(before), states.controls(after)):
        for cell in range(states.CELLS):
            field = slice(3 * cell, 3 * cell + 3)
            if old[field] != new[field]:
                moves.append(f"{path}{cell + 1} {ROLES[old[field].index(1)]} to {ROLES[new[field].index(1)]}")
    return ", ".join(moves) or "no cell"


def outside(s21, final):
    ratio = s21 / final
    return (np.abs(np.degrees(np.angle(ratio))) > PHASE_TOLERANCE) | (np.abs(20 * np.log10(np.abs(ratio))) > GAIN_TOLERANCE)


def settled_from(centre, s21, final, start, stop):
    """First fit time in start to stop from which phase and gain stay within tolerance of final."""
    inside = np.flatnonzero((centre >= start) & (centre <= stop))
    if len(inside) == 0:
        raise MeasureError(f"no fit lies between {start:.4g} and {stop:.4g} s")
    moving = np.flatnonzero(outside(s21[inside], final))
    if len(moving) == 0:
        return centre[inside[0]]
    if moving[-1] == len(inside) - 1:
        return math.inf
    return centre[inside[moving[-1] + 1]]


def worst(times):
    if not times:
        raise MeasureError("no transitions to choose from")
    return max(times.values())


def responses(directory, periods, settled, frequency=FREQUENCY):
    """The strobe table, the sliding S21 with the time of each fit, and the value ending each hold."""
    time, source, output = record(directory / "switching.txt")
    table = strobe_table(directory / "strobes.txt")
    window = periods / frequency
    holds = table["end"] - table["strobe"]
    if np.any(holds <= window + settled):
        raise MeasureError(f"a hold of {np.min(holds):.4g} s leaves no room for the window ({window:.4g} s) "
                           f"and the settled stretch ({settled:.4g} s)")
    if settled < window:
        raise MeasureError(f"the settled stretch ({settled:.4g} s) is shorter than the window ({window:.4g} s)")
    start, stop = table["strobe"][0] - settled - window, table["end"][-1]
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the record ({time[0]:.4g} to {time[-1]:.4g} s) does not cover {start:.4g} to {stop:.4g} s")

    inside = (time >= start - window) & (time <= stop + window)
    centre, s21 = sliding_s21(time[inside], source[inside], output[inside], frequency, periods)

    # the state at the end of each hold, fitted over the hold's last window
    spacing = 1 / (frequency * SAMPLES_PER_PERIOD)
    window_end = centre + (periods * SAMPLES_PER_PERIOD - 1) * spacing / 2

    def end_value(end):
        index = np.searchsorted(window_end, end * (1 + 1e-12), side="right") - 1
        if index < 0 or end - window_end[index] > 2 * spacing:
            raise MeasureError(f"no fit window ends at {end:.4g} s")
        return s21[index]

    return table, centre, s21, end_value


def switching(directory, periods, settled, frequency=FREQUENCY):
    table, centre, s21, end_value = responses(directory, periods, settled, frequency)
    window = periods / frequency

    # the reset state must stand still through the settled stretch before the first strobe
    previous = end_value(table["strobe"][0])
    resting = (centre >= table["strobe"][0] - settled) & (centre <= table["strobe"][0] - window / 2)
    if np.any(outside(s21[resting], previous)):
        raise MeasureError(f"state {table['before'][0]} still moves within {settled * 1e9:.3g} ns before the first strobe")

    figures, times = {}, {}
    for strobe, end, before, after in zip(table["strobe"], table["end"], table["before"], table["after"]):
        name = f"{before}_{after}"
        if name in times:
            raise MeasureError(f"transition {before} to {after} appears twice, so its figures would share a name")
        final = end_value(end)
        settle = settled_from(centre, s21, final, strobe, end - window / 2) - strobe
        # the end value is taken from the hold itself, so a response still drifting at the
        # end reads as settled; a stretch of settled fits before the end guards against it
        if settle > end - strobe - settled:
            raise MeasureError(f"transition {before} to {after} does not stay within {PHASE_TOLERANCE:g} degrees and "
                               f"{GAIN_TOLERANCE:g} dB for the last {settled * 1e9:.3g} ns of its hold")
        times[name] = settle

        # read against the nominal step, so that a step near 180 degrees keeps its sign
        nominal = _wrap(-STEP_DEGREES * (after - before))
        phase_step = nominal + _wrap(np.degrees(np.angle(final / previous)) - nominal)
        print(f"{before} to {after}: {moved_cells(before, after)}")
        figures[f"switch_time_{name}_ns"] = settle * 1e9
        figures[f"phase_step_{name}_deg"] = float(phase_step)
        figures[f"gain_step_{name}_db"] = float(20 * np.log10(abs(final / previous)))
        previous = final

    figures = {"switch_time_ns": worst(times) * 1e9, **figures}
    return figures


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.switching")
    parser.add_argument("--dir", type=Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--periods", type=int, default=6, help="tone periods in each fit window")
    parser.add_argument("--settled", type=positive, default=0.5e-9,
                        help="stretch at the end of each hold that must stay settled (s)")
    parser.add_argument("--freq", type=positive, default=FREQUENCY)
    return parser.parse_args(argv)


def main(argv=None):
    options = parse(argv)
    return report("measure.switching",
                  lambda: switching(run_folder(options.dir), options.periods, options.settled, options.freq))


if __name__ == "__main__":
    sys.exit(main())
