"""Constraint tables between their grid nodes"""

import itertools

import numpy as np
import pytest

from asyncsettle import checks, constraints, liberty, limits, nldm
from asyncsettle.constraints import Bracket, Table

TABLE = limits.load()
SLEWS = [10e-12, 500e-12, 1500e-12]
PS = 1e-12


def synthetic(monkeypatch, shapes):
    """Searches that return shapes[state](point) in this process, recording every bracket."""
    brackets = []

    def search(kind, arguments, bracket):
        state, point = arguments
        brackets.append((point, bracket))
        value = shapes[state](point)
        if bracket is not None and bracket.screen and abs(value - bracket.centre) <= bracket.half_width:
            return bracket.centre, 2 * bracket.half_width
        return value, 0.1 * PS

    monkeypatch.setattr(constraints, "run_search", search)
    monkeypatch.setattr(constraints.runner, "parallel", lambda function, jobs, what: [function(*job) for job in jobs])
    return brackets


def table(shapes, axes=None):
    """A synthetic table with one state per shape, each searched by its own function."""
    states = list(shapes)
    return Table("synthetic", [list(axis) for axis in (axes or [SLEWS, SLEWS])], states, "synthetic",
                 lambda state, point: (state, point))


def plane(point):
    x, y = point
    return 120 * PS + 0.20 * x - 0.05 * y + 40 * x * y / 1e-9


def bend(point):
    x, y = point
    return 100 * PS + 0.3 * max(0.0, 200 * PS - x) + 0.01 * y


def step(point):
    x, _ = point
    return 100 * PS + (30 * PS if x > 333.3 * PS else 0.0)


def test_bilinear_table_gains_no_point(monkeypatch):
    print("constraints: a bilinear constraint passes every interval centre and keeps its 3 by 3 index")
    synthetic(monkeypatch, {"plane": plane})
    found = table({"plane": plane})
    constraints.refine([found], "test", TABLE)
    assert found.axes == [SLEWS, SLEWS] and found.rounds == 0
    assert found.liberty()["values"] == pytest.approx(np.array([[plane((x, y)) for y in SLEWS] for x in SLEWS]))


def test_bend_gains_a_point_in_its_interval(monkeypatch):
    print("constraints: a constraint that bends inside the first clock-slew interval gains index points there")
    synthetic(monkeypatch, {"bend": bend})
    found = table({"bend": bend})
    constraints.refine([found], "test", TABLE)
    added = sorted(set(found.axes[0]) - set(SLEWS))
    print(f"  clock-slew index {[round(x / PS, 1) for x in found.axes[0]]} after {found.rounds} rounds")
    assert added and all(SLEWS[0] < x < SLEWS[1] for x in added)
    assert found.rounds >= 1
    for point in found.centres():
        assert abs(found.lookup(point) - bend(point)) <= max(0.05 * bend(point), 2 * PS)


def test_table_that_keeps_missing_is_refused(monkeypatch):
    print("constraints: a step inside an interval still misses after the last round, and the table is refused")
    synthetic(monkeypatch, {"step": step})
    with pytest.raises(nldm.TableError, match=f"after {constraints.ROUNDS} refinements"):
        constraints.refine([table({"step": step})], "test", TABLE)


def test_entry_is_the_largest_state_in_either_order(monkeypatch):
    print("constraints: each entry is the larger of two unequal side states, whichever state comes first")
    low = lambda point: plane(point) - 15 * PS
    synthetic(monkeypatch, {"low": low, "high": plane})
    for shapes in ({"low": low, "high": plane}, {"high": plane, "low": low}):
        found = table(shapes)
        constraints.refine([found], "test", TABLE)
        assert found.entry((SLEWS[1], SLEWS[2])) == plane((SLEWS[1], SLEWS[2]))


def test_one_axis_table_gains_a_midpoint(monkeypatch):
    print("constraints: a pulse-width table of one axis gains a midpoint where its centre misses")
    curve = lambda point: 200 * PS + 0.4 * max(0.0, 300 * PS - point[0])
    synthetic(monkeypatch, {"curve": curve})
    found = table({"curve": curve}, [SLEWS])
    constraints.refine([found], "test", TABLE)
    assert len(found.axes) == 1 and len(found.axes[0]) > 3
    assert found.liberty()["values"].shape == (len(found.axes[0]),)


