"""Adds nSD and EXTBlock over every rhigh bar of a GDS that Magic wrote for IHP SG13G2, in place.

Magic draws pSD over the bar's poly grown by 0.18 um but neither nSD nor EXTBlock, which the kit's deck
needs to recognise the resistor (Rhi.b, Rhi.c, Rhi.e). Both are drawn on the same area as that pSD.
"""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_NM = 180


def mark(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise SystemExit(f"{path}: can't be read ({error})")
    unit = layout.dbu * 1000.0
    layers = {pair: layout.layer(*pair) for pair in (GATPOLY, POLYRES, PSD, NSD, EXTBLOCK)}

    bars = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh_"):
            continue
        body = db.Region(cell.shapes(layers[POLYRES]))
        if body.is_empty():
            raise SystemExit(f"{path}: cell {cell.name} has no PolyRes")
        poly = db.Region(cell.shapes(layers[GATPOLY])).interacting(body)
        area = (poly + body).merged().sized(round(ENCLOSURE_NM / unit))
        outside = area - db.Region(cell.shapes(layers[PSD]))
        if not outside.is_empty():
            raise SystemExit(f"{path}: the pSD of {cell.name} does not cover its bar grown by 0.18 um")
        for pair in (NSD, EXTBLOCK):
            cell.shapes(layers[pair]).insert(area)
        bars += 1

    if bars == 0:
        raise SystemExit(f"{path}: no rhigh cell")
    layout.write(path)
    print(f"{path}: nSD and EXTBlock on {bars} rhigh cell{'s' if bars > 1 else ''}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: ihp-sg13g2-marks.py LAYOUT.gds")
    mark(sys.argv[1])
