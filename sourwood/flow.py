# =============================================================================
# flow.py  --  stock OpenROAD flow of the trim search logic
# =============================================================================

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time

from sourwood.post import report

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG    = os.path.join(ROOT, "flow", "config.mk")
SDC       = os.path.join(ROOT, "flow", "trim_search.sdc")
DESIGN    = "trim_search"
PLATFORM  = "ihp-sg13g2"
CORNERS   = ("slow", "fast")
NUM_CORES = 2


class FlowError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Report parsers
# -----------------------------------------------------------------------------

def make_variable(text, name):
    """Value of NAME from the flow's print-NAME output."""
    values = [line[len(name) + 2:].strip() for line in text.splitlines()
              if line.startswith(name + ": ")]
    if len(values) != 1 or not values[0]:
        raise FlowError(f"the flow does not define {name}")
    return values[0]


WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")


def worst_slacks(text):
    """Setup and hold worst slack in ns from report_worst_slack -max and -min."""
    found = {}
    for line in text.splitlines():
        match = WORST_SLACK.match(line.strip())
        if not match:
            continue
        kind, number = match.groups()
        if kind in found:
            raise FlowError(f"the report holds two worst {kind} slacks")
        try:
            value = float(number)
        except ValueError:
            raise FlowError(f"worst {kind} slack is not a number: {number}") from None
        # An unconstrained design reports INF
        if not math.isfinite(value):
            raise FlowError(f"worst {kind} slack is {number}; nothing is timed")
        found[kind] = value
    missing = {"max", "min"} - set(found)
    if missing:
        raise FlowError(f"the report holds no worst {' or '.join(sorted(missing))} slack")
    return found["max"], found["min"]


def worst_corner(slacks):
    """Worst setup and hold over the corners, each as (slack, corner).

    slacks maps a corner name to its (setup, hold) pair.
    """
    if not slacks:
        raise FlowError("no corner was timed")
    setup = min((pair[0], corner) for corner, pair in slacks.items())
    hold = min((pair[1], corner) for corner, pair in slacks.items())
    return setup, hold


DRC_LINE = re.compile(r"^(violation type: .+|srcs: .*|bbox = \(.*\) - \(.*\) on Layer \S+)$")


