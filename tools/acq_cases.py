#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# acq_cases.py: kept code of the search for given score patterns
# ----------------------------------------------------------------------------------------------------
"""Run tests/cases/acq_search_tb.sv in Icarus for each score pattern and count wrong kept codes."""
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Scores per code (code 0 first) and the code that must be kept.
CASES = [
    ("02444200", 3),   # odd run in the middle: its centre
    ("00244200", 3),   # even run in the middle: the lower middle code
    ("00024420", 4),   # the same one code later
    ("44200000", 0),   # even run at code 0, as at slow_hot with the pulse on code 0
    ("00000244", 7),   # even run at code 7
    ("44400000", 1),   # odd run at code 0: its centre
    ("40044400", 4),   # the longest run wins over a lone top score
    ("22222222", 3),   # stuck comparator: all tie, the whole bank is one run
    ("42000024", 0),   # two equal runs: the first is kept
]

# Even runs that touch code 0 or code 7
END_SCORES = ("44200000", "00000244")


def compile_bench(folder):
    output = Path(folder) / "acq_search_tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(output), str(ROOT / "rtl/acq_search.sv"), str(ROOT / "tests/cases/acq_search_tb.sv")],
                   check=True)
    return output


def kept(compiled, scores, expected):
    """True where the search keeps the expected code; the bench's own line otherwise."""
    done = subprocess.run(["vvp", "-n", str(compiled), f"+CODE_SCORES={scores}", f"+EXPECTED={expected}"],
                          capture_output=True, text=True, timeout=60)
    line = f"PASS scores {scores}: code {expected}"
    return True if line in done.stdout else (done.stdout.strip() or done.stderr.strip() or "no output")


def main():
    with tempfile.TemporaryDirectory() as folder:
        compiled = compile_bench(folder)
        missed = []
        for scores, expected in CASES:
            result = kept(compiled, scores, expected)
            if result is not True:
                missed.append(scores)
                print(f"miss: {result}", file=sys.stderr)
    print(f"kept_code_misses = {len(missed)}")
    print(f"bank_end_misses = {sum(scores in END_SCORES for scores in missed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
