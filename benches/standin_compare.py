#!/usr/bin/env python3

import argparse
import hashlib
import json
import re
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from loop import SimulationError  # noqa: E402
from orange_sweep import measure  # noqa: E402

STANDIN_3GHZ = ROOT / "spice" / "standin_3ghz.spice"
REPORT = ROOT / "runs" / "standin_comparison.md"
DEFAULT_SIM = ROOT / "build" / "signoff" / "orange_sweep.sim.loop_pi" / "spec" / "loop_pi" / "tt"
REPLACED = ["vco", "coil", "outbuf", "div2", "pi", "cml2cmos", "tspc_div2", "tspc_div3", "retime"]

# The 3 GHz oscillator needs some 50 steps a cycle to hold its frequency.
T_STEP_3GHZ = 1 / loop.F_VCO / 50
T_PROBE = loop.T_DIVIDER_RELEASE + 3 * loop.T_REF

OLD_SAVED = loop.SAVED + ["v(xdut.vco_p)", "v(xdut.vco_n)", "v(xdut.xlpf.c1top)"]

# figure, unit, absolute floor of the tolerance
COMPARED = [("lock_ns", "ns", 0.0), ("phase_error_ps", "ps", 5.0), ("fout_ppm", "ppm", 20.0)]
RELATIVE_TOLERANCE = 0.10


# NETLISTS

def subcircuits(text: str) -> dict:
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, re.S | re.M | re.I):
        blocks[match.group(1).lower()] = match.group(0)
    return blocks


def standin_text(fit: dict) -> str:
    text = STANDIN_3GHZ.read_text()
    text, count = re.subn(r"^\.param beh_f0=.*$", f".param beh_f0={fit['f0']:.6e} beh_kvco={fit['kvco']:.6e} "
                          f"beh_v0={fit['v0']:.5f}", text, flags=re.M)
    if count != 1:
        raise SimulationError(f"{STANDIN_3GHZ.name} has {count} oscillator parameter lines, not one")
    return text


def mixed_netlist(netlist: Path, work: Path, fit: dict) -> Path:
    """The signoff cells with the oscillator and divider path swapped for the 3 GHz stand-in."""
    text = netlist.read_text()
    stand_in = standin_text(fit)
    replacements = subcircuits(stand_in)
    missing = [block for block in REPLACED if block not in replacements]
    if missing:
        raise SimulationError(f"{STANDIN_3GHZ.name} lacks {', '.join(missing)}")
    for block, body in subcircuits(text).items():
        if block in REPLACED:
            text = text.replace(body, "")
    models = [line for line in stand_in.splitlines() if line.lower().startswith(".model")]
    out = work / "netlist_3ghz.spice"
    out.write_text("\n".join(models + [text] + [replacements[block] for block in REPLACED]) + "\n")
    return out


# BLOCK FIGURES

