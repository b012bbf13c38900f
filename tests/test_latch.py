"""Latch and scan benches against second simulations"""

import pytest

from asyncsettle import cells, characterise, decks, direct, limits, liberty, nldm, runner
from asyncsettle.decks import Setting, node, number

LATCH = "sky130_fd_sc_hd__dlxtp_1"
SCAN = "sg13g2_sdfbbp_1"
TABLE = limits.load()


def load(name):
    cell = cells.load(name)
    return cell, cell.kit.corner(next(iter(cell.kit.corners)))


def written(cell, corner):
    return liberty.read(characterise.library_path(cell, corner))


def latch_model():
    """The latch, its corner, the measurement point and the attributes of its committed library."""
    cell, corner = load(LATCH)
    return cell, corner, limits.point(), written(cell, corner)["attributes"]


def measured(cell, corner, setting, points, measures, name, **deck_options):
    """Run points (label, parameters) on a bench and return each record of the given measure lines."""
    tran, _ = decks.transient(setting)
    names = " ".join(line.split()[2] for line in measures)
    control = []
    for label, parameters in points:
        control += [f"alterparam {key} = {value}" for key, value in parameters.items()]
        control += ["reset", tran, *measures, f'echo "@record {label}"', f"print {names}", 'echo "@end"', "destroy all"]
    deck = decks.flop_deck(cell, corner, setting, "\n".join(control), f"second simulation of {cell.name}", **deck_options)
    found = runner.records(runner.run(cell.kit, deck, f"{cell.name}-{name}"))
    assert [record["label"] for record in found] == [label for label, _ in points]
    return {record["label"]: record for record in found}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_latch_holds_through_the_window(extracted, edge):
    print(f"latch: {LATCH} stores the old level, closes its gate and holds the new one through the window, data {edge}")
    cell, corner, (clock_slew, data_slew, load_farads), model = latch_model()
    setting = Setting(clock_slew, data_slew, load_farads, direct.NORMAL_OFFSET, model[f"metastability_window_{edge}"],
                      decks.DIRECT)
    first_rise, first_fall, gate_edge, stop = setting.times()
    data_edge = gate_edge - direct.NORMAL_OFFSET
    held = 300e-12
    q = node(cell.outputs[0])
    measures = [
        f"meas tran before find v({q}) at={number(data_edge - setting.data_ramp)}",
        f"meas tran gate_open find v(gate) at={number(data_edge)}",
        f"meas tran gate_high max v(gate) from={number(gate_edge + setting.clock_ramp / 2)} to={number(stop)}",
        f"meas tran q_low min v({q}) from={number(gate_edge + held + setting.data_ramp)} to={number(stop)}",
        f"meas tran q_high max v({q}) from={number(gate_edge + held + setting.data_ramp)} to={number(stop)}",
    ]

    # Take the data back 300 ps after the gate closes, which a reopened gate would pass to Q
    parameters = {"sc": number(direct.NORMAL_OFFSET), "sk": "0", "fq": "0", "dt": "0", "hold": number(held),
                  **direct.data_levels(corner, edge)}
    record = measured(cell, corner, setting, [("hold", parameters)], measures, f"hold-{edge}")["hold"]
    stored_high = edge == "fall"
    print(f"  Q {record['before']:.3f} V before the data edge, gate {record['gate_open']:.3f} V at it and at most "
          f"{record['gate_high']:.3f} V after closing, Q from {record['q_low']:.3f} V to {record['q_high']:.3f} V "
          f"through the window")
    assert (record["before"] > 0.9 * corner.vdd) == stored_high and (record["before"] < 0.1 * corner.vdd) != stored_high
    assert record["gate_open"] > 0.9 * corner.vdd
    assert record["gate_high"] < 0.1 * corner.vdd
    if edge == "rise":
        assert record["q_low"] > 0.9 * corner.vdd
    else:
        assert record["q_high"] < 0.1 * corner.vdd


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_latch_td_by_hand(extracted, edge):
    print(f"latch: td of {LATCH}, data {edge}, as the transparent D-to-Q delay of a separate run less s0")
    cell, corner, (clock_slew, data_slew, load_farads), model = latch_model()
    s0, td = model[f"metastability_balance_{edge}"], model[f"metastability_td_{edge}"]

    # Move the data 3 ns before the gate closes, three times the method's lead, and read its band exit directly
    lead = 3 * direct.NORMAL_OFFSET
    setting = Setting(clock_slew, data_slew, load_farads, lead, 1e-9, decks.DIRECT)
    data_edge = setting.times()[2] - lead
    band = direct.BAND[1] if edge == "rise" else direct.BAND[0]
    q = node(cell.outputs[0])
    measures = [f"meas tran crossing when v({q})={number(band * corner.vdd)} {edge}=1"]
    parameters = {"sc": number(lead), "sk": "0", "fq": "0", "dt": "0", **direct.data_levels(corner, edge)}
    record = measured(cell, corner, setting, [("open", parameters)], measures, f"transparent-{edge}")["open"]
    transparent = record["crossing"] - data_edge

    # Confirm s0 with a capture just past it and none just before it
    playback = Setting(clock_slew, data_slew, load_farads, direct.BRACKET[1], model[f"metastability_window_{edge}"],
                       decks.DIRECT)
    tran, stop = decks.transient(playback)
    ends = [f"meas tran settled find v({q}) at={number(stop - 1e-13)}"]
    points = [(label, {"sc": number(s0 + offset), "sk": "0", "fq": "0", "dt": "0", **direct.data_levels(corner, edge)})
              for label, offset in (("above", 1e-12), ("below", -1e-12))]
    found = measured(cell, corner, playback, points, ends, f"s0-{edge}")
    new_high = edge == "rise"
    assert (found["above"]["settled"] > corner.vdd / 2) == new_high
    assert (found["below"]["settled"] > corner.vdd / 2) != new_high

    hand = transparent - s0
    print(f"  transparent D-to-Q {transparent * 1e12:.2f} ps less s0 {s0 * 1e12:.3f} ps is {hand * 1e12:.2f} ps, "
          f"written td {td * 1e12:.2f} ps")
    assert hand == pytest.approx(td, abs=0.5e-12)


