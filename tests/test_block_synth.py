"""The Yosys script of the block, block/synth.tcl, on small cases and on the built bus_selector netlist."""

import os
import re
import shutil
import subprocess
from collections import Counter

import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "block" / "synth.tcl"
LIBERTY = ROOT / "lib" / "ne_tt_025C_3v30.lib"
BLOCK_NETLIST = ROOT / "build" / "block" / "bus_selector.v"

# Anchor on spaces and tabs only, so that a blank line ahead of `module` is not read as an instance.
INSTANCE = re.compile(r"^[ \t]+(\\\S+|\w+)[ \t]+(\\\S+|\w+)\s*\(([^;]*)\);", re.M)
PIN = re.compile(r"\.(\w+)\(([^()]*)\)")


def synthesize(tmp_path, case, **settings):
    """Run the script on a case of tests/cases; a setting of None is left unset."""
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    netlist = tmp_path / f"{case}.v"
    environment = dict(os.environ, DESIGN_NAME=case, VERILOG_FILES=str(CASES / f"{case}.v"),
                       LIB_FILES=str(LIBERTY), SYNTH_NETLIST=str(netlist))
    environment.update(settings)
    environment = {name: value for name, value in environment.items() if value is not None}
    done = subprocess.run(["yosys", "-q", "-c", str(SCRIPT)], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    text = netlist.read_text() if netlist.is_file() else ""
    return done.returncode, done.stdout + done.stderr, text


def instances(netlist):
    """(type, name, pins) of every instance of a netlist from write_verilog."""
    return [(kind.lstrip("\\"), name, dict((pin, net.strip()) for pin, net in PIN.findall(body)))
            for kind, name, body in INSTANCE.findall(netlist)]


def library_cells():
    return set(re.findall(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)", LIBERTY.read_text()))


# several drivers

@pytest.mark.parametrize("case", ["block_ordinary_driver", "block_ordinary_driver_first"])
def test_bus_bit_with_an_ordinary_driver_fails(tmp_path, case):
    returncode, output, netlist = synthesize(tmp_path, case)
    assert returncode == 1, output
    assert "synth: net bus[2] has 3 drivers" in output
    assert "($and)" in output
    assert netlist == ""


def test_input_port_beside_a_three_state_driver_fails(tmp_path):
    returncode, output, _ = synthesize(tmp_path, "block_input_driver")
    assert returncode == 1, output
    assert "synth: net line has 2 drivers" in output
    assert "input port line" in output


def test_bus_bit_tied_to_a_constant_fails(tmp_path):
    returncode, output, _ = synthesize(tmp_path, "block_constant_driver")
    assert returncode == 1, output
    assert "bus[2]" in output


@pytest.mark.parametrize("case, width, drivers", [("block_two_drivers", 4, 2), ("block_three_drivers", 2, 3)])
def test_three_state_drivers_map_to_ebufn(tmp_path, case, width, drivers):
    returncode, output, netlist = synthesize(tmp_path, case)
    assert returncode == 0, output
    outputs = Counter(pins["Z"] for kind, _, pins in instances(netlist) if kind == "ne_ebufn_2")
    assert outputs == {f"bus[{bit}]": drivers for bit in range(width)}


# mapping

def test_flop_is_not_a_library_cell(tmp_path):
    returncode, output, netlist = synthesize(tmp_path, "block_flop")
    assert returncode == 1, output
    assert re.search(r"synth: cell \S+ is a \$_DFF_P_, which is not a cell of the library", output), output
    assert netlist == ""


def test_and_or_are_multiplexers_with_a_tied_data_input(tmp_path):
    returncode, output, netlist = synthesize(tmp_path, "block_and_or")
    assert returncode == 0, output
    cells = instances(netlist)
    assert {kind for kind, _, _ in cells} == {"ne_mux2_1", "ne_conb_1"}
    ties = {net: pin for kind, _, pins in cells if kind == "ne_conb_1" for pin, net in pins.items()}
    muxes = {pins["X"]: pins for kind, _, pins in cells if kind == "ne_mux2_1"}
    assert ties.get(muxes["both"]["A0"]) == "LO"
    assert ties.get(muxes["either"]["A1"]) == "HI"


def test_active_low_enable_needs_no_inverter(tmp_path):
    returncode, output, netlist = synthesize(tmp_path, "block_enable_low")
    assert returncode == 0, output
    cells = instances(netlist)
    assert [kind for kind, _, _ in cells] == ["ne_ebufn_2"]
    assert cells[0][2] == {"A": "a", "TE_B": "oe_n", "Z": "y"}


# bad input and settings

@pytest.mark.parametrize("name", ["DESIGN_NAME", "VERILOG_FILES", "LIB_FILES", "SYNTH_NETLIST"])
def test_missing_setting_fails(tmp_path, name):
    returncode, output, _ = synthesize(tmp_path, "block_and_or", **{name: None})
    assert returncode != 0
    assert f"synth: {name} is not set" in output


def test_absent_verilog_fails(tmp_path):
    returncode, output, netlist = synthesize(tmp_path, "block_and_or", VERILOG_FILES=str(tmp_path / "absent.v"))
    assert returncode != 0
    assert "synth: no Verilog file" in output
    assert netlist == ""


def test_garbled_verilog_fails(tmp_path):
    returncode, output, netlist = synthesize(tmp_path, "block_garbled")
    assert returncode != 0
    assert "syntax error" in output
    assert netlist == ""


def test_absent_liberty_fails(tmp_path):
    returncode, output, _ = synthesize(tmp_path, "block_and_or", LIB_FILES=str(tmp_path / "absent.lib"))
    assert returncode != 0
    assert "synth: no Liberty file" in output


def test_liberty_without_cells_fails(tmp_path):
    empty = tmp_path / "empty.lib"
    empty.write_text("library (empty) {\n  delay_model : table_lookup;\n}\n")
    returncode, output, netlist = synthesize(tmp_path, "block_and_or", LIB_FILES=str(empty))
    assert returncode != 0
    assert "synth: no cell in" in output
    assert netlist == ""


# built block

def test_block_netlist_holds_library_cells_only():
    if not BLOCK_NETLIST.is_file():
        pytest.fail(f"no {BLOCK_NETLIST.relative_to(ROOT)}; `make block-flow` writes it")
    netlist = BLOCK_NETLIST.read_text()
    kinds = Counter(kind for kind, _, _ in instances(netlist))
    assert "$abc" not in netlist
    assert not [kind for kind in kinds if kind.startswith("$")]
    assert set(kinds) <= library_cells()
    for cell in ("ne_inv_1", "ne_mux2_1", "ne_ebufn_2", "ne_conb_1"):
        assert kinds[cell] >= 1, f"no {cell} in {BLOCK_NETLIST.relative_to(ROOT)}"
