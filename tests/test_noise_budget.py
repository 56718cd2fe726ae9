import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import noise_budget as budget  # noqa: E402

spec = importlib.util.spec_from_file_location("noise_make", ROOT / "tests" / "cases" / "noise_make.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

NOMINAL = ROOT / "tests" / "cases" / "noise_nominal"
ICP, R, C1, KVCO, N = 100e-6, 27e3, 19.2e-12, 77e6, 24


# TEXTBOOK LOOPS

def second_order(icp, r, c1, kvco, divide=N):
    """Bandwidth and phase margin of the loop without C2, from the closed forms."""
    natural = math.sqrt(icp * kvco / (divide * c1))
    damping = r * c1 * natural / 2
    bandwidth = natural * math.sqrt(1 + 2 * damping ** 2 + math.sqrt((1 + 2 * damping ** 2) ** 2 + 1))
    crossover = natural * math.sqrt(2 * damping ** 2 + math.sqrt(4 * damping ** 4 + 1))
    margin = math.degrees(math.atan(2 * damping * crossover / natural))
    return bandwidth / (2 * math.pi), margin


def test_second_order_loop_matches_closed_form():
    bandwidth, margin = second_order(ICP, R, C1, KVCO)
    figures = budget.loop_figures(ICP, R, C1, 0.0, KVCO)
    assert figures["bw_hz"] == pytest.approx(bandwidth, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.05)


def test_doubled_pump_current_moves_bandwidth_by_closed_form_ratio():
    expected = second_order(2 * ICP, R, C1, KVCO)[0] / second_order(ICP, R, C1, KVCO)[0]
    ratio = budget.loop_figures(2 * ICP, R, C1, 0.0, KVCO)["bw_hz"] / budget.loop_figures(ICP, R, C1, 0.0, KVCO)["bw_hz"]
    assert ratio == pytest.approx(expected, rel=2e-3)
    assert 1.5 < ratio < 1.9


def test_third_order_margin_at_geometric_mean():
    # Crossover placed at sqrt(wz wp), where the margin has its closed-form maximum.
    c2 = C1 / 20
    zero, pole = 1 / (R * C1), (C1 + c2) / (R * C1 * c2)
    crossover = math.sqrt(zero * pole)
    impedance = math.sqrt(1 + (crossover / zero) ** 2) / (crossover * (C1 + c2) * math.sqrt(1 + (crossover / pole) ** 2))
    icp = N * crossover / (KVCO * impedance)
    figures = budget.loop_figures(icp, R, C1, c2, KVCO)
    expected = math.degrees(math.atan(math.sqrt(21)) - math.atan(1 / math.sqrt(21)))
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.02)
    assert figures["fc_hz"] == pytest.approx(crossover / (2 * math.pi), rel=1e-4)


def test_plan_loop_bandwidth_is_not_the_rule_of_thumb():
    figures = budget.loop_dynamics(NOMINAL)
    assert figures["bw_mhz"] == pytest.approx(1.47 * figures["fc_low_mhz"], rel=0.02)
    assert 60 < figures["pm_deg"] < 70
    assert 1.0 < figures["peaking_db"] < 2.0


# WORST OF THE TWO ENDS

@pytest.mark.parametrize("values, worst", [((1.5e6, 2.0e6), 1.5e6), ((2.0e6, 2.55e6), 2.55e6),
                                           ((2.9e6, 1.3e6), 2.9e6), ((1.45e6, 2.5e6), 1.45e6)])
def test_worst_bandwidth_in_both_orders(values, worst):
    assert budget.worst_bandwidth(values) == worst
    assert budget.worst_bandwidth(values[::-1]) == worst


@pytest.mark.parametrize("low, high", [(60e6, 100e6), (100e6, 60e6)])
def test_loop_dynamics_takes_worst_end(tmp_path, low, high):
    parameters = dict(cases.NOMINAL, kvco_low_hz_v=low, kvco_high_hz_v=high)
    figures = budget.loop_dynamics(cases.write_folder(tmp_path, parameters))
    fast = budget.loop_figures(100e-6, R, C1, 0.95e-12, 100e6)
    slow = budget.loop_figures(100e-6, R, C1, 0.95e-12, 60e6)
    assert fast["bw_hz"] > slow["bw_hz"] and fast["peaking_db"] != slow["peaking_db"]
    assert figures["bw_mhz"] * 1e6 == pytest.approx(budget.worst_bandwidth([fast["bw_hz"], slow["bw_hz"]]))
    assert figures["pm_deg"] == pytest.approx(min(fast["pm_deg"], slow["pm_deg"]))
    assert figures["peaking_db"] == pytest.approx(max(fast["peaking_db"], slow["peaking_db"]))


