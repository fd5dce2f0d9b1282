"""Comparator offset and trim measurement on the array's floating top plate."""

import math
import re
import subprocess

from altshift.loads import with_loads

TRIM_BITS = 5
TRIM_RESET = 16
TRIM_MAX = 2**TRIM_BITS - 1
VOTES = 3

PERIOD = 62.5e-9
EDGE_CLOCK = 0.5e-9
EDGE_DIGITAL = 0.2e-9
SHIFT_RISE = 1e-9
RESET_RISE = 2e-9
RESET_FALL = 0.5 * PERIOD
SHIFT_FALL = 1.5 * PERIOD
READ_MARGIN = 0.5e-9
CLOCK_TO_OUTPUT = 1e-9
GRID_STEP = 0.25e-9
GRID_BEFORE = 0.75e-9
GRID_AFTER = 4e-9

# where the first, narrower bisection windows are placed: the trim's reach either way from code 16
# (9 to 18 mV over the corners), the small-side trip less the joined one (1 to 6 mV below) and
# the centring varactor's move of the joined trip (0.26 to 0.59 mV)
REACH = 14e-3
SMALL_SHIFT = -8e-3
CENTRING = 0.375e-3

NEEDED_CELLS = ("altshift_comparator", "altshift_cdac", "altshift_bootstrap", "altshift_centre")

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasurementError(RuntimeError):
    pass


class OutsideRange(MeasurementError):
    pass


def trim_bits(code):
    if not 0 <= code <= TRIM_MAX:
        raise ValueError(f"trim code {code} outside 0 to {TRIM_MAX}")
    return [(code >> bit) & 1 for bit in range(TRIM_BITS)]


def enable_rise(joined):
    """en rises as from a flip-flop, just after a rising edge.

    It must trail the clock: an en edge that led the rising clock let the latch start an
    evaluation and kicked the floating top plate by 1.6 mV.
    """
    return (PERIOD if joined else 2 * PERIOD) + CLOCK_TO_OUTPUT


def join_fall():
    """hiz_large falls as at the join of a conversion, at the rising edge before the evaluation."""
    return PERIOD + CLOCK_TO_OUTPUT


def evaluations(votes, joined=True):
    first = (PERIOD if joined else 2 * PERIOD) + 0.5 * PERIOD
    return [first + k * PERIOD for k in range(votes)]


def read_times(votes, joined=True):
    return [t + 0.5 * PERIOD - READ_MARGIN for t in evaluations(votes, joined)]


def grid_points(windows):
    """PWL corners every GRID_STEP around each evaluation.

    ngspice restarts with a tenth of the last step after each breakpoint, so corners 0.25 ns
    apart keep the step at 0.13 ns or below while the latch decides, in about four steps a
    corner. Without them the step grew to tmax there and moved the trip by up to 3 mV, while
    the rest of the run needs no such step.
    """
    points = [(0.0, 0)]
    level = 0
    for centre in windows:
        count = int(round((GRID_BEFORE + GRID_AFTER) / GRID_STEP))
        for k in range(count + 1):
            time = centre - GRID_BEFORE + k * GRID_STEP
            if time > points[-1][0]:
                level = 1 - level
                points.append((time, level))
    return points


def majority(decisions, count=None):
    """More than half of count votes say dout = 1.

    The votes may stop once they settle the majority, as two equal votes of three do.
    """
    count = len(decisions) if count is None else count
    if count % 2 == 0 or not decisions or len(decisions) > count:
        raise ValueError("a majority needs an odd number of decisions")
    ones = sum(1 for d in decisions if d)
    if 2 * ones > count:
        return True
    if 2 * (len(decisions) - ones) > count:
        return False
    raise ValueError(f"{len(decisions)} of {count} votes leave the majority open")


def logic_level(volts, supply):
    """dout as a bit, refusing a level that is neither low nor high."""
    if volts > 0.8 * supply:
        return True
    if volts < 0.2 * supply:
        return False
    raise MeasurementError(f"dout at {volts:.3f} V is not a clean decision")


def bisect_trip(decide, low, high, steps):
    """Trip point of decide(dv) -> bool (True above the trip) inside [low, high].

    The trip must lie strictly inside the bracket: a side that never changes its
    answer means the search range was too small.
    """
    start_low, start_high = low, high
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if decide(middle):
            high = middle
        else:
            low = middle
    if low == start_low or high == start_high:
        raise OutsideRange(
            f"trip outside the search range {start_low * 1e3:.1f} to {start_high * 1e3:.1f} mV")
    return 0.5 * (low + high)


