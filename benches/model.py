"""FLANDS real-number model: parameters from the block benches, then SNDR at -6 dBFS."""
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_parameters
import spectrum

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "flands_model.sv", ROOT / "model" / "flands_model_tb.sv"]
AMPLITUDE = 0.5
SETTLE_CYCLES = 1024
SEED = 1
PHASE = 0.0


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
             tone_bin=spectrum.TONE_BIN, name="bits"):
    """SNDR (dB) and peak swings of one 65,536-cycle model run."""
    bits_path = pathlib.Path(folder) / f"{name}.txt"
    figures = run_model(compiled, parameters, counted=spectrum.SAMPLES, samples=spectrum.SAMPLES,
                        settle_cycles=SETTLE_CYCLES, amplitude=amplitude, tone_bin=tone_bin,
                        phase=phase, flands_seed=seed, bits=bits_path)
    bits = spectrum.read_bits(bits_path)
    return spectrum.sndr_db(bits, tone_bin), figures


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
    return spectrum.distortion_rms(2.0 * bits - 1.0, full_scale=0.5)


def corner_parameters(folder, log=print):
    """Parameters at the bench's corner, written to model_parameters.txt in the folder."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    parameters = model_parameters.extract(folder / "blocks", header, netlist, vdd, temperature, log)
    path = folder / "model_parameters.txt"
    model_parameters.write(path, parameters)
    for name in model_parameters.NAMES:
        log(f"  {name} {parameters[name]:.4g}")
    return path, parameters


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    started = time.time()
    print(f"model: corner {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)
    try:
        path, _ = corner_parameters(folder, lambda text: print(text, flush=True))
        compiled = compile_model(folder)
        print(f"model: {spectrum.SAMPLES} cycles at -6 dBFS, tone on bin {spectrum.TONE_BIN}, seed {SEED}",
              flush=True)
        sndr, figures = sndr_run(compiled, path, folder)
        print("model: the same run with every noise source off, for its harmonics", flush=True)
        distortion = distortion_run(compiled, path, folder)
    except (model_parameters.ParameterError, spectrum.SpectrumError, ModelError, OSError) as error:
        raise SystemExit(f"model: {error}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: peak swings y1 {figures['y1_peak']:.3f} V, y2 {figures['y2_peak']:.3f} V; "
          f"{time.time() - started:.0f} s, children {used.ru_utime + used.ru_stime:.0f} CPU-s", flush=True)
    if not math.isfinite(sndr):
        raise SystemExit("model: SNDR not finite")
    print(f"distortion_uv = {distortion * 1e6:.2f}")
    print(f"sndr_db = {sndr:.2f}")


if __name__ == "__main__":
    main()
