"""Playback checks of written libraries"""

import csv
import datetime
import math
import subprocess
import sys
from pathlib import Path

from . import cells, decks, direct, limits, liberty, netlists, runner
from .cells import ROOT
from .decks import Setting, number

EDGE_KEYS = ("tau", "tw", "balance", "td", "side", "window", "fit_low", "fit_high")
POINT_KEYS = ("clock_slew", "data_slew", "load")


class CheckError(RuntimeError):
    pass


# Model as written

def read_model(path):
    """Cell name and metastability attributes of one written library, per edge."""
    try:
        found = liberty.read(path)
    except liberty.LibertyError as error:
        raise CheckError(str(error)) from None
    attributes = found["attributes"]
    missing = [f"metastability_{key}" for key in POINT_KEYS if f"metastability_{key}" not in attributes]
    missing += [f"metastability_{key}_{edge}" for edge in direct.EDGES for key in EDGE_KEYS
                if f"metastability_{key}_{edge}" not in attributes]
    if missing:
        raise CheckError(f"{path} lacks {', '.join(missing)}")
    point = tuple(attributes[f"metastability_{key}"] for key in POINT_KEYS)
    edges = {edge: {key: attributes[f"metastability_{key}_{edge}"] for key in EDGE_KEYS} for edge in direct.EDGES}
    return found["cell"], point, edges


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
    cell = cells.load(name)
    path = netlists.extracted_path(cell)
    if not path.is_file():
        raise CheckError(f"no extracted netlist {path}; run signoff extract first")
    return cell, netlists.read_subcircuit(path, cell.name)


def playback(cell, corner, point, model, edge, offsets, netlist, tolerance=decks.PRODUCTION):
    """(captured, delay) at data offsets s0 + dt, for signed dt, on the bench of the characterisation."""
    clock_slew, data_slew, load = point
    setting = Setting(clock_slew, data_slew, load, direct.BRACKET[1], model["window"], tolerance)
    points = [(f"{offset!r}", {"sc": number(model["balance"]), "sk": "0", "fq": "0", "dt": number(offset),
                               **direct.data_levels(corner, edge)}) for offset in offsets]
    records, edge_time = direct.run_points(cell, corner, setting, points, f"{cell.name}-check-{edge}",
                                           f"playback of {cell.name}, data {edge}", netlist)
    pin = cell.fitted[0]
    return [(direct.captured(record, pin, corner, edge), direct.delay(record, pin, edge_time)) for record in records]


