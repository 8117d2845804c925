import math

import numpy as np

# current sheet, octagon, from the table of coefficients in "Simple Accurate Expressions for
# Planar Spiral Inductances" (IEEE Journal of Solid-State Circuits, October 1999)
CURRENT_SHEET = (1.07, 2.29, 0.0, 0.19)
MU0 = 4e-7 * math.pi
EPSILON0 = 8.854e-12

# topmetal2 in the kit's stack: sheet resistance, oxide permittivity and the width and spacing
# rules from libs.tech/parasitics/itf/sg13g2_typ.itf, heights from
# libs.tech/klayout/tech/d25/sg13g2_beol.lyd25
SHEET_RESISTANCE = 0.011
PERMITTIVITY = 4.1 * EPSILON0
HEIGHT = 11.23e-6
UNDERPASS_GAP = 2.8e-6
MINIMUM_WIDTH = 2e-6
# topmetal2 edge to substrate, from libs.tech/magic/ihp-sg13g2-extract.tech (31.175 aF/um)
FRINGE = 31.175e-12
MINIMUM_SPACING = 2e-6

# the specification's inductor quality
FREQUENCY = 60e9
QUALITY = 15.0

# skin-effect ladder of circuit/inductor.sp: corners at FREQUENCY / x, weights fitted to a
# square-root rise from 7.5 to 200 GHz
LADDER_X = (16.0, 4.0, 1.0, 0.25)
LADDER_WEIGHTS = (0.36, 0.25, 0.64, 1.5)


def inner_size(outer, width, spacing, turns):
    return outer - 2 * turns * width - 2 * (turns - 1) * spacing


def current_sheet(outer, inner, turns, coefficients=CURRENT_SHEET):
    c1, c2, c3, c4 = coefficients
    average = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    return MU0 * turns**2 * average * c1 * (math.log(c2 / fill) + c3 * fill + c4 * fill**2) / 2


def figures(outer, width, spacing, turns):
    """Every figure of the subcircuit for one geometry, in SI units."""
    if not all(value > 0 for value in (outer, width, turns)):
        raise ValueError(f"outer {outer}, width {width} and turns {turns} must all be positive")
    if width < MINIMUM_WIDTH or (turns > 1 and spacing < MINIMUM_SPACING):
        raise ValueError(f"width {width} or spacing {spacing} is below topmetal2's 2 um rule")
    inner = inner_size(outer, width, spacing, turns)
    if inner <= 0:
        raise ValueError(f"{turns} turns of {width} m at {spacing} m spacing leave no inner opening in {outer} m")

    average = (outer + inner) / 2
    length = 8 * math.tan(math.pi / 8) * turns * average
    inductance = current_sheet(outer, inner, turns)
    omega = 2 * math.pi * FREQUENCY
    dc_resistance = SHEET_RESISTANCE * length / width
    resistance = omega * inductance / QUALITY
    if resistance <= dc_resistance:
        raise ValueError(f"the track alone has {dc_resistance:.3g} ohm, more than Q = {QUALITY:g} allows")

    # ladder sections, scaled so that their real parts add up to the loss above dc at 60 GHz
    real = sum(weight * x**2 / (1 + x**2) for weight, x in zip(LADDER_WEIGHTS, LADDER_X))
    scale = (resistance - dc_resistance) / real
    sections = [(weight * scale, weight * scale * x / omega) for weight, x in zip(LADDER_WEIGHTS, LADDER_X)]
    winding = inductance - sum(section_inductance / (1 + x**2) for (_, section_inductance), x in zip(sections, LADDER_X))

    return {
        "inner": inner,
        "length": length,
        "inductance": inductance,
        "dc_resistance": dc_resistance,
        "resistance": resistance,
        "quality": omega * inductance / resistance,
        "winding_capacitance": (math.ceil(turns) - 1) * width**2 * PERMITTIVITY / UNDERPASS_GAP,
        "oxide_capacitance": (PERMITTIVITY * length * width / HEIGHT + 2 * length * FRINGE) / 2,
        "winding_inductance": winding,
        "sections": sections,
    }


def impedance(spiral, frequency):
    """Series-branch impedance of the subcircuit, without its shunt capacitance."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    total = spiral["dc_resistance"] + 1j * omega * spiral["winding_inductance"]
    for resistance, inductance in spiral["sections"]:
        total = total + 1 / (1 / resistance + 1 / (1j * omega * inductance))
    return total


def outer_for(inductance, width, spacing, turns):
    """Outer size that gives the inductance, for retuning a spiral of fixed track and turns."""
    low = 2 * turns * width + 2 * (turns - 1) * spacing
    high = 2e-3
    if not current_sheet(low, 0.0, turns) < inductance < current_sheet(high, inner_size(high, width, spacing, turns), turns):
        raise ValueError(f"{inductance} H is out of reach of {turns} turns between {low} and {high} m")
    for _ in range(60):
        middle = (low + high) / 2
        if current_sheet(middle, inner_size(middle, width, spacing, turns), turns) < inductance:
            low = middle
        else:
            high = middle
    return (low + high) / 2
