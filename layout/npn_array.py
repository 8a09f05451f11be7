"""The core's npn array (core_npn): Q1 and Q2 of ip/ptat_core.sp in one common-centroid block."""
import math
import sys
from pathlib import Path

import gdstk

from layers import METAL1, METAL2, METAL3, PSD, place, rect, write_block

# unit pitch, the npn13G2 pSD outline abutted
PITCH_X = 6.7
PITCH_Y = 7.11

# 6 x 6 core inside one ring of dummies
SIZE = 8

# the kit cell's own metal, relative to its origin
EMITTER_M1 = (-0.35, -0.785, 0.35, 0.77)
BASE_M1 = (-0.975, -1.26, 0.975, -1.02)
COLLECTOR_M1 = (-0.925, 1.01, 0.925, 1.25)

# row lines, relative to the unit origin
QB_LINE = (1.6, 2.2)      # above the collectors
VA_LINE = (-2.2, -1.6)    # below the bases
VSS_LINE = (-0.6, 0.6)    # through the emitters on Metal2

# substrate ring (Activ), clear of the array pSD
RING_LEFT = -6.6          # wide channel for the QB trunk
RING_RIGHT = 50.8
RING_BOTTOM = -4.9
RING_TOP = 54.1
RING_WIDTH = 1.0
RING_GAP = 0.3            # Activ gap where the sides meet

# trunks and ports on Metal3
QB_TRUNK_X = -4.45        # middle of the left channel
TRUNK_WIDTH = 1.0
PORT = 2.0                # smallest port allowed
VSS_PORT_X = 43.0         # right of the VA port


def unit_net(column, row):
    """Q1 on the centre 2 x 2, Q2 on the rest of the core, dummies outside."""
    if column in (0, SIZE - 1) or row in (0, SIZE - 1):
        return "VSS"
    if column in (3, 4) and row in (3, 4):
        return "VA"
    return "QB"


def draw(devices):
    cells = {cell.name: cell for cell in devices.cells}
    npn = cells["npn13G2"]
    block = gdstk.Cell("core_npn")

    # units and their own wiring
    for row in range(SIZE):
        for column in range(SIZE):
            x, y = column * PITCH_X, row * PITCH_Y
            place(block, npn, x, y)
            net = unit_net(column, row)
            if net == "VSS":
                # collector, emitter and base joined through the middle
                rect(block, METAL1, x + EMITTER_M1[0], y + BASE_M1[1], x + EMITTER_M1[2], y + COLLECTOR_M1[3])
                continue
            # diode connection on both sides of the emitter
            rect(block, METAL1, x - 0.925, y + BASE_M1[1], x - 0.6, y + COLLECTOR_M1[3])
            rect(block, METAL1, x + 0.6, y + BASE_M1[1], x + 0.925, y + COLLECTOR_M1[3])
            if net == "QB":
                rect(block, METAL1, x - 0.925, y + COLLECTOR_M1[1], x + 0.925, y + QB_LINE[1])
            else:
                rect(block, METAL1, x - 0.975, y + VA_LINE[0], x + 0.975, y + BASE_M1[3])

    via12 = cells["via12"]
    via13 = cells["via13"]
    ring_mid_left = RING_LEFT + RING_WIDTH / 2
    ring_mid_right = RING_RIGHT + RING_WIDTH / 2

    # QB lines to the left trunk
    for row in range(1, SIZE - 1):
        y = row * PITCH_Y
        rect(block, METAL1, QB_TRUNK_X - 0.35, y + QB_LINE[0], 6 * PITCH_X + 0.925, y + QB_LINE[1])
        place(block, via13, QB_TRUNK_X, y + sum(QB_LINE) / 2)
    qb_bottom = PITCH_Y + QB_LINE[0]

    # VA lines to the centre trunk
    va_x = 3.5 * PITCH_X
    for row in (3, 4):
        y = row * PITCH_Y
        rect(block, METAL1, 3 * PITCH_X - 0.975, y + VA_LINE[0], 4 * PITCH_X + 0.975, y + VA_LINE[1])
        place(block, via13, va_x, y + sum(VA_LINE) / 2)
    va_bottom = 3 * PITCH_Y + VA_LINE[0]

    # VSS emitter lines into the ring sides
    for row in range(SIZE):
        y = row * PITCH_Y
        rect(block, METAL2, ring_mid_left - 0.35, y + VSS_LINE[0], ring_mid_right + 0.35, y + VSS_LINE[1])
        place(block, via12, ring_mid_left, y)
        place(block, via12, ring_mid_right, y)

    # substrate ring of kit ptap strips
    side = cells["ptap_w1_l60"]
    cap = cells["ptap_w1_l55p8"]
    place(block, side, RING_LEFT, RING_BOTTOM)
    place(block, side, RING_RIGHT, RING_BOTTOM)
    inner_right = RING_RIGHT - RING_GAP
    place(block, cap, inner_right, RING_BOTTOM, rotation=math.pi / 2)
    place(block, cap, inner_right, RING_TOP, rotation=math.pi / 2)
    ring_top = RING_TOP + RING_WIDTH
    for x0, y0, x1, y1 in (
        (RING_LEFT, RING_BOTTOM, RING_LEFT + RING_WIDTH, ring_top),
        (RING_RIGHT, RING_BOTTOM, RING_RIGHT + RING_WIDTH, ring_top),
        (RING_LEFT, RING_BOTTOM, RING_RIGHT + RING_WIDTH, RING_BOTTOM + RING_WIDTH),
        (RING_LEFT, RING_TOP, RING_RIGHT + RING_WIDTH, ring_top),
    ):
        rect(block, METAL1, x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08)
        # pSD over the corner gaps, which would leave notches
        rect(block, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)

    # trunks and ports on the top edge
    top = ring_top + 0.03
    pins = {
        "QB": (QB_TRUNK_X - PORT / 2, top - PORT, QB_TRUNK_X + PORT / 2, top),
        "VA": (va_x - PORT / 2, top - PORT, va_x + PORT / 2, top),
        "VSS": (VSS_PORT_X, top - PORT, VSS_PORT_X + PORT, top),
    }
    rect(block, METAL3, QB_TRUNK_X - TRUNK_WIDTH / 2, qb_bottom, QB_TRUNK_X + TRUNK_WIDTH / 2, top)
    rect(block, METAL3, va_x - TRUNK_WIDTH / 2, va_bottom, va_x + TRUNK_WIDTH / 2, top)
    ring_top_mid = RING_TOP + RING_WIDTH / 2
    place(block, via13, VSS_PORT_X + 0.5, ring_top_mid)
    place(block, via13, VSS_PORT_X + 1.5, ring_top_mid)
    for x0, y0, x1, y1 in pins.values():
        rect(block, METAL3, x0, y0, x1, y1)
    return block, pins


if __name__ == "__main__":
    write_block(draw, "core_npn")
