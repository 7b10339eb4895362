"""Tests of the noise estimate"""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import noise  # noqa: E402
import sizing  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
TABLES = os.path.join(ROOT, "build", "tables")


def tone(bin_index, amplitude=0.25, phase=0.3):
    index = np.arange(noise.SAMPLES)
    return amplitude * np.sin(2 * np.pi * bin_index * index / noise.SAMPLES + phase)


def white(sigma, columns=8, seed=7):
    return sigma * np.random.default_rng(seed).standard_normal((noise.SAMPLES, columns))


def counted_bins():
    low, high = noise.BAND_BINS
    return high - low + 1 - (2 * noise.SIGNAL_HALF_WIDTH + 1)


def test_ideal_loop_without_resonator():
    print("ideal loop at -6 dBFS, no resonator, 8 runs: the plan's 84.9 dB within the scatter")
    result = noise.quantization(0.0, runs=8)
    print(f"  SQNR {result['sqnr_db']:.2f} dB, runs {result['least_db']:.2f} to "
          f"{result['most_db']:.2f} dB, signal {math.sqrt(result['signal']):.4f} V rms")
    assert result["sqnr_db"] == pytest.approx(84.9, abs=2.0)
    assert math.sqrt(result["signal"]) == pytest.approx(noise.SIGNAL_RMS, rel=0.01)
    assert result["most_db"] > result["least_db"]


def test_resonator_raises_sqnr():
    print("resonator g = 8.1e-4: the plan's 88.4 dB, about 3.5 dB over the loop without it")
    plain = noise.quantization(0.0, runs=8)
    resonant = noise.quantization(8.1e-4, runs=8)
    rise = resonant["sqnr_db"] - plain["sqnr_db"]
    print(f"  {plain['sqnr_db']:.2f} dB to {resonant['sqnr_db']:.2f} dB, rise {rise:.2f} dB")
    assert resonant["sqnr_db"] == pytest.approx(88.4, abs=2.0)
    assert 2.0 < rise < 6.0


def test_resonator_of_wrong_sign_does_not_help():
    print("g of the wrong sign moves the zeros off the unit circle")
    plain = noise.quantization(0.0, runs=8)
    wrong = noise.quantization(-8.1e-4, runs=8)
    print(f"  {plain['sqnr_db']:.2f} dB without, {wrong['sqnr_db']:.2f} dB with -g")
    assert wrong["sqnr_db"] < plain["sqnr_db"] + 1.0


def test_quantization_needs_eight_runs():
    print("fewer than eight runs is refused")
    with pytest.raises(noise.NoiseError):
        noise.quantization(0.0, runs=4)


def test_measure_tone_known_answer():
    print("tone of 0.25 V plus white noise of 100 uV: A^2/2 and 2 sigma^2 per bin")
    sigma = 100e-6
    data = tone(noise.TONE_BIN)[:, None] + white(sigma)
    signal, counted = noise.measure_tone(data)
    expected = 2 * sigma ** 2 * counted_bins() / noise.SAMPLES
    print(f"  signal {np.mean(signal):.5g} V^2, noise {np.mean(counted):.4g} V^2, "
          f"expected {expected:.4g} V^2")
    assert np.mean(signal) == pytest.approx(0.25 ** 2 / 2, rel=2e-3)
    assert np.mean(counted) == pytest.approx(expected, rel=0.1)


def test_doubled_noise_power_shows_as_three_db():
    print("noise power doubled: -3.01 dB in the measured SNR and in the total")
    noisy = white(100e-6)
    signal, single = noise.measure_tone(tone(noise.TONE_BIN)[:, None] + noisy)
    _, double = noise.measure_tone(tone(noise.TONE_BIN)[:, None] + math.sqrt(2) * noisy)
    drop = 10 * math.log10(np.mean(double) / np.mean(single))
    print(f"  measured noise rises {drop:.3f} dB")
    assert drop == pytest.approx(10 * math.log10(2), abs=0.05)

    rows = [6.6e-6, 3.8e-6, 6.5e-6, 6.4e-6, 1.1e-6, 3e-6]
    _, before = noise.total(rows)
    _, after = noise.total([math.sqrt(2) * value for value in rows])
    print(f"  total SNDR {before:.2f} dB to {after:.2f} dB")
    assert before - after == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_total_known_answer():
    print("3 uV and 4 uV make 5 uV, 90.97 dB; 14.04 uV is the 82 dB aim")
    rms, sndr = noise.total([3e-6, 4e-6])
    assert rms == pytest.approx(5e-6, rel=1e-12)
    assert sndr == pytest.approx(20 * math.log10(0.25 / math.sqrt(2) / 5e-6), abs=1e-9)
    assert sndr == pytest.approx(90.97, abs=0.01)
    assert noise.snr_db(14.04e-6) == pytest.approx(82.0, abs=0.01)
    with pytest.raises(noise.NoiseError):
        noise.total([3e-6, float("nan")])
    with pytest.raises(noise.NoiseError):
        noise.total([])


