# FLANDS fully differential integrator layouts

import sys
from pathlib import Path

import klayout.db as db

from flands_layout import LABELS, PLATE, Drawing, check_fingers, draw_block, ota_groups, render

# Device sizes: type, finger width, length, fingers, drain, gate, source (um)
OTA1 = {
    "m1": ("nlvt", 4.95, 1, 12, "d1", "inn", "tail"),
    "m2": ("nlvt", 4.95, 1, 12, "d2", "inp", "tail"),
    "m3": ("p", 2.95, 0.5, 8, "d1", "d1", "vdd"),
    "m4": ("p", 2.95, 0.5, 8, "d2", "d2", "vdd"),
    "m5": ("p", 2.95, 0.5, 4, "d5", "d1", "vdd"),
    "m6": ("p", 2.95, 0.5, 9, "outp", "d2", "vdd"),
    "m11": ("p", 2.95, 0.5, 4, "d6", "d2", "vdd"),
    "m12": ("p", 2.95, 0.5, 9, "outn", "d1", "vdd"),
    "m19": ("p", 2.95, 0.5, 1, "excess1", "d1", "vdd"),
    "m24": ("p", 2.95, 0.5, 1, "excess2", "d2", "vdd"),
    "m7": ("n", 1.15, 1, 4, "d5", "d5", "vss"),
    "m8": ("n", 1.15, 1, 9, "outp", "d5", "vss"),
    "m13": ("n", 1.15, 1, 4, "d6", "d6", "vss"),
    "m14": ("n", 1.15, 1, 9, "outn", "d6", "vss"),
    "m15": ("n", 1.15, 1, 2, "outp", "cmfb", "vss"),
    "m16": ("n", 1.15, 1, 2, "outn", "cmfb", "vss"),
    "m17": ("n", 1.15, 1, 1, "ibcm", "ibcm", "vss"),
    "m18": ("n", 1, 0.5, 1, "vbcm", "vdd", "ibcm"),
    "m9": ("n", 4.55, 2, 1, "ibias", "ibias", "vss"),
    "m10": ("n", 4.55, 2, 8, "tail", "ibias", "vss"),
    "m20": ("n", 1.75, 1, 1, "excess1", "d6", "vss"),
    "m25": ("n", 1.75, 1, 1, "excess2", "d5", "vss"),
    "m21": ("n", 1.15, 0.5, 2, "excess1", "excess1", "vss"),
    "m22": ("n", 1.15, 0.5, 13, "tail", "excess1", "vss"),
    "m26": ("n", 1.15, 0.5, 2, "excess2", "excess2", "vss"),
    "m27": ("n", 1.15, 0.5, 13, "tail", "excess2", "vss"),
    "m23": ("nlvt", 5, 1, 2, "vdd", "ibias", "excess1"),
    "m28": ("nlvt", 5, 1, 2, "vdd", "ibias", "excess2"),
    "m29": ("p", 2.95, 0.5, 4, "vbp", "vbp", "vdd"),
    "m30": ("n", 4.55, 2, 1, "vbp", "ibias", "vss"),
    "m31": ("p", 2.95, 0.5, 4, "outp", "vbp", "vdd"),
    "m32": ("p", 2.95, 0.5, 4, "outn", "vbp", "vdd"),
}
OTA2 = {
    "m1": ("nlvt", 4.6, 1, 5, "d1", "inn", "tail"),
    "m2": ("nlvt", 4.6, 1, 5, "d2", "inp", "tail"),
    "m3": ("p", 3.1, 1, 4, "d1", "d1", "vdd"),
    "m4": ("p", 3.1, 1, 4, "d2", "d2", "vdd"),
    "m5": ("p", 3.1, 1, 2, "d5", "d1", "vdd"),
    "m6": ("p", 3.1, 1, 4, "outp", "d2", "vdd"),
    "m11": ("p", 3.1, 1, 2, "d6", "d2", "vdd"),
    "m12": ("p", 3.1, 1, 4, "outn", "d1", "vdd"),
    "m19": ("p", 3.1, 1, 1, "excess1", "d1", "vdd"),
    "m24": ("p", 3.1, 1, 1, "excess2", "d2", "vdd"),
    "m7": ("n", 0.8, 1.5, 2, "d5", "d5", "vss"),
    "m8": ("n", 0.8, 1.5, 3, "outp", "d5", "vss"),
    "m13": ("n", 0.8, 1.5, 2, "d6", "d6", "vss"),
    "m14": ("n", 0.8, 1.5, 3, "outn", "d6", "vss"),
    "m15": ("n", 0.8, 1.5, 1, "outp", "cmfb", "vss"),
    "m16": ("n", 0.8, 1.5, 1, "outn", "cmfb", "vss"),
    "m17": ("n", 0.8, 1.5, 1, "ibcm", "ibcm", "vss"),
    "m18": ("n", 1, 0.5, 1, "vbcm", "vdd", "ibcm"),
    "m9": ("n", 1.4, 1, 1, "ibias", "ibias", "vss"),
    "m10": ("n", 1.4, 1, 4, "tail", "ibias", "vss"),
    "m20": ("n", 1.2, 1.5, 1, "excess1", "d6", "vss"),
    "m25": ("n", 1.2, 1.5, 1, "excess2", "d5", "vss"),
    "m21": ("n", 0.7, 0.5, 4, "excess1", "excess1", "vss"),
    "m22": ("n", 0.7, 0.5, 11, "tail", "excess1", "vss"),
    "m26": ("n", 0.7, 0.5, 4, "excess2", "excess2", "vss"),
    "m27": ("n", 0.7, 0.5, 11, "tail", "excess2", "vss"),
    "m23": ("nlvt", 4, 1, 1, "vdd", "ibias", "excess1"),
    "m28": ("nlvt", 4, 1, 1, "vdd", "ibias", "excess2"),
}

