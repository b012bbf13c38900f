"""Table refinement and the kits' indices"""

import numpy as np
import pytest

from asyncsettle import cells, interpolation, nldm

SLEWS = [10e-12, 100e-12, 1000e-12]
LOADS = [1e-15, 10e-15, 100e-15]
DELAYS = np.array([[200e-12, 260e-12, 700e-12], [230e-12, 300e-12, 760e-12], [500e-12, 640e-12, 1300e-12]])


def tables():
    table = {"index_1": SLEWS, "index_2": LOADS, "values": DELAYS}
    flat = {"index_1": SLEWS, "index_2": LOADS, "values": np.full((3, 3), 20e-12)}
    return {("Q", "cell_rise"): table, ("Q", "rise_transition"): flat}


def centre_with(delay_error):
    slew, load = 550e-12, 55e-15
    stated = interpolation.bilinear(np.array(SLEWS), np.array(LOADS), DELAYS, slew, load)
    return [(None, None, slew, load)], [{("Q", "rise"): (stated + delay_error(stated), 20e-12)}]


def test_midpoint_just_inside_and_past_five_percent():
    print("nldm: a cell centre just inside and just past 5 % of the simulated delay")
    inside = centre_with(lambda stated: 0.0499 / 0.9501 * stated)
    past = centre_with(lambda stated: 0.0501 / 0.9499 * stated)
    assert nldm.midpoint_misses(tables(), *inside) == []
    assert [miss[1] for miss in nldm.midpoint_misses(tables(), *past)] == ["cell_rise"]


def test_midpoint_floor_of_two_picoseconds():
    print("nldm: the 2 ps floor holds where 5 % is smaller")
    flat = tables()
    centres = [(None, None, 550e-12, 55e-15)]
    assert nldm.midpoint_misses(flat, centres, [{("Q", "rise"): (
        interpolation.bilinear(np.array(SLEWS), np.array(LOADS), DELAYS, 550e-12, 55e-15), 21.9e-12)}]) == []
    misses = nldm.midpoint_misses(flat, centres, [{("Q", "rise"): (
        interpolation.bilinear(np.array(SLEWS), np.array(LOADS), DELAYS, 550e-12, 55e-15), 22.1e-12)}])
    assert [miss[1] for miss in misses] == ["rise_transition"]


def test_shipped_index_of_both_kits():
    print("nldm: the kits' CLK-to-Q index is read, index only")
    sky130 = nldm.shipped_index(cells.load("sky130_fd_sc_hd__dfxtp_1"), "Q", "CLK")
    sg13g2 = nldm.shipped_index(cells.load("sg13g2_dfrbp_1"), "Q", "CLK")
    assert sky130[0][0] == pytest.approx(10e-12) and sky130[0][-1] == pytest.approx(1.5e-9)
    assert sky130[1][0] == pytest.approx(0.5e-15) and len(sky130[1]) == 7
    assert sg13g2[0][-1] == pytest.approx(2.5074e-9) and sg13g2[1][-1] == pytest.approx(300e-15)


def test_shipped_index_of_a_missing_arc():
    print("nldm: an arc the kit does not have is an error")
    with pytest.raises(nldm.TableError):
        nldm.shipped_index(cells.load("sky130_fd_sc_hd__dfxtp_1"), "Q", "RESET_B")


def test_lead_keeps_the_first_edge_whole():
    print("nldm: the first data edge ends before the clock ramp starts, for the slowest ramps")
    for clock_slew in (10e-12, 1.5e-9):
        for data_slew in (10e-12, 1.5e-9):
            ahead = nldm.lead(clock_slew, data_slew)
            assert ahead - data_slew / 0.6 / 2 > clock_slew / 0.6 / 2 + 1e-9


