from pathlib import Path

import pytest

from bench import logic

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_known_output():
    assert logic.figures(read("logic_pass.txt")) == {"failures": 2, "unknown_outputs": 7}


def test_missing_line_fails():
    with pytest.raises(logic.LogicError, match="no line for unknown_outputs"):
        logic.figures(read("logic_no_unknown_line.txt"))


def test_garbled_number_fails():
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.figures(read("logic_garbled.txt"))


def test_duplicated_line_fails():
    with pytest.raises(logic.LogicError, match="more than once"):
        logic.figures(read("logic_twice.txt"))


def test_run_without_end_marker_fails():
    with pytest.raises(logic.LogicError, match="did not reach its end"):
        logic.figures(read("logic_no_end.txt"))


def test_empty_output_fails():
    with pytest.raises(logic.LogicError):
        logic.figures("")