# Finger order of each row, top row first; D is a dummy, | breaks the diffusion
# The second row of a common-centroid pair swaps the devices of the two sides (3 and 4, 5 and 11, 6 and 12,
# 7 and 13, 8 and 14, 31 and 32), so that each mirror's centroid sits at the middle of the pair of rows.
OTA1_ROWS = {
    "p": ["D 19 3 3 6 6 12 12 4 4 5 5 11 11 4 4 12 12 6 6 3 3 6 D | D 29 29 31 31 32 32 D",
          "D 24 4 4 12 12 6 6 3 3 11 11 5 5 3 3 6 6 12 12 4 4 12 D | D 29 29 32 32 31 31 D"],
    "n": ["D 1 1 2 2 2 2 1 1 1 1 2 2 D", "D 2 2 1 1 1 1 2 2 2 2 1 1 D",
          "D 14 14 8 8 7 7 8 8 13 13 8 15 16 14 14 D", "D 8 8 16 14 13 13 14 14 7 7 14 14 15 8 8 D | D 17 D",
          "D 30 10 10 10 10 10 10 10 10 9 D",
          "D 21 21 22 22 22 27 27 22 27 27 27 27 27 27 22 27 22 22 22 22 22 22 27 22 22 27 27 27 26 26 D",
          "D 23 28 28 23 D", "D 20 25 D", "D 18 D"],
}
OTA2_ROWS = {
    "p": ["D 19 12 12 3 3 5 5 4 4 6 6 D",
          "D 24 6 6 4 4 11 11 3 3 12 12 D"],
    "n": ["D 1 2 2 1 1 D", "D 2 1 1 2 2 D",
          "D 8 8 7 7 13 13 14 14 D", "D 14 16 15 8 D | D 17 D",
          "D 10 10 10 10 9 D", "D 20 25 D",
          "D 22 22 27 27 21 21 22 27 26 26 27 27 22 22 D",
          "D 27 27 22 22 26 26 22 22 27 27 21 21 22 22 27 27 D",
          "D 23 28 D", "D 18 D"],
}

# Switch fingers: transmission gates of the kit's switch size, the chopper's of its own
SWITCH = {"n": ("nlvt", 4, 0.15), "p": ("plvt", 4, 0.35)}
CHOPPER = {"n": ("nlvt", 5, 0.15), "p": ("plvt", 5, 0.35)}


def inverse(enable):
    return {"p1": "p1b", "p2": "p2b", "p1d": "p1db", "p2d": "p2db", "rst_q": "rst_qb"}.get(enable, enable + "_b")


def tg(name, a, b, enable, fingers=1):
    """A transmission gate from a to b: one finger, or an even count with a on both ends."""
    if fingers == 1:
        return [(name, a, b, enable, inverse(enable))]
    nets = [a, b] * fingers + [a]
    return [(name, nets[k], nets[k + 1], enable, inverse(enable)) for k in range(fingers)]


def chop(name, outer, inner, enable):
    """The eight fingers of one chopper switch, its outer net at both ends."""
    nets = [outer, inner] * 8 + [outer]
    return [(name, nets[k], nets[k + 1], enable, enable + "b") for k in range(8)]


