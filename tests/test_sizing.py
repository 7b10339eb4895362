"""Tests of the OTA sizing arithmetic and of the netlists against the sizes"""

import json
import math
import os
import sys
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import sizing  # noqa: E402
import tables  # noqa: E402

SIZES = os.path.join(ROOT, "build", "sizing", "sizes.json")
CASES = os.path.join(ROOT, "tests", "cases")


def read_sizes():
    if not os.path.isfile(SIZES):
        pytest.fail(f"{SIZES} missing: run make sizing first")
    with open(SIZES) as handle:
        return json.load(handle)


@pytest.mark.parametrize("name, count", [("flands_ota1", 24), ("flands_ota2", 10)])
def test_netlist_carries_the_script_sizes(name, count):
    print(f"{name}: netlist against sizes.json, {count} devices")
    expected = read_sizes()[name]
    names = sizing.ota_names(sizing.OTAS[name])
    assert len(names) == len(set(names)) == count
    assert sorted(expected) == sorted(names)
    netlist = sizing.read_subcircuit(os.path.join(ROOT, "circuits", f"{name}.spice"), name)
    assert netlist["ports"] == list(sizing.PORTS)
    assert sorted(netlist["devices"]) == sorted(names)
    for device_name in names:
        device = netlist["devices"][device_name]
        size = expected[device_name]
        print(f"  {device_name}: {size}")
        assert device["device"] == size["device"]
        assert device["nodes"] == sizing.NETS[device_name]
        assert device["w"] == pytest.approx(size["w"], abs=1e-9)
        assert device["l"] == pytest.approx(size["l"], abs=1e-9)
        assert int(device["nf"]) == size["nf"]
        area = tables.junction(size["w"], size["nf"])
        for key in ("ad", "as", "pd", "ps"):
            assert device[key] == pytest.approx(area[key], abs=1e-4)
    assert netlist["capacitors"] == {}, "a drawn OTA's netlist carries no estimated wire loads"


@pytest.mark.parametrize("name", sorted(sizing.OTAS))
def test_mirror_and_tail_ratios_are_set_by_fingers(name):
    print(f"{name}: B and the tail ratio from fingers of one width")
    spec = sizing.OTAS[name]
    devices = sizing.read_subcircuit(os.path.join(ROOT, "circuits", f"{name}.spice"), name)["devices"]

    def finger(device_name):
        return devices[device_name]["w"] / devices[device_name]["nf"]

    assert devices["M5"]["nf"] == spec["mirror_ratio"] * devices["M3"]["nf"]
    assert devices["M6"]["nf"] == spec["mirror_ratio"] * devices["M4"]["nf"]
    assert finger("M5") == pytest.approx(finger("M3"))
    assert devices["M10"]["nf"] == spec["tail_ratio"] * devices["M9"]["nf"]
    assert finger("M10") == pytest.approx(finger("M9"))
    pairs = (("M1", "M2"), ("M3", "M4"), ("M5", "M6"), ("M7", "M8"))
    adaptive = spec["adaptive"]
    if not adaptive:
        assert not set(devices) & set(sizing.ADAPTIVE_NAMES)
    else:
        print("  adaptive tail: copies one finger of M3, dead zone 3 on 2, adaptive 11 on 1")
        pairs += sizing.ADAPTIVE_PAIRS
        assert devices["M3"]["nf"] == adaptive["copy_fingers"] == 14
        for name in ("M11", "M33", "M19", "M24"):
            assert devices[name]["nf"] == 1 and devices[name]["device"] == devices["M3"]["device"]
            assert finger(name) == pytest.approx(finger("M3"))
            assert devices[name]["l"] == devices["M3"]["l"]
        for diode, sink in (("M13", "M20"), ("M34", "M25")):
            assert (devices[diode]["nf"], devices[sink]["nf"]) == (2, 3)
            assert finger(sink) == pytest.approx(finger(diode)) == pytest.approx(0.5)
            assert devices[sink]["l"] == devices[diode]["l"] == 1.0
            assert devices[sink]["nf"] / devices[diode]["nf"] == pytest.approx(sizing.FD_DEAD_ZONE)
        for diode, tail in (("M21", "M22"), ("M26", "M27")):
            assert (devices[diode]["nf"], devices[tail]["nf"]) == (1, 11)
            assert finger(tail) == pytest.approx(finger(diode))
            assert devices[tail]["l"] == devices[diode]["l"] == 0.5
            # one finger at M9's W/L, within the 0.05 um grid
            assert finger(diode) / devices[diode]["l"] == pytest.approx(
                devices["M9"]["w"] / devices["M9"]["l"], abs=sizing.WIDTH_GRID / 0.5)
            share = devices[tail]["nf"] / (devices[diode]["nf"] * devices["M3"]["nf"])
            assert share == pytest.approx(sizing.fd_adaptive_factor(adaptive)) == pytest.approx(11 / 14)
        for name in ("M23", "M28"):
            assert devices[name]["device"] == "nfet_01v8_lvt"
            assert (devices[name]["w"], devices[name]["l"], devices[name]["nf"]) == (10.0, 1.0, 2)
    for left, right in pairs:
        assert devices[left]["w"] == devices[right]["w"] and devices[left]["l"] == devices[right]["l"]
        assert devices[left]["nf"] == devices[right]["nf"]


@pytest.mark.parametrize("case", ["sizing_ota_multiplier.spice", "sizing_ota_eleven.spice",
                                  "sizing_ota_garbled.spice", "absent.spice"])
def test_read_subcircuit_rejects_a_faulty_netlist(case):
    print(f"netlist case {case} must fail")
    with pytest.raises(sizing.SizingError):
        sizing.read_subcircuit(os.path.join(CASES, case), "flands_ota_case")


def test_read_subcircuit_rejects_a_missing_subcircuit():
    print("a netlist without the named subcircuit must fail")
    with pytest.raises(sizing.SizingError):
        sizing.read_subcircuit(os.path.join(ROOT, "circuits", "flands_ota1.spice"), "flands_ota9")


