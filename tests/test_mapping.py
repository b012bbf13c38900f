"""Mapping and timed paths

tests/cases/sta_*.txt are the output of sta/paths.tcl as `asyncsettle paths` ran it on the committed
sky130_fd_sc_hd__dfxtp_1 and sky130_fd_sc_hd__dlxtp_1 libraries, and tests/cases/sync2_dfrbp_1.v is the netlist
Yosys wrote for sg13g2_dfrbp_1 in the same run.
"""

import dataclasses
import re
import shutil
from pathlib import Path

import pytest

from asyncsettle import cells, cli, decks, interpolation, liberty, limits, mapping, netlists, nldm

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCAN_CASE = CASES / "scan_flop.lib"
COMMITTED = {
    "sky130_fd_sc_hd__dfxtp_1": ("lib/sky130hd/sky130_fd_sc_hd__dfxtp_1__tt.lib", "sync2", {}),
    "sky130_fd_sc_hd__dfrtp_4": ("lib/sky130hd/sky130_fd_sc_hd__dfrtp_4__tt.lib", "sync2", {"RESET_B": True}),
    "sky130_fd_sc_hd__dlxtp_1": ("lib/sky130hd/sky130_fd_sc_hd__dlxtp_1__tt.lib", "latch2", {}),
    "sg13g2_dfrbp_1": ("lib/sg13g2/sg13g2_dfrbp_1__typ.lib", "sync2", {"RESET_B": True}),
}
SCAN_TIES = {"SCE": False, "SCD": False, "SET_B": True, "RESET_B": True}
LIMIT = limits.load()["mtbf"]["timed_path_error_pct"]


def committed_libraries():
    return sorted(str(path.relative_to(ROOT)) for path in (ROOT / "lib").glob("*/*.lib"))


def mapped_case(name, tmp_path, cell=None, library=None):
    """Map one library in a folder of its own."""
    path, _, _ = COMMITTED.get(name, (library, None, None))
    model = liberty.read(ROOT / path)
    folder = tmp_path / name
    folder.mkdir()
    return mapping.map_library(cell or cells.load(name), model, ROOT / path, folder), model


# Mapping

def test_every_committed_library_is_listed():
    print("mapping: the committed libraries are the ones this file expects")
    assert committed_libraries() == sorted(path for path, _, _ in COMMITTED.values())


@pytest.mark.parametrize("name", sorted(COMMITTED))
def test_committed_library_maps_to_two_cells(name, tmp_path):
    print(f"mapping: {name} maps its design onto exactly two of its cells")
    mapped, _ = mapped_case(name, tmp_path)
    _, design, ties = COMMITTED[name]
    assert mapped.design == design
    assert [instance.cell for instance in mapped.netlist.instances] == [name, name]
    assert mapped.ties == ties
    assert mapped.netlist.net(mapped.second.pins["D"]) == mapped.netlist.net(mapped.first.pins[mapped.output_pin])
    assert len(mapped.clocks) == (2 if design == "latch2" else 1)


def test_scan_flop_without_techmap_fails_with_yosys_message(tmp_path):
    print("mapping: the scan flip-flop case, given no techmap, fails with Yosys's own message")
    cell = dataclasses.replace(cells.load("sg13g2_sdfbbp_1"), mapping={})
    with pytest.raises(mapping.MappingError, match="Yosys could not map sync2 onto sg13g2_sdfbbp_1: ERROR: .*"
                                                   "D flip-flops are not supported"):
        mapped_case("sg13g2_sdfbbp_1", tmp_path, cell=cell, library=SCAN_CASE)


def test_scan_flop_with_techmap_ties_scan_and_set_reset(tmp_path):
    print("mapping: the techmap puts the scan flip-flop case on sync2 with SCE, SCD low and SET_B, RESET_B high")
    mapped, _ = mapped_case("sg13g2_sdfbbp_1", tmp_path, library=SCAN_CASE)
    assert [instance.cell for instance in mapped.netlist.instances] == ["sg13g2_sdfbbp_1"] * 2
    assert mapped.ties == SCAN_TIES


