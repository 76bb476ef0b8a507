#!/usr/bin/env python3
"""Writes doc/crossings.rst from the runs of make crossings."""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)[ \t]*$", re.M)


class ReportError(Exception):
    """A configuration that cannot be read."""


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    minimum: float = None
    maximum: float = None
    samples: int = 0
    role: str = "binding"

    def limit_text(self):
        if self.maximum is not None:
            return f"at most {self.maximum:g} {self.unit}".strip()
        if self.minimum is not None:
            return f"at least {self.minimum:g} {self.unit}".strip()
        return "reported"

    def meets(self, value):
        if self.maximum is not None and value > self.maximum:
            return False
        if self.minimum is not None and value < self.minimum:
            return False
        return True


@dataclass
class Run:
    bench: str
    crossing: str
    command: str = ""
    cpu_s: float = None
    figures: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    misses: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    ran: bool = True


def read_configuration(path, root):
    """Corners, cells and rows of a configuration and everything it includes."""
    if not path.is_file():
        raise ReportError(f"{path}: no such configuration")
    try:
        own = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    merged = {"corner": [], "cell": [], "spec": []}
    includes = own.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = read_configuration(root / name, root)
        for key in merged:
            merged[key] += included[key]
    for key in merged:
        merged[key] += own.get(key, [])
    merged["crossings"] = [corner["name"] for corner in own.get("corner", [])]
    return merged


def bench_rows(specs, bench):
    """Rows that judge a bench's figures, one per figure.

    A row bound to the typical corner alone is kept for reference only where no row binds the
    same figure at the other corners."""
    found = {}
    for spec in specs:
        owner, _, figure = spec["figure"].partition(".")
        if owner != bench:
            continue
        row = Row(spec["name"], figure, spec.get("unit", ""), spec.get("min"), spec.get("max"), spec.get("samples", 0))
        corners = set(spec.get("corners", ["every"]))
        if spec.get("stretch") or (row.minimum is None and row.maximum is None):
            row.role = "reported"
        elif corners <= {"typical"}:
            row.role = "typical"
        order = ["binding", "typical", "reported"]
        held = found.get(figure)
        if held is None or order.index(row.role) < order.index(held.role):
            found[figure] = row
    return list(found.values())


def blocks(cells):
    """Benches in the order of the cell list, each with its cells."""
    found = {}
    for cell in cells:
        found.setdefault(cell["bench"], []).append(cell["name"])
    return found


def printed_figures(folder):
    figures = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.is_file():
            figures.update(FIGURE_LINE.findall(path.read_text()))
    return figures


def cpu_seconds(path):
    """User and system time from the last line of a GNU time -f '%U %S' record."""
    if not path.is_file():
        return None
    lines = path.read_text().split("\n")
    try:
        return sum(float(word) for word in [line for line in lines if line.strip()][-1].split())
    except (IndexError, ValueError):
        return None


def read_run(runs, bench, crossing, rows):
    run = Run(bench, crossing, rows=rows)
    base = runs / crossing / bench
    command = base.with_suffix(".command")
    status = base.with_suffix(".status")
    if not command.is_file() and not status.is_file():
        run.ran = False
        return run
    run.command = command.read_text().strip() if command.is_file() else ""
    run.cpu_s = cpu_seconds(base.with_suffix(".time"))

    folders = sorted(path for path in (base / "spec" / bench).glob("*") if path.is_dir())
    if len(folders) != 1:
        run.errors.append(f"{len(folders)} run folders where one was expected")
    else:
        run.figures = printed_figures(folders[0])

    for row in rows:
        text = run.figures.get(row.figure)
        try:
            value = float(text)
        except (TypeError, ValueError):
            value = math.nan
        if not math.isfinite(value):
            run.errors.append(f"{row.figure} not printed as a number")
        elif row.role != "reported" and not row.meets(value):
            run.misses.append(row)

    try:
        code = int(status.read_text())
    except (OSError, ValueError):
        run.errors.append("the run never finished")
        return run
    if code != 0 and not run.misses and not run.errors:
        run.errors.append(f"signoff sim exited with {code} though every row was met")
    return run


def table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        text.append(f"   * - {cells[0]}".rstrip())
        text += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(text)


def verdict(run):
    if not run.ran:
        return "not run"
    if run.errors:
        return "failed"
    binding = [row.figure for row in run.misses if row.role == "binding"]
    typical = [row.figure for row in run.misses if row.role == "typical"]
    if binding:
        return "missed " + ", ".join(binding)
    if typical:
        return "met, " + ", ".join(typical) + " beyond the typical limit"
    return "met"


def figure_cell(run, row):
    if not run.ran:
        return ""
    value = run.figures.get(row.figure, "")
    if row in run.misses:
        return f"{value} (beyond)"
    return value or "none"


