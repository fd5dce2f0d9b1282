#!/usr/bin/env python3
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from altshift.loads import with_loads
from altshift.offset import (TRIM_RESET, MeasurementError, Ngspice, OffsetBench, OutsideRange, check_errors,
                             deck, format_figures, missing_cells, with_schematics)
from altshift.spice import corner_from_environment, run_bench
from altshift.trim import compare, run_trim, trim_deck

CELL = "altshift_comparator"
OTHERS = ("altshift_cdac", "altshift_bootstrap", "altshift_centre")

# top is held through 1 kohm, as in the trim bench, or left floating after its reset to vcm
HOLD = "rhold top vcm_source 1k"
HELD_OHMS = 1e3
FLOATING_OHMS = 1e15

# searches: (low, high) in mV about a prediction and steps, then the whole range and its steps
# where the trip lies outside. a joined search ends within 0.0625 mV, a small-side one within
# 0.125 mV (0.1875 mV over the whole range).
HELD_JOINED = ((-1, 1), 5)
HELD_SMALL = ((-2, 2), 6)
FLOAT_JOINED = ((-3, 1), 6)
FLOAT_SMALL = ((-24, 8), 8)
WIDE_JOINED = ((-32, 32), 10)
WIDE_SMALL = ((-48, 48), 9)


def schematic_netlist(folder):
    text = with_loads((ROOT / f"cells/{CELL}.spice").read_text(), CELL, ROOT / "cells")
    path = folder / f"{CELL}.spice"
    path.write_text(text)
    return path


def trip_about(bench, guess, search, wide, joined):
    """Code-16 trip bisected about a guess, or over the whole range where the guess misses."""
    (low, high), steps = search
    try:
        return bench.trip(TRIM_RESET, guess + low * 1e-3, guess + high * 1e-3, steps, joined=joined)
    except OutsideRange:
        (low, high), steps = wide
        return bench.trip(TRIM_RESET, low * 1e-3, high * 1e-3, steps, joined=joined)


def floating_shifts(header, netlist, folder, supply, common, held_guess):
    """Code-16 trips on the array's top plate, floating less held, joined and small side.

    held_guess is the trim bench's trip at code 16, which the held search starts from.
    """
    text = with_schematics(netlist.read_text(), OTHERS, ROOT / "cells")
    missing = missing_cells(text)
    if missing:
        raise MeasurementError("the floating case's netlist lacks " + ", ".join(missing))
    cells = folder / "cells_with_schematics.spice"
    cells.write_text(text)
    lines = deck(header, cells).splitlines()
    if lines[-1] != ".end":
        raise MeasurementError("the offset deck does not end with .end")
    deck_path = folder / "floating.sp"
    deck_path.write_text("\n".join(lines[:-1] + [HOLD, ".end"]) + "\n")

    spice = Ngspice(deck_path, folder, folder / "ngspice.log")
    try:
        bench = OffsetBench(spice, supply, common)
        trips = {}
        check_errors(spice.command(f"alter rhold = {HELD_OHMS:g}"))
        trips["held", "joined"] = trip_about(bench, held_guess, HELD_JOINED, WIDE_JOINED, True)
        trips["held", "small"] = trip_about(bench, trips["held", "joined"], HELD_SMALL, WIDE_SMALL, False)
        check_errors(spice.command(f"alter rhold = {FLOATING_OHMS:g}"))
        trips["float", "joined"] = trip_about(bench, trips["held", "joined"], FLOAT_JOINED, WIDE_JOINED, True)
        trips["float", "small"] = trip_about(bench, trips["held", "small"], FLOAT_SMALL, WIDE_SMALL, False)
    finally:
        spice.close()

    figures = {}
    for side in ("joined", "small"):
        figures[f"held_{side}_mv"] = trips["held", side] * 1e3
        figures[f"float_{side}_mv"] = trips["float", side] * 1e3
        figures[f"float_{side}_shift_mv"] = (trips["float", side] - trips["held", side]) * 1e3
    return figures, bench.runs


def main():
    corner = corner_from_environment()
    template = (ROOT / "benches/trim.sp").read_text()

    folders = {name: corner.workdir / name for name in ("drawn", "schematic")}
    for folder in folders.values():
        folder.mkdir(exist_ok=True)
    netlists = {"drawn": corner.netlist, "schematic": schematic_netlist(folders["schematic"])}

    measured = {}
    floating = {}
    for name, netlist in netlists.items():
        folder = folders[name]
        deck_path = folder / "trim.sp"
        deck_path.write_text(trim_deck(template, corner.header, netlist))
        measured[name] = run_trim(deck_path, folder)

        floating_folder = folder / "floating"
        floating_folder.mkdir(exist_ok=True)
        floating[name], runs = floating_shifts(corner.header, netlist, floating_folder, corner.supply,
                                               corner.common, measured[name]["trip16_mv"] * 1e-3)
        print(f"{name}: floating case in {runs} transients")

    figures = compare(measured["drawn"], measured["schematic"])
    for name, value in floating["drawn"].items():
        figures[name] = value
    for name, value in floating["schematic"].items():
        figures[name.replace("_mv", "_schematic_mv")] = value
    print(format_figures(figures))


if __name__ == "__main__":
    run_bench("trim_match", main)
