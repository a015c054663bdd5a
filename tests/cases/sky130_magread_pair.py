"""Generator of sky130_magread_pair.mag: paints the SKY130 part's shapes of sky130_magread_pair.sticks
with Magic, with a name label at each origin. Run from the project's root:
.venv/bin/python tests/cases/sky130_magread_pair.py"""

import os
import subprocess
import tempfile
from pathlib import Path

from nesttwig.layout import parts
from nesttwig.tech import template as t
from nesttwig.layout.magic import Drawing, um
from nesttwig.sticks.model import Orientation

NAME = "sky130_magread_pair"
HERE = Path(__file__).resolve().parent

cell = Drawing(NAME, 2400, t.HEIGHT)
cell.box("metal1", 0, -240, 2400, 240)
cell.port("VGND", "metal1", (0, -240, 2400, 240), use="ground", direction="bidirectional", abutment=True)
marks = []


def put(kind, name, x, y, orientation=None, layer="space"):
    if kind != "POINT":
        parts.component(cell, kind, x, y, orientation)
    marks.append((name, x, y, layer))


# plain labels on space move onto the type below; "-" makes a label sticky
put("NHV_W065", "ma", 500, 900)
put("NHV_W065", "mb", 1280, 900, layer="-space")
put("PHV_W340_F2", "mp", 890, 2800, Orientation("M", 0, -1))
put("PC", "gc", 500, 1800)
put("NDC", "nc", 2080, 900, layer="-comment")
put("MC", "cc", 2080, 2800)
put("POINT", "p", 2080, 3600)
cell.box("locali", 415, 1715, 585, 2055)
cell.port("A", "locali", (415, 1715, 585, 2055))

with tempfile.TemporaryDirectory() as folder:
    folder = Path(folder)
    tcl = cell.tcl(HERE, folder / "x.gds", folder / "x.lef").splitlines()
    at = next(index for index, line in enumerate(tcl) if line.startswith("property FIXED_BBOX"))
    labels = []
    for name, x, y, layer in marks:
        labels += [f"box values {um(x)} {um(y)} {um(x)} {um(y)}", f"label {name} c {layer}"]
    tcl = [line for line in tcl[:at] + labels + tcl[at:] if not line.startswith(("gds write", "lef write", "property LEF"))]
    script = folder / f"{NAME}.tcl"
    script.write_text("\n".join(tcl) + "\n")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)], check=True,
                   capture_output=True, stdin=subprocess.DEVNULL)
