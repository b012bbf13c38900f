"""Command line"""

import argparse
import os

import pytest

from asyncsettle import __version__, cells, characterise, cli, runner

CELLS = ["sky130_fd_sc_hd__dfxtp_1", "sg13g2_dfrbp_1"]


def run_cli(argv):
    with pytest.raises(SystemExit) as stopped:
        cli.main(argv)
    return stopped.value.code


@pytest.fixture
def calls(monkeypatch):
    """characterise.run replaced by a recorder, with the FRESH setting each call saw."""
    found = []

    def record(name, corner, folder, reuse, command):
        found.append({"cell": name, "corner": corner, "folder": folder, "reuse": reuse,
                      "fresh": os.environ.get(runner.FRESH)})

    monkeypatch.setattr(characterise, "run", record)
    monkeypatch.delenv(runner.FRESH, raising=False)
    return found


def test_version(capsys):
    print("cli: --version prints the version")
    capsys.readouterr()
    assert run_cli(["--version"]) == 0
    assert capsys.readouterr().out.strip() == f"asyncsettle {__version__}"


def test_every_option_names_its_default():
    print("cli: the help of every option of every command names its default")
    top = cli.parser()
    commands = next(action for action in top._actions if isinstance(action, argparse._SubParsersAction))
    for name, command in commands.choices.items():
        for action in command._actions:
            if action.option_strings and not isinstance(action, argparse._HelpAction):
                assert "(default:" in action.help, f"{name} {action.option_strings[0]}"


def test_cells_lists_kit_and_corners(capsys):
    print("cli: asyncsettle cells lists every described cell with its kit and corners")
    capsys.readouterr()
    assert run_cli(["cells"]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    assert len(lines) == len(cells.names())
    for line, name in zip(lines, cells.names()):
        cell = cells.load(name)
        assert line.split()[:2] == [name, cell.kit.name]
        assert line.endswith(", ".join(cell.kit.corners))


def test_default_out_is_build_lib(calls, extracted):
    print("cli: characterise without --out writes into build/lib, not lib/")
    assert run_cli(["characterise", CELLS[0]]) == 0
    assert calls[0]["folder"] == cells.ROOT / "build" / "lib"
    assert calls[0]["reuse"] is None


def test_attributes_only_applies_to_every_cell(calls, tmp_path, extracted):
    print("cli: --attributes-only is a flag that takes the tables of every named cell from lib/")
    assert run_cli(["characterise", *CELLS, "--attributes-only", "--out", str(tmp_path)]) == 0
    assert sorted(call["cell"] for call in calls) == sorted(CELLS)
    for call in calls:
        cell = cells.load(call["cell"])
        assert call["reuse"] == characterise.library_path(cell, cell.kit.corner(call["corner"]))
        assert call["reuse"].is_file()


def test_attributes_only_takes_no_cell_name(calls, tmp_path, capsys):
    print("cli: the old form --attributes-only CELL after the options is refused")
    assert run_cli(["characterise", CELLS[1], "--out", str(tmp_path), "--attributes-only", CELLS[1]]) == 2
    assert "unrecognized arguments" in capsys.readouterr().err
    assert not calls


def test_fresh_reaches_the_runs(calls, tmp_path, extracted):
    print("cli: --fresh is passed to the runs through the environment and cleared afterwards")
    assert run_cli(["characterise", CELLS[0], "--fresh", "--out", str(tmp_path)]) == 0
    assert run_cli(["characterise", CELLS[0], "--out", str(tmp_path)]) == 0
    assert [call["fresh"] for call in calls] == ["1", None]
    assert runner.FRESH not in os.environ


def test_cell_named_twice_runs_once(calls, tmp_path, extracted):
    print("cli: a cell named twice is characterised once")
    assert run_cli(["characterise", CELLS[0], CELLS[0], "--out", str(tmp_path)]) == 0
    assert [call["cell"] for call in calls] == [CELLS[0]]


@pytest.mark.parametrize("text", ["sky130_fd_sc_hd__dfxtp_1:rise,nocell:fall", "sky130_fd_sc_hd__dfxtp_1:rise,"
                                  "sky130_fd_sc_hd__dlxtp_1", ""])
def test_convergence_list_is_checked_whole(text, tmp_path, capsys):
    print(f"cli: --convergence {text!r} is refused before anything runs")
    assert run_cli(["check", str(characterise.LIBRARY / "sky130hd" / "sky130_fd_sc_hd__dfxtp_1__tt.lib"),
                    "--convergence", text, "--report", str(tmp_path / "report.csv")]) == 2
    assert not (tmp_path / "report.csv").exists()


@pytest.mark.parametrize("argv", [["sweep", "nokit_cell"], ["sweep", "sky130_fd_sc_hd__dfxtp_1:up"],
                                  ["sweep", "sky130_fd_sc_hd__dfxtp_1", "--spacing", "0"],
                                  ["sweep", "sky130_fd_sc_hd__dfxtp_1", "--spacing", "1.5"]])
def test_sweep_refuses_bad_inputs_before_running(argv, tmp_path, capsys):
    print(f"cli: asyncsettle {' '.join(argv)} is refused with status 2 and writes no report")
    report = tmp_path / "sweep.md"
    assert run_cli([*argv, "--report", str(report)]) == 2
    assert "asyncsettle:" in capsys.readouterr().err
    assert not report.exists()


def test_sweep_targets_keep_order_and_merge_edges():
    print("cli: CELL and CELL:EDGE words give each cell once, with its edges in the order named")
    from asyncsettle import study
    found = study.targets_of(["sky130_fd_sc_hd__dlxtp_1:fall", "sky130_fd_sc_hd__dfxtp_1",
                              "sky130_fd_sc_hd__dlxtp_1:rise", "sky130_fd_sc_hd__dlxtp_1:fall"])
    assert [(cell.name, edges) for cell, edges in found] == [
        ("sky130_fd_sc_hd__dlxtp_1", ["fall", "rise"]), ("sky130_fd_sc_hd__dfxtp_1", ["rise", "fall"])]
