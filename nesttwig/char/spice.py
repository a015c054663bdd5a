"""One ngspice session per cell and corner.

ngspice runs in pipe mode: the deck with the kit's models and the extracted cell is parsed once,
and each trial is sent as `alter` lines, a `tran` and a `wrdata`, followed by an echoed marker
that closes the batch. Any error line in a batch fails it.
"""

import math
import os
import re
import shlex
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import Waves

STEP_CAP = 5e-12
ERROR = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|no such command|"
                   r"could not find a valid modelname|unable to open|is not a valid|undefined parameter|"
                   r"too (few|many) parameters for subcircuit|unknown subckt|singular matrix|gmin stepping failed",
                   re.I)
SUPPLY_LEVELS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_corners(path):
    """The corners of the locked specification file."""
    try:
        entries = tomllib.loads(Path(path).read_text())["corner"]
        return [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])) for entry in entries]
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read the corners of {path}: {error}") from None


def kit_path(relative):
    """A file or folder of the kit, which must exist."""
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "", "sky130A", relative)
    if not root or not path.exists():
        raise SpiceError(f"no {relative} at {path} (PDK_ROOT must hold sky130A)")
    return path


def models_path():
    return kit_path("libs.tech/combined/sky130.lib.spice")


def model_lines(process, library=None):
    """The deck lines that load the kit's models for a process corner.

    These are the corner section's own lines rather than a `.lib` line, because ngspice reads every
    section of a library that `.lib` names, and that took most of a session's parsing time."""
    return library_section(Path(library) if library else models_path(), process, ())


def library_section(path, section, open_sections):
    """The lines between `.lib SECTION` and `.endl` with each include made absolute and each nested
    `.lib FILE SECTION` expanded in its place."""
    path = path.resolve()
    where = f"section {section} of {path}"
    key = (path, section.lower())
    if key in open_sections:
        raise SpiceError(f"{where} includes itself through nested .lib lines")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise SpiceError(f"cannot read {where}: {error.strerror}") from None

    # the section's own lines
    body = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.lower().split()
        if body is None:
            if words[:1] == [".lib"] and words[1:] == [section.lower()]:
                body = []
        elif words[:1] == [".endl"]:
            if words[1:] not in ([], [section.lower()]):
                raise SpiceError(f"{where} has no .endl before line {number}, which closes {words[1]}")
            break
        else:
            body.append((number, line))
    else:
        if body is None:
            raise SpiceError(f"{path} has no section {section}")
        raise SpiceError(f"{where} has no .endl")

    lines = []
    for number, line in body:
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword in (".include", ".inc"):
            target = path.parent / dot_words(line, 1, where, number)[0]
            if not target.is_file():
                raise SpiceError(f"{where}: line {number} includes {target}, which is no file")
            lines.append(f'.include "{target.resolve()}"')
        elif keyword == ".lib":
            target, nested = dot_words(line, 2, where, number)
            lines += library_section(path.parent / target, nested, open_sections + (key,))
        elif keyword and not keyword.startswith("*"):
            lines.append(line)
    return lines


def dot_words(line, count, where, number):
    """The words after a dot command, quoted or bare; there must be count of them."""
    try:
        words = shlex.split(line)[1:]
    except ValueError:
        words = []
    if len(words) != count or not all(words):
        raise SpiceError(f"{where}: line {number} is unreadable: {line.strip()}")
    return words


def subckt_ports(netlist, cell):
    """The port order of the cell's .subckt line."""
    path = Path(netlist)
    if not path.is_file():
        raise SpiceError(f"no netlist of {cell} at {path}")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    match = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.I | re.M)
    if not match:
        raise SpiceError(f"{path} holds no .subckt {cell}")
    if not re.search(r"^\s*\.ends\b", text[match.end():], re.I | re.M):
        raise SpiceError(f"{path}: .subckt {cell} has no .ends")
    ports = [word for word in match.group(1).split() if "=" not in word]
    if not ports:
        raise SpiceError(f"{path}: .subckt {cell} has no ports")
    return ports


def node(port):
    return re.sub(r"\W", "_", port.lower())


def pwl(points):
    return " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)


