"""Behavioural model of the altshift converter built on charge conservation."""

import json
import math
from dataclasses import dataclass, field, replace

import numpy as np

from altshift.offset import TRIM_BITS, TRIM_RESET, VOTES, trim_search

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

BITS = 10
CODES = 1 << BITS
SMALL = ("s1", "s2", "s4", "sx")
LARGE = ("b8", "b16", "b32")
LSB_SIDE = ("l1", "l2", "l4", "l8", "ld")
GROUPS = SMALL + LARGE + LSB_SIDE
MSB_SIDE = SMALL + LARGE
UNITS = {"s1": 1, "s2": 2, "s4": 4, "sx": 1, "b8": 8, "b16": 16, "b32": 32,
         "l1": 1, "l2": 2, "l4": 4, "l8": 8, "ld": 1}
TOP_NODE = {**{g: "top" for g in SMALL}, **{g: "topl" for g in LARGE},
            **{g: "lnode" for g in LSB_SIDE}}

# code bit k drives DAC_BITS[k]; sx and ld stay on vss
DAC_BITS = ("l1", "l2", "l4", "l8", "s1", "s2", "s4", "b8", "b16", "b32")

GROUND = "vss"


def bottom(group):
    return f"b_{group}"


def kt_c_noise(capacitance, celsius):
    """rms voltage that a switch leaves on a capacitance when it opens."""
    if capacitance <= 0:
        raise ValueError("kT/C needs a positive capacitance")
    return math.sqrt(BOLTZMANN * (celsius + ZERO_CELSIUS) / capacitance)


class Network:
    """Capacitors between named nodes, ground named vss.

    A step drives some nodes to given voltages and joins others through closed
    switches. Every group of floating nodes keeps the charge that it held in the
    previous state, and the step returns the charge that each driven node took.
    Voltages may be numpy arrays, one entry a sample.
    """

    def __init__(self, capacitors):
        self.capacitors = [(a, b, float(c)) for a, b, c in capacitors if c]
        for a, b, c in self.capacitors:
            if c < 0 or a == b:
                raise ValueError(f"bad capacitor {a} {b} {c}")
        nodes = {GROUND}
        for a, b, _ in self.capacitors:
            nodes.update((a, b))
        self.nodes = sorted(nodes)
        self.neighbours = {node: [] for node in self.nodes}
        for a, b, c in self.capacitors:
            self.neighbours[a].append((b, c))
            self.neighbours[b].append((a, c))

    def charge(self, volts, node):
        total = 0.0
        for other, c in self.neighbours[node]:
            total = total + c * (volts[node] - volts[other])
        return total

    def initial(self):
        return {node: 0.0 for node in self.nodes}

    def step(self, volts, drive, joins=()):
        drive = dict(drive)
        drive.setdefault(GROUND, 0.0)
        for node in drive:
            if node not in self.neighbours:
                raise KeyError(f"no node {node}")

        # groups of joined nodes
        leader = {node: node for node in self.nodes}

        def find(node):
            while leader[node] != node:
                node = leader[node]
            return node

        for a, b in joins:
            leader[find(a)] = find(b)
        members = {}
        for node in self.nodes:
            members.setdefault(find(node), []).append(node)

        # a group with one driven node is driven as a whole
        forced = {}
        for root, group in members.items():
            levels = [drive[n] for n in group if n in drive]
            if levels:
                for node in group:
                    forced[node] = levels[0]
        floating = [root for root, group in members.items() if group[0] not in forced]

        # an island with no capacitor to a driven node keeps its voltages
        anchored = set()
        links = {root: set() for root in floating}
        for root in floating:
            for node in members[root]:
                for other, _ in self.neighbours[node]:
                    if other in forced:
                        anchored.add(root)
                    elif find(other) != root:
                        links[root].add(find(other))
        reached = set(anchored)
        pending = list(anchored)
        while pending:
            for other in links[pending.pop()]:
                if other not in reached:
                    reached.add(other)
                    pending.append(other)
        kept = {}
        for root in floating:
            if root not in reached:
                for node in members[root]:
                    kept[node] = volts[node]
        floating = [root for root in floating if root in reached]
        index = {root: k for k, root in enumerate(floating)}

        # charge conservation on every floating group
        size = len(floating)
        matrix = np.zeros((size, size))
        rhs = [0.0] * size
        for root in floating:
            i = index[root]
            for node in members[root]:
                rhs[i] = rhs[i] + self.charge(volts, node)
                for other, c in self.neighbours[node]:
                    other_root = find(other)
                    if other_root == root:
                        continue
                    matrix[i, i] += c
                    if other in forced:
                        rhs[i] = rhs[i] + c * forced[other]
                    else:
                        matrix[i, index[other_root]] -= c

        new = dict(forced)
        new.update(kept)
        if size:
            columns = np.broadcast_arrays(*[np.asarray(r, dtype=float) for r in rhs])
            solved = np.linalg.solve(matrix, np.stack(columns).reshape(size, -1))
            shape = columns[0].shape
            for root in floating:
                value = solved[index[root]].reshape(shape)
                value = float(value) if value.ndim == 0 else value
                for node in members[root]:
                    new[node] = value

        delta = {node: self.charge(new, node) - self.charge(volts, node) for node in forced}
        return new, delta


