# FLANDS integrator layouts

import sys
from pathlib import Path

import klayout.db as db

# Device sizes: type, finger width, length, fingers, drain, gate, source (um)
OTA1 = {
    "m1": ("nlvt", 4.95, 1, 12, "d1", "inn", "tail"),
    "m2": ("nlvt", 4.95, 1, 12, "d2", "inp", "tail"),
    "m3": ("p", 5.05, 1, 14, "d1", "d1", "vdd"),
    "m4": ("p", 5.05, 1, 14, "d2", "d2", "vdd"),
    "m5": ("p", 5.05, 1, 14, "d5", "d1", "vdd"),
    "m6": ("p", 5.05, 1, 14, "out", "d2", "vdd"),
    "m7": ("nlvt", 5.65, 3, 2, "d5", "d5", "vss"),
    "m8": ("nlvt", 5.65, 3, 2, "out", "d5", "vss"),
    "m9": ("n", 4.55, 2, 1, "ibias", "ibias", "vss"),
    "m10": ("n", 4.55, 2, 8, "tail", "ibias", "vss"),
    "m11": ("p", 5.05, 1, 1, "d6", "d2", "vdd"),
    "m33": ("p", 5.05, 1, 1, "d7", "d1", "vdd"),
    "m19": ("p", 5.05, 1, 1, "excess1", "d1", "vdd"),
    "m24": ("p", 5.05, 1, 1, "excess2", "d2", "vdd"),
    "m13": ("n", 0.5, 1, 2, "d6", "d6", "vss"),
    "m34": ("n", 0.5, 1, 2, "d7", "d7", "vss"),
    "m20": ("n", 0.5, 1, 3, "excess1", "d6", "vss"),
    "m25": ("n", 0.5, 1, 3, "excess2", "d7", "vss"),
    "m21": ("n", 1.15, 0.5, 1, "excess1", "excess1", "vss"),
    "m22": ("n", 1.15, 0.5, 11, "tail", "excess1", "vss"),
    "m26": ("n", 1.15, 0.5, 1, "excess2", "excess2", "vss"),
    "m27": ("n", 1.15, 0.5, 11, "tail", "excess2", "vss"),
    "m23": ("nlvt", 5, 1, 2, "vdd", "ibias", "excess1"),
    "m28": ("nlvt", 5, 1, 2, "vdd", "ibias", "excess2"),
}
OTA2 = {
    "m1": ("nlvt", 5.75, 2, 2, "d1", "inn", "tail"),
    "m2": ("nlvt", 5.75, 2, 2, "d2", "inp", "tail"),
    "m3": ("p", 4.2, 0.75, 2, "d1", "d1", "vdd"),
    "m4": ("p", 4.2, 0.75, 2, "d2", "d2", "vdd"),
    "m5": ("p", 4.2, 0.75, 4, "d5", "d1", "vdd"),
    "m6": ("p", 4.2, 0.75, 4, "out", "d2", "vdd"),
    "m7": ("n", 4.15, 2, 2, "d5", "d5", "vss"),
    "m8": ("n", 4.15, 2, 2, "out", "d5", "vss"),
    "m9": ("n", 1.4, 1, 1, "ibias", "ibias", "vss"),
    "m10": ("n", 1.4, 1, 4, "tail", "ibias", "vss"),
}
TG = {"n": ("nlvt", 4, 0.15), "p": ("plvt", 4, 0.35)}
UNIT = {"flands_int1": 13.64, "flands_int2": 12.2}
RESONATOR = 2.2

