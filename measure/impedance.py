import numpy as np

from measure.spicedata import MeasureError

# samples above the half-power level that make a peak resolved
RESOLVED = 3


def _sweep(frequency, magnitude):
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 3 or frequency.shape != magnitude.shape:
        raise MeasureError("a sweep needs three or more points with one magnitude each")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies must be positive and rise")
    if np.any(magnitude <= 0):
        raise MeasureError("an impedance magnitude is zero or negative")
    return frequency, magnitude


def peak(frequency, magnitude):
    """Frequency and height of the highest peak, refined by a parabola through log |Z| against log f."""
    frequency, magnitude = _sweep(frequency, magnitude)
    index = int(np.argmax(magnitude))
    if index in (0, len(frequency) - 1):
        raise MeasureError(f"the highest |Z| lies at the sweep's edge ({frequency[index] / 1e9:.4g} GHz), "
                           "so the peak may lie outside the sweep")
    above = magnitude >= magnitude[index] / np.sqrt(2)
    first, last = index, index
    while first > 0 and above[first - 1]:
        first -= 1
    while last < len(above) - 1 and above[last + 1]:
        last += 1
    if last - first + 1 < RESOLVED:
        raise MeasureError(f"the peak at {frequency[index] / 1e9:.4g} GHz is narrower than the grid: "
                           f"fewer than {RESOLVED} points lie above its half-power level")

    x = np.log(frequency[index - 1:index + 2])
    y = np.log(magnitude[index - 1:index + 2])
    a, b, c = np.polyfit(x - x[1], y, 2)
    if a >= 0:
        return float(frequency[index]), float(magnitude[index])
    offset = -b / (2 * a)
    return float(frequency[index] * np.exp(offset)), float(np.exp(c - b * b / (4 * a)))


def at(frequency, magnitude, target):
    """|Z| at one frequency, interpolated in log |Z| against log f."""
    frequency, magnitude = _sweep(frequency, magnitude)
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target / 1e9:g} GHz lies outside the sweep ({frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz)")
    return float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(magnitude))))


def _crossing(frequency, magnitude, level, start, step):
    index = start
    while 0 <= index + step < len(frequency):
        if magnitude[index + step] < level:
            near, far = index, index + step
            fraction = (np.log(magnitude[near]) - np.log(level)) / (np.log(magnitude[near]) - np.log(magnitude[far]))
            return float(np.exp(np.log(frequency[near]) + fraction * (np.log(frequency[far]) - np.log(frequency[near]))))
        index += step
    return None


def quality(frequency, magnitude):
    """Peak frequency over the half-power bandwidth of the highest peak."""
    frequency, magnitude = _sweep(frequency, magnitude)
    centre, height = peak(frequency, magnitude)
    index = int(np.argmax(magnitude))
    level = height / np.sqrt(2)
    low = _crossing(frequency, magnitude, level, index, -1)
    high = _crossing(frequency, magnitude, level, index, 1)
    if low is None:
        raise MeasureError(f"the lower half-power edge of the peak at {centre / 1e9:.4g} GHz lies below the sweep")
    if high is None:
        raise MeasureError(f"the upper half-power edge of the peak at {centre / 1e9:.4g} GHz lies above the sweep")
    return centre / (high - low)
