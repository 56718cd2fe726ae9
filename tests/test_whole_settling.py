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


# REFERENCE MOVED IN CHUNKS

def pulses(count, start=20e-9, period=8e-9):
    edges = [start + index * period for index in range(count)]
    return edges, [period / 2] * count


def test_chunks_cover_every_edge_in_low_gaps(whole):
    loop = whole.loop
    edges, highs = pulses(230)
    t_stop = edges[-1] + 6e-9
    chunks = loop.reference_chunks(edges, highs, 1.8, t_stop)
    assert len(chunks) == 3
    assert chunks[-1][1] == t_stop
    rises = []
    for text, until in chunks:
        numbers = text.split()
        assert len(numbers) < 1000
        times = [float(value) for value in numbers[::2]]
        rises += times[1::4]
        assert all(abs(until - edge) > 1e-9 for edge in edges if edge != until)
    assert rises == pytest.approx(edges, abs=1e-15)
    # each boundary falls midway between a pulse's fall and the next rise
    assert chunks[0][1] == pytest.approx(edges[100] - 2e-9 + loop.EDGE / 2)


def test_short_reference_is_one_chunk(whole):
    edges, highs = pulses(33)
    assert len(whole.loop.reference_chunks(edges, highs, 1.8, edges[-1] + 6e-9)) == 1


def session_run(whole, folder, edges, highs, size):
    loop = whole.loop
    deck = folder / "chunks.sp"
    deck.write_text("* reference moved in chunks\nvref ref 0 pwl(0 0 1e-9 0)\nrref ref 0 1k\n.end\n")
    session = loop.Session(deck)
    try:
        session.send("save v(ref)", "stop when time > 1e-9", "tran 1e-11 1.0 0 1e-11", "delete all")
        session.wait()
        t_stop = edges[-1] + 6e-9
        loop.run_chunks(session, loop.reference_chunks(edges, highs, 1.8, t_stop, size))
        session.send(f"wrdata {folder / 'chunks.txt'} v(ref)")
        session.wait()
    finally:
        session.close()
    return loop.read_run(folder / "chunks.txt", ["v(ref)"])


def test_chunked_reference_in_ngspice(whole, tmp_path):
    edges, highs = pulses(23)
    data = session_run(whole, tmp_path, edges, highs, 5)
    rises = whole.loop.measure.crossings(data["time"], data["v(ref)"], 0.9, "rise")
    assert rises == pytest.approx([edge + whole.loop.EDGE / 2 for edge in edges], abs=1e-12)


def test_refused_alter_stops_the_run(whole, tmp_path):
    edges, highs = pulses(300, period=2e-9)
    with pytest.raises(whole.loop.SimulationError):
        session_run(whole, tmp_path, edges, highs, 300)
