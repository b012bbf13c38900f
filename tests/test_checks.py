"""Own checks: limits, worst picks and bad inputs"""

import csv
import math
import shutil
import subprocess
import sys

import pytest

from asyncsettle import checks, cli, limits

CASES = checks.ROOT / "tests" / "cases"
TABLE = limits.load()
MODEL = {"td": 322.7e-12, "tau": 69.5e-12, "tw": 5.7e-12}


def figures(**changes):
    found = {"unseen_ratio": 0.5, "captures_above": True, "captures_below": False,
             "tw_difference": 0.1e-12, "tau_hand_pct": 1.0}
    return found | changes


def point_with_error(offset, error):
    return offset, checks.predicted(MODEL, offset) + error


def test_unseen_ratio_just_inside_and_past_the_limit():
    print("checks: an unseen point just inside and just past max(5 % of tcq, 2 ps)")
    offset = 1e-14
    tcq = checks.predicted(MODEL, offset)
    allowed = max(0.05 * tcq, 2e-12)
    assert checks.unseen_ratio(MODEL, [point_with_error(offset, 0.999 * allowed)], TABLE) < 1
    assert checks.unseen_ratio(MODEL, [point_with_error(offset, -1.001 * allowed)], TABLE) > 1
    assert checks.verdicts(figures(unseen_ratio=0.999), TABLE)["unseen points"]
    assert not checks.verdicts(figures(unseen_ratio=1.001), TABLE)["unseen points"]


def test_unseen_floor_of_two_picoseconds():
    print("checks: the 2 ps floor applies where 5 % of tcq is smaller")
    small = {"td": 10e-12, "tau": 1e-12, "tw": 1e-13}
    offset = 1e-14
    tcq = checks.predicted(small, offset)
    assert 0.05 * tcq < 2e-12
    assert checks.unseen_ratio(small, [(offset, tcq + 1.9e-12)], TABLE) == pytest.approx(0.95)


def test_unseen_ratio_takes_the_worst_in_either_order():
    print("checks: the worst unseen point is found whichever comes first")
    good, bad = point_with_error(1e-15, 1e-12), point_with_error(1e-13, 30e-12)
    forward = checks.unseen_ratio(MODEL, [good, bad], TABLE)
    backward = checks.unseen_ratio(MODEL, [bad, good], TABLE)
    assert forward == backward == pytest.approx(30e-12 / (0.05 * bad[1]))


def test_balance_point_verdict():
    print("checks: capture at s0 + 1 ps and none at s0 - 1 ps, and each way of missing")
    assert checks.verdicts(figures(), TABLE)["balance point"]
    assert not checks.verdicts(figures(captures_above=False), TABLE)["balance point"]
    assert not checks.verdicts(figures(captures_below=True), TABLE)["balance point"]
    assert not checks.verdicts(figures(captures_above=False, captures_below=True), TABLE)["balance point"]


def test_tw_limit():
    print("checks: Tw refit just inside and just past 1 ps")
    assert checks.verdicts(figures(tw_difference=0.999e-12), TABLE)["Tw"]
    assert not checks.verdicts(figures(tw_difference=1.001e-12), TABLE)["Tw"]


def test_tau_hand_limit():
    print("checks: tau against the hand calculation just inside and just past 5 %")
    assert checks.verdicts(figures(tau_hand_pct=4.99), TABLE)["tau hand calculation"]
    assert not checks.verdicts(figures(tau_hand_pct=5.01), TABLE)["tau hand calculation"]


def test_refit_window_recovers_tw():
    print("checks: Tw refitted from unseen points with td fixed")
    measured = [(offset, checks.predicted(MODEL, offset)) for offset in (1.3e-15, 2.4e-15, 7.5e-15, 4.2e-14, 1.3e-13)]
    assert checks.refit_window(MODEL["td"], measured) == pytest.approx(MODEL["tw"], rel=1e-6)


def test_hand_tau_refuses_equal_offsets():
    print("checks: the hand calculation refuses two equal offsets")
    with pytest.raises(checks.CheckError):
        checks.hand_tau((1e-15, 9e-10), (1e-15, 8e-10))


def test_unseen_needs_points():
    print("checks: no unseen point is a failure, not a pass")
    with pytest.raises(checks.CheckError):
        checks.unseen_ratio(MODEL, [], TABLE)


