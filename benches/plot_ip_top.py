#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from orange_sweep import measure  # noqa: E402

DIGITAL = ["v(rst_n)", "v(reg_write)", "v(xip.en_bias)", "v(xip.en)", "v(xip.rst_div)", "v(lock)", "v(cal_fail)"]
RDATA = [f"v(reg_rdata{bit})" for bit in reversed(range(8))]
ANALOG = ["v(xip.vctrl)", "v(xip.fb)", "v(xip.ref_match)"]


def panel(axes, t, data, window, vdd):
    inside = (t >= window[0]) & (t <= window[1])
    ns = t[inside] * 1e9
    for offset, name in enumerate(DIGITAL):
        axes[0].plot(ns, data[name][inside] / vdd + 1.3 * offset, lw=0.8)
        axes[0].text(ns[0], 1.3 * offset + 0.3, name[2:-1], fontsize=7)
    for offset, name in enumerate(RDATA):
        axes[1].plot(ns, data[name][inside] / vdd + 1.3 * offset, lw=0.8)
        axes[1].text(ns[0], 1.3 * offset + 0.3, name[2:-1], fontsize=7)
    for name in ANALOG:
        axes[2].plot(ns, data[name][inside], lw=0.8, label=name[2:-1])
    axes[2].legend(fontsize=7, loc="upper right")
    axes[3].plot(ns, data["v(clk_out_p)"][inside], lw=0.6, label="clk_out_p")
    axes[3].plot(ns, data["v(clk_out_n)"][inside], lw=0.6, label="clk_out_n")
    axes[3].plot(ns, data["v(xip.xanalog.i_p)"][inside] - data["v(xip.xanalog.i_n)"][inside], lw=0.6,
                 label="div2 I, differential")
    axes[3].legend(fontsize=7, loc="upper right")
    axes[3].set_xlabel("time (ns)")


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="wrdata file of an ip_top run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="")
    parser.add_argument("--windows", default="0,120:-60,0", help="start,stop in ns, a negative value from the end")
    args = parser.parse_args()
    data = measure.read_wrdata(str(args.run))
    t = data["time"]
    windows = []
    for text in args.windows.split(":"):
        start, stop = (float(value) * 1e-9 for value in text.split(","))
        windows.append(tuple(value + t[-1] if value < 0 or (value == 0 and index == 1) else value
                             for index, value in enumerate((start, stop))))
    figure, axes = plt.subplots(4, len(windows), figsize=(7 * len(windows), 11), squeeze=False,
                                gridspec_kw={"height_ratios": [3, 3, 2, 2]})
    for column, window in enumerate(windows):
        panel(axes[:, column], t, data, window, args.vdd)
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
