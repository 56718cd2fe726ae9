#!/usr/bin/env python3
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES_DIR = ROOT / "tests" / "cases"

F_TARGET = 3.0e9
T_REF = 8e-9
T_RACE = 128 * T_REF
T_PI = 1 / 1.5e9
SEARCH_VCTRL = 1.10
LEVELS = [0.85 + level * 0.25 / 7 for level in range(8)]
VCTRL_GRID = [0.30 + 0.10 * step for step in range(13)]

# Stand-in model parameters. R, C1, C2, the VCO load, the PFD reset width, Kvco and the
# divider latency are the schematic block figures at tt, and so are the reference
# alignment delays (ref to ref_match on each edge, ref rise to the divider release).
# Leakage and mismatch are zero, and the pump is a flat 100 uA, because the logic
# cases judge the sequencing and not the loop's error.
PARAMETERS = {
    "r_ohm": 27e3,
    "c1_f": 19.2e-12,
    "c2_f": 0.42e-12,
    "c_vco_f": 0.53e-12,
    "leak_a": 0.0,
    "pfd_reset_s": 219e-12,
    "mismatch_pct": 0.0,
    "vco_start_s": 200e-9,
    "div12_latency_s": 596e-12,
    "ref_rise_delay_s": 1.004e-9,
    "ref_fall_delay_s": 1.812e-9,
    "release_delay_s": 134e-12,
    "kvco_low_hz_v": 77e6,
    "kvco_high_hz_v": 77e6,
    "temp_c": 25,
    "vdd_v": 1.8,
}

# The logic drops rst_div one period ahead of the aligned edge, and the release
# lands on the ref rise that follows.
LEAD_HALVES = 2


def replica_skew(seconds: float) -> dict:
    """Reference delays of a replica slower than the divider by seconds on both edges."""
    return {"ref_rise_delay_s": PARAMETERS["ref_rise_delay_s"] + seconds,
            "ref_fall_delay_s": PARAMETERS["ref_fall_delay_s"] + seconds}


# The first fb edge after a release lands within half a PI cycle of its ref_match edge
# with the tt figures, so a race may see fb either side. The refresh case needs one
# calibration on each table, so it runs with fb late, as fb_late does. A replica
# 0.504 ns fast makes fb late by 0.16 to 0.83 ns, and one 0.496 ns slow makes it
# early by 0.17 to 0.84 ns.
ALIGNED = {}
LATE = replica_skew(-0.504e-9)
EARLY = replica_skew(0.496e-9)

CASES = [
    # name, case, table, alignment, extra plusargs
    ("cold_tt", "cold", "tt", ALIGNED, {}),
    ("cold_ss_hot", "cold", "ss_hot", ALIGNED, {}),
    ("cold_ff_cold", "cold", "ff_cold", ALIGNED, {}),
    ("cal_fail", "cal_fail", "slow", ALIGNED, {}),
    ("loss", "loss", "tt", ALIGNED, {}),
    ("standby", "standby", "tt", ALIGNED, {}),
    ("wake_moved", "wake_moved", "tt", ALIGNED, {"moved_table": "ss_hot"}),
    ("mode_spread", "mode_spread", "tt", ALIGNED, {}),
    ("fb_early", "fb_early", "tt", EARLY, {}),
    ("fb_late", "fb_late", "tt", LATE, {}),
    ("unused_address", "unused_address", "tt", ALIGNED, {}),
    ("override_fail", "override_fail", "tt", ALIGNED, {"override_band": 31, "override_level": 3}),
    ("standby_refresh", "standby_refresh", "tt", LATE, {"moved_table": "tt_cool"}),
    ("lost_reference", "lost_reference", "tt", ALIGNED, {}),
    ("m_ramp", "m_ramp", "tt", ALIGNED, {}),
    ("standby_return", "standby_return", "tt", ALIGNED, {}),
    ("m_hold_write", "m_hold_write", "tt", ALIGNED, {}),
    ("standby_early", "standby_early", "tt", ALIGNED, {}),
    ("standby_override", "standby_override", "tt", ALIGNED, {}),
    ("silent_band", "silent_band", "tt", ALIGNED, {"silent_band": 16}),
    ("dead_vco", "dead_vco", "tt", ALIGNED, {"vco_dead": 1}),
    ("wide_step", "wide_step", "wide_step", ALIGNED, {}),
]

# Cases that end in cal_fail before any calibration
NO_CALIBRATION = {"override_fail", "silent_band", "dead_vco"}