def test_read_subcircuit_holds_each_ota_to_its_own_devices():
    print("ota1 read as a plain OTA, ota2 read as an adaptive one, and ota1 short of M28 must fail")
    adaptive = sizing.ota_names(sizing.OTAS["flands_ota1"])
    with pytest.raises(sizing.SizingError, match="unexpected instance"):
        sizing.read_subcircuit(os.path.join(ROOT, "circuits", "flands_ota1.spice"), "flands_ota1",
                               sizing.NAMES)
    with pytest.raises(sizing.SizingError, match="10 MOSFETs, expected exactly 24"):
        sizing.read_subcircuit(os.path.join(ROOT, "circuits", "flands_ota2.spice"), "flands_ota2",
                               adaptive)
    with pytest.raises(sizing.SizingError, match="23 MOSFETs, expected exactly 24"):
        sizing.read_subcircuit(os.path.join(CASES, "sizing_ota_adaptive_short.spice"),
                               "flands_ota_case", adaptive)


def test_spice_numbers():
    print("SPICE suffixes")
    assert sizing.spice_number("3f") == pytest.approx(3e-15)
    assert sizing.spice_number("1meg") == pytest.approx(1e6)
    assert sizing.spice_number("2.5u") == pytest.approx(2.5e-6)
    assert sizing.spice_number("59.4") == pytest.approx(59.4)
    with pytest.raises(ValueError):
        sizing.spice_number("0.7.5")


def test_widths_round_to_the_grid_and_fingers_to_five_um():
    print("rounding of widths and finger counts")
    assert sizing.round_width(4.93) == pytest.approx(4.95)
    assert sizing.round_width(0.01) == pytest.approx(sizing.WIDTH_GRID)
    assert sizing.fingers_for(59.0) == 12
    assert sizing.fingers_for(1.4) == 1
    size = sizing.device("pfet_01v8", 5.04, 1.0, 14)
    assert size["w"] == pytest.approx(70.7) and size["finger"] == pytest.approx(5.05)


def test_crossing_margin_of_a_known_loop():
    print("phase margin of wu/s/(1 + s/p2) at crossings set for 45 and 60 degrees")
    frequency = np.logspace(3, 11, 8001)
    s = 2j * math.pi * frequency
    for ratio, expected in ((1.0, 45.0), (1 / math.sqrt(3), 60.0)):
        crossing = 2 * math.pi * 10e6
        pole = crossing / ratio
        unity = crossing * math.sqrt(1 + ratio ** 2)
        loop = unity / s / (1 + s / pole)
        assert sizing.crossing_margin(frequency, loop) == pytest.approx(expected, abs=0.1)
    with pytest.raises(sizing.SizingError):
        sizing.crossing_margin(frequency, 1e-3 * np.ones_like(frequency))


def test_phase_margin_with_far_mirror_poles_is_ninety_degrees():
    print("one-pole OTA: far mirror poles leave 90 degrees, a pole at fu takes about 45")
    far = {"M4/M6": 1e12, "M3/M5": 1e12, "M7/M8": 1e12}
    assert sizing.phase_margin(1e4, 1.0, 1e-4, 1e-12, far) == pytest.approx(90.0, abs=0.5)
    unity = 1e-4 / (2 * math.pi * 1e-12)
    near = {"M4/M6": unity, "M3/M5": unity, "M7/M8": 1e12}
    assert sizing.phase_margin(1e4, 1.0, 1e-4, 1e-12, near) < 60.0


def test_offset_sigma_known_answer():
    print("offset sigma of unit-area devices")
    sizes = {name: {"device": kind, "w": 1.0, "l": 1.0}
             for name, kind in (("M1", "nfet_01v8_lvt"), ("M2", "nfet_01v8_lvt"),
                                ("M3", "pfet_01v8"), ("M4", "pfet_01v8"), ("M5", "pfet_01v8"),
                                ("M6", "pfet_01v8"), ("M7", "nfet_01v8"), ("M8", "nfet_01v8"))}
    result = {"gmid": {"M1": 20.0, "M3": 10.0, "M7": 5.0}}
    expected = math.sqrt(2 * 5.456e-3 ** 2 + 0.25 * 4 * 5.856e-3 ** 2 + 0.0625 * 2 * 3.356e-3 ** 2)
    assert sizing.offset_sigma(sizes, result) == pytest.approx(expected, rel=1e-9)
    sizes["M1"]["w"] = sizes["M2"]["w"] = 4.0
    smaller = math.sqrt(2 * 5.456e-3 ** 2 / 4 + 0.25 * 4 * 5.856e-3 ** 2 + 0.0625 * 2 * 3.356e-3 ** 2)
    assert sizing.offset_sigma(sizes, result) == pytest.approx(smaller, rel=1e-9)


def test_sampled_thermal_noise_known_answer():
    print("2kT gamma (1+rho) B beta/CL over OSR at 85 C")
    result = {"corner": "ss_hot", "loops": {"integrating": {"feedback": 0.77, "load": 2.9e-12}}}
    value = sizing.sampled_thermal({"mirror_ratio": 1}, result, 1.0)
    assert value == pytest.approx(5.230e-6, rel=1e-3)
    doubled = sizing.sampled_thermal({"mirror_ratio": 2}, result, 1.0)
    assert doubled == pytest.approx(value * math.sqrt(2), rel=1e-9)


def test_sampled_noise_from_the_white_floor_known_answer():
    print("white^2 beta Gm / (4 CL) over OSR")
    result = {"transconductance": 300e-6,
              "loops": {"integrating": {"feedback": 0.77, "load": 2.9e-12}}}
    assert sizing.sampled_from_floor(20e-9, result) == pytest.approx(7.889e-6, rel=1e-3)


def test_mirror_share_known_answer():
    print("rho of B = 1 and B = 2")
    result = {"gm1": 400e-6, "gm3": 200e-6, "gm7": 100e-6}
    assert sizing.mirror_share({"mirror_ratio": 1}, result) == pytest.approx(0.5 * 2 + 0.25)
    assert sizing.mirror_share({"mirror_ratio": 2}, result) == pytest.approx(0.5 * 1.5 + 0.0625)


def noise_density(frequency, flicker=1e-12, white=1e-16):
    return np.sqrt(flicker / frequency + white)


def test_flicker_split_known_answer():
    print("1/f plus white: in-band 1/f is sqrt(K ln 80), the floor sqrt(W)")
    frequency = np.logspace(1, 7, 241)
    split = sizing.flicker_split(frequency, noise_density(frequency))
    assert split["white"] == pytest.approx(1e-8, rel=5e-3)
    assert split["flicker"] == pytest.approx(math.sqrt(1e-12 * math.log(80)), rel=1e-2)
    assert split["total"] == pytest.approx(math.sqrt(1e-12 * math.log(80) + 1e-16 * 3950), rel=1e-2)
    doubled = sizing.flicker_split(frequency, noise_density(frequency, flicker=4e-12))
    assert doubled["flicker"] == pytest.approx(2 * split["flicker"], rel=1e-2)


