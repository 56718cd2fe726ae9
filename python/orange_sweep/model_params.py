from concurrent.futures import ProcessPoolExecutor
import math
import os
import re
import resource
import subprocess
import time
from pathlib import Path

import numpy as np

from . import measure, pump_charge, vco_char

ROOT = Path(__file__).resolve().parents[2]
PI_DECK = ROOT / "benches" / "pi.sp"

F_TARGET = 3.0e9
F_REF = 125e6
T_REF = 1 / F_REF
CODES = 32
SEARCH_LEVEL = 1.10                 # preset level 7, where the band search races
KVCO_POINTS = (0.62, 1.10)
VCO_LEVELS = tuple(round(0.30 + 0.10 * index, 2) for index in range(13))
PUMP_LEVELS = tuple(round(0.30 + 0.05 * index, 2) for index in range(26))
MISMATCH_RANGE = (0.45, 1.25)
TRIM = "01"                         # 100 uA at tt
WORKERS = 2

# VCO STAIRCASE
# One transient per band steps vctrl through every level. The varactor gates settle through their
# bias network over some 200 ns, which no staircase can wait for, so the table reads low. At tt it
# read 3.5 MHz (0.12 %) below the VCO settled for 250 ns at band_lock and vctrl_lock.
T_WARM = 3e-9
T_LEVEL = 1.0e-9
T_COUNT = 0.667e-9                  # two VCO cycles at the end of each level
T_TAIL = 0.4e-9                     # one more cycle, so a rise closes the last count
T_VCTRL_EDGE = 0.1e-9
R_VCTRL = 10                        # source resistance into the filter's vctrl node
VCTRL_TOLERANCE = 5e-3
# Each band starts from the common mode that the band before it left at the end of its warm-up, and
# its frequencies move by up to 2 MHz with that start. Only bands 0 and 31 and the lock band with its
# neighbours get a staircase, the last three in a chain from band 0 in which every other band runs
# through its warm-up alone, so they read as in a table of all 32. The bank is close to linear in
# 1/f^2 over the band code, and the other bands taken that way lay within 2.5 MHz of their own
# staircases at tt, against a band step of 10 to 14 MHz.
END_BANDS = (0, 31)

# FILTER
F_FILTER = 300e3                    # near 1/(2 pi R C1), where R and C1 both show

# VCO START
T_EN = 1e-9
T_START_RUN = 350e-9
# The varactor bias network takes some 200 ns to settle after enable. The run counts settling
# against its own end frequency, so twice the table's time step serves: the step's frequency
# error is a near-constant factor that drops out. At ss_hot a 250 ns run still drifted 0.016 %
# over its last quarter with the unfiltered tail and 0.023 % with the filtered one, against
# the 0.02 % that the run requires.
T_START_STEP = 2 * vco_char.T_STEP
# Devices are silent in transient, so a 20 nA sine near the tank frequency, from enable on, stands
# in for the noise that starts the tank. It could pull the running tank by about 1 kHz.
SEED_CURRENT = 20e-9
START_AMPLITUDE = 0.9
START_FREQUENCY = 1e-3

# INTERPOLATOR
# The pi bench's deck runs here with shorter codes, two cycles a code and twice its time step.
# Against the bench's own settings the phases moved by under 0.015 code at ss_hot once their mean
# offset was removed. A 1.5 ns settling time left codes 15 to 19 up to 0.15 code off there.
PI_SETTINGS = {"tcode": "3.5n", "tsettle": "2n", "cycles": "2", "tmax": "13p"}

# FREQUENCY PUSHING
PUSH_CURRENT = 0.25e-6              # into the VCO's bias input, each way
PUSH_SUPPLY = 10e-3                 # on every supply, each way
T_PUSH_STOP = 20e-9
PUSH_CYCLES = 24                    # read before the end of each run

# DIVIDER RELEASE
F_PI = 1.5e9
T_RELEASE = 6.9 / F_PI

# PFD
T_EDGE = 30e-12
R_SOURCE = 300
PFD_PERIODS = 4                     # the last two are measured

# MEASUREMENT SETS
# The model bench takes every measurement. The loop bench's step response starts with the VCO
# running, so it leaves out the VCO start time, which is written as zero, and the pushing, which
# only the noise budget reads.
EVERY_MEASUREMENT = ("vco_table", "pi_table", "div12_latency", "reference_alignment", "vco_start",
                     "vctrl_load", "pump", "leak", "filter", "pfd_reset", "charge", "pushing")
STEP_RESPONSE = ("vco_table", "pi_table", "div12_latency", "reference_alignment", "vctrl_load",
                 "pump", "leak", "filter", "pfd_reset", "charge")
OPTIONAL = ("vco_start", "pushing")

FAILURE = re.compile(r"^(?!code ).*(\berror\b|Timestep too small|simulation\(s\) aborted|no such vector|"
                     r"vector \S+ is not available|Too (few|many) parameters|failed!).*$", re.M | re.I)


class ParameterError(RuntimeError):
    pass


# FILES

def read_temperature(header):
    match = re.search(r"^\s*\.temp\s+(\S+)", Path(header).read_text(), re.M | re.I)
    if not match:
        raise ParameterError(f"{header} sets no .temp")
    return float(match.group(1))


