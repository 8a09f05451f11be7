"""Drawn startup: the start-up cell of ip/startup.sp, build/gds/startup.gds."""
import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layers import (GATPOLY, METAL1, METAL2, METAL3, METAL5, NWELL, PSD, RAIL,  # noqa: E402
                    THICK_OXIDE, TOPMETAL1, contact, finger_x, gate_tab, hline, label, pin, place,
                    rect, strip, strip_x, tap_row, track_line, via_stack, vline)
from layers import save  # noqa: E402

CELL = "startup"

# (instance, cell, w, l, ng, drain, gate, source), left to right
PMOS_ROW = [
    ("xmeip", "pmos_w0p3_l6", 0.3, 6.0, 1, "ENI", "EN", "VDD"),
    ("xmerp", "pmos_w1_l1", 1.0, 1.0, 1, "ENR", "ENI", "VDD"),
    ("xmenp", "pmos_w1_l0p5", 1.0, 0.5, 1, "ENB", "ENR", "VDD"),
    ("xmpoff", "pmos_w1_l0p5", 1.0, 0.5, 1, "PGATE", "ENR", "VDD"),
    ("xmref", "pmos_w0p5_l0p5", 0.5, 0.5, 1, "NREF", "ENB", "VDD"),
    ("xmrd1", "pmos_w0p3_l10", 0.3, 10.0, 1, "NRD", "NRD", "NREF"),
    ("xmrd2", "pmos_w0p3_l10", 0.3, 10.0, 1, "VSS", "VSS", "NRD"),
    ("xmro1", "pmos_w0p3_l10", 0.3, 10.0, 1, "NRO", "NRD", "NREF"),
    ("xmro2", "pmos_w0p3_l10", 0.3, 10.0, 1, "KICK", "VSS", "NRO"),
    ("xmlr", "pmos_w2p4_l10", 2.4, 10.0, 1, "OC", "NRD", "NREF"),
    ("xmsa", "pmos_w1_l8", 1.0, 8.0, 1, "NSENSE", "PGATE", "VDD"),
    ("xmsb", "pmos_w1_l1", 1.0, 1.0, 1, "DET", "PCAS", "NSENSE"),
    ("xmld", "pmos_w2_l1", 2.0, 1.0, 1, "OC", "OC", "VDD"),
    ("xmlp", "pmos_w20_l1_ng4", 20.0, 1.0, 4, "PCAS", "OC", "VDD"),
]

# detector mirror in 1u/4u units about its centre: dummy, xmls, xmkill, xmdet, xmkill, xmdet,
# xmkill, xmls, dummy
UNIT = ("nmos_w1_l4", 1.0, 4.0, 1)
MIRROR_UNITS = [("dummy", "VSS", "VSS"), ("xmls", "NLS", "DET"), ("xmkill", "KICK", "DET"),
                ("xmdet", "DET", "DET"), ("xmkill", "KICK", "DET"), ("xmdet", "DET", "DET"),
                ("xmkill", "KICK", "DET"), ("xmls", "NLS", "DET"), ("dummy", "VSS", "VSS")]
NMOS_ROW = [
    ("xmein", "nmos_w0p3_l12", 0.3, 12.0, 1, "ENI", "EN", "VSS"),
    ("xmern", "nmos_w0p5_l1", 0.5, 1.0, 1, "ENR", "ENI", "VSS"),
    ("xmenn", "nmos_w0p5_l0p5", 0.5, 0.5, 1, "ENB", "ENR", "VSS"),
    ("xmxoff", "nmos_w0p5_l0p5", 0.5, 0.5, 1, "KICK", "ENB", "VSS"),
    *[(name, UNIT[0], UNIT[1], UNIT[2], UNIT[3], drain, gate, "VSS")
      for name, drain, gate in MIRROR_UNITS],
    ("xmlc", "nmos_w2_l1", 2.0, 1.0, 1, "OC", "NRD", "NLS"),
    ("xmi1b", "nmos_w1_l1", 1.0, 1.0, 1, "NI1", "KICK", "VSS"),
    ("xmi1a", "nmos_w1_l1", 1.0, 1.0, 1, "PGATE", "KICK", "NI1"),
    ("xmi2b", "nmos_w1_l1", 1.0, 1.0, 1, "NI2", "KICK", "VSS"),
    ("xmi2a", "nmos_w1_l1", 1.0, 1.0, 1, "PCAS", "KICK", "NI2"),
]

# metal2 tracks: between the rows from the nmos side up, the vss track shields pgate and pcas
# from the enable lines; nets of one row alone run on its outer side, from the row out
CHANNEL = ["DET", "KICK", "ENB", "ENR", "EN", "ENI", "VSS", "PGATE", "PCAS", "OC", "NRD"]
PMOS_OUTER = ["NSENSE", "NRO", "NREF"]
NMOS_OUTER = ["NI1", "NI2", "NLS"]

PITCH = 1.2
GAP = 1.2
PIN_X = 0.7
PIN_SIZE = (1.4, 0.8)

