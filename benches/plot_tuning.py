#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from orange_sweep import vco_char  # noqa: E402

VCTRL = [0.45, 0.65, 0.85, 1.05, 1.25]


def read_corner(header: Path):
    """Corner name and supply from a signoff header."""
    text = header.read_text()
    corner = re.match(r"\*\s*(\S+)", text)
    supply = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.M | re.I)
    if not corner or not supply:
        raise ValueError(f"{header} names no corner on its first line or sets no vdd")
    return corner.group(1), float(supply.group(1))


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("bench_folder", type=Path,
                        help="one corner of a signoff run's vco bench, with header.spice and cells.spice")
    parser.add_argument("work", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args()

    header = args.bench_folder / "header.spice"
    netlist = args.bench_folder / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            print(f"missing {path}", file=sys.stderr)
            return 1
    corner, vdd = read_corner(header)

    points = [(band, vctrl) for band in range(vco_char.BANDS) for vctrl in VCTRL]
    results = vco_char.sweep(header, netlist, args.work, points, vdd)

    figure, axes = plt.subplots(figsize=(6, 4.5))
    for band in range(vco_char.BANDS):
        curve = [point for point in results if point.band == band]
        axes.plot([point.vctrl for point in curve], [point.frequency / 1e9 for point in curve],
                  color="tab:blue" if band % 2 else "tab:orange", linewidth=0.8)
    axes.axhspan(2.96, 3.04, color="0.9", zorder=0, label="2.96 to 3.04 GHz")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"VCO tuning, all 32 bands, {corner} ({vdd:g} V), schematic")
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
