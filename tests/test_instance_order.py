import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
KIT = {"npn13g2", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim"}


def cards(path, title):
    # lower case, continuations joined, comments dropped
    cards = []
    for line in path.read_text().lower().splitlines()[1 if title else 0:]:
        line = re.sub(r"\s\$(\s.*)?$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return cards


def read(path, title, definitions):
    # the subcircuits go into definitions; the instances outside them are returned in order
    top, current = [], None
    for card in cards(path, title):
        words = card.split()
        if words[0] == ".subckt":
            current = definitions[words[1]] = []
        elif words[0] == ".ends":
            current = None
        elif words[0].startswith("x"):
            positional = [word for word in words if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            (top if current is None else current).append((words[0], positional[-1], parameters))
    return top


def circuit():
    definitions = {}
    for path in sorted((ROOT / "circuit").glob("*.sp")):
        read(path, False, definitions)
    return definitions


def flatten(instances, definitions, prefix=""):
    # (path, held) of every npn13G2 in netlist order, held meaning selft = 0
    for name, cell, parameters in instances:
        if cell == "npn13g2":
            yield prefix + name, parameters.get("selft") == "0"
        elif cell in definitions:
            yield from flatten(definitions[cell], definitions, prefix + name + ".")
        else:
            assert cell in KIT, f"{prefix}{name} instantiates {cell}, which is neither a kit cell nor a subcircuit"


def misplaced(devices):
    # ngspice evaluates the last instance first, and a selft = 0 device takes the temperature
    # rise of the self-heating one evaluated before it, so every held device must follow the
    # last self-heating one
    heated = [index for index, (_, held) in enumerate(devices) if not held]
    if not heated:
        return []
    last = devices[heated[-1]][0]
    return [(name, last) for name, held in devices[:heated[-1]] if held]


def deck_devices(path, definitions):
    definitions = dict(definitions)
    devices = list(flatten(read(path, True, definitions), definitions))
    assert devices, f"{path.name} holds no npn13G2"
    return devices


def test_top_cell_order():
    definitions = circuit()
    devices = list(flatten(definitions["onevane"], definitions))
    assert any(held for _, held in devices)
    assert misplaced(devices) == []


# every deck of transistors: the model's verilog-a decks hold none
DECKS = sorted(str(path.relative_to(ROOT / "bench")) for pattern in ("*.sp", "model/*.sp")
               for path in (ROOT / "bench").glob(pattern)
               if re.search(r"^\.end$", path.read_text(), re.M | re.I) and "pre_osdi" not in path.read_text())


@pytest.mark.parametrize("deck", DECKS)
def test_bench_order(deck):
    assert misplaced(deck_devices(ROOT / "bench" / deck, circuit())) == []


def test_every_deck_is_read():
    assert len(DECKS) >= 10 and "controls.sp" not in DECKS and "model/paths.sp" in DECKS


def test_held_block_before_a_heated_device_is_reported():
    devices = deck_devices(CASES / "instance_order_wrong.sp", {})
    assert devices == [("xheld.xq1", True), ("xheld.xq2", True), ("xwarm", False), ("xlast", True)]
    assert misplaced(devices) == [("xheld.xq1", "xwarm"), ("xheld.xq2", "xwarm")]
