"""Drawn loop_ota: the input pair with its tail, the folding sinks and the bias rows, build/gds/loop_ota.gds."""
import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layers import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, TEXT, pin,  # noqa: E402
                    place, rect)
from layers import save  # noqa: E402

THICK_OXIDE = (44, 0)
# a row hangs below its channel edge at y = 0 and wires forward into the channel above it; a strip
# or gate marked "|" goes back to the row's tap line, "~NET" to a bar behind its device
GAP = 0.5
STUB = 0.9
CONTACT = 0.6
FIRST_TRACK = 1.6
TRACK_PITCH = 1.2
TRACK_HEIGHT = 0.62
BAR = (0.55, 0.95)
TAP = (1.2, 2.2)
TAP_PITCH = {"ptap_w1_l1": 2.0, "ntap_w1_l1": 3.0}   # 3 um keeps the ntaps' nBuLay 1.5 um apart
SPACE = 0.18

# input pair: three rows of eight two-finger units between dummy fingers, A for XM1, B for XM2
PAIR_ROWS = ["ABBAABBA", "BAABBAAB", "ABBAABBA"]
PAIR_PITCH = 18.5
PAIR_TRACKS = [["F1"], ["INP"], ["INN"], ["F2"]]

# tail row beside the pair, in its own VDD well; VSS lies between PBIAS and TAIL
TAIL_X = 8.0
TAIL_TRACKS = [["PBIAS"], ["tailmid1"], ["VSS"], ["TAIL"]]

# folding sinks: units of two stacked devices, ABBA in the lower row and BAAB in the upper one
SINK_UNITS = [["A1", "A2", "B1", "B2", "B3", "B4", "A3", "A4"],
              ["B5", "B6", "A5", "A6", "A7", "A8", "B7", "B8"]]
SINK_TRACKS = [["F1"], ["F2"], ["sinka2"], ["sinkb2"], ["sinka4"], ["sinkb4"], ["BOTA"],
               ["sinka6"], ["sinkb6"], ["VSS"]]

# top channel: load and bias PMOS on the left, BOTA diode, cascodes and bias NMOS on the right;
# nets of the left and right rows share a slot where their spans do not meet, and VSS runs
# between X1 and CTRL
TOP_TRACKS = [["F1"], ["F2"], ["X1"], ["VSS"], ["CTRL"], ["Y1", "biasmid2"], ["Y2", "biasmid4"],
              ["loada1", "biasmid6"], ["BOTA"], ["NCAS"], ["PBIAS"], ["PCAS"], ["ENB"]]
LOAD_X = 8.0

# columns on metal3: left for the supplies and PBIAS, right for the nets that leave the channels
LEFT = {"VDD": 1.5, "PBIAS": 3.5, "VSS": 5.5}
RIGHT = ["F1", "F2", ("INP", "BOTA"), ("INN", "ENB"), ("VSS", "CTRL"), "PCAS"]
COLUMN_WIDTH = 1.0
COLUMN_PITCH = 3.0
PORT = 2.0
BOTTOM = -6.0

LABELS = ["F1", "F2", "X1", "Y1", "Y2", "PBIAS", "NCAS"]


