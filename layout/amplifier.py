"""Error amplifier layout"""

import dataclasses
import pathlib
import re

import gdstk

from . import devices

CELL = "lias_amplifier"
OUTPUT = pathlib.Path("build/gds") / f"{CELL}.gds"
SCHEMATIC = pathlib.Path("cells") / f"{CELL}.spice"

# Space the items of a row from one outline to the next diffusion, in um
ITEM_GAP = 0.65

# Lay out the wiring channels, in um
# Each channel holds one met2 track for each net, with met1 stubs from the stripes below
# and from the gate bars above. The track pitch is the met2 width and spacing with 10 nm to spare.
TRACK_PITCH = 0.52
TRACK_WIDTH = 0.37
STUB_WIDTH = 0.23
CHANNEL_MARGIN = 0.4
ROW_OVER_CHANNEL = 0.6

# Lay out the met3 trunks that join a net's tracks across channels, in um
TRUNK_X0 = 1.0
TRUNK_PITCH = 1.0
TRUNK_WIDTH = 0.5

# Lay out the level-shift string right of the rows, in um
# The gap from each tap to the poly is the reference's, which is clean in both decks.
STRING_GAP = 0.5
STRING_CLEARANCE = 2.0
STRING_TAP_GAP = 1.21
STRING_OVER_TRACKS = 1.0
STRING_TAP_BELOW = 0.5

# Place the Miller capacitor right of the string, in um
MIM_UNITS = ["XCC1", "XCC2", "XCC3", "XCC4"]
MIM_GAP = 1.0
MIM_Y = 1.0
MIM_CLEARANCE = 2.0

# Cover the pfet rows and their gate bars with one nwell, in um
NWELL_MARGIN = 0.5
NWELL_UNDER_ROW = 1.0


@dataclasses.dataclass
class Device:
    """One MOS shape: gate net, and the net of each stripe from the left (None leaves it open).

    units lists the schematic instance that each finger draws, where the fingers are not all
    units of the array name, as in the cascode bias stack XPC1 to XPC4.
    """

    name: str
    model: str
    w: float
    l: float
    gate: str
    stripes: list
    fingers: int = 1
    units: tuple = ()


TAP = "tap"


@dataclasses.dataclass
class Schematic:
    """Each instance's model and size, and the unit count of each array, by base name.

    The base name drops a numbered unit's suffix, so XBL_1 to XBL_16 are the array XBL.
    Names without a suffix, such as XNB or XPC1, stand for one device.
    """

    sizes: dict
    counts: dict

    def size(self, name):
        """Return (model, w, l) of an instance or array."""
        return self.sizes[name]

    def count(self, name):
        """Return the number of units of an instance or array."""
        return self.counts[name]


