#!/usr/bin/env python3

import argparse
import importlib
import math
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

from orange_sweep import measure, model_params, vco_char  # noqa: E402

F_VCO = 3.0e9
F_REF = 125e6
T_REF = 1 / F_REF
M_HELD = 15
F_TARGET = F_VCO * (1 - M_HELD / 3072)
CODES_PER_FB_CYCLE = 384    # 32 codes per 1.5 GHz cycle, 12 of those per fb period
COUNT_BITS = 10
PRESET_LEVELS = [0.85 + level * 0.25 / 7 for level in range(8)]
LOCK_LIMIT = {"pi": 100e-12, "fallback": 400e-12}
INITIAL_ERROR = 1e-9
LOCK_BUDGET = 1500e-9
WINDOW_FREQUENCY = 1024e-9
WINDOW_PHASE = 500e-9
RUN_LENGTH = LOCK_BUDGET + WINDOW_FREQUENCY + 2 * T_REF
C_LOAD_OUT = "150f"
EDGE = 50e-12

# FILTER AS DRAWN
R_FILTER = 27e3
C1_FILTER = 19.2e-12
C2_FILTER = 0.42e-12
I_PUMP = 100e-6

# TIMELINE
T_LOGIC_RESET = 2.5e-9
FIRST_REF = 1e-9
SETTLING_START_EDGE = 9      # an update edge, so the codes move from the first fb period
T_REF_FAST = 2e-9            # reference period before a whole-netlist loop starts
MIN_SETUP_EDGES = 7          # ref edges the logic needs after reset to hold m = 15
MIN_ALIGN_EDGES = 3          # slow ref edges before a whole-netlist loop starts, for the replica
T_DIVIDER_RELEASE = 8e-9
T_FREQUENCY_WINDOW = 12e-9   # VCO frequency before the second fb edge

# STEPS
# The transistor runs resolve the 3 GHz tank with 50 steps a cycle. The stand-in's fastest
# signal is fb, so its step is set by the PFD and pump edges.
T_STEP = 1 / F_VCO / 50
T_STEP_STANDIN = 100e-12
# ngspice drops trtol from 7 to 1 once a circuit holds an XSPICE device. The transistor run
# takes the usual 7 back, so its step is T_STEP throughout as on the vco bench that set the
# lock point, instead of some 65 steps a cycle with one step in five rejected. The stand-in
# takes 2, which moved its figures at tt by one reference period of lock time at most.
TRTOL_TRANSISTOR = 7
TRTOL_STANDIN = 2
FB_SHARPNESS = 40
R_FB = 50
C_RETIME_CLOCKS = "50f"  # ten retime flop clock pins, about 5 fF each
C_LOGIC_CLOCK = "10f"    # the logic's clock pin, which the decks drive from ref
R_BIAS_LOAD = "15k"      # stands for the diode inputs of the mirrors the stand-in removes

# In fallback the first whole-cycle step lands in periods 9 and 10 of the run, so period 11
# is there to show that nothing spills out of them.
TRANSISTOR_CYCLES = 12
TRANSISTOR_ERROR = 0.3e-9
POWER_CYCLES = 5
SHRINK_FACTOR = 0.9

SAVED = ["v(ref)", "v(ref_match)", "v(fb)", "v(vctrl)", "v(hold)", "i(vdd)"]
PI_LINES = ["xdut.sign_i", "xdut.sign_q"] + [f"xdut.weight{index}" for index in range(8)]
TRANSISTOR_SAVED = SAVED + ["v(xdut.vco_p)", "v(xdut.vco_n)", "v(xdut.xlpf.c1top)"] + \
    [f"v({line})" for line in PI_LINES]
STANDIN_SAVED = SAVED + ["v(phase)", "v(codes)", "v(count)", "v(xlpf.c1top)"]


class SimulationError(RuntimeError):
    pass


# A d_cosim that cannot load its logic only warns and leaves the words undriven.
FAILURES = ("Error:", "error:", "Timestep too small", "simulation(s) aborted", "doAnalyses: TRAN",
            "failed!", "too many args", "Unable to open input file", "mismatched XSPICE/co-simulator")


def spiceinit(folder: Path) -> dict:
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        # as signoff's own, since wrdata's default six digits move the edges by picoseconds
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
                                           "set numdgt=10\nset norefvalue\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    return environment


def check_log(log: Path, deck: Path) -> str:
    text = log.read_text(errors="replace")
    for pattern in FAILURES:
        if pattern in text:
            raise SimulationError(f"ngspice reported '{pattern}' on {deck.name}, see {log}")
    return text


CPU_SECONDS = {}


def reap(process: subprocess.Popen, deck: Path) -> int:
    # wait4 gives this child's own CPU time, while other runs go on in other threads
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[deck] = usage.ru_utime + usage.ru_stime
    return process.returncode


def run_ngspice(deck: Path) -> str:
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=deck.parent, env=spiceinit(deck.parent),
                                   stdout=handle, stderr=subprocess.STDOUT)
        returncode = reap(process, deck)
    if returncode != 0:
        raise SimulationError(f"ngspice exited {returncode} on {deck.name}, see {log}")
    return check_log(log, deck)


def cpu_seconds(log: Path) -> float:
    return CPU_SECONDS[log.with_suffix(".sp")]


class Session:
    """ngspice in pipe mode, so the bench can stop a run, look at it and go on."""

    def __init__(self, deck: Path):
        self.deck = deck
        self.log = deck.with_suffix(".log")
        self.marks = 0
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=deck.parent, env=spiceinit(deck.parent),
                                        stdin=subprocess.PIPE, stdout=open(self.log, "w"),
                                        stderr=subprocess.STDOUT, text=True)

    def send(self, *commands: str) -> None:
        self.process.stdin.write("\n".join(commands) + "\n")
        self.process.stdin.flush()

    def wait(self) -> None:
        self.marks += 1
        mark = self.deck.parent / f"{self.deck.stem}.mark{self.marks}"
        mark.unlink(missing_ok=True)
        self.send(f"shell touch {mark.name}")
        while not mark.exists():
            if self.process.poll() is not None:
                raise SimulationError(f"ngspice stopped early on {self.deck.name}, see {self.log}")
            time.sleep(0.5)
        check_log(self.log, self.deck)

    def close(self) -> None:
        self.send("quit")
        self.process.stdin.close()
        if reap(self.process, self.deck) != 0:
            raise SimulationError(f"ngspice exited {self.process.returncode} on {self.deck.name}, see {self.log}")
        check_log(self.log, self.deck)


