import concurrent.futures
import contextvars
import json
import os
import resource
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from vestat import ngspice
from vestat.decks import Deck
from vestat.errors import VestatError
from vestat.ngspice import RunError, Runner, parse_output

KIT_OSDI = Path(os.path.expandvars("$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"))
DECKS = Path(__file__).resolve().parent / "cases" / "decks"
VDD = 0.7
END = "vestat_end = 4.000000000000e-10\n"


def deck(name, expected, levels=None, text=None):
    if text is None:
        text = (DECKS / f"{name}.sp").read_text()
    return Deck(name, text, expected, levels or {}, VDD)


def good_deck(levels=None):
    return deck("rc_good", ["delay", "level_high", "level_low"],
                {"level_high": "high", "level_low": "low"} if levels is None else levels)


@pytest.fixture
def runner(tmp_path):
    assert KIT_OSDI.is_file(), f"kit OSDI file {KIT_OSDI} is missing"
    return Runner(tmp_path / "build", KIT_OSDI, workers=2)


def test_version(runner):
    assert runner.version == "ngspice-45"


def test_executable_missing(tmp_path):
    with pytest.raises(RunError, match="nokit_ngspice is not on PATH"):
        Runner(tmp_path / "build", KIT_OSDI, executable="nokit_ngspice")


def test_good_deck(runner):
    measures = runner.run([good_deck()])[0]
    assert sorted(measures) == ["delay", "level_high", "level_low"]
    assert 0 < measures["delay"] < 60e-12
    assert measures["level_high"] > 0.9 * VDD
    assert measures["level_low"] < 0.1 * VDD
    assert runner.counts == {"cached": 0, "simulated": 1, "shared": 0}


def test_second_run_from_cache(runner, tmp_path):
    first = runner.run([good_deck()])
    second = runner.run([good_deck()])
    assert second == first
    assert runner.counts == {"cached": 1, "simulated": 1, "shared": 0}

    fresh = Runner(tmp_path / "build", KIT_OSDI)
    assert fresh.run([good_deck()]) == first
    assert fresh.counts == {"cached": 1, "simulated": 0, "shared": 0}


def test_runaway_deck(runner):
    with pytest.raises(RunError, match=r"deck rc_runaway: ngspice aborted the transient at 1\.0733e-10 s of 4e-10 s: "
                                       r"TRAN: Timestep too small; time = 1\.0733e-10, timestep = 1\.25e-24: "
                                       r'trouble with node "out"'):
        runner.run([deck("rc_runaway", ["level_high"])])
    assert runner.counts == {"cached": 0, "simulated": 0, "shared": 0}


ABORT_AT_STOP = """Using SPARSE 1.3 as Direct Linear Solver
doAnalyses: TRAN:  Timestep too small; time = 4e-10, timestep = 1.25e-24: trouble with node "out"
run simulation(s) aborted
No. of Data Rows : 412
vestat_end = 4.000000000000e-10
ngspice-45 done
"""


@pytest.fixture
def aborting_runner(tmp_path):
    # ngspice stand-in whose every run aborts on the last time point, as ICGx2's enabling hold did
    stub = tmp_path / "stub_ngspice"
    (tmp_path / "abort.out").write_text(ABORT_AT_STOP)
    stub.write_text(f'#!/bin/sh\nif [ "$1" = "-v" ]; then echo "ngspice-45"; exit 0; fi\n'
                    f'cat "{tmp_path / "abort.out"}"\nexit 0\n')
    stub.chmod(0o755)
    return Runner(tmp_path / "build", KIT_OSDI, workers=2, executable=str(stub))


def test_abort_on_the_last_time_point_is_an_error(aborting_runner):
    with pytest.raises(RunError, match=r"deck rc_good: ngspice aborted the transient at 4e-10 s of 4e-10 s: TRAN: "
                                       r"Timestep too small; time = 4e-10, timestep = 1\.25e-24: trouble with node"):
        aborting_runner.run([good_deck()])

    assert aborting_runner.counts == {"cached": 0, "simulated": 0, "shared": 0}
    assert not list((aborting_runner.root / "cache").rglob("*.json"))
    assert "Timestep too small" in (aborting_runner.failed_dir / "rc_good.out").read_text()


