"""Current reference layout"""

import pathlib

import gdstk

from . import devices

CELL = "lias_reference"
OUTPUT = pathlib.Path("build/gds") / f"{CELL}.gds"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# Place the regions, in um
# The resistor row stands on the left. The transistor rings stand right of it, one above
# the other from the hold stack at the bottom to the mirror at the top.
RESISTOR_LENGTH = 45.5
RESISTOR_GAP = 0.5
RESISTOR_UNITS = 9
LEFT_TAP_X = -1.5
RIGHT_TAP_X = 17.9
RS_RISER_X = 19.0
RINGS_X = 20.0
RINGS_WIDTH = 40.8
VIN_SPINE_X = RINGS_X + RINGS_WIDTH + 0.8
RING_TAP = 0.29

# Stack each ring's height from its taps, margins, diffusion and gate bar, in um
LOGIC_NFET_RING_HEIGHT = RING_TAP + 0.8 + 0.42 + 0.49 + 0.6 + RING_TAP
PAIR_RING_HEIGHT = RING_TAP + 0.8 + 4 + 0.49 + 0.6 + RING_TAP

# Lay out the matched rows, in um
UNIT_PITCH = 3.4
MIRROR_X = RINGS_X + 1.2
PAIR_X = MIRROR_X + UNIT_PITCH / 2

# Lay out the hold stack, in um
STACK_X = RINGS_X + 1.2
STACK_ROW_PITCH = 2.0
STACK_GATE_RISER = STACK_X + 29.0

# Lay out the logic rows, in um
# The pfets sit half a pitch off the nfets, so that risers from above and below never meet.
# XNB0, the seventh nfet, stands with its source over the right stripe of the stack's top row.
LOGIC_PITCH = 3.2
LOGIC_NFET_X = STACK_X + 2 * (15 + 0.33) - 6 * LOGIC_PITCH
LOGIC_PFET_X = LOGIC_NFET_X + LOGIC_PITCH / 2
LOGIC_PFET_RING_X = RINGS_X + 12.0

# Lay out the wiring, in um
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.3
RISER_WIDTH = 0.2
MET2_SPACE = 0.14
GATE_VIA_OFFSET = -0.3
PASS_THROUGH_X = {"SENSE": RINGS_X + 4.4, "NG": RINGS_X + 7.8, "PG": RINGS_X + 11.2}
SENSE_STACK_X = RINGS_X + 39.5
MIM_X = RINGS_X + 34.0

# Name the rows, from the left
MIRROR_ROW = ["dummy", "XPS1", "XPA1", "XP1A", "XP2A", "XPB", "XP2B", "XP1B", "XPA2", "XPS2", "dummy"]
MIRROR_DRAIN = {"XPS1": "SENSE", "XPA1": "IBAMP", "XP1A": "NG", "XP2A": "PG", "XPB": "IBPG",
                "XP2B": "PG", "XP1B": "NG", "XPA2": "IBAMP", "XPS2": "SENSE"}
PAIR_ROW = ["dummy", "XN2", "XN2", "XN2", "XN2", "XN1", "XN2", "XN2", "XN2", "XN2", "dummy"]

# Give each logic device its gate, drain and source nets
# A net of None is wired locally, not through the bus.
LOGIC_NFETS = [("XIN2", "EN", "ENB", "VSS"), ("XIN4", "ENB", "ENA", "VSS"), ("XNS", "ENB", "SENSE", "VSS"),
               ("XK3", "SENSE", "KICK", "VSS"), ("XK4", "ENB", "KICK", "VSS"), ("XCN", "ENB", "NG", "VSS"),
               ("XNB0", "KICK", "SENSE", "HOLD1")]
LOGIC_PFETS = [("XIN1", "EN", "ENB", "VIN"), ("XIN3", "ENB", "ENA", "VIN"), ("XK1", "SENSE", None, "VIN"),
               ("XK2", "ENB", "KICK", None), ("XCP", "ENA", "PG", "VIN")]

