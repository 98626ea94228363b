import copy
import csv

import pytest

from vestat import check, cli, config, kit, liberty, stats
from vestat.mc import FIELDS, VALUE_FIELDS

CELL = "INVx1_ASAP7_75t_R"
COMMENT = "vestat test library"
INDEX_1 = [10.0, 40.0, 160.0]
INDEX_2 = [1.0, 4.0, 16.0]
MEANS = {
    "cell_rise": [[8.1, 11.2, 19.5], [12.3, 15.6, 24.1], [25.4, 29.0, 38.7]],
    "cell_fall": [[7.3, 10.1, 17.8], [11.5, 14.2, 22.6], [24.0, 27.3, 36.9]],
    "rise_transition": [[9.6, 14.8, 31.2], [13.4, 18.1, 34.5], [30.7, 33.9, 47.2]],
    "fall_transition": [[8.2, 12.9, 27.4], [12.1, 16.3, 30.8], [28.5, 31.6, 43.0]],
}
SIGMAS = {
    "ocv_sigma_cell_rise": [[5.2, 6.1, 8.3], [5.9, 7.0, 9.6], [7.4, 8.8, 12.1]],
    "ocv_sigma_cell_fall": [[4.8, 5.5, 7.7], [5.3, 6.4, 8.9], [6.6, 8.1, 11.2]],
    "ocv_sigma_rise_transition": [[1.1, 1.3, 1.8], [1.2, 1.5, 2.1], [1.6, 1.9, 2.6]],
    "ocv_sigma_fall_transition": [[0.9, 1.2, 1.7], [1.0, 1.4, 2.0], [1.3, 1.8, 2.4]],
}

# slew 32.5 ps is three quarters of the way from 10 to 40 and load 7 fF a quarter of the way from 4 to 16
SLEW, LOAD = 32.5, 7.0
# 0.1875 x 6.1 + 0.5625 x 7.0 + 0.0625 x 8.3 + 0.1875 x 9.6
RISE_SIGMA = 7.4
# 0.1875 x 1.3 + 0.5625 x 1.5 + 0.0625 x 1.8 + 0.1875 x 2.1
TRANSITION_SIGMA = 1.59375

CONFIG_TEXT = """\
[kit]
header = "{header}"
library = "vestat_test"

[variation]
vth_sigma_one_fin_mv = 25.0

[simulation]
method = "trap"

[montecarlo]
samples = 500
seed = 1729
bootstrap_resamples = 2000
bootstrap_seed = 4242
bound_pct = 10.0
bound_ps = 0.3
constraint_bound_ps = 0.3
value_bound_pct = 5.0
value_bound_ps = 2.0

[sample]
mean_pct = 1.0
mean_ps = 0.1
sigma_pct = 3.0
sigma_ps = 0.05
"""


@pytest.fixture(scope="module")
def header():
    result = kit.read_header(config.load()["kit"]["header"])
    result["name"] = "vestat_test"
    return result


def cell_model(sigmas=None, means=None):
    tables = {**copy.deepcopy(means or MEANS), **copy.deepcopy(SIGMAS if sigmas is None else sigmas)}
    grid = {"index_1": list(INDEX_1), "index_2": list(INDEX_2)}
    power = [[0.5 + 0.1 * i + 0.03 * j for j in range(3)] for i in range(3)]
    return {
        "name": CELL,
        "area": 0.04374,
        "pg_pins": [("VDD", "primary_power"), ("VSS", "primary_ground")],
        "leakage": {"cell_leakage_power": 12.5, "states": [("!A", 10.5), ("A", 14.5)]},
        "ff": None,
        "pins": [
            {"name": "A", "direction": "input", "clock": False, "capacitance": 0.62, "rise_capacitance": 0.62,
             "fall_capacitance": 0.6},
            {"name": "Y", "direction": "output", "function": "!A", "max_capacitance": 16.0,
             "timing": [{"related_pin": "A", "timing_type": "combinational", "timing_sense": "negative_unate",
                         "template": "delay_template_7x7", **grid, "tables": tables}],
             "internal_power": [{"related_pin": "A", "template": "power_template_7x7", **grid,
                                 "rise_power": power, "fall_power": power}]},
        ],
    }


def write_lib(folder, header, **tables):
    folder.mkdir(parents=True, exist_ok=True)
    liberty.write_cell_library(folder / f"{CELL}.lib", header, cell_model(**tables), COMMENT)
    return folder


def result_row(table, reference, point="middle", slew=SLEW, load=LOAD, **changes):
    row = {
        "cell": CELL, "pin": "Y", "related_pin": "A", "timing_type": "combinational", "table": table,
        "point": point, "slew_ps": slew, "load_ff": load, "samples": 500, "seed": 1729,
        "nominal_ps": 12.0, "sigma_lin_ps": reference * 0.98, "mc_sigma_ps": reference * 1.01,
        "mc_low_ps": reference * 0.95, "mc_high_ps": reference * 1.07, "cv_sigma_ps": reference,
        "cv_low_ps": reference * 0.97, "cv_high_ps": reference * 1.03,
    }
    row.update(changes)
    return row


def write_results(path, rows, fields=FIELDS):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: repr(value) if isinstance(value, float) else value for key, value in row.items()})
    return path


def read_csv(path):
    with path.open(newline="") as handle:
        return list(csv.DictReader(handle))


@pytest.fixture
def folders(tmp_path, header):
    return {"lib": write_lib(tmp_path / "lib", header), "config": write_config(tmp_path)}


def write_config(tmp_path):
    path = tmp_path / "check.toml"
    path.write_text(CONFIG_TEXT.format(header=config.load()["kit"]["header"]))
    return path


def run_check(capsys, folders, results, *options):
    argv = ["check", "sigma", "--results", *[str(path) for path in results], "--lib", str(folders["lib"]),
            "--config", str(folders["config"]), *options]
    try:
        cli.main(argv)
        status = 0
    except SystemExit as error:
        status = error.code
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def checked(folders, rows, tmp_path):
    results = write_results(tmp_path / "results.csv", rows)
    return check.check_sigma(check.read_results(results), [folders["lib"]], 10.0, 0.3)


