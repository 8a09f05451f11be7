"""Layers of the drawn core (sg13g2.map) and the few drawing calls that every block uses."""
import os
from pathlib import Path

import gdstk

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
NWELL = (31, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# pin and text datatypes of each metal
PIN = 2
TEXT = 25


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def pin(cell, layer, name, x0, y0, x1, y1):
    """A labelled port: the metal, its pin shape and a text at its centre."""
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, (layer[0], PIN), x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=TEXT))


def place(cell, device, x, y, rotation=0, x_reflection=False):
    cell.add(gdstk.Reference(device, (x, y), rotation=rotation, x_reflection=x_reflection))


def write_block(draw, name):
    """One block alone with its ports labelled, for checking it by itself: build/layout/NAME.gds."""
    cell, pins = draw(gdstk.read_gds("build/layout/devices.gds"))
    for net, box in pins.items():
        pin(cell, METAL3, net, *box)
    library = gdstk.Library()
    library.add(cell, *cell.dependencies(True))
    path = Path("build/layout", f"{name}.gds")
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    print(path, cell.bounding_box())
    for net, box in sorted(pins.items(), key=lambda item: item[1][0]):
        print(f"  {net:6s}", ", ".join(f"{value:.2f}" for value in box))


THICK_OXIDE = (44, 0)

# metal2 track height, metal1 rail height, source/drain strip width
TRACK = 0.62
RAIL = 1.1
STRIP = 0.16


def strip_x(index, length):
    """Centre of source/drain strip `index` of a kit MOS cell, counted from the left."""
    return 0.15 + index * (length + 0.38)


def finger_x(index, length):
    """Centre of gate finger `index` of a kit MOS cell."""
    return 0.34 + length / 2 + index * (length + 0.38)


def vline(cell, layer, x, y0, y1, width):
    rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


def hline(cell, layer, y, x0, x1, height):
    rect(cell, layer, x0, y - height / 2, x1, y + height / 2)


def contact(cell, x, y):
    """Cont with its Metal1 cover, on poly or active."""
    rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def gate_tab(cell, x, edge, way, width=1.0):
    """Poly tab off a gate end at `edge`, way +1 up or -1 down, with a contact; returns its y."""
    rect(cell, GATPOLY, x - width / 2, edge, x + width / 2, edge + way * 1.0)
    y = edge + way * 0.6
    contact(cell, x, y)
    return y


def label(cell, layer, name, x, y):
    cell.add(gdstk.Label(name, (x, y), layer=layer[0], texttype=TEXT))


def strip(cell, x, y0, y1):
    vline(cell, METAL1, x, y0, y1, STRIP)


def track_line(cell, y, xs, layer=METAL2):
    hline(cell, layer, y, min(xs) - 0.35, max(xs) + 0.35, TRACK)


def tap_row(cell, tap, x0, x1, y):
    """1 um taps every 3 um on a Metal1 rail centred at y."""
    count = int((x1 - x0 - 1.0) // 3.0) + 1
    for index in range(count):
        place(cell, tap, x0 + 3.0 * index, y - 0.5)
    hline(cell, METAL1, y, x0, x1, RAIL)


def via_stack(cell, cells, x, y, low, high):
    """Kit via stacks from metal `low` up to metal `high` (6 is TopMetal1) at one spot."""
    names = {1: "via12", 2: "via23", 3: "via34", 4: "via45"}
    for level in range(low, high):
        if level == 4 and high == 6:
            place(cell, cells["via4t"], x, y)
            break
        place(cell, cells[names[level]], x, y)


LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def plot(gds, path, width, height):
    """A picture of a drawn block with the kit's layer colours."""
    import klayout.lay

    view = klayout.lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), width, height)


def save(top, out, png=None, size=(900, 450)):
    """Write a drawn block with its subcells, print its size and, if asked, draw its picture."""
    library = gdstk.Library()
    library.add(top, *top.dependencies(True))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{top.name}: {x1 - x0:.2f} um x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    if png:
        plot(out, png, *size)

