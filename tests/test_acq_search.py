# ----------------------------------------------------------------------------------------------------
# test_acq_search.py: kept code of the acquisition search in Icarus
# ----------------------------------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed for these cases"
    output = tmp_path_factory.mktemp("acq") / "acq_search_tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(output), str(ROOT / "rtl/acq_search.sv"), str(ROOT / "tests/cases/acq_search_tb.sv")],
                   check=True)
    return output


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


@pytest.mark.parametrize("scores, expected", CASES)
def test_kept_code(compiled, scores, expected):
    done = subprocess.run(["vvp", "-n", str(compiled), f"+CODE_SCORES={scores}", f"+EXPECTED={expected}"],
                          capture_output=True, text=True, timeout=60)
    assert f"PASS scores {scores}: code {expected}" in done.stdout, done.stdout
