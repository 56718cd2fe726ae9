#!/usr/bin/env python3

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from orange_sweep import measure, vco_char  # noqa: E402

F_VCO = 3.0e9
F_REF = 125e6
T_REF = 1 / F_REF
M_HELD = 15
F_TARGET = F_VCO * (1 - M_HELD / 3072)
PRESET_LEVELS = [0.85 + level * 0.25 / 7 for level in range(8)]
LOCK_LIMIT = {"pi": 100e-12, "fallback": 400e-12}
T_STEP = 1 / F_VCO / 50
INITIAL_ERROR = 1e-9
LOCK_BUDGET = 1500e-9
WINDOW_FREQUENCY = 1024e-9
WINDOW_PHASE = 500e-9
RUN_LENGTH = LOCK_BUDGET + WINDOW_FREQUENCY + 2 * T_REF
C_LOAD_OUT = "150f"

# BENCH TIMELINE
T_LOGIC_RESET = 4e-9
T_DIVIDER_RELEASE = 40e-9
T_PRERUN = 60e-9

# SETTLING RUN: the oscillator and the feedback divider path are behavioural, fitted to the
# block figures of the corner. The whole transistor loop costs about two CPU-hours per
# microsecond, so it runs twelve reference cycles from near lock instead.
SETTLING_STAND_INS = ["vco", "coil", "outbuf", "div2", "pi", "cml2cmos", "tspc_div2", "tspc_div3",
                      "retime"]
TRANSISTOR_CYCLES = 12
TRANSISTOR_ERROR = 0.3e-9
POWER_CYCLES = 5


class SimulationError(RuntimeError):
    pass


def run_ngspice(deck: Path) -> str:
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck.name}, see {log}")
    for pattern in ("Error:", "error:", "Timestep too small", "simulation(s) aborted",
                    "doAnalyses: TRAN"):
        if pattern in text:
            raise SimulationError(f"ngspice reported '{pattern}' on {deck.name}, see {log}")
    return text


# NETLIST ASSEMBLY

def subcircuits(text: str) -> dict:
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, re.S | re.M | re.I):
        blocks[match.group(1).lower()] = match.group(0)
    return blocks


def assemble_netlist(netlist: Path, behavioural: list, work: Path, name: str = "netlist_mixed",
                     vco_fit: dict = None) -> Path:
    text = netlist.read_text()
    if not behavioural:
        return netlist
    stand_ins = (ROOT / "benches" / "behavioural.spice").read_text()
    if vco_fit:
        stand_ins = re.sub(r"^\.param beh_f0=.*$",
                           f".param beh_f0={vco_fit['f0']:.6e} beh_kvco={vco_fit['kvco']:.6e} "
                           f"beh_v0={vco_fit['v0']:.5f}", stand_ins, flags=re.M)
    models = "\n".join(line for line in stand_ins.splitlines() if line.lower().startswith(".model"))
    replacements = subcircuits(stand_ins)
    cells = subcircuits(text)
    for block in behavioural:
        if block not in replacements:
            raise SystemExit(f"no behavioural stand-in for {block}")
        if block in cells:
            text = text.replace(cells[block], "")
        text += "\n" + replacements[block] + "\n"
    out = work / f"{name}.spice"
    out.write_text(models + "\n" + text)
    return out


# BLOCK FIGURES

