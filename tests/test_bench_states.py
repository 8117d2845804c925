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


def control_words(deck, name):
    text = (BENCH / deck).read_text()
    match = re.search(rf"^compose {name} values ([\d ]+)$", text, re.M)
    assert match, f"{deck} has no '{name}' table"
    return [int(word) for word in match.group(1).split()]


@pytest.mark.parametrize("deck", ["sparam.sp", "rf_stability.sp"])
def test_bench_tables_match_the_decode(deck):
    expected_i = [states.as_word(states.controls(state)[0]) for state in range(16)]
    expected_q = [states.as_word(states.controls(state)[1]) for state in range(16)]
    assert control_words(deck, "word_i") == expected_i
    assert control_words(deck, "word_q") == expected_q


def fixed_levels(deck):
    text = (BENCH / deck).read_text()
    levels = {}
    for path, bit, value in re.findall(r"^vc([iq])(\d) d[iq]\d 0 (\S+)$", text, re.M):
        levels.setdefault(path, [0] * 9)[int(bit)] = 0 if value == "0" else 1
    return states.as_word(levels["i"]), states.as_word(levels["q"])


@pytest.mark.parametrize("deck, state", [("compression.sp", 2), ("operating.sp", 0)])
def test_fixed_state_benches(deck, state):
    ctl_i, ctl_q = states.controls(state)
    assert fixed_levels(deck) == (states.as_word(ctl_i), states.as_word(ctl_q))
