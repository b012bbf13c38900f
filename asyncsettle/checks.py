"""Playback checks of written libraries"""

import concurrent.futures
import csv
import datetime
import math
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, constraints, decks, direct, kits, limits, liberty, netlists, nldm, runner
from .cells import ROOT
from .decks import Setting, number

EDGE_KEYS = ("tau", "tw", "balance", "td", "side", "window", "fit_low", "fit_high", "td_50", "tau_50", "tw_50",
             "band_offset")
POINT_KEYS = ("clock_slew", "data_slew", "load")


class CheckError(RuntimeError):
    pass


# Model as written

def model_of(found, path):
    """Measurement point and metastability attributes per edge, from a library as read."""
    attributes = found["attributes"]
    missing = [f"metastability_{key}" for key in POINT_KEYS if f"metastability_{key}" not in attributes]
    missing += [f"metastability_{key}_{edge}" for edge in direct.EDGES for key in EDGE_KEYS
                if f"metastability_{key}_{edge}" not in attributes]
    if missing:
        raise CheckError(f"{path} lacks {', '.join(missing)}")
    point = tuple(attributes[f"metastability_{key}"] for key in POINT_KEYS)
    edges = {edge: {key: attributes[f"metastability_{key}_{edge}"] for key in EDGE_KEYS} for edge in direct.EDGES}
    for edge, model in edges.items():
        if model["side"] not in (1.0, -1.0):
            raise CheckError(f"{path}: metastability_side_{edge} is {model['side']:g}, not +1 or -1")
    return point, edges


def read_model(path):
    """Cell name and metastability attributes of one written library, per edge."""
    try:
        found = liberty.read(path)
    except liberty.LibertyError as error:
        raise CheckError(str(error)) from None
    return (found["cell"], *model_of(found, path))


# Figures

def unseen_offsets(fit_low, fit_high):
    """Odd grid points inside the fit range and the grid point beyond each end."""
    offsets = direct.grid_offsets()
    inside = [at for at, offset in enumerate(offsets) if fit_low * (1 - 1e-9) <= offset <= fit_high * (1 + 1e-9)]
    if len(inside) < 3 or inside[0] == 0 or inside[-1] == len(offsets) - 1:
        raise CheckError(f"fit range {fit_low:.3g} s to {fit_high:.3g} s leaves no grid point beyond an end")
    odd = [at for at in inside if (at - inside[0]) % 2 == 1]
    return [offsets[at] for at in [inside[0] - 1, *odd, inside[-1] + 1]]


def predicted(model, offset):
    return model["td"] + model["tau"] * math.log(model["tw"] / offset)


def unseen_ratio(model, measured, table):
    """Worst of abs(error) / max(5 % of tcq, 2 ps) over (dt, tcq) pairs."""
    if not measured:
        raise CheckError("no unseen point was measured")
    limit_pct, floor_ps = table["direct"]["unseen_error_pct"], table["direct"]["unseen_error_floor_ps"]
    return max(abs(value - predicted(model, offset)) / max(limit_pct / 100 * value, floor_ps * 1e-12)
               for offset, value in measured)


def hand_tau(first, second):
    """tau from two (dt, tcq) runs, by the two-point slope."""
    (offset_1, delay_1), (offset_2, delay_2) = first, second
    if offset_1 <= 0 or offset_2 <= 0 or offset_1 == offset_2:
        raise CheckError("the hand calculation needs two distinct positive offsets")
    return (delay_1 - delay_2) / math.log(offset_2 / offset_1)


def refit_window(td, measured):
    """Tw from a fit of (dt, tcq) pairs with td fixed."""
    intercept, tau = direct.fit(*zip(*measured))
    return direct.window_of(intercept, td, tau)


# Playback

def _cell_and_netlist(name):
    """The cell and its extracted netlist, read directly, with signoff extracting it first where it is missing."""
    cell = cells.load(name)
    netlists.ensure([cell])
    return cell, netlists.read_subcircuit(netlists.extracted_path(cell), cell.name)


def playback(cell, corner, point, model, edge, offsets, netlist, tolerance=decks.DIRECT):
    """Reading of the fitted output at data offsets s0 + dt, for signed dt, on the bench of the characterisation."""
    clock_slew, data_slew, load = point
    setting = Setting(clock_slew, data_slew, load, direct.BRACKET[1], model["window"], tolerance)
    points = [(f"{offset!r}", {"sc": number(model["balance"]), "sk": "0", "fq": "0", "dt": number(offset),
                               **direct.data_levels(corner, edge)}) for offset in offsets]
    records, edge_time = direct.run_points(cell, corner, setting, points, f"{cell.name}-check-{edge}",
                                           f"playback of {cell.name}, data {edge}", netlist)
    return [direct.read(record, cell.fitted[0], corner.vdd, edge_time) for record in records]


