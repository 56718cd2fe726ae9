#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from orange_sweep import measure  # noqa: E402

FIRST = 200e-9
TAIL = 400e-9
LABELS = {"settling": "settling run (phase-domain stand-in)", "transistor": "whole transistor run",
          "standin_check": "stand-in from the transistor run's start", "old_standin": "3 GHz stand-in"}


def phase_track(path: Path, vdd: float):
    data = measure.read_wrdata(str(path))
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(ref_match)"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    # the first compared edge is the first ref edge after the pump's release
    hold = data.get("v(hold)")
    start = fb_edges[0] if hold is None else t[np.flatnonzero(hold < vdd / 2)[0]]
    ref_edges = ref_edges[ref_edges > start]
    times, errors = measure.phase_error(ref_edges, fb_edges)
    codes = data.get("v(codes)")
    return t, data["v(vctrl)"], times, errors, codes


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("run_folder", type=Path, help="the loop bench's folder for one mode")
    parser.add_argument("output", type=Path)
    parser.add_argument("--runs", nargs="+", default=["settling", "transistor"])
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="PI mode, tt, m held at 15")
    args = parser.parse_args()

    figure, axes = plt.subplots(2, 2, figsize=(9, 5.5), sharex="col")
    for name in args.runs:
        path = args.run_folder / f"{name}.txt"
        if not path.exists():
            print(f"missing {path}", file=sys.stderr)
            return 1
        t, vctrl, times, errors, _ = phase_track(path, args.vdd)
        start = times[0]
        for column, (low, high) in enumerate(((start, start + FIRST), (times[-1] - TAIL, times[-1]))):
            if column == 1 and times[-1] - start < 2 * TAIL:
                continue
            keep = (times >= low) & (times <= high)
            axes[0, column].plot((times[keep] - start) * 1e9, errors[keep] * 1e12, "o-", markersize=2,
                                 label=LABELS.get(name, name))
            inside = (t >= low) & (t <= high)
            axes[1, column].plot((t[inside] - start) * 1e9, vctrl[inside], "-", linewidth=0.8)
    axes[0, 0].set_title("first cycles")
    axes[0, 1].set_title("tail")
    axes[0, 0].set_ylabel("fb - ref_match at the PFD (ps)")
    axes[1, 0].set_ylabel("vctrl (V)")
    for axis in axes[1]:
        axis.set_xlabel("time from the first compared edge (ns)")
    axes[0, 0].legend(fontsize=7)
    figure.suptitle(args.title)
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
