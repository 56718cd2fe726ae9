#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import noise_budget  # noqa: E402

MODES = {"pi": "PI mode", "fallback": "fallback mode"}
SHOWN = (2.975e9, 3.010e9)


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("model_folder", type=Path,
                        help="the model's run folder, with vco_frequency_pi.txt and vco_frequency_fallback.txt")
    parser.add_argument("output", type=Path)
    parser.add_argument("--run", default="tt", help="run named in the title")
    args = parser.parse_args()

    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=90)
    for mode, label in MODES.items():
        frequency, density = noise_budget.carrier_spectrum(args.model_folder / f"vco_frequency_{mode}.txt")
        shown = (frequency >= SHOWN[0]) & (frequency <= SHOWN[1])
        axes.plot(frequency[shown] / 1e9, density[shown], linewidth=1.0,
                  label=f"{label}, peak {density.max():.1f} dB")
    axes.axvline(3.0, color="0.5", linewidth=0.6, linestyle=":")
    axes.axvline(3.0 * (1 - 15 / 3072), color="0.5", linewidth=0.6, linestyle=":")
    axes.set_xlim(SHOWN[0] / 1e9, SHOWN[1] / 1e9)
    axes.set_ylim(-60, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("power in 100 kHz (dB of the carrier)")
    axes.set_title(f"VCO output spectrum with spreading on, {args.run}\n"
                   "real-number model, two profile periods", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, pil_kwargs={"optimize": True})
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, noise_budget.BudgetError) as error:
        print(f"plot_spectrum: {error}", file=sys.stderr)
        sys.exit(1)