# PARAMETER FOLDER

def test_pump_current_is_mean_of_up_and_down(tmp_path):
    folder = cases.write_folder(tmp_path)
    (folder / "pump_table.txt").write_text("0.5 90e-6 110e-6\n1.0 80e-6 100e-6\n")
    assert budget.load_folder(folder)["icp_a"] == pytest.approx(92.8e-6)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="missing"):
        budget.loop_dynamics(tmp_path)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("r_ohm 27000\n", ""), "no r_ohm"),
    (lambda text: text.replace("r_ohm 27000", "r_ohm 27k"), "not a number"),
    (lambda text: text.replace("r_ohm 27000", "r_ohm 27000 ohm"), "expected 'name value'"),
    (lambda text: text + "r_ohm 27000\n", "given twice"),
    (lambda text: text + "q_ohm 1\n", "unknown parameter"),
    (lambda text: text.replace("c1_f 1.92e-11", "c1_f -1.92e-11"), "must be positive"),
    (lambda text: text.replace("c1_f 1.92e-11", "c1_f nan"), "not finite"),
])
def test_garbled_parameter_file_fails(tmp_path, edit, message):
    folder = cases.write_folder(tmp_path)
    path = folder / "model_params.txt"
    path.write_text(edit(path.read_text()))
    with pytest.raises(budget.BudgetError, match=message):
        budget.loop_dynamics(folder)


@pytest.mark.parametrize("table, message", [(None, "missing"), ("0.3 1e-4\n", "3 columns"),
                                            ("0.3 1e-4 1e-4\n0.5 1e-4 1e-4\n", "outside"),
                                            ("0.3 1e-4 -1e-4\n1.5 1e-4 1e-4\n", "none negative"),
                                            ("0.3 0 0\n1.5 0 0\n", "no pump current")])
def test_bad_pump_table_fails(tmp_path, table, message):
    folder = cases.write_folder(tmp_path)
    if table is None:
        (folder / "pump_table.txt").unlink()
    else:
        (folder / "pump_table.txt").write_text(table)
    with pytest.raises(budget.BudgetError, match=message):
        budget.loop_dynamics(folder)


# SPECTRAL DENSITY

def write_frequency(path, frequency):
    time = np.arange(1, len(frequency) + 1) / 125e6
    path.write_text("".join(f"{t:.9e} {f:.6f}\n" for t, f in zip(time, frequency)))
    return path


def triangle(span, samples=7680):
    position = np.arange(samples) / (samples / 2) % 1
    return 3e9 - span * np.minimum(2 * position, 2 - 2 * position)


def test_steady_carrier_has_all_power_in_one_bandwidth(tmp_path):
    path = write_frequency(tmp_path / "steady.txt", np.full(7680, 3e9))
    assert budget.peak_density_db(path) == pytest.approx(0.0, abs=1e-9)


def test_triangle_density_follows_its_span(tmp_path):
    narrow = budget.peak_density_db(write_frequency(tmp_path / "narrow.txt", triangle(7.3e6)))
    wide = budget.peak_density_db(write_frequency(tmp_path / "wide.txt", triangle(14.6e6)))
    assert narrow - wide == pytest.approx(3.0, abs=0.6)
    flat = 10 * math.log10(100e3 / 14.6e6)
    assert flat < wide < flat + 3.5


def test_psd_advantage_sign(tmp_path):
    files = {mode: cases.frequency_file(tmp_path / f"{mode}.txt", mode) for mode in ("pi", "fallback")}
    forward = budget.psd_advantage(files)["psd_advantage_db"]
    swapped = budget.psd_advantage({"pi": files["fallback"], "fallback": files["pi"]})["psd_advantage_db"]
    assert forward >= 2
    assert swapped == pytest.approx(-forward)


def test_budget_without_fallback_file_fails_before_simulating(tmp_path):
    good = write_frequency(tmp_path / "good.txt", triangle(14.6e6))
    with pytest.raises(budget.BudgetError, match="fallback"):
        budget.budget(NOMINAL, tmp_path / "work", tmp_path / "nokit.spice", tmp_path / "cells.spice", 1.8,
                      {"pi": good}, notes=None)