def test_refinement_picks_the_axis_that_misses():
    print("nldm: a load interval missing at several slews gets a load point only, a lone miss gets both")
    slews, loads = [1.0, 2.0, 4.0, 8.0], [10.0, 20.0, 40.0]
    row = [(None, None, slew, 15.0) for slew in (1.5, 3.0, 6.0)]
    assert nldm.refinement(slews, loads, row) == (set(), {15.0})
    column = [(None, None, 3.0, load) for load in (15.0, 30.0)]
    assert nldm.refinement(slews, loads, column) == ({3.0}, set())
    assert nldm.refinement(slews, loads, [(None, None, 6.0, 30.0)]) == ({6.0}, {30.0})


def scan_cell():
    return cells.load("sg13g2_sdfbbp_1")


def test_steering_follows_the_scan_function():
    print("nldm: the stored bit follows D, SCD with SCE high, and SCE or its complement with D and SCD apart")
    cell = scan_cell()
    assert [nldm.steering_sense(cell, pin, side) for pin, side in cell.constrained] == [1, 1, 1, -1]
    assert nldm.steering_sense(cells.load("sg13g2_dlhq_1"), "D", {}) == 1


def test_steering_refuses_a_pin_that_does_not_steer():
    print("nldm: SCD with SCE held low steers nothing, so its search is refused")
    with pytest.raises(nldm.TableError, match="does not depend on SCD"):
        nldm.steering_sense(scan_cell(), "SCD", {})


@pytest.mark.parametrize("expression", ["(SCE*SCD", "SCE ^ SCD", "SCE*SCX", "IQ"])
def test_garbled_function_is_refused(expression):
    print(f"nldm: the function {expression!r} is refused, not evaluated")
    cell = scan_cell()
    broken = cells.Cell(**{**cell.__dict__, "liberty": {**cell.liberty, "next_state": expression}})
    with pytest.raises(nldm.TableError):
        nldm.steering_sense(broken, "D", {})


def test_bench_levels_drive_every_other_input():
    print("nldm: a scan bench drives D, SCD, SET_B and RESET_B, and leaves the moving pin to the data source")
    assert nldm.bench_levels(scan_cell(), "SCE", {"D": "0", "SCD": "vdd"}) == {
        "D": "0", "SCD": "vdd", "SET_B": "vdd", "RESET_B": "vdd"}
    assert nldm.bench_levels(scan_cell(), "D", {}) == {"SCE": "0", "SCD": "0", "SET_B": "vdd", "RESET_B": "vdd"}


def test_largest_constraint_in_either_order():
    print("nldm: the written constraint is the larger of two side states, in either order")
    assert nldm.largest([12e-12, 30e-12]) == 30e-12
    assert nldm.largest([30e-12, 12e-12]) == 30e-12
    assert nldm.largest([-40e-12, -25e-12]) == -25e-12
    with pytest.raises(nldm.TableError):
        nldm.largest([])


def test_latch_arcs_take_the_opening_edge():
    print("nldm: a latch's GATE-to-Q arc is the opening edge, a flip-flop's the decision edge")
    assert nldm.clock_arc_edge(cells.load("sky130_fd_sc_hd__dlxtp_1")) == "rise"
    assert nldm.clock_arc_edge(cells.load("sky130_fd_sc_hd__dfxtp_1")) == "rise"


@pytest.mark.parametrize("entry, problem", [('pin = "SCX"', "lacks"), ('pin = "SCD"\nside = {SCE = "1.2"}', "level"),
                                            ('pin = "SCD"\nside = {SCY = "vdd"}', "lacks")])
def test_constrained_entry_is_checked(entry, problem, tmp_path, monkeypatch):
    print(f"nldm: a constrained entry with a wrong {problem.split()[0]} is refused when the cell is loaded")
    text = (cells.CELLS / "sg13g2_sdfbbp_1.toml").read_text()
    text = text.replace('[[constrained]]\npin = "SCD"\nside = {SCE = "vdd"}', f"[[constrained]]\n{entry}", 1)
    (tmp_path / "sg13g2_sdfbbp_1.toml").write_text(text)
    monkeypatch.setattr(cells, "CELLS", tmp_path)
    with pytest.raises(cells.CellError, match=problem):
        cells.load("sg13g2_sdfbbp_1")
