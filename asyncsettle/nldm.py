"""Clock-to-Q tables, setup and hold, pin capacitance"""

import re
from dataclasses import dataclass

import numpy as np

from . import decks, interpolation, liberty, limits, runner
from .decks import Setting, node, number
from .direct import BAND, NORMAL_OFFSET, data_levels

CONSTRAINT_SLEWS = (10e-12, 500e-12, 1500e-12)
MIDPOINT_PCT = 5.0
MIDPOINT_PS = 2.0
REFINE_ROUNDS = 3
SEARCH_STEPS = 20
WIDENINGS = 8
PUSH_OUT = 0.10
CONSTRAINT_SETTLE = 1.5e-9


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bracket:
    """The first bracket of a search, centred on the value that its neighbours predict.

    A screen stops as soon as its first bracket holds, because it only asks whether the value lies within it.
    """
    centre: float
    half_width: float
    screen: bool = False


def search_fields(floor, ceiling, bracket=None, table=None):
    """Template fields of a constraint search between floor and ceiling.

    Without a bracket both limits are run first. With one, the search starts around its centre and widens
    towards either limit, doubling at each step, until its two ends differ.
    """
    low, high = floor, ceiling
    if bracket is not None:
        if not bracket.half_width > 0:
            raise TableError(f"a search bracket needs a positive half width, not {bracket.half_width!r}")

        # Keep the first bracket inside the range
        width = bracket.half_width
        centre = min(max(bracket.centre, floor + width), ceiling - width)
        low, high = max(centre - width, floor), min(centre + width, ceiling)
    resolution = (table or limits.load())["liberty"]["constraint_search_ps"] * 1e-12

    # Screen only a bracket that the range leaves whole, so that a held screen brackets its own centre
    screen = bracket is not None and bracket.screen and low == bracket.centre - bracket.half_width \
        and high == bracket.centre + bracket.half_width
    first = 2 * (high - low) if screen else resolution
    return {"low": number(low), "high": number(high), "floor": number(floor), "ceiling": number(ceiling),
            "widenings": WIDENINGS, "resolution": number(resolution), "first_resolution": number(first),
            "steps": SEARCH_STEPS}


def shipped_index(cell, pin, related):
    """The slew and load index of the kit's own table for an arc (the index only, never its values)."""
    path = cell.kit.path(cell.kit.liberty)
    text, inside = [], False
    with open(path) as handle:
        for line in handle:
            if re.match(rf'\s*cell\s*\(\s*"?{re.escape(cell.name)}"?\s*\)', line):
                inside = True
            elif inside and re.match(r'\s*cell\s*\(', line):
                break
            if inside:
                text.append(line)
    body = "".join(text)
    if not body:
        raise TableError(f"{path} has no cell {cell.name}")
    start = re.search(rf'\bpin\s*\(\s*"?{re.escape(pin)}"?\s*\)', body)
    if not start:
        raise TableError(f"{cell.name} in {path} has no pin {pin}")
    for body_of_timing in _groups(body[start.end():], "timing"):
        related_found = re.search(r'related_pin\s*:\s*"?(\w+)"?\s*;', body_of_timing)
        index = re.search(r'cell_(?:rise|fall)\s*\([^)]*\)\s*\{\s*index_1\s*\(\s*"([^"]*)"\s*\)\s*;'
                          r'\s*index_2\s*\(\s*"([^"]*)"', body_of_timing)
        if related_found and related_found[1] == related and index:
            header = liberty.read_header(cell.kit)
            slews = [float(value) * header["time_unit"] for value in index[1].split(",")]
            loads = [float(value) * header["cap_unit"] for value in index[2].split(",")]
            return slews, loads
    raise TableError(f"{cell.name} in {path} has no {related} to {pin} delay table")


