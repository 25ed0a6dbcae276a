#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# crossings.py: shortest block benches at the crossing corners
# ----------------------------------------------------------------------------------------------------
"""Run each block's shortest bench at the corners of tools/crossings.toml and write doc/crossings.rst.

These are design runs outside sign-off, on the schematics with the drawn core from the project's own
extracted netlist (make extracted): template at codes 0 and 7, mult_ac, az_step, window_gain, the
comparator's decision against the channel's own reset, and bit_noise at 20 mV.
"""
import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from dolir import MeasurementError, spectrum  # noqa: E402
from dolir.waveform import read_table  # noqa: E402

VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)
FOLDER = ROOT / "build/crossings"
CORE = ROOT / "build/extracted/core_own.spice"
TABLE = ROOT / "doc/crossings.rst"


def values(text):
    found = {}
    for name, word in VALUE.findall(text):
        try:
            found[name] = float(word)
        except ValueError:
            pass
    return found


def deck(corner, bench, *params):
    folder = FOLDER / corner / "_".join([bench, *(param.replace("=", "") for param in params)])
    command = [sys.executable, str(ROOT / "tools/sim.py"), str(ROOT / f"benches/{bench}.sp"), "--corner", corner, "--dir", str(folder)]
    command += [word for param in params for word in ("--param", param)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or re.search(r"(?im)^error|timestep too small", done.stdout + done.stderr):
        raise MeasurementError(f"{bench} at {corner} failed, see {folder}/run.log")
    return values(done.stdout), folder


def job(corner, name):
    """One bench at one corner: its figures, or the reason that it gave none."""
    try:
        if name.startswith("template"):
            code = name[-1]
            found, folder = deck(corner, "template", f"code={code}")
            found["peak_ghz"] = spectrum.peak_frequency(*read_table(folder / "template.txt", 2)) / 1e9
            found["early_ns"] = (found["t_centre"] - found["tap_delay1"]) * 1e9
            found["late_ns"] = (found["tap_delay2"] - found["t_centre"]) * 1e9
            return found
        if name == "bit_noise":
            folder = FOLDER / corner / "bit_noise"
            done = subprocess.run([sys.executable, "-m", "dolir.bit_noise", "--corner", corner, "--rf-mv", "20", "--dir", str(folder)],
                                  cwd=ROOT, capture_output=True, text=True)
            if done.returncode != 0:
                raise MeasurementError(done.stderr.strip().splitlines()[-1] if done.stderr.strip() else "bit_noise failed")
            return values(done.stdout)
        return deck(corner, name)[0]
    except (MeasurementError, KeyError, OSError) as error:
        return {"error": str(error)}


def rows():
    """Bounds of the specification's rows and the project's own, by name: (min, max)."""
    found = {}
    for name in ("signoff/dolir.limits.toml", "signoff/dolir.toml"):
        for row in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            found[row["name"]] = (row.get("min", float("-inf")), row.get("max", float("inf")))
    return found


ROWS = rows()
DECISION_BUDGET_NS = 2  # the comparator's share of the bit period in the timing budget
RESET_MARGIN_NS = 0.5   # decision at 1 mV to the first closing of az, azc or rst: 3 regeneration time constants at 1.08 V


def within(row, value):
    if row not in ROWS:
        raise RuntimeError(f"crossings.py: no row {row} in signoff/")
    low, high = ROWS[row]
    return low <= value <= high


# column: bench, heading, cell text, bound (None where no row bounds it)
COLUMNS = [
    ("template", "peak, GHz, codes 0 and 7", lambda r: f"{r['template0']['peak_ghz']:.2f}, {r['template7']['peak_ghz']:.2f}",
     lambda r: all(within("template_peak", r[code]["peak_ghz"]) for code in ("template0", "template7"))),
    ("template", "template in window, ns early and late", lambda r: "{:.2f}, {:.2f}".format(
        min(r[code]["early_ns"] for code in ("template0", "template7")), min(r[code]["late_ns"] for code in ("template0", "template7"))),
     lambda r: all(r[code]["early_ns"] > 0 and r[code]["late_ns"] > 0 for code in ("template0", "template7"))),
    ("mult_ac", "G, mS", lambda r: f"{r['mult_ac']['g_ms']:.2f}", None),
    ("mult_ac", "bandwidth, GHz", lambda r: f"{r['mult_ac']['bw_ghz']:.1f}", lambda r: within("mult_bw", r["mult_ac"]["bw_ghz"])),
    ("az_step", "az residue, %", lambda r: f"{r['az_step']['residue_pct']:.3f}", lambda r: within("az_settling", r["az_step"]["residue_pct"])),
    ("window_gain", "window gain", lambda r: f"{r['window_gain']['window_gain']:.2f}",
     lambda r: within("window_growth", r["window_gain"]["window_gain"])),
    ("comp_decision", "decision at 1 mV, reset after the strobe, ns; correct of 4",
     lambda r: f"{r['comp_decision']['decision_ns']:.2f}, {r['comp_decision']['reset_ns']:.2f}; {r['comp_decision']['correct']:.0f}",
     lambda r: r["comp_decision"]["decision_ns"] <= DECISION_BUDGET_NS and r["comp_decision"]["correct"] == 4
     and r["comp_decision"]["margin_ns"] >= RESET_MARGIN_NS),
    ("bit_noise", "snr at 20 mV", lambda r: f"{r['bit_noise']['snr']:.2f}", lambda r: within("snr_20mv", r["bit_noise"]["snr"])),
]
BENCHES = ["template0", "template7", "mult_ac", "az_step", "window_gain", "comp_decision", "bit_noise"]


def cell(results, corner, column):
    """The figure, with 'miss' where it is outside its bound; 'no value' where a run gave none."""
    try:
        text = column[2](results[corner])
        return text if column[3] is None or column[3](results[corner]) else f"{text} (miss)"
    except (KeyError, TypeError):
        return "no value"


def write_table(corners, results):
    lines = [
        ".. crossings.rst: generated by tools/crossings.py from its design runs; do not edit",
        "",
        "==================",
        "dolir crossings",
        "==================",
        "",
        "Each block's shortest bench was run once outside sign-off, on the schematics with the drawn core",
        "from its extracted netlist (make extracted), at corners that cross the specification's ranges",
        "(tools/crossings.toml). The table gives the figures of those runs; a",
        "figure outside the bound of its row (template_peak, mult_bw, az_settling, window_growth, the",
        f"comparator's {DECISION_BUDGET_NS} ns decision budget and its decision {RESET_MARGIN_NS} ns ahead of the reset,",
        "snr at 20 mV) is marked miss.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        *(f"     - {column[1]}" for column in COLUMNS),
    ]
    for corner in corners:
        lines += [f"   * - {corner['name']} ({corner['process']}, {corner['vdd']} V, {corner['temp']} C, passives {corner.get('res', 'typ')})"]
        lines += [f"     - {cell(results, corner['name'], column)}" for column in COLUMNS]
    failures = [f"- {corner} {bench}: {found['error']}" for corner, runs in results.items() for bench, found in runs.items() if "error" in found]
    if failures:
        lines += ["", "Runs that gave no figures:", "", *failures]
    TABLE.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--only", nargs="*", metavar="CORNER:BENCH", help="run these again and keep the other results")
    args = parser.parse_args()
    if not CORE.is_file():
        raise SystemExit(f"crossings.py: {CORE} is missing; run make extracted first")
    os.environ["DOLIR_CORE"] = str(CORE)
    corners = tomllib.loads((ROOT / "tools/crossings.toml").read_text())["corner"]
    store = FOLDER / "results.json"
    results = {corner["name"]: {} for corner in corners}
    if args.only:
        results.update(json.loads(store.read_text()))
        wanted = [tuple(item.split(":")) for item in args.only]
    else:
        wanted = [(corner["name"], bench) for corner in corners for bench in BENCHES]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {pool.submit(job, corner, bench): (corner, bench) for corner, bench in wanted}
        for future in concurrent.futures.as_completed(futures):
            corner, bench = futures[future]
            results[corner][bench] = future.result()
            print(f"{corner} {bench}: {results[corner][bench]}", flush=True)
            FOLDER.mkdir(parents=True, exist_ok=True)
            store.write_text(json.dumps(results, indent=1))
    write_table(corners, results)
    print(f"crossings.py: {TABLE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
