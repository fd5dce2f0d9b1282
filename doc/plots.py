#!/usr/bin/env python3
"""Datasheet plots from the model's records and the trim and offset runs that `make plots` makes."""
import json
import math
import pathlib
import re
import sys

import matplotlib
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
RECORDS = BUILD / "records"
IMAGES = ROOT / "doc" / "img"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
DPI = 100
SIZE = (5.5, 3.6)
VREF = 1.2
SAMPLE_RATE_KHZ = 1000.0
DRAWS = 200
SNDR_LIMIT_DB = 55.0
DNL_STRETCH_LSB = 0.5
OFFSET_LIMIT_MV = 1.5


def check_list(record, key, length, path):
    values = record.get(key)
    if not isinstance(values, list) or len(values) != length:
        size = len(values) if isinstance(values, list) else "none"
        raise ValueError(f"{path}: {key} should hold {length} values, holds {size}")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError(f"{path}: {key} holds a value that is not a finite number")
    return values


def check_number(record, key, path):
    value = record.get(key)
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path}: no {key}")
    return float(value)


def read_record(kind, corner):
    path = RECORDS / f"{kind}_{corner}.json"
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: {error}") from error
    if not isinstance(record, dict):
        raise ValueError(f"{path}: not a record")
    if record.get("corner") != corner:
        raise ValueError(f"{path}: corner {record.get('corner')!r}, expected {corner}")
    if not isinstance(record.get("run"), str) or not record["run"].strip():
        raise ValueError(f"{path}: no run")
    return path, record


def read_linearity(corner):
    path, record = read_record("linearity", corner)
    if check_list(record, "codes", 1022, path) != list(range(1, 1023)):
        raise ValueError(f"{path}: codes should run from 1 to 1022")
    for key in ("dnl", "inl"):
        check_list(record, key, 1022, path)
    for key in ("dnl_max_draws", "inl_max_draws"):
        check_list(record, key, DRAWS, path)
    for key in ("dnl_max_lsb", "inl_max_lsb"):
        check_number(record, key, path)
    levels = check_list(record, "levels_v", 1023, path)
    if any(later < earlier for earlier, later in zip(levels, levels[1:])):
        raise ValueError(f"{path}: levels_v falls")
    return record


def read_spectrum(corner):
    path, record = read_record("spectrum", corner)
    if record.get("points") != 4096 or record.get("cycles") != 1021:
        raise ValueError(f"{path}: expected 4096 points and 1021 cycles")
    check_list(record, "power_dbfs", 2049, path)
    check_list(record, "sndr_draws_db", DRAWS, path)
    for key in ("sndr_db", "sfdr_db", "enob"):
        check_number(record, key, path)
    return record


def read_trips(corner):
    path = BUILD / f"run_trim_{corner}" / "spec" / "trim" / corner / "trim_trips.txt"
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    codes = [int(float(row[0])) for row in rows]
    if codes != list(range(32)):
        raise ValueError(f"{path}: expected codes 0 to 31, read {codes}")
    return [float(row[1]) for row in rows]


def read_value(text, name, path):
    match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if not match:
        raise ValueError(f"{path}: no {name}")
    return float(match.group(1))


def read_offsets(corner):
    folder = BUILD / f"run_offset_{corner}" / "spec" / "offset"
    logs = sorted(folder.glob(f"{corner}_sample_*/command.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if len(logs) != 20:
        raise ValueError(f"{folder}: expected 20 samples, found {len(logs)}")
    pre, post = [], []
    for path in logs:
        text = path.read_text()
        pre.append(read_value(text, "pre_mv", path))
        post.append(read_value(text, "post_mv", path))
    return pre, post


def runs(records):
    """One run line for the three corners, e.g. python3 benches/linearity.py tt, ss_cold, ff_hot."""
    commands = {records[corner]["run"].rsplit(" ", 1)[0] for corner in CORNERS}
    if len(commands) != 1:
        raise ValueError("the corners' records come from different commands")
    return commands.pop() + " " + ", ".join(CORNERS)


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6, color="grey", ha="left", va="bottom")


def save(figure, name):
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(IMAGES / name, dpi=DPI)
    plt.close(figure)

    # a palette of 64 colours keeps the dense curves to a few tens of kB
    with Image.open(IMAGES / name) as image:
        palette = image.convert("RGB").quantize(colors=64)
    palette.save(IMAGES / name, optimize=True)
    print(f"plots: doc/img/{name}")


def transfer(linearity):
    figure, (whole, middle) = plt.subplots(1, 2, figsize=SIZE)
    lsb_mv = VREF / 1024 * 1e3
    for corner in CORNERS:
        levels = linearity[corner]["levels_v"]
        steps = [level * 1e3 for level in levels]
        whole.step(steps, range(1, 1024), where="post", color=COLOURS[corner], linewidth=0.8, label=corner)
        window = [(code, level * 1e3 - code * lsb_mv) for code, level in zip(range(1, 1024), levels)
                  if 496 <= code <= 528]
        middle.step([code for code, _ in window], [error / lsb_mv for _, error in window], where="post",
                    color=COLOURS[corner], linewidth=0.8, label=corner)
    whole.set_xlabel("input (mV)")
    whole.set_ylabel("code")
    whole.set_xlim(0, VREF * 1e3)
    whole.set_ylim(0, 1023)
    middle.axvline(512, color="grey", linewidth=0.8)
    middle.set_xlabel("code")
    middle.set_ylabel("transition level error (LSB)")
    for axes in (whole, middle):
        axes.grid(alpha=0.3)
    middle.legend(fontsize=7)
    footnote(figure, "model, " + runs(linearity))
    save(figure, "transfer.png")


def dnl_inl(linearity):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    for corner in CORNERS:
        record = linearity[corner]
        upper.plot(record["codes"], record["dnl"], color=COLOURS[corner], linewidth=0.5, alpha=0.8,
                   label=f"{corner}, {record['dnl_max_lsb']:.2f} LSB")
        lower.plot(record["codes"], record["inl"], color=COLOURS[corner], linewidth=0.6, alpha=0.8,
                   label=f"{corner}, {record['inl_max_lsb']:.2f} LSB")
    for level in (DNL_STRETCH_LSB, -DNL_STRETCH_LSB):
        upper.axhline(level, color="black", linestyle="--", linewidth=0.7)
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    lower.set_xlim(0, 1023)
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=6, loc="upper right", ncol=3)
    footnote(figure, "model, " + runs(linearity))
    save(figure, "dnl_inl.png")


