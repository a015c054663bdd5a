"""licon.9 on the built cells, and the measurement that holds them to it."""

import dataclasses

import klayout.db as db
import pytest

from nesttwig.layout import build, manual
from nesttwig.tech import template as t
from nesttwig.tech.rules import rule

LICON9 = rule("licon.9")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("built")
    return {name: build.build(name, folder)[1] for name in build.cells()}, folder


def moved_contacts(top):
    """ne_inv_1 with its poly contact raised so that the cut's top edge lies at top."""
    drawing = build.draw("ne_inv_1")[0]
    [cut] = drawing.boxes("pc")
    step = top - cut[3]
    paint = [(layer, (box[0], box[1] + step, box[2], box[3] + step)) if layer == "pc" else (layer, box)
             for layer, box in drawing.paint]
    return dataclasses.replace(drawing, paint=paint)


def test_every_built_cell_keeps_licon9(built):
    gds, _ = built
    assert {name: manual.poly_contacts_near_psdm(path, name) for name, path in gds.items()} == \
        {name: [] for name in gds}


def test_inverter_has_a_poly_contact(built):
    gds, _ = built
    regions = manual.read(gds["ne_inv_1"], "ne_inv_1")
    assert (regions["licon1"] & regions["poly"]).count() == 1


def test_contact_at_the_limit_passes(tmp_path):
    _, gds, _ = build.build_drawing(moved_contacts(t.POLY_CONTACT_TOP), tmp_path)
    assert manual.poly_contacts_near_psdm(gds, "ne_inv_1") == []


def test_contact_inside_psdm_fails_the_build(tmp_path):
    with pytest.raises(build.BuildError, match="overlaps PSDM, under licon.9"):
        build.build_drawing(moved_contacts(band_bottom() + t.GRID), tmp_path)


def band_bottom():
    [psdm] = [band for band in t.BANDS if band.layer == "psdm"]
    return psdm.bottom


def test_contact_one_grid_step_up_fails(tmp_path):
    drawing = moved_contacts(t.POLY_CONTACT_TOP + t.GRID)
    with pytest.raises(build.BuildError, match="licon.9"):
        build.build_drawing(drawing, tmp_path)
    gds = tmp_path / "gds" / "ne_inv_1.gds"
    [(box, distance)] = manual.poly_contacts_near_psdm(gds, "ne_inv_1")
    assert distance == LICON9 - t.GRID
    assert box[3] == t.POLY_CONTACT_TOP + t.GRID


# the measurement on small hand-made layouts

def write(tmp_path, shapes, name="probe"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*manual.LAYERS[layer])).insert(db.Box(*box))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def contact(x, y):
    return [("poly", (x - 50, y - 80, x + 220, y + 250)), ("licon1", (x, y, x + 170, y + 170))]


@pytest.mark.parametrize("gap, expected", [(LICON9, []), (LICON9 - 5, [LICON9 - 5])])
def test_gap_at_and_under_the_limit(tmp_path, gap, expected):
    shapes = contact(0, 0) + [("psdm", (-500, 170 + gap, 1000, 2000))]
    found = manual.poly_contacts_near_psdm(write(tmp_path, shapes), "probe")
    assert [distance for _, distance in found] == expected


@pytest.mark.parametrize("order", [0, 1])
def test_nearest_implant_in_either_order(tmp_path, order):
    implants = [("psdm", (-500, 170 + 90, 1000, 2000)), ("psdm", (-500, -2000, 1000, -60))]
    shapes = contact(0, 0) + (implants if order == 0 else implants[::-1])
    [(_, distance)] = manual.poly_contacts_near_psdm(write(tmp_path, shapes), "probe")
    assert distance == 60


def test_corner_distance_is_euclidean(tmp_path):
    # 80 nm across and 80 nm up: 113 nm apart, clear of licon.9 although each gap alone is not
    shapes = contact(0, 0) + [("psdm", (250, 250, 1000, 1000))]
    assert manual.poly_contacts_near_psdm(write(tmp_path, shapes), "probe") == []


def test_overlap_and_touching(tmp_path):
    shapes = contact(0, 0) + contact(2000, 0) + [("psdm", (100, 100, 400, 400)), ("psdm", (2170, -500, 2500, 500))]
    found = sorted(manual.poly_contacts_near_psdm(write(tmp_path, shapes), "probe"))
    assert [distance for _, distance in found] == [-1.0, 0.0]


def test_contact_half_off_its_poly(tmp_path):
    shapes = [("poly", (-300, -300, 85, 600)), ("licon1", (0, 0, 170, 170)), ("psdm", (200, -500, 800, 800))]
    [(box, distance)] = manual.poly_contacts_near_psdm(write(tmp_path, shapes), "probe")
    assert (box, distance) == ((0, 0, 170, 170), 30)


def test_poly_contact_touching_diffusion(tmp_path):
    shapes = contact(0, 0) + [("diff", (170, -500, 600, 500)), ("psdm", (-500, -500, 800, 800))]
    [(_, distance)] = manual.poly_contacts_near_psdm(write(tmp_path, shapes), "probe")
    assert distance == -1.0


def test_diffusion_contact_is_not_a_poly_contact(tmp_path):
    shapes = [("diff", (-100, -100, 270, 270)), ("licon1", (0, 0, 170, 170)), ("poly", (-300, -300, 0, 600)),
              ("psdm", (-500, -500, 800, 800))]
    assert manual.poly_contacts_near_psdm(write(tmp_path, shapes), "probe") == []


def test_missing_file(tmp_path):
    with pytest.raises(manual.ManualRuleError, match="nowhere.gds"):
        manual.poly_contacts_near_psdm(tmp_path / "nowhere.gds", "probe")


def test_missing_cell(tmp_path):
    with pytest.raises(manual.ManualRuleError, match="no cell ne_inv_1"):
        manual.poly_contacts_near_psdm(write(tmp_path, contact(0, 0)), "ne_inv_1")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream")
    with pytest.raises(manual.ManualRuleError):
        manual.poly_contacts_near_psdm(path, "probe")


def test_slanted_implant(tmp_path):
    path = write(tmp_path, contact(0, 0))
    layout = db.Layout()
    layout.read(str(path))
    layout.cell("probe").shapes(layout.layer(94, 20)).insert(
        db.Polygon([db.Point(0, 1000), db.Point(1000, 1000), db.Point(500, 1500)]))
    layout.write(str(path))
    with pytest.raises(manual.ManualRuleError, match="not Manhattan"):
        manual.poly_contacts_near_psdm(path, "probe")