def test_missing_or_garbled_frequency_file_fails(tmp_path):
    good = write_frequency(tmp_path / "good.txt", triangle(14.6e6))
    with pytest.raises(budget.BudgetError, match="no VCO frequency file"):
        budget.psd_advantage({"pi": good})
    with pytest.raises(budget.BudgetError, match="missing"):
        budget.psd_advantage({"pi": good, "fallback": tmp_path / "none.txt"})
    uneven = tmp_path / "uneven.txt"
    uneven.write_text(good.read_text().replace("1.600000000e-08", "1.700000000e-08", 1))
    with pytest.raises(budget.BudgetError, match="one reference period apart"):
        budget.peak_density_db(uneven)
    broken = tmp_path / "broken.txt"
    broken.write_text(good.read_text().replace("\n", " x\n", 1))
    with pytest.raises(budget.BudgetError, match="2 columns"):
        budget.peak_density_db(broken)


# IMPULSE SENSITIVITY

def test_sensitivity_recovers_kicked_phase():
    frequency, charge, gain = 3.04e9, 10e-15, 5e11
    kicks = budget.kick_times() + budget.KICK_WIDTH / 2
    time = np.arange(0, kicks[-1] + 3e-9, 0.5e-12)
    # the tank still settling: 1000 ppm of frequency decaying over 10 ns
    phase = 2 * np.pi * frequency * (time + 1e-3 * 10e-9 * (1 - np.exp(-time / 10e-9)))
    expected = []
    for kick in kicks:
        theta = (np.interp(kick, time, phase)) % (2 * np.pi)
        expected.append(gain * math.cos(theta) * charge)
        phase = phase + expected[-1] * (time >= kick)
    theta, steps, period, _ = budget.sensitivity(time, 0.9 + 0.6 * np.sin(phase), 0.9 - 0.6 * np.sin(phase),
                                                 charge=charge)
    assert period == pytest.approx(1 / frequency, rel=1e-4)
    assert steps == pytest.approx(gain * np.cos(theta), abs=0.01 * gain)
    assert np.ptp(theta) > 5


def test_vco_phase_noise_of_one_white_device():
    theta = 2 * np.pi * np.arange(16) / 16
    gain, white, offset = 4e11, 1e-22, 1e10
    frequency = np.array([1e5, 1e6])
    carrier = np.full((16, 1), white)
    baseband = np.full((16, 1, len(budget.NOISE_BASEBAND)), white)
    expected = gain ** 2 / 2 * white / (2 * np.pi * frequency) ** 2
    assert budget.vco_phase_noise(frequency, gain * np.cos(theta), baseband, carrier) == pytest.approx(expected)
    # A mean in the sensitivity upconverts baseband noise on top.
    shifted = budget.vco_phase_noise(frequency, gain * np.cos(theta) + offset, baseband, carrier)
    assert shifted == pytest.approx(expected + offset ** 2 * white / (2 * np.pi * frequency) ** 2)


def test_odd_part_drops_offset():
    values = np.cos(np.linspace(0, 2 * np.pi, 16, endpoint=False))
    assert budget.odd_part(values + 0.3) == pytest.approx(values)


# NOISE SHAPING AND INTEGRATION

def test_white_phase_noise_integrates_to_closed_form():
    frequency = budget.offsets()
    level = 1e-14
    expected = math.sqrt(level * (62.5e6 - 10e3)) / (2 * math.pi * 3e9) * 1e12
    assert budget.jitter_ps(frequency, np.full_like(frequency, level)) == pytest.approx(expected, rel=1e-6)


def test_sources_reach_output_through_their_transfer():
    parameters = budget.load_folder(NOMINAL)
    frequency = np.array([1e3, 1e8])
    flat = np.ones(2)
    sources = {"reference": flat, "divider": flat, "pump": flat, "bias_pump": 0 * flat, "bias_vco": 0 * flat,
               "vco": flat, "pushing": 3 * flat}
    spectra = budget.output_spectra(frequency, parameters, sources)
    assert spectra["pushing"][1] == pytest.approx(3, rel=1e-2)
    assert spectra["pushing"][0] < 3e-6
    assert spectra["reference"][0] == pytest.approx(N ** 2, rel=1e-3)
    assert spectra["reference"][1] < 1e-3 * N ** 2
    assert spectra["vco"][1] == pytest.approx(1, rel=1e-2)
    assert spectra["vco"][0] < 1e-6
    assert spectra["pump"][0] == pytest.approx((2 * math.pi * N / 100e-6) ** 2, rel=1e-3)