def window_near(low, high, steps, guess, depth):
    """A narrower bisection range about guess, with its steps, that ends where [low, high] would.

    The window is two adjacent nodes of the bisection of [low, high] at depth, whose common edge
    is the node edge nearest guess. A trip inside it meets the same probes after the first and
    ends in the same final bracket, in depth - 1 fewer runs.
    """
    width = (high - low) / 2**depth
    edge = low + width * min(max(round((guess - low) / width), 1), 2**depth - 1)
    return edge - width, edge + width, steps - depth + 1


def trim_search(decide_votes, start=TRIM_RESET):
    """The sequencer's search: MSB first, each bit kept when the majority says dout = 1.

    decide_votes(code) returns the list of decisions taken at that trial code with
    inp and inn both at vcm.
    """
    if start != 1 << (TRIM_BITS - 1):
        raise ValueError("the search starts from the reset value, the MSB alone")
    code = 0
    history = []
    for bit in reversed(range(TRIM_BITS)):
        trial = code | (1 << bit)
        votes = decide_votes(trial)
        keep = majority(votes, VOTES)
        history.append((trial, list(votes), keep))
        if keep:
            code = trial
    return code, history


def cover(pre, trip_down, trip_centre, trip_up):
    """pre over the trim's reach on the side that the offset needs, signed like pre.

    A negative trip needs the code to go up, so its reach is trip(31) - trip(16);
    a positive one uses trip(16) - trip(0).
    """
    if pre < 0:
        if trip_up is None:
            raise MeasurementError("trip at the top code is missing")
        reach = trip_up - trip_centre
    else:
        if trip_down is None:
            raise MeasurementError("trip at the bottom code is missing")
        reach = trip_centre - trip_down
    if not reach > 0:
        raise MeasurementError(f"trim reach {reach * 1e3:.3f} mV on the needed side is not positive")
    return pre / reach


