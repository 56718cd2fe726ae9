#!/usr/bin/env python3

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from loop import SimulationError  # noqa: E402
from orange_sweep import measure, top_checks  # noqa: E402

LOGIC_SPICE = ROOT / "build" / "ip_top" / "orange_sweep_logic.spice"
FLOW_NETLIST = ROOT / "build" / "flow" / "results" / "sky130hd" / "orange_sweep_logic" / "base" / "6_final.v"
STD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / \
    "sky130_fd_sc_hd.spice"

T_REF = 8e-9
FIRST_REF = 2e-9
EDGE = 50e-12
R_SOURCE = 100
R_HOST = "1k"
C_HOST = "5f"            # host input pin on every IP output
C_LOAD_OUT = "150f"      # serializer input, as on the outbuf bench

# TIMELINE
# The host changes the register port on the ref fall, half a period from the ref_match rise
# that samples it. rst_n is released between ref edges.
T_RAMP = 10e-9
T_RESET = 21e-9
BIAS_CYCLES = 125
T_AFTER_EN = 160e-9
T_WINDOW = 20e-9
T_GATES = 80e-9
T_MAX_STEP = 50e-12

# REGISTER PORT
# Each entry holds from its ref fall to the next one: (reg_write, reg_addr, reg_wdata).
ADDR_CTRL, ADDR_M_HOLD, ADDR_PRESET, ADDR_STATUS = 0, 1, 3, 5
WRITES = [(ADDR_PRESET, 0xF5), (ADDR_M_HOLD, 0x0A)]
READS = [(ADDR_PRESET, 0x05), (ADDR_M_HOLD, 0x0A)]
FIRST_HOST_CYCLE = 4     # two ref_match rises after rst_n for the reset synchroniser
STATE_BIAS, STATE_START = 1, 2

SAVED = ["v(ref_clk)", "v(rst_n)", "v(reg_write)", "v(lock)", "v(cal_fail)", "v(clk_out_p)", "v(clk_out_n)",
         "v(xip.ref_match)", "v(xip.en_bias)", "v(xip.en)", "v(xip.rst_div)", "v(xip.preset_en)", "v(xip.fb)",
         "v(xip.vctrl)", "v(xip.xanalog.vco_p)", "v(xip.xanalog.vco_n)", "v(xip.xanalog.i_p)",
         "v(xip.xanalog.i_n)", "v(xip.xanalog.pi_clk)", "i(vdd)"] + \
        [f"v(reg_rdata{bit})" for bit in reversed(range(8))]
RDATA = [f"v(reg_rdata{bit})" for bit in reversed(range(8))]


def host_cycle_time(cycle: int) -> float:
    return FIRST_REF + cycle * T_REF + T_REF / 2 + EDGE


def host_schedule() -> list:
    """(time, reg_write, reg_addr, reg_wdata) from the first host cycle on, STATUS to the end."""
    schedule = []
    cycle = FIRST_HOST_CYCLE
    for address, data in WRITES:
        schedule.append((host_cycle_time(cycle), 1, address, data))
        cycle += 1
    for address, _ in READS:
        schedule.append((host_cycle_time(cycle), 0, address, 0))
        cycle += 1
    schedule.append((host_cycle_time(cycle), 0, ADDR_STATUS, 0))
    return schedule


def bit_pwl(schedule: list, pick, vdd: float) -> str:
    points = ["0 0"]
    level = 0
    for at, *fields in schedule:
        new = pick(*fields)
        if new != level:
            points += [f"{at:.6e} {level * vdd:g}", f"{at + EDGE:.6e} {new * vdd:g}"]
            level = new
    return " ".join(points)