MAIN_TRACKS = ["RS", "PG", "NG", "IBPG", "IBAMP", "SENSE"]
LOGIC_TRACKS = ["VIN", "NG", "PG", "KICK", "SENSE", "ENA", "ENB", "EN"]


class Wiring:
    """Draws met1 to met2 risers and keeps every met2 box with its net for a spacing check."""

    def __init__(self, cell):
        self.cell = cell
        self.met2 = []

    def met2_box(self, net, x0, y0, x1, y1):
        pin = devices.rectangle(self.cell, "met2", x0, y0, x1, y1)
        self.met2.append((net, pin.box))
        return pin

    def via(self, net, x, y, top="met2"):
        """Stack vias from met1 to top at (x, y) and note the met2 pad."""
        pad = devices.via_stack(self.cell, x, y, "met1", top)
        half = devices.STACK_PAD["met2"] / 2000
        self.met2.append((net, (devices.snap(x) - half, devices.snap(y) - half,
                                devices.snap(x) + half, devices.snap(y) + half)))
        return pad

    def riser(self, net, x, y0, y1):
        """Join met1 at (x, y0) to met1 at (x, y1) on met2."""
        self.via(net, x, y0)
        self.via(net, x, y1)
        half = RISER_WIDTH / 2
        self.met2_box(net, x - half, min(y0, y1), x + half, max(y0, y1))

    def check(self):
        """Refuse met2 of two nets closer than the rule."""
        for index, (net, box) in enumerate(self.met2):
            for other, near in self.met2[index + 1:]:
                if net == other:
                    continue
                dx = max(near[0] - box[2], box[0] - near[2], 0)
                dy = max(near[1] - box[3], box[1] - near[3], 0)
                if (dx * dx + dy * dy) ** 0.5 < MET2_SPACE - 1e-6:
                    raise RuntimeError(f"met2 of {net} at {box} is too close to {other} at {near}")


class Bus:
    """Horizontal met1 tracks, one for each net, reached by met2 risers."""

    def __init__(self, wiring, nets, bottom):
        self.wiring = wiring
        self.y = {net: round(bottom + index * TRACK_PITCH, 3) for index, net in enumerate(nets)}
        self.span = {net: [] for net in nets}
        self.top = bottom + (len(nets) - 1) * TRACK_PITCH

    def reach(self, net, x, y):
        """Rise from met1 at (x, y) to the net's track."""
        self.wiring.riser(net, x, y, self.y[net])
        self.span[net].append(x)

    def extend(self, net, x):
        self.span[net].append(x)

    def draw(self):
        half = TRACK_WIDTH / 2
        tracks = {}
        for net, xs in self.span.items():
            if not xs:
                continue
            y = self.y[net]
            tracks[net] = devices.rectangle(self.wiring.cell, "met1", min(xs) - 0.25, y - half, max(xs) + 0.25, y + half)
        return tracks


def column_x(pin):
    return devices.snap(pin.center[0])


def extend_column(cell, pin, y):
    """Run a met1 stripe of a MOS up or down to height y."""
    x0, y0, x1, y1 = pin.box
    devices.rectangle(cell, "met1", x0, min(y0, y), x1, max(y1, y))


def extend_gate(cell, pin, x):
    """Run a met1 gate bar left or right to x."""
    x0, y0, x1, y1 = pin.box
    devices.rectangle(cell, "met1", min(x0, x), y0, max(x1, x), y1)


def ring_y(ring, side):
    """Return the middle of a ring side's met1, side 0 bottom and 1 top."""
    return devices.snap(ring["tap"][side].center[1])


def ring_x(ring, side):
    """Return the middle of a ring side's met1, side 2 left and 3 right."""
    return devices.snap(ring["tap"][side].center[0])


