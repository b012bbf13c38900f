"""Direct balance-point method"""

import math
from dataclasses import dataclass, field, asdict
from typing import Optional

import numpy as np

from . import decks, limits, runner
from .decks import Setting, node, number

EDGES = ("rise", "fall")
BRACKET = (-200e-12, 400e-12)
NORMAL_OFFSET = 1e-9

# The coarse stage stops while its bracket is still hundreds of six-digit rounding steps wide, and the
# fine stage then bisects an integer count of one quantum, so every trial offset reaches the deck exactly.
COARSE_STEPS = 10
GRID_PER_DECADE = 8
GRID_DECADES = (-15, -11)
WINDOW_TAUS = 14
WINDOW_RETRIES = 2

# Edges of the band between the output's two levels, as shares of the supply, and the level each data edge stores
BAND = (0.1, 0.9)
NEW_LEVEL = {"rise": "high", "fall": "low"}


class MethodError(RuntimeError):
    pass


@dataclass
class Balance:
    coarse: float
    quantum: float
    count_low: int
    count_high: int

    @property
    def s0(self):
        return self.coarse + 0.5 * (self.count_low + self.count_high) * self.quantum

    @property
    def count(self):
        return 0.5 * (self.count_low + self.count_high)

    @property
    def width(self):
        return (self.count_high - self.count_low) * self.quantum


@dataclass(frozen=True)
class Reading:
    """One output of one run: its level at the window's end, its last 50 % crossing and its last exit from the band.

    Times count from the decision edge and are None where the output did not cross after it. ends is "high" or
    "low" where the output settled beyond the band, and "inside" where it is still in the band at the window's end.
    """
    level: float
    at_50: Optional[float]
    at_band: Optional[float]
    ends: str


@dataclass(frozen=True)
class Normal:
    """The normal delay of one edge, read at 50 % and at the band."""
    at_50: float
    at_band: float


@dataclass
class EdgeResult:
    edge: str
    td: float
    s0: float
    tau: float
    tw: float
    side: int
    fit_low: float
    fit_high: float
    worst_residual: float
    td_50: float = math.nan
    tau_50: float = math.nan
    tw_50: float = math.nan
    band_offset: float = math.nan
    tw_early: Optional[float] = None
    tau_other: Optional[float] = None
    tw_other: Optional[float] = None
    grid: list = field(default_factory=list)
    balance: dict = field(default_factory=dict)
    window: float = 0.0


def grid_offsets():
    """dt of the log grid, one point past the low end first."""
    low, high = GRID_DECADES
    count = (high - low) * GRID_PER_DECADE
    return [10 ** (low + step / GRID_PER_DECADE) for step in range(-1, count + 1)]


def fit(offsets, delays):
    """Least-squares fit of tcq = a - tau ln(dt); returns (a, tau)."""
    offsets, delays = np.asarray(offsets, float), np.asarray(delays, float)
    if len(offsets) < 3 or np.any(offsets <= 0) or not np.all(np.isfinite(delays)):
        raise MethodError(f"a fit needs three or more positive offsets with finite delays, not {len(offsets)}")
    slope, intercept = np.polyfit(np.log(offsets), delays, 1)
    return float(intercept), float(-slope)


def window_of(tw, td, tau):
    return math.exp((tw - td) / tau)


def predicted(td, tau, tw, offset):
    """Clock-to-Q at offset dt past the balance point on the late side."""
    return td + tau * math.log(tw / offset)


def reading_measures(pins, stop, vdd):
    """Measures of each output's level at the window's end and its last crossings of 50 %, 10 % and 90 %."""
    lines, names = [], []
    for pin in pins:
        name = node(pin)
        lines.append(f"meas tran end_{name} find v({name}) at={number(stop - 1e-13)}")
        for label, share in (("mid", 0.5), ("low", BAND[0]), ("high", BAND[1])):
            lines.append(f"meas tran {label}_{name} when v(mark_{name})={number(vdd * share)} cross=last")
        names += [f"{label}_{name}" for label in ("end", "mid", "low", "high")]
    return lines, " ".join(names)


