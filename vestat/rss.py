"""`vestat rss`: path mean, RSS sigma, statistical late and flat late.

The stages of a path are given as a list of mean delays and a list of
sigmas. The path mean is the sum of the means, the path sigma the
root-sum-square of the sigmas (the stages are taken as independent), the
statistical late figure is mean + nsigma * sigma and the flat late figure
is mean * flat, the flat derate it is set against.
"""

import math
import re

from vestat.errors import VestatError


class RssError(VestatError):
    pass


# A plain decimal or scientific number. Python's float() also takes "nan",
# "inf", "infinity" and digit groups such as "1_0"; none of those is a delay.
NUMBER = re.compile(r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?")
# Words are separated by spaces, by commas, or by a comma with spaces round it.
SEPARATOR = re.compile(r"\s*,\s*|\s+")


def parse_number(option, word):
    """One finite number from `word`, or an RssError naming the option and word."""
    text = word.strip()
    if not NUMBER.fullmatch(text):
        try:
            value = float(text)
        except ValueError:
            value = None
        if value is not None and not math.isfinite(value):
            raise RssError(f"{option}: '{word}' is not a finite number")
        raise RssError(f"{option}: '{word}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise RssError(f"{option}: '{word}' is not a finite number")
    return value


def parse_list(option, words):
    """The numbers of one list option.

    `words` is what argparse collected after the option (None when the option
    was not given). Each word may itself hold several numbers separated by
    commas, so "0.1 0.1", "0.1,0.1" and "0.1, 0.1" all give two numbers. An
    empty item (",," or a leading or trailing comma) is an error, and so is
    a negative value, since a list holds delays or sigmas.
    """
    if words is None:
        raise RssError(f"{option} is missing")
    text = " ".join(words).strip()
    if not text:
        raise RssError(f"{option}: no values given")
    items = SEPARATOR.split(text)
    values = []
    for item in items:
        if item == "":
            raise RssError(f"{option}: empty value between commas in '{text}'")
        value = parse_number(option, item)
        if value < 0:
            raise RssError(f"{option}: '{item}' is negative")
        values.append(value + 0.0)  # -0 becomes 0, so no "-0.000" is printed
    return values


def parse_positive(option, word):
    """One positive finite number (nsigma, flat)."""
    if word is None:
        raise RssError(f"{option} is missing")
    value = parse_number(option, word)
    if value <= 0:
        raise RssError(f"{option}: '{word}' is not positive")
    return value


def parse_inputs(args):
    """Means, sigmas, nsigma and flat from the parsed command line."""
    means = parse_list("--means", args.means)
    sigmas = parse_list("--sigmas", args.sigmas)
    nsigma = parse_positive("--nsigma", args.nsigma)
    flat = parse_positive("--flat", args.flat)
    check_lengths(means, sigmas)
    return means, sigmas, nsigma, flat


def check_lengths(means, sigmas):
    if len(means) == 0:
        raise RssError("--means: no values given")
    if len(means) != len(sigmas):
        raise RssError(
            f"--means has {len(means)} values but --sigmas has {len(sigmas)}; "
            "give one mean and one sigma a stage"
        )


def path_figures(means, sigmas, nsigma, flat):
    """Path mean, RSS sigma, statistical late and flat late of a list of stages."""
    means = [float(value) for value in means]
    sigmas = [float(value) for value in sigmas]
    check_lengths(means, sigmas)
    for name, values in (("mean", means), ("sigma", sigmas)):
        for value in values:
            if not math.isfinite(value) or value < 0:
                raise RssError(f"stage {name} {value!r} is not a finite non-negative number")
    for name, value in (("nsigma", nsigma), ("flat", flat)):
        if not math.isfinite(value) or value <= 0:
            raise RssError(f"{name} {value!r} is not a finite positive number")
    mean = math.fsum(means)
    sigma = math.sqrt(math.fsum(value * value for value in sigmas))
    return {
        "mean": mean,
        "sigma": sigma,
        "statistical_late": mean + nsigma * sigma,
        "flat_late": mean * flat,
    }


def register(subparsers):
    parser = subparsers.add_parser(
        "rss",
        help="path mean, RSS sigma, statistical late and flat late for a list of stages",
        description=(
            "Sum the stage means, take the root-sum-square of the stage sigmas, "
            "and set mean + nsigma * sigma against mean * flat. Numbers in a list "
            "are separated by spaces and/or commas."
        ),
    )
    # argparse takes only "-3" or "-0.1" for a negative number and reads a word
    # such as "-1e-3" or "-0.1,0.2" as an unknown option, which would exit with
    # its own usage message. Taking any word that starts with "-" and a digit
    # (or "-." and a digit) as a value lets parse_list name it as negative.
    # This is a private attribute of argparse (Python 3.11); if a later Python
    # drops it, setting it does nothing and such words fail in argparse instead.
    parser._negative_number_matcher = re.compile(r"^-\.?\d")
    # nargs="*" and string types so that an empty list or a garbled number
    # reaches parse_inputs and fails with a VestatError, not an argparse exit.
    parser.add_argument("--means", nargs="*", metavar="M", help="mean delay of each stage")
    parser.add_argument("--sigmas", nargs="*", metavar="S", help="sigma of each stage")
    parser.add_argument("--nsigma", metavar="N", help="sigma multiple of the statistical late figure, e.g. 3")
    parser.add_argument("--flat", metavar="F", help="flat late derate, e.g. 1.10")
    parser.set_defaults(func=run)


def run(args):
    means, sigmas, nsigma, flat = parse_inputs(args)
    figures = path_figures(means, sigmas, nsigma, flat)
    print(f"mean {figures['mean']:.3f}")
    print(f"path sigma {figures['sigma']:.3f}")
    print(f"statistical late {figures['statistical_late']:.3f}")
    print(f"flat late {figures['flat_late']:.3f}")
