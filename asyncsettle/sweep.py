"""Rational-frequency sweep"""

import math
from dataclasses import dataclass, field, replace
from fractions import Fraction
from typing import Optional

import numpy as np
from scipy.optimize import minimize_scalar

from . import decks, direct, limits, nldm, runner
from .decks import Setting, number

# Settling-time fits start at these multiples of the direct method's tau: the specified one, and the project's
# second review's, where the histogram reaches the top of the direct method's fitted range (Tw / 10)
STARTS = (1.0, 2.3)

# Window runs per deck, so that one ngspice process serves many cycles
CHUNK = 40

# The direct method's settings with a maximum step 2e-5 shorter, for a deck stopped with a time step too small
RETRY = decks.Tolerance(decks.DIRECT.reltol, 0.99871e-12)


class SweepError(RuntimeError):
    pass


def settings(table=None):
    """The [sweep] table of spec/limits.toml, with every key it must hold."""
    entry = (table or limits.load()).get("sweep")
    needed = ("clock_period_ns", "p", "position_q", "position_error_ps", "jitter_q", "jitter_sigma_clock_ps",
              "jitter_sigma_data_ps", "jitter_samples_per_position", "jitter_seed_clock", "jitter_seed_data",
              "jitter_spread_pct", "jitter_edge_error_ps", "histogram_spacing_of_tw", "histogram_window_tw",
              "far_cycle_samples", "estimator_error_pct")
    if entry is None:
        raise SweepError("spec/limits.toml has no [sweep] table")
    missing = [key for key in needed if key not in entry]
    if missing:
        raise SweepError(f"spec/limits.toml [sweep] lacks {', '.join(missing)}")
    return entry


# Sources

def data_period(period, q, p):
    """Ta = Tc (Q + P) / Q."""
    if q < 1 or p < 1 or math.gcd(p, q) != 1:
        raise SweepError(f"P = {p} and Q = {q} must be positive whole numbers with no common factor")
    return period * (q + p) / q


def leads(q, p, count):
    """Leads of the first count rising data edges before their next clock edge, in units of Tc / (2 Q).

    x_n = frac(x0 - n rho) with rho = P / Q and x0 = rho / 2, so x_n Tc = ((P - 2 n P) mod 2 Q) units. Integers keep
    every position exact however long the sequence.
    """
    data_period(1.0, q, p)
    found = [(p - 2 * n * p) % (2 * q) for n in range(count)]
    if 0 in found:
        raise SweepError(f"P = {p} and Q = {q} put a data edge on a clock edge; x0 = rho / 2 needs an odd P or an even Q")
    return found


def positions(q, p, count=None):
    """x_n as exact fractions of the clock period, one per cycle index."""
    return [Fraction(units, 2 * q) for units in leads(q, p, q if count is None else count)]


