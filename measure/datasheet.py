import argparse
import csv
import io
import math
import sys
from pathlib import Path

import numpy as np

from measure import post, runfolder, spicedata, switching, tone
from measure.spicedata import MeasureError

STEP = 360.0 / post.STATES
CENTRE = 60e9
MISMATCH_ROW = "phase_rms_60_mismatch"
FIGURE_SIZE = (6.0, 4.0)
DPI = 100


# reading and reducing

def state_responses(folder):
    frequency, s21 = None, []
    for path in post.state_files(Path(folder), "s21"):
        data = spicedata.read(path, ("frequency", "s21"))
        if frequency is None:
            frequency = data["frequency"]
        elif len(data["frequency"]) != len(frequency) or not np.allclose(data["frequency"], frequency, rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: frequencies differ from those of s21_0.txt")
        s21.append(post.complex_vector(data, "s21", path))
    return frequency, np.array(s21)


def phase_delay(frequency, s21, centre=CENTRE, where="s21"):
    # state k is placed near k steps of delay at the centre, then followed smoothly over frequency
    index = post.frequency_index(frequency, centre, where)
    delay = -np.degrees(np.unwrap(np.angle(s21 / s21[0]), axis=1))
    turns = np.floor((delay[:, index] + STEP / 2) / 360.0)
    return delay - 360.0 * turns[:, None]


def gain_db(s21):
    return 20 * np.log10(np.abs(s21))


def polar_points(frequency, s21, centre=CENTRE, where="s21"):
    response = s21[:, post.frequency_index(frequency, centre, where)]
    magnitude = np.abs(response)
    return magnitude / np.mean(magnitude), np.angle(response / response[0])


def compression_curve(folder, frequency, fit, settle):
    power_in, power_out, gain = post.compression_curve(Path(folder), frequency, fit, settle)
    return power_in, power_out, gain, tone.p1db_in(power_in, gain)


def compression_options(config):
    try:
        options = post.parse(runfolder.post_arguments(config, "compression"))
    except SystemExit:
        raise MeasureError(f"{config}: the post of bench compression does not parse") from None
    return options.freq, options.fit, options.settle


def switching_options(config):
    try:
        options = switching.parse(runfolder.post_arguments(config, "switching", "measure.switching"))
    except SystemExit:
        raise MeasureError(f"{config}: the post of bench switching does not parse") from None
    return options.periods, options.settled, options.freq


def switching_traces(folder, periods, settled, frequency):
    """Time after each strobe, with phase and gain against the value that ends its hold."""
    table, centre, s21, end_value = switching.responses(Path(folder), periods, settled, frequency)
    traces = []
    for strobe, end, before, after in zip(table["strobe"], table["end"], table["before"], table["after"]):
        inside = (centre >= strobe) & (centre <= end - periods / frequency / 2)
        ratio = s21[inside] / end_value(end)
        traces.append((int(before), int(after), centre[inside] - strobe,
                       np.degrees(np.angle(ratio)), 20 * np.log10(np.abs(ratio))))
    return traces


def mismatch_values(run, row=MISMATCH_ROW, corner="tt"):
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open(newline="") as file:
        reader = csv.DictReader(file)
        if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: the header does not name row, where, value and unit")
        lines = [(reader.line_num, line) for line in reader if line["row"] == row]

    values = {}
    for number, line in lines:
        where = line["where"].split()
        if len(where) != 3 or where[:2] != [corner, "sample"] or not where[2].isdigit():
            continue
        sample = int(where[2])
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise MeasureError(f"{path}, line {number}: value '{line['value']}' of {row} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}, line {number}: value of {row} is NaN or infinite")
        if line["unit"] != "deg":
            raise MeasureError(f"{path}, line {number}: {row} is in '{line['unit']}', where deg is expected")
        if sample in values:
            raise MeasureError(f"{path}: {corner} sample {sample} of {row} appears twice")
        values[sample] = value

    if not values:
        raise MeasureError(f"{path}: no {corner} sample values of {row}")
    folders = runfolder.samples(run, "sparam", corner)
    if sorted(values) != list(range(1, len(values) + 1)) or sorted(values) != folders:
        raise MeasureError(f"{path}: {row} has values for {len(values)} {corner} samples, "
                           f"and the run holds {len(folders)} sample folders; every sample needs one value")
    return np.array([values[sample] for sample in sorted(values)])


# drawing

def caption(run, bench, config):
    text = f"{runfolder.command(run, bench, config)}\n{runfolder.view(run)}"
    return lambda figure: figure.text(0.01, 0.01, text, fontsize=6.5, color="0.3", ha="left", va="bottom")


def state_colours(plt):
    return plt.get_cmap("viridis", post.STATES)


def colour_bar(plt, figure, axes, colours):
    scale = plt.cm.ScalarMappable(cmap=colours, norm=plt.Normalize(-0.5, post.STATES - 0.5))
    bar = figure.colorbar(scale, ax=axes, ticks=range(0, post.STATES, 3), pad=0.02)
    bar.set_label("state")


def save(plt, figure, path):
    from PIL import Image, PngImagePlugin

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    source = PngImagePlugin.PngInfo()
    source.add_text("Software", "generated by make datasheet (python3 -m measure.datasheet)")

    # a 256-colour palette keeps each file at about a third of its RGBA size, with no visible loss
    Image.open(buffer).convert("RGB").quantize(256).save(path, optimize=True, pnginfo=source)


def draw_states(plt, frequency, values, ylabel, title, path, label, yticks=None):
    colours = state_colours(plt)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    for state in range(post.STATES):
        axes.plot(frequency / 1e9, values[state], marker=".", color=colours(state), linewidth=1.2)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel(ylabel)
    if yticks is not None:
        axes.set_yticks(yticks)
        axes.set_ylim(-20, yticks[-1])
    axes.grid(alpha=0.3)
    axes.set_title(title, fontsize=10)
    colour_bar(plt, figure, axes, colours)
    label(figure)
    figure.subplots_adjust(left=0.11, right=0.98, top=0.92, bottom=0.23)
    save(plt, figure, path)


def draw_polar(plt, magnitude, phase, corner, path, label):
    figure = plt.figure(figsize=(5.0, 4.8), dpi=DPI)
    axes = figure.add_axes([0.14, 0.16, 0.72, 0.68], projection="polar")
    ideal = -np.radians(STEP * np.arange(post.STATES))
    axes.plot(ideal, np.ones(post.STATES), linestyle="none", marker="o", markersize=9,
              markerfacecolor="none", markeredgecolor="0.6", label="ideal")
    for state in range(post.STATES):
        axes.plot([0, phase[state]], [0, magnitude[state]], color="tab:blue", linewidth=0.8)
    axes.plot(phase, magnitude, linestyle="none", marker="o", markersize=4, color="tab:blue", label="simulated")
    axes.set_thetagrids(np.mod(np.degrees(ideal), 360), [str(state) for state in range(post.STATES)])
    axes.set_rlim(0, max(1.2, magnitude.max() + 0.05))
    axes.set_rticks([0.5, 1.0])
    axes.set_rlabel_position(180 - STEP / 2)
    axes.tick_params(labelsize=7)
    axes.set_title(f"16 states at {CENTRE / 1e9:.0f} GHz, {corner}, magnitude over the mean\n"
                   f"and phase from state 0, state k on the spoke at k x {STEP:g} deg of delay", fontsize=9, pad=14)
    axes.legend(loc="upper left", bbox_to_anchor=(0.92, 1.08), fontsize=7, frameon=False)
    label(figure)
    save(plt, figure, path)


def draw_compression(plt, power_in, power_out, gain, p1db, corner, frequency, path, label):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    right = axes.twinx()
    output_line, = axes.plot(power_in, power_out, marker=".", color="tab:blue", label="output power")
    gain_line, = right.plot(power_in, gain, marker=".", color="tab:red", label="gain")
    point = float(np.interp(p1db, power_in, gain))
    marker, = right.plot([p1db], [point], linestyle="none", marker="o", markersize=8, markerfacecolor="none",
                         color="black", label=f"input P1dB {p1db:.1f} dBm")
    axes.axvline(p1db, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("output power (dBm)", color="tab:blue")
    right.set_ylabel("gain (dB)", color="tab:red")
    right.set_ylim(min(gain) - 3.0, max(gain) + 1.0)
    axes.grid(alpha=0.3)
    axes.yaxis.set_major_locator(plt.MultipleLocator(5))
    right.legend(handles=[output_line, gain_line, marker], loc="lower right", fontsize=8)
    axes.set_title(f"Compression of the 45 degree state at {frequency / 1e9:.0f} GHz, {corner}", fontsize=10)
    label(figure)
    figure.subplots_adjust(left=0.12, right=0.89, top=0.92, bottom=0.23)
    save(plt, figure, path)


def draw_mismatch(plt, values, bound, corner, path, label):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    edges = np.arange(0, max(bound, values.max()) + 0.5, 0.5)
    axes.hist(values, bins=edges, color="tab:blue", edgecolor="white")
    worst = values.max()
    axes.axvline(worst, color="tab:red", linestyle="--", linewidth=1, label=f"worst {worst:.2f} deg")
    axes.axvline(bound, color="black", linewidth=1.2, label=f"limit {bound:g} deg")
    axes.set_xlabel(f"RMS phase error over the 16 states at {CENTRE / 1e9:.0f} GHz (deg)")
    axes.set_ylabel("samples")
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title(f"{len(values)} fixed-seed mismatch samples, {corner}", fontsize=10)
    label(figure)
    figure.subplots_adjust(left=0.11, right=0.98, top=0.92, bottom=0.23)
    save(plt, figure, path)


def draw_switching(plt, traces, corner, frequency, path, label):
    figure, (phase_axes, gain_axes) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 5.0), dpi=DPI)
    for (before, after, elapsed, phase, gain), colour in zip(traces, ("tab:blue", "tab:red", "tab:green", "tab:purple")):
        cells = switching.moved_cells(before, after).count(",") + 1
        text = f"{before} to {after} ({cells} cell{'' if cells == 1 else 's'})"
        phase_axes.plot(elapsed * 1e9, phase, color=colour, linewidth=1, label=text)
        gain_axes.plot(elapsed * 1e9, gain, color=colour, linewidth=1)
    for axes, tolerance in ((phase_axes, switching.PHASE_TOLERANCE), (gain_axes, switching.GAIN_TOLERANCE)):
        for edge in (-tolerance, tolerance):
            axes.axhline(edge, color="0.4", linestyle="--", linewidth=0.8)
        axes.set_ylim(-8 * tolerance, 8 * tolerance)
        axes.grid(alpha=0.3)
    phase_axes.set_ylabel("phase from final (deg)")
    gain_axes.set_ylabel("gain from final (dB)")
    gain_axes.set_xlabel("time after the strobe's clock edge (ns)")
    phase_axes.legend(loc="upper right", fontsize=7)
    phase_axes.set_title(f"Beam switching at {frequency / 1e9:.0f} GHz, {corner}, through the decoder", fontsize=10)
    label(figure)
    figure.subplots_adjust(left=0.13, right=0.97, top=0.93, bottom=0.19, hspace=0.08)
    save(plt, figure, path)


