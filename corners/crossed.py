import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "corners/crossed.toml"
DESIGN = "signoff/onevane.toml"
LIMITS = "signoff/onevane.limits.toml"
COMMAND = "make crossed"

BENCHES = ["function", "sparam", "compression", "rf_stability", "operating", "startup", "stability"]
RF_PATH = ["sparam", "compression", "rf_stability"]
BIAS = ["operating", "startup", "stability"]

# benches of each crossing
CROSSINGS = {
    "slow_devices_fast_passives": RF_PATH + BIAS,
    "fast_devices_slow_passives": RF_PATH + BIAS,
    "slow_mos_fast_hbt": ["function", "sparam"] + BIAS,
    "fast_mos_slow_hbt": ["function", "sparam"] + BIAS,
}

# figures without a row that show the cause of a miss
EXTRA_FIGURES = {
    "sparam": ["iq_phase_60_deg", "iq_gain_60_db"],
    "operating": ["power_mw", "vb_on_drop_v", "vb_off_drop_v", "vbc_input_max_v"],
    "function": ["phase_rms_function_deg", "base_settle_ns"],
}
UNITS = {"deg": "deg", "db": "dB", "v": "V", "ns": "ns", "mw": "mW"}

STATUS = {
    "met on the schematic": "met",
    "missed on the schematic": "missed",
    "met on the schematic (stretch)": "met",
    "missed on the schematic (stretch)": "missed",
    "not measured": "not measured",
}


class RecordError(Exception):
    pass


def load(path):
    try:
        with open(ROOT / path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: {error}") from None


def check_configuration(crossed, design, limits):
    for key in ("spice", "cell", "bench"):
        if crossed.get(key) != design.get(key):
            raise RecordError(f"[{key}] of {CONFIG} differs from {DESIGN}, so copy it again")

    locked = {corner["name"] for corner in limits["corner"]}
    own = [corner["name"] for corner in crossed.get("corner", [])]
    if locked & set(own):
        raise RecordError(f"{CONFIG} defines a locked corner again: {', '.join(sorted(locked & set(own)))}")
    if own != list(CROSSINGS):
        raise RecordError(f"{CONFIG} defines {', '.join(own)}, where the runs expect {', '.join(CROSSINGS)}")

    benches = {bench["name"] for bench in design["bench"]}
    for name, chosen in CROSSINGS.items():
        unknown = set(chosen) - benches
        if unknown:
            raise RecordError(f"{name}: no bench {', '.join(sorted(unknown))} in {DESIGN}")


# runs

def simulate(name, out):
    benches = CROSSINGS[name]
    folder = out / name
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, *benches, "--corner", name, "--samples", "0", "-j", "1", "--out", str(folder)]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    log = out / f"{name}.log"
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    print(f"{name}: signoff sim exited with {result.returncode} after {seconds:.0f} s, log in {log.relative_to(ROOT)}", flush=True)
    return result.returncode, result.stdout


def run_all(out, jobs):
    out.mkdir(parents=True, exist_ok=True)

    # the crossings with the function bench take longest, so they start first
    order = sorted(CROSSINGS, key=lambda name: "function" not in CROSSINGS[name])
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(order, pool.map(lambda name: simulate(name, out), order)))
    return {name: results[name] for name in CROSSINGS}


# reading the runs

def read_status(path, abouts):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error}") from None

    status = {}
    for line in lines[2:]:
        # a pipe inside a cell is escaped
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
        if len(cells) != 8:
            raise RecordError(f"{path}: cannot read '{line}'")
        about, state = cells[0], cells[7]
        if about not in abouts:
            raise RecordError(f"{path}: no row of {LIMITS} is about '{about}'")
        if state not in STATUS:
            raise RecordError(f"{path}: unknown status '{state}'")
        status[abouts[about]] = STATUS[state]
    return status


def read_values(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise RecordError(f"{path}: {error}") from None

    values = {}
    for row in rows:
        try:
            value = float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise RecordError(f"{path}: cannot read {row}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: {row['row']} is {value}")
        # signoff names the kind models view "schematic" whether or not a cell is extracted
        if row["netlist"] != "schematic":
            raise RecordError(f"{path}: {row['row']} comes from the {row['netlist']} netlist, which the record does not describe")
        values.setdefault(row["row"], []).append((row["where"], value, row["unit"]))
    return values


def read_post(path, names):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error}") from None

    printed = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if equals:
            printed[name.strip()] = value.strip()
    figures = {}
    for name in names:
        try:
            figures[name] = float(printed[name])
        except (KeyError, ValueError):
            raise RecordError(f"{path}: no figure {name}") from None
        if not math.isfinite(figures[name]):
            raise RecordError(f"{path}: {name} is {figures[name]}")
    return figures


