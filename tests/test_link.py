# ----------------------------------------------------------------------------------------------------
# test_link.py: stimulus and decoding of the link bench
# ----------------------------------------------------------------------------------------------------
import re

import numpy as np
import pytest

from dolir import MeasurementError, link


def pwl_points(path):
    numbers = [float(word) for word in re.findall(r"[-+]?\d\.\d+e[-+]\d+", path.read_text())]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_rf_source_places_signed_pulses(tmp_path):
    path = tmp_path / "rf_source.spice"
    link.write_rf_source(path, [1, 0, 1], offset=1.3e-9, rf_mv=10)
    time, value = pwl_points(path)
    assert np.all(np.diff(time) > 0)
    for index, sign in enumerate([1, -1, 1]):
        centre = link.CLOCK_DELAY + link.CLOCK_EDGE / 2 + (link.WARMUP_BITS + index) * link.PERIOD + 1.3e-9
        near = np.abs(time - centre) < 100e-12
        # EMF twice the matched port amplitude, the first lobe positive for a one
        assert np.max(np.abs(value[near])) == pytest.approx(0.020, rel=0.01)
        first = value[near][np.argmax(np.abs(value[near][: len(value[near]) // 2]))]
        assert np.sign(first) == sign


def test_sent_bits_match_the_search_preamble():
    preamble, data = link.sent_bits()
    assert "".join(map(str, preamble)) == "10010110010110100011110001101001"
    assert len(data) == 64
    for nibble in range(8):
        assert sum(preamble[4 * nibble: 4 * nibble + 4]) == 2


def test_garbled_bit_file_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("preamble 1001\ndata 10x1\n")
    with pytest.raises(MeasurementError):
        link.sent_bits(path)
