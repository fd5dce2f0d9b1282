import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from altshift import agree
from altshift.offset import MeasurementError
from altshift.spice import Corner

SUPPLY = 1.8
NAMES = ("v(done)", "v(code0)", "i(vreference)")


def listing(rows, names=NAMES):
    header = " ".join(("time",) + tuple(names))
    return header + "\n" + "\n".join(" ".join(f"{v:.8e}" for v in row) for row in rows) + "\n"


def digital(time, edges, start_high=False):
    """0 V or SUPPLY, toggling at each edge with a 0.2 ns ramp."""
    level = np.full(time.shape, SUPPLY if start_high else 0.0)
    high = start_high
    for edge in edges:
        ramp = np.clip((time - edge) / 0.2e-9, 0, 1)
        level = level + (-SUPPLY if high else SUPPLY) * ramp
        high = not high
    return level


def frames(codes, period=1e-6, pulse=62.5e-9, delay=1e-9):
    """done rises at k * period and falls a pulse later; each code appears just after its rise."""
    time = np.arange(0, (len(codes) + 1) * period, 0.1e-9)
    rises = [(k + 1) * period for k in range(len(codes))]
    done = digital(time, sorted(rises + [r + pulse for r in rises]))
    columns = {"time": time, agree.DONE_NODE: done}
    for bit, name in enumerate(agree.CODE_NODES):
        edges, state = [], 0
        for rise, code in zip(rises, codes):
            if (code >> bit & 1) != state:
                edges.append(rise + delay)
                state ^= 1
        columns[name] = digital(time, edges)
    return columns


# input and deck

def test_input_levels_are_the_code_centres():
    levels = agree.input_levels(agree.conversion_circuit(ROOT))
    expected = [(centre + 0.5) * 1.2 / 1024 for centre in agree.CENTRES]
    assert levels == pytest.approx(expected, abs=1e-6)


def test_input_levels_keep_their_order():
    circuit = "vinput a 0 pwl(0 0.5 1n 0.5 2n 0.1\n+ 3n 0.1 4n 0.9 5n 0.2 6n 0.3 7n 0.4 8n 0.6 9n 0.7)"
    assert agree.input_levels(circuit) == [0.5, 0.1, 0.9, 0.2, 0.3, 0.4, 0.6, 0.7]


def test_input_levels_refuse_a_wrong_count_or_garbled_wave():
    with pytest.raises(MeasurementError):
        agree.input_levels("vinput a 0 pwl(0 0.5 1n 0.6)")
    with pytest.raises(MeasurementError):
        agree.input_levels("vinput a 0 pwl(0 0.5 1n)")
    with pytest.raises(MeasurementError):
        agree.input_levels("vinput a 0 pwl(0 0.5 1n x)")
    with pytest.raises(MeasurementError):
        agree.input_levels("vsupply vdd 0 1.8")


def test_deck_is_the_conversion_circuit_on_the_corner():
    text = agree.deck(Path("/run/header.spice"), Path("/run/cells.spice"), "converter",
                      agree.conversion_circuit(ROOT))
    assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text
    assert f".include {ROOT / 'cells/altshift.spice'}" in text
    assert ".options method=gear" in text
    assert str(ROOT / "build/cosim/altshift_cosim.so") in text
    assert "$ROOT" not in text and ".control" not in text
    assert text.rstrip().endswith(".end") and text.count(".end\n") == 1


def test_conversion_run_refuses_a_netlist_without_the_converter_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt altshift_cdac top\n.ends altshift_cdac\n")
    corner = Corner(tmp_path, tmp_path / "header.spice", netlist, 1.8, 27.0, 1.2, 0.9)
    with pytest.raises(MeasurementError, match="lacks"):
        agree.run_conversion(ROOT, corner, "conv", "converter", agree.conversion_circuit(ROOT))
    assert not (tmp_path / "conv.sp").exists()


# listing

def test_listing_columns_by_name():
    columns = agree.parse_listing(listing([(0, 0.0, 1.8, -1e-3), (1e-6, 1.8, 0.0, -2e-3)]), 1e-6, NAMES)
    assert columns["time"].tolist() == [0, 1e-6]
    assert columns["v(code0)"].tolist() == [1.8, 0.0]
    assert columns["i(vreference)"].tolist() == [-1e-3, -2e-3]


