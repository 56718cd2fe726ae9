#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from orange_sweep import measure, model_params, pump_charge  # noqa: E402

F_REF = 125e6
T_REF = 1 / F_REF
CYCLES = 16
PERIODS = 8                      # analysis window at the end of the run
T_EDGE = 30e-12
R_SOURCE = 300                   # ohm, same for ref and fb
# No 3 GHz node runs in the locked deck, so 20 ps steps serve. They gave the spur within 0.1 dB
# of 5 ps steps in a quarter of the time.
T_MAX = 20e-12
VCTRL_LOCK = 0.9
T_CLEAR = 0.5e-9                 # PFD reset released before the first edge at 1 ns

F_TARGET = 3e9
BANDS = 32
BAND_VCTRL = 0.86
KVCO_VCTRL = (0.62, 0.78, 0.94, 1.10)
MAX_CURVES = 4

PUMP_LEVELS = tuple(round(0.45 + 0.1 * index, 2) for index in range(9))
TRIM_CODES = ("00", "01", "10", "11")
LEAK_TEMP = 125
SUPPLIES = ("vdd_pfd", "vdd_cp", "vdd_bias")

FAILURE = re.compile(r"^.*(\berror\b|Timestep too small|simulation\(s\) aborted|no such vector|"
                     r"Too (few|many) parameters).*$", re.M | re.I)


class BenchError(Exception):
    pass


# SETUP

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run this bench through signoff, {', '.join(missing)} not set")
    workdir = Path(os.environ["SIGNOFF_DIR"])
    workdir.mkdir(parents=True, exist_ok=True)
    return dict(header=Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                netlist=Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                workdir=workdir, vdd=float(os.environ["SIGNOFF_VDD"]))


def require_cells(netlist, names):
    text = Path(netlist).read_text()
    found = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{netlist} has no subcircuit {', '.join(missing)}")


def run(deck, lines):
    deck.write_text("\n".join(lines) + "\n")
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck}, see {log}")
    failure = FAILURE.search(text)
    if failure:
        raise BenchError(f"ngspice failed on {deck}: {failure.group(0).strip()}, see {log}")
    return text


def waveform(path):
    try:
        return {name.lower(): values for name, values in measure.read_wrdata(path).items()}
    except (OSError, ValueError) as error:
        raise BenchError(f"no usable data in {path}: {error}") from None


# VCO GAIN AND LOAD

def vco_figures(env):
    try:
        from orange_sweep import vco_char
    except ImportError as error:
        raise BenchError(f"the VCO gain needs orange_sweep.vco_char, which does not load: {error}") from None
    require_cells(env["netlist"], ("vco", "outbuf"))
    header, netlist, vdd = env["header"], env["netlist"], env["vdd"]
    workdir = env["workdir"] / "vco"

    def curve(band, vctrl_values, tag):
        return np.array(vco_char.tuning_curve(header, netlist, workdir / f"{tag}{band}", band, vctrl_values, vdd))

    # The bank adds capacitance in proportion to the band code, so 1/f^2 is close to linear in it.
    f_first, f_last = curve(0, [BAND_VCTRL], "band")[0], curve(BANDS - 1, [BAND_VCTRL], "band")[0]
    if abs(f_last - f_first) < 1e-3 * F_TARGET:
        raise BenchError(f"bands 0 and {BANDS - 1} run at the same frequency, {f_first / 1e9:.4f} GHz")
    share = (F_TARGET ** -2 - f_first ** -2) / (f_last ** -2 - f_first ** -2)
    estimate = min(max(share * (BANDS - 1), 0), BANDS - 1)

    curves = {}
    for band in sorted({math.floor(estimate), math.ceil(estimate)}):
        curves[band] = curve(band, KVCO_VCTRL, "curve")
    while True:
        covering = [band for band, f in curves.items() if f.min() <= F_TARGET <= f.max()]
        if covering or len(curves) >= MAX_CURVES:
            break
        # Neither band reaches 3 GHz, so step one band further towards it.
        nearest = min(curves, key=lambda band: np.abs(curves[band] - F_TARGET).min())
        step = 1 if (curves[nearest].mean() > F_TARGET) == (f_last < f_first) else -1
        if not 0 <= nearest + step < BANDS or nearest + step in curves:
            break
        curves[nearest + step] = curve(nearest + step, KVCO_VCTRL, "curve")
    if not covering:
        raise BenchError(f"no band reaches {F_TARGET / 1e9:g} GHz over {KVCO_VCTRL[0]:g} to {KVCO_VCTRL[-1]:g} V")

    def lock_point(frequencies):
        order = np.argsort(frequencies)
        return float(np.interp(F_TARGET, frequencies[order], np.array(KVCO_VCTRL)[order]))

    kvco = max(float(np.max(np.abs(np.diff(f) / np.diff(KVCO_VCTRL)))) for f in curves.values())
    band = min(covering, key=lambda band: abs(lock_point(curves[band]) - VCTRL_LOCK))
    load = vco_char.vctrl_load_farad(header, netlist, workdir / "load", band, VCTRL_LOCK, vdd)
    if not 0 < load < 5e-12:
        raise BenchError(f"the VCO's vctrl load of {load:g} F at band {band} is not plausible")
    return band, kvco, load


# LOCKED PUMP

