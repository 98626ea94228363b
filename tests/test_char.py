import json
from types import SimpleNamespace

import pytest

from vestat import config, kit, liberty
from vestat.char import internal_energy, library_comment
from vestat.errors import VestatError

# ngspice reports the current into the supply source, so a drawn charge and a drawn leakage are negative
MEASURES = {
    "supply_rise": -8.0e-15,
    "leak_rise": -2.0e-7,
    "final_rise": 0.7,
    "supply_fall": -1.5e-15,
    "leak_fall": -1.0e-8,
    "final_fall": 0.0,
}


def test_internal_energy_of_a_rise_by_hand():
    # 0.7 V x (8 fC - 200 nA x 200 ps) = 0.7 x 7.96 fC = 5.572 fJ, less 5 fF x 0.49 V^2 = 2.45 fJ
    energy = internal_energy(MEASURES, "rise", 0.7, 5.0, 200.0)

    assert energy == pytest.approx(3.122, rel=1e-12)


def test_internal_energy_of_a_fall_by_hand():
    # 0.7 V x (1.5 fC - 10 nA x 150 ps) = 0.7 x 1.4985 fC, with no load charge on a fall
    energy = internal_energy(MEASURES, "fall", 0.7, 5.0, 150.0)

    assert energy == pytest.approx(1.04895, rel=1e-12)


def test_internal_energy_rise_subtracts_the_load_charge():
    light = internal_energy(MEASURES, "rise", 0.7, 1.0, 200.0)
    heavy = internal_energy(MEASURES, "rise", 0.7, 3.0, 200.0)

    assert light - heavy == pytest.approx(2.0 * 0.49, rel=1e-12)


def test_internal_energy_subtracts_the_leakage_over_the_window():
    short = internal_energy(MEASURES, "fall", 0.7, 5.0, 100.0)
    long = internal_energy(MEASURES, "fall", 0.7, 5.0, 300.0)

    # 10 nA over 200 ps more is 2 aC, or 1.4 aJ at 0.7 V
    assert short - long == pytest.approx(1.4e-3, rel=1e-9)


@pytest.mark.parametrize("name", ["leak_rise", "supply_rise", "final_rise"])
def test_internal_energy_refuses_a_missing_measure(name):
    measures = {key: value for key, value in MEASURES.items() if key != name}

    with pytest.raises(VestatError, match=name):
        internal_energy(measures, "rise", 0.7, 5.0, 200.0)


@pytest.mark.parametrize("edge, rail, sign", [("rise", 0.7, -1), ("fall", 0.0, 1)])
def test_internal_energy_takes_an_output_within_one_percent_of_its_rail(edge, rail, sign):
    near = {**MEASURES, f"final_{edge}": rail + sign * 0.0069}
    far = {**MEASURES, f"final_{edge}": rail + sign * 0.0071}

    internal_energy(near, edge, 0.7, 5.0, 200.0)
    with pytest.raises(VestatError, match="from its rail"):
        internal_energy(far, edge, 0.7, 5.0, 200.0)


def test_internal_energy_refuses_a_window_whose_leakage_passes_two_percent():
    # 0.7 x (1.5 fC - I x 150 ps) is the energy, and 0.7 x I x 150 ps its leakage; at I = 190 nA the
    # leakage is 19.95 aJ of 1.03005 fJ, 1.94%, and at 200 nA 21 aJ of 1.029 fJ, 2.04%
    inside = {**MEASURES, "leak_fall": -1.9e-7}
    past = {**MEASURES, "leak_fall": -2.0e-7}

    internal_energy(inside, "fall", 0.7, 0.0, 150.0)
    with pytest.raises(VestatError, match="still delivers 200 nA"):
        internal_energy(past, "fall", 0.7, 0.0, 150.0)


def test_internal_energy_near_zero_is_judged_against_the_load_energy():
    # an energy of 1.4 aJ with 0.7 aJ of leakage, half of it, against 2% of 5 fF x 0.49 V^2 = 49 aJ
    measures = {**MEASURES, "supply_fall": -3.0e-18, "leak_fall": -1.0e-8}

    assert internal_energy(measures, "fall", 0.7, 5.0, 100.0) == pytest.approx(1.4e-3, rel=1e-9)
    with pytest.raises(VestatError, match="more than 2%"):
        internal_energy(measures, "fall", 0.7, 0.0, 100.0)


