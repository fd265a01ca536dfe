#!/usr/bin/env python3
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "dac_logic"
PLATFORM = "sky130hd"
FLOW_FOLDERS = ("logs", "objects", "reports", "results", "platform", "timing")
MAX_CORES = 2

# Slow timing takes the kit's maximum wire RC and fast timing its minimum
RC_RULES = {
    "slow": "sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre",
    "fast": "sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre",
}

TIMING_TCL = """\
read_liberty @LIB@
read_db @ODB@
read_sdc @SDC@
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# PARASITICS
# extract_parasitics does not annotate the timer, so the SPEF is written and read back
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file @RULES@
write_spef parasitics.spef
read_spef parasitics.spef

# Drivers left without parasitics, apart from the clock tree's dummy loads, whose outputs have no net
sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set unannotated 0
foreach line [split $annotation "\\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} { continue }
  set pin [get_pins -quiet $name]
  if {$pin ne "" && [$pin net] eq "NULL"} { continue }
  incr unannotated
}
set handle [open unannotated.txt w]
puts $handle "unannotated_drivers = $unannotated"
close $handle

# REPORTS
check_setup -verbose > check_setup.rpt
report_checks -path_delay max -format full_clock_expanded -digits 3 > setup.rpt
report_checks -path_delay min -format full_clock_expanded -digits 3 > hold.rpt
"""


class FlowError(Exception):
    pass


@dataclass
class TimingPath:
    start: str
    end: str
    slack: float
    corner: str = ""


# REPORT PARSERS

STARTPOINT = re.compile(r"^Startpoint:\s+(\S+)")
ENDPOINT = re.compile(r"^Endpoint:\s+(\S+)")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")


def parse_paths(text, source, corner=""):
    if "No paths found" in text:
        raise FlowError(f"{source}: the timer found no path")
    paths = []
    start = end = None
    for number, line in enumerate(text.splitlines(), 1):
        if match := STARTPOINT.match(line):
            if start is not None:
                raise FlowError(f"{source}:{number}: a new path starts before the last one has a slack")
            start = match.group(1)
        elif match := ENDPOINT.match(line):
            if start is None or end is not None:
                raise FlowError(f"{source}:{number}: an endpoint out of place")
            end = match.group(1)
        elif "slack (" in line:
            match = SLACK.match(line)
            if match is None:
                raise FlowError(f"{source}:{number}: unreadable slack line: {line.strip()}")
            if start is None or end is None:
                raise FlowError(f"{source}:{number}: a slack with no start or end point")
            slack = float(match.group(1))
            if (slack < 0) != (match.group(2) == "VIOLATED") and slack != 0:
                raise FlowError(f"{source}:{number}: slack {slack} is marked {match.group(2)}")
            paths.append(TimingPath(start, end, slack, corner))
            start = end = None
    if start is not None:
        raise FlowError(f"{source}: the last path has no slack")
    if not paths:
        raise FlowError(f"{source}: no timing path in the report")
    return paths


def worst_path(paths):
    if not paths:
        raise FlowError("no timing path at any corner")
    return min(paths, key=lambda path: path.slack)


def parse_check_setup(text, source):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if lines:
        raise FlowError(f"{source}: the constraints leave paths out: {lines[0]}")


def parse_unannotated(text, source):
    match = re.fullmatch(r"\s*unannotated_drivers = (\d+)\s*", text)
    if match is None:
        raise FlowError(f"{source}: unreadable annotation count")
    count = int(match.group(1))
    if count:
        raise FlowError(f"{source}: {count} loaded drivers have no extracted parasitics")


def parse_route_violations(text, source):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source}: not JSON ({error})") from None
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"{source}: no count under {key}")
        total += value
    return total


def parse_make_variables(text, names):
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            found[name] = value.split()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return found


# RUNNING

def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def kit_path(variable, *parts):
    base = os.environ.get(variable)
    if not base:
        raise FlowError(f"{variable} is not set")
    path = Path(base, *parts)
    if not path.exists():
        raise FlowError(f"missing {path}")
    return path


def run(command, log, cwd, env):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-15:]
        raise FlowError(f"{command[0]} exited {result.returncode}, see {log}\n" + "\n".join(tail))