def reason(stdout, row):
    for line in stdout.splitlines():
        if line.startswith(f"row {row}, not measured:"):
            return line.split(":", 1)[1].strip()
    return "no reason printed"


def applicable_rows(limits, name, benches):
    rows = []
    for row in limits["spec"]:
        bench = row["figure"].split(".")[0]
        if bench not in benches or "samples" in row or row.get("stretch"):
            continue
        if "corners" in row and name not in row["corners"]:
            continue
        rows.append(row)
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") and row["unit"] != "ratio" else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def shortfall(row, value):
    if "max" in row and value > row["max"]:
        return value - row["max"]
    if "min" in row and value < row["min"]:
        return row["min"] - value
    raise RecordError(f"{row['name']} is reported missed at {value:g}, which lies within its limit")


def extra_limit(limits, bench, figure):
    for row in limits["spec"]:
        if row["figure"] == f"{bench}.{figure}" and "corners" in row and "samples" not in row and not row.get("stretch"):
            return f"{limit_text(row)} at {', '.join(row['corners'])} only", "not judged"
    return "no row", ""


def number(value, unit):
    text = f"{value:.0f}" if unit in ("states", "count") and value == round(value) else f"{value:#.4g}".rstrip(".")
    return f"{text} {unit}" if unit and unit != "ratio" else text


def collect(name, out, limits, returncode, stdout):
    if returncode not in (0, 1):
        raise RecordError(f"{name}: signoff sim exited with {returncode}")
    benches = CROSSINGS[name]
    spec = out / name / "spec"
    abouts = {row["about"]: row["name"] for row in limits["spec"]}
    if len(abouts) != len(limits["spec"]):
        raise RecordError(f"two rows of {LIMITS} share one 'about'")
    status = read_status(spec / "table.md", abouts)
    values = read_values(spec / "values.csv")

    # (bench, figure): value, limit, result
    figures = {}
    missing = []
    for bench in benches:
        failed = False
        for row in applicable_rows(limits, name, benches):
            if row["figure"].split(".")[0] != bench:
                continue
            figure = row["figure"].split(".")[1]
            if "at" in row:
                figure += " at " + " ".join(f"{key}={value:g}" for key, value in row["at"].items())
            if row["name"] not in status:
                raise RecordError(f"{spec / 'table.md'}: no status for {row['name']}")
            state = status[row["name"]]
            if state == "not measured":
                why = reason(stdout, row["name"])
                missing.append(f"{name} {row['name']}: {why}")
                figures[bench, figure] = ("", limit_text(row), f"not measured: {why}")
                failed = True
                continue

            found = values.get(row["name"], [])
            if len(found) != 1:
                raise RecordError(f"{spec / 'values.csv'}: {len(found)} values of {row['name']} where one is expected")
            where, value, unit = found[0]
            if where.split()[0] != name:
                raise RecordError(f"{spec / 'values.csv'}: {row['name']} comes from {where}, not {name}")
            result = "met" if state == "met" else f"missed by {number(shortfall(row, value), unit)}"
            figures[bench, figure] = (number(value, unit), limit_text(row), result)

        # a bench that gave no value has no post figures either
        extra = EXTRA_FIGURES.get(bench, [])
        if failed:
            for figure in extra:
                figures[bench, figure] = ("", *extra_limit(limits, bench, figure)[:1], "not measured")
            continue
        if extra:
            for figure, value in read_post(spec / bench / name / "post.log", extra).items():
                unit = UNITS.get(figure.rsplit("_", 1)[-1], "")
                figures[bench, figure] = (number(value, unit), *extra_limit(limits, bench, figure))

    # a stretch row gates nothing, so its miss may or may not set the exit status
    stretch = {row["name"] for row in limits["spec"] if row.get("stretch")}
    binding = any(state != "met" for row, state in status.items() if row not in stretch)
    loose = any(state != "met" for row, state in status.items() if row in stretch)
    if returncode != int(binding) and not (returncode == 1 and loose):
        raise RecordError(f"{name}: signoff sim exited with {returncode}, which the rows it reported do not explain")
    return figures, missing


# record

def table(header, rows, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header, *rows]:
        text.append(f"   * - {row[0]}")
        text.extend(f"     - {cell}".rstrip() for cell in row[1:])
    return "\n".join(text)


def corner_rows(crossed):
    rows = []
    for corner in crossed["corner"]:
        rows.append((
            f"``{corner['name']}``",
            corner["process"],
            corner.get("hbt", "typical"),
            corner.get("res", "typical"),
            corner.get("cap", "typical"),
            f"{corner['vdd']:g} V",
            f"{corner['params']['vdd_dig']:g} V",
            f"{corner['temp']:g} C",
        ))
    return rows


