"""Tests of the model's measurements, parameter fits and noise injection."""
import math
import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import model_parameters  # noqa: E402
import spectrum  # noqa: E402

N = spectrum.SAMPLES
IN_BAND_BINS = spectrum.BAND_BINS[1] - spectrum.BAND_BINS[0] + 1 - (2 * spectrum.TONE_HALF_WIDTH + 1)


def tone(bin_position, amplitude=0.5):
    return amplitude * np.sin(2 * np.pi * bin_position * np.arange(N) / N)


def expected_sndr(amplitude, sigma):
    """A tone against white noise: per-bin noise power 2 sigma^2 / N."""
    return 10 * math.log10((amplitude ** 2 / 2) / (IN_BAND_BINS * 2 * sigma ** 2 / N))


# SNDR measurement

def test_sndr_of_tone_in_white_noise():
    generator = np.random.default_rng(7)
    sigma = 1e-3
    signal = tone(67) + generator.normal(0, sigma, N)
    power, noise = spectrum.tone_and_noise(signal)
    measured = 10 * math.log10(power / noise)
    print(f"tone in white noise: {measured:.2f} dB, expected {expected_sndr(0.5, sigma):.2f} dB")
    assert abs(power - 0.125) < 0.002
    assert measured == pytest.approx(expected_sndr(0.5, sigma), abs=0.5)


def test_twice_the_noise_power_shows():
    generator = np.random.default_rng(8)
    white = generator.normal(0, 1e-3, N)
    once = spectrum.tone_and_noise(tone(67) + white)
    twice = spectrum.tone_and_noise(tone(67) + math.sqrt(2) * white)
    assert 10 * math.log10(twice[1] / once[1]) == pytest.approx(3.01, abs=0.05)


def test_tone_off_its_bin_fails():
    with pytest.raises(spectrum.SpectrumError, match="off its bin"):
        spectrum.tone_and_noise(tone(67.2) + np.random.default_rng(9).normal(0, 1e-4, N))


def test_tone_on_another_bin_fails():
    with pytest.raises(spectrum.SpectrumError, match="not the tone bin"):
        spectrum.tone_and_noise(tone(80))


def test_short_or_garbled_records_fail(tmp_path):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone_and_noise(tone(67)[:-1])
    signal = tone(67)
    signal[5] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone_and_noise(signal)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(np.full(N, 2))
    path = tmp_path / "bits.txt"
    path.write_text("0\n1\nx\n")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_bits(path, 3)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_bits(tmp_path / "missing.txt")


def test_distortion_recovers_harmonics_above_their_floor():
    generator = np.random.default_rng(10)
    # The noise in a harmonic's lobe adds to it as an amplitude, so it is kept well under it here.
    white = generator.normal(0, 3e-5, N)
    second, third = 20e-6, 10e-6
    signal = tone(67) + tone(134, second) + tone(201, third) + white
    measured = spectrum.distortion_rms(signal)
    expected = math.sqrt((second ** 2 + third ** 2) / 2)
    print(f"harmonics: {measured * 1e6:.2f} uV rms, expected {expected * 1e6:.2f} uV")
    assert measured == pytest.approx(expected, rel=0.15)
    doubled = spectrum.distortion_rms(tone(67) + tone(134, 2 * second) + tone(201, 2 * third) + white)
    assert doubled == pytest.approx(2 * measured, rel=0.15)
    assert spectrum.distortion_rms(tone(67) + white) < 0.2 * expected
    assert spectrum.distortion_rms(signal, full_scale=0.5) == pytest.approx(0.5 * measured)


def test_distortion_counts_only_harmonics_in_band():
    # on bin 100 the third harmonic falls at bin 300, outside the band
    signal = tone(100) + tone(200, 20e-6) + tone(300, 1e-3)
    assert spectrum.distortion_rms(signal, tone_bin=100) == pytest.approx(20e-6 / math.sqrt(2), rel=0.05)


# parameter fits

def test_error_polynomial_recovers_a_cubic():
    output = np.linspace(-0.4, 0.4, 9)
    known = [-6e-4, -4.3e-3, -5.7e-4, -2.4e-3]
    error = np.polynomial.polynomial.polyval(output, known)
    assert np.allclose(model_parameters.error_polynomial(output, error), known, atol=1e-9)


def test_error_polynomial_needs_five_finite_levels():
    with pytest.raises(model_parameters.ParameterError):
        model_parameters.error_polynomial([-0.4, -0.2, 0, 0.2], [0, 0, 0, 0])
    with pytest.raises(model_parameters.ParameterError):
        model_parameters.error_polynomial([-0.4, -0.2, 0, 0.2, np.nan], [0] * 5)
    with pytest.raises(model_parameters.ParameterError):
        model_parameters.error_polynomial(np.linspace(-0.1, 0.1, 9), np.zeros(9))