@pytest.mark.parametrize("offset", [0.3, 0.5])
def test_tone_off_its_bin_fails_or_drops(offset):
    print(f"tone {offset} bin off: refused or a large drop; tone on another bin: refused")
    noisy = white(10e-6, columns=2)
    signal, counted = noise.measure_tone(tone(noise.TONE_BIN)[:, None] + noisy)
    on_bin = 10 * math.log10(np.mean(signal) / np.mean(counted))
    try:
        signal, counted = noise.measure_tone(tone(noise.TONE_BIN + offset)[:, None] + noisy)
    except noise.NoiseError as error:
        print(f"  refused: {error}")
    else:
        off_bin = 10 * math.log10(np.mean(signal) / np.mean(counted))
        print(f"  on the bin {on_bin:.1f} dB, off the bin {off_bin:.1f} dB")
        assert off_bin < on_bin - 10
    with pytest.raises(noise.NoiseError):
        noise.measure_tone(tone(80)[:, None] + noisy)


@pytest.mark.parametrize("fault", ["short", "nan", "outside"])
def test_measure_tone_rejects_bad_input(fault):
    print(f"tone measurement input fault: {fault}")
    data = tone(noise.TONE_BIN)
    tone_bin = noise.TONE_BIN
    if fault == "short":
        data = data[:-1]
    elif fault == "nan":
        data[100] = np.nan
    elif fault == "outside":
        tone_bin = 300
    with pytest.raises(noise.NoiseError):
        noise.measure_tone(data, tone_bin)


def test_kit_density_known_answer():
    print("MIM density of the kit at high, nom and low; a kit corner that does not exist fails")
    assert noise.kit_density("high") == pytest.approx((2.23e-15, 0.245))
    assert noise.kit_density("nom") == pytest.approx((2.0e-15, 0.15))
    assert noise.kit_density("low") == pytest.approx((1.78e-15, 0.055))
    with pytest.raises(noise.NoiseError):
        noise.kit_density("nokit")


def test_capacitors_of_a_known_netlist():
    print("case netlist as built: Cs1 = 8 units of 13.64 um at high density")
    values = noise.first_capacitors(os.path.join(CASES, "noise_int1_good.spice"), "high")
    unit = 2.23e-15 * (13.64 + 0.245) ** 2
    resonator = 2.23e-15 * (2.2 + 0.245) ** 2
    print(f"  Cs1 {values['cs1'] * 1e12:.4f} pF, g {values['g']:.4e}")
    assert values["cs1"] == pytest.approx(8 * unit, rel=1e-9)
    assert values["ci1"] == pytest.approx(32 * unit, rel=1e-9)
    assert values["g"] == pytest.approx(resonator / (32 * unit), rel=1e-9)
    low = noise.first_capacitors(os.path.join(CASES, "noise_int1_good.spice"), "low")
    assert low["cs1"] < values["cs1"]


def test_committed_netlists_read():
    print("committed integrators: g within 30% of the plan's 8.1e-4, a2 = 1/4")
    first = noise.first_capacitors(noise.INT1, "high")
    second = noise.second_capacitors(noise.INT2, "high")
    print(f"  g {first['g']:.3e}, Cs2 {second['cs2'] * 1e12:.3f} pF")
    assert 0.7 * 8.1e-4 < first["g"] < 1.3 * 8.1e-4
    assert second["cs2"] / second["ci2"] == pytest.approx(0.25, rel=1e-6)


@pytest.mark.parametrize("case", ["noise_int1_garbled.spice", "noise_int1_no_resonator.spice",
                                  "noise_int1_short.spice", "absent.spice"])
