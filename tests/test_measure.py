import math
import shutil
import subprocess

import numpy as np
import pytest

from orange_sweep.measure import (
    code_read_times,
    count_error,
    crossings,
    cycles_between,
    decode_pi_words,
    landing_codes,
    lock_time,
    mean_frequency,
    mean_power,
    modulator_free_error,
    peak_abs,
    phase_error,
    read_wrdata,
    ref_spur_dbc,
    setup_time,
    unwrap_codes,
)

PS = 1e-12
NS = 1e-9


def uneven_time(t_stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.6 * step, 1.4 * step, int(1.2 * t_stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_stop]


def trapezoid(t, period, high, edge, delay):
    # 0 to 1.8 V pulse train, rising edge starting at delay + k * period
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - edge - high) / edge, 0, 1)
    return 1.8 * (rise - fall)


# READ_WRDATA WITH NGSPICE

DECK = """wrdata layouts
Vsin a 0 SIN(0 1 1G)
R1 a b 1k
C1 b 0 1p
Vsup s 0 1.8
Rload s 0 1k
.option method=trap
.control
set num_threads=1
tran 10p 3n
wrdata plain.txt v(a) v(b) i(vsup)
set wr_vecnames
wrdata names.txt v(a) v(b) i(vsup)
set wr_singlescale
wrdata single_names.txt v(a) v(b) i(vsup)
unset wr_vecnames
wrdata single.txt v(a) v(b) i(vsup)
.endc
.end
"""


