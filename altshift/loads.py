"""A drawn cell's estimated loads, instantiated inside its schematic for simulation."""

import re


def loads_path(cell, folder):
    return folder / f"{cell}.loads.spice"


def joined_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _subckt_ports(text, name):
    for line in joined_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return words[2:]
    raise ValueError(f"no subcircuit {name} in its loads file")


def with_loads(netlist_text, cell, folder):
    """netlist_text with CELL's loads placed inside CELL, where folder holds CELL.loads.spice.

    A cell without a loads file is returned as it is. The loads subcircuit names its ports after
    the cell's own nets, so its instance ties each to the net of that name.
    """
    path = loads_path(cell, folder)
    if not path.is_file():
        return netlist_text
    loads = path.read_text()
    name = f"{cell}_loads"
    instance = f"x{name} {' '.join(_subckt_ports(loads, name))} {name}"

    lines = netlist_text.rstrip("\n").splitlines()
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if start is None:
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
                start = index
        elif words and words[0].lower() == ".ends":
            lines.insert(index, instance)
            return "\n".join(lines + [f"* {cell}, estimated loads", loads.rstrip("\n")]) + "\n"
    raise ValueError(f"the netlist holds no complete subcircuit {cell} for its loads")


def _subckt_lines(text, cell):
    """The device lines of CELL's subcircuit, normalised, or None where text does not define it."""
    lines = None
    for line in joined_lines(text):
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if lines is None:
            if words[0] == ".subckt" and len(words) >= 2 and words[1] == cell.lower():
                lines = []
        elif words[0] == ".ends":
            return lines
        else:
            lines.append(" ".join(words))
    return None


def with_schematic_loads(netlist_text, folder):
    """netlist_text with loads placed in every cell that it holds as the schematic in folder.

    An extracted cell carries its own parasitics and is left alone. A cell counts as its schematic
    where its device lines are those of folder/CELL.spice.
    """
    for path in sorted(folder.glob("*.loads.spice")):
        cell = path.name[:-len(".loads.spice")]
        schematic = folder / f"{cell}.spice"
        if not schematic.is_file():
            raise ValueError(f"{path} has no schematic beside it")
        held = _subckt_lines(netlist_text, cell)
        if held is not None and held == _subckt_lines(schematic.read_text(), cell):
            netlist_text = with_loads(netlist_text, cell, folder)
    return netlist_text