def draw_resistors(cell, wiring):
    """Draw the degeneration row with a dummy at each end, and its substrate taps."""
    shape = devices.resistor(cell, RESISTOR_LENGTH, units=RESISTOR_UNITS, gap=RESISTOR_GAP)
    height = devices.snap(shape.outline[3] - shape.outline[1])
    left = devices.tap(cell, "p", LEFT_TAP_X, shape.outline[1], height, vertical=True)
    right = devices.tap(cell, "p", RIGHT_TAP_X, shape.outline[1], height, vertical=True)
    bottom, top = shape["bottom"], shape["top"]

    # Chain XR1 to XR7 from unit 7 leftward
    # Unit 7 takes RS at its bottom head and unit 1 ends on VSS at its top head.
    for unit in range(7, 1, -1):
        heads = top if unit % 2 else bottom
        devices.rectangle(cell, "met1", heads[unit - 1].box[0], heads[unit].box[1], heads[unit].box[2],
                          heads[unit].box[1] + 0.5)

    # Tie the dummies and the chain's end to the taps
    tie_left = left["tap"][0].box[0]
    for head in (top[1], bottom[0]):
        devices.rectangle(cell, "met1", tie_left, head.box[1], head.box[2], head.box[1] + 0.5)
    tie_right = right["tap"][0].box[2]
    for head in (top[8], bottom[8]):
        devices.rectangle(cell, "met1", head.box[0], head.box[1], tie_right, head.box[1] + 0.5)

    # Join the two taps over the resistor bodies
    middle = devices.snap((shape.outline[1] + shape.outline[3]) / 2)
    wiring.via("VSS", column_x(left["tap"][0]), middle)
    wiring.via("VSS", column_x(right["tap"][0]), middle)
    wiring.met2_box("VSS", column_x(left["tap"][0]), middle - 0.25, column_x(right["tap"][0]), middle + 0.25)

    # Take RS from unit 7 to the riser right of the row
    rs = bottom[7]
    wiring.via("RS", column_x(rs), rs.center[1])
    wiring.met2_box("RS", column_x(rs), rs.center[1] - 0.15, RS_RISER_X + 0.1, rs.center[1] + 0.15)
    print(f"reference: resistor row of {RESISTOR_UNITS} units, l = {RESISTOR_LENGTH} um")
    return shape, right, devices.snap(rs.center[1])


def draw_stack(cell, wiring, bottom):
    """Draw the eight long hold nfets as four rows of two fingers in a p tap ring."""
    rows = [devices.snap(bottom + RING_TAP + 0.8 + STACK_ROW_PITCH * (3 - row)) for row in range(4)]
    top = devices.snap(rows[0] + 0.86 + 0.66 + RING_TAP)
    ring = devices.tap_ring(cell, "p", RINGS_X, bottom, RINGS_X + RINGS_WIDTH, top)
    shapes = [devices.mos(cell, NFET, 0.42, 15, fingers=2, x=STACK_X, y=y, gates="top") for y in rows]

    # Join the rows in a serpentine
    # Row 0 runs HOLD1 (right) to HOLD3 (left), row 3 ends on VSS at its right stripe.
    def stripe(row, side):
        pins = shapes[row]["source"]
        return pins[0] if side == "left" else pins[1]

    for upper, side in ((0, "left"), (1, "right"), (2, "left")):
        a, b = stripe(upper, side), stripe(upper + 1, side)
        wiring.riser(f"HOLD{2 * upper + 3}", column_x(a), a.center[1], b.center[1])
    extend_column(cell, stripe(3, "right"), ring_y(ring, 0))

    # Tie every gate to VIN and lead VIN right under the rows
    under = devices.snap(rows[3] - 0.5)
    for shape in shapes:
        wiring.via("VIN", STACK_GATE_RISER, shape["gate"][0].center[1])
    wiring.met2_box("VIN", STACK_GATE_RISER - 0.1, under, STACK_GATE_RISER + 0.1, shapes[0]["gate"][0].center[1])
    wiring.met2_box("VIN", STACK_GATE_RISER - 0.1, under - 0.15, VIN_SPINE_X + 0.15, under + 0.15)
    print("reference: hold stack of 8 nfets, l = 15 um, in 4 rows")
    return ring, top, stripe(0, "right"), under