def test_nodes_start_from_a_prediction(monkeypatch):
    print("constraints: only a new table's corners search the whole range, every other node starts from a bracket")
    brackets = synthetic(monkeypatch, {"plane": plane})
    constraints.refine([table({"plane": plane})], "test", TABLE)
    whole = [point for point, bracket in brackets if bracket is None]
    assert sorted(whole) == sorted(itertools.product([SLEWS[0], SLEWS[-1]], repeat=2))
    for point, bracket in brackets:
        if bracket is not None:
            bound = max(0.05 * abs(bracket.centre), 2 * PS)
            assert bracket.half_width == pytest.approx(bound if bracket.screen else bound / 2)
            assert abs(bracket.centre - plane(point)) <= 0.25 * abs(plane(point))
    screens = [point for point, bracket in brackets if bracket is not None and bracket.screen]
    assert sorted(screens) == sorted(table({"plane": plane}).centres())


# Points off the grid

def fraction(value, axis):
    """Where value lies in its interval of axis, as a share of the interval."""
    at = np.searchsorted(axis, value) - 1
    return (value - axis[at]) / (axis[at + 1] - axis[at])


@pytest.mark.parametrize("axes", [[SLEWS, SLEWS], [[10e-12, 255e-12, 500e-12, 1500e-12], [10e-12, 500e-12, 1000e-12, 1500e-12]],
                                  [[10e-12, 132.5e-12, 255e-12, 500e-12, 1000e-12, 1250e-12, 1500e-12], SLEWS]])
def test_off_grid_points(axes):
    print("constraints: the check's points lie off both axes, at 157 ps and in the last interval, on no centre of any round")
    points = constraints.off_grid(axes)
    assert len(points) == 4
    for axis_number, axis in enumerate(axes):
        values = sorted({point[axis_number] for point in points})
        assert values[0] == pytest.approx(157e-12)
        assert axis[-2] < values[1] < axis[-1] and fraction(values[1], axis) == pytest.approx(0.7)
        for value in values:
            assert value not in axis and axis[0] < value < axis[-1]

        # Check against every centre that halving the starting intervals five times could make
        for low, high in zip(SLEWS, SLEWS[1:]):
            centres = {low + (high - low) * step / 2 ** 6 for step in range(1, 2 ** 6)}
            assert not any(abs(value - centre) < 1e-18 for value in values for centre in centres)


def test_off_grid_of_one_point_axis_fails():
    print("constraints: an index of one point has no interval, so the check refuses it")
    with pytest.raises(nldm.TableError, match="no interval"):
        constraints.off_grid([[10e-12]])


def test_off_grid_outside_the_index_fails():
    print("constraints: an index that does not span 157 ps has no fixed point to check, so the check refuses it")
    with pytest.raises(nldm.TableError, match="does not hold"):
        constraints.off_grid([[200e-12, 500e-12, 1500e-12]])


@pytest.mark.parametrize("stated", [200 * PS, -200 * PS, 12 * PS, -12 * PS, 0.0])
def test_accepted_values_by_hand(stated):
    print(f"constraints: the values a stated {stated / PS:g} ps accepts, with 5 % of the searched value or 2 ps")
    found = constraints.accepted(stated, 5, 2)
    low, high = found.centre - found.half_width, found.centre + found.half_width
    if abs(stated) > 100 * PS:
        by_hand = sorted([stated / 1.05, stated / 0.95])
    else:
        by_hand = [stated - 2 * PS, stated + 2 * PS]
    assert (low, high) == (pytest.approx(by_hand[0], abs=1e-18), pytest.approx(by_hand[1], abs=1e-18))

    # Check that each end lies exactly at the bound of its own value, and a hair beyond fails
    for end in (low, high):
        assert abs(stated - end) / constraints.allowed(end, 5, 2) == pytest.approx(1)
        beyond = end + (end - stated) * 1e-3
        assert abs(stated - beyond) / constraints.allowed(beyond, 5, 2) > 1


