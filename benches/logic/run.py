#!/usr/bin/env python3
# =============================================================================
# run.py : ctrl bench and reset test on RTL and cells
# =============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[2]
sys.path.insert(0, str(ROOT / "circuits"))
import make_ctrl  # noqa: E402

BENCHES = ROOT / "benches" / "logic"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"

# bench, the figure it prints, and the counts that show it ran in full
BENCH_FIGURES = {
    "ctrl_tb":       ("failures", {"changes": 56, "checks": 112}),
    "ctrl_reset_tb": ("unknown_outputs", {"codes": 4}),
}


class BenchError(Exception):
    pass


def printed(text, name):
    values = re.findall(rf"(?m)^{name} = (\d+)$", text)
    if len(values) != 1:
        raise BenchError(f"'{name} = N' printed {len(values)} times")
    return int(values[0])


def simulate(work, view, sources, bench):
    binary = work / f"{bench}_{view}.vvp"
    log = work / f"{bench}_{view}.log"
    build = subprocess.run(["iverilog", "-g2012", "-s", bench, "-o", str(binary),
                            str(BENCHES / f"{bench}.sv"), *map(str, sources)],
                           capture_output=True, text=True)
    if build.returncode:
        log.write_text(build.stdout + build.stderr)
        raise BenchError(f"{bench} on {view} did not compile, see {log}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode:
        raise BenchError(f"{bench} on {view} stopped with status {run.returncode}, see {log}")

    figure, counts = BENCH_FIGURES[bench]
    try:
        for name, expected in counts.items():
            if printed(run.stdout, name) != expected:
                raise BenchError(f"{name} is not {expected}")
        return printed(run.stdout, figure), run.stdout
    except BenchError as error:
        raise BenchError(f"{bench} on {view}: {error}, see {log}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)

    # Verilog read back from the subcircuit that ngspice simulates
    cells = work / "ctrl_cells.v"
    cells.write_text(make_ctrl.verilog_view())
    views = {
        "rtl":   [ROOT / "rtl" / "ctrl.sv"],
        "cells": [cells, KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"],
    }

    totals = {"failures": 0, "unknown_outputs": 0}
    print(f"{'view':6s} {'failures':>9s} {'unknown_outputs':>16s}  taps with sel unknown")
    for view, sources in views.items():
        failures, _ = simulate(work, view, sources, "ctrl_tb")
        unknown, text = simulate(work, view, sources, "ctrl_reset_tb")
        taps = re.search(r"(?m)^code x: s04 s05 s06 enb (\S+) (\S+) (\S+)", text)
        print(f"{view:6s} {failures:9d} {unknown:16d}  {' '.join(taps.groups()) if taps else 'not printed'}")
        totals["failures"] += failures
        totals["unknown_outputs"] += unknown

    for name, value in totals.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, make_ctrl.NetlistError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"run.py: {error}")
