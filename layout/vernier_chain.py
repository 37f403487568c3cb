import os
import sys

import klayout.db as db

# LAYERS
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "boundary": (235, 4),
}
LABEL = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

layout = db.Layout()
layout.dbu = 0.001
index = {name: layout.layer(*pair) for name, pair in LAYER.items()}
label_index = {name: layout.layer(*pair) for name, pair in LABEL.items()}

# DEVICE RULES (um)
END = 0.285        # gate edge to diffusion end: licon 0.17, its 0.06 end enclosure, 0.055 to the gate
PITCH = 0.28       # diffusion between two fingers that share a contact column
CUT = 0.17


def snap(value):
    return round(value * 200) / 200


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(index[layer]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def label(cell, layer, text, x, y):
    cell.shapes(label_index[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def new_cell(name):
    return layout.create_cell(name)


def place(parent, child, x, y, mirror=False):
    trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
    parent.insert(db.DCellInstArray(child.cell_index(), trans))


# CONTACTS AND VIAS
def contact_column(cell, x, y1, y2):
    """Licons up a diffusion column from y1 to y2, with li over them."""
    count = max(1, int((y2 - y1 - 0.12 + CUT) / (2 * CUT) + 1e-6))
    span = count * CUT + (count - 1) * CUT
    start = (y1 + y2 - span) / 2
    for k in range(count):
        box(cell, "licon", x, start + 2 * k * CUT, x + CUT, start + 2 * k * CUT + CUT)
    box(cell, "li", x, start - 0.08, x + CUT, start + span + 0.08)


def poly_contact(cell, x, y):
    """Licon on poly with its lower left corner at (x, y)."""
    box(cell, "licon", x, y, x + CUT, y + CUT)
    box(cell, "poly", x - 0.08, y - 0.05, x + CUT + 0.08, y + CUT + 0.05)
    box(cell, "li", x - 0.08, y - 0.04, x + CUT + 0.08, y + CUT + 0.04)
    box(cell, "npc", x - 0.1, y - 0.1, x + CUT + 0.1, y + CUT + 0.1)


def mcon(cell, x, y):
    """mcon centred at (x, y) with its met1 pad; li must lie under it."""
    box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, "m1", x - 0.145, y - 0.175, x + 0.145, y + 0.175)


def via1(cell, x, y):
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, "m1", x - 0.145, y - 0.175, x + 0.145, y + 0.175)
    box(cell, "m2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(cell, x, y):
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "m2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    box(cell, "m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def chain_via(cell, x, y):
    """met2 to met4, with the met3 landing grown to its minimum area."""
    via2(cell, x, y)
    via3(cell, x, y)
    box(cell, "m3", x - 0.2, y - 0.31, x + 0.2, y + 0.31)


def via3(cell, x, y):
    box(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(cell, "m4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def stack(cell, x, y, top):
    """Contacts from li up to met1 .. met3 at one point."""
    mcon(cell, x, y)
    if top >= 2:
        via1(cell, x, y)
    if top >= 3:
        via2(cell, x, y)


def wire(cell, layer, x1, y1, x2, y2, width):
    """Straight wire of the given width between two points on one axis."""
    half = width / 2
    if abs(y1 - y2) < 1e-9:
        box(cell, layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    else:
        box(cell, layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)


# TRANSISTOR
def mos(cell, kind, x, y, w, fingers=1, length=0.15, poly_low=0.13, poly_high=0.13):
    """Fingers side by side on one diffusion from (x, y), vertical gates.

    Returns the x of each contact column's left edge and of each gate's left edge.
    """
    width = 2 * END + fingers * length + (fingers - 1) * PITCH
    box(cell, "diff", x, y, x + width, y + w)
    box(cell, "nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + width + 0.125, y + w + 0.125)
    gates = [x + END + k * (length + PITCH) for k in range(fingers)]
    columns = [x + 0.06] + [g + length + 0.055 for g in gates]
    for g in gates:
        box(cell, "poly", g, y - poly_low, g + length, y + w + poly_high)
    for c in columns:
        contact_column(cell, c, y, y + w)
    return columns, gates


# STAGE FRAME (um)
# The logic row is flipped under the element row, so both share the vss rail.
LOGIC_RAIL = 8.1          # vss rail above the logic row, bottom rail of the element row
ELEMENT_TOP = 7.1         # element row's vdd rail over its vss rail
STAGE_WIDTH = 25.0
ELEMENT_WIDTH = 12.5
TRACK = {"a": 6.0, "b": 6.5, "c": 7.0, "d": 7.5}    # met1 channel over the logic nmos row
VBN_Y = LOGIC_RAIL + 1.29
TOP_RAIL = LOGIC_RAIL + ELEMENT_TOP
# One vdd shield runs on met4 halfway between the two chain wires, so that neither chain's delays
# follow the other's timing. It costs each chain node 0.6 fF, where two shields 0.3 um beside each
# wire cost about 6 fF.
CHAIN = {"f": VBN_Y + 1.56, "s": VBN_Y + 4.06}
CHAIN_WIDTH = 0.3
SHIELD_Y = (CHAIN["f"] + CHAIN["s"]) / 2
# Straps cross the chain wires on met3, between these two heights
HOP_LOW = VBN_Y + 0.8
HOP_HIGH = TOP_RAIL - 1.1

# Element, relative to its vss rail
UNIT_X0 = 0.6
UNIT_PITCH = 0.69
UNIT_W = 0.42
UNIT_L = 1.0
UNIT_Y0 = 0.5
SWITCH_X = 1.5
DRIVER_X = SWITCH_X + 0.99
NMOS_Y = 2.4
PMOS_Y = 5.04             # as low as licon.9 lets the poly contacts below sit, to shorten mid
GAP_CUT = 4.63            # poly contacts between the element's nmos and pmos
PIN_Y = LOGIC_RAIL + GAP_CUT + 0.085
IN_X = SWITCH_X + 0.12
OUT_X = DRIVER_X + 1.435

# Logic row, relative to the stage bottom
PMOS_TOP = 2.6
NMOS_BOTTOM = 3.6
PAD_CUT = 2.85
JOG = (3.23, 3.40)
AXIS = (OUT_X + OUT_X + ELEMENT_WIDTH) / 2


def element(name, units):
    """Current-starved inverter and plain inverter, origin on the vss rail."""
    cell = new_cell(name)

    # STARVE UNITS
    # A shorted dummy at each end of the row gives every unit the same neighbours
    top = UNIT_Y0 + 2 * END + UNIT_L
    for slot in range(units + 2):
        x = UNIT_X0 + slot * UNIT_PITCH
        box(cell, "diff", x, UNIT_Y0, x + UNIT_W, top)
        box(cell, "licon", x + 0.125, UNIT_Y0 + 0.06, x + 0.295, UNIT_Y0 + 0.23)
        box(cell, "licon", x + 0.125, top - 0.23, x + 0.295, top - 0.06)
        dummy = slot in (0, units + 1)
        box(cell, "li", x + 0.125, 0, x + 0.295, top + 0.02 if dummy else UNIT_Y0 + 0.31)
    first = UNIT_X0 + UNIT_PITCH
    last = UNIT_X0 + units * UNIT_PITCH
    box(cell, "poly", UNIT_X0 - 0.45, UNIT_Y0 + END, last + UNIT_PITCH + UNIT_W + 0.13, UNIT_Y0 + END + UNIT_L)
    box(cell, "li", first + 0.045, top - 0.27, last + 0.375, top - 0.02)
    poly_contact(cell, UNIT_X0 - 0.37, VBN_Y - LOGIC_RAIL - 0.085)
    stack(cell, UNIT_X0 - 0.285, VBN_Y - LOGIC_RAIL, 3)

    # SWITCH AND RETURN DEVICE
    columns, gates = mos(cell, "n", SWITCH_X, NMOS_Y, 2.0, poly_high=PMOS_Y - NMOS_Y - 2.0)
    box(cell, "li", columns[0], top - 0.27, columns[0] + CUT, NMOS_Y + 0.2)
    mos(cell, "p", SWITCH_X, PMOS_Y, 0.6)
    box(cell, "li", columns[0], PMOS_Y + 0.3, columns[0] + CUT, ELEMENT_TOP)
    box(cell, "li", columns[1], NMOS_Y + 1.0, columns[1] + CUT, PMOS_Y + 0.3)
    poly_contact(cell, gates[0] - 0.25, GAP_CUT)

    # OUTPUT INVERTER
    nmos_top = NMOS_Y + 2.0
    columns, gates = mos(cell, "n", DRIVER_X, nmos_top - 0.975, 0.975, fingers=4, poly_high=PMOS_Y - nmos_top)
    mos(cell, "p", DRIVER_X, PMOS_Y, 1.25, fingers=4)
    poly_contact(cell, gates[0] - 0.25, GAP_CUT)
    box(cell, "poly", gates[0], GAP_CUT - 0.05, gates[-1] + 0.15, GAP_CUT + CUT + 0.05)
    # The nfet sources reach the vss rail in met1, over the unit row's li tail strip
    for c in columns[0::2]:
        box(cell, "li", c, PMOS_Y + 0.5, c + CUT, ELEMENT_TOP)
        mcon(cell, c + 0.085, nmos_top - 0.5)
        box(cell, "m1", c - 0.03, 0, c + CUT + 0.03, nmos_top - 0.5)
    for c in columns[1::2]:
        box(cell, "li", c, nmos_top - 0.5, c + CUT, PMOS_Y + 0.5)
        mcon(cell, c + 0.085, GAP_CUT + 0.085)
    box(cell, "m1", columns[1] + 0.085 - 0.145, GAP_CUT + 0.085 - 0.175, columns[3] + 0.085 + 0.145, GAP_CUT + 0.085 + 0.175)
    via1(cell, OUT_X, GAP_CUT + 0.085)

    # MID NODE
    box(cell, "li", SWITCH_X + 0.49, GAP_CUT - 0.04, gates[0], GAP_CUT + CUT + 0.04)

    # PINS
    stack(cell, IN_X, GAP_CUT + 0.085, 2)
    box(cell, "m2", OUT_X - 0.13, TRACK["a"] - LOGIC_RAIL - 0.2, OUT_X + 0.13, GAP_CUT + 0.085)
    return cell


def inverter_column(cell, x, wp, wn, fingers=1):
    """pfet under nfet on shared gates, sources strapped to the rails; returns columns and gates."""
    columns, gates = mos(cell, "p", x, PMOS_TOP - wp, wp, fingers, poly_high=NMOS_BOTTOM - PMOS_TOP)
    mos(cell, "n", x, NMOS_BOTTOM, wn, fingers)
    for c in columns[0::2]:
        box(cell, "li", c, 0, c + CUT, PMOS_TOP - wp + 0.3)
        box(cell, "li", c, NMOS_BOTTOM + wn - 0.3, c + CUT, LOGIC_RAIL)
    for c in columns[1::2]:
        box(cell, "li", c, PMOS_TOP - 0.3, c + CUT, NMOS_BOTTOM + 0.3)
    if fingers == 2:
        box(cell, "poly", gates[0], PAD_CUT - 0.05, gates[1] + 0.15, PAD_CUT + CUT + 0.05)
    poly_contact(cell, gates[0] - 0.25, PAD_CUT)
    return columns, gates


def tap_buffer(name):
    cell = new_cell(name)
    first, _ = inverter_column(cell, 0, 2.1, 0.7, fingers=2)
    _, gates = inverter_column(cell, 1.42, 1.0, 0.5, fingers=2)
    box(cell, "li", first[1], PAD_CUT - 0.04, gates[0], PAD_CUT + CUT + 0.04)
    return cell


def nand_gate(cell, x, width, reach):
    """Two-input NAND with its li wiring; reach is how far the rail straps run into the devices."""
    columns, gates = mos(cell, "p", x, PMOS_TOP - width, width, 2, poly_high=NMOS_BOTTOM - PMOS_TOP)
    mos(cell, "n", x, NMOS_BOTTOM, width, 2)
    for c in (columns[0], columns[2]):
        box(cell, "li", c, 0, c + CUT, PMOS_TOP - reach)
    box(cell, "li", columns[2], NMOS_BOTTOM + reach, columns[2] + CUT, LOGIC_RAIL)
    box(cell, "li", columns[1], PMOS_TOP - 0.3, columns[1] + CUT, JOG[1])
    box(cell, "li", columns[0], JOG[0], columns[1] + CUT, JOG[1])
    box(cell, "li", columns[0], JOG[0], columns[0] + CUT, NMOS_BOTTOM + 0.3)
    poly_contact(cell, gates[0] - 0.25, PAD_CUT)
    poly_contact(cell, gates[1] + 0.195, PAD_CUT)
    box(cell, "poly", gates[1], PAD_CUT - 0.05, gates[1] + 0.195, PAD_CUT + CUT + 0.05)
    return columns, gates


def latch_half(name, tap):
    """Tap buffer and one NAND half of the latch; the other half is its mirror image."""
    cell = new_cell(name)
    place(cell, tap, 0, 0)

    # OUTPUT INVERTER OR ITS DUMMY
    inverter_column(cell, 2.84, 0.84, 0.42)

    # NAND
    nand_gate(cell, 3.83, 2.0, 1.7)
    return cell


# Terminals of the half cell, x of pad centres and strap left edges
HALF_WIDTH = 5.2
PAD = {"tap": 0.12, "output": 2.96, "set": 3.95, "cross": 4.825}
STRAP = {"tap": 1.91, "output": 3.33, "nand": 3.89}


def pad_to_track(cell, x, track):
    via1(cell, x, PAD_CUT + 0.085)
    mcon(cell, x, PAD_CUT + 0.085)
    box(cell, "m2", x - 0.13, PAD_CUT + 0.085, x + 0.13, TRACK[track])
    via1(cell, x, TRACK[track])


def strap_to_track(cell, x, track):
    box(cell, "li", x, NMOS_BOTTOM + 0.3, x + CUT, TRACK[track] + 0.085)
    mcon(cell, x + 0.085, TRACK[track])


def track(cell, name, x1, x2):
    wire(cell, "m1", x1, TRACK[name], x2, TRACK[name], 0.35)


def rail(cell, y, kind, width):
    """Tap strip with li and met1 along a supply rail."""
    box(cell, "tap", 0.2, y - 0.205, width - 0.2, y + 0.205)
    box(cell, "nsdm" if kind == "n" else "psdm", 0, y - 0.33, width, y + 0.33)
    box(cell, "li", 0, y - 0.17, width, y + 0.17)
    box(cell, "m1", 0, y - 0.24, width, y + 0.24)
    x = 0.46
    while x + 0.46 < width:
        box(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        x += 0.46


def rail_stacks(cell, xs):
    for x in xs:
        for y in (0, LOGIC_RAIL, TOP_RAIL):
            via1(cell, x, y)
            via2(cell, x, y)
        via3(cell, x, 0)
        via3(cell, x, HOP_LOW)
        via3(cell, x, SHIELD_Y)
        box(cell, "m4", x - 0.3, 0, x + 0.3, HOP_LOW)
        box(cell, "m3", x - 0.3, HOP_LOW, x + 0.3, TOP_RAIL)


def frame(cell, width):
    """Rails, wells, implants and met3 buses common to every column of the array."""
    rail(cell, 0, "n", width)
    rail(cell, LOGIC_RAIL, "p", width)
    rail(cell, TOP_RAIL, "n", width)
    box(cell, "nwell", 0, -0.6, width, PMOS_TOP + 0.18)
    box(cell, "nwell", 0, LOGIC_RAIL + PMOS_Y - 0.18, width, TOP_RAIL + 0.6)
    box(cell, "psdm", 0, 0.375, width, PMOS_TOP + 0.125)
    box(cell, "nsdm", 0, NMOS_BOTTOM - 0.125, width, NMOS_BOTTOM + 2.125)
    box(cell, "nsdm", 0, LOGIC_RAIL + 0.375, width, LOGIC_RAIL + NMOS_Y + 2.125)
    box(cell, "psdm", 0, LOGIC_RAIL + PMOS_Y - 0.125, width, LOGIC_RAIL + PMOS_Y + 1.375)
    box(cell, "m3", 0, -0.6, width, 0.6)
    box(cell, "m3", 0, LOGIC_RAIL - 0.6, width, LOGIC_RAIL + 0.6)
    box(cell, "m3", 0, VBN_Y - 0.3, width, VBN_Y + 0.3)
    box(cell, "m3", 0, TOP_RAIL - 0.6, width, TOP_RAIL + 0.6)
    box(cell, "m4", 0, SHIELD_Y - CHAIN_WIDTH / 2, width, SHIELD_Y + CHAIN_WIDTH / 2)
    box(cell, "boundary", 0, -0.6, width, TOP_RAIL + 0.6)


def chain_links(cell, first_track, second_track):
    """Chain wires from this column's element outputs to the next column's inputs."""
    for offset, name in ((0, first_track), (ELEMENT_WIDTH, second_track)):
        y = CHAIN[name]
        for x in (offset + IN_X, offset + OUT_X):
            chain_via(cell, x, y)
        box(cell, "m2", offset + IN_X - 0.13, min(y, PIN_Y), offset + IN_X + 0.13, max(y, PIN_Y))
        if y > PIN_Y:
            box(cell, "m2", offset + OUT_X - 0.13, PIN_Y, offset + OUT_X + 0.13, y)
        wire(cell, "m4", offset + OUT_X, y, offset + STAGE_WIDTH + IN_X, y, CHAIN_WIDTH)


def tap_inputs(cell):
    """Both element outputs down to their tap buffers, drawn alike."""
    left = AXIS - HALF_WIDTH
    right = AXIS + HALF_WIDTH - PAD["tap"]
    for arrival, pad in ((OUT_X, left + PAD["tap"]), (OUT_X + ELEMENT_WIDTH, right)):
        via1(cell, arrival, TRACK["a"])
        pad_to_track(cell, pad, "a")
        track(cell, "a", arrival, pad)


def stage(name, first, second, half):
    """One column of the array: two elements side by side, their taps, and the latch."""
    cell = new_cell(name)
    frame(cell, STAGE_WIDTH)
    place(cell, first, 0, LOGIC_RAIL)
    place(cell, second, ELEMENT_WIDTH, LOGIC_RAIL)
    left = AXIS - HALF_WIDTH
    place(cell, half, left, 0)
    place(cell, half, AXIS + HALF_WIDTH, 0, mirror=True)
    right = lambda x: AXIS + HALF_WIDTH - x
    rail_stacks(cell, (7.0, 19.0))

    # TAP INPUTS
    tap_inputs(cell)

    # TAP OUTPUTS TO THE LATCH
    strap_to_track(cell, left + STRAP["tap"], "a")
    pad_to_track(cell, left + PAD["set"], "a")
    track(cell, "a", left + STRAP["tap"] + 0.085, left + PAD["set"])
    strap_to_track(cell, right(STRAP["tap"] + CUT), "a")
    pad_to_track(cell, right(PAD["set"]), "a")
    track(cell, "a", right(STRAP["tap"] + CUT) + 0.085, right(PAD["set"]))

    # CROSS COUPLING
    pad_to_track(cell, left + PAD["output"], "b")
    strap_to_track(cell, left + STRAP["nand"], "b")
    pad_to_track(cell, right(PAD["cross"]), "b")
    track(cell, "b", left + PAD["output"], right(PAD["cross"]))
    pad_to_track(cell, left + PAD["cross"], "c")
    strap_to_track(cell, right(STRAP["nand"] + CUT), "c")
    pad_to_track(cell, right(PAD["output"]), "c")
    track(cell, "c", left + PAD["cross"], right(PAD["output"]))

    # OUTPUT BUFFER
    # The latch output switches while the slow chain node can still be rising, so it is kept off
    # that node's drop to the tap. The buffer sits 4 um right of the drop, and the track passes
    # under the drop in li, below a vss plate on met1. Beside the drop it took 0.38 fF.
    drop = OUT_X + ELEMENT_WIDTH
    jump = 0.7
    x = drop + 4.0
    columns, gates = inverter_column(cell, x, 0.84, 0.42)
    strap_to_track(cell, left + STRAP["output"], "d")
    pad_to_track(cell, x + 0.12, "d")
    track(cell, "d", left + STRAP["output"] + 0.085, drop - jump)
    track(cell, "d", drop + jump, x + 0.12)
    for end in (drop - jump, drop + jump):
        mcon(cell, end, TRACK["d"])
    box(cell, "li", drop - jump - 0.165, TRACK["d"] - 0.085, drop + jump + 0.165, TRACK["d"] + 0.085)
    box(cell, "m1", drop - 0.33, TRACK["c"] - 0.1, drop + 0.33, LOGIC_RAIL)
    driver, _ = inverter_column(cell, x + 0.99, 2.0, 1.0)
    box(cell, "li", columns[1], PAD_CUT - 0.04, x + 0.99 + END, PAD_CUT + CUT + 0.04)
    q_x = driver[1] + 0.085
    stack(cell, q_x, 1.5, 2)
    box(cell, "m2", q_x - 0.13, -0.6, q_x + 0.13, 1.5)
    chain_links(cell, "f", "s")
    return cell, q_x


def pre_stage(name, first, second, tap):
    """One column of the initial delay, with tap buffers as loads when tap is given."""
    cell = new_cell(name)
    frame(cell, STAGE_WIDTH)
    place(cell, first, 0, LOGIC_RAIL)
    place(cell, second, ELEMENT_WIDTH, LOGIC_RAIL)
    if tap:
        place(cell, tap, AXIS - HALF_WIDTH, 0)
        place(cell, tap, AXIS + HALF_WIDTH, 0, mirror=True)
        tap_inputs(cell)
    rail_stacks(cell, (7.0, 19.0))
    chain_links(cell, "f", "s")
    return cell


DONE_WIDTH = 15.0


def done_gate(name):
    """NAND of both chain ends and an inverter; takes the chain wires as a next stage would."""
    cell = new_cell(name)
    frame(cell, DONE_WIDTH)
    rail_stacks(cell, (7.0,))

    # NAND
    x = 2.0
    columns, gates = nand_gate(cell, x, 0.84, 0.6)
    first_pad = gates[0] - 0.165
    second_pad = gates[1] + 0.28

    # INVERTER
    inverter_x = x + 1.75
    driver, _ = inverter_column(cell, inverter_x, 2.0, 1.0)
    strap_to_track(cell, columns[0], "b")
    pad_to_track(cell, inverter_x + 0.12, "b")
    track(cell, "b", columns[0] + 0.085, inverter_x + 0.12)
    done_x = driver[1] + 0.085
    stack(cell, done_x, 1.5, 2)
    box(cell, "m2", done_x - 0.13, -0.6, done_x + 0.13, 1.5)

    # CHAIN ENDS
    chain_via(cell, IN_X, CHAIN["f"])
    box(cell, "m2", IN_X - 0.13, TRACK["a"], IN_X + 0.13, CHAIN["f"])
    via1(cell, IN_X, TRACK["a"])
    pad_to_track(cell, first_pad, "a")
    track(cell, "a", IN_X, first_pad)
    end_x = ELEMENT_WIDTH + IN_X
    chain_via(cell, end_x, CHAIN["s"])
    box(cell, "m2", end_x - 0.13, TRACK["c"], end_x + 0.13, CHAIN["s"])
    via1(cell, end_x, TRACK["c"])
    pad_to_track(cell, second_pad, "c")
    track(cell, "c", second_pad, end_x)
    return cell, done_x


# DECOUPLING
DC_RAIL = TOP_RAIL + 1.8
DC_DIFF = DC_RAIL + 0.5
DC_W = 10.0
DC_L = 4.0
DC_FINGERS = 45
DC_BAR = DC_DIFF + DC_W + 0.4


def decoupling(name):
    """Forty-five vbn gates over one vss diffusion, tied up to met3 buses of their own."""
    cell = new_cell(name)
    columns, gates = mos(cell, "n", 0.5, DC_DIFF, DC_W, DC_FINGERS, length=DC_L, poly_high=0.63)
    width = columns[-1] + CUT + 0.56
    rail(cell, DC_RAIL, "p", width)
    for c in columns:
        box(cell, "li", c, DC_RAIL, c + CUT, DC_DIFF + 0.3)
    box(cell, "poly", gates[0], DC_BAR - 0.15, gates[-1] + DC_L, DC_BAR + CUT + 0.15)
    box(cell, "li", gates[0], DC_BAR - 0.04, gates[-1] + DC_L, DC_BAR + CUT + 0.04)
    box(cell, "m1", gates[0], DC_BAR + 0.085 - 0.175, gates[-1] + DC_L, DC_BAR + 0.085 + 0.175)
    box(cell, "npc", gates[0] - 0.1, DC_BAR - 0.1, gates[-1] + DC_L + 0.1, DC_BAR + CUT + 0.1)
    for g in gates:
        centre = g + DC_L / 2
        box(cell, "licon", centre - 0.085, DC_BAR, centre + 0.085, DC_BAR + CUT)
        box(cell, "mcon", centre - 0.085, DC_BAR, centre + 0.085, DC_BAR + CUT)
    box(cell, "m3", 0, DC_RAIL - 0.6, width, DC_RAIL + 0.6)
    box(cell, "m3", 0, DC_BAR + 0.085 - 0.3, width, DC_BAR + 0.085 + 0.3)
    for g in gates[2::6]:
        for y in (DC_RAIL, DC_BAR + 0.085):
            via1(cell, g + DC_L / 2, y)
            via2(cell, g + DC_L / 2, y)
    return cell, width


def bank_straps(cell, x):
    """vbn and vss up to a bank, on met3 where they pass under the chain wires."""
    vbn_x = x + 11.0
    box(cell, "m3", vbn_x - 0.3, VBN_Y, vbn_x + 0.3, HOP_HIGH)
    via3(cell, vbn_x, HOP_HIGH)
    via3(cell, vbn_x, DC_BAR + 0.085)
    box(cell, "m4", vbn_x - 0.3, HOP_HIGH, vbn_x + 0.3, DC_BAR + 0.085)

    vss_x = x + 15.0
    for y in (LOGIC_RAIL, HOP_LOW, HOP_HIGH, DC_RAIL):
        via3(cell, vss_x, y)
    box(cell, "m4", vss_x - 0.3, LOGIC_RAIL, vss_x + 0.3, HOP_LOW)
    box(cell, "m3", vss_x - 0.3, HOP_LOW, vss_x + 0.3, HOP_HIGH)
    box(cell, "m4", vss_x - 0.3, HOP_HIGH, vss_x + 0.3, DC_RAIL)


# ARRAY
PRE_STAGES = 12
STAGES = 66
PIN_STUB = 1.0


def build():
    fast = element("fast_element", 15)
    slow = element("slow_element", 12)
    lag = element("lag_element", 9)
    tap = tap_buffer("tap_buffer")
    half = latch_half("latch_half", tap)
    column, q_x = stage("vernier_stage", fast, slow, half)
    pre = pre_stage("delay_stage", lag, fast, tap)
    pre_last = pre_stage("delay_stage_last", lag, fast, None)
    done, done_x = done_gate("done_gate")
    bank, bank_width = decoupling("vbn_decoupling")

    top = new_cell("vernier_chain")
    x = 0.0
    for k in range(PRE_STAGES):
        place(top, pre if k < PRE_STAGES - 1 else pre_last, x, 0)
        x += STAGE_WIDTH
    first_stage = x
    for k in range(STAGES):
        place(top, column, x, 0)
        if 1 <= k <= 64:
            label(top, "m2", f"q{k}", x + q_x, -0.4)
        x += STAGE_WIDTH
    place(top, done, x, 0)
    label(top, "m2", "done", x + done_x, -0.4)
    end = x + DONE_WIDTH

    # One bank under each quarter of the stages, strapped down to the array's vbn and vss buses
    quarter = STAGES * STAGE_WIDTH / 4
    for k in range(4):
        start = first_stage + k * quarter + (quarter - bank_width) / 2
        start = STAGE_WIDTH * round(start / STAGE_WIDTH)
        place(top, bank, start, 0)
        for column_x in (start + STAGE_WIDTH * j for j in range(1, int(bank_width // STAGE_WIDTH))):
            bank_straps(top, column_x)

    # PORTS
    # Each input pin is a short stub beside its first element, so that both inputs carry the
    # same wire. Pins at the array's left end would give sin 12.5 um more met4 than fin.
    for name in ("f", "s"):
        end = (0 if name == "f" else ELEMENT_WIDTH) + IN_X
        wire(top, "m4", end - PIN_STUB, CHAIN[name], end, CHAIN[name], CHAIN_WIDTH)
        label(top, "m4", name + "in", end - PIN_STUB + 0.2, CHAIN[name])
    label(top, "m3", "vdd", 2.0, 0)
    label(top, "m3", "vss", 2.0, LOGIC_RAIL)
    label(top, "m3", "vbn", 2.0, VBN_Y)
    return top, end


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vernier_chain.gds"
    build()
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    layout.write(target)
