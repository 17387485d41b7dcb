import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import box, device, label, new, place, ring, write  # noqa: E402

FINGER = 5.0           # every mos finger is 5 um wide, as in the schematic
STRIP = 0.3            # metal1 over each source and drain, as wide as the end diffusion
SPACE = 0.38           # gate to gate
PITCH = 6.8            # row to row
TRUNK = 1.0
TRUNK_PITCH = 2.0
CLEAR = 1.5            # devices to their ring
CC_SIDE = 80.0         # miller cc, 9.6 pf
RZ_LENGTH = 8.0
MIRROR_LENGTH = 8.0

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}


def cuts(cell, layer, x1, y1, x2, y2, size=0.19, space=0.22, margin=0.05):
    def spread(low, high):
        count = max(1, int(math.floor((high - low - 2 * margin + space) / (size + space) + 1e-6)))
        start = (low + high - count * size - (count - 1) * space) / 2
        return [start + i * (size + space) for i in range(count)]

    for x in spread(x1, x2):
        for y in spread(y1, y2):
            box(cell, layer, x, y, x + size, y + size)


# metal stack over one box
def stack(cell, bottom, top, x1, y1, x2, y2):
    layers = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for layer in layers:
        box(cell, layer, x1, y1, x2, y2)
    for layer in layers[:-1]:
        if CUTS[layer] == "TopVia1":
            cuts(cell, "TopVia1", x1, y1, x2, y2, size=0.42, space=0.42, margin=0.42)
        else:
            cuts(cell, CUTS[layer], x1, y1, x2, y2)


# mos row, west to east
class Row:
    def __init__(self, cell, kind, length, x, y):
        self.cell = cell
        self.kind = kind
        self.length = length
        self.x = x
        self.y = y
        self.cursor = x
        self.strips = {}
        self.bars = []

    @property
    def pitch(self):
        return self.length + SPACE

    @property
    def end(self):
        return self.cursor + STRIP

    # gap starts a new diffusion
    def unit(self, ng, outer, inner, gate, side="top", gap=None):
        if gap is not None and self.strips:
            self.cursor += STRIP + gap
        child = device(self.cell.layout(), self.kind, w=f"{ng * FINGER:g}u", l=f"{self.length:g}u", ng=str(ng))
        place(self.cell, child, self.cursor, self.y)
        for i in range(ng + 1):
            x = round(self.cursor + i * self.pitch, 3)
            net = outer if i % 2 == 0 else inner
            if self.strips.get(x, net) != net:
                raise ValueError(f"strip at {x} is both {self.strips[x]} and {net}")
            self.strips[x] = net
            box(self.cell, "Metal1", x, self.y, x + STRIP, self.y + FINGER)
        first = self.cursor + STRIP + 0.04
        gates = [first + i * self.pitch for i in range(ng)]
        self.bars.append((gates[0], gates[-1] + self.length, gate, side, gates))
        self.cursor += ng * self.pitch
        if side:
            self.bar(gates, side)
        return gates

    def bar(self, gates, side):
        y1, y2 = self.level(side, 0.18, 0.52)
        box(self.cell, "GatPoly", gates[0], y1, gates[-1] + self.length, y2)
        for x in gates:
            centre = x + self.length / 2
            contacts = max(1, int((self.length - 0.2) / 0.5))
            for k in range(contacts):
                cx = centre + (k - (contacts - 1) / 2) * 0.5
                cy1, cy2 = self.level(side, 0.27, 0.43)
                box(self.cell, "Cont", cx - 0.08, cy1, cx + 0.08, cy2)

    def level(self, side, near, far):
        if side == "top":
            return self.y + FINGER + near, self.y + FINGER + far
        return self.y - far, self.y - near

    def nets(self, net):
        return sorted(x for x, name in self.strips.items() if name == net)

    # gate line of one net
    def gate_line(self, side, net, left=None, right=None):
        spans = [(x1, x2) for x1, x2, name, where, _ in self.bars if name == net and where == side]
        x1 = min(a for a, _ in spans) + 0.21
        x2 = max(b for _, b in spans) - 0.21
        y1, y2 = self.level(side, 0.22, 0.48)
        box(self.cell, "Metal1", x1, y1, x2, y2)
        m1, m2 = self.level(side, 0.2, 0.5)
        if left is not None:
            cuts(self.cell, "Via1", x1, y1, x1 + 0.8, y2, margin=0.03)
            box(self.cell, "Metal2", left, m1, x1 + 0.8, m2)
        if right is not None:
            cuts(self.cell, "Via1", x2 - 0.8, y1, x2, y2, margin=0.03)
            box(self.cell, "Metal2", x2 - 0.8, m1, right, m2)
        return (x1, x2), (m1, m2)

    # metal2 track of one net
    def track(self, net, low, high, left=None, right=None, strips=None):
        xs = strips if strips is not None else self.nets(net)
        x1 = left if left is not None else xs[0]
        x2 = right if right is not None else xs[-1] + STRIP
        box(self.cell, "Metal2", x1, self.y + low, x2, self.y + high)
        for x in xs:
            cuts(self.cell, "Via1", x, self.y + low, x + STRIP, self.y + high)
        return self.y + low, self.y + high

    def extent(self):
        return self.x - 0.31, self.y - 0.52, self.end + 0.31, self.y + FINGER + 0.52


