import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure

ROOT = Path(__file__).resolve().parents[2]
COIL = ROOT / "spice" / "coil.spice"

BAND_RAISES_FREQUENCY = False  # band 31 switches in the whole bank, so it is the slowest band
BANDS = 32

# DECK SETTINGS
T_STEP = 6.7e-12
T_SETTLE = 5e-9
T_STOP = 13.2e-9
T_WARM = 4e-9
CYCLES = 20
KICK = 2e-3
MIN_SWING = 0.2
CM_GUESS = 0.6  # of vdd, only for the warm-up run

# LOADS AS IN THE LOOP
C_OUT = "150f"
C_DIV2_STANDIN = "30f"
C_INTERPOLATOR = "20f"
C_ROUTING = "10f"

# CONTROL-PIN LOAD
RAMP_STEP = 0.1
T_RAMP = 30e-9
T_RAMP_SKIP = 15e-9

SUPPLIES = ("vdd_vco", "vdd_out", "vdd_div")
PROBES = "v(vco_p) v(vco_n) v(out_p) v(out_n) " + " ".join(f"{name}#branch" for name in SUPPLIES)


@dataclass
class Point:
    band: int
    vctrl: float
    frequency: float
    swing: float
    vco_power: float
    outbuf_power: float
    outbuf_swing: float


# DECK

def _cells(netlist):
    text = Path(netlist).read_text()
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def _band_levels(band, vdd):
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} is outside 0..{BANDS - 1}")
    return [vdd if band >> bit & 1 else 0.0 for bit in (4, 3, 2, 1, 0)]


def _set_point(band, vctrl, vdd):
    levels = _band_levels(band, vdd)
    return [f"alter vband{bit} dc={level:g}" for bit, level in zip((4, 3, 2, 1, 0), levels)] + \
           ([f"alter vvctrl dc={vctrl:g}"] if vctrl is not None else [])


def _circuit(header, netlist, vdd, vctrl_source):
    cells = _cells(netlist)
    for needed in ("vco", "outbuf", "bias"):
        if needed not in cells:
            raise RuntimeError(f"{netlist} has no subcircuit {needed}")
    lines = [
        f'.include "{Path(header).resolve()}"',
        f'.include "{Path(netlist).resolve()}"',
        f'.include "{COIL}"',
        "",
        "* SUPPLIES AND CONTROLS",
        *(f"{name} {name} 0 {vdd:g}" for name in SUPPLIES),
        f"vdd_bias vdd_bias 0 {vdd:g}",
        f"ven en 0 {vdd:g}",
        vctrl_source,
        *(f"vband{bit} band{bit} 0 dc 0" for bit in (4, 3, 2, 1, 0)),
        "",
    ]

    # BIAS
    lines += [
        "vpreset preset 0 0",
        "xbias en preset preset preset ibias_vco ibias_div2 ibias_pi ibias_out iref_cp vpreset"
        " vref_lo vref_hi vdd_bias 0 bias",
        "rpi ibias_pi 0 15k",
        "rcp iref_cp 0 30k",
    ]

    # OSCILLATOR
    lines += [
        "",
        "xvco vctrl band4 band3 band2 band1 band0 en vco_p vco_n ibias_vco vdd_vco 0 vco",
        "xcoil vco_p vco_n coil_ct coil",
        f"Cwire_vco_p vco_p 0 {C_ROUTING}",
        f"Cwire_vco_n vco_n 0 {C_ROUTING}",
        "",
        "* LOADS",
        "xout vco_p vco_n out_p out_n ibias_out vdd_out 0 outbuf",
        f"cout_p out_p 0 {C_OUT}",
        f"cout_n out_n 0 {C_OUT}",
    ]
    if "div2" in cells:
        lines += [
            "xdiv2 vco_p vco_n i_p i_n q_p q_n ibias_div2 en vdd_div 0 div2",
            *(f"cpi_{node} {node} 0 {C_INTERPOLATOR}" for node in ("i_p", "i_n", "q_p", "q_n")),
        ]
    else:
        lines += [
            "* div2 is not in this netlist, so a fixed load stands in for its inputs.",
            f"cdiv2_p vco_p 0 {C_DIV2_STANDIN}",
            f"cdiv2_n vco_n 0 {C_DIV2_STANDIN}",
            "rdiv2 vdd_div 0 1meg",
        ]

    # START-UP
    # The operating point holds the tank at the common mode it will have when oscillating.
    # Started from the balanced point, the common-mode step reaches the varactor gates through
    # the coupling caps and takes some 30 ns to leak away through the bias resistors.
    lines += [
        "",
        f".param cm_start={CM_GUESS * vdd:g}",
        ".ic v(vco_p)={cm_start} v(vco_n)={cm_start}",
        f"ikick vco_n vco_p pulse(0 {KICK:g} 0 20p 20p 60p 1)",
        ".option method=trap",
    ]
    return lines


def _control(first_band, first_vctrl, vdd, saved):
    """Opening of the control block: a short warm-up run that finds the common mode."""
    return ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {saved}",
            *_set_point(first_band, first_vctrl, vdd),
            f"tran {T_STEP:g} {T_WARM:g} 0 {T_STEP:g}",
            *_next_start(T_WARM / 2, T_WARM)]


def _next_start(start, stop):
    return ["let common = (v(vco_p) + v(vco_n)) / 2",
            f"meas tran cm_found avg common from={start:g} to={stop:g}",
            "alterparam cm_start=$&cm_found", "destroy all", "reset"]


