import math

import numpy as np


# INPUT CHECKS

def _array(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinity")
    return array


def _increasing(values, name):
    array = _array(values, name)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _waveform(t, v):
    t = _increasing(t, "time")
    v = _array(v, "value")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} samples but value has {v.size}")
    if t.size < 2:
        raise ValueError("need at least two samples")
    return t, v


def _number(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number) or (positive and number <= 0):
        raise ValueError(f"{name} must be a finite{' positive' if positive else ''} number")
    return number


def _window(t, t_start, t_stop):
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    if not t_start < t_stop:
        raise ValueError("t_start must be before t_stop")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:g}..{t_stop:g} s is outside the data {t[0]:g}..{t[-1]:g} s")
    return t_start, t_stop


# NGSPICE WRDATA FILES

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=None):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path}: no data")

    header = None
    numeric = [_is_number(token) for token in lines[0]]
    if not any(numeric):
        header = lines.pop(0)
    elif not all(numeric):
        raise ValueError(f"{path}: first line mixes names and numbers")
    if len(lines) < 2:
        raise ValueError(f"{path}: fewer than two data rows")

    # layout from the header or the caller
    if isinstance(names, str):
        names = [names]
    if header is not None:
        paired = len(header) % 2 == 0 and all(token == header[0] for token in header[::2])
        found = header[1::2] if paired else header[1:]
        if names is None:
            names = found
        elif [name.lower() for name in names] != [name.lower() for name in found]:
            raise ValueError(f"{path}: header names {found} do not match {list(names)}")
    elif names is None:
        raise ValueError(f"{path}: no header line, so the vector names must be given")
    names = list(names)
    if not names or len(set(names)) != len(names) or "time" in names:
        raise ValueError(f"bad vector names {names}")
    columns = len(lines[0])
    if header is None:
        if columns == 2 * len(names):
            paired = True
        elif columns == len(names) + 1:
            paired = False
        else:
            raise ValueError(f"{path}: {columns} columns do not fit {len(names)} vectors")
    expected = 2 * len(names) if paired else len(names) + 1

    # numbers
    for row, tokens in enumerate(lines):
        if len(tokens) != expected:
            raise ValueError(f"{path}: data row {row + 1} has {len(tokens)} columns, expected {expected}")
    try:
        data = np.array(lines, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinity in the data")

    time = _increasing(data[:, 0], f"{path}: time")
    if paired:
        if np.any(data[:, 0::2] != time[:, None]):
            raise ValueError(f"{path}: the time columns differ")
        values = data[:, 1::2]
    else:
        values = data[:, 1:]
    result = {"time": time}
    for index, name in enumerate(names):
        result[name] = values[:, index].copy()
    return result


# EDGES AND FREQUENCY

def crossings(t, v, level, edge="rise"):
    t, v = _waveform(t, v)
    level = _number(level, "level")
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")

    above = v >= level
    change = np.diff(above.astype(int))
    if edge == "rise":
        index = np.flatnonzero(change == 1)
    elif edge == "fall":
        index = np.flatnonzero(change == -1)
    else:
        index = np.flatnonzero(change != 0)
    slope = (v[index + 1] - v[index]) / (t[index + 1] - t[index])
    return t[index] + (level - v[index]) / slope


def mean_frequency(t, v, level, t_start, t_stop):
    t, v = _waveform(t, v)
    t_start, t_stop = _window(t, t_start, t_stop)
    rises = crossings(t, v, level, "rise")
    if rises.size < 2 or t_start < rises[0] or t_stop > rises[-1]:
        raise ValueError("the window is not bracketed by rising crossings")

    # cycle count with fractional parts at both ends
    count = np.arange(rises.size, dtype=float)
    cycles = np.interp(t_stop, rises, count) - np.interp(t_start, rises, count)
    return cycles / (t_stop - t_start)


# LOOP PHASE ERROR

def phase_error(ref_edges, fb_edges):
    ref = _increasing(ref_edges, "ref_edges")
    fb = _increasing(fb_edges, "fb_edges")
    if ref.size < 2:
        raise ValueError("need at least two reference edges")
    half_period = 0.5 * np.median(np.diff(ref))

    # nearest feedback edge to every reference edge
    right = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    left = np.clip(right - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[left] - ref) <= np.abs(fb[right] - ref), fb[left], fb[right])
    errors = nearest - ref
    paired = np.abs(errors) < half_period
    if not np.any(paired):
        raise ValueError("no feedback edge lies within half a reference period of any reference edge")
    return ref[paired], errors[paired]


