# ----------------------------------------------------------------------------------------------------
# test_wide_space.py: known-answer layouts for the wide-line space check (M1.f to M5.f)
# ----------------------------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
TOOL = ROOT / "tools/wide_space.py"


def cases():
    """(name, hits, rectangles) from tests/cases/wide_space.txt."""
    found = []
    for line in (CASES / "wide_space.txt").read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "case":
            found.append((words[1], int(words[2]), []))
        else:
            found[-1][2].append((int(words[0]), *map(float, words[1:5])))
    return found


def run(path):
    return subprocess.run([sys.executable, str(TOOL), str(path)], capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("name,hits,rects", cases(), ids=[case[0] for case in cases()])
def test_known_answer(tmp_path, name, hits, rects):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, x0, y0, x1, y1 in rects:
        cell.shapes(layout.layer(layer, 0)).insert(db.DBox(x0, y0, x1, y1))
    gds = tmp_path / f"{name}.gds"
    layout.write(str(gds))
    result = run(gds)
    last = result.stdout.strip().splitlines()[-1]
    assert last.startswith(f"wide_space: {hits} hit"), result.stdout + result.stderr
    assert result.returncode == (1 if hits else 0)


def test_unreadable_layout_fails(tmp_path):
    gds = tmp_path / "broken.gds"
    gds.write_text("not a layout\n")
    result = run(gds)
    assert result.returncode == 2
    assert "can't read" in result.stdout
