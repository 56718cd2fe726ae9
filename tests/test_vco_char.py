import pytest

from orange_sweep import vco_char


def test_band_code_bits_msb_first():
    assert vco_char._band_levels(17, 1.8) == [1.8, 0.0, 0.0, 0.0, 1.8]
    assert vco_char._band_levels(1, 1.8) == [0.0, 0.0, 0.0, 0.0, 1.8]


@pytest.mark.parametrize("band", [-1, 32])
def test_band_outside_bank_fails(band):
    with pytest.raises(ValueError):
        vco_char._band_levels(band, 1.8)


def test_netlist_without_vco_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt outbuf inp inn outp outn ibias VDD VSS\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    with pytest.raises(RuntimeError, match="no subcircuit vco"):
        vco_char.tuning_curve(header, netlist, tmp_path / "work", 3, [0.9], 1.8)


def test_empty_sweep_fails(tmp_path):
    with pytest.raises(ValueError):
        vco_char.sweep(tmp_path / "h", tmp_path / "n", tmp_path / "work", [], 1.8)


def test_stopped_oscillator_is_reported(tmp_path):
    import numpy as np
    time = np.linspace(0, 10e-9, 2001)
    flat = np.full_like(time, 0.9)
    with pytest.raises(RuntimeError, match="not oscillating"):
        vco_char._edges({"time": time, "v(vco_p)": flat, "v(vco_n)": flat}, 5e-9, "flat")


def test_netlist_without_bias_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt outbuf inp inn outp outn ibias VDD VSS\n.ends\n"
                       ".subckt vco vctrl b4 b3 b2 b1 b0 en outp outn ibias VDD VSS\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    with pytest.raises(RuntimeError, match="no subcircuit bias"):
        vco_char.tuning_curve(header, netlist, tmp_path / "work", 3, [0.9], 1.8)
