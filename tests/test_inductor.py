import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import inductor
from measure.spicedata import read

ROOT = Path(__file__).resolve().parent.parent
SUBCIRCUIT = ROOT / "circuit" / "inductor.sp"

# the 150 pH spiral: 2 turns of 8 um at 2 um in 54 um, so the inner size is 18 um, the
# average 36 um, the fill ratio 0.5 and the track 8 (sqrt(2) - 1) 2 36 = 238.59 um
GEOMETRY = {"outer": 54e-6, "width": 8e-6, "spacing": 2e-6, "turns": 2}
INSTANCE = "outer=54u width=8u spacing=2u turns=2"

# a one-turn spiral whose oxide is too small to carry the loss, so the track takes part of it
SMALL = {"outer": 37e-6, "width": 8e-6, "spacing": 2e-6, "turns": 1}
SMALL_INSTANCE = "outer=37u width=8u spacing=2u turns=1"

# the figures of GEOMETRY from the equations, typed in with their working
TYPED = {
    # mu0 2^2 36 um 1.07 (ln(2.29 / 0.5) + 0.19 0.5^2) / 2
    "inductance": 151.92e-12,
    # 11 mohm/sq over 238.59 / 8 squares
    "dc_resistance": 0.3281,
    # skin depth sqrt(3.3e-8 ohm m / (pi 60 GHz mu0)) = 0.3733 um, so the current fills
    # 24 - (8 - 0.7465) (3 - 0.7465) = 7.654 um2 of the 24 um2 track: 3.136 times dc
    "conductor_resistance": 1.0288,
    # one crossing of 8 by 8 um over 2.8 um of oxide at er = 4.1
    "winding_capacitance": 0.8297e-15,
    # half of 238.59 by 8 um over 11.23 um of oxide at er = 4.1, and of two 238.59 um edges
    # at 31.175 aF/um
    "oxide_capacitance": 3.085e-15 + 7.438e-15,
    # with one end grounded: the series branch 1.0288 + j57.27 ohm gives 0.3136 mS and
    # 17.456 mS, less 0.313 mS of winding capacitance; the oxide is 3.967 mS, so
    # k = (17.143 - 15 0.3136) / 3.967 = 3.1355 and u = (15 - sqrt(225 - 4 k (k - 1))) / (2 k)
    # = 0.1470, or 37.05 ohm
    "substrate_resistance": 37.05,
    # across a differential pair each end sees half the voltage: k = 6.271, u = 0.4281
    "substrate_resistance_differential": 107.9,
}

# octagon rows of the paper's modified Wheeler expression (K1, K2) and of its monomial fit
# (beta, then the exponents of outer, width, average, turns and spacing, in um and nH), from
# "Simple Accurate Expressions for Planar Spiral Inductances" (IEEE Journal of Solid-State
# Circuits, October 1999)
WHEELER = (2.25, 3.55)
MONOMIAL = (1.33e-3, -1.21, -0.163, 2.43, 1.75, -0.049)


def test_current_sheet_against_the_papers_other_expressions():
    inner = inductor.inner_size(**GEOMETRY)
    assert inner == pytest.approx(18e-6, abs=0)
    sheet = inductor.current_sheet(GEOMETRY["outer"], inner, GEOMETRY["turns"])
    assert sheet == pytest.approx(TYPED["inductance"], rel=1e-3, abs=0)

    average, fill, turns = 36e-6, 0.5, GEOMETRY["turns"]
    wheeler = WHEELER[0] * inductor.MU0 * turns**2 * average / (1 + WHEELER[1] * fill)
    beta, *powers = MONOMIAL
    sizes = (54, 8, 36, turns, 2)
    monomial = beta * math.prod(size**power for size, power in zip(sizes, powers)) * 1e-9
    assert sheet == pytest.approx(wheeler, rel=0.05, abs=0)
    assert sheet == pytest.approx(monomial, rel=0.05, abs=0)


