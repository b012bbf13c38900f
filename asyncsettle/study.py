"""Sweep study: source checks, histograms and report"""

import concurrent.futures
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells, checks, direct, runner, sweep

FAILURES = (sweep.SweepError, direct.MethodError, runner.SimulationError)
WORDS = {"rise": "rising", "fall": "falling"}


@dataclass
class CellSources:
    cell: str
    positions: list = field(default_factory=list)
    jitter: object = None
    problem: str = ""


@dataclass
class Outcome:
    sources: list
    edges: list
    failures: list

    @property
    def misses(self):
        found = list(self.failures)
        for item in self.sources:
            for result in item.positions:
                if not result.passed:
                    found.append(f"{item.cell}: position check at Q = {result.q} missed, worst error "
                                 f"{result.worst_error * 1e12:.4g} ps, {result.distinct} distinct values, spacing error "
                                 f"{result.spacing_error * 1e12:.4g} ps")
            if item.jitter is not None:
                if not item.jitter.edge_passed:
                    found.append(f"{item.cell}: jitter check missed edge by edge, worst {item.jitter.worst_edge_error * 1e12:.4g} ps")
                for result in item.jitter.positions:
                    if not result.passed:
                        found.append(f"{item.cell}: jitter position {result.position} spread {result.spread * 1e12:.3f} ps "
                                     f"against {result.injected * 1e12:.3f} ps injected (ratio {result.ratio_to_injected:.3f})")
        for result in self.edges:
            if not result.far_passed:
                found.append(f"{result.cell} {result.edge}: the far cycle at lead {result.far_lead * 1e12:.1f} ps settled "
                             f"{result.far_worst:.3f} tau past its reference delay, not below 0.5 tau")
        return found


def targets_of(names):
    """(cell, edges) pairs of CELL or CELL:EDGE words, in the order given."""
    found = {}
    for word in names:
        name, _, edge = word.partition(":")
        cell = cells.load(name)
        if edge and edge not in direct.EDGES:
            raise ValueError(f"{word!r} names no data edge; give CELL, CELL:rise or CELL:fall")
        found.setdefault(cell.name, (cell, []))
        for chosen in ([edge] if edge else direct.EDGES):
            if chosen not in found[cell.name][1]:
                found[cell.name][1].append(chosen)
    return list(found.values())


def source_checks(cell, corner, table):
    item = CellSources(cell.name)
    try:
        for q in sweep.settings(table)["position_q"]:
            result = sweep.position_check(cell, corner, q, table)
            item.positions.append(result)
            runner.progress(f"{cell.name}: position check at Q = {q}, worst error {result.worst_error * 1e12:.3g} ps, "
                            f"{result.distinct} distinct values: {'pass' if result.passed else 'MISS'}")
        item.jitter = sweep.jitter_check(cell, corner, table)
        worst = max(abs(result.ratio_to_injected - 1) for result in item.jitter.positions)
        runner.progress(f"{cell.name}: jitter check, worst spread {100 * worst:.2f} % off the injected, worst edge "
                        f"{item.jitter.worst_edge_error * 1e12:.3g} ps")
    except FAILURES as error:
        item.problem = str(error)
        runner.progress(f"{cell.name}: source checks FAILED: {error}")
    return item


def _edge(cell, corner, edge, spacing, table):
    normal = direct.normal_delays(cell, corner)
    result = direct.characterise_edge(cell, corner, edge, normal[edge], normal[edge].at_band / 2)
    found = sweep.sweep_edge(cell, corner, edge, result, normal[edge], spacing, table)
    fit = found.fits[sweep.STARTS[0]]
    runner.progress(f"{cell.name} {edge}: sweep tau {fit.tau * 1e12:.2f} ps, Tw {fit.tw * 1e12:.3f} ps against direct "
                    f"{found.direct['tau_capture'] * 1e12:.2f} ps, {found.direct['tw_capture'] * 1e12:.3f} ps; far cycles "
                    f"at most {found.far_worst:.3f} tau late")
    return found


def main(names, spacing=None, sources_only=False, report=None, plots=None, command="asyncsettle sweep", table=None):
    """Run the source checks and histograms of the named cells, write the report and plots, and return the outcome."""
    chosen = targets_of(names)
    table = table or sweep.limits.load()
    sweep.settings(table)
    outcome = Outcome([], [], [])
    with runner.shared_pool():
        for cell, _ in chosen:
            outcome.sources.append(source_checks(cell, cell.kit.corner(next(iter(cell.kit.corners))), table))
        outcome.failures += [f"{item.cell}: {item.problem}" for item in outcome.sources if item.problem]
        if not sources_only:
            jobs = [(cell, edge) for cell, edges in chosen for edge in edges]
            with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as threads:
                futures = {threads.submit(_edge, cell, cell.kit.corner(next(iter(cell.kit.corners))), edge, spacing,
                                          table): (cell, edge) for cell, edge in jobs}
                for future in concurrent.futures.as_completed(futures):
                    cell, edge = futures[future]
                    try:
                        outcome.edges.append(future.result())
                    except FAILURES as error:
                        runner.progress(f"{cell.name} {edge}: sweep FAILED: {error}")
                        outcome.failures.append(f"{cell.name} {edge}: {error}")
    order = {cell.name: at for at, (cell, _) in enumerate(chosen)}
    outcome.edges.sort(key=lambda result: (order[result.cell], direct.EDGES.index(result.edge)))
    if report:
        write_report(Path(report), outcome, command, spacing, table, sources_only)
    if plots and outcome.edges:
        for result in outcome.edges:
            plot(result, Path(plots) / f"{result.cell}-{result.edge}.png")
    return outcome


