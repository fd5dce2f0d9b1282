import pytest

from altshift import trim
from altshift.offset import MeasurementError

SCHEMATIC = {"trip16_mv": 0.30, "step_mv": 0.63, "reach_up_mv": 8.0, "reach_down_mv": 10.0}


def drawn(**changes):
    return {**SCHEMATIC, **changes}


def test_compare_gives_the_shift_and_the_reach_changes():
    figures = trim.compare(drawn(trip16_mv=0.55, reach_up_mv=7.8, reach_down_mv=10.1), SCHEMATIC)
    assert figures["trip16_shift_mv"] == pytest.approx(0.25)
    assert figures["trip16_schematic_mv"] == 0.30
    assert figures["reach_up_change_pct"] == pytest.approx(-2.5)
    assert figures["reach_down_change_pct"] == pytest.approx(1.0)
    assert figures["reach_change_pct"] == pytest.approx(-2.5)


def test_compare_keeps_the_sign_of_the_larger_change_either_way_round():
    up_larger = trim.compare(drawn(reach_up_mv=8.4, reach_down_mv=9.9), SCHEMATIC)
    assert up_larger["reach_change_pct"] == pytest.approx(5.0)
    down_larger = trim.compare(drawn(reach_up_mv=8.08, reach_down_mv=9.0), SCHEMATIC)
    assert down_larger["reach_change_pct"] == pytest.approx(-10.0)


def test_compare_shift_sign_follows_the_drawn_comparator():
    assert trim.compare(drawn(trip16_mv=0.1), SCHEMATIC)["trip16_shift_mv"] == pytest.approx(-0.2)


def test_compare_refuses_a_missing_figure_or_reach():
    with pytest.raises(KeyError):
        trim.compare({"trip16_mv": 0.3}, SCHEMATIC)
    with pytest.raises(MeasurementError):
        trim.compare(drawn(), {**SCHEMATIC, "reach_up_mv": 0.0})


def test_trim_deck_includes_header_and_netlist_after_the_title():
    text = trim.trim_deck("* title\nvdd vdd 0 {vdd}\n.end\n", "h.spice", "n.spice")
    assert text.splitlines()[:4] == ["* title", ".include h.spice", ".include n.spice", "vdd vdd 0 {vdd}"]
    with pytest.raises(MeasurementError):
        trim.trim_deck("vdd vdd 0 {vdd}\n", "h.spice", "n.spice")


def fake_ngspice(tmp_path, monkeypatch, text, code=0):
    def run(command, cwd, stdout, stderr, text_mode=None, **_):
        stdout.write(text)
        return type("Result", (), {"returncode": code})()
    monkeypatch.setattr(trim.subprocess, "run", run)
    return trim.run_trim(tmp_path / "trim.sp", tmp_path)


PRINTOUT = "step_mv = 0.83\nreach_up_mv = 10.6\nreach_down_mv = 12.5\nstep_min_mv = 0.67\ntrip16_mv = 0.3\n"


def test_run_trim_reads_the_figures(tmp_path, monkeypatch):
    figures = fake_ngspice(tmp_path, monkeypatch, PRINTOUT)
    assert figures == {"trip16_mv": 0.3, "step_mv": 0.83, "reach_up_mv": 10.6, "reach_down_mv": 12.5}


@pytest.mark.parametrize("printout, code", [
    (PRINTOUT.replace("trip16_mv = 0.3\n", ""), 0),
    (PRINTOUT.replace("reach_up_mv = 10.6", "reach_up_mv = nan"), 0),
    (PRINTOUT.replace("step_mv = 0.83", "step_mv = 99.83"), 0),
    (PRINTOUT + "Error: no such vector dout\n", 0),
    (PRINTOUT, 1),
])
def test_run_trim_refuses_a_failed_or_garbled_run(tmp_path, monkeypatch, printout, code):
    with pytest.raises(MeasurementError):
        fake_ngspice(tmp_path, monkeypatch, printout, code)