def test_missing_techmap_file_fails(tmp_path):
    print("mapping: a techmap named in the cell description that does not exist fails")
    cell = dataclasses.replace(cells.load("sg13g2_sdfbbp_1"), mapping={"techmap": "synth/none.v"})
    with pytest.raises(mapping.MappingError, match="synth/none.v .* does not exist"):
        mapped_case("sg13g2_sdfbbp_1", tmp_path, cell=cell, library=SCAN_CASE)


# Checks of the mapped netlist, on the captured sg13g2_dfrbp_1 netlist and changes of it

@pytest.fixture(scope="module")
def dfrbp():
    model = liberty.read(ROOT / COMMITTED["sg13g2_dfrbp_1"][0])
    return cells.load("sg13g2_dfrbp_1"), model, (CASES / "sync2_dfrbp_1.v").read_text()


def check_text(dfrbp, text, group="ff"):
    cell, model, _ = dfrbp
    return mapping.check_mapped(mapping.read_netlist(text, "case"), cell, model, group, "case")


def test_captured_netlist_passes(dfrbp):
    print("mapping check: the captured sg13g2_dfrbp_1 netlist passes, _2_ first and _3_ second")
    found = check_text(dfrbp, dfrbp[2])
    assert (found.first.name, found.second.name) == ("_2_", "_3_")
    assert found.clocks == ["clk"] and found.inputs == ["d"] and found.outputs == ["q"]


