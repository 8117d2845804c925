import numpy as np

from measure.spicedata import MeasureError

SOURCE_OHM = 100.0
LOAD_OHM = 100.0


def phasor(time, value, frequency, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not rise")
    slack = 1e-3 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"fit window {start:.4g} to {stop:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    periods = (stop - start) * frequency
    if periods < 1:
        raise MeasureError(f"fit window holds {periods:.2f} periods, less than one")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8 * periods:
        raise MeasureError(f"fit window holds {np.count_nonzero(inside)} points for {periods:.1f} periods, fewer than 8 a period")
    time = time[inside]
    value = value[inside]

    # weight each point by its share of the window, so dense time steps do not dominate the fit
    step = np.diff(time)
    weight = np.zeros(len(time))
    weight[:-1] += step / 2
    weight[1:] += step / 2

    angle = 2 * np.pi * frequency * time
    basis = np.column_stack([np.ones_like(time), np.cos(angle), np.sin(angle)])
    root = np.sqrt(weight)
    (_, cosine, sine), *_ = np.linalg.lstsq(basis * root[:, None], value * root, rcond=None)
    return complex(cosine, -sine)


def dbm(watts):
    return float(10 * np.log10(watts / 1e-3))


def power_in_dbm(vsrc):
    return dbm(abs(vsrc) ** 2 / (8 * SOURCE_OHM))


def power_out_dbm(vout):
    return dbm(abs(vout) ** 2 / (2 * LOAD_OHM))


def p1db_in(power_in, gain, reference=2):
    power_in = np.asarray(power_in, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if len(power_in) < reference + 1:
        raise MeasureError(f"{len(power_in)} drive levels, too few to find compression")
    if np.any(np.diff(power_in) <= 0):
        raise MeasureError("input power does not rise from one drive level to the next")

    # small-signal gain from the lowest drives
    target = np.mean(gain[:reference]) - 1.0
    below = np.flatnonzero(gain <= target)
    if len(below) == 0:
        raise MeasureError(f"gain never falls 1 dB; at {power_in[-1]:.2f} dBm it is {target + 1 - gain[-1]:.2f} dB below small signal")
    index = below[0]
    if index < reference:
        raise MeasureError("gain already falls 1 dB among the lowest drives, so they give no small-signal gain")
    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    return float(power_in[index - 1] + fraction * (power_in[index] - power_in[index - 1]))