def parse_value(lines, name):
    """The last 'name = number' in ngspice output; missing or garbled raises."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)")
    found = None
    for line in lines:
        match = pattern.match(line)
        if match:
            found = match.group(1)
    if found is None:
        raise MeasurementError(f"no value for {name} in the simulator output")
    if not re.fullmatch(_NUMBER, found):
        raise MeasurementError(f"value for {name} is not a number: {found!r}")
    value = float(found)
    if not math.isfinite(value):
        raise MeasurementError(f"value for {name} is not finite")
    return value


def check_errors(lines):
    for line in lines:
        text = line.strip().lower()
        if text.startswith("error") or " error" in text and "reference value" not in text:
            raise MeasurementError(f"ngspice: {line.strip()}")
        if "timestep too small" in text or "singular matrix" in text:
            raise MeasurementError(f"ngspice: {line.strip()}")


def defined_cells(netlist_text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {name.lower() for name in
            re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.IGNORECASE | re.MULTILINE)}


def missing_cells(netlist_text, cells=NEEDED_CELLS):
    defined = defined_cells(netlist_text)
    return [cell for cell in cells if cell not in defined]


def with_schematics(netlist_text, cells, folder):
    """The netlist with each named cell appended from folder/CELL.spice.

    A configuration that signs off one drawn cell lists that cell alone, so its benches take
    the others from their schematics, each with its estimated loads where it has a loads file.
    A named cell that the netlist already holds is refused.
    """
    present = defined_cells(netlist_text)
    texts = [netlist_text.rstrip("\n")]
    for cell in cells:
        if cell.lower() in present:
            raise MeasurementError(f"{cell} is in the bench's netlist already")
        path = folder / f"{cell}.spice"
        if not path.is_file():
            raise MeasurementError(f"there is no schematic {path}")
        texts += [f"* {cell}, schematic", with_loads(path.read_text(), cell, folder).rstrip("\n")]
    return "\n".join(texts) + "\n"


def format_figures(figures):
    return "\n".join(f"{name} = {value:.6g}" for name, value in figures.items())


def deck(header, netlist):
    grid = grid_points(sorted(set(evaluations(VOTES, True) + evaluations(1, False))))
    clock = (f"pulse({{vdd}} 0 {RESET_FALL:g} {EDGE_CLOCK:g} {EDGE_CLOCK:g} "
             f"{0.5 * PERIOD - EDGE_CLOCK:g} {PERIOD:g})")
    lines = [
        "* altshift comparator offset on the joined array",
        f".include {header}",
        f".include {netlist}",
        "",
        "vdd vdd 0 {vdd}",
        "",
        "* pins: vref and vcm through 50 ohm with 10 pF, inn on its own vcm source",
        "vvref vref_source 0 {vref}",
        "rvref vref_source vref 50",
        "cvref vref 0 10p",
        "vvcm vcm_source 0 {vcm}",
        "rvcm vcm_source vcm 50",
        "cvcm vcm 0 10p",
        "vinn inn_source 0 dc {vcm}",
        "rinn inn_source inn 50",
        "cinn inn 0 10p",
        "vvin vin_source 0 {vcm}",
        "rvin vin_source vin 1k",
        "",
        "* controls",
        f"vclk clk_source 0 {clock}",
        "rclk clk_source clk 100",
        f"vshift shift_source 0 {shift_wave(joined=True)}",
        "rshift shift_source shift 100",
        f"vrst rst_source 0 pwl(0 0 {RESET_RISE:g} 0 {RESET_RISE + EDGE_DIGITAL:g} {{vdd}} "
        f"{RESET_FALL:g} {{vdd}} {RESET_FALL + EDGE_DIGITAL:g} 0)",
        "rrst rst_source rst 100",
        "rlrst rst_source lrst 100",
        "rph 0 ph 100",
        f"ven en_source 0 {enable_wave(joined=True)}",
        "ren en_source en 100",
    ]
    for bit, level in enumerate(trim_bits(TRIM_RESET)):
        lines.append(f"vt{bit} t{bit}_source 0 dc {{{level}*vdd}}")
        lines.append(f"rt{bit} t{bit}_source t{bit} 100")
    lines += [
        "",
        "* mid-scale: B32 on vref, every other bottom plate on vss",
        "xboot vin vcm ph rst shift g_rst g_shift 0 0 0 0 0 0 vref vdd 0 altshift_bootstrap",
        "xdac top vcm 0 0 0 0 0 0 vref 0 0 0 0 0 g_rst g_shift lrst vdd 0 altshift_cdac",
        "xcomp top inn clk en t0 t1 t2 t3 t4 dout vdd 0 altshift_comparator",
        "xcentre top hiz 0 altshift_centre",
        f"vhiz hiz_source 0 {hiz_wave(joined=True, converting=False)}",
        "rhiz hiz_source hiz 100",
        "",
        "* time step grid, no connection to the circuit",
        "vgrid grid 0 pwl(" + " ".join(f"{t:.4g} {v}" for t, v in grid) + ")",
        "rgrid grid 0 1meg",
        "",
        ".options reltol=1e-5",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def enable_wave(joined):
    rise = enable_rise(joined)
    return f"pwl(0 0 {rise:g} 0 {rise + EDGE_DIGITAL:g} {{vdd}})"


def hiz_wave(joined, converting):
    """hiz_large: low through the trim search, high on the small side, falling at the join."""
    if not joined:
        return "pwl(0 {vdd} 1 {vdd})"
    if not converting:
        return "pwl(0 0 1 0)"
    fall = join_fall()
    return f"pwl(0 {{vdd}} {fall:g} {{vdd}} {fall + EDGE_DIGITAL:g} 0)"


def shift_wave(joined):
    rise = f"0 0 {SHIFT_RISE:g} 0 {SHIFT_RISE + EDGE_DIGITAL:g} {{vdd}}"
    if joined:
        return f"pwl({rise})"
    return f"pwl({rise} {SHIFT_FALL:g} {{vdd}} {SHIFT_FALL + EDGE_DIGITAL:g} 0)"


class Ngspice:
    """One ngspice process in pipe mode, so that every run shares one mismatch draw."""

    MARK = "@@altshift_done"

    def __init__(self, deck_path, workdir, log_path=None):
        self.log = open(log_path, "w") if log_path else None
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck_path)], cwd=workdir, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        check_errors(self.command("set num_threads=1"))

    def command(self, text):
        self.process.stdin.write(f"{text}\necho {self.MARK}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise MeasurementError("ngspice stopped: " + " | ".join(lines[-5:]))
            if self.log:
                self.log.write(line)
            if line.strip() == self.MARK:
                return lines
            lines.append(line.rstrip("\n"))

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
        if self.log:
            self.log.close()


class OffsetBench:
    def __init__(self, spice, supply, common, tstep=0.1e-9, tmax=1e-9):
        self.spice = spice
        self.supply = supply
        self.common = common
        self.tstep = tstep
        self.tmax = tmax
        self.code = None
        self.joined = True
        self.hiz = (True, False)
        self.runs = 0

    def set_code(self, code):
        if code == self.code:
            return
        for bit, level in enumerate(trim_bits(code)):
            check_errors(self.spice.command(f"alter vt{bit} dc = {level * self.supply:.6g}"))
        self.code = code

    def alter_wave(self, source, wave):
        points = wave.replace("{vdd}", f"{self.supply:.6g}")[len("pwl("):-1]
        check_errors(self.spice.command(f"alter @{source}[pwl] = [ {points} ]"))

    def set_load(self, joined, converting=False):
        if joined != self.joined:
            self.alter_wave("vshift", shift_wave(joined))
            self.alter_wave("ven", enable_wave(joined))
            self.joined = joined
        hiz = (joined, converting and joined)
        if hiz != self.hiz:
            self.alter_wave("vhiz", hiz_wave(*hiz))
            self.hiz = hiz

    def decisions(self, code, difference, votes=1, joined=True, converting=False):
        """dout at the rising edges after each evaluation, with inn set to vcm less difference.

        inp is on the top plate as its reset leaves it, below vcm by the reset switch's charge
        injection, so difference is referred to that level and not to inp - inn (the trim_match
        bench adds a resistor that can hold top at vcm instead).

        converting lets hiz_large fall before the evaluation, as at the join of a conversion,
        where the centring varactor moves top; the trim search runs with it low.
        """
        self.set_code(code)
        self.set_load(joined, converting)
        check_errors(self.spice.command(f"alter vinn dc = {self.common - difference:.9g}"))
        times = read_times(votes, joined)
        lines = self.spice.command(
            f"save dout\ntran {self.tstep:g} {times[-1] + READ_MARGIN:g} 0 {self.tmax:g}")
        check_errors(lines)
        results = []
        for k, time in enumerate(times):
            name = f"dout_{k}"
            lines = self.spice.command(f"meas tran {name} find v(dout) at={time:g}")
            check_errors(lines)
            results.append(logic_level(parse_value(lines, name), self.supply))
        check_errors(self.spice.command("destroy all"))
        self.runs += 1
        return results

    def decide(self, code, joined=True, converting=False):
        return lambda difference: self.decisions(code, difference, 1, joined, converting)[0]

    def trip(self, code, low, high, steps, joined=True, converting=False):
        return bisect_trip(self.decide(code, joined, converting), low, high, steps)

    def trip_within(self, code, low, high, steps, guess, depths, joined=True, converting=False):
        """The bisection of [low, high], begun in a window about guess at each depth in turn.

        A window that misses the trip costs its runs and the next one is tried, the whole range last.
        """
        for depth in depths:
            try:
                return self.trip(code, *window_near(low, high, steps, guess, depth), joined, converting)
            except OutsideRange:
                pass
        return self.trip(code, low, high, steps, joined, converting)

    def trip_near(self, code, guess, width, steps, low, high, wide_steps, depths=(), place=None,
                  converting=False):
        """Bisection around a prediction, repeated over the whole range if it misses.

        The narrower windows are placed about place, guess where none is given.
        """
        place = guess if place is None else place
        try:
            return self.trip_within(code, guess - width, guess + width, steps, place, depths,
                                    converting=converting)
        except OutsideRange:
            return self.trip(code, low, high, wide_steps, converting=converting)

    def votes(self, code):
        """The trim search's votes at code with inp = inn.

        A transient is the same up to its stop time whatever follows, so a run that stops once the
        first votes settle the majority gives the votes of the full run. The full run is taken only
        when they disagree.
        """
        votes = self.decisions(code, 0.0, VOTES // 2 + 1)
        if len(set(votes)) == 1:
            return votes
        return self.decisions(code, 0.0, VOTES)

    def measure(self):
        trip_centre = self.trip_within(TRIM_RESET, -32e-3, 32e-3, 10, 0.0, (3, 2))
        pre = trip_centre
        trip_down = trip_up = None
        if pre < 0:
            trip_up = self.trip_within(TRIM_MAX, trip_centre + 2e-3, trip_centre + 26e-3, 8,
                                       trip_centre + REACH, (2,))
            step = (trip_up - trip_centre) / (TRIM_MAX - TRIM_RESET)
        else:
            trip_down = self.trip_within(0, trip_centre - 26e-3, trip_centre - 2e-3, 8,
                                         trip_centre - REACH, (2,))
            step = (trip_centre - trip_down) / TRIM_RESET

        final, history = trim_search(self.votes)
        guess = trip_centre + (final - TRIM_RESET) * step
        trip_search = self.trip_near(final, guess, 3e-3, 7, -32e-3, 32e-3, 11, (2,))
        trip_final = self.trip_near(final, trip_search, 3e-3, 7, -32e-3, 32e-3, 11, (4, 2),
                                    trip_search + CENTRING, converting=True)

        trip_small = self.trip_within(TRIM_RESET, -48e-3, 48e-3, 9, trip_centre + SMALL_SHIFT, (3,),
                                      joined=False)

        figures = {
            "pre_mv": pre * 1e3,
            "post_mv": abs(trip_final) * 1e3,
            "residual_mv": trip_final * 1e3,
            "search_mv": trip_search * 1e3,
            "centre_mv": (trip_final - trip_search) * 1e3,
            "cover": cover(pre, trip_down, trip_centre, trip_up),
            "small_mv": trip_small * 1e3,
            "trim_code": float(final),
        }
        return figures, history