def side_n(islands):
    """Side n's islands as the mirror image of side p's: the order reversed and every net of side p renamed."""
    rename = {"sump": "sumn", "fbp": "fbn", "topp": "topn", "botap": "botan", "botbp": "botbn", "rbotp": "rbotn",
              "resp": "resn", "rtopp": "rtopn", "rbotcmp": "rbotcmn", "vinp": "vinn", "inp": "inn",
              "vrefp": "vrefn", "vrefn": "vrefp"}
    mirrored = []
    for island in reversed(islands):
        fingers = []
        for name, left, right, enable, disable in reversed(island):
            fingers.append((name[:-2] + "_n", rename.get(right, right), rename.get(left, left), enable, disable))
        mirrored.append(fingers)
    return mirrored


# First integrator's switches in diffusion order, side p then the common-mode group then side n
INT1_SIDE_P = [
    tg("sr_res_p", "resp", "rbotp", "p2d") + tg("sr_vcm_p", "rbotp", "vcm", "p1d"),
    tg("sa_vin_p", "botap", "vinp", "a_vin", 2) + tg("sa_vcm_p", "botap", "vcm", "a_vcm", 2)
    + tg("sa_vrefp_p", "botap", "vrefp", "a_vrefp", 2) + tg("sa_vrefn_p", "botap", "vrefn", "a_vrefn", 2),
    tg("sb_vin_p", "botbp", "vinp", "b_vin", 2) + tg("sb_vcm_p", "botbp", "vcm", "b_vcm", 2)
    + tg("sb_vrefp_p", "botbp", "vrefp", "b_vrefp", 2) + tg("sb_vrefn_p", "botbp", "vrefn", "b_vrefn", 2),
    tg("st_vcm1_p", "topp", "vcm", "p1", 2) + tg("st_vcm2_p", "topp", "vcm", "p1", 2)
    + tg("st_sum1_p", "topp", "sump", "p2", 2) + tg("st_sum2_p", "topp", "sump", "p2", 2)
    + tg("st_sum3_p", "topp", "sump", "p2", 2),
    tg("srst_p", "sump", "fbp", "rst_q") + tg("sp_out_p", "fbp", "vcm", "rst_q")
    + tg("sc_vcm_p", "vcm", "rtopp", "p2") + tg("sc_out_p", "rtopp", "fbp", "p1"),
]
# Side p's switches in one row, side n's mirrored in the next, so that every diffusion stays within the
# latch-up distance of a tap; the common-mode precharge switch closes side p's row
COMMON_MODE = tg("sc_vbcm_p", "vbcm", "rbotcmp", "p2") + tg("sc_cmfb_p", "rbotcmp", "cmfb", "p1")
PRECHARGE = tg("sp_cmfb", "cmfb", "vbcm", "rst_q")
INT1_SWITCHES = [INT1_SIDE_P + [COMMON_MODE + PRECHARGE], side_n(INT1_SIDE_P + [COMMON_MODE])]

# Chopper: the input pair's switches in the middle, each output pair's outside, mirrored about the middle
CHOPPER_ISLANDS = [[
    chop("xco_pp", "outp", "outp_ota", "ch1") + chop("xco_np", "outp", "outn_ota", "ch2"),
    chop("xci_pp", "inn_ota", "sump", "ch1") + chop("xci_np", "inn_ota", "sumn", "ch2"),
    chop("xci_pn", "inp_ota", "sump", "ch2") + chop("xci_nn", "inp_ota", "sumn", "ch1"),
    chop("xco_pn", "outn", "outp_ota", "ch2") + chop("xco_nn", "outn", "outn_ota", "ch1"),
]]

INT2_SIDE_P = [
    tg("sa_vrefp_p", "vrefp", "botap", "d_vrefp") + tg("sa_vrefn_p", "botap", "vrefn", "d_vrefn"),
    tg("sa_in_p", "botap", "inp", "p1d") + tg("sb_in_p", "inp", "botbp", "p1d")
    + tg("sb_vcm_p", "botbp", "vcm", "p2d") + tg("st_vcm_p", "vcm", "topp", "p1") + tg("st_sum_p", "topp", "sump", "p2")
    + tg("srst_p", "sump", "fbp", "rst_q") + tg("sp_out_p", "fbp", "vcm", "rst_q") + tg("sc_vcm_p", "vcm", "rtopp", "p2")
    + tg("sc_out_p", "rtopp", "fbp", "p1"),
]
INT2_SWITCHES = [INT2_SIDE_P + [COMMON_MODE + PRECHARGE], side_n(INT2_SIDE_P + [COMMON_MODE])]