def test_library_comment_names_the_threshold_sigma():
    setup = SimpleNamespace(sigma_one_fin=0.025)

    comment = library_comment(setup, "abc1234", "2000-01-01 00:00 UTC")

    assert "threshold sigma 25 mV for one fin, divided by sqrt(nfin)" in comment
    assert "at commit abc1234 on 2000-01-01 00:00 UTC" in comment


def test_library_comment_keeps_a_fractional_sigma():
    comment = library_comment(SimpleNamespace(sigma_one_fin=0.0175), "abc1234", "2000-01-01 00:00 UTC")

    assert "threshold sigma 17.5 mV" in comment


def test_library_comment_is_a_valid_liberty_comment(tmp_path):
    header = kit.read_header(config.load()["kit"]["header"])
    header["name"] = "vestat_test"
    comment = library_comment(SimpleNamespace(sigma_one_fin=0.025), "abc1234 with uncommitted changes",
                              "2000-01-01 00:00 UTC")
    cell = {
        "name": "TIEHIx1_ASAP7_75t_R",
        "area": 0.0437,
        "pg_pins": [("VDD", "primary_power"), ("VSS", "primary_ground")],
        "leakage": {"cell_leakage_power": 1.5, "states": [("1", 1.5)]},
        "ff": None,
        "pins": [],
    }

    liberty.write_cell_library(tmp_path / "one.lib", header, cell, comment)

    assert f'comment : "{comment}";' in (tmp_path / "one.lib").read_text()


# side-state variants

from vestat.char import CharError, constraint_point, worst_variant
from vestat.probes import Point


def solved(offset, sigma, runs):
    return {"offset": offset, "sigma": sigma, "runs": runs, "strong": [f"m{runs}"]}


def test_worst_variant_takes_the_greater_offset_at_each_point():
    rows = [
        [solved(12.5, 0.8, 30), solved(-4.0, 0.3, 22)],
        [solved(11.0, 1.1, 25), solved(-2.5, 0.6, 27)],
    ]

    worst = worst_variant(rows)

    assert worst == [
        {"offset": 12.5, "sigma": 0.8, "runs": 55, "strong": ["m30"], "variant": 0},
        {"offset": -2.5, "sigma": 0.6, "runs": 49, "strong": ["m27"], "variant": 1},
    ]


def test_worst_variant_of_three_side_states():
    rows = [
        [solved(7.0, 0.5, 10), solved(9.5, 0.2, 11)],
        [solved(6.0, 0.9, 12), solved(8.0, 0.7, 13)],
        [solved(6.5, 0.4, 14), solved(10.0, 0.1, 15)],
    ]

    worst = worst_variant(rows)

    assert [point["variant"] for point in worst] == [0, 2]
    assert [point["offset"] for point in worst] == [7.0, 10.0]
    assert [point["sigma"] for point in worst] == [0.5, 0.1]
    assert [point["runs"] for point in worst] == [36, 39]


def test_worst_variant_of_one_row():
    row = [solved(3.0, 0.25, 18), solved(4.0, 0.5, 19)]

    assert worst_variant([row]) == [{**point, "variant": 0} for point in row]


def test_worst_variant_refuses_no_rows():
    with pytest.raises(CharError, match="no side state to choose from"):
        worst_variant([])


def test_constraint_point_sorts_the_side_state():
    point = constraint_point("setup", 0, 40.0, 20.0, 2.88, "SE", {"SI": 0, "D": 1}, 1)

    assert point == Point("setup", 0, 40.0, 20.0, 2.88, "SE", (("D", 1), ("SI", 0)), 1)


@pytest.mark.parametrize("side, level, captured, named", [
    ({"D": 1, "SI": 0}, 1, 0, 1),
    ({"D": 1, "SI": 0}, 0, 1, 0),
    ({"D": 0, "SI": 1}, 1, 1, None),
    ({"D": 0, "SI": 1}, 0, 0, None),
    ({"D": 0, "SI": 1}, None, 1, None),
])
def test_constraint_point_names_a_level_only_where_it_differs(side, level, captured, named):
    point = constraint_point("hold", captured, 40.0, 20.0, 2.88, "SE", side, level)

    assert point.level == named


def test_constraint_point_of_data_alone():
    point = constraint_point("setup", 1, 40.0, 20.0, 2.88)

    assert point == Point("setup", 1, 40.0, 20.0, 2.88)
    assert point.label == "setup/capture1/40ps/20ps/2.88fF"


# run label

import subprocess
from pathlib import Path

from vestat import char
from vestat.char import listing, run_label


