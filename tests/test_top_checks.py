import math

import numpy as np
import pytest

from orange_sweep import top_checks

VDD = 1.8


def bus(value, width, t):
    return [np.full(t.size, VDD * ((value >> bit) & 1)) for bit in reversed(range(width))]


# KNOWN ANSWERS

def test_bus_reads_most_significant_first():
    t = np.linspace(0, 10e-9, 11)
    bits = bus(0xC4, 8, t)
    assert top_checks.bus_value(t, bits, 5e-9, VDD) == 0xC4
    assert top_checks.bus_value(t, bits[::-1], 5e-9, VDD) == 0x23


def test_bit_follows_the_waveform_in_time():
    t = np.array([0, 1e-9, 1.1e-9, 3e-9])
    v = np.array([0, 0, VDD, VDD])
    assert top_checks.logic_bit(t, v, 0.5e-9, VDD) == 0
    assert top_checks.logic_bit(t, v, 2e-9, VDD) == 1


def test_first_edge_tells_rise_from_fall():
    t = np.linspace(0, 20e-9, 2001)
    v = VDD / 2 * (1 + np.sin(2 * math.pi * 100e6 * t))
    assert top_checks.first_edge(t, v, VDD / 2, "rise", 1e-9) == pytest.approx(10e-9, abs=1e-12)
    assert top_checks.first_edge(t, v, VDD / 2, "fall", 1e-9) == pytest.approx(5e-9, abs=1e-12)


def test_swing_is_peak_to_peak_of_the_difference():
    t = np.linspace(0, 10e-9, 10001)
    v_p = 1.2 + 0.35 * np.sin(2 * math.pi * 3e9 * t)
    v_n = 1.2 - 0.35 * np.sin(2 * math.pi * 3e9 * t)
    assert top_checks.swing_ppd(t, v_p, v_n, 1e-9, 9e-9) == pytest.approx(1.4, rel=1e-3)
    assert top_checks.swing_ppd(t, v_n, v_p, 1e-9, 9e-9) == pytest.approx(1.4, rel=1e-3)


# WORST IN BOTH ORDERS

def test_highest_finds_the_peak_wherever_it_is():
    t = np.linspace(0, 10e-9, 11)
    early = np.array([0, 1.5, 0, 0, 0, 0, 0, 0, 0.2, 0, 0])
    assert top_checks.highest(t, early, 0, 10e-9) == 1.5
    assert top_checks.highest(t, early[::-1], 0, 10e-9) == 1.5
    assert top_checks.highest(t, early, 3e-9, 10e-9) == 0.2


def test_highest_counts_the_window_ends():
    t = np.array([0, 10e-9])
    assert top_checks.highest(t, np.array([0, 1.0]), 0, 5e-9) == pytest.approx(0.5)


# GARBLED INPUT

def test_mid_rail_bit_fails():
    t = np.linspace(0, 10e-9, 11)
    bits = bus(0x5, 3, t)
    bits[1] = np.full(t.size, VDD / 2)
    with pytest.raises(ValueError):
        top_checks.bus_value(t, bits, 5e-9, VDD)


def test_read_outside_the_run_fails():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        top_checks.logic_bit(t, np.zeros(t.size), 11e-9, VDD)


def test_bad_waveforms_fail():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        top_checks.bus_value(t, [], 5e-9, VDD)
    with pytest.raises(ValueError):
        top_checks.logic_bit(t, np.full(t.size, np.nan), 5e-9, VDD)
    with pytest.raises(ValueError):
        top_checks.logic_bit(t, np.zeros(5), 5e-9, VDD)
    with pytest.raises(ValueError):
        top_checks.logic_bit(t[::-1], np.zeros(t.size), 5e-9, VDD)
    with pytest.raises(ValueError):
        top_checks.swing_ppd(t, np.zeros(t.size), np.zeros(4), 1e-9, 9e-9)


def test_missing_edge_fails():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        top_checks.first_edge(t, np.zeros(t.size), VDD / 2, "rise", 0)
    with pytest.raises(ValueError):
        top_checks.first_edge(t, np.linspace(0, VDD, t.size), VDD / 2, "rise", 6e-9)
