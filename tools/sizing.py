"""Sizing of the FLANDS OTAs from the device tables"""

import json
import math
import os
import resource
import subprocess
import sys
import tempfile
import time
from itertools import product

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tables  # noqa: E402

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

# Output levels of the swing test, relative to vcm
OUTPUT_LEVELS = (-0.35, 0.0, 0.35)
HEADROOM_CORNER = "ss_cold"
SPEED_CORNER = "ss_hot"
HEADROOM_MIN = 0.05
# Tables and ngspice agree within a few mV; the rest covers mismatch and the 1.55 V stretch row
HEADROOM_DESIGN = 0.08
VSG_LIMIT = 1.2
POLE_RATIO = 3.0
TAU_MAX = 17e-9
NOISE_GAMMA = 2.0 / 3.0
OSR = 128
FLICKER_BAND = (50.0, 4000.0)
WHITE_BAND = (1e5, 3e6)
GAIN_MIN_DB = 40.0

# MIM capacitance of a 0.3 pF unit at each passive corner, relative to high, from the kit's
# sw_cap_mim_ca and sw_cap_mim_dw
CAP_SCALE = {"high": 1.0, "nom": 0.883, "low": 0.774}

# VT matching constants of the kit (sw_mm_vth0_*), V um: sigma(VT) = A / sqrt(W L)
MATCHING = {"nfet_01v8_lvt": 5.456e-3, "nfet_01v8": 3.356e-3, "pfet_01v8": 5.856e-3}

# Estimated wire loads on the internal nets, for this script's own estimates and simulations
# The drawn OTAs carry no such lines: their extracted wiring replaces them.
WIRE = {"tail": 2e-15, "d1": 3e-15, "d2": 3e-15, "d5": 3e-15}
ADAPTIVE_WIRE = {"d6": 3e-15, "d7": 3e-15, "excess1": 2e-15, "excess2": 2e-15}

# Input capacitance of the inverting input as a share of M1's gate capacitance: half of Cgs
# (the tail follows), Cgb, and Cgd with the small gain to the diode node
INPUT_SHARE = 0.6

FINGER_TARGET = 5.0
WIDTH_GRID = 0.05

PAIR = "nfet_01v8_lvt"
MIRROR = "pfet_01v8"
TAIL = "nfet_01v8"

NAMES = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10")
# Adaptive tail of a single-ended OTA, as the fully differential family's: pMOS copies of each pair
# current into the nMOS copy diodes d6 and d7 and into the subtraction nodes excess1 and excess2,
# whose adaptive diodes drive extra tail devices, and a clamp follower on each node
ADAPTIVE_NAMES = ("M11", "M33", "M19", "M24", "M13", "M34", "M20", "M25", "M21", "M22", "M26",
                  "M27", "M23", "M28")
NETS = {
    "M1": ("d1", "inn", "tail", "vss"), "M2": ("d2", "inp", "tail", "vss"),
    "M3": ("d1", "d1", "vdd", "vdd"), "M4": ("d2", "d2", "vdd", "vdd"),
    "M5": ("d5", "d1", "vdd", "vdd"), "M6": ("out", "d2", "vdd", "vdd"),
    "M7": ("d5", "d5", "vss", "vss"), "M8": ("out", "d5", "vss", "vss"),
    "M9": ("ibias", "ibias", "vss", "vss"), "M10": ("tail", "ibias", "vss", "vss"),
    "M11": ("d6", "d2", "vdd", "vdd"), "M33": ("d7", "d1", "vdd", "vdd"),
    "M19": ("excess1", "d1", "vdd", "vdd"), "M24": ("excess2", "d2", "vdd", "vdd"),
    "M13": ("d6", "d6", "vss", "vss"), "M34": ("d7", "d7", "vss", "vss"),
    "M20": ("excess1", "d6", "vss", "vss"), "M25": ("excess2", "d7", "vss", "vss"),
    "M21": ("excess1", "excess1", "vss", "vss"), "M22": ("tail", "excess1", "vss", "vss"),
    "M26": ("excess2", "excess2", "vss", "vss"), "M27": ("tail", "excess2", "vss", "vss"),
    "M23": ("vdd", "ibias", "excess1", "vss"), "M28": ("vdd", "ibias", "excess2", "vss"),
}
# Each adaptive device on the excess1 side and its mirror image on the excess2 side
ADAPTIVE_PAIRS = (("M11", "M33"), ("M19", "M24"), ("M13", "M34"), ("M20", "M25"), ("M21", "M26"),
                  ("M22", "M27"), ("M23", "M28"))
PORTS = ("inp", "inn", "out", "ibias", "vdd", "vss")

# Loads of each loop at ss 85 C with high capacitors: MIM share (scaled at other corners) and
# device and wiring share (held). The hold loops are held to their phase margin alone, and
# their pole ratio is only reported against 3x: no candidate reaches 3x there together with
# the 1/f noise of ota1 or the gain and offset of ota2.
OTAS = {
    "flands_ota1": {
        "about": "first integrator",
        "mirror_ratio": 1,
        "bias_current": 5e-6,
        "tail_ratio": 8,
        "slew_min": 36e-6,
        "loops": {
            "integrating": {"feedback": 0.77, "mim": 2.21e-12, "other": 0.69e-12},
            "hold": {"feedback": 0.96, "mim": 1.58e-12, "other": 0.62e-12},
        },
        "pole_loops": ("integrating", "hold"),
        "pole_floor": {"integrating": POLE_RATIO, "hold": 0.0},
        "phase_floor": {"integrating": 65.0, "hold": 55.0},
        "gain_floor_db": 43.0,
        "offset_max": 3.0e-3,
        "input_capacitance_max": 0.25e-12,
        "objective": "noise",
        "budget": {"thermal": 5.8e-6, "flicker": 6e-6},
        # The mirror diodes take copy_fingers and each copy is one of their fingers. The nMOS copy
        # diodes' narrow fingers have a low VDSAT that fits under the clamped nodes; the dead zone
        # sinks are FD_DEAD_ZONE times their fingers. A = 11/14: falling steps that end 0.44 to
        # 0.48 V below vcm settled to 0.097 % at ss_cold without the adaptive tail.
        "adaptive": {
            "copy_fingers": 14,
            "copy_device": "nfet_01v8", "copy_finger": 0.5, "copy_length": 1.0,
            "copy_diode_fingers": 2,
            "adaptive_fingers": (1, 11), "adaptive_length": 0.5,
            "follower_width": 10.0, "follower_length": 1.0,
        },
        "candidates": {
            "pair_length": (1.0, 1.5), "pair_gmid": (17.0, 18.0, 19.0),
            "mirror_length": (0.75, 1.0, 1.5), "mirror_vsg": (1.15, 1.18, 1.2),
            "lower_device": ("nfet_01v8_lvt", "nfet_01v8"), "lower_length": (2.0, 3.0),
            "lower_gmid": (8.0, 10.0, 12.0), "tail_length": (1.0, 2.0), "tail_gmid": (16.0,),
        },
    },
    "flands_ota2": {
        "about": "second integrator",
        "mirror_ratio": 2,
        "bias_current": 2.5e-6,
        "tail_ratio": 4,
        "slew_min": 0.0,
        "loops": {
            "integrating": {"feedback": 0.76, "mim": 1.15e-12, "other": 0.45e-12},
            "hold": {"feedback": 0.94, "mim": 0.29e-12, "other": 0.41e-12},
        },
        "pole_loops": ("hold",),
        "pole_floor": {"integrating": POLE_RATIO, "hold": 0.0},
        "phase_floor": {"integrating": 65.0, "hold": 55.0},
        "gain_floor_db": 41.0,
        "offset_max": 3.7e-3,
        "input_capacitance_max": 0.1e-12,
        "objective": "hold_poles",
        "budget": None,
        "adaptive": None,
        "candidates": {
            "pair_length": (1.5, 2.0), "pair_gmid": (14.0, 15.0, 16.0),
            "mirror_length": (0.5, 0.75), "mirror_vsg": (1.15, 1.18, 1.2),
            "lower_device": ("nfet_01v8_lvt", "nfet_01v8"), "lower_length": (1.5, 2.0),
            "lower_gmid": (8.0, 10.0, 12.0), "tail_length": (1.0, 2.0), "tail_gmid": (16.0,),
        },
    },
}


class SizingError(RuntimeError):
    pass


def ota_names(spec):
    """Device names of one single-ended OTA: the adaptive tail's only where it has one."""
    return NAMES + (ADAPTIVE_NAMES if spec["adaptive"] else ())


def round_width(width):
    return max(WIDTH_GRID, round(width / WIDTH_GRID) * WIDTH_GRID)


def fingers_for(width):
    return max(1, int(round(width / FINGER_TARGET)))


def device(kind, finger, length, fingers):
    finger = round_width(finger)
    return {"device": kind, "w": round(finger * fingers, 4), "l": length, "nf": fingers,
            "finger": round(finger, 4)}


def aspect(size):
    return size["w"] / size["l"]


def scale(size):
    return size["w"] / tables.WIDTH


class Lookup:
    """Table look-ups of one corner, with VDS and VSB quantized to 5 mV and memoized."""

    def __init__(self, table):
        self.table = table
        self.memo = {}

    def curves(self, kind, length, vds, vsb=0.0):
        vds = min(max(round(vds / 0.005) * 0.005, float(self.table.vds[0])), self.table.vdd)
        vsb = min(max(round(vsb / 0.005) * 0.005, 0.0), float(self.table.vsb[-1]))
        key = (kind, length, vds, vsb)
        if key not in self.memo:
            self.memo[key] = self.table.curves(kind, length, vds, vsb)
        return self.memo[key]

    def at(self, kind, length, vds, by, value, vsb=0.0):
        return self.table.point(self.curves(kind, length, vds, vsb), by, value)

    def diode(self, kind, length, density):
        """Operating point of a diode-connected device (VDS = VGS) at a current density."""
        vds = 0.6 if kind.startswith("n") else 1.0
        for _ in range(5):
            point = self.at(kind, length, vds, "density", density)
            if abs(point["vgs"] - vds) < 0.002:
                break
            vds = point["vgs"]
        return point


