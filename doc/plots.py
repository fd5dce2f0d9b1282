#!/usr/bin/env python3
"""Datasheet plots from the trim and offset runs that `make plots` makes."""
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
IMAGES = ROOT / "doc" / "img"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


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
    if not logs:
        raise ValueError(f"{folder}: no samples")
    pre, post = [], []
    for path in logs:
        text = path.read_text()
        pre.append(read_value(text, "pre_mv", path))
        post.append(read_value(text, "post_mv", path))
    return pre, post


def trim_curve():
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        axes.plot(range(32), read_trips(corner), ".-", color=COLOURS[corner], label=corner)
    axes.axvline(16, color="grey", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("trip point inp - inn (mV)")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(IMAGES / "trim_curve.png", dpi=100)


def offset_samples():
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        pre, post = read_offsets(corner)
        axes.plot(pre, post, "o", color=COLOURS[corner], label=f"{corner}, {len(pre)} samples")
    axes.axhline(1.5, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("offset before the trim (mV)")
    axes.set_ylabel("|offset| after the trim (mV)")
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(IMAGES / "offset_samples.png", dpi=100)


if __name__ == "__main__":
    IMAGES.mkdir(parents=True, exist_ok=True)
    try:
        trim_curve()
        offset_samples()
    except (OSError, ValueError, IndexError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