def test_flicker_split_takes_the_lowest_floor_in_either_order():
    print("white floor is the least density in its window, whichever end it sits at")
    frequency = np.logspace(1, 7, 241)
    window = (frequency >= sizing.WHITE_BAND[0]) & (frequency <= sizing.WHITE_BAND[1])
    for slope in (1.0, -1.0):
        density = noise_density(frequency)
        density[window] *= 1 + 0.5 * (1 + slope * np.linspace(-1, 1, window.sum()))
        lowest = density[window].min()
        assert sizing.flicker_split(frequency, density)["white"] == pytest.approx(lowest, rel=1e-9)


@pytest.mark.parametrize("fault", ["falling", "nan", "short_band", "shape"])
def test_flicker_split_rejects_garbled_input(fault):
    print(f"noise input fault: {fault}")
    frequency = np.logspace(1, 7, 241)
    density = noise_density(frequency)
    if fault == "falling":
        frequency = frequency[::-1]
    elif fault == "nan":
        density[5] = np.nan
    elif fault == "short_band":
        frequency, density = frequency[:150], density[:150]
    elif fault == "shape":
        density = density[:-1]
    with pytest.raises(sizing.SizingError):
        sizing.flicker_split(frequency, density)


def margin_text(sizes, names, missing=None):
    lines = ["v(out) = 8.000000e-01"]
    for index, device_name in enumerate(names):
        if device_name == missing:
            continue
        sign = -1 if sizes[device_name]["device"].startswith("p") else 1
        lines.append(f"{sizing.probe(device_name, sizes, 'vds')} = {sign * (0.3 + 0.01 * index):e}")
        lines.append(f"{sizing.probe(device_name, sizes, 'vdsat')} = {sign * 0.1:e}")
    return "\n".join(lines) + "\n"


def test_read_margins_known_answer_and_missing_device():
    print("margins of ota1's 24 devices from printed operating points, then with M7 or M22 missing")
    sizes = read_sizes()["flands_ota1"]
    names = sizing.ota_names(sizing.OTAS["flands_ota1"])
    result = sizing.read_margins(margin_text(sizes, names), sizes, names)
    assert result["out"] == pytest.approx(0.8)
    assert sorted(result["margins"]) == sorted(names)
    for index, device_name in enumerate(names):
        assert result["margins"][device_name] == pytest.approx(0.2 + 0.01 * index, abs=1e-9)
    for missing in ("M7", "M22"):
        with pytest.raises(sizing.SizingError, match=missing):
            sizing.read_margins(margin_text(sizes, names, missing=missing), sizes, names)
    with pytest.raises(sizing.SizingError):
        sizing.read_margins("v(out) = garbled\n", sizes, names)


def fake_result(corner, gains, margin, ratios, tail, clamp, gmid_pair=20.0):
    levels = [{"gain_db": gain, "margins": {name: margin + 0.01 * index
                                            for index, name in enumerate(sizing.NAMES)}}
              for gain in gains]
    return {
        "corner": corner, "levels": levels, "tail": tail, "input_capacitance": 0.1e-12,
        "points": {"M3": {"vgs": 1.15}},
        "loops": {loop: {"pole_ratio": ratio, "phase_margin": 60.0 + ratio, "tau": 12e-9}
                  for loop, ratio in ratios.items()},
        "gmid": {"M1": gmid_pair, "M3": 10.0, "M7": 8.0},
        "clamp": clamp, "diode_vgs": 0.5,
    }


@pytest.mark.parametrize("order", [0, 1])
def test_summarize_picks_the_worst_in_either_order(order):
    print(f"worst figures over corners and levels, order {order}")
    sizes = {name: {"device": "nfet_01v8_lvt", "w": 10.0, "l": 1.0} for name in sizing.NAMES}
    first = {"gains": [45.0, 44.0, 46.0], "ratios": {"integrating": 4.0, "hold": 2.5}, "tail": 39e-6,
             "margin": 0.12, "clamp": 0.25, "gmid_pair": 20.0}
    second = {"gains": [47.0, 43.0, 45.5], "ratios": {"integrating": 3.5, "hold": 2.8}, "tail": 37e-6,
              "margin": 0.09, "clamp": 0.3, "gmid_pair": 15.0}
    corners = ["ss_cold", "ss_hot"] if order == 0 else ["ss_hot", "ss_cold"]
    results = {corners[0]: fake_result(corners[0], **first),
               corners[1]: fake_result(corners[1], **second)}
    summary = sizing.summarize(sizing.OTAS["flands_ota1"], sizes, results)
    assert summary["gain_db"] == pytest.approx(43.0)
    assert summary["pole_ratio"] == {"integrating": pytest.approx(3.5), "hold": pytest.approx(2.5)}
    assert summary["slew"] == pytest.approx(37e-6)
    # the clamp nearest the adaptive diode's 0.5 V, and B Itail / (1 - 11/14) at the ceiling
    assert summary["clamp_gap"] == pytest.approx(0.2)
    assert summary["slew_ceiling"] == pytest.approx(37e-6 * 14 / 3)
    plain = sizing.summarize(dict(sizing.OTAS["flands_ota1"], adaptive=None), sizes, results)
    assert "clamp_gap" not in plain and "slew_ceiling" not in plain
    cold_margin = (first if corners[0] == "ss_cold" else second)["margin"]
    assert summary["headroom"] == pytest.approx(cold_margin)
    weaker_pair = results[corners[1]]
    assert summary["offset"] == pytest.approx(sizing.offset_sigma(sizes, weaker_pair))
    assert summary["offset"] > sizing.offset_sigma(sizes, results[corners[0]])


