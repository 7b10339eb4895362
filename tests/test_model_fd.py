"""Tests of the model's fully differential version and its chopper."""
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

CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "model_fd_ideal.txt"
BOLTZMANN = 1.380649e-23
N = spectrum.SAMPLES
# one side's capacitors of the ideal case
CS1 = 5.92e-12
CR = 19.2e-15


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog and vvp) is missing")
    return model.compile_model(tmp_path_factory.mktemp("model_fd"))


def case(folder, name, extra=(), **changes):
    """The ideal differential case with some figures changed, and lines of names outside the file's set."""
    values = model_parameters.read(IDEAL)
    unknown = set(changes) - set(values)
    if unknown:
        raise KeyError(f"not a parameter: {', '.join(sorted(unknown))}")
    values.update(changes)
    path = pathlib.Path(folder) / f"{name}.txt"
    model_parameters.write(path, values)
    with open(path, "a") as handle:
        handle.writelines(f"{line}\n" for line in extra)
    return path


def noise_power(sndr_db, amplitude=0.5 * 1.0):
    """In-band noise power (V^2 at the input) of a -6 dBFS run's SNDR, the reference being 1 V."""
    return amplitude ** 2 / 2 / 10 ** (sndr_db / 10)


# the ideal case file

def test_ideal_case_is_complete_and_differential():
    values = model_parameters.read(IDEAL)
    assert values["sides"] == 2 and values["chop"] == 0
    assert values["reference"] == 1.0
    assert values["int1_cs"] / values["int1_ci"] == pytest.approx(0.25)
    assert values["int1_cr"] / values["int1_ci"] == pytest.approx(8.1e-4, rel=0.01)


# differential input and test mode

@pytest.mark.parametrize("fraction, counted, ideal", [(0.25, 256, 160), (-0.25, 1024, 384)])
def test_differential_input_counts(compiled, fraction, counted, ideal):
    figures = model.run_model(compiled, IDEAL, counted=counted, input=fraction)
    print(f"differential, {fraction:+.2f} of full scale: {figures['ones']:.0f} ones in {counted}, ideal {ideal}")
    assert abs(figures["ones"] - ideal) <= 1


@pytest.mark.parametrize("test_input, ideal", [(2, 160), (3, 96), (1, 128)])
def test_differential_test_mode_levels(compiled, test_input, ideal):
    # the pin's input is far off and must not count
    figures = model.run_model(compiled, IDEAL, counted=256, input=0.9, tsel=test_input)
    print(f"differential, tsel {test_input}: {figures['ones']:.0f} ones in 256, ideal {ideal}")
    assert abs(figures["ones"] - ideal) <= 1


def test_clip_is_two_sides_swing(compiled, tmp_path):
    free = model.run_model(compiled, IDEAL, counted=1024, input=0.5)
    peak = free["y1_peak"]
    # one side's limit at 0.6 of the free peak leaves it alone with two sides
    loose = case(tmp_path, "loose", extra=[f"output_margin {0.9 - 0.6 * peak:.9f}"])
    assert model.run_model(compiled, loose, counted=1024, input=0.5)["y1_peak"] == pytest.approx(peak, abs=1e-9)
    tight = case(tmp_path, "tight", extra=[f"output_margin {0.9 - 0.4 * peak:.9f}"])
    clipped = model.run_model(compiled, tight, counted=1024, input=0.5)["y1_peak"]
    print(f"differential y1 peak {peak:.4f} V free, {clipped:.4f} V with one side's limit at 0.4 of it")
    assert clipped == pytest.approx(0.8 * peak, abs=1e-6)


# kT/C of two sides

def test_kt_c_of_two_sides(compiled, tmp_path):
    # kT/C scaled up 1e4 times so that it dominates; each side's Cs1 adds kT/Cs1 to the differential input
    parameters = case(tmp_path, "kt_c", extra=["kt_c 1e4"])
    sndr, _ = model.sndr_run(compiled, parameters, tmp_path)
    input_rms = math.sqrt(2 * 1e4 * BOLTZMANN * 300.15 / CS1 / 128)
    expected = 20 * math.log10(0.5 / math.sqrt(2) / input_rms)
    print(f"kT/C of two sides: {sndr:.2f} dB, expected {expected:.2f} dB (one side would give "
          f"{expected + 3.01:.2f} dB)")
    assert sndr == pytest.approx(expected, abs=1.0)


# the chopper

def flicker_bank_power(low_bin, high_bin, mirrored=False):
    """In-band power per unit K of the model's 1/f bank, or of its part mirrored about fs/2 that a chopper
    brings into the band; the bank's sections as in the model."""
    period = 1 / 1.024e6
    ratio = math.sqrt(10)
    omega = 2 * np.pi * np.arange(low_bin, high_bin + 1) / N
    if mirrored:
        omega = np.pi - omega
    total = np.zeros(omega.size)
    for section in range(12):
        memory = math.exp(-2 * math.pi * 0.5 * ratio ** section * period)
        total += math.log(ratio) * (1 - memory ** 2) / np.abs(1 - memory * np.exp(-1j * omega)) ** 2
    return float(total.sum() * 2 / N)


