"""Stream step: the template's full-width layers go into the GDS that Magic wrote.

Magic derives HVI, HVNTM, NSDM and PSDM from each device and stops them 0.185 um past the
diffusion, which leaves gaps under hvi.2a and hvntm.2 between abutted cells. The bands drawn here
reach both cell edges, so neighbours always merge.
"""

import klayout.db as db

from nesttwig.tech import template as t


class StreamError(Exception):
    pass


def load(source, name):
    """The layout of a GDS file and its cell of that name, in a database unit of 1 nm."""
    layout = db.Layout()
    try:
        layout.read(str(source))
    except RuntimeError as error:
        raise StreamError(f"{source}: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise StreamError(f"{source} holds no cell {name}")
    if layout.dbu != 0.001:
        raise StreamError(f"{source}: database unit {layout.dbu} um, expected 0.001")
    return layout, cell


def add_bands(source, target, name, width, tap=False):
    layout, cell = load(source, name)
    for band in t.BANDS + (t.TAP_BANDS if tap else []):
        index = layout.layer(*band.gds)
        cell.shapes(index).insert(db.Box(0, band.bottom, width, band.top))

    layout.write(str(target))