def test_violations_name_each_broken_rule():
    print("design rules at their floors pass; each one broken is named")
    spec = sizing.OTAS["flands_ota1"]
    summary = {"headroom": sizing.HEADROOM_DESIGN, "vsg": sizing.VSG_LIMIT, "tau": sizing.TAU_MAX,
               "gain_db": spec["gain_floor_db"], "offset": spec["offset_max"],
               "slew": spec["slew_min"], "input_capacitance": spec["input_capacitance_max"],
               "pole_ratio": dict(spec["pole_floor"]), "phase_margin": dict(spec["phase_floor"]),
               "clamp_gap": sizing.FD_CLAMP_GAP}
    assert sizing.violations(spec, summary) == []
    broken = dict(summary, headroom=0.07, tau=18e-9, gain_db=42.9, clamp_gap=0.04,
                  pole_ratio={"integrating": 2.9, "hold": 0.0})
    assert sizing.violations(spec, broken) == ["headroom", "tau", "gain", "clamp", "poles_integrating"]
    print("  an OTA without the adaptive tail has no clamp rule")
    plain = dict(spec, adaptive=None)
    assert sizing.violations(plain, {key: value for key, value in broken.items() if key != "clamp_gap"}) == [
        "headroom", "tau", "gain", "poles_integrating"]
    with pytest.raises(KeyError):
        sizing.violations(spec, {key: value for key, value in summary.items() if key != "clamp_gap"})


class FakeLookup:
    """Fixed operating points: nMOS VGS 0.6 V, pMOS VSG 1.1 V, VDSAT 0.1 V."""

    def __init__(self):
        self.table = SimpleNamespace(vds=np.array([0.05]), vdd=1.6)

    @staticmethod
    def point(kind, by, value):
        pmos = kind.startswith("p")
        density = value if by == "density" else 1e-6
        return {"vgs": 1.1 if pmos else 0.6, "vdsat": 0.1, "gm": 2e-4 if pmos else 1e-4,
                "gds": 1e-6, "cgate": 100e-15, "capbd": 10e-15, "cgdo": 5e-15,
                "density": density, "id": density * tables.WIDTH}

    def diode(self, kind, length, density):
        return self.point(kind, "density", density)

    def at(self, kind, length, vds, by, value, vsb=0.0):
        return self.point(kind, by, value)


def unit_sizes(tail_ratio):
    sizes = {name: {"device": kind, "w": tables.WIDTH, "l": 1.0, "nf": 1}
             for name, kind in (("M1", "nfet_01v8_lvt"), ("M2", "nfet_01v8_lvt"),
                                ("M3", "pfet_01v8"), ("M4", "pfet_01v8"), ("M5", "pfet_01v8"),
                                ("M6", "pfet_01v8"), ("M7", "nfet_01v8"), ("M8", "nfet_01v8"),
                                ("M9", "nfet_01v8"), ("M10", "nfet_01v8"))}
    sizes["M10"]["w"] = tables.WIDTH * tail_ratio
    return sizes


@pytest.mark.parametrize("ratio", [1, 2])
def test_evaluate_corner_known_answers(ratio):
    print(f"operating point arithmetic with fixed device points, B = {ratio}")
    spec = dict(sizing.OTAS["flands_ota1"], mirror_ratio=ratio, adaptive=None)
    result = sizing.evaluate_corner(FakeLookup(), "ss_cold", unit_sizes(8), spec)

    # tail from the M10 look-up: density 1 uA times W/L of 40
    assert result["tail"] == pytest.approx(40e-6)
    assert result["drain"] == pytest.approx(0.5)
    assert result["source"] == pytest.approx(0.2)
    low = result["levels"][0]
    assert low["out"] == pytest.approx(0.45)
    assert low["margins"]["M1"] == pytest.approx(0.2)
    assert low["margins"]["M10"] == pytest.approx(0.1)
    assert low["margins"]["M6"] == pytest.approx(1.05)
    assert low["margins"]["M8"] == pytest.approx(0.35)
    assert low["margins"]["M5"] == pytest.approx(0.9)

    # Gm = B gm1 gm3 / (gm3 + gds1 + gds3), gain = Gm / (gds6 + gds8)
    share = 2e-4 / (2e-4 + 2e-6)
    assert result["transconductance"] == pytest.approx(ratio * 1e-4 * share)
    assert low["gain"] == pytest.approx(ratio * 1e-4 * share / 2e-6)

    # node d2: diode gate and junction, M6 gate, pair drain junction and overlap, wire
    assert result["capacitance"]["d2"] == pytest.approx(228e-15)
    assert result["poles"]["M4/M6"] == pytest.approx(2e-4 / (2 * math.pi * 228e-15))
    assert result["poles"]["M7/M8"] == pytest.approx(1e-4 / (2 * math.pi * 228e-15))

    # loop: beta Gm / (2 pi (MIM load + other + OTA output))
    loop = spec["loops"]["integrating"]
    load = loop["mim"] + loop["other"] + 30e-15
    unity = loop["feedback"] * ratio * 1e-4 * share / (2 * math.pi * load)
    assert result["loops"]["integrating"]["unity"] == pytest.approx(unity)
    assert result["loops"]["integrating"]["pole_ratio"] == pytest.approx(
        (1e-4 / (2 * math.pi * 228e-15)) / unity)


def unit_adaptive_sizes():
    sizes = unit_sizes(8)
    sizes["M3"]["nf"] = sizes["M4"]["nf"] = 14
    for names, kind, count in ((("M11", "M33", "M19", "M24"), "pfet_01v8", 1),
                               (("M13", "M34"), "nfet_01v8", 2), (("M20", "M25"), "nfet_01v8", 3),
                               (("M21", "M26"), "nfet_01v8", 1), (("M22", "M27"), "nfet_01v8", 11),
                               (("M23", "M28"), "nfet_01v8_lvt", 2)):
        for name in names:
            sizes[name] = {"device": kind, "w": tables.WIDTH, "l": 1.0, "nf": count}
    return sizes


class FakeLvtLookup(FakeLookup):
    """As FakeLookup, with the lvt devices at VGS 0.35 V."""

    @staticmethod
    def point(kind, by, value):
        point = FakeLookup.point(kind, by, value)
        if kind.endswith("_lvt"):
            point["vgs"] = 0.35
        return point


