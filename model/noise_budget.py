#!/usr/bin/env python3
import argparse
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from orange_sweep import measure, vco_char  # noqa: E402

# FREQUENCY PLAN
F_REF = 125e6
DIVIDE = 24
F_OUT = F_REF * DIVIDE
JITTER_BAND = (10e3, 62.5e6)
VCTRL_KVCO = (0.62, 1.10)  # where kvco_low_hz_v and kvco_high_hz_v are measured
BANDWIDTH_LIMITS = (1.4e6, 2.6e6)
BOLTZMANN = 1.380649e-23

# ASSUMED SOURCES
# The reference and the divider chain are not simulated here. The reference is taken as -135 dBc/Hz
# at 10 kHz, falling 10 dB a decade to a -150 dBc/Hz floor. Each of div2, pi, cml2cmos and div12 is
# given 0.2 ps rms of white edge jitter, a stated figure for CML and TSPC stages with edges near 50 ps.
REFERENCE_AT_10K_DBC = -135.0
REFERENCE_FLOOR_DBC = -150.0
REFERENCE_SLOPE_DB_DECADE = -10.0
DIVIDER_STAGE_JITTER = 0.2e-12
DIVIDER_STAGES = ("div2", "pi", "cml2cmos", "div12")

# VCO SENSITIVITY RUN
# The tank's amplitude and frequency take about 12 ns to settle after the warm-up run, so the first
# kick waits for that, and a quadratic drift term takes up what is left.
KICKS = 20
KICK_CHARGE = 10e-15
KICK_WIDTH = 10e-12
KICK_SPACING = 6          # VCO cycles between kicks
KICK_SETTLE = 2           # cycles skipped after each kick
T_FIRST_KICK = 13e-9
T_STEP_ISF = 2e-12
BIAS_POINTS = 16
NOISE_BASEBAND = (1e4, 1e5, 1e6, 1e7, 1e8)
PUMP_NOISE = (1e4, 1e5, 1e6, 1e7, 1e8)

PARAMETER_NAMES = ("r_ohm", "c1_f", "c2_f", "c_vco_f", "leak_a", "pfd_reset_s", "mismatch_pct",
                   "vco_start_s", "div12_latency_s", "kvco_low_hz_v", "kvco_high_hz_v", "vctrl_lock_v",
                   "band_lock", "temp_c", "vdd_v")
POSITIVE = ("r_ohm", "c1_f", "c_vco_f", "pfd_reset_s", "kvco_low_hz_v", "kvco_high_hz_v", "vctrl_lock_v")
SOURCES = ("reference", "pump", "bias", "resistor", "vco", "divider")


class BudgetError(Exception):
    pass


# PARAMETER FOLDER

def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if text:
            rows.append((number, text.split()))
    if not rows:
        raise BudgetError(f"{path} holds no data")
    return rows


def _float(token, path, number):
    try:
        value = float(token)
    except ValueError:
        raise BudgetError(f"{path}:{number}: {token!r} is not a number") from None
    if not math.isfinite(value):
        raise BudgetError(f"{path}:{number}: {token!r} is not finite")
    return value


def read_parameters(path):
    parameters = {}
    for number, tokens in _lines(path):
        if len(tokens) != 2:
            raise BudgetError(f"{path}:{number}: expected 'name value', got {' '.join(tokens)!r}")
        name, token = tokens
        if name not in PARAMETER_NAMES:
            raise BudgetError(f"{path}:{number}: unknown parameter {name}")
        if name in parameters:
            raise BudgetError(f"{path}:{number}: {name} is given twice")
        parameters[name] = _float(token, path, number)
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise BudgetError(f"{path}: no {', '.join(missing)}")
    bad = [name for name in POSITIVE if parameters[name] <= 0] + (["c2_f"] if parameters["c2_f"] < 0 else [])
    if bad:
        raise BudgetError(f"{path}: {', '.join(bad)} must be positive")
    return parameters


