"""Resistor block of the drawn core (core_res): the R1/R2 array, the rfi pair, rf, rsel and R1's rsil part."""
import math
import sys
from pathlib import Path

import gdstk

from layers import METAL1, METAL2, METAL3, place, rect, write_block

CELL = "core_res"

# relaxed, the rsil sets width
PITCH = 3.0
SLOTS = 26
ARRAY_X = 4.0
ARRAY_Y = 14.0
UNIT_LENGTH = 40.0
# one r1 unit per third
R1_SLOTS = (5, 13, 20)
DUMMY_SLOTS = (0, SLOTS - 1)

# pair top-aligned with array
PAIR_X = 86.0
PAIR_Y = ARRAY_Y + 20.0
RSEL_X = 106.0

# rf and rsil rows below
RF_X = 63.72
RF_Y = 5.0
RSIL_X = 2.5
RSIL_Y = 2.5

WIDTH = 138.6
TOP = 58.83
RING_MIDDLE_Y = 8.5

# routing tracks
TOP_INNER = ARRAY_Y + UNIT_LENGTH + 1.6
TOP_OUTER = TOP_INNER + 1.2
BOTTOM_INNER = ARRAY_Y - 1.8
BOTTOM_OUTER = BOTTOM_INNER - 1.2
CTRL_TRACK = 7.0

STUB = 0.8
TRACK = 0.6
RISER = 0.7
PORT = 2.5

# risers clear of the array
PORT_X = {
    "R2B": ARRAY_X + PITCH * 1 + 1.0,
    "VB": ARRAY_X + PITCH * R1_SLOTS[0] + 1.0,
    "INN": 84.0,
    "VA": PAIR_X + PITCH + 1.0,
    "INP": 99.5,
    "VSEL": RSEL_X + 0.25,
    "VDD": 112.0,
    "CTRL": 118.0,
    "PGATE": 124.0,
    "VSS": 130.0,
    "QB": 136.2,
}


def unit_x(slot):
    return ARRAY_X + PITCH * slot + 1.0


def pad_top(y):
    return y + UNIT_LENGTH + 0.28


def stub(cell, x, y0, y1):
    rect(cell, METAL1, x - STUB / 2, y0, x + STUB / 2, y1)


def track(cell, layer, x0, x1, y):
    rect(cell, layer, x0, y - TRACK / 2, x1, y + TRACK / 2)


def via(cell, devices, name, x, y):
    place(cell, devices[name], x, y)


def tap_line(cell, devices, x0, y0, x1, y1):
    """Row or column of 1 um ptaps between two corners of their active, joined in Metal1."""
    horizontal = (x1 - x0) > (y1 - y0)
    span = (x1 - x0) if horizontal else (y1 - y0)
    count = math.ceil((span - 1.0) / 2.0) + 1
    step = (span - 1.0) / (count - 1)
    for index in range(count):
        offset = round(index * step / 0.005) * 0.005  # 5 nm grid
        place(cell, devices["ptap_w1_l1"], x0 + offset if horizontal else x0,
              y0 if horizontal else y0 + offset)
    if horizontal:
        rect(cell, METAL1, x0 + 0.08, y0 + 0.03, x1 - 0.08, y0 + 0.97)
    else:
        rect(cell, METAL1, x0 + 0.03, y0 + 0.08, x0 + 0.97, y1 - 0.08)


