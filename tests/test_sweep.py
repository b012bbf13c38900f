"""Rational-frequency sweep tests"""

import math
from fractions import Fraction

import numpy as np
import pytest

from asyncsettle import cells, decks, limits, runner, sweep

PERIOD = 2e-9
TD, TAU, TW = 385.56e-12, 69.18e-12, 5.795e-12
CAPACITANCE = 1.8e-15


@pytest.fixture(scope="module")
def entry():
    return sweep.settings()


def lattice_times(s0, spacing_of_tw=0.01):
    """Settling times on the exact lattice of one full sequence, from known td, tau and Tw, without simulation."""
    chosen = sweep.plan(s0, TW, spacing_of_tw, 8, 20, PERIOD)
    times = [TD + TAU * math.log(TW / (lead - s0)) for _, lead in chosen.window if lead > s0]
    return chosen, times


# Position formula

def test_positions_match_a_hand_worked_sequence():
    print("sweep: x_n for Q = 10, P = 1 is 0.05, 0.95, 0.85 and on down to 0.15")
    assert sweep.positions(10, 1) == [Fraction(value, 20) for value in (1, 19, 17, 15, 13, 11, 9, 7, 5, 3)]


def test_positions_with_three_interleaved_sub_sequences():
    print("sweep: x_n for Q = 10, P = 3 is three decreasing sub-sequences a step of 0.3 apart")
    found = sweep.positions(10, 3)
    assert found == [Fraction(value, 20) for value in (3, 17, 11, 5, 19, 13, 7, 1, 15, 9)]
    assert sorted(found) == [Fraction(2 * k + 1, 20) for k in range(10)]
    for first, second in zip(found, found[1:]):
        assert second - first in (Fraction(-3, 10), Fraction(7, 10))


def test_positions_refuse_common_factors_and_edges_on_the_clock():
    print("sweep: P and Q with a common factor, or an even P with an odd Q, are refused")
    with pytest.raises(sweep.SweepError):
        sweep.positions(10, 2)
    with pytest.raises(sweep.SweepError):
        sweep.positions(9, 2)
    with pytest.raises(sweep.SweepError):
        sweep.data_period(PERIOD, 0, 1)


def test_source_times_lead_their_assigned_edges_by_the_computed_positions():
    print("sweep: data edges every Ta lead their assigned clock edges by x_n Tc, rising and falling, P = 1 and 3")
    for p in (1, 3):
        found = sweep.sequence(PERIOD, 10, p, 30)
        assert np.diff(found.data_rise) == pytest.approx(PERIOD * (10 + p) / 10, rel=1e-12)
        assert np.abs(sweep.source_leads(found, "rise") - found.rise_lead).max() < 1e-20
        assert np.abs(sweep.source_leads(found, "fall") - found.fall_lead).max() < 1e-20
        assert found.rise_lead[:10] == pytest.approx([float(x) * PERIOD for x in sweep.positions(10, p)], abs=1e-21)
        units = np.round(found.fall_lead / (PERIOD / 20))
        assert np.all(units % 2 == 1)


def test_data_period_is_tc_times_q_plus_p_over_q():
    print("sweep: Ta = Tc (Q + P) / Q")
    assert sweep.data_period(PERIOD, 10, 1) == pytest.approx(2.2e-9, rel=1e-15)
    assert sweep.data_period(PERIOD, 100, 3) == pytest.approx(2.06e-9, rel=1e-15)


# Jitter generator

def test_fixed_seeds_give_the_same_edges_twice():
    print("sweep: the same seeds give the same jittered edges, other seeds other edges")
    ideal = sweep.sequence(PERIOD, 10, 1, 50)
    first = sweep.jittered(ideal, 10e-12, 10e-12, 1901, 1902)
    second = sweep.jittered(ideal, 10e-12, 10e-12, 1901, 1902)
    third = sweep.jittered(ideal, 10e-12, 10e-12, 1901, 1903)
    assert np.array_equal(first.data_rise, second.data_rise) and np.array_equal(first.clock, second.clock)
    assert not np.array_equal(first.data_rise, third.data_rise)
    assert np.array_equal(first.clock, third.clock)


