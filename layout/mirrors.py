"""PMOS mirror array of ptat_core: eleven mirror units with their cascodes, core_mirror."""
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layers import (CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, TEXT, place,  # noqa: E402
                    rect, write_block)

THICK_OXIDE = (44, 0)                  # ThickGateOx

# unit number at each slot, left to right
# va units 1, 10, 11 at slots 3, 4, 8 and vb unit 2 at slot 5: both centroids at 5
# iout units 3 and 4 at slots 1 and 9, symmetric about 5
ORDER = [5, 3, 8, 1, 10, 2, 7, 9, 11, 4, 6]

BRANCH = {1: "VA", 10: "VA", 11: "VA", 2: "VB", 3: "IOUT", 4: "IOUT", 5: "IBIAS", 6: "IBIAS",
          7: "BOTA", 8: "BBUF1", 9: "BBUF2"}

# channel tracks below the row, top to bottom; the junction nets farthest from pcas, which carries
# supply ripple
TRACKS = ["PCAS", "BOTA", "BBUF1", "BBUF2", "IBIAS", "IOUT", "VB", "VA"]
PORTS = ["VDD", "PGATE", "PCAS", "VA", "VB", "IOUT", "IBIAS", "BOTA", "BBUF1", "BBUF2"]

# kit cell geometry (pmosHV, w 10u, ng 1)
HEIGHT = 10.0
MIRROR_WIDTH = 8.68
CASCODE_WIDTH = 1.68
LEFT_STRIP = (0.07, 0.23)
MIRROR_GATE = (0.34, 8.34)
CASCODE_GATE = (0.34, 1.34)

CASCODE_OFFSET = MIRROR_WIDTH + 0.4   # active space plus margin
PITCH = 12.4                          # 1.8 um from a cascode drain to the next source
TRACK_TOP = -1.6                      # pcas track under the cascode gate contacts
TRACK_PITCH = 1.2                     # m2 space 0.58
TRACK_HEIGHT = 0.62                   # via12 m2 cover
PGATE_Y = 11.6
RAIL = (12.35, 13.45)                 # vdd m1 rail over the ntap row
PORT_SIZE = 2.0
PORT_PITCH = 6.0                      # 4 um between port edges
LINE_WIDTH = 1.0


def right_strip(width):
    return (width - 0.23, width - 0.07)


def gate_contact(cell, x, y):
    """Cont on a poly stub, with its Metal1 cover."""
    rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def track_y(net):
    return TRACK_TOP - TRACK_PITCH * TRACKS.index(net)