def sizes_from_choice(lookups, spec, choice):
    """Widths from ID/(W/L) at the chosen inversion levels."""
    ratio = spec["mirror_ratio"]
    current = spec["bias_current"] * spec["tail_ratio"] / 2
    hot = lookups[SPEED_CORNER]
    cold = lookups[HEADROOM_CORNER]

    # size the pair at its gm/ID, speed corner
    pair = hot.at(PAIR, choice["pair_length"], 0.2, "gmid", choice["pair_gmid"], vsb=0.2)
    pair_width = current / pair["density"] * choice["pair_length"]

    # size the mirror diode at its VSG, headroom corner
    vsg = choice["mirror_vsg"]
    mirror = cold.at(MIRROR, choice["mirror_length"], vsg, "vgs", vsg)
    mirror_width = current / mirror["density"] * choice["mirror_length"]

    # size the nMOS output mirror at its gm/ID, speed corner
    vds = 0.7
    for _ in range(4):
        lower = hot.at(choice["lower_device"], choice["lower_length"], vds, "gmid",
                       choice["lower_gmid"])
        vds = lower["vgs"]
    lower_width = ratio * current / lower["density"] * choice["lower_length"]

    # size the tail at its gm/ID, headroom corner
    tail = cold.at(TAIL, choice["tail_length"], 0.2, "gmid", choice["tail_gmid"])
    bias_width = spec["bias_current"] / tail["density"] * choice["tail_length"]

    sizes = {}
    fingers = fingers_for(pair_width)
    for name in ("M1", "M2"):
        sizes[name] = device(PAIR, pair_width / fingers, choice["pair_length"], fingers)
    adaptive = spec["adaptive"]
    fingers = adaptive["copy_fingers"] if adaptive else fingers_for(mirror_width)
    for name in ("M3", "M4"):
        sizes[name] = device(MIRROR, mirror_width / fingers, choice["mirror_length"], fingers)
    for name in ("M5", "M6"):
        sizes[name] = device(MIRROR, mirror_width / fingers, choice["mirror_length"],
                             ratio * fingers)
    fingers = fingers_for(lower_width)
    for name in ("M7", "M8"):
        sizes[name] = device(choice["lower_device"], lower_width / fingers, choice["lower_length"],
                             fingers)
    fingers = fingers_for(bias_width)
    sizes["M9"] = device(TAIL, bias_width / fingers, choice["tail_length"], fingers)
    sizes["M10"] = device(TAIL, bias_width / fingers, choice["tail_length"],
                          spec["tail_ratio"] * fingers)
    if adaptive:
        sizes.update(adaptive_sizes(adaptive, sizes))
    return sizes


def adaptive_sizes(adaptive, sizes):
    """Copies, nMOS copy diodes, dead zone sinks, adaptive devices and followers of an OTA."""
    mirror = sizes["M3"]
    diode = adaptive["copy_diode_fingers"]
    dead_zone = diode * FD_DEAD_ZONE
    if abs(dead_zone - round(dead_zone)) > 1e-9:
        raise SizingError(f"a dead zone of {FD_DEAD_ZONE:g} on {diode} fingers is no whole count")
    result = {}
    for name in ("M11", "M33", "M19", "M24"):
        result[name] = device(MIRROR, mirror["finger"], mirror["l"], 1)
    for name, count in (("M13", diode), ("M34", diode), ("M20", round(dead_zone)),
                        ("M25", round(dead_zone))):
        result[name] = device(adaptive["copy_device"], adaptive["copy_finger"],
                              adaptive["copy_length"], count)
    result.update(adaptive_tail_sizes(adaptive["adaptive_fingers"], adaptive["adaptive_length"],
                                      sizes["M9"]["w"], sizes["M9"]["l"],
                                      adaptive["follower_width"], adaptive["follower_length"]))
    return result


def loop_load(loop, corner):
    return loop["mim"] * CAP_SCALE[tables.CORNERS[corner]["passives"]] + loop["other"]


def evaluate_corner(lookup, corner, sizes, spec, copy_gates=False):
    """Operating point, margins, gain, poles and loop speed of one OTA at one corner.

    The adaptive copies' gates load d1 and d2 only with copy_gates: the rules leave them off, since
    with them the drawn first OTA's hold-loop margin estimate falls just under its floor, and the
    report lists that case beside them.
    """
    vdd = tables.CORNERS[corner]["vdd"]
    vcm = vdd / 2
    ratio = spec["mirror_ratio"]
    m = sizes

    # solve bias diode, tail current and tail node
    point9 = lookup.diode(TAIL, m["M9"]["l"], spec["bias_current"] / aspect(m["M9"]))
    tail = spec["bias_current"] * spec["tail_ratio"]
    source = 0.2
    for _ in range(8):
        current = tail / 2
        point3 = lookup.diode(MIRROR, m["M3"]["l"], current / aspect(m["M3"]))
        drain = vdd - point3["vgs"]
        point1 = lookup.at(PAIR, m["M1"]["l"], max(drain - source, 0.05), "density",
                           current / aspect(m["M1"]), vsb=max(source, 0.0))
        previous = source
        source = vcm - point1["vgs"]
        if source < float(lookup.table.vds[0]):
            raise SizingError(f"{corner}: tail node at {source:.3f} V, below the table")
        point10 = lookup.at(TAIL, m["M10"]["l"], source, "vgs", point9["vgs"])
        tail = point10["density"] * aspect(m["M10"])
        if abs(source - previous) < 0.0005:
            break

    # solve the output branch
    current = tail / 2
    branch = ratio * current
    point7 = lookup.diode(m["M7"]["device"], m["M7"]["l"], branch / aspect(m["M7"]))
    point5 = lookup.at(MIRROR, m["M5"]["l"], vdd - point7["vgs"], "density",
                       branch / aspect(m["M5"]))

    # solve the adaptive tail at balance: both subtraction nodes on their clamps
    adaptive = spec["adaptive"]
    extra = {}
    fixed_margins = {}
    if adaptive:
        copy, clamp, extra = subtraction_nodes(lookup, m, fd_adaptive_factor(adaptive), current,
                                               point9["vgs"], source, vdd)
        extra["M13"] = lookup.diode(m["M13"]["device"], m["M13"]["l"], copy / aspect(m["M13"]))
        extra["M11"] = lookup.at(MIRROR, m["M11"]["l"], vdd - extra["M13"]["vgs"], "density",
                                 copy / aspect(m["M11"]))
        fixed_margins = {
            "M11": vdd - extra["M13"]["vgs"] - extra["M11"]["vdsat"],
            "M13": extra["M13"]["vgs"] - extra["M13"]["vdsat"],
            "M19": vdd - clamp - extra["M19"]["vdsat"], "M20": clamp - extra["M20"]["vdsat"],
            "M21": extra["M21"]["vgs"] - extra["M21"]["vdsat"],
            "M22": source - extra["M22"]["vdsat"], "M23": vdd - clamp - extra["M23"]["vdsat"],
        }
        fixed_margins.update({right: fixed_margins[left] for left, right in ADAPTIVE_PAIRS})

    levels = []
    for level in OUTPUT_LEVELS:
        out = vcm + level
        point6 = lookup.at(MIRROR, m["M6"]["l"], vdd - out, "density", branch / aspect(m["M6"]))
        point8 = lookup.at(m["M8"]["device"], m["M8"]["l"], out, "density",
                           branch / aspect(m["M8"]))
        margins = {
            "M1": drain - source - point1["vdsat"], "M2": drain - source - point1["vdsat"],
            "M3": point3["vgs"] - point3["vdsat"], "M4": point3["vgs"] - point3["vdsat"],
            "M5": vdd - point7["vgs"] - point5["vdsat"], "M6": vdd - out - point6["vdsat"],
            "M7": point7["vgs"] - point7["vdsat"], "M8": out - point8["vdsat"],
            "M9": point9["vgs"] - point9["vdsat"], "M10": source - point10["vdsat"],
        }
        margins.update(fixed_margins)
        levels.append({"out": out, "M6": point6, "M8": point8, "margins": margins})

    # find Gm and gain; gds1 and gds3 take a little of the pair's current at d2
    gm1 = point1["gm"] * scale(m["M1"])
    gm3 = point3["gm"] * scale(m["M3"])
    gm7 = point7["gm"] * scale(m["M7"])
    share = gm3 / (gm3 + point1["gds"] * scale(m["M1"]) + point3["gds"] * scale(m["M3"]))
    transconductance = ratio * gm1 * share
    for entry in levels:
        load = entry["M6"]["gds"] * scale(m["M6"]) + entry["M8"]["gds"] * scale(m["M8"])
        entry["gain"] = transconductance / load
        entry["gain_db"] = 20 * math.log10(entry["gain"])

    # sum node capacitances and find the poles
    middle = levels[OUTPUT_LEVELS.index(0.0)]
    pair_drain = (point1["capbd"] + point1["cgdo"]) * scale(m["M1"])
    diode = (point3["cgate"] + point3["capbd"]) * scale(m["M3"])
    copies = {"d1": 0.0, "d2": 0.0}
    if adaptive and copy_gates:
        copies = {"d1": point3["cgate"] * (scale(m["M19"]) + scale(m["M33"])),
                  "d2": point3["cgate"] * (scale(m["M11"]) + scale(m["M24"]))}
    capacitance = {
        "d2": diode + middle["M6"]["cgate"] * scale(m["M6"]) + pair_drain + WIRE["d2"]
        + copies["d2"],
        "d1": diode + point5["cgate"] * scale(m["M5"]) + pair_drain + WIRE["d1"] + copies["d1"],
        "d5": (point7["cgate"] + point7["capbd"]) * scale(m["M7"])
        + middle["M8"]["cgate"] * scale(m["M8"])
        + (point5["capbd"] + point5["cgdo"]) * scale(m["M5"]) + WIRE["d5"],
    }
    output = (middle["M6"]["capbd"] + middle["M6"]["cgdo"]) * scale(m["M6"]) \
        + (middle["M8"]["capbd"] + middle["M8"]["cgdo"]) * scale(m["M8"])
    poles = {
        "M4/M6": gm3 / (2 * math.pi * capacitance["d2"]),
        "M3/M5": gm3 / (2 * math.pi * capacitance["d1"]),
        "M7/M8": gm7 / (2 * math.pi * capacitance["d5"]),
    }

    weakest = min(entry["gain"] for entry in levels)
    loops = {}
    for name, loop in spec["loops"].items():
        load = loop_load(loop, corner) + output
        unity = loop["feedback"] * transconductance / (2 * math.pi * load)
        loops[name] = {
            "feedback": loop["feedback"], "load": load, "unity": unity,
            "tau": 1 / (2 * math.pi * unity),
            "pole_ratio": min(poles.values()) / unity,
            "phase_margin": phase_margin(weakest, loop["feedback"], transconductance, load, poles),
        }

    points = {"M1": point1, "M2": point1, "M3": point3, "M4": point3, "M5": point5,
              "M6": middle["M6"], "M7": point7, "M8": middle["M8"], "M9": point9, "M10": point10}
    points.update(extra)
    result = {
        "corner": corner, "vdd": vdd, "tail": tail, "source": source, "drain": drain,
        "points": points, "levels": levels, "gm1": gm1, "gm3": gm3, "gm7": gm7,
        "transconductance": transconductance, "capacitance": capacitance, "poles": poles,
        "loops": loops, "output_capacitance": output,
        "input_capacitance": INPUT_SHARE * point1["cgate"] * scale(m["M1"]),
        "gmid": {name: point["gm"] / point["id"] for name, point in points.items()},
    }
    if adaptive:
        # supply of the adaptive part: the copies into d6 and d7, and the other two copies, which
        # meet sinks of FD_DEAD_ZONE copies and take the rest from their followers
        result.update({"copy": copy, "clamp": clamp, "diode_vgs": extra["M21"]["vgs"],
                       "adaptive_supply": 2 * copy + 2 * FD_DEAD_ZONE * copy})
    return result


