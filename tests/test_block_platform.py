"""The OpenROAD-flow-scripts platform that nesttwig.block.platform writes."""

import os
import re
from pathlib import Path

import pytest

from nesttwig.block import platform
from nesttwig.block.platform import PlatformError, klayout_tech, lef_body, technology_lef, write
from nesttwig.layout.build import write_site
from nesttwig.tech import template
from conftest import ROOT

INV_LEF = """\
# stand-in of a built cell
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ne_inv_1
  CLASS CORE ;
  SIZE 1.440 BY 4.070 ;
  SITE ne_site ;
END ne_inv_1
END LIBRARY
"""

TLEF = """\
VERSION 5.7 ;
LAYER li1
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.46 0.34 ;
  OFFSET 0.23 0.17 ;
END li1

LAYER met1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.34 ;
  OFFSET 0.17 ;
END met1

LAYER met2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.46 ;
  OFFSET 0.23 ;
END met2

END LIBRARY
"""

LYT = """\
<?xml version="1.0" encoding="utf-8"?>
<technology>
 <name>sky130A</name>
 <base-path>./platforms/sky130hd/</base-path>
 <original-base-path>.klayout/tech/sky130</original-base-path>
 <layer-properties_file>sky130hd.lyp</layer-properties_file>
</technology>
"""


@pytest.fixture
def flow_home():
    home = os.environ.get("FLOW_HOME", "")
    if not home or not (Path(home) / "platforms" / "sky130hd").is_dir():
        pytest.fail(f"FLOW_HOME ('{home}') must be the flow folder of OpenROAD-flow-scripts with platforms/sky130hd")
    return Path(home)


@pytest.fixture
def site(tmp_path):
    return write_site(tmp_path)


@pytest.fixture
def build(tmp_path, flow_home):
    folder = tmp_path / "build"
    for name in ("lef", "gds", "lib"):
        (folder / name).mkdir(parents=True)
    write_site(folder)
    (folder / "lef" / "ne_inv_1.lef").write_text(INV_LEF)
    (folder / "gds" / "ne_inv_1.gds").write_bytes(b"stand-in of a GDS")
    for corner in platform.CORNERS:
        (folder / "lib" / f"ne_{corner}.lib").write_text(f"library (ne_{corner}) {{ }}\n")
    return folder


def tracks(text, layer):
    """(PITCH, OFFSET) of one LAYER of a technology LEF."""
    block = re.search(rf"^LAYER {layer}\n(.*?)^END {layer}\b", text, re.MULTILINE | re.DOTALL).group(1)
    return tuple(re.search(rf"^\s*{word} ([^;]*?) ;", block, re.MULTILINE).group(1) for word in ("PITCH", "OFFSET"))


def tlef(tmp_path, text):
    path = tmp_path / "tech.tlef"
    path.write_text(text)
    return path


# technology LEF

def test_technology_lef_of_sky130hd(flow_home, site):
    text = technology_lef(flow_home / "platforms" / "sky130hd" / "lef" / "sky130_fd_sc_hd.tlef", site)

    found = re.search(r"^SITE ne_site\n(.*?)^END ne_site\n", text, re.MULTILINE | re.DOTALL)
    assert found is not None
    assert "SIZE 0.480 BY 4.070 ;" in found.group(1)
    assert found.end() < text.rindex("END LIBRARY")
    assert text.count("END LIBRARY") == 1

    assert tracks(text, "li1") == ("0.48", "0.24")
    assert tracks(text, "met1") == ("0.37", "0.185")
    assert tracks(text, "met2") == ("0.48", "0.24")
    assert tracks(text, "met3") == ("0.68", "0.34")


def test_technology_lef_small(tmp_path, site):
    text = technology_lef(tlef(tmp_path, TLEF), site)
    assert [tracks(text, layer) for layer in ("li1", "met1", "met2")] == [("0.48", "0.24"), ("0.37", "0.185"), ("0.48", "0.24")]


def test_met1_without_pitch(tmp_path, site):
    text = TLEF.replace("  PITCH 0.34 ;\n", "")
    text = text[:text.index("LAYER met2")] + "END LIBRARY\n"
    with pytest.raises(PlatformError, match="met1"):
        technology_lef(tlef(tmp_path, text), site)


def test_met1_without_pitch_before_met2(tmp_path, site):
    with pytest.raises(PlatformError, match="met1"):
        technology_lef(tlef(tmp_path, TLEF.replace("  PITCH 0.34 ;\n", "")), site)


def test_technology_lef_without_end_library(tmp_path, site):
    with pytest.raises(PlatformError, match="END LIBRARY"):
        technology_lef(tlef(tmp_path, TLEF.replace("END LIBRARY\n", "")), site)


# cell LEF body

def test_lef_body_without_macro():
    with pytest.raises(PlatformError, match="ne_empty.lef"):
        lef_body("VERSION 5.7 ;\nEND LIBRARY\n", "ne_empty.lef")


def test_lef_body():
    assert lef_body(INV_LEF, "ne_inv_1.lef") == (
        "MACRO ne_inv_1\n  CLASS CORE ;\n  SIZE 1.440 BY 4.070 ;\n  SITE ne_site ;\nEND ne_inv_1\n")