def spectrum(record):
    figure, axes = plt.subplots(figsize=SIZE)
    power = record["power_dbfs"]
    frequencies = [bin_index * SAMPLE_RATE_KHZ / record["points"] for bin_index in range(len(power))]
    axes.plot(frequencies, power, color=COLOURS["tt"], linewidth=0.5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_xlim(0, SAMPLE_RATE_KHZ / 2)
    axes.set_ylim(min(-140.0, math.floor(min(power) / 10) * 10), 5)
    axes.grid(alpha=0.3)
    summary = (f"SNDR {record['sndr_db']:.2f} dB\nSFDR {record['sfdr_db']:.2f} dB\n"
               f"ENOB {record['enob']:.2f} bit")
    axes.text(0.98, 0.95, summary, transform=axes.transAxes, ha="right", va="top", fontsize=8,
              bbox={"facecolor": "white", "edgecolor": "grey", "linewidth": 0.5})
    footnote(figure, "model, tt, " + record["run"])
    save(figure, "spectrum.png")


def fifth_percentile(draws):
    return sorted(draws)[math.ceil(0.05 * len(draws))]


def sndr_histogram(spectra):
    figure, axes = plt.subplots(figsize=SIZE)
    lowest = min(min(spectra[corner]["sndr_draws_db"]) for corner in CORNERS)
    highest = max(max(spectra[corner]["sndr_draws_db"]) for corner in CORNERS)
    start = math.floor(min(lowest, SNDR_LIMIT_DB) * 4) / 4
    edges = [start + 0.1 * index for index in range(int((highest - start) / 0.1) + 2)]
    for corner in CORNERS:
        draws = spectra[corner]["sndr_draws_db"]
        axes.hist(draws, bins=edges, color=COLOURS[corner], alpha=0.55,
                  label=f"{corner}, 5th percentile {fifth_percentile(draws):.2f} dB")
    axes.axvline(SNDR_LIMIT_DB, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("SNDR (dB)")
    axes.set_ylabel(f"draws of {DRAWS}")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    footnote(figure, "model, " + runs(spectra))
    save(figure, "sndr_histogram.png")


def trim_curve():
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        axes.plot(range(32), read_trips(corner), ".-", color=COLOURS[corner], label=corner)
    axes.axvline(16, color="grey", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("trip point inp - inn (mV)")
    axes.grid(alpha=0.3)
    axes.legend()
    footnote(figure, "extracted comparator, trim bench, build/run_trim_CORNER")
    save(figure, "trim_curve.png")


def offset_samples():
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        pre, post = read_offsets(corner)
        axes.plot(pre, post, "o", markersize=4, color=COLOURS[corner], label=f"{corner}, {len(pre)} samples")
    axes.axhline(OFFSET_LIMIT_MV, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("offset before the trim (mV)")
    axes.set_ylabel("|offset| after the trim (mV)")
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    footnote(figure, "extracted comparator and array, offset bench, build/run_offset_CORNER")
    save(figure, "offset_samples.png")


def main():
    # every input is read before anything is drawn, so a missing one leaves the old images alone
    linearity = {corner: read_linearity(corner) for corner in CORNERS}
    spectra = {corner: read_spectrum(corner) for corner in CORNERS}
    for corner in CORNERS:
        read_trips(corner)
        read_offsets(corner)

    IMAGES.mkdir(parents=True, exist_ok=True)
    transfer(linearity)
    dnl_inl(linearity)
    spectrum(spectra["tt"])
    sndr_histogram(spectra)
    trim_curve()
    offset_samples()


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, IndexError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
