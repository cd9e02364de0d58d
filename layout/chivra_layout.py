# ----------------------------------------------------------------------------
# layout/chivra_layout.py : Chivra core layout on sky130A
# ----------------------------------------------------------------------------
"""Usage: python3 layout/chivra_layout.py [OUTDIR] [CELL ...]

Writes OUTDIR/CELL.gds for each drawn cell (default: build/gds, every cell).
The top cell's file, chivra.gds, holds the four blocks too.
"""
import csv
import math
import sys
from pathlib import Path

import gdstk

# ----------------------------------------------------------------------------
# layers and rules (sky130A, um)
# ----------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "rpm": (86, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
TEXT = 5
GRID = 0.005

# cut size, spacing and metal enclosure
CUTS = {
    "mcon": (0.17, 0.19, 0.06),
    "via1": (0.15, 0.17, 0.085),
    "via2": (0.20, 0.20, 0.085),
    "via3": (0.20, 0.20, 0.09),
    "via4": (0.80, 0.80, 0.31),
}
CUT_HALF = {name: size / 2 for name, (size, space, enclosure) in CUTS.items()}
STACK = ["li1", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]

# electromigration limits at Tj 90 C (kit technology LEF)
J_MA_PER_UM = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8, "met5": 10.17}
I_VIA_MA    = {"via1": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}
I_VIA1_MA   = I_VIA_MA["via1"]

# points inside the leaves that the core's supply network lands on
ANCHORS = {}

# transistor columns, guard ring and gaps
SD_WIDTH    = 0.33
RING        = 0.34
SIDE_GAP    = 1.0
GATE_GAP    = 0.9

# res_high_po heads, and the rpm's reach past the body
HEAD        = 2.08
RES_END     = HEAD + 0.2
SLOT        = (0.19, 2.0)
SLOT_PITCH  = 0.71
SLOT_EDGE   = 0.285

# clearances between blocks
RPM_SPACE   = 0.84
MIM_CLEAR   = 1.34

# bias device rows and channel tracks
ISLAND_GAP  = 0.8
PIN_WIDTH   = 0.26
TRACK_WIDTH = 0.32
TRACK_PITCH = 0.5
ROW_RAIL    = 1.2


# ----------------------------------------------------------------------------
# drawing helpers
# ----------------------------------------------------------------------------
def snap(value):
    return round(value / GRID) * GRID


def on_grid(name, value):
    if abs(snap(value) - value) > 1e-9:
        print(f"warning: {name} = {value:.6g} is off the {GRID} um grid, drawn as {snap(value):.3f}", file=sys.stderr)


def floor_grid(value):
    return math.floor(value / GRID + 1e-6) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def array(cell, layer, box, size, space):
    """Squares of size at pitch size + space, centred in box. Returns their extent."""
    x0, y0, x1, y1 = box
    pitch = size + space
    nx = int((x1 - x0 - size) / pitch + 1e-6) + 1
    ny = int((y1 - y0 - size) / pitch + 1e-6) + 1
    if nx < 1 or ny < 1:
        raise ValueError(f"no room for {layer} in {box}")
    left = x0 + floor_grid((x1 - x0 - (nx - 1) * pitch - size) / 2)
    bottom = y0 + floor_grid((y1 - y0 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, layer, left + i * pitch, bottom + j * pitch,
                 left + i * pitch + size, bottom + j * pitch + size)
    return (left, bottom, left + (nx - 1) * pitch + size, bottom + (ny - 1) * pitch + size)


def vias(cell, box, lower, upper):
    """Metal on every level from lower to upper over box, with cut arrays between."""
    first, last = STACK.index(lower), STACK.index(upper)
    for metal in STACK[first:last + 1:2]:
        rect(cell, metal, *box)
    for cut in STACK[first + 1:last:2]:
        size, space, enclosure = CUTS[cut]
        x0, y0, x1, y1 = box
        array(cell, cut, (x0 + enclosure, y0 + enclosure, x1 - enclosure, y1 - enclosure), size, space)
    return box


def label(cell, layer, text, box):
    x0, y0, x1, y1 = box
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=LAYERS[layer][0], texttype=TEXT))


def strap_width(current_ma, layer):
    return current_ma / J_MA_PER_UM[layer]


def cut(cell, layer, x, y):
    half = CUT_HALF[layer]
    rect(cell, layer, x - half, y - half, x + half, y + half)


def drop(cell, pin, y):
    """Extends a met1 pin over a met2 track at y, with its via."""
    x0, y0, x1, y1 = pin[1:5]
    rect(cell, "met1", x0, min(y0, y - 0.16), x1, max(y1, y + 0.16))
    cut(cell, "via1", (x0 + x1) / 2, y)


def track(cell, y, xs):
    return rect(cell, "met2", min(xs) - 0.2, y - TRACK_WIDTH / 2, max(xs) + 0.2, y + TRACK_WIDTH / 2)


def riser(cell, x, y0, y1, stops):
    """met3 from y0 to y1, with a via2 down at every stop."""
    box = rect(cell, "met3", x - 0.2, y0, x + 0.2, y1)
    for y in stops:
        cut(cell, "via2", x, y)
    return box


# ----------------------------------------------------------------------------
# devices
# ----------------------------------------------------------------------------
def ring_width(l, nf):
    """Outer width of the guard ring that mosfet() draws."""
    return nf * (l + SD_WIDTH) + SD_WIDTH + 2 * (SIDE_GAP + RING)


def mosfet(cell, x, y, kind, w, l, nf, current_ma, flip=False):
    """nfet_01v8 or pfet_01v8 of nf vertical fingers in its own guard ring.

    (x, y) is the ring's lower-left corner. Gate bars join both ends of the
    fingers, and the lower one (upper when flipped) ends in a met2 pad at each
    side. Sources are strapped by a met2 band over the half of the fingers next
    to the pads, drains by one over the other half. Returns the ring, diff,
    gate pads and bands.
    """
    on_grid(f"{kind} finger width", w / nf)
    on_grid(f"{kind} L", l)
    finger = snap(w / nf)
    pitch = l + SD_WIDTH
    length = nf * pitch + SD_WIDTH
    origin_x = x + RING + SIDE_GAP
    origin_y = y + RING + GATE_GAP

    def place(u0, v0, u1, v1):
        if flip:
            v0, v1 = finger - v1, finger - v0
        return (origin_x + u0, origin_y + v0, origin_x + u1, origin_y + v1)

    def box(layer, *corners):
        return rect(cell, layer, *place(*corners))

    def cuts(layer, *corners, size=0.17, space=0.17):
        return array(cell, layer, place(*corners), size, space)

    # fingers
    diff = box("diff", 0, 0, length, finger)
    for i in range(nf):
        gate = SD_WIDTH + i * pitch
        box("poly", gate, -0.50, gate + l, finger + 0.50)

    # gate bars, joined on met1
    # Poly contacts sit 0.25 from the diff because a pfet needs 0.235 (licon.9).
    for v0, v1 in ((-0.52, -0.15), (finger + 0.15, finger + 0.52)):
        box("poly", -0.7, v0 + 0.02, length + 0.7, v1 - 0.02)
        cuts("licon", -0.62, v0 + 0.10, length + 0.62, v1 - 0.10)
        box("npc", -0.75, v0, length + 0.75, v1)
        box("li1", -0.7, v0 + 0.10, length + 0.7, v1 - 0.10)
        cuts("mcon", -0.64, v0 + 0.10, length + 0.64, v1 - 0.10, space=0.19)
        box("met1", -0.7, v0 + 0.055, length + 0.7, v1 - 0.055)
    for u in (-0.7, length + 0.44):
        box("met1", u, -0.465, u + 0.26, finger + 0.465)
    gates = []
    for u in (-0.7, length + 0.38):
        cuts("via1", u + 0.085, -0.41, u + 0.235, -0.26, size=0.15)
        gates.append(box("met2", u, -0.465, u + 0.32, -0.205))

    # source and drain bands
    middle = floor_grid(finger / 2)
    if middle - 0.35 < strap_width(current_ma, "met2"):
        raise ValueError(f"{kind} fingers of {finger} um are too short for {current_ma} mA straps")
    source = box("met2", 0, 0.15, length, middle - 0.2)
    drain = box("met2", 0, middle + 0.2, length, finger)

    # source and drain columns
    for j in range(nf + 1):
        centre = SD_WIDTH / 2 + j * pitch
        licons = cuts("licon", centre - 0.085, 0.06, centre + 0.085, finger - 0.06)
        rect(cell, "li1", licons[0], licons[1] - 0.08, licons[2], licons[3] + 0.08)
        mcons = cuts("mcon", centre - 0.085, 0.10, centre + 0.085, finger - 0.10, space=0.19)
        column = rect(cell, "met1", mcons[0] - 0.045, mcons[1] - 0.06, mcons[2] + 0.045, mcons[3] + 0.06)
        band = drain if j % 2 else source
        low, high = max(band[1], column[1]) + 0.085, min(band[3], column[3]) - 0.085
        placed = array(cell, "via1", (column[0] + 0.055, low, column[2] - 0.055, high), 0.15, 0.17)
        column_ma = current_ma / math.ceil(nf / 2) if 0 < j < nf else current_ma / nf
        if round((placed[3] - placed[1] + 0.17) / 0.32) * I_VIA1_MA < column_ma:
            raise ValueError(f"{kind} column {j} has too few via1 for {column_ma:.2f} mA")

    # guard ring
    u0, u1 = -SIDE_GAP - RING, length + SIDE_GAP + RING
    v0, v1 = -GATE_GAP - RING, finger + GATE_GAP + RING
    for side in [(u0, v0, u1, v0 + RING), (u0, v1 - RING, u1, v1),
                 (u0, v0 + RING, u0 + RING, v1 - RING), (u1 - RING, v0 + RING, u1, v1 - RING)]:
        for layer in ("tap", "li1", "met1"):
            box(layer, *side)
    # Ring contacts stop short of the corners, where a tap contact would lack
    # its 0.12 um overhang along the ring (licon.7).
    clear = RING + 0.2
    for side in [(u0 + clear, v0, u1 - clear, v0 + RING), (u0 + clear, v1 - RING, u1 - clear, v1),
                 (u0, v0 + clear, u0 + RING, v1 - clear), (u1 - RING, v0 + clear, u1, v1 - clear)]:
        cuts("licon", *side)
        cuts("mcon", *side, space=0.19)

    # implants and well
    device_implant, ring_implant = ("nsdm", "psdm") if kind == "nfet" else ("psdm", "nsdm")
    box(device_implant, -0.125, -0.125, length + 0.125, finger + 0.125)
    out, inner = 0.125, RING + 0.125
    for side in [(u0 - out, v0 - out, u1 + out, v0 + inner), (u0 - out, v1 - inner, u1 + out, v1 + out),
                 (u0 - out, v0 + inner, u0 + inner, v1 - inner), (u1 - inner, v0 + inner, u1 + out, v1 - inner)]:
        box(ring_implant, *side)
    if kind == "pfet":
        box("nwell", u0 - 0.18, v0 - 0.18, u1 + 0.18, v1 + 0.18)

    return {"ring": tuple(map(snap, place(u0, v0, u1, v1))), "diff": diff,
            "gate_left": gates[0], "gate_right": gates[1], "source": source, "drain": drain}


