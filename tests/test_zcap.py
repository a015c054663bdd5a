"""The hand calculation of a disabled three-state output's capacitance, against hand figures and ngspice."""

import re

import pytest
from scipy.integrate import quad

from conftest import CASES, ROOT, extracted, near
from nesttwig.char import characterise as ch, verilog, zcap
from nesttwig.char.spice import Corner, Session, SpiceError, read_corners

TT = read_corners(ROOT / "signoff/ne.limits.toml")[0]
FF = 1e-15
ROUND = Corner("round", "tt", 3.0, 25.0)

# gate levels of the output stack in each disabled state, by the level of A
GATES = {0: {"AN": 1, "TE": 0, "TE_B": 1}, 1: {"AN": 0, "TE": 0, "TE_B": 1}}
SHARE = 0.30

# A library of one n-channel device with round values: mj = 0.5 and pb = 1 V average to exactly 2/3
# of the zero-bias value over a 3 V swing.
LIBRARY = """\
.lib tt
.option scale=1.0u
.param ratio = {1.0 + 0.0*agauss(0, 1, 1)}
.subckt plain_nfet d g s b
.param l=1 w=1 ad=0 as=0 pd=0 ps=0
Mplain_nfet d g s b plain_n l={l} w={w} ad={ad} as={as} pd={pd} ps={ps}
.model plain_n.1 nmos lmin=5e-7 lmax=1e-5 wmin=4.2e-7 wmax=1e-4
+ permod=1 toxe=1e-8 epsrox=4.0 vth0=0.6
+ cjs=1e-3 mjs=0.5 pbs=1.0 cjsws=1e-10 mjsws=0.5 pbsws=1.0 cjswgs=2e-10 mjswgs=0.5 pbswgs=1.0
+ cgdo={3e-10*ratio} cgso=2e-10
.ends plain_nfet
.endl tt
"""

