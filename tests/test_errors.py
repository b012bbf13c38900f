"""Clear errors and nothing written"""

import csv
import shutil

import pytest

from asyncsettle import cells, characterise, cli, direct, kits, netlists, runner

CELL = "sky130_fd_sc_hd__dfxtp_1"
LIBRARY = characterise.LIBRARY / "sky130hd" / f"{CELL}__tt.lib"


def run_cli(argv):
    with pytest.raises(SystemExit) as stopped:
        cli.main(argv)
    return stopped.value.code


def one_line(capsys):
    """The single stderr line of a command that stopped."""
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1, lines
    assert "Traceback" not in lines[0]
    return lines[0]


def report_rows(path):
    return list(csv.DictReader(line for line in path.read_text().splitlines() if not line.startswith("#")))


@pytest.fixture
def only_ngspice(tmp_path, monkeypatch):
    """A PATH that holds ngspice but not signoff, and an empty folder of extracted netlists."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").symlink_to(shutil.which("ngspice"))
    monkeypatch.setenv("PATH", str(folder))
    monkeypatch.setattr(netlists, "EXTRACTED", tmp_path / "extracted")
    monkeypatch.setattr(runner, "BUILD", tmp_path / "build")


def test_unknown_cell(tmp_path, capsys):
    print("errors: an unknown cell stops with a clear message and writes nothing")
    assert run_cli(["characterise", "nocell_1", "--out", str(tmp_path)]) == 2
    assert "unknown cell 'nocell_1'" in one_line(capsys)
    assert not any(tmp_path.iterdir())


def test_unknown_corner(tmp_path, capsys):
    print("errors: an unknown corner stops with a clear message and writes nothing")
    assert run_cli(["characterise", CELL, "--corner", "ff", "--out", str(tmp_path / "lib")]) == 2
    assert "has no corner 'ff'" in one_line(capsys)
    assert not any(tmp_path.iterdir())


def test_unknown_kit(tmp_path, monkeypatch, capsys):
    print("errors: a cell of the kit nokit stops with a clear message and writes nothing")
    folder = tmp_path / "cells"
    folder.mkdir()
    text = (cells.CELLS / f"{CELL}.toml").read_text()
    (folder / "nokit_dff_1.toml").write_text(
        text.replace(f'"{CELL}"', '"nokit_dff_1"').replace('kit = "sky130hd"', 'kit = "nokit"'))
    monkeypatch.setattr(cells, "CELLS", folder)
    out = tmp_path / "lib"
    assert run_cli(["characterise", "nokit_dff_1", "--out", str(out)]) == 2
    assert "unknown kit 'nokit'" in one_line(capsys)
    assert not out.exists()
    with pytest.raises(kits.KitError):
        kits.kit("nokit")


def test_pdk_root_without_the_kit(tmp_path, monkeypatch, capsys):
    print("errors: a PDK_ROOT without sky130A stops characterise with a clear message and writes nothing")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setattr(runner, "BUILD", tmp_path / "build")
    out = tmp_path / "lib"
    assert run_cli(["characterise", CELL, "--out", str(out)]) == 2
    message = one_line(capsys)
    assert f"PDK_ROOT {tmp_path / 'pdk'}" in message and "sky130A" in message
    assert not out.exists() and not (tmp_path / "build").exists()


def test_missing_ngspice(tmp_path, monkeypatch, capsys):
    print("errors: with no ngspice on PATH the run stops with a clear message and writes nothing")
    monkeypatch.setattr(runner, "BUILD", tmp_path / "build")
    monkeypatch.setenv("PATH", str(tmp_path))
    out = tmp_path / "lib"
    assert run_cli(["characterise", CELL, "--out", str(out)]) == 2
    assert "ngspice is not on PATH" in one_line(capsys)
    assert not out.exists() and not (tmp_path / "build").exists()


def test_missing_signoff(tmp_path, only_ngspice, capsys):
    print("errors: with no signoff on PATH a netlist that must be extracted stops the run with a clear message")
    out = tmp_path / "lib"
    assert run_cli(["characterise", CELL, "--out", str(out)]) == 2
    message = one_line(capsys)
    assert "signoff is not on PATH" in message and CELL in message
    assert not out.exists() and not (tmp_path / "extracted").exists() and not (tmp_path / "build").exists()
    with pytest.raises(netlists.NetlistError):
        netlists.extract(cells.load(CELL))


def test_check_without_ngspice_writes_its_rows(tmp_path, monkeypatch, capsys):
    print("errors: check with no ngspice on PATH writes a row for each edge with the reason and exits 2")
    monkeypatch.setenv("PATH", str(tmp_path))
    report = tmp_path / "report.csv"
    assert run_cli(["check", str(LIBRARY), "--report", str(report)]) == 2
    assert "ngspice is not on PATH" in one_line(capsys)
    rows = report_rows(report)
    assert [(row["cell"], row["edge"]) for row in rows] == [(CELL, "rise"), (CELL, "fall")]
    assert all("ngspice is not on PATH" in row["verdict"] for row in rows)


def test_check_without_signoff_writes_its_rows(tmp_path, only_ngspice, capsys):
    print("errors: check with no signoff to extract the netlist writes its rows with the reason and exits 2")
    report = tmp_path / "report.csv"
    assert run_cli(["check", str(LIBRARY), "--report", str(report)]) == 2
    assert "signoff is not on PATH" in one_line(capsys)
    rows = report_rows(report)
    assert len(rows) == 2 and all("signoff is not on PATH" in row["verdict"] for row in rows)


def test_check_with_pdk_root_without_the_kit(tmp_path, monkeypatch, capsys):
    print("errors: check with a PDK_ROOT that lacks sky130A writes its rows with the reason and exits 2")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    report = tmp_path / "report.csv"
    assert run_cli(["check", str(LIBRARY), "--report", str(report)]) == 2
    assert "sky130A" in one_line(capsys)
    rows = report_rows(report)
    assert len(rows) == 2 and all("PDK_ROOT" in row["verdict"] for row in rows)


def test_bad_worker_count(tmp_path, monkeypatch, capsys):
    print("errors: a worker count that is not a positive number stops with a clear message")
    monkeypatch.setenv(runner.WORKERS, "two")
    out = tmp_path / "lib"
    assert run_cli(["characterise", CELL, "--out", str(out)]) == 2
    assert runner.WORKERS in one_line(capsys)
    assert not out.exists()


def test_unknown_convergence_target(tmp_path, capsys):
    print("errors: a convergence target with no edge stops check before anything runs")
    report = tmp_path / "report.csv"
    assert run_cli(["check", str(LIBRARY), "--convergence", CELL, "--report", str(report)]) == 2
    assert "--convergence" in one_line(capsys)
    assert not report.exists()


def test_attributes_only_without_a_library(tmp_path, monkeypatch, capsys):
    print("errors: --attributes-only with no library to take tables from stops with a clear message")
    monkeypatch.setattr(characterise, "library_path", lambda cell, corner: tmp_path / "lib" / "absent.lib")
    out = tmp_path / "out"
    assert run_cli(["characterise", CELL, "--attributes-only", "--out", str(out)]) == 2
    assert "absent.lib" in one_line(capsys)
    assert not out.exists()


@pytest.mark.parametrize("error", [direct.MethodError("the bracket ends give the same outcome"),
                                   runner.SimulationError("ngspice failed on a deck")])
def test_method_failure_is_one_line(error, tmp_path, monkeypatch, capsys, extracted):
    print(f"errors: a {type(error).__name__} ends in one line and status 1, not a traceback")

    def fail(*arguments):
        raise error

    monkeypatch.setattr(characterise, "run", fail)
    assert run_cli(["characterise", CELL, "--out", str(tmp_path / "lib")]) == 1
    assert one_line(capsys) == f"asyncsettle: {CELL}: {error}"


@pytest.mark.parametrize("argv", [["characterise"], ["characterise", CELL, "--outt", "x"], ["nocommand"]])
def test_usage_error_is_one_line(argv, capsys):
    print(f"errors: asyncsettle {' '.join(argv)} is refused on one line")
    assert run_cli(argv) == 2
    assert one_line(capsys).startswith("asyncsettle")
