"""Post-processing of the step and modulator benches."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import int_step
import measure
import modulator

PERIOD = int_step.PERIOD
START = int_step.START


def phase_wave(time, vdd):
    """p2 high in the second half of each cycle after START, as the clock generator gives it."""
    cycle = np.mod(time - START, PERIOD)
    return np.where((time > START) & (cycle > PERIOD / 2 + 3e-9) & (cycle < PERIOD - 3e-9), vdd, 0.0)


def step_record(tau, vdd=1.8, size=0.25):
    """Output that steps up in cycle 3 and down in cycle 4, settling with time constant tau."""
    time = np.linspace(0, START + 6 * PERIOD, 200001)
    output = np.full_like(time, vdd / 2)
    up = START + 3 * PERIOD + PERIOD / 2 + 3e-9
    down = up + PERIOD
    rising = (time >= up) & (time < down)
    output[rising] += size * (1 - np.exp(-(time[rising] - up) / tau))
    level = output[np.searchsorted(time, down) - 1]
    falling = time >= down
    output[falling] = vdd / 2 + (level - vdd / 2) * np.exp(-(time[falling] - down) / tau)
    return time, phase_wave(time, vdd), output


def test_crossing_known_edges():
    print("crossing: rising and falling edges of a ramp")
    time = np.linspace(0, 10, 11)
    values = np.array([0, 1, 2, 3, 4, 5, 4, 3, 2, 1, 0], float)
    assert int_step.crossing(time, values, 2.5, 0, rising=True) == pytest.approx(2.5)
    assert int_step.crossing(time, values, 2.5, 0, rising=False) == pytest.approx(7.5)
    with pytest.raises(measure.MeasureError):
        int_step.crossing(time, values, 6, 0)


def test_step_errors_known_answer():
    print("step errors: exponential steps of 20 ns")
    tau = 20e-9
    (_, rising, up), (_, falling, down) = int_step.step_errors(*step_record(tau), 1.8)
    expected = 100 * np.exp(-200e-9 / tau)
    assert rising == pytest.approx(expected, rel=0.05)
    assert falling == pytest.approx(expected, rel=0.05)
    assert up == pytest.approx(0.25, rel=0.01)
    assert down == pytest.approx(-0.25, rel=0.01)


def test_slow_step_fails_the_limit():
    print("step errors: a 40 ns step misses 0.1 %")
    (_, rising, _), (_, falling, _) = int_step.step_errors(*step_record(40e-9), 1.8)
    assert min(rising, falling) > 0.1


def test_step_errors_garbled_phase_fails():
    time, phase, output = step_record(20e-9)
    with pytest.raises(measure.MeasureError):
        int_step.step_errors(time, np.zeros_like(phase), output, 1.8)


def test_step_errors_read_the_listed_cycles_only():
    print("step errors: a cycle without a step is not read unless listed, and fails when listed")
    record = step_record(20e-9)
    assert [cycle for cycle, _, _ in int_step.step_errors(*record, 1.8, cycles=(4, 3))] == [4, 3]
    with pytest.raises(measure.MeasureError):
        int_step.step_errors(*record, 1.8, cycles=(3, 4, 5))


def test_step_errors_check_the_full_reference_step():
    print("step errors: a step of half the full reference fails, one of the full reference passes")
    record = step_record(20e-9, size=0.25)
    assert len(int_step.step_errors(*record, 1.8, full_step=0.25)) == 2
    with pytest.raises(measure.MeasureError):
        int_step.step_errors(*record, 1.8, full_step=0.5)
    with pytest.raises(measure.MeasureError):
        int_step.step_errors(*record, 1.8, full_step=0.125)


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_report_takes_the_worst_in_either_order(capsys):
    print("step report: the worst step wins wherever it stands")
    for results, worst in (([(3, 0.05, 0.25), (4, 0.09, -0.25)], 4), ([(3, 0.09, 0.25), (4, 0.05, -0.25)], 3)):
        int_step.report(results)
        printed = figures(capsys.readouterr().out)
        assert printed["settle_error_pct"] == "0.09000"
        assert printed["settle_worst_cycle"] == str(worst)
    int_step.report([(7, 0.02, 0.25), (8, 0.11, 0.25), (9, 0.03, -0.25)])
    printed = figures(capsys.readouterr().out)
    assert printed["settle_rise_pct"] == "0.11000"
    assert printed["settle_fall_pct"] == "0.03000"
    with pytest.raises(measure.MeasureError):
        int_step.report([])


def test_step_arguments():
    print("step arguments: cycles and step read, garbled ones fail")
    options = int_step.arguments(["--cycles", "3,4,7", "--step", "0.5"])
    assert options.cycles == [3, 4, 7] and options.step == 0.5
    assert int_step.arguments([]).cycles == [3, 4]
    for garbled in (["--cycles", "3,x"], ["--step", "-0.5"], ["--step", "half"]):
        with pytest.raises(SystemExit):
            int_step.arguments(garbled)


def test_mean_current_known_answer():
    print("supply: mean of a pulsed current")
    time = np.linspace(0, 1e-6, 1001)
    current = -np.where(time < 0.5e-6, 100e-6, 300e-6)
    assert modulator.mean_current(time, current, 0, 1e-6) == pytest.approx(200e-6, rel=0.01)
    with pytest.raises(measure.MeasureError):
        modulator.mean_current(time, current, 2e-6, 3e-6)


def test_deck_counts_cycles():
    text = modulator.deck("header.spice", "cells.spice", 1.8, 16)
    assert f"tran 10n {PERIOD / 2 + 16 * PERIOD}" in text
    assert "xdut vin vcm vrefp vrefn iref clk rst tsel1 tsel0 dout vdd 0 flands_modulator" in text


def test_read_columns_rejects_short_file(tmp_path):
    path = tmp_path / "dout.txt"
    path.write_text("0 0\n1e-9 0\n")
    with pytest.raises(measure.MeasureError):
        modulator.read_columns(path, 1)


def test_input_fraction_from_environment(monkeypatch):
    print("modulator: FLANDS_INPUT sets the input and the ideal count")
    monkeypatch.delenv("FLANDS_INPUT", raising=False)
    assert modulator.input_fraction() == pytest.approx(0.25)
    monkeypatch.setenv("FLANDS_INPUT", "-0.9")
    fraction = modulator.input_fraction()
    assert fraction == pytest.approx(-0.9)
    assert "vin_src vin_s 0 0.45" in modulator.deck("header.spice", "cells.spice", 1.8, 16, fraction)
    assert modulator.ideal_ones(512, fraction) == 26
    assert modulator.ideal_ones(512, -fraction) == 486
    assert modulator.ideal_ones(256, 0.25) == 160


def test_input_fraction_garbled_fails(monkeypatch):
    for text in ["half", "1.0", "-1.5", ""]:
        monkeypatch.setenv("FLANDS_INPUT", text)
        with pytest.raises(measure.MeasureError):
            modulator.input_fraction()


def test_run_transient_reports_its_own_time(tmp_path, capsys):
    print("modulator: a small transient runs, with its CPU time printed")
    (tmp_path / "small.sp").write_text("* small\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n"
                                       ".control\ntran 0.1n 100n\nwrdata out.txt v(b)\n.endc\n.end\n")
    modulator.run_transient(tmp_path, "small")
    assert "small: ngspice used" in capsys.readouterr().out
    assert (tmp_path / "out.txt").exists() and (tmp_path / "small.log").exists()


def test_run_transient_fails_on_an_ngspice_error(tmp_path):
    (tmp_path / "broken.sp").write_text("* broken\nv1 a 0 1\nx1 a 0 nosuchcell\n"
                                        ".control\ntran 1n 10n\n.endc\n.end\n")
    with pytest.raises(SystemExit, match="broken: ngspice failed"):
        modulator.run_transient(tmp_path, "broken")
