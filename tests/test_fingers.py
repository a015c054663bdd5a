"""Fingers as Magic extracts them from the built cells: each a device of its own, inside the model
bins and one template column, and as many as the stick file's component names give."""

import re
from collections import Counter

import pytest

from nesttwig.layout import build
from nesttwig.sticks import read_file
from nesttwig.tech.sky130 import SKY130, device
from conftest import ROOT, extracted

MODELS = {"sky130_fd_pr__nfet_g5v0d10v5": "NHV", "sky130_fd_pr__pfet_g5v0d10v5": "PHV"}
LEAST, COLUMN = 42, {"NHV": 65, "PHV": 170}      # hundredths


def extracted_fingers(text):
    """Counter of (prefix, W, L) in hundredths over the device lines of an extracted netlist."""
    found = Counter()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        model = next((word for word in words if word in MODELS), None)
        sizes = dict(re.findall(r"\b([wl])=([0-9.]+)", line))
        if model is None or set(sizes) != {"w", "l"}:
            raise ValueError(f"line {number}: cannot read the device {line.strip()!r}")
        found[MODELS[model], round(float(sizes["w"]) * 100), round(float(sizes["l"]) * 100)] += 1
    if not found:
        raise ValueError("no device line")
    return found


def drawn_fingers(name):
    """Counter of (prefix, finger W, L) in hundredths over the devices of a cell's stick file."""
    [cell] = [cell for cell in read_file(ROOT / "cells" / name / f"{name}.sticks", SKY130) if cell.name == name]
    return fingers_of(cell)


def fingers_of(cell):
    found = Counter()
    for group in cell.groups:
        if group.cell is not None:
            for key, count in fingers_of(group.cell).items():
                found[key] += count * len(group.components)
        elif re.match(r"[NP]HV_", group.type):
            drawn = device(group.type)
            found[drawn.prefix, drawn.finger, drawn.length] += drawn.fingers * len(group.components)
    return found


def netlist(name):
    return extracted(name).read_text()


@pytest.mark.parametrize("name", [name for name, drawer in build.cells().items() if drawer == "compactor"])
def test_every_finger_is_extracted_inside_the_bins_and_a_column(name):
    found = extracted_fingers(netlist(name))
    assert found == drawn_fingers(name)
    for prefix, width, _ in found:
        assert LEAST <= width <= COLUMN[prefix]


def test_buffer_output_is_four_fingers_of_each_device():
    found = extracted_fingers(netlist("ne_buf_4"))
    assert found[("NHV", 65, 50)] == 5 and found[("PHV", 150, 50)] == 4


@pytest.mark.parametrize("text, message", [
    ("X0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65\n", "cannot read"),
    ("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.5\n", "cannot read"),
    ("Cw0 A VGND 1e-17\n", "no device"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(ValueError, match=message):
        extracted_fingers(text)


def test_one_finger_more_is_seen():
    text = netlist("ne_buf_4")
    extra = "X99 X ab VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.091 pd=0.93 as=0.091 ps=0.93 w=0.65 l=0.5\n"
    assert extracted_fingers(text.replace("Cw0 ", extra + "Cw0 ", 1)) != drawn_fingers("ne_buf_4")
