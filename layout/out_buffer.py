"""Drawn out_buffer: the two-stage Miller buffer of ip/out_buffer.sp, build/gds/out_buffer.gds."""
import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layers import (GATPOLY, METAL1, METAL2, METAL3, METAL5, NWELL, PSD, RAIL,  # noqa: E402
                    THICK_OXIDE, TOPMETAL1, TRACK, contact, finger_x, gate_tab, hline, label, pin,
                    place, rect, strip, strip_x, tap_row, track_line, via_stack, vline)
from layers import save  # noqa: E402

CELL = "out_buffer"

# device cells (layout/devices.py)
PMOS_UNIT = "pmos_w10_l4"
MIRROR_FINGER = "nmos_w10_l10"
BIAS_UNIT = "nmos_w5_l4"
STAGE2 = "nmos_w54_l2_ng6"
SWITCH = "pmos_w20_l0p5_ng2"
OFF_SWITCH = "nmos_w2_l0p5"
ZERO_UNIT = "rppd_w1_l32p5"
MILLER = "cmim_35"

# input pair finger (cell, length) of xpair_n (A) and xpair_p (B); the dummies take A's
PAIR_FINGER = {"A": ("pmos_w4p5_l1", 1.0), "B": ("pmos_w4p5_l1", 1.0)}

# slot orders, dummies at the ends
# pmos row: load L and tail T units about the reference P, all centroids on slot 5
PMOS_ORDER = "DLTLTPTLTLD"
# input pair: A is xpair_n (VFB), B is xpair_p (VTAP), ABBA three times
PAIR_ORDER = "DABBAABBAABBAD"
# nmos mirror, two rows: A is xmirror_d (d1), B is xmirror_o (out1)
MIRROR_UPPER = "DABBAD"
MIRROR_LOWER = "DBAABD"
# bias units: R is a fifth of xref1, P is xpull
BIAS_ORDER = "DRRRPRRD"

PMOS_PITCH = 5.6
PAIR_PITCH = 2.3
MIRROR_PITCH = 11.3
BIAS_PITCH = 5.3
ZERO_PITCH = 3.0

# x: pins, the left spines, the device columns, the capacitor column
X0 = 8.0
PIN_X = 0.7
PIN_SIZE = (1.4, 0.8)
VSS_SPINE = 3.0
PBIAS_SPINE = 4.8
BBUF2_SPINE = 6.5
SPINE_WIDTH = 0.6
PAIR_X = X0 + 14.5
BIAS_X = X0 + 3.5
D1_JOIN = X0 + 68.4
OUT1_JOIN = X0 + 69.8
RIGHT = X0 + 72.0

# y, from the bottom: second stage band, nmos mirror, input pair, pmos row
VSS_RAIL = 1.0
ENB_TRACK = 2.6
PBIAS_LOW = 3.8
STAGE_BOTTOM = 4.8
STAGE_TOP = 14.8
BBUF1_BAR = STAGE_TOP + 0.6
VPTAT_TRACK = STAGE_TOP + 1.8
OUT1_LOW = STAGE_TOP + 3.0
D1_LOW = STAGE_TOP + 4.2
LOWER_ROW = STAGE_TOP + 5.8
MIDDLE_RAIL = LOWER_ROW + 11.0
UPPER_ROW = LOWER_ROW + 12.0
D1_HIGH = UPPER_ROW + 11.6
OUT1_HIGH = UPPER_ROW + 12.8
PAIR_ROW = UPPER_ROW + 16.3
SHIELD_PAIR = PAIR_ROW - 2.3
VTAP_TRACK = PAIR_ROW - 1.1
VFB_TRACK = PAIR_ROW + 5.6
TAIL_RAIL = PAIR_ROW + 6.9
PMOS_ROW = PAIR_ROW + 10.2
SHIELD_PMOS = PMOS_ROW - 2.4
BBUF2_TRACK = PMOS_ROW - 1.2
PBIAS_TRACK = PMOS_ROW + 11.6
VDD_RAIL = PMOS_ROW + 12.8
TOP = PMOS_ROW + 13.6