@pytest.mark.parametrize("text", [
    "",
    listing([(0, 0, 0, 0), (1e-6, 0, 0, 0)], ("v(done)", "v(code1)", "i(vreference)")),
    listing([(0, 0, 0, 0), (1e-6, 0, 0, 0)], NAMES[:2]),
    listing([(0, 0, 0, 0), (1e-6, 0, 0, 0)]).replace("0.00000000e+00\n", "0.0000000x+00\n"),
    listing([(0, 0, 0, 0), (1e-6, 0, 0, 0)]) + "2e-6 0 0\n",
    listing([(0, 0, 0, 0), (1e-6, 0, float("nan"), 0)]),
    listing([(0, 0, 0, 0), (0.5e-6, 0, 0, 0)]),
    listing([(0, 0, 0, 0), (1e-6, 0, 0, 0), (0.9e-6, 0, 0, 0)]),
    listing([(0, 0, 0, 0)]),
])
def test_listing_refuses_missing_short_or_garbled_text(text):
    with pytest.raises(MeasurementError):
        agree.parse_listing(text, 1e-6, NAMES)


# edges and codes

def test_crossings_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert agree.crossings(time, values, 0.9, rising=True) == pytest.approx([0.5])
    assert agree.crossings(time, values, 0.9, rising=False) == pytest.approx([2.5])


def test_codes_are_read_at_the_falling_edge_of_done():
    # each code settles 1 ns after done rises, so a read at the rising edge gives the one before
    codes = [3, 131, 1020, 509, 0]
    assert agree.read_codes(frames(codes), SUPPLY, len(codes)) == codes


def test_codes_refuse_a_missing_frame():
    with pytest.raises(MeasurementError):
        agree.read_codes(frames([3, 131]), SUPPLY, 3)


def test_codes_refuse_a_bit_between_the_rails():
    columns = frames([3, 131])
    columns["v(code1)"] = np.full(columns["time"].shape, 0.9)
    with pytest.raises(MeasurementError):
        agree.read_codes(columns, SUPPLY, 2)


# charge of a frame

def integral(time, current):
    """The charge node of a branch current, 1 V for each nC."""
    steps = np.diff(time) * 0.5 * (current[1:] + current[:-1])
    return np.concatenate(([0.0], np.cumsum(steps))) / agree.CHARGE_SCALE


def test_frame_charge_of_a_constant_delivery():
    # 2 mA out of the source for 10 ns is 20 pC, interpolated at both ends of the window
    time = np.linspace(0, 100e-9, 101)
    charge = integral(time, np.full(time.shape, -2e-3))
    assert agree.frame_charge(time, charge, 20.5e-9, 30.5e-9) == pytest.approx(20e-12, rel=1e-9)


def test_frame_charge_counts_only_the_window():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where((time > 40e-9) & (time < 50e-9), -1e-3, 0.0)
    current = current + np.where((time > 70e-9) & (time < 80e-9), -5e-3, 0.0)
    assert agree.frame_charge(time, integral(time, current), 30e-9, 60e-9) == pytest.approx(10e-12, rel=2e-2)


def test_frame_charge_of_a_returned_charge_is_negative():
    time = np.linspace(0, 10e-9, 11)
    charge = integral(time, np.full(time.shape, 1e-3))
    assert agree.frame_charge(time, charge, 0, 10e-9) == pytest.approx(-10e-12)


def test_frame_charge_refuses_a_window_outside_the_run():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError):
        agree.frame_charge(time, np.zeros(time.shape), 5e-9, 11e-9)


def test_frame_window_runs_between_the_done_edges_that_bound_it():
    rises = [2.4e-6, 3.4e-6, 4.4e-6, 5.4e-6]
    start, stop = agree.frame_window(rises, 3, lead=10e-9)
    assert (start, stop) == pytest.approx((4.39e-6, 5.39e-6))


@pytest.mark.parametrize("frame", [0, 4])
def test_frame_window_refuses_an_unbounded_frame(frame):
    with pytest.raises(MeasurementError):
        agree.frame_window([2.4e-6, 3.4e-6, 4.4e-6, 5.4e-6], frame)


# picks

