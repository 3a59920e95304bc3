"""Offset histogram script"""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "offset_histogram"
sys.path.insert(0, str(ROOT / "scripts"))
import offset_histogram  # noqa: E402


def progress(message):
    print(f"offset histogram: {message}", flush=True)


def test_samples_are_read_in_order():
    progress("three known samples")
    values = offset_histogram.offsets(CASES / "good", "tt")
    assert values == [1.0, 3.0, -2.0]
    mean = 2.0 / 3.0
    expected = math.sqrt(((1 - mean) ** 2 + (3 - mean) ** 2 + (-2 - mean) ** 2) / 2)
    assert offset_histogram.sigma(values) == pytest.approx(expected, rel=1e-12)
    assert offset_histogram.sigma([-1.0, 1.0]) == pytest.approx(math.sqrt(2.0), rel=1e-12)


def test_a_sample_without_a_figure_fails():
    progress("a sample that printed no offset")
    with pytest.raises(offset_histogram.HistogramError, match="expected one offset_mv"):
        offset_histogram.offsets(CASES / "missing", "tt")


def test_a_garbled_figure_or_an_absent_corner_fails():
    progress("a garbled offset and a corner with no samples")
    with pytest.raises(offset_histogram.HistogramError, match="unparsed"):
        offset_histogram.offsets(CASES / "garbled", "tt")
    with pytest.raises(offset_histogram.HistogramError, match="no offset samples"):
        offset_histogram.offsets(CASES / "good", "ss_cold")
