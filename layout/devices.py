"""Shared device shapes"""

import dataclasses

import gdstk

# Map each drawn layer to its GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "rpm": (86, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
}

# Magic reads a text on datatype 5 of li1 or a metal as a label of the shape under it.
LABEL_DATATYPE = 5

MOS_MODELS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8": "p",
}

# Stack the metals from li1 up
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}

# Size and space the cuts, in nm
CUT_SIZE = {"licon": 170, "mcon": 170, "via": 150, "via2": 200, "via3": 200}
CUT_SPACE = {"licon": 170, "mcon": 190, "via": 170, "via2": 200, "via3": 200}

# Size the square pads of a via stack, in nm
# The met3 and met4 pads are 0.5 um because of their 0.24 um2 minimum area.
STACK_PAD = {"li": 250, "met1": 320, "met2": 370, "met3": 500, "met4": 500}

# Lay out the MOS, in nm
CONTACT = 170
CONTACT_TO_GATE = 80
DIFF_OVER_CONTACT = 60
GATE_EXTENSION = 130
BAR_HEIGHT = 330
POLY_OVER_CONTACT = 80
NPC_OVER_CONTACT = 100
LI_OVER_CONTACT = 80
MET1_OVER_MCON_SIDE = 30
MET1_OVER_MCON_END = 60
MIN_STRIP_LENGTH = 370
IMPLANT_OVER_DIFF = 125
NWELL_OVER_DIFF = 180
NWELL_MIN_WIDTH = 840
LVTN_OVER_DIFF = 180

# Stand the gate bars 0.16 um off the diffusion, because Magic wants poly licons
# 0.235 um from p diffusion (licon.9 + psdm.5a).
BAR_GAP = 160

# Lay out the taps, in nm
TAP_WIDTH = 290
TAP_OVER_CONTACT_END = 120
RING_CORNER_CLEARANCE = 130

# Lay out the poly resistor at the kit's characterised width, in nm
RES_WIDTH = 1410
RES_HEAD = 2080
RES_SLOT = (190, 2000)
RES_SLOT_X = (255, 965)
RPM_OVER_POLY = 200
PSDM_OVER_POLY = 110
NPC_OVER_POLY = 95

# Lay out the MIM capacitor, in nm
MET3_OVER_CAPM = 200
CAPM_OVER_VIA3 = 250
MET4_INSIDE_CAPM = 100
MIM_STRIP = 1000


@dataclasses.dataclass(frozen=True)
class Pin:
    """A terminal of a shape, a rectangle (x0, y0, x1, y1) in um on a named layer."""

    layer: str
    box: tuple

    @property
    def center(self):
        """Return (x, y) of the middle of the rectangle, in um."""
        x0, y0, x1, y1 = self.box
        return ((x0 + x1) / 2, (y0 + y1) / 2)


@dataclasses.dataclass(frozen=True)
class Shape:
    """What a drawing function returns, its terminals by name and its outline in um.

    terminals maps each name to a list of Pin, one for each piece of that terminal.
    shape["drain"] is short for shape.terminals["drain"]. outline is the box
    (x0, y0, x1, y1) around every layer that the shape drew, wells and implants
    included.
    """

    terminals: dict
    outline: tuple

    def __getitem__(self, name):
        return self.terminals[name]


def nm(value):
    """Return um as whole nm, and refuse a value off the 5 nm manufacturing grid."""
    whole = round(value * 1000)
    if abs(whole - value * 1000) > 1e-3 or whole % 5:
        raise ValueError(f"{value} um is off the 5 nm manufacturing grid")
    return whole


def snap(value):
    """Return um rounded to the nearest point of the 5 nm grid."""
    return round(value * 200) / 200


def _um(box):
    return tuple(round(value / 1000, 3) for value in box)


def _box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def _bound(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def rectangle(cell, layer, x0, y0, x1, y1):
    """Add a rectangle on a layer named in LAYERS, its corners in um snapped to the grid.

    Returns the Pin of the rectangle, so that a wire can stand in for a terminal.
    """
    left, right = sorted((snap(x0), snap(x1)))
    bottom, top = sorted((snap(y0), snap(y1)))
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((left, bottom), (right, top), layer=number, datatype=datatype))
    return Pin(layer, (left, bottom, right, top))