def git(root, *words):
    return subprocess.run(["git", "-C", str(root), *words], capture_output=True, text=True, check=True).stdout


@pytest.fixture
def checkout(tmp_path, monkeypatch):
    # keep the user's git settings and any repository above tmp_path out of the test
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    monkeypatch.setenv("GIT_CONFIG_GLOBAL", "/dev/null")
    monkeypatch.setenv("GIT_CONFIG_NOSYSTEM", "1")
    for role in ("AUTHOR", "COMMITTER"):
        monkeypatch.setenv(f"GIT_{role}_NAME", "vestat test")
        monkeypatch.setenv(f"GIT_{role}_EMAIL", "test@example.com")

    root = tmp_path / "project"
    files = {
        "vestat/__init__.py": "",
        "vestat/char.py": "TABLES = []\n",
        "decks/edge.sp": "* edge\n",
        "config/local.toml": "[variation]\nvth_sigma_one_fin_mv = 25.0\n",
        "cells/seq_r.txt": "DFFHQNx1_ASAP7_75t_R flip_flop_rising\n",
        "Makefile": "all:\n",
        "pyproject.toml": "[project]\nname = \"vestat\"\n",
        "lib/X.lib": "library (X) {\n}\n",
        "lib/merged/vestat.lib": "library (vestat) {\n}\n",
        "reports/mc_unseen.md": "# report\n",
    }
    for name, text in files.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    git(root.parent, "init", "-q", str(root))
    git(root, "add", ".")
    git(root, "commit", "-q", "-m", "first")
    return root, git(root, "rev-parse", "--short", "HEAD").strip()


def test_run_label_of_a_clean_checkout_with_rewritten_outputs(checkout):
    root, commit = checkout
    (root / "lib/X.lib").write_text("library (X) {\n  comment : \"rewritten\";\n}\n")
    (root / "lib/merged/vestat.lib").write_text("library (vestat) {\n}\n\n")
    (root / "reports/mc_unseen.md").write_text("# report, rewritten\n")

    label, date = run_label(root)

    assert label == commit
    assert date.endswith(" UTC")


def test_run_label_names_a_changed_package_file(checkout):
    root, commit = checkout
    (root / "vestat/char.py").write_text("TABLES = ['cell_rise']\n")
    (root / "lib/X.lib").write_text("")

    assert run_label(root)[0] == f"{commit} with uncommitted changes to vestat/char.py"


def test_run_label_counts_staged_and_new_inputs(checkout):
    root, commit = checkout
    (root / "decks/edge.sp").write_text("* edge, staged\n")
    git(root, "add", "decks/edge.sp")
    (root / "vestat/new.py").write_text("")

    assert run_label(root)[0] == f"{commit} with uncommitted changes to decks/edge.sp and vestat/new.py"


def test_run_label_names_three_inputs_and_counts_the_rest(checkout):
    root, commit = checkout
    for name in ("Makefile", "pyproject.toml", "cells/seq_r.txt", "config/local.toml", "vestat/__init__.py"):
        (root / name).write_text((root / name).read_text() + "\n")

    assert run_label(root)[0] == (f"{commit} with uncommitted changes to Makefile, cells/seq_r.txt, "
                                  "config/local.toml and 2 more files")


def test_run_label_outside_a_git_checkout(checkout, tmp_path):
    plain = tmp_path / "plain"
    plain.mkdir()

    assert run_label(plain)[0] == "unknown (not a git checkout)"


def test_run_label_fails_in_a_checkout_without_a_commit(checkout, tmp_path):
    empty = tmp_path / "empty"
    git(tmp_path, "init", "-q", str(empty))

    with pytest.raises(CharError, match="git rev-parse --short failed"):
        run_label(empty)


def test_run_label_judges_the_package_checkout_by_default():
    assert run_label()[0] == run_label(Path(char.__file__).resolve().parent.parent)[0]


@pytest.mark.parametrize("count, expected", [
    (1, "a"),
    (2, "a and b"),
    (3, "a, b and c"),
    (4, "a, b, c and 1 more file"),
    (6, "a, b, c and 3 more files"),
])
def test_listing_names_three_paths_then_a_count(count, expected):
    assert listing(["a", "b", "c", "d", "e", "f"][:count]) == expected


# table groups

from vestat import char

DATA_SLEWS = [10.0, 40.0]
CLOCK_SLEWS = [20.0, 80.0, 320.0]


