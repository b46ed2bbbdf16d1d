#!/usr/bin/env python3
# =============================================================================
# run.py : ctrl through the stock OpenROAD flow to routed
# =============================================================================
import difflib
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
sys.path.insert(0, str(ROOT / "circuits"))
import make_ctrl  # noqa: E402

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/nonexistent"))
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNER_LIBS = {"slow": KIT_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib",
               "fast": KIT_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib"}

# KLayout density rules that the kit's deck judges over a whole chip
CHIP_LEVEL = re.compile(r"(?i)\bglobal\b.*\bdensity\b|\bchip area\b")


class FlowError(Exception):
    pass


def last_count(text, pattern, what):
    counts = re.findall(pattern, text)
    if not counts:
        raise FlowError(f"no {what} count in the flow's log")
    return int(counts[-1])


# -----------------------------------------------------------------------------
# Stock flow
# -----------------------------------------------------------------------------
def run_flow(work):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES="2")
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", "finish", "drc"]
    log = work / "flow.log"
    with log.open("w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment).returncode
    if status:
        raise FlowError(f"the flow stopped with status {status}, see {log}")


# -----------------------------------------------------------------------------
# Slack at both corners
# -----------------------------------------------------------------------------
def slacks(results, work):
    environment = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"), FLOW_SPEF=str(results / "6_final.spef"),
                       FLOW_SDC=str(ROOT / "flow" / "constraint.sdc"),
                       FLOW_SLOW_LIB=str(CORNER_LIBS["slow"]), FLOW_FAST_LIB=str(CORNER_LIBS["fast"]))
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                          str(ROOT / "flow" / "slack.tcl")],
                         capture_output=True, text=True, env=environment)
    (work / "slack.log").write_text(run.stdout + run.stderr)
    found = {(corner, check): float(value) for corner, check, value
             in re.findall(r"(?m)^slack (slow|fast) (setup|hold) (-?[0-9.]+)$", run.stdout)}
    if run.returncode or len(found) != 4:
        raise FlowError(f"slack.tcl gave {len(found)} of 4 slacks, see {work / 'slack.log'}")
    return found


# -----------------------------------------------------------------------------
# DRC counts
# -----------------------------------------------------------------------------
def klayout_counts(lyrdb):
    tree = ElementTree.parse(lyrdb)
    chip_level = {category.findtext("name") for category in tree.iter("category")
                  if CHIP_LEVEL.search(category.findtext("description") or "")}
    counted = skipped = 0
    for item in tree.iter("item"):
        category = (item.findtext("category") or "").strip("'")
        multiplicity = int(item.findtext("multiplicity") or 1)
        if category in chip_level:
            skipped += multiplicity
        else:
            counted += multiplicity
    return counted, skipped


def drc_counts(logs, reports):
    route_log = (logs / "5_2_route.log").read_text()
    counts = {
        "route": last_count(route_log, r"DRT-0199\]\s+Number of violations = (\d+)", "detailed route"),
        "antenna nets": last_count(route_log, r"ANT-0002\] Found (\d+) net violations", "antenna net"),
        "antenna pins": last_count(route_log, r"ANT-0001\] Found (\d+) pin violations", "antenna pin"),
    }
    counts["klayout"], chip_level = klayout_counts(reports / "6_drc.lyrdb")
    return counts, chip_level


# -----------------------------------------------------------------------------
# Subcircuit against the routed netlist
# -----------------------------------------------------------------------------
def stale_lines(results, work):
    fresh = make_ctrl.subcircuit(results / "6_final.v")
    (work / "ctrl.sp").write_text(fresh)
    committed = make_ctrl.SUBCIRCUIT.read_text()
    return list(difflib.unified_diff(committed.splitlines(), fresh.splitlines(),
                                     "circuits/ctrl.sp", "routed", lineterm=""))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    place = Path("ihp-sg13g2") / "ctrl" / "base"
    results, logs, reports = (work / folder / place for folder in ("results", "logs", "reports"))

    run_flow(work)
    found = slacks(results, work)
    counts, chip_level = drc_counts(logs, reports)
    stale = stale_lines(results, work)

    print(f"{'corner':8s} {'setup_ns':>9s} {'hold_ns':>9s}")
    for corner in CORNER_LIBS:
        print(f"{corner:8s} {found[corner, 'setup']:9.3f} {found[corner, 'hold']:9.3f}")
    print("drc     " + ", ".join(f"{name} {count}" for name, count in counts.items())
          + f" (and {chip_level} chip-level density results of the KLayout deck, not counted)")
    print(f"slack_ns = {min(found.values()):.3f}")
    print(f"violations = {sum(counts.values())}")

    if stale:
        print("\n".join(stale))
        raise FlowError("circuits/ctrl.sp is not what the routed netlist gives; "
                        "run python3 circuits/make_ctrl.py on it and commit the result")
    print("circuits/ctrl.sp is the routed netlist's")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, make_ctrl.NetlistError, OSError, subprocess.SubprocessError, ElementTree.ParseError) as error:
        sys.exit(f"run.py: {error}")
