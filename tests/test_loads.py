import re
import shutil
import subprocess
from pathlib import Path

import pytest

from altshift import offset
from altshift.loads import with_loads, with_schematic_loads

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"

CELL = ".subckt cell a b vss\nr1 a b 1k\n.ends\n"
LOADS = "* loads\n.subckt cell_loads a b\n+ vss\nc1 a b 1f\nc2 a vss 2f\n.ends\n"


def body(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    return match.group(0)


def test_loads_are_placed_inside_their_cell(tmp_path):
    (tmp_path / "cell.loads.spice").write_text(LOADS)
    text = with_loads("* top\n" + CELL, "cell", tmp_path)
    assert "xcell_loads a b vss cell_loads" in body(text, "cell")
    assert body(text, "cell_loads").count("\nc") == 2


def test_a_cell_without_loads_is_unchanged(tmp_path):
    assert with_loads(CELL, "cell", tmp_path) == CELL


def test_loads_need_their_cell_and_their_subcircuit(tmp_path):
    (tmp_path / "cell.loads.spice").write_text(LOADS)
    with pytest.raises(ValueError):
        with_loads(".subckt other a\n.ends\n", "cell", tmp_path)
    (tmp_path / "cell.loads.spice").write_text(".subckt wrong a\n.ends\n")
    with pytest.raises(ValueError):
        with_loads(CELL, "cell", tmp_path)


def test_appended_schematics_carry_their_loads(tmp_path):
    (tmp_path / "cell.spice").write_text(CELL)
    (tmp_path / "cell.loads.spice").write_text(LOADS)
    text = offset.with_schematics("* drawn\n", ["cell"], tmp_path)
    assert "xcell_loads" in body(text, "cell")


def test_a_schematic_held_by_a_netlist_gets_its_loads(tmp_path):
    (tmp_path / "cell.spice").write_text("* cell\n.subckt cell a b vss\n\n* the resistor\nr1 a b 1k\n.ends\n")
    (tmp_path / "cell.loads.spice").write_text(LOADS)
    # as signoff copies a schematic: comments and blank lines dropped, the name after .ends
    copied = "* The cells of bench x\n* cell\n.subckt cell a b vss\nr1 a b 1k\n.ends cell\n"
    assert "xcell_loads" in body(with_schematic_loads(copied, tmp_path), "cell")
    extracted = "* cell, extracted by Magic\n.subckt cell a b vss\nR0 a b 1k\nC0 a vss 1f\n.ends cell\n"
    assert with_schematic_loads(extracted, tmp_path) == extracted
    assert with_schematic_loads("* none\n", tmp_path) == "* none\n"


def test_comparator_loads_name_only_the_comparator_nets():
    schematic = (CELLS / "altshift_comparator.spice").read_text()
    comparator = body(schematic, "altshift_comparator")
    nets = {word for line in comparator.splitlines()[1:] if line.startswith("x")
            for word in line.split()[1:] if "=" not in word}
    nets |= set(comparator.splitlines()[0].split()[2:])
    text = with_loads(schematic, "altshift_comparator", CELLS)
    instance = [line for line in body(text, "altshift_comparator").splitlines()
                if line.startswith("xaltshift_comparator_loads")]
    assert len(instance) == 1
    ports = instance[0].split()[1:-1]
    assert ports and set(ports) <= nets
    assert "xaltshift_comparator_loads" not in schematic


def test_comparator_with_loads_parses_in_ngspice(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    text = with_loads((CELLS / "altshift_comparator.spice").read_text(), "altshift_comparator", CELLS)
    netlist = tmp_path / "comparator.spice"
    netlist.write_text(text)
    deck = tmp_path / "deck.sp"
    # kit devices are stood in for by resistors, which is enough to read the hierarchy
    deck.write_text("\n".join([
        "* loads parse",
        ".subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0",
        "r1 d s 1meg", ".ends",
        ".subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0",
        "r1 d s 1meg", ".ends",
        f".include {netlist}",
        "x1 inp inn clk en t0 t1 t2 t3 t4 dout vdd 0 altshift_comparator",
        "v1 vdd 0 1", "r0 inp 0 1k", "r1 inn 0 1k", "r2 clk 0 1k", "r3 en 0 1k",
        ".control", "op", "listing e", "quit", ".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    listing = result.stdout.lower()
    assert result.returncode == 0, result.stdout[-2000:]
    assert "c.x1.xaltshift_comparator_loads.c_int_p_vss" in listing