def block_figures(header: Path, netlist: Path, work: Path, vdd: float) -> dict:
    def frequency(band, vctrl):
        return vco_char.tuning_curve(str(header), str(netlist), str(work / "vco"), band, [vctrl], vdd)[0]

    # BAND SEARCH AT 1.10 V, SLOWEST BAND STILL FAST
    raises = vco_char.BAND_RAISES_FREQUENCY
    band = 0
    for bit in (4, 3, 2, 1, 0):
        trial = band | (1 << bit)
        fast = frequency(trial, PRESET_LEVELS[-1]) > F_TARGET
        # keep the bit when the trial band is still fast (raising) or would still be fast (lowering)
        if raises and not fast:
            band = trial
        if not raises and fast:
            band = trial
    if raises and frequency(band, PRESET_LEVELS[-1]) <= F_TARGET:
        band = min(band + 1, 31)

    # TUNING CURVE IN THE CHOSEN BAND
    grid = [0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15, 1.25]
    curve = vco_char.tuning_curve(str(header), str(netlist), str(work / "vco"), band, grid, vdd)
    vctrl_lock = float(np.interp(F_TARGET, curve, grid))
    if not grid[0] < vctrl_lock < grid[-1] or np.any(np.diff(curve) <= 0):
        raise SimulationError(f"band {band} does not tune monotonically through {F_TARGET/1e9:.4f} GHz: {curve}")
    slopes = np.diff(curve) / np.diff(grid)
    kvco = float(np.interp(vctrl_lock, (np.array(grid[1:]) + np.array(grid[:-1])) / 2, slopes))

    # PRESET REFINEMENT, LOWEST LEVEL STILL FAST
    level = next((index for index, value in enumerate(PRESET_LEVELS) if value >= vctrl_lock), 7)
    return {"band": band, "vctrl_lock": vctrl_lock, "kvco": kvco, "preset": level,
            "curve": list(zip(grid, curve))}


