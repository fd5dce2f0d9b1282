import pytest

from altshift import offset


def comparator(trip_of_code):
    """A noiseless comparator whose trip depends on the trim code."""
    return lambda code: (lambda difference: difference > trip_of_code(code))


def linear_trim(offset_mv, step_mv):
    return lambda code: (offset_mv + (code - 16) * step_mv) * 1e-3


# bisection

def test_bisection_finds_known_trip():
    decide = comparator(lambda code: 3.7e-3)(16)
    trip = offset.bisect_trip(decide, -32e-3, 32e-3, 14)
    assert trip == pytest.approx(3.7e-3, abs=8e-6)


def test_bisection_sign_follows_dout():
    # dout = 1 above the trip: a trip at -2 mV must come out negative
    decide = comparator(lambda code: -2e-3)(16)
    assert offset.bisect_trip(decide, -32e-3, 32e-3, 12) == pytest.approx(-2e-3, abs=2e-5)


def test_bisection_refuses_trip_outside_range():
    decide = comparator(lambda code: 50e-3)(16)
    with pytest.raises(offset.MeasurementError):
        offset.bisect_trip(decide, -32e-3, 32e-3, 10)
    decide = comparator(lambda code: -50e-3)(16)
    with pytest.raises(offset.MeasurementError):
        offset.bisect_trip(decide, -32e-3, 32e-3, 10)


@pytest.mark.parametrize("depth", [2, 3, 4])
@pytest.mark.parametrize("trip_mv", [-13.3, -5.0, -0.01, 0.0, 2.7, 7.99])
def test_window_ends_in_the_bracket_of_the_whole_range(trip_mv, depth):
    decide = comparator(lambda code: trip_mv * 1e-3)(16)
    low, high, steps = offset.window_near(-32e-3, 32e-3, 10, trip_mv * 1e-3 + 1e-3, depth)
    assert high - low == pytest.approx(64e-3 / 2 ** (depth - 1))
    assert steps == 11 - depth
    whole = offset.bisect_trip(decide, -32e-3, 32e-3, 10)
    assert offset.bisect_trip(decide, low, high, steps) == pytest.approx(whole, abs=1e-15)


def test_window_stays_inside_the_range():
    assert offset.window_near(-48e-3, 48e-3, 9, -60e-3, 3) == pytest.approx((-48e-3, -24e-3, 7))
    assert offset.window_near(-48e-3, 48e-3, 9, 60e-3, 3) == pytest.approx((24e-3, 48e-3, 7))


# trim search

def run_search(trip_of_code):
    decide = comparator(trip_of_code)
    return offset.trim_search(lambda code: [decide(code)(0.0)] * offset.VOTES)


def test_search_raises_code_for_negative_offset():
    # trip -5 mV at code 16 with 0.75 mV steps: code 22 is the last one below zero
    code, history = run_search(linear_trim(-5.0, 0.75))
    assert code == 22
    assert [trial for trial, _, _ in history] == [16, 24, 20, 22, 23]


def test_search_lowers_code_for_positive_offset():
    code, _ = run_search(linear_trim(5.0, 0.75))
    assert code == 9
    assert linear_trim(5.0, 0.75)(code) < 0 < linear_trim(5.0, 0.75)(code + 1)


def test_search_residual_within_one_step():
    for offset_mv in (-11.0, -6.3, -0.2, 0.0, 0.4, 4.1, 11.0):
        code, _ = run_search(linear_trim(offset_mv, 0.75))
        assert abs(linear_trim(offset_mv, 0.75)(code)) <= 0.75e-3 + 1e-12


def test_search_majority_overrules_one_vote():
    votes = {16: [1, 0, 1], 24: [0, 1, 0], 20: [0, 0, 1], 18: [1, 1, 0], 19: [1, 1, 1]}
    code, history = offset.trim_search(lambda code: votes[code])
    assert code == 19
    assert [keep for _, _, keep in history] == [True, False, False, True, True]


def test_majority():
    assert offset.majority([1, 1, 0]) and offset.majority([0, 1, 1])
    assert not offset.majority([0, 0, 1]) and not offset.majority([1, 0, 0])
    with pytest.raises(ValueError):
        offset.majority([1, 0])


