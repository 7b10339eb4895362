"""Gain, phase margins and saturation margin of a fully differential integrator AC bench."""
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import int_ac
import measure

LEVELS = ("0", "0.35", "-0.35")
NAMES = ("outp", "outn", "fbp", "fbn", "sump", "sumn", "ip", "in")
# the deck's probe modes: 1 drives the sides in antiphase, 2 in phase
MODES = {"d": 1, "c": 2}
# Devices whose gate or source sits on a subtraction node (the adaptive diodes, their tail devices
# and the clamp followers) carry current only while the pair is unbalanced or a clamp catches a
# shortfall, so they may fall under the 1 % filter at one operating point and not at another.
# The device that ties vbcm to the replica diode carries no DC current at all.
SUBTRACTION_NODES = ("excess1", "excess2")
GATE_ONLY_NET = "vbcm"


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
    """(least, most) count of the device under test's OTA devices that carry current, from its schematic, and the
    same in fingers, as a drawn block's extracted netlist lists them."""
    circuits = ROOT / "circuits"
    integrator = int_ac.instance_cell(deck_text, "xdut", "run.sp")
    ota = int_ac.instance_cell((circuits / f"{integrator}.spice").read_text(), "xota", f"circuits/{integrator}.spice")
    devices = conditional = finger_total = finger_conditional = 0
    for line in re.sub(r"\n\+", " ", (circuits / f"{ota}.spice").read_text()).splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x") and re.search(r"sky130_fd_pr__[np]fet", line):
            found = re.search(r"\bnf=(\d+)\b", line)
            fingers = int(found.group(1)) if found else 1
            maybe = tokens[2] in SUBTRACTION_NODES or tokens[3] in SUBTRACTION_NODES or tokens[1] == GATE_ONLY_NET
            devices += 1
            conditional += maybe
            finger_total += fingers
            finger_conditional += fingers * maybe
    if devices == 0:
        raise SystemExit(f"fd_int_ac: no transistor in circuits/{ota}.spice")
    return (devices - conditional, devices), (finger_total - finger_conditional, finger_total)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    log = (folder / "run.log").read_text()

    # saturation margin over every operating point
    (least, most), (least_fingers, most_fingers) = ota_counts((folder / "run.sp").read_text())
    print(f"OTA of {most} devices, {most - least} of them conducting only under imbalance or not at all")
    allowed = list(range(least, most + 1)) + list(range(least_fingers, most_fingers + 1))
    parts = measure.sections(log)
    if len(parts) != 2 * len(LEVELS):
        raise SystemExit(f"fd_int_ac: found {len(parts)} operating points in run.log, expected {2 * len(LEVELS)}")
    margins = []
    for name, text in parts.items():
        devices = measure.read_devices(text)
        prefix = "m.xdut.xota." if any(d["name"].startswith("m.xdut.xota.") for d in devices) else "m.xdut."
        margin, chosen = measure.saturation_margin(devices, prefix, expected=allowed)
        worst = min(chosen, key=lambda device: abs(device["vds"]) - abs(device["vdsat"]))
        print(f"{name}: {len(chosen)} devices conducting, least margin {1000 * margin:.1f} mV at {worst['name']}")
        margins.append(margin)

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
