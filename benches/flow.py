#!/usr/bin/env python3
"""Controller through the stock OpenROAD flow on sky130hd."""

import argparse
import contextlib
import json
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"
WORK = ROOT / "build" / "flow"
DESIGN = "santrimsar_ctrl"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}
TIMED = ("slow", "fast")
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

REPORT_TCL = """\
foreach {{corner lib}} {{{libraries}}} {{
  lappend corners $corner
}}
define_corners {{*}}$corners
foreach {{corner lib}} {{{libraries}}} {{
  read_liberty -corner $corner $lib
}}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]

# setup and hold, recovery and removal included
foreach corner {{{timed}}} {{
  puts "figure setup $corner [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts "figure hold $corner [format %.4f [sta::worst_slack -min -corner $corner]]"
  report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
  report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
}}

# every finding of these checks lies between the two marks
puts "figure checks begin"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "figure checks end"

# power at typical with the timer's default activity
report_power -corner typical -digits 5
"""


def fail(message):
    print(f"flow bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def descendants(pid):
    parents = {}
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                parents[int(entry.name)] = int((entry / "stat").read_text().rsplit(")", 1)[1].split()[1])
            except (OSError, IndexError, ValueError):
                pass
    found, frontier = [], [pid]
    while frontier:
        children = [child for child, parent in parents.items() if parent in frontier]
        found += children
        frontier = children
    return found


def run(command, log, minutes, env=None):
    """Run a command with its output in a log, and kill its whole tree on time-out.

    The tools stay in the caller's process group, so a caller that kills the
    group on its own time-out reaches them too.
    """
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=env)
        try:
            return process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            for pid in [process.pid, *descendants(process.pid)]:
                with contextlib.suppress(ProcessLookupError):
                    os.kill(pid, signal.SIGKILL)
            process.wait()
            fail(f"{command[0]} ran past {minutes} minutes, see {log}")


def run_flow(minutes):
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / part / "sky130hd" / DESIGN, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    cores = min(os.cpu_count() or 1, 4)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        fail("FLOW_HOME is not set")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={cores}"]
    env = os.environ | {"TMPDIR": "/tmp"}
    code = run(command, WORK / "flow.log", minutes, env)
    if code != 0:
        fail(f"the flow exited with {code}, see {WORK / 'flow.log'}")


def route_violations(results, logs):
    metrics = logs / "5_2_route.json"
    if not metrics.exists():
        fail(f"{metrics} is missing")
    found = json.loads(metrics.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in found:
        fail(f"{metrics} has no {key}")
    count = int(found[key])

    # the router's own last report must agree
    text = (logs / "5_2_route.log").read_text()
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        fail("the detailed route log has no violation count")
    if int(counts[-1]) != count:
        fail(f"route metrics say {count} violations, the log {counts[-1]}")
    return count


def report(results, minutes):
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef):
        if not path.exists():
            fail(f"{path} is missing")
    libraries = " ".join(f"{corner} {LIBERTY / name}" for corner, name in CORNERS.items())
    script = WORK / "signoff_report.tcl"
    script.write_text(REPORT_TCL.format(libraries=libraries, odb=odb, sdc=CONSTRAINTS, spef=spef,
                                        timed=" ".join(TIMED)))
    log = WORK / "signoff_report.log"
    code = run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], log, minutes)
    text = log.read_text()
    if code != 0:
        fail(f"openroad exited with {code}, see {log}")
    problems = re.findall(r"(?m)^\[?(?:ERROR|Error).*$", text)
    if problems:
        fail(f"openroad reported: {problems[0]}")

    slack = {}
    for kind, corner, value in re.findall(rf"(?m)^figure (setup|hold) (\w+) ({NUMBER}|\S+)$", text):
        if not re.fullmatch(NUMBER, value) or abs(float(value)) > 1e6:
            fail(f"{kind} slack at {corner} is {value}: no constrained path")
        slack[kind, corner] = float(value)
    missing = [f"{kind}/{corner}" for kind in ("setup", "hold") for corner in TIMED if (kind, corner) not in slack]
    if missing:
        fail(f"no slack read for {', '.join(missing)}")

    checks = re.search(r"(?ms)^figure checks begin$(.*?)^figure checks end$", text)
    if not checks:
        fail("the constraint checks are missing")
    if checks[1].strip():
        fail(f"the constraint checks found: {checks[1].strip().splitlines()[0]}")

    total = re.search(rf"(?m)^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s", text)
    if not total:
        fail("the power report has no total")
    power_mw = float(total[4]) * 1e3
    if not power_mw > 0:
        fail("the power report gives no power")

    setup = min(slack["setup", corner] for corner in TIMED)
    hold = min(slack["hold", corner] for corner in TIMED)
    return setup, hold, power_mw


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--minutes", type=float, default=15, help="time-out of the flow")
    parser.add_argument("--report-only", action="store_true", help="read the last flow's results again")
    parser.add_argument("--work", type=Path, help="another flow folder, with --report-only")
    options = parser.parse_args()

    global WORK
    if options.work:
        if not options.report_only:
            fail("--work only reads a finished flow")
        WORK = options.work.resolve()

    start = time.monotonic()
    if not options.report_only:
        run_flow(options.minutes)
    results = WORK / "results" / "sky130hd" / DESIGN / "base"
    logs = WORK / "logs" / "sky130hd" / DESIGN / "base"
    violations = route_violations(results, logs)
    setup, hold, power_mw = report(results, 5)

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"flow bench: {cpu_seconds() / 60:.2f} CPU minutes, {(time.monotonic() - start) / 60:.2f} minutes",
          file=sys.stderr)


if __name__ == "__main__":
    main()