def _pairs(times, errors):
    times = _increasing(times, "times")
    errors = _array(errors, "errors")
    if times.size != errors.size:
        raise ValueError(f"times has {times.size} entries but errors has {errors.size}")
    return times, errors


def lock_time(times, errors, limit):
    times, errors = _pairs(times, errors)
    limit = _number(limit, "limit", positive=True)
    outside = np.flatnonzero(np.abs(errors) > limit)
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == times.size - 1:
        return None
    return float(times[outside[-1] + 1])


def peak_abs(times, errors, t_start):
    times, errors = _pairs(times, errors)
    selected = errors[times >= _number(t_start, "t_start")]
    if selected.size == 0:
        raise ValueError(f"no pairs at or after {t_start:g} s")
    return float(np.max(np.abs(selected)))


# REFERENCE SPUR

def ref_spur_dbc(t, v, f_ref, kvco_hz_per_v, periods=8):
    t, v = _waveform(t, v)
    f_ref = _number(f_ref, "f_ref", positive=True)
    kvco = _number(kvco_hz_per_v, "kvco_hz_per_v", positive=True)
    if int(periods) != periods or periods < 1:
        raise ValueError("periods must be a positive whole number")
    periods = int(periods)
    start = t[-1] - periods / f_ref
    if start < t[0]:
        raise ValueError(f"the data is shorter than {periods} reference periods")

    samples = 256 * periods
    uniform = start + np.arange(samples) * (periods / f_ref / samples)
    ripple = np.interp(uniform, t, v)

    # Remove the straight line through the window ends before the DFT. A periodic
    # ripple is left untouched, while a slow vctrl drift would otherwise leak into the f_ref bin.
    ripple = ripple - (v[-1] - ripple[0]) * (uniform - start) * f_ref / periods

    phasor = np.exp(-2j * np.pi * f_ref * (uniform - start))
    amplitude = 2.0 * abs(np.mean(ripple * phasor))

    # A flat vctrl leaves only rounding noise in the bin, which would read as a spur near -300 dBc.
    if amplitude <= 1e-12 * np.max(np.abs(v)):
        raise ValueError("the ripple at f_ref is below numerical noise")
    return 20.0 * math.log10(kvco * amplitude / (2.0 * f_ref))


# SUPPLY POWER

def mean_power(t, i_supply, vdd, t_start, t_stop):
    # i_supply is the supply source current as ngspice reports it (i(vdd)), positive into
    # the + node. A supply that delivers power reads negative, so it is negated here.
    t, i_supply = _waveform(t, i_supply)
    t_start, t_stop = _window(t, t_start, t_stop)
    power = -_number(vdd, "vdd") * i_supply

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(times, t, power)
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(energy / (t_stop - t_start))


# INTERPOLATOR CODES

def decode_pi_words(sign_i, sign_q, weights):
    # weights holds one row per sample, weight0 first, as booleans
    sign_i = np.asarray(sign_i, dtype=bool)
    sign_q = np.asarray(sign_q, dtype=bool)
    weights = np.asarray(weights, dtype=bool)
    if weights.ndim != 2 or weights.shape[1] != 8 or weights.shape[0] == 0:
        raise ValueError("weights must have one row of 8 lines per sample")
    if not sign_i.shape == sign_q.shape == (weights.shape[0],):
        raise ValueError("sign_i, sign_q and weights must have the same number of samples")
    level = weights.sum(axis=1)
    thermometer = np.arange(8)[None, :] < level[:, None]
    if np.any(weights != thermometer):
        bad = int(np.flatnonzero(np.any(weights != thermometer, axis=1))[0])
        raise ValueError(f"sample {bad} is not a thermometer weight: {weights[bad].astype(int)}")
    odd = sign_i ^ sign_q
    offset = np.where(odd, level, 8 - level)
    if np.any(offset > 7):
        bad = int(np.flatnonzero(offset > 7)[0])
        raise ValueError(f"sample {bad} holds no code (signs {int(sign_i[bad])}{int(sign_q[bad])}, level 0)")
    return 8 * (2 * sign_q.astype(int) + odd.astype(int)) + offset


