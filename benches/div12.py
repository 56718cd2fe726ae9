#!/usr/bin/env python3

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from orange_sweep import measure  # noqa: E402

CELLS = ["bias", "div2", "pi", "cml2cmos", "tspc_div2", "tspc_div3", "retime", "pfd"]
FAILURE = re.compile(r"^.*(\berror\b|Timestep too small|simulation\(s\) aborted|no such vector|"
                     r"Too (few|many) parameters).*$", re.M | re.I)

F_VCO = 3.0e9
VCO_AMPLITUDE = 0.3         # per side, as on the pi bench
VCO_COMMON = 0.6            # of vdd, the tank's oscillating common mode
R_VCO = 100
T_STEP = 20e-12
T_RELEASE = 8e-9
LATENCY = 0.75e-9          # release to the first fb rise, 0.45 to 1.05 ns at tt
CYCLES_NOMINAL = 24
CODES_PER_CYCLE = 16
LANDINGS = 16

# WORD SCHEDULE
# One entry per update (two fb periods): (step, fallback). The halves are those of the code
# sequencer: step 4 gives 2 and 2, and step 8, which PI mode never asks for, two 4-code halves.
# Entering fallback from code 20 moves 4 codes to the quadrature phase. Step 16 in fallback
# gives one 8-code half-step on every fb fall, each at its own landing delay.
SCHEDULE = ([(0, 0)]
            + [(4, 0), (4, 0), (8, 0), (4, 0)]
            + [(0, 1)]
            + [(16, 1)] * (LANDINGS // 2))
T_SETTLE = 4 / 3 * 1e-9     # words change this long after the predicted fb rise, landings after the fall
T_FB_HIGH = 16 / F_VCO      # 8 of the 12 PI cycles
T_REF = CYCLES_NOMINAL / F_VCO

# RETIME SET-UP
# A bisection of the data lead before the clock fall, with a rising and a falling data edge in
# each run, so the result is the worse of the two.
SETUP_STEPS = 8
SETUP_EARLY = 1.0e-9
SETUP_LATE = -0.4e-9
SETUP_GROWTH = 1.1          # clock-to-q may grow by 10 %
T_SETUP_FIRST = 1e-9       # a first fall sets both cells to their starting data
T_SETUP_FALL = 9e-9
T_SETUP_STOP = 13.5e-9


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
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    text = netlist.read_text()
    found = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
    missing = [name for name in CELLS if name not in found]
    if missing:
        raise BenchError(f"{netlist} has no subcircuit {', '.join(missing)}")
    return dict(header=Path(os.environ["SIGNOFF_HEADER"]).resolve(), netlist=netlist,
                workdir=workdir, vdd=float(os.environ["SIGNOFF_VDD"]))


# WORDS
# The words follow rtl/code_sequencer.sv and rtl/pi_decode.sv. An update registers word_a and
# word_b on the ref edge where sel rises, and the retime flops catch word_a on the fb fall while
# sel is high and word_b on the next one. Each word reaches the PI on the fb rise after it is
# caught.

def decode(code):
    """{sign_i, sign_q, weight7..weight0} of a code, as rtl/pi_decode.sv."""
    quadrant, offset = divmod(code % 32, 8)
    odd = quadrant & 1
    level = offset if odd else 8 - offset
    return [(quadrant >> 1) ^ odd, quadrant >> 1] + [0] * (8 - level) + [1] * level


def sequence(schedule):
    """Codes loaded on successive fb falls, two for each update."""
    code = 0
    loaded = []
    for step, fallback in schedule:
        advance = step
        if fallback and code % 8:
            advance = 4 if code % 8 <= 4 else 8 - code % 8
        half_a = (advance + 1) >> 1
        half_b = advance >> 1
        loaded += [(code + half_a) % 32, (code + half_a + half_b) % 32]
        code = (code + advance) % 32
    return loaded


def timeline(schedule, t_first, f_vco):
    """Predicted fb rises and the codes that the schedule loads. A code caught on the fall in
    period k is applied on the next rise and shortens period k + 1, so there are two more rises
    than codes."""
    loaded = sequence(schedule)
    applied = [0, 0] + loaded
    rises = [t_first]
    for before, after in zip(applied[:-1], applied[1:]):
        advance = (after - before) % 32
        rises.append(rises[-1] + (CYCLES_NOMINAL - advance / CODES_PER_CYCLE) / f_vco)
    return rises, loaded


def pwl(points, vdd, t_edge=50e-12):
    """PWL text for (time, bit) changes, starting from the first bit."""
    level = points[0][1]
    text = [f"0 {level * vdd:g}"]
    for moment, bit in points[1:]:
        if bit != level:
            text.append(f"{moment:.5e} {level * vdd:g} {moment + t_edge:.5e} {bit * vdd:g}")
            level = bit
    return "pwl(" + " ".join(text) + ")"


def stimulus(schedule, t_first, vdd):
    """Sources for sel, word_a, word_b and the landing code, and their change times."""
    rises, codes = timeline(schedule, t_first, F_VCO)
    changes = [rise + T_SETTLE for rise in rises[:len(codes)]]
    # The landing code of a word is set while fb is low after the fall that catches it.
    landings = [change + T_FB_HIGH for change in changes]
    words = [decode(code) for code in codes]
    sel = [(0, 0)] + [(changes[2 * k], 1) for k in range(len(schedule))] \
        + [(changes[2 * k + 1], 0) for k in range(len(schedule))]
    sel.sort()
    word_a = {bit: [(0, decode(0)[bit])] for bit in range(10)}
    word_b = {bit: [(0, decode(0)[bit])] for bit in range(10)}
    for k in range(len(schedule)):
        for bit in range(10):
            word_a[bit].append((changes[2 * k], words[2 * k][bit]))
            word_b[bit].append((changes[2 * k], words[2 * k + 1][bit]))
    landing = [(0, 0)] + [(moment, index % LANDINGS) for index, moment in enumerate(landings)]
    lines = [f"vsel sel_drv 0 {pwl(sel, vdd)}", "rsel sel_drv sel 1k"]
    for position, net in enumerate(WORD_NETS):
        index = 9 - position
        lines += [f"vwa{index} wa{index}_drv 0 {pwl(word_a[position], vdd)}",
                  f"rwa{index} wa{index}_drv wa{index} 1k",
                  f"vwb{index} wb{index}_drv 0 {pwl(word_b[position], vdd)}",
                  f"rwb{index} wb{index}_drv wb{index} 1k"]
    for bit in range(4):
        points = [(moment, (value >> bit) & 1) for moment, value in landing]
        inverse = [(moment, 1 - value) for moment, value in points]
        lines += [f"vlanding{bit} landing{bit} 0 {pwl(points, vdd)}",
                  f"vlanding_b{bit} landing_b{bit} 0 {pwl(inverse, vdd)}"]
    return lines, (changes, landings), rises


# DECK

WORD_NETS = ["sign_i", "sign_q"] + [f"weight{index}" for index in reversed(range(8))]


def fet(name, drain, gate, source, body, kind, width, length=0.15):
    model = "sky130_fd_pr__pfet_01v8" if kind == "p" else "sky130_fd_pr__nfet_01v8"
    return f"x{name} {drain} {gate} {source} {body} {model} W={width} L={length}"


def landing_delay(vdd):
    lines = [
        "* LANDING DELAY",
        "* The retime clock is fb with its rise delayed by an RC whose capacitance is set by the",
        "* landing code, so the 8-code steps land at 16 points across the 1.5 GHz cycle. The fall",
        "* is not delayed, and the code changes while fb is low, with every capacitor at ground.",
        fet("mland_ip", "fb_b", "fb", "VDD", "VDD", "p", 1),
        fet("mland_in", "fb_b", "fb", "0", "0", "n", 0.5),
        fet("mland_up", "land_x", "fb_b", "VDD", "VDD", "p", 4),
        fet("mland_dn", "land_rc", "fb_b", "0", "0", "n", 2),
        "xland_r land_x land_rc 0 sky130_fd_pr__res_xhigh_po W=0.35 L=1.0",
    ]
    # 10, 20, 40, 80 fF of MIM at about 2 fF per square micron
    for bit, side in enumerate((2.2, 3.2, 4.5, 6.3)):
        lines += [
            fet(f"mland_tn{bit}", "land_rc", f"landing{bit}", f"land_c{bit}", "0", "n", 2),
            fet(f"mland_tp{bit}", "land_rc", f"landing_b{bit}", f"land_c{bit}", "VDD", "p", 4),
            f"xland_c{bit} land_c{bit} 0 sky130_fd_pr__cap_mim_m3_1 W={side} L={side} MF=1",
        ]
    lines += [
        fet("mland_bp", "land_buf", "land_rc", "VDD", "VDD", "p", 1),
        fet("mland_bn", "land_buf", "land_rc", "0", "0", "n", 0.5),
        fet("mland_cp", "rt_clk", "land_buf", "VDD", "VDD", "p", 4),
        fet("mland_cn", "rt_clk", "land_buf", "0", "0", "n", 2),
        "* At ff, 1.71 V and 125 C the operating point found land_x at 9 V through gmin stepping,",
        "* so rt_clk never toggled. The stage starts discharged, as it is while fb is low.",
        ".ic v(land_x)=0 v(land_rc)=0 " + " ".join(f"v(land_c{bit})=0" for bit in range(4)),
    ]
    return lines


def retime_start(vdd, prefix):
    """Initial state of the retime flops' first stage for code 0. Its evaluation nodes float
    while fb is held low, and the operating point would leave them wherever leakage puts them."""
    lines = ["* first flop of each retime cell holding code 0"]
    for index in range(10):
        data = 0 if index >= 8 else 1
        lines.append(f".ic v({prefix}xrt{index}.catch_x)={(1 - data) * vdd:.2f} "
                     f"v({prefix}xrt{index}.catch_y)={data * vdd:.2f}")
    return lines


def deck_lines(env, sources, t_stop, save):
    vdd = env["vdd"]
    ports_pi = " ".join(WORD_NETS)
    lines = [
        "* div12 chain with retimed code words",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        "",
        "* SUPPLY",
        "vdd VDD 0 {vdd}",
        "",
        "* VCO SOURCE",
        f"vvco_p vco_src_p 0 sin({VCO_COMMON * vdd:.3f} {VCO_AMPLITUDE} {F_VCO:.6e} 0 0 0)",
        f"vvco_n vco_src_n 0 sin({VCO_COMMON * vdd:.3f} {VCO_AMPLITUDE} {F_VCO:.6e} 0 0 180)",
        f"rvco_p vco_src_p vco_p {R_VCO}",
        f"rvco_n vco_src_n vco_n {R_VCO}",
        "",
        "* BIAS",
        "xbias VDD 0 0 VDD ibias_vco ibias_div2 ibias_pi ibias_out iref_cp vpreset vref_lo vref_hi VDD 0 bias",
        *(f"xbias_load_{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1"
          for name in ("ibias_vco", "ibias_out", "iref_cp")),
        "",
        "* CONTROLS",
        "ven en_src 0 {vdd}",
        "ren en_src en 1k",
        f"vrst rst_src 0 pwl(0 {{vdd}} {T_RELEASE:.4e} {{vdd}} {T_RELEASE + 50e-12:.4e} 0)",
        "rrst rst_src rst_div 1k",
        "vref ref 0 0",
        "vrst_pfd rst_pfd 0 {vdd}",
        "",
        "* CHAIN",
        "xdiv2 vco_p vco_n i_p i_n q_p q_n ibias_div2 en VDD 0 div2",
        f"xpi i_p i_n q_p q_n {ports_pi} pi_p pi_n ibias_pi VDD 0 pi",
        "xc2c pi_p pi_n pi_clk en VDD 0 cml2cmos",
        "xdiva pi_clk rst_div div_a div_a_b VDD 0 tspc_div2",
        "xdivb div_a rst_div div_b div_b_b VDD 0 tspc_div2",
        "xdivc div_b rst_div fb fb_b VDD 0 tspc_div3",
        "xpfd ref fb rst_pfd up up_b dn dn_b VDD 0 pfd",
        "",
        "* ROUTING LOADS, AS IN THE ANALOG TOP LEVEL",
        "Cwire_fb fb 0 20f",
        "Cwire_vco_p vco_p 0 10f",
        "Cwire_vco_n vco_n 0 10f",
        "Cwire_i_p i_p 0 5f",
        "Cwire_i_n i_n 0 5f",
        "Cwire_q_p q_p 0 5f",
        "Cwire_q_n q_n 0 5f",
        "Cwire_pi_clk pi_clk 0 5f",
        "",
        *landing_delay(vdd),
        "",
        "* RETIME FLOPS",
    ]
    for index, net in zip(reversed(range(10)), WORD_NETS):
        lines.append(f"xrt{index} wa{index} wb{index} sel rt_clk {net} VDD 0 retime")
    lines += [
        "",
        "* LOGIC",
        "* The logic's flops drive the retime inputs through 1 kohm with 50 ps edges.",
        *sources,
    ]
    lines += [
        "",
        "* START",
        "* The divider ring has a balanced DC solution, so a short current pulse starts it.",
        "ikick 0 i_p pulse(0 200u 10p 10p 10p 100p)",
        "* initial code 0: signs low, every weight high",
        ".ic " + " ".join(f"v({net})=0" for net in WORD_NETS[:2]) + " "
        + " ".join(f"v({net})={vdd:.2f}" for net in WORD_NETS[2:]),
        *retime_start(vdd, ""),
        "",
        "* KLU takes a quarter off the run time of this deck.",
        ".option klu",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "save " + " ".join(f"v({net})" for net in ["fb", "pi_p", "pi_n", "pi_clk", "rt_clk"] + WORD_NETS),
        f"tran {T_STEP:.3e} {t_stop:.6e} 0 {T_STEP:.3e}",
        f"wrdata {save} " + " ".join(f"v({net})" for net in ["fb", "pi_p", "pi_n", "pi_clk", "rt_clk"] + WORD_NETS),
        ".endc",
        ".end",
    ]
    return lines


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


# WORDS AND COUNTS

def word_code(bits):
    """Code 0..31 of a retimed word {sign_i, sign_q, weight7..weight0}, or None if not a code."""
    sign_i, sign_q, weights = bits[0], bits[1], bits[2:]
    level = sum(weights)
    if list(weights) != [0] * (8 - level) + [1] * level:
        return None
    odd = sign_i ^ sign_q
    if odd:
        if level > 7:
            return None
        offset = level
    else:
        if level < 1:
            return None
        offset = 8 - level
    return 16 * sign_q + 8 * odd + offset


def period_counts(rises, codes, f_vco):
    """VCO cycles in each fb period against 24 less a sixteenth of the codes advanced in it.

    rises are the fb rising edges, codes[k] the retimed code held just before rises[k], or None
    where the word was not a code. Returns the advance, the error in VCO cycles and the lost
    (positive) or extra 1.5 GHz edges of each period rises[k] to rises[k + 1], with NaN and 0
    where a code is missing."""
    rises = np.asarray(rises, dtype=float)
    if rises.size < 2 or len(codes) != rises.size or np.any(np.diff(rises) <= 0):
        raise ValueError("need increasing fb rises and one code for each")
    if all(code is None for code in codes):
        raise ValueError("no retimed word is a code")
    advance = np.array([np.nan if None in (codes[k], codes[k + 1]) else (codes[k + 1] - codes[k]) % 32
                        for k in range(rises.size - 1)])
    cycles = np.diff(rises) * f_vco
    error = cycles - (CYCLES_NOMINAL - advance / CODES_PER_CYCLE)
    edges = np.where(np.isnan(error), 0, np.rint(np.nan_to_num(error) / 2)).astype(int)
    return advance, error, edges


def landing_gap(phases):
    """Largest circular gap between landing phases, in cycles."""
    phases = np.sort(np.mod(np.asarray(phases, dtype=float), 1.0))
    if phases.size == 0:
        raise ValueError("no landing")
    gaps = np.diff(np.concatenate((phases, [phases[0] + 1.0])))
    return float(np.max(gaps))


def figures(data, vdd, changes):
    t = data["time"]
    level = vdd / 2
    rises = measure.crossings(t, data["v(fb)"], level, "rise")
    falls = measure.crossings(t, data["v(fb)"], level, "fall")
    rises = rises[rises > T_RELEASE]
    falls = falls[falls > T_RELEASE]
    if rises.size < 3:
        raise BenchError(f"only {rises.size} fb rises after the release")

    # code that made each fb rise, read mid-period after the rise that applied it
    codes = []
    for sample in measure.code_read_times(rises, T_REF):
        bits = [int(np.interp(sample, t, data[f"v({net})"]) > level) for net in WORD_NETS]
        codes.append(word_code(bits))

    # The first period follows the release.
    advance, error, edges = period_counts(rises[1:], codes[1:], F_VCO)
    starts = rises[1:-1]

    # Every fb fall must be clear of the word and select changes. A landing code changes while
    # fb is low, and must be clear of both fb edges.
    words, landings = (np.asarray(moments) for moments in changes)
    caught = falls[falls < rises[-1]]
    margin = min(float(np.min(np.abs(words - fall))) for fall in caught)
    edges_fb = np.concatenate((rises, caught))
    landing_margin = min(float(np.min(np.abs(landings - edge))) for edge in edges_fb)

    # LANDING POINTS OF THE 8-CODE STEPS
    # A step is applied on the fb rise that starts its period. The landing is the first word
    # line that switches after that rise, against the last rising zero crossing of the
    # interpolator output before it.
    t_pi = 2 / F_VCO
    output = measure.crossings(t, data["v(pi_p)"] - data["v(pi_n)"], 0.0, "rise")
    lines = [measure.crossings(t, data[f"v({net})"], level, "both") for net in WORD_NETS]
    phases = []
    for start, step in zip(starts, advance):
        if step != 8:
            continue
        switched = [edge[edge > start][0] for edge in lines if np.any(edge > start)]
        before = output[output < start]
        if not switched or before.size == 0:
            raise BenchError(f"no word change or no output crossing near {start * 1e9:.2f} ns")
        phases.append(((min(switched) - before[-1]) / t_pi) % 1.0)

    for start, step, cycles, lost in zip(starts, advance, error, edges):
        print(f"period at {start * 1e9:7.2f} ns: advance {step:4.0f} codes, "
              f"error {cycles:+.3f} cycles, {lost:+d} edges")
    print("landing phases: " + " ".join(f"{phase:.3f}" for phase in sorted(phases)))
    # A period whose word is not a code cannot be judged, and leaves landing_codes unprinted.
    landing = None if np.any(np.isnan(error)) else measure.landing_codes(error)
    return {
        "landing_codes": landing,
        "fb_fall_edge_s": fall_time(t, data["v(fb)"], vdd, falls[falls > rises[1]]),
        "eight_code_steps": len(phases),
        "pi_steps": int(np.sum((advance > 0) & (advance < 8))),
        "count_error_max_cycles": float(np.nanmax(np.abs(error))),
        "unread_periods": int(np.sum(np.isnan(error))),
        "edge_errors": int(np.sum(np.abs(edges))),
        "landing_gap_cycles": landing_gap(phases) if phases else 1.0,
        "stimulus_margin_ns": margin * 1e9,
        "landing_margin_ns": landing_margin * 1e9,
    }


def fall_time(t, v, vdd, falls):
    """Mean 10 to 90 % time of the given fb falls."""
    upper = measure.crossings(t, v, 0.9 * vdd, "fall")
    lower = measure.crossings(t, v, 0.1 * vdd, "fall")
    times = []
    for fall in falls:
        before, after = upper[upper < fall], lower[lower > fall]
        if before.size == 0 or after.size == 0 or after[0] - before[-1] > 1e-9:
            raise BenchError(f"the fb fall at {fall * 1e9:.2f} ns does not swing rail to rail")
        times.append(after[0] - before[-1])
    if not times:
        raise BenchError("no fb fall to take the clock edge from")
    return float(np.mean(times))


# RETIME SET-UP

def setup_deck(env, lead, edge, save):
    """One retime cell with a rising and one with a falling data edge, lead before the clock
    fall, each loaded by a PI control input. The clock has fb's own fall time."""
    vdd = env["vdd"]
    ramp = edge / 0.8
    low = T_REF - T_FB_HIGH
    points = [(0, 1)]
    for moment in (T_SETUP_FIRST, T_SETUP_FALL):
        points += [(moment - ramp / 2, 1), (moment + ramp / 2, 0), (moment + low, 0), (moment + low + ramp, 1)]
    clock = "pwl(" + " ".join(f"{moment:.5e} {level * vdd:g}" for moment, level in points) + ")"
    data_at = T_SETUP_FALL - lead - 25e-12
    lines = [
        "* retime set-up against the fb fall",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        "",
        "vdd VDD 0 {vdd}",
        f"vclk clk_src 0 {clock}",
        "rclk clk_src clk 100",
        "Cwire_clk clk 0 20f",
        "vsel sel 0 {vdd}",
        "",
        "* The logic's flops drive the data through 1 kohm with 50 ps edges.",
        f"vup up_src 0 pwl(0 0 {data_at:.5e} 0 {data_at + 50e-12:.5e} {vdd:g})",
        "rup up_src up 1k",
        f"vdown down_src 0 pwl(0 {vdd:g} {data_at:.5e} {vdd:g} {data_at + 50e-12:.5e} 0)",
        "rdown down_src down 1k",
        "",
        "* Each cell drives a PI control input, an inverter of 1 and 0.5 um.",
    ]
    for name in ("up", "down"):
        lines += [
            f"xrt_{name} {name} {name} sel clk q_{name} VDD 0 retime",
            fet(f"mpi_p_{name}", f"q_{name}_b", f"q_{name}", "VDD", "VDD", "p", 1),
            fet(f"mpi_n_{name}", f"q_{name}_b", f"q_{name}", "0", "0", "n", 0.5),
            f"Cwire_q_{name} q_{name} 0 2f",
        ]
    saved = "v(clk) v(xrt_up.caught) v(xrt_down.caught) v(q_up) v(q_down)"
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"save {saved}",
        f"tran 1p {T_SETUP_STOP:.5e} 0 2p",
        f"wrdata {save} {saved}",
        ".endc",
        ".end",
    ]
    return lines


def setup_trial(env, lead, edge, index):
    """Clock-to-q of the first flop (fb fall to its output) for a rising and a falling data
    edge, or None for an edge that was not caught and applied."""
    vdd = env["vdd"]
    save = env["workdir"] / f"setup{index}.txt"
    run(env["workdir"] / f"setup{index}.sp", setup_deck(env, lead, edge, save))
    data = {name.lower(): values for name, values in measure.read_wrdata(save).items()}
    t = data["time"]
    falls = measure.crossings(t, data["v(clk)"], vdd / 2, "fall")
    if falls.size != 2:
        raise BenchError(f"the set-up clock falls {falls.size} times in setup{index}.sp")
    falls = falls[1:]
    delays = []
    # The first flop's output is the inverse of its data.
    for name, caught_edge, final in (("up", "fall", 1), ("down", "rise", 0)):
        edges = measure.crossings(t, data[f"v(xrt_{name}.caught)"], vdd / 2, caught_edge)
        edges = edges[edges > falls[0]]
        applied = int(data[f"v(q_{name})"][-1] > vdd / 2) == final
        delays.append(float(edges[0] - falls[0]) if edges.size and applied else None)
    return delays


def retime_setup(env, edge):
    """Shortest data lead before the fb fall that the first flop catches with its clock-to-q
    at most 10 % over that with a long lead, for both data edges."""
    count = [0]
    reference = setup_trial(env, SETUP_EARLY, edge, 0)
    if None in reference:
        raise BenchError(f"the retime cell misses data {SETUP_EARLY * 1e9:.1f} ns ahead of the clock")

    def passes(lead):
        count[0] += 1
        delays = setup_trial(env, lead, edge, count[0])
        return all(delay is not None and delay <= SETUP_GROWTH * base for delay, base in zip(delays, reference))

    return measure.setup_time(passes, SETUP_EARLY, SETUP_LATE, SETUP_STEPS), max(reference)


# MAIN

def main():
    env = environment()
    sources, changes, rises = stimulus(SCHEDULE, T_RELEASE + LATENCY, env["vdd"])
    # A lost edge delays fb by a 1.5 GHz cycle, so the run goes on for some of them.
    t_stop = rises[-1] + 8e-9
    save = env["workdir"] / "div12.txt"
    run(env["workdir"] / "div12.sp", deck_lines(env, sources, t_stop, save))
    try:
        data = {name.lower(): values for name, values in measure.read_wrdata(save).items()}
    except (OSError, ValueError) as error:
        raise BenchError(f"no usable data in {save}: {error}") from None
    results = figures(data, env["vdd"], changes)

    for name in ("eight_code_steps", "pi_steps", "unread_periods"):
        print(f"{name} = {results[name]}")
    for name in ("count_error_max_cycles", "landing_gap_cycles", "stimulus_margin_ns", "landing_margin_ns"):
        print(f"{name} = {results[name]:.3f}")
    if results["landing_codes"] is not None:
        print(f"landing_codes = {results['landing_codes']:.2f}")
    print(f"fb_fall_ps = {results['fb_fall_edge_s'] * 1e12:.0f}")

    # A pass needs all 16 landings of the 8-code steps, with no gap over 3/16 of the cycle
    # between them, the PI-mode steps, every fb fall clear of the words and every fb edge clear
    # of the landing code. A lost edge is a failure however the landings fell.
    seen = (results["eight_code_steps"] == LANDINGS and results["pi_steps"] >= 8
            and results["unread_periods"] == 0 and results["landing_gap_cycles"] <= 3 / LANDINGS
            and results["stimulus_margin_ns"] >= 1 and results["landing_margin_ns"] >= 0.5)
    if results["edge_errors"] == 0 and not seen:
        raise BenchError("the run did not cover the 8-code landings and the PI-mode steps")
    print(f"edge_errors = {results['edge_errors']}")

    setup, clock_to_q = retime_setup(env, results["fb_fall_edge_s"])
    print(f"retime_clock_to_q_ps = {clock_to_q * 1e12:.0f}")
    print(f"retime_setup_ps = {setup * 1e12:.0f}")
    usage = os.times()
    print(f"cpu_s = {usage.children_user + usage.children_system + usage.user + usage.system:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"div12 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