BROKEN = {
    "a third cell": (".RESET_B(1'h1)\n  );\n  assign", ".RESET_B(1'h1)\n  );\n  sg13g2_dfrbp_1 _4_ (.CLK(clk), "
                     ".D(d), .Q(), .Q_N(), .RESET_B(1'h1));\n  assign", "holds 3 sg13g2_dfrbp_1"),
    "a Yosys internal cell": ("  assign q = second;", "  \\$_DFF_P_ _9_ (.C(clk), .D(d), .Q());\n  assign q = second;",
                              "Yosys internal cells"),
    "clear tied active": (".Q_N(_1_),\n    .RESET_B(1'h1)", ".Q_N(_1_),\n    .RESET_B(1'h0)", "the two cells tie RESET_B"),
    "clear tied active on both": ("1'h1", "1'h0", "the clear '!RESET_B' is active"),
    "clear on a port": (".Q_N(_1_),\n    .RESET_B(1'h1)", ".Q_N(_1_),\n    .RESET_B(d)", "not tied to 0 or 1"),
    "the first output also on a port": ("assign q = second;", "assign q = first;", "is also the port q"),
    "the second cell's data from the port": (".D(first),", ".D(d),", "cells take D from an input port"),
    "two clock ports": ("input clk;", "input clk;\n  input clk2;\n  wire clk2;", None),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_netlist_fails(dfrbp, case):
    print(f"mapping check: {case} fails")
    old, new, message = BROKEN[case]
    text = dfrbp[2]
    assert old in text
    text = text.replace(old, new)
    if case == "two clock ports":
        text = text.replace("module sync2(clk, d, q)", "module sync2(clk, clk2, d, q)")
        text = text.replace("    .CLK(clk),\n    .D(first)", "    .CLK(clk2),\n    .D(first)")
        message = "not on the same clock port"
    with pytest.raises(mapping.MappingError, match=re.escape(message) if "'" in message else message):
        check_text(dfrbp, text)


def test_latches_on_one_gate_fail(tmp_path):
    print("mapping check: two latches on one gate port fail, since latch2 gives each its own gate")
    mapped, model = mapped_case("sky130_fd_sc_hd__dlxtp_1", tmp_path)
    text = mapped.path.read_text().replace(".GATE(g2)", ".GATE(g1)")
    with pytest.raises(mapping.MappingError, match="not on a gate port each"):
        mapping.check_mapped(mapping.read_netlist(text, "case"), cells.load("sky130_fd_sc_hd__dlxtp_1"), model,
                             "latch", "case")


def test_scan_select_tied_high_fails(tmp_path):
    print("mapping check: SCE tied high leaves the stored value SCD, not D, and fails")
    mapped, model = mapped_case("sg13g2_sdfbbp_1", tmp_path, library=SCAN_CASE)
    text = mapped.path.read_text().replace(".SCE(1'h0)", ".SCE(1'h1)")
    with pytest.raises(mapping.MappingError, match="is not D"):
        mapping.check_mapped(mapping.read_netlist(text, "case"), cells.load("sg13g2_sdfbbp_1"), model, "ff", "case")


@pytest.mark.parametrize("case", ["cut", "garbled", "undeclared", "vector"])
def test_unreadable_netlist_fails(dfrbp, case):
    print(f"netlist reading: a {case} netlist fails")
    text = dfrbp[2]
    text = {"cut": text[:text.index("assign")],
            "garbled": text.replace("  wire first;", "  wire first = 1;"),
            "undeclared": text.replace(".D(first)", ".D(third)"),
            "vector": text.replace("  wire first;", "  wire [1:0] first;")}[case]
    with pytest.raises(mapping.MappingError):
        mapping.read_netlist(text, "case")


# OpenSTA report

def read_case(name):
    return (CASES / name).read_text()


def test_report_of_flip_flops():
    print("report: the captured sync2 report gives 0.29793 ns rising and 0.30944 ns falling")
    found = mapping.parse_report(read_case("sta_sync2_dfxtp_1.txt"), "_0_/CLK", "_1_/D")
    assert found["rise"]["arrival"] == pytest.approx(0.29793, abs=1e-9)
    assert found["fall"]["arrival"] == pytest.approx(0.30944, abs=1e-9)
    assert found["rise"]["load"] == pytest.approx(0.00183) and found["rise"]["launch_edge"] == "rise"


def test_report_of_latches():
    print("report: the captured latch2 report, with time borrowing, gives 0.31109 ns and 0.28271 ns")
    found = mapping.parse_report(read_case("sta_latch2_dlxtp_1.txt"), "_0_/GATE", "_1_/D")
    assert found["rise"]["arrival"] == pytest.approx(0.31109, abs=1e-9)
    assert found["fall"]["arrival"] == pytest.approx(0.28271, abs=1e-9)


def test_report_arrival_counts_from_the_launching_edge():
    print("report: a launching edge at 5 ns is taken off the arrival")
    text = read_case("sta_sync2_dfxtp_1.txt")
    moved = {"              0.05000    0.00000    0.00000   clock clock (rise edge)":
             "              0.05000    5.00000    5.00000   clock clock (fall edge)",
             "              0.05000    0.00000    0.00000 ^ _0_/CLK": "              0.05000    0.00000    5.00000 ^ _0_/CLK",
             "   0.00183    0.03872    0.29793    0.29793 ^ _0_/Q": "   0.00183    0.03872    0.29793    5.29793 ^ _0_/Q",
             "              0.03872    0.00000    0.29793 ^ _1_/D": "              0.03872    0.00000    5.29793 ^ _1_/D",
             "                                    0.29793   data arrival time":
             "                                    5.29793   data arrival time"}
    for old, new in moved.items():
        assert old in text
        text = text.replace(old, new, 1)
    found = mapping.parse_report(text, "_0_/CLK", "_1_/D")
    assert found["rise"]["arrival"] == pytest.approx(0.29793, abs=1e-9)
    assert found["rise"]["launch_edge"] == "fall"


def cut_after(text, marker):
    return text[:text.index(marker)]


SPOILED = {
    "cut before the fall path": lambda text: cut_after(text, "@paths fall"),
    "cut before the closing mark": lambda text: cut_after(text, "@paths end"),
    "cut inside the rise path": lambda text: cut_after(text, "data arrival time"),
    "a warning": lambda text: "Warning 363: paths.tcl line 1, pin '_0_/CLK' not found.\n" + text,
    "an unknown line": lambda text: text.replace("Path Type: max", "Path Type: max\nsomething else", 1),
    "a column off its place": lambda text: text.replace("   0.00183    0.03872", "  0.00183     0.03872", 1),
    "no path": lambda text: text.replace("Startpoint:", "No paths found.\nStartpoint:", 1),
    "swapped edges": lambda text: text.replace("@paths rise", "@paths swap").replace("@paths fall", "@paths rise")
                                      .replace("@paths swap", "@paths fall"),
    "another endpoint": lambda text: text.replace("^ _1_/D", "^ _1_/Q"),
    "empty": lambda text: "",
}


@pytest.mark.parametrize("case", sorted(SPOILED))
def test_spoiled_report_fails(case):
    print(f"report: {case} fails")
    text = SPOILED[case](read_case("sta_sync2_dfxtp_1.txt"))
    with pytest.raises(mapping.TimingError):
        mapping.parse_report(text, "_0_/CLK", "_1_/D")


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlxtp_1", "sg13g2_dfrbp_1"])
def test_sta_arrival_is_the_table_value(name, tmp_path):
    print(f"OpenSTA: {name}'s arrival at both points equals the clock-to-Q table read by hand")
    mapped, model = mapped_case(name, tmp_path)
    cell = cells.load(name)
    arc = next(arc for arc in model["arcs"] if arc["pin"] == "Q" and arc.get("related_pin") == cell.clock)
    tables = {edge: arc["tables"][f"cell_{edge}"] for edge in mapping.EDGES}
    apart = []
    for point in mapping.points(cell, model, mapped.load):
        found = mapping.run_sta(cell, ROOT / COMMITTED[name][0], mapped, mapped.path.parent, point)

        # OpenSTA loads a rising output with the next pin's rise_capacitance and a falling one with its fall_capacitance
        loads = {edge: model["pins"]["D"][f"{edge}_capacitance"] + point.extra_load for edge in mapping.EDGES}
        by_hand = {edge: interpolation.bilinear(table["index_1"], table["index_2"], table["values"], point.clock_slew,
                                                loads[edge]) for edge, table in tables.items()}
        print(f"  {point.name}: OpenSTA {found['rise']['arrival'] * 1e12:.3f} / {found['fall']['arrival'] * 1e12:.3f} ps, "
              f"by hand {by_hand['rise'] * 1e12:.3f} / {by_hand['fall'] * 1e12:.3f} ps")
        for edge in mapping.EDGES:
            assert found[edge]["arrival"] == pytest.approx(by_hand[edge], abs=0.02e-12)
        apart.append(abs(by_hand["rise"] - by_hand["fall"]))

    # A swapped edge would miss by more than the tolerance at one point at least
    assert max(apart) > 1e-12


def test_points_lie_in_the_last_intervals():
    print("points: the second point lies halfway along the last slew and load intervals, beyond the D pin")
    cell = cells.load("sky130_fd_sc_hd__dfxtp_1")
    model = liberty.read(ROOT / COMMITTED[cell.name][0])
    table = next(arc for arc in model["arcs"] if arc["pin"] == "Q")["tables"]["cell_rise"]
    measurement, last = mapping.points(cell, model, 2e-15)
    assert (measurement.clock_slew, measurement.extra_load) == (limits.point()[0], 0.0)
    assert last.clock_slew == pytest.approx((0.650743e-9 + 1.5e-9) / 2)
    assert last.extra_load == pytest.approx((table["index_2"][-2] + table["index_2"][-1]) / 2 - 2e-15)


def test_points_fail_where_the_last_interval_is_below_the_pin():
    print("points: a last load interval below the D pin capacitance fails")
    cell = cells.load("sky130_fd_sc_hd__dfxtp_1")
    model = liberty.read(ROOT / COMMITTED[cell.name][0])
    table = next(arc for arc in model["arcs"] if arc["pin"] == "Q")["tables"]["cell_rise"]
    middle = (table["index_2"][-2] + table["index_2"][-1]) / 2
    mapping.points(cell, model, middle * 0.999)
    with pytest.raises(mapping.TimingError, match="below"):
        mapping.points(cell, model, middle * 1.001)


def test_wrong_capacitance_unit_moves_the_loaded_arrival(tmp_path):
    print("OpenSTA: a library that names fF where its numbers are pF times the last-interval point far off")
    name = "sky130_fd_sc_hd__dfxtp_1"
    mapped, model = mapped_case(name, tmp_path)
    cell = cells.load(name)
    wrong = tmp_path / "wrong_unit.lib"
    text = (ROOT / COMMITTED[name][0]).read_text()
    assert "capacitive_load_unit (1, pf);" in text
    wrong.write_text(text.replace("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);"))
    point = mapping.points(cell, model, mapped.load)[1]
    right = mapping.run_sta(cell, ROOT / COMMITTED[name][0], mapped, mapped.path.parent, point)
    moved = mapping.run_sta(cell, wrong, mapped, mapped.path.parent, point)
    print(f"  rising {right['rise']['arrival'] * 1e12:.1f} ps, with the wrong unit {moved['rise']['arrival'] * 1e12:.1f} ps")
    assert abs(moved["rise"]["arrival"] / right["rise"]["arrival"] - 1) > 0.1


# Comparison

def sides(rise, fall):
    return {"rise": rise, "fall": fall}


@pytest.mark.parametrize("factor, verdict", [(1.0999, "pass"), (1.1001, "miss"), (0.9001, "pass"), (0.8999, "miss")])
def test_comparison_at_the_limit(factor, verdict):
    print(f"comparison: OpenSTA at {factor} of ngspice is a {verdict}")
    found = mapping.compare(sides(300e-12 * factor, 280e-12), sides(300e-12, 280e-12), LIMIT)
    assert found["rise"]["verdict"] == verdict
    assert found["fall"]["verdict"] == "pass"
    found = mapping.compare(sides(280e-12, 300e-12 * factor), sides(280e-12, 300e-12), LIMIT)
    assert found["fall"]["verdict"] == verdict and found["rise"]["verdict"] == "pass"


def test_comparison_pairs_by_edge():
    print("comparison: rise and fall given in either order pair by edge, and a swapped pair misses")
    simulated = sides(250e-12, 350e-12)
    assert {entry["verdict"] for entry in mapping.compare(sides(250e-12, 350e-12), simulated, LIMIT).values()} == {"pass"}
    reordered = {"fall": 350e-12, "rise": 250e-12}
    assert {entry["verdict"] for entry in mapping.compare(reordered, simulated, LIMIT).values()} == {"pass"}
    swapped = mapping.compare(sides(350e-12, 250e-12), simulated, LIMIT)
    assert swapped["rise"]["verdict"] == "miss" and swapped["fall"]["verdict"] == "miss"
    assert swapped["rise"]["error_pct"] == pytest.approx(40) and swapped["fall"]["error_pct"] == pytest.approx(-100 / 3.5)


@pytest.mark.parametrize("case", ["no fall", "zero"])
def test_comparison_without_a_figure_fails(case):
    print(f"comparison: {case} fails")
    simulated = {"rise": 250e-12} if case == "no fall" else sides(250e-12, 0.0)
    with pytest.raises(mapping.TimingError):
        mapping.compare(sides(250e-12, 350e-12), simulated, LIMIT)


# Playback deck

MEASUREMENT = mapping.Point("measurement", limits.point()[0], 0.0)
SETTINGS = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0, "output_threshold_pct_rise": 50.0,
            "output_threshold_pct_fall": 50.0, "slew_lower_threshold_pct_rise": 20.0,
            "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_rise": 80.0,
            "slew_upper_threshold_pct_fall": 80.0}


