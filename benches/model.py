#!/usr/bin/env python3
import math
import os
import pathlib
import resource
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from altshift.model import (CODES, Comparator, Converter, dnl, kt_c_noise, rank_lowest, sine_input,
                            sndr_db, transition_levels, worst_magnitude)
from altshift.offset import MeasurementError, Ngspice
from altshift.spice import (TripBench, array_deck, array_from_runs, array_runs, integrated_noise,
                            missing_cells, noise_deck, noise_density, trip_deck, weight_error)

SEED = 1
DRAWS = 200
RANK = 10
POINTS = 4096
CYCLES = 1021
HEADROOM_LSB = 2
WEIGHT_TOLERANCE = 2e-3
MID_SCALE_CODE = 512


def run_deck(workdir, name, text, measure):
    path = workdir / f"{name}.sp"
    path.write_text(text)
    spice = Ngspice(path, workdir, workdir / f"{name}.log")
    try:
        return measure(spice)
    finally:
        spice.close()


def main():
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    supply = float(os.environ["SIGNOFF_VDD"])
    celsius = float(os.environ["SIGNOFF_TEMP"])
    vref = float(os.environ["SIGNOFF_VREF"])
    common = float(os.environ["SIGNOFF_VCM"])
    start = time.process_time()

    netlist_text = netlist.read_text()
    missing = missing_cells(netlist_text)
    if missing:
        raise MeasurementError("the bench's netlist lacks " + ", ".join(missing))

    # array weights and parasitics
    results, constants = run_deck(workdir, "array", array_deck(header, netlist),
                                  lambda spice: array_runs(spice, supply, common))
    array = array_from_runs(results)
    mismatch = weight_error(array, results)
    if mismatch > WEIGHT_TOLERANCE:
        raise MeasurementError(f"the model's array is {mismatch:.2%} off the netlist's steps")
    unit = array.unit_mean()
    unit_area = unit / constants["mim_area"]
    sigma_unit = constants["mim_mismatch"] / math.sqrt(unit_area)
    sigma_bridge = constants["mim_mismatch"] / math.sqrt(array.bridge / constants["mim_area"])

    # comparator trip points and integration time
    def trips(spice):
        bench = TripBench(spice, supply, common)
        measured = bench.measure()
        return measured, bench.integration_time(), bench.runs

    (comparator, trip, small), integration, transients = run_deck(
        workdir, "trip", trip_deck(header, netlist), trips)

    # comparator noise
    frequency, density = run_deck(workdir, "noise", noise_deck(header, netlist_text),
                                  lambda spice: noise_density(spice, workdir))
    comparator.noise = integrated_noise(frequency, density, integration)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    simulation_cpu = children.ru_utime + children.ru_stime

    # capacitor-mismatch draws
    lsb = vref / CODES
    vin = sine_input(vref, POINTS, CYCLES, vref / 2 - HEADROOM_LSB * lsb)
    rng = np.random.default_rng(SEED)
    sndr, trims, drawn = [], [], []
    for _ in range(DRAWS):
        sample = array.drawn(rng, sigma_unit, sigma_bridge)
        converter = Converter(sample, comparator, vref, common, celsius)
        trim = converter.calibrate(rng)
        codes, _ = converter.convert(vin, trim, rng)
        sndr.append(sndr_db(codes, CYCLES))
        trims.append(trim)
        drawn.append(sample)
    index = rank_lowest(sndr, RANK)

    # DNL of the draw at that rank, noise free
    converter = Converter(drawn[index], comparator, vref, common, celsius)
    levels = transition_levels(lambda v: converter.convert(v, trims[index])[0],
                               -8 * lsb, vref + 8 * lsb, lsb / 8)
    dnl_max = worst_magnitude(dnl(levels))

    residual = np.array([comparator.trip(code) for code in trims])

    # vref charge of a mid-scale conversion, ideal comparator
    nominal = Converter(array, Comparator(0.0, (0.0,) * 5), vref, common, celsius)
    mid = np.array([(MID_SCALE_CODE + 0.5) * lsb])
    code_shift, charge_shift = nominal.convert(mid, 16)
    code_conventional, charge_conventional = nominal.convert_conventional(mid)
    if code_shift[0] != MID_SCALE_CODE or code_conventional[0] != MID_SCALE_CODE:
        raise MeasurementError("the nominal model misconverts mid-scale")

    figures = {
        "unit_ff": unit * 1e15,
        "unit_sigma_pct": sigma_unit * 100,
        "bridge_ff": array.bridge * 1e15,
        "beta": array.beta(),
        "top_parasitic_ff": array.top_parasitic * 1e15,
        "topl_parasitic_ff": array.topl_parasitic * 1e15,
        "lnode_parasitic_ff": array.lnode_parasitic * 1e15,
        "sampled_top_ff": array.top_load() * 1e15,
        "weight_error_pct": mismatch * 100,
        "ktc_noise_uv": kt_c_noise(array.top_load(), celsius) * 1e6,
        "comparator_noise_uv": comparator.noise * 1e6,
        "integration_ps": integration * 1e12,
        "trim_step_mv": comparator.step() * 1e3,
        "pre_offset_mv": trip[16] * 1e3,
        "small_offset_mv": small * 1e3,
        "trip0_mv": trip[0] * 1e3,
        "trip31_mv": trip[31] * 1e3,
        "trim_saturation_per_v": comparator.saturation,
        "sndr_p5_db": sndr[index],
        "sndr_median_db": float(np.median(sndr)),
        "dnl_max_lsb": dnl_max,
        "residual_offset_mean_mv": float(np.mean(residual)) * 1e3,
        "residual_offset_sigma_mv": float(np.std(residual)) * 1e3,
        "residual_offset_max_mv": float(np.max(np.abs(residual))) * 1e3,
        "vref_charge_mid_fc": float(charge_shift[0]) * 1e15,
        "vref_charge_conventional_fc": float(charge_conventional[0]) * 1e15,
        "vref_charge_ratio_model": float(charge_shift[0] / charge_conventional[0]),
        "transients": transients,
        "ngspice_cpu_s": simulation_cpu,
        "python_cpu_s": time.process_time() - start,
    }
    print("figures from the model, parameters from schematic block simulations at this corner;"
          " comparator_noise_uv is an estimate from .noise over integration_ps")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
