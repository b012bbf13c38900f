"""Clear arcs, recovery, removal and pulse width"""

import dataclasses
import subprocess

import numpy as np
import pytest

from asyncsettle import cells, characterise, clear, decks, interpolation, limits, liberty, runner
from asyncsettle.decks import number

CELL = "sg13g2_dfrbp_1"
TABLE = limits.load()
LIBRARY = characterise.LIBRARY / "sg13g2" / f"{CELL}__typ.lib"


@pytest.fixture(scope="module")
def cell():
    found = cells.load(CELL)
    return found, found.kit.corner("typ")


@pytest.fixture(scope="module")
def written():
    return liberty.read(LIBRARY)


def flat_table(value):
    return {"index_1": [1e-11, 1e-10], "index_2": [1e-15, 1e-14], "values": np.full((2, 2), value)}


# Cell description

def test_clear_pin_of_the_flip_flop(cell):
    print("clear: sg13g2_dfrbp_1 has one clear pin, asserted low")
    assert clear.clear_pin(cell[0]) == ("RESET_B", True)
    assert clear.has_clear(cell[0])


def test_cell_without_clear_is_refused():
    print("clear: a flip-flop without a clear pin has no clear bench")
    plain = cells.load("sky130_fd_sc_hd__dfxtp_1")
    assert not clear.has_clear(plain)
    with pytest.raises(clear.ClearError):
        clear.clear_pin(plain)


def test_garbled_clear_function_is_refused(cell):
    print("clear: a clear function other than the pin or its inverse is refused")
    garbled = dataclasses.replace(cell[0], liberty={**cell[0].liberty, "clear": "!RESET_B & D"})
    with pytest.raises(clear.ClearError):
        clear.clear_pin(garbled)
    missing = dataclasses.replace(cell[0], liberty={key: value for key, value in cell[0].liberty.items() if key != "clear"})
    with pytest.raises(clear.ClearError):
        clear.clear_pin(missing)


def test_output_sense_follows_the_storage_variables(cell):
    print("clear: Q follows the stored bit, Q_N its complement, and any other function is refused")
    assert clear.output_sense(cell[0], "Q") == 1
    assert clear.output_sense(cell[0], "Q_N") == -1
    garbled = dataclasses.replace(cell[0], liberty={**cell[0].liberty, "functions": {"Q": "IQ", "Q_N": "!D"}})
    with pytest.raises(clear.ClearError):
        clear.output_sense(garbled, "Q_N")


def test_searches_watch_the_true_output(cell):
    print("clear: the searches watch Q, and a cell fitted on its complement is refused")
    assert clear.fitted_node(cell[0]) == "q"
    with pytest.raises(clear.ClearError):
        clear.fitted_node(dataclasses.replace(cell[0], fitted=("Q_N",)))


# Slowest side state

def test_slowest_in_either_order():
    print("clear: the slowest side state is found whichever comes first, figure by figure")
    states = [(2.1e-10, 3.0e-11), (2.4e-10, 2.9e-11), (2.2e-10, 3.2e-11)]
    assert clear.slowest(states) == (2.4e-10, 3.2e-11)
    assert clear.slowest(states[::-1]) == (2.4e-10, 3.2e-11)
    assert clear.slowest([(1.0,), (3.0,)]) == clear.slowest([(3.0,), (1.0,)]) == (3.0,)


def test_slowest_of_nothing_fails():
    print("clear: no side state measured is a failure")
    with pytest.raises(clear.ClearError):
        clear.slowest([])


# Liberty groups