def _run(deck, workdir):
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (workdir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        environment["SPICE_USERINIT_DIR"] = str(workdir)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} on {deck}, see {log}")
    failure = re.search(r"^.*(\berror\b|Timestep too small|simulation\(s\) aborted|"
                        r"no such vector|Too (few|many) parameters|failed!).*$", text, re.M | re.I)
    if failure:
        raise RuntimeError(f"ngspice failed on {deck}: {failure.group(0).strip()[:200]}, see {log}")
    return text


def _read(path):
    try:
        data = measure.read_wrdata(path)
    except (OSError, ValueError) as error:
        raise RuntimeError(f"no usable waveform in {path}: {error}") from None
    return {name.lower(): values for name, values in data.items()}


def _edges(data, start, path):
    time = data["time"]
    difference = data["v(vco_p)"] - data["v(vco_n)"]
    late = time >= start
    swing = float(np.max(difference[late]) - np.min(difference[late]))
    if swing < MIN_SWING:
        raise RuntimeError(f"{path}: the VCO is not oscillating ({swing:.3f} Vppd after {start * 1e9:g} ns)")
    edges = measure.crossings(time, difference, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < CYCLES + 1:
        raise RuntimeError(f"{path}: only {max(edges.size - 1, 0)} cycles after {start * 1e9:g} ns")
    return edges, swing


def _mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(times, time, values)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times)) / (stop - start))


# FREQUENCY

def sweep(header, netlist, workdir, points, vdd):
    """One ngspice run over (band, vctrl) pairs, returning a Point for each."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    points = [(int(band), float(vctrl)) for band, vctrl in points]
    if not points:
        raise ValueError("no points to simulate")
    vdd = float(vdd)

    lines = ["* vco tuning sweep", *_circuit(header, netlist, vdd, "vvctrl vctrl 0 dc 0.9"),
             *_control(*points[0], vdd, PROBES)]
    files = []
    for index, (band, vctrl) in enumerate(points):
        files.append(workdir / f"point{index:03d}.txt")
        files[-1].unlink(missing_ok=True)
        lines += [*_set_point(band, vctrl, vdd),
                  f"tran {T_STEP:g} {T_STOP:g} 0 {T_STEP:g}",
                  f"wrdata {files[-1].name} {PROBES}",
                  *_next_start(T_SETTLE, T_STOP)]
    lines += ["quit", ".endc", ".end"]
    deck = workdir / "vco_sweep.sp"
    deck.write_text("\n".join(lines) + "\n")
    _run(deck, workdir)

    results = []
    for (band, vctrl), path in zip(points, files):
        data = _read(path)
        edges, swing = _edges(data, T_SETTLE, path)
        frequency = (edges.size - 1) / (edges[-1] - edges[0])
        power = {name: -vdd * _mean(data["time"], data[f"{name}#branch"], edges[0], edges[-1])
                 for name in ("vdd_vco", "vdd_out")}
        late = (data["time"] >= edges[0]) & (data["time"] <= edges[-1])
        output = data["v(out_p)"][late] - data["v(out_n)"][late]
        results.append(Point(band, vctrl, frequency, swing, power["vdd_vco"], power["vdd_out"],
                             float(np.max(output) - np.min(output))))
    return results


def tuning_curve(header, netlist, workdir, band, vctrl_values, vdd):
    points = [(band, vctrl) for vctrl in vctrl_values]
    return [point.frequency for point in sweep(header, netlist, workdir, points, vdd)]


# CONTROL-PIN LOAD

def vctrl_load_farad(header, netlist, workdir, band, vctrl, vdd):
    """Mean current into vctrl on a slow ramp, less that of a flat run, over the ramp rate."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(vdd)
    start = float(vctrl) - RAMP_STEP * (T_RAMP + T_RAMP_SKIP) / (2 * T_RAMP)
    source = f"vvctrl vctrl 0 pwl(0 {start:g} {T_RAMP:g} {{{start:g}+step}})"
    files = {"ramp": workdir / "vctrl_ramp.txt", "flat": workdir / "vctrl_flat.txt"}
    for path in files.values():
        path.unlink(missing_ok=True)
    saved = "v(vco_p) v(vco_n) vvctrl#branch"

    # The flat run repeats the start-up, so the difference holds only the ramp's charge.
    lines = ["* vco control-pin load", *_circuit(header, netlist, vdd, source), f".param step={RAMP_STEP:g}",
             *_control(band, None, vdd, saved)]
    for name, step in (("ramp", RAMP_STEP), ("flat", 0.0)):
        lines += [f"alterparam step={step:g}", "reset", *_set_point(band, None, vdd),
                  f"tran {T_STEP:g} {T_RAMP:g} 0 {T_STEP:g}",
                  f"wrdata {files[name].name} {saved}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    deck = workdir / "vctrl_load.sp"
    deck.write_text("\n".join(lines) + "\n")
    _run(deck, workdir)

    # Whole oscillator cycles only, so the ripple at twice the frequency drops out.
    currents = []
    for path in files.values():
        data = _read(path)
        edges, _ = _edges(data, T_RAMP_SKIP, path)
        currents.append(_mean(data["time"], -data["vvctrl#branch"], edges[0], edges[-1]))
    return (currents[0] - currents[1]) / (RAMP_STEP / T_RAMP)