def _groups(text, name):
    """Bodies of the groups of one name in a Liberty fragment, by brace matching."""
    found = []
    for match in re.finditer(r"\b" + name + r"\s*\(\s*\)\s*\{", text):
        level = 1
        for inner in re.finditer(r"[{}]", text[match.end():]):
            level += 1 if inner[0] == "{" else -1
            if level == 0:
                found.append(text[match.end():match.end() + inner.start()])
                break
    return found


def edge_measures(cell, stop, corner, edge):
    """Last crossings of 20, 50 and 80 % on every output."""
    lines, names = [], []
    for pin in cell.outputs:
        name = node(pin)
        lines.append(f"meas tran end_{name} find v({name}) at={number(stop - 1e-13)}")
        names.append(f"end_{name}")
        for share in (20, 50, 80):
            lines.append(f"meas tran t{share}_{name} when v(mark_{name})={number(corner.vdd * share / 100)} cross=last")
            names.append(f"t{share}_{name}")
    return lines, " ".join(names)


def lead(clock_slew, data_slew):
    """Data offset that leaves the first data edge whole before the clock edge, however slow either ramp."""
    return NORMAL_OFFSET + 2 * decks.ramp(data_slew) + decks.ramp(clock_slew)


def ahead(clock_slew, data_slew):
    """Offset of a constraint search's normal run, whose data ramp ends 1 ns before the clock ramp starts."""
    return NORMAL_OFFSET + decks.ramp(data_slew) / 2 + decks.ramp(clock_slew) / 2


def constraint_setting(kind, clock_slew, data_slew, load, tolerance):
    """The bench of a setup or hold search, whose window lasts 1.5 ns beyond a clock ramp and half a data ramp.

    The setting cycle runs at the metastability point's clock slew, because it only stores the old level, and a slow
    one would lengthen every run of the search by three clock ramps. A hold search keeps the longer lead, because its
    data pulse must be able to end a whole ramp before the clock edge however slow the data ramp.
    """
    storing_slew, _, _ = limits.point()
    offset = ahead(clock_slew, data_slew) if kind == "setup" else lead(clock_slew, data_slew)
    window = decks.ramp(clock_slew) + decks.ramp(data_slew) / 2 + CONSTRAINT_SETTLE
    return Setting(clock_slew, data_slew, load, offset, window, tolerance, storing_slew)


def table_window(load):
    return 1.5e-9 + load * 25e-9 / 1e-12


def opening_edge(cell):
    """The clock edge that opens a latch, the edge of its clock-to-Q arc."""
    return "rise" if cell.decision_edge == "fall" else "fall"


def clock_arc_edge(cell):
    return opening_edge(cell) if cell.is_latch else cell.decision_edge


def timing_point(cell, corner, clock_slew, load, tolerance=decks.PRODUCTION):
    """Clock-to-Q delay and transition of every output for both data edges at one slew and load.

    A latch's data moves while the gate is closed, and the clock's last edge opens it.
    """
    _, data_slew, _ = limits.point()
    ahead = lead(clock_slew, data_slew)
    setting = Setting(clock_slew, data_slew, load, ahead, decks.ramp(clock_slew) + table_window(load), tolerance)
    points = [(edge, {"sc": number(ahead), "sk": "0", "fq": "0", "dt": "0", **data_levels(corner, edge)})
              for edge in ("rise", "fall")]
    title = f"clock-to-Q of {cell.name}, clock slew {clock_slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF"
    return _output_point(cell, corner, setting, points, title, f"{cell.name}-table", setting.times()[2],
                         clock_arc_edge(cell), clock_slew)


def transparent_point(cell, corner, data_slew, load, tolerance=decks.PRODUCTION):
    """D-to-Q delay and transition of an open latch for both data edges at one data slew and load."""
    clock_slew, _, _ = limits.point()
    after = lead(clock_slew, data_slew)
    setting = Setting(clock_slew, data_slew, load, 0.0, after + decks.ramp(data_slew) + table_window(load), tolerance)
    points = [(edge, {"sc": number(-after), "sk": "0", "fq": "0", "dt": "0", **data_levels(corner, edge)})
              for edge in ("rise", "fall")]
    title = f"D-to-Q of {cell.name}, data slew {data_slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF"
    return _output_point(cell, corner, setting, points, title, f"{cell.name}-transparent",
                         setting.times()[2] + after, opening_edge(cell), data_slew)


