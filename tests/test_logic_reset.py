# ----------------------------------------------------------------------------------------------------
# test_logic_reset.py: unknown outputs of the search from reset on
# ----------------------------------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import logic_reset  # noqa: E402


@pytest.fixture(autouse=True)
def icarus():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed for these cases"


def test_design_has_known_outputs():
    figures = logic_reset.run()
    assert figures["x_outputs"] == 0
    assert figures["state_misses"] == 0


def test_code_left_out_of_reset_is_found(tmp_path):
    source = logic_reset.RTL.read_text()
    reset_line = "            code      <= '0;\n"
    assert source.count(reset_line) == 1

    # Deliberate test bug: code is no longer reset, so it stays unknown from power-up.
    planted = tmp_path / "acq_search.sv"
    planted.write_text(source.replace(reset_line, ""))
    assert logic_reset.run(planted)["x_outputs"] > 0


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic_reset.BenchError):
        logic_reset.run(tmp_path / "acq_search.sv")


def test_source_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "acq_search.sv"
    broken.write_text(logic_reset.RTL.read_text().replace("endmodule", ""))
    with pytest.raises(logic_reset.BenchError):
        logic_reset.run(broken)