# The wide_step table is synthetic: bands 46.2 MHz apart with the tt gain of 77 MHz/V, so
# the band step is 0.6 V of the 0.7 V window. Band 10 reaches 3 GHz at 0.55 V, where the
# spread's 0.19 V swing would take vctrl under the window, and band 11 at 1.15 V.
WIDE_STEP_HZ = 46.2e6
WIDE_KVCO_HZ_V = 77e6


def wide_step_table() -> np.ndarray:
    grid = np.array(VCTRL_GRID)
    return np.array([F_TARGET + (10 - band) * WIDE_STEP_HZ + WIDE_KVCO_HZ_V * (grid - 0.55)
                     for band in range(32)])


def write_table(path: Path, table: np.ndarray) -> None:
    path.write_text("".join(f"{band} {vctrl:.2f} {table[band, step]:.6e}\n"
                            for band in range(32) for step, vctrl in enumerate(VCTRL_GRID)))


GENERATED_TABLES = {"wide_step": wide_step_table}

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
CALIBRATION = re.compile(r"^calibrated band (\d+) level (\d+)$", re.MULTILINE)
FIGURE = re.compile(r"^\w+ = \S+$")


class BenchError(RuntimeError):
    pass


# VCO TABLES

def read_table(path: Path) -> np.ndarray:
    table = np.full((32, len(VCTRL_GRID)), np.nan)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 3:
            raise BenchError(f"{path}:{number}: expected 'band vctrl_v f_hz', got '{line}'")
        band, vctrl, frequency = int(fields[0]), float(fields[1]), float(fields[2])
        step = round((vctrl - VCTRL_GRID[0]) / 0.10)
        if not 0 <= band < 32 or not 0 <= step < len(VCTRL_GRID) or abs(VCTRL_GRID[step] - vctrl) > 1e-6:
            raise BenchError(f"{path}:{number}: band or vctrl off the grid: '{line}'")
        table[band, step] = frequency
    if np.isnan(table).any():
        raise BenchError(f"{path}: {int(np.isnan(table).sum())} points missing")
    return table


def frequency(table: np.ndarray, band: int, vctrl: float) -> float:
    return float(np.interp(vctrl, VCTRL_GRID, table[band]))


def race_threshold(start_error: float) -> float:
    """VCO frequency at which a race flips, for fb's first edge start_error after the ref edge."""
    return F_TARGET / (1 - start_error / T_RACE)


def calibration(table: np.ndarray, threshold: float) -> tuple:
    """Band and level of the search and refinement; a band still fast at level 0 gives way to the next."""
    fast = [band for band in range(32) if frequency(table, band, SEARCH_VCTRL) > threshold]
    if not fast:
        return 0, 7
    band = max(fast)
    while True:
        level = next((level for level, vctrl in enumerate(LEVELS) if frequency(table, band, vctrl) > threshold), 7)
        if level != 0 or band == 31:
            return band, level
        band += 1


def start_window(alignment: dict) -> tuple:
    """Earliest and latest first fb edge after a release, from its ref_match edge."""
    values = dict(PARAMETERS, **alignment)
    early = (values["release_delay_s"] + values["div12_latency_s"] - T_PI / 10
             - values["ref_rise_delay_s"])
    return early, early + T_PI


def allowed_calibrations(table: np.ndarray, alignment: dict) -> set:
    """Every band and level the races can give, over the start errors of the alignment."""
    errors = np.linspace(*start_window(alignment), 41)
    return {calibration(table, race_threshold(error)) for error in errors}


# PARAMETERS

def write_parameters(folder: Path, table: np.ndarray, alignment: dict) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    band, _ = calibration(table, F_TARGET)
    vctrl_lock = float(np.interp(F_TARGET, table[band], VCTRL_GRID))
    values = dict(PARAMETERS, **alignment, vctrl_lock_v=round(vctrl_lock, 4), band_lock=band)
    lines = [f"{name} {value:.6g}\n" for name, value in values.items()]
    lines.insert(list(values).index("div12_latency_s"),
                 "# div12_latency_s runs from a release 0.1 PI cycle ahead of a PI edge to the first fb rise\n")
    (folder / "model_params.txt").write_text("".join(lines))
    (folder / "pump_table.txt").write_text(
        "".join(f"{0.30 + 0.05 * step:.2f} 100e-6 100e-6\n" for step in range(26)))
    (folder / "pi_table.txt").write_text("".join(f"{code} {code}\n" for code in range(32)))
    (folder / "charge_curve.txt").write_text(
        "".join(f"{error * 1e-12:.4e} {100e-6 * error * 1e-12:.5e}\n" for error in (-1000, -50, 0, 50, 1000)))


# BUILD AND RUN

