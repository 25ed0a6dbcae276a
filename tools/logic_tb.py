#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# logic_tb.py: kept code of the search through the real-number model
# ----------------------------------------------------------------------------------------------------
"""Run the search on the real-number model for each case of tests/cases/logic_tb_cases.txt.

Prints one line per failed case, then cases and failures. The model is rebuilt first from the RTL of
the project that holds this script.
"""
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dolir import MeasurementError, model  # noqa: E402
from dolir.link import sent_bits  # noqa: E402

CASES = ROOT / "tests/cases/logic_tb_cases.txt"
WARMUP = 2
DATA_BITS = 8


def read_cases(path=CASES):
    cases = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            params, code, shift, mv, *kept = words
            case = (params, int(code), Fraction(shift), float(mv), {int(word) for word in kept})
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not 'params code shift mv kept...'") from None
        if not kept or not {case[1], *case[4]} <= set(range(model.CODES)):
            raise MeasurementError(f"{path}:{number}: codes must run from 0 to 7")
        cases.append(case)
    if not cases:
        raise MeasurementError(f"{path}: no cases")
    return cases


def build():
    done = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasurementError(f"make model failed: {(done.stdout + done.stderr).strip()[-2000:]}")


def check(params, code, shift, mv, kept, bits):
    """The failure of one case, or None."""
    signs = [0] * WARMUP + [1 if bit else -1 for bit in bits]
    received = model.monocycle_train(params, signs, mv * 1e-3, float(shift) * params.step_s, code)
    # Noiseless on purpose: the case checks the search's rule, not the error rate.
    result = model.run(params, received, noise=np.zeros(len(signs)), warmup=WARMUP)

    lock_bit = WARMUP + 32
    if not result.locked[lock_bit] or result.locked[:lock_bit].any():
        locked = np.flatnonzero(result.locked)
        return f"locked from bit {locked[0] if len(locked) else 'never'}, expected from bit {lock_bit}"
    chosen = int(result.code[lock_bit])
    if chosen not in kept or (result.code[lock_bit:] != chosen).any():
        return f"expected {{{', '.join(map(str, sorted(kept)))}}}, kept {chosen}"
    wrong = int(np.sum(result.dout[lock_bit:] != np.array(bits[32:])))
    if wrong:
        return f"kept {chosen}, but {wrong} of {len(bits) - 32} data bits decided wrong"
    return None


def main():
    try:
        build()
        preamble, data = sent_bits(ROOT / "tests/cases/link_bits.txt")
        bits = preamble + data[:DATA_BITS]
        cases = read_cases()
        parameters = {name: model.read_parameters(ROOT / f"tests/cases/model_{name}.params")
                      for name in sorted({case[0] for case in cases})}
        failures = 0
        for name, code, shift, mv, kept in cases:
            failure = check(parameters[name], code, shift, mv, kept, bits)
            if failure:
                failures += 1
                print(f"fail: {name}, pulse on code {code} {'+' if shift >= 0 else '-'} {abs(shift)} step, {mv:g} mV: {failure}")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