def test_evaluate_corner_adaptive_known_answers():
    print("adaptive tail with fixed device points: copies of 1/14, clamp, margins, copies' gate load")
    spec = sizing.OTAS["flands_ota1"]
    result = sizing.evaluate_corner(FakeLvtLookup(), "ss_cold", unit_adaptive_sizes(), spec)
    copy = 20e-6 / 14
    assert result["copy"] == pytest.approx(copy)
    # two copies into the nMOS diodes, two into sinks of 1.5 copies each fed by the followers
    assert result["adaptive_supply"] == pytest.approx(5 * copy)
    # follower gate at M9's VGS 0.6 V less its own 0.35 V; the tail node at vcm less the pair's 0.35 V
    assert result["clamp"] == pytest.approx(0.25)
    assert result["diode_vgs"] == pytest.approx(0.6)
    assert result["source"] == pytest.approx(0.45)
    margins = result["levels"][0]["margins"]
    assert sorted(margins) == sorted(sizing.ota_names(spec))
    expected = {"M11": 1.6 - 0.6 - 0.1, "M13": 0.5, "M19": 1.6 - 0.25 - 0.1, "M20": 0.25 - 0.1,
                "M21": 0.5, "M22": 0.45 - 0.1, "M23": 1.6 - 0.25 - 0.1}
    for left, right in sizing.ADAPTIVE_PAIRS:
        assert margins[left] == pytest.approx(expected[left]) and margins[right] == margins[left]
    # the rules' poles leave the copies off d1 and d2; with them each node gains two 100 fF gates
    assert result["capacitance"]["d2"] == pytest.approx(228e-15)
    loaded = sizing.evaluate_corner(FakeLvtLookup(), "ss_cold", unit_adaptive_sizes(), spec,
                                    copy_gates=True)
    assert loaded["capacitance"]["d2"] == pytest.approx(428e-15)
    assert loaded["capacitance"]["d1"] == pytest.approx(428e-15)
    assert loaded["poles"]["M4/M6"] == pytest.approx(result["poles"]["M4/M6"] * 228 / 428)
    print("  plain sizes under the adaptive spec must fail")
    with pytest.raises(KeyError):
        sizing.evaluate_corner(FakeLvtLookup(), "ss_cold", unit_sizes(8), spec)


def test_adaptive_factor_of_the_first_ota():
    print("A of ota1: 11 tail fingers on 1 diode finger of a copy of 1/14, and its ceiling")
    adaptive = sizing.OTAS["flands_ota1"]["adaptive"]
    assert sizing.fd_adaptive_factor(adaptive) == pytest.approx(11 / 14)
    assert 1 / (1 - sizing.fd_adaptive_factor(adaptive)) == pytest.approx(14 / 3)
    assert sizing.fd_adaptive_factor(dict(adaptive, adaptive_fingers=(2, 11))) == pytest.approx(11 / 28)
    assert sizing.fd_adaptive_factor(dict(adaptive, copy_fingers=7)) == pytest.approx(11 / 7)
    assert sizing.ota_names(sizing.OTAS["flands_ota2"]) == sizing.NAMES
    assert len(sizing.ota_names(sizing.OTAS["flands_ota1"])) == 24


def test_adaptive_sizes_known_answers():
    print("adaptive devices from M3's finger, M9's W/L and the stated copy diodes and followers")
    adaptive = sizing.OTAS["flands_ota1"]["adaptive"]
    sizes = {"M3": sizing.device("pfet_01v8", 5.05, 1.0, 14), "M9": sizing.device("nfet_01v8", 4.55, 2.0, 1)}
    result = sizing.adaptive_sizes(adaptive, sizes)
    assert sorted(result) == sorted(sizing.ADAPTIVE_NAMES)
    expected = {"M11": ("pfet_01v8", 5.05, 1.0, 1), "M19": ("pfet_01v8", 5.05, 1.0, 1),
                "M13": ("nfet_01v8", 1.0, 1.0, 2), "M20": ("nfet_01v8", 1.5, 1.0, 3),
                "M21": ("nfet_01v8", 1.15, 0.5, 1), "M22": ("nfet_01v8", 12.65, 0.5, 11),
                "M23": ("nfet_01v8_lvt", 10.0, 1.0, 2)}
    for left, right in sizing.ADAPTIVE_PAIRS:
        kind, width, length, count = expected[left]
        for name in (left, right):
            size = result[name]
            assert size["device"] == kind and size["nf"] == count
            assert size["w"] == pytest.approx(width) and size["l"] == pytest.approx(length)
    print("  a dead zone of 1.5 on one finger is no whole count and must fail")
    with pytest.raises(sizing.SizingError):
        sizing.adaptive_sizes(dict(adaptive, copy_diode_fingers=1), sizes)


def test_subcircuit_carries_each_otas_devices():
    print("bare subcircuits: ota1 with its 24 devices and adaptive wire loads, ota2 with its 10")
    sizes = read_sizes()
    first = sizing.subcircuit("flands_ota1", sizes["flands_ota1"]).splitlines()
    second = sizing.subcircuit("flands_ota2", sizes["flands_ota2"]).splitlines()
    assert len([line for line in first if line.startswith("xm")]) == 24
    assert len([line for line in second if line.startswith("xm")]) == 10
    assert "xm22 tail excess1 vss vss sky130_fd_pr__nfet_01v8 w=12.65 l=0.5 nf=11 ad=2.001 as=2.001 " \
           "pd=17.28 ps=17.28" in first
    assert "c_excess1 excess1 vss 2f" in first and not any("excess" in line for line in second)
    with pytest.raises(KeyError):
        sizing.subcircuit("flands_ota1", sizes["flands_ota2"])


def test_loop_load_scales_the_mim_share_only():
    print("loop load at high and low capacitance")
    loop = {"mim": 2e-12, "other": 0.5e-12}
    assert sizing.loop_load(loop, "ss_hot") == pytest.approx(2.5e-12)
    assert sizing.loop_load(loop, "ff_hot") == pytest.approx(2e-12 * 0.774 + 0.5e-12)


def test_instance_line_writes_the_junctions():
    print("instance line of a 14-finger pFET")
    line = sizing.instance_line("M6", {"device": "pfet_01v8", "w": 70.7, "l": 1.0, "nf": 14})
    assert line == ("xm6 out d2 vdd vdd sky130_fd_pr__pfet_01v8 w=70.7 l=1 nf=14 ad=10.2515 "
                    "as=11.716 pd=74.76 ps=85.44")


