#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def cell_models() -> list[str]:
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [str(folder / "primitives.v"), str(folder / "sky130_fd_sc_hd.v")]


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", type=Path, help="gate-level netlist to test in place of rtl/")
    args = parser.parse_args()

    # The kit's flops take a unit clock-to-q delay and its gates none, so the clock tree
    # cannot race the data in a gate-level run.
    if args.netlist is None:
        sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
        options = ["-Wall"]
    else:
        if not args.netlist.is_file():
            print(f"no netlist at {args.netlist}", file=sys.stderr)
            return 1
        sources = [str(args.netlist), *cell_models()]
        options = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

    with tempfile.TemporaryDirectory() as work:
        compiled = Path(work) / "reset_tb.vvp"
        build = subprocess.run(["iverilog", "-g2012", *options, "-o", str(compiled), "-s", "reset_tb",
                                str(ROOT / "benches" / "reset_tb.sv"), *sources],
                               capture_output=True, text=True)
        if build.returncode != 0:
            print(build.stdout + build.stderr, file=sys.stderr)
            return 1
        run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=300)
    print(run.stdout, end="")
    if run.returncode != 0 or "unknown_outputs = " not in run.stdout:
        print(run.stderr, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