def test_pump_gating_scales_white_by_duty_and_slow_by_its_square():
    points = np.array(budget.PUMP_NOISE)
    spectrum = np.array([101.0, 11.0, 2.0, 1.0, 1.0])
    gated = budget.gated_pump(points, points, spectrum, 0.1)
    assert gated[-1] == pytest.approx(0.1)
    assert gated[0] == pytest.approx(0.1 + 0.01 * 100)


def test_device_spectra_keeps_totals(tmp_path):
    names = ["onoise.m.x1.m1", "onoise.m.x1.m1.id", "onoise.m.x1.m1.1overf", "onoise_r.x1.r2",
             "onoise_r.x1.r2_thermal", "onoise_spectrum"]
    rows = [[1e4, 3.0, 2.0, 1.0, 4.0, 4.0, 5.0], [1e5, 2.0, 2.0, 0.5, 4.0, 4.0, 4.5]]
    header = " ".join(f"frequency {name}" for name in ["frequency"] + names)
    body = "\n".join(" ".join(f"{row[0]:g} {value:g}" for value in row) for row in rows)
    path = tmp_path / "noise.txt"
    path.write_text(header + "\n" + body + "\n")
    totals = budget.device_spectra(path, 2)
    assert sorted(totals) == ["m.x1.m1", "r.x1.r2"]
    assert totals["m.x1.m1"] == pytest.approx([9.0, 4.0])
    with pytest.raises(budget.BudgetError, match="expected 3 noise points"):
        budget.device_spectra(path, 3)
    path.write_text(header + "\n" + body.replace("3", "three", 1) + "\n")
    with pytest.raises(budget.BudgetError, match="not a number"):
        budget.device_spectra(path, 2)
    path.write_text(header + "\n" + body.rsplit(" ", 1)[0] + " 9\n")
    with pytest.raises(budget.BudgetError, match="add up"):
        budget.device_spectra(path, 2)


def test_device_spectra_allows_nan_in_a_part_only(tmp_path):
    names = ["onoise.m.x1.m1", "onoise.m.x1.m1.id", "onoise_spectrum"]
    header = " ".join(f"frequency {name}" for name in ["frequency"] + names)
    path = tmp_path / "noise.txt"
    path.write_text(header + "\n1e4 1e4 1e4 3 1e4 -nan 1e4 3\n")
    assert budget.device_spectra(path, 1)["m.x1.m1"] == pytest.approx([9.0])
    path.write_text(header + "\n1e4 1e4 1e4 -nan 1e4 3 1e4 3\n")
    with pytest.raises(budget.BudgetError, match="not a number"):
        budget.device_spectra(path, 1)


# FREQUENCY PUSHING

PUSH, WHITE = 3.5e12, 4e-24   # Hz/A and A^2/Hz


def test_pushing_phase_noise_known_answer():
    frequency = np.array([1e4, 1e6, 5e7])
    density = np.full(len(budget.NOISE_BASEBAND), WHITE)
    expected = PUSH ** 2 * WHITE / frequency ** 2
    assert budget.pushing_phase_noise(frequency, PUSH, density) == pytest.approx(expected, rel=1e-9)
    assert budget.pushing_phase_noise(frequency, -PUSH, density) == pytest.approx(expected, rel=1e-9)
    assert budget.pushing_phase_noise(frequency, PUSH / 2, density) == pytest.approx(expected / 4, rel=1e-9)


def test_pushing_flicker_follows_its_points():
    points = np.array(budget.NOISE_BASEBAND)
    density = WHITE * 1e6 / points
    frequency = np.array([3e4, 3e5])
    expected = PUSH ** 2 * WHITE * 1e6 / frequency ** 3
    assert budget.pushing_phase_noise(frequency, PUSH, density) == pytest.approx(expected, rel=1e-6)


def test_pushing_jitter_integrates_to_closed_form():
    frequency = budget.offsets()
    spectrum = budget.pushing_phase_noise(frequency, PUSH, np.full(len(budget.NOISE_BASEBAND), WHITE))
    low, high = budget.JITTER_BAND
    expected = math.sqrt(PUSH ** 2 * WHITE * (1 / low - 1 / high)) / (2 * math.pi * 3e9) * 1e12
    assert budget.jitter_ps(frequency, spectrum) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("density, push", [(np.full(4, WHITE), PUSH), (np.full(5, np.nan), PUSH),
                                           (np.full(5, -WHITE), PUSH), (np.full(5, WHITE), math.inf)])
def test_garbled_pushing_input_fails(density, push):
    with pytest.raises(budget.BudgetError):
        budget.pushing_phase_noise(np.array([1e6]), push, density)


