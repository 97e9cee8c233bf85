import os
import sys

import klayout.db as db

# switch 1 sizes, kept in step with spice/switch1.spice
SWITCH1 = {
    "nmos": [("xna", 75, 0.5, 15), ("xnb", 75, 0.5, 15)],
    "pmos": ("xp", 20, 0.5, 4),
}

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "hvi": (75, 20), "hvntm": (125, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5)}
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17), "via2": (0.2, 0.2)}


class Block:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.shapes = {key: db.Region() for key in LAYERS}
        self.ndiff, self.pdiff, self.ntap, self.ptap = (db.Region() for _ in range(4))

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
            self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            self.box("m2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
            self.box("m3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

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
            self.cuts("licon", centre - 0.085, y + 0.06, centre + 0.085, y + w - 0.06)
            self.box("li", centre - 0.085, y, centre + 0.085, y + w)
            self.cuts("mcon", centre - 0.085, y + 0.06, centre + 0.085, y + w - 0.06)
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
            self.cuts(layer, x1, outer[1] + inset, x2, y1 - inset)
            self.cuts(layer, x1, y2 + inset, x2, outer[3] - inset)
            self.cuts(layer, outer[0] + inset, y1, x1 - inset, y2)
            self.cuts(layer, x2 + inset, y1, outer[2] - inset, y2)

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
        self.shapes["hvntm"] += bridge(self.ndiff.sized(0.185 / self.layout.dbu), 0.7)
        everything = self.shapes["nwell"].dup() + self.shapes["diff"] + self.shapes["tap"]
        self.shapes["hvi"] += bridge(everything.sized(0.185 / self.layout.dbu), 0.7)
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


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    switch2(folder)
