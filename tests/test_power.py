import pathlib

import pytest

from altshift.offset import MeasurementError
from altshift.power import split_supplies

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ("altshift_bootstrap", "altshift_cdac", "altshift_comparator", "altshift_driver", "altshift_centre",
         "altshift_hold")


def netlist():
    return "\n".join((ROOT / f"cells/{cell}.spice").read_text() for cell in CELLS)


def test_every_block_gets_its_own_supply():
    core, blocks = split_supplies((ROOT / "cells/altshift_core.spice").read_text(), netlist())
    assert blocks == ["array", "bootstrap", "comparator", "drivers", "hold"]
    for block in blocks:
        assert f"vprobe_{block} vdd vdd_{block} 0" in core
    lines = [line.split() for line in core.splitlines() if line.startswith("x")]
    assert not any("vdd" in fields[1:-1] for fields in lines)
    assert sum(1 for fields in lines if "vdd_drivers" in fields) == 12


def test_instance_outside_the_blocks_is_refused():
    core = (".subckt altshift_core a vdd vss\nxother a vdd vss altshift_hold_like\n.ends\n"
            ".subckt altshift_hold_like a vdd vss\n.ends\n")
    with pytest.raises(MeasurementError):
        split_supplies(core, "")
