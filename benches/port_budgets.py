#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from orange_sweep import measure, model_params as mp  # noqa: E402
from orange_sweep.model_params import ParameterError  # noqa: E402

CORNERS = {
    # process, supply, temperature, resistors and capacitors
    "tt": ("tt", 1.80, 25, "typical", "typical"),
    "ss_hot": ("ss", 1.71, 125, "high", "high"),
    "ff_cold": ("ff", 1.89, -40, "low", "low"),
}
CELLS = ("pfd", "cp", "lpf", "bias", "ref_align", "tspc_div2", "tspc_div3")
CONTROLS = ("rst_pfd", "hold", "preset_en")

T_REF = 8e-9
T_EDGE = 30e-12
R_SOURCE = 300
C_VCO = 0.53e-12                    # VCO varactor load on vctrl at tt

# The first fb edge after a release comes up to 0.37 ns before its ref_match edge, the bound of
# the wake alignment over a continuous restart phase. The controls must open before it.
FB_LEAD = 0.37e-9
# A control opens in time when the charge that the first edge pair delivers to the filter is
# within 10 ps of the nominal pump current of that with every control opened 4 ns early.
CHARGE_TOLERANCE = 10e-12 * 100e-6
# A divider release is on time when it lands within a fifth of a PI code of one with rst_div
# 2 ns ahead.
RELEASE_TOLERANCE = 4e-12

LEAD_EARLY = 2.0e-9
LEAD_LATE = -1.0e-9
REMOVAL_LATE = 0.5e-9
REMOVAL_EARLY = -0.3e-9
STEPS = 7

# The SDC's due times add this to the worst corner, for wiring and the flow's own delay model.
MARGIN = 0.2e-9


# MEASUREMENTS

def filter_charge(time, current, start, stop):
    """Charge into the filter between start and stop, from its current waveform."""
    time, current = measure._waveform(time, current)
    start, stop = measure._window(time, start, stop)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    return float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)))


def release_delay(ref_rises, release_falls, edge):
    """Delay from the ref rise at edge to the divider release, or nan when the release does not
    land once within half a period after that rise."""
    rises = np.asarray(ref_rises, dtype=float)
    falls = np.asarray(release_falls, dtype=float)
    if rises.size == 0:
        raise ValueError("no ref rise")
    if np.isnan(rises).any() or np.isnan(falls).any():
        raise ValueError("edge times hold nan")
    rise = rises[np.argmin(np.abs(rises - edge))]
    if abs(rise - edge) > T_REF / 4:
        raise ValueError(f"no ref rise near {edge:g} s")
    if falls.size != 1 or not 0 < falls[0] - rise < T_REF / 2:
        return math.nan
    return float(falls[0] - rise)


def due_times(figures, margin=MARGIN):
    """Port due times of the logic flow from the figures of every corner, worst corner plus margin.
    Each lead and set-up is counted before the ref_match rise that the logic's ref_clk stands for,
    and the removal after it."""
    needed = ("ref_rise_delay_s", "ref_fall_delay_s", "rst_div_setup_s", "rst_pfd_removal_s",
              *(f"{name}_lead_s" for name in CONTROLS))
    if not figures:
        raise ValueError("no corner figures")
    for corner, values in figures.items():
        for name in needed:
            value = values.get(name)
            if value is None or not math.isfinite(value):
                raise ValueError(f"{corner}: {name} is missing")
    worst = {name: max(values[name] for values in figures.values()) for name in needed}
    fall_excess = max(values["ref_fall_delay_s"] - values["ref_rise_delay_s"] for values in figures.values())
    return {
        "analog_due_s": max(worst[f"{name}_lead_s"] for name in CONTROLS) + margin,
        "analog_earliest_s": worst["rst_pfd_removal_s"] + margin,
        "rst_div_due_s": max(values["ref_rise_delay_s"] + values["rst_div_setup_s"]
                             for values in figures.values()) + margin,
        "register_out_due_s": worst["ref_rise_delay_s"] + margin,
        "register_in_earliest_s": worst["ref_rise_delay_s"] + margin,
        "fall_latency_s": fall_excess,
    }


