"""Tests of the decimator words' measurements."""
import concurrent.futures
import math
import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import decimator  # noqa: E402
import filter_response  # noqa: E402
import model  # noqa: E402
import sndr  # noqa: E402
import spectrum  # noqa: E402

CASES = ROOT / "tests" / "cases"
FULL_SCALE = spectrum.WORD_FULL_SCALE


def word_tone(ratio, bin_position, amplitude=0.5):
    length = spectrum.SAMPLES // ratio
    return amplitude * np.sin(2 * np.pi * bin_position * np.arange(length) / length)


def as_words(fraction):
    return np.round(np.asarray(fraction) * FULL_SCALE).astype(np.int64)


def in_band_bins(ratio):
    length = spectrum.SAMPLES // ratio
    return length // 2 - spectrum.BAND_BINS[0] + 1 - (2 * spectrum.TONE_HALF_WIDTH + 1)


# SNDR of the words

def test_word_sndr_of_tone_in_white_noise():
    # One 512-word record scatters by about 0.4 dB, so sixteen records are averaged as noise power.
    length = spectrum.SAMPLES // 128
    sigma = 1e-4
    generator = np.random.default_rng(21)
    records = [as_words(word_tone(128, 67) + generator.normal(0, sigma, length)) for _ in range(16)]
    powers = np.array([spectrum.word_tone_and_noise(words, 128) for words in records])
    measured = 10 * math.log10(powers[:, 0].mean() / powers[:, 1].mean())
    single = [spectrum.word_sndr_db(words, 128) for words in records]
    expected = 10 * math.log10(0.125 / (in_band_bins(128) * 2 * sigma ** 2 / length))
    print(f"512 words, tone in white noise: {measured:.2f} dB over 16 records ({min(single):.2f} to "
          f"{max(single):.2f} dB), expected {expected:.2f} dB")
    assert powers[:, 0] == pytest.approx(0.125, rel=0.02)
    assert measured == pytest.approx(expected, abs=0.4)


