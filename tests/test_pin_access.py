"""Pin access on the met1 tracks, read from the committed LEF of each compacted cell as the router
reads it: a track reaches a pin where it lies on the pin's own met1, or where an mcon fits in the
pin's li1 with no obstruction met1 within met1.2 of the mcon's landing."""

import re

import pytest

from nesttwig.tech import template as t
from nesttwig.tech.rules import rule
from conftest import ROOT

WIRE_HALF = rule("met1.1") // 2
MCON_HALF = rule("mcon.1") // 2
LANDING_HALF = MCON_HALF + rule("met1.5")          # met1 round an mcon, along the track
REACH = rule("met1.2")


def read_lef(text):
    """{pin: {layer: [rect]}} of the signal pins and {layer: [rect]} of OBS, in nm."""
    pins, obstructions, current, layer = {}, {}, None, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:1] == ["PIN"]:
            current = pins.setdefault(words[1], {})
        elif words[:1] == ["OBS"]:
            current = obstructions
        elif words[:1] == ["END"] and current is not None and len(words) > 1 and words[1] in pins:
            current = None
        elif words[:1] == ["USE"] and words[1] in ("POWER", "GROUND"):
            pins.pop(next(name for name, shapes in pins.items() if shapes is current))
            current = {}
        elif words[:1] == ["LAYER"] and current is not None:
            layer = words[1]
        elif words[:1] == ["RECT"] and current is not None:
            found = re.fullmatch(r"RECT( -?[0-9.]+){4} ;", " ".join(words))
            if found is None:
                raise ValueError(f"LEF line {number}: unreadable RECT: {line.strip()}")
            current.setdefault(layer, []).append(tuple(round(float(value) * 1000) for value in words[1:5]))
    return pins, obstructions


def access_tracks(shapes, obstructions):
    tracks = []
    for y in t.met1_tracks():
        own = any(box[1] < y + WIRE_HALF and y - WIRE_HALF < box[3] for box in shapes.get("met1", []))
        via = False
        for box in shapes.get("li1", []):
            if box[2] - box[0] < rule("mcon.1") or not (box[1] <= y - MCON_HALF and y + MCON_HALF <= box[3]):
                continue
            centre = (box[0] + box[2]) // 2
            left, right = centre - LANDING_HALF, centre + LANDING_HALF
            if not any(other[0] < right + REACH and left - REACH < other[2] and
                       other[1] < y + MCON_HALF + REACH and y - MCON_HALF - REACH < other[3]
                       for other in obstructions.get("met1", [])):
                via = True
        if own or via:
            tracks.append(y)
    return tracks


def blocking(pins, pin, obstructions):
    """What stands in a pin's way: the obstructions and the met1 of every other pin."""
    met1 = list(obstructions.get("met1", []))
    for other, shapes in pins.items():
        if other != pin:
            met1 += shapes.get("met1", [])
    return obstructions | {"met1": met1}


@pytest.mark.parametrize("name", ["ne_inv_1", "ne_mux2_1", "ne_buf_4", "ne_ebufn_2"])
def test_every_signal_pin_has_two_tracks(name):
    pins, obstructions = read_lef((ROOT / "lef" / f"{name}.lef").read_text())
    assert pins
    for pin, shapes in pins.items():
        assert len(access_tracks(shapes, blocking(pins, pin, obstructions))) >= 2, pin


BAR = """PIN A
  USE SIGNAL ;
  PORT
    LAYER li1 ;
      RECT 0.635 1.045 0.805 1.955 ;
  END
END A
PIN VPWR
  USE POWER ;
  PORT
    LAYER met1 ;
      RECT 0.000 3.830 1.440 4.310 ;
  END
END VPWR
OBS
  LAYER met1 ;
"""


def test_bar_alone_holds_its_two_tracks():
    pins, obstructions = read_lef(BAR + "END\n")
    assert list(pins) == ["A"]
    assert access_tracks(pins["A"], obstructions) == [1295, 1665]


@pytest.mark.parametrize("bottom, reached", [(1295 + 85 + 140, True), (1295 + 85 + 135, False)])
def test_obstruction_just_clear_of_and_just_within_met1_2(bottom, reached):
    # a met1 wire above the lower track's mcon, at met1.2 from it and one grid step closer
    text = BAR + f"      RECT 0.000 {bottom / 1000:.3f} 1.440 {(bottom + 140) / 1000:.3f} ;\nEND\n"
    pins, obstructions = read_lef(text)
    assert (1295 in access_tracks(pins["A"], obstructions)) == reached


def test_another_pins_met1_blocks():
    other = """PIN B
  USE SIGNAL ;
  PORT
    LAYER met1 ;
      RECT 0.000 1.225 1.440 1.365 ;
  END
END B
"""
    pins, obstructions = read_lef(BAR.replace("PIN VPWR", other + "PIN VPWR") + "END\n")
    assert access_tracks(pins["A"], obstructions) == [1295, 1665]
    assert access_tracks(pins["A"], blocking(pins, "A", obstructions)) == [1665]
    assert 1295 in access_tracks(pins["B"], blocking(pins, "B", obstructions))


def test_pins_own_met1_reaches_a_track():
    text = BAR.replace("      RECT 0.635 1.045 0.805 1.955 ;\n",
                       "      RECT 0.635 1.045 0.805 1.955 ;\n    LAYER met1 ;\n      RECT 0.5 2.0 1.0 2.1 ;\n")
    pins, obstructions = read_lef(text + "END\n")
    assert access_tracks(pins["A"], obstructions) == [1295, 1665, 2035]


def test_garbled_rect_fails():
    with pytest.raises(ValueError, match="unreadable RECT"):
        read_lef(BAR.replace("RECT 0.635 1.045 0.805 1.955 ;", "RECT 0.635 1.045 wide 1.955 ;"))


def test_missing_lef_fails(tmp_path):
    with pytest.raises(OSError):
        read_lef((tmp_path / "none.lef").read_text())