def timing_of(cell, point=MEASUREMENT, **changes):
    corner = next(iter(cell.kit.corners.values()))
    settings = SETTINGS | {"nom_voltage": corner.vdd, "nom_temperature": corner.temp} | changes
    return mapping.stimulus(cell, corner, settings, point, 2e-15, "rise")


def test_stimulus_takes_the_library_thresholds():
    print("stimulus: thresholds of 40 % and 30 % to 70 % give a ramp of slew / 0.4 and levels at 0.72 V")
    cell = cells.load("sky130_fd_sc_hd__dfxtp_1")
    timing = timing_of(cell, input_threshold_pct_rise=40.0, output_threshold_pct_fall=40.0,
                       slew_lower_threshold_pct_rise=30.0, slew_lower_threshold_pct_fall=30.0,
                       slew_upper_threshold_pct_rise=70.0, slew_upper_threshold_pct_fall=70.0)
    assert timing.clock_ramp == pytest.approx(50e-12 / 0.4) and timing.data_ramp == pytest.approx(50e-12 / 0.4)
    assert timing.clock_level == pytest.approx(0.72) and timing.output_levels == pytest.approx(sides(0.9, 0.72))
    assert timing.first < timing.back < timing.data < timing.edge < timing.stop


def test_stimulus_gives_a_slow_ramp_room():
    print("stimulus: a 1.9 ns clock slew keeps the back edge and the data edge clear of each other")
    cell = cells.load("sg13g2_dfrbp_1")
    timing = timing_of(cell, mapping.Point("slow", 1.885e-9, 240e-15))
    assert timing.back - timing.first >= timing.clock_ramp + nldm.table_window(242e-15)
    assert timing.data - timing.data_ramp / 2 > timing.back + timing.clock_ramp / 2
    assert timing.data + timing.data_ramp / 2 < timing.edge - timing.clock_ramp / 2