def test_figures_of_one_geometry():
    spiral = inductor.figures(**GEOMETRY)
    for name in ("inductance", "dc_resistance", "conductor_resistance", "winding_capacitance",
                 "oxide_capacitance", "substrate_resistance"):
        assert spiral[name] == pytest.approx(TYPED[name], rel=0.005, abs=0), name
    assert spiral["crowding_resistance"] == 0
    differential = inductor.figures(**GEOMETRY, differential=True)
    assert differential["substrate_resistance"] == pytest.approx(TYPED["substrate_resistance_differential"], rel=0.005, abs=0)


@pytest.mark.parametrize("differential", [False, True])
def test_quality_in_the_connection(differential):
    spiral = inductor.figures(**GEOMETRY, differential=differential)
    assert inductor.quality(spiral, 60e9) == pytest.approx(15, rel=1e-9, abs=0)
    # sized in the other connection, the same spiral misses it
    other = inductor.figures(**GEOMETRY, differential=not differential)
    other["differential"] = differential
    assert abs(inductor.quality(other, 60e9) - 15) > 1


def test_small_spiral_takes_crowding_loss():
    spiral = inductor.figures(**SMALL)
    assert spiral["crowding_resistance"] > 0.1
    assert spiral["substrate_resistance"] == pytest.approx(1 / (2 * math.pi * 60e9 * spiral["oxide_capacitance"]), rel=1e-9)
    assert inductor.quality(spiral, 60e9) == pytest.approx(15, rel=1e-9, abs=0)


def test_inductance_stays_near_the_current_sheet():
    for geometry in (GEOMETRY, SMALL, {"outer": 72e-6, "width": 6e-6, "spacing": 2e-6, "turns": 2}):
        spiral = inductor.figures(**geometry)
        frequency = np.array([1e9, 10e9, 30e9, 60e9])
        series = inductor.impedance(spiral, frequency)
        assert series.imag / (2 * np.pi * frequency) == pytest.approx(spiral["inductance"], rel=0.05, abs=0)


def test_split_ladder_follows_the_skin_effect():
    spiral = inductor.figures(**GEOMETRY)
    frequency = np.array([1e3, 15e9, 30e9, 60e9, 120e9, 200e9])
    series = inductor.impedance(spiral, frequency)
    assert series.real[0] == pytest.approx(spiral["dc_resistance"], rel=1e-6, abs=0)
    assert series[3].imag / (2 * np.pi * 60e9) == pytest.approx(spiral["inductance"], rel=1e-9, abs=0)
    expected = [inductor.skin_resistance(spiral["dc_resistance"], GEOMETRY["width"], f) for f in frequency[1:]]
    assert series.real[1:] == pytest.approx(expected, rel=0.03, abs=0)


def test_series_form_is_the_whole_loss_in_the_ladder():
    spiral = inductor.figures(**GEOMETRY, form="series")
    frequency = np.array([1e3, 7.5e9, 30e9, 60e9, 120e9, 200e9])
    series = inductor.impedance(spiral, frequency)
    assert series[3].imag / series[3].real == pytest.approx(15, rel=1e-9, abs=0)
    rise = (series.real[1:] - series.real[0]) / (series.real[3] - series.real[0])
    assert rise == pytest.approx(np.sqrt(frequency[1:] / 60e9), rel=0.02, abs=0)
    assert series[0].real == pytest.approx(TYPED["dc_resistance"], rel=0.005)
    # its ladder adds about 40 % below the band
    assert inductor.impedance(spiral, 1e9).imag / (2 * np.pi * 1e9) > 1.3 * spiral["inductance"]


def test_metal_too_lossy_for_the_quality_fails(monkeypatch):
    monkeypatch.setattr(inductor, "SHEET_RESISTANCE", 0.2)
    with pytest.raises(ValueError):
        inductor.figures(**GEOMETRY, form="series")


def test_one_turn_has_no_underpass():
    spiral = inductor.figures(outer=42.5e-6, width=8e-6, spacing=2e-6, turns=1)
    assert spiral["winding_capacitance"] == 0
    assert spiral["oxide_capacitance"] > 0


