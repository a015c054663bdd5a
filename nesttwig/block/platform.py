"""Write our OpenROAD-flow-scripts platform into the build folder. The flow scripts and config.mk
come from block/platform, with the Liberty's three-state cells added to config.mk. The technology LEF is sky130hd's with our site added and the li1, met1
and met2 pitches of our tracks, and the cell LEF, Liberty and GDS are the ones just built. Nothing
under $FLOW_HOME is changed.
Usage: python -m nesttwig.block.platform [--build DIR] CELL ...
"""

import argparse
import os
import re
import shutil
import sys
from pathlib import Path

from nesttwig.char import liberty

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ROOT / "block" / "platform"
SKY130HD = Path("platforms") / "sky130hd"

# (layer, pitch, offset) in um, from the template's tracks
PITCHES = (("li1", "0.48", "0.24"), ("met1", "0.37", "0.185"), ("met2", "0.48", "0.24"))
CORNERS = ("tt_025C_3v30", "ss_100C_3v00")


class PlatformError(Exception):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME", "")
    if not home:
        raise PlatformError("FLOW_HOME is not set")
    folder = Path(home) / SKY130HD
    if not folder.is_dir():
        raise PlatformError(f"no sky130hd platform under FLOW_HOME: {folder}")
    return Path(home)


def lef_body(text, path):
    """The MACRO and SITE statements of a LEF file, without its header and END LIBRARY."""
    start = re.search(r"^\s*(MACRO|SITE)\s", text, re.MULTILINE)
    end = re.search(r"^\s*END\s+LIBRARY\b", text, re.MULTILINE)
    if start is None or end is None or end.start() < start.start():
        raise PlatformError(f"{path}: no MACRO or SITE before END LIBRARY")
    return text[start.start():end.start()].rstrip() + "\n"


def technology_lef(tlef, site):
    """sky130hd's technology LEF with our site and our track pitches."""
    text = tlef.read_text()
    for layer, pitch, offset in PITCHES:
        block = re.search(rf"^LAYER {layer}\n.*?^END {layer}\n", text, re.MULTILINE | re.DOTALL)
        if block is None:
            raise PlatformError(f"{tlef}: no LAYER {layer}")
        body, count = re.subn(r"^\s*PITCH [^;]*;\n\s*OFFSET [^;]*;\n", f"  PITCH {pitch} ;\n  OFFSET {offset} ;\n",
                              block.group(0), count=1, flags=re.MULTILINE)
        if count != 1:
            raise PlatformError(f"{tlef}: no PITCH and OFFSET in LAYER {layer}")
        text = text[:block.start()] + body + text[block.end():]
    end = re.search(r"^END LIBRARY\b", text, re.MULTILINE)
    if end is None:
        raise PlatformError(f"{tlef}: no END LIBRARY")
    return text[:end.start()] + "# nest-twig row site\n" + lef_body(site.read_text(), site) + "\n" + text[end.start():]


def klayout_tech(lyt, name):
    """sky130hd's KLayout technology, renamed, reading our layer properties."""
    text = lyt.read_text()
    text, count = re.subn(r"<layer-properties_file>[^<]*</layer-properties_file>",
                          f"<layer-properties_file>{name}.lyp</layer-properties_file>", text)
    if count != 1:
        raise PlatformError(f"{lyt}: no layer-properties_file")
    return re.sub(r"<base-path>[^<]*</base-path>", "<base-path></base-path>", text)


def three_state_cells(path):
    """Cells of a Liberty file with a three-state output pin."""
    try:
        library = liberty.read(path)
    except liberty.LibertyError as error:
        raise PlatformError(str(error)) from None
    return sorted(cell.name for cell in library.all("cell") if any("three_state" in pin.attributes for pin in cell.all("pin")))


def write(build, cells):
    build = Path(build)
    home = flow_home()
    hd = home / SKY130HD
    out = build / "platform"
    if out.exists():
        shutil.rmtree(out)
    for folder in ("lef", "lib", "gds"):
        (out / folder).mkdir(parents=True)

    # flow scripts
    for source in sorted(SOURCES.iterdir()):
        shutil.copy(source, out / source.name)
    for name in ("setRC.tcl", "rcx_patterns.rules", "sky130hd.lyp"):
        shutil.copy(hd / name, out / name.replace("sky130hd", "ne"))
    (out / "ne.lyt").write_text(klayout_tech(hd / "sky130hd.lyt", "ne"))

    # views
    site = build / "lef" / "ne_site.lef"
    for path in (site, *(build / "lef" / f"{cell}.lef" for cell in cells), *(build / "gds" / f"{cell}.gds" for cell in cells)):
        if not path.is_file():
            raise PlatformError(f"missing view: {path}")
    (out / "lef" / "ne.tlef").write_text(technology_lef(hd / "lef" / "sky130_fd_sc_hd.tlef", site))
    merged = ["VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"]
    merged += [lef_body((build / "lef" / f"{cell}.lef").read_text(), f"{cell}.lef") + "\n" for cell in cells]
    (out / "lef" / "ne_cells.lef").write_text("".join(merged) + "END LIBRARY\n")
    for cell in cells:
        shutil.copy(build / "gds" / f"{cell}.gds", out / "gds" / f"{cell}.gds")
    for corner in CORNERS:
        lib = build / "lib" / f"ne_{corner}.lib"
        if not lib.is_file():
            raise PlatformError(f"missing view: {lib}")
        shutil.copy(lib, out / "lib" / lib.name)

    # the hooks that keep every driver of a bus through the floorplan step
    drivers = three_state_cells(out / "lib" / f"ne_{CORNERS[0]}.lib")
    with open(out / "config.mk", "a") as config:
        config.write(f"export THREE_STATE_CELLS = {' '.join(drivers)}\n")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nesttwig.block.platform", description=__doc__.splitlines()[0])
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)
    try:
        out = write(args.build, args.cells)
    except PlatformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
