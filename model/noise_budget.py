#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from orange_sweep import measure, pump_charge, vco_char  # noqa: E402

# FREQUENCY PLAN
F_REF = 125e6
DIVIDE = 24
F_OUT = F_REF * DIVIDE
JITTER_BAND = (10e3, 62.5e6)
VCTRL_KVCO = (0.62, 1.10)  # where kvco_low_hz_v and kvco_high_hz_v are measured
BANDWIDTH_LIMITS = (1.4e6, 2.6e6)
BOLTZMANN = 1.380649e-23
HALF_POWER = 1 / math.sqrt(2)  # the -3 dB point

# ASSUMED SOURCES
# The reference and the divider chain are not simulated here. The reference is taken as -135 dBc/Hz
# at 10 kHz, falling 10 dB a decade to a -150 dBc/Hz floor. Each of div2, pi, cml2cmos and div12 is
# given 0.2 ps rms of white edge jitter. That is a stated figure, four times the kT/C noise over the
# slew rate of a 20 fF CML node swinging 0.4 V in 40 ps (0.05 ps).
REFERENCE_AT_10K_DBC = -135.0
REFERENCE_FLOOR_DBC = -150.0
REFERENCE_SLOPE_DB_DECADE = -10.0
DIVIDER_STAGE_JITTER = 0.2e-12
DIVIDER_STAGES = ("div2", "pi", "cml2cmos", "div12")

# VCO SENSITIVITY RUN
# The tank's amplitude and frequency take about 12 ns to settle after the warm-up run, so the first
# kick waits for that, and a smooth drift fitted under the kicks takes up what is left. Successive kicks
# move 7/20 of a cycle, so the sensitivity changes fast from kick to kick and the drift cannot absorb it.
KICKS = 20
KICK_STRIDE = 7           # of KICKS steps in the cycle, coprime with KICKS
KICK_CHARGE = 20e-15
KICK_WIDTH = 10e-12
KICK_SPACING = 6          # whole VCO cycles between kicks
KICK_SETTLE = 2           # cycles skipped after each kick
DRIFT_ORDER = 6
T_FIRST_KICK = 13e-9
T_STEP_ISF = 6e-12        # 2, 4 and 6 ps steps gave the VCO's share of jitter within 1 % at tt
BIAS_POINTS = 16
NOISE_BASEBAND = (1e4, 1e5, 1e6, 1e7, 1e8)
PUMP_NOISE = (1e4, 1e5, 1e6, 1e7, 1e8)

PARAMETER_NAMES = ("r_ohm", "c1_f", "c2_f", "c_vco_f", "leak_a", "pfd_reset_s", "mismatch_pct",
                   "vco_start_s", "div12_latency_s", "kvco_low_hz_v", "kvco_high_hz_v", "vctrl_lock_v",
                   "band_lock", "temp_c", "vdd_v")
ALIGNMENT_NAMES = ("ref_rise_delay_s", "ref_fall_delay_s", "release_delay_s")  # timing only, no noise term
POSITIVE = ("r_ohm", "c1_f", "c_vco_f", "pfd_reset_s", "kvco_low_hz_v", "kvco_high_hz_v", "vctrl_lock_v")
SOURCES = ("reference", "pump", "bias", "resistor", "vco", "pushing", "divider")
PUSHING_NAMES = ("push_bias_hz_a", "push_vdd_hz_v")
GAIN_FREQUENCY = 1.0      # where a transfer from the bias input is taken as its DC value, below any gate filter
TANK_PORTS = (7, 8)       # outp and outn of the vco subcircuit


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
        if name in ALIGNMENT_NAMES:
            continue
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


def read_table(path, names):
    """Rows of numbers, one column for each name. A first row of the names themselves is allowed."""
    columns = len(names)
    rows = []
    for number, tokens in _lines(path):
        if not rows and tokens == list(names):
            continue
        if len(tokens) != columns:
            raise BudgetError(f"{path}:{number}: expected {columns} columns, got {len(tokens)}")
        rows.append([_float(token, path, number) for token in tokens])
    if not rows:
        raise BudgetError(f"{path} holds no data")
    return np.array(rows)


def pump_current(path, vctrl):
    table = read_table(path, ("vctrl_v", "i_up_a", "i_dn_a"))
    order = np.argsort(table[:, 0])
    voltage, up, down = table[order].T
    if np.any(np.diff(voltage) <= 0):
        raise BudgetError(f"{path}: vctrl values repeat")
    if not voltage[0] <= vctrl <= voltage[-1]:
        raise BudgetError(f"{path}: the lock point {vctrl:g} V is outside {voltage[0]:g} to {voltage[-1]:g} V")
    if np.any(up < 0) or np.any(down < 0):
        raise BudgetError(f"{path}: pump currents must be magnitudes, none negative")
    current = float(np.interp(vctrl, voltage, 0.5 * (up + down)))
    if current <= 0:
        raise BudgetError(f"{path}: no pump current at the lock point {vctrl:g} V")
    return current


def delivered_gain(path):
    """Charge per unit of phase error near zero from the measured curve, which sets the loop gain."""
    if not Path(path).is_file():
        raise BudgetError(f"{path} is missing")
    try:
        gain = pump_charge.charge_gain(*pump_charge.read_curve(path))
    except (pump_charge.ChargeError, ValueError) as error:
        raise BudgetError(f"{path}: {error}") from None
    if gain <= 0:
        raise BudgetError(f"{path}: the delivered charge does not rise with the phase error")
    return gain


