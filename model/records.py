"""Records too long for CI, from the Verilog-A model fitted at each corner.

Runs the model bench and the transistor compression bench through signoff, then the
fitted model over 50 to 70 GHz and through an input power sweep of every state, and
writes doc/records.rst. The kick bench, the transistor channel's common-mode ring into a
floating load, the stability bench in both spiral forms, the supply bench and the
switching bench run at the same corners. A step that fails is recorded with its message.
"""
import argparse
import csv
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import post, spicedata, tone, vectorsum  # noqa: E402
from measure.spicedata import MeasureError  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot", "slow_hot", "fast_cold"]
STATES = 16
TONES = 15
WINDOW = 150e-12
BAND = np.arange(50e9, 70.1e9, 2e9)
LIMITS = {57e9: 14.0, 60e9: 11.25, 64e9: 14.0}
FIGURES = ["phase_diff_max_deg", "model_phase_rms_60_deg", "channel_phase_rms_60_deg",
           "model_gain_avg_60_db", "channel_gain_avg_60_db"]
KICK_STATES = (0, 8)
KICK_TITLE = "Common-mode ring of a floating load"


def run(command, log):
    with open(log, "w") as stream:
        return subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode


def printed(log, names):
    """Figures of the given names that a post step printed, from its log."""
    if not log.is_file():
        raise MeasureError(f"{log}: missing")
    figures = {}
    for line in log.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name in names:
            figures[name] = float(value)
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{log}: no {', '.join(missing)}")
    return figures


def printed_figures(folder):
    """Figures that the model command printed, from its log."""
    return printed(folder / "command.log", FIGURES)


def band(folder):
    """Model RMS phase and gain error and average gain at each band frequency."""
    responses = []
    for state in range(STATES):
        data = spicedata.read(folder / f"model_{state}.txt", ("frequency", "s21"))
        frequency = np.real(data["frequency"])
        responses.append([data["s21"][post.frequency_index(frequency, target, folder / f"model_{state}.txt")] for target in BAND])
    responses = np.array(responses)
    return [(vectorsum.phase_rms(responses[:, index]), vectorsum.gain_rms(responses[:, index]),
             vectorsum.gain_average(responses[:, index])) for index in range(len(BAND))]


def model_compression(folder, work):
    """Input 1 dB point of every state of the fitted model."""
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(folder / "onevane.osdi", work / "onevane.osdi")
    deck = (ROOT / "bench/model/compression.sp").read_text().splitlines()
    deck = [deck[0], f".include {folder / 'channel_card.sp'}"] + deck[1:]
    (work / "compression.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "compression.sp"], cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on the model's compression deck in {work}")

    points = []
    for state in range(STATES):
        power_in, gain = [], []
        for step in range(TONES):
            data = spicedata.read(work / f"tone_{state}_{step}.txt", ("time", "vsrc", "vout"))
            end = data["time"][-1]
            source = tone.phasor(data["time"], data["vsrc"], 60e9, end - WINDOW, end)
            output = tone.phasor(data["time"], data["vout"], 60e9, end - WINDOW, end)
            power_in.append(tone.power_in_dbm(source))
            gain.append(tone.power_out_dbm(output) - power_in[-1])
        try:
            points.append(tone.p1db_in(power_in, gain))
        except MeasureError as error:
            points.append(str(error))
    return points


def transistor_p1db(values):
    with open(values) as stream:
        return {row["where"]: float(row["value"]) for row in csv.DictReader(stream) if row["row"] == "p1db_in_45"}


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def kick_figures(log):
    """Ring ratio and frequency of each kicked state, from the post's log of one corner."""
    return printed(log, [f"{figure}_{state}" for state in KICK_STATES for figure in ("ring_ratio", "ring_freq_ghz")])