def step_waveform(change, jump, slew, tau, edge=100e-9, end=570e-9):
    """Output that jumps at the edge, slews to within slew*tau, then settles with tau."""
    time = np.arange(0, 600e-9, 0.2e-9)
    output = np.full(time.size, 0.8)
    final = 0.8 + change
    kicked = 0.8 - jump * np.sign(change)
    excursion = final - kicked
    linear = slew * tau
    slewing = abs(excursion) / slew - tau
    for index, moment in enumerate(time):
        if moment < edge:
            continue
        elapsed = moment - edge
        if elapsed < slewing:
            output[index] = kicked + np.sign(excursion) * slew * elapsed
        else:
            output[index] = final - np.sign(excursion) * linear * math.exp(-(elapsed - slewing) / tau)
    return time, output, edge, end


@pytest.mark.parametrize("change", [0.25, -0.25])
def test_step_response_recovers_slew_tau_and_jump(change):
    time, output, edge, end = step_waveform(change, 0.75, 11e6, 8e-9)
    result = model_parameters.step_response(time, output, edge, end)
    print(f"step {change:+.2f} V: slew {result['slew'] / 1e6:.2f} V/us, tau {result['tau'] * 1e9:.2f} ns, "
          f"ratio {result['ratio']:.2f}")
    assert result["slew"] == pytest.approx(11e6, rel=0.03)
    assert result["tau"] == pytest.approx(8e-9, rel=0.15)
    assert result["ratio"] == pytest.approx(4.0, rel=0.02)


def test_flat_step_fails():
    time = np.arange(0, 600e-9, 0.2e-9)
    with pytest.raises(model_parameters.ParameterError):
        model_parameters.step_response(time, np.full(time.size, 0.8), 100e-9, 570e-9)


def test_first_steps_stops_the_step_run():
    print("first_steps: the step deck's transient stops after its first two steps")
    text = "* deck\n.control\nsave v(p2)\n  tran 1n 26.0u\nwrdata step.txt v(p2)\n.endc\n"
    assert "  tran 1n 6.35u\n" in model_parameters.first_steps(text)
    for garbled in ("* deck\n.control\n.endc\n", "* deck\ntran 1n 5u\ntran 1n 6u\n"):
        with pytest.raises(model_parameters.ParameterError):
            model_parameters.first_steps(garbled)


def test_noise_decks_take_the_sparse_solver():
    print("sparse_solver: the noise deck leaves KLU for .noise, which refuses it")
    text = '* deck\n.include "header.spice"\nr1 a 0 1k\n.control\nnoise v(a) v1 dec 20 1 1meg\n.endc\n.end\n'
    changed = model_parameters.sparse_solver(text)
    assert changed.index(".option sparse") < changed.index(".control")
    assert changed.index(".option sparse") > changed.index(".include")
    with pytest.raises(model_parameters.ParameterError):
        model_parameters.sparse_solver("* deck\nr1 a 0 1k\n.end\n")


def test_settling_takes_the_slower_step_in_either_order():
    period = model_parameters.PERIOD
    step = 0.2e-9
    time = np.arange(0, 6 * period, step)
    phase = np.where(((time % period) > 5e-9) & ((time % period) < period / 2 - 5e-9), 1.6, 0.0)
    for slews in ((11e6, 6e6), (6e6, 11e6)):
        output = np.full(time.size, 0.8)
        level = 0.8
        for cycle, slew, sign in zip(model_parameters.STEP_CYCLES, slews, (1, -1)):
            edge = model_parameters.crossing(time, phase, 0.8, period / 2 + cycle * period, True)
            local, shape, _, _ = step_waveform(sign * 0.25, 0.75, slew, 8e-9, edge=0.0)
            inside = time >= edge
            output[inside] = np.interp(time[inside] - edge, local, shape, right=shape[-1]) - 0.8 + level
            level += sign * 0.25
        result = model_parameters.settling(time, phase, output, 1.6)
        print(f"two steps at {slews[0] / 1e6:g} and {slews[1] / 1e6:g} V/us: slew {result['slew'] / 1e6:.2f} V/us")
        assert result["slew"] == pytest.approx(6e6, rel=0.05)
        assert result["phase_time"] == pytest.approx(period / 2 - 10e-9, rel=0.01)


