import numpy as np

from measure.spicedata import MeasureError


# reference impedance of each mode's two-port, from 50 ohm single-ended ports
MODES = {"differential": 100.0, "common": 25.0}

# single-ended ports in_p, in_n, out_p, out_n to differential in, out and common in, out
MIXED = np.sqrt(0.5) * np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]])


def mixed_mode(s):
    """Differential and common-mode two-ports of a single-ended four-port, in the order of MODES."""
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (4, 4):
        raise MeasureError(f"a mixed-mode split needs a four-port at each frequency, not an array of shape {s.shape}")
    mixed = MIXED @ s @ MIXED.T
    return mixed[:, :2, :2], mixed[:, 2:, 2:]


def mu(network):
    s11 = network.s[:, 0, 0]
    s12 = network.s[:, 0, 1]
    s21 = network.s[:, 1, 0]
    s22 = network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def least_mu(networks, band=None):
    # least mu over every network with its frequency, within band = (low, high) in Hz if given
    if band is not None and not band[0] < band[1]:
        raise MeasureError(f"band {band[0]:g} to {band[1]:g} Hz is empty")
    least, where = None, None
    for network in networks:
        frequency = network.f
        values = mu(network)
        if band is not None:
            inside = (frequency >= band[0]) & (frequency <= band[1])
            if not inside.any():
                raise MeasureError(f"no frequency point from {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz")
            values = np.where(inside, values, np.inf)
        index = int(np.argmin(values))
        if least is None or values[index] < least:
            least, where = float(values[index]), float(frequency[index])
    if least is None:
        raise MeasureError("no network to take mu from")
    return least, where


def spacing_per_decade(frequency, low):
    """Points a decade that the coarsest step of the grid from low up amounts to."""
    frequency = np.asarray(frequency, dtype=float)
    above = frequency[frequency >= low]
    if len(above) < 2:
        raise MeasureError(f"fewer than two frequency points from {low / 1e9:g} GHz up")
    steps = np.diff(np.log10(above))
    if np.any(steps <= 0):
        raise MeasureError("frequencies must rise")
    return float(1 / steps.max())


def mu_min(networks):
    return least_mu(networks)[0]


def phase_margins(frequency, t):
    frequency = np.asarray(frequency, dtype=float)
    t = np.asarray(t)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("loop gain needs two or more positive, rising frequencies")
    with np.errstate(divide="ignore"):
        level = np.log(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))

    # falling crossings only, phase interpolated linearly in log |T|
    margins = []
    for index in np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0)):
        fraction = level[index] / (level[index] - level[index + 1])
        crossing = phase[index] + fraction * (phase[index + 1] - phase[index])
        margins.append(float(180.0 + crossing))
    return margins


def phase_margin(frequency, t):
    margins = phase_margins(frequency, t)
    return min(margins) if margins else None


def least_margin(margins):
    found = [margin for margin in margins if margin is not None]
    return min(found) if found else None


def gain_max(t):
    return float(np.max(np.abs(t)))
