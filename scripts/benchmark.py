#!/usr/bin/env python3
"""Characterisation benchmark"""

import argparse
import datetime
import json
import math
import os
import shlex
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from asyncsettle import cells, runner  # noqa: E402

OUT = ROOT / "build" / "benchmark"
KEYS = ("name", "cached", "transients", "cpu_seconds", "wall_seconds")
EDGES = ("rise", "fall")
GROUPS = ("Normal delay", "Balance point", "Grid", "Tables", "Constraints", "Pin capacitance", "Clear arcs")
SEARCHES = ("setup", "hold", "recovery", "removal", "width")
STEPS = {"td": "Normal delay", "balance": "Balance point", "grid": "Grid", "table": "Tables", "transparent": "Tables",
         "setup": "Constraints", "hold": "Constraints", "capacitance": "Pin capacitance", "clear": "Clear arcs",
         "preset": "Clear arcs", "recovery": "Clear arcs", "removal": "Clear arcs", "width": "Clear arcs"}


class BenchmarkError(ValueError):
    pass


@dataclass(frozen=True)
class Run:
    name: str
    cell: str
    group: str
    edge: str | None
    cached: bool
    transients: int
    cpu_seconds: float
    wall_seconds: float


@dataclass
class Total:
    decks: int = 0
    transients: int = 0
    cpu_seconds: float = 0.0


# Reading runs.jsonl

def place(name, names):
    """The cell, step group and data edge (None outside the direct method) of one run name."""
    owners = [cell for cell in names if name.startswith(f"{cell}-")]
    if not owners:
        raise BenchmarkError(f"run {name!r} belongs to no described cell")
    cell = max(owners, key=len)
    step, *rest = name[len(cell) + 1:].split("-")
    if step not in STEPS:
        raise BenchmarkError(f"run {name!r} of {cell} names no known step")

    # Keep the data edge of the direct method, which the per-edge counts need
    edge = None
    if step in ("balance", "grid"):
        if not rest or rest[0] not in EDGES:
            raise BenchmarkError(f"run {name!r} of {cell} names no data edge after {step}")
        edge = rest[0]
    return cell, STEPS[step], edge


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value >= 0


def parse_entry(entry, names):
    """One run from one decoded line, with every key checked."""
    if not isinstance(entry, dict):
        raise BenchmarkError("not a JSON object")
    missing = [key for key in KEYS if key not in entry]
    if missing:
        raise BenchmarkError(f"lacks {', '.join(missing)}")
    if not isinstance(entry["name"], str):
        raise BenchmarkError(f"name {entry['name']!r} is not a string")
    if not isinstance(entry["cached"], bool):
        raise BenchmarkError(f"cached {entry['cached']!r} is neither true nor false")
    if isinstance(entry["transients"], bool) or not isinstance(entry["transients"], int) or entry["transients"] < 0:
        raise BenchmarkError(f"transients {entry['transients']!r} is not a whole number")
    for key in ("cpu_seconds", "wall_seconds"):
        if not _number(entry[key]):
            raise BenchmarkError(f"{key} {entry[key]!r} is not a number of seconds")
    cell, group, edge = place(entry["name"], names)
    return Run(entry["name"], cell, group, edge, entry["cached"], entry["transients"], float(entry["cpu_seconds"]),
               float(entry["wall_seconds"]))


def read_runs(path, names):
    """Every run recorded in a stats file. Any line that cannot be read fails the whole file."""
    try:
        lines = Path(path).read_bytes().decode("utf-8").splitlines()
    except UnicodeDecodeError as error:
        raise BenchmarkError(f"{path}: not UTF-8 text ({error.reason} at byte {error.start})") from None
    if not lines:
        raise BenchmarkError(f"{path} holds no runs")
    runs = []
    for number, text in enumerate(lines, 1):
        try:
            entry = json.loads(text)
        except json.JSONDecodeError as error:
            raise BenchmarkError(f"{path}:{number}: not JSON ({error.msg})") from None
        try:
            runs.append(parse_entry(entry, names))
        except BenchmarkError as error:
            raise BenchmarkError(f"{path}:{number}: {error}") from None
    return runs


