"""Clear and preset arcs, recovery, removal and pulse width"""

from dataclasses import dataclass

import numpy as np

from . import decks, limits, nldm, runner
from .decks import Tolerance, node, number

SIDE_STATES = ((0, 0), (0, 1), (1, 0), (1, 1))
NORMAL_WIDTH = 1e-9
PEAK_SHARE = 0.10

# Bisection ends off round values, so that a trial edge never lands on another source's corner
EARLY_RELEASE = 301.2345e-12
SHORT_PULSE = 1.2345e-12


class ClearError(nldm.TableError):
    pass


ROLES = ("clear", "preset")

# The stored bit that each asynchronous role forces
FORCED = {"clear": 0, "preset": 1}


def clear_pin(cell, role="clear"):
    """The clear (or preset) input and whether it is asserted low."""
    found = [pin for pin, kind in cell.pins.items() if kind == role]
    if len(found) != 1:
        raise ClearError(f"{cell.name} has {len(found)} {role} pins, not one")
    pin = found[0]
    expression = cell.liberty.get(role, "").replace(" ", "")
    if expression not in (pin, f"!{pin}"):
        raise ClearError(f"{cell.name}: the {role} function {expression!r} is not {pin} or !{pin}")
    return pin, expression.startswith("!")


def has_clear(cell):
    return bool(roles(cell))


def roles(cell):
    """The asynchronous roles the cell has, clear first."""
    return [role for role in ROLES if role in cell.pins.values()]


def forced_high(cell, pin, role):
    """Whether asserting role drives output pin high."""
    return (output_sense(cell, pin) > 0) == (FORCED[role] == 1)


def output_sense(cell, pin):
    """+1 for an output that follows the stored bit, -1 for its complement."""
    stored, complement = cell.liberty["variables"]
    function = cell.liberty["functions"][pin]
    if function not in (stored, complement):
        raise ClearError(f"{cell.name} {pin}: the function {function!r} is neither {stored} nor {complement}")
    return 1 if function == stored else -1


def fitted_node(cell):
    """The node of the fitted output, which the recovery and pulse-width searches watch as the stored bit."""
    pin = cell.fitted[0]
    if output_sense(cell, pin) < 0:
        raise ClearError(f"{cell.name}: the fitted output {pin} is the complement of the stored bit")
    return node(pin)


@dataclass
class Bench:
    """Ramps, load and times of one clear bench."""
    clock_slew: float
    data_slew: float
    clear_slew: float
    load: float
    tolerance: Tolerance = decks.PRODUCTION

    @property
    def clock_ramp(self):
        return decks.ramp(self.clock_slew)

    @property
    def data_ramp(self):
        return decks.ramp(self.data_slew)

    @property
    def clear_ramp(self):
        return decks.ramp(self.clear_slew)

    def settle(self):
        return self.load * 25e-9 / 1e-12

    def pulse_times(self, longest):
        """Store edge, side-state edge, clear edge and stop time of a pulse bench."""
        store = self.clock_ramp + 50e-12
        side = store + 400e-12 + self.clock_ramp + self.settle()
        edge = side + max(self.clock_ramp, self.data_ramp) + 200e-12 + self.settle()
        return store, side, edge, edge + longest + self.clear_ramp / 2 + nldm.table_window(self.load)

    def release_times(self, lead):
        """Clock edge and stop time of a release bench whose clear may end lead before or after the edge."""
        edge = lead + self.clear_ramp + self.clock_ramp + 200e-12
        return edge, edge + lead + self.clear_ramp + nldm.table_window(self.load)