def test_injected_deviations_are_the_edge_displacements():
    print("sweep: the injected jitter read back by index is each edge's move from its ideal time")
    ideal = sweep.sequence(PERIOD, 10, 1, 2000)
    moved = sweep.jittered(ideal, 10e-12, 10e-12, 1901, 1902)
    assert np.abs(moved.data_rise - ideal.data_rise - moved.data_jitter_rise).max() < 1e-20
    assert np.abs(moved.clock - ideal.clock - moved.clock_jitter).max() < 1e-20
    assert np.std(moved.data_jitter_rise) == pytest.approx(10e-12, rel=0.05)
    lead = moved.clock[moved.rise_clock] - moved.data_rise
    judged = sweep.judge_jitter(lead, moved, {**sweep.settings(), "jitter_samples_per_position": 200})
    assert judged.worst_edge_error < 1e-19
    assert all(result.ratio_to_injected == pytest.approx(1, abs=0.1) for result in judged.positions)


# Judging the positions

def _found_from(sources):
    return {"clock": sources.clock, "rise": sources.data_rise, "fall": sources.data_fall}


def test_position_judgement_just_inside_and_just_past_the_bound(entry):
    print("sweep: a lead 0.99 ps off passes the position check and one 1.01 ps off misses it")
    ideal = sweep.sequence(PERIOD, 10, 1, 10)
    for shift, passes in ((0.99e-12, True), (1.01e-12, False)):
        found = _found_from(ideal)
        found["rise"] = found["rise"].copy()
        found["rise"][3] += shift
        result = sweep.judge_positions(found, ideal, entry)
        assert result.worst_error == pytest.approx(shift, rel=1e-6)
        assert result.passed is passes


def test_position_judgement_takes_the_worst_of_both_directions(entry):
    print("sweep: the worst lead error is found whether the rising or the falling edge is further off")
    ideal = sweep.sequence(PERIOD, 10, 1, 10)
    for rise_shift, fall_shift in ((0.3e-12, 0.6e-12), (0.6e-12, 0.3e-12)):
        found = _found_from(ideal)
        found["rise"] = found["rise"] + np.where(np.arange(10) == 2, rise_shift, 0)
        found["fall"] = found["fall"] + np.where(np.arange(10) == 5, fall_shift, 0)
        assert sweep.judge_positions(found, ideal, entry).worst_error == pytest.approx(0.6e-12, rel=1e-6)


def test_position_judgement_counts_distinct_values(entry):
    print("sweep: two leads merged into one value fail the count of distinct values")
    ideal = sweep.sequence(PERIOD, 10, 1, 10)
    found = _found_from(ideal)
    found["rise"] = found["rise"].copy()
    found["rise"][1] = found["rise"][2] + found["clock"][2] - found["clock"][3]
    result = sweep.judge_positions(found, ideal, entry)
    assert result.distinct == 9 and not result.passed


def test_jitter_judgement_just_inside_and_just_past_its_bounds(entry):
    print("sweep: spreads 9.9 % over and under the injected pass and 10.1 % miss; an edge 0.099 ps off passes and 0.101 ps misses")
    table = {**entry, "jitter_samples_per_position": 200}
    moved = sweep.jittered(sweep.sequence(PERIOD, 10, 1, 2000), 10e-12, 10e-12, 1901, 1902)
    ideal_lead = moved.clock[moved.rise_clock] - moved.data_rise
    position = moved.rise_lead == moved.rise_lead[0]
    first = sweep.judge_jitter(ideal_lead, moved, table).positions[0].ratio_to_injected
    for target, passes in ((1.099, True), (1.101, False), (0.901, True), (0.899, False)):
        lead = ideal_lead.copy()
        mean = lead[position].mean()
        lead[position] = mean + (lead[position] - mean) * target / first
        result = sweep.judge_jitter(lead, moved, table).positions
        assert result[0].ratio_to_injected == pytest.approx(target, rel=1e-9)
        assert [item.passed for item in result].count(False) == (0 if passes else 1)
    for shift, passes in ((0.099e-12, True), (0.101e-12, False)):
        lead = ideal_lead.copy()
        lead[7] += shift
        assert sweep.judge_jitter(lead, moved, table).edge_passed is passes


def test_jitter_judgement_refuses_a_short_position(entry):
    print("sweep: a position with fewer samples than specified is refused")
    moved = sweep.jittered(sweep.sequence(PERIOD, 10, 1, 1999), 10e-12, 10e-12, 1901, 1902)
    with pytest.raises(sweep.SweepError):
        sweep.judge_jitter(moved.clock[moved.rise_clock] - moved.data_rise, moved, entry)


# Waveform reading

