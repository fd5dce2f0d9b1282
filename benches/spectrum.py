#!/usr/bin/env python3
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from altshift.model import CYCLES, POINTS, enob, power_dbfs, sfdr_db
from altshift.records import RECORDS, commit, corner_record, model_command, spread, write_record
from altshift.spice import print_figures, run_bench


def main():
    corner, _, draws, index = corner_record(ROOT, sys.argv, "spectrum.py")
    ranked = draws[index]
    power = power_dbfs(ranked.codes)
    sfdr = sfdr_db(ranked.codes, CYCLES)
    sndr_draws = [draw.sndr for draw in draws]

    write_record(ROOT / RECORDS / f"spectrum_{corner}.json", {
        "corner": corner,
        "run": f"python3 benches/spectrum.py {corner}",
        "model_run": model_command(corner),
        "commit": commit(ROOT),
        "draw": index,
        "points": POINTS,
        "cycles": CYCLES,
        "power_dbfs": [float(v) for v in power],
        "sndr_db": ranked.sndr,
        "sfdr_db": sfdr,
        "enob": enob(ranked.sndr),
        "sndr_draws_db": sndr_draws,
    })

    median = spread(sndr_draws)[0]
    print(f"spectrum {corner}: model with the parameters of {model_command(corner)}; draw {index} is the"
          f" 5th-percentile draw by SNDR, with kT/C and comparator noise on every decision")
    print_figures({
        "draw": index,
        "sndr_db": ranked.sndr,
        "sfdr_db": sfdr,
        "enob": enob(ranked.sndr),
        "signal_dbfs": float(power[CYCLES]),
        "sndr_draws_median_db": median,
        "sndr_draws_min_db": min(sndr_draws),
        "sndr_draws_max_db": max(sndr_draws),
    })


if __name__ == "__main__":
    run_bench("spectrum", main)