def fit_behavioural_vco(header: Path, work: Path, fit: dict, vdd: float) -> dict:
    """Rescales the stand-in oscillator so that it meets the measured tuning at this time step."""
    stand_ins = assemble_netlist(Path(os.devnull), ["vco"], work, "vco_fit_netlist", fit)
    deck = work / "vco_fit.sp"
    points = (fit["v0"], fit["v0"] + 0.1)
    save = work / "vco_fit.txt"
    lines = [
        "* behavioural oscillator fit",
        f".include {stand_ins}",
        f"vdd VDD 0 {vdd}",
        "vctrl vctrl 0 0",
        "xvco vctrl 0 0 0 0 0 VDD outp outn ibias VDD 0 vco",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
    ]
    for index, vctrl in enumerate(points):
        lines += [f"alter vctrl dc={vctrl:.5f}", f"tran {T_STEP:.4e} 12e-9 0 {T_STEP:.4e}",
                  f"wrdata {save}.{index} v(outp) v(outn)", "destroy all", "reset"]
    lines += [".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck)
    measured = []
    for index in range(len(points)):
        data = measure.read_wrdata(f"{save}.{index}")
        measured.append(measure.mean_frequency(data["time"], data["v(outp)"] - data["v(outn)"], 0.0,
                                               4e-9, 11e-9))
    scale_f0 = fit["f0"] / measured[0]
    kvco = (measured[1] - measured[0]) / 0.1
    return {"f0": fit["f0"] * scale_f0, "kvco": fit["kvco"] * fit["kvco"] / kvco, "v0": fit["v0"]}


# LOOP DECK

def logic_vvp(mode: str, work: Path) -> Path:
    vvp = work / f"loop_logic_{mode}.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", f"loop_logic_{mode}",
               str(ROOT / "benches" / "loop_logic.sv"), *sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError("iverilog failed:\n" + result.stdout + result.stderr)
    return vvp


def bits(value: int, width: int) -> list:
    return [(value >> index) & 1 for index in reversed(range(width))]


def loop_deck(path: Path, header: Path, netlist: Path, vvp: Path, vdd: float, figures: dict,
              ref_delay: float, t_loop_start: float, t_stop: float, save: Path) -> None:
    band_bits = bits(figures["band"], 5)
    preset_bits = bits(figures["preset"], 3)
    vic = figures["vpreset"]
    common = figures.get("vco_common", vdd / 2)
    release = t_loop_start - T_REF / 2
    level = lambda bit: f"{vdd * bit:.3f}"

    lines = [
        "* orange_sweep closed loop",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'coil.spice'}",
        f".include {ROOT / 'spice' / 'orange_sweep_analog.spice'}",
        "",
        "* SUPPLY",
        "vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        "",
        "* REFERENCE",
        f"vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.6e} 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})",
        "rref ref_src ref 100",
        "",
        "* STATIC CONTROLS",
    ]
    statics = {"en_bias": 1, "en": 1, "icp_trim1": 0, "icp_trim0": 1}
    statics.update({f"band{4 - index}": bit for index, bit in enumerate(band_bits)})
    statics.update({f"preset{2 - index}": bit for index, bit in enumerate(preset_bits)})
    for name, bit in statics.items():
        lines.append(f"v_{name} {name}_src 0 {level(bit)}")
        lines.append(f"r_{name} {name}_src {name} 1k")

    lines += ["", "* SEQUENCE"]
    falling = lambda name, t: (f"v_{name} {name}_src 0 pwl(0 {{vdd}} {t:.6e} {{vdd}} {t + 50e-12:.6e} 0)",
                               f"r_{name} {name}_src {name} 1k")
    lines += falling("rst_div", T_DIVIDER_RELEASE)
    for name in ("rst_pfd", "hold"):
        lines += falling(name, release)
    # The filter starts charged to the measured lock point, so the preset switch stays open.
    lines += [f"v_preset_en preset_en_src 0 0", "r_preset_en preset_en_src preset_en 1k"]
    lines += [f"v_rst_n rst_n_src 0 pwl(0 0 {T_LOGIC_RESET:.6e} 0 {T_LOGIC_RESET + 50e-12:.6e} {{vdd}})",
              "r_rst_n rst_n_src rst_n 1k", "c_rst_n rst_n 0 5f"]

    lines += [
        "",
        "* LOGIC",
        "* One threshold: an unknown band between two would give the logic two posedges per edge.",
        ".model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)",
        ".model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef=0.9 t_rise=50p t_fall=50p input_load=1e-15)",
        "aref_in [ref rst_n] [ref_d rst_n_d] to_logic",
        f".model logic_model d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=100p",
        "alogic [ref_d rst_n_d] [" + " ".join(f"d{index}" for index in range(21)) + "] logic_model",
    ]
    # d_cosim lists the most significant bit first: dout = {sel, word_b[9:0], word_a[9:0]}
    analog = ["sel"] + [f"wb{index}" for index in reversed(range(10))] + [f"wa{index}" for index in reversed(range(10))]
    lines.append("alogic_out [" + " ".join(f"d{index}" for index in range(21)) + "] ["
                 + " ".join(analog) + "] from_logic")

    ports = ("ref fb vctrl clk_out_p clk_out_n vlow vhigh en_bias en rst_div rst_pfd hold preset_en "
             "band4 band3 band2 band1 band0 preset2 preset1 preset0 icp_trim1 icp_trim0 sel "
             + " ".join(f"wa{index}" for index in reversed(range(10))) + " "
             + " ".join(f"wb{index}" for index in reversed(range(10))) + " VDD VSS")
    lines += [
        "",
        "* DEVICE UNDER TEST",
        f"xdut {ports} orange_sweep_analog",
        f"cload_p clk_out_p VSS {C_LOAD_OUT}",
        f"cload_n clk_out_n VSS {C_LOAD_OUT}",
        "",
        "* START",
        # The tank starts at its oscillating common mode, because a step there reaches the
        # varactors through their coupling caps and detunes the VCO for some 30 ns.
        f".ic v(vctrl)={vic:.4f} v(xdut.xlpf.c1top)={vic:.4f} v(xdut.vco_p)={common + 0.1:.3f} "
        f"v(xdut.vco_n)={common - 0.1:.3f}",
        # initial code 0: signs low, every weight high
        ".ic v(xdut.sign_i)=0 v(xdut.sign_q)=0 "
        + " ".join(f"v(xdut.weight{index})={vdd:.2f}" for index in range(8)),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        "save v(ref) v(fb) v(xdut.vco_p) v(xdut.vco_n) v(vctrl) i(vdd)",
        f"tran {T_STEP:.4e} {t_stop:.6e} 0 {T_STEP:.4e}",
        f"wrdata {save} v(ref) v(fb) v(xdut.vco_p) v(xdut.vco_n) v(vctrl) i(vdd)",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def read_run(save: Path) -> dict:
    data = measure.read_wrdata(str(save), ["v(ref)", "v(fb)", "v(xdut.vco_p)", "v(xdut.vco_n)",
                                           "v(vctrl)", "i(vdd)"])
    return data


def loop_figures(data: dict, t_loop_start: float, t_stop: float, mode: str, vdd: float) -> dict:
    figures = {}
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > t_loop_start - T_REF / 4]
    times, errors = measure.phase_error(ref_edges, fb_edges)
    figures["initial_error_ps"] = f"{errors[0] * 1e12:.1f}"

    # The windows end one reference period early, so rising crossings bracket them.
    t_end = t_stop - T_REF
    keep = times <= t_end
    times, errors = times[keep], errors[keep]
    lock = measure.lock_time(times, errors, LOCK_LIMIT[mode])
    if lock is not None and lock <= t_end - WINDOW_FREQUENCY:
        figures["lock_ns"] = f"{(lock - t_loop_start) * 1e9:.1f}"
    phase_error = measure.peak_abs(times, errors, t_end - WINDOW_PHASE)
    figures["phase_error_ps"] = f"{phase_error * 1e12:.1f}"

    differential = data["v(xdut.vco_p)"] - data["v(xdut.vco_n)"]
    frequency = measure.mean_frequency(t, differential, 0.0, t_end - WINDOW_FREQUENCY, t_end)
    figures["fout_ppm"] = f"{(frequency / F_VCO - 1) * 1e6:.1f}"
    power = measure.mean_power(t, data["i(vdd)"], vdd, t_end - WINDOW_FREQUENCY, t_end)
    figures["power_mw"] = f"{power * 1e3:.3f}"
    window = (t >= t_end - WINDOW_FREQUENCY) & (t <= t_end)
    figures["vctrl_final_v"] = f"{float(np.mean(data['v(vctrl)'][window])):.4f}"
    return figures


