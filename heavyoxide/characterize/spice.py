"""ngspice decks of the characteriser: one process, one folder, many transients."""
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from ..rules import KIT, kit_root
from .measure import MeasureError, Wave

# Transient options: tight for tables and charge, looser for pass or fail runs of the constraint searches
OPTIONS = "noinit klu method=gear reltol=1e-4 chgtol=1e-16 trtol=3 abstol=1e-12"
SEARCH_OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 abstol=1e-12"
FAILURES = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|no such (vector|device)|"
                      r"unknown (parameter|subckt)|could not find", re.IGNORECASE | re.MULTILINE)


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Transient:
    """One transient: input waveforms as (time, volts) points, loads in farad, stop and step in seconds."""
    name: str
    inputs: dict
    loads: dict
    stop: float
    step: float = 5e-12
    maximum: float = 5e-11


@dataclass
class Deck:
    cell: str
    ports: list
    corner: Corner
    netlist: Path
    transients: list = field(default_factory=list)
    options: str = OPTIONS
    initial: dict = field(default_factory=dict)       # inner net: volts held through the operating point

    def inputs(self):
        names = []
        for transient in self.transients:
            names += [name for name in transient.inputs if name not in names]
        return names

    def outputs(self):
        names = []
        for transient in self.transients:
            names += [name for name in transient.loads if name not in names]
        return names

    def vectors(self):
        return [f"v({n.lower()})" for n in self.inputs() + self.outputs()] + \
               ["i(vvdd)"] + [f"i(v{n.lower()})" for n in self.inputs()]

    def names(self):
        return self.inputs() + self.outputs() + ["IVDD"] + [f"I{n}" for n in self.inputs()]

    def text(self):
        corner, vectors = self.corner, " ".join(self.vectors())
        lines = [f"* {self.cell} at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C",
                 f".lib cornerMOShv.lib mos_{corner.process}",
                 ".option seed=1",
                 f".temp {corner.temp:g}",
                 f'.include "{self.netlist}"',
                 f"xdut {' '.join(p.lower() for p in self.ports)} {self.cell}",
                 *(f".ic v(xdut.{net.lower()})={volts:g}" for net, volts in sorted(self.initial.items())),
                 f"vvdd vdd 0 {corner.vdd:g}",
                 "vvss vss 0 0"]
        lines += [f"v{n.lower()} {n.lower()} 0 pwl(0 0 1 0)" for n in self.inputs()]
        lines += [f"c{n.lower()} {n.lower()} 0 1f" for n in self.outputs()]
        lines += [f".option {self.options}", ".control", "set wr_singlescale", f"save {vectors}"]
        for transient in self.transients:
            for name in self.inputs():
                points = transient.inputs.get(name, [(0.0, 0.0)])
                pairs = " ".join(f"{t:.6g} {v:.6g}" for t, v in points + [(1.0, points[-1][1])])
                lines.append(f"alter @v{name.lower()}[pwl] = [ {pairs} ]")
            for name in self.outputs():
                lines.append(f"alter c{name.lower()} = {transient.loads.get(name, 1e-18):.6g}")
            lines.append(f"tran {transient.step:.6g} {transient.stop:.6g} 0 {transient.maximum:.6g}")
            lines.append(f"wrdata {transient.name}.txt {vectors}")
            lines.append("destroy all")
        lines += [".endc", ".end", ""]
        return "\n".join(lines)


def inner_nets(netlist):
    """Nets of a flat cell netlist that are not its ports: every net of its devices and capacitors."""
    path = Path(netlist)
    if not path.is_file():
        raise SpiceError(f"no netlist {path}")
    ports, nets = None, set()
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            ports = words[2:]
        elif head[0] in "xm":
            terminals = [word for word in words[1:] if "=" not in word][:-1]
            if len(terminals) != 4:
                raise SpiceError(f"{path}: {words[0]} is not a four-terminal device")
            nets.update(terminals)
        elif head[0] in "cr":
            nets.update(words[1:3])
    if ports is None:
        raise SpiceError(f"{path}: no .subckt line")
    return sorted(nets - set(ports) - {"0"})


def spiceinit(folder):
    """The kit's .spiceinit, which loads the OSDI models, held to one thread."""
    source = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise SpiceError(f"the kit has no {source}")
    text = source.read_text() + "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(text)


def execute(command, folder, environment, log="deck.log"):
    """(exit code, CPU seconds of the process) of a command run in folder, its output in the log file there."""
    with open(Path(folder) / log, "w") as log:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    # reaped here for its usage, so Popen must not wait for it again
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run(deck, folder):
    """(one Wave per transient by name, CPU seconds of ngspice) of the deck run in its own folder."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if not Path(deck.netlist).is_file():
        raise SpiceError(f"no netlist {deck.netlist}")
    if not shutil.which("ngspice"):
        raise SpiceError("ngspice is not installed")
    spiceinit(folder)
    (folder / "deck.sp").write_text(deck.text())
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    returncode, seconds = execute(["ngspice", "-b", "deck.sp"], folder, environment)
    log = (folder / "deck.log").read_text(errors="replace")
    if returncode != 0:
        raise SpiceError(f"ngspice exited with {returncode} in {folder}")
    failure = FAILURES.search(log)
    if failure:
        raise SpiceError(f"ngspice in {folder}: {failure.group(0).strip()}")
    waves = {}
    for transient in deck.transients:
        try:
            waves[transient.name] = Wave.read(folder / f"{transient.name}.txt", deck.names())
        except MeasureError as error:
            raise SpiceError(f"{folder}: {error}") from None
    return waves, seconds
