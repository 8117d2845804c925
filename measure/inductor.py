import math

import numpy as np

# current sheet, octagon, from the table of coefficients in "Simple Accurate Expressions for
# Planar Spiral Inductances" (IEEE Journal of Solid-State Circuits, October 1999)
CURRENT_SHEET = (1.07, 2.29, 0.0, 0.19)
MU0 = 4e-7 * math.pi
EPSILON0 = 8.854e-12

# topmetal2 in the kit's stack: sheet resistance, thickness, oxide permittivity and the width
# and spacing rules from libs.tech/parasitics/itf/sg13g2_typ.itf, heights from
# libs.tech/klayout/tech/d25/sg13g2_beol.lyd25
SHEET_RESISTANCE = 0.011
THICKNESS = 3e-6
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

# series ladders of circuit/inductor.sp: corners at FREQUENCY / x and weights. the split form
# fits the track's skin-effect resistance, the series form a square-root rise carrying the
# whole loss
LADDERS = {
    "split": ((4.0, 1.0, 0.25, 0.125), (0.52, 0.77, 1.92, 0.90)),
    "series": ((16.0, 4.0, 1.0, 0.25), (0.36, 0.25, 0.64, 1.5)),
}


def inner_size(outer, width, spacing, turns):
    return outer - 2 * turns * width - 2 * (turns - 1) * spacing


def current_sheet(outer, inner, turns, coefficients=CURRENT_SHEET):
    c1, c2, c3, c4 = coefficients
    average = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    return MU0 * turns**2 * average * c1 * (math.log(c2 / fill) + c3 * fill + c4 * fill**2) / 2


def skin_resistance(dc_resistance, width, frequency=FREQUENCY):
    """Track resistance with the current in one skin depth round the cross-section."""
    skin = math.sqrt(SHEET_RESISTANCE * THICKNESS / (math.pi * frequency * MU0))
    core = max(width - 2 * skin, 0.0) * max(THICKNESS - 2 * skin, 0.0)
    return dc_resistance * width * THICKNESS / (width * THICKNESS - core)


def substrate(series, winding_capacitance, oxide_capacitance, share):
    """Substrate resistance of each end and the crowding resistance that give QUALITY at FREQUENCY.

    series is the series branch's impedance at FREQUENCY, share the part of each end's branch
    that the port sees (1 with the other end grounded, 1/2 across a differential pair)."""
    omega = 2 * math.pi * FREQUENCY
    admittance = 1 / series
    conductance, susceptance = admittance.real, -admittance.imag - omega * winding_capacitance
    oxide = omega * oxide_capacitance
    k = (susceptance - QUALITY * conductance) / (share * oxide)
    reach = QUALITY**2 - 4 * k * (k - 1)
    if reach >= 0:
        return (QUALITY - math.sqrt(reach)) / (2 * k) / oxide, 0.0

    # the oxide cannot carry the rest: the branch at its most lossy, the track the remainder
    m = omega * winding_capacitance + share * oxide * (1 + QUALITY) / 2
    reactance = series.imag
    needed = (math.sqrt(QUALITY**2 - 4 * m * (m * reactance**2 - reactance)) - QUALITY) / (2 * m)
    return 1 / oxide, needed - series.real


def figures(outer, width, spacing, turns, differential=False, form="split"):
    """Every figure of the subcircuit for one geometry and connection, in SI units."""
    if form not in LADDERS:
        raise ValueError(f"form '{form}' is none of {', '.join(LADDERS)}")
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
    loss = skin_resistance(dc_resistance, width) if form == "split" else omega * inductance / QUALITY
    if loss <= dc_resistance:
        raise ValueError(f"the track alone has {dc_resistance:.3g} ohm, more than Q = {QUALITY:g} allows")

    # ladder sections, scaled so that their real parts add up to the loss above dc at 60 GHz
    corners, weights = LADDERS[form]
    real = sum(weight * x**2 / (1 + x**2) for weight, x in zip(weights, corners))
    scale = (loss - dc_resistance) / real
    sections = [(weight * scale, weight * scale * x / omega) for weight, x in zip(weights, corners)]
    winding = inductance - sum(section_inductance / (1 + x**2) for (_, section_inductance), x in zip(sections, corners))

    spiral = {
        "inner": inner,
        "length": length,
        "inductance": inductance,
        "dc_resistance": dc_resistance,
        "conductor_resistance": loss,
        "winding_capacitance": (math.ceil(turns) - 1) * width**2 * PERMITTIVITY / UNDERPASS_GAP,
        "oxide_capacitance": (PERMITTIVITY * length * width / HEIGHT + 2 * length * FRINGE) / 2,
        "winding_inductance": winding,
        "sections": sections,
        "differential": bool(differential),
        "form": form,
        "substrate_resistance": 0.0,
        "crowding_resistance": 0.0,
    }
    if form == "split":
        share = 0.5 if differential else 1.0
        series = complex(loss, omega * inductance)
        spiral["substrate_resistance"], spiral["crowding_resistance"] = substrate(
            series, spiral["winding_capacitance"], spiral["oxide_capacitance"], share)
    return spiral


def impedance(spiral, frequency):
    """Series-branch impedance of the subcircuit, without its shunt capacitance."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    total = spiral["dc_resistance"] + spiral["crowding_resistance"] + 1j * omega * spiral["winding_inductance"]
    for resistance, inductance in spiral["sections"]:
        total = total + 1 / (1 / resistance + 1 / (1j * omega * inductance))
    return total


def port_impedance(spiral, frequency):
    """Impedance in the spiral's own connection: across both ends, or with its n end grounded."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    end = 1 / (spiral["substrate_resistance"] + 1 / (1j * omega * spiral["oxide_capacitance"]))
    share = 0.5 if spiral["differential"] else 1.0
    return 1 / (1 / impedance(spiral, frequency) + 1j * omega * spiral["winding_capacitance"] + share * end)


def quality(spiral, frequency):
    port = port_impedance(spiral, frequency)
    return port.imag / port.real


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
