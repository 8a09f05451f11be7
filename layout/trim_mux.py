"""Drawn trim_mux: the trim string, its pass tree, the bit drivers and the TRIM input stages."""
import argparse
import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layers import (CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, TEXT, pin, place,  # noqa: E402
                    rect)
from layers import save  # noqa: E402

THICK_OXIDE = (44, 0)
PORTS = ["VDD", "VSS", "IOUT", "R2B", "VTAP", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "ENB",
         "VSEL"]

# one band a bit, bit 0 at the top under the string; the tree level of bit i and its drivers share
# band i, so that sel and selb run straight from the drivers to the switches
BAND = 12.0
BAND_BOTTOM = 3.0
TIE = 10.6              # tie row, band-local
SWITCH_Y = 6.0
NMOS_Y = 6.5
PMOS_Y = 6.0
STRAP_Y = 6.5
SOURCE_Y = 7.6
GATE_DROP = 0.8         # gate contact under the active

# band tracks on metal2; one height holds two nets where their spans do not meet
SELB_Y = 4.0            # also TRIM in the input stage
SEL_Y = 2.8
ENB_Y = 1.6             # also bitb in the input stage
BIT_Y = 0.4
TRACK = 0.62

# string: 31 segments between two dummies, taps in the gaps at TAP_PITCH
STRING_X = 178.0
STRING_Y = BAND_BOTTOM + 5 * BAND + 2.5
TAP_PITCH = 3.0
SEGMENTS = 31
PAD_BOTTOM = (-0.43, -0.13)
PAD_TOP = (4.04, 4.34)
TAP_LOW = -1.0          # via under a bottom strap
TAP_HIGH = 4.9          # via over a top strap
TOP_TIE = STRING_Y + 6.5
TOP = STRING_Y + 8.5

# pull-downs, input stages and drivers, left to right
TRIM_X = [3.0 + 1.5 * bit for bit in range(5)]
VDD_WELL = (115.0, 127.5)
WELL_TIE = 9.0          # one long ntap a row: separate ones break nbulay into pieces closer than NBL.b
INP_X, RSP_X = 116.0, 124.0
INN_X, RSN_X = 129.0, 143.0
NTIE = (128.5, 156.5)
DRIVER_N = 148.5
VSEL_WELL = (159.5, 170.5)
DRIVER_P = 161.0
DEVICE_PITCH = 2.0
MOS = {"pmos_w0p3_l6": (0.3, 6.0), "pmos_w1_l1": (1.0, 1.0), "nmos_w0p3_l12": (0.3, 12.0),
       "nmos_w0p5_l1": (0.5, 1.0), "nmos_w1_l0p5": (1.0, 0.5), "pmos_w2_l0p5": (2.0, 0.5)}
VDD_X, VSS_X, ENB_X, VSEL_X = 120.0, 146.5, 157.5, 169.0

# each 400 um pull-down is four straight 100 um rhigh in series, which lvs merges into one; the
# rows sit where the vias at their left ends miss the TRIM tracks
PULLDOWN_X = 12.0
QUARTER = 100.0
PULLDOWN_TOP = 57.5
ROW_PITCH = 2.5
PULLDOWN_VSS_X = 10.3
BOTTOM_TIE = 0.5

RIGHT = STRING_X + TAP_PITCH * SEGMENTS + 9.5
PORT = 2.0


def band_y(bit):
    return BAND_BOTTOM + (4 - bit) * BAND


def tap_x(tap):
    return STRING_X + TAP_PITCH * tap - 0.5


def via(cell, devices, name, x, y):
    place(cell, devices[name], x, y)


def vline(cell, layer, x, y0, y1, width):
    rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


def hline(cell, layer, x0, x1, y, height=TRACK):
    rect(cell, layer, x0, y - height / 2, x1, y + height / 2)


def tie_row(cell, tap, x0, x1, y):
    """1 um taps at about 2 um pitch from x0 to x1, their active from y up, joined in metal1."""
    count = math.ceil((x1 - x0 - 1.0) / 2.0) + 1
    step = (x1 - x0 - 1.0) / (count - 1)
    for index in range(count):
        place(cell, tap, x0 + round(index * step / 0.005) * 0.005, y)
    rect(cell, METAL1, x0 + 0.08, y + 0.03, x1 - 0.08, y + 0.97)