# Finger order of each row, top row first; D is a dummy, | breaks the diffusion
OTA1_ROWS = {
    # the adaptive tail's one-finger copies take the ends of the mirror rows, beside the dummies
    "p": ["D 19 3 3 6 6 5 5 4 4 3 3 6 6 4 4 5 5 6 6 3 3 4 4 5 5 6 6 3 3 24 D",
          "D 33 4 4 5 5 6 6 3 3 4 4 5 5 6 6 3 3 5 5 4 4 3 3 6 6 5 5 4 4 11 D"],
    "n": ["D 1 1 2 2 2 2 1 1 1 1 2 2 D", "D 2 2 1 1 1 1 2 2 2 2 1 1 D",
          "D 7 7 8 8 D", "D 10 10 10 10 10 10 10 10 9 D",
          "D 13 13 20 20 20 | 34 34 25 25 25 D",
          "D 21 22 22 22 22 22 22 22 22 22 22 22 | 26 27 27 27 27 27 27 27 27 27 27 27 D",
          "D 23 28 28 23 D"],
}
OTA2_ROWS = {
    "p": ["D 6 6 3 3 5 5 5 5 4 4 6 6 D"],
    "n": ["D 1 | 2 D", "D 2 | 1 D", "D 7 7 8 8 D", "D 10 10 10 10 9 D"],
}

# Transmission gates: (instance, a, b, gate, gate of the pFET) in diffusion order, None breaks it
INT1_SWITCHES = [
    ("sa_vin", "vin", "bota", "a_vin", "a_vin_b"), ("sa_vcm", "bota", "vcm", "a_vcm", "a_vcm_b"),
    ("sb_vcm", "vcm", "botb", "b_vcm", "b_vcm_b"), ("sb_vin", "botb", "vin", "b_vin", "b_vin_b"), None,
    ("sa_vrefp", "vrefp", "bota", "a_vrefp", "a_vrefp_b"), ("sa_vrefn", "bota", "vrefn", "a_vrefn", "a_vrefn_b"),
    ("sb_vrefn", "vrefn", "botb", "b_vrefn", "b_vrefn_b"), ("sb_vrefp", "botb", "vrefp", "b_vrefp", "b_vrefp_b"), None,
    ("srst", "fb", "sum", "rst_q", "rst_qb"), ("st_sum1", "sum", "top", "p2", "p2b"),
    ("st_sum2", "top", "sum", "p2", "p2b"), None,
    ("sr_res", "res", "rbot", "p2d", "p2db"), ("sr_vcm", "rbot", "vcm", "p1d", "p1db"),
    ("st_vcm1", "vcm", "top", "p1", "p1b"), ("st_vcm2", "top", "vcm", "p1", "p1b"),
]
INT2_SWITCHES = [
    ("sa_vrefn", "vrefn", "bota", "d_vrefn", "d_vrefn_b"), ("sa_vrefp", "bota", "vrefp", "d_vrefp", "d_vrefp_b"), None,
    ("sa_in", "bota", "in", "p1d", "p1db"), ("sb_in", "in", "botb", "p1d", "p1db"),
    ("sb_vcm", "botb", "vcm", "p2d", "p2db"), ("st_vcm", "vcm", "top", "p1", "p1b"),
    ("st_sum", "top", "sum", "p2", "p2b"), ("srst", "sum", "fb", "rst_q", "rst_qb"),
]

# Switch-block wiring, so that the resonator and the inputs run nowhere near the summing node and top plate
SWITCH_TRACKS = ["sum", "fb", "top", "vcm", "bota", "botb", "in", "vin", "vrefp", "vrefn", "rbot", "res"]
SWITCH_COLUMNS = ["res", "rbot", "in", "vin", "vrefn", "vrefp", "botb", "bota", "vcm", "vss", "top", "fb", "sum", "vdd"]

# Capacitor arrays, bottom row first: i = Ci, a and b = the two Cs groups, r = Cr, l = output load, . = empty
INT1_ARRAY = [".iiiiiii.", "iiiabaiii", "iiibraiii", "iiiabaiii", ".iiiiiii."]
INT2_ARRAY = ["liiiil", "iiabii", "iibaii", ".iiii."]
PLATES = {"i": ("sum", "fb"), "a": ("top", "bota"), "b": ("top", "botb"), "r": ("top", "rbot"), "l": ("out", "vss")}

# Layers
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "boundary": (235, 4),
}
LABELS = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

GAP = 0.42          # source or drain strip between gates
TRACK = 0.8         # pitch of second-metal tracks and third-metal verticals
CAP_GAP = 2.4       # between MIM units
PLATE = 0.5         # bottom plate beyond the MIM


