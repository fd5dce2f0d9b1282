#!/usr/bin/env python3

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd"
TYPICAL_LIB = PDK / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
MODELS = [PDK / "verilog/primitives.v", PDK / "verilog/sky130_fd_sc_hd.v"]
DESIGN = "sky130hd/altshift_sequencer/base"
FRAMES = 256
GROUPS = ("total", "sequential", "combinational", "clock")

# the kit's timing model of the bleeder cell names a pin that it does not have, so its include
# guard is set to keep it out; the design does not use the cell
TIMED = ["-gspecify", "-ginterconnect", "-DSKY130_FD_SC_HD__LPFLOW_BLEEDER_1_TIMING_V"]
ZERO_DELAY = ["-DFUNCTIONAL", "-DUNIT_DELAY="]


def run(command, cwd, env=None):
    result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, timeout=1800)
    log = Path(cwd) / f"{Path(command[0]).name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def openroad(folder, results, **settings):
    env = dict(os.environ, FLOW_RESULTS=str(results), CORNER_LIB=str(TYPICAL_LIB),
               **{name: str(value) for name, value in settings.items()})
    return run(["openroad", "-no_init", "-exit", "-threads", "1", str(ROOT / "flow/power.tcl")], folder, env)


def design_power(text, label):
    found = re.findall(rf"^{label} (.+)$", text, re.M)
    if not found:
        raise RuntimeError(f"openroad printed no {label} power")
    values = [float(value) for value in found[-1].split()]
    if len(values) != 16:
        raise RuntimeError(f"{label}: expected 16 figures, read {len(values)}")
    return {group: values[4 * index + 3] for index, group in enumerate(GROUPS)}


def simulate(folder, netlist, flags):
    folder.mkdir(parents=True, exist_ok=True)
    run(["iverilog", "-g2012", *flags, "-o", "bench", *map(str, MODELS), str(netlist),
         str(ROOT / "flow/tb_power.sv")], folder)
    text = run(["vvp", "-n", "bench"], folder)
    match = re.search(r"^trim code (\d+), (\d+) frames, (\d+) errors$", text, re.M)
    if not match or int(match.group(2)) != FRAMES or int(match.group(3)) != 0 or "FAIL" in text:
        raise RuntimeError(f"the power bench failed on the routed netlist, see {folder}/vvp.log")
    return folder / "sequencer.vcd"


def finish_report(path):
    text = path.read_text()
    section = text.split("finish report_power", 1)
    if len(section) != 2:
        raise RuntimeError(f"{path}: no finish report_power")
    totals = dict(re.findall(r"^Corner: (\w+)\n(?:.*\n)*?Total\s+\S+\s+\S+\s+\S+\s+(\S+)", section[1], re.M))
    if set(totals) != {"slow", "fast"}:
        raise RuntimeError(f"{path}: expected the slow and fast totals, read {sorted(totals)}")
    return {corner: float(total) for corner, total in totals.items()}


def block(name, master):
    if name.startswith(("clkbuf_", "clkload")):
        return "clock_tree"
    if master.startswith("sky130_fd_sc_hd__df"):
        return "flip_flops"
    if name.startswith("hold"):
        return "hold_buffers"
    if name.startswith(("input", "output")):
        return "port_buffers"
    return "logic"


def instance_shares(folder):
    masters = dict(line.split() for line in (folder / "masters.txt").read_text().splitlines() if line.strip())
    shares = {}
    for line in (folder / "instances.rpt").read_text().splitlines():
        fields = line.split()
        if len(fields) != 5 or not re.fullmatch(r"[-+.0-9e]+", fields[3]):
            continue
        name = fields[4].replace("\\", "")
        if name not in masters:
            raise RuntimeError(f"{folder}/instances.rpt: {name} is not in the netlist")
        group = block(name, masters[name])
        shares[group] = shares.get(group, 0.0) + float(fields[3])
    if not shares:
        raise RuntimeError(f"{folder}/instances.rpt: no instance power")
    return shares


def main():
    run_folder = Path(sys.argv[1]).resolve()
    results = run_folder / "flow/results" / DESIGN
    netlist = results / "6_final.v"
    for path in (results / "6_final.odb", results / "6_final.spef", netlist):
        if not path.exists():
            raise RuntimeError(f"the flow left no {path}")
    slow_fast = finish_report(run_folder / "flow/reports" / DESIGN / "6_finish.rpt")

    # default activity at tt, and the routed delays for the timed run
    sdf = run_folder / "typical.sdf"
    default = design_power(openroad(run_folder, results, SDF_OUT=sdf), "default_activity")

    timed = simulate(run_folder / "timed", netlist, TIMED + [f'-DSDF_FILE="{sdf}"'])
    zero_delay = simulate(run_folder / "zero_delay", netlist, ZERO_DELAY)

    figures = {}
    for name, vcd in (("timed", timed), ("zero_delay", zero_delay)):
        folder = vcd.parent
        text = openroad(folder, results, VCD=vcd, INSTANCE_REPORT=folder / "instances.rpt",
                        MASTER_LIST=folder / "masters.txt")
        if not re.search(r"^unannotated\s+0$", text, re.M):
            raise RuntimeError(f"{folder}: the VCD leaves pins unannotated, see openroad.log")
        figures[name] = design_power(text, "vcd_activity")
    shares = instance_shares(run_folder / "timed")

    lines = [f"power_uw = {figures['timed']['total'] * 1e6:.2f}"]
    lines += [f"power_{group}_uw = {figures['timed'][group] * 1e6:.2f}" for group in GROUPS[1:]]
    lines += [f"block_{group}_uw = {value * 1e6:.2f}" for group, value in sorted(shares.items())]
    lines += [f"zero_delay_power_uw = {figures['zero_delay']['total'] * 1e6:.2f}",
              f"default_activity_tt_uw = {default['total'] * 1e6:.2f}",
              f"default_activity_slow_uw = {slow_fast['slow'] * 1e6:.2f}",
              f"default_activity_fast_uw = {slow_fast['fast'] * 1e6:.2f}"]
    (run_folder / "power.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"sequencer-power: {error}", file=sys.stderr)
        sys.exit(1)
