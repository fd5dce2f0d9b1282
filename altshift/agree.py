"""Whole-converter transient of the conversion bench and the readings that compare it with the model."""

import math
import re

import numpy as np

from altshift.model import TRIM_BITS
from altshift.offset import MeasurementError, Ngspice, check_errors, logic_level, missing_cells

CENTRES = (3, 250, 509, 511, 512, 515, 700, 1020)

PERIOD = 62.5e-9

# frames are cut a quarter period ahead of their first rising edge, while the clock is low and
# the latch has settled, so that neither end splits the charge of a switching edge
FRAME_LEAD = PERIOD / 4

AGREE_CELLS = ("altshift_bootstrap", "altshift_cdac", "altshift_comparator", "altshift_driver", "altshift_centre",
               "altshift_hold")

CODE_NODES = tuple(f"v(code{bit})" for bit in range(10))
TRIM_NODES = tuple(f"v(xadc.t{bit})" for bit in range(TRIM_BITS))
DONE_NODE = "v(done)"
REFERENCE_CHARGE = "v(reference_charge)"
VECTORS = (DONE_NODE,) + CODE_NODES + TRIM_NODES + (REFERENCE_CHARGE,)

# the conversion bench integrates each source's branch current on a node, 1 V for each nC
CHARGE_SCALE = 1e-9


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE time with its scale suffix, 9.6u, 0.1n or 10ns."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?s?", text.strip().lower())
    if not match:
        raise MeasurementError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def conversion_timing(root):
    """Time step, stop time and largest step of the conversion bench's one tran line.

    Without a largest step ngspice takes the smaller of the time step and a fiftieth of the run.
    """
    text = (root / "benches/conv.sp").read_text()
    found = re.findall(r"^[ \t]*tran[ \t]+(\S+)[ \t]+(\S+)(?:[ \t]+(\S+)[ \t]+(\S+))?[ \t]*$", text,
                       re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise MeasurementError(f"the conversion bench holds {len(found)} tran lines, not one")
    step, stop = (spice_number(field) for field in found[0][:2])
    if not 0 < step < stop:
        raise MeasurementError(f"the conversion bench's tran line has step {step:g} s and stop {stop:g} s")
    if not found[0][2]:
        return step, stop, min(step, stop / 50)
    start, largest = (spice_number(field) for field in found[0][2:])
    if start != 0 or not step <= largest < stop:
        raise MeasurementError(f"the conversion bench's tran line starts at {start:g} s with largest step"
                               f" {largest:g} s")
    return step, stop, largest


def conversion_circuit(root):
    """The circuit of benches/conv.sp, everything between its title line and its control block."""
    text = (root / "benches/conv.sp").read_text()
    lines = text.splitlines()[1:]
    ends = [k for k, line in enumerate(lines) if line.strip().lower() in (".control", ".end")]
    if not ends:
        raise MeasurementError("benches/conv.sp has no control block")
    circuit = "\n".join(lines[:ends[0]]).replace("$ROOT", str(root))
    for needed in ("vreference ", "vinput ", "xadc "):
        if needed not in circuit:
            raise MeasurementError(f"benches/conv.sp has no {needed.strip()}")
    return circuit


def input_points(circuit):
    """Time and level of every point of the vinput PWL."""
    joined = re.sub(r"\n\+", " ", circuit)
    match = re.search(r"^vinput\s+\S+\s+\S+\s+pwl\s*\(([^)]*)\)", joined, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasurementError("the conversion circuit has no vinput pwl")
    fields = match.group(1).split()
    if len(fields) % 2:
        raise MeasurementError("the vinput pwl has an odd number of fields")
    return [(spice_number(time), spice_number(level)) for time, level in zip(fields[::2], fields[1::2])]


def input_levels(circuit):
    """Levels of the vinput PWL in the order that they are applied."""
    points = input_points(circuit)
    levels = [points[0][1]]
    for _, value in points[1:]:
        if value != levels[-1]:
            levels.append(value)
    if len(levels) != len(CENTRES):
        raise MeasurementError(f"the vinput pwl holds {len(levels)} levels, not {len(CENTRES)}")
    return levels


def deck(header, netlist, title, circuit):
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}", circuit, ".end"]) + "\n"


def transient(spice, listing, step, stop, largest):
    """Run the transient and write the saved vectors to listing, one time column."""
    if listing.exists():
        listing.unlink()
    check_errors(spice.command("save " + " ".join(VECTORS)))
    check_errors(spice.command(f"tran {step:g} {stop:g} 0 {largest:g}"))
    check_errors(spice.command(f"set wr_singlescale\nset wr_vecnames\nwrdata {listing.name} "
                               + " ".join(VECTORS)))
    if not listing.exists():
        raise MeasurementError("ngspice wrote no listing of the transient")


def run_conversion(root, corner, name, title, circuit):
    """Columns of one transient of a conversion circuit on the corner's netlists.

    The transient takes the conversion bench's time step and stop time, and the deck, its log and
    its listing are NAME.sp, NAME.log and NAME.txt in the run folder.
    """
    missing = missing_cells(corner.netlist.read_text(), AGREE_CELLS)
    if missing:
        raise MeasurementError("the bench's netlist lacks " + ", ".join(missing))
    if not (root / "build/cosim/altshift_cosim.so").exists():
        raise MeasurementError("the sequencer library is missing, run make cosim")

    step, stop, largest = conversion_timing(root)
    deck_path = corner.workdir / f"{name}.sp"
    deck_path.write_text(deck(corner.header, corner.netlist, title, circuit))
    listing = corner.workdir / f"{name}.txt"
    spice = Ngspice(deck_path, corner.workdir, corner.workdir / f"{name}.log")
    try:
        transient(spice, listing, step, stop, largest)
    finally:
        spice.close()
    return parse_listing(listing.read_text(), stop)


def parse_listing(text, stop, names=VECTORS):
    """Columns of an ngspice wrdata listing with one time column and a header of names."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasurementError("the transient listing is empty")
    expected = ["time"] + [name.lower() for name in names]
    found = [name.lower() for name in lines[0].split()]
    if found != expected:
        raise MeasurementError(f"the listing holds {' '.join(found)}, not {' '.join(expected)}")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(expected):
            raise MeasurementError(f"garbled listing row: {line.strip()}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"garbled listing row: {line.strip()}") from error
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"listing row holds a bad value: {line.strip()}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError("the listing holds too few points")
    table = np.array(rows).T
    time = table[0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards in the listing")
    if time[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"the transient stopped at {time[-1]:.4g} s")
    columns = {name: table[k + 1] for k, name in enumerate(names)}
    columns["time"] = time
    return columns


def crossings(time, values, level, rising):
    """Times at which values cross level in the given direction, interpolated between points."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, end = values[index], values[index + 1]
    return time[index] + (level - start) * (time[index + 1] - time[index]) / (end - start)


def read_word(time, bits, at, supply):
    """Value of the bit nodes (LSB first) at time at, refusing a level between the rails."""
    word = 0
    for position, values in enumerate(bits):
        if logic_level(float(np.interp(at, time, values)), supply):
            word |= 1 << position
    return word


def read_codes(columns, supply, count=len(CENTRES)):
    """Code at each falling edge of done, as the conversion bench reads it."""
    time = columns["time"]
    falls = crossings(time, columns[DONE_NODE], supply / 2, rising=False)
    if len(falls) != count:
        raise MeasurementError(f"done fell {len(falls)} times, not {count}")
    bits = [columns[name] for name in CODE_NODES]
    return [read_word(time, bits, at, supply) for at in falls]


def read_trim(columns, supply):
    """Trim code that the start-up search left, read at the first falling edge of done."""
    time = columns["time"]
    falls = crossings(time, columns[DONE_NODE], supply / 2, rising=False)
    if not len(falls):
        raise MeasurementError("done never fell")
    return read_word(time, [columns[name] for name in TRIM_NODES], falls[0], supply)


def frame_window(rises, frame, lead=FRAME_LEAD):
    """Start and end of the frame that converts input number frame (from 0).

    done rises at the first edge of every frame after the first, so frame 0 has no start.
    """
    if frame < 1:
        raise MeasurementError("the first frame has no done edge at its start")
    if len(rises) < frame + 1:
        raise MeasurementError(f"done rose {len(rises)} times, frame {frame} needs {frame + 1}")
    return rises[frame - 1] - lead, rises[frame] - lead


def frame_charge(time, charge, start, stop):
    """Charge that a source delivers between start and stop, from the integral of its branch current.

    ngspice's branch current flows into the positive terminal, so the integral of a delivering
    source falls.
    """
    time = np.asarray(time, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the transient")
    return -CHARGE_SCALE * float(np.interp(stop, time, charge) - np.interp(start, time, charge))


def worst_difference(first, second):
    """Largest |first - second| and the index where it occurs."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.size == 0:
        raise MeasurementError("the code lists differ in length or are empty")
    difference = np.abs(first - second)
    index = int(np.argmax(difference))
    return float(difference[index]), index


def either_side(values, target):
    """Indices of the nearest value below target and the nearest one above it."""
    values = np.asarray(values, dtype=float)
    below = np.nonzero(values < target)[0]
    above = np.nonzero(values > target)[0]
    if not below.size or not above.size:
        raise MeasurementError(f"no value on each side of {target:g}")
    return int(below[np.argmax(values[below])]), int(above[np.argmin(values[above])])