def read(record, pin, vdd, edge_time):
    """The reading of one output from a printed record, the band exit taken where the output ends."""
    name = node(pin)
    missing = [f"{label}_{name}" for label in ("end", "mid", "low", "high") if f"{label}_{name}" not in record]
    if missing:
        raise runner.SimulationError(f"record {record.get('label', '')!r} lacks {', '.join(missing)}")

    def after(label):
        value = record[f"{label}_{name}"]
        return value - edge_time if value > edge_time else None

    level = record[f"end_{name}"]
    if level >= BAND[1] * vdd:
        ends, exit_time = "high", after("high")
    elif level <= BAND[0] * vdd:
        ends, exit_time = "low", after("low")
    else:
        ends, exit_time = "inside", None
    return Reading(level, after("mid"), exit_time, ends)


def captured(reading, edge, what):
    """Whether the output settled beyond the band at the level the data edge stores.

    An output still inside the band at the window's end is neither, so the run fails.
    """
    if reading.ends == "inside":
        raise MethodError(f"{what}: the output is still inside the band at the window's end, at {reading.level:.4g} V")
    return reading.ends == NEW_LEVEL[edge]


def points_control(cell, corner, setting, points):
    """Control lines that run each point (label, parameters) and print its settled levels and last crossings."""
    tran, stop = decks.transient(setting)
    measures, names = reading_measures(cell.outputs, stop, corner.vdd)
    lines = []
    for label, parameters in points:
        lines += [f"alterparam {name} = {value}" for name, value in parameters.items()]
        lines += ["reset", tran, *measures, f'echo "@record {label}"', f"print {names}", 'echo "@end"', "destroy all"]
    return "\n".join(lines)


def run_points(cell, corner, setting, points, name, title, netlist=None):
    deck = decks.flop_deck(cell, corner, setting, points_control(cell, corner, setting, points), title, netlist)
    log = runner.run(cell.kit, deck, name)
    found = runner.records(log)
    labels = [label for label, _ in points]
    if [record["label"] for record in found] != labels:
        raise runner.SimulationError(f"{name}: the log holds {len(found)} records where {len(labels)} points ran")
    return found, setting.times()[2]


def data_levels(corner, edge):
    return {"v0": number(0.0 if edge == "rise" else corner.vdd), "v1": number(corner.vdd if edge == "rise" else 0.0)}


def normal_delays(cell, corner, slews=None, window=3e-9):
    """td of each edge at 50 % and at the band, data 1 ns before the decision edge.

    A latch passes that data edge while its gate is open, so its delay is read from the data edge. It is the
    transparent D-to-Q delay, from which characterise_edge takes s0 to give td.
    """
    clock_slew, data_slew, load = slews or limits.point()
    setting = Setting(clock_slew, data_slew, load, NORMAL_OFFSET, window, decks.DIRECT)
    points = [(edge, {"sc": number(NORMAL_OFFSET), "sk": "0", "fq": "0", "dt": "0", **data_levels(corner, edge)})
              for edge in EDGES]
    found, edge_time = run_points(cell, corner, setting, points, f"{cell.name}-td", f"normal clock-to-Q of {cell.name}")
    reference = edge_time - NORMAL_OFFSET if cell.is_latch else edge_time
    result = {}
    for record, edge in zip(found, EDGES):
        what = f"{cell.name} {edge}, data {NORMAL_OFFSET * 1e9:g} ns ahead"
        reading = read(record, cell.fitted[0], corner.vdd, reference)
        if not captured(reading, edge, what) or reading.at_50 is None or reading.at_band is None:
            raise MethodError(f"{what}: the output did not switch")
        result[edge] = Normal(reading.at_50, reading.at_band)
    return result


def _run_block(cell, corner, setting, edge):
    tran, stop = decks.transient(setting)
    pin = node(cell.fitted[0])
    sense = 1 if edge == "rise" else -1
    return "\n".join([
        "reset", tran, f"meas tran settled find v({pin}) at={number(stop - 1e-13)}",
        f"let const.cap = ((settled - {number(corner.vdd / 2)}) * {sense}) gt 0",
        "setplot const", "destroy all"])


def balance_control(cell, corner, setting, edge, fine_steps=decks.FINE_STEPS):
    levels = data_levels(corner, edge)
    low, high = BRACKET
    return decks.control(
        "balance.control", v0=levels["v0"], v1=levels["v1"], low=number(low), high=number(high),
        run=_run_block(cell, corner, setting, edge), coarse_steps=COARSE_STEPS, fine_count=2 ** fine_steps,
        fine_steps=fine_steps)