def unwrap_codes(codes):
    codes = _array(codes, "codes")
    if np.any((codes < 0) | (codes > 31) | (codes != np.round(codes))):
        raise ValueError("codes must be whole numbers from 0 to 31")
    # steps are taken within half a turn, either way
    steps = (np.diff(codes) + 16) % 32 - 16
    return np.concatenate(([codes[0]], codes[0] + np.cumsum(steps)))


# VCO CYCLES PER FEEDBACK PERIOD

def cycles_between(vco_edges, fb_edges):
    vco = _increasing(vco_edges, "vco_edges")
    fb = _increasing(fb_edges, "fb_edges")
    if fb.size < 2:
        raise ValueError("need at least two fb edges")
    if fb[0] < vco[0] or fb[-1] > vco[-1]:
        raise ValueError("the fb edges are not bracketed by VCO edges")
    # whole and fractional cycles, so the count does not depend on where fb falls in a cycle
    return np.diff(np.interp(fb, vco, np.arange(vco.size, dtype=float)))


def count_error(cycles, code_steps):
    # One code moves fb by a sixteenth of a VCO cycle, so an fb period that advances by n codes
    # holds 24 - n/16 VCO cycles, and a lost 1.5 GHz edge reads as 2 more.
    cycles = _array(cycles, "cycles")
    code_steps = _array(code_steps, "code_steps")
    if cycles.size != code_steps.size:
        raise ValueError(f"{cycles.size} periods but {code_steps.size} code steps")
    return cycles - (24 - code_steps / 16)


def landing_codes(count_errors):
    # A step that lands in the next fb period moves its codes there, so the worst count error
    # in codes (16 a VCO cycle) shows how much of a step spilled.
    return float(np.max(np.abs(_array(count_errors, "count_errors")))) * 16


def setup_time(passes, early, late, steps):
    # Bisection over the data lead before the capturing clock edge. passes(lead) must hold at
    # the early end and fail at the late end, and the result is the shortest lead that passed.
    early = _number(early, "early")
    late = _number(late, "late")
    if not early > late:
        raise ValueError("the early lead must be longer than the late one")
    if int(steps) != steps or steps < 1:
        raise ValueError(f"steps must be a positive whole number, not {steps!r}")
    if not passes(early):
        raise ValueError(f"capture fails with the data {early:g} s ahead of the clock")
    if passes(late):
        raise ValueError(f"capture passes with the data {late:g} s ahead of the clock")
    for _ in range(int(steps)):
        middle = (early + late) / 2
        if passes(middle):
            early = middle
        else:
            late = middle
    return early


def code_read_times(fb_edges, t_ref):
    # The retime flops apply a word on an fb rise, and it makes the next rise. It is read
    # mid-period, clear of the flops' clock-to-q and of the fb fall that catches the next word.
    fb = _increasing(fb_edges, "fb_edges")
    t_ref = _number(t_ref, "t_ref", positive=True)
    return np.concatenate(([fb[0] - t_ref / 2], (fb[:-1] + fb[1:]) / 2))


def modulator_free_error(times, errors, codes_advanced, f_vco, t_ref):
    # PFD error with the codes' own advance taken out, against a VCO held at f_vco, so what is
    # left is the phase that the VCO's frequency has gained since the first edge.
    times, errors = _pairs(times, errors)
    codes = _array(codes_advanced, "codes_advanced")
    if codes.size != times.size:
        raise ValueError(f"{times.size} edges but {codes.size} code counts")
    f_vco = _number(f_vco, "f_vco", positive=True)
    t_ref = _number(t_ref, "t_ref", positive=True)
    periods = np.round((times - times[0]) / t_ref)
    return errors + (codes - codes[0]) / (16 * f_vco) - periods * (24 / f_vco - t_ref)
