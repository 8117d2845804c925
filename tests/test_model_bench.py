import importlib.util
from pathlib import Path

import pytest

from measure.spicedata import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "bench/model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

BLOCKS = {"input_gm", "quarter_wave", "base_driver", "output_stage", "vga_array", "bias", "decoupling"}
DECKS = ["paths", "front", "output"]

CHANNEL = """* test channel
.subckt top a b vcc gnd
xgm a b vcc gnd input_gm
xw_a a b gnd route length=40u $ as drawn
cw_a a gnd 2f
xl_a a b gnd inductor outer=72u
+ width=6u spacing=2u turns=2
.ends top
"""


@pytest.fixture
def channel(tmp_path):
    path = tmp_path / "channel.sp"
    path.write_text(CHANNEL)
    return bench.channel_instances(path)


def marked(deck):
    return [line for line in (ROOT / f"bench/model/{deck}.sp").read_text().splitlines()
            if bench.MARK in line and not line.startswith("*")]


def test_channel_values_on_the_deck_nodes(channel):
    assert bench.channel_values("xw_a n1 n2 0 route values=channel", channel) == "xw_a n1 n2 0 route length=40u"
    assert bench.channel_values("cw_a n1 0 values=channel", channel) == "cw_a n1 0 2f"
    assert (bench.channel_values("xl_a n1 n2 0 inductor values=channel", channel)
            == "xl_a n1 n2 0 inductor outer=72u width=6u spacing=2u turns=2")


@pytest.mark.parametrize("line", [
    "xw_nowhere n1 n2 0 route values=channel",
    "xw_a n1 n2 0 inductor values=channel",
    "xw_a n1 0 route values=channel",
    "cw_a n1 0 values=channel 1f",
    "xgm n1 n2 vcc 0 input_gm values=channel",
])
def test_channel_values_mismatch_fails(channel, line):
    with pytest.raises(MeasureError):
        bench.channel_values(line, channel)


def test_every_channel_load_is_in_a_block_deck():
    instances = bench.channel_instances()
    loads = {name for name, fields in instances.items() if bench.parts(fields)[1] not in BLOCKS}
    in_decks = {line.split()[0].lower() for deck in DECKS for line in marked(deck)}
    assert loads - in_decks == set()
    assert in_decks - loads == set()


def test_block_decks_wire_loads_as_the_channel():
    instances = bench.channel_instances()
    for deck in DECKS:
        for line in marked(deck):
            fields = line.split()
            nodes = bench.parts(fields[:-1])[0]
            channel_nodes = ["0" if node == "gnd" else node for node in bench.parts(instances[fields[0].lower()])[0]]
            assert nodes == channel_nodes, f"{deck}: {line}"


def test_decks_take_the_channel_values(tmp_path):
    for deck in DECKS:
        text = bench.write_deck(tmp_path, ROOT / f"bench/model/{deck}.sp", deck, "header.spice", "cells.spice").read_text()
        assert bench.MARK not in text
        assert "$ROOT" not in text


def test_deck_keeps_title_first(tmp_path, channel):
    source = tmp_path / "source.sp"
    source.write_text("title line\n* cw_a carries values=channel in a comment\ncw_a a 0 values=channel\nr1 a 0 {value}\n.end\n")
    deck = bench.write_deck(tmp_path, source, "run", "header.spice", "cells.spice", {"value": 50.0}, channel)
    lines = deck.read_text().splitlines()
    assert lines[:4] == ["title line", ".include header.spice", ".include cells.spice", ".param value=50"]
    assert lines[5] == "cw_a a 0 2f"
    assert lines[-1] == ".end"


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        bench.environment("SIGNOFF_DIR")
