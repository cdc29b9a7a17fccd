"""Error amplifier layout"""

import dataclasses
import math
import pathlib
import re

import gdstk

from . import devices

CELL = "lias_amplifier"
OUTPUT = pathlib.Path("build/gds") / f"{CELL}.gds"
SCHEMATIC = pathlib.Path("cells") / f"{CELL}.spice"

# Space the items of a row from one outline to the next diffusion, in um
ITEM_GAP = 0.65

# Keep every diffusion within 15 um of a tap of its kind (LU.2, LU.3), in um
# A run of devices between two taps stays under LATCHUP_RUN, so that its middle is close enough.
LATCHUP_RUN = 26.0

# Lay out the wiring channels, in um
# Each channel holds one met2 track for each net, with met1 stubs from the stripes below
# and from the gate bars above. The track pitch is the met2 width and spacing with 10 nm to spare.
# Stubs of one net that land less than MERGE_DISTANCE apart share one via, since their pads
# would stand closer than met1 and via1 spacing allow.
TRACK_PITCH = 0.52
TRACK_WIDTH = 0.37
STUB_WIDTH = 0.23
MERGE_DISTANCE = 0.5
CHANNEL_MARGIN = 0.4
ROW_OVER_CHANNEL = 0.6

# Lay out the met3 trunks that join a net's tracks across channels, in um
TRUNK_X0 = 1.0
TRUNK_PITCH = 1.0
TRUNK_WIDTH = 0.5

# Join the lift and sink chain's nets beside their own devices, in um
# Their tracks would otherwise run to the trunk column on the left, and every um of wire on them
# delays the sink. A local trunk keeps TRUNK_SPACE from every other met3 and takes the place on
# a TRUNK_STEP grid that lengthens the net's tracks least.
LOCAL_NETS = ["LIFTFOLD", "LIFTDIODE", "LIFTMIRROR", "SINKGATE", "SINKBIAS", "LIFTSINK"]
TRUNK_SPACE = 0.3
TRUNK_STEP = 0.05

# Carry the output sink's current on wide straps, in um
# The sink takes up to about 2 mA, and met1 to met3 carry about 1 mA per um. A strap stays
# under 3 um wide, since wider metal needs twice the spacing in both decks.
STRAP_WIDTH = 2.5
STRAP_VIA_PITCH = 0.5
STRAP_PAD_MARGIN = 0.185

# Lay out the resistor strings right of the rows, in um
# Each string runs from its first net to its last, side by side between two dummy units.
# The gap from each tap to the poly is the reference's, which is clean in both decks.
STRINGS = [("XBR_*", "SHIFT", "TAILLARGE"), ("XBE_*", "BOOSTDIODE", "VSS"), ("XBG", "BOOSTSOURCE", "VSS"),
           ("XKR", "SINKA", "SINKB")]
STRING_GAP = 0.5
STRING_CLEARANCE = 2.0
STRING_TAP_GAP = 1.21
STRING_OVER_TRACKS = 1.0
STRING_TAP_BELOW = 0.5

# Place the Miller capacitor right of the strings, in um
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
class Row:
    """One row of the plan: its name, its tap kind, its items from the left, and its wide tracks.

    straps gives the width in um of the nets that the channel above the row carries on wide
    straps instead of tracks.
    """

    name: str
    tap: str
    items: list
    straps: dict = dataclasses.field(default_factory=dict)