def kick_records(corners, jobs, out):
    """Section of the kick bench's ring ratios, and its failures."""
    if (out / "kick").exists():
        shutil.rmtree(out / "kick")
    sim = ["signoff", "sim", "signoff/onevane.toml", "kick", "--corner", ",".join(corners),
           "--samples", "0", "-j", str(jobs), "--out", str(out / "kick")]
    status = run(sim, out / "kick.log")
    failures = [] if status == 0 else [f"``{' '.join(sim)}`` exited with {status}; see its log"]

    rows = []
    for corner in corners:
        try:
            figures = kick_figures(out / "kick/spec/kick" / corner / "post.log")
        except (MeasureError, OSError, ValueError) as error:
            failures.append(f"{corner}: {error}")
            continue
        for state in KICK_STATES:
            ratio = figures[f"ring_ratio_{state}"]
            rows.append([corner, str(state), f"{figures[f'ring_freq_ghz_{state}']:.1f}", f"{ratio:.3g}",
                         f"{100 * (ratio ** 0.1 - 1):+.2f}", "grows" if ratio >= 1 else "decays"])

    lines = [KICK_TITLE, "-" * len(KICK_TITLE), "",
             "The channel drives a floating 100 ohm load, one resistor between out_p and out_n with",
             "20 fF from each side to ground, from the 100 ohm differential source and through the",
             "supply network, and a 0.5 mA common-mode current pulse of 2 ps at 10 ps kicks both",
             "outputs. The ratio is the amplitude of the common-mode ring from 1.06 to 1.16 ns over",
             "its amplitude from 60 to 160 ps, at the ring's frequency in the first window, and the",
             "growth is the ratio's tenth root less one. The ring must decay at every corner. It",
             "starts near 1 mV, so a ratio under 1e-3 lies below ngspice's 1 uV absolute voltage",
             "tolerance and says only that the ring has died out.",
             "These figures are transistor-level, with the drawn steering array extracted and the",
             f"other blocks from their schematics, from ``{' '.join(sim[:-2])} --out build/records/kick``",
             "(bench/kick.sp), run by ``make records``.", ""]
    lines += table(["corner", "state", "ring (GHz)", "ratio over 1 ns", "growth per 100 ps (%)", "ring"], rows)
    if failures:
        lines += ["Failures of this run:", ""] + [f"- {failure}" for failure in failures] + [""]
    return lines, failures


def headings(lines):
    """Indexes of the section titles, each a line underlined by dashes of its own length."""
    return [index for index in range(len(lines) - 1)
            if lines[index] and set(lines[index + 1]) == {"-"} and len(lines[index + 1]) == len(lines[index])]


def splice(text, section):
    """The records with the section of the same title replaced, or placed ahead of the failures."""
    lines = text.splitlines()
    try:
        end = lines.index("Failures")
    except ValueError:
        raise MeasureError("the records hold no Failures section to place a section before") from None
    title = section[0]
    if title in lines[:end]:
        start = lines.index(title)
        end = min([index for index in headings(lines) if index > start] + [end])
    else:
        start = end
    return "\n".join(lines[:start] + section + lines[end:]).rstrip() + "\n"


STABILITY_TITLE = "Stability in both spiral forms"
STABILITY_FIGURES = ["mu_min", "mu_min_freq_ghz", "mu_min_above_10", "mu_min_above_10_freq_ghz",
                     "mu_cm_min", "mu_cm_min_freq_ghz", "mu_cm_min_above_10", "mu_cm_min_above_10_freq_ghz"]
STABILITY_AIM = 1.2
SERIES_INCLUDE = 'include = ["circuit/inductor.sp"]'


def series_configuration(out):
    """A copy of the sign-off configuration whose spirals carry the whole loss in the series form."""
    text = (ROOT / "signoff/onevane.toml").read_text()
    if text.count(SERIES_INCLUDE) != 1:
        raise MeasureError(f"signoff/onevane.toml holds no single line {SERIES_INCLUDE}")
    form = out / "series_form.sp"
    form.write_text(".param spiral_form = 1\n")
    config = out / "series.toml"
    config.write_text(text.replace(SERIES_INCLUDE, f'include = ["circuit/inductor.sp", "{form.relative_to(ROOT)}"]'))
    return config


