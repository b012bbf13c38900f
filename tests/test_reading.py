"""Band reading of written waveforms"""

import math

import pytest

from asyncsettle import cells, decks, direct, runner
from asyncsettle.decks import number

VDD = 1.8
EDGE = 100e-12
STOP = 1.6e-9
TAU, TW = 70e-12, 5.7e-12


def read_waveforms(waveforms, name):
    """Readings of PWL outputs, one per list of (time after the edge, share of the supply), through the method's measures."""
    pins = [f"q{at}" for at in range(len(waveforms))]
    lines = [f"* written waveforms {name}", f".param vdd={VDD}"]
    for pin, points in zip(pins, waveforms):
        pwl = " ".join(f"{number(EDGE + time)} {number(VDD * share)}" for time, share in points)
        lines += [f"v{pin} {pin} 0 pwl(0 {number(VDD * points[0][1])} {pwl})", decks.mark_line(pin)]
    measures, names = direct.reading_measures(pins, STOP, VDD)
    lines += [".control", "set noaskquit", decks.tran_line(decks.PRODUCTION, STOP), *measures,
              'echo "@record waveforms"', f"print {names}", 'echo "@end"', "quit", ".endc", ".end", ""]
    kit = cells.load("sky130_fd_sc_hd__dfxtp_1").kit
    record = runner.records(runner.run(kit, "\n".join(lines), f"reading-{name}"))[0]
    return [direct.read(record, pin, VDD, EDGE) for pin in pins]


def drifting(offset):
    """Drifts to 60 % over 400 ps, undecided, then resolves at 450 ps + tau ln(1 ps / dt) in 60 ps."""
    resolve = 450e-12 + TAU * math.log(1e-12 / offset)
    return [(0, 0), (400e-12, 0.6), (resolve, 0.6), (resolve + 60e-12, 1.0)]


def test_band_reading_follows_tau_where_50_percent_does_not():
    print("reading: an output that drifts through 50 % before it decides, read at the band and at 50 %")
    offsets = [10 ** (-15 + step / 4) for step in range(0, 13)]
    readings = read_waveforms([drifting(offset) for offset in offsets], "drift")
    assert all(reading.ends == "high" for reading in readings)
    _, tau_band = direct.fit(offsets, [reading.at_band for reading in readings])
    _, tau_50 = direct.fit(offsets, [reading.at_50 for reading in readings])
    print(f"  tau {tau_band * 1e12:.3f} ps at the band, {tau_50 * 1e12:.3f} ps at 50 %, {TAU * 1e12:g} ps written")
    assert tau_band == pytest.approx(TAU, rel=1e-3)
    assert abs(tau_50) < 0.01 * TAU


def test_band_exit_against_a_hand_calculation():
    print("reading: one rising and one falling output against the crossing times worked by hand")
    rising = [(0, 0), (100e-12, 0), (200e-12, 1.0)]
    falling = [(0, 1.0), (100e-12, 1.0), (300e-12, 0)]
    up, down = read_waveforms([rising, falling], "hand")

    # 90 % of a 100 ps rise from 100 ps, and 10 % of a 200 ps fall from 100 ps
    assert up.ends == "high" and up.at_band == pytest.approx(190e-12, abs=0.1e-12)
    assert down.ends == "low" and down.at_band == pytest.approx(280e-12, abs=0.1e-12)
    assert up.at_50 == pytest.approx(150e-12, abs=0.1e-12)
    assert down.at_50 == pytest.approx(200e-12, abs=0.1e-12)


def test_output_that_starts_inside_the_band():
    print("reading: an output that starts inside the band is read where it last leaves it")
    starts_inside = [(0, 0.45), (200e-12, 0.45), (300e-12, 1.0)]
    reading, = read_waveforms([starts_inside], "inside")
    assert reading.ends == "high"
    assert reading.at_band == pytest.approx(200e-12 + 100e-12 * 0.45 / 0.55, abs=0.1e-12)


def test_overshoot_is_not_a_second_exit():
    print("reading: an output that overshoots the rail and comes back is read at its one exit, both senses")
    over = [(0, 0), (100e-12, 0), (150e-12, 1.1), (250e-12, 1.0)]
    under = [(0, 1.0), (100e-12, 1.0), (150e-12, -0.1), (250e-12, 0)]
    up, down = read_waveforms([over, under], "overshoot")
    assert up.ends == "high" and up.at_band == pytest.approx(100e-12 + 50e-12 * 0.9 / 1.1, abs=0.1e-12)
    assert down.ends == "low" and down.at_band == pytest.approx(100e-12 + 50e-12 * 0.9 / 1.1, abs=0.1e-12)