def sim_folder(sim: Path):
    """Header, cells and supply of a loop bench's signoff folder at one corner."""
    header = sim / "header.spice"
    netlist = sim / "cells.spice"
    for path in (header, netlist):
        if not path.exists():
            raise SimulationError(f"{path} is missing; run the loop bench at tt through signoff first")
    match = re.search(r"^\.param vdd=(\S+)", header.read_text(), re.M)
    if not match:
        raise SimulationError(f"no vdd in {header}")
    return header, netlist, float(match.group(1))


# BLOCK FIGURES

def band_figures(header: Path, netlist: Path, work: Path, vdd: float) -> dict:
    def frequency(band, vctrl):
        return vco_char.tuning_curve(str(header), str(netlist), str(work / "vco"), band, [vctrl], vdd)[0]

    # BAND SEARCH AT 1.10 V, SLOWEST BAND STILL FAST
    raises = vco_char.BAND_RAISES_FREQUENCY
    band = 0
    for bit in (4, 3, 2, 1, 0):
        trial = band | (1 << bit)
        fast = frequency(trial, PRESET_LEVELS[-1]) > F_TARGET
        if raises and not fast:
            band = trial
        if not raises and fast:
            band = trial
    if raises and frequency(band, PRESET_LEVELS[-1]) <= F_TARGET:
        band = min(band + 1, 31)

    # TUNING CURVE IN THE CHOSEN BAND
    grid = [0.45, 0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15, 1.25, 1.35]
    curve = vco_char.tuning_curve(str(header), str(netlist), str(work / "vco"), band, grid, vdd)
    vctrl_lock = float(np.interp(F_TARGET, curve, grid))
    if not grid[0] < vctrl_lock < grid[-1] or np.any(np.diff(curve) <= 0):
        raise SimulationError(f"band {band} does not tune monotonically through {F_TARGET/1e9:.4f} GHz: {curve}")
    slopes = np.diff(curve) / np.diff(grid)
    kvco = float(np.interp(vctrl_lock, (np.array(grid[1:]) + np.array(grid[:-1])) / 2, slopes))

    # VARACTOR LOAD ON VCTRL AT THE LOCK POINT
    c_vco = vco_char.vctrl_load_farad(str(header), str(netlist), str(work / "load"), band, vctrl_lock, vdd)
    if not 0 < c_vco < 10e-12:
        raise SimulationError(f"the VCO's load on vctrl reads {c_vco * 1e15:.1f} fF")

    level = next((index for index, value in enumerate(PRESET_LEVELS) if value >= vctrl_lock), 7)
    return {"band": band, "vctrl_lock": vctrl_lock, "kvco": kvco, "preset": level, "c_vco": c_vco,
            "curve": list(zip(grid, curve))}


def pi_law(header: Path, netlist: Path, work: Path) -> np.ndarray:
    """Output advance of each interpolator code in codes, with the mean offset from the code
    removed, from the model's own interpolator run at this corner."""
    try:
        return model_params.pi_table(header, netlist, work / "pi")
    except model_params.ParameterError as error:
        raise SimulationError(str(error)) from None


def code_law(phases) -> list:
    """The interpolator law that the stand-in follows, in codes against code 0."""
    return [float(phase - phases[0]) for phase in phases]


def reference_alignment(header: Path, netlist: Path, vdd: float, work: Path) -> list:
    """ref_align with its replica stages at this corner, as the model's parameter lines."""
    try:
        return model_params.reference_alignment(header, netlist, vdd, work / "align")
    except model_params.ParameterError as error:
        raise SimulationError(str(error)) from None


def reference_delay(header: Path, netlist: Path, vdd: float, work: Path) -> float:
    """ref rise to ref_match rise through ref_align and its replica stages, at this corner."""
    return {name: value for name, value, _ in reference_alignment(header, netlist, vdd, work)}["ref_rise_delay_s"]


# LOGIC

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


# DECK PARTS

def pulse_highs(edges: list) -> list:
    return [min(T_REF, following - edge) / 2 for edge, following in zip(edges, list(edges[1:]) + [edges[-1] + T_REF])]


def ref_pwl(edges: list, vdd: float, highs: list = None) -> str:
    """Reference pulses rising at the given times, by default high for half of the time to the next."""
    points = ["0 0"]
    for edge, high in zip(edges, highs or pulse_highs(edges)):
        points += [f"{edge:.6e} 0", f"{edge + EDGE:.6e} {vdd}", f"{edge + high:.6e} {vdd}",
                   f"{edge + high + EDGE:.6e} 0"]
    return " ".join(points)


# ngspice's alter takes fewer than 1000 numbers, four points of two numbers an edge, so a long
# run moves its reference in chunks. It refuses a longer list with only a message in the log.
ALTER_EDGES = 100


def reference_chunks(edges: list, highs: list, vdd: float, t_stop: float, size: int = ALTER_EDGES) -> list:
    """PWL texts of at most size pulses, each with the time to run it to, in the low gap before
    the next chunk's first edge."""
    chunks = []
    for start in range(0, len(edges), size):
        end = start + size
        if end < len(edges):
            low = edges[end - 1] + highs[end - 1] + EDGE
            until = (low + edges[end]) / 2
        else:
            until = t_stop
        chunks.append((ref_pwl(edges[start:end], vdd, highs[start:end]), until))
        if until >= t_stop:
            break
    return chunks


def run_chunks(session, chunks: list, source: str = "vref") -> None:
    """Each alter is checked before the run goes on, so a refused one stops it at once."""
    for text, until in chunks:
        session.send(f"alter @{source}[pwl] = [ {text} ]")
        session.wait()
        session.send(f"stop when time > {until:.6e}", "resume", "delete all")
        session.wait()


def setup_edges(edges: list, t_loop_start: float) -> int:
    return len([edge for edge in edges if T_LOGIC_RESET < edge < t_loop_start - T_REF / 2])


def step_pwl(start: float, end: float, at: float) -> str:
    return f"0 {start} {at:.9e} {start} {at + EDGE:.9e} {end}"


