"""Direct-method fit and grid tests"""

import math

import numpy as np
import pytest

from asyncsettle import checks, decks, direct

TD, TAU, TW = 322.7e-12, 69.5e-12, 5.7e-12


def synthetic(offsets):
    return [TD + TAU * math.log(TW / offset) for offset in offsets]


def test_fit_returns_known_constants():
    print("direct: fit of synthetic clock-to-Q returns td, tau and Tw")
    offsets = [10 ** (-15 + step / 8) for step in range(0, 20, 2)]
    intercept, tau = direct.fit(offsets, synthetic(offsets))
    assert tau == pytest.approx(TAU, rel=1e-3)
    assert direct.window_of(intercept, TD, tau) == pytest.approx(TW, rel=1e-3)


def test_hand_calculation_catches_log10():
    print("direct: the two-point hand calculation tells ln from log10")
    first, second = 1e-15, 1e-13
    delays = synthetic([first, second])
    assert checks.hand_tau((first, delays[0]), (second, delays[1])) == pytest.approx(69.5e-12, rel=1e-9)
    assert (delays[0] - delays[1]) / math.log10(second / first) == pytest.approx(2.3026 * 69.5e-12, rel=1e-4)
    assert abs((delays[0] - delays[1]) / math.log10(second / first) / TAU - 1) > 0.05


def test_fit_refuses_too_few_or_bad_points():
    print("direct: a fit of two points, or of a missing delay, is refused")
    with pytest.raises(direct.MethodError):
        direct.fit([1e-15, 1e-14], [1e-9, 9e-10])
    with pytest.raises(direct.MethodError):
        direct.fit([1e-15, 1e-14, 1e-13], [1e-9, float("nan"), 8e-10])
    with pytest.raises(direct.MethodError):
        direct.fit([-1e-15, 1e-14, 1e-13], [1e-9, 9e-10, 8e-10])


def test_grid_has_a_point_beyond_each_end():
    print("direct: the log grid runs 1e-15 s to 1e-11 s at 8 a decade, with one point below")
    offsets = direct.grid_offsets()
    assert offsets[1] == pytest.approx(1e-15) and offsets[-1] == pytest.approx(1e-11)
    assert offsets[0] < 1e-15
    assert len(offsets) == 4 * direct.GRID_PER_DECADE + 2
    assert np.allclose(np.diff(np.log10(offsets)), 1 / direct.GRID_PER_DECADE)


def test_fit_and_unseen_points_do_not_meet():
    print("direct: fitted and unseen grid points are disjoint, and unseen ones sit beyond both ends")
    rows = [{"dt": offset, "captured": True, "delay": value}
            for offset, value in zip(direct.grid_offsets(), synthetic(direct.grid_offsets()))]
    fitted, unseen = direct.split_grid(rows, 1, TW)
    fitted_offsets = {offset for offset, _ in fitted}
    unseen_offsets = {offset for offset, _ in unseen}
    assert not fitted_offsets & unseen_offsets
    assert min(unseen_offsets) < min(fitted_offsets) and max(unseen_offsets) > max(fitted_offsets)
    assert max(fitted_offsets) <= TW / 10
    assert checks.unseen_offsets(min(fitted_offsets), max(fitted_offsets)) == sorted(unseen_offsets)


def test_late_side_is_the_one_that_comes_late():
    print("direct: the fitted side is the one whose last crossing comes late, in either order")
    offsets = direct.grid_offsets()
    late = [{"dt": offset, "captured": True, "delay": value} for offset, value in zip(offsets, synthetic(offsets))]
    glitch = [{"dt": -offset, "captured": False, "delay": 100e-12} for offset in offsets]
    assert direct.late_side(late + glitch, "rise", _Named()) == 1
    assert direct.late_side(glitch + late, "rise", _Named()) == 1
    settled_early = [{"dt": offset, "captured": True, "delay": 100e-12} for offset in offsets]
    returns_late = [{"dt": -offset, "captured": False, "delay": value} for offset, value in zip(offsets, synthetic(offsets))]
    assert direct.late_side(settled_early + returns_late, "fall", _Named()) == -1
    assert direct.late_side(returns_late + settled_early, "fall", _Named()) == -1


def test_late_side_refuses_a_wrong_settlement():
    print("direct: a grid point that settles on the wrong side of s0 stops the edge")
    offsets = direct.grid_offsets()
    rows = [{"dt": offset, "captured": True, "delay": 5e-10} for offset in offsets]
    rows += [{"dt": -offset, "captured": True, "delay": None} for offset in offsets]
    with pytest.raises(direct.MethodError):
        direct.late_side(rows, "rise", _Named())