def draw_sense_capacitor(cell, wiring, ring, bottom):
    """Draw the 4.5 um MIM in the free corner of the stack ring, bottom plate to the ring."""
    shape = devices.mim(cell, 4.5, 4.5, x=MIM_X, y=bottom + 2.0)
    strip = shape["bottom"][0]
    side = ring_x(ring, 3)
    devices.rectangle(cell, "met3", strip.box[0], strip.box[1], side + 0.25, strip.box[3])
    wiring.via("VSS", side, devices.snap(strip.center[1]), top="met3")
    print("reference: sense capacitor, 4.5 x 4.5 um MIM")
    return shape


def draw_logic_nfets(cell, wiring, bus, bottom):
    """Draw the logic nfets and the kick follower in a p tap ring that shares the stack ring's top."""
    y = devices.snap(bottom + RING_TAP + 0.8)
    top = devices.snap(bottom + LOGIC_NFET_RING_HEIGHT)
    ring = devices.tap_ring(cell, "p", RINGS_X, bottom, RINGS_X + RINGS_WIDTH, top)
    hold = None
    for index, (name, gate, drain, source) in enumerate(LOGIC_NFETS):
        x = devices.snap(LOGIC_NFET_X + index * LOGIC_PITCH)
        shape = devices.mos(cell, NFET, 0.42, 0.15, x=x, y=y, gates="top")
        extend_gate(cell, shape["gate"][0], x - 0.5)
        bus.reach(gate, devices.snap(x + GATE_VIA_OFFSET), shape["gate"][0].center[1])
        bus.reach(drain, column_x(shape["drain"][0]), shape["drain"][0].center[1])
        if source == "VSS":
            extend_column(cell, shape["source"][0], ring_y(ring, 0))
        else:
            extend_column(cell, shape["source"][0], y - 0.6)
            hold = (column_x(shape["source"][0]), devices.snap(y - 0.4))
            wiring.via(source, *hold)

    # Draw the kick follower, drain on VIN and source on NG
    x = devices.snap(LOGIC_NFET_X + len(LOGIC_NFETS) * LOGIC_PITCH)
    shape = devices.mos(cell, NFET, 0.42, 2, x=x, y=y, gates="top")
    bus.reach("NG", column_x(shape["source"][0]), shape["source"][0].center[1])
    bus.reach("KICK", devices.snap(x + 1.6), shape["gate"][0].center[1])
    bus.reach("VIN", column_x(shape["drain"][0]), shape["drain"][0].center[1])
    print(f"reference: {len(LOGIC_NFETS) + 1} logic nfets")
    return ring, top, hold


def draw_logic_pfets(cell, bus, bottom):
    """Draw the logic pfets in an n tap ring right of the pass-through risers."""
    y = devices.snap(bottom + 1.4)
    top = devices.snap(y + 0.42 + 0.8 + RING_TAP)
    ring = devices.tap_ring(cell, "n", LOGIC_PFET_RING_X, bottom, RINGS_X + RINGS_WIDTH, top)
    shapes = {}
    for index, (name, gate, drain, source) in enumerate(LOGIC_PFETS):
        x = devices.snap(LOGIC_PFET_X + index * LOGIC_PITCH)
        shape = devices.mos(cell, PFET, 0.42, 0.15, x=x, y=y, gates="bottom", well=False)
        shapes[name] = shape
        extend_gate(cell, shape["gate"][0], x - 0.5)
        bus.reach(gate, devices.snap(x + GATE_VIA_OFFSET), shape["gate"][0].center[1])
        if drain:
            bus.reach(drain, column_x(shape["drain"][0]), shape["drain"][0].center[1])
        if source == "VIN":
            extend_column(cell, shape["source"][0], ring_y(ring, 1))

    # Join the NOR's series node KN above the diffusion
    upper, lower = shapes["XK1"]["drain"][0], shapes["XK2"]["source"][0]
    link = devices.snap(y + 0.42 + 0.2)
    extend_column(cell, upper, link + 0.23)
    extend_column(cell, lower, link + 0.23)
    devices.rectangle(cell, "met1", upper.box[0], link, lower.box[2], link + 0.23)
    print(f"reference: {len(LOGIC_PFETS)} logic pfets")
    return ring, top


