"""Clear errors and nothing written"""

import pytest

from asyncsettle import cells, cli, kits, runner


def run_cli(argv):
    with pytest.raises(SystemExit) as stopped:
        cli.main(argv)
    return stopped.value.code


def test_unknown_cell(tmp_path, capsys):
    print("errors: an unknown cell stops with a clear message and writes nothing")
    assert run_cli(["characterise", "nocell_1", "--out", str(tmp_path)]) == 2
    assert "unknown cell 'nocell_1'" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_unknown_kit(tmp_path, monkeypatch, capsys):
    print("errors: a cell of the kit nokit stops with a clear message and writes nothing")
    folder = tmp_path / "cells"
    folder.mkdir()
    text = (cells.CELLS / "sky130_fd_sc_hd__dfxtp_1.toml").read_text()
    (folder / "nokit_dff_1.toml").write_text(
        text.replace('"sky130_fd_sc_hd__dfxtp_1"', '"nokit_dff_1"').replace('kit = "sky130hd"', 'kit = "nokit"'))
    monkeypatch.setattr(cells, "CELLS", folder)
    out = tmp_path / "lib"
    assert run_cli(["characterise", "nokit_dff_1", "--out", str(out)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not out.exists()
    with pytest.raises(kits.KitError):
        kits.kit("nokit")


def test_missing_ngspice(tmp_path, monkeypatch, capsys):
    print("errors: with no ngspice on PATH the run stops with a clear message and writes nothing")
    monkeypatch.setattr(runner, "BUILD", tmp_path / "build")
    monkeypatch.setenv("PATH", str(tmp_path))
    out = tmp_path / "lib"
    assert run_cli(["characterise", "sky130_fd_sc_hd__dfxtp_1", "--out", str(out)]) == 2
    assert "ngspice is not on PATH" in capsys.readouterr().err
    assert not out.exists()