def read_schematic(path=SCHEMATIC):
    """Read the model, w and l of every instance from the schematic."""
    text = path.read_text().replace("\n+", " ")
    sizes, counts = {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        model = [word for word in words if "=" not in word][-1]
        base = re.sub(r"_\d+$", "", words[0])
        size = (model, float(values["w"]), float(values["l"]))
        if sizes.setdefault(base, size) != size:
            raise ValueError(f"the units of {base} differ in size in {path}")
        counts[base] = counts.get(base, 0) + 1
    return Schematic(sizes, counts)


def rows(schematic):
    """Return the rows from the bottom, each a name, a tap kind and its items from the left.

    Every device takes its model and size from the schematic, and every array its count.
    """

    # Make devices of the schematic's sizes
    def single(name, gate, source, drain):
        return Device(name, *schematic.size(name), gate, [source, drain])

    def alternate(name, gate, source, drain, fingers=None):
        fingers = schematic.count(name) if fingers is None else fingers
        stripes = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
        return Device(name, *schematic.size(name), gate, stripes, fingers)

    def series(name, gate, first, last, fingers=None):
        fingers = schematic.count(name) if fingers is None else fingers
        return Device(name, *schematic.size(name), gate, [first] + [None] * (fingers - 1) + [last], fingers)

    def chain(names, gate, first, last):
        stack = series(names[0], gate, first, last, len(names))
        return dataclasses.replace(stack, units=tuple(names))

    def dummy(like):
        return Device("dummy", *schematic.size(like), "VSS", ["VSS", "VSS"])

    def halves(name, gate, source, drain):
        return [single(name, gate, source, drain)] * (schematic.count(name) // 2)

    # Split a mirror's output units about its diode, the larger half on the left
    def flanked(name, gate, drain, diode):
        count = schematic.count(name)
        left = (count + 1) // 2
        items = [alternate(name, gate, "VSS", drain, left), diode]
        if count > left:
            items.append(alternate(name, gate, "VSS", drain, count - left))
        return items

    # Input pair, dummy A B B A dummy, and the small comparator's pair, B A B A B dummy
    # The small comparator shares the input pair's right dummy.
    wide_dummy, narrow_dummy = dummy("XM1"), dummy("XBA1")
    inn, inp = single("XM1", "INN", "TAIL", "FL"), single("XM2", "INP", "TAIL", "FR")
    small_a, small_b = single("XBA1", "INN", "TAILSMALL", "FOLDSMALL"), single("XBB1", "INP", "TAILSMALL", "VIN")
    pair_row = [TAP, wide_dummy, inn, inp, inp, inn, wide_dummy, small_b, small_a, small_b, small_a, small_b,
                narrow_dummy, TAP]

    # Load mirror, lower half of its cross-quad, and the large comparator's pair, dummy A B B A dummy
    # The tap in the middle of the pair also keeps the small comparator below within 15 um of a p tap (LU.2).
    mn1, mn2 = single("XMN1", "ML", "VSS", "ML"), single("XMN2", "ML", "VSS", "GATE")
    large_a, large_b = single("XBA2", "INN", "TAILLARGE", "FOLDLARGE"), single("XBB2", "INP", "SHIFT", "VIN")
    mirror_low = [TAP, mn1, mn2, TAP, narrow_dummy, large_a, large_b, TAP, large_b, large_a, narrow_dummy, TAP]

    # Load mirror's upper half, then the clamp and boost sinks split about their diodes
    clamp = flanked("XCK", "CLAMP", "GATE", single("XCD", "CLAMP", "VSS", "CLAMP"))
    small = flanked("XBS", "BOOSTSMALL", "GATE", single("XBD1", "BOOSTSMALL", "VSS", "BOOSTSMALL"))
    large = flanked("XBL", "BOOSTLARGE", "GATE", single("XBD2", "BOOSTLARGE", "VSS", "BOOSTLARGE"))
    mirror_high = ([TAP, mn2, mn1, TAP] + clamp + [TAP] + small + [TAP] + large + [TAP]
                   + [single("XIN", "READY", "VSS", "HOLDB"), TAP])

    # Sense mirror symmetric about its middle, then the two bias stacks
    # Half of the diode's units stand at each end, and an output's odd unit stands in the middle.
    diode = halves("XSD", "SENSE", "VSS", "SENSE")
    outputs = [("XTA", "TAIL"), ("XFA", "ADAPT")]
    side = diode[:(len(diode) + 1) // 2]
    for name, drain in outputs:
        side += halves(name, "SENSE", "VSS", drain)
    side += diode[(len(diode) + 1) // 2:]
    middle = [single(name, "SENSE", "VSS", drain) for name, drain in outputs if schematic.count(name) % 2]
    sense_row = ([TAP] + side + middle + side[::-1] + [TAP]
                 + [series("XSS", "IB", "SENSE", "VSS"), series("XRS", "IB", "REPLICA", "VSS"), TAP])

    # Bias mirror with its diode in the middle
    def bias(name, drain):
        return single(name, "IB", "VSS", drain)
    large_tail, small_tail = bias("XBT2", "TAILLARGE"), bias("XBT1", "TAILSMALL")
    bias_row = [TAP, large_tail, small_tail, bias("XNC", "PC"), bias("XNP", "PB"), bias("XNT", "TAIL"), TAP,
                bias("XNB", "IB"), TAP, large_tail, bias("XNS", "PS"), bias("XRY", "READY"), small_tail, large_tail,
                TAP]

    # Fixed and adaptive folding sources with their diodes, common-centroid about the middle tap
    # The taps between the groups keep every p diffusion within 15 um of an n tap (LU.3).
    fold_left = (halves("XPA", "ADAPT", "VIN", "ADAPT") + halves("XPFA1", "ADAPT", "VIN", "FL")
                 + halves("XPFA2", "ADAPT", "VIN", "FR") + [TAP] + halves("XPF1", "PB", "VIN", "FL")
                 + halves("XPF2", "PB", "VIN", "FR") + halves("XPB", "PB", "VIN", "PB"))
    fold_row = [TAP] + fold_left + [TAP] + fold_left[::-1] + [TAP]

    # Cascodes, their bias stack and the small pfets, then sense and replica
    # The sense stack and the clamp replica are fingers of the pass device's own size, side by side.
    cascode_row = [TAP, chain(["XPC1", "XPC2", "XPC3", "XPC4"], "PC", "VIN", "PC"), single("XCS1", "PC", "FL", "ML"),
                   single("XCS2", "PC", "FR", "GATE"), single("XHE", "EN", "VIN", "GATE"),
                   single("XHB", "HOLDB", "VIN", "GATE"), single("XIP", "READY", "VIN", "HOLDB"),
                   alternate("XSL", "PC", "VIN", "SENSESOURCE"), single("XBC1", "PC", "FOLDSMALL", "BOOSTSMALL"),
                   single("XBC2", "PC", "FOLDLARGE", "BOOSTLARGE"), single("XCW", "REPLICA", "CLAMPSOURCE", "CLAMP"),
                   TAP, series("XSN", "GATE", "SENSESOURCE", "SENSE"), alternate("XRP", "GATE", "VIN", "REPLICA"), TAP]

    # Switched-source mirror with its diodes in the middle, and the weak pull-up's two fingers about a tap
    # A tap between the 20 um fingers keeps their diffusion within 15 um of an n tap (LU.3).
    def switched(name, drain):
        return single(name, "PS", "VIN", drain)
    large_fold = switched("XBF2", "FOLDLARGE")
    switched_row = [TAP, large_fold, switched("XBF1", "FOLDSMALL"), switched("XPS", "PS"),
                    switched("XCL", "CLAMPSOURCE"), switched("XPS", "PS"), large_fold, TAP,
                    single("XWK1", "VSS", "VIN", "WEAK"), TAP, single("XWK2", "VSS", "WEAK", "READY"), TAP]

    return [("input pair and small comparator", "p", pair_row),
            ("load mirror and large comparator", "p", mirror_low),
            ("load mirror, clamp and boost sinks", "p", mirror_high),
            ("sense mirror and stacks", "p", sense_row),
            ("bias mirror", "p", bias_row),
            ("folding sources", "n", fold_row),
            ("cascodes, sense and replica", "n", cascode_row),
            ("switched sources and weak pull-up", "n", switched_row)]


def check_units(plan, schematic):
    """Refuse a plan that draws another number of units than the schematic has.

    The level-shift string and the Miller capacitor are drawn apart from the rows, from the
    schematic's count and sizes, so they are counted as the schematic has them.
    """
    drawn = {"XBR": schematic.count("XBR")}
    drawn.update((name, 1) for name in MIM_UNITS)
    for _, _, items in plan:
        for item in items:
            if item != TAP and item.name != "dummy":
                for name in item.units or [item.name] * item.fingers:
                    drawn[name] = drawn.get(name, 0) + 1
    for name in sorted(set(drawn) | set(schematic.counts)):
        if drawn.get(name, 0) != schematic.counts.get(name, 0):
            raise ValueError(f"the layout draws {drawn.get(name, 0)} units of {name}, "
                             f"the schematic {schematic.counts.get(name, 0)}")
    print(f"amplifier: {sum(drawn.values())} devices drawn as the schematic has them")


def channel_nets(below, above):
    """Order a channel's nets: those from the row below, those shared, then those from the row above."""
    shared = [net for net in below if net in above]
    if len(shared) > 1:
        print(f"amplifier: warning, channel shares {shared}")
    return ([net for net in below if net not in shared] + shared + [net for net in above if net not in shared])


def row_nets(items, tap_net):
    """Return the stripe nets and the gate nets of a row, each in order of first use."""
    stripes, gates = [], []
    for item in items:
        if item == TAP:
            found = [tap_net]
        else:
            found = [net for net in item.stripes if net]
            if item.gate not in gates:
                gates.append(item.gate)
        stripes.extend(net for net in found if net not in stripes)
    return stripes, gates


class Block:
    """The cell, its tracks by channel and net, and the met1 stubs that reach them."""

    def __init__(self):
        self.cell = gdstk.Cell(CELL)
        self.tracks = {}
        self.stubs = []

    def add_channel(self, index, base, nets):
        """Reserve one track for each net above base, and return the channel's top."""
        for order, net in enumerate(nets):
            y = devices.snap(base + CHANNEL_MARGIN + order * TRACK_PITCH)
            self.tracks[(index, net)] = [y, None, None]
        return base + 2 * CHANNEL_MARGIN + (len(nets) - 1) * TRACK_PITCH

    def reach(self, index, net, x):
        """Stretch a track to x and return its y."""
        track = self.tracks[(index, net)]
        track[1] = x if track[1] is None else min(track[1], x)
        track[2] = x if track[2] is None else max(track[2], x)
        return track[0]

    def drop(self, pin, net, index):
        """Note a met1 stub from a pin to its net's track in a channel, drawn once the channel is placed."""
        self.stubs.append((pin, net, index))

    def draw_stubs(self):
        """Draw every stub, with a via up to met2 at its track."""
        half = STUB_WIDTH / 2
        for pin, net, index in self.stubs:
            x = devices.snap(pin.center[0])
            y = self.reach(index, net, x)
            devices.rectangle(self.cell, "met1", x - half, pin.center[1], x + half, y)
            devices.via_stack(self.cell, x, y, "met1", "met2")

    def draw_tracks(self):
        """Draw every track as one met2 rectangle."""
        half = TRACK_WIDTH / 2
        for (_, net), (y, left, right) in sorted(self.tracks.items()):
            if left is None:
                raise ValueError(f"track of {net} joins nothing")
            devices.rectangle(self.cell, "met2", left - half, y - half, right + half, y + half)

    def trunk(self, net, x):
        """Join every track of a net by a met3 trunk at x, and return the trunk's Pin."""
        ys = []
        for (index, name) in list(self.tracks):
            if name == net:
                y = self.reach(index, net, x)
                devices.via_stack(self.cell, x, y, "met2", "met3")
                ys.append(y)
        half = TRUNK_WIDTH / 2
        return devices.rectangle(self.cell, "met3", x - half, min(ys) - half, x + half, max(ys) + half)


def draw_row(block, items, tap_kind, y, below, above):
    """Draw one row at diffusion bottom y, and stub its stripes up and its gates down."""
    cell = block.cell
    tap_net = "VSS" if tap_kind == "p" else "VIN"
    heights = [item.w for item in items if item != TAP]
    tap_length = devices.snap(max(0.6, min(heights)))
    x, top, right = 0.0, y, 0.0
    for item in items:
        if item == TAP:
            shape = devices.tap(cell, tap_kind, x, y, tap_length, vertical=True)
            block.drop(shape["tap"][0], tap_net, above)
        else:
            shape = devices.mos(cell, item.model, item.w, item.l, fingers=item.fingers, x=x, y=y, gates="bottom",
                                well=False)
            pins = sorted(shape["source"] + shape["drain"], key=lambda pin: pin.center[0])
            for pin, net in zip(pins, item.stripes):
                if net:
                    block.drop(pin, net, above)
            block.drop(shape["gate"][0], item.gate, below)
        x = devices.snap(shape.outline[2] + ITEM_GAP)
        top = max(top, shape.outline[3])
        right = max(right, shape.outline[2])
    return top, right


def draw_string(block, schematic, left, channel):
    """Draw the level-shift string XBR between dummies, from SHIFT to TAILLARGE.

    left is the x of the left tap. The string stands on the channel whose tracks take its
    ends, and its taps reach down to that channel's VSS track. Returns the right edge of the
    right tap's implant.
    """
    cell = block.cell
    model, width, length = schematic.size("XBR")
    count = schematic.count("XBR")
    if model != "sky130_fd_pr__res_high_po" or width != devices.RES_WIDTH / 1000:
        raise ValueError(f"the string is drawn as res_high_po units 1.41 um wide, not {model} w={width}")
    ys = {net: block.tracks[(channel, net)][0] for net in ("SHIFT", "TAILLARGE", "VSS")}
    bottom = devices.snap(max(ys.values()) + STRING_OVER_TRACKS)
    x = devices.snap(left + devices.TAP_WIDTH / 1000 + STRING_TAP_GAP)
    shape = devices.resistor(cell, length, x, bottom, units=count + 2, gap=STRING_GAP)
    heads = {"bottom": shape["bottom"], "top": shape["top"]}
    print(f"amplifier: level-shift string of {count} units and 2 dummies, l = {length} um")

    # Draw a substrate tap each side, from below the channel's tracks to the string's top
    tap_bottom = devices.snap(min(ys.values()) - STRING_TAP_BELOW)
    tap_length = devices.snap(shape.outline[3] - tap_bottom)
    poly_right = heads["bottom"][-1].box[2] + 0.05
    taps = [devices.tap(cell, "p", left, tap_bottom, tap_length, vertical=True),
            devices.tap(cell, "p", devices.snap(poly_right + STRING_TAP_GAP), tap_bottom, tap_length, vertical=True)]

    # Join the units in order
    # Unit k is position k of the row. Odd units join their right neighbour at the top and even
    # units at the bottom, so the string meanders.
    for unit in range(1, count):
        head, next_head = heads["top" if unit % 2 else "bottom"][unit:unit + 2]
        devices.rectangle(cell, "met1", head.box[0], head.box[1], next_head.box[2], head.box[1] + 0.5)

    # Tie the dummies' heads to the taps
    for end in ("bottom", "top"):
        first, last = heads[end][0], heads[end][-1]
        devices.rectangle(cell, "met1", taps[0]["tap"][0].box[0], first.box[1], first.box[2], first.box[1] + 0.5)
        devices.rectangle(cell, "met1", last.box[0], last.box[1], taps[1]["tap"][0].box[2], last.box[1] + 0.5)

    # Take each end down to its track
    # An odd string ends at the top, so its last unit comes down on met3 past the other heads.
    ends = [("SHIFT", heads["bottom"][1]), ("TAILLARGE", heads["bottom" if count % 2 == 0 else "top"][count])]
    for net, head in ends:
        x, y = devices.snap(head.center[0]), block.reach(channel, net, devices.snap(head.center[0]))
        if head.center[1] > shape.outline[1] + length / 2:
            devices.via_stack(cell, x, head.center[1], "met1", "met3")
            devices.via_stack(cell, x, y, "met2", "met3")
            devices.rectangle(cell, "met3", x - 0.25, y, x + 0.25, head.center[1])
            continue
        devices.rectangle(cell, "met1", x - 0.25, y, x + 0.25, head.box[1] + 0.5)
        devices.via_stack(cell, x, y, "met1", "met2")

    # Tie both taps to the channel's VSS track
    for side in taps:
        x = devices.snap(side["tap"][0].center[0])
        devices.via_stack(cell, x, block.reach(channel, "VSS", x), "met1", "met2")
    return taps[1].outline[2]


def main():
    """Draw the amplifier and write its GDS."""
    block = Block()
    cell = block.cell
    schematic = read_schematic()
    plan = rows(schematic)
    check_units(plan, schematic)

    # Reserve the channels, one below each row and one above the last
    tap_nets = [("VSS" if kind == "p" else "VIN") for _, kind, _ in plan]
    nets = [row_nets(items, net) for (_, _, items), net in zip(plan, tap_nets)]
    channels = []
    for index in range(len(plan) + 1):
        below = nets[index - 1][0] if index > 0 else []
        above = nets[index][1] if index < len(plan) else []
        channels.append(channel_nets(below, above))

    # Draw the rows from the bottom, each above its channel
    base = 0.0
    well_bottom = well_top = None
    right = 0.0
    for index, (name, kind, items) in enumerate(plan):
        print(f"amplifier: drawing row {index + 1}, {name}, {len(channels[index])} tracks below")
        channel_top = block.add_channel(index, base, channels[index])
        y = devices.snap(channel_top + ROW_OVER_CHANNEL)
        top, row_right = draw_row(block, items, kind, y, index, index + 1)
        print(f"amplifier: row spans y {y:.2f} to {top:.2f}, x to {row_right:.2f}")
        right = max(right, row_right)
        if kind == "n":
            well_bottom = y - NWELL_UNDER_ROW if well_bottom is None else well_bottom
            well_top = top + NWELL_MARGIN
        base = top
    block.add_channel(len(plan), base, channels[-1])
    block.draw_stubs()

    # Cover the pfet rows with one nwell
    devices.rectangle(cell, "nwell", -NWELL_MARGIN, well_bottom, right + NWELL_MARGIN, well_top)

    # Draw the level-shift string right of the rows, on the channel that holds both its ends
    shift = next(index for index, held in enumerate(channels) if "SHIFT" in held and "TAILLARGE" in held)
    string_right = draw_string(block, schematic, devices.snap(right + STRING_CLEARANCE), shift)

    # Join each net's tracks across channels
    print("amplifier: joining channels with met3 trunks")
    spread = {}
    for index, channel in enumerate(channels):
        for net in channel:
            spread.setdefault(net, []).append(index)
    trunks = {}
    for net, used in spread.items():
        if len(used) > 1:
            trunks[net] = block.trunk(net, TRUNK_X0 + len(trunks) * TRUNK_PITCH)

    # Place the Miller capacitor as one 2 x 2 array
    print("amplifier: drawing the Miller capacitor")
    mim_x = devices.snap(string_right + MIM_CLEARANCE)
    sizes = {schematic.size(name) for name in MIM_UNITS}
    if len(sizes) > 1:
        raise ValueError(f"the Miller capacitor's units differ in size: {sorted(sizes)}")
    _, width, length = sizes.pop()
    capacitor = devices.mim(cell, width, length, x=mim_x, y=MIM_Y, columns=2, rows=2, gap=MIM_GAP)
    plate = capacitor.outline

    # Take GATE from its trunk to the top plate
    upper = capacitor["top"][0]
    gate_trunk = trunks["GATE"]
    gate_x = gate_trunk.center[0]
    gate_y = devices.snap(min(gate_trunk.box[3] - 0.25, plate[3] - 5.0))
    devices.via_stack(cell, gate_x, gate_y, "met3", "met4")
    devices.rectangle(cell, "met4", gate_x - 0.25, gate_y - 0.25, upper.box[0] + 0.5, gate_y + 0.25)

    block.draw_tracks()

    # Label the ports
    print("amplifier: labelling the ports")
    for net in ("VIN", "VSS", "IB"):
        devices.label(cell, net, "met3", *trunks[net].center)
    for net, index in (("INP", 0), ("INN", 0), ("EN", None)):
        if index is None:
            index = next(i for i, channel in enumerate(channels) if net in channel)
        y, left, _ = block.tracks[(index, net)]
        devices.label(cell, net, "met2", left, y)
    devices.label(cell, "GATE", "met4", *upper.center)
    devices.label(cell, "VOUT", "met3", *capacitor["bottom"][0].center)

    # Write the library
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(OUTPUT)
    x0, y0 = cell.bounding_box()[0]
    x1, y1 = cell.bounding_box()[1]
    print(f"amplifier: {x1 - x0:.2f} x {y1 - y0:.2f} um, {len(trunks)} trunks")
    print(f"amplifier: wrote {OUTPUT}")


if __name__ == "__main__":
    main()
