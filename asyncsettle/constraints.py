"""Constraint tables refined between their grid nodes"""

import itertools
import math
from dataclasses import dataclass, field

import numpy as np

from . import clear, decks, interpolation, limits, nldm, runner
from .nldm import Bracket, TableError

OFF_GRID = (0.3, 0.7)
ROUNDS = 5


@dataclass
class Table:
    """One constraint table under search: its axes, its side states and the values found so far.

    A table entry is the largest value over the side states, so that it holds in every state. search names the
    searched figure ("constraint", "release" or "width") and arguments gives its arguments for a state and a point.
    """
    name: str
    axes: list
    states: list
    search: str
    arguments: object
    values: dict = field(default_factory=dict)
    screened: dict = field(default_factory=dict)
    basis: list = None
    rounds: int = 0
    done: bool = False

    def nodes(self):
        return list(itertools.product(*self.axes))

    def corners(self):
        return list(itertools.product(*[sorted({axis[0], axis[-1]}) for axis in self.axes]))

    def centres(self):
        middles = [[(low + high) / 2 for low, high in zip(axis, axis[1:])] for axis in self.axes]
        return list(itertools.product(*middles))

    def entry(self, point):
        return nldm.largest([self.values[state, point] for state in self.states])

    def matrix(self, axes=None, state=None):
        """Entries on a grid of this table, or one state's values."""
        axes = axes or self.axes
        value = self.entry if state is None else (lambda point: self.values[state, point])
        shape = tuple(len(axis) for axis in axes)
        return np.array([value(point) for point in itertools.product(*axes)]).reshape(shape)

    def lookup(self, point, axes=None, state=None):
        """The value that interpolation of the grid gives at point, the way OpenSTA looks it up."""
        axes = axes or self.axes
        return look_up(axes, self.matrix(axes, state), point)

    def liberty(self):
        found = {f"index_{axis}": list(index) for axis, index in enumerate(self.axes, start=1)}
        return found | {"values": self.matrix()}


def look_up(axes, values, point):
    if len(axes) == 1:
        return interpolation.linear(np.array(axes[0]), values, point[0])
    return interpolation.bilinear(np.array(axes[0]), np.array(axes[1]), values, *point)


def allowed(value, percent, picoseconds):
    """The larger of a share of the value and a floor in picoseconds, in seconds."""
    return max(percent / 100 * abs(value), picoseconds * 1e-12)


def accepted(stated, percent, picoseconds):
    """The searched values that a stated value lies within the bound of, as a bracket.

    The bound is a share of the searched value, not of the stated one, so the bracket is not centred on it.
    """
    share, floor = percent / 100, picoseconds * 1e-12
    low, high = stated - floor, stated + floor
    if stated > 0:
        low, high = min(low, stated / (1 + share)), max(high, stated / (1 - share))
    elif stated < 0:
        low, high = min(low, stated / (1 - share)), max(high, stated / (1 + share))
    return Bracket((low + high) / 2, (high - low) / 2)


def run_search(search, arguments, bracket):
    """One constraint search in a worker (setup or hold, recovery or removal, or a pulse width): value and bracket width."""
    if search == "constraint":
        return nldm.constraint(*arguments, bracket=bracket, bracket_width=True)
    if search == "release":
        return clear.release(*arguments, bracket=bracket, bracket_width=True)
    if search == "width":
        return clear.pulse_width(*arguments, bracket=bracket, bracket_width=True)
    raise TableError(f"no constraint search is called {search!r}")


def searched(wanted, what, table_limits=None):
    """Run searches of (table, state, point, bracket) side by side and store each result in its table.

    A screen whose first bracket held is kept apart, because it shows only that the value lies within the bracket.
    """
    if not wanted:
        return
    resolution = (table_limits or limits.load())["liberty"]["constraint_search_ps"] * 1e-12
    jobs = [(table.search, table.arguments(state, point), bracket) for table, state, point, bracket in wanted]
    for (table, state, point, bracket), (value, width) in zip(wanted, runner.parallel(run_search, jobs, what)):
        if bracket is not None and bracket.screen and width > 1.5 * resolution:
            table.screened[state, point] = value
        else:
            table.values[state, point] = value


