import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from altshift.model import Network, source_charges
from altshift.offset import check_errors, parse_value

VREF = 1.2
VCM = 0.9
VDD = 1.8
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# kit figures at tt: carea = ca (w + dw) (l + dw), ca = 2 fF/um2, dw = 0.15 um, for a 3 x 3 um unit
UNIT = 2e-15 * 3.15 * 3.15


# conventional 2-bit array

def conventional_energy(upper, beta):
    c = 1e-12
    network = Network([
        ("top", "b2", 2 * c), ("top", "b1", c), ("top", "bd", c),
        ("b2", "vss", 2 * beta * c), ("b1", "vss", beta * c), ("bd", "vss", beta * c),
    ])
    vin = 0.8 if upper else 0.3
    low = ("vss", 0.0)
    high = ("vref", VREF)
    steps = [
        ({"top": ("vcm", 0.0), "b2": ("vin", vin), "b1": ("vin", vin), "bd": ("vin", vin)}, []),
        ({"b2": low, "b1": low, "bd": low}, []),
        ({"b2": high, "b1": low, "bd": low}, []),
        ({"b2": high if upper else low, "b1": high, "bd": low}, []),
    ]
    charge = source_charges(network, steps).get("vref", 0.0)
    return charge * VREF / (c * VREF ** 2)


def test_conventional_upper_half_draws_five_quarters():
    assert conventional_energy(True, 0.0) == pytest.approx(5 / 4, rel=1e-9)


def test_conventional_lower_half_draws_nine_quarters():
    assert conventional_energy(False, 0.0) == pytest.approx(9 / 4, rel=1e-9)


def test_conventional_beta_charges_each_plate_taken_to_vref():
    # upper half: 2C once and C once go to vref, lower half: 2C once and C once
    assert conventional_energy(True, 0.1) - conventional_energy(True, 0.0) == pytest.approx(0.3, rel=1e-9)
    assert conventional_energy(False, 0.1) - conventional_energy(False, 0.0) == pytest.approx(0.3, rel=1e-9)


# bit-shift 2-bit array against ngspice

PHASE = 50e-9
GAP = 1e-9
BOTTOM_PARASITIC = (0.0, 0.1)
TOP_PARASITIC = 10e-15
TOPL_PARASITIC = 5e-15


def bit_shift_network(beta):
    return Network([
        ("top", "b_s1", UNIT), ("top", "b_sx", UNIT), ("topl", "b_b2", 2 * UNIT),
        ("b_s1", "vss", beta * UNIT), ("b_sx", "vss", beta * UNIT), ("b_b2", "vss", 2 * beta * UNIT),
        ("top", "vss", TOP_PARASITIC), ("topl", "vss", TOPL_PARASITIC),
    ])


def settle(network, steps):
    volts = network.initial()
    for drive, joins in steps:
        volts, _ = network.step(volts, {n: level for n, (_, level) in drive.items()}, joins)
    return volts


def bit_shift_model(vin, beta):
    """Track, sampling instant, shift open, bit 1 on the small side, shift with bit 0 on the joined array."""
    network = bit_shift_network(beta)
    sampled = {b: ("vin", vin) for b in ("b_s1", "b_sx", "b_b2")}
    joined = [("top", "topl")]
    steps = [
        ({**sampled, "top": ("vcm", VCM)}, joined),
        (sampled, joined),
        (sampled, []),
    ]
    small = {"b_s1": ("vref", VREF), "b_sx": ("vss", 0.0)}
    bit1 = settle(network, steps + [(small, [])])["top"] < VCM
    shifted = {**small, "b_b2": ("vref", VREF) if bit1 else ("vss", 0.0)}
    steps += [(small, []), (shifted, joined)]
    bit0 = settle(network, steps)["top"] < VCM
    charge = source_charges(network, steps)["vref"]
    return 2 * bit1 + bit0, bit1, charge


