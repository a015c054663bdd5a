"""Checks of the row-cell template and of the drawings made on it."""

import klayout.db as db
import pytest

from nesttwig.layout import build, stream
from nesttwig.tech import template as t


@pytest.fixture(scope="module")
def drawings():
    return {name: build.draw(name)[0] for name in build.cells()}


def band(layer, bands=t.BANDS):
    [found] = [item for item in bands if item.layer == layer]
    return found


def inside(box, bottom, top, margin=0):
    """Whether the box lies within [bottom, top] in y, with margin to spare at each end."""
    return bottom + margin <= box[1] and box[3] <= top - margin


# containment helper

@pytest.mark.parametrize("margin", [0, 185])
def test_inside_limits(margin):
    bottom, top = 1000, 3000
    assert inside((0, bottom + margin, 100, top - margin), bottom, top, margin)
    assert not inside((0, bottom + margin - t.GRID, 100, top - margin), bottom, top, margin)
    assert not inside((0, bottom + margin, 100, top - margin + t.GRID), bottom, top, margin)


# bands against each other

def test_grid():
    assert t.check_grid() == []


def test_hvi_holds_nwell():
    hvi = band("hvi")
    assert inside((0, t.NWELL_BOTTOM, 0, t.NWELL_TOP), hvi.bottom, hvi.top)


def test_hvntm_band():
    hvntm = band("hvntm")
    enclosure = t.rule("hvntm enclosure of MV n-diffusion")
    assert inside((0, t.NDIFF_BOTTOM, 0, t.NDIFF_TOP), hvntm.bottom, hvntm.top, enclosure)
    assert hvntm.bottom - t.PTAP_TOP >= t.rule("hvntm clearance of MV p-tap")


def test_implant_bands():
    nsdm, psdm = band("nsdm"), band("psdm")
    assert inside((0, t.NDIFF_BOTTOM, 0, t.NDIFF_TOP), nsdm.bottom, nsdm.top, t.rule("nsdm enclosure of n-diffusion"))
    assert inside((0, t.PDIFF_BOTTOM, 0, t.PDIFF_TOP), psdm.bottom, psdm.top, t.rule("psdm.5a"))
    assert nsdm.top == psdm.bottom

    implants = [item for item in t.BANDS + t.TAP_BANDS if item.layer in ("nsdm", "psdm")]
    for first in implants:
        for second in implants:
            if first.layer != second.layer:
                assert first.top <= second.bottom or second.top <= first.bottom, (first, second)


def test_gate_contacts_between_the_regions():
    # the highest cut keeps licon.9 to PSDM, and licon.14 to both diffusion regions still leaves room
    assert band("psdm").bottom - t.POLY_CONTACT_TOP == t.rule("licon.9")
    assert t.PDIFF_BOTTOM - t.POLY_CONTACT_TOP >= t.rule("licon.14")
    assert t.POLY_CONTACT_TOP - t.rule("licon.1") - t.NDIFF_TOP >= t.rule("licon.14")


def test_drawn_poly_contacts_under_the_ceiling(drawings):
    cuts = [(name, box) for name, drawing in drawings.items() for box in drawing.boxes("pc")]
    assert cuts
    assert [item for item in cuts if item[1][3] > t.POLY_CONTACT_TOP] == []


def test_tap_bands():
    tap_psdm, tap_nsdm = band("psdm", t.TAP_BANDS), band("nsdm", t.TAP_BANDS)
    enclosure = t.rule("nsdm enclosure of n-diffusion")
    assert tap_psdm.top == band("nsdm").bottom
    assert tap_nsdm.bottom == band("psdm").top
    assert inside((0, -t.TAP_HALF_HEIGHT, 0, t.PTAP_TOP), tap_psdm.bottom, tap_psdm.top, enclosure)
    assert inside((0, t.NTAP_BOTTOM, 0, t.HEIGHT + t.TAP_HALF_HEIGHT), tap_nsdm.bottom, tap_nsdm.top, enclosure)


def test_rows_mirrored_across_vgnd():
    assert 2 * t.NWELL_BOTTOM >= t.rule("nwell.8")
    assert 2 * t.HVNTM_BOTTOM >= t.rule("hvntm.2")


def test_stream_bands_span_cell(tmp_path):
    width = 2 * t.SITE
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("ne_tapvpwrvgnd_1")
    source, target = tmp_path / "raw.gds", tmp_path / "banded.gds"
    layout.write(str(source))

    stream.add_bands(source, target, "ne_tapvpwrvgnd_1", width, tap=True)

    banded = db.Layout()
    banded.read(str(target))
    cell = banded.cell("ne_tapvpwrvgnd_1")
    for item in t.BANDS + t.TAP_BANDS:
        boxes = [shape.box for shape in cell.shapes(banded.layer(*item.gds)).each()]
        assert db.Box(0, item.bottom, width, item.top) in boxes, item


# drawings against the bands

def test_width_in_sites(drawings):
    for name, drawing in drawings.items():
        assert drawing.width > 0 and drawing.width % t.SITE == 0, name


def test_ndiff_in_hvntm(drawings):
    hvntm = band("hvntm")
    enclosure = t.rule("hvntm enclosure of MV n-diffusion")
    boxes = [(name, box) for name, drawing in drawings.items() for box in drawing.boxes("mvndiff")]
    assert boxes
    assert [item for item in boxes if not inside(item[1], hvntm.bottom, hvntm.top, enclosure)] == []
    assert [item for item in boxes if not inside(item[1], t.NDIFF_BOTTOM, t.NDIFF_TOP)] == []


def test_pdiff_in_region(drawings):
    boxes = [(name, box) for name, drawing in drawings.items() for box in drawing.boxes("mvpdiff")]
    assert boxes
    assert [item for item in boxes if not inside(item[1], t.PDIFF_BOTTOM, t.PDIFF_TOP)] == []


def test_nwell_in_hvi(drawings):
    hvi = band("hvi")
    for name, drawing in drawings.items():
        wells = drawing.boxes("nwell")
        assert (0, t.NWELL_BOTTOM, drawing.width, t.NWELL_TOP) in wells, name
        assert [box for box in wells if not inside(box, hvi.bottom, hvi.top)] == [], name


def test_diffusion_clear_of_cell_edges(drawings):
    for name, drawing in drawings.items():
        boxes = drawing.boxes("mvndiff") + drawing.boxes("mvpdiff")
        outside = [box for box in boxes if box[0] < t.DIFF_EDGE or box[2] > drawing.width - t.DIFF_EDGE]
        assert outside == [], name