def test_library_sigma_interpolated_by_hand(folders, tmp_path):
    rows = checked(folders, [result_row("cell_rise", 7.0), result_row("rise_transition", 1.5)], tmp_path)

    assert rows[0]["library_sigma_ps"] == pytest.approx(RISE_SIGMA, abs=1e-9)
    assert rows[1]["library_sigma_ps"] == pytest.approx(TRANSITION_SIGMA, abs=1e-9)
    assert stats.bilinear(INDEX_1, INDEX_2, SIGMAS["ocv_sigma_cell_rise"], SLEW, LOAD) == pytest.approx(RISE_SIGMA)


@pytest.mark.parametrize("reference, passed", [
    (RISE_SIGMA / 1.1 + 0.001, True),
    (RISE_SIGMA / 1.1 - 0.001, False),
    (RISE_SIGMA / 0.9 - 0.001, True),
    (RISE_SIGMA / 0.9 + 0.001, False),
], ids=["above inside", "above outside", "below inside", "below outside"])
def test_ten_percent_bound(folders, tmp_path, reference, passed):
    row = checked(folders, [result_row("cell_rise", reference)], tmp_path)[0]

    assert row["error_ps"] == pytest.approx(RISE_SIGMA - reference, abs=1e-9)
    assert row["limit_ps"] == pytest.approx(0.1 * reference, abs=1e-9)
    assert row["passed"] is passed


@pytest.mark.parametrize("reference, passed", [
    (TRANSITION_SIGMA - 0.299, True),
    (TRANSITION_SIGMA - 0.301, False),
    (TRANSITION_SIGMA + 0.299, True),
    (TRANSITION_SIGMA + 0.301, False),
], ids=["above inside", "above outside", "below inside", "below outside"])
def test_floor_bound(folders, tmp_path, reference, passed):
    row = checked(folders, [result_row("rise_transition", reference)], tmp_path)[0]

    assert row["limit_ps"] == pytest.approx(0.3, abs=1e-12)
    assert row["passed"] is passed


def test_command_passes(capsys, folders, tmp_path):
    results = write_results(tmp_path / "results.csv", [result_row("cell_rise", RISE_SIGMA / 1.1 + 0.001),
                                                       result_row("rise_transition", TRANSITION_SIGMA + 0.299)])

    status, out, err = run_check(capsys, folders, [results])

    assert status == 0, err
    assert "all 2 sigma figures within their bound" in out


def test_command_fails_on_a_miss(capsys, folders, tmp_path):
    results = write_results(tmp_path / "results.csv", [result_row("cell_rise", RISE_SIGMA / 1.1 + 0.001),
                                                       result_row("rise_transition", TRANSITION_SIGMA - 0.301)])

    status, out, err = run_check(capsys, folders, [results])

    assert status == 1
    assert "1 of 2 sigma figures miss their bound" in err
    assert "rise_transition at middle, +0.301 ps against a limit of 0.300 ps" in err
    assert "MISS" in out


# the rows near, far and low miss by these errors in ps, and the row ok passes
MISSES = {"near": 1.0, "far": 1.5, "low": -2.0, "ok": 0.2}


@pytest.mark.parametrize("order, worst", [
    (["near", "far", "ok"], "far, +1.500 ps against a limit of 0.590 ps"),
    (["far", "ok", "near"], "far, +1.500 ps against a limit of 0.590 ps"),
    (["near", "far", "low", "ok"], "low, -2.000 ps against a limit of 0.940 ps"),
    (["low", "ok", "far", "near"], "low, -2.000 ps against a limit of 0.940 ps"),
])
def test_command_names_the_worst_miss(capsys, folders, tmp_path, order, worst):
    rows = [result_row("cell_rise", RISE_SIGMA - MISSES[name], point=name) for name in order]
    results = write_results(tmp_path / "results.csv", rows)

    status, _, err = run_check(capsys, folders, [results])

    assert status == 1
    assert f"{len(order) - 1} of {len(order)} sigma figures miss their bound" in err
    assert f"the worst is {CELL} A to Y cell_rise at {worst}" in err


def test_command_reads_several_result_files(capsys, folders, tmp_path):
    first = write_results(tmp_path / "first.csv", [result_row("cell_rise", RISE_SIGMA - 1.0, point="near")])
    second = write_results(tmp_path / "second.csv", [result_row("cell_rise", RISE_SIGMA + 2.0, point="high")])

    status, _, err = run_check(capsys, folders, [first, second])

    assert status == 1
    assert "2 of 2 sigma figures miss" in err
    assert "at high, -2.000 ps" in err


def test_results_file_missing(capsys, folders, tmp_path):
    status, _, err = run_check(capsys, folders, [tmp_path / "none.csv"])

    assert status == 1
    assert f"{tmp_path / 'none.csv'}: no such Monte Carlo result file" in err


@pytest.mark.parametrize("column", check.RESULT_FIELDS)
def test_results_column_missing(capsys, folders, tmp_path, column):
    fields = [field for field in FIELDS if field != column]
    results = write_results(tmp_path / "results.csv", [result_row("cell_rise", 7.0)], fields)

    status, _, err = run_check(capsys, folders, [results])

    assert status == 1
    assert f"columns ['{column}'] are missing" in err


@pytest.mark.parametrize("column", ["slew_ps", "load_ff", "cv_sigma_ps"])
@pytest.mark.parametrize("text", ["7,0", "", "nan", "inf"])
def test_results_number_garbled(capsys, folders, tmp_path, column, text):
    results = write_results(tmp_path / "results.csv", [result_row("cell_rise", 7.0),
                                                       result_row("cell_rise", 7.0, **{column: text})])

    status, _, err = run_check(capsys, folders, [results])

    assert status == 1
    assert f"{results}:3: {column} is" in err