def balance(cell, corner, edge, window, slews=None, tolerance=decks.DIRECT):
    clock_slew, data_slew, load = slews or limits.point()
    setting = Setting(clock_slew, data_slew, load, BRACKET[1], window, tolerance)
    deck = decks.flop_deck(cell, corner, setting, balance_control(cell, corner, setting, edge),
                           f"balance point of {cell.name}, data {edge}")
    log = runner.run(cell.kit, deck, f"{cell.name}-balance-{edge}")
    found = [record for record in runner.records(log) if record["label"] == "balance"]
    if len(found) != 1:
        raise runner.SimulationError(f"{cell.name} {edge}: the balance deck printed no result")
    record = found[0]
    if record["fault"] == 1:
        raise MethodError(f"{cell.name} {edge}: the bracket ends {BRACKET[0] * 1e12:g} ps and {BRACKET[1] * 1e12:g} ps "
                          f"give outcomes {record['caplo']:g} and {record['caphi']:g}, where one capture is needed")
    if record["fault"] == 2:
        raise MethodError(f"{cell.name} {edge}: the fine stage's ends gave the same outcome")
    return Balance(record["lo"], record["quantumr"], int(record["klo"]), int(record["khi"]))


def grid(cell, corner, edge, found, window, tolerance=decks.DIRECT):
    """The log grid on both sides of the balance point, as [(signed dt, record)]."""
    clock_slew, data_slew, load = limits.point()
    setting = Setting(clock_slew, data_slew, load, BRACKET[1], window, tolerance)
    points = []
    for side in (1, -1):
        for offset in grid_offsets():
            points.append((f"{side} {offset!r}", {
                "sc": number(found.coarse), "fq": number(found.quantum), "sk": number(found.count),
                "dt": number(side * offset), **data_levels(corner, edge)}))
    records, edge_time = run_points(cell, corner, setting, points, f"{cell.name}-grid-{edge}",
                                    f"log grid of {cell.name}, data {edge}")
    rows = []
    for (label, parameters), record in zip(points, records):
        side, offset = label.split()
        dt = int(side) * float(offset)
        reading = read(record, cell.fitted[0], corner.vdd, edge_time)
        rows.append({"dt": dt, "captured": captured(reading, edge, f"{cell.name} {edge} dt = {dt:.3g} s"),
                     "delay": reading.at_band, "delay_50": reading.at_50})
    return rows


def late_side(rows, edge, cell):
    """The side of the balance point whose band exit comes late, +1 for the capture side."""
    smallest = min(abs(row["dt"]) for row in rows)
    ends = {int(math.copysign(1, row["dt"])): row["delay"] for row in rows if abs(row["dt"]) == smallest}
    for side, row_delay in ends.items():
        expected = side > 0
        for row in rows:
            if math.copysign(1, row["dt"]) == side and row["captured"] != expected:
                raise MethodError(f"{cell.name} {edge}: dt = {row['dt']:.3g} s settled on the wrong side of the balance point")
    late = [side for side, value in ends.items() if value is not None]
    if not late:
        raise MethodError(f"{cell.name} {edge}: the output never crossed near the balance point on either side")
    return max(late, key=lambda side: ends[side])


def _side_rows(rows, side):
    """The grid rows of one side of s0, by abs(dt) in units of 1e-30 s."""
    return {round(abs(row["dt"]) / 1e-30): row for row in rows if math.copysign(1, row["dt"]) == side}


def split_grid(rows, side, first_tw, key="delay"):
    """Fitted points (even, dt up to Tw / 10) and unseen points (odd inside, and one beyond each end).

    key names the reading, "delay" at the band or "delay_50" at 50 %.
    """
    offsets = grid_offsets()

    # Cap the range one grid point short of the end, so that an unseen point always lies beyond it
    top = min(first_tw / 10, offsets[-2])
    inside = [at for at, offset in enumerate(offsets) if offsets[1] <= offset <= top * (1 + 1e-9)]
    if len(inside) < 6:
        raise MethodError(f"the fit range 1e-15 s to {top:.3g} s holds only {len(inside)} grid points")
    fitted = [at for at in inside if (at - 1) % 2 == 0]
    unseen = [at for at in inside if (at - 1) % 2 == 1] + [inside[0] - 1, inside[-1] + 1]
    by_offset = _side_rows(rows, side)

    def pick(indices):
        chosen = []
        for at in sorted(indices):
            row = by_offset.get(round(offsets[at] / 1e-30))
            if row is None or row[key] is None:
                raise MethodError(f"grid point dt = {offsets[at]:.3g} s has no crossing on the late side")
            chosen.append((offsets[at], row[key]))
        return chosen

    return pick(fitted), pick(unseen)