def source_charges(network, steps):
    """Charge delivered by each source over steps of (drive, joins).

    drive maps a node to (source, volts). The first step starts from the
    uncharged network.
    """
    volts = network.initial()
    totals = {}
    for drive, joins in steps:
        levels = {node: level for node, (_, level) in drive.items()}
        volts, delta = network.step(volts, levels, joins)
        for node, (source, _) in drive.items():
            totals[source] = totals.get(source, 0.0) + delta[node]
    return totals


@dataclass
class Array:
    """Unit capacitances and the parasitics of altshift_cdac, in farads.

    strays are the couplings that belong to no group (a bottom line to another
    group's top node, top to topl, topl to lnode), keyed by their node pair.
    Mismatch draws leave them and the parasitics as they are.
    """

    units: dict
    bridge: float
    top_parasitic: float = 0.0
    topl_parasitic: float = 0.0
    lnode_parasitic: float = 0.0
    bottom_parasitic: dict = field(default_factory=dict)
    strays: dict = field(default_factory=dict)

    @classmethod
    def ideal(cls, unit):
        return cls({g: np.full(UNITS[g], unit) for g in GROUPS}, 16 * unit / 15)

    def equal_units(self):
        """The same array with every unit at the mean, for figures that compare switching schemes."""
        unit = self.unit_mean()
        units = {g: np.full(UNITS[g], unit) for g in GROUPS}
        return replace(self, units=units)

    def capacitance(self, group):
        return float(np.sum(self.units[group]))

    def unit_mean(self):
        return sum(self.capacitance(g) for g in GROUPS) / sum(UNITS.values())

    def beta(self):
        total = sum(self.capacitance(g) for g in GROUPS)
        return sum(self.bottom_parasitic.get(g, 0.0) for g in GROUPS) / total

    def network(self):
        capacitors = []
        for g in GROUPS:
            capacitors.append((TOP_NODE[g], bottom(g), self.capacitance(g)))
            capacitors.append((bottom(g), GROUND, self.bottom_parasitic.get(g, 0.0)))
        capacitors += [
            ("top", "lnode", self.bridge),
            ("top", GROUND, self.top_parasitic),
            ("topl", GROUND, self.topl_parasitic),
            ("lnode", GROUND, self.lnode_parasitic),
        ]
        capacitors += [(a, b, c) for (a, b), c in self.strays.items()]
        return Network(capacitors)

    def load(self, nodes):
        """Capacitance from the nodes to every other node, all of which are held."""
        return sum(c for a, b, c in self.network().capacitors if (a in nodes) != (b in nodes))

    def lsb_side(self):
        return self.load({"lnode"})

    def top_load(self, joined=True):
        """Capacitance at top with lnode held, the load that the top reset samples."""
        return self.load({"top", "topl"} if joined else {"top"})

    def drawn(self, rng, sigma_unit, sigma_bridge):
        """One mismatch draw: the small side, the large side and the LSB side in turn, every unit its own."""
        units = {}
        for side in (SMALL, LARGE, LSB_SIDE):
            for g in side:
                nominal = np.asarray(self.units[g], dtype=float)
                units[g] = nominal * (1 + sigma_unit * rng.standard_normal(nominal.shape))
        bridge = self.bridge * (1 + sigma_bridge * rng.standard_normal())
        return replace(self, units=units, bridge=bridge,
                       bottom_parasitic=dict(self.bottom_parasitic), strays=dict(self.strays))


