"""Feedback divider layout"""

import pathlib

import gdstk

from . import devices

CELL = "lias_divider"
OUTPUT = pathlib.Path("build/gds") / f"{CELL}.gds"

NFET = "sky130_fd_pr__nfet_01v8"
SWITCH = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"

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

# Size the tap outlets, in um
# TAPFB leaves over the top of the ring and comes down its right side to the channel.
OUTLET_WIDTH = 0.5
OUTLET_REACH = 1.0
SIDE_REACH = 1.0

# Lay out the channel under the ring, in um
# Each net has a met1 track, and met2 risers reach it from the row below and the outlets above.
TRACKS = ["TAPFB", "TAPPGS", "VOUT", "FB", "PGS", "RANGEHIGH", "RANGELOW", "VSEL", "VIN"]
TRACK_TOP = -1.0
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.3
RISER_WIDTH = 0.2

# Lay out the switch row under the channel, in um
# Every slot is SLOT_PITCH wide, and all diffusions share their top edge. Gates join their
# risers left of the device and sources below it, so that no two met2 pads stand side by side.
ROW_X = 1.5
ROW_BELOW_TRACKS = 1.5
SLOT_PITCH = 2.0
TAP_LENGTH = 2.0
GATE_LENGTH = 0.15
GATE_VIA_OFFSET = -0.5
SOURCE_VIA_BELOW = 0.4
NWELL_MARGIN = 0.5

# Name the row's slots from the left, each a tap kind or (device, model, w, gate, source, drain)
ROW = ["p",
       ("XFBHIGH", SWITCH, 2.0, "RANGEHIGH", "TAPFB", "FB"),
       ("XFBLOW", SWITCH, 2.0, "RANGELOW", "VOUT", "FB"),
       ("XPGSHIGH", SWITCH, 2.0, "RANGEHIGH", "TAPPGS", "PGS"),
       ("XPGSLOW", SWITCH, 2.0, "RANGELOW", "VOUT", "PGS"),
       "p",
       ("XSELECTLOWN", NFET, 0.42, "VSEL", "VSS", "RANGEHIGH"),
       ("XSELECTHIGHN", NFET, 0.42, "RANGEHIGH", "VSS", "RANGELOW"),
       ("XSELECTLOWP", PFET, 0.42, "VSEL", "VIN", "RANGEHIGH"),
       ("XSELECTHIGHP", PFET, 0.42, "RANGEHIGH", "VIN", "RANGELOW"),
       "n"]


def strap(cell, left, right):
    """Join two neighbouring heads on met1 across the gap between them."""
    bottom = max(left.box[1], right.box[1])
    top = min(left.box[3], right.box[3])
    return devices.rectangle(cell, "met1", left.box[0], bottom, right.box[2], top)


def tie(cell, pin, side):
    """Tie a dummy head to the ring side beside it on met1."""
    left = min(side.box[0], pin.box[0])
    right = max(side.box[2], pin.box[2])
    devices.rectangle(cell, "met1", left, pin.box[1], right, pin.box[3])


def riser(cell, x, low, high, width=RISER_WIDTH):
    """Join met1 at (x, low) to met1 at (x, high) on met2."""
    devices.via_stack(cell, x, low, "met1", "met2")
    devices.via_stack(cell, x, high, "met1", "met2")
    devices.rectangle(cell, "met2", x - width / 2, min(low, high), x + width / 2, max(low, high))


class Channel:
    """The met1 tracks under the ring, and the ring's bottom side as the VSS track."""

    def __init__(self, cell, ground):
        self.cell = cell
        self.y = {net: devices.snap(TRACK_TOP - index * TRACK_PITCH) for index, net in enumerate(TRACKS)}
        self.y["VSS"] = devices.snap(ground.center[1])
        self.reached = {net: [] for net in TRACKS}

    def reach(self, net, x, y, width=RISER_WIDTH):
        """Rise on met2 from met1 at (x, y) to the net's track."""
        x = devices.snap(x)
        riser(self.cell, x, y, self.y[net], width)
        if net in self.reached:
            self.reached[net].append(x)

    def draw(self):
        """Draw each track across the risers that reach it, and return the tracks by net."""
        tracks = {}
        for net, xs in self.reached.items():
            if not xs:
                raise ValueError(f"track of {net} joins nothing")
            y = self.y[net]
            tracks[net] = devices.rectangle(self.cell, "met1", min(xs) - 0.25, y - TRACK_WIDTH / 2, max(xs) + 0.25,
                                            y + TRACK_WIDTH / 2)
        return tracks