def test_arcs_follow_the_function(cell):
    print("clear: Q gets a clear arc and Q_N a preset arc, RESET_B recovery, removal and pulse width")
    delay = {(pin, kind): flat_table(1e-10) for pin in ("Q", "Q_N")
             for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    constraints = {"recovery": flat_table(1.7e-10), "removal": flat_table(-1.2e-10),
                   "width": {"index_1": [1e-11, 5e-10], "values": np.array([1.1e-10, 2.3e-10])}}
    found = {(arc["pin"], arc["timing_type"]): arc for arc in clear.arcs(cell[0], delay, constraints)}
    assert set(found) == {("Q", "clear"), ("Q_N", "preset"), ("RESET_B", "recovery_rising"),
                          ("RESET_B", "removal_rising"), ("RESET_B", "min_pulse_width")}
    assert found["Q", "clear"]["timing_sense"] == "positive_unate"
    assert set(found["Q", "clear"]["tables"]) == {"cell_fall", "fall_transition"}
    assert found["Q_N", "preset"]["timing_sense"] == "negative_unate"
    assert set(found["Q_N", "preset"]["tables"]) == {"cell_rise", "rise_transition"}
    assert found["RESET_B", "recovery_rising"]["related_pin"] == "CLK"
    assert set(found["RESET_B", "recovery_rising"]["tables"]) == {"rise_constraint"}
    assert set(found["RESET_B", "removal_rising"]["tables"]) == {"rise_constraint"}
    assert found["RESET_B", "min_pulse_width"]["related_pin"] == "RESET_B"
    assert set(found["RESET_B", "min_pulse_width"]["tables"]) == {"fall_constraint"}


def test_preset_pin_of_the_scan_flip_flop():
    print("clear: sg13g2_sdfbbp_1 has RESET_B as clear and SET_B as preset, both asserted low, clear first")
    scan = cells.load("sg13g2_sdfbbp_1")
    assert clear.roles(scan) == ["clear", "preset"]
    assert clear.clear_pin(scan, "preset") == ("SET_B", True)
    assert clear.roles(cells.load("sky130_fd_sc_hd__dlxtp_1")) == []


def test_forced_levels_of_clear_and_preset():
    print("clear: a clear drives Q low and Q_N high, a preset the reverse")
    scan = cells.load("sg13g2_sdfbbp_1")
    assert [clear.forced_high(scan, pin, "clear") for pin in ("Q", "Q_N")] == [False, True]
    assert [clear.forced_high(scan, pin, "preset") for pin in ("Q", "Q_N")] == [True, False]


def test_preset_arcs_follow_the_function():
    print("clear: SET_B gives Q a preset arc and Q_N a clear arc, with its own recovery, removal and pulse width")
    scan = cells.load("sg13g2_sdfbbp_1")
    delay = {(pin, kind): flat_table(1e-10) for pin in ("Q", "Q_N")
             for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    constraints = {"recovery": flat_table(0.3e-10), "removal": flat_table(0.4e-10),
                   "width": {"index_1": [1e-11, 5e-10], "values": np.array([1.1e-10, 2.3e-10])}}
    found = {(arc["pin"], arc["timing_type"]): arc for arc in clear.arcs(scan, delay, constraints, "preset")}
    assert set(found) == {("Q", "preset"), ("Q_N", "clear"), ("SET_B", "recovery_rising"),
                          ("SET_B", "removal_rising"), ("SET_B", "min_pulse_width")}
    assert found["Q", "preset"]["related_pin"] == "SET_B"
    assert found["Q", "preset"]["timing_sense"] == "negative_unate"
    assert set(found["Q", "preset"]["tables"]) == {"cell_rise", "rise_transition"}
    assert found["Q_N", "clear"]["timing_sense"] == "positive_unate"
    assert set(found["Q_N", "clear"]["tables"]) == {"cell_fall", "fall_transition"}
    assert set(found["SET_B", "recovery_rising"]["tables"]) == {"rise_constraint"}
    assert set(found["SET_B", "min_pulse_width"]["tables"]) == {"fall_constraint"}


# Bench waveforms against hand calculation

def clear_edges(cell, corner, bench, mode, times, parameters):
    """50 % crossings of the clear and the clock, and the clear's lowest level, from one run of a bench."""
    *_, stop = times
    control = [f"alterparam {key} = {value}" for key, value in parameters.items()]
    names = "rise_at clock_at bottom"
    control += ["reset", clear.transient(bench, stop),
                f"meas tran rise_at when v(reset_b)={number(corner.vdd / 2)} rise=1",
                f"meas tran clock_at when v(clk)={number(corner.vdd / 2)} rise=last",
                "meas tran bottom min v(reset_b)"]
    if mode == "pulse":
        control.append(f"meas tran fall_at when v(reset_b)={number(corner.vdd / 2)} fall=1")
        names += " fall_at"
    control += ['echo "@record edges"', f"print {names}", 'echo "@end"']
    text = clear.deck(cell, corner, bench, mode, times, "\n".join(control), "clear waveform probe")
    return runner.records(runner.run(cell.kit, text, f"{cell.name}-clear-probe"))[0]


@pytest.mark.parametrize("clear_slew, width", [(10e-12, 4.1e-12), (10e-12, 123.4e-12), (500e-12, 400e-12),
                                               (500e-12, 1.2e-9)])
def test_pulse_width_and_depth(cell, clear_slew, width):
    print(f"clear: a {width * 1e12:g} ps pulse at {clear_slew * 1e12:g} ps slew has its 50 % points that far apart")
    cell, corner = cell
    bench = clear.Bench(50e-12, 50e-12, clear_slew, 5e-15)
    times = bench.pulse_times(width)
    found = clear_edges(cell, corner, bench, "pulse", times, {"width": number(width), "cside": "0", "dside": "1"})
    ramp = clear_slew / 0.6

    # The apex of a triangle is cut 0.1 ps short on each side, which keeps the pwl times apart
    depth = corner.vdd * max(0.0, 0.5 - width / (2 * ramp) + 0.1e-12 / ramp)
    print(f"  width {(found['rise_at'] - found['fall_at']) * 1e12:.4f} ps, bottom {found['bottom']:.4f} V "
          f"against {depth:.4f} V")
    assert found["fall_at"] == pytest.approx(times[2], abs=1e-14)
    assert found["rise_at"] - found["fall_at"] == pytest.approx(width, abs=0.05e-12)
    assert found["bottom"] == pytest.approx(depth, abs=0.002 * corner.vdd)


@pytest.mark.parametrize("moved, value", [("ahead", 171.3e-12), ("after", 87.6e-12)])
def test_release_against_the_clock(cell, moved, value):
    print(f"clear: the clear ends {value * 1e12:g} ps {'before' if moved == 'ahead' else 'after'} the clock's 50 % point")
    cell, corner = cell
    bench = clear.Bench(500e-12, 50e-12, 10e-12, 5e-15)
    times = bench.release_times(1e-9)
    found = clear_edges(cell, corner, bench, "release", times, {moved: number(value)})
    sign = 1 if moved == "ahead" else -1
    assert found["clock_at"] == pytest.approx(times[0], abs=1e-14)
    assert found["clock_at"] - found["rise_at"] == pytest.approx(sign * value, abs=1e-14)


# Committed tables

def new_tables(written):
    for arc in written["arcs"]:
        if arc["timing_type"] in ("clear", "preset", "recovery_rising", "removal_rising", "min_pulse_width"):
            for kind, table in arc["tables"].items():
                yield f"{arc['pin']} {arc['timing_type']} {kind}", table


def test_written_library_holds_the_clear_arcs(written):
    print("clear: the committed sg13g2_dfrbp_1 library has every clear-pin group")
    names = sorted(name for name, _ in new_tables(written))
    assert names == ["Q clear cell_fall", "Q clear fall_transition", "Q_N preset cell_rise", "Q_N preset rise_transition",
                     "RESET_B min_pulse_width fall_constraint", "RESET_B recovery_rising rise_constraint",
                     "RESET_B removal_rising rise_constraint"]


def distinct_block(values):
    """The interval nearest the last on both axes whose four corners all differ."""
    rows, columns = values.shape
    for row in range(rows - 2, -1, -1):
        for column in range(columns - 2, -1, -1):
            if len(set(values[row:row + 2, column:column + 2].flat)) == 4:
                return row, column
    return None


def test_written_tables_interpolate_off_the_grid(written):
    print("clear: each new table read back, looked up off the grid on both axes, in its last interval where it can")
    for name, table in new_tables(written):
        values = np.asarray(table["values"])
        first = np.asarray(table["index_1"])
        if values.ndim == 1:
            x = first[-2] + 0.3 * (first[-1] - first[-2])
            assert values[-2] != values[-1], name
            expected = 0.7 * values[-2] + 0.3 * values[-1]
            assert interpolation.linear(first, values, x) == pytest.approx(expected, rel=1e-12), name
            continue

        # Transitions hardly move with the input slew, so their last interval can hold equal corners
        block = distinct_block(values)
        assert block is not None, name
        row, column = block
        second = np.asarray(table["index_2"])
        x = first[row] + 0.3 * (first[row + 1] - first[row])
        y = second[column] + 0.8 * (second[column + 1] - second[column])
        corners = values[row:row + 2, column:column + 2]
        expected = (0.7 * 0.2 * corners[0, 0] + 0.7 * 0.8 * corners[0, 1]
                    + 0.3 * 0.2 * corners[1, 0] + 0.3 * 0.8 * corners[1, 1])
        found = interpolation.bilinear(first, second, values, x, y)
        print(f"  {name}: interval {row}, {column} of {values.shape}, {found * 1e12:.3f} ps")
        assert found == pytest.approx(expected, rel=1e-12), name
        assert found != pytest.approx(interpolation.bilinear(first, second, values, first[row] + 0.8 * (first[row + 1] - first[row]),
                                                             second[column] + 0.3 * (second[column + 1] - second[column])),
                                      rel=1e-9), name


def test_recovery_entry_at_tight_tolerances(cell, written):
    print("clear: one recovery entry reproduced at tight tolerances within the limit")
    cell, corner = cell
    arc = next(arc for arc in written["arcs"] if arc["timing_type"] == "recovery_rising")
    table = arc["tables"]["rise_constraint"]

    # Take an entry off the diagonal, so that swapped axes would show, with a fast clear to keep it short
    clock_slew, clear_slew = table["index_1"][1], table["index_2"][0]
    stated = table["values"][1][0]
    assert abs(stated - table["values"][0][1]) > 10e-12
    tight = clear.release(cell, corner, "recovery", clock_slew, clear_slew, tolerance=decks.TIGHT)
    print(f"  recovery at CLK {clock_slew * 1e12:g} ps, RESET_B {clear_slew * 1e12:g} ps: {stated * 1e12:.3f} ps written, "
          f"{tight * 1e12:.3f} ps at tight tolerances")
    assert abs(tight - stated) <= TABLE["liberty"]["setup_second_simulation_ps"] * 1e-12


# OpenSTA

def table_value(written, pin, timing_type, kind, x, y):
    arc = next(arc for arc in written["arcs"] if arc["pin"] == pin and arc["timing_type"] == timing_type)
    table = arc["tables"][kind]
    return interpolation.bilinear(np.array(table["index_1"]), np.array(table["index_2"]), np.array(table["values"]), x, y)


def test_opensta_times_the_reset_path(written, tmp_path):
    print("clear: OpenSTA checks recovery and removal on RESET_B and times RESET_B falling to Q falling and Q_N rising")
    script = tmp_path / "reset_path.tcl"
    script.write_text("\n".join([
        f"read_liberty {LIBRARY}",
        f"read_verilog {characterise.ROOT / 'tests' / 'cases' / 'reset_path.v'}",
        "link_design reset_path",
        "create_clock -name clk -period 2 [get_ports clk]",
        "set_clock_transition 0.05 [get_clocks clk]",
        "set_input_delay -clock clk 0.5 [get_ports {d reset_b}]",
        "set_output_delay -clock clk 0.3 [get_ports {q q_n}]",
        "set_input_transition 0.05 [all_inputs]",
        "set_load 0.005 [all_outputs]",
        "set sta_preset_clear_arcs_enabled 1",
        "report_checks -to [get_pins flop/RESET_B] -path_delay max -digits 5",
        "report_checks -to [get_pins flop/RESET_B] -path_delay min -digits 5",
        "report_checks -from [get_ports reset_b] -fall_to [get_ports q] -digits 5",
        "report_checks -from [get_ports reset_b] -rise_to [get_ports q_n] -digits 5",
        "exit", ""]))
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    report = done.stdout

    # Read each library figure of the four reports
    figures = {}
    for line in report.splitlines():
        words = line.split()
        # A recovery time is subtracted from the required time and a removal time added, as setup and hold are
        if line.strip().endswith("library recovery time"):
            figures["recovery"] = -float(words[0]) * 1e-9
        elif line.strip().endswith("library removal time"):
            figures["removal"] = float(words[0]) * 1e-9
        elif words[-1:] == ["(sg13g2_dfrbp_1)"] and words[3] in ("flop/Q", "flop/Q_N"):
            figures[f"{words[3]} {words[2]}"] = float(words[0]) * 1e-9
    print(f"  OpenSTA: {', '.join(f'{name} {value * 1e12:.2f} ps' for name, value in figures.items())}")
    assert set(figures) == {"recovery", "removal", "flop/Q v", "flop/Q_N ^"}, report

    # Compare with the written tables at 50 ps slews and 5 fF
    expected = {"recovery": table_value(written, "RESET_B", "recovery_rising", "rise_constraint", 50e-12, 50e-12),
                "removal": table_value(written, "RESET_B", "removal_rising", "rise_constraint", 50e-12, 50e-12),
                "flop/Q v": table_value(written, "Q", "clear", "cell_fall", 50e-12, 5e-15),
                "flop/Q_N ^": table_value(written, "Q_N", "preset", "cell_rise", 50e-12, 5e-15)}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.01e-12), name


def glitch_deck(cell, corner, peak_share, glitched):
    """A deck whose outputs sit on their rails after a clear, with one output moved part way for 200 ps."""
    stop = 2e-9
    measures, test = clear.undisturbed(cell, corner, "clear", number(stop - 1e-13))
    sources = []
    for name in cell.outputs:
        high = clear.forced_high(cell, name, "clear")
        rest = corner.vdd if high else 0.0
        moved = rest - peak_share * corner.vdd if high else peak_share * corner.vdd
        corners = [(0, rest), (0.8e-9, rest), (0.9e-9, moved), (1.1e-9, moved), (1.2e-9, rest), (stop, rest)]
        if name != glitched:
            corners = [(0, rest), (stop, rest)]
        points = " ".join(f"{number(time)} {number(level)}" for time, level in corners)
        sources.append(f"v{decks.node(name)} {decks.node(name)} 0 pwl({points})")
    return "\n".join([f"removal test of a partial glitch of {peak_share:.2f} of the supply",
                      *sources, ".control", "tran 1p " + number(stop), *measures, f"let ok = {test}", "print ok",
                      ".endc", ".end", ""])


@pytest.mark.parametrize("glitched", ["Q", "Q_N"])
@pytest.mark.parametrize("peak_share, undisturbed", [(0.05, True), (0.15, False), (0.45, False)])
def test_removal_sees_a_partial_glitch(cell, tmp_path, peak_share, undisturbed, glitched):
    print(f"clear: {glitched} leaving its rail by {peak_share:.2f} of the supply is "
          f"{'undisturbed' if undisturbed else 'disturbed'} for removal")
    cell, corner = cell
    deck = tmp_path / "glitch.sp"
    deck.write_text(glitch_deck(cell, corner, peak_share, glitched))
    printed = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path).stdout
    found = [line.split("=")[1].strip() for line in printed.splitlines() if line.strip().startswith("ok =")]
    assert len(found) == 1, printed[-2000:]
    assert (float(found[0]) != 0) == undisturbed
