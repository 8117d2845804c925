"""Model bench: block simulations, the model's fit, the model and the transistor channel."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import model, post, spicedata  # noqa: E402
from measure.spicedata import MeasureError  # noqa: E402

STATES = 16
MARK = "values=channel"
TOKEN = re.compile(r"(?:\{[^}]*\}|'[^']*'|\S)+")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: the model bench runs under signoff")
    return value


def channel_instances(path=ROOT / "circuit/onevane.sp"):
    """Fields of every instance line in the channel, continuations joined and comments dropped."""
    statements = []
    for line in Path(path).read_text().splitlines():
        line = line.split(" $ ")[0].rstrip()
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            statements.append(line)
    return {fields[0].lower(): fields for fields in map(TOKEN.findall, statements) if not fields[0].startswith(".")}


def parts(fields):
    """Nodes, model and values of an instance line; a plain r, c or l has no model."""
    if fields[0][0].lower() == "x":
        plain = [field for field in fields[1:] if "=" not in field]
        return plain[:-1], plain[-1], [field for field in fields[1:] if "=" in field]
    return fields[1:3], None, fields[3:]


def channel_values(line, instances):
    """A deck line ending in the mark, with the channel's values of the instance of the same name."""
    fields = TOKEN.findall(line)
    if fields[-1] != MARK:
        raise MeasureError(f"{MARK} must end its line: {line}")
    name = fields[0].lower()
    if name not in instances:
        raise MeasureError(f"circuit/onevane.sp has no {fields[0]}")
    nodes, model, _ = parts(fields[:-1])
    channel_nodes, channel_model, values = parts(instances[name])
    if model != channel_model or len(nodes) != len(channel_nodes):
        raise MeasureError(f"{fields[0]} is a {channel_model or 'plain device'} with {len(channel_nodes)} nodes "
                           f"in circuit/onevane.sp: {line}")
    if not values:
        raise MeasureError(f"{fields[0]} has no value in circuit/onevane.sp")
    return " ".join(fields[:-1] + values)


def write_deck(work, source, name, header, netlist, params=None, instances=None):
    text = source.read_text().replace("$ROOT", str(ROOT)).splitlines()
    if any(MARK in line for line in text):
        instances = instances if instances is not None else channel_instances()
        text = [channel_values(line, instances) if MARK in line and not line.startswith("*") else line for line in text]
    lines = [text[0], f".include {header}", f".include {netlist}"]
    lines += [f".param {key}={value:.9g}" for key, value in (params or {}).items()]
    lines += text[1:]
    deck = work / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def simulate(work, deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {deck.name} (exit {result.returncode}), see {log}")
    for line in log.read_text(errors="replace").splitlines():
        if "rror" in line:
            raise MeasureError(f"{deck.name}: {line.strip()}")


def at_frequency(path, vector, target):
    data = spicedata.read(path, ("frequency", vector))
    return data[vector][post.frequency_index(np.real(data["frequency"]), target, path)]


def main():
    work = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    decks = ROOT / "bench/model"

    # array and pi section on the input pair's own bias, then the input pair at the array's level
    deck = write_deck(work, decks / "paths.sp", "paths", header, netlist)
    simulate(work, deck)
    level = spicedata.read(work / "paths_op_0.txt", ("collector_level",))["collector_level"]
    deck = write_deck(work, decks / "front.sp", "front", header, netlist, {"v_col": float(np.real(level[0]))})
    simulate(work, deck)

    deck = write_deck(work, decks / "output.sp", "output", header, netlist)
    simulate(work, deck)

    # fit and compile
    values = model.parameters(work)
    (work / "channel_card.sp").write_text(model.card(values))
    compiled = subprocess.run(["openvaf", str(ROOT / "model/onevane.va"), "-o", str(work / "onevane.osdi")],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not (work / "onevane.osdi").is_file():
        raise MeasureError(f"openvaf failed: {compiled.stdout}{compiled.stderr}")

    deck = write_deck(work, decks / "verilog_a.sp", "verilog_a", header, work / "channel_card.sp")
    simulate(work, deck)

    # the transistor channel, through the s-parameter deck
    deck = write_deck(work, ROOT / "bench/sparam.sp", "channel", header, netlist)
    simulate(work, deck)

    model_s21 = np.array([at_frequency(work / f"model_{k}.txt", "s21", model.CENTRE) for k in range(STATES)])
    channel_s21 = np.array([at_frequency(work / f"s21_{k}.txt", "s21", model.CENTRE) for k in range(STATES)])
    difference = model.phase_differences(model_s21, channel_s21)
    print("state phase differences (deg):", " ".join(f"{value:.2f}" for value in difference), file=sys.stderr)
    for name, value in model.agreement(model_s21, channel_s21).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