# Grouping

def order(runs, chosen=()):
    """The cells of the runs, those asked for first and in their order."""
    found = {run.cell for run in runs}
    return [cell for cell in chosen if cell in found] + sorted(found - set(chosen))


def totals(runs):
    """Decks, transients and CPU seconds per cell and step group, with every group present."""
    found = {}
    for run in runs:
        total = found.setdefault(run.cell, {group: Total() for group in GROUPS})[run.group]
        total.decks += 1
        total.transients += run.transients
        total.cpu_seconds += run.cpu_seconds
    return found


def edge_transients(runs):
    """Per cell, the normal-delay transients and the balance and grid transients of each data edge."""
    found = {}
    for run in runs:
        counts = found.setdefault(run.cell, {"td": 0, **{edge: 0 for edge in EDGES}})
        if run.group == "Normal delay":
            counts["td"] += run.transients
        elif run.edge is not None:
            counts[run.edge] += run.transients
    return found


# Report

def tables(runs, chosen=()):
    """The report's tables as (title, note, header, rows), one per figure group, with cells as rows."""
    rows = order(runs, chosen)
    grouped = totals(runs)
    figures = [("ngspice decks", "decks", "{:d}"), ("Transients", "transients", "{:d}"),
               ("CPU seconds", "cpu_seconds", "{:.1f}")]
    found = []
    for title, field, style in figures:
        body = []
        for cell in rows:
            values = [getattr(grouped[cell][group], field) for group in GROUPS]
            body.append([cell, *(style.format(value) for value in values), style.format(sum(values))])
        columns = [sum(getattr(grouped[cell][group], field) for cell in rows) for group in GROUPS]
        body.append(["All cells", *(style.format(value) for value in columns), style.format(sum(columns))])
        found.append((title, "", ["Cell", *GROUPS, "Total"], body))

    counts = edge_transients(runs)
    body = [[cell, str(counts[cell]["td"]), *(str(counts[cell][edge]) for edge in EDGES)] for cell in rows]
    note = "Rise and fall count the balance and grid transients of that data edge."
    found.append(("Transients per output edge", note, ["Cell", "Normal delay", "Rise", "Fall"], body))

    entries = search_counts(runs)
    body = [[cell, str(entries[cell][0]), str(entries[cell][1]),
             f"{entries[cell][1] / entries[cell][0]:.1f}" if entries[cell][0] else "none"] for cell in rows]
    note = ("Each setup, hold, recovery, removal or pulse-width deck searches one entry, "
            "a grid node or an interval centre.")
    found.append(("Transients per constraint entry", note, ["Cell", "Entries", "Transients", "Per entry"], body))
    return found


def search_counts(runs):
    """Per cell, the constraint searches and their transients."""
    found = {}
    for run in runs:
        counts = found.setdefault(run.cell, [0, 0])
        if step_of(run) in SEARCHES:
            counts[0] += 1
            counts[1] += run.transients
    return found


def step_of(run):
    return run.name[len(run.cell) + 1:].split("-")[0]


def markdown(title, note, header, rows):
    """One Markdown table under its heading, padded so that it also reads as plain text."""
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]

    def line(cells):
        return "| " + " | ".join(text.ljust(width) if column == 0 else text.rjust(width)
                                 for column, (text, width) in enumerate(zip(cells, widths))) + " |"

    rule = "| " + " | ".join("-" * width if column == 0 else "-" * (width - 1) + ":"
                             for column, width in enumerate(widths)) + " |"
    lead = [f"## {title}", "", note, ""] if note else [f"## {title}", ""]
    return "\n".join([*lead, line(header), rule, *(line(row) for row in rows)])


def heading(command, date, commit, dirty, cores, wall_seconds):
    state = f"commit {commit} with uncommitted changes" if dirty else f"commit {commit}"
    return (f"Benchmark of `{command}`, started {date} at {state}, on {cores} core{'s' if cores != 1 else ''}, "
            f"in {wall_seconds:.0f} s of wall time.")