def draw_pair(cell, bus, bottom):
    """Draw the 1:8 nfet pair as eleven units of w=4 l=2, XN1 in the middle, dummies at the ends."""
    y = devices.snap(bottom + RING_TAP + 0.8)
    top = devices.snap(bottom + PAIR_RING_HEIGHT)
    ring = devices.tap_ring(cell, "p", RINGS_X, bottom, RINGS_X + RINGS_WIDTH, top)
    shapes = [devices.mos(cell, NFET, 4, 2, x=devices.snap(PAIR_X + index * UNIT_PITCH), y=y, gates="top")
              for index in range(len(PAIR_ROW))]

    # Join the gates of the active units on one met1 strap
    first, last = shapes[1]["gate"][0], shapes[-2]["gate"][0]
    devices.rectangle(cell, "met1", first.box[0], first.box[1], last.box[2], first.box[3])
    for index, name in enumerate(PAIR_ROW):
        shape = shapes[index]
        source, drain, gate = shape["source"][0], shape["drain"][0], shape["gate"][0]
        if name == "dummy":
            side = RINGS_X + 0.2 if index == 0 else RINGS_X + RINGS_WIDTH - 0.2
            extend_gate(cell, gate, side)
            for stripe in (source, drain):
                extend_column(cell, stripe, ring_y(ring, 0))
        elif name == "XN1":
            extend_column(cell, source, ring_y(ring, 0))
            extend_column(cell, drain, gate.box[3])
            bus.reach("NG", devices.snap(gate.box[0] + 1.6 - 0.625), gate.center[1])
        else:
            bus.reach("RS", column_x(source), source.center[1])
            bus.reach("PG", column_x(drain), drain.center[1])
    print("reference: nfet pair, XN1 between four units of XN2 on each side")
    return ring, top


def draw_mirror(cell, bus, bottom):
    """Draw the nine pfet mirror and output units with a dummy at each end, in an n tap ring."""
    y = devices.snap(bottom + 1.4)
    top = devices.snap(y + 2 + 0.8 + RING_TAP)
    ring = devices.tap_ring(cell, "n", RINGS_X, bottom, RINGS_X + RINGS_WIDTH, top)
    shapes = [devices.mos(cell, PFET, 2, 2, x=devices.snap(MIRROR_X + index * UNIT_PITCH), y=y, gates="bottom",
                          well=False) for index in range(len(MIRROR_ROW))]

    # Join the gates of the active units on one met1 strap
    first, last = shapes[1]["gate"][0], shapes[-2]["gate"][0]
    devices.rectangle(cell, "met1", first.box[0], first.box[1], last.box[2], first.box[3])
    for index, name in enumerate(MIRROR_ROW):
        shape = shapes[index]
        source, drain, gate = shape["source"][0], shape["drain"][0], shape["gate"][0]
        extend_column(cell, source, ring_y(ring, 1))
        if name == "dummy":
            side = RINGS_X + 0.2 if index == 0 else RINGS_X + RINGS_WIDTH - 0.2
            extend_gate(cell, gate, side)
            extend_column(cell, drain, ring_y(ring, 1))
        elif MIRROR_DRAIN[name] == "PG":
            extend_column(cell, drain, gate.box[1])
        else:
            bus.reach(MIRROR_DRAIN[name], column_x(drain), drain.center[1])
        if name == "XPB":
            bus.reach("PG", devices.snap(gate.box[0] + 1.6 - 0.625), gate.center[1])
    print("reference: pfet row, core pair XP1A XP2A XP2B XP1B about XPB")
    return ring, top


def label_pin(cell, text, pin):
    devices.label(cell, text, pin.layer, *pin.center)


