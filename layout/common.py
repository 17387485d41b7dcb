import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KLAYOUT)
sys.path.insert(0, os.path.join(KLAYOUT, "python"))
sys.path.insert(0, os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2),
       "Metal5": (67, 2), "TopMetal1": (126, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25)}


def um(value):
    return int(round(value * 1000))


def new(name):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(name)


# kit pcell, parameters as strings ("2u")
def device(layout, kind, **params):
    cell = layout.create_cell(kind, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit has no pcell {kind}")
    return cell


def place(cell, child, x, y, rotation=0, mirror=False):
    trans = pya.Trans(rotation, mirror, um(x), um(y))
    cell.insert(pya.CellInstArray(child.cell_index(), trans))


def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


# tie ring of four kit pcells, 1 um wide, with metal1 joining the corners. with no gap the
# sides abut the top and bottom pieces, so that the nbulay of ntap1 pieces merges (NBL.b)
def ring(cell, kind, x1, y1, x2, y2, gap=0.0, inset=0.16):
    across = device(cell.layout(), kind, w=f"{x2 - x1:.2f}u", l="1u")
    along = device(cell.layout(), kind, w="1u", l=f"{y2 - y1 - 2.0 - 2 * gap:.2f}u")
    place(cell, across, x1, y1)
    place(cell, across, x1, y2 - 1.0)
    place(cell, along, x1, y1 + 1.0 + gap)
    place(cell, along, x2 - 1.0, y1 + 1.0 + gap)

    box(cell, "Metal1", x1 + 0.08, y1 + inset, x2 - 0.08, y1 + 1.0 - inset)
    box(cell, "Metal1", x1 + 0.08, y2 - 1.0 + inset, x2 - 0.08, y2 - inset)
    box(cell, "Metal1", x1 + 0.08, y1 + inset, x1 + 0.92, y2 - inset)
    box(cell, "Metal1", x2 - 0.92, y1 + inset, x2 - 0.08, y2 - inset)


# kit via stack
def via(cell, bottom, top, x, y, columns=1, rows=1):
    stack = device(cell.layout(), "via_stack", b_layer=bottom, t_layer=top,
                   vn_columns=int(columns), vn_rows=int(rows))
    centre = stack.bbox().center()
    cell.insert(pya.CellInstArray(stack.cell_index(), pya.Trans(um(x) - centre.x, um(y) - centre.y)))
    return stack


# port
def label(cell, layer, name, x1, y1, x2, y2):
    layout = cell.layout()
    box(cell, layer, x1, y1, x2, y2)
    cell.shapes(layout.layer(*PIN[layer])).insert(pya.Box(um(x1), um(y1), um(x2), um(y2)))
    text = pya.Text(name, pya.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2)))
    cell.shapes(layout.layer(*TEXT[layer])).insert(text)


def write(layout, cell):
    folder = os.path.join("build", "gds")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, cell.name + ".gds")
    layout.write(path)
    return path