@pytest.mark.parametrize("changes, message", [
    ({"nom_voltage": 1.7}, "where its corner"), ({"nom_temperature": 27.0}, "where its corner"),
    ({"slew_upper_threshold_pct_fall": 70.0}, "one span"), ({"input_threshold_pct_rise": None}, "lacks"),
    ({"slew_derate_from_library": 0.6}, "derates")])
def test_stimulus_refuses_a_library_unlike_its_corner(changes, message):
    print(f"stimulus: a library with {changes} fails")
    cell = cells.load("sky130_fd_sc_hd__dfxtp_1")
    corner = cell.kit.corner("tt")
    settings = SETTINGS | {"nom_voltage": corner.vdd, "nom_temperature": corner.temp} | changes
    settings = {name: value for name, value in settings.items() if value is not None}
    with pytest.raises(mapping.TimingError, match=message):
        mapping.stimulus(cell, corner, settings, MEASUREMENT, 2e-15, "rise")


def instance_lines(deck):
    return [line.split() for line in deck.splitlines() if line.startswith("x")]


@pytest.mark.parametrize("name", sorted(COMMITTED) + ["sg13g2_sdfbbp_1"])
def test_deck_holds_each_instance_once_in_subckt_order(name, tmp_path, extracted):
    print(f"playback deck: {name}'s instances appear once each, in the order of the .subckt line")
    library = SCAN_CASE if name == "sg13g2_sdfbbp_1" else None
    mapped, model = mapped_case(name, tmp_path, library=library)
    cell = cells.load(name)
    corner = next(iter(cell.kit.corners.values()))
    point = mapping.points(cell, model, mapped.load)[1] if library is None else mapping.Point("case", 50e-12, 1e-15)
    timing = mapping.stimulus(cell, corner, SETTINGS | {"nom_voltage": corner.vdd, "nom_temperature": corner.temp},
                              point, mapped.load, "rise")
    deck = mapping.playback_deck(cell, corner, mapped, timing, "rise", point)
    _, ports = netlists.read_subcircuit(extracted[name], name)
    lines = instance_lines(deck)
    assert ("cextra n_first 0" in deck) == (point.extra_load > 0)
    assert sorted(line[0] for line in lines) == sorted(f"x{instance.name}" for instance in mapped.netlist.instances)
    for line in lines:
        instance = next(item for item in mapped.netlist.instances if f"x{item.name}" == line[0])
        assert line[-1] == name and len(line) == len(ports) + 2
        for port, node in zip(ports, line[1:-1]):
            if port in cell.kit.power_pins:
                assert node == cell.kit.power_pins[port]
            elif port in mapped.ties:
                assert node == ("vdd" if mapped.ties[port] else "0")
            elif instance.pins.get(port):
                assert node == f"n_{mapped.netlist.net(instance.pins[port])}"
            else:
                assert node.startswith("open_") and cell.pins[port] == "output"