@pytest.mark.parametrize("column", ["mc_sigma_ps", "cv_high_ps"])
def test_report_column_missing(capsys, folders, tmp_path, column):
    fields = [field for field in FIELDS if field != column]
    results = write_results(tmp_path / "results.csv", [result_row("cell_rise", 7.0)], fields)

    status, _, err = run_check(capsys, folders, [results], "--report", str(tmp_path / "report.md"))

    assert status == 1
    assert column in err


def test_report_number_garbled(capsys, folders, tmp_path):
    results = write_results(tmp_path / "results.csv", [result_row("cell_rise", 7.0, mc_low_ps="6,9")])

    status, _, err = run_check(capsys, folders, [results], "--report", str(tmp_path / "report.md"))

    assert status == 1
    assert "mc_low_ps" in err


def test_results_without_rows(capsys, folders, tmp_path):
    results = write_results(tmp_path / "results.csv", [])

    status, _, err = run_check(capsys, folders, [results])

    assert status == 1
    assert f"{results}: no result rows" in err


def test_results_empty_file(capsys, folders, tmp_path):
    results = tmp_path / "results.csv"
    results.write_text("")

    status, _, err = run_check(capsys, folders, [results])

    assert status == 1
    assert "are missing" in err


def test_reference_sigma_not_positive(capsys, folders, tmp_path):
    results = write_results(tmp_path / "results.csv", [result_row("cell_rise", 0.0)])

    status, _, err = run_check(capsys, folders, [results])

    assert status == 1
    assert "reference sigma 0.0 is not positive" in err


@pytest.mark.parametrize("changes, message", [
    ({"slew": 200.0}, "index_1 point 200.0 is outside the table's range 10.0 to 160.0"),
    ({"load": 0.5}, "index_2 point 0.5 is outside the table's range 1.0 to 16.0"),
], ids=["slew", "load"])
def test_point_outside_the_table(capsys, folders, tmp_path, changes, message):
    results = write_results(tmp_path / "results.csv", [result_row("cell_rise", 7.0, **changes)])

    status, _, err = run_check(capsys, folders, [results])

    assert status == 1
    assert message in err


def test_library_file_missing(capsys, folders, tmp_path):
    results = write_results(tmp_path / "results.csv", [result_row("cell_rise", 7.0, cell="BUFx2_ASAP7_75t_R")])

    status, _, err = run_check(capsys, folders, [results])

    assert status == 1
    assert f"no library file for BUFx2_ASAP7_75t_R in {folders['lib']}" in err


def test_library_file_garbled(capsys, folders, tmp_path):
    (folders["lib"] / f"{CELL}.lib").write_text("library (vestat_test) {\n  cell (INVx1 {\n")
    results = write_results(tmp_path / "results.csv", [result_row("cell_rise", 7.0)])

    status, _, err = run_check(capsys, folders, [results])

    assert status == 1
    assert "does not parse" in err


def test_library_folders_searched_in_order(folders, tmp_path, header):
    doubled = {name: [[2 * value for value in row] for row in values] for name, values in SIGMAS.items()}
    first = write_lib(tmp_path / "first", header, sigmas=doubled)
    results = write_results(tmp_path / "results.csv", [result_row("cell_rise", 7.0)])

    rows = check.check_sigma(check.read_results(results), [first, folders["lib"]], 10.0, 0.3)
    again = check.check_sigma(check.read_results(results), [folders["lib"], first], 10.0, 0.3)

    assert rows[0]["library_sigma_ps"] == pytest.approx(2 * RISE_SIGMA, abs=1e-9)
    assert again[0]["library_sigma_ps"] == pytest.approx(RISE_SIGMA, abs=1e-9)


@pytest.mark.parametrize("changes, missing", [
    ({"related_pin": "B"}, "ocv_sigma_cell_rise for B to Y"),
    ({"pin": "Z"}, "ocv_sigma_cell_rise for A to Z"),
    ({"timing_type": "rising_edge"}, "ocv_sigma_cell_rise for A to Y"),
], ids=["related pin", "pin", "timing type"])
def test_timing_group_missing(capsys, folders, tmp_path, changes, missing):
    results = write_results(tmp_path / "results.csv", [result_row("cell_rise", 7.0, **changes)])

    status, _, err = run_check(capsys, folders, [results])

    assert status == 1
    assert f"{CELL}: the library has no {missing}" in err


def test_sigma_table_missing(capsys, tmp_path, header):
    sigmas = {name: values for name, values in SIGMAS.items() if name != "ocv_sigma_fall_transition"}
    folders = {"lib": write_lib(tmp_path / "lib", header, sigmas=sigmas), "config": write_config(tmp_path)}
    results = write_results(tmp_path / "results.csv", [result_row("cell_rise", 7.0),
                                                       result_row("fall_transition", 1.3)])

    status, _, err = run_check(capsys, folders, [results])

    assert status == 1
    assert f"{CELL}: the library has no ocv_sigma_fall_transition for A to Y" in err


def test_library_without_sigma_tables(capsys, tmp_path, header):
    folders = {"lib": write_lib(tmp_path / "lib", header, sigmas={}), "config": write_config(tmp_path)}
    results = write_results(tmp_path / "results.csv", [result_row("cell_rise", 7.0)])

    status, _, err = run_check(capsys, folders, [results])

    assert status == 1
    assert f"{CELL}: the library has no sigma tables" in err


def test_recorded_tables_digest(capsys, folders, tmp_path, header):
    results = write_results(tmp_path / "results.csv", [result_row("cell_rise", 7.0),
                                                       result_row("rise_transition", 1.5)])
    recorded = tmp_path / "checked.csv"

    status, _, err = run_check(capsys, folders, [results], "--out", str(recorded))
    assert status == 0, err
    digests = {row["tables_sha256"] for row in read_csv(recorded)}
    assert len(digests) == 1 and len(digests.pop()) == 64

    status, _, err = run_check(capsys, folders, [recorded])
    assert status == 0, err

    # the changed corner lies outside the cell that both rows interpolate in
    changed = copy.deepcopy(SIGMAS)
    changed["ocv_sigma_cell_rise"][2][2] = 12.2
    write_lib(folders["lib"], header, sigmas=changed)

    status, _, err = run_check(capsys, folders, [recorded])
    assert status == 1
    assert (f"{CELL}: its sigma tables changed since these Monte Carlo results were recorded; "
            "run the Monte Carlo again") in err

    status, _, err = run_check(capsys, folders, [results])
    assert status == 0, err


