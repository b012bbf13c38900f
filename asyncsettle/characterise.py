"""Characterisation of one cell into Liberty"""

import concurrent.futures
import json
from dataclasses import asdict
from pathlib import Path

from . import __version__, cells, clear, constraints, direct, limits, liberty, nldm, runner
from .cells import ROOT

LIBRARY = ROOT / "lib"
BUILT = ROOT / "build" / "lib"
PG_TYPES = {"vdd": ("primary_power", "nwell"), "0": ("primary_ground", "pwell")}
FAILURES = (direct.MethodError, nldm.TableError, runner.SimulationError, liberty.LibertyError)


def library_path(cell, corner, folder=LIBRARY):
    return Path(folder) / cell.short_kit / f"{cell.name}__{corner.name}.lib"


def _edge_job(cell, corner, edge, normal):
    return direct.characterise_edge(cell, corner, edge, normal, normal.at_band / 2)


def metastability(cell, corner):
    """td, s0, tau and Tw of both edges at the measurement point."""
    runner.progress(f"{cell.name}: normal delays")
    td, = runner.parallel(direct.normal_delays, [(cell, corner)], f"{cell.name} normal delays")
    runner.progress(f"{cell.name}: balance points, log grids and fits")
    results = runner.parallel(_edge_job, [(cell, corner, edge, td[edge]) for edge in direct.EDGES],
                              f"{cell.name} edges")
    return dict(zip(direct.EDGES, results))


def attributes(results):
    clock_slew, data_slew, load = limits.point()
    found = {"metastability_clock_slew": clock_slew, "metastability_data_slew": data_slew,
             "metastability_load": load}
    for edge, result in results.items():
        found |= {f"metastability_tau_{edge}": result.tau, f"metastability_tw_{edge}": result.tw,
                  f"metastability_balance_{edge}": result.s0, f"metastability_td_{edge}": result.td,
                  f"metastability_side_{edge}": float(result.side), f"metastability_window_{edge}": result.window,
                  f"metastability_fit_low_{edge}": result.fit_low, f"metastability_fit_high_{edge}": result.fit_high,
                  f"metastability_td_50_{edge}": result.td_50, f"metastability_tau_50_{edge}": result.tau_50,
                  f"metastability_tw_50_{edge}": result.tw_50, f"metastability_band_offset_{edge}": result.band_offset}
    return found


def _pg_pins(cell):
    found = {}
    for pin, level in cell.kit.power_pins.items():
        primary, bulk = PG_TYPES[level]
        found[pin] = bulk if pin.endswith("B") and cell.kit.family == "sky130" else primary
    return found


def _storage(cell):
    entry = cell.liberty
    group = {"variables": list(entry["variables"])}
    for key in ("clocked_on", "next_state", "enable", "data_in", "clear", "preset", "clear_preset_var1", "clear_preset_var2"):
        if key in entry:
            group[key] = entry[key]
    return {entry["group"]: group}


EDGE_WORDS = {"rise": "rising", "fall": "falling"}
DELAY_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def tables(cell, corner):
    """Delay, transition and constraint tables and pin capacitances from own runs."""
    runner.progress(f"{cell.name}: {cell.clock}-to-Q tables")
    delay_tables, index = nldm.timing_tables(cell, corner)
    if cell.is_latch:
        runner.progress(f"{cell.name}: {cell.data}-to-Q tables")
        transparent_tables, _ = nldm.timing_tables(cell, corner, nldm.shipped_index(cell, cell.outputs[0], cell.data),
                                                   point=nldm.transparent_point, what=f"{cell.data}-to-Q tables")
    runner.progress(f"{cell.name}: constraint tables")
    constraint_tables, release_tables = constraints.cell_tables(cell, corner)
    runner.progress(f"{cell.name}: pin capacitance")
    capacitances = runner.parallel(nldm.pin_capacitance, [(cell, corner, pin) for pin in cell.inputs],
                                   f"{cell.name} pin capacitance")
    arcs = []
    for pin in cell.outputs:
        arcs.append({"pin": pin, "related_pin": cell.clock, "timing_type": f"{EDGE_WORDS[nldm.clock_arc_edge(cell)]}_edge",
                     "timing_sense": "non_unate", "tables": {kind: delay_tables[pin, kind] for kind in DELAY_KINDS}})
        if cell.is_latch:
            inverted = cell.liberty["functions"][pin].endswith("N")
            arcs.append({"pin": pin, "related_pin": cell.data, "timing_type": "combinational",
                         "timing_sense": "negative_unate" if inverted else "positive_unate",
                         "tables": {kind: transparent_tables[pin, kind] for kind in DELAY_KINDS}})
    for pin in dict.fromkeys(pin for pin, _ in cell.constrained):
        for kind in ("setup", "hold"):
            arcs.append({"pin": pin, "related_pin": cell.clock, "timing_type": f"{kind}_{EDGE_WORDS[cell.decision_edge]}",
                         "tables": {name: constraint_tables[pin, kind, name] for name in ("rise_constraint", "fall_constraint")}})
    if clear.has_clear(cell):
        arcs += clear_arcs(cell, corner, release_tables)
    pins = {}
    for pin, role in cell.pins.items():
        if role == "output":
            pins[pin] = {"direction": "output", "function": cell.liberty["functions"][pin]}
        else:
            pins[pin] = {"direction": "input", **capacitances[cell.inputs.index(pin)]}
            if role == "clock":
                pins[pin]["clock"] = True
    return pins, arcs, index


