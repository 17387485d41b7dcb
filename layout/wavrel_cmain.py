import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import box, device, label, new, place, ring, via, write  # noqa: E402

UNIT = 37.0            # mim side, 2.06 pF a unit and eight to a group
PLATE = 0.6            # metal5 beyond the mim
INSET = 0.23           # top plate inside the mim edge
COLUMNS = 4
PITCH_X = UNIT + 2 * PLATE + 2.0

# c1 rows outside, c2 rows inside, each group centred on the array
ROW_C2 = UNIT + 2 * PLATE + 4.5
ROW_MIDDLE = ROW_C2 + UNIT + 2 * PLATE + 2.0
CENTRE = (ROW_C2 + UNIT + ROW_MIDDLE) / 2

LEFT = -PLATE
RIGHT = (COLUMNS - 1) * PITCH_X + UNIT + PLATE
JOINER = (RIGHT + 2.0, RIGHT + 6.0)
SHIELD = (RIGHT + 1.0, RIGHT + 7.0)
PORT = LEFT - 5.4


def mirror(y):
    return 2 * CENTRE - y


def span(cell, layer, x1, x2, y1, y2, upper):
    if upper:
        y1, y2 = mirror(y1), mirror(y2)
    box(cell, layer, x1, y1, x2, y2)


def half(cell, unit, upper):
    def at(y):
        return mirror(y) - UNIT if upper else y

    for column in range(COLUMNS):
        x = column * PITCH_X
        place(cell, unit, x, at(0))
        place(cell, unit, x, at(ROW_C2))

    # out strip under the c1 bottom plates
    span(cell, "Metal5", PORT, JOINER[1], -PLATE - 4.0, -PLATE, upper)

    # a between the groups: c1 top plates up to a topmetal1 strip, c2 bottom plates down to it
    strip = (ROW_C2 - 3.5, ROW_C2 - 1.5)
    span(cell, "TopMetal1", PORT, SHIELD[1], strip[0], strip[1], upper)
    for column in range(COLUMNS):
        x = column * PITCH_X
        span(cell, "TopMetal1", x + INSET, x + UNIT - INSET, UNIT - INSET, strip[1], upper)
        span(cell, "Metal5", x - PLATE, x + UNIT + PLATE, strip[0], ROW_C2 - PLATE, upper)

    # one topvia1 row for each c2 bottom plate
    y = (strip[0] + strip[1]) / 2
    for column in range(COLUMNS):
        x = column * PITCH_X
        for step in range(23):
            via(cell, "Metal5", "TopMetal1", x + 2.0 + 1.5 * step, mirror(y) if upper else y)


def main():
    layout, top = new("wavrel_cmain")
    unit = device(layout, "cmim", w=f"{UNIT:g}u", l=f"{UNIT:g}u")

    half(top, unit, upper=False)
    half(top, unit, upper=True)

    # out joiner at the right edge, under a topmetal1 shield tied to a
    bottom = -PLATE - 4.0
    box(top, "Metal5", JOINER[0], bottom, JOINER[1], mirror(bottom))
    box(top, "TopMetal1", SHIELD[0], ROW_C2 - 3.5, SHIELD[1], mirror(ROW_C2 - 3.5))

    # inn strip between the c2 rows, out to the port side
    box(top, "TopMetal1", PORT, ROW_C2 + UNIT - INSET, RIGHT - PLATE - INSET, mirror(ROW_C2 + UNIT - INSET))

    # ports on the left edge
    label(top, "Metal5", "out", PORT, bottom, PORT + 4.0, -PLATE)
    label(top, "TopMetal1", "a", PORT, ROW_C2 - 3.5, PORT + 4.0, ROW_C2 - 1.5)
    label(top, "TopMetal1", "inn", PORT, CENTRE - 1.5, PORT + 4.0, CENTRE + 1.5)

    ring_box = (PORT - 4.0, bottom - 4.0, SHIELD[1] + 4.0, mirror(bottom) + 4.0)
    ring(top, "ptap1", *ring_box, gap=1.0, inset=0.18)
    label(top, "Metal1", "vss", ring_box[0] + 0.08, CENTRE - 2.0, ring_box[0] + 0.92, CENTRE + 2.0)

    print(write(layout, top))


if __name__ == "__main__":
    main()