def stimulus(figures: dict, vdd: float, edges: list, t_release: float, t_divider: float,
             highs: list = None) -> list:
    band_bits = bits(figures["band"], 5)
    preset_bits = bits(figures["preset"], 3)
    level = lambda bit: f"{vdd * bit:.3f}"
    lines = [
        "* SUPPLY",
        f"vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        "",
        "* REFERENCE",
        f"vref ref_src 0 pwl({ref_pwl(edges, vdd, highs)})",
        "rref ref_src ref 100",
        "",
        "* STATIC CONTROLS",
    ]
    statics = {"en_bias": 1, "en": 1, "icp_trim1": 0, "icp_trim0": 1, "preset_en": 0}
    statics.update({f"band{4 - index}": bit for index, bit in enumerate(band_bits)})
    statics.update({f"preset{2 - index}": bit for index, bit in enumerate(preset_bits)})
    for name, bit in statics.items():
        lines.append(f"v_{name} {name}_src 0 {level(bit)}")
        lines.append(f"r_{name} {name}_src {name} 1k")

    # The filter starts charged to the lock point, so the preset switch stays open.
    lines += ["", "* SEQUENCE"]
    for name, start, end, at in (("rst_div", vdd, 0, t_divider), ("rst_pfd", vdd, 0, t_release),
                                 ("hold", vdd, 0, t_release), ("run", 0, vdd, t_release),
                                 ("rst_n", 0, vdd, T_LOGIC_RESET)):
        lines += [f"v_{name} {name}_src 0 pwl({step_pwl(start, end, at)})", f"r_{name} {name}_src {name} 1k"]
    lines += ["c_rst_n rst_n 0 5f", "c_run run 0 5f"]
    return lines


def logic_lines(vvp: Path, vdd: float, words: bool) -> list:
    analog = ["sel"] + [f"wb{index}" for index in reversed(range(10))] + \
             [f"wa{index}" for index in reversed(range(10))]
    count = [f"count{index}" for index in reversed(range(COUNT_BITS))]
    digital = [f"d_{name}" for name in count + analog]
    lines = [
        "",
        "* LOGIC",
        "* One threshold: an unknown band between two would give the logic two posedges per edge.",
        ".model to_logic adc_bridge(in_low={0} in_high={0} rise_delay=10p fall_delay=10p)".format(vdd / 2),
        f".model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p "
        "input_load=1e-15)",
        ".model to_count dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p input_load=1e-15)",
        "alogic_in [ref rst_n run fb] [d_ref d_rst_n d_run d_fb] to_logic",
        f".model logic_model d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=100p",
        "alogic [d_ref d_rst_n d_run d_fb] [" + " ".join(digital) + "] logic_model",
        "alogic_count [" + " ".join(digital[:COUNT_BITS]) + "] [" + " ".join(count) + "] to_count",
    ]
    if words:
        lines.append("alogic_out [" + " ".join(digital[COUNT_BITS:]) + "] [" + " ".join(analog) + "] from_logic")
    return lines


def control(saved: list, trtol: float = None) -> list:
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
    if trtol is not None:
        lines.append(f"set xtrtol={trtol:g}")
    return lines + ["save " + " ".join(saved)]


# PHASE-DOMAIN STAND-IN

