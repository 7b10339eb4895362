"""Crossing and DC-range drivers."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "crossings"))
import dcrange
import run_crossings

MODULATOR_LOG = "modulator: 516 cycles at ss_cold\nmodulator: ngspice used 1900 CPU-s\nones = 30\nones_ideal = 26\nones_error = 4\nsupply_ua = 120.50\n"


def test_summary_known_figures():
    print("crossings: figures of a summary line")
    text = "clockgen_tran ff_hot_1v6: gap_ns=13.21, lead_ns=-4.6e-01\nNot a sign-off.\n"
    figures = run_crossings.parse_summary(text, "clockgen_tran", "ff_hot_1v6")
    assert figures == {"gap_ns": pytest.approx(13.21), "lead_ns": pytest.approx(-0.46)}


def test_summary_garbled_or_missing_fails():
    with pytest.raises(ValueError):
        run_crossings.parse_summary("clockgen_tran ss_cold: gap_ns=nan\n", "clockgen_tran", "ss_cold")
    with pytest.raises(ValueError):
        run_crossings.parse_summary("clockgen_tran ss_cold: ngspice: Error: unknown subckt\n", "clockgen_tran", "ss_cold")
    with pytest.raises(ValueError):
        run_crossings.parse_summary("comparator_tran ss_cold: errors=0\n", "clockgen_tran", "ss_cold")


def test_judge_min_and_max():
    print("crossings: limits in both directions")
    low = {"name": "gap", "figure": "clockgen_tran.gap_ns", "min": 5}
    high = {"name": "delay", "figure": "comparator_tran.delay_ns", "max": 20}
    assert run_crossings.judge(5.1, low) and not run_crossings.judge(4.9, low)
    assert run_crossings.judge(19, high) and not run_crossings.judge(21, high)


def test_rows_serve_figures_and_flag_missing():
    rows = [{"name": "clock_gap", "figure": "clockgen_tran.gap_ns", "min": 5, "unit": "ns"},
            {"name": "clock_lead", "figure": "clockgen_tran.lead_ns", "min": 1, "unit": "ns"}]
    lines = run_crossings.figure_rows("clockgen_tran", {"gap_ns": 4.0, "skew_ns": 0.2}, rows, "ss_cold")
    assert ("clockgen_tran", "gap_ns", 4.0, "clock_gap", ">= 5 ns", "not met") in lines
    assert ("clockgen_tran", "skew_ns", 0.2, "no row", "", "") in lines
    assert any(line[3] == "clock_lead" and line[5] == "not printed" for line in lines)


def test_dcrange_figures_known_answer():
    print("dcrange: figures of a modulator log")
    figures = dcrange.read_figures(MODULATOR_LOG)
    assert figures["ones"] == 30 and figures["ones_ideal"] == 26 and figures["cpu_s"] == 1900


def test_dcrange_missing_figure_fails():
    with pytest.raises(ValueError):
        dcrange.read_figures(MODULATOR_LOG.replace("ones = 30\n", ""))
    with pytest.raises(ValueError):
        dcrange.read_figures(MODULATOR_LOG + "ones = 31\n")


def test_dcrange_ideal_both_signs():
    assert dcrange.ideal_count(512, -0.9) == 26
    assert dcrange.ideal_count(512, 0.9) == 486
    assert dcrange.ideal_count(512, 0.0) == 256
    assert dcrange.folder_name("ss_cold", -0.5) != dcrange.folder_name("ss_cold", 0.5)


def staircase(tmp_path, cycles=200):
    period = dcrange.PERIOD
    time = np.arange(0, period / 2 + cycles * period + 1e-12, 10e-9)
    cycle = np.floor((time - period / 2) / period)
    first = 0.8 + np.where(cycle == 50, 0.3, 0.1)
    second = 0.8 - np.where(cycle == 2, 0.2, 0.05)
    path = tmp_path / "states.txt"
    np.savetxt(path, np.column_stack([time, first, time, second]))
    return path


def test_swings_known_answer(tmp_path):
    print("dcrange: settled swings of two staircases")
    path = staircase(tmp_path)
    assert dcrange.swings(path, 1.6, 4, 200) == pytest.approx([0.3, 0.05], rel=0.01)
    assert dcrange.swings(path, 1.6, 100, 200) == pytest.approx([0.1, 0.05], rel=0.01)
    assert dcrange.swings(path, 1.6, 0, 200)[1] == pytest.approx(0.2, rel=0.01)


def test_swings_short_file_fails(tmp_path):
    path = tmp_path / "states.txt"
    path.write_text("0 0.8 0 0.8\n")
    with pytest.raises(ValueError):
        dcrange.swings(path, 1.6, 4, 200)
    with pytest.raises(ValueError):
        dcrange.swings(staircase(tmp_path, 100), 1.6, 4, 200)


def test_collect_missing_run_fails(tmp_path):
    result = dcrange.collect("ss_cold", -0.9, tmp_path)
    assert "failure" in result


def test_pivot_marks_a_miss_at_its_crossing():
    print("crossings: pivot table of two crossings")
    rows = [{"name": "clock_gap", "figure": "clockgen_tran.gap_ns", "min": 5, "unit": "ns"}]
    results = [{"bench": "clockgen_tran", "corner": "ss_cold", "figures": {"gap_ns": 6.0}},
               {"bench": "clockgen_tran", "corner": "ff_hot_1v6", "figures": {"gap_ns": 4.0}}]
    text = run_crossings.pivot(results, rows, ["ss_cold", "ff_hot_1v6"])
    assert "not met at ff_hot_1v6" in text and "not met at ss_cold" not in text
    results[1] = {"bench": "clockgen_tran", "corner": "ff_hot_1v6", "failure": "ngspice error"}
    assert "not met at ff_hot_1v6" in run_crossings.pivot(results, rows, ["ss_cold", "ff_hot_1v6"])


def test_collect_missing_log_fails(tmp_path):
    assert "failure" in run_crossings.collect("clockgen_tran", "ss_cold", tmp_path)