def high_units(q, p):
    """The data's high time in units of Tc / (2 Q): floor((Q + P) / 2) steps of Tc / Q, so falling edges stay on the lattice."""
    return 2 * ((q + p) // 2)


@dataclass
class Sequence:
    """Edges of ideal or jittered sources, in seconds, with the clock edge each data edge is assigned to."""
    period: float
    q: int
    p: int
    clock: np.ndarray           # decision edges
    clock_other: np.ndarray     # the edges between them
    data_rise: np.ndarray
    data_fall: np.ndarray
    rise_clock: np.ndarray      # decision edge each rising data edge is assigned to
    fall_clock: np.ndarray
    rise_lead: np.ndarray       # computed leads
    fall_lead: np.ndarray
    clock_jitter: np.ndarray = field(default_factory=lambda: np.zeros(0))
    data_jitter_rise: np.ndarray = field(default_factory=lambda: np.zeros(0))
    data_jitter_fall: np.ndarray = field(default_factory=lambda: np.zeros(0))

    @property
    def stop(self):
        return float(max(self.clock[-1], self.clock_other[-1])) + self.period / 2


def sequence(period, q, p, cycles, start=1e-9):
    """Ideal sources for cycles rising data edges: clock edges every Tc from start, data edges every Ta.

    Data edge 0 leads clock edge 1 by x0 Tc. Each data edge is assigned to its next clock edge by cycle index, and
    its computed lead comes from the position formula, apart from the source times.
    """
    rise_units = leads(q, p, cycles)
    high = high_units(q, p)
    unit = period / (2 * q)

    # Assigned clock edges and computed leads, in whole units
    clock_units = 2 * q
    first = clock_units - p
    rise_at = [first + n * 2 * (q + p) for n in range(cycles)]
    rise_clock = [(at + lead) // clock_units for at, lead in zip(rise_at, rise_units)]
    fall_at = [at + high for at in rise_at]
    fall_clock = [at // clock_units + 1 for at in fall_at]
    fall_units = [clock * clock_units - at for clock, at in zip(fall_clock, fall_at)]
    if any(lead <= 0 or lead >= clock_units for lead in fall_units):
        raise SweepError("a falling data edge lies on a clock edge")

    # Source times in seconds, the data every Ta
    cycle = np.arange(cycles)
    data_rise = start + first * unit + cycle * data_period(period, q, p)
    last = max(rise_clock + fall_clock) + 1
    clock = start + np.arange(last + 1) * period
    return Sequence(
        period=period, q=q, p=p, clock=clock, clock_other=clock + period / 2,
        data_rise=data_rise, data_fall=data_rise + high * unit,
        rise_clock=np.array(rise_clock), fall_clock=np.array(fall_clock),
        rise_lead=np.array(rise_units, float) * unit, fall_lead=np.array(fall_units, float) * unit)


def source_leads(sources, edge):
    """Lead of each data edge of one direction before its assigned clock edge, from the source times."""
    if edge == "rise":
        return sources.clock[sources.rise_clock] - sources.data_rise
    return sources.clock[sources.fall_clock] - sources.data_fall


def draws(count, sigma, seed):
    """count Gaussian edge displacements of deviation sigma from one fixed seed, later positive."""
    return sigma * np.random.default_rng(seed).standard_normal(count)


def jittered(ideal, sigma_clock, sigma_data, seed_clock, seed_data):
    """The sequence with every edge of both sources moved by its own draw.

    The clock's draws go to its decision edges first and then to its other edges, and the data's to its rising
    edges and then to its falling edges, so that each edge's displacement can be read back by index.
    """
    clock_draws = draws(2 * len(ideal.clock), sigma_clock, seed_clock)
    data_draws = draws(len(ideal.data_rise) + len(ideal.data_fall), sigma_data, seed_data)
    decision, other = clock_draws[:len(ideal.clock)], clock_draws[len(ideal.clock):]
    rise, fall = data_draws[:len(ideal.data_rise)], data_draws[len(ideal.data_rise):]
    return Sequence(
        period=ideal.period, q=ideal.q, p=ideal.p, clock=ideal.clock + decision, clock_other=ideal.clock_other + other,
        data_rise=ideal.data_rise + rise, data_fall=ideal.data_fall + fall, rise_clock=ideal.rise_clock,
        fall_clock=ideal.fall_clock, rise_lead=ideal.rise_lead, fall_lead=ideal.fall_lead,
        clock_jitter=decision, data_jitter_rise=rise, data_jitter_fall=fall)


def pwl(rising, falling, ramp, vdd, starts_high=False):
    """PWL text of a source with straight ramps centred on each edge, four pairs a line."""
    edges = sorted([(float(time), 1) for time in rising] + [(float(time), 0) for time in falling])
    level = vdd if starts_high else 0.0
    pairs = [(0.0, level)]
    for time, new in edges:
        target = vdd if new else 0.0
        if target == level:
            raise SweepError(f"two edges of one direction follow each other at {time:.6g} s")
        if time - ramp / 2 <= pairs[-1][0]:
            raise SweepError(f"edges at {pairs[-1][0]:.6g} s and {time:.6g} s are closer than one ramp")
        pairs += [(time - ramp / 2, level), (time + ramp / 2, target)]
        level = target
    text = [f"{time!r} {value!r}" for time, value in pairs]
    return "\n".join("+ " + " ".join(text[at:at + 4]) for at in range(0, len(text), 4))


# Position and jitter decks

def source_deck(cell, corner, sequence, ramp, capacitance, title):
    """Both sources on capacitors equal to the cell's data and clock pins, written out as waveforms."""
    decision_high = cell.decision_edge == "rise"
    clock_rising, clock_falling = ((sequence.clock, sequence.clock_other) if decision_high
                                   else (sequence.clock_other, sequence.clock))
    step = sequence.period / 8
    lines = [
        f"* {title}",
        "vclock clock 0 pwl(",
        pwl(clock_rising, clock_falling, ramp, corner.vdd, starts_high=not decision_high) + ")",
        "vdata data 0 pwl(",
        pwl(sequence.data_rise, sequence.data_fall, ramp, corner.vdd) + ")",
        f"cclock clock 0 {number(capacitance[cell.clock])}",
        f"cdata data 0 {number(capacitance[cell.data])}",
        ".control", "set noaskquit", "set numdgt=15",
        f"tran {number(step)} {number(sequence.stop)} 0 {number(step)}",
        "wrdata edges.txt v(clock) v(data)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def waveforms(text):
    """Time and voltage columns of a wrdata file of two vectors."""
    rows = []
    for number_of_line, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise SweepError(f"line {number_of_line} of the waveform file is not numbers: {line[:60]!r}") from None
        if len(values) != 4:
            raise SweepError(f"line {number_of_line} of the waveform file holds {len(values)} numbers, not 4")
        rows.append(values)
    if len(rows) < 2:
        raise SweepError("the waveform file holds no transient")
    table = np.array(rows)
    if np.any(table[:, 0] != table[:, 2]):
        raise SweepError("the two vectors of the waveform file have different time points")
    return table[:, 0], table[:, 1], table[:, 3]


def crossings(time, voltage, level, rising):
    """Times at which the voltage crosses the level in one direction, by straight interpolation."""
    before, after = voltage[:-1] - level, voltage[1:] - level
    mask = (before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0)
    at = np.nonzero(mask)[0]
    share = before[at] / (before[at] - after[at])
    return time[at] + share * (time[at + 1] - time[at])


def measured_edges(cell, corner, sequence, ramp, capacitance, name, title):
    """The 50 % crossings of the data's rising and falling edges and of the clock's decision edges."""
    deck = source_deck(cell, corner, sequence, ramp, capacitance, title)
    log = runner.run(cell.kit, deck, name, outputs=("edges.txt",))
    time, clock, data = waveforms(runner.attached(log, "edges.txt"))
    half = corner.vdd / 2
    found = {"clock": crossings(time, clock, half, cell.decision_edge == "rise"),
             "rise": crossings(time, data, half, True), "fall": crossings(time, data, half, False)}
    expected = {"clock": len(sequence.clock), "rise": len(sequence.data_rise), "fall": len(sequence.data_fall)}
    for key, count in expected.items():
        if len(found[key]) != count:
            raise SweepError(f"{name}: {len(found[key])} {key} crossings where the sources have {count} edges")
    return found


@dataclass
class PositionResult:
    q: int
    worst_error: float
    distinct: int
    spacing_error: float
    passed: bool


def next_edge_leads(data_times, clock_times):
    """Lead of each data crossing before the next clock crossing, which is found, not assigned."""
    after = np.searchsorted(clock_times, data_times, side="right")
    if np.any(after >= len(clock_times)):
        raise SweepError("a data edge has no clock edge after it")
    return clock_times[after] - data_times


def distinct_values(values, tolerance):
    """Sorted values with those closer than the tolerance merged."""
    ordered = np.sort(values)
    groups = [[ordered[0]]]
    for value in ordered[1:]:
        if value - groups[-1][-1] <= tolerance:
            groups[-1].append(value)
        else:
            groups.append([value])
    return np.array([np.mean(group) for group in groups])


def position_check(cell, corner, q, table=None, capacitance=None):
    """One full ideal sequence of Q cycles, every data edge's lead against the computed position."""
    entry = settings(table)
    period, p = entry["clock_period_ns"] * 1e-9, entry["p"]
    clock_slew, data_slew, _ = limits.point(table)
    ideal = sequence(period, q, p, q)
    found = measured_edges(cell, corner, ideal, decks.ramp(max(clock_slew, data_slew)),
                           capacitance or pin_capacitances(cell, corner), f"{cell.name}-positions-q{q}",
                           f"position check of {cell.name}, P = {p}, Q = {q}")
    return judge_positions(found, ideal, entry)


def judge_positions(found, ideal, entry):
    """Worst lead error over both data directions, and the count and spacing of the rising edges' distinct leads."""
    bound = entry["position_error_ps"] * 1e-12
    errors, rising = [], None
    for direction, computed in (("rise", ideal.rise_lead), ("fall", ideal.fall_lead)):
        lead = next_edge_leads(found[direction], found["clock"])
        errors.append(float(np.max(np.abs(lead - computed))))
        rising = lead if rising is None else rising
    worst = max(errors)
    distinct = distinct_values(rising, bound)
    spacing = float(np.max(np.abs(np.diff(distinct) - ideal.period / ideal.q))) if len(distinct) > 1 else math.inf
    passed = worst <= bound and len(distinct) == ideal.q and spacing <= bound
    return PositionResult(ideal.q, worst, len(distinct), spacing, passed)


@dataclass
class JitterResult:
    position: int
    lead: float
    spread: float
    injected: float
    ratio_to_injected: float
    ratio_to_nominal: float
    passed: bool
    correlation: float


@dataclass
class JitterCheck:
    positions: list
    worst_edge_error: float
    edge_passed: bool


def jitter_check(cell, corner, table=None, capacitance=None):
    """Q cycles repeated, both sources jittered, each position's spread against what was injected there."""
    entry = settings(table)
    period, p, q = entry["clock_period_ns"] * 1e-9, entry["p"], entry["jitter_q"]
    samples = entry["jitter_samples_per_position"]
    sigma_clock, sigma_data = entry["jitter_sigma_clock_ps"] * 1e-12, entry["jitter_sigma_data_ps"] * 1e-12
    clock_slew, data_slew, _ = limits.point(table)
    sources = jittered(sequence(period, q, p, q * samples), sigma_clock, sigma_data,
                       entry["jitter_seed_clock"], entry["jitter_seed_data"])
    found = measured_edges(cell, corner, sources, decks.ramp(max(clock_slew, data_slew)),
                           capacitance or pin_capacitances(cell, corner), f"{cell.name}-jitter",
                           f"jitter check of {cell.name}, P = {p}, Q = {q}, {samples} samples a position")

    # Each rising data edge against the clock edge its cycle index assigns
    lead = found["clock"][sources.rise_clock] - found["rise"]
    return judge_jitter(lead, sources, entry)


def judge_jitter(lead, sources, entry):
    """Each lead against its ideal value plus the injected jitter, and each position's spread against the injected one."""
    expected = sources.rise_lead + sources.clock_jitter[sources.rise_clock] - sources.data_jitter_rise
    worst_edge = float(np.max(np.abs(lead - expected)))
    nominal = math.hypot(entry["jitter_sigma_clock_ps"], entry["jitter_sigma_data_ps"]) * 1e-12
    bound = entry["jitter_spread_pct"] / 100
    samples = entry["jitter_samples_per_position"]
    results = []
    for position in np.unique(sources.rise_lead):
        chosen = np.nonzero(sources.rise_lead == position)[0]
        if len(chosen) != samples:
            raise SweepError(f"position {position * 1e12:.1f} ps has {len(chosen)} samples, not {samples}")
        spread = float(np.std(lead[chosen], ddof=1))
        clock, data = sources.clock_jitter[sources.rise_clock[chosen]], sources.data_jitter_rise[chosen]
        injected = math.hypot(float(np.std(clock, ddof=1)), float(np.std(data, ddof=1)))
        ratio = spread / injected
        results.append(JitterResult(len(results), float(position), spread, injected, ratio, spread / nominal,
                                    abs(ratio - 1) <= bound, float(np.corrcoef(clock, data)[0, 1])))
    if len(results) != sources.q:
        raise SweepError(f"the jitter sequence visits {len(results)} positions, not {sources.q}")
    return JitterCheck(results, worst_edge, worst_edge <= entry["jitter_edge_error_ps"] * 1e-12)


def pin_capacitances(cell, corner):
    """Capacitance of the data and clock pins, from the project's own capacitance runs."""
    return {pin: nldm.pin_capacitance(cell, corner, pin)["capacitance"] for pin in (cell.data, cell.clock)}


# Histogram estimator

@dataclass
class Fit:
    tau: float
    tw: float
    phase: float
    start: float
    fitted: int
    worst_residual: float


def _phase_fit(ranks, times):
    """Least squares of T = A - tau ln(r - c) over the lattice phase c in [0, 1); returns (A, tau, c, residual)."""
    ranks, times = np.asarray(ranks, float), np.asarray(times, float)

    def solve(phase):
        x = np.log(ranks - phase)
        slope, intercept = np.polyfit(x, times, 1)
        residual = times - (intercept + slope * x)
        return float(np.sum(residual ** 2)), intercept, -slope, residual

    # Scan the phase and refine around the best, because the sum of squares need not have one minimum
    grid = np.linspace(0.0, 0.99, 100)
    best = min(grid, key=lambda phase: solve(phase)[0])
    low, high = max(0.0, best - 0.01), min(0.999, best + 0.01)
    phase = float(minimize_scalar(lambda value: solve(value)[0], bounds=(low, high), method="bounded",
                                  options={"xatol": 1e-6}).x)
    _, intercept, tau, residual = solve(phase)
    return float(intercept), float(tau), phase, float(np.max(np.abs(residual)))


def histogram_fit(settling, censored, td, q, period, start):
    """tau and Tw from the capture side's settling times of the whole sequence's window cycles.

    The survival count N(t) of settling times beyond td + t follows Q Tw exp(-t / tau) / Tc plus the lattice's
    phase c between 0 and 1. The count at the r-th latest settling time is r, so the fit is of
    T = td + tau ln(Q Tw / Tc) - tau ln(r - c), over every time at least start past td. The latest cycle is
    counted but not fitted, because it lies anywhere from 0 to one spacing past s0 and may reach below the
    simulator's floor. Cycles still inside the band at the window's end are counted as the latest ones.
    """
    times = np.sort(np.asarray([value for value in settling if value is not None], float))[::-1]
    if censored < 0:
        raise SweepError(f"{censored} cycles cannot be inside the band")
    if not np.all(np.isfinite(times)):
        raise SweepError("a settling time is not finite")
    ranks = censored + 1 + np.arange(len(times))
    chosen = (ranks >= 2) & (times - td >= start)
    if np.count_nonzero(chosen) < 4:
        raise SweepError(f"only {np.count_nonzero(chosen)} settling times past the latest lie {start * 1e12:.4g} ps or "
                         f"more past td, where a fit needs four")
    intercept, tau, phase, residual = _phase_fit(ranks[chosen], times[chosen])
    if tau <= 0:
        raise SweepError(f"the settling times give a tau of {tau:.3g} s")
    tw = period / q * math.exp((intercept - td) / tau)
    return Fit(tau, tw, phase, start, int(np.count_nonzero(chosen)), residual)


# Histogram runs

@dataclass(kw_only=True)
class SweepSetting(Setting):
    """A bench whose clock runs at the sweep's period: a setting edge, the other edge at Tc / 2, the decision edge at Tc."""
    period: float

    def times(self):
        first = self.clock_ramp + 50e-12
        edge = first + self.period
        return first, first + self.period / 2, edge, edge + self.window


@dataclass
class Plan:
    """The cycles of one cell and data edge that the histogram simulates."""
    q: int
    p: int
    period: float
    spacing: float
    s0: float
    tw: float
    window: list                # (cycle index, signed lead from the nearest decision edge)
    far: list                   # (cycle index, lead before the next decision edge)


def plan(s0, tw, spacing_of_tw, window_tw, far_count, period, p=1, edge="rise"):
    """Q so that Tc / Q is below spacing_of_tw Tw, the window cycles within window_tw Tw of s0, and far_count far ones.

    The leads are those of one full sequence of the sources for that data edge. A window cycle's lead is taken from
    the nearest decision edge, so it is negative where the data follows that edge.
    """
    if not tw > 0 or not spacing_of_tw > 0:
        raise SweepError(f"Tw {tw!r} and the spacing {spacing_of_tw!r} of Tw must be positive")
    q = int(math.floor(period / (spacing_of_tw * tw))) + 1
    while math.gcd(p, q) != 1:
        q += 1
    window, far = [], []
    for index, lead in enumerate(source_leads(sequence(period, q, p, q), edge)):
        lead = float(lead)
        signed = lead if lead <= period / 2 else lead - period
        if abs(signed - s0) <= window_tw * tw:
            window.append((index, signed))
        else:
            far.append((index, lead))
    far.sort(key=lambda item: item[1])
    if len(far) < far_count:
        raise SweepError(f"only {len(far)} cycles lie outside the window, where {far_count} far ones are sampled")
    chosen = [far[int((at + 0.5) * len(far) / far_count)] for at in range(far_count)]
    return Plan(q, p, period, period / q, s0, tw, sorted(window, key=lambda item: item[1]), chosen)


def offset_parameters(lead):
    """Deck parameters of a lead: a six-digit coarse part and the remainder, so no digit is lost in the deck."""
    coarse = float(f"{lead:.6g}")
    return {"sc": number(coarse), "sk": "0", "fq": "0", "dt": number(lead - coarse)}


def _chunk_job(cell, corner, setting, edge, chunk, name):
    """One deck of cycles, run again at the retry step where ngspice stops it with a time step too small.

    A data corner can fall where ngspice's steps leave it a rounding error away, and the run then stops with a time
    step too small (sky130_fd_sc_hd__dfrtp_4, data rising, lead 75.366 ps, at a data corner). A maximum step 2e-5
    shorter moves the steps off it, and its band exit lay 2 fs from that of a step 2e-5 longer. Any other failure,
    or a second stop, fails the job.
    """
    try:
        return _cycles(cell, corner, setting, edge, chunk, name), 0
    except runner.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        runner.progress(f"{name}: ngspice stopped with a time step too small, so its {len(chunk)} cycles run again "
                        f"at a maximum step of {RETRY.max_step * 1e12:g} ps")
    return _cycles(cell, corner, replace(setting, tolerance=RETRY), edge, chunk, f"{name}-retry"), len(chunk)


def _cycles(cell, corner, setting, edge, chunk, name):
    points = [(f"{index}", offset_parameters(lead) | direct.data_levels(corner, edge)) for index, lead in chunk]
    records, edge_time = direct.run_points(cell, corner, setting, points, name,
                                           f"sweep cycles of {cell.name}, data {edge}")
    return [(index, lead, record) for (index, lead), record in zip(chunk, records)], edge_time


def run_cycles(cell, corner, setting, edge, cycles, what):
    """Each cycle one short run, in decks of CHUNK cycles side by side; returns rows, the edge time and the cycles run again at the retry step."""
    chunks = [cycles[at:at + CHUNK] for at in range(0, len(cycles), CHUNK)]
    jobs = [(cell, corner, setting, edge, chunk, f"{cell.name}-sweep-{edge}-{at:03d}") for at, chunk in enumerate(chunks)]
    results = runner.parallel(_chunk_job, jobs, what)
    rows = [row for (found, _), _ in results for row in found]
    return rows, results[0][0][1], sum(retried for _, retried in results)


@dataclass
class References:
    """Delays of normal captures read at the band in the sweep's own bench."""
    decision: Optional[float] = None      # flip-flop: decision edge to band exit
    transparent: Optional[float] = None   # latch: data edge to band exit, gate open
    opening: Optional[float] = None       # latch: opening edge to band exit, data set while closed


def reference_leads(cell, period):
    return {"transparent": period / 4, "opening": 3 * period / 4} if cell.is_latch else {"decision": period / 4}


def references(cell, corner, setting, edge):
    leads_of = reference_leads(cell, setting.period)
    points = [(name, offset_parameters(lead) | direct.data_levels(corner, edge)) for name, lead in leads_of.items()]
    records, edge_time = direct.run_points(cell, corner, setting, points, f"{cell.name}-sweep-{edge}-references",
                                           f"sweep reference delays of {cell.name}, data {edge}")
    found = References()
    for (name, _), record in zip(points, records):
        event = event_time(cell, setting, leads_of[name], edge_time)
        reading = direct.read(record, cell.fitted[0], corner.vdd, event)
        if not direct.captured(reading, edge, f"{cell.name} {edge} {name} reference") or reading.at_band is None:
            raise SweepError(f"{cell.name} {edge}: the {name} reference run did not switch after its event")
        setattr(found, name, reading.at_band)
    return found


def event_time(cell, setting, lead, edge_time):
    """The event a reference capture counts from: the decision edge, or for a latch its data or opening edge."""
    if not cell.is_latch:
        return edge_time
    data_time = edge_time - lead
    opening = edge_time - setting.period / 2
    return data_time if data_time >= opening else opening


def expected_settling(cell, setting, lead, edge_time, found):
    """When a far cycle's output should leave the band, in absolute time.

    A latch's output follows the later of two paths, the data through the open gate and the opening gate
    passing data that arrived while it was closed. A data edge within the opening ramp is slower than the
    transparent delay alone, so the later of the two normal settlings is the reference, not the path of the
    later event.
    """
    if not cell.is_latch:
        return edge_time + found.decision
    return max(edge_time - lead + found.transparent, edge_time - setting.period / 2 + found.opening)


@dataclass
class EdgeSweep:
    cell: str
    edge: str
    q: int
    spacing: float
    window_cycles: int
    far_cycles: int
    captured: int
    censored: int
    s0: float
    td: float
    fits: dict
    far_worst: float
    far_passed: bool
    far_lead: float
    settling: list
    direct: dict
    reference_runs: int
    retried: int = 0


def capture_side_window(result):
    """Tw of the capture side from a direct-method result, its other side's where the late side is not the capture side."""
    if result.side == 1:
        return result.tw, result.tau
    if result.tw_other is None:
        raise SweepError(f"the direct method gives no capture-side Tw for data {result.edge}")
    return result.tw_other, result.tau_other


def sweep_edge(cell, corner, edge, result, normal, spacing_of_tw=None, table=None):
    """The settling-time histogram of one data edge, planned from the direct method's s0 and capture-side Tw."""
    entry = settings(table)
    period = entry["clock_period_ns"] * 1e-9
    spacing_of_tw = entry["histogram_spacing_of_tw"] if spacing_of_tw is None else spacing_of_tw
    tw, tau = capture_side_window(result)
    chosen = plan(result.s0, tw, spacing_of_tw, entry["histogram_window_tw"], entry["far_cycle_samples"], period,
                  entry["p"], edge)
    # Size the runs by the direct method's rule with its fitted tau, not its first guess, which is twice as long
    clock_slew, data_slew, load = limits.point(table)
    window = normal.at_band + direct.WINDOW_TAUS * max(result.tau, tau)
    setting = SweepSetting(clock_slew, data_slew, load, period, window, decks.DIRECT, period=period)
    runner.progress(f"{cell.name} {edge}: Q = {chosen.q}, {len(chosen.window)} window cycles and {len(chosen.far)} far ones")

    found = references(cell, corner, setting, edge)
    rows, edge_time, retried = run_cycles(cell, corner, setting, edge, chosen.window, f"{cell.name} {edge} window cycles")
    settling, censored, captured_leads, missed_leads = [], 0, [], []
    for index, lead, record in rows:
        reading = direct.read(record, cell.fitted[0], corner.vdd, edge_time)
        if reading.ends == "inside":
            censored += 1
            captured_leads.append(lead)
        elif reading.ends == direct.NEW_LEVEL[edge]:
            if reading.at_band is None:
                raise SweepError(f"{cell.name} {edge}: cycle {index} captured without crossing after the decision edge")
            settling.append(reading.at_band)
            captured_leads.append(lead)
        else:
            missed_leads.append(lead)
    s0 = lattice_balance(captured_leads, missed_leads, f"{cell.name} {edge}")
    bound = (table or limits.load())["direct"]["balance_point_ps"] * 1e-12
    if abs(s0 - result.s0) > bound:
        raise SweepError(f"{cell.name} {edge}: the lattice puts s0 at {s0 * 1e12:.4f} ps, more than "
                         f"{bound * 1e12:g} ps from the direct method's {result.s0 * 1e12:.4f} ps")
    td = found.transparent - s0 if cell.is_latch else found.decision

    # Start each fit at a multiple of the direct method's tau, because a start that follows the fit's own tau runs
    # away where the curve bends above its line: a lower tau admits more of the bend, which lowers tau again.
    fits = {}
    for start in STARTS:
        try:
            fits[start] = histogram_fit(settling, censored, td, chosen.q, period, start * tau)
        except SweepError as error:
            if start == STARTS[0]:
                raise
            fits[start] = str(error)
    far_worst, far_passed, far_lead, far_retried = far_check(cell, corner, setting, edge, chosen, found, tau)
    return EdgeSweep(cell.name, edge, chosen.q, chosen.spacing, len(chosen.window), len(chosen.far), len(settling),
                     censored, s0, td, fits, far_worst, far_passed, far_lead, settling,
                     {"tau": result.tau, "tw": result.tw, "s0": result.s0, "td": result.td, "side": result.side,
                      "tau_capture": tau, "tw_capture": tw}, len(reference_leads(cell, period)), retried + far_retried)


def lattice_balance(captured, missed, what):
    """s0 halfway between the last lead that does not capture and the first that does, which must not overlap."""
    if not captured or not missed:
        raise SweepError(f"{what}: the window holds no {'capture' if not captured else 'miss'}, so s0 is not inside it")
    if min(captured) < max(missed):
        raise SweepError(f"{what}: the window's captures do not split it at one lead, a capture at "
                         f"{min(captured) * 1e12:.4f} ps lies below a miss at {max(missed) * 1e12:.4f} ps")
    return (min(captured) + max(missed)) / 2


def far_check(cell, corner, setting, edge, chosen, found, tau):
    """Worst settling of the far cycles past their reference delays, in units of tau; each must stay below tau / 2."""
    rows, edge_time, retried = run_cycles(cell, corner, setting, edge, chosen.far, f"{cell.name} {edge} far cycles")
    lateness = []
    for index, lead, record in rows:
        reading = direct.read(record, cell.fitted[0], corner.vdd, 0.0)
        if not direct.captured(reading, edge, f"{cell.name} {edge} far cycle {index}") or reading.at_band is None:
            raise SweepError(f"{cell.name} {edge}: far cycle {index} at lead {lead * 1e12:.2f} ps did not switch")
        if not cell.is_latch and reading.at_band <= edge_time:
            raise SweepError(f"{cell.name} {edge}: far cycle {index} at lead {lead * 1e12:.2f} ps switched before "
                             f"its decision edge")
        lateness.append((reading.at_band - expected_settling(cell, setting, lead, edge_time, found), lead))
    return (*far_judgement(lateness, tau), retried)


def far_judgement(lateness, tau):
    """The latest far cycle's settling past its reference in units of tau, whether every one stays below tau / 2, and its lead."""
    if not lateness:
        raise SweepError("no far cycle was simulated")
    value, lead = max(lateness)
    return value / tau, value / tau < 0.5, lead