def phase_margin(gain, feedback, transconductance, load, poles):
    """Loop phase margin with the output pole, the direct M4/M6 path and the M3/M5, M7/M8 path."""
    frequency = np.logspace(3, 11, 4001)
    s = 2j * math.pi * frequency
    dominant = transconductance / (gain * load)
    direct = 1 / (1 + s / (2 * math.pi * poles["M4/M6"]))
    mirrored = 1 / ((1 + s / (2 * math.pi * poles["M3/M5"]))
                    * (1 + s / (2 * math.pi * poles["M7/M8"])))
    loop = feedback * gain / (1 + s / dominant) * 0.5 * (direct + mirrored)
    return crossing_margin(frequency, loop)


def crossing_margin(frequency, loop):
    """Phase margin in degrees at the first fall of |loop| through one."""
    magnitude = np.abs(np.asarray(loop))
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise SizingError("loop gain does not fall through unity inside the analysed band")
    index = below[0]
    phase = np.unwrap(np.angle(loop))
    fraction = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1])
                                                 - math.log(magnitude[index]))
    angle = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return 180 + math.degrees(angle)


def offset_sigma(sizes, result):
    """Input offset sigma from VT mismatch: the pair, the pMOS mirrors through gm3/gm1, M7/M8."""
    def sigma(name):
        size = sizes[name]
        return MATCHING[size["device"]] / math.sqrt(size["w"] * size["l"])

    gmid = result["gmid"]
    mirror = gmid["M3"] / gmid["M1"]
    lower = gmid["M7"] / gmid["M1"]
    variance = sigma("M1") ** 2 + sigma("M2") ** 2
    variance += mirror ** 2 * sum(sigma(name) ** 2 for name in ("M3", "M4", "M5", "M6"))
    variance += lower ** 2 * (sigma("M7") ** 2 + sigma("M8") ** 2)
    return math.sqrt(variance)


def mirror_share(spec, result):
    """rho: the mirrors' thermal noise against the pair's, referred to the input."""
    ratio = spec["mirror_ratio"]
    return (result["gm3"] / result["gm1"]) * (1 + 1 / ratio) \
        + result["gm7"] / (ratio ** 2 * result["gm1"])


def sampled_thermal(spec, result, rho, gamma=NOISE_GAMMA):
    """In-band rms of 2kT gamma (1 + rho) B beta / CL,eff per sample, over OSR."""
    loop = result["loops"]["integrating"]
    temperature = tables.CORNERS[result["corner"]]["temp"] + CELSIUS
    variance = 2 * BOLTZMANN * temperature * gamma * (1 + rho) * spec["mirror_ratio"] \
        * loop["feedback"] / loop["load"]
    return math.sqrt(variance / OSR)


def sampled_from_floor(white, result):
    """In-band rms of the sampled noise from the input-referred white floor (V/rtHz).

    The integrating loop's noise bandwidth is beta Gm / (4 CL,eff) at the output, and the
    sampling capacitor holds beta times the output noise, so the variance per sample is
    white^2 beta Gm / (4 CL,eff).
    """
    loop = result["loops"]["integrating"]
    variance = white ** 2 * loop["feedback"] * result["transconductance"] / (4 * loop["load"])
    return math.sqrt(variance / OSR)


def evaluate(lookups, spec, sizes, copy_gates=False):
    results = {corner: evaluate_corner(lookup, corner, sizes, spec, copy_gates)
               for corner, lookup in lookups.items()}
    return results, summarize(spec, sizes, results)


def summarize(spec, sizes, results):
    """The worst of every figure over corners, output levels and devices."""
    summary = {
        "gain_db": min(entry["gain_db"] for result in results.values()
                       for entry in result["levels"]),
        "headroom": min(min(entry["margins"].values())
                        for entry in results[HEADROOM_CORNER]["levels"]),
        "vsg": results[HEADROOM_CORNER]["points"]["M3"]["vgs"],
        "tau": results[SPEED_CORNER]["loops"]["integrating"]["tau"],
        "pole_ratio": {loop: min(result["loops"][loop]["pole_ratio"]
                                 for result in results.values()) for loop in spec["loops"]},
        "phase_margin": {loop: min(result["loops"][loop]["phase_margin"]
                                   for result in results.values()) for loop in spec["loops"]},
        "offset": max(offset_sigma(sizes, result) for result in results.values()),
        "slew": spec["mirror_ratio"] * min(result["tail"] for result in results.values()),
        "input_capacitance": max(result["input_capacitance"] for result in results.values()),
    }
    if spec["adaptive"]:
        summary["clamp_gap"] = min(result["diode_vgs"] - result["clamp"]
                                   for result in results.values())
        summary["slew_ceiling"] = summary["slew"] / (1 - fd_adaptive_factor(spec["adaptive"]))
    return summary


def violations(spec, summary):
    """Design rules a candidate breaks, by name."""
    broken = []
    if summary["headroom"] < HEADROOM_DESIGN:
        broken.append("headroom")
    if summary["vsg"] > VSG_LIMIT:
        broken.append("vsg")
    if summary["tau"] > TAU_MAX:
        broken.append("tau")
    if summary["gain_db"] < spec["gain_floor_db"]:
        broken.append("gain")
    if summary["offset"] > spec["offset_max"]:
        broken.append("offset")
    if summary["slew"] < spec["slew_min"]:
        broken.append("slew")
    if summary["input_capacitance"] > spec["input_capacitance_max"]:
        broken.append("input")
    if spec["adaptive"] and summary["clamp_gap"] < FD_CLAMP_GAP:
        broken.append("clamp")
    for loop, floor in spec["pole_floor"].items():
        if summary["pole_ratio"][loop] < floor:
            broken.append(f"poles_{loop}")
    for loop, floor in spec["phase_floor"].items():
        if summary["phase_margin"][loop] < floor:
            broken.append(f"phase_{loop}")
    return broken


def instance_line(name, size):
    area = tables.junction(size["w"], size["nf"])
    nodes = " ".join(NETS[name])
    return (f"x{name.lower()} {nodes} sky130_fd_pr__{size['device']} w={size['w']:g} "
            f"l={size['l']:g} nf={size['nf']} ad={area['ad']:g} as={area['as']:g} "
            f"pd={area['pd']:g} ps={area['ps']:g}")


def subcircuit(name, sizes):
    """The sized OTA as a bare subcircuit, for this script's own simulations."""
    spec = OTAS[name]
    wires = dict(WIRE, **(ADAPTIVE_WIRE if spec["adaptive"] else {}))
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    lines += [instance_line(device_name, sizes[device_name]) for device_name in ota_names(spec)]
    lines += [f"c_{net} {net} vss {value * 1e15:g}f" for net, value in wires.items()]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def spice_number(text):
    """A SPICE value with an optional scale suffix (f p n u m k meg g)."""
    suffixes = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
                "k": 1e3, "g": 1e9}
    lowered = text.lower()
    for suffix, factor in suffixes.items():
        if lowered.endswith(suffix):
            return float(lowered[:-len(suffix)]) * factor
    return float(lowered)


def netlist_names(name):
    """Devices a single-ended OTA's netlist must carry: its own for an OTA of OTAS, else M1 to M10."""
    return ota_names(OTAS[name]) if name in OTAS else NAMES


def read_subcircuit(path, name, names=None):
    """Ports, MOSFET instances and capacitors of one hand-written OTA subcircuit."""
    names = names or netlist_names(name)
    if not os.path.isfile(path):
        raise SizingError(f"netlist missing: {path}")
    with open(path) as handle:
        lines = [line.strip() for line in handle]
    inside = False
    found = False
    ports = []
    devices = {}
    capacitors = {}
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise SizingError(f"{where}: nested .subckt")
            inside = words[1] == name
            found |= inside
            if inside:
                ports = words[2:]
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword.startswith("xm"):
            device_name = "M" + keyword[2:]
            if device_name not in names or device_name in devices or len(words) < 6:
                raise SizingError(f"{where}: unexpected instance {words[0]}")
            kind = words[5]
            if not kind.startswith("sky130_fd_pr__"):
                raise SizingError(f"{where}: {kind} is not a kit MOSFET")
            parameters = {}
            for word in words[6:]:
                key, separator, value = word.partition("=")
                if not separator:
                    raise SizingError(f"{where}: unreadable parameter {word!r}")
                try:
                    parameters[key.lower()] = spice_number(value)
                except ValueError:
                    raise SizingError(f"{where}: unreadable value {word!r}")
            if "m" in parameters or "mult" in parameters:
                raise SizingError(f"{where}: multiplier on {words[0]}")
            missing = {"w", "l", "nf", "ad", "as", "pd", "ps"} - set(parameters)
            if missing:
                raise SizingError(f"{where}: {words[0]} lacks {sorted(missing)}")
            devices[device_name] = dict(parameters, nodes=tuple(words[1:5]),
                                        device=kind[len("sky130_fd_pr__"):])
        elif keyword.startswith("c") and len(words) == 4:
            try:
                capacitors[words[1]] = spice_number(words[3])
            except ValueError:
                raise SizingError(f"{where}: unreadable capacitor {line!r}")
        else:
            raise SizingError(f"{where}: unexpected line {line!r}")
    if not found:
        raise SizingError(f"{path}: no subcircuit {name}")
    if sorted(devices) != sorted(names):
        raise SizingError(f"{path}: {len(devices)} MOSFETs, expected exactly {len(names)}")
    return {"ports": ports, "devices": devices, "capacitors": capacitors}


def probe(name, sizes, quantity):
    return f"@m.xota.x{name.lower()}.msky130_fd_pr__{sizes[name]['device']}[{quantity}]"


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(deck, folder):
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    completed = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    text = completed.stdout + completed.stderr
    tables.check_log(text, completed.returncode, deck.splitlines()[0])
    return text


def bench_lines(corner, name, spec, folder, level):
    """Sized OTA with its output held at vcm + level by a 1 GH loop through a DC shift."""
    vdd = tables.CORNERS[corner]["vdd"]
    return tables.model_lines(corner) + [
        f".include {folder}/ota.spice",
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
        f"ibias vdd ibias {spec['bias_current']:g}",
        f"vinp inp 0 dc {vdd / 2:g} ac 1",
        f"vshift out shifted {level:g}",
        "lhold shifted inn 1e9",
        "chold inn 0 1",
        "cload out 0 2p",
        f"xota {' '.join(PORTS)} {name}",
    ]


def parse_prints(text):
    values = {}
    for line in text.splitlines():
        key, separator, value = line.partition(" = ")
        if separator:
            try:
                values[key.strip().lower()] = float(value.split()[0])
            except (ValueError, IndexError):
                continue
    return values