def weights(array, joined):
    """Step of top for 1 V on each bottom group, the others held."""
    network = array.network()
    result = {}
    for g in GROUPS:
        if not joined and g in LARGE:
            continue
        drive = {bottom(other): 0.0 for other in GROUPS if joined or other not in LARGE}
        base, _ = network.step(network.initial(), drive, [("top", "topl")] if joined else [])
        drive[bottom(g)] = 1.0
        moved, _ = network.step(base, drive, [("top", "topl")] if joined else [])
        result[g] = moved["top"] - base["top"]
    return result


@dataclass
class Comparator:
    """Trip point of dout (top minus vcm, volts) against the trim code.

    Each trim bit adds its own step, and the sum saturates as trim capacitance is
    added to the integration node: trip = trip_zero + S / (1 + saturation S).
    centre is the rise of the joined trip in conversion, where the centring varactor
    pulls top down at the join; the trim search does not see it.
    """

    trip_zero: float
    bit_steps: tuple
    small_shift: float = 0.0
    noise: float = 0.0
    saturation: float = 0.0
    centre: float = 0.0

    def trip(self, code, joined=True):
        if not 0 <= code < 1 << TRIM_BITS:
            raise ValueError(f"trim code {code} outside the range")
        total = sum(self.bit_steps[b] for b in range(TRIM_BITS) if code >> b & 1)
        level = self.trip_zero + total / (1 + self.saturation * total)
        return level if joined else level + self.small_shift

    def step(self):
        return (self.trip(31) - self.trip(0)) / 31

    def shifted(self, offset):
        """The same comparator with every trip point, joined and small side, moved by offset."""
        return replace(self, trip_zero=self.trip_zero + offset)

    @classmethod
    def from_trips(cls, trips, small_shift=0.0, centre=0.0):
        """Bit steps and saturation that reproduce the trips at codes 0, 1, 2, 4, 8, 16 and 31."""
        from scipy.optimize import brentq

        single = [trips[1 << b] - trips[0] for b in range(TRIM_BITS)]
        full = trips[31] - trips[0]
        if min(single) <= 0 or full <= 0:
            raise ValueError("the trim does not raise the trip point at every bit")

        def steps(saturation):
            return [d / (1 - saturation * d) for d in single]

        def error(saturation):
            total = sum(steps(saturation))
            return total / (1 + saturation * total) - full

        high = 0.999 / max(single)
        low = -0.5 / sum(single)
        if error(low) * error(high) > 0:
            raise ValueError("no saturation reproduces the trip at code 31")
        saturation = brentq(error, low, high, xtol=1e-12)
        return cls(trips[0], tuple(steps(saturation)), small_shift, 0.0, saturation, centre)


def clamp_code(code):
    return np.clip(code, 0, CODES - 1)