def test_majority_of_votes_stopped_early():
    assert offset.majority([1, 1], 3) and not offset.majority([0, 0], 3)
    with pytest.raises(ValueError):
        offset.majority([1, 0], 3)
    with pytest.raises(ValueError):
        offset.majority([1, 1, 0, 1], 3)


def test_search_takes_the_third_vote_only_when_two_disagree():
    class Votes(offset.OffsetBench):
        def __init__(self):
            self.taken = []

        def decisions(self, code, difference, votes=1, joined=True, converting=False):
            self.taken.append(votes)
            return [True, code == 16, False][:votes]

    bench = Votes()
    assert bench.votes(24) == [True, False, False] and bench.taken == [2, 3]
    bench = Votes()
    assert bench.votes(16) == [True, True] and bench.taken == [2]


# cover

def test_cover_uses_up_reach_for_negative_offset():
    # up reach 10 mV, down reach 20 mV: the side must follow the sign
    assert offset.cover(-4e-3, -24e-3, -4e-3, 6e-3) == pytest.approx(-0.4)


def test_cover_uses_down_reach_for_positive_offset():
    assert offset.cover(4e-3, -16e-3, 4e-3, 14e-3) == pytest.approx(0.2)


def test_cover_sides_swapped():
    assert offset.cover(4e-3, -6e-3, 4e-3, 24e-3) == pytest.approx(0.4)
    assert offset.cover(-4e-3, -14e-3, -4e-3, 16e-3) == pytest.approx(-0.2)


def test_cover_needs_the_measured_side():
    with pytest.raises(offset.MeasurementError):
        offset.cover(-4e-3, -24e-3, -4e-3, None)
    with pytest.raises(offset.MeasurementError):
        offset.cover(4e-3, None, 4e-3, 14e-3)


def test_cover_refuses_reversed_trim():
    with pytest.raises(offset.MeasurementError):
        offset.cover(-4e-3, None, -4e-3, -8e-3)


# bench figures on a synthetic comparator

class FakeBench(offset.OffsetBench):
    def __init__(self, trip_of_code, small_mv, centre_mv=0.0):
        self.trip_of_code = trip_of_code
        self.small_mv = small_mv
        self.centre_mv = centre_mv
        self.runs = 0

    def decisions(self, code, difference, votes=1, joined=True, converting=False):
        self.runs += 1
        trip = self.trip_of_code(code) if joined else self.small_mv * 1e-3
        if joined and converting:
            trip += self.centre_mv * 1e-3
        return [difference > trip] * votes


@pytest.mark.parametrize("offset_mv", [-6.2, 5.3])
def test_figures_of_known_comparator(offset_mv):
    bench = FakeBench(linear_trim(offset_mv, 0.8), small_mv=-9.5)
    figures, _ = bench.measure()
    assert figures["pre_mv"] == pytest.approx(offset_mv, abs=0.04)
    reach = 15 * 0.8 if offset_mv < 0 else 16 * 0.8
    assert figures["cover"] == pytest.approx(offset_mv / reach, abs=0.01)
    assert figures["small_mv"] == pytest.approx(-9.5, abs=0.05)
    # the search stops on the last code whose trip is still below zero
    last_below = max(c for c in range(32) if linear_trim(offset_mv, 0.8)(c) < 0)
    residual = abs(linear_trim(offset_mv, 0.8)(last_below)) * 1e3
    assert figures["trim_code"] == last_below
    assert figures["post_mv"] == pytest.approx(residual, abs=0.05)
    assert figures["post_mv"] <= 0.8


def test_centring_moves_only_the_conversion_trip():
    trip = linear_trim(-6.2, 0.8)
    figures, _ = FakeBench(trip, -9.5, centre_mv=0.4).measure()
    last_below = max(c for c in range(32) if trip(c) < 0)
    assert figures["trim_code"] == last_below
    assert figures["search_mv"] == pytest.approx(trip(last_below) * 1e3, abs=0.05)
    assert figures["centre_mv"] == pytest.approx(0.4, abs=0.1)
    assert figures["residual_mv"] == pytest.approx(trip(last_below) * 1e3 + 0.4, abs=0.05)
    assert figures["post_mv"] == pytest.approx(abs(figures["residual_mv"]))


