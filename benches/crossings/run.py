#!/usr/bin/env python3
# =============================================================================
# run.py : runs the crossings of benches/crossings/crossings.toml
# =============================================================================
# Each crossing runs the blocks' shortest benches (static for bias, pair,
# buffer, divider and ctrl's code 00; loop for rfilt and comp; psrr for the
# pass device at 10 mA; step for cout and the buffer's slewing) through
# `signoff sim`, one ngspice run per crossing, two crossings at a time, with
# vdd and temp pinned to the corner's. The logs go to build/crossings/, and
# the results table, one line per crossing and row, to build/crossings/table.rst.
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "benches/crossings/crossings.toml"
# a sign-off corner that is a crossing too, run from the same configuration
SIGNOFF_CORNERS = ["ss_cold"]
BENCHES = ["static", "loop", "psrr", "step"]
OUT = ROOT / "build" / "crossings"
AT_ONCE = int(os.environ.get("JOBS", "2"))


def _load(path):
    with open(ROOT / path, "rb") as handle:
        data = tomllib.load(handle)
    merged = {"corner": [], "spec": []}
    if "include" in data:
        for key, value in _load(data["include"]).items():
            merged.setdefault(key, []).extend(value)
    for key in ("corner", "spec"):
        merged[key].extend(data.get(key, []))
    return merged


def crossings():
    config = _load(CONFIG)
    corners = {corner["name"]: corner for corner in config["corner"]}
    names = SIGNOFF_CORNERS + [c["name"] for c in tomllib.loads(
        (ROOT / CONFIG).read_text()).get("corner", [])]
    figures = {row["name"]: row["figure"] for row in config["spec"]}
    return [corners[name] for name in names], figures


def run(corner):
    name = corner["name"]
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", name, "--samples", "0",
               "--at", f"vdd={corner['vdd']}", "--at", f"temp={corner['temp']}",
               "-j", "1", "--out", str(OUT / name)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{name}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    return name, result.returncode, result.stdout


ROW = re.compile(r"row (\w+), ([^:]+): (.*)")


def table(results, figures):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Crossing", "     - Bench",
             "     - Row (figure)", "     - Result", "     - Status"]
    for name, code, stdout in results:
        broken = [line for line in stdout.splitlines()
                  if re.match(rf"\w+ {name}\b.*: (the |\d+ of \d+ runs failed)", line)]
        for line in broken:
            bench = line.split()[0]
            lines += [f"   * - {name}", f"     - {bench}", "     - (run)",
                      f"     - {line.split(': ', 1)[1][:160]}", "     - failed"]
        for line in stdout.splitlines():
            match = ROW.match(line)
            if not match:
                continue
            row, status, text = match.groups()
            figure = figures.get(row, "?")
            # the figure with its unit, and met or missed; the view is the
            # configuration's and the corner is the crossing's, so neither is repeated
            lines += [f"   * - {name}", f"     - {figure.split('.')[0]}",
                      f"     - {row} ({figure.split('.')[-1]})",
                      f"     - {text.split(' (')[0]}", f"     - {status.split(' on ')[0]}"]
        if code not in (0, 1):
            lines += [f"   * - {name}", "     - all", "     - (signoff)",
                      f"     - exit {code}: {stdout.strip().splitlines()[-1:]}", "     - error"]
    return "\n".join(lines) + "\n"


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    corners, figures = crossings()
    with ThreadPoolExecutor(AT_ONCE) as pool:
        results = list(pool.map(run, corners))
    text = table(results, figures)
    (OUT / "table.rst").write_text(text)
    print(text)
    for name, code, stdout in results:
        print(f"{name}: signoff sim exit {code}, log build/crossings/{name}.log")
    return 2 if any(code not in (0, 1) for _, code, _ in results) else 0


if __name__ == "__main__":
    sys.exit(main())
