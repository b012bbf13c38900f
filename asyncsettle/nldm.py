"""Clock-to-Q tables, setup and hold, pin capacitance"""

import re

import numpy as np

from . import decks, interpolation, liberty, limits, runner
from .decks import Setting, node, number
from .direct import NORMAL_OFFSET, captured, data_levels, run_points

CONSTRAINT_SLEWS = (10e-12, 500e-12, 1500e-12)
MIDPOINT_PCT = 5.0
MIDPOINT_PS = 2.0
REFINE_ROUNDS = 3
CONSTRAINT_STEPS = 16
PUSH_OUT = 0.10


class TableError(RuntimeError):
    pass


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


def table_window(load):
    return 1.5e-9 + load * 25e-9 / 1e-12


def timing_point(cell, corner, clock_slew, load, tolerance=decks.PRODUCTION):
    """Clock-to-Q delay and transition of every output for both data edges at one slew and load."""
    _, data_slew, _ = limits.point()
    ahead = lead(clock_slew, data_slew)
    setting = Setting(clock_slew, data_slew, load, ahead, decks.ramp(clock_slew) + table_window(load), tolerance)
    tran, stop = decks.transient(setting)
    measures, names = edge_measures(cell, stop, corner, None)
    control = []
    for edge in ("rise", "fall"):
        control += [f"alterparam {key} = {value}" for key, value in
                    {"sc": number(ahead), "sk": "0", "fq": "0", "dt": "0", **data_levels(corner, edge)}.items()]
        control += ["reset", tran, *measures, f'echo "@record {edge}"', f"print {names}", 'echo "@end"', "destroy all"]
    deck = decks.flop_deck(cell, corner, setting, "\n".join(control),
                           f"clock-to-Q of {cell.name}, clock slew {clock_slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF")
    records = runner.records(runner.run(cell.kit, deck, f"{cell.name}-table"))
    edge_time = setting.times()[2]
    found = {}
    for record, edge in zip(records, ("rise", "fall")):
        for pin in cell.outputs:
            inverted = cell.liberty["functions"][pin].endswith("N")
            rises = (edge == "rise") != inverted
            name = node(pin)
            final = record[f"end_{name}"]
            if (final > corner.vdd / 2) != rises:
                raise TableError(f"{cell.name} {pin}: output did not switch at clock slew {clock_slew:.3g} s, load {load:.3g} F")
            times = [record[f"t{share}_{name}"] for share in (20, 50, 80)]
            if min(times) <= edge_time - setting.clock_ramp / 2:
                raise TableError(f"{cell.name} {pin}: output crossed before the clock edge began")
            direction = "rise" if rises else "fall"
            found[pin, direction] = (times[1] - edge_time, abs(times[2] - times[0]))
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


def constraint_control(cell, corner, setting, kind, edge):
    """Bisection of the offset at which clock-to-Q pushes out by the limit, in one control loop."""
    tran, stop = decks.transient(setting)
    pin = node(cell.fitted[0])
    vmid = number(corner.vdd / 2)
    ahead = lead(setting.clock_slew, setting.data_slew)
    # The odd picosecond keeps bisection trials off round values, where a data breakpoint can land on
    # another one and stop ngspice with a time step too small.
    low = -301.2345e-12 - setting.data_ramp / 2 - setting.clock_ramp / 2
    if kind == "setup":
        levels, high, moved = data_levels(corner, edge), ahead, "sc"
        rises = edge == "rise"
    else:
        levels, high, moved = data_levels(corner, "fall" if edge == "rise" else "rise"), NORMAL_OFFSET, "hold"
        rises = edge != "rise"
    sense = 1 if rises else -1
    run = "\n".join([
        "reset", tran, f"meas tran settled find v({pin}) at={number(stop - 1e-13)}",
        f"let const.ok = ((settled - {vmid}) * {sense}) gt 0",
        "if ok",
        f"  meas tran crossing when v(mark_{pin})={vmid} cross=last",
        "  let const.ok = (crossing - tedgeval) le limitval",
        "end",
        "setplot const", "destroy all"])
    fixed = {"sk": "0", "fq": "0", "dt": "0", **levels}
    if kind == "setup":
        fixed["hold"] = "1"
    else:
        fixed["sc"] = number(ahead)
    return decks.control(
        "constraint.control", assign="\n".join(f"alterparam {key} = {value}" for key, value in fixed.items()),
        edge_time=number(setting.times()[2]), moved=moved, normal_offset=number(ahead if kind == "setup" else NORMAL_OFFSET),
        tran=tran, pin=pin, level_time=number(stop - 1e-13), vmid=vmid, push_out=1 + PUSH_OUT, low=number(low),
        high=number(high), run=run, steps=CONSTRAINT_STEPS)


def constraint(cell, corner, kind, edge, clock_slew, data_slew, tolerance=decks.PRODUCTION):
    """Setup or hold at one slew pair: data before the clock for setup, held after it for hold, in seconds."""
    _, _, load = limits.point()
    setting = Setting(clock_slew, data_slew, load, lead(clock_slew, data_slew), decks.ramp(clock_slew) + 3e-9, tolerance)
    control = constraint_control(cell, corner, setting, kind, edge)
    deck = decks.flop_deck(cell, corner, setting, control,
                           f"{kind} of {cell.name}, data {edge}, clock slew {clock_slew * 1e12:.4g} ps, data slew {data_slew * 1e12:.4g} ps")
    return bisected(runner.run(cell.kit, deck, f"{cell.name}-{kind}-{edge}"), f"{cell.name} {kind} {edge}")


def bisected(log, what):
    """The midpoint of the final bracket of a constraint.control search."""
    found = [record for record in runner.records(log) if record["label"] == "constraint"]
    if len(found) != 1:
        raise TableError(f"{what}: the constraint deck printed no result")
    record = found[0]
    if record["fault"]:
        raise TableError(f"{what}: the search bracket ends gave outcomes {record['oklo']:g} and {record['okhi']:g}")
    return 0.5 * (record["lo"] + record["hi"])


def constraint_tables(cell, corner, slews=CONSTRAINT_SLEWS):
    jobs = [(cell, corner, kind, edge, clock_slew, data_slew)
            for kind in ("setup", "hold") for edge in ("rise", "fall") for clock_slew in slews for data_slew in slews]
    values = runner.parallel(constraint, jobs, f"{cell.name} setup and hold")
    found = dict(zip([job[2:] for job in jobs], values))
    tables = {}
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            matrix = np.array([[found[kind, edge, clock_slew, data_slew] for data_slew in slews] for clock_slew in slews])
            tables[kind, f"{edge}_constraint"] = {"index_1": list(slews), "index_2": list(slews), "values": matrix}
    return tables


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