def gate_contact(cell, gate_x0, gate_x1, contact_x, y):
    """Poly from the gate down to a contact at (contact_x, y), with its metal1 pad."""
    rect(cell, GATPOLY, gate_x0, y - 0.2, gate_x1, y + GATE_DROP - 0.18)
    rect(cell, GATPOLY, min(gate_x0, contact_x - 0.15), y - 0.2, max(gate_x1, contact_x + 0.15),
         y + 0.2)
    rect(cell, CONT, contact_x - 0.08, y - 0.08, contact_x + 0.08, y + 0.08)
    rect(cell, METAL1, contact_x - 0.15, y - 0.15, contact_x + 0.15, y + 0.15)


class Band:
    """Metal2 tracks of one band: each net's track spans the points that land on it."""

    def __init__(self, cell, devices, y):
        self.cell, self.devices, self.y = cell, devices, y
        self.users = {}

    def land(self, net, track, x, y_from):
        """Metal1 from y_from down to the track, and a via onto it."""
        y = self.y + track
        vline(self.cell, METAL1, x, y, y_from, 0.3)
        via(self.cell, self.devices, "via12", x, y)
        self.users.setdefault((net, track), []).append(x)

    def join(self, net, track, x):
        self.users.setdefault((net, track), []).append(x)

    def draw(self):
        for (net, track), xs in self.users.items():
            hline(self.cell, METAL2, min(xs) - 0.35, max(xs) + 0.35, self.y + track)


def mos(cell, band, device, x, y, gate, drain, source_up=True):
    """One kit MOS, source on the left; gate and drain land on their (net, track), the source goes
    up to the tie row. A drain of None, or a source that does not go up, is strapped by the caller."""
    width, length = MOS[device.name]
    place(cell, device, x, y)
    gate_x0, gate_x1 = x + 0.34, x + 0.34 + length
    # a short gate's contact sits under the source, clear of the drain's landing
    contact_x = x + 0.15 if length < 1.0 else gate_x0 + 0.25
    gate_contact(cell, gate_x0, gate_x1, contact_x, y - GATE_DROP)
    band.land(*gate, contact_x, y - GATE_DROP)
    if drain is not None:
        band.land(*drain, gate_x1 + 0.19, y + min(width, 0.3))
    if source_up:
        rect(cell, METAL1, x + 0.07, y, x + 0.23, band.y + TIE + 0.1)


def draw_string(cell, devices):
    segment = devices["rppd_w2_l3p91"]
    y = STRING_Y
    for column in range(-1, SEGMENTS + 1):
        place(cell, segment, STRING_X + TAP_PITCH * column, y)

    # dummies: both ends on the top tie row
    for column in (-1, SEGMENTS):
        x = STRING_X + TAP_PITCH * column + 1.0
        vline(cell, METAL1, x, y + PAD_BOTTOM[0], TOP_TIE + 0.5, 0.8)

    # straps: top ones join segments 2k and 2k+1, bottom ones 2k-1 and 2k
    ends = {}
    for tap in range(SEGMENTS + 1):
        x = tap_x(tap)
        if tap == 0 or tap == SEGMENTS:
            # the string ends: R2B under segment 0, IOUT over segment 30
            column_x = STRING_X + TAP_PITCH * (0 if tap == 0 else SEGMENTS - 1)
            if tap == 0:
                rect(cell, METAL1, column_x + 0.1, y + TAP_LOW - 0.31, column_x + 0.6, y + PAD_BOTTOM[1])
                rect(cell, METAL1, x - 0.35, y + TAP_LOW - 0.31, column_x + 0.6, y + TAP_LOW + 0.31)
                ends[tap] = y + TAP_LOW
            else:
                rect(cell, METAL1, column_x + 1.4, y + PAD_TOP[0], column_x + 1.9, y + TAP_HIGH + 0.31)
                rect(cell, METAL1, column_x + 1.4, y + TAP_HIGH - 0.31, x + 0.35, y + TAP_HIGH + 0.31)
                ends[tap] = y + TAP_HIGH
            via(cell, devices, "via13", x, ends[tap])
            continue
        left, right = x - 2.48, x + 2.48
        if tap % 2:
            rect(cell, METAL1, left, y + PAD_TOP[0], right, y + PAD_TOP[1])
            rect(cell, METAL1, x - 0.35, y + PAD_TOP[0], x + 0.35, y + TAP_HIGH + 0.31)
            ends[tap] = y + TAP_HIGH
        else:
            rect(cell, METAL1, left, y + PAD_BOTTOM[0], right, y + PAD_BOTTOM[1])
            rect(cell, METAL1, x - 0.35, y + TAP_LOW - 0.31, x + 0.35, y + PAD_BOTTOM[1])
            ends[tap] = y + TAP_LOW
        via(cell, devices, "via12", x, ends[tap])
    return ends


