import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import measure

F_REF = 125e6
T_REF = 1 / F_REF
T_EDGE = 30e-12
R_SOURCE = 300                   # ohm, same for ref and fb
T_START = 5e-9                   # first ref edge, with a whole half period of current before it
T_CLEAR = 0.5e-9

# Every error is held for two reference cycles and the second is measured, so each event
# follows one like it, as in a settling loop. Signs alternate to keep vctrl near the lock point.
ERRORS_PS = (0, 5, -5, 10, -10, 20, -20, 30, -30, 40, -40, 50, -50, 100, -100, 200, -200, 500, -500,
             1000, -1000)
REPEAT = 2
NEAR_ZERO = 50e-12               # span of the fitted gain
FIT_POINTS = 5

# The step is held to 5 ps because the smallest errors change the pump pulse by only a few steps.
T_STEP = 1e-12
T_MAX = 5e-12

SAVED = ("v(ref)", "v(fb)", "v(up)", "v(dn)", "v(vctrl)", "i(vsense)", "v(xcp.upc)", "v(xcp.dnc)",
         "v(xcp.dummy)", "v(xcp.g_upv)", "v(xcp.g_dnv)", "v(xcp.g_upd)", "v(xcp.g_dnd)")

FAILURE = re.compile(r"^.*(\berror\b|Timestep too small|simulation\(s\) aborted|no such vector|"
                     r"Too (few|many) parameters).*$", re.M | re.I)


class ChargeError(RuntimeError):
    pass


# MEASUREMENT

def charge_per_edge(time, current, ref_edges, fb_edges):
    """Charge into the filter around each ref edge that has an fb edge within half a period, taken
    over one period centred on the ref edge. Returns the errors (fb less ref) and the charges."""
    time, current = measure._waveform(time, current)
    refs, errors = measure.phase_error(ref_edges, fb_edges)
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    period = float(np.median(np.diff(measure._increasing(ref_edges, "ref_edges"))))
    inside = (refs - period / 2 >= time[0]) & (refs + period / 2 <= time[-1])
    if not np.any(inside):
        raise ValueError("no ref edge has a whole period of current around it")
    refs, errors = refs[inside], errors[inside]
    charges = np.interp(refs + period / 2, time, cumulative) - np.interp(refs - period / 2, time, cumulative)
    return errors, charges


def charge_gain(errors, charges, span=NEAR_ZERO, least=FIT_POINTS):
    """Slope of charge against phase error over |error| <= span, by least squares, in A."""
    errors = measure._array(errors, "errors")
    charges = measure._array(charges, "charges")
    if errors.size != charges.size:
        raise ValueError(f"errors has {errors.size} entries but charges has {charges.size}")
    span = measure._number(span, "span", positive=True)
    near = np.abs(errors) <= span * (1 + 1e-6)
    if np.count_nonzero(near) < least:
        raise ValueError(f"only {np.count_nonzero(near)} errors within {span * 1e12:g} ps, fewer than {least}")
    if np.count_nonzero(errors[near] > 0) == 0 or np.count_nonzero(errors[near] < 0) == 0:
        raise ValueError("the fit near zero needs errors of both signs")
    slope, _ = np.polyfit(errors[near], charges[near], 1)
    return float(slope)


def held_events(errors, charges, programmed, repeat=REPEAT):
    """The last event of each held error, checked against the programmed sequence."""
    errors = measure._array(errors, "errors")
    charges = measure._array(charges, "charges")
    expected = np.repeat(np.asarray(programmed, dtype=float), repeat)
    if errors.size != expected.size:
        raise ValueError(f"{errors.size} events measured against {expected.size} programmed")
    if np.max(np.abs(errors - expected)) > 10e-12:
        raise ValueError(f"a measured error is {np.max(np.abs(errors - expected)) * 1e12:.1f} ps off its programme")
    return errors[repeat - 1::repeat], charges[repeat - 1::repeat]


# DECK

def fb_source(vdd, errors=ERRORS_PS, repeat=REPEAT):
    points = ["0 0"]
    for index, error in enumerate(np.repeat(np.asarray(errors, dtype=float) * 1e-12, repeat)):
        rise = T_START + index * T_REF + error
        fall = rise + 2 * T_REF / 3
        points += [f"{rise:.6e} 0", f"{rise + T_EDGE:.6e} {vdd:g}", f"{fall:.6e} {vdd:g}", f"{fall + T_EDGE:.6e} 0"]
    return f"vfb_source fb_source 0 pwl({' '.join(points)})"