def test_chopper_moves_ota1_flicker_out_of_band(compiled, tmp_path):
    # 1/f at int1's summing node reaches the input scaled by (Cs1 + Cr)/Cs1; chopped, only what the bank
    # holds near fs/2 comes back into the band, 28.9 dB under what it holds in the band
    coefficient = 2.8e-7
    low, high = spectrum.BAND_BINS
    scale = ((CS1 + CR) / CS1) ** 2
    floor = noise_power(model.sndr_run(compiled, case(tmp_path, "floor"), tmp_path, name="floor")[0])
    plain, _ = model.sndr_run(compiled, case(tmp_path, "plain", int1_flicker=coefficient), tmp_path, name="plain")
    chopped, _ = model.sndr_run(compiled, case(tmp_path, "chopped", int1_flicker=coefficient, chop=1), tmp_path,
                                name="chopped")
    expected_plain = 10 * math.log10(0.125 / (coefficient * scale * flicker_bank_power(low, high) + floor))
    expected_chopped = 10 * math.log10(
        0.125 / (coefficient * scale * flicker_bank_power(low, high, mirrored=True) + floor))
    print(f"ota1 1/f: {plain:.2f} dB plain (expected {expected_plain:.2f}), {chopped:.2f} dB chopped "
          f"(expected {expected_chopped:.2f}); floor alone {10 * math.log10(0.125 / floor):.2f} dB")
    assert plain == pytest.approx(expected_plain, abs=2.0)
    assert chopped == pytest.approx(expected_chopped, abs=1.0)
    assert chopped - plain > 25


@pytest.mark.parametrize("name", ["int1_offset", "int1_error0"])
def test_chopper_cancels_ota1_offset(compiled, tmp_path, name):
    # 50 mV at int1's summing node is 0.05 of the differential full scale at the input, +25.6 counts in 1024
    offset = 0.05
    shift = 1024 * offset * (CS1 + CR) / CS1 / 2
    extra = [f"int1_offset {offset}"] if name == "int1_offset" else []
    changes = {} if name == "int1_offset" else {"int1_error0": offset}
    plain = model.run_model(compiled, case(tmp_path, "plain", extra, **changes), counted=1024, input=0.25)
    chopped = model.run_model(compiled, case(tmp_path, "chopped", extra, chop=1, **changes), counted=1024,
                              input=0.25)
    print(f"{name} {offset * 1e3:g} mV: {plain['ones']:.0f} ones plain, {chopped['ones']:.0f} chopped, "
          f"ideal 640, expected plain {640 + shift:.1f}")
    assert plain["ones"] - 640 == pytest.approx(shift, abs=2)
    assert abs(chopped["ones"] - 640) <= 2


def test_chopper_leaves_ota2_alone(compiled, tmp_path):
    # with no error or noise on ota1, chopping changes not a bit
    changes = {"int2_flicker": 1e-8, "int2_thermal": 1e-3, "int2_error0": 0.02}
    plain = case(tmp_path, "plain", ["int2_offset 0.01"], **changes)
    chopped = case(tmp_path, "chopped", ["int2_offset 0.01"], chop=1, **changes)
    model.run_model(compiled, plain, counted=4096, amplitude=0.5, samples=4096, bits=tmp_path / "plain_bits.txt")
    model.run_model(compiled, chopped, counted=4096, amplitude=0.5, samples=4096,
                    bits=tmp_path / "chopped_bits.txt")
    bits = spectrum.read_bits(tmp_path / "plain_bits.txt", 4096)
    assert np.array_equal(bits, spectrum.read_bits(tmp_path / "chopped_bits.txt", 4096))


# garbled files

GARBLED = ["model_fd_unknown.txt", "model_fd_not_a_number.txt", "model_fd_missing.txt"]


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_file_fails_in_python(name):
    with pytest.raises(model_parameters.ParameterError):
        model_parameters.read(CASES / name)


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_file_fails_in_the_model(compiled, name):
    with pytest.raises(model.ModelError):
        model.run_model(compiled, CASES / name, counted=16)


@pytest.mark.parametrize("line", ["sides 3", "chop 0.5"])
def test_sides_or_chop_out_of_range_fails(compiled, tmp_path, line):
    name, value = line.split()
    path = tmp_path / "bad.txt"
    path.write_text(IDEAL.read_text().replace(f"{name} {int(float(model_parameters.read(IDEAL)[name]))}\n",
                                              f"{line}\n"))
    assert line in path.read_text()
    with pytest.raises(model_parameters.ParameterError, match=name):
        model_parameters.read(path)
    with pytest.raises(model.ModelError):
        model.run_model(compiled, path, counted=16)


def test_repeated_name_fails_in_the_model(compiled, tmp_path):
    path = tmp_path / "twice.txt"
    path.write_text(IDEAL.read_text() + "vdd 1.7\n")
    with pytest.raises(model_parameters.ParameterError):
        model_parameters.read(path)
    with pytest.raises(model.ModelError):
        model.run_model(compiled, path, counted=16)


def test_model_needs_every_name_the_python_writer_writes():
    source = (ROOT / "model" / "flands_model.sv").read_text()
    declared = int(source.split("localparam int REQUIRED_PARAMETERS = ")[1].split(";")[0])
    assert declared == len(model_parameters.NAMES)
    for name in model_parameters.NAMES:
        assert f'name == "{name}"' in source
