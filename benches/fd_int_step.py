"""Settling error of a fully differential integrator step bench."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import int_step


def differential(data):
    """(time, phase, outp - outn) from the step file's three vectors, each written after its own time column."""
    if data.ndim != 2 or data.shape[1] != 6 or data.shape[0] < 100:
        raise SystemExit(f"fd_int_step: step.txt has shape {data.shape}, expected 6 columns")
    if not (np.array_equal(data[:, 0], data[:, 2]) and np.array_equal(data[:, 0], data[:, 4])):
        raise SystemExit("fd_int_step: the time columns of step.txt differ")
    return data[:, 0], data[:, 1], data[:, 3] - data[:, 5]


def main(argv=None):
    options = int_step.arguments(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, phase, output = differential(np.loadtxt(folder / "step.txt", ndmin=2))
    int_step.report(int_step.step_errors(time, phase, output, vdd, options.cycles, options.step))


if __name__ == "__main__":
    main()