def test_netlist_differences_names_a_changed_device():
    print("netlist against sizes with M8 one finger short")
    sizes = read_sizes()["flands_ota2"]
    path = os.path.join(ROOT, "circuits", "flands_ota2.spice")
    assert sizing.netlist_differences(path, "flands_ota2", sizes) == []
    changed = dict(sizes, M8=dict(sizes["M8"], nf=sizes["M8"]["nf"] - 1))
    assert sizing.netlist_differences(path, "flands_ota2", changed) == ["M8"]
    print("  ota1 against sizes with M22 one finger short, and read as a plain OTA")
    sizes = read_sizes()["flands_ota1"]
    path = os.path.join(ROOT, "circuits", "flands_ota1.spice")
    assert sizing.netlist_differences(path, "flands_ota1", sizes) == []
    changed = dict(sizes, M22=dict(sizes["M22"], nf=10))
    assert sizing.netlist_differences(path, "flands_ota1", changed) == ["M22"]
    assert len(sizing.netlist_differences(path, "flands_ota1", sizes, sizing.NAMES)) == 1
    garbled = os.path.join(CASES, "sizing_ota_garbled.spice")
    assert len(sizing.netlist_differences(garbled, "flands_ota_case", sizes)) == 1


@pytest.mark.parametrize("name", sorted(sizing.FD_OTAS))
def test_fd_netlist_carries_the_script_sizes(name):
    print(f"{name}: netlist against sizes.json")
    expected = read_sizes()[name]
    names = sizing.fd_names(sizing.FD_OTAS[name])
    netlist = sizing.read_subcircuit(os.path.join(ROOT, "circuits", f"{name}.spice"), name, names)
    assert netlist["ports"] == list(sizing.FD_PORTS)
    for device_name in names:
        device = netlist["devices"][device_name]
        size = expected[device_name]
        assert device["device"] == size["device"]
        assert device["nodes"] == sizing.FD_NETS[device_name]
        assert device["w"] == pytest.approx(size["w"], abs=1e-9)
        assert device["l"] == pytest.approx(size["l"], abs=1e-9)
        assert int(device["nf"]) == size["nf"]
        area = tables.junction(size["w"], size["nf"])
        for key in ("ad", "as", "pd", "ps"):
            assert device[key] == pytest.approx(area[key], abs=1e-4)
    assert netlist["capacitors"] == {}, "a drawn OTA's netlist carries no estimated wire loads"


@pytest.mark.parametrize("name", sorted(sizing.FD_OTAS))
def test_fd_ratios_are_set_by_fingers(name):
    print(f"{name}: copies, B, trim share and A from fingers of one width")
    spec = sizing.FD_OTAS[name]
    devices = sizing.read_subcircuit(os.path.join(ROOT, "circuits", f"{name}.spice"), name,
                                     sizing.fd_names(spec))["devices"]

    def finger(device_name):
        return devices[device_name]["w"] / devices[device_name]["nf"]

    copies = spec["copy_fingers"]
    assert devices["M3"]["nf"] == copies and devices["M19"]["nf"] == 1
    assert finger("M19") == pytest.approx(finger("M3"))
    assert devices["M6"]["nf"] == spec["mirror_ratio"] * copies
    fixed = spec["fixed_push_fingers"]
    if fixed:
        # the sink mirrors the whole of B, and fixed pushes of the mirrors' finger feed the trim
        assert devices["M8"]["nf"] == spec["mirror_ratio"] * copies
        assert devices["M29"]["nf"] == devices["M31"]["nf"] == fixed
        assert finger("M29") == pytest.approx(finger("M3")) and finger("M31") == pytest.approx(finger("M3"))
        assert devices["M30"]["w"] == devices["M9"]["w"] and devices["M30"]["l"] == devices["M9"]["l"]
    else:
        assert devices["M8"]["nf"] + devices["M15"]["nf"] == spec["mirror_ratio"] * copies
    assert devices["M15"]["nf"] == spec["trim_fingers"]
    assert devices["M7"]["nf"] == devices["M5"]["nf"] == spec["feed_fingers"]
    assert finger("M20") == pytest.approx(finger("M7") * sizing.FD_DEAD_ZONE, abs=0.05)
    assert devices["M22"]["nf"] / (devices["M21"]["nf"] * copies) == pytest.approx(
        sizing.fd_adaptive_factor(spec))
    for left, right in sizing.FD_PAIRS:
        if left in devices:
            assert devices[left]["w"] == devices[right]["w"] and devices[left]["l"] == devices[right]["l"]


def test_fd_adaptive_factor_and_fingers_known_answers():
    print("A = tail fingers / (diode fingers x copy fingers); diode, sink and trim fingers")
    one = {"adaptive_fingers": (2, 11), "copy_fingers": 8, "feed_fingers": 4, "mirror_ratio": 1, "trim_fingers": 1,
           "fixed_push_fingers": 0}
    two = {"adaptive_fingers": (4, 11), "copy_fingers": 4, "feed_fingers": 2, "mirror_ratio": 2, "trim_fingers": 2,
           "fixed_push_fingers": 0}
    assert sizing.fd_adaptive_factor(one) == pytest.approx(0.6875)
    assert sizing.fd_adaptive_factor(dict(one, adaptive_fingers=(2, 9))) == pytest.approx(0.5625)
    assert sizing.fd_lower_fingers(one) == (4, 7, 1)
    assert sizing.fd_lower_fingers(two) == (2, 6, 2)
    # fixed pushes feed the trim beside a sink of all B
    assert sizing.fd_lower_fingers(dict(two, fixed_push_fingers=4)) == (2, 8, 2)
    assert sizing.fd_names(two) == sizing.FD_NAMES
    assert sizing.fd_names(dict(two, fixed_push_fingers=4))[-4:] == ("M29", "M30", "M31", "M32")


def test_fd_slew_is_the_pull_down_at_the_ceiling():
    print("slew: B x tail / (1 - A) x main share of the sink, B = 1 and 2")
    spec = {"adaptive_fingers": (2, 11), "copy_fingers": 8, "mirror_ratio": 1, "fixed_push_fingers": 0}
    sizes = {"M8": {"nf": 7}, "M15": {"nf": 1}}
    assert sizing.fd_slew(spec, sizes, 40e-6) == pytest.approx(40e-6 / 0.3125 * 7 / 8)
    assert sizing.fd_slew(dict(spec, mirror_ratio=2), sizes, 40e-6) == pytest.approx(
        2 * 40e-6 / 0.3125 * 7 / 8)
    # with fixed pushes feeding the trim, the whole sink slews
    assert sizing.fd_slew(dict(spec, fixed_push_fingers=4), {"M8": {"nf": 8}, "M15": {"nf": 1}},
                          40e-6) == pytest.approx(40e-6 / 0.3125)


