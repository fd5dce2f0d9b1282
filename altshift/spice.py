"""Block simulations that give the model its parameters at one corner."""

import math
import os
import pathlib
import re
import sys
from dataclasses import dataclass

import numpy as np

from altshift.loads import with_schematic_loads
from altshift.model import GROUPS, LARGE, TOP_NODE, UNITS, Array, Comparator, bottom, weights
from altshift.offset import (CENTRING, PERIOD, REACH, SMALL_SHIFT, TRIM_RESET, MeasurementError, Ngspice,
                             OffsetBench, OutsideRange, check_errors, evaluations, missing_cells, parse_value,
                             read_times, trim_bits, window_near)
from altshift.offset import deck as offset_deck

AC_FREQUENCY = 1e6
HELD = 1e-3
# A floating node still needs its dc level, because junction leakage pulls top from vcm to
# below 0.3 V through 1 tohm and the comparator's input capacitance follows. 100 megohm keeps it
# within 10 mV (ff_hot) and changes a step by (1/(2 pi f R C))^2, under 1e-4 at 1 MHz.
FLOATING = 1e8

TRIP_SPAN = 40e-3
SMALL_SPAN = 60e-3
TRIP_MARGIN = 0.5e-3
CENTRE_SPAN = 3e-3
TRIP_RESOLUTION = 20e-6

WEIGHT_TOLERANCE = 2e-3


def subckt_text(netlist_text, name):
    match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends\b[^\n]*\n?",
                      netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasurementError(f"the netlist has no subcircuit {name}")
    return match.group(0)


def read_values(spice, command, names):
    lines = spice.command(command)
    check_errors(lines)
    return {name: parse_value(lines, name) for name in names}


# array weights and parasitics

# each floating node of the array reaches a sense source through a resistor
SENSES = ("top", "topl", "lnode")
SENSE_NODE = {"top": "top", "topl": "xdac.topl", "lnode": "xdac.lnode"}
SENSE_LEVEL = {"top": "{vcm}", "topl": "{vcm}", "lnode": "0"}

# couplings that the solver leaves just below zero where the netlist has none, as on the
# schematic, which has no wiring and no bottom-plate capacitance
STRAY_FLOOR = 1e-18


@dataclass
class Pair:
    model: str
    width: float
    length: float
    multiplier: float = 1.0


PAIR_SIDES = {"p": ("inp", "int_p"), "n": ("inn", "int_n")}


def input_pair(netlist_text):
    """Device model, finger size and finger count of the comparator's input pair.

    The pair is found by its connections, gate on inp (inn) and channel between int_p (int_n)
    and tail, so a drawn comparator's fingers count as well as the schematic's single devices.
    """
    body = subckt_text(netlist_text, "altshift_comparator")
    device = re.compile(r"^\s*x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(\S+)((?:\s+\w+\s*=\s*\S+)*)\s*$",
                        re.IGNORECASE | re.MULTILINE)
    found = {}
    for side, (gate, node) in PAIR_SIDES.items():
        fingers = []
        for match in device.finditer(body):
            drain, gate_net, source = (net.lower() for net in match.group(1, 2, 3))
            if gate_net != gate or {drain, source} != {node, "tail"}:
                continue
            sizes = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", match.group(5))}
            if "m" in sizes or "nf" in sizes:
                raise MeasurementError(f"the {gate} device is folded or repeated, which the offset draw "
                                       f"does not cover: {match.group(0).strip()}")
            try:
                fingers.append(Pair(match.group(4).lower(), float(sizes["w"]), float(sizes["l"]),
                                    float(sizes.get("mult", 1))))
            except (KeyError, ValueError) as error:
                raise MeasurementError(f"the {gate} device has no readable w and l: "
                                       f"{match.group(0).strip()}") from error
        if not fingers:
            raise MeasurementError(f"the comparator has no input device on {gate}")
        if any(finger != fingers[0] for finger in fingers):
            raise MeasurementError(f"the fingers on {gate} differ")
        first = fingers[0]
        found[side] = Pair(first.model, first.width, first.length, first.multiplier * len(fingers))
    if found["p"] != found["n"]:
        raise MeasurementError("the inp and inn devices differ")
    return found["p"]


