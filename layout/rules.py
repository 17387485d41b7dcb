import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# name, layer, space, wider than, parallel run above (um)
SPACING = [
    ("M1.wide", "Metal1", 0.22, 0.3, 1.0),
    ("M1.huge", "Metal1", 0.6, 10.0, 10.0),
] + [
    (f"M{index}.wide", f"Metal{index}", 0.24, 0.39, 1.0) for index in range(2, 6)
] + [
    (f"M{index}.huge", f"Metal{index}", 0.6, 10.0, 10.0) for index in range(2, 6)
] + [
    ("TM2.wide", "TopMetal2", 5.0, 5.0, 50.0),
]

TIE_REACH = 20.0


class RuleError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def where(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})"


# lu.b: n+ diffusion in the substrate must lie within reach of a contacted p+ tie
def latch_up(layout, cell):
    dbu = layout.dbu
    active = region(layout, cell, "Activ")
    implant = region(layout, cell, "pSD")
    well = region(layout, cell, "NWell")
    contacts = region(layout, cell, "Cont")

    nplus = active - implant - well
    ties = ((active & implant) - well).interacting(contacts)
    reach = ties.sized(int(round(TIE_REACH / dbu)))
    outside = nplus - reach
    return [f"n+ diffusion at {where(polygon.bbox(), dbu)} is farther than {TIE_REACH:g} um from a substrate tie"
            for polygon in outside.each()]


# the space beside a wide line, over a parallel run
def wide_space(layout, cell, layer, space, width, run):
    dbu = layout.dbu
    metal = region(layout, cell, layer)
    half = int(round(width / dbu / 2)) + 1
    wide = metal.sized(-half).sized(half) & metal

    pairs = metal.space_check(int(round(space / dbu)), False, db.Metrics.Projection, None,
                              int(round(run / dbu)) + 1, None)
    found = []
    for pair in pairs.each():
        sides = db.Edges([pair.first, pair.second])
        if sides.interacting(wide).is_empty():
            continue
        gap = pair.distance() * dbu
        found.append(f"{layer} space {gap:.3f} um at {where(pair.bbox(), dbu)} beside a line wider than "
                     f"{width:g} um, under {space:g} um")
    return found


def check(path):
    layout, cell = load(path)
    results = [("LU.b", latch_up(layout, cell))]
    for name, layer, space, width, run in SPACING:
        results.append((name, wide_space(layout, cell, layer, space, width, run)))
    return cell.name, results


def main(paths):
    if not paths:
        print("rules: no GDS given")
        return 2
    failed = False
    counts = []
    for path in paths:
        try:
            name, results = check(path)
        except RuleError as error:
            print(f"rules: {error}")
            failed = True
            continue
        for rule, found in results:
            for text in found:
                print(f"{rule} {name}: {text}")
            counts.append((rule, name, len(found)))
            failed = failed or bool(found)

    print(f"{'rule':10} {'cell':16} violations")
    for rule, name, count in counts:
        print(f"{rule:10} {name:16} {count}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