def drc_count(text):
    """Violations listed in a detailed-routing DRC report (empty when clean)."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        entry = line.strip()
        if not entry:
            continue
        if not DRC_LINE.match(entry):
            raise FlowError(f"line {number} of the DRC report is not understood: {entry}")
        if entry.startswith("violation type: "):
            count += 1
    return count


FINAL_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")


def route_log_violations(text):
    """Violations left after the last detailed-routing iteration in the route log."""
    count, complete = None, False
    for line in text.splitlines():
        match = FINAL_VIOLATIONS.match(line.strip())
        if match:
            count, complete = int(match.group(1)), False
        elif line.startswith("[INFO DRT-0198] Complete detail routing."):
            complete = True
    if count is None:
        raise FlowError("the route log holds no violation count")
    if not complete:
        raise FlowError("the route log ends before detailed routing completes")
    return count


# -----------------------------------------------------------------------------
# Flow and timing runs
# -----------------------------------------------------------------------------

def read(path):
    try:
        with open(path) as file:
            return file.read()
    except OSError:
        raise FlowError(f"missing report {path}") from None


def flow_environment():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    env = dict(os.environ)
    # yosys-abc hangs in a long TMPDIR when TERM is unset or dumb
    env["TMPDIR"] = "/tmp"
    env["NUM_CORES"] = str(NUM_CORES)
    return env


def make_command(work):
    return ["make", "--no-print-directory", "-f",
            os.path.join(os.environ["FLOW_HOME"], "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}"]


def run_flow(work, env):
    """Whole flow from Verilog to GDS, with wall and CPU time in seconds."""
    log_path = os.path.join(work, "flow.log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run(make_command(work), cwd=work, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise FlowError(f"the flow failed (exit {result.returncode}), see {log_path}")
    return wall, cpu


def corner_libraries(work, env):
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS] + ["CORNERS"]
    result = subprocess.run(make_command(work) + [f"print-{name}" for name in names],
                            cwd=work, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"the flow's variables cannot be read: {result.stderr.strip()}")
    if make_variable(result.stdout, "CORNERS").split() != list(CORNERS):
        raise FlowError(f"the flow's CORNERS are not {' '.join(CORNERS)}")
    return {corner: make_variable(result.stdout, f"{corner.upper()}_LIB_FILES").split()
            for corner in CORNERS}


def sta_script(libraries, results):
    lines = [f"read_liberty {path}" for path in libraries]
    lines += [
        f"read_db {results}/6_final.odb",
        f"read_sdc {SDC}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {results}/6_final.spef",
        "report_checks -path_delay max -format full_clock_expanded -digits 4",
        "report_checks -path_delay min -format full_clock_expanded -digits 4",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
    ]
    return "\n".join(lines) + "\n"


STA_TROUBLE = re.compile(r"^(\[ERROR|\[WARNING|Error|Warning)", re.MULTILINE)


def time_corner(work, corner, libraries, results):
    """Setup and hold worst slack of the routed design with one corner loaded."""
    script = os.path.join(work, f"sta_{corner}.tcl")
    report_path = os.path.join(work, f"sta_{corner}.rpt")
    with open(script, "w") as file:
        file.write(sta_script(libraries, results))
    with open(report_path, "w") as report_file:
        result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", script],
                                cwd=work, stdout=report_file, stderr=subprocess.STDOUT)
    text = read(report_path)
    # Warnings fail too, because a SPEF that misses the netlist only warns
    if result.returncode != 0 or STA_TROUBLE.search(text):
        raise FlowError(f"timing at {corner} failed or warned, see {report_path}")
    return worst_slacks(text), report_path


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def figures(work):
    env = flow_environment()
    orfs = os.path.join(work, "orfs")
    shutil.rmtree(orfs, ignore_errors=True)
    os.makedirs(orfs)
    wall, cpu = run_flow(orfs, env)
    tail = os.path.join(PLATFORM, DESIGN, "base")
    results = os.path.join(orfs, "results", tail)
    reports = os.path.join(orfs, "reports", tail)
    logs = os.path.join(orfs, "logs", tail)

    slacks, sources = {}, {}
    for corner, libraries in corner_libraries(orfs, env).items():
        slacks[corner], sources[corner] = time_corner(work, corner, libraries, results)
    (setup, setup_corner), (hold, hold_corner) = worst_corner(slacks)

    drc_path = os.path.join(reports, "5_route_drc.rpt")
    route_log = os.path.join(logs, "5_2_route.log")
    violations = drc_count(read(drc_path))
    if violations != route_log_violations(read(route_log)):
        raise FlowError(f"{drc_path} and {route_log} disagree on the violation count")

    finish = json.loads(read(os.path.join(logs, "6_report.json")))
    try:
        cells = finish["finish__design__instance__count__stdcell"]
        fillers = finish.get("finish__design__instance__count__class:fill_cell", 0)
        die = finish["finish__design__die__area"]
        core = finish["finish__design__core__area"]
    except KeyError as error:
        raise FlowError(f"6_report.json holds no {error}") from None

    print(f"flow_work: {orfs}")
    print(f"flow_time: {wall:.0f} s wall, {cpu:.0f} s CPU on {NUM_CORES} cores")
    print(f"flow_design: {cells} cells and {fillers} fillers, "
          f"die {die:g} um2, core {core:g} um2 (6_report.json)")
    for corner in CORNERS:
        print(f"flow_{corner}: setup {slacks[corner][0]:.4f} ns, hold {slacks[corner][1]:.4f} ns "
              f"({sources[corner]})")
    print(f"flow_setup_source: {setup_corner} corner, {sources[setup_corner]}")
    print(f"flow_hold_source: {hold_corner} corner, {sources[hold_corner]}")
    print(f"flow_route_source: {drc_path}, matching the last count in {route_log}")
    yield "setup_slack_ns", setup
    yield "hold_slack_ns", hold
    yield "route_violations", violations


def main():
    parser = argparse.ArgumentParser(prog="sourwood.flow")
    parser.add_argument("--work", help="work folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()
    work = args.work or os.environ.get("SIGNOFF_DIR")
    if not work:
        print("sourwood.flow: give --work or run it as a signoff command bench", file=sys.stderr)
        sys.exit(1)
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)
    report("sourwood.flow", lambda: figures(work))


if __name__ == "__main__":
    main()