def deck_lines(header, netlist, vdd, c_vco, vctrl, saved_path, bias_lines, errors=ERRORS_PS, repeat=REPEAT):
    cycles = len(errors) * repeat
    stop = T_START + (cycles - 0.5) * T_REF + 0.2e-9
    return [
        "* pump charge per reference edge",
        f'.include "{Path(header).resolve()}"',
        f'.include "{Path(netlist).resolve()}"',
        "",
        "* SUPPLIES AND LEVELS",
        f"vdd_pfd vdd_pfd 0 {vdd:g}", f"vdd_cp vdd_cp 0 {vdd:g}", f"vdd_bias vdd_bias 0 {vdd:g}",
        f"vhi hi 0 {vdd:g}", "vlo lo 0 0",
        "",
        "* REF AND FB",
        f"vref_source ref_source 0 pulse(0 {vdd:g} {T_START:g} {T_EDGE:g} {T_EDGE:g} {T_REF / 2 - T_EDGE:g} {T_REF:g})",
        fb_source(vdd, errors, repeat),
        f"rref ref_source ref {R_SOURCE}", f"rfb fb_source fb {R_SOURCE}",
        "Cwire_ref ref 0 10f", "Cwire_fb fb 0 20f",
        "",
        "* PFD CLEAR",
        f"vrst_source rst_source 0 pwl(0 {vdd:g} {T_CLEAR:g} {vdd:g} {T_CLEAR + T_EDGE:g} 0)",
        f"rrst rst_source rst {R_SOURCE}", "Cwire_rst rst 0 5f",
        "",
        "* LOOP",
        "* vsense reads the pump's output current into the filter and the VCO load.",
        "xpfd ref fb rst up up_b dn dn_b vdd_pfd 0 pfd",
        "xcp up up_b dn dn_b pump iref_a vref_lo_a vref_hi_a lo lo vpreset_a lo hi vlow vhigh vdd_cp 0 cp",
        "vsense pump vctrl 0",
        "xlpf vctrl 0 lpf", f"Cload_vco vctrl 0 {c_vco:g}", "Cload_vlow vlow 0 5f", "Cload_vhigh vhigh 0 5f",
        *bias_lines("a", vdd),
        "",
        f".ic v(vctrl)={vctrl:g} v(xlpf.c1top)={vctrl:g}",
        ".control",
        "set num_threads=1",
        "option method=trap",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(SAVED)}",
        f"tran {T_STEP:g} {stop:g} 0 {T_MAX:g}",
        f"wrdata {Path(saved_path).name} {' '.join(SAVED)}",
        "quit",
        ".endc",
        ".end",
    ]


def run_deck(deck, lines):
    deck = Path(deck)
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text("\n".join(lines) + "\n")
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (deck.parent / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        environment["SPICE_USERINIT_DIR"] = str(deck.parent)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise ChargeError(f"ngspice exited with {result.returncode} on {deck}, see {log}")
    failure = FAILURE.search(text)
    if failure:
        raise ChargeError(f"ngspice failed on {deck}: {failure.group(0).strip()[:200]}, see {log}")


def charge_curve(header, netlist, vdd, work, c_vco, vctrl, bias_lines, errors=ERRORS_PS):
    """Charge delivered per event against the phase error at the PFD inputs, sorted by error,
    and the waveforms of the run."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    saved = work / "charge.txt"
    saved.unlink(missing_ok=True)
    run_deck(work / "charge.sp", deck_lines(header, netlist, vdd, c_vco, vctrl, saved, bias_lines, errors))
    try:
        data = {name.lower(): values for name, values in measure.read_wrdata(saved).items()}
    except (OSError, ValueError) as error:
        raise ChargeError(f"no usable data in {saved}: {error}") from None
    time = data["time"]
    try:
        ref = measure.crossings(time, data["v(ref)"], vdd / 2, "rise")
        fb = measure.crossings(time, data["v(fb)"], vdd / 2, "rise")
        # A source reads current into its + node, which is the pump's output here.
        measured, charges = charge_per_edge(time, data["i(vsense)"], ref, fb)
        measured, charges = held_events(measured, charges, np.asarray(errors) * 1e-12)
    except ValueError as error:
        raise ChargeError(f"{work / 'charge.sp'}: {error}") from None
    order = np.argsort(measured)
    return measured[order], charges[order], data


def write_curve(path, errors, charges, icp):
    lines = [f"# error_s charge_c, fb later than ref is positive, DC current {icp * 1e6:.2f} uA at the lock point"]
    lines += [f"{error:.4e} {charge:.5e}" for error, charge in zip(errors, charges)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_curve(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ChargeError(f"{path}:{number}: {line!r} holds no error and charge") from None
        if len(fields) != 2 or not all(math.isfinite(value) for value in values):
            raise ChargeError(f"{path}:{number}: {line!r} holds no error and charge")
        rows.append(values)
    if len(rows) < FIT_POINTS:
        raise ChargeError(f"{path} holds {len(rows)} points, fewer than {FIT_POINTS}")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ChargeError(f"{path}: the errors do not increase")
    return table[:, 0], table[:, 1]