def standin_deck(path: Path, header: Path, netlist: Path, vvp: Path, vdd: float, figures: dict, law: list,
                 edges: list, t_release: float, t_fb_first: float, t_stop: float, start: dict,
                 save: Path, highs: list = None) -> None:
    """Transistor PFD, pump, filter and bias; the oscillator and divider path as fb's phase."""
    curve = figures["curve"]
    slope_low = (curve[1][1] - curve[0][1]) / (curve[1][0] - curve[0][0])
    slope_high = (curve[-1][1] - curve[-2][1]) / (curve[-1][0] - curve[-2][0])
    points = [(0.0, curve[0][1] - slope_low * curve[0][0])] + list(curve) + \
             [(vdd, curve[-1][1] + slope_high * (vdd - curve[-1][0]))]
    frequency = "pwl(v(vctrl), " + ", ".join(f"{v:.4f}, {f - F_VCO:.6e}" for v, f in points) + ")"
    law_points = [(code, law[code]) for code in range(32)] + [(32, 32 + law[0])]
    code_phase = "pwl(" + "+".join(f"{1 << index}*v(count{index})" for index in range(5)) + ", " + \
                 ", ".join(f"{code}, {value:.5f}" for code, value in law_points) + ")"
    turns = "+".join(f"{1 << (index - 5)}*v(count{index})" for index in range(5, COUNT_BITS))

    # The phase is held until the pump is released, and the VCO's drift over the time from
    # there to the first edge is taken out of its start value.
    f_start = float(np.interp(start["vctrl"], [v for v, _ in points], [f for _, f in points]))
    phase0 = -F_REF * t_fb_first - (f_start - F_VCO) / 24 * (t_fb_first - t_release)
    phase0 -= math.floor(phase0)

    lines = [
        "* orange_sweep loop, phase-domain oscillator and divider path",
        f".include {header}",
        f".include {netlist}",
        "",
        *stimulus(figures, vdd, edges, t_release, T_LOGIC_RESET, highs),
        *logic_lines(vvp, vdd, False),
        "",
        "* REFERENCE ALIGNMENT",
        "* The logic stays on ref. Its words change a replica delay earlier than on ref_match, and",
        "* the retime flops still catch them at the same fb fall.",
        "xalign ref rst_div rep_a ref_match rst_release ref_start replica_rst VDD VSS ref_align",
        "xrepa ref_start replica_rst rep_a rep_a_b VDD VSS tspc_div2",
        "xrepb rep_a replica_rst rep_b rep_b_b VDD VSS tspc_div2",
        "xrepc rep_b replica_rst ref_match ref_match_b VDD VSS tspc_div3",
        "Cwire_ref_match ref_match VSS 20f",
        "Cwire_ref_start ref_start VSS 5f",
        f"clogic_clock ref_match VSS {C_LOGIC_CLOCK}",
        "",
        "* LOOP ON TRANSISTORS",
        "xbias en_bias preset2 preset1 preset0 ibias_vco ibias_div2 ibias_pi ibias_out iref_cp vpreset vref_lo "
        "vref_hi VDD VSS bias",
        *(f"rload_{name} {name} VSS {R_BIAS_LOAD}" for name in ("ibias_vco", "ibias_div2", "ibias_pi", "ibias_out")),
        "xpfd ref_match fb rst_pfd up up_b dn dn_b VDD VSS pfd",
        "xcp up up_b dn dn_b vctrl iref_cp vref_lo vref_hi hold preset_en vpreset icp_trim1 icp_trim0 vlow vhigh "
        "VDD VSS cp",
        "xlpf vctrl VSS lpf",
        "Cwire_vctrl vctrl VSS 10f",
        "Cwire_ref ref VSS 10f",
        "",
        "* OSCILLATOR AND DIVIDER PATH",
        f"cvaractor vctrl VSS {figures['c_vco']:.4e}",
        "cphase phase 0 1",
        "rphase phase 0 1e12",
        f"bphase 0 phase i = (1 - v(hold)/{vdd}) * {frequency} / 24",
        f"bcodes codes 0 v = 32*({turns}) + {code_phase}",
        "bcount count 0 v = " + "+".join(f"{1 << index}*v(count{index})" for index in range(COUNT_BITS)),
        f"bfb fb_drive VSS v = {vdd / 2}*(1 + tanh({FB_SHARPNESS}*(cos(6.283185307*({F_REF:.6e}*time + v(phase) "
        f"+ v(codes)/{CODES_PER_FB_CYCLE} - 0.333333333)) + 0.5)))",
        f"rfb fb_drive fb {R_FB}",
        "Cwire_fb fb VSS 20f",
        f"cretime fb VSS {C_RETIME_CLOCKS}",
        "",
        "* START",
        f".ic v(vctrl)={start['vctrl']:.5f} v(xlpf.c1top)={start['c1top']:.5f} v(phase)={phase0:.9f}",
        "",
        "* SOLVER",
        ".option klu",
        "",
        *control(STANDIN_SAVED, TRTOL_STANDIN),
        f"tran {T_STEP_STANDIN / 10:.4e} {t_stop:.6e} 0 {T_STEP_STANDIN:.4e}",
        f"wrdata {save} " + " ".join(STANDIN_SAVED),
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def settling_edges(count: int) -> list:
    return [FIRST_REF + index * T_REF for index in range(count)]


def run_settling(name: str, header: Path, netlist: Path, vvp: Path, vdd: float, figures: dict, law: list,
                 work: Path, initial_error: float, length: float, delay: float):
    matched = settling_edges(SETTLING_START_EDGE + int(length / T_REF) + 3)
    t_loop_start = matched[SETTLING_START_EDGE] + EDGE / 2
    # ref leads by the replica's delay, and an edge that would fall before time zero is left out
    edges = [edge - delay for edge in matched if edge - delay > EDGE]
    t_stop = t_loop_start + length
    deck = work / f"{name}.sp"
    save = work / f"{name}.txt"
    start = {"vctrl": figures["vctrl_lock"], "c1top": figures["vctrl_lock"]}
    standin_deck(deck, header, netlist, vvp, vdd, figures, law, edges, t_loop_start - T_REF / 2,
                 t_loop_start + initial_error, t_stop, start, save)
    run_ngspice(deck)
    data = read_run(save, STANDIN_SAVED)
    check_alignment(data, t_loop_start, delay, vdd, deck)
    return data, t_loop_start, t_stop, cpu_seconds(deck.with_suffix(".log"))


def read_run(save: Path, names: list) -> dict:
    return measure.read_wrdata(str(save), names)


# WHOLE NETLIST RUNS

def transistor_deck(path: Path, header: Path, netlist: Path, vvp: Path, vdd: float, figures: dict,
                    edges: list, far: float) -> None:
    common = vco_char.CM_GUESS * vdd
    vic = figures["vctrl_lock"]
    ports = ("ref fb ref_match vctrl clk_out_p clk_out_n vlow vhigh en_bias en rst_div rst_pfd hold preset_en "
             "band4 band3 band2 band1 band0 preset2 preset1 preset0 icp_trim1 icp_trim0 sel "
             + " ".join(f"wa{index}" for index in reversed(range(10))) + " "
             + " ".join(f"wb{index}" for index in reversed(range(10))) + " VDD VSS")
    lines = [
        "* orange_sweep closed loop",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'coil.spice'}",
        f".include {ROOT / 'spice' / 'orange_sweep_analog.spice'}",
        "",
        *stimulus(figures, vdd, edges, far, T_DIVIDER_RELEASE),
        *logic_lines(vvp, vdd, True),
        "",
        "* DEVICE UNDER TEST",
        f"xdut {ports} orange_sweep_analog",
        f"cload_p clk_out_p VSS {C_LOAD_OUT}",
        f"cload_n clk_out_n VSS {C_LOAD_OUT}",
        f"clogic_clock ref_match VSS {C_LOGIC_CLOCK}",
        "",
        "* START",
        # The tank starts at its oscillating common mode, because a step there reaches the
        # varactors through their coupling caps and detunes the VCO for some 30 ns.
        f".ic v(vctrl)={vic:.4f} v(xdut.xlpf.c1top)={vic:.4f} v(xdut.vco_p)={common + 0.1:.3f} "
        f"v(xdut.vco_n)={common - 0.1:.3f}",
        # code 0: signs low, every weight high
        ".ic v(xdut.sign_i)=0 v(xdut.sign_q)=0 " + " ".join(f"v(xdut.weight{index})={vdd:.2f}" for index in range(8)),
        # The retime flops' first stage floats while fb is held low, so it starts on code 0 too.
        *(f".ic v(xdut.xrt{index}.catch_x)={vdd * (index >= 8):.2f} v(xdut.xrt{index}.catch_y)={vdd * (index < 8):.2f}"
          for index in range(10)),
        "",
        "* SOLVER",
        ".option klu",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def realign(edges: list, t_now: float, t_loop_start: float, count: int, extra: bool, delay: float) -> list:
    """Keeps the ref edges already under way and moves the rest so that ref_match rises at
    t_loop_start, with one more edge in the gap before it when extra is set."""
    kept = [edge for edge in edges if edge <= t_now]
    highs = pulse_highs(edges)[:len(kept)]
    free = max([t_now] + [edge + high + EDGE for edge, high in zip(kept, highs)]) + 0.5e-9
    first = t_loop_start - delay - EDGE / 2
    first -= math.floor((first - free) / T_REF) * T_REF
    inserted = [free] if extra and first - free > 2e-9 else []
    moved = inserted + [first + index * T_REF for index in range(count - len(kept) - len(inserted))]
    # pulses under way keep their width, so the source does not jump when the run goes on
    return kept + moved, highs + pulse_highs(moved)


def run_whole(name: str, header: Path, netlist: Path, vvp: Path, vdd: float, figures: dict, work: Path,
              initial_error: float, length: float, delay: float):
    """One run that stops at the first fb edge, then moves the reference so fb starts late by initial_error."""
    # Before the loop starts the reference runs fast, so the logic's register set-up fits in
    # the VCO's start-up. The PFD is held in reset and the codes stand still meanwhile. The
    # replica cannot follow the fast reference, so ref_match only counts from the slow edges on.
    count = int((T_DIVIDER_RELEASE + (4 + MIN_ALIGN_EDGES) * T_REF + length) / T_REF) + 12
    edges = [FIRST_REF + index * T_REF_FAST for index in range(count)]
    far = 1.0
    deck = work / f"{name}.sp"
    transistor_deck(deck, header, netlist, vvp, vdd, figures, edges, far)
    save = work / f"{name}.txt"
    probe = work / f"{name}_start.txt"
    for path in (save, probe):
        path.unlink(missing_ok=True)
    session = Session(deck)
    session.send(*control(TRANSISTOR_SAVED, TRTOL_TRANSISTOR)[1:], f"stop when time > {T_DIVIDER_RELEASE:.6e}",
                 f"tran {T_STEP:.4e} {far:.3e} 0 {T_STEP:.4e}", "delete all",
                 f"stop when v(fb) > {vdd / 2}", "resume", "delete all",
                 f"wrdata {probe} v(fb)")
    session.wait()

    # SECOND FB EDGE AND VCO FREQUENCY
    # The retime flops start on code 0 and catch code 0 again at the first fb fall, so fb's
    # period is steady from its second edge on.
    data = measure.read_wrdata(str(probe), ["v(fb)"])
    fb_edges = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > T_DIVIDER_RELEASE]
    if fb_edges.size == 0:
        raise SimulationError(f"no fb edge after the divider release in {deck.name}")
    session.send(f"stop when time > {fb_edges[-1] + 0.75 * T_REF:.6e}", "resume", "delete all",
                 f"stop when v(fb) > {vdd / 2}", "resume", "delete all",
                 f"wrdata {probe} v(fb) v(xdut.vco_p) v(xdut.vco_n)")
    session.wait()
    data = measure.read_wrdata(str(probe), ["v(fb)", "v(xdut.vco_p)", "v(xdut.vco_n)"])
    t = data["time"]
    fb_edges = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > T_DIVIDER_RELEASE]
    if fb_edges.size < 2:
        raise SimulationError(f"fb did not rise twice after the divider release in {deck.name}")
    t_first = float(fb_edges[-1])
    window = (max(t_first - T_FREQUENCY_WINDOW, 2e-9), t_first - 0.5e-9)
    f_vco = measure.mean_frequency(t, data["v(xdut.vco_p)"] - data["v(xdut.vco_n)"], 0.0, *window)

    # The first compared edge is the first fb edge to come that leaves the logic set up and in
    # the same update phase as in the stand-in's own runs, after enough slow edges for the
    # replica to align ref_match. The divider release is retimed onto a fast ref rise, and
    # only fb's own edges after it place the start.
    t_now = float(t[-1])
    settling = [edge - delay for edge in settling_edges(SETTLING_START_EDGE + 1) if edge - delay > EDGE]
    parity = setup_edges(settling, settling[-1] + delay + EDGE / 2) % 2
    for periods, extra in [(periods, extra) for periods in range(1, MIN_ALIGN_EDGES + 5) for extra in (False, True)]:
        t_loop_start = t_first + periods * 24 / f_vco - initial_error
        moved, highs = realign(edges, t_now, t_loop_start, count, extra, delay)
        before = setup_edges(moved, t_loop_start)
        slow = len([edge for edge in moved if t_now < edge < t_loop_start - T_REF / 2]) - extra
        if before >= MIN_SETUP_EDGES and before % 2 == parity and slow >= MIN_ALIGN_EDGES:
            break
    else:
        raise SimulationError(f"no loop start after {t_first * 1e9:.2f} ns leaves the logic set up")
    t_release = t_loop_start - T_REF / 2
    t_stop = t_loop_start + length
    chunks = reference_chunks(moved, highs, vdd, t_stop)
    if len(chunks) == 1:
        session.send(f"alter @vref[pwl] = [ {ref_pwl(moved, vdd, highs)} ]",
                     f"alter @v_rst_pfd[pwl] = [ {step_pwl(vdd, 0, t_release)} ]",
                     f"alter @v_hold[pwl] = [ {step_pwl(vdd, 0, t_release)} ]",
                     f"alter @v_run[pwl] = [ {step_pwl(0, vdd, t_release)} ]",
                     f"stop when time > {t_stop:.6e}", "resume",
                     f"wrdata {save} " + " ".join(TRANSISTOR_SAVED))
        session.wait()
    else:
        session.send(f"alter @v_rst_pfd[pwl] = [ {step_pwl(vdd, 0, t_release)} ]",
                     f"alter @v_hold[pwl] = [ {step_pwl(vdd, 0, t_release)} ]",
                     f"alter @v_run[pwl] = [ {step_pwl(0, vdd, t_release)} ]")
        run_chunks(session, chunks)
        session.send(f"wrdata {save} " + " ".join(TRANSISTOR_SAVED))
        session.wait()
    session.close()
    data = read_run(save, TRANSISTOR_SAVED)

    # ngspice refuses a long alter with no error status, so the reference is checked
    check_alignment(data, t_loop_start, delay, vdd, deck)
    run = {"edges": moved, "highs": highs, "t_release": t_release, "f_vco_start": f_vco}
    return data, t_loop_start, t_stop, cpu_seconds(deck.with_suffix(".log")), run