def simulated_margins(corner, name, spec, sizes, folder):
    """VDS - VDSAT of every device from ngspice operating points at the three output levels."""
    names = ota_names(spec)
    results = []
    for level in OUTPUT_LEVELS:
        lines = [f"FLANDS {name} operating point"] + bench_lines(corner, name, spec, folder, level)
        lines += [".control", "op", "print v(out)"]
        lines += [f"print {probe(device_name, sizes, quantity)}"
                  for device_name in names for quantity in ("vds", "vdsat")]
        lines += [".endc", ".end"]
        results.append(read_margins(run_ngspice("\n".join(lines) + "\n", folder), sizes, names))
    return results


def read_margins(text, sizes, names):
    """Output voltage and each named device's |VDS| - |VDSAT| from an operating point's prints."""
    values = parse_prints(text)
    margins = {}
    for device_name in names:
        keys = [probe(device_name, sizes, quantity).lower() for quantity in ("vds", "vdsat")]
        if not all(key in values for key in keys):
            raise SizingError(f"operating point lacks {device_name}")
        margins[device_name] = abs(values[keys[0]]) - abs(values[keys[1]])
    if "v(out)" not in values:
        raise SizingError("operating point lacks v(out)")
    return {"out": values["v(out)"], "margins": margins}


def simulated_noise(corner, name, spec, folder):
    """White floor, in-band total and in-band 1/f of the OTA's input-referred noise (.noise)."""
    lines = [f"FLANDS {name} noise"] + bench_lines(corner, name, spec, folder, 0.0)
    raw = os.path.join(folder, "noise.raw")
    lines += [".control", "noise v(out) vinp dec 40 10 10meg", "setplot noise1",
              "set filetype=binary", f"write {raw} inoise_spectrum", ".endc", ".end"]
    if os.path.exists(raw):
        os.remove(raw)
    run_ngspice("\n".join(lines) + "\n", folder)
    vectors = tables.read_raw(raw)
    if "frequency" not in vectors or "inoise_spectrum" not in vectors:
        raise SizingError("noise output lacks frequency or inoise_spectrum")
    return flicker_split(np.abs(vectors["frequency"]), np.abs(vectors["inoise_spectrum"]))


def flicker_split(frequency, density, band=FLICKER_BAND, white_band=WHITE_BAND):
    """White floor (V/rtHz), in-band total and in-band 1/f rms (V) of a noise density."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 4:
        raise SizingError("noise density and frequency must be matching vectors")
    if not np.all(np.diff(frequency) > 0) or not np.all(np.isfinite(density)):
        raise SizingError("noise frequencies must rise and densities be finite")
    if frequency[0] > band[0] or frequency[-1] < white_band[1]:
        raise SizingError("noise run does not cover the band and the white floor")
    power = density ** 2
    window = (frequency >= white_band[0]) & (frequency <= white_band[1])
    white = float(np.min(power[window]))
    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), 400)
    in_band = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(power, 1e-300))))
    total = float(np.trapezoid(in_band, grid))
    flicker = float(np.trapezoid(np.maximum(in_band - white, 0.0), grid))
    return {"white": math.sqrt(white), "total": math.sqrt(total), "flicker": math.sqrt(flicker)}


def candidate_noise(name, sizes, results, spec, folder):
    """In-band OTA noise at the speed corner: sampled thermal and 1/f, alone and together."""
    with open(os.path.join(folder, "ota.spice"), "w") as handle:
        handle.write(subcircuit(name, sizes))
    split = simulated_noise(SPEED_CORNER, name, spec, folder)
    thermal = sampled_from_floor(split["white"], results[SPEED_CORNER])
    return {"flicker": split["flicker"], "thermal": thermal,
            "total": math.hypot(split["flicker"], thermal)}


def search(lookups, name, spec, folder, log):
    """Every candidate of the OTA's grid, sized and judged; the objective picks among the fit."""
    keys = list(spec["candidates"])
    fit = []
    count = 0
    rejected = {}
    for values in product(*spec["candidates"].values()):
        choice = dict(zip(keys, values))
        count += 1
        try:
            sizes = sizes_from_choice(lookups, spec, choice)
            results, summary = evaluate(lookups, spec, sizes)
        except (SizingError, tables.TableError):
            rejected["outside tables"] = rejected.get("outside tables", 0) + 1
            continue
        broken = violations(spec, summary)
        for rule in broken:
            rejected[rule] = rejected.get(rule, 0) + 1
        if not broken:
            fit.append({"choice": choice, "sizes": sizes, "results": results, "summary": summary})
    log(f"  {count} candidates, {len(fit)} meet every rule; rule breaks: "
        + ", ".join(f"{rule} {number}" for rule, number in sorted(rejected.items())))
    if not fit:
        raise SizingError(f"{name}: no candidate meets the design rules")

    if spec["objective"] == "noise":
        log(f"  ngspice .noise of the {len(fit)} fit candidates at {SPEED_CORNER}: the least "
            f"in-band noise (sampled thermal and 1/f) wins")
        for entry in fit:
            entry["noise"] = candidate_noise(name, entry["sizes"], entry["results"], spec, folder)
        fit.sort(key=lambda entry: (entry["noise"]["total"], -entry["summary"]["gain_db"]))
    else:
        fit.sort(key=lambda entry: (-round(entry["summary"]["pole_ratio"]["hold"], 2),
                                    -entry["summary"]["gain_db"]))
    return fit


def describe_choice(choice):
    return (f"pair L {choice['pair_length']:g} um at gm/ID {choice['pair_gmid']:g}, "
            f"mirrors L {choice['mirror_length']:g} um at VSG {choice['mirror_vsg']:g} V, "
            f"M7/M8 {choice['lower_device']} L {choice['lower_length']:g} um at gm/ID "
            f"{choice['lower_gmid']:g}, M9/M10 L {choice['tail_length']:g} um")


def report_ota(lookups, name, spec, chosen, fit, folder, log):
    sizes = chosen["sizes"]
    results = chosen["results"]
    summary = chosen["summary"]
    ratio = spec["mirror_ratio"]
    current = spec["bias_current"] * spec["tail_ratio"]

    log(f"  chosen: {describe_choice(chosen['choice'])}")
    log(f"  currents: tail {current * 1e6:g} uA (M10:M9 = {spec['tail_ratio']} on "
        f"{spec['bias_current'] * 1e6:g} uA), pair {current / 2 * 1e6:g} uA each, "
        f"output branch {ratio * current / 2 * 1e6:g} uA, slew B*Itail "
        f"{summary['slew'] * 1e6:.1f} uA (least over corners)")
    adaptive = spec["adaptive"]
    if adaptive:
        factor = fd_adaptive_factor(adaptive)
        diode, tail = adaptive["adaptive_fingers"]
        log(f"  adaptive tail: copies {sizes['M19']['nf']}/{sizes['M3']['nf']} of each pair "
            f"current, nMOS copy diodes of {sizes['M13']['nf']} fingers, dead zone "
            f"{sizes['M20']['nf']} on {sizes['M13']['nf']}; A = {tail}/({diode} x "
            f"{adaptive['copy_fingers']}) = {factor:.4f}, ceiling {1 / (1 - factor):.2f} times the "
            f"tail, slew at the ideal ceiling {summary['slew_ceiling'] * 1e6:.1f} uA (least over "
            f"corners); copies and followers draw {results['tt']['adaptive_supply'] * 1e6:.1f} uA "
            f"at tt")

    # list devices with table and ngspice margins
    with open(os.path.join(folder, "ota.spice"), "w") as handle:
        handle.write(subcircuit(name, sizes))
    log("  ngspice operating points of the sized OTA at ss_cold check the table margins")
    simulated = simulated_margins(HEADROOM_CORNER, name, spec, sizes, folder)
    cold = results[HEADROOM_CORNER]
    hot = results[SPEED_CORNER]
    log("  device  type            W um    L um  nf  finger   gm/ID hot/cold   "
        "VDS-VDSAT mV at ss_cold, out 0.45/0.80/1.15 V (tables | ngspice)")
    for device_name in ota_names(spec):
        size = sizes[device_name]
        table_margins = "/".join(f"{entry['margins'][device_name] * 1e3:4.0f}"
                                 for entry in cold["levels"])
        sim_margins = "/".join(f"{entry['margins'][device_name] * 1e3:4.0f}" for entry in simulated)
        gmid = (f"{hot['gmid'][device_name]:5.1f}/{cold['gmid'][device_name]:4.1f}"
                if device_name in hot["gmid"] else "     -    ")
        log(f"  {device_name:<6}  {size['device']:<14} {size['w']:6.2f}  {size['l']:5.2f}  "
            f"{size['nf']:2d}  {size['finger']:5.2f}    {gmid}      {table_margins} | {sim_margins}")
    least = min(min(entry["margins"].values()) for entry in simulated)
    log(f"  least VDS - VDSAT at ss_cold: {summary['headroom'] * 1e3:.0f} mV (tables), "
        f"{least * 1e3:.0f} mV (ngspice), rule {HEADROOM_MIN * 1e3:.0f} mV; "
        f"VSG(M3) {summary['vsg']:.3f} V, limit {VSG_LIMIT} V")
    if adaptive:
        log(f"  the tables take the adaptive diodes M21 and M26 at {FD_CLAMP_SHARE:.0%} of a copy; "
            f"ngspice has them at balance, on the clamp and nearly off")

    # list gain, poles and loops
    log("  corner    gain dB at out -0.35/0/+0.35   Gm uS  poles MHz M4/M6 M3/M5 M7/M8 | "
        "loop: fu MHz, poles/fu, PM (estimate)")
    for corner, result in results.items():
        gains = "/".join(f"{entry['gain_db']:.1f}" for entry in result["levels"])
        poles = " ".join(f"{value / 1e6:5.0f}" for value in result["poles"].values())
        loops = " | ".join(
            f"{loop}: {entry['unity'] / 1e6:4.1f}, {entry['pole_ratio']:.2f}, "
            f"{entry['phase_margin']:.0f} deg" for loop, entry in result["loops"].items())
        log(f"  {corner:<8}  {gains:<28}  {result['transconductance'] * 1e6:5.0f}  {poles}   | "
            f"{loops}")
    log(f"  tau at {SPEED_CORNER}: {summary['tau'] * 1e9:.1f} ns (limit {TAU_MAX * 1e9:g} ns); "
        f"least gain {summary['gain_db']:.1f} dB (specification {GAIN_MIN_DB:g} dB)")
    for loop in spec["pole_loops"]:
        verdict = "meets" if summary["pole_ratio"][loop] >= POLE_RATIO else "misses"
        log(f"  mirror poles against the {loop} loop: least ratio "
            f"{summary['pole_ratio'][loop]:.2f}, {verdict} the {POLE_RATIO:g}x rule")
    if adaptive:
        log(f"  adaptive tail at balance (tables): clamp level and adaptive diode VGS at "
            f"{FD_CLAMP_SHARE:.0%} of a copy, "
            + ", ".join(f"{corner} {result['clamp']:.3f}/{result['diode_vgs']:.3f} V"
                        for corner, result in results.items()))
        log(f"  clamp below the adaptive diode by {summary['clamp_gap'] * 1e3:.0f} mV or more "
            f"(rule {FD_CLAMP_GAP * 1e3:.0f} mV)")
        _, loaded = evaluate(lookups, spec, sizes, copy_gates=True)
        broken = violations(spec, loaded)
        log("  with the copies' gates on d1 and d2 (not in the rules): least poles/fu "
            + ", ".join(f"{loop} {loaded['pole_ratio'][loop]:.2f}" for loop in spec["loops"])
            + "; least PM " + ", ".join(f"{loop} {loaded['phase_margin'][loop]:.1f} deg"
                                        for loop in spec["loops"])
            + "; design rules " + (", ".join(broken) + " broken" if broken else "all met"))

    # estimate offset and input capacitance
    log(f"  offset sigma (VT mismatch of the kit, pair + mirrors via gm3/gm1 + M7/M8): "
        f"{summary['offset'] * 1e3:.2f} mV, limit 4 mV")
    log(f"  input capacitance at inn (estimate): {summary['input_capacitance'] * 1e15:.0f} fF")

    # simulate noise
    log("  ngspice .noise of the sized OTA, input-referred, at each corner:")
    noise = {}
    for corner in results:
        noise[corner] = simulated_noise(corner, name, spec, folder)
        log(f"    {corner:<8} white {noise[corner]['white'] * 1e9:5.1f} nV/rtHz, 50 Hz to 4 kHz: "
            f"total {noise[corner]['total'] * 1e6:5.2f} uV, "
            f"1/f {noise[corner]['flicker'] * 1e6:5.2f} uV")
    worst_flicker = max(entry["flicker"] for entry in noise.values())
    figures = {"flicker": worst_flicker}
    if spec["budget"]:
        rho = mirror_share(spec, hot)
        simple = hot["gm3"] / hot["gm1"]
        formula = sampled_thermal(spec, hot, rho)
        plain = sampled_thermal(spec, hot, simple)
        floor = sampled_from_floor(noise[SPEED_CORNER]["white"], hot)
        budget = spec["budget"]
        log(f"  sampled thermal noise in band at {SPEED_CORNER} (budget "
            f"{budget['thermal'] * 1e6:g} uV):")
        log(f"    2kT gamma (1+rho) B beta/CL, gamma 2/3, rho = gm3/gm1 = {simple:.2f}: "
            f"{plain * 1e6:.2f} uV")
        log(f"    same with rho the whole mirror share (M3-M8) = {rho:.2f}: {formula * 1e6:.2f} uV")
        log(f"    from the .noise white floor, white^2 beta Gm/(4 CL): {floor * 1e6:.2f} uV")
        verdict = "meets" if worst_flicker <= budget["flicker"] else "misses"
        log(f"  1/f in band, worst corner: {worst_flicker * 1e6:.2f} uV, {verdict} the "
            f"{budget['flicker'] * 1e6:g} uV budget")
        figures.update({"thermal_formula": plain, "thermal_share": formula,
                        "thermal_floor": floor})
        trade_off(lookups, name, spec, chosen, fit, folder, log)
    return {"simulated": simulated, "noise": noise, "figures": figures}


