"""Error amplifier layout"""

import dataclasses
import pathlib

import gdstk

from . import devices

CELL = "lias_amplifier"
OUTPUT = pathlib.Path("build/gds") / f"{CELL}.gds"

NFET = "sky130_fd_pr__nfet_01v8"
LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"

# Space the items of a row from one outline to the next diffusion, in um
ITEM_GAP = 0.65

# Lay out the wiring channels, in um
# Each channel holds one met2 track for each net, with met1 stubs from the stripes below
# and from the gate bars above.
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.37
STUB_WIDTH = 0.23
CHANNEL_MARGIN = 0.5
ROW_OVER_CHANNEL = 0.75

# Lay out the met3 trunks that join a net's tracks across channels, in um
TRUNK_X0 = 1.0
TRUNK_PITCH = 1.0
TRUNK_WIDTH = 0.5

# Place the Miller capacitor right of the rows, in um
MIM_SIDE = 35
MIM_GAP = 1.0
MIM_Y = 1.0
MIM_CLEARANCE = 4.0

# Cover the pfet rows and their gate bars with one nwell, in um
NWELL_MARGIN = 0.5
NWELL_UNDER_ROW = 1.0


@dataclasses.dataclass
class Device:
    """One MOS shape: gate net, and the net of each stripe from the left (None leaves it open)."""

    name: str
    model: str
    w: float
    l: float
    gate: str
    stripes: list
    fingers: int = 1


TAP = "tap"


def single(name, model, w, l, gate, source, drain):
    """Return a one-finger device."""
    return Device(name, model, w, l, gate, [source, drain])


def alternate(name, model, w, l, gate, source, drain, fingers):
    """Return a multi-finger device whose stripes alternate between source and drain."""
    return Device(name, model, w, l, gate, [source if index % 2 == 0 else drain for index in range(fingers + 1)],
                  fingers)