def test_abort_on_the_last_time_point_is_kept_as_an_error(aborting_runner):
    first, second = aborting_runner.attempt([good_deck(), good_deck()])

    assert isinstance(first, RunError) and first is second
    assert "aborted the transient" in str(first)
    assert aborting_runner.counts == {"cached": 0, "simulated": 0, "shared": 1}


# a transient stuck just short of a source corner

STUCK_AT_CORNER = ABORT_AT_STOP.replace("time = 4e-10", "time = 1.2e-10").replace(
    "vestat_end = 4.000000000000e-10", "vestat_end = 1.199999999999e-10")
COMPLETED = "delay = 1.5e-11 targ= 1.2e-10\nlevel_high = 6.999994e-01\nlevel_low = 0\n" + END


def stub_runner(tmp_path, first, second):
    # ngspice stand-in that prints `first` for a deck without the corner's breakpoint and `second` for one with it
    stub = tmp_path / "stub_ngspice"
    (tmp_path / "first.out").write_text(first)
    (tmp_path / "second.out").write_text(second)
    stub.write_text(f'#!/bin/sh\nif [ "$1" = "-v" ]; then echo "ngspice-45"; exit 0; fi\n'
                    f'if grep -q "119.5000p" deck.sp; then cat "{tmp_path / "second.out"}"; '
                    f'else cat "{tmp_path / "first.out"}"; fi\nexit 0\n')
    stub.chmod(0o755)
    return Runner(tmp_path / "build", KIT_OSDI, workers=1, executable=str(stub))


def test_corner_breaks_puts_a_point_on_the_segment_into_the_corner():
    text, corner = ngspice.corner_breaks(good_deck().text, 1.199999999999e-10)

    assert corner == pytest.approx(120e-12, abs=1e-24)
    assert "vin in 0 pwl(0 0 100p 0 119.5000p 0.6825 120p 0.7)" in text
    assert text.replace("119.5000p 0.6825 ", "") == good_deck().text


def test_corner_breaks_on_a_short_segment_takes_its_middle():
    text, _ = ngspice.corner_breaks("vclk clk 0 pwl(0p 0 0.4p 0.7 2p 0.7)\n", 0.4e-12)
    assert text == "vclk clk 0 pwl(0p 0 0.2000p 0.35 0.4p 0.7 2p 0.7)\n"


def test_corner_breaks_limit():
    assert ngspice.corner_breaks(good_deck().text, 120e-12 - 0.9e-18) is not None
    assert ngspice.corner_breaks(good_deck().text, 120e-12 + 0.9e-18) is not None
    assert ngspice.corner_breaks(good_deck().text, 120e-12 - 1.1e-18) is None
    assert ngspice.corner_breaks(good_deck().text, 120e-12 + 1.1e-18) is None


def test_corner_breaks_refuses_a_garbled_source():
    with pytest.raises(RunError, match="odd count of pwl words"):
        ngspice.corner_breaks("vin in 0 pwl(0 0 100p)\n", 100e-12)
    with pytest.raises(RunError, match="'100x' has an unknown unit"):
        ngspice.corner_breaks("vin in 0 pwl(0 0 100x 0.7)\n", 100e-12)
    with pytest.raises(RunError, match="has a pwl level that is not a number"):
        ngspice.corner_breaks("vin in 0 pwl(0 0 100p {vdd})\n", 100e-12)


def test_run_stuck_at_a_corner_runs_again_with_its_breakpoint(tmp_path):
    stub = stub_runner(tmp_path, STUCK_AT_CORNER, COMPLETED)

    [measures] = stub.run([good_deck()])

    assert measures == {"delay": 1.5e-11, "level_high": 0.6999994, "level_low": 0.0}
    assert stub.counts == {"cached": 0, "simulated": 1, "shared": 0}
    [entry] = [json.loads(path.read_text()) for path in (stub.root / "cache").rglob("*.json")]
    assert entry["corner_break_s"] == pytest.approx(120e-12, abs=1e-24)
    assert "Timestep too small" in (stub.failed_dir / "rc_good.out").read_text()


