"""Second simulations against the method's figures"""

import math

import numpy as np
import pytest

from asyncsettle import cells, characterise, checks, decks, direct, interpolation, limits, liberty, nldm, runner
from asyncsettle.decks import Setting, number

CELL = "sky130_fd_sc_hd__dfxtp_1"
TABLE = limits.load()
LIBRARY = characterise.LIBRARY / "sky130hd" / f"{CELL}__tt.lib"


@pytest.fixture(scope="module")
def cell(extracted):
    found = cells.load(CELL)
    return found, found.kit.corner("tt")


@pytest.fixture(scope="module")
def written():
    return liberty.read(LIBRARY)


def offset_error(cell, corner, offset, parameters, name):
    """Largest gap, in seconds, between the bench's data ramp and a reference ramp placed at the offset in Python."""
    clock_slew, data_slew, load = limits.point()
    setting = Setting(clock_slew, data_slew, load, direct.BRACKET[1], 200e-12)
    edge = setting.times()[2]
    centre = edge - offset
    reference = (f"vreference reference 0 pwl(0 0 {number(centre - setting.data_ramp / 2)} 0 "
                 f"{number(centre + setting.data_ramp / 2)} {number(corner.vdd)})")
    control = [f"alterparam {key} = {value}" for key, value in parameters.items()]
    control += ["reset", f"tran 1e-12 {number(edge)} 0 5e-12",
                "let gap = maximum(abs(v(d) - v(reference)))", 'echo "@record gap"', "print gap", 'echo "@end"']
    deck = decks.flop_deck(cell, corner, setting, "\n".join(control), "offset probe")
    deck = deck.replace("\n.control", f"\n{reference}\n.control", 1)
    found = runner.records(runner.run(cell.kit, deck, name))
    slope = corner.vdd / setting.data_ramp
    return found[0]["gap"] / slope


def test_twelve_digit_offset_reaches_the_deck(cell):
    print("simulation: a twelve-digit offset reaches the deck unchanged, whole and split")
    cell, corner = cell
    offset = 4.348123456789e-11
    levels = direct.data_levels(corner, "rise")
    whole = offset_error(cell, corner, offset, {"sc": number(offset), "sk": "0", "fq": "0", "dt": "0", **levels},
                         "offset-whole")
    coarse, quantum, count = 4.3481e-11, 1.11771e-18, 2000
    rest = offset - coarse - count * quantum
    split = offset_error(cell, corner, offset, {"sc": number(coarse), "sk": str(count), "fq": number(quantum),
                                                "dt": number(rest), **levels}, "offset-split")
    print(f"  gap {whole:.3g} s whole, {split:.3g} s split")
    assert whole < 1e-20 and split < 1e-20


def test_fine_stage_steps_are_distinct(cell):
    print("simulation: the fine stage of the balance deck ends one quantum wide, below 1e-17 s")
    cell, corner = cell
    td = direct.normal_delays(cell, corner)["rise"].at_band
    found = direct.balance(cell, corner, "rise", td + direct.WINDOW_TAUS * td / 2)
    assert found.count_high - found.count_low == 1
    assert 0 < found.width < 1e-17


def test_setup_entry_at_tight_tolerances(cell, written):
    print("simulation: one setup entry reproduced at tight tolerances within the limit")
    cell, corner = cell
    arc = next(arc for arc in written["arcs"] if arc["timing_type"] == "setup_rising")
    table = arc["tables"]["rise_constraint"]
    clock_slew, data_slew = table["index_1"][1], table["index_2"][1]
    stated = table["values"][1][1]
    tight = nldm.constraint(cell, corner, "setup", "rise", clock_slew, data_slew, tolerance=decks.TIGHT)
    print(f"  setup {stated * 1e12:.3f} ps written, {tight * 1e12:.3f} ps at tight tolerances")
    assert abs(tight - stated) <= TABLE["liberty"]["setup_second_simulation_ps"] * 1e-12