def test_outer_size_for_an_inductance():
    outer = inductor.outer_for(TYPED["inductance"], 8e-6, 2e-6, 2)
    assert outer == pytest.approx(54e-6, rel=1e-3, abs=0)
    for target in (1e-12, 1e-6):
        with pytest.raises(ValueError):
            inductor.outer_for(target, 8e-6, 2e-6, 2)


@pytest.mark.parametrize(
    "geometry",
    [
        {"outer": 30e-6, "width": 8e-6, "spacing": 2e-6, "turns": 2},
        {"outer": 54e-6, "width": 1e-6, "spacing": 2e-6, "turns": 2},
        {"outer": 54e-6, "width": 8e-6, "spacing": 1e-6, "turns": 2},
        {"outer": 54e-6, "width": 8e-6, "spacing": 2e-6, "turns": 0},
    ],
)
def test_impossible_geometry_fails(geometry):
    with pytest.raises(ValueError):
        inductor.figures(**geometry)


def test_unknown_form_fails():
    with pytest.raises(ValueError):
        inductor.figures(**GEOMETRY, form="shunt")


# ngspice

FREQUENCIES = (1e9, 15e9, 60e9, 240e9)
PORTS = ("grounded", "differential")


def deck(subcircuit, instance, form):
    # a two-port copy for the y-parameters, and one copy in each connection for its q
    lines = [f"inductor in ngspice, form {form}", f".include {subcircuit}", f".param spiral_form = {form}"]
    for port in PORTS:
        flag = int(port == "differential")
        lines += [f"xa_{port} pa_{port} na_{port} 0 inductor {instance} differential={flag}",
                  f"vpa_{port} pa_{port} 0 dc 0 ac 1", f"vna_{port} na_{port} 0 dc 0",
                  f"xb_{port} pb_{port} nb_{port} 0 inductor {instance} differential={flag}",
                  f"vpb_{port} pb_{port} 0 dc 0", f"vnb_{port} nb_{port} 0 dc 0 ac 1"]
    lines += ["xq_grounded pq_grounded 0 0 inductor " + instance + " differential=0",
              "vq_grounded pq_grounded 0 dc 0 ac 1",
              "xq_differential pq_differential nq_differential 0 inductor " + instance + " differential=1",
              "vqp_differential pq_differential 0 dc 0 ac 0.5", "vqn_differential nq_differential 0 dc 0 ac 0.5 180"]
    vectors = []
    for port in PORTS:
        vectors += [f"y11_{port}", f"y21_{port}", f"y12_{port}", f"y22_{port}"]
    lets = []
    for port in PORTS:
        lets += [f"let y11_{port} = -i(vpa_{port})", f"let y21_{port} = -i(vna_{port})",
                 f"let y12_{port} = -i(vpb_{port})", f"let y22_{port} = -i(vnb_{port})"]
    lets += ["let zq_grounded = 1 / -i(vq_grounded)", "let zq_differential = 1 / -i(vqp_differential)"]
    vectors += ["zq_grounded", "zq_differential"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    points = [("low", 1e3), ("high", 20e12)] + [(f"band_{index}", frequency) for index, frequency in enumerate(FREQUENCIES)]
    for name, frequency in points:
        control += [f"ac lin 1 {frequency:g} {frequency:g}"] + lets + [f"wrdata {name}.txt {' '.join(vectors)}", "destroy"]
    return "\n".join(lines + control + [".endc", ".end", ""])


def simulate(tmp_path, instance, form=0, subcircuit=SUBCIRCUIT):
    (tmp_path / "two_port.sp").write_text(deck(subcircuit, instance, form))
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    return subprocess.run(["ngspice", "-b", "two_port.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)


def measured(tmp_path, instance, form=0, subcircuit=SUBCIRCUIT):
    """Figures of the subcircuit from ngspice, or None where the run fails."""
    result = simulate(tmp_path, instance, form, subcircuit)
    if result.returncode != 0 or not (tmp_path / "high.txt").is_file():
        return None
    names = ["frequency"] + [f"y{pair}_{port}" for port in PORTS for pair in ("11", "21", "12", "22")] + ["zq_grounded", "zq_differential"]
    low, high = (read(tmp_path / name, names) for name in ("low.txt", "high.txt"))
    points = [read(tmp_path / f"band_{index}.txt", names) for index in range(len(FREQUENCIES))]
    band = {name: np.concatenate([point[name] for point in points]) for name in names}
    omega = 2 * np.pi * band["frequency"]
    winding = -high["y21_grounded"].imag[0] / (2 * np.pi * high["frequency"][0])
    series = 1 / (-band["y21_grounded"] - 1j * omega * winding)
    figures = {
        "dc_resistance": (1 / -low["y21_grounded"]).real[0],
        "winding_capacitance": winding,
        "series": series,
        "inductance": series.imag / omega,
        "quality_grounded": band["zq_grounded"].imag / band["zq_grounded"].real,
        "quality_differential": band["zq_differential"].imag / band["zq_differential"].real,
    }
    for port in PORTS:
        # each end's own branch to the substrate, from the pin's admittance with the other held
        figures[f"end_{port}"] = band[f"y11_{port}"] + band[f"y21_{port}"]
        figures[f"end_n_{port}"] = band[f"y22_{port}"] + band[f"y12_{port}"]
    return figures


def misses(figures, geometry):
    """Names of the ngspice figures that disagree with the equations, for the split form."""
    if figures is None:
        return ["run"]
    wrong = []
    for port in PORTS:
        spiral = inductor.figures(**geometry, differential=port == "differential")
        omega = 2 * np.pi * np.array(FREQUENCIES)
        end = 1 / (spiral["substrate_resistance"] + 1 / (1j * omega * spiral["oxide_capacitance"]))
        # the end branches only from 60 GHz up, where the pins' own admittance does not cancel
        # the written digits away
        checks = {
            f"end_{port}": (figures[f"end_{port}"][2:], end[2:]),
            f"end_n_{port}": (figures[f"end_n_{port}"][2:], end[2:]),
            f"quality_{port}": (figures[f"quality_{port}"][2], 15.0),
        }
        if port == "grounded":
            checks.update({
                "dc_resistance": (figures["dc_resistance"], inductor.impedance(spiral, 1e3).real),
                "series": (figures["series"], inductor.impedance(spiral, FREQUENCIES)),
            })
        # real and imaginary parts apart, as the loss is small beside the reactance
        for name, (value, expected) in checks.items():
            value, expected = np.asarray(value), np.asarray(expected)
            if not (np.allclose(value.real, expected.real, rtol=0.005, atol=0)
                    and np.allclose(value.imag, expected.imag, rtol=0.005, atol=0)):
                wrong.append(name)
    # at 20 THz the series branch is nearly open and the winding capacitance is left
    if not np.isclose(figures["winding_capacitance"], spiral["winding_capacitance"], rtol=0.005, atol=2e-18):
        wrong.append("winding_capacitance")
    return wrong


def test_subcircuit_in_ngspice(tmp_path):
    figures = measured(tmp_path, INSTANCE)
    assert figures is not None
    assert misses(figures, GEOMETRY) == []

    # against the typed figures
    assert figures["dc_resistance"] == pytest.approx(TYPED["dc_resistance"], rel=0.005, abs=0)
    assert figures["winding_capacitance"] == pytest.approx(TYPED["winding_capacitance"], rel=0.005, abs=0)
    index = FREQUENCIES.index(60e9)
    assert figures["series"].real[index] == pytest.approx(TYPED["conductor_resistance"], rel=0.005, abs=0)
    assert figures["inductance"][index] == pytest.approx(TYPED["inductance"], rel=0.005, abs=0)
    assert figures["inductance"][0] == pytest.approx(TYPED["inductance"], rel=0.05, abs=0)
    assert figures["quality_grounded"][index] == pytest.approx(15, rel=0.002, abs=0)
    assert figures["quality_differential"][index] == pytest.approx(15, rel=0.002, abs=0)
    omega = 2 * np.pi * 60e9
    for port, resistance in (("grounded", TYPED["substrate_resistance"]),
                             ("differential", TYPED["substrate_resistance_differential"])):
        end = figures[f"end_{port}"][index]
        assert (1 / end).real == pytest.approx(resistance, rel=0.005, abs=0)
        assert -1 / ((1 / end).imag * omega) == pytest.approx(TYPED["oxide_capacitance"], rel=0.005, abs=0)


def test_small_spiral_in_ngspice(tmp_path):
    figures = measured(tmp_path, SMALL_INSTANCE)
    assert misses(figures, SMALL) == []
    index = FREQUENCIES.index(60e9)
    assert figures["quality_grounded"][index] == pytest.approx(15, rel=0.002, abs=0)


def test_series_form_in_ngspice(tmp_path):
    figures = measured(tmp_path, INSTANCE, form=1)
    spiral = inductor.figures(**GEOMETRY, form="series")
    assert figures["series"] == pytest.approx(inductor.impedance(spiral, FREQUENCIES), rel=0.005, abs=0)
    index = FREQUENCIES.index(60e9)
    assert figures["series"][index].imag / figures["series"][index].real == pytest.approx(15, rel=0.005, abs=0)
    assert figures["inductance"][0] > 1.3 * TYPED["inductance"]
    # the oxide goes straight to the substrate
    end = figures["end_grounded"][index]
    assert end.imag / (2 * np.pi * 60e9) == pytest.approx(TYPED["oxide_capacitance"], rel=0.005, abs=0)
    assert end.real < 1e-3 * end.imag


ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)")


def slips(text):
    """Copies of the subcircuit with one term doubled, a parameter or an element value at a time."""
    lines = text.splitlines()
    inside = False
    for number, line in enumerate(lines):
        if line.startswith(".subckt"):
            inside = True
            continue
        if line.startswith(".ends"):
            inside = False
        if not inside or line.startswith("*"):
            continue
        body, _, comment = line.partition("$")
        if body.startswith(".param"):
            for match in ASSIGNMENT.finditer(body):
                value = match.group(2).strip("{}")
                if re.fullmatch(r"0+(\.0*)?", value):
                    continue
                changed = body[:match.start(2)] + "{2*(" + value + ")}" + body[match.end(2):]
                yield f"{match.group(1)}", "\n".join(lines[:number] + [changed + (" $" + comment if comment else "")] + lines[number + 1:])
        elif body.strip():
            fields = body.split()
            value = body[body.index(fields[3]):].strip() if len(fields) > 3 else None
            if value:
                changed = body[:body.index(fields[3])] + "{2*(" + value.strip("{}") + ")}"
                yield fields[0], "\n".join(lines[:number] + [changed] + lines[number + 1:])


def test_every_doubled_term_is_caught(tmp_path):
    text = SUBCIRCUIT.read_text()
    seen = []
    for index, (name, copy) in enumerate(slips(text)):
        folder = tmp_path / f"slip_{index}"
        folder.mkdir()
        (folder / "inductor.sp").write_text(copy)
        caught = misses(measured(folder, INSTANCE, subcircuit=folder / "inductor.sp"), GEOMETRY)
        caught += misses(measured(folder, SMALL_INSTANCE, subcircuit=folder / "inductor.sp"), SMALL)
        assert caught, f"doubling {name} went unnoticed"
        seen.append(name)
    # every parameter and element of the subcircuit was slipped
    assert {"rsheet", "thickness", "permittivity", "height", "fringe", "c1", "c2", "c4", "quality", "omega",
            "skin", "rconductor", "usub", "rcrowding", "w1", "w4", "x1", "x4", "lwinding",
            "l0", "r0", "r4", "l4", "cw", "cp", "rsubn"} <= set(seen)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception):
        simulate(tmp_path, INSTANCE)


@pytest.mark.parametrize("instance", ["outer=54u spacing=2u turns=2", "outer=54u width=8u spacing=2u", "l=150p cpar=4f"])
def test_instance_without_its_geometry_fails(tmp_path, instance):
    result = simulate(tmp_path, instance)
    assert result.returncode != 0
    assert not (tmp_path / "high.txt").exists()
