import numpy as np

from measure.spicedata import MeasureError


def startup_ratio(vr, vr_workpoint):
    if vr_workpoint <= 0:
        raise MeasureError(f"working-point value {vr_workpoint:.4g} is not positive")
    return float(np.asarray(vr)[-1] / vr_workpoint)


def worst_ratio(ratios):
    def distance(ratio):
        return abs(np.log(ratio)) if ratio > 0 else np.inf
    return max(ratios, key=distance)


def _tail(time, fraction=0.2):
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time must rise over two or more points")
    inside = time >= time[-1] - fraction * (time[-1] - time[0])
    if np.count_nonzero(inside) < 2:
        raise MeasureError("the last part of the transient holds fewer than two points")
    return inside


def supply_power_mw(time, vcc, icc, vdig, idig):
    inside = _tail(time)
    time = np.asarray(time)[inside]
    power = (np.asarray(vcc) * np.asarray(icc) + np.asarray(vdig) * np.asarray(idig))[inside]
    average = np.trapezoid(power, time) / (time[-1] - time[0])
    if average < 0:
        raise MeasureError(f"supply power {average * 1e3:.4g} mW is negative (icc and idig must be positive when drawn)")
    return float(average * 1e3)


def _extreme(time, vce, pick, side):
    if not vce:
        raise MeasureError("no collector-emitter voltages given")
    inside = _tail(time)
    values = {name: float(side(np.asarray(trace)[inside])) for name, trace in vce.items()}
    name = pick(values, key=values.get)
    return name, values[name]


def vce_max(time, vce):
    return _extreme(time, vce, max, np.max)


def vce_min(time, vce):
    return _extreme(time, vce, min, np.min)


def rail_drop(vcc, rail):
    return float(np.asarray(vcc)[-1] - np.asarray(rail)[-1])


def settling_time(time, value, start, tolerance):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    error = np.abs(value - value[-1])
    outside = np.flatnonzero((time >= start) & (error > tolerance))
    if len(outside) == 0:
        raise MeasureError(f"the waveform stays within {tolerance:.3g} of its final value after {start:.4g} s, so no step was seen")

    # interpolate the last entry into the band
    last = outside[-1]
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)
