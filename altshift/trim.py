"""Trim curve of a drawn comparator against its schematic, from the trim bench's deck."""

import subprocess

from altshift.offset import MeasurementError, check_errors, parse_value

FIGURES = ("trip16_mv", "step_mv", "reach_up_mv", "reach_down_mv")
# the trim deck adds 99 to step_mv when a bisection ends on its window's edge
FAILED_STEP = 99


def trim_deck(template, header, netlist):
    """The trim bench's deck with the corner's header and one comparator netlist included."""
    lines = template.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise MeasurementError("the trim deck has no title line")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


def run_trim(deck_path, workdir):
    """Figures of one trim run in its own folder, since the deck appends to trim_trips.txt."""
    log = workdir / "ngspice.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=workdir, stdout=output,
                                stderr=subprocess.STDOUT, text=True)
    lines = log.read_text().splitlines()
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode}, see {log}")
    check_errors(lines)
    figures = {name: parse_value(lines, name) for name in FIGURES}
    if figures["step_mv"] >= FAILED_STEP:
        raise MeasurementError(f"a trip of the trim curve lay on its search window's edge, see {log}")
    return figures


def change_pct(drawn, schematic):
    if not schematic > 0:
        raise MeasurementError(f"the schematic's reach {schematic:.4g} mV is not positive")
    return 100.0 * (drawn / schematic - 1.0)


def compare(drawn, schematic):
    """Drawn figures, the schematic's beside them, and the differences that the rows judge.

    reach_change_pct is the reach change of larger size, up or down, with its sign.
    """
    figures = {}
    for name in FIGURES:
        figures[name] = drawn[name]
        figures[name.replace("_mv", "_schematic_mv")] = schematic[name]
    figures["trip16_shift_mv"] = drawn["trip16_mv"] - schematic["trip16_mv"]
    up = change_pct(drawn["reach_up_mv"], schematic["reach_up_mv"])
    down = change_pct(drawn["reach_down_mv"], schematic["reach_down_mv"])
    figures["reach_up_change_pct"] = up
    figures["reach_down_change_pct"] = down
    figures["reach_change_pct"] = up if abs(up) >= abs(down) else down
    return figures
