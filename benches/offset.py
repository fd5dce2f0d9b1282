#!/usr/bin/env python3
import os
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from altshift.offset import (Ngspice, OffsetBench, MeasurementError, deck, format_figures,
                             missing_cells)


def main():
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    supply = float(os.environ["SIGNOFF_VDD"])
    common = float(os.environ["SIGNOFF_VCM"])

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
    try:
        main()
    except (MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
