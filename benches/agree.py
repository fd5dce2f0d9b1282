#!/usr/bin/env python3
import pathlib
import resource
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from altshift.agree import (CENTRES, DONE_NODE, REFERENCE_CHARGE, conversion_circuit, crossings, either_side,
                            frame_charge, frame_window, input_levels, read_codes, read_trim, run_conversion,
                            worst_difference)
from altshift.model import Converter
from altshift.offset import MeasurementError
from altshift.spice import block_parameters, corner_from_environment, print_figures, run_bench

# the row's figure is the frame of input 509, and the code centres either side of VREF/2
# are printed beside it
RATIO_CENTRE = 509
MID_CENTRES = (509, 511, 512, 515)


def main():
    corner = corner_from_environment()
    workdir, header, netlist = corner.workdir, corner.header, corner.netlist
    supply, celsius, vref, common = corner.supply, corner.celsius, corner.vref, corner.common
    start = time.process_time()

    parameters = block_parameters(workdir, header, netlist, supply, common)

    # whole converter on transistors
    circuit = conversion_circuit(ROOT)
    levels = input_levels(circuit)
    mid_frames = [CENTRES.index(centre) for centre in MID_CENTRES]
    below, above = either_side(levels, vref / 2)
    if (CENTRES[below], CENTRES[above]) != (511, 512):
        raise MeasurementError(f"inputs {CENTRES[below]} and {CENTRES[above]} lie either side of VREF/2,"
                               " not 511 and 512")
    columns = run_conversion(ROOT, corner, "conv", "altshift whole converter for the model comparison", circuit)
    transistor_codes = read_codes(columns, supply)
    transistor_trim = read_trim(columns, supply)
    rises = crossings(columns["time"], columns[DONE_NODE], supply / 2, rising=True)
    windows = {k: frame_window(rises, k) for k in mid_frames}
    transistor_charges = {k: frame_charge(columns["time"], columns[REFERENCE_CHARGE], *windows[k])
                          for k in mid_frames}
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    # model on the nominal array, noise off
    converter = Converter(parameters.array, parameters.comparator, vref, common, celsius)
    model_trim = converter.calibrate()
    model_codes, model_charges = converter.convert(np.array(levels), model_trim)
    _, conventional_charges = converter.convert_conventional(np.array(levels))
    difference, worst = worst_difference(model_codes, transistor_codes)

    print("model figures (code_model_*, trim_model, vref_charge_model_*, vref_charge_conventional_*)"
          " come from the Python model with parameters from block simulations of the corner's netlists;"
          " transistor figures (code_transistor_*, trim_transistor, vref_charge_transistor_*) come from"
          " one transient of the whole converter on the corner's netlists")
    for k in mid_frames:
        print(f"frame of input {CENTRES[k]} ({levels[k]:.6f} V):"
              f" {windows[k][0] * 1e9:.2f} to {windows[k][1] * 1e9:.2f} ns")
    print(f"vref_charge_ratio is taken on input {RATIO_CENTRE}; inputs {CENTRES[below]} and {CENTRES[above]}"
          f" lie either side of VREF/2; worst code difference at input {CENTRES[worst]}")
    figures = {}
    for centre, model_code, transistor_code in zip(CENTRES, model_codes, transistor_codes):
        figures[f"code_model_{centre}"] = int(model_code)
        figures[f"code_transistor_{centre}"] = transistor_code
    figures.update({
        "code_diff_lsb": difference,
        "trim_model": model_trim,
        "trim_transistor": transistor_trim,
    })
    ratios = {k: transistor_charges[k] / float(conventional_charges[k]) for k in mid_frames}
    for k in mid_frames:
        figures[f"vref_charge_transistor_{CENTRES[k]}_fc"] = transistor_charges[k] * 1e15
        figures[f"vref_charge_model_{CENTRES[k]}_fc"] = float(model_charges[k]) * 1e15
        figures[f"vref_charge_conventional_{CENTRES[k]}_fc"] = float(conventional_charges[k]) * 1e15
        figures[f"vref_charge_ratio_{CENTRES[k]}"] = ratios[k]
    figures.update({
        "vref_charge_ratio": ratios[CENTRES.index(RATIO_CENTRE)],
        "ngspice_cpu_s": children.ru_utime + children.ru_stime,
        "python_cpu_s": time.process_time() - start,
    })
    print_figures(figures)


if __name__ == "__main__":
    run_bench("agree", main)