def test_unseen_offsets_need_room_beyond_the_ends():
    print("checks: a fit range at the edge of the grid leaves no unseen point beyond it")
    with pytest.raises(checks.CheckError):
        checks.unseen_offsets(1e-16, 1e-13)


@pytest.mark.parametrize("name", ["absent.lib", "no_metastability.lib", "cut_in_group.lib", "not_liberty.lib"])
def test_bad_library_is_refused(name):
    print(f"checks: {name} is refused")
    with pytest.raises(checks.CheckError):
        checks.read_model(CASES / name)


@pytest.mark.parametrize("name", ["absent.lib", "no_metastability.lib", "cut_in_group.lib"])
def test_check_command_fails_on_a_bad_library(name, tmp_path):
    print(f"checks: asyncsettle check fails on {name}")
    assert checks.main([CASES / name], "none:rise", tmp_path / "report.csv") == 1


def test_check_command_fails_with_no_library(tmp_path):
    print("checks: asyncsettle check with nothing to judge fails")
    assert checks.main([], "none:rise", tmp_path / "report.csv") == 1


def test_convergence_limits():
    print("checks: convergence of s0 and tau just inside and just past 0.1 ps and 2 %")
    inside = checks.convergence_verdicts({"s0_difference": 0.099e-12, "tau_difference_pct": 1.99}, TABLE)
    past = checks.convergence_verdicts({"s0_difference": 0.101e-12, "tau_difference_pct": 2.01}, TABLE)
    assert all(inside.values())
    assert not any(past.values())


@pytest.mark.parametrize("change", [('time_unit : "1ns";', 'time_unit : "1 fortnight";'),
                                    ("library (sky130_fd_sc_hd__dfxtp_1__tt) {", "library sky130_fd_sc_hd__dfxtp_1__tt {"),
                                    ("metastability_tau_rise : ", "metastability_tau_rise : fast"),
                                    ("metastability_side_fall : 1;", "metastability_side_fall : 1000000000;")])
def test_garbled_written_library_is_refused(change, tmp_path):
    print(f"checks: a written library with {change[1]!r} is refused")
    path = checks.ROOT / "lib" / "sky130hd" / "sky130_fd_sc_hd__dfxtp_1__tt.lib"
    text = path.read_text()
    assert change[0] in text
    garbled = tmp_path / path.name
    garbled.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(checks.CheckError):
        checks.read_model(garbled)
    assert checks.main([garbled], "none:rise", tmp_path / "report.csv") == 1


# Report and publishing

COMMITTED = {"sky130hd": checks.ROOT / "lib" / "sky130hd" / "sky130_fd_sc_hd__dfxtp_1__tt.lib",
             "sg13g2": checks.ROOT / "lib" / "sg13g2" / "sg13g2_dfrbp_1__typ.lib"}


def garbled_copy(folder, kit="sky130hd"):
    """A copy of a committed library, in a folder of its kit, that cannot be read."""
    source = COMMITTED[kit]
    target = folder / kit / source.name
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(source.read_text().replace('time_unit : "1ns";', 'time_unit : "1 fortnight";', 1))
    return target


def report_rows(path):
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# made by")
    return list(csv.DictReader(lines[1:]))


def git_status():
    return subprocess.run(["git", "status", "--porcelain", "--untracked-files=all"], cwd=checks.ROOT,
                          capture_output=True, text=True, check=True).stdout


def test_check_with_defaults_leaves_tracked_files(tmp_path):
    print("checks: asyncsettle check with default arguments writes only under build/")
    garbled = garbled_copy(tmp_path)
    report = checks.ROOT / "build" / "reports" / "metastability.csv"
    kept = report.read_bytes() if report.is_file() else None
    before = git_status()
    try:
        done = subprocess.run([sys.executable, "-m", "asyncsettle", "check", str(garbled)], cwd=checks.ROOT,
                              capture_output=True, text=True)
        assert done.returncode == 1, done.stdout + done.stderr
        assert git_status() == before
        rows = report_rows(report)
        assert len(rows) == 1 and "fortnight" in rows[0]["verdict"]
    finally:
        if kept is None:
            report.unlink(missing_ok=True)
        else:
            report.write_bytes(kept)


