import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from altshift.model import (CODES, CYCLES, GROUPS, MSB_SIDE, POINTS, SMALL, UNITS, Array, Comparator,
                            Converter, ModelParameters, Network, bottom, dnl, enob, inl, kt_c_noise,
                            mismatch_draws, power_dbfs, rank_lowest, record_input, sfdr_db, sine_input,
                            sndr_db, transition_levels, weights, worst_magnitude)
from altshift.offset import MeasurementError
from altshift import spice

CASES = Path(__file__).resolve().parent / "cases"
UNIT = 19.845e-15
VREF = 1.2
VCM = 0.9
LSB = VREF / CODES


def ideal_converter(trip=0.0, small_shift=0.0, noise=0.0):
    comparator = Comparator(trip, (0.0,) * 5, small_shift, noise)
    return Converter(Array.ideal(UNIT), comparator, VREF, VCM, 27.0)


def joined_lsb_at_top(array):
    return weights(array, True)["l1"] * VREF


def centres(codes):
    return (np.asarray(codes) + 0.5) * LSB


# conversion

def test_ideal_array_converts_every_code_centre():
    codes, _ = ideal_converter().convert(centres(np.arange(CODES)), 16)
    assert np.array_equal(codes, np.arange(CODES))


def test_conventional_search_converts_every_code_centre():
    codes, _ = ideal_converter().convert_conventional(centres(np.arange(CODES)))
    assert np.array_equal(codes, np.arange(CODES))


@pytest.mark.parametrize("shift_lsb", [3, -3])
def test_trip_point_shifts_codes_its_own_way(shift_lsb):
    # a trip above vcm needs the dac above vin, so the codes move up
    array = Array.ideal(UNIT)
    trip = shift_lsb * joined_lsb_at_top(array)
    converter = ideal_converter(trip=trip)
    inside = np.arange(200, 800)
    codes, _ = converter.convert(centres(inside), 16)
    assert np.array_equal(codes, inside + shift_lsb)


@pytest.mark.parametrize("offset_lsb", [40, -40])
def test_redundancy_takes_up_a_small_side_offset(offset_lsb):
    array = Array.ideal(UNIT)
    small_lsb = weights(array, False)["s4"] * VREF / 512
    converter = ideal_converter(small_shift=offset_lsb * small_lsb)
    codes, _ = converter.convert(centres(np.arange(CODES)), 16)
    assert np.array_equal(codes, np.arange(CODES))


def test_small_side_offset_past_the_redundancy_breaks_codes():
    array = Array.ideal(UNIT)
    small_lsb = weights(array, False)["s4"] * VREF / 512
    converter = ideal_converter(small_shift=100 * small_lsb)
    codes, _ = converter.convert(centres(np.arange(CODES)), 16)
    assert not np.array_equal(codes, np.arange(CODES))


def test_joined_weights_are_binary():
    step = weights(Array.ideal(UNIT), True)
    for bit, group in enumerate(("l1", "l2", "l4", "l8", "s1", "s2", "s4", "b8", "b16", "b32")):
        assert step[group] / step["l1"] == pytest.approx(2 ** bit, rel=1e-9)


def test_small_side_s4_is_half_the_sampled_side():
    array = Array.ideal(UNIT)
    step = weights(array, False)
    sampled = sum(step[g] for g in SMALL)
    assert step["s4"] / sampled == pytest.approx(0.5, rel=1e-12)


def test_mid_scale_shift_charge_is_below_conventional():
    converter = ideal_converter()
    mid = centres([512])
    _, shifted = converter.convert(mid, 16)
    _, conventional = converter.convert_conventional(mid)
    assert 0 < shifted[0] < conventional[0]


# calibration

@pytest.mark.parametrize("trip_zero, expected", [(-5.3e-3, 10), (-30e-3, 31), (5e-3, 0)])
def test_trim_search_stops_below_zero(trip_zero, expected):
    steps = tuple(0.5e-3 * 2 ** b for b in range(5))
    converter = Converter(Array.ideal(UNIT), Comparator(trip_zero, steps), VREF, VCM, 27.0)
    code = converter.calibrate()
    assert code == expected
    assert converter.comparator.trip(code) < 0 or code == 0


def test_comparator_trip_adds_bit_steps():
    comparator = Comparator(-1e-3, (1e-4, 2e-4, 4e-4, 8e-4, 16e-4), small_shift=5e-3)
    assert comparator.trip(0) == pytest.approx(-1e-3)
    assert comparator.trip(5) == pytest.approx(-1e-3 + 5e-4)
    assert comparator.trip(16, joined=False) == pytest.approx(-1e-3 + 16e-4 + 5e-3)
    with pytest.raises(ValueError):
        comparator.trip(32)