def test_td_against_the_delay_table(cell, written):
    print("simulation: td at 50 % of the metastability point against the written clock-to-Q table")
    cell, corner = cell
    clock_slew, _, load = limits.point()
    arc = next(arc for arc in written["arcs"] if arc["timing_type"] == "rising_edge")
    for edge, kind in (("rise", "cell_rise"), ("fall", "cell_fall")):
        table = arc["tables"][kind]
        stated = interpolation.bilinear(np.array(table["index_1"]), np.array(table["index_2"]),
                                        np.array(table["values"]), clock_slew, load)
        td = written["attributes"][f"metastability_td_50_{edge}"]
        print(f"  {edge}: td at 50 % {td * 1e12:.2f} ps, table {stated * 1e12:.2f} ps")
        assert abs(td - stated) <= max(0.05 * td, 2e-12)


def crossings(cell, corner, setting, edge, runs, name):
    """Last rising or falling crossings of 50 % and of the band edge on Q, measured with rise= and fall= and no mark."""
    band = 0.9 if edge == "rise" else 0.1
    control = []
    for label, parameters in runs:
        control += [f"alterparam {key} = {value}" for key, value in {**parameters, **direct.data_levels(corner, edge)}.items()]
        control += ["reset", decks.transient(setting)[0],
                    f"meas tran half when v(q)={number(corner.vdd / 2)} {edge}=last",
                    f"meas tran band when v(q)={number(band * corner.vdd)} {edge}=last",
                    f'echo "@record {label}"', "print half band", 'echo "@end"', "destroy all"]
    deck = decks.flop_deck(cell, corner, setting, "\n".join(control), f"second reading of {cell.name}, data {edge}")
    edge_time = setting.times()[2]
    return {record["label"]: (record["half"] - edge_time, record["band"] - edge_time)
            for record in runner.records(runner.run(cell.kit, deck, name))}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_band_figures_against_a_second_simulation(cell, written, edge):
    print(f"simulation: td at the band, c, c', and tau and Tw at 50 %, data {edge}, against a second reading")
    cell, corner = cell
    attributes = written["attributes"]
    model = {key: attributes[f"metastability_{key}_{edge}"] for key in checks.EDGE_KEYS}
    clock_slew, data_slew, load = limits.point()

    # Normal capture, data 1 ns ahead
    normal = Setting(clock_slew, data_slew, load, direct.NORMAL_OFFSET, 3e-9, decks.DIRECT)
    parameters = {"sc": number(direct.NORMAL_OFFSET), "sk": "0", "fq": "0", "dt": "0"}
    half, band = crossings(cell, corner, normal, edge, [("normal", parameters)], f"second-normal-{edge}")["normal"]
    print(f"  normal: 50 % {half * 1e12:.2f} ps, band {band * 1e12:.2f} ps; written {model['td_50'] * 1e12:.2f} ps "
          f"and {model['td'] * 1e12:.2f} ps")
    assert half == pytest.approx(model["td_50"], abs=1e-12)
    assert band == pytest.approx(model["td"], abs=1e-12)
    assert band - half == pytest.approx(model["td"] - model["td_50"], abs=1e-12)

    # Two fitted grid points on the late side
    late = Setting(clock_slew, data_slew, load, direct.BRACKET[1], model["window"], decks.DIRECT)
    ends = (model["fit_low"], model["fit_high"])
    runs = [(f"{offset!r}", {"sc": number(model["balance"]), "sk": "0", "fq": "0", "dt": number(offset)}) for offset in ends]
    found = crossings(cell, corner, late, edge, runs, f"second-late-{edge}")
    (low_half, low_band), (high_half, high_band) = (found[label] for label, _ in runs)
    tau_50 = (low_half - high_half) / math.log(ends[1] / ends[0])
    tw_50 = ends[0] * math.exp((low_half - model["td_50"]) / model["tau_50"])
    print(f"  c {(low_band - low_half) * 1e12:.2f} ps at {ends[0]:.3g} s, written {model['band_offset'] * 1e12:.2f} ps; "
          f"tau at 50 % {tau_50 * 1e12:.2f} ps, written {model['tau_50'] * 1e12:.2f} ps; "
          f"Tw at 50 % {tw_50 * 1e12:.3f} ps, written {model['tw_50'] * 1e12:.3f} ps")
    assert low_band - low_half == pytest.approx(model["band_offset"], rel=0.1)
    assert tau_50 == pytest.approx(model["tau_50"], rel=0.05)
    assert tw_50 == pytest.approx(model["tw_50"], rel=0.1)


