"""Benchmark script tests"""

import importlib.util
import json

import pytest

from asyncsettle.cells import ROOT

SPEC = importlib.util.spec_from_file_location("benchmark", ROOT / "scripts" / "benchmark.py")
benchmark = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(benchmark)

FLOP = "sky130_fd_sc_hd__dfxtp_1"
CLEARED = "sg13g2_dfrbp_1"
NAMES = (FLOP, CLEARED)


def entry(name, transients, cpu_seconds, cached=False):
    return {"name": name, "cached": cached, "transients": transients, "cpu_seconds": cpu_seconds,
            "wall_seconds": cpu_seconds + 0.5}


def write(tmp_path, lines):
    path = tmp_path / "runs.jsonl"
    path.write_text("".join(f"{line}\n" if isinstance(line, str) else json.dumps(line) + "\n" for line in lines))
    return path


# Known sums of FLOP: 2 + 30 + 28 + 17 + 16 + 2 + 2 + 20 + 20 + 1 + 1 = 139 transients,
# 1.5 + 12.25 + 11.0 + 8.5 + 8.0 + 0.5 + 0.5 + 3.0 + 3.25 + 0.1 + 0.1 = 48.7 CPU seconds
RUNS = [entry(f"{FLOP}-td", 2, 1.5), entry(f"{FLOP}-balance-rise", 30, 12.25), entry(f"{FLOP}-balance-fall", 28, 11.0),
        entry(f"{FLOP}-grid-rise", 17, 8.5), entry(f"{FLOP}-grid-fall", 16, 8.0), entry(f"{FLOP}-table", 2, 0.5),
        entry(f"{FLOP}-table", 2, 0.5), entry(f"{FLOP}-setup-D-rise", 20, 3.0), entry(f"{FLOP}-hold-D-fall", 20, 3.25),
        entry(f"{FLOP}-capacitance-D", 1, 0.1), entry(f"{FLOP}-capacitance-CLK", 1, 0.1),
        entry(f"{CLEARED}-td", 2, 2.0), entry(f"{CLEARED}-clear", 4, 1.0), entry(f"{CLEARED}-recovery", 12, 2.0),
        entry(f"{CLEARED}-removal", 12, 2.5), entry(f"{CLEARED}-width-01", 10, 1.5, cached=True)]


def test_grouping(tmp_path):
    print("benchmark: runs are summed per cell and step group")
    runs = benchmark.read_runs(write(tmp_path, RUNS), NAMES)
    grouped = benchmark.totals(runs)
    assert set(grouped) == {FLOP, CLEARED}

    # Check the hand sums of FLOP
    flop = grouped[FLOP]
    assert sum(total.transients for total in flop.values()) == 139
    assert sum(total.cpu_seconds for total in flop.values()) == pytest.approx(48.7)
    assert sum(total.decks for total in flop.values()) == 11

    # Check single groups of both cells
    assert (flop["Balance point"].decks, flop["Balance point"].transients) == (2, 58)
    assert (flop["Tables"].decks, flop["Constraints"].decks, flop["Pin capacitance"].decks) == (2, 2, 2)
    assert flop["Clear arcs"].decks == 0
    assert (grouped[CLEARED]["Clear arcs"].decks, grouped[CLEARED]["Clear arcs"].transients) == (4, 38)
    assert grouped[CLEARED]["Clear arcs"].cpu_seconds == pytest.approx(7.0)


def test_longest_cell_name():
    print("benchmark: a run belongs to the longest cell name that prefixes it")
    assert benchmark.place("flop-b-td", ("flop", "flop-b")) == ("flop-b", "Normal delay", None)
    assert benchmark.place("flop-balance-fall", ("flop", "flop-b")) == ("flop", "Balance point", "fall")
    assert benchmark.place("flop-b-setup-SCE-rise", ("flop", "flop-b")) == ("flop-b", "Constraints", None)


