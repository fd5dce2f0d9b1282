#!/usr/bin/env python3
import pathlib
import resource
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from altshift.model import (CODES, Comparator, Converter, ModelParameters, dnl, kt_c_noise, mismatch_record,
                            ramp_levels, worst_magnitude)
from altshift.offset import MeasurementError
from altshift.spice import block_parameters, corner_from_environment, print_figures, run_bench

MID_SCALE_CODE = 512
PARAMETERS_FILE = "model_parameters.json"


def main():
    corner = corner_from_environment()
    workdir, header, netlist = corner.workdir, corner.header, corner.netlist
    supply, celsius, vref, common = corner.supply, corner.celsius, corner.vref, corner.common
    start = time.process_time()

    parameters = block_parameters(workdir, header, netlist, supply, common)
    array = parameters.array
    comparator = parameters.comparator
    trip = parameters.trips
    sigma_unit = parameters.sigma_unit
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    simulation_cpu = children.ru_utime + children.ru_stime

    # parameters kept for the long records, which rebuild the model without ngspice
    model = ModelParameters(array, comparator, sigma_unit, parameters.sigma_bridge, parameters.sigma_offset,
                            vref, common, celsius)
    (workdir / PARAMETERS_FILE).write_text(model.dumps() + "\n")

    # capacitor and offset draws
    draws, index = mismatch_record(model)
    sndr = [draw.sndr for draw in draws]

    # DNL of the draw at that rank, noise free
    ranked = draws[index]
    levels = ramp_levels(model.converter(ranked.array, ranked.comparator), ranked.trim)
    dnl_max = worst_magnitude(dnl(levels))

    pre_trim = np.array([draw.pre_trim() for draw in draws])
    residual = np.array([draw.residual() for draw in draws])

    # vref charge of a mid-scale conversion, ideal comparator
    nominal = Converter(array.equal_units(), Comparator(0.0, (0.0,) * 5), vref, common, celsius)
    mid = np.array([(MID_SCALE_CODE + 0.5) * vref / CODES])
    code_shift, charge_shift = nominal.convert(mid, 16)
    code_conventional, charge_conventional = nominal.convert_conventional(mid)
    if code_shift[0] != MID_SCALE_CODE or code_conventional[0] != MID_SCALE_CODE:
        raise MeasurementError("the nominal model misconverts mid-scale")

    figures = {
        "unit_ff": array.unit_mean() * 1e15,
        "unit_sigma_pct": sigma_unit * 100,
        "bridge_ff": array.bridge * 1e15,
        "beta": array.beta(),
        "top_parasitic_ff": array.top_parasitic * 1e15,
        "topl_parasitic_ff": array.topl_parasitic * 1e15,
        "lnode_parasitic_ff": array.lnode_parasitic * 1e15,
        "sampled_top_ff": array.top_load() * 1e15,
        "weight_error_pct": parameters.weight_error * 100,
        "ktc_noise_uv": kt_c_noise(array.top_load(), celsius) * 1e6,
        "comparator_noise_uv": comparator.noise * 1e6,
        "integration_ps": parameters.integration * 1e12,
        "trim_step_mv": comparator.step() * 1e3,
        "pre_offset_mv": trip[16] * 1e3,
        "small_offset_mv": parameters.small_trip * 1e3,
        "centre_mv": comparator.centre * 1e3,
        "trip0_mv": trip[0] * 1e3,
        "trip31_mv": trip[31] * 1e3,
        "trim_saturation_per_v": comparator.saturation,
        "offset_sigma_mv": parameters.sigma_offset * 1e3,
        "pre_trim_offset_mean_mv": float(np.mean(pre_trim)) * 1e3,
        "pre_trim_offset_sigma_mv": float(np.std(pre_trim)) * 1e3,
        "pre_trim_offset_max_mv": float(np.max(np.abs(pre_trim))) * 1e3,
        "sndr_p5_db": sndr[index],
        "sndr_median_db": float(np.median(sndr)),
        "dnl_max_lsb": dnl_max,
        "residual_offset_mean_mv": float(np.mean(residual)) * 1e3,
        "residual_offset_sigma_mv": float(np.std(residual)) * 1e3,
        "residual_offset_max_mv": float(np.max(np.abs(residual))) * 1e3,
        "vref_charge_mid_fc": float(charge_shift[0]) * 1e15,
        "vref_charge_conventional_fc": float(charge_conventional[0]) * 1e15,
        "vref_charge_ratio_model": float(charge_shift[0] / charge_conventional[0]),
        "transients": parameters.transients,
        "ngspice_cpu_s": simulation_cpu,
        "python_cpu_s": time.process_time() - start,
    }
    print("figures from the model, parameters from block simulations of the corner's netlists;"
          " comparator_noise_uv is an estimate from .noise over integration_ps; offset_sigma_mv is the"
          " input pair's threshold mismatch from the kit's Pelgrom parameters, drawn in every draw")
    print_figures(figures)


if __name__ == "__main__":
    run_bench("model", main)