def test_twice_the_noise_power_shows_as_3_db():
    white = np.random.default_rng(22).normal(0, 1e-4, spectrum.SAMPLES // 128)
    once = spectrum.word_sndr_db(as_words(word_tone(128, 67) + white), 128)
    twice = spectrum.word_sndr_db(as_words(word_tone(128, 67) + math.sqrt(2) * white), 128)
    print(f"noise power doubled: {once:.2f} dB to {twice:.2f} dB")
    assert once - twice == pytest.approx(3.01, abs=0.05)


@pytest.mark.parametrize("ratio", [64, 128, 256])
def test_noiseless_tone_leaves_no_floor(ratio):
    # a window that leaks would put a floor of 79 to 91 dB under a coherent tone on these short records
    measured = spectrum.word_sndr_db(as_words(word_tone(ratio, 67)), ratio)
    print(f"R = {ratio}: noiseless tone {measured:.1f} dB")
    assert measured > 130


@pytest.mark.parametrize("ratio", [64, 128, 256])
def test_band_reaches_each_ratios_nyquist_bin(ratio):
    # a spur two bins under the record's Nyquist bin counts; at R = 64 that bin lies above 4 kHz
    length = spectrum.SAMPLES // ratio
    spur = 1e-3
    spur_bin = length // 2 - 5
    words = as_words(word_tone(ratio, 67) + word_tone(ratio, spur_bin, spur))
    _, noise = spectrum.word_tone_and_noise(words, ratio)
    print(f"R = {ratio}: spur on bin {spur_bin} of {length} gives {noise:.3g}, expected {spur ** 2 / 2:.3g}")
    assert noise == pytest.approx(spur ** 2 / 2, rel=0.05)


def test_tone_off_its_bin_or_on_another_fails():
    noise = np.random.default_rng(23).normal(0, 1e-5, spectrum.SAMPLES // 128)
    with pytest.raises(spectrum.SpectrumError, match="off its bin"):
        spectrum.word_sndr_db(as_words(word_tone(128, 67.2) + noise), 128)
    with pytest.raises(spectrum.SpectrumError, match="not the tone bin"):
        spectrum.word_sndr_db(as_words(word_tone(128, 80) + noise), 128)


def test_wrong_length_or_ratio_fails():
    words = as_words(word_tone(128, 67))
    with pytest.raises(spectrum.SpectrumError, match="expected 512 words"):
        spectrum.word_sndr_db(words[:-1], 128)
    with pytest.raises(spectrum.SpectrumError, match="expected 512 words"):
        spectrum.word_sndr_db(np.r_[words, 0], 128)
    with pytest.raises(spectrum.SpectrumError, match="expected 256 words"):
        spectrum.word_sndr_db(words, 256)
    with pytest.raises(spectrum.SpectrumError, match="expected 1024 words"):
        spectrum.word_sndr_db(words, 64)
    with pytest.raises(spectrum.SpectrumError, match="ratio"):
        spectrum.word_sndr_db(words, 100)


def test_garbled_words_fail():
    words = as_words(word_tone(128, 67) + np.random.default_rng(24).normal(0, 1e-5, spectrum.SAMPLES // 128))
    for garbled in (words + 0.5, np.where(np.arange(words.size) == 9, np.nan, words.astype(float)),
                    np.where(np.arange(words.size) == 9, FULL_SCALE, words),
                    np.where(np.arange(words.size) == 9, -FULL_SCALE - 1, words),
                    words.astype(str), words > 0):
        with pytest.raises(spectrum.SpectrumError):
            spectrum.word_sndr_db(garbled, 128)
    assert spectrum.word_sndr_db(words.astype(float), 128) == pytest.approx(spectrum.word_sndr_db(words, 128))


# integral nonlinearity

INPUTS = sndr.DC_INPUTS


def test_dc_inputs_span_the_range_with_mid_rail():
    assert INPUTS.size == 21
    assert INPUTS[0] == pytest.approx(-0.9) and INPUTS[-1] == pytest.approx(0.9)
    assert np.count_nonzero(INPUTS == 0) == 1
    assert np.allclose(np.diff(INPUTS), 0.09)


def test_straight_line_gives_no_inl():
    gain, offset = 0.997, -1400e-6
    fit = sndr.inl_fit(INPUTS, (gain * INPUTS + offset) * FULL_SCALE)
    print(f"straight line: gain {fit['gain']:.6f}, offset {fit['offset'] * 1e6:.1f} ppm, "
          f"worst {fit['worst']:.2e} ppm")
    assert fit["gain"] == pytest.approx(gain, abs=1e-9)
    assert fit["offset"] == pytest.approx(offset, abs=1e-9)
    assert np.max(np.abs(fit["inl"])) < 1e-6


@pytest.mark.parametrize("peak", [50.0, -50.0])
def test_cubic_bow_gives_its_peak(peak):
    # x^3 less its least-squares line over the inputs, scaled so that its largest point is the peak
    bow = INPUTS ** 3 - np.sum(INPUTS ** 4) / np.sum(INPUTS ** 2) * INPUTS
    bow *= peak / bow[np.argmax(np.abs(bow))]
    fit = sndr.inl_fit(INPUTS, (0.99 * INPUTS + 1e-3 + bow * 1e-6) * FULL_SCALE)
    print(f"cubic bow of {peak:+g} ppm: INL {fit['inl'].min():+.3f} to {fit['inl'].max():+.3f} ppm")
    assert fit["inl"] == pytest.approx(bow, abs=1e-6)
    assert abs(fit["worst"]) == pytest.approx(abs(peak), abs=1e-6)
    assert fit["gain"] == pytest.approx(0.99, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_keeps_the_sign_of_the_larger_side(sign):
    # a square bow leaves the ends further from the line than the middle, on the bow's side
    mean_square = np.mean(INPUTS ** 2)
    bow = sign * 40e-6 * INPUTS ** 2
    fit = sndr.inl_fit(INPUTS, (INPUTS + bow) * FULL_SCALE)
    expected = sign * 40 * (0.81 - mean_square)
    print(f"square bow, sign {sign:+d}: worst {fit['worst']:+.3f} ppm at {fit['worst_input']:+.2f}, "
          f"middle {fit['inl'][10]:+.3f} ppm")
    assert fit["worst"] == pytest.approx(expected, abs=1e-6)
    assert fit["inl"][10] == pytest.approx(-sign * 40 * mean_square, abs=1e-6)
    assert abs(fit["worst_input"]) == pytest.approx(0.9)
    doubled = sndr.inl_fit(INPUTS, (INPUTS + 2 * bow) * FULL_SCALE)
    assert doubled["worst"] == pytest.approx(2 * expected, abs=1e-6)


def test_inl_of_garbled_tables_fails():
    means = INPUTS * FULL_SCALE
    with pytest.raises(spectrum.SpectrumError):
        sndr.inl_fit(INPUTS, means[:-1])
    with pytest.raises(spectrum.SpectrumError):
        sndr.inl_fit(INPUTS[:2], means[:2])
    with pytest.raises(spectrum.SpectrumError):
        sndr.inl_fit(INPUTS, np.where(INPUTS == 0, np.nan, means))
    with pytest.raises(spectrum.SpectrumError):
        sndr.inl_fit(np.r_[INPUTS[:-1], INPUTS[0]], means)


def test_mean_error_of_white_words_and_a_common_drift():
    count = 8192
    generator = np.random.default_rng(25)
    drift = np.round(3000 * np.sin(2 * np.pi * np.arange(count) / count)).astype(np.int64)
    white = np.round(generator.normal(0, 1000, count)).astype(np.int64)
    error = sndr.mean_error(drift + white, drift)
    expected = 1000 / math.sqrt(count)
    print(f"standard error: {error:.2f} steps, expected {expected:.2f}")
    assert error == pytest.approx(expected, rel=0.35)
    assert sndr.mean_error(drift + 2 * white, drift) == pytest.approx(2 * error, rel=1e-6)


def test_mean_error_of_garbled_records_fails():
    words = np.zeros(8192, dtype=np.int64)
    with pytest.raises(spectrum.SpectrumError):
        sndr.mean_error(words, words[:-16])
    with pytest.raises(spectrum.SpectrumError):
        sndr.mean_error(words[:-1], words[:-1])
    with pytest.raises(spectrum.SpectrumError):
        sndr.mean_error(words + 0.5, words)


# noise of the words

def test_noise_free_bits_of_a_known_sigma():
    words = np.round(np.random.default_rng(26).normal(0, 100, 200000)).astype(np.int64)
    sigma, bits = sndr.word_noise(words)
    print(f"sigma 100 steps: {sigma:.2f} steps, {bits:.3f} noise-free bits")
    assert sigma == pytest.approx(100, rel=0.01)
    assert bits == pytest.approx(math.log2(2 ** 24 / 660), abs=0.015)
    _, quadrupled = sndr.word_noise(4 * words)
    assert bits - quadrupled == pytest.approx(2.0, abs=1e-6)


def test_noise_of_garbled_words_fails():
    with pytest.raises(spectrum.SpectrumError):
        sndr.word_noise(np.full(100, 7))
    with pytest.raises(spectrum.SpectrumError):
        sndr.word_noise(np.array([3]))
    with pytest.raises(spectrum.SpectrumError):
        sndr.word_noise(np.array([1.0, 2.5, 3.0]))
    with pytest.raises(spectrum.SpectrumError):
        sndr.word_noise(np.array([0, 2 ** 23]))


# frequency response

def test_response_at_128():
    row = filter_response.describe(128)
    print(f"R = 128: -3 dB at {row['bandwidth']:.1f} Hz, droop {row['droops'][1e3]:.3f} dB at 1 kHz, "
          f"{row['droops'][4e3]:.3f} dB at 4 kHz")
    assert row["bandwidth"] == pytest.approx(2096, abs=20)
    assert row["droops"][4e3] == pytest.approx(-11.77, abs=0.05)
    assert row["droops"][1e3] == pytest.approx(-0.67, abs=0.05)


def test_response_follows_the_closed_form_at_each_ratio():
    frequencies = np.array([100.0, 1e3, 2.5e3, 4e3, 6e3])
    for ratio in (64, 128, 256):
        x = np.pi * frequencies / filter_response.CLOCK
        closed = 60 * np.log10(np.abs(np.sin(ratio * x) / (ratio * np.sin(x))) + 1e-300)
        measured = filter_response.response_db(ratio, frequencies)
        finite = closed > filter_response.NULL_DB
        assert measured[finite] == pytest.approx(closed[finite], abs=1e-6)
    assert filter_response.bandwidth(64) == pytest.approx(2 * filter_response.bandwidth(128), rel=0.01)
    assert filter_response.bandwidth(256) == pytest.approx(filter_response.bandwidth(128) / 2, rel=0.01)
    assert filter_response.response_db(256, 4e3)[0] < filter_response.NULL_DB
    assert filter_response.droop_text(filter_response.response_db(256, 4e3)[0]) == "a null"


def test_response_of_garbled_inputs_fails():
    with pytest.raises(filter_response.FilterError):
        filter_response.response_db(100, 1e3)
    with pytest.raises(filter_response.FilterError):
        filter_response.response_db(128, [1e3, np.nan])
    with pytest.raises(filter_response.FilterError):
        filter_response.response_db(128, -1.0)
    with pytest.raises(filter_response.FilterError):
        filter_response.response_db(128, 600e3)


# streams and the RTL's words

def test_stream_files_garbled_or_short_fail():
    with pytest.raises(spectrum.SpectrumError):
        model.read_stream(CASES / "words_stream_garbled.txt", counted=1024)
    with pytest.raises(spectrum.SpectrumError):
        model.read_stream(CASES / "words_stream_short.txt", counted=1024)
    with pytest.raises(spectrum.SpectrumError):
        model.read_stream(CASES / "words_stream_missing.txt", counted=1024)


def test_stream_must_hold_the_bits_files_bits(tmp_path):
    stream = np.random.default_rng(27).integers(0, 2, 2048)
    path = tmp_path / "stream.txt"
    path.write_text("".join(f"{bit}\n" for bit in stream))
    assert np.array_equal(model.read_stream(path, counted=1024, bits=stream[1024:]), stream)
    flipped = stream[1024:].copy()
    flipped[100] ^= 1
    with pytest.raises(model.ModelError, match="differ"):
        model.read_stream(path, counted=1024, bits=flipped)


@pytest.fixture(scope="module")
def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog and vvp) is missing")


@pytest.mark.parametrize("ratio", [64, 128, 256])
def test_counted_words_are_those_of_the_counted_cycles(icarus, tmp_path, ratio):
    stream = np.random.default_rng(28).integers(0, 2, model.SETTLE_CYCLES + 2048)
    words = model.counted_words(stream, ratio, tmp_path)
    reference = [word for _, word in decimator.segment_words(stream, ratio)]
    first = model.SETTLE_CYCLES // ratio
    print(f"R = {ratio}: {words.size} words from word {first} of the stream")
    assert words.size == 2048 // ratio
    assert np.array_equal(words, reference[first:first + words.size])


def test_counted_words_refuse_a_shift_or_a_part_word(icarus, tmp_path, monkeypatch):
    stream = np.random.default_rng(29).integers(0, 2, model.SETTLE_CYCLES + 1024)
    with pytest.raises(model.ModelError, match="whole words"):
        model.counted_words(stream[:-1], 128, tmp_path)
    with pytest.raises(model.ModelError, match="whole words"):
        model.counted_words(stream[8:], 128, tmp_path, settle=model.SETTLE_CYCLES - 8)
    with pytest.raises(model.ModelError, match="fill"):
        model.counted_words(stream[model.SETTLE_CYCLES - 256:], 128, tmp_path, settle=256)
    decimate = decimator.decimate
    monkeypatch.setattr(decimator, "decimate", lambda bits, *rest, **named: decimate(bits[1:], *rest, **named))
    with pytest.raises(model.ModelError, match="differ from the reference"):
        model.counted_words(stream, 128, tmp_path)


def in_band_share(ratio, tone_bin=spectrum.TONE_BIN):
    """Share of white input noise's power in the words that falls in the band less the tone's lobe."""
    length = spectrum.SAMPLES // ratio
    word_rate = filter_response.CLOCK / ratio
    bins = np.arange(length // 2 + 1)
    # every alias of each word bin over one clock period, from the closed form of the sinc3 kernel
    frequency = (bins[:, None] + length * np.arange(ratio)[None, :]) * word_rate / length
    x = np.pi * frequency / filter_response.CLOCK
    with np.errstate(invalid="ignore", divide="ignore"):
        gain = np.where(x == 0, 1.0, np.sin(ratio * x) / (ratio * np.sin(x)))
    folded = np.sum(gain ** 6, axis=1)
    weight = np.ones(bins.size)
    weight[[0, -1]] = 0.5
    band = (bins >= spectrum.BAND_BINS[0]) & (np.abs(bins - tone_bin) > spectrum.TONE_HALF_WIDTH)
    return float(np.sum(folded[band]) / np.sum(weight * folded))


def test_model_words_with_white_noise_known_sndr(icarus, tmp_path):
    # 0.4 mV on Ci1 a phi2 is 1.6 mV a cycle at the input, far above quantization; the words keep
    # the kernel's share of it in band, and the tone loses the droop at bin 67
    sigma = 0.4e-3 / 0.25
    ratio = 128
    taps = decimator.kernel(ratio) / ratio ** 3
    words_rms = sigma * math.sqrt(np.sum(taps ** 2) * in_band_share(ratio))
    frequency = spectrum.TONE_BIN * 1.024e6 / spectrum.SAMPLES
    tone_rms = 0.25 / math.sqrt(2) * 10 ** (filter_response.response_db(ratio, frequency)[0] / 20)
    expected = 20 * math.log10(tone_rms / words_rms)
    compiled = model.compile_model(tmp_path)
    parameters = tmp_path / "parameters.txt"
    parameters.write_text("int1_thermal 0.4e-3\n")
    model.sndr_run(compiled, parameters, tmp_path, stream=tmp_path / "stream.txt")
    stream = model.read_stream(tmp_path / "stream.txt", bits=spectrum.read_bits(tmp_path / "bits.txt"))
    measured = spectrum.word_sndr_db(model.counted_words(stream, ratio, tmp_path), ratio)
    print(f"model with white noise, words at R = 128: {measured:.2f} dB, expected {expected:.2f} dB")
    assert measured == pytest.approx(expected, abs=1.0)


# words' SNDR against the tone's frequency

def test_folded_bins():
    assert sndr.folded_bin(306, 512) == 206
    assert sndr.folded_bin(1004, 1024) == 20
    assert sndr.folded_bin(256, 512) == 256
    assert sndr.folded_bin(1536, 512) == 0


@pytest.mark.parametrize("ratio, expected", [(64, [125, 251, 309]), (128, [61, 123, 155]), (256, [29, 59, 75])])
def test_tone_bins_sit_near_their_fractions_with_their_harmonics_clear(ratio, expected):
    bins = sndr.tone_bins(ratio)
    length = spectrum.SAMPLES // ratio
    top = length // 2
    print(f"R = {ratio}: tone bins {bins} of {length}")
    assert bins == expected
    for fraction, position in zip(sndr.TONE_FRACTIONS, bins):
        assert position % 2 == 1
        assert abs(position / top - fraction) < 0.05
        for order in range(2, sndr.HARMONICS + 1):
            alias = sndr.folded_bin(order * position, length)
            assert abs(alias - position) > 2 * spectrum.TONE_HALF_WIDTH
            assert 2 * spectrum.TONE_HALF_WIDTH < alias < top - 2 * spectrum.TONE_HALF_WIDTH


def test_tone_bins_of_garbled_requests_fail():
    with pytest.raises(spectrum.SpectrumError, match="ratio"):
        sndr.tone_bins(100)
    for fraction in (0.0, 1.2, -0.25):
        with pytest.raises(spectrum.SpectrumError, match="band"):
            sndr.tone_bins(128, (fraction,))


def test_tone_table_takes_the_mean_noise_power(monkeypatch):
    # two seeds whose noise differs by 10 dB: the table gives the mean power, not the mean of dB
    def fake_run(compiled, parameters, folder, name, tone_bin, seed, phase, ratios):
        noise = 1e-9 if seed == 1 else 1e-8
        return {ratio: {"tone": 0.1, "noise": noise, "sndr": 10 * math.log10(0.1 / noise)} for ratio in ratios}
    monkeypatch.setattr(sndr, "tone_run", fake_run)
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        rows = sndr.tone_table(pool, None, None, pathlib.Path("/nonexistent"), "tt", seeds=2)
    assert [(row["ratio"], row["bin"]) for row in rows] == [
        (ratio, position) for ratio in sndr.RATIOS for position in sndr.tone_bins(ratio)]
    expected = 10 * math.log10(0.1 / 5.5e-9)
    print(f"mean noise power of 80 and 70 dB: {rows[0]['mean']:.2f} dB, expected {expected:.2f} dB")
    assert all(row["mean"] == pytest.approx(expected) for row in rows)
    assert rows[4]["frequency"] == pytest.approx(123 * 1.024e6 / spectrum.SAMPLES)
    assert rows[4]["fraction"] == pytest.approx(123 / 256)


def test_model_words_at_a_high_tone_known_sndr(icarus, tmp_path):
    # as at bin 67, but the tone on bin 155 of 512 loses the kernel's droop at 2,422 Hz
    sigma = 0.4e-3 / 0.25
    ratio = 128
    tone_bin = 155
    taps = decimator.kernel(ratio) / ratio ** 3
    words_rms = sigma * math.sqrt(np.sum(taps ** 2) * in_band_share(ratio, tone_bin))
    frequency = tone_bin * 1.024e6 / spectrum.SAMPLES
    droop = filter_response.response_db(ratio, frequency)[0]
    expected = 20 * math.log10(0.25 / math.sqrt(2) * 10 ** (droop / 20) / words_rms)
    compiled = model.compile_model(tmp_path)
    parameters = tmp_path / "parameters.txt"
    parameters.write_text("int1_thermal 0.4e-3\n")
    words = sndr.tone_run(compiled, parameters, tmp_path, "high", tone_bin, 1, 0.0, (ratio,))
    measured = words[ratio]["sndr"]
    print(f"model with white noise, words at R = 128, tone on bin {tone_bin} (droop {droop:.2f} dB): "
          f"{measured:.2f} dB, expected {expected:.2f} dB")
    assert words[ratio]["tone"] == pytest.approx(0.5 ** 2 / 2 * 10 ** (droop / 10), rel=0.03)
    assert measured == pytest.approx(expected, abs=1.0)
