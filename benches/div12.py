#!/usr/bin/env python3

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from orange_sweep import measure  # noqa: E402

CELLS = ["bias", "div2", "pi", "cml2cmos", "tspc_div2", "tspc_div3", "retime", "pfd"]
RTL = ["ref_divider.sv", "code_sequencer.sv", "pi_decode.sv"]
FAILURE = re.compile(r"^.*(\berror\b|Timestep too small|simulation\(s\) aborted|no such vector|"
                     r"Too (few|many) parameters).*$", re.M | re.I)

F_VCO = 3.0e9
VCO_AMPLITUDE = 0.3         # per side, as on the pi bench
VCO_COMMON = 0.6            # of vdd, the tank's oscillating common mode
R_VCO = 100
T_STEP = 5e-12
T_RELEASE = 8e-9
CYCLES_NOMINAL = 24
CODES_PER_CYCLE = 16
LANDINGS = 16

# WORD SCHEDULE
# One entry per update (two fb periods): (step, fallback). Halves are those of the code
# sequencer: step 4 gives 2 and 2, step 3 gives 2 and 1, and step 8, which PI mode never
# asks for, gives two 4-code halves. Entering fallback from code 27 moves 4 and then 1 code
# to reach a quadrature phase. Step 16 in fallback is the 8-code half-step, one per fb fall,
# and the landing delay takes a new setting on every fb period.
SCHEDULE = ([(0, 0)] * 2
            + [(4, 0), (4, 0), (3, 0), (8, 0), (8, 0)]
            + [(0, 1), (0, 1)]
            + [(16, 1)] * (LANDINGS // 2)
            + [(0, 1)])
FALLBACK_FIRST = 9          # update that starts the 8-code half-steps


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


# STIMULUS LOGIC

def stimulus_source():
    steps = ", ".join(f"5'd{step}" for step, _ in reversed(SCHEDULE))
    modes = "".join(str(mode) for _, mode in reversed(SCHEDULE))
    count = len(SCHEDULE)
    return f"""// Word stimulus for the div12 bench: the real code sequencer on fb rises.
`timescale 1ns/1ps

module div12_stimulus (
  input  logic [1:0]  din,          // {{fb, rst_n}}
  output logic [28:0] dout          // {{landing_b[3:0], landing[3:0], sel, word_b, word_a}}
);

  localparam int COUNT = {count};
  localparam logic [5*COUNT-1:0] STEPS = {{{steps}}};
  localparam logic [COUNT-1:0] MODES = {count}'b{modes};

  logic       fb;
  logic       rst_n;
  logic       sel;
  logic       update;
  logic [9:0] word_a;
  logic [9:0] word_b;
  logic [7:0] updates;
  logic [3:0] rises;
  logic [3:0] landing;
  logic [4:0] step;
  logic       fallback;

  assign {{fb, rst_n}} = din;
  assign dout = {{~landing, landing, sel, word_b, word_a}};

  // The bench is open loop, so fb stands in for ref_clk as it would in lock.
  ref_divider divider (.ref_clk(fb), .rst_n(rst_n), .sel(sel), .update(update));

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n)                          updates <= 8'd0;
    else if (update && updates != COUNT - 1) updates <= updates + 8'd1;

  assign step     = STEPS[5*updates +: 5];
  assign fallback = MODES[updates];

  code_sequencer sequencer (
    .ref_clk  (fb),
    .rst_n    (rst_n),
    .update   (update),
    .run      (1'b1),
    .fallback (fallback),
    .step     (step),
    .aligned  (),
    .word_a   (word_a),
    .word_b   (word_b)
  );

  // LANDING SETTING
  // It changes 1 ns after each fb rise, while the delayed retime clock is high and every
  // switched capacitor sits at the supply, so the switching leaves no charge step.
  always @(posedge fb or negedge rst_n)
    if (!rst_n) rises <= 4'd0;
    else        rises <= rises + 4'd1;

  always @(rises) landing <= #1 rises;

endmodule
"""


def compile_stimulus(workdir):
    source = workdir / "div12_stimulus.sv"
    source.write_text(stimulus_source())
    vvp = workdir / "div12_stimulus.vvp"
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", "div12_stimulus", str(source),
               *(str(ROOT / "rtl" / name) for name in RTL)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)
    return vvp


