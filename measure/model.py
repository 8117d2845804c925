"""Fit of the Verilog-A channel model to its block simulations, and its agreement."""
import math
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from measure import post, spicedata, tone, vectorsum
from measure.spicedata import MeasureError

LOAD = 0.01
CENTRE = 60e9
CELLS = 3
SOURCE = 0.5
# one drive state of the paths deck per (path, steering), with the other path dumped
DRIVES = {("i", "straight"): 0, ("i", "crossed"): 1, ("q", "straight"): 2, ("q", "crossed"): 3}
DUMPED = {"i": 2, "q": 0}
SUM_STATES = (0, 2)

# starting points of the fits, from the circuit's own values at tt
EMITTER_START = (25e-3, 45e-15, 200e-12, 1.0)
CELL_START = (6e-3, 0.5e-12)
PI_START = (70e-15, 10e-6, 100e-12, 2.0, 50e-15)
SUM_START = (4e-3, 60e-15, 110e-12, 0.3)
OUTPUT_START = (4e-3, 20e-15, 290e-12, 13.0)
SERIES_START = (1.0, 10e-12)
LAG_START = (1e-12, 1e-12)
PI_PULL = 0.003
TONES = 15
TONE_WINDOW = 150e-12
# the compression law is fitted from the small-signal end down to this much compression
FIT_DEPTH_DB = 10.0
SHARPNESS_RANGE = (0.3, 10.0)
SCALE_RANGE = (0.3, 3.0)


def laplace(frequency):
    return 2j * np.pi * np.asarray(frequency, dtype=float)


def tank(values, s):
    conductance, capacitance, inductance, resistance = values
    return conductance + s * capacitance + 1 / (resistance + s * inductance)


def behind(series, admittance, s):
    """Admittance seen through a series branch r + s l."""
    resistance, inductance = series
    return 1 / (resistance + s * inductance + 1 / admittance)


def lag(values, s):
    gain, tau, second = values
    return gain / (1 + s * tau + (s * second) ** 2)


def sum_node(values, s):
    """The array's g + s c, and the load's tank behind its series feed."""
    conductance, capacitance = values[:2]
    return conductance + s * capacitance + behind(values[6:], tank(values[2:6], s), s)


def _check(name, values):
    values = np.asarray(values)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: no finite data to fit")
    return values


def fit_parallel(frequency, admittance):
    """Conductance and capacitance of g + s c, least squares over the band."""
    admittance = _check("parallel fit", admittance)
    omega = 2 * np.pi * np.asarray(frequency)
    return float(np.mean(admittance.real)), float(np.mean(admittance.imag / omega))


def fit_pole(frequency, transfer):
    """Gain and time constant of g / (1 + s tau), from 1 / transfer, which is linear in both."""
    transfer = _check("pole fit", transfer)
    inverse = 1 / transfer
    omega = 2 * np.pi * np.asarray(frequency)
    gain = 1 / np.mean(inverse.real)
    return float(gain), float(np.mean(inverse.imag / omega) * gain)


def _fit(residual, start, name):
    start = np.log(start)
    solution = least_squares(residual, start, max_nfev=5000, xtol=1e-12, ftol=1e-12)
    if not solution.success or not np.all(np.isfinite(solution.x)):
        raise MeasureError(f"{name}: the fit did not converge ({solution.message})")
    return np.exp(solution.x)


def _relative(model, target):
    error = model / target - 1
    return np.concatenate([error.real, error.imag])


def fit_tank(frequency, admittance, start):
    """g, c, l, r of g + s c + 1 / (r + s l), in relative error."""
    admittance = _check("tank fit", admittance)
    s = laplace(frequency)
    return tuple(float(value) for value in _fit(lambda x: _relative(tank(np.exp(x), s), admittance), start, "tank fit"))


def fit_tank_behind(frequency, admittance, start):
    """g, c, l, r of a tank and r, l of the series branch in front of it."""
    admittance = _check("tank fit", admittance)
    s = laplace(frequency)
    start = tuple(start) + SERIES_START
    values = _fit(lambda x: _relative(behind(np.exp(x[4:]), tank(np.exp(x[:4]), s), s), admittance), start, "tank fit")
    return tuple(float(value) for value in values)


def fit_parallel_behind(frequency, admittance):
    """g, c of a shunt and r, l of the series branch in front of it."""
    admittance = _check("input fit", admittance)
    s = laplace(frequency)
    start = fit_parallel(frequency, admittance) + SERIES_START
    if not start[0] > 0 or not start[1] > 0:
        raise MeasureError("input fit: the shunt is not a positive g and c")
    values = _fit(lambda x: _relative(behind(np.exp(x[2:]), np.exp(x[0]) + s * np.exp(x[1]), s), admittance), start,
                  "input fit")
    return tuple(float(value) for value in values)