def predicted(table, state, point, percent, picoseconds):
    """A bracket around the value that the state's known grid gives at point, half the bound wide on each side."""
    centre = table.lookup(point, table.basis, state) + correction(table, state, point)
    return Bracket(centre, allowed(centre, percent, picoseconds) / 2)


def correction(table, state, point):
    """What the known grid's interval centres missed its interpolation by, carried over to point.

    A node added by refinement lies where the grid missed, so the misses at the neighbouring centres predict it far
    better than the grid alone. Beyond the outermost centres the nearest miss is kept, not extended.
    """
    middles = [[(low + high) / 2 for low, high in zip(axis, axis[1:])] for axis in table.basis]
    centres = list(itertools.product(*middles))
    known = table.screened | table.values
    if not all((state, centre) in known for centre in centres):
        return 0.0
    misses = [known[state, centre] - table.lookup(centre, table.basis, state) for centre in centres]
    shape = tuple(len(axis) for axis in middles)
    clamped = tuple(min(max(value, axis[0]), axis[-1]) for value, axis in zip(point, middles))
    return look_up(middles, np.array(misses).reshape(shape), clamped)


def fill(tables, what, percent, picoseconds):
    """Search every grid node not yet known, the corners of a new table over the whole range first."""
    searched([(table, state, point, None) for table in tables if table.basis is None
              for point in table.corners() for state in table.states], f"{what}, table corners")
    for table in tables:
        table.basis = table.basis or [sorted({axis[0], axis[-1]}) for axis in table.axes]
    searched([(table, state, point, predicted(table, state, point, percent, picoseconds))
              for table in tables for point in table.nodes() for state in table.states
              if (state, point) not in table.values], f"{what}, grid nodes")
    for table in tables:
        table.basis = [list(axis) for axis in table.axes]


def screen(table, state, point, percent, picoseconds):
    """The values that the grid's own interpolation accepts, as a screen where the table has one state."""
    found = accepted(table.lookup(point, table.basis, state), percent, picoseconds)
    return Bracket(found.centre, found.half_width, screen=len(table.states) == 1)


def centre_misses(table, percent, picoseconds):
    """(point, interpolated, searched, share of the bound) of each interval centre that misses.

    A centre whose screen held lies within the bound of the interpolated value, so it passes.
    """
    misses = []
    for point in table.centres():
        if not all((state, point) in table.values for state in table.states):
            if not all((state, point) in table.screened for state in table.states):
                raise TableError(f"{table.name}: the interval centre at {point} was not searched")
            continue
        stated, found = table.lookup(point), table.entry(point)
        share = abs(stated - found) / allowed(found, percent, picoseconds)
        if share > 1:
            misses.append((point, stated, found, share))
    return misses


def added_points(axes, misses):
    """Index points to add for the missed centres, by the rule of the delay tables."""
    if len(axes) == 1:
        return [sorted(set(axes[0]) | {point[0] for point, *_ in misses})]
    first, second = nldm.refinement(axes[0], axes[1], [(None, None, *point) for point, *_ in misses])
    return [sorted(set(axes[0]) | first), sorted(set(axes[1]) | second)]


def describe(table, miss):
    point, stated, found, share = miss
    where = ", ".join(f"{value * 1e12:.4g} ps" for value in point)
    return (f"{table.name} at ({where}): table {stated * 1e12:.4g} ps, ngspice {found * 1e12:.4g} ps "
            f"({share:.2f} times the bound)")


def refine(tables, what, table_limits=None):
    """Search each table and add index points where an interval centre misses, for a fixed count of rounds.

    Raises TableError naming every table that still misses after the last round.
    """
    entry = (table_limits or limits.load())["liberty"]
    percent, picoseconds = entry["constraint_midpoint_pct"], entry["constraint_midpoint_ps"]
    failures = []
    for round_number in range(ROUNDS + 1):
        open_tables = [table for table in tables if not table.done]
        if not open_tables:
            break
        fill(open_tables, f"{what}, round {round_number}", percent, picoseconds)
        searched([(table, state, point, screen(table, state, point, percent, picoseconds))
                  for table in open_tables for point in table.centres() for state in table.states
                  if (state, point) not in table.values and (state, point) not in table.screened],
                 f"{what}, round {round_number}, interval centres")
        for table in open_tables:
            misses = centre_misses(table, percent, picoseconds)
            if not misses:
                table.done, table.rounds = True, round_number
                runner.progress(f"{what}: {table.name} holds at every interval centre after {round_number} "
                                f"refinements, index {' by '.join(str(len(axis)) for axis in table.axes)}")
                continue
            worst = max(misses, key=lambda miss: miss[-1])
            runner.progress(f"{what}: {table.name} misses at {len(misses)} interval centres in round {round_number}, "
                            f"worst {describe(table, worst)}")
            if round_number == ROUNDS:
                failures.append(f"{describe(table, worst)} after {ROUNDS} refinements")
            else:
                table.axes = added_points(table.axes, misses)
    if failures:
        raise TableError(f"{what}: constraint tables still miss between their grid nodes: " + "; ".join(failures))
    return tables