# DECK

WORD_NETS = ["sign_i", "sign_q"] + [f"weight{index}" for index in reversed(range(8))]


def fet(name, drain, gate, source, body, kind, width, length=0.15):
    model = "sky130_fd_pr__pfet_01v8" if kind == "p" else "sky130_fd_pr__nfet_01v8"
    return f"x{name} {drain} {gate} {source} {body} {model} W={width} L={length}"


def landing_delay(vdd):
    lines = [
        "* LANDING DELAY",
        "* The retime clock is fb delayed by an RC whose capacitance is set by the landing code,",
        "* so the 8-code steps land at 16 points across the 1.5 GHz cycle. The rising edge is",
        "* not delayed, which leaves the capacitors charged to the supply while the code changes.",
        fet("mland_ip", "fb_b", "fb", "VDD", "VDD", "p", 1),
        fet("mland_in", "fb_b", "fb", "0", "0", "n", 0.5),
        fet("mland_up", "land_rc", "fb_b", "VDD", "VDD", "p", 4),
        fet("mland_dn", "land_x", "fb_b", "0", "0", "n", 2),
        "xland_r land_rc land_x 0 sky130_fd_pr__res_xhigh_po W=0.35 L=1.0",
    ]
    # 20, 40, 80, 160 fF of MIM at about 2 fF per square micron
    for bit, side in enumerate((3.2, 4.5, 6.3, 8.9)):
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
    ]
    return lines


