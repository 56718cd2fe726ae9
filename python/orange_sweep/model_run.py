import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]

F_VCO = 3.0e9
T_REF = 8e-9
PROFILE_UPDATES = 1920
PROFILE_PERIODS = 2 * PROFILE_UPDATES        # ref periods in one profile period
MEAN_PERIODS = 128                            # 64 updates
SETTLE_PERIODS = 128                          # the m = 0 dwell after the second profile period
PRESET_TAPS = [0.85 + level * 0.25 / 7 for level in range(8)]
SEARCH_VCTRL = PRESET_TAPS[-1]
TAP_MARGIN_V = 2e-3
COLD_LOCK_LIMIT = 100e-12
RELOCK_LIMIT = 20e-12
SETTLED_FOR_S = 1e-6

PARAMETER_NAMES = ("r_ohm", "c1_f", "c2_f", "c_vco_f", "leak_a", "pfd_reset_s", "mismatch_pct",
                   "vco_start_s", "div12_latency_s", "ref_rise_delay_s", "ref_fall_delay_s",
                   "release_delay_s", "kvco_low_hz_v", "kvco_high_hz_v", "vctrl_lock_v", "band_lock",
                   "temp_c", "vdd_v")
POSITIVE = ("r_ohm", "c1_f", "c2_f", "c_vco_f", "pfd_reset_s", "ref_rise_delay_s", "ref_fall_delay_s",
            "release_delay_s", "vdd_v")
VCO_VCTRL = np.round(0.30 + 0.10 * np.arange(13), 2)
PUMP_VCTRL = np.round(0.30 + 0.05 * np.arange(26), 2)


class ModelError(RuntimeError):
    pass


# PARAMETER FOLDER

def _rows(path: Path, columns: int) -> list:
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) != columns:
            raise ModelError(f"{path}:{number}: expected {columns} fields, found {len(text)}")
        rows.append((number, text))
    if not rows:
        raise ModelError(f"{path} has no data")
    return rows