def deck(path: Path, header: Path, netlist: Path, vdd: float, t_stop: float, save: Path, logic: list) -> None:
    schedule = host_schedule()
    ports = ["VDD", "VSS", "ref_clk", "rst_n"] + [f"reg_addr{bit}" for bit in reversed(range(4))] + \
        [f"reg_wdata{bit}" for bit in reversed(range(8))] + ["reg_write"] + \
        [f"reg_rdata{bit}" for bit in reversed(range(8))] + ["clk_out_p", "clk_out_n", "lock", "cal_fail"]
    lines = [
        "* orange_sweep IP top level from reset",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'coil.spice'}",
        *logic,
        f".include {ROOT / 'spice' / 'orange_sweep_analog.spice'}",
        f".include {ROOT / 'spice' / 'orange_sweep.spice'}",
        "",
        "* SUPPLY",
        # The run starts from every node at 0 V and ramps the supply, so no operating point of
        # the std cells' latches is solved.
        f"vdd VDD 0 pwl(0 0 {T_RAMP:g} {vdd})",
        "vss VSS 0 0",
        "",
        "* REFERENCE",
        f"vref ref_src 0 pulse(0 {vdd} {FIRST_REF:g} {EDGE:g} {EDGE:g} {T_REF / 2 - EDGE:g} {T_REF:g})",
        f"rref ref_src ref_clk {R_SOURCE}",
        "",
        "* RESET AND REGISTER PORT",
        f"v_rst_n rst_n_src 0 pwl(0 0 {T_RESET:.6e} 0 {T_RESET + EDGE:.6e} {vdd})",
        f"r_rst_n rst_n_src rst_n {R_HOST}",
        f"v_reg_write reg_write_src 0 pwl({bit_pwl(schedule, lambda write, address, data: write, vdd)})",
        f"r_reg_write reg_write_src reg_write {R_HOST}",
    ]
    for bit in range(4):
        text = bit_pwl(schedule, lambda write, address, data, bit=bit: (address >> bit) & 1, vdd)
        lines += [f"v_reg_addr{bit} reg_addr{bit}_src 0 pwl({text})", f"r_reg_addr{bit} reg_addr{bit}_src reg_addr{bit} {R_HOST}"]
    for bit in range(8):
        text = bit_pwl(schedule, lambda write, address, data, bit=bit: (data >> bit) & 1, vdd)
        lines += [f"v_reg_wdata{bit} reg_wdata{bit}_src 0 pwl({text})",
                  f"r_reg_wdata{bit} reg_wdata{bit}_src reg_wdata{bit} {R_HOST}"]
    lines += [
        "",
        "* DEVICE UNDER TEST",
        "xip " + " ".join(ports) + " orange_sweep",
        f"cload_p clk_out_p VSS {C_LOAD_OUT}",
        f"cload_n clk_out_n VSS {C_LOAD_OUT}",
        *(f"chost_{name} {name} VSS {C_HOST}" for name in ["lock", "cal_fail"] + [f"reg_rdata{bit}" for bit in range(8)]),
        "",
        "* SOLVER",
        ".option klu",
        "",
        ".control",
        "set num_threads=1",
        # ngspice drops trtol to 1 for the co-simulated logic, which would double the steps.
        "set xtrtol=7",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(SAVED),
        f"tran 1p {t_stop:.6e} 0 {T_MAX_STEP:g} uic",
        f"wrdata {save} " + " ".join(SAVED),
        "quit",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


# FIGURES

def register_figures(data: dict, vdd: float):
    t = data["time"]
    rdata = [data[name] for name in RDATA]
    result, failures = {}, []

    # READ-BACK
    schedule = host_schedule()
    reads = schedule[len(WRITES):len(WRITES) + len(READS)]
    for (at, _, address, _), (_, expected) in zip(reads, READS):
        value = top_checks.bus_value(t, rdata, at + T_REF - 1e-9, vdd)
        result[f"readback_addr{address}"] = f"0x{value:02x}"
        if value != expected:
            failures.append(f"address {address} read 0x{value:02x}, 0x{expected:02x} written")

    # SEQUENCER IN BIAS
    t_status = schedule[-1][0]
    status = top_checks.bus_value(t, rdata, t_status + T_REF - 1e-9, vdd)
    result["status_bias"] = f"0x{status:02x}"
    if status != STATE_BIAS << 4:
        failures.append(f"STATUS read 0x{status:02x} after reset, not BIAS")
    t_en_bias = top_checks.first_edge(t, data["v(xip.en_bias)"], vdd / 2, "rise", T_RESET)
    result["en_bias_after_reset_ns"] = f"{(t_en_bias - T_RESET) * 1e9:.1f}"
    for name in ("lock", "cal_fail"):
        peak = top_checks.highest(t, data[f"v({name})"], T_RESET, t[-1])
        result[f"{name}_max_v"] = f"{peak:.3f}"
        if peak > top_checks.LOW_FRACTION * vdd:
            failures.append(f"{name} rose to {peak:.3f} V")
    return result, failures


def start_figures(data: dict, vdd: float):
    t = data["time"]
    rdata = [data[name] for name in RDATA]
    result, failures = {}, []

    # BIAS TO START
    t_en_bias = top_checks.first_edge(t, data["v(xip.en_bias)"], vdd / 2, "rise", T_RESET)
    t_en = top_checks.first_edge(t, data["v(xip.en)"], vdd / 2, "rise", T_RESET)
    result["en_after_en_bias_ns"] = f"{(t_en - t_en_bias) * 1e9:.1f}"
    cycles = round((t_en - t_en_bias) / T_REF)
    if cycles != BIAS_CYCLES:
        failures.append(f"en rose {cycles} ref cycles after en_bias, not {BIAS_CYCLES}")
    status = top_checks.bus_value(t, rdata, t[-1] - 1e-9, vdd)
    result["status_end"] = f"0x{status:02x}"
    if status != STATE_START << 4:
        failures.append(f"STATUS read 0x{status:02x} at the end, not START")

    # OSCILLATOR, DIVIDER AND OUTPUT
    window = (t[-1] - T_WINDOW - 1e-9, t[-1] - 1e-9)
    vco = data["v(xip.xanalog.vco_p)"] - data["v(xip.xanalog.vco_n)"]
    divided = data["v(xip.xanalog.i_p)"] - data["v(xip.xanalog.i_n)"]
    output = data["v(clk_out_p)"] - data["v(clk_out_n)"]
    f_vco = measure.mean_frequency(t, vco, 0.0, *window)
    f_divided = measure.mean_frequency(t, divided, 0.0, *window)
    f_output = measure.mean_frequency(t, output, 0.0, *window)
    result["f_vco_ghz"] = f"{f_vco / 1e9:.4f}"
    result["f_div2_ghz"] = f"{f_divided / 1e9:.4f}"
    result["f_clk_out_ghz"] = f"{f_output / 1e9:.4f}"
    result["clk_out_swing_vppd"] = f"{top_checks.swing_ppd(t, data['v(clk_out_p)'], data['v(clk_out_n)'], *window):.3f}"
    if abs(f_divided * 2 / f_vco - 1) > 0.01 or abs(f_output / f_vco - 1) > 0.01:
        failures.append("the divider or the output does not follow the VCO")
    first_output = top_checks.first_edge(t, output, 0.0, "rise", t_en)
    result["clk_out_first_edge_after_en_ns"] = f"{(first_output - t_en) * 1e9:.1f}"

    # SUPPLY
    result["power_bias_mw"] = f"{measure.mean_power(t, data['i(vdd)'], vdd, t_en - 200e-9, t_en - 10e-9) * 1e3:.2f}"
    result["power_start_mw"] = f"{measure.mean_power(t, data['i(vdd)'], vdd, *window) * 1e3:.2f}"
    return result, failures


# LOGIC STAND-INS
# The gate run has the routed netlist on std-cell transistors. The co-simulated run puts the
# same netlist, with the kit's cell models, in Icarus behind the subcircuit's own pins.

LOGIC_INPUTS = ["ref_clk", "rst_n"] + [f"reg_addr{bit}" for bit in reversed(range(4))] + \
    [f"reg_wdata{bit}" for bit in reversed(range(8))] + ["reg_write", "fb", "vlow", "vhigh"]
LOGIC_OUTPUTS = [f"reg_rdata{bit}" for bit in reversed(range(8))] + \
    ["en_bias", "en", "rst_div", "rst_pfd", "hold", "preset_en"] + [f"preset{bit}" for bit in reversed(range(3))] + \
    [f"band{bit}" for bit in reversed(range(5))] + ["icp_trim1", "icp_trim0", "sel"] + \
    [f"word_a{bit}" for bit in reversed(range(10))] + [f"word_b{bit}" for bit in reversed(range(10))] + \
    ["lock", "cal_fail"]
CELL_MODELS = STD_CELLS.parent.parent / "verilog"


def gate_logic() -> list:
    if not LOGIC_SPICE.is_file():
        raise SimulationError(f"{LOGIC_SPICE} is missing; make ip-top-netlist writes it from the routed logic")
    return [f".include {STD_CELLS}", f".include {LOGIC_SPICE}"]


def cosim_logic(work: Path, vdd: float) -> list:
    vvp = work / "ip_top_logic.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(vvp), "-s", "ip_top_logic",
               str(ROOT / "benches" / "ip_top_logic.sv"), str(FLOW_NETLIST), str(CELL_MODELS / "primitives.v"),
               str(CELL_MODELS / "sky130_fd_sc_hd.v")]
    if not FLOW_NETLIST.is_file():
        raise SimulationError(f"{FLOW_NETLIST} is missing; make flow writes it")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError("iverilog failed:\n" + result.stdout + result.stderr)
    pins = LOGIC_INPUTS + LOGIC_OUTPUTS
    return [
        ".subckt orange_sweep_logic " + " ".join(pins) + " VDD VSS",
        # One threshold, so a slow edge is never seen as two.
        f".model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)",
        f".model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p "
        "input_load=1e-15)",
        f".model logic_model d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=100p",
        "ain [" + " ".join(LOGIC_INPUTS) + "] [" + " ".join(f"d_{name}" for name in LOGIC_INPUTS) + "] to_logic",
        "alogic [" + " ".join(f"d_{name}" for name in LOGIC_INPUTS) + "] ["
        + " ".join(f"d_{name}" for name in LOGIC_OUTPUTS) + "] logic_model",
        "aout [" + " ".join(f"d_{name}" for name in LOGIC_OUTPUTS) + "] [" + " ".join(LOGIC_OUTPUTS) + "] from_logic",
        *(f"cpin_{name} {name} VSS 2f" for name in LOGIC_INPUTS),
        ".ends orange_sweep_logic",
    ]