def two_pin_cell(pulse=False):
    kind = SimpleNamespace(
        constraint_arcs=[("ENA", "setup_rising", "setup", {"rise_constraint": 1, "fall_constraint": 0}),
                         ("SE", "hold_rising", "hold", {"rise_constraint": 0})],
        variants=lambda pin, level: [({"CLK": 0}, level)],
        pulse_checks={"rise_constraint": "high_pulse"} if pulse else {})
    return SimpleNamespace(name="ICGx2_ASAP7_75t_R", kind=kind, clock="CLK")


def charge(runner, cpu, unrecorded=0):
    # as the runner does, by the first place of the row's priority
    place = char.PRIORITY.get()[:1]
    runner.cpu[place] = runner.cpu.get(place, 0.0) + cpu
    runner.unrecorded[place] = runner.unrecorded.get(place, 0) + unrecorded


def group_world(monkeypatch, solved_by):
    # a row's offsets name its pin, table and data slew, so that rows taken from a file can be traced, and each
    # point charges 0.5 s of CPU, with one run of a row of SE from a cache that holds none
    def constraint_row(setup, cell, check, captured, data_slew, clock_slews, load, pin="D", side=None, level=None,
                       tick=None):
        for _ in clock_slews:
            charge(setup.runner, 0.5)
            tick()
        if pin == "SE":
            charge(setup.runner, 0.0, 1)
        solved_by.append(pin)
        base = {"ENA": 100.0, "SE": 200.0}[pin] + 10 * captured + data_slew / 100
        return [{"offset": base + j, "sigma": 1.0 + j / 8, "runs": 40 + j, "strong": [3, 7]}
                for j, _ in enumerate(clock_slews)]

    def pulse_row(setup, cell, check, clock_slews, load, tick=None):
        for _ in clock_slews:
            charge(setup.runner, 0.5)
            tick()
        solved_by.append("CLK")
        return [{"widths": [30.0 + j, 31.5 + j], "offset": 31.5 + j, "runs": 12} for j, _ in enumerate(clock_slews)]

    monkeypatch.setattr(char, "constraint_row", constraint_row)
    monkeypatch.setattr(char, "pulse_row", pulse_row)
    monkeypatch.setattr(char, "group_identity", lambda setup, cell, name, *rest: f"decks-of-{name}")
    monkeypatch.setattr(char, "run_label", lambda: ("abc1234", "2000-01-01 00:00 UTC"))
    return SimpleNamespace(config={"characterisation": {"constraint_load_ff": 2.88}},
                           runner=SimpleNamespace(workers=1, cpu={}, unrecorded={}))


ENA_RISE = ("ENA", "setup_rising", "rise_constraint")
FILES = ["CLK.min_pulse_width.rise_constraint", "ENA.setup_rising.fall_constraint", "ENA.setup_rising.rise_constraint",
         "SE.hold_rising.rise_constraint"]


def test_groups_are_written_and_taken_back(monkeypatch, tmp_path, capsys):
    solved_by = []
    setup = group_world(monkeypatch, solved_by)
    first = char.characterise_constraints(setup, two_pin_cell(True), DATA_SLEWS, CLOCK_SLEWS, groups=tmp_path)

    # two tables of two data slews and three clock slews on ENA, one on SE, one pulse row on CLK
    shown = capsys.readouterr().out
    assert "ICGx2_ASAP7_75t_R 4 tables: 21 points done in" in shown
    assert "ICGx2_ASAP7_75t_R: ENA setup_rising fall_constraint took 246 runs and 3 s ngspice CPU\n" in shown
    assert ("ICGx2_ASAP7_75t_R: SE hold_rising rise_constraint took 246 runs and 3 s ngspice CPU for 244 of them, "
            "2 from a cache that holds no CPU\n") in shown
    assert "ICGx2_ASAP7_75t_R: CLK min_pulse_width rise_constraint took 36 runs and 2 s ngspice CPU\n" in shown

    assert sorted((tmp_path / "ICGx2_ASAP7_75t_R").iterdir()) == [
        tmp_path / "ICGx2_ASAP7_75t_R" / f"{name}.json" for name in FILES]
    assert sorted(set(solved_by)) == ["CLK", "ENA", "SE"]

    solved_by.clear()
    monkeypatch.setattr(char, "run_label", lambda: ("def5678", "2000-01-02 00:00 UTC"))
    second = char.characterise_constraints(setup, two_pin_cell(True), DATA_SLEWS, CLOCK_SLEWS, groups=tmp_path)

    assert solved_by == []
    shown = capsys.readouterr().out
    assert (f"ICGx2_ASAP7_75t_R: SE hold_rising rise_constraint from {tmp_path}/ICGx2_ASAP7_75t_R/"
            "SE.hold_rising.rise_constraint.json, written at commit abc1234: 246 runs and 3 s ngspice CPU for 244 "
            "of them, 2 from a cache that holds no CPU\n") in shown
    assert second[:2] == first[:2]
    assert second[2] == [(label, "abc1234") for label in (
        "ENA setup_rising rise_constraint", "ENA setup_rising fall_constraint", "SE hold_rising rise_constraint",
        "CLK min_pulse_width rise_constraint")]