def mos_capacitor(cell, x, y, l, finger, nf, reach):
    """Row of nfet_01v8 fingers used as a capacitor, the gate bar below and the tap above.

    (x, y) is the diff's lower-left corner, and both met1 bars run reach past the
    diff's ends. Sources and drains reach the tap on li1. Returns the met1 of the
    gate bar and of the tap.
    """
    pitch = l + SD_WIDTH
    length = nf * pitch + SD_WIDTH

    def box(layer, u0, v0, u1, v1):
        return rect(cell, layer, x + u0, y + v0, x + u1, y + v1)

    def cuts(layer, u0, v0, u1, v1, space=0.17):
        return array(cell, layer, (x + u0, y + v0, x + u1, y + v1), 0.17, space)

    # fingers
    box("diff", 0, 0, length, finger)
    box("nsdm", -0.125, -0.125, length + 0.125, finger + 0.125)
    for i in range(nf):
        gate = SD_WIDTH + i * pitch
        box("poly", gate, -0.50, gate + l, finger + 0.15)

    # gate bar
    box("poly", -0.7, -0.50, length + 0.7, -0.17)
    cuts("licon", -0.62, -0.42, length + 0.62, -0.25)
    box("npc", -0.75, -0.52, length + 0.75, -0.15)
    box("li1", -0.7, -0.42, length + 0.7, -0.25)
    cuts("mcon", -0.64, -0.42, length + 0.64, -0.25, space=0.19)
    gate = box("met1", -reach, -0.9, length + reach, -0.205)

    # tap strip
    tap_low, tap_high = finger + 0.45, finger + 0.79
    box("tap", -0.7, tap_low, length + 0.7, tap_high)
    box("psdm", -0.825, tap_low - 0.125, length + 0.825, tap_high + 0.125)
    box("li1", -0.7, tap_low, length + 0.7, tap_high)
    cuts("licon", -0.5, tap_low + 0.085, length + 0.5, tap_high - 0.085)
    cuts("mcon", -0.5, tap_low + 0.085, length + 0.5, tap_high - 0.085, space=0.19)
    tap = box("met1", -reach, tap_low, length + reach, tap_high + 0.3)

    # columns on li1 to the tap
    for j in range(nf + 1):
        centre = SD_WIDTH / 2 + j * pitch
        licons = cuts("licon", centre - 0.085, 0.06, centre + 0.085, finger - 0.06)
        rect(cell, "li1", licons[0], licons[1] - 0.08, licons[2], y + tap_high)
    return {"gate": gate, "tap": tap, "length": length}


def island(cell, x, edge, side, kind, w, l, nf, gate, columns):
    """Fingers on one diffusion, gate bar on the rail side, pad at the left.

    edge is the diffusion's edge on the channel side, and side is +1 when the
    channel lies above. Returns the met1 pins as [net, x0, y0, x1, y1], and the
    length of the diffusion.
    """
    def place(u0, v0, u1, v1):
        y0, y1 = edge - side * v0, edge - side * v1
        return (x + u0, min(y0, y1), x + u1, max(y0, y1))

    def box(layer, *corners):
        return rect(cell, layer, *place(*corners))

    def cuts(layer, *corners, space=0.17):
        return array(cell, layer, place(*corners), 0.17, space)

    pitch = l + SD_WIDTH
    length = nf * pitch + SD_WIDTH
    box("diff", 0, 0, length, w)
    box("psdm" if kind == "pfet" else "nsdm", -0.125, -0.125, length + 0.125, w + 0.125)

    # fingers and bar
    for i in range(nf):
        box("poly", SD_WIDTH + i * pitch, -0.13, SD_WIDTH + i * pitch + l, w + 0.15)
    box("poly", -0.565, w + 0.15, length - SD_WIDTH, w + 0.55)

    # gate pad
    # The pad's contact sits 0.315 um left of the diffusion, which keeps a pfet's
    # psdm 0.11 um clear of it (licon.9) and leaves room for the next island's column.
    cuts("licon", -0.485, w + 0.265, -0.315, w + 0.435)
    box("npc", -0.585, w + 0.165, -0.215, w + 0.535)
    box("li1", -0.5, w + 0.185, -0.3, w + 0.515)
    cuts("mcon", -0.485, w + 0.265, -0.315, w + 0.435)
    pins = [[gate, *box("met1", -0.53, 0, -0.27, w + 0.495)]]

    # source and drain columns
    for j, net in enumerate(columns):
        centre = SD_WIDTH / 2 + j * pitch
        licons = cuts("licon", centre - 0.085, 0.06, centre + 0.085, w - 0.06)
        rect(cell, "li1", licons[0] - 0.01, licons[1] - 0.08, licons[2] + 0.01, licons[3] + 0.08)
        array(cell, "mcon", licons, 0.17, 0.19)
        pins.append([net, *box("met1", centre - PIN_WIDTH / 2, 0, centre + PIN_WIDTH / 2, w)])
    return pins, length


def device_row(cell, x, edge, side, kind, devices, rail_net):
    """Islands left to right on one tap strip and rail.

    devices holds (name, w, l, nf, gate, columns); name None is a dummy, every
    terminal on the rail. Returns the pins off the rail, and the rail.
    """
    deepest = max(device[1] for device in devices)
    reach = deepest + 0.75
    pins = []
    start = x
    for name, w, l, nf, gate, columns in devices:
        if name is None:
            gate, columns = rail_net, [rail_net] * (nf + 1)
        placed, length = island(cell, x + ISLAND_GAP, edge, side, kind, w, l, nf, gate, columns)
        for pin in placed:
            net, x0, y0, x1, y1 = pin
            if net == rail_net:
                far = edge - side * reach
                rect(cell, "met1", x0, min(y0, far), x1, max(y1, far))
            else:
                pins.append(pin)
        x += ISLAND_GAP + length
    end = x + ISLAND_GAP

    # tap strip under the rail
    tap = (edge - side * (deepest + 0.95), edge - side * (deepest + 1.29))
    low, high = min(tap), max(tap)
    rect(cell, "tap", start, low, end, high)
    rect(cell, "nsdm" if kind == "pfet" else "psdm", start - 0.125, low - 0.125, end + 0.125, high + 0.125)
    array(cell, "licon", (start + 0.2, low + 0.06, end - 0.2, high - 0.06), 0.17, 0.17)
    rect(cell, "li1", start + 0.1, low, end - 0.1, high)
    array(cell, "mcon", (start + 0.2, low + 0.06, end - 0.2, high - 0.06), 0.17, 0.19)
    rail_far = edge - side * (reach + ROW_RAIL)
    rail = rect(cell, "met1", start, min(rail_far, edge - side * reach), end, max(rail_far, edge - side * reach))
    if kind == "pfet":
        rect(cell, "nwell", start - 0.4, min(rail_far, edge + side * 0.5), end + 0.4,
             max(rail_far, edge + side * 0.5))
    return pins, rail


def rpm_margin(w):
    """rpm beside a res_high_po body, for its 1.27 um minimum width."""
    return max(0.2, (1.27 - w) / 2)


def res_high_po(cell, x, y, w, l, axis="y"):
    """res_high_po of body w x l, current along axis, with its contact heads.

    (x, y) is the body's lower-left corner. Returns the met1 of the two heads,
    the one at the lower coordinate first.
    """
    on_grid("res_high_po w", w)
    on_grid("res_high_po l", l)

    def place(u0, v0, u1, v1):
        return (x + v0, y + u0, x + v1, y + u1) if axis == "x" else (x + u0, y + v0, x + u1, y + v1)

    def box(layer, *corners):
        return rect(cell, layer, *place(*corners))

    # body, marker and implants
    # Magic takes w and l from the poly resistor marker, so it covers the body exactly.
    box("polyres", 0, 0, w, l)
    box("poly", 0, -HEAD, w, l + HEAD)
    box("rpm", -rpm_margin(w), -RES_END, w + rpm_margin(w), l + RES_END)
    box("psdm", -0.11, -HEAD - 0.11, w + 0.11, l + HEAD + 0.11)
    box("npc", -0.095, -HEAD - 0.095, w + 0.095, l + HEAD + 0.095)

    # contact heads
    slots = int((w - 2 * SLOT_EDGE - SLOT[0]) / SLOT_PITCH + 1e-6) + 1
    first = floor_grid((w - (slots - 1) * SLOT_PITCH - SLOT[0]) / 2)
    heads = []
    for start in (-SLOT[1], l):
        for k in range(slots):
            box("licon", first + k * SLOT_PITCH, start, first + k * SLOT_PITCH + SLOT[0], start + SLOT[1])
        box("li1", 0, start - 0.08, w, start + SLOT[1] + 0.08)
        array(cell, "mcon", place(0.06, start + 0.04, w - 0.06, start + SLOT[1] - 0.04), 0.17, 0.19)
        heads.append(box("met1", 0, start - 0.02, w, start + SLOT[1] + 0.02))
    return heads