@dataclass
class Converter:
    array: Array
    comparator: Comparator
    vref: float = 1.2
    vcm: float = 0.9
    celsius: float = 27.0

    def __post_init__(self):
        self.network = self.array.network()

    def noise_top(self):
        return kt_c_noise(self.array.top_load(), self.celsius)

    def noise_lnode(self):
        return kt_c_noise(self.array.lsb_side(), self.celsius)

    def decide(self, volts, trip, rng):
        level = volts["top"] - self.vcm
        if rng is not None and self.comparator.noise:
            level = level - self.comparator.noise * rng.standard_normal(np.shape(level))
        return level > trip

    def dac_drive(self, code, groups):
        code = np.asarray(code)
        drive = {}
        for bit, g in enumerate(DAC_BITS):
            if g in groups:
                drive[bottom(g)] = self.vref * ((code >> bit) & 1)
        for g in ("sx", "ld"):
            if g in groups:
                drive[bottom(g)] = 0.0 * code
        return drive

    def vref_share(self, delta, code, groups):
        code = np.asarray(code)
        total = 0.0
        for bit, g in enumerate(DAC_BITS):
            if g in groups:
                total = total + delta[bottom(g)] * ((code >> bit) & 1)
        return total

    def calibrate(self, rng=None):
        """Start-up trim search: top reset once at mid-scale, each trim bit by a majority of three."""
        offset = self.noise_top() * rng.standard_normal() if rng is not None else 0.0
        def votes(trial):
            return [bool(self.decide({"top": self.vcm + offset}, self.comparator.trip(trial), rng))
                    for _ in range(VOTES)]

        code, _ = trim_search(votes)
        return code

    def sample(self, vin, rng):
        """Track, then the sampling instant and the opening of the shift switch."""
        network = self.network
        drive = {"top": self.vcm, "topl": self.vcm, "lnode": 0.0}
        drive.update({bottom(g): vin for g in MSB_SIDE})
        drive.update({bottom(g): 0.0 * vin for g in LSB_SIDE})
        volts, _ = network.step(network.initial(), drive, [("top", "topl")])

        # rst and lrst open with their kT/C noise on top and lnode
        if rng is not None:
            shape = np.shape(vin)
            volts["top"] = volts["top"] + self.noise_top() * rng.standard_normal(shape)
            volts["topl"] = volts["top"]
            volts["lnode"] = volts["lnode"] + self.noise_lnode() * rng.standard_normal(shape)

        hold = {bottom(g): vin for g in MSB_SIDE}
        hold.update({bottom(g): 0.0 * vin for g in LSB_SIDE})
        volts, _ = network.step(volts, hold)
        return volts

    def convert(self, vin, trim, rng=None):
        """Codes of one frame for every vin, and the charge drawn from vref."""
        vin = np.asarray(vin, dtype=float)
        network = self.network
        volts = self.sample(vin, rng)
        charge = 0.0

        # small side: S4, S2, S1 with the large bottoms floating
        small_groups = SMALL + LSB_SIDE
        small_trip = self.comparator.trip(trim, joined=False)
        trial = np.full(vin.shape, 0b100, dtype=int)
        segment = np.zeros(vin.shape, dtype=int)
        for position in (2, 1, 0):
            dac = trial << 4
            volts, delta = network.step(volts, self.dac_drive(dac, small_groups))
            charge = charge + self.vref_share(delta, dac, small_groups)
            kept = ~self.decide(volts, small_trip, rng)
            trial = np.where(kept, trial, trial & ~(1 << position))
            if position:
                trial = trial | 1 << (position - 1)
            segment = segment | np.where(kept, 1 << (position + 7), 0)

        # shift: the large side takes D, the small side the first joined test code
        trip = self.comparator.trip(trim) + self.comparator.centre
        test = segment + 64
        for move in (64, 32, 16, 8, 4, 2, 1, None):
            dac = clamp_code(test)
            volts, delta = network.step(volts, self.dac_drive(dac, GROUPS), [("top", "topl")])
            charge = charge + self.vref_share(delta, dac, GROUPS)
            dout = self.decide(volts, trip, rng)
            if move is None:
                break
            test = np.where(dout, test - move, test + move)
        return clamp_code(np.where(dout, test - 1, test)), charge

    def convert_conventional(self, vin):
        """Conventional MSB-first switching on the joined array, ideal comparator, for the charge figure."""
        vin = np.asarray(vin, dtype=float)
        network = self.network
        volts = self.sample(vin, None)
        charge = 0.0
        code = np.zeros(vin.shape, dtype=int)
        for bit in reversed(range(BITS)):
            code = code | 1 << bit
            volts, delta = network.step(volts, self.dac_drive(code, GROUPS), [("top", "topl")])
            charge = charge + self.vref_share(delta, code, GROUPS)
            dout = volts["top"] - self.vcm > 0
            code = np.where(dout, code & ~(1 << bit), code)
        return code, charge


