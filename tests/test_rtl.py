import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH_DIR = ROOT / "tests" / "rtl"
BENCHES = sorted(path.stem for path in BENCH_DIR.glob("tb_*.sv"))
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def test_benches_found():
    assert BENCHES, f"no tb_*.sv in {BENCH_DIR}"


@pytest.mark.parametrize("bench", BENCHES)
def test_rtl_bench(bench, tmp_path):
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches" / "loop_logic.sv"]
    compiled = tmp_path / f"{bench}.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-I", str(BENCH_DIR), "-o", str(compiled),
         "-s", bench, *map(str, sources), str(BENCH_DIR / f"{bench}.sv")],
        capture_output=True, text=True, cwd=ROOT,
    )
    assert build.returncode == 0, f"iverilog failed:\n{build.stdout}{build.stderr}"

    run = subprocess.run(
        [tool("vvp"), "-n", str(compiled)],
        capture_output=True, text=True, cwd=tmp_path, timeout=600,
    )
    output = run.stdout + run.stderr
    assert run.returncode == 0, f"vvp exited with {run.returncode}:\n{output}"

    failures = [line for line in output.splitlines() if line.startswith("FAIL")]
    summaries = SUMMARY.findall(output)
    assert summaries, f"no summary line:\n{output}"
    passed, failed = map(int, summaries[-1])
    assert not failures and failed == 0, "\n".join(failures) or output
    assert passed > 0, output


# LOGIC BENCH MEASUREMENTS

def logic_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def linear_table(top_hz, step_hz=12e6, kvco_hz_v=80e6):
    grid = np.array([0.30 + 0.10 * step for step in range(13)])
    return np.array([top_hz - step_hz * band + kvco_hz_v * (grid - 1.10) for band in range(32)])


def test_race_threshold_sign_and_size():
    bench = logic_bench()
    assert bench.race_threshold(0.0) == pytest.approx(3e9)
    # fb late by 1.024 ns over a 1.024 us race: the VCO must be 0.1 % fast to win
    assert bench.race_threshold(1.024e-9) == pytest.approx(3e9 / 0.999, rel=1e-9)
    assert bench.race_threshold(-1.024e-9) == pytest.approx(3e9 / 1.001, rel=1e-9)


def test_calibration_known_table():
    bench = logic_bench()
    table = linear_table(3.2e9)
    # band 16 is 8 MHz fast at 1.10 V and band 17 4 MHz slow; band 16 passes 3 GHz at 1.00 V
    assert bench.calibration(table, 3e9) == (16, 5)
    assert bench.calibration(table, 3.003e9) == (16, 6)
    assert bench.calibration(linear_table(2.9e9), 3e9) == (0, 7)


def test_calibration_takes_the_next_band_after_level_zero():
    bench = logic_bench()
    # 60 MHz between bands: band 16 is 28 MHz fast at 1.10 V and still 8 MHz fast at 0.85 V,
    # so band 17, 32 MHz slow at 1.10 V, is refined and stays at level 7
    table = linear_table(3.2e9 + 788e6, step_hz=60e6)
    assert bench.calibration(table, 3e9) == (17, 7)
    # 9 MHz less and band 16 is 1 MHz slow at 0.85 V but fast at level 1, so it is kept
    assert bench.calibration(table - 9e6, 3e9) == (16, 1)
    # band 31 fast at level 0 is kept, as the logic fails there
    assert bench.calibration(linear_table(3.0e9 + 31 * 12e6 + 40e6), 3e9) == (31, 0)


def test_wide_step_table():
    bench = logic_bench()
    table = bench.wide_step_table()
    assert bench.frequency(table, 10, 0.55) == pytest.approx(3e9)
    assert bench.frequency(table, 11, 1.15) == pytest.approx(3e9)
    assert bench.frequency(table, 10, 1.10) - bench.frequency(table, 11, 1.10) == pytest.approx(46.2e6)
    assert bench.allowed_calibrations(table, bench.ALIGNED) == {(11, 7)}