def deck(cell, corner, bench, mode, times, control, title, role="clear"):
    """A clear or preset bench: mode 'pulse' stores the other bit and pulses the pin, 'release' ends the pin's
    assertion near a clock edge that would store the other bit."""
    if cell.decision_edge != "rise":
        raise ClearError(f"{cell.name}: clear benches are built for rising-edge flip-flops only")
    netlist, ports = decks.prepare(cell)
    pin, active_low = clear_pin(cell, role)
    asserted, released = ("0", "{vdd}") if active_low else ("{vdd}", "0")
    other = "0" if FORCED[role] else "{vdd}"
    if mode == "pulse":
        store, side, edge, _ = times
        clock = ["0 0", "{tstore - cramp/2} 0", "{tstore + cramp/2} {vdd}", "{tside - cramp/2} {vdd}",
                 "{tside + cramp/2} {cside*vdd}"]
        data = [f"0 {other}", f"{{tside - dramp/2}} {other}", "{tside + dramp/2} {dside*vdd}"]
        clear = [f"0 {released}", f"{{tedge - rramp/2}} {released}", "{tedge - rramp/2 + rdepth} {rbottom}",
                 "{tedge + width + rramp/2 - rdepth} {rbottom}", f"{{tedge + width + rramp/2}} {released}"]
    else:
        edge, _ = times
        store = side = 0.0
        clock = ["0 0", "{tedge - cramp/2} 0", "{tedge + cramp/2} {vdd}"]
        data = [f"0 {other}"]
        clear = [f"0 {asserted}", f"{{trelease - rramp/2}} {asserted}", f"{{trelease + rramp/2}} {released}"]
    held = {name: level for name, level in cell.held.items() if name != pin}
    return decks.template("clear.sp").substitute(
        title=title, header="\n".join(cell.kit.header(corner)), reltol=number(bench.tolerance.reltol),
        netlist=netlist.strip(), store=number(store), side=number(side), tedge=number(edge), load=number(bench.load),
        clock_ramp=number(bench.clock_ramp), data_ramp=number(bench.data_ramp), clear_ramp=number(bench.clear_ramp),
        asserted=asserted.strip("{}"), released=released.strip("{}"), clock_node=node(cell.clock),
        clock_pwl=" ".join(clock), data_node=node(cell.data), data_pwl=" ".join(data), clear_node=node(pin),
        clear_pwl=" ".join(clear), cell=cell.name, control=control, **decks.bench_lines(cell, ports, held))


def transient(bench, stop):
    return decks.tran_line(bench.tolerance, stop)


def slowest(states):
    """The largest of each figure over the side states, so that a table holds in every state."""
    if not states:
        raise ClearError("no side state was measured")
    return tuple(max(column) for column in zip(*states))


# Clear arcs

def clear_point(cell, corner, clear_slew, load, tolerance=decks.PRODUCTION, role="clear"):
    """Clear-to-output delay and transition of every output at one slew and load, each the largest over the side states."""
    clock_slew, data_slew, _ = limits.point()
    bench = Bench(clock_slew, data_slew, clear_slew, load, tolerance)
    times = bench.pulse_times(0.0)
    *_, edge, stop = times
    measures, names = nldm.edge_measures(cell, stop, corner, None)
    tran = transient(bench, stop)
    control = []
    for clock_level, data_level in SIDE_STATES:
        control += [f"alterparam cside = {clock_level}", f"alterparam dside = {data_level}", "alterparam width = 1",
                    "reset", tran, *measures, f'echo "@record {clock_level}{data_level}"', f"print {names}",
                    'echo "@end"', "destroy all"]
    text = deck(cell, corner, bench, "pulse", times, "\n".join(control),
                f"{role} arcs of {cell.name}, {role} slew {clear_slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF", role)
    records = runner.records(runner.run(cell.kit, text, f"{cell.name}-{role}"))
    if len(records) != len(SIDE_STATES):
        raise ClearError(f"{cell.name}: the {role} deck printed {len(records)} records where {len(SIDE_STATES)} states ran")
    found = {}
    for pin in cell.outputs:
        rises = forced_high(cell, pin, role)
        direction = "rise" if rises else "fall"
        name = node(pin)
        states = []
        for record in records:
            if (record[f"end_{name}"] > corner.vdd / 2) != rises:
                raise ClearError(f"{cell.name} {pin}: output did not {role} in state CLK, D = {record['label']} "
                                 f"at {role} slew {clear_slew:.3g} s, load {load:.3g} F")
            crossings = [record[f"t{share}_{name}"] for share in (20, 50, 80)]
            if min(crossings) <= edge - bench.clear_ramp / 2:
                raise ClearError(f"{cell.name} {pin}: output crossed before the {role} edge began in state {record['label']}")
            states.append((crossings[1] - edge, abs(crossings[2] - crossings[0])))
        found[pin, direction] = slowest(states)
    return found