def test_output_ringing_back_into_the_band_is_read_at_its_last_exit():
    print("reading: an output that falls back into the band and leaves it again is read at the second exit")
    rings = [(0, 0), (100e-12, 0), (150e-12, 1.0), (200e-12, 0.8), (250e-12, 1.0)]
    reading, = read_waveforms([rings], "ring")
    assert reading.at_band == pytest.approx(200e-12 + 50e-12 * 0.5, abs=0.1e-12)


def test_band_exit_after_the_window_fails():
    print("reading: an output still inside the band at the window's end fails the run")
    late = [(0, 0), (400e-12, 0.6), (STOP - EDGE + 100e-12, 0.6), (STOP - EDGE + 200e-12, 1.0)]
    reading, = read_waveforms([late], "late")
    assert reading.ends == "inside" and reading.at_band is None
    with pytest.raises(direct.MethodError):
        direct.captured(reading, "rise", "written waveform")


def test_output_that_never_leaves_has_no_exit():
    print("reading: an early-side output that stays below 10 % has no band exit")
    stays = [(0, 0), (200e-12, 0.05), (300e-12, 0)]
    reading, = read_waveforms([stays], "stays")
    assert reading.ends == "low" and reading.at_band is None
    assert not direct.captured(reading, "rise", "written waveform")


@pytest.mark.parametrize("drop", ["end_q", "high_q", "low_q", "mid_q"])
def test_record_without_a_measure_fails(drop):
    print(f"reading: a record without {drop} is refused")
    record = {"label": "x", "end_q": 1.8, "mid_q": 2e-10, "low_q": 1.9e-10, "high_q": 2.1e-10}
    record.pop(drop)
    with pytest.raises(runner.SimulationError):
        direct.read(record, "Q", VDD, EDGE)


def test_level_just_past_each_band_edge():
    print("reading: a level just inside and just past each band edge")
    record = {"label": "x", "mid_q": 2e-10, "low_q": 1.9e-10, "high_q": 2.1e-10}
    for level, ends in ((0.9 * VDD + 1e-6, "high"), (0.9 * VDD - 1e-6, "inside"),
                        (0.1 * VDD - 1e-6, "low"), (0.1 * VDD + 1e-6, "inside")):
        assert direct.read(record | {"end_q": level}, "Q", VDD, 0).ends == ends


# Early side

def _late_rows(offsets, td):
    return [{"dt": offset, "captured": True, "delay": td + TAU * math.log(TW / offset), "delay_50": None}
            for offset in offsets]


def test_early_side_resolving_like_the_late_side_gets_the_same_window():
    print("reading: an early side that resolves exactly like the late side gets the late side's window")
    td = 350e-12
    offsets = [10 ** (-15 + step / 4) for step in range(0, 9)]
    late = _late_rows(offsets, td)
    early = [{**row, "dt": -row["dt"], "captured": False} for row in late]
    intercept, tau = direct.fit(offsets, [row["delay"] for row in late])
    assert direct.window_of(intercept, td, tau) == pytest.approx(TW, rel=1e-9)
    assert direct.early_window(late + early, -1, offsets, tau, td) == pytest.approx(TW, rel=1e-9)
    assert direct.early_window(early + late, -1, offsets, tau, td) == pytest.approx(TW, rel=1e-9)

    # Referenced to a 10 % point 80 ps ahead of td, the window would grow by exp(80 ps / tau)
    own = direct.early_window(late + early, -1, offsets, tau, td - 80e-12)
    assert own / TW == pytest.approx(math.exp(80e-12 / TAU), rel=1e-9)


def test_early_side_needs_three_late_returns():
    print("reading: the early window needs three returns after td, and is none with two")
    td = 350e-12
    offsets = [10 ** (-15 + step / 4) for step in range(0, 9)]
    early = [{**row, "dt": -row["dt"], "captured": False} for row in _late_rows(offsets, td)]
    for row in early[3:]:
        row["delay"] = None
    assert direct.early_window(early, -1, offsets, TAU, td) is not None
    early[2]["delay"] = td - 1e-12
    assert direct.early_window(early, -1, offsets, TAU, td) is None
    assert direct.early_window([], -1, offsets, TAU, td) is None


def test_band_offset_is_the_median_in_any_order():
    print("reading: c is the median of band less 50 % over the fitted runs, whatever their order")
    band = [(1e-15, 500e-12), (1e-14, 440e-12), (1e-13, 370e-12)]
    mid = [(1e-15, 470e-12), (1e-14, 400e-12), (1e-13, 350e-12)]
    assert direct.band_offset(band, mid) == pytest.approx(30e-12)
    assert direct.band_offset(band[::-1], mid[::-1]) == pytest.approx(30e-12)