def make_command(work, cores):
    return [
        "make", "-f", str(kit_path("FLOW_HOME", "Makefile")),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}",
        f"PLATFORM_DIR={work}/platform",
        f"NUM_CORES={cores}",
    ]


def platform_view(work):
    # The SDC that the flow writes after each stage drops set_timing_derate, so the derate goes
    # into the platform's derate.tcl, which the flow sources after every read_sdc.
    stock = kit_path("FLOW_HOME", "platforms", PLATFORM)
    view = work / "platform"
    view.mkdir()
    for entry in stock.iterdir():
        if entry.name != "derate.tcl":
            (view / entry.name).symlink_to(entry)
    derates = [line for line in SDC.read_text().splitlines() if line.startswith("set_timing_derate")]
    if not derates:
        raise FlowError(f"{SDC} sets no derate")
    (view / "derate.tcl").write_text("\n".join(derates) + "\n")


def corner_timing(corner, lib, odb, folder, env):
    folder.mkdir(parents=True)
    rules = kit_path("PDK_ROOT", RC_RULES[corner])
    script = TIMING_TCL
    for key, value in (("@LIB@", lib), ("@ODB@", odb), ("@SDC@", SDC), ("@RULES@", rules)):
        script = script.replace(key, str(value))
    (folder / "timing.tcl").write_text(script)
    run(["openroad", "-no_init", "-exit", "timing.tcl"], folder / "timing.log", folder, env)

    parse_unannotated(read_text(folder / "unannotated.txt"), folder / "unannotated.txt")
    parse_check_setup(read_text(folder / "check_setup.rpt"), folder / "check_setup.rpt")
    setup = parse_paths(read_text(folder / "setup.rpt"), folder / "setup.rpt", corner)
    hold = parse_paths(read_text(folder / "hold.rpt"), folder / "hold.rpt", corner)
    return setup, hold


def main():
    parser = argparse.ArgumentParser(description="Route dac_logic with the stock flow and time it at both corners.")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    args = parser.parse_args()

    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    for name in FLOW_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)

    cores = max(1, min(MAX_CORES, len(os.sched_getaffinity(0))))
    env = dict(os.environ, TMPDIR="/tmp")  # abc hangs with a long TMPDIR
    make = make_command(work, cores)

    # FLOW
    platform_view(work)
    run(make + ["finish"], work / "make.log", work, env)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    odb = results / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"missing {odb}")
    violations = parse_route_violations(read_text(logs / "5_2_route.json"), logs / "5_2_route.json")

    # TIMING, ONE CORNER AT A TIME
    names = ["CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    printed = subprocess.run(make + [f"print-{name}" for name in names], cwd=work, env=env,
                             capture_output=True, text=True)
    if printed.returncode != 0:
        raise FlowError(f"make print exited {printed.returncode}: {printed.stderr.strip()}")
    variables = parse_make_variables(printed.stdout, names)
    if sorted(variables["CORNERS"]) != sorted(RC_RULES):
        raise FlowError(f"the flow's corners are {variables['CORNERS']}, not slow and fast")
    setup_paths, hold_paths = [], []
    for corner in ("slow", "fast"):
        libs = variables[f"{corner.upper()}_LIB_FILES"]
        if len(libs) != 1:
            raise FlowError(f"{corner} corner has {len(libs)} libraries, expected one")
        setup, hold = corner_timing(corner, libs[0], odb, work / "timing" / corner, env)
        setup_paths += setup
        hold_paths += hold
    worst_setup = worst_path(setup_paths)
    worst_hold = worst_path(hold_paths)

    # SUMMARY
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    summary = [
        f"setup {worst_setup.slack:.3f} ns at {worst_setup.corner}: {worst_setup.start} to {worst_setup.end}",
        f"hold {worst_hold.slack:.3f} ns at {worst_hold.corner}: {worst_hold.start} to {worst_hold.end}",
        f"cores {cores}, cpu {usage.ru_utime + usage.ru_stime:.0f} s, peak {usage.ru_maxrss / 1024:.0f} MB",
    ]
    (work / "summary.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(summary), file=sys.stderr)
    print(f"setup_slack_ns = {worst_setup.slack:.3f}")
    print(f"hold_slack_ns = {worst_hold.slack:.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
