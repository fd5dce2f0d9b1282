#!/usr/bin/env python3
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from altshift.agree import CENTRES, CHARGE_SCALE, conversion_circuit, conversion_timing
from altshift.offset import MeasurementError, Ngspice, check_errors, missing_cells, parse_value
from altshift.power import split_supplies
from altshift.spice import corner_from_environment, print_figures, run_bench

POWER_CELLS = ("altshift_bootstrap", "altshift_cdac", "altshift_comparator", "altshift_driver",
               "altshift_centre", "altshift_hold")

PERIOD = 62.5e-9
FRAME = 16 * PERIOD
FRAMES = 4
STOP_TIME = 5.6e-6

# rst_n is low from 5.5 to 200 ns in the conversion bench
RESET_WINDOW = (100e-9, 195e-9)


def measure(spice, name, expression):
    lines = spice.command(f"meas tran {name} {expression}")
    for line in lines:
        if "failed" in line.lower() or "out of interval" in line.lower():
            raise MeasurementError(f"ngspice: {line.strip()}")
    check_errors(lines)
    return parse_value(lines, name)


def main():
    corner = corner_from_environment()
    workdir, header, netlist = corner.workdir, corner.header, corner.netlist
    supply, vref = corner.supply, corner.vref

    netlist_text = netlist.read_text()
    missing = missing_cells(netlist_text, POWER_CELLS)
    if missing:
        raise MeasurementError("the bench's netlist lacks " + ", ".join(missing))
    if not (ROOT / "build/cosim/altshift_cosim.so").exists():
        raise MeasurementError("the sequencer library is missing, run make cosim")

    # the conversion bench with one vdd probe a block
    core_path = ROOT / "cells/altshift_core.spice"
    core, blocks = split_supplies(core_path.read_text(), netlist_text)
    circuit = conversion_circuit(ROOT)
    include = f".include {core_path}"
    if include not in circuit:
        raise MeasurementError("benches/conv.sp does not include cells/altshift_core.spice")
    circuit = circuit.replace(include, core)
    deck_path = workdir / "power.sp"
    deck_path.write_text("\n".join([
        "* altshift supply current of each block",
        f".include {header}",
        f".include {netlist}",
        circuit,
        ".ic " + " ".join(f"v(xadc.xcore.charge_{block})=0" for block in blocks),
        ".end",
    ]) + "\n")

    probes = {block: f"v(xadc.xcore.charge_{block})" for block in blocks}
    spice = Ngspice(deck_path, workdir, workdir / "power.log")
    try:
        check_errors(spice.command("save v(cal_done) v(supply_charge) v(reference_charge) "
                                   + " ".join(probes.values())))
        step, _, largest = conversion_timing(ROOT)
        check_errors(spice.command(f"tran {step:g} {STOP_TIME:g} 0 {largest:g}"))
        calibrated = measure(spice, "calibrated", f"when v(cal_done)={supply / 2:.6g} rise=1")
        start = calibrated + PERIOD
        stop = start + FRAMES * FRAME
        if stop > STOP_TIME:
            raise MeasurementError(f"{FRAMES} frames after cal_done end past the transient")

        def average(name, charge, window):
            first = measure(spice, f"{name}_from", f"find {charge} at={window[0]:.6g}")
            last = measure(spice, f"{name}_until", f"find {charge} at={window[1]:.6g}")
            return CHARGE_SCALE * (last - first) / (window[1] - window[0])

        frames = {block: average(f"frames_{block}", probe, (start, stop)) for block, probe in probes.items()}
        reset = {block: average(f"reset_{block}", probe, RESET_WINDOW) for block, probe in probes.items()}
        supply_current = -average("frames_supply", "v(supply_charge)", (start, stop))
        reference_current = -average("frames_reference", "v(reference_charge)", (start, stop))
        reset_supply = -average("reset_supply", "v(supply_charge)", RESET_WINDOW)
    finally:
        spice.close()

    # the probes must account for the whole supply current
    probed = sum(frames.values())
    if abs(probed - supply_current) > 0.005 * abs(supply_current):
        raise MeasurementError(f"the block probes carry {probed:.4g} A of the {supply_current:.4g} A supply")

    total = supply * supply_current + vref * reference_current
    figures = {"power_uw": total * 1e6}
    for block in blocks:
        figures[f"power_{block}_uw"] = supply * frames[block] * 1e6
    figures["power_vref_uw"] = vref * reference_current * 1e6
    for block in blocks:
        figures[f"share_{block}_pct"] = 100 * supply * frames[block] / total
    figures["share_vref_pct"] = 100 * vref * reference_current / total
    for block in blocks:
        figures[f"reset_{block}_uw"] = supply * reset[block] * 1e6
    figures["reset_total_uw"] = supply * reset_supply * 1e6
    print(f"power over {FRAMES} frames from one period after cal_done ({start * 1e9:.1f} to {stop * 1e9:.1f} ns),"
          f" inputs {', '.join(str(centre) for centre in CENTRES[:FRAMES])} of the conversion bench;"
          f" reset_* is the vdd power with rst_n low"
          f" ({RESET_WINDOW[0] * 1e9:.0f} to {RESET_WINDOW[1] * 1e9:.0f} ns), clock running")
    print_figures(figures)


if __name__ == "__main__":
    run_bench("power", main)