def probe_lines(pair):
    """A copy of the input device whose own threshold shift is 1 V.

    The kit adds the Pelgrom term to that shift (swx_vth) and scales the sum by its own
    geometry factor into delvto, so the copy's delvto reads the factor for the pair's size.
    """
    return [
        "* threshold probe of the input pair's device",
        ".subckt pair_probe d g",
        f".param sw_vth0_{pair.model} = 1",
        f".param sw_vth0_{pair.model}_mc = 0",
        f"xdevice d g 0 0 {pair.model} w={pair.width:g} l={pair.length:g} mult={pair.multiplier:g}",
        ".ends",
        "xpair_probe vdd vcm pair_probe",
    ]


PROBE_DELVTO = "@m.xpair_probe.xdevice.m{model}[delvto]"


def pelgrom_sigma(slope, factor, pair, geometry):
    """Input-referred offset sigma of the pair: two devices, each slope * factor / sqrt(W L mult)."""
    if not (slope > 0 and geometry > 0 and factor >= 0):
        raise MeasurementError("the kit's threshold mismatch parameters are not positive")
    area = pair.width * pair.length * pair.multiplier
    return math.sqrt(2) * slope * factor * geometry / math.sqrt(area)


def array_deck(header, netlist, pair):
    lines = [
        "* altshift_cdac weights and parasitics, small signal",
        f".include {header}",
        f".include {netlist}",
        ".csparam mim_mismatch = {sw_mm_cmim}",
        ".csparam mim_area = {sw_cap_mim_ca}",
        f".csparam mos_mismatch = {{sw_mm_vth0_{pair.model}}}",
        ".csparam mismatch_scale = {mismatch_factor}",
        "",
        "vdd vdd 0 {vdd}",
        "vvcm vcm 0 {vcm}",
        "",
        "* switches held: rst and lrst open, shift closed (altered to open)",
        "vgrst g_rst 0 0",
        "vgshift g_shift 0 {vcm+vdd}",
        "vlrst lrst 0 0",
        "",
        "* bottom plates, one driven at a time",
    ]
    for g in GROUPS:
        lines.append(f"vb_{g} b_{g} 0 dc 0 ac 0")
    lines += [
        "",
        "* senses: 1 mohm holds a node, 100 megohm leaves it floating at 1 MHz",
    ]
    for node in SENSES:
        lines += [
            f"vsense_{node} sense_{node} 0 dc {SENSE_LEVEL[node]} ac 0",
            f"rsense_{node} {SENSE_NODE[node]} sense_{node} {FLOATING:g}",
        ]
    lines += [
        "",
        "* comparator in reset as the load of top",
        "vclk clk 0 {vdd}",
        "ven en 0 {vdd}",
    ]
    for bit, level in enumerate(trim_bits(TRIM_RESET)):
        lines.append(f"vt{bit} t{bit} 0 {'{vdd}' if level else '0'}")
    bottoms = " ".join(f"b_{g}" for g in ("s1", "s2", "s4", "sx", "b8", "b16", "b32",
                                            "l1", "l2", "l4", "l8", "ld"))
    lines += [
        f"xdac top vcm {bottoms} g_rst g_shift lrst vdd 0 altshift_cdac",
        "xcomp top vcm clk en t0 t1 t2 t3 t4 dout vdd 0 altshift_comparator",
        "",
        *probe_lines(pair),
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def array_sources(joined, held):
    """What each run drives: with the nodes held, every bottom and every sense split and the
    joined top and topl together; with them floating, the groups that weights() steps."""
    if held and joined:
        return {"top": ("vsense_top", "vsense_topl")}
    sources = {g: (f"vb_{g}",) for g in GROUPS if joined or held or g not in LARGE}
    if held:
        sources.update({node: (f"vsense_{node}",) for node in SENSES})
    return sources


def array_runs(spice, supply, common, pair):
    """Steps of top and lnode and the currents of every sense and bottom for 1 V on each source.

    Currents are read as capacitances: {node}_c is the charge that the node's sense takes,
    so a coupling where the node is held and minus its total where it is driven.
    """
    check_errors(spice.command("set numdgt=10"))
    constants = read_values(spice, "print mim_mismatch mim_area mos_mismatch mismatch_scale",
                            ("mim_mismatch", "mim_area", "mos_mismatch", "mismatch_scale"))
    probe = PROBE_DELVTO.format(model=pair.model)
    constants.update(read_values(spice, f"op\nlet pair_geometry = {probe}\nprint pair_geometry",
                                 ("pair_geometry",)))
    check_errors(spice.command("destroy all"))
    omega = 2 * math.pi * AC_FREQUENCY
    results = {}
    for joined, held in ((False, True), (True, True), (True, False), (False, False)):
        gate = common + supply if joined else 0.0
        check_errors(spice.command(f"alter vgshift dc = {gate:.6g}"))
        for node in SENSES:
            check_errors(spice.command(f"alter rsense_{node} = {HELD if held else FLOATING:g}"))
        for name, sources in array_sources(joined, held).items():
            for source in sources:
                check_errors(spice.command(f"alter @{source}[acmag] = 1"))
            lets = [
                "let step_top = real(v(top))",
                "let step_lnode = real(v(xdac.lnode))",
            ]
            lets += [f"let {node}_c = imag(i(vsense_{node}))/{omega:.10g}" for node in SENSES]
            names = ["step_top", "step_lnode"] + [f"{node}_c" for node in SENSES]
            if name in GROUPS:
                lets.append(f"let bottom_c = -imag(i(vb_{name}))/{omega:.10g}")
                names.append("bottom_c")
            command = "\n".join([f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}", *lets,
                                 "print " + " ".join(names)])
            results[(joined, held, name)] = read_values(spice, command, names)
            for source in sources:
                check_errors(spice.command(f"alter @{source}[acmag] = 0"))
            check_errors(spice.command("destroy all"))
    return results, constants