# Tables of one cell

def setup_hold(cell, corner, tolerance=decks.PRODUCTION, slews=nldm.CONSTRAINT_SLEWS):
    """Setup and hold tables of every constrained input, keyed (pin, kind, rise_constraint or fall_constraint)."""
    found = {}
    for pin in dict.fromkeys(pin for pin, _ in cell.constrained):
        states = [at for at, (name, _) in enumerate(cell.constrained) if name == pin]
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                def arguments(state, point, kind=kind, edge=edge):
                    return (cell, corner, kind, edge, *point, tolerance, cell.constrained[state])
                found[pin, kind, f"{edge}_constraint"] = Table(
                    f"{cell.name} {pin} {kind} {edge}_constraint", [list(slews), list(slews)], states, "constraint",
                    arguments)
    return found


def release_widths(cell, corner, role, tolerance=decks.PRODUCTION, slews=nldm.CONSTRAINT_SLEWS):
    """Recovery and removal tables of a clear or preset pin, and its pulse width, the largest over the side states."""
    pin, _ = clear.clear_pin(cell, role)
    found = {}
    for kind in ("recovery", "removal"):
        def arguments(state, point, kind=kind):
            return (cell, corner, kind, *point, tolerance, role)
        found[kind] = Table(f"{cell.name} {pin} {kind}", [list(slews), list(slews)], [0], "release", arguments)

    def width_arguments(state, point):
        return (cell, corner, point[0], state, tolerance, role)
    found["width"] = Table(f"{cell.name} {pin} min_pulse_width", [list(slews)], list(clear.SIDE_STATES), "width",
                           width_arguments)
    return found


def cell_tables(cell, corner, tolerance=decks.PRODUCTION, slews=nldm.CONSTRAINT_SLEWS):
    """Every constraint table of a cell, refined: setup and hold, and for each clear or preset pin its recovery,
    removal and pulse width. Returns (setup and hold tables, {role: release tables})."""
    constrained = setup_hold(cell, corner, tolerance, slews)
    released = {role: release_widths(cell, corner, role, tolerance, slews) for role in clear.roles(cell)} \
        if clear.has_clear(cell) else {}
    every = list(constrained.values()) + [table for tables in released.values() for table in tables.values()]
    refine(every, f"{cell.name} constraints")
    return ({key: table.liberty() for key, table in constrained.items()},
            {role: {kind: table.liberty() for kind, table in tables.items()} for role, tables in released.items()})


# Points off the grid

def off_grid(axes, start=nldm.CONSTRAINT_SLEWS):
    """Points of the own check: on every axis, 30 % into the first interval of the starting index and 70 % into the
    last interval of the written one.

    The first stays where the starting index was coarsest whatever the refinement added, and neither share can be the
    centre of an interval of any refinement round, whose centres halve intervals.
    """
    positions = []
    for axis in axes:
        if len(axis) < 2:
            raise TableError(f"an index of {len(axis)} point has no interval to check")
        first = start[0] + OFF_GRID[0] * (start[1] - start[0])
        last = axis[-2] + OFF_GRID[1] * (axis[-1] - axis[-2])
        if not axis[0] < first < axis[-1] or first in axis:
            raise TableError(f"the index {[value * 1e12 for value in axis]} ps does not hold {first * 1e12:.4g} ps "
                             f"between two of its points")
        positions.append(sorted({first, last}))
    return list(itertools.product(*positions))


def worst_share(found):
    """The (point, table, searched, share) of the largest share of the bound, whichever order they come in."""
    if not found:
        raise TableError("no point of the table was searched")
    if any(not math.isfinite(share) for *_, share in found):
        raise TableError("a share of the bound is not a number")
    return max(found, key=lambda item: item[-1])