def read_parameters(path):
    """name value pairs of model_params.txt, comments skipped."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ParameterError(f"{path}:{number}: expected 'name value', got {line!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise ParameterError(f"{path}:{number}: {fields[1]!r} is not a number") from None
        if not math.isfinite(value) or fields[0] in values:
            raise ParameterError(f"{path}:{number}: bad or repeated value for {fields[0]}")
        values[fields[0]] = value
    return values


def read_table(path, columns):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ParameterError(f"{path}:{number}: {line!r} is not {columns} numbers") from None
        if len(row) != columns or not all(math.isfinite(value) for value in row):
            raise ParameterError(f"{path}:{number}: {line!r} is not {columns} numbers")
        rows.append(row)
    if not rows:
        raise ParameterError(f"{path} holds no rows")
    return np.array(rows)


def read_pump_table(path):
    rows = read_table(path, 3)
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise ParameterError(f"{path}: vctrl does not increase")
    return rows[:, 0], rows[:, 1], rows[:, 2]


def pump_current(pump, vctrl):
    levels, up, down = pump
    if not levels[0] <= vctrl <= levels[-1]:
        raise ParameterError(f"{vctrl:g} V is outside the pump table")
    return float(np.interp(vctrl, levels, 0.5 * (np.asarray(up) + np.asarray(down))))


def write_table(path, header, rows, formats):
    lines = [f"# {header}"]
    lines += [" ".join(format(value, spec) for value, spec in zip(row, formats)) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


# MEASUREMENTS

def staircase_frequencies(time, difference, ends, count=T_COUNT):
    """Mean frequency over the last `count` seconds before each end."""
    frequencies = []
    for end in ends:
        try:
            frequencies.append(measure.mean_frequency(time, difference, 0.0, end - count, end))
        except ValueError as error:
            raise ParameterError(f"no frequency before {end * 1e9:.2f} ns: {error}") from None
    return np.array(frequencies)


def lock_point(table, target=F_TARGET, level=SEARCH_LEVEL):
    """The slowest band still above target at the search level, and where it meets target."""
    fast = {band: curve for band, curve in table.items() if np.interp(level, *curve) > target}
    if not fast:
        raise ParameterError(f"no band is above {target / 1e9:g} GHz at {level:g} V")
    band = min(fast, key=lambda band: np.interp(level, *fast[band]))
    levels, frequencies = (np.asarray(values, dtype=float) for values in fast[band])
    if np.any(np.diff(frequencies) <= 0):
        raise ParameterError(f"band {band} does not rise with vctrl")
    if frequencies[0] > target:
        raise ParameterError(f"band {band} is above {target / 1e9:g} GHz at {levels[0]:g} V")
    return band, float(np.interp(target, frequencies, levels))


def local_slope(levels, frequencies, vctrl):
    """df/dv at vctrl from a parabola through the three nearest points."""
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if levels.size < 3 or levels.size != frequencies.size or np.any(np.diff(levels) <= 0):
        raise ParameterError("the slope needs three or more increasing levels with a frequency each")
    if not levels[0] <= vctrl <= levels[-1]:
        raise ParameterError(f"{vctrl:g} V is outside {levels[0]:g} to {levels[-1]:g} V")
    centre = int(np.clip(np.argmin(np.abs(levels - vctrl)), 1, levels.size - 2))
    a, b, _ = np.polyfit(levels[centre - 1:centre + 2], frequencies[centre - 1:centre + 2], 2)
    return float(2 * a * vctrl + b)


def filter_values(frequency, current, inner):
    """R, C1, C2 of the filter from one AC point, 1 V on vctrl.

    current is the complex current into vctrl and inner the complex voltage on the top of C1.
    """
    omega = 2 * math.pi * frequency
    current, inner = complex(current), complex(inner)
    if inner == 0 or current == 0:
        raise ParameterError("the filter's AC response is zero")
    time_constant = ((1 - inner) / inner).imag / omega
    resistance = (1 - inner).real / current.real
    if not (time_constant > 0 and resistance > 0):
        raise ParameterError(f"the filter response gives R = {resistance:g} and RC1 = {time_constant:g}")
    c2 = (current.imag - (1 - inner).imag / resistance) / omega
    return resistance, time_constant / resistance, c2


def reset_width(time, up, dn, level, start, least=1):
    """Mean width of the pulses where up and dn are both high, from start on."""
    both = np.minimum(up, dn)
    rises = measure.crossings(time, both, level, "rise")
    falls = measure.crossings(time, both, level, "fall")
    widths = []
    for rise in rises[rises >= start]:
        later = falls[falls > rise]
        if later.size and later[0] - rise < T_REF / 2:
            widths.append(later[0] - rise)
    if len(widths) < least:
        raise ParameterError(f"{len(widths)} reset pulses after {start * 1e9:g} ns, fewer than {least}")
    return float(np.mean(widths))


def pump_mismatch(levels, up, down, span=MISMATCH_RANGE):
    levels, up, down = (np.asarray(values, dtype=float) for values in (levels, up, down))
    if min(up.min(), down.min()) <= 0:
        raise ParameterError("a pump current is zero or reversed")
    inside = (levels >= span[0] - 1e-9) & (levels <= span[1] + 1e-9)
    if not np.any(inside):
        raise ParameterError(f"no pump point in {span[0]:g} to {span[1]:g} V")
    return 100 * float(np.max(np.abs(up - down)[inside] / (0.5 * (up + down)[inside])))


def start_time(time, difference, enable, amplitude=START_AMPLITUDE, tolerance=START_FREQUENCY):
    """From enable until the swing reaches `amplitude` of its end value and every later cycle
    stays within `tolerance` of the end frequency, the mean over the last eighth of the cycles."""
    rises = measure.crossings(time, difference, 0.0, "rise")
    rises = rises[rises > enable]
    if rises.size < 16:
        raise ParameterError(f"the VCO makes only {rises.size} cycles after enable")
    peaks = np.array([np.max(difference[(time >= first) & (time < second)])
                      for first, second in zip(rises[:-1], rises[1:])])
    frequency = 1 / np.diff(rises)
    tail = frequency.size // 8
    final = np.mean(frequency[-tail:])
    drift = np.mean(frequency[-2 * tail:-tail]) / final - 1
    if abs(drift) > tolerance / 5:
        raise ParameterError(f"the VCO frequency still moves {drift:+.3%} over the last quarter of the start run")
    grown = np.flatnonzero(peaks >= amplitude * np.mean(peaks[-tail:]))
    off = np.flatnonzero(np.abs(frequency / final - 1) > tolerance)
    settled = rises[off[-1] + 1] if off.size else rises[0]
    return float(max(rises[grown[0]], settled) - enable), float(final)


def pi_phases(text):
    """Output advance of each code in codes, from the echo lines of benches/pi.sp.

    The deck prints each code's output delay behind div2's I output in codes, and a higher code
    advances the output, so the advance is the negated delay, unwrapped to lie near the code
    and with its mean offset from the code removed.
    """
    found = {}
    for match in re.finditer(r"^code\s+(\d+)\s+phase\s+(\S+)", text, re.M):
        code = int(match.group(1))
        try:
            found[code] = float(match.group(2))
        except ValueError:
            raise ParameterError(f"code {code}: phase {match.group(2)!r} is not a number") from None
        if not math.isfinite(found[code]):
            raise ParameterError(f"code {code}: phase is not finite")
    if sorted(found) != list(range(CODES)):
        raise ParameterError(f"the interpolator run printed phases for {len(found)} of {CODES} codes")
    codes = np.arange(CODES)
    error = np.array([-found[code] for code in codes]) - codes
    error -= CODES * np.round((error - error[0]) / CODES)
    error -= np.mean(error)
    return codes + error


# NGSPICE

CPU_SECONDS = {}                    # each deck's own ngspice CPU time, by deck path


def _run(deck, lines):
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text("\n".join(lines) + "\n")
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (deck.parent / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        environment["SPICE_USERINIT_DIR"] = str(deck.parent)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                                   stdout=handle, stderr=subprocess.STDOUT)
        # wait4 gives this child's own CPU time while other runs go on in other threads
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[Path(deck)] = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise ParameterError(f"ngspice exited with {process.returncode} on {deck}, see {log}")
    failure = FAILURE.search(text)
    if failure:
        raise ParameterError(f"ngspice failed on {deck}: {failure.group(0).strip()[:200]}, see {log}")
    return text


def _waveform(path):
    try:
        return {name.lower(): values for name, values in measure.read_wrdata(path).items()}
    except (OSError, ValueError) as error:
        raise ParameterError(f"no usable waveform in {path}: {error}") from None


def _cells(netlist, needed):
    text = Path(netlist).read_text()
    found = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
    missing = [name for name in needed if name not in found]
    if missing:
        raise ParameterError(f"{netlist} has no subcircuit {', '.join(missing)}")


def _head(header, netlist, title):
    return [f"* {title}", f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"', ""]


def _control(saved):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {saved}"]


def bias_lines(tag, vdd, supply="vdd_bias"):
    lines = [f"xbias_{tag} en_{tag} lo lo hi ibias_vco_{tag} ibias_div2_{tag} ibias_pi_{tag} ibias_out_{tag} "
             f"iref_{tag} vpreset_{tag} vref_lo_{tag} vref_hi_{tag} {supply} 0 bias",
             f"ven_{tag} en_{tag} 0 {vdd:g}"]
    # Each receiving block takes its bias into a diode-connected nmos.
    for name in ("vco", "div2", "pi", "out"):
        lines.append(f"xdiode_{name}_{tag} ibias_{name}_{tag} ibias_{name}_{tag} 0 0 "
                     "sky130_fd_pr__nfet_01v8 W=10 L=1")
    return lines


# VCO TABLE

def _staircase_source(levels):
    points = [f"0 {levels[0]:g}"]
    for index in range(1, len(levels)):
        start = T_WARM + (index - 1) * T_LEVEL
        points.append(f"{start:.4e} {levels[index - 1]:g} {start + T_VCTRL_EDGE:.4e} {levels[index]:g}")
    return (f"vvctrl vctrl_source 0 pwl({' '.join(points)})\n"
            f"rvctrl vctrl_source vctrl {R_VCTRL}\n"
            "xlpf vctrl 0 lpf\n"
            "Cwire_vctrl vctrl 0 10f")


def _level_ends(count):
    return [T_WARM + index * T_LEVEL for index in range(count)]


def vco_table(header, netlist, vdd, work, bands=range(vco_char.BANDS), levels=VCO_LEVELS, warm=(), start=None):
    """Staircase frequencies of each band in bands, and the common mode each band in bands or warm
    hands on to the next. Those in warm run only through their warm-up, and the first band starts
    from the common mode start when it is given."""
    _cells(netlist, ("vco", "outbuf", "lpf"))
    work.mkdir(parents=True, exist_ok=True)
    stop = _level_ends(len(levels))[-1] + T_TAIL
    circuit = vco_char._circuit(header, netlist, vdd, _staircase_source(levels))
    saved = "v(vco_p) v(vco_n) v(vctrl)"
    lines = ["* vco tuning staircase", *circuit, *_control(saved)]
    if start is not None:
        lines += [f"alterparam cm_start={start:.9g}", "reset"]
    order = sorted({*bands, *warm})
    files = {}
    for band in order:
        lines += [f"alter vband{bit} dc={level:g}" for bit, level in zip((4, 3, 2, 1, 0),
                                                                         vco_char._band_levels(band, vdd))]
        if band in bands:
            files[band] = work / f"band{band:02d}.txt"
            files[band].unlink(missing_ok=True)
            lines += [f"tran {vco_char.T_STEP:g} {stop:g} 0 {vco_char.T_STEP:g}", f"wrdata {files[band].name} {saved}"]
        else:
            lines.append(f"tran {vco_char.T_STEP:g} {T_WARM:g} 0 {vco_char.T_STEP:g}")
        lines += vco_char._next_start(T_WARM - T_COUNT, T_WARM)
    lines += ["quit", ".endc", ".end"]
    text = _run(work / "vco_table.sp", lines)
    common = [float(value) for value in re.findall(r"^cm_found\s*=\s*(\S+)", text, re.M)]
    if len(common) != len(order):
        raise ParameterError(f"the staircase run measured {len(common)} common modes for {len(order)} bands")

    table = {}
    for band, path in files.items():
        data = _waveform(path)
        vco_char._edges(data, T_WARM - T_COUNT, path)
        time, difference = data["time"], data["v(vco_p)"] - data["v(vco_n)"]
        ends = _level_ends(len(levels))
        for level, end in zip(levels, ends):
            held = vco_char._mean(time, data["v(vctrl)"], end - T_COUNT, end)
            if abs(held - level) > VCTRL_TOLERANCE:
                raise ParameterError(f"band {band}: vctrl is {held:.4f} V, not {level:g} V, before {end * 1e9:.2f} ns")
        table[band] = (np.array(levels), staircase_frequencies(time, difference, ends))
    return table, dict(zip(order, common))


def fill_bands(simulated, bands=vco_char.BANDS):
    """Every band's curve, each one not simulated taken linear in 1/f^2 between its simulated neighbours."""
    known = sorted(simulated)
    if not known or known[0] != 0 or known[-1] != bands - 1:
        raise ParameterError(f"bands 0 and {bands - 1} must both be simulated, not only {known}")
    levels = np.asarray(simulated[known[0]][0], dtype=float)
    inverse = np.array([np.asarray(simulated[band][1], dtype=float) ** -2 for band in known])
    table = {}
    for band in range(bands):
        if band in simulated:
            table[band] = (levels, np.asarray(simulated[band][1], dtype=float))
        else:
            filled = [np.interp(band, known, inverse[:, index]) for index in range(levels.size)]
            table[band] = (levels, np.array(filled) ** -0.5)
    return table