def stray(value, name):
    if value < -STRAY_FLOOR:
        raise MeasurementError(f"coupling {name} {value:.4g} F is negative")
    return max(value, 0.0)


def array_from_runs(results):
    """Array whose steps equal the netlist's, from the capacitances between held nodes.

    With the shift switch open and top, topl and lnode held, each bottom's run gives its
    couplings to the three nodes, and each sense's run the node's total and its couplings to
    the other two. The ground of every node is its total less its couplings. The switch's own
    capacitance changes when it closes, so topl takes the rest of the joined total.
    """
    def held(source, joined=False):
        return results[(joined, True, source)]

    # couplings of every bottom line to the three nodes
    coupling = {g: {node: held(g)[f"{node}_c"] for node in SENSES} for g in GROUPS}
    bridge = held("lnode")["top_c"]
    topl_lnode = held("lnode")["topl_c"]
    top_topl = held("top")["topl_c"]

    # grounds from the totals
    top_parasitic = (-held("top")["top_c"] - sum(coupling[g]["top"] for g in GROUPS)
                     - bridge - top_topl)
    lnode_parasitic = (-held("lnode")["lnode_c"] - sum(coupling[g]["lnode"] for g in GROUPS)
                       - bridge - topl_lnode)
    joined = held("top", joined=True)
    joined_total = -(joined["top_c"] + joined["topl_c"])
    topl_parasitic = (joined_total - top_parasitic - bridge - topl_lnode
                      - sum(coupling[g]["top"] + coupling[g]["topl"] for g in GROUPS))
    bottom_parasitic = {g: stray(held(g)["bottom_c"] - sum(coupling[g].values()), f"{g} to ground")
                        for g in GROUPS}

    for name, value in (("bridge", bridge), ("top", top_parasitic), ("topl", topl_parasitic),
                        ("lnode", lnode_parasitic)):
        if not value > 0:
            raise MeasurementError(f"{name} capacitance {value:.4g} F is not positive")
    for g in GROUPS:
        if not coupling[g][TOP_NODE[g]] > 0:
            raise MeasurementError(f"{g} does not couple to {TOP_NODE[g]}")

    # every group keeps its own measured capacitance, so a miswired unit shows in the weights
    units = {g: np.full(UNITS[g], coupling[g][TOP_NODE[g]] / UNITS[g]) for g in GROUPS}
    strays = {(node, bottom(g)): stray(coupling[g][node], f"{g} to {node}")
              for g in GROUPS for node in SENSES if node != TOP_NODE[g]}
    strays[("top", "topl")] = stray(top_topl, "top to topl")
    strays[("topl", "lnode")] = stray(topl_lnode, "topl to lnode")
    return Array(units, bridge, top_parasitic, topl_parasitic, lnode_parasitic,
                 bottom_parasitic, strays)


