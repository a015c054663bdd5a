"""The SKY130 technology part: component names, shapes, orientations, colours and reach."""

import itertools

import pytest

from nesttwig.sticks import SticksError, reach, read, read_file
from nesttwig.sticks.model import Orientation
from nesttwig.tech import TechnologyError
from nesttwig.tech.nmos import NMOS
from nesttwig.tech.rules import rule
from nesttwig.tech.sky130 import COLORS, CONTACTS, SKY130, device
from conftest import CASES


def cell(components, twigs="", scale="1 2"):
    return read(f"CELL c {scale}\nCOMPONENTS\n{components}\nTWIGS\n{twigs}\nCONSTRAINTS\nEND\n", SKY130)


def error_of(components, twigs=""):
    with pytest.raises(SticksError) as caught:
        cells = cell(components, twigs)
        reach(cells, SKY130)
    return caught.value


# names and their limits

@pytest.mark.parametrize("name", ["NHV_W042", "NHV_W065", "PHV_W042", "PHV_W170", "NHV_W084_F2", "NHV_W130_F2",
                                  "PHV_W340_F2", "NHV_W195_F3", "NHV_W060_L60", "PHV_W100_L65_F2", "PHV_W1020_F6"])
def test_names_within_the_limits(name):
    assert SKY130.component(name, None) == ("source", "drain", "gate")


@pytest.mark.parametrize("name, canonical", [
    ("NHV_W42", "NHV_W042"), ("NHV_W00042", "NHV_W042"), ("NHV_W060_L50", "NHV_W060"),
    ("NHV_W060_L60_F1", "NHV_W060_L60"), ("NHV_W084_F02", "NHV_W084_F2"), ("PHV_W100_L065", "PHV_W100_L65"),
])
def test_one_name_for_each_device(name, canonical):
    with pytest.raises(TechnologyError, match=f"{name} is written {canonical}"):
        SKY130.component(name, None)


@pytest.mark.parametrize("name, message", [
    ("NHV_W041", "finger of 0.41 um is under 0.42 um"),
    ("NHV_W066", "finger of 0.66 um is wider than one n-channel column"),
    ("PHV_W041", "finger of 0.41 um is under 0.42 um"),
    ("PHV_W171", "finger of 1.71 um is wider than one p-channel column"),
    ("NHV_W082_F2", "finger of 0.41 um is under"),
    ("NHV_W132_F2", "finger of 0.66 um is wider"),
    ("NHV_W131_F2", "does not divide into 2 fingers"),
    ("NHV_W060_L45", "L = 0.45 um is under the least length of 0.50 um"),
    ("NHV_W060_L49", "L = 0.49 um is under"),
    ("NHV_W060_F0", "at least one finger"),
])
def test_names_past_the_limits(name, message):
    with pytest.raises(TechnologyError, match=message) as caught:
        SKY130.component(name, None)
    assert name in str(caught.value)


@pytest.mark.parametrize("name", ["NHV_W06X", "NHV_060", "NHV_W060_F2_L60", "PHV_W060_X2", "NHV_W060_", "NHV_",
                                  "NHV_W" + "1" * 5000], ids=lambda name: name[:20])
def test_misspelt_transistor(name):
    with pytest.raises(TechnologyError, match="no SKY130 transistor"):
        SKY130.component(name, None)


def test_limit_error_names_component_and_place():
    error = error_of("POINT: p 0 0;\nNHV_W131_F2: mn 0 0;")
    assert (error.line, error.column) == (4, 1)
    assert "NHV_W131_F2" in error.message


def test_unknown_component_has_its_place():
    error = error_of("NMOS_W060: mn 0 0;")
    assert (error.line, error.column) == (3, 1)
    assert "NMOS_W060" in error.message


@pytest.mark.parametrize("params", ["(3)", "()"])
def test_parameters_are_refused(params):
    error = error_of(f"NHV_W060 {params}: mn 0 0;")
    assert "takes no parameters" in error.message and (error.line, error.column) == (3, 1)


