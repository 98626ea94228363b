import math
import re

from vestat.errors import VestatError


class RssError(VestatError):
    pass


# float() also takes nan, inf and digit groups such as 1_0, none of which is a delay
NUMBER = re.compile(r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?")
SEPARATOR = re.compile(r"\s*,\s*|\s+")


def parse_number(option, word):
    text = word.strip()
    if text.lower().lstrip("+-") in ("nan", "inf", "infinity"):
        raise RssError(f"{option}: '{word}' is not a finite number")
    if not NUMBER.fullmatch(text):
        raise RssError(f"{option}: '{word}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise RssError(f"{option}: '{word}' is not a finite number")
    return value


def parse_list(option, words):
    if words is None:
        raise RssError(f"{option} is missing")
    text = " ".join(words).strip()
    if not text:
        raise RssError(f"{option}: no values given")
    values = []
    for item in SEPARATOR.split(text):
        if item == "":
            raise RssError(f"{option}: empty value between commas in '{text}'")
        value = parse_number(option, item)
        if value < 0:
            raise RssError(f"{option}: '{item}' is negative")
        values.append(value + 0.0)
    return values


def parse_positive(option, word):
    if word is None:
        raise RssError(f"{option} is missing")
    value = parse_number(option, word)
    if value <= 0:
        raise RssError(f"{option}: '{word}' is not positive")
    return value


def check_lengths(means, sigmas):
    if len(means) == 0:
        raise RssError("--means: no values given")
    if len(means) != len(sigmas):
        raise RssError(f"--means has {len(means)} values but --sigmas has {len(sigmas)}; "
                       "give one mean and one sigma a stage")


def parse_inputs(args):
    means = parse_list("--means", args.means)
    sigmas = parse_list("--sigmas", args.sigmas)
    nsigma = parse_positive("--nsigma", args.nsigma)
    flat = parse_positive("--flat", args.flat)
    check_lengths(means, sigmas)
    return means, sigmas, nsigma, flat


def path_figures(means, sigmas, nsigma, flat):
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
    return {"mean": mean, "sigma": sigma, "statistical_late": mean + nsigma * sigma, "flat_late": mean * flat}


def run(args):
    means, sigmas, nsigma, flat = parse_inputs(args)
    figures = path_figures(means, sigmas, nsigma, flat)
    print(f"mean {figures['mean']:.3f}")
    print(f"path sigma {figures['sigma']:.3f}")
    print(f"statistical late {figures['statistical_late']:.3f}")
    print(f"flat late {figures['flat_late']:.3f}")


def register(subparsers):
    parser = subparsers.add_parser("rss", help="path mean, RSS sigma, statistical late and flat late of a list of stages")
    # argparse reads -1e-3 or -0.1,0.2 as an unknown option; its private matcher lets them reach
    # parse_list, which names them as negative
    parser._negative_number_matcher = re.compile(r"^-\.?\d")
    # string lists, so that an empty or garbled list fails with vestat's message and not argparse's
    parser.add_argument("--means", nargs="*", metavar="M", help="mean delay of each stage")
    parser.add_argument("--sigmas", nargs="*", metavar="S", help="sigma of each stage")
    parser.add_argument("--nsigma", metavar="N", help="sigma multiple of the statistical late figure")
    parser.add_argument("--flat", metavar="F", help="flat late derate")
    parser.set_defaults(func=run)