def label(cell, text, layer, x, y):
    """Add the port label text on layer li, met1, met2, met3 or met4 at (x, y) um.

    The text goes on the layer's datatype 5. Put it over a shape of that layer in
    the top cell, as sign-off reads labels there only.
    """
    number, _ = LAYERS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=LABEL_DATATYPE))


def _cut_positions(start, end, size, space):
    """Return the lower edges of the most cuts that fit in [start, end], centred on the grid."""
    count = (end - start - size) // (size + space) + 1
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = start + (end - start - used) // 10 * 5
    return [first + index * (size + space) for index in range(count)]


def _cuts(cell, layer, x0, y0, x1, y1, space=None):
    """Fill a box with an array of square cuts and return the array's bounding box."""
    size = CUT_SIZE[layer]
    space = CUT_SPACE[layer] if space is None else space
    xs = _cut_positions(x0, x1, size, space)
    ys = _cut_positions(y0, y1, size, space)
    if not xs or not ys:
        raise ValueError(f"no {layer} fits in {_um((x0, y0, x1, y1))}")
    for x in xs:
        for y in ys:
            _box(cell, layer, x, y, x + size, y + size)
    return (xs[0], ys[0], xs[-1] + size, ys[-1] + size)


def _stretch(low, high, length):
    """Widen [low, high] about its middle to at least length, on the grid."""
    if high - low >= length:
        return low, high
    extra = (length - (high - low) + 9) // 10 * 5
    return low - extra, high + extra


def _contact_column(cell, x, y0, y1):
    """Contact diffusion or tap up to met1 in a column 0.17 um wide at x, licons filling [y0, y1].

    Returns the met1 box and the box around li1 and met1.
    """
    _, low, _, high = _cuts(cell, "licon", x, y0, x + CONTACT, y1)
    li_low, li_high = _stretch(low - LI_OVER_CONTACT, high + LI_OVER_CONTACT, MIN_STRIP_LENGTH)
    local = _box(cell, "li", x, li_low, x + CONTACT, li_high)
    _, low, _, high = _cuts(cell, "mcon", x, low, x + CONTACT, high)
    metal_low, metal_high = _stretch(low - MET1_OVER_MCON_END, high + MET1_OVER_MCON_END, MIN_STRIP_LENGTH)
    metal = _box(cell, "met1", x - MET1_OVER_MCON_SIDE, metal_low, x + CONTACT + MET1_OVER_MCON_SIDE, metal_high)
    return metal, _bound([local, metal])


def _contact_row(cell, x0, x1, y):
    """Contact poly or tap up to met1 in a row 0.17 um high at y, licons filling [x0, x1].

    Returns the met1 box and the box around li1 and met1.
    """
    low, _, high, _ = _cuts(cell, "licon", x0, y, x1, y + CONTACT)
    li_low, li_high = _stretch(low - LI_OVER_CONTACT, high + LI_OVER_CONTACT, MIN_STRIP_LENGTH)
    local = _box(cell, "li", li_low, y, li_high, y + CONTACT)
    low, _, high, _ = _cuts(cell, "mcon", low, y, high, y + CONTACT)
    metal_low, metal_high = _stretch(low - MET1_OVER_MCON_END, high + MET1_OVER_MCON_END, MIN_STRIP_LENGTH)
    metal = _box(cell, "met1", metal_low, y - MET1_OVER_MCON_SIDE, metal_high, y + CONTACT + MET1_OVER_MCON_SIDE)
    return metal, _bound([local, metal])


