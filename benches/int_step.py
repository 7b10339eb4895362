"""Settling error of an integrator step bench."""
import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure

PERIOD = 1 / 1.024e6
START = PERIOD / 2
STEP_CYCLES = (3, 4)

# A listed step must come within this fraction of the full-reference step, so that a cycle listed by mistake fails.
STEP_TOLERANCE = 0.1


def crossing(time, values, level, after, rising=True):
    """First time after `after` at which values cross level in the given sense, linearly interpolated."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.size < 2 or time.size != values.size or np.any(np.diff(time) < 0):
        raise measure.MeasureError("crossing needs matching, increasing samples")
    above = values > level
    edges = np.flatnonzero((above[1:] if rising else ~above[1:]) & (~above[:-1] if rising else above[:-1]))
    edges = edges[time[edges + 1] > after]
    if edges.size == 0:
        raise measure.MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")
    k = edges[0]
    return time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k])


def step_errors(time, phase, output, vdd, cycles=STEP_CYCLES, full_step=None):
    """Settling error and signed step of each listed cycle: 200 ns after phi2 rises, against the end of phi2.

    With full_step, each step's size must lie within STEP_TOLERANCE of it.
    """
    results = []
    for cycle in cycles:
        edge = crossing(time, phase, vdd / 2, START + cycle * PERIOD, rising=True)
        end = crossing(time, phase, vdd / 2, edge, rising=False)
        error = measure.settle_error_pct(time, output, edge, end - 1e-9, edge - 5e-9)
        before, final = np.interp([edge - 5e-9, end - 1e-9], time, output)
        step = float(final - before)
        if full_step is not None and abs(abs(step) / full_step - 1) > STEP_TOLERANCE:
            raise measure.MeasureError(f"cycle {cycle}: step of {step * 1e3:.1f} mV is not a full-reference step "
                                       f"of {full_step * 1e3:.0f} mV")
        results.append((cycle, error, step))
    return results


def report(results):
    """Each step's error, the worst rising and falling, and the worst of all, as the bench's figures."""
    if not results:
        raise measure.MeasureError("no step to report")
    for cycle, error, step in results:
        print(f"settle_cycle{cycle}_pct = {error:.5f}")
        print(f"step_cycle{cycle}_mv = {step * 1e3:.2f}")
    rising = [error for _, error, step in results if step > 0]
    falling = [error for _, error, step in results if step < 0]
    if rising:
        print(f"settle_rise_pct = {max(rising):.5f}")
    if falling:
        print(f"settle_fall_pct = {max(falling):.5f}")
    worst = max(results, key=lambda result: result[1])
    print(f"settle_worst_cycle = {worst[0]}")
    print(f"settle_error_pct = {worst[1]:.5f}")


def arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", default=",".join(str(cycle) for cycle in STEP_CYCLES),
                        help="cycles whose phi2 makes a full-reference step, with commas between them")
    parser.add_argument("--step", type=float, help="full-reference step of the output in volts")
    options = parser.parse_args(argv)
    try:
        options.cycles = [int(cycle) for cycle in options.cycles.split(",")]
    except ValueError:
        parser.error(f"--cycles {options.cycles!r} is not a list of cycle numbers")
    if options.step is not None and options.step <= 0:
        parser.error("--step must be positive")
    return options


def main(argv=None):
    options = arguments(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = np.loadtxt(folder / "step.txt", ndmin=2)
    if data.shape[1] != 4 or data.shape[0] < 100:
        raise SystemExit(f"int_step: step.txt has shape {data.shape}, expected 4 columns")
    report(step_errors(data[:, 0], data[:, 1], data[:, 3], vdd, options.cycles, options.step))


if __name__ == "__main__":
    main()