def draw_string(cell):
    """Draw the string in its ring and return the heads, the straps and the ring's sides."""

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
    return row, straps, ring, bottom_side


def draw_switches(cell, channel):
    """Draw the switches and the two inverters in one row under the channel."""
    top = devices.snap(channel.y[TRACKS[-1]] - ROW_BELOW_TRACKS)
    x = ROW_X
    pfets = []
    for slot in ROW:

        # Tie the taps to VSS on the ring, or to the VIN track
        if slot in ("p", "n"):
            shape = devices.tap(cell, slot, x, devices.snap(top - TAP_LENGTH), TAP_LENGTH, vertical=True)
            channel.reach("VSS" if slot == "p" else "VIN", *shape["tap"][0].center)
            x = devices.snap(x + SLOT_PITCH)
            continue

        # Draw the device with its gate bar on top
        name, model, width, gate, source, drain = slot
        bottom = devices.snap(top - width)
        shape = devices.mos(cell, model, width, GATE_LENGTH, x=x, y=bottom, gates="top", well=False)
        if model == PFET:
            pfets.append(x)

        # Take the gate left of the device, the source below it and the drain from its middle
        bar = shape["gate"][0]
        devices.rectangle(cell, "met1", x + GATE_VIA_OFFSET, bar.box[1], bar.box[2], bar.box[3])
        channel.reach(gate, x + GATE_VIA_OFFSET, bar.center[1])
        stripe = shape["source"][0]
        via_y = devices.snap(bottom - SOURCE_VIA_BELOW)
        devices.rectangle(cell, "met1", stripe.box[0], via_y - 0.16, stripe.box[2], stripe.box[3])
        channel.reach(source, stripe.center[0], via_y)
        stripe = shape["drain"][0]
        channel.reach(drain, stripe.center[0], stripe.center[1])
        print(f"divider: {name} at x = {x:.2f} um, gate {gate}, source {source}, drain {drain}")
        x = devices.snap(x + SLOT_PITCH)

    # Cover the pfets and the n tap with one nwell
    devices.rectangle(cell, "nwell", pfets[0] - NWELL_MARGIN, top - TAP_LENGTH - NWELL_MARGIN,
                      x - SLOT_PITCH + devices.TAP_WIDTH / 1000 + NWELL_MARGIN, top + NWELL_MARGIN)


def draw():
    """Draw the divider into a new cell and return it."""
    cell = gdstk.Cell(CELL)
    row, straps, ring, ground = draw_string(cell)
    channel = Channel(cell, ground)

    # Bring the taps and the top of the string down to the channel
    # TAPFB and TAPPGS leave their straps through the same via and outlet, mirrored.
    x, y = straps[FB_TAP].center
    above = devices.snap(ring[3] + OUTLET_REACH)
    side = devices.snap(ring[2] + SIDE_REACH)
    riser(cell, x, y, above, OUTLET_WIDTH)
    devices.rectangle(cell, "met2", x - OUTLET_WIDTH / 2, above - OUTLET_WIDTH / 2, side + OUTLET_WIDTH / 2,
                      above + OUTLET_WIDTH / 2)
    devices.rectangle(cell, "met2", side - OUTLET_WIDTH / 2, channel.y["TAPFB"], side + OUTLET_WIDTH / 2, above)
    channel.reach("TAPFB", side, channel.y["TAPFB"], OUTLET_WIDTH)
    channel.reach("TAPPGS", *straps[PGS_TAP].center, OUTLET_WIDTH)
    channel.reach("VOUT", *row["bottom"][UNITS].center, OUTLET_WIDTH)
    print(f"divider: TAPFB, TAPPGS and VOUT reach the channel at x = {side:.3f}, "
          f"{straps[PGS_TAP].center[0]:.3f} and {row['bottom'][UNITS].center[0]:.3f} um")

    # Draw the switch row and the tracks
    draw_switches(cell, channel)
    tracks = channel.draw()

    # Label the ports on their tracks
    # VSS is labelled on the ring's bottom side.
    for net in ("VIN", "VSEL", "VOUT", "FB", "PGS"):
        devices.label(cell, net, "met1", *tracks[net].center)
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