def mos(cell, model, w, l, fingers=1, x=0.0, y=0.0, gates="both", well=True):
    """Draw a MOS transistor of one or more gate fingers.

    model is sky130_fd_pr__nfet_01v8, sky130_fd_pr__nfet_01v8_lvt or
    sky130_fd_pr__pfet_01v8. w and l are those of one finger in um, so the device
    is w * fingers wide in all. Magic extracts each finger as a device of width w,
    and sign-off merges them. (x, y) is the lower left corner of the diffusion.
    The fingers run vertically, and the stripes between them alternate from the
    left, source first, l + 0.33 um apart. Every stripe is contacted up to li1
    and met1.

    gates is "bottom", "top" or "both", the ends where a poly bar joins the
    fingers. Each bar is contacted up to met1 under npc. well=True draws the nwell
    of a pfet, which must also hold a well tap. An nfet_01v8_lvt gets its lvtn.

    Returns a Shape with the met1 pins "source" and "drain" (one for each stripe,
    from the left) and "gate" (one for each bar, bottom first).
    """
    kind = MOS_MODELS[model]
    width, length, left, bottom = nm(w), nm(l), nm(x), nm(y)
    if model.endswith("_lvt") and width < 420:
        raise ValueError("an nfet_01v8_lvt is at least 0.42 um wide")
    if fingers < 1:
        raise ValueError("a MOS has at least one finger")
    if gates not in ("bottom", "top", "both"):
        raise ValueError(f"gates is bottom, top or both, not {gates}")
    pitch = length + CONTACT + 2 * CONTACT_TO_GATE
    outer = DIFF_OVER_CONTACT + CONTACT + CONTACT_TO_GATE
    diff = (left, bottom, left + 2 * outer + fingers * pitch - CONTACT - 2 * CONTACT_TO_GATE, bottom + width)
    _box(cell, "diff", *diff)
    boxes = [diff]

    # Contact the source and drain stripes
    terminals = {"source": [], "drain": [], "gate": []}
    for stripe in range(fingers + 1):
        column = left + DIFF_OVER_CONTACT + stripe * pitch
        metal, drawn = _contact_column(cell, column, bottom + DIFF_OVER_CONTACT, bottom + width - DIFF_OVER_CONTACT)
        terminals["drain" if stripe % 2 else "source"].append(Pin("met1", _um(metal)))
        boxes.append(drawn)

    # Draw the gate fingers
    gate_left = left + outer
    gate_right = gate_left + (fingers - 1) * pitch + length
    poly_low = bottom - (BAR_GAP if gates in ("bottom", "both") else GATE_EXTENSION)
    poly_high = bottom + width + (BAR_GAP if gates in ("top", "both") else GATE_EXTENSION)
    for finger in range(fingers):
        start = gate_left + finger * pitch
        boxes.append(_box(cell, "poly", start, poly_low, start + length, poly_high))

    # Join and contact the fingers at each chosen end
    bar_left, bar_right = _stretch(gate_left, gate_right, CONTACT + 2 * POLY_OVER_CONTACT)
    for end in ("bottom", "top"):
        if gates not in (end, "both"):
            continue
        bar_low = poly_low - BAR_HEIGHT if end == "bottom" else poly_high
        boxes.append(_box(cell, "poly", bar_left, bar_low, bar_right, bar_low + BAR_HEIGHT))
        row = bar_low + POLY_OVER_CONTACT
        metal, drawn = _contact_row(cell, bar_left + POLY_OVER_CONTACT, bar_right - POLY_OVER_CONTACT, row)
        span = _cut_positions(bar_left + POLY_OVER_CONTACT, bar_right - POLY_OVER_CONTACT, CONTACT, CUT_SPACE["licon"])
        boxes.append(_box(cell, "npc", span[0] - NPC_OVER_CONTACT, row - NPC_OVER_CONTACT,
                          span[-1] + CONTACT + NPC_OVER_CONTACT, row + CONTACT + NPC_OVER_CONTACT))
        terminals["gate"].append(Pin("met1", _um(metal)))
        boxes.append(drawn)

    # Add the implant, the lvtn marker and the well
    implant = "nsdm" if kind == "n" else "psdm"
    boxes.append(_box(cell, implant, diff[0] - IMPLANT_OVER_DIFF, diff[1] - IMPLANT_OVER_DIFF,
                      diff[2] + IMPLANT_OVER_DIFF, diff[3] + IMPLANT_OVER_DIFF))
    if model.endswith("_lvt"):
        boxes.append(_box(cell, "lvtn", diff[0] - LVTN_OVER_DIFF, diff[1] - LVTN_OVER_DIFF,
                          diff[2] + LVTN_OVER_DIFF, diff[3] + LVTN_OVER_DIFF))
    if kind == "p" and well:
        drawn = _bound(boxes)
        well_left, well_right = _stretch(diff[0] - NWELL_OVER_DIFF, diff[2] + NWELL_OVER_DIFF, NWELL_MIN_WIDTH)
        well_low, well_high = _stretch(min(diff[1] - NWELL_OVER_DIFF, drawn[1]), max(diff[3] + NWELL_OVER_DIFF, drawn[3]),
                                       NWELL_MIN_WIDTH)
        boxes.append(_box(cell, "nwell", well_left, well_low, well_right, well_high))
    return Shape(terminals, _um(_bound(boxes)))