def test_run_stuck_at_a_corner_twice_is_an_error(tmp_path):
    stub = stub_runner(tmp_path, STUCK_AT_CORNER, STUCK_AT_CORNER)

    with pytest.raises(RunError, match=r"deck rc_good: ngspice aborted the transient at 1\.2e-10 s of 4e-10 s: .*; run "
                                       r"again with a breakpoint 0\.5 ps before the source corner at 1\.2e-10 s, it "
                                       r"failed too: deck rc_good/corner_break: ngspice aborted"):
        stub.run([good_deck()])
    assert not list((stub.root / "cache").rglob("*.json"))
    assert "119.5000p" in (stub.failed_dir / "rc_good_corner_break.sp").read_text()


@pytest.mark.parametrize("first, said", [
    (STUCK_AT_CORNER.replace("vestat_end = 1.199999999999e-10", "vestat_end = 1.1999999e-10"),
     r"TRAN: Timestep too small; time = 1\.2e-10, timestep = 1\.25e-24: trouble with node \"out\"$"),
    (STUCK_AT_CORNER.replace("Timestep too small", "iteration limit reached"),
     r"TRAN: iteration limit reached; time = 1\.2e-10, timestep = 1\.25e-24: trouble with node \"out\"$"),
], ids=["away from a corner", "another abort"])
def test_other_aborts_are_not_run_again(tmp_path, first, said):
    stub = stub_runner(tmp_path, first, COMPLETED)

    with pytest.raises(RunError, match=r"aborted the transient at 1\.2e-10 s of 4e-10 s: " + said):
        stub.run([good_deck()])
    assert not (stub.failed_dir / "rc_good_corner_break.sp").exists()


def test_undefined_model_deck(runner):
    with pytest.raises(RunError, match="deck rc_undefined_model: ngspice exited with status 1"):
        runner.run([deck("rc_undefined_model", ["level_high"])])
    failed = runner.failed_dir
    assert (failed / "rc_undefined_model.sp").read_text() == (DECKS / "rc_undefined_model.sp").read_text()
    assert "could not find a valid modelname" in (failed / "rc_undefined_model.out").read_text()


def test_stop_count_deck(runner):
    with pytest.raises(RunError, match="deck rc_stop: the run hit its stop count of time points"):
        runner.run([deck("rc_stop", ["level_high"])])


def test_absent_measure_deck(runner):
    with pytest.raises(RunError, match=r"deck rc_absent: measure delay is absent \(Error: measure +delay +trig\(TARG\)"):
        runner.run([deck("rc_absent", ["delay", "level_high"])])


def test_measure_printed_twice_deck(runner):
    with pytest.raises(RunError, match="deck rc_twice: measure level_high is printed twice"):
        runner.run([deck("rc_twice", ["level_high"])])


def test_wrong_level_deck(runner):
    with pytest.raises(RunError, match="deck rc_good: level_high is 0.7 V where the state the deck sets "
                                       "makes it low"):
        runner.run([good_deck({"level_high": "low"})])


def test_failure_is_not_cached(runner):
    with pytest.raises(RunError):
        runner.run([good_deck({"level_high": "low"})])
    with pytest.raises(RunError):
        runner.run([good_deck({"level_high": "low"})])
    assert runner.counts == {"cached": 0, "simulated": 0, "shared": 0}


def test_parse_good_output():
    output = "delay = 1.5e-11 targ= 1.2e-10\nlevel_high = 6.999994e-01\nlevel_low = 0\n" + END
    assert parse_output(good_deck(), output) == {"delay": 1.5e-11, "level_high": 0.6999994, "level_low": 0.0}


@pytest.mark.parametrize("word", ["failed", "0.7V7", "-"])
def test_parse_measure_not_a_number(word):
    with pytest.raises(RunError, match=f"deck rc_good: measure level_high is not a number \\('{word}'\\)"):
        parse_output(good_deck({}), f"delay = 1e-11\nlevel_high = {word}\nlevel_low = 0\n" + END)


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_parse_measure_not_finite(word):
    with pytest.raises(RunError, match=f"deck rc_good: measure delay is {word}"):
        parse_output(good_deck({}), f"delay = {word}\nlevel_high = 0.7\nlevel_low = 0\n" + END)


def test_parse_measure_absent():
    with pytest.raises(RunError, match=r"deck rc_good: measure level_low is absent$"):
        parse_output(good_deck({}), "delay = 1e-11\nlevel_high = 0.7\n" + END)


