# ----------------------------------------------------------------------------
# layout/primitives.py : sky130A shapes, vias and devices for gdstk
# ----------------------------------------------------------------------------
import math
import sys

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