def geometry(device):
    """Active size, gate spans and contact strip spans of a kit transistor cell."""
    def boxes(layer):
        return [p.bounding_box() for p in device.polygons if (p.layer, p.datatype) == layer]

    (x0, y0), (x1, y1) = max(boxes(ACTIV), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    gates = sorted((b[0][0], b[1][0]) for b in boxes(GATPOLY))
    strips = sorted((b[0][0], b[1][0]) for b in boxes(METAL1))
    return x1 - x0, y1 - y0, gates, strips


def contact(cell, x, y):
    rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


class Row:
    """One row of kit transistors with its tap line, drawn in its own cell."""

    def __init__(self, name, cells, devices, tap):
        self.cell = gdstk.Cell(name)
        self.cells = cells
        self.devices = devices
        self.tap = tap
        self.pmos = tap == "ntap_w1_l1"

    def draw(self, tracks):
        cell, cells = self.cell, self.cells
        users, front, bars = {}, [], {}
        sizes = [geometry(cells[name]) for name, *_ in self.devices]
        height = max(size[1] for size in sizes)
        rail = (-height - TAP[1], -height - TAP[0])

        def via(net, x):
            y = tracks[net]
            users.setdefault(net, []).append(x)
            front.append((x - 0.35, y - 0.31, x + 0.35, y + 0.31, net))

        for (name, x, strips, gates), (width, h, gate_spans, strip_spans) in zip(self.devices, sizes):
            place(cell, cells[name], x, -h)
            for (s0, s1), net in zip(strip_spans, strips):
                s0, s1 = s0 + x, s1 + x
                if net == "|":
                    rect(cell, METAL1, s0, rail[1] - 0.03, s1, -h)
                elif net.startswith("~"):
                    bars.setdefault(net[1:], []).append((s0, s1, -h))
                else:
                    rect(cell, METAL1, s0, 0, s1, tracks[net])
                    front.append((s0, 0, s1, tracks[net], net))
                    via(net, (s0 + s1) / 2)
            for (g0, g1), gate in zip(gate_spans, gates):
                net, shift = gate if isinstance(gate, tuple) else (gate, 0.0)
                centre = x + (g0 + g1) / 2
                half = min(1.0, g1 - g0) / 2
                if net == "|":
                    rect(cell, GATPOLY, centre - half, -h - STUB, centre + half, -h - 0.18)
                    contact(cell, centre, -h - CONTACT)
                    rect(cell, METAL1, centre - 0.15, rail[1] - 0.03, centre + 0.15, -h - CONTACT)
                    continue
                rect(cell, GATPOLY, centre - half, 0.18, centre + half, STUB)
                contact(cell, centre, CONTACT)
                column = centre + shift
                rect(cell, METAL1, min(centre, column) - 0.15, CONTACT - 0.15,
                     max(centre, column) + 0.15, CONTACT + 0.15)
                rect(cell, METAL1, column - 0.1, CONTACT, column + 0.1, tracks[net])
                front.append((min(centre, column) - 0.15, CONTACT - 0.15, max(centre, column) + 0.15,
                              CONTACT + 0.15, net))
                front.append((column - 0.1, CONTACT, column + 0.1, tracks[net], net))
                via(net, column)

        # internal nodes of stacked pairs, behind the devices
        for net, parts in bars.items():
            low = min(part[2] for part in parts)
            for s0, s1, h in parts:
                rect(cell, METAL1, s0, low - BAR[1], s1, h)
            rect(cell, METAL1, min(p[0] for p in parts), low - BAR[1], max(p[1] for p in parts),
                 low - BAR[0])

        # tap line and its rail
        x0 = min(x for _, x, *_ in self.devices)
        x1 = max(x + size[0] for (_, x, *_), size in zip(self.devices, sizes))
        rect(cell, METAL1, x0, rail[0] + 0.03, x1, rail[1] - 0.03)
        # ntaps stay clear of the well's corners, where the deck's generated nBuLay narrows
        pitch = TAP_PITCH[self.tap]
        start, end = (x0 + 1.5, x1 - 2.5) if self.pmos else (x0, x1 - 1.0)
        for index in range(int((end - start) // pitch) + 1):
            place(cell, cells[self.tap], start + index * pitch, rail[0])

        # one well, oxide and implant over the row, so that no gap between devices is left narrow
        if self.pmos:
            rect(cell, NWELL, x0 - 0.62, rail[0] - 0.24, x1 + 0.62, 0.62)
            rect(cell, THICK_OXIDE, x0 - 0.62, -height - 0.62, x1 + 0.62, 1.0)
            rect(cell, PSD, x0 - 0.18, -height - 0.4, x1 + 0.18, 0.4)
        else:
            rect(cell, THICK_OXIDE, x0 - 0.27, -height - 0.52, x1 + 0.27, 1.0)
        self.users, self.front = users, front
        self.rail = (x0, rail[0] + 0.03, x1, rail[1] - 0.03)
        return self


class Block:
    def __init__(self, library):
        self.cells = {c.name: c for c in library.cells}
        self.top = gdstk.Cell("loop_ota")
        self.tracks = []      # net, y, every x on the track, x of its metal1 vias
        self.front = []       # front metal1 in block coordinates, for the collision check
        self.columns = {}     # (net, x) -> y list
        self.rails = []

    def channel(self, name, y, slots, below=(), above=()):
        """Rows below and above one set of metal2 tracks; returns each net's track height."""
        height = 2 * FIRST_TRACK + TRACK_PITCH * (len(slots) - 1)
        ys = {net: y + FIRST_TRACK + TRACK_PITCH * k for k, nets in enumerate(slots) for net in nets}
        placed = []
        for index, (devices, tap) in enumerate(below):
            row = Row(f"{name}_low{index}", self.cells, devices, tap).draw(
                {net: value - y for net, value in ys.items()})
            place(self.top, row.cell, 0, y)
            placed.append((row, lambda ly, base=y: base + ly))
        for index, (devices, tap) in enumerate(above):
            edge = y + height
            row = Row(f"{name}_high{index}", self.cells, devices, tap).draw(
                {net: edge - value for net, value in ys.items()})
            place(self.top, row.cell, 0, edge, x_reflection=True)
            placed.append((row, lambda ly, base=edge: base - ly))
        users = {}
        for row, to_block in placed:
            for net, xs in row.users.items():
                users.setdefault(net, []).extend(xs)
            for x0, y0, x1, y1, net in row.front:
                a, b = to_block(y0), to_block(y1)
                self.front.append((x0, min(a, b), x1, max(a, b), net))
            x0, r0, x1, r1 = row.rail
            a, b = to_block(r0), to_block(r1)
            self.rails.append((row.tap, x0, min(a, b), x1, max(a, b)))
        for net, xs in users.items():
            self.tracks.append([net, ys[net], list(xs), list(xs)])
        return ys, height

    def track(self, net, y):
        found = [t for t in self.tracks if t[0] == net and abs(t[1] - y) < 1e-6]
        if not found:
            self.tracks.append([net, y, [], []])
            return self.tracks[-1]
        return found[0]

    def via(self, net, y, x):
        """A metal1 line's end on a track."""
        track = self.track(net, y)
        track[2].append(x)
        track[3].append(x)

    def to_column(self, net, y, x):
        """A track's end on a metal3 column."""
        self.track(net, y)[2].append(x)
        place(self.top, self.cells["via23"], x, y)
        self.columns.setdefault((net, x), []).append(y)

    def finish(self):
        top = self.top
        for net, y, xs, vias in self.tracks:
            rect(top, METAL2, min(xs) - 0.35, y - TRACK_HEIGHT / 2, max(xs) + 0.35, y + TRACK_HEIGHT / 2)
            # vias of one net closer than their own size share one via and a metal1 bridge
            vias = sorted(set(round(x, 3) for x in vias))
            groups = []
            for x in vias:
                if groups and x - groups[-1][-1] < 1.0:
                    groups[-1].append(x)
                else:
                    groups.append([x])
            for group in groups:
                place(top, self.cells["via12"], group[0], y)
                if len(group) > 1:
                    rect(top, METAL1, group[0] - 0.35, y - 0.31, group[-1] + 0.35, y + 0.31)
                    self.front.append((group[0] - 0.35, y - 0.31, group[-1] + 0.35, y + 0.31, net))
        for (net, x), ys in self.columns.items():
            rect(top, METAL3, x - COLUMN_WIDTH / 2, min(ys) - 0.31, x + COLUMN_WIDTH / 2, max(ys) + 0.31)

        # no two nets' front metal1 may come closer than the metal1 space
        shapes = sorted(self.front)
        for index, (x0, y0, x1, y1, net) in enumerate(shapes):
            for a0, b0, a1, b1, other in shapes[index + 1:]:
                if a0 > x1 + SPACE:
                    break
                if other != net and b0 < y1 + SPACE and y0 < b1 + SPACE:
                    raise SystemExit(f"loop_ota: {net} and {other} meet near x = {x0:.2f}, y = {y0:.2f}")

        # slots shared by two nets
        for net, y, xs, _ in self.tracks:
            for other, other_y, other_xs, _ in self.tracks:
                if other != net and abs(other_y - y) < 1e-6 and \
                        min(other_xs) < max(xs) + 1.3 and min(xs) < max(other_xs) + 1.3:
                    raise SystemExit(f"loop_ota: tracks of {net} and {other} overlap")


def unit_strips(chain, index):
    """Device index of a stack, drawn in units of two: a unit's outer strips carry its middle node."""
    if index % 2:
        return ["~" + chain[index], chain[index - 1], "~" + chain[index]]
    return ["~" + chain[index - 1], chain[index], "~" + chain[index - 1]]


def build(library):
    block = Block(library)
    cells = block.cells
    top = block.top

    # tail row beside the middle pair row; XMT1 has two fingers, so that TAIL is one inner strip,
    # whose metal the extraction couples to the VDD well
    pair_width, pair_height, _, _ = geometry(cells["pmos_w180_l10_ng18"])
    lower_width = geometry(cells["pmos_w27_l10_ng3"])[0]
    upper_width = geometry(cells["pmos_w27_l10_ng2"])[0]
    tail_edge = TAP[1] + pair_height + PAIR_PITCH
    tail_ys, _ = block.channel("loop_ota_tail", tail_edge, TAIL_TRACKS, below=[([
        ("pmos_w27_l10_ng3", TAIL_X, ["tailmid1", "|", "tailmid1", "|"], ["PBIAS"] * 3),
        ("pmos_w27_l10_ng2", TAIL_X + lower_width + GAP, ["tailmid1", "TAIL", "tailmid1"], ["PBIAS"] * 2),
    ], "ntap_w1_l1")])

    # a ptap line on VSS between the tail well and the pair, the TAIL spine, then the pair
    shield_x = TAIL_X + lower_width + GAP + upper_width + 0.62 + 0.62
    spine = (shield_x + 2.4, shield_x + 3.4)
    pair_x = spine[1] + 1.3

    # input pair rows
    pair_edges = []
    for index, pattern in enumerate(PAIR_ROWS):
        strips = ["|"] * 19
        gates = ["|"] * 18
        for unit, device in enumerate(pattern):
            strips[2 * unit + 2] = "F1" if device == "A" else "F2"
            gates[2 * unit + 1] = gates[2 * unit + 2] = "INP" if device == "A" else "INN"
        edge = TAP[1] + pair_height + PAIR_PITCH * index
        ys, _ = block.channel(f"loop_ota_pair{index}", edge,
                              PAIR_TRACKS, below=[([("pmos_w180_l10_ng18", pair_x, strips, gates)],
                                                   "ntap_w1_l1")])
        pair_edges.append((edge, ys))
    pair_right = pair_x + pair_width
    pair_top = pair_edges[-1][1]["F2"] + 0.31

    # one n-well for both devices, over the rows and their channels
    well_low = pair_edges[0][0] - pair_height - TAP[1] - 0.24
    rect(top, NWELL, pair_x - 0.62, well_low, pair_right + 0.62, pair_edges[-1][0] + 0.62)

    # folding sinks, right-aligned with the pair
    sink_width = geometry(cells["nmos_w12_l10_ng2"])[0]
    sink_pitch = sink_width + GAP
    sink_x = pair_right - 10 * sink_pitch + GAP
    chains = {"A": ["F1"] + [f"sinka{k}" for k in range(1, 8)] + ["VSS"],
              "B": ["F2"] + [f"sinkb{k}" for k in range(1, 8)] + ["VSS"]}
    sink_rows = []
    for units in SINK_UNITS:
        devices = [("nmos_w12_l10_ng2", sink_x, ["|"] * 3, ["|"] * 2)]
        for slot, device in enumerate(units, start=1):
            strips = unit_strips(chains[device[0]], int(device[1]))
            devices.append(("nmos_w12_l10_ng2", sink_x + slot * sink_pitch, strips, ["BOTA"] * 2))
        devices.append(("nmos_w12_l10_ng2", sink_x + 9 * sink_pitch, ["|"] * 3, ["|"] * 2))
        sink_rows.append((devices, "ptap_w1_l1"))
    sink_height = geometry(cells["nmos_w12_l10_ng2"])[1]
    sink_edge = pair_top + 0.6 + TAP[1] + sink_height
    sink_ys, sink_channel = block.channel("loop_ota_sink", sink_edge, SINK_TRACKS,
                                          below=[sink_rows[0]], above=[sink_rows[1]])
    sink_top = sink_edge + sink_channel + sink_height + TAP[1]

    # top channel, lower rows: load mirror and cascodes, BOTA diode and NMOS cascodes
    load_width = geometry(cells["pmos_w2_l4"])[0]
    load = [("|", "|", "|"), ("Y1", "loada1", "X1"), ("Y2", "~loadb1", "X1"), ("~loadb1", "|", "X1"),
            ("|", "loada1", "X1"), ("|", "|", "|")]
    load_row = [("pmos_w2_l4", LOAD_X + k * (load_width + GAP), [left, right], [gate])
                for k, (left, right, gate) in enumerate(load)]
    x = LOAD_X + len(load) * (load_width + GAP) + GAP
    cascode_width = geometry(cells["pmos_w10_l1"])[0]
    load_row += [("pmos_w10_l1", x, ["Y1", "X1"], ["PBIAS"]),
                 ("pmos_w10_l1", x + cascode_width + GAP, ["Y2", "CTRL"], ["PBIAS"])]

    # the BOTA diode and the NMOS cascodes end where the pair ends
    diode_width = geometry(cells["nmos_w22_l10_ng2"])[0]
    ncas_width = geometry(cells["nmos_w20_l1"])[0]
    bias_x = pair_right - 8 * (diode_width + GAP) - 2 * ncas_width - 2 * GAP
    bota_chain = ["BOTA"] + [f"biasmid{k}" for k in range(1, 8)] + ["VSS"]
    bias_row = [("nmos_w22_l10_ng2", bias_x + (k - 1) * (diode_width + GAP),
                 unit_strips(bota_chain, k), ["BOTA"] * 2) for k in range(1, 9)]
    x = bias_x + 8 * (diode_width + GAP) + GAP
    bias_row += [("nmos_w20_l1", x, ["F1", "X1"], ["NCAS"]),
                 ("nmos_w20_l1", x + ncas_width + GAP, ["F2", "CTRL"], ["NCAS"])]

    # top channel, upper rows: PBIAS, NCAS and PCAS branches
    small = geometry(cells["nmos_w1p5_l10"])[0] + GAP
    branch_row = [
        ("nmos_w1p5_l10", bias_x, ["PBIAS", "~pbmid1"], ["BOTA"]),
        ("nmos_w1p5_l10", bias_x + small, ["~pbmid1", "|"], ["BOTA"]),
        ("nmos_w1p5_l10", bias_x + 2 * small, ["PCAS", "~pqmid1"], ["BOTA"]),
        ("nmos_w1p5_l10", bias_x + 3 * small, ["~pqmid1", "|"], ["BOTA"]),
        ("nmos_w1p5_l10", bias_x + 4 * small, ["NCAS", "~ncdmid1"], ["NCAS"]),
        ("nmos_w1p5_l10", bias_x + 5 * small, ["~ncdmid1", "|"], ["NCAS"]),
        # the gate's via moves left over the source, which goes back to the tap line
        ("nmos_w1_l0p5", bias_x + 6 * small, ["|", "BOTA"], [("ENB", -0.4)]),
    ]
    wide = geometry(cells["pmos_w6p6_l10"])[0] + GAP
    pcas_x = LOAD_X + 3 * wide
    diode_row = [
        ("pmos_w5_l10", LOAD_X, ["PBIAS", "|"], ["PBIAS"]),
        ("pmos_w6p6_l10", LOAD_X + wide, ["NCAS", "~ncsmid1"], ["PBIAS"]),
        ("pmos_w6p6_l10", LOAD_X + 2 * wide, ["~ncsmid1", "|"], ["PBIAS"]),
        ("pmos_w2p4_l1", pcas_x, ["PCAS", "~pqtop"], ["PCAS"]),
        ("pmos_w2_l22", pcas_x + geometry(cells["pmos_w2p4_l1"])[0] + GAP, ["~pqtop", "|"], ["PCAS"]),
    ]
    top_edge = sink_top + 0.6 + TAP[1] + geometry(cells["nmos_w20_l1"])[1]
    top_ys, top_channel = block.channel(
        "loop_ota_bias", top_edge, TOP_TRACKS,
        below=[(load_row, "ntap_w1_l1"), (bias_row, "ptap_w1_l1")],
        above=[(diode_row, "ntap_w1_l1"), (branch_row, "ptap_w1_l1")])

    # right columns
    column_x = {}
    for index, nets in enumerate(RIGHT):
        for net in (nets if isinstance(nets, tuple) else (nets,)):
            column_x[net] = pair_right + 2.0 + COLUMN_PITCH * index
    for edge, ys in pair_edges:
        for net in ("F1", "F2", "INP", "INN"):
            block.to_column(net, ys[net], column_x[net])
    for net in ("F1", "F2", "BOTA"):
        block.to_column(net, sink_ys[net], column_x[net])
    for net in ("F1", "F2", "BOTA", "ENB", "CTRL", "PCAS"):
        block.to_column(net, top_ys[net], column_x[net])

    # left columns
    block.to_column("PBIAS", tail_ys["PBIAS"], LEFT["PBIAS"])
    block.to_column("PBIAS", top_ys["PBIAS"], LEFT["PBIAS"])
    for ys in (tail_ys, sink_ys, top_ys):
        block.to_column("VSS", ys["VSS"], LEFT["VSS"])
    block.track("VSS", top_ys["VSS"])[2].append(max(block.track("CTRL", top_ys["CTRL"])[3]))

    # shield line under the tail channel's VSS track
    shield_low = tail_edge - geometry(cells["pmos_w27_l10_ng2"])[1] - TAP[1]
    shield_high = tail_ys["VSS"]
    for index in range(int((shield_high - shield_low - 1.0) // 2.0) + 1):
        place(top, cells["ptap_w1_l1"], shield_x, shield_low + 2.0 * index)
    rect(top, METAL1, shield_x + 0.03, shield_low, shield_x + 0.97, shield_high + 0.31)
    block.via("VSS", shield_high, shield_x + 0.5)

    # tail: the pair's tap rails on a metal1 spine, which takes the tail row's TAIL track
    tail_track = tail_ys["TAIL"]
    rails = {}
    for tap, x0, y0, x1, y1 in block.rails:
        rails.setdefault(tap, []).append((x0, y0, x1, y1))
    pair_rails = [r for r in rails["ntap_w1_l1"] if r[0] == pair_x]
    for x0, y0, x1, y1 in pair_rails:
        rect(top, METAL1, spine[0], y0, x0, y1)
    rect(top, METAL1, spine[0], BOTTOM, spine[1], max(r[3] for r in pair_rails))
    block.via("TAIL", tail_track, sum(spine) / 2)

    # supply rails to the left columns; VSS shield column right of the pair
    branch_rail = max(rails["ptap_w1_l1"], key=lambda r: r[3])
    for tap, x0, y0, x1, y1 in block.rails:
        if (tap == "ntap_w1_l1" and x0 == pair_x) or (x0, y0, x1, y1) == branch_rail:
            continue
        net = "VSS" if tap == "ptap_w1_l1" else "VDD"
        column = LEFT[net]
        rect(top, METAL1, column - 0.5, y0, x0, y1)
        place(top, cells["via13"], column, (y0 + y1) / 2)
        block.columns.setdefault((net, column), []).append((y0 + y1) / 2)
    sink_rail = min(rails["ptap_w1_l1"], key=lambda r: r[1])
    column = column_x["VSS"]
    rect(top, METAL1, sink_rail[2], sink_rail[1], column + 0.5, sink_rail[3])
    place(top, cells["via13"], column, (sink_rail[1] + sink_rail[3]) / 2)
    block.columns[("VSS", column)] = [BOTTOM + PORT, (sink_rail[1] + sink_rail[3]) / 2]

    # ports: the pair's nets on the bottom edge, the rest on the top edge
    upper = max(y1 for _, _, _, _, y1 in block.rails)
    top_edge_y = upper + 4.0
    pins = {}
    pins["TAIL"] = (spine[0] - 0.5, BOTTOM, spine[1] + 0.5, BOTTOM + PORT)
    place(top, cells["via13"], sum(spine) / 2, BOTTOM + PORT / 2)
    for net in ("INP", "INN"):
        x = column_x[net]
        pins[net] = (x - PORT / 2, BOTTOM, x + PORT / 2, BOTTOM + PORT)
        block.columns[(net, x)].append(BOTTOM + PORT / 2)
    for net in ("BOTA", "ENB", "CTRL", "PCAS"):
        x = column_x[net]
        pins[net] = (x - PORT / 2, top_edge_y - PORT, x + PORT / 2, top_edge_y)
        block.columns[(net, x)].append(top_edge_y - PORT / 2)
    for net in ("VDD", "VSS"):
        x = LEFT[net]
        block.columns[(net, x)].append(top_edge_y - PORT / 2)
    pins["VDD"] = (LEFT["VDD"] - PORT / 2, top_edge_y - PORT, LEFT["VDD"] + PORT / 2, top_edge_y)

    # the upper NMOS row's rail reaches VSS over the PMOS rows on metal3
    bar = (top_edge_y - 1.5, top_edge_y - 0.5)
    rect(top, METAL3, LEFT["VSS"] - 0.5, bar[0], branch_rail[0] + 1.5, bar[1])
    rect(top, METAL3, branch_rail[0] + 0.5, (branch_rail[1] + branch_rail[3]) / 2 - 0.31,
         branch_rail[0] + 1.5, bar[1])
    place(top, cells["via13"], branch_rail[0] + 1.0, (branch_rail[1] + branch_rail[3]) / 2)
    pins["VSS"] = (branch_rail[0] + 2.5, top_edge_y - PORT, branch_rail[0] + 2.5 + PORT, top_edge_y)
    rect(top, METAL3, branch_rail[0] + 0.5, bar[0], branch_rail[0] + 2.5 + PORT, bar[1])

    block.finish()

    # texts of the nets that the benches probe, on their top-channel or sink-channel tracks
    for net in LABELS:
        track = next(t for t in block.tracks if t[0] == net)
        x = (min(track[2]) + max(track[2])) / 2
        top.add(gdstk.Label(net, (x, track[1]), layer=METAL2[0], texttype=TEXT))
    return top, pins



def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--devices", default="build/layout/devices.gds")
    parser.add_argument("--out", default="build/gds/loop_ota.gds")
    parser.add_argument("--png")
    args = parser.parse_args()

    top, pins = build(gdstk.read_gds(args.devices))
    for net, box in pins.items():
        pin(top, METAL3, net, *box)

    # lower left corner to the origin
    (x0, y0), (x1, y1) = top.bounding_box()
    for polygon in top.polygons:
        polygon.translate(-x0, -y0)
    for item in top.references + top.labels:
        item.origin = (item.origin[0] - x0, item.origin[1] - y0)
    save(top, args.out, args.png, (900, 480))


if __name__ == "__main__":
    main()
