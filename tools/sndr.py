"""FLANDS SNDR runs on the model, outside CI."""
import argparse
import concurrent.futures
import math
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import decimator  # noqa: E402
import filter_response  # noqa: E402
import model  # noqa: E402
import model_parameters  # noqa: E402
import spectrum  # noqa: E402

CORNERS = ("ss_cold", "ss_hot")
SEEDS = 8
LEVELS_DBFS = (-80, -70, -60, -50, -40, -30, -20, -12, -6, -3, -2, -1, 0)
HIGH_LEVEL = 0.9
AIM_DB = 82.0
LIMIT_DB = 80.0
WORKERS = 3
DISTORTION_BUDGET = 3e-6
RATIOS = spectrum.WORD_RATIOS
DC_INPUTS = np.round(np.linspace(-0.9, 0.9, 21), 6) + 0.0
DC_RATIO = 128
# 8,192 words a point leave about 0.3 ppm of full scale on a mean near mid-rail and about 1 ppm near
# +/-0.9, where the modulator's own noise is larger and slower.
DC_WORDS = 8192
DC_SEED = 1
MEAN_BATCHES = 16
FULL_SCALE_VOLTS = 0.5
# tones at these fractions of each ratio's band, at -6 dBFS
TONE_FRACTIONS = (0.25, 0.5, 0.6)
TONE_SEEDS = SEEDS
HARMONICS = 5
# each version's configuration and model bench; the fully differential one has its own aim
VERSIONS = {
    "se": {"config": "signoff/flands.toml", "bench": "model", "aim": AIM_DB},
    "fd": {"config": "signoff/flands_fd.toml", "bench": "fd_model", "aim": 86.0},
}


