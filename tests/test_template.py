"""Checks of the row-cell template and of the drawings made on it."""

import dataclasses
import re

import klayout.db as db
import pytest

from nesttwig.layout import build, stream, template as t
from nesttwig.layout.deck import DeckError, cif_value, compare, read_decks

@pytest.fixture(scope="module")
def decks():
    return read_decks()


@pytest.fixture(scope="module")
def drawings():
    return {name: build.generator(name).draw() for name in build.GENERATORS}


def band(layer, bands=t.BANDS):
    [found] = [item for item in bands if item.layer == layer]
    return found


def inside(box, bottom, top, margin=0):
    """Whether the box lies within [bottom, top] in y, with margin to spare at each end."""
    return bottom + margin <= box[1] and box[3] <= top - margin


# template values against the decks

@pytest.mark.parametrize("name", sorted(t.RULES))
def test_rule_matches_deck(decks, name):
    assert compare({name: t.RULES[name]}, {}, *decks) == []


@pytest.mark.parametrize("name", sorted(t.CIF_RULES))
def test_cif_rule_matches_deck(decks, name):
    assert compare({}, {name: t.CIF_RULES[name]}, *decks) == []


@pytest.mark.parametrize("step", [t.GRID, -t.GRID])
def test_one_grid_step_is_reported(decks, step):
    for name, rule in t.RULES.items():
        changed = dataclasses.replace(rule, value=rule.value + step)
        found = compare({name: changed}, {}, *decks)
        assert [(name, changed.value)] == [mismatch[:2] for mismatch in found]

    for name, (value, header, operation) in t.CIF_RULES.items():
        found = compare({}, {name: (value + step, header, operation)}, *decks)
        assert [(name, value + step)] == [mismatch[:2] for mismatch in found]


# deck faults

def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DeckError, match="PDK_ROOT"):
        read_decks()


def test_missing_deck_file(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(DeckError, match=re.escape(str(tmp_path))):
        read_decks()


@pytest.mark.parametrize("name", sorted(t.RULES))
def test_rule_line_removed(decks, name):
    rule = t.RULES[name]
    magic_text, klayout_text = decks
    marker = f"({name})" if rule.deck == "magic" else f'.output("{name}"'
    if rule.deck == "magic":
        magic_text = drop_lines(magic_text, marker)
    else:
        klayout_text = drop_lines(klayout_text, marker)
    with pytest.raises(DeckError, match=re.escape(name)):
        compare({name: rule}, {}, magic_text, klayout_text)


@pytest.mark.parametrize("name", sorted(t.CIF_RULES))
def test_cif_header_removed(decks, name):
    header = t.CIF_RULES[name][1]
    magic_text = drop_lines(decks[0], header)
    with pytest.raises(DeckError, match=re.escape(name)):
        cif_value(name, t.CIF_RULES[name], magic_text)


def drop_lines(text, marker):
    kept = [line for line in text.splitlines() if marker not in line]
    assert len(kept) < len(text.splitlines()), f"no line holds {marker}"
    return "\n".join(kept)


GARBLED = [
    ("nwell.1", "magic", ' width allnwell 840 "N-well', ' width allnwell 84O "N-well'),
    ("diff/tap.15b", "magic", "*mvpsd 370 \\\n", "*mvpsd 3.70 \\\n"),
    ("LU.2", "magic", "< 15.0um (LU.2)", "< 15,0um (LU.2)"),
    ("hvntm.2", "klayout", "hvntm_peri.space(0.7, euclidian)", "hvntm_peri.space(0.7O, euclidian)"),
    ("hvntm enclosure of MV n-diffusion", "magic", "and-not hvntm_block\n        grow 185",
     "and-not hvntm_block\n        grow 18S"),
]


@pytest.mark.parametrize("name, deck, original, garbled", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_number(decks, name, deck, original, garbled):
    texts = dict(zip(("magic", "klayout"), decks))
    assert texts[deck].count(original) == 1
    texts[deck] = texts[deck].replace(original, garbled)
    rules = {name: t.RULES[name]} if name in t.RULES else {}
    cif_rules = {name: t.CIF_RULES[name]} if name in t.CIF_RULES else {}
    with pytest.raises(DeckError, match=re.escape(name)):
        compare(rules, cif_rules, texts["magic"], texts["klayout"])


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
    enclosure = t.cif("hvntm enclosure of MV n-diffusion")
    assert inside((0, t.NDIFF_BOTTOM, 0, t.NDIFF_TOP), hvntm.bottom, hvntm.top, enclosure)
    assert hvntm.bottom - t.PTAP_TOP >= t.cif("hvntm clearance of MV p-tap")


def test_implant_bands():
    nsdm, psdm = band("nsdm"), band("psdm")
    enclosure = t.cif("nsdm enclosure of n-diffusion")
    assert inside((0, t.NDIFF_BOTTOM, 0, t.NDIFF_TOP), nsdm.bottom, nsdm.top, enclosure)
    assert inside((0, t.PDIFF_BOTTOM, 0, t.PDIFF_TOP), psdm.bottom, psdm.top, enclosure)

    implants = [item for item in t.BANDS + t.TAP_BANDS if item.layer in ("nsdm", "psdm")]
    for first in implants:
        for second in implants:
            if first.layer != second.layer:
                assert first.top <= second.bottom or second.top <= first.bottom, (first, second)


def test_tap_bands():
    tap_psdm, tap_nsdm = band("psdm", t.TAP_BANDS), band("nsdm", t.TAP_BANDS)
    enclosure = t.cif("nsdm enclosure of n-diffusion")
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
    enclosure = t.cif("hvntm enclosure of MV n-diffusion")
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
