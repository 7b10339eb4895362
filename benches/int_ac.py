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


def ota_counts(deck_text):
    """(devices, fingers) of the device under test's OTA, from the schematic netlists in circuits/."""
    circuits = ROOT / "circuits"
    integrator = instance_cell(deck_text, "xdut", "run.sp")
    ota = instance_cell((circuits / f"{integrator}.spice").read_text(), "xota", f"circuits/{integrator}.spice")
    devices = fingers = 0
    for line in re.sub(r"\n\+", " ", (circuits / f"{ota}.spice").read_text()).splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x") and re.search(r"sky130_fd_pr__[np]fet", line):
            found = re.search(r"\bnf=(\d+)\b", line)
            devices += 1
            fingers += int(found.group(1)) if found else 1
    if devices == 0:
        raise SystemExit(f"int_ac: no transistor in circuits/{ota}.spice")
    return devices, fingers


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    log = (folder / "run.log").read_text()

    # saturation margin over every operating point: the schematic lists each OTA device once, the extracted
    # layout each finger
    counts = ota_counts((folder / "run.sp").read_text())
    print(f"OTA of {counts[0]} devices in {counts[1]} fingers")
    parts = measure.sections(log)
    if len(parts) != 2 * len(LEVELS):
        raise SystemExit(f"int_ac: found {len(parts)} operating points in run.log, expected {2 * len(LEVELS)}")
    margins = [measure.saturation_margin(measure.read_devices(text), "m.xdut.", expected=counts)[0]
               for text in parts.values()]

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
