#!/usr/bin/env python3

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/altshift_sequencer.sv", ROOT / "tests/rtl/tb_sequencer.sv"]
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)
UNKNOWN = re.compile(r"^unknown outputs during reset: (\d+)$", re.M)


def run(command, cwd, timeout=600):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    sys.stderr.write(result.stdout[-4000:] + result.stderr[-4000:])
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def figure(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise RuntimeError(f"the bench printed no {what}")
    return found[-1]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    work.mkdir(parents=True, exist_ok=True)

    # verilator, self-checking
    run(["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "--top-module", "tb_sequencer",
         "--Mdir", str(work / "verilator"), "-o", "tb_sequencer", *map(str, SOURCES)], work)
    text = run([str(work / "verilator/tb_sequencer")], work)
    passed, failed = map(int, figure(SUMMARY, text, "summary"))
    if passed + failed == 0:
        raise RuntimeError("the Verilator bench checked nothing")

    # icarus, where every register starts unknown
    run(["iverilog", "-g2012", "-o", str(work / "tb_icarus"), *map(str, SOURCES)], work)
    text = run(["vvp", "-n", str(work / "tb_icarus")], work)
    figure(SUMMARY, text, "summary")
    unknown = int(figure(UNKNOWN, text, "unknown-output count"))

    print(f"failures = {failed}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
