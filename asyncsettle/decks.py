"""SPICE decks of the benches"""

import string
from dataclasses import dataclass
from pathlib import Path

from .netlists import prepare

TEMPLATES = Path(__file__).parent / "templates"
RAMP_OF_SLEW = 1 / 0.6
FINE_STEPS = 19
FINE_COUNT = 2 ** FINE_STEPS


class _Template(string.Template):
    delimiter = "@"
    pattern = r"@(?:(?P<escaped>@)|(?P<named>[a-z_][a-z0-9_]*)@|(?P<braced>\b\B)|(?P<invalid>))"


def template(name):
    return _Template((TEMPLATES / name).read_text())


def control(name, **values):
    """A control-section template filled in, without its title comment."""
    return template(name).substitute(**values).split("\n", 1)[1]


def number(value):
    return repr(float(value))


@dataclass(frozen=True)
class Tolerance:
    reltol: float
    max_step: float


# The maximum steps sit just under 5 ps and 1 ps, because a source ramp that spans a whole number of
# maximum steps (2105 ps for a 1263 ps slew) lands a step a rounding error short of the corner, and
# ngspice then stops with a time step too small.
PRODUCTION = Tolerance(1e-4, 4.9937e-12)
TIGHT = Tolerance(1e-6, 0.99873e-12)

# The direct method runs at a fifth of the step, because s0 follows the data edge's passage through the
# open master and a 5 ps step left it up to 0.8 ps from its converged value. At that step it also needs
# reltol 1e-6, because with 1e-4 the resolution times below dt = 1e-14 s scattered by several ps.
DIRECT = Tolerance(1e-6, 0.99873e-12)
DIRECT_TIGHT = Tolerance(1e-6, 0.19873e-12)


def node(pin):
    return pin.lower()


def ramp(slew):
    return slew * RAMP_OF_SLEW


@dataclass
class Setting:
    """Slews, load and timing of one flip-flop bench."""
    clock_slew: float
    data_slew: float
    load: float
    most_offset: float
    window: float
    tolerance: Tolerance = PRODUCTION
    storing_slew: float = None

    @property
    def clock_ramp(self):
        return ramp(self.clock_slew)

    @property
    def storing_ramp(self):
        """Ramp of the setting cycle's two clock edges, the decision edge's unless a storing slew is given."""
        return self.clock_ramp if self.storing_slew is None else ramp(self.storing_slew)

    @property
    def data_ramp(self):
        return ramp(self.data_slew)

    def times(self):
        """Setting-cycle edges, decision edge and stop time."""
        settle = self.load * 25e-9 / 1e-12
        storing = self.storing_ramp
        first_rise = storing + 50e-12
        first_fall = first_rise + 400e-12 + storing + settle
        edge = first_fall + storing + self.most_offset + self.data_ramp + 200e-12 + settle
        return first_rise, first_fall, edge, edge + self.window


def bench_lines(cell, ports, held):
    """Supplies, held inputs, port list, output loads and crossing marks of a bench."""
    def source(name, pin, level):
        return f"{name} {node(pin)} 0 {{{level}}}" if level != "0" else f"{name} {node(pin)} 0 0"

    supplies = [source(f"v{node(pin)}", pin, level) for pin, level in cell.kit.power_pins.items()]
    supplies += [source(f"vheld_{node(pin)}", pin, level) for pin, level in held.items()]
    loads = [f"cload_{node(pin)} {node(pin)} 0 {{cl}}" for pin in cell.outputs]
    return {"supplies": "\n".join(supplies), "ports": " ".join(node(pin) for pin in ports),
            "loads": "\n".join(loads), "marks": "\n".join(mark_line(pin) for pin in cell.outputs)}


def mark_line(pin):
    """A copy of the output led by a step from the supply to ground, so that a last-crossing measure always finds one.

    The step crosses every level, so an output that starts inside the band still has a crossing of both band edges.
    """
    return f"bmark_{node(pin)} mark_{node(pin)} 0 v=(time < 2p) ? vdd : ((time < 4p) ? 0 : v({node(pin)}))"


def flop_deck(cell, corner, setting, control, title, netlist=None, clock_edge=None, data_pin=None, held=None):
    """A flip-flop or latch bench whose control section runs the given points, on the prepared netlist unless one is given.

    The clock makes a setting cycle and then its last edge, the decision edge unless clock_edge names the other one.
    The data source drives data_pin (the data pin by default) and held gives the levels of the other inputs.
    """
    netlist, ports = netlist or prepare(cell)
    first_rise, first_fall, edge, stop = setting.times()
    low, high = "0", "{vdd}"
    if (clock_edge or cell.decision_edge) == "fall":
        low, high = high, low
    storing = setting.storing_ramp
    points = [(0, low), (first_rise - storing / 2, low), (first_rise + storing / 2, high),
              (first_fall - storing / 2, high), (first_fall + storing / 2, low),
              (edge - setting.clock_ramp / 2, low), (edge + setting.clock_ramp / 2, high)]
    return template("flop.sp").substitute(
        title=title, header="\n".join(cell.kit.header(corner)),
        reltol=number(setting.tolerance.reltol), netlist=netlist.strip(),
        tedge=number(edge), clock_ramp=number(setting.clock_ramp), data_ramp=number(setting.data_ramp),
        load=number(setting.load), clock_node=node(cell.clock),
        clock_pwl=" ".join(f"{number(time)} {level}" for time, level in points), data_node=node(data_pin or cell.data),
        cell=cell.name, control=control, **bench_lines(cell, ports, cell.held if held is None else held))


def transient(setting):
    """The tran line and the end of the window, at which levels are read."""
    *_, stop = setting.times()
    return tran_line(setting.tolerance, stop), stop


def tran_line(tolerance, stop):
    # Stop an odd fraction of a step past the window, because a stop time on a whole number of maximum
    # steps can end the run with a time step too small at its last point.
    step = tolerance.max_step
    return f"tran {number(step)} {number(stop + 0.37 * step)} 0 {number(step)}"