def test_noise_split_recovers_white_and_flicker():
    frequency = np.logspace(1, 9, 161)
    white, flicker, corner = 20e-9, 2e-11, 10e6
    density = np.sqrt((white ** 2 + flicker / frequency) / (1 + (frequency / corner) ** 2))
    result = model_parameters.noise_split(frequency, density)
    expected = white * math.sqrt(corner * math.pi / 2)
    print(f"noise split: thermal {result['thermal'] * 1e6:.1f} uV (expected {expected * 1e6:.1f}), "
          f"K {result['flicker']:.3g}")
    assert result["flicker"] == pytest.approx(flicker, rel=0.05)
    assert result["thermal"] == pytest.approx(expected, rel=0.05)
    doubled = model_parameters.noise_split(frequency, density * math.sqrt(2))
    assert doubled["thermal"] ** 2 == pytest.approx(2 * result["thermal"] ** 2, rel=0.01)


def test_noise_split_rejects_garbled_spectra():
    with pytest.raises(model_parameters.ParameterError):
        model_parameters.noise_split([1, 2, 3], [1, 2, 3])
    frequency = np.logspace(1, 9, 161)
    density = np.full(frequency.size, 1e-8)
    density[3] = np.nan
    with pytest.raises(model_parameters.ParameterError):
        model_parameters.noise_split(frequency, density)


CAPACITANCE_OUTPUT = """@@ vsum1
current1 = -1.152e-05
current2 = 1e-17
@@ vout1
current1 = 9.04e-06
current2 = 0
@@ vrefp1
current1 = 2.26e-06
current2 = 0
@@ vres1
current1 = 1.0e-08
current2 = 0
@@ vsum2
current1 = 0
current2 = -4.65e-06
@@ vout2
current1 = 0
current2 = 3.64e-06
@@ vrefp2
current1 = 0
current2 = 4.5e-07
@@ vcm2
current1 = 0
current2 = 4.5e-07
"""


def test_capacitances_from_reactive_currents():
    values = model_parameters.capacitances(CAPACITANCE_OUTPUT)
    omega = 2 * math.pi * model_parameters.PROBE_FREQUENCY
    assert values["int1_ci"] == pytest.approx(9.04e-6 / omega)
    assert values["int1_cs"] / values["int1_ci"] == pytest.approx(0.25, rel=0.01)
    assert values["int1_cp"] == pytest.approx((1.152e-5 - 9.04e-6 - 2.26e-6 - 1e-8) / omega)
    assert values["int2_cs_dac"] == pytest.approx(4.5e-7 / omega)


def test_capacitances_fail_on_missing_or_garbled_runs():
    with pytest.raises(model_parameters.ParameterError):
        model_parameters.capacitances(CAPACITANCE_OUTPUT.replace("@@ vres1", "@@ vresx"))
    with pytest.raises(model_parameters.ParameterError):
        model_parameters.capacitances(CAPACITANCE_OUTPUT.replace("current1 = 9.04e-06", "current1 = x"))


@pytest.mark.parametrize("sides, chop", [(1, 0), (2, 1)])
def test_parameter_file_round_trip_and_failures(tmp_path, sides, chop):
    values = {name: 1.0 + index for index, name in enumerate(model_parameters.NAMES)}
    values.update(sides=sides, chop=chop)
    path = tmp_path / "parameters.txt"
    model_parameters.write(path, values)
    assert model_parameters.read(path) == pytest.approx(values)
    lines = path.read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(model_parameters.ParameterError, match="missing"):
        model_parameters.read(tmp_path / "short.txt")
    (tmp_path / "unknown.txt").write_text("\n".join(lines + ["nokit 1"]) + "\n")
    with pytest.raises(model_parameters.ParameterError):
        model_parameters.read(tmp_path / "unknown.txt")
    with pytest.raises(model_parameters.ParameterError):
        model_parameters.write(tmp_path / "x.txt", dict(values, vdd=math.nan))
    for name, value in (("sides", 3), ("sides", 0), ("chop", 0.5), ("chop", -1)):
        with pytest.raises(model_parameters.ParameterError, match=name):
            model_parameters.write(tmp_path / "x.txt", dict(values, **{name: value}))
        (tmp_path / "choice.txt").write_text(path.read_text().replace(f"{name} {values[name]:.9e}",
                                                                     f"{name} {value}"))
        with pytest.raises(model_parameters.ParameterError, match=name):
            model_parameters.read(tmp_path / "choice.txt")