def rows():
    """Return the rows from the bottom, each a name, a tap kind and its items from the left."""

    # Input pair, dummy A B B A dummy, and the steering pair
    dummy = single("dummy", LVT, 4, 4, "VSS", "VSS", "VSS")
    inn = single("XM1", LVT, 4, 4, "INN", "TAIL", "FL")
    inp = single("XM2", LVT, 4, 4, "INP", "TAIL", "FR")
    pair = [TAP, dummy, inn, inp, inp, inn, dummy, TAP,
            single("XSG", LVT, 2.5, 0.5, "INP", "STEER", "GATE"),
            single("XSV", LVT, 2.5, 0.5, "VOUT", "STEER", "VIN"), TAP]

    # Load mirror and detector replicas, two fingers each, common-centroid over two rows
    def mirror(name, drain):
        return single(name, NFET, 1.5, 12, "ML", "VSS", drain)
    rd, mn1, mn2, ru = mirror("XRD", "BD"), mirror("XMN1", "ML"), mirror("XMN2", "GATE"), mirror("XRU", "BU")
    mirror_low = [TAP, rd, mn1, TAP, mn2, ru, TAP]
    mirror_high = [TAP, ru, mn2, TAP, mn1, rd, TAP]

    # Bias mirror with its diode in the middle and the hold inverter's nfet
    def bias(name, drain):
        return single(name, NFET, 2, 4, "IB", "VSS", drain)
    bias_row = [TAP, bias("XNC", "PC"), bias("XNP", "PB"), TAP, bias("XNB", "IB"), TAP, bias("XNT", "TAIL"),
                bias("XRY", "READY"), TAP, single("XIN", NFET, 0.42, 0.5, "READY", "VSS", "HOLDB"),
                TAP]

    # Boost mirror, nine units either side of its diode, and the lift's nfet mirror
    boost = alternate("XMD2", NFET, 1, 0.5, "SD", "VSS", "STEER", 9)
    lift_sink = Device("XMU1", NFET, 1, 1, "BU", ["VSS", "SU", "VSS", "BU"], 3)
    boost_row = [TAP, boost, single("XDD2", NFET, 1, 0.5, "SD", "VSS", "SD"), boost, TAP, lift_sink, TAP]

    # Folding sources, diode and detector sources on PB, common-centroid about the middle tap
    def source(name, w, drain):
        return single(name, PFET, w, 4, "PB", "VIN", drain)
    fold_left = [ source("XTD", 7.25, "BD"), source("XPF1", 4.5, "FL"),
                 source("XPF2", 4.5, "FR"), source("XPB", 3, "PB")]
    fold_right = [source("XPB", 3, "PB"), source("XPF2", 4.5, "FR"), source("XPF1", 4.5, "FL"),
                  source("XTU", 3.5, "BU")]
    fold_row = [TAP] + fold_left + [TAP] + fold_right + [TAP]

    # Cascode bias stack, cascodes, gate holds, detector inverter, boost detector mirror and lift mirror
    lift = alternate("XMU2", PFET, 1, 0.5, "SU", "VIN", "GATE", 7)
    detector = alternate("XMD1", PFET, 1, 1, "BD", "VIN", "SD", 5)
    cascode_row = [TAP, Device("XPC", PFET, 0.42, 0.18, "PC", ["VIN", None, None, None, "PC"], 4),
                   single("XCS1", PFET, 4, 0.18, "PC", "FL", "ML"), single("XCS2", PFET, 4, 0.18, "PC", "FR", "GATE"),
                   single("XHE", PFET, 2, 0.18, "EN", "VIN", "GATE"), single("XHB", PFET, 2, 0.18, "HOLDB", "VIN", "GATE"),
                   single("XIP", PFET, 1, 0.5, "READY", "VIN", "HOLDB"),
                   TAP, detector, single("XDD1", PFET, 1, 1, "BD", "VIN", "BD"), detector, TAP,
                   lift, single("XDU2", PFET, 1, 0.5, "SU", "VIN", "SU"), lift, TAP]

    # Weak pull-up of the bias detector, two series fingers sharing WEAK
    weak_row = [TAP, Device("XWK", PFET, 0.42, 20, "VSS", ["VIN", None, "READY"], 2), TAP]

    return [("input pair", "p", pair), ("load mirror, lower", "p", mirror_low),
            ("load mirror, upper", "p", mirror_high), ("bias mirror", "p", bias_row),
            ("boost mirror", "p", boost_row), ("folding sources", "n", fold_row),
            ("cascodes", "n", cascode_row), ("weak pull-up", "n", weak_row)]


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


def main():
    """Draw the amplifier and write its GDS."""
    block = Block()
    cell = block.cell
    plan = rows()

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
        print(f"amplifier: drawing row {index + 1}, {name}")
        channel_top = block.add_channel(index, base, channels[index])
        y = devices.snap(channel_top + ROW_OVER_CHANNEL)
        top, row_right = draw_row(block, items, kind, y, index, index + 1)
        right = max(right, row_right)
        if kind == "n":
            well_bottom = y - NWELL_UNDER_ROW if well_bottom is None else well_bottom
            well_top = top + NWELL_MARGIN
        base = top
    block.add_channel(len(plan), base, channels[-1])
    block.draw_stubs()

    # Cover the pfet rows with one nwell
    devices.rectangle(cell, "nwell", -NWELL_MARGIN, well_bottom, right + NWELL_MARGIN, well_top)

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
    mim_x = devices.snap(right + MIM_CLEARANCE)
    capacitor = devices.mim(cell, MIM_SIDE, MIM_SIDE, x=mim_x, y=MIM_Y, columns=2, rows=2, gap=MIM_GAP)
    plate = capacitor.outline

    # Take VOUT from its track to the bottom plate
    vout_x = devices.snap(plate[0] - 1.5)
    vout_y = block.reach(0, "VOUT", vout_x)
    devices.via_stack(cell, vout_x, vout_y, "met2", "met3")
    devices.rectangle(cell, "met3", vout_x - 0.25, vout_y - 0.25, plate[0] + 0.5, vout_y + 0.25)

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