def test_recorded_tables_digest_ignores_the_means(capsys, folders, tmp_path, header):
    results = write_results(tmp_path / "results.csv", [result_row("cell_rise", 7.0)])
    recorded = tmp_path / "checked.csv"
    status, _, err = run_check(capsys, folders, [results], "--out", str(recorded))
    assert status == 0, err

    means = copy.deepcopy(MEANS)
    means["cell_rise"][2][2] = 40.0
    write_lib(folders["lib"], header, means=means)

    status, _, err = run_check(capsys, folders, [recorded])
    assert status == 0, err


def report_rows(path):
    lines = path.read_text().splitlines()
    start = lines.index("|---|---|---|---|---|---|---|---|---|---|---|---|")
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[start + 1:] if line.startswith("|")]


def test_report_rows_match_the_checked_csv(capsys, folders, tmp_path):
    results = write_results(tmp_path / "results.csv", [
        result_row("cell_rise", RISE_SIGMA / 1.1 + 0.001, point="middle"),
        result_row("rise_transition", TRANSITION_SIGMA - 0.301, point="last"),
        result_row("cell_rise", 7.0, point="first"),
    ])
    recorded, report = tmp_path / "checked.csv", tmp_path / "report.md"

    status, _, _ = run_check(capsys, folders, [results], "--out", str(recorded), "--report", str(report))

    assert status == 1
    rows = read_csv(recorded)
    table = report_rows(report)
    assert len(table) == len(rows) == 3
    for line, row in zip(table, rows):
        assert line[:4] == [row["cell"], f"{row['related_pin']} to {row['pin']}", row["table"], row["point"]]
        numbers = {4: "library_sigma_ps", 5: "mc_sigma_ps", 7: "cv_sigma_ps", 9: "error_ps", 10: "limit_ps"}
        for column, key in numbers.items():
            assert float(line[column]) == pytest.approx(float(row[key]), abs=5.1e-4), key
        for column, (low, high) in {6: ("mc_low_ps", "mc_high_ps"), 8: ("cv_low_ps", "cv_high_ps")}.items():
            first, second = (float(word) for word in line[column].split(" to "))
            assert first == pytest.approx(float(row[low]), abs=5.1e-4)
            assert second == pytest.approx(float(row[high]), abs=5.1e-4)
        assert line[11] == {"True": "pass", "False": "miss"}[row["passed"]]
    assert [line[11] for line in table] == ["pass", "miss", "pass"]


def test_report_states_the_bound_and_seeds(capsys, folders, tmp_path):
    results = write_results(tmp_path / "results.csv", [result_row("cell_rise", 7.0)])
    report = tmp_path / "report.md"

    run_check(capsys, folders, [results], "--report", str(report))

    text = report.read_text()
    assert text.startswith("# Sigma at unseen points\n")
    assert "Threshold sigma 25 mV for one fin" in text
    assert "Sample seed 1729, 500 samples a point, 2000 bootstrap resamples with seed 4242" in text
    assert "Bound 10% of the control-variate reference or 0.3 ps, whichever is larger" in text


def test_report_names_the_command_given(capsys, folders, tmp_path):
    results = write_results(tmp_path / "results.csv", [result_row("cell_rise", 7.0)])
    report = tmp_path / "report.md"

    run_check(capsys, folders, [results], "--report", str(report))

    assert f"`vestat check sigma --results {results} " in report.read_text()


# constraint sigma and values

FLOP = "DFFHQNx1_ASAP7_75t_R"
DATA = [10.0, 40.0, 160.0]
CLOCK = [20.0, 80.0, 320.0]
PULSE = [10.0, 40.0, 160.0]
CONSTRAINTS = {
    "setup_rising": {
        "rise_constraint": [[12.0, 14.0, 19.0], [15.0, 18.0, 24.0], [30.0, 36.0, 52.0]],
        "fall_constraint": [[14.5, 16.0, 21.5], [17.0, 20.5, 27.0], [33.0, 40.0, 57.0]],
        "ocv_sigma_rise_constraint": [[0.8, 1.0, 1.5], [1.1, 1.4, 2.0], [2.2, 4.1, 6.0]],
        "ocv_sigma_fall_constraint": [[0.9, 1.1, 1.6], [1.2, 1.5, 2.1], [2.4, 4.3, 6.3]],
    },
    "hold_rising": {
        "rise_constraint": [[-4.0, -2.5, 1.0], [-6.0, -5.0, -1.5], [-40.0, -56.0, -80.0]],
        "fall_constraint": [[-3.0, -1.0, 2.5], [-5.5, -4.0, -0.5], [-35.0, -50.0, -72.0]],
        "ocv_sigma_rise_constraint": [[0.6, 0.8, 1.2], [0.9, 1.1, 1.7], [1.9, 3.3, 5.0]],
        "ocv_sigma_fall_constraint": [[0.7, 0.9, 1.3], [1.0, 1.2, 1.8], [2.0, 3.5, 5.2]],
    },
}
PULSE_WIDTHS = {"rise_constraint": [[30.0, 34.0, 45.0]], "fall_constraint": [[27.0, 31.5, 41.0]]}