def fixture_deck(cases):
    # The switches of this fixture are ngspice voltage-controlled switches, because the
    # fixture is not the IP: it checks the charge bookkeeping of the model alone.
    lines = [
        "* bit-shift 2-bit array, vref charge",
        f".lib {KIT} tt",
        ".model swm sw vt=0.9 vh=0.1 ron=5k roff=1e12",
        "* the charge is integrated from the source current, which the default tolerances leave 0.5 % off",
        ".options reltol=1e-6 abstol=1e-16 chgtol=1e-19 method=gear",
        f"vvcm vcm 0 {VCM}",
        "vtrack ctrack 0 " + wave(0, 1, 2),
        "vrst crst 0 " + wave(0),
        "vshift cshift 0 " + wave(0, 1, 4, 5),
        "vsmall csmall 0 " + wave(3, 4, 5),
        "vjoin cjoin 0 " + wave(4, 5),
    ]
    names = []
    for k, (vin, beta, bit1) in enumerate(cases):
        n = f"_{k}"
        lines += [
            f"vref{n} vref{n} 0 {VREF}",
            f"vin{n} vin{n} 0 {vin:.9g}",
            f"xs1{n} top{n} bs1{n} sky130_fd_pr__cap_mim_m3_1 w=3 l=3",
            f"xsx{n} top{n} bsx{n} sky130_fd_pr__cap_mim_m3_1 w=3 l=3",
            f"xb2a{n} topl{n} bb2{n} sky130_fd_pr__cap_mim_m3_1 w=3 l=3",
            f"xb2b{n} topl{n} bb2{n} sky130_fd_pr__cap_mim_m3_1 w=3 l=3",
            f"cps1{n} bs1{n} 0 {beta * UNIT:.6g}",
            f"cpsx{n} bsx{n} 0 {beta * UNIT:.6g}",
            f"cpb2{n} bb2{n} 0 {2 * beta * UNIT:.6g}",
            f"cptop{n} top{n} 0 {TOP_PARASITIC:.6g}",
            f"cptopl{n} topl{n} 0 {TOPL_PARASITIC:.6g}",
            f"srst{n} top{n} vcm crst 0 swm",
            f"sshift{n} top{n} topl{n} cshift 0 swm",
            f"ss1in{n} bs1{n} vin{n} ctrack 0 swm",
            f"ssxin{n} bsx{n} vin{n} ctrack 0 swm",
            f"sb2in{n} bb2{n} vin{n} ctrack 0 swm",
            f"ss1ref{n} bs1{n} vref{n} csmall 0 swm",
            f"ssxlow{n} bsx{n} 0 csmall 0 swm",
            f"sb2{n} bb2{n} {'vref' + n if bit1 else '0'} cjoin 0 swm",
        ]
        names.append(f"q{k}")
    lines += [".control", "set num_threads=1", f"tran 0.02n {6 * PHASE:g}"]
    for k, name in enumerate(names):
        lines.append(f"meas tran {name} integ i(vref_{k}) from=0 to={6 * PHASE:g}")
    lines += ["print " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def wave(*phases):
    points = ["0 0"] if 0 not in phases else [f"0 {VDD}"]
    level = VDD if 0 in phases else 0.0
    for phase in range(1, 6):
        new = VDD if phase in phases else 0.0
        if new != level:
            # on-going switches open at the phase edge, new ones close a gap later
            edge = phase * PHASE + (GAP if new else 0.0)
            points += [f"{edge:.6g} {level:g}", f"{edge + 0.2e-9:.6g} {new:g}"]
            level = new
    return "pwl(" + " ".join(points) + ")"


def test_bit_shift_charge_against_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert KIT.exists(), f"no kit library at {KIT}"
    cases, expected = [], []
    for beta in BOTTOM_PARASITIC:
        for code in range(4):
            vin = (code + 0.5) * VREF / 4
            found, bit1, charge = bit_shift_model(vin, beta)
            assert found == code
            cases.append((vin, beta, bit1))
            expected.append(charge)
    deck, names = fixture_deck(cases)
    (tmp_path / "fixture.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "fixture.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    lines = (run.stdout + run.stderr).splitlines()
    check_errors(lines)
    assert run.returncode == 0
    measured = [-parse_value(lines, name) for name in names]
    for model, spice in zip(expected, measured):
        assert model == pytest.approx(spice, rel=1e-2)
    for code in range(4):
        model_beta = expected[4 + code] - expected[code]
        spice_beta = measured[4 + code] - measured[code]
        assert model_beta > 0
        assert model_beta == pytest.approx(spice_beta, rel=3e-2)
