"""Gain, phase margins and saturation margin of a fully differential integrator AC bench."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import int_ac
import measure

LEVELS = ("0", "0.35", "-0.35")
NAMES = ("outp", "outn", "fbp", "fbn", "sump", "sumn", "ip", "in")
# the deck's probe modes: 1 drives the sides in antiphase, 2 in phase
MODES = {"d": 1, "c": 2}


def half(run, mode):
    """Half-difference (mode d) or half-sum (mode c) of each side's output, feedback node and probe current."""
    sign = -1 if mode == "d" else 1
    return {"out": (run["outp"] + sign * run["outn"]) / 2,
            "fb": (run["fbp"] + sign * run["fbn"]) / 2,
            "i": (run["ip"] + sign * run["in"]) / 2}


def loop(folder, phase, level, mode):
    """(loop gain in dB at the lowest frequency, phase margin in degrees, unity-gain Hz) of one loop."""
    stem = f"ac_p{phase}_{level}_m{MODES[mode]}"
    freq, voltage = measure.read_wrdata(folder / f"{stem}_v.txt", NAMES, complex_data=True)
    _, current = measure.read_wrdata(folder / f"{stem}_i.txt", NAMES, complex_data=True)
    loop_gain = measure.tian_loop_gain(half(voltage, mode), half(current, mode))
    margin, unity = measure.phase_margin(freq, loop_gain)
    return freq, voltage, margin, unity


def ota_gain_db(freq, voltage):
    """Differential OTA gain: output difference over the summing nodes' difference, at the lowest frequency."""
    return measure.dc_gain_db(freq, voltage["outp"] - voltage["outn"], voltage["sumn"] - voltage["sump"])


def ota_counts(deck_text):
    """(least, most) count of the device under test's OTA devices that carry current, and the same in fingers."""
    return int_ac.ota_counts(deck_text, "fd_int_ac")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    margins = int_ac.saturation_margins(folder, LEVELS, "fd_int_ac")

    # differential and common-mode loops at each output level
    gains, margins_phi2, margins_phi1, margins_cm = [], [], [], []
    for level in LEVELS:
        for phase, kept in ((2, margins_phi2), (1, margins_phi1)):
            freq, voltage, margin, unity = loop(folder, phase, level, "d")
            gain = ota_gain_db(freq, voltage)
            _, _, cm_margin, cm_unity = loop(folder, phase, level, "c")
            where = f"vcm{'+' if not level.startswith('-') else ''}{level} V"
            print(f"phi{phase} at {where}: gain {gain:.2f} dB, differential margin {margin:.1f} deg at "
                  f"{unity / 1e6:.2f} MHz, common-mode margin {cm_margin:.1f} deg at {cm_unity / 1e6:.2f} MHz")
            gains.append(gain)
            kept.append(margin)
            margins_cm.append(cm_margin)
    print(f"gain_db = {min(gains):.3f}")
    print(f"gain_spread_db = {max(gains) - min(gains):.3f}")
    print(f"pm_deg = {min(margins_phi2):.2f}")
    print(f"pm_hold_deg = {min(margins_phi1):.2f}")
    print(f"cm_pm_deg = {min(margins_cm):.2f}")
    print(f"sat_margin_mv = {1000 * min(margins):.1f}")


if __name__ == "__main__":
    main()
