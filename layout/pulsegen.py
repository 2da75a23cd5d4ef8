import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "met2label": (69, 5), "met2pin": (69, 16), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
}

PORTS = ["vdd", "vss", "ref_in", "tp0", "tp1", "tp2", "band0", "band1", "band2", "band3", "vctrl",
         "ibias", "ref_clk", "p", "pb"]

# met2 tracks wide enough to hold a via1 or via2 without a pad, met3 trunks to hold a via2
TRACK_PITCH = 0.46
TRACK_WIDTH = 0.30
TRUNK_WIDTH = 0.36


def snap(value):
    return round(value * 200) / 200


# devices: name, type, drain, gate, source, bulk, w, l, fingers

DEVICES = {}
CAPS = {}


def mos(name, kind, drain, gate, source, bulk, w, l, fingers=1):
    DEVICES[name] = dict(kind=kind, d=drain, g=gate, s=source, b=bulk, w=w, l=l, nf=fingers)


def mim(name, top, bottom, w, l, units=1):
    CAPS[name] = dict(top=top, bottom=bottom, w=w, l=l, units=units)


N, NL, P, PL = "nfet", "nfet_lvt", "pfet", "pfet_lvt"

# reference buffer and ref_clk driver
mos("xm1", N, "rin_b", "ref_in", "vss", "vss", 0.84, 0.15)
mos("xm2", P, "rin_b", "ref_in", "vdd", "vdd", 1.68, 0.15)
mos("xm3", N, "rbuf", "rin_b", "vss", "vss", 1.68, 0.15)
mos("xm4", P, "rbuf", "rin_b", "vdd", "vdd", 3.36, 0.15)
mos("xm5", N, "rclk_b", "rbuf", "vss", "vss", 0.84, 0.15)
mos("xm6", P, "rclk_b", "rbuf", "vdd", "vdd", 1.68, 0.15)
mos("xm7", N, "ref_clk", "rclk_b", "vss", "vss", 1.68, 0.15)
mos("xm8", P, "ref_clk", "rclk_b", "vdd", "vdd", 3.36, 0.15)

# replica regulator
mos("xr0", N, "ibias", "ibias", "vss", "vss", 2, 1)
mos("xr1", N, "rtail", "ibias", "vss", "vss", 2, 1, 2)
mos("xr2", N, "vrep", "ibias", "vss", "vss", 2, 1, 5)
mos("xr3", NL, "rgate", "vctrl", "rtail", "vss", 4, 2)
mos("xr4", NL, "rmir", "rfb", "rtail", "vss", 4, 2)
mos("xr5", PL, "rmir", "rmir", "vdd", "vdd", 4, 2)
mos("xr6", PL, "rgate", "rmir", "vdd", "vdd", 4, 2)
mos("xr7", P, "vrep", "rgate", "vdd", "vdd", 4, 0.15, 3)
mim("xr8", "vrep", "rgate", 22, 22)
mos("xr9", N, "vss", "vrep", "vss", "vss", 10, 10, 16)

# delay line
for k in range(6):
    ina, inb = ("rbuf", "rin_b") if k == 0 else (f"la{k - 1}", f"lb{k - 1}")
    a, b = f"la{k}", f"lb{k}"
    mos(f"xn{k}a", NL, a, ina, "vss", "vss", 3.3, 0.18)
    mos(f"xp{k}a", PL, a, ina, "vrep", "vrep", 7, 0.35)
    mos(f"xn{k}b", NL, b, inb, "vss", "vss", 3.3, 0.18)
    mos(f"xp{k}b", PL, b, inb, "vrep", "vrep", 7, 0.35)
    mos(f"xl{k}na", NL, a, b, "vss", "vss", 2.31, 0.18)
    mos(f"xl{k}pa", PL, a, b, "vrep", "vrep", 2.1, 0.35)
    mos(f"xl{k}nb", NL, b, a, "vss", "vss", 2.31, 0.18)
    mos(f"xl{k}pb", PL, b, a, "vrep", "vrep", 2.1, 0.35)

# band banks on stages 1 to 5
for k in range(1, 6):
    for side in "ab":
        node = f"l{side}{k}"
        for bit, (size, units) in enumerate([(1.51, 1), (2.2, 1), (2.2, 2), (2.2, 4)]):
            mim(f"xc{k}{side}{bit}", node, f"{node}_{bit}", size, size, units)
            mos(f"xs{k}{side}{bit}", N, f"{node}_{bit}", f"band{bit}", "vss", "vss", 0.42, 0.15, units)

