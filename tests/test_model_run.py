import shutil
from pathlib import Path

import numpy as np
import pytest

from orange_sweep import model_run

IDEAL = Path(__file__).resolve().parent / "cases" / "model_ideal"
IDEAL_SPREAD_PPM = 15 / 3072 * 1e6            # 4882.8 ppm at m = 15
PROFILE_KHZ = 1 / (1920 * 16e-9) / 1e3        # 32.55 kHz


def copy_case(tmp_path, name="params"):
    folder = tmp_path / name
    shutil.copytree(IDEAL, folder)
    return folder


def lock_point():
    folder = model_run.check_folder(IDEAL)
    band = model_run.search_band(folder["vco"])
    return band, model_run.lock_vctrl(folder["vco"], band, 3e9 * (1 - 15 / 3072))


# PARAMETER FOLDER

def test_ideal_folder_reads():
    folder = model_run.check_folder(IDEAL)
    assert folder["values"]["r_ohm"] == 27e3
    assert folder["vco"].shape == (32, 13)
    assert folder["pi"][31] == 31


@pytest.mark.parametrize("file", ["model_params.txt", "vco_table.txt", "pump_table.txt", "pi_table.txt"])
def test_missing_file_fails(tmp_path, file):
    folder = copy_case(tmp_path)
    (folder / file).unlink()
    with pytest.raises(model_run.ModelError):
        model_run.check_folder(folder)


@pytest.mark.parametrize("file, old, new", [
    ("model_params.txt", "r_ohm 27e3", "r_ohm 27e3junk"),
    ("model_params.txt", "c1_f 19.2e-12\n", ""),
    ("model_params.txt", "vdd_v 1.8", "vdd_v 1.8\nvdd_v 1.8"),
    ("model_params.txt", "leak_a -5e-13", "leak_a nan"),
    ("vco_table.txt", "5 0.70 ", "5 0.72 "),
    ("pump_table.txt", "0.90 100e-6 100e-6", "0.90 100e-6 -100e-6"),
    ("pi_table.txt", "7 7\n", "7\n"),
])
def test_garbled_file_fails(tmp_path, file, old, new):
    folder = copy_case(tmp_path)
    text = (folder / file).read_text()
    assert old in text
    (folder / file).write_text(text.replace(old, new, 1))
    with pytest.raises(model_run.ModelError):
        model_run.check_folder(folder)


def test_simulator_rejects_a_garbled_table(tmp_path):
    # The block models read the folder themselves, so a bench that skips the Python
    # check must still stop on a bad line.
    folder = copy_case(tmp_path)
    (folder / "pi_table.txt").write_text((folder / "pi_table.txt").read_text().replace("12 12\n", "12 x\n"))
    band, vctrl = lock_point()
    vvp = model_run.compile_bench("loop_bench", tmp_path)
    with pytest.raises(model_run.ModelError):
        model_run.run_bench(vvp, model_run._loop_arguments(folder.resolve(), "pi", "held", band, vctrl,
                                                            1e-9, 100e-9), tmp_path, "garbled")


# MEASUREMENTS

def test_pfd_error_sign_and_pairing():
    ref = np.arange(5) * 8e-9
    fb = ref + np.array([1e-9, -0.5e-9, 0.0, 3e-9, 2e-9])
    errors = model_run.pfd_errors(ref, np.delete(fb, 2))
    assert errors[0] == pytest.approx(1e-9)
    assert errors[1] == pytest.approx(-0.5e-9)
    assert np.isinf(errors[2])
    assert errors[3] == pytest.approx(3e-9)


def test_settled_from():
    times = np.arange(6.0)
    assert model_run.settled_from(times, np.array([5, 3, 0.5, 0.2, -0.1, 0.3]), 1.0) == 2.0
    assert model_run.settled_from(times, np.array([0.5, 3, 0.5, 0.2, -0.1, 0.3]), 1.0) == 2.0
    assert model_run.settled_from(times, np.array([0.5, 0.5, 0.5, 0.2, -0.1, 3]), 1.0) is None
    assert model_run.settled_from(times, np.array([0.5, 0.5, 0.5, 0.2, np.inf, 0.3]), 1.0) == 5.0


