"""Feedback divider layout"""

import pathlib

import gdstk

from . import devices

CELL = "lias_divider"
OUTPUT = pathlib.Path("build/gds") / f"{CELL}.gds"

# Size the string, in um
UNITS = 20
LENGTH = 51.22
GAP = 0.5
FB_TAP = 15
PGS_TAP = 16

# Place the row inside the tap ring, in um
# The ring stands 1 um clear of the resistor's implants on every side.
RING_WIDTH = 0.29
CLEARANCE = 1.0
ORIGIN = RING_WIDTH + CLEARANCE + devices.RPM_OVER_POLY / 1000

# Size the port outlets, in um
OUTLET_WIDTH = 0.5
OUTLET_REACH = 2.0


def strap(cell, left, right):
    """Join two neighbouring heads on met1 across the gap between them."""
    bottom = max(left.box[1], right.box[1])
    top = min(left.box[3], right.box[3])
    return devices.rectangle(cell, "met1", left.box[0], bottom, right.box[2], top)


def outlet(cell, pin, name, ring, upward):
    """Take a pin up to met2 and out past the ring, and label its end."""
    x, y = pin.center
    devices.via_stack(cell, x, y, "met1", "met2")
    end = ring[3] + OUTLET_REACH if upward else ring[1] - OUTLET_REACH
    devices.rectangle(cell, "met2", x - OUTLET_WIDTH / 2, y, x + OUTLET_WIDTH / 2, end)
    label_y = end - OUTLET_WIDTH / 2 if upward else end + OUTLET_WIDTH / 2
    devices.label(cell, name, "met2", x, label_y)
    print(f"divider: {name} leaves on met2 at x = {x:.3f} um")


def tie(cell, pin, side):
    """Tie a dummy head to the ring side beside it on met1."""
    left = min(side.box[0], pin.box[0])
    right = max(side.box[2], pin.box[2])
    devices.rectangle(cell, "met1", left, pin.box[1], right, pin.box[3])


def draw():
    """Draw the divider into a new cell and return it."""
    cell = gdstk.Cell(CELL)

    # Draw the row, a dummy at each end
    row = devices.resistor(cell, LENGTH, ORIGIN, ORIGIN, units=UNITS + 2, gap=GAP)
    print(f"divider: {UNITS} units and 2 dummies of w = 1.41 um, l = {LENGTH} um in one row")

    # Draw the substrate ring around the row
    _, _, right, top = row.outline
    ring = (0.0, 0.0, devices.snap(right + CLEARANCE + RING_WIDTH), devices.snap(top + CLEARANCE + RING_WIDTH))
    taps = devices.tap_ring(cell, "p", *ring)
    bottom_side, top_side, left_side, right_side = taps["tap"]
    devices.label(cell, "VSS", "met1", *bottom_side.center)
    print(f"divider: p tap ring of {ring[2]:.2f} x {ring[3]:.2f} um")

    # Join the string in order
    # Unit k of the string is position k of the row. Odd units join their right
    # neighbour at the top and even units at the bottom, so the string meanders.
    straps = {}
    for unit in range(1, UNITS):
        end = "top" if unit % 2 else "bottom"
        straps[unit] = strap(cell, row[end][unit], row[end][unit + 1])
    print(f"divider: {len(straps)} straps join the string")

    # Tie the string's foot and the dummies to the ring
    # The left dummy's bottom strap matches the straps inside the string.
    strap(cell, row["bottom"][0], row["bottom"][1])
    tie(cell, row["bottom"][0], left_side)
    tie(cell, row["top"][0], left_side)
    tie(cell, row["bottom"][UNITS + 1], right_side)
    tie(cell, row["top"][UNITS + 1], right_side)

    # Bring out the taps and the top of the string
    # FB and PGS leave their straps through the same via and outlet, mirrored.
    outlet(cell, straps[FB_TAP], "FB", ring, upward=True)
    outlet(cell, straps[PGS_TAP], "PGS", ring, upward=False)
    outlet(cell, row["bottom"][UNITS], "VOUT", ring, upward=False)
    return cell


def main():
    """Write the divider's GDS."""
    cell = draw()
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"divider: cell {CELL} is {x1 - x0:.2f} x {y1 - y0:.2f} um")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    print(f"divider: wrote {OUTPUT}")


if __name__ == "__main__":
    main()