def fit_sum(frequency, array, load, start):
    """The sum node: the array's g and c, then the load's tank and series feed, polished on the total."""
    array = _check("sum fit", array)
    load = _check("sum fit", load)
    s = laplace(frequency)
    conductance, capacitance = fit_parallel(frequency, array)
    if not capacitance > 0:
        raise MeasureError("sum fit: the array's capacitance is not positive")
    # the array's own conductance is small against the node's, and the fit needs a positive start
    start = (max(conductance, 0.01 * start[0]), capacitance) + fit_tank_behind(frequency, load, start)
    values = _fit(lambda x: _relative(sum_node(np.exp(x), s), array + load), start, "sum fit")
    return tuple(float(value) for value in values)


def fit_lag(frequency, transfer):
    """g, tau and t of g / (1 + s tau + (s t)^2), in relative error."""
    transfer = _check("lag fit", transfer)
    gain, _ = fit_pole(frequency, transfer)
    if not gain > 0:
        raise MeasureError(f"lag fit: the gain is {gain:.3g}, not positive")
    s = laplace(frequency)
    values = _fit(lambda x: _relative(lag(np.exp(x), s), transfer), (gain,) + LAG_START, "lag fit")
    return tuple(float(value) for value in values)


def path_transfers(s, emitter, cell, pi, collector):
    """One cell's current over one half's current, for the i path and the q path."""
    gain, tau = cell
    capacitance_a, conductance_a, inductance, resistance, capacitance_b = pi
    node = tank(emitter, s)
    steer = gain / (1 + s * tau)
    h_i = steer / node

    node_a = collector + conductance_a + s * capacitance_a
    node_b = node - collector + s * capacitance_b
    branch = resistance + s * inductance
    h_q = steer / (1 + branch * node_b) / (node_a + 1 / (branch + 1 / node_b))
    return h_i, h_q


def fit_paths(frequency, h_i, h_q, collector):
    """Emitter node, cell and pi section fitted to both paths at once."""
    h_i = _check("i path", h_i)
    h_q = _check("q path", h_q)
    s = laplace(frequency)
    pi_start = np.log(PI_START)

    def residual(x):
        values = np.exp(x)
        model_i, model_q = path_transfers(s, values[:4], values[4:6], values[6:], collector)
        # a light pull to the drawn section keeps its values physical where the fit is flat
        return np.concatenate([_relative(model_i, h_i), _relative(model_q, h_q), PI_PULL * (x[6:] - pi_start)])

    values = _fit(residual, EMITTER_START + CELL_START + PI_START, "path fit")
    return tuple(values[:4]), tuple(values[4:6]), tuple(values[6:])


def _single(directory, name, vector):
    data = spicedata.read(Path(directory) / name, (vector,))
    values = np.atleast_1d(data[vector])
    if values.size != 1 or not math.isfinite(float(np.real(values[0]))):
        raise MeasureError(f"{name}: {vector} is not one finite value")
    return float(np.real(values[0]))


def _band(directory, name, vectors, frequency):
    """Vectors of one AC file, which must hold the input block's frequencies."""
    data = spicedata.read(Path(directory) / name, ("frequency",) + vectors)
    other = np.real(data["frequency"])
    if len(frequency) != len(other) or not np.allclose(frequency, other, rtol=1e-9, atol=0):
        raise MeasureError(f"{name}: its frequencies differ from the input block's")
    return data


def _drive(directory, path, state, frequency):
    """Node voltage and array sink current of one path's drive in one state."""
    vector = "v" + path
    data = _band(directory, f"drive_{path}_{state}.txt", (vector, "isum"), frequency)
    return data[vector], data["isum"]


