import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def whole():
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("whole_settling", ROOT / "benches" / "whole_settling.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def square(t, edges, width):
    wave = np.zeros_like(t)
    for edge in edges:
        wave[(t >= edge) & (t < edge + width)] = 1.8
    return wave


def run(whole, f_tank, errors, vctrl=1.05):
    """ref_match rises every 8 ns from 20 ns, fb follows by the given errors, the tank runs at f_tank."""
    period = whole.loop.T_REF
    t_start = 20e-9
    ref = t_start + period * np.arange(len(errors))
    fb = ref + np.asarray(errors)
    t = np.arange(0, ref[-1] + period, 2e-12)
    data = {"time": t, "v(ref_match)": square(t, ref, period / 2), "v(fb)": square(t, fb, period / 2),
            "v(xdut.vco_p)": 0.3 * np.sin(2 * np.pi * f_tank * t), "v(xdut.vco_n)": -0.3 * np.sin(2 * np.pi * f_tank * t),
            "v(vctrl)": np.full_like(t, vctrl)}
    return data, t_start, ref[-1] + period / 2


def settle(count, first, lock_at, late):
    errors = np.full(count, late)
    errors[:lock_at] = np.linspace(first, 0.5e-9, lock_at)
    return errors


def test_known_lock_phase_and_frequency(whole):
    count = 200
    f_tank = whole.loop.F_VCO * (1 - 4883e-6)
    data, t_start, t_stop = run(whole, f_tank, settle(count, 1e-9, 20, 30e-12))
    figures = whole.loop.tank_figures(data, t_start, t_stop, "fallback", 1.8)
    assert abs(float(figures["initial_error_ps"]) - 1000) < 5
    assert abs(float(figures["lock_ns"]) - 20 * 8) < 1
    assert abs(float(figures["phase_error_ps"]) - 30) < 5
    assert abs(float(figures["fout_ppm"]) + 4883) < 2
    assert float(figures["vctrl_final_v"]) == pytest.approx(1.05)


def test_late_lock_is_not_given(whole):
    count = 200
    data, t_start, t_stop = run(whole, whole.loop.F_VCO, settle(count, 1e-9, 100, 30e-12))
    figures = whole.loop.tank_figures(data, t_start, t_stop, "fallback", 1.8)
    assert "lock_ns" not in figures


def test_pi_limit_is_tighter(whole):
    count = 200
    data, t_start, t_stop = run(whole, whole.loop.F_VCO, settle(count, 1e-9, 20, 200e-12))
    assert "lock_ns" in whole.loop.tank_figures(data, t_start, t_stop, "fallback", 1.8)
    assert "lock_ns" not in whole.loop.tank_figures(data, t_start, t_stop, "pi", 1.8)


def test_missing_tank_fails(whole):
    data, t_start, t_stop = run(whole, whole.loop.F_VCO, settle(200, 1e-9, 20, 30e-12))
    del data["v(xdut.vco_p)"]
    with pytest.raises(KeyError):
        whole.loop.tank_figures(data, t_start, t_stop, "fallback", 1.8)


def test_short_run_fails(whole):
    data, t_start, t_stop = run(whole, whole.loop.F_VCO, settle(60, 1e-9, 20, 30e-12))
    with pytest.raises(ValueError):
        whole.loop.tank_figures(data, t_start, t_stop, "fallback", 1.8)
