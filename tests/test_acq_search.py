# ----------------------------------------------------------------------------------------------------
# test_acq_search.py: kept code of the acquisition search in Icarus
# ----------------------------------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import acq_cases  # noqa: E402


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed for these cases"
    return acq_cases.compile_bench(tmp_path_factory.mktemp("acq"))


@pytest.mark.parametrize("scores, expected", acq_cases.CASES)
def test_kept_code(compiled, scores, expected):
    assert acq_cases.kept(compiled, scores, expected) is True