def synthetic_record(settle_times, lock_time=None):
    # Ref edges every 8 ns, fb 1 ns late until each window's settle time, then 5 ps late.
    record = {"reset": np.array([[0.0]]), "wake": [], "window": []}
    ref = []
    fb = []
    start = 0.0
    for phase, settle in enumerate(settle_times):
        wake = start + 1e-6
        edges = wake + np.arange(1, 1000) * 8e-9
        ref.append(edges)
        fb.append(edges + np.where(edges < wake + settle, 1e-9, 5e-12))
        record["wake"].append([wake, phase])
        record["window"].append([edges[-1] + 1e-9])
        start = edges[-1] + 1e-9
    record["ref"] = np.concatenate(ref)[:, None]
    record["fb"] = np.concatenate(fb)[:, None]
    record["wake"] = np.array(record["wake"])
    record["window"] = np.array(record["window"])
    record["end"] = np.array([[start]])
    record["lock"] = np.array([[0.0, 0.0], [lock_time or 0.0, 1.0]])
    return record


@pytest.mark.parametrize("settle", [(1.2e-6, 1.6e-6) + (1e-6,) * 6, (1e-6,) * 6 + (1.6e-6, 1.2e-6)])
def test_relock_worst_in_either_order(settle):
    times = model_run.relock_times_us(synthetic_record(settle))
    assert max(times) == pytest.approx(1.6, abs=0.01)
    assert min(times) == pytest.approx(1.0, abs=0.01)


def test_relock_needs_eight_wakes():
    record = synthetic_record((1e-6,) * 7)
    with pytest.raises(model_run.ModelError):
        model_run.relock_times_us(record)


@pytest.mark.parametrize("settle, lock, expected", [(2e-6, 3e-6, 3.0), (3e-6, 2e-6, 3.0)])
def test_cold_lock_takes_the_later_of_lock_and_error(settle, lock, expected):
    record = synthetic_record((settle,))
    wake = record["wake"][0, 0]
    record["lock"] = np.array([[0.0, 0.0], [wake + lock, 1.0]])
    record["reset"] = np.array([[wake]])
    # 100 ps is the limit here, so settle where the 1 ns error ends
    assert model_run.cold_lock_us(record) == pytest.approx(expected, abs=0.01)


def test_cold_lock_needs_lock():
    record = synthetic_record((1e-6,))
    record["lock"] = np.array([[0.0, 0.0]])
    with pytest.raises(model_run.ModelError):
        model_run.cold_lock_us(record)


def triangle_frequency(depths):
    # One ref period per sample, m stepping every 128 periods, one profile per depth.
    steps = list(range(16)) + list(range(14, 0, -1))
    frequency = []
    for depth in depths:
        for m in steps:
            frequency += [3e9 * (1 - depth * m / 15 / 3072)] * 128
    times = (np.arange(len(frequency)) + 1) * 8e-9
    return {"frequency": np.column_stack([times, frequency])}


@pytest.mark.parametrize("depths", [(15, 14.5), (14.5, 15)])
def test_spread_figures_known_triangle(tmp_path, depths):
    figures = model_run.spread_figures(triangle_frequency(depths), "pi", tmp_path)
    assert figures["spread_ppm_pi"] == pytest.approx(IDEAL_SPREAD_PPM, abs=0.01)
    assert figures["profile_khz_pi"] == pytest.approx(PROFILE_KHZ, rel=1e-3)
    written = np.loadtxt(tmp_path / "vco_frequency_pi.txt")
    assert written.shape == (7680, 2)


def test_spread_figures_need_two_periods(tmp_path):
    record = triangle_frequency((15, 15))
    record["frequency"] = record["frequency"][:7000]
    with pytest.raises(model_run.ModelError):
        model_run.spread_figures(record, "pi", tmp_path)


