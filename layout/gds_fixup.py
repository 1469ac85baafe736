"""Add what Magic leaves out of an SG13G2 GDS: EXTBlock (111/0) over every rppd.

The block is drawn as Magic's own output rule would: the resistor's poly and body
together, grown by 0.18 um.
"""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18


def fix(path_in, path_out):
    layout = db.Layout()
    layout.read(path_in)
    layers = [layout.find_layer(*POLY), layout.find_layer(*POLYRES)]
    extblock = layout.layer(*EXTBLOCK)
    margin = int(round(MARGIN_UM / layout.dbu))
    resistors = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        if None in layers:
            raise SystemExit(f"{path_in}: {cell.name} lacks poly or its body")
        region = db.Region()
        for layer in layers:
            region.insert(cell.begin_shapes_rec(layer))
        region.merge()
        if region.is_empty():
            raise SystemExit(f"{path_in}: {cell.name} has no poly")
        cell.shapes(extblock).insert(region.sized(margin))
        resistors += 1
    layout.write(path_out)
    print(f"{path_out}: EXTBlock added to {resistors} rppd cells")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: gds_fixup.py IN.gds OUT.gds")
    fix(sys.argv[1], sys.argv[2])