def read_table(path, columns):
    rows = []
    for number, tokens in _lines(path):
        if len(tokens) != columns:
            raise BudgetError(f"{path}:{number}: expected {columns} columns, got {len(tokens)}")
        rows.append([_float(token, path, number) for token in tokens])
    return np.array(rows)


def pump_current(path, vctrl):
    table = read_table(path, 3)
    order = np.argsort(table[:, 0])
    voltage, up, down = table[order].T
    if np.any(np.diff(voltage) <= 0):
        raise BudgetError(f"{path}: vctrl values repeat")
    if not voltage[0] <= vctrl <= voltage[-1]:
        raise BudgetError(f"{path}: the lock point {vctrl:g} V is outside {voltage[0]:g} to {voltage[-1]:g} V")
    if np.any(up <= 0) or np.any(down <= 0):
        raise BudgetError(f"{path}: pump currents must be positive magnitudes")
    return float(np.interp(vctrl, voltage, 0.5 * (up + down)))


def load_folder(folder):
    folder = Path(folder)
    parameters = read_parameters(folder / "model_params.txt")
    parameters["icp_a"] = pump_current(folder / "pump_table.txt", parameters["vctrl_lock_v"])
    parameters["c2_total_f"] = parameters["c2_f"] + parameters["c_vco_f"]
    return parameters


# LOOP EQUATIONS
# Icp/(2 pi) into Z(s), 2 pi Kvco/s, 1/N: the two factors of 2 pi cancel, with Kvco in Hz/V.

def filter_impedance(s, r, c1, c2):
    return (1 + s * r * c1) / (s * (c1 + c2 + s * r * c1 * c2))


def open_loop(frequency, icp, r, c1, c2, kvco, divide=DIVIDE):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return icp * kvco * filter_impedance(s, r, c1, c2) / (divide * s)


def closed_loop(frequency, *loop):
    gain = open_loop(frequency, *loop)
    return gain / (1 + gain)


def _bisect(function, low, high, steps=80):
    # on log frequency; function(low) > 0 > function(high)
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def loop_figures(icp, r, c1, c2, kvco, divide=DIVIDE):
    loop = (icp, r, c1, c2, kvco, divide)
    grid = np.logspace(2, 10, 16001)
    magnitude = np.abs(closed_loop(grid, *loop))

    def gain_above_one(f):
        return abs(open_loop(f, *loop)) - 1

    def response_above_3db(f):
        return abs(closed_loop(f, *loop)) - 10 ** (-3 / 20)

    below = np.nonzero(magnitude < 10 ** (-3 / 20))[0]
    crossing = np.nonzero(np.abs(open_loop(grid, *loop)) < 1)[0]
    if below.size == 0 or below[0] == 0 or crossing.size == 0 or crossing[0] == 0:
        raise BudgetError("the loop response does not cross -3 dB or unity gain between 100 Hz and 10 GHz")
    bandwidth = _bisect(response_above_3db, grid[below[0] - 1], grid[below[0]])
    unity = _bisect(gain_above_one, grid[crossing[0] - 1], grid[crossing[0]])
    margin = 180 + math.degrees(np.angle(open_loop(unity, *loop)))
    return {"bw_hz": bandwidth, "fc_hz": unity, "pm_deg": margin,
            "peaking_db": float(20 * np.log10(max(magnitude.max(), 1.0)))}


def worst_bandwidth(values, limits=BANDWIDTH_LIMITS):
    return min(values, key=lambda value: min(value - limits[0], limits[1] - value))