# data slew 25 ps is half way from 10 to 40 and clock slew 35 ps a quarter of the way from 20 to 80
FIRST = {"point": "first", "data": 25.0, "clock": 35.0}
# data slew 130 ps is three quarters of the way from 40 to 160 and clock slew 140 ps a quarter from 80 to 320
LAST = {"point": "last", "data": 130.0, "clock": 140.0}
# 0.375 x 12 + 0.375 x 15 + 0.125 x 18 + 0.125 x 14
SETUP_FIRST = 14.125
# 0.1875 x 18 + 0.5625 x 36 + 0.1875 x 52 + 0.0625 x 24
SETUP_LAST = 34.875
# 0.1875 x -5 + 0.5625 x -56 + 0.1875 x -80 + 0.0625 x -1.5
HOLD_LAST = -47.53125
# 0.375 x 0.8 + 0.375 x 1.1 + 0.125 x 1.4 + 0.125 x 1.0
SETUP_SIGMA_FIRST = 1.0125
# 0.1875 x 1.4 + 0.5625 x 4.1 + 0.1875 x 6.0 + 0.0625 x 2.0
SETUP_SIGMA_LAST = 3.81875
# 0.1875 x 1.2 + 0.5625 x 3.5 + 0.1875 x 5.2 + 0.0625 x 1.8
HOLD_SIGMA_LAST = 3.28125


def flop_model():
    constraint_grid = {"template": "constraint_template_7x7", "index_1": list(DATA), "index_2": list(CLOCK)}
    checks = [{"related_pin": "CLK", "timing_type": timing_type, "timing_sense": None, **constraint_grid,
               "tables": copy.deepcopy(tables)} for timing_type, tables in CONSTRAINTS.items()]
    pulse = {"related_pin": "CLK", "timing_type": "min_pulse_width", "timing_sense": None,
             "template": "mpw_constraint_template_7x7", "index_1": list(PULSE), "index_2": None,
             "tables": copy.deepcopy(PULSE_WIDTHS)}
    edge = {"related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": None, "template": "delay_template_7x7",
            "index_1": list(INDEX_1), "index_2": list(INDEX_2),
            "tables": {**copy.deepcopy(MEANS), **copy.deepcopy(SIGMAS)}}
    clock = {"name": "CLK", "direction": "input", "clock": True, "capacitance": 0.52, "rise_capacitance": 0.52,
             "fall_capacitance": 0.5, "timing": [pulse]}
    data = {"name": "D", "direction": "input", "clock": False, "capacitance": 0.61, "rise_capacitance": 0.61,
            "fall_capacitance": 0.6, "timing": checks}
    output = {"name": "QN", "direction": "output", "function": "IQN", "max_capacitance": 16.0, "timing": [edge]}
    return {
        "name": FLOP,
        "area": 0.2916,
        "pg_pins": [("VDD", "primary_power"), ("VSS", "primary_ground")],
        "leakage": {"cell_leakage_power": 45.5, "states": [("CLK&D", 44.5), ("!CLK&!D", 46.5)]},
        "ff": {"variables": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "D"},
        "pins": [clock, data, output],
    }


def timing_groups(model):
    return [(pin["name"], timing) for pin in model["pins"] for timing in pin.get("timing", [])]


@pytest.fixture
def flop_folders(folders, header):
    liberty.write_cell_library(folders["lib"] / f"{FLOP}.lib", header, flop_model(), COMMENT)
    return folders


def constraint_row(timing_type, table, reference, at, **changes):
    return result_row(table, reference, point=at["point"], slew=at["data"], load=at["clock"], cell=FLOP, pin="D",
                      related_pin="CLK", timing_type=timing_type, **changes)


def constraint_checked(flop_folders, rows, tmp_path, bound=0.3):
    results = write_results(tmp_path / "results.csv", rows)
    return check.check_sigma(check.read_results(results), [flop_folders["lib"]], 10.0, 0.3, bound)


def test_constraint_sigma_interpolated_on_data_and_clock_slew(flop_folders, tmp_path):
    rows = constraint_checked(flop_folders, [
        constraint_row("setup_rising", "rise_constraint", 1.0, FIRST),
        constraint_row("setup_rising", "rise_constraint", 4.0, LAST),
        constraint_row("hold_rising", "fall_constraint", 3.0, LAST),
    ], tmp_path)

    assert [row["library_sigma_ps"] for row in rows] == pytest.approx(
        [SETUP_SIGMA_FIRST, SETUP_SIGMA_LAST, HOLD_SIGMA_LAST], abs=1e-9)


@pytest.mark.parametrize("timing_type, sigma", [("setup_rising", SETUP_SIGMA_LAST), ("hold_rising", HOLD_SIGMA_LAST)])
@pytest.mark.parametrize("offset, passed", [(0.299, True), (0.301, False), (-0.299, True), (-0.301, False)])
def test_constraint_sigma_bound(flop_folders, tmp_path, timing_type, sigma, offset, passed):
    table = "rise_constraint" if timing_type == "setup_rising" else "fall_constraint"
    row = constraint_checked(flop_folders, [constraint_row(timing_type, table, sigma - offset, LAST)], tmp_path)[0]

    assert row["error_ps"] == pytest.approx(offset, abs=1e-9)
    assert row["limit_ps"] == pytest.approx(0.3, abs=1e-12)
    assert row["passed"] is passed


def test_constraint_sigma_takes_no_percentage(flop_folders, tmp_path):
    # 10% of the reference would allow 0.42 ps here
    reference = SETUP_SIGMA_LAST + 0.35
    rows = constraint_checked(flop_folders, [constraint_row("setup_rising", "rise_constraint", reference, LAST),
                                             result_row("cell_rise", RISE_SIGMA + 0.35)], tmp_path)

    assert rows[0]["limit_ps"] == pytest.approx(0.3) and rows[0]["passed"] is False
    assert rows[1]["limit_ps"] == pytest.approx(0.1 * (RISE_SIGMA + 0.35)) and rows[1]["passed"] is True


@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
def test_constraint_sigma_needs_the_constraint_bound(flop_folders, tmp_path, timing_type):
    rows = [result_row("cell_rise", 7.0), constraint_row(timing_type, "rise_constraint", 1.0, FIRST)]

    with pytest.raises(check.CheckError, match=f"{FLOP}: a constraint row needs the constraint sigma bound"):
        constraint_checked(flop_folders, rows, tmp_path, bound=None)


