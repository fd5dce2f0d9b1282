import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from altshift import records
from altshift.agree import conversion_circuit
from altshift.model import CODES
from altshift.offset import MeasurementError

CIRCUIT = """vclock clk_source 0 pulse(0 {vdd} 31.25n 0.5n 0.5n 30.75n 62.5n)
* input through 1 kohm
vinput vin_source 0 pwl(0n 0.1 1781.25n 0.1 1782.25n 0.2
+ 2781.25n 0.2 2782.25n 0.3 3781.25n 0.3 3782.25n 0.4)
rinput vin_source vin 1k
"""


def test_sweep_holds_both_ends_and_spreads_over_the_range():
    codes = records.sweep_codes()
    assert len(codes) == 32 == len(set(codes))
    assert 0 in codes and CODES - 1 in codes
    inner = np.sort([c for c in codes if c not in (0, CODES - 1)])
    assert np.all(np.diff(inner) > 0)
    assert np.max(np.diff(np.concatenate(([0], inner, [CODES - 1])))) < 2 * CODES / 30
    assert records.sweep_codes() == codes
    assert records.sweep_codes(seed=2) != codes


def test_chunks_split_the_sweep():
    chunks = [records.chunk_codes(k) for k in (1, 2, 3, 4)]
    assert all(len(chunk) == 8 for chunk in chunks)
    assert sum(chunks, []) == records.sweep_codes()
    for chunk in chunks:
        assert max(chunk) - min(chunk) > CODES / 2
    with pytest.raises(ValueError):
        records.chunk_codes(5)
    with pytest.raises(ValueError):
        records.chunk_codes(0)


def test_centres_of_the_end_codes():
    low, high = records.centres([0, CODES - 1], 1.2)
    assert low == pytest.approx(0.5 * 1.2 / 1024)
    assert high == pytest.approx(1.2 - 0.5 * 1.2 / 1024)


def test_input_moves_of_the_pwl():
    moves = records.input_moves(CIRCUIT)
    assert np.allclose(moves, [(1781.25e-9, 1782.25e-9), (2781.25e-9, 2782.25e-9), (3781.25e-9, 3782.25e-9)],
                       rtol=1e-12, atol=0)


def test_new_inputs_keep_the_moves_and_the_rest():
    circuit = records.with_inputs(CIRCUIT, [0.5, 0.25, 1.0, 0.0005859375], "sweep chunk 9")
    assert np.allclose(records.input_moves(circuit), records.input_moves(CIRCUIT), rtol=1e-9, atol=0)
    assert "* input through 1 kohm" not in circuit
    assert "* sweep chunk 9" in circuit
    assert circuit.count("vinput") == 1
    assert "0.00058593" in circuit
    assert circuit.splitlines()[0].startswith("vclock")
    assert circuit.splitlines()[-1] == "rinput vin_source vin 1k"


def test_new_inputs_of_the_conversion_bench():
    circuit = records.with_inputs(conversion_circuit(ROOT), records.centres(records.chunk_codes(1), 1.2), "chunk")
    assert len(records.input_moves(circuit)) == 7
    assert "xadc " in circuit


def test_new_inputs_refuse_more_levels_than_moves():
    with pytest.raises(MeasurementError):
        records.with_inputs(CIRCUIT, [0.1, 0.2, 0.3, 0.4, 0.5], "too many")


@pytest.mark.parametrize("circuit", [
    CIRCUIT.replace("vinput", "vsource"),
    CIRCUIT + CIRCUIT,
    CIRCUIT.replace("pwl(", "pwl "),
    CIRCUIT.replace("0.4)", ")"),
    CIRCUIT.replace("1782.25n", "1781.25n"),
    CIRCUIT.replace("0.3 3781.25n", "0.3x 3781.25n"),
])
def test_input_moves_refuse_a_missing_or_garbled_pwl(circuit):
    with pytest.raises(MeasurementError):
        records.input_moves(circuit)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_of_per_draw_figures(order):
    values = np.linspace(0.1, 2.0, 200)[::order]
    median, p95, worst = records.spread(values)
    assert median == pytest.approx(1.05)
    assert p95 == pytest.approx(np.sort(values)[189] + 0.05 * (np.sort(values)[190] - np.sort(values)[189]))
    assert worst == pytest.approx(2.0)


@pytest.mark.parametrize("values", [[], [0.1, float("nan")]])
def test_spread_refuses_empty_or_bad_figures(values):
    with pytest.raises(ValueError):
        records.spread(values)


def test_missing_model_parameters_fail(tmp_path):
    with pytest.raises(MeasurementError):
        records.load_parameters(tmp_path, "tt")


def test_garbled_model_parameters_fail(tmp_path):
    folder = records.run_folder(tmp_path, "model", "tt", f"{records.RECORDS}/model_tt")
    folder.mkdir(parents=True)
    (folder / records.PARAMETERS_FILE).write_text('{"array": ')
    with pytest.raises(MeasurementError):
        records.load_parameters(tmp_path, "tt")


def test_record_scripts_take_one_corner(tmp_path):
    with pytest.raises(ValueError, match="usage"):
        records.corner_record(tmp_path, ["linearity.py"], "linearity.py")
    with pytest.raises(MeasurementError):
        records.corner_record(tmp_path, ["linearity.py", "tt"], "linearity.py")
