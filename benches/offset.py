#!/usr/bin/env python3
import argparse
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from altshift.offset import (Ngspice, OffsetBench, MeasurementError, deck, format_figures,
                             missing_cells, with_schematics)
from altshift.spice import corner_from_environment, run_bench


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", nargs="+", default=[], metavar="CELL",
                        help="cells taken from cells/CELL.spice, where the configuration lists one drawn cell")
    options = parser.parse_args()

    corner = corner_from_environment()
    workdir, header, netlist = corner.workdir, corner.header, corner.netlist
    supply, common = corner.supply, corner.common

    if options.schematic:
        text = with_schematics(netlist.read_text(), options.schematic, ROOT / "cells")
        netlist = workdir / "cells_with_schematics.spice"
        netlist.write_text(text)

    missing = missing_cells(netlist.read_text())
    if missing:
        raise MeasurementError("the bench's netlist lacks " + ", ".join(missing))

    deck_path = workdir / "offset.sp"
    deck_path.write_text(deck(header, netlist))

    start = time.process_time()
    spice = Ngspice(deck_path, workdir, workdir / "ngspice.log")
    try:
        bench = OffsetBench(spice, supply, common)
        figures, history = bench.measure()
    finally:
        spice.close()

    for trial, votes, keep in history:
        print(f"trial {trial:2d}: votes {''.join(str(int(v)) for v in votes)}, "
              f"{'kept' if keep else 'cleared'}")
    print(f"transients {bench.runs}, python cpu {time.process_time() - start:.1f} s")
    print(format_figures(figures))


if __name__ == "__main__":
    run_bench("offset", main)