def trade_off(lookups, name, spec, chosen, fit, folder, log):
    """The mirror length against 1/f noise and the hold loop's margin, other choices held."""
    log("  mirror length against 1/f and hold-loop margin (other choices held):")
    log("    mirror L um   W um     hold poles/fu   hold PM   1/f uV   thermal uV   gain dB   "
        "offset mV   rules")
    for length in spec["candidates"]["mirror_length"]:
        choice = dict(chosen["choice"], mirror_length=length)
        try:
            sizes = sizes_from_choice(lookups, spec, choice)
            results, summary = evaluate(lookups, spec, sizes)
        except (SizingError, tables.TableError) as error:
            log(f"    {length:5.2f}        outside the tables ({error})")
            continue
        noise = candidate_noise(name, sizes, results, spec, folder)
        broken = violations(spec, summary)
        log(f"    {length:5.2f}        {sizes['M3']['w']:7.2f}  "
            f"{summary['pole_ratio']['hold']:5.2f}           {summary['phase_margin']['hold']:4.0f}"
            f"      {noise['flicker'] * 1e6:5.2f}    {noise['thermal'] * 1e6:5.2f}        "
            f"{summary['gain_db']:5.1f}     {summary['offset'] * 1e3:5.2f}       "
            f"{', '.join(broken) or 'all met'}")


def netlist_differences(path, name, sizes, names=None):
    """Devices of a netlist whose type, W, L or nf differ from the sizes, or the read error."""
    names = names or netlist_names(name)
    try:
        devices = read_subcircuit(path, name, names)["devices"]
    except SizingError as error:
        return [str(error)]
    differing = []
    for device_name in names:
        device, size = devices[device_name], sizes[device_name]
        if device["device"] != size["device"] or any(abs(device[key] - size[key]) > 1e-9
                                                     for key in ("w", "l", "nf")):
            differing.append(device_name)
    return differing


# Fully differential family: both outputs of today's structure, an adaptive tail (Degrauwe,
# Rijmenants, Vittoz and De Man, "Adaptive biasing CMOS amplifiers", IEEE JSSC 1982), trim sinks
# for the common-mode feedback and a replica diode for their gate voltage
FD_NAMES = tuple(f"M{index}" for index in range(1, 29))
# fixed pushes that feed the trim sinks: their diode, its copy of the bias and one push an output
FD_FIXED_NAMES = ("M29", "M30", "M31", "M32")
FD_NETS = {
    "M1": ("d1", "inn", "tail", "vss"), "M2": ("d2", "inp", "tail", "vss"),
    "M3": ("d1", "d1", "vdd", "vdd"), "M4": ("d2", "d2", "vdd", "vdd"),
    "M5": ("d5", "d1", "vdd", "vdd"), "M6": ("outp", "d2", "vdd", "vdd"),
    "M7": ("d5", "d5", "vss", "vss"), "M8": ("outp", "d5", "vss", "vss"),
    "M9": ("ibias", "ibias", "vss", "vss"), "M10": ("tail", "ibias", "vss", "vss"),
    "M11": ("d6", "d2", "vdd", "vdd"), "M12": ("outn", "d1", "vdd", "vdd"),
    "M13": ("d6", "d6", "vss", "vss"), "M14": ("outn", "d6", "vss", "vss"),
    "M15": ("outp", "cmfb", "vss", "vss"), "M16": ("outn", "cmfb", "vss", "vss"),
    "M17": ("ibcm", "ibcm", "vss", "vss"), "M18": ("vbcm", "vdd", "ibcm", "vss"),
    "M19": ("excess1", "d1", "vdd", "vdd"), "M20": ("excess1", "d6", "vss", "vss"),
    "M21": ("excess1", "excess1", "vss", "vss"), "M22": ("tail", "excess1", "vss", "vss"),
    "M23": ("vdd", "ibias", "excess1", "vss"),
    "M24": ("excess2", "d2", "vdd", "vdd"), "M25": ("excess2", "d5", "vss", "vss"),
    "M26": ("excess2", "excess2", "vss", "vss"), "M27": ("tail", "excess2", "vss", "vss"),
    "M28": ("vdd", "ibias", "excess2", "vss"),
    "M29": ("vbp", "vbp", "vdd", "vdd"), "M30": ("vbp", "ibias", "vss", "vss"),
    "M31": ("outp", "vbp", "vdd", "vdd"), "M32": ("outn", "vbp", "vdd", "vdd"),
}
FD_PORTS = ("inp", "inn", "outp", "outn", "cmfb", "vbcm", "ibias", "ibcm", "vdd", "vss")
# Each side's devices and its mirror image on the other side
FD_PAIRS = (("M1", "M2"), ("M3", "M4"), ("M5", "M11"), ("M6", "M12"), ("M7", "M13"),
            ("M8", "M14"), ("M15", "M16"), ("M19", "M24"), ("M20", "M25"), ("M21", "M26"),
            ("M22", "M27"), ("M23", "M28"), ("M31", "M32"))
FD_WIRE = {"tail": 3e-15, "d1": 4e-15, "d2": 4e-15, "d5": 3e-15, "d6": 3e-15,
           "excess1": 2e-15, "excess2": 2e-15}
# The nMOS copy into each subtraction node is this much wider than the pMOS copy it meets, so that
# at balance both nodes lose and sit on their clamps: the pMOS copy's longer VDS and the nMOS
# copy's shorter one would otherwise leave an excess of about 20 % in both, which the adaptive
# tail would add to the quiescent current.
FD_DEAD_ZONE = 1.5
# Excess that the adaptive diode takes in the clamp check, as a share of a copy; the follower
# must stay this far below the diode's VGS there
FD_CLAMP_SHARE = 0.05
FD_CLAMP_GAP = 0.05
# least finger width of the kit (0.42 um) on the 0.05 um grid
MIN_FINGER = 0.45
FOLLOWER = "nfet_01v8_lvt"
ADAPTIVE = "nfet_01v8"