@dataclass
class ModelParameters:
    """Everything that a converter and its mismatch draws need, as benches/model.py reads it."""

    array: Array
    comparator: Comparator
    sigma_unit: float
    sigma_bridge: float
    sigma_offset: float
    vref: float
    vcm: float
    celsius: float

    def converter(self, array=None, comparator=None):
        return Converter(array or self.array, comparator or self.comparator, self.vref, self.vcm,
                         self.celsius)

    def to_json(self):
        array = self.array
        return {
            "array": {
                "units_f": {g: [float(u) for u in array.units[g]] for g in GROUPS},
                "bridge_f": array.bridge,
                "top_parasitic_f": array.top_parasitic,
                "topl_parasitic_f": array.topl_parasitic,
                "lnode_parasitic_f": array.lnode_parasitic,
                "bottom_parasitic_f": {g: array.bottom_parasitic.get(g, 0.0) for g in GROUPS},
                "strays_f": [[a, b, c] for (a, b), c in array.strays.items()],
            },
            "comparator": {
                "trip_zero_v": self.comparator.trip_zero,
                "bit_steps_v": list(self.comparator.bit_steps),
                "small_shift_v": self.comparator.small_shift,
                "noise_v": self.comparator.noise,
                "saturation_per_v": self.comparator.saturation,
                "centre_v": self.comparator.centre,
            },
            "sigma_unit": self.sigma_unit,
            "sigma_bridge": self.sigma_bridge,
            "sigma_offset_v": self.sigma_offset,
            "vref_v": self.vref,
            "vcm_v": self.vcm,
            "celsius": self.celsius,
        }

    @classmethod
    def from_json(cls, data):
        """Parameters from to_json's dictionary; a missing or malformed entry raises."""
        try:
            stored = data["array"]
            units = {g: np.asarray(stored["units_f"][g], dtype=float) for g in GROUPS}
            for g in GROUPS:
                if units[g].shape != (UNITS[g],):
                    raise ValueError(f"group {g} holds {units[g].size} units, not {UNITS[g]}")
            strays = {}
            for a, b, c in stored["strays_f"]:
                strays[(str(a), str(b))] = float(c)
            array = Array(units, float(stored["bridge_f"]), float(stored["top_parasitic_f"]),
                          float(stored["topl_parasitic_f"]), float(stored["lnode_parasitic_f"]),
                          {g: float(stored["bottom_parasitic_f"][g]) for g in GROUPS}, strays)
            trips = data["comparator"]
            steps = tuple(float(v) for v in trips["bit_steps_v"])
            if len(steps) != TRIM_BITS:
                raise ValueError(f"the comparator holds {len(steps)} trim steps, not {TRIM_BITS}")
            comparator = Comparator(float(trips["trip_zero_v"]), steps, float(trips["small_shift_v"]),
                                    float(trips["noise_v"]), float(trips["saturation_per_v"]),
                                    float(trips["centre_v"]))
            result = cls(array, comparator, float(data["sigma_unit"]), float(data["sigma_bridge"]),
                         float(data["sigma_offset_v"]), float(data["vref_v"]), float(data["vcm_v"]),
                         float(data["celsius"]))
        except (KeyError, TypeError) as error:
            raise ValueError(f"the model parameters lack {error}") from error
        values = [result.sigma_unit, result.sigma_bridge, result.sigma_offset, result.vref, result.vcm,
                  result.celsius, array.bridge, comparator.trip_zero, comparator.noise, *steps]
        values += [float(u) for g in GROUPS for u in units[g]]
        if not all(math.isfinite(v) for v in values):
            raise ValueError("the model parameters hold a value that is not finite")
        return result

    def dumps(self):
        return json.dumps(self.to_json(), indent=1)

    @classmethod
    def loads(cls, text):
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ValueError(f"garbled model parameters: {error}") from error
        return cls.from_json(data)


@dataclass
class Draw:
    array: Array
    comparator: Comparator
    trim: int
    codes: np.ndarray
    sndr: float

    def residual(self):
        """Trip point of the joined search in conversion after the trim."""
        return self.comparator.trip(self.trim) + self.comparator.centre

    def pre_trim(self):
        """Trip point at the reset code, where the trim search starts."""
        return self.comparator.trip(TRIM_RESET)


# the mismatch record of benches/model.py
SEED = 1
DRAWS = 200
RANK = 10
POINTS = 4096
CYCLES = 1021
HEADROOM_LSB = 2


def record_input(vref):
    """The coherent sine of the mismatch record, HEADROOM_LSB inside each end of the range."""
    return sine_input(vref, POINTS, CYCLES, vref / 2 - HEADROOM_LSB * vref / CODES)