class FakeFdLookup(FakeLookup):
    def __init__(self):
        self.table = SimpleNamespace(vds=np.array([0.05]), vdd=1.6)


def unit_fd_sizes():
    fingers = {"M1": 12, "M2": 12, "M3": 8, "M4": 8, "M5": 4, "M11": 4, "M6": 8, "M12": 8,
               "M7": 4, "M13": 4, "M8": 7, "M14": 7, "M15": 1, "M16": 1, "M9": 1, "M10": 8,
               "M17": 1, "M18": 1, "M19": 1, "M24": 1, "M20": 1, "M25": 1, "M21": 2, "M26": 2,
               "M22": 11, "M27": 11, "M23": 2, "M28": 2}
    kinds = {"M1": "nfet_01v8_lvt", "M2": "nfet_01v8_lvt", "M23": "nfet_01v8_lvt",
             "M28": "nfet_01v8_lvt"}
    for name in ("M3", "M4", "M5", "M6", "M11", "M12", "M19", "M24"):
        kinds[name] = "pfet_01v8"
    return {name: {"device": kinds.get(name, "nfet_01v8"), "w": tables.WIDTH * count, "l": 1.0,
                   "nf": count} for name, count in fingers.items()}


def test_fd_evaluate_corner_known_answers():
    print("fully differential operating point with fixed device points")
    spec = dict(sizing.FD_OTAS["flands_fd_ota1"], mirror_ratio=1, fixed_push_fingers=0)
    result = sizing.fd_evaluate_corner(FakeFdLookup(), "ss_cold", unit_fd_sizes(), spec)
    # tail from M10's look-up: 1 uA a W/L of 40; a pair current of 20 uA, feeds of half
    assert result["tail"] == pytest.approx(40e-6)
    assert result["copy"] == pytest.approx(2.5e-6)
    supply = 40e-6 + 2 * 10e-6 + 2 * 20e-6 + 2 * sizing.FD_DEAD_ZONE * 2.5e-6 + 5e-6 + 2.5e-6
    assert result["supply"] == pytest.approx(supply)
    # pushes of B = 9/8 carry an eighth of a pair current more in each output branch
    wider = sizing.fd_evaluate_corner(FakeFdLookup(), "ss_cold", unit_fd_sizes(), dict(spec, mirror_ratio=1.125))
    assert wider["supply"] - result["supply"] == pytest.approx(2 * 2.5e-6)
    low = result["levels"][0]
    assert low["outp"] == pytest.approx(0.45) and low["outn"] == pytest.approx(1.15)
    assert low["margins"]["M1"] == pytest.approx(0.2)
    assert low["margins"]["M8"] == pytest.approx(0.35)
    assert low["margins"]["M14"] == pytest.approx(1.05)
    assert low["margins"]["M6"] == pytest.approx(1.05)
    assert low["margins"]["M12"] == pytest.approx(0.35)
    # half-circuit Gm = 2 B gm1 gm3 / (gm3 + gds1 + gds3), with gm and gds scaled by fingers
    share = 8 * 2e-4 / (8 * 2e-4 + 12 * 1e-6 + 8 * 1e-6)
    assert result["transconductance"] == pytest.approx(2 * 12 * 1e-4 * share)
    # follower gate at M9's VGS less its own: the clamp sits at 0 V with equal VGS
    assert result["clamp"] == pytest.approx(0.0)
    # fixed pushes of the bias current an output, and their diode on a copy of it
    fixed_sizes = unit_fd_sizes()
    for name, count in (("M29", 4), ("M31", 4), ("M32", 4), ("M30", 1)):
        fixed_sizes[name] = {"device": "nfet_01v8" if name == "M30" else "pfet_01v8",
                             "w": tables.WIDTH * count, "l": 1.0, "nf": count}
    fed = sizing.fd_evaluate_corner(FakeFdLookup(), "ss_cold", fixed_sizes, dict(spec, fixed_push_fingers=4))
    assert fed["supply"] - result["supply"] == pytest.approx(3 * 5e-6)
    assert fed["levels"][0]["margins"]["M31"] == pytest.approx(1.05)
    assert fed["levels"][0]["margins"]["M32"] == pytest.approx(0.35)


def fake_fd_result(corner, gains, margin, tail, supply, clamp_gap):
    levels = [{"gain_db": gain, "margins": {"M1": margin, "M20": margin + 0.01}} for gain in gains]
    return {"corner": corner, "levels": levels, "vsg": 1.15, "gm1": 400e-6,
            "poles": {"M3/M5": 200e6, "M4/M6": 200e6, "M7/M8": 150e6 + tail},
            "loops": {loop: {"pole_ratio": 4.0, "phase_margin": 70.0}
                      for loop in ("integrating", "hold")},
            "slew": 2 * tail, "supply": supply, "input_capacitance": 0.1e-12,
            "diode_vgs": 0.5, "clamp": 0.5 - clamp_gap,
            "gmid": {"M1": 20.0, "M3": 10.0, "M7": 8.0}}


@pytest.mark.parametrize("order", [0, 1])
def test_fd_summarize_picks_the_worst_in_either_order(order):
    print(f"fully differential worst figures, order {order}")
    sizes = {name: {"device": "nfet_01v8", "w": 10.0, "l": 1.0, "nf": 1} for name in sizing.FD_NAMES}
    figures = {"ss_cold": ([45.0, 44.0], 0.09, 40e-6, 100e-6, 0.2),
               "ss_hot": ([44.5, 44.2], 0.07, 39e-6, 105e-6, 0.15),
               "tt": ([46.0, 43.5], 0.12, 38e-6, 112e-6, 0.1)}
    corners = ["ss_cold", "ss_hot", "tt"] if order == 0 else ["tt", "ss_hot", "ss_cold"]
    results = {corner: fake_fd_result(corner, *figures[corner]) for corner in corners}
    summary = sizing.fd_summarize(sizing.FD_OTAS["flands_fd_ota1"], sizes, results)
    assert summary["gain_db"] == pytest.approx(43.5)
    assert summary["headroom"] == pytest.approx(0.09)
    assert summary["slew"] == pytest.approx(76e-6)
    assert summary["supply"] == pytest.approx(112e-6)
    assert summary["clamp_gap"] == pytest.approx(0.1)
    assert summary["least_pole"] == pytest.approx(150e6 + 38e-6)


