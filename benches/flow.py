#!/usr/bin/env python3
"""Controller through the stock OpenROAD flow on sky130hd, timed on the routed layout."""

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
# signoff runs this bench once for each corner of the reported power row, side by side, so each run
# keeps its flow in its own folder
WORK = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
DESIGN = "santrimsar_ctrl"
PLATFORM = "sky130hd"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}
TIMED = ("slow", "fast")
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

REPORT_TCL = """\
define_corners {corners}
{liberty}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
puts "figure parasitics read"

# A driver whose output goes nowhere (dummy clock loads, the spare output of a
# tie cell) has no parasitics, and every other one must have them.
set dangling {{}}
foreach inst [[ord::get_db_block] getInsts] {{
  foreach iterm [$inst getITerms] {{
    if {{![$iterm isOutputSignal]}} {{
      continue
    }}
    set net [$iterm getNet]
    if {{$net eq "NULL" || [llength [$net getITerms]] + [llength [$net getBTerms]] < 2}} {{
      lappend dangling [string map {{\\\\ {{}}}} "[$inst getName]/[[$iterm getMTerm] getName]"]
    }}
  }}
}}
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set unannotated 0
foreach line [split $annotation "\\n"] {{
  if {{[regexp {{^ +(\\S+)$}} $line -> pin]
      && [lsearch -exact $dangling [string map {{\\\\ {{}}}} $pin]] < 0}} {{
    puts "figure unannotated $pin"
    incr unannotated
  }}
}}
puts "figure annotation [llength $dangling] dangling, $unannotated unannotated"

# setup and hold, with recovery, removal and the reset bound
foreach corner {{{timed}}} {{
  puts "figure setup $corner [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts "figure hold $corner [format %.4f [sta::worst_slack -min -corner $corner]]"
  report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
  report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
}}

# every finding of these checks lies between the two marks
puts "figure checks begin"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
foreach corner {{{timed}}} {{
  report_check_types -corner $corner -max_slew -max_capacitance -max_fanout -min_pulse_width -violators
}}
puts "figure checks end"

# power at typical, with random decisions, the reset released and the vote mode tied
set_power_activity -input_ports [get_ports {{in[2] in[3] in[4] in[5]}}] -activity 0.5
set_power_activity -input_ports [get_ports {{in[1] in[6]}}] -activity 0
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
            with contextlib.suppress(OSError, IndexError, ValueError):
                parents[int(entry.name)] = int((entry / "stat").read_text().rsplit(")", 1)[1].split()[1])
    found, frontier = [], [pid]
    while frontier:
        children = [child for child, parent in parents.items() if parent in frontier]
        found += children
        frontier = children
    return found


def run(command, log, minutes, env=None):
    """Run a command with its output in a log, and kill its whole tree on time-out."""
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
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        fail("FLOW_HOME is not set")
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / part / PLATFORM / DESIGN, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    cores = min(len(os.sched_getaffinity(0)), 4)
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={cores}"]
    code = run(command, WORK / "flow.log", minutes, os.environ | {"TMPDIR": "/tmp"})
    if code != 0:
        fail(f"the flow exited with {code}, see {WORK / 'flow.log'}")


def route_violations(logs):
    metrics = logs / "5_2_route.json"
    if not metrics.exists():
        fail(f"{metrics} is missing")
    found = json.loads(metrics.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in found:
        fail(f"{metrics} has no {key}")
    count = int(found[key])

    # the router's own last count must agree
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
    liberty = "\n".join(f"read_liberty -corner {corner} {LIBERTY / name}" for corner, name in CORNERS.items())
    script = WORK / "timing_report.tcl"
    script.write_text(REPORT_TCL.format(corners=" ".join(CORNERS), liberty=liberty, odb=odb,
                                        sdc=CONSTRAINTS, spef=spef, timed=" ".join(TIMED)))
    log = WORK / "timing_report.log"
    code = run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], log, minutes)
    text = log.read_text()
    if code != 0:
        fail(f"openroad exited with {code}, see {log}")
    problems = re.findall(r"(?m)^(?:.*\[(?:ERROR|WARNING) |Error).*$", text)
    if problems:
        fail(f"openroad reported: {problems[0]}")

    # parasitics on every loaded net
    if "figure parasitics read" not in text:
        fail("the parasitics were not read")
    annotation = re.search(r"(?m)^figure annotation (\d+) dangling, (\d+) unannotated$", text)
    if not annotation:
        fail("the parasitic annotation was not checked")
    if int(annotation[2]):
        first = re.search(r"(?m)^figure unannotated (\S+)$", text)
        fail(f"{annotation[2]} loaded nets have no parasitics, {first[1] if first else 'unnamed'} first")

    slack = {}
    for kind, corner, value in re.findall(r"(?m)^figure (setup|hold) (\w+) (\S+)$", text):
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
    parser.add_argument("--minutes", type=float, default=22, help="time-out of the flow")
    parser.add_argument("--report-only", action="store_true", help="time the last flow's results again")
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
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    violations = route_violations(logs)
    setup, hold, power_mw = report(results, 5)

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"flow bench: {cpu_seconds() / 60:.2f} CPU minutes, {(time.monotonic() - start) / 60:.2f} minutes",
          file=sys.stderr)


if __name__ == "__main__":
    main()
