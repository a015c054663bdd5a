"""Drawings in Magic's sky130A types, written out as a Magic Tcl script.

A Drawing collects painted boxes, port labels and cell properties in nm. Magic itself paints
them, so overlapping boxes compose by the technology's paint rules (poly over mvndiff makes
mvnfet), saves the .mag, and writes the raw GDS and the LEF abstract.
"""

import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path


class LayoutError(Exception):
    pass


def um(value):
    return f"{value / 1000:.3f}um"


@dataclass
class Port:
    name: str
    layer: str
    box: tuple
    use: str          # signal, power, ground
    direction: str    # input, output, bidirectional
    abutment: bool = False
    sticky: bool = False


@dataclass
class Drawing:
    name: str
    width: int
    height: int
    paint: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    marks: list = field(default_factory=list)
    symmetry: str = "X Y"
    lef_class: str = "CORE"
    site: str = "ne_site"

    def box(self, layer, x1, y1, x2, y2):
        if x1 >= x2 or y1 >= y2:
            raise LayoutError(f"{self.name}: empty {layer} box {x1} {y1} {x2} {y2}")
        if any(value % 5 for value in (x1, y1, x2, y2)):
            raise LayoutError(f"{self.name}: {layer} box {x1} {y1} {x2} {y2} is off the 5 nm grid")
        self.paint.append((layer, (x1, y1, x2, y2)))

    def port(self, name, layer, box, use="signal", direction="input", abutment=False, sticky=False):
        self.ports.append(Port(name, layer, box, use, direction, abutment, sticky))

    def mark(self, name, x, y):
        """A label at a point on no electrical layer, which names a component of the stick diagram."""
        self.marks.append((name, x, y))

    def boxes(self, layer):
        return [box for kind, box in self.paint if kind == layer]

    def tcl(self, mag_dir, gds_path, lef_path):
        lines = [
            "drc off",
            f"cellname rename (UNNAMED) {self.name}",
            "snap internal",
        ]

        for layer, (x1, y1, x2, y2) in self.paint:
            lines.append(f"box values {um(x1)} {um(y1)} {um(x2)} {um(y2)}")
            lines.append(f"paint {layer}")

        # port order: alphabetical, as the CDL lists its pins
        order = sorted({port.name for port in self.ports})
        for port in self.ports:
            x1, y1, x2, y2 = port.box
            lines.append(f"box values {um(x1)} {um(y1)} {um(x2)} {um(y2)}")
            # a sticky label keeps its box, where Magic would shrink a plain one that covers a contact
            lines.append(f"label {port.name} c {'-' if port.sticky else ''}{port.layer}")
            lines.append(f"port make {order.index(port.name) + 1}")
            lines.append(f"port use {port.use}")
            lines.append(f"port class {port.direction}")
            if port.abutment:
                lines.append("port shape abutment")

        # Names of the stick diagram's components: sticky labels on comment, which Magic would
        # otherwise move onto the contact or device below, where they would name a net
        for name, x, y in self.marks:
            lines.append(f"box values {um(x)} {um(y)} {um(x)} {um(y)}")
            lines.append(f"label {name} c -comment")

        lines += [
            f"property FIXED_BBOX {{0 0 {self.width // 5} {self.height // 5}}}",
            f"property LEFclass {{{self.lef_class}}}",
            f"property LEFsite {self.site}",
            f"property LEFsymmetry {{{self.symmetry}}}",
            f"cd {mag_dir}",
            f"save {self.name}",
            f"gds write {gds_path}",
            f"lef write {lef_path}",
            "quit -noprompt",
        ]
        return "\n".join(lines) + "\n"


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not path.is_file():
        raise LayoutError(f"no Magic start-up file at {path}")
    return path


def run(drawing, build):
    """Have Magic paint the drawing; returns the .mag, raw GDS and LEF paths."""
    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError("magic is not on PATH")

    build = Path(build)
    folders = {kind: build / kind for kind in ("tcl", "mag", "gds/magic", "lef")}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)
    mag = folders["mag"] / f"{drawing.name}.mag"
    gds = folders["gds/magic"] / f"{drawing.name}.gds"
    lef = folders["lef"] / f"{drawing.name}.lef"
    for old in (mag, gds, lef):
        old.unlink(missing_ok=True)

    script = folders["tcl"] / f"{drawing.name}.tcl"
    script.write_text(drawing.tcl(folders["mag"].resolve(), gds.resolve(), lef.resolve()))
    log = folders["tcl"] / f"{drawing.name}.log"
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script.resolve())],
                            cwd=folders["tcl"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log.write_text(result.stdout + result.stderr)
    missing = [str(path) for path in (mag, gds, lef) if not path.is_file()]
    if result.returncode or missing:
        raise LayoutError(f"Magic failed on {drawing.name} (exit {result.returncode}); see {log}"
                          + (f"; missing {', '.join(missing)}" if missing else ""))
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("Error")]
    if errors:
        raise LayoutError(f"Magic reported errors on {drawing.name}: {errors[0]}; see {log}")
    return mag, gds, lef
