"""FLANDS real-number model: parameters from the block benches, then SNDR at -6 dBFS."""
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import decimator
import model_parameters
import spectrum

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "flands_model.sv", ROOT / "model" / "flands_model_tb.sv"]
AMPLITUDE = 0.5
SETTLE_CYCLES = 1024
SEED = 1
PHASE = 0.0
DECIMATION_RATIO = 128


class ModelError(RuntimeError):
    pass


def compile_model(folder):
    """The model and its testbench compiled by Icarus into the folder."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "flands_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(s) for s in SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed: {done.stdout}{done.stderr}")
    return target


def run_model(compiled, parameters, **options):
    """Figures that one model run prints, as numbers; any error fails."""
    arguments = ["vvp", "-n", str(compiled), f"+flands_parameters={parameters}"]
    arguments += [f"+{name}={value}" for name, value in options.items()]
    done = subprocess.run(arguments, capture_output=True, text=True)
    output = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?i)fatal|error", output):
        raise ModelError(f"model run failed: {output[-2000:]}")
    figures = {}
    for line in done.stdout.splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if found:
            try:
                figures[found[1]] = float(found[2])
            except ValueError:
                raise ModelError(f"unparsed model line {line!r}") from None
    for name in ("ones", "cycles", "y1_peak", "y2_peak"):
        if name not in figures:
            raise ModelError(f"model printed no {name}")
    return figures


def sndr_run(compiled, parameters, folder, amplitude=AMPLITUDE, seed=SEED, phase=PHASE,
             tone_bin=spectrum.TONE_BIN, name="bits", stream=None):
    """SNDR (dB) and peak swings of one 65,536-cycle model run; every bit from the first settle cycle
    goes to the stream file if one is named."""
    bits_path = pathlib.Path(folder) / f"{name}.txt"
    options = {"stream": stream} if stream else {}
    figures = run_model(compiled, parameters, counted=spectrum.SAMPLES, samples=spectrum.SAMPLES,
                        settle_cycles=SETTLE_CYCLES, amplitude=amplitude, tone_bin=tone_bin,
                        phase=phase, flands_seed=seed, bits=bits_path, **options)
    bits = spectrum.read_bits(bits_path)
    return spectrum.sndr_db(bits, tone_bin), figures


def read_stream(path, counted=spectrum.SAMPLES, bits=None):
    """Bits of a stream file, from the first settle cycle; its counted bits must be the bits file's if given."""
    stream = spectrum.read_bits(path, SETTLE_CYCLES + counted)
    if bits is not None and not np.array_equal(stream[SETTLE_CYCLES:], bits):
        raise ModelError(f"{path}: the counted bits differ from those of the bits file")
    return stream


def counted_words(stream, ratio, folder, name="words", settle=SETTLE_CYCLES):
    """The RTL's words at a decimation ratio whose bits are exactly the counted cycles of a stream
    that starts at the first settle cycle."""
    stream = np.asarray(stream, dtype=np.int64)
    counted = stream.size - settle
    if counted <= 0 or settle % ratio or counted % ratio:
        raise ModelError(f"{settle} settle and {counted} counted cycles are not whole words at R = {ratio}")
    first = settle // ratio
    if first < decimator.UNFLAGGED_WORDS + 1:
        raise ModelError(f"{settle} settle cycles do not fill the filter at R = {ratio}")

    # the words must equal the reference's from the stream's first bit, which shows a shift by either
    folder = pathlib.Path(folder).resolve()
    words = decimator.decimate(stream, ratio, folder, name)
    expected = np.array([word for _, word in decimator.segment_words(stream, ratio)][decimator.UNFLAGGED_WORDS:])
    if words.size != expected.size or np.any(words != expected):
        raise ModelError(f"the RTL's words at R = {ratio} differ from the reference's of the same stream")
    start = first - decimator.UNFLAGGED_WORDS
    return words[start:start + counted // ratio]


QUIET = {"int1_thermal": 0.0, "int1_flicker": 0.0, "int2_thermal": 0.0, "int2_flicker": 0.0,
         "comparator_noise": 0.0}


def distortion_run(compiled, parameters, folder):
    """In-band harmonic distortion (V rms at the input) at -6 dBFS, with every noise source off."""
    values = model_parameters.read(parameters)
    values.update(QUIET)
    quiet = pathlib.Path(folder) / "model_parameters_quiet.txt"
    model_parameters.write(quiet, values)
    with open(quiet, "a") as handle:
        handle.write("kt_c 0\n")
    run_model(compiled, quiet, counted=spectrum.SAMPLES, samples=spectrum.SAMPLES, settle_cycles=SETTLE_CYCLES,
              amplitude=AMPLITUDE, tone_bin=spectrum.TONE_BIN, phase=PHASE, flands_seed=SEED,
              bits=pathlib.Path(folder) / "bits_quiet.txt")
    bits = spectrum.read_bits(pathlib.Path(folder) / "bits_quiet.txt")
    return spectrum.distortion_rms(2.0 * bits - 1.0, full_scale=values["reference"])


def corner_parameters(folder, log=print, extract=model_parameters.extract):
    """Parameters at the bench's corner, written to model_parameters.txt in the folder."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    parameters = extract(folder / "blocks", header, netlist, vdd, temperature, log)
    path = folder / "model_parameters.txt"
    model_parameters.write(path, parameters)
    for name in model_parameters.NAMES:
        log(f"  {name} {parameters[name]:.4g}")
    return path, parameters


def main(parameters_at_corner=corner_parameters):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    started = time.time()
    print(f"model: corner {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)
    try:
        path, _ = parameters_at_corner(folder, lambda text: print(text, flush=True))
        compiled = compile_model(folder)
        print(f"model: {spectrum.SAMPLES} cycles at -6 dBFS, tone on bin {spectrum.TONE_BIN}, seed {SEED}",
              flush=True)
        stream_path = folder / "stream.txt"
        sndr, figures = sndr_run(compiled, path, folder, stream=stream_path)
        words_count = spectrum.SAMPLES // DECIMATION_RATIO
        print(f"model: the same run from its first settle cycle through the decimator's RTL at R = "
              f"{DECIMATION_RATIO}; {words_count} words over the counted cycles, tone on bin "
              f"{spectrum.TONE_BIN} of {words_count}", flush=True)
        stream = read_stream(stream_path, bits=spectrum.read_bits(folder / "bits.txt"))
        words = counted_words(stream, DECIMATION_RATIO, folder)
        decimated = spectrum.word_sndr_db(words, DECIMATION_RATIO)
        print("model: the same run with every noise source off, for its harmonics", flush=True)
        distortion = distortion_run(compiled, path, folder)
    except (model_parameters.ParameterError, spectrum.SpectrumError, decimator.DecimatorError, ModelError,
            OSError) as error:
        raise SystemExit(f"model: {error}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: peak swings y1 {figures['y1_peak']:.3f} V, y2 {figures['y2_peak']:.3f} V; "
          f"{time.time() - started:.0f} s, children {used.ru_utime + used.ru_stime:.0f} CPU-s", flush=True)
    if not (math.isfinite(sndr) and math.isfinite(decimated)):
        raise SystemExit("model: SNDR not finite")
    print(f"distortion_uv = {distortion * 1e6:.2f}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"decimated_sndr_db = {decimated:.2f}")


if __name__ == "__main__":
    main()
