"""FLANDS fully differential DC-range runs."""
import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import dcrange

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "crossings/flands_fd_crossings.toml"
LIMITS = "signoff/flands_fd.limits.toml"
AGREEMENT_ROW = "fd_model_agreement"
CORNERS = ["ss_cold", "ff_hot"]
INPUTS = [-0.9, 0.9, -0.5, 0.5]
CYCLES = dcrange.CYCLES
COUNTED = dcrange.COUNTED
PERIOD = dcrange.PERIOD
RAMP = 10e-6
END_OFFSET = dcrange.END_OFFSET
LATE = dcrange.LATE
FIGURES = ["ones", "ones_ideal", "ones_error", "supply_ua", "cm_error_mv", "ones_model", "ones_gap"]


def read_figures(log_text):
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (-?[0-9.]+)\s*$", log_text)
        if len(found) != 1:
            raise ValueError(f"expected one '{name} = ' line, found {len(found)}")
        figures[name] = float(found[0])
    cpu = re.findall(r"(?m)^fd_modulator: ngspice used (\d+) CPU-s", log_text)
    if len(cpu) != 1:
        raise ValueError(f"expected one CPU-s line, found {len(cpu)}")
    figures["cpu_s"] = float(cpu[0])
    if figures["ones_gap"] != abs(figures["ones_model"] - figures["ones"]):
        raise ValueError(f"ones_gap {figures['ones_gap']:g} is not |{figures['ones_model']:g} - {figures['ones']:g}|")
    return figures


def agreement_limit(path=ROOT / LIMITS):
    with open(path, "rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", []) if row.get("name") == AGREEMENT_ROW]
    if len(rows) != 1 or "max" not in rows[0]:
        raise ValueError(f"{path}: expected one row {AGREEMENT_ROW} with a max")
    return float(rows[0]["max"])