def blocks(directory):
    """Block responses over the band, with the input pair's collectors composed into each path."""
    directory = Path(directory)
    front = spicedata.read(directory / "front_in.txt", ("frequency", "vd", "iin", "ii", "iq"))
    frequency = np.real(front["frequency"])
    collector = _band(directory, "front_out.txt", ("ii",), frequency)["ii"] / (2 * SOURCE)

    node = {}
    sink = {}
    for (path, steering), state in list(DRIVES.items()) + [((path, "dumped"), state) for path, state in DUMPED.items()]:
        voltage, current = _drive(directory, path, state, frequency)
        impedance = voltage / -SOURCE
        node[(path, steering)] = -impedance / (1 + collector * impedance)
        sink[(path, steering)] = current / voltage / CELLS

    # the dumped residual is referred to the node as the straight drive loads it
    transfer = {}
    for path in "iq":
        straight = sink[(path, "straight")] * node[(path, "straight")]
        crossed = sink[(path, "crossed")] * node[(path, "crossed")]
        transfer[path] = (straight - crossed) / 2
        transfer[path + "_dumped"] = sink[(path, "dumped")] * node[(path, "straight")]

    array_sum = [_band(directory, f"drive_s_{state}.txt", ("isum",), frequency)["isum"] / (2 * SOURCE)
                 for state in SUM_STATES]
    output = _band(directory, "output_fwd.txt", ("vs", "isum", "vo"), frequency)
    reverse = _band(directory, "output_rev.txt", ("vo", "io"), frequency)
    output_admittance = reverse["io"] / reverse["vo"]

    return {
        "frequency": frequency,
        "input": front["iin"] / front["vd"],
        "pair": (front["ii"] + front["iq"]) / 2 / front["vd"],
        "collector": collector,
        "h_i": transfer["i"],
        "h_q": transfer["q"],
        "dumped_i": transfer["i_dumped"],
        "dumped_q": transfer["q_dumped"],
        "sum_array": np.mean(array_sum, axis=0),
        "sum_load": output["isum"] / output["vs"],
        "output": output_admittance,
        "stage": -output["vo"] / output["vs"] * (output_admittance + LOAD),
        "pair_tones": tone_gains(directory, "front_tone", "vd", "ii"),
        "stage_tones": tone_gains(directory, "output_tone", "vs", "vo"),
        "half_current": _single(directory, "front_op.txt", "half_current"),
        "side_current": _single(directory, "output_op.txt", "side_current"),
    }


def residual_share(frequency, dumped, steering, centre=CENTRE):
    """A dumped cell's residual over a steering cell's current at the centre frequency."""
    index = post.frequency_index(np.asarray(frequency), centre, "block responses")
    share = dumped[index] / steering[index]
    return float(share.real), float(share.imag)


def parameters(directory):
    """The model card's values, fitted to the block responses in one run folder."""
    data = blocks(directory)
    frequency = data["frequency"]
    s = laplace(frequency)
    collector_g, collector_c = fit_parallel(frequency, data["collector"])
    collector = collector_g + s * collector_c

    g_in, c_in, r_is, l_is = fit_parallel_behind(frequency, data["input"])
    g_m, tau_m, t_m = fit_lag(frequency, data["pair"])
    emitter, cell, pi = fit_paths(frequency, data["h_i"], data["h_q"], collector)
    f_i_re, f_i_im = residual_share(frequency, data["dumped_i"], data["h_i"])
    f_q_re, f_q_im = residual_share(frequency, data["dumped_q"], data["h_q"])
    g_sa, c_sa, g_s, c_s, l_s, r_s, r_ss, l_ss = fit_sum(frequency, data["sum_array"], data["sum_load"], SUM_START)
    g_out, c_out, l_out, r_out, r_os, l_os = fit_tank_behind(frequency, data["output"], OUTPUT_START)
    g_o, tau_o, t_o = fit_lag(frequency, data["stage"])

    # compression laws; the stage's current is its voltage gain times its output and load
    index = int(np.argmin(np.abs(frequency - CENTRE)))
    amplitude, gain = data["pair_tones"]
    p_in, i_max = compression_law(amplitude, gain, data["half_current"])
    amplitude, gain = data["stage_tones"]
    p_out, i_omax = compression_law(amplitude, gain * abs(data["output"][index] + LOAD), data["side_current"])

    values = {
        "g_in": g_in, "c_in": c_in, "r_is": r_is, "l_is": l_is,
        "g_m": g_m, "tau_m": tau_m, "t_m": t_m, "i_max": i_max, "p_in": p_in,
        "g_e": emitter[0], "c_e": emitter[1], "l_e": emitter[2], "r_e": emitter[3],
        "g_c": cell[0], "tau_c": cell[1],
        "g_a": collector_g + pi[1], "c_a": collector_c + pi[0], "l_q": pi[2], "r_q": pi[3],
        "g_b": emitter[0] - collector_g, "c_b": emitter[1] - collector_c + pi[4],
        "f_i_re": f_i_re, "f_i_im": f_i_im, "f_q_re": f_q_re, "f_q_im": f_q_im, "f_0": CENTRE,
        "g_sa": g_sa, "c_sa": c_sa, "r_ss": r_ss, "l_ss": l_ss, "g_s": g_s, "c_s": c_s, "l_s": l_s, "r_s": r_s,
        "g_o": g_o, "tau_o": tau_o, "t_o": t_o, "i_omax": i_omax, "p_out": p_out,
        "g_out": g_out, "c_out": c_out, "l_out": l_out, "r_out": r_out, "r_os": r_os, "l_os": l_os,
    }
    negative = [name for name, value in values.items() if not name.startswith("f_") and not value > 0]
    if negative:
        raise MeasureError(f"fitted values not positive: {', '.join(negative)}")
    return values