# en pull-down: sixteen rhigh units in series left of the rows, EN on the first, VSS on the last
PULL_DOWN = "rhigh_w0p5_l25"
PULL_UNITS = 16
PULL_PITCH = 1.5
PULL_X = 3.0
PULL_Y = 3.0
X0 = PULL_X + PULL_UNITS * PULL_PITCH + 2.0

VSS_RAIL = 1.0
NMOS_TOP = VSS_RAIL + 1.6 + PITCH * len(NMOS_OUTER) + 2.5
CHANNEL_Y = NMOS_TOP + 1.6
PMOS_BOTTOM = CHANNEL_Y + PITCH * (len(CHANNEL) - 1) + 1.6


def track_y(net, side):
    if side == "channel":
        return CHANNEL_Y + PITCH * CHANNEL.index(net)
    if side == "pmos":
        return PMOS_TOP + 1.2 + PITCH * PMOS_OUTER.index(net)
    return NMOS_TOP - 2.5 - 0.5 - PITCH * NMOS_OUTER.index(net)


PMOS_TOP = PMOS_BOTTOM + max(device[2] / device[4] for device in PMOS_ROW)
VDD_RAIL = track_y(PMOS_OUTER[-1], "pmos") + 1.3
TOP = VDD_RAIL + 0.8


def drop(cell, cells, users, net, x, y):
    """A via onto the net's track, or a metal1 bridge to a via already within reach there."""
    near = [other for other in users.get(net, []) if abs(other - x) < 0.85]
    if near:
        hline(cell, METAL1, y, min(x, near[0]) - 0.13, max(x, near[0]) + 0.13, 0.62)
        return
    place(cell, cells["via12"], x, y)
    users.setdefault(net, []).append(x)


def row(cell, cells, devices, pmos, users):
    """Places one row and takes every terminal to its rail or track; returns the row's x extent."""
    rail_net = "VDD" if pmos else "VSS"
    outer = PMOS_OUTER if pmos else NMOS_OUTER
    out = +1 if pmos else -1
    x = X0
    for name, device, width, length, fingers, drain, gate, source in devices:
        finger_width = width / fingers
        bottom = PMOS_BOTTOM if pmos else NMOS_TOP - finger_width
        top = bottom + finger_width
        outer_edge, inner_edge = (top, bottom) if pmos else (bottom, top)
        place(cell, cells[device], x, bottom)

        def side(net):
            if net == rail_net:
                return "rail"
            return "outer" if net in outer else "channel"

        def level(net):
            if net == rail_net:
                return VDD_RAIL if pmos else VSS_RAIL
            return track_y(net, ("pmos" if pmos else "nmos") if net in outer else "channel")

        # sources and drains
        for index in range(fingers + 1):
            net = source if index % 2 == 0 else drain
            strip_at = x + strip_x(index, length)
            edge = inner_edge if side(net) == "channel" else outer_edge
            y = level(net)
            strip(cell, strip_at, min(edge, y), max(edge, y))
            if side(net) != "rail":
                drop(cell, cells, users, net, strip_at, y)

        # gate toward its track; a short gate's stub steps away from the strip beside it
        if gate not in CHANNEL:
            raise SystemExit(f"startup: gate of {name} is not on a channel net")
        way = -out
        y = track_y(gate, "channel")
        if fingers == 1:
            gate_x = x + finger_x(0, length)
            contact_y = gate_tab(cell, gate_x, inner_edge, way, width=min(length, 1.0))
            offset = 0.0
            if length < 1.0 and side(drain) == "channel" and side(source) == "channel":
                raise SystemExit(f"startup: no room for the gate via of {name}")
            if length < 1.0 and side(drain) == "channel":
                offset = -0.3
            elif length < 1.0 and side(source) == "channel":
                offset = 0.3
        else:
            # fingers joined by a poly bar, contacted left of the active
            last = x + finger_x(fingers - 1, length) + length / 2
            bar = (inner_edge + way * 0.1, inner_edge + way * 0.6)
            rect(cell, GATPOLY, x - 0.6, min(bar), last, max(bar))
            gate_x = x - 0.38
            contact_y = inner_edge + way * 0.35
            contact(cell, gate_x, contact_y)
            offset = 0.0
        stub_x = gate_x + offset
        vline(cell, METAL1, stub_x, min(contact_y, y), max(contact_y, y), 0.26)
        hline(cell, METAL1, contact_y, min(stub_x, gate_x) - 0.13, max(stub_x, gate_x) + 0.13, 0.3)
        drop(cell, cells, users, gate, stub_x, y)
        x += fingers * (length + 0.38) + 0.3 + GAP
    return X0, x - GAP