def draw_tree(cell, devices, bands, ends):
    """Five levels of pass switches under the string; level i in band i, lsb at the leaves."""
    switch = devices["nmos_w1_l0p5"]
    sources = [tap_x(tap) for tap in range(SEGMENTS + 1)]
    names = ["a", "b", "c", "d", "VTAP"]
    labels = {}
    for level in range(5):
        band = bands[level]
        y = band.y + SWITCH_Y
        for index, source in enumerate(sources):
            odd = index % 2
            if odd:
                place(cell, switch, source + 0.15, y, rotation=math.pi, x_reflection=True)
            else:
                place(cell, switch, source - 0.15, y)
            gate = source - 0.44 if odd else source + 0.44
            gate_contact(cell, gate - 0.25, gate + 0.25, gate, y - GATE_DROP)
            band.land(f"sel{level}" if odd else f"selb{level}", SEL_Y if odd else SELB_Y, gate,
                      y - GATE_DROP)

            # source up to the line from the string or the level above
            vline(cell, METAL1, source, y + 0.5, band.y + SOURCE_Y, 0.16)
            if level == 0:
                via(cell, devices, "via12", source, band.y + SOURCE_Y)
                vline(cell, METAL2, source, band.y + SOURCE_Y, ends[index], 0.4)
                if index == 16:
                    labels["tap16"] = (METAL2, source, band.y + SOURCE_Y + 2.0)
            else:
                via(cell, devices, "via13", source, band.y + SOURCE_Y)

        # drains of each pair strapped; the strap's middle is the next level's source
        drains = []
        for pair in range(len(sources) // 2):
            left, right = sources[2 * pair], sources[2 * pair + 1]
            rect(cell, METAL1, left + 0.8, band.y + STRAP_Y - 0.2, right - 0.8, band.y + STRAP_Y + 0.2)
            middle = (left + right) / 2
            drains.append(middle)
            if level < 4:
                via(cell, devices, "via13", middle, band.y + STRAP_Y)
                vline(cell, METAL3, middle, bands[level + 1].y + SOURCE_Y, band.y + STRAP_Y, 0.5)
                net = f"{names[level]}{pair}"
                if net in ("a8", "b4", "c2", "d1"):
                    labels[net] = (METAL3, middle, band.y + STRAP_Y - 3.0)
            else:
                via(cell, devices, "via12", middle, band.y + STRAP_Y)
        sources = drains
    return sources[0], labels


def draw_bit(cell, devices, band, bit):
    """TRIM input stage on VDD and the two nor gates on VSEL, one bit in its band."""
    # input stage: xinp, xrsp in the vdd well, xinn, xrsn beside it
    trim, bitb, bit_line = (f"TRIM{bit}", SELB_Y), ("bitb", ENB_Y), ("bit", BIT_Y)
    y = band.y + NMOS_Y
    mos(cell, band, devices["pmos_w0p3_l6"], INP_X, y, trim, bitb)
    mos(cell, band, devices["pmos_w1_l1"], RSP_X, y, bitb, bit_line)
    mos(cell, band, devices["nmos_w0p3_l12"], INN_X, y, trim, bitb)
    mos(cell, band, devices["nmos_w0p5_l1"], RSN_X, y, bitb, bit_line)
    band.join(*trim, TRIM_X[bit])
    band.join(*trim, 1.0)

    # nor gates: xinvf, xinvn, xbufn, xbuff on vss
    nmos, enb = devices["nmos_w1_l0p5"], ("ENB", ENB_Y)
    selb, sel = (f"selb{bit}", SELB_Y), (f"sel{bit}", SEL_Y)
    for slot, (gate, drain) in enumerate([(enb, selb), (bit_line, selb), (selb, sel), (enb, sel)]):
        mos(cell, band, nmos, DRIVER_N + DEVICE_PITCH * slot, y, gate, drain)

    # xinvp, xinve and xbufp, xbufe in series on vsel
    pmos = devices["pmos_w2_l0p5"]
    y = band.y + PMOS_Y
    for pair, (gate, drain) in enumerate([(bit_line, selb), (selb, sel)]):
        x = DRIVER_P + 2 * DEVICE_PITCH * pair
        mos(cell, band, pmos, x, y, gate, None)
        mos(cell, band, pmos, x + DEVICE_PITCH, y, enb, drain, source_up=False)
        rect(cell, METAL1, x + 0.95, y + 0.8, x + DEVICE_PITCH + 0.23, y + 1.2)
    band.join("ENB", ENB_Y, ENB_X)


def build(library):
    devices = {c.name: c for c in library.cells}
    cell = gdstk.Cell("trim_mux")
    bands = [Band(cell, devices, band_y(bit)) for bit in range(5)]

    ends = draw_string(cell, devices)
    vtap_x, labels = draw_tree(cell, devices, bands, ends)
    for bit in range(5):
        draw_bit(cell, devices, bands[bit], bit)
    for band in bands:
        band.draw()

    # tie rows: vdd and vsel wells, vss under the nmos and the tree
    ptap, ntap = devices["ptap_w1_l1"], devices["ntap_w1_l9"]
    tree_ties = (STRING_X - 5.0, STRING_X + TAP_PITCH * SEGMENTS + 4.5)
    for band in bands:
        y = band.y + TIE
        for x0, x1 in (VDD_WELL, VSEL_WELL):
            middle = (x0 + x1) / 2
            place(cell, ntap, middle + WELL_TIE / 2, y, rotation=math.pi / 2)
            rect(cell, METAL1, x0 + 0.9, y + 0.03, x1 - 0.9, y + 0.97)
        tie_row(cell, ptap, *NTIE, y)
        tie_row(cell, ptap, *tree_ties, y)
    tie_row(cell, ptap, 1.0, RIGHT - 1.0, BOTTOM_TIE)
    tie_row(cell, ptap, tree_ties[0], tree_ties[1], TOP_TIE)
    well_bottom, well_top = band_y(4) + 4.5, band_y(0) + BAND + 0.5
    for x0, x1 in (VDD_WELL, VSEL_WELL):
        rect(cell, NWELL, x0, well_bottom, x1, well_top)
    rect(cell, THICK_OXIDE, VDD_WELL[0], band_y(4), tree_ties[1] + 1.0, band_y(0) + BAND + 0.5)

    # pull-downs: TRIM into the first quarter and VSS out of the last, both at the left end
    quarter = devices["rhigh_w0p5_l100"]
    left, right = PULLDOWN_X - 0.28, PULLDOWN_X + QUARTER + 0.28
    trim_tracks = [band_y(bit) + SELB_Y for bit in range(5)]
    for bit in range(5):
        rows = [PULLDOWN_TOP - ROW_PITCH * (4 * bit + index) for index in range(4)]
        for y in rows:
            place(cell, quarter, PULLDOWN_X, y + 0.25, rotation=-math.pi / 2)
        vline(cell, METAL1, right, rows[1] - 0.23, rows[0] + 0.23, 0.5)
        vline(cell, METAL1, left, rows[2] - 0.23, rows[1] + 0.23, 0.5)
        vline(cell, METAL1, right, rows[3] - 0.23, rows[2] + 0.23, 0.5)
        for x, y in ((TRIM_X[bit], rows[0]), (PULLDOWN_VSS_X, rows[3])):
            if any(abs(y - track) < 0.85 for track in trim_tracks):
                raise SystemExit(f"trim_mux: the pull-down via at y = {y} lands on a TRIM track")
            hline(cell, METAL1, x, left + 0.13, y, 0.46)
            via(cell, devices, "via13", x, y)
        via(cell, devices, "via23", TRIM_X[bit], trim_tracks[bit])
        vline(cell, METAL3, TRIM_X[bit], rows[0], trim_tracks[bit], 0.5)
    via(cell, devices, "via13", PULLDOWN_VSS_X, BOTTOM_TIE + 0.5)
    vline(cell, METAL3, PULLDOWN_VSS_X, BOTTOM_TIE + 0.5, PULLDOWN_TOP - ROW_PITCH * 3, 0.7)

    # supplies and enable up to the top edge; vss joins every tie row
    pins = {}
    rows = [band.y + TIE + 0.5 for band in bands]
    for net, x in (("VDD", VDD_X), ("VSEL", VSEL_X)):
        for y in rows:
            via(cell, devices, "via13", x, y)
        vline(cell, METAL3, x, rows[-1], TOP, 0.7)
        pins[net] = (x - PORT / 2, TOP - PORT, x + PORT / 2, TOP)
    for band in bands:
        via(cell, devices, "via23", ENB_X, band.y + ENB_Y)
    vline(cell, METAL3, ENB_X, bands[-1].y + ENB_Y, TOP, 0.5)
    pins["ENB"] = (ENB_X - PORT / 2, TOP - PORT, ENB_X + PORT / 2, TOP)
    bottom_rows = [BOTTOM_TIE + 0.5]
    for x, top_row in ((VSS_X, rows[0]), (tree_ties[0] + 1.0, TOP_TIE + 0.5),
                       (tree_ties[1] - 1.0, TOP_TIE + 0.5)):
        for y in bottom_rows + rows + ([TOP_TIE + 0.5] if top_row > rows[0] else []):
            via(cell, devices, "via13", x, y)
        vline(cell, METAL3, x, bottom_rows[0], top_row, 0.7)
    vss_x = tree_ties[0] + 1.0
    vline(cell, METAL3, vss_x, TOP_TIE, TOP, 0.7)
    pins["VSS"] = (vss_x - PORT / 2, TOP - PORT, vss_x + PORT / 2, TOP)

    # string ends up to the top edge
    for net, tap in (("R2B", 0), ("IOUT", SEGMENTS)):
        x = tap_x(tap)
        vline(cell, METAL3, x, ends[tap], TOP, 0.5)
        pins[net] = (x - PORT / 2, TOP - PORT, x + PORT / 2, TOP)

    # vtap on metal2 to the right of the tree
    vtap_y = bands[-1].y + STRAP_Y
    vtap_end = tree_ties[1] + 4.0
    hline(cell, METAL2, vtap_x, vtap_end, vtap_y)
    via(cell, devices, "via23", vtap_end - 1.0, vtap_y)
    pins["VTAP"] = (vtap_end - PORT, vtap_y - PORT / 2, vtap_end, vtap_y + PORT / 2)

    # trim pins on the left edge
    for bit in range(5):
        y = band_y(bit) + SELB_Y
        via(cell, devices, "via23", 1.0, y)
        pins[f"TRIM{bit}"] = (0.0, y - PORT / 2, PORT, y + PORT / 2)

    for net in PORTS:
        pin(cell, METAL3, net, *pins[net])

    # inner nets that the models probe; the extraction names a net only from a text in the top cell
    for bit in range(5):
        for net, track in ((f"sel{bit}", SEL_Y), (f"selb{bit}", SELB_Y)):
            xs = bands[bit].users[(net, track)]
            labels[net] = (METAL2, (min(xs) + max(xs)) / 2, bands[bit].y + track)
    for net, (layer, x, y) in labels.items():
        cell.add(gdstk.Label(net, (x, y), layer=layer[0], texttype=TEXT))
    return cell



def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--devices", default="build/layout/devices.gds")
    parser.add_argument("--out", default="build/gds/trim_mux.gds")
    parser.add_argument("--png")
    args = parser.parse_args()

    top = build(gdstk.read_gds(args.devices))
    save(top, args.out, args.png, (1000, 280))


if __name__ == "__main__":
    main()
