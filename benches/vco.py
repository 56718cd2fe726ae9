#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from orange_sweep import vco_char  # noqa: E402

V_LOW = 0.45
V_HIGH = 1.25
LOCK_GRID = [0.62, 0.74, 0.86, 0.98, 1.10]
F_LOCK_LOW = 2.985e9
F_LOCK_HIGH = 3.0e9
V_LOAD = 0.9
MARGIN = 5e6  # linear estimate against the curved tuning law


def overlap(ends, first, second):
    low = max(ends[first][0], ends[second][0])
    high = min(ends[first][1], ends[second][1])
    return high - low


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    bands = range(vco_char.BANDS)

    # Stop without the bias cell, because vco_char would put ideal sources in its place.
    if not re.search(r"^\s*\.subckt\s+bias\s", Path(netlist).read_text(), re.M | re.I):
        raise RuntimeError(f"{netlist} has no subcircuit bias")

    # BAND ENDS
    points = [(band, vctrl) for band in bands for vctrl in (V_LOW, V_HIGH)]
    results = vco_char.sweep(header, netlist, work / "ends", points, vdd)
    ends = {band: sorted(point.frequency for point in results if point.band == band) for band in bands}
    f_low = min(low for low, _ in ends.values())
    f_high = max(high for _, high in ends.values())
    overlap_min = min(overlap(ends, band, band + 1) for band in bands[:-1])

    # GAIN IN THE LOCKING BANDS
    # A straight line between the ends picks the candidates, with room for curvature. Their
    # frequencies at 0.62 and 1.10 V decide which bands reach 2.985 to 3.0 GHz, and only those
    # get the inner points.
    def estimate(band, vctrl):
        return float(np.interp(vctrl, (V_LOW, V_HIGH), ends[band]))

    candidates = [band for band in bands if estimate(band, LOCK_GRID[0]) <= F_LOCK_LOW + MARGIN
                  and estimate(band, LOCK_GRID[-1]) >= F_LOCK_HIGH - MARGIN]
    if not candidates:
        raise RuntimeError(f"no band comes near {F_LOCK_LOW / 1e9:.3f} to {F_LOCK_HIGH / 1e9:.3f} GHz")
    points = [(band, vctrl) for band in candidates for vctrl in (LOCK_GRID[0], LOCK_GRID[-1])]
    edges = vco_char.sweep(header, netlist, work / "lock_edges", points, vdd)
    locking = [band for band, low, high in zip(candidates, edges[::2], edges[1::2])
               if low.frequency <= F_LOCK_LOW and high.frequency >= F_LOCK_HIGH]
    if not locking:
        raise RuntimeError(f"no band reaches {F_LOCK_LOW / 1e9:.3f} to {F_LOCK_HIGH / 1e9:.3f} GHz "
                           f"between {LOCK_GRID[0]} and {LOCK_GRID[-1]} V")
    points = [(band, vctrl) for band in locking for vctrl in LOCK_GRID[1:-1]]
    inner = vco_char.sweep(header, netlist, work / "lock_inner", points, vdd)
    curves = {band: sorted([point for point in edges + inner if point.band == band], key=lambda point: point.vctrl)
              for band in locking}
    slopes = []
    for band in locking:
        frequency = np.array([point.frequency for point in curves[band]])
        slopes += list(np.diff(frequency) / np.diff(LOCK_GRID))

    # The band search keeps the slowest band still fast at 1.10 V.
    lock_band = min(locking, key=lambda band: curves[band][-1].frequency)
    curve = curves[lock_band]
    frequency = [point.frequency for point in curve]
    lock_vctrl = float(np.interp(F_LOCK_LOW, frequency, LOCK_GRID))
    nearest = min(curve, key=lambda point: abs(point.vctrl - lock_vctrl))
    step = max(abs(ends[band][1] - ends[band + 1][1]) for band in bands[:-1]
               if band in candidates or band + 1 in candidates)

    # CONTROL-PIN LOAD
    load = vco_char.vctrl_load_farad(header, netlist, work / "load", lock_band, V_LOAD, vdd)

    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {f_high / 1e9:.4f}")
    print(f"overlap_min_mhz = {overlap_min / 1e6:.2f}")
    print(f"kvco_min_mhz_v = {min(slopes) / 1e6:.2f}")
    print(f"kvco_max_mhz_v = {max(slopes) / 1e6:.2f}")
    print(f"cvctrl_ff = {load * 1e15:.1f}")
    print(f"lock_band = {lock_band}")
    print(f"lock_vctrl_v = {lock_vctrl:.3f}")
    print(f"band_step_mhz = {step / 1e6:.2f}")
    print(f"vco_power_mw = {nearest.vco_power * 1e3:.3f}")
    print(f"outbuf_power_mw = {nearest.outbuf_power * 1e3:.3f}")
    print(f"outbuf_swing_vppd = {min(point.outbuf_swing for curve in curves.values() for point in curve):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