def render(configuration, runs_by_bench):
    corners = {corner["name"]: corner for corner in configuration["corner"]}
    crossings = configuration["crossings"]
    cells = blocks(configuration["cell"])
    signoff_corners = [name for name in corners if name not in crossings]
    signoff_corners = ", ".join(signoff_corners[:-1]) + " and " + signoff_corners[-1]

    crossing_lines = []
    for name in crossings:
        corner = corners[name]
        passives = f"{corner.get('res', '')} / {corner.get('cap', '')}".strip(" /")
        crossing_lines.append([name, corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                               passives or "typical"])

    summary = []
    for bench, runs in runs_by_bench.items():
        summary.append([f"{bench} ({', '.join(cells[bench])})"] + [verdict(run) for run in runs])

    text = [
        ".. generated by benches/crossings_report.py from the runs of make crossings; do not edit",
        "",
        "Crossings of the operating ranges",
        "=================================",
        "",
        f"The sign-off corners are {signoff_corners}. The operating ranges of the",
        "specification also allow corners that cross them, and the shortest testbench of each block is",
        "run once at each of these crossings, outside CI. The crossings configuration includes the",
        "sign-off configuration with its cells, testbenches, rows and limits unchanged, and adds only",
        "the corners below. The slow and cold crossing is the sign-off corner slow_cold, so it is not",
        "repeated here.",
        "",
        table(["Crossing", "Process", "Supply", "Temperature", "Resistors / capacitors"], crossing_lines),
        "",
        "Every run is one ``signoff sim`` command without mismatch (``--samples 0``), listed under its",
        "block. The decide testbench is held at the crossing's own temperature with ``--at``, because",
        "its row sweeps both ends of the temperature range at every corner. A block worked at a crossing",
        "when its run finished and printed every figure that a row of the specification judges, and a",
        "run that did not is marked failed with its reason. Each such figure is held to its row's",
        "limit (met or missed). A row that binds at the typical corner alone (power) is shown against",
        "its limit for reference and does not count as a miss. CPU time is the user and system time of",
        "the command and its simulator, read with GNU time.",
        "",
        "Summary",
        "-------",
        "",
        table(["Block (testbench)"] + crossings, summary),
    ]

    for bench, runs in runs_by_bench.items():
        title = f"{bench} ({', '.join(cells[bench])})"
        text += ["", title, "-" * len(title), ""]
        if not any(run.ran for run in runs):
            text.append(f"The {bench} testbench has not been run at the crossings.")
            continue
        rows = runs[0].rows
        header = ["Crossing"]
        for row in rows:
            scope = ", typical row" if row.role == "typical" else ""
            header.append(f"{row.figure} ({row.limit_text()}{scope})")
        header += ["Result", "CPU (s)"]
        lines = []
        for run in runs:
            cpu = "" if run.cpu_s is None else f"{run.cpu_s:.0f}"
            result = verdict(run)
            if run.errors:
                result += ": " + "; ".join(run.errors)
            lines.append([run.crossing] + [figure_cell(run, row) for row in rows] + [result, cpu])
        text.append(table(header, lines))
        sampled = [row for row in rows if row.samples and row.role == "binding"]
        if sampled:
            names = " and ".join(row.name for row in sampled)
            text += ["", f"The row {names} asks for {sampled[0].samples} mismatch samples at the sign-off corners. The",
                     "crossings run without mismatch, so ``signoff sim`` leaves that row out, and the figure is held",
                     "to its limit by this record alone."]
        text += ["", "Commands::", ""]
        text += [f"   {run.command}" for run in runs if run.command]
        missing = [run.crossing for run in runs if not run.ran]
        if missing:
            text += ["", f"Not run at {', '.join(missing)}."]
    return "\n".join(text) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("configuration", type=Path)
    parser.add_argument("runs", type=Path, help="folder that holds one folder for each crossing")
    parser.add_argument("out", type=Path)
    parser.add_argument("--root", type=Path, default=Path("."), help="the project's root")
    options = parser.parse_args(arguments)

    try:
        configuration = read_configuration(options.configuration, options.root)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if not configuration["crossings"]:
        print(f"error: {options.configuration} adds no corner", file=sys.stderr)
        return 2

    runs_by_bench = {}
    for bench in blocks(configuration["cell"]):
        rows = bench_rows(configuration["spec"], bench)
        runs_by_bench[bench] = [read_run(options.runs, bench, crossing, rows) for crossing in configuration["crossings"]]

    runs_by_bench = dict(sorted(runs_by_bench.items(), key=lambda item: not any(run.ran for run in item[1])))
    options.out.write_text(render(configuration, runs_by_bench))
    bad = [run for runs in runs_by_bench.values() for run in runs
           if run.errors or any(row.role == "binding" for row in run.misses)]
    for run in bad:
        print(f"{run.bench} at {run.crossing}: {verdict(run)}"
              + (": " + "; ".join(run.errors) if run.errors else ""), file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
