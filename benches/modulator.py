"""FLANDS whole-modulator transient."""
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure
import model
import model_parameters

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 1 / 1.024e6
RESET_CYCLES = 2
SETTLE_CYCLES = 2
COUNTED_CYCLES = 256
INPUT_FRACTION = 0.25
FULL_SCALE = 0.5
SAMPLE_OFFSET = 300e-9
# The single-ended whole-modulator transient takes KLU with gear integration at reltol 1e-3, about half the CPU time of
# reltol 1e-4, after each corner counted within one of the reltol 1e-4 run (doc/design_notes.rst).
# Never loosen reltol without gear: trapezoidal integration at 1e-3 put y1 0.5 V off. The fully differential
# transient needs 3e-4 (benches/fd_modulator.py).
TRANSIENT_OPTIONS = ".option reltol=1e-3 method=gear klu"


def input_fraction():
    text = os.environ.get("FLANDS_INPUT", str(INPUT_FRACTION))
    try:
        fraction = float(text)
    except ValueError:
        raise measure.MeasureError(f"FLANDS_INPUT '{text}' is not a number") from None
    if not -1 < fraction < 1:
        raise measure.MeasureError(f"FLANDS_INPUT {fraction} lies outside the full scale (-1, 1)")
    return fraction


def ideal_ones(counted, fraction):
    return round(counted * (1 + fraction) / 2)


def deck(header, netlist, vdd, cycles, fraction=INPUT_FRACTION):
    start = PERIOD / 2
    release = start + RESET_CYCLES * PERIOD + PERIOD / 4
    stop = start + cycles * PERIOD
    vin = vdd / 2 + fraction * FULL_SCALE
    return f"""* FLANDS modulator, {cycles} cycles
.include "{header}"
.include "{netlist}"
.include "{ROOT}/circuits/flands_modulator.spice"
{TRANSIENT_OPTIONS}

* supplies, references and input through their source impedances
vdd vdd 0 {vdd}
vcm_src vcm_s 0 {vdd / 2}
rcm vcm_s vcm 200
vrefp_src vrefp_s 0 {vdd / 2 + 0.5}
rrefp vrefp_s vrefp 200
vrefn_src vrefn_s 0 {vdd / 2 - 0.5}
rrefn vrefn_s vrefn 200
vin_src vin_s 0 {vin}
rin vin_s vin 1k
iref iref 0 10u
rref iref 0 10meg

* clock and controls: phi2 first, reset asserted for {RESET_CYCLES} cycles
vclk clk_s 0 pulse(0 {vdd} {start} 2n 2n {PERIOD / 2 - 2e-9} {PERIOD})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 {vdd} {release} {vdd} {release + 2e-9} 0)
rrst rst_s rst 50
vtsel1 tsel1_s 0 0
rtsel1 tsel1_s tsel1 50
vtsel0 tsel0_s 0 0
rtsel0 tsel0_s tsel0 50

* modulator, with the input pin of the next stage on dout
xdut vin vcm vrefp vrefn iref clk rst tsel1 tsel0 dout vdd 0 flands_modulator
cdout dout 0 20f

.control
save v(dout) i(vdd) v(xdut.y1) v(xdut.y2)
tran 10n {stop}
wrdata dout.txt v(dout)
wrdata supply.txt i(vdd)
wrdata states.txt v(xdut.y1) v(xdut.y2)
.endc
.end
"""


def read_columns(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != 2 * count:
        raise measure.MeasureError(f"{path}: expected {2 * count} columns of at least 10 rows, got {data.shape}")
    return data


def mean_current(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise measure.MeasureError("too few supply samples in the counted window")
    return -np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def main():
    cycles = int(os.environ.get("FLANDS_CYCLES", RESET_CYCLES + SETTLE_CYCLES + COUNTED_CYCLES))
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    fraction = input_fraction()
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, cycles, fraction)
    (folder / "modulator.sp").write_text(text)

    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        # the model's block benches beside the transient
        parameters = pool.submit(model.corner_parameters, folder, lambda text: print(text, flush=True))

        # run the transient
        print(f"modulator: {cycles} cycles at {os.environ.get('SIGNOFF_CORNER', '?')}, input {fraction:+.3f} of full scale",
              flush=True)
        run_transient(folder, "modulator")

        # count ones and average the supply
        bits = read_columns(folder / "dout.txt", 1)
        first = PERIOD / 2 + (RESET_CYCLES + SETTLE_CYCLES) * PERIOD
        counted = cycles - RESET_CYCLES - SETTLE_CYCLES
        ones = measure.ones_count(bits[:, 0], bits[:, 1], first, PERIOD, counted, vdd, offset=SAMPLE_OFFSET)
        ideal = ideal_ones(counted, fraction)
        supply = read_columns(folder / "supply.txt", 1)
        current = mean_current(supply[:, 0], supply[:, 1], first, first + counted * PERIOD)
        print(f"ones = {ones}")
        print(f"ones_ideal = {ideal}")
        print(f"ones_error = {measure.ones_error(ones, ideal)}")
        print(f"supply_ua = {current * 1e6:.2f}", flush=True)

        # the model over the same cycles, with this corner's parameters
        model_ones(folder, ones, counted, fraction, parameters, "modulator")


def run_transient(folder, name):
    """Run NAME.sp in the folder to NAME.log, print its own CPU time, and stop on an ngspice failure."""
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        _, status, used = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    print(f"{name}: ngspice used {used.ru_utime + used.ru_stime:.0f} CPU-s", flush=True)
    text = log.read_text(errors="replace")
    if process.returncode != 0 or re.search(r"(?mi)^\s*error\b|fatal", text):
        print(text[-4000:], file=sys.stderr)
        raise SystemExit(f"{name}: ngspice failed, see {name}.log")


def model_ones(folder, ones, counted, fraction, parameters, bench):
    """Print the model's ones over the counted cycles, with this corner's parameters (a future), and its gap to ones."""
    try:
        path, _ = parameters.result()
        compiled = model.compile_model(folder)
        figures = model.run_model(compiled, path, reset_cycles=RESET_CYCLES, settle_cycles=SETTLE_CYCLES,
                                  counted=counted, input=fraction)
    except (model_parameters.ParameterError, model.ModelError, OSError) as error:
        raise SystemExit(f"{bench}: model failed: {error}")
    if int(figures["cycles"]) != counted:
        raise SystemExit(f"{bench}: model counted {figures['cycles']:.0f} cycles, expected {counted}")
    found = int(figures["ones"])
    print(f"ones_model = {found}")
    print(f"ones_gap = {abs(found - ones)}")


if __name__ == "__main__":
    main()