def _tap_contacts(cell, x0, y0, x1, y1):
    """Contact a tap rectangle up to met1 along its longer side. Returns the met1 box."""
    if x1 - x0 >= y1 - y0:
        row = (y0 + y1) // 10 * 5 - CONTACT // 2
        return _contact_row(cell, x0 + TAP_OVER_CONTACT_END, x1 - TAP_OVER_CONTACT_END, row)[0]
    column = (x0 + x1) // 10 * 5 - CONTACT // 2
    return _contact_column(cell, column, y0 + TAP_OVER_CONTACT_END, y1 - TAP_OVER_CONTACT_END)[0]


def tap(cell, kind, x, y, length, vertical=False):
    """Draw a substrate or well tap strip, 0.29 um wide, contacted up to li1 and met1.

    kind "p" is a p+ tap in psdm, which ties the substrate to its net (VSS). kind
    "n" is an n+ tap in nsdm inside an nwell of its own, at least 0.84 um wide,
    which ties the pfets' body. Merge that nwell with the pfets' nwell. (x, y) is
    the lower left corner of the tap diffusion, and length (at least 0.41 um) runs
    along x, or along y if vertical is set.

    Returns a Shape with the met1 pin "tap".
    """
    left, bottom, size = nm(x), nm(y), nm(length)
    strip = (left, bottom, left + TAP_WIDTH, bottom + size) if vertical else (left, bottom, left + size, bottom + TAP_WIDTH)
    _box(cell, "tap", *strip)
    metal = _tap_contacts(cell, *strip)

    # Add the implant, and the nwell of an n tap
    implant = "psdm" if kind == "p" else "nsdm"
    drawn = [_box(cell, implant, strip[0] - IMPLANT_OVER_DIFF, strip[1] - IMPLANT_OVER_DIFF,
                  strip[2] + IMPLANT_OVER_DIFF, strip[3] + IMPLANT_OVER_DIFF)]
    if kind == "n":
        well_left, well_right = _stretch(strip[0] - NWELL_OVER_DIFF, strip[2] + NWELL_OVER_DIFF, NWELL_MIN_WIDTH)
        well_low, well_high = _stretch(strip[1] - NWELL_OVER_DIFF, strip[3] + NWELL_OVER_DIFF, NWELL_MIN_WIDTH)
        drawn.append(_box(cell, "nwell", well_left, well_low, well_right, well_high))
    return Shape({"tap": [Pin("met1", _um(metal))]}, _um(_bound(drawn)))