def block_figures(header: Path, netlist: Path, work: Path, vdd: float):
    """Band, tuning curve, varactor load and interpolator law, kept while header and cells are unchanged."""
    key = hashlib.sha256(header.read_bytes() + netlist.read_bytes()).hexdigest()
    cache = work / "block_figures.json"
    if cache.exists():
        stored = json.loads(cache.read_text())
        if stored["key"] == key:
            return stored["figures"], stored["law"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        band_job = pool.submit(loop.band_figures, header, netlist, work, vdd)
        law_job = pool.submit(loop.pi_law, header, netlist, work)
        figures = band_job.result()
        law = loop.code_law(law_job.result())
    cache.write_text(json.dumps({"key": key, "figures": figures, "law": law}))
    return figures, law


def fit_oscillator(header: Path, work: Path, figures: dict, vdd: float) -> dict:
    """Rescales the 3 GHz oscillator so that at its own time step it meets the measured frequency and gain."""
    target = {"f0": loop.F_TARGET, "kvco": figures["kvco"], "v0": figures["vctrl_lock"]}
    stand_in = work / "standin_3ghz_fit.spice"
    stand_in.write_text(standin_text(target))
    deck = work / "oscillator_fit.sp"
    save = work / "oscillator_fit.txt"
    points = (target["v0"], target["v0"] + 0.1)
    lines = ["* 3 GHz stand-in oscillator fit", f".include {header}", f".include {stand_in}", f"vdd VDD 0 {vdd}",
             "vctrl vctrl 0 0", "xvco vctrl 0 0 0 0 0 VDD outp outn ibias VDD 0 vco",
             *loop.control(["v(outp)", "v(outn)"])]
    for index, vctrl in enumerate(points):
        lines += [f"alter vctrl dc={vctrl:.5f}", f"tran {T_STEP_3GHZ:.4e} 12e-9 0 {T_STEP_3GHZ:.4e}",
                  f"wrdata {save}.{index} v(outp) v(outn)", "destroy all", "reset"]
    lines += [".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    loop.run_ngspice(deck)
    measured = []
    for index in range(len(points)):
        data = measure.read_wrdata(f"{save}.{index}", ["v(outp)", "v(outn)"])
        measured.append(measure.mean_frequency(data["time"], data["v(outp)"] - data["v(outn)"], 0.0, 4e-9, 11e-9))
    kvco = (measured[1] - measured[0]) / 0.1
    return {"f0": target["f0"] ** 2 / measured[0], "kvco": target["kvco"] ** 2 / kvco, "v0": target["v0"]}


# 3 GHZ STAND-IN RUN

def old_deck(path: Path, header: Path, netlist: Path, vvp: Path, vdd: float, figures: dict, edges: list,
             highs: list, t_release: float, t_stop: float, save: Path, saved: list) -> None:
    vic = figures["vctrl_lock"]
    lines = [
        "* orange_sweep loop, 3 GHz behavioural oscillator and divider path",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'orange_sweep_analog.spice'}",
        "",
        *loop.stimulus(figures, vdd, edges, t_release, loop.T_DIVIDER_RELEASE, highs),
        *loop.logic_lines(vvp, vdd, True),
        "",
        "* DEVICE UNDER TEST",
        f"xdut {top_ports()} orange_sweep_analog",
        f"cload_p clk_out_p VSS {loop.C_LOAD_OUT}",
        f"cload_n clk_out_n VSS {loop.C_LOAD_OUT}",
        "* The behavioural oscillator draws nothing from vctrl, so it is given the measured varactor load.",
        f"cvaractor vctrl VSS {figures['c_vco']:.4e}",
        "",
        "* START",
        f".ic v(vctrl)={vic:.5f} v(xdut.xlpf.c1top)={vic:.5f}",
        "",
        *loop.control(saved),
        f"tran {T_STEP_3GHZ:.4e} {t_stop:.6e} 0 {T_STEP_3GHZ:.4e}",
        f"wrdata {save} " + " ".join(saved),
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def run_old(name: str, header: Path, netlist: Path, vvp: Path, vdd: float, figures: dict, work: Path,
            initial_error: float, length: float, delay: float):
    """A short probe run finds fb's second edge after the divider release, then a fresh run from zero
    carries the reference that starts the loop with fb late by initial_error."""
    # The reference is written into the deck of the second run and not moved by alter, because
    # ngspice refuses an alter with a pwl list of some thousand numbers.
    count = int((loop.T_DIVIDER_RELEASE + (4 + loop.MIN_ALIGN_EDGES) * loop.T_REF + length) / loop.T_REF) + 12
    edges = [loop.FIRST_REF + index * loop.T_REF_FAST for index in range(count)]
    far = 1.0

    # PROBE
    probe_deck = work / f"{name}_probe.sp"
    probe = work / f"{name}_probe.txt"
    old_deck(probe_deck, header, netlist, vvp, vdd, figures, edges, None, far, T_PROBE, probe,
             ["v(fb)", "v(xdut.vco_p)", "v(xdut.vco_n)"])
    loop.run_ngspice(probe_deck)
    data = measure.read_wrdata(str(probe), ["v(fb)", "v(xdut.vco_p)", "v(xdut.vco_n)"])
    t = data["time"]
    fb_edges = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > loop.T_DIVIDER_RELEASE]
    if fb_edges.size < 2:
        raise SimulationError(f"fb did not rise twice after the divider release in {probe_deck.name}")
    t_first = float(fb_edges[1])
    window = (max(t_first - loop.T_FREQUENCY_WINDOW, 2e-9), t_first - 0.5e-9)
    f_vco = measure.mean_frequency(t, data["v(xdut.vco_p)"] - data["v(xdut.vco_n)"], 0.0, *window)

    # LOOP START
    # The same choice as the bench's transistor run: the first fb edge to come that leaves the
    # logic set up and in the update phase of the settling run.
    t_now = t_first + 0.1e-9
    settling = [edge - delay for edge in loop.settling_edges(loop.SETTLING_START_EDGE + 1) if edge - delay > loop.EDGE]
    parity = loop.setup_edges(settling, settling[-1] + delay + loop.EDGE / 2) % 2
    for periods, extra in [(periods, extra) for periods in range(1, loop.MIN_ALIGN_EDGES + 5)
                           for extra in (False, True)]:
        t_loop_start = t_first + periods * 24 / f_vco - initial_error
        moved, highs = loop.realign(edges, t_now, t_loop_start, count, extra, delay)
        before = loop.setup_edges(moved, t_loop_start)
        slow = len([edge for edge in moved if t_now < edge < t_loop_start - loop.T_REF / 2]) - extra
        if before >= loop.MIN_SETUP_EDGES and before % 2 == parity and slow >= loop.MIN_ALIGN_EDGES:
            break
    else:
        raise SimulationError(f"no loop start after {t_first * 1e9:.2f} ns leaves the logic set up")
    t_release = t_loop_start - loop.T_REF / 2
    t_stop = t_loop_start + length

    # SETTLING RUN
    deck = work / f"{name}.sp"
    save = work / f"{name}.txt"
    save.unlink(missing_ok=True)
    old_deck(deck, header, netlist, vvp, vdd, figures, moved, highs, t_release, t_stop, save, OLD_SAVED)
    loop.run_ngspice(deck)
    data = loop.read_run(save, OLD_SAVED)
    ref_edges = measure.crossings(data["time"], data["v(ref_match)"], vdd / 2, "rise")
    first = ref_edges[ref_edges > t_loop_start - loop.T_REF / 4]
    if first.size == 0 or abs(first[0] - t_loop_start) > 0.1e-9:
        raise SimulationError(f"the reference did not arrive at the loop start in {deck.name}")
    rerun_edges = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    rerun_edges = rerun_edges[rerun_edges > loop.T_DIVIDER_RELEASE]
    start = {"f_vco_start": f_vco, "probe_edge_shift_ps": (rerun_edges[1] - t_first) * 1e12}
    return data, t_loop_start, t_stop, loop.cpu_seconds(deck.with_suffix(".log")), start


def top_ports() -> str:
    """The analog top level's ports, each tied to the testbench net of the same name."""
    lines = (ROOT / "spice" / "orange_sweep_analog.spice").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt orange_sweep_analog"))
    words = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return " ".join(words)


# FIGURES

def release_vctrl(data: dict, t_loop_start: float) -> str:
    return f"{float(np.interp(t_loop_start - loop.T_REF / 2, data['time'], data['v(vctrl)'])):.4f}"


def run_pair_member(kind: str, mode: str, header: Path, netlist: Path, mixed: Path, vdd: float, figures: dict,
                    law: list, work: Path, length: float) -> dict:
    folder = work / mode
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / f"loop_logic_{mode}.vvp"
    if not vvp.exists():
        vvp = loop.logic_vvp(mode, folder)
    delay = loop.reference_delay(header, netlist, vdd, folder)
    if kind == "old":
        data, t_start, t_stop, cpu, start = run_old("standin_3ghz", header, mixed, vvp, vdd, figures, folder,
                                                    loop.INITIAL_ERROR, length, delay)
        result = loop.tank_figures(data, t_start, t_stop, mode, vdd)
        result["fvco_start_mhz"] = f"{start['f_vco_start'] / 1e6:.2f}"
        result["probe_edge_shift_ps"] = f"{start['probe_edge_shift_ps']:.2f}"
    else:
        data, t_start, t_stop, cpu = loop.run_settling("standin_phase", header, netlist, vvp, vdd, figures, law,
                                                       folder, loop.INITIAL_ERROR, length, delay)
        result = loop.settling_figures(data, t_start, t_stop, mode, vdd)
    result["vctrl_release_v"] = release_vctrl(data, t_start)
    result["cpu_s"] = f"{cpu:.0f}"
    return result


# COMPARISON

def compare(old: dict, new: dict) -> list:
    rows = []
    for name, unit, floor in COMPARED:
        if name not in old or name not in new:
            rows.append((name, unit, old.get(name), new.get(name), None, None, "fail"))
            continue
        reference, value = float(old[name]), float(new[name])
        tolerance = max(RELATIVE_TOLERANCE * abs(reference), floor)
        difference = value - reference
        rows.append((name, unit, old[name], new[name], difference, tolerance,
                     "pass" if abs(difference) <= tolerance else "miss"))
    return rows


def cell(value, digits: int = 1) -> str:
    if value is None:
        return "none"
    return f"{value:+.{digits}f}" if isinstance(value, float) else str(value)


def report(results: dict, errors: dict, modes: list, figures: dict, fit: dict, sim: Path, command: str) -> str:
    lines = [
        "# Phase-domain stand-in against the 3 GHz stand-in",
        "",
        "The settling run of the loop benches replaces the oscillator and the divider path by fb's phase "
        "(`standin_deck` in `benches/loop.py`). Before it, that path was a behavioural 3 GHz oscillator "
        "with behavioural dividers, interpolator and retime flops, which is kept as "
        "`spice/standin_3ghz.spice` for this comparison only. We run both at tt from the same start. The "
        "PFD, pump, filter and bias are on transistors in both, and the same loop logic runs in d_cosim.",
        "",
    ]
    if figures:
        lines += [
            f"Both runs use band {figures['band']} and preset level {figures['preset']}, start with codes at 0 "
            f"and vctrl and C1 at the lock point ({figures['vctrl_lock']:.4f} V), and load vctrl with the "
            f"varactor capacitance measured there ({figures['c_vco'] * 1e15:.1f} fF). The first fb edge "
            f"comes {loop.INITIAL_ERROR * 1e9:.1f} ns after the reference edge that starts the loop.",
            "",
        ]
    if fit:
        lines += [
            "The 3 GHz oscillator's frequency and gain are set so that at its own time step "
            f"({T_STEP_3GHZ * 1e12:.2f} ps) it runs at "
            f"{loop.F_TARGET / 1e9:.5f} GHz with the measured {figures['kvco'] / 1e6:.2f} MHz/V, which took "
            f"parameters of {fit['f0'] / 1e9:.5f} GHz and {fit['kvco'] / 1e6:.2f} MHz/V. The phase-domain "
            f"stand-in follows the ten-point tuning curve and the interpolator law measured at tt, and "
            f"takes a maximum step of {loop.T_STEP_STANDIN * 1e12:.0f} ps.",
            "",
        ]
    lines += [
        "Apart from the time step, the two stand-ins differ in three ways:",
        "",
        "- The 3 GHz interpolator adds the behavioural I and Q waves in proportion to the weight, so "
        "its phase law is not that of the transistor interpolator. The phase-domain stand-in places "
        "each code by the law that the `pi` deck measures on the transistor cell.",
        "- The 3 GHz oscillator's tuning law is a straight line through the lock point, where the "
        "phase-domain stand-in follows the measured curve.",
        "- The 3 GHz stand-in's fb edge comes from behavioural flops through a dac_bridge with 30 ps edges, and the "
        "words reach the interpolator through behavioural retime flops. In the phase-domain stand-in "
        "fb is a tanh of the phase behind 50 Ω, and the codes come from the logic's retimed count.",
        "",
        f"A figure agrees when the two runs differ by at most {RELATIVE_TOLERANCE * 100:.0f} % of the 3 GHz "
        "stand-in's value, or by 5 ps for the phase error and 20 ppm for fout where that is larger.",
        "",
    ]
    for mode in modes:
        title = {"pi": "PI mode", "fallback": "Fallback mode"}[mode]
        lines += [f"## {title}", ""]
        old, new = results.get(("old", mode)), results.get(("new", mode))
        for kind in ("old", "new"):
            if (kind, mode) in errors:
                label = "3 GHz stand-in" if kind == "old" else "phase-domain stand-in"
                lines += [f"The {label} run failed: {errors[(kind, mode)]}", ""]
        if old is None or new is None:
            lines += ["No comparison was made in this mode.", ""]
            continue
        lines += ["| Figure | 3 GHz stand-in | Phase-domain stand-in | Difference | Tolerance | Result |",
                  "|---|---|---|---|---|---|"]
        for name, unit, reference, value, difference, tolerance, verdict in compare(old, new):
            tolerance_text = "none" if tolerance is None else f"{tolerance:.1f} {unit}"
            lines.append(f"| {name} | {reference or 'none'} | {value or 'none'} | {cell(difference)} | "
                         f"{tolerance_text} | {verdict} |")
        lines += ["", "| Also read | 3 GHz stand-in | Phase-domain stand-in |", "|---|---|---|"]
        for name in ("initial_error_ps", "vctrl_release_v", "vctrl_final_v", "cpu_s"):
            lines.append(f"| {name} | {old.get(name, 'none')} | {new.get(name, 'none')} |")
        lines += ["", f"The 3 GHz oscillator ran at {old.get('fvco_start_mhz', 'none')} MHz before the loop "
                  "started, read from the probe run.", ""]
    lines += [
        "## Run",
        "",
        f"Schematic, tt. The header and cells were read from `{sim}`, where signoff writes them for "
        f"the loop bench at tt. The runs were made by `{command}`, one ngspice thread each.",
        "",
    ]
    return "\n".join(lines)


# MAIN

def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--sim", type=Path, default=DEFAULT_SIM,
                        help="folder with signoff's header.spice and cells.spice for tt")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "standin_compare")
    parser.add_argument("--modes", nargs="+", choices=["pi", "fallback"], default=["pi", "fallback"])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report", type=Path, default=REPORT)
    args = parser.parse_args()
    command = "python3 benches/standin_compare.py " + " ".join(sys.argv[1:])

    results, errors = {}, {}
    figures, fit = {}, {}
    try:
        header, netlist, vdd = loop.sim_folder(args.sim)
        args.work.mkdir(parents=True, exist_ok=True)

        # BLOCK FIGURES AND OSCILLATOR FIT
        figures, law = block_figures(header, netlist, args.work, vdd)
        print(f"band = {figures['band']}")
        print(f"vctrl_lock_v = {figures['vctrl_lock']:.4f}")
        print(f"kvco_mhz_v = {figures['kvco'] / 1e6:.2f}")
        print(f"c_vco_ff = {figures['c_vco'] * 1e15:.1f}")
        fit = fit_oscillator(header, args.work, figures, vdd)
        print(f"standin_3ghz_f0_ghz = {fit['f0'] / 1e9:.6f}")
        print(f"standin_3ghz_kvco_mhz_v = {fit['kvco'] / 1e6:.3f}")
        mixed = mixed_netlist(netlist, args.work, fit)

        # SETTLING RUNS
        # The 3 GHz runs go first, because each takes some ten times as long as the others.
        order = [("old", mode) for mode in args.modes] + [("new", mode) for mode in args.modes]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            jobs = {key: pool.submit(run_pair_member, *key, header, netlist, mixed, vdd, figures, law, args.work,
                                     loop.RUN_LENGTH) for key in order}
            for key, job in jobs.items():
                try:
                    results[key] = job.result()
                except (SimulationError, ValueError) as error:
                    errors[key] = str(error)
    except (SimulationError, ValueError) as error:
        errors[("setup", "all")] = str(error)
    except Exception:  # noqa: BLE001
        errors[("setup", "all")] = traceback.format_exc(limit=3).strip().splitlines()[-1]

    # RESULTS
    status = 0
    for (kind, mode), error in errors.items():
        print(f"standin compare: {kind} {mode} failed: {error}", file=sys.stderr)
        status = 1
    for mode in args.modes:
        for kind in ("old", "new"):
            for name, value in results.get((kind, mode), {}).items():
                print(f"{mode}_{kind}_{name} = {value}")
        if ("old", mode) in results and ("new", mode) in results:
            for name, _, _, _, difference, tolerance, verdict in compare(results[("old", mode)],
                                                                        results[("new", mode)]):
                limit = "none" if tolerance is None else f"{tolerance:.1f}"
                print(f"{mode}_{name}_difference = {cell(difference)} (tolerance {limit}) {verdict}")
                status |= verdict != "pass"
        else:
            status = 1
    text = report(results, errors, args.modes, figures, fit, args.sim, command)
    if ("setup", "all") in errors:
        text += f"\nThe comparison could not start: {errors[('setup', 'all')]}\n"
    args.report.write_text(text)
    print(f"standin_compare_status = {status}")
    return status


if __name__ == "__main__":
    sys.exit(main())