def small_signal_capacitance(cell, corner, pin, biases):
    """Mean of the small-signal input capacitance over bias points across the swing."""
    netlist, ports = decks.prepare(cell)
    rest = {cell.clock: "0", cell.data: "0", **{name: "{vdd}" for name, level in cell.held.items() if level == "vdd"}}
    rest.pop(pin)
    lines = [f"* small-signal capacitance of {cell.name} pin {pin}", *cell.kit.header(corner), netlist.strip(),
             ".param bias=0"]
    lines += [f"v{decks.node(name)} {decks.node(name)} 0 {'{vdd}' if level == 'vdd' else 0}" for name, level in cell.kit.power_pins.items()]
    lines += [f"vrest_{decks.node(name)} {decks.node(name)} 0 {level}" for name, level in rest.items()]
    lines += [f"vpin {decks.node(pin)} 0 dc {{bias}} ac 1", f"xdut {' '.join(decks.node(name) for name in ports)} {cell.name}"]
    lines += [f"cload_{decks.node(name)} {decks.node(name)} 0 5f" for name in cell.outputs]
    control = [".control", "set noaskquit"]
    for bias in biases:
        control += [f"alterparam bias = {number(bias)}", "reset", "ac lin 1 1e6 1e6",
                    "let farads = -imag(i(vpin)) / (2 * 3.141592653589793 * 1e6)",
                    f'echo "@record {bias}"', "print farads", 'echo "@end"', "destroy all"]
    deck = "\n".join(lines + control + ["quit", ".endc", ".end", ""])
    found = runner.records(runner.run(cell.kit, deck, f"{cell.name}-ac-{pin}"))
    values = [record["farads"] for record in found]
    return float(np.trapezoid(values, biases) / (biases[-1] - biases[0]))


def test_pin_capacitance_against_small_signal(cell):
    print("simulation: charge over swing against the small-signal capacitance averaged over the swing")
    cell, corner = cell
    biases = list(np.linspace(0, corner.vdd, 13))
    for pin in (cell.data, cell.clock):
        ramp = nldm.pin_capacitance(cell, corner, pin)["capacitance"]
        small = small_signal_capacitance(cell, corner, pin, biases)
        print(f"  {pin}: {ramp * 1e15:.3f} fF by charge, {small * 1e15:.3f} fF small-signal")
        assert small == pytest.approx(ramp, rel=0.15)


def test_written_libraries_carry_the_mark_and_fit_the_size():
    print("simulation: every committed library is marked as generated and under the size limit")
    paths = sorted((characterise.LIBRARY).glob("*/*.lib"))
    assert paths
    for path in paths:
        first = path.read_text().splitlines()[0]
        assert "generated" in first.lower() and "asyncsettle" in first, path
        assert path.stat().st_size <= TABLE["liberty"]["max_file_kb"] * 1024, path


@pytest.mark.parametrize("library", ["sky130hd/sky130_fd_sc_hd__dfxtp_1__tt.lib", "sky130hd/sky130_fd_sc_hd__dfrtp_4__tt.lib",
                                     "sky130hd/sky130_fd_sc_hd__dlxtp_1__tt.lib", "sg13g2/sg13g2_dfrbp_1__typ.lib"])
def test_balance_point_to_a_tenth_of_a_femtosecond(library, extracted):
    print(f"simulation: {library} captures at s0 + 0.1 fs and not at s0 - 0.1 fs, on both edges")
    path = characterise.LIBRARY / library
    name, point, edges = checks.read_model(path)
    cell, netlist = checks._cell_and_netlist(name)
    corner = cell.kit.corner(liberty.read(path)["library"].rsplit("__", 1)[-1])
    for edge, model in edges.items():
        above, below = checks.playback(cell, corner, point, model, edge, [1e-16, -1e-16], netlist)
        print(f"  {edge}: ends {above.ends} at +0.1 fs, {below.ends} at -0.1 fs")
        assert direct.captured(above, edge, "s0 + 0.1 fs") and not direct.captured(below, edge, "s0 - 0.1 fs")
