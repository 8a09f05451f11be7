"""Layers of the drawn core (sg13g2.map) and the few drawing calls that every block uses."""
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
