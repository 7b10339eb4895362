"""FLANDS fully differential whole-modulator transient, from a supply ramp."""
import concurrent.futures
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import fd_model
import measure
import modulator

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = modulator.PERIOD
RAMP = 10e-6
RESET_CYCLES = modulator.RESET_CYCLES
SETTLE_CYCLES = modulator.SETTLE_CYCLES
COUNTED_CYCLES = modulator.COUNTED_CYCLES
FULL_SCALE = 1.0
SAMPLE_OFFSET = modulator.SAMPLE_OFFSET
# the common mode is read this long before each bench clock edge, inside the phase that the edge ends
PHASE_END = 3e-9
# Gear integration at reltol 1e-3 held the comparator's latch at its balance point through whole phases on
# inputs of a few millivolts, which no real latch does; 3e-4 resolves it (doc/design_notes.rst). Device bypass
# reuses a transistor's last evaluation while its terminal voltages move less than reltol: the same timepoints
# in a fifth less CPU time on the 16-cycle pilot, and about a tenth less on the whole run.
TRANSIENT_OPTIONS = ".option reltol=3e-4 method=gear klu bypass=1"


def deck(header, netlist, vdd, cycles, fraction=modulator.INPUT_FRACTION):
    start = RAMP + PERIOD / 2
    release = start + RESET_CYCLES * PERIOD + PERIOD / 4
    stop = start + cycles * PERIOD
    vcm = vdd / 2
    half = fraction * FULL_SCALE / 2

    def ramped(value):
        return f"pwl(0 0 {RAMP} {value})"

    return f"""* FLANDS fully differential modulator, {cycles} cycles after a supply ramp
.include "{header}"
.include "{netlist}"
.include "{ROOT}/circuits/flands_fd_modulator.spice"
{TRANSIENT_OPTIONS}

* supplies, references and inputs ramped from 0 V through their source impedances
vdd vdd 0 {ramped(vdd)}
vcm_src vcm_s 0 {ramped(vcm)}
rcm vcm_s vcm 200
vrefp_src vrefp_s 0 {ramped(vcm + 0.5)}
rrefp vrefp_s vrefp 200
vrefn_src vrefn_s 0 {ramped(vcm - 0.5)}
rrefn vrefn_s vrefn 200
vinp_src vinp_s 0 {ramped(vcm + half)}
rinp vinp_s vinp 1k
vinn_src vinn_s 0 {ramped(vcm - half)}
rinn vinn_s vinn 1k
iref iref 0 {ramped(10e-6)}
rref iref 0 10meg

* clock after the ramp, phi2 first; reset asserted from the start for {RESET_CYCLES} cycles of the clock
vclk clk_s 0 pulse(0 {vdd} {start} 2n 2n {PERIOD / 2 - 2e-9} {PERIOD})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {RAMP} {vdd} {release} {vdd} {release + 2e-9} 0)
rrst rst_s rst 50
vtsel1 tsel1_s 0 0
rtsel1 tsel1_s tsel1 50
vtsel0 tsel0_s 0 0
rtsel0 tsel0_s tsel0 50

* modulator, with the input pin of the next stage on dout
xdut vinp vinn vcm vrefp vrefn iref clk rst tsel1 tsel0 dout vdd 0 flands_fd_modulator
cdout dout 0 20f

.control
save v(dout) i(vdd) v(vcm) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
tran 10n {stop} uic
wrdata dout.txt v(dout)
wrdata supply.txt i(vdd)
wrdata states.txt v(vcm) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.endc
.end
"""


def phase_ends(first, counted):
    """Times just before each bench clock edge of the counted cycles: the ends of phi2 and of phi1."""
    rises = first + PERIOD * np.arange(counted)
    return np.sort(np.concatenate([rises + PERIOD - PHASE_END, rises + PERIOD / 2 - PHASE_END]))


def common_mode_error(time, vcm, outputs, instants):
    """Largest distance in volts of any pair's mean from vcm at the given instants; outputs are (p, n) pairs."""
    time = np.asarray(time, float)
    if time.size < 10 or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("common mode needs increasing time samples")
    if not instants.size or instants[0] < time[0] or instants[-1] > time[-1]:
        raise measure.MeasureError("the phase ends lie outside the record")
    reference = np.interp(instants, time, vcm)
    worst = 0.0
    for positive, negative in outputs:
        mean = (np.interp(instants, time, positive) + np.interp(instants, time, negative)) / 2
        worst = max(worst, float(np.max(np.abs(mean - reference))))
    return worst


def main():
    cycles = int(os.environ.get("FLANDS_CYCLES", RESET_CYCLES + SETTLE_CYCLES + COUNTED_CYCLES))
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    fraction = modulator.input_fraction()
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, cycles, fraction)
    (folder / "fd_modulator.sp").write_text(text)

    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        # the model's block benches beside the transient
        parameters = pool.submit(fd_model.corner_parameters, folder, lambda text: print(text, flush=True))

        # run the transient
        print(f"fd_modulator: {RAMP * 1e6:.0f} us ramp, then {cycles} cycles at {os.environ.get('SIGNOFF_CORNER', '?')}, "
              f"input {fraction:+.3f} of the differential full scale", flush=True)
        modulator.run_transient(folder, "fd_modulator")

        # count ones, average the supply and read the common mode at each phase end
        first = RAMP + PERIOD / 2 + (RESET_CYCLES + SETTLE_CYCLES) * PERIOD
        counted = cycles - RESET_CYCLES - SETTLE_CYCLES
        bits = modulator.read_columns(folder / "dout.txt", 1)
        ones = measure.ones_count(bits[:, 0], bits[:, 1], first, PERIOD, counted, vdd, offset=SAMPLE_OFFSET)
        ideal = modulator.ideal_ones(counted, fraction)
        supply = modulator.read_columns(folder / "supply.txt", 1)
        current = modulator.mean_current(supply[:, 0], supply[:, 1], first, first + counted * PERIOD)
        states = modulator.read_columns(folder / "states.txt", 5)
        time = states[:, 0]
        common = common_mode_error(time, states[:, 1], ((states[:, 3], states[:, 5]), (states[:, 7], states[:, 9])),
                                   phase_ends(first, counted))
        print(f"ones = {ones}")
        print(f"ones_ideal = {ideal}")
        print(f"ones_error = {measure.ones_error(ones, ideal)}")
        print(f"supply_ua = {current * 1e6:.2f}")
        print(f"cm_error_mv = {common * 1e3:.2f}", flush=True)

        # the model over the same cycles, with this corner's parameters
        modulator.model_ones(folder, ones, counted, fraction, parameters, "fd_modulator")


if __name__ == "__main__":
    main()