FD_OTAS = {
    "flands_fd_ota1": {
        "about": "fully differential, first integrator",
        # B = 9/8 on the push and the mirrored sink alike, and two trim fingers fed by fixed pushes; with one
        # trim finger in eight the drawn first integrator's output common mode sat 55 mV under vcm at ff_hot
        "mirror_ratio": 1.125,
        "bias_current": 5e-6,
        "bcm_current": 2.5e-6,
        "tail_ratio": 8,
        # copies of the pair currents are one finger of the mirror diodes
        "copy_fingers": 8,
        "feed_fingers": 4,
        "trim_fingers": 2,
        # Fixed pushes of the trim's nominal current feed the trim sinks, so that each sink mirrors the whole of
        # B like its push: with the trim carved out of the sink, a slewing step pushed 9/8 and pulled 7/8 of the
        # pair current and lifted the output common mode 55 to 85 mV, whose slow return held the drawn first
        # integrator at 0.114 % at ss_cold for steps that end 0.4 V from vcm a side.
        "fixed_push_fingers": 4,
        # 13 tail fingers on 2, A = 0.81: at 11 (A = 0.69) the drawn first integrator settled to 0.107 % at ss_cold
        "adaptive_fingers": (2, 13),
        "slew_min": 80e-6,
        "loops": {
            "integrating": {"feedback": 0.77, "mim": 4.2e-12, "other": 0.8e-12},
            "hold": {"feedback": 0.96, "mim": 2.2e-12, "other": 0.8e-12},
        },
        "pole_floor_hz": 80e6,
        "hold_pole_ratio": POLE_RATIO,
        "gain_floor_db": 43.0,
        "gm_floor": 362e-6,
        "supply_max": 140e-6,
        "input_capacitance_max": 0.25e-12,
        "choice": {"pair_length": 1.0, "pair_gmid": 19.0, "mirror_length": 0.5,
                   "mirror_vsg": 1.18, "lower_device": "nfet_01v8", "lower_length": 1.0,
                   "lower_gmid": 12.0, "tail_length": 2.0, "adaptive_length": 0.5,
                   "tail_gmid": 16.0, "follower_length": 1.0, "follower_width": 10.0},
    },
    "flands_fd_ota2": {
        "about": "fully differential, second integrator",
        # B = 1 on twice the pair current keeps Gm and puts a third of B = 2's gate load on the
        # diode node, so the mirrors can take L = 1 um for the offset row and keep the hold margin;
        # with B = 2 the offset and the hold margin could not both be met
        "mirror_ratio": 1,
        "bias_current": 2.5e-6,
        "bcm_current": 1.25e-6,
        "tail_ratio": 4,
        "copy_fingers": 4,
        "feed_fingers": 2,
        # A quarter of each sink trims: with an eighth, mismatch at ss_cold drove the trim fingers
        # to nearly nothing and left the output common mode tens of mV low
        "trim_fingers": 1,
        "fixed_push_fingers": 0,
        "adaptive_fingers": (4, 11),
        "slew_min": 20e-6,
        "loops": {
            "integrating": {"feedback": 0.76, "mim": 1.15e-12, "other": 0.45e-12},
            "hold": {"feedback": 0.94, "mim": 0.29e-12, "other": 0.41e-12},
        },
        "pole_floor_hz": None,
        # The tables put the hold crossover near 48 MHz, fd_int2_ac near 30 MHz, so the hold loop
        # is held to its simulated margin (fd_int2_pm_hold) and only a pole under it is a fault
        "hold_pole_ratio": 1.0,
        "gain_floor_db": 43.0,
        "gm_floor": 95e-6,
        # the plan's 30 uA share, raised by B = 1's doubled pair current; the modulator stays
        # inside its 190 uA
        "supply_max": 32e-6,
        "input_capacitance_max": 0.1e-12,
        "choice": {"pair_length": 1.0, "pair_gmid": 20.0, "mirror_length": 1.0,
                   "mirror_vsg": 1.2, "lower_device": "nfet_01v8", "lower_length": 1.5,
                   "lower_gmid": 12.0, "tail_length": 1.0, "adaptive_length": 0.5,
                   "tail_gmid": 16.0, "follower_length": 1.0,
                   "follower_width": 4.0},
    },
}


def fd_adaptive_factor(spec):
    """A: the copy's share of a pair current times the adaptive tail device's ratio."""
    diode, tail = spec["adaptive_fingers"]
    return tail / (diode * spec["copy_fingers"])


def adaptive_tail_sizes(fingers, length, bias_width, bias_length, follower_width, follower_length):
    """Adaptive diodes and tail devices at the bias diode's W/L, and the clamp followers.

    The adaptive devices keep M9's W/L at a short length: their gates are the subtraction nodes,
    which only a copy's current charges, so a long gate would hold the adaptive tail back through a
    slew.
    """
    diode, tail = fingers
    finger = max(MIN_FINGER, round_width(bias_width * length / bias_length))
    sizes = {}
    for name, count in (("M21", diode), ("M26", diode), ("M22", tail), ("M27", tail)):
        sizes[name] = device(ADAPTIVE, finger, length, count)
    count = fingers_for(follower_width)
    for name in ("M23", "M28"):
        sizes[name] = device(FOLLOWER, follower_width / count, follower_length, count)
    return sizes


def fd_names(spec):
    """Device names of one fully differential OTA: the fixed pushes only where it has them."""
    return FD_NAMES + (FD_FIXED_NAMES if spec["fixed_push_fingers"] else ())


def fd_lower_fingers(spec):
    """Fingers of the nMOS diode, of each output's main sink and of its trim device.

    The diode takes the feed, as many fingers of the pMOS diode as it has itself, so one of its
    fingers is a copy like one finger of the pMOS diode; each output's sink carries B pair
    currents, trim_fingers of it the trim device unless fixed pushes feed the trim beside the sink.
    """
    diode = spec["feed_fingers"]
    trim = spec["trim_fingers"]
    carved = 0 if spec["fixed_push_fingers"] else trim
    return diode, round(spec["mirror_ratio"] * spec["copy_fingers"]) - carved, trim


def fd_sizes(lookups, spec):
    """Widths from ID/(W/L) at the chosen inversion levels, fingers set by the ratios."""
    choice = spec["choice"]
    ratio = spec["mirror_ratio"]
    current = spec["bias_current"] * spec["tail_ratio"] / 2
    hot = lookups[SPEED_CORNER]
    cold = lookups[HEADROOM_CORNER]
    copies = spec["copy_fingers"]

    # pair at its gm/ID, speed corner
    pair = hot.at(PAIR, choice["pair_length"], 0.2, "gmid", choice["pair_gmid"], vsb=0.2)
    pair_width = current / pair["density"] * choice["pair_length"]

    # pMOS diode at its VSG, headroom corner; a copy is one of its fingers
    vsg = choice["mirror_vsg"]
    mirror = cold.at(MIRROR, choice["mirror_length"], vsg, "vgs", vsg)
    mirror_finger = max(MIN_FINGER, current / mirror["density"] * choice["mirror_length"] / copies)

    # nMOS diode at its gm/ID, speed corner; each finger carries a copy's current
    diode_fingers, sink_fingers, trim_fingers = fd_lower_fingers(spec)
    vds = 0.7
    for _ in range(4):
        lower = hot.at(choice["lower_device"], choice["lower_length"], vds, "gmid",
                       choice["lower_gmid"])
        vds = lower["vgs"]
    lower_finger = max(MIN_FINGER, current / lower["density"] * choice["lower_length"]
                       / copies)

    # bias diode at its gm/ID, headroom corner; adaptive devices are fingers of the same unit
    tail = cold.at(TAIL, choice["tail_length"], 0.2, "gmid", choice["tail_gmid"])
    bias_width = spec["bias_current"] / tail["density"] * choice["tail_length"]

    sizes = {}
    fingers = fingers_for(pair_width)
    for name in ("M1", "M2"):
        sizes[name] = device(PAIR, pair_width / fingers, choice["pair_length"], fingers)
    feed = spec["feed_fingers"]
    for name, count in (("M3", copies), ("M4", copies), ("M5", feed), ("M11", feed),
                        ("M6", round(ratio * copies)), ("M12", round(ratio * copies)), ("M19", 1), ("M24", 1)):
        sizes[name] = device(MIRROR, mirror_finger, choice["mirror_length"], count)
    for name, count in (("M7", diode_fingers), ("M13", diode_fingers), ("M8", sink_fingers),
                        ("M14", sink_fingers), ("M15", trim_fingers), ("M16", trim_fingers),
                        ):
        sizes[name] = device(choice["lower_device"], lower_finger, choice["lower_length"], count)
    for name in ("M20", "M25"):
        sizes[name] = device(choice["lower_device"], lower_finger * FD_DEAD_ZONE,
                             choice["lower_length"], 1)

    # replica diode at the trim device's nominal density on ibcm
    replica = lower_finger * spec["bcm_current"] / (current / copies)
    count = max(1, int(round(replica / lower_finger)))
    sizes["M17"] = device(choice["lower_device"], replica / count, choice["lower_length"], count)
    sizes["M18"] = device(TAIL, 1.0, 0.5, 1)
    sizes["M9"] = device(TAIL, bias_width, choice["tail_length"], 1)
    sizes["M10"] = device(TAIL, bias_width, choice["tail_length"], spec["tail_ratio"])
    sizes.update(adaptive_tail_sizes(spec["adaptive_fingers"], choice["adaptive_length"],
                                     bias_width, choice["tail_length"], choice["follower_width"],
                                     choice["follower_length"]))

    # fixed pushes: a diode of their fingers on a copy of the bias diode's current
    fixed = spec["fixed_push_fingers"]
    if fixed:
        trim_current = trim_fingers * current / copies
        if abs(spec["bias_current"] - trim_current) > 0.01 * trim_current:
            raise SizingError(f"fixed pushes carry {spec['bias_current'] * 1e6:g} uA, the trim "
                              f"{trim_current * 1e6:g} uA")
        for name in ("M29", "M31", "M32"):
            sizes[name] = device(MIRROR, mirror_finger, choice["mirror_length"], fixed)
        sizes["M30"] = device(TAIL, bias_width, choice["tail_length"], 1)
    return sizes


def fd_clamp_level(lookup, sizes, gate, current):
    """Subtraction node held by the follower: its gate voltage less its VGS at the shortfall."""
    size = sizes["M23"]
    level = 0.2
    for _ in range(12):
        point = lookup.at(FOLLOWER, size["l"], lookup.table.vdd - level, "density",
                          current / aspect(size), vsb=min(max(level, 0.0), 0.3))
        previous = level
        level = gate - point["vgs"]
        if abs(level - previous) < 0.0005:
            break
    return level, point


def subtraction_nodes(lookup, sizes, factor, current, bias_vgs, source, vdd):
    """Copy current, clamp level and operating points of the excess1 side at balance.

    The losing node sits on its follower's clamp; the adaptive diode and tail device are taken at
    a small excess, FD_CLAMP_SHARE of a copy, for the clamp check and the tail device's margin.
    """
    m = sizes
    copy = current * m["M19"]["nf"] / m["M3"]["nf"]
    clamp, point23 = fd_clamp_level(lookup, m, bias_vgs, (FD_DEAD_ZONE - 1) * copy)
    point23["vsb"] = clamp
    excess = factor * FD_CLAMP_SHARE * 2 * current
    points = {
        "M19": lookup.at(MIRROR, m["M19"]["l"], vdd - clamp, "density", copy / aspect(m["M19"])),
        "M20": lookup.at(m["M20"]["device"], m["M20"]["l"], max(clamp, 0.05), "density",
                         FD_DEAD_ZONE * copy / aspect(m["M20"])),
        "M21": lookup.diode(ADAPTIVE, m["M21"]["l"], FD_CLAMP_SHARE * copy / aspect(m["M21"])),
        "M22": lookup.at(ADAPTIVE, m["M22"]["l"], source, "density", excess / aspect(m["M22"])),
        "M23": point23,
    }
    return copy, clamp, points