def mismatch_record(parameters):
    """The draws of the mismatch record and the index of the one at RANK from the lowest SNDR."""
    draws = mismatch_draws(parameters, record_input(parameters.vref), CYCLES, DRAWS, SEED)
    return draws, rank_lowest([draw.sndr for draw in draws], RANK)


def ramp_levels(converter, trim):
    """Noise-free transition levels of codes 1 to 1023, a ramp at LSB/8 and then bisection."""
    lsb = converter.vref / CODES
    return transition_levels(lambda v: converter.convert(v, trim)[0], -8 * lsb, converter.vref + 8 * lsb,
                             lsb / 8)


def mismatch_draws(parameters, vin, cycles, draws, seed):
    """Converts vin once in each of the draws, from one generator seeded with seed.

    A draw takes, in this order: every unit of the small, large and LSB sides, the bridge, the
    comparator's offset (every trip point alike), the kT/C of the trim's reset and its decisions,
    then the record's kT/C and comparator noise.
    """
    rng = np.random.default_rng(seed)
    result = []
    for _ in range(draws):
        array = parameters.array.drawn(rng, parameters.sigma_unit, parameters.sigma_bridge)
        comparator = parameters.comparator.shifted(parameters.sigma_offset * rng.standard_normal())
        converter = parameters.converter(array, comparator)
        trim = converter.calibrate(rng)
        codes, _ = converter.convert(vin, trim, rng)
        result.append(Draw(array, comparator, trim, codes, sndr_db(codes, cycles)))
    return result


def sine_input(vref, points, cycles, amplitude):
    n = np.arange(points)
    return vref / 2 + amplitude * np.sin(2 * np.pi * cycles * n / points)


def sndr_db(codes, cycles):
    """SNDR of a coherent record: the signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 8:
        raise ValueError("sndr needs a record of codes")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    signal = power[cycles]
    rest = power.sum() - signal
    if not rest > 0:
        raise ValueError("the record holds no noise or distortion")
    return 10 * math.log10(signal / rest)


def rank_lowest(values, rank):
    """Index of the value at 0-based rank from the lowest (rank 10 is the eleventh lowest)."""
    values = np.asarray(values, dtype=float)
    if not 0 <= rank < len(values):
        raise ValueError("rank outside the list")
    return int(np.argsort(values, kind="stable")[rank])


def worst_magnitude(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    return float(np.max(np.abs(values)))


def transition_levels(code_of, low, high, step, iterations=24):
    """Input at which the code first reaches each of 1 to 1023, by a ramp and then bisection."""
    ramp = np.arange(low, high + step, step)
    codes = np.maximum.accumulate(code_of(ramp))
    targets = np.arange(1, CODES)
    first = np.searchsorted(codes, targets, side="left")
    if first[-1] >= len(ramp) or first[0] == 0:
        raise ValueError("the ramp does not cover every transition")
    above = ramp[first]
    below = ramp[first - 1]
    for _ in range(iterations):
        middle = 0.5 * (above + below)
        reached = code_of(middle) >= targets
        above = np.where(reached, middle, above)
        below = np.where(reached, below, middle)
    return 0.5 * (above + below)


def dnl(levels):
    """DNL of codes 1 to 1022 from transitions 1 to 1023, end-point LSB."""
    levels = np.asarray(levels, dtype=float)
    width = np.diff(levels)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    return width / lsb - 1


def inl(levels):
    """INL of codes 1 to 1022, the end-point deviation of each code's upper transition."""
    return np.cumsum(dnl(levels))


def power_dbfs(codes):
    """Power of each bin of a coherent record, bin 0 to N/2, in dB relative to a full-scale sine.

    Mid-scale is taken off first, so bin 0 holds the record's offset from it.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 8 or len(codes) % 2:
        raise ValueError("the spectrum needs an even record of codes")
    full_scale = CODES / 2 * len(codes) / 2
    magnitude = np.abs(np.fft.rfft(codes - (CODES - 1) / 2)) / full_scale
    return 20 * np.log10(np.maximum(magnitude, 1e-15))


def sfdr_db(codes, cycles):
    """Signal bin against the largest other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    power[[0, cycles]] = 0.0
    spur = power.max()
    if not spur > 0:
        raise ValueError("the record holds no spur")
    return 10 * math.log10(signal / spur)


def enob(sndr):
    return (sndr - 1.76) / 6.02