def test_kit_vt_sigma_known_answers():
    print("kit VT sigma: nfet_01v8 with its width and length factors, pfet_01v8 without")
    narrow = sizing.kit_vt_sigma({"device": "nfet_01v8", "w": 0.9, "l": 0.5})
    # 3.356 mV um / sqrt(0.45 um2) = 5.003 mV, times 1.120 x 1.237 x 1.123
    assert narrow == pytest.approx(7.788e-3, rel=1e-3)
    assert sizing.kit_vt_sigma({"device": "pfet_01v8", "w": 4.0, "l": 1.0}) == pytest.approx(
        2.928e-3, rel=1e-9)
    assert sizing.kit_vt_sigma({"device": "nfet_01v8_lvt", "w": 4.0, "l": 1.0}) == pytest.approx(
        2.728e-3, rel=1e-9)
    with pytest.raises(KeyError):
        sizing.kit_vt_sigma({"device": "nokit_nfet", "w": 1.0, "l": 1.0})
    with pytest.raises(KeyError):
        sizing.kit_vt_sigma({"device": "pfet_01v8", "w": 1.0})


def unit_offset_sizes():
    sizes = {name: {"device": "pfet_01v8", "w": 1.0, "l": 1.0, "nf": 1} for name in sizing.FD_NAMES}
    sizes["M8"]["nf"] = sizes["M14"]["nf"] = 3
    return sizes


def test_fd_offset_sigma_weights_each_path():
    print("fd offset: diode at gm3/gm1, push 1/(1+m), feed and nMOS m/(1+m), trim (1-m)/(1+m), m = 3/4")
    result = {"gmid": {"M1": 20.0, "M3": 10.0, "M7": 10.0}}
    # sigma 5.856 mV each; weights 1, 0.5, 0.2857, 0.2143 three times, 0.0714: sum of squares 1.4745
    assert sizing.fd_offset_sigma(unit_offset_sizes(), result) == pytest.approx(10.056e-3, rel=1e-4)
    push, feed = unit_offset_sizes(), unit_offset_sizes()
    push["M6"]["w"] = push["M12"]["w"] = 4.0
    feed["M5"]["w"] = feed["M11"]["w"] = 4.0
    # a push four times larger removes more than a feed four times larger
    assert sizing.fd_offset_sigma(push, result) == pytest.approx(9.845e-3, rel=1e-4)
    assert sizing.fd_offset_sigma(feed, result) == pytest.approx(9.938e-3, rel=1e-4)
    with pytest.raises(KeyError):
        sizing.fd_offset_sigma(unit_offset_sizes(), {"gmid": {"M1": 20.0, "M3": 10.0}})


def test_fd_offset_sigma_with_fixed_pushes():
    print("fd offset with fixed pushes: sink m = 1, trim and fixed push t / (1 + m), t = 1/4")
    sizes = {name: {"device": "pfet_01v8", "w": 1.0, "l": 1.0, "nf": 1}
             for name in sizing.FD_NAMES + sizing.FD_FIXED_NAMES}
    for name in ("M6", "M12", "M8", "M14"):
        sizes[name]["nf"] = 4
    result = {"gmid": {"M1": 20.0, "M3": 10.0, "M7": 10.0, "M31": 10.0}}
    # weights 1, 0.5, then 0.25 for push, feed, nMOS diode and sink, 0.0625 for trim and fixed push
    squares = 1 + 0.25 + 4 * 0.0625 + 2 * 0.0625 ** 2
    expected = sizing.kit_vt_sigma(sizes["M1"]) * math.sqrt(2 * squares)
    assert sizing.fd_offset_sigma(sizes, result) == pytest.approx(expected, rel=1e-9)
    carved = {name: size for name, size in sizes.items() if name not in sizing.FD_FIXED_NAMES}
    # the same fingers with the trim carved out of the sink: m = 4/5
    assert sizing.fd_offset_sigma(carved, result) != pytest.approx(expected, rel=1e-3)
    with pytest.raises(KeyError):
        sizing.fd_offset_sigma(sizes, {"gmid": {"M1": 20.0, "M3": 10.0, "M7": 10.0}})


def test_fd_hold_pole_rule_follows_each_spec():
    print("hold poles at 1.1 times the crossover: broken under ota1's 3x, met under ota2's 1x")
    summary = {"headroom": 0.1, "vsg": 1.1, "gain_db": 50.0, "gm": 1.0, "slew": 1.0,
               "supply": None, "input_capacitance": 0.0, "clamp_gap": 1.0, "least_pole": 1e9,
               "pole_ratio": {"hold": 1.1}}
    assert sizing.fd_violations(sizing.FD_OTAS["flands_fd_ota1"], summary) == ["poles_hold"]
    assert sizing.fd_violations(sizing.FD_OTAS["flands_fd_ota2"], summary) == []
    assert sizing.fd_violations(sizing.FD_OTAS["flands_fd_ota2"],
                                dict(summary, pole_ratio={"hold": 0.9})) == ["poles_hold"]
    unruled = {key: value for key, value in sizing.FD_OTAS["flands_fd_ota2"].items()
               if key != "hold_pole_ratio"}
    with pytest.raises(KeyError):
        sizing.fd_violations(unruled, summary)


def test_fd_netlist_differences_and_faulty_reads():
    print("fd netlist against sizes with M20 one finger wider; the single-ended file must fail")
    sizes = read_sizes()["flands_fd_ota1"]
    path = os.path.join(ROOT, "circuits", "flands_fd_ota1.spice")
    names = sizing.fd_names(sizing.FD_OTAS["flands_fd_ota1"])
    assert sizing.netlist_differences(path, "flands_fd_ota1", sizes, names) == []
    changed = dict(sizes, M20=dict(sizes["M20"], nf=2))
    assert sizing.netlist_differences(path, "flands_fd_ota1", changed, names) == ["M20"]
    # the fixed pushes are instances the family without them does not know
    assert len(sizing.netlist_differences(path, "flands_fd_ota1", sizes, sizing.FD_NAMES)) == 1
    with pytest.raises(sizing.SizingError):
        sizing.read_subcircuit(os.path.join(ROOT, "circuits", "flands_ota1.spice"), "flands_ota1",
                               sizing.FD_NAMES)
    with pytest.raises(sizing.SizingError):
        sizing.read_subcircuit(os.path.join(CASES, "absent.spice"), "flands_fd_ota1",
                               sizing.FD_NAMES)