def swings(states, first, cycles):
    """Peak distance in volts of either side from vcm at the end of each cycle, for y1 and y2, and the
    peak differential y1 and y2; states holds vcm, y1p, y1n, y2p, y2n with a time column each."""
    data = np.loadtxt(states, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != 10:
        raise ValueError(f"{states}: expected 10 columns of at least 10 rows, got {data.shape}")
    ends = RAMP + PERIOD / 2 + np.arange(first + 1, cycles + 1) * PERIOD - END_OFFSET
    if ends.size == 0 or ends[-1] > data[-1, 0]:
        raise ValueError(f"{states}: ends at {data[-1, 0] * 1e6:.2f} us, before cycle {cycles}")
    time = data[:, 0]
    vcm, y1p, y1n, y2p, y2n = (np.interp(ends, time, data[:, column]) for column in (1, 3, 5, 7, 9))
    side1 = float(np.max(np.maximum(np.abs(y1p - vcm), np.abs(y1n - vcm))))
    side2 = float(np.max(np.maximum(np.abs(y2p - vcm), np.abs(y2n - vcm))))
    return side1, side2, float(np.max(np.abs(y1p - y1n))), float(np.max(np.abs(y2p - y2n)))


def collect(corner, fraction, out, limit):
    folder = out / dcrange.folder_name(corner, fraction) / "spec" / "fd_modulator" / corner
    result = {"corner": corner, "input": fraction}
    try:
        result.update(read_figures((folder / "command.log").read_text()))
        states = folder / "states.txt"
        result["y1_mv"], result["y2_mv"], result["y1_diff_mv"], result["y2_diff_mv"] = (
            1000 * swing for swing in swings(states, 4, CYCLES))
        result["y1_late_mv"], result["y2_late_mv"], _, _ = (1000 * swing for swing in swings(states, LATE, CYCLES))
    except (OSError, ValueError) as error:
        result["failure"] = f"{folder}: {error}"
        return result
    if result["ones_ideal"] != dcrange.ideal_count(COUNTED, fraction):
        result["failure"] = f"printed ideal {result['ones_ideal']:.0f}, expected {dcrange.ideal_count(COUNTED, fraction)}"
    elif result["ones_gap"] > limit:
        result["missed"] = f"model gap {result['ones_gap']:.0f} over {limit:g}"
    return result


def circuit_state():
    """git's summary of the circuits' changes since the last commit, empty when there are none."""
    done = subprocess.run(["git", "diff", "--stat", "circuits/"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        return f"circuits/ state unknown: git diff exited {done.returncode}\n"
    return done.stdout


def run(corner, fraction, out, limit):
    name = dcrange.folder_name(corner, fraction)
    folder = out / name
    environment = dict(os.environ, FLANDS_CYCLES=str(CYCLES), FLANDS_INPUT=f"{fraction:.3f}")
    command = ["signoff", "sim", CONFIG, "fd_modulator", "--corner", corner, "--samples", "0", "-j", "1", "--out", str(folder)]
    state = circuit_state()
    load = os.getloadavg()
    (out / f"{name}.start").write_text(f"{time.strftime('%Y-%m-%d %H:%M:%S')} load {load[0]:.2f}\n{state or 'circuits/ as committed'}\n")
    print(f"fd-dcrange: start {name} (load {load[0]:.2f}; circuits/ {'changed' if state else 'as committed'}): "
          f"{' '.join(command)}", flush=True)
    started = time.time()
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    (out / f"{name}.log").write_text(done.stdout + done.stderr)
    result = collect(corner, fraction, out, limit)
    result["wall_s"] = time.time() - started
    if done.returncode != 0 and "failure" not in result:
        result["failure"] = f"signoff sim exited {done.returncode}"
    print(f"fd-dcrange: done {name} after {result['wall_s']:.0f} s (load {os.getloadavg()[0]:.2f}): "
          f"{result.get('failure', result.get('missed', 'counted'))}", flush=True)
    return result


def table(results):
    lines = ["| Corner | Input (of differential full scale) | Ones | Ideal | Error | Model | Gap | Peak y1 (mV) | Peak y2 (mV) "
             "| Late y1 (mV) | Late y2 (mV) | Peak y1 differential (mV) | Peak y2 differential (mV) | Common mode (mV) "
             "| Supply (µA) | CPU (s) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in sorted(results, key=lambda item: (item["corner"], item["input"])):
        if "failure" in result:
            lines.append(f"| {result['corner']} | {result['input']:+.2f} | failed: {result['failure']} |" + " |" * 13)
            continue
        lines.append(
            f"| {result['corner']} | {result['input']:+.2f} | {result['ones']:.0f} | {result['ones_ideal']:.0f} "
            f"| {result['ones'] - result['ones_ideal']:+.0f} | {result['ones_model']:.0f} | {result['ones_gap']:.0f} "
            f"| {result['y1_mv']:.0f} | {result['y2_mv']:.0f} | {result['y1_late_mv']:.0f} | {result['y2_late_mv']:.0f} "
            f"| {result['y1_diff_mv']:.0f} | {result['y2_diff_mv']:.0f} | {result['cm_error_mv']:.2f} "
            f"| {result['supply_ua']:.2f} | {result['cpu_s']:.0f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/fd_dcrange")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--runs", help="some runs only, as CORNER:INPUT with commas between them")
    parser.add_argument("--report", action="store_true", help="read the runs already in the out folder")
    arguments = parser.parse_args()
    if not 1 <= arguments.jobs <= 2:
        raise SystemExit("fd-dcrange: use 1 or 2 jobs")
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    limit = agreement_limit()

    # two at a time, the ends of the range first
    runs = [(corner, fraction) for fraction in INPUTS for corner in arguments.corners.split(",")]
    if arguments.runs:
        runs = [(item.split(":")[0], float(item.split(":")[1])) for item in arguments.runs.split(",")]
    if arguments.report:
        results = [collect(corner, fraction, out, limit) for corner, fraction in runs]
    else:
        with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
            results = list(pool.map(lambda item: run(*item, out, limit), runs))

    # counts against ideal and against the model
    text = table(results)
    (out / "table.md").write_text(text + "\n")
    print(text)
    failed = sum("failure" in result for result in results)
    missed = sum("missed" in result for result in results)
    print(f"fd-dcrange: {len(results) - failed} of {len(results)} runs counted, {COUNTED} cycles each; "
          f"{missed} more than {limit:g} counts from the model")
    sys.exit(1 if failed or missed else 0)


if __name__ == "__main__":
    main()