def test_cpu_label_names_runs_without_cpu():
    assert char.cpu_label(246, 3.4, 0) == "246 runs and 3 s ngspice CPU"
    assert char.cpu_label(246, 3.4, 2) == ("246 runs and 3 s ngspice CPU for 244 of them, "
                                          "2 from a cache that holds no CPU")
    assert char.cpu_label(6904, 0.0, 6904) == "6904 runs, ngspice CPU not recorded"


def test_only_the_missing_group_is_solved_again(monkeypatch, tmp_path):
    solved_by = []
    setup = group_world(monkeypatch, solved_by)
    first = char.characterise_constraints(setup, two_pin_cell(), DATA_SLEWS, CLOCK_SLEWS, groups=tmp_path)
    (tmp_path / "ICGx2_ASAP7_75t_R" / "SE.hold_rising.rise_constraint.json").unlink()

    solved_by.clear()
    timing, rows, sources = char.characterise_constraints(setup, two_pin_cell(), DATA_SLEWS, CLOCK_SLEWS,
                                                          groups=tmp_path)

    assert solved_by == ["SE", "SE"]
    assert timing["ENA"][0]["tables"]["fall_constraint"] == [[100.1, 101.1, 102.1], [100.4, 101.4, 102.4]]
    assert timing["ENA"][0]["tables"]["ocv_sigma_rise_constraint"][1] == [1.0, 1.125, 1.25]
    assert len(rows) == 3 * 2 * 3
    assert (timing, rows) == first[:2]


def test_a_run_without_a_groups_folder_writes_none(monkeypatch, tmp_path):
    setup = group_world(monkeypatch, [])
    _, _, sources = char.characterise_constraints(setup, two_pin_cell(), DATA_SLEWS, CLOCK_SLEWS)

    assert sources == []
    assert list(tmp_path.iterdir()) == []


def stored_group(monkeypatch, tmp_path):
    setup = group_world(monkeypatch, [])
    char.characterise_constraints(setup, two_pin_cell(), DATA_SLEWS, CLOCK_SLEWS, groups=tmp_path)
    return tmp_path / "ICGx2_ASAP7_75t_R" / "ENA.setup_rising.rise_constraint.json"


def test_group_records_its_runs_and_commit(monkeypatch, tmp_path):
    stored = json.loads(stored_group(monkeypatch, tmp_path).read_text())

    assert (stored["cell"], stored["pin"], stored["timing_type"], stored["table"], stored["commit"]) == (
        "ICGx2_ASAP7_75t_R", *ENA_RISE, "abc1234")
    # two rows, each of 40, 41 and 42 runs and three points of 0.5 s
    assert stored["runs"] == 2 * 123
    assert (stored["cpu_s"], stored["runs_without_cpu"]) == (3.0, 0)


def test_group_from_other_decks_is_refused(monkeypatch, tmp_path):
    path = stored_group(monkeypatch, tmp_path)

    with pytest.raises(CharError, match="made at commit abc1234 from other decks, netlist or models than this "
                                        "run's; remove it to characterise ENA setup_rising rise_constraint again"):
        char.read_group(path, two_pin_cell(), ENA_RISE, "decks-of-another-commit", DATA_SLEWS, CLOCK_SLEWS)


@pytest.mark.parametrize("data_slews, clock_slews", [([10.0, 40.0, 160.0], CLOCK_SLEWS), (DATA_SLEWS, [20.0, 80.0])])
def test_group_on_another_grid_is_refused(monkeypatch, tmp_path, data_slews, clock_slews):
    path = stored_group(monkeypatch, tmp_path)

    with pytest.raises(CharError, match="made on another constraint grid"):
        char.read_group(path, two_pin_cell(), ENA_RISE, "decks-of-ENA", data_slews, clock_slews)


