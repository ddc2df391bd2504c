import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    polyres, psd, extblock = (layout.layer(*pair) for pair in (POLYRES, PSD, EXTBLOCK))
    count = 0
    for cell in layout.each_cell():
        if cell.shapes(polyres).is_empty():
            continue
        # as the kit's rppd cell draws it: EXTBlock over the resistor's pSD, body and heads
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).merged())
        count += 1
    if count == 0:
        sys.exit(f"{path}: no resistor found")
    layout.write(path)
    print(f"{path}: EXTBlock added to {count} resistor cells")


if __name__ == "__main__":
    add_extblock(sys.argv[1])