def _output_point(cell, corner, setting, points, title, name, start, clock_edge, slew):
    """Delay from start to each output's 50 % crossing and its 20 % to 80 % transition, per data edge."""
    tran, stop = decks.transient(setting)
    measures, names = edge_measures(cell, stop, corner, None)
    control = []
    for edge, parameters in points:
        control += [f"alterparam {key} = {value}" for key, value in parameters.items()]
        control += ["reset", tran, *measures, f'echo "@record {edge}"', f"print {names}", 'echo "@end"', "destroy all"]
    deck = decks.flop_deck(cell, corner, setting, "\n".join(control), title, clock_edge=clock_edge)
    records = runner.records(runner.run(cell.kit, deck, name))
    if len(records) != len(points):
        raise TableError(f"{name}: the log holds {len(records)} records where {len(points)} points ran")
    found = {}
    for record, (edge, _) in zip(records, points):
        for pin in cell.outputs:
            inverted = cell.liberty["functions"][pin].endswith("N")
            rises = (edge == "rise") != inverted
            name = node(pin)
            final = record[f"end_{name}"]
            if (final > corner.vdd / 2) != rises:
                raise TableError(f"{title}: {pin} did not switch")
            times = [record[f"t{share}_{name}"] for share in (20, 50, 80)]
            if min(times) <= start - decks.ramp(slew) / 2:
                raise TableError(f"{title}: {pin} crossed before the input edge began")
            direction = "rise" if rises else "fall"
            found[pin, direction] = (times[1] - start, abs(times[2] - times[0]))
    return found


def _jobs(cell, corner, slews, loads):
    return [(cell, corner, slew, load) for slew in slews for load in loads]