def around(extents, clear=CLEAR):
    x1 = min(e[0] for e in extents) - clear - 1.0
    y1 = min(e[1] for e in extents) - clear - 1.0
    x2 = max(e[2] for e in extents) + clear + 1.0
    y2 = max(e[3] for e in extents) + clear + 1.0
    return x1, y1, x2, y2


# metal2 line tied to a ring side
def tie(cell, side_x, y1, y2):
    cuts(cell, "Via1", side_x + 0.08, y1, side_x + 0.92, y2)


# a metal2 line landing on a metal3 trunk; cuts sit on a fixed grid, so that lines which overlap share them
def land(cell, x, y1, y2):
    step = 0.41
    first = math.ceil((y1 + 0.055) / step - 1e-6)
    last = math.floor((y2 - 0.055 - 0.19) / step + 1e-6)
    rows = [k * step for k in range(first, last + 1)] or [(y1 + y2 - 0.19) / 2]
    for y in rows:
        for column in (0.195, 0.615):
            box(cell, "Via2", x + column, y, x + column + 0.19, y + 0.19)


def trunk(cell, x, y1, y2):
    box(cell, "Metal3", x, y1, x + TRUNK, y2)


def main():
    layout, top = new("wavrel_ota")

    # nmos mirror, two rows of xm3 (A) and xm4 (B), sources shared
    mirror = []
    for k, pattern in enumerate(["BAAB", "ABBA"]):
        row = Row(top, "nmos", MIRROR_LENGTH, 0.0, k * PITCH)
        for letter in pattern:
            row.unit(2, "vss", "d1" if letter == "A" else "o1", "d1")
        mirror.append(row)

    nmos_ring = around([r.extent() for r in mirror])
    ring(top, "ptap1", *nmos_ring)

    # input pair in common centroid, xm1 as A and xm2 as B, ABBA rows over BAAB rows with dummies at the ends
    pair_y = nmos_ring[3] + 3.0 + 1.0 + CLEAR + 0.52
    pair = []
    for k, pattern in enumerate(["ABBAABBAABBA", "BAABBAABBAAB", "ABBAABBAABBA", "BAABBAABBAAB"]):
        row = Row(top, "pmos", 1.0, 0.0, pair_y + k * PITCH)
        dummies = [row.unit(2, "tail", "tail", "tail")]
        for letter in pattern:
            if letter == "A":
                row.unit(4, "tail", "d1", "inn", "top")
            else:
                row.unit(4, "tail", "o1", "inp", "bottom")
        dummies.append(row.unit(2, "tail", "tail", "tail"))

        # dummies tied to tail through their gate bars
        for gates in dummies:
            box(top, "Metal1", gates[0] - STRIP - 0.04, row.y + FINGER - 0.3, gates[-1] + 1.04 + STRIP, row.y + FINGER + 0.48)
        pair.append(row)
    pair_ring = around([r.extent() for r in pair])
    ring(top, "ntap1", *pair_ring)
    box(top, "NWell", pair_ring[0] - 0.5, pair_ring[1] - 0.5, pair_ring[2] + 0.5, pair_ring[3] + 0.5)

    # xmt, xmb and xm7 on shared vdd sources, above the pair's east end and next to the out trunk
    bias_y = pair_ring[3] + 5.0 + 1.0 + CLEAR + 0.52
    width = 32 * (1.0 + SPACE) + STRIP
    bias = Row(top, "pmos", 1.0, pair[0].end - width, bias_y)
    bias.unit(10, "vdd", "tail", "ibias", side=None)
    bias.unit(2, "vdd", "ibias", "ibias", side=None)
    bias.unit(20, "vdd", "out", "ibias", side=None)
    every = [g for *_, gates in bias.bars for g in gates]
    bias.bar(every, "top")
    bias.bars = [(every[0], every[-1] + 1.0, "ibias", "top", every)]
    for x in bias.nets("ibias"):
        box(top, "Metal1", x, bias.y + FINGER - 0.2, x + STRIP, bias.y + FINGER + 0.48)
    bias_ring = around([bias.extent()])
    ring(top, "ntap1", *bias_ring)
    box(top, "NWell", bias_ring[0] - 0.5, bias_ring[1] - 0.5, bias_ring[2] + 0.5, bias_ring[3] + 0.5)

    # trunks on metal3 left and right of the column
    left_edge = min(nmos_ring[0], pair_ring[0], bias_ring[0]) - 2.0 - TRUNK
    right_edge = max(nmos_ring[2], pair_ring[2], bias_ring[2]) + 2.0
    west = {net: left_edge - k * TRUNK_PITCH for k, net in enumerate(["tail", "inn", "inp", "ibias", "vdd"])}
    east = {net: right_edge + k * TRUNK_PITCH for k, net in enumerate(["d1", "o1", "vss", "out"])}
    reach = {}

    def connect(net, y1, y2, side):
        x = west[net] if side == "west" else east[net]
        land(top, x, y1, y2)
        low, high = reach.get((net, side), (y1, y2))
        reach[(net, side)] = (min(low, y1), max(high, y2))

    # mirror rows, everything east, vss tied to the ring
    for row in mirror:
        y1, y2 = row.track("vss", 0.15, 1.35, right=east["vss"] + TRUNK)
        tie(top, nmos_ring[2] - 1.0, y1, y2)
        connect("vss", y1, y2, "east")
        for net, low, high in [("d1", 1.85, 3.05), ("o1", 3.55, 4.75)]:
            y1, y2 = row.track(net, low, high, right=east[net] + TRUNK)
            connect(net, y1, y2, "east")
        _, (y1, y2) = row.gate_line("top", "d1", right=east["d1"] + TRUNK)
        connect("d1", y1, y2, "east")

    # pair rows, tail west and tied to the ring, drains east, gates west
    for row in pair:
        y1, y2 = row.track("o1", 0.2, 1.4, right=east["o1"] + TRUNK)
        connect("o1", y1, y2, "east")
        y1, y2 = row.track("tail", 1.9, 3.1, left=west["tail"])
        tie(top, pair_ring[0], y1, y2)
        connect("tail", y1, y2, "west")
        y1, y2 = row.track("d1", 3.6, 4.8, right=east["d1"] + TRUNK)
        connect("d1", y1, y2, "east")
        _, (y1, y2) = row.gate_line("top", "inn", left=west["inn"])
        connect("inn", y1, y2, "west")
        _, (y1, y2) = row.gate_line("bottom", "inp", left=west["inp"])
        connect("inp", y1, y2, "west")

    # bias row, vdd west and tied to the ring, tail west, out east, ibias gates west
    y1, y2 = bias.track("vdd", 0.2, 2.2, left=west["vdd"])
    tie(top, bias_ring[0], y1, y2)
    connect("vdd", y1, y2, "west")
    drains = bias.nets("tail")
    y1, y2 = bias.track("tail", 2.8, 4.8, left=west["tail"], strips=drains)
    connect("tail", y1, y2, "west")
    y1, y2 = bias.track("out", 2.8, 4.8, right=east["out"] + TRUNK)
    connect("out", y1, y2, "east")
    _, (y1, y2) = bias.gate_line("top", "ibias", left=west["ibias"])
    connect("ibias", y1, y2, "west")

    # xm6 in its own ring east of the trunks, xrz under it and cc beyond
    stage_x = east["out"] + TRUNK + 2.0 + CLEAR + 1.0 + 0.31
    stage = Row(top, "nmos", 1.0, stage_x, mirror[1].y)
    stage.unit(6, "vss", "out", "o1")
    stage_ring = around([stage.extent()])
    ring(top, "ptap1", *stage_ring)
    y1, y2 = stage.track("vss", 0.3, 2.2, left=east["vss"])
    tie(top, stage_ring[0], y1, y2)
    connect("vss", y1, y2, "east")
    y1, y2 = stage.track("out", 2.8, 4.7, left=east["out"])
    connect("out", y1, y2, "east")
    _, (y1, y2) = stage.gate_line("top", "o1", left=east["o1"])
    connect("o1", y1, y2, "east")

    # xrz lying under the stage ring, o1 at its west end and cz at its east end
    rz_x = stage_x
    rz_y = mirror[0].y - 0.6
    place(top, device(layout, "rppd", w="1u", l=f"{RZ_LENGTH:g}u"), rz_x, rz_y, rotation=3)
    foot = (rz_x - 1.09, rz_y - 0.98, rz_x - 0.13, rz_y - 0.02)
    head = (rz_x + RZ_LENGTH + 0.13, rz_y - 0.98, rz_x + RZ_LENGTH + 0.43, rz_y - 0.02)
    box(top, "Metal1", *foot)
    box(top, "Metal2", east["o1"], foot[1], foot[2], foot[3])
    cuts(top, "Via1", *foot)
    connect("o1", foot[1], foot[3], "east")

    # cz up a stack from the head to a metal5 pad, then topvia1 to a topmetal1 strip into the top plate
    pad = (head[0] - 0.5, head[1], head[0] + 2.1, head[1] + 2.6)
    box(top, "Metal1", head[0], head[1], head[0] + 0.96, head[3])
    stack(top, "Metal1", "Metal5", head[0], head[1], head[0] + 0.96, head[3])
    stack(top, "Metal5", "TopMetal1", *pad)

    # cc in two halves that share the bottom plate, since one mim may not pass 5625 um2 (MIM.g)
    half = CC_SIDE / 2
    cc_x = max(stage_ring[2], pad[2]) + 3.0
    cc_y = pad[1] - 0.8
    gap = 2.0
    plate = device(layout, "cmim", w=f"{CC_SIDE:g}u", l=f"{half:g}u")
    place(top, plate, cc_x, cc_y)
    place(top, plate, cc_x, cc_y + half + gap)
    box(top, "Metal5", cc_x - 0.6, cc_y + half, cc_x + CC_SIDE + 0.6, cc_y + half + gap)
    box(top, "TopMetal1", pad[0], pad[1], cc_x + 3.0, pad[3])
    box(top, "TopMetal1", cc_x + 0.5, cc_y + 1.0, cc_x + 2.5, cc_y + half + gap + 1.0)

    # out from its trunk into the bottom plate on metal5, under the cz pad
    stub = (cc_y - 1.6, cc_y - 0.3)
    box(top, "Metal5", east["out"], stub[0], cc_x + 2.0, stub[1])
    stack(top, "Metal3", "Metal5", east["out"], stub[0], east["out"] + TRUNK, stub[1])
    low, high = reach[("out", "east")]
    reach[("out", "east")] = (min(low, stub[0]), high)

    # trunks and ports
    ceiling = bias_ring[3] + 2.0
    for (net, side), (low, high) in reach.items():
        x = west[net] if side == "west" else east[net]
        if net in ("inn", "inp", "ibias", "vdd", "out"):
            high = ceiling + 2.0
        if net == "vss":
            low = nmos_ring[1] - 2.0
        trunk(top, x, low, high)
        if net in ("inn", "inp", "ibias", "vdd", "out"):
            label(top, "Metal3", net, x, ceiling, x + TRUNK, ceiling + 2.0)
        if net == "vss":
            label(top, "Metal3", net, x, low, x + TRUNK, low + 2.0)

    print(write(layout, top))


if __name__ == "__main__":
    main()
