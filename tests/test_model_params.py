import math

import numpy as np
import pytest

from orange_sweep import model_params as mp
from orange_sweep.model_params import ParameterError


# FILES

def test_temperature_from_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_hot\n.option seed=1\n.temp 125\n.param vdd=1.71\n")
    assert mp.read_temperature(header) == 125


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.8\n")
    with pytest.raises(ParameterError):
        mp.read_temperature(header)


def test_parameters_read_back(tmp_path):
    path = tmp_path / "model_params.txt"
    path.write_text("# comment\nr_ohm 27000\nc1_f 1.92e-11  # C1\n\nband_lock 19\n")
    assert mp.read_parameters(path) == {"r_ohm": 27000, "c1_f": 1.92e-11, "band_lock": 19}


@pytest.mark.parametrize("text", ["r_ohm\n", "r_ohm 27k\n", "r_ohm 1 2\n", "r_ohm 1\nr_ohm 2\n", "r_ohm nan\n"])
def test_garbled_parameters_fail(tmp_path, text):
    path = tmp_path / "model_params.txt"
    path.write_text(text)
    with pytest.raises(ParameterError):
        mp.read_parameters(path)


def test_pump_table_current(tmp_path):
    path = tmp_path / "pump_table.txt"
    path.write_text("# vctrl_v i_up_a i_dn_a\n0.5 1.0e-4 0.9e-4\n1.0 1.1e-4 1.0e-4\n")
    pump = mp.read_pump_table(path)
    assert mp.pump_current(pump, 0.75) == pytest.approx(1.0e-4)
    with pytest.raises(ParameterError):
        mp.pump_current(pump, 1.2)


@pytest.mark.parametrize("text", ["0.5 1e-4\n", "0.5 1e-4 x\n", "", "1.0 1e-4 1e-4\n0.5 1e-4 1e-4\n"])
def test_garbled_pump_table_fails(tmp_path, text):
    path = tmp_path / "pump_table.txt"
    path.write_text(text)
    with pytest.raises(ParameterError):
        mp.read_pump_table(path)


# VCO

