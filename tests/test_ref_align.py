import os
from pathlib import Path

import pytest

from orange_sweep import model_params as mp
from orange_sweep.model_params import ParameterError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("ref_align", "tspc_div2", "tspc_div3", "pfd")
LATENCY_TT = (0.45e-9, 0.75e-9)     # the divider's release to fb at tt, over the benches so far


def kit_header(path):
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    includes = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
                "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
                "continuous/models_fet.spice", "continuous/models_resistors.spice",
                "continuous/models_capacitors.spice", "corners/tt.spice",
                "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
    lines = ["* tt", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined / name}" for name in includes]
    lines += [".option seed=1 method=trap", ".temp 25"]
    path.write_text("\n".join(lines) + "\n")
    return path


def netlist(path, replace=None):
    text = ""
    for cell in CELLS:
        source = ROOT / "build" / "netlist" / f"{cell}.spice"
        assert source.is_file(), f"{source} is missing, run make netlists"
        text += source.read_text()
    if replace:
        assert replace[0] in text
        text = text.replace(*replace)
    path.write_text(text)
    return path


def test_replica_follows_ref_and_release_lands_on_the_rise(tmp_path):
    rows = mp.reference_alignment(kit_header(tmp_path / "header.spice"), netlist(tmp_path / "cells.spice"),
                                  1.8, tmp_path / "run")
    values = {name: value for name, value, _ in rows}
    assert 50e-12 < values["release_delay_s"] < 300e-12
    assert values["ref_fall_delay_s"] < 3.5e-9

    # The replica's excess over the release and the divider's latency is about half a 1.5 GHz
    # cycle whatever the latency within its range.
    for latency in LATENCY_TT:
        excess = values["ref_rise_delay_s"] - values["release_delay_s"] - latency
        assert 0.0 < excess < 0.667e-9


def test_replica_that_never_resets_fails(tmp_path):
    # With the reset gate's pull-up held off, the replica counts ref like the divider.
    broken = netlist(tmp_path / "cells.spice", ("XMP24 replica_rst idle reset_s", "XMP24 replica_rst VDD reset_s"))
    with pytest.raises(ParameterError, match="does not follow"):
        mp.reference_alignment(kit_header(tmp_path / "header.spice"), broken, 1.8, tmp_path / "run")
