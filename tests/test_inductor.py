import math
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

# the same figures worked by hand
TYPED = {
    # mu0 2^2 36 um 1.07 (ln(2.29 / 0.5) + 0.19 0.5^2) / 2
    "inductance": 151.92e-12,
    # 11 mohm/sq over 238.59 / 8 squares
    "dc_resistance": 0.3281,
    # 2 pi 60 GHz 151.92 pH / 15
    "resistance": 3.818,
    # one crossing of 8 by 8 um over 2.8 um of oxide at er = 4.1
    "winding_capacitance": 0.8297e-15,
    # half of 238.59 by 8 um over 11.23 um of oxide at er = 4.1, and of two 238.59 um edges
    # at 31.175 aF/um
    "oxide_capacitance": 3.085e-15 + 7.438e-15,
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
    for name, value in TYPED.items():
        assert spiral[name] == pytest.approx(value, rel=0.005, abs=0), name
    assert spiral["quality"] == pytest.approx(15, abs=0)


def test_series_branch_of_the_model_rises_as_the_square_root():
    spiral = inductor.figures(**GEOMETRY)
    frequency = np.array([1e3, 7.5e9, 30e9, 60e9, 120e9, 200e9])
    impedance = inductor.impedance(spiral, frequency)
    assert impedance.real[0] == pytest.approx(spiral["dc_resistance"], rel=1e-9, abs=0)
    assert impedance[3].imag / (2 * np.pi * 60e9) == pytest.approx(spiral["inductance"], rel=1e-9, abs=0)
    assert impedance[3].real == pytest.approx(spiral["resistance"], rel=1e-9, abs=0)
    rise = (impedance.real[1:] - impedance.real[0]) / (impedance.real[3] - impedance.real[0])
    assert rise == pytest.approx(np.sqrt(frequency[1:] / 60e9), rel=0.02, abs=0)


def test_metal_too_lossy_for_the_quality_fails(monkeypatch):
    monkeypatch.setattr(inductor, "SHEET_RESISTANCE", 0.2)
    with pytest.raises(ValueError):
        inductor.figures(**GEOMETRY)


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


def run(tmp_path, instance):
    # two copies, one driven at p and one at n, each with its other pins held at 0 V
    deck = f"""inductor two-port
.include {SUBCIRCUIT}
xport1 p1 n1 s1 inductor {instance}
vp1 p1 0 dc 0 ac 1
vn1 n1 0 dc 0
vs1 s1 0 dc 0
xport2 p2 n2 s2 inductor {instance}
vp2 p2 0 dc 0
vn2 n2 0 dc 0 ac 1
vs2 s2 0 dc 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 1e3 1e3
let y11 = -i(vp1)
let y21 = -i(vn1)
let y22 = -i(vn2)
let y12 = -i(vp2)
wrdata low.txt y11 y21 y22 y12
ac lin 4 30e9 120e9
let y11 = -i(vp1)
let y21 = -i(vn1)
let y22 = -i(vn2)
let y12 = -i(vp2)
wrdata band.txt y11 y21 y22 y12
ac lin 1 20e12 20e12
let y11 = -i(vp1)
let y21 = -i(vn1)
let y22 = -i(vn2)
let y12 = -i(vp2)
wrdata high.txt y11 y21 y22 y12
.endc
.end
"""
    (tmp_path / "two_port.sp").write_text(deck)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    result = subprocess.run(["ngspice", "-b", "two_port.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return result


def test_subcircuit_in_ngspice(tmp_path):
    result = run(tmp_path, INSTANCE)
    assert result.returncode == 0, result.stdout + result.stderr
    names = ("frequency", "y11", "y21", "y22", "y12")
    low, band, high = (read(tmp_path / name, names) for name in ("low.txt", "band.txt", "high.txt"))
    assert band["frequency"] == pytest.approx([30e9, 60e9, 90e9, 120e9], abs=0)

    # the winding alone at 1 kHz
    dc = (1 / -low["y21"]).real[0]
    assert dc == pytest.approx(TYPED["dc_resistance"], rel=0.005, abs=0)

    # oxide halves from the pins' own admittance, at 60 GHz
    omega = 2 * np.pi * band["frequency"]
    assert (band["y11"] + band["y21"]).imag[1] / omega[1] == pytest.approx(TYPED["oxide_capacitance"], rel=0.005, abs=0)
    assert (band["y22"] + band["y12"]).imag[1] / omega[1] == pytest.approx(TYPED["oxide_capacitance"], rel=0.005, abs=0)

    # at 20 THz the series branch is nearly open and the winding capacitance is left
    winding = -high["y21"].imag[0] / (2 * np.pi * high["frequency"][0])
    assert winding == pytest.approx(TYPED["winding_capacitance"], rel=0.005, abs=0)

    # series branch with the winding capacitance taken out
    series = 1 / (-band["y21"] - 1j * omega * winding)
    inductance = series.imag / omega
    assert inductance[1] == pytest.approx(TYPED["inductance"], rel=0.005, abs=0)
    assert series.real[1] == pytest.approx(TYPED["resistance"], rel=0.005, abs=0)
    assert omega[1] * inductance[1] / series.real[1] == pytest.approx(15, rel=0.005, abs=0)
    assert series == pytest.approx(inductor.impedance(inductor.figures(**GEOMETRY), band["frequency"]), rel=0.002, abs=0)

    rise = (series.real - dc) / (series.real[1] - dc)
    assert rise == pytest.approx(np.sqrt(band["frequency"] / 60e9), rel=0.02, abs=0)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception):
        run(tmp_path, INSTANCE)


@pytest.mark.parametrize("instance", ["outer=54u spacing=2u turns=2", "outer=54u width=8u spacing=2u", "l=150p cpar=4f"])
def test_instance_without_its_geometry_fails(tmp_path, instance):
    result = run(tmp_path, instance)
    assert result.returncode != 0
    assert not (tmp_path / "band.txt").exists()