def staircase(frequencies, level_time, step=2e-12):
    """A sine whose frequency steps at each level boundary, phase continuous."""
    time = np.arange(0, level_time * len(frequencies), step)
    index = np.minimum((time // level_time).astype(int), len(frequencies) - 1)
    phase = np.cumsum(np.asarray(frequencies)[index]) * step
    return time, np.sin(2 * np.pi * phase)


def test_staircase_frequencies_known_answer():
    frequencies = [2.9e9, 2.95e9, 3.05e9]
    time, wave = staircase(frequencies, 2e-9)
    ends = [2e-9 * (index + 1) - 0.5e-9 for index in range(3)]
    measured = mp.staircase_frequencies(time, wave, ends, count=1.0e-9)
    assert measured == pytest.approx(frequencies, rel=2e-4)


def test_staircase_window_before_data_fails():
    time, wave = staircase([3e9], 2e-9)
    with pytest.raises(ParameterError):
        mp.staircase_frequencies(time, wave, [0.5e-9], count=1.2e-9)


def linear_table():
    levels = np.array(mp.VCO_LEVELS)
    # band 31 slowest, 12 MHz a band, 80 MHz/V
    return {band: (levels, 3.3e9 - band * 12e6 + 80e6 * (levels - 0.9)) for band in range(32)}


def test_lock_point_picks_slowest_fast_band():
    # at 1.10 V band 26 runs at 3.004 GHz and band 27 at 2.992 GHz
    band, vctrl = mp.lock_point(linear_table())
    assert band == 26
    assert vctrl == pytest.approx(1.05, abs=1e-9)


def test_lock_point_independent_of_order():
    table = linear_table()
    reversed_table = dict(reversed(list(table.items())))
    assert mp.lock_point(table) == mp.lock_point(reversed_table)


def test_lock_point_without_fast_band_fails():
    table = {band: (levels, frequencies - 1e9) for band, (levels, frequencies) in linear_table().items()}
    with pytest.raises(ParameterError):
        mp.lock_point(table)


def test_lock_point_falling_band_fails():
    levels = np.array(mp.VCO_LEVELS)
    with pytest.raises(ParameterError):
        mp.lock_point({0: (levels, 3.2e9 - 80e6 * levels)})


def test_local_slope_of_parabola():
    levels = np.array(mp.VCO_LEVELS)
    frequencies = 2.9e9 + 90e6 * levels - 20e6 * levels ** 2
    assert mp.local_slope(levels, frequencies, 0.62) == pytest.approx(90e6 - 40e6 * 0.62, rel=1e-6)
    assert mp.local_slope(levels, frequencies, 1.10) == pytest.approx(90e6 - 40e6 * 1.10, rel=1e-6)


def test_filled_bands_linear_in_inverse_square():
    levels = np.array(mp.VCO_LEVELS)
    # 1/f^2 in ns^2, falling with vctrl and rising with the band code
    exact = {band: (levels, 1e9 * (0.105 + 0.0004 * band - 0.003 * levels) ** -0.5) for band in range(32)}
    table = mp.fill_bands({band: exact[band] for band in (0, 16, 31)})
    for band in range(32):
        assert table[band][1] == pytest.approx(exact[band][1], rel=1e-12)


def test_filled_bands_keep_simulated_curves():
    table = linear_table()
    simulated = {band: table[band] for band in (0, 14, 15, 16, 31)}
    filled = mp.fill_bands(simulated)
    assert sorted(filled) == list(range(32))
    for band in simulated:
        assert np.array_equal(filled[band][1], table[band][1])


def test_filled_bands_need_both_ends():
    table = linear_table()
    with pytest.raises(ParameterError):
        mp.fill_bands({band: table[band] for band in (0, 16)})


def test_local_slope_outside_table_fails():
    levels = np.array(mp.VCO_LEVELS)
    with pytest.raises(ParameterError):
        mp.local_slope(levels, 3e9 + 80e6 * levels, 1.6)


# FILTER

def filter_response(r, c1, c2, frequency=mp.F_FILTER):
    s = 2j * math.pi * frequency
    inner = 1 / (1 + s * r * c1)
    return s * c2 + (1 - inner) / r, inner


def test_filter_values_known_answer():
    current, inner = filter_response(27e3, 19.2e-12, 0.42e-12)
    r, c1, c2 = mp.filter_values(mp.F_FILTER, current, inner)
    assert (r, c1, c2) == pytest.approx((27e3, 19.2e-12, 0.42e-12), rel=1e-6)


def test_filter_half_resistor_shows():
    current, inner = filter_response(13.5e3, 19.2e-12, 0.42e-12)
    r, c1, _ = mp.filter_values(mp.F_FILTER, current, inner)
    assert r == pytest.approx(13.5e3, rel=1e-6)
    assert c1 == pytest.approx(19.2e-12, rel=1e-6)


def test_filter_with_reversed_current_fails():
    current, inner = filter_response(27e3, 19.2e-12, 0.42e-12)
    with pytest.raises(ParameterError):
        mp.filter_values(mp.F_FILTER, -current, inner)


# PFD AND PUMP

def pulses(time, starts, width, edge=20e-12):
    wave = np.zeros_like(time)
    for start in starts:
        wave += np.clip((time - start) / edge, 0, 1) - np.clip((time - start - width) / edge, 0, 1)
    return 1.8 * wave


@pytest.mark.parametrize("late", ["up", "dn"])
def test_reset_width_is_overlap(late):
    time = np.arange(0, 40e-9, 1e-12)
    starts = np.arange(1e-9, 40e-9, mp.T_REF)
    early = pulses(time, starts, 500e-12)
    delayed = pulses(time, starts + 300e-12, 200e-12)
    up, dn = (delayed, early) if late == "up" else (early, delayed)
    assert mp.reset_width(time, up, dn, 0.9, 0) == pytest.approx(200e-12, abs=2e-12)


def test_reset_width_counts_pulses():
    time = np.arange(0, 40e-9, 1e-12)
    starts = np.arange(1e-9, 40e-9, mp.T_REF)
    wave = pulses(time, starts, 200e-12)
    assert mp.reset_width(time, wave, wave, 0.9, 0, least=starts.size) == pytest.approx(200e-12, abs=2e-12)
    with pytest.raises(ParameterError):
        mp.reset_width(time, wave, wave, 0.9, 0, least=starts.size + 1)


def test_reset_width_without_pulses_fails():
    time = np.arange(0, 40e-9, 1e-12)
    with pytest.raises(ParameterError):
        mp.reset_width(time, pulses(time, [1e-9], 300e-12), np.zeros_like(time), 0.9, 0)


def test_mismatch_either_way_round():
    levels = np.array([0.3, 0.5, 0.9, 1.2, 1.5])
    up = np.array([1.0, 1.0, 1.0, 1.0, 1.5]) * 1e-4
    down = np.array([1.0, 1.0, 1.04, 1.0, 1.0]) * 1e-4
    # 1.5 V lies outside the 0.45 to 1.25 V span and must not count
    assert mp.pump_mismatch(levels, up, down) == pytest.approx(100 * 0.04 / 1.02)
    assert mp.pump_mismatch(levels, down, up) == pytest.approx(100 * 0.04 / 1.02)


def test_reversed_pump_current_fails():
    levels = np.array([0.5, 0.9])
    with pytest.raises(ParameterError):
        mp.pump_mismatch(levels, np.array([1e-4, -1e-4]), np.array([1e-4, 1e-4]))


# VCO START

def start_wave(t_grow, t_settle, frequency=3e9, offset=0.01, step=2e-12, stop=120e-9):
    time = np.arange(0, stop, step)
    envelope = np.clip((time - 1e-9) / t_grow, 1e-3, 1)
    # frequency starts 1 % high and decays linearly to zero error at t_settle
    error = offset * np.clip(1 - (time - 1e-9) / t_settle, 0, 1)
    phase = np.cumsum(frequency * (1 + error)) * step
    return time, envelope * np.sin(2 * np.pi * phase)


def test_start_time_follows_frequency():
    time, wave = start_wave(5e-9, 50e-9)
    # 0.1 % is reached at 90 % of the linear decay, 45 ns after enable
    start, final = mp.start_time(time, wave, 1e-9)
    assert start == pytest.approx(45e-9, abs=0.5e-9)
    assert final == pytest.approx(3e9, rel=1e-5)


def test_start_time_follows_amplitude():
    time, wave = start_wave(40e-9, 10e-9)
    assert mp.start_time(time, wave, 1e-9)[0] == pytest.approx(36e-9, abs=0.5e-9)


def test_unsettled_start_fails():
    time, wave = start_wave(5e-9, 400e-9)
    with pytest.raises(ParameterError):
        mp.start_time(time, wave, 1e-9)


# INTERPOLATOR

def pi_text(phases):
    return "\n".join(f"code {code} phase {phase:g} error 0 step 1 iq 0 swing 0.4"
                     for code, phase in enumerate(phases)) + "\n"


def test_pi_phases_known_answer():
    codes = np.arange(32)
    error = 0.2 * np.sin(2 * np.pi * codes / 32)
    # delay behind I falls one code per code, wrapping at 32
    delay = np.mod(5.0 - codes + error, 32)
    phases = mp.pi_phases(pi_text(delay))
    assert phases == pytest.approx(codes - error, abs=1e-4)


def test_pi_phase_sign_matters():
    codes = np.arange(32)
    advancing = mp.pi_phases(pi_text(np.mod(-codes, 32)))
    assert advancing == pytest.approx(codes, abs=1e-6)
    with pytest.raises(AssertionError):
        assert mp.pi_phases(pi_text(codes)) == pytest.approx(codes, abs=0.5)


PI_DECK_LINES = """* pi: a test deck
.param t0=3n tcode=5.5n tedge=30p tsettle=2.8n
.tran 1p {t0+32*tcode} 0 6.5p
.control
let cycles = 3
.endc
"""


def test_pi_deck_settings_replaced():
    text = mp.pi_deck(PI_DECK_LINES, {"tcode": "3n", "tsettle": "1.5n", "cycles": "2", "tmax": "13p"})
    assert ".param t0=3n tcode=3n tedge=30p tsettle=1.5n" in text
    assert ".tran 1p {t0+32*tcode} 0 13p" in text
    assert "let cycles = 2" in text


@pytest.mark.parametrize("line", [".param t0=3n tcode=5.5n tedge=30p tsettle=2.8n", "let cycles = 3"])
def test_pi_deck_without_a_setting_fails(line):
    with pytest.raises(ParameterError):
        mp.pi_deck(PI_DECK_LINES.replace(line, "* gone"))


def test_pi_missing_code_fails():
    with pytest.raises(ParameterError):
        mp.pi_phases(pi_text(np.arange(31)))


def test_pi_garbled_phase_fails():
    text = pi_text(np.arange(32)).replace("code 7 phase 7", "code 7 phase nan")
    with pytest.raises(ParameterError):
        mp.pi_phases(text)


# PARAMETER FOLDER FROM GIVEN RESULTS

def given_results():
    levels = np.array(mp.VCO_LEVELS)
    curve = lambda band: 3.2e9 - 13e6 * band + 100e6 * (levels - 1.1)
    pump_levels = np.array(mp.PUMP_LEVELS)
    current = np.full(pump_levels.size, 100e-6)
    errors = np.array([-1000, -200, -50, -20, 0, 20, 50, 200, 1000]) * 1e-12
    return {
        "vco_table": {0: (levels, curve(0)), 31: (levels, curve(31))},
        "pi_table": np.arange(32) + 0.2 * np.sin(np.arange(32) * np.pi / 8),
        "div12_latency": (0.6e-9, 9, 0.1e-9),
        "reference_alignment": [("ref_rise_delay_s", 1.2e-9, ".6e"), ("ref_fall_delay_s", 2.0e-9, ".6e"),
                                ("release_delay_s", 0.1e-9, ".6e")],
        "vctrl_load": 0.53e-12,
        "pump": (pump_levels, {mp.TRIM: current * 1.01}, {mp.TRIM: current}, None),
        "leak": (None, {}, {}, np.array([-2e-12, -2e-12])),
        "filter": (27e3, 19.2e-12, 0.44e-12),
        "pfd_reset": 200e-12,
        "charge": (errors, 100e-6 * errors, None),
    }


def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* tt\n.temp 25\n")
    return path


def test_folder_from_given_results(tmp_path):
    from orange_sweep import model_run

    folder = mp.measure_parameters(header(tmp_path), tmp_path / "cells.spice", 1.8, tmp_path / "params",
                                   measurements=(), given=given_results())
    read = model_run.check_folder(folder)
    values = read["values"]
    assert values["vco_start_s"] == 0
    assert values["c_vco_f"] == pytest.approx(0.53e-12)
    assert values["ref_rise_delay_s"] == pytest.approx(1.2e-9)
    assert values["mismatch_pct"] == pytest.approx(100 * 0.01 / 1.005, rel=1e-3)
    assert values["kvco_low_hz_v"] == pytest.approx(100e6, rel=0.05)
    assert read["pi"] == pytest.approx(np.arange(32) + 0.2 * np.sin(np.arange(32) * np.pi / 8), abs=1e-4)
    assert "not measured" in (folder / "model_params.txt").read_text()

    # the model itself must run on the folder
    band, vctrl = model_run.search_band(read["vco"]), values["vctrl_lock_v"]
    times, errors = model_run.step_response(folder, tmp_path / "step", "pi", 1e-9, vctrl, band, 0.2e-6)
    assert times.size > 20 and errors[0] == pytest.approx(1e-9, abs=10e-12)


def test_step_response_set_leaves_out_only_the_start_and_pushing():
    assert set(mp.EVERY_MEASUREMENT) - set(mp.STEP_RESPONSE) == {"vco_start", "pushing"}


def test_unknown_measurement_fails(tmp_path):
    with pytest.raises(ParameterError, match="no measurement named"):
        mp.measure_parameters(header(tmp_path), tmp_path / "cells.spice", 1.8, tmp_path / "params",
                              measurements=("vco_tabel",), given=given_results())


def test_measurement_neither_taken_nor_given_fails(tmp_path):
    given = given_results()
    del given["pump"]
    with pytest.raises(ParameterError, match="pump"):
        mp.measure_parameters(header(tmp_path), tmp_path / "cells.spice", 1.8, tmp_path / "params",
                              measurements=(), given=given)


# FREQUENCY PUSHING

@pytest.mark.parametrize("raised, lowered, gain", [(3.0009e9, 2.9991e9, 3.6e12), (2.9991e9, 3.0009e9, -3.6e12)])
def test_pushing_gain_keeps_its_sign(raised, lowered, gain):
    assert mp.pushing_gain(raised, lowered, 0.25e-6) == pytest.approx(gain, rel=1e-9)


@pytest.mark.parametrize("raised, lowered, step", [(math.nan, 3e9, 0.25e-6), (3e9, 0.0, 0.25e-6), (3e9, 3e9, 0.0)])
def test_garbled_pushing_runs_fail(raised, lowered, step):
    with pytest.raises(ParameterError):
        mp.pushing_gain(raised, lowered, step)


def test_last_cycles_frequency_reads_the_end_of_the_run():
    time = np.arange(0, 20e-9, 1e-12)
    # 3.000 GHz for the first half, 3.003 GHz after
    phase = 2 * np.pi * np.cumsum(np.where(time < 10e-9, 3.0e9, 3.003e9)) * 1e-12
    assert mp.last_cycles_frequency(time, np.sin(phase)) == pytest.approx(3.003e9, rel=2e-6)
    with pytest.raises(ParameterError, match="rises"):
        mp.last_cycles_frequency(time[:5000], np.sin(phase[:5000]), cycles=24)


# NGSPICE LOG CHECK

@pytest.mark.parametrize("line", ["Warning: vector v(fb) is not available", "Error: no such vector v(fb)",
                                  "doAnalyses: TRAN:  Timestep too small"])
def test_failure_lines_are_caught(line):
    assert mp.FAILURE.search(f"Circuit: deck\n{line}\nDone\n")


def test_clean_log_passes():
    assert mp.FAILURE.search("Circuit: deck\ncode 3 phase 0.1 error 0.02\nDone\n") is None
