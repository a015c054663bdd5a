"""The bus selector before and after the flow: the testbench on the RTL, on our synthesis netlist
and on the routed netlist, run on the cells' Verilog models, and the routed netlist against the
synthesis netlist instance by instance."""

import re
import shutil
import subprocess

import pytest

from conftest import ROOT

BLOCK = ROOT / "build" / "block"
TESTBENCH = ROOT / "block" / "bus_selector_tb.v"
MODELS = sorted((ROOT / "verilog").glob("ne_*.v"))
INSTANCE = re.compile(r"^\s*(ne_\w+)\s+(\S+)\s*\(", re.MULTILINE)


def built(name):
    path = BLOCK / name
    if not path.is_file():
        pytest.fail(f"no {path}; `make block` writes it")
    return path


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def simulate(netlist, folder):
    """(checks, errors) that the testbench prints for one netlist of bus_selector."""
    binary = folder / "bus_selector.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2005", "-o", str(binary), str(TESTBENCH), str(netlist),
                               *map(str, MODELS)], capture_output=True, text=True)
    if compiled.returncode:
        pytest.fail(f"iverilog failed on {netlist}: {compiled.stderr.strip()}")
    run = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True)
    figures = dict(re.findall(r"^(checks|errors) = (\d+)$", run.stdout, re.MULTILINE))
    if run.returncode or set(figures) != {"checks", "errors"}:
        pytest.fail(f"the testbench did not finish on {netlist}: {run.stdout[-500:]}{run.stderr[-500:]}")
    return int(figures["checks"]), int(figures["errors"])


def instances(text):
    return dict((name, master) for master, name in INSTANCE.findall(text))


@pytest.mark.parametrize("netlist", ["rtl", "bus_selector.v", "6_final.v"])
def test_testbench_passes(netlist, tmp_path):
    path = ROOT / "block" / "bus_selector.v" if netlist == "rtl" else built(netlist)
    assert simulate(path, tmp_path) == (512, 0)


def test_testbench_catches_a_missing_driver(tmp_path):
    text = built("6_final.v").read_text()
    first = re.search(r"^\s*ne_ebufn_2\s+\S+\s*\([^;]*;\n", text, re.MULTILINE)
    assert first is not None
    broken = tmp_path / "broken.v"
    broken.write_text(text[:first.start()] + text[first.end():])

    checks, errors = simulate(broken, tmp_path)
    assert checks == 512 and errors > 0


def test_testbench_fails_on_a_netlist_that_does_not_compile(tmp_path):
    garbled = tmp_path / "garbled.v"
    garbled.write_text("module bus_selector (a);\n  input a\nendmodule\n")
    with pytest.raises(pytest.fail.Exception, match="iverilog failed"):
        simulate(garbled, tmp_path)


def dropped(synthesised_text, routed_text):
    """Instances of the synthesis netlist that the routed netlist lacks or holds as another cell.
    repair_tie_fanout replaces a tie cell by one beside each load, under a new name."""
    routed = instances(routed_text)
    return sorted(name for name, master in instances(synthesised_text).items()
                  if master != "ne_conb_1" and routed.get(name) != master)


def test_every_synthesised_instance_is_routed():
    text = built("bus_selector.v").read_text()
    assert instances(text) and dropped(text, built("6_final.v").read_text()) == []


def test_a_dropped_driver_is_found():
    routed = built("6_final.v").read_text()
    first = re.search(r"^\s*ne_ebufn_2\s+(\S+)\s*\([^;]*;\n", routed, re.MULTILINE)
    assert dropped(built("bus_selector.v").read_text(), routed[:first.start()] + routed[first.end():]) == [first.group(1)]


def test_routed_netlist_adds_only_port_buffers_and_ties():
    synthesised = instances(built("bus_selector.v").read_text())
    added = {master for name, master in instances(built("6_final.v").read_text()).items() if name not in synthesised}
    assert added <= {"ne_buf_4", "ne_conb_1"}
