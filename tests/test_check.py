import copy
import csv

import pytest

from vestat import check, cli, config, kit, liberty, stats
from vestat.mc import FIELDS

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