def tap_ring(cell, kind, x0, y0, x1, y1):
    """Draw a closed tap ring, 0.29 um wide, whose outer edge is the box (x0, y0, x1, y1) in um.

    kind is "p" or "n" as for tap. An n ring covers its whole box with nwell, so
    the pfets inside it share that well. The li1 and met1 rings are closed too.

    Returns a Shape with the pin "tap", the four met1 sides in the order bottom,
    top, left and right.
    """
    left, bottom, right, top = nm(x0), nm(y0), nm(x1), nm(y1)
    sides = [(left, bottom, right, bottom + TAP_WIDTH), (left, top - TAP_WIDTH, right, top),
             (left, bottom + TAP_WIDTH, left + TAP_WIDTH, top - TAP_WIDTH),
             (right - TAP_WIDTH, bottom + TAP_WIDTH, right, top - TAP_WIDTH)]
    pins = []
    for index, side in enumerate(sides):
        _box(cell, "tap", *side)
        if index < 2:
            metal = _tap_contacts(cell, *side)

            # Run met1 across the corners, since the centred contacts leave it short of the sides
            corner = DIFF_OVER_CONTACT - MET1_OVER_MCON_SIDE
            pins.append(_box(cell, "met1", left + corner, metal[1], right - corner, metal[3]))
            continue

        # Keep the side contacts clear of the corners, and run li1 and met1 into them
        x = (side[0] + side[2]) // 10 * 5 - CONTACT // 2
        _, low, _, high = _cuts(cell, "licon", x, side[1] + RING_CORNER_CLEARANCE, x + CONTACT, side[3] - RING_CORNER_CLEARANCE)
        _box(cell, "li", x, bottom + DIFF_OVER_CONTACT, x + CONTACT, top - DIFF_OVER_CONTACT)
        _cuts(cell, "mcon", x, low, x + CONTACT, high)
        pins.append(_box(cell, "met1", x - MET1_OVER_MCON_SIDE, bottom + MET1_OVER_MCON_SIDE,
                         x + CONTACT + MET1_OVER_MCON_SIDE, top - MET1_OVER_MCON_SIDE))

    # Cover the ring with its implant, and an n ring's box with nwell
    implant = "psdm" if kind == "p" else "nsdm"
    for side in sides:
        _box(cell, implant, side[0] - IMPLANT_OVER_DIFF, side[1] - IMPLANT_OVER_DIFF,
             side[2] + IMPLANT_OVER_DIFF, side[3] + IMPLANT_OVER_DIFF)
    margin = NWELL_OVER_DIFF if kind == "n" else IMPLANT_OVER_DIFF
    outline = (left - margin, bottom - margin, right + margin, top + margin)
    if kind == "n":
        _box(cell, "nwell", *outline)
    return Shape({"tap": [Pin("met1", _um(pin)) for pin in pins]}, _um(outline))


def resistor(cell, length, x=0.0, y=0.0, units=1, gap=0.5):
    """Draw res_high_po units of width 1.41 um side by side, each with a body length um long.

    The units run vertically. (x, y) is the lower left corner of the first unit's
    poly, and gap is the poly spacing between units in um (at least 0.21). The body
    is the poly under the poly-resistor marker 66/13. Each head is 2.08 um of poly
    outside the marker, contacted by two 0.19 x 2.0 um licon slots up to li1 and
    met1. All units lie in one region of rpm, psdm and npc over the substrate,
    which is their body terminal. Magic extracts each unit as
    sky130_fd_pr__res_high_po_1p41 with l equal to length.

    Returns a Shape with the met1 pins "bottom" and "top", one for each unit from
    the left.
    """
    body, left, bottom, space = nm(length), nm(x), nm(y), nm(gap)
    if space < 210:
        raise ValueError("res_high_po units stand at least 0.21 um apart")
    height = 2 * RES_HEAD + body
    terminals = {"bottom": [], "top": []}
    for unit in range(units):
        x0 = left + unit * (RES_WIDTH + space)
        _box(cell, "poly", x0, bottom, x0 + RES_WIDTH, bottom + height)
        _box(cell, "polyres", x0, bottom + RES_HEAD, x0 + RES_WIDTH, bottom + RES_HEAD + body)
        for end, head in (("bottom", bottom), ("top", bottom + RES_HEAD + body)):

            # Contact the head through two licon slots that end at the marker
            slot_low = head + POLY_OVER_CONTACT if end == "bottom" else head
            for slot in RES_SLOT_X:
                _box(cell, "licon", x0 + slot, slot_low, x0 + slot + RES_SLOT[0], slot_low + RES_SLOT[1])
            li_low = head if end == "bottom" else head - LI_OVER_CONTACT
            _box(cell, "li", x0, li_low, x0 + RES_WIDTH, li_low + RES_HEAD + LI_OVER_CONTACT)
            _cuts(cell, "mcon", x0 + 80, li_low + 80, x0 + RES_WIDTH - 80, li_low + RES_HEAD)
            metal = _box(cell, "met1", x0 + 50, li_low + 30, x0 + RES_WIDTH - 50, li_low + RES_HEAD + 50)
            terminals[end].append(Pin("met1", _um(metal)))

    # Enclose all units in rpm, psdm and npc
    right = left + units * RES_WIDTH + (units - 1) * space
    for layer, margin in (("rpm", RPM_OVER_POLY), ("psdm", PSDM_OVER_POLY), ("npc", NPC_OVER_POLY)):
        _box(cell, layer, left - margin, bottom - margin, right + margin, bottom + height + margin)
    outline = (left - RPM_OVER_POLY, bottom - RPM_OVER_POLY, right + RPM_OVER_POLY, bottom + height + RPM_OVER_POLY)
    return Shape(terminals, _um(outline))


