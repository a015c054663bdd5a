"""Runs a specification bench (benches/NAME.sp) on a netlist of our choice, as signoff renders it.

The deck keeps its sources, loads and measures. Its title and .end give way to our own title, the
kit's models, the corner's temperature and the parameters vdd, slew and cload, and the netlist is
included. ngspice runs the result once in batch mode in its own folder, and every "name = number"
line of its log is a figure. A deck that holds its own models, cell, temperature or vdd, slew or
cload is refused rather than edited, so that the runner and signoff simulate the same circuit. The
deck names each net on the cell after the pin that it meets (xdut a vgnd vnb vpb vpwr y ne_inv_1),
so the netlist's ports can be held to the deck's nodes.
"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from .spice import ERROR, SpiceError, model_lines, subckt_ports

PARAMETERS = ("vdd", "slew", "cload")
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")
TIMEOUT = 600

FIGURE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!|(\w+)\s*=\s*failed\s*$)", re.I)
MORE_ERRORS = re.compile(r"interrupted due to error|is not a valid .* line, ignored|^Warning from checkvalid|"
                         r"^Warning: (upper|lower) limit|^Warning : IC on non-existent node", re.I)


class BenchError(SpiceError):
    pass


def deck_lines(deck):
    """The deck's lines with continuations joined, less its title and .end."""
    path = Path(deck)
    if not path.is_file():
        raise BenchError(f"no bench deck at {path}")
    lines = re.sub(r"\n\+", " ", path.read_text(errors="replace")).split("\n")
    if lines[0].startswith("."):
        raise BenchError(f"{path} has no title line")
    return [line for line in lines[1:] if line.strip().lower() != ".end"]


def instance_nodes(lines, cell, deck):
    """The nodes of the deck's one instance of the cell."""
    found = []
    for line in lines:
        words = re.split(r"\s+\S+\s*=", line.strip())[0].split()
        if len(words) > 2 and words[0][0] in "xX" and words[-1].lower() == cell.lower():
            found.append(words[1:-1])
    if len(found) != 1:
        raise BenchError(f"{deck} instantiates {cell} {len(found)} times, not once")
    return found[0]


def measure_names(lines):
    """The names of the deck's .meas lines and of the meas commands in its .control block."""
    names, control = [], False
    for line in lines:
        word = line.strip().split()[0].lower() if line.strip() else ""
        if word in (".control", ".endc"):
            control = word == ".control"
        elif (match := re.match(r"\s*(\.)?meas\w*\s+\w+\s+(\w+)", line, re.I)) and (match.group(1) or control):
            names.append(match.group(2).lower())
    return names


def check_deck(lines, cell, deck):
    """Refuse what signoff would replace: the deck's own models, cells, temperature and parameters."""
    for line in lines:
        word = line.strip().split()[0].lower() if line.strip() else ""
        if word in (".lib", ".include", ".inc"):
            raise BenchError(f"{deck}: '{line.strip()}': the models and the netlist are the runner's")
        if word == ".temp":
            raise BenchError(f"{deck}: '{line.strip()}': the temperature is the corner's")
        if word == ".subckt" and line.split()[1:2] == [cell]:
            raise BenchError(f"{deck} defines {cell} itself")
        if word == ".param":
            defined = {name.lower() for name in re.findall(r"(\w+)\s*=", line)}
            if defined & set(PARAMETERS):
                raise BenchError(f"{deck}: '{line.strip()}': vdd, slew and cload are the runner's")


def check_pins(netlist, cell, nodes):
    """The netlist's ports must be the deck's nodes on the cell, in the same order."""
    ports = subckt_ports(netlist, cell)
    missing = [node for node in nodes if node.lower() not in {port.lower() for port in ports}]
    if missing:
        raise BenchError(f"{netlist}: .subckt {cell} lacks the pins {', '.join(missing)}")
    if [port.lower() for port in ports] != [node.lower() for node in nodes]:
        raise BenchError(f"{netlist}: .subckt {cell} has the ports {' '.join(ports)}, "
                         f"where the bench connects {' '.join(nodes)}")


def render(deck, netlist, cell, corner, slew, cload):
    """The deck as ngspice runs it, with slew in seconds and cload in farads."""
    lines = deck_lines(deck)
    check_deck(lines, cell, deck)
    check_pins(netlist, cell, instance_nodes(lines, cell, deck))
    header = [f"* {Path(deck).stem} at {corner.name}, nest-twig bench", *model_lines(corner.process),
              ".option seed=1", f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}", f".param slew={slew:.6g}", f".param cload={cload:.6g}",
              f'.include "{Path(netlist).resolve()}"']
    return "\n".join(header + lines + [".end"]) + "\n"


def errors(log):
    """Raise on the first failed measure or ngspice error line of a log."""
    lines = log.split("\n")
    failed = [next(name for name in match.groups() if name) for match in map(FAILED_MEASURE.match, lines) if match]
    if failed:
        raise BenchError(f"the measure {failed[0]} found nothing")
    found = [line.strip() for line in lines
             if (ERROR.search(line) or MORE_ERRORS.search(line)) and not line.lstrip().startswith("ngspice")]
    if found:
        raise BenchError(f"ngspice: {found[0]}")


def figures(log, expected=()):
    """{name: value} of the log's "name = number" lines; every expected name must be there."""
    found = {}
    for line in log.split("\n"):
        match = FIGURE.match(line)
        if not match or match.group(3).strip() == "bytes.":
            continue
        if not NUMBER.fullmatch(match.group(2)) or not math.isfinite(float(match.group(2))):
            raise BenchError(f"cannot read the figure line {line.strip()!r}")
        found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in expected if name.lower() not in found]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    return found


def run(deck, netlist, cell, corner, folder, slew, cload, timeout=TIMEOUT):
    """Run the bench once and return its figures. Any ngspice error, missing figure or unread line raises."""
    if not shutil.which("ngspice"):
        raise BenchError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "run.sp").write_text(render(deck, netlist, cell, corner, slew, cload))

    # Without stdbuf a message on stderr can land in the middle of a printed number.
    command = ["ngspice", "-b", "run.sp"]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", "-eL"] + command
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(command, cwd=folder, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {timeout} s in {folder}") from None
    (folder / "run.log").write_text(done.stdout)

    try:
        errors(done.stdout)
        if done.returncode != 0:
            raise BenchError(f"ngspice exited with {done.returncode}")
        if "Doing analysis at TEMP" not in done.stdout:
            raise BenchError("the deck ran no analysis")
        return figures(done.stdout, measure_names(deck_lines(deck)))
    except BenchError as error:
        raise BenchError(f"{Path(deck).name} at {corner.name}: {error} (see {folder / 'run.log'})") from None