def test_parse_measure_printed_twice():
    with pytest.raises(RunError, match="deck rc_good: measure delay is printed twice"):
        parse_output(good_deck({}), "delay = 1e-11\ndelay = 1e-11\nlevel_high = 0.7\nlevel_low = 0\n" + END)


def test_parse_empty_output():
    with pytest.raises(RunError, match=r"deck rc_good: ngspice ended without the end marker \(the run aborted\)"):
        parse_output(good_deck(), "")


def test_parse_end_before_stop_time():
    with pytest.raises(RunError, match="deck rc_good: the transient ended at 3.99e-10 s before its stop time 4e-10 s"):
        parse_output(good_deck(), "delay = 1e-11\nlevel_high = 0.7\nlevel_low = 0\nvestat_end = 3.99e-10\n")


def test_parse_end_not_finite():
    with pytest.raises(RunError, match="deck rc_good: the transient ended at nan s"):
        parse_output(good_deck(), "delay = 1e-11\nlevel_high = 0.7\nlevel_low = 0\nvestat_end = nan\n")


def test_parse_end_garbled():
    with pytest.raises(RunError, match="deck rc_good"):
        parse_output(good_deck(), "delay = 1e-11\nlevel_high = 0.7\nlevel_low = 0\nvestat_end = 4e-10s\n")


def test_parse_deck_without_tran():
    text = (DECKS / "rc_good.sp").read_text().replace(".tran 1p 400p 0 1p uic", "")
    with pytest.raises(RunError, match="deck rc_good: the deck has no .tran line"):
        parse_output(deck("rc_good", ["level_high"], text=text), "level_high = 0.7\n" + END)


def test_parse_operating_point_that_failed():
    output = "Warning: source stepping failed\nDC solution failed -\nlevel_high = 0.7\n" + END
    with pytest.raises(RunError, match="deck rc_good: the operating point did not converge"):
        parse_output(deck("rc_good", ["level_high"]), output)


@pytest.mark.parametrize("level, value, passes", [
    ("high", 0.6301, True),
    ("high", 0.6299, False),
    ("low", 0.0699, True),
    ("low", 0.0701, False),
])
def test_parse_level_limits(level, value, passes):
    output = f"delay = 1e-11\nlevel_high = {value}\nlevel_low = 0\n" + END
    checked = good_deck({"level_high": level})
    if passes:
        assert parse_output(checked, output)["level_high"] == value
    else:
        with pytest.raises(RunError, match=f"deck rc_good: level_high is {value} V where the state the deck "
                                           f"sets makes it {level}"):
            parse_output(checked, output)


def test_parse_level_unknown_state():
    with pytest.raises(RunError, match="deck rc_good"):
        parse_output(good_deck({"level_high": "hi"}), "delay = 1e-11\nlevel_high = 0.1\nlevel_low = 0\n" + END)


def test_parse_level_on_unexpected_measure():
    checked = deck("rc_good", ["level_high"], {"level_low": "low"})
    with pytest.raises(RunError, match="deck rc_good"):
        parse_output(checked, "level_high = 0.7\n" + END)


def test_parse_level_without_vdd():
    checked = Deck("rc_good", (DECKS / "rc_good.sp").read_text(), ["level_high"], {"level_high": "high"})
    with pytest.raises(RunError, match="deck rc_good"):
        parse_output(checked, "level_high = 0.7\n" + END)


def include_deck(path):
    text = (DECKS / "rc_good.sp").read_text().replace("r1 in out 1k\n", f'.include "{path}"\n')
    return deck("rc_included", ["delay", "level_high", "level_low"], text=text)


def test_key_follows_included_content(runner, tmp_path):
    included = tmp_path / "a" / "resistor.sp"
    included.parent.mkdir()
    included.write_text("r1 in out 1k\n")
    key = runner.key(include_deck(included))

    included.write_text("r1 in out 1.5k\n")
    assert runner.key(include_deck(included)) != key


def test_key_ignores_included_path(runner, tmp_path):
    first = tmp_path / "a" / "resistor.sp"
    second = tmp_path / "b" / "moved.sp"
    for path in (first, second):
        path.parent.mkdir()
        path.write_text("r1 in out 1k\n")
    assert runner.key(include_deck(first)) == runner.key(include_deck(second))


def test_included_deck_runs(runner, tmp_path):
    included = tmp_path / "resistor.sp"
    included.write_text("r1 in out 1k\n")
    assert runner.run([include_deck(included)]) == runner.run([good_deck()])