def run(name: str, header: Path, netlist: Path, vdd: float, work: Path, t_stop: float, logic: list) -> dict:
    path = work / f"{name}.sp"
    save = work / f"{name}.txt"
    save.unlink(missing_ok=True)
    deck(path, header, netlist, vdd, t_stop, save, logic)
    loop.run_ngspice(path)
    print(f"{name}_cpu_s = {loop.CPU_SECONDS[path]:.0f}")
    print(f"{name}_simulated_ns = {t_stop * 1e9:.0f}")
    return measure.read_wrdata(str(save), SAVED)


# MAIN

def main() -> int:
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ip_top" / "run")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    runs = os.environ.get("IP_TOP_RUNS", "cosim,gates").split(",")
    started = time.time()
    failures = []

    # CO-SIMULATED RUN
    # The sequencer stays in BIAS for BIAS_CYCLES, so this run ends T_AFTER_EN past the
    # expected en rise.
    if "cosim" in runs:
        t_stop = FIRST_REF + (FIRST_HOST_CYCLE + BIAS_CYCLES + 2) * T_REF + T_AFTER_EN
        data = run("cosim", header, netlist, vdd, work, t_stop, cosim_logic(work, vdd))
        result, missed = register_figures(data, vdd)
        more, missed_more = start_figures(data, vdd)
        for name, value in {**result, **more}.items():
            print(f"cosim_{name} = {value}")
        failures += [f"co-simulated run: {text}" for text in missed + missed_more]

    # GATE RUN
    # Every std-cell device costs about 0.5 MB with the combined models, so this run stops
    # once BIAS is entered and the register port has been read.
    if "gates" in runs:
        data = run("gates", header, netlist, vdd, work, T_GATES, gate_logic())
        result, missed = register_figures(data, vdd)
        for name, value in result.items():
            print(f"gates_{name} = {value}")
        failures += [f"gate run: {text}" for text in missed]

    print(f"wall_s = {time.time() - started:.0f}")
    for failure in failures:
        print(f"ip_top: {failure}", file=sys.stderr)
    print(f"top_failures = {len(failures)}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError) as error:
        print(f"ip_top bench failed: {error}", file=sys.stderr)
        sys.exit(1)