def test_deck_rejects_a_pin_the_subckt_lacks(tmp_path):
    print("playback deck: an instance pin missing from the .subckt line fails")
    mapped, _ = mapped_case("sky130_fd_sc_hd__dfxtp_1", tmp_path)
    cell = cells.load("sky130_fd_sc_hd__dfxtp_1")
    text, ports = netlists.prepare(cell)
    with pytest.raises(mapping.MappingError, match="does not list"):
        mapping.playback_deck(cell, cell.kit.corner("tt"), mapped, timing_of(cell), "rise", MEASUREMENT,
                              netlist=(text, [port for port in ports if port != "D"]))


def record_log(**changes):
    edge = timing_of(cells.load("sky130_fd_sc_hd__dfxtp_1")).edge
    base = {"rise": {"tclock": edge, "tpath": edge + 300e-12, "before": 0.01, "after": 1.79},
            "fall": {"tclock": edge, "tpath": edge + 300e-12, "before": 1.79, "after": 0.01}}
    for key, value in changes.items():
        edge, name = key.split("_", 1)
        if value is None:
            del base[edge][name]
        else:
            base[edge][name] = value
    lines = []
    for edge, values in base.items():
        lines += [f"@record {edge}", *(f"{name} = {value!r}" for name, value in values.items()), "@end"]
    return "\n".join(lines)


