#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# device_area.py: device area of each block, and an area estimate
# ----------------------------------------------------------------------------------------------------
"""Sum the drawn device area of each block's schematic: MIM capacitors (w l) apart, then MOS gate area
(W L), resistor body (w l) and the Liberty area of kit standard cells. A block not drawn yet is
estimated at 1.3 times its MIM area, for spacing in an array, plus 1.5 times the area of its standard
cells, for wiring, plus its MOS and resistor area times the ratio that gives the drawn core's own area
from its devices the same way."""
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("bias", "tgen", "phases", "mult", "integ", "comp")
DRAWN = ("mult", "integ")
LIBERTY = os.environ.get("FLOW_HOME", "/opt/orfs/flow") + "/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SCALE = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3, "": 1.0}


def length(text):
    match = re.fullmatch(r"([0-9.eE+-]+?)([unpm]?)", text)
    if not match:
        raise ValueError(f"not a length: {text}")
    return float(match[1]) * SCALE[match[2]]


def cell_areas():
    path = Path(os.path.expandvars(LIBERTY))
    if not path.is_file():
        raise SystemExit(f"device_area: {path} is missing")
    return {name: float(area) for name, area in re.findall(r"cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{[^}]*?area\s*:\s*([0-9.]+)", path.read_text())}


MIM_SPACING = 1.3
CELL_WIRING = 1.5


def block_area(path, cells):
    """MIM, standard-cell and other device area of one schematic in um2, and the count of devices."""
    mim, standard, total, count = 0.0, 0.0, 0.0, 0
    for line in Path(path).read_text().splitlines():
        words = line.split("$", 1)[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words if word in cells or word.startswith(("sg13_lv_", "cap_cmim", "rppd", "rhigh", "rsil"))), None)
        if model is None:
            continue
        if model in cells:
            standard += cells[model]
        else:
            values = dict(word.split("=", 1) for word in words if "=" in word)
            area = length(values["w"]) * length(values["l"]) * 1e12
            if model == "cap_cmim":
                mim += area
            else:
                total += area
        count += 1
    return mim, standard, total, count


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--core-um2", type=float, required=True, help="area of the drawn core (signoff's core.area_um2)")
    args = parser.parse_args()
    cells = cell_areas()
    areas = {block: block_area(ROOT / f"cells/{block}.spice", cells) for block in BLOCKS}
    drawn_mim = sum(areas[block][0] for block in DRAWN)
    drawn_other = sum(areas[block][2] for block in DRAWN)
    ratio = (args.core_um2 - MIM_SPACING * drawn_mim - CELL_WIRING * sum(areas[block][1] for block in DRAWN)) / drawn_other
    print(f"drawn core: {args.core_um2:.0f} um2 against {drawn_mim:.0f} um2 of MIM and {drawn_other:.0f} um2 of other devices, "
          f"ratio {ratio:.2f}")
    print(f"{'block':<8} {'devices':>7} {'MIM um2':>8} {'cells um2':>10} {'MOS, R um2':>11} {'estimate um2':>13}")
    undrawn = 0.0
    for block, (mim, standard, other, count) in areas.items():
        estimate = MIM_SPACING * mim + CELL_WIRING * standard + ratio * other
        undrawn += 0 if block in DRAWN else estimate
        print(f"{block:<8} {count:>7} {mim:>8.0f} {standard:>10.0f} {other:>11.0f} {'drawn' if block in DRAWN else f'{estimate:.0f}':>13}")
    print(f"channel estimate: {args.core_um2 + undrawn:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