def mim(cell, w, l, x=0.0, y=0.0, columns=1, rows=1, gap=1.0, via_pitch=1.0):
    """Draw sky130_fd_pr__cap_mim_m3_1 units of w x l um (1 to 40 um a side) in an array.

    (x, y) is the lower left corner of the first unit's capm. The units stand gap
    um apart (at least 0.84) on one met3 bottom plate, which reaches 0.2 um beyond
    them and has a strip 1.0 um wide on the right for its connection. Via3 at
    via_pitch um joins every capm to one met4 top plate over the whole array.
    Magic extracts each unit as a capacitor of w and l whose top plate comes first.
    Magic wants met3 of other nets 1.34 um from a capm.

    Returns a Shape with the pins "top" (met4) and "bottom" (the met3 strip).
    """
    width, length, left, bottom, space, pitch = nm(w), nm(l), nm(x), nm(y), nm(gap), nm(via_pitch)
    if not (1000 <= width <= 40000 and 1000 <= length <= 40000):
        raise ValueError("a MIM unit is 1 to 40 um a side")
    if space < 840:
        raise ValueError("MIM units stand at least 0.84 um apart")
    via_space = max(pitch - CUT_SIZE["via3"], CUT_SPACE["via3"])
    for column in range(columns):
        for row in range(rows):
            x0 = left + column * (width + space)
            y0 = bottom + row * (length + space)
            _box(cell, "capm", x0, y0, x0 + width, y0 + length)
            _cuts(cell, "via3", x0 + CAPM_OVER_VIA3, y0 + CAPM_OVER_VIA3, x0 + width - CAPM_OVER_VIA3,
                  y0 + length - CAPM_OVER_VIA3, space=via_space)

    # Draw the plates
    right = left + columns * width + (columns - 1) * space
    top = bottom + rows * length + (rows - 1) * space
    plate = _box(cell, "met3", left - MET3_OVER_CAPM, bottom - MET3_OVER_CAPM, right + MET3_OVER_CAPM + MIM_STRIP,
                 top + MET3_OVER_CAPM)
    upper = _box(cell, "met4", left + MET4_INSIDE_CAPM, bottom + MET4_INSIDE_CAPM, right - MET4_INSIDE_CAPM,
                 top - MET4_INSIDE_CAPM)
    strip = (right + MET3_OVER_CAPM, plate[1], plate[2], plate[3])
    return Shape({"top": [Pin("met4", _um(upper))], "bottom": [Pin("met3", _um(strip))]}, _um(plate))


def via_stack(cell, x, y, bottom="met1", top="met2"):
    """Draw a square pad on each layer from bottom to top and one cut between each pair, centred at (x, y) um.

    bottom and top are li, met1, met2, met3 or met4, bottom the lower. The pads
    are 0.25 um on li1, 0.32 on met1, 0.37 on met2 and 0.5 on met3 and met4.

    Returns the Pin of the top pad.
    """
    middle_x, middle_y = nm(snap(x)), nm(snap(y))
    first, last = STACK.index(bottom), STACK.index(top)
    if first >= last:
        raise ValueError(f"{bottom} is not below {top}")
    pad = None
    for layer in STACK[first:last + 1]:
        half = STACK_PAD[layer] // 2
        pad = _box(cell, layer, middle_x - half, middle_y - half, middle_x + half, middle_y + half)
        if layer != top:
            cut = CUT_ABOVE[layer]
            half = CUT_SIZE[cut] // 2
            _box(cell, cut, middle_x - half, middle_y - half, middle_x + half, middle_y + half)
    return Pin(top, _um(pad))