def preset_point(cell, corner, preset_slew, load, tolerance=decks.PRODUCTION):
    return clear_point(cell, corner, preset_slew, load, tolerance, "preset")


def clear_tables(cell, corner, index=None, role="clear"):
    """Clear- or preset-arc delay and transition tables on the kit's index for that arc, refined where a centre misses."""
    pin, _ = clear_pin(cell, role)
    index = index or nldm.shipped_index(cell, cell.outputs[0], pin)
    point = clear_point if role == "clear" else preset_point
    return nldm.timing_tables(cell, corner, index, point=point, what=f"{role} arcs")


# Recovery and removal

def release_control(cell, corner, bench, kind, times, role="clear", bracket=None):
    """Search of the clear release against the clock edge, in one control loop."""
    edge, stop = times
    tran = transient(bench, stop)
    pin = fitted_node(cell)
    vmid = number(corner.vdd / 2)
    lead = nldm.ahead(bench.clock_slew, bench.clear_slew)
    early = EARLY_RELEASE + bench.clear_ramp / 2 + bench.clock_ramp / 2
    level_time = number(stop - 1e-13)
    if kind == "recovery":
        moved, low, high = "ahead", -early, lead
        sense = -1 if FORCED[role] else 1
        run = ["reset", tran, f"meas tran settled find v({pin}) at={level_time}",
               f"let const.ok = ((settled - {vmid}) * {sense}) gt 0",
               "if ok",
               f"  meas tran crossing when v(mark_{pin})={vmid} cross=last",
               "  let const.ok = (crossing - tedgeval) le limitval",
               "end",
               "setplot const", "destroy all"]
    else:
        moved, low, high = "after", -early, lead
        measures, test = undisturbed(cell, corner, role, level_time)
        run = ["reset", tran, *measures, f"let const.ok = {test}", "setplot const", "destroy all"]
    return decks.control(
        "constraint.control", assign="alterparam ahead = 0\nalterparam after = 0", edge_time=number(edge),
        reference=number(edge), reference_measure="", moved=moved, normal_offset=number(high), tran=tran, pin=pin,
        level_time=level_time, vmid=vmid,
        push_out=1 + nldm.PUSH_OUT, run="\n".join(run), **nldm.search_fields(low, high, bracket))


def undisturbed(cell, corner, role, level_time):
    """Measures and the test that no output leaves the rail its pin forces by more than a tenth of the supply.

    Removal holds only then, because a clock edge that the release lets through can move an output part way and back.
    """
    measures, tests = [], []
    for name in cell.outputs:
        if not forced_high(cell, name, role):
            measures.append(f"meas tran worst_{node(name)} max v({node(name)}) from=50e-12 to={level_time}")
            tests.append(f"(worst_{node(name)} lt {number(PEAK_SHARE * corner.vdd)})")
        else:
            measures.append(f"meas tran worst_{node(name)} min v({node(name)}) from=50e-12 to={level_time}")
            tests.append(f"(worst_{node(name)} gt {number((1 - PEAK_SHARE) * corner.vdd)})")
    return measures, " & ".join(tests)


def release(cell, corner, kind, clock_slew, clear_slew, tolerance=decks.PRODUCTION, role="clear", bracket=None,
            bracket_width=False):
    """Recovery (the pin is released before the clock) or removal (after it) at one slew pair, in seconds."""
    _, data_slew, load = limits.point()
    bench = Bench(clock_slew, data_slew, clear_slew, load, tolerance)
    times = bench.release_times(nldm.ahead(clock_slew, clear_slew))
    control = release_control(cell, corner, bench, kind, times, role, bracket)
    text = deck(cell, corner, bench, "release", times, control,
                f"{kind} of {cell.name} {role}, clock slew {clock_slew * 1e12:.4g} ps, {role} slew "
                f"{clear_slew * 1e12:.4g} ps", role)
    return nldm.bisected(runner.run(cell.kit, text, f"{cell.name}-{kind}-{role}"), f"{cell.name} {role} {kind}",
                         bracket_width)