# TRANSISTOR RUN

def transistor_figures(data: dict, t_loop_start: float, t_stop: float, vdd: float) -> dict:
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    window = (ref_edges > t_loop_start - T_REF / 4) & (ref_edges < t_stop - T_REF / 4)
    ref_edges = ref_edges[window]
    fb_window = fb_edges[(fb_edges > t_loop_start - T_REF / 2) & (fb_edges < t_stop - T_REF / 4)]
    times, errors = measure.phase_error(ref_edges, fb_edges)

    # The error starts with fb late, so over the first cycles the pump must raise vctrl.
    vctrl = data["v(vctrl)"]
    early = times[min(3, len(times) - 1)]
    rise = float(np.interp(early, t, vctrl) - np.interp(times[0], t, vctrl))
    power = measure.mean_power(t, data["i(vdd)"], vdd, t_stop - T_REF / 4 - POWER_CYCLES * T_REF,
                               t_stop - T_REF / 4)
    return {
        "transistor_count_error": f"{abs(len(fb_window) - len(ref_edges))}",
        "transistor_correction": "1" if np.sign(rise) == np.sign(errors[0]) != 0 else "0",
        "transistor_error_first_ps": f"{errors[0] * 1e12:.1f}",
        "transistor_error_last_ps": f"{errors[-1] * 1e12:.1f}",
        "transistor_vctrl_rise_mv": f"{rise * 1e3:.2f}",
        "power_mw": f"{power * 1e3:.3f}",
    }