def fd_evaluate_corner(lookup, corner, sizes, spec):
    """Operating point, margins, gain, poles, loops, currents of a fully differential OTA."""
    vdd = tables.CORNERS[corner]["vdd"]
    vcm = vdd / 2
    ratio = spec["mirror_ratio"]
    m = sizes
    lower_kind = m["M7"]["device"]

    # bias diode, tail current and tail node
    point9 = lookup.diode(TAIL, m["M9"]["l"], spec["bias_current"] / aspect(m["M9"]))
    tail = spec["bias_current"] * spec["tail_ratio"]
    source = 0.2
    for _ in range(8):
        current = tail / 2
        point3 = lookup.diode(MIRROR, m["M3"]["l"], current / aspect(m["M3"]))
        drain = vdd - point3["vgs"]
        point1 = lookup.at(PAIR, m["M1"]["l"], max(drain - source, 0.05), "density",
                           current / aspect(m["M1"]), vsb=max(source, 0.0))
        previous = source
        source = vcm - point1["vgs"]
        if source < float(lookup.table.vds[0]):
            raise SizingError(f"{corner}: tail node at {source:.3f} V, below the table")
        point10 = lookup.at(TAIL, m["M10"]["l"], source, "vgs", point9["vgs"])
        tail = point10["density"] * aspect(m["M10"])
        if abs(source - previous) < 0.0005:
            break
    current = tail / 2

    # feed, nMOS diode, trim sinks and replica
    feed = current * m["M5"]["nf"] / m["M3"]["nf"]
    point7 = lookup.diode(lower_kind, m["M7"]["l"], feed / aspect(m["M7"]))
    point5 = lookup.at(MIRROR, m["M5"]["l"], vdd - point7["vgs"], "density",
                       feed / aspect(m["M5"]))
    point17 = lookup.diode(lower_kind, m["M17"]["l"], spec["bcm_current"] / aspect(m["M17"]))

    # fixed pushes: each output's carries the bias current, as its diode does
    fixed = spec["bias_current"] if spec["fixed_push_fingers"] else 0.0
    if fixed:
        point29 = lookup.diode(MIRROR, m["M29"]["l"], fixed / aspect(m["M29"]))

    # subtraction nodes: the losing node sits at the clamp level
    copy, clamp, adaptive = subtraction_nodes(lookup, m, fd_adaptive_factor(spec), current,
                                              point9["vgs"], source, vdd)
    point19, point20, point21, point22, point23 = (adaptive[name] for name in
                                                   ("M19", "M20", "M21", "M22", "M23"))

    levels = []
    for level in OUTPUT_LEVELS:
        outp, outn = vcm + level, vcm - level
        entry = {"outp": outp, "outn": outn, "margins": {}}
        for side, out in (("p", outp), ("n", outn)):
            push = lookup.at(MIRROR, m["M6"]["l"], vdd - out, "density",
                             ratio * current / aspect(m["M6"]))
            sink = lookup.at(lower_kind, m["M8"]["l"], out, "density",
                             (ratio * current + fixed) / (aspect(m["M8"]) + aspect(m["M15"])))
            entry[side] = {"push": push, "sink": sink}
            if fixed:
                entry[side]["fixed"] = lookup.at(MIRROR, m["M31"]["l"], vdd - out, "density",
                                                 fixed / aspect(m["M31"]))
        margins = {
            "M1": drain - source - point1["vdsat"], "M3": point3["vgs"] - point3["vdsat"],
            "M5": vdd - point7["vgs"] - point5["vdsat"],
            "M6": vdd - outp - entry["p"]["push"]["vdsat"],
            "M12": vdd - outn - entry["n"]["push"]["vdsat"],
            "M7": point7["vgs"] - point7["vdsat"],
            "M8": outp - entry["p"]["sink"]["vdsat"], "M15": outp - entry["p"]["sink"]["vdsat"],
            "M14": outn - entry["n"]["sink"]["vdsat"], "M16": outn - entry["n"]["sink"]["vdsat"],
            "M9": point9["vgs"] - point9["vdsat"], "M10": source - point10["vdsat"],
            "M17": point17["vgs"] - point17["vdsat"],
            "M19": vdd - clamp - point19["vdsat"], "M20": clamp - point20["vdsat"],
            "M21": point21["vgs"] - point21["vdsat"], "M22": source - point22["vdsat"],
        }
        if fixed:
            margins.update({"M29": point29["vgs"] - point29["vdsat"],
                            "M30": vdd - point29["vgs"] - point9["vdsat"],
                            "M31": vdd - outp - entry["p"]["fixed"]["vdsat"],
                            "M32": vdd - outn - entry["n"]["fixed"]["vdsat"]})
        for left, right in FD_PAIRS:
            if left in margins and right not in margins:
                margins[right] = margins[left]
            elif right in margins and left not in margins:
                margins[left] = margins[right]
        entry["margins"] = margins
        levels.append(entry)

    # half-circuit Gm and gain; gds1 and gds3 take a little of the pair's current at d1
    gm1 = point1["gm"] * scale(m["M1"])
    gm3 = point3["gm"] * scale(m["M3"])
    gm7 = point7["gm"] * scale(m["M7"])
    share = gm3 / (gm3 + point1["gds"] * scale(m["M1"]) + point3["gds"] * scale(m["M3"]))
    transconductance = 2 * ratio * gm1 * share
    for entry in levels:
        gains = []
        for side in ("p", "n"):
            load = entry[side]["push"]["gds"] * scale(m["M6"]) \
                + entry[side]["sink"]["gds"] * (scale(m["M8"]) + scale(m["M15"]))
            if fixed:
                load += entry[side]["fixed"]["gds"] * scale(m["M31"])
            gains.append(transconductance / load)
        entry["gain"] = min(gains)
        entry["gain_db"] = 20 * math.log10(entry["gain"])

    # node capacitances and poles
    middle = levels[OUTPUT_LEVELS.index(0.0)]
    pair_drain = (point1["capbd"] + point1["cgdo"]) * scale(m["M1"])
    gates = (point3["cgate"] * (scale(m["M3"]) + scale(m["M5"]) + scale(m["M19"]))
             + middle["p"]["push"]["cgate"] * scale(m["M6"]))
    sink_gate = middle["p"]["sink"]["cgate"]
    capacitance = {
        "d1": gates + point3["capbd"] * scale(m["M3"]) + pair_drain + FD_WIRE["d1"],
        "d5": point7["cgate"] * scale(m["M7"]) + sink_gate * (scale(m["M8"]) + scale(m["M25"]))
        + point7["capbd"] * scale(m["M7"]) + (point5["capbd"] + point5["cgdo"]) * scale(m["M5"])
        + FD_WIRE["d5"],
    }
    output = (middle["p"]["push"]["capbd"] + middle["p"]["push"]["cgdo"]) * scale(m["M6"]) \
        + (middle["p"]["sink"]["capbd"] + middle["p"]["sink"]["cgdo"]) \
        * (scale(m["M8"]) + scale(m["M15"]))
    if fixed:
        output += (middle["p"]["fixed"]["capbd"] + middle["p"]["fixed"]["cgdo"]) * scale(m["M31"])
    poles = {
        "M4/M6": gm3 / (2 * math.pi * capacitance["d1"]),
        "M3/M5": gm3 / (2 * math.pi * capacitance["d1"]),
        "M7/M8": gm7 / (2 * math.pi * capacitance["d5"]),
    }
    weakest = min(entry["gain"] for entry in levels)
    loops = {}
    for name, loop in spec["loops"].items():
        load = loop_load(loop, corner) + output
        unity = loop["feedback"] * transconductance / (2 * math.pi * load)
        loops[name] = {
            "feedback": loop["feedback"], "load": load, "unity": unity,
            "pole_ratio": min(poles.values()) / unity,
            "phase_margin": phase_margin(weakest, loop["feedback"], transconductance, load, poles),
        }

    # supply: tail, two feeds, two pushes, two copies from vdd, bias and replica, fixed pushes and their diode
    supply = tail + 2 * feed + 2 * ratio * current + 2 * FD_DEAD_ZONE * copy \
        + spec["bias_current"] \
        + spec["bcm_current"] + (3 * fixed if fixed else 0.0)
    points = {"M1": point1, "M3": point3, "M5": point5, "M6": middle["p"]["push"],
              "M7": point7, "M8": middle["p"]["sink"], "M9": point9, "M10": point10,
              "M17": point17, "M19": point19, "M20": point20, "M21": point21, "M22": point22,
              "M23": point23}
    if fixed:
        points.update({"M29": point29, "M31": middle["p"]["fixed"]})
    return {
        "corner": corner, "vdd": vdd, "tail": tail, "source": source, "drain": drain,
        "levels": levels, "gm1": gm1, "gm3": gm3, "gm7": gm7,
        "transconductance": transconductance, "capacitance": capacitance, "poles": poles,
        "loops": loops, "output_capacitance": output, "clamp": clamp,
        "diode_vgs": point21["vgs"], "vbcm": point17["vgs"], "trim_vgs": point7["vgs"],
        "copy": copy, "supply": supply, "slew": fd_slew(spec, m, tail),
        "input_capacitance": INPUT_SHARE * point1["cgate"] * scale(m["M1"]),
        "gmid": {name: point["gm"] / point["id"] for name, point in points.items()},
        "vsg": point3["vgs"],
    }


def fd_slew(spec, sizes, tail):
    """Least output current of a side at the adaptive ceiling: the pull-down, whose trim share
    stays at its quiescent current unless fixed pushes feed the trim beside a whole sink."""
    ceiling = tail / (1 - fd_adaptive_factor(spec))
    if spec["fixed_push_fingers"]:
        return spec["mirror_ratio"] * ceiling
    main = sizes["M8"]["nf"] / (sizes["M8"]["nf"] + sizes["M15"]["nf"])
    return spec["mirror_ratio"] * ceiling * main


def kit_vt_sigma(size):
    """VT mismatch sigma of one device as the kit draws it.

    The kit scales nfet_01v8's mismatch term by the same width and length factors as its corner
    shift, which makes a narrow, short device's sigma up to about 1.6 times A / sqrt(W L).
    """
    width, length = size["w"], size["l"]
    value = MATCHING[size["device"]] / math.sqrt(width * length)
    if size["device"] == "nfet_01v8":
        value *= ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
                  * (0.001 * 56 / (width * length) + 0.999))
    return value


def fd_offset_sigma(sizes, result):
    """Differential input offset sigma from VT mismatch, each device weighted by its path.

    A pMOS diode moves every current mirrored from its side; a push carries 1 / (1 + m) of the
    differential output and the feed, the nMOS mirror, the trim and a fixed push m / (1 + m),
    t / (1 + m) and t / (1 + m), where m is the mirrored sink's current and t the trim's, each as a
    share of the push's. Without fixed pushes the trim is carved out of the sink and t = 1 - m.
    """
    gmid = result["gmid"]
    mirror = gmid["M3"] / gmid["M1"]
    lower = gmid["M7"] / gmid["M1"]
    if "M31" in sizes:
        main = sizes["M8"]["nf"] / sizes["M6"]["nf"]
        trim = sizes["M15"]["nf"] / sizes["M6"]["nf"]
    else:
        main = sizes["M8"]["nf"] / (sizes["M8"]["nf"] + sizes["M15"]["nf"])
        trim = 1 - main
    weights = {"M1": 1.0, "M3": mirror, "M6": mirror / (1 + main),
               "M5": mirror * main / (1 + main), "M7": lower * main / (1 + main),
               "M8": lower * main / (1 + main), "M15": lower * trim / (1 + main)}
    if "M31" in sizes:
        weights["M31"] = gmid["M31"] / gmid["M1"] * trim / (1 + main)
    variance = 0.0
    for left, right in FD_PAIRS:
        weight = weights.get(left)
        if weight is not None:
            variance += weight ** 2 * (kit_vt_sigma(sizes[left]) ** 2
                                       + kit_vt_sigma(sizes[right]) ** 2)
    return math.sqrt(variance)


