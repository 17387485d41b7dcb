import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import LAYERS, box, device, label, new, pya, via, write  # noqa: E402

# k switch group as in spice/wavrel_res.spice: width, length, fingers
K_SIZES = {
    "xmk_pass": ("1u", "0.13u", 1),
    "xmk_release": ("0.3u", "0.13u", 1),
    "xmk_ref": ("9.6u", "2u", 1),
    "xmk_source": ("2u", "2u", 1),
    "xmk_copy": ("2u", "2u", 1),
    "xmk_nd": ("1u", "2u", 1),
    "xmk_sink": ("1u", "2u", 1),
    "xmk_rep": ("4u", "1u", 1),
    "xmk_feed": ("2u", "2u", 1),
    "xmk_vgs": ("4u", "1u", 4),
    "xmk_follow": ("4u", "1u", 2),
    "xmk_fb_off": ("0.3u", "0.13u", 1),
    "xmk_off": ("0.3u", "0.13u", 1),
    "xmk_tie": ("0.3u", "0.13u", 1),
    "xmk_a": ("8.5u", "1u", 2),
    "xmk_b": ("8.5u", "1u", 2),
}
INVERTER = {"xmn_en": ("0.15u", "0.13u", 1), "xmp_en": ("0.3u", "0.13u", 1)}
SIZES = {**K_SIZES, **INVERTER}

PITCH = 3.0          # rhigh units, 1 um of space between bodies
DIVIDER_PITCH = 5.0  # rppd units, 4 um wide
TRACK = 0.8          # metal2 channel tracks
WIRE = 0.3
RISER = 0.8          # metal3 risers in the column
TIE = 0.6            # ptap bars

layout, top = new("wavrel_res")

tracks = {}
risers = {}


def shapes(cell, layer, trans=None):
    index = layout.layer(*LAYERS[layer])
    found = set()
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if not shape.is_text():
            bbox = shape.bbox().transformed(iterator.trans())
            if trans is not None:
                bbox = bbox.transformed(trans)
            found.add((bbox.left / 1000, bbox.bottom / 1000, bbox.right / 1000, bbox.top / 1000))
        iterator.next()
    return sorted(found)


def placed(cell, x, y, rotation=0):
    trans = pya.Trans(rotation, False, round(x * 1000), round(y * 1000))
    top.insert(pya.CellInstArray(cell.cell_index(), trans))
    return trans