def test_offset_moves_joined_and_small_trips_alike():
    comparator = Comparator(-1e-3, (1e-4, 2e-4, 4e-4, 8e-4, 16e-4), small_shift=5e-3, centre=0.3e-3)
    moved = comparator.shifted(2.5e-3)
    for code in (0, 16, 31):
        assert moved.trip(code) - comparator.trip(code) == pytest.approx(2.5e-3)
        assert moved.trip(code, joined=False) - comparator.trip(code, joined=False) == pytest.approx(2.5e-3)
    assert moved.centre == comparator.centre


# offset and mismatch draws

def kit_like_parameters(sigma_offset):
    steps = (0.75e-3, 1.5e-3, 3.0e-3, 6.0e-3, 12.0e-3)
    comparator = Comparator(-12e-3, steps, -3.6e-3, 212e-6, 5.0, 0.35e-3)
    return ModelParameters(known_array(), comparator, 1.45e-3, 1.4e-3, sigma_offset, VREF, VCM, 27.0)


def test_draws_are_fixed_by_the_seed():
    vin = sine_input(VREF, 256, 61, VREF / 2 - 2 * LSB)
    first = mismatch_draws(kit_like_parameters(1.8e-3), vin, 61, 4, 1)
    second = mismatch_draws(kit_like_parameters(1.8e-3), vin, 61, 4, 1)
    for a, b in zip(first, second):
        assert a.trim == b.trim
        assert a.comparator.trip_zero == b.comparator.trip_zero
        assert np.array_equal(a.codes, b.codes)
        assert np.array_equal(a.array.units["b32"], b.array.units["b32"])


def test_every_draw_has_its_own_offset_and_trim():
    vin = sine_input(VREF, 64, 13, VREF / 2 - 2 * LSB)
    parameters = kit_like_parameters(1.8e-3)
    draws = mismatch_draws(parameters, vin, 13, 200, 1)
    pre_trim = np.array([draw.pre_trim() for draw in draws])
    residual = np.array([draw.residual() for draw in draws])
    assert np.std(pre_trim) == pytest.approx(1.8e-3, rel=0.15)
    assert np.mean(pre_trim) == pytest.approx(parameters.comparator.trip(16), abs=0.4e-3)
    assert len({draw.trim for draw in draws}) >= 5
    assert np.std(residual) < np.std(pre_trim) / 3


def test_draws_without_offset_keep_the_nominal_trips():
    vin = sine_input(VREF, 64, 13, VREF / 2 - 2 * LSB)
    parameters = kit_like_parameters(0.0)
    for draw in mismatch_draws(parameters, vin, 13, 5, 1):
        assert draw.comparator == parameters.comparator


def test_parameters_survive_their_json():
    parameters = kit_like_parameters(1.77e-3)
    found = ModelParameters.loads(parameters.dumps())
    assert found.comparator == parameters.comparator
    assert found.array.strays == parameters.array.strays
    assert found.array.bottom_parasitic == parameters.array.bottom_parasitic
    for g in GROUPS:
        assert np.array_equal(found.array.units[g], parameters.array.units[g])
    assert (found.sigma_offset, found.vref, found.vcm, found.celsius) == (1.77e-3, VREF, VCM, 27.0)
    vin = centres(np.arange(0, CODES, 37))
    assert np.array_equal(found.converter().convert(vin, 16)[0], parameters.converter().convert(vin, 16)[0])


@pytest.mark.parametrize("change", [
    lambda data: data.pop("sigma_offset_v"),
    lambda data: data["array"]["units_f"]["b8"].pop(),
    lambda data: data["comparator"]["bit_steps_v"].pop(),
    lambda data: data["comparator"].update(noise_v=float("nan")),
    lambda data: data["array"]["units_f"].pop("l4"),
])
def test_parameters_refuse_a_missing_or_bad_entry(change):
    data = kit_like_parameters(1.77e-3).to_json()
    change(data)
    with pytest.raises(ValueError):
        ModelParameters.from_json(data)


def test_parameters_refuse_garbled_text():
    with pytest.raises(ValueError):
        ModelParameters.loads(kit_like_parameters(1.77e-3).dumps()[:-40])


