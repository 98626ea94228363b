import math

import pytest

from vestat.cli import main
from vestat.errors import VestatError
from vestat.rss import path_figures


def run_rss(capsys, *words):
    assert main(["rss", *words]) is None
    return capsys.readouterr().out.splitlines()


def fail_rss(capsys, *words):
    with pytest.raises(SystemExit) as caught:
        main(["rss", *words])
    assert caught.value.code == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("vestat rss: ")
    return captured.err


FOUR_STAGES = ["mean 0.400", "path sigma 0.020", "statistical late 0.460", "flat late 0.440"]


def test_four_stages_space_separated(capsys):
    lines = run_rss(
        capsys,
        "--means", "0.1", "0.1", "0.1", "0.1",
        "--sigmas", "0.01", "0.01", "0.01", "0.01",
        "--nsigma", "3", "--flat", "1.10",
    )
    assert lines == FOUR_STAGES


@pytest.mark.parametrize(
    "means, sigmas",
    [
        (["0.1,0.1,0.1,0.1"], ["0.01,0.01,0.01,0.01"]),
        (["0.1,", "0.1", ",0.1", "0.1"], ["0.01, 0.01 ,0.01 , 0.01"]),
        (["0.1,0.1", "0.1", "0.1"], ["0.01", "0.01,0.01", "0.01"]),
    ],
)
def test_four_stages_comma_separated(capsys, means, sigmas):
    lines = run_rss(capsys, "--means", *means, "--sigmas", *sigmas, "--nsigma", "3", "--flat", "1.10")
    assert lines == FOUR_STAGES


def test_twenty_five_stages_statistical_against_flat(capsys):
    lines = run_rss(
        capsys,
        "--means", ",".join(["0.080"] * 25),
        "--sigmas", *(["0.008"] * 25),
        "--nsigma", "3", "--flat", "1.10",
    )
    # mean 25 * 0.080 = 2.000, sigma sqrt(25) * 0.008 = 0.040,
    # statistical 2.000 + 3 * 0.040 = 2.120, flat 2.000 * 1.10 = 2.200
    assert lines == ["mean 2.000", "path sigma 0.040", "statistical late 2.120", "flat late 2.200"]


def test_sigma_is_root_sum_square_not_sum(capsys):
    lines = run_rss(capsys, "--means", "0.1", "0.2", "--sigmas", "0.03", "0.04", "--nsigma", "3", "--flat", "1.10")
    # sqrt(0.03^2 + 0.04^2) = 0.05; a plain sum would give 0.070
    assert lines == ["mean 0.300", "path sigma 0.050", "statistical late 0.450", "flat late 0.330"]


def test_path_figures():
    figures = path_figures([0.1, 0.2], [0.03, 0.04], 3, 1.1)
    assert set(figures) == {"mean", "sigma", "statistical_late", "flat_late"}
    assert figures["mean"] == pytest.approx(0.3, abs=1e-12)
    assert figures["sigma"] == pytest.approx(0.05, abs=1e-12)
    assert figures["statistical_late"] == pytest.approx(0.45, abs=1e-12)
    assert figures["flat_late"] == pytest.approx(0.33, abs=1e-12)


@pytest.mark.parametrize(
    "means, sigmas, nsigma, flat",
    [
        ([0.1], [0.01, 0.01], 3, 1.1),
        ([], [], 3, 1.1),
        ([0.1], [-0.01], 3, 1.1),
        ([-0.1], [0.01], 3, 1.1),
        ([math.nan], [0.01], 3, 1.1),
        ([0.1], [0.01], 0, 1.1),
        ([0.1], [0.01], 3, -1.1),
        ([0.1], [0.01], math.inf, 1.1),
    ],
)
def test_path_figures_rejects_garbled_input(means, sigmas, nsigma, flat):
    with pytest.raises(VestatError):
        path_figures(means, sigmas, nsigma, flat)


def test_mismatched_lengths_name_both_counts(capsys):
    message = fail_rss(capsys, "--means", "0.1", "0.1", "0.1", "--sigmas", "0.01", "0.01", "--nsigma", "3", "--flat", "1.1")
    assert "--means has 3 values" in message
    assert "--sigmas has 2" in message


GOOD = {"--means": ["0.1", "0.1"], "--sigmas": ["0.01", "0.01"], "--nsigma": ["3"], "--flat": ["1.10"]}


def command(**replace):
    words = []
    for option, values in GOOD.items():
        key = option.lstrip("-")
        if key in replace:
            if replace[key] is None:
                continue
            values = replace[key]
        words += [option, *values]
    return words


@pytest.mark.parametrize(
    "replace, expected",
    [
        ({"means": ["0.1", "abc"]}, "'abc' is not a number"),
        ({"means": ["0.1,0.1x"]}, "'0.1x' is not a number"),
        ({"means": ["0.1", "1_0"]}, "'1_0' is not a number"),
        ({"sigmas": ["0.01", "nan"]}, "'nan' is not a finite number"),
        ({"means": ["inf", "0.1"]}, "'inf' is not a finite number"),
        ({"means": ["1e400", "0.1"]}, "'1e400' is not a finite number"),
        ({"means": []}, "--means: no values given"),
        ({"sigmas": [""]}, "--sigmas: no values given"),
        ({"sigmas": [" , "]}, "--sigmas: empty value"),
        ({"means": ["0.1,,0.1"]}, "--means: empty value"),
        ({"means": None}, "--means is missing"),
        ({"flat": None}, "--flat is missing"),
        ({"sigmas": ["0.01", "-0.01"]}, "'-0.01' is negative"),
        ({"means": ["-0.1", "0.1"]}, "'-0.1' is negative"),
        ({"nsigma": ["0"]}, "--nsigma: '0' is not positive"),
        ({"nsigma": ["-3"]}, "--nsigma: '-3' is not positive"),
        ({"nsigma": ["three"]}, "--nsigma: 'three' is not a number"),
        ({"flat": ["0"]}, "--flat: '0' is not positive"),
        ({"flat": ["-1.1"]}, "--flat: '-1.1' is not positive"),
        ({"flat": ["nan"]}, "--flat: 'nan' is not a finite number"),
    ],
)
def test_garbled_input_fails_naming_the_word(capsys, replace, expected):
    message = fail_rss(capsys, *command(**replace))
    assert expected in message


@pytest.mark.parametrize(
    "means, sigmas, expected",
    [
        (["--means=-0.1,0.1"], ["--sigmas", "0.01", "0.01"], "'-0.1' is negative"),
        (["--means", "-0.1,0.1"], ["--sigmas", "0.01", "0.01"], "'-0.1' is negative"),
        (["--means", "0.1", "0.1"], ["--sigmas", "0.01", "-1e-3"], "'-1e-3' is negative"),
        (["--means", "0.1", "0.1"], ["--sigmas", "0.01", "-.01"], "'-.01' is negative"),
    ],
)
def test_negative_values_in_any_spelling(capsys, means, sigmas, expected):
    message = fail_rss(capsys, *means, *sigmas, "--nsigma", "3", "--flat", "1.1")
    assert expected in message