def report(first_line, runs, chosen=()):
    sections = [markdown(*table) for table in tables(runs, chosen)]
    text = "\n\n".join([first_line, *sections])
    cached = sum(run.cached for run in runs)
    if cached:
        text += f"\n\nNote that {cached} of the {len(runs)} runs came from the cache and add no CPU seconds."
    return text + "\n"


# Run record

def revision():
    """The short commit and whether asyncsettle or cells differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "asyncsettle", "cells"],
                            cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return commit, bool(status.strip())


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def characterise(command, stats):
    """Run the characterisation, streaming its lines, and return its exit status and wall seconds."""
    environment = dict(os.environ, PYTHONUNBUFFERED="1")
    environment[runner.STATS] = str(stats)
    started = time.monotonic()
    process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, bufsize=1)

    # Wait for the child after SIGINT, because the terminal sends it to the child too and it stops its own pool
    try:
        for line in process.stdout:
            print(line, end="", flush=True)
        status = process.wait()
    except KeyboardInterrupt:
        status = process.wait()
    return status, time.monotonic() - started


def parser():
    top = argparse.ArgumentParser(
        prog="scripts/benchmark.py", usage="%(prog)s [-h] [--out DIR] [CELL ...] [-- OPTION ...]",
        description="Characterise cells with fresh ngspice runs on every core and report the decks, transients "
                    "and CPU seconds of each step.",
        epilog="Options after -- go to asyncsettle characterise, for example -- --corner tt.")
    top.add_argument("cells", nargs="*", metavar="CELL", help="cell to characterise (default: every described cell)")
    top.add_argument("--out", type=Path, default=OUT, metavar="DIR",
                     help="folder of runs.jsonl, benchmark.md and the libraries in DIR/lib (default: build/benchmark)")
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    passed = []
    if "--" in argv:
        at = argv.index("--")
        argv, passed = argv[:at], argv[at + 1:]
    top = parser()
    arguments = top.parse_args(argv)

    # Check the cells and settings before the long run
    described = cells.names()
    chosen = list(dict.fromkeys(arguments.cells)) or described
    unknown = [name for name in chosen if name not in described]
    if unknown:
        top.error(f"unknown cell {', '.join(unknown)}; the described cells are {', '.join(described)}")
    if any(item in ("--out", "--fresh") or item.startswith("--out=") for item in passed):
        top.error("--out and --fresh are set by the benchmark, so they cannot be passed to characterise")
    try:
        cores = runner.workers()
    except runner.SettingError as error:
        print(f"benchmark: {error}", file=sys.stderr)
        return 2

    # Record the revision at the start, since the sources may change during a long run
    commit, dirty = revision()
    date = datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")

    # Empty the stats file and drop the last report
    out = arguments.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    stats = out / "runs.jsonl"
    stats.write_text("")
    (out / "benchmark.md").unlink(missing_ok=True)

    libraries = out / "lib"
    command = [sys.executable, "-m", "asyncsettle", "characterise", *chosen, *passed, "--out", str(libraries), "--fresh"]
    printed = shlex.join(["python", "-m", "asyncsettle", "characterise", *chosen, *passed, "--out", shown(libraries),
                          "--fresh"])
    print(f"benchmark: {printed} on {cores} cores", flush=True)
    status, wall_seconds = characterise(command, stats)
    if status < 0:
        status = 128 - status

    # Read the runs, and only print them where characterise failed
    first_line = heading(printed, date, commit, dirty, cores, wall_seconds)
    try:
        runs = read_runs(stats, described)
    except BenchmarkError as error:
        print(f"benchmark: {error}", file=sys.stderr)
        return status or 1
    text = report(first_line, runs, chosen)
    if status:
        print(f"\n{text}", end="")
        print(f"benchmark: characterise ended with status {status}, so {shown(out / 'benchmark.md')} is not written",
              file=sys.stderr)
        return status

    (out / "benchmark.md").write_text(text)
    print(f"\n{text}", end="")
    print(f"benchmark: wrote {shown(out / 'benchmark.md')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