def test_pelgrom_sigma_of_the_input_pair():
    pair = spice.Pair("sky130_fd_pr__nfet_01v8", 4.0, 2.0)
    # two devices of 8 um2, each 3.356 mV um / sqrt(8 um2) scaled by the geometry factor
    assert spice.pelgrom_sigma(3.356e-3, 1.0, pair, 1.057185) == pytest.approx(1.774e-3, rel=1e-3)
    wider = spice.Pair("sky130_fd_pr__nfet_01v8", 16.0, 2.0)
    assert spice.pelgrom_sigma(3.356e-3, 1.0, wider, 1.0) == pytest.approx(
        spice.pelgrom_sigma(3.356e-3, 1.0, pair, 1.0) / 2, rel=1e-12)
    with pytest.raises(MeasurementError):
        spice.pelgrom_sigma(0.0, 1.0, pair, 1.0)


def test_input_pair_is_read_from_the_comparator():
    netlist = (ROOT / "cells/altshift_comparator.spice").read_text()
    pair = spice.input_pair(netlist)
    assert pair == spice.Pair("sky130_fd_pr__nfet_01v8", 4.0, 2.0, 1.0)
    deck = spice.array_deck(Path("header.spice"), Path("cells.spice"), pair)
    assert "sw_mm_vth0_sky130_fd_pr__nfet_01v8" in deck
    assert "xdevice d g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 mult=1" in deck