@pytest.fixture(scope="module")
def ngspice_files(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the wrdata layouts cannot be checked")
    folder = tmp_path_factory.mktemp("wrdata")
    (folder / "layouts.sp").write_text(DECK)
    run = subprocess.run(["ngspice", "-b", "layouts.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


@pytest.mark.parametrize("layout", ["plain.txt", "names.txt", "single_names.txt", "single.txt"])
def test_read_wrdata_layouts(ngspice_files, layout):
    names = ["v(a)", "v(b)", "i(vsup)"]
    data = read_wrdata(ngspice_files / layout, names)
    assert list(data) == ["time"] + names
    t = data["time"]
    assert t.size > 100 and t[-1] == pytest.approx(3 * NS)
    assert np.max(np.abs(data["v(a)"] - np.sin(2 * np.pi * 1e9 * t))) < 1e-5
    assert np.max(data["v(b)"]) < 0.5
    assert np.all(data["i(vsup)"] == pytest.approx(-1.8e-3))

    # the source reports current into its + node, so the power must come out positive
    assert mean_power(t, data["i(vsup)"], 1.8, 0.5 * NS, 2.5 * NS) == pytest.approx(3.24e-3, rel=1e-6)


def test_read_wrdata_names_from_header(ngspice_files):
    paired = read_wrdata(ngspice_files / "names.txt")
    single = read_wrdata(ngspice_files / "single_names.txt")
    assert list(paired) == list(single) == ["time", "v(a)", "v(b)", "i(vsup)"]
    assert np.array_equal(paired["v(b)"], single["v(b)"])


def test_read_wrdata_header_mismatch(ngspice_files):
    with pytest.raises(ValueError, match="do not match"):
        read_wrdata(ngspice_files / "names.txt", ["v(b)", "v(a)", "i(vsup)"])


def test_read_wrdata_needs_names_without_header(ngspice_files):
    with pytest.raises(ValueError, match="names"):
        read_wrdata(ngspice_files / "plain.txt")


def test_read_wrdata_wrong_name_count(ngspice_files):
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(ngspice_files / "plain.txt", ["v(a)", "v(b)"])


GARBLED = {
    "empty": "",
    "one row": "0 1 0 2\n",
    "short row": "0 1 0 2\n1e-12 1.1 1e-12 2.1\n2e-12 1.2 2e-12\n",
    "word": "0 1 0 2\n1e-12 1.1 1e-12 oops\n",
    "nan": "0 1 0 2\n1e-12 nan 1e-12 2.1\n",
    "time backwards": "0 1 0 2\n2e-12 1.1 2e-12 2.1\n1e-12 1.2 1e-12 2.2\n",
    "time repeated": "0 1 0 2\n1e-12 1.1 1e-12 2.1\n1e-12 1.2 1e-12 2.2\n",
    "time columns differ": "0 1 0 2\n1e-12 1.1 3e-12 2.1\n",
    "mixed first line": "time 1 time 2\n1e-12 1.1 1e-12 2.1\n",
}


@pytest.mark.parametrize("case", GARBLED)
def test_read_wrdata_garbled(tmp_path, case):
    path = tmp_path / "garbled.txt"
    path.write_text(GARBLED[case])
    with pytest.raises(ValueError):
        read_wrdata(path, ["v(x)", "v(y)"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["v(x)"])


# CROSSINGS

def test_crossings_delay_and_edges():
    t = uneven_time(10 * NS, 2 * PS)
    period, high, edge = 1 * NS, 300 * PS, 20 * PS
    early = trapezoid(t, period, high, edge, 100 * PS)
    late = trapezoid(t, period, high, edge, 137 * PS)

    rises = crossings(t, late, 0.9, "rise")
    falls = crossings(t, late, 0.9, "fall")
    assert rises == pytest.approx(137 * PS + 10 * PS + period * np.arange(rises.size), abs=1e-3 * PS)
    assert falls == pytest.approx(137 * PS + 330 * PS + period * np.arange(falls.size), abs=1e-3 * PS)
    assert rises.size == falls.size == 10

    both = crossings(t, late, 0.9, "both")
    assert np.array_equal(both, np.sort(np.concatenate((rises, falls))))

    delay = crossings(t, late, 0.9) - crossings(t, early, 0.9)
    assert delay == pytest.approx(np.full(10, 37 * PS), abs=1e-3 * PS)


def test_crossings_sample_on_level():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert crossings(t, v, 1.0, "rise") == pytest.approx([1.0])
    assert crossings(t, v, 1.0, "fall") == pytest.approx([3.0])
    assert crossings(t, v, 5.0, "both").size == 0


@pytest.mark.parametrize(
    "t, v",
    [
        ([], []),
        ([0.0], [1.0]),
        ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
        ([0.0, 1.0, 2.0], [0.0, 1.0]),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
        ([[0.0, 1.0]], [[0.0, 1.0]]),
    ],
    ids=["empty", "one sample", "nan", "mismatched", "unsorted", "two-dimensional"],
)
def test_crossings_bad_input(t, v):
    with pytest.raises(ValueError):
        crossings(t, v, 0.5)


def test_crossings_bad_edge():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "rising")


# MEAN FREQUENCY

@pytest.mark.parametrize("frequency, ppm", [(2.985e9, -5000.0), (3e9 * (1 + 10e-6), 10.0)])
def test_mean_frequency_ppm(frequency, ppm):
    t = uneven_time(1040 * NS, 6.7 * PS)
    v = 0.9 + 0.4 * np.sin(2 * np.pi * frequency * t + 0.3)
    t_start = 3.3 * NS
    measured = mean_frequency(t, v, 0.9, t_start, t_start + 1024 * NS)
    assert (measured / 3e9 - 1) * 1e6 == pytest.approx(ppm, abs=1.0)


def test_mean_frequency_fractional_window():
    t = uneven_time(20 * NS, 2 * PS)
    v = trapezoid(t, 1.6 * NS, 500 * PS, 30 * PS, 0.2 * NS)
    assert mean_frequency(t, v, 0.9, 1.234 * NS, 8.765 * NS) == pytest.approx(625e6, rel=1e-9)


def test_mean_frequency_bad_window():
    t = uneven_time(20 * NS, 2 * PS)
    v = np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(ValueError):
        mean_frequency(t, v, 0.0, 5 * NS, 5 * NS)
    with pytest.raises(ValueError):
        mean_frequency(t, v, 0.0, 1 * NS, 25 * NS)
    with pytest.raises(ValueError):
        mean_frequency(t, v, 0.0, 0.1 * NS, 5 * NS)
    with pytest.raises(ValueError):
        mean_frequency(t, np.zeros_like(t), 0.5, 1 * NS, 5 * NS)


# PHASE ERROR

def test_phase_error_sign_and_pairing():
    ref = 8 * NS * np.arange(10) + 1 * NS
    offset = np.full(10, 37 * PS)
    offset[3] = -50 * PS
    fb = ref + offset
    fb = np.delete(fb, 6)
    fb = np.sort(np.append(fb, ref[6] + 5 * NS))

    times, errors = phase_error(ref, fb)
    assert np.array_equal(times, np.delete(ref, 6))
    assert errors == pytest.approx(np.delete(offset, 6), abs=1e-6 * PS)
    assert errors[3] < 0 < errors[0]


def test_phase_error_no_pairs():
    ref = 8 * NS * np.arange(10)
    with pytest.raises(ValueError, match="no feedback edge"):
        phase_error(ref, [ref[-1] + 10 * NS, ref[-1] + 18 * NS])


@pytest.mark.parametrize(
    "ref, fb",
    [
        ([0.0, 8e-9], []),
        ([0.0], [0.0]),
        ([0.0, 8e-9, 4e-9], [0.0]),
        ([0.0, np.nan], [0.0]),
    ],
    ids=["no fb", "one ref", "unsorted", "nan"],
)
def test_phase_error_bad_input(ref, fb):
    with pytest.raises(ValueError):
        phase_error(ref, fb)


# LOCK TIME AND PEAK

def settling():
    times = 8 * NS * np.arange(100)
    errors = 200 * PS * np.exp(-np.arange(100) / 8.0) * np.cos(np.arange(100))
    return times, errors


def test_lock_time_late_excursion():
    times, errors = settling()
    limit = 5 * PS
    outside = np.flatnonzero(np.abs(errors) > limit)
    assert lock_time(times, errors, limit) == times[outside[-1] + 1]

    errors[70] = -8 * PS
    assert lock_time(times, errors, limit) == times[71]


def test_lock_time_not_locked():
    times, errors = settling()
    errors[-1] = 6 * PS
    assert lock_time(times, errors, 5 * PS) is None
    assert lock_time(times, np.full(100, 30 * PS), 5 * PS) is None
    assert lock_time(times, np.full(100, 3 * PS), 5 * PS) == times[0]


@pytest.mark.parametrize(
    "times, errors, limit",
    [([], [], 1.0), ([0.0, 1.0], [0.0], 1.0), ([1.0, 0.0], [0.0, 0.0], 1.0), ([0.0, 1.0], [0.0, np.nan], 1.0), ([0.0, 1.0], [0.0, 0.0], -1.0)],
    ids=["empty", "mismatched", "unsorted", "nan", "negative limit"],
)
def test_lock_time_bad_input(times, errors, limit):
    with pytest.raises(ValueError):
        lock_time(times, errors, limit)


@pytest.mark.parametrize("errors, peak", [([3.0, -5.0, 1.0], 5.0), ([-5.0, 3.0, 1.0], 5.0), ([1.0, 7.0, -2.0], 7.0), ([-2.0, 1.0, 7.0], 7.0)])
def test_peak_abs_both_orders(errors, peak):
    assert peak_abs([1.0, 2.0, 3.0], errors, 0.0) == peak


def test_peak_abs_start():
    times = [1.0, 2.0, 3.0, 4.0]
    errors = [-9.0, 4.0, -6.0, 2.0]
    assert peak_abs(times, errors, 2.0) == 6.0
    assert peak_abs(times, errors, 4.0) == 2.0
    with pytest.raises(ValueError):
        peak_abs(times, errors, 4.5)
    with pytest.raises(ValueError):
        peak_abs(times, errors[:3], 0.0)


# REFERENCE SPUR

def vctrl_ripple(amplitude, seed=2):
    t = uneven_time(200 * NS, 5 * PS, seed)
    w = 2 * np.pi * 125e6
    drift = 10e-3 * t / (64 * NS)
    return t, 0.9 + drift + amplitude * np.sin(w * t + 0.7) + 3e-3 * np.sin(2 * w * t)


def test_ref_spur_known_ripple():
    t, v = vctrl_ripple(1e-3)
    expected = 20 * math.log10(80e6 * 1e-3 / (2 * 125e6))
    assert ref_spur_dbc(t, v, 125e6, 80e6, periods=8) == pytest.approx(expected, abs=0.05)
    assert expected == pytest.approx(-69.90, abs=0.01)

    t, v = vctrl_ripple(2e-3)
    assert ref_spur_dbc(t, v, 125e6, 80e6, periods=8) == pytest.approx(expected + 6.02, abs=0.05)


def test_ref_spur_bad_input():
    t, v = vctrl_ripple(1e-3)
    with pytest.raises(ValueError):
        ref_spur_dbc(t, v, 125e6, 80e6, periods=30)
    with pytest.raises(ValueError):
        ref_spur_dbc(t, v, 125e6, 80e6, periods=0)
    with pytest.raises(ValueError):
        ref_spur_dbc(t, v, 0.0, 80e6)
    with pytest.raises(ValueError):
        ref_spur_dbc(t, np.full_like(t, 0.9), 125e6, 80e6)


# SUPPLY POWER

def test_mean_power_pulsed_current():
    t = uneven_time(100 * NS, 5 * PS)
    current = -1e-3 - 2e-3 * (np.mod(t, 4 * NS) < 0.8 * NS)
    assert mean_power(t, current, 1.8, 8 * NS, 88 * NS) == pytest.approx(1.8 * 1.4e-3, rel=2e-3)
    assert mean_power(t, -current, 1.8, 8 * NS, 88 * NS) == pytest.approx(-1.8 * 1.4e-3, rel=2e-3)


def test_mean_power_window_between_samples():
    t = np.array([0.0, 1.0, 3.0, 6.0])
    current = np.array([-1.0, -1.0, -3.0, -3.0])
    assert mean_power(t, current, 2.0, 0.5, 2.0) == pytest.approx(2.0 * (0.5 * 1.0 + 1.0 * 1.5) / 1.5)


def test_mean_power_bad_input():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        mean_power(t, np.ones(10), 1.8, 0.1, 0.9)
    with pytest.raises(ValueError):
        mean_power(t, np.ones(11), 1.8, 0.9, 0.1)
    with pytest.raises(ValueError):
        mean_power(t, np.ones(11), 1.8, 0.1, 1.1)
    with pytest.raises(ValueError):
        mean_power(t, np.ones(11), float("nan"), 0.1, 0.9)
    with pytest.raises(ValueError):
        mean_power(t, np.ones(11), None, 0.1, 0.9)
    with pytest.raises(ValueError):
        mean_power(t, None, 1.8, 0.1, 0.9)


# INTERPOLATOR CODES

def encode(code):
    # the inverse of the decode, written from pi_decode.sv
    quadrant, offset = divmod(code, 8)
    level = offset if quadrant & 1 else 8 - offset
    sign_i = (quadrant >> 1) ^ (quadrant & 1)
    sign_q = quadrant >> 1
    return sign_i, sign_q, [index < level for index in range(8)]


def words(codes):
    encoded = [encode(code) for code in codes]
    return ([word[0] for word in encoded], [word[1] for word in encoded], [word[2] for word in encoded])


def test_decode_every_code():
    assert list(decode_pi_words(*words(range(32)))) == list(range(32))


def test_decode_quadrant_signs():
    # code 8 is +Q (sign_i high, no I weight) and code 24 is -Q
    assert list(decode_pi_words([1, 0], [0, 1], [[False] * 8, [False] * 8])) == [8, 24]


@pytest.mark.parametrize("weights", [[True, False, True] + [False] * 5, [False] + [True] * 7])
def test_decode_rejects_broken_thermometer(weights):
    with pytest.raises(ValueError, match="thermometer"):
        decode_pi_words([0], [0], [weights])


def test_decode_rejects_empty_weight_in_even_quadrant():
    with pytest.raises(ValueError, match="no code"):
        decode_pi_words([0], [0], [[False] * 8])


def test_decode_rejects_mismatched_lengths():
    with pytest.raises(ValueError):
        decode_pi_words([0, 0], [0], [[True] * 8])


def test_unwrap_codes_through_a_turn():
    assert list(unwrap_codes([28, 30, 31, 1, 9, 17, 25, 1])) == [28, 30, 31, 33, 41, 49, 57, 65]


def test_unwrap_codes_backwards():
    assert list(unwrap_codes([1, 31, 30])) == [1, -1, -2]


@pytest.mark.parametrize("codes", [[0, 32], [0, 1.5], [-1, 0], [], [0, float("nan")]])
def test_unwrap_codes_bad_input(codes):
    with pytest.raises(ValueError):
        unwrap_codes(codes)


# VCO CYCLES PER FEEDBACK PERIOD

def test_cycles_between_fractional():
    vco = np.arange(200) * 1 / 3e9 + 7 * PS
    fb = np.array([10.25, 33.75, 58.0]) / 3e9 + 7 * PS
    assert cycles_between(vco, fb) == pytest.approx([23.5, 24.25])


def test_cycles_between_must_be_bracketed():
    vco = np.arange(50) / 3e9
    with pytest.raises(ValueError, match="bracketed"):
        cycles_between(vco, np.array([1, 60]) / 3e9)


def test_count_error_sees_a_lost_edge():
    # a period that advances 8 codes holds 23.5 cycles, and 25.5 when a 1.5 GHz edge is lost
    assert count_error([23.5, 25.5, 24.0], [8, 8, 0]) == pytest.approx([0, 2, 0])


def test_count_error_sign_of_the_code_step():
    # advancing codes shorten the period, so 24.5 cycles with 8 codes advanced is one cycle over
    assert count_error([24.5], [8]) == pytest.approx([1.0])
    assert count_error([22.5], [-8]) == pytest.approx([-2.0])


def test_count_error_lengths():
    with pytest.raises(ValueError, match="periods"):
        count_error([24, 24], [0])


def test_modulator_free_error_removes_the_advance():
    # a VCO held at f with the codes advancing at their mean rate leaves the error where it began
    f = 3e9 * (1 - 15 / 3072)
    t_ref = 8 * NS
    k = np.arange(12)
    codes = np.floor(k * 15 / 8)
    errors = 300 * PS + k * (24 / f - t_ref) - codes / (16 * f)
    residual = modulator_free_error(k * t_ref, errors, codes, f, t_ref)
    assert residual == pytest.approx(np.full(12, 300 * PS), abs=1e-15)


def test_modulator_free_error_keeps_the_correction():
    # an fb edge 10 ps earlier each period than the modulator explains is the loop's own gain
    f = 3e9 * (1 - 15 / 3072)
    t_ref = 8 * NS
    k = np.arange(5)
    codes = 2 * k
    errors = 300 * PS - 10 * PS * k + k * (24 / f - t_ref) - codes / (16 * f)
    residual = modulator_free_error(k * t_ref, errors, codes, f, t_ref)
    assert residual == pytest.approx(300 * PS - 10 * PS * k, abs=1e-15)


def test_modulator_free_error_bad_input():
    with pytest.raises(ValueError):
        modulator_free_error([0, 8 * NS], [0, 0], [0], 3e9, 8 * NS)
    with pytest.raises(ValueError):
        modulator_free_error([0, 8 * NS], [0, 0], [0, 1], 0, 8 * NS)


def test_landing_codes_of_a_spilled_half_step():
    # half of an 8-code step counted in the next period reads 4 codes there
    assert landing_codes([0.0, 0.25, -0.25, 0.01]) == pytest.approx(4.0)


def test_landing_codes_takes_the_worst_in_either_order():
    assert landing_codes([0.03, -0.511]) == pytest.approx(8.176)
    assert landing_codes([-0.511, 0.03]) == pytest.approx(8.176)
    assert landing_codes([0.02, -0.01]) == pytest.approx(0.32)
    assert landing_codes([-0.01, 0.02]) == pytest.approx(0.32)


def test_landing_codes_bad_input():
    with pytest.raises(ValueError):
        landing_codes([])
    with pytest.raises(ValueError):
        landing_codes([0.1, float("nan")])
    with pytest.raises(ValueError):
        landing_codes([[0.1, 0.2]])


def test_code_read_times_mid_period():
    edges = np.array([10.3, 18.3, 26.2, 34.4]) * NS
    expected = np.array([6.3, 14.3, 22.25, 30.3]) * NS
    assert code_read_times(edges, 8 * NS) == pytest.approx(expected, abs=1e-15)


def test_code_read_times_bad_input():
    with pytest.raises(ValueError):
        code_read_times([18.3 * NS, 10.3 * NS], 8 * NS)
    with pytest.raises(ValueError):
        code_read_times([10.3 * NS, float("nan")], 8 * NS)
    with pytest.raises(ValueError):
        code_read_times([10.3 * NS, 18.3 * NS], 0)


def test_setup_time_finds_the_edge():
    calls = []

    def passes(lead):
        calls.append(lead)
        return lead >= 137 * PS

    found = setup_time(passes, 1 * NS, -0.2 * NS, 9)
    assert len(calls) == 11
    assert 137 * PS <= found <= 137 * PS + 1.2 * NS / 2 ** 9


def test_setup_time_of_a_negative_setup():
    found = setup_time(lambda lead: lead >= -60 * PS, 1 * NS, -0.2 * NS, 10)
    assert found == pytest.approx(-60 * PS, abs=1.2 * NS / 2 ** 10)


def test_setup_time_needs_a_bracket():
    with pytest.raises(ValueError, match="fails"):
        setup_time(lambda lead: False, 1 * NS, -0.2 * NS, 8)
    with pytest.raises(ValueError, match="passes"):
        setup_time(lambda lead: True, 1 * NS, -0.2 * NS, 8)
    with pytest.raises(ValueError):
        setup_time(lambda lead: lead > 0, -0.2 * NS, 1 * NS, 8)
    with pytest.raises(ValueError):
        setup_time(lambda lead: lead > 0, 1 * NS, -0.2 * NS, 0)
