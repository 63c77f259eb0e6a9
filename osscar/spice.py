"""Decks for ngspice at a sign-off corner, run in the bench's own folder."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimulationError(RuntimeError):
    """ngspice failed, or left out a figure or file that was asked for."""


@dataclass(frozen=True)
class Corner:
    """The corner that signoff hands a command bench, read from its environment."""

    name: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                   "SIGNOFF_VDD", "SIGNOFF_TEMP") if not os.environ.get(key)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        return cls(os.environ.get("SIGNOFF_CORNER", "unnamed"),
                   Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_TEMP"]))

    def header_text(self, vdd=None, temp=None):
        """The corner's header, with supply and temperature replaced where asked.

        The trim search runs at the corner's process but at 1.2 V and 27 C, as a
        wafer tester would, so it rewrites the .temp and vdd lines only.
        """
        text = self.header.read_text()
        if vdd is not None:
            text, count = re.subn(r"(?im)^\.param\s+vdd\s*=.*$", f".param vdd={vdd}", text)
            if count != 1:
                raise SimulationError("header has no single .param vdd line")
        if temp is not None:
            text, count = re.subn(r"(?im)^\.temp\s+.*$", f".temp {temp}", text)
            if count != 1:
                raise SimulationError("header has no single .temp line")
        return text


def run(corner, name, body, vdd=None, temp=None, files=()):
    """Write NAME.sp in the corner's folder, run it, and return its printed figures.

    body is the deck below the title, without models or cells. Every file named in
    files must exist after the run; the figures are the 'name = number' lines.
    A transient that stops on a too-small timestep is run once more with Gear
    integration, which the kit's MOS models need now and then. The option goes
    last, so that it overrides the bench parts' own.
    """
    try:
        return _run(corner, name, body, vdd, temp, files)
    except TimestepError:
        print(f"{name}: timestep too small, run again with Gear integration")
        return _run(corner, f"{name}_gear", body + "\n.option method=gear", vdd, temp, files)


class TimestepError(SimulationError):
    """The transient stopped on a too-small timestep."""


def _run(corner, name, body, vdd, temp, files):
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / f"{name}.header.spice"
    header.write_text(corner.header_text(vdd, temp))
    deck = folder / f"{name}.sp"
    deck.write_text(f"{name}\n.include {header}\n.include {corner.netlist}\n{body}\n.end\n")
    for stale in files:
        (folder / stale).unlink(missing_ok=True)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, env=_environment())
    text = log.read_text(errors="replace")
    if "imestep too small" in text:
        raise TimestepError(f"{deck}: timestep too small; see {log}")
    if result.returncode != 0:
        raise SimulationError(f"{deck} ended with code {result.returncode}; see {log}")
    for pattern in ("Error:", "error:", "Timestep too small", "timestep too small",
                    "simulation(s) aborted", "Simulation interrupted"):
        if pattern in text:
            raise SimulationError(f"{deck}: '{pattern}' in {log}")
    for wanted in files:
        if not (folder / wanted).is_file():
            raise SimulationError(f"{deck} did not write {wanted}")
    return figures(text)


def figures(text):
    """The 'name = number' lines of a log, the last value of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read_columns(path, names):
    """Columns of an ngspice wrdata file: time, then one vector for each name.

    wrdata repeats the scale before every vector, so the file has two columns a
    name; the scale of the first is kept and the others are checked against it.
    """
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path} has {data.shape[1]} columns, expected {2 * len(names)}")
    scale = data[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(data[:, 2 * index], scale):
            raise SimulationError(f"{path}: scales of the columns differ")
    return scale, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def _environment():
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment.setdefault("PDK", "ihp-sg13g2")
    environment["ROOT"] = str(ROOT)
    return environment


def print_figures(values):
    """Print figures in the form that signoff reads."""
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
