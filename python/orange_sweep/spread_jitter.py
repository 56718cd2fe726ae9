import math
from pathlib import Path

import numpy as np

F_OUT0 = 3.0e9
T_REF = 8e-9
UPDATE_PERIODS = 2                 # ref periods per update
DWELL_UPDATES = 64
SPREAD_DIVISOR = 3072              # F_OUT = F_OUT0 * (1 - m / 3072)
PROFILE = np.concatenate((np.arange(16), np.arange(14, 0, -1)))
PROFILE_REF_PERIODS = PROFILE.size * DWELL_UPDATES * UPDATE_PERIODS
JITTER_BAND = (10e3, 62.5e6)
RECEIVER_CORNER_HZ = 6e9 / 1667    # first-order clock recovery of a 6 Gb/s receiver
DELAY_RANGE = (-16 * T_REF, 64 * T_REF)
# The window starts after the first m = 0 dwell and ends after the one that follows the second
# period, so that the loop has settled from the last fallback carry at both ends.
SKIP_REF_PERIODS = DWELL_UPDATES * UPDATE_PERIODS


class JitterError(ValueError):
    pass


# INPUT

def _samples(time, frequency):
    time = np.asarray(time, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if time.ndim != 1 or frequency.shape != time.shape:
        raise JitterError(f"time and frequency must be 1-D and of one length, not {time.shape} and {frequency.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(frequency))):
        raise JitterError("time or frequency contains NaN or infinity")
    if time.size < 2 * PROFILE_REF_PERIODS:
        raise JitterError(f"{time.size} ref periods of VCO frequency, fewer than two profile periods")
    step = np.diff(time)
    if np.any(step <= 0):
        raise JitterError("time is not strictly increasing")
    if np.ptp(step) > 1e-3 * np.median(step):
        raise JitterError("rows are not one ref period apart")
    if np.any(frequency < 0.5 * F_OUT0) or np.any(frequency > 1.5 * F_OUT0):
        raise JitterError("a frequency is far from the 3 GHz carrier")
    return time, frequency


def read_frequency(path):
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise JitterError(f"{path}: {error}") from None
    if table.shape[1] != 2:
        raise JitterError(f"{path}: expected time and frequency columns, found {table.shape[1]}")
    return _samples(table[:, 0], table[:, 1])


# PHASES

def vco_phase(time, frequency):
    """VCO cycles at the start of the first row's period and at the end of every row's period.

    Each row holds the mean frequency over the ref period that ends at its time, so the sum is the
    model's own phase at those edges."""
    time, frequency = _samples(time, frequency)
    period = float(np.median(np.diff(time)))
    edges = np.concatenate(([time[0] - period], time))
    return edges, np.concatenate(([0.0], np.cumsum(frequency * np.diff(edges))))


def profile_m(updates):
    """m at each update counted from the first update with the codes running."""
    updates = np.asarray(updates)
    m = PROFILE[(np.maximum(updates, 0) // DWELL_UPDATES) % PROFILE.size]
    return np.where(updates < 0, 0, m)


def ideal_phase(times, start, f_out0=F_OUT0):
    """Cycles of F_OUT0 * (1 - m(t) / 3072) from start, with m = 0 before it."""
    update = UPDATE_PERIODS * T_REF
    elapsed = np.asarray(times, dtype=float) - start
    position = np.maximum(elapsed, 0.0) / update
    whole = np.floor(position).astype(int)
    total = np.concatenate(([0], np.cumsum(profile_m(np.arange(whole.max() + 1)))))
    slowed = total[whole] + profile_m(whole) * (position - whole)
    return f_out0 * (elapsed - update * slowed / SPREAD_DIVISOR)


# BAND-LIMITED RMS

def band_rms(values, period, band=JITTER_BAND, corner=None):
    """Rms of one record taken as periodic, over the band, optionally through a first-order high-pass."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 4 or not np.all(np.isfinite(values)):
        raise JitterError("band_rms needs at least four finite samples")
    if not period > 0:
        raise JitterError("the sample period must be positive")
    power = np.abs(np.fft.rfft(values)) ** 2 / values.size ** 2
    power[1:(values.size + 1) // 2] *= 2
    frequency = np.fft.rfftfreq(values.size, period)
    if corner is not None:
        power *= frequency ** 2 / (frequency ** 2 + corner ** 2)
    kept = (frequency >= band[0]) & (frequency <= band[1])
    return float(math.sqrt(power[kept].sum()))


def residual_seconds(edges, phase, start, delay):
    """VCO phase less the ideal spread phase, in seconds of the carrier, with the ends matched."""
    residual = (phase - ideal_phase(edges, start + delay)) / F_OUT0
    # A line through the ends takes out what is left of the last carry's settling at the window's end,
    # so the record is periodic for the transform. Its size is reported because a frequency error
    # would also land here.
    line = residual[0] + (residual[-1] - residual[0]) * np.arange(residual.size) / (residual.size - 1)
    return residual - line, float(residual[-1] - residual[0])


# DETERMINISTIC JITTER

def deterministic_jitter(time, frequency, start=None, corner=RECEIVER_CORNER_HZ, skip=SKIP_REF_PERIODS):
    """In-band jitter of the VCO phase against the ideal spread phase over two profile periods.

    start is the first update edge with the codes running, by default one ref period before the
    first row. Returns rms_s, hp_rms_s (through the receiver's high-pass), delay_s, end_step_s,
    and edges_s and residual_s, the phase less the ideal one at every ref edge of the window."""
    edges, phase = vco_phase(time, frequency)
    period = float(np.median(np.diff(edges)))
    if abs(period - T_REF) > 1e-3 * T_REF:
        raise JitterError(f"rows are {period * 1e9:.4f} ns apart, not one ref period")
    start = edges[0] if start is None else float(start)
    if edges.size - 1 < skip + 2 * PROFILE_REF_PERIODS:
        raise JitterError(f"{edges.size - 1} ref periods of VCO frequency, the window needs "
                          f"{skip + 2 * PROFILE_REF_PERIODS}")
    window = slice(skip, skip + 2 * PROFILE_REF_PERIODS + 1)
    edges, phase = edges[window], phase[window]

    def in_band(delay):
        return band_rms(residual_seconds(edges, phase, start, delay)[0][:-1], period)

    # Every time shift of the ideal spread clock is as ideal as any other, so the ideal phase takes
    # the shift from m to the VCO that leaves the least in-band jitter. It must fall inside the search.
    coarse = np.arange(DELAY_RANGE[0], DELAY_RANGE[1] + period / 4, period / 2)
    best = coarse[int(np.argmin([in_band(delay) for delay in coarse]))]
    if best in (coarse[0], coarse[-1]):
        raise JitterError(f"the best delay from m to the VCO, {best * 1e9:.1f} ns, is at the end of the search")
    fine = best + np.linspace(-period / 2, period / 2, 101)
    delay = float(fine[int(np.argmin([in_band(value) for value in fine]))])

    residual, end_step = residual_seconds(edges, phase, start, delay)
    return {"rms_s": band_rms(residual[:-1], period),
            "hp_rms_s": band_rms(residual[:-1], period, corner=corner),
            "delay_s": delay, "end_step_s": end_step,
            "edges_s": edges, "residual_s": residual}


def mode_figures(path, mode, work=None):
    """Deterministic jitter figures of one mode from the model's VCO frequency file."""
    result = deterministic_jitter(*read_frequency(path))
    if work is not None:
        np.savetxt(Path(work) / f"dj_phase_{mode}.txt",
                   np.column_stack((result["edges_s"], result["residual_s"])), fmt="%.12e",
                   header="time_s vco_phase_less_ideal_spread_phase_s")
    return {f"dj_{mode}_ps": result["rms_s"] * 1e12, f"dj_{mode}_hp_ps": result["hp_rms_s"] * 1e12,
            f"dj_{mode}_delay_ns": result["delay_s"] * 1e9, f"dj_{mode}_end_step_ps": result["end_step_s"] * 1e12}