def result_rows(results):
    order = [bench for bench in BENCHES if any(bench in benches for benches in CROSSINGS.values())]
    keys = []
    for bench in order:
        for figures in results.values():
            keys.extend(key for key in figures if key[0] == bench and key not in keys)

    rows, unmet = [], []
    for bench, figure in keys:
        limit = next(figures[bench, figure][1] for figures in results.values() if (bench, figure) in figures)
        cells = []
        for name, figures in results.items():
            if bench not in CROSSINGS[name]:
                cells.append("not run")
                continue
            if (bench, figure) not in figures:
                raise RecordError(f"{name}: no {bench}.{figure}, which another crossing has")
            value, _, result = figures[bench, figure]
            if result.startswith(("missed", "not measured:")):
                unmet.append(f"``{figure}`` at ``{name}`` ({result})")
            cells.append(", ".join(part for part in (value, result) if part and part != "not judged"))
        rows.append((f"``{bench}``", f"``{figure}``", limit, *cells))
    return rows, unmet


def write_record(path, crossed, results):
    rows, unmet = result_rows(results)
    if unmet:
        summary = "These rows were missed or not measured: " + ", ".join(unmet) + "."
    else:
        summary = "Every row was met at every crossing."
    header = ("bench", "figure", "limit", *(f"``{name}``" for name in results))

    text = f""".. generated by corners/crossed.py through `{COMMAND}`, so edit the generator and not this file

Crossed corners
===============

The five sign-off corners move the MOS devices, the HBTs and the passives together. The
crossings below set them against each other within the supply and temperature ranges of
the specification, and run the benches of the blocks that each one moves, once. They run
outside CI from ``{COMMAND}``, which calls ``signoff sim {CONFIG}`` with
``--corner CROSSING --samples 0`` once for each crossing. Every figure is from the
channel with the drawn steering array extracted (capacitance only) and every other block
at transistor level from its schematic, with the estimated wire loads outside the array.
The logs and run folders are left in build/crossed/.

Crossings
---------

{table(("crossing", "MOS", "HBT", "rppd", "MIM", "vcc", "vdd_dig", "temperature"), corner_rows(crossed), (30, 8, 8, 8, 8, 10, 10, 12))}

Passives that are not named are typical. The passive crossings are taken at the typical
supply and temperature. The crossings of MOS against HBT are taken where the base driver
and the rail buffers are weakest. With ss MOS that is cold at the low supplies, because
the level shifter and the PMOS base switches have the least gate drive there, and the
rail buffers' pass devices have the least headroom under the PTAT drop, which is smallest
in the cold. With ff MOS it is hot at the low supplies, because the PTAT rail drops are
largest when hot and leave the rail buffers and the HBTs below them the least room,
while the base switches lose drive to the lower mobility.

Benches
-------

The passive crossings run the benches of the RF path (``sparam``, ``compression`` and
``rf_stability``), because its gain, its node resonances and its I/Q amplitude ratio
follow rppd and the MIM against the HBTs. They also run ``operating`` for the headroom
of every block, and ``startup`` and ``stability`` for the bias block, whose PTAT current
and loop compensation follow the same passives. The ``function`` bench is left out there,
because its base drivers and decoder see the typical supply and temperature, and their
MOS corners are run harder in the crossings of MOS against HBT.

The crossings of MOS against HBT run ``function``, the only bench that switches the base
drivers through the decoder, and ``operating``, ``startup`` and ``stability`` for the rail
buffers and the rest of the bias block. They also run ``sparam``, the shortest RF bench,
because the RF path takes its bias from the crossed mirrors and rails. ``compression``
and ``rf_stability`` are left out there, because the RF path holds no MOS device and
sees these crossings only through its bias, which ``operating`` and ``sparam`` show.

Results
-------

Figures with no row are printed by the benches to show the cause of a miss. A row that
the specification holds at typical only, such as power, is shown but not judged here.

{table(header, rows, (12, 22, 16, *(14 for _ in results)))}

{summary}
"""
    path.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="corners/crossed.py")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="crossings run at once, one core each")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crossed")
    parser.add_argument("--record", type=Path, default=ROOT / "doc" / "crossed_corners.rst")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    out = options.out.resolve()

    try:
        crossed, design, limits = load(CONFIG), load(DESIGN), load(LIMITS)
        check_configuration(crossed, design, limits)
        runs = run_all(out, options.jobs)

        results, missing = {}, []
        for name, (returncode, stdout) in runs.items():
            results[name], absent = collect(name, out, limits, returncode, stdout)
            missing.extend(absent)
        write_record(options.record, crossed, results)
    except RecordError as error:
        print(f"corners/crossed.py: {error}", file=sys.stderr)
        return 1

    print(f"wrote {options.record}")
    if missing:
        print("corners/crossed.py: runs without a value:\n  " + "\n  ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