def test_crossings_interpolate_inside_and_in_the_last_interval():
    print("sweep: a crossing between points and one in the last interval are interpolated on the straight line")
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    voltage = np.array([0.0, 0.2, 1.0, 0.8, 0.0])
    assert sweep.crossings(time, voltage, 0.6, True) == pytest.approx([1.5])
    assert sweep.crossings(time, voltage, 0.6, False) == pytest.approx([3.25])
    assert sweep.crossings(time, voltage, 0.1, False) == pytest.approx([3.875])


def test_garbled_or_short_waveform_files_are_refused():
    print("sweep: a waveform file with text, a short row, unequal time columns or one point is refused")
    for text in ("0 0 0 0\n1 0.5 1 nan-ish\n", "0 0 0 0\n1 0 1\n", "0 0 0 0\n1 0 1.5 0\n", "0 0 0 0\n", ""):
        with pytest.raises(sweep.SweepError):
            sweep.waveforms(text)
    time, clock, data = sweep.waveforms("0 0 0 1.2\n1e-9 1.2 1e-9 0\n")
    assert list(time) == [0, 1e-9] and list(clock) == [0, 1.2] and list(data) == [1.2, 0]


def test_attached_file_missing_or_cut_is_refused():
    print("runner: a file missing from a log, or without its end line, is refused")
    log = "ngspice output\n@file edges.txt\n1 2 3 4\n@endfile\n"
    assert runner.attached(log, "edges.txt") == "1 2 3 4\n"
    with pytest.raises(runner.SimulationError):
        runner.attached(log, "other.txt")
    with pytest.raises(runner.SimulationError):
        runner.attached("ngspice output\n@file edges.txt\n1 2 3 4\n", "edges.txt")


def test_pwl_refuses_edges_closer_than_a_ramp():
    print("sweep: two edges closer than one ramp, or two rising edges in a row, are refused")
    with pytest.raises(sweep.SweepError):
        sweep.pwl([1e-9], [1.05e-9], 83e-12, 1.8)
    with pytest.raises(sweep.SweepError):
        sweep.pwl([1e-9, 2e-9], [], 83e-12, 1.8)
    text = sweep.pwl([1e-9], [2e-9], 1e-10, 1.8)
    assert "9.5e-10 0.0" in text and "1.05e-09 1.8" in text


def test_settings_missing_a_key_are_refused():
    print("sweep: a [sweep] table without a key, or no table, is refused")
    table = limits.load()
    del table["sweep"]["jitter_seed_data"]
    with pytest.raises(sweep.SweepError, match="jitter_seed_data"):
        sweep.settings(table)
    with pytest.raises(sweep.SweepError):
        sweep.settings({"point": {}})


# Histogram estimator

@pytest.mark.parametrize("s0", [43.476e-12, 43.5e-12, 101.146e-12])
def test_estimator_returns_known_constants_on_the_exact_lattice(entry, s0):
    print(f"sweep: settling times on the exact lattice with s0 {s0 * 1e12:.3f} ps give tau and Tw within "
          f"{entry['estimator_error_pct']} %")
    chosen, times = lattice_times(s0)
    bound = entry["estimator_error_pct"] / 100
    for start in sweep.STARTS:
        fit = sweep.histogram_fit(times, 0, TD, chosen.q, PERIOD, start * TAU)
        assert abs(fit.tau / TAU - 1) < bound and abs(fit.tw / TW - 1) < bound


def test_estimator_normalises_by_q_not_by_the_simulated_cycles(entry):
    print("sweep: Tw normalised by the simulated cycles instead of Q would be Q / n times too large")
    chosen, times = lattice_times(43.476e-12)
    right = sweep.histogram_fit(times, 0, TD, chosen.q, PERIOD, TAU)
    wrong = sweep.histogram_fit(times, 0, TD, len(chosen.window), PERIOD, TAU)
    assert right.tw == pytest.approx(TW, rel=entry["estimator_error_pct"] / 100)
    assert wrong.tw / TW == pytest.approx(chosen.q / len(chosen.window), rel=0.02)
    assert wrong.tw / TW > 20


def test_estimator_counts_cycles_still_in_the_band_as_the_latest(entry):
    print("sweep: the two latest cycles reported as still inside the band leave the fit unchanged")
    chosen, times = lattice_times(43.476e-12)
    ordered = sorted(times, reverse=True)
    full = sweep.histogram_fit(ordered, 0, TD, chosen.q, PERIOD, TAU)
    censored = sweep.histogram_fit(ordered[2:], 2, TD, chosen.q, PERIOD, TAU)
    assert censored.tau == pytest.approx(full.tau, rel=1e-3) and censored.tw == pytest.approx(full.tw, rel=1e-3)