def test_coarse_stage_ends_wide_of_the_rounding_step():
    print("direct: the coarse bracket ends hundreds of six-digit rounding steps wide")
    low, high = direct.BRACKET
    width = (high - low) / 2 ** direct.COARSE_STEPS
    largest = max(abs(low), abs(high))
    rounding = 10 ** (math.floor(math.log10(largest)) - 5)
    assert width / rounding > 100
    quantum = width / decks.FINE_COUNT
    assert float(f"{decks.FINE_COUNT:.6g}") == decks.FINE_COUNT
    assert quantum < 1e-17


class _Named:
    name = "made-up cell"
    is_latch = False


class _Latch(_Named):
    is_latch = True


def test_short_window_is_lengthened_then_refused(monkeypatch):
    print("direct: a window short of td + 14 tau is lengthened, and refused after the retry count")
    windows = []

    def fake_balance(cell, corner, edge, window, tolerance=None):
        windows.append(window)
        return direct.Balance(4e-11, 1e-18, 10, 11)

    def fake_grid(cell, corner, edge, found, window, tolerance=None):
        offsets = direct.grid_offsets()
        return [{"dt": offset, "captured": True, "delay": value, "delay_50": value - 20e-12}
                for offset, value in zip(offsets, synthetic(offsets))]

    monkeypatch.setattr(direct, "balance", fake_balance)
    monkeypatch.setattr(direct, "grid", fake_grid)
    normal = direct.Normal(TD - 30e-12, TD)
    result = direct.characterise_edge(_Named(), None, "rise", normal, 10e-12)
    assert len(windows) == 2 and windows[1] > windows[0]
    assert result.window >= TD + direct.WINDOW_TAUS * result.tau
    assert result.tau == pytest.approx(TAU, rel=1e-3)
    assert result.tw == pytest.approx(TW, rel=1e-3)

    # The 50 % reading sits 20 ps early and its td 30 ps early, so its window grows by exp(10 ps / tau)
    assert result.td_50 == TD - 30e-12 and result.tau_50 == pytest.approx(TAU, rel=1e-3)
    assert result.tw_50 == pytest.approx(TW * math.exp(10e-12 / TAU), rel=1e-3)
    assert result.band_offset == pytest.approx(20e-12)
    assert result.tw_early is None

    windows.clear()
    monkeypatch.setattr(direct, "WINDOW_RETRIES", 0)
    with pytest.raises(direct.MethodError):
        direct.characterise_edge(_Named(), None, "rise", normal, 10e-12)


def test_latch_td_is_the_transparent_delay_less_s0(monkeypatch):
    print("direct: a latch's td is its transparent D-to-Q delay less s0, at the band and at 50 %")
    found = direct.Balance(4e-11, 1e-18, 10, 11)
    monkeypatch.setattr(direct, "balance", lambda cell, corner, edge, window, tolerance=None: found)
    monkeypatch.setattr(direct, "grid", lambda cell, corner, edge, balance, window, tolerance=None: [
        {"dt": offset, "captured": True, "delay": value, "delay_50": value - 20e-12}
        for offset, value in zip(direct.grid_offsets(), synthetic(direct.grid_offsets()))])
    normal = direct.Normal(TD + found.s0 - 30e-12, TD + found.s0)
    result = direct.characterise_edge(_Latch(), None, "rise", normal, TAU)
    print(f"  transparent {normal.at_band * 1e12:.2f} ps, s0 {found.s0 * 1e12:.2f} ps, td {result.td * 1e12:.2f} ps")
    assert result.td == pytest.approx(TD, abs=1e-18) and result.td_50 == pytest.approx(TD - 30e-12, abs=1e-18)
    assert result.tw == pytest.approx(TW, rel=1e-3)
    flop = direct.characterise_edge(_Named(), None, "rise", normal, TAU)
    assert flop.td == normal.at_band


def test_other_side_is_fitted_with_its_own_tau():
    print("direct: the side that is not fitted gets its own tau and Tw, or none where its runs never leave the band")
    offsets = direct.grid_offsets()
    late = [{"dt": offset, "captured": True, "delay": value, "delay_50": value}
            for offset, value in zip(offsets, synthetic(offsets))]
    other = [{"dt": -offset, "captured": False, "delay": TD + 53e-12 * math.log(9e-12 / offset), "delay_50": None}
             for offset in offsets]
    tau, tw = direct.other_side(late + other, 1, TW, TD)
    assert tau == pytest.approx(53e-12, rel=1e-9) and tw == pytest.approx(9e-12, rel=1e-9)
    tau, tw = direct.other_side(other + late, -1, TW, TD)
    assert tau == pytest.approx(TAU, rel=1e-9) and tw == pytest.approx(TW, rel=1e-9)
    silent = [dict(row, delay=None) for row in other]
    assert direct.other_side(late + silent, 1, TW, TD) == (None, None)
