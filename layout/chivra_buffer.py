# ----------------------------------------------------------------------------
# layout/chivra_buffer.py : output buffer layout
# ----------------------------------------------------------------------------
import gdstk

from primitives import RES_END, RING, floor_grid, label, mosfet, rect, res_high_po, ring_width, rpm_margin, vias


def draw():
    """The cell, and the boxes in it that the core's supply network lands on."""
    cell = gdstk.Cell("chivra_buffer")
    anchors = {}

    # sizes, as in cells/chivra_buffer.spice
    hdr3_w, hdr3_l, hdr3_nf = 1600, 0.25, 80
    m5_w, m5_l, m5_nf = 400, 0.15, 40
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
    anchors["m5_source"] = source

    # ports
    for name, box in pins.items():
        edge = box[0] if name != "RFOUT" else box[2] - 0.5
        label(cell, "met2", name, (edge, box[1], edge + 0.5, box[3]))
    label(cell, "met1", "VDD", vdd)
    label(cell, "met1", "VSS", vss)
    return cell, anchors