# Strip tracks, nearest the row first: the resonator's and the inputs' nets far from the summing nodes and top plates
TRACKS = ["sump", "sumn", "topp", "topn", "inn_ota", "inp_ota", "fbp", "fbn", "outp_ota", "outn_ota", "outp", "outn",
          "vcm", "rtopp", "rtopn", "cmfb", "vbcm", "rbotcmp", "rbotcmn", "botap", "botan", "botbp", "botbn",
          "vinp", "vinn", "inp", "inn", "vrefp", "vrefn", "rbotp", "rbotn", "resp", "resn"]
GATES = ["p1", "p1b", "p2", "p2b", "p1d", "p1db", "p2d", "p2db", "rst_q", "rst_qb",
         "a_vin", "a_vin_b", "a_vcm", "a_vcm_b", "a_vrefp", "a_vrefp_b", "a_vrefn", "a_vrefn_b",
         "b_vin", "b_vin_b", "b_vcm", "b_vcm_b", "b_vrefp", "b_vrefp_b", "b_vrefn", "b_vrefn_b",
         "d_vrefp", "d_vrefp_b", "d_vrefn", "d_vrefn_b"]
# Third-metal verticals of the switch block, left first: inputs and resonator, gates, then the summing side
SWITCH_COLUMNS = (["resp", "resn", "rbotp", "rbotn", "vinp", "vinn", "inp", "inn", "vrefn", "vrefp", "botbp", "botbn",
                   "botap", "botan"] + GATES
                  + ["vcm", "vss", "rbotcmp", "rbotcmn", "vbcm", "cmfb", "rtopp", "rtopn", "topp", "topn", "fbp",
                     "fbn", "sump", "sumn", "vdd"])
CHOPPER_COLUMNS = ["outp", "outn", "outp_ota", "outn_ota", "ch1", "ch1b", "ch2", "ch2b", "vss", "vdd",
                   "inn_ota", "inp_ota", "sump", "sumn"]
OTA_COLUMNS = ["vdd", "vss", "ibias", "ibcm", "vbcm", "cmfb", "inp", "inn", "outp", "outn", "tail", "d1", "d2",
               "d5", "d6", "excess1", "excess2", "vbp"]

# Capacitor arrays, bottom row first: lower case side p, upper case side n; i = Ci, a and b = the two Cs groups,
# r = Cr, . = empty. The columns of Ci alternate between sides and mirror each other about the middle, so that
# every group's centroid lies on the middle row, and across (in columns) both sides' Ci within 1/16 of a column
# of the middle and each Cs group within 1/6 in int1, all exactly in int2. The Cs groups and Cr of both sides
# interleave inside the Ci, with the two Cr side by side in the middle.
INT1_ARRAY = ["..IiIiIi..", "iIIiIiIiiI", "iIIiIiIiiI", "iIABAabaiI", "iIbaRrABiI", "iIaBAabAiI", "iIIiIiIiiI",
              "iIIiIiIiiI", "..IiIiIi.."]
INT2_ARRAY = ["..IiIi..", "iIIiIiiI", "iIaBbAiI", "iIAbBaiI", "iIIiIiiI", "..IiIi.."]
PLATES = {"i": ("sump", "fbp"), "I": ("sumn", "fbn"), "a": ("topp", "botap"), "A": ("topn", "botan"),
          "b": ("topp", "botbp"), "B": ("topn", "botbn"), "r": ("topp", "rbotp"), "R": ("topn", "rbotn")}
# Top-plate escapes of the Cs groups through the gaps on fourth metal: (column left of the gap, offset from the
# gap's middle, units that reach it), each component of one side's top plate once
INT1_ESCAPES = [(1, 0.0, [(4, 2)]), (4, -0.5, [(3, 4)]), (4, 0.5, [(3, 5)]), (7, 0.0, [(4, 7)])]
INT2_ESCAPES = [(1, 0.0, [(3, 2)]), (2, 0.0, [(2, 2), (3, 3)]), (3, -0.5, [(2, 3)]), (3, 0.5, [(2, 4)]),
                (4, 0.0, [(2, 5), (3, 4)]), (5, 0.0, [(3, 5)])]

# Common-mode feedback capacitors and int2's output loads, left to right: (name, side in um, top plate, bottom plate)
INT1_EXTRA = [("cr_cm_p", 7.76, "rtopp", "rbotcmp"), ("cc_p", 11.03, "fbp", "cmfb"),
              ("cc_n", 11.03, "fbn", "cmfb"), ("cr_cm_n", 7.76, "rtopn", "rbotcmn")]