def test_command_checks_delay_rows_without_the_constraint_bound(capsys, folders, tmp_path):
    folders["config"].write_text(folders["config"].read_text().replace("constraint_bound_ps = 0.3\n", ""))
    results = write_results(tmp_path / "results.csv", [result_row("cell_rise", RISE_SIGMA)])

    status, _, err = run_check(capsys, folders, [results])

    assert status == 0, err


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
@pytest.mark.parametrize("delay_miss, constraint_miss, worst", [
    (1.0, -0.6, f"{CELL} A to Y cell_rise at middle, +1.000 ps against a limit of 0.640 ps"),
    (0.7, -0.9, f"{FLOP} CLK to D setup_rising rise_constraint at last, -0.900 ps against a limit of 0.300 ps"),
])
def test_command_names_the_worst_constraint_miss(capsys, flop_folders, tmp_path, reverse, delay_miss,
                                                 constraint_miss, worst):
    rows = [result_row("cell_rise", RISE_SIGMA - delay_miss),
            constraint_row("setup_rising", "rise_constraint", SETUP_SIGMA_LAST - constraint_miss, LAST)]
    results = write_results(tmp_path / "results.csv", rows[::-1] if reverse else rows)

    status, _, err = run_check(capsys, flop_folders, [results])

    assert status == 1
    assert f"the worst is {worst}" in err


def test_command_names_the_timing_type_of_the_worst_constraint_miss(capsys, flop_folders, tmp_path):
    rows = [constraint_row("setup_rising", "rise_constraint", SETUP_SIGMA_LAST - 0.4, LAST),
            constraint_row("hold_rising", "rise_constraint", 2.0, LAST)]
    results = write_results(tmp_path / "results.csv", rows)

    status, _, err = run_check(capsys, flop_folders, [results])

    assert status == 1
    assert "hold_rising" in err


def value_row(timing_type, table, fresh, at, **changes):
    row = {"cell": FLOP, "pin": "D", "related_pin": "CLK", "timing_type": timing_type, "table": table,
           "point": at["point"], "slew_ps": at["data"], "load_ff": at["clock"], "fresh_ps": fresh, "runs": 14}
    row.update(changes)
    return row


def values_checked(flop_folders, rows, tmp_path):
    results = write_results(tmp_path / "values.csv", rows, VALUE_FIELDS)
    return check.check_values(check.read_values(results), [flop_folders["lib"]], 5.0, 2.0)


def run_cli(capsys, *argv):
    try:
        cli.main([str(word) for word in argv])
        status = 0
    except SystemExit as error:
        status = error.code
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_constraint_values_interpolated_on_data_and_clock_slew(flop_folders, tmp_path):
    rows = values_checked(flop_folders, [
        value_row("setup_rising", "rise_constraint", 14.0, FIRST),
        value_row("setup_rising", "rise_constraint", 35.0, LAST),
        value_row("hold_rising", "rise_constraint", -47.0, LAST),
    ], tmp_path)

    assert [row["library_ps"] for row in rows] == pytest.approx([SETUP_FIRST, SETUP_LAST, HOLD_LAST], abs=1e-9)
    assert stats.bilinear(DATA, CLOCK, CONSTRAINTS["setup_rising"]["rise_constraint"], 140.0, 130.0) != \
        pytest.approx(SETUP_LAST)


@pytest.mark.parametrize("value, fresh, passed", [
    (SETUP_FIRST, SETUP_FIRST - 1.999, True),
    (SETUP_FIRST, SETUP_FIRST - 2.001, False),
    (SETUP_FIRST, SETUP_FIRST + 1.999, True),
    (SETUP_FIRST, SETUP_FIRST + 2.001, False),
    (HOLD_LAST, HOLD_LAST / 1.05 - 0.001, True),
    (HOLD_LAST, HOLD_LAST / 1.05 + 0.001, False),
    (HOLD_LAST, HOLD_LAST / 0.95 + 0.001, True),
    (HOLD_LAST, HOLD_LAST / 0.95 - 0.001, False),
], ids=["floor above inside", "floor above outside", "floor below inside", "floor below outside",
        "percent below inside", "percent below outside", "percent above inside", "percent above outside"])
def test_constraint_value_bound(flop_folders, tmp_path, value, fresh, passed):
    timing_type, at = ("setup_rising", FIRST) if value == SETUP_FIRST else ("hold_rising", LAST)
    row = values_checked(flop_folders, [value_row(timing_type, "rise_constraint", fresh, at)], tmp_path)[0]

    assert row["error_ps"] == pytest.approx(value - fresh, abs=1e-9)
    assert row["limit_ps"] == pytest.approx(max(0.05 * abs(fresh), 2.0), abs=1e-9)
    assert row["passed"] is passed


def test_constraint_values_file_missing(tmp_path):
    with pytest.raises(check.CheckError, match="none.csv: no such constraint value file"):
        check.read_values(tmp_path / "none.csv")


@pytest.mark.parametrize("column", check.VALUE_FIELDS)
def test_constraint_values_column_missing(tmp_path, column):
    fields = [field for field in VALUE_FIELDS if field != column]
    rows = [value_row("setup_rising", "rise_constraint", 14.0, FIRST)]
    results = write_results(tmp_path / "values.csv", rows, fields)

    with pytest.raises(check.CheckError, match=rf"columns \['{column}'\] are missing"):
        check.read_values(results)


@pytest.mark.parametrize("column", ["slew_ps", "load_ff", "fresh_ps"])
@pytest.mark.parametrize("text", ["14,0", "", "nan", "-inf"])
def test_constraint_values_number_garbled(tmp_path, column, text):
    rows = [value_row("setup_rising", "rise_constraint", 14.0, FIRST),
            value_row("setup_rising", "rise_constraint", 14.0, FIRST, **{column: text})]
    results = write_results(tmp_path / "values.csv", rows, VALUE_FIELDS)

    with pytest.raises(check.CheckError, match=f"values.csv:3: {column} is"):
        check.read_values(results)


def test_constraint_values_without_rows(tmp_path):
    results = write_results(tmp_path / "values.csv", [], VALUE_FIELDS)

    with pytest.raises(check.CheckError, match="values.csv: no constraint value rows"):
        check.read_values(results)