# Own check off the grid

EDGE_WORDS = {"rise": "rising", "fall": "falling"}


def table_id(arc, name):
    """pin/related_pin/timing_type/table, the name of one constraint table of a library."""
    return f"{arc['pin']}/{arc['related_pin']}/{arc['timing_type']}/{name}"


def searches_of(cell, corner, tolerance=decks.PRODUCTION):
    """Every constraint table that the cell must have, by its name in the library, with its searches."""
    found = {}
    for (pin, kind, name), table in setup_hold(cell, corner, tolerance).items():
        edge = EDGE_WORDS[cell.decision_edge]
        found[f"{pin}/{cell.clock}/{kind}_{edge}/{name}"] = table
    if clear.has_clear(cell):
        for role in clear.roles(cell):
            pin, active_low = clear.clear_pin(cell, role)
            tables = release_widths(cell, corner, role, tolerance)
            released, asserted = ("rise", "fall") if active_low else ("fall", "rise")
            for kind in ("recovery", "removal"):
                found[f"{pin}/{cell.clock}/{kind}_{EDGE_WORDS[cell.decision_edge]}/{released}_constraint"] = tables[kind]
            found[f"{pin}/{pin}/min_pulse_width/{asserted}_constraint"] = tables["width"]
    return found


@dataclass
class Checked:
    """One written constraint table under the own check."""
    name: str
    table: Table
    written: dict
    points: list
    shares: list = field(default_factory=list)
    problem: str = ""

    def stated(self, point):
        return look_up(self.table.axes, np.asarray(self.written["values"], float), point)


def written_tables(arcs):
    """The constraint tables of a library's arcs, by name."""
    found = {}
    for arc in arcs:
        for name, table in arc["tables"].items():
            if name.endswith("_constraint"):
                found[table_id(arc, name)] = table
    return found


def to_check(cell, corner, arcs, chosen=None):
    """The tables to check, and the names of those the cell needs but the library lacks or does not need.

    chosen is a set of table names, every table where it is None.
    """
    needed = searches_of(cell, corner)
    written = written_tables(arcs)
    problems = [f"has no constraint table {name}" for name in sorted(set(needed) - set(written))]
    problems += [f"has a constraint table {name} that the cell does not need" for name in sorted(set(written) - set(needed))]
    unknown = sorted(set(chosen or ()) - set(needed))
    problems += [f"has no constraint table {name} to check" for name in unknown]
    checked = []
    for name in sorted(set(needed) & set(written)):
        if chosen is not None and name not in chosen:
            continue
        table = needed[name]
        table.axes = [list(map(float, written[name][f"index_{axis}"])) for axis in range(1, len(table.axes) + 1)]
        checked.append(Checked(name, table, written[name], off_grid(table.axes)))
    return checked, problems


def check_searches(checked, what, table_limits=None):
    """Search every table at its points off the grid, each bracket centred on the written value, and judge it.

    Returns each table with its (point, written, searched, share) figures, or its problem where a search failed.
    """
    entry = (table_limits or limits.load())["liberty"]
    percent, picoseconds = entry["constraint_offgrid_pct"], entry["constraint_offgrid_ps"]
    wanted = []
    for item in checked:
        for point in item.points:
            wanted += [(item, state, point, accepted(item.stated(point), percent, picoseconds))
                       for state in item.table.states]
    jobs = [(item.table.search, item.table.arguments(state, point), bracket) for item, state, point, bracket in wanted]
    results = runner.parallel(_guarded, jobs, what)
    for (item, state, point, _), ((value, _), error) in zip(wanted, results):
        if error:
            item.problem = item.problem or error
        else:
            item.table.values[state, point] = value
    for item in checked:
        if item.problem:
            continue
        for point in item.points:
            stated, found = item.stated(point), item.table.entry(point)
            item.shares.append((point, stated, found, abs(stated - found) / allowed(found, percent, picoseconds)))
    return checked


def _guarded(search, arguments, bracket):
    """A search whose failure comes back as text, so that one table's failure does not stop the others."""
    try:
        return run_search(search, arguments, bracket), ""
    except (TableError, runner.SimulationError) as error:
        return (None, None), str(error)