@pytest.mark.parametrize("model, transistor, expected", [
    ([5, 10, 20], [6, 13, 20], (3, 1)),
    ([6, 13, 20], [5, 10, 20], (3, 1)),
    ([0, 0], [3, -4], (4, 1)),
    ([0, 0], [-4, 3], (4, 0)),
])
def test_worst_difference_in_either_order(model, transistor, expected):
    assert agree.worst_difference(model, transistor) == expected


@pytest.mark.parametrize("model, transistor", [([1, 2], [1]), ([], [])])
def test_worst_difference_refuses_unequal_lists(model, transistor):
    with pytest.raises(MeasurementError):
        agree.worst_difference(model, transistor)


@pytest.mark.parametrize("values, expected", [
    ([0.59707, 0.599414, 0.600586, 0.604102], (1, 2)),
    ([0.604102, 0.600586, 0.599414, 0.59707], (2, 1)),
    ([0.1, 0.7, 0.5, 0.9], (2, 1)),
])
def test_either_side_in_either_order(values, expected):
    assert agree.either_side(values, 0.6) == expected


@pytest.mark.parametrize("values", [[0.5, 0.59], [0.61, 0.7], [0.6], []])
def test_either_side_refuses_a_missing_side(values):
    with pytest.raises(MeasurementError):
        agree.either_side(values, 0.6)


def test_conversion_inputs_straddle_half_reference():
    below, above = agree.either_side(agree.input_levels(agree.conversion_circuit(ROOT)), 0.6)
    assert (agree.CENTRES[below], agree.CENTRES[above]) == (511, 512)


# conversion timing

@pytest.mark.parametrize("text, expected", [
    ("9.6u", 9.6e-6), ("0.1n", 1e-10), ("2.5meg", 2.5e6), ("3m", 3e-3), ("1e-9", 1e-9), ("10ns", 1e-8),
    ("1781.25n", 1781.25e-9), ("0.4", 0.4), ("-3e-3", -3e-3), ("10p", 10e-12), ("2k", 2e3),
])
def test_spice_number_scales(text, expected):
    assert agree.spice_number(text) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["", "u", "9.6x", "1..2n", "1.2.3", "1e"])
def test_spice_number_refuses_garbled_text(text):
    with pytest.raises(MeasurementError):
        agree.spice_number(text)


def test_conversion_timing_is_the_benchs_tran_line():
    step, stop, largest = agree.conversion_timing(ROOT)
    tran = [line.split() for line in (ROOT / "benches/conv.sp").read_text().splitlines()
            if line.strip().startswith("tran ")]
    assert len(tran) == 1
    assert (step, stop, largest) == pytest.approx([agree.spice_number(tran[0][k]) for k in (1, 2, 4)])


def conversion_bench(tmp_path, control):
    (tmp_path / "benches").mkdir(parents=True)
    (tmp_path / "benches/conv.sp").write_text("title\nvinput a 0 1\n.control\n" + control + ".endc\n.end\n")
    return tmp_path


def test_conversion_timing_reads_a_changed_stop(tmp_path):
    root = conversion_bench(tmp_path, "save v(a)\ntran 0.2n 12.5u 0 2n\nmeas tran x avg v(a)\n")
    assert agree.conversion_timing(root) == pytest.approx((0.2e-9, 12.5e-6, 2e-9))


def test_conversion_timing_without_largest_step_is_ngspices_default(tmp_path):
    root = conversion_bench(tmp_path / "long", "tran 0.1n 2u\n")
    assert agree.conversion_timing(root) == pytest.approx((0.1e-9, 2e-6, 0.1e-9))
    root = conversion_bench(tmp_path / "short", "tran 0.1n 2n\n")
    assert agree.conversion_timing(root) == pytest.approx((0.1e-9, 2e-9, 0.04e-9))


@pytest.mark.parametrize("control", [
    "save v(a)\n",
    "tran 0.1n 9.6u\ntran 0.1n 9.7u\n",
    "tran 0.1n 9.6x\n",
    "tran 9.6u 0.1n\n",
    "tran 0.1n 9.6u 1u 1n\n",
    "tran 0.1n 9.6u 0 0.01n\n",
])
def test_conversion_timing_refuses_a_missing_double_or_garbled_tran(tmp_path, control):
    with pytest.raises(MeasurementError):
        agree.conversion_timing(conversion_bench(tmp_path, control))