def test_even_count_source_at_both_ends():
    assert SKY130.every_place("NHV_W120_F2")["source"] == [(-780, 0), (780, 0)]
    assert SKY130.every_place("NHV_W120_F2", Orientation("N", 0, 1))["source"] == [(0, -780), (0, 780)]
    assert SKY130.every_place("NHV_W195_F3")["source"] == [(-1170, 0)]


@pytest.mark.parametrize("declaration", ["NHV_W065: m N 1 1 0 0;", "PC: m M 3 -4 0 0;"])
def test_slanted_orientation_is_refused_when_read(declaration):
    error = error_of(declaration)
    assert "quarter turns" in error.message and (error.line, error.column) == (3, len(declaration.split(":")[0]) + 3)


@pytest.mark.parametrize("kinds, good", [("input", True), ("power", True), ("input output", False), ("", False),
                                          ("signal", False)])
def test_connector_types(kinds, good):
    text = f"CONNECTOR ({kinds}): a 0 0;" if kinds else "CONNECTOR: a 0 0;"
    if good:
        cell(text)
    else:
        assert "SKY130 connector" in error_of(text).message


# geometry, hand-worked

def test_one_finger_connectors():
    # pitch 0.50 + 2 x 0.055 + 0.17 = 0.78 um, so the contact columns stand 0.39 um from the gate
    assert SKY130.places("NHV_W065") == {"source": (-390, 0), "drain": (390, 0), "gate": (0, 0)}
    assert SKY130.places("NHV_W060_L60") == {"source": (-440, 0), "drain": (440, 0), "gate": (0, 0)}


def test_one_finger_shapes():
    assert sorted(SKY130.shapes("NHV_W065")) == sorted([
        ("mvndiff", (-535, -325, 535, 325)),
        ("poly", (-250, -455, 250, 455)),
        ("mvndc", (-475, -265, -305, 265)), ("locali", (-475, -345, -305, 345)),
        ("mvndc", (305, -265, 475, 265)), ("locali", (305, -345, 475, 345)),
    ])


def test_finger_connectors():
    # two fingers: source, gate, drain, gate, source; three: source, gate, drain, gate, source, gate, drain
    assert SKY130.places("NHV_W120_F2") == {"source": (-780, 0), "drain": (0, 0), "gate": (-390, 0)}
    assert SKY130.places("PHV_W390_F3") == {"source": (-1170, 0), "drain": (1170, 0), "gate": (-780, 0)}


BAR = ("poly", (-640, 430, 640, 580))       # NHV_W120_F2: gates joined 0.13 um above 0.30 um of finger
TURNED = {
    ("N", 1, 0): ((-780, 0), (-640, 430, 640, 580)),
    ("N", 0, 1): ((0, -780), (-580, -640, -430, 640)),
    ("N", -1, 0): ((780, 0), (-640, -580, 640, -430)),
    ("N", 0, -1): ((0, 780), (430, -640, 580, 640)),
    ("M", 1, 0): ((0, -780), (430, -640, 580, 640)),
    ("M", 0, 1): ((780, 0), (-640, 430, 640, 580)),
    ("M", -1, 0): ((0, 780), (-580, -640, -430, 640)),
    ("M", 0, -1): ((-780, 0), (-640, -580, 640, -430)),
}


def test_bar_in_the_normal_orientation():
    assert BAR in SKY130.shapes("NHV_W120_F2")


@pytest.mark.parametrize("key", sorted(TURNED), ids=lambda key: "%s %d %d" % key)
def test_orientation(key):
    orientation = Orientation(*key)
    source, bar = TURNED[key]
    assert SKY130.places("NHV_W120_F2", orientation)["source"] == source
    poly = [box for layer, box in SKY130.shapes("NHV_W120_F2", orientation) if layer == "poly"]
    assert bar in poly


