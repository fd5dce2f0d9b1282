#!/usr/bin/env python3
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from altshift.offset import format_figures
from altshift.spice import corner_from_environment, run_bench
from altshift.trim import compare, run_trim, trim_deck


def main():
    corner = corner_from_environment()
    template = (ROOT / "benches/trim.sp").read_text()
    netlists = {"drawn": corner.netlist, "schematic": ROOT / "cells/altshift_comparator.spice"}

    measured = {}
    for name, netlist in netlists.items():
        folder = corner.workdir / name
        folder.mkdir(exist_ok=True)
        deck = folder / "trim.sp"
        deck.write_text(trim_deck(template, corner.header, netlist))
        measured[name] = run_trim(deck, folder)

    print(format_figures(compare(measured["drawn"], measured["schematic"])))


if __name__ == "__main__":
    run_bench("trim_match", main)