def test_failed_check_writes_a_row_for_every_library(tmp_path):
    print("checks: a check that cannot run writes one row per library, with the reason in the verdict")
    paths = [garbled_copy(tmp_path), CASES / "absent.lib", CASES / "no_metastability.lib"]
    report = tmp_path / "report.csv"
    assert checks.main(paths, None, report) == 1
    rows = report_rows(report)
    assert len(rows) == len(paths)
    verdicts = " | ".join(row["verdict"] for row in rows)
    assert all(row["verdict"].startswith("cannot check: ") for row in rows)
    assert "fortnight" in verdicts and "absent.lib" in verdicts and "lacks metastability_" in verdicts


def test_no_library_is_not_a_header_only_report(tmp_path):
    print("checks: a check given no library still writes a row that says so")
    report = tmp_path / "report.csv"
    assert checks.main([], None, report) == 1
    assert [row["verdict"] for row in report_rows(report)] == ["cannot check: no library was given"]


def test_rows_sorted_whatever_the_order(tmp_path, monkeypatch):
    print("checks: report rows come sorted by kit, cell and edge whatever the order of the libraries")
    monkeypatch.setenv("PATH", str(tmp_path))
    paths = [COMMITTED["sky130hd"], COMMITTED["sg13g2"]]
    found = []
    for order in (paths, paths[::-1]):
        report = tmp_path / "report.csv"
        assert checks.main(order, None, report) == 2
        found.append(report_rows(report))
    assert found[0] == found[1]
    assert [(row["cell"], row["edge"]) for row in found[0]] == [
        ("sg13g2_dfrbp_1", "rise"), ("sg13g2_dfrbp_1", "fall"),
        ("sky130_fd_sc_hd__dfxtp_1", "rise"), ("sky130_fd_sc_hd__dfxtp_1", "fall")]


def test_report_puts_both_readings_side_by_side(tmp_path, monkeypatch):
    print("checks: the report gives td, tau and Tw at 50 % and at the band, with c and c', from the written attributes")
    monkeypatch.setenv("PATH", str(tmp_path))
    report = tmp_path / "report.csv"
    checks.main([COMMITTED["sky130hd"]], None, report)
    _, _, edges = checks.read_model(COMMITTED["sky130hd"])
    for found in report_rows(report):
        model = edges[found["edge"]]
        for column, key in (("td_50_ps", "td_50"), ("td_band_ps", "td"), ("tau_50_ps", "tau_50"), ("tau_band_ps", "tau"),
                            ("tw_50_ps", "tw_50"), ("tw_band_ps", "tw"), ("c_ps", "band_offset")):
            assert float(found[column]) == pytest.approx(model[key] * 1e12, rel=1e-5), column
        assert float(found["c_prime_ps"]) == pytest.approx((model["td"] - model["td_50"]) * 1e12, rel=1e-5)
        assert float(found["td_band_ps"]) > float(found["td_50_ps"])


def test_miss_leaves_the_published_library(tmp_path, capsys):
    print("checks: a miss with --publish leaves the committed library byte-identical and prints what to do")
    published = tmp_path / "lib"
    shutil.copytree(checks.ROOT / "lib", published)
    target = published / "sky130hd" / COMMITTED["sky130hd"].name
    garbled = garbled_copy(tmp_path / "built")
    with pytest.raises(SystemExit) as stopped:
        cli.main(["check", str(garbled), "--publish", str(published), "--report", str(tmp_path / "report.csv")])
    assert stopped.value.code == 1
    assert target.read_bytes() == COMMITTED["sky130hd"].read_bytes()
    assert sorted(path.name for path in published.rglob("*.lib")) == sorted(path.name for path in (checks.ROOT / "lib").rglob("*.lib"))
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith("sky130hd:liberty:sky130_fd_sc_hd__dfxtp_1/tt/present   cannot be checked: ")
               and "fortnight" in line for line in lines)
    assert f"git rm {target}" in lines


def test_pass_is_published(tmp_path):
    print("checks: a library that passed is copied into its kit's folder")
    source = tmp_path / "built" / COMMITTED["sg13g2"].name
    source.parent.mkdir()
    source.write_bytes(COMMITTED["sg13g2"].read_bytes())
    passed = checks.Library(source, "sg13g2_dfrbp_1", "typ", "sg13g2", rows=[((), {"verdict": "pass"})])
    checks.publish_libraries([passed], tmp_path / "lib")
    assert (tmp_path / "lib" / "sg13g2" / source.name).read_bytes() == source.read_bytes()
