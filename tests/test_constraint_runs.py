"""Constraint searches against full bisections and a separate bench"""

import subprocess

import numpy as np
import pytest

from asyncsettle import cells, characterise, checks, constraints, decks, liberty, limits, runner
from asyncsettle.decks import number
from asyncsettle.nldm import Bracket

TABLE = limits.load()
PS = 1e-12
SLEW = 50e-12


@pytest.fixture(scope="module")
def flop(extracted):
    cell = cells.load("sky130_fd_sc_hd__dfrtp_4")
    return cell, cell.kit.corner("tt")


def test_cheaper_search_against_the_full_bisection(flop):
    print("constraint runs: each kind searched from a bracket off its value against the whole range, within 0.1 ps")
    cell, corner = flop
    entries = [("setup, data rising", "constraint", (cell, corner, "setup", "rise", SLEW, SLEW, decks.PRODUCTION,
                                                     cell.constrained[0]), 6.3),
               ("hold, data falling", "constraint", (cell, corner, "hold", "fall", SLEW, SLEW, decks.PRODUCTION,
                                                     cell.constrained[0]), -4.1),
               ("recovery", "release", (cell, corner, "recovery", SLEW, SLEW, decks.PRODUCTION, "clear"), -5.7),
               ("removal", "release", (cell, corner, "removal", SLEW, SLEW, decks.PRODUCTION, "clear"), 3.9),
               ("pulse width", "width", (cell, corner, SLEW, (0, 1), decks.PRODUCTION, "clear"), 7.7)]
    whole = runner.parallel(constraints.run_search, [(search, arguments, None) for _, search, arguments, _ in entries],
                            "constraint runs: whole range")
    started = runner.parallel(constraints.run_search,
                              [(search, arguments, Bracket(found + offset * PS, 1 * PS))
                               for (_, search, arguments, offset), (found, _) in zip(entries, whole)],
                              "constraint runs: from a bracket")
    for (name, *_), (full, full_width), (cheap, cheap_width) in zip(entries, whole, started):
        print(f"  {name}: {full / PS:.3f} ps over the whole range, {cheap / PS:.3f} ps from the bracket")
        assert max(full_width, cheap_width) <= 0.1 * PS * (1 + 1e-6)
        assert abs(cheap - full) <= 0.1 * PS


# A separate bench at tight tolerances

def setup_bench(cell, corner, netlist, ports, clock_slew, data_slew, offsets, load):
    """A hand-written setup bench: a storing cycle with D low, then D rising offset ahead of the decision edge."""
    clock_ramp, data_ramp = clock_slew / 0.6, data_slew / 0.6
    lead = 1e-9 + 2 * data_ramp + clock_ramp
    first, second = 0.2e-9, 0.2e-9 + clock_ramp + 0.6e-9
    edge = second + clock_ramp + lead + data_ramp + 0.5e-9
    stop = edge + clock_ramp + 3e-9
    clock = [(0, 0), (first, 0), (first + clock_ramp, "vdd"), (second, "vdd"), (second + clock_ramp, 0),
             (edge - clock_ramp / 2, 0), (edge + clock_ramp / 2, "vdd")]
    lines = [f"setup bench of {cell.name}, written apart from the method's decks", *cell.kit.header(corner),
             ".option reltol=1e-6 abstol=1e-15 vntol=1e-9 method=gear", netlist.strip(), ".param s=0",
             "vclk clk 0 pwl(" + " ".join(f"{number(time)} {{{level}}}" if level == "vdd" else f"{number(time)} 0"
                                          for time, level in clock) + ")",
             f"vd d 0 pwl(0 0 {{{number(edge)} - s - {number(data_ramp / 2)}}} 0 "
             f"{{{number(edge)} - s + {number(data_ramp / 2)}}} {{vdd}})"]
    for pin, level in cell.kit.power_pins.items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {'{vdd}' if level == 'vdd' else 0}")
    lines += [f"x1 {' '.join(port.lower() for port in ports)} {cell.name}", f"cq q 0 {number(load)}", ".control"]
    for label, offset in [("normal", lead), *offsets]:
        lines += [f"alterparam s = {number(offset)}", "reset", f"tran 1e-13 {number(stop)} 0 0.99873e-12",
                  f"meas tran settled find v(q) at={number(stop - 1e-12)}",
                  f"meas tran crossing when v(q)={number(corner.vdd / 2)} cross=last",
                  f'echo "@record {label}"', "print settled crossing", 'echo "@end"', "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""]), edge


def test_off_grid_setup_against_a_separate_bench(extracted, tmp_path):
    print("constraint runs: one searched setup off the grid against a separate bench at tight tolerances, within 1 ps")
    cell, netlist = checks._cell_and_netlist("sky130_fd_sc_hd__dfxtp_1")
    corner = cell.kit.corner("tt")
    library = liberty.read(characterise.LIBRARY / "sky130hd" / "sky130_fd_sc_hd__dfxtp_1__tt.lib")
    arc = next(arc for arc in library["arcs"] if arc["timing_type"] == "setup_rising")
    table = arc["tables"]["rise_constraint"]
    axes = [list(table["index_1"]), list(table["index_2"])]
    point = constraints.off_grid(axes)[0]
    stated = constraints.look_up(axes, np.asarray(table["values"]), point)
    _, _, load = limits.point()

    # Search the point as the own check does
    searched, _ = constraints.run_search("constraint", (cell, corner, "setup", "rise", *point, decks.PRODUCTION,
                                                        cell.constrained[0]), Bracket(stated, 2 * PS))
    print(f"  at ({point[0] / PS:.1f} ps, {point[1] / PS:.1f} ps): table {stated / PS:.2f} ps, "
          f"searched {searched / PS:.2f} ps")

    # Run the separate bench 1 ps either side
    text, ports = netlist
    deck, edge = setup_bench(cell, corner, text, ports, *point, [("after", searched + 1 * PS),
                                                                   ("before", searched - 1 * PS)], load)
    path = tmp_path / "setup_bench.sp"
    path.write_text(deck)
    (tmp_path / ".spiceinit").write_text("\n".join(cell.kit.init_lines()) + "\n")
    printed = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path).stdout
    found = {record["label"]: record for record in runner.records(printed)}
    assert set(found) == {"normal", "after", "before"}, printed[-2000:]
    limit = 1.1 * (found["normal"]["crossing"] - edge)

    def stores(record):
        return record["settled"] > corner.vdd / 2 and record["crossing"] - edge <= limit

    for label, record in found.items():
        print(f"  {label}: Q settles at {record['settled']:.3f} V, crossing {(record['crossing'] - edge) / PS:.1f} ps "
              f"after the edge, limit {limit / PS:.1f} ps")
    assert stores(found["after"]) and not stores(found["before"])