def check_alignment(data: dict, t_loop_start: float, delay: float, vdd: float, deck: Path) -> None:
    """ref_match rises at the loop start, and follows each of the two ref rises before it."""
    t = data["time"]
    matched = measure.crossings(t, data["v(ref_match)"], vdd / 2, "rise")
    first = matched[matched > t_loop_start - T_REF / 4]
    if first.size == 0 or abs(first[0] - t_loop_start) > 0.1e-9:
        raise SimulationError(f"the reference did not move to the loop start in {deck.name}")
    ref_edges = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    ref_edges = ref_edges[(ref_edges > t_loop_start - 2 * T_REF - T_REF / 2) & (ref_edges < t_loop_start)]
    window = matched[(matched > t_loop_start - 2 * T_REF - T_REF / 2) & (matched < t_loop_start + T_REF / 4)]
    if ref_edges.size != 3 or window.size != 3 or np.max(np.abs(window - ref_edges - delay)) > 0.1e-9:
        raise SimulationError(f"ref_match is not aligned with ref before the loop start in {deck.name}")


# FIGURES

def pfd_errors(data: dict, t_loop_start: float, t_stop: float, vdd: float):
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(ref_match)"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    ref_edges = ref_edges[(ref_edges > t_loop_start - T_REF / 4) & (ref_edges < t_stop - T_REF / 4)]
    return measure.phase_error(ref_edges, fb_edges)


