"""FLANDS DC-range runs."""
import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "crossings/flands_crossings.toml"
CORNERS = ["ss_cold", "ff_hot"]
INPUTS = [-0.9, 0.9, -0.5, 0.5, 0.0]
CYCLES = 516
COUNTED = CYCLES - 4
PERIOD = 1 / 1.024e6
END_OFFSET = 15e-9
LATE = 104
FIGURES = ["ones", "ones_ideal", "ones_error", "supply_ua"]


def folder_name(corner, fraction):
    sign = "m" if fraction < 0 else "p"
    return f"{corner}_{sign}{abs(fraction):.2f}"


def read_figures(log_text):
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (-?[0-9.]+)\s*$", log_text)
        if len(found) != 1:
            raise ValueError(f"expected one '{name} = ' line, found {len(found)}")
        figures[name] = float(found[0])
    cpu = re.findall(r"ngspice used (\d+) CPU-s", log_text)
    if len(cpu) != 1:
        raise ValueError(f"expected one CPU-s line, found {len(cpu)}")
    figures["cpu_s"] = float(cpu[0])
    return figures


def ideal_count(counted, fraction):
    return round(counted * (1 + fraction) / 2)


def swings(states, vdd, first, cycles):
    data = np.loadtxt(states, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != 4:
        raise ValueError(f"{states}: expected 4 columns of at least 10 rows, got {data.shape}")
    ends = PERIOD / 2 + np.arange(first + 1, cycles + 1) * PERIOD - END_OFFSET
    if ends.size == 0 or ends[-1] > data[-1, 0]:
        raise ValueError(f"{states}: ends at {data[-1, 0] * 1e6:.2f} us, before cycle {cycles}")
    return [float(np.max(np.abs(np.interp(ends, data[:, column - 1], data[:, column]) - vdd / 2))) for column in (1, 3)]


def collect(corner, fraction, out):
    folder = out / folder_name(corner, fraction) / "spec" / "modulator" / corner
    result = {"corner": corner, "input": fraction}
    try:
        result.update(read_figures((folder / "command.log").read_text()))
        vdd = float(re.search(r"(?m)^vdd vdd 0 ([0-9.]+)$", (folder / "modulator.sp").read_text()).group(1))
        result["y1_mv"], result["y2_mv"] = (1000 * swing for swing in swings(folder / "states.txt", vdd, 4, CYCLES))
        result["y1_late_mv"], result["y2_late_mv"] = (1000 * swing for swing in swings(folder / "states.txt", vdd, LATE, CYCLES))
    except (OSError, ValueError, AttributeError) as error:
        result["failure"] = f"{folder}: {error}"
        return result
    if result["ones_ideal"] != ideal_count(COUNTED, fraction):
        result["failure"] = f"printed ideal {result['ones_ideal']:.0f}, expected {ideal_count(COUNTED, fraction)}"
    return result


def run(corner, fraction, out):
    name = folder_name(corner, fraction)
    folder = out / name
    environment = dict(os.environ, FLANDS_CYCLES=str(CYCLES), FLANDS_INPUT=f"{fraction:.3f}")
    command = ["signoff", "sim", CONFIG, "modulator", "--corner", corner, "--samples", "0", "-j", "1", "--out", str(folder)]
    print(f"dcrange: start {name}: {' '.join(command)}", flush=True)
    started = time.time()
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    (out / f"{name}.log").write_text(done.stdout + done.stderr)
    result = collect(corner, fraction, out)
    result["wall_s"] = time.time() - started
    print(f"dcrange: done {name} after {result['wall_s']:.0f} s: {result.get('failure', 'counted')}", flush=True)
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/dcrange")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--runs", help="some runs only, as CORNER:INPUT with commas between them")
    parser.add_argument("--report", action="store_true", help="read the runs already in the out folder")
    arguments = parser.parse_args()
    if not 1 <= arguments.jobs <= 3:
        raise SystemExit("dcrange: use 1 to 3 jobs")
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    corners = arguments.corners.split(",")

    # run three at a time
    runs = [(corner, fraction) for fraction in INPUTS for corner in corners]
    if arguments.runs:
        runs = [(item.split(":")[0], float(item.split(":")[1])) for item in arguments.runs.split(",")]
    if arguments.report:
        results = [collect(corner, fraction, out) for corner, fraction in runs]
    else:
        with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
            results = list(pool.map(lambda item: run(*item, out), runs))

    # count against ideal
    failed = 0
    lines = ["| Corner | Input (of full scale) | Ones | Ideal | Error | Peak y1 (mV) | Peak y2 (mV) | Late y1 (mV) | Late y2 (mV) | Supply (µA) | CPU (s) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in sorted(results, key=lambda item: (item["corner"], item["input"])):
        if "failure" in result:
            failed += 1
            lines.append(f"| {result['corner']} | {result['input']:+.2f} | failed: {result['failure']} | | | | | | | | |")
            continue
        lines.append(
            f"| {result['corner']} | {result['input']:+.2f} | {result['ones']:.0f} | {result['ones_ideal']:.0f} "
            f"| {result['ones'] - result['ones_ideal']:+.0f} | {result['y1_mv']:.0f} | {result['y2_mv']:.0f} "
            f"| {result['y1_late_mv']:.0f} | {result['y2_late_mv']:.0f} "
            f"| {result['supply_ua']:.2f} | {result['cpu_s']:.0f} |"
        )
    table = "\n".join(lines)
    (out / "table.md").write_text(table + "\n")
    print(table)
    print(f"dcrange: {len(results) - failed} of {len(results)} runs counted, {COUNTED} cycles each")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