def weight_error(array, results):
    """Largest relative difference between the model's steps of top and the netlist's."""
    worst = 0.0
    for joined in (True, False):
        model = weights(array, joined)
        for g, value in model.items():
            measured = results[(joined, False, g)]["step_top"]
            worst = max(worst, abs(value / measured - 1))
    return worst


# comparator trip points on the floating top plate, in the offset bench's deck and timing

class TripBench(OffsetBench):
    def trip(self, code, low, high, joined=True, converting=False):
        steps = max(1, math.ceil(math.log2((high - low) / TRIP_RESOLUTION)))
        return super().trip(code, low, high, steps, joined, converting)

    def trip_about(self, code, low, high, guess, depths, joined=True, converting=False):
        """trip(code, low, high), begun in a window about guess at each depth in turn (see window_near)."""
        steps = max(1, math.ceil(math.log2((high - low) / TRIP_RESOLUTION)))
        for depth in depths:
            window_low, window_high, _ = window_near(low, high, steps, guess, depth)
            try:
                return super().trip(code, window_low, window_high, steps - depth + 1, joined, converting)
            except OutsideRange:
                pass
        return super().trip(code, low, high, steps, joined, converting)

    def integration_time(self):
        """Time from eval rising to the latch nodes leaving vdd, with inp 1 mV above inn."""
        self.set_code(TRIM_RESET)
        self.set_load(True)
        check_errors(self.spice.command(f"alter vinn dc = {self.common - 1e-3:.9g}"))
        evaluation = evaluations(1, joined=True)[0]
        check_errors(self.spice.command(
            "save v(xcomp.eval) v(xcomp.reg_p) v(xcomp.reg_n)\n"
            f"tran {self.tstep:g} {read_times(1, joined=True)[0]:g} 0 {self.tmax:g}"))
        start = f"{evaluation - 2e-9:g}"
        high = 0.5 * self.supply
        low = 0.9 * self.supply
        command = "\n".join([
            "let latch = (v(xcomp.reg_p) + v(xcomp.reg_n))/2",
            f"meas tran eval_rise when v(xcomp.eval)={high:.6g} rise=1 from={start}",
            f"meas tran latch_fall when latch={low:.6g} fall=1 from={start}",
            "let integration = latch_fall - eval_rise",
            "print integration",
        ])
        lines = self.spice.command(command)
        for line in lines:
            if "failed" in line.lower() or "out of interval" in line.lower():
                raise MeasurementError(f"ngspice: {line.strip()}")
        check_errors(lines)
        value = parse_value(lines, "integration")
        check_errors(self.spice.command("destroy all"))
        self.runs += 1
        if not 0 < value < 0.5 * PERIOD:
            raise MeasurementError(f"integration time {value:.3g} s is outside the half period")
        return value

    def measure(self):
        """Trips at the reset code, both ends and every single bit, the small-side trip and the
        joined trip at the reset code with hiz_large falling as at the join."""
        trips = {16: self.trip_about(16, -TRIP_SPAN, TRIP_SPAN, 0.0, (3, 2))}
        trips[0] = self.trip_about(0, trips[16] - TRIP_SPAN, trips[16], trips[16] - REACH, (2,))
        trips[31] = self.trip_about(31, trips[16], trips[16] + TRIP_SPAN, trips[16] + REACH, (2,))
        step = (trips[16] - trips[0]) / 16
        for code in (1, 2, 4, 8):
            trips[code] = self.trip(code, trips[0] - TRIP_MARGIN, trips[0] + 2 * code * step + TRIP_MARGIN)
        small = self.trip_about(16, -SMALL_SPAN, SMALL_SPAN, trips[16] + SMALL_SHIFT, (3,), joined=False)
        centre = self.trip_about(16, trips[16] - CENTRE_SPAN, trips[16] + CENTRE_SPAN, trips[16] + CENTRING,
                                 (4, 3), converting=True) - trips[16]
        try:
            comparator = Comparator.from_trips(trips, small - trips[16], centre)
        except ValueError as error:
            raise MeasurementError(str(error)) from error
        return comparator, trips, small