PLAIN = """\
* one conducting device from Z to an inner node
.subckt plain Z G VGND VNB
xone Z G mid VNB plain_nfet w=2 l=1 ad=1 pd=6 as=0.5 ps=3
c1 Z VGND 1f
c2 mid VGND 0.25f
c3 Z mid 5f
.ends plain
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def plain(folder, netlist=PLAIN, library=LIBRARY, levels=None, output="Z"):
    return zcap.calculate(write(folder, "plain.spice", netlist), output, {"G": 1} if levels is None else levels, ROUND,
                          library=write(folder, "plain.lib", library))


# parts against hand figures

def test_every_part_of_one_conducting_device(tmp_path):
    parts = plain(tmp_path)
    # Z: area 1 um2, sidewall 6 - 2 um, gate edge 2 um; the inner node: 0.5 um2, 3 - 2 um, 2 um
    assert parts.junctions == near((1e-12 * 1e-3 + 4e-6 * 1e-10 + 2e-6 * 2e-10) * 2 / 3)
    assert parts.overlaps == near(3e-10 * 2e-6)
    # vth0 = 0.6 V of a 3 V swing leaves 0.8 of it for the channel and the inner node
    assert parts.share == near(0.8)
    assert parts.channel == near(0.8 * 4.0 * 8.85418e-12 / 1e-8 * 2e-6 * 1e-6)
    assert parts.inner == near(0.8 * ((0.5e-12 * 1e-3 + 1e-6 * 1e-10 + 2e-6 * 2e-10) * 2 / 3 + 2e-10 * 2e-6 + 0.25 * FF))
    assert parts.wiring == near(1 * FF)
    assert parts.conducting == ["xone"]


def test_a_device_that_is_off_adds_only_the_output_side(tmp_path):
    parts = plain(tmp_path, levels={"G": 0})
    assert (parts.channel, parts.inner, parts.conducting) == (0.0, 0.0, [])
    # c3 now joins a moving net to a still one
    assert parts.wiring == near(6 * FF)


@pytest.mark.parametrize("grading, potential", [(0.295, 0.72468), (0.81, 3.0), (1.0, 0.5), (0.0, 1.0)])
def test_swing_average_is_the_integral_over_the_swing(grading, potential):
    integral, _ = quad(lambda volts: (1 + volts / potential) ** -grading, 0, 3.3)
    assert zcap.swing_average(grading, potential, 3.3) == near(integral / 3.3, rel=1e-6)


@pytest.mark.parametrize("model, level, toxe, threshold", [("sky130_fd_pr__nfet_g5v0d10v5", 1, 11.6e-9, 0.809965),
                                                           ("sky130_fd_pr__pfet_g5v0d10v5", 0, 11.75e-9, 0.982717)])
def test_channel_is_cox_w_l(tmp_path, model, level, toxe, threshold):
    # toxe and |vth0| are the kit's own for each device, and epsrox is 3.9
    netlist = f".subckt one Z G VGND VNB VPB\nxone Z G mid VNB {model} w=1.3 l=0.8 ad=0.4 pd=2 as=0.4 ps=2\n.ends one\n"
    parts = zcap.calculate(write(tmp_path, "one.spice", netlist), "Z", {"G": level}, TT)
    share = (TT.vdd - threshold) / TT.vdd
    assert parts.share == near(share)
    assert parts.channel == near(share * 3.9 * 8.85418e-12 / toxe * 1.3e-6 * 0.8e-6)


def test_kit_values_follow_the_corner():
    line = "x1 Z G mid VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 ad=0.091 pd=0.93 as=0.091 ps=0.93"
    device = zcap.read_device("line", line)
    typical, slow = (zcap.kit(process).card(device) for process in ("tt", "ss"))
    assert typical.value("cgdo") == near(2.754679e-10)
    # the slow corner's thick oxide is 12.1 nm against 11.6 nm nominal
    assert slow.value("cgdo") == near(2.754679e-10 * 11.6 / 12.1)
    assert typical.value("cjd", "cjs", "cj") == near(8.31e-4)


@pytest.mark.parametrize("width, length, bin_name", [(0.65, 0.5, "nhv_model.56"), (0.65, 0.6, "nhv_model.55"),
                                                     (0.42, 0.5, "nhv_model.56"), (0.75, 0.5, "nhv_model.49")])
def test_bin_by_width_and_length(width, length, bin_name):
    line = f"x1 Z G mid VNB sky130_fd_pr__nfet_g5v0d10v5 w={width} l={length} ad=0.1 pd=1 as=0.1 ps=1"
    assert zcap.kit("tt").card(zcap.read_device("line", line)).name == bin_name


def test_width_under_the_smallest_bin_fails():
    line = "x1 Z G mid VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.41 l=0.5 ad=0.1 pd=1 as=0.1 ps=1"
    with pytest.raises(zcap.ZcapError, match="0 bins"):
        zcap.kit("tt").card(zcap.read_device("line", line))


def test_perimeter_down_to_the_gate_edge(tmp_path):
    parts = plain(tmp_path, PLAIN.replace("pd=6", "pd=2"), levels={"G": 0})
    assert parts.junctions == near((1e-12 * 1e-3 + 2e-6 * 2e-10) * 2 / 3)
    with pytest.raises(zcap.ZcapError, match="shorter than its gate edge"):
        plain(tmp_path, PLAIN.replace("pd=6", "pd=1.99"), levels={"G": 0})


def test_rc_pieces_are_their_net(tmp_path):
    netlist = (".subckt plain Z G VGND VNB\nxone Z__1 G VGND VNB plain_nfet w=2 l=1 ad=1 pd=6 as=0.5 ps=3\n"
               "R0 Z Z__1 12.5\nc1 Z__1 VGND 1f\nc2 Z Z__1 2f\nc3 Z__2 VNB 0.5f\n.ends plain\n")
    parts = plain(tmp_path, netlist, levels={"G": 0})
    assert parts.wiring == near(1.5 * FF)
    assert parts.junctions == near(1.8e-15 * 2 / 3)


# inputs that must fail

@pytest.mark.parametrize("size", zcap.SIZES)
def test_device_lacking_a_size_fails(tmp_path, size):
    netlist = re.sub(rf" {size}=\S+", "", PLAIN)
    with pytest.raises(zcap.ZcapError, match=f"lacks {size}$"):
        plain(tmp_path, netlist)


@pytest.mark.parametrize("name", ["cjswgs", "mjs", "pbsws", "cgdo", "cgso", "toxe", "epsrox", "permod"])
def test_model_parameter_missing_fails(tmp_path, name):
    library = re.sub(rf"\b{name}=\S+", "", LIBRARY)
    with pytest.raises(zcap.ZcapError, match=rf"gives none of [\w, ]*\b{name}\b"):
        plain(tmp_path, library=library)


@pytest.mark.parametrize("old, new, message", [
    (".option scale=1.0u\n", "", "no scale"),
    ("{3e-10*ratio}", "{3e-10*nosuch}", "never set"),
    ("{3e-10*ratio}", "{3e-10*ratio(}", "cannot evaluate"),
])
def test_garbled_library_fails(tmp_path, old, new, message):
    with pytest.raises(zcap.ZcapError, match=message):
        plain(tmp_path, library=LIBRARY.replace(old, new))


def test_unknown_process_fails(tmp_path):
    with pytest.raises(SpiceError, match="no section nokit"):
        zcap.calculate(write(tmp_path, "plain.spice", PLAIN), "Z", {"G": 1}, Corner("nokit", "nokit", 3.3, 25.0))


@pytest.mark.parametrize("output", ["Q", "mid2"])
def test_net_with_no_device_fails(tmp_path, output):
    netlist = PLAIN.replace("c2 mid VGND", "c2 mid2 VGND")
    with pytest.raises(zcap.ZcapError, match=f"no device has a drain or source on {output.lower()}"):
        plain(tmp_path, netlist, output=output)


@pytest.mark.parametrize("netlist, levels, message", [
    (PLAIN, {}, "no level is given for g"),
    (PLAIN.replace("G mid", "G VGND"), {"G": 1}, "z is driven: xone joins it to vgnd"),
    (PLAIN.replace("G mid", "G G"), {"G": 1}, "z is driven: xone joins it to g"),
    (PLAIN.replace("xone Z G", "xone Z Z"), {"G": 1}, "xone has its gate on a net that moves with z"),
    (PLAIN.replace("c1 Z VGND 1f", "xtwo VGND mid VGND VNB plain_nfet w=2 l=1 ad=1 pd=6 as=0.5 ps=3"), {"G": 1},
     "xtwo has its gate on a net that moves with z"),
])
def test_floating_output_is_required(tmp_path, netlist, levels, message):
    with pytest.raises(zcap.ZcapError, match=message):
        plain(tmp_path, netlist, levels=levels)


@pytest.mark.parametrize("netlist, message", [
    (None, "no netlist"),
    ("xone Z G mid VNB plain_nfet w=2 l=1 ad=1 pd=6 as=0.5 ps=3\n", "outside the .subckt"),
    (PLAIN.replace(".ends plain\n", ""), "no whole .subckt"),
    (PLAIN.replace("c1 Z VGND 1f", "v1 Z VGND 1"), "cannot read 'v1"),
    (PLAIN.replace("c1 Z VGND 1f", "c1 Z VGND one"), "is no number"),
    (PLAIN.replace("c1 Z VGND 1f", "c1 Z VGND 1f 2f"), "cannot read the capacitor"),
    (PLAIN.replace("xone Z G mid VNB", "xone Z G mid"), "four terminals"),
    (PLAIN.replace("ps=3", "ps=3 nf=2"), "nf = 2"),
    (PLAIN + PLAIN.replace("plain", "again"), "more than one .subckt"),
])
def test_garbled_netlist_fails(tmp_path, netlist, message):
    path = tmp_path / "plain.spice"
    if netlist is not None:
        path.write_text(netlist)
    with pytest.raises(zcap.ZcapError, match=re.escape(message)):
        zcap.calculate(path, "Z", {"G": 1}, ROUND, library=write(tmp_path, "plain.lib", LIBRARY))


# against ngspice

def disabled_capacitance(netlist, model, folder, corner=TT, gates=GATES):
    """{A: (measured {"rise", "fall"}, calculated Parts)} of Z with TE_B high, for each level of A.

    gates gives, for each A, the levels of the gate nets in the output stack."""
    logic = verilog.read(model)
    characteriser = ch.Characteriser(logic, netlist, corner, folder)
    found = {}
    with Session(characteriser.bench, characteriser.folder) as session:
        characteriser.session = session
        for level, levels in gates.items():
            measured = characteriser.output_capacitance("Z", states=[{"A": level, "TE_B": 1}])
            found[level] = (measured, zcap.calculate(netlist, "Z", levels, corner))
    return found


def worst_error(measured, farads):
    """The larger error of farads against the rising and the falling measurement, as a share of each."""
    return max(abs(farads - measured[edge]) / measured[edge] for edge in ("rise", "fall"))


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return disabled_capacitance(CASES / "ne_ebufn_schematic.spice", CASES / "ne_ebufn_schematic.v",
                                tmp_path_factory.mktemp("ne_ebufn_schematic"))


@pytest.mark.parametrize("measured, worst", [({"rise": 10.0, "fall": 8.0}, 0.5), ({"rise": 8.0, "fall": 10.0}, 0.5),
                                             ({"rise": 13.0, "fall": 11.0}, 1 / 11)])
def test_worst_error_takes_the_worse_edge(measured, worst):
    assert worst_error(measured, 12.0) == near(worst)


def test_share_just_past_the_limit():
    assert worst_error({"rise": 10.0, "fall": 10.0}, 12.99) <= SHARE < worst_error({"rise": 10.0, "fall": 10.0}, 13.01)


def test_conducting_data_device_follows_a():
    found = {level: zcap.calculate(CASES / "ne_ebufn_schematic.spice", "Z", levels, TT).conducting
             for level, levels in GATES.items()}
    assert found == {0: ["xndata1", "xndata2"], 1: ["xpdata1", "xpdata2"]}


# the schematic case and the drawn cell

@pytest.mark.parametrize("case", ["schematic", "drawn"])
@pytest.mark.parametrize("level", [0, 1])
def test_within_30_percent(request, case, level):
    measured, parts = request.getfixturevalue(case)[level]
    assert parts.wiring > 0
    assert worst_error(measured, parts.total) <= SHARE, (measured, vars(parts))


@pytest.mark.parametrize("case", ["schematic", "drawn"])
@pytest.mark.parametrize("level", [0, 1])
def test_without_the_conducting_device_lies_outside_30_percent(request, case, level):
    measured, parts = request.getfixturevalue(case)[level]
    dropped = parts.total - parts.channel - parts.inner
    assert min(abs(dropped - measured[edge]) / measured[edge] for edge in ("rise", "fall")) > SHARE


def test_both_data_devices_off(tmp_path):
    # Tie the data gates to the rails that keep them off, so that Z sees its own junctions, overlaps and wire.
    text = (CASES / "ne_ebufn_schematic.spice").read_text()
    text = re.sub(r"(?m)^(xpdata\d Z) AN", r"\1 VPWR", text)
    text = re.sub(r"(?m)^(xndata\d Z) AN", r"\1 VGND", text)
    netlist = write(tmp_path, "ne_ebufn_schematic.spice", text)
    found = disabled_capacitance(netlist, CASES / "ne_ebufn_schematic.v", tmp_path / "run", gates={0: GATES[0]})
    measured, parts = found[0]
    assert parts.conducting == [] and parts.channel == 0.0 and parts.inner == 0.0
    assert worst_error(measured, parts.total) <= 0.1, (measured, vars(parts))


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return disabled_capacitance(extracted("ne_ebufn_2"), ROOT / "cells" / "ne_ebufn_2" / "ne_ebufn_2.v", tmp_path_factory.mktemp("ne_ebufn_2"))


def test_drawn_cell_conducting_data_device_follows_a(drawn):
    assert [len(drawn[level][1].conducting) for level in (0, 1)] == [2, 2]
    assert all(name.lower().startswith("x") for level in (0, 1) for name in drawn[level][1].conducting)
