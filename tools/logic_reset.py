#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# logic_reset.py: unknown outputs of the search from reset on
# ----------------------------------------------------------------------------------------------------
"""Run tests/cases/acq_reset_tb.sv in Icarus and count output samples that hold an x or z."""
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests/cases/acq_reset_tb.sv"
RTL = ROOT / "rtl/acq_search.sv"

FINAL_LINE = re.compile(r"^x_outputs (\d+) samples (\d+) state_misses (\d+)$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def run(rtl=RTL):
    """Figures of the bench on the given acq_search source; BenchError where it cannot run."""
    rtl = Path(rtl)
    if not rtl.is_file():
        raise BenchError(f"no such source: {rtl}")

    with tempfile.TemporaryDirectory() as folder:
        compiled = Path(folder) / "acq_reset_tb"
        built = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(rtl), str(BENCH)],
                               capture_output=True, text=True)
        if built.returncode != 0:
            raise BenchError(f"iverilog failed:\n{built.stdout}{built.stderr}")
        done = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=60)

    if done.returncode != 0:
        raise BenchError(f"vvp failed:\n{done.stdout}{done.stderr}")
    found = FINAL_LINE.findall(done.stdout)
    if len(found) != 1:
        raise BenchError(f"the bench printed no final line:\n{done.stdout}{done.stderr}")
    unknown, samples, misses = (int(value) for value in found[0])
    if samples == 0:
        raise BenchError("the bench took no output samples")
    return {"x_outputs": unknown, "state_misses": misses, "log": done.stdout}


def main():
    try:
        figures = run(Path(sys.argv[1]) if len(sys.argv) > 1 else RTL)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1
    final = FINAL_LINE.search(figures["log"]).start()
    sys.stderr.write(figures["log"][:final])
    print(f"x_outputs = {figures['x_outputs']}")
    print(f"state_misses = {figures['state_misses']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