# DECKS

def kit_header(corner, path):
    process, vdd, temperature, resistors, capacitors = CORNERS[corner]
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    names = {"typical": "nom", "high": "high", "low": "low"}
    includes = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{names[resistors]}.spice",
                f"continuous/parameters_cap_{names[capacitors]}.spice", "continuous/models_global.spice",
                "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
                "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
                f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                f"rescap/res_{resistors}__cap_{capacitors}.spice",
                f"rescap/res_{resistors}__cap_{capacitors}__lin.spice"]
    lines = [f"* {corner}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined / name}" for name in includes]
    lines += [".option seed=1 method=trap", f".temp {temperature}", f".param vdd={vdd}"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def cell_netlist(path):
    text = ""
    for cell in CELLS:
        source = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not source.is_file():
            raise ParameterError(f"{source} is missing, run make netlists")
        text += source.read_text()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def rst_div_release(header, netlist, vdd, work, lead):
    """ref_align with rst_div falling lead before the third ref rise. Returns the measured lead at
    mid-supply and the release delay after that rise (nan when it missed)."""
    path = work / "release.txt"
    path.unlink(missing_ok=True)
    period, edge = T_REF, 100e-12
    target = period / 2 + 2 * period
    fall = target - lead
    source = f"pulse(0 {vdd:g} {period / 2:.4e} {edge:.3e} {edge:.3e} {period / 2 - edge:.4e} {period:.4e})"
    lines = [*mp._head(header, netlist, "ref_align, rst_div set-up against the ref rise"),
             f"vdd VDD 0 {vdd:g}",
             f"vref ref_source 0 {source}", "rref ref_source ref 100",
             f"vrst rst_source 0 pwl(0 {vdd:g} {fall:.5e} {vdd:g} {fall + 50e-12:.5e} 0)",
             "rrst rst_source rst_div 1k",
             *mp.alignment_lines(vdd),
             *mp._control("v(ref) v(rst_div) v(rst_release)"),
             f"tran 2p {target + 0.5 * period + period:.5e} 0 5p",
             f"wrdata {path.name} v(ref) v(rst_div) v(rst_release)", "quit", ".endc", ".end"]
    mp._run(work / "release.sp", lines)
    data = mp._waveform(path)
    time, level = data["time"], vdd / 2
    rises = measure.crossings(time, data["v(ref)"], level, "rise")
    rst = measure.crossings(time, data["v(rst_div)"], level, "fall")
    if rst.size != 1:
        raise ParameterError(f"rst_div falls through mid-supply {rst.size} times in {work / 'release.sp'}")
    falls = measure.crossings(time, data["v(rst_release)"], level, "fall")
    rise = rises[np.argmin(np.abs(rises - target))]
    return float(rise - rst[0]), release_delay(rises, falls, target)


def first_pair(header, netlist, vdd, work, releases):
    """PFD, pump, filter and bias with the loop opened at the given times. fb's first edge comes
    FB_LEAD before the third ref rise. Returns the charge into the filter over that pair and the
    measured leads of each control before the ref rise at the PFD."""
    path = work / "pair.txt"
    path.unlink(missing_ok=True)
    edge_ref = 1e-9 + 2 * T_REF
    stop = edge_ref + 4e-9
    fb_start = edge_ref - FB_LEAD
    lines = [*mp._head(header, netlist, "pfd, pump and filter opened against the first edge pair"),
             f"vdd_pfd vdd_pfd 0 {vdd:g}", f"vdd_cp vdd_cp 0 {vdd:g}", f"vdd_bias vdd_bias 0 {vdd:g}",
             f"vhi hi 0 {vdd:g}", "vlo lo 0 0",
             f"vref_source ref_source 0 pulse(0 {vdd:g} 1n {T_EDGE:g} {T_EDGE:g} {T_REF / 2 - T_EDGE:g} {T_REF:g})",
             f"vfb_source fb_source 0 pulse(0 {vdd:g} {fb_start:.5e} {T_EDGE:g} {T_EDGE:g} "
             f"{2 * T_REF / 3 - T_EDGE:g} {T_REF:g})",
             f"rref ref_source ref {R_SOURCE}", f"rfb fb_source fb {R_SOURCE}",
             "Cwire_ref ref 0 10f", "Cwire_fb fb 0 20f"]
    for name in CONTROLS:
        moment = releases[name]
        lines += [f"v{name} {name}_source 0 pwl(0 {vdd:g} {moment:.5e} {vdd:g} {moment + 40e-12:.5e} 0)",
                  f"r{name} {name}_source {name} 200"]
    lines += ["xpfd ref fb rst_pfd up up_b dn dn_b vdd_pfd 0 pfd",
              "xcp up up_b dn dn_b vctrl_cp iref_a vref_lo_a vref_hi_a hold preset_en vpreset_a lo hi "
              "vlow vhigh vdd_cp 0 cp",
              "* the filter's current is read between the pump and its node",
              "vfilter vctrl_cp vctrl 0",
              "xlpf vctrl 0 lpf", f"Cload_vco vctrl 0 {C_VCO:g}", "Cload_vlow vlow 0 5f", "Cload_vhigh vhigh 0 5f",
              *mp.bias_lines("a", vdd),
              *mp._control("v(ref) v(rst_pfd) v(hold) v(preset_en) i(vfilter)"), "option method=trap",
              f"tran 2p {stop:.5e} 0 5p",
              f"wrdata {path.name} v(ref) v(rst_pfd) v(hold) v(preset_en) i(vfilter)", "quit", ".endc", ".end"]
    mp._run(work / "pair.sp", lines)
    data = mp._waveform(path)
    time, level = data["time"], vdd / 2
    rises = measure.crossings(time, data["v(ref)"], level, "rise")
    rise = rises[np.argmin(np.abs(rises - edge_ref))]
    leads = {}
    for name in CONTROLS:
        falls = measure.crossings(time, data[f"v({name})"], level, "fall")
        if falls.size != 1:
            raise ParameterError(f"{name} falls through mid-supply {falls.size} times in {work / 'pair.sp'}")
        leads[name] = float(rise - falls[0])
    charge = filter_charge(time, data["i(vfilter)"], edge_ref - 6e-9, stop)
    return charge, leads


# CORNER RUN

def stalled(error, what, log):
    # A flop left on the edge of its window can stall the time step. That lead is counted as too
    # late, which errs towards a longer budget, and any other failure stops the run.
    if "Timestep too small" not in str(error):
        raise error
    log(f"{what}: the time step stalled, counted as too late")
    return False


def corner_figures(corner, work, steps=STEPS, log=print):
    vdd = CORNERS[corner][1]
    header = kit_header(corner, work / "header.spice")
    netlist = cell_netlist(work / "cells.spice")
    figures = {}

    # REFERENCE ALIGNMENT
    for name, value, _ in mp.reference_alignment(header, netlist, vdd, work / "align"):
        figures[name] = value
    log(f"{corner}: ref_match rise {figures['ref_rise_delay_s'] * 1e9:.3f} ns, "
        f"fall {figures['ref_fall_delay_s'] * 1e9:.3f} ns, release {figures['release_delay_s'] * 1e12:.1f} ps")

    # rst_div SET-UP
    _, baseline = rst_div_release(header, netlist, vdd, work / "rst_div", LEAD_EARLY)
    if math.isnan(baseline):
        raise ParameterError(f"{corner}: the divider release misses its ref rise with rst_div 2 ns ahead")
    measured = {}

    def release_passes(lead):
        try:
            actual, delay = rst_div_release(header, netlist, vdd, work / "rst_div", lead)
        except ParameterError as error:
            return stalled(error, f"{corner}: rst_div {lead * 1e12:7.1f} ps ahead (source)", log)
        ok = not math.isnan(delay) and delay <= baseline + RELEASE_TOLERANCE
        measured[lead] = actual
        log(f"{corner}: rst_div {actual * 1e12:7.1f} ps ahead, release "
            f"{'missed' if math.isnan(delay) else f'{delay * 1e12:.1f} ps'}")
        return ok

    lead = measure.setup_time(release_passes, LEAD_EARLY, LEAD_LATE, steps)
    figures["rst_div_setup_s"] = measured[lead]

    # LOOP OPENING
    early = 1e-9 + 2 * T_REF - T_REF / 2
    reference, _ = first_pair(header, netlist, vdd, work / "pair", {name: early for name in CONTROLS})
    figures["first_pair_charge_c"] = reference
    log(f"{corner}: first pair {reference * 1e15:.2f} fC into the filter with the loop opened 4 ns early")
    for name in CONTROLS:
        measured = {}

        def opens_in_time(lead, name=name):
            releases = {other: early for other in CONTROLS}
            releases[name] = 1e-9 + 2 * T_REF - lead
            try:
                charge, leads = first_pair(header, netlist, vdd, work / name, releases)
            except ParameterError as error:
                return stalled(error, f"{corner}: {name} {lead * 1e12:7.1f} ps ahead (source)", log)
            measured[lead] = leads[name]
            log(f"{corner}: {name} {leads[name] * 1e12:7.1f} ps ahead, {charge * 1e15:.2f} fC")
            return abs(charge - reference) <= CHARGE_TOLERANCE

        lead = measure.setup_time(opens_in_time, LEAD_EARLY, LEAD_LATE, steps)
        figures[f"{name}_lead_s"] = measured[lead]

    # UNPAIRED EDGE
    # The loop opens after the ref rise a period before the aligned one, and the PFD must not
    # count that rise, which fb would meet only a period later.
    measured = {}

    def ignores_unpaired(lag):
        moment = 1e-9 + T_REF + lag
        try:
            charge, leads = first_pair(header, netlist, vdd, work / "unpaired", {name: moment for name in CONTROLS})
        except ParameterError as error:
            return stalled(error, f"{corner}: loop opened {lag * 1e12:7.1f} ps after the unpaired rise", log)
        measured[lag] = T_REF - leads["rst_pfd"]
        log(f"{corner}: loop opened {measured[lag] * 1e12:7.1f} ps after the unpaired rise, {charge * 1e15:.2f} fC")
        return abs(charge - reference) <= CHARGE_TOLERANCE

    lag = measure.setup_time(ignores_unpaired, REMOVAL_LATE, REMOVAL_EARLY, steps)
    figures["rst_pfd_removal_s"] = measured[lag]
    return figures


def main():
    parser = argparse.ArgumentParser(description="Port due times of the logic flow from the schematic cells.")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "port_budgets")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--steps", type=int, default=STEPS)
    arguments = parser.parse_args()

    figures = {}
    try:
        for corner in arguments.corners:
            figures[corner] = corner_figures(corner, arguments.work / corner, arguments.steps)
        due = due_times(figures)
    except (ParameterError, ValueError) as error:
        print(f"port_budgets: {error}", file=sys.stderr)
        return 1

    names = sorted({name for values in figures.values() for name in values})
    print("| Figure | " + " | ".join(figures) + " |")
    print("|---|" + "---|" * len(figures))
    for name in names:
        scale, unit = (1e15, "fC") if name.endswith("_c") else (1e9, "ns")
        print(f"| {name} ({unit}) | " + " | ".join(f"{values[name] * scale:.3f}" for values in figures.values()) + " |")
    for name, value in due.items():
        print(f"{name} = {value * 1e9:.3f} ns")
    cpu = sum(mp.CPU_SECONDS.values())
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
