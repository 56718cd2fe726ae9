import numpy as np

from . import measure

# A logic node reads as a bit only outside the middle half of the supply.
LOW_FRACTION = 0.25
HIGH_FRACTION = 0.75


def logic_bit(t, v, at, vdd):
    t, v = measure._waveform(t, v)
    at = measure._number(at, "at")
    vdd = measure._number(vdd, "vdd", positive=True)
    if not t[0] <= at <= t[-1]:
        raise ValueError(f"{at:g} s is outside the data {t[0]:g}..{t[-1]:g} s")
    value = float(np.interp(at, t, v))
    if value <= LOW_FRACTION * vdd:
        return 0
    if value >= HIGH_FRACTION * vdd:
        return 1
    raise ValueError(f"{value:.3f} V at {at:g} s is neither low nor high")


def bus_value(t, bits, at, vdd):
    """Value of a bus whose bits are given most significant first."""
    if len(bits) == 0:
        raise ValueError("the bus has no bits")
    value = 0
    for v in bits:
        value = (value << 1) | logic_bit(t, v, at, vdd)
    return value


def first_edge(t, v, level, edge, after):
    t, v = measure._waveform(t, v)
    times = measure.crossings(t, v, level, edge)
    times = times[times > measure._number(after, "after")]
    if times.size == 0:
        raise ValueError(f"no {edge} through {level:g} V after {after:g} s")
    return float(times[0])


def highest(t, v, t_start, t_stop):
    t, v = measure._waveform(t, v)
    t_start, t_stop = measure._window(t, t_start, t_stop)
    inside = (t >= t_start) & (t <= t_stop)
    ends = np.interp([t_start, t_stop], t, v)
    return float(max(np.max(v[inside], initial=-np.inf), *ends))


def swing_ppd(t, v_p, v_n, t_start, t_stop):
    """Peak-to-peak of the difference over the window."""
    t, v_p = measure._waveform(t, v_p)
    _, v_n = measure._waveform(t, v_n)
    difference = v_p - v_n
    return highest(t, difference, t_start, t_stop) + highest(t, -difference, t_start, t_stop)
