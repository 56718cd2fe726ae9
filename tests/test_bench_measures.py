import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def control_block(text):
    return text[text.index(".control"):text.index(".endc")]


def run_deck(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the pi bench measurement cannot be checked")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


# PI BENCH MEASUREMENT

def test_missing_crossing_deck_measures_like_pi_bench():
    deck = (CASES / "pi_missing_crossing.sp").read_text()
    bench = (ROOT / "benches" / "pi.sp").read_text()
    assert control_block(deck) == control_block(bench)


def test_missing_crossing_prints_no_linearity(tmp_path):
    output = run_deck((CASES / "pi_missing_crossing.sp").read_text(), tmp_path)
    assert "missing crossing at code 13 cycle 1" in output
    assert "measures found no crossing" in output
    for figure in ("inl_codes", "step_min_codes", "iq_error_deg", "swing_min_mvppd"):
        assert f"{figure} =" not in output


def test_every_crossing_gives_zero_inl(tmp_path):
    deck = (CASES / "pi_missing_crossing.sp").read_text()
    deck = deck.replace("abs(v(code) - 13) < 0.5", "abs(v(code) - 99) < 0.5")
    output = run_deck(deck, tmp_path)
    assert "missing crossing" not in output
    figures = dict(line.split(" = ") for line in output.splitlines() if line.count(" = ") == 1)
    assert float(figures["inl_codes"]) < 0.01
    assert abs(float(figures["step_min_codes"]) - 1) < 0.01


# DIV12 EDGE COUNT

@pytest.fixture(scope="module")
def div12():
    spec = importlib.util.spec_from_file_location("div12", ROOT / "benches" / "div12.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_decode_matches_rtl_table(div12):
    assert div12.decode(0) == [0, 0] + [1] * 8
    assert div12.decode(8) == [1, 0] + [0] * 8
    assert div12.decode(16) == [1, 1] + [1] * 8
    assert div12.decode(24) == [0, 1] + [0] * 8
    assert div12.decode(3) == [0, 0, 0, 0, 0, 1, 1, 1, 1, 1]
    assert div12.decode(27) == [0, 1, 0, 0, 0, 0, 0, 1, 1, 1]


def test_word_code_inverts_decode(div12):
    for code in range(32):
        assert div12.word_code(div12.decode(code)) == code
    assert div12.word_code([0, 0, 1, 0, 1, 1, 1, 1, 1, 1]) is None
    assert div12.word_code([1, 0, 1, 1, 1, 1, 1, 1, 1, 1]) is None


def test_sequence_halves_as_code_sequencer(div12):
    assert div12.sequence([(4, 0), (3, 0)]) == [2, 4, 6, 7]
    assert div12.sequence([(16, 1), (16, 1)]) == [8, 16, 24, 0]
    assert div12.sequence([(4, 0), (4, 0), (0, 1)]) == [2, 4, 6, 8, 8, 8]
    assert div12.sequence([(3, 0), (0, 1), (0, 1)]) == [2, 3, 5, 7, 8, 8]


def test_lost_edge_reads_two_cycles(div12):
    f_vco = 3e9
    codes = [0, 0, 8, 16, 16]
    periods = [24, 23.5, 23.5 + 2, 24]
    rises = np.concatenate(([0.0], np.cumsum(periods) / f_vco))
    advance, error, edges = div12.period_counts(rises, codes, f_vco)
    assert list(advance) == [0, 8, 8, 0]
    assert np.allclose(error, [0, 0, 2, 0])
    assert list(edges) == [0, 0, 1, 0]


def test_extra_edge_and_wrapped_code(div12):
    f_vco = 3e9
    codes = [30, 2, 2]
    periods = [24 - 4 / 16 - 2, 24]
    rises = np.concatenate(([0.0], np.cumsum(periods) / f_vco))
    advance, error, edges = div12.period_counts(rises, codes, f_vco)
    assert list(advance) == [4, 0]
    assert list(edges) == [-1, 0]


def test_unread_word_leaves_its_periods_out(div12):
    f_vco = 3e9
    rises = np.array([0.0, 24, 49.5, 73]) / f_vco
    advance, error, edges = div12.period_counts(rises, [0, 0, None, 8], f_vco)
    assert np.isnan(advance[1]) and np.isnan(advance[2])
    assert list(edges) == [0, 0, 0]


def test_count_rejects_bad_input(div12):
    with pytest.raises(ValueError):
        div12.period_counts([0.0, 8e-9], [None, None], 3e9)
    with pytest.raises(ValueError):
        div12.period_counts([8e-9, 0.0], [0, 0], 3e9)
    with pytest.raises(ValueError):
        div12.period_counts([0.0, 8e-9, 16e-9], [0, 0], 3e9)


def test_landing_gap(div12):
    assert div12.landing_gap(np.arange(16) / 16) == pytest.approx(1 / 16)
    assert div12.landing_gap([0.9, 0.1]) == pytest.approx(0.8)
    assert div12.landing_gap([0.1, 0.9]) == pytest.approx(0.8)
    with pytest.raises(ValueError):
        div12.landing_gap([])


def test_timeline_applies_each_code_a_period_later(div12):
    # the codes caught in periods 0 and 1 shorten periods 1 and 2 by half a VCO cycle each
    f_vco = 3e9
    rises, codes = div12.timeline([(16, 1)], 10e-9, f_vco)
    assert codes == [8, 16]
    assert np.diff(rises) * f_vco == pytest.approx([24, 23.5, 23.5])