def test_key_follows_same_size_rewrite(runner, tmp_path):
    included = tmp_path / "resistor.sp"
    included.write_text("r1 in out 1k\n")
    stat = included.stat()
    key = runner.key(include_deck(included))

    included.write_text("r1 in out 2k\n")
    os.utime(included, ns=(stat.st_atime_ns, stat.st_mtime_ns))
    assert runner.key(include_deck(included)) != key


def test_key_included_file_missing(runner, tmp_path):
    with pytest.raises(RunError, match="nokit.sp: a file that the decks load is missing"):
        runner.key(include_deck(tmp_path / "nokit.sp"))


def test_key_follows_osdi_content(tmp_path):
    osdi = tmp_path / "a" / "model.osdi"
    osdi.parent.mkdir()
    osdi.write_bytes(b"first model")
    runner = Runner(tmp_path / "build", osdi)
    key = runner.key(good_deck())

    osdi.write_bytes(b"second model, longer")
    assert runner.key(good_deck()) != key


def test_key_ignores_osdi_path(tmp_path):
    keys = []
    for folder in ("a", "b"):
        osdi = tmp_path / folder / "model.osdi"
        osdi.parent.mkdir()
        shutil.copyfile(KIT_OSDI, osdi)
        keys.append(Runner(tmp_path / "build", osdi).key(good_deck()))
    assert keys[0] == keys[1]


def test_key_osdi_missing(tmp_path):
    runner = Runner(tmp_path / "build", tmp_path / "nokit.osdi")
    with pytest.raises(RunError, match="nokit.osdi: a file that the decks load is missing"):
        runner.key(good_deck())


def test_key_follows_version(runner):
    key = runner.key(good_deck())
    runner.version = "ngspice-44"
    assert runner.key(good_deck()) != key


def test_key_is_stable(runner, tmp_path):
    other = Runner(tmp_path / "other", KIT_OSDI)
    assert runner.key(good_deck()) == other.key(good_deck())


@pytest.mark.parametrize("word, seconds", [("400p", 4e-10), ("1.5ns", 1.5e-9), ("2e-9", 2e-9), ("10u", 1e-5)])
def test_spice_time(word, seconds):
    assert ngspice.spice_time(word) == pytest.approx(seconds, rel=1e-12)


@pytest.mark.parametrize("word, message", [("4x", "has an unknown unit"), ("p4", "is not a time"), ("", "is not a time")])
def test_spice_time_garbled(word, message):
    with pytest.raises(RunError, match=message):
        ngspice.spice_time(word)


def test_errors_are_vestat_errors():
    assert issubclass(RunError, VestatError)


FAILED_DELAY = "Error: measure  delay  trig(TARG) : out of interval\n"


def optional_deck(name, expected, optional, levels=None):
    return Deck(name, (DECKS / f"{name}.sp").read_text(), expected, levels or {}, VDD, list(optional))


def test_parse_optional_measure_that_failed():
    checked = optional_deck("rc_good", ["delay", "level_high", "level_low"], ["delay"])
    output = FAILED_DELAY + "level_high = 0.7\nlevel_low = 0\n" + END
    assert parse_output(checked, output) == {"delay": None, "level_high": 0.7, "level_low": 0.0}


def test_parse_optional_measure_absent():
    checked = optional_deck("rc_good", ["delay", "level_high", "level_low"], ["delay"])
    with pytest.raises(RunError, match=r"deck rc_good: measure delay is absent$"):
        parse_output(checked, "level_high = 0.7\nlevel_low = 0\n" + END)


def test_parse_failed_measure_not_optional():
    with pytest.raises(RunError, match=r"deck rc_good: measure delay is absent \(Error: measure +delay"):
        parse_output(good_deck({}), FAILED_DELAY + "level_high = 0.7\nlevel_low = 0\n" + END)


def test_parse_level_on_failed_optional_measure():
    checked = optional_deck("rc_good", ["delay", "level_high"], ["level_high"], {"level_high": "high"})
    output = "delay = 1e-11\n" + FAILED_DELAY.replace("delay", "level_high") + END
    with pytest.raises(RunError, match="deck rc_good: level check level_high"):
        parse_output(checked, output)