def check_edge(cell, corner, point, model, edge, netlist, table):
    """Figures and verdicts of one cell edge."""
    side = int(model["side"])
    offsets = unseen_offsets(model["fit_low"], model["fit_high"])
    step = table["direct"]["balance_point_ps"] * 1e-12
    results = playback(cell, corner, point, model, edge, [side * offset for offset in offsets] + [step, -step], netlist)
    *unseen, above, below = results
    measured = []
    for offset, reading in zip(offsets, unseen):
        what = f"{cell.name} {edge}: unseen point dt = {side * offset:.3g} s"
        if reading.at_band is None or direct.captured(reading, edge, what) != (side > 0):
            raise CheckError(f"{what} gave no late band exit")
        measured.append((offset, reading.at_band))
    inside = measured[1:-1]
    figures = {
        "unseen_ratio": unseen_ratio(model, measured, table),
        "captures_above": direct.captured(above, edge, f"{cell.name} {edge}: s0 + {step * 1e12:g} ps"),
        "captures_below": direct.captured(below, edge, f"{cell.name} {edge}: s0 - {step * 1e12:g} ps"),
        "tw_refit": refit_window(model["td"], measured),
        "tau_hand": hand_tau(inside[0], inside[-1]),
    }
    figures["tw_difference"] = abs(figures["tw_refit"] - model["tw"])
    figures["tau_hand_pct"] = 100 * abs(figures["tau_hand"] / model["tau"] - 1)
    return figures, verdicts(figures, table)


def verdicts(figures, table):
    limits_direct = table["direct"]
    return {
        "unseen points": figures["unseen_ratio"] <= 1,
        "balance point": bool(figures["captures_above"]) and not figures["captures_below"],
        "Tw": figures["tw_difference"] <= limits_direct["tw_ps"] * 1e-12,
        "tau hand calculation": figures["tau_hand_pct"] <= limits_direct["tau_hand_pct"],
    }


def convergence(cell, corner, model, edge, table):
    """s0 and tau of one edge again at tight tolerances."""
    normal = direct.normal_delays(cell, corner)[edge]

    # Start from a window a tenth longer than the written tau asks for, because a converged tau just above it
    # would otherwise run the whole edge twice
    result = direct.characterise_edge(cell, corner, edge, normal, 1.1 * model["tau"], tolerance=decks.DIRECT_TIGHT)
    figures = {"s0_tight": result.s0, "tau_tight": result.tau, "tw_tight": result.tw,
               "s0_difference": abs(result.s0 - model["balance"]),
               "tau_difference_pct": 100 * abs(result.tau / model["tau"] - 1)}
    return figures, convergence_verdicts(figures, table)


def convergence_verdicts(figures, table):
    entry = table["direct"]
    return {"convergence s0": figures["s0_difference"] <= entry["convergence_balance_ps"] * 1e-12,
            "convergence tau": figures["tau_difference_pct"] <= entry["convergence_tau_pct"]}


# Report

COLUMNS = ("cell", "corner", "edge", "td_50_ps", "td_band_ps", "tau_50_ps", "tau_band_ps", "tw_50_ps", "tw_band_ps",
           "c_ps", "c_prime_ps", "s0_ps", "late_side", "fit_low_s", "fit_high_s",
           "worst_unseen_ratio", "captures_at_s0_plus_1ps", "captures_at_s0_minus_1ps", "tw_refit_ps",
           "tw_difference_ps", "tau_hand_ps", "tau_hand_difference_pct", "s0_tight_ps", "tau_tight_ps", "tw_tight_ps", "verdict")
EDGE_ORDER = {edge: at for at, edge in enumerate(direct.EDGES)}


@dataclass
class Library:
    """One library given to the check, and what became of it."""
    path: Path
    name: str
    corner_name: str
    kit: str
    cell: object = None
    corner: object = None
    point: tuple = ()
    edges: dict = field(default_factory=dict)
    netlist: tuple = ()
    problem: str = ""
    misses: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    arcs: list = field(default_factory=list)
    constraint_rows: list = field(default_factory=list)

    @property
    def passed(self):
        return bool(self.rows) and not self.problem and not self.misses

    @property
    def reason(self):
        """Why the library cannot be checked, naming it."""
        return self.problem if str(self.path) in self.problem else f"{self.path}: {self.problem}"

    def order(self, edge=""):
        return self.kit, self.name, self.corner_name, EDGE_ORDER.get(edge, -1), str(self.path)