def test_playback_records_give_arrivals():
    print("playback: records of both edges give 300 ps each")
    corner = cells.load("sky130_fd_sc_hd__dfxtp_1").kit.corner("tt")
    found = mapping.simulated_arrivals(record_log(), corner, timing_of(cells.load("sky130_fd_sc_hd__dfxtp_1")), "case")
    assert found == pytest.approx(sides(300e-12, 300e-12))


@pytest.mark.parametrize("change", [{"rise_after": 0.9}, {"fall_before": 0.5}, {"rise_tpath": 1e-9},
                                    {"fall_tclock": None}, {"rise_tclock": 1e-9}])
def test_playback_records_that_do_not_switch_fail(change):
    print(f"playback: a record with {change} fails")
    corner = cells.load("sky130_fd_sc_hd__dfxtp_1").kit.corner("tt")
    with pytest.raises(mapping.TimingError):
        mapping.simulated_arrivals(record_log(**change), corner, timing_of(cells.load("sky130_fd_sc_hd__dfxtp_1")), "case")


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlxtp_1"])
def test_playback_against_the_table_bench(name, tmp_path, extracted):
    print(f"playback: {name}'s simulated arrival against the table bench with the D pin capacitance as load")
    mapped, model = mapped_case(name, tmp_path)
    cell = cells.load(name)
    corner = cell.kit.corner("tt")
    timing = mapping.stimulus(cell, corner, model["settings"], MEASUREMENT, mapped.load, "rise")
    deck = mapping.playback_deck(cell, corner, mapped, timing, "rise", MEASUREMENT)
    found = mapping.playback(cell, corner, deck, timing, f"{name}-path")
    load = mapped.load
    bench = nldm.timing_point(cell, corner, limits.point()[0], load, tolerance=decks.DIRECT)
    print(f"  playback {found['rise'] * 1e12:.2f} / {found['fall'] * 1e12:.2f} ps, "
          f"table bench {bench['Q', 'rise'][0] * 1e12:.2f} / {bench['Q', 'fall'][0] * 1e12:.2f} ps")
    for edge in mapping.EDGES:
        assert found[edge] == pytest.approx(bench["Q", edge][0], abs=5e-12)
    assert abs(bench["Q", "rise"][0] - bench["Q", "fall"][0]) > 10e-12