INT2_EXTRA = [("cl1_p", 12.2, "outp", "vss"), ("cl2_p", 12.2, "outp", "vss"), ("cr_cm_p", 4.85, "rtopp", "rbotcmp"),
              ("cc_p", 6.92, "fbp", "cmfb"), ("cc_n", 6.92, "fbn", "cmfb"), ("cr_cm_n", 4.85, "rtopn", "rbotcmn"),
              ("cl2_n", 12.2, "outn", "vss"), ("cl1_n", 12.2, "outn", "vss")]

CELLS = {
    "flands_fd_int1": {"unit": 19.35, "small": 2.87, "array": INT1_ARRAY, "escapes": INT1_ESCAPES,
                       "ota": (OTA1, OTA1_ROWS), "switches": INT1_SWITCHES, "chopper": CHOPPER_ISLANDS,
                       "extra": INT1_EXTRA, "ota_nets": {"inp": "inp_ota", "inn": "inn_ota", "outp": "outp_ota",
                                                         "outn": "outn_ota"}},
    "flands_fd_int2": {"unit": 12.2, "small": None, "array": INT2_ARRAY, "escapes": INT2_ESCAPES,
                       "ota": (OTA2, OTA2_ROWS), "switches": INT2_SWITCHES, "chopper": None,
                       "extra": INT2_EXTRA, "ota_nets": {"inp": "sumn", "inn": "sump"}},
}

CAP_GAP = 2.4       # between MIM units
BUS = 1.2           # pitch of the fourth-metal buses
LINK = 0.8          # pitch of the links from the array's channel to the blocks' channel


# Capacitor array

def unit(drawing, cx, cy, size):
    """One MIM unit: the kit's capacitor layer over its bottom plate, the top plate's vias and fourth metal."""
    drawing.square("capm", cx, cy, size)
    drawing.square("m3", cx, cy, size + 2 * PLATE)
    drawing.square("m4", cx, cy, size - 0.4)
    count = max(1, int((size - 1.0) / 1.0) + 1)
    for i in range(count):
        for j in range(count):
            drawing.square("via3", cx - (count - 1) / 2 + i, cy - (count - 1) / 2 + j, 0.2)


def draw_fd_array(drawing, rows, side, small, escapes):
    """MIM units with their bridges and escapes; returns the drops below and above the array and its extent."""
    pitch = side + CAP_GAP
    slots = {(r, c): code for r, text in enumerate(rows) for c, code in enumerate(text) if code != "."}
    center = {(r, c): (c * pitch + side / 2, r * pitch + side / 2) for r, c in slots}
    size = {key: small if code in "rR" else side for key, code in slots.items()}
    for key in slots:
        unit(drawing, *center[key], size[key])

    # no fourth-metal bridge across a gap that carries a top-plate escape below its units
    blocked = {(column, r) for column, _, units in escapes for r in range(max(r for r, _ in units))}

    # bridges between neighbours of one net: bottom plates on third metal, top plates on fourth
    for (r, c), code in slots.items():
        for dr, dc in ((0, 1), (1, 0)):
            other = slots.get((r + dr, c + dc))
            if other is None:
                continue
            (ax, ay), (bx, by) = center[(r, c)], center[(r + dr, c + dc)]
            tiny = code in "rR" or other in "rR"
            if PLATES[code][1] == PLATES[other][1] and not tiny:
                half = side / 2 + PLATE
                if dc:
                    drawing.box("m3", ax, ay - half, bx, ay + half)
                else:
                    drawing.box("m3", ax - half, ay, ax + half, by)
            if PLATES[code][0] == PLATES[other][0] and not (dc and (c, r) in blocked):
                half = 0.5 if tiny else 2.0
                if dc:
                    drawing.box("m4", ax, ay - half, bx, ay + half)
                else:
                    drawing.box("m4", ax - half, ay, ax + half, by)

    low, high = -PLATE, len(rows) * pitch - CAP_GAP + PLATE
    below, above = [], []       # (net, x, layer)
    columns = len(rows[0])
    for c in range(columns):
        filled = sorted(r for r in range(len(rows)) if (r, c) in slots)
        sign = 1 if rows[filled[0]][c].islower() else -1
        for r, direction in ((filled[0], -1), (filled[-1], 1)):
            if rows[r][c] not in "iI":
                continue
            cx, cy = center[(r, c)]
            top_net, bottom_net = PLATES[rows[r][c]]
            edge = low if direction < 0 else high
            # summing node: fourth metal out of the array, then a stack down to third
            sx = cx - 4.0 * sign
            drawing.box("m4", sx - 0.4, cy, sx + 0.4, edge + direction * 2.3)
            drawing.stack("m3", "m4", sx, edge + direction * 2.0)
            drawing.box("m3", sx - 0.25, edge + direction * 2.0, sx + 0.25, edge + direction * 3.0)
            # feedback node: the bottom plate's own third metal
            fx = cx + 4.0 * sign
            drawing.box("m3", fx - 0.25, cy, fx + 0.25, edge + direction * 3.0)
            (below if direction < 0 else above).extend([(top_net, sx, "m3"), (bottom_net, fx, "m3")])

    # bottom plates of the Cs groups and Cr down on second metal, a lane for each row, mirrored between sides
    core = [r for (r, c), code in slots.items() if code not in "iI"]
    middle = sum(core) / len(core)
    for (r, c), code in slots.items():
        if code in "iI":
            continue
        cx, cy = center[(r, c)]
        x = cx + (r - middle) * (1.0 if 2 * c < columns - 1 else -1.0)
        y = cy - size[(r, c)] / 2 - 0.25
        drawing.via("m2", x, y)
        drawing.box("m2", x - 0.2, low - 3.0, x + 0.2, y)
        below.append((PLATES[code][1], x, "m2"))

    # top plates of the Cs groups down the gaps on fourth metal
    for column, offset, units in escapes:
        gx = (column + 1) * pitch - CAP_GAP / 2 + offset
        half = 0.4 if offset == 0 else 0.25
        net = PLATES[slots[units[0]]][0]
        for r, c in units:
            if PLATES[slots[(r, c)]][0] != net:
                raise SystemExit(f"escape at column {column}: units of two top plates")
            cx, cy = center[(r, c)]
            drawing.box("m4", min(cx, gx), cy - 1.0, max(cx, gx), cy + 1.0)
        top = max(center[key][1] for key in units) + 1.0
        drawing.box("m4", gx - half, low - 2.3, gx + half, top)
        drawing.stack("m3", "m4", gx, low - 2.0)
        drawing.box("m3", gx - 0.25, low - 3.0, gx + 0.25, low - 2.0)
        below.append((net, gx, "m3"))
    return below, above, (low, high, columns * pitch - CAP_GAP)


