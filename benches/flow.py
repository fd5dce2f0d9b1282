#!/usr/bin/env python3

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": LIBRARY / "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": LIBRARY / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


def run(command, cwd, env=None, timeout=1800):
    result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, timeout=timeout)
    (Path(cwd) / f"{Path(command[0]).name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise RuntimeError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def value(name, text):
    found = re.findall(rf"^{name} (\S+)$", text, re.M)
    if not found:
        raise RuntimeError(f"the timing run printed no {name}")
    return float(found[-1])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp", ALTSHIFT_ROOT=str(ROOT), NUM_CORES=str(os.cpu_count() or 2))
    run(["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk"], work, env)

    results = work / "results/sky130hd/altshift_sequencer/base"
    drc_report = work / "reports/sky130hd/altshift_sequencer/base/5_route_drc.rpt"
    if not (results / "6_final.odb").exists() or not drc_report.exists():
        raise RuntimeError("the flow left no final database or no routing DRC report")
    routing_violations = sum(1 for line in drc_report.read_text().splitlines() if line.startswith("violation type"))

    setup, hold, antenna = [], [], 0
    for corner, lib in CORNERS.items():
        corner_env = dict(env, FLOW_RESULTS=str(results), CORNER_LIB=str(lib))
        text = run(["openroad", "-no_init", "-exit", str(ROOT / "flow/sta.tcl")], work, corner_env)
        (work / f"sta_{corner}.log").write_text(text)
        setup.append(value("setup_slack_s", text) * 1e9)
        hold.append(value("hold_slack_s", text) * 1e9)
        antenna = max(antenna, int(value("antenna_violations", text)))

    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"violations = {routing_violations + antenna}")


if __name__ == "__main__":
    main()
