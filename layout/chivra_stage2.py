# ----------------------------------------------------------------------------
# layout/chivra_stage2.py : second stage layout
# ----------------------------------------------------------------------------
import gdstk

from primitives import (MIM_CLEAR, RES_END, RING, RPM_SPACE, cap_mim, floor_grid, label, mosfet, rect, res_high_po,
                        ring_width, rpm_margin, vias)


def draw():
    """The cell, and the boxes in it that the core's supply network lands on."""
    cell = gdstk.Cell("chivra_stage2")
    anchors = {}

    # sizes, as in cells/chivra_stage2.spice
    cc_side = 38.7
    rb2_w, rb2_l = 1.0, 20.3
    m3_w, m3_l, m3_nf = 240, 0.18, 24
    rs3_w, rs3_l = 40.0, 2.92
    cs3_w, cs3_l = 15.9, 14.2
    m4_w, m4_l, m4_nf = 80, 0.15, 8
    rl2_w, rl2_l = 12.0, 2.31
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
    anchors["rs3_vss"] = rs3_vss
    rect(cell, "met2", rs3_s3[0], m3["source"][1], m3["source"][0], m3["source"][3])

    # C_S3 over M3 and M4's source half
    # The bottom plate is S3 and joins R_S3's head alone, so that it adds no DC
    # path beside the head's link to M3's source band. It clears the head's via2
    # and lies 1.2 um above G3's stack. The top plate reaches R_S3's VSS head on
    # met4, below the core's VSS stack there.
    cs3_x = rs3_s3[2] + 0.2
    cs3_y = base + 2.9
    cs3_top, _ = cap_mim(cell, cs3_x, cs3_y, cs3_w, cs3_l)
    feed = vias(cell, (rs3_vss[0], cs3_top[1], rs3_vss[2], cs3_top[1] + 4.4), "met3", "met4")
    rect(cell, "met4", feed[0], feed[1], cs3_top[0] + 0.5, feed[3])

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
    return cell, anchors