def code_steps(t: np.ndarray, codes: np.ndarray, fb_edges: np.ndarray) -> np.ndarray:
    return np.diff(np.round(np.interp(measure.code_read_times(fb_edges, T_REF), t, codes)))


def error_figures(data: dict, t_loop_start: float, t_stop: float, mode: str, vdd: float):
    """Initial error, lock time and the tail's peak error, with the end of the windows."""
    figures = {}
    times, errors = pfd_errors(data, t_loop_start, t_stop, vdd)
    figures["initial_error_ps"] = f"{errors[0] * 1e12:.1f}"

    # The windows end one reference period early, so whole periods bracket them.
    t_end = t_stop - T_REF
    keep = times <= t_end
    times, errors = times[keep], errors[keep]
    lock = measure.lock_time(times, errors, LOCK_LIMIT[mode])
    if lock is not None and lock <= t_end - WINDOW_FREQUENCY:
        figures["lock_ns"] = f"{(lock - t_loop_start) * 1e9:.1f}"
    figures["phase_error_ps"] = f"{measure.peak_abs(times, errors, t_end - WINDOW_PHASE) * 1e12:.1f}"
    return figures, t_end


def settling_figures(data: dict, t_loop_start: float, t_stop: float, mode: str, vdd: float) -> dict:
    t = data["time"]
    figures, t_end = error_figures(data, t_loop_start, t_stop, mode, vdd)

    # The VCO's phase is 3 GHz times time plus 24 times the stand-in's phase in fb cycles.
    phase = np.interp([t_end - WINDOW_FREQUENCY, t_end], t, data["v(phase)"])
    frequency = F_VCO + 24 * (phase[1] - phase[0]) / WINDOW_FREQUENCY
    figures["fout_ppm"] = f"{(frequency / F_VCO - 1) * 1e6:.1f}"
    window = (t >= t_end - WINDOW_FREQUENCY) & (t <= t_end)
    figures["vctrl_final_v"] = f"{float(np.mean(data['v(vctrl)'][window])):.4f}"

    # CODE STEPS AT THE INTERPOLATOR
    if np.max(data["v(count)"]) > (1 << COUNT_BITS) - 32:
        raise SimulationError("the retimed code count ran past its width")
    fb_edges = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    steps = code_steps(t, data["v(count)"], fb_edges[fb_edges > t_loop_start - T_REF])
    figures["code_step_max"] = f"{int(np.max(steps)):d}"
    early = fb_edges[(fb_edges > t_loop_start) & (fb_edges < t_loop_start + 4 * T_REF)]
    figures["codes_first_4_cycles"] = f"{int(round(np.interp(early[-1], t, data['v(count)']))):d}"
    return figures


def tank_figures(data: dict, t_loop_start: float, t_stop: float, mode: str, vdd: float) -> dict:
    """The settling figures of a run with a real oscillator, fout counted on the tank itself."""
    t = data["time"]
    figures, t_end = error_figures(data, t_loop_start, t_stop, mode, vdd)
    differential = data["v(xdut.vco_p)"] - data["v(xdut.vco_n)"]
    frequency = measure.mean_frequency(t, differential, 0.0, t_end - WINDOW_FREQUENCY, t_end)
    figures["fout_ppm"] = f"{(frequency / F_VCO - 1) * 1e6:.1f}"
    window = (t >= t_end - WINDOW_FREQUENCY) & (t <= t_end)
    figures["vctrl_final_v"] = f"{float(np.mean(data['v(vctrl)'][window])):.4f}"
    return figures


def transistor_figures(data: dict, t_loop_start: float, t_stop: float, vdd: float) -> dict:
    t = data["time"]
    times, errors = pfd_errors(data, t_loop_start, t_stop, vdd)
    fb_edges = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    fb_edges = fb_edges[(fb_edges > times[0] - T_REF / 2) & (fb_edges < t_stop)]

    # VCO CYCLES PER FB PERIOD
    # codes[k] is the word that made fb edge k, applied by the retime flops on the rise before.
    read = measure.code_read_times(fb_edges, T_REF)
    levels = np.array([np.interp(read, t, data[f"v({line})"]) for line in PI_LINES]) > vdd / 2
    codes = measure.unwrap_codes(measure.decode_pi_words(levels[0], levels[1], levels[2:].T))
    vco_edges = measure.crossings(t, data["v(xdut.vco_p)"] - data["v(xdut.vco_n)"], 0.0, "rise")
    cycles = measure.cycles_between(vco_edges, fb_edges)
    count_error = measure.count_error(cycles, np.diff(codes))
    worst = float(np.max(np.abs(count_error)))
    for index, (start, advance, error) in enumerate(zip(fb_edges, np.diff(codes), count_error)):
        print(f"transistor period {index:2d} at {start * 1e9:7.2f} ns: advance {int(advance):2d} codes, "
              f"count error {error:+.3f} cycles")

    # CORRECTION ON THE PFD ERROR
    # The modulator's own advance is taken out of the error, leaving the phase that the VCO's
    # frequency has gained, which the loop must shrink.
    paired = np.searchsorted(fb_edges, times + errors - 1e-12)
    paired = np.clip(paired, 0, fb_edges.size - 1)
    advanced = codes[paired] - codes[0]
    residual = measure.modulator_free_error(times, errors, advanced, F_TARGET, T_REF)
    # The integral state is judged on C1's top plate, because vctrl itself carries some 60 mV of
    # pump ripple and its value at a ref edge can read either sign.
    c1top = data["v(xdut.xlpf.c1top)"]
    rise = float(np.interp(times[-1], t, c1top) - np.interp(times[0], t, c1top))
    shrunk = np.mean(np.abs(residual[-3:])) < SHRINK_FACTOR * abs(residual[0])
    power = measure.mean_power(t, data["i(vdd)"], vdd, t_stop - T_REF / 4 - POWER_CYCLES * T_REF,
                               t_stop - T_REF / 4)
    return {
        "transistor_count_error": f"{round(worst):d}",
        "transistor_count_residual": f"{worst:.3f}",
        "transistor_landing_codes": f"{measure.landing_codes(count_error):.2f}",
        "transistor_periods": f"{cycles.size:d}",
        "transistor_codes_advanced": f"{int(codes[-1] - codes[0]):d}",
        "transistor_correction": "1" if (np.sign(rise) == np.sign(errors[0]) != 0 and shrunk) else "0",
        "transistor_error_first_ps": f"{errors[0] * 1e12:.1f}",
        "transistor_error_last_ps": f"{errors[-1] * 1e12:.1f}",
        "transistor_residual_last_ps": f"{np.mean(residual[-3:]) * 1e12:.1f}",
        "transistor_c1_rise_mv": f"{rise * 1e3:.2f}",
        "power_mw": f"{power * 1e3:.3f}",
    }


