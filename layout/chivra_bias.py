# ----------------------------------------------------------------------------
# layout/chivra_bias.py : bias block layout
# ----------------------------------------------------------------------------
import gdstk

from primitives import SD_WIDTH, array, cap_mim, cut, label, rect, res_high_po

# island spacing, pins and tracks
ISLAND_GAP  = 0.8
PIN_WIDTH   = 0.26
TRACK_WIDTH = 0.32
TRACK_PITCH = 0.5
ROW_RAIL    = 1.2


# ----------------------------------------------------------------------------
# device rows and channel tracks
# ----------------------------------------------------------------------------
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


# ----------------------------------------------------------------------------
# chivra_bias
# ----------------------------------------------------------------------------
def draw():
    """The cell, and the boxes in it that the core's supply network lands on."""
    cell = gdstk.Cell("chivra_bias")
    anchors = {}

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
        "XRS3R": (5, 55.5,  0.665, 2.92, ("m3_source", 55.1),  ("VSS", 59.5)),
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
    anchors["vp1_replica"] = (min(pin[1] for pin in replica), max(pin[3] for pin in replica))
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
    return cell, anchors
