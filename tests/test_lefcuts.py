"""The mcon cuts that nesttwig.layout.lefcuts adds to Magic's LEF abstracts."""

from collections import Counter

import pytest

from nesttwig.layout import build
from nesttwig.layout.lefcuts import LefCutError, add_cuts, mag_cuts
from conftest import ROOT

MAG = """\
magic
tech sky130A
magscale 1 2
timestamp 0
<< li1 >>
rect 31 209 65 391
<< viali >>
rect 31 283 65 317
rect 127 -17 161 17
<< metal1 >>
rect 0 -48 288 48
<< end >>
"""

LEF = """\
VERSION 5.7 ;
MACRO ne_demo
  CLASS CORE ;
  SIZE 1.440 BY 4.070 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.045 0.325 1.955 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    PORT
      LAYER li1 ;
        RECT 1.115 0.555 1.285 3.555 ;
      LAYER met1 ;
        RECT 0.575 2.600 1.345 2.890 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.635 0.360 0.805 0.690 ;
  END
END ne_demo
END LIBRARY
"""

# cuts of the small LEF, in nm
IN_A = (155, 1415, 325, 1585)
IN_Y_MET1 = (635, 2660, 805, 2830)
LOOSE = (635, 440, 805, 610)


def rects_by_owner(lef, wanted):
    """{pin or "OBS": [box in nm]} of the RECTs on one layer."""
    found, owner, layer = {}, None, None
    for line in lef.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            owner, layer = words[1], None
        elif words[:1] == ["OBS"]:
            owner, layer = "OBS", None
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and layer == wanted:
            found.setdefault(owner, []).append(tuple(round(float(value) * 1000) for value in words[1:5]))
    return found


def built(folder, cell, suffix):
    path = ROOT / "build" / folder / f"{cell}.{suffix}"
    if not path.is_file():
        pytest.fail(f"no {path}; `make cells` writes it")
    return path.read_text()


def covered(box, boxes):
    """Whether the boxes together cover box, tried on the 5 nm grid."""
    x1, y1, x2, y2 = box
    return all(any(left <= x < right and bottom <= y < top for left, bottom, right, top in boxes)
               for x in range(x1, x2, 5) for y in range(y1, y2, 5))


# .mag reader

def test_mag_cuts_in_nm():
    assert mag_cuts(MAG) == [(155, 1415, 325, 1585), (635, -85, 805, 85)]


def test_mag_without_magscale():
    with pytest.raises(LefCutError, match="magscale"):
        mag_cuts(MAG.replace("magscale 1 2\n", ""), "ne_demo.mag")


def test_garbled_viali_rect():
    with pytest.raises(LefCutError, match="viali"):
        mag_cuts(MAG.replace("rect 31 283 65 317", "rect 31 283 65"))


# cuts into PORT and OBS

def test_no_cuts_leaves_the_lef():
    assert add_cuts(LEF, []) == LEF


def test_cut_in_pin_li1():
    assert rects_by_owner(add_cuts(LEF, [IN_A]), "mcon") == {"A": [IN_A]}


def test_cut_in_pin_met1_only():
    assert rects_by_owner(add_cuts(LEF, [IN_Y_MET1]), "mcon") == {"Y": [IN_Y_MET1]}


def test_loose_cut_into_existing_obs():
    out = add_cuts(LEF, [LOOSE, IN_A])
    assert rects_by_owner(out, "mcon") == {"A": [IN_A], "OBS": [LOOSE]}
    assert out.count("OBS") == 1
    assert rects_by_owner(out, "li1")["OBS"] == [(635, 360, 805, 690)]


def test_obs_made_before_end_macro():
    lef = LEF.replace("  OBS\n      LAYER li1 ;\n        RECT 0.635 0.360 0.805 0.690 ;\n  END\n", "")
    lines = add_cuts(lef, [LOOSE]).splitlines()
    end = lines.index("END ne_demo")
    assert lines[end - 4:end] == ["  OBS", "      LAYER mcon ;", "        RECT 0.635 0.440 0.805 0.610 ;", "  END"]


def test_cut_in_two_pins():
    lef = LEF.replace("        RECT 0.575 2.600 1.345 2.890 ;\n", "        RECT 0.100 1.360 0.400 1.640 ;\n")
    with pytest.raises(LefCutError, match="A, Y"):
        add_cuts(lef, [IN_A])


def test_pin_rect_before_layer():
    with pytest.raises(LefCutError, match="PIN A"):
        add_cuts(LEF.replace("      LAYER li1 ;\n        RECT 0.155", "        RECT 0.155"), [])


@pytest.mark.parametrize("rect", ["RECT 0.155 1.045 0.325 ;", "RECT 0.155 1.045 0.325 top ;"])
def test_unreadable_pin_rect(rect):
    with pytest.raises(LefCutError, match="PIN A"):
        add_cuts(LEF.replace("RECT 0.155 1.045 0.325 1.955 ;", rect), [])


def test_cut_across_two_pin_rects():
    lef = LEF.replace("        RECT 0.155 1.045 0.325 1.955 ;\n",
                      "        RECT 0.155 1.045 0.325 1.500 ;\n        RECT 0.155 1.500 0.325 1.955 ;\n")
    assert rects_by_owner(add_cuts(lef, [IN_A]), "mcon") == {"A": [IN_A]}


# A's li1 is 155..325 by 1045..1955 nm
@pytest.mark.parametrize("cut, owner", [
    ((155, 1045, 325, 1215), "A"),
    ((155, 1785, 325, 1955), "A"),
    ((155, 1040, 325, 1210), "OBS"),
    ((155, 1790, 325, 1960), "OBS"),
    ((150, 1415, 320, 1585), "OBS"),
    ((160, 1415, 330, 1585), "OBS"),
])
def test_cut_at_pin_edge(cut, owner):
    assert rects_by_owner(add_cuts(LEF, [cut]), "mcon") == {owner: [cut]}


# built cells

@pytest.mark.parametrize("cell", build.cells())
def test_built_cell_has_every_cut_once(cell):
    cuts = mag_cuts(built("mag", cell, "mag"))
    placed = [box for boxes in rects_by_owner(built("lef", cell, "lef"), "mcon").values() for box in boxes]
    assert len(set(placed)) == len(placed)
    assert Counter(placed) == Counter(cuts)


def test_mux2_select_cuts_in_pin_s():
    lef = built("lef", "ne_mux2_1", "lef")
    cuts = mag_cuts(built("mag", "ne_mux2_1", "mag"))
    metal = rects_by_owner(lef, "met1")["S"]
    under = sorted(cut for cut in cuts if covered(cut, metal))
    assert len(under) == 2
    assert sorted(rects_by_owner(lef, "mcon")["S"]) == under