# Channels of fourth-metal buses

def draw_channel(drawing, start, direction, order, drops):
    """Buses from start away from the array in direction (-1 down, +1 up), fed by drops (net, x, layer, from).

    A drop runs on its layer from its start to its bus and climbs to fourth metal there. Returns each bus's y.
    """
    bus_y = {net: start + direction * (0.5 + k * BUS) for k, net in enumerate(order)}
    for first in range(len(drops)):
        for second in range(first + 1, len(drops)):
            a, b = drops[first], drops[second]
            if a[0] != b[0] and abs(a[1] - b[1]) < 0.79:
                span_a = sorted((a[3], bus_y[a[0]]))
                span_b = sorted((b[3], bus_y[b[0]]))
                if span_a[0] - 0.3 < span_b[1] and span_b[0] - 0.3 < span_a[1]:
                    raise SystemExit(f"drops of {a[0]} and {b[0]} collide at x = {a[1]:.2f}")
    for net, x, layer, origin in drops:
        if net not in bus_y:
            raise SystemExit(f"drop of {net} has no bus")
        half = 0.25 if layer == "m3" else 0.2
        drawing.box(layer, x - half, min(origin, bus_y[net]), x + half, max(origin, bus_y[net]))
        drawing.stack(layer, "m4", x, bus_y[net])
    return bus_y


def draw_buses(drawing, bus_y, drops, left=None):
    """Each bus from its leftmost to its rightmost drop, or from left where given."""
    for net, y in bus_y.items():
        xs = [x for drop_net, x, _, _ in drops if drop_net == net]
        if len(xs) < 2:
            raise SystemExit(f"bus {net} has {len(xs)} drop")
        start = min(xs) - 0.25 if left is None or net not in left else left[net]
        drawing.box("m4", start, y - 0.25, max(xs) + 0.25, y + 0.25)


# Capacitors below the channel