def loop_dynamics(params):
    parameters = params if isinstance(params, dict) else load_folder(params)
    ends = {}
    for end in ("low", "high"):
        ends[end] = loop_figures(parameters["icp_a"], parameters["r_ohm"], parameters["c1_f"],
                                 parameters["c2_total_f"], parameters[f"kvco_{end}_hz_v"])
    result = {"bw_mhz": worst_bandwidth([ends["low"]["bw_hz"], ends["high"]["bw_hz"]]) / 1e6,
              "pm_deg": min(ends["low"]["pm_deg"], ends["high"]["pm_deg"]),
              "peaking_db": max(ends["low"]["peaking_db"], ends["high"]["peaking_db"])}
    for end, figures in ends.items():
        result[f"bw_{end}_mhz"] = figures["bw_hz"] / 1e6
        result[f"fc_{end}_mhz"] = figures["fc_hz"] / 1e6
        result[f"pm_{end}_deg"] = figures["pm_deg"]
        result[f"peaking_{end}_db"] = figures["peaking_db"]
    result["icp_ua"] = parameters["icp_a"] * 1e6
    result["c2_total_pf"] = parameters["c2_total_f"] * 1e12
    return result


def lock_gain(parameters):
    """Kvco at the lock point, on the line between the two measured ends."""
    return float(np.interp(parameters["vctrl_lock_v"], VCTRL_KVCO,
                           (parameters["kvco_low_hz_v"], parameters["kvco_high_hz_v"])))


# SPECTRAL DENSITY OF EACH MODE

def read_frequency(path):
    table = read_table(path, 2)
    time, frequency = table.T
    step = np.diff(time)
    if time.size < 64 or np.any(step <= 0):
        raise BudgetError(f"{path}: needs at least 64 rows in increasing time")
    if np.ptp(step) > 1e-3 * np.median(step):
        raise BudgetError(f"{path}: rows are not one reference period apart")
    if np.any(frequency <= 0):
        raise BudgetError(f"{path}: frequencies must be positive")
    return time, frequency


def peak_density_db(path, resolution=100e3):
    """Largest power of the carrier exp(j phase) in one resolution bandwidth, in dB of the whole."""
    time, frequency = read_frequency(path)
    period = float(np.median(np.diff(time)))
    span = period * time.size
    bins = int(round(resolution * span))
    if bins < 2:
        raise BudgetError(f"{path}: {span * 1e6:.1f} us of data cannot resolve {resolution / 1e3:g} kHz")

    # Taking out the mean frequency keeps the phase periodic over whole profile periods.
    phase = 2 * np.pi * np.cumsum((frequency - frequency.mean()) * period)
    power = np.abs(np.fft.fft(np.exp(1j * phase))) ** 2 / time.size ** 2
    window = np.convolve(np.concatenate((power, power[:bins - 1])), np.ones(bins), mode="valid")
    return float(10 * np.log10(window.max()))


def psd_advantage(frequency_files):
    for mode in ("pi", "fallback"):
        if mode not in frequency_files:
            raise BudgetError(f"no VCO frequency file for mode {mode}")
    peaks = {mode: peak_density_db(frequency_files[mode]) for mode in ("pi", "fallback")}
    return {"psd_peak_pi_db": peaks["pi"], "psd_peak_fallback_db": peaks["fallback"],
            "psd_advantage_db": peaks["fallback"] - peaks["pi"]}


# NGSPICE RUNS

class NoiseDeck:
    """A deck of .noise sweeps. Each sweep of two or more points makes two plots, so the spectra sit in
    noise1, noise3 and so on."""

    def __init__(self, workdir, name):
        self.workdir, self.name = Path(workdir), name
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.commands, self.files = [], []

    def sweep(self, output, frequencies):
        path = self.workdir / f"{self.name}_{len(self.files):03d}.txt"
        path.unlink(missing_ok=True)
        if len(frequencies) == 1:
            frequencies = (frequencies[0], 1.01 * frequencies[0])
        points = " ".join(f"{frequency:g}" for frequency in frequencies)
        self.commands += [f"noise v({output}) vnoise_in dec 1 {frequencies[0]:g} {frequencies[-1]:g}"
                          if len(frequencies) > 2 else f"noise v({output}) vnoise_in lin 2 {points}",
                          f"wrdata {path.name} noise{2 * len(self.files) + 1}.onoise_spectrum"]
        self.files.append((path, len(frequencies)))
        return len(self.files) - 1

    def run(self, circuit, setup):
        # KLU gives wrong noise figures, so these decks use Sparse.
        lines = [*circuit, "", ".option sparse itl1=1000 itl6=200", "vnoise_in noise_in 0 dc 0 ac 1",
                 "rnoise_in noise_in 0 1k", ".control", "set num_threads=1", *setup, *self.commands,
                 "quit", ".endc", ".end"]
        deck = self.workdir / f"{self.name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        vco_char._run(deck, self.workdir)
        spectra = []
        for path, count in self.files:
            try:
                table = np.loadtxt(path, ndmin=2)
            except (OSError, ValueError) as error:
                raise BudgetError(f"no noise spectrum in {path}: {error}") from None
            if table.shape != (count, 2) or not np.all(np.isfinite(table)):
                raise BudgetError(f"{path}: expected {count} noise points, got {table.shape}")
            spectra.append(table[:, 1] ** 2)
        return spectra


