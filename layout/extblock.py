"""Add EXTBlock over every rppd that Magic wrote, matching the kit's PCell."""
import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)

for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        # the kit's PCell covers the whole body and both heads, as pSD does
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).merged())
    layout.write(path)
