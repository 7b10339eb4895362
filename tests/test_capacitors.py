"""Sampling capacitors against the kit's low-capacitance corner."""
import os
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"
MIM = re.compile(r"^x\S+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)\s*$", re.I)


def kit_density(corner):
    """Capacitance per um^2 and edge growth in um of cap_mim_m3_1 at a kit corner (corner_factor = 1)."""
    text = (KIT / f"parameters_cap_{corner}.spice").read_text()

    def value(name):
        found = re.search(rf"\.param\s+{name}\s*=\s*\{{([^}}]*)\}}", text)
        if not found:
            raise ValueError(f"{name} not found in the kit's {corner} capacitor parameters")
        return eval(found[1].replace("corner_factor", "1"), {"__builtins__": {}})

    return value("sw_cap_mim_ca"), value("sw_cap_mim_dw") * 1e6


def mim_units(text):
    """(top net, bottom net, w, l) of every cap_mim_m3_1 line of a netlist."""
    units = []
    for line in text.splitlines():
        if "cap_mim_m3_1" in line and not line.startswith("*"):
            found = MIM.match(line.strip())
            if not found:
                raise ValueError(f"unparsed capacitor line: {line}")
            units.append((found[1], found[2], float(found[3]), float(found[4])))
    if not units:
        raise ValueError("no cap_mim_m3_1 in the netlist")
    return units


def capacitance(units, net, corner="low"):
    area, grow = kit_density(corner)
    return sum(area * (w + grow) * (l + grow) for top, bottom, w, l in units if net in (top, bottom))


def test_kit_density_known_answer():
    print("reading the kit's MIM density at the three corners")
    low, nominal, high = kit_density("low")[0], kit_density("nom")[0], kit_density("high")[0]
    assert nominal == pytest.approx(2.0e-15)
    assert low < nominal < high


def test_sampling_capacitors_at_low_corner():
    first = mim_units((ROOT / "circuits/flands_int1.spice").read_text())
    second = mim_units((ROOT / "circuits/flands_int2.spice").read_text())
    cs1 = capacitance(first, "bota") + capacitance(first, "botb")
    cs2 = capacitance(second, "top")
    print(f"Cs1 = {cs1 * 1e12:.3f} pF, Cs2 = {cs2 * 1e12:.3f} pF at the low-capacitance corner")
    assert cs1 >= 1e-12
    assert cs2 >= 1e-12


def test_capacitor_ratios():
    first = mim_units((ROOT / "circuits/flands_int1.spice").read_text())
    second = mim_units((ROOT / "circuits/flands_int2.spice").read_text())
    cs1 = capacitance(first, "bota") + capacitance(first, "botb")
    assert capacitance(first, "fb") / cs1 == pytest.approx(4)
    assert capacitance(first, "bota") / capacitance(first, "botb") == pytest.approx(5 / 3)
    assert capacitance(second, "fb") / capacitance(second, "top") == pytest.approx(4)
    assert capacitance(second, "bota") == pytest.approx(capacitance(second, "botb"))


def test_half_capacitor_is_caught():
    text = "xc1 top bot sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2\n"
    full = capacitance(mim_units(text), "top")
    half = capacitance(mim_units(text.replace("w=12.2", "w=6.1")), "top")
    assert half < 0.6 * full


def test_garbled_capacitor_line_fails():
    with pytest.raises(ValueError):
        mim_units("xc1 top bot sky130_fd_pr__cap_mim_m3_1 w=twelve l=12.2\n")
    with pytest.raises(ValueError):
        mim_units("* no capacitors here\n")


def test_resonator_coefficient():
    print("resonator: Cr / Ci1 against g = 8.1e-4, zeros near 0.58 of the band edge")
    first = mim_units((ROOT / "circuits/flands_int1.spice").read_text())
    for corner in ("low", "nom", "high"):
        ratio = capacitance(first, "rbot", corner) / capacitance(first, "fb", corner)
        assert 0.7 * 8.1e-4 < ratio < 1.3 * 8.1e-4, f"Cr / Ci1 = {ratio:.3g} at {corner}"


def test_first_unit_is_larger():
    first = mim_units((ROOT / "circuits/flands_int1.spice").read_text())
    second = mim_units((ROOT / "circuits/flands_int2.spice").read_text())
    unit1 = capacitance(first, "fb", "nom") / 32
    unit2 = capacitance(second, "fb", "nom") / 16
    assert unit1 / unit2 == pytest.approx(1.25, rel=0.01)