# comparator noise

def noise_deck(header, netlist_text):
    """The comparator biased as at the start of evaluation: clk low, en high, and the
    integration and latch nodes held at vdd by noiseless 10 ohm resistors."""
    body = subckt_text(netlist_text, "altshift_comparator")
    for node in ("int_p", "int_n", "reg_p", "reg_n"):
        if not re.search(rf"\s{node}\s", body):
            raise MeasurementError(f"the comparator has no node {node}")
    body = re.sub(r"(\.subckt\s+)altshift_comparator(\s)", r"\1altshift_comparator_open\2", body,
                  count=1, flags=re.IGNORECASE)
    holds = "\n".join(f"rhold_{node} {node} vdd 10 noisy=0" for node in ("int_p", "int_n", "reg_p", "reg_n"))
    body = re.sub(r"^(\s*\.ends\b)", holds + r"\n\1", body, count=1, flags=re.IGNORECASE | re.MULTILINE)
    others = netlist_text.replace(subckt_text(netlist_text, "altshift_comparator"), "")
    lines = [
        "* altshift_comparator input-referred noise at the start of evaluation",
        f".include {header}",
        others,
        body,
        ".options sparse",
        "vdd vdd 0 {vdd}",
        "vinp inp 0 dc {vcm} ac 1",
        "vinn inn 0 dc {vcm}",
        "vclk clk 0 0",
        "ven en 0 {vdd}",
    ]
    for bit, level in enumerate(trim_bits(TRIM_RESET)):
        lines.append(f"vt{bit} t{bit} 0 {'{vdd}' if level else '0'}")
    lines += [
        "xcomp inp inn clk en t0 t1 t2 t3 t4 dout vdd 0 altshift_comparator_open",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


NOISE_START = 1e3
NOISE_STOP = 1e12
NOISE_POINTS = 20


def noise_density(spice, workdir):
    """Input-referred noise density (V/sqrt(Hz)) against frequency from .noise."""
    listing = workdir / "noise.txt"
    if listing.exists():
        listing.unlink()
    lines = spice.command(f"noise v(xcomp.int_p, xcomp.int_n) vinp dec {NOISE_POINTS} "
                          f"{NOISE_START:g} {NOISE_STOP:g}")
    check_errors(lines)
    check_errors(spice.command(f"setplot noise1\nwrdata {listing.name} inoise_spectrum"))
    if not listing.exists():
        raise MeasurementError("ngspice wrote no noise listing")
    return parse_spectrum(listing.read_text())


def parse_spectrum(text):
    """Rows 'frequency density' of an ngspice wrdata listing."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasurementError(f"garbled noise listing: {line.strip()}")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError as error:
            raise MeasurementError(f"garbled noise listing: {line.strip()}") from error
    if len(rows) < 10:
        raise MeasurementError("the noise listing has too few points")
    frequency, density = np.array(rows).T
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(np.diff(frequency) > 0)):
        raise MeasurementError("the noise listing holds a bad value")
    return frequency, density


def integrated_noise(frequency, density, integration):
    """rms of the noise integrated for a time T: the one-sided density through |sinc(f T)|^2."""
    if not integration > 0:
        raise ValueError("integration time must be positive")
    response = np.sinc(frequency * integration) ** 2
    variance = np.trapezoid(density ** 2 * response, frequency)
    return math.sqrt(variance)


# every parameter of the model at one corner

@dataclass
class BlockParameters:
    array: Array
    weight_error: float
    sigma_unit: float
    sigma_bridge: float
    sigma_offset: float
    comparator: Comparator
    trips: dict
    small_trip: float
    integration: float
    transients: int


def run_deck(workdir, name, text, measure):
    path = workdir / f"{name}.sp"
    path.write_text(text)
    spice = Ngspice(path, workdir, workdir / f"{name}.log")
    try:
        return measure(spice)
    finally:
        spice.close()


def block_parameters(workdir, header, netlist, supply, common):
    """The model's array, mismatch, trip points and comparator noise from the corner's netlists."""
    netlist_text = netlist.read_text()
    missing = missing_cells(netlist_text)
    if missing:
        raise MeasurementError("the bench's netlist lacks " + ", ".join(missing))

    # array weights and parasitics, and the kit's mismatch constants
    pair = input_pair(netlist_text)
    results, constants = run_deck(workdir, "array", array_deck(header, netlist, pair),
                                  lambda spice: array_runs(spice, supply, common, pair))
    array = array_from_runs(results)
    mismatch = weight_error(array, results)
    if mismatch > WEIGHT_TOLERANCE:
        raise MeasurementError(f"the model's array is {mismatch:.2%} off the netlist's steps")
    unit_area = array.unit_mean() / constants["mim_area"]
    sigma_unit = constants["mim_mismatch"] / math.sqrt(unit_area)
    sigma_bridge = constants["mim_mismatch"] / math.sqrt(array.bridge / constants["mim_area"])
    sigma_offset = pelgrom_sigma(constants["mos_mismatch"], constants["mismatch_scale"], pair,
                                 constants["pair_geometry"])

    # comparator trip points and integration time
    def trips(spice):
        bench = TripBench(spice, supply, common)
        measured = bench.measure()
        return measured, bench.integration_time(), bench.runs

    (comparator, trip, small), integration, transients = run_deck(
        workdir, "trip", offset_deck(header, netlist), trips)

    # comparator noise
    frequency, density = run_deck(workdir, "noise", noise_deck(header, netlist_text),
                                  lambda spice: noise_density(spice, workdir))
    comparator.noise = integrated_noise(frequency, density, integration)

    return BlockParameters(array, mismatch, sigma_unit, sigma_bridge, sigma_offset, comparator, trip, small,
                           integration, transients)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_bench(name, main):
    """Runs a command bench; any failed run, parse or solve exits non-zero with its reason."""
    try:
        main()
    except (MeasurementError, KeyError, OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


@dataclass
class Corner:
    workdir: pathlib.Path
    header: pathlib.Path
    netlist: pathlib.Path
    supply: float
    celsius: float
    vref: float
    common: float


def corner_from_environment(environment=os.environ):
    """The corner of a command bench. Where the netlist holds the schematic of a drawn cell, as
    with signoff's --schematic, the netlist is a copy with that cell's estimated loads."""
    def path(name):
        return pathlib.Path(environment[name]).resolve()

    workdir, netlist = path("SIGNOFF_DIR"), path("SIGNOFF_NETLIST")
    text = netlist.read_text()
    loaded = with_schematic_loads(text, pathlib.Path(__file__).resolve().parents[1] / "cells")
    if loaded != text:
        netlist = workdir / "cells_with_loads.spice"
        netlist.write_text(loaded)
    return Corner(workdir, path("SIGNOFF_HEADER"), netlist,
                  float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]),
                  float(environment["SIGNOFF_VREF"]), float(environment["SIGNOFF_VCM"]))
