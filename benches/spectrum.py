"""SNDR of a modulator bitstream."""
import math

import numpy as np

SAMPLES = 65536
TONE_BIN = 67
BAND_BINS = (3, 256)
# Blackman's main lobe spans three bins each side of the tone
TONE_HALF_WIDTH = 3
# A tone on its bin leaves the main lobe symmetric; 0.02 bins is about a 1e-5 frequency error.
CENTROID_TOLERANCE = 0.02
# decimator words: signed 24-bit, full scale at 2^23 steps
WORD_FULL_SCALE = 2 ** 23
WORD_MIN = -2 ** 23
WORD_MAX = 2 ** 23 - 1
WORD_RATIOS = (64, 128, 256)


class SpectrumError(ValueError):
    pass


def power_spectrum(signal, samples=SAMPLES, periodic=False):
    """One-sided power per bin of a Blackman-windowed record, in the signal's units squared."""
    data = np.asarray(signal, float)
    if data.ndim != 1 or data.size != samples:
        raise SpectrumError(f"expected {samples} samples, found {data.size}")
    if not np.all(np.isfinite(data)):
        raise SpectrumError("samples not finite")
    # The symmetric window leaks a coherent tone into every bin, about 85 dB down on 512 samples and
    # 79 dB on 256; the periodic one keeps it within two bins.
    window = np.blackman(samples + 1)[:-1] if periodic else np.blackman(samples)
    spectrum = np.fft.rfft((data - data.mean()) * window)
    return 2 * np.abs(spectrum) ** 2 / (samples * np.sum(window ** 2))


def tone_and_noise(signal, tone_bin=TONE_BIN, band=BAND_BINS, samples=SAMPLES, periodic=False):
    """Tone power and in-band noise and distortion power, bins 3 to 256 (or the band given) less the tone's lobe."""
    low, high = band
    if not low + TONE_HALF_WIDTH <= tone_bin <= high - TONE_HALF_WIDTH:
        raise SpectrumError(f"tone bin {tone_bin} outside the band")
    power = power_spectrum(signal, samples, periodic)
    lobe = np.arange(tone_bin - TONE_HALF_WIDTH, tone_bin + TONE_HALF_WIDTH + 1)
    peak = low + int(np.argmax(power[low:high + 1]))
    if peak != tone_bin:
        raise SpectrumError(f"largest in-band bin is {peak}, not the tone bin {tone_bin}")
    centroid = float(np.sum(lobe * power[lobe]) / np.sum(power[lobe]))
    if abs(centroid - tone_bin) > CENTROID_TOLERANCE:
        raise SpectrumError(f"tone lies at bin {centroid:.3f}, off its bin {tone_bin}")
    band = np.zeros(power.size, dtype=bool)
    band[low:high + 1] = True
    band[lobe] = False
    return float(power[lobe].sum()), float(power[band].sum())


def sndr_db(bits, tone_bin=TONE_BIN):
    """SNDR in dB of a 0/1 bitstream, full scale at +/-1."""
    values = np.asarray(bits)
    if values.size and not np.all((values == 0) | (values == 1)):
        raise SpectrumError("bits must be 0 or 1")
    tone, noise = tone_and_noise(2.0 * values - 1.0, tone_bin)
    if noise <= 0:
        raise SpectrumError("no in-band noise")
    return 10 * math.log10(tone / noise)


def check_words(words):
    """Decimator words as integers; anything but whole numbers within the 24-bit range fails."""
    values = np.asarray(words)
    if values.ndim != 1 or values.size == 0:
        raise SpectrumError("words must be a non-empty record")
    if values.dtype.kind not in "iu":
        if values.dtype.kind != "f" or not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
            raise SpectrumError("words must be integers")
    if np.any(values < WORD_MIN) or np.any(values > WORD_MAX):
        raise SpectrumError(f"words outside {WORD_MIN} to {WORD_MAX}")
    return values.astype(np.int64)


def word_record(words, ratio):
    """Words of one record at a decimation ratio as fractions of full scale; garbled words fail."""
    if ratio not in WORD_RATIOS:
        raise SpectrumError(f"decimation ratio {ratio} is not one of {', '.join(map(str, WORD_RATIOS))}")
    length = SAMPLES // ratio
    values = check_words(words)
    if values.size != length:
        raise SpectrumError(f"expected {length} words at R = {ratio}, found {values.size}")
    return values.astype(float) / WORD_FULL_SCALE


def word_tone_and_noise(words, ratio, tone_bin=TONE_BIN):
    """Tone power and noise and distortion power of a word record, bins 3 to its Nyquist bin."""
    length = SAMPLES // ratio
    return tone_and_noise(word_record(words, ratio), tone_bin, (BAND_BINS[0], length // 2), length, periodic=True)


def word_sndr_db(words, ratio, tone_bin=TONE_BIN):
    """SNDR in dB of the decimator's signed words over the band up to the word rate's Nyquist frequency."""
    tone, noise = word_tone_and_noise(words, ratio, tone_bin)
    if noise <= 0:
        raise SpectrumError("no in-band noise")
    return 10 * math.log10(tone / noise)


def distortion_rms(signal, tone_bin=TONE_BIN, full_scale=1.0, floor_bins=20):
    """Rms of the in-band harmonics of the tone, each lobe less the noise floor beside it.

    The floor is the median bin power over floor_bins bins each side of the lobe, times the lobe's
    width; a harmonic under its floor counts as zero.
    """
    power = power_spectrum(signal) * full_scale ** 2
    total = 0.0
    order = 2
    while order * tone_bin + TONE_HALF_WIDTH <= BAND_BINS[1]:
        centre = order * tone_bin
        lobe = slice(centre - TONE_HALF_WIDTH, centre + TONE_HALF_WIDTH + 1)
        beside = np.r_[power[centre - TONE_HALF_WIDTH - floor_bins:centre - TONE_HALF_WIDTH],
                       power[centre + TONE_HALF_WIDTH + 1:centre + TONE_HALF_WIDTH + 1 + floor_bins]]
        total += max(power[lobe].sum() - (2 * TONE_HALF_WIDTH + 1) * np.median(beside), 0.0)
        order += 1
    return math.sqrt(total)


def read_bits(path, count=SAMPLES):
    """Bits of a file with one 0 or 1 a line."""
    try:
        with open(path) as handle:
            lines = handle.read().split()
    except OSError as error:
        raise SpectrumError(f"cannot read bits: {error}") from None
    if len(lines) != count or any(line not in ("0", "1") for line in lines):
        raise SpectrumError(f"{path}: expected {count} lines of 0 or 1, found {len(lines)}")
    return np.array([int(line) for line in lines])