def test_estimator_refuses_too_few_or_bad_times():
    print("sweep: a fit with fewer than four times past the start, a non-finite time or a negative count is refused")
    chosen, times = lattice_times(43.476e-12, spacing_of_tw=0.2)
    with pytest.raises(sweep.SweepError, match="four"):
        sweep.histogram_fit(times, 0, TD, chosen.q, PERIOD, 2.3 * TAU)
    with pytest.raises(sweep.SweepError):
        sweep.histogram_fit([*times, float("inf")], 0, TD, chosen.q, PERIOD, TAU)
    with pytest.raises(sweep.SweepError):
        sweep.histogram_fit(times, -1, TD, chosen.q, PERIOD, TAU)


def test_estimator_start_just_inside_and_past_a_time():
    print("sweep: a settling time exactly at the start is fitted, one a hair earlier is not")
    chosen, times = lattice_times(43.476e-12)
    ordered = sorted(times, reverse=True)
    start = ordered[10] - TD
    assert sweep.histogram_fit(times, 0, TD, chosen.q, PERIOD, start).fitted == 10
    assert sweep.histogram_fit(times, 0, TD, chosen.q, PERIOD, start * (1 + 1e-9)).fitted == 9


# Plan of the histogram runs

def test_plan_spacing_window_and_far_sample(entry):
    print("sweep: Q puts Tc / Q below 0.01 Tw, the window holds every cycle within 8 Tw of s0, and 20 far ones are spread")
    s0 = 43.476e-12
    chosen = sweep.plan(s0, TW, 0.01, 8, 20, PERIOD)
    assert chosen.spacing < 0.01 * TW and PERIOD / (chosen.q - 1) >= 0.01 * TW
    assert all(abs(lead - s0) <= 8 * TW for _, lead in chosen.window)
    assert len(chosen.window) in (1600, 1601)
    assert len(chosen.far) == 20 and len({index for index, _ in chosen.far}) == 20
    assert all(0 < lead < PERIOD and abs(lead - s0) > 8 * TW for _, lead in chosen.far)
    assert min(lead for _, lead in chosen.far) < 0.1 * PERIOD and max(lead for _, lead in chosen.far) > 0.9 * PERIOD


def test_plan_wraps_leads_after_the_decision_edge():
    print("sweep: a window reaching below zero lead holds data edges that follow the decision edge")
    chosen = sweep.plan(10e-12, 20e-12, 0.05, 8, 20, PERIOD)
    negative = [lead for _, lead in chosen.window if lead < 0]
    assert negative and min(negative) >= 10e-12 - 8 * 20e-12


def test_offset_parameters_keep_every_digit():
    print("sweep: a lead split into a six-digit part and its remainder sums back within 1e-24 s")
    for lead in (4.3476123456789e-11, -1.23456789012e-10, 1.999e-9):
        parameters = sweep.offset_parameters(lead)
        assert len(parameters["sc"].replace("-", "").replace(".", "").split("e")[0].rstrip("0")) <= 6
        assert abs(float(parameters["sc"]) + float(parameters["dt"]) - lead) < 1e-24


def test_lattice_balance_splits_the_window_in_either_order():
    print("sweep: s0 lies halfway between the last miss and the first capture, given in either order; overlap fails")
    assert sweep.lattice_balance([3e-12, 2e-12], [1e-12, -1e-12], "test") == pytest.approx(1.5e-12)
    assert sweep.lattice_balance([2e-12, 3e-12], [-1e-12, 1e-12], "test") == pytest.approx(1.5e-12)
    with pytest.raises(sweep.SweepError, match="split"):
        sweep.lattice_balance([2e-12, 0.5e-12], [1e-12], "test")
    with pytest.raises(sweep.SweepError):
        sweep.lattice_balance([], [1e-12], "test")
    with pytest.raises(sweep.SweepError):
        sweep.lattice_balance([1e-12], [], "test")