def draw(devices):
    devices = {cell.name: cell for cell in devices.cells}
    cell = gdstk.Cell(CELL)
    unit_top = pad_top(ARRAY_Y)
    unit_bottom = ARRAY_Y - 0.28

    # r1/r2 array
    for slot in range(SLOTS):
        place(cell, devices["rppd_w2_l40"], ARRAY_X + PITCH * slot, ARRAY_Y)
    r2_slots = [slot for slot in range(1, SLOTS - 1) if slot not in R1_SLOTS]

    # r2 chain, a serpentine from R2B at the top of its first unit down to VSS
    for index in range(len(r2_slots) - 1):
        left, right = r2_slots[index], r2_slots[index + 1]
        y = unit_bottom if index % 2 == 0 else unit_top
        if right == left + 1:
            rect(cell, METAL1, unit_x(left) - 0.98, y - 0.15, unit_x(right) + 0.98, y + 0.15)
        else:
            # jump over an r1 unit in metal2
            via(cell, devices, "via12", unit_x(left), y)
            via(cell, devices, "via12", unit_x(right), y)
            track(cell, METAL2, unit_x(left), unit_x(right), y)
    stub(cell, unit_x(r2_slots[0]), unit_top, TOP_INNER + 0.31)
    via(cell, devices, "via13", unit_x(r2_slots[0]), TOP_INNER)
    stub(cell, unit_x(r2_slots[-1]), RING_MIDDLE_Y + 0.5, unit_bottom)

    # r1 chain: VB at the top, R1M at the bottom, R1N at the top, R1S at the bottom
    first, second, third = (unit_x(slot) for slot in R1_SLOTS)
    stub(cell, first, unit_top, TOP_OUTER + 0.31)
    via(cell, devices, "via13", first, TOP_OUTER)
    for x in (first, second):
        stub(cell, x, BOTTOM_INNER - 0.31, unit_bottom)
        via(cell, devices, "via12", x, BOTTOM_INNER)
    track(cell, METAL2, first, second, BOTTOM_INNER)
    for x in (second, third):
        stub(cell, x, unit_top, TOP_INNER + 0.31)
        via(cell, devices, "via12", x, TOP_INNER)
    track(cell, METAL2, second, third, TOP_INNER)
    stub(cell, third, BOTTOM_OUTER - 0.31, unit_bottom)
    via(cell, devices, "via12", third, BOTTOM_OUTER)

    # rsil, R1S on its left end and QB on its right end
    place(cell, devices["rsil_w1_l133p5"], RSIL_X, RSIL_Y + 1.0, rotation=-math.pi / 2)
    rsil_y = RSIL_Y + 0.5
    rsil_left = RSIL_X - 0.2
    track(cell, METAL2, rsil_left, third, BOTTOM_OUTER)
    rect(cell, METAL2, rsil_left - RISER / 2, rsil_y, rsil_left + RISER / 2, BOTTOM_OUTER)
    via(cell, devices, "via12", rsil_left, rsil_y)
    via(cell, devices, "via13", RSIL_X + 133.7, rsil_y)

    # rfi pair: dummy, rfia, rfib, dummy
    for index in range(4):
        place(cell, devices["rppd_w2_l20"], PAIR_X + PITCH * index, PAIR_Y)
    pair_top = pad_top(ARRAY_Y)
    pair_bottom = PAIR_Y - 0.28
    rfia, rfib = PAIR_X + PITCH + 1.0, PAIR_X + 2 * PITCH + 1.0
    via(cell, devices, "via13", rfia, pair_top)
    via(cell, devices, "via12", rfia, pair_bottom)
    track(cell, METAL2, PORT_X["INN"], rfia, pair_bottom)
    via(cell, devices, "via23", PORT_X["INN"], pair_bottom)
    via(cell, devices, "via12", rfib, pair_bottom)
    track(cell, METAL2, rfib, PORT_X["INP"], pair_bottom)
    via(cell, devices, "via23", PORT_X["INP"], pair_bottom)
    stub(cell, rfib, pair_top, TOP_OUTER + 0.31)
    via(cell, devices, "via12", rfib, TOP_OUTER)
    track(cell, METAL2, first, rfib, TOP_OUTER)

    # rsel: VSEL at the top, VDD at the bottom
    place(cell, devices["rhigh_w0p5_l40"], RSEL_X, ARRAY_Y)
    rsel_x = RSEL_X + 0.25
    via(cell, devices, "via13", rsel_x, unit_top)
    via(cell, devices, "via12", rsel_x, unit_bottom)
    track(cell, METAL2, rsel_x, PORT_X["VDD"], unit_bottom)
    via(cell, devices, "via23", PORT_X["VDD"], unit_bottom)

    # rf: CTRL on its left end, PGATE on its right end
    place(cell, devices["rhigh_w0p5_l60"], RF_X, RF_Y + 0.5, rotation=-math.pi / 2)
    rf_y = RF_Y + 0.25
    via(cell, devices, "via12", RF_X - 0.28, rf_y)
    rect(cell, METAL2, RF_X - 0.28 - RISER / 2, rf_y, RF_X - 0.28 + RISER / 2, CTRL_TRACK)
    track(cell, METAL2, RF_X - 0.28 - RISER / 2, PORT_X["CTRL"], CTRL_TRACK)
    via(cell, devices, "via23", PORT_X["CTRL"], CTRL_TRACK)
    via(cell, devices, "via13", RF_X + 60.28, rf_y)

    # substrate ring and a middle row under the array
    tap_line(cell, devices, 0.03, 0.03, 1.03, TOP - 0.03)
    tap_line(cell, devices, WIDTH - 1.03, 0.03, WIDTH - 0.03, TOP - 0.03)
    for y in (0.03, RING_MIDDLE_Y, TOP - 1.03):
        tap_line(cell, devices, 2.03, y, WIDTH - 2.03, y + 1.0)
        rect(cell, METAL1, 0.11, y + 0.03, WIDTH - 0.11, y + 0.97)
    ring_top = TOP - 0.53
    via(cell, devices, "via13", PORT_X["VSS"], ring_top)

    # dummies: both ends on VSS
    dummies = [unit_x(slot) for slot in DUMMY_SLOTS]
    for x in dummies:
        stub(cell, x, RING_MIDDLE_Y + 0.5, unit_bottom)
    for x in (PAIR_X + 1.0, PAIR_X + 3 * PITCH + 1.0):
        stub(cell, x, RING_MIDDLE_Y + 0.5, pair_bottom)
        dummies.append(x)
    for x in dummies:
        stub(cell, x, unit_top, ring_top)

    # risers to the ports on the top edge
    starts = {
        "R2B": TOP_INNER, "VB": TOP_OUTER, "INN": pair_bottom, "VA": pair_top, "INP": pair_bottom,
        "VSEL": unit_top, "VDD": unit_bottom, "CTRL": CTRL_TRACK, "PGATE": rf_y, "VSS": ring_top,
        "QB": rsil_y,
    }
    pins = {}
    for net, x in PORT_X.items():
        rect(cell, METAL3, x - RISER / 2, starts[net], x + RISER / 2, TOP)
        pins[net] = (x - PORT / 2, TOP - PORT, x + PORT / 2, TOP)
        rect(cell, METAL3, *pins[net])
    return cell, pins


if __name__ == "__main__":
    write_block(draw, "core_res")