def early_window(rows, side, offsets, tau, td):
    """Window of the early side, or None where fewer than three of its runs leave the band and return after td.

    Its times are fitted with the late side's tau fixed and referenced to the late side's td at the band,
    because the output fails by being inside the band at one sampling time, whichever side the data fell on.
    """
    by_offset = _side_rows(rows, side)
    times = []
    for offset in offsets:
        row = by_offset.get(round(offset / 1e-30))
        if row is not None and row["delay"] is not None and row["delay"] > td:
            times.append((offset, row["delay"]))
    if len(times) < 3:
        return None
    intercept = float(np.mean([value + tau * math.log(offset) for offset, value in times]))
    return window_of(intercept, td, tau)


def other_side(rows, side, first_tw, td):
    """tau and Tw of the side that is not fitted, with a tau of its own, or (None, None) where it lacks band exits.

    Both sides should resolve with one tau, so the pair shows where the cell departs from that model.
    """
    try:
        fitted, _ = split_grid(rows, -side, first_tw)
        intercept, tau = fit(*zip(*fitted))
    except MethodError:
        return None, None
    return tau, window_of(intercept, td, tau)


def band_offset(fitted_band, fitted_50):
    """Median of the band reading less the 50 % reading over the fitted runs (c)."""
    return float(np.median([band - mid for (_, band), (_, mid) in zip(fitted_band, fitted_50)]))


def characterise_edge(cell, corner, edge, normal, tau_guess, tolerance=decks.DIRECT):
    """Balance point, grid and fit of one edge, lengthening the window until it covers td + 14 tau.

    The fit reads each run at the band, and the capture side's runs are fitted again at 50 % for the report. A latch's
    normal delay is its transparent D-to-Q delay, so td is that less s0.
    """
    tau_estimate = tau_guess
    for attempt in range(WINDOW_RETRIES + 1):
        window = normal.at_band + WINDOW_TAUS * tau_estimate
        found = balance(cell, corner, edge, window, tolerance=tolerance)
        shift = found.s0 if cell.is_latch else 0.0
        td, td_50 = normal.at_band - shift, normal.at_50 - shift
        rows = grid(cell, corner, edge, found, window, tolerance)
        side = late_side(rows, edge, cell)
        near = [(abs(row["dt"]), row["delay"]) for row in rows
                if math.copysign(1, row["dt"]) == side and 1e-15 * 0.99 <= abs(row["dt"]) <= 1e-13 and row["delay"]]
        a, tau = fit(*zip(*near))
        first_tw = window_of(a, td, tau)
        fitted, unseen = split_grid(rows, side, first_tw)
        a, tau = fit(*zip(*fitted))
        tw = window_of(a, td, tau)
        residual = max(abs(value - (a - tau * math.log(offset))) for offset, value in fitted)
        if window >= td + WINDOW_TAUS * tau:
            # Read the 50 % figures on the capture side, because a run that does not capture may never reach 50 %
            fitted_50, _ = split_grid(rows, 1, first_tw, "delay_50")
            capture_side = fitted if side == 1 else split_grid(rows, 1, first_tw)[0]
            a_50, tau_50 = fit(*zip(*fitted_50))
            tau_other, tw_other = other_side(rows, side, first_tw, td)
            return EdgeResult(edge=edge, td=td, s0=found.s0, tau=tau, tw=tw, side=side,
                              fit_low=fitted[0][0], fit_high=fitted[-1][0], worst_residual=residual,
                              td_50=td_50, tau_50=tau_50, tw_50=window_of(a_50, td_50, tau_50),
                              band_offset=band_offset(capture_side, fitted_50),
                              tw_early=early_window(rows, -side, [offset for offset, _ in fitted], tau, td),
                              tau_other=tau_other, tw_other=tw_other,
                              grid=rows, balance=asdict(found) | {"width": found.width}, window=window)
        runner.progress(f"{cell.name} {edge}: window {window * 1e12:.0f} ps is short of td + {WINDOW_TAUS} tau, so it is lengthened")
        tau_estimate = 1.1 * tau
    raise MethodError(f"{cell.name} {edge}: the window stayed short of td + {WINDOW_TAUS} tau after {WINDOW_RETRIES} retries")