# detector and receiver loads, sixth stage
for k in range(1, 6):
    for side in "ab":
        drain = "vss"
        if (k, side) == (1, "a"):
            drain = "s_b"
        if (k, side) == (5, "a"):
            drain = "e_b"
        name = {"s_b": "xds", "e_b": "xde"}.get(drain, f"xd{k}{side}")
        mos(name, NL, drain, f"l{side}{k}", "vss", "vss", 1.5, 0.15)
        mos(f"xq{k}{side}", P, "vrep", f"l{side}{k}", "vrep", "vrep", 1, 0.15)
mos("xn6a", NL, "vss", "la5", "vss", "vss", 3.3, 0.18)
mos("xp6a", PL, "vrep", "la5", "vrep", "vrep", 7, 0.35)
mos("xn6b", NL, "vss", "lb5", "vss", "vss", 3.3, 0.18)
mos("xp6b", PL, "vrep", "lb5", "vrep", "vrep", 7, 0.35)

# detector precharge and restoring inverters
mos("xps", P, "s_b", "rbuf", "vdd", "vdd", 0.42, 0.5)
mos("xpe", P, "e_b", "rbuf", "vdd", "vdd", 0.42, 0.5)
mos("xg1", N, "s", "s_b", "vss", "vss", 0.84, 0.15)
mos("xg2", P, "s", "s_b", "vdd", "vdd", 1.68, 0.15)
mos("xg3", N, "e", "e_b", "vss", "vss", 0.84, 0.15)
mos("xg4", P, "e", "e_b", "vdd", "vdd", 1.68, 0.15)
mos("xg5", N, "e_d", "e", "vss", "vss", 1.68, 0.15)
mos("xg6", P, "e_d", "e", "vdd", "vdd", 3.36, 0.15)

# tp trim
mim("xct0", "e", "et0", 4.1, 4.1)
mos("xst0", N, "et0", "tp0", "vss", "vss", 2.75, 0.15)
mim("xct1", "e", "et1", 4.1, 4.1, 2)
mos("xst1", N, "et1", "tp1", "vss", "vss", 2.75, 0.15, 2)
mim("xct2", "e", "et2", 4.1, 4.1, 4)
mos("xst2", N, "et2", "tp2", "vss", "vss", 2.75, 0.15, 4)
mim("xcs", "s", "vss", 10.7, 10.7)

# window gate and p, pb drivers
mos("xw1", N, "win_b", "s", "w1", "vss", 1.68, 0.15)
mos("xw2", N, "w1", "e_d", "w2", "vss", 1.68, 0.15)
mos("xw3", N, "w2", "rbuf", "vss", "vss", 1.68, 0.15)
mos("xw4", P, "win_b", "s", "vdd", "vdd", 1.68, 0.15)
mos("xw5", P, "win_b", "e_d", "vdd", "vdd", 1.68, 0.15)
mos("xw6", P, "win_b", "rbuf", "vdd", "vdd", 0.84, 0.15)
mos("xm22", N, "p", "win_b", "vss", "vss", 1.68, 0.15)
mos("xm23", P, "p", "win_b", "vdd", "vdd", 3.36, 0.15)
mos("xm24", N, "win_d", "win_b", "vss", "vss", 1.68, 0.15)
mos("xm25", P, "win_d", "win_b", "vdd", "vdd", 3.36, 0.15)
mos("xm26", N, "pb", "win_d", "vss", "vss", 1.68, 0.15)
mos("xm27", P, "pb", "win_d", "vdd", "vdd", 3.36, 0.15)

# feedback divider, nine 1.41 um bars in a serpentine
RESISTOR_NODES = ["vrep", "rf1", "rfb", "rf3", "rf4", "rf5", "rf6", "rf7", "rf8", "vss"]
RESISTOR_LENGTH = 42.2