def test_orientation_from_a_file():
    [found] = cell("NHV_W120_F2: mn M 0 -1 10 20;")
    [component] = found.groups[0].components
    assert SKY130.places("NHV_W120_F2", component.orientation)["source"] == TURNED[("M", 0, -1)][0]


def test_longer_rotation_key_is_the_same_turn():
    assert SKY130.shapes("NHV_W120_F2", Orientation("N", 0, 5)) == SKY130.shapes("NHV_W120_F2", Orientation("N", 0, 1))


@pytest.mark.parametrize("key", [("N", 1, 1), ("M", -2, 3)])
def test_slanted_orientation(key):
    with pytest.raises(TechnologyError, match="quarter turns"):
        SKY130.places("NHV_W065", Orientation(*key))


def test_contacts():
    assert sorted(SKY130.shapes("PC")) == sorted([
        ("poly", (-135, -165, 135, 165)), ("pc", (-85, -85, 85, 85)), ("locali", (-85, -165, 85, 165))])
    for name in CONTACTS:
        assert SKY130.places(name) == {}
        shapes = dict(SKY130.shapes(name))
        if "locali" in shapes:
            x1, y1, x2, y2 = shapes["locali"]
            assert (x2 - x1) * (y2 - y1) >= rule("li.6"), name
    x1, y1, x2, y2 = dict(SKY130.shapes("MC"))["metal1"]
    assert (x2 - x1) * (y2 - y1) >= rule("met1.6")


DEVICES = [f"{prefix}_W{width * fingers:03d}" + (f"_F{fingers}" if fingers > 1 else "")
           for prefix, width in (("NHV", 42), ("NHV", 65), ("PHV", 170)) for fingers in (1, 2, 3, 4)]


@pytest.mark.parametrize("name", DEVICES)
def test_shapes_on_the_grid(name):
    for layer, box in SKY130.shapes(name):
        assert all(value % 5 == 0 for value in box), (layer, box)
        assert box[0] < box[2] and box[1] < box[3], (layer, box)


def touching(first, second):
    return first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and second[1] <= first[3]


@pytest.mark.parametrize("name", DEVICES)
def test_li1_joins_sources_and_drains_apart(name):
    found = device(name)
    nets = [[box] for layer, box in found.shapes() if layer == "locali"]
    joined = True
    while joined:
        joined = False
        for first, second in itertools.combinations(range(len(nets)), 2):
            if any(touching(a, b) for a in nets[first] for b in nets[second]):
                nets[first] += nets.pop(second)
                joined = True
                break

    # every column lies in one of two nets, sources in one and drains in the other
    kinds = [{number % 2 for number, x in enumerate(found.columns()) if any(box[0] < x < box[2] and box[1] < 0 < box[3] for box in net)}
             for net in nets]
    assert sorted(kinds, key=sorted) == [{0}, {1}]


# twig colours

def test_colours_and_their_least_widths():
    assert {color: width for color, (_, width) in COLORS.items()} == {
        "ndiff": 330, "pdiff": 290, "poly": 150, "li1": 170, "met1": 140}


def test_ndc_pad_holds_the_hvntm_that_magic_grows():
    # 0.70 um of HVNTM (hvntm.1) less 0.185 um of growth on each side
    x1, y1, x2, y2 = dict(SKY130.shapes("NDC"))["mvndiff"]
    assert (x2 - x1, y2 - y1) == (330, 330)
    x1, y1, x2, y2 = dict(SKY130.shapes("PDC"))["mvpdiff"]
    assert (x2 - x1, y2 - y1) == (290, 290)


@pytest.mark.parametrize("twig, message", [
    ("metal1: = a b;", "twig colour metal1 is not one of"),
    ("li1 (33): = a b;", "narrower than 0.17 um"),
    ("met1 (29): = a b;", "off the 5 nm grid"),
    ("met1 (14 2): = a b;", "takes one width"),
])
def test_bad_twigs(twig, message):
    error = error_of("POINT: a 0 0, b 1 1;", twig)
    assert message in error.message
    assert (error.line, error.column) == (5, 1)