def test_optional_measure_that_failed_deck(runner):
    checked = optional_deck("rc_absent", ["delay", "level_high"], ["delay"])
    measures = runner.run([checked])[0]
    assert measures["delay"] is None
    assert measures["level_high"] > 0.9 * VDD
    assert runner.run([checked]) == [measures]
    assert runner.counts == {"cached": 1, "simulated": 1, "shared": 0}


def test_key_follows_optional(runner):
    expected = ["delay", "level_high", "level_low"]
    plain = runner.key(optional_deck("rc_good", expected, []))
    assert runner.key(optional_deck("rc_good", expected, ["delay"])) != plain


def test_second_process_on_one_build_folder_stops(tmp_path):
    runs = tmp_path / "build" / "runs"
    Runner(tmp_path / "build", KIT_OSDI, workers=1)
    holder = subprocess.run(
        [sys.executable, "-c", "import sys; from pathlib import Path; from vestat.ngspice import claim; "
         "claim(Path(sys.argv[1]))", str(runs)],
        capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(Path(__file__).resolve().parent.parent)})
    assert holder.returncode != 0
    assert "is in use by another vestat process" in holder.stderr


def test_one_process_may_open_its_build_folder_twice(tmp_path):
    Runner(tmp_path / "build", KIT_OSDI, workers=1)
    Runner(tmp_path / "build", KIT_OSDI, workers=1)


# decks asked for at once

def blocking_simulator(runner, outcome):
    started, release, calls = threading.Event(), threading.Event(), []

    def simulate(deck, folder):
        calls.append(deck.name)
        started.set()
        assert release.wait(10), "the test never released the run"
        if isinstance(outcome, Exception):
            raise outcome
        return outcome, 0.5

    runner._simulate = simulate
    return started, release, calls


def run_beside(runner, method, started, release):
    # start a caller, wait until its run is in ngspice, ask for the same deck again, and release the
    # run once the second caller waits for it
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        first = pool.submit(method, [good_deck()])
        assert started.wait(10), "the first caller never started its run"
        second = pool.submit(method, [good_deck()])
        for _ in range(1000):
            if runner.counts["shared"]:
                break
            time.sleep(0.01)
        release.set()
    return first, second


def test_deck_asked_for_twice_at_once_runs_once(runner):
    started, release, calls = blocking_simulator(runner, {"delay": 1e-11})
    first, second = run_beside(runner, runner.run, started, release)

    assert first.result(10) == second.result(10) == [{"delay": 1e-11}]
    assert calls == ["rc_good"]
    assert runner.counts == {"cached": 0, "simulated": 1, "shared": 1}


def test_deck_twice_in_one_batch_runs_once(runner):
    runner._simulate = lambda deck, folder: ({"delay": 2e-11}, 0.5)
    assert runner.run([good_deck(), good_deck()]) == [{"delay": 2e-11}] * 2
    assert runner.counts == {"cached": 0, "simulated": 1, "shared": 1}


def test_failed_run_fails_every_caller(runner):
    started, release, _ = blocking_simulator(runner, RunError("deck rc_good: ngspice exited with status 1"))
    first, second = run_beside(runner, runner.run, started, release)

    for caller in (first, second):
        with pytest.raises(RunError, match="exited with status 1"):
            caller.result(10)
    assert runner.counts["simulated"] == 0


def test_failed_run_is_returned_to_every_attempt(runner):
    started, release, _ = blocking_simulator(runner, RunError("deck rc_good: ngspice exited with status 1"))
    first, second = run_beside(runner, runner.attempt, started, release)

    for caller in (first, second):
        (error,) = caller.result(10)
        assert isinstance(error, RunError)


def test_failed_shared_run_is_simulated_again_later(runner):
    started, release, calls = blocking_simulator(runner, RunError("deck rc_good: ngspice exited with status 1"))
    first, second = run_beside(runner, runner.attempt, started, release)
    first.result(10), second.result(10)

    runner._simulate = lambda deck, folder: ({"delay": 3e-11}, 0.5)
    assert runner.run([good_deck()]) == [{"delay": 3e-11}]
    assert calls == ["rc_good"]