class Block:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("pulsegen")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.terminals = []     # (net, x, y, direction, kind, row)
        self.obstacles = []     # met3 keep-outs: (zone, x0, x1)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def cut(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Row:
    """Devices on one base line; terminals leave towards the channel above, or below when flipped."""

    def __init__(self, block, index, base, flip=False, away=(), align=0.0):
        self.block = block
        self.away = set(away)
        self.align = align
        self.index = index
        self.base = base
        self.flip = flip
        self.low = base
        self.high = base
        self.left = None
        self.right = None
        self.tallest = 0.0
        self.shift = 0.0

    def y(self, offset):
        offset += self.shift
        return self.base - offset if self.flip else self.base + offset

    def box(self, layer, x0, y0, x1, y1):
        self.block.box(layer, x0, self.y(y0), x1, self.y(y1))
        self.low = min(self.low, self.y(y0), self.y(y1))
        self.high = max(self.high, self.y(y0), self.y(y1))
        if layer in ("diff", "tap"):
            self.left = min(x0, self.left if self.left is not None else x0)
            self.right = max(x1, self.right if self.right is not None else x1)
            self.tallest = max(self.tallest, y1 + self.shift)

    def cut(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def terminal(self, net, x, y, kind="met1", direction=None, back=False):
        direction = direction or ("down" if self.flip != back else "up")
        self.block.terminals.append(dict(net=net, x=snap(x), y=snap(self.y(y)), direction=direction,
                                         kind=kind, row=self.index))

    def contacts(self, x, y0, y1, pitch, size, layer):
        count = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        start = (y0 + y1) / 2 - (count - 1) * pitch / 2
        for i in range(count):
            self.cut(layer, x, start + i * pitch, size)

    def strip(self, x, y0, y1):
        # contact column on a source or drain, li and met1 over it
        self.contacts(x, y0 + 0.06, y1 - 0.06, 0.34, 0.17, "licon")
        self.box("li", x - 0.085, y0 - 0.03, x + 0.085, y1 + 0.03)
        self.contacts(x, y0 + 0.06, y1 - 0.06, 0.36, 0.17, "mcon")

    def transistor(self, x, name, fingers=None):
        """Fingers side by side, gates joined by a poly bar above the diffusion with its contact
        head on the left; returns the right edge of the drawn device."""
        device = DEVICES[name]
        w, l = device["w"], device["l"]
        fingers = fingers or device["nf"]
        # in an aligned row every device's top edge faces the channel at the same height
        self.shift = max(self.align - w, 0.0)
        # source and drain strips at the rules' minimum: licon, its diffusion enclosure and gate space
        end, inner = 0.29, 0.28
        nets = [device["s"] if i % 2 == 0 else device["d"] for i in range(fingers + 1)]
        left = x + 0.7
        width = 2 * end + fingers * l + (fingers - 1) * inner
        self.box("diff", left, 0, left + width, w)
        pimplant = device["kind"].startswith("p")
        self.box("psdm" if pimplant else "nsdm", left - 0.125, -0.125, left + width + 0.125, w + 0.125)
        if device["kind"].endswith("lvt"):
            self.box("lvtn", left - 0.18, -0.18, left + width + 0.18, w + 0.18)
        bar = w + 0.13
        top = bar + 0.33
        position = left
        for i in range(fingers + 1):
            size = end if i in (0, fingers) else inner
            centre = position + (0.145 if i == 0 else size / 2)
            if i == fingers:
                centre = position + end - 0.145
            self.strip(centre, 0, w)
            if nets[i] in self.away:
                self.box("met1", centre - 0.13, -0.6 - self.shift, centre + 0.13, w)
                self.terminal(nets[i], centre, -0.6 - self.shift, back=True)
            else:
                self.box("met1", centre - 0.13, 0, centre + 0.13, top + 0.3)
                self.terminal(nets[i], centre, top + 0.3)
            position += size
            if i < fingers:
                self.box("poly", position, -0.13, position + l, top)
                position += l
        # the gate contact sits left of the diffusion, clear of the source and drain straps
        head = left - 0.5
        self.box("poly", head - 0.165, bar, position - end, top)
        self.cut("licon", head, bar + 0.165, 0.17)
        self.box("npc", head - 0.185, bar + 0.165 - 0.185, head + 0.185, bar + 0.165 + 0.185)
        self.cut("li", head, bar + 0.165, 0.33)
        self.cut("mcon", head, bar + 0.165, 0.17)
        self.box("met1", head - 0.13, bar + 0.165 - 0.145, head + 0.13, top + 0.3)
        self.terminal(device["g"], head, top + 0.3)
        self.shift = 0.0
        return left + width

    def tap(self, x, net, kind, height):
        # substrate or well tie, 0.41 um wide
        self.shift = max(self.align - height, 0.0) if net in self.away else 0.0
        self.box("tap", x, 0, x + 0.41, height)
        self.box("nsdm" if kind == "n" else "psdm", x - 0.125, -0.125, x + 0.535, height + 0.125)
        self.strip(x + 0.205, 0, height)
        if net in self.away:
            self.box("met1", x + 0.075, -0.6 - self.shift, x + 0.335, height)
            self.terminal(net, x + 0.205, -0.6 - self.shift, back=True)
        else:
            self.box("met1", x + 0.075, 0, x + 0.335, height + 0.76)
            self.terminal(net, x + 0.205, height + 0.76)
        self.shift = 0.0
        return x + 0.41

    def stub(self, x, net):
        # a bare met1 stub that lengthens a net's track
        self.box("met1", x, -0.6, x + 0.26, 0.5)
        self.terminal(net, x + 0.13, -0.6, back=net in self.away)
        return x + 0.26

    def capacitor(self, x, name):
        """MIM units on their own met3 plates; the bottom plate leaves on met3 at its left corner,
        the top plate on met4 from its centre."""
        cap = CAPS[name]
        w, l = cap["w"], cap["l"]
        # in an aligned row the plates sit at the channel edge, so that their taps stay short
        self.shift = max(self.align - l, 0.0)
        for unit in range(cap["units"]):
            cx = x + 0.2 + unit * (w + 1.6)
            self.box("capm", cx, 0, cx + w, l)
            self.box("met3", cx - 0.2, -0.2, cx + w + 0.2, l + 0.2)
            self.box("met4", cx + 0.195, 0.195, cx + w - 0.195, l - 0.195)
            self.via3_array(cx + 0.195, 0.195, cx + w - 0.195, l - 0.195)
            self.box("met3", cx - 0.2, l + 0.2, cx + 0.2, l + 1.0)
            self.terminal(cap["bottom"], cx, l + 1.0, "met3")
            middle = cx + w / 2
            self.box("met4", middle - 0.25, l - 0.195, middle + 0.25, l + 1.0)
            self.terminal(cap["top"], middle, l + 1.0, "met4")
            self.block.obstacles.append((2 * self.index, cx - 1.4, cx + w + 1.4))
        self.shift = 0.0
        return x + cap["units"] * (w + 1.6) - 1.6 + 0.4

    def via3_array(self, x0, y0, x1, y1):
        pitch = 0.4
        nx = max(1, int((x1 - x0 - 0.2 - 0.18) / pitch) + 1)
        ny = max(1, int((y1 - y0 - 0.2 - 0.18) / pitch) + 1)
        for i in range(nx):
            for j in range(ny):
                self.cut("via3", (x0 + x1) / 2 + (i - (nx - 1) / 2) * pitch,
                         (y0 + y1) / 2 + (j - (ny - 1) / 2) * pitch, 0.2)

    def bank(self, x, k, side, down):
        """Bits 0 to 3 of one node: bit 3 as a 2 x 2 plate, bit 2 as a 1 x 2 plate. Bottom plates
        leave towards the switches. The top plates are joined by a met4 comb through the units'
        centres, which leaves towards the stage in the gap before bit 3; small met4 over each unit
        keeps the top to bottom plate overlap low."""
        node = f"l{side}{k}"
        places = [(0.2, [(0, 0)], 1.51), (3.31, [(0, 0)], 2.2), (7.11, [(0, 0), (0, 3.04)], 2.2),
                  (10.91, [(0, 0), (3.04, 0), (0, 3.04), (3.04, 3.04)], 2.2)]
        toward_switch = "up" if down else "down"
        toward_stage = "down" if down else "up"
        for bit, (offset, units, size) in enumerate(places):
            x0 = x + offset
            width = max(u[0] for u in units) + size
            height = max(u[1] for u in units) + size
            self.box("met3", x0 - 0.2, -0.2, x0 + width + 0.2, height + 0.2)
            for ux, uy in units:
                self.box("capm", x0 + ux, uy, x0 + ux + size, uy + size)
                self.cut("met4", x0 + ux + size / 2, uy + size / 2, 0.4)
                self.cut("via3", x0 + ux + size / 2, uy + size / 2, 0.2)
            if len(units) > 1:
                for ux in sorted({u[0] for u in units}):
                    self.box("met4", x0 + ux + size / 2 - 0.2, size / 2, x0 + ux + size / 2 + 0.2, 3.04 + size / 2)
            self.box("met3", x0 - 0.2, -1.0, x0 + 0.2, -0.2)
            self.terminal(f"{node}_{bit}", x0, -1.0, "met3", toward_switch)
            self.block.obstacles.append((2 * self.index, x0 - 1.4, x0 + width + 1.4))
        self.box("met4", x + 0.2 + 0.755 - 0.2, 0.9, x + 10.91 + 3.04 + 1.3, 1.3)
        drop = x + 10.91 - 0.8
        self.box("met4", drop - 0.25, 0.9, drop + 0.25, 6.5)
        self.terminal(node, drop, 6.5, "met4", toward_stage)
        return x + 16.35

    def resistors(self, x):
        """Nine bars joined alternately at the top and the bottom heads; the implants and the
        resistor marker cover the whole array."""
        pitch, w, body = 2.0, 1.41, RESISTOR_LENGTH
        y0, y1 = 2.3, 2.3 + body
        count = len(RESISTOR_NODES) - 1
        right = x + (count - 1) * pitch + w
        self.box("rpm", x - 0.2, y0 - 2.3, right + 0.2, y1 + 2.3)
        self.box("psdm", x - 0.11, y0 - 2.21, right + 0.11, y1 + 2.21)
        self.box("npc", x - 0.095, y0 - 2.195, right + 0.095, y1 + 2.195)
        heads = {}
        for i in range(count):
            bx = x + i * pitch
            self.box("poly", bx, y0 - 2.1, bx + w, y1 + 2.1)
            self.box("polyres", bx, y0, bx + w, y1)
            for end, (a, b) in (("bottom", (y0 - 2.02, y0 - 0.02)), ("top", (y1 + 0.02, y1 + 2.02))):
                for slot in (0.255, 0.965):
                    self.box("licon", bx + slot, a, bx + slot + 0.19, b)
                self.box("li", bx, a - 0.08, bx + w, b + 0.08)
                for sx in (0.4, 1.0):
                    self.contacts(bx + sx, a, b, 0.36, 0.17, "mcon")
                self.box("met1", bx + 0.05, a - 0.04, bx + w - 0.05, b + 0.04)
                heads[(i, end)] = (bx, a, b)
        # serpentine: bar i and bar i + 1 share the bottom head for even i, the top for odd i
        for i in range(count - 1):
            end = "bottom" if i % 2 == 0 else "top"
            bx, a, b = heads[(i, end)]
            self.box("met1", bx + 0.05, a - 0.04, bx + pitch + w - 0.05, b + 0.04)
        stub_top = y1 + 2.02 + 0.6
        first = heads[(0, "top")]
        self.box("met1", first[0] + 0.575, first[2], first[0] + 0.835, stub_top)
        self.terminal(RESISTOR_NODES[0], first[0] + 0.705, stub_top)
        tap_bar = heads[(1, "top")]
        self.box("met1", tap_bar[0] + 0.575, tap_bar[2], tap_bar[0] + 0.835, stub_top)
        self.terminal("rfb", tap_bar[0] + 0.705, stub_top)
        # the bottom end of the last bar returns to the top beside the array
        last = heads[(count - 1, "bottom")]
        side = right + 0.6
        self.box("met1", last[0] + 0.05, last[1] - 0.04, side + 0.26, last[2] + 0.04)
        self.box("met1", side, last[1] - 0.04, side + 0.26, stub_top)
        self.terminal(RESISTOR_NODES[-1], side + 0.13, stub_top)
        return side + 0.26


def place_row(row, items, x, gap=0.6):
    """Items in order from x: device names, ("fingers", name, n), ("tap", net, kind, height),
    ("cap", name), ("bank", k, side), ("res",), ("at", x), ("skip", dx)."""
    for item in items:
        if isinstance(item, str):
            x = row.transistor(x, item) + gap
        elif item[0] == "fingers":
            x = row.transistor(x, item[1], item[2]) + gap
        elif item[0] == "stub":
            x = row.stub(x, item[1]) + gap
        elif item[0] == "tap":
            x = row.tap(x + 0.3, item[1], item[2], item[3]) + gap + 0.3
        elif item[0] == "cap":
            x = row.capacitor(x, item[1]) + 1.6
        elif item[0] == "bank":
            x = row.bank(x, item[1], item[2], row.flip) + 1.6
        elif item[0] == "res":
            x = row.resistors(x + 0.5) + 1.0
        elif item[0] == "at":
            x = max(x, item[1])
        elif item[0] == "skip":
            x += item[1]
    return x


def build(path):
    # floorplan, bottom to top: gate reservoir, divider and capacitors, regulator and logic rows,
    # then the delay line between its two band banks
    ntap = lambda net: ("tap", net, "n", 0.84)
    ptap = ("tap", "vss", "p", 0.84)
    tile = 18.0
    stage_x = 10.0
    tiles = [stage_x + k * tile for k in range(7)]

    def stage_row(items_of, first=0):
        items = []
        for k in range(first, 6):
            items += [("at", tiles[k])] + items_of(k)
        return items

    def width(name):
        device = DEVICES[name]
        return 0.7 + 0.58 + device["nf"] * device["l"] + (device["nf"] - 1) * 0.28

    def pairs(k):
        # n and p devices of one function share a column, so that their stubs of one net meet
        columns = [(f"xn{k}a", f"xp{k}a"), (f"xl{k}na", f"xl{k}pa"), (f"xl{k}nb", f"xl{k}pb"), (f"xn{k}b", f"xp{k}b")]
        if k >= 1:
            columns += [("xds" if k == 1 else "xde" if k == 5 else f"xd{k}a", f"xq{k}a"), (f"xd{k}b", f"xq{k}b")]
        if k == 5:
            columns += [("tap", "tap"), ("xn6a", "xp6a"), ("xn6b", "xp6b")]
        x = tiles[k] + 1.6
        placed = []
        for n, p in columns:
            placed.append((x, n, p))
            x += (1.3 if n == "tap" else max(width(n), width(p))) + 0.6
        return placed

    def n_stage(k):
        items = [("at", tiles[k]), ptap]
        for x, n, p in pairs(k):
            items += [("at", x), ptap if n == "tap" else n]
        if k == 4:
            # s_b runs nearly as far as e_b, so that both detector nodes carry a like route
            items += [("stub", "s_b")]
        return items

    def p_stage(k):
        items = [("at", tiles[k]), ntap("vrep")]
        for x, n, p in pairs(k):
            items += [("at", x), ntap("vrep") if p == "tap" else p]
        return items

    def switches(side):
        return lambda k: [ptap] + [("fingers", f"xs{k}{side}{bit}", n) for bit, n in enumerate((1, 1, 2, 4))]

    plan = [
        ("moscap", False, [ptap, ("fingers", "xr9", 2), ptap, ("fingers", "xr9", 2), ptap, ("fingers", "xr9", 2),
                           ptap, ("fingers", "xr9", 2), ptap]),
        ("moscap", False, [ptap, ("fingers", "xr9", 2), ptap, ("fingers", "xr9", 2), ptap, ("fingers", "xr9", 2),
                           ptap, ("fingers", "xr9", 2), ptap]),
        ("passive", False, [("res",), ("cap", "xr8"), ("cap", "xcs"), ("cap", "xct0"), ("cap", "xct1"),
                            ("cap", "xct2")], {"align": 46.0}),
        ("nrow", False, [ptap, "xr0", ("fingers", "xr1", 2), ("fingers", "xr2", 5), ptap, ("skip", 0.6), "xr3",
                         "xr4", ("skip", 0.6), ptap, "xm1", "xm3", "xm5", "xm7", "xg1", "xg3", "xg5", ptap,
                         "xw1", "xw2", "xw3", "xm22", "xm24", "xm26", "xst0", "xst1", "xst2", ptap]),
        ("prow", False, [ntap("vdd"), "xr5", "xr6", ("skip", 0.6), ("fingers", "xr7", 3), ntap("vdd"), "xm2",
                         "xm4", "xm6", "xm8", "xps", "xpe", "xg2", "xg4", "xg6", ntap("vdd"), "xw4", "xw5", "xw6",
                         "xm23", "xm25", "xm27", ntap("vdd")]),
        ("nrow", False, stage_row(switches("a"), 1)),
        ("banks", False, stage_row(lambda k: [("bank", k, "a")], 1)),
        ("nrow", False, stage_row(n_stage), {"away": {"vss", "s_b", "e_b"}, "pitch": 0.9, "align": 3.3}),
        ("prow", True, stage_row(p_stage), {"away": {"vrep"}, "align": 7.0}),
        ("banks", True, stage_row(lambda k: [("bank", k, "b")], 1)),
        ("nrow", True, stage_row(switches("b"), 1)),
    ]

    plan = [entry if len(entry) == 4 else entry + ({},) for entry in plan]

    # rows are first drawn at base 0 to learn their extent and terminals; the channel heights
    # follow the track count, so the rows are placed in a second pass
    probe = Block()
    extents = []
    for index, (kind, flip, items, options) in enumerate(plan):
        row = Row(probe, index, 0.0, flip, options.get("away", ()), options.get("align", 0.0))
        place_row(row, items, 0.0)
        extents.append((row.low, row.high))

    channels = []
    for index in range(len(plan) - 1):
        margin_low = 1.6 if plan[index][0] in ("banks", "passive") else 0.5
        margin_high = 1.6 if plan[index + 1][0] in ("banks", "passive") else 0.5
        channels.append(dict(margin_low=margin_low, margin_high=margin_high))

    def channel_of(terminal, row_index):
        return row_index if terminal["direction"] == "up" else row_index - 1

    nets_per_channel = [dict() for _ in channels]
    for terminal in probe.terminals:
        c = channel_of(terminal, terminal["row"])
        if c < 0 or c >= len(channels):
            raise SystemExit(f"terminal of {terminal['net']} leaves row {terminal['row']} with no channel")
        nets_per_channel[c].setdefault(terminal["net"], []).append(terminal["x"])

    # trunks on met3 join a net's channels, clear of the capacitor plates and of met3 and met4
    # taps in the channels
    obstacles = list(probe.obstacles)
    for terminal in probe.terminals:
        if terminal["kind"] != "met1":
            zone = 2 * channel_of(terminal, terminal["row"]) + 1
            obstacles.append((zone, terminal["x"] - 0.25, terminal["x"] + 0.25))

    trunks = {}
    occupied = []
    for net in sorted({n for channel in nets_per_channel for n in channel}):
        used = [c for c, channel in enumerate(nets_per_channel) if net in channel]
        if len(used) < 2:
            continue
        lo, hi = used[0], used[-1]
        xs = sorted(x for c in used for x in nets_per_channel[c][net])
        start = xs[len(xs) // 2]

        def free(x):
            for c0, c1, x0, x1 in occupied:
                if c0 <= hi and lo <= c1 and x0 - 0.7 < x < x1 + 0.7:
                    return False
            for zone, x0, x1 in obstacles:
                if 2 * lo + 1 <= zone <= 2 * hi + 1 and x0 - 0.7 < x < x1 + 0.7:
                    return False
            return True

        for step in range(2000):
            x = snap(start + (step // 2 + 1) * 0.7 * (1 if step % 2 else -1)) if step else start
            if free(x) and x > 0.5:
                break
        else:
            raise SystemExit(f"no trunk place for {net}")
        trunks[net] = (lo, hi, x)
        occupied.append((lo, hi, x, x))
        for c in used:
            nets_per_channel[c][net].append(x)

    # tracks: left-edge packing of each net's span in its channel. Where met1 stubs enter a
    # channel from both sides at nearly the same x, the net entering from below takes the lower
    # track, so that the two stubs never overlap.
    below = [dict() for _ in channels]
    for terminal in probe.terminals:
        if terminal["kind"] == "met1":
            below[channel_of(terminal, terminal["row"])].setdefault(terminal["direction"], []).append(terminal)
    tracks = []
    for c, channel in enumerate(nets_per_channel):
        before = {net: set() for net in channel}
        for rising in below[c].get("up", []):
            for falling in below[c].get("down", []):
                if rising["net"] != falling["net"] and abs(rising["x"] - falling["x"]) < 0.5:
                    before[falling["net"]].add(rising["net"])
        spans = {net: (min(xs) - 0.4, max(xs) + 0.4) for net, xs in channel.items()}
        order, done = [], set()
        while len(order) < len(spans):
            ready = [net for net in spans if net not in done and before[net] <= done]
            if not ready:
                raise SystemExit(f"stubs of channel {c} cross each other both ways")
            net = min(ready, key=lambda n: spans[n])
            order.append(net)
            done.add(net)
        occupied_tracks = []
        assigned = {}
        for net in order:
            x0, x1 = spans[net]
            lowest = max([assigned[other][0] + 1 for other in before[net]], default=0)
            t = lowest
            while t < len(occupied_tracks) and any(a - 0.5 < x1 and x0 < b + 0.5 for a, b in occupied_tracks[t]):
                t += 1
            if t == len(occupied_tracks):
                occupied_tracks.append([])
            occupied_tracks[t].append((x0, x1))
            assigned[net] = (t, x0, x1)
        tracks.append(assigned)
        channels[c]["count"] = len(occupied_tracks)

    # final placement
    block = Block()
    y = 0.0
    track_y = []
    for index, (kind, flip, items, options) in enumerate(plan):
        low, high = extents[index]
        base = y - low
        row = Row(block, index, base, flip, options.get("away", ()), options.get("align", 0.0))
        place_row(row, items, 0.0)
        if kind == "prow":
            block.box("nwell", row.left - 0.5, row.y(-0.4), row.right + 0.5, row.y(row.tallest + 0.7))
        y = base + high
        if index < len(channels):
            channel = channels[index]
            first = y + channel["margin_low"] + TRACK_WIDTH / 2
            pitch = options.get("pitch", TRACK_PITCH)
            track_y.append([first + t * pitch for t in range(channel["count"])])
            y = first + max(channel["count"] - 1, 0) * pitch + TRACK_WIDTH / 2 + channel["margin_high"]

    for c, assigned in enumerate(tracks):
        for net, (t, x0, x1) in assigned.items():
            ty = track_y[c][t]
            block.box("met2", x0, ty - TRACK_WIDTH / 2, x1, ty + TRACK_WIDTH / 2)

    vias = {}
    labelled = set()
    for terminal in block.terminals:
        c = channel_of(terminal, terminal["row"])
        t = tracks[c][terminal["net"]][0]
        ty = track_y[c][t]
        x, y0 = terminal["x"], terminal["y"]
        up = terminal["direction"] == "up"
        reach = ty + (0.16 if up else -0.16)
        if terminal["kind"] == "met1":
            block.box("met1", x - 0.13, y0, x + 0.13, reach)
            # two stubs of one net that land close together share one via
            landed = vias.setdefault((c, t), [])
            near = [other for other in landed if abs(other - x) < 0.5]
            if near:
                block.box("met1", min(near[0], x) - 0.13, ty - 0.16, max(near[0], x) + 0.13, ty + 0.16)
            else:
                block.cut("via1", x, ty, 0.15)
                landed.append(x)
        elif terminal["kind"] == "met3":
            block.box("met3", x - 0.2, y0, x + 0.2, ty + (0.25 if up else -0.25))
            block.cut("via2", x, ty, 0.2)
        else:
            block.box("met4", x - 0.25, y0, x + 0.25, ty + (0.25 if up else -0.25))
            block.cut("via3", x, ty, 0.2)
            block.cut("met3", x, ty, 0.5)
            block.cut("via2", x, ty, 0.2)

    for net, (lo, hi, x) in trunks.items():
        y_lo = track_y[lo][tracks[lo][net][0]]
        y_hi = track_y[hi][tracks[hi][net][0]]
        block.box("met3", x - TRUNK_WIDTH / 2, y_lo - 0.2, x + TRUNK_WIDTH / 2, y_hi + 0.2)
        for c in range(lo, hi + 1):
            if net in tracks[c]:
                block.cut("via2", x, track_y[c][tracks[c][net][0]], 0.2)

    # every net is named on its first track, ports on pins in the schematic's order
    for c, assigned in enumerate(tracks):
        for net, (t, x0, x1) in assigned.items():
            if net not in PORTS and net not in labelled:
                labelled.add(net)
                block.top.shapes(block.index["met2label"]).insert(db.DText(net, db.DTrans(x0 + 0.3, track_y[c][t])))
    for port in PORTS:
        for c, assigned in enumerate(tracks):
            if port in assigned:
                t, x0, x1 = assigned[port]
                ty = track_y[c][t]
                block.box("met2pin", x0, ty - TRACK_WIDTH / 2, x0 + 0.6, ty + TRACK_WIDTH / 2)
                block.top.shapes(block.index["met2label"]).insert(db.DText(port, db.DTrans(x0 + 0.3, ty)))
                break
        else:
            raise SystemExit(f"port {port} has no track")

    block.layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
