import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import ip_top  # noqa: E402

VDD = 1.8


def register_run(values, en_bias_at=45e-9, lock_peak=0.0):
    """A run whose reg_rdata shows the given byte in each host cycle after the writes."""
    t = np.linspace(0, 100e-9, 10001)
    schedule = ip_top.host_schedule()
    shown = np.zeros(t.size, dtype=int)
    for (at, *_), value in zip(schedule[len(ip_top.WRITES):], values):
        shown[t >= at + 0.5e-9] = value
    data = {"time": t}
    for bit, name in zip(reversed(range(8)), ip_top.RDATA):
        data[name] = VDD * ((shown >> bit) & 1).astype(float)
    data["v(xip.en_bias)"] = np.where(t > en_bias_at, VDD, 0.0)
    data["v(lock)"] = np.where((t > 60e-9) & (t < 61e-9), lock_peak, 0.0)
    data["v(cal_fail)"] = np.zeros(t.size)
    return data


EXPECTED = [0x05, 0x0A, 0x10]


def test_schedule_writes_then_reads_then_status():
    schedule = ip_top.host_schedule()
    assert [entry[1:] for entry in schedule] == [(1, 3, 0xF5), (1, 1, 0x0A), (0, 3, 0), (0, 1, 0), (0, 5, 0)]
    times = [entry[0] for entry in schedule]
    assert np.allclose(np.diff(times), ip_top.T_REF)
    assert times[0] > ip_top.T_RESET + 2 * ip_top.T_REF


def test_pwl_follows_one_bit():
    schedule = [(10e-9, 1, 3, 0), (18e-9, 0, 1, 0), (26e-9, 0, 5, 0)]
    text = ip_top.bit_pwl(schedule, lambda write, address, data: address & 1, VDD)
    assert text == "0 0 1.000000e-08 0 1.005000e-08 1.8"
    text = ip_top.bit_pwl(schedule, lambda write, address, data: write, VDD)
    assert text == "0 0 1.000000e-08 0 1.005000e-08 1.8 1.800000e-08 1.8 1.805000e-08 0"


def test_register_figures_known_answer():
    result, failures = ip_top.register_figures(register_run(EXPECTED), VDD)
    assert failures == []
    assert result["readback_addr3"] == "0x05"
    assert result["readback_addr1"] == "0x0a"
    assert result["status_bias"] == "0x10"
    assert float(result["en_bias_after_reset_ns"]) == pytest.approx(24.0, abs=0.1)


@pytest.mark.parametrize("values", [[0x0A, 0x05, 0x10], [0xA0, 0x50, 0x10], [0x05, 0x0A, 0x20], [0x85, 0x0A, 0x10]])
def test_wrong_byte_or_order_is_a_failure(values):
    _, failures = ip_top.register_figures(register_run(values), VDD)
    assert failures


def test_status_line_that_rises_is_a_failure():
    _, failures = ip_top.register_figures(register_run(EXPECTED, lock_peak=1.2), VDD)
    assert any("lock" in failure for failure in failures)


def test_missing_edge_or_vector_fails():
    with pytest.raises(ValueError):
        ip_top.register_figures(register_run(EXPECTED, en_bias_at=200e-9), VDD)
    data = register_run(EXPECTED)
    del data["v(cal_fail)"]
    with pytest.raises(KeyError):
        ip_top.register_figures(data, VDD)


def start_run(f_div2=1.5e9, status=0x20, en_at=1045e-9):
    t = np.arange(0, 1130e-9, 2e-12)
    start = t > en_at + 20e-9
    phase = 2 * np.pi * 3.0e9 * t
    data = {"time": t}
    data["v(xip.en_bias)"] = np.where(t > 45e-9, VDD, 0.0)
    data["v(xip.en)"] = np.where(t > en_at, VDD, 0.0)
    data["v(xip.xanalog.vco_p)"] = 1.0 + 0.5 * np.sin(phase) * start
    data["v(xip.xanalog.vco_n)"] = 1.0 - 0.5 * np.sin(phase) * start
    data["v(xip.xanalog.i_p)"] = 1.2 + 0.2 * np.sin(2 * np.pi * f_div2 * t) * start
    data["v(xip.xanalog.i_n)"] = 1.2 - 0.2 * np.sin(2 * np.pi * f_div2 * t) * start
    data["v(clk_out_p)"] = 1.4 + 0.35 * np.sin(phase + 1.0) * start
    data["v(clk_out_n)"] = 1.4 - 0.35 * np.sin(phase + 1.0) * start
    data["i(vdd)"] = np.where(t > en_at, -10e-3, -1e-3)
    for bit, name in zip(reversed(range(8)), ip_top.RDATA):
        data[name] = np.full(t.size, VDD * ((status >> bit) & 1))
    return data


def test_start_figures_known_answer():
    result, failures = ip_top.start_figures(start_run(), VDD)
    assert failures == []
    assert float(result["f_vco_ghz"]) == pytest.approx(3.0, rel=1e-3)
    assert float(result["f_div2_ghz"]) == pytest.approx(1.5, rel=1e-3)
    assert float(result["clk_out_swing_vppd"]) == pytest.approx(1.4, rel=1e-2)
    assert float(result["en_after_en_bias_ns"]) == pytest.approx(1000, abs=0.1)
    assert float(result["power_bias_mw"]) == pytest.approx(1.8, rel=1e-3)
    assert float(result["power_start_mw"]) == pytest.approx(18, rel=1e-3)


@pytest.mark.parametrize("change", [{"f_div2": 3.0e9}, {"f_div2": 0.75e9}, {"status": 0x30}, {"en_at": 1061e-9}])
def test_start_figures_catch_a_wrong_divider_state_or_wait(change):
    _, failures = ip_top.start_figures(start_run(**change), VDD)
    assert failures
