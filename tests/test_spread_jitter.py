import math
import sys
from pathlib import Path

import numpy as np
import pytest

from orange_sweep import model_run
from orange_sweep import spread_jitter as jitter

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import noise_budget as budget  # noqa: E402

T = jitter.T_REF
ROWS = 2 * jitter.PROFILE_REF_PERIODS
START = 1.0e-6


def record(delay=0.0, extra=lambda t: 0.0 * t, rows=ROWS + jitter.SKIP_REF_PERIODS, sign=1.0):
    """Mean frequency over each ref period of an ideal spread, delayed, plus extra phase in seconds."""
    edges = START + T * np.arange(rows + 1)
    spread = jitter.ideal_phase(edges, START + delay) - jitter.F_OUT0 * (edges - START)
    phase = jitter.F_OUT0 * (edges - START) + sign * spread + jitter.F_OUT0 * extra(edges)
    return edges[1:], np.diff(phase) / T


def sine(amplitude, bins):
    """A sine of whole cycles over the record, bins / 61.44 us."""
    return lambda t: amplitude * np.sin(2 * np.pi * bins * (t - START) / (ROWS * T))


# BAND-LIMITED RMS

def test_sine_in_band_gives_amplitude_over_root_two():
    samples = np.arange(ROWS)
    for bin_ in (1, 61, 1000, ROWS // 2 - 1):
        values = 5e-12 * np.sin(2 * np.pi * bin_ * samples / ROWS + 0.3)
        assert jitter.band_rms(values, T) == pytest.approx(5e-12 / math.sqrt(2), rel=1e-9)


def test_sine_outside_band_is_removed():
    long = np.arange(32768)
    slow = 5e-12 * np.sin(2 * np.pi * long / long.size)           # 3.8 kHz at 8 ns
    inside = 2e-12 * np.sin(2 * np.pi * 100 * long / long.size)   # 381 kHz
    assert jitter.band_rms(slow + 3e-12, T) < 1e-18
    assert jitter.band_rms(slow + inside, T) == pytest.approx(2e-12 / math.sqrt(2), rel=1e-9)
    fast = np.arange(1000)
    above = 4e-12 * np.sin(2 * np.pi * 400 * fast / fast.size)     # 100 MHz at 4 ns
    assert jitter.band_rms(above, 4e-9) < 1e-18
    assert jitter.band_rms(above, 4e-9, band=(10e3, 125e6)) == pytest.approx(4e-12 / math.sqrt(2), rel=1e-9)


def test_high_pass_halves_power_at_its_corner():
    samples = np.arange(ROWS)
    bin_ = round(jitter.RECEIVER_CORNER_HZ * ROWS * T)
    frequency = bin_ / (ROWS * T)
    values = 6e-12 * np.sin(2 * np.pi * bin_ * samples / ROWS)
    gain = frequency / math.hypot(frequency, jitter.RECEIVER_CORNER_HZ)
    assert jitter.band_rms(values, T, corner=jitter.RECEIVER_CORNER_HZ) == pytest.approx(
        6e-12 / math.sqrt(2) * gain, rel=1e-9)
    assert gain == pytest.approx(1 / math.sqrt(2), abs=0.01)


def test_garbled_band_input_fails():
    with pytest.raises(jitter.JitterError):
        jitter.band_rms([1.0, np.nan, 2.0, 3.0, 4.0], T)
    with pytest.raises(jitter.JitterError):
        jitter.band_rms([1.0, 2.0, 3.0, 4.0], 0.0)


# PHASES

def test_profile_runs_up_and_down_in_64_update_steps():
    m = jitter.profile_m(np.arange(-2, 1920 + 64))
    assert list(m[:2]) == [0, 0]
    assert list(m[2::64][:17]) == list(range(16)) + [14]
    assert m[2 + 1919] == 1 and m[2 + 1920] == 0
    assert m[2:2 + 1920].mean() == 7.5


def test_ideal_phase_has_the_spread_slope():
    times = START + np.array([-T, 0.0, 2 * T * 64 * 15, 2 * T * 64 * 16])
    phase = jitter.ideal_phase(times, START)
    assert phase[0] == pytest.approx(-jitter.F_OUT0 * T)
    slope = (phase[3] - phase[2]) / (2 * T * 64)
    assert slope == pytest.approx(jitter.F_OUT0 * (1 - 15 / 3072), rel=1e-12)


def test_vco_phase_sums_the_rows():
    time = START + T * np.arange(1, ROWS + 1)
    frequency = np.full(ROWS, 3e9)
    frequency[10] = 3.1e9
    edges, phase = jitter.vco_phase(time, frequency)
    assert edges[0] == pytest.approx(START)
    assert phase[0] == 0.0
    assert phase[11] == pytest.approx(3e9 * 11 * T + 0.1e9 * T)


# DETERMINISTIC JITTER

def test_ideal_spread_has_no_jitter_and_its_delay_is_found():
    result = jitter.deterministic_jitter(*record(delay=5.3 * T))
    assert result["delay_s"] == pytest.approx(5.3 * T, abs=0.02 * T)
    assert result["rms_s"] < 0.05e-12
    assert result["hp_rms_s"] < 0.05e-12


def test_first_dwell_is_left_out():
    bump = lambda t: np.where(t - START < 100 * T, 300e-12 * np.sin(np.pi * (t - START) / (100 * T)), 0.0)
    result = jitter.deterministic_jitter(*record(extra=bump))
    assert result["rms_s"] < 0.05e-12
    assert result["edges_s"][0] == pytest.approx(START + jitter.SKIP_REF_PERIODS * T)
    assert result["edges_s"].size == ROWS + 1


def test_spread_run_keeps_every_row_for_the_jitter(tmp_path):
    time, frequency = record()
    model_run.spread_figures({"frequency": np.column_stack((time, frequency))}, "fallback", tmp_path)
    assert np.loadtxt(tmp_path / "vco_frequency_fallback_long.txt").shape == (ROWS + jitter.SKIP_REF_PERIODS, 2)
    assert np.loadtxt(tmp_path / "vco_frequency_fallback.txt").shape == (ROWS, 2)
    assert model_run.SETTLE_PERIODS >= jitter.SKIP_REF_PERIODS


def test_sine_on_the_spread_is_found_and_high_passed():
    result = jitter.deterministic_jitter(*record(delay=3 * T, extra=sine(10e-12, 61)))
    assert result["rms_s"] == pytest.approx(10e-12 / math.sqrt(2), rel=0.02)
    frequency = 61 / (ROWS * T)
    gain = frequency / math.hypot(frequency, jitter.RECEIVER_CORNER_HZ)
    assert result["hp_rms_s"] == pytest.approx(10e-12 / math.sqrt(2) * gain, rel=0.02)


def test_high_pass_removes_slow_wander_and_the_ends_remove_a_ramp():
    slow = 2 / (ROWS * T)
    result = jitter.deterministic_jitter(*record(extra=sine(100e-12, 2)))
    assert result["rms_s"] == pytest.approx(100e-12 / math.sqrt(2), rel=0.02)
    assert result["hp_rms_s"] == pytest.approx(100e-12 / math.sqrt(2) * slow / jitter.RECEIVER_CORNER_HZ, rel=0.05)
    ramp = jitter.deterministic_jitter(*record(extra=lambda t: 40e-12 * (t - START) / (ROWS * T)))
    assert ramp["rms_s"] < 0.05e-12 and ramp["hp_rms_s"] < 0.05e-12
    assert ramp["end_step_s"] == pytest.approx(40e-12, rel=1e-3)


def test_spread_of_the_wrong_sign_is_all_jitter():
    with pytest.raises(jitter.JitterError, match="end of the search"):
        jitter.deterministic_jitter(*record(sign=-1.0))


def test_short_or_garbled_record_fails(tmp_path):
    time, frequency = record()
    with pytest.raises(jitter.JitterError, match="the window needs"):
        jitter.deterministic_jitter(time[:-1], frequency[:-1])
    with pytest.raises(jitter.JitterError, match="fewer than two profile periods"):
        jitter.deterministic_jitter(time[:ROWS - 1], frequency[:ROWS - 1])
    broken = frequency.copy()
    broken[100] = np.nan
    with pytest.raises(jitter.JitterError, match="NaN"):
        jitter.deterministic_jitter(time, broken)
    uneven = time.copy()
    uneven[200:] += 1e-9
    with pytest.raises(jitter.JitterError, match="one ref period"):
        jitter.deterministic_jitter(uneven, frequency)
    with pytest.raises(jitter.JitterError, match="missing"):
        jitter.mode_figures(tmp_path / "vco_frequency_pi_long.txt", "pi")
    text = tmp_path / "vco_frequency_fallback_long.txt"
    text.write_text("1e-6 3e9\n2e-6 fast\n")
    with pytest.raises(jitter.JitterError):
        jitter.mode_figures(text, "fallback")


def test_mode_figures_from_a_file(tmp_path):
    path = tmp_path / "vco_frequency_pi_long.txt"
    np.savetxt(path, np.column_stack(record(delay=2 * T, extra=sine(4e-12, 123))), fmt="%.15e")
    figures = jitter.mode_figures(path, "pi", tmp_path)
    assert figures["dj_pi_ps"] == pytest.approx(4 / math.sqrt(2), rel=0.02)
    assert figures["dj_pi_delay_ns"] == pytest.approx(16.0, abs=0.2)
    assert (tmp_path / "dj_phase_pi.txt").is_file()


# SPECTRAL DENSITY AT 1 MHz

def test_density_in_1_mhz_takes_two_lines_of_a_tone(tmp_path):
    # A tone of index 1.5 at 40 bins has lines of J0^2 = 0.2620 and J1^2 = 0.3113 of the power, so a
    # 100 kHz window (6 bins) holds one line and a 1 MHz window (61 bins) the two largest neighbours.
    edges = START + T * np.arange(ROWS + 1)
    phase = jitter.F_OUT0 * (edges - START) + 1.5 / (2 * np.pi) * np.sin(2 * np.pi * 40 * np.arange(ROWS + 1) / ROWS)
    path = tmp_path / "vco_frequency_pi.txt"
    np.savetxt(path, np.column_stack((edges[1:], np.diff(phase) / T)), fmt="%.15e")
    assert budget.peak_density_db(path) == pytest.approx(10 * math.log10(0.5579365 ** 2), abs=0.01)
    assert budget.peak_density_db(path, resolution=1e6) == pytest.approx(
        10 * math.log10(0.5118277 ** 2 + 0.5579365 ** 2), abs=0.01)
