#!/usr/bin/env python3
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from altshift.model import CODES, dnl, inl, ramp_levels, worst_magnitude
from altshift.records import RECORDS, commit, corner_record, model_command, spread, write_record
from altshift.spice import print_figures, run_bench


def main():
    corner, parameters, draws, index = corner_record(ROOT, sys.argv, "linearity.py")

    # noise-free transitions of every draw, each after its own noisy trim
    levels, dnl_max, inl_max = [], [], []
    for draw in draws:
        found = ramp_levels(parameters.converter(draw.array, draw.comparator), draw.trim)
        levels.append(found)
        dnl_max.append(worst_magnitude(dnl(found)))
        inl_max.append(worst_magnitude(inl(found)))
    ranked = levels[index]
    ranked_dnl = dnl(ranked)
    ranked_inl = inl(ranked)

    run = f"python3 benches/linearity.py {corner}"
    write_record(ROOT / RECORDS / f"linearity_{corner}.json", {
        "corner": corner,
        "run": run,
        "model_run": model_command(corner),
        "commit": commit(ROOT),
        "draw": index,
        "codes": list(range(1, CODES - 1)),
        "dnl": [float(v) for v in ranked_dnl],
        "inl": [float(v) for v in ranked_inl],
        "dnl_max_lsb": dnl_max[index],
        "inl_max_lsb": inl_max[index],
        "dnl_max_draws": dnl_max,
        "inl_max_draws": inl_max,
        "levels_v": [float(v) for v in ranked],
    })

    dnl_spread = spread(dnl_max)
    inl_spread = spread(inl_max)
    print(f"linearity {corner}: model with the parameters of {model_command(corner)}; draw {index} is"
          f" the 5th-percentile draw by SNDR; end-point LSB, noise-free transitions")
    print_figures({
        "draw": index,
        "sndr_db": draws[index].sndr,
        "trim": draws[index].trim,
        "dnl_max_lsb": dnl_max[index],
        "inl_max_lsb": inl_max[index],
        "dnl_worst_code": int(np.argmax(np.abs(ranked_dnl))) + 1,
        "inl_worst_code": int(np.argmax(np.abs(ranked_inl))) + 1,
        "dnl_draws_median_lsb": dnl_spread[0],
        "dnl_draws_p95_lsb": dnl_spread[1],
        "dnl_draws_worst_lsb": dnl_spread[2],
        "inl_draws_median_lsb": inl_spread[0],
        "inl_draws_p95_lsb": inl_spread[1],
        "inl_draws_worst_lsb": inl_spread[2],
    })


if __name__ == "__main__":
    run_bench("linearity", main)