def stability_records(corners, jobs, out):
    """Section of rf_stability in the split and the series spiral form, and its failures."""
    folder = out / "stability"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    failures, sims = [], {}
    try:
        configs = {"split": ROOT / "signoff/onevane.toml", "series": series_configuration(folder)}
    except MeasureError as error:
        configs = {"split": ROOT / "signoff/onevane.toml"}
        failures.append(f"series form: {error}")
    for form, config in configs.items():
        sim = ["signoff", "sim", str(config.relative_to(ROOT)), "rf_stability", "--corner", ",".join(corners),
               "--samples", "0", "-j", str(jobs), "--out", str(folder / form)]
        sims[form] = sim
        status = run(sim, folder / f"{form}.log")
        if status != 0:
            failures.append(f"``{' '.join(sim)}`` exited with {status}; see its log")

    rows, lowest = [], {}
    for corner in corners:
        for form in configs:
            try:
                figures = printed(folder / form / "spec/rf_stability" / corner / "post.log", STABILITY_FIGURES)
            except (MeasureError, OSError, ValueError) as error:
                failures.append(f"{corner}, {form} form: {error}")
                continue
            rows.append([corner, form] + [f"{figures[name]:.4f} at {figures[name + '_freq_ghz']:.1f}"
                                          for name in ("mu_min", "mu_min_above_10", "mu_cm_min", "mu_cm_min_above_10")])
            lowest[corner] = min(lowest.get(corner, float("inf")), figures["mu_cm_min_above_10"])
    short = [corner for corner, value in lowest.items() if value < STABILITY_AIM]

    lines = [STABILITY_TITLE, "-" * len(STABILITY_TITLE), "",
             "Each spiral's loss for Q = 15 at 60 GHz is split between the track's skin effect and a",
             "substrate branch at each end, which only that one figure pins. The series form puts the",
             "whole loss in the series ladder instead, and the lower of the two common-mode figures",
             f"above 10 GHz is the one held to the aim of {STABILITY_AIM:g}. Each cell gives the least mu over",
             "the 16 states and its frequency in GHz, from 1 GHz and from 10 GHz up. These figures are",
             "transistor-level, with the drawn steering array extracted and the other blocks from their",
             f"schematics, from ``{' '.join(sims['split'][:-2])}`` and the same bench on a copy of the",
             "configuration whose spirals take spiral_form = 1, run by ``make records``.", ""]
    lines += table(["corner", "form", "mu", "mu above 10 GHz", "mu_cm", "mu_cm above 10 GHz"], rows)
    lines += [f"The lower common-mode figure above 10 GHz is under {STABILITY_AIM:g} at {', '.join(short)}." if short
              else f"The lower common-mode figure above 10 GHz is {STABILITY_AIM:g} or more at every corner run.", ""]
    if failures:
        lines += ["Failures of this run:", ""] + [f"- {failure}" for failure in failures] + [""]
    return lines, failures


SUPPLY_TITLE = "Supply impedance on chip"
SUPPLY_FIGURES = ["vcc_z_peak_ohm", "vcc_z_peak_freq_ghz", "vcc_z_60_ohm", "vdig_z_peak_ohm",
                  "vdig_z_peak_freq_ghz", "vdig_q"]


def supply_records(corners, jobs, out):
    """Section of the supply bench's peak impedance of each rail, and its failures."""
    folder = out / "supply"
    if folder.exists():
        shutil.rmtree(folder)
    sim = ["signoff", "sim", "signoff/onevane.toml", "supply_impedance", "--corner", ",".join(corners),
           "--samples", "0", "-j", str(jobs), "--out", str(folder)]
    status = run(sim, out / "supply.log")
    failures = [] if status == 0 else [f"``{' '.join(sim)}`` exited with {status}; see its log"]

    rows = []
    for corner in corners:
        try:
            figures = printed(folder / "spec/supply_impedance" / corner / "post.log", SUPPLY_FIGURES)
        except (MeasureError, OSError, ValueError) as error:
            failures.append(f"{corner}: {error}")
            continue
        rows.append([corner, f"{figures['vcc_z_peak_ohm']:.2f} at {figures['vcc_z_peak_freq_ghz']:.2f}",
                     f"{figures['vcc_z_60_ohm']:.3f}", f"{figures['vdig_z_peak_ohm']:.1f} at {figures['vdig_z_peak_freq_ghz']:.2f}",
                     f"{figures['vdig_q']:.2f}"])

    lines = [SUPPLY_TITLE, "-" * len(SUPPLY_TITLE), "",
             "An AC current into the on-chip vcc, and in a second run into vdd_dig, with the channel",
             "in state 0 and fed through the pads and bond wires of bench/supply.sp, from 0.1 to",
             "100 GHz. Each peak is given with its frequency in GHz, and vdd_dig's Q is the peak's",
             "frequency over its half-power bandwidth. These figures are transistor-level, with the",
             "drawn steering array extracted and the other blocks from their schematics, from",
             f"``{' '.join(sim[:-2])} --out build/records/supply`` (bench/supply_impedance.sp), run by",
             "``make records``.", ""]
    lines += table(["corner", "vcc peak (ohm)", "vcc at 60 GHz (ohm)", "vdd_dig peak (ohm)", "vdd_dig Q"], rows)
    if failures:
        lines += ["Failures of this run:", ""] + [f"- {failure}" for failure in failures] + [""]
    return lines, failures


SWITCHING_TITLE = "Beam switching"