def locked_pump(env, load):
    vdd = env["vdd"]
    t_stop = 1e-9 + CYCLES * T_REF
    path = env["workdir"] / "locked.txt"
    path.unlink(missing_ok=True)
    lines = [
        "* pfd and pump held in lock",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        "",
        "* SUPPLIES AND LEVELS",
        *(f"{name} {name} 0 {vdd:g}" for name in SUPPLIES),
        f"vhi hi 0 {vdd:g}",
        "vlo lo 0 0",
        "",
        "* REF AND FB, one edge pattern through equal source impedances",
        f"vref_source ref_source 0 pulse(0 {vdd:g} 1n {T_EDGE:g} {T_EDGE:g} {T_REF / 2 - T_EDGE:g} {T_REF:g})",
        f"vfb_source fb_source 0 pulse(0 {vdd:g} 1n {T_EDGE:g} {T_EDGE:g} {2 * T_REF / 3 - T_EDGE:g} {T_REF:g})",
        f"rref ref_source ref {R_SOURCE}",
        f"rfb fb_source fb {R_SOURCE}",
        "Cwire_ref ref 0 10f",
        "Cwire_fb fb 0 10f",
        "",
        "* PFD CLEAR",
        "* The operating point can leave either flop set, and the pulse it would give then kicks vctrl",
        "* for longer than the run, so the PFD is cleared through its own reset first.",
        f"vrst_source rst_source 0 pwl(0 {vdd:g} {T_CLEAR:g} {vdd:g} {T_CLEAR + T_EDGE:g} 0)",
        f"rrst rst_source rst {R_SOURCE}",
        "Cwire_rst rst 0 5f",
        "",
        "* LOOP",
        "xpfd ref fb rst up up_b dn dn_b vdd_pfd 0 pfd",
        "xcp up up_b dn dn_b vctrl iref_a vref_lo_a vref_hi_a lo lo vpreset_a lo hi vlow vhigh vdd_cp 0 cp",
        "xlpf vctrl 0 lpf",
        f"Cload_vco vctrl 0 {load:g}",
        "Cload_vlow vlow 0 5f",
        "Cload_vhigh vhigh 0 5f",
        *model_params.bias_lines("a", vdd),
        "",
        f".ic v(vctrl)={VCTRL_LOCK:g} v(xlpf.c1top)={VCTRL_LOCK:g}",
        ".control",
        "set num_threads=1",
        "option method=trap",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 5p {t_stop:g} 0 {T_MAX:g}",
        f"wrdata {path.name} v(vctrl) v(up) v(dn) " + " ".join(f"i({name})" for name in SUPPLIES),
        "quit",
        ".endc",
        ".end",
    ]
    run(env["workdir"] / "locked.sp", lines)
    return waveform(path)


# PUMP CURRENTS AND LEAKAGE

def pump_dc(env):
    header, netlist, vdd, workdir = env["header"], env["netlist"], env["vdd"], env["workdir"]
    levels, up, down, _ = model_params.pump_sweep(header, netlist, vdd, workdir / "mismatch", PUMP_LEVELS,
                                                  trims=TRIM_CODES)
    span = (PUMP_LEVELS[0], PUMP_LEVELS[-1])
    mismatch = {code: model_params.pump_mismatch(levels, up[code], down[code], span) for code in TRIM_CODES}
    icp = model_params.pump_current((levels, up[model_params.TRIM], down[model_params.TRIM]), VCTRL_LOCK)
    print("# pump mismatch by trim code: " + ", ".join(f"{code} {value:.2f} %" for code, value in mismatch.items()),
          file=sys.stderr)

    _, _, _, hold = model_params.pump_sweep(header, netlist, vdd, workdir / "leak", PUMP_LEVELS, trims=(),
                                            hold="open", temperature=LEAK_TEMP)
    return max(mismatch.values()), icp, float(np.abs(hold).max())


# DELIVERED CHARGE

def delivered_charge(env, load, icp):
    try:
        errors, charges, _ = pump_charge.charge_curve(env["header"], env["netlist"], env["vdd"], env["workdir"] / "charge",
                                                      load, VCTRL_LOCK, model_params.bias_lines)
        gain = pump_charge.charge_gain(errors, charges)
    except ValueError as error:
        raise BenchError(f"charge curve: {error}") from None
    pump_charge.write_curve(env["workdir"] / "charge_curve.txt", errors, charges, icp)
    return gain


# FIGURES

def main():
    env = environment()
    require_cells(env["netlist"], ("pfd", "cp", "lpf", "bias"))
    band, kvco, load = vco_figures(env)
    print(f"# vco band {band} meets 3 GHz nearest {VCTRL_LOCK:g} V", file=sys.stderr)

    data = locked_pump(env, load)
    time, vctrl = data["time"], data["v(vctrl)"]
    start = time[-1] - PERIODS * T_REF
    window = time >= start
    reset = model_params.reset_width(time, data["v(up)"], data["v(dn)"], env["vdd"] / 2, start,
                                     least=PERIODS - 1)
    ripple = float(vctrl[window].max() - vctrl[window].min())
    spur = measure.ref_spur_dbc(time, vctrl, F_REF, kvco, periods=PERIODS)
    power = sum(measure.mean_power(time, data[f"i({name})"], env["vdd"], start, time[-1]) for name in SUPPLIES)

    mismatch, icp, leak = pump_dc(env)
    gain = delivered_charge(env, load, icp)
    ratio = gain / icp

    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"ripple_mv = {ripple * 1e3:.3f}")
    print(f"kvco_max_mhz_v = {kvco / 1e6:.2f}")
    print(f"reset_ps = {reset * 1e12:.1f}")
    print(f"mismatch_pct = {mismatch:.2f}")
    print(f"leak_na = {leak * 1e9:.4g}")
    print(f"icp_ua = {icp * 1e6:.2f}")
    print(f"charge_gain_ua = {gain * 1e6:.2f}")
    print(f"charge_gain_ratio = {ratio:.4f}")
    print(f"charge_tracking_pct = {100 * abs(ratio - 1):.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"vco_load_ff = {load * 1e15:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RuntimeError, ValueError) as error:
        print(f"pfd_cp: {error}", file=sys.stderr)
        sys.exit(1)