def draw_extra(drawing, x0, row_top, top, capacitors):
    """Capacitors in a row whose plates reach up to row_top, each plate escaping up on third metal to top.

    Returns the drops and the row's right edge.
    """
    drops, x = [], x0
    for _, size, top_net, bottom_net in capacitors:
        plate = size + 2 * PLATE
        cx, cy = x + plate / 2, row_top - 4.0 - plate / 2
        unit(drawing, cx, cy, size)
        # top plate up on fourth metal to a stack well clear of the bottom plate, then third
        tx = cx - min(2.0, size / 2 - 1.0)
        drawing.box("m4", tx - 0.4, cy, tx + 0.4, row_top - 1.7)
        drawing.stack("m3", "m4", tx, row_top - 2.0)
        drawing.box("m3", tx - 0.25, row_top - 2.0, tx + 0.25, top)
        bx = cx + min(2.0, size / 2 - 0.5)
        drawing.box("m3", bx - 0.25, cy, bx + 0.25, top)
        drops += [(top_net, tx, "m3", top), (bottom_net, bx, "m3", top)]
        x += plate + CAP_GAP
    return drops, x - CAP_GAP


# Blocks

def switch_groups(rows, size):
    """Transmission-gate rows: the pMOS rows' gates on the inverse enables, the nMOS rows' on the enables."""
    for islands in rows:
        for island in islands:
            for first, second in zip(island, island[1:]):
                if first[2] != second[1]:
                    raise SystemExit(f"{first[0]} and {second[0]} share no strip")
    groups = []
    for kind, index in (("p", 4), ("n", 3)):
        device, width, length = size[kind]
        drawn = [[[(finger[0], finger[1], finger[index], finger[2]) for finger in island] for island in islands]
                 for islands in rows]
        groups.append((kind, [(islands, device, width, length, True) for islands in drawn]))
    return groups


def columns_of(groups, order):
    """The verticals that a block's rows need, in the order given."""
    nets = {"vdd", "vss"}
    for _, rows in groups:
        for islands, *_ in rows:
            for island in islands:
                for _, left, enable, right in island:
                    nets |= {left, enable, right}
    missing = nets - set(order)
    if missing:
        raise SystemExit(f"no vertical for {sorted(missing)}")
    return [net for net in order if net in nets]