def test_lock_point_above_a_tap():
    folder = model_run.check_folder(IDEAL)
    scaled, band, level, v_lock, scale = model_run.table_above_tap(folder["vco"])
    assert abs(scale - 1) < 0.01
    assert model_run.search_band(scaled) == band
    assert v_lock == pytest.approx(model_run.PRESET_TAPS[level] + 2e-3)
    assert model_run.lock_vctrl(scaled, band) == pytest.approx(v_lock, abs=1e-6)


# MODEL RUNS

def test_spread_pi_known_answer(tmp_path):
    figures = model_run.spread_case(IDEAL, tmp_path, "pi")
    assert figures["spread_ppm_pi"] == pytest.approx(IDEAL_SPREAD_PPM, abs=40)
    assert figures["profile_khz_pi"] == pytest.approx(PROFILE_KHZ, rel=2e-3)
    written = np.loadtxt(tmp_path / "vco_frequency_pi.txt")
    assert written.shape == (7680, 2)
    assert np.all(np.diff(written[:, 0]) == pytest.approx(8e-9))


def test_cold_start_locks(tmp_path):
    # Five search races, three refinement races, acquisition and 128 cycles of lock detection.
    assert 8.0 < model_run.cold_case(IDEAL, tmp_path) < 14.0

    # The ideal folder's replica is the release, the latency from a PI edge and half a PI
    # cycle, so the first fb edge of every race and of the close lands within half a PI
    # cycle of a ref_match edge.
    record = model_run.read_record(tmp_path / "cold.txt")
    ref, fb = record["ref"][:, 0], record["fb"][:, 0]
    firsts = [fb[fb > release][0] for release in record["release"][:, 0] if np.any(fb > release)]
    errors = np.array([first - ref[np.argmin(np.abs(ref - first))] for first in firsts])
    assert len(firsts) >= 9
    assert np.all(np.abs(errors) <= 0.5 / 1.5e9 + 1e-12)


def linear_loop(times, initial_error, kvco, f_vco):
    # Continuous-time loop with the ideal folder's R, C1, C2 (drawn plus VCO load) and pump:
    # the mean pump current is Icp e / T_ref, and fb gains Kvco v / f_vco seconds per second.
    r, c1, c2, icp = 27e3, 19.2e-12, 0.95e-12, 100e-6
    step = 1e-11
    error, v2, v1 = initial_error, 0.0, 0.0
    trace = []
    for _ in range(int(times[-1] / step) + 2):
        trace.append(error)
        resistor = (v2 - v1) / r
        v2 += step * (icp * error / 8e-9 - resistor) / c2
        v1 += step * resistor / c1
        error -= step * kvco * v2 / f_vco
    return np.interp(times, np.arange(len(trace)) * step, trace)


def test_step_response_follows_the_linear_loop(tmp_path):
    band, vctrl = lock_point()
    times, errors = model_run.step_response(IDEAL, tmp_path, "pi", 1e-9, vctrl, band, 1.6e-6)
    # A word reaches the PI on the fb rise after its catch, a period later than the mean
    # advance of 1.875 codes a period assumes, so fb starts that much later.
    lag = 1.875 / (32 * 1.5e9)
    expected = linear_loop(times, 1e-9 + lag, 80e6, 3e9 * (1 - 15 / 3072))
    assert times[-1] > 1.5e-6
    assert np.max(np.abs(errors - expected)) < 0.06e-9
    # the undershoot, with the modulator's quantization on top
    assert errors.min() == pytest.approx(expected.min(), abs=25e-12)