def test_cache_that_cannot_be_written_fails_every_caller(runner, monkeypatch):
    started, release, _ = blocking_simulator(runner, {"delay": 1e-11})

    def refuse(self, *args, **kwargs):
        raise OSError("no space left on device")

    monkeypatch.setattr(Path, "write_text", refuse)
    first, second = run_beside(runner, runner.run, started, release)

    with pytest.raises(OSError, match="no space left"):
        first.result(10)
    with pytest.raises(RunError, match="deck rc_good: the run stopped: no space left on device"):
        second.result(10)


# worker folders by priority

def queue_waiters(pool, arrivals):
    """A thread for each (name, priority), in that order of arrival, that takes a folder, notes its name and
    gives the folder back."""
    served = []

    def run(name, priority):
        folder = pool.get(priority)
        served.append(name)
        pool.put(folder)

    threads = []
    for count, (name, priority) in enumerate(arrivals, 1):
        threads.append(threading.Thread(target=run, args=(name, priority)))
        threads[-1].start()
        deadline = time.monotonic() + 5
        while len(pool._waiting) < count and time.monotonic() < deadline:
            time.sleep(0.005)
    return served, threads


@pytest.mark.parametrize("arrivals", [
    [("late table", (2,)), ("row 5", (1, 5)), ("row 0", (1, 0))],
    [("row 0", (1, 0)), ("row 5", (1, 5)), ("late table", (2,))],
])
def test_waiting_runs_get_a_folder_by_priority(arrivals):
    pool = ngspice.FolderPool(["worker0"])
    held = pool.get((0,))
    served, threads = queue_waiters(pool, arrivals)

    pool.put(held)
    for thread in threads:
        thread.join(timeout=5)

    assert served == ["row 0", "row 5", "late table"]


def test_equal_priorities_are_served_in_arrival_order():
    pool = ngspice.FolderPool(["worker0"])
    held = pool.get()
    served, threads = queue_waiters(pool, [("first", (1,)), ("second", (1,)), ("third", (1,))])

    pool.put(held)
    for thread in threads:
        thread.join(timeout=5)

    assert served == ["first", "second", "third"]


def test_a_free_folder_is_taken_at_once_whatever_the_priority():
    pool = ngspice.FolderPool(["worker0", "worker1"])

    assert {pool.get((9,)), pool.get((0,))} == {"worker0", "worker1"}


def test_priority_reaches_the_tasks_of_a_thread_pool():
    seen = []

    def task(number):
        seen.append((number, ngspice.PRIORITY.get()))

    def row():
        ngspice.PRIORITY.set((3, 1))
        with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
            list(pool.map(ngspice.with_priority(task), range(8)))

    threading.Thread(target=row).start()
    deadline = time.monotonic() + 5
    while len(seen) < 8 and time.monotonic() < deadline:
        time.sleep(0.01)

    assert sorted(seen) == [(number, (3, 1)) for number in range(8)]
    assert ngspice.PRIORITY.get() == ()


# ngspice CPU by priority

def test_run_records_its_cpu_by_priority(runner):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    context = contextvars.copy_context()
    context.run(lambda: (ngspice.PRIORITY.set((4, 2)), runner.run([good_deck()])))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    # the children's own usage, read a second way, holds the one run
    children = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    assert runner.cpu[(4,)] == pytest.approx(children, rel=0.2, abs=0.01)
    assert runner.cpu[(4,)] > 0 and runner.unrecorded == {}
    [entry] = list(runner.cache_dir.rglob("*.json"))
    assert json.loads(entry.read_text())["cpu_s"] == pytest.approx(runner.cpu[(4,)], abs=1e-4)


def test_cached_run_charges_its_stored_cpu_or_counts_as_unrecorded(runner, tmp_path):
    runner.run([good_deck()])
    [entry] = list(runner.cache_dir.rglob("*.json"))
    stored = json.loads(entry.read_text())

    fresh = Runner(tmp_path / "build", KIT_OSDI)
    contextvars.copy_context().run(lambda: (ngspice.PRIORITY.set((1, 0)), fresh.run([good_deck()])))
    assert fresh.cpu == {(1,): pytest.approx(stored["cpu_s"])} and fresh.unrecorded == {}

    del stored["cpu_s"]
    entry.write_text(json.dumps(stored))
    contextvars.copy_context().run(lambda: (ngspice.PRIORITY.set((2, 0)), fresh.run([good_deck()])))
    assert fresh.unrecorded == {(2,): 1} and (2,) not in fresh.cpu
