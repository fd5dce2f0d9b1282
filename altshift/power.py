"""Supply current of each block of altshift_core in a short run of the conversion bench."""

import re

from altshift.loads import joined_lines
from altshift.offset import MeasurementError

# instance name prefix of each block in altshift_core
BLOCKS = (
    ("bootstrap", "xboot"),
    ("drivers", "xdrv_"),
    ("comparator", "xcomparator"),
    ("array", "xdac"),
    ("hold", "xhold"),
)


def subckt_ports(netlist_text):
    ports = {}
    for line in joined_lines(netlist_text):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1].lower()] = [field.lower() for field in fields[2:]]
    return ports


def block_of(instance):
    for block, prefix in BLOCKS:
        if instance.lower().startswith(prefix):
            return block
    return None


def split_supplies(core_text, netlist_text):
    """altshift_core with every block on its own vdd net, each fed from vdd through a 0 V probe.

    Every instance with a vdd pin must belong to a block, so that the probes add up to the
    supply current. Each probe's current is integrated on charge_BLOCK, 1 V for each nC, as the
    conversion bench integrates its sources, and the deck must hold these nodes at 0 V for the
    operating point (.ic).
    """
    ports = subckt_ports(netlist_text + "\n" + core_text)
    if "altshift_core" not in ports:
        raise MeasurementError("the core text has no altshift_core")
    out, used = [], set()
    inside = False
    for line in joined_lines(core_text):
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt" and fields[1].lower() == "altshift_core":
            inside = True
        elif head.startswith(".ends") and inside:
            for block in sorted(used):
                out.append(f"vprobe_{block} vdd vdd_{block} 0")
                out.append(f"bcharge_{block} 0 charge_{block} i=1e-3*i(vprobe_{block})")
                out.append(f"ccharge_{block} charge_{block} 0 1p")
            inside = False
        elif inside and head.startswith("x"):
            cell = fields[-1].lower()
            if cell not in ports:
                raise MeasurementError(f"no subcircuit {cell} for {fields[0]}")
            pins = ports[cell]
            nets = fields[1:-1]
            if len(nets) != len(pins):
                raise MeasurementError(f"{fields[0]} has {len(nets)} nets for {len(pins)} pins")
            if "vdd" in pins:
                position = pins.index("vdd")
                if nets[position].lower() != "vdd":
                    raise MeasurementError(f"{fields[0]} has its vdd pin on {nets[position]}")
                block = block_of(fields[0])
                if block is None:
                    raise MeasurementError(f"{fields[0]} draws from vdd but belongs to no block")
                nets[position] = f"vdd_{block}"
                used.add(block)
                line = " ".join([fields[0]] + nets + [fields[-1]])
        out.append(line)
    if not used:
        raise MeasurementError("no block of altshift_core draws from vdd")
    return "\n".join(out) + "\n", sorted(used)
