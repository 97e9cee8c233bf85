import os
import sys

import klayout.db as db
import klayout.lay as lay

# switch 1 sizes, kept in step with spice/switch1.spice
SWITCH1 = {
    "nmos": [("xna", 75, 0.5, 15), ("xnb", 75, 0.5, 15)],
    "pmos": ("xp", 20, 0.5, 4),
}

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "hvi": (75, 20), "hvntm": (125, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5)}
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17), "via2": (0.2, 0.2),
        "via3": (0.2, 0.2)}


class Block:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.shapes = {key: db.Region() for key in LAYERS}
        self.ndiff, self.pdiff, self.ntap, self.ptap = (db.Region() for _ in range(4))
        self.thin = db.Region()

    def box(self, layer, x1, y1, x2, y2):
        scale = 1 / self.layout.dbu
        box = db.Box(round(min(x1, x2) * scale), round(min(y1, y2) * scale),
                     round(max(x1, x2) * scale), round(max(y1, y2) * scale))
        target = {"ndiff": self.ndiff, "pdiff": self.pdiff, "ntap": self.ntap, "ptap": self.ptap}
        (target[layer] if layer in target else self.shapes[layer]).insert(box)

    def cuts(self, layer, x1, y1, x2, y2):
        # centred array of cuts filling the box
        size, space = CUTS[layer]
        pitch = size + space
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = (x1 + x2 - (nx - 1) * pitch - size) / 2
        y0 = (y1 + y2 - (ny - 1) * pitch - size) / 2
        for i in range(nx):
            for j in range(ny):
                self.box(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)

    def via(self, x, y, upper=1):
        # via1 (and via2 for upper=2) centred on x, y with landing pads
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("m2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        if upper == 2:
            self.via2(x, y)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("m2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("m3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def label(self, layer, text, x, y):
        scale = 1 / self.layout.dbu
        index = self.layout.layer(*LABELS[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(round(x * scale), round(y * scale))))

    def mos(self, kind, x, y, w, l, strips, gates, sides, gap=0.1):
        # one diffusion with len(gates) fingers; strips[i] and gates[i] are net names,
        # sides[i] puts finger i's poly contact on the "top" or "bottom" edge
        pitch = 0.17 + 2 * gap + l
        centres = [x + 0.145 + i * pitch for i in range(len(strips))]
        self.box(kind + "diff", x, y, centres[-1] + 0.145, y + w)
        pins = []
        for centre, net in zip(centres, strips):
            self.cuts("licon", centre - 0.085, y + 0.1, centre + 0.085, y + w - 0.1)
            self.box("li", centre - 0.085, y, centre + 0.085, y + w)
            self.cuts("mcon", centre - 0.085, y + 0.1, centre + 0.085, y + w - 0.1)
            self.box("m1", centre - 0.13, y, centre + 0.13, y + w)
            pins.append((net, centre, "strip"))
        for index, (net, side) in enumerate(zip(gates, sides)):
            left = centres[index] + 0.085 + gap
            middle = left + l / 2
            if side == "top":
                contact = y + w + 0.32
                self.box("poly", left, y - 0.13, left + l, y + w + 0.485)
            else:
                contact = y - 0.32
                self.box("poly", left, y - 0.485, left + l, y + w + 0.13)
            if l < 0.33:
                self.box("poly", middle - 0.165, contact - 0.165, middle + 0.165, contact + 0.165)
            self.box("licon", middle - 0.085, contact - 0.085, middle + 0.085, contact + 0.085)
            self.box("npc", middle - 0.185, contact - 0.185, middle + 0.185, contact + 0.185)
            self.box("li", middle - 0.165, contact - 0.115, middle + 0.165, contact + 0.115)
            self.box("mcon", middle - 0.085, contact - 0.085, middle + 0.085, contact + 0.085)
            self.box("m1", middle - 0.145, contact - 0.145, middle + 0.145, contact + 0.145)
            pins.append((net, middle, side))
        return pins, centres[-1] + 0.145

    def ring(self, kind, x1, y1, x2, y2, width=0.29):
        # tap ring with its inner edge on the box, contacts kept off the corners
        outer = (x1 - width, y1 - width, x2 + width, y2 + width)
        sides = ((outer[0], outer[1], outer[2], y1), (outer[0], y2, outer[2], outer[3]),
                 (outer[0], outer[1], x1, outer[3]), (x2, outer[1], outer[2], outer[3]))
        for box in sides:
            self.box(kind + "tap", *box)
        for layer, margin in (("li", 0.06), ("m1", -0.015)):
            for box in sides:
                self.box(layer, box[0] + margin, box[1] + margin, box[2] - margin, box[3] - margin)
            self.box(layer, outer[0] + margin, outer[1] + margin, outer[2] - margin, outer[1] + width - margin)
        inset = (width - 0.17) / 2
        for layer in ("licon", "mcon"):
            self.cuts(layer, x1 + 0.2, outer[1] + inset, x2 - 0.2, y1 - inset)
            self.cuts(layer, x1 + 0.2, y2 + inset, x2 - 0.2, outer[3] - inset)
            self.cuts(layer, outer[0] + inset, y1 + 0.2, x1 - inset, y2 - 0.2)
            self.cuts(layer, x2 + inset, y1 + 0.2, outer[2] - inset, y2 - 0.2)

    def write(self, folder):
        # implants, thick oxide and hvntm follow the drawn diffusion
        def bridge(region, gap):
            return region.sized(gap / 2 / self.layout.dbu).sized(-gap / 2 / self.layout.dbu)

        grow = 0.125 / self.layout.dbu
        n_implant = bridge((self.ndiff + self.ntap).sized(grow), 0.38)
        p_implant = bridge((self.pdiff + self.ptap).sized(grow), 0.38)
        self.shapes["nsdm"] += n_implant - (self.pdiff + self.ptap)
        self.shapes["psdm"] += p_implant - n_implant
        self.shapes["diff"] += self.ndiff + self.pdiff
        self.shapes["tap"] += self.ntap + self.ptap
        # thin-oxide devices lie in boxes kept in self.thin, out of hvi and hvntm
        thick_ndiff = self.ndiff.not_interacting(self.thin)
        self.shapes["hvntm"] += bridge(thick_ndiff.sized(0.185 / self.layout.dbu), 0.7)
        everything = self.shapes["nwell"].dup() + self.shapes["diff"] + self.shapes["tap"]
        thick = everything.not_interacting(self.thin)
        self.shapes["hvi"] += bridge(thick.sized(0.185 / self.layout.dbu), 0.7)
        self.shapes["npc"] = bridge(self.shapes["npc"], 0.27)
        for key, region in self.shapes.items():
            self.cell.shapes(self.layout.layer(*LAYERS[key])).insert(region.merged())
        os.makedirs(folder, exist_ok=True)
        self.layout.write(os.path.join(folder, self.name + ".gds"))


def switch2(folder):
    # mid | xa | mid ... mid | xb | mid on one diffusion, 10 fingers each
    block = Block("switch2")
    w, l = 5.0, 0.5
    strips = ["mid" if i % 2 == 0 else ("vbat" if i < 10 else "lx") for i in range(21)]
    gates = ["g2a"] * 10 + ["g2b"] * 10
    sides = ["top"] * 10 + ["bottom"] * 10
    pins, right = block.mos("p", 0, 0, w, l, strips, gates, sides)

    # gate bars
    for net, side, y in (("g2a", "top", w + 0.32), ("g2b", "bottom", -0.32)):
        xs = [x for name, x, where in pins if where == side]
        block.box("m1", xs[0] - 0.145, y - 0.145, xs[-1] + 0.145, y + 0.145)
        block.label("m1", net, xs[0], y)

    # n-tap ring on vbat, well and p-tap guard ring on vss
    x1, y1, x2, y2 = -0.38, -0.9, right + 0.38, w + 0.9
    block.ring("n", x1, y1, x2, y2)
    block.box("nwell", x1 - 0.62, y1 - 0.62, x2 + 0.62, y2 + 0.62)
    block.ring("p", x1 - 0.29 - 0.76, y1 - 0.29 - 0.76, x2 + 0.29 + 0.76, y2 + 0.29 + 0.76)
    block.label("m1", "vss", x1 - 1.195, 0)

    # source and drain buses on met2
    bands = {"vbat": (0.2, 1.5), "mid": (1.9, 3.1), "lx": (3.5, 4.8)}
    for net, (bottom, top) in bands.items():
        xs = [x for name, x, where in pins if name == net and where == "strip"]
        if net == "vbat":
            xs = [x1 - 0.145] + xs + [x2 + 0.145]
        block.box("m2", xs[0] - 0.2, bottom, xs[-1] + 0.2, top)
        for x in xs:
            for y in (bottom + 0.25, (bottom + top) / 2, top - 0.25):
                block.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        if net != "mid":
            block.label("m2", net, (xs[0] + xs[-1]) / 2, (bottom + top) / 2)
    block.write(folder)


# vbat_detector devices, (strips, gates, finger width, length); the preamplifier and
# the regenerative latch are mirrored about the block's centre line
# input pair AABBBBAA with an end dummy each side, so both halves share one centroid
PAIR = (["tail", "tail", "dl", "tail", "db", "tail", "db", "tail", "dl", "tail", "tail"],
        ["tail", "lx", "lx", "vbat", "vbat", "vbat", "vbat", "lx", "lx", "tail"], 8.0, 2.0)
DETECTOR_LOWER = [
    (["vss", "out_high"], ["dl"], 1.4, 4.2),
    (["out_high", "vss"], ["out_low"], 1.0, 1.0),
    PAIR,
    (["vss", "out_low"], ["out_high"], 1.0, 1.0),
    (["out_low", "vss"], ["db"], 1.4, 4.2),
    (["tail", "vss"], ["clk"], 0.42, 3.0),
]
MIRRORED_LOWER = 5
# xltail is drawn as two 2 um fingers, one each side of the centre line
DETECTOR_UPPER = [
    ("p", "vbat", [
        (["enb", "vbat", "tail"], ["en", "en"], 0.42, 0.5),
        (["clkb", "vbat", "dummy"], ["clk", "out_high"], 0.84, 0.5),
        (["dl", "vbat"], ["clk"], 0.42, 0.5),
        (["out_high", "top"], ["out_low"], 2.8, 2.8),
        (["vbat", "top", "vbat"], ["clkb", "clkb"], 2.0, 0.5),
        (["top", "out_low"], ["out_high"], 2.8, 2.8),
        (["vbat", "db"], ["clk"], 0.42, 0.5),
        (["q", "sq1", "vbat", "sb1", "qb"], ["qb", "enb", "out_low", "q"], 0.84, 0.5),
    ]),
    ("n", "vss", [
        (["clkb", "vss", "enb"], ["clk", "en"], 0.42, 0.5),
        (["q", "vss", "q"], ["enb", "qb"], 0.42, 0.5),
        (["qb", "vss", "qb"], ["out_low", "q"], 0.42, 0.5),
        (["dummy", "vss", "done"], ["out_high", "qb"], 0.42, 0.5),
    ]),
    ("p", "vdd", [(["done", "vdd"], ["qb"], 1.0, 0.5)]),
]
# channel tracks from the lower row up; both halves of a differential net span the same
# length between full-width quiet tracks, and never lie side by side
TRACKS = ["tail", "vss", "dl", "lx", "db", "vbat", "out_high", "en", "out_low", "enb",
          "clk", "clkb", "top", "q", "qb", "dummy", "done"]
MATCHED = [("dl", "db"), ("out_high", "out_low")]
TRACK_PITCH = 0.8
DETECTOR_PORTS = ["lx", "clk", "en", "done"]


def row_width(row, spacing, space=0.4):
    return sum(0.29 + (len(strips) - 1) * (0.17 + 2 * max(0.1, spacing - 0.085 - l / 2) + l)
               for strips, _, _, l in row) + space * (len(row) - 1)


def place_row(block, kind, row, x, y, spacing, side, space=0.4):
    # devices left to right with their diffusion bottoms on y
    pins = []
    for strips, gates, w, l in row:
        gap = max(0.1, spacing - 0.085 - l / 2)
        found, right = block.mos(kind, x, y, w, l, strips, gates, [side] * len(gates), gap)
        contact = y + w + 0.32 if side == "top" else y - 0.32
        pins += [(net, px, where == "strip", w, contact) for net, px, where in found]
        x = right + space
    return pins, x - space


def rail(block, kind, x1, y1, x2, y2):
    block.box(kind + "tap", x1, y1, x2, y2)
    block.box("li", x1, y1 + 0.06, x2, y2 - 0.06)
    block.box("m1", x1 - 0.015, y1 - 0.015, x2 + 0.015, y2 + 0.015)
    block.cuts("licon", x1 + 0.12, y1 + 0.06, x2 - 0.12, y2 - 0.06)
    block.cuts("mcon", x1 + 0.12, y1 + 0.06, x2 - 0.12, y2 - 0.06)


def vbat_detector(folder):
    # lower nmos row on a vss tap rail, met2 channel, upper row of pmos and small nmos
    # under their own tap rails; lower pins rise to the channel on met1, upper pins fall on met3
    block = Block("vbat_detector")
    count = {net: 1 for net in DETECTOR_PORTS}
    for strips, gates, *_ in DETECTOR_LOWER + [d for *_, row in DETECTOR_UPPER for d in row]:
        for net in strips + gates:
            count[net] = count.get(net, 0) + 1
    missing = [net for net in count if count[net] > 1 and net not in TRACKS + ["vdd"]]
    assert not missing, missing
    y_n = 0.74
    first = y_n + max(w for _, _, w, _ in DETECTOR_LOWER) + 0.465 + 0.45
    track = {net: first + TRACK_PITCH * index for index, net in enumerate(TRACKS)}
    y_up = max(track.values()) + 0.9
    y_rail = y_up + max(w for *_, row in DETECTOR_UPPER for _, _, w, _ in row) + 0.45

    # lower row centred on the pair
    mirrored = DETECTOR_LOWER[:MIRRORED_LOWER]
    x = -row_width(mirrored, 0.415) / 2
    pins, right = place_row(block, "n", DETECTOR_LOWER, x, y_n, 0.415, "top")
    lower = [(net, px, strip, w, contact, "vss") for net, px, strip, w, contact in pins]
    mirrored_pins = sum(len(strips) + len(gates) for strips, gates, *_ in mirrored)
    rail(block, "p", x - 0.4, 0, right + 0.4, 0.29)
    block.label("m1", "vss", x, 0.145)

    # upper row, the latch pmos centred
    upper = []
    x = -row_width(DETECTOR_UPPER[0][2][2:7], 0.65) / 2 - row_width(DETECTOR_UPPER[0][2][:2], 0.65) - 0.4
    for segment, (kind, net, row) in enumerate(DETECTOR_UPPER):
        pins, right = place_row(block, kind, row, x, y_up, 0.65, "bottom")
        upper += [(name, px, strip, w, contact, net, segment) for name, px, strip, w, contact in pins]
        rail(block, "n" if kind == "p" else "p", x - 0.4, y_rail, right + 0.4, y_rail + 0.29)
        if kind == "p":
            block.box("nwell", x - 0.73, y_up - 0.33, right + 0.73, y_rail + 0.62)
        block.label("m1", net, x, y_rail + 0.145)
        x = right + 3.0

    # lower pins; the rail reaches its track at both ends of the mirrored devices
    spans = {net: [] for net in TRACKS}
    ties = [x for net, x, strip, *_ in lower[:mirrored_pins] if strip and net == "vss"]
    for net, x, strip, w, contact, rail_net in lower:
        if strip and net == rail_net:
            block.box("m1", x - 0.13, 0.15, x + 0.13, y_n + 0.1)
        if count[net] > 1 and (net != rail_net or x in (ties[0], ties[-1])):
            bottom = y_n + w / 2 if strip else contact
            block.box("m1", x - 0.13, bottom, x + 0.13, track[net] + 0.16)
            block.via(x, track[net])
            spans[net].append(x)

    # upper pins
    tied = set()
    for net, x, strip, w, contact, rail_net, segment in upper:
        if strip and net == rail_net:
            block.box("m1", x - 0.13, y_up + w - 0.1, x + 0.13, y_rail + 0.15)
            if segment in tied:
                continue
            tied.add(segment)
        if net in track:
            start = y_up + w / 2 if strip else contact
            block.via(x, start, upper=2)
            block.box("m3", x - 0.165, track[net] - 0.165, x + 0.165, start + 0.165)
            block.via2(x, track[net])
            spans[net].append(x)

    # channel
    for pair in MATCHED:
        both = [x for net in pair for x in spans[net]]
        for net in pair:
            spans[net] += [min(both), max(both)]
        for index in (TRACKS.index(net) for net in pair):
            for quiet in (TRACKS[index - 1], TRACKS[index + 1]):
                spans[quiet] += [min(both) - 1, max(both) + 1]
    for net, xs in spans.items():
        block.box("m2", min(xs) - 0.2, track[net] - 0.16, max(xs) + 0.2, track[net] + 0.16)
        if net in DETECTOR_PORTS:
            block.label("m2", net, min(xs), track[net])
    block.write(folder)


def switch1(folder):
    # nmos fingers in a p-well on vc inside a deep n-well on vbat; the pmos sits in
    # the deep n-well's own n-well ring, just outside the deep n-well
    block = Block("switch1")
    widths = {w / nf for _, w, _, nf in SWITCH1["nmos"]}
    w, l = widths.pop(), SWITCH1["nmos"][0][2]
    fingers = sum(nf for *_, nf in SWITCH1["nmos"])
    strips = ["vc" if i % 2 == 0 else "lx" for i in range(fingers + 1)]
    n_pins, n_right = block.mos("n", 0, 0, w, l, strips, ["g1n"] * fingers, ["top"] * fingers)

    # vc tap ring, vbat tap ring with its n-well over the deep n-well's edge
    x1, y1, x2, y2 = -0.4, -0.5, n_right + 0.4, w + 0.9
    block.ring("p", x1, y1, x2, y2)
    n1 = (x1 - 1.09, y1 - 1.09, x2 + 1.09, y2 + 1.09)
    block.ring("n", *n1)
    hole = (n1[0] + 0.33, n1[1] + 0.33, n1[2] - 0.33, n1[3] - 0.33)
    deep = (hole[0] - 1.08, hole[1] - 1.08, hole[2] + 1.08, hole[3] + 1.08)
    outer = (deep[0] - 0.45, deep[1] - 0.45, deep[2] + 0.45, deep[3] + 0.45)
    block.box("dnwell", *deep)

    # pmos beside the deep n-well
    _, w_p, l_p, nf_p = SWITCH1["pmos"]
    x_p = deep[2] + 0.6
    p_strips = ["vc" if i % 2 == 0 else "lx" for i in range(nf_p + 1)]
    p_pins, p_right = block.mos("p", x_p, 0, w_p / nf_p, l_p, p_strips, ["g1p"] * nf_p, ["top"] * nf_p)
    outer = (outer[0], outer[1], p_right + 0.33, outer[3])
    for box in ((outer[0], outer[1], outer[2], hole[1]), (outer[0], hole[3], outer[2], outer[3]),
                (outer[0], hole[1], hole[0], hole[3]), (hole[2], hole[1], outer[2], hole[3])):
        block.box("nwell", *box)
    block.ring("p", outer[0] - 0.45, outer[1] - 0.45, outer[2] + 0.45, outer[3] + 0.45)
    block.label("m1", "vss", outer[0] - 0.595, 0)
    block.label("m1", "vbat", n1[0] - 0.145, 0)

    # gate bars
    for pins, net in ((n_pins, "g1n"), (p_pins, "g1p")):
        xs = [x for name, x, where in pins if where == "top"]
        y = max(w, w_p / nf_p) + 0.32
        block.box("m1", xs[0] - 0.145, y - 0.145, xs[-1] + 0.145, y + 0.145)
        block.label("m1", net, xs[0], y)

    # source and drain buses on met2, the vc bus tied to the p-well ring
    strip_xs = [(name, x) for name, x, where in n_pins + p_pins if where == "strip"]
    bands = {"vc": (0.2, w / 2 - 0.3), "lx": (w / 2 + 0.3, w - 0.2)}
    for net, (bottom, top) in bands.items():
        xs = [x for name, x in strip_xs if name == net]
        if net == "vc":
            xs = sorted(xs + [x1 - 0.145, x2 + 0.145])
        block.box("m2", xs[0] - 0.2, bottom, xs[-1] + 0.2, top)
        for x in xs:
            block.cuts("via", x - 0.075, bottom + 0.1, x + 0.075, top - 0.1)
        block.label("m2", net, xs[0], (bottom + top) / 2)
    block.write(folder)


# switch_driver devices as columns of (nmos on vss, pmos above it), each device (strips, gates,
# finger width, length); a name starts a new pmos segment on that supply, and "thin" the
# thin-oxide input inverter of the level shifter in both rows
DRIVER_COLUMNS = [
    "vdd",
    ((["sw2_on_lv", "vss"], ["g2a"], 0.42, 0.5), (["sw2_on_lv", "vdd"], ["g2a"], 1.0, 0.5)),
    ((["g1n_b", "vss"], ["g1n"], 0.42, 0.5), (["g1n_b", "vdd"], ["g1n"], 1.0, 0.5)),
    "vbat",
    ((["close2_b", "stack1"], ["g1n_b"], 1.0, 0.5), (["close2_b", "vbat"], ["g1n_b"], 0.42, 4.0)),
    ((["stack1", "stack2"], ["g1p"], 2.0, 0.5), (["close2_b", "vbat"], ["g1p"], 1.0, 0.5)),
    ((["stack2", "vss"], ["want"], 0.42, 0.5), (["close2_b", "vbat"], ["want"], 3.0, 0.5)),
    ((["close2", "vss"], ["close2_b"], 1.0, 1.0), (["close2", "vbat"], ["close2_b"], 2.0, 0.5)),
    ((["g2a", "vss", "g2a"], ["close2", "close2"], 2.0, 1.0),
     (["g2a", "vbat", "g2a"], ["close2", "close2"], 2.0, 0.5)),
    ((["g2b", "vss", "g2b"], ["close2", "close2"], 2.0, 1.0),
     (["g2b", "vbat", "g2b"], ["close2", "close2"], 2.0, 0.5)),
    ((["sw2_on", "vss"], ["g2a"], 0.84, 1.0), (["sw2_on", "vbat"], ["g2a"], 1.5, 0.5)),
    ((["g1n", "vss", "g1n", "vss", "g1n"], ["close1_b"] * 4, 2.5, 1.0),
     (["g1n", "vbat", "g1n", "vbat", "g1n"], ["close1_b"] * 4, 2.0, 0.5)),
    ((["close1_b", "vss"], ["close1"], 1.0, 1.0), (["close1_b", "vbat"], ["close1"], 3.0, 0.5)),
    ((["close1", "vss"], ["open1"], 1.0, 1.0), (["close1", "vbat"], ["open1"], 1.0, 0.5)),
    ((["g1p", "vss"], ["open1_b"], 3.0, 1.0), (["g1p", "vbat", "g1p"], ["open1_b", "open1_b"], 3.0, 0.5)),
    ((["open1_b", "vss"], ["open1"], 1.0, 1.0), (["open1_b", "vbat"], ["open1"], 1.0, 0.5)),
    ((["open1", "open1a", "open1b", "open1c", "vss"], ["go", "g2a", "g2b", "vdd_ok"], 1.5, 1.0),
     (["open1", "vbat"], ["go"], 1.0, 0.5)),
    (None, (["open1", "vbat", "open1", "vbat"], ["g2a", "g2b", "vdd_ok"], 0.42, 0.5)),
    ((["want", "vss"], ["go"], 0.42, 1.0), (["want", "vbat"], ["go"], 1.0, 0.5)),
    ((["go", "go1", "go2", "vss"], ["request", "timeout_b", "vdd_ok"], 1.5, 1.0),
     (["go", "vbat", "go", "vbat"], ["request", "timeout_b", "vdd_ok"], 0.42, 0.5)),
    ((["timeout_b", "vss"], ["timeout"], 0.42, 1.0), (["timeout_b", "vbat"], ["timeout"], 0.42, 0.5)),
    ((["request_b", "vss", "request_b"], ["charge", "charge"], 3.0, 1.0),
     (["request_b", "vbat"], ["request"], 0.42, 1.0)),
    ((["request", "vss", "request"], ["inb", "inb"], 3.0, 1.0),
     (["request", "vbat"], ["request_b"], 0.42, 1.0)),
    "thin",
    ((["inb", "vss"], ["charge"], 0.42, 0.15), (["inb", "vdd"], ["charge"], 0.84, 0.15)),
]
# channel tracks from the lower row up, nets with disjoint spans sharing one; each fast net of
# the closing edge lies between supplies or nets that are still at that time
DRIVER_TRACKS = [
    ["stack1", "stack2", "sw2_on", "close1", "go"], ["g1n", "timeout_b"], ["want", "timeout"],
    ["g1n_b", "close1_b", "open1"], ["vdd"], ["close2_b", "open1_b", "vdd_ok", "request_b"],
    ["sw2_on_lv", "g2b", "inb"], ["vbat"], ["close2", "request"], ["g1p", "charge"], ["g2a"],
]
DRIVER_PORTS = ["charge", "timeout", "vdd_ok", "g1n", "g1p", "g2a", "g2b", "sw2_on", "sw2_on_lv",
                "vdd", "vbat", "vss"]


def switch_driver(folder):
    # same scheme as the detector: nmos row on vss, met2 channel, pmos row on vdd and vbat
    block = Block("switch_driver")
    devices = [device for column in DRIVER_COLUMNS if not isinstance(column, str)
               for device in column if device]
    count = {}
    for strips, gates, *_ in devices:
        for net in strips + gates:
            count[net] = count.get(net, 0) + 1
    missing = [net for net in count if count[net] > 1 and net != "vss"
               and not any(net in group for group in DRIVER_TRACKS)]
    assert not missing, missing
    y_n = 0.74
    lower_width = max(column[0][2] for column in DRIVER_COLUMNS
                      if not isinstance(column, str) and column[0])
    first = y_n + lower_width + 0.8
    track = {net: first + 0.5 * index for index, group in enumerate(DRIVER_TRACKS) for net in group}
    y_up = max(track.values()) + 0.9
    y_rail = y_up + max(w for _, _, w, _ in devices) + 0.45

    # columns; hv n-wells on different supplies lie 2 um apart, and the gap before vbat
    # holds the mim capacitor
    rows = {True: [["vss", False, 0, 0]], False: []}
    pins = []
    x = 0
    for column in DRIVER_COLUMNS:
        if isinstance(column, str):
            thin = column == "thin"
            if rows[False]:
                last = max(segment[3] for row in rows.values() for segment in row)
                x = last + (4.0 if thin else 4.6)
                if column == "vbat":
                    mim_x = last + 0.08
            rows[False].append(["vdd" if thin else column, thin, x, x])
            if thin:
                rows[True].append(["vss", True, x, x])
            continue
        ends = []
        for lower, device in zip((True, False), column):
            if device is None:
                continue
            strips, gates, w, l = device
            # nmos hang from a common top edge, so that every gate contact sits under the channel
            if lower:
                y, spacing, side = y_n + lower_width - w, 0.415, "top"
            else:
                y, spacing, side = y_up, 0.65, "bottom"
            gap = max(0.1, spacing - 0.085 - l / 2)
            found, right = block.mos("n" if lower else "p", x, y, w, l, strips, gates,
                                     [side] * len(gates), gap)
            contact = y + w + 0.32 if lower else y - 0.32
            segment = rows[lower][-1]
            # fingers of one gate net with only the rail between them share one bar and one pin
            if len(set(gates)) == 1 and len(gates) > 1 and set(strips[1:-1]) == {segment[0]}:
                xs = [px for _, px, where in found if where == side]
                block.box("m1", xs[0] - 0.145, contact - 0.145, xs[-1] + 0.145, contact + 0.145)
                found = [pin for pin in found if pin[2] == "strip" or pin[1] == xs[0]]
            pins += [(net, px, where == "strip", y, w, contact, segment[0], lower, len(rows[lower]))
                     for net, px, where in found]
            segment[3] = right
            ends.append(right)
        x = max(ends) + 0.4

    # rails, wells, thin-oxide zones
    for lower, row in rows.items():
        for net, thin, left, right in row:
            rail_y = 0 if lower else y_rail
            rail(block, "p" if lower else "n", left - 0.4, rail_y, right + 0.4, rail_y + 0.29)
            if not lower:
                block.box("nwell", left - 0.73, y_up - 0.33, right + 0.73, y_rail + 0.62)
            if thin and lower:
                block.box("m1", row[0][3], 0.05, left, 0.24)
            if thin:
                block.thin.insert(db.Box(round((left - 1.5) * 1000), -1000,
                                         round((right + 1.5) * 1000), round((y_rail + 1.5) * 1000)))

    # pins to the rails and tracks; each segment's first rail strip also reaches its track
    spans = {net: [] for net in track}
    tied = set()
    for net, x, strip, y, w, contact, rail_net, lower, segment in pins:
        if strip and net == rail_net:
            if lower:
                block.box("m1", x - 0.13, 0.15, x + 0.13, y + 0.1)
            else:
                block.box("m1", x - 0.13, y_up + w - 0.1, x + 0.13, y_rail + 0.15)
            if (lower, segment) in tied:
                continue
            tied.add((lower, segment))
        if net not in track:
            continue
        if lower:
            bottom = y + w / 2 if strip else contact
            block.box("m1", x - 0.13, bottom, x + 0.13, track[net] + 0.16)
            block.via(x, track[net])
        else:
            start = y_up + 0.2 if strip else contact
            block.via(x, start, upper=2)
            block.box("m3", x - 0.165, track[net] - 0.165, x + 0.165, start + 0.165)
            block.via2(x, track[net])
        spans[net].append(x)

    # mim capacitor in the gap of the nmos row, its bottom plate over the vss rail and tied
    # to it; the top plate rises on met4 to the close2_b track. The plate stays 1.2 um below
    # the lowest met3 (capm.2b).
    top = min(track.values()) - 1.42
    block.box("m3", mim_x, top - 3.78, mim_x + 4.44, top)
    block.box("capm", mim_x + 1.3, top - 3.14, mim_x + 4.3, top - 0.14)
    block.box("m4", mim_x + 1.3, top - 3.14, mim_x + 4.3, top - 0.14)
    block.cuts("via3", mim_x + 1.44, top - 3.0, mim_x + 4.16, top - 0.28)
    block.via(mim_x + 0.35, 0.145, upper=2)
    island = mim_x + 3.8
    block.box("m4", island - 0.3, top - 1.0, island + 0.3, track["close2_b"] + 0.3)
    block.box("m3", island - 0.3, track["close2_b"] - 0.3, island + 0.3, track["close2_b"] + 0.3)
    block.box("via3", island - 0.1, track["close2_b"] - 0.1, island + 0.1, track["close2_b"] + 0.1)
    block.via2(island, track["close2_b"])
    spans["close2_b"].append(island)

    # channel; the supply tracks run the full length between the fast nets
    ends = [min(min(xs) for xs in spans.values()), max(max(xs) for xs in spans.values())]
    spans["vdd"] += ends
    spans["vbat"] += ends
    for group in DRIVER_TRACKS:
        ranges = sorted((min(spans[net]), max(spans[net])) for net in group)
        assert all(after[0] - before[1] > 0.6 for before, after in zip(ranges, ranges[1:])), group
    for net, xs in spans.items():
        block.box("m2", min(xs) - 0.2, track[net] - 0.1, max(xs) + 0.2, track[net] + 0.1)
        if net in DRIVER_PORTS:
            block.label("m2", net, max(xs), track[net])
    block.label("m1", "vss", 0, 0.145)
    block.write(folder)


def plot(folder, path):
    # the drawn blocks side by side, in the kit's layer colours
    layout = db.Layout()
    top = layout.create_cell("rigtank_core")
    x = 0
    for name in ("switch2", "vbat_detector", "switch1", "switch_driver"):
        part = db.Layout()
        part.read(os.path.join(folder, name + ".gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(part.top_cell())
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + 4000
    combined = os.path.join(folder, "rigtank_core.gds")
    layout.write(combined)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(combined, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 1400, 420)


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    switch2(folder)
    vbat_detector(folder)
    switch1(folder)
    switch_driver(folder)
    if len(sys.argv) > 2:
        plot(folder, sys.argv[2])
