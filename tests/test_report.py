import csv
import io
import json
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from vestat import pathstats, report
from vestat.char import progress_line
from vestat.cli import main
from vestat.errors import VestatError
from vestat.report import ReportError

from test_pathstats import chain_entry

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "reports"
SIGMA = CASES / "sigma.csv"
CONFIG = CASES / "local.toml"
KIT = CASES / "kit"
PATHS = CASES / "paths" / "results.json"


@pytest.fixture(autouse=True)
def project(monkeypatch):
    monkeypatch.chdir(ROOT)


def sigma_rows(path=SIGMA):
    with path.open(newline="") as handle:
        return list(csv.DictReader(handle))


def write_rows(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return path


def sigma_report(tmp_path, results=SIGMA):
    out = tmp_path / "sigma_errors.md"
    summaries = report.sigma_errors(results, CONFIG, out, "vestat report sigma-errors")
    return summaries, out.read_text()


# arc classes

@pytest.mark.parametrize("timing_type, table, kind", [
    ("combinational", "cell_rise", "delay"), ("rising_edge", "cell_fall", "delay"),
    ("falling_edge", "rise_transition", "transition"), ("combinational", "fall_transition", "transition"),
    ("setup_rising", "rise_constraint", "setup"), ("setup_falling", "fall_constraint", "setup"),
    ("hold_rising", "fall_constraint", "hold"), ("hold_falling", "rise_constraint", "hold"),
    ("min_pulse_width", "rise_constraint", "pulse width"),
])
def test_arc_classes(timing_type, table, kind):
    assert report.arc_class(timing_type, table) == kind


@pytest.mark.parametrize("timing_type, table", [
    ("recovery_rising", "rise_constraint"), ("combinational", "rise_constraint"), ("setup_rising", "cell_rise"),
    ("combinational", "ocv_sigma_cell_rise"),
])
def test_unknown_arc_class_or_table_fails(timing_type, table):
    with pytest.raises(ReportError, match=f"{timing_type} {table} belongs to no arc class"):
        report.arc_class(timing_type, table)


# sigma errors

def test_medians_and_worsts_by_class(tmp_path):
    summaries, _ = sigma_report(tmp_path)

    # delay: 5%, 5% and 10.02%; 0.1, 0.2 and 0.501 ps
    delay = summaries["delay"]
    assert delay["rows"] == 3
    assert delay["median_pct"] == pytest.approx(5.0)
    assert delay["median_ps"] == pytest.approx(0.2)
    assert delay["worst_ps"]["error_ps"] == pytest.approx(0.501)
    assert delay["worst_pct"]["error_pct"] == pytest.approx(10.02)

    # transition: 15% at 0.3 ps and 4% at 0.4 ps, so the worsts are two rows
    transition = summaries["transition"]
    assert transition["median_pct"] == pytest.approx(9.5)
    assert transition["median_ps"] == pytest.approx(0.35)
    assert transition["worst_pct"]["table"] == "rise_transition"
    assert transition["worst_ps"]["table"] == "fall_transition"

    # setup: 12.5% at 0.25 ps and 10% at 0.3 ps
    setup = summaries["setup"]
    assert setup["worst_pct"]["cell"] == "DFFHQNx1_ASAP7_75t_R"
    assert setup["worst_ps"]["cell"] == "DFFLQNx2_ASAP7_75t_R"
    assert setup["samples"] == [200]
    assert "pulse width" not in summaries


def test_worst_rows_do_not_depend_on_the_row_order(tmp_path):
    reversed_rows = write_rows(tmp_path / "reversed.csv", sigma_rows()[::-1])
    forward, _ = sigma_report(tmp_path)
    backward, _ = sigma_report(tmp_path, reversed_rows)
    for kind in forward:
        for key in ("worst_pct", "worst_ps"):
            assert (forward[kind][key]["cell"], forward[kind][key]["table"], forward[kind][key]["point"]) == \
                (backward[kind][key]["cell"], backward[kind][key]["table"], backward[kind][key]["point"])


def test_row_just_past_its_bound_is_a_miss(tmp_path):
    summaries, text = sigma_report(tmp_path)

    # 0.501 ps against 0.5 ps, 0.31 ps against 0.3 ps, and -0.3 ps against 0.3 ps passes
    assert summaries["delay"]["misses"] == 1
    assert summaries["hold"]["misses"] == 1
    assert summaries["transition"]["misses"] == 0
    assert "| delay | 3 | 500 | 1 | 5.00% | 0.200 ps | +10.02% | +0.501 ps |" in text
    assert ("| delay | ps | INVx1_ASAP7_75t_R A to Y cell_rise at last | 5.501 | 5.000 | +0.501 ps | +10.02% | "
            "0.500 | miss |") in text
    assert ("| hold | ps | DFFHQNx1_ASAP7_75t_R CLK to D hold_rising fall_constraint at middle | 2.810 | 2.500 | "
            "+0.310 ps | +12.40% | 0.300 | miss |") in text


def test_class_without_rows_is_stated_and_not_zero(tmp_path):
    _, text = sigma_report(tmp_path)
    assert "| pulse width | 0 | no Monte Carlo rows | | | | | |" in text
    assert "Pulse width has no Monte Carlo rows" in text
    assert not (tmp_path / "sigma_errors_pulse_width.png").exists()


def test_report_names_its_command_inputs_and_seeds(tmp_path):
    _, text = sigma_report(tmp_path)
    assert text.startswith("# Sigma errors at unseen points\n\nGenerated by `vestat report` as "
                           "`vestat report sigma-errors` at commit ")
    assert "Threshold sigma 25 mV for one fin" in text
    assert "Sample seed 31, 1729, 2000 bootstrap resamples with seed 4242." in text
    assert f"| `{SIGMA}` | {report.hashlib.sha256(SIGMA.read_bytes()).hexdigest()[:16]} |" in text
    assert f"| `{CONFIG}` |" in text
    assert text.count("| `") == 2


def test_histograms_are_small_pngs(tmp_path):
    _, text = sigma_report(tmp_path)
    for kind in ("delay", "transition", "setup", "hold"):
        path = tmp_path / f"sigma_errors_{kind}.png"
        assert f"]({path.name})" in text
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 50_000


def test_missing_results_fail(tmp_path):
    with pytest.raises(ReportError, match="no such Monte Carlo check"):
        sigma_report(tmp_path, tmp_path / "absent.csv")


def test_empty_results_fail(tmp_path):
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(ReportError, match="the Monte Carlo check is empty"):
        sigma_report(tmp_path, empty)
    empty.write_text(SIGMA.read_text().splitlines()[0] + "\n")
    with pytest.raises(ReportError, match="has a header and no rows"):
        sigma_report(tmp_path, empty)


@pytest.mark.parametrize("column, value, message", [
    ("cv_sigma_ps", "n/a", "cv_sigma_ps is 'n/a', not a number"),
    ("error_ps", "nan", "error_ps is nan"),
    ("passed", "maybe", "passed is 'maybe'"),
    ("passed", "False", "passed is False for an error of \\+0.1 ps"),
    ("error_ps", "0.2", "error_ps is 0.2 where the library and reference sigmas differ by 0.1"),
    ("error_pct", "0.05", "error_pct is 0.05 where the error is 5% of the reference"),
    ("limit_ps", "0.2", "limit_ps is 0.2 where the configuration gives 0.3"),
    ("seed", "17.5", "seed is 17.5, not a whole number"),
    ("samples", "499.5", "samples is 499.5, not a whole number"),
    ("timing_type", "recovery_rising", "recovery_rising cell_rise belongs to no arc class"),
])
def test_garbled_results_fail(tmp_path, column, value, message):
    rows = sigma_rows()
    rows[0][column] = value
    path = write_rows(tmp_path / "garbled.csv", rows)
    with pytest.raises(ReportError, match=message):
        sigma_report(tmp_path, path)


def test_short_row_and_missing_column_fail(tmp_path):
    lines = SIGMA.read_text().splitlines()
    short = tmp_path / "short.csv"
    short.write_text("\n".join(lines[:2] + [lines[2].rsplit(",", 1)[0]]) + "\n")
    with pytest.raises(ReportError, match="short.csv:3: the row has fewer fields"):
        sigma_report(tmp_path, short)
    rows = [{key: value for key, value in row.items() if key != "limit_ps"} for row in sigma_rows()]
    with pytest.raises(ReportError, match="has no column limit_ps"):
        sigma_report(tmp_path, write_rows(tmp_path / "narrow.csv", rows))


# kit

def kit_report(tmp_path, folder=KIT):
    out = tmp_path / "kit.md"
    summaries = report.kit(folder, "tt", CONFIG, out, "vestat report kit")
    return summaries, out.read_text()


def kit_copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(KIT, folder)
    return folder


def test_kit_medians_and_worsts_by_table(tmp_path):
    summaries, text = kit_report(tmp_path)

    # cell_rise: 10.5, 19 and 33 ps against 10, 20 and 30 ps
    cell_rise = summaries["cell_rise"]
    assert cell_rise["median_pct"] == pytest.approx(5.0)
    assert cell_rise["median_ps"] == pytest.approx(1.0)
    assert cell_rise["worst_pct"]["error_pct"] == pytest.approx(10.0)
    assert cell_rise["worst_ps"]["error_ps"] == pytest.approx(3.0)

    # cell_fall: 8 and 41 ps against 10 and 40 ps
    assert summaries["cell_fall"]["median_pct"] == pytest.approx(11.25)
    assert summaries["cell_fall"]["worst_ps"]["error_ps"] == pytest.approx(-2.0)
    assert summaries["min_pulse_width fall_constraint"]["worst_pct"]["error_pct"] == pytest.approx(25.0)
    assert "| fall_transition | 0 | no entries |" in text

    # six delay and transition entries of 5, 5, 10, 20, 2.5 and 6.25%, and constraints of 10, 20, 20, 25% and one
    # whose kit entry is 0 ps
    assert "| delay and transition | 6 | 5.62% | 5.62% |" in text
    assert "| constraint | 5 | 20.00% | 20.00% |" in text


def test_kit_entry_of_zero_is_an_unbounded_share(tmp_path):
    summaries, text = kit_report(tmp_path)
    setup = summaries["setup rise_constraint"]
    assert math.isinf(setup["worst_pct"]["error_pct"])
    assert setup["median_pct"] == pytest.approx(20.0)
    assert setup["worst_ps"]["error_ps"] == pytest.approx(-3.0)
    assert ("| setup rise_constraint | 3 | 20.00% | 2.000 ps | unbounded | DFFHQNx1_ASAP7_75t_R CLK-D setup_rising "
            "rise_constraint [0 1] | -3.000 | 0.000 | -3.000 ps |") in text


def test_kit_worst_does_not_depend_on_the_row_order(tmp_path):
    folder = kit_copy(tmp_path)
    table = folder / "models" / "reference.tt.csv"
    lines = table.read_text().splitlines()
    table.write_text("\n".join(lines[:1] + lines[1:][::-1]) + "\n")
    forward, _ = kit_report(tmp_path)
    backward, _ = kit_report(tmp_path, folder)
    for kind in forward:
        for key in ("worst_pct", "worst_ps"):
            assert forward[kind][key]["index"] == backward[kind][key]["index"]


def test_kit_report_names_the_signoff_run_and_its_inputs(tmp_path):
    _, text = kit_report(tmp_path)
    assert "Generated by `vestat report` as `vestat report kit` at commit " in text
    assert f"the sign-off run in `{KIT}` (signoff 1.6c" in text
    assert "left logic, liberty and arcs out, and ended PARTIAL" in text
    for path in (KIT / "report.json", KIT / "models" / "reference.tt.csv", "tests/cases/reports/kit/library.lib",
                 CONFIG):
        assert f"| `{path}` |" in text
    assert "no seed and no sample count" in text
    assert (tmp_path / "kit_errors.png").stat().st_size < 50_000


def test_kit_median_of_another_run_fails(tmp_path):
    folder = kit_copy(tmp_path)
    data = json.loads((folder / "report.json").read_text())
    data["figures"]["kit_median_error_tt_plain_pct"] = 5.7
    (folder / "report.json").write_text(json.dumps(data))
    with pytest.raises(ReportError, match="the median of its 6 plain entries is 5.625% where .* gives 5.7%"):
        kit_report(tmp_path, folder)


def test_kit_library_changed_since_signoff_fails(tmp_path):
    folder = kit_copy(tmp_path)
    data = json.loads((folder / "report.json").read_text())
    data["inputs"] = {"tests/cases/reports/kit/library.lib": "0" * 64}
    (folder / "report.json").write_text(json.dumps(data))
    with pytest.raises(ReportError, match="the sign-off run read it with SHA-256 0000000000000000"):
        kit_report(tmp_path, folder)


@pytest.mark.parametrize("garble, message", [
    (lambda folder: (folder / "report.json").unlink(), "report.json: no such sign-off report"),
    (lambda folder: (folder / "report.json").write_text(""), "the sign-off report is empty"),
    (lambda folder: (folder / "report.json").write_text("{\"verdict\": "), "report.json: not JSON"),
    (lambda folder: (folder / "report.json").write_text("{\"verdict\": \"PASS\"}"), "report.json: no 'version'"),
    (lambda folder: (folder / "models" / "reference.tt.csv").unlink(), "no such kit comparison"),
    (lambda folder: (folder / "models" / "reference.tt.csv").write_text("cell,arc,timing_type,table,index,own_ps,"
                                                                        "kit_ps\n"), "has a header and no rows"),
    (lambda folder: (folder / "models" / "reference.tt.csv").write_text(
        "cell,arc,timing_type,table,index,own_ps,kit_ps\nINVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,0 0,ten,10\n"),
     "own_ps is 'ten', not a number"),
    (lambda folder: (folder / "models" / "reference.tt.csv").write_text(
        "cell,arc,timing_type,table,index,own_ps,kit_ps\nINVx1_ASAP7_75t_R,A-Y,combinational,cell_rose,0 0,10,10\n"),
     "combinational cell_rose belongs to no arc class"),
])
def test_missing_empty_and_garbled_kit_inputs_fail(tmp_path, garble, message):
    folder = kit_copy(tmp_path)
    garble(folder)
    with pytest.raises(ReportError, match=message):
        kit_report(tmp_path, folder)


def test_kit_without_reference_check_fails(tmp_path):
    folder = kit_copy(tmp_path)
    data = json.loads((folder / "report.json").read_text())
    del data["checks"]["reference"]
    (folder / "report.json").write_text(json.dumps(data))
    with pytest.raises(ReportError, match="the sign-off run has no reference check"):
        kit_report(tmp_path, folder)


# paths

def paths_report(tmp_path, results=PATHS, config=CONFIG):
    out = tmp_path / "paths.md"
    rows = report.paths_report(results, config, out, "vestat report paths")
    return {row["index"]: row for row in rows}, out.read_text()


def depth_report(tmp_path, results=PATHS):
    out = tmp_path / "depth.md"
    rows, crossings = report.depth_report(results, CONFIG, out, "vestat report depth")
    return rows, crossings, out.read_text()


def path_case(tmp_path, change=None, reverse=False):
    data = json.loads(PATHS.read_text())
    for index, nominal in (change or {}).items():
        data["paths"][index - 1]["nominal_ps"] = nominal
    if reverse:
        data["paths"].reverse()
    path = tmp_path / "case.json"
    path.write_text(json.dumps(data))
    return path


def test_path_figures_by_hand(tmp_path):
    rows, _ = paths_report(tmp_path)

    # one 10 mV device a stage at 100 ps/V gives 1 ps a stage, and the capture cell's device moves no stage
    assert [rows[index]["sigma_lin_ps"] for index in (1, 2, 3)] == \
        [pytest.approx(math.sqrt(2), rel=1e-12), pytest.approx(math.sqrt(3), rel=1e-12),
         pytest.approx(math.sqrt(3), rel=1e-12)]
    assert rows[1]["plain_rss_ps"] == pytest.approx(1.5, rel=1e-12)
    assert rows[3]["plain_rss_ps"] == pytest.approx(1.0, rel=1e-12)
    assert rows[2]["slack_sigma_ps"] == pytest.approx(2.0, rel=1e-12)

    # the samples are the linear model on the draws rounded to 1 fs, which leaves the reference at sigma_lin
    for row in rows.values():
        assert row["reference_ps"] == pytest.approx(row["sigma_lin_ps"], rel=1e-3)


def test_path_just_past_the_mean_bound_is_a_miss(tmp_path):
    rows, text = paths_report(tmp_path)

    # 60.51 ps against 55 ps is 5.51 ps over a limit of 5.5 ps, and 44 ps against 40 ps is on its limit
    assert rows[2]["failures"] == ["mean"]
    assert rows[1]["failures"] == []
    assert ("| 2 | `c/CLK` | `d/D` | 3 | 60.510 | 55.000 | +10.02% | 1.732 | 1.732 | 1.732 |" in text
            and text.split("| 2 | `c/CLK` |")[1].splitlines()[0].endswith("| path mean miss |"))
    assert text.split("| 1 | `a/CLK` |")[1].splitlines()[0].endswith("| pass |")
    assert ("The path mean misses on 1 of 3 paths, worst path 2 (c/CLK to d/D, 3 stages), +5.510 ps (+10.0%) "
            "against 5.500 ps.") in text


def test_report_lists_continuations_or_says_there_are_none(tmp_path):
    _, text = paths_report(tmp_path)
    assert ("## Continuations and borrowing latches\n\nNo path continues through a borrowing latch or ends at "
            "one.") in text

    # the hand continuation of tests/test_pathstats.py, whose segment and lending sigmas are 3.0 and sqrt(6.5) ps
    results = tmp_path / "chain.json"
    pathstats.write_results(results, [chain_entry()], 2000, 4242)
    rows, text = paths_report(tmp_path, results=results)
    section = text.split("## Continuations and borrowing latches\n\n")[1].split("\n## ")[0]

    assert section.startswith(f"Path 1, {report.pin_pair(rows[1])}:\n\n")
    assert "- lending sta mean 20.000 ps, spice 19.000 ps (+5.3%), slew rss 2.550 ps" in section
    assert "- segment sta mean 22.000 ps, spice 22.000 ps (+0.0%), slew rss 3.000 ps" in section
    assert "- borrow u2/D borrows 60.000 of 100.000 ps, margin 40.000 ps" in section


def test_tool_verdict_gives_both_figures(tmp_path):
    rows, text = paths_report(tmp_path)

    # OpenSTA's 1.0 ps against sqrt(3) is -42.3%, past the 0.6 ps limit, where sigma_lin meets the reference
    assert rows[3]["tool"] is not None
    assert [index for index, row in rows.items() if row["tool"]] == [3]
    assert text.split("| 3 | `e/CLK` |")[1].splitlines()[0].endswith(
        "| -42.3% | +0.00% | setup_rising | 1.000 | 2.000 | tool |")
    assert ("On path 3, `e/CLK` to `f/D`, OpenSTA's sigma of 1.000 ps is -42.3% from the reference of 1.732 ps, "
            "where the slew-aware RSS of 1.732 ps is -0.0%, against a limit of 0.600 ps. The path is signed off "
            "with the slew-aware RSS.") in text


def test_output_port_path_names_its_check(tmp_path):
    data = json.loads(PATHS.read_text())
    entry = data["paths"][0]
    entry["record"]["endpoint"] = "Q"
    entry["record"]["endpoint_check"] = {"instance": "", "cell": "", "pin": "Q", "related_pin": "",
                                         "check": "output_delay", "data_edge": "rise", "clock_edge": "rise",
                                         "data_slew_ps": 15.0, "clock_slew_ps": None, "library_check_ps": None,
                                         "output_delay_ps": 0.0}
    entry["devices"] = [item for item in entry["devices"] if item["instance"] != "b"]
    entry["setup"] = {"timing_type": "output_delay", "table": None, "sigma_ps": 0.0}

    # samples on the linear model again, since one device fewer changes every draw
    stages = entry["stages"]
    sensitivity = {}
    for number, stage in enumerate(stages):
        slope = stages[number + 1]["slope"] if number + 1 < len(stages) else 0.0
        for device, delay in stage["delay_ps_per_v"].items():
            sensitivity[(stage["instance"], device)] = delay + slope * stage["transition_ps_per_v"][device]
    keys, shifts = pathstats.path_draws(entry["draw"]["seed"], entry["draw"]["label"], entry["samples"],
                                        entry["devices"])
    linear = entry["nominal_ps"] + shifts @ [sensitivity[key] for key in keys]
    entry["samples_ps"] = [round(float(value), 3) for value in linear]
    case = tmp_path / "port.json"
    case.write_text(json.dumps(data))
    rows, text = paths_report(tmp_path, case)

    # no setup sigma at the port, so the slack sigma is sigma_lin, sqrt(2)
    assert rows[1]["slack_sigma_ps"] == pytest.approx(math.sqrt(2), rel=1e-12)
    assert "| output delay | 0.000 | 1.414 |" in text.split("| 1 | `a/CLK` | `Q` | 2 |")[1].splitlines()[0]
    assert "| setup_rising | 1.000 | 2.000 |" in text.split("| 2 | `c/CLK` | `d/D` | 3 |")[1].splitlines()[0]
    assert ("| Setup sigma | The capture cell's `ocv_sigma` constraint table in the library at the endpoint's data "
            "and clock slews, and zero at an output port, which has no capture cell. |") in text


def test_paths_report_lists_paths_not_judged(tmp_path):
    _, text = paths_report(tmp_path)
    assert "Every path was simulated and judged, and none starts at a driven port." in text

    data = json.loads(PATHS.read_text())
    data["not_simulated"] = [{"index": 4, "startpoint": "din", "endpoint": "r0/D", "reason": "crosses no cell arc"}]
    data["failed"] = [{"index": 5, "startpoint": "r0/CLK", "endpoint": "q0", "reason": "the deck failed"}]
    data["paths"][0]["record"]["launch"]["drive_delay_ps"] = 1.726
    case = tmp_path / "listed.json"
    case.write_text(json.dumps(data))
    rows, text = paths_report(tmp_path, case)
    assert len(rows) == 3
    assert "- Path 4 (din to r0/D) is not simulated and not counted as checked: it crosses no cell arc." in text
    assert "- Path 5 (r0/CLK to q0) failed: the deck failed." in text
    assert ("- Path 1 (a/CLK to b/D) starts at its port's own arrival, which holds a drive delay of 1.726 ps left out "
            "of both means.") in text
    assert "The path 5 (r0/CLK to q0) failed: the deck failed." in text.split("## Misses")[1]


def test_paths_report_gives_the_bootstrap_half_width(tmp_path):
    rows, text = paths_report(tmp_path)
    widths = sorted(50 * (row["mc_high_ps"] - row["mc_low_ps"]) / row["mc_sigma_ps"] for row in rows.values())
    assert (f"At 10 samples a path, the half-width of the 95% bootstrap interval of the plain Monte Carlo sigma is "
            f"{widths[0]:.1f}% to {widths[-1]:.1f}% of it over 3 paths, with a median of {widths[1]:.1f}%.") in text
    assert "The path sigma bound of 20% or 0.6 ps rests on this width." in text
    for row in rows.values():
        assert row["mc_low_ps"] < row["mc_sigma_ps"] < row["mc_high_ps"]


def test_paths_report_names_its_command_inputs_and_seeds(tmp_path):
    _, text = paths_report(tmp_path)
    assert text.startswith("# Timed paths against the Monte Carlo\n\nGenerated by `vestat report` as "
                           "`vestat report paths` at commit ")
    assert "Threshold sigma 25 mV for one fin" in text
    assert ("Sample seed 2718 with each path's own label, 10 samples a path, 2000 bootstrap resamples with seed "
            "4242.") in text
    assert f"| `{PATHS}` | {report.hashlib.sha256(PATHS.read_bytes()).hexdigest()[:16]} |" in text
    assert f"| `{CONFIG}` |" in text
    for figure in ("OpenSTA mean", "OpenSTA sigma", "Plain RSS", "ngspice mean", "MC sigma", "Slew-aware RSS",
                   "Reference", "Setup sigma", "Slack sigma"):
        assert f"\n| {figure} | " in text


def test_late_figures_by_hand(tmp_path):
    rows, _, text = depth_report(tmp_path)
    assert [(row["depth"], row["index"]) for row in rows] == [(2, 1), (3, 2), (3, 3)]
    first = rows[0]

    # 40 ps times 1.10, 40 + 3 sqrt(2), and 0.9987 x 9 = 8.9883 of the way along the sorted samples
    quantile = 41.63 + 0.9883 * (42.287 - 41.63)
    assert first["flat_late_ps"] == pytest.approx(44.0, rel=1e-12)
    assert first["slew_aware_late_ps"] == pytest.approx(40 + 3 * math.sqrt(2), rel=1e-12)
    assert first["quantile_ps"] == pytest.approx(quantile, rel=1e-12)
    assert first["reference_late_ps"] == pytest.approx(40 + 3 * first["reference_ps"], rel=1e-12)
    assert "| 2 | 1 | `a/CLK` | `b/D` | 40.000 | 44.000 | 44.243 | 44.242 | 42.279 | 42.287 |" in text
    assert "With 10 samples the quantile lies 0.988 of the way from the second largest sample to the largest" in text


def test_quantile_position_beyond_the_two_largest_samples():
    # 0.9987 x 999 = 997.7013, between the third and second largest of 1000
    rows = [{"samples": 200}, {"samples": 1000}]
    assert report.quantile_text(rows) == (
        "With 200 samples the quantile lies 0.741 of the way from the second largest sample to the largest, so it "
        "stays near the largest sample and cannot reach past it. With 1000 samples the quantile lies 0.701 of the "
        "way from the sorted sample 997 to sample 998, counting the smallest as sample 0.")


@pytest.mark.parametrize("reverse", [False, True])
def test_crossing_takes_the_closest_path_of_the_first_depth_under(tmp_path, reverse):
    # depth 2 lies 0.243 ps over its flat figure, and at depth 3 path 2 lies 0.304 ps under and path 3 0.804 ps
    rows, crossings, text = depth_report(tmp_path, path_case(tmp_path, reverse=reverse))
    assert crossings["slew_aware_late_ps"]["index"] == 2
    assert "| mean plus three slew-aware sigma | 3 | 2, `c/CLK` to `d/D` | 60.196 | 60.500 |" in text

    # path 3 at 52 ps lies 0.004 ps under 57.2 ps, closer than path 2
    rows, crossings, text = depth_report(tmp_path, path_case(tmp_path, {3: 52.0}, reverse=reverse))
    assert crossings["slew_aware_late_ps"]["index"] == 3
    assert "| mean plus three slew-aware sigma | 3 | 3, `e/CLK` to `f/D` | 57.196 | 57.200 |" in text


@pytest.mark.parametrize("reverse", [False, True])
def test_no_crossing_while_one_path_of_a_depth_lies_over(tmp_path, reverse):
    # path 2 at 50 ps: 55.196 ps against a flat 55.0 ps
    _, crossings, text = depth_report(tmp_path, path_case(tmp_path, {2: 50.0}, reverse=reverse))
    assert crossings["slew_aware_late_ps"] is None
    assert "| mean plus three slew-aware sigma | none up to 3 | | | |" in text


def test_crossing_at_the_shallowest_depth_is_stated(tmp_path):
    _, crossings, text = depth_report(tmp_path)
    assert crossings["quantile_ps"]["index"] == 1
    assert "| Monte Carlo 99.87% quantile | 2 | 1, `a/CLK` to `b/D` | 42.279 | 44.000 |" in text
    assert ("The Monte Carlo 99.87% quantile lies under the flat figure already at depth 2, the shallowest listed, "
            "so the crossing there is at or below that depth.") in text


def test_depth_report_heading_and_plot(tmp_path):
    _, _, text = depth_report(tmp_path)
    assert text.startswith("# Three-sigma and flat margins by path depth\n\nGenerated by `vestat report` as "
                           "`vestat report depth` at commit ")
    assert "10 samples a path, 2000 bootstrap resamples with seed 4242." in text
    assert f"| `{PATHS}` |" in text
    assert "counts its clock tree and launch stages with its data stages" in text
    plot = tmp_path / "depth_margins.png"
    assert "](depth_margins.png)" in text
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert plot.stat().st_size < 50_000


def garble_samples(data):
    data["paths"][1]["samples_ps"][3] = "fast"


def garble_count(data):
    data["paths"][0]["samples"] = 9


def garble_bootstrap(data):
    del data["bootstrap"]


@pytest.mark.parametrize("garble, message", [
    (garble_samples, "path 2 \\(c/CLK to d/D\\): sample 3 is 'fast', not a finite number"),
    (garble_count, "path 1 \\(a/CLK to b/D\\): 10 sample delays for 9 samples"),
    (garble_bootstrap, "case.json: no 'bootstrap'"),
])
@pytest.mark.parametrize("write", [paths_report, depth_report])
def test_garbled_path_results_fail(tmp_path, write, garble, message):
    data = json.loads(PATHS.read_text())
    garble(data)
    path = tmp_path / "case.json"
    path.write_text(json.dumps(data))
    with pytest.raises(VestatError, match=message):
        write(tmp_path, path)
    assert not (tmp_path / "paths.md").exists() and not (tmp_path / "depth.md").exists()


@pytest.mark.parametrize("text, message", [
    (None, "no such path results file"),
    ("", "the path results file is empty"),
    ("{\"bootstrap\": ", "not a JSON file"),
    ("{\"bootstrap\": {\"resamples\": 2000, \"seed\": 4242}, \"paths\": [], \"not_simulated\": [], \"failed\": []}",
     "no paths"),
])
@pytest.mark.parametrize("write", [paths_report, depth_report])
def test_missing_and_empty_path_results_fail(tmp_path, write, text, message):
    path = tmp_path / "case.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(VestatError, match=message):
        write(tmp_path, path)


def test_paths_report_without_path_bounds_fails(tmp_path):
    config = tmp_path / "local.toml"
    config.write_text(CONFIG.read_text().split("[paths]")[0])
    with pytest.raises(ReportError, match="section \\[paths\\] is missing"):
        paths_report(tmp_path, config=config)
    config.write_text(CONFIG.read_text().replace("reading_pct = 1.0\n", ""))
    with pytest.raises(ReportError, match="\\[paths\\] has no reading_pct"):
        paths_report(tmp_path, config=config)


# command

def test_command_writes_the_report(tmp_path, capsys):
    out = tmp_path / "sigma_errors.md"
    main(["report", "sigma-errors", "--results", str(SIGMA), "--config", str(CONFIG), "--out", str(out)])
    printed = capsys.readouterr().out
    assert "delay: 3 rows, 1 misses, median 5.00% and 0.200 ps, worst +10.02% and +0.501 ps" in printed
    assert "pulse width: no Monte Carlo rows" in printed
    assert f"`vestat report sigma-errors --results {SIGMA} --config {CONFIG} --out {out}`" in out.read_text()


def test_path_commands_write_the_reports(tmp_path, capsys):
    out = tmp_path / "paths.md"
    main(["report", "paths", "--results", str(PATHS), "--config", str(CONFIG), "--out", str(out)])
    printed = capsys.readouterr().out
    assert "path 2 (c/CLK to d/D, 3 stages): path mean miss" in printed
    assert "path 3 (e/CLK to f/D, 3 stages): tool" in printed
    assert f"`vestat report paths --results {PATHS} --config {CONFIG} --out {out}`" in out.read_text()

    out = tmp_path / "depth.md"
    main(["report", "depth", "--results", str(PATHS), "--config", str(CONFIG), "--out", str(out)])
    printed = capsys.readouterr().out
    assert ("mean plus three slew-aware sigma: crosses at depth 3, path 2, 60.196 ps against 60.500 ps flat"
            in printed)
    assert out.is_file()


def test_path_command_fails_on_a_missing_input(tmp_path, capsys):
    with pytest.raises(SystemExit) as stopped:
        main(["report", "depth", "--results", str(tmp_path / "absent.json"), "--config", str(CONFIG),
              "--out", str(tmp_path / "depth.md")])
    assert stopped.value.code == 1
    assert "no such path results file" in capsys.readouterr().err
    assert not (tmp_path / "depth.md").exists()


def test_command_fails_on_a_missing_input(tmp_path, capsys):
    with pytest.raises(SystemExit) as stopped:
        main(["report", "kit", "--signoff", str(tmp_path / "absent"), "--config", str(CONFIG),
              "--out", str(tmp_path / "kit.md")])
    assert stopped.value.code == 1
    assert "no such sign-off report" in capsys.readouterr().err
    assert not (tmp_path / "kit.md").exists()


# progress

class Stream(io.StringIO):
    def __init__(self, terminal):
        super().__init__()
        self.terminal = terminal

    def isatty(self):
        return self.terminal


def stub_clock(times):
    times = iter(times)
    return lambda: next(times)


def test_progress_updates_one_line_on_a_terminal():
    stream = Stream(terminal=True)
    show = progress_line("INVx1 A to Y", clock=stub_clock([100.0, 110.0, 130.0, 7360.0]), stream=stream)
    show(1, 4)
    show(2, 4)
    show(4, 4)

    # 10 s for one run leaves 30 s for three, 30 s for two leaves 30 s, and the batch took 2 h 01 min
    first = "INVx1 A to Y: 1 of 4 runs done, 3 to go, about 30 s left"
    second = "INVx1 A to Y: 2 of 4 runs done, 2 to go, about 30 s left"
    last = "INVx1 A to Y: 4 runs done in 2 h 01 min"
    assert stream.getvalue() == f"\r{first}\r{second}\r{last.ljust(len(second))}\n"


def test_progress_prints_a_line_a_quarter_elsewhere():
    stream = Stream(terminal=False)
    show = progress_line("DFFHQNx1 setup", clock=stub_clock([0.0] + [60.0 * n for n in range(1, 9)]), stream=stream)
    for done in range(1, 9):
        show(done, 8)
    assert stream.getvalue().splitlines() == [
        "DFFHQNx1 setup: 2 of 8 runs done, 6 to go, about 6 min left",
        "DFFHQNx1 setup: 4 of 8 runs done, 4 to go, about 4 min left",
        "DFFHQNx1 setup: 6 of 8 runs done, 2 to go, about 2 min left",
        "DFFHQNx1 setup: 8 runs done in 8 min",
    ]


@pytest.mark.parametrize("seconds, text", [(99.4, "99 s"), (100.0, "2 min"), (5999.0, "100 min"),
                                           (6000.0, "1 h 40 min"), (36000.0, "10 h 00 min")])
def test_durations(seconds, text):
    from vestat.char import duration
    assert duration(seconds) == text


# release

def make(*words):
    return subprocess.run(["make", "--no-print-directory", *words], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)


def test_release_refuses_while_rows_are_pending(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open items\n\nplan:paths    not built yet\nplan:reports  not built yet\n")
    result = make("release", f"PENDING={pending}")
    assert result.returncode != 0
    assert f"no release while {pending} holds these rows:" in result.stdout
    assert "plan:paths    not built yet\nplan:reports  not built yet" in result.stdout
    assert "vestat" not in result.stdout


def test_release_refuses_without_a_pending_list(tmp_path):
    result = make("release", f"PENDING={tmp_path / 'absent'}")
    assert result.returncode != 0
    assert "no " + str(tmp_path / "absent") + " to check before a release" in result.stdout


def test_release_lists_every_step(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# nothing open\n\n")
    result = make("-n", "release", f"PENDING={pending}")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    cells = [line.split()[0] for name in ("comb_r", "seq_r")
             for line in (ROOT / "cells" / f"{name}.txt").read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    sequential = [line.split()[0] for line in (ROOT / "cells" / "seq_r.txt").read_text().splitlines()
                  if line.strip() and not line.startswith("#")]
    text = result.stdout
    for cell in cells:
        assert f"vestat char --cells cells/comb_r.txt cells/seq_r.txt --only {cell} --out lib" in text
        assert f"--only {cell} --points middle last --out build/release/mc/points/{cell}.csv" in text
    for cell in sequential:
        assert f"--only {cell} --points middle --tables setup:rise_constraint hold:fall_constraint" in \
            text.replace(" \\\n    ", " ")
    assert ("vestat paths --design tests/cases/gated_shift.v --sdc tests/cases/gated_shift.sdc --top 20 --samples "
            "200 --out build/paths/release") in text.replace(" \\\n    ", " ")
    assert "vestat report sigma-errors" in text and "vestat report kit" in text
    assert lines[-1] == "signoff run signoff/vestat.toml --release"
    assert text.index("--only ICGx2_ASAP7_75t_R --out lib") < text.index("vestat check sigma") < \
        text.index("vestat paths") < text.index("vestat report kit")
