#!/usr/bin/env python3
"""Sequencer through the stock OpenROAD flow, with route violations and derated slack at each corner."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}

# The flow reports only the worst slack over both corners, so the routed design is timed again
# here with one report per corner and check. The SDC holds the 5% derates, and the flow's own
# extraction serves both corners.
TIMING_TCL = """\
define_corners {corners}
{liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
foreach corner {{{corners}}} {{
  report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 4 \\
    > {folder}/setup_$corner.rpt
  report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 4 \\
    > {folder}/hold_$corner.rpt
}}
"""


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    return path.read_text()


def route_violations(log, name="route log"):
    """Violations left by the detailed router plus antenna violations on nets, from its log."""
    done = log.find("Complete detail routing")
    if done < 0:
        raise ReportError(f"{name}: detailed routing did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)", log[:done], re.M)
    if not counts:
        raise ReportError(f"{name}: no violation count before the end of detailed routing")
    antennas = re.findall(r"^\[INFO ANT-0002\]\s+Found (\S+) net violations", log[done:], re.M)
    if not antennas:
        raise ReportError(f"{name}: no antenna check after detailed routing")
    try:
        return int(counts[-1].rstrip(".")) + int(antennas[-1])
    except ValueError:
        raise ReportError(f"{name}: unreadable count {counts[-1]!r} or {antennas[-1]!r}") from None


def worst_slack(report, corner, path_type, name="timing report"):
    """Worst slack in a report_checks report, whose every path must be of that corner and type."""
    if "No paths found" in report:
        raise ReportError(f"{name}: no paths found")
    paths = re.split(r"^Startpoint:", report, flags=re.M)[1:]
    if not paths:
        raise ReportError(f"{name}: no paths")
    slacks = []
    for number, path in enumerate(paths, start=1):
        where = f"{name}, path {number}"
        corners = re.findall(r"^Corner: (\S+)", path, re.M)
        types = re.findall(r"^Path Type: (\S+)", path, re.M)
        if corners != [corner]:
            raise ReportError(f"{where}: corner {corners}, expected {corner}")
        if types != [path_type]:
            raise ReportError(f"{where}: path type {types}, expected {path_type}")
        lines = [line for line in path.splitlines() if "slack" in line]
        if len(lines) != 1:
            raise ReportError(f"{where}: {len(lines)} slack lines")
        match = re.fullmatch(r"\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*", lines[0])
        if not match:
            raise ReportError(f"{where}: unreadable slack line {lines[0].strip()!r}")
        slack = float(match.group(1))
        if (slack < 0) != (match.group(2) == "VIOLATED"):
            raise ReportError(f"{where}: slack {slack} disagrees with {match.group(2)}")
        slacks.append(slack)
    return min(slacks)


def worst_over_corners(folder, check):
    """Worst slack of one check over every corner, each from its own report."""
    return min(worst_slack(read_text(Path(folder) / f"{check}_{corner}.rpt"), corner,
                           CHECKS[check], f"{check}_{corner}.rpt")
               for corner in CORNERS)


def make_command(work):
    return ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1"]


def flow_variables(work, env, names):
    """The flow's own values of some variables, as its Makefile sets them."""
    run = subprocess.run(make_command(work) + [f"print-{name}" for name in names], cwd=work,
                         env=env, capture_output=True, text=True)
    if run.returncode != 0:
        raise ReportError(f"make could not print the flow's variables:\n{run.stderr}")
    values = {}
    for line in run.stdout.splitlines():
        key, colon, value = line.partition(":")
        if colon and key in names:
            values[key] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise ReportError(f"the flow does not set {', '.join(missing)}")
    return values


def run_logged(command, work, env, log):
    with open(log, "w") as handle:
        run = subprocess.run(command, cwd=work, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        tail = "\n".join(read_text(log).splitlines()[-30:])
        raise ReportError(f"{command[0]} failed with exit {run.returncode}, see {log}:\n{tail}")


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise ReportError(f"{name} is not set")
    for tool in ("make", "yosys", "openroad"):
        if not shutil.which(tool):
            raise ReportError(f"{tool} is not on the path")

    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        work = ROOT / "build" / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES="1")

    names = ["CORNERS", "RESULTS_DIR", "LOG_DIR", "SDC_FILE"]
    names += [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    values = flow_variables(work, env, names)
    if tuple(values["CORNERS"]) != CORNERS:
        raise ReportError(f"the flow's corners are {values['CORNERS']}, expected {list(CORNERS)}")

    # Flow
    run_logged(make_command(work), work, env, work / "make.log")
    results = Path(values["RESULTS_DIR"][0])
    violations = route_violations(read_text(Path(values["LOG_DIR"][0]) / "5_2_route.log"),
                                  "5_2_route.log")

    # Timing at each corner
    timing = work / "timing"
    timing.mkdir()
    liberty = "\n".join(f"read_liberty -corner {corner} {path}" for corner in CORNERS
                        for path in values[f"{corner.upper()}_LIB_FILES"])
    for suffix in ("odb", "spef"):
        if not (results / f"6_final.{suffix}").is_file():
            raise ReportError(f"the flow wrote no 6_final.{suffix}")
    script = timing / "timing.tcl"
    script.write_text(TIMING_TCL.format(
        corners=" ".join(CORNERS), liberty=liberty, odb=results / "6_final.odb",
        sdc=values["SDC_FILE"][0], spef=results / "6_final.spef", folder=timing))
    run_logged(["openroad", "-threads", "1", "-no_init", "-no_splash", "-exit", str(script)],
               timing, env, timing / "timing.log")
    setup = worst_over_corners(timing, "setup")
    hold = worst_over_corners(timing, "hold")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