def timing_tables(cell, corner, index=None, point=timing_point, what="tables"):
    """Delay and transition tables on the kit's index, with points added where a cell centre misses."""
    slews, loads = index or shipped_index(cell, cell.outputs[0], cell.clock)
    slews, loads = list(slews), list(loads)
    for round_number in range(REFINE_ROUNDS + 1):
        jobs = _jobs(cell, corner, slews, loads)
        grid = dict(zip([job[2:] for job in jobs], runner.parallel(point, jobs, f"{cell.name} {what}")))
        tables = _assemble(slews, loads, grid)
        centres = [(cell, corner, (slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
                   for i in range(len(slews) - 1) for j in range(len(loads) - 1)]
        measured = runner.parallel(point, centres, f"{cell.name} {what}, cell centres")
        misses = midpoint_misses(tables, centres, measured)
        runner.progress(f"{cell.name} {what}: {len(misses)} cell centres miss {MIDPOINT_PCT:g} % or {MIDPOINT_PS:g} ps "
                        f"in round {round_number}"
                        + (f", worst {describe_miss(max(misses, key=lambda miss: miss[-1]))}" if misses else ""))
        if not misses:
            return tables, {"slews": slews, "loads": loads, "rounds": round_number}
        if round_number == REFINE_ROUNDS:
            worst = max(misses, key=lambda miss: miss[-1])
            raise TableError(f"{cell.name} {what}: cell centres still miss after {REFINE_ROUNDS} refinements, "
                             f"worst {describe_miss(worst)}")
        added_slews, added_loads = refinement(slews, loads, misses)
        slews, loads = sorted(set(slews) | added_slews), sorted(set(loads) | added_loads)


def describe_miss(miss):
    pin, kind, slew, load, stated, value, ratio = miss
    return (f"{pin} {kind} at slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF: table {stated * 1e12:.4g} ps, "
            f"ngspice {value * 1e12:.4g} ps ({ratio:.2f} times the bound)")


def refinement(slews, loads, misses):
    """Index points to add: a load midpoint where an interval misses at two or more slews, a slew midpoint
    where one misses at two or more loads, and both for a miss that stands alone."""
    cells_missed = {(sum(value < slew for value in slews) - 1, sum(value < load for value in loads) - 1)
                    for _, _, slew, load, *_ in misses}
    added_slews, added_loads = set(), set()
    for row, column in cells_missed:
        along_slews = sum(1 for other, same in cells_missed if same == column) >= 2
        along_loads = sum(1 for same, other in cells_missed if same == row) >= 2
        if along_slews or not along_loads:
            added_loads.add((loads[column] + loads[column + 1]) / 2)
        if along_loads or not along_slews:
            added_slews.add((slews[row] + slews[row + 1]) / 2)
    return added_slews, added_loads


def _assemble(slews, loads, grid):
    """Tables of every (pin, direction) that the points measured."""
    tables = {}
    for pin, direction in next(iter(grid.values())):
        delay = np.array([[grid[slew, load][pin, direction][0] for load in loads] for slew in slews])
        slew_table = np.array([[grid[slew, load][pin, direction][1] for load in loads] for slew in slews])
        tables[pin, f"cell_{direction}"] = {"index_1": list(slews), "index_2": list(loads), "values": delay}
        tables[pin, f"{direction}_transition"] = {"index_1": list(slews), "index_2": list(loads), "values": slew_table}
    return tables


def midpoint_misses(tables, centres, measured):
    """(pin, kind, slew, load, table, ngspice, excess) where interpolation misses the simulated centre."""
    misses = []
    for (_, _, slew, load), found in zip(centres, measured):
        for (pin, direction), (delay, transition) in found.items():
            for kind, value in ((f"cell_{direction}", delay), (f"{direction}_transition", transition)):
                table = tables[pin, kind]
                stated = interpolation.bilinear(np.array(table["index_1"]), np.array(table["index_2"]),
                                                table["values"], slew, load)
                allowed = max(MIDPOINT_PCT / 100 * abs(value), MIDPOINT_PS * 1e-12)
                if abs(stated - value) > allowed:
                    misses.append((pin, kind, slew, load, stated, value, abs(stated - value) / allowed))
    return misses


def constraint_control(cell, corner, setting, kind, edge, steering=None, bracket=None):
    """Search of the offset at which the output pushes out by the limit, in one control loop.

    A flip-flop's delay counts from the clock edge. A latch's counts from the data edge, because its output
    follows the data before the gate closes, so the push-out is that of the D-to-Q delay.
    """
    tran, stop = decks.transient(setting)
    pin = node(cell.fitted[0])
    vmid = number(corner.vdd / 2)
    ahead = setting.most_offset
    moving, _ = steering or cell.constrained[0]
    # The odd picosecond keeps bisection trials off round values, where a data breakpoint can land on
    # another one and stop ngspice with a time step too small.
    low = -301.2345e-12 - setting.data_ramp / 2 - setting.clock_ramp / 2
    if kind == "setup":
        levels, high, moved = data_levels(corner, edge), ahead, "sc"
        rises = edge == "rise"
    else:
        levels, high, moved = data_levels(corner, "fall" if edge == "rise" else "rise"), NORMAL_OFFSET, "hold"
        rises = edge != "rise"
    sense = (1 if rises else -1) * steering_sense(cell, *(steering or cell.constrained[0]))
    if cell.is_latch:
        reference, measure = "dcross", f"meas tran dcross when v({node(moving)})={vmid} cross=1"
    else:
        reference, measure = "tedgeval", ""
    if cell.is_latch and kind == "hold":
        check = latch_hold_check(corner, pin, sense, setting.times()[2], stop)
    else:
        check = [f"  meas tran crossing when v(mark_{pin})={vmid} cross=last",
                 *([f"  {measure}"] if measure else []),
                 f"  let const.ok = (crossing - {reference}) le limitval"]
    run = "\n".join([
        "reset", tran, f"meas tran settled find v({pin}) at={number(stop - 1e-13)}",
        f"let const.ok = ((settled - {vmid}) * {sense}) gt 0",
        "if ok", *check, "end",
        "setplot const", "destroy all"])
    fixed = {"sk": "0", "fq": "0", "dt": "0", **levels}
    if kind == "setup":
        fixed["hold"] = "1"
    else:
        fixed["sc"] = number(ahead)
    edge_time = number(setting.times()[2])
    return decks.control(
        "constraint.control", assign="\n".join(f"alterparam {key} = {value}" for key, value in fixed.items()),
        edge_time=edge_time, reference=reference if cell.is_latch else edge_time, reference_measure=measure,
        moved=moved, normal_offset=number(ahead if kind == "setup" else NORMAL_OFFSET),
        tran=tran, pin=pin, level_time=number(stop - 1e-13), vmid=vmid, push_out=1 + PUSH_OUT, run=run,
        **search_fields(low, high, bracket))


def latch_hold_check(corner, pin, sense, edge_time, stop):
    """Control lines that keep ok only where the output stays beyond the band edge from the closing edge on.

    A latch's output has passed the data before the gate closes, so a data edge after the close moves it only as
    a glitch, which never pushes its last crossing out until it crosses 50 %. The band edge is the level at
    which the direct method counts an output as still undecided.
    """
    if sense > 0:
        extreme, limit, compare = "min", BAND[1] * corner.vdd, "gt"
    else:
        extreme, limit, compare = "max", BAND[0] * corner.vdd, "lt"
    return [f"  meas tran excursion {extreme} v({pin}) from={number(edge_time)} to={number(stop - 1e-13)}",
            f"  let const.ok = excursion {compare} {number(limit)}"]


def steering_sense(cell, pin, side):
    """+1 where the stored bit follows pin with the other inputs at their bench levels, -1 where it is the complement."""
    expression = cell.liberty.get("next_state") or cell.liberty.get("data_in")
    if not expression:
        raise TableError(f"{cell.name} has neither next_state nor data_in")
    levels = {name: level == "vdd" for name, level in bench_levels(cell, pin, side).items()}
    stored = [evaluate(expression, levels | {pin: value}, cell.name) for value in (False, True)]
    if stored == [False, True]:
        return 1
    if stored == [True, False]:
        return -1
    raise TableError(f"{cell.name}: {expression!r} does not depend on {pin} with {side or 'the held inputs'}")


def bench_levels(cell, pin, side):
    """Levels of the inputs other than the clock and pin on a constraint bench of pin."""
    levels = {cell.data: "0", **cell.held, **side}
    levels.pop(pin, None)
    return levels


def evaluate(expression, levels, name):
    """Value of a Liberty function of the given pin levels."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[!*&+|()']|\S", expression)
    words = []
    for token in tokens:
        if token in levels:
            words.append(str(levels[token]))
        elif token in ("!", "*", "&", "+", "|", "(", ")"):
            words.append({"!": " not ", "*": " and ", "&": " and ", "+": " or ", "|": " or "}.get(token, token))
        else:
            raise TableError(f"{name}: {expression!r} holds {token!r}, which is no input level or operator")
    try:
        return bool(eval("".join(words), {"__builtins__": {}}, {}))
    except SyntaxError:
        raise TableError(f"{name}: {expression!r} is not a function") from None


def constraint(cell, corner, kind, edge, clock_slew, data_slew, tolerance=decks.PRODUCTION, steering=None,
               bracket=None, bracket_width=False):
    """Setup or hold at one slew pair: data before the clock for setup, held after it for hold, in seconds.

    steering is a constrained input with the levels of the other inputs, the data pin by default. bracket is
    where the search starts, the whole range by default.
    """
    pin, side = steering or cell.constrained[0]
    _, _, load = limits.point()
    setting = constraint_setting(kind, clock_slew, data_slew, load, tolerance)
    control = constraint_control(cell, corner, setting, kind, edge, (pin, side), bracket)
    state = "".join(f" {name}={level}" for name, level in side.items())
    title = (f"{kind} of {cell.name} {pin}{state}, data {edge}, clock slew {clock_slew * 1e12:.4g} ps, "
             f"data slew {data_slew * 1e12:.4g} ps")
    deck = decks.flop_deck(cell, corner, setting, control, title, data_pin=pin, held=bench_levels(cell, pin, side))
    return bisected(runner.run(cell.kit, deck, f"{cell.name}-{kind}-{pin}-{edge}"), f"{cell.name} {pin} {kind} {edge}",
                    bracket_width)


def bisected(log, what, bracket_width=False):
    """The midpoint of the final bracket of a constraint.control search, with the bracket's width where asked."""
    found = [record for record in runner.records(log) if record["label"] == "constraint"]
    if len(found) != 1:
        raise TableError(f"{what}: the constraint deck printed no result")
    record = found[0]
    if record["fault"] == 1:
        raise TableError(f"{what}: the search bracket ends gave outcomes {record['oklo']:g} and {record['okhi']:g} "
                         f"after {record['widened']:g} widenings")
    if record["fault"]:
        raise TableError(f"{what}: the bracket was still {(record['hi'] - record['lo']) * 1e12:.3g} ps wide "
                         f"after {record['step']:g} bisection steps")
    value = 0.5 * (record["lo"] + record["hi"])
    return (value, record["hi"] - record["lo"]) if bracket_width else value


def largest(values):
    """The strictest of a pin's constraints over its side states."""
    if not values:
        raise TableError("no side state of the pin was searched")
    return max(values)


def pin_capacitance(cell, corner, pin, tolerance=decks.PRODUCTION):
    """Rise and fall capacitance of an input, as charge over swing, with the other inputs at rest."""
    netlist, ports = decks.prepare(cell)
    clock_slew, data_slew, load = limits.point()
    ramp = decks.ramp(data_slew)
    rest = {cell.clock: "0", cell.data: "0", **{name: "{vdd}" if level == "vdd" else "0" for name, level in cell.held.items()}}
    rest.pop(pin)
    first, second = ("0", "vdd") if pin not in cell.held else ("vdd", "0")
    supplies = [f"v{node(name)} {node(name)} 0 {'{vdd}' if level == 'vdd' else 0}" for name, level in cell.kit.power_pins.items()]
    supplies += [f"vrest_{node(name)} {node(name)} 0 {level}" for name, level in rest.items()]
    flat, start = 2e-9, 0.5e-9
    stop = start + 2 * flat
    deck = decks.template("pincap.sp").substitute(
        title=f"capacitance of {cell.name} pin {pin}", header="\n".join(cell.kit.header(corner)),
        reltol=number(tolerance.reltol), netlist=netlist.strip(), tstart=number(start), ramp=number(ramp), flat=number(flat),
        supplies="\n".join(supplies), pin_node=node(pin), first=first, second=second,
        ports=" ".join(node(name) for name in ports), cell=cell.name,
        loads="\n".join(f"cload_{node(name)} {node(name)} 0 {number(load)}" for name in cell.outputs),
        step=number(tolerance.max_step), stop=number(stop),
        first_from=number(start - 1e-11), first_to=number(start + flat - 1e-11))
    records = runner.records(runner.run(cell.kit, deck, f"{cell.name}-capacitance-{pin}"))
    if len(records) != 1:
        raise TableError(f"{cell.name} {pin}: the capacitance deck printed no result")
    first_charge, second_charge = abs(records[0]["charge_first"]), abs(records[0]["charge_second"])
    first_cap, second_cap = first_charge / corner.vdd, second_charge / corner.vdd
    rise, fall = (first_cap, second_cap) if first == "0" else (second_cap, first_cap)
    return {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}
