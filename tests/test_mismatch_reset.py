# ----------------------------------------------------------------------------------------------------
# test_mismatch_reset.py: one mismatch sample survives alterparam and reset
# ----------------------------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def draws(tmp_path, seed):
    done = subprocess.run([sys.executable, str(ROOT / "tools/sim.py"), str(ROOT / "tests/cases/mismatch_reset.sp"), "--seed", str(seed),
                           "--dir", str(tmp_path / f"seed{seed}")], capture_output=True, text=True, timeout=120)
    rows = {line.split()[0]: tuple(float(word) for word in line.split()[1:]) for line in done.stdout.splitlines()
            if line.startswith("trial")}
    assert set(rows) == {"trial0", "trial1", "trial2"}, done.stdout[-2000:] + done.stderr[-2000:]
    return rows


def test_trials_of_one_sample_keep_their_draw(tmp_path):
    rows = draws(tmp_path, 7)
    assert rows["trial0"] == rows["trial1"] == rows["trial2"]
    assert rows["trial0"][0] != rows["trial0"][1]


def test_another_seed_draws_another_sample(tmp_path):
    assert draws(tmp_path, 7)["trial0"] != draws(tmp_path, 8)["trial0"]
