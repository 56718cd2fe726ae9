#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SOURCES = ("reference", "pump", "bias", "resistor", "vco", "pushing", "divider")


def read(path):
    names = None
    for line in Path(path).read_text().splitlines():
        if line.startswith("# offset_hz"):
            names = line[2:].split()
            break
    if names != ["offset_hz", "total_dbc_hz"] + [f"{source}_dbc_hz" for source in SOURCES]:
        raise ValueError(f"{path} is not a phase noise table from model/noise_budget.py")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != len(names) or table.shape[0] < 10:
        raise ValueError(f"{path}: expected {len(names)} columns and at least 10 rows")
    return dict(zip(names, table.T))


def main():
    parser = argparse.ArgumentParser(description="Output phase noise by source from the noise budget")
    parser.add_argument("table", type=Path, help="phase_noise.txt written by model/noise_budget.py")
    parser.add_argument("output", type=Path)
    parser.add_argument("--run", default="tt", help="run named in the title")
    arguments = parser.parse_args()
    data = read(arguments.table)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for source in SOURCES:
        axes.semilogx(data["offset_hz"], data[f"{source}_dbc_hz"], linewidth=1.2, label=source)
    # Dashed, so that a source that makes up the whole total still shows beneath it
    axes.semilogx(data["offset_hz"], data["total_dbc_hz"], color="black", linewidth=1.6, linestyle="--",
                  label="total")
    axes.set_xlim(data["offset_hz"][0], data["offset_hz"][-1])
    axes.set_ylim(max(data["total_dbc_hz"].min() - 40, -190), data["total_dbc_hz"].max() + 10)
    axes.set_xlabel("offset from 3 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Output phase noise by source, {arguments.run}\n"
                   "spreading off, an estimate from the model's noise budget", fontsize=9)
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, pil_kwargs={"optimize": True})


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"plot_phase_noise: {error}", file=sys.stderr)
        sys.exit(1)