def corner_parameters(corner, out, version="se"):
    """Parameters that the model bench writes at a corner, from its own signoff run."""
    folder = out / corner
    config, bench = VERSIONS[version]["config"], VERSIONS[version]["bench"]
    path = folder / "spec" / bench / corner / "model_parameters.txt"
    print(f"sndr: {bench} bench at {corner} (block benches and one seed), into {folder}", flush=True)
    done = subprocess.run(["signoff", "sim", config, bench, "--corner", corner,
                           "--samples", "0", "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
    (out / f"{corner}_signoff.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not path.is_file():
        raise SystemExit(f"sndr: the model bench failed at {corner}, see {out / (corner + '_signoff.log')}")
    model_parameters.read(path)
    return path


def one_run(compiled, parameters, folder, name, amplitude, seed, phase, check_tone=True, ratios=()):
    """Tone and noise power, SNDR and peak swings of one 65,536-cycle run, and of the RTL's words at each
    decimation ratio given."""
    folder.mkdir(parents=True, exist_ok=True)
    bits_path = folder / f"{name}.txt"
    options = {"stream": folder / f"{name}_stream.txt"} if ratios else {}
    figures = model.run_model(compiled, parameters, counted=spectrum.SAMPLES, samples=spectrum.SAMPLES,
                              settle_cycles=model.SETTLE_CYCLES, amplitude=amplitude,
                              tone_bin=spectrum.TONE_BIN, phase=phase, flands_seed=seed, bits=bits_path,
                              **options)
    bits = spectrum.read_bits(bits_path)
    words = {}
    if ratios:
        stream = model.read_stream(options["stream"], bits=bits)
        for ratio in ratios:
            record = model.counted_words(stream, ratio, folder / f"{name}_words{ratio}")
            tone, noise = spectrum.word_tone_and_noise(record, ratio)
            words[ratio] = {"tone": tone, "noise": noise, "sndr": 10 * math.log10(tone / noise)}
    signal = 2.0 * bits - 1.0
    if check_tone:
        tone, noise = spectrum.tone_and_noise(signal)
    else:
        power = spectrum.power_spectrum(signal)
        low, high = spectrum.BAND_BINS
        lobe = np.arange(spectrum.TONE_BIN - spectrum.TONE_HALF_WIDTH, spectrum.TONE_BIN + spectrum.TONE_HALF_WIDTH + 1)
        band = np.zeros(power.size, dtype=bool)
        band[low:high + 1] = True
        band[lobe] = False
        tone, noise = float(power[lobe].sum()), float(power[band].sum())
    return {"tone": tone, "noise": noise, "sndr": 10 * math.log10(tone / noise), "bits": bits,
            "y1": figures["y1_peak"], "y2": figures["y2_peak"], "words": words}


def incremental_gain_db(parameters, level, scale=1.0):
    """ota1's incremental gain in dB at an output level, from the fitted summing-node error."""
    slope = (parameters["int1_error1"] + 2 * scale * parameters["int1_error2"] * level
             + 3 * scale * parameters["int1_error3"] * level ** 2)
    return -20 * math.log10(abs(slope))


def distortion_limit(pool, compiled, parameters, out, corner):
    """The scale on ota1's nonlinear error terms at which the harmonics reach the 3 uV budget.

    The model runs with every noise source off and the quadratic and cubic terms of int1's
    summing-node error scaled by 1, 2, 4 and 8. The harmonics of the other errors and the
    quantization noise in their bins stay, so the scale that gives 3 uV is read by linear
    interpolation between the runs on either side of it.
    """
    values = model_parameters.read(parameters)
    values.update(model.QUIET)
    scales = (1.0, 2.0, 4.0, 8.0)
    jobs = []
    for scale in scales:
        scaled = dict(values, int1_error2=scale * values["int1_error2"], int1_error3=scale * values["int1_error3"])
        path = out / corner / f"quiet_{scale:g}.txt"
        path.parent.mkdir(parents=True, exist_ok=True)
        model_parameters.write(path, scaled)
        with open(path, "a") as handle:
            handle.write("kt_c 0\n")
        jobs.append(pool.submit(one_run, compiled, path, out / corner / "quiet", f"quiet{scale:g}", 0.5, 1, 0.0))
    harmonics = []
    for scale, job in zip(scales, jobs):
        run = job.result()
        harmonics.append(spectrum.distortion_rms(2.0 * run["bits"] - 1.0, full_scale=0.5))
        print(f"  {corner} int1 nonlinear terms x{scale:g}: harmonics {harmonics[-1] * 1e6:.2f} uV", flush=True)
    if not all(later > earlier for earlier, later in zip(harmonics[1:], harmonics[2:])):
        raise model.ModelError(f"{corner}: harmonics do not grow with the nonlinear terms")
    if harmonics[0] >= DISTORTION_BUDGET:
        # over the budget as built: extrapolate down along the first two runs
        slope = (harmonics[1] - harmonics[0]) / (scales[1] - scales[0])
        limit = scales[0] - (harmonics[0] - DISTORTION_BUDGET) / slope
    elif harmonics[-1] <= DISTORTION_BUDGET:
        limit = scales[-1]
    else:
        limit = float(np.interp(DISTORTION_BUDGET, harmonics, scales))
    levels = (-0.35, 0.0, 0.35)
    measured = [incremental_gain_db(values, level) for level in levels]
    allowed = [incremental_gain_db(values, level, limit) for level in levels]
    print(f"  {corner}: ota1 incremental gain at -0.35, 0, +0.35 V: "
          + ", ".join(f"{g:.1f}" for g in measured) + " dB; the 3 uV budget allows the nonlinear terms "
          f"{limit:.2f} times as large: " + ", ".join(f"{g:.1f}" for g in allowed) + " dB", flush=True)
    return {"harmonics": harmonics, "limit": limit, "measured": measured, "allowed": allowed}


def seeds_table(pool, compiled, parameters, out, corner, aim=AIM_DB):
    """SNDR at -6 dBFS over SEEDS seeds and start phases, and that of the mean noise power."""
    generator = np.random.default_rng(20261225)
    phases = 2 * np.pi * (np.arange(SEEDS) + generator.uniform(0, 1, SEEDS)) / SEEDS
    jobs = [pool.submit(one_run, compiled, parameters, out / corner / "seeds", f"seed{seed}", 0.5, seed, phase,
                        ratios=RATIOS)
            for seed, phase in zip(range(1, SEEDS + 1), phases)]
    runs = [job.result() for job in jobs]
    for seed, (phase, run) in enumerate(zip(phases, runs), 1):
        print(f"  {corner} seed {seed} phase {phase:.3f} rad: SNDR {run['sndr']:.2f} dB", flush=True)
    mean = 10 * math.log10(np.mean([r["tone"] for r in runs]) / np.mean([r["noise"] for r in runs]))
    each = [r["sndr"] for r in runs]
    print(f"  {corner}: mean noise power over {SEEDS} seeds gives {mean:.2f} dB (single runs "
          f"{min(each):.2f} to {max(each):.2f} dB); aim {aim:g} dB, limit {LIMIT_DB:g} dB", flush=True)

    # the same runs' words
    decimated = {}
    for ratio in RATIOS:
        count = spectrum.SAMPLES // ratio
        top = 1.024e6 / ratio / 2
        words = [run["words"][ratio] for run in runs]
        single = [w["sndr"] for w in words]
        decimated[ratio] = {
            "mean": 10 * math.log10(np.mean([w["tone"] for w in words]) / np.mean([w["noise"] for w in words])),
            "each": single}
        print(f"  {corner} RTL words at R = {ratio} ({count} words, 0 to {top / 1e3:g} kHz): seeds "
              + ", ".join(f"{value:.2f}" for value in single) + " dB; mean noise power gives "
              f"{decimated[ratio]['mean']:.2f} dB (single runs {min(single):.2f} to {max(single):.2f} dB)",
              flush=True)
    return {"mean": mean, "each": each, "first": runs[0], "decimated": decimated}


def folded_bin(position, length):
    """The bin of a record of length samples that a bin of any whole position aliases to."""
    position %= length
    return min(position, length - position)


def tone_bins(ratio, fractions=TONE_FRACTIONS, harmonics=HARMONICS):
    """A tone bin near each fraction of the words' band at a ratio, on a whole bin of both records.

    A bin of the 65,536-cycle run is the same bin of the words' record, so each tone is the odd bin
    nearest its fraction (the lower on a tie) whose harmonics up to the given order fold into the words'
    band clear of the tone's lobe, of DC and of the Nyquist bin.
    """
    if ratio not in RATIOS:
        raise spectrum.SpectrumError(f"decimation ratio {ratio} is not one of {', '.join(map(str, RATIOS))}")
    length = spectrum.SAMPLES // ratio
    top = length // 2
    clearance = 2 * spectrum.TONE_HALF_WIDTH + 1
    low = spectrum.BAND_BINS[0] + spectrum.TONE_HALF_WIDTH
    high = top - spectrum.TONE_HALF_WIDTH
    bins = []
    for fraction in fractions:
        if not 0 < fraction < 1:
            raise spectrum.SpectrumError(f"tone at {fraction} of the band, expected between 0 and 1")
        target = fraction * top
        candidates = sorted(range(low | 1, high + 1, 2), key=lambda position: (abs(position - target), position))
        for position in candidates:
            folded = [folded_bin(order * position, length) for order in range(2, harmonics + 1)]
            if all(abs(alias - position) >= clearance and clearance <= alias <= top - clearance
                   for alias in folded):
                bins.append(position)
                break
        else:
            raise spectrum.SpectrumError(f"no tone bin near {fraction} of the band at R = {ratio}")
    return bins


def tone_run(compiled, parameters, folder, name, tone_bin, seed, phase, ratios):
    """Tone and noise power and SNDR of the RTL's words at each ratio given, from one 65,536-cycle run
    at -6 dBFS with its tone on a bin of the run."""
    folder.mkdir(parents=True, exist_ok=True)
    bits_path = folder / f"{name}.txt"
    stream_path = folder / f"{name}_stream.txt"
    model.run_model(compiled, parameters, counted=spectrum.SAMPLES, samples=spectrum.SAMPLES,
                    settle_cycles=model.SETTLE_CYCLES, amplitude=0.5, tone_bin=tone_bin, phase=phase,
                    flands_seed=seed, bits=bits_path, stream=stream_path)
    stream = model.read_stream(stream_path, bits=spectrum.read_bits(bits_path))
    words = {}
    for ratio in ratios:
        record = model.counted_words(stream, ratio, folder / f"{name}_words{ratio}")
        tone, noise = spectrum.word_tone_and_noise(record, ratio, tone_bin)
        words[ratio] = {"tone": tone, "noise": noise, "sndr": 10 * math.log10(tone / noise)}
    stream_path.unlink()
    return words


def tone_table(pool, compiled, parameters, out, corner, seeds=TONE_SEEDS):
    """The words' SNDR at -6 dBFS against the tone's frequency, TONE_FRACTIONS of each ratio's band, from
    the mean noise power over seeds; ratios that want the same bin share its runs."""
    wanted = {ratio: tone_bins(ratio) for ratio in RATIOS}
    runs_by_bin = {}
    for ratio, bins in wanted.items():
        for position in bins:
            runs_by_bin.setdefault(position, []).append(ratio)
    generator = np.random.default_rng(20261226)
    phases = 2 * np.pi * (np.arange(seeds) + generator.uniform(0, 1, seeds)) / seeds
    jobs = {(position, seed): pool.submit(tone_run, compiled, parameters, out / corner / "tones",
                                          f"bin{position}_seed{seed}", position, seed, phase, ratios)
            for position, ratios in sorted(runs_by_bin.items())
            for seed, phase in zip(range(1, seeds + 1), phases)}
    rows = []
    for ratio in RATIOS:
        for position in wanted[ratio]:
            words = [jobs[(position, seed)].result()[ratio] for seed in range(1, seeds + 1)]
            mean = 10 * math.log10(np.mean([w["tone"] for w in words]) / np.mean([w["noise"] for w in words]))
            each = [w["sndr"] for w in words]
            frequency = position * filter_response.CLOCK / spectrum.SAMPLES
            fraction = position / (spectrum.SAMPLES // ratio // 2)
            rows.append({"ratio": ratio, "fraction": fraction, "bin": position, "frequency": frequency,
                         "mean": mean, "each": each})
            print(f"  {corner} R = {ratio}, tone on bin {position} ({frequency:.0f} Hz, {fraction:.2f} of the band): "
                  f"mean noise power of {seeds} seeds gives {mean:.2f} dB (single runs {min(each):.2f} to "
                  f"{max(each):.2f} dB)" + ("; under the limit" if mean < LIMIT_DB else ""), flush=True)
    return rows


def mean_error(words, reference, batches=MEAN_BATCHES):
    """Standard error (steps) of the mean of words less a reference record of the same seed, from batch means."""
    words = spectrum.check_words(words)
    reference = spectrum.check_words(reference)
    if words.size != reference.size or words.size % batches or words.size // batches < 2:
        raise spectrum.SpectrumError(f"records of {words.size} and {reference.size} words do not split into "
                                     f"{batches} batches")
    means = (words - reference).astype(float).reshape(batches, -1).mean(axis=1)
    return float(np.std(means, ddof=1) / math.sqrt(batches))


def inl_fit(inputs, means):
    """Least-squares straight line through mean words (steps) against input (fractions of full scale).

    Gain is words' full scale per input full scale, offset a fraction of full scale, and the integral
    nonlinearity each point's distance from the line in ppm of full scale (2^23 steps). The worst is the
    point furthest from the line, with its sign.
    """
    inputs = np.asarray(inputs, float)
    means = np.asarray(means, float)
    if inputs.ndim != 1 or inputs.shape != means.shape or inputs.size < 3:
        raise spectrum.SpectrumError("need three or more inputs, each with one mean word")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(means))):
        raise spectrum.SpectrumError("inputs and mean words must be finite")
    if np.unique(inputs).size != inputs.size:
        raise spectrum.SpectrumError("inputs repeat")
    fraction = means / spectrum.WORD_FULL_SCALE
    gain, offset = np.polyfit(inputs, fraction, 1)
    residual = (fraction - (gain * inputs + offset)) * 1e6
    worst = int(np.argmax(np.abs(residual)))
    return {"gain": float(gain), "offset": float(offset), "inl": residual, "worst": float(residual[worst]),
            "worst_input": float(inputs[worst])}


def word_noise(words):
    """Rms of a word record in 24-bit steps, and its noise-free bits, log2(2^24 / (6.6 sigma))."""
    words = spectrum.check_words(words)
    if words.size < 2:
        raise spectrum.SpectrumError("noise needs two or more words")
    sigma = float(np.std(words.astype(float), ddof=1))
    if sigma <= 0:
        raise spectrum.SpectrumError("the words do not vary")
    return sigma, math.log2(2 ** 24 / (6.6 * sigma))


def dc_run(compiled, parameters, folder, fraction, ratios):
    """The RTL's words at each ratio given over DC_WORDS words of DC_RATIO cycles at one DC input, seed DC_SEED."""
    folder.mkdir(parents=True, exist_ok=True)
    counted = DC_WORDS * DC_RATIO
    stream_path = folder / "stream.txt"
    model.run_model(compiled, parameters, counted=counted, settle_cycles=model.SETTLE_CYCLES, amplitude=0.0,
                    input=f"{fraction:.6f}", flands_seed=DC_SEED, stream=stream_path)
    stream = model.read_stream(stream_path, counted=counted)
    words = {ratio: model.counted_words(stream, ratio, folder / f"words{ratio}") for ratio in ratios}
    stream_path.unlink()
    for ratio in ratios:
        (folder / f"words{ratio}" / "words.txt").unlink()
    return words


def dc_table(pool, compiled, parameters, out, corner):
    """Mean words at DC_INPUTS and their straight-line fit at DC_RATIO, and the words' noise at mid-rail."""
    jobs = [pool.submit(dc_run, compiled, parameters, out / corner / "dc" / f"input{index}", fraction,
                        RATIOS if fraction == 0 else (DC_RATIO,))
            for index, fraction in enumerate(DC_INPUTS)]
    runs = [job.result() for job in jobs]
    middle = runs[int(np.flatnonzero(DC_INPUTS == 0)[0])]
    means = [float(np.mean(run[DC_RATIO])) for run in runs]
    errors = [mean_error(run[DC_RATIO], middle[DC_RATIO]) for run in runs]
    fit = inl_fit(DC_INPUTS, means)
    for fraction, mean, inl, error in zip(DC_INPUTS, means, fit["inl"], errors):
        print(f"  {corner} DC {fraction:+.2f} of full scale: mean word {mean:12.1f} steps, INL {inl:+6.2f} ppm "
              f"(standard error against mid-rail {error / spectrum.WORD_FULL_SCALE * 1e6:.2f} ppm)", flush=True)
    worst_error = max(errors) / spectrum.WORD_FULL_SCALE * 1e6
    print(f"  {corner}: gain {fit['gain']:.6f}, offset {fit['offset'] * 1e6:+.1f} ppm "
          f"({fit['offset'] * FULL_SCALE_VOLTS * 1e6:+.1f} uV); INL {fit['inl'].min():+.2f} to "
          f"{fit['inl'].max():+.2f} ppm, worst {fit['worst']:+.2f} ppm at {fit['worst_input']:+.2f} of full scale; "
          f"means of {DC_WORDS} words, standard error at most {worst_error:.2f} ppm", flush=True)
    noise = {}
    for ratio in RATIOS:
        sigma, bits = word_noise(middle[ratio])
        noise[ratio] = {"sigma": sigma, "bits": bits, "count": middle[ratio].size}
        print(f"  {corner} mid-rail at R = {ratio}: {middle[ratio].size} words, rms {sigma:.1f} steps of 2^24 "
              f"({sigma / spectrum.WORD_FULL_SCALE * 1e6:.1f} ppm of full scale), {bits:.2f} noise-free bits",
              flush=True)
    return {"means": means, "errors": errors, "fit": fit, "noise": noise, "worst_error": worst_error}


def level_table(pool, compiled, parameters, out, corner):
    """SNDR and peak swings against input level, seed 1."""
    amplitudes = [10 ** (level / 20) for level in LEVELS_DBFS] + [HIGH_LEVEL]
    jobs = [pool.submit(one_run, compiled, parameters, out / corner / "levels", f"level{index}", amplitude, 1,
                        0.0, False) for index, amplitude in enumerate(amplitudes)]
    rows = []
    for amplitude, job in zip(amplitudes, jobs):
        run = job.result()
        level = 20 * math.log10(amplitude)
        rows.append((level, amplitude, run["sndr"], run["y1"], run["y2"]))
        print(f"  {corner} {level:7.2f} dBFS ({amplitude:.3f} of full scale): SNDR {run['sndr']:7.2f} dB, "
              f"peak y1 {run['y1']:.3f} V, y2 {run['y2']:.3f} V", flush=True)
    return rows


def spectrum_plot(plt, results, path, title):
    """Spectrum at -6 dBFS of the ss_hot run of seed 1, in dBFS per bin."""
    bits = results["ss_hot"]["seeds"]["first"]["bits"]
    power = spectrum.power_spectrum(2.0 * bits - 1.0)
    frequency = np.arange(power.size) * 1.024e6 / spectrum.SAMPLES
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.semilogx(frequency[1:], 10 * np.log10(power[1:] / 0.5 + 1e-30), linewidth=0.6)
    axis.axvline(4e3, color="gray", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power (dBFS per bin)")
    axis.set_title(title)
    axis.set_ylim(-160, 5)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def level_plot(plt, results, path, title, xlabel, lines=(LIMIT_DB,)):
    """SNDR against input level at both slow corners, with dashed lines at the given figures."""
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        rows = [row for row in results[corner]["levels"] if row[1] <= 1.0]
        axis.plot([r[0] for r in rows], [r[2] for r in rows], marker="o", markersize=3, label=corner)
    for value in lines:
        axis.axhline(value, color="gray", linestyle="--", linewidth=0.8)
    axis.set_xlabel(xlabel)
    axis.set_ylabel("SNDR in 4 kHz (dB)")
    axis.set_title(title)
    axis.legend()
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plots(results, out, docs):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # spectrum at -6 dBFS and SNDR against level
    spectrum_plot(plt, results, docs / "datasheet_spectrum.png",
                  f"Model at ss_hot, -6 dBFS: SNDR {results['ss_hot']['seeds']['each'][0]:.1f} dB in 4 kHz")
    level_plot(plt, results, docs / "datasheet_sndr_level.png", "Model, seed 1, tone on bin 67 of 65,536",
               "input level (dBFS)")

    # peak swings against level
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        rows = sorted(results[corner]["levels"], key=lambda row: row[1])
        rows = [row for row in rows if row[1] >= 0.01]
        axis.plot([r[1] for r in rows], [r[3] for r in rows], marker="o", markersize=3, label=f"y1 {corner}")
        axis.plot([r[1] for r in rows], [r[4] for r in rows], marker="s", markersize=3, label=f"y2 {corner}")
    axis.axhline(0.35, color="gray", linestyle="--", linewidth=0.8)
    axis.set_xlabel("input amplitude (fraction of full scale)")
    axis.set_ylabel("peak swing from vcm (V)")
    axis.set_title("Model: integrator peak swings")
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(docs / "datasheet_swings.png")
    plt.close(figure)

    # decimator frequency response
    filter_response.plot(docs / "datasheet_decimator_response.png")

    # words' integral nonlinearity
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        axis.plot(DC_INPUTS, results[corner]["dc"]["fit"]["inl"], marker="o", markersize=3, label=corner)
    axis.axhline(0, color="gray", linewidth=0.8)
    axis.set_xlabel("DC input (fraction of full scale)")
    axis.set_ylabel("INL (ppm of full scale)")
    axis.set_title(f"Model and decimator RTL, R = {DC_RATIO}, {DC_WORDS:,} words a point")
    axis.legend()
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(docs / "datasheet_decimator_inl.png")
    plt.close(figure)
    print(f"sndr: plots written to {docs}", flush=True)


def fd_plots(results, out, docs):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spectrum_plot(plt, results, docs / "datasheet_fd_spectrum.png",
                  f"Fully differential model, ss_hot, -6 dBFS: {results['ss_hot']['seeds']['each'][0]:.1f} dB")
    level_plot(plt, results, docs / "datasheet_fd_sndr_level.png",
               "Fully differential model, seed 1, tone on bin 67 of 65,536",
               "input level (dBFS of the differential full scale)", (LIMIT_DB, VERSIONS["fd"]["aim"]))
    print(f"sndr: fd plots written to {docs}", flush=True)


def fd_main(pool, compiled, out, docs):
    """The fully differential version: eight seeds with the words at each R, the level sweep with 0.9 of full
    scale, and the harmonics with every noise source off, at both slow corners."""
    aim = VERSIONS["fd"]["aim"]
    results = {}
    for corner in CORNERS:
        parameters = corner_parameters(corner, out, "fd")
        print(f"sndr: fd {corner}, {SEEDS} seeds and start phases at -6 dBFS", flush=True)
        seeds = seeds_table(pool, compiled, parameters, out, corner, aim)
        print(f"sndr: fd {corner}, input level from {LEVELS_DBFS[0]} dBFS to full scale and "
              f"{HIGH_LEVEL:g} of full scale", flush=True)
        levels = level_table(pool, compiled, parameters, out, corner)
        print(f"sndr: fd {corner}, harmonics at -6 dBFS with every noise source off", flush=True)
        harmonics = model.distortion_run(compiled, parameters, out / corner)
        print(f"  fd {corner}: harmonics {harmonics * 1e6:.2f} uV rms at the input", flush=True)
        results[corner] = {"seeds": seeds, "levels": levels, "harmonics": harmonics}
    fd_plots(results, out, docs)
    print("sndr: fd summary", flush=True)
    for corner in CORNERS:
        seeds = results[corner]["seeds"]
        high = [row for row in results[corner]["levels"] if row[1] == HIGH_LEVEL][0]
        verdict = "met" if seeds["mean"] >= aim else f"missed by {aim - seeds['mean']:.2f} dB"
        print(f"  fd {corner}: mean of {SEEDS} seeds {seeds['mean']:.2f} dB at -6 dBFS (single runs "
              f"{min(seeds['each']):.2f} to {max(seeds['each']):.2f} dB), aim {aim:g} dB {verdict}; at "
              f"{HIGH_LEVEL:g} of full scale SNDR {high[2]:.2f} dB, peak y1 {high[3]:.3f} V, y2 {high[4]:.3f} V; "
              f"harmonics {results[corner]['harmonics'] * 1e6:.2f} uV without noise", flush=True)
        decimated = seeds["decimated"]
        print(f"  fd {corner} RTL words from the model, -6 dBFS, {SEEDS} seeds, each R over its Nyquist band: "
              + "; ".join(f"R = {ratio} mean {decimated[ratio]['mean']:.2f} dB ({min(decimated[ratio]['each']):.2f} "
                          f"to {max(decimated[ratio]['each']):.2f})" for ratio in RATIOS), flush=True)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--docs", type=pathlib.Path, default=ROOT / "doc")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--only", choices=("tones",), help="run only the words' table against tone frequency")
    parser.add_argument("--version", choices=tuple(VERSIONS), default="se",
                        help="se, the single-ended version, or fd, the fully differential one")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("--workers must be 1 or more")
    out = arguments.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    started = time.time()
    try:
        compiled = model.compile_model(out)
        results = {}
        if arguments.version == "fd":
            with concurrent.futures.ThreadPoolExecutor(arguments.workers) as pool:
                fd_main(pool, compiled, out, arguments.docs)
            print(f"sndr: {time.strftime('%Y-%m-%d')}, {time.time() - started:.0f} s", flush=True)
            return 0
        with concurrent.futures.ThreadPoolExecutor(arguments.workers) as pool:
            for corner in CORNERS:
                parameters = corner_parameters(corner, out)
                print(f"sndr: {corner}, the decimator's RTL words at -6 dBFS against the tone's frequency, "
                      f"{TONE_SEEDS} seeds a tone, " + "; ".join(
                          f"R = {ratio} on bins " + ", ".join(map(str, tone_bins(ratio))) for ratio in RATIOS),
                      flush=True)
                tones = tone_table(pool, compiled, parameters, out, corner)
                if arguments.only == "tones":
                    results[corner] = {"tones": tones}
                    continue
                print(f"sndr: {corner}, {SEEDS} seeds and start phases at -6 dBFS", flush=True)
                seeds = seeds_table(pool, compiled, parameters, out, corner)
                print(f"sndr: {corner}, input level from {LEVELS_DBFS[0]} dBFS to full scale and "
                      f"{HIGH_LEVEL:g} of full scale", flush=True)
                levels = level_table(pool, compiled, parameters, out, corner)
                print(f"sndr: {corner}, ota1's gain variation against the 3 uV distortion budget", flush=True)
                distortion = distortion_limit(pool, compiled, parameters, out, corner)
                print(f"sndr: {corner}, the decimator's RTL words from the model at {DC_INPUTS.size} DC inputs "
                      f"from {DC_INPUTS[0]:g} to {DC_INPUTS[-1]:g} of full scale, {DC_WORDS} words at R = "
                      f"{DC_RATIO} each, all on seed {DC_SEED} so that the noise sources' own means fall into the "
                      f"offset; full scale is 2^23 steps, 0.5 V", flush=True)
                dc = dc_table(pool, compiled, parameters, out, corner)
                results[corner] = {"seeds": seeds, "levels": levels, "distortion": distortion, "dc": dc,
                                   "tones": tones}
        if arguments.only != "tones":
            print("sndr: the decimator's frequency response, from the sinc3 kernel", flush=True)
            response = filter_response.report(log=lambda text: print(text, flush=True))
            plots(results, out, arguments.docs)
    except (model.ModelError, spectrum.SpectrumError, model_parameters.ParameterError, decimator.DecimatorError,
            filter_response.FilterError, OSError) as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    print("sndr: summary", flush=True)
    for corner in CORNERS:
        rows = results[corner]["tones"]
        under = [row for row in rows if row["mean"] < LIMIT_DB]
        print(f"  {corner} RTL words from the model, -6 dBFS, {TONE_SEEDS} seeds a tone, against the tone's "
              "frequency: " + "; ".join(f"R = {row['ratio']} {row['frequency']:.0f} Hz {row['mean']:.2f} dB"
                                        for row in rows), flush=True)
        print(f"  {corner}: under {LIMIT_DB:g} dB at " + (", ".join(
            f"R = {row['ratio']} {row['frequency']:.0f} Hz ({row['fraction']:.2f} of the band)" for row in under)
            if under else "no tone"), flush=True)
    if arguments.only == "tones":
        print(f"sndr: {time.strftime('%Y-%m-%d')}, {time.time() - started:.0f} s", flush=True)
        return 0
    for corner in CORNERS:
        high = [row for row in results[corner]["levels"] if row[1] == HIGH_LEVEL][0]
        print(f"  {corner}: mean of {SEEDS} seeds {results[corner]['seeds']['mean']:.2f} dB at -6 dBFS; "
              f"at {HIGH_LEVEL:g} of full scale SNDR {high[2]:.2f} dB, peak y1 {high[3]:.3f} V, "
              f"y2 {high[4]:.3f} V; harmonics {results[corner]['distortion']['harmonics'][0] * 1e6:.2f} uV "
              f"without noise, nonlinear terms allowed x{results[corner]['distortion']['limit']:.2f}", flush=True)
    for corner in CORNERS:
        decimated = results[corner]["seeds"]["decimated"]
        print(f"  {corner} RTL words from the model, -6 dBFS, {SEEDS} seeds, each R over its Nyquist band: "
              + "; ".join(f"R = {ratio} mean {decimated[ratio]['mean']:.2f} dB ({min(decimated[ratio]['each']):.2f} "
                          f"to {max(decimated[ratio]['each']):.2f})" for ratio in RATIOS), flush=True)
        dc = results[corner]["dc"]
        fit = dc["fit"]
        print(f"  {corner} RTL words from the model at {DC_INPUTS.size} DC inputs, R = {DC_RATIO}: INL "
              f"{fit['inl'].min():+.2f} to {fit['inl'].max():+.2f} ppm of full scale (2^23 steps, 0.5 V), "
              f"gain {fit['gain']:.6f}, offset {fit['offset'] * 1e6:+.1f} ppm "
              f"({fit['offset'] * FULL_SCALE_VOLTS * 1e6:+.1f} uV); standard error of each mean at most "
              f"{dc['worst_error']:.2f} ppm", flush=True)
        print(f"  {corner} RTL words from the model at mid-rail: "
              + "; ".join(f"R = {ratio} rms {dc['noise'][ratio]['sigma']:.1f} steps, "
                          f"{dc['noise'][ratio]['bits']:.2f} noise-free bits" for ratio in RATIOS), flush=True)
    for row in response:
        print(f"  sinc3 kernel R = {row['ratio']}: -3 dB at {row['bandwidth']:.0f} Hz, droop "
              f"{filter_response.droop_text(row['droops'][1e3])} at 1 kHz, "
              f"{filter_response.droop_text(row['droops'][4e3])} at 4 kHz", flush=True)
    print(f"sndr: {time.strftime('%Y-%m-%d')}, {time.time() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