def test_stated_value_off_the_grid_by_hand():
    print("constraints: the written table's value at an off-grid point in the last interval, by hand")
    values = np.array([[11.0, 23.0, 37.0], [41.0, 59.0, 67.0], [71.0, 89.0, 97.0]]) * PS
    item = constraints.Checked("hand", table({"plane": plane}), {"values": values}, [])
    x = SLEWS[1] + 0.7 * (SLEWS[2] - SLEWS[1])
    y = SLEWS[0] + 0.3 * (SLEWS[1] - SLEWS[0])
    by_hand = (0.3 * 0.7 * 41.0 + 0.7 * 0.7 * 71.0 + 0.3 * 0.3 * 59.0 + 0.7 * 0.3 * 89.0) * PS
    assert item.stated((x, y)) == pytest.approx(by_hand)
    x_last = SLEWS[2] - 0.3 * (SLEWS[2] - SLEWS[1])
    y_last = SLEWS[1] + 0.7 * (SLEWS[2] - SLEWS[1])
    by_hand_last = (0.3 * 0.3 * 59.0 + 0.7 * 0.3 * 89.0 + 0.3 * 0.7 * 67.0 + 0.7 * 0.7 * 97.0) * PS
    assert item.stated((x_last, y_last)) == pytest.approx(by_hand_last)


def checked(monkeypatch, searched_value):
    """One written 3 by 3 table whose every off-grid search returns the written value plus an offset."""
    values = np.array([[110.0, 123.0, 137.0], [141.0, 159.0, 167.0], [171.0, 189.0, 197.0]]) * PS
    item = constraints.Checked("D/CLK/setup_rising/rise_constraint", table({"only": None}), {"values": values},
                               constraints.off_grid([SLEWS, SLEWS]))

    def search(kind, arguments, bracket):
        return searched_value(item.stated(arguments[1])), 0.1 * PS

    monkeypatch.setattr(constraints, "run_search", search)
    monkeypatch.setattr(constraints.runner, "parallel", lambda function, jobs, what: [function(*job) for job in jobs])
    return constraints.check_searches([item], "test", TABLE)[0]