# Pulse width

def width_control(cell, corner, bench, times, side_state, role="clear", bracket=None):
    _, _, edge, stop = times
    tran = transient(bench, stop)
    pin = fitted_node(cell)
    vmid = number(corner.vdd / 2)
    normal = NORMAL_WIDTH + bench.clear_ramp
    level_time = number(stop - 1e-13)
    clock_level, data_level = side_state
    sense = 1 if FORCED[role] else -1
    run = ["reset", tran, f"meas tran settled find v({pin}) at={level_time}",
           f"let const.ok = ((settled - {vmid}) * {sense}) gt 0",
           "if ok",
           f"  meas tran crossing when v(mark_{pin})={vmid} cross=last",
           "  let const.ok = (crossing - tedgeval) le limitval",
           "end",
           "setplot const", "destroy all"]
    return decks.control(
        "constraint.control", assign=f"alterparam cside = {clock_level}\nalterparam dside = {data_level}",
        edge_time=number(edge), reference=number(edge), reference_measure="", moved="width",
        normal_offset=number(normal), tran=tran, pin=pin, level_time=level_time, vmid=vmid, push_out=1 + nldm.PUSH_OUT,
        run="\n".join(run), **nldm.search_fields(SHORT_PULSE, normal, bracket))


def pulse_width(cell, corner, clear_slew, side_state, tolerance=decks.PRODUCTION, role="clear", bracket=None,
                bracket_width=False):
    """Shortest pulse, 50 % to 50 %, after which the output takes the forced level within the push-out of a long pulse."""
    clock_slew, data_slew, load = limits.point()
    bench = Bench(clock_slew, data_slew, clear_slew, load, tolerance)
    times = bench.pulse_times(NORMAL_WIDTH + bench.clear_ramp)
    control = width_control(cell, corner, bench, times, side_state, role, bracket)
    state = "".join(map(str, side_state))
    text = deck(cell, corner, bench, "pulse", times, control,
                f"{role} pulse width of {cell.name}, CLK and D {state}, {role} slew {clear_slew * 1e12:.4g} ps", role)
    return nldm.bisected(runner.run(cell.kit, text, f"{cell.name}-width-{role}-{state}"), f"{cell.name} {role} pulse width",
                         bracket_width)


# Liberty groups

def arcs(cell, delay_tables, constraints, role="clear"):
    """Timing groups of a clear or preset pin: clear or preset arcs of each output, recovery, removal and pulse width.

    Liberty's clear arc sets its output low and its preset arc sets it high, whichever pin asserts it.
    """
    pin, active_low = clear_pin(cell, role)
    found = []
    for output in cell.outputs:
        rises = forced_high(cell, output, role)
        direction = "rise" if rises else "fall"
        found.append({"pin": output, "related_pin": pin, "timing_type": "preset" if rises else "clear",
                      "timing_sense": "positive_unate" if rises != active_low else "negative_unate",
                      "tables": {f"cell_{direction}": delay_tables[output, f"cell_{direction}"],
                                 f"{direction}_transition": delay_tables[output, f"{direction}_transition"]}})
    released = "rise" if active_low else "fall"
    edge = "rising" if cell.decision_edge == "rise" else "falling"
    for kind in ("recovery", "removal"):
        found.append({"pin": pin, "related_pin": cell.clock, "timing_type": f"{kind}_{edge}",
                      "tables": {f"{released}_constraint": constraints[kind]}})
    asserted = "fall" if active_low else "rise"
    found.append({"pin": pin, "related_pin": pin, "timing_type": "min_pulse_width",
                  "tables": {f"{asserted}_constraint": constraints["width"]}})
    return found