def deck_lines(env, vvp, t_stop, save):
    vdd = env["vdd"]
    ports_pi = " ".join(WORD_NETS)
    digital = [f"d{index}" for index in range(29)]
    # d_cosim lists the most significant bit first
    analog = ([f"landing_b{index}" for index in reversed(range(4))]
              + [f"landing{index}" for index in reversed(range(4))]
              + ["sel_drv"] + [f"wb{index}_drv" for index in reversed(range(10))]
              + [f"wa{index}_drv" for index in reversed(range(10))])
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
        "vrst_n rst_n 0 pwl(0 0 1n 0 1.05n {vdd})",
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
        ".model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)",
        ".model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef=0.9 t_rise=50p t_fall=50p "
        "input_load=1e-15)",
        "abridge_in [fb rst_n] [fb_d rst_n_d] to_logic",
        f'.model stimulus d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=100p',
        "astimulus [fb_d rst_n_d] [" + " ".join(digital) + "] stimulus",
        "abridge_out [" + " ".join(digital) + "] [" + " ".join(analog) + "] from_logic",
    ]
    for name in ["sel"] + [f"w{side}{index}" for side in "ab" for index in range(10)]:
        lines.append(f"r_{name} {name}_drv {name} 1k")
    lines += [
        "",
        "* START",
        "* The divider ring has a balanced DC solution, so a short current pulse starts it.",
        "ikick 0 i_p pulse(0 200u 10p 10p 10p 100p)",
        "* initial code 0: signs low, every weight high",
        ".ic " + " ".join(f"v({net})=0" for net in WORD_NETS[:2]) + " "
        + " ".join(f"v({net})={vdd:.2f}" for net in WORD_NETS[2:]),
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

    rises are the fb rising edges, codes[k] the retimed code held just before rises[k]. Returns
    the advance, the error in VCO cycles and the lost (positive) or extra 1.5 GHz edges of each
    period rises[k] to rises[k + 1]."""
    rises = np.asarray(rises, dtype=float)
    if rises.size < 2 or len(codes) != rises.size or np.any(np.diff(rises) <= 0):
        raise ValueError("need increasing fb rises and one code for each")
    if any(code is None for code in codes):
        raise ValueError("a retimed word is not a code")
    advance = np.array([(codes[k + 1] - codes[k]) % 32 for k in range(rises.size - 1)])
    cycles = np.diff(rises) * f_vco
    error = cycles - (CYCLES_NOMINAL - advance / CODES_PER_CYCLE)
    edges = np.rint(error / 2).astype(int)
    return advance, error, edges


def landing_gap(phases):
    """Largest circular gap between landing phases, in cycles."""
    phases = np.sort(np.mod(np.asarray(phases, dtype=float), 1.0))
    if phases.size == 0:
        raise ValueError("no landing")
    gaps = np.diff(np.concatenate((phases, [phases[0] + 1.0])))
    return float(np.max(gaps))


def figures(data, vdd):
    t = data["time"]
    level = vdd / 2
    rises = measure.crossings(t, data["v(fb)"], level, "rise")
    falls = measure.crossings(t, data["v(fb)"], level, "fall")
    rises = rises[rises > T_RELEASE]
    if rises.size < 2 * len(SCHEDULE):
        raise BenchError(f"only {rises.size} fb rises after the release")

    # retimed code just before every fb rise
    codes = []
    for rise in rises:
        sample = rise - 0.1e-9
        bits = [int(np.interp(sample, t, data[f"v({net})"]) > level) for net in WORD_NETS]
        codes.append(word_code(bits))
    bad = [f"{rise * 1e9:.2f} ns" for rise, code in zip(rises, codes) if code is None]
    if bad:
        raise BenchError("retimed words that are not codes before fb rises at " + ", ".join(bad))

    # the first two periods follow the release and the warm-up words
    advance, error, edges = period_counts(rises[2:], codes[2:], F_VCO)
    starts = rises[2:-1]

    # LANDING POINTS OF THE 8-CODE STEPS
    # The landing is the first word line that switches after the fb fall, against the last
    # rising zero crossing of the interpolator output before that fall.
    t_pi = 2 / F_VCO
    output = measure.crossings(t, data["v(pi_p)"] - data["v(pi_n)"], 0.0, "rise")
    lines = [measure.crossings(t, data[f"v({net})"], level, "both") for net in WORD_NETS]
    phases = []
    for start, step in zip(starts, advance):
        if step != 8:
            continue
        fall = falls[(falls > start)][0]
        switched = [edge[edge > fall][0] for edge in lines if np.any(edge > fall)]
        before = output[output < fall]
        if not switched or before.size == 0:
            raise BenchError(f"no word change or no output crossing near {fall * 1e9:.2f} ns")
        phases.append(((min(switched) - before[-1]) / t_pi) % 1.0)

    for start, step, cycles, lost in zip(starts, advance, error, edges):
        print(f"period {start * 1e9:8.2f} ns  advance {step:2d}  error {cycles:+.3f} cycles  edges {lost:+d}")
    print("landing_phases = " + " ".join(f"{phase:.3f}" for phase in sorted(phases)))
    results = {
        "eight_code_steps": len(phases),
        "pi_steps": int(np.sum((advance > 0) & (advance < 8))),
        "count_error_max_cycles": float(np.max(np.abs(error))),
        "edge_errors": int(np.sum(np.abs(edges))),
    }
    results["landing_gap_cycles"] = landing_gap(phases) if phases else 1.0
    return results


# MAIN

def main():
    started = time.time()
    env = environment()
    vvp = compile_stimulus(env["workdir"])
    t_stop = T_RELEASE + (2 * len(SCHEDULE) + 1.5) * 8e-9
    save = env["workdir"] / "div12.txt"
    run(env["workdir"] / "div12.sp", deck_lines(env, vvp, t_stop, save))
    try:
        data = {name.lower(): values for name, values in measure.read_wrdata(save).items()}
    except (OSError, ValueError) as error:
        raise BenchError(f"no usable data in {save}: {error}") from None
    results = figures(data, env["vdd"])

    print(f"eight_code_steps = {results['eight_code_steps']}")
    print(f"pi_steps = {results['pi_steps']}")
    print(f"count_error_max_cycles = {results['count_error_max_cycles']:.3f}")
    print(f"landing_gap_cycles = {results['landing_gap_cycles']:.3f}")
    usage = os.times()
    print(f"cpu_s = {usage.children_user + usage.children_system + usage.user + usage.system:.0f}")

    # A pass needs every 8-code landing and the PI-mode steps to have been seen. A lost
    # edge is a failure however the landings fell.
    seen = (results["eight_code_steps"] == LANDINGS and results["pi_steps"] >= 10
            and results["landing_gap_cycles"] <= 2 / LANDINGS)
    if results["edge_errors"] == 0 and not seen:
        raise BenchError("the run did not cover the 8-code landings or the PI-mode steps")
    print(f"edge_errors = {results['edge_errors']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"div12 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