def switching_times(log, names=None):
    """Switch time of each transition in the order printed, and the worst, from a post log."""
    if not log.is_file():
        raise MeasureError(f"{log}: missing")
    printed_names = [line.partition(" = ")[0] for line in log.read_text().splitlines()
                     if line.startswith("switch_time_") and " = " in line]
    transitions = [name for name in printed_names if name != "switch_time_ns"]
    if not transitions:
        raise MeasureError(f"{log}: no switch_time of any transition")
    keys = [name[len("switch_time_"):-len("_ns")] for name in transitions]
    if names is not None and keys != list(names):
        raise MeasureError(f"{log}: transitions {', '.join(keys)} differ from {', '.join(names)}")
    figures = printed(log, ["switch_time_ns", *transitions])
    times = {key: figures[name] for key, name in zip(keys, transitions)}
    if abs(max(times.values()) - figures["switch_time_ns"]) > 1e-9 * max(1.0, figures["switch_time_ns"]):
        raise MeasureError(f"{log}: switch_time_ns is not the worst transition's")
    return times, figures["switch_time_ns"]


def switching_records(corners, jobs, out):
    """Section of the switching bench's times from strobe to settled phase and gain, and its failures."""
    folder = out / "switching"
    if folder.exists():
        shutil.rmtree(folder)
    sim = ["signoff", "sim", "signoff/onevane.toml", "switching", "--corner", ",".join(corners),
           "--samples", "0", "-j", str(jobs), "--out", str(folder)]
    status = run(sim, out / "switching.log")
    failures = [] if status == 0 else [f"``{' '.join(sim)}`` exited with {status}; see its log"]

    rows, names = [], None
    for corner in corners:
        try:
            times, worst = switching_times(folder / "spec/switching" / corner / "post.log", names)
        except (MeasureError, OSError, ValueError) as error:
            failures.append(f"{corner}: {error}")
            continue
        names = list(times)
        rows.append([corner] + [f"{value:.2f}" for value in times.values()] + [f"{worst:.2f}"])

    header = ["corner"] + [name.replace("_", " to ") for name in names or []] + ["worst"]
    lines = [SWITCHING_TITLE, "-" * len(SWITCHING_TITLE), "",
             "Time in ns from the clock edge of a strobe until the output's phase stays within 1 degree",
             "and its gain within 0.1 dB of the values that end the hold, with a continuous 60 GHz tone",
             "and the decoder driving the cells. 0 to 8 moves three cells of the I path, 8 to 12 three",
             "cells of each path, and 12 to 13 one cell. These figures are transistor-level, with the",
             "drawn steering array extracted and the other blocks from their schematics, from",
             f"``{' '.join(sim[:-2])} --out build/records/switching`` (bench/switching.sp), run by",
             "``make records``.", ""]
    lines += table(header, rows)
    if failures:
        lines += ["Failures of this run:", ""] + [f"- {failure}" for failure in failures] + [""]
    return lines, failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/records")
    parser.add_argument("--doc", default="doc/records.rst")
    parser.add_argument("--section", choices=["all", "kick", "stability", "supply", "switching"], default="all",
                        help="kick, stability, supply or switching reruns that section's bench alone and replaces it in the records")
    options = parser.parse_args()
    corners = options.corners.split(",")
    out = ROOT / options.out
    if options.section != "all":
        out.mkdir(parents=True, exist_ok=True)
        sections = {"kick": kick_records, "stability": stability_records, "supply": supply_records,
                    "switching": switching_records}
        section, failures = sections[options.section](corners, options.jobs, out)
        try:
            text = splice((ROOT / options.doc).read_text(), section)
        except (MeasureError, OSError) as error:
            print(f"records: {error}", file=sys.stderr)
            return 1
        (ROOT / options.doc).write_text(text)
        print(f"wrote the {options.section} section of {options.doc}, {len(failures)} failures")
        return 1 if failures else 0

    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)

    sim = ["signoff", "sim", "signoff/onevane.toml", "model", "compression", "--corner", ",".join(corners),
           "--samples", "0", "-j", str(options.jobs), "--out", str(out / "sim")]
    status = run(sim, out / "sim.log")
    failures = [] if status == 0 else [f"``{' '.join(sim)}`` exited with {status}; see its log"]

    agreement, sweeps, compression = {}, {}, {}
    try:
        transistor = transistor_p1db(out / "sim/spec/values.csv")
    except (OSError, KeyError, ValueError) as error:
        transistor = {}
        failures.append(f"transistor compression figures: {error}")
    for corner in corners:
        folder = out / "sim/spec/model" / corner
        for name, step in (("agreement", lambda: printed_figures(folder)), ("band", lambda: band(folder)),
                           ("compression", lambda: model_compression(folder, out / "compression" / corner))):
            try:
                result = step()
            except (MeasureError, OSError) as error:
                failures.append(f"{corner}, {name}: {error}")
                continue
            {"agreement": agreement, "band": sweeps, "compression": compression}[name][corner] = result

    lines = [".. generated by model/records.py (make records); edit the script, not this file", "",
             "Model records", "=============", "",
             "These records come from the Verilog-A model, fitted at each corner by the model bench",
             "to its block simulations, with the drawn steering array extracted and the other blocks",
             "from their schematics. They were made by ``make records``, which runs",
             f"``{' '.join(sim[:-2])} --out build/records/sim`` and then the fitted model in ngspice.", ""]

    lines += ["Model against transistors at 60 GHz", "-----------------------------------", "",
              "The phase difference is the worst state's, after the mean difference is removed. The",
              "transistor columns are the channel's own run inside the model bench.", ""]
    rows = [[corner] + [f"{agreement[corner][name]:.2f}" for name in FIGURES] for corner in corners if corner in agreement]
    lines += table(["corner", "phase diff (deg)", "model rms (deg)", "channel rms (deg)", "model gain (dB)",
                    "channel gain (dB)"], rows)

    lines += ["Band sweep of the model", "-----------------------", "",
              "RMS phase error over the 16 states (degrees) at each frequency. The specification",
              "sets 11.25 degrees at 60 GHz and 14 degrees at 57 and 64 GHz and nothing outside;",
              "a value over those is marked with an asterisk.", ""]
    header = ["GHz"] + [corner for corner in corners if corner in sweeps]
    rows = []
    for index, frequency in enumerate(BAND):
        row = [f"{frequency / 1e9:.0f}"]
        for corner in header[1:]:
            phase = sweeps[corner][index][0]
            limit = LIMITS.get(frequency)
            row.append(f"{phase:.2f}" + ("*" if limit is not None and phase > limit else ""))
        rows.append(row)
    lines += table(header, rows)
    lines += ["RMS gain error (dB) and average gain (dB) of the model at each frequency.", ""]
    rows = [[f"{frequency / 1e9:.0f}"] + [f"{sweeps[corner][index][1]:.2f} / {sweeps[corner][index][2]:.2f}"
                                          for corner in header[1:]] for index, frequency in enumerate(BAND)]
    lines += table(header, rows)

    lines += ["Input compression of the model", "------------------------------", "",
              "Input 1 dB compression point (dBm) of each state at 60 GHz, by transient of the model,",
              "available power from -24 to +4 dBm. The transistor figure is the compression bench's",
              "45 degree state (state 2). The specification asks for -14 dBm or more in that state.", ""]
    rows = []
    for corner in corners:
        if corner not in compression:
            continue
        points = compression[corner]
        numbers = [point for point in points if isinstance(point, float)]
        rows.append([corner, f"{points[2]:.2f}" if isinstance(points[2], float) else "not found",
                     f"{transistor[corner]:.2f}" if corner in transistor else "not run",
                     f"{min(numbers):.2f} (state {points.index(min(numbers))})" if numbers else "none",
                     f"{max(numbers):.2f} (state {points.index(max(numbers))})" if numbers else "none"])
        failures += [f"{corner}, compression of state {state}: {point}" for state, point in enumerate(points)
                     if not isinstance(point, float)]
    lines += table(["corner", "model, state 2", "transistors, state 2", "model, lowest", "model, highest"], rows)

    section, kick_failures = kick_records(corners, options.jobs, out)
    lines += section
    section, stability_failures = stability_records(corners, options.jobs, out)
    lines += section
    section, supply_failures = supply_records(corners, options.jobs, out)
    lines += section
    section, switching_failures = switching_records(corners, options.jobs, out)
    lines += section

    lines += ["Failures", "--------", ""]
    lines += [f"- {failure}" for failure in failures] if failures else ["None in this run."]
    (ROOT / options.doc).write_text("\n".join(lines).rstrip() + "\n")
    later = kick_failures + stability_failures + supply_failures + switching_failures
    print(f"wrote {options.doc}, {len(failures) + len(later)} failures")
    return 1 if failures or later else 0


if __name__ == "__main__":
    sys.exit(main())
