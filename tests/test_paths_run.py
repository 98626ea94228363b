import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from test_pathstats import HAND_STAGES, hand_entry, record
from vestat import check, pathstats, paths, sta
from vestat.check import CheckError
from vestat.pathdeck import PathDeckError
from vestat.paths import PathsError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = ROOT / "config" / "local.toml"
NOT_SIMULATED = {"index": 1, "startpoint": "din", "endpoint": "r0/D", "reason": sta.NOT_SIMULATED}


def numbered(index, startpoint, endpoint):
    return {**record(HAND_STAGES, 42.0, 2.0), "index": index, "startpoint": startpoint, "endpoint": endpoint}


@pytest.fixture
def failed_run(tmp_path, monkeypatch, capsys):
    """A run of three paths: the first crosses no cell, the second fails in its deck and the third is judged."""
    failing, judged = numbered(2, "r0/CLK", "r1/D"), numbered(3, "r1/CLK", "r2/D")
    monkeypatch.setattr(sta, "time_paths", lambda *arguments, **options: ([failing, judged], [NOT_SIMULATED]))

    def simulate(setup, path, *arguments):
        if path["index"] == 2:
            raise PathDeckError("path_2.sp:40: net n0 of stage stage3 carries 0.6149 fF in the deck and sta's Cap "
                                "at u0/Y is 3.615 fF")
        return hand_entry(path=path)

    monkeypatch.setattr(paths, "simulate_path", simulate)
    args = SimpleNamespace(design=CASES / "port_to_register.v", sdc=CASES / "port_to_register.sdc", top=2,
                           samples=40, lib=paths.MERGED, out=tmp_path / "out", vth_sigma=None, config=None,
                           build=tmp_path / "build", workers=1)
    with pytest.raises(PathsError) as raised:
        paths.run(args)
    return tmp_path / "out" / "results.json", str(raised.value), capsys.readouterr().out


def test_failed_path_keeps_the_others(failed_run):
    results, message, printed = failed_run
    assert message.startswith("path 2 (r0/CLK to r1/D) failed: path_2.sp:40: net n0 of stage stage3 carries")
    data = pathstats.read_results(results)
    assert [entry["record"]["index"] for entry in data["paths"]] == [3]
    assert data["failed"] == [{"index": 2, "startpoint": "r0/CLK", "endpoint": "r1/D",
                               "reason": message.split("failed: ", 1)[1]}]
    assert data["not_simulated"] == [NOT_SIMULATED]
    assert "path 1 (din to r0/D) is not simulated and not counted as checked" in printed
    assert "1 paths of 40 samples, 1 failed and 1 not simulated" in printed


def test_check_paths_fails_on_a_failed_path(failed_run, capsys):
    results, _, _ = failed_run
    with pytest.raises(CheckError, match=r"path 2 \(r0/CLK to r1/D\) failed: "):
        check.run_paths(SimpleNamespace(results=results, config=CONFIG))
    printed = capsys.readouterr().out
    assert "path 1 (din to r0/D) is not simulated and not counted as checked: it crosses no cell arc" in printed


def test_judged_paths_alone_pass_check_paths(failed_run, tmp_path, capsys):
    # the same results without the failed path count one checked path and leave the uncounted one out
    results, _, _ = failed_run
    data = json.loads(results.read_text())
    data["failed"] = []
    passed = tmp_path / "passed.json"
    passed.write_text(json.dumps(data))
    check.run_paths(SimpleNamespace(results=passed, config=CONFIG))
    assert "all 1 paths meet" in capsys.readouterr().out