def simulator_error(line: str) -> bool:
    """A model assertion, a fatal or a vvp runtime error; check names and figures aside."""
    if line.startswith(("PASS ", "FAIL ")) or FIGURE.match(line):
        return False
    return re.search(r"\b(error|fatal)\b", line, re.IGNORECASE) is not None


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def build(work: Path) -> Path:
    model = sorted(path for path in (ROOT / "model").glob("*.sv") if not path.stem.endswith("_bench"))
    if not model:
        raise BenchError("no model sources under model/")
    sources = sorted((ROOT / "rtl").glob("*.sv")) + model + [ROOT / "benches" / "logic_tb.sv"]
    compiled = work / "logic_tb.vvp"
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-I", str(ROOT / "tests" / "rtl"), "-P", f"logic_tb.LEAD={LEAD_HALVES}",
         "-s", "logic_tb", "-o", str(compiled), *map(str, sources)],
        capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return compiled


def run_case(work: Path, compiled: Path, name: str, case: str, table_name: str, alignment: dict,
             extra: dict) -> tuple:
    """Returns (passed, misses) for one case; a case that cannot run is one miss."""
    params = work / name
    if table_name in GENERATED_TABLES:
        params.mkdir(parents=True, exist_ok=True)
        table_path = params / f"vco_table_{table_name}.txt"
        write_table(table_path, GENERATED_TABLES[table_name]())
    else:
        table_path = CASES_DIR / f"vco_table_{table_name}.txt"
    table = read_table(table_path)
    write_parameters(params, table, alignment)
    args = [f"+params={params}", f"+vco_table={table_path}", f"+case={case}"]
    tables = [table]
    for key, value in extra.items():
        if key == "moved_table":
            moved_path = CASES_DIR / f"vco_table_{value}.txt"
            tables.append(read_table(moved_path))
            args.append(f"+moved_table={moved_path}")
        else:
            args.append(f"+{key}={value}")
    if case == "override_fail" and frequency(table, extra["override_band"], 1.5) >= F_TARGET:
        return 0, [f"{name}: band {extra['override_band']} of the {table_name} table reaches 3 GHz"]

    # Each case ends on its own simulated-time limits.
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run([tool("vvp"), "-n", str(compiled), *args], capture_output=True,
                            text=True, cwd=params)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = result.stdout + result.stderr
    (work / f"{name}.log").write_text(output)

    misses = [f"{name}: {line[5:]}" for line in output.splitlines() if line.startswith("FAIL ")]
    misses += [f"{name}: simulator {line.strip()}" for line in output.splitlines() if simulator_error(line)]
    summaries = SUMMARY.findall(output)
    if result.returncode != 0 or not summaries:
        misses.append(f"{name}: the run ended without its summary (exit {result.returncode})")
        passed = 0
    else:
        passed = int(summaries[-1][0])
        if int(summaries[-1][1]) != len([line for line in output.splitlines() if line.startswith("FAIL ")]):
            misses.append(f"{name}: the summary does not match the FAIL lines")

    # Calibrations: each must be one the races can give on the table in force,
    # which wake_moved and standby_refresh swap during standby.
    in_force = 0
    found = 0
    for line in output.splitlines():
        if line == "table swapped":
            in_force = min(in_force + 1, len(tables) - 1)
        match = CALIBRATION.match(line)
        if not match:
            continue
        found += 1
        pair = (int(match.group(1)), int(match.group(2)))
        allowed = {(0, 7)} if case == "cal_fail" else allowed_calibrations(tables[in_force], alignment)
        if pair in allowed:
            passed += 1
        else:
            misses.append(f"{name}: band {pair[0]} level {pair[1]} is not one the races can give "
                          f"({sorted(allowed)})")
    if case not in NO_CALIBRATION and not found and summaries:
        misses.append(f"{name}: no calibration reported")

    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    figures = " ".join(line for line in output.splitlines() if FIGURE.match(line))
    print(f"# {name}: {passed} passed, {len(misses)} missed, {cpu:.1f} CPU s; {figures}", file=sys.stderr)
    return passed, misses


def main() -> int:
    work_root = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory() as scratch:
        work = Path(work_root) / "logic" if work_root else Path(scratch)
        work.mkdir(parents=True, exist_ok=True)
        try:
            compiled = build(work)
            results = [run_case(work, compiled, *case) for case in CASES]
        except BenchError as error:
            print(f"logic bench: {error}", file=sys.stderr)
            return 1

    misses = [miss for _, case_misses in results for miss in case_misses]
    for miss in misses:
        print(f"MISS {miss}")
    print(f"cases = {len(CASES)}")
    print(f"failures = {len(misses)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