@pytest.mark.parametrize("changes, message", [
    ({"timing_type": "setup_falling"}, "has no setup_falling rise_constraint on D"),
    ({"table": "ocv_sigma_constraint"}, "has no setup_rising ocv_sigma_constraint on D"),
    ({"pin": "QN"}, "has no setup_rising rise_constraint on QN"),
    ({"related_pin": "D"}, "has no setup_rising rise_constraint on D"),
], ids=["timing type", "table", "pin", "related pin"])
def test_constraint_value_table_missing(flop_folders, tmp_path, changes, message):
    rows = [{**value_row("setup_rising", "rise_constraint", 14.0, FIRST), **changes}]

    with pytest.raises(check.CheckError, match=f"{FLOP}: the library {message}"):
        values_checked(flop_folders, rows, tmp_path)


def run_values(capsys, flop_folders, *results):
    return run_cli(capsys, "check", "constraints", "--results", *results, "--lib", flop_folders["lib"],
                   "--config", flop_folders["config"])


def test_constraints_command_passes(capsys, flop_folders, tmp_path):
    results = write_results(tmp_path / "values.csv", [value_row("setup_rising", "rise_constraint", 15.0, FIRST),
                                                      value_row("hold_rising", "rise_constraint", -46.0, LAST)],
                            VALUE_FIELDS)

    status, out, err = run_values(capsys, flop_folders, results)

    assert status == 0, err
    assert "all 2 constraint values within their bound" in out


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
@pytest.mark.parametrize("first_miss, last_miss, worst", [
    (3.0, -5.0, "hold_rising rise_constraint at last, -5.000 ps against a limit of 2.127 ps"),
    (-6.0, 3.0, "setup_rising rise_constraint at first, -6.000 ps against a limit of 2.000 ps"),
])
def test_constraints_command_names_the_worst_miss(capsys, flop_folders, tmp_path, reverse, first_miss, last_miss,
                                                  worst):
    rows = [value_row("setup_rising", "rise_constraint", SETUP_FIRST - first_miss, FIRST),
            value_row("setup_rising", "fall_constraint", 16.0, FIRST, point="ok"),
            value_row("hold_rising", "rise_constraint", HOLD_LAST - last_miss, LAST)]
    results = write_results(tmp_path / "values.csv", rows[::-1] if reverse else rows, VALUE_FIELDS)

    status, out, err = run_values(capsys, flop_folders, results)

    assert status == 1
    assert "2 of 3 constraint values miss their bound" in err
    assert f"the worst is {FLOP} {worst}" in err
    assert out.count("MISS") == 2


def test_constraints_command_fails_on_a_garbled_file(capsys, flop_folders, tmp_path):
    results = tmp_path / "values.csv"
    results.write_text("cell,pin\n" + FLOP + ",D\n")

    status, _, err = run_values(capsys, flop_folders, results)

    assert status == 1
    assert "are missing" in err


# sample views

def one_point(values, i, j, one_variable):
    return [[values[0][i]]] if one_variable else [[values[i][j]]]


def sample_model(delay=(1, 1), constraint=(2, 2), pulse=0, changes=None):
    """The flop at one grid point of each table, with `changes` added to the named tables."""
    model = flop_model()
    points = {"delay_template_7x7": delay, "constraint_template_7x7": constraint,
              "mpw_constraint_template_7x7": (pulse, 0)}
    for pin, timing in timing_groups(model):
        i, j = points[timing["template"]]
        one_variable = timing["index_2"] is None
        timing["tables"] = {name: one_point(values, i, j, one_variable) for name, values in timing["tables"].items()}
        timing["index_1"] = [timing["index_1"][i]]
        timing["index_2"] = None if one_variable else [timing["index_2"][j]]
        for name, delta in (changes or {}).get((pin, timing["timing_type"]), {}).items():
            timing["tables"][name][0][0] += delta
    return model


def write_view(folder, header, model):
    folder.mkdir(parents=True, exist_ok=True)
    liberty.write_cell_library(folder / f"{FLOP}.lib", header, model, COMMENT)
    return folder / f"{FLOP}.lib"


def sample_checked(flop_folders, views):
    return check.check_sample(views, [flop_folders["lib"]], 1.0, 0.1, 3.0, 0.05)


def test_sample_view_on_the_grid(flop_folders, tmp_path, header):
    view = write_view(tmp_path / "views", header, sample_model(delay=(2, 0), constraint=(0, 2)))

    rows = {row["where"]: row for row in sample_checked(flop_folders, [view])}

    assert len(rows) == 4 + 4 + 2 * 4 + 2
    assert all(row["passed"] and row["error"] == 0.0 for row in rows.values())
    assert rows[f"{FLOP} CLK to QN rising_edge cell_rise"]["committed"] == 25.4
    assert rows[f"{FLOP} CLK to QN rising_edge ocv_sigma_fall_transition"]["committed"] == 1.3
    assert rows[f"{FLOP} CLK to D setup_rising fall_constraint"]["committed"] == 21.5
    assert rows[f"{FLOP} CLK to D hold_rising ocv_sigma_rise_constraint"]["committed"] == 1.2
    assert rows[f"{FLOP} CLK to CLK min_pulse_width rise_constraint"]["committed"] == 30.0


@pytest.mark.parametrize("pulse", [1, 2])
def test_sample_view_pulse_width_on_the_grid(flop_folders, tmp_path, header, pulse):
    view = write_view(tmp_path / "views", header, sample_model(pulse=pulse))

    rows = {row["where"]: row for row in sample_checked(flop_folders, [view])}

    for name, values in PULSE_WIDTHS.items():
        row = rows[f"{FLOP} CLK to CLK min_pulse_width {name}"]
        assert row["committed"] == values[0][pulse] and row["passed"]