def test_single_ended_extraction_writes_one_side_unchopped(tmp_path, monkeypatch):
    # every bench run stubbed with a fixed answer
    monkeypatch.setattr(model_parameters, "run_deck", lambda folder, name, text: CAPACITANCE_OUTPUT)
    monkeypatch.setattr(model_parameters, "error_fit", lambda *rest: ([-6e-4, -4.3e-3, -5.7e-4, -2.4e-3], None))
    monkeypatch.setattr(model_parameters, "noise_fit", lambda *rest: {"thermal": 8e-6, "flicker": 3e-12})
    monkeypatch.setattr(model_parameters, "step_fit",
                        lambda *rest: {"slew": 2e7, "tau": 9e-9, "ratio": 3.5, "phase_time": 4.6e-7})
    monkeypatch.setattr(model_parameters, "comparator_offset", lambda *rest: 3e-3)
    parameters = model_parameters.extract(tmp_path, "header.spice", "cells.spice", 1.6, 85.0, log=lambda text: None)
    assert parameters["sides"] == 1 and parameters["chop"] == 0 and parameters["reference"] == 0.5
    model_parameters.write(tmp_path / "parameters.txt", parameters)
    lines = (tmp_path / "parameters.txt").read_text().splitlines()
    assert lines[:2] == ["sides 1.000000000e+00", "chop 0.000000000e+00"]


# the model itself

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("Icarus (iverilog) is missing")
    return model.compile_model(tmp_path_factory.mktemp("model"))


def model_sndr(compiled, folder, lines):
    parameters = folder / "parameters.txt"
    parameters.write_text("".join(f"{line}\n" for line in lines))
    sndr, _ = model.sndr_run(compiled, parameters, folder)
    return sndr


def test_ideal_model_counts(compiled, tmp_path):
    parameters = tmp_path / "ideal.txt"
    parameters.write_text("vdd 1.8\n")
    figures = model.run_model(compiled, parameters, counted=256, input=0.25)
    print(f"ideal model, +0.25 of full scale: {figures['ones']:.0f} ones in 256")
    assert abs(figures["ones"] - 160) <= 1
    figures = model.run_model(compiled, parameters, counted=1024, input=-0.25)
    assert abs(figures["ones"] - 384) <= 1


def test_unknown_parameter_fails(compiled, tmp_path):
    parameters = tmp_path / "bad.txt"
    parameters.write_text("nokit_gain 1\n")
    with pytest.raises(model.ModelError):
        model.run_model(compiled, parameters, counted=16)


def test_thermal_noise_injection(compiled, tmp_path):
    # 0.4 mV on Ci1 a phi2 is 1.6 mV at the input, 141 uV in band: far above quantization
    sigma = 0.4e-3
    input_rms = sigma / 0.25 / math.sqrt(128)
    expected = 20 * math.log10(0.25 / math.sqrt(2) / input_rms)
    measured = model_sndr(compiled, tmp_path, ["int1_thermal 0.4e-3"])
    print(f"thermal injection: {measured:.2f} dB, expected {expected:.2f} dB")
    assert measured == pytest.approx(expected, abs=1.0)


def test_kt_c_injection(compiled, tmp_path):
    # kT/C of Cs1 scaled up 1e4 times, so it dominates
    capacitance = 2.96e-12
    input_rms = math.sqrt(1e4 * 1.380649e-23 * 300.15 / capacitance / 128)
    expected = 20 * math.log10(0.25 / math.sqrt(2) / input_rms)
    measured = model_sndr(compiled, tmp_path, ["kt_c 1e4"])
    print(f"kT/C injection: {measured:.2f} dB, expected {expected:.2f} dB")
    assert measured == pytest.approx(expected, abs=1.0)


def test_flicker_injection(compiled, tmp_path):
    # 1/f at the summing node reaches the input scaled by (Cs1 + Cr)/Cs1
    coefficient = 4e-9
    low, high = 3 * 1.024e6 / N, 256 * 1.024e6 / N
    input_rms = math.sqrt(coefficient * math.log(high / low)) * (2.96e-12 + 9.6e-15) / 2.96e-12
    expected = 20 * math.log10(0.25 / math.sqrt(2) / input_rms)
    measured = model_sndr(compiled, tmp_path, [f"int1_flicker {coefficient}"])
    doubled = model_sndr(compiled, tmp_path, [f"int1_flicker {2 * coefficient}"])
    print(f"1/f injection: {measured:.2f} dB, expected {expected:.2f} dB; twice K {doubled:.2f} dB")
    # A few low bins carry most of the 1/f power, so one record scatters; the same seed with
    # twice the coefficient must lose 3 dB.
    assert measured == pytest.approx(expected, abs=2.0)
    assert measured - doubled == pytest.approx(3.01, abs=0.3)