def _head(title, header, netlist):
    return [f"* {title}", f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"', ""]


def _require(netlist, cells):
    missing = [cell for cell in cells if cell not in vco_char._cells(netlist)]
    if missing:
        raise BudgetError(f"{netlist} has no subcircuit {', '.join(missing)}")


def _bias_cell(supply, en, iref):
    return [f"xbias {en} lo lo hi ibias_vco ibias_div2 ibias_pi ibias_out {iref} vpreset vref_lo vref_hi {supply} 0 bias",
            *(f"xdiode_{name} ibias_{name} ibias_{name} 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1"
              for name in ("div2", "pi", "out"))]


# PUMP AND ITS REFERENCE

def pump_noise(header, netlist, vdd, vctrl, workdir):
    """Current noise into vctrl with both pump sources on: fed by the bias cell, and by a noiseless copy
    of its reference current."""
    _require(netlist, ("cp", "bias"))
    circuit = _head("pump noise with both sources on, at the lock point", header, netlist) + [
        "* SUPPLIES AND LEVELS",
        f"vdd_cp vdd_cp 0 {vdd:g}", f"vdd_bias vdd_bias 0 {vdd:g}", f"vhi hi 0 {vdd:g}", "vlo lo 0 0",
        f"ven en 0 {vdd:g}", "",
        "* BIAS",
        *_bias_cell("vdd_bias", "en", "iref"),
        "xdiode_vco ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1", "",
        "* PUMP FED BY THE BIAS CELL",
        "vsense_iref iref iref_a 0",
        "xcp_a hi lo hi lo vctrl_a iref_a vref_lo vref_hi lo lo vpreset lo hi vlow_a vhigh_a vdd_cp 0 cp",
        f"vpin_a vctrl_a 0 dc {vctrl:g}",
        "hout_a out_a 0 vpin_a 1", "",
        "* PUMP FED BY A NOISELESS REFERENCE",
        "iref_ideal 0 iref_b dc 20u",
        "xcp_b hi lo hi lo vctrl_b iref_b vref_lo vref_hi lo lo vpreset lo hi vlow_b vhigh_b vdd_cp 0 cp",
        f"vpin_b vctrl_b 0 dc {vctrl:g}",
        "hout_b out_b 0 vpin_b 1",
    ]
    deck = NoiseDeck(workdir, "pump_noise")
    with_bias = deck.sweep("out_a", PUMP_NOISE)
    alone = deck.sweep("out_b", PUMP_NOISE)
    setup = ["op", "let iref_found = i(vsense_iref)", "alter iref_ideal dc = $&iref_found"]
    spectra = deck.run(circuit, setup)
    return np.array(PUMP_NOISE), spectra[alone], np.maximum(spectra[with_bias] - spectra[alone], 0.0)


# VCO SENSITIVITY

def kick_times():
    return T_FIRST_KICK + np.arange(KICKS) * (KICK_SPACING + 1 / KICKS) / F_OUT


def vco_kicks(header, netlist, vdd, band, vctrl, workdir):
    """One transient of the VCO with its coil and loads, with small charge kicks spread over its cycle."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for start in kick_times():
        points += [f"{start:.6e} 0", f"{start + KICK_WIDTH / 2:.6e} {peak:g}", f"{start + KICK_WIDTH:.6e} 0"]
    t_stop = kick_times()[-1] + (KICK_SPACING + 1) / F_OUT
    path = workdir / "kicks.txt"
    path.unlink(missing_ok=True)
    saved = "v(vco_p) v(vco_n)"
    lines = ["* vco impulse sensitivity, charge kicks from vco_n into vco_p",
             *vco_char._circuit(header, netlist, vdd, f"vvctrl vctrl 0 dc {vctrl:g}"),
             "iisf vco_n vco_p pwl(" + " ".join(points) + ")",
             *vco_char._control(band, vctrl, vdd, saved),
             *vco_char._set_point(band, vctrl, vdd),
             f"tran {T_STEP_ISF:g} {t_stop:g} 0 {T_STEP_ISF:g}",
             f"wrdata {path.name} {saved}", "quit", ".endc", ".end"]
    deck = workdir / "kicks.sp"
    deck.write_text("\n".join(lines) + "\n")
    vco_char._run(deck, workdir)
    data = vco_char._read(path)
    return data["time"], data["v(vco_p)"], data["v(vco_n)"]


def sensitivity(time, positive, negative, kicks=None, charge=KICK_CHARGE):
    """Phase step per unit charge (rad/C) and the phase of each kick in the cycle, from the zero crossings
    of the differential voltage. One common period and one offset per stretch between kicks are fitted."""
    kicks = kick_times() + KICK_WIDTH / 2 if kicks is None else np.asarray(kicks)
    difference = positive - negative
    rises = measure.crossings(time, difference, 0.0, "rise")
    falls = measure.crossings(time, difference, 0.0, "fall")
    if rises.size < 20 or rises[-1] < kicks[-1]:
        raise BudgetError(f"the VCO made only {rises.size} cycles in the sensitivity run")
    start = kicks[0] - 2e-9
    period = float(np.median(np.diff(rises[rises >= start])))
    edges = np.sort(np.concatenate((rises, falls)))
    edges = edges[edges >= start]
    index = np.round((edges - edges[0]) / (period / 2))

    # Stretch 0 lies before the first kick, stretch k + 1 after kick k.
    bounds = np.concatenate(([start], kicks, [np.inf]))
    stretch = np.full(edges.size, -1)
    for number in range(kicks.size + 1):
        inside = (edges >= bounds[number] + (KICK_SETTLE * period if number else 0)) & \
                 (edges < bounds[number + 1] - period / 2)
        stretch[inside] = number
    used = stretch >= 0
    if np.any(np.bincount(stretch[used], minlength=kicks.size + 1) < 3):
        raise BudgetError("a stretch between kicks holds fewer than three crossings")
    scale = index[used].max()
    design = np.zeros((used.sum(), kicks.size + 3))
    design[:, 0] = index[used] / scale
    design[:, 1] = (index[used] / scale) ** 2
    design[np.arange(used.sum()), stretch[used] + 2] = 1
    solution = np.linalg.lstsq(design, edges[used], rcond=None)[0]
    offsets = solution[2:]
    steps = -2 * np.pi * np.diff(offsets) / period

    before = np.array([rises[rises < kick][-1] for kick in kicks])
    theta = 2 * np.pi * ((kicks - before) / period % 1)
    return theta, steps / charge, period, before[0]


# VCO DEVICE NOISE AT THE CYCLE'S BIAS POINTS

def vco_noise(header, netlist, vdd, band, vctrl, tank_points, f_carrier, workdir):
    """Differential current noise into the tank with its nodes held at each bias point, for the VCO fed
    by the bias cell and by a noiseless copy of its current, and for the coil alone."""
    _require(netlist, ("vco", "bias"))
    levels = vco_char._band_levels(band, vdd)
    circuit = _head("vco device noise at the bias points of its cycle", header, netlist) + [
        f'.include "{vco_char.COIL}"', "",
        "* SUPPLIES AND CONTROLS",
        f"vdd_vco vdd_vco 0 {vdd:g}", f"vdd_bias vdd_bias 0 {vdd:g}", f"vhi hi 0 {vdd:g}", "vlo lo 0 0",
        f"ven en 0 {vdd:g}", f"vvctrl vctrl 0 dc {vctrl:g}",
        *(f"vband{bit} band{bit} 0 dc {level:g}" for bit, level in zip((4, 3, 2, 1, 0), levels)), "",
        "* BIAS",
        *_bias_cell("vdd_bias", "en", "iref_cp"),
        "rcp iref_cp 0 30k", "",
        "* VCO FED BY THE BIAS CELL",
        "vsense_ibias ibias_vco ibias_a 0",
        "xvco_a vctrl band4 band3 band2 band1 band0 en tank_pa tank_na ibias_a vdd_vco 0 vco",
        "", "* VCO FED BY A NOISELESS CURRENT",
        "ibias_ideal vdd_vco ibias_b dc 50u",
        "xvco_b vctrl band4 band3 band2 band1 band0 en tank_pb tank_nb ibias_b vdd_vco 0 vco",
        "", "* COIL", "xcoil tank_pc tank_nc coil_ct coil", "",
        "* TANK NODES HELD, OUTPUT IS HALF THE DIFFERENCE OF THEIR CURRENTS",
    ]
    for copy in ("a", "b", "c"):
        circuit += [f"vtank_p{copy} tank_p{copy} 0 dc 0.9", f"vtank_n{copy} tank_n{copy} 0 dc 0.9",
                    f"hout_p{copy} out_{copy} mid_{copy} vtank_p{copy} 0.5",
                    f"hout_n{copy} mid_{copy} 0 vtank_n{copy} -0.5"]

    deck = NoiseDeck(workdir, "vco_noise")
    setup = ["op", "let ibias_found = i(vsense_ibias)", "alter ibias_ideal dc = $&ibias_found"]
    runs = []
    for index, (positive, negative) in enumerate(tank_points):
        for copy in ("a", "b"):
            deck.commands += [f"alter vtank_p{copy} dc = {positive:.6g}", f"alter vtank_n{copy} dc = {negative:.6g}"]
        runs.append([deck.sweep(f"out_{copy}", frequencies) for copy in ("a", "b")
                     for frequencies in (NOISE_BASEBAND, (f_carrier,))])
    coil = deck.sweep("out_c", (f_carrier,))
    spectra = deck.run(circuit, setup)
    baseband = {copy: np.array([spectra[run[2 * number]] for run in runs]) for number, copy in enumerate("ab")}
    carrier = {copy: np.array([spectra[run[2 * number + 1]][0] for run in runs]) for number, copy in enumerate("ab")}
    return baseband, carrier, float(spectra[coil][0])


def _loglog(frequency, points, values):
    values = np.maximum(values, 1e-60)
    return np.exp(np.interp(np.log(frequency), np.log(points), np.log(values)))


def vco_phase_noise(frequency, sensitivity_at_points, baseband, carrier):
    """Free-running phase noise (rad^2/Hz, single-sided) of noise that is white near every harmonic of the
    carrier and has the given baseband spectrum, each weighted by the bias point it was taken at.
    The baseband part acts through the mean of the sensitivity, the rest through its harmonics."""
    h = sensitivity_at_points
    amplitude = np.sqrt(carrier)
    harmonics = np.mean(h ** 2 * carrier) - np.mean(h * amplitude) ** 2
    low = np.array([_loglog(frequency, NOISE_BASEBAND, baseband[point]) for point in range(h.size)])
    upconverted = np.mean(h[:, None] * np.sqrt(low), axis=0) ** 2
    return (harmonics + upconverted) / (2 * np.pi * frequency) ** 2