def main():
    """Draw the reference and write its GDS."""
    cell = gdstk.Cell(CELL)
    wiring = Wiring(cell)

    # Draw the resistor row
    _, vss_tap, rs_y = draw_resistors(cell, wiring)

    # Draw the rings from the bottom up
    # The logic nfet ring shares its bottom side with the stack ring's top.
    stack_ring, stack_top, hold_stripe, vin_under = draw_stack(cell, wiring, 0.0)
    capacitor = draw_sense_capacitor(cell, wiring, stack_ring, 0.0)
    logic_nfet_bottom = devices.snap(stack_top - RING_TAP)
    logic_bus = Bus(wiring, LOGIC_TRACKS, devices.snap(logic_nfet_bottom + LOGIC_NFET_RING_HEIGHT + 0.7))
    logic_nfet_ring, _, hold = draw_logic_nfets(cell, wiring, logic_bus, logic_nfet_bottom)
    logic_pfet_ring, logic_pfet_top = draw_logic_pfets(cell, logic_bus, devices.snap(logic_bus.top + 0.7))
    pair_bottom = devices.snap(logic_pfet_top + 1.0)
    main_bus = Bus(wiring, MAIN_TRACKS, devices.snap(pair_bottom + PAIR_RING_HEIGHT + 0.7))
    draw_pair(cell, main_bus, pair_bottom)
    mirror_ring, _ = draw_mirror(cell, main_bus, devices.snap(main_bus.top + 0.7))

    # Lead HOLD1 down to the stack
    if column_x(hold_stripe) != hold[0]:
        raise RuntimeError("XNB0's source does not stand over the stack's HOLD1 stripe")
    wiring.riser("HOLD1", hold[0], hold[1], hold_stripe.center[1])

    # Pass PG, NG and SENSE between the buses over the pair
    for net, x in PASS_THROUGH_X.items():
        wiring.riser(net, x, main_bus.y[net], logic_bus.y[net])
        main_bus.extend(net, x)
        logic_bus.extend(net, x)

    # Take RS up to the main bus
    wiring.riser("RS", RS_RISER_X, rs_y, main_bus.y["RS"])
    main_bus.extend("RS", RS_RISER_X)

    # Run the VIN spine down the right side
    spine_top = devices.snap(mirror_ring["tap"][3].center[1])
    wiring.met2_box("VIN", VIN_SPINE_X - 0.15, vin_under - 0.15, VIN_SPINE_X + 0.15, spine_top + 0.15)
    for ring in (mirror_ring, logic_pfet_ring):
        x, y = ring_x(ring, 3), devices.snap(ring["tap"][3].center[1])
        wiring.via("VIN", x, y)
        wiring.met2_box("VIN", x, y - 0.15, VIN_SPINE_X, y + 0.15)
    wiring.via("VIN", VIN_SPINE_X, logic_bus.y["VIN"])
    logic_bus.extend("VIN", VIN_SPINE_X)

    # Join the p rings to the resistor's right tap
    tap_pin = vss_tap["tap"][0]
    for y in (devices.snap(ring_y(stack_ring, 0) + 2.0), devices.snap(pair_bottom + 2.5)):
        devices.rectangle(cell, "met1", tap_pin.box[0], y - 0.15, RINGS_X + 0.2, y + 0.15)

    # Take SENSE up to the capacitor's top plate on met4
    plate = capacitor["top"][0]
    strap = devices.snap(plate.center[1])
    wiring.via("SENSE", SENSE_STACK_X, logic_bus.y["SENSE"], top="met4")
    logic_bus.extend("SENSE", SENSE_STACK_X)
    devices.rectangle(cell, "met4", SENSE_STACK_X - 0.25, strap - 0.5, SENSE_STACK_X + 0.25, logic_bus.y["SENSE"] + 0.25)
    devices.rectangle(cell, "met4", plate.box[2] - 1.0, strap - 0.5, SENSE_STACK_X + 0.25, strap + 0.5)

    # Draw the tracks and check the met2
    logic_tracks = logic_bus.draw()
    main_tracks = main_bus.draw()
    wiring.check()
    print(f"reference: {len(wiring.met2)} met2 shapes clear of other nets")

    # Label the ports
    label_pin(cell, "VIN", mirror_ring["tap"][1])
    label_pin(cell, "VSS", tap_pin)
    label_pin(cell, "EN", logic_tracks["EN"])
    label_pin(cell, "IBAMP", main_tracks["IBAMP"])
    label_pin(cell, "IBPG", main_tracks["IBPG"])

    # Write the GDS
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"reference: wrote {OUTPUT}, {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
