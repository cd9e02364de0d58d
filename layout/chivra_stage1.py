# ----------------------------------------------------------------------------
# layout/chivra_stage1.py : input stage layout
# ----------------------------------------------------------------------------
import gdstk

from primitives import (GATE_GAP, RING, RPM_SPACE, RES_END, SD_WIDTH, cap_mim, label, mos_capacitor,
                        mosfet, rect, res_high_po, ring_width, rpm_margin, vias)


def draw():
    """The cell, and the boxes in it that the core's supply network lands on."""
    cell = gdstk.Cell("chivra_stage1")
    anchors = {}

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
    anchors["src1_source"] = src1["source"]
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
    anchors["m1_source"] = (source[0], vss_y, source[2], vss_y + vss_height)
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
    return cell, anchors