def draw(devices):
    cells = {cell.name: cell for cell in devices.cells}
    mirror, cascode = cells["pmos_w10_l8"], cells["pmos_w10_l1"]
    ntap, via12, via23, via13 = cells["ntap_w1_l1"], cells["via12"], cells["via23"], cells["via13"]
    cell = gdstk.Cell("core_mirror")

    # dummy unit at each row end
    slots = [None] + ORDER + [None]
    users = {net: [] for net in TRACKS}

    for slot, unit in enumerate(slots):
        x = slot * PITCH
        xc = x + CASCODE_OFFSET
        place(cell, mirror, x, 0)
        place(cell, cascode, xc, 0)

        # mirror drain to cascode source
        strap_x0, strap_x1 = x + right_strip(MIRROR_WIDTH)[0], xc + LEFT_STRIP[1]
        rect(cell, METAL1, strap_x0, 0, strap_x1, HEIGHT)

        # mirror gate contact above the row
        gate_x = x + sum(MIRROR_GATE) / 2
        rect(cell, GATPOLY, gate_x - 0.5, HEIGHT, gate_x + 0.5, 11.0)
        gate_contact(cell, gate_x, 10.6)

        # cascode gate contact below the row
        cgate_x = xc + sum(CASCODE_GATE) / 2
        rect(cell, GATPOLY, xc + CASCODE_GATE[0], -1.0, xc + CASCODE_GATE[1], 0)
        gate_contact(cell, cgate_x, -0.6)

        # mirror source up to the rail
        rect(cell, METAL1, x + LEFT_STRIP[0], HEIGHT, x + LEFT_STRIP[1], RAIL[0])

        drain_x0, drain_x1 = xc + right_strip(CASCODE_WIDTH)[0], xc + right_strip(CASCODE_WIDTH)[1]
        if unit is None:
            # gate, source and drain of both dummies on the rail
            rect(cell, METAL1, gate_x - 0.15, 10.6, gate_x + 0.15, RAIL[0])
            rect(cell, METAL1, x + right_strip(MIRROR_WIDTH)[0], HEIGHT,
                 x + right_strip(MIRROR_WIDTH)[1], RAIL[0])
            rect(cell, METAL1, xc + LEFT_STRIP[0], -0.75, drain_x1, -0.45)
            rect(cell, METAL1, xc + LEFT_STRIP[0], -0.75, xc + LEFT_STRIP[1], 0)
            rect(cell, METAL1, drain_x0, -0.75, drain_x1, 0)
            continue

        # a text on each strap, so that the extraction keeps the unit's own node name
        cell.add(gdstk.Label(f"N{unit}", ((strap_x0 + strap_x1) / 2, HEIGHT / 2), layer=METAL1[0],
                             texttype=TEXT))

        rect(cell, METAL1, gate_x - 0.15, 10.6, gate_x + 0.15, PGATE_Y)
        place(cell, via12, gate_x, PGATE_Y)

        rect(cell, METAL1, cgate_x - 0.15, TRACK_TOP, cgate_x + 0.15, -0.6)
        place(cell, via12, cgate_x, TRACK_TOP)
        users["PCAS"].append(cgate_x)

        # cascode drain down to its branch track
        net = BRANCH[unit]
        drain_x = (drain_x0 + drain_x1) / 2
        rect(cell, METAL1, drain_x - 0.1, track_y(net), drain_x + 0.1, 0)
        place(cell, via12, drain_x, track_y(net))
        users[net].append(drain_x)

    left = -0.62
    right = (len(slots) - 1) * PITCH + CASCODE_OFFSET + CASCODE_WIDTH + 0.62

    # one n-well with an ntap row under the vdd rail
    rect(cell, NWELL, left, -1.2, right, RAIL[1] + 0.5)
    rect(cell, THICK_OXIDE, left, -1.2, right, 11.2)
    rect(cell, PSD, -0.18, -0.4, right - 0.62 + 0.18, HEIGHT + 0.4)
    rect(cell, METAL1, left, RAIL[0], right, RAIL[1])
    tap_y = (RAIL[0] + RAIL[1]) / 2 - 0.5
    for index in range(int((right - left - 2.0) // 3.0) + 1):
        place(cell, ntap, left + 1.0 + 3.0 * index, tap_y)

    # ports on the bottom edge, centred under the row
    first_port = (left + right) / 2 - PORT_PITCH * (len(PORTS) - 1) / 2
    bottom = track_y(TRACKS[-1]) - 3.5
    pins = {}
    for index, net in enumerate(PORTS):
        port_x = first_port + PORT_PITCH * index
        pins[net] = (port_x - PORT_SIZE / 2, bottom, port_x + PORT_SIZE / 2, bottom + PORT_SIZE)
        rect(cell, METAL3, *pins[net])
        if net == "VDD":
            top = (RAIL[0] + RAIL[1]) / 2
            place(cell, via13, port_x, top)
        elif net == "PGATE":
            top = PGATE_Y
            place(cell, via23, port_x, top)
        else:
            top = track_y(net)
            place(cell, via23, port_x, top)
            users[net].append(port_x)
        rect(cell, METAL3, port_x - LINE_WIDTH / 2, bottom, port_x + LINE_WIDTH / 2, top + 0.305)

    # pgate bus above the row
    pgate_x = [slot * PITCH + sum(MIRROR_GATE) / 2 for slot in range(1, len(slots) - 1)]
    pgate_x.append(first_port + PORT_PITCH * PORTS.index("PGATE"))
    rect(cell, METAL2, min(pgate_x) - 0.35, PGATE_Y - TRACK_HEIGHT / 2,
         max(pgate_x) + 0.35, PGATE_Y + TRACK_HEIGHT / 2)

    # branch and pcas tracks
    for net, xs in users.items():
        y = track_y(net)
        rect(cell, METAL2, min(xs) - 0.35, y - TRACK_HEIGHT / 2, max(xs) + 0.35, y + TRACK_HEIGHT / 2)

    # lower left corner to the origin
    (x0, y0), _ = cell.bounding_box()
    for polygon in cell.polygons:
        polygon.translate(-x0, -y0)
    for reference in cell.references:
        reference.origin = (reference.origin[0] - x0, reference.origin[1] - y0)
    for label in cell.labels:
        label.origin = (label.origin[0] - x0, label.origin[1] - y0)
    pins = {net: tuple(round(value, 3) for value in (bx0 - x0, by0 - y0, bx1 - x0, by1 - y0))
            for net, (bx0, by0, bx1, by1) in pins.items()}
    return cell, pins


if __name__ == "__main__":
    write_block(draw, "core_mirror")
