import importlib.util
from pathlib import Path

import pytest

from measure.spicedata import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "bench/model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_top_loads_take_the_channel_lines_on_node_0():
    lines = bench.top_loads(["xlsh_i", "cw_sp"])
    assert lines[0].startswith("xlsh_i i_p i_n 0 inductor")
    assert lines[1] == "cw_sp sum_p 0 5f"


def test_top_loads_missing_instance_fails():
    with pytest.raises(MeasureError):
        bench.top_loads(["xlsh_i", "cw_nowhere"])


def test_every_block_load_is_in_the_channel():
    for names in bench.TOP_LOADS.values():
        assert len(bench.top_loads(names)) == len(names)


def test_deck_keeps_title_first(tmp_path):
    source = tmp_path / "source.sp"
    source.write_text("title line\nr1 a 0 {value}\n.end\n")
    deck = bench.write_deck(tmp_path, source, "run", "header.spice", "cells.spice", {"value": 50.0}, ["c1 a 0 1f"])
    lines = deck.read_text().splitlines()
    assert lines[:5] == ["title line", ".include header.spice", ".include cells.spice", ".param value=50", "c1 a 0 1f"]
    assert lines[-1] == ".end"


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        bench.environment("SIGNOFF_DIR")
