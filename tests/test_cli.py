import shlex
from pathlib import Path

import pytest

from vestat import cells, char, config, kit, mc
from vestat.cli import main

ROOT = Path(__file__).resolve().parent.parent
RSS_LINE = "vestat rss --means 0.1,0.1,0.1,0.1 --sigmas 0.01,0.01,0.01,0.01 --nsigma 3 --flat 1.10"
RSS_SPACED_LINE = "vestat rss --means 0.1 0.1 0.1 0.1 --sigmas 0.01 0.01 0.01 0.01 --nsigma 3 --flat 1.10"
CHAR_LINE = "vestat char --cells cells/seq_r.txt --vth-sigma config/local.toml --out lib/"


def words(line, **replace):
    """The words after `vestat`, with the value of each named option replaced."""
    split = shlex.split(line)
    assert split[0] == "vestat"
    split = split[1:]
    for option, value in replace.items():
        split[split.index("--" + option.replace("_", "-")) + 1] = str(value)
    return split


@pytest.fixture
def project(monkeypatch):
    monkeypatch.chdir(ROOT)

    # a dry run that reached ngspice would build a runner
    def refuse(*args, **kwargs):
        raise AssertionError("the dry run built an ngspice runner")
    monkeypatch.setattr(char, "Runner", refuse)


def test_readme_shows_the_users_command_lines():
    readme = (ROOT / "README.md").read_text()

    for line in (RSS_LINE, RSS_SPACED_LINE, CHAR_LINE):
        assert f"`{line}`" in readme


@pytest.mark.parametrize("line", [RSS_LINE, RSS_SPACED_LINE])
def test_users_rss_line(capsys, line):
    assert main(words(line)) is None

    # 0.4 from the means, 0.02 from the sigmas, 3 sigma and a derate of 1.10 on top
    assert capsys.readouterr().out.splitlines() == [
        "mean 0.400", "path sigma 0.020", "statistical late 0.460", "flat late 0.440"]


def dry_run(capsys, line, **replace):
    assert main(words(line, **replace) + ["--dry-run"]) is None
    return capsys.readouterr().out.splitlines()


def test_users_char_line_reaches_the_run(project, capsys, tmp_path):
    out = tmp_path / "lib"

    lines = dry_run(capsys, CHAR_LINE, out=out)

    assert lines[0] == "configuration config/local.toml, threshold sigma 25 mV for one fin, divided by sqrt(nfin)"
    slews, loads = kit.delay_grid(kit.read_header(config.load()["kit"]["header"]))
    assert lines[1] == (f"kit delay grid, slews {', '.join(f'{v:g}' for v in slews)} ps, "
                        f"loads {', '.join(f'{v:g}' for v in loads)} fF")
    listed = cells.read_cell_list("cells/seq_r.txt")
    planned = [line for line in lines if " would write " in line]
    assert planned == [f"{name} ({kind}) would write {out / name}.lib" for name, kind, _ in listed]
    assert "  delay arcs CLK_QN rising_edge" in lines
    assert "  delay arcs CLK_Q rising_edge, D_Q combinational" in lines
    assert lines[-1].startswith("dry run at commit ")
    assert not out.exists()


def test_vth_sigma_file_reaches_the_run(project, capsys, tmp_path):
    other = tmp_path / "other.toml"
    other.write_text((ROOT / "config/local.toml").read_text().replace(
        "vth_sigma_one_fin_mv = 25.0", "vth_sigma_one_fin_mv = 17.5"))

    lines = dry_run(capsys, CHAR_LINE, vth_sigma=other, out=tmp_path / "lib")

    assert lines[0] == f"configuration {other}, threshold sigma 17.5 mV for one fin, divided by sqrt(nfin)"


def test_cell_list_and_only_reach_the_run(project, capsys, tmp_path):
    line = CHAR_LINE.replace("cells/seq_r.txt", "cells/comb_r.txt cells/seq_r.txt") + " --only DHLx1_ASAP7_75t_R"

    lines = dry_run(capsys, line + " --grid sample", out=tmp_path / "views")

    assert lines[1] == "sample delay grid, slews 40 ps, loads 5.76 fF"
    assert lines[2] == "sample constraint grid, data slews 40 ps, clock slews 40 ps"
    assert [line for line in lines if " would write " in line] == [
        f"DHLx1_ASAP7_75t_R (latch_high) would write {tmp_path / 'views' / 'DHLx1_ASAP7_75t_R.lib'}"]
    assert ("  constraint tables D setup_falling rise_constraint, D hold_falling fall_constraint, "
            "CLK min_pulse_width rise_constraint") in lines


def test_config_names_the_same_file_as_vth_sigma(project, capsys, tmp_path):
    line = CHAR_LINE + " --config ./config/../config/local.toml"

    lines = dry_run(capsys, line, out=tmp_path / "lib")

    assert lines[0].startswith("configuration config/local.toml, threshold sigma 25 mV")


def test_config_alone_is_the_configuration(project, capsys, tmp_path):
    line = CHAR_LINE.replace("--vth-sigma", "--config")

    lines = dry_run(capsys, line, out=tmp_path / "lib")

    assert lines[0].startswith("configuration config/local.toml, threshold sigma 25 mV")


def test_no_option_takes_the_default_configuration(project, capsys, tmp_path):
    line = CHAR_LINE.replace(" --vth-sigma config/local.toml", "")

    lines = dry_run(capsys, line, out=tmp_path / "lib")

    assert lines[0].startswith(f"configuration {config.DEFAULT_PATH}, threshold sigma 25 mV")


@pytest.mark.parametrize("command", ["char", "mc"])
def test_vth_sigma_and_config_naming_different_files_fail(project, capsys, tmp_path, command):
    other = tmp_path / "other.toml"
    other.write_text((ROOT / "config/local.toml").read_text())
    line = CHAR_LINE.replace("vestat char", f"vestat {command}") + f" --config {other}"

    with pytest.raises(SystemExit) as caught:
        main(words(line, out=tmp_path / "lib"))

    assert caught.value.code == 1
    captured = capsys.readouterr()
    assert captured.err == (f"vestat {command}: --vth-sigma config/local.toml and --config {other} name different "
                            "files; give the configuration once\n")
    assert not (tmp_path / "lib").exists()


class Stop(Exception):
    pass


def test_vth_sigma_reaches_the_monte_carlo(project, monkeypatch, tmp_path):
    def setup(config_path, build, workers):
        raise Stop(config_path, build, workers)
    monkeypatch.setattr(mc, "Setup", setup)
    line = ("vestat mc --cells cells/seq_r.txt --vth-sigma config/other.toml --points middle --build build/other "
            "--workers 2 --out build/mc/points.csv")

    with pytest.raises(Stop) as caught:
        main(words(line))

    assert caught.value.args == ("config/other.toml", "build/other", 2)
