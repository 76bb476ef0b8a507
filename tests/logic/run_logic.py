#!/usr/bin/env python3
"""Controller bench and reset test in Icarus Verilog, printed as figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONTROLLER = ROOT / "rtl" / "santrimsar_ctrl.sv"
LOGIC = ROOT / "tests" / "logic"

RUNS = {
    "bench": ([LOGIC / "converter_model.sv", LOGIC / "logic_bench.sv"],
              ["checks", "codes_checked", "cal_clocks", "cal_clocks_noisy", "cal_clocks_one_vote", "first_dvalid_clocks",
               "first_dvalid_clocks_one_vote", "latency_clocks", "searches_judged", "closing_moves",
               "search_worst_codes",
               "one_vote_noisy_worst_codes", "failures"]),
    "reset": ([LOGIC / "reset_test.sv"], ["reset_samples", "reset_unknowns"]),
}
MUST_BE_ZERO = ["failures", "reset_unknowns"]


class RunError(RuntimeError):
    pass


def simulate(name, sources, workdir):
    image = workdir / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(CONTROLLER)]
                           + [str(source) for source in sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise RunError(f"{name}: iverilog failed\n{build.stderr}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=workdir)
    (workdir / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RunError(f"{name}: vvp exited with {run.returncode}\n{run.stdout}{run.stderr}")
    return run.stdout


def read_figures(name, text, names):
    found = dict(re.findall(r"^(\w+) = (-?\d+)$", text, re.MULTILINE))
    missing = [figure for figure in names if figure not in found]
    if missing:
        raise RunError(f"{name}: no figure {', '.join(missing)} in its output\n{text}")
    return {figure: int(found[figure]) for figure in names}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true",
                        help="exit non-zero unless failures and reset_unknowns are 0")
    arguments = parser.parse_args()

    # a missing tool, a failed build or run, or a missing figure exits 2
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"error: {tool} not found", file=sys.stderr)
            return 2

    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        for name, (sources, names) in RUNS.items():
            output = simulate(name, sources, workdir)
            for line in output.splitlines():
                if line.startswith("FAIL") or line.startswith("unknown"):
                    print(line)
            figures.update(read_figures(name, output, names))
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for figure, value in figures.items():
        print(f"{figure} = {value}")
    if arguments.check and any(figures[figure] for figure in MUST_BE_ZERO):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