def test_a_deck_stopped_with_a_tiny_step_runs_again_at_the_retry_step(monkeypatch):
    print("sweep: a deck stopped with a time step too small runs again at the retry step; other failures still stop it")
    calls = []

    def fake(cell, corner, setting, edge, chunk, name):
        calls.append((name, setting.tolerance.max_step))
        if setting.tolerance == decks.DIRECT and "tiny" in name:
            raise runner.SimulationError(f"ngspice failed on {name}: doAnalyses: TRAN:  Timestep too small")
        if "other" in name or name == "deck-twice-retry":
            raise runner.SimulationError(f"ngspice failed on {name}: Timestep too small" if "twice" in name else "singular matrix")
        if name == "deck-twice":
            raise runner.SimulationError("Timestep too small")
        return [(index, lead, {"label": str(index)}) for index, lead in chunk], 2e-9

    monkeypatch.setattr(sweep, "_cycles", fake)
    setting = sweep.SweepSetting(50e-12, 50e-12, 5e-15, PERIOD, 1e-9, decks.DIRECT, period=PERIOD)
    chunk = [(1, 1e-12), (2, 2e-12), (3, 3e-12)]
    (rows, edge_time), again = sweep._chunk_job(None, None, setting, "rise", chunk, "deck-tiny")
    assert [row[0] for row in rows] == [1, 2, 3] and again == 3
    assert calls == [("deck-tiny", decks.DIRECT.max_step), ("deck-tiny-retry", sweep.RETRY.max_step)]
    assert sweep._chunk_job(None, None, setting, "rise", chunk, "deck-fine")[1] == 0
    with pytest.raises(runner.SimulationError, match="singular"):
        sweep._chunk_job(None, None, setting, "rise", chunk, "deck-other")
    with pytest.raises(runner.SimulationError, match="deck-twice-retry"):
        sweep._chunk_job(None, None, setting, "rise", chunk, "deck-twice")
    assert sweep.RETRY.reltol == decks.DIRECT.reltol
    assert sweep.RETRY.max_step / decks.DIRECT.max_step == pytest.approx(1 - 2e-5, rel=1e-6)


# Far cycles

def test_far_judgement_takes_the_worst_in_either_order():
    print("sweep: the latest far cycle is found in either order, and 0.5 tau is a miss")
    assert sweep.far_judgement([(10e-12, 1), (30e-12, 2)], 100e-12) == (pytest.approx(0.3), True, 2)
    assert sweep.far_judgement([(30e-12, 2), (10e-12, 1)], 100e-12) == (pytest.approx(0.3), True, 2)
    assert sweep.far_judgement([(49.9e-12, 1)], 100e-12)[1] is True
    assert sweep.far_judgement([(50e-12, 1)], 100e-12)[1] is False
    with pytest.raises(sweep.SweepError):
        sweep.far_judgement([], 100e-12)


def test_latch_far_cycle_is_held_to_the_later_of_its_two_paths():
    print("sweep: a latch's far cycle is held to the later of data plus its transparent delay and opening plus its own")
    latch, flop = cells.load("sky130_fd_sc_hd__dlxtp_1"), cells.load("sky130_fd_sc_hd__dfxtp_1")
    setting = sweep.SweepSetting(50e-12, 50e-12, 5e-15, PERIOD, 1e-9, period=PERIOD)
    edge = setting.times()[2]
    found = sweep.References(decision=385e-12, transparent=278.4e-12, opening=323.0e-12)
    opening = edge - PERIOD / 2
    assert sweep.expected_settling(latch, setting, 0.3e-9, edge, found) == pytest.approx(edge - 0.3e-9 + 278.4e-12)
    assert sweep.expected_settling(latch, setting, 0.9825e-9, edge, found) == pytest.approx(opening + 323.0e-12)
    assert sweep.expected_settling(latch, setting, 0.95e-9, edge, found) == pytest.approx(edge - 0.95e-9 + 278.4e-12)
    assert sweep.expected_settling(latch, setting, 1.7e-9, edge, found) == pytest.approx(opening + 323.0e-12)
    assert sweep.expected_settling(flop, setting, 1.7e-9, edge, found) == pytest.approx(edge + 385e-12)
    assert sweep.event_time(latch, setting, 0.3e-9, edge) == pytest.approx(edge - 0.3e-9)
    assert sweep.event_time(latch, setting, 1.7e-9, edge) == pytest.approx(opening)
    assert sweep.event_time(flop, setting, 1.7e-9, edge) == edge


