import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
import skrf

from measure import impedance, spicedata, stability, tone, vectorsum, waveform
from measure.spicedata import MeasureError

STATES = 16
SPARAM_FREQUENCIES = (57e9, 60e9, 64e9)
FREQUENCY_SLACK = 1e6
SETTLE_TOLERANCE = 5e-3
STABILITY_BAND = (50e9, 70e9)
# the ports are nearly lossless below about 10 GHz, so mu is also taken from there up, on a
# grid fine enough for the output's common-mode resonance near 140 GHz
STABILITY_FLOOR = 10e9
STABILITY_POINTS = 50
SUPPLY_RAILS = (("vcc", "z_vcc"), ("vdig", "z_vdig"))
SUPPLY_BAND = (0.1e9, 100e9)
RF_FREQUENCY = 60e9
COMPRESSION_SCHEDULE = ("level", "pin_dbm", "start", "flat", "finish")
# the source's emf sets the drive exactly, so a level off by more than this is another schedule
LEVEL_SLACK = 0.01
TIME_SLACK = 1e-15


def note(text):
    print(text)


def complex_vector(data, name, path):
    if not np.iscomplexobj(data[name]):
        raise MeasureError(f"{path}: vector {name} is real where a complex one is needed")
    return data[name]


def frequency_index(frequency, target, path):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > FREQUENCY_SLACK:
        raise MeasureError(f"{path}: no point within 1 MHz of {target / 1e9:g} GHz")
    return index


def state_files(directory, prefix):
    paths = [directory / f"{prefix}_{state}.txt" for state in range(STATES)]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        raise MeasureError(f"{directory}: {', '.join(missing)} missing, and all {STATES} states are needed")
    return paths


def named_files(directory, prefix):
    runs = {}
    for path in sorted(directory.glob(f"{prefix}_*.txt")):
        name = path.stem[len(prefix) + 1:]
        if not re.fullmatch(r"\w+", name):
            raise MeasureError(f"{path}: '{name}' cannot be part of a figure name")
        runs[name] = path
    return runs


def tones(data, frequency, start, stop, where):
    try:
        source = tone.phasor(data["time"], data["vsrc"], frequency, start, stop)
        output = tone.phasor(data["time"], data["vout"], frequency, start, stop)
    except MeasureError as error:
        raise MeasureError(f"{where}: {error}") from None
    if source == 0:
        raise MeasureError(f"{where}: no tone in vsrc")
    return source, output


# benches

def sparam(directory, options):
    s21 = {target: [] for target in SPARAM_FREQUENCIES}
    for path in state_files(directory, "s21"):
        data = spicedata.read(path, ("frequency", "s21"))
        response = complex_vector(data, "s21", path)
        for target in SPARAM_FREQUENCIES:
            s21[target].append(response[frequency_index(data["frequency"], target, path)])
    s21 = {target: np.array(values) for target, values in s21.items()}

    centre = s21[60e9]
    figures = {f"phase_rms_{target / 1e9:.0f}_deg": vectorsum.phase_rms(values) for target, values in s21.items()}
    figures["gain_rms_60_db"] = vectorsum.gain_rms(centre)
    figures["gain_avg_60_db"] = vectorsum.gain_average(centre)
    figures["gain_avg_57_db"] = vectorsum.gain_average(s21[57e9])
    figures["gain_avg_64_db"] = vectorsum.gain_average(s21[64e9])
    figures["iq_phase_60_deg"] = vectorsum.iq_phase(centre[0], centre[4])
    figures["iq_gain_60_db"] = vectorsum.iq_gain(centre[0], centre[4])
    return figures


def state_networks(directory, mode="differential"):
    """Differential or common-mode two-ports of the 16 states, from the four single-ended runs of each."""
    if mode not in stability.MODES:
        raise MeasureError(f"mode '{mode}' is none of {', '.join(stability.MODES)}")
    runs = [state_files(directory, f"port{port}") for port in range(1, 5)]
    networks = []
    for paths in zip(*runs):
        frequency, s = None, None
        for driven, path in enumerate(paths, start=1):
            names = [f"s{port}{driven}" for port in range(1, 5)]
            data = spicedata.read(path, ("frequency", *names))
            if frequency is None:
                frequency = data["frequency"]
                s = np.empty((len(frequency), 4, 4), dtype=complex)
            elif len(frequency) != len(data["frequency"]) or not np.allclose(frequency, data["frequency"], rtol=1e-9, atol=0):
                raise MeasureError(f"{paths[0].name} and {path.name} hold different frequencies")
            for port, name in enumerate(names):
                s[:, port, driven - 1] = complex_vector(data, name, path)

        two_port = dict(zip(stability.MODES, stability.mixed_mode(s)))[mode]
        networks.append(skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=two_port,
                                     z0=stability.MODES[mode]))
    return networks


