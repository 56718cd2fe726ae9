#!/usr/bin/env python3
from math import sqrt
from pathlib import Path

HERE = Path(__file__).resolve().parent

# The slow table is synthetic, not simulated: a table on which no band reaches 3 GHz
# below 1.5 V, for the calibration failure case. Its law goes through the band ends
# that the vco bench gave at ss_hot on the schematic (band 0 at 1.25 V, band 31 at
# 0.45 V), with the tt gain of 77 MHz/V and an LC spacing between bands, and is then
# moved down by 150 MHz. The tt, ss_hot and ff_cold tables are measured copies.
#
# The tt_cool table is the measured tt table moved up by 2.75 MHz, as a cooler die
# would move it, for the standby refresh case. Band 15 stays the calibration band,
# and with fb late on the aligned reference, as that case runs, the lowest level at
# which it wins a race drops from 5 to 4.
KVCO_HZ_V = 77e6
V_CENTRE = 0.85
SS_HOT_ENDS_HZ = (2.681e9, 3.120e9)
SLOW_SHIFT_HZ = -150e6
COOL_SHIFT_HZ = 2.75e6


def law(low, high, shift=0.0):
    top = high - 0.4 * KVCO_HZ_V
    beta = ((top / (low + 0.4 * KVCO_HZ_V)) ** 2 - 1) / 31
    return lambda band, vctrl: top / sqrt(1 + beta * band) + KVCO_HZ_V * (vctrl - V_CENTRE) + shift


def moved(name, shift):
    table = {}
    for line in (HERE / f"vco_table_{name}.txt").read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if fields:
            table[int(fields[0]), round(float(fields[1]), 2)] = float(fields[2])
    return lambda band, vctrl: table[band, round(vctrl, 2)] + shift


def write(name, frequency, origin="synthetic VCO table"):
    lines = [f"# {origin} written by tests/cases/make_vco_tables.py, not a simulation\n"]
    lines += [f"{band} {0.3 + 0.1 * step:.2f} {frequency(band, 0.3 + 0.1 * step):.6e}\n"
              for band in range(32) for step in range(13)]
    (HERE / f"vco_table_{name}.txt").write_text("".join(lines))


if __name__ == "__main__":
    write("slow", law(*SS_HOT_ENDS_HZ, SLOW_SHIFT_HZ))
    write("tt_cool", moved("tt", COOL_SHIFT_HZ), "tt table moved up by 2.75 MHz")