# IDEAL LINEAR LOOP

def ideal_loop(times: np.ndarray, codes_at: np.ndarray, c2: float, kvco: float, initial_error: float,
               length: float, pump: float = I_PUMP, step: float = 2e-12):
    """Charge-pump loop with the drawn filter, the nominal pump and the measured gain; fb's phase in
    cycles moves by the VCO and by the codes that the settling run loaded."""
    n = int(length / step)
    v1 = v2 = 0.0
    phase = -F_REF * initial_error
    up = down = False
    ref_next = 0.0
    ref_count = 0
    fb_next = None
    ref_times, errors = [], []
    last_fb = None
    pending = None
    code_index = 0
    code = 0.0
    for index in range(n):
        now = index * step
        while code_index < times.size and times[code_index] <= now:
            code = codes_at[code_index]
            code_index += 1
        current = pump * ((1.0 if up else 0.0) - (1.0 if down else 0.0))
        v2 += step * (current - (v2 - v1) / R_FILTER) / c2
        v1 += step * (v2 - v1) / (R_FILTER * C1_FILTER)
        phase += step * (F_TARGET - F_VCO + kvco * v2) / 24
        x = F_REF * (now + step) + phase + code / CODES_PER_FB_CYCLE
        if last_fb is not None and math.floor(x) > math.floor(last_fb):
            fb_time = now + step * (math.floor(x) - last_fb) / (x - last_fb)
            down = True
            if pending is not None:
                ref_times.append(pending)
                errors.append(fb_time - pending)
                pending = None
            else:
                fb_next = fb_time
        last_fb = x
        if now + step > ref_next >= now:
            up = True
            if fb_next is not None and ref_next - fb_next < T_REF / 2:
                ref_times.append(ref_next)
                errors.append(fb_next - ref_next)
                fb_next = None
            else:
                pending = ref_next
            ref_count += 1
            ref_next = ref_count * T_REF
        if up and down:
            up = down = False
    return np.array(ref_times), np.array(errors)


def ideal_comparison(data: dict, t_loop_start: float, t_stop: float, vdd: float, figures: dict,
                     pump: float = I_PUMP, name: str = "ideal") -> dict:
    times, errors = pfd_errors(data, t_loop_start, t_stop, vdd)
    t = data["time"]
    fb_edges = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > t_loop_start]
    # The stand-in's codes move just after an fb rise and make the next one, so they are read
    # mid-period and placed half a period before the edge they make.
    codes = np.round(np.interp(measure.code_read_times(fb_edges, T_REF), t, data["v(codes)"]))
    changes = fb_edges - T_REF / 2 - t_loop_start
    ideal_times, ideal_errors = ideal_loop(changes, codes, C2_FILTER + figures["c_vco"], figures["kvco"],
                                           errors[0], min(t_stop - t_loop_start, 1.2e-6), pump)
    count = min(ideal_errors.size, errors.size)
    gap = errors[:count] - ideal_errors[:count]
    offset = times[:count] - times[0]
    early = (offset > T_REF / 2) & (offset < 200e-9)
    tail = offset > 1e-6
    result = {f"{name}_gap_early_pct": f"{100 * np.max(np.abs(gap[early])) / abs(errors[0]):.1f}"}
    if np.any(tail):
        result[f"{name}_gap_tail_ps"] = f"{np.max(np.abs(gap[tail])) * 1e12:.1f}"
    return result, (offset, errors[:count], ideal_errors[:count])


def pump_charge_ratio(data: dict, t_loop_start: float, t_stop: float, vdd: float, figures: dict,
                      cycles: int = 10) -> float:
    """Charge that reached the drawn filter in each of the first cycles, over Icp times the PFD error."""
    times, errors = pfd_errors(data, t_loop_start, t_stop, vdd)
    c2 = C2_FILTER + figures["c_vco"] + 20e-15
    charge = C1_FILTER * data["v(xlpf.c1top)"] + c2 * data["v(vctrl)"]
    # taken half a nanosecond before each ref edge, when the pump is off
    sampled = np.interp(times[:cycles + 1] - 0.5e-9, data["time"], charge)
    return float(np.sum(np.diff(sampled)) / (I_PUMP * np.sum(errors[:cycles])))


# STAND-IN CHECK

def run_standin_check(header: Path, netlist: Path, vvp: Path, vdd: float, figures: dict, law: list, work: Path,
                      whole: dict, transistor: dict, t_loop_start: float, t_stop: float):
    t = whole["time"]
    fb_edges = measure.crossings(t, whole["v(fb)"], vdd / 2, "rise")
    fb_edges = fb_edges[(fb_edges > t_loop_start - T_REF / 2) & (fb_edges < t_stop)]
    t_release = transistor["t_release"]
    start = {"vctrl": float(np.interp(t_release, t, whole["v(vctrl)"])),
             "c1top": float(np.interp(t_release, t, whole["v(xdut.xlpf.c1top)"]))}
    deck = work / "standin_check.sp"
    save = work / "standin_check.txt"
    standin_deck(deck, header, netlist, vvp, vdd, figures, law, transistor["edges"], t_release,
                 float(fb_edges[0]), t_stop, start, save, transistor["highs"])
    run_ngspice(deck)
    data = read_run(save, STANDIN_SAVED)
    standin_edges = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    standin_edges = standin_edges[standin_edges > t_loop_start - T_REF / 2][:fb_edges.size]
    if standin_edges.size != fb_edges.size:
        raise SimulationError(f"the stand-in gave {standin_edges.size} fb edges against {fb_edges.size}")
    difference = standin_edges - fb_edges
    return {"standin_error_ps": f"{np.max(np.abs(difference)) * 1e12:.1f}",
            "standin_cpu_s": f"{cpu_seconds(deck.with_suffix('.log')):.0f}"}