def test_written_table_reads_back(tmp_path):
    bench = logic_bench()
    table = bench.wide_step_table()
    path = tmp_path / "table.txt"
    bench.write_table(path, table)
    assert np.allclose(bench.read_table(path), table, rtol=1e-6)
    path.write_text(path.read_text().replace("31 1.50", "31 1.57"))
    with pytest.raises(bench.BenchError):
        bench.read_table(path)


def test_start_windows():
    bench = logic_bench()
    early, late = bench.start_window(bench.ALIGNED)
    # tt figures: 134 ps + 596 ps - 67 ps - 1004 ps
    assert early == pytest.approx(-0.341e-9, abs=1e-12)
    assert late - early == pytest.approx(bench.T_PI)
    assert abs(early + late) < 0.05e-9
    assert bench.start_window(bench.LATE)[0] > 0.1e-9
    assert bench.start_window(bench.EARLY)[1] < -0.1e-9


def test_allowed_calibrations_cover_the_start_window():
    bench = logic_bench()
    latency = bench.PARAMETERS["release_delay_s"] + bench.PARAMETERS["div12_latency_s"] - bench.T_PI / 10
    # fb late by 0 to 0.67 ns: the threshold rises by up to 2 MHz, so band 16 may drop
    table = linear_table(3.2e9 - 7.5e6)       # band 16 0.5 MHz fast, band 17 11.5 MHz slow at 1.10 V
    late = {"ref_rise_delay_s": latency}
    assert bench.start_window(late) == pytest.approx((0.0, bench.T_PI), abs=1e-15)
    assert {band for band, _ in bench.allowed_calibrations(table, late)} == {15, 16}
    # fb early by 0 to 0.67 ns: the threshold falls by up to 2 MHz, so band 17 may pass
    table = linear_table(3.2e9 + 3e6)         # band 17 1 MHz slow at 1.10 V
    early = {"ref_rise_delay_s": latency + bench.T_PI}
    assert {band for band, _ in bench.allowed_calibrations(table, early)} == {16, 17}


def test_cool_table_moves_the_level_by_one():
    bench = logic_bench()
    tt = bench.allowed_calibrations(bench.read_table(bench.CASES_DIR / "vco_table_tt.txt"), bench.LATE)
    cool = bench.allowed_calibrations(bench.read_table(bench.CASES_DIR / "vco_table_tt_cool.txt"), bench.LATE)
    assert len(tt) == 1 and len(cool) == 1
    (band, level), (cool_band, cool_level) = tt.pop(), cool.pop()
    assert cool_band == band and abs(cool_level - level) == 1


def test_vco_table_reader_rejects_bad_input(tmp_path):
    bench = logic_bench()
    good = [f"{band} {0.3 + 0.1 * step:.2f} 3.0e9" for band in range(32) for step in range(13)]
    path = tmp_path / "table.txt"
    path.write_text("\n".join(good) + "\n")
    assert bench.read_table(path).shape == (32, 13)
    path.write_text("\n".join(good[:-1]) + "\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(path)
    path.write_text("\n".join(good[:-1] + ["31 1.50 3.0e9 extra"]) + "\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(path)
    path.write_text("\n".join(good[:-1] + ["31 1.55 3.0e9"]) + "\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(path)


def test_simulator_errors_are_told_from_checks_and_figures():
    bench = logic_bench()
    assert bench.simulator_error("ERROR: model/lpf.sv:118: lpf_model: vctrl = 1.9 V is outside the rails")
    assert bench.simulator_error("%load/v error: Net arg not a signal?")
    assert bench.simulator_error("FATAL: model/vco.sv:70: vco_model: bad line")
    assert not bench.simulator_error("PASS phase error under 100 ps while locked")
    assert not bench.simulator_error("FAIL CLOSE start error under 4 ns: 5.1 ns")
    assert not bench.simulator_error("close_error_ns = 0.606")
