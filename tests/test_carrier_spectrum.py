import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import noise_budget as budget  # noqa: E402

PERIOD = 8e-9
SAMPLES = 7680


def write_frequency(path, frequency):
    time = np.arange(1, len(frequency) + 1) * PERIOD
    path.write_text("".join(f"{t:.9e} {f:.6f}\n" for t, f in zip(time, frequency)))
    return path


def two_levels(high, share):
    """share of every 1920 samples at 3 GHz + high, the rest below it, with a mean of 3 GHz."""
    low = -high * share / (1 - share)
    position = np.arange(SAMPLES) % 1920
    return 3e9 + np.where(position < share * 1920, high, low)


# KNOWN ANSWERS

def test_steady_carrier_sits_at_its_frequency(tmp_path):
    path = write_frequency(tmp_path / "steady.txt", np.full(SAMPLES, 3.001e9))
    frequency, density = budget.carrier_spectrum(path)
    assert frequency[np.argmax(density)] == pytest.approx(3.001e9, abs=50e3)
    assert density.max() == pytest.approx(0.0, abs=1e-9)
    assert frequency[-1] - frequency[0] == pytest.approx(125e6, rel=1e-3)


def test_power_sums_to_the_carrier(tmp_path):
    path = write_frequency(tmp_path / "levels.txt", two_levels(2e6, 0.75))
    _, density = budget.carrier_spectrum(path)
    bins = round(100e3 * SAMPLES * PERIOD)
    assert np.sum(10 ** (density / 10)) == pytest.approx(bins, rel=1e-6)


def test_longer_dwell_is_the_higher_line_on_its_own_side(tmp_path):
    for sign in (1, -1):
        path = write_frequency(tmp_path / f"levels{sign}.txt", two_levels(sign * 2e6, 0.75))
        frequency, density = budget.carrier_spectrum(path)
        assert frequency[np.argmax(density)] == pytest.approx(3e9 + sign * 2e6, abs=100e3)
        far = np.interp(3e9 - sign * 6e6, frequency, density)
        assert density.max() > far + 3


def test_triangle_is_flat_over_its_span_and_quiet_outside(tmp_path):
    position = np.arange(SAMPLES) / (SAMPLES / 2) % 1
    span = 14.6e6
    path = write_frequency(tmp_path / "triangle.txt",
                           3e9 - span * np.minimum(2 * position, 2 - 2 * position))
    frequency, density = budget.carrier_spectrum(path)
    middle = np.abs(frequency - (3e9 - span / 2)) < span / 4
    flat = 10 * math.log10(100e3 / span)
    assert np.median(density[middle]) == pytest.approx(flat, abs=1.0)
    outside = np.abs(frequency - (3e9 - span / 2)) > span / 2 + 2e6
    assert density[outside].max() < flat - 10


def test_peak_density_is_the_spectrum_maximum(tmp_path):
    path = write_frequency(tmp_path / "levels.txt", two_levels(3e6, 0.6))
    _, density = budget.carrier_spectrum(path)
    assert budget.peak_density_db(path) == density.max()


# BAD INPUT

def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="missing"):
        budget.carrier_spectrum(tmp_path / "none.txt")
    good = write_frequency(tmp_path / "good.txt", np.full(SAMPLES, 3e9))
    broken = tmp_path / "broken.txt"
    broken.write_text(good.read_text().replace("\n", " x\n", 1))
    with pytest.raises(budget.BudgetError, match="2 columns"):
        budget.carrier_spectrum(broken)
    short = write_frequency(tmp_path / "short.txt", np.full(100, 3e9))
    with pytest.raises(budget.BudgetError, match="cannot resolve"):
        budget.carrier_spectrum(short)
