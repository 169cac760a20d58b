# ---------------------------------------------------------------------------
# gdsfile.py  The cell named after a GDS file, read by KLayout
# ---------------------------------------------------------------------------

import os

import klayout.db as db

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                          "sg13g2.lyp")


def named_cell(path):
    """(layout, cell) of the cell named after the GDS file at PATH."""
    if not os.path.isfile(path):
        raise ValueError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"{path} could not be read: {error}") from None
    name = os.path.splitext(os.path.basename(path))[0]
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{path} holds no cell {name}")
    return layout, cell