def run_name(command):
    """The report's first line: command, date and commit, marked where the tracked sources differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "asyncsettle", "cells"],
                                 cwd=ROOT, capture_output=True, text=True).stdout.strip()
    except OSError:
        commit, changed = "", ""
    state = " with uncommitted changes to the sources" if commit and changed else ""
    return f"# made by '{command}' on {datetime.date.today().isoformat()} at commit {commit or 'none'}{state}"


def guess(path):
    """Cell, corner and short kit name from the file name and folder of a library that cannot be read."""
    name, _, corner = path.stem.rpartition("__")
    if not name:
        name, corner = corner, ""
    try:
        return name, corner, cells.load(name).short_kit
    except (cells.CellError, kits.KitError):
        return name, corner, path.parent.name if path.parent.name in kits.SHORT_NAMES.values() else ""


def read_library(path):
    """The library with its cell, corner and model, or with the reason it cannot be checked."""
    runner.progress(f"check: {path}")
    library = Library(path, *guess(path))
    try:
        found = liberty.read(path)
        library.name = found["cell"]
        library.corner_name = found["library"].rsplit("__", 1)[-1]
        library.point, library.edges = model_of(found, path)
        library.arcs = found["arcs"]
        library.cell = cells.load(library.name)
        library.kit = library.cell.short_kit
        library.corner = library.cell.kit.corner(library.corner_name)
    except (CheckError, cells.CellError, kits.KitError, liberty.LibertyError) as error:
        library.problem = str(error)
    return library


def row(library, edge, model, figures, verdict):
    found = {"cell": library.name, "corner": library.corner_name, "edge": edge, "verdict": verdict}
    if model:
        found |= {"td_50_ps": model["td_50"] * 1e12, "td_band_ps": model["td"] * 1e12,
                  "tau_50_ps": model["tau_50"] * 1e12, "tau_band_ps": model["tau"] * 1e12,
                  "tw_50_ps": model["tw_50"] * 1e12, "tw_band_ps": model["tw"] * 1e12,
                  "c_ps": model["band_offset"] * 1e12, "c_prime_ps": (model["td"] - model["td_50"]) * 1e12,
                  "s0_ps": model["balance"] * 1e12, "late_side": int(model["side"]), "fit_low_s": model["fit_low"],
                  "fit_high_s": model["fit_high"]}
    if figures:
        found |= {"worst_unseen_ratio": figures["unseen_ratio"], "captures_at_s0_plus_1ps": int(figures["captures_above"]),
                  "captures_at_s0_minus_1ps": int(figures["captures_below"]), "tw_refit_ps": figures["tw_refit"] * 1e12,
                  "tw_difference_ps": figures["tw_difference"] * 1e12, "tau_hand_ps": figures["tau_hand"] * 1e12,
                  "tau_hand_difference_pct": figures["tau_hand_pct"],
                  "s0_tight_ps": figures.get("s0_tight", math.nan) * 1e12,
                  "tau_tight_ps": figures.get("tau_tight", math.nan) * 1e12,
                  "tw_tight_ps": figures.get("tw_tight", math.nan) * 1e12}
    return library.order(edge), found


def edge_figures(cell, corner, point, model, edge, netlist, table, tight):
    """Figures and verdicts of one edge, with the tight-tolerance rerun where asked, or the reason it cannot be checked."""
    try:
        figures, verdict = check_edge(cell, corner, point, model, edge, netlist, table)
        if tight:
            runner.progress(f"check: {cell.name} {edge} at tight tolerances")
            extra, extra_verdict = convergence(cell, corner, model, edge, table)
            figures |= extra
            verdict |= extra_verdict
    except (CheckError, runner.SimulationError, direct.MethodError) as error:
        return None, str(error)
    return (figures, verdict), ""


def judge_edge(library, edge, model, found):
    """Record the row and any miss of one edge from its figures, or from the reason it could not be checked."""
    cell = library.cell
    result, error = found
    if result is None:
        runner.progress(f"check: FAIL {cell.name} {edge}: {error}")
        library.misses.append(f"{edge} could not be checked: {error}")
        library.rows.append(row(library, edge, model, {}, f"cannot check: {error}"))
        return
    figures, verdict = result
    missed = [name for name, ok in verdict.items() if not ok]
    for name, ok in verdict.items():
        runner.progress(f"check: {cell.name} {edge} {name}: {'pass' if ok else 'FAIL'}")
    if missed:
        library.misses.append(f"{edge} missed {', '.join(missed)} ({describe(figures)})")
    library.rows.append(row(library, edge, model, figures, "miss: " + ", ".join(missed) if missed else "pass"))


def targets_of(text):
    """The (cell, edge) pairs of a comma-separated list of CELL:EDGE, none for an empty text."""
    return {tuple(item.strip().partition(":")[::2]) for item in (text or "").split(",") if item.strip()}


# Constraint tables off their grids

CONSTRAINT_COLUMNS = ("cell", "corner", "table", "index_1_points", "index_2_points", "points_checked", "worst_index_1_ps",
                      "worst_index_2_ps", "table_ps", "searched_ps", "worst_share", "verdict")


def constraint_choice(text):
    """{cell: set of table names, or None for all of them} from CELL[:TABLE],...; None for all, {} for none."""
    text = (text or "all").strip()
    if text == "all":
        return None
    if text == "none":
        return {}
    chosen = {}
    for item in text.split(","):
        name, _, table = item.strip().partition(":")
        if not name:
            raise CheckError(f"--constraints {text!r} holds an empty item; give CELL or CELL:TABLE, comma-separated")
        if table:
            if name in chosen and chosen[name] is None:
                continue
            chosen.setdefault(name, set()).add(table)
        else:
            chosen[name] = None
    return chosen


def check_constraints(libraries, choice):
    """Search the chosen constraint tables of every checkable library off its grid, and record rows and misses."""
    checked = []
    for library in libraries:
        if library.problem or (choice is not None and library.name not in choice):
            continue
        try:
            items, problems = constraints.to_check(library.cell, library.corner, library.arcs,
                                                   None if choice is None else choice[library.name])
        except nldm.TableError as error:
            items, problems = [], [str(error)]
        for problem in problems:
            runner.progress(f"check: FAIL {library.name} {problem}")
            library.misses.append(problem)
            library.constraint_rows.append({"cell": library.name, "corner": library.corner_name,
                                            "verdict": f"cannot check: {problem}"})
        checked += [(library, item) for item in items]
    if not checked:
        return
    constraints.check_searches([item for _, item in checked], "check: constraint tables")
    for library, item in checked:
        library.constraint_rows.append(judge_table(library, item))


def judge_table(library, item):
    """The report row of one table, with a miss recorded where its worst share exceeds 1 or a search failed."""
    found = {"cell": library.name, "corner": library.corner_name, "table": item.name,
             "index_1_points": len(item.table.axes[0]),
             "index_2_points": len(item.table.axes[1]) if len(item.table.axes) > 1 else "",
             "points_checked": len(item.points)}
    if item.problem:
        runner.progress(f"check: FAIL {library.name} {item.name}: {item.problem}")
        library.misses.append(f"constraint table {item.name} could not be checked: {item.problem}")
        return found | {"verdict": f"cannot check: {item.problem}"}
    point, stated, searched, share = constraints.worst_share(item.shares)
    found |= {"worst_index_1_ps": point[0] * 1e12, "worst_index_2_ps": point[1] * 1e12 if len(point) > 1 else "",
              "table_ps": stated * 1e12, "searched_ps": searched * 1e12, "worst_share": share}
    runner.progress(f"check: {library.name} {item.name} off the grid: worst {share:.3g} of its bound, "
                    f"{'pass' if share <= 1 else 'FAIL'}")
    if share > 1:
        library.misses.append(f"constraint table {item.name} missed off its grid: {constraints.describe(item.table, (point, stated, searched, share))}")
        return found | {"verdict": f"miss: {share:.3g} of the bound"}
    return found | {"verdict": "pass"}


def main(paths, convergence_target, report, command=None, publish=None, constraint_target="all", constraint_report=None):
    """Judge every library, write a report row for each edge and constraint table, publish those that pass, and return
    the exit status.

    The status is 0 when every library passes, 2 when a tool or the kit is missing, and 1 for any other miss.
    """
    targets = targets_of(convergence_target)
    libraries = [read_library(Path(path)) for path in paths]
    unusable = []

    # Check for what stops every playback, ngspice first
    blocked = ""
    try:
        runner.simulator()
        table = limits.load()
    except runner.NgspiceMissing as error:
        blocked = str(error)
        unusable.append(blocked)
    except limits.LimitsError as error:
        blocked = str(error)

    # Check the kit and netlist of each library
    for library in libraries:
        if not library.problem and not blocked:
            try:
                library.cell.kit.check()
                library.netlist = _cell_and_netlist(library.name)[1]
            except (kits.KitError, netlists.SignoffMissing) as error:
                library.problem = str(error)
                unusable.append(library.problem)
            except netlists.NetlistError as error:
                library.problem = str(error)
        library.problem = library.problem or blocked
        if library.problem:
            runner.progress(f"check: FAIL {library.reason}")

    # Play back every edge and search the constraint tables off their grids on one pool, the tight reruns first,
    # because a tight rerun is the longest job and the searches fill the other cores while it runs
    edges = sorted([(library, edge, model) for library in libraries if not library.problem
                    for edge, model in library.edges.items()],
                   key=lambda item: (item[0].name, item[1]) not in targets)
    choice = constraint_choice(constraint_target)
    with runner.shared_pool(), concurrent.futures.ThreadPoolExecutor(2) as threads:
        playing = threads.submit(runner.parallel, edge_figures,
                                 [(library.cell, library.corner, library.point, model, edge, library.netlist, table,
                                   (library.name, edge) in targets) for library, edge, model in edges], "check: edges")
        searching = threads.submit(check_constraints, libraries, choice)
        found = playing.result()
        searching.result()
    for (library, edge, model), result in zip(edges, found):
        judge_edge(library, edge, model, result)
    unmatched = sorted(set(choice or {}) - {library.name for library in libraries})

    # Give a library that cannot be checked a row for each edge, or one row where its edges are unknown
    rows = []
    for library in libraries:
        if library.problem:
            verdict = f"cannot check: {library.reason}"
            library.rows = [row(library, edge, model, {}, verdict) for edge, model in library.edges.items()]
            library.rows = library.rows or [row(library, "", {}, {}, verdict)]
        rows += library.rows
    if not libraries:
        rows.append(((), {"verdict": "cannot check: no library was given"}))

    if report:
        write_report(report, [found for _, found in sorted(rows, key=lambda pair: pair[0])],
                     command or "asyncsettle check " + " ".join(map(str, paths)))
    if constraint_report:
        write_report(constraint_report, [found for library in sorted(libraries, key=lambda entry: entry.order())
                                         for found in library.constraint_rows]
                     + [{"cell": name, "verdict": f"cannot check: no library of {name} was given"} for name in unmatched],
                     command or "asyncsettle check " + " ".join(map(str, paths)), CONSTRAINT_COLUMNS)
    if publish:
        publish_libraries(libraries, Path(publish))

    # Summarise
    failed = [library.reason for library in libraries if library.problem]
    failed += [f"{library.name} {miss}" for library in libraries for miss in library.misses]
    failed += [f"--constraints names {name}, but no library of it was given" for name in unmatched]
    if not libraries:
        failed.append("no library was given")
    for line in failed:
        runner.progress(f"check: MISS {line}")
    judged = sum(1 for library in libraries for _, found in library.rows if not found["verdict"].startswith("cannot"))
    runner.progress(f"check: {'FAIL' if failed else 'PASS'} ({judged} edges judged, {len(failed)} misses)")
    for reason in dict.fromkeys(unusable):
        print(f"asyncsettle: {reason}", file=sys.stderr, flush=True)
    return 2 if unusable else 1 if failed else 0


def describe(figures):
    return (f"worst unseen {figures['unseen_ratio']:.3g} of its bound, Tw off by {figures['tw_difference'] * 1e12:.3g} ps, "
            f"tau {figures['tau_hand_pct']:.3g} % from the hand calculation")


def publish_libraries(libraries, folder):
    """Copy each library that passed into folder. A miss leaves folder as it is and prints how to record it."""
    for library in sorted(libraries, key=lambda entry: entry.order()):
        target = folder / library.kit / library.path.name
        if library.passed:
            if library.path.resolve() != target.resolve():
                target.parent.mkdir(parents=True, exist_ok=True)
                target.write_bytes(library.path.read_bytes())
                runner.progress(f"check: published {target}")
            continue

        # Print the pending row, and the removal to commit where folder holds an older copy
        reason = "; ".join(([f"cannot be checked: {library.reason}"] if library.problem else []) + library.misses)
        if library.kit and library.corner_name:
            runner.progress(f"check: {library.name} is not published in {folder}; add this row to signoff/pending")
            print(f"{library.kit}:liberty:{library.name}/{library.corner_name}/present   {reason}", flush=True)
        else:
            runner.progress(f"check: {library.path} is not published in {folder}; {reason}")
        if target.is_file():
            runner.progress(f"check: {target} is left in place; take it out in its own commit with")
            print(f"git rm {target}", flush=True)


def write_report(path, rows, command, columns=COLUMNS):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(run_name(command) + "\n")
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for found in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in found.items()})