def cap_mim(cell, x, y, w, l):
    """cap_mim_m3_1 of w x l; (x, y) is the capm's lower-left corner. Returns (top met4, bottom met3)."""
    on_grid("cap_mim_m3_1 w", w)
    on_grid("cap_mim_m3_1 l", l)
    rect(cell, "capm", x, y, x + w, y + l)
    bottom = rect(cell, "met3", x - 0.3, y - 0.3, x + w + 0.3, y + l + 0.3)
    array(cell, "via3", (x + 0.4, y + 0.4, x + w - 0.4, y + l - 0.4), 0.2, 0.6)
    top = rect(cell, "met4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    return top, bottom


# ----------------------------------------------------------------------------
# chivra_stage1
# ----------------------------------------------------------------------------
def chivra_stage1():
    cell = gdstk.Cell("chivra_stage1")

    # sizes, as in cells/chivra_stage1.spice
    # Cin is 55 units of 28.55 x 25.45 um (39,963 um2 for the schematic's 40,000),
    # in five rows so that the cell is as tall as the blocks beside it in the core.
    cin_w, cin_l, cin_columns, cin_rows = 28.55, 25.45, 11, 5
    cin_gap = 0.84
    cd_l = 4.0
    cd_row_nf = 48
    cd_finger, cd_nf, cd_strips = 22.0, 12, 5
    m1_w, m1_l, m1_nf = 800, 0.15, 80
    m2_w, m2_l, m2_nf = 240, 0.15, 24
    src1_w, src1_l, src1_nf = 1600, 0.25, 160
    rf_w, rf_l = 2.85, 2.07
    rl1_w, rl1_l = 8.0, 2.12
    current_ma = 8.0
    finger = 10.0
    rail = 2.0
    vss_height = 3.0
    margin = 1.0
    reach = 1.5

    # floorplan, bottom to top
    cd_length = cd_nf * (cd_l + SD_WIDTH) + SD_WIDTH
    cd_x = margin + reach
    plate_x = cd_x + cd_length + reach + 1.2
    cin_span_x = cin_columns * (cin_w + cin_gap) - cin_gap
    cin_span_y = cin_rows * (cin_l + cin_gap) - cin_gap
    width = plate_x + cin_span_x + 0.6 + margin
    row = rail + 1.0
    diff_y = row + RING + GATE_GAP
    vss_y = row + finger + 2 * (GATE_GAP + RING) + 1.0
    plate_y = vss_y + vss_height + 1.0
    capm_x, capm_y = plate_x + 0.3, plate_y + 0.3

    # device row, right-aligned
    m1_x = width - margin - ring_width(m1_l, m1_nf)
    m2_x = m1_x + RING - ring_width(m2_l, m2_nf)
    rf_x = m2_x - 1.0 - rpm_margin(rf_w) - rf_w
    rl1_x = rf_x - rpm_margin(rf_w) - RPM_SPACE - RES_END - rl1_l
    src1_x = rl1_x - RES_END - 1.0 - ring_width(src1_l, src1_nf)

    # src1, M1 and M2
    # M1 is flipped so that its gate pads face Cin and its source faces the VSS rail.
    # M2 shares M1's ring side, and X1 runs straight across it.
    src1 = mosfet(cell, src1_x, row, "pfet", src1_w, src1_l, src1_nf, current_ma)
    ANCHORS["src1_source"] = src1["source"]
    m1 = mosfet(cell, m1_x, row, "nfet", m1_w, m1_l, m1_nf, current_ma, flip=True)
    m2 = mosfet(cell, m2_x, row, "nfet", m2_w, m2_l, m2_nf, current_ma)

    # R_L1 and RF
    rl1_vdd1, rl1_d1 = res_high_po(cell, rl1_x, diff_y + 1.0, rl1_w, rl1_l, axis="x")
    rf_d1, rf_g1 = res_high_po(cell, rf_x, diff_y + 7.5, rf_w, rf_l)

    # Cin units and plates
    # Units stay under the 30 um side that the kit's MIM generator allows.
    for i in range(cin_columns):
        for j in range(cin_rows):
            cap_mim(cell, capm_x + i * (cin_w + cin_gap), capm_y + j * (cin_l + cin_gap), cin_w, cin_l)
    plate = rect(cell, "met3", plate_x, plate_y, plate_x + cin_span_x + 0.6, plate_y + cin_span_y + 0.6)
    rect(cell, "met4", capm_x, capm_y, capm_x + cin_span_x, capm_y + cin_span_y)

    # C_D row and strips
    # C_D stays clear of the plate, because under it VDD1 couples about 0.19 pF onto RFIN.
    cd_row = mos_capacitor(cell, cd_x, diff_y, cd_l, finger, cd_row_nf, reach)
    if cd_row["tap"][2] + 2.0 > src1["ring"][0]:
        raise ValueError("C_D row runs into src1")
    strip_pitch = cd_finger + 2.2
    strips = [mos_capacitor(cell, cd_x, plate_y + 0.3 + k * strip_pitch, cd_l, cd_finger, cd_nf, reach)
              for k in range(cd_strips)]
    if strips[-1]["tap"][3] + 2.0 > plate[3] - 3.0:
        raise ValueError("C_D strips run into RFIN")

    # supply rails
    vdd = vias(cell, (0, 0, width, rail), "met1", "met2")
    vss = rect(cell, "met1", 0, vss_y, width, vss_y + vss_height)

    # src1 to VDD
    rect(cell, "met1", src1["ring"][0], rail, src1["ring"][2], row + RING)
    source = src1["source"]
    rect(cell, "met2", source[0], rail - 0.5, source[2], source[3])

    # M1 and M2 to VSS
    rect(cell, "met1", m2["ring"][0], m1["ring"][3] - RING, m1["ring"][2], vss_y)
    source = m1["source"]
    rect(cell, "met2", source[0], source[1], source[2], vss_y + vss_height)
    ANCHORS["m1_source"] = (source[0], vss_y, source[2], vss_y + vss_height)
    vias(cell, (source[0], vss_y, source[2], vss_y + vss_height), "met1", "met2")

    # C_D taps to VSS
    tap = cd_row["tap"]
    rect(cell, "met1", tap[0], tap[3], tap[2], vss_y)
    spine = strips[0]["tap"][0]
    rect(cell, "met2", spine, vss_y, spine + 0.6, strips[-1]["tap"][3])
    vias(cell, (spine, vss_y, spine + 0.6, vss_y + vss_height), "met1", "met2")
    for strip in strips:
        tap = strip["tap"]
        vias(cell, (spine, tap[1], spine + 0.6, tap[3]), "met1", "met2")

    # VDD1 to R_L1 and C_D
    drain = src1["drain"]
    vdd1_low, vdd1_high = diff_y + 5.2, diff_y + 9.0
    rect(cell, "met2", drain[2] - 1.0, vdd1_low, rl1_vdd1[2], vdd1_high)
    vias(cell, (rl1_vdd1[0], vdd1_low, rl1_vdd1[2], vdd1_high), "met1", "met2")
    gate = cd_row["gate"]
    link = vias(cell, (gate[2] - 0.6, gate[1], gate[2], gate[3]), "met1", "met2")
    rect(cell, "met2", link[0], link[1], link[2], drain[3])
    rect(cell, "met2", link[0], drain[1], drain[0] + 2.0, drain[3])

    # VDD1 up to the strips
    spine = strips[0]["gate"][2] - 0.6
    vdd1 = rect(cell, "met2", spine, gate[1], spine + 0.6, strips[-1]["gate"][3])
    for bar in [cd_row["gate"]] + [strip["gate"] for strip in strips]:
        vias(cell, (spine, bar[1], spine + 0.6, bar[3]), "met1", "met2")

    # X1
    x1 = rect(cell, "met2", m2["source"][2], m2["source"][1], m1["drain"][0], m2["source"][3])

    # D1 on met3
    d1_low, d1_high = rf_d1[1], rf_d1[3]
    vias(cell, (rl1_d1[0], d1_low, rl1_d1[2], d1_high), "met1", "met3")
    vias(cell, rf_d1, "met1", "met3")
    vias(cell, (m2["drain"][0], d1_low, m2["drain"][2], d1_high), "met2", "met3")
    d1 = rect(cell, "met3", rl1_d1[0], d1_low, width, d1_high)

    # G1 up to the plates
    g1 = []
    for pad, u0, u1 in ((m1["gate_left"], -0.2, 0.08), (m1["gate_right"], -0.08, 0.2)):
        stack = vias(cell, (pad[0] + u0, pad[1], pad[2] + u1, pad[1] + 0.7), "met2", "met4")
        g1.append(rect(cell, "met4", stack[0], stack[1], stack[2], capm_y + 1.0))
    centre = (rf_g1[0] + rf_g1[2]) / 2
    stack = vias(cell, (centre - 0.35, rf_g1[1] + 0.6, centre + 0.35, rf_g1[1] + 1.3), "met1", "met4")
    rect(cell, "met4", stack[0], stack[1], stack[2], capm_y + 1.0)

    # bias inputs, out right
    pins = {}
    for name, pad, level in (("VP1", src1["gate_left"], 0.2), ("VCAS1", m2["gate_left"], 1.2)):
        stack = vias(cell, (pad[0] - 0.3, rail + 0.3, pad[0] + 0.4, rail + 0.85), "met2", "met3")
        rect(cell, "met2", pad[0], stack[1], pad[2], pad[3])
        rect(cell, "met3", stack[0], level, stack[2], stack[3])
        # VCAS1 is M2's AC ground through the bias block's decap, so its line is wide.
        pins[name] = rect(cell, "met3", stack[0], level, width, level + (2.0 if name == "VCAS1" else 0.5))

    # RFIN, out left
    rfin = rect(cell, "met3", 0, plate[3] - 3.0, plate[0], plate[3])

    # ports and probed nets
    label(cell, "met3", "RFIN", (0, rfin[1], 0.5, rfin[3]))
    label(cell, "met3", "D1", (width - 0.5, d1[1], width, d1[3]))
    for name, box in pins.items():
        label(cell, "met3", name, (width - 0.5, box[1], width, box[3]))
    label(cell, "met1", "VDD", vdd)
    label(cell, "met1", "VSS", vss)
    label(cell, "met4", "G1", g1[0])
    label(cell, "met2", "X1", x1)
    label(cell, "met2", "VDD1", (vdd1[0], vss[1], vdd1[2], vss[3]))
    return cell


# ----------------------------------------------------------------------------
# chivra_stage2
# ----------------------------------------------------------------------------
def chivra_stage2():
    cell = gdstk.Cell("chivra_stage2")

    # sizes, as in cells/chivra_stage2.spice
    cc_side = 38.7
    rb2_w, rb2_l = 1.0, 20.3
    m3_w, m3_l, m3_nf = 240, 0.18, 24
    rs3_w, rs3_l = 40.0, 2.43
    m4_w, m4_l, m4_nf = 80, 0.15, 8
    rl2_w, rl2_l = 12.0, 2.1
    current_ma = 3.0
    rail = 1.5
    base = rail + 1.5

    # C_c and D1
    top_plate, bottom_plate = cap_mim(cell, 1.5, base, cc_side, cc_side)
    d1 = rect(cell, "met3", 0, base, bottom_plate[0], base + 6)

    # R_B2
    rb2_x = top_plate[2] + 0.2 + MIM_CLEAR + 1.0
    rb2_g3, rb2_vb2 = res_high_po(cell, rb2_x, base + RES_END, rb2_w, rb2_l)

    # R_S3 on its side
    rs3_x = rb2_x + rb2_w + rpm_margin(rb2_w) + RPM_SPACE + RES_END
    rs3_vss, rs3_s3 = res_high_po(cell, rs3_x, base + rpm_margin(rs3_w), rs3_w, rs3_l, axis="x")

    # M3, M4 and R_L2
    m3_x = rs3_x + rs3_l + RES_END + 1.0
    m3 = mosfet(cell, m3_x, base, "nfet", m3_w, m3_l, m3_nf, current_ma)
    m4_x = m3_x + floor_grid((ring_width(m3_l, m3_nf) - ring_width(m4_l, m4_nf)) / 2)
    m4 = mosfet(cell, m4_x, m3["ring"][3] + 1.0, "nfet", m4_w, m4_l, m4_nf, current_ma)
    rl2_x = floor_grid((m4["diff"][0] + m4["diff"][2] - rl2_w) / 2)
    rl2_d2, rl2_vdd = res_high_po(cell, rl2_x, m4["ring"][3] + 1.0 + RES_END, rl2_w, rl2_l)
    right = m3["ring"][2] + 2.5

    # S3
    # Both heads of R_S3 are strapped up to met3 along their whole length, because
    # its long met1 heads, fed from one end, would add more than an ohm to it.
    for head in (rs3_s3, rs3_vss):
        vias(cell, head, "met1", "met3")
    ANCHORS["rs3_vss"] = rs3_vss
    rect(cell, "met2", rs3_s3[0], m3["source"][1], m3["source"][0], m3["source"][3])

    # X3
    rect(cell, "met2", m4["source"][0], m3["drain"][1], m4["source"][2], m4["source"][3])

    # D2, out on the right
    rect(cell, "met2", m4["drain"][0], m4["drain"][1], m4["drain"][2], rl2_d2[3])
    vias(cell, rl2_d2, "met1", "met2")
    d2 = rect(cell, "met2", rl2_d2[2], rl2_d2[1], right, rl2_d2[3])

    # G3 on met4
    gate = m3["gate_right"]
    g3_low, g3_high = gate[1] - 0.3, gate[3] + 0.3
    stack_x = m3["ring"][2] + 0.6
    rect(cell, "met2", gate[0], gate[1], stack_x + 0.9, gate[3])
    vias(cell, (stack_x, g3_low, stack_x + 0.9, g3_high), "met2", "met4")
    vias(cell, (rb2_g3[0], g3_low, rb2_g3[2], g3_high), "met1", "met4")
    rect(cell, "met4", top_plate[2] - 1.0, g3_low, stack_x + 0.9, g3_high)

    # VCAS2, out on the right
    pad = m4["gate_right"]
    vcas2 = rect(cell, "met2", pad[0], pad[1], right, pad[3])

    # VSS rail, rings and R_S3
    vss = rect(cell, "met1", 0, 0, right, rail)
    rect(cell, "met1", m3["ring"][0], rail, m3["ring"][2], m3["ring"][1] + RING)
    rect(cell, "met1", m4["ring"][0], m3["ring"][3] - RING, m4["ring"][2], m4["ring"][1] + RING)
    rect(cell, "met1", rs3_vss[0], rail, rs3_vss[2], rs3_vss[1])

    # ports
    label(cell, "met3", "D1", d1)
    label(cell, "met2", "D2", (d2[2] - 0.5, d2[1], d2[2], d2[3]))
    label(cell, "met1", "VB2", rb2_vb2)
    label(cell, "met2", "VCAS2", (vcas2[2] - 0.5, vcas2[1], vcas2[2], vcas2[3]))
    label(cell, "met1", "VDD", rl2_vdd)
    label(cell, "met1", "VSS", vss)
    return cell


# ----------------------------------------------------------------------------
# chivra_buffer
# ----------------------------------------------------------------------------
def chivra_buffer():
    cell = gdstk.Cell("chivra_buffer")

    # sizes, as in cells/chivra_buffer.spice
    hdr3_w, hdr3_l, hdr3_nf = 1600, 0.25, 80
    m5_w, m5_l, m5_nf = 300, 0.15, 30
    m6_w, m6_l, m6_nf = 600, 0.5, 60
    rs6_w, rs6_l = 30.0, 0.58
    current_ma = 5.0
    rail = 2.0
    margin = 2.0

    # R_S6 and device stack
    centre = margin + ring_width(m6_l, m6_nf) / 2
    rs6_x, rs6_y = floor_grid(centre - rs6_w / 2), rail + 1.0 + RES_END
    rs6_vss, rs6_s6 = res_high_po(cell, rs6_x, rs6_y, rs6_w, rs6_l)
    m6 = mosfet(cell, margin, rs6_y + rs6_l + RES_END + 1.0, "nfet", m6_w, m6_l, m6_nf, current_ma)
    m5 = mosfet(cell, floor_grid(centre - ring_width(m5_l, m5_nf) / 2), m6["ring"][3] + 1.0,
                "nfet", m5_w, m5_l, m5_nf, current_ma)
    hdr3 = mosfet(cell, floor_grid(centre - ring_width(hdr3_l, hdr3_nf) / 2), m5["ring"][3] + 1.0,
                  "pfet", hdr3_w, hdr3_l, hdr3_nf, current_ma, flip=True)
    right = max(m6["ring"][2], hdr3["ring"][2]) + margin
    top = hdr3["ring"][3] + 1.0

    # supply rails
    vss = vias(cell, (0, 0, right, rail), "met1", "met2")
    vdd = vias(cell, (0, top, right, top + rail), "met1", "met2")
    rect(cell, "met1", m5["ring"][0], m6["ring"][3] - RING, m5["ring"][2], m5["ring"][1] + RING)
    rect(cell, "met1", hdr3["ring"][0], hdr3["ring"][3] - RING, hdr3["ring"][2], top)

    # M6's ring to VSS
    clear = rpm_margin(rs6_w) + 0.5
    rect(cell, "met1", m6["ring"][0], rail, rs6_x - clear, m6["ring"][1] + RING)
    rect(cell, "met1", rs6_x + rs6_w + clear, rail, m6["ring"][2], m6["ring"][1] + RING)

    # S6 and R_S6 to VSS
    for head in (rs6_s6, rs6_vss):
        vias(cell, head, "met1", "met2")
    rect(cell, "met2", rs6_vss[0], rail, rs6_vss[2], rs6_vss[1])
    rect(cell, "met2", rs6_s6[0], rs6_s6[1], rs6_s6[2], m6["source"][3])

    # RFOUT, DH and header source
    rect(cell, "met2", m5["source"][0], m6["drain"][1], m5["source"][2], m5["source"][3])
    rect(cell, "met2", m5["drain"][0], m5["drain"][1], m5["drain"][2], hdr3["drain"][3])
    rect(cell, "met2", hdr3["source"][0], hdr3["source"][1], hdr3["source"][2], top)

    # gates left, RFOUT right
    pins = {}
    for name, device in (("VTAIL", m6), ("D2", m5), ("ENB_RF", hdr3)):
        pad = device["gate_left"]
        pins[name] = rect(cell, "met2", 0, pad[1], pad[2], pad[3])
    source = m5["source"]
    pins["RFOUT"] = rect(cell, "met2", source[2], source[1], right, source[3])
    ANCHORS["m5_source"] = source

    # ports
    for name, box in pins.items():
        edge = box[0] if name != "RFOUT" else box[2] - 0.5
        label(cell, "met2", name, (edge, box[1], edge + 0.5, box[3]))
    label(cell, "met1", "VDD", vdd)
    label(cell, "met1", "VSS", vss)
    return cell


# ----------------------------------------------------------------------------
# chivra_bias
# ----------------------------------------------------------------------------
def chivra_bias():
    cell = gdstk.Cell("chivra_bias")

    # plate rows and lanes
    near_side, near_gap = 31.6, 1.8
    near_bottom = 24.7
    near_top = near_bottom + near_side
    far_top = near_bottom - 1.8
    lane_pitch = 2.24
    channel = 9.0

    # decaps, near and far rows
    # The near row lists its top plate and strap x. The far row adds x and side,
    # then the strap's x at its plate and in the near row's gap.
    near_caps = [("XCT", "VTAIL", 25.0), ("XCB2", "VB2", 60.5), ("XCC1", "VCAS1", 70.0)]
    far_caps = [
        ("XCD",  "delay",    0.5,  22.4, 21.5,  32.55),
        ("XCM",  "vr_drain", 25.0, 15.8, 33.45, 33.45),
        ("XCC2", "VCAS2",    43.2, 11.2, 53.5,  65.95),
        ("XCQ",  "vp1_gate", 56.2, 22.4, 66.85, 66.85),
    ]
    near, far = {}, {}
    for k, (name, net, strap) in enumerate(near_caps):
        near[name] = cap_mim(cell, 0.5 + k * (near_side + near_gap), near_bottom, near_side, near_side)
    for name, net, x, side, strap, lane in far_caps:
        far[name] = cap_mim(cell, x, far_top - side, side, side)

    # resistors: lane, x, w, l, then each head's net and feed x
    # XRS3R is 0.665 wide, the 5 nm grid point nearest the schematic's 0.667.
    lanes = [near_top - 1.5 - lane_pitch * k for k in range(6)]
    resistors = {
        "XRD":   (0, 8.8,   0.35,  70.5, ("delay", 7.8),       ("rc_top", 80.3)),
        "XRV":   (1, 2.5,   0.35,  92.5, ("VSS", 2.1),         ("vr_gate", 96.6)),
        "XRQF":  (2, 2.5,   1,     14.1, ("vp1_filter", 0.75), ("vp1_loop", 17.6)),
        "XRC":   (2, 22.0,  1,     7.1,  ("VDD", 21.6),        ("core_source", 30.1)),
        "XRQL":  (2, 34.7,  0.9,   58.6, ("vp1_gate", 34.4),   ("vp1_left", 93.5)),
        "XRZ":   (3, 26.4,  0.35,  8,    ("vr_zero", 24.55),   ("vr_gate", 36.0)),
        "XRTF":  (3, 40.4,  1,     13.2, ("VTAIL", 39.4),      ("vtail_rep", 54.0)),
        "XRCF":  (3, 59.0,  1,     13.2, ("vcas1_rep", 58.0),  ("VCAS1", 73.2)),
        "XRQB":  (3, 77.6,  1,     3.75, ("vp1_source", 76.6), ("VSS", 82.3)),
        "XRX1":  (4, 22.4,  1,     40.6, ("VSS", 20.6),        ("m2_source", 63.6)),
        "XRS3R": (5, 56.0,  0.665, 2.43, ("m3_source", 55.6),  ("VSS", 59.5)),
        "XRS6R": (5, 63.85, 0.35,  0.89, ("s6_replica", 62.8), ("VSS", 65.0)),
    }
    heads = []
    for name, (lane, x, w, l, low, high) in resistors.items():
        first, second = res_high_po(cell, x, lanes[lane] - w / 2, w, l, axis="x")
        heads += [(*low, first), (*high, second)]

    # pmos row, VDD rail on top
    pmos = [
        # enable buffer and delayed enable
        ("XMENP",  2,     0.15, 1,  "EN",        ["VDD", "en_bar"]),
        ("XMEIP",  4,     0.35, 1,  "en_bar",    ["VDD", "en_buf"]),
        ("XMS2",   1,     0.35, 1,  "delay",     ["VDD", "schmitt_p"]),
        ("XMS1",   1,     0.35, 1,  "delay",     ["schmitt_p", "schmitt"]),
        ("XMS3",   1,     0.35, 1,  "schmitt",   ["VSS", "schmitt_p"]),
        ("XMR1",   4,     0.15, 1,  "schmitt",   ["VDD", "ready_mid"]),
        ("XMR2",   4,     0.15, 1,  "en_bar",    ["ready_mid", "ready"]),
        ("XMQH",   4,     0.15, 1,  "ready",     ["VDD", "VP1"]),
        ("XMOP",   3,     0.15, 16, "ready",     ["VDD", "ENB_RF"] * 8 + ["VDD"]),
        # start-up and power-down
        ("XMSKP1", 1,     0.35, 1,  "sense",     ["VDD", "kick_mid"]),
        ("XMSKP2", 1,     0.35, 1,  "en_bar",    ["kick_mid", "kick"]),
        ("XMPGU",  1,     0.15, 1,  "en_buf",    ["VDD", "pgate"]),
        ("XMPVU",  1,     0.15, 1,  "en_buf",    ["VDD", "vr_mirror"]),
        # pgate mirror, XMP1 at the centre
        (None,     6,     0.5,  1,  None,        None),
        ("XMP2",   6,     0.5,  2,  "pgate",     ["core_source", "ngate", "core_source"]),
        ("XMP2",   6,     0.5,  2,  "pgate",     ["core_source", "ngate", "core_source"]),
        ("XMVB",   6,     0.5,  1,  "pgate",     ["VDD", "vr_drain"]),
        ("XMB2C",  1.13,  0.5,  1,  "pgate",     ["VDD", "VB2"]),
        ("XMSP",   2,     0.5,  1,  "pgate",     ["VDD", "sense"]),
        ("XMP1",   6,     0.5,  2,  "pgate",     ["VDD", "pgate", "VDD"]),
        ("XMC1C",  0.485, 0.5,  1,  "pgate",     ["VDD", "vcas1_rep"]),
        ("XMTC",   1.13,  0.5,  1,  "pgate",     ["VDD", "vtail_rep"]),
        ("XMQS",   3,     0.5,  1,  "pgate",     ["VDD", "vp1_gate"]),
        ("XMP2",   6,     0.5,  2,  "pgate",     ["core_source", "ngate", "core_source"]),
        ("XMP2",   6,     0.5,  2,  "pgate",     ["core_source", "ngate", "core_source"]),
        (None,     6,     0.5,  1,  None,        None),
        # VCAS2 switch
        ("XMC2U",  2,     0.35, 1,  "en_bar",    ["VDD", "VCAS2"]),
        # vr_mirror copies about XMC1V
        (None,     5.07,  0.5,  1,  None,        None),
        ("XMB2V",  5.07,  0.5,  2,  "vr_mirror", ["VDD", "VB2", "VDD"]),
        ("XMTV",   5.07,  0.5,  2,  "vr_mirror", ["VDD", "vtail_rep", "VDD"]),
        ("XMPV",   4,     0.5,  1,  "vr_mirror", ["VDD", "vr_mirror"]),
        ("XMC1V",  4.38,  0.5,  2,  "vr_mirror", ["VDD", "vcas1_rep", "VDD"]),
        ("XMVR",   4,     0.5,  1,  "vr_mirror", ["VDD", "vr_gate"]),
        ("XMTV",   5.07,  0.5,  2,  "vr_mirror", ["VDD", "vtail_rep", "VDD"]),
        ("XMB2V",  5.07,  0.5,  2,  "vr_mirror", ["VDD", "VB2", "VDD"]),
        (None,     5.07,  0.5,  1,  None,        None),
        # RC charge, and the VP1 loop with XMQB at the centre
        ("XMCH",   1,     0.35, 1,  "en_bar",    ["VDD", "rc_top"]),
        ("XMQU",   1,     0.15, 1,  "en_buf",    ["VDD", "vp1_loop"]),
        (None,     10,    0.25, 1,  None,        None),
        ("XMQA",   10,    0.25, 1,  "vp1_loop",  ["VDD", "vp1_loop"]),
        ("XMQB",   10,    0.25, 1,  "vp1_loop",  ["VDD", "vp1_left"]),
        ("XMQA",   10,    0.25, 1,  "vp1_loop",  ["vp1_loop", "VDD"]),
        (None,     10,    0.25, 1,  None,        None),
    ]

    # nmos row, rail VSS below it
    nmos = [
        # enable buffer and delayed enable
        ("XMENN",  1,     0.15, 1,  "EN",        ["VSS", "en_bar"]),
        ("XMEIN",  2,     0.15, 1,  "en_bar",    ["VSS", "en_buf"]),
        ("XMDIS",  2,     0.15, 1,  "en_bar",    ["VSS", "delay"]),
        ("XMS5",   0.5,   0.15, 1,  "delay",     ["VSS", "schmitt_n"]),
        ("XMS4",   0.5,   0.15, 1,  "delay",     ["schmitt_n", "schmitt"]),
        ("XMS6",   1,     0.15, 1,  "schmitt",   ["VDD", "schmitt_n"]),
        ("XMR3",   1,     0.15, 1,  "schmitt",   ["VSS", "ready"]),
        ("XMR4",   1,     0.15, 1,  "en_bar",    ["VSS", "ready"]),
        ("XMQP",   2,     0.15, 1,  "ready",     ["VP1", "vp1_filter"]),
        ("XMON",   2.5,   0.15, 8,  "ready",     ["VSS", "ENB_RF"] * 4 + ["VSS"]),
        ("XMTD",   2,     0.15, 1,  "ENB_RF",    ["VSS", "VTAIL"]),
        # start-up and core
        ("XMSA",   0.42,  8,    1,  "pgate",     ["VSS", "sense"]),
        ("XMSKN1", 0.42,  0.15, 1,  "sense",     ["VSS", "kick"]),
        ("XMSKN2", 0.42,  0.15, 1,  "en_bar",    ["VSS", "kick"]),
        ("XMSI",   1,     0.15, 1,  "kick",      ["VSS", "pgate"]),
        ("XMNBD",  1,     0.15, 1,  "en_bar",    ["VSS", "ngate"]),
        (None,     5,     1,    1,  None,        None),
        ("XMN1",   5,     1,    1,  "ngate",     ["VSS", "ngate"]),
        ("XMN2",   5,     1,    1,  "ngate",     ["VSS", "pgate"]),
        ("XMN2",   5,     1,    1,  "ngate",     ["pgate", "VSS"]),
        ("XMN1",   5,     1,    1,  "ngate",     ["ngate", "VSS"]),
        (None,     5,     1,    1,  None,        None),
        # V_GS/R reference
        ("XMVDD",  1,     0.15, 1,  "en_bar",    ["VSS", "vr_drain"]),
        ("XMV1",   0.5,   0.15, 1,  "vr_gate",   ["VSS", "vr_drain"]),
        ("XMV3",   2,     0.5,  1,  "vr_drain",  ["VSS", "vr_mirror"]),
        # replicas and pull-downs
        ("XMB2D",  1,     0.15, 1,  "en_bar",    ["VSS", "VB2"]),
        ("XM4R",   1.33,  0.15, 1,  "VCAS2",     ["m3_drain", "VB2"]),
        ("XM3R",   4,     0.18, 1,  "VB2",       ["m3_source", "m3_drain"]),
        ("XM6R",   6,     0.5,  1,  "vtail_rep", ["s6_replica", "vtail_rep"]),
        ("XM2R",   1.2,   0.15, 1,  "vcas1_rep", ["m2_source", "vcas1_rep"]),
        ("XMC1D",  1,     0.15, 1,  "en_bar",    ["VSS", "VCAS1"]),
        ("XMC2D",  1,     0.15, 1,  "en_bar",    ["VSS", "VCAS2"]),
        ("XMQD",   1,     0.15, 1,  "en_bar",    ["VSS", "vp1_gate"]),
        # VP1 loop, XMQ1 at the centre
        (None,     5,     0.15, 1,  None,        None),
        ("XMQ4",   5,     0.15, 8,  "vp1_gate",  ["vp1_source", "vp1_loop"] * 4 + ["vp1_source"]),
        ("XMQ4",   5,     0.15, 8,  "vp1_gate",  ["vp1_source", "vp1_loop"] * 4 + ["vp1_source"]),
        ("XMQ1",   5,     0.15, 1,  "vp1_gate",  ["VSS", "vp1_gate"]),
        ("XMQ4",   5,     0.15, 8,  "vp1_gate",  ["vp1_source", "vp1_loop"] * 4 + ["vp1_source"]),
        ("XMQ4",   5,     0.15, 8,  "vp1_gate",  ["vp1_source", "vp1_loop"] * 4 + ["vp1_source"]),
        (None,     5,     0.15, 1,  None,        None),
    ]

    # device rows
    vss_bottom = near_top + 1.3
    n_edge = vss_bottom + ROW_RAIL + 0.75 + max(device[1] for device in nmos)
    n_pins, vss = device_row(cell, 0, n_edge, +1, "nfet", nmos, "VSS")
    p_edge = n_edge + channel
    p_pins, vdd = device_row(cell, 0, p_edge, -1, "pfet", pmos, "VDD")
    replica = [pin for pin in p_pins if pin[0] in ("vp1_loop", "vp1_left")]
    ANCHORS["vp1_replica"] = (min(pin[1] for pin in replica), max(pin[3] for pin in replica))
    top = vdd[3]

    # channel track levels
    n_levels = {
        "vp1_filter": 0, "ENB_RF": 0, "VTAIL": 0, "vtail_rep": 0, "VCAS1": 0,
        "en_bar": 1, "vp1_source": 1,
        "en_buf": 2, "delay": 2, "vr_drain": 2, "vr_mirror": 2, "vcas1_rep": 2,
        "schmitt_n": 3, "ready": 3, "vp1_loop": 3,
        "schmitt": 4, "VP1": 4, "pgate": 4, "m3_source": 4, "s6_replica": 4, "m2_source": 4,
        "VDD": 5, "kick": 5, "vr_gate": 5,
        "sense": 6, "vp1_gate": 6,
        "ngate": 7, "VB2": 7,
        "VCAS2": 8,
        "m3_drain": 9,
    }
    p_levels = {
        "en_bar": 0, "vp1_loop": 0,
        "en_buf": 1, "vp1_left": 1,
        "delay": 2, "ready_mid": 2, "VP1": 2, "sense": 2, "vcas1_rep": 2, "vr_gate": 2, "rc_top": 2,
        "schmitt_p": 3, "ready": 3, "ENB_RF": 3, "kick_mid": 3, "pgate": 3, "VCAS2": 3,
        "schmitt": 4, "kick": 4, "vr_mirror": 4,
        "VSS": 5, "core_source": 5,
        "ngate": 6,
        "vr_drain": 7, "VB2": 7,
        "vtail_rep": 8,
        "vp1_gate": 9,
    }
    n_track = {net: n_edge - 0.25 + TRACK_PITCH * level for net, level in n_levels.items()}
    p_track = {net: p_edge + 0.25 - TRACK_PITCH * level for net, level in p_levels.items()}

    # met3 feeds up from the plate row
    # Unrelated met3 must keep 1.34 um from every capm (capm.11), so the heads
    # rise on met2 and the top plates on met4 until they are past the near row.
    y_feed = near_top + 1.64
    feeds = [(net, x) for net, x, head in heads if net not in ("VSS", "vr_zero")]
    feeds += [(net, x) for name, net, x in near_caps]
    feeds += [(net, lane) for name, net, x, side, strap, lane in far_caps]

    # feeds on to the pmos band
    onward = {"delay": 7.8, "vr_drain": 33.45, "vtail_rep": 54.0, "vcas1_rep": 58.0, "vp1_gate": 66.85}

    # jumpers, outputs, rail taps
    jumpers = [
        ("en_buf", 2.3), ("en_bar", 3.1), ("schmitt", 6.3), ("ready", 12.0), ("kick", 26.8),
        ("pgate", 28.5), ("sense", 31.0), ("ngate", 37.5), ("vr_mirror", 56.9), ("vr_gate", 74.3),
        ("vp1_loop", 89.0),
    ]
    outputs = [("VP1", 14.6), ("ENB_RF", 18.8), ("VTAIL", 23.2), ("VB2", 61.3), ("VCAS2", 68.2), ("VCAS1", 71.5)]
    vdd_rise, vss_drop = 9.0, 10.5

    def reached(net, x):
        """The tracks that a vertical at x ties together, nmos band first."""
        stops = [("n", n_track[net])] if net in n_track else []
        if net in p_track and (not stops or (net, x) not in feeds or onward.get(net) == x):
            stops.append(("p", p_track[net]))
        return stops

    # tracks and their drops
    points = {}
    for band, pins, levels in (("n", n_pins, n_track), ("p", p_pins, p_track)):
        for pin in pins:
            if pin[0] in levels:
                drop(cell, pin, levels[pin[0]])
                points.setdefault((band, pin[0]), []).append((pin[1] + pin[3]) / 2)
    for net, x in feeds + jumpers + outputs + [("VDD", vdd_rise), ("VSS", vss_drop)]:
        for band, y in reached(net, x):
            points.setdefault((band, net), []).append(x)
    tracks = {}
    for (band, net), xs in points.items():
        tracks[(band, net)] = track(cell, (n_track if band == "n" else p_track)[net], xs)

    # EN joins its two gates on met1
    en_n = next(pin for pin in n_pins if pin[0] == "EN")
    en_p = next(pin for pin in p_pins if pin[0] == "EN")
    en = rect(cell, "met1", en_n[1], en_n[2], en_n[3], en_p[4])

    # feeds, jumpers, outputs and rail taps
    for net, x in feeds:
        stops = [y for band, y in reached(net, x)]
        riser(cell, x, y_feed - 0.3, top if net == "VDD" else max(stops) + 0.2, stops)
    for net, x in jumpers:
        stops = [y for band, y in reached(net, x)]
        riser(cell, x, min(stops) - 0.2, max(stops) + 0.2, stops)
    ports = {}
    for net, x in outputs:
        stops = [y for band, y in reached(net, x)]
        ports[net] = riser(cell, x, min(stops) - 0.2, top, stops)
    riser(cell, vdd_rise, n_track["VDD"] - 0.2, top, [n_track["VDD"]])
    riser(cell, vss_drop, vss_bottom + 0.1, p_track["VSS"] + 0.2, [p_track["VSS"]])
    xrc_vdd = resistors["XRC"][4][1]
    for x, y in ((vdd_rise, top - ROW_RAIL / 2), (xrc_vdd, top - ROW_RAIL / 2), (vss_drop, vss_bottom + ROW_RAIL / 2)):
        rect(cell, "met2", x - 0.2, y - 0.3, x + 0.2, y + 0.3)
        cut(cell, "via2", x, y + 0.1)
        cut(cell, "via1", x, y - 0.15)

    # resistor heads
    for net, x, head in heads:
        centre = (head[1] + head[3]) / 2
        cut(cell, "via1", x, centre)
        if net == "VSS":
            rect(cell, "met2", x - 0.16, centre - 0.2, x + 0.16, vss_bottom + 0.8)
            cut(cell, "via1", x, vss_bottom + 0.6)
        elif net == "vr_zero":
            # XCM's bottom plate is reached from its side, because a via2 above
            # it would bring its met3 within 1.34 um of the near row.
            tap = far_top - 1.9
            rect(cell, "met2", x - 0.16, tap - 0.2, x + 0.16, centre + 0.2)
            cut(cell, "via2", x, tap)
            rect(cell, "met3", x - 0.165, tap - 0.3, far["XCM"][1][0] + 0.1, tap + 0.3)
        else:
            rect(cell, "met2", x - 0.16, centre - 0.2, x + 0.16, y_feed + 0.2)
            cut(cell, "via2", x, y_feed)

    # top plates to the feeds
    for name, net, x in near_caps:
        rect(cell, "met4", x - 0.25, near[name][0][3] - 0.5, x + 0.25, y_feed + 0.2)
        cut(cell, "via3", x, y_feed)
    bend = far_top + 0.55
    for name, net, x, side, strap, lane in far_caps:
        rect(cell, "met4", strap - 0.25, far[name][0][3] - 0.5, strap + 0.25, bend + 0.25)
        rect(cell, "met4", min(strap, lane) - 0.25, bend - 0.25, max(strap, lane) + 0.25, bend + 0.25)
        rect(cell, "met4", lane - 0.25, bend - 0.25, lane + 0.25, y_feed + 0.2)
        cut(cell, "via3", lane, y_feed)

    # VSS plates and ties
    rect(cell, "met3", 0.2, near_bottom - 0.3, near["XCC1"][1][2], near_top + 0.45)
    for name, x0, x1 in (("XCD", 2.0, 10.0), ("XCC2", 45.0, 53.0), ("XCQ", 70.0, 77.0)):
        rect(cell, "met3", x0, far[name][1][3] - 0.3, x1, near_bottom - 0.3)
    for x in (5.0, 12.0, 45.0, 50.0, 85.0, 90.0):
        cut(cell, "via2", x, near_top + 0.25)
        rect(cell, "met2", x - 0.2, near_top + 0.1, x + 0.2, vss_bottom + 0.8)
        cut(cell, "via1", x, vss_bottom + 0.6)

    # ports and probed nets
    for net, box in ports.items():
        label(cell, "met3", net, (box[0], box[3] - 0.5, box[2], box[3]))
    label(cell, "met1", "EN", en)
    label(cell, "met1", "VDD", vdd)
    label(cell, "met1", "VSS", vss)
    for net in ("pgate", "ngate", "core_source", "vp1_loop", "vp1_gate"):
        label(cell, "met2", net, tracks[("n", net) if ("n", net) in tracks else ("p", net)])
    return cell


# ----------------------------------------------------------------------------
# supply network
# ----------------------------------------------------------------------------
# core currents at ff_hot (power bench, extracted leaves), mA
SUPPLY_MA = {"stage1": 7.63, "stage2": 3.41, "buffer": 5.66, "bias": 0.47}

# met5 bands along the bottom edge, y from and to
VDD_BAND  = (0.0, 8.4)
TAP_BAND  = (10.0, 12.4)
VSS_BAND  = (14.0, 19.2)
COLUMN    = 3.0
LINKS     = []


def free(flat, layers, box, margin=0.5):
    """True where box, grown by margin, meets no drawn shape on any of layers."""
    x0, y0, x1, y1 = box
    grown = gdstk.rectangle((x0 - margin, y0 - margin), (x1 + margin, y1 + margin))
    for layer in layers:
        if gdstk.boolean(flat.get(layer, []), grown, "and"):
            return False
    return True


def tap(cell, box, lower, segment, current_ma, upper="met5"):
    """Via stack from lower up to upper over box, recorded for the datasheet."""
    vias(cell, box, lower, upper)
    LINKS.append((segment, box, lower, upper, current_ma))


def strap(segment, box, layer, current_ma):
    """A strap's current, recorded for the datasheet; its width is the box's short side."""
    LINKS.append((segment, box, layer, layer, current_ma))


def cut_count(box, cut):
    size, space, enclosure = CUTS[cut]
    counts = [int((high - low - 2 * enclosure - size) / (size + space) + 1e-6) + 1
              for low, high in ((box[0], box[2]), (box[1], box[3]))]
    return counts[0] * counts[1]


def supply_rows():
    """Segment, layer or cuts, width or count, current and DC rating of every strap and stack."""
    rows = []
    for segment, box, lower, upper, current in LINKS:
        if lower == upper:
            width = min(box[2] - box[0], box[3] - box[1])
            rows.append((segment, lower, f"{width:.2f} um", current, width * J_MA_PER_UM[lower]))
            continue
        first, last = STACK.index(lower), STACK.index(upper)
        cuts = STACK[first + 1:last:2]
        counts = {cut: cut_count(box, cut) for cut in cuts}
        rating = min(count * I_VIA_MA[cut] for cut, count in counts.items())
        rows.append((segment, f"{cuts[0]} to {cuts[-1]}" if len(cuts) > 1 else cuts[0],
                     " ".join(f"{count}" for count in counts.values()), current, rating))
    for segment, layer, size, current, rating in rows:
        if current > rating:
            raise ValueError(f"{segment}: {current:.2f} mA over its {rating:.2f} mA rating")
    return rows


def supply_network(cell, placed, pin, right):
    """VDD and VSS on met5 for the ff_hot current, down to every block's rails.

    src1 and the bias block, which holds src1's VP1 replica, are fed from one
    tap over src1: the bias block has no other path to VDD, so the drop from
    the tap to the replica is its own 0.5 mA times its feed alone.
    """
    names = {pair: name for name, pair in LAYERS.items()}
    polygons = list(cell.polygons)
    for leaf, origin, flip in placed.values():
        polygons += gdstk.Reference(leaf, origin, x_reflection=flip).get_polygons()
    flat = {}
    for polygon in polygons:
        name = names.get((polygon.layer, polygon.datatype))
        if name is not None:
            flat.setdefault(name, []).append(polygon)
    between = ["met2", "met3", "met4"]

    # bands along the bottom
    vdd = rect(cell, "met5", 0, VDD_BAND[0], right, VDD_BAND[1])
    vss = rect(cell, "met5", 0, VSS_BAND[0], right, VSS_BAND[1])

    # src1 from above its source band
    source = ANCHORS["src1_source"]
    width = 2.2
    count = int((source[2] - source[0] - width) / 5.0) + 1
    pitch = (source[2] - source[0] - width) / (count - 1)
    for k in range(count):
        x = floor_grid(source[0] + k * pitch)
        tap(cell, (x, source[1] + 0.1, x + width, VDD_BAND[1] - 0.4), "met2", "src1 source", SUPPLY_MA["stage1"] / count)

    # bias feed from the src1 tap
    centre = floor_grid((source[0] + source[2]) / 2)
    replica = ANCHORS["vp1_replica"]
    bias = placed["bias"][1][0]
    column = floor_grid(bias + (replica[0] + replica[1] - COLUMN) / 2)
    rect(cell, "met5", centre - 1.0, VDD_BAND[1] - 0.5, centre + 1.0, TAP_BAND[0] + 0.5)
    rect(cell, "met5", centre - 1.0, TAP_BAND[0], column + COLUMN, TAP_BAND[1])
    strap("bias feed", (centre, TAP_BAND[0], column, TAP_BAND[1]), "met5", SUPPLY_MA["bias"])
    rail = pin("bias", "VDD")
    tap(cell, (column, TAP_BAND[0] + 0.2, column + COLUMN, TAP_BAND[1] - 0.2), "met4", "bias feed, down to met4",
        SUPPLY_MA["bias"])
    rect(cell, "met4", column, TAP_BAND[0] + 0.2, column + COLUMN, rail[3])
    strap("bias feed column", (column, TAP_BAND[1], column + COLUMN, rail[1]), "met4", SUPPLY_MA["bias"])
    tap(cell, (column, rail[1] + 0.1, column + COLUMN, rail[3] - 0.1), "met1", "bias rail at the replica",
        SUPPLY_MA["bias"], upper="met4")

    # right-hand blocks: met4 columns over the buffer to a met5 strap over its top
    buffer_vdd, buffer_vss = pin("buffer", "VDD"), pin("buffer", "VSS")
    stage2_vdd = pin("stage2", "VDD")
    top = rect(cell, "met5", stage2_vdd[0] - 1.0, stage2_vdd[1] - 1.0, right, buffer_vdd[3])
    columns = [x for x in range(int(buffer_vdd[0]) + 2, int(right) - 2, 5)
               if x + COLUMN + 0.5 < column or x - 0.5 > column + COLUMN]
    vdd_columns, vss_columns = columns[0::2], columns[1::2]
    right_ma = SUPPLY_MA["stage2"] + SUPPLY_MA["buffer"]
    for x in vdd_columns + vss_columns + [column]:
        if not free(flat, ["met3", "met4"], (x, 0, x + COLUMN, rail[3]), 0.4):
            raise ValueError(f"the met4 column at x = {x} runs into the blocks' wiring")
    share = right_ma / len(vdd_columns)
    for x in vdd_columns:
        tap(cell, (x, VDD_BAND[0] + 0.4, x + COLUMN, VDD_BAND[1] - 0.4), "met4", "VDD column, from the band",
            share)
        rect(cell, "met4", x, VDD_BAND[0] + 0.4, x + COLUMN, buffer_vdd[3])
        strap("VDD column", (x, VDD_BAND[1], x + COLUMN, buffer_vdd[1]), "met4", share)
        tap(cell, (x, buffer_vdd[1] - 5.0, x + COLUMN, buffer_vdd[1] - 0.5), "met4", "VDD column, to the top strap",
            share)
        tap(cell, (x, buffer_vdd[1] + 0.1, x + COLUMN, buffer_vdd[3] - 0.1), "met2", "buffer VDD rail",
            SUPPLY_MA["buffer"] / len(vdd_columns), upper="met4")
    box = (stage2_vdd[0], stage2_vdd[1] + 0.1, stage2_vdd[2], stage2_vdd[3] - 0.1)
    if not free(flat, between, box, 0.3):
        raise ValueError("R_L2's head has no room for its VDD stack")
    tap(cell, box, "met1", "stage 2 VDD, R_L2 head", SUPPLY_MA["stage2"])
    share = SUPPLY_MA["buffer"] / len(vss_columns)
    for x in vss_columns:
        tap(cell, (x, buffer_vss[1] + 0.1, x + COLUMN, buffer_vss[3] - 0.1), "met2", "buffer VSS rail", share,
            upper="met4")
        rect(cell, "met4", x, buffer_vss[1] + 0.1, x + COLUMN, VSS_BAND[1] - 0.4)
        strap("buffer VSS column", (x, buffer_vss[3], x + COLUMN, VSS_BAND[0]), "met4", share)
        tap(cell, (x, VSS_BAND[0] + 0.4, x + COLUMN, VSS_BAND[1] - 0.4), "met4", "buffer VSS column, to the band",
            share)

    # The VSS band widens over the right-hand blocks, clear of C_c, whose top plate is G3.
    widened = rect(cell, "met5", ANCHORS["rs3_vss"][0] + placed["stage2"][1][0] - 3.0, VSS_BAND[0], right,
                   top[1] - 3.0)
    strap("VSS band over the right-hand blocks", widened, "met5", right_ma)

    # stage 2 through R_S3's strapped head
    head = ANCHORS["rs3_vss"]
    x2, y2 = placed["stage2"][1]
    box = (x2 + head[0], VSS_BAND[0] + 0.4, x2 + head[2], min(y2 + head[3], widened[3]) - 0.4)
    if not free(flat, ["met4"], box, 0.4):
        raise ValueError("R_S3's head has no room for its VSS stack")
    tap(cell, box, "met3", "stage 2 VSS, R_S3 head", SUPPLY_MA["stage2"])

    # stage 1: M1's source band where it meets the rail, then the rail wherever it is clear
    band = ANCHORS["m1_source"]
    stacks = []
    for x in range(math.ceil(band[0]), int(band[2]) - 2, 4):
        box = (x, VSS_BAND[0] + 0.1, x + 2.2, band[3] - 0.12)
        if free(flat, ["met3", "met4"], box):
            stacks.append(box)
    for box in stacks:
        tap(cell, box, "met2", "M1 source at the VSS rail", SUPPLY_MA["stage1"] / len(stacks))
    rail = pin("stage1", "VSS")
    for x in range(2, int(band[0]) - 3, 12):
        box = (x, rail[1] + 0.12, x + 2.2, rail[3] - 0.12)
        if free(flat, between, box):
            tap(cell, box, "met1", "stage 1 VSS rail", 0.0)
    total = sum(SUPPLY_MA.values())
    strap("VDD band", vdd, "met5", total)
    strap("VSS band", vss, "met5", total)
    strap("VDD strap over the buffer", top, "met5", right_ma)
    return {"VDD": vdd, "VSS": vss}

# ----------------------------------------------------------------------------
# chivra
# ----------------------------------------------------------------------------
def port(leaf, name, origin, flip=False):
    """Box of a leaf's port, as placed at origin and, if flip, mirrored in x."""
    text = next(text for text in leaf.labels if text.text == name)
    boxes = []
    for polygon in leaf.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) == (text.layer, 20) \
                and x0 <= text.origin[0] <= x1 and y0 <= text.origin[1] <= y1:
            boxes.append((x0, y0, x1, y1))
    x0, y0, x1, y1 = max(boxes, key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    if flip:
        y0, y1 = -y1, -y0
    return (origin[0] + x0, origin[1] + y0, origin[0] + x1, origin[1] + y1)


def chivra(leaves):
    cell = gdstk.Cell("chivra")
    stage1, stage2, buffer, bias = (leaves[name] for name in
                                    ("chivra_stage1", "chivra_stage2", "chivra_buffer", "chivra_bias"))

    # floorplan
    # The bias block is mirrored so that its outputs face stage 2 and the buffer below it.
    width1 = stage1.bounding_box()[1][0]
    channel = 9.0
    gap = 3.5
    rail = 2.0
    lift = 3.0
    x2 = width1 + channel
    right2 = x2 + stage2.bounding_box()[1][0]
    x_buffer = right2 + gap
    right = x_buffer + buffer.bounding_box()[1][0]
    x_bias = x2 - 3.0
    y_bias = lift + buffer.bounding_box()[1][1] + 1.0 + bias.bounding_box()[1][1]
    top = y_bias - bias.bounding_box()[0][1]
    bias_bottom = y_bias - bias.bounding_box()[1][1]

    placed = {"stage1": (stage1, (0, 0), False), "stage2": (stage2, (x2, lift), False),
              "buffer": (buffer, (x_buffer, lift), False), "bias": (bias, (x_bias, y_bias), True)}
    for leaf, origin, flip in placed.values():
        cell.add(gdstk.Reference(leaf, origin, x_reflection=flip))

    def pin(block, name):
        leaf, origin, flip = placed[block]
        return port(leaf, name, origin, flip)

    # channel columns beside stage 1
    en_x = width1 + 0.5
    vss_x = width1 + 2.0
    vp1_x, vcas1_x = width1 + 2.3, width1 + 3.8

    # VSS column and links
    bias_vss = pin("bias", "VSS")
    vss = rect(cell, "met1", vss_x, 0, vss_x + 3.0, bias_vss[3])
    stage1_vss = pin("stage1", "VSS")
    rect(cell, "met1", width1 - 0.5, stage1_vss[1], vss_x, stage1_vss[3])
    stage2_vss = pin("stage2", "VSS")
    rect(cell, "met1", vss_x, stage2_vss[1], x2 + 0.5, stage2_vss[3])
    rect(cell, "met1", vss_x, bias_vss[1], x_bias + 0.5, bias_vss[3])
    link = (right2 - 1.0, stage2_vss[1] + 0.2, x_buffer + 0.5, stage2_vss[3] - 0.2)
    vias(cell, (link[0], link[1], right2 - 0.2, link[3]), "met1", "met2")
    rect(cell, "met2", *link)

    # D1 across the channel
    stage1_d1 = pin("stage1", "D1")
    d1 = rect(cell, "met3", width1 - 0.5, stage1_d1[1], x2 + 0.6, stage1_d1[3])

    # D2 down the gap
    stage2_d2, buffer_d2 = pin("stage2", "D2"), pin("buffer", "D2")
    step = right2 + 1.25
    rect(cell, "met2", right2 - 0.5, stage2_d2[1], step + 0.5, stage2_d2[3])
    d2 = rect(cell, "met2", step, buffer_d2[1] - 0.1, step + 0.5, stage2_d2[3])
    rect(cell, "met2", step, buffer_d2[1] - 0.1, x_buffer + 0.5, buffer_d2[3] + 0.1)

    # bias lines: bias output, the block and port it feeds, track height
    # Verticals in the channel are met4, because D1 crosses it on met3.
    lines = [
        ("VP1",    "stage1", "VP1",    48.0),
        ("VCAS1",  "stage1", "VCAS1",  49.0),
        ("VB2",    "stage2", "VB2",    50.0),
        ("VCAS2",  "stage2", "VCAS2",  51.0),
        ("VTAIL",  "buffer", "VTAIL",  52.0),
        ("ENB_RF", "buffer", "ENB_RF", None),
    ]
    columns = {"VP1": vp1_x, "VCAS1": vcas1_x, "VCAS2": right2 + 0.45, "VTAIL": right2 + 2.65}
    tracks = {}
    for output, block, name, height in lines:
        start = pin("bias", output)
        end = pin(block, name)
        x = (start[0] + start[2]) / 2
        if height is None:
            height = (end[1] + end[3]) / 2
        rect(cell, "met3", x - 0.2, height - 0.2, x + 0.2, bias_bottom + 0.5)
        vias(cell, (x - 0.2, height - 0.2, x + 0.2, height + 0.2), "met2", "met3")

        if block == "stage1":
            column = columns[name]
            span = 0.5
            tracks[name] = rect(cell, "met2", column, height - 0.2, x + 0.2, height + 0.2)
            vias(cell, (column, height - 0.25, column + 0.5, height + 0.25), "met2", "met4")
            if name == "VCAS1":
                # M2's gate sees the bias block's decap through this line, and 40 ohm
                # of narrow tracks here cost 0.5 dB of S11 at 1.5 GHz, so it runs on
                # a 3 um met4 column and strap parallel to its track.
                span = 3.0
                strap_y = bias_bottom - 12.0
                rect(cell, "met4", column, strap_y, x + 0.2, strap_y + 3.0)
                vias(cell, (x - 0.2, strap_y, x + 0.2, strap_y + 3.0), "met3", "met4")
                rect(cell, "met3", x - 0.2, strap_y, x + 0.2, height + 0.2)
                height = strap_y + 3.0
            rect(cell, "met4", column, end[1], column + span, height)
            vias(cell, (column, end[1], column + span, end[3]), "met3", "met4")
            rect(cell, "met3", end[2] - 0.5, end[1], column + span, end[3])
        elif name == "VB2":
            drop = (end[0] + end[2]) / 2
            tracks[name] = rect(cell, "met2", drop - 0.2, height - 0.2, x + 0.2, height + 0.2)
            middle = (end[1] + end[3]) / 2
            rect(cell, "met3", drop - 0.2, middle, drop + 0.2, height + 0.2)
            vias(cell, (drop - 0.25, middle - 0.25, drop + 0.25, middle + 0.25), "met1", "met3")
            vias(cell, (drop - 0.2, height - 0.2, drop + 0.2, height + 0.2), "met2", "met3")
        elif name == "ENB_RF":
            tracks[name] = rect(cell, "met2", x - 0.2, height - 0.2, end[0] + 0.5, height + 0.2)
        else:
            column = columns[name]
            middle = (end[1] + end[3]) / 2
            tracks[name] = rect(cell, "met2", min(x, column) - 0.2, height - 0.2, max(x, column) + 0.6, height + 0.2)
            vias(cell, (column, height - 0.2, column + 0.4, height + 0.2), "met2", "met3")
            rect(cell, "met3", column, middle - 0.2, column + 0.4, height + 0.2)
            vias(cell, (column, middle - 0.25, column + 0.4, middle + 0.25), "met2", "met3")
            edge = end[2] - 0.5 if block == "stage2" else end[0] + 0.5
            rect(cell, "met2", min(column, edge), middle - 0.25, max(column + 0.4, edge), middle + 0.25)

    # EN up to the top edge
    bias_en = pin("bias", "EN")
    middle = (bias_en[1] + bias_en[3]) / 2
    rect(cell, "met1", bias_en[0] - 0.7, middle - 0.25, bias_en[2], middle + 0.25)
    stack = vias(cell, (bias_en[0] - 0.6, middle - 0.25, bias_en[0] - 0.15, middle + 0.25), "met1", "met2")
    rect(cell, "met2", en_x, middle - 0.25, stack[2], middle + 0.25)
    en = rect(cell, "met2", en_x, middle - 0.25, en_x + 0.5, top)

    pins = supply_network(cell, placed, pin, right)

    # ports and block nets
    rfin = pin("stage1", "RFIN")
    rect(cell, "met3", *rfin)
    label(cell, "met3", "RFIN", (0, rfin[1], 0.5, rfin[3]))
    # RFOUT and EN end on met3 at the core's edge, for a chip's routing to land on.
    # RFOUT's met3 runs back over the follower's source band, because the load
    # current on met2 alone lost 0.16 dB of S21 at ff_hot (core extracted with resistance).
    source = ANCHORS["m5_source"]
    x3, y3 = placed["buffer"][1]
    rfout = vias(cell, (x3 + source[0], y3 + source[1], right, y3 + source[3]), "met2", "met3")
    label(cell, "met3", "RFOUT", (right - 3.0, rfout[1], right, rfout[3]))
    en = vias(cell, (en[0], top - 3.0, en[2], top), "met2", "met3")
    label(cell, "met3", "EN", en)
    # Supply labels sit over the channel, between stage 1's current and the right-hand
    # blocks' current, where a simulation attaches its source.
    for name in ("VDD", "VSS"):
        label(cell, "met5", name, (width1, pins[name][1], x2, pins[name][3]))
    label(cell, "met3", "D1", d1)
    label(cell, "met2", "D2", d2)
    for name, box in tracks.items():
        label(cell, "met2", name, box)
    return cell


# ----------------------------------------------------------------------------
# output
# ----------------------------------------------------------------------------
CELLS = {"chivra_stage1": chivra_stage1, "chivra_stage2": chivra_stage2,
         "chivra_buffer": chivra_buffer, "chivra_bias": chivra_bias}


def main(argv):
    folder = Path(argv[0] if argv else "build/gds")
    names = argv[1:] or list(CELLS) + ["chivra"]
    folder.mkdir(parents=True, exist_ok=True)
    leaves = {name: draw() for name, draw in CELLS.items()}
    for name in names:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        if name == "chivra":
            library.add(chivra(leaves), *leaves.values())
        else:
            library.add(leaves[name])
        library.write_gds(folder / f"{name}.gds")
        print(f"wrote {folder / name}.gds")
        if name == "chivra":
            with open(folder / "chivra_supply.csv", "w", newline="") as table:
                writer = csv.writer(table)
                writer.writerow(["segment", "layer", "width_or_cuts", "current_ma", "rating_ma"])
                for segment, layer, size, current, rating in supply_rows():
                    writer.writerow([segment, layer, size, f"{current:.3f}", f"{rating:.3f}"])


if __name__ == "__main__":
    main(sys.argv[1:])