def clear_arcs(cell, corner, release_tables):
    """Clear and preset arcs of the outputs, with the recovery, removal and pulse width of each clear or preset pin."""
    found = []
    for role in clear.roles(cell):
        runner.progress(f"{cell.name}: {role} arcs")
        delay_tables, _ = clear.clear_tables(cell, corner, role=role)
        found += clear.arcs(cell, delay_tables, release_tables[role], role)
    return found


def attribute_note(cell):
    """The loads and ramps behind the attributes and tables, for a comment beside the attributes."""
    clock_slew, data_slew, load = limits.point()
    outputs = " and ".join(cell.outputs)
    latch = (f"The decision edge is {cell.clock} falling, and td is the transparent {cell.data}-to-Q delay at the band "
             f"less the balance point. ") if cell.is_latch else ""
    return (f"Metastability attributes measured with clock and data ramps of {clock_slew * 1e12:g} ps and "
            f"{data_slew * 1e12:g} ps slew and {load * 1e15:g} fF on each output ({outputs}). {latch}"
            f"Every table loads each output with its index load. tau, Tw and td read each run where the output "
            f"last leaves the band between 10 % and 90 % of the supply, and the _50 attributes read the capture "
            f"side's runs at 50 % for comparison. band_offset is the band reading less the 50 % reading over those runs. "
            f"metastability_side is unitless, +1 where the late side of the balance point is the capture side.")


def model(cell, corner, results, pins, arcs, command):
    return {"cell": cell.name, "kit": cell.kit, "corner": corner.name, "header": liberty.read_header(cell.kit),
            "generator": f"asyncsettle {__version__} ({command})", "area": liberty.area(cell.kit, cell.name),
            "pg_pins": _pg_pins(cell), **_storage(cell), "pins": pins, "arcs": arcs, "attributes": attributes(results),
            "attribute_note": attribute_note(cell)}


def run_all(chosen, folder=BUILT, reuse=None, command="asyncsettle characterise"):
    """Characterise (cell, corner) pairs side by side, one thread each on one shared pool of workers.

    A cell whose method fails is reported and left out, and the others go on. Returns the failures as text.
    """
    reuse = reuse or {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(chosen)) as threads, runner.shared_pool():
        futures = {threads.submit(run, cell.name, corner.name, folder, reuse.get(cell.name), command): cell
                   for cell, corner in chosen}
        for future in concurrent.futures.as_completed(futures):
            cell = futures[future]
            try:
                future.result()
            except FAILURES as error:
                runner.progress(f"{cell.name}: FAILED, so no library is written: {error}")
                failures.append(f"{cell.name}: {error}")
    return failures


def tables_from(path):
    """Pins and arcs of a written library, so that only the metastability attributes are rebuilt."""
    found = liberty.read(path)
    return found["pins"], found["arcs"]


def run(cell_name, corner_name=None, folder=BUILT, reuse_tables=None, command="asyncsettle characterise"):
    """Characterise one cell and write its Liberty file; returns the path and the edge results."""
    cell = cells.load(cell_name)
    corner = cell.kit.corner(corner_name or next(iter(cell.kit.corners)))
    results = metastability(cell, corner)
    for edge, result in results.items():
        early = (f"{result.tw_early * 1e12:.3f} ps" if result.tw_early is not None
                 else "none (fewer than three early runs leave the band and return after td)")
        if result.tau_other is not None:
            early += (f"; the other side fitted alone gives tau {result.tau_other * 1e12:.2f} ps, "
                      f"Tw {result.tw_other * 1e12:.3f} ps")
        runner.progress(f"{cell.name} {edge}: at the band td {result.td * 1e12:.2f} ps, tau {result.tau * 1e12:.2f} ps, "
                        f"Tw {result.tw * 1e12:.3f} ps; at 50 % td {result.td_50 * 1e12:.2f} ps, "
                        f"tau {result.tau_50 * 1e12:.2f} ps, Tw {result.tw_50 * 1e12:.3f} ps; s0 {result.s0 * 1e12:.4f} ps, "
                        f"late side {result.side:+d}, early window {early}")
    if reuse_tables:
        runner.progress(f"{cell.name}: tables and capacitances taken from {reuse_tables}")
        pins, arcs = tables_from(reuse_tables)
    else:
        pins, arcs, _ = tables(cell, corner)
    path = library_path(cell, corner, folder)
    path.parent.mkdir(parents=True, exist_ok=True)
    liberty.write(model(cell, corner, results, pins, arcs, command), path)
    detail = ROOT / "build" / "fits" / f"{cell.name}__{corner.name}.json"
    detail.parent.mkdir(parents=True, exist_ok=True)
    detail.write_text(json.dumps({edge: asdict(result) for edge, result in results.items()}, indent=1))
    runner.progress(f"{cell.name}: wrote {path}")
    return path, results