def grid(value):
    return round(value * 200) / 200


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((grid(x1), grid(x2)))
        y1, y2 = sorted((grid(y1), grid(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def via(self, lower, x, y):
        """Cut and landing pads from layer lower up one level at (x, y)."""
        cut, size, pad_low, pad_high = {
            "m1": ("via1", 0.15, 0.32, 0.32), "m2": ("via2", 0.2, 0.4, 0.4), "m3": ("via3", 0.2, 0.5, 0.5),
            "li": ("mcon", 0.17, 0.29, 0.35)}[lower]
        upper = {"li": "m1", "m1": "m2", "m2": "m3", "m3": "m4"}[lower]
        self.square(cut, x, y, size)
        self.square(lower, x, y, pad_low)
        self.square(upper, x, y, pad_high)

    def stack(self, lower, upper, x, y):
        order = ["li", "m1", "m2", "m3", "m4"]
        for layer in order[order.index(lower):order.index(upper)]:
            self.via(layer, x, y)

    def label(self, layer, name, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(name, db.DTrans(grid(x), grid(y))))


# Transistor rows

def fingers_of(pattern, devices):
    """Islands of fingers (device, left net, gate net, right net) from a row pattern."""
    islands = []
    for text in pattern.split("|"):
        names = text.split()
        real = [name for name in names if name != "D"]
        nets = [devices["m" + name][4:7] for name in real]
        placed, left = [], None
        for position, (drain, gate, source) in enumerate(nets):
            if left is None:
                after = nets[position + 1] if position + 1 < len(nets) else None
                if after:
                    left = source if drain in (after[0], after[2]) else drain
                else:
                    # a lone finger keeps its source beside the dummy
                    left = drain if names[-1] == "D" else source
            if left not in (drain, source):
                raise SystemExit(f"pattern '{pattern}': finger m{real[position]} cannot follow net {left}")
            right = source if left == drain else drain
            placed.append(("m" + real[position], left, gate, right))
            left = right
        lead = next(i for i, name in enumerate(names) if name != "D")
        trail = len(names) - 1 - max(i for i, name in enumerate(names) if name != "D")
        dummies_left = [("dummy", placed[0][1], placed[0][1], placed[0][1])] * lead
        dummies_right = [("dummy", placed[-1][3], placed[-1][3], placed[-1][3])] * trail
        islands.append(dummies_left + placed + dummies_right)
    return islands


def row_nets(islands, order=None):
    strips, gates = [], []
    for island in islands:
        for device, left, gate, right in island:
            for net in (left, right):
                if net not in strips:
                    strips.append(net)
            if device != "dummy" and gate not in gates:
                gates.append(gate)
    order = SWITCH_TRACKS if order is None else order
    strips.sort(key=lambda net: order.index(net) if net in order else -1)
    return strips, gates


def row_width(islands, length):
    return sum(len(island) * (GAP + length) + GAP for island in islands) + 0.6 * (len(islands) - 1)


def draw_row(drawing, x0, y0, islands, kind, width, length, gate_tracks, order=None):
    """One row of gates over diffusion at (x0, y0), the diffusion's lower left; returns the track y of each net."""
    strips, gates = row_nets(islands, order)
    sd_y = {net: y0 - 0.9 - k * TRACK for k, net in enumerate(strips)}
    gate_y = {net: y0 + width + 1.3 + k * TRACK for k, net in enumerate(gates)} if gate_tracks else {}
    pad_y = y0 + width + 0.435
    pitch = GAP + length
    pads = []
    x = x0
    for island in islands:
        right = x + len(island) * pitch + GAP
        drawing.box("diff", x, y0, right, y0 + width)

        # strips: contacts and a first-metal strap down to the strip's track
        nets = [island[0][1]] + [finger[3] for finger in island]
        for k, net in enumerate(nets):
            cx = x + k * pitch + GAP / 2
            count = int((width - 0.24 - 0.17) / 0.34) + 1
            start = y0 + (width - (count - 1) * 0.34) / 2
            for j in range(count):
                drawing.square("licon", cx, start + j * 0.34, 0.17)
            low, high = start - 0.165, start + (count - 1) * 0.34 + 0.165
            drawing.box("li", cx - 0.115, low, cx + 0.115, high)
            mcons = int((high - low - 0.06 - 0.17) / 0.36) + 1
            first = (low + high) / 2 - (mcons - 1) * 0.18
            for j in range(mcons):
                drawing.square("mcon", cx, first + j * 0.36, 0.17)
            drawing.box("m1", cx - 0.145, sd_y[net] - 0.2, cx + 0.145, first + (mcons - 1) * 0.36 + 0.145)
            drawing.via("m1", cx, sd_y[net])

        # gates: poly with a contact pad above the diffusion
        for k, (device, _, gate, _) in enumerate(island):
            gx = x + k * pitch + GAP + length / 2
            drawing.box("poly", gx - length / 2, y0 - 0.13, gx + length / 2, pad_y)
            half = max(length, 0.33) / 2
            drawing.box("poly", gx - half, pad_y - 0.185, gx + half, pad_y + 0.185)
            drawing.square("licon", gx, pad_y, 0.17)
            drawing.square("li", gx, pad_y, 0.33)
            if device == "dummy":
                # tie the dummy's gate to its outer strip on local interconnect
                sx = x + (0 if k == 0 else len(island) * pitch) + GAP / 2
                drawing.box("li", min(sx, gx) - 0.115, pad_y - 0.165, max(sx, gx) + 0.115, pad_y + 0.165)
                drawing.box("li", sx - 0.115, y0 + width - 0.4, sx + 0.115, pad_y)
                continue
            drawing.square("mcon", gx, pad_y, 0.17)
            drawing.square("m1", gx, pad_y, 0.35)
            if gate_tracks:
                drawing.box("m1", gx - 0.145, pad_y, gx + 0.145, gate_y[gate] + 0.2)
                drawing.via("m1", gx, gate_y[gate])
            pads.append((gate, gx, pad_y))
        drawing.box("npc", x, pad_y - 0.185, right, pad_y + 0.185)
        x = right + 0.6
    drawing.box("nsdm" if kind[0] == "n" else "psdm", x0 - 0.13, y0 - 0.13, x - 0.6 + 0.13, y0 + width + 0.13)
    if kind.endswith("lvt"):
        drawing.box("lvtn", x0 - 0.18, y0 - 0.31, x - 0.6 + 0.18, y0 + width + 0.18)
    top = max(gate_y.values()) + 0.2 if gate_y else pad_y + 0.3
    bottom = min(sd_y.values()) - 0.2
    return {**{(net, "sd"): y for net, y in sd_y.items()}, **{(net, "g"): y for net, y in gate_y.items()}}, pads, top, bottom


def row_height(islands, width, gate_tracks, order=None):
    strips, gates = row_nets(islands, order)
    above = width + 1.3 + (len(gates) - 1) * TRACK + 0.2 if gate_tracks and gates else width + 0.735
    below = 0.9 + (len(strips) - 1) * TRACK + 0.2
    return above, below


def tap_strip(drawing, x1, y1, x2, y2, kind, margin):
    """Substrate or well tap on diffusion, local interconnect and first metal, contacts clear of its ends by margin."""
    drawing.box("tap", x1, y1, x2, y2)
    drawing.box("li", x1, y1, x2, y2)
    drawing.box("m1", x1, y1, x2, y2)
    drawing.box("psdm" if kind == "n" else "nsdm", x1 - 0.13, y1 - 0.13, x2 + 0.13, y2 + 0.13)
    horizontal = x2 - x1 > y2 - y1
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = int((length - 2 * margin) / 0.5) + 1
    for k in range(count):
        cx = x1 + margin + k * 0.5 if horizontal else (x1 + x2) / 2
        cy = (y1 + y2) / 2 if horizontal else y1 + margin + k * 0.5
        drawing.square("licon", cx, cy, 0.17)
        drawing.square("mcon", cx, cy, 0.17)


def draw_ring(drawing, x1, y1, x2, y2, kind):
    """Tap ring: p+ for an nMOS group, n+ in an n-well for a pMOS group."""
    tap_strip(drawing, x1, y1, x2, y1 + 0.5, kind, 0.3)
    tap_strip(drawing, x1, y2 - 0.5, x2, y2, kind, 0.3)
    tap_strip(drawing, x1, y1, x1 + 0.5, y2, kind, 1.0)
    tap_strip(drawing, x2 - 0.5, y1, x2, y2, kind, 1.0)
    if kind == "p":
        drawing.box("nwell", x1 - 0.4, y1 - 0.4, x2 + 0.4, y2 + 0.4)


def draw_block(drawing, x0, y0, groups, verticals, supply, order=None, trim=False):
    """Groups of rows, each in its own tap ring, stacked top down from y0, with third-metal verticals at the left.

    groups: list of (kind, rows), each row (islands, type, finger width, length, gate tracks).
    order: the strip tracks' nets, nearest the row first (default: the single-ended switch tracks).
    trim: each vertical stops at its lowest via instead of the block's bottom.
    Returns the x of each vertical, the block's box and the gate pads.
    """
    columns = {net: x0 + 1.5 + 0.2 + k * TRACK for k, net in enumerate(verticals)}
    rows_x = x0 + 1.5 + len(verticals) * TRACK + 0.6
    inner = max(row_width(islands, length) for _, rows in groups for islands, _, _, length, _ in rows)
    right = rows_x + inner + 1.0
    y = y0
    pads = []
    lowest = {}
    for kind, rows in groups:
        ring_top = y
        y -= 1.5
        for number, (islands, device, width, length, gate_tracks) in enumerate(rows):
            if number:
                # a tap between rows keeps every diffusion within the latch-up distance of a tap
                tap_strip(drawing, x0 + 0.25, y - 0.5, right + 0.25, y, kind, 1.0)
                y -= 1.5
            above, below = row_height(islands, width, gate_tracks, order)
            base = y - above
            tracks, row_pads, top, bottom = draw_row(drawing, rows_x, base, islands, device, width, length,
                                                     gate_tracks, order)
            pads += row_pads
            for (net, _), ty in tracks.items():
                drawing.box("m2", x0 + 1.5, ty - 0.2, right - 1.0, ty + 0.2)
                if net in columns:
                    drawing.via("m2", columns[net], ty)
                    lowest[net] = min(lowest.get(net, ty), ty)
                elif net not in [gate for gate, _, _ in row_pads]:
                    raise SystemExit(f"net {net} has a track but no vertical")
            y = base - below - 1.0
        ring_bottom = y - 0.5
        draw_ring(drawing, x0, ring_bottom, right + 0.5, ring_top, kind)
        net = supply[kind]
        for ry in (ring_bottom + 0.25, ring_top - 0.25):
            drawing.stack("m1", "m3", columns[net], ry)
            lowest[net] = min(lowest.get(net, ry), ry)
        y = ring_bottom - (2.5 if kind == "p" else 1.5)
    top, bottom = y0, y + 1.0
    for net, cx in columns.items():
        drawing.box("m3", cx - 0.2, lowest.get(net, bottom) - 0.25 if trim else bottom, cx + 0.2, top)
    return columns, (x0 - 0.4, bottom, right + 0.9, top + 0.4), pads


def ota_groups(devices, patterns):
    groups = []
    for kind in ("p", "n"):
        rows = []
        for pattern in patterns[kind]:
            islands = fingers_of(pattern, devices)
            first = devices[next(finger[0] for finger in islands[0] if finger[0] != "dummy")]
            rows.append((islands, first[0], first[1], first[2], True))
        groups.append((kind, rows))
    return groups


def check_fingers(devices, groups):
    """Every device drawn with its finger count and size."""
    counts = {name: 0 for name in devices}
    for _, rows in groups:
        for islands, device, width, length, _ in rows:
            for island in islands:
                for finger in island:
                    if finger[0] != "dummy":
                        spec = devices[finger[0]]
                        if (spec[0], spec[1], spec[2]) != (device, width, length):
                            raise SystemExit(f"{finger[0]} drawn in a row of another size")
                        counts[finger[0]] += 1
    for name, spec in devices.items():
        if counts[name] != spec[3]:
            raise SystemExit(f"{name}: {counts[name]} fingers drawn, {spec[3]} in the table")


def switch_groups(switches):
    groups = []
    for kind, gate_index in (("p", 4), ("n", 3)):
        device, width, length = TG[kind]
        islands, island = [], []
        for entry in switches + [None]:
            if entry is None:
                if island:
                    islands.append(island)
                island = []
                continue
            name, a, b, *enables = entry
            island.append((name, a, enables[gate_index - 3], b))
        groups.append((kind, [(islands, device, width, length, False)]))
    return groups


# Capacitor array

def draw_array(drawing, x0, y0, rows, side):
    """MIM units on a grid from (x0, y0); returns the plates' geometry for the escapes."""
    pitch = side + CAP_GAP
    slots = {}
    for r, text in enumerate(rows):
        for c, code in enumerate(text):
            if code != ".":
                slots[(r, c)] = code
    center = {}
    for (r, c), code in slots.items():
        size = RESONATOR if code == "r" else side
        cx, cy = x0 + c * pitch + side / 2, y0 + r * pitch + side / 2
        center[(r, c)] = (cx, cy)
        drawing.square("capm", cx, cy, size)
        drawing.square("m3", cx, cy, size + 2 * PLATE)
        drawing.square("m4", cx, cy, size - 0.4)
        count = max(1, int((size - 1.0) / 1.0) + 1)
        for i in range(count):
            for j in range(count):
                drawing.square("via3", cx - (count - 1) / 2 + i, cy - (count - 1) / 2 + j, 0.2)

    # bridges between neighbours of one net: bottom plates on third metal, top plates on fourth;
    # the sampling top plates leave through the gap left of the middle column
    middle_column = len(rows[0]) // 2
    first_center_row = min(r for (r, c), code in slots.items() if code in "ab")
    for (r, c), code in slots.items():
        for dr, dc in ((0, 1), (1, 0)):
            other = slots.get((r + dr, c + dc))
            if other is None:
                continue
            (ax, ay), (bx, by) = center[(r, c)], center[(r + dr, c + dc)]
            if PLATES[code][1] == PLATES[other][1] and "r" not in (code, other):
                half = side / 2 + PLATE
                if dc:
                    drawing.box("m3", ax, ay - half, bx, ay + half)
                else:
                    drawing.box("m3", ax - half, ay, ax + half, by)
            if PLATES[code][0] == PLATES[other][0] and not (dc and c + 1 == middle_column and r < first_center_row):
                half = 0.5 if "r" in (code, other) else 2.0
                if dc:
                    drawing.box("m4", ax, ay - half, bx, ay + half)
                else:
                    drawing.box("m4", ax - half, ay, ax + half, by)
    return slots, center, pitch


# Integrators

def build(name, layout):
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell)
    side = UNIT[name]
    if name == "flands_int1":
        devices, patterns, switches, array = OTA1, OTA1_ROWS, INT1_SWITCHES, INT1_ARRAY
        inputs = ["vin", "vrefp", "vrefn", "res"]
    else:
        devices, patterns, switches, array = OTA2, OTA2_ROWS, INT2_SWITCHES, INT2_ARRAY
        inputs = ["in", "vrefp", "vrefn"]
    print(f"{name}: drawing the array of {sum(len(row.replace('.', '')) for row in array)} units", flush=True)

    # capacitor array at the top
    slots, center, pitch = draw_array(drawing, 0, 0, array, side)
    rows = len(array)
    low = -PLATE
    escapes = []       # (net, x, layer of the drop)
    middle = (rows - 1) / 2
    for (r, c), code in slots.items():
        bottom_net = PLATES[code][1]
        cx, cy = center[(r, c)]
        size = RESONATOR if code == "r" else side
        if code in "abr":
            # bottom plate down on second metal, a lane for each row
            x = cx + (r - middle) * 1.0
            drawing.via("m2", x, cy - size / 2 - 0.25)
            drawing.box("m2", x - 0.2, low - 3.0, x + 0.2, cy - size / 2 - 0.25)
            escapes.append((bottom_net, x, "m2"))
    bottom_row = sorted(c for (r, c) in slots if r == 0)
    ci_columns = [c for c in bottom_row if slots[(0, c)] == "i"]
    out_units = [c for c in bottom_row if slots[(0, c)] == "l"]

    # top plates of the sampling groups leave through the gap left of the middle column
    middle_column = len(array[0]) // 2
    gap_x = middle_column * pitch - CAP_GAP / 2
    first_center_row = min(r for (r, c), code in slots.items() if code in "ab")
    drawing.box("m4", gap_x - 0.4, low - 2.3, gap_x + 0.4, center[(first_center_row, middle_column)][1])
    drawing.stack("m3", "m4", gap_x, low - 2.0)
    drawing.box("m3", gap_x - 0.25, low - 3.0, gap_x + 0.25, low - 2.0)
    escapes.append(("top", gap_x, "m3"))

    # summing node and fb from the first and second Ci units of the bottom row
    for net, column, layer, shift in (("sum", ci_columns[0], "m4", 0), ("fb", ci_columns[1], "m3", 3.0)):
        cx = center[(0, column)][0] + shift
        if layer == "m4":
            drawing.box("m4", cx - 0.4, low - 2.3, cx + 0.4, center[(0, column)][1])
            drawing.stack("m3", "m4", cx, low - 2.0)
            drawing.box("m3", cx - 0.25, low - 3.0, cx + 0.25, low - 2.0)
        else:
            drawing.box("m3", cx - 0.25, low - 3.0, cx + 0.25, center[(0, column)][1])
        escapes.append((net, cx, "m3"))
    for column in out_units:
        cx = center[(0, column)][0]
        drawing.box("m4", cx - 2.4, low - 2.3, cx - 1.6, center[(0, column)][1])
        drawing.stack("m3", "m4", cx - 2.0, low - 2.0)
        drawing.box("m3", cx - 2.25, low - 3.0, cx - 1.75, low - 2.0)
        escapes.append(("out", cx - 2.0, "m3"))
        drawing.box("m3", cx + 1.75, low - 3.0, cx + 2.25, center[(0, column)][1])
        escapes.append(("vss", cx + 2.0, "m3"))

    # channel of fourth-metal buses under the array
    buses = ["sum", "vcm", "fb", "top", "bota", "botb", "rbot", "out", "vdd", "vss"]
    if name == "flands_int2":
        buses.remove("rbot")
    else:
        buses.remove("out")
    bus_y = {net: low - 3.5 - k * 1.2 for k, net in enumerate(buses)}
    channel_bottom = low - 3.5 - len(buses) * 1.2

    # amplifier under the left of the array, switches under the right
    ota_nets = ["vdd", "vss", "inp", "inn", "out", "ibias", "tail", "d1", "d2", "d5"]
    if name == "flands_int1":
        ota_nets += ["d6", "d7", "excess1", "excess2"]
    groups = ota_groups(devices, patterns)
    check_fingers(devices, groups)
    ota_x = 0.0
    while any(ota_x + 0.9 <= x <= ota_x + 2.5 + len(ota_nets) * TRACK for _, x, _ in escapes):
        ota_x += 0.5
    ota_columns, ota_box, _ = draw_block(drawing, ota_x, channel_bottom - 1.5, groups, ota_nets,
                                         {"p": "vdd", "n": "vss"})
    ota_columns["vcm"] = ota_columns.pop("inp")
    ota_columns["sum"] = ota_columns.pop("inn")
    used = {net for entry in switches if entry for net in entry[1:3]} | {"vdd", "vss"}
    switch_nets = [net for net in SWITCH_COLUMNS if net in used]
    escape_right = max(x for _, x, _ in escapes)
    switch_x = max(ota_box[2] + 2.0, escape_right + 2.0)
    switch_columns, switch_box, pads = draw_block(drawing, switch_x, channel_bottom - 1.5, switch_groups(switches),
                                                  switch_nets, {"p": "vdd", "n": "vss"})

    # drops into the channel
    drops = [(net, x, layer, "above") for net, x, layer in escapes]
    drops += [(net, x, "m3", "below") for net, x in ota_columns.items() if net in bus_y]
    drops += [(net, x, "m3", "below") for net, x in switch_columns.items() if net in bus_y]
    for first in range(len(drops)):
        for second in range(first + 1, len(drops)):
            if drops[first][0] != drops[second][0] and abs(drops[first][1] - drops[second][1]) < 0.79:
                raise SystemExit(f"drops of {drops[first][0]} and {drops[second][0]} collide")
    for net, x, layer, side_from in drops:
        y = bus_y[net]
        if side_from == "above":
            half = 0.25 if layer == "m3" else 0.2
            drawing.box(layer, x - half, y, x + half, low - 3.0)
        else:
            drawing.box("m3", x - 0.2, channel_bottom - 1.5, x + 0.2, y)
        drawing.stack(layer, "m4", x, y)
    for net, y in bus_y.items():
        xs = [x for drop_net, x, _, _ in drops if drop_net == net]
        if len(xs) < 2:
            raise SystemExit(f"bus {net} has {len(xs)} drop")
        drawing.box("m4", min(xs) - 0.25, y - 0.25, max(xs) + 0.25, y + 0.25)

    # ports
    for net in ["sum", "vcm", "fb", "vdd", "vss"]:
        xs = [x for drop_net, x, _, _ in drops if drop_net == net]
        drawing.label("m4", net, (min(xs) + max(xs)) / 2, bus_y[net])
    if "out" in bus_y:
        drawing.label("m4", "out", [x for n, x, _, _ in drops if n == "out"][0], bus_y["out"])
    else:
        drawing.label("m3", "out", ota_columns["out"], ota_box[1] + 1.0)
    drawing.label("m3", "ibias", ota_columns["ibias"], ota_box[1] + 1.0)
    for net in inputs:
        drawing.label("m3", net, switch_columns[net], switch_box[1] + 1.0)
    seen = set()
    for gate, x, y in pads:
        if gate not in seen:
            drawing.label("m1", gate, x, y)
            seen.add(gate)

    # join the two pads of each gate that drives two switches
    by_gate = {}
    for gate, x, y in pads:
        by_gate.setdefault(gate, []).append((x, y))
    for gate, places in by_gate.items():
        if len(places) > 1:
            xs = [x for x, _ in places]
            y = places[0][1]
            if max(xs) - min(xs) > 1.6:
                raise SystemExit(f"gate {gate}: pads too far apart to join")
            drawing.box("m1", min(xs) - 0.175, y - 0.175, max(xs) + 0.175, y + 0.175)

    # every port of the subcircuit labelled once
    text = Path(__file__).resolve().parents[1].joinpath("circuits", f"{name}.spice").read_text()
    header = text[text.index(f".subckt {name}"):].split("\n")
    ports = header[0].split()[2:]
    for line in header[1:]:
        if not line.startswith("+"):
            break
        ports += line[1:].split()
    labels = [shape.text.string for shape in cell.shapes(layout.layer(*LABELS["m1"])).each()]
    for layer in ("m3", "m4"):
        labels += [shape.text.string for shape in cell.shapes(layout.layer(*LABELS[layer])).each()]
    if sorted(labels) != sorted(ports):
        raise SystemExit(f"{name}: labels {sorted(set(labels) ^ set(ports))} differ from the ports")

    box = cell.dbbox()
    drawing.box("boundary", box.left, box.bottom, box.right, box.top)
    print(f"{name}: {box.width():.1f} x {box.height():.1f} um")
    return cell


def render(gds, png):
    """A picture of a layout in the kit's layer colours."""
    import os
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 700, 860)
    print(f"drew {png}")


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    pictures = Path(sys.argv[3]) if len(sys.argv) > 3 and sys.argv[2] == "--png" else None
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("flands_int1", "flands_int2"):
        layout = db.Layout()
        layout.dbu = 0.001
        build(name, layout)
        path = folder / f"{name}.gds"
        layout.write(str(path))
        print(f"{name}: wrote {path}")
        if pictures:
            render(path, pictures / f"layout_{name.split('_')[1]}.png")


if __name__ == "__main__":
    main()
