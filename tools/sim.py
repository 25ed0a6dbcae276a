#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# sim.py: run one deck at one corner outside signoff
# ----------------------------------------------------------------------------------------------------
"""Design runs of a bench deck at a corner of signoff/dolir.limits.toml.

The header matches the one that signoff writes: the kit's corner sections, the seed, the temperature and
the corner's parameters. Includes of the deck are made absolute, with $PDK_ROOT filled in, so the run
folder can sit anywhere. Where DOLIR_CORE names a netlist of the drawn core (make extracted writes
build/extracted/core_own.spice), it stands in for the core's schematic.
"""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE_VARIABLE = "DOLIR_CORE"


def kit_models():
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("sim: PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice")


def corners():
    """The locked corners, and the crossings of tools/crossings.toml for design runs."""
    found = {}
    for path in (ROOT / "signoff/dolir.limits.toml", ROOT / "tools/crossings.toml"):
        found |= {corner["name"]: corner for corner in tomllib.loads(path.read_text())["corner"]}
    return found


def options():
    """The [spice] options of signoff/dolir.toml, which signoff puts on its seed line."""
    return tomllib.loads((ROOT / "signoff/dolir.toml").read_text()).get("spice", {}).get("options", "")


def header(corner, seed=None):
    end = "_mismatch" if seed else ""
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}", "RES": f"res_{corner.get('res', 'typ')}{end}",
                "CAP": f"cap_{corner.get('cap', 'typ')}{end}", "HBT": f"hbt_{corner.get('hbt', 'typ')}{end}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {kit_models()}/models/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".option seed={seed or 1} {options()}", f".temp {corner['temp']}"]
    return lines


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted((kit_models() / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def body(deck):
    """The deck without its title and .end, with includes made absolute and $ROOT filled in."""
    lines = deck.read_text().replace("$ROOT", str(ROOT)).split("\n")[1:]

    def absolute(match):
        path = Path(os.path.expandvars(match[2]))
        if not path.is_absolute():
            path = deck.parent / path if (deck.parent / path).exists() else ROOT / path
        return f"{match[1]}{path.resolve()}"

    lines = [re.sub(r"""(?i)^(\.include\s+['"]?)([^'"\s]+)""", absolute, line) for line in lines]
    lines = [line for line in lines if line.strip().lower() != ".end"]
    netlist = drawn_netlist()
    return drawn_core(lines, netlist) if netlist else lines


def drawn_netlist():
    """The netlist of the drawn core that DOLIR_CORE names, or None where it is not set."""
    if not os.environ.get(CORE_VARIABLE):
        return None
    netlist = Path(os.environ[CORE_VARIABLE]).resolve()
    if not netlist.is_file():
        raise SystemExit(f"sim: {CORE_VARIABLE} names no file: {netlist}")
    return netlist


def flat_names(lines):
    """Inner nets of the drawn core as an extraction names them: flat, so xinteg.ga becomes xinteg_ga."""
    return [re.sub(r"\.(xinteg|xmult)\.", r".\1_", line) for line in lines]


def drawn_or_schematic(cell):
    """A leaf cell's netlist: the drawn core's from DOLIR_CORE where it is set, else the schematic."""
    netlist = drawn_netlist() if cell == "core" else None
    return (netlist or ROOT / "cells" / f"{cell}.spice").read_text()


def drawn_core(lines, netlist):
    """The drawn core's netlist in place of its schematic, inner nets renamed as an extraction names them."""
    schematic = str((ROOT / "cells/core.spice").resolve())
    lines = [f".include {netlist}" if line.strip() == f".include {schematic}" else line for line in lines]
    return flat_names(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--seed", type=int, help="draw mismatch with this seed")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, after the corner's")
    parser.add_argument("--dir", type=Path, help="run folder (default build/sim/DECK/CORNER)")
    args = parser.parse_args()

    corner = corners()[args.corner]
    folder = args.dir or ROOT / "build/sim" / args.deck.stem / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)

    params = [("vdd", corner["vdd"]), *corner.get("params", {}).items(), *(item.split("=", 1) for item in args.param)]
    text = [f"* {args.deck.stem} at {args.corner}", *header(corner, args.seed), *body(args.deck.resolve())]
    text += [f".param {name}={value}" for name, value in params]
    (folder / "run.sp").write_text("\n".join(text) + "\n.end\n")

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OPENBLAS_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr[-4000:])
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