def hwire(layer, x1, x2, y, width=WIRE):
    box(top, layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(layer, x, y1, y2, width=WIRE):
    box(top, layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def centre(pad):
    return (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2


# metal2 tracks
def reach(net, y, x):
    key = (round(y, 3), net)
    low, high = tracks.get(key, (x, x))
    tracks[key] = (min(low, x), max(high, x))


# stubs to the tracks, 2 by 2 cuts at resistor terminals
def drop(net, x, y1, y2, cuts=1):
    vwire("Metal1", x, y1, y2)
    via(top, "Metal1", "Metal2", x, y2, cuts, cuts)
    reach(net, y2, x)


def tap(net, x, y1, y2):
    drop(net, x, y1, y2, cuts=2)


def rise(net, x, y, cuts=1):
    risers.setdefault((net, x), {})[round(y, 3)] = cuts


def finish():
    for (net, x), levels in risers.items():
        for y, count in levels.items():
            reach(net, y, x)
            via(top, "Metal2", "Metal3", x, y, count, count)
        vwire("Metal3", x, min(levels), max(levels))
    spans = sorted(tracks.items())
    for index, ((y, net), (low, high)) in enumerate(spans):
        for (other_y, other), (other_low, other_high) in spans[index + 1:]:
            if other != net and abs(other_y - y) < 0.55 and other_low < high + 0.6 and low < other_high + 0.6:
                raise RuntimeError(f"metal2 {net} at {y} runs into {other} at {other_y}")
        hwire("Metal2", low, high, y)


def ptap(x1, y1, x2, y2):
    cell = device(layout, "ptap1", w=f"{x2 - x1:.2f}u", l=f"{y2 - y1:.2f}u")
    placed(cell, x1, y1)
    box(top, "Metal1", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)


def ring(x1, y1, x2, y2):
    ptap(x1, y1, x2, y1 + TIE)
    ptap(x1, y2 - TIE, x2, y2)
    ptap(x1, y1 + TIE, x1 + TIE, y2 - TIE)
    ptap(x2 - TIE, y1 + TIE, x2, y2 - TIE)
    box(top, "Metal1", x1 + 0.12, y1 + 0.12, x1 + TIE - 0.12, y2 - 0.12)
    box(top, "Metal1", x2 - TIE + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)


# upright unit, pads (bottom, top)
def resistor(kind, length, x, y, width=2):
    cell = device(layout, kind, w=f"{width}u", l=f"{length}u")
    trans = placed(cell, x, y)
    return shapes(cell, "Metal1", trans)


# flat unit, pads (left, right)
def resistor_flat(kind, length, x, y):
    cell = device(layout, kind, w="2u", l=f"{length}u")
    trans = placed(cell, x + length, y, rotation=1)
    return sorted(shapes(cell, "Metal1", trans))


# metal1 to metal3 lift
def lift(x, y, level):
    via(top, "Metal1", "Metal3", x, y, 2, 2)
    vwire("Metal3", x, y, level)


def strap(first, second):
    box(top, "Metal1", min(first[0], second[0]), max(first[1], second[1]),
        max(first[2], second[2]), min(first[3], second[3]))


# transistor row, strips to the tracks below and gates to those above
class Row:
    def __init__(self, x, y, below, gap=1.0):
        self.y = y
        self.below = below
        self.gap = gap
        self.left = x
        self.right = x
        self.top = y
        self.gates = []

    def add(self, kind, w, l, ng, drain, gate, source):
        cell = device(layout, kind, w=w, l=l, ng=str(ng))
        outline = cell.bbox()
        x = self.right + (self.gap if self.right > self.left else 0) - outline.left / 1000
        trans = placed(cell, x, self.y)
        active = shapes(cell, "Activ", trans)
        bottom = min(a[1] for a in active)
        upper = max(a[3] for a in active)
        strips = sorted({s for s in shapes(cell, "Metal1", trans) if s[1] >= bottom - 0.01 and s[3] <= upper + 0.01})
        fingers = sorted({g for g in shapes(cell, "GatPoly", trans)})
        for index, strip in enumerate(strips):
            net = source if index % 2 == 0 else drain
            drop(net, (strip[0] + strip[2]) / 2, bottom, self.below[net])
        contact = upper + 0.45
        # the strap clears the drain and source diffusion (Gat.d)
        box(top, "GatPoly", fingers[0][0], upper + 0.1, fingers[-1][2], upper + 0.6)
        for finger in fingers:
            box(top, "GatPoly", finger[0], upper, finger[2], upper + 0.6)
        gate_x = (fingers[0][0] + fingers[0][2]) / 2
        via(top, "GatPoly", "Metal1", gate_x, contact)
        self.gates.append((gate, gate_x, contact))
        self.right = x + outline.right / 1000
        self.top = max(self.top, upper + 0.6)

    # gate tracks above the tallest device
    def close(self, nets):
        self.above = channel(self.top + 0.9, nets)
        for gate, x, contact in self.gates:
            drop(gate, x, contact, self.above[gate])
        return self.above


def channel(base, nets):
    return {net: base + index * TRACK for index, net in enumerate(nets)}


# divider units as in spice/wavrel_res.spice
UNIT_WIDTH = 4
UNIT_LENGTH = 46.03
RK16_LENGTH = 34.45
RQ1_LENGTH = 22.88
RQ0_LENGTH = 11.30
VGS_WIDTH = 0.5
VGS_LENGTH = 90
VGS_PITCH = 1.5

# floor plan
X0 = 2.0
R2_X0 = 3.0          # r2[0] lines up with the first divider unit for a straight out wire
STRIP_TOP = TIE
DIVIDER_Y = 3.6
CHANNEL_Y = DIVIDER_Y + UNIT_LENGTH + 0.43 + 0.9
R2_Y = CHANNEL_Y + 6 * TRACK + 0.9 + 0.41 + 0.1


def slot(index):
    return R2_X0 + index * PITCH


def divider_slot(index):
    return X0 + index * DIVIDER_PITCH


def divider_unit(length, index):
    return resistor("rppd", length, divider_slot(index), DIVIDER_Y, width=UNIT_WIDTH)


# divider: ra at units 9 and 11, rb around them, one dummy at each end
bottom_tracks = {"ra_1": 1.5, "jump": 2.3}
top_tracks = channel(CHANNEL_Y, ["jump", "inp", "vcm", "rb_k", "vss", "r2_jump", "r1b_m"])
units = []
for index in range(23):
    units.append(divider_unit(UNIT_LENGTH, index))
dummies = [units[0], units[22]]
divider = units[1:22]

for first, second in [(0, 1), (2, 3), (4, 5), (6, 7), (12, 13), (14, 15), (16, 17), (18, 19)]:
    strap(divider[first][0], divider[second][0])
for first, second in [(1, 2), (3, 4), (5, 6), (7, 8), (13, 14), (15, 16), (17, 18), (19, 20)]:
    strap(divider[first][1], divider[second][1])

# dummies shorted end to end and tied to vss, so that lvs drops them
for unit in dummies:
    x, _ = centre(unit[0])
    box(top, "Metal1", x - 0.5, unit[0][1], x + 0.5, unit[1][3])
    vwire("Metal1", x, unit[0][1], STRIP_TOP - 0.2)


def pad_x(pad):
    return centre(pad)[0]


def bottom_of(pad):
    return pad[1] + WIRE / 2


def top_of(pad):
    return pad[3] - WIRE / 2


tap("jump", pad_x(divider[8][0]), bottom_of(divider[8][0]), bottom_tracks["jump"])
tap("jump", pad_x(divider[10][0]), bottom_of(divider[10][0]), bottom_tracks["jump"])
tap("ra_1", pad_x(divider[9][0]), bottom_of(divider[9][0]), bottom_tracks["ra_1"])
tap("ra_1", pad_x(divider[11][0]), bottom_of(divider[11][0]), bottom_tracks["ra_1"])
tap("jump", pad_x(divider[10][1]), top_of(divider[10][1]), top_tracks["jump"])
tap("jump", pad_x(divider[12][1]), top_of(divider[12][1]), top_tracks["jump"])
tap("inp", pad_x(divider[9][1]), top_of(divider[9][1]), top_tracks["inp"])
tap("vcm", pad_x(divider[11][1]), top_of(divider[11][1]), top_tracks["vcm"])
tap("rb_k", pad_x(divider[3][1]), top_of(divider[3][1]), top_tracks["rb_k"])

# q segments and the last k unit after the right dummy
rk16 = divider_unit(RK16_LENGTH, 23)
rq1 = divider_unit(RQ1_LENGTH, 24)
rq0 = divider_unit(RQ0_LENGTH, 25)
tap("rk_15", pad_x(divider[20][0]), bottom_of(divider[20][0]), bottom_tracks["jump"])
tap("rk_15", pad_x(rk16[0]), bottom_of(rk16[0]), bottom_tracks["jump"])
strap(rq1[0], rq0[0])
joint = divider_slot(24) - 0.5
box(top, "Metal1", pad_x(rk16[1]), rk16[1][1], joint + WIRE / 2, rk16[1][3])
box(top, "Metal1", joint - WIRE / 2, rq1[1][1], pad_x(rq1[1]), rq1[1][3])
vwire("Metal1", joint, rq1[1][1] + WIRE / 2, rk16[1][3] - WIRE / 2)
tap("rb_q", pad_x(rk16[1]), top_of(rk16[1]), top_tracks["jump"])

# q switches in their own ring above the q segments
q_left = joint + WIRE / 2 + 0.15
q_base = rq1[1][3] + 0.8
q_tracks = channel(q_base + TIE + 0.9, ["rb_q0", "rb_q", "inp"])
q_row = Row(q_left + TIE + 0.9, q_tracks["inp"] + 1.5, q_tracks, gap=1.2)
q_row.add("nmos", "20u", "0.13u", 4, "rb_q", "q1", "rb_q0")   # wide, so that ron stays near 80 ohm
q_row.add("nmos", "20u", "0.13u", 4, "rb_q0", "q0", "inp")
q_row.close(["q1", "q0"])
q_right = q_row.right + 0.9 + TIE
q_top = q_row.above["q0"] + 0.9 + TIE
ring(q_left, q_base, q_right, q_top)

# q nodes on metal3 over the segments and switches
q_risers = {"rb_q0": divider_slot(25) - 0.5, "rb_q": pad_x(rq1[1]), "inp": pad_x(rq0[1])}
lift(q_risers["rb_q0"], centre(rq0[0])[1], q_tracks["rb_q0"])
lift(q_risers["inp"], centre(rq0[1])[1], q_tracks["inp"])

# r2 in four groups of four, r1b units among them at 5, 10, 11 and 16, a dummy at each end
R1B_ROWS = (5, 10, 11, 16)
rows = []
for index in range(22):
    length = 19.09 if index in R1B_ROWS else 18.59
    rows.append(resistor("rhigh", length, slot(index), R2_Y))
groups = [rows[1:5], rows[6:10], rows[12:16], rows[17:21]]
r2 = [unit for group in groups for unit in group]
for group in groups:
    strap(group[0][1], group[1][1])
    strap(group[1][0], group[2][0])
    strap(group[2][1], group[3][1])
for number, (first, second) in enumerate(zip(groups, groups[1:])):
    net = f"r2_{4 * number + 4}"
    tap(net, pad_x(first[3][0]), bottom_of(first[3][0]), top_tracks["r2_jump"])
    tap(net, pad_x(second[0][0]), bottom_of(second[0][0]), top_tracks["r2_jump"])
for unit in (rows[0], rows[21]):
    x, _ = centre(unit[0])
    box(top, "Metal1", x - 0.5, unit[0][1], x + 0.5, unit[1][3])
    drop("vss", x, bottom_of(unit[0]), top_tracks["vss"])
for index in R1B_ROWS:
    tap("r1b_m", pad_x(rows[index][0]), bottom_of(rows[index][0]), top_tracks["r1b_m"])

# out joins the first divider unit to the first r2 unit
out_x = (max(divider[0][1][0], r2[0][0][0]) + min(divider[0][1][2], r2[0][0][2])) / 2
vwire("Metal1", out_x, top_of(divider[0][1]), bottom_of(r2[0][0]))
via(top, "Metal1", "Metal2", out_x, top_tracks["jump"], 2, 2)
reach("out", top_tracks["jump"], out_x)
reach("out", top_tracks["jump"], 0.4)

inn_x = pad_x(r2[15][0])
tap("inn", inn_x, bottom_of(r2[15][0]), top_tracks["r2_jump"])
reach("inn", top_tracks["r2_jump"], inn_x + 2.0)

# vss along the left edge
reach("vss", top_tracks["vss"], 0.3)
via(top, "Metal1", "Metal2", 0.3, top_tracks["vss"])

# k switch group: a beside its replica and b, mirrors next to them
k_left = slot(22) + 0.5
k_base = top_tracks["r2_jump"] + 1.0
k_below = channel(k_base + TIE + 0.9, ["vss", "ibias", "kb", "osc_enb", "k_nd", "k_gate", "k_fb", "k_vgs", "k_mid",
                                        "vcm", "rb_k", "rb_q"])
k_row = Row(k_left + TIE + 0.9, k_below["rb_q"] + 0.9, k_below)
for name, drain, gate, source in [
    ("xmk_pass", "kb", "osc_en", "ibias"),
    ("xmn_en", "osc_enb", "osc_en", "vss"),
    ("xmk_off", "k_gate", "osc_enb", "vss"),
    ("xmk_tie", "k_mid", "osc_enb", "vcm"),
    ("xmk_nd", "k_nd", "k_nd", "vss"),
    ("xmk_sink", "k_mid", "k_nd", "vss"),
    ("xmk_a", "rb_k", "k_gate", "k_mid"),
    ("xmk_rep", "k_gate", "k_gate", "k_mid"),
    ("xmk_b", "rb_q", "k_gate", "k_mid"),
    ("xmk_fb_off", "k_fb", "osc_enb", "vss"),
    ("xmk_vgs", "k_fb", "k_vgs", "vss"),
    ("xmk_follow", "kb", "k_fb", "k_vgs"),
]:
    w, l, ng = SIZES[name]
    k_row.add("nmos", w, l, ng, drain, gate, source)
k_row.close(["osc_en", "osc_enb", "k_nd", "k_gate", "k_fb", "k_vgs"])
k_right = k_row.right + 0.9 + TIE
k_top = k_row.above["k_vgs"] + 0.9 + TIE
ring(k_left, k_base, k_right, k_top)
via(top, "Metal1", "Metal2", k_left + TIE / 2, k_below["vss"])
reach("vss", k_below["vss"], k_left + TIE / 2)

# riser column beside the k switch group
column = k_right + 1.2
column_nets = ["vss", "rb_q", "vcm", "rb_k", "k_gate", "k_nd", "k_fb", "k_vgs", "kb", "osc_en", "osc_enb"]
column_x = {net: column + index * RISER for index, net in enumerate(column_nets)}
column_end = column_x[column_nets[-1]] + 1.2

# pmos row beyond the column
# its tracks share the levels of the k group's tracks, which cross the column to it. vdd takes
# the vss level because vss stops at the column.
p_left = column_end
p_below = {net: k_below[net] for net in ("kb", "k_gate", "k_nd", "osc_enb", "k_fb")}
p_below["vdd"] = k_below["vss"]
p_row_y = max(p_below.values()) + 1.2
p_row = Row(p_left + 1.0 + 0.9, p_row_y, p_below, gap=1.2)
for name, drain, gate, source in [
    ("xmk_release", "kb", "osc_en", "vdd"),
    ("xmk_ref", "kb", "kb", "vdd"),
    ("xmk_source", "k_gate", "kb", "vdd"),
    ("xmk_copy", "k_nd", "kb", "vdd"),
    ("xmk_feed", "k_fb", "kb", "vdd"),
    ("xmp_en", "osc_enb", "osc_en", "vdd"),
]:
    w, l, ng = SIZES[name]
    p_row.add("pmos", w, l, ng, drain, gate, source)
p_row.close(["osc_en", "kb"])
p_right = p_row.right + 0.9 + 1.0
well_low = p_row_y - 0.6
well_high = p_row.top + 0.2
for x in (p_left, p_right - 1.0):
    cell = device(layout, "ntap1", w="1u", l=f"{well_high - well_low:.2f}u")
    placed(cell, x, well_low)
    drop("vdd", x + 0.5, well_low + 0.3, p_below["vdd"])
box(top, "NWell", p_left - 0.3, well_low - 0.3, p_right + 0.3, well_high + 0.3)
reach("vdd", p_below["vdd"], p_right + 1.5)

# vgs/r resistors along the right edge, k_vgs at the bottom of the last unit
vgs_x0 = max(q_right, rq0[0][2], p_right + 0.3) + 1.2
vgs_wire = vgs_x0 + 3 * VGS_PITCH + VGS_WIDTH + 0.6
ptap(0, 0, vgs_wire + 0.6, TIE)
vgs = [resistor("rppd", VGS_LENGTH, vgs_x0 + index * VGS_PITCH, DIVIDER_Y, width=VGS_WIDTH) for index in range(4)]
strap(vgs[3][1], vgs[2][1])
strap(vgs[2][0], vgs[1][0])
strap(vgs[1][1], vgs[0][1])
vwire("Metal1", pad_x(vgs[0][0]), bottom_of(vgs[0][0]), STRIP_TOP - 0.2)
box(top, "Metal1", vgs[3][0][0], vgs[3][0][1], vgs_wire + WIRE / 2, vgs[3][0][3])
tap("k_vgs", vgs_wire, centre(vgs[3][0])[1], k_below["k_vgs"])

# upper channel: r1b to the isolation switches, the enables and vcm across
iso_ring_y = max(max(u[1][3] for u in rows) + 0.7, k_top + 0.9, well_high + 1.2)
upper = channel(iso_ring_y + TIE + 0.9, ["r1a_x", "a", "vcm", "osc_en", "osc_enb"])
for index in (5, 16):
    tap("a", pad_x(rows[index][1]), top_of(rows[index][1]), upper["a"])
for index in (10, 11):
    tap("vcm", pad_x(rows[index][1]), top_of(rows[index][1]), upper["vcm"])

# vcm of the inner r1b units down between them
vcm_drop = (rows[10][1][2] + rows[11][1][0]) / 2
rise("vcm", vcm_drop, upper["vcm"], cuts=2)
rise("vcm", vcm_drop, top_tracks["vcm"], cuts=2)

iso_row = Row(TIE + 1.0, upper["osc_enb"] + 0.9, upper, gap=1.2)
iso_row.add("nmos", "1u", "0.13u", 1, "a", "osc_enb", "r1a_x")    # ron near 1k against 583k of r1a
iso_row.add("nmos", "1u", "0.13u", 1, "r1a_x", "osc_en", "vcm")
iso_row.close(["osc_en", "osc_enb"])
iso_risers = {"osc_en": iso_row.right + 0.8, "osc_enb": iso_row.right + 1.6}
for net, x in iso_risers.items():
    via(top, "Metal2", "Metal3", x, upper[net])
    via(top, "Metal2", "Metal3", x, iso_row.above[net])
    vwire("Metal3", x, upper[net], iso_row.above[net])
    reach(net, upper[net], x)
    reach(net, iso_row.above[net], x)
iso_right = iso_risers["osc_enb"] + 0.8 + TIE
iso_top = iso_row.above["osc_enb"] + 0.9 + TIE
ptap(0, TIE, TIE, iso_ring_y)
ptap(0, iso_ring_y, iso_right, iso_ring_y + TIE)
ptap(0, iso_top - TIE, iso_right, iso_top)
ptap(0, iso_ring_y + TIE, TIE, iso_top - TIE)
ptap(iso_right - TIE, iso_ring_y + TIE, iso_right, iso_top - TIE)
box(top, "Metal1", 0.12, 0.12, TIE - 0.12, iso_top - 0.12)
box(top, "Metal1", iso_right - TIE + 0.12, iso_ring_y + 0.12, iso_right - 0.12, iso_top - 0.12)

# r1a, eight units together, its end beside the isolation switches
r1a_x0 = iso_right + 1.6
r1a_y0 = iso_row.y - 0.2
r1a = [resistor_flat("rhigh", 102.77, r1a_x0, r1a_y0 + index * PITCH) for index in range(8)]
for index in range(7):
    side = 1 if index % 2 == 0 else 0
    first, second = r1a[index][side], r1a[index + 1][side]
    box(top, "Metal1", first[0], first[1], second[2], second[3])
end_x, end_y = centre(r1a[0][0])
lift(end_x, end_y, upper["r1a_x"])
via(top, "Metal2", "Metal3", end_x, upper["r1a_x"], 2, 2)
reach("r1a_x", upper["r1a_x"], end_x)

# risers
for net, levels in {
    "vss": [top_tracks["vss"], k_below["vss"]],
    "rb_q": [top_tracks["jump"], k_below["rb_q"]],
    "vcm": [top_tracks["vcm"], k_below["vcm"], upper["vcm"]],
    "rb_k": [top_tracks["rb_k"], k_below["rb_k"]],
    "k_gate": [k_below["k_gate"], k_row.above["k_gate"], p_below["k_gate"]],
    "k_nd": [k_below["k_nd"], k_row.above["k_nd"], p_below["k_nd"]],
    "kb": [k_below["kb"], p_below["kb"], p_row.above["kb"]],
    "osc_en": [k_row.above["osc_en"], p_row.above["osc_en"], upper["osc_en"]],
    "osc_enb": [k_below["osc_enb"], k_row.above["osc_enb"], p_below["osc_enb"], upper["osc_enb"]],
    "k_fb": [k_below["k_fb"], k_row.above["k_fb"], p_below["k_fb"]],
    "k_vgs": [k_below["k_vgs"], k_row.above["k_vgs"]],
}.items():
    for level in levels:
        rise(net, column_x[net], level)
rise("rb_q0", q_risers["rb_q0"], q_tracks["rb_q0"], cuts=2)
for net, level in (("rb_q", "jump"), ("inp", "inp")):
    rise(net, q_risers[net], q_tracks[net], cuts=2)
    rise(net, q_risers[net], top_tracks[level], cuts=2)

# ports
in_pad = r1a[7][0]
label(top, "Metal1", "in", in_pad[0], in_pad[1], in_pad[2], in_pad[3])
label(top, "Metal2", "out", 0.3, top_tracks["jump"] - 0.15, 1.3, top_tracks["jump"] + 0.15)
label(top, "Metal2", "inn", inn_x + 1.0, top_tracks["r2_jump"] - 0.15, inn_x + 2.0, top_tracks["r2_jump"] + 0.15)
inp_x = pad_x(divider[9][1]) + 1.0
vcm_x = pad_x(divider[11][1]) + 1.0
label(top, "Metal2", "inp", inp_x, top_tracks["inp"] - 0.15, inp_x + 1.0, top_tracks["inp"] + 0.15)
label(top, "Metal2", "vcm", vcm_x, top_tracks["vcm"] - 0.15, vcm_x + 1.0, top_tracks["vcm"] + 0.15)
label(top, "Metal2", "a", 20.0, upper["a"] - 0.15, 21.0, upper["a"] + 0.15)
label(top, "Metal2", "osc_en", 40.0, upper["osc_en"] - 0.15, 41.0, upper["osc_en"] + 0.15)
reach("ibias", k_below["ibias"], k_right + 0.8)
label(top, "Metal2", "ibias", k_right + 0.1, k_below["ibias"] - 0.15, k_right + 0.8, k_below["ibias"] + 0.15)
q_end = q_right - TIE - 0.3
for net in ("q1", "q0"):
    reach(net, q_row.above[net], q_end)
    label(top, "Metal2", net, q_end - 1.0, q_row.above[net] - 0.15, q_end, q_row.above[net] + 0.15)
label(top, "Metal2", "vdd", p_right + 0.5, p_below["vdd"] - 0.15, p_right + 1.5, p_below["vdd"] + 0.15)
label(top, "Metal1", "vss", 20.0, 0.12, 22.0, TIE - 0.12)

finish()
vwire("Metal3", vcm_drop, top_tracks["vcm"], upper["vcm"], width=1.0)
write(layout, top)