def vco_bands(header, netlist, vdd, work):
    """Bands 0 and 31, then the lock band and its neighbours as the table filled from the bands so
    far places them, each chained from band 0, until all three are."""
    simulated, common = vco_table(header, netlist, vdd, work / "ends", bands=END_BANDS)
    # Band 0 runs first from the usual start, so it opens the chain.
    chain, chained = {0: common[0]}, {0}
    for attempt in range(1, vco_char.BANDS):
        band, _ = lock_point(fill_bands(simulated))
        wanted = [near for near in (band - 1, band, band + 1) if 0 <= near < vco_char.BANDS and near not in chained]
        if not wanted:
            return simulated
        last = max(band for band in chain if band < min(wanted))
        bands, common = vco_table(header, netlist, vdd, work / f"chain{attempt}", bands=wanted,
                                  warm=range(last + 1, max(wanted)), start=chain[last])
        simulated.update(bands)
        chain.update(common)
        chained.update(wanted)
    raise ParameterError("the lock band does not settle on simulated bands")


# PUMP, LEAKAGE

def pump_sweep(header, netlist, vdd, work, levels, trims=(TRIM,), hold=None, temperature=None):
    """DC currents into vctrl over levels: a pump with up only and one with down only for each trim
    code, and a pump in hold, alone ("open") or with the filter on its vctrl ("filter").

    Returns the swept levels, the up and down magnitudes by trim code, and the hold current, positive
    where it charges vctrl up.
    """
    _cells(netlist, ("cp", "bias", "lpf"))
    path = work / "pump.txt"
    path.unlink(missing_ok=True)
    lines = [*_head(header, netlist, "pump currents and hold leakage"),
             f"vdd_cp vdd_cp 0 {vdd:g}", f"vdd_bias vdd_bias 0 {vdd:g}",
             f"vhi hi 0 {vdd:g}", "vlo lo 0 0", f"vsweep vsweep 0 {levels[0]:.10g}", ""]
    probes = []
    for code in trims:
        trim = " ".join("hi" if bit == "1" else "lo" for bit in code)
        for side, steering in (("up", "hi lo lo hi"), ("dn", "lo hi hi lo")):
            tag = f"{side}{code}"
            lines += [f"v{tag} vsweep vctrl_{tag} 0",
                      f"xcp_{tag} {steering} vctrl_{tag} iref_{tag} vref_lo_{tag} vref_hi_{tag} lo lo "
                      f"vpreset_{tag} {trim} vlow_{tag} vhigh_{tag} vdd_cp 0 cp",
                      *bias_lines(tag, vdd)]
            probes.append(f"i(v{tag})")
    if hold not in (None, "open", "filter"):
        raise ParameterError(f"hold {hold!r} is not open or filter")
    if hold:
        lines += ["vhold vsweep vctrl_h 0",
                  "xcp_h lo hi lo hi vctrl_h iref_h vref_lo_h vref_hi_h hi lo vpreset_h lo hi vlow_h vhigh_h vdd_cp 0 cp",
                  *bias_lines("h", vdd), *(["xlpf_h vctrl_h 0 lpf"] if hold == "filter" else [])]
        probes.append("i(vhold)")
    saved = " ".join(["v(vsweep)", *probes])
    step = levels[1] - levels[0]
    lines += [*_control(saved), *([f"option temp={temperature:g}"] if temperature is not None else []),
              f"dc vsweep {levels[0]:.10g} {levels[-1] + step / 2:.10g} {step:.10g}",
              f"wrdata {path.name} {saved}", "quit", ".endc", ".end"]
    text = _run(work / "pump.sp", lines)
    if temperature is not None and f"TEMP = {temperature:.6f}" not in text:
        raise ParameterError(f"the pump sweep did not run at {temperature:g} C")
    data = _waveform(path)
    swept = data["v(vsweep)"]
    if swept.size != len(levels) or np.max(np.abs(swept - np.array(levels))) > 1e-6:
        raise ParameterError(f"the pump sweep returned {swept.size} points, not {len(levels)}")
    # A source reads current flowing into its + node, so a pump driving vctrl up reads negative.
    up = {code: -data[f"i(vup{code})"] for code in trims}
    down = {code: data[f"i(vdn{code})"] for code in trims}
    return swept, up, down, (-data["i(vhold)"] if hold else None)