def rf_stability(directory, options):
    figures = {}
    for mode, name in (("differential", "mu_min"), ("common", "mu_cm_min")):
        networks = state_networks(directory, mode)
        density = stability.spacing_per_decade(networks[0].f, STABILITY_FLOOR)
        if density < STABILITY_POINTS:
            raise MeasureError(f"{directory}: the grid from {STABILITY_FLOOR / 1e9:g} GHz up has steps of "
                               f"{density:.3g} points a decade, fewer than {STABILITY_POINTS}")
        least, frequency = stability.least_mu(networks)
        band, _ = stability.least_mu(networks, STABILITY_BAND)
        above, where = stability.least_mu(networks, (STABILITY_FLOOR, networks[0].f[-1]))
        figures.update({name: least, f"{name}_freq_ghz": frequency / 1e9, f"{name}_band": band,
                        f"{name}_above_10": above, f"{name}_above_10_freq_ghz": where / 1e9})
    return figures


def compression_schedule(path):
    schedule = spicedata.read(path, COMPRESSION_SCHEDULE)
    if not np.array_equal(schedule["level"], np.arange(len(schedule["level"]))):
        raise MeasureError(f"{path}: the levels must be numbered from 0 without a gap")
    start, flat, finish = schedule["start"], schedule["flat"], schedule["finish"]
    if np.any(flat <= start) or np.any(finish <= flat):
        raise MeasureError(f"{path}: every level must start, reach its drive and finish in that order")
    if np.any(start[1:] < finish[:-1] - TIME_SLACK):
        raise MeasureError(f"{path}: a level starts before the level ahead of it finishes")
    return schedule


def compression_curve(directory, frequency, fit, settle):
    """Available input power, output power and gain of each drive level, in order."""
    plan = directory / "schedule.txt"
    schedule = compression_schedule(plan)
    path = directory / "tone.txt"
    data = spicedata.read(path, ("time", "vsrc", "vout"))

    power_in, power_out = [], []
    for level, (drive, flat, finish) in enumerate(zip(schedule["pin_dbm"], schedule["flat"], schedule["finish"])):
        if finish - fit < flat + settle - TIME_SLACK:
            raise MeasureError(f"{plan}: the fit of level {level} starts {(finish - fit - flat) * 1e12:.0f} ps after "
                               f"its edge, sooner than the {settle * 1e12:.0f} ps that it needs to settle")
        source, output = tones(data, frequency, finish - fit, finish, f"{path}, level {level}")
        power_in.append(tone.power_in_dbm(source))
        if abs(power_in[-1] - drive) > LEVEL_SLACK:
            raise MeasureError(f"{path}: level {level} holds {power_in[-1]:.3f} dBm where {plan.name} "
                               f"gives {drive:.3f} dBm")
        power_out.append(tone.power_out_dbm(output))
    power_in, power_out = np.array(power_in), np.array(power_out)
    return power_in, power_out, power_out - power_in


def compression(directory, options):
    power_in, _, gain = compression_curve(directory, options.freq, options.fit, options.settle)
    return {"p1db_in_dbm": tone.p1db_in(power_in, gain)}


def operating(directory, options):
    supply = spicedata.read(directory / "supply.txt", ("time", "vcc_pad", "icc", "vdig_pad", "idig"))
    power = waveform.supply_power_mw(supply["time"], supply["vcc_pad"], supply["icc"], supply["vdig_pad"], supply["idig"])

    vce = spicedata.read(directory / "vce.txt", ("time",))
    devices = {name: values for name, values in vce.items() if name != "time"}
    strays = [name for name in devices if not name.startswith("vce_")]
    if strays or not devices:
        raise MeasureError(f"{directory / 'vce.txt'}: every vector but time must be a vce_NAME (found {', '.join(vce)})")
    device, highest = waveform.vce_max(vce["time"], devices)
    note(f"highest Vce in {device}")
    device, lowest = waveform.vce_min(vce["time"], devices)
    note(f"lowest Vce in {device}")

    rails = spicedata.read(directory / "rails.txt", ("time", "vcc", "vb_on", "vb_off", "vbc_input_p", "vbc_input_n"))
    _, forward = waveform.vce_max(rails["time"], {side: rails[side] for side in ("vbc_input_p", "vbc_input_n")})
    return {
        "power_mw": power,
        "vce_max_v": highest,
        "vce_min_v": lowest,
        "vb_on_drop_v": waveform.rail_drop(rails["vcc"], rails["vb_on"]),
        "vb_off_drop_v": waveform.rail_drop(rails["vcc"], rails["vb_off"]),
        "vbc_input_max_v": forward,
    }


