"""Model bench: block simulations, the model's fit, the model and the transistor channel."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import model, post, spicedata  # noqa: E402
from measure.spicedata import MeasureError  # noqa: E402

STATES = 16
# the channel's own shunt inductors and wire loads on the nets that each block deck holds
TOP_LOADS = {
    "paths": ["xlsh_i", "xlsh_q", "cw_ip", "cw_in", "cw_qap", "cw_qan", "cw_qp", "cw_qn"]
    + [f"cw_b{path}{cell}" for path in "iq" for cell in range(9)],
    "front": [],
    "output": ["cw_sp", "cw_sn", "cw_op", "cw_on"],
}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: the model bench runs under signoff")
    return value


def top_loads(names):
    """Lines of circuit/onevane.sp for the named instances, with its ground as node 0."""
    lines = {}
    for line in (ROOT / "circuit/onevane.sp").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() in names:
            lines[fields[0].lower()] = " ".join("0" if field == "gnd" else field for field in fields)
    missing = [name for name in names if name not in lines]
    if missing:
        raise MeasureError(f"circuit/onevane.sp has no {', '.join(missing)}")
    return [lines[name] for name in names]


def write_deck(work, source, name, header, netlist, params=None, loads=()):
    text = source.read_text().replace("$ROOT", str(ROOT)).splitlines()
    lines = [text[0], f".include {header}", f".include {netlist}"]
    lines += [f".param {key}={value:.9g}" for key, value in (params or {}).items()]
    lines += list(loads)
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
    deck = write_deck(work, decks / "paths.sp", "paths", header, netlist, loads=top_loads(TOP_LOADS["paths"]))
    simulate(work, deck)
    level = spicedata.read(work / "paths_op_0.txt", ("emitter_level",))["emitter_level"]
    deck = write_deck(work, decks / "front.sp", "front", header, netlist, {"v_col": float(np.real(level[0]))})
    simulate(work, deck)

    deck = write_deck(work, decks / "output.sp", "output", header, netlist, loads=top_loads(TOP_LOADS["output"]))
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
