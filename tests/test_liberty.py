"""Liberty writer and reader tests"""

import dataclasses
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from asyncsettle import kits, liberty
from asyncsettle.liberty import LibertyError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
GENERATOR = "asyncsettle 0.1.0 (asyncsettle characterise)"
OFFSET = 4.348123456789e-11


@pytest.fixture(scope="module")
def sky130():
    kit = kits.kit("sky130hd")
    return kit, liberty.read_header(kit)


def table(rng, index_1, index_2, base):
    values = base + rng.uniform(0.0, 1.0, (len(index_1), len(index_2))) * base
    return {"index_1": np.asarray(index_1), "index_2": np.asarray(index_2), "values": values}


def made_up_model(kit, header, size=None):
    """A D flip-flop with clear, whose tables have unequal corners and sizes."""
    rng = np.random.default_rng(11)

    # Pick indices of different lengths, or size x size everywhere
    if size:
        slews = np.geomspace(7.3e-12, 1.49e-9, size)
        loads = np.geomspace(5.1e-16, 8.57e-14, size)
        shapes = {name: (slews, loads) for name in liberty.DELAY_TABLES}
        setup = hold = (slews, slews * 1.3)
    else:
        shapes = {"cell_rise": ([1e-11, 5e-11, 2e-10], [1e-15, 4e-15, 1.6e-14, 6.4e-14]),
                  "cell_fall": ([1e-11, 2e-10], [1e-15, 2e-15, 8e-15, 3.2e-14, 1.28e-13]),
                  "rise_transition": ([1e-11, 3e-11, 9e-11, 2.7e-10], [1e-15, 1e-14, 1e-13]),
                  "fall_transition": ([1.3e-11, 5.5e-11, 2.2e-10], [1e-15, 4e-15, 1.6e-14, 6.4e-14])}
        setup = ([1e-11, 1e-10, 1e-9], [2e-11, 2e-10])
        hold = ([1e-11, 1e-9], [1e-11, 1e-10, 1e-9])

    delays = {name: table(rng, *indices, 1e-10) for name, indices in shapes.items()}
    setups = {name: table(rng, *setup, -3e-11) for name in liberty.CONSTRAINT_TABLES}
    holds = {name: table(rng, *hold, 2e-11) for name in liberty.CONSTRAINT_TABLES}

    # Place the twelve-digit offset in a corner of a table
    delays["cell_rise"]["values"][-1, -1] = OFFSET

    return {
        "cell": "sky130_fd_sc_hd__dfrtp_1",
        "kit": kit,
        "corner": "tt",
        "header": header,
        "generator": GENERATOR,
        "area": 25.024,
        "pg_pins": {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"},
        "ff": {"variables": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},
        "pins": {
            "CLK": {"direction": "input", "clock": True, "capacitance": 1.7812345e-15,
                    "rise_capacitance": 1.8523456e-15, "fall_capacitance": 1.7101234e-15},
            "D": {"direction": "input", "capacitance": 1.7367e-15},
            "RESET_B": {"direction": "input", "capacitance": 3.4512e-15},
            "Q": {"direction": "output", "function": "IQ", "max_capacitance": 1.5e-13},
        },
        "arcs": [
            {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate",
             "tables": delays},
            {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "tables": setups},
            {"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising", "tables": holds},
        ],
        "attributes": {"metastability_tau_rise": 6.9512345678e-11, "metastability_tw_rise": OFFSET,
                       "metastability_load_rise": 5e-15},
    }


def arc_key(arc):
    return arc["pin"], arc["related_pin"], arc["timing_type"]


# Shipped headers

def test_sky130_header():
    print("liberty: sky130 header units, thresholds and conditions")
    header = liberty.read_header(kits.kit("sky130hd"))
    assert header["library"] == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header["time_unit"] == 1e-9
    assert header["cap_unit"] == 1e-12
    assert header["capacitive_load_unit"] == (1.0, "pf")
    assert header["voltage_unit"] == "1V"
    assert header["current_unit"] == "1mA"
    assert header["leakage_power_unit"] == "1nW"
    assert header["pulling_resistance_unit"] == "1kohm"
    check_thresholds(header)
    assert (header["nom_process"], header["nom_temperature"], header["nom_voltage"]) == (1.0, 25.0, 1.8)
    assert header["default_operating_conditions"] == "tt_025C_1v80"
    assert header["operating_conditions"] == {
        "tt_025C_1v80": {"voltage": 1.8, "process": 1.0, "temperature": 25.0, "tree_type": "balanced_tree"}}


def test_sg13g2_header():
    print("liberty: IHP SG13G2 header units, thresholds and conditions")
    header = liberty.read_header(kits.kit("ihp-sg13g2"))
    assert header["library"] == "sg13g2_stdcell_typ_1p20V_25C"
    assert header["time_unit"] == 1e-9
    assert header["cap_unit"] == 1e-12
    assert header["capacitive_load_unit"] == (1.0, "pf")
    assert header["voltage_unit"] == "1V"
    assert header["current_unit"] == "1uA"
    assert header["leakage_power_unit"] == "1pW"
    assert header["pulling_resistance_unit"] == "1kohm"
    check_thresholds(header)
    assert (header["nom_process"], header["nom_temperature"], header["nom_voltage"]) == (1.0, 25.0, 1.2)
    assert header["default_operating_conditions"] == "sg13g2_stdcell_typ_1p20V_25C"
    assert header["operating_conditions"] == {
        "sg13g2_stdcell_typ_1p20V_25C": {"process": 1.0, "temperature": 25.0, "voltage": 1.2}}


def check_thresholds(header):
    for edge in ("rise", "fall"):
        assert header[f"input_threshold_pct_{edge}"] == 50.0
        assert header[f"output_threshold_pct_{edge}"] == 50.0
        assert header[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert header[f"slew_upper_threshold_pct_{edge}"] == 80.0
    assert header["slew_derate_from_library"] == 1.0


def test_header_without_threshold_raises():
    print("liberty: a header without a threshold names the missing attribute")
    kit = dataclasses.replace(kits.kit("sky130hd"), liberty=str(CASES / "header_without_threshold.lib"))
    with pytest.raises(LibertyError, match="slew_upper_threshold_pct_fall"):
        liberty.read_header(kit)


def test_unknown_kit_raises():
    print("liberty: the made-up kit nokit is refused")
    with pytest.raises(kits.KitError, match="nokit"):
        liberty.read_header(kits.kit("nokit"))


# LEF area

def test_area():
    print("liberty: cell areas from the LEF of both kits")
    assert liberty.area(kits.kit("sky130hd"), "sky130_fd_sc_hd__dfxtp_1") == pytest.approx(7.36 * 2.72, rel=1e-12)
    assert liberty.area(kits.kit("ihp-sg13g2"), "sg13g2_dfrbp_1") == pytest.approx(13.92 * 3.78, rel=1e-12)


def test_area_of_unknown_cell_raises():
    print("liberty: area of an unknown cell is refused")
    with pytest.raises(LibertyError, match="sky130_fd_sc_hd__nocell_1"):
        liberty.area(kits.kit("sky130hd"), "sky130_fd_sc_hd__nocell_1")


# Round trip

def test_round_trip(sky130, tmp_path):
    print("liberty: write then read gives back every number")
    kit, header = sky130
    model = made_up_model(kit, header)
    path = liberty.write(model, tmp_path / "round_trip.lib")
    back = liberty.read(path)

    assert back["cell"] == model["cell"]
    assert back["library"] == "sky130_fd_sc_hd__dfrtp_1__tt"
    assert back["time_unit"] == 1e-9
    assert back["cap_unit"] == 1e-12
    assert back["area"] == pytest.approx(model["area"], rel=1e-12)
    assert back["pg_pins"] == model["pg_pins"]
    assert back["ff"] == model["ff"]

    # Compare attributes and pins
    assert back["attributes"].keys() == model["attributes"].keys()
    for name, value in model["attributes"].items():
        assert back["attributes"][name] == pytest.approx(value, rel=1e-11)
    assert back["pins"].keys() == model["pins"].keys()
    for pin, attributes in model["pins"].items():
        assert back["pins"][pin].keys() == attributes.keys()
        for key, value in attributes.items():
            if isinstance(value, float):
                assert back["pins"][pin][key] == pytest.approx(value, rel=1e-11)
            else:
                assert back["pins"][pin][key] == value

    # Compare every table, index by index
    written = {arc_key(arc): arc for arc in model["arcs"]}
    read = {arc_key(arc): arc for arc in back["arcs"]}
    assert read.keys() == written.keys()
    for key, arc in written.items():
        assert read[key].get("timing_sense") == arc.get("timing_sense")
        assert read[key]["tables"].keys() == arc["tables"].keys()
        for kind, expected in arc["tables"].items():
            for part in ("index_1", "index_2", "values"):
                assert read[key]["tables"][kind][part].shape == np.shape(expected[part])
                np.testing.assert_allclose(read[key]["tables"][kind][part], expected[part], rtol=1e-11, atol=0)


def test_twelve_digits_survive(sky130, tmp_path):
    print("liberty: a 4.348123456789e-11 s offset survives to 1e-20 s")
    kit, header = sky130
    back = liberty.read(liberty.write(made_up_model(kit, header), tmp_path / "digits.lib"))
    assert abs(back["attributes"]["metastability_tw_rise"] - OFFSET) < 1e-20
    clock_to_q = next(arc for arc in back["arcs"] if arc["timing_type"] == "rising_edge")
    assert abs(clock_to_q["tables"]["cell_rise"]["values"][-1, -1] - OFFSET) < 1e-20


# Attribute units

SCALES = {"time": 1e-9, "capacitance": 1e-12, "unitless": 1.0}


def written_attributes(path):
    """Each cell-level metastability attribute as the number written in the file."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0].startswith("metastability_") and words[1] == ":":
            found[words[0]] = float(words[2].rstrip(";"))
    return found


@pytest.mark.parametrize("library", ["sky130hd/sky130_fd_sc_hd__dfxtp_1__tt.lib", "sg13g2/sg13g2_dfrbp_1__typ.lib"])
def test_committed_attributes_keep_their_units(library):
    print(f"liberty: every attribute of {library} is written in its declared unit")
    path = ROOT / "lib" / library
    raw = written_attributes(path)
    back = liberty.read(path)["attributes"]
    assert raw and raw.keys() == back.keys()
    for name, number in raw.items():
        unit = liberty.attribute_unit(name)
        assert back[name] == pytest.approx(number * SCALES[unit], rel=1e-12), name
    for edge in ("rise", "fall"):
        assert raw[f"metastability_side_{edge}"] in (1.0, -1.0)
        assert 1e-3 < raw[f"metastability_tau_{edge}"] < 1.0
        assert 1e-4 < raw[f"metastability_tw_{edge}"] < 1e-1
    assert raw["metastability_load"] == pytest.approx(0.005, rel=1e-12)
    assert raw["metastability_clock_slew"] == pytest.approx(0.05, rel=1e-12)


def test_unitless_side_round_trip(sky130, tmp_path):
    print("liberty: a side of -1 is written as -1 and a load in pF")
    kit, header = sky130
    model = made_up_model(kit, header)
    model["attributes"] |= {"metastability_side_rise": -1.0, "metastability_load": 5e-15, "metastability_td_fall": 3.2e-10}
    path = liberty.write(model, tmp_path / "side.lib")
    raw = written_attributes(path)
    assert raw["metastability_side_rise"] == -1.0
    assert raw["metastability_load"] == pytest.approx(0.005, rel=1e-12)
    assert raw["metastability_td_fall"] == pytest.approx(0.32, rel=1e-12)
    assert liberty.read(path)["attributes"]["metastability_side_rise"] == -1.0


def test_attribute_without_unit_is_refused(sky130, tmp_path):
    print("liberty: an attribute with no declared unit is not written")
    kit, header = sky130
    model = made_up_model(kit, header)
    model["attributes"]["metastability_mystery_rise"] = 1.0
    with pytest.raises(LibertyError):
        liberty.write(model, tmp_path / "mystery.lib")
    assert not (tmp_path / "mystery.lib").exists()


def test_attribute_note_sits_beside_the_attributes(sky130, tmp_path):
    print("liberty: the load note is a comment inside the cell, and a note that would close it early is refused")
    kit, header = sky130
    model = made_up_model(kit, header) | {"attribute_note": "5 fF on each output (Q and Q_N)."}
    text = liberty.write(model, tmp_path / "note.lib").read_text()
    lines = text.splitlines()
    at = lines.index("    /* 5 fF on each output (Q and Q_N). */")
    assert lines[at + 1].strip().startswith("metastability_")
    assert liberty.read(tmp_path / "note.lib")["cell"] == model["cell"]
    with pytest.raises(LibertyError):
        liberty.write(model | {"attribute_note": "closes */ early"}, tmp_path / "bad_note.lib")


def test_templates_follow_table_shapes(sky130, tmp_path):
    print("liberty: one template for every table shape, indices in every table")
    kit, header = sky130
    text = liberty.write(made_up_model(kit, header), tmp_path / "templates.lib").read_text()
    for name in ("delay_3x4", "delay_2x5", "delay_4x3", "constraint_3x2", "constraint_2x3"):
        assert text.count(f"lu_table_template ({name})") == 1
    assert text.count("index_1 (") == text.count("index_2 (")
    assert text.count("values (") == 8
    assert "driver_waveform" not in text


def test_mark_is_first_line(sky130, tmp_path):
    print("liberty: the generated mark is the first line")
    kit, header = sky130
    path = liberty.write(made_up_model(kit, header), tmp_path / "mark.lib")
    first = path.read_text().splitlines()[0]
    assert first.startswith("/* Generated by " + GENERATOR)
    assert "Do not edit by hand" in first


def test_size_of_seven_by_seven(sky130, tmp_path):
    print("liberty: a 7x7 table set stays under the size limit")
    limit_kb = tomllib.loads((ROOT / "spec" / "limits.toml").read_text())["liberty"]["max_file_kb"]
    kit, header = sky130
    path = liberty.write(made_up_model(kit, header, size=7), tmp_path / "seven.lib")
    size = path.stat().st_size
    print(f"  {size} bytes, limit {limit_kb} KB")
    assert size < limit_kb * 1024


def test_latch_round_trip(sky130, tmp_path):
    print("liberty: a latch group round trips")
    kit, header = sky130
    model = made_up_model(kit, header)
    del model["ff"]
    model["latch"] = {"variables": ["IQ", "IQN"], "enable": "GATE", "data_in": "D"}
    model["pins"]["GATE"] = model["pins"].pop("CLK")
    for arc in model["arcs"]:
        arc["related_pin"] = "GATE"
    back = liberty.read(liberty.write(model, tmp_path / "latch.lib"))
    assert back["latch"] == model["latch"]
    assert "ff" not in back


def test_nan_table_is_not_written(sky130, tmp_path):
    print("liberty: a table holding NaN is refused")
    kit, header = sky130
    model = made_up_model(kit, header)
    model["arcs"][0]["tables"]["cell_fall"]["values"][0, 0] = np.nan
    with pytest.raises(LibertyError, match="NaN"):
        liberty.write(model, tmp_path / "nan.lib")
    assert not (tmp_path / "nan.lib").exists()


# Damaged and partial files

def test_missing_file_raises(tmp_path):
    print("liberty: a missing file is refused")
    with pytest.raises(LibertyError, match="does not exist"):
        liberty.read(tmp_path / "absent.lib")


def test_cell_without_metastability():
    print("liberty: a cell without metastability attributes reads without them")
    back = liberty.read(CASES / "no_metastability.lib")
    assert back["cell"] == "plain_latch"
    assert back["attributes"] == {}
    assert not any(name.startswith("metastability") for name in back["attributes"])
    assert back["time_unit"] == 1e-12
    assert back["cap_unit"] == 1e-15
    assert back["pins"]["D"]["capacitance"] == pytest.approx(1.25e-15, rel=1e-12)
    rise = back["arcs"][0]["tables"]["cell_rise"]
    np.testing.assert_allclose(rise["index_2"], [1e-15, 1e-14], rtol=1e-12)
    np.testing.assert_allclose(rise["values"], [[1.0e-10, 1.5e-10], [1.3e-10, 2.1e-10]], rtol=1e-12)


def test_file_without_cell_raises():
    print("liberty: a library without a cell group is refused")
    with pytest.raises(LibertyError, match="cell"):
        liberty.read(CASES / "no_cell.lib")


def test_file_cut_in_a_group_raises():
    print("liberty: a file cut inside a group is refused")
    with pytest.raises(LibertyError, match="ends inside a group"):
        liberty.read(CASES / "cut_in_group.lib")


@pytest.mark.parametrize("name", ["not_liberty.lib", "ragged_table.lib"])
def test_garbled_file_raises(name):
    print(f"liberty: the garbled file {name} is refused")
    with pytest.raises(LibertyError):
        liberty.read(CASES / name)


# Readers of the flow

def test_opensta_reads_cleanly(sky130, tmp_path):
    print("liberty: OpenSTA reads a written file without warnings")
    kit, header = sky130
    path = liberty.write(made_up_model(kit, header, size=7), tmp_path / "sta.lib")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell sky130_fd_sc_hd__dfrtp_1__tt/sky130_fd_sc_hd__dfrtp_1\nexit\n")
    run = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert "Cell sky130_fd_sc_hd__dfrtp_1" in output


def test_yosys_reads_cleanly(sky130, tmp_path):
    print("liberty: Yosys reads a written file without warnings")
    kit, header = sky130
    path = liberty.write(made_up_model(kit, header, size=7), tmp_path / "yosys.lib")
    run = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Warning" not in output and "ERROR" not in output, output
    assert "Imported 1 cell types" in output
