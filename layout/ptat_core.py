"""Drawn ptat_core: the four blocks placed around one routing channel, build/gds/ptat_core.gds."""
import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import capacitors  # noqa: E402
import mirrors  # noqa: E402
import npn_array  # noqa: E402
import resistors  # noqa: E402
from layers import METAL3, METAL4, pin, place, rect  # noqa: E402
from layers import save  # noqa: E402

# blocks below the channel, left to right, and above it; ports face the channel
BELOW = [npn_array, resistors, capacitors]
ABOVE = [mirrors]
BLOCK_GAP = 8.0
ABOVE_X = 104.0
CHANNEL_MARGIN = 3.0
EDGE = 4.0

# channel tracks on metal4, bottom to top: nets of the lower blocks, the shared nets, the mirror's
# own; vss tracks shield the amplifier inputs and the junction nets from the gate and supply lines
TRACKS = [
    ("CTRL", 1.0), ("VSEL", 1.0), ("R2B", 1.0), ("QB", 1.0), ("VSS", 2.0), ("INN", 1.0),
    ("TAIL", 1.0), ("INP", 1.0), ("VSS", 2.0), ("VA", 1.0), ("VB", 1.0), ("VSS", 2.0),
    ("PGATE", 1.0), ("VDD", 2.0), ("PCAS", 1.0), ("IOUT", 1.0), ("IBIAS", 1.0), ("BOTA", 1.0),
    ("BBUF1", 1.0), ("BBUF2", 1.0),
]
TRACK_SPACE = 1.5
STUB_SPACE = 1.0
STUB_WIDTH = 0.8

PORTS = ["VDD", "VSS", "CTRL", "PGATE", "PCAS", "INP", "INN", "TAIL", "IOUT", "R2B", "IBIAS",
         "BOTA", "BBUF1", "BBUF2", "VSEL"]


def moved(box, dx, dy):
    x0, y0, x1, y1 = box
    return (x0 + dx, y0 + dy, x1 + dx, y1 + dy)


def overlap(a, b, space):
    return (a[0] < b[2] + space and b[0] < a[2] + space and
            a[1] < b[3] + space and b[1] < a[3] + space)


def build(library):
    devices = {c.name: c for c in library.cells}
    top = gdstk.Cell("ptat_core")
    drawn = {module: module.draw(library) for module in BELOW + ABOVE}

    # row below: pin edges aligned at y = 0
    pins = []
    x = 0.0
    for module in BELOW:
        cell, block_pins = drawn[module]
        (bx0, _), (bx1, _) = cell.bounding_box()
        edge = max(box[3] for box in block_pins.values())
        dx, dy = x - bx0, -edge
        place(top, cell, dx, dy)
        pins += [(net, moved(box, dx, dy), "up") for net, box in block_pins.items()]
        x += bx1 - bx0 + BLOCK_GAP

    # channel; a net's first track takes its stubs, its other tracks join it at the left end
    y = CHANNEL_MARGIN
    track_y = {}
    spans = []
    for net, width in TRACKS:
        track_y.setdefault(net, (y, y + width))
        spans.append((net, (y, y + width)))
        y += width + TRACK_SPACE
    channel_top = y - TRACK_SPACE + CHANNEL_MARGIN

    # row above, at a hand-set offset where its stubs miss the lower blocks' stubs
    x = ABOVE_X
    for module in ABOVE:
        cell, block_pins = drawn[module]
        (bx0, _), (bx1, _) = cell.bounding_box()
        edge = min(box[1] for box in block_pins.values())
        dx, dy = x - bx0, channel_top - edge
        place(top, cell, dx, dy)
        pins += [(net, moved(box, dx, dy), "down") for net, box in block_pins.items()]
        x += bx1 - bx0 + BLOCK_GAP

        # the extraction names a net only from a text in the top cell, so the block's texts move up
        for label in cell.labels:
            top.add(gdstk.Label(label.text, (label.origin[0] + dx, label.origin[1] + dy),
                                layer=label.layer, texttype=label.texttype))
        cell.remove(*cell.labels)

    # stubs on metal3 from each block port to its track, a via stack on the track; narrow, so that
    # the supply and gate stubs that cross the junction and amplifier input tracks couple little
    stubs = []
    for net, box, way in pins:
        if net not in track_y:
            raise SystemExit(f"ptat_core: block port {net} has no channel track")
        low, high = track_y[net]
        x0, y0, x1, y1 = box
        centre = (x0 + x1) / 2
        left, right = centre - STUB_WIDTH / 2, centre + STUB_WIDTH / 2
        stub = (left, y0, right, high) if way == "up" else (left, low, right, y1)
        for other_net, other in stubs:
            if other_net != net and overlap(stub, other, STUB_SPACE):
                raise SystemExit(f"ptat_core: stubs of {net} and {other_net} collide")
        stubs.append((net, stub))
        rect(top, METAL3, *stub)
        place(top, devices["via34"], centre, (low + high) / 2)
        rect(top, METAL4, left, low, right, high)

    # tracks from the core's left edge to their last stub; ports on the left end
    left = min(box[0] for _, box, _ in pins) - EDGE
    ports = {}
    for net, (low, high) in spans:
        ends = [(box[0] + box[2]) / 2 + STUB_WIDTH / 2 for n, box, _ in pins if n == net]
        right = max(ends) if ends else left + 4.0
        rect(top, METAL4, left, low, right, high)
        ports.setdefault(net, (left, low, left + 3.0, high))
        first_low, first_high = track_y[net]
        if (low, high) != (first_low, first_high):
            rect(top, METAL3, left, min(first_low, low), left + 2.0, max(first_high, high))
            for level in ((first_low + first_high) / 2, (low + high) / 2):
                place(top, devices["via34"], left + 1.0, level)
    return top, ports



def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--devices", default="build/layout/devices.gds")
    parser.add_argument("--out", default="build/gds/ptat_core.gds")
    parser.add_argument("--png")
    args = parser.parse_args()

    top, ports = build(gdstk.read_gds(args.devices))
    for net in PORTS:
        pin(top, METAL4, net, *ports[net])
    save(top, args.out, args.png, (900, 450))


if __name__ == "__main__":
    main()