@dataclasses.dataclass
class Schematic:
    """Each instance's model and size, and the unit count of each array, by name.

    A numbered unit belongs to the array named by its base and _*, so XBL_1 to XBL_16 are the
    array XBL_*. A name without a suffix, such as XNB or XPC1, stands for one device, and may
    share its base with an array, as the sink diode XSD does with the sense diode XSD_*.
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
        name = re.sub(r"_\d+$", "_*", words[0])
        size = (model, float(values["w"]), float(values["l"]))
        if sizes.setdefault(name, size) != size:
            raise ValueError(f"the units of {name} differ in size in {path}")
        counts[name] = counts.get(name, 0) + 1
    return Schematic(sizes, counts)


def rows(schematic):
    """Return the rows from the bottom, each a Row of devices and taps from the left.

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

    # Split an array into alternating devices of near-equal fingers, the larger first
    # Without a count of pieces, each piece is short enough to stand between two taps.
    def parts(name, gate, source, drain, pieces=None):
        count = schematic.count(name)
        if pieces is None:
            pieces = math.ceil(span(alternate(name, gate, source, drain)) / LATCHUP_RUN)
        sizes = [count // pieces + (1 if index < count % pieces else 0) for index in range(pieces)]
        return [alternate(name, gate, source, drain, size) for size in sizes if size]

    # Split a mirror's output units about its diode, the larger half on the left, with taps between parts
    def flanked(name, gate, source, drain, diode):
        whole = alternate(name, gate, source, drain)
        pieces = 2 * math.ceil((span(whole) + span(diode) + 2 * ITEM_GAP) / LATCHUP_RUN)
        outputs = parts(name, gate, source, drain, pieces)
        middle = (len(outputs) + 1) // 2
        return between(outputs[:middle]) + [diode] + between(outputs[middle:])

    # Output sink split about its diode, right of the subtraction and its diode
    # The sink's hold stands at the left end, where READY comes down from its trunk.
    sink = flanked("XSK_*", "SINKGATE", "VSS", "VOUT", single("XSD", "SINKGATE", "VSS", "SINKGATE"))
    subtract = ([single("XKH", "READY", "VSS", "SINKGATE"), single("XSN", "SINKBIAS", "VSS", "SINKBIAS")]
                + parts("XSI_*", "SINKBIAS", "VSS", "SINKGATE") + [single("XKL", "SINKGATE", "VSS", "LIFTSINK")])
    sink_row = [TAP] + pack(subtract) + [TAP] + sink + [TAP]

    # Lift's pfets between the sink and the sink pair, each under or over the devices it drives
    # The subtraction's source stands over its diode, the fold under the pair, the fold's cascode
    # between the fold and the lift's diode, and the lift's outputs over the sink's diode.
    lift_fold = ([alternate("XSB_*", "PS", "VIN", "SINKBIAS")] + parts("XKF_*", "PB", "VIN", "LIFTFOLD")
                 + [single("XKC", "PC", "LIFTFOLD", "LIFTDIODE")])
    lift_outputs = (parts("XLP_*", "PB", "VIN", "LIFTMIRROR")
                    + [single("XLD", "LIFTMIRROR", "VIN", "LIFTMIRROR"), alternate("XLS_*", "LIFTMIRROR", "VIN", "SINKGATE"),
                       alternate("XLG_*", "LIFTMIRROR", "VIN", "GATE"), single("XLQ", "LIFTSINK", "VIN", "LIFTSINK"),
                       single("XLR", "LIFTSINK", "VIN", "GATE")])
    lift_row = [TAP] + pack(lift_fold) + [TAP] + pack(lift_outputs) + [TAP]

    # Output sink's pair, dummy A B B A dummy, between its tails, the units of both tails alternating
    # The fold's catch stands next to the pair, and the lift's diode and mirror between the pair and
    # its right tails, over the lift's pfets. Both tails keep their common centroid. The large
    # boost's sink stands at the end, split about its degenerated diode, in one run with the right tails.
    sink_a, sink_b = single("XKA_*", "INN", "SINKA", "VIN"), single("XKB_*", "INP", "SINKB", "LIFTFOLD")
    sink_dummy = dummy("XKA_*")
    tails = pack([unit for pair in zip(halves("XKT_*", "IB", "VSS", "SINKA"), halves("XKU_*", "IB", "VSS", "SINKB"))
                  for unit in pair])
    sink_pair = [sink_a, sink_b, sink_b, sink_a] * (schematic.count("XKA_*") // 2)
    large = flanked("XBL_*", "BOOSTLARGE", "BOOSTSOURCE", "GATE",
                    alternate("XBD2_*", "BOOSTLARGE", "BOOSTDIODE", "BOOSTLARGE"))
    lift_mirror = parts("XKM_*", "LIFTDIODE", "VSS", "LIFTMIRROR", 2)
    lift_diode = ([single("XKI", "READY", "VSS", "LIFTDIODE")] + lift_mirror[:1]
                  + [single("XKD", "LIFTDIODE", "VSS", "LIFTDIODE")] + lift_mirror[1:])
    catch = [single("XKS", "VIN", "LIFTFOLD", "VIN")]
    sink_pair_row = ([TAP] + tails + [TAP, sink_dummy] + sink_pair + [sink_dummy] + catch + [TAP] + lift_diode + [TAP]
                     + tails[::-1] + large + [TAP])

    # Input pair, dummy A B B A dummy, and the small comparator's pair, B A B A B dummy
    # The small comparator shares the input pair's right dummy.
    wide_dummy, narrow_dummy = dummy("XM1_*"), dummy("XBA1_*")
    inn, inp = single("XM1_*", "INN", "TAIL", "FL"), single("XM2_*", "INP", "TAIL", "FR")
    small_a, small_b = single("XBA1_*", "INN", "TAILSMALL", "FOLDSMALL"), single("XBB1_*", "INP", "TAILSMALL", "VIN")
    pair_row = [TAP, wide_dummy, inn, inp, inp, inn, wide_dummy, small_b, small_a, small_b, small_a, small_b,
                narrow_dummy, TAP]

    # Load mirror, lower half of its cross-quad, and the large comparator's pair, dummy A B B A dummy
    # The tap in the middle of the pair also keeps the small comparator below within 15 um of a p tap (LU.2).
    mn1, mn2 = single("XMN1_*", "ML", "VSS", "ML"), single("XMN2_*", "ML", "VSS", "GATE")
    large_a, large_b = single("XBA2_*", "INN", "TAILLARGE", "FOLDLARGE"), single("XBB2_*", "INP", "SHIFT", "VIN")
    mirror_low = [TAP, mn1, mn2, TAP, narrow_dummy, large_a, large_b, TAP, large_b, large_a, narrow_dummy, TAP]

    # Load mirror's upper half, then the clamp and small boost sinks split about their diodes
    clamp = flanked("XCK_*", "CLAMP", "VSS", "GATE", single("XCD", "CLAMP", "VSS", "CLAMP"))
    small = flanked("XBS_*", "BOOSTSMALL", "VSS", "GATE", single("XBD1", "BOOSTSMALL", "VSS", "BOOSTSMALL"))
    mirror_high = ([TAP, mn2, mn1, TAP] + clamp + [TAP] + small + [TAP]
                   + [single("XIN", "READY", "VSS", "HOLDB"), TAP])

    # Split the tail's four units into a fixed pair and a switched pair
    # Both pairs in the bias row would make it some 21 um wider than the widest row, and the
    # block as much wider. So the fixed pair stands in the bias row and the switched pair in the
    # sense row below it, next to its switch and the range inverter's nfet.
    fixed_tail = alternate("XNT_*", "IB", "TAIL", "VSS", 2)
    switched_tail = dataclasses.replace(fixed_tail, stripes=["TAIL", "VSS", "TAILSWITCHED"])

    # Sense mirror symmetric about its middle, then the two bias stacks and the switched tail
    # Half of the diode's units stand at each end, and an output's odd unit stands in the middle.
    diode = halves("XSD_*", "SENSE", "VSS", "SENSE")
    outputs = [("XTA_*", "TAIL"), ("XFA_*", "ADAPT")]
    side = diode[:(len(diode) + 1) // 2]
    for name, drain in outputs:
        side += halves(name, "SENSE", "VSS", drain)
    side += diode[(len(diode) + 1) // 2:]
    middle = [single(name, "SENSE", "VSS", drain) for name, drain in outputs if schematic.count(name) % 2]
    sense_row = ([TAP] + side + middle + side[::-1] + [TAP]
                 + [series("XSS_*", "IB", "SENSE", "VSS"), series("XRS_*", "IB", "REPLICA", "VSS"), TAP]
                 + [switched_tail, single("XNTS", "RANGEHIGH", "TAILSWITCHED", "TAIL"),
                    single("XRANGEN", "VSEL", "VSS", "RANGEHIGH"), TAP])

    # Bias mirror with its diode in the middle
    # The tail's fixed pair of units stands where the single tail stood.
    def bias(name, drain):
        return single(name, "IB", "VSS", drain)
    large_tail, small_tail = bias("XBT2_*", "TAILLARGE"), bias("XBT1_*", "TAILSMALL")
    bias_row = [TAP, large_tail, small_tail, bias("XNC", "PC"), bias("XNP", "PB"), TAP, fixed_tail, TAP,
                bias("XNB", "IB"), TAP, large_tail, bias("XNS", "PS"), bias("XRY", "READY"), small_tail, large_tail,
                TAP]

    # Fixed and adaptive folding sources with their diodes, common-centroid about the middle tap
    # The taps between the groups keep every p diffusion within 15 um of an n tap (LU.3).
    fold_left = (halves("XPA_*", "ADAPT", "VIN", "ADAPT") + halves("XPFA1_*", "ADAPT", "VIN", "FL")
                 + halves("XPFA2_*", "ADAPT", "VIN", "FR") + [TAP] + halves("XPF1_*", "PB", "VIN", "FL")
                 + halves("XPF2_*", "PB", "VIN", "FR") + halves("XPB_*", "PB", "VIN", "PB"))
    fold_row = [TAP] + fold_left + [TAP] + fold_left[::-1] + [TAP]

    # Cascodes, their bias stack and the small pfets, then sense, replica and the range inverter's pfet
    # The sense stack and the clamp replica are fingers of the pass device's own size, side by side.
    cascode_row = ([TAP, chain(["XPC1", "XPC2", "XPC3", "XPC4"], "PC", "VIN", "PC"), single("XCS1", "PC", "FL", "ML"),
                    single("XCS2", "PC", "FR", "GATE"), single("XHE", "EN", "VIN", "GATE"),
                    single("XHB", "HOLDB", "VIN", "GATE"), single("XIP", "READY", "VIN", "HOLDB"),
                    alternate("XSL_*", "PC", "VIN", "SENSESOURCE"), single("XBC1", "PC", "FOLDSMALL", "BOOSTSMALL"),
                    single("XBC2", "PC", "FOLDLARGE", "BOOSTLARGE"), single("XCW", "REPLICA", "CLAMPSOURCE", "CLAMP"),
                    TAP, series("XSN_*", "GATE", "SENSESOURCE", "SENSE"), alternate("XRP_*", "GATE", "VIN", "REPLICA"),
                    TAP, single("XRANGEP", "VSEL", "VIN", "RANGEHIGH"), TAP])

    # Switched-source mirror with its diodes in the middle, and the weak pull-up's two fingers about a tap
    # A tap between the 20 um fingers keeps their diffusion within 15 um of an n tap (LU.3).
    def switched(name, drain):
        return single(name, "PS", "VIN", drain)
    large_fold = parts("XBF2_*", "PS", "VIN", "FOLDLARGE", 2)
    switched_row = ([TAP] + large_fold[:1] + [switched("XBF1", "FOLDSMALL"), switched("XPS_*", "PS"),
                                              switched("XCL", "CLAMPSOURCE"), switched("XPS_*", "PS")]
                    + large_fold[1:] + [TAP, single("XWK1", "VSS", "VIN", "WEAK"), TAP,
                                        single("XWK2", "VSS", "WEAK", "READY"), TAP])

    return [Row("output sink and its subtraction", "p", sink_row, {"VOUT": STRAP_WIDTH, "VSS": STRAP_WIDTH}),
            Row("lift's sources and mirror", "n", lift_row),
            Row("sink pair, tails, lift diode and large boost sink", "p", sink_pair_row),
            Row("input pair and small comparator", "p", pair_row),
            Row("load mirror and large comparator", "p", mirror_low),
            Row("load mirror, clamp and small boost sink", "p", mirror_high),
            Row("sense mirror and stacks", "p", sense_row),
            Row("bias mirror", "p", bias_row),
            Row("folding sources", "n", fold_row),
            Row("cascodes, sense and replica", "n", cascode_row),
            Row("switched sources and weak pull-up", "n", switched_row)]


def span(device):
    """Return the length in um of a device's diffusion along its row."""
    space = (devices.CONTACT + 2 * devices.CONTACT_TO_GATE) / 1000
    end = (devices.DIFF_OVER_CONTACT + devices.CONTACT + devices.CONTACT_TO_GATE) / 1000
    return device.fingers * (device.l + space) - space + 2 * end


def between(items):
    """Put a tap between each two items."""
    joined = []
    for item in items:
        joined += [TAP, item] if joined else [item]
    return joined


def pack(items):
    """Put a tap between two items wherever the run since the last tap would pass LATCHUP_RUN."""
    packed, run = [], 0.0
    for item in items:
        length = span(item) + ITEM_GAP
        if packed and run + length > LATCHUP_RUN:
            packed.append(TAP)
            run = 0.0
        packed.append(item)
        run += length
    return packed


def check_units(plan, schematic):
    """Refuse a plan that draws another number of units than the schematic has.

    The resistor strings and the Miller capacitor are drawn apart from the rows, from the
    schematic's count and sizes, so they are counted as the schematic has them.
    """
    drawn = {name: schematic.count(name) for name, _, _ in STRINGS}
    drawn.update((name, 1) for name in MIM_UNITS)
    for row in plan:
        for item in row.items:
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


@dataclasses.dataclass
class Track:
    """One net's met2 track in a channel: its middle y, its span in x, and its width, in um."""

    y: float
    width: float
    left: float = None
    right: float = None


class Block:
    """The cell, its tracks by channel and net, and the met1 stubs that reach them."""

    def __init__(self):
        self.cell = gdstk.Cell(CELL)
        self.tracks = {}
        self.stubs = []
        self.metal3 = []

    def add_channel(self, index, base, nets, widths=None):
        """Reserve one track for each net above base, as wide as widths gives, and return the channel's top."""
        widths = widths or {}
        space = TRACK_PITCH - TRACK_WIDTH
        edge = base + CHANNEL_MARGIN - TRACK_WIDTH / 2
        for net in nets:
            width = widths.get(net, TRACK_WIDTH)
            self.tracks[(index, net)] = Track(devices.snap(edge + width / 2), width)
            edge += width + space
        return edge - space + CHANNEL_MARGIN - TRACK_WIDTH / 2

    def reach(self, index, net, x):
        """Stretch a track to x and return its y."""
        track = self.tracks[(index, net)]
        track.left = x if track.left is None else min(track.left, x)
        track.right = x if track.right is None else max(track.right, x)
        return track.y

    def drop(self, pin, net, index):
        """Note a met1 stub from a pin to its net's track in a channel, drawn once the channel is placed."""
        self.stubs.append((pin, net, index))

    def draw_stubs(self):
        """Draw every stub, with a via up to met2 at its track, or a column of vias across a strap.

        A stub from the row below and one from the row above can land on a shared net's track
        closer than their vias may stand. The later one then takes no via and joins the earlier
        one's pads on met1.
        """
        half = STUB_WIDTH / 2
        pad = devices.STACK_PAD["met1"] / 1000
        landed = {}
        for pin, net, index in sorted(self.stubs, key=lambda stub: stub[0].center[0]):
            x = devices.snap(pin.center[0])
            self.reach(index, net, x)
            ys = strap_rows(self.tracks[(index, net)])
            far = max(ys, key=lambda row: abs(row - pin.center[1]))
            devices.rectangle(self.cell, "met1", x - half, pin.center[1], x + half, far)
            last = landed.get((index, net))
            if last is not None and x - last < MERGE_DISTANCE:
                for row in ys:
                    devices.rectangle(self.cell, "met1", last - pad / 2, row - pad / 2, x + pad / 2, row + pad / 2)
                continue
            landed[(index, net)] = x
            for row in ys:
                devices.via_stack(self.cell, x, row, "met1", "met2")

    def draw_tracks(self):
        """Draw every track as one met2 rectangle."""
        half = TRACK_WIDTH / 2
        for (_, net), track in sorted(self.tracks.items()):
            if track.left is None:
                raise ValueError(f"track of {net} joins nothing")
            devices.rectangle(self.cell, "met2", track.left - half, track.y - track.width / 2, track.right + half,
                              track.y + track.width / 2)

    def trunk(self, net, x):
        """Join every track of a net by a met3 trunk at x, note it in metal3, and return the trunk's Pin."""
        ys = []
        for (index, name) in list(self.tracks):
            if name == net:
                y = self.reach(index, net, x)
                devices.via_stack(self.cell, x, y, "met2", "met3")
                ys.append(y)
        half = TRUNK_WIDTH / 2
        pin = devices.rectangle(self.cell, "met3", x - half, min(ys) - half, x + half, max(ys) + half)
        self.metal3.append(pin.box)
        return pin

    def local_trunk(self, net, limit):
        """Join every track of a net by a met3 trunk between x = 0 and limit, where it lengthens the tracks least.

        The trunk keeps TRUNK_SPACE from every met3 noted in metal3. Of the places that lengthen
        the tracks equally, the one nearest the middle of the tracks wins.
        """
        tracks = [track for (_, name), track in self.tracks.items() if name == net]
        half = TRUNK_WIDTH / 2
        clear = half + TRUNK_SPACE - 1e-6
        low = min(track.y for track in tracks) - clear
        high = max(track.y for track in tracks) + clear
        middle = sum(track.left + track.right for track in tracks) / (2 * len(tracks))

        def free(x):
            return all(box[3] <= low or box[1] >= high or box[2] <= x - clear or box[0] >= x + clear
                       for box in self.metal3)

        def lengthening(x):
            return round(sum(max(0.0, track.left - x, x - track.right) for track in tracks), 3)

        places = [devices.snap(index * TRUNK_STEP) for index in range(round(limit / TRUNK_STEP) + 1)]
        x = min((place for place in places if free(place)),
                key=lambda place: (lengthening(place), abs(place - middle)))
        print(f"amplifier: local trunk of {net} at x {x:.2f}, tracks lengthened by {lengthening(x):.2f} um")
        return self.trunk(net, x)


def strap_rows(track):
    """Return the y of each via across a track, one on a plain track and a column across a strap."""
    if track.width <= TRACK_WIDTH:
        return [track.y]
    count = int((track.width - 2 * STRAP_PAD_MARGIN) / STRAP_VIA_PITCH + 1e-6) + 1
    first = track.y - (count - 1) * STRAP_VIA_PITCH / 2
    return [devices.snap(first + index * STRAP_VIA_PITCH) for index in range(count)]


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


def draw_strings(block, schematic, strings, left, channel):
    """Draw resistor strings side by side between two dummy units, each from its first net to its last.

    strings lists (array name, first net, last net). left is the x of the left tap. The strings
    stand on the channel given, and each end reaches the track of its net in the highest
    channel at or below it. The taps reach down to the lowest of those channels and join the
    given channel's VSS track. Returns the right edge of the right tap's implant.
    """
    cell = block.cell

    # Find each string's units and the track of each end
    units, ends = [], []
    for name, first, last in strings:
        model, width, length = schematic.size(name)
        if model != "sky130_fd_pr__res_high_po" or width != devices.RES_WIDTH / 1000:
            raise ValueError(f"{name} is drawn as res_high_po units 1.41 um wide, not {model} w={width}")
        count = schematic.count(name)
        ends.append((len(units) + 1, first, len(units) + count, last))
        units += [length] * count
        print(f"amplifier: string {name} from {first} to {last}, units {count}, l = {length} um")
    held = {}
    for _, first, _, last in ends:
        for net in (first, last, "VSS"):
            held[net] = max(index for index in range(channel + 1) if (index, net) in block.tracks)
    ys = [block.tracks[(index, net)].y for net, index in held.items()]
    bottom = devices.snap(max(ys) + STRING_OVER_TRACKS)

    # Draw every unit and a dummy at each end, each in the length of its neighbour
    units = [units[0]] + units + [units[-1]]
    start = x = devices.snap(left + devices.TAP_WIDTH / 1000 + STRING_TAP_GAP)
    heads = {"bottom": [], "top": []}
    top = bottom
    for length in units:
        shape = devices.resistor(cell, length, x, bottom, units=1, gap=STRING_GAP)
        for end in heads:
            heads[end] += shape[end]
        top = max(top, shape.outline[3])
        x = devices.snap(x + devices.RES_WIDTH / 1000 + STRING_GAP)

    # Cover all units with one region of rpm, psdm and npc
    # Units drawn one by one leave gaps in psdm and npc between them, narrower than those layers' spacing.
    poly_top = top - devices.RPM_OVER_POLY / 1000
    poly_right = x - STRING_GAP
    for layer, margin in (("rpm", devices.RPM_OVER_POLY), ("psdm", devices.PSDM_OVER_POLY),
                          ("npc", devices.NPC_OVER_POLY)):
        margin /= 1000
        devices.rectangle(cell, layer, start - margin, bottom - margin, poly_right + margin, poly_top + margin)

    # Draw a substrate tap each side, from below the lowest track to the strings' top
    tap_bottom = devices.snap(min(ys) - STRING_TAP_BELOW)
    tap_length = devices.snap(top - tap_bottom)
    taps = [devices.tap(cell, "p", left, tap_bottom, tap_length, vertical=True),
            devices.tap(cell, "p", devices.snap(poly_right + STRING_TAP_GAP), tap_bottom, tap_length, vertical=True)]

    # Join each string's units in order
    # Odd units of a string join their right neighbour at the top and even units at the bottom,
    # so the string meanders.
    for first, _, last, _ in ends:
        for unit in range(first, last):
            head, next_head = heads["top" if (unit - first) % 2 == 0 else "bottom"][unit:unit + 2]
            devices.rectangle(cell, "met1", head.box[0], head.box[1], next_head.box[2], head.box[1] + 0.5)

    # Tie the dummies' heads to the taps
    for end in ("bottom", "top"):
        first, last = heads[end][0], heads[end][-1]
        devices.rectangle(cell, "met1", taps[0]["tap"][0].box[0], first.box[1], first.box[2], first.box[1] + 0.5)
        devices.rectangle(cell, "met1", last.box[0], last.box[1], taps[1]["tap"][0].box[2], last.box[1] + 0.5)

    # Take each end down to its track
    # A string of odd count ends at the top, so its last unit comes down on met3 past the other heads.
    for first, first_net, last, last_net in ends:
        last_end = "bottom" if (last - first) % 2 else "top"
        for net, head in ((first_net, heads["bottom"][first]), (last_net, heads[last_end][last])):
            x = devices.snap(head.center[0])
            y = block.reach(held[net], net, x)
            if head.center[1] > bottom + (top - bottom) / 2:
                devices.via_stack(cell, x, head.center[1], "met1", "met3")
                devices.via_stack(cell, x, y, "met2", "met3")
                devices.rectangle(cell, "met3", x - 0.25, y, x + 0.25, head.center[1])
                continue
            devices.rectangle(cell, "met1", x - 0.25, y, x + 0.25, head.box[1] + 0.5)
            devices.via_stack(cell, x, y, "met1", "met2")

    # Tie both taps to the channel's VSS track
    for side in taps:
        x = devices.snap(side["tap"][0].center[0])
        devices.via_stack(cell, x, block.reach(held["VSS"], "VSS", x), "met1", "met2")
    return taps[1].outline[2]


def draw_sink_output(block, channel, plate):
    """Take the sink's VOUT strap over a via array to a met3 trunk that joins the capacitor's bottom plate.

    plate is the box of the bottom plate. Returns the Pin of the trunk.
    """
    cell = block.cell
    strap = block.tracks[(channel, "VOUT")]
    rows = strap_rows(strap)
    span = rows[-1] - rows[0]
    right = devices.snap(strap.right + STRAP_VIA_PITCH + span)
    columns = [devices.snap(right - index * STRAP_VIA_PITCH) for index in range(len(rows))]
    block.reach(channel, "VOUT", right)
    for x in columns:
        for y in rows:
            devices.via_stack(cell, x, y, "met2", "met3")
    half = strap.width / 2
    return devices.rectangle(cell, "met3", min(columns) - 0.25, strap.y - half, plate[0] + 0.1, strap.y + half)


def main():
    """Draw the amplifier and write its GDS."""
    block = Block()
    cell = block.cell
    schematic = read_schematic()
    plan = rows(schematic)
    check_units(plan, schematic)

    # Reserve the channels, one below each row and one above the last
    tap_nets = [("VSS" if row.tap == "p" else "VIN") for row in plan]
    nets = [row_nets(row.items, net) for row, net in zip(plan, tap_nets)]
    channels = []
    for index in range(len(plan) + 1):
        below = nets[index - 1][0] if index > 0 else []
        above = nets[index][1] if index < len(plan) else []
        channels.append(channel_nets(below, above))

    # Draw the rows from the bottom, each above its channel
    base = 0.0
    wells = []
    right = 0.0
    for index, row in enumerate(plan):
        print(f"amplifier: drawing row {index + 1}, {row.name}, {len(channels[index])} tracks below")
        widths = plan[index - 1].straps if index > 0 else {}
        channel_top = block.add_channel(index, base, channels[index], widths)
        y = devices.snap(channel_top + ROW_OVER_CHANNEL)
        top, row_right = draw_row(block, row.items, row.tap, y, index, index + 1)
        print(f"amplifier: row spans y {y:.2f} to {top:.2f}, x to {row_right:.2f}")
        right = max(right, row_right)
        if row.tap == "n" and wells and wells[-1][2] == index - 1:
            wells[-1] = (wells[-1][0], top + NWELL_MARGIN, index)
        elif row.tap == "n":
            wells.append((y - NWELL_UNDER_ROW, top + NWELL_MARGIN, index))
        base = top
    block.add_channel(len(plan), base, channels[-1], plan[-1].straps)
    block.draw_stubs()

    # Cover each run of adjacent pfet rows with one nwell
    for bottom, top, _ in wells:
        devices.rectangle(cell, "nwell", -NWELL_MARGIN, bottom, right + NWELL_MARGIN, top)

    # Draw the resistor strings right of the rows, on the lowest channel that every end's track reaches
    ends = [net for _, first, last in STRINGS for net in (first, last) if net != "VSS"]
    stand = max(min(index for index, held in enumerate(channels) if net in held) for net in ends)
    string_right = draw_strings(block, schematic, STRINGS, devices.snap(right + STRING_CLEARANCE), stand)

    # Join each net's tracks across channels
    print("amplifier: joining channels with met3 trunks")
    spread = {}
    for index, channel in enumerate(channels):
        for net in channel:
            spread.setdefault(net, []).append(index)
    trunks = {}
    for net, used in spread.items():
        if len(used) > 1 and net not in LOCAL_NETS:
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
    # The drop stays within the trunk, because a small capacitor's top plate can end below the
    # trunk's lowest channel.
    upper = capacitor["top"][0]
    gate_trunk = trunks["GATE"]
    gate_x = gate_trunk.center[0]
    gate_y = devices.snap(max(gate_trunk.box[1] + 0.25, min(gate_trunk.box[3] - 0.25, plate[3] - 5.0)))
    devices.via_stack(cell, gate_x, gate_y, "met3", "met4")
    devices.rectangle(cell, "met4", gate_x - 0.25, gate_y - 0.25, upper.box[0] + 0.5, gate_y + 0.25)

    # Join the output sink's VOUT strap to the bottom plate
    print("amplifier: joining the output sink to the bottom plate")
    sink = next(index for index, row in enumerate(plan) if "VOUT" in row.straps) + 1
    output = draw_sink_output(block, sink, plate)
    print(f"amplifier: VOUT trunk {output.box[3] - output.box[1]:.2f} um wide, "
          f"{output.box[2] - output.box[0]:.2f} um long")
    block.metal3.append(output.box)

    # Join the lift and sink chain's tracks beside their devices, clear of the output's met3
    for net in LOCAL_NETS:
        if len(spread.get(net, [])) > 1:
            block.local_trunk(net, right)

    block.draw_tracks()

    # Label the ports
    # VSS is labelled on the sink's strap, where the sink's current leaves the block.
    print("amplifier: labelling the ports")
    for net in ("VIN", "IB"):
        devices.label(cell, net, "met3", *trunks[net].center)
    ground = block.tracks[(sink, "VSS")]
    devices.label(cell, "VSS", "met2", ground.right, ground.y)
    for net in ("INP", "INN", "EN", "VSEL"):
        index = next(i for i, channel in enumerate(channels) if net in channel)
        track = block.tracks[(index, net)]
        devices.label(cell, net, "met2", track.left, track.y)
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