# Report

def _ps(value, digits=2):
    return "" if value is None or not math.isfinite(value) else f"{value * 1e12:.{digits}f}"


def _pct(value, reference):
    return f"{100 * (value / reference - 1):+.1f}"


def _late(fit, name):
    if isinstance(fit, str):
        return "too few cycles"
    return _ps(fit.tau) if name == "tau" else _ps(fit.tw, 3)


def write_report(path, outcome, command, spacing, table, sources_only):
    entry = sweep.settings(table)
    lines = [checks.run_name(command).replace("# made by", "Made by", 1) + ".", "",
             "# Rational-frequency sweep", "",
             "This report is generated by `asyncsettle sweep`. Differences between the sweep and the direct method are "
             "findings, not gates. The position and jitter checks and the far-cycle check are gates.", ""]

    # Positions
    lines += ["## Positions, ideal sources", "",
              f"P = {entry['p']}, Tc = {entry['clock_period_ns']:g} ns, one full sequence for each Q, bound "
              f"{entry['position_error_ps']:g} ps on each lead and on the spacing of the distinct values.", "",
              "| Cell | Q | Worst lead error (ps) | Distinct values | Worst spacing error (ps) | Verdict |",
              "|---|---|---|---|---|---|"]
    for item in outcome.sources:
        for result in item.positions:
            lines.append(f"| {item.cell} | {result.q} | {result.worst_error * 1e12:.3g} | {result.distinct} | "
                         f"{result.spacing_error * 1e12:.3g} | {'pass' if result.passed else 'MISS'} |")
        if item.problem:
            lines.append(f"| {item.cell} | | | | | FAILED: {item.problem} |")

    # Jitter
    jitters = [item for item in outcome.sources if item.jitter is not None]
    if jitters:
        first = jitters[0].jitter
        nominal = math.hypot(entry["jitter_sigma_clock_ps"], entry["jitter_sigma_data_ps"])
        spread_difference = max((abs(a.spread - b.spread) for item in jitters[1:]
                                 for a, b in zip(item.jitter.positions, first.positions)), default=0.0)
        lines += ["", "## Jitter", "",
                  f"Q = {entry['jitter_q']}, P = {entry['p']}, sigma {entry['jitter_sigma_clock_ps']:g} ps on the clock "
                  f"(seed {entry['jitter_seed_clock']}) and {entry['jitter_sigma_data_ps']:g} ps on the data (seed "
                  f"{entry['jitter_seed_data']}), {entry['jitter_samples_per_position']} samples a position. Each spread "
                  f"is held to the root-sum-square of the deviations injected at that position within "
                  f"{entry['jitter_spread_pct']:g} %, and its ratio to the nominal {nominal:.2f} ps is a figure.", "",
                  f"The table is {jitters[0].cell}'s." + (
                      f" The decks of all {len(jitters)} cells were run, and their spreads differ by at most "
                      f"{spread_difference * 1e12:.3g} ps." if len(jitters) > 1 else ""), "",
                  "The correlation is that of the two injected sequences at the position, which the root-sum-square "
                  "leaves out.", "",
                  "| Position | Lead (ps) | Spread (ps) | Injected (ps) | Ratio to injected | Ratio to nominal | "
                  "Correlation | Verdict |",
                  "|---|---|---|---|---|---|---|---|"]
        for result in first.positions:
            lines.append(f"| {result.position} | {result.lead * 1e12:.1f} | {result.spread * 1e12:.3f} | "
                         f"{result.injected * 1e12:.3f} | {result.ratio_to_injected:.3f} | {result.ratio_to_nominal:.3f} | "
                         f"{result.correlation:+.3f} | {'pass' if result.passed else 'MISS'} |")
        lines += ["", "| Cell | Worst edge error (ps) | Bound (ps) | Verdict |", "|---|---|---|---|"]
        for item in jitters:
            lines.append(f"| {item.cell} | {item.jitter.worst_edge_error * 1e12:.3g} | {entry['jitter_edge_error_ps']:g} | "
                         f"{'pass' if item.jitter.edge_passed else 'MISS'} |")

    # Histograms
    if not sources_only:
        fraction = entry["histogram_spacing_of_tw"] if spacing is None else spacing
        lines += ["", "## Settling-time histograms", "",
                  f"Spacing Tc / Q below {fraction:g} Tw of the direct method's capture side, window "
                  f"{entry['histogram_window_tw']:g} Tw either side of its s0, {entry['far_cycle_samples']} far cycles. "
                  f"The lattice's s0 lies halfway between the last cycle that does not capture and the first that does, "
                  f"and must lie within {table['direct']['balance_point_ps']:g} ps of the direct method's. A far cycle must "
                  f"settle less than tau / 2 after its reference, and the latest is given with its lead.", "",
                  "| Cell | Edge | Q | Runs | Captured | s0 (ps) | s0 direct (ps) | td (ps) | td direct (ps) | "
                  "Latest far cycle (tau) | at lead (ps) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for result in outcome.edges:
            runs = result.window_cycles + result.far_cycles + result.reference_runs
            lines.append(
                f"| {result.cell} | {result.edge} | {result.q} | {runs} | {result.captured} | {_ps(result.s0, 4)} | "
                f"{_ps(result.direct['s0'], 4)} | {_ps(result.td)} | {_ps(result.direct['td'])} | "
                f"{result.far_worst:.3f}{'' if result.far_passed else ' MISS'} | {result.far_lead * 1e12:.0f} |")
        lines += ["", "tau and Tw are fitted from t = tau (the sweep's figures) and from t = 2.3 tau, both multiples of "
                  "the direct method's tau. c is the lattice's phase of the fit from tau, between 0 and 0.999, and its "
                  "worst residual is in time. The direct figures are those of the capture side. Differences are "
                  "findings, not gates.", "",
                  "| Cell | Edge | tau (ps) | tau direct (ps) | tau diff (%) | Tw (ps) | Tw direct (ps) | Tw diff (%) | "
                  "c | Worst residual (ps) | tau from 2.3 tau (ps) | Tw from 2.3 tau (ps) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for result in outcome.edges:
            fit, late = result.fits[sweep.STARTS[0]], result.fits[sweep.STARTS[1]]
            reference = result.direct
            lines.append(
                f"| {result.cell} | {result.edge} | {_ps(fit.tau)} | {_ps(reference['tau_capture'])} | "
                f"{_pct(fit.tau, reference['tau_capture'])} | {_ps(fit.tw, 3)} | {_ps(reference['tw_capture'], 3)} | "
                f"{_pct(fit.tw, reference['tw_capture'])} | {fit.phase:.3f} | {_ps(fit.worst_residual)} | "
                f"{_late(late, 'tau')} | {_late(late, 'tw')} |")
        for result in outcome.edges:
            if result.retried:
                lines += ["", f"{result.cell}, data {WORDS[result.edge]}: {result.retried} cycles ran again at a maximum step of "
                              f"{sweep.RETRY.max_step * 1e12:g} ps, because ngspice stopped their deck with a time step "
                              f"too small."]
        sided = [result for result in outcome.edges if result.direct["side"] != 1]
        for result in sided:
            lines.append("")
            lines.append(f"{result.cell}, data {WORDS[result.edge]}: the direct method's late side is the early one, so its "
                         f"written tau {_ps(result.direct['tau'])} ps and Tw {_ps(result.direct['tw'], 3)} ps are not "
                         f"the capture side's figures above.")
        lines += ["", "tau_loop is not built yet, so the sweep is set against the fitted tau only."]

    # Failures
    lines += ["", "## Misses and failures", ""]
    lines += [f"- {text}" for text in outcome.misses] or ["None."]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def plot(result, path):
    """Survival count against settling time past td, with the sweep's and the direct method's lines."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    times = np.sort(np.asarray(result.settling) - result.td)[::-1] * 1e12
    counts = result.censored + 1 + np.arange(len(times))
    reference = result.direct
    line = np.linspace(0, max(times.max(), 1e-3), 200)
    scale = 1 / result.spacing
    figure, axes = pyplot.subplots(figsize=(6, 4))
    axes.semilogy(times, counts, drawstyle="steps-post", label="survival count N(t)")
    for start, found in result.fits.items():
        if isinstance(found, str):
            continue
        drawn = axes.semilogy(line, scale * found.tw * np.exp(-line / (found.tau * 1e12)) + found.phase,
                              label=f"sweep from {start:g} tau: tau {found.tau * 1e12:.2f} ps, Tw {found.tw * 1e12:.3f} ps")
        axes.axvline(found.start * 1e12, color=drawn[0].get_color(), linewidth=0.5)
    axes.semilogy(line, scale * reference["tw_capture"] * np.exp(-line / (reference["tau_capture"] * 1e12)), "--",
                  label=f"direct: tau {reference['tau_capture'] * 1e12:.2f} ps, Tw {reference['tw_capture'] * 1e12:.3f} ps")
    axes.set_xlabel("t, settling time past td (ps)")
    axes.set_ylabel("cycles settling later than td + t")
    axes.set_title(f"{result.cell}, data {WORDS[result.edge]}, Q = {result.q}")
    axes.set_ylim(0.5, None)
    axes.legend(fontsize=8)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, bbox_inches="tight")
    pyplot.close(figure)
