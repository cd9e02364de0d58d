# ----------------------------------------------------------------------------
# layout/chivra_core.py : core top cell and its supply network
# ----------------------------------------------------------------------------
import math

import gdstk

from primitives import CUTS, I_VIA_MA, J_MA_PER_UM, LAYERS, STACK, floor_grid, label, rect, vias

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


def supply_network(cell, placed, pin, right, anchors):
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
    source = anchors["src1_source"]
    width = 2.2
    count = int((source[2] - source[0] - width) / 5.0) + 1
    pitch = (source[2] - source[0] - width) / (count - 1)
    for k in range(count):
        x = floor_grid(source[0] + k * pitch)
        tap(cell, (x, source[1] + 0.1, x + width, VDD_BAND[1] - 0.4), "met2", "src1 source", SUPPLY_MA["stage1"] / count)

    # bias feed from the src1 tap
    centre = floor_grid((source[0] + source[2]) / 2)
    replica = anchors["vp1_replica"]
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
    widened = rect(cell, "met5", anchors["rs3_vss"][0] + placed["stage2"][1][0] - 3.0, VSS_BAND[0], right,
                   top[1] - 3.0)
    strap("VSS band over the right-hand blocks", widened, "met5", right_ma)

    # stage 2 through R_S3's strapped head
    head = anchors["rs3_vss"]
    x2, y2 = placed["stage2"][1]
    box = (x2 + head[0], VSS_BAND[0] + 0.4, x2 + head[2], min(y2 + head[3], widened[3]) - 0.4)
    if not free(flat, ["met4"], box, 0.4):
        raise ValueError("R_S3's head has no room for its VSS stack")
    tap(cell, box, "met3", "stage 2 VSS, R_S3 head", SUPPLY_MA["stage2"])

    # stage 1: M1's source band where it meets the rail, then the rail wherever it is clear
    band = anchors["m1_source"]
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


def draw(leaves, anchors):
    """The top cell over the drawn leaves, with anchors as each leaf's draw() returns them."""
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

    pins = supply_network(cell, placed, pin, right, anchors)

    # ports and block nets
    rfin = pin("stage1", "RFIN")
    rect(cell, "met3", *rfin)
    label(cell, "met3", "RFIN", (0, rfin[1], 0.5, rfin[3]))
    # RFOUT and EN end on met3 at the core's edge, for a chip's routing to land on.
    # RFOUT's met3 runs back over the follower's source band, because the load
    # current on met2 alone lost 0.16 dB of S21 at ff_hot (core extracted with resistance).
    source = anchors["m5_source"]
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
