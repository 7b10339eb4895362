"""FLANDS decimator frequency response."""
import argparse
import math
import pathlib
import sys

import numpy as np
import scipy.optimize
import scipy.signal

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import decimator  # noqa: E402

CLOCK = 1.024e6
BAND_EDGE = 4e3
DROOP_FREQUENCIES = (1e3, 4e3)
PLOT_TOP = 8e3
HALF_POWER_DB = 10 * math.log10(0.5)
# a response under this is a null of the filter, not a droop
NULL_DB = -200.0


class FilterError(ValueError):
    pass


def response_db(ratio, frequencies, clock=CLOCK):
    """Magnitude in dB of the sinc3 kernel at a decimation ratio, 0 dB at DC."""
    if ratio not in decimator.RATIOS.values():
        raise FilterError(f"decimation ratio {ratio} is not one of {sorted(decimator.RATIOS.values())}")
    frequencies = np.atleast_1d(np.asarray(frequencies, float))
    if frequencies.ndim != 1 or not np.all(np.isfinite(frequencies)) or np.any(frequencies < 0):
        raise FilterError("frequencies must be finite and not negative")
    if np.any(frequencies > clock / 2):
        raise FilterError(f"frequencies above the clock's Nyquist frequency {clock / 2:g} Hz")
    taps = decimator.kernel(ratio).astype(float) / ratio ** 3
    _, gain = scipy.signal.freqz(taps, worN=frequencies, fs=clock)
    magnitude = np.abs(gain)
    with np.errstate(divide="ignore"):
        return np.where(magnitude > 0, 20 * np.log10(np.maximum(magnitude, 1e-300)), -np.inf)


def bandwidth(ratio, clock=CLOCK):
    """Frequency at which the response falls to half power, inside the first null at the word rate."""
    word_rate = clock / ratio
    return scipy.optimize.brentq(lambda f: response_db(ratio, f, clock)[0] - HALF_POWER_DB,
                                 1.0, 0.999 * word_rate, xtol=1e-6)


def describe(ratio, clock=CLOCK):
    """Half-power bandwidth and the droops of one ratio."""
    droops = response_db(ratio, DROOP_FREQUENCIES, clock)
    return {"ratio": ratio, "bandwidth": bandwidth(ratio, clock), "droops": dict(zip(DROOP_FREQUENCIES, droops))}


def droop_text(value):
    return "a null" if value < NULL_DB else f"{value:.2f} dB"


def plot(path, clock=CLOCK):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequencies = np.linspace(0.0, PLOT_TOP, 1601)
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for ratio in sorted(decimator.RATIOS.values()):
        magnitude = response_db(ratio, frequencies, clock)
        axis.plot(frequencies / 1e3, np.maximum(magnitude, -150), linewidth=0.9, label=f"R = {ratio}")
    axis.axvline(BAND_EDGE / 1e3, color="gray", linestyle="--", linewidth=0.8)
    axis.axhline(HALF_POWER_DB, color="gray", linestyle=":", linewidth=0.8)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("magnitude (dB)")
    axis.set_title("Decimator: sinc3 kernel at a 1.024 MHz clock")
    axis.set_xlim(0, PLOT_TOP / 1e3)
    axis.set_ylim(-100, 5)
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def report(clock=CLOCK, log=print):
    rows = [describe(ratio, clock) for ratio in sorted(decimator.RATIOS.values())]
    for row in rows:
        log(f"  R = {row['ratio']}: half-power (-3 dB) bandwidth {row['bandwidth']:.0f} Hz; droop at 1 kHz "
            f"{droop_text(row['droops'][1e3])}, at 4 kHz {droop_text(row['droops'][4e3])}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", type=pathlib.Path, nargs="?")
    arguments = parser.parse_args(argv)
    print("filter_response: the sinc3 kernel at each decimation ratio, 1.024 MHz clock", flush=True)
    report()
    if arguments.plot:
        plot(arguments.plot)
        print(f"filter_response: plot written to {arguments.plot}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