def function(directory, options):
    if options.states < STATES:
        raise MeasureError(f"--states {options.states} is fewer than the {STATES} states")
    if options.guard < 0:
        raise MeasureError("the guard must not be negative")
    if not options.fit + options.guard <= options.tone <= options.hold:
        raise MeasureError("the fit must lie within the tone, and the tone within the hold")
    path = directory / "function.txt"
    data = spicedata.read(path, ("time", "vsrc", "vout"))

    s21 = []
    for state in range(options.states):
        end = options.t0 + (state + 1) * options.hold - options.guard
        source, output = tones(data, options.freq, end - options.fit, end, f"{path}, state {state}")
        s21.append(2 * output / source)
    s21 = np.array(s21)
    figures = {
        "states_in_place": vectorsum.states_in_place(s21),
        "phase_rms_function_deg": vectorsum.phase_rms(s21),
    }

    # every base net after every strobe, against its value where the state's fit ends
    # the strobe also kicks the bases that keep their level, through the shared rails
    bases = [f"b{side}{cell}" for side in "iq" for cell in range(9)]
    path = directory / "settle.txt"
    settle = spicedata.read(path, ("time", *bases))
    time = settle["time"]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time falls")
    # the decoder's events repeat a time point while the simulator settles them; the last
    # sample of each repeat is the settled one
    last = np.append(np.diff(time) > 0, True)
    time = time[last]
    settle = {name: values[last] for name, values in settle.items()}
    slowest, where = 0.0, None
    for state in range(options.states):
        strobe = options.t0 + state * options.hold
        end = strobe + options.hold - options.guard
        if not (time[0] <= strobe and end <= time[-1]):
            raise MeasureError(f"{path}: state {state} ({strobe:.4g} to {end:.4g} s) lies outside the record")
        first = np.searchsorted(time, strobe, side="right") - 1
        last = np.searchsorted(time, end, side="right")
        inside = time[first:last]
        for base in bases:
            value = settle[base][first:last]
            if np.all(np.abs(value[inside >= strobe] - value[-1]) <= SETTLE_TOLERANCE):
                continue
            settling = waveform.settling_time(inside, value, strobe, SETTLE_TOLERANCE)
            # a base that is still moving when the tone starts makes the state's phase meaningless
            if settling >= options.hold - options.tone:
                raise MeasureError(f"{path}: {base} settles {settling * 1e9:.3g} ns after the strobe of state {state}, "
                                   f"but the tone starts {(options.hold - options.tone) * 1e9:.3g} ns after it")
            if settling > slowest:
                slowest, where = settling, (base, state)
    if where is None:
        raise MeasureError(f"{path}: no base net moved by more than {SETTLE_TOLERANCE * 1e3:.3g} mV after any strobe")
    note(f"slowest base settling: {where[0]} after the strobe of state {where[1]}")
    figures["base_settle_ns"] = slowest * 1e9

    # on-chip vcc from each strobe to its state's tone, which rides on vcc too
    path = directory / "vcc.txt"
    rail = spicedata.read(path, ("time", "vcc"))
    time = rail["time"]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time falls")
    last = np.append(np.diff(time) > 0, True)
    time, vcc = time[last], rail["vcc"][last]
    worst, where = -1.0, None
    for state in range(options.states):
        strobe = options.t0 + state * options.hold
        end = strobe + options.hold - options.tone
        if not (time[0] <= strobe and end <= time[-1]):
            raise MeasureError(f"{path}: state {state} ({strobe:.4g} to {end:.4g} s) lies outside the record")
        inside = vcc[(time >= strobe) & (time <= end)]
        if len(inside) < 2:
            raise MeasureError(f"{path}: fewer than two points between the strobe of state {state} and its tone")
        ripple = float(np.max(inside) - np.min(inside))
        if ripple > worst:
            worst, where = ripple, state
    note(f"largest vcc ripple after the strobe of state {where}")
    figures["vcc_ripple_mv"] = worst * 1e3
    return figures


def startup(directory, options):
    # the PTAT core's output and the drop of each rail below vcc
    quantities = ("vr", "drop_on", "drop_off", "drop_in")
    path = directory / "workpoint.txt"
    workpoint = spicedata.read(path, quantities)
    rows = len(workpoint["vr"])
    if rows != 1:
        raise MeasureError(f"{path}: {rows} rows where the working point is one")

    runs = named_files(directory, "startup")
    if not runs:
        raise MeasureError(f"{directory}: no startup_NAME.txt")
    ratios = {}
    for name, path in runs.items():
        data = spicedata.read(path, ("time", *quantities))
        try:
            each = {quantity: waveform.startup_ratio(data[quantity], workpoint[quantity][0]) for quantity in quantities}
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        ratios[name] = waveform.worst_ratio(list(each.values()))
        note(f"start-up {name}: " + ", ".join(f"{quantity} {ratio:.4g}" for quantity, ratio in each.items()))

    figures = {"ref_ratio": waveform.worst_ratio(list(ratios.values()))}
    figures.update({f"ref_ratio_{name}": ratio for name, ratio in ratios.items()})
    return figures