def draw(library):
    cells = {c.name: c for c in library.cells}
    cell = gdstk.Cell(CELL)
    users = {}

    # pmos row in one vdd well, ntaps under the vdd rail
    left, pmos_right = row(cell, cells, PMOS_ROW, True, users)
    rect(cell, NWELL, left - 0.62, PMOS_BOTTOM - 0.62, pmos_right + 0.62, TOP)
    rect(cell, THICK_OXIDE, left - 0.62, PMOS_BOTTOM - 1.4, pmos_right + 0.62, PMOS_TOP + 0.62)
    rect(cell, PSD, left - 0.18, PMOS_BOTTOM - 0.4, pmos_right + 0.18, PMOS_TOP + 0.4)
    # taps 1 um in from the well ends, where the generated nBuLay would leave a notch
    tap_row(cell, cells["ntap_w1_l1"], left + 1.0, pmos_right - 1.0, VDD_RAIL)
    hline(cell, METAL1, VDD_RAIL, PIN_X - 0.35, pmos_right, RAIL)

    # nmos row, ptaps on the vss rail below
    left, nmos_right = row(cell, cells, NMOS_ROW, False, users)
    lowest = NMOS_TOP - max(device[2] / device[4] for device in NMOS_ROW)
    rect(cell, THICK_OXIDE, left - 0.27, lowest - 0.52, nmos_right + 0.27, NMOS_TOP + 1.4)
    right = max(pmos_right, nmos_right)
    tap_row(cell, cells["ptap_w1_l1"], left, right, VSS_RAIL)
    hline(cell, METAL1, VSS_RAIL, PIN_X - 0.35, left, RAIL)

    # channel vss track down to the rail, left of the rows
    vss_drop = X0 - 1.0
    vss_y = track_y("VSS", "channel")
    vline(cell, METAL1, vss_drop, VSS_RAIL, vss_y, 0.4)
    place(cell, cells["via12"], vss_drop, vss_y)
    users["VSS"].append(vss_drop)

    # en pull-down, a serpentine joined on metal1 at alternate ends
    ends = []
    for index in range(PULL_UNITS):
        x = PULL_X + PULL_PITCH * index
        place(cell, cells[PULL_DOWN], x, PULL_Y)
        ends.append(x + 0.25)
    low_pad, high_pad = PULL_Y - 0.28, PULL_Y + 25.0 + 0.28
    for index in range(PULL_UNITS - 1):
        y = high_pad if index % 2 == 0 else low_pad
        hline(cell, METAL1, y, ends[index] - 0.23, ends[index + 1] + 0.23, 0.26)
    vline(cell, METAL1, ends[-1], VSS_RAIL, low_pad, 0.3)
    en_y = track_y("EN", "channel")
    rect(cell, METAL1, ends[0] - 0.23, low_pad - 0.9, ends[0] + 0.23, low_pad + 0.13)
    via_stack(cell, cells, ends[0], low_pad - 0.6, 1, 3)
    vline(cell, METAL3, ends[0], low_pad - 0.6, en_y, 0.6)
    place(cell, cells["via23"], ends[0], en_y)
    users["EN"].append(ends[0])

    # eni capacitor over the pull-down: ENI on its top plate, VDD on its bottom plate
    cap = (PULL_X + 7.0, track_y("ENI", "channel") + 4.0)
    place(cell, cells["cmim_5"], *cap)
    eni_stack = (PULL_X + 3.0, track_y("ENI", "channel"))
    via_stack(cell, cells, *eni_stack, 2, 6)
    users["ENI"].append(eni_stack[0])
    rect(cell, TOPMETAL1, eni_stack[0] - 0.82, eni_stack[1] - 0.82, eni_stack[0] + 0.82, cap[1] + 2.5)
    rect(cell, TOPMETAL1, eni_stack[0] - 0.82, cap[1] + 0.86, cap[0] + 2.0, cap[1] + 2.5)
    vdd_stack = cap[0] + 2.5
    via_stack(cell, cells, vdd_stack, VDD_RAIL, 1, 5)
    rect(cell, METAL5, vdd_stack - 0.7, cap[1] + 4.0, vdd_stack + 0.7, VDD_RAIL + 0.31)

    # pins on the left edge
    pins = {}
    for net in ("EN", "ENB", "PGATE", "PCAS"):
        y = track_y(net, "channel")
        users[net].append(PIN_X)
        place(cell, cells["via23"], PIN_X, y)
        pins[net] = (PIN_X, y)
    for net, y in (("VDD", VDD_RAIL), ("VSS", VSS_RAIL)):
        via_stack(cell, cells, PIN_X, y, 1, 3)
        pins[net] = (PIN_X, y)

    # metal2 tracks
    for net, xs in users.items():
        side = "channel" if net in CHANNEL else ("pmos" if net in PMOS_OUTER else "nmos")
        track_line(cell, track_y(net, side), xs)

    # inner nets read by the benches
    for net in ("DET", "NSENSE", "KICK"):
        side = "channel" if net in CHANNEL else "pmos"
        label(cell, METAL2, net, min(users[net]), track_y(net, side))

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
    save(top, args.out, args.png, (700, 250))


if __name__ == "__main__":
    main()