def test_input_pair_counts_the_fingers_of_a_drawn_pair():
    netlist = (ROOT / "cells/altshift_comparator.spice").read_text()
    drawn = netlist.replace(
        "xin_p int_p inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "X7 tail inp int_p vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2\n"
        "X19 int_p inp tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2\n"
        "X20 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=2")
    drawn = drawn.replace(
        "xin_n int_n inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "X8 int_n inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=2\nX9 int_n inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=2")
    assert spice.input_pair(drawn) == spice.Pair("sky130_fd_pr__nfet_01v8", 2.0, 2.0, 2.0)
    # one finger fewer on inn
    with pytest.raises(MeasurementError):
        spice.input_pair(drawn.replace("X9 int_n inn tail", "X9 int_n inn eval"))
    # fingers of unequal width
    with pytest.raises(MeasurementError):
        spice.input_pair(drawn.replace("X19 int_p inp tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2",
                                       "X19 int_p inp tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=3"))


@pytest.mark.parametrize("old, new", [
    ("xin_n int_n inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=2", "xin_n int_n inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=1"),
    ("xin_p int_p inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=2", "xin_p int_q inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=2"),
    ("xin_p int_p inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=2", "xin_p int_p inp tail vss sky130_fd_pr__nfet_01v8 w=4"),
    ("xin_p int_p inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=2", "xin_p int_p inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2"),
])
def test_input_pair_refuses_a_mismatched_or_missing_device(old, new):
    netlist = (ROOT / "cells/altshift_comparator.spice").read_text()
    assert old in netlist
    with pytest.raises(MeasurementError):
        spice.input_pair(netlist.replace(old, new))


# noise

def test_kt_c_of_known_capacitances():
    assert kt_c_noise(1e-12, 26.85) == pytest.approx(64.36e-6, rel=1e-3)
    assert kt_c_noise(1.27e-12, 125) == pytest.approx(65.8e-6, rel=2e-3)
    with pytest.raises(ValueError):
        kt_c_noise(0.0, 27)


def test_integrated_white_noise_over_integration_time():
    frequency = np.logspace(3, 13, 4001)
    density = np.full_like(frequency, 20e-9)
    assert spice.integrated_noise(frequency, density, 2e-9) == pytest.approx(
        20e-9 / math.sqrt(2 * 2e-9), rel=1e-2)


# figures

def test_sndr_of_an_ideal_ten_bit_quantiser():
    points, cycles = 4096, 1021
    vin = sine_input(VREF, points, cycles, VREF / 2 * (1 - 1e-9))
    codes = np.clip(np.floor(vin / LSB), 0, CODES - 1)
    assert sndr_db(codes, cycles) == pytest.approx(61.96, abs=0.1)


def test_sndr_loses_six_db_a_bit():
    points, cycles = 4096, 1021
    vin = sine_input(VREF, points, cycles, VREF / 2 * (1 - 1e-9))
    codes = np.clip(np.floor(vin / (2 * LSB)), 0, CODES // 2 - 1)
    assert sndr_db(codes, cycles) == pytest.approx(61.96 - 6.02, abs=0.15)


def test_rank_picks_the_eleventh_lowest_in_either_order():
    values = np.random.default_rng(3).permutation(np.linspace(40.0, 60.0, 200))
    for order in (values, values[::-1]):
        index = rank_lowest(order, 10)
        assert order[index] == pytest.approx(np.sort(values)[10])
    with pytest.raises(ValueError):
        rank_lowest(values, 200)


def test_worst_magnitude_takes_either_sign():
    assert worst_magnitude([0.1, -0.4, 0.3]) == pytest.approx(0.4)
    assert worst_magnitude([-0.1, 0.4, -0.3]) == pytest.approx(0.4)
    assert worst_magnitude([0.3, -0.1]) == pytest.approx(0.3)


def test_dnl_of_a_wide_and_a_narrow_code():
    levels = np.arange(1, CODES, dtype=float)
    levels[500:] += 0.3
    levels[700:] -= 0.3
    result = dnl(levels)
    assert result[499] == pytest.approx(0.3, abs=1e-3)
    assert result[699] == pytest.approx(-0.3, abs=1e-3)
    assert worst_magnitude(result) == pytest.approx(0.3, abs=1e-3)


def test_inl_of_a_step_in_the_transfer():
    levels = np.arange(1, CODES, dtype=float)
    levels[300:] += 0.4
    result = inl(levels)
    assert len(result) == CODES - 2
    # transition 301 and above sit 0.4 LSB late, and the end-point line tilts by 0.4 LSB over the range
    tilt = 0.4 / 1022
    assert result[298] == pytest.approx(-299 * tilt, abs=1e-3)
    assert result[299] == pytest.approx(0.4 - 300 * tilt, abs=1e-3)
    assert result[-1] == pytest.approx(0.0, abs=1e-9)
    assert worst_magnitude(result) == pytest.approx(0.4 - 300 * tilt, abs=1e-3)


def test_inl_of_a_bow():
    codes = np.arange(1, CODES, dtype=float)
    levels = codes + 2.0 * np.sin(np.pi * (codes - 1) / (CODES - 2))
    result = inl(levels)
    assert worst_magnitude(result) == pytest.approx(2.0, abs=0.01)
    assert result[510] > 0
    assert worst_magnitude(inl(codes - 2.0 * np.sin(np.pi * (codes - 1) / (CODES - 2)))) == pytest.approx(2.0, abs=0.01)


def test_transition_levels_of_the_ideal_array():
    converter = ideal_converter()
    levels = transition_levels(lambda v: converter.convert(v, 16)[0], -8 * LSB, VREF + 8 * LSB, LSB / 8)
    assert np.max(np.abs(levels / LSB - np.arange(1, CODES))) < 1e-3
    assert worst_magnitude(dnl(levels)) < 1e-3


def test_full_scale_sine_is_zero_dbfs():
    vin = sine_input(VREF, POINTS, CYCLES, VREF / 2 * (1 - 1e-9))
    codes = np.clip(np.floor(vin / LSB), 0, CODES - 1)
    power = power_dbfs(codes)
    assert len(power) == POINTS // 2 + 1
    assert power[CYCLES] == pytest.approx(0.0, abs=0.05)
    half = np.floor(sine_input(VREF, POINTS, CYCLES, VREF / 4) / LSB)
    assert power_dbfs(half)[CYCLES] == pytest.approx(-6.02, abs=0.05)
    assert np.all(np.isfinite(power))


@pytest.mark.parametrize("first, second", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_sfdr_takes_the_largest_spur(first, second):
    n = np.arange(POINTS)
    tone = lambda cycles, level: 500 * level * np.sin(2 * np.pi * cycles * n / POINTS)
    codes = 511.5 + tone(CYCLES, 1) + tone(3 * CYCLES % POINTS, first) + tone(517, second)
    assert sfdr_db(codes, CYCLES) == pytest.approx(60.0, abs=0.01)


def test_enob_of_an_ideal_quantiser():
    assert enob(61.96) == pytest.approx(10.0, abs=0.01)
    assert enob(55.94) == pytest.approx(9.0, abs=0.01)


def test_record_input_stays_inside_the_range():
    vin = record_input(VREF)
    assert len(vin) == POINTS
    assert vin.min() == pytest.approx(2 * LSB, rel=1e-3)
    assert vin.max() == pytest.approx(VREF - 2 * LSB, rel=1e-3)


def test_mismatch_draws_are_fixed_by_the_seed():
    array = Array.ideal(UNIT)
    first = array.drawn(np.random.default_rng(7), 1.5e-3, 1.4e-3)
    second = array.drawn(np.random.default_rng(7), 1.5e-3, 1.4e-3)
    assert np.array_equal(first.units["b32"], second.units["b32"])
    assert np.std(first.units["b32"] / UNIT - 1) == pytest.approx(1.5e-3, rel=0.5)
    assert len(set(first.units["b32"])) == 32


# network

def test_charge_sharing_of_two_capacitors():
    network = Network([("a", "vss", 1e-12), ("b", "vss", 3e-12)])
    volts, _ = network.step(network.initial(), {"a": 1.0, "b": 0.0})
    volts, _ = network.step(volts, {}, [("a", "b")])
    assert volts["a"] == pytest.approx(0.25)
    assert volts["b"] == pytest.approx(0.25)


def test_isolated_island_keeps_its_voltage():
    network = Network([("a", "b", 1e-12), ("c", "vss", 1e-12)])
    volts = {"a": 0.3, "b": 0.7, "c": 0.0, "vss": 0.0}
    volts, _ = network.step(volts, {"c": 1.0})
    assert volts["a"] == pytest.approx(0.3)
    assert volts["b"] == pytest.approx(0.7)


# block measurements

def synthetic_runs(array):
    """What the small-signal deck reads from an array, worked out on the model's network."""
    network = array.network()
    results = {}
    for joined, held in ((False, True), (True, True), (True, False), (False, False)):
        joins = [("top", "topl")] if joined else []
        for name, sources in spice.array_sources(joined, held).items():
            drive = {bottom(g): 0.0 for g in GROUPS}
            if held:
                drive.update({node: 0.0 for node in spice.SENSES})
            base, _ = network.step(network.initial(), drive, joins)
            for source in sources:
                drive[source.replace("vsense_", "").replace("vb_", "b_")] = 1.0
            moved, delta = network.step(base, drive, joins)
            values = {"step_top": moved["top"], "step_lnode": moved["lnode"]}
            values.update({f"{node}_c": -delta[node] if held else 0.0 for node in spice.SENSES})
            if name in GROUPS:
                values["bottom_c"] = delta[bottom(name)]
            results[(joined, held, name)] = values
    return results


def known_array():
    units = {g: np.full(UNITS[g], UNIT * (1 + 0.01 * k)) for k, g in enumerate(GROUPS)}
    strays = {("lnode", bottom("b32")): 0.6e-15, ("topl", bottom("l8")): 0.2e-15,
              ("top", bottom("b16")): 0.05e-15, ("lnode", bottom("s1")): 0.35e-15,
              ("top", "topl"): 0.46e-15, ("topl", "lnode"): 0.36e-15}
    bottom_parasitic = {g: 0.1 * UNITS[g] * UNIT + 1.7e-15 for g in GROUPS}
    return Array(units, (16 * UNIT + 4e-15) / 15, 40e-15, 50e-15, 4e-15, bottom_parasitic, strays)


def test_array_from_runs_recovers_a_known_array():
    array = known_array()
    found = spice.array_from_runs(synthetic_runs(array))
    for g in GROUPS:
        assert found.capacitance(g) == pytest.approx(array.capacitance(g), rel=1e-9)
        assert found.bottom_parasitic[g] == pytest.approx(array.bottom_parasitic[g], rel=1e-6)
    assert found.bridge == pytest.approx(array.bridge, rel=1e-9)
    assert found.top_parasitic == pytest.approx(array.top_parasitic, rel=1e-6)
    assert found.topl_parasitic == pytest.approx(array.topl_parasitic, rel=1e-6)
    assert found.lnode_parasitic == pytest.approx(array.lnode_parasitic, rel=1e-6)
    for pair, value in found.strays.items():
        assert value == pytest.approx(array.strays.get(pair, 0.0), rel=1e-6, abs=1e-21)


def test_found_array_steps_like_the_runs():
    # the deck holds the large bottoms while the split steps are read, the model floats them
    results = synthetic_runs(known_array())
    found = spice.array_from_runs(results)
    for g, value in weights(found, True).items():
        assert value == pytest.approx(results[(True, False, g)]["step_top"], rel=1e-9)
    assert spice.weight_error(found, results) < spice.WEIGHT_TOLERANCE / 5


def test_strays_stay_through_a_mismatch_draw():
    array = known_array()
    sample = array.drawn(np.random.default_rng(7), 1.5e-3, 1.4e-3)
    assert sample.strays == array.strays
    assert sample.bottom_parasitic == array.bottom_parasitic
    assert not np.array_equal(sample.units["l8"], array.units["l8"])


def test_array_from_runs_refuses_a_negative_parasitic():
    array = known_array()
    results = synthetic_runs(array)
    for g in MSB_SIDE:
        values = results[(False, True, g)]
        values["bottom_c"] = 0.9 * (values["top_c"] + values["topl_c"] + values["lnode_c"])
    with pytest.raises(MeasurementError):
        spice.array_from_runs(results)


def test_array_from_runs_refuses_a_negative_coupling():
    results = synthetic_runs(known_array())
    results[(False, True, "b32")]["top_c"] = -0.1e-15
    with pytest.raises(MeasurementError):
        spice.array_from_runs(results)


def test_array_from_runs_refuses_a_missing_run():
    results = synthetic_runs(known_array())
    del results[(False, True, "s4")]
    with pytest.raises(KeyError):
        spice.array_from_runs(results)


class FakeSpice:
    def __init__(self, lines):
        self.lines = lines

    def command(self, text):
        return list(self.lines)


def test_read_values_takes_the_printed_numbers():
    fake = FakeSpice(["step_top = 1.5e-02", "bottom_c = 2.0e-14"])
    assert spice.read_values(fake, "print", ("step_top", "bottom_c")) == {
        "step_top": 1.5e-2, "bottom_c": 2.0e-14}


@pytest.mark.parametrize("lines", [
    ["step_top = 1.5e-02"],
    ["step_top = 1.5e-02", "bottom_c = nan"],
    ["step_top = 1.5e-02", "bottom_c = 1.0e-14junk"],
    ["step_top = 1.5e-02", "bottom_c = 2.0e-14", "Error: no such vector"],
])
def test_read_values_refuses_missing_or_garbled_output(lines):
    with pytest.raises(MeasurementError):
        spice.read_values(FakeSpice(lines), "print", ("step_top", "bottom_c"))


def test_noise_listing_is_parsed():
    frequency, density = spice.parse_spectrum((CASES / "noise_listing.txt").read_text())
    assert len(frequency) == 12
    assert density[0] == pytest.approx(6.0e-7)


@pytest.mark.parametrize("text", [
    "",
    "1e3 6e-7\n1e4 2e-7\n",
    (CASES / "noise_listing.txt").read_text().replace("2.1e-08", "2.1e-0x"),
    (CASES / "noise_listing.txt").read_text().replace("2.1e-08", "nan"),
    (CASES / "noise_listing.txt").read_text().replace("2.1e-08", "2.1e-08 4"),
])
def test_noise_listing_refuses_missing_or_garbled_text(text):
    with pytest.raises(MeasurementError):
        spice.parse_spectrum(text)


def test_missing_cells_are_named():
    text = ".subckt altshift_cdac top\n.ends\n.SUBCKT altshift_comparator inp\n.ends\n"
    assert spice.missing_cells(text) == ["altshift_bootstrap", "altshift_centre"]


def test_noise_deck_holds_the_comparator_nodes():
    netlist = (ROOT / "cells/altshift_comparator.spice").read_text()
    deck = spice.noise_deck(Path("header.spice"), netlist)
    assert "altshift_comparator_open" in deck
    assert deck.count("noisy=0") == 4
    assert ".options sparse" in deck
    with pytest.raises(MeasurementError):
        spice.noise_deck(Path("header.spice"), netlist.replace("int_p", "ip"))


@pytest.mark.parametrize("saturation", [0.0, 25.0, -10.0])
def test_trim_model_from_its_own_trips(saturation):
    known = Comparator(-11e-3, (0.8e-3, 1.5e-3, 3.1e-3, 6.0e-3, 12.5e-3), saturation=saturation)
    trips = {code: known.trip(code) for code in (0, 1, 2, 4, 8, 16, 31)}
    found = Comparator.from_trips(trips)
    assert found.saturation == pytest.approx(saturation, abs=1e-6)
    for code in range(32):
        assert found.trip(code) == pytest.approx(known.trip(code), abs=1e-9)


def test_trim_model_refuses_a_falling_bit():
    trips = {0: -10e-3, 1: -10.5e-3, 2: -8e-3, 4: -6e-3, 8: -2e-3, 16: 5e-3, 31: 14e-3}
    with pytest.raises(ValueError):
        Comparator.from_trips(trips)
