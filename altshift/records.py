"""Long records outside CI: the model's linearity and spectrum, and the transistors on a sweep of inputs."""

import json
import re
import subprocess

import numpy as np

from altshift.agree import input_points
from altshift.model import CODES, ModelParameters, mismatch_record
from altshift.offset import MeasurementError

RECORDS = "build/records"
PARAMETERS_FILE = "model_parameters.json"
CHUNK_FILE = "sweep_chunk.json"

SWEEP_SEED = 1
SWEEP_INPUTS = 32
CHUNK = 8
SWEEP_STRATA = SWEEP_INPUTS - 2

def model_command(corner):
    return f"signoff sim signoff/altshift.toml model --corner {corner} --out {RECORDS}/model_{corner} -j 1"


def chunk_command(chunk, corner):
    return (f"signoff sim benches/sweep.toml sweep{chunk} --corner {corner}"
            f" --out {RECORDS}/sweep{chunk}_{corner} -j 1")


def run_folder(root, bench, corner, out):
    """Where signoff sim ran a bench: out/spec/BENCH/CORNER."""
    return root / out / "spec" / bench / corner


def load_parameters(root, corner):
    path = run_folder(root, "model", corner, f"{RECORDS}/model_{corner}") / PARAMETERS_FILE
    if not path.exists():
        raise MeasurementError(f"no model parameters at {path}, the model run failed or did not run")
    try:
        return ModelParameters.loads(path.read_text())
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error


def corner_record(root, arguments, script):
    """The corner named on the command line, its model parameters, and the draws of its mismatch
    record with the index of the 5th-percentile draw."""
    if len(arguments) != 2:
        raise ValueError(f"usage: {script} CORNER")
    corner = arguments[1]
    parameters = load_parameters(root, corner)
    draws, index = mismatch_record(parameters)
    return corner, parameters, draws, index


def commit(root):
    """The commit of the checkout, marked when files under version control have changed."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, check=True,
                              capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                 check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasurementError(f"git cannot name the commit: {error}") from error
    return head + ("+changes" if changed else "")


def write_record(path, record):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")


# linearity and spectrum

def spread(values):
    """Median, 95th percentile and largest of a list of per-draw figures."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("the per-draw figures are empty or hold a bad value")
    return float(np.median(values)), float(np.percentile(values, 95)), float(np.max(values))


# sweep of inputs

def sweep_codes(seed=SWEEP_SEED):
    """Codes 0 and 1023 and one code drawn in each of 30 equal strata of 1 to 1022, shuffled.

    Chunk k converts entries 8k to 8k + 7, so every chunk reaches across the range.
    """
    rng = np.random.default_rng(seed)
    edges = np.linspace(1, CODES - 1, SWEEP_STRATA + 1).round().astype(int)
    drawn = [int(rng.integers(low, high)) for low, high in zip(edges[:-1], edges[1:])]
    codes = np.array([0, CODES - 1] + drawn)
    return [int(code) for code in rng.permutation(codes)]


def chunk_codes(chunk, seed=SWEEP_SEED):
    """Codes of chunk 1 to 4."""
    if not 1 <= chunk <= SWEEP_INPUTS // CHUNK:
        raise ValueError(f"no chunk {chunk}")
    return sweep_codes(seed)[(chunk - 1) * CHUNK:chunk * CHUNK]


def centres(codes, vref):
    return [(code + 0.5) * vref / CODES for code in codes]


def input_statement(circuit):
    """Start and end lines of the vinput statement with its continuation lines."""
    lines = circuit.splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(r"vinput\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise MeasurementError(f"the conversion circuit has {len(starts)} vinput statements, not one")
    end = starts[0] + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    return lines, starts[0], end


def input_moves(circuit):
    """Start and end time of every move of the vinput PWL, in order."""
    # exactly one vinput statement
    input_statement(circuit)
    points = input_points(circuit)
    moves = [(t0, t1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]
    if any(not t0 < t1 for t0, t1 in moves):
        raise MeasurementError("the vinput pwl steps without a ramp")
    return moves


def with_inputs(circuit, levels, label):
    """The circuit with its vinput PWL replaced by levels, each moved as the original inputs move."""
    moves = input_moves(circuit)
    if len(moves) < len(levels) - 1:
        raise MeasurementError(f"the conversion circuit moves its input {len(moves)} times,"
                               f" {len(levels) - 1} are needed")
    fields = [f"0 {levels[0]:.9f}"]
    for (t0, t1), before, after in zip(moves, levels, levels[1:]):
        fields.append(f"{t0 * 1e9:.3f}n {before:.9f} {t1 * 1e9:.3f}n {after:.9f}")
    lines, start, end = input_statement(circuit)
    if start and lines[start - 1].startswith("*"):
        start -= 1
    statement = [f"* {label}", f"vinput vin_source 0 pwl({fields[0]}"]
    statement += [f"+ {field}" for field in fields[1:]]
    statement[-1] += ")"
    return "\n".join(lines[:start] + statement + lines[end:])
