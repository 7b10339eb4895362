"""Post-processing of the fully differential benches."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import fd_int_ac
import fd_int_step
import fd_modulator
import measure

FREQUENCY = np.logspace(3, 9, 121)


def probe_runs(loop_gain, output_resistance=1e5):
    """One side's Tian runs for an amplifier of transconductance T/R into R, fed back with no load on fb."""
    run1 = {"out": loop_gain / (1 + loop_gain), "fb": -1 / (1 + loop_gain), "i": np.zeros_like(loop_gain)}
    closed = output_resistance / (1 + loop_gain)
    run2 = {"out": closed, "fb": closed, "i": np.zeros_like(loop_gain)}
    return run1, run2


def sides(differential, common, mode):
    """Both sides' vectors of one mode's run: the differential half in antiphase, the common half in phase."""
    run = differential if mode == "d" else common
    sign = -1 if mode == "d" else 1
    return {"outp": run["out"], "outn": sign * run["out"], "fbp": run["fb"], "fbn": sign * run["fb"],
            "ip": run["i"], "in": sign * run["i"]}


def single_pole(gain, pole):
    return gain / (1 + 1j * FREQUENCY / pole)


def test_half_recovers_each_loop():
    print("fd_int_ac: differential loop of 1000 at 10 kHz, common-mode loop of 30 at 100 kHz")
    differential = single_pole(1000.0, 1e4)
    common = single_pole(30.0, 1e5)
    d1, d2 = probe_runs(differential)
    c1, c2 = probe_runs(common)
    for mode, expected, gain, pole in (("d", differential, 1000.0, 1e4), ("c", common, 30.0, 1e5)):
        run1 = fd_int_ac.half(sides(d1, c1, mode), mode)
        run2 = fd_int_ac.half(sides(d2, c2, mode), mode)
        found = measure.tian_loop_gain(run1, run2)
        assert np.allclose(found, expected, rtol=1e-9)
        unity = pole * np.sqrt(gain ** 2 - 1)
        margin, crossing = measure.phase_margin(FREQUENCY, found)
        assert margin == pytest.approx(180 - np.degrees(np.arctan(unity / pole)), abs=0.5)
        assert crossing == pytest.approx(unity, rel=0.02)


def test_half_of_the_wrong_mode_fails():
    print("fd_int_ac: a differential run read as common mode fails the probe check")
    d1, d2 = probe_runs(single_pole(1000.0, 1e4))
    with pytest.raises(measure.MeasureError):
        measure.tian_loop_gain(fd_int_ac.half(sides(d1, d1, "d"), "c"), fd_int_ac.half(sides(d2, d2, "d"), "c"))


def test_ota_gain_known_answer():
    print("fd_int_ac: outputs 100 times the summing nodes' difference read 40 dB")
    difference = np.full(FREQUENCY.size, 1e-3 + 0j)
    voltage = {"outp": 50 * difference, "outn": -50 * difference, "sump": -difference / 2, "sumn": difference / 2}
    assert fd_int_ac.ota_gain_db(FREQUENCY, voltage) == pytest.approx(40.0, abs=1e-9)
    voltage["outn"] = -150 * difference
    assert fd_int_ac.ota_gain_db(FREQUENCY, voltage) == pytest.approx(46.0206, abs=1e-3)


def test_ota_counts_of_the_first_integrator():
    print("fd_int_ac: ota1's devices, six of them on the subtraction nodes and one with no DC current")
    devices, fingers = fd_int_ac.ota_counts("xdut a b c flands_fd_int1\n")
    assert devices == (25, 32)
    assert fingers == (123, 158)


def test_ota_counts_without_the_instance_fail():
    print("fd_int_ac: a deck without xdut fails")
    with pytest.raises(SystemExit):
        fd_int_ac.ota_counts("xother a b flands_fd_int1\n")


def step_file(rows=200):
    time = np.linspace(0, 1e-6, rows)
    phase = np.where(time > 0.5e-6, 1.8, 0.0)
    positive = 0.9 + 0.2 * (time > 0.5e-6)
    negative = 0.9 - 0.2 * (time > 0.5e-6)
    return np.column_stack([time, phase, time, positive, time, negative])


def test_step_differential_known_answer():
    print("fd_int_step: sides in antiphase give twice each side's step")
    time, phase, output = fd_int_step.differential(step_file())
    assert output[-1] - output[0] == pytest.approx(0.4)
    assert phase[-1] == pytest.approx(1.8)


def test_step_differential_garbled_fails():
    print("fd_int_step: a missing column or a shifted time column fails")
    with pytest.raises(SystemExit):
        fd_int_step.differential(step_file()[:, :4])
    shifted = step_file()
    shifted[:, 4] += 1e-9
    with pytest.raises(SystemExit):
        fd_int_step.differential(shifted)
    with pytest.raises(SystemExit):
        fd_int_step.differential(step_file(rows=20))


def test_phase_ends_fall_before_each_edge():
    print("fd_modulator: two phase ends a cycle, 3 ns before each clock edge")
    instants = fd_modulator.phase_ends(1e-6, 4)
    assert instants.size == 8
    period = fd_modulator.PERIOD
    assert instants[0] == pytest.approx(1e-6 + period / 2 - 3e-9)
    assert instants[1] == pytest.approx(1e-6 + period - 3e-9)
    assert np.allclose(np.diff(instants), period / 2)


def common_record(int1_error, int2_error, at):
    time = np.linspace(0, 10e-6, 10001)
    vcm = np.full_like(time, 0.9)
    bump1 = np.where(np.abs(time - at) < 0.05e-6, int1_error, 0.0)
    int1 = (vcm + 0.3 + bump1, vcm - 0.3 + bump1)
    int2 = (vcm + 0.1 + int2_error, vcm - 0.1 + int2_error)
    return time, vcm, (int1, int2)


def test_common_mode_error_picks_the_worse_pair_in_both_orders():
    print("fd_modulator: 30 mV on int1 at one instant against 20 mV on int2, and the other way round")
    instants = np.array([2e-6, 5e-6, 8e-6])
    time, vcm, pairs = common_record(0.03, -0.02, 5e-6)
    assert fd_modulator.common_mode_error(time, vcm, pairs, instants) == pytest.approx(0.03)
    time, vcm, pairs = common_record(0.01, -0.02, 5e-6)
    assert fd_modulator.common_mode_error(time, vcm, pairs, instants) == pytest.approx(0.02)
    time, vcm, pairs = common_record(0.03, -0.02, 6e-6)
    assert fd_modulator.common_mode_error(time, vcm, pairs, instants) == pytest.approx(0.02)


def test_common_mode_error_outside_the_record_fails():
    print("fd_modulator: phase ends past the record fail")
    time, vcm, pairs = common_record(0.03, 0.0, 5e-6)
    with pytest.raises(measure.MeasureError):
        fd_modulator.common_mode_error(time, vcm, pairs, np.array([5e-6, 11e-6]))
    with pytest.raises(measure.MeasureError):
        fd_modulator.common_mode_error(time[::-1], vcm, pairs, np.array([5e-6]))