# FILTER

def filter_parameters(header, netlist, vdd, work, vctrl):
    _cells(netlist, ("lpf",))
    path = work / "filter.txt"
    path.unlink(missing_ok=True)
    lines = [*_head(header, netlist, "filter values by AC"),
             f"vac vctrl 0 dc {vctrl:g} ac 1", "xlpf vctrl 0 lpf",
             *_control("i(vac) v(xlpf.c1top)"),
             f"ac lin 1 {F_FILTER:g} {F_FILTER:g}",
             "let current_re = -real(i(vac))", "let current_im = -imag(i(vac))",
             "let inner_re = real(v(xlpf.c1top))", "let inner_im = imag(v(xlpf.c1top))",
             "print current_re current_im inner_re inner_im", "quit", ".endc", ".end"]
    text = _run(work / "filter.sp", lines)
    values = {}
    for name in ("current_re", "current_im", "inner_re", "inner_im"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise ParameterError(f"the filter run printed no {name}")
        values[name] = float(match.group(1))
    return filter_values(F_FILTER, complex(values["current_re"], values["current_im"]),
                         complex(values["inner_re"], values["inner_im"]))


# PFD RESET

def pfd_reset(header, netlist, vdd, work, c_vco, vctrl):
    _cells(netlist, ("pfd", "cp", "lpf", "bias"))
    path = work / "pfd.txt"
    path.unlink(missing_ok=True)
    stop = 1e-9 + PFD_PERIODS * T_REF
    lines = [*_head(header, netlist, "pfd reset pulse in lock"),
             f"vdd_pfd vdd_pfd 0 {vdd:g}", f"vdd_cp vdd_cp 0 {vdd:g}", f"vdd_bias vdd_bias 0 {vdd:g}",
             f"vhi hi 0 {vdd:g}", "vlo lo 0 0",
             f"vref_source ref_source 0 pulse(0 {vdd:g} 1n {T_EDGE:g} {T_EDGE:g} {T_REF / 2 - T_EDGE:g} {T_REF:g})",
             f"vfb_source fb_source 0 pulse(0 {vdd:g} 1n {T_EDGE:g} {T_EDGE:g} {2 * T_REF / 3 - T_EDGE:g} {T_REF:g})",
             f"rref ref_source ref {R_SOURCE}", f"rfb fb_source fb {R_SOURCE}",
             "Cwire_ref ref 0 10f", "Cwire_fb fb 0 20f",
             "xpfd ref fb lo up up_b dn dn_b vdd_pfd 0 pfd",
             "xcp up up_b dn dn_b vctrl iref_a vref_lo_a vref_hi_a lo lo vpreset_a lo hi vlow vhigh vdd_cp 0 cp",
             "xlpf vctrl 0 lpf", f"Cload_vco vctrl 0 {c_vco:g}", "Cload_vlow vlow 0 5f", "Cload_vhigh vhigh 0 5f",
             *bias_lines("a", vdd),
             f".ic v(vctrl)={vctrl:g} v(xlpf.c1top)={vctrl:g}",
             *_control("v(up) v(dn)"), "option method=trap",
             f"tran 5p {stop:g} 0 20p", f"wrdata {path.name} v(up) v(dn)", "quit", ".endc", ".end"]
    _run(work / "pfd.sp", lines)
    data = _waveform(path)
    return reset_width(data["time"], data["v(up)"], data["v(dn)"], vdd / 2, stop - (PFD_PERIODS - 2) * T_REF)


# VCO START

def vco_start(header, netlist, vdd, work, band, vctrl):
    _cells(netlist, ("vco", "outbuf", "lpf"))
    path = work / "start.txt"
    path.unlink(missing_ok=True)
    source = (f"vvctrl vctrl_source 0 {vctrl:g}\nrvctrl vctrl_source vctrl {R_VCTRL}\n"
              "xlpf vctrl 0 lpf\nCwire_vctrl vctrl 0 10f")
    lines = []
    for line in vco_char._circuit(header, netlist, vdd, source):
        if line.startswith("ven "):
            line = (f"ven en_source 0 pwl(0 0 {T_EN:g} 0 {T_EN + 50e-12:g} {vdd:g})\n"
                    "ren en_source en 1k")
        elif line.startswith("ikick "):
            line = f"ikick vco_n vco_p sin(0 {SEED_CURRENT:g} {F_TARGET:g} {T_EN:g})"
        elif line.startswith((".ic ", ".param cm_start")):
            continue
        elif line.startswith("xbias en "):
            line = "xbias vdd_bias " + line[len("xbias en "):]
        lines.append(line)
    saved = "v(vco_p) v(vco_n) v(en)"
    lines = ["* vco start from enable", *lines, *_control(saved),
             *(f"alter vband{bit} dc={level:g}" for bit, level in zip((4, 3, 2, 1, 0), vco_char._band_levels(band, vdd))),
             f"tran {T_START_STEP:g} {T_START_RUN:g} 0 {T_START_STEP:g}",
             f"wrdata {path.name} {saved}", "quit", ".endc", ".end"]
    _run(work / "start.sp", lines)
    data = _waveform(path)
    enable = measure.crossings(data["time"], data["v(en)"], vdd / 2, "rise")
    if enable.size != 1:
        raise ParameterError(f"enable crosses mid-supply {enable.size} times in the start run")
    return start_time(data["time"], data["v(vco_p)"] - data["v(vco_n)"], enable[0])


# FREQUENCY PUSHING

def pushing_gain(raised, lowered, step):
    """Frequency change per unit of a source moved by +step and -step, signed."""
    if not step > 0 or not all(math.isfinite(value) and value > 0 for value in (raised, lowered)):
        raise ParameterError(f"pushing needs two positive frequencies and a positive step, not "
                             f"{raised!r}, {lowered!r}, {step!r}")
    return (raised - lowered) / (2 * step)


def last_cycles_frequency(time, difference, cycles=PUSH_CYCLES):
    rises = measure.crossings(time, difference, 0.0, "rise")
    if rises.size < cycles + 1:
        raise ParameterError(f"only {rises.size} VCO rises, {cycles + 1} needed")
    return cycles / (rises[-1] - rises[-1 - cycles])


def vco_pushing(header, netlist, vdd, work, band, vctrl):
    """Pushing by the VCO's bias current (Hz/A) and by the supply (Hz/V) at the lock point, each from
    two runs that start with the source already moved, so the varactor gates start settled."""
    _cells(netlist, ("vco", "outbuf", "bias"))
    work.mkdir(parents=True, exist_ok=True)
    supplies = (*vco_char.SUPPLIES, "vdd_bias")
    cases = (("bias", PUSH_CURRENT), ("bias", -PUSH_CURRENT), ("vdd", PUSH_SUPPLY), ("vdd", -PUSH_SUPPLY))
    saved = "v(vco_p) v(vco_n)"
    lines = ["* vco pushing by its bias current and by the supply",
             *vco_char._circuit(header, netlist, vdd, f"vvctrl vctrl 0 dc {vctrl:g}"),
             "ipush 0 ibias_vco dc 0",
             *vco_char._control(band, vctrl, vdd, saved)]
    files = []
    for number, (source, step) in enumerate(cases):
        files.append(work / f"push{number}.txt")
        files[-1].unlink(missing_ok=True)
        current = step if source == "bias" else 0.0
        supply = vdd + (step if source == "vdd" else 0.0)
        lines += [*vco_char._set_point(band, vctrl, vdd),
                  f"alter ipush dc={current:g}", *(f"alter {name} dc={supply:g}" for name in supplies),
                  f"tran {vco_char.T_STEP:g} {T_PUSH_STOP:g} 0 {vco_char.T_STEP:g}",
                  f"wrdata {files[-1].name} {saved}",
                  *vco_char._next_start(T_PUSH_STOP / 2, T_PUSH_STOP)]
    lines += ["quit", ".endc", ".end"]
    _run(work / "push.sp", lines)

    frequencies = []
    for path in files:
        data = _waveform(path)
        frequencies.append(last_cycles_frequency(data["time"], data["v(vco_p)"] - data["v(vco_n)"]))
    return {"push_bias_hz_a": pushing_gain(frequencies[0], frequencies[1], PUSH_CURRENT),
            "push_vdd_hz_v": pushing_gain(frequencies[2], frequencies[3], PUSH_SUPPLY),
            "frequencies": frequencies}


def write_pushing(path, pushing):
    lines = [f"# VCO frequency pushing at band_lock and vctrl_lock_v, schematic, +/-{PUSH_CURRENT * 1e6:g} uA "
             f"into the bias input and +/-{PUSH_SUPPLY * 1e3:g} mV on every supply, {PUSH_CYCLES} cycles read "
             f"before {T_PUSH_STOP * 1e9:g} ns",
             "# run frequencies (Hz): " + " ".join(f"{value:.6e}" for value in pushing["frequencies"]),
             f"push_bias_hz_a {pushing['push_bias_hz_a']:.6e}",
             f"push_vdd_hz_v {pushing['push_vdd_hz_v']:.6e}"]
    Path(path).write_text("\n".join(lines) + "\n")


# DIVIDER RELEASE

def div12_latency(header, netlist, vdd, work):
    _cells(netlist, ("cml2cmos", "tspc_div2", "tspc_div3", "retime"))
    path = work / "div12.txt"
    path.unlink(missing_ok=True)
    stop = T_RELEASE + 16 / F_PI
    sine = f"tanh(10*sin(2*pi*{F_PI:g}*time))"
    lines = [*_head(header, netlist, "div12 release to first fb"),
             f"vdd_cml vdd_cml 0 {vdd:g}", f"vdd_div vdd_div 0 {vdd:g}",
             "* The interpolator output node: a limited sine through 300 ohm and 100 fF.",
             f"bsource_p source_p 0 v = 1.5 + {0.2 / math.tanh(10):.6f}*{sine}",
             f"bsource_n source_n 0 v = 1.5 - {0.2 / math.tanh(10):.6f}*{sine}",
             "rsource_p source_p inp 300", "rsource_n source_n inn 300",
             "csource_p inp 0 100f", "csource_n inn 0 100f",
             f"vreset reset_drive 0 pwl(0 {vdd:g} {T_RELEASE:.5e} {vdd:g} {T_RELEASE + 40e-12:.5e} 0)",
             "rreset reset_drive rst 200",
             f"ven en 0 {vdd:g}", f"vdata d_a 0 {vdd:g}", "vsel sel 0 0",
             "xconverter inp inn clk1 en vdd_cml 0 cml2cmos",
             "xdiv2a clk1 rst clk2 clk2_b vdd_div 0 tspc_div2",
             "xdiv2b clk2 rst clk3 clk3_b vdd_div 0 tspc_div2",
             "xdiv3 clk3 rst fb fb_b vdd_div 0 tspc_div3",
             "* one retime flop and 35 fF for the pfd and the other nine retime clocks",
             "xretime d_a sel sel fb code vdd_div 0 retime", "cfb fb 0 35f", "ccode code 0 8f",
             *_control("v(rst) v(fb) v(clk1)"),
             f"tran 1p {stop:.5e} 0 6.7p", f"wrdata {path.name} v(rst) v(fb) v(clk1)", "quit", ".endc", ".end"]
    _run(work / "div12.sp", lines)
    data = _waveform(path)
    time = data["time"]
    release = measure.crossings(time, data["v(rst)"], vdd / 2, "fall")
    if release.size != 1:
        raise ParameterError(f"rst falls through mid-supply {release.size} times")
    fb = measure.crossings(time, data["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > release[0]]
    if not fb.size:
        raise ParameterError("fb never rises after the divider release")
    clock = measure.crossings(time, data["v(clk1)"], vdd / 2, "rise")
    counted = clock[(clock > release[0]) & (clock < fb[0])]
    return float(fb[0] - release[0]), int(counted.size), float(fb[0] - counted[-1]) if counted.size else math.nan


# REFERENCE ALIGNMENT

def alignment_lines(vdd: float) -> list:
    """ref_align and its replica divider, loaded as in the analog top level, with fb held low."""
    return ["xalign ref rst_div rep_a ref_match rst_release ref_start replica_rst VDD 0 ref_align",
            "xrepa ref_start replica_rst rep_a rep_a_b VDD 0 tspc_div2",
            "xrepb rep_a replica_rst rep_b rep_b_b VDD 0 tspc_div2",
            "xrepc rep_b replica_rst ref_match ref_match_b VDD 0 tspc_div3",
            "* loads of the analog top level: the pfd, the logic's clock input, wires",
            f"vhold rst_pfd 0 {vdd:g}", "vfb fb 0 0",
            "xpfd ref_match fb rst_pfd up up_b dn dn_b VDD 0 pfd",
            "cmatch ref_match 0 30f", "cstart ref_start 0 5f",
            "xdiva clk_off rst_release div_a div_a_b VDD 0 tspc_div2",
            "xdivb div_a rst_release div_b div_b_b VDD 0 tspc_div2",
            "xdivc div_b rst_release fb_off fb_off_b VDD 0 tspc_div3",
            "vclk clk_off 0 0"]


def reference_alignment(header, netlist, vdd, work):
    """ref_align with its replica stages and top-level loads: ref rise to the divider release,
    and ref rise and fall to ref_match, as model parameter lines."""
    _cells(netlist, ("ref_align", "tspc_div2", "tspc_div3", "pfd"))
    path = work / "align.txt"
    path.unlink(missing_ok=True)
    period, edge, cycles, released = T_REF, 100e-12, 5, 3
    release = (released - 0.5) * period + 1.5e-9
    source = f"pulse(0 {vdd:g} {period / 2:.4e} {edge:.3e} {edge:.3e} {period / 2 - edge:.4e} {period:.4e})"
    lines = [*_head(header, netlist, "ref_align, ref to ref_match and to the divider release"),
             f"vdd VDD 0 {vdd:g}",
             f"vref ref_source 0 {source}", "rref ref_source ref 100",
             f"vrst rst_source 0 pwl(0 {vdd:g} {release:.5e} {vdd:g} {release + 50e-12:.5e} 0)",
             "rrst rst_source rst_div 1k",
             *alignment_lines(vdd),
             *_control("v(ref) v(ref_match) v(rst_release)"),
             f"tran 5p {cycles * period:.5e} 0 10p", f"wrdata {path.name} v(ref) v(ref_match) v(rst_release)",
             "quit", ".endc", ".end"]
    _run(work / "align.sp", lines)
    data = _waveform(path)
    time, level = data["time"], vdd / 2
    edges = {}
    for name in ("ref", "ref_match"):
        for direction in ("rise", "fall"):
            edges[name, direction] = measure.crossings(time, data[f"v({name})"], level, direction)

    # The replica aligns within two ref cycles of power-up, and from then on every ref edge
    # must have its own ref_match edge.
    delays = {}
    for direction in ("rise", "fall"):
        ref = edges["ref", direction]
        ref = ref[ref > 2 * period]
        match = edges["ref_match", direction]
        pairs = [match[(match > moment) & (match < moment + period / 2)] for moment in ref]
        if ref.size < cycles - 2 or any(pair.size != 1 for pair in pairs):
            raise ParameterError(f"ref_match does not follow every ref {direction} in {work / 'align.sp'}")
        delay = np.array([pair[0] for pair in pairs]) - ref
        if np.ptp(delay) > 2e-12:
            raise ParameterError(f"the ref_match {direction} delay moves by {np.ptp(delay) * 1e12:.1f} ps")
        delays[direction] = float(np.mean(delay))
    falls = measure.crossings(time, data["v(rst_release)"], level, "fall")
    rises = edges["ref", "rise"]
    following = rises[rises > release]
    if falls.size != 1 or not following.size or not 0 < falls[0] - following[0] < period / 2:
        raise ParameterError(f"rst_release does not fall once on the ref rise after rst_div in {work / 'align.sp'}")
    return [("ref_rise_delay_s", delays["rise"], ".6e"), ("ref_fall_delay_s", delays["fall"], ".6e"),
            ("release_delay_s", float(falls[0] - following[0]), ".6e")]


# INTERPOLATOR

def pi_deck(text, settings=PI_SETTINGS):
    """The pi bench's deck with its code timing, cycle count and time step replaced."""
    patterns = {"tcode": r"(^\.param\b.*\btcode=)(\S+)", "tsettle": r"(^\.param\b.*\btsettle=)(\S+)",
                "cycles": r"(^let cycles = )(\S+)", "tmax": r"(^\.tran\s+\S+\s+\S+\s+0\s+)(\S+)"}
    for name, pattern in patterns.items():
        text, count = re.subn(pattern, rf"\g<1>{settings[name]}", text, flags=re.M)
        if count != 1:
            raise ParameterError(f"{PI_DECK} sets {name} {count} times, not once")
    return text


def pi_table(header, netlist, work):
    _cells(netlist, ("div2", "pi", "cml2cmos"))
    deck = pi_deck(PI_DECK.read_text()).splitlines()
    lines = [deck[0], f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"', *deck[1:]]
    text = _run(work / "pi.sp", lines)
    if re.search(r"missing crossing|found no crossing", text):
        raise ParameterError(f"the interpolator run missed crossings, see {work / 'pi.log'}")
    return pi_phases(text)


# FOLDER

def _timed(function, *arguments):
    """Result and CPU seconds of one measurement. It runs alone in its worker process, so the
    process's own counters hold exactly its ngspice runs and its reading of their output."""
    own = time.process_time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = function(*arguments)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    children = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return result, children + time.process_time() - own


def measure_parameters(header, netlist, vdd, work, workers=WORKERS, usage=None,
                       measurements=EVERY_MEASUREMENT, given=None):
    """The parameter folder from the measurements named. given holds results that the caller
    has already taken at this corner, by measurement name, in the form the measurement returns.
    usage, when given, is filled with each measurement's CPU seconds."""
    header, netlist, work = Path(header), Path(netlist), Path(work)
    work.mkdir(parents=True, exist_ok=True)
    vdd = float(vdd)
    temperature = read_temperature(header)
    runs = work / "runs"
    usage = {} if usage is None else usage
    given = dict(given or {})
    unknown = sorted(set(measurements).union(given) - set(EVERY_MEASUREMENT))
    if unknown:
        raise ParameterError(f"no measurement named {', '.join(unknown)}")
    missing = [name for name in EVERY_MEASUREMENT
               if name not in measurements and name not in given and name not in OPTIONAL]
    if missing:
        raise ParameterError(f"the model needs {', '.join(missing)}, neither measured nor given")
    jobs = {}

    # The tables are written as soon as they are measured, and model_params.txt last, so a
    # folder without it is an unfinished one.
    (work / "model_params.txt").unlink(missing_ok=True)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        def submit(name, function, *arguments):
            if name in measurements and name not in given:
                jobs[name] = pool.submit(_timed, function, *arguments)

        def result(name):
            if name in given:
                return given[name]
            value, usage[name] = jobs[name].result()
            return value

        # The VCO table goes first, as the runs at the lock point wait for it.
        submit("vco_table", vco_bands, header, netlist, vdd, runs / "vco")
        submit("pi_table", pi_table, header, netlist, runs / "pi")
        submit("div12_latency", div12_latency, header, netlist, vdd, runs / "div12")
        submit("reference_alignment", reference_alignment, header, netlist, vdd, runs / "align")
        simulated = result("vco_table")
        table = fill_bands(simulated)
        write_table(work / "vco_table.txt",
                    f"band vctrl_v f_hz, staircase of vctrl through {R_VCTRL} ohm into the filter in bands "
                    f"{' '.join(str(band) for band in sorted(simulated))}, the others linear in 1/f^2 between them",
                    [(band, level, frequency) for band, (levels, frequencies) in sorted(table.items())
                     for level, frequency in zip(levels, frequencies)], ("d", ".2f", ".6e"))
        band, vctrl_lock = lock_point(table)
        kvco = [local_slope(*table[band], point) for point in KVCO_POINTS]

        submit("vco_start", vco_start, header, netlist, vdd, runs / "start", band, vctrl_lock)
        submit("vctrl_load", vco_char.vctrl_load_farad, header, netlist, runs / "load", band, vctrl_lock, vdd)
        submit("pump", pump_sweep, header, netlist, vdd, runs / "pump", PUMP_LEVELS)
        submit("leak", pump_sweep, header, netlist, vdd, runs / "leak", (vctrl_lock, vctrl_lock + 1e-3), (), "filter")
        submit("filter", filter_parameters, header, netlist, vdd, runs / "filter", vctrl_lock)
        submit("pushing", vco_pushing, header, netlist, vdd, runs / "push", band, vctrl_lock)
        c_vco = result("vctrl_load")
        if not 0 < c_vco < 5e-12:
            raise ParameterError(f"the VCO's vctrl load of {c_vco:g} F is not plausible")
        submit("pfd_reset", pfd_reset, header, netlist, vdd, runs / "pfd", c_vco, vctrl_lock)
        submit("charge", pump_charge.charge_curve, header, netlist, vdd, runs / "charge", c_vco, vctrl_lock,
               bias_lines)
        latency, cycles, last_edge = result("div12_latency")
        alignment = result("reference_alignment")
        phases = result("pi_table")
        levels, up, down, _ = result("pump")
        up, down = up[TRIM], down[TRIM]
        leak = float(result("leak")[3][0])
        resistance, c1, c2 = result("filter")
        started = "vco_start" in jobs or "vco_start" in given
        start = result("vco_start")[0] if started else 0.0
        reset = result("pfd_reset")
        errors, charges, _ = result("charge")
        pushed = "pushing" in jobs or "pushing" in given
        pushing = result("pushing") if pushed else None
    if pushed:
        write_pushing(work / "pushing.txt", pushing)
    mismatch = pump_mismatch(levels, up, down)
    charge_gain = pump_charge.charge_gain(errors, charges)
    pump_charge.write_curve(work / "charge_curve.txt", errors, charges, pump_current((levels, up, down), vctrl_lock))
    write_table(work / "pump_table.txt", f"vctrl_v i_up_a i_dn_a, trim {TRIM}, magnitudes",
                list(zip(levels, up, down)), (".2f", ".6e", ".6e"))
    write_table(work / "pi_table.txt", "code phase_codes, output advance in codes with the mean offset removed",
                list(zip(range(CODES), phases)), ("d", ".4f"))

    parameters = [
        ("r_ohm", resistance, ".6g"), ("c1_f", c1, ".6e"), ("c2_f", c2, ".6e"), ("c_vco_f", c_vco, ".6e"),
        ("leak_a", leak, ".6e"), ("pfd_reset_s", reset, ".6e"), ("mismatch_pct", mismatch, ".4f"),
        ("vco_start_s", start, ".6e"), ("div12_latency_s", latency, ".6e"),
        ("kvco_low_hz_v", kvco[0], ".6e"), ("kvco_high_hz_v", kvco[1], ".6e"),
        ("vctrl_lock_v", vctrl_lock, ".5f"), ("band_lock", band, "d"),
        ("temp_c", temperature, "g"), ("vdd_v", vdd, "g"),
    ]
    parameters += alignment
    notes = [
        f"# block parameters at {temperature:g} C and {vdd:g} V, schematic",
        "# c2_f is the drawn C2 with the filter cell's own wire load",
        "# c_vco_f and leak_a are taken at vctrl_lock_v in band_lock",
        "# leak_a: pump in hold with the filter on vctrl, positive charges vctrl up",
        f"# charge_curve.txt gives {charge_gain * 1e6:.2f} uA of delivered charge per unit of phase error within "
        f"{pump_charge.NEAR_ZERO * 1e12:g} ps of zero, at vctrl_lock_v with the filter and the VCO load",
        "# mismatch_pct: largest |i_up - i_dn| over their mean, "
        f"{MISMATCH_RANGE[0]:g} to {MISMATCH_RANGE[1]:g} V",
        f"# vco_start_s: from en to {START_AMPLITUDE:.0%} of the final swing with every later cycle "
        f"within {START_FREQUENCY:.1%} of the settled frequency, at vctrl_lock_v in band_lock"
        if started else "# vco_start_s is not measured here and reads zero",
        f"# div12_latency_s: from the divider release (rst_div falling) to the first fb rise, "
        f"{F_PI / 1e9:g} GHz input, {cycles} input rises counted, fb {last_edge * 1e12:.0f} ps after the last",
        f"# kvco at {KVCO_POINTS[0]:g} and {KVCO_POINTS[1]:g} V in band_lock, the slowest band above "
        f"{F_TARGET / 1e9:g} GHz at {SEARCH_LEVEL:g} V",
    ]
    if given:
        notes.append(f"# taken by the caller at this corner: {', '.join(sorted(given))}")
    lines = notes + [f"{name} {format(value, spec)}" for name, value, spec in parameters]
    (work / "model_params.txt").write_text("\n".join(lines) + "\n")
    return work