def check_edge(cell, corner, point, model, edge, netlist, table):
    """Figures and verdicts of one cell edge."""
    side = int(model["side"])
    offsets = unseen_offsets(model["fit_low"], model["fit_high"])
    step = table["direct"]["balance_point_ps"] * 1e-12
    results = playback(cell, corner, point, model, edge, [side * offset for offset in offsets] + [step, -step], netlist)
    *unseen, above, below = results
    measured = []
    for offset, (was_captured, value) in zip(offsets, unseen):
        if value is None or was_captured != (side > 0):
            raise CheckError(f"{cell.name} {edge}: unseen point dt = {offset:.3g} s gave no late crossing")
        measured.append((offset, value))
    inside = measured[1:-1]
    figures = {
        "unseen_ratio": unseen_ratio(model, measured, table),
        "captures_above": above[0], "captures_below": below[0],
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
    td = direct.normal_delays(cell, corner)[edge]
    result = direct.characterise_edge(cell, corner, edge, td, model["tau"], tolerance=decks.TIGHT)
    figures = {"s0_tight": result.s0, "tau_tight": result.tau,
               "s0_difference": abs(result.s0 - model["balance"]),
               "tau_difference_pct": 100 * abs(result.tau / model["tau"] - 1)}
    return figures, convergence_verdicts(figures, table)


def convergence_verdicts(figures, table):
    entry = table["direct"]
    return {"convergence s0": figures["s0_difference"] <= entry["convergence_balance_ps"] * 1e-12,
            "convergence tau": figures["tau_difference_pct"] <= entry["convergence_tau_pct"]}


# Report

COLUMNS = ("cell", "corner", "edge", "td_ps", "s0_ps", "tau_ps", "tw_ps", "late_side", "fit_low_s", "fit_high_s",
           "worst_unseen_ratio", "captures_at_s0_plus_1ps", "captures_at_s0_minus_1ps", "tw_refit_ps",
           "tw_difference_ps", "tau_hand_ps", "tau_hand_difference_pct", "s0_tight_ps", "tau_tight_ps", "verdict")


def run_name(command):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    except OSError:
        commit = ""
    return f"# made by '{command}' on {datetime.date.today().isoformat()} at commit {commit or 'none'}"


def main(paths, convergence_target, report, command=None, publish=None):
    table = limits.load()
    rows, failed = [], []
    judged = {}
    target_cell, _, target_edge = convergence_target.partition(":")
    for path in paths:
        print(f"check: {path}", flush=True)
        try:
            library = liberty.read(path)
            cell, netlist = _cell_and_netlist(library["cell"])
            _, point, edges = read_model(path)
        except (CheckError, cells.CellError, liberty.LibertyError, netlists.NetlistError) as error:
            print(f"check: FAIL {path}: {error}", flush=True)
            failed.append(f"{path}: {error}")
            continue
        corner = cell.kit.corner(library["library"].rsplit("__", 1)[-1])
        judged[Path(path)] = (cell, corner, [])
        for edge, model in edges.items():
            try:
                figures, verdict = check_edge(cell, corner, point, model, edge, netlist, table)
                if cell.name == target_cell and edge == target_edge:
                    print(f"check: {cell.name} {edge} at tight tolerances", flush=True)
                    extra, extra_verdict = convergence(cell, corner, model, edge, table)
                    figures |= extra
                    verdict |= extra_verdict
            except (CheckError, runner.SimulationError, direct.MethodError) as error:
                print(f"check: FAIL {cell.name} {edge}: {error}", flush=True)
                failed.append(f"{cell.name} {edge}: {error}")
                judged[Path(path)][2].append(f"{edge} could not be checked")
                continue
            missed = [name for name, ok in verdict.items() if not ok]
            for name, ok in verdict.items():
                print(f"check: {cell.name} {edge} {name}: {'pass' if ok else 'FAIL'}", flush=True)
            if missed:
                failed.append(f"{cell.name} {edge}: {', '.join(missed)}")
                judged[Path(path)][2].append(f"{edge} missed {', '.join(missed)} ({describe(figures)})")
            rows.append({
                "cell": cell.name, "corner": corner.name, "edge": edge, "td_ps": model["td"] * 1e12,
                "s0_ps": model["balance"] * 1e12, "tau_ps": model["tau"] * 1e12, "tw_ps": model["tw"] * 1e12,
                "late_side": int(model["side"]), "fit_low_s": model["fit_low"], "fit_high_s": model["fit_high"],
                "worst_unseen_ratio": figures["unseen_ratio"], "captures_at_s0_plus_1ps": int(figures["captures_above"]),
                "captures_at_s0_minus_1ps": int(figures["captures_below"]), "tw_refit_ps": figures["tw_refit"] * 1e12,
                "tw_difference_ps": figures["tw_difference"] * 1e12, "tau_hand_ps": figures["tau_hand"] * 1e12,
                "tau_hand_difference_pct": figures["tau_hand_pct"],
                "s0_tight_ps": figures.get("s0_tight", math.nan) * 1e12, "tau_tight_ps": figures.get("tau_tight", math.nan) * 1e12,
                "verdict": "pass" if not missed else "miss: " + ", ".join(missed)})
    if report:
        write_report(report, rows, command or "asyncsettle check " + " ".join(map(str, paths)))
    if publish:
        publish_libraries(judged, Path(publish))
    if not rows and not failed:
        failed.append("no library was checked")
    for line in failed:
        print(f"check: MISS {line}", flush=True)
    print(f"check: {'FAIL' if failed else 'PASS'} ({len(rows)} edges judged, {len(failed)} misses)", flush=True)
    return 1 if failed else 0


def describe(figures):
    return (f"worst unseen {figures['unseen_ratio']:.3g} of its bound, Tw off by {figures['tw_difference'] * 1e12:.3g} ps, "
            f"tau {figures['tau_hand_pct']:.3g} % from the hand calculation")


def publish_libraries(judged, folder):
    """Copy each library whose edges all passed into folder, and take out those that missed."""
    for path, (cell, corner, misses) in judged.items():
        target = folder / cell.short_kit / path.name
        if misses:
            target.unlink(missing_ok=True)
            print(f"check: {cell.name} left out of {folder}; list it in signoff/pending as "
                  f"{cell.short_kit}:liberty:{cell.name}/{corner.name}/present  {'; '.join(misses)}", flush=True)
        elif path.resolve() != target.resolve():
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_bytes(path.read_bytes())
            print(f"check: published {target}", flush=True)


def write_report(path, rows, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(run_name(command) + "\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})