def test_pushing_file_is_read(tmp_path):
    folder = cases.write_folder(tmp_path)
    assert budget.read_pushing(folder) == {"push_bias_hz_a": 3.5e12, "push_vdd_hz_v": -20e6}


@pytest.mark.parametrize("edit, message", [
    (None, "missing"),
    (lambda text: text.replace("push_vdd_hz_v -2e+07\n", ""), "no push_vdd_hz_v"),
    (lambda text: text.replace("3.5e+12", "3.5e12x"), "not a number"),
    (lambda text: text.replace("3.5e+12", "nan"), "not finite"),
    (lambda text: text + "push_bias_hz_a 1e12\n", "given twice"),
    (lambda text: text + "push_tail_hz_a 1e12\n", "unknown parameter"),
    (lambda text: text.replace("3.5e+12", "3.5e+12 Hz/A"), "expected 'name value'"),
])
def test_missing_or_garbled_pushing_file_fails(tmp_path, edit, message):
    folder = cases.write_folder(tmp_path)
    path = folder / "pushing.txt"
    if edit is None:
        path.unlink()
    else:
        path.write_text(edit(path.read_text()))
    with pytest.raises(budget.BudgetError, match=message):
        budget.read_pushing(folder)


# SIGNED TAIL TRANSFERS

THETA = 2 * np.pi * np.arange(16) / 16


def tail_case(gain=4e11, transfer=0.3):
    """A tail device whose current reaches the tank on whichever side conducts: its transfer follows
    cos(theta), so .noise sees only |cos(theta)|."""
    h = gain * np.cos(THETA)
    power = (transfer * np.cos(THETA)) ** 2 * WHITE
    baseband = np.repeat(power[:, None, None], len(budget.NOISE_BASEBAND), axis=2)
    return h, baseband, np.sign(np.cos(THETA))[:, None]


def test_signed_tail_transfer_keeps_its_upconverted_term():
    h, baseband, signs = tail_case()
    frequency = np.array([1e5, 1e6])
    carrier = np.zeros((16, 1))
    expected = (4e11 * 0.3 / 2) ** 2 * WHITE / (2 * np.pi * frequency) ** 2
    assert budget.vco_phase_noise(frequency, h, baseband, carrier, signs) == pytest.approx(expected, rel=1e-9)
    assert budget.vco_phase_noise(frequency, h, baseband, carrier, -signs) == pytest.approx(expected, rel=1e-9)
    assert np.all(budget.vco_phase_noise(frequency, h, baseband, carrier) < 1e-12 * expected)


def test_sensitivity_predicts_pushing_from_signed_transfer():
    h, transfer = 4e11 * np.cos(THETA), 0.3 * np.cos(THETA)
    assert budget.sensitivity_pushing(h, transfer) == pytest.approx(4e11 * 0.3 / 2 / (2 * math.pi), rel=1e-12)
    assert budget.sensitivity_pushing(h, -transfer) == pytest.approx(-4e11 * 0.3 / 2 / (2 * math.pi), rel=1e-12)
    assert budget.sensitivity_pushing(h, np.abs(transfer)) == pytest.approx(0, abs=1e-3)


def test_tail_devices_leave_the_sensitivity_at_baseband_only():
    h, tail, _ = tail_case()
    frequency = np.array([1e6])
    core = np.full_like(tail, WHITE)
    baseband = np.concatenate((tail, core, tail), axis=1)
    carrier = np.tile([1e-24, 0.0, 2e-24], (16, 1))
    in_bias = np.array([False, False, True])
    through_tail = np.array([True, False, True])
    vco, bias = budget.sensitivity_paths(frequency, h, baseband, carrier, in_bias, through_tail)
    core_only = budget.vco_phase_noise(frequency, h, baseband[:, 1:2], carrier[:, 1:2])
    tail_carrier = budget.vco_phase_noise(frequency, h, 0 * tail, carrier[:, :1])
    bias_carrier = budget.vco_phase_noise(frequency, h, 0 * tail, carrier[:, 2:])
    assert tail_carrier > 0 and bias_carrier > 0
    assert vco == pytest.approx(core_only + tail_carrier, rel=1e-9)
    assert bias == pytest.approx(bias_carrier, rel=1e-9)


