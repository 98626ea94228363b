import csv

import pytest

from vestat import check, mc
from vestat.cells import CLASSES
from vestat.check import CheckError, check_history, read_history
from vestat.cli import main

FIELDS = check.HISTORY_FIELDS


def row(deck_offset=30.0, more_offset=30.0, deck_sigma=1.0, more_sigma=1.0):
    return {"cell": "ICGx2_ASAP7_75t_R", "pin": "ENA", "timing_type": "setup_rising", "table": "rise_constraint",
            "point": "sample", "data_slew_ps": 40.0, "clock_slew_ps": 40.0, "cycles": 1, "deck_offset_ps": deck_offset,
            "deck_sigma_ps": deck_sigma, "deck_runs": 80, "more_offset_ps": more_offset,
            "more_sigma_ps": more_sigma, "more_runs": 80}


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
    [checked] = check_history([row(deck_offset=one, more_offset=two)], 0.05, 3.0)
    assert checked["passed"] is passed
    assert checked["offset_error_ps"] == pytest.approx(one - two)


@pytest.mark.parametrize("one, two, passed", [
    (1.029, 1.0, True), (1.031, 1.0, False),
    (0.971, 1.0, True), (0.969, 1.0, False),
])
def test_sigmas_agree_within_a_share_of_the_sigma_with_one_more_cycle(one, two, passed):
    [checked] = check_history([row(deck_sigma=one, more_sigma=two)], 0.05, 3.0)
    assert checked["passed"] is passed
    assert checked["sigma_limit_ps"] == pytest.approx(0.03)


def test_both_figures_must_agree():
    [checked] = check_history([row(deck_offset=30.06, deck_sigma=1.0)], 0.05, 3.0)
    assert not checked["passed"]
    [checked] = check_history([row(deck_offset=30.0, deck_sigma=1.04)], 0.05, 3.0)
    assert not checked["passed"]


# results file

def test_missing_results_fail(tmp_path):
    with pytest.raises(CheckError, match="no such prior cycle result file"):
        read_history(tmp_path / "absent.csv")


def test_garbled_figure_fails(tmp_path):
    path = write(tmp_path / "history.csv", [{**row(), "more_sigma_ps": "n/a"}])
    with pytest.raises(CheckError, match="more_sigma_ps is 'n/a', not a number"):
        read_history(path)


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "history.csv", [{key: value for key, value in row().items() if key != "more_runs"}])
    with pytest.raises(CheckError, match=r"columns \['more_runs'\] are missing"):
        read_history(path)


def test_empty_results_fail(tmp_path):
    path = tmp_path / "history.csv"
    path.write_text(",".join(FIELDS) + "\n")
    with pytest.raises(CheckError, match="no prior cycle result rows"):
        read_history(path)


# command

def test_command_fails_on_a_point_past_its_limit(tmp_path, capsys):
    path = write(tmp_path / "history.csv", [row(), row(deck_offset=30.1)])
    report = tmp_path / "history.md"
    with pytest.raises(SystemExit) as stopped:
        main(["check", "history", "--results", str(path), "--report", str(report)])
    assert stopped.value.code == 1
    assert "1 of 2 points differ with one more prior cycle" in capsys.readouterr().err
    assert report.read_text().count("| FAIL |") == 1


def test_command_passes_and_writes_the_report(tmp_path, capsys):
    path = write(tmp_path / "history.csv", [row(), row(more_offset=30.02, more_sigma=1.01)])
    report = tmp_path / "history.md"
    main(["check", "history", "--results", str(path), "--report", str(report)])
    assert "2 of 2 points agree with one more prior cycle" in capsys.readouterr().out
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


# listed misses

def pending(tmp_path, keys):
    path = tmp_path / "pending"
    path.write_text("# rows\n" + "".join(f"{key}    missed: measured\n" for key in keys))
    return path


KEY = "plan:history:ICGx2_ASAP7_75t_R:ENA:setup_rising:rise_constraint"


def test_listed_miss_does_not_fail(tmp_path, capsys):
    path = write(tmp_path / "history.csv", [row(deck_sigma=1.1)])
    main(["check", "history", "--results", str(path), "--pending", str(pending(tmp_path, [KEY]))])
    assert "0 of 1 points agree with one more prior cycle, 1 listed misses" in capsys.readouterr().out


def test_unlisted_miss_fails(tmp_path):
    path = write(tmp_path / "history.csv", [row(deck_sigma=1.1)])
    other = KEY.replace("rise_constraint", "fall_constraint")
    with pytest.raises(SystemExit) as stopped:
        main(["check", "history", "--results", str(path), "--pending", str(pending(tmp_path, [other]))])
    assert stopped.value.code == 1


def test_listed_row_that_passes_fails(tmp_path, capsys):
    path = write(tmp_path / "history.csv", [row()])
    with pytest.raises(SystemExit):
        main(["check", "history", "--results", str(path), "--pending", str(pending(tmp_path, [KEY]))])
    assert "passes and must leave the pending list" in capsys.readouterr().err


def test_missing_pending_list_fails(tmp_path):
    path = write(tmp_path / "history.csv", [row()])
    with pytest.raises(SystemExit) as stopped:
        main(["check", "history", "--results", str(path), "--pending", str(tmp_path / "absent")])
    assert stopped.value.code == 1