@dataclass
class Bench:
    """The cell in its fixture: supplies, input sources, and on each output a sense source, a load and a pull."""
    cell: str
    netlist: Path
    corner: Corner
    inputs: list
    outputs: list
    models: list = None             # deck lines in place of model_lines, to compare ways of loading

    def __post_init__(self):
        self.ports = subckt_ports(self.netlist, self.cell)
        missing = [pin for pin in self.inputs + self.outputs if pin not in self.ports]
        if missing:
            raise SpiceError(f"{self.netlist}: .subckt {self.cell} lacks the pins {', '.join(missing)}")
        strangers = [port for port in self.ports if port not in self.inputs + self.outputs and port not in SUPPLY_LEVELS]
        if strangers:
            raise SpiceError(f"{self.netlist}: ports {', '.join(strangers)} are neither pins nor supplies")
        self.supplies = {port: SUPPLY_LEVELS[port] * self.corner.vdd for port in self.ports if port in SUPPLY_LEVELS}

    def deck(self):
        vdd = self.corner.vdd
        lines = [f"* {self.cell} at {self.corner.name}, nest-twig characterisation",
                 *(self.models or model_lines(self.corner.process)),
                 f".temp {self.corner.temp:g}", f".param vdd={vdd:g}", f'.include "{Path(self.netlist).resolve()}"']
        lines += [f"v{node(port)} {node(port)} 0 {volts:g}" for port, volts in self.supplies.items()]
        lines += [f"v{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in self.inputs]
        for pin in self.outputs:
            out = node(pin)
            lines += [f"vsense_{out} {out} {out}_load 0", f"cload_{out} {out}_load 0 1f",
                      f"vgpull_{out} gpull_{out} 0 pwl(0 0 1 0)", f"vtpull_{out} tpull_{out} 0 pwl(0 0 1 0)",
                      f"bpull_{out} {out}_load 0 i=v(gpull_{out})*(v({out}_load)-v(tpull_{out}))"]
        lines += [f"xdut {' '.join(node(port) for port in self.ports)} {self.cell}",
                  ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17", ".end"]
        return "\n".join(lines) + "\n"

    def probes(self):
        """(names of the wrdata columns, the vectors to write)."""
        volts = [node(pin) for pin in self.inputs + self.outputs]
        sources = [f"v{node(port)}" for port in self.supplies] + [f"v{node(pin)}" for pin in self.inputs]
        sources += [f"vsense_{node(pin)}" for pin in self.outputs]
        return volts, sources


class Session:
    """ngspice in pipe mode, in its own run folder, on one thread."""

    def __init__(self, bench, folder, step_cap=STEP_CAP):
        if not shutil.which("ngspice"):
            raise SpiceError("ngspice is not on PATH")
        self.bench, self.folder, self.step_cap = bench, Path(folder), step_cap
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        deck = self.folder / "bench.sp"
        deck.write_text(bench.deck())
        self.log = (self.folder / "session.log").open("w")
        command = ["ngspice", "-p", deck.name]
        if shutil.which("stdbuf"):
            command = ["stdbuf", "-oL", "-eL"] + command
        env = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(command, cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1, env=env)
        self.batches = 0
        self.runs = 0
        try:
            self.send(["set wr_singlescale", "set wr_vecnames", "option numdgt=10"])
        except SpiceError:
            self.close()
            raise

    def send(self, commands):
        """Run commands; returns ngspice's output lines. An error line or an early exit fails."""
        self.batches += 1
        marker = f"@@batch {self.batches} done"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SpiceError(f"ngspice has stopped; see {self.log.name} in {self.folder}") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            self.log.flush()
            raise SpiceError(f"ngspice stopped before the end of batch {self.batches}; see {self.folder / 'session.log'}")
        errors = [line.strip() for line in lines if ERROR.search(line) and not line.lstrip().startswith("ngspice")]
        if errors:
            self.log.flush()
            raise SpiceError(f"ngspice at {self.bench.corner.name}: {errors[0]} (see {self.folder / 'session.log'})")
        return lines

    def transient(self, sources, loads, stop):
        """One transient. sources maps a source name to its PWL points; loads maps an output to farads."""
        self.runs += 1
        volts, currents = self.bench.probes()
        data = f"run{self.runs}.txt"
        commands = [f"alter @{name}[pwl] = [ {pwl(points)} ]" for name, points in sources.items()]
        commands += [f"alter cload_{node(pin)} = {farads:.6e}" for pin, farads in loads.items()]
        commands += [f"tran {self.step_cap / 20:.4e} {stop:.6e} 0 {self.step_cap:.4e}",
                     f"wrdata {data} " + " ".join([f"v({name})" for name in volts] + [f"i({name})" for name in currents]),
                     "destroy all"]
        self.send(commands)
        return read_waves(self.folder / data, volts, currents, stop)

    def operating_point(self, levels):
        """Static currents out of every source with inputs at the given volts: {source: amps}.

        Every pull is switched off first, since a pull left on by the last transient would feed
        the output from outside the cell."""
        commands = [f"alter @v{node(pin)}[pwl] = [ 0 {volts:g} 1 {volts:g} ]" for pin, volts in levels.items()]
        commands += [f"alter @vgpull_{node(pin)}[pwl] = [ 0 0 1 0 ]" for pin in self.bench.outputs]
        _, currents = self.bench.probes()
        commands += ["op"] + [f"print i({name})" for name in currents] + ["destroy all"]
        return printed_currents(self.send(commands), currents)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except (BrokenPipeError, OSError):
                pass
            self.process.stdin.close()
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def printed_currents(lines, names):
    """{source: amps out of its + terminal} from ngspice's `print i(source)` lines."""
    found = {}
    for line in lines:
        match = re.match(r"\s*i\((\S+)\)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                amps = float(match.group(2))
            except ValueError:
                amps = float("nan")
            if not math.isfinite(amps):
                raise SpiceError(f"ngspice printed {line.strip()!r}")
            found[match.group(1).lower()] = -amps
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SpiceError(f"the operating point gave no current for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def read_waves(path, volts, currents, stop):
    """A wrdata file of one scale column and the named vectors."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path.name}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    wanted = [f"v({name})" for name in volts] + [f"i({name})" for name in currents]
    if [word.lower() for word in header[1:]] != [word.lower() for word in wanted]:
        raise SpiceError(f"{path.name} has the columns {header}, not {wanted}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise SpiceError(f"{path.name} holds a word that is no number") from None
    if data.ndim != 2 or data.shape[1] != 1 + len(wanted) or len(data) < 3:
        raise SpiceError(f"{path.name} holds no whole table")
    if not np.isfinite(data).all() or data[-1, 0] < stop * 0.9999:
        raise SpiceError(f"{path.name}: the run did not reach {stop:.4g} s")
    path.unlink()
    columns = data.T
    return Waves(columns[0], dict(zip(volts, columns[1:1 + len(volts)])), dict(zip(currents, columns[1 + len(volts):])))