def draw(library):
    cells = {c.name: c for c in library.cells}
    cell = gdstk.Cell(CELL)
    users = {}

    def use(net, y, x):
        users.setdefault((net, y), []).append(x)

    # pmos row: sources to the vdd rail above, gates to pbias, drains to bbuf2 and tail below
    pmos_length = 4.0
    for slot, kind in enumerate(PMOS_ORDER):
        x = X0 + PMOS_PITCH * slot
        place(cell, cells[PMOS_UNIT], x, PMOS_ROW)
        source, drain = x + strip_x(0, pmos_length), x + strip_x(1, pmos_length)
        gate = x + finger_x(0, pmos_length)
        top = PMOS_ROW + 10.0
        gate_tab(cell, gate, top, +1)
        strip(cell, source, top, VDD_RAIL)
        if kind == "D":
            vline(cell, METAL1, gate, top + 0.45, VDD_RAIL, 0.3)
            strip(cell, drain, top, VDD_RAIL)
            continue
        vline(cell, METAL1, gate, top + 0.45, PBIAS_TRACK, 0.3)
        place(cell, cells["via12"], gate, PBIAS_TRACK)
        use("pbias", PBIAS_TRACK, gate)
        if kind == "P":
            strip(cell, drain, top, PBIAS_TRACK)
            place(cell, cells["via12"], drain, PBIAS_TRACK)
        elif kind == "L":
            strip(cell, drain, BBUF2_TRACK, PMOS_ROW)
            place(cell, cells["via12"], drain, BBUF2_TRACK)
            use("BBUF2", BBUF2_TRACK, drain)
        else:
            strip(cell, drain, TAIL_RAIL, PMOS_ROW)
    pmos_right = X0 + PMOS_PITCH * (len(PMOS_ORDER) - 1) + 4.68
    rect(cell, NWELL, X0 - 0.62, PMOS_ROW - 0.62, pmos_right + 0.62, TOP)
    rect(cell, THICK_OXIDE, X0 - 0.62, PMOS_ROW - 0.62, pmos_right + 0.62, PMOS_ROW + 11.4)
    rect(cell, PSD, X0 - 0.18, PMOS_ROW - 0.4, pmos_right + 0.18, PMOS_ROW + 10.4)
    tap_row(cell, cells["ntap_w1_l1"], X0 + 1.0, pmos_right - 1.0, VDD_RAIL)
    hline(cell, METAL1, VDD_RAIL, X0, pmos_right, RAIL)
    hline(cell, METAL1, VDD_RAIL, PIN_X - 0.35, X0, RAIL)

    # input pair in the tail well: sources to the tail rail above, VFB gates above, VTAP gates
    # below, drains down to d1 and out1
    for slot, kind in enumerate(PAIR_ORDER):
        x = PAIR_X + PAIR_PITCH * slot
        device, pair_length = PAIR_FINGER.get(kind, PAIR_FINGER["A"])
        place(cell, cells[device], x, PAIR_ROW)
        source, drain = x + strip_x(0, pair_length), x + strip_x(1, pair_length)
        gate = x + finger_x(0, pair_length)
        top = PAIR_ROW + 4.5
        strip(cell, source, top, TAIL_RAIL)
        if kind == "D":
            gate_tab(cell, gate, top, +1, width=min(pair_length, 1.0))
            vline(cell, METAL1, gate, top + 0.45, TAIL_RAIL, 0.3)
            strip(cell, drain, top, TAIL_RAIL)
            continue
        if kind == "A":
            gate_tab(cell, gate, top, +1, width=min(pair_length, 1.0))
            vline(cell, METAL1, gate, top + 0.45, VFB_TRACK, 0.3)
            place(cell, cells["via12"], gate, VFB_TRACK)
            use("VFB", VFB_TRACK, gate)
            net, level = "d1", D1_HIGH
        else:
            gate_tab(cell, gate, PAIR_ROW, -1, width=min(pair_length, 1.0))
            vline(cell, METAL1, gate, VTAP_TRACK, PAIR_ROW - 0.45, 0.3)
            place(cell, cells["via12"], gate, VTAP_TRACK)
            use("VTAP", VTAP_TRACK, gate)
            net, level = "out1", OUT1_HIGH
        strip(cell, drain, level, PAIR_ROW)
        place(cell, cells["via12"], drain, level)
        use(net, level, drain)
    pair_right = PAIR_X + PAIR_PITCH * (len(PAIR_ORDER) - 1) + PAIR_FINGER["A"][1] + 0.68
    rect(cell, NWELL, PAIR_X - 0.62, PAIR_ROW - 0.62, pair_right + 0.62, TAIL_RAIL + 0.74)
    rect(cell, THICK_OXIDE, PAIR_X - 0.62, PAIR_ROW - 1.4, pair_right + 0.62, PAIR_ROW + 5.9)
    rect(cell, PSD, PAIR_X - 0.18, PAIR_ROW - 0.4, pair_right + 0.18, PAIR_ROW + 4.9)
    # taps 1 um in from the well ends, where the generated nBuLay would leave a notch
    tap_row(cell, cells["ntap_w1_l1"], PAIR_X + 1.0, pair_right - 1.0, TAIL_RAIL)
    tail_stack = RIGHT - 1.6
    hline(cell, METAL1, TAIL_RAIL, X0 + PMOS_PITCH * 2, tail_stack + 0.35, RAIL)

    # nmos mirror, two rows about a vss rail; each row's gates and drains face away from it
    mirror_length = 10.0
    for order, row, way in ((MIRROR_UPPER, UPPER_ROW, +1), (MIRROR_LOWER, LOWER_ROW, -1)):
        outer = row + 10.0 if way > 0 else row
        inner = row if way > 0 else row + 10.0
        rail_edge = MIDDLE_RAIL - way * RAIL / 2
        for slot, kind in enumerate(order):
            x = X0 + MIRROR_PITCH * slot
            if way > 0:
                place(cell, cells[MIRROR_FINGER], x, row)
            else:
                place(cell, cells[MIRROR_FINGER], x, row + 10.0, x_reflection=True)
            source, drain = x + strip_x(0, mirror_length), x + strip_x(1, mirror_length)
            gate = x + finger_x(0, mirror_length)
            contact_y = gate_tab(cell, gate, outer, way)
            strip(cell, source, min(inner, rail_edge), max(inner, rail_edge))
            if kind == "D":
                strip(cell, drain, min(inner, rail_edge), max(inner, rail_edge))
                strip(cell, source, min(outer, contact_y), max(outer, contact_y))
                hline(cell, METAL1, contact_y, source - 0.08, gate, 0.3)
                continue
            d1_level = D1_HIGH if way > 0 else D1_LOW
            vline(cell, METAL1, gate, min(contact_y, d1_level), max(contact_y, d1_level), 0.3)
            place(cell, cells["via12"], gate, d1_level)
            use("d1", d1_level, gate)
            net = "d1" if kind == "A" else "out1"
            level = {"d1": d1_level, "out1": OUT1_HIGH if way > 0 else OUT1_LOW}[net]
            strip(cell, drain, min(outer, level), max(outer, level))
            place(cell, cells["via12"], drain, level)
            use(net, level, drain)
    mirror_right = X0 + MIRROR_PITCH * (len(MIRROR_UPPER) - 1) + 10.68
    rect(cell, THICK_OXIDE, X0 - 0.27, LOWER_ROW - 1.4, mirror_right + 0.27, UPPER_ROW + 11.4)
    tap_row(cell, cells["ptap_w1_l1"], X0, mirror_right, MIDDLE_RAIL)
    hline(cell, METAL1, MIDDLE_RAIL, VSS_SPINE - 0.35, X0, RAIL)

    # second stage band, left to right: enable switch, bias units, power-down switches, xstage2
    switch_length = 0.5
    switch_width = 2.06
    place(cell, cells[SWITCH], X0, STAGE_BOTTOM)
    gate_end = X0 + switch_width + 0.39
    rect(cell, GATPOLY, X0 + 0.34, STAGE_BOTTOM - 0.6, gate_end + 0.15, STAGE_BOTTOM - 0.1)
    contact(cell, gate_end, STAGE_BOTTOM - 0.35)
    vline(cell, METAL1, gate_end, ENB_TRACK, STAGE_BOTTOM - 0.2, 0.3)
    place(cell, cells["via12"], gate_end, ENB_TRACK)
    use("ENB", ENB_TRACK, gate_end)
    sources = [X0 + strip_x(0, switch_length), X0 + strip_x(2, switch_length)]
    for x in sources:
        strip(cell, x, STAGE_BOTTOM - 1.0, STAGE_BOTTOM)
    hline(cell, METAL1, STAGE_BOTTOM - 0.85, sources[0] - 0.08, sources[1] + 0.08, 0.3)
    drain = X0 + strip_x(1, switch_length)
    strip(cell, drain, STAGE_TOP, VPTAT_TRACK)
    place(cell, cells["via12"], drain, VPTAT_TRACK)
    use("VPTAT", VPTAT_TRACK, drain)
    # well tie on bbuf2 left of the switch, where the bbuf2 spine lands
    tap_y = STAGE_BOTTOM + 5.0
    place(cell, cells["ntap_w1_l1"], BBUF2_SPINE - 0.5, tap_y - 0.5)
    hline(cell, METAL1, tap_y, BBUF2_SPINE - 0.42, sources[0] + 0.08, 0.8)
    rect(cell, NWELL, BBUF2_SPINE - 0.74, STAGE_BOTTOM - 0.62, X0 + switch_width + 0.62,
         STAGE_TOP + 0.62)
    via_stack(cell, cells, BBUF2_SPINE, tap_y, 1, 3)

    bias_length = 4.0
    bias_top = STAGE_TOP
    bias_bottom = STAGE_TOP - 5.0
    for slot, kind in enumerate(BIAS_ORDER):
        x = BIAS_X + BIAS_PITCH * slot
        place(cell, cells[BIAS_UNIT], x, bias_bottom)
        source, drain = x + strip_x(0, bias_length), x + strip_x(1, bias_length)
        gate = x + finger_x(0, bias_length)
        strip(cell, source, VSS_RAIL, bias_bottom)
        if kind == "D":
            contact_y = gate_tab(cell, gate, bias_bottom, -1)
            hline(cell, METAL1, contact_y, source - 0.08, gate, 0.3)
            strip(cell, drain, VSS_RAIL, bias_bottom)
            continue
        gate_tab(cell, gate, bias_top, +1)
        if kind == "R":
            strip(cell, drain, bias_top, BBUF1_BAR + 0.15)
        else:
            strip(cell, drain, PBIAS_LOW, bias_bottom)
            place(cell, cells["via12"], drain, PBIAS_LOW)
            use("pbias", PBIAS_LOW, drain)
    first_gate = BIAS_X + BIAS_PITCH + finger_x(0, bias_length)

    off_length = 0.5
    off_bias = BIAS_X + BIAS_PITCH * (len(BIAS_ORDER) - 1) + 4.68 + 1.0
    off_out = off_bias + 2.5
    for x, net in ((off_bias, "BBUF1"), (off_out, "VPTAT")):
        place(cell, cells[OFF_SWITCH], x, STAGE_TOP - 2.0)
        source, drain = x + strip_x(0, off_length), x + strip_x(1, off_length)
        gate = x + finger_x(0, off_length)
        strip(cell, source, VSS_RAIL, STAGE_TOP - 2.0)
        contact_y = gate_tab(cell, gate, STAGE_TOP - 2.0, -1, width=0.5)
        vline(cell, METAL1, gate, ENB_TRACK, contact_y, 0.26)
        place(cell, cells["via12"], gate + 0.25, ENB_TRACK)
        use("ENB", ENB_TRACK, gate + 0.25)
        if net == "BBUF1":
            strip(cell, drain, STAGE_TOP, BBUF1_BAR + 0.15)
            hline(cell, METAL1, BBUF1_BAR, first_gate - 0.15, drain + 0.08, 0.3)
        else:
            strip(cell, drain, STAGE_TOP, VPTAT_TRACK)
            place(cell, cells["via12"], drain, VPTAT_TRACK)
            use("VPTAT", VPTAT_TRACK, drain)
    place(cell, cells["via12"], first_gate, BBUF1_BAR)
    hline(cell, METAL2, BBUF1_BAR, PIN_X - 0.35, first_gate + 0.35, TRACK)

    stage_length = 2.0
    stage_x = off_out + 1.18 + 2.0
    stage_top = STAGE_TOP
    stage_bottom = STAGE_TOP - 9.0
    place(cell, cells[STAGE2], stage_x, stage_bottom)
    last_finger = stage_x + finger_x(5, stage_length) + stage_length / 2
    rect(cell, GATPOLY, stage_x - 0.6, stage_top + 0.1, last_finger, stage_top + 0.6)
    contact(cell, stage_x - 0.38, stage_top + 0.35)
    vline(cell, METAL1, stage_x - 0.38, stage_top + 0.2, OUT1_LOW, 0.3)
    place(cell, cells["via12"], stage_x - 0.38, OUT1_LOW)
    use("out1", OUT1_LOW, stage_x - 0.38)
    for index in range(7):
        x = stage_x + strip_x(index, stage_length)
        if index % 2 == 0:
            strip(cell, x, VSS_RAIL, stage_bottom)
        else:
            strip(cell, x, stage_top, VPTAT_TRACK)
            place(cell, cells["via12"], x, VPTAT_TRACK)
            use("VPTAT", VPTAT_TRACK, x)
    stage_right = stage_x + 14.58
    rect(cell, THICK_OXIDE, X0 - 0.62, STAGE_BOTTOM - 1.2, stage_right + 0.27, STAGE_TOP + 1.4)

    # second stage band substrate rail, under the capacitor column to the right edge
    vss_right = RIGHT + 52.0
    tap_row(cell, cells["ptap_w1_l1"], VSS_SPINE + 0.6, vss_right, VSS_RAIL)
    hline(cell, METAL1, VSS_RAIL, PIN_X - 0.35, VSS_SPINE + 0.6, RAIL)

    # nulling resistor: four rppd units in series, out1 on the first top end, zero on the last
    zero_bottom = 9.0
    zero_top = zero_bottom + 32.5
    ends = []
    for index in range(4):
        x = RIGHT + 1.0 + ZERO_PITCH * index
        place(cell, cells[ZERO_UNIT], x, zero_bottom)
        ends.append(x + 0.5)
    low_pad, high_pad = zero_bottom - 0.28, zero_top + 0.28
    for index in range(3):
        y = low_pad if index % 2 == 0 else high_pad
        hline(cell, METAL1, y, ends[index] - 0.48, ends[index + 1] + 0.48, 0.3)
    vline(cell, METAL1, ends[0], high_pad, OUT1_HIGH, 0.3)
    place(cell, cells["via12"], ends[0], OUT1_HIGH)
    use("out1", OUT1_HIGH, ends[0])
    zero_stack = (ends[3], zero_top + 1.5)
    vline(cell, METAL1, ends[3], high_pad, zero_stack[1], 0.3)
    via_stack(cell, cells, *zero_stack, 1, 6)

    # capacitors: miller beside the resistor, tail and tap capacitors above them
    miller = (RIGHT + 13.4, 0.6)
    place(cell, cells[MILLER], *miller)
    tail_cap = (RIGHT + 0.6, TOP - 26.6)
    place(cell, cells["cmim_26"], *tail_cap)
    tap_cap = (RIGHT + 31.2, TOP - 18.6)
    place(cell, cells["cmim_18"], *tap_cap)

    # zero to the miller top plate and vptat to its bottom plate, both at its lower left corner
    rect(cell, TOPMETAL1, ends[3] - 1.0, miller[1] + 1.2, ends[3] + 1.0, zero_stack[1] + 0.82)
    rect(cell, TOPMETAL1, ends[3] - 1.0, miller[1] + 1.2, miller[0] + 3.0, miller[1] + 2.84)
    vptat_stack = RIGHT + 11.8
    use("VPTAT", VPTAT_TRACK, vptat_stack)
    via_stack(cell, cells, vptat_stack, VPTAT_TRACK, 2, 5)
    rect(cell, METAL5, vptat_stack - 0.35, miller[1] + 0.4, vptat_stack + 0.35, VPTAT_TRACK + 0.31)
    rect(cell, METAL5, vptat_stack - 0.35, miller[1] + 0.4, miller[0], miller[1] + 2.4)

    # tail to its capacitor's top plate
    via_stack(cell, cells, tail_stack, TAIL_RAIL, 1, 6)
    rect(cell, TOPMETAL1, tail_stack - 0.82, TAIL_RAIL - 1.0, tail_cap[0] + 3.0, TAIL_RAIL + 1.0)

    # vtap under the tail capacitor's vss plate to its own capacitor and the right pin
    vtap_stack = tap_cap[0] + 9.0
    use("VTAP", VTAP_TRACK, vtap_stack)
    via_stack(cell, cells, vtap_stack, VTAP_TRACK, 2, 6)
    rect(cell, TOPMETAL1, vtap_stack - 1.0, VTAP_TRACK - 0.82, vtap_stack + 1.0, tap_cap[1] + 3.0)
    vtap_pin = vss_right + 1.4
    use("VTAP", VTAP_TRACK, vtap_pin)

    # vss plates of the tail and tap capacitors, joined and taken down the right edge
    rect(cell, METAL5, tail_cap[0] + 26.0, tap_cap[1] - 0.6, tap_cap[0], TOP)
    edge = (vss_right - 1.6, vss_right)
    rect(cell, METAL5, tap_cap[0] + 18.0, tap_cap[1] - 0.6, edge[1], TOP)
    rect(cell, METAL5, edge[0], VSS_RAIL - 0.5, edge[1], TOP)
    via_stack(cell, cells, vss_right - 0.8, VSS_RAIL, 1, 5)

    # mirror tracks joined above and below, left of the capacitor column
    for net, join, low, high in (("d1", D1_JOIN, D1_LOW, D1_HIGH),
                                 ("out1", OUT1_JOIN, OUT1_LOW, OUT1_HIGH)):
        for level in (low, high):
            place(cell, cells["via23"], join, level)
            use(net, level, join)
        vline(cell, METAL3, join, low, high, 0.6)

    # left spines on metal3: vss, pbias and bbuf2
    vline(cell, METAL3, VSS_SPINE, VSS_RAIL, SHIELD_PMOS, 1.0)
    for y in (VSS_RAIL, MIDDLE_RAIL):
        via_stack(cell, cells, VSS_SPINE, y, 1, 3)
    shield_right = vtap_stack + 1.0
    for y, right in ((SHIELD_PAIR, shield_right), (SHIELD_PMOS, pmos_right)):
        place(cell, cells["via23"], VSS_SPINE, y)
        hline(cell, METAL2, y, VSS_SPINE - 0.35, right, TRACK)
    vline(cell, METAL3, PBIAS_SPINE, PBIAS_LOW, PBIAS_TRACK, SPINE_WIDTH)
    for y in (PBIAS_LOW, PBIAS_TRACK):
        place(cell, cells["via23"], PBIAS_SPINE, y)
        use("pbias", y, PBIAS_SPINE)
    vline(cell, METAL3, BBUF2_SPINE, STAGE_BOTTOM + 5.0, BBUF2_TRACK, SPINE_WIDTH)
    place(cell, cells["via23"], BBUF2_SPINE, BBUF2_TRACK)
    use("BBUF2", BBUF2_TRACK, BBUF2_SPINE)

    # left pins
    pins = {}
    for net, y in (("BBUF2", BBUF2_TRACK), ("VFB", VFB_TRACK), ("VPTAT", VPTAT_TRACK),
                   ("ENB", ENB_TRACK)):
        use(net, y, PIN_X)
        place(cell, cells["via23"], PIN_X, y)
        pins[net] = (PIN_X, y)
    place(cell, cells["via23"], PIN_X, BBUF1_BAR)
    pins["BBUF1"] = (PIN_X, BBUF1_BAR)
    for net, y in (("VDD", VDD_RAIL), ("VSS", VSS_RAIL)):
        via_stack(cell, cells, PIN_X, y, 1, 3)
        pins[net] = (PIN_X, y)
    place(cell, cells["via23"], vtap_pin, VTAP_TRACK)
    pins["VTAP"] = (vtap_pin, VTAP_TRACK)

    # metal2 tracks
    for (net, y), xs in users.items():
        track_line(cell, y, xs)

    # inner nets named for the benches
    label(cell, METAL1, "tail", (PAIR_X + pair_right) / 2, TAIL_RAIL)
    label(cell, METAL2, "d1", D1_JOIN, D1_HIGH)
    label(cell, METAL2, "out1", OUT1_JOIN, OUT1_HIGH)
    label(cell, METAL2, "pbias", PBIAS_SPINE, PBIAS_TRACK)
    label(cell, METAL1, "zero", ends[3], zero_stack[1])

    width, height = PIN_SIZE
    for net, (x, y) in pins.items():
        pin(cell, METAL3, net, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    return cell



def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--devices", default="build/layout/devices.gds")
    parser.add_argument("--out", default=f"build/gds/{CELL}.gds")
    parser.add_argument("--png")
    args = parser.parse_args()

    top = draw(gdstk.read_gds(args.devices))
    save(top, args.out, args.png, (700, 400))


if __name__ == "__main__":
    main()