def test_group_of_another_table_is_refused(monkeypatch, tmp_path):
    path = stored_group(monkeypatch, tmp_path)

    with pytest.raises(CharError, match="holds ENA setup_rising rise_constraint of ICGx2_ASAP7_75t_R, not ENA "
                                        "setup_rising fall_constraint of ICGx2_ASAP7_75t_R"):
        char.read_group(path, two_pin_cell(), ("ENA", "setup_rising", "fall_constraint"), "decks-of-ENA",
                        DATA_SLEWS, CLOCK_SLEWS)


@pytest.mark.parametrize("garble", ["truncate", "drop point", "drop key", "drop row", "row twice"])
def test_garbled_group_is_refused(monkeypatch, tmp_path, garble):
    path = stored_group(monkeypatch, tmp_path)
    text = path.read_text()
    if garble == "truncate":
        path.write_text(text[:len(text) // 2])
    else:
        stored = json.loads(text)
        if garble == "drop point":
            stored["rows"][1]["points"].pop()
        elif garble == "drop key":
            del stored["rows"][0]["points"][2]["offset"]
        elif garble == "drop row":
            stored["rows"].pop()
        else:
            stored["rows"][1]["row"] = 0
        path.write_text(json.dumps(stored))

    with pytest.raises(CharError, match=f"{path}: "):
        char.read_group(path, two_pin_cell(), ENA_RISE, "decks-of-ENA", DATA_SLEWS, CLOCK_SLEWS)


def test_library_comment_names_groups_of_other_commits():
    comment = library_comment(SimpleNamespace(sigma_one_fin=0.025), "def5678", "2000-01-02 00:00 UTC",
                              [("ENA setup_rising rise_constraint", "abc1234"), ("SE hold_rising rise_constraint",
                                                                                 "def5678")])

    assert comment.startswith("written by vestat char at commit def5678 on 2000-01-02 00:00 UTC; ENA setup_rising "
                              "rise_constraint from commit abc1234; threshold sigma")


def test_every_failed_row_is_named_and_finished_tables_are_kept(monkeypatch, tmp_path):
    setup = group_world(monkeypatch, [])
    solved = char.constraint_row

    def constraint_row(setup, cell, check, captured, data_slew, clock_slews, load, pin="D", side=None, level=None,
                       tick=None):
        if data_slew == 40.0 and pin == "ENA":
            raise char.probes.ProbeError(f"{pin} capture{captured} at {data_slew:g} ps failed")
        return solved(setup, cell, check, captured, data_slew, clock_slews, load, pin, side, level, tick)

    monkeypatch.setattr(char, "constraint_row", constraint_row)

    with pytest.raises(CharError, match="ICGx2_ASAP7_75t_R tables: 2 rows failed: ENA capture1 at 40 ps failed; "
                                        "ENA capture0 at 40 ps failed"):
        char.characterise_constraints(setup, two_pin_cell(), DATA_SLEWS, CLOCK_SLEWS, groups=tmp_path)
    assert sorted(path.name for path in (tmp_path / "ICGx2_ASAP7_75t_R").iterdir()) == [
        "SE.hold_rising.rise_constraint.json"]


def test_rows_run_at_the_priority_of_their_table_and_row(monkeypatch, tmp_path):
    setup = group_world(monkeypatch, [])
    solved, pulsed = char.constraint_row, char.pulse_row
    seen = []

    def constraint_row(setup, cell, check, captured, data_slew, clock_slews, load, pin="D", side=None, level=None,
                       tick=None):
        seen.append((pin, captured, data_slew, char.PRIORITY.get()))
        return solved(setup, cell, check, captured, data_slew, clock_slews, load, pin, side, level, tick)

    def pulse_row(setup, cell, check, clock_slews, load, tick=None):
        seen.append(("CLK", None, None, char.PRIORITY.get()))
        return pulsed(setup, cell, check, clock_slews, load, tick)

    monkeypatch.setattr(char, "constraint_row", constraint_row)
    monkeypatch.setattr(char, "pulse_row", pulse_row)
    char.characterise_constraints(setup, two_pin_cell(True), DATA_SLEWS, CLOCK_SLEWS, groups=tmp_path)

    assert sorted(seen, key=lambda entry: entry[3]) == [
        ("ENA", 1, 10.0, (0, 0)), ("ENA", 1, 40.0, (0, 1)), ("ENA", 0, 10.0, (1, 0)), ("ENA", 0, 40.0, (1, 1)),
        ("SE", 0, 10.0, (2, 0)), ("SE", 0, 40.0, (2, 1)), ("CLK", None, None, (3, 0))]