def load_folder(folder):
    folder = Path(folder)
    parameters = read_parameters(folder / "model_params.txt")
    parameters["icp_a"] = pump_current(folder / "pump_table.txt", parameters["vctrl_lock_v"])
    parameters["loop_gain_a"] = delivered_gain(folder / "charge_curve.txt")
    parameters["c2_total_f"] = parameters["c2_f"] + parameters["c_vco_f"]
    return parameters


def read_pushing(folder):
    """Frequency pushing by the VCO's bias current (Hz/A) and by the supply (Hz/V), signed."""
    path = Path(folder) / "pushing.txt"
    values = {}
    for number, tokens in _lines(path):
        if len(tokens) != 2:
            raise BudgetError(f"{path}:{number}: expected 'name value', got {' '.join(tokens)!r}")
        name, token = tokens
        if name not in PUSHING_NAMES:
            raise BudgetError(f"{path}:{number}: unknown parameter {name}")
        if name in values:
            raise BudgetError(f"{path}:{number}: {name} is given twice")
        values[name] = _float(token, path, number)
    missing = [name for name in PUSHING_NAMES if name not in values]
    if missing:
        raise BudgetError(f"{path}: no {', '.join(missing)}")
    return values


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
        return abs(closed_loop(f, *loop)) - HALF_POWER

    below = np.nonzero(magnitude < HALF_POWER)[0]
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
        ends[end] = loop_figures(parameters["loop_gain_a"], parameters["r_ohm"], parameters["c1_f"],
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
    result["loop_gain_ua"] = parameters["loop_gain_a"] * 1e6
    result["c2_total_pf"] = parameters["c2_total_f"] * 1e12
    return result


def lock_gain(parameters):
    """Kvco at the lock point, on the line between the two measured ends."""
    return float(np.interp(parameters["vctrl_lock_v"], VCTRL_KVCO,
                           (parameters["kvco_low_hz_v"], parameters["kvco_high_hz_v"])))


# SPECTRAL DENSITY OF EACH MODE

def read_frequency(path):
    table = read_table(path, ("time_s", "f_hz"))
    time, frequency = table.T
    step = np.diff(time)
    if time.size < 64 or np.any(step <= 0):
        raise BudgetError(f"{path}: needs at least 64 rows in increasing time")
    if np.ptp(step) > 1e-2 * np.median(step):
        raise BudgetError(f"{path}: rows are not one reference period apart")
    if np.any(frequency <= 0):
        raise BudgetError(f"{path}: frequencies must be positive")
    return time, frequency


def carrier_spectrum(path, resolution=100e3):
    """Power of the carrier exp(j phase) in one resolution bandwidth about each bin, in dB of the
    whole, against the bandwidth's centre frequency in Hz. The ends wrap at the reference rate."""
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
    centre = frequency.mean() + np.fft.fftfreq(time.size, period) + (bins - 1) / (2 * span)
    order = np.argsort(centre)
    return centre[order], 10 * np.log10(np.maximum(window[order], 1e-30))


def peak_density_db(path, resolution=100e3):
    """Largest power of the carrier in one resolution bandwidth, in dB of the whole."""
    _, density = carrier_spectrum(path, resolution)
    return float(density.max())


def psd_advantage(frequency_files):
    for mode in ("pi", "fallback"):
        if mode not in frequency_files:
            raise BudgetError(f"no VCO frequency file for mode {mode}")
    peaks = {mode: peak_density_db(frequency_files[mode]) for mode in ("pi", "fallback")}
    return {"psd_peak_pi_db": peaks["pi"], "psd_peak_fallback_db": peaks["fallback"],
            "psd_advantage_db": peaks["fallback"] - peaks["pi"]}


# NGSPICE RUNS

class NoiseDeck:
    """A deck of .noise sweeps that keep each device's share. Each sweep of two or more points makes two
    plots, so the spectra sit in noise1, noise3 and so on."""

    def __init__(self, workdir, name):
        self.workdir, self.name = Path(workdir), name
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.commands, self.files = [], []

    def sweep(self, output, frequencies, source="vnoise_in"):
        path = self.workdir / f"{self.name}_{len(self.files):03d}.txt"
        path.unlink(missing_ok=True)
        if len(frequencies) == 1:
            frequencies = (frequencies[0], 1.01 * frequencies[0])
            sweep = f"lin 2 {frequencies[0]:g} {frequencies[1]:g}"
        else:
            sweep = f"dec 1 {frequencies[0]:g} {frequencies[-1]:g}"
        self.commands += [f"noise v({output}) {source} {sweep} 1", f"setplot noise{2 * len(self.files) + 1}",
                          f"wrdata {path.name} all"]
        self.files.append((path, len(frequencies)))
        return len(self.files) - 1

    def run(self, circuit, setup=(), guess=False):
        # KLU gives wrong noise figures, so these decks use Sparse.
        options = [".option sparse itl1=1000 itl6=200", "vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k"]
        if guess:
            options += self.nodeset(circuit, options, setup)
        lines = [*circuit, "", *options, ".control", "set num_threads=1", "set wr_vecnames", *setup,
                 *self.commands, "quit", ".endc", ".end"]
        deck = self.workdir / f"{self.name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        self.log = vco_char._run(deck, self.workdir)
        return [device_spectra(path, count) for path, count in self.files]

    def gains(self):
        """Power gain from the input source to the output of each sweep after a run."""
        return [input_gain(path, count) for path, count in self.files]

    def nodeset(self, circuit, options, setup):
        """Inner nodes of one operating point, as the starting guess for every other. At ff_cold the held
        tank otherwise sends each .noise through gmin and source stepping, which costs 4 s a run."""
        first = next(index for index, command in enumerate(self.commands) if command.startswith("noise "))
        deck = self.workdir / f"{self.name}_op.sp"
        deck.write_text("\n".join([*circuit, "", *options, ".control", "set num_threads=1", *setup,
                                   *self.commands[:first], "op", "print all", "quit", ".endc", ".end"]) + "\n")
        text = vco_char._run(deck, self.workdir)
        values = re.findall(r"^(\S+) = (\S+)$", text, re.M)
        inner = [(name, value) for name, value in values
                 if "#" not in name and ("." in name or name.startswith(("ibias", "iref", "vref", "vpreset")))]
        if not inner:
            raise BudgetError(f"{deck} gave no operating point")
        return [f".nodeset v({name})={value}" for name, value in inner]


def device_spectra(path, count):
    """Noise power (single-sided, per Hz) that each device puts on the output, from one wrdata of a noise
    plot: a frequency column before every vector."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BudgetError(f"no noise spectrum in {path}: {error}") from None
    if len(lines) != count + 1:
        raise BudgetError(f"{path}: expected {count} noise points, got {len(lines) - 1}")
    names = lines[0].split()[1::2]
    try:
        values = np.array([[float(token) for token in line.split()[1::2]] for line in lines[1:]])
    except ValueError:
        raise BudgetError(f"{path}: a noise value is not a number") from None
    if values.shape != (count, len(names)) or "onoise_spectrum" not in names:
        raise BudgetError(f"{path}: the noise table does not match its header")
    devices = {name[len("onoise_"):]: column for column, name in enumerate(names)
               if name[:7] in ("onoise_", "onoise.") and name != "onoise_spectrum"}

    # A device's parts (thermal, 1/f, drain resistance) follow its total as name.part or name_part. At
    # the cold corner the kit gives some channel noise a slightly negative power, which ngspice prints
    # as nan for that part, so only the totals are used, and they must add up to the whole.
    totals = {}
    for name in sorted(devices):
        if not any(name.startswith(total + separator) for total in totals for separator in "._"):
            totals[name] = values[:, devices[name]] ** 2
    if not totals or not all(np.all(np.isfinite(power)) for power in totals.values()):
        raise BudgetError(f"{path}: a device's total noise is missing or not a number")
    whole = values[:, names.index("onoise_spectrum")] ** 2
    if not np.allclose(sum(totals.values()), whole, rtol=0.02, atol=1e-40):
        raise BudgetError(f"{path}: the devices' noise does not add up to the output noise")
    return totals


def input_gain(path, count):
    """Output over input noise of one sweep, which is the power gain from its input source."""
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()[1::2]
    if "inoise_spectrum" not in names or "onoise_spectrum" not in names or len(lines) != count + 1:
        raise BudgetError(f"{path}: no input and output noise to take a gain from")
    try:
        rows = np.array([[float(token) for token in line.split()[1::2]] for line in lines[1:]])
    except ValueError:
        raise BudgetError(f"{path}: a noise value is not a number") from None
    output = rows[:, names.index("onoise_spectrum")]
    referred = rows[:, names.index("inoise_spectrum")]
    if not np.all(np.isfinite(output)) or not np.all(np.isfinite(referred)) or np.any(referred <= 0):
        raise BudgetError(f"{path}: the input-referred noise is zero or not a number")
    return (output / referred) ** 2


def _group(spectra, marker):
    """Sum of the devices whose name holds marker, and of the rest."""
    inside = sum((power for name, power in spectra.items() if marker in name), 0.0)
    outside = sum((power for name, power in spectra.items() if marker not in name), 0.0)
    return inside, outside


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


# VCO TAIL AND ITS MIRROR

def subcircuit(netlist, name):
    """Ports and instances (name, nets) of one subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    match = re.search(rf"^\s*\.subckt\s+{name}\s+(.*?)$(.*?)^\s*\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BudgetError(f"{netlist} has no subcircuit {name}")
    ports = match.group(1).split()
    instances = []
    for line in match.group(2).splitlines():
        tokens = line.split()
        if not tokens or tokens[0][0] in "*.":
            continue
        positional = []
        for token in tokens[1:]:
            if "=" in token:
                break
            positional.append(token.lower())
        if len(positional) < 2:
            raise BudgetError(f"{netlist}: cannot read the vco line {line.strip()[:60]!r}")
        instances.append((tokens[0].lower(), positional[:-1], positional[-1]))
    return [port.lower() for port in ports], instances


def tail_devices(netlist):
    """The VCO's tail devices (drain on the common source of the cross-coupled NMOS pair), the tail node,
    and every device with a terminal on the tank."""
    ports, instances = subcircuit(netlist, "vco")
    tank = {ports[index] for index in TANK_PORTS}
    pair = [(name, nets) for name, nets, model in instances
            if "nfet" in model and nets[0] in tank and nets[1] in tank and nets[0] != nets[1]]
    sources = {nets[2] for _, nets in pair}
    if len(pair) != 2 or len(sources) != 1:
        raise BudgetError(f"{netlist}: no cross-coupled NMOS pair with one common source in the vco")
    tail_net = sources.pop()
    tails = {name for name, nets, model in instances if "fet" in model and nets[0] == tail_net
             and name not in dict(pair)}
    if not tails:
        raise BudgetError(f"{netlist}: no device drives the vco's tail node {tail_net}")
    on_tank = {name for name, nets, _ in instances if tank & set(nets)}
    return sorted(tails), tail_net, sorted(on_tank)


def instances_in(names, instances, cell="xvco"):
    """Which noise names belong to the given instances of cell, matched on whole name parts."""
    own = [f"{cell}.{name}" for name in instances]
    return np.array([any(re.search(rf"(^|\.){re.escape(device)}(\.|$)", name) for device in own)
                     for name in names])


def tail_path(names, on_tank, at_tail, floor=1e-9):
    """Devices whose baseband noise reaches the VCO through its tail current, and so through pushing.
    With the tank held, a device off the tank can reach the tail node only through the tail current
    (the bias cell, the mirror with its gate filter, the tail and anything in its source), so those
    whose noise shows there are taken. at_tail holds each device's noise there, in any unit."""
    at_tail = np.asarray(at_tail, dtype=float)
    if at_tail.shape != (len(names),) or not np.all(np.isfinite(at_tail)) or not np.any(at_tail > 0):
        raise BudgetError("no device noise at the tail node to sort the devices by")
    return ~instances_in(names, on_tank) & (at_tail > floor * at_tail.max())


# PUMP AND ITS REFERENCE

def pump_noise(header, netlist, vdd, vctrl, workdir):
    """Current noise into vctrl with both pump sources on, split into the pump's own devices and the
    bias cell's."""
    _require(netlist, ("cp", "bias"))
    circuit = _head("pump noise with both sources on, at the lock point", header, netlist) + [
        "* SUPPLIES AND LEVELS",
        f"vdd_cp vdd_cp 0 {vdd:g}", f"vdd_bias vdd_bias 0 {vdd:g}", f"vhi hi 0 {vdd:g}", "vlo lo 0 0",
        f"ven en 0 {vdd:g}", "",
        "* BIAS",
        *_bias_cell("vdd_bias", "en", "iref"),
        "xdiode_vco ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1", "",
        "* PUMP, OUTPUT IS THE CURRENT INTO VCTRL",
        "xcp hi lo hi lo vctrl iref vref_lo vref_hi lo lo vpreset lo hi vlow vhigh vdd_cp 0 cp",
        f"vpin vctrl 0 dc {vctrl:g}",
        "hout out 0 vpin 1",
    ]
    deck = NoiseDeck(workdir, "pump_noise")
    deck.sweep("out", PUMP_NOISE)
    bias, pump = _group(deck.run(circuit)[0], "xbias")
    empty = np.zeros(len(PUMP_NOISE))
    return np.array(PUMP_NOISE), empty + pump, empty + bias


# VCO SENSITIVITY

def kick_times():
    return T_FIRST_KICK + np.arange(KICKS) * (KICK_SPACING + KICK_STRIDE / KICKS) / F_OUT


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
    of the differential voltage. A smooth drift common to the whole run, and one offset for each stretch
    between kicks, are fitted."""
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
    position = 2 * index[used] / index[used].max() - 1
    drift = np.polynomial.legendre.legvander(position, DRIFT_ORDER)[:, 1:]
    design = np.hstack((drift, np.zeros((used.sum(), kicks.size + 1))))
    design[np.arange(used.sum()), stretch[used] + DRIFT_ORDER] = 1
    solution = np.linalg.lstsq(design, edges[used], rcond=None)[0]
    offsets = solution[DRIFT_ORDER:]
    steps = -2 * np.pi * np.diff(offsets) / period

    before = np.array([rises[rises < kick][-1] for kick in kicks])
    theta = 2 * np.pi * ((kicks - before) / period % 1)
    return theta, steps / charge, period, before[0]


# VCO DEVICE NOISE AT THE CYCLE'S BIAS POINTS

def vco_noise(header, netlist, vdd, band, vctrl, tank_points, f_carrier, workdir, tail_net):
    """Each device's differential current noise into the tank with its nodes held at each bias point,
    at baseband and near the carrier, and the coil's. At each point also the signed transfer from a current
    into the bias input to the tank, and each device's noise at the tail node with the power gain to it
    from the bias input near DC."""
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
        "rcp iref_cp 0 30k", "ipush 0 ibias_vco dc 0 ac 1", "",
        "* VCO AND COIL, TANK NODES HELD, OUTPUT IS HALF THE DIFFERENCE OF THEIR CURRENTS",
        "xvco vctrl band4 band3 band2 band1 band0 en tank_p tank_n ibias_vco vdd_vco 0 vco",
        "xcoil coil_p coil_n coil_ct coil",
    ]
    for copy in ("", "c"):
        circuit += [f"vtank_p{copy} {'coil' if copy else 'tank'}_p 0 dc 0.9",
                    f"vtank_n{copy} {'coil' if copy else 'tank'}_n 0 dc 0.9",
                    f"hout_p{copy} out{copy} mid{copy} vtank_p{copy} 0.5",
                    f"hout_n{copy} mid{copy} 0 vtank_n{copy} -0.5"]

    deck = NoiseDeck(workdir, "vco_noise")
    runs, tail = [], []
    for positive, negative in tank_points:
        deck.commands += [f"alter vtank_p dc = {positive:.6g}", f"alter vtank_n dc = {negative:.6g}"]
        runs.append((deck.sweep("out", NOISE_BASEBAND), deck.sweep("out", (f_carrier,))))
        tail.append((deck.sweep(f"xvco.{tail_net}", NOISE_BASEBAND, "ipush"),
                     deck.sweep(f"xvco.{tail_net}", (GAIN_FREQUENCY,), "ipush")))
        deck.commands += [f"ac lin 1 {GAIN_FREQUENCY:g} {GAIN_FREQUENCY:g}", "let transfer = real(v(out))",
                          "print transfer"]
    coil = deck.sweep("outc", (f_carrier,))
    spectra = deck.run(circuit, guess=True)
    names = sorted(spectra[runs[0][0]])
    if any(sorted(spectra[run]) != names for pair in runs for run in pair):
        raise BudgetError("the VCO noise runs list different devices")
    baseband = np.array([[spectra[low][name] for name in names] for low, _ in runs])
    carrier = np.array([[spectra[high][name][0] for name in names] for _, high in runs])
    coil_power = sum(power[0] for name, power in spectra[coil].items() if "xcoil" in name)

    transfer = [float(value) for value in re.findall(r"^transfer\s*=\s*(\S+)", deck.log, re.M)]
    if len(transfer) != len(tank_points):
        raise BudgetError(f"the VCO noise run printed {len(transfer)} bias transfers for {len(tank_points)} points")
    gains = deck.gains()
    if any(sorted(spectra[low]) != names for low, _ in tail):
        raise BudgetError("the tail noise runs list different devices")
    at_tail = np.array([[spectra[low][name] for name in names] for low, _ in tail])
    tail_gain = np.array([gains[near][0] for _, near in tail])
    return {"names": names, "baseband": baseband, "carrier": carrier, "coil": float(coil_power),
            "transfer": np.array(transfer), "tail": at_tail, "tail_gain": tail_gain}


def _loglog(frequency, points, values):
    values = np.maximum(values, 1e-60)
    return np.exp(np.interp(np.log(frequency), np.log(points), np.log(values)))


def vco_phase_noise(frequency, sensitivity_at_points, baseband, carrier, signs=None):
    """Free-running phase noise (rad^2/Hz, single-sided) of independent devices, each taken at every bias
    point of the cycle (baseband[point, device, frequency], carrier[point, device]). Noise near the
    harmonics acts through the harmonics of the sensitivity and baseband noise through its mean.
    signs[point, device] gives the sign of each device's baseband transfer to the tank, which .noise
    drops. A tail device's transfer turns over with the side that conducts, and without its sign the
    mean, and so its upconverted noise, would vanish."""
    h = sensitivity_at_points[:, None]
    amplitude = np.sqrt(carrier)
    harmonics = np.sum(np.mean(h ** 2 * carrier, axis=0) - np.mean(h * amplitude, axis=0) ** 2)
    low = np.exp(np.array([[np.interp(np.log(frequency), np.log(NOISE_BASEBAND), np.log(np.maximum(device, 1e-60)))
                            for device in point] for point in baseband]))
    signed = np.sqrt(low) if signs is None else np.asarray(signs, dtype=float)[:, :, None] * np.sqrt(low)
    upconverted = np.sum(np.mean(h[:, :, None] * signed, axis=0) ** 2, axis=0)
    return (harmonics + upconverted) / (2 * np.pi * frequency) ** 2


def sensitivity_paths(frequency, h, baseband, carrier, in_bias, through_tail):
    """Phase noise through the sensitivity of the VCO's own devices and of the bias cell's. The pushing
    run already holds what the sensitivity gives for the tail current at baseband, so the devices behind
    the tail keep only their carrier terms here."""
    kept = np.where(through_tail[None, :, None], 0.0, baseband)
    return (vco_phase_noise(frequency, h, kept[:, ~in_bias], carrier[:, ~in_bias]),
            vco_phase_noise(frequency, h, kept[:, in_bias], carrier[:, in_bias]))


def sensitivity_pushing(sensitivity_at_points, transfer):
    """Frequency change per unit current into the bias input (Hz/A) that the sensitivity alone predicts,
    from the signed transfer of that current to the tank at each bias point."""
    return float(np.mean(sensitivity_at_points * transfer) / (2 * np.pi))


def pushing_phase_noise(frequency, push_hz_a, density, points=NOISE_BASEBAND):
    """Phase noise (rad^2/Hz, single-sided) of a current density (A^2/Hz, single-sided, given at points)
    that pushes the frequency by push_hz_a: S_phi = K^2 S_i / f^2."""
    density = np.asarray(density, dtype=float)
    if density.shape != (len(points),) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise BudgetError(f"the pushing source needs {len(points)} finite densities, not {density!r}")
    if not math.isfinite(push_hz_a):
        raise BudgetError(f"the pushing gain {push_hz_a!r} is not finite")
    return push_hz_a ** 2 * _loglog(frequency, points, density) / frequency ** 2


def bias_input_density(at_tail, tail_gain, pushed_devices):
    """Noise of the pushed devices at the tail node, referred to a current into the VCO's bias input by the
    gain near DC, so that a filter on the mirror's gate still shapes it. Mean over the bias points."""
    if np.any(~np.isfinite(tail_gain)) or np.any(tail_gain <= 0):
        raise BudgetError("the gain from the bias input to the tail node is zero or not a number")
    return np.mean(np.sum(at_tail[:, pushed_devices, :], axis=1) / tail_gain[:, None], axis=0)


def odd_part(values):
    """The differential tank is symmetric, so a kick half a cycle later has the opposite effect. Keeping
    the odd part removes the measurement's own offset, which would otherwise upconvert flicker noise."""
    half = values.size // 2
    return 0.5 * (values - np.roll(values, half))


def bias_points(time, positive, negative, rise, period, count=BIAS_POINTS):
    theta = 2 * np.pi * np.arange(count) / count
    times = rise + theta / (2 * np.pi) * period
    return theta, list(zip(np.interp(times, time, positive), np.interp(times, time, negative)))


# SHAPING TO THE OUTPUT

def reference_phase_noise(frequency):
    level = REFERENCE_AT_10K_DBC + REFERENCE_SLOPE_DB_DECADE * np.log10(frequency / 1e4)
    return 2 * 10 ** (np.maximum(level, REFERENCE_FLOOR_DBC) / 10)


def divider_phase_noise(frequency):
    jitter = DIVIDER_STAGE_JITTER * math.sqrt(len(DIVIDER_STAGES))
    return np.full_like(frequency, (2 * np.pi * F_REF * jitter) ** 2 / (F_REF / 2))


def gated_pump(frequency, points, spectrum, duty):
    """Both pump sources reach vctrl only during the reset pulse. White noise then scales with the duty
    cycle and slow noise with its square."""
    white = spectrum[-1]
    slow = np.maximum(spectrum - white, 0.0)
    return duty * white + duty ** 2 * _loglog(frequency, points, np.maximum(slow, 1e-60))


def output_spectra(frequency, parameters, sources):
    """Phase noise at the output (rad^2/Hz, single-sided) from each source."""
    icp, r, c1, c2 = parameters["loop_gain_a"], parameters["r_ohm"], parameters["c1_f"], parameters["c2_total_f"]
    kvco = lock_gain(parameters)
    gain = open_loop(frequency, icp, r, c1, c2, kvco)
    low_pass = np.abs(gain / (1 + gain)) ** 2
    high_pass = np.abs(1 / (1 + gain)) ** 2
    s = 2j * np.pi * frequency
    resistor_to_vctrl = np.abs(c1 / (c1 + c2 + s * r * c1 * c2)) ** 2
    thermal = 4 * BOLTZMANN * (parameters["temp_c"] + 273.15) * r
    return {
        "reference": DIVIDE ** 2 * low_pass * sources["reference"],
        "divider": DIVIDE ** 2 * low_pass * sources["divider"],
        "pump": (2 * np.pi * DIVIDE / icp) ** 2 * low_pass * sources["pump"],
        "bias": (2 * np.pi * DIVIDE / icp) ** 2 * low_pass * sources["bias_pump"] + high_pass * sources["bias_vco"],
        "resistor": (kvco / frequency) ** 2 * resistor_to_vctrl * high_pass * thermal,
        "vco": high_pass * sources["vco"],
        "pushing": high_pass * sources["pushing"],
    }


def jitter_ps(frequency, spectrum):
    inside = (frequency >= JITTER_BAND[0]) & (frequency <= JITTER_BAND[1])
    f, s = frequency[inside], spectrum[inside]
    power = float(np.sum(0.5 * (s[1:] + s[:-1]) * np.diff(f)))
    return math.sqrt(power) / (2 * np.pi * F_OUT) * 1e12


def offsets():
    return np.logspace(math.log10(JITTER_BAND[0]), math.log10(JITTER_BAND[1]), 1201)


# BUDGET

def device_noise(parameters, push, work, header, netlist, vdd):
    """Every source free of the loop: pump and bias current noise into vctrl, the VCO's phase noise from
    its own devices and coil and from the bias cell, and the assumed reference and divider."""
    work = Path(work)
    vctrl, band = parameters["vctrl_lock_v"], int(round(parameters["band_lock"]))
    frequency = offsets()
    points, pump, bias = pump_noise(header, netlist, vdd, vctrl, work / "pump")
    duty = parameters["pfd_reset_s"] * F_REF

    time, positive, negative = vco_kicks(header, netlist, vdd, band, vctrl, work / "kicks")
    theta, steps, period, rise = sensitivity(time, positive, negative)
    phases, tank = bias_points(time, positive, negative, rise, period)
    order = np.argsort(theta)
    h = odd_part(np.interp(phases, theta[order], steps[order], period=2 * np.pi))
    tails, tail_net, on_tank = tail_devices(netlist)
    noise = vco_noise(header, netlist, vdd, band, vctrl, tank, 1 / period, work / "vco", tail_net)
    names, baseband, carrier = noise["names"], noise["baseband"], noise["carrier"]
    in_bias = np.array(["xbias" in name for name in names])
    at_1mhz = NOISE_BASEBAND.index(1e6)
    through_tail = tail_path(names, on_tank, np.mean(noise["tail"][:, :, at_1mhz], axis=0))
    if not np.all(through_tail[instances_in(names, tails)]) or not np.any(instances_in(names, tails)):
        raise BudgetError(f"the tail device {', '.join(tails)} is missing from the VCO noise run or shows no "
                          "noise at the tail node")

    vco, bias_vco = sensitivity_paths(frequency, h, baseband, carrier, in_bias, through_tail)
    coil_noise = np.mean(h ** 2) * noise["coil"] / (2 * np.pi * frequency) ** 2

    signs = np.repeat(np.sign(noise["transfer"])[:, None], through_tail.sum(), axis=1)
    tail_check = vco_phase_noise(frequency, h, baseband[:, through_tail], 0 * carrier[:, through_tail], signs)
    density = bias_input_density(noise["tail"], noise["tail_gain"], through_tail)
    groups = {"bias cell": in_bias, "tail": instances_in(names, tails)}
    groups["rest of the VCO"] = through_tail & ~groups["bias cell"] & ~groups["tail"]
    shares = {group: float(bias_input_density(noise["tail"], noise["tail_gain"], mask & through_tail)[at_1mhz]
                           / density[at_1mhz]) for group, mask in groups.items()}
    largest = max((index for index in np.nonzero(through_tail)[0]),
                  key=lambda index: np.mean(noise["tail"][:, index, at_1mhz] / noise["tail_gain"]))
    shares[names[largest]] = float(np.mean(noise["tail"][:, largest, at_1mhz] / noise["tail_gain"])
                                   / density[at_1mhz])
    pushing = pushing_phase_noise(frequency, push["push_bias_hz_a"], density)

    np.savetxt(work / "sensitivity.txt", np.column_stack((theta[order], steps[order])),
               header="theta_rad phase_step_rad_per_coulomb", fmt="%.6e")
    return {
        "frequency": frequency,
        "pump": gated_pump(frequency, points, pump, duty),
        "bias_pump": gated_pump(frequency, points, bias, duty),
        "vco": vco + coil_noise,
        "bias_vco": bias_vco,
        "pushing": pushing,
        "tail_check": tail_check,
        "push_isf_hz_a": sensitivity_pushing(h, noise["transfer"]),
        "bias_input_a2_hz": density,
        "bias_input_shares": shares,
        "pushed_devices": [name for name, chosen in zip(names, through_tail) if chosen],
        "reference": reference_phase_noise(frequency),
        "divider": divider_phase_noise(frequency),
        "vco_frequency_hz": 1 / period,
    }


def budget(params, work, header, netlist, vdd, frequency_files, notes=sys.stderr):
    """Every figure of the budget. The printout, with both Kvco ends and the estimate's sources, goes to
    notes, so a bench's own figure lines stay apart from it."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    parameters = load_folder(params)
    result = loop_dynamics(parameters)
    result.update(psd_advantage(frequency_files))
    push = read_pushing(params)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    sources = device_noise(parameters, push, work, header, netlist, vdd)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    frequency = sources["frequency"]
    spectra = output_spectra(frequency, parameters, sources)
    total = sum(spectra.values())

    result["rj_ps"] = jitter_ps(frequency, total)
    for source in SOURCES:
        result[f"rj_share_{source}_ps"] = jitter_ps(frequency, spectra[source])
    free = sources["vco"] + sources["bias_vco"] + sources["pushing"]
    result["vco_free_1mhz_dbc_hz"] = float(10 * np.log10(np.interp(1e6, frequency, free) / 2))
    result["vco_pushing_1mhz_dbc_hz"] = float(10 * np.log10(np.interp(1e6, frequency, sources["pushing"]) / 2))
    result["vco_isf_tail_1mhz_dbc_hz"] = float(10 * np.log10(np.interp(1e6, frequency, sources["tail_check"]) / 2))
    result["push_bias_mhz_ua"] = push["push_bias_hz_a"] / 1e12
    result["push_isf_mhz_ua"] = sources["push_isf_hz_a"] / 1e12
    result["push_vdd_mhz_v"] = push["push_vdd_hz_v"] / 1e6
    result["bias_input_pa_rthz"] = float(np.sqrt(np.interp(1e6, NOISE_BASEBAND, sources["bias_input_a2_hz"])) * 1e12)
    result["pushed_devices"] = sources["pushed_devices"]
    result["bias_input_shares"] = sources["bias_input_shares"]
    result["kvco_lock_mhz_v"] = lock_gain(parameters) / 1e6
    result["vco_isf_ghz"] = sources["vco_frequency_hz"] / 1e9
    result["noise_cpu_s"] = (after.ru_utime + after.ru_stime) - (used.ru_utime + used.ru_stime)

    columns = [frequency, 10 * np.log10(total / 2)] + [10 * np.log10(np.maximum(spectra[source], 1e-60) / 2)
                                                       for source in SOURCES]
    np.savetxt(work / "phase_noise.txt", np.column_stack(columns), fmt="%.6e",
               header="offset_hz total_dbc_hz " + " ".join(f"{source}_dbc_hz" for source in SOURCES)
               + "\nestimate from the model's noise budget, spreading off")
    if notes is not None:
        report(result, stream=notes)
    return result


# COMMAND LINE

def report(result, loop_only=False, stream=sys.stdout):
    def say(text):
        print(text, file=stream)

    say("# loop figures from the loop equations and the parameter folder, worst of the two Kvco ends")
    for key in ("bw_mhz", "pm_deg", "peaking_db"):
        say(f"{key} = {result[key]:.3f}")
    for end in ("low", "high"):
        say(f"# at kvco_{end}: bw {result[f'bw_{end}_mhz']:.3f} MHz, fc {result[f'fc_{end}_mhz']:.3f} MHz, "
            f"pm {result[f'pm_{end}_deg']:.2f} deg, peaking {result[f'peaking_{end}_db']:.3f} dB")
    say(f"# icp {result['icp_ua']:.2f} uA at the lock point, delivered {result['loop_gain_ua']:.2f} uA per unit of "
        f"phase error near zero, C2 with the VCO load {result['c2_total_pf']:.3f} pF")
    if loop_only:
        return
    say(f"# peak density in 100 kHz: pi {result['psd_peak_pi_db']:.2f} dB, "
        f"fallback {result['psd_peak_fallback_db']:.2f} dB")
    say(f"psd_advantage_db = {result['psd_advantage_db']:.3f}")
    say("# random jitter, 10 kHz to 62.5 MHz, spreading off, is an estimate: pump, bias and VCO devices from "
        ".noise, the VCO through its impulse sensitivity, the tail current's noise through the measured "
        "pushing, the filter resistor's thermal noise, and assumed reference and divider figures")
    say(f"rj_ps = {result['rj_ps']:.3f}")
    for source in SOURCES:
        say(f"rj_share_{source}_ps = {result[f'rj_share_{source}_ps']:.3f}")
    say(f"# reference assumed ({REFERENCE_AT_10K_DBC:g} dBc/Hz at 10 kHz, {REFERENCE_FLOOR_DBC:g} dBc/Hz floor), "
        f"divider assumed ({DIVIDER_STAGE_JITTER * 1e12:g} ps rms per stage, {len(DIVIDER_STAGES)} stages)")
    say(f"# free-running VCO at 1 MHz: {result['vco_free_1mhz_dbc_hz']:.1f} dBc/Hz (estimate), "
        f"Kvco at lock {result['kvco_lock_mhz_v']:.1f} MHz/V, VCO at {result['vco_isf_ghz']:.4f} GHz "
        "in the sensitivity run")
    say(f"# pushing by the bias input {result['push_bias_mhz_ua']:.3f} MHz/uA measured, "
        f"{result['push_isf_mhz_ua']:.3f} MHz/uA from the sensitivity and the signed tail transfer alone")
    say(f"# noise into the bias input {result['bias_input_pa_rthz']:.3g} pA/rtHz at 1 MHz from "
        f"{len(result['pushed_devices'])} devices off the tank that show at the tail node, which reach the "
        "phase only through pushing")
    say("# its power at 1 MHz by group, and its largest device: " + ", ".join(f"{group} {100 * share:.1f} %"
                                                     for group, share in result["bias_input_shares"].items()))
    say(f"# pushing alone at 1 MHz: {result['vco_pushing_1mhz_dbc_hz']:.1f} dBc/Hz, against "
        f"{result['vco_isf_tail_1mhz_dbc_hz']:.1f} dBc/Hz for the same devices through the signed "
        "sensitivity (a check, not added)")
    say(f"# pushing by the supply {result['push_vdd_mhz_v']:.2f} MHz/V measured. Every supply in these runs is "
        "an ideal source with no noise, so the budget holds no supply term.")
    say(f"noise_cpu_s = {result['noise_cpu_s']:.1f}")


def main():
    parser = argparse.ArgumentParser(description="Loop dynamics, random jitter and spectral density from "
                                                 "a model parameter folder")
    parser.add_argument("params", type=Path, help="model parameter folder")
    parser.add_argument("--work", type=Path, help="run folder for the ngspice decks")
    parser.add_argument("--pi", type=Path, help="VCO frequency file in interpolator mode")
    parser.add_argument("--fallback", type=Path, help="VCO frequency file in whole-cycle mode")
    parser.add_argument("--header", type=Path, default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--loop-only", action="store_true", help="loop figures alone, no ngspice")
    arguments = parser.parse_args()

    if arguments.loop_only:
        report(loop_dynamics(arguments.params), loop_only=True)
        return
    needed = {"--work": arguments.work, "--pi": arguments.pi, "--fallback": arguments.fallback,
              "--header": arguments.header, "--netlist": arguments.netlist, "--vdd": arguments.vdd}
    missing = [name for name, value in needed.items() if value is None]
    if missing:
        raise BudgetError(f"the budget needs {', '.join(missing)}")
    files = {"pi": arguments.pi, "fallback": arguments.fallback}
    report(budget(arguments.params, arguments.work, arguments.header, arguments.netlist, float(arguments.vdd), files,
                  notes=None))


if __name__ == "__main__":
    try:
        main()
    except (BudgetError, RuntimeError, ValueError, OSError) as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        sys.exit(1)
