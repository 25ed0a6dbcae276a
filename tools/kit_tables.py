#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# kit_tables.py: gm/ID and inverter-delay tables from kit sweeps
# ----------------------------------------------------------------------------------------------------
"""Sweep sg13_lv_nmos and sg13_lv_pmos and an own inverter in ngspice, and write tables/*.csv."""
import argparse
import concurrent.futures
import os
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

ROOT = sim.ROOT
LENGTHS_UM = (0.13, 0.2, 0.5, 1.0)
WIDTH_UM = 10.0
INVERTER_SIZES = (1, 2, 4, 8)
UNIT_NMOS_UM, UNIT_PMOS_UM = 0.5, 1.0
DELAY_CORNERS = ("typ", "slow_hot", "fast_cold")


def run(deck_lines, corner):
    with tempfile.TemporaryDirectory(prefix="kit_tables_") as folder:
        folder = Path(folder)
        sim.spiceinit(folder)
        text = [f"* kit table at {corner}", *sim.header(sim.corners()[corner]), f".param vdd={sim.corners()[corner]['vdd']}", *deck_lines, ".end"]
        (folder / "run.sp").write_text("\n".join(text) + "\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
        if done.returncode != 0 or "rror" in done.stdout:
            raise RuntimeError(f"ngspice failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        return [line.split()[1:] for line in done.stdout.split("\n") if line.startswith("row ")]


# ----------------------------------------------------------------------------------------------------
# MOS sweeps
# ----------------------------------------------------------------------------------------------------

def mos_deck(kind, length, vds):
    sign = 1 if kind == "nmos" else -1
    device = f"@n.xm.nsg13_lv_{kind}"
    return [
        f"vd d 0 {sign * vds}",
        "vg g 0 0",
        f"xm d g 0 0 sg13_lv_{kind} w={WIDTH_UM}u l={length}u ng=1",
        ".control",
        "let v = 0.1",
        "while v < 1.201",
        f"  alter vg dc = {sign} * v",
        "  op",
        *(f"  let {name} = abs({device}[{name}])" for name in ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth")),
        '  echo "row $&v $&ids $&gm $&gds $&cgg $&cgsol $&cgdol $&vth"',
        "  let v = v + 0.025",
        "end",
        ".endc",
    ]


def mos_table(corner):
    jobs = [(kind, length, vds) for kind in ("nmos", "pmos") for length in LENGTHS_UM for vds in (0.6, 0.07)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=os.cpu_count()) as pool:
        results = list(pool.map(lambda job: run(mos_deck(*job), corner), jobs))
    rows = []
    for (kind, length, vds), points in zip(jobs, results):
        for vgs, ids, gm, gds, cgg, cgsol, cgdol, vth in (map(float, point) for point in points):
            if ids < 1e-12:
                continue
            ctotal = cgg + cgsol + cgdol
            rows.append([kind, length, vds, vgs, vgs - vth, ids / WIDTH_UM * 1e6, gm / ids, gds / ids, gds / WIDTH_UM * 1e6,
                         gm / (6.283185 * ctotal) * 1e-9, ctotal / WIDTH_UM * 1e15])
    names = ["device", "l_um", "vds_v", "vgs_v", "vov_v", "id_ua_per_um", "gm_id_per_v", "gds_id_per_v", "gds_us_per_um",
             "ft_ghz", "cgg_ff_per_um"]
    return names, rows


# ----------------------------------------------------------------------------------------------------
# Inverter delay
# ----------------------------------------------------------------------------------------------------

def inverter_deck(size, fanout, vdd):
    wn, wp = UNIT_NMOS_UM * size, UNIT_PMOS_UM * size
    junction = lambda w: f"as={w * 0.34:.4g}p ad={w * 0.34:.4g}p ps={2 * (w + 0.34):.4g}u pd={2 * (w + 0.34):.4g}u"  # noqa: E731
    lines = [
        ".subckt inverter a y vdd vss",
        f"xn y a vss vss sg13_lv_nmos w={wn}u l=0.13u ng=1 {junction(wn)}",
        f"xp y a vdd vdd sg13_lv_pmos w={wp}u l=0.13u ng=1 {junction(wp)}",
        ".ends",
        "vdd vdd 0 {vdd}",
        "vin in 0 pulse(0 {vdd} 0.2n 30p 30p 1n 2n)",
        "xshape in a vdd 0 inverter",
        "xdut a y vdd 0 inverter",
        *(f"xload{index} y z{index} vdd 0 inverter" for index in range(fanout)),
        *(f"xnext{index} z{index} w{index} vdd 0 inverter" for index in range(fanout)),
        ".control",
        "tran 0.5p 2.4n",
        f"meas tran rise trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1",
        f"meas tran fall trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1",
        f"meas tran slew trig v(y) val={0.2 * vdd:.4g} rise=1 targ v(y) val={0.8 * vdd:.4g} rise=1",
        'echo "row $&rise $&fall $&slew"',
        ".endc",
    ]
    return lines


def delay_table():
    jobs = [(corner, size, fanout) for corner in DELAY_CORNERS for size in INVERTER_SIZES for fanout in (1, 4)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=os.cpu_count()) as pool:
        results = list(pool.map(lambda job: run(inverter_deck(job[1], job[2], sim.corners()[job[0]]['vdd']), job[0]), jobs))
    rows = []
    for (corner, size, fanout), points in zip(jobs, results):
        rise, fall, slew = map(float, points[0])
        rows.append([corner, size, UNIT_NMOS_UM * size, UNIT_PMOS_UM * size, fanout, rise * 1e12, fall * 1e12, (rise + fall) * 0.5e12, slew * 1e12])
    names = ["corner", "size", "wn_um", "wp_um", "fanout", "tplh_ps", "tphl_ps", "tpd_ps", "slew_20_80_ps"]
    return names, rows


def write(path, names, rows):
    lines = [f"# generated by tools/kit_tables.py from ngspice sweeps of the kit; do not edit", ",".join(names)]
    lines += [",".join(f"{value:.5g}" if isinstance(value, float) else str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "tables")
    args = parser.parse_args()
    args.out.mkdir(exist_ok=True)
    for corner in ("typ", "slow_hot", "fast_cold"):
        write(args.out / f"mos_lv_{corner}.csv", *mos_table(corner))
    write(args.out / "inverter_delay.csv", *delay_table())


if __name__ == "__main__":
    main()