def test_scan_enable_selects_the_scan_data(extracted):
    print(f"scan: {SCAN} captures SCD and not D with SCE high, and D and not SCD with SCE low")
    cell, corner = load(SCAN)
    clock_slew, data_slew, load_farads = limits.point()
    setting = Setting(clock_slew, data_slew, load_farads, direct.NORMAL_OFFSET, 2e-9)
    _, stop = decks.transient(setting)
    q = node(cell.outputs[0])
    ends = [f"meas tran settled find v({q}) at={number(stop - 1e-13)}"]
    parameters = {"sc": number(direct.NORMAL_OFFSET), "sk": "0", "fq": "0", "dt": "0", **direct.data_levels(corner, "rise")}
    outcomes = {}
    for enable in ("vdd", "0"):
        for moving in ("SCD", "D"):
            held = nldm.bench_levels(cell, moving, {"SCE": enable})
            label = f"{moving}-{enable}"
            record = measured(cell, corner, setting, [(label, parameters)], ends, f"scan-{label}",
                              data_pin=moving, held=held)[label]
            outcomes[label] = record["settled"] > corner.vdd / 2
            print(f"  SCE {enable}, {moving} rising and the other data input low: Q ends {record['settled']:.3f} V")
    assert outcomes == {"SCD-vdd": True, "D-vdd": False, "SCD-0": False, "D-0": True}


@pytest.mark.parametrize("kind, edge, column", [("setup", "fall", 1), ("hold", "rise", 0)])
def test_latch_constraint_entry_at_tight_tolerances(extracted, kind, edge, column):
    print(f"latch: one {kind} entry of {LATCH}, data {edge}, reproduced at tight tolerances within the limit")
    cell, corner = load(LATCH)
    arc = next(arc for arc in written(cell, corner)["arcs"] if arc["timing_type"] == f"{kind}_falling")
    table = arc["tables"][f"{edge}_constraint"]
    clock_slew, data_slew = table["index_1"][1], table["index_2"][column]
    stated = table["values"][1][column]
    tight = nldm.constraint(cell, corner, kind, edge, clock_slew, data_slew, tolerance=decks.TIGHT)
    print(f"  {kind} {stated * 1e12:.3f} ps written, {tight * 1e12:.3f} ps at tight tolerances")
    assert abs(tight - stated) <= TABLE["liberty"]["setup_second_simulation_ps"] * 1e-12


@pytest.mark.parametrize("sense, extreme, level", [(1, "min", 0.9), (-1, "max", 0.1)])
def test_latch_hold_watches_the_band_edge(sense, extreme, level):
    print(f"latch: a hold trial with the output {'high' if sense > 0 else 'low'} fails once it reaches the band edge")
    cell, corner = load(LATCH)
    lines = nldm.latch_hold_check(corner, "q", sense, 1e-9, 4e-9)
    assert f"excursion {extreme} v(q) from={number(1e-9)}" in lines[0]
    assert lines[1].endswith(f"{'gt' if sense > 0 else 'lt'} {number(level * corner.vdd)}")


def test_set_and_clear_together_drive_q_high(extracted):
    print(f"scan: {SCAN} with SET_B and RESET_B both low holds Q high and Q_N low, with CLK low or high and D 0 or 1")
    cell, corner = load(SCAN)
    clock_slew, data_slew, load_farads = limits.point()
    setting = Setting(clock_slew, data_slew, load_farads, direct.NORMAL_OFFSET, 1e-9)
    _, first_fall, clock_edge, stop = setting.times()
    low_phase = (first_fall + clock_edge) / 2
    measures = [f"meas tran {name}_{phase} find v({name}) at={number(time)}"
                for name in ("q", "q_n") for phase, time in (("low", low_phase), ("high", stop - 1e-13))]
    held = {**nldm.bench_levels(cell, cell.data, {}), "SET_B": "0", "RESET_B": "0"}
    points = [(edge, {"sc": number(direct.NORMAL_OFFSET), "sk": "0", "fq": "0", "dt": "0",
                      **direct.data_levels(corner, edge)}) for edge in ("rise", "fall")]
    found = measured(cell, corner, setting, points, measures, "both-asserted", held=held)
    for edge, record in found.items():
        print(f"  D ends {'high' if edge == 'rise' else 'low'}: Q {record['q_low']:.3f} V and {record['q_high']:.3f} V, "
              f"Q_N {record['q_n_low']:.3f} V and {record['q_n_high']:.3f} V with CLK low and high")
        assert min(record["q_low"], record["q_high"]) > 0.9 * corner.vdd
        assert max(record["q_n_low"], record["q_n_high"]) < 0.1 * corner.vdd