def run_loop(name: str, header: Path, netlist: Path, vvp: Path, vdd: float, figures: dict,
             work: Path, initial_error: float, length: float):
    """Pre-run to the first feedback edge, then the loop from a set initial phase error."""
    deck = work / f"{name}_prerun.sp"
    save = work / f"{name}_prerun.txt"
    loop_deck(deck, header, netlist, vvp, vdd, figures, 0.0, T_PRERUN + T_REF, T_PRERUN, save)
    run_ngspice(deck)
    data = read_run(save)
    fb_edges = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > T_DIVIDER_RELEASE]
    if fb_edges.size == 0:
        raise SimulationError(f"no feedback edge after the divider release in {deck.name}")
    t_loop_start = float(fb_edges[0]) - initial_error
    t_stop = t_loop_start + length

    # The tank runs some MHz slower in the loop than on its bench, where an ideal source holds
    # vctrl, so the preset is moved by the frequency the pre-run shows before the divider starts.
    t = data["time"]
    window = (T_DIVIDER_RELEASE - 20e-9, T_DIVIDER_RELEASE - 2e-9)
    frequency = measure.mean_frequency(t, data["v(xdut.vco_p)"] - data["v(xdut.vco_n)"], 0.0, *window)
    figures = dict(figures)
    figures["vpreset"] += (F_TARGET - frequency) / figures["kvco"]
    print(f"{name}_vctrl_preset_v = {figures['vpreset']:.4f}")

    deck = work / f"{name}.sp"
    save = work / f"{name}.txt"
    loop_deck(deck, header, netlist, vvp, vdd, figures, t_loop_start % T_REF, t_loop_start, t_stop, save)
    run_ngspice(deck)
    return read_run(save), t_loop_start, t_stop


# MAIN

def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--mode", choices=["pi", "fallback"], required=True)
    parser.add_argument("--any-corner", action="store_true", help="run away from tt as well")
    parser.add_argument("--whole", action="store_true",
                        help="also settle on whole transistors (hours of CPU)")
    args = parser.parse_args()

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    # Away from tt the bench prints no figure, so those rows fail as not measured.
    if corner != "tt" and not args.any_corner:
        print(f"loop bench: the loop is run at tt only for now, not at {corner}", file=sys.stderr)
        return 0
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "loop")) / args.mode
    vdd = float(os.environ["SIGNOFF_VDD"])
    work.mkdir(parents=True, exist_ok=True)
    started = time.time()

    # BLOCK FIGURES
    figures = block_figures(header, netlist, work, vdd)
    figures["vpreset"] = figures["vctrl_lock"]
    figures["vco_common"] = vco_char.CM_GUESS * vdd
    print(f"kvco_mhz_v = {figures['kvco'] / 1e6:.2f}")
    print(f"vctrl_lock_v = {figures['vctrl_lock']:.4f}")
    print(f"band = {figures['band']}")
    vvp = logic_vvp(args.mode, work)

    # SETTLING RUN AND TRANSISTOR RUN, IN PARALLEL
    fit = fit_behavioural_vco(header, work, {"f0": F_TARGET, "kvco": figures["kvco"],
                                             "v0": figures["vctrl_lock"]}, vdd)
    settling_netlist = assemble_netlist(netlist, SETTLING_STAND_INS, work, "netlist_settling", fit)
    jobs = {
        "settling": (settling_netlist, INITIAL_ERROR, RUN_LENGTH),
        "transistor": (netlist, TRANSISTOR_ERROR, TRANSISTOR_CYCLES * T_REF + T_REF / 2),
    }
    if args.whole:
        jobs["whole"] = (netlist, INITIAL_ERROR, RUN_LENGTH)
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(run_loop, name, header, job[0], vvp, vdd, figures, work, job[1], job[2])
                   for name, job in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}

    data, t_loop_start, t_stop = results["settling"]
    for name, value in loop_figures(data, t_loop_start, t_stop, args.mode, vdd).items():
        if name != "power_mw":
            print(f"{name} = {value}")
    data, t_loop_start, t_stop = results["transistor"]
    for name, value in transistor_figures(data, t_loop_start, t_stop, vdd).items():
        print(f"{name} = {value}")
    if args.whole:
        data, t_loop_start, t_stop = results["whole"]
        for name, value in loop_figures(data, t_loop_start, t_stop, args.mode, vdd).items():
            print(f"whole_{name} = {value}")
    usage = os.times()
    print(f"cpu_s = {usage.user + usage.system + usage.children_user + usage.children_system:.0f}")
    print(f"wall_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