# KLayout technology

def test_klayout_tech(tmp_path):
    path = tmp_path / "sky130hd.lyt"
    path.write_text(LYT)
    text = klayout_tech(path, "ne")
    assert "<layer-properties_file>ne.lyp</layer-properties_file>" in text
    assert "<base-path></base-path>" in text
    assert "<original-base-path>.klayout/tech/sky130</original-base-path>" in text
    assert "sky130hd.lyp" not in text


def test_klayout_tech_without_layer_properties(tmp_path):
    path = tmp_path / "sky130hd.lyt"
    path.write_text(LYT.replace(" <layer-properties_file>sky130hd.lyp</layer-properties_file>\n", ""))
    with pytest.raises(PlatformError, match="layer-properties_file"):
        klayout_tech(path, "ne")


# whole platform

def test_write(build):
    out = write(build, ["ne_inv_1"])
    assert out == build / "platform"
    for name in ("config.mk", "make_tracks.tcl", "pdn.tcl", "tapcell.tcl", "setRC.tcl", "ne.lyt",
                 "lef/ne.tlef", "lef/ne_cells.lef", "gds/ne_inv_1.gds",
                 "lib/ne_tt_025C_3v30.lib", "lib/ne_ss_100C_3v00.lib"):
        assert (out / name).is_file(), name

    cells = (out / "lef" / "ne_cells.lef").read_text()
    assert cells.count("MACRO ne_inv_1") == 1
    assert cells.count("END LIBRARY") == 1
    assert "SITE ne_site\n" in (out / "lef" / "ne.tlef").read_text()


def test_write_names_the_three_state_cells(build):
    (build / "lib" / "ne_tt_025C_3v30.lib").write_text(
        'library (ne_tt_025C_3v30) {\n'
        '  cell (ne_inv_1) { pin (Y) { direction : output ; function : "!A" ; } }\n'
        '  cell (ne_ebufn_2) { pin (Z) { direction : output ; function : "A" ; three_state : "TE_B" ; } }\n'
        '}\n')
    config = (write(build, ["ne_inv_1"]) / "config.mk").read_text()
    assert config.endswith("export THREE_STATE_CELLS = ne_ebufn_2\n")


def test_committed_liberty_names_ne_ebufn_2():
    path = ROOT / "lib" / "ne_tt_025C_3v30.lib"
    assert platform.three_state_cells(path) == ["ne_ebufn_2"]


def test_write_with_garbled_liberty(build):
    (build / "lib" / "ne_tt_025C_3v30.lib").write_text("library (ne_tt_025C_3v30) { cell (ne_inv_1) {\n")
    with pytest.raises(PlatformError, match="not closed"):
        write(build, ["ne_inv_1"])


def test_write_without_gds(build):
    gds = build / "gds" / "ne_inv_1.gds"
    gds.unlink()
    with pytest.raises(PlatformError, match=re.escape(str(gds))):
        write(build, ["ne_inv_1"])


@pytest.mark.parametrize("corner", platform.CORNERS)
def test_write_without_liberty(build, corner):
    lib = build / "lib" / f"ne_{corner}.lib"
    lib.unlink()
    with pytest.raises(PlatformError, match=re.escape(str(lib))):
        write(build, ["ne_inv_1"])


def test_write_without_flow_home(build, monkeypatch):
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(PlatformError, match="FLOW_HOME"):
        write(build, ["ne_inv_1"])


def test_write_with_flow_home_lacking_sky130hd(build, tmp_path, monkeypatch):
    (tmp_path / "flow" / "platforms").mkdir(parents=True)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    with pytest.raises(PlatformError, match="sky130hd"):
        write(build, ["ne_inv_1"])


# routing tracks

def make_tracks():
    """{layer: {option: value in nm}} of block/platform/make_tracks.tcl."""
    found = {}
    for line in (ROOT / "block" / "platform" / "make_tracks.tcl").read_text().splitlines():
        words = line.split()
        if words[:1] == ["make_tracks"]:
            found[words[1]] = {option.lstrip("-"): round(float(value) * 1000)
                               for option, value in zip(words[2::2], words[3::2])}
    return found


def test_make_tracks_match_template():
    found = make_tracks()
    assert (found["met1"]["y_pitch"], found["met1"]["y_offset"]) == (template.MET1_PITCH, template.MET1_OFFSET) == (370, 185)
    assert (found["li1"]["x_pitch"], found["li1"]["x_offset"]) == (template.LI1_PITCH, template.LI1_OFFSET) == (480, 240)
    assert (found["met2"]["x_pitch"], found["met2"]["x_offset"]) == (template.MET2_PITCH, template.MET2_OFFSET) == (480, 240)


def test_technology_pitches_match_template():
    expected = {"li1": (template.LI1_PITCH, template.LI1_OFFSET), "met1": (template.MET1_PITCH, template.MET1_OFFSET),
                "met2": (template.MET2_PITCH, template.MET2_OFFSET)}
    assert {layer: (round(float(pitch) * 1000), round(float(offset) * 1000)) for layer, pitch, offset in platform.PITCHES} == expected
