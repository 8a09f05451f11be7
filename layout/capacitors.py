"""Filter and junction capacitors of the core: cell core_cap."""
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layers import METAL3, METAL4, METAL5, TOPMETAL1, place, rect, write_block  # noqa: E402

# mim edge to mim edge
GAP_OTHER = 3.6
GAP_SAME = 1.8
ENCLOSURE = 0.6
# port line above the tallest plate
PORT_Y = 34.0
PAD = 1.0

# name, device, top net, bottom net, width; bottoms of one net sit side by side and merge
ROW = [
    ("cf", "cmim_30", "PGATE", "VDD", 30.0),
    ("cfia", "cmim_12", "INN", "TAIL", 12.0),
    ("cfib", "cmim_12", "INP", "TAIL", 12.0),
    ("ctail", "cmim_26", "TAIL", "VSS", 26.0),
    ("cqa", "cmim_18", "VA", "VSS", 18.0),
    ("cqb", "cmim_18", "VB", "VSS", 18.0),
    ("csel", "cmim_26", "VSEL", "VSS", 26.0),
]


def stack(cell, devices, x, y, to_top):
    """Vias from metal3 up to metal5 or topmetal1 at (x, y), with a pad on every metal."""
    place(cell, devices["via34"], x, y)
    place(cell, devices["via4t" if to_top else "via45"], x, y)
    for layer in (METAL3, METAL4, METAL5):
        rect(cell, layer, x - PAD, y - PAD, x + PAD, y + PAD)
    if to_top:
        rect(cell, TOPMETAL1, x - PAD, y - PAD, x + PAD, y + PAD)


def draw(library):
    devices = {c.name: c for c in library.cells}
    cell = gdstk.Cell("core_cap")
    spots = {}
    x = 0.0
    previous = None
    plates = []
    for name, device, top, bottom, width in ROW:
        if previous is not None:
            x += GAP_SAME if previous == bottom else GAP_OTHER
        place(cell, devices[device], x, 0.0)
        plates.append((x, width, top, bottom))
        previous = bottom
        x += width

    # merged bottom plates
    for (x0, w0, _, b0), (x1, w1, _, b1) in zip(plates, plates[1:]):
        if b0 == b1:
            rect(cell, METAL5, x0 + w0, -ENCLOSURE, x1, min(w0, w1) + ENCLOSURE)

    # top plates up to the port line on topmetal1
    for x0, width, top, _ in plates:
        centre = x0 + width / 2
        if top == "TAIL":
            centre = x0 + 3.0
        rect(cell, TOPMETAL1, centre - 1.0, width - 2.0, centre + 1.0, PORT_Y + PAD)
        stack(cell, devices, centre, PORT_Y, to_top=True)
        spots.setdefault(top, []).append(centre)

    # bottom plates up to the port line on metal5
    bottoms = {}
    for x0, width, _, bottom in plates:
        bottoms.setdefault(bottom, []).append((x0, width))
    for bottom, parts in bottoms.items():
        x0, width = parts[-1]
        if bottom == "VDD":
            centre = x0 + width - 6.0
        else:
            centre = x0 + width - 1.0
        rect(cell, METAL5, centre - 1.0, width + ENCLOSURE - 0.1, centre + 1.0, PORT_Y)
        stack(cell, devices, centre, PORT_Y, to_top=False)
        spots.setdefault(bottom, []).append(centre)

    # ports on metal3, one bar a net
    pins = {}
    for net, xs in spots.items():
        box = (min(xs) - PAD, PORT_Y - PAD, max(xs) + PAD, PORT_Y + PAD)
        rect(cell, METAL3, *box)
        pins[net] = box
    return cell, pins


if __name__ == "__main__":
    write_block(draw, "core_cap")
