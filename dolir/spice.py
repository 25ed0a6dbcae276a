# ----------------------------------------------------------------------------------------------------
# spice.py: compose and run decks for command benches
# ----------------------------------------------------------------------------------------------------
"""Decks run from Python, under signoff (its header and netlist) or by hand (the project's own)."""
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import sim  # noqa: E402
LEAF_CELLS = ("bias", "tgen", "phases", "mult", "integ", "core", "comp")
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)")


@dataclass
class Setting:
    """Where and at which corner a command bench runs."""

    corner: str
    folder: Path
    header: str
    netlist: Path
    params: dict = field(default_factory=dict)
    environment: dict = field(default_factory=dict)
    temperature: float = 27.0
    cpu_seconds: float = 0.0


def setting(corner, folder, params):
    """Signoff's header and netlist where signoff runs the bench, else the project's own."""
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        told = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in params if f"SIGNOFF_{name.upper()}" in os.environ}
        return Setting(os.environ["SIGNOFF_CORNER"], folder, header, netlist, params | told | {"vdd": os.environ["SIGNOFF_VDD"]},
                       dict(os.environ), float(os.environ["SIGNOFF_TEMP"]))

    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sim.spiceinit(folder)
    entry = sim.corners()[corner]
    known = {"vdd": entry["vdd"], **entry.get("params", {})}
    params = known | {name: value for name, value in params.items() if value is not None}
    header = "\n".join([*sim.header(entry), *(f".param {name}={value}" for name, value in params.items())]) + "\n"
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(sim.drawn_or_schematic(name) for name in LEAF_CELLS))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    return Setting(corner, folder, header, netlist, params, environment, float(entry["temp"]))


def deck_body(path):
    """A deck's lines without title and .end, the includes of leaf cells and standard cells dropped (run()
    supplies them, as signoff does) and other includes made absolute."""
    path = Path(path)
    lines = []
    for line in path.read_text().split("\n")[1:]:
        match = re.match(r"""(?i)^\.include\s+['"]?([^'"\s]+)""", line)
        if match:
            name = Path(os.path.expandvars(match[1]))
            if (name.parent.name == "cells" and name.stem in LEAF_CELLS) or str(name) == os.path.expandvars(STDCELLS):
                continue
            if not name.is_absolute() and (path.parent / name).exists():
                line = f".include {(path.parent / name).resolve()}"
        if line.strip().lower() != ".end":
            lines.append(line)
    return lines


def drawn_names(lines, netlist):
    """Inner nets of the drawn core as an extraction names them: flat, so xinteg.ga becomes xinteg_ga."""
    if "xinteg_" not in Path(netlist).read_text():
        return lines
    return sim.flat_names(lines)


def failures(text):
    """The lines of an ngspice log that void its run.

    KLU reports a singular matrix on the first try at some operating points, which gmin or source
    stepping then solves; only a singular matrix without that recovery after it is a failure.
    """
    lines = text.split("\n")
    found = []
    for index, line in enumerate(lines):
        if not re.match(r"(?i)^\s*error\b|.*\bmeas\w*\b.*\bfailed!?\s*$|.*timestep too small|.*singular matrix|"
                        r".*simulation\(s\) aborted", line):
            continue
        if "singular matrix" in line.lower() and any(re.search(r"(?i)stepping completed", later) for later in lines[index + 1:]):
            continue
        found.append(line)
    return found


def run(setting, name, lines, minutes=30):
    """Run one deck in the setting's folder; return its printed values. Any ngspice error raises."""
    lines = drawn_names(lines, setting.netlist)
    deck = setting.folder / f"{name}.sp"
    text = [f"* {name} at {setting.corner}", setting.header.rstrip(), f".include {setting.netlist}",
            f".include {os.path.expandvars(STDCELLS)}", *lines, *(f".param {key}={value}" for key, value in setting.params.items()), ".end"]
    deck.write_text("\n".join(text) + "\n")
    before = os.times()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.folder, env=setting.environment or None,
                              capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{name}: ngspice ran out of its {minutes} minutes") from None
    after = os.times()
    setting.cpu_seconds += (after.children_user + after.children_system) - (before.children_user + before.children_system)
    (setting.folder / f"{name}.log").write_text(done.stdout + done.stderr)
    errors = failures(done.stdout + done.stderr)
    if done.returncode != 0 or errors:
        raise MeasurementError(f"{name}: ngspice failed ({done.returncode}): {'; '.join(errors[:3])}; see {setting.folder}/{name}.log")
    values = {}
    for line in done.stdout.split("\n"):
        match = VALUE.match(line.strip())
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                pass
    return values