@pytest.mark.parametrize("offset, passes", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_searched_value_at_the_bound(monkeypatch, offset, passes):
    print(f"constraints: a searched value {offset:+.2f} times the bound from the table {'passes' if passes else 'misses'}")
    entry = TABLE["liberty"]

    def searched_value(stated):
        # Solve for the value whose bound, taken on the searched value, puts it offset bounds away
        percent, floor = entry["constraint_offgrid_pct"] / 100, entry["constraint_offgrid_ps"] * PS
        found = stated + offset * floor
        if percent * abs(found) > floor:
            found = stated / (1 - offset * percent) if stated > 0 else stated / (1 + offset * percent)
        return found

    item = checked(monkeypatch, searched_value)
    _, _, _, share = constraints.worst_share(item.shares)
    print(f"  worst share {share:.4f}")
    assert (share <= 1) == passes
    assert share == pytest.approx(abs(offset), rel=1e-6)


def test_worst_share_in_either_order():
    print("constraints: the worst share is found whichever order the points come in")
    shares = [((1.0,), 1.0, 1.1, 0.4), ((2.0,), 1.0, 1.5, 1.3), ((3.0,), 1.0, 0.9, 0.2)]
    assert constraints.worst_share(shares)[-1] == 1.3
    assert constraints.worst_share(shares[::-1])[-1] == 1.3


def test_worst_share_of_nothing_or_nan_fails():
    print("constraints: no searched point, or a share that is not a number, fails")
    with pytest.raises(nldm.TableError):
        constraints.worst_share([])
    with pytest.raises(nldm.TableError):
        constraints.worst_share([((1.0,), 1.0, 1.0, float("nan"))])


def test_failed_search_is_a_problem(monkeypatch):
    print("constraints: a search that fails leaves its table unjudged with the reason")

    def search(kind, arguments, bracket):
        raise nldm.TableError("the search bracket ends gave outcomes 1 and 1")

    monkeypatch.setattr(constraints, "run_search", search)
    monkeypatch.setattr(constraints.runner, "parallel", lambda function, jobs, what: [function(*job) for job in jobs])
    values = np.full((3, 3), 100 * PS)
    item = constraints.Checked("table", table({"only": None}), {"values": values}, constraints.off_grid([SLEWS, SLEWS]))
    constraints.check_searches([item], "test", TABLE)
    assert "outcomes 1 and 1" in item.problem and not item.shares


# Tables a library must have

COMMITTED = checks.ROOT / "lib" / "sky130hd" / "sky130_fd_sc_hd__dfxtp_1__tt.lib"


def committed():
    from asyncsettle import cells
    cell = cells.load("sky130_fd_sc_hd__dfxtp_1")
    return cell, cell.kit.corner("tt"), liberty.read(COMMITTED)["arcs"]


def test_every_committed_table_is_checked():
    print("constraints: the committed dfxtp_1 library has exactly the four tables the cell needs")
    cell, corner, arcs = committed()
    found, problems = constraints.to_check(cell, corner, arcs)
    assert not problems
    assert sorted(item.name for item in found) == [
        "D/CLK/hold_rising/fall_constraint", "D/CLK/hold_rising/rise_constraint",
        "D/CLK/setup_rising/fall_constraint", "D/CLK/setup_rising/rise_constraint"]


def test_missing_constraint_table_fails():
    print("constraints: a library without its hold fall_constraint table fails the check")
    cell, corner, arcs = committed()
    for arc in arcs:
        if arc["timing_type"] == "hold_rising":
            arc["tables"].pop("fall_constraint")
    _, problems = constraints.to_check(cell, corner, arcs)
    assert problems == ["has no constraint table D/CLK/hold_rising/fall_constraint"]


def test_unknown_chosen_table_fails():
    print("constraints: a table named for the check that the cell does not have fails")
    cell, corner, arcs = committed()
    found, problems = constraints.to_check(cell, corner, arcs, {"D/CLK/setup_rising/rise_constraint", "D/CLK/setup/none"})
    assert [item.name for item in found] == ["D/CLK/setup_rising/rise_constraint"]
    assert problems == ["has no constraint table D/CLK/setup/none to check"]


def test_garbled_constraint_table_fails(tmp_path):
    print("constraints: a library whose setup table has a ragged row cannot be read")
    text = COMMITTED.read_text()
    start = text.index("rise_constraint")
    values = text.index("values (", start)
    broken = text[:values] + 'values ("1.0, 2.0", \\\n' + text[text.index("\n", values) + 1:]
    path = tmp_path / COMMITTED.name
    path.write_text(broken)
    with pytest.raises(liberty.LibertyError):
        liberty.read(path)


@pytest.mark.parametrize("text, expected", [("all", None), ("none", {}), ("", None),
                                             ("cellA", {"cellA": None}),
                                             ("cellA:D/CLK/setup_rising/rise_constraint,cellB",
                                              {"cellA": {"D/CLK/setup_rising/rise_constraint"}, "cellB": None})])
def test_constraint_choice(text, expected):
    print(f"constraints: --constraints {text!r} chooses {expected}")
    assert checks.constraint_choice(text) == expected


def test_constraint_choice_with_an_empty_item_fails():
    print("constraints: --constraints with an empty item is refused")
    with pytest.raises(checks.CheckError):
        checks.constraint_choice("cellA,,cellB")


# The search in its control loop

def toy_deck(bracket, floor, ceiling, threshold):
    """A deck whose trial passes once the moved parameter s exceeds threshold, searched by constraint.control."""
    from asyncsettle import decks
    run = "\n".join(["reset", "tran 1p 1n", "meas tran level find v(p) at=0.9n",
                     f"let const.ok = level gt {threshold!r}", "setplot const", "destroy all"])
    control = decks.control("constraint.control", assign="", edge_time="0", reference="0", reference_measure="",
                            moved="s", normal_offset="0", tran="tran 1p 1n", pin="q", level_time="0.9n", vmid="0.5",
                            push_out=1.1, run=run, **nldm.search_fields(floor, ceiling, bracket, TABLE))
    return "\n".join(["toy search", ".param s = 0", "vp p 0 {s}", "rp p 0 1k", "vq q 0 1", "rq q 0 1k",
                      "vmark mark_q 0 pwl(0 0 1n 1)", "rm mark_q 0 1k", ".control", control, ".endc", ".end", ""])


def toy_search(tmp_path, bracket, threshold, floor=-300e-12, ceiling=1000e-12):
    import subprocess
    from asyncsettle import runner
    deck = tmp_path / "toy.sp"
    deck.write_text(toy_deck(bracket, floor, ceiling, threshold))
    log = tmp_path / "toy.log"
    log.write_text(subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path).stdout)
    record = next(record for record in runner.records(log.read_text()) if record["label"] == "constraint")
    return record, lambda: nldm.bisected(log.read_text(), "toy", bracket_width=True)


