import re
from pathlib import Path

import pytest

from measure import states

BENCH = Path(__file__).resolve().parent.parent / "bench"


def test_weights_follow_the_quadrant_rotation():
    assert states.weights(0) == (3, 0)
    assert states.weights(1) == (3, 1)
    assert states.weights(5) == (-1, 3)
    assert states.weights(10) == (-2, -2)
    assert states.weights(15) == (3, -1)


def test_every_cell_has_exactly_one_control():
    for state in range(16):
        for bits in states.controls(state):
            assert [sum(bits[3 * cell:3 * cell + 3]) for cell in range(3)] == [1, 1, 1]


def test_state_out_of_range_fails():
    with pytest.raises(ValueError):
        states.weights(16)


def table(deck, name):
    text = (BENCH / deck).read_text()
    match = re.search(rf"^compose {name} values ([\d ]+)$", text, re.M)
    assert match, f"{deck} has no '{name}' table"
    return [int(word) for word in match.group(1).split()]


@pytest.mark.parametrize("deck", ["sparam.sp", "rf_stability.sp"])
def test_bench_tables_match_the_decode(deck):
    expected_i = [states.as_word(states.controls(state)[0]) for state in range(16)]
    expected_q = [states.as_word(states.controls(state)[1]) for state in range(16)]
    assert table(deck, "word_i") == expected_i
    assert table(deck, "word_q") == expected_q


CONTROL_SOURCE = re.compile(r"^vc([iq])(\d) d\1\2 0 \{vdd_dig\*\(floor\(word_\1/(\d+)\) - 2\*floor\(word_\1/(\d+)\)\)\}$", re.M)


def test_each_control_source_takes_its_own_bit():
    text = (BENCH / "controls.sp").read_text()
    sources = CONTROL_SOURCE.findall(text)
    assert sorted((path, int(bit)) for path, bit, _, _ in sources) == [(path, bit) for path in "iq" for bit in range(9)]
    for path, bit, low, high in sources:
        assert (int(low), int(high)) == (2 ** int(bit), 2 ** (int(bit) + 1)), f"vc{path}{bit}"
    resistors = re.findall(r"^rc([iq])(\d) d\1\2 ctl_\1\2 1k$", text, re.M)
    assert sorted((path, int(bit)) for path, bit in resistors) == [(path, bit) for path in "iq" for bit in range(9)]


def control_words(deck):
    text = (BENCH / deck).read_text()
    assert re.search(r"^\.include \$ROOT/bench/controls\.sp$", text, re.M), f"{deck} does not include controls.sp"
    assert not re.search(r"^[vr]c[iq]\d ", text, re.M), f"{deck} has control sources of its own"
    match = re.search(r"^\.param word_i=(\d+) word_q=(\d+)$", text, re.M)
    assert match, f"{deck} sets no control words"
    return int(match[1]), int(match[2])


@pytest.mark.parametrize("deck, state", [("compression.sp", 2), ("operating.sp", 0), ("supply_impedance.sp", 0)])
def test_fixed_state_benches(deck, state):
    ctl_i, ctl_q = states.controls(state)
    assert control_words(deck) == (states.as_word(ctl_i), states.as_word(ctl_q))


@pytest.mark.parametrize("deck", ["sparam.sp", "rf_stability.sp"])
def test_stepped_benches_start_low(deck):
    assert control_words(deck) == (0, 0)