# committed values: cell_rise 15.6 at (1, 1), hold rise -80 at (2, 2) and -2.5 at (0, 1),
# ocv_sigma_cell_rise 7.0 and ocv_sigma_rise_transition 1.5 at (1, 1)
SAMPLE_BOUNDS = [
    ("QN", "rising_edge", "cell_rise", (2, 2), 0.156, 0.155, 0.157),
    ("D", "hold_rising", "rise_constraint", (2, 2), 0.8, 0.79, 0.81),
    ("D", "hold_rising", "rise_constraint", (0, 1), 0.1, 0.099, 0.101),
    ("QN", "rising_edge", "ocv_sigma_cell_rise", (2, 2), 0.21, 0.209, 0.211),
    ("QN", "rising_edge", "ocv_sigma_rise_transition", (2, 2), 0.05, 0.049, 0.051),
]


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["above", "below"])
@pytest.mark.parametrize("pin, timing_type, table, constraint, limit, inside, outside", SAMPLE_BOUNDS,
                         ids=["mean percent", "negative mean percent", "mean floor", "sigma percent", "sigma floor"])
def test_sample_view_bound(flop_folders, tmp_path, header, sign, pin, timing_type, table, constraint, limit, inside,
                           outside):
    where = f"{FLOP} CLK to {pin} {timing_type} {table}"
    for name, delta, passed in (("inside", inside, True), ("outside", outside, False)):
        model = sample_model(constraint=constraint, changes={(pin, timing_type): {table: sign * delta}})
        view = write_view(tmp_path / name, header, model)

        rows = {row["where"]: row for row in sample_checked(flop_folders, [view])}

        assert rows[where]["limit"] == pytest.approx(limit, abs=1e-12)
        assert rows[where]["error"] == pytest.approx(sign * delta, abs=1e-9)
        assert rows[where]["passed"] is passed
        assert sum(not row["passed"] for row in rows.values()) == (0 if passed else 1)


def off_grid(model, pin, axis, value):
    timing = next(timing for name, timing in timing_groups(model) if name == pin)
    timing[axis] = [value]
    return model


@pytest.mark.parametrize("pin, axis, value", [
    ("QN", "index_1", 41.0), ("QN", "index_2", 4.5), ("D", "index_1", 30.0), ("D", "index_2", 40.0),
    ("CLK", "index_1", 20.0),
])
def test_sample_view_off_the_grid(flop_folders, tmp_path, header, pin, axis, value):
    view = write_view(tmp_path / "views", header, off_grid(sample_model(), pin, axis, value))

    with pytest.raises(check.CheckError, match="is not a point of the full table's grid"):
        sample_checked(flop_folders, [view])


def test_sample_view_table_the_full_library_lacks(flop_folders, tmp_path, header):
    full = flop_model()
    del timing_groups(full)[-1][1]["tables"]["ocv_sigma_fall_transition"]
    liberty.write_cell_library(flop_folders["lib"] / f"{FLOP}.lib", header, full, COMMENT)
    view = write_view(tmp_path / "views", header, sample_model())

    with pytest.raises(check.CheckError, match="rising_edge ocv_sigma_fall_transition: the full library has no such"):
        sample_checked(flop_folders, [view])


@pytest.mark.parametrize("pin", ["QN", "D", "CLK"])
def test_sample_view_with_two_points(flop_folders, tmp_path, header, pin):
    model = sample_model()
    pairs = zip(timing_groups(model), timing_groups(flop_model()))
    (_, timing), (_, full) = next(pair for pair in pairs if pair[0][0] == pin)
    timing["index_1"] = full["index_1"][:2]
    if timing["index_2"] is None:
        timing["tables"] = {name: [values[0][:2]] for name, values in full["tables"].items()}
    else:
        column = full["index_2"].index(timing["index_2"][0])
        timing["tables"] = {name: [[row[column]] for row in values[:2]] for name, values in full["tables"].items()}
    view = write_view(tmp_path / "views", header, model)

    with pytest.raises(check.CheckError, match="is not a one-point table"):
        sample_checked(flop_folders, [view])


def test_sample_view_with_two_cells(flop_folders, tmp_path, header):
    view = tmp_path / "views.lib"
    liberty.write_library(view, header, [sample_model(), cell_model()], COMMENT)

    with pytest.raises(check.CheckError, match=rf"a sample view holds one cell, not \['{FLOP}', '{CELL}'\]"):
        sample_checked(flop_folders, [view])


def test_sample_without_views(flop_folders):
    with pytest.raises(check.CheckError, match="no sample view to check"):
        sample_checked(flop_folders, [])


def test_sample_view_without_a_full_library(folders, tmp_path, header):
    view = write_view(tmp_path / "views", header, sample_model())

    with pytest.raises(liberty.LibertyError, match=f"no library file for {FLOP}"):
        check.check_sample([view], [folders["lib"]], 1.0, 0.1, 3.0, 0.05)


def run_sample(capsys, flop_folders, *views):
    return run_cli(capsys, "check", "sample", "--views", *views, "--lib", flop_folders["lib"],
                   "--config", flop_folders["config"])


def test_sample_command_passes(capsys, flop_folders, tmp_path, header):
    view = write_view(tmp_path / "views", header, sample_model())

    status, out, err = run_sample(capsys, flop_folders, view)

    assert status == 0, err
    assert "all 18 sample view entries agree with the committed full tables" in out


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
@pytest.mark.parametrize("rise_miss, fall_miss, worst", [
    (0.5, -0.9, "rising_edge cell_fall, -0.9000 against 0.2400"),
    (-0.9, 0.5, "rising_edge cell_rise, -0.9000 against 0.1560"),
])
def test_sample_command_names_the_worst_miss(capsys, flop_folders, tmp_path, header, reverse, rise_miss, fall_miss,
                                             worst):
    rise = sample_model(changes={("QN", "rising_edge"): {"cell_rise": rise_miss}})
    fall = sample_model(delay=(2, 0), changes={("QN", "rising_edge"): {"cell_fall": fall_miss}})
    views = [write_view(tmp_path / "one", header, rise), write_view(tmp_path / "two", header, fall)]

    status, out, err = run_sample(capsys, flop_folders, *(views[::-1] if reverse else views))

    assert status == 1
    assert "2 of 36 sample view entries differ from the committed full table" in err
    assert f"the worst is {FLOP} CLK to QN {worst}" in err
    assert out.count("MISS") == 2