def test_figures_with_uneven_steps():
    # larger steps below code 16 than above: the positive offset must use the lower side
    def trip(code):
        return (3.0 + (code - 16) * (1.0 if code < 16 else 0.5)) * 1e-3
    figures, _ = FakeBench(trip, 0.0).measure()
    assert figures["cover"] == pytest.approx(3.0 / 16.0, abs=0.01)


# simulator output

def test_parse_value_takes_the_number():
    lines = ["Doing analysis at TEMP = 27", "dout_0              =  1.799e+00", ""]
    assert offset.parse_value(lines, "dout_0") == pytest.approx(1.799)


def test_parse_value_missing_raises():
    with pytest.raises(offset.MeasurementError):
        offset.parse_value(["Error: measure dout_0 failed"], "dout_0")
    with pytest.raises(offset.MeasurementError):
        offset.parse_value([], "dout_0")


def test_parse_value_garbled_raises():
    with pytest.raises(offset.MeasurementError):
        offset.parse_value(["dout_0 = 1.8e+0x"], "dout_0")
    with pytest.raises(offset.MeasurementError):
        offset.parse_value(["dout_0 = nan"], "dout_0")


def test_simulator_errors_raise():
    with pytest.raises(offset.MeasurementError):
        offset.check_errors(["Error: no such vector dout"])
    with pytest.raises(offset.MeasurementError):
        offset.check_errors(["doAnalyses: TRAN:  Timestep too small"])
    offset.check_errors(["No. of Data Rows : 1234", "Reference value :  1.2e-07"])


def test_logic_level():
    assert offset.logic_level(1.79, 1.8) is True
    assert offset.logic_level(0.01, 1.8) is False
    with pytest.raises(offset.MeasurementError):
        offset.logic_level(0.9, 1.8)


def test_missing_cells():
    netlist = ".subckt altshift_comparator inp inn\n.ends\n.SUBCKT altshift_cdac top\n.ends\n"
    assert offset.missing_cells(netlist) == ["altshift_bootstrap", "altshift_centre"]


def test_trim_bits_lsb_first():
    assert offset.trim_bits(16) == [0, 0, 0, 0, 1]
    assert offset.trim_bits(5) == [1, 0, 1, 0, 0]
    with pytest.raises(ValueError):
        offset.trim_bits(32)


def test_timeline_reads_before_rising_edges():
    # each read falls half a cycle after its evaluation, just ahead of the rising edge
    for joined in (True, False):
        for evaluation, read in zip(offset.evaluations(3, joined), offset.read_times(3, joined)):
            assert 0 < read - evaluation < 0.5 * offset.PERIOD
            assert ((read + offset.READ_MARGIN) / offset.PERIOD) % 1 == pytest.approx(0, abs=1e-9)
    assert offset.evaluations(1, False)[0] > offset.SHIFT_FALL


def test_with_schematics_appends_the_named_cells(tmp_path):
    (tmp_path / "altshift_cdac.spice").write_text(".subckt altshift_cdac top\n.ends\n")
    (tmp_path / "altshift_centre.spice").write_text(".subckt altshift_centre top hiz vss\n.ends\n")
    drawn = "* altshift_comparator, extracted by Magic\n.subckt altshift_comparator inp inn\n.ends\n"
    text = offset.with_schematics(drawn, ["altshift_cdac", "altshift_centre"], tmp_path)
    assert text.startswith(drawn)
    assert offset.missing_cells(text) == ["altshift_bootstrap"]


def test_with_schematics_refuses_a_cell_held_twice_or_missing(tmp_path):
    (tmp_path / "altshift_comparator.spice").write_text(".subckt altshift_comparator inp inn\n.ends\n")
    drawn = ".SUBCKT altshift_comparator inp inn\n.ends\n"
    with pytest.raises(offset.MeasurementError):
        offset.with_schematics(drawn, ["altshift_comparator"], tmp_path)
    with pytest.raises(offset.MeasurementError):
        offset.with_schematics(drawn, ["altshift_bootstrap"], tmp_path)
