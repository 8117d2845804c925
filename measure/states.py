"""Reference decode of the phase state into the 18 cell controls."""

FIRST_QUADRANT = ((3, 0), (3, 1), (2, 2), (1, 3))
CELLS = 3


def weights(state):
    """I and Q weights of a state, signed."""
    if not 0 <= state < 16:
        raise ValueError(f"state {state} is outside 0..15")
    weight_i, weight_q = FIRST_QUADRANT[state & 3]
    for _ in range(state >> 2):
        weight_i, weight_q = -weight_q, weight_i
    return weight_i, weight_q


def path_controls(weight):
    """Nine control bits of one path, bit 3(n-1) straight, +1 crossed, +2 dump."""
    bits = [0] * (3 * CELLS)
    for cell in range(CELLS):
        if cell < abs(weight):
            bits[3 * cell + (0 if weight > 0 else 1)] = 1
        else:
            bits[3 * cell + 2] = 1
    return bits


def controls(state):
    """(ctl_i, ctl_q) as lists of nine bits, index = bit number."""
    weight_i, weight_q = weights(state)
    return path_controls(weight_i), path_controls(weight_q)


def as_word(bits):
    return sum(bit << index for index, bit in enumerate(bits))


if __name__ == "__main__":
    for state in range(16):
        ctl_i, ctl_q = controls(state)
        print(f"{state:2d} {weights(state)} ctl_i={as_word(ctl_i):03x} ctl_q={as_word(ctl_q):03x}")