def test_bias_input_density_takes_pushed_devices_over_the_gain():
    at_tail = np.zeros((2, 3, len(budget.NOISE_BASEBAND)))
    at_tail[:, 0] = 8e-12
    at_tail[:, 1] = 1.0
    at_tail[:, 2] = [[4e-12], [2e-12]]
    density = budget.bias_input_density(at_tail, np.array([1e12, 2e12]), np.array([True, False, True]))
    assert density == pytest.approx(np.full(5, 0.5 * (12e-24 + 5e-24)))
    with pytest.raises(budget.BudgetError, match="gain"):
        budget.bias_input_density(at_tail, np.array([1e12, 0.0]), np.array([True, False, True]))


VCO_NETLIST = """* mirror into a filtered tail gate, foot switch under the tail
.subckt vco vctrl band4 band3 band2 band1 band0 en outp outn ibias VDD VSS
XMP1 outp outn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=480 nf=60 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' m=1
XMP2 outn outp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=480 nf=60 m=1
XMN1 outp outn tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=96 nf=12 m=1
XMN2 outn outp tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=96 nf=12 m=1
XMREF ibias ibias VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 m=1
XMDIODE vdiode vdiode VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 m=8
XRF vtail vdiode VSS sky130_fd_pr__res_xhigh_po W=0.35 L=50 mult=1 m=1
XCF vtail VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XMTAIL tail vtail foot VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 m=240
XMFOOT foot en VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=1 m=1
XCC gap outp sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
.ends
"""


def test_tail_and_tank_devices_are_found_by_their_nets(tmp_path):
    path = tmp_path / "vco.spice"
    path.write_text(VCO_NETLIST)
    tails, tail_net, on_tank = budget.tail_devices(path)
    assert tails == ["xmtail"] and tail_net == "tail"
    assert on_tank == ["xcc", "xmn1", "xmn2", "xmp1", "xmp2"]


def test_vco_without_a_tail_fails(tmp_path):
    path = tmp_path / "vco.spice"
    path.write_text(VCO_NETLIST.replace("XMTAIL tail", "XMTAIL tail_x"))
    with pytest.raises(budget.BudgetError, match="no device drives"):
        budget.tail_devices(path)
    path.write_text(VCO_NETLIST.replace("XMN2 outn outp tail", "XMN2 outn outp tail2"))
    with pytest.raises(budget.BudgetError, match="cross-coupled"):
        budget.tail_devices(path)
    path.write_text("* empty\n")
    with pytest.raises(budget.BudgetError, match="no subcircuit"):
        budget.tail_devices(path)


def test_tail_path_takes_devices_off_the_tank_that_reach_the_tail_node():
    names = ["m.xvco.xmtail.msky130_fd_pr__nfet_01v8", "m.xvco.xmtail2.msky130_fd_pr__nfet_01v8",
             "m.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt", "m.xbias.xmo_vco.msky130_fd_pr__pfet_01v8_lvt",
             "r.xvco.xrf.rsky130_fd_pr__res_xhigh_po", "m.xvco.xmsw4.msky130_fd_pr__nfet_01v8"]
    at_tail = [1.0, 0.5, 3.0, 0.2, 0.1, 1e-15]
    chosen = budget.tail_path(names, ["xmn1", "xmp1"], at_tail)
    assert chosen.tolist() == [True, True, False, True, True, False]
    with pytest.raises(budget.BudgetError, match="tail node"):
        budget.tail_path(names, ["xmn1"], [0.0] * 6)
    with pytest.raises(budget.BudgetError, match="tail node"):
        budget.tail_path(names, ["xmn1"], [1.0, np.nan, 1, 1, 1, 1])


def test_input_gain_from_output_and_referred_noise(tmp_path):
    names = ["onoise.m.x1.m1", "onoise_spectrum", "inoise_spectrum"]
    header = " ".join(f"frequency {name}" for name in ["frequency"] + names)
    path = tmp_path / "noise.txt"
    path.write_text(header + "\n1 1 1 2e-6 1 2e-6 1 1e-12\n1.01 1.01 1.01 2e-6 1.01 2e-6 1.01 2e-12\n")
    assert budget.input_gain(path, 2) == pytest.approx([4e12, 1e12])
    path.write_text(header + "\n1 1 1 2e-6 1 2e-6 1 0\n1.01 1.01 1.01 2e-6 1.01 2e-6 1.01 2e-12\n")
    with pytest.raises(budget.BudgetError, match="zero"):
        budget.input_gain(path, 2)
    path.write_text(header.replace("inoise_spectrum", "inoise_other") + "\n1 1 1 2e-6 1 2e-6 1 1e-12\n")
    with pytest.raises(budget.BudgetError, match="no input"):
        budget.input_gain(path, 1)
