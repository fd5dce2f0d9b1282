#!/usr/bin/env python3
import json
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from altshift.agree import conversion_circuit, read_codes, read_trim, run_conversion, worst_difference
from altshift.offset import MeasurementError
from altshift.records import (CHUNK, CHUNK_FILE, RECORDS, SWEEP_INPUTS, chunk_codes, chunk_command, commit,
                              centres, load_parameters, model_command, run_folder, sweep_codes,
                              with_inputs, write_record)
from altshift.spice import corner_from_environment, print_figures, run_bench

CHUNKS = SWEEP_INPUTS // CHUNK
USAGE = "usage: sweep.py chunk N (under signoff sim) | sweep.py collect CORNER"


def chunk_run(chunk):
    codes = chunk_codes(chunk)
    corner = corner_from_environment()
    levels = centres(codes, corner.vref)
    circuit = with_inputs(conversion_circuit(ROOT), levels,
                          f"sweep chunk {chunk}: centres of codes {' '.join(map(str, codes))}")
    columns = run_conversion(ROOT, corner, "sweep", f"altshift whole converter, sweep chunk {chunk}", circuit)
    transistor = read_codes(columns, corner.supply, CHUNK)
    trim = read_trim(columns, corner.supply)
    error, _ = worst_difference(transistor, codes)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    write_record(corner.workdir / CHUNK_FILE, {"chunk": chunk, "inputs_v": levels, "codes_ideal": codes,
                                               "codes_transistor": transistor, "trim_transistor": trim})
    print("transistor figures from one transient of the whole converter on the corner's netlists;"
          " code_ideal_N is the code whose centre input N is")
    figures = {}
    for number, (code, read) in enumerate(zip(codes, transistor)):
        figures[f"code_ideal_{number}"] = code
        figures[f"code_transistor_{number}"] = read
    figures.update({"trim_transistor": trim, "code_error_lsb": error,
                    "ngspice_cpu_s": children.ru_utime + children.ru_stime})
    print_figures(figures)


def read_chunk(corner, chunk):
    path = run_folder(ROOT, f"sweep{chunk}", corner, f"{RECORDS}/sweep{chunk}_{corner}") / CHUNK_FILE
    if not path.exists():
        raise MeasurementError(f"no codes at {path}, the chunk failed or did not run")
    try:
        stored = json.loads(path.read_text())
        codes = [int(code) for code in stored["codes_transistor"]]
        ideal = [int(code) for code in stored["codes_ideal"]]
        trim = int(stored["trim_transistor"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: garbled chunk record ({error})") from error
    if ideal != chunk_codes(chunk) or len(codes) != CHUNK:
        raise MeasurementError(f"{path} holds other inputs than chunk {chunk} of the sweep")
    return codes, trim


def collect(corner):
    parameters = load_parameters(ROOT, corner)
    transistor, trims = [], []
    for chunk in range(1, CHUNKS + 1):
        codes, trim = read_chunk(corner, chunk)
        transistor += codes
        trims.append(trim)

    # model on the nominal array, noise off, its own trim
    ideal = sweep_codes()
    levels = centres(ideal, parameters.vref)
    converter = parameters.converter()
    model_trim = converter.calibrate()
    model, _ = converter.convert(np.array(levels), model_trim)
    model = [int(code) for code in model]

    difference, worst = worst_difference(model, transistor)
    transistor_error, _ = worst_difference(transistor, ideal)
    model_error, _ = worst_difference(model, ideal)
    runs = [chunk_command(chunk, corner) for chunk in range(1, CHUNKS + 1)]
    write_record(ROOT / RECORDS / f"sweep_{corner}.json", {
        "corner": corner,
        "run": f"python3 benches/sweep.py collect {corner}",
        "transistor_runs": runs,
        "model_run": model_command(corner),
        "commit": commit(ROOT),
        "inputs_v": levels,
        "codes_transistor": transistor,
        "codes_model": model,
        "codes_ideal": ideal,
        "trim_transistor": trims,
        "trim_model": model_trim,
    })
    print(f"sweep {corner}: transistors from {'; '.join(runs)}; model from the parameters of"
          f" {model_command(corner)}; worst code difference at the centre of code {ideal[worst]}")
    print_figures({
        "code_diff_lsb": difference,
        "transistor_error_lsb": transistor_error,
        "model_error_lsb": model_error,
        "trim_model": model_trim,
        "trim_transistor_min": min(trims),
        "trim_transistor_max": max(trims),
    })


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("chunk", "collect"):
        raise ValueError(USAGE)
    if sys.argv[1] == "chunk":
        chunk_run(int(sys.argv[2]))
    else:
        collect(sys.argv[2])


if __name__ == "__main__":
    run_bench("sweep", main)
