"""Gain, phase margins and saturation margin of an integrator AC bench."""
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure

LEVELS = ("0", "0.35", "-0.35")
NAMES = ("out", "fb", "sum", "vcm", "i")
# Devices whose gate or source sits on a subtraction node (the adaptive diodes, their tail devices
# and the clamp followers) carry current only while the pair is unbalanced or a clamp catches a
# shortfall, so they may fall under the 1 % filter at one operating point and not at another.
# The device that ties a fully differential OTA's vbcm to its replica diode carries no DC current at all.
SUBTRACTION_NODES = ("excess1", "excess2")
GATE_ONLY_NET = "vbcm"


def loop(folder, phase, level):
    """(OTA gain in dB, phase margin in degrees, unity-gain Hz) of one phase and output level."""
    freq, voltage = measure.read_wrdata(folder / f"ac_p{phase}_{level}_v.txt", NAMES, complex_data=True)
    _, current = measure.read_wrdata(folder / f"ac_p{phase}_{level}_i.txt", NAMES, complex_data=True)
    gain = measure.dc_gain_db(freq, voltage["out"], voltage["vcm"] - voltage["sum"])
    margin, unity = measure.phase_margin(freq, measure.tian_loop_gain(voltage, current))
    return gain, margin, unity


def instance_cell(text, instance, where):
    """Subcircuit name of an instance line (with its + continuations) in a netlist."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == instance:
            return tokens[-1]
    raise SystemExit(f"int_ac: no instance {instance} in {where}")


def ota_counts(deck_text, bench="int_ac"):
    """(least, most) count of the device under test's OTA devices that carry current, from its schematic, and the
    same in fingers, as a drawn block's extracted netlist lists them."""
    circuits = ROOT / "circuits"
    integrator = instance_cell(deck_text, "xdut", "run.sp")
    ota = instance_cell((circuits / f"{integrator}.spice").read_text(), "xota", f"circuits/{integrator}.spice")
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
        raise SystemExit(f"{bench}: no transistor in circuits/{ota}.spice")
    return (devices - conditional, devices), (finger_total - finger_conditional, finger_total)


def saturation_margins(folder, levels, bench="int_ac"):
    """Least |VDS| - |VDSAT| of the OTA's conducting devices at each operating point of run.log."""
    (least, most), (least_fingers, most_fingers) = ota_counts((folder / "run.sp").read_text(), bench)
    print(f"OTA of {most} devices, {most - least} of them conducting only under imbalance or not at all")
    allowed = list(range(least, most + 1)) + list(range(least_fingers, most_fingers + 1))
    parts = measure.sections((folder / "run.log").read_text())
    if len(parts) != 2 * len(levels):
        raise SystemExit(f"{bench}: found {len(parts)} operating points in run.log, expected {2 * len(levels)}")
    margins = []
    for name, text in parts.items():
        devices = measure.read_devices(text)
        # the schematic keeps the OTA under xota, an extracted layout lists each finger flat
        prefix = "m.xdut.xota." if any(d["name"].startswith("m.xdut.xota.") for d in devices) else "m.xdut."
        margin, chosen = measure.saturation_margin(devices, prefix, expected=allowed)
        worst = min(chosen, key=lambda device: abs(device["vds"]) - abs(device["vdsat"]))
        print(f"{name}: {len(chosen)} devices conducting, least margin {1000 * margin:.1f} mV at {worst['name']}")
        margins.append(margin)
    return margins


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    margins = saturation_margins(folder, LEVELS)

    # gain and phase margin at each output level
    gains, margins_phi2, margins_phi1 = [], [], []
    for level in LEVELS:
        for phase, kept in ((2, margins_phi2), (1, margins_phi1)):
            gain, margin, unity = loop(folder, phase, level)
            print(f"phi{phase} at vcm{'+' if not level.startswith('-') else ''}{level} V: gain {gain:.2f} dB, "
                  f"phase margin {margin:.1f} deg at {unity / 1e6:.2f} MHz")
            gains.append(gain)
            kept.append(margin)
    print(f"gain_db = {min(gains):.3f}")
    print(f"gain_spread_db = {max(gains) - min(gains):.3f}")
    print(f"pm_deg = {min(margins_phi2):.2f}")
    print(f"pm_hold_deg = {min(margins_phi1):.2f}")
    print(f"sat_margin_mv = {1000 * min(margins):.1f}")


if __name__ == "__main__":
    main()
