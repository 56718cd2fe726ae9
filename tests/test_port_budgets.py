import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
NS = 1e-9
FC = 1e-15


def budgets():
    spec = importlib.util.spec_from_file_location("port_budgets", ROOT / "benches" / "port_budgets.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def uneven_time(t_stop, step, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5 * step, 1.5 * step, int(1.5 * t_stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_stop]


def pulse(t, start, width, current, edge=5 * PS):
    rise = np.clip((t - start) / edge, 0, 1)
    fall = np.clip((t - start - width) / edge, 0, 1)
    return current * (rise - fall)


# FILTER CHARGE

def test_charge_of_a_known_pulse():
    module = budgets()
    t = uneven_time(10 * NS, 3 * PS)
    current = pulse(t, 4 * NS, 1 * NS, 100e-6)
    assert module.filter_charge(t, current, 1 * NS, 9 * NS) == pytest.approx(100 * FC, rel=1e-3)


def test_charge_keeps_its_sign_and_its_window():
    module = budgets()
    t = uneven_time(10 * NS, 3 * PS)
    current = pulse(t, 2 * NS, 0.37 * NS, -80e-6) + pulse(t, 6 * NS, 1 * NS, 50e-6)
    assert module.filter_charge(t, current, 1 * NS, 5 * NS) == pytest.approx(-29.6 * FC, rel=1e-3)
    assert module.filter_charge(t, current, 5 * NS, 9 * NS) == pytest.approx(50 * FC, rel=1e-3)
    # a window edge inside a pulse takes only the part within it
    assert module.filter_charge(t, current, 6.5 * NS, 9 * NS) == pytest.approx(25 * FC, rel=1e-2)


def test_charge_of_garbled_input_fails():
    module = budgets()
    t = uneven_time(10 * NS, 3 * PS)
    current = pulse(t, 4 * NS, 1 * NS, 100e-6)
    with pytest.raises(ValueError):
        module.filter_charge(t, current[:-1], 1 * NS, 9 * NS)
    with pytest.raises(ValueError):
        module.filter_charge(t, np.where(t > 5 * NS, np.nan, current), 1 * NS, 9 * NS)
    with pytest.raises(ValueError):
        module.filter_charge(t, current, 1 * NS, 12 * NS)
    with pytest.raises(ValueError):
        module.filter_charge([], [], 1 * NS, 2 * NS)


# DIVIDER RELEASE

RISES = [4 * NS, 12 * NS, 20 * NS, 28 * NS]


def test_release_on_its_own_rise():
    module = budgets()
    assert module.release_delay(RISES, [20.15 * NS], 20 * NS) == pytest.approx(150 * PS)
    assert module.release_delay(RISES, [12.09 * NS], 12.02 * NS) == pytest.approx(90 * PS)


def test_release_on_the_next_rise_or_twice_is_a_miss():
    module = budgets()
    assert math.isnan(module.release_delay(RISES, [28.15 * NS], 20 * NS))
    assert math.isnan(module.release_delay(RISES, [19.9 * NS], 20 * NS))
    assert math.isnan(module.release_delay(RISES, [20.15 * NS, 28.15 * NS], 20 * NS))
    assert math.isnan(module.release_delay(RISES, [], 20 * NS))


def test_release_without_its_rise_fails():
    module = budgets()
    with pytest.raises(ValueError):
        module.release_delay(RISES, [20.15 * NS], 16 * NS)
    with pytest.raises(ValueError):
        module.release_delay([], [20.15 * NS], 20 * NS)
    with pytest.raises(ValueError):
        module.release_delay([4 * NS, math.nan], [20.15 * NS], 20 * NS)


# DUE TIMES

def corner(rise, fall, rst_div, rst_pfd, hold, preset_en, removal):
    return {"ref_rise_delay_s": rise * NS, "ref_fall_delay_s": fall * NS, "rst_div_setup_s": rst_div * NS,
            "rst_pfd_lead_s": rst_pfd * NS, "hold_lead_s": hold * NS, "preset_en_lead_s": preset_en * NS,
            "rst_pfd_removal_s": removal * NS}


SLOW = corner(1.20, 2.36, 0.10, 0.45, 0.50, 0.30, -0.05)
FAST = corner(0.80, 1.30, 0.30, 0.40, 0.42, 0.60, -0.12)


def test_due_times_known_answer():
    module = budgets()
    due = module.due_times({"ss_hot": SLOW}, margin=0.2 * NS)
    assert due["analog_due_s"] == pytest.approx(0.70 * NS)
    assert due["rst_div_due_s"] == pytest.approx(1.50 * NS)
    assert due["register_out_due_s"] == pytest.approx(1.40 * NS)
    assert due["register_in_earliest_s"] == pytest.approx(1.40 * NS)
    assert due["fall_latency_s"] == pytest.approx(1.16 * NS)
    assert due["analog_earliest_s"] == pytest.approx(0.15 * NS)


def test_due_times_take_the_worst_corner_in_either_order():
    module = budgets()
    for order in ({"ss_hot": SLOW, "ff_cold": FAST}, {"ff_cold": FAST, "ss_hot": SLOW}):
        due = module.due_times(order, margin=0.1 * NS)
        assert due["analog_due_s"] == pytest.approx(0.70 * NS)       # preset_en at the fast corner
        assert due["rst_div_due_s"] == pytest.approx(1.40 * NS)      # rise and set-up of one corner
        assert due["register_out_due_s"] == pytest.approx(1.30 * NS)
        assert due["fall_latency_s"] == pytest.approx(1.16 * NS)
        assert due["analog_earliest_s"] == pytest.approx(0.05 * NS)   # the slow corner's removal


def test_due_times_with_a_figure_missing_fail():
    module = budgets()
    broken = dict(FAST)
    del broken["hold_lead_s"]
    with pytest.raises(ValueError, match="hold_lead_s"):
        module.due_times({"ss_hot": SLOW, "ff_cold": broken})
    with pytest.raises(ValueError, match="rst_div_setup_s"):
        module.due_times({"tt": dict(SLOW, rst_div_setup_s=math.nan)})
    with pytest.raises(ValueError):
        module.due_times({})


# STALLED RUNS

def test_only_a_stalled_time_step_counts_as_late():
    module = budgets()
    stalled = module.ParameterError("ngspice failed on pair.sp: doAnalyses: TRAN:  Timestep too small; time = 2.4e-08")
    assert module.stalled(stalled, "hold 50 ps ahead", lambda line: None) is False
    with pytest.raises(module.ParameterError, match="exited"):
        module.stalled(module.ParameterError("ngspice exited with 1 on pair.sp"), "hold", lambda line: None)