def draw(runs, out, config, corner="tt"):
    runs, out = Path(runs), Path(out)
    sparam_run, compression_run, mismatch_run = runs / "sparam", runs / "compression", runs / "mismatch"
    switching_run = runs / "switching"

    # everything is read before anything is drawn, so a bad input leaves no partial set
    sparam_folder = runfolder.bench_folder(sparam_run, "sparam", corner)
    frequency, s21 = state_responses(sparam_folder)
    delay = phase_delay(frequency, s21, where=sparam_folder)
    magnitude, phase = polar_points(frequency, s21, where=sparam_folder)
    tone_frequency, fit, settle = compression_options(config)
    curve = compression_curve(runfolder.bench_folder(compression_run, "compression", corner), tone_frequency, fit, settle)
    values = mismatch_values(mismatch_run, corner=corner)
    periods, settled, switching_frequency = switching_options(config)
    traces = switching_traces(runfolder.bench_folder(switching_run, "switching", corner), periods, settled,
                              switching_frequency)
    bound = runfolder.limit(config, MISMATCH_ROW)
    labels = {run: caption(run, bench, config) for run, bench in
              ((sparam_run, "sparam"), (compression_run, "compression"), (mismatch_run, "sparam"),
               (switching_run, "switching"))}

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out.mkdir(parents=True, exist_ok=True)
    paths = [out / name for name in ("phase_states.png", "gain_states.png", "polar_states.png",
                                     "compression_45.png", "mismatch_phase_rms.png", "switching.png")]
    draw_states(plt, frequency, delay, "phase delay from state 0 (deg)", f"Phase of the 16 states, {corner}",
                paths[0], labels[sparam_run], yticks=np.arange(0, 361, 45))
    draw_states(plt, frequency, gain_db(s21), "insertion gain |S21| (dB)", f"Gain of the 16 states, {corner}",
                paths[1], labels[sparam_run])
    draw_polar(plt, magnitude, phase, corner, paths[2], labels[sparam_run])
    draw_compression(plt, *curve, corner, tone_frequency, paths[3], labels[compression_run])
    draw_mismatch(plt, values, bound, corner, paths[4], labels[mismatch_run])
    draw_switching(plt, traces, corner, switching_frequency, paths[5], labels[switching_run])
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.datasheet")
    parser.add_argument("--runs", type=Path, required=True, help="folder holding the sparam, compression, mismatch and switching runs")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--config", type=Path, default=runfolder.CONFIG)
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args(argv)
    try:
        paths = draw(options.runs, options.out, options.config, options.corner)
    except MeasureError as error:
        print(f"measure.datasheet: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