@pytest.mark.parametrize("centre", [None, 123.0, 100.0, 160.0, 20.0, 600.0])
def test_search_widens_either_way_to_the_resolution(tmp_path, centre):
    print(f"constraints: a search from {'the whole range' if centre is None else f'{centre} ps'} ends within "
          f"0.1 ps of a 123.4567 ps threshold")
    bracket = None if centre is None else Bracket(centre * PS, 1 * PS)
    record, result = toy_search(tmp_path, bracket, 123.4567 * PS)
    value, width = result()
    print(f"  {value / PS:.4f} ps, bracket {width / PS:.3f} ps, {record['widened']:g} widenings, {record['step']:g} steps")
    assert abs(value - 123.4567 * PS) <= 0.05 * PS and width <= 0.1 * PS


def test_screen_stops_when_its_bracket_holds(tmp_path):
    print("constraints: a screen whose first bracket holds runs only its two ends")
    record, result = toy_search(tmp_path, Bracket(122 * PS, 2 * PS, screen=True), 123.4567 * PS)
    value, width = result()
    assert record["step"] == 0 and record["widened"] == 0
    assert value == pytest.approx(122 * PS) and width == pytest.approx(4 * PS)


def test_screen_that_misses_searches_on(tmp_path):
    print("constraints: a screen whose bracket misses widens and bisects down to the resolution")
    record, result = toy_search(tmp_path, Bracket(110 * PS, 2 * PS, screen=True), 123.4567 * PS)
    value, width = result()
    assert record["widened"] >= 1 and abs(value - 123.4567 * PS) <= 0.05 * PS and width <= 0.1 * PS


@pytest.mark.parametrize("threshold", [-400.0, 1200.0])
def test_search_beyond_its_range_fails(tmp_path, threshold):
    print(f"constraints: a constraint at {threshold} ps, outside the searched range, fails the search")
    _, result = toy_search(tmp_path, Bracket(100 * PS, 1 * PS), threshold * PS)
    with pytest.raises(nldm.TableError, match="bracket ends"):
        result()


def test_search_without_a_record_fails(tmp_path):
    print("constraints: a log without the search's record fails")
    with pytest.raises(nldm.TableError, match="printed no result"):
        nldm.bisected("no record here\n", "toy")


def ci_tables():
    """The cells and tables that .ci/run checks off their grids, from its tables= lines."""
    import re
    text = (checks.ROOT / ".ci" / "run").read_text()
    items = []
    for line in re.findall(r'^tables="(.*)"$', text, re.M):
        items += [item for item in line.replace("$tables", "").split(",") if item]
    return checks.constraint_choice(",".join(items))


def test_ci_checks_a_table_of_every_committed_cell():
    print("constraints: .ci/run checks every table of dfxtp_1 and a named table of every other committed cell")
    chosen = ci_tables()
    committed = {path.stem.rpartition("__")[0]: path for path in (checks.ROOT / "lib").rglob("*.lib")}
    assert set(chosen) == set(committed)
    assert chosen["sky130_fd_sc_hd__dfxtp_1"] is None
    from asyncsettle import cells
    for name, tables in chosen.items():
        if tables is None:
            continue
        cell = cells.load(name)
        found, problems = constraints.to_check(cell, cell.kit.corner(next(iter(cell.kit.corners))),
                                               liberty.read(committed[name])["arcs"], tables)
        assert not problems and len(found) == len(tables) == 1