def halved_curve(folder):
    lines = []
    for line in (IDEAL / "charge_curve.txt").read_text().splitlines():
        fields = line.split()
        lines.append(line if line.startswith("#") else f"{fields[0]} {0.5 * float(fields[1]):.5e}")
    (folder / "charge_curve.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("initial", [1e-9, -1e-9])
def test_step_response_sees_half_the_delivered_charge(tmp_path, initial):
    # The DC table stays at 100 uA, so only the charge law can slow the loop, with fb late
    # (up leads) or early (down leads).
    half = copy_case(tmp_path, "half_charge")
    halved_curve(half)
    band, vctrl = lock_point()
    runs = {}
    for name, folder in (("full", IDEAL), ("half", half)):
        runs[name] = model_run.step_response(folder, tmp_path / name, "pi", initial, vctrl, band, 1.6e-6)

    times, full = runs["full"]
    _, half_errors = runs["half"]
    assert full[0] == pytest.approx(initial, abs=5e-12)

    # The pump pulls the error towards zero, and half the charge does it half as fast.
    # The first period is left out, because its codes have not moved yet.
    sign = np.sign(initial)
    first_full = sign * (full[2] - full[8])
    first_half = sign * (half_errors[2] - half_errors[8])
    assert first_full > 0 and first_half > 0
    assert first_full / first_half == pytest.approx(2.0, rel=0.15)

    # over the whole response the two differ by more than the 20 % model agreement allows
    count = min(full.size, half_errors.size)
    assert times[count - 1] > 1.5e-6
    assert np.max(np.abs(full[:count] - half_errors[:count])) > 0.2 * 1e-9


def test_step_response_takes_only_the_shape_of_the_pump_table(tmp_path):
    # The charge comes from the curve, and the DC table only scales it with vctrl, so a table
    # halved at every level leaves the response as it was, but for the few ps by which the
    # halved table moves its charge into the reset overlap.
    half = copy_case(tmp_path, "half_pump")
    (half / "pump_table.txt").write_text((IDEAL / "pump_table.txt").read_text().replace("100e-6", "50e-6"))
    band, vctrl = lock_point()
    runs = [model_run.step_response(folder, tmp_path / name, "pi", 1e-9, vctrl, band, 0.5e-6)
            for name, folder in (("full", IDEAL), ("half", half))]
    (times, full), (half_times, half_errors) = runs
    assert times.size == half_times.size > 60
    assert full[2] - full[8] > 100e-12
    assert np.max(np.abs(full - half_errors)) < 5e-12


@pytest.mark.parametrize("old, new", [("2.0000e-11 2.00000e-15", "2.0000e-11 2.00000e-15 7"),
                                      ("2.0000e-11 2.00000e-15", "2.0000e-11 x"),
                                      ("5.0000e-11 5.00000e-15", "1.0000e-11 5.00000e-15")])
def test_simulator_rejects_a_garbled_charge_curve(tmp_path, old, new):
    folder = copy_case(tmp_path)
    text = (folder / "charge_curve.txt").read_text()
    assert old in text
    (folder / "charge_curve.txt").write_text(text.replace(old, new, 1))
    band, vctrl = lock_point()
    vvp = model_run.compile_bench("loop_bench", tmp_path)
    with pytest.raises(model_run.ModelError):
        model_run.run_bench(vvp, model_run._loop_arguments(folder.resolve(), "pi", "held", band, vctrl,
                                                            1e-9, 100e-9), tmp_path, "garbled")


def test_step_response_does_not_depend_on_the_start_time(tmp_path):
    # The loop bench's comparison writes vco_start_s as zero, which is safe only while the
    # step response is placed on fb's own edges.
    zero = copy_case(tmp_path, "zero_start")
    text = (IDEAL / "model_params.txt").read_text()
    assert "vco_start_s 100e-9" in text
    (zero / "model_params.txt").write_text(text.replace("vco_start_s 100e-9", "vco_start_s 0"))
    band, vctrl = lock_point()
    runs = [model_run.step_response(folder, tmp_path / name, "pi", 1e-9, vctrl, band, 0.5e-6)
            for name, folder in (("measured", IDEAL), ("zero", zero))]
    (times, errors), (zero_times, zero_errors) = runs
    assert times.size == zero_times.size > 60
    assert np.max(np.abs(times - zero_times)) < 1e-15
    assert np.max(np.abs(errors - zero_errors)) < 0.1e-12