def test_sweep_bench_clock_runs_at_the_period():
    print("sweep: the bench's setting edge, other edge and decision edge lie Tc / 2 apart")
    setting = sweep.SweepSetting(50e-12, 50e-12, 5e-15, PERIOD, 1e-9, period=PERIOD)
    first, other, edge, stop = setting.times()
    assert other - first == pytest.approx(PERIOD / 2) and edge - first == pytest.approx(PERIOD)
    assert stop - edge == pytest.approx(1e-9) and first > setting.clock_ramp


# Sources in ngspice

def test_position_check_in_ngspice_passes_and_catches_a_drift(monkeypatch, entry):
    print("sweep: the position deck passes on ideal sources and misses when Ta drifts by 0.001 Tc / Q a cycle")
    cell = cells.load("sky130_fd_sc_hd__dfxtp_1")
    corner = cell.kit.corner("tt")
    capacitance = {cell.data: CAPACITANCE, cell.clock: CAPACITANCE}
    result = sweep.position_check(cell, corner, 10, capacitance=capacitance)
    assert result.passed and result.worst_error < 1e-15 and result.distinct == 10
    right = sweep.data_period
    monkeypatch.setattr(sweep, "data_period", lambda period, q, p: right(period, q, p) * (1 + 0.001 / (q + p)))
    drifted = sweep.position_check(cell, corner, 10, capacitance=capacitance)
    assert not drifted.passed and drifted.worst_error > 1e-12


def test_jitter_check_in_ngspice_reads_back_the_injected_jitter(entry):
    print("sweep: the jitter deck's edges equal their ideal times plus the injected jitter within 0.1 ps")
    cell = cells.load("sky130_fd_sc_hd__dfxtp_1")
    result = sweep.jitter_check(cell, cell.kit.corner("tt"), capacitance={cell.data: CAPACITANCE, cell.clock: CAPACITANCE})
    assert result.edge_passed and result.worst_edge_error < 1e-15
    assert len(result.positions) == entry["jitter_q"]
    for item in result.positions:
        print(f"  position {item.position}: spread {item.spread * 1e12:.3f} ps, injected {item.injected * 1e12:.3f} ps")


# Report

def _edge_result(far_worst=0.1, side=1):
    fit = sweep.Fit(68e-12, 6.1e-12, 0.9, TAU, 36, 1e-13)
    return sweep.EdgeSweep("sky130_fd_sc_hd__dfxtp_1", "rise", 34513, PERIOD / 34513, 1600, 20, 800, 0, 43.46e-12,
                           385.42e-12, {1.0: fit, 2.3: "only 3 settling times"}, far_worst, far_worst < 0.5, 982.5e-12,
                           [4e-10] * 5, {"tau": TAU, "tw": TW, "s0": 43.476e-12, "td": 385.56e-12, "side": side,
                                         "tau_capture": TAU, "tw_capture": TW}, 1)


def test_report_gives_every_section_and_lists_misses(tmp_path):
    print("sweep: the report names its run, gives positions, jitter and both fits, and lists a far-cycle miss")
    from asyncsettle import study
    table = limits.load()
    ideal = sweep.sequence(PERIOD, 10, 1, 10)
    positions = sweep.judge_positions({"clock": ideal.clock, "rise": ideal.data_rise, "fall": ideal.data_fall}, ideal,
                                      sweep.settings(table))
    moved = sweep.jittered(sweep.sequence(PERIOD, 10, 1, 2000), 10e-12, 10e-12, 1901, 1902)
    jitter = sweep.judge_jitter(moved.clock[moved.rise_clock] - moved.data_rise, moved, sweep.settings(table))
    sources = [study.CellSources("sky130_fd_sc_hd__dfxtp_1", [positions], jitter)]
    for far_worst, misses in ((0.1, 0), (0.6, 1)):
        outcome = study.Outcome(sources, [_edge_result(far_worst)], [])
        assert len(outcome.misses) == misses
        path = tmp_path / "sweep.md"
        study.write_report(path, outcome, "asyncsettle sweep test", None, table, False)
        text = path.read_text()
        assert text.startswith("Made by 'asyncsettle sweep test' on ")
        for heading in ("## Positions, ideal sources", "## Jitter", "## Settling-time histograms", "## Misses and failures"):
            assert heading in text
        assert "| sky130_fd_sc_hd__dfxtp_1 | rise | 68.00 | 69.18 | -1.7 | 6.100 | 5.795 | +5.3 | 0.900 | 0.10 |" in text
        assert "too few cycles" in text
        assert ("MISS" in text.split("## Settling-time histograms")[1]) is (misses == 1)