# MODEL

def model_comparison(data: dict, t_loop_start: float, t_stop: float, vdd: float, figures: dict, mode: str,
                     work: Path, given: dict) -> dict:
    """Runs the model's step response from the settling run's start when the model runner exists.
    given holds the parameter runs that this bench has already made at the corner."""
    try:
        model_run = importlib.import_module("orange_sweep.model_run")
        model_params = importlib.import_module("orange_sweep.model_params")
    except ImportError as error:
        print(f"loop bench: no model to compare ({error})", file=sys.stderr)
        return {}
    usage = {}
    params = model_params.measure_parameters(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                                             vdd, work / "model", usage=usage,
                                             measurements=model_params.STEP_RESPONSE, given=given)
    times, errors = pfd_errors(data, t_loop_start, t_stop, vdd)
    # The settling run starts at F_TARGET on the vco bench's curve. The model's staircase table
    # reads 1 to 4 MHz lower, so the model starts where its own table gives F_TARGET, because
    # at the settling run's vctrl it would see a frequency step on top of the phase step.
    vctrl_start = model_run.lock_vctrl(model_run.check_folder(params)["vco"], figures["band"], F_TARGET)
    model_times, model_errors = model_run.step_response(params, work / "model", mode, float(errors[0]),
                                                         vctrl_start, figures["band"],
                                                         float(times[-1] - times[0]))
    model_times = np.asarray(model_times)
    model_errors = np.asarray(model_errors)
    offset = times - times[0]
    inside = offset <= model_times[-1] - model_times[0]
    expected = np.interp(offset[inside], model_times - model_times[0], model_errors)
    gap = np.max(np.abs(errors[inside] - expected))
    figures = {"model_error_pct": f"{100 * gap / abs(errors[0]):.1f}",
               "model_vctrl_start_v": f"{vctrl_start:.4f}",
               "model_params_cpu_s": f"{sum(usage.values()):.0f}"}
    figures.update({f"model_params_cpu_s_{name}": f"{seconds:.0f}" for name, seconds in usage.items()})
    return figures


# MAIN

def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--mode", choices=["pi", "fallback"], required=True)
    args = parser.parse_args()

    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "loop")) / args.mode
    vdd = float(os.environ["SIGNOFF_VDD"])
    work.mkdir(parents=True, exist_ok=True)
    started = time.time()

    # BLOCK FIGURES AND RUNS
    # The transistor run needs only the band and the lock point, so it starts before the
    # interpolator law is in.
    with ThreadPoolExecutor(max_workers=3) as pool:
        band_job = pool.submit(band_figures, header, netlist, work, vdd)
        law_job = pool.submit(pi_law, header, netlist, work)
        align_job = pool.submit(reference_alignment, header, netlist, vdd, work)
        vvp = logic_vvp(args.mode, work)
        figures = band_job.result()
        alignment = align_job.result()
        delay = {name: value for name, value, _ in alignment}["ref_rise_delay_s"]
        transistor_job = pool.submit(run_whole, "transistor", header, netlist, vvp, vdd, figures, work,
                                     TRANSISTOR_ERROR, TRANSISTOR_CYCLES * T_REF + T_REF / 2, delay)
        print(f"kvco_mhz_v = {figures['kvco'] / 1e6:.2f}")
        print(f"vctrl_lock_v = {figures['vctrl_lock']:.4f}")
        print(f"c_vco_ff = {figures['c_vco'] * 1e15:.1f}")
        print(f"band = {figures['band']}")
        phases = law_job.result()
        law = code_law(phases)
        print(f"ref_match_delay_ns = {delay * 1e9:.3f}")
        print(f"pi_law_worst_codes = {max(abs(value - code) for code, value in enumerate(law)):.3f}")
        print(f"pi_law_cpu_s = {model_params.CPU_SECONDS[work / 'pi' / 'pi.sp']:.0f}")
        settling_job = pool.submit(run_settling, "settling", header, netlist, vvp, vdd, figures, law, work,
                                   INITIAL_ERROR, RUN_LENGTH, delay)

        settling, t_start, t_stop, settling_cpu = settling_job.result()
        for name, value in settling_figures(settling, t_start, t_stop, args.mode, vdd).items():
            print(f"{name} = {value}")
        print(f"settling_cpu_s = {settling_cpu:.0f}")
        # The ideal loop is run with the nominal pump, and again with the charge the pump really
        # delivered in the first cycles.
        ratio = pump_charge_ratio(settling, t_start, t_stop, vdd, figures)
        print(f"pump_charge_ratio = {ratio:.3f}")
        for pump, label in ((I_PUMP, "ideal"), (ratio * I_PUMP, "ideal_delivered")):
            for name, value in ideal_comparison(settling, t_start, t_stop, vdd, figures, pump, label)[0].items():
                print(f"{name} = {value}")
        if args.mode == "pi":
            # A model that cannot run leaves model_error_pct unprinted, so its row fails, while
            # the loop's own figures still stand. Only the first line of the error is printed,
            # because signoff fails the whole bench on the FATAL that a vvp log line carries.
            try:
                given = {"pi_table": phases, "reference_alignment": alignment, "vctrl_load": figures["c_vco"]}
                model = model_comparison(settling, t_start, t_stop, vdd, figures, args.mode, work, given)
            except Exception as error:  # noqa: BLE001
                print(f"loop bench: the model comparison failed: {str(error).splitlines()[0]}", file=sys.stderr)
                model = {}
            for name, value in model.items():
                print(f"{name} = {value}")

        whole, w_start, w_stop, transistor_cpu, transistor = transistor_job.result()
        print(f"transistor_fvco_start_mhz = {transistor['f_vco_start'] / 1e6:.2f}")
        for name, value in transistor_figures(whole, w_start, w_stop, vdd).items():
            print(f"{name} = {value}")
        print(f"transistor_cpu_s = {transistor_cpu:.0f}")
        for name, value in run_standin_check(header, netlist, vvp, vdd, figures, law, work, whole, transistor,
                                             w_start, w_stop).items():
            print(f"{name} = {value}")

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