def fd_summarize(spec, sizes, results):
    """The worst of every figure over corners and output levels."""
    cold = results[HEADROOM_CORNER]
    return {
        "gain_db": min(entry["gain_db"] for result in results.values()
                       for entry in result["levels"]),
        "headroom": min(min(entry["margins"].values()) for entry in cold["levels"]),
        "vsg": cold["vsg"],
        "gm": results[SPEED_CORNER]["gm1"],
        "least_pole": min(min(result["poles"].values()) for result in results.values()),
        "pole_ratio": {loop: min(result["loops"][loop]["pole_ratio"]
                                 for result in results.values()) for loop in spec["loops"]},
        "phase_margin": {loop: min(result["loops"][loop]["phase_margin"]
                                   for result in results.values()) for loop in spec["loops"]},
        "slew": min(result["slew"] for result in results.values()),
        "supply": results["tt"]["supply"] if "tt" in results else None,
        "offset": max(fd_offset_sigma(sizes, result) for result in results.values()),
        "input_capacitance": max(result["input_capacitance"] for result in results.values()),
        "clamp_gap": min(result["diode_vgs"] - result["clamp"] for result in results.values()),
    }


def fd_violations(spec, summary):
    """Design rules a fully differential sizing breaks, by name."""
    broken = []
    if summary["headroom"] < HEADROOM_DESIGN:
        broken.append("headroom")
    if summary["vsg"] > VSG_LIMIT:
        broken.append("vsg")
    if summary["gain_db"] < spec["gain_floor_db"]:
        broken.append("gain")
    if summary["gm"] < spec["gm_floor"]:
        broken.append("gm")
    if summary["slew"] < spec["slew_min"]:
        broken.append("slew")
    if summary["supply"] is not None and summary["supply"] > spec["supply_max"]:
        broken.append("supply")
    if summary["input_capacitance"] > spec["input_capacitance_max"]:
        broken.append("input")
    if summary["clamp_gap"] < FD_CLAMP_GAP:
        broken.append("clamp")
    floor = spec["pole_floor_hz"]
    if floor is not None and summary["least_pole"] < floor:
        broken.append("poles")
    if summary["pole_ratio"]["hold"] < spec["hold_pole_ratio"]:
        broken.append("poles_hold")
    return broken


def fd_report(name, spec, sizes, results, summary, log):
    ratio = spec["mirror_ratio"]
    choice = spec["choice"]
    nominal = spec["bias_current"] * spec["tail_ratio"]
    log(f"  choice: {describe_choice(choice)}, follower L {choice['follower_length']:g} um")
    log(f"  currents: tail {nominal * 1e6:g} uA nominal (M10:M9 = {spec['tail_ratio']}), "
        f"B = {ratio}, copies {sizes['M19']['nf']}/{sizes['M3']['nf']} of each pair current, "
        f"A = {fd_adaptive_factor(spec):.4f} (ceiling {1 / (1 - fd_adaptive_factor(spec)):.2f} "
        f"times the tail), " + (f"trim {sizes['M15']['nf']} fingers beside a sink of {sizes['M8']['nf']}, fed "
                                f"by fixed pushes of {sizes['M31']['nf']}" if "M31" in sizes else
                                f"trim share {sizes['M15']['nf']}/{sizes['M8']['nf'] + sizes['M15']['nf']}")
        + f", replica on {spec['bcm_current'] * 1e6:g} uA")
    cold = results[HEADROOM_CORNER]
    hot = results[SPEED_CORNER]
    log("  device  type            W um    L um  nf  finger   gm/ID hot/cold   "
        "VDS-VDSAT mV at ss_cold, outp - vcm -0.35/0/+0.35 V (tables)")
    for device_name in fd_names(spec):
        size = sizes[device_name]
        margins = "/".join(f"{entry['margins'][device_name] * 1e3:4.0f}"
                           if device_name in entry["margins"] else "   -"
                           for entry in cold["levels"])
        gmid = (f"{hot['gmid'][device_name]:5.1f}/{cold['gmid'][device_name]:4.1f}"
                if device_name in hot["gmid"] else "     -    ")
        log(f"  {device_name:<6}  {size['device']:<14} {size['w']:6.2f}  {size['l']:5.2f}  "
            f"{size['nf']:2d}  {size['finger']:5.2f}    {gmid}      {margins}")
    log(f"  least VDS - VDSAT at ss_cold: {summary['headroom'] * 1e3:.0f} mV (design "
        f"{HEADROOM_DESIGN * 1e3:.0f} mV, rule {HEADROOM_MIN * 1e3:.0f} mV); VSG(M3) "
        f"{summary['vsg']:.3f} V, limit {VSG_LIMIT} V; M18 carries no DC current and the "
        f"followers sit 1 V from saturation, so neither is listed")
    log("  corner    gain dB -0.35/0/+0.35   gm1 uS  Gm uS  poles MHz d1 d5 | loop: fu MHz, "
        "poles/fu, PM (estimate) | tail uA, slew uA, supply uA | clamp V, diode V, vbcm V")
    for corner, result in results.items():
        gains = "/".join(f"{entry['gain_db']:.1f}" for entry in result["levels"])
        loops = " | ".join(
            f"{loop}: {entry['unity'] / 1e6:4.1f}, {entry['pole_ratio']:.2f}, "
            f"{entry['phase_margin']:.0f} deg" for loop, entry in result["loops"].items())
        log(f"  {corner:<8}  {gains:<22}  {result['gm1'] * 1e6:5.0f}  "
            f"{result['transconductance'] * 1e6:5.0f}  {result['poles']['M3/M5'] / 1e6:5.0f} "
            f"{result['poles']['M7/M8'] / 1e6:5.0f} | {loops} | {result['tail'] * 1e6:5.1f}, "
            f"{result['slew'] * 1e6:5.1f}, {result['supply'] * 1e6:5.1f} | "
            f"{result['clamp']:.3f}, {result['diode_vgs']:.3f}, {result['vbcm']:.3f}")
    log(f"  least gain {summary['gain_db']:.1f} dB (floor {spec['gain_floor_db']:g} dB); "
        f"gm1 at {SPEED_CORNER} {summary['gm'] * 1e6:.0f} uS (floor {spec['gm_floor'] * 1e6:g} uS); "
        f"pull-down at the ideal ceiling {summary['slew'] * 1e6:.1f} uA a side (floor "
        f"{spec['slew_min'] * 1e6:g} uA; the tail reaches about 0.9 of the ceiling); "
        f"supply at tt {summary['supply'] * 1e6:.1f} uA (budget {spec['supply_max'] * 1e6:g} uA)")
    log(f"  least mirror pole {summary['least_pole'] / 1e6:.0f} MHz, "
        f"{summary['pole_ratio']['hold']:.2f} times the hold loop's crossover; "
        f"clamp below the adaptive diode by {summary['clamp_gap'] * 1e3:.0f} mV or more")
    log(f"  offset sigma (VT mismatch): {summary['offset'] * 1e3:.2f} mV; input capacitance "
        f"per input (estimate): {summary['input_capacitance'] * 1e15:.0f} fF")
    broken = fd_violations(spec, summary)
    log(f"  design rules: {', '.join(broken) + ' broken' if broken else 'all met'}")


def fd_family(lookups, log):
    """Sizes, figures and netlist comparison of the fully differential OTAs."""
    family = {}
    for name, spec in FD_OTAS.items():
        log(f"{name} ({spec['about']}), B = {spec['mirror_ratio']}")
        sizes = fd_sizes(lookups, spec)
        results = {corner: fd_evaluate_corner(lookup, corner, sizes, spec)
                   for corner, lookup in lookups.items()}
        summary = fd_summarize(spec, sizes, results)
        fd_report(name, spec, sizes, results, summary, log)
        family[name] = {"sizes": sizes, "summary": summary}
    return family


def main(argv):
    if len(argv) != 3:
        print("usage: sizing.py TABLES_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    source, out = argv[1], argv[2]
    started = time.time()
    lines = []

    def log(message):
        print(message, flush=True)
        lines.append(message)

    lookups = {corner: Lookup(tables.load(source, corner)) for corner in tables.CORNERS}
    log(f"Tables read from {source}: {', '.join(lookups)}")
    everything = {}
    with tempfile.TemporaryDirectory(prefix="flands_sizing_") as folder:
        for name, spec in OTAS.items():
            log(f"{name} ({spec['about']}), B = {spec['mirror_ratio']}")
            fit = search(lookups, name, spec, folder, log)
            chosen = fit[0]
            checks = report_ota(lookups, name, spec, chosen, fit, folder, log)
            everything[name] = {"sizes": chosen["sizes"], "summary": chosen["summary"],
                                "choice": chosen["choice"], "checks": checks}

    # compare the hand-written netlists with the sizes
    for name, entry in everything.items():
        path = os.path.join(tables.PROJECT, "circuits", f"{name}.spice")
        differing = netlist_differences(path, name, entry["sizes"], ota_names(OTAS[name]))
        log(f"{os.path.relpath(path, tables.PROJECT)}: "
            + (f"differs at {', '.join(differing)}" if differing else "carries these sizes"))

    # size the fully differential family and compare its netlists
    family = fd_family(lookups, log)
    for name, entry in family.items():
        path = os.path.join(tables.PROJECT, "circuits", f"{name}.spice")
        differing = netlist_differences(path, name, entry["sizes"], fd_names(FD_OTAS[name]))
        log(f"{os.path.relpath(path, tables.PROJECT)}: "
            + (f"differs at {', '.join(differing)}" if differing else "carries these sizes"))

    os.makedirs(out, exist_ok=True)
    sizes = {name: {device_name: {key: entry["sizes"][device_name][key]
                                  for key in ("device", "w", "l", "nf")}
                    for device_name in ota_names(OTAS[name])}
             for name, entry in everything.items()}
    sizes.update({name: {device_name: {key: entry["sizes"][device_name][key]
                                       for key in ("device", "w", "l", "nf")}
                         for device_name in fd_names(FD_OTAS[name])}
                  for name, entry in family.items()})
    with open(os.path.join(out, "sizes.json"), "w") as handle:
        json.dump(sizes, handle, indent=2)
    log(f"Sizes written to {os.path.join(out, 'sizes.json')}; {time.time() - started:.0f} s, "
        f"ngspice {child_seconds():.0f} CPU s")
    with open(os.path.join(out, "report.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (SizingError, tables.TableError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        sys.exit(1)