def loop_stability(directory, options):
    loops = named_files(directory, "loop")
    cores = named_files(directory, "core")
    if not loops:
        raise MeasureError(f"{directory}: no loop_NAME.txt")
    if not cores:
        raise MeasureError(f"{directory}: no core_NAME.txt")

    margins = {}
    for name, path in loops.items():
        data = spicedata.read(path, ("frequency", "t"))
        t = complex_vector(data, "t", path)
        if abs(t[-1]) >= 1:
            raise MeasureError(f"{path}: |T| is still {abs(t[-1]):.3g} at the highest frequency, so a crossing may lie beyond the sweep")
        try:
            margins[name] = stability.phase_margin(data["frequency"], t)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        if margins[name] is None:
            note(f"loop {name} never falls through 0 dB, so it has no phase margin and is left out of phase_margin_deg")

    least = stability.least_margin(margins.values())
    if least is None:
        raise MeasureError(f"{directory}: no loop_NAME.txt crosses 0 dB, so there is no phase margin")
    figures = {"phase_margin_deg": least}
    figures.update({f"pm_{name}": margin for name, margin in margins.items() if margin is not None})

    gains = []
    for path in cores.values():
        gains.append(stability.gain_max(complex_vector(spicedata.read(path, ("frequency", "t")), "t", path)))
    figures["core_gain_max"] = max(gains)
    return figures


def supply_impedance(directory, options):
    figures = {}
    for rail, stem in SUPPLY_RAILS:
        path = directory / f"{stem}.txt"
        data = spicedata.read(path, ("frequency", "z"))
        frequency = np.real(data["frequency"])
        magnitude = np.abs(complex_vector(data, "z", path))
        if frequency[0] > SUPPLY_BAND[0] * (1 + 1e-6) or frequency[-1] < SUPPLY_BAND[1] * (1 - 1e-6):
            raise MeasureError(f"{path}: the sweep ({frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz) "
                               f"does not cover {SUPPLY_BAND[0] / 1e9:g} to {SUPPLY_BAND[1] / 1e9:g} GHz")
        try:
            centre, height = impedance.peak(frequency, magnitude)
            figures[f"{rail}_z_peak_ohm"] = height
            figures[f"{rail}_z_peak_freq_ghz"] = centre / 1e9
            if rail == "vcc":
                figures["vcc_z_60_ohm"] = impedance.at(frequency, magnitude, RF_FREQUENCY)
            else:
                figures["vdig_q"] = impedance.quality(frequency, magnitude)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    return figures


BENCHES = {
    "sparam": sparam,
    "rf_stability": rf_stability,
    "compression": compression,
    "operating": operating,
    "function": function,
    "startup": startup,
    "stability": loop_stability,
    "supply_impedance": supply_impedance,
}


def positive(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.post")
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", type=Path, help="run folder (default $SIGNOFF_DIR)")
    benches = parser.add_subparsers(dest="bench", required=True, metavar="BENCH")
    parsers = {name: benches.add_parser(name, parents=[common]) for name in BENCHES}

    parsers["compression"].add_argument("--freq", type=positive, default=60e9)
    parsers["compression"].add_argument("--fit", type=positive, required=True, help="seconds at the end of each level")
    parsers["compression"].add_argument("--settle", type=positive, required=True,
                                        help="least time from the end of a level's edge to its fit (s)")

    function_parser = parsers["function"]
    function_parser.add_argument("--t0", type=float, required=True, help="strobe of state 0 (s)")
    function_parser.add_argument("--hold", type=positive, required=True, help="time from one strobe to the next (s)")
    function_parser.add_argument("--tone", type=positive, default=0.5e-9)
    function_parser.add_argument("--fit", type=positive, default=0.3e-9)
    function_parser.add_argument("--guard", type=float, default=0.0, help="end of the fit before the end of each state (s)")
    function_parser.add_argument("--states", type=int, default=STATES)
    function_parser.add_argument("--freq", type=positive, default=60e9)
    return parser.parse_args(argv)


def run_folder(directory):
    if directory is None:
        if not os.environ.get("SIGNOFF_DIR"):
            raise MeasureError("no --dir given and SIGNOFF_DIR is not set")
        directory = Path(os.environ["SIGNOFF_DIR"])
    if not directory.is_dir():
        raise MeasureError(f"{directory}: no such folder")
    return directory


def report(prefix, measure):
    """Prints the figures that measure() returns as 'name = value', or its failure; the exit code."""
    try:
        figures = measure()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    options = parse(argv)
    return report(f"measure.post {options.bench}", lambda: BENCHES[options.bench](run_folder(options.dir), options))


if __name__ == "__main__":
    sys.exit(main())