def limiter(drive, sharpness):
    """Soft limiter x / (1 + |x|^2p)^(1/2p): slope 1 at the origin, and 1 far out."""
    drive = np.asarray(drive, dtype=float)
    return drive / (1 + (drive * drive) ** sharpness) ** (0.5 / sharpness)


def describing_gain(amplitude, sharpness, points=512):
    """Fundamental out over amplitude in for a sine of each normalized amplitude."""
    angle = 2 * np.pi * np.arange(points) / points
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    output = limiter(amplitude[:, None] * np.sin(angle)[None, :], sharpness)
    return 2 * np.mean(output * np.sin(angle)[None, :], axis=1) / amplitude


def fit_limiter(amplitude, gain):
    """Sharpness and limit scale of the limiter whose describing gain follows the measured one.

    Both are normalized to a limit of one: the fitted limit is the scale times the one given."""
    amplitude = _check("compression fit", amplitude)
    gain = _check("compression fit", gain)
    used = 20 * np.log10(gain) >= -FIT_DEPTH_DB
    if np.count_nonzero(used & (gain < 0.9)) < 2:
        raise MeasureError("the drive levels reach too little compression to fit a law")

    def error(x):
        sharpness, scale = np.exp(x)
        return 20 * np.log10(describing_gain(amplitude[used] / scale, sharpness) / gain[used])

    bounds = (np.log([SHARPNESS_RANGE[0], SCALE_RANGE[0]]), np.log([SHARPNESS_RANGE[1], SCALE_RANGE[1]]))
    solution = least_squares(error, np.log([2.0, 1.0]), bounds=bounds, xtol=1e-12, ftol=1e-12)
    if not solution.success:
        raise MeasureError(f"compression fit did not converge ({solution.message})")
    sharpness, scale = np.exp(solution.x)
    return float(sharpness), float(scale)


def tone_gains(directory, prefix, source, response, frequency=CENTRE):
    """Drive amplitude and fundamental gain of each tone file, in drive order."""
    amplitude, gain = [], []
    for step in range(TONES):
        path = Path(directory) / f"{prefix}_{step}.txt"
        data = spicedata.read(path, ("time", source, response))
        end = data["time"][-1]
        try:
            drive = tone.phasor(data["time"], data[source], frequency, end - TONE_WINDOW, end)
            output = tone.phasor(data["time"], data[response], frequency, end - TONE_WINDOW, end)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        if drive == 0:
            raise MeasureError(f"{path}: no tone in {source}")
        amplitude.append(abs(drive))
        gain.append(abs(output / drive))
    return np.array(amplitude), np.array(gain)


def compression_law(amplitude, gain, limit):
    """Sharpness and limit of a limiter, from a start at the given limit, small-signal gain from
    the two lowest drives."""
    amplitude = _check("compression law", amplitude)
    gain = _check("compression law", gain)
    if len(gain) < 3 or np.any(np.diff(amplitude) <= 0):
        raise MeasureError("the drive levels must rise, three or more")
    small_signal = np.mean(gain[:2])
    sharpness, scale = fit_limiter(amplitude * small_signal / limit, gain / small_signal)
    return sharpness, scale * limit


def card(values, name="channel_card"):
    lines = [f".model {name} onevane"]
    lines += [f"+ {key}={value:.6e}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def phase_differences(model, transistor):
    """Each state's phase of model over transistor, less the circular mean, in degrees."""
    model = np.asarray(model)
    transistor = np.asarray(transistor)
    if model.shape != transistor.shape or model.size == 0:
        raise MeasureError("model and transistor results differ in length")
    if np.any(model == 0) or np.any(transistor == 0):
        raise MeasureError("a zero response has no phase")
    difference = np.angle(model / transistor)
    mean = np.angle(np.sum(np.exp(1j * difference)))
    return np.degrees(np.angle(np.exp(1j * (difference - mean))))


def agreement(model, transistor):
    """Figures of the model against the transistors, both as 16 responses at one frequency."""
    difference = phase_differences(model, transistor)
    return {
        "phase_diff_max_deg": float(np.max(np.abs(difference))),
        "model_phase_rms_60_deg": vectorsum.phase_rms(model),
        "model_gain_rms_60_db": vectorsum.gain_rms(model),
        "model_gain_avg_60_db": vectorsum.gain_average(model),
        "channel_phase_rms_60_deg": vectorsum.phase_rms(transistor),
        "channel_gain_rms_60_db": vectorsum.gain_rms(transistor),
        "channel_gain_avg_60_db": vectorsum.gain_average(transistor),
    }