@pytest.mark.parametrize("twig", ["li1 (34): = a b;", "met1 (28): = a b;", "poly: = a b;"])
def test_good_twigs(twig):
    reach(cell("POINT: a 0 0, b 1 1;", twig), SKY130)


# colours that reach each connector

GOOD_REACH = [
    ("NHV_W065", "ndiff: = m.source n;"), ("NHV_W065", "ndiff: = m.drain n;"), ("NHV_W065", "li1: = m.drain n;"),
    ("NHV_W065", "poly: = m.gate n;"), ("NHV_W120_F2", "li1: = m.drain n;"), ("NHV_W120_F2", "ndiff: = m.source n;"),
    ("NHV_W195_F3", "ndiff: = m.drain n;"), ("PHV_W170", "pdiff: = m.source n;"),
]
BAD_REACH = [
    ("NHV_W065", "poly: = n m.source;", "poly twig can't join m.source"),
    ("NHV_W120_F2", "ndiff: = n m.drain;", "ndiff twig can't join m.drain (NHV_W120_F2), which only li1"),
    ("PHV_W340_F2", "pdiff: = n m.drain;", "pdiff twig can't join m.drain"),
    ("NHV_W065", "pdiff: = n m.source;", "pdiff twig can't join m.source"),
    ("PHV_W170", "ndiff: = n m.drain;", "ndiff twig can't join m.drain"),
    ("NHV_W065", "li1: = n m.gate;", "li1 twig can't join m.gate"),
    ("NHV_W065", "met1: = n m.drain;", "met1 twig can't join m.drain"),
]


@pytest.mark.parametrize("component, twig", GOOD_REACH)
def test_reachable(component, twig):
    reach(cell(f"{component}: m 0 0;\nPOINT: n 9 9;", twig), SKY130)


@pytest.mark.parametrize("component, twig, message", BAD_REACH)
def test_unreachable(component, twig, message):
    error = error_of(f"{component}: m 0 0;\nPOINT: n 9 9;", twig)
    assert message in error.message
    assert (error.line, error.column) == (6, twig.index("m.") + 1)


@pytest.mark.parametrize("contact, good, bad", [("NDC", "ndiff", "pdiff"), ("PDC", "pdiff", "poly"),
                                                 ("PC", "poly", "met1"), ("MC", "met1", "ndiff")])
def test_contact_reach(contact, good, bad):
    reach(cell(f"{contact}: k 0 0;\nPOINT: n 9 9;", f"{good}: = n k;\nli1: = k n;"), SKY130)
    assert f"{bad} twig can't join k ({contact})" in error_of(f"{contact}: k 0 0;\nPOINT: n 9 9;", f"{bad}: = n k;").message


def test_nmos_part_lets_every_colour_reach():
    [found] = read("CELL c 1 1 COMPONENTS NTRN (4 2): m 0 0; NCON: k 1 1; TWIGS Metal: = m.source k; CONSTRAINTS END", NMOS)
    reach([found], NMOS)


def test_even_finger_count_that_shares_its_drain():
    path = CASES / "sky130_shared_even.sticks"
    cells = read_file(path, SKY130)
    with pytest.raises(SticksError) as caught:
        reach(cells, SKY130, str(path))
    assert (caught.value.line, caught.value.column) == (14, 10)
    assert "ndiff twig can't join middle.drain (NHV_W120_F2)" in caught.value.message


def test_unreachable_in_a_cell_made_without_places():
    [found] = cell("NHV_W065: m 0 0;\nPOINT: n 9 9;", "poly: = n m.source;")
    found.twigs[0].path[1].place = None
    with pytest.raises(SticksError) as caught:
        reach([found], SKY130)
    assert caught.value.line is None and "poly twig can't join m.source" in caught.value.message