def build(name, layout):
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell)
    spec = CELLS[name]
    array = spec["array"]
    print(f"{name}: drawing the array of {sum(len(row.replace('.', '')) for row in array)} units", flush=True)

    # capacitor array at the top, a channel of its own above and below
    below, above, (low, high, array_width) = draw_fd_array(drawing, array, spec["unit"], spec["small"],
                                                          spec["escapes"])
    top_order = ["sump", "fbp", "fbn", "sumn"]
    top_drops = [(net, x, layer, high + 3.0) for net, x, layer in above]
    top_y = draw_channel(drawing, high + 3.0, 1, top_order, top_drops)
    draw_buses(drawing, top_y, top_drops)

    # Each side's pair of buses sits together and each pair meets its neighbours side to side, so that any
    # coupling between sides is alike; the resonator's and the bottom plates' buses lie far from the summing nodes.
    array_order = ["botap", "botan", "botbn", "botbp", "rbotp", "rbotn", "fbn", "fbp", "topp", "topn", "sumn", "sump"]
    array_order = [net for net in array_order if any(net == drop[0] for drop in below)]
    array_drops = [(net, x, layer, low - 3.0) for net, x, layer in below]
    array_y = draw_channel(drawing, low - 3.0, -1, array_order, array_drops)

    # links from the array's channel down to the blocks' channel, left of everything
    link_x = {net: -2.0 - k * LINK for k, net in enumerate(array_order)}
    block_order = ["sump", "sumn", "inn_ota", "inp_ota", "vss", "topp", "topn", "fbn", "fbp", "botap", "botan",
                   "botbn", "botbp", "outp_ota", "outn_ota", "outn", "outp", "rbotp", "rbotn", "rtopn", "rtopp",
                   "rbotcmp", "rbotcmn", "vbcm", "cmfb", "vdd"]
    channel_top = low - 3.0 - len(array_order) * BUS - 2.0

    # amplifier, chopper, capacitors and switches under the blocks' channel
    devices, patterns = spec["ota"]
    groups = ota_groups(devices, patterns)
    check_fingers(devices, groups)
    # The chopper uses no third metal over its rows, so the extra capacitors sit under it where there is one.
    blocks = [("ota", groups, OTA_COLUMNS)]
    if spec["chopper"]:
        blocks.append(("chopper", switch_groups(spec["chopper"], CHOPPER), CHOPPER_COLUMNS))
    else:
        blocks.append(("extra", None, None))
    blocks.append(("switches", switch_groups(spec["switches"], SWITCH), SWITCH_COLUMNS))
    # a bus for each net that two parts share: the array through its link, a block, a capacitor
    ota_rename = spec["ota_nets"]
    pending, takers = [], {net: 1 for net in array_order}
    for kind, groups_of, order in blocks:
        verticals = columns_of(groups_of, order) if order else None
        pending.append((kind, groups_of, verticals))
        if verticals:
            for net in {ota_rename.get(net, net) if kind == "ota" else net for net in verticals}:
                takers[net] = takers.get(net, 0) + 1
    for net in {net for _, _, top_net, bottom_net in spec["extra"] for net in (top_net, bottom_net)}:
        takers[net] = takers.get(net, 0) + 1
    order_below = [net for net in block_order if takers.get(net, 0) > 1]
    block_drops, columns, boxes = [], {}, {}
    x = 0.0
    block_top = channel_top - len(order_below) * BUS - 2.0
    for kind, groups_of, verticals in pending:
        if kind == "extra":
            drops, right = draw_extra(drawing, x, block_top + 1.5, block_top + 1.5, spec["extra"])
            block_drops += drops
            x = right + 3.0
            continue
        block_columns, box, _ = draw_block(drawing, x, block_top, groups_of, verticals, {"p": "vdd", "n": "vss"},
                                           TRACKS, trim=True)
        if kind == "ota":
            block_columns = {ota_rename.get(net, net): cx for net, cx in block_columns.items()}
        for net, cx in block_columns.items():
            if net in order_below:
                block_drops.append((net, cx, "m3", block_top))
        columns[kind] = block_columns
        boxes[kind] = box
        if kind == "chopper":
            start = max(block_columns.values()) + 1.5
            drops, _ = draw_extra(drawing, start, box[1] - 1.0, block_top + 1.5, spec["extra"])
            block_drops += drops
        x = box[2] + 3.0
    for net in order_below:
        if not any(drop[0] == net for drop in block_drops):
            raise SystemExit(f"{name}: no block takes {net}")

    # links and the blocks' channel
    lower_drops = list(block_drops)
    for net in array_order:
        lower_drops.append((net, link_x[net], "m3", channel_top))
    block_y = draw_channel(drawing, channel_top, -1, order_below, lower_drops)
    for net in array_order:
        xs = link_x[net]
        drawing.box("m3", xs - 0.25, array_y[net], xs + 0.25, channel_top)
        drawing.stack("m3", "m4", xs, array_y[net])
    upper_drops = array_drops + [(net, link_x[net], "m3", array_y[net]) for net in array_order]
    draw_buses(drawing, array_y, upper_drops)

    # ports on the buses at the left edge, the rest at the bottom of their verticals
    edge = min(link_x.values()) - 1.5
    ports = ports_of(name)
    bus_ports = [net for net in order_below if net in ports]
    draw_buses(drawing, block_y, lower_drops, {net: edge for net in bus_ports})
    for net in bus_ports:
        drawing.label("m4", net, edge + 0.3, block_y[net])
    bottom = min(box[1] for box in boxes.values())
    for kind, block_columns in columns.items():
        for net, cx in block_columns.items():
            if net in ports and net not in bus_ports:
                drawing.box("m3", cx - 0.2, bottom, cx + 0.2, block_top)
                drawing.label("m3", net, cx, bottom + 0.3)

    # every port of the subcircuit labelled once
    labels = []
    for layer in ("m3", "m4"):
        labels += [shape.text.string for shape in cell.shapes(layout.layer(*LABELS[layer])).each()]
    if sorted(labels) != sorted(ports):
        raise SystemExit(f"{name}: labels {sorted(set(labels) ^ set(ports))} differ from the ports")

    box = cell.dbbox()
    drawing.box("boundary", box.left, box.bottom, box.right, box.top)
    print(f"{name}: {box.width():.1f} x {box.height():.1f} um")
    return cell


def ports_of(name):
    text = Path(__file__).resolve().parents[1].joinpath("circuits", f"{name}.spice").read_text()
    header = text[text.index(f".subckt {name}"):].split("\n")
    ports = header[0].split()[2:]
    for line in header[1:]:
        if not line.startswith("+"):
            break
        ports += line[1:].split()
    return ports


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    pictures = Path(sys.argv[3]) if len(sys.argv) > 3 and sys.argv[2] == "--png" else None
    folder.mkdir(parents=True, exist_ok=True)
    for name in CELLS:
        layout = db.Layout()
        layout.dbu = 0.001
        build(name, layout)
        path = folder / f"{name}.gds"
        layout.write(str(path))
        print(f"{name}: wrote {path}")
        if pictures:
            render(path, pictures / f"layout_{name.split('_', 1)[1]}.png")


if __name__ == "__main__":
    main()
