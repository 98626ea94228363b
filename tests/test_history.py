import csv

import pytest

from vestat import check, mc
from vestat.cells import CLASSES
from vestat.check import CheckError, check_history, read_history
from vestat.cli import main

FIELDS = check.HISTORY_FIELDS


def row(one_offset=30.0, two_offset=30.0, one_sigma=1.0, two_sigma=1.0):
    return {"cell": "ICGx2_ASAP7_75t_R", "pin": "ENA", "timing_type": "setup_rising", "table": "rise_constraint",
            "point": "sample", "data_slew_ps": 40.0, "clock_slew_ps": 40.0, "one_offset_ps": one_offset,
            "one_sigma_ps": one_sigma, "one_runs": 80, "two_offset_ps": two_offset,
            "two_sigma_ps": two_sigma, "two_runs": 80}


def write(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return path


# limits

@pytest.mark.parametrize("one, two, passed", [
    (30.04, 30.0, True), (30.06, 30.0, False),
    (30.0, 30.04, True), (30.0, 30.06, False),
])
def test_constraints_agree_within_the_search_resolution(one, two, passed):
    [checked] = check_history([row(one_offset=one, two_offset=two)], 0.05, 3.0)
    assert checked["passed"] is passed
    assert checked["offset_error_ps"] == pytest.approx(one - two)


@pytest.mark.parametrize("one, two, passed", [
    (1.029, 1.0, True), (1.031, 1.0, False),
    (0.971, 1.0, True), (0.969, 1.0, False),
])
def test_sigmas_agree_within_a_share_of_the_two_cycle_sigma(one, two, passed):
    [checked] = check_history([row(one_sigma=one, two_sigma=two)], 0.05, 3.0)
    assert checked["passed"] is passed
    assert checked["sigma_limit_ps"] == pytest.approx(0.03)


def test_both_figures_must_agree():
    [checked] = check_history([row(one_offset=30.06, one_sigma=1.0)], 0.05, 3.0)
    assert not checked["passed"]
    [checked] = check_history([row(one_offset=30.0, one_sigma=1.04)], 0.05, 3.0)
    assert not checked["passed"]


# results file

def test_missing_results_fail(tmp_path):
    with pytest.raises(CheckError, match="no such prior cycle result file"):
        read_history(tmp_path / "absent.csv")


def test_garbled_figure_fails(tmp_path):
    path = write(tmp_path / "history.csv", [{**row(), "two_sigma_ps": "n/a"}])
    with pytest.raises(CheckError, match="two_sigma_ps is 'n/a', not a number"):
        read_history(path)


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "history.csv", [{key: value for key, value in row().items() if key != "two_runs"}])
    with pytest.raises(CheckError, match=r"columns \['two_runs'\] are missing"):
        read_history(path)


def test_empty_results_fail(tmp_path):
    path = tmp_path / "history.csv"
    path.write_text(",".join(FIELDS) + "\n")
    with pytest.raises(CheckError, match="no prior cycle result rows"):
        read_history(path)


# command

def test_command_fails_on_a_point_past_its_limit(tmp_path, capsys):
    path = write(tmp_path / "history.csv", [row(), row(one_offset=30.1)])
    report = tmp_path / "history.md"
    with pytest.raises(SystemExit) as stopped:
        main(["check", "history", "--results", str(path), "--report", str(report)])
    assert stopped.value.code == 1
    assert "1 of 2 points differ between one and two prior cycles" in capsys.readouterr().err
    assert report.read_text().count("| FAIL |") == 1


def test_command_passes_and_writes_the_report(tmp_path, capsys):
    path = write(tmp_path / "history.csv", [row(), row(two_offset=30.02, two_sigma=1.01)])
    report = tmp_path / "history.md"
    main(["check", "history", "--results", str(path), "--report", str(report)])
    assert "all 2 points agree" in capsys.readouterr().out
    assert report.read_text().count("| pass |") == 2


def test_config_without_limits_fails(tmp_path):
    config = tmp_path / "local.toml"
    config.write_text("[montecarlo]\nhistory_bound_ps = 0.05\n")
    path = write(tmp_path / "history.csv", [row()])
    with pytest.raises(SystemExit) as stopped:
        main(["check", "history", "--results", str(path), "--config", str(config)])
    assert stopped.value.code == 1


# run

def test_a_flip_flop_has_no_prior_cycles_to_compare():
    cell = CLASSES["flip_flop_rising"].build("DFFHQNx1_ASAP7_75t_R", ["VSS", "VDD", "CLK", "D", "QN"], [],
                                             "storage=A,B,C,E")
    with pytest.raises(mc.MonteCarloError, match="writes its own clocked history"):
        mc.history_check(None, cell, "setup_rising", "rise_constraint", {"name": "sample"})