# Pending rows and the command

def test_pending_row_of_a_library_that_maps_fails(tmp_path, monkeypatch):
    print("pending: a library that maps while its asyncsettle:yosys row stands fails")
    monkeypatch.setattr(mapping, "WORK", tmp_path)
    found = mapping.prepare_library(ROOT / COMMITTED["sky130_fd_sc_hd__dfxtp_1"][0],
                                    ["asyncsettle:yosys:sky130_fd_sc_hd__dfxtp_1"])
    assert found.verdict == "failed" and "must leave signoff/pending" in found.reason


@pytest.mark.parametrize("keys, verdict", [(["asyncsettle:yosys:sky130_fd_sc_hd__dfxtp_1"], "open"),
                                           (["asyncsettle:yosys:sg13g2_dfrbp_1"], "failed"), ([], "failed")])
def test_unmapped_library_is_open_only_with_its_row(keys, verdict, tmp_path, monkeypatch):
    print(f"pending: an unmapped library with rows {keys} is {verdict}")
    monkeypatch.setattr(mapping, "WORK", tmp_path)

    def refuse(*arguments):
        raise mapping.MappingError("Yosys could not map sync2 onto it: ERROR: made up for the test")

    monkeypatch.setattr(mapping, "map_library", refuse)
    found = mapping.prepare_library(ROOT / COMMITTED["sky130_fd_sc_hd__dfxtp_1"][0], keys)
    assert found.verdict == verdict and "made up for the test" in found.reason


def test_pending_rows_are_read():
    print("pending: the keys of signoff/pending are read, and a missing file fails")
    assert "asyncsettle:mtbf:tool" in mapping.pending_rows()
    with pytest.raises(mapping.MappingError):
        mapping.pending_rows(ROOT / "signoff" / "none")


def test_garbled_library_fails(tmp_path, monkeypatch):
    print("command: a library that is not Liberty fails with its reason")
    monkeypatch.setattr(mapping, "WORK", tmp_path)
    found = mapping.prepare_library(CASES / "not_liberty.lib", [])
    assert found.verdict == "failed" and "not_liberty.lib" in found.reason


@pytest.mark.parametrize("tool", ["yosys", "sta"])
def test_missing_tool_fails_and_writes_nothing(tool, tmp_path, monkeypatch, capsys):
    print(f"command: without {tool} on PATH the command stops with status 2 and writes nothing")
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in mapping.TOOLS:
        if name != tool:
            (tools / name).symlink_to(shutil.which(name))
    monkeypatch.setenv("PATH", str(tools))
    monkeypatch.setattr(mapping, "WORK", tmp_path / "work")
    report = tmp_path / "paths.csv"
    with pytest.raises(SystemExit) as stopped:
        cli.main(["paths", COMMITTED["sky130_fd_sc_hd__dfxtp_1"][0], "--report", str(report)])
    assert stopped.value.code == 2
    assert f"{tool} is not on PATH" in capsys.readouterr().err
    assert not report.exists() and not (tmp_path / "work").exists()