def _number(path: Path, number: int, text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{path}:{number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{path}:{number}: {text!r} is not finite")
    return value


def read_parameters(params: Path) -> dict:
    path = Path(params) / "model_params.txt"
    values = {}
    for number, (name, text) in _rows(path, 2):
        if name not in PARAMETER_NAMES:
            raise ModelError(f"{path}:{number}: unknown name {name}")
        if name in values:
            raise ModelError(f"{path}:{number}: {name} is given twice")
        values[name] = _number(path, number, text)
    missing = [name for name in PARAMETER_NAMES if name not in values]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    for name in POSITIVE:
        if values[name] <= 0:
            raise ModelError(f"{path}: {name} must be positive")
    return values


def _grid_index(path, number, value, grid):
    index = int(np.argmin(np.abs(grid - value)))
    if abs(grid[index] - value) > 1e-6:
        raise ModelError(f"{path}:{number}: vctrl {value} V is off the table's grid")
    return index


def read_vco_table(path: Path) -> np.ndarray:
    table = np.full((32, VCO_VCTRL.size), np.nan)
    for number, text in _rows(path, 3):
        band = _number(path, number, text[0])
        if band != int(band) or not 0 <= band <= 31:
            raise ModelError(f"{path}:{number}: band {text[0]} is not 0 to 31")
        index = _grid_index(path, number, _number(path, number, text[1]), VCO_VCTRL)
        if not np.isnan(table[int(band), index]):
            raise ModelError(f"{path}:{number}: band {int(band)} at {VCO_VCTRL[index]} V is given twice")
        frequency = _number(path, number, text[2])
        if not 1e9 < frequency < 1e10:
            raise ModelError(f"{path}:{number}: {frequency} Hz is not a VCO frequency")
        table[int(band), index] = frequency
    if np.isnan(table).any():
        raise ModelError(f"{path}: {int(np.isnan(table).sum())} of the 32 x 13 points are missing")
    return table


def read_pump_table(path: Path) -> np.ndarray:
    table = np.full((PUMP_VCTRL.size, 2), np.nan)
    for number, text in _rows(path, 3):
        index = _grid_index(path, number, _number(path, number, text[0]), PUMP_VCTRL)
        if not np.isnan(table[index, 0]):
            raise ModelError(f"{path}:{number}: {PUMP_VCTRL[index]} V is given twice")
        currents = [_number(path, number, value) for value in text[1:]]
        if min(currents) < 0:
            raise ModelError(f"{path}:{number}: pump currents are magnitudes and must not be negative")
        table[index] = currents
    if np.isnan(table).any():
        raise ModelError(f"{path}: {int(np.isnan(table[:, 0]).sum())} of the 26 points are missing")
    return table


def read_pi_table(path: Path) -> np.ndarray:
    table = np.full(32, np.nan)
    for number, text in _rows(path, 2):
        code = _number(path, number, text[0])
        if code != int(code) or not 0 <= code <= 31:
            raise ModelError(f"{path}:{number}: code {text[0]} is not 0 to 31")
        if not np.isnan(table[int(code)]):
            raise ModelError(f"{path}:{number}: code {int(code)} is given twice")
        table[int(code)] = _number(path, number, text[1])
    if np.isnan(table).any():
        raise ModelError(f"{path}: {int(np.isnan(table).sum())} of the 32 codes are missing")
    return table


def check_folder(params: Path) -> dict:
    params = Path(params)
    if not params.is_dir():
        raise ModelError(f"parameter folder {params} is missing")
    return {
        "values": read_parameters(params),
        "vco": read_vco_table(params / "vco_table.txt"),
        "pump": read_pump_table(params / "pump_table.txt"),
        "pi": read_pi_table(params / "pi_table.txt"),
    }


# SIMULATION

def _tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not on PATH")
    return path


def compile_bench(top: str, work: Path) -> Path:
    sources = sorted((ROOT / "model").glob("*.sv")) + sorted((ROOT / "rtl").glob("*.sv"))
    vvp = Path(work) / f"{top}.vvp"
    result = subprocess.run([_tool("iverilog"), "-g2012", "-o", str(vvp), "-s", top, *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return vvp


def run_bench(vvp: Path, arguments: list, work: Path, name: str) -> Path:
    record = Path(work) / f"{name}.txt"
    record.unlink(missing_ok=True)
    log = Path(work) / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run([_tool("vvp"), "-n", str(vvp), f"+record={record}", *arguments],
                                stdout=handle, stderr=subprocess.STDOUT, cwd=work)
    text = log.read_text(errors="replace")
    # An assertion in a block model prints ERROR and the run goes on, so it is caught here.
    problems = [line for line in text.splitlines() if line.startswith(("ERROR", "FATAL", "Error"))]
    if result.returncode != 0 or problems or "$finish called" not in text:
        raise ModelError(f"{name}: vvp exited {result.returncode}, see {log}:\n" + "\n".join(problems[:5]))
    if not record.is_file():
        raise ModelError(f"{name}: no record written")
    return record


def read_record(path: Path) -> dict:
    events = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(value) for value in fields[1:]]
        except ValueError:
            raise ModelError(f"{path}:{number}: unparsed line {line!r}") from None
        events.setdefault(fields[0], []).append(values)
    return {key: np.array(value) for key, value in events.items()}


def pfd_errors(ref: np.ndarray, fb: np.ndarray) -> np.ndarray:
    """t_fb - t_ref for each ref edge, with the nearest fb edge; inf where none lies within T_REF / 2."""
    errors = np.full(ref.size, np.inf)
    if fb.size == 0:
        return errors
    right = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    left = np.clip(right - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[left] - ref) <= np.abs(fb[right] - ref), fb[left], fb[right])
    paired = np.abs(nearest - ref) < T_REF / 2
    errors[paired] = (nearest - ref)[paired]
    return errors


def settled_from(times: np.ndarray, errors: np.ndarray, limit: float):
    """First time from which every error stays within limit, or None if the last one is outside."""
    outside = np.flatnonzero(~(np.abs(errors) <= limit))
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == times.size - 1:
        return None
    return float(times[outside[-1] + 1])


# VCO TABLE HELPERS

def search_band(table: np.ndarray) -> int:
    """Slowest band still faster than 3 GHz at the search level, as the band search keeps."""
    at_search = np.array([np.interp(SEARCH_VCTRL, VCO_VCTRL, row) for row in table])
    fast = np.flatnonzero(at_search > F_VCO)
    if fast.size == 0:
        raise ModelError("no band reaches 3 GHz at the search level")
    return int(fast[np.argmin(at_search[fast])])


def lock_vctrl(table: np.ndarray, band: int, frequency: float = F_VCO) -> float:
    row = table[band]
    if np.any(np.diff(row) <= 0):
        raise ModelError(f"band {band} does not tune monotonically")
    if not row[0] <= frequency <= row[-1]:
        raise ModelError(f"band {band} does not reach {frequency / 1e9:.4f} GHz")
    return float(np.interp(frequency, row, VCO_VCTRL))


def write_table(table: np.ndarray, path: Path) -> None:
    lines = [f"{band} {vctrl:.2f} {table[band, index]:.9e}"
             for band in range(32) for index, vctrl in enumerate(VCO_VCTRL)]
    Path(path).write_text("\n".join(lines) + "\n")


def table_above_tap(table: np.ndarray) -> tuple:
    """Scales every band so that the lock point lies TAP_MARGIN_V above a ladder tap.

    The refinement keeps the lowest tap still fast, so it then keeps the next tap up and the
    preset is a whole step off. Of the scalings that keep the search on the same band, the
    smallest is taken. Returns the scaled table, band, tap level, lock point and scale."""
    choices = []
    for band in range(32):
        for level, tap in enumerate(PRESET_TAPS[:-1]):
            target = tap + TAP_MARGIN_V
            scale = F_VCO / float(np.interp(target, VCO_VCTRL, table[band]))
            scaled = table * scale
            try:
                if search_band(scaled) == band:
                    choices.append((abs(math.log(scale)), band, level, target, scale))
            except ModelError:
                continue
    if not choices:
        raise ModelError("no scaling of the VCO table puts the lock point above a tap")
    _, band, level, target, scale = min(choices)
    return table * scale, band, level, target, scale


# CASES

def cold_lock_us(record: dict) -> float:
    reset = record["reset"][0, 0]
    lock = record.get("lock", np.zeros((0, 2)))
    end = record["end"][0, 0]
    rises = lock[lock[:, 1] == 1, 0]
    if rises.size == 0 or lock[-1, 1] != 1:
        raise ModelError("the cold start did not end locked")
    ref = record["ref"][:, 0]
    errors = pfd_errors(ref, record.get("fb", np.zeros((0, 1)))[:, 0])
    window = ref > reset
    settled = settled_from(ref[window], errors[window], COLD_LOCK_LIMIT)
    if settled is None or end - max(settled, rises[-1]) < SETTLED_FOR_S:
        raise ModelError("the phase error did not stay within 100 ps after lock")
    return float(max(settled, rises[-1]) - reset) * 1e6


def relock_times_us(record: dict) -> list:
    if "wake" not in record or record["wake"].shape[0] != 8 or record.get("window", np.zeros((0, 1))).shape[0] != 8:
        raise ModelError("the relock run did not complete eight standby and wake cycles")
    ref = record["ref"][:, 0]
    errors = pfd_errors(ref, record.get("fb", np.zeros((0, 1)))[:, 0])
    times = []
    for (wake, phase), (end,) in zip(record["wake"], record["window"]):
        window = (ref > wake) & (ref < end)
        settled = settled_from(ref[window], errors[window], RELOCK_LIMIT)
        if settled is None or end - settled < SETTLED_FOR_S:
            raise ModelError(f"restart phase {int(phase)}: the error did not stay under 20 ps")
        times.append(float(settled - wake) * 1e6)
    return times


def spread_figures(record: dict, mode: str, work: Path) -> dict:
    frequency = record.get("frequency", np.zeros((0, 2)))
    if frequency.shape[0] < PROFILE_PERIODS * 2:
        raise ModelError(f"{mode}: fewer than two profile periods of VCO frequency")
    np.savetxt(Path(work) / f"vco_frequency_{mode}_long.txt", frequency, fmt="%.12e")
    frequency = frequency[:PROFILE_PERIODS * 2]
    np.savetxt(Path(work) / f"vco_frequency_{mode}.txt", frequency, fmt="%.12e")

    means = np.convolve(frequency[:, 1], np.ones(MEAN_PERIODS) / MEAN_PERIODS, mode="valid")
    times = frequency[MEAN_PERIODS - 1:, 0]
    half = means.size // 2
    first = int(np.argmin(means[:half]))
    second = half + int(np.argmin(means[half:]))
    period = times[second] - times[first]
    return {f"spread_ppm_{mode}": (F_VCO - float(means.min())) / F_VCO * 1e6,
            f"profile_khz_{mode}": 1e-3 / float(period)}


def _loop_arguments(params, mode, spread, band, vctrl0, initial_error, length):
    return [f"+params={params}", f"+mode={mode}", f"+spread={spread}", f"+band={band}",
            f"+vctrl0={vctrl0:.6f}", f"+initial_error={initial_error:.6e}", f"+length={length:.6e}"]


def _prepare(params: Path, work: Path) -> tuple:
    params = Path(params).resolve()
    folder = check_folder(params)
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    return params, folder, work


def step_response(params: Path, work: Path, mode: str, initial_error_s: float, vctrl0_v: float,
                  band: int, length_s: float):
    """PFD error t_fb - t_ref at each ref edge from the loop start, with times from that start."""
    if mode not in ("pi", "fallback"):
        raise ModelError(f"mode {mode!r} is not pi or fallback")
    params, _, work = _prepare(params, work)
    vvp = compile_bench("loop_bench", work)
    record = read_record(run_bench(vvp, _loop_arguments(params, mode, "held", int(band), vctrl0_v,
                                                        initial_error_s, length_s),
                                   work, f"step_{mode}"))
    ref = record["ref"][:, 0]
    errors = pfd_errors(ref, record.get("fb", np.zeros((0, 1)))[:, 0])
    keep = np.isfinite(errors)
    return ref[keep] - ref[0], errors[keep]


def spread_case(params: Path, work: Path, mode: str, vvp: Path = None) -> dict:
    """Two profile periods and the next m = 0 dwell from the loop start at 3 GHz with m running,
    spread_path driven directly."""
    params, folder, work = _prepare(params, work)
    vvp = vvp or compile_bench("loop_bench", work)
    band = search_band(folder["vco"])
    vctrl0 = lock_vctrl(folder["vco"], band)
    length = (2 * PROFILE_PERIODS + SETTLE_PERIODS) * T_REF + 2 * T_REF
    record = read_record(run_bench(vvp, _loop_arguments(params, mode, "running", band, vctrl0, 0.0, length),
                                   work, f"spread_{mode}"))
    return spread_figures(record, mode, work)


def cold_case(params: Path, work: Path, vvp: Path = None) -> float:
    params, _, work = _prepare(params, work)
    vvp = vvp or compile_bench("start_bench", work)
    return cold_lock_us(read_record(run_bench(vvp, [f"+params={params}", "+case=cold"], work, "cold")))


def relock_case(params: Path, work: Path, vvp: Path = None) -> dict:
    """Relock times of the eight restart phases, with the lock point just above a ladder tap."""
    params, folder, work = _prepare(params, work)
    vvp = vvp or compile_bench("start_bench", work)
    scaled, band, level, v_lock, scale = table_above_tap(folder["vco"])
    table = work / "vco_table_relock.txt"
    write_table(scaled, table)
    record = read_record(run_bench(vvp, [f"+params={params}", f"+vco_table={table}", "+case=relock"],
                                   work, "relock"))
    kept = record.get("preset", np.zeros((0, 2)))
    return {"times_us": relock_times_us(record), "band": band, "lock_vctrl_v": v_lock, "scale": scale,
            "tap_below": level, "preset_kept": int(kept[-1, 1]) if kept.size else None}


def model_figures(params: Path, work: Path) -> dict:
    params, _, work = _prepare(params, work)
    figures = {}
    notes = []
    problems = []

    # SPREADING
    loop_vvp = compile_bench("loop_bench", work)
    for mode in ("pi", "fallback"):
        try:
            figures.update(spread_case(params, work, mode, loop_vvp))
        except ModelError as error:
            problems.append(str(error))

    # COLD START AND RELOCK, through the logic's sequencer
    try:
        start_vvp = compile_bench("start_bench", work)
    except ModelError as error:
        problems.append(str(error))
        start_vvp = None
    if start_vvp is not None:
        try:
            figures["cold_lock_us"] = cold_case(params, work, start_vvp)
        except ModelError as error:
            problems.append(str(error))
        try:
            relock = relock_case(params, work, start_vvp)
            figures["relock_us"] = max(relock["times_us"])
            notes.append("relock: VCO table scaled by {scale:.5f}, lock point {lock_vctrl_v:.4f} V in band {band}, "
                         "tap level {tap_below} below it, preset level {preset_kept} kept, "
                         "restart phases 0 to 7: ".format(**relock)
                         + " ".join(f"{time:.3f}" for time in relock["times_us"]) + " us")
            # A preset more than one step off comes from the races, not from the case.
            if relock["preset_kept"] != relock["tap_below"] + 1:
                problems.append(f"relock: preset level {relock['preset_kept']} kept where "
                                f"{relock['tap_below'] + 1} is one step off")
        except ModelError as error:
            problems.append(str(error))

    (work / "model_notes.txt").write_text("".join(f"{line}\n" for line in notes + problems))
    for problem in problems:
        print(f"model: {problem}", file=sys.stderr)
    return {name: float(value) for name, value in figures.items()}
