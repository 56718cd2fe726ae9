#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
RCX_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "openlane"

# The slow corner is timed with the kit's largest wiring RC and the fast corner with its smallest.
RCX_RULES = {
    "slow": RCX_DIR / "rules.openrcx.sky130A.max.calibre",
    "fast": RCX_DIR / "rules.openrcx.sky130A.min.calibre",
}


class ReportError(Exception):
    pass


# PARSING

def parse_corner_slacks(text: str, corner: str) -> tuple[float, float]:
    slacks = []
    for kind in ("setup", "hold"):
        found = re.findall(rf"^corner {corner} {kind}_slack_ns (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{corner}: expected one {kind} slack, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"{corner}: {kind} slack {found[0]!r} is not a number") from None
        if not math.isfinite(value) or abs(value) >= 1000:
            raise ReportError(f"{corner}: {kind} slack {found[0]!r} has no path behind it")
        slacks.append(value)
    return slacks[0], slacks[1]


def parse_route_violations(drc_report: str, route_log: str) -> int:
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise ReportError("the detailed router's log gives no violation count")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if drc_report.strip() and listed == 0:
        raise ReportError("the detailed router's report lists no violation it can be read as")
    if listed != int(counts[-1]):
        raise ReportError(f"the router's report lists {listed} violations and its log {counts[-1]}")
    return listed


def parse_unknown_outputs(text: str) -> int:
    found = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"expected one unknown_outputs line, found {len(found)}")
    return int(found[0])


def worst_slacks(slacks: dict[str, tuple[float, float]]) -> tuple[float, float]:
    if not slacks:
        raise ReportError("no corner was timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


# RUNS

def flow_variable(name: str) -> str:
    result = subprocess.run(["make", "-s", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
                             f"DESIGN_CONFIG={CONFIG}", f"print-{name}"],
                            capture_output=True, text=True, cwd=ROOT)
    found = re.findall(rf"^{name}: (.+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(found) != 1:
        raise ReportError(f"the flow does not give {name}")
    return found[0].strip()


def time_corner(corner: str, results: Path, reports: Path) -> tuple[float, float]:
    library = flow_variable(f"{corner.upper()}_LIB_FILES")
    environment = dict(os.environ,
                       TIMING_ODB=str(results / "6_final.odb"),
                       TIMING_LIB=library,
                       TIMING_SDC=str(ROOT / "flow" / "orange_sweep_logic.sdc"),
                       TIMING_RCX_RULES=str(RCX_RULES[corner]),
                       TIMING_CORNER=corner)
    run = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
                          str(ROOT / "flow" / "timing.tcl")],
                         capture_output=True, text=True, cwd=reports, env=environment, timeout=900)
    (reports / f"timing_{corner}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ReportError(f"{corner} timing stopped, see {reports}/timing_{corner}.log")
    return parse_corner_slacks(run.stdout, corner)


def main() -> int:
    if not os.environ.get("FLOW_HOME"):
        print("FLOW_HOME is not set", file=sys.stderr)
        return 1
    flow = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, capture_output=True, text=True)
    log = ROOT / "build" / "flow" / "run.log"
    log.write_text(flow.stdout + flow.stderr)
    if flow.returncode != 0:
        print(f"the flow stopped, see {log}", file=sys.stderr)
        return 1

    try:
        results = Path(flow_variable("RESULTS_DIR"))
        reports = Path(flow_variable("REPORTS_DIR"))
        logs = Path(flow_variable("LOG_DIR"))

        # ROUTE
        drc_report = reports / "5_route_drc.rpt"
        route_log = logs / "5_2_route.log"
        for path in (drc_report, route_log):
            if not path.is_file():
                raise ReportError(f"no {path}")
        violations = parse_route_violations(drc_report.read_text(), route_log.read_text())

        # TIMING
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = {corner: pool.submit(time_corner, corner, results, reports) for corner in RCX_RULES}
            slacks = {corner: future.result() for corner, future in futures.items()}

        # GATE-LEVEL RESET
        reset = subprocess.run([sys.executable, str(ROOT / "benches" / "reset.py"),
                                "--netlist", str(results / "6_final.v")],
                               capture_output=True, text=True, cwd=ROOT)
        (reports / "gate_reset.log").write_text(reset.stdout + reset.stderr)
        if reset.returncode != 0:
            raise ReportError(f"the gate-level reset test stopped, see {reports}/gate_reset.log")
        unknown = parse_unknown_outputs(reset.stdout)
    except ReportError as error:
        print(error, file=sys.stderr)
        return 1

    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    setup, hold = worst_slacks(slacks)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"gate_reset_unknown_outputs = {unknown}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