def test_edges_in_both_orders(tmp_path):
    print("benchmark: each data edge takes its own balance and grid transients in either line order")
    lines = [entry(f"{FLOP}-td", 2, 1.0), entry(f"{FLOP}-balance-rise", 30, 1.0), entry(f"{FLOP}-grid-rise", 17, 1.0),
             entry(f"{FLOP}-balance-fall", 24, 1.0), entry(f"{FLOP}-grid-fall", 13, 1.0)]
    for ordered in (lines, lines[::-1]):
        counts = benchmark.edge_transients(benchmark.read_runs(write(tmp_path, ordered), NAMES))
        assert counts[FLOP] == {"td": 2, "rise": 47, "fall": 37}


def test_report(tmp_path):
    print("benchmark: the report opens with the run's record and holds one row per cell")
    runs = benchmark.read_runs(write(tmp_path, RUNS), NAMES)
    first_line = benchmark.heading("python -m asyncsettle characterise", "2000-01-01 00:00 UTC", "abc1234", True, 6,
                                   612.4)
    text = benchmark.report(first_line, runs, [CLEARED, FLOP])
    lines = text.splitlines()
    assert lines[0] == first_line
    assert "commit abc1234 with uncommitted changes, on 6 cores, in 612 s" in lines[0]
    assert [line.split("|")[1].strip() for line in lines if line.startswith(f"| {CLEARED}")] == [CLEARED] * 5
    row = next(line for line in lines if line.startswith(f"| {FLOP}") and "48.7" in line)
    assert row.split("|")[-2].strip() == "48.7"
    assert "1 of the 16 runs came from the cache and add no CPU seconds" in text


@pytest.mark.parametrize("line, reason", [
    ('{"name": "sky130_fd_sc_hd__dfxtp_1-td", "cached": false, "transients": 2, "cpu_sec', "not JSON"),
    ("", "not JSON"),
    ("[1, 2]", "not a JSON object"),
    (json.dumps({key: value for key, value in entry(f"{FLOP}-td", 2, 1.0).items() if key != "cpu_seconds"}),
     "lacks cpu_seconds"),
    (json.dumps(entry(f"{FLOP}-td", "2", 1.0)), "transients"),
    (json.dumps(entry(f"{FLOP}-td", 2, float("nan"))), "cpu_seconds"),
    (json.dumps(entry("sky130_fd_sc_hd__dfxtp_2-td", 2, 1.0)), "no described cell"),
    (json.dumps(entry(f"{FLOP}-check-rise", 2, 1.0)), "no known step"),
    (json.dumps(entry(f"{FLOP}-grid", 2, 1.0)), "no data edge"),
])
def test_bad_line(tmp_path, line, reason):
    print(f"benchmark: a bad third line fails the whole file ({reason})")
    path = write(tmp_path, [*RUNS[:2], line, *RUNS[2:]])
    with pytest.raises(benchmark.BenchmarkError, match=f":3: .*{reason}"):
        benchmark.read_runs(path, NAMES)


def test_empty_file(tmp_path):
    print("benchmark: an empty stats file fails")
    path = tmp_path / "runs.jsonl"
    path.write_text("")
    with pytest.raises(benchmark.BenchmarkError, match="holds no runs"):
        benchmark.read_runs(path, NAMES)


def test_transients_per_constraint_entry(tmp_path):
    print("benchmark: every setup, hold, recovery, removal and width deck is one constraint entry, and nothing else is")
    lines = [entry(f"{FLOP}-setup-D-rise", 12, 1.0), entry(f"{FLOP}-hold-D-fall", 8, 1.0),
             entry(f"{FLOP}-td", 2, 1.0), entry(f"{FLOP}-table", 3, 1.0)]
    for ordered in (lines, lines[::-1]):
        counts = benchmark.search_counts(benchmark.read_runs(write(tmp_path, ordered), NAMES))
        assert counts[FLOP] == [2, 20]
    body = benchmark.tables(benchmark.read_runs(write(tmp_path, lines), NAMES))[-1][3]
    assert body == [[FLOP, "2", "20", "10.0"]]