def test_faulty_capacitor_netlist_fails(case):
    print(f"capacitor case {case} must fail")
    with pytest.raises(noise.NoiseError):
        noise.first_capacitors(os.path.join(CASES, case), "high")


def test_script_fails_on_a_garbled_netlist(tmp_path, monkeypatch):
    print("the whole estimate exits 1 on a garbled first integrator, and writes no report")
    monkeypatch.setattr(noise, "INT1", os.path.join(CASES, "noise_int1_garbled.spice"))
    assert noise.main(["noise.py", TABLES, str(tmp_path)]) == 1
    assert not (tmp_path / "report.txt").exists()


def test_kt_c_known_answer():
    print("2kT/C over OSR for 3.4394 pF at 85 C")
    assert noise.sampled_kt_c(3.4394e-12, 85.0) == pytest.approx(4.740e-6, rel=1e-3)
    assert noise.sampled_kt_c(3.4394e-12 / 2, 85.0) == pytest.approx(4.740e-6 * math.sqrt(2),
                                                                     rel=1e-3)


def test_shaped_shares_known_answer():
    print("first- and second-order shaping against pi^2/(3 OSR^3) and pi^4/(5 OSR^5)")
    a1, a2, osr = 0.25, 0.25, noise.OSR
    first = math.sqrt(1e-8 * math.pi ** 2 / (3 * a1 ** 2 * osr ** 3))
    second = math.sqrt(1e-6 * math.pi ** 4 / (5 * (a1 * a2) ** 2 * osr ** 5))
    assert noise.first_order_share(1e-8) == pytest.approx(first, rel=0.02)
    assert noise.second_order_share(1e-6) == pytest.approx(second, rel=0.02)
    assert noise.first_order_share(2e-8) == pytest.approx(math.sqrt(2) * first, rel=0.02)


def test_shaped_flicker_known_answer():
    print("1/f density K/f at int2's input, shaped by int1: 16 K (2 pi/fs)^2 (fh^2 - fl^2)/2")
    frequency = np.logspace(1, 7, 241)
    density = np.sqrt(1e-12 / frequency + 1e-18)
    low = noise.bin_frequency(noise.BAND_BINS[0])
    high = noise.CLOCK / (2 * noise.OSR)
    expected = math.sqrt(16 * 1e-12 * (2 * math.pi / noise.CLOCK) ** 2 * (high ** 2 - low ** 2) / 2)
    assert noise.shaped_flicker(frequency, density, 1e-9) == pytest.approx(expected, rel=0.02)


def test_scaled_sizes():
    print("gate area times 1.5 by fingers; a count that does not scale fails")
    sizes = {"M3": {"device": "pfet_01v8", "w": 70.7, "l": 1.0, "nf": 14},
             "M1": {"device": "nfet_01v8_lvt", "w": 59.4, "l": 1.0, "nf": 12}}
    scaled = noise.scaled_sizes(sizes, ("M3",), 1.5)
    assert scaled["M3"]["nf"] == 21 and scaled["M3"]["w"] == pytest.approx(106.05)
    assert scaled["M3"]["l"] == 1.0
    assert scaled["M1"] == sizes["M1"]
    with pytest.raises(noise.NoiseError):
        noise.scaled_sizes({"M7": {"device": "x", "w": 5.0, "l": 3.0, "nf": 1}}, ("M7",), 1.5)


def test_loop_capacitances_of_the_first_integrator(tmp_path):
    print("ngspice reads Ci1 back from int1 at ss_hot, and beta and CL,eff follow")
    loop = noise.loop_capacitances("ss_hot", str(tmp_path))
    first = noise.first_capacitors(noise.INT1, "high")
    print(f"  sum {loop['sum'] * 1e12:.3f} pF, out {loop['out'] * 1e12:.3f} pF, Ci1 "
          f"{loop['across'] * 1e12:.3f} pF, beta {loop['feedback']:.3f}, CL,eff "
          f"{loop['load'] * 1e12:.3f} pF")
    assert loop["across"] == pytest.approx(first["ci1"], rel=0.01)
    assert loop["sum"] > first["ci1"] + first["cs1"]
    assert loop["feedback"] == pytest.approx(loop["across"] / loop["sum"])
    assert 0.7 < loop["feedback"] < first["ci1"] / (first["ci1"] + first["cs1"])
    assert loop["load"] > (1 - loop["feedback"]) * first["ci1"]
