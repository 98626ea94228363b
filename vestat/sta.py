import os
import re
import signal
import subprocess

from vestat.errors import VestatError


class StaError(VestatError):
    pass


TIMEOUT_S = 120
NUMBER = r"-?\d+(?:\.\d+)?"
NOTICE = re.compile(r"^(Warning|Error)\b")
SECTION = re.compile(r"^vestat (begin|end) (\S+)$")
SETTING = re.compile(r"^vestat (pocv_mode|pocv_quantile) (\S+)$")
PATH_TYPE = re.compile(r"^Path Type: (\S+)$")
CHECK = re.compile(rf"^\s*({NUMBER})\s+{NUMBER}\s+library (setup|hold) time$")
SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)$")
ARC_TYPE = re.compile(r"^Arc type: (.+)$")
ARC = re.compile(r"^(\S+ [\^v] -> \S+ [\^v])$")
PVT = re.compile(rf"^P = {NUMBER} V = {NUMBER} T = {NUMBER}$")
FIGURE = re.compile(r"^([A-Za-z][A-Za-z ()]*) = (\S+)$")
ARC_END = re.compile(r"^\.{10,}$")
# skip these, since each table lookup of an arc prints them
LOOKUP_LABELS = ("Table value", "PVT scale factor")
CHECK_ARC_TYPES = ("setup", "hold")
SIGMA_MODES_SECTIONS = ("setup_path", "hold_path", "setup_arcs", "hold_arcs", "launch_arcs")
SIGMA_MODES_PINS = ("r1/CLK", "r1/QN", "r2/D")



def signal_name(returncode):
    """The name of the signal that ended a process, from subprocess's negative return code."""
    try:
        return signal.Signals(-returncode).name
    except ValueError:
        return f"signal {-returncode}"

def run(script, variables, timeout=TIMEOUT_S):
    command = ["sta", "-no_init", "-no_splash", "-exit", str(script)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout,
                                env={**os.environ, **variables})
    except FileNotFoundError:
        raise StaError("sta is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StaError(f"sta did not finish {script} within {timeout} s") from None

    # exit status
    output = result.stdout + result.stderr
    if result.returncode < 0:
        raise StaError(f"sta crashed with {signal_name(result.returncode)} on {script}:\n{_tail(output)}")
    if result.returncode != 0:
        raise StaError(f"sta exited with status {result.returncode} on {script}:\n{_tail(output)}")

    # fail on any warning, since a library or link warning leaves sta timing a design it did not read whole
    notices = [line for line in output.splitlines() if NOTICE.match(line)]
    if notices:
        raise StaError(f"sta printed {len(notices)} warnings or errors on {script}:\n" + "\n".join(notices))
    return result.stdout


def version():
    try:
        result = subprocess.run(["sta", "-version"], capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise StaError("sta is not on PATH") from None
    if result.returncode != 0 or not result.stdout.strip():
        raise StaError(f"sta -version printed no version:\n{_tail(result.stdout + result.stderr)}")
    return result.stdout.strip()


def sections(text):
    found = {}
    name = None
    for number, line in enumerate(text.splitlines(), 1):
        match = SECTION.match(line)
        if not match:
            if name is not None:
                found[name].append(line)
            continue
        kind, word = match.groups()
        if kind == "begin":
            if name is not None:
                raise StaError(f"line {number}: section {word} begins inside section {name}")
            if word in found:
                raise StaError(f"line {number}: section {word} appears twice")
            name = word
            found[name] = []
        elif word != name:
            raise StaError(f"line {number}: end of section {word} outside it")
        else:
            name = None
    if name is not None:
        raise StaError(f"section {name} has no end line; the report is truncated")
    return found


def path_report(lines, pins, path_type, check_kind, where):
    types = [match.group(1) for match in map(PATH_TYPE.match, lines) if match]
    if types != [path_type]:
        raise StaError(f"{where}: expected one 'Path Type: {path_type}' line, found {types or 'none'}")

    figures = {}
    for pin in pins:
        pattern = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+([\^v])\s+{re.escape(pin)}\s+\(\S+\)$")
        match = _one(lines, pattern, f" {pin} ", f"the line of pin {pin}", where)
        figures[pin] = {"slew": float(match.group(1)), "delay": float(match.group(2)),
                        "arrival": float(match.group(3)), "edge": match.group(4)}

    match = _one(lines, CHECK, f"library {check_kind} time", f"the library {check_kind} time line", where)
    figures["check"] = float(match.group(1))
    match = _one(lines, SLACK, "slack (", "the slack line", where)
    figures["slack"] = float(match.group(1))
    return figures


def dcalc_report(lines, where):
    arcs = {}
    arc_type = None
    arc = None
    for line in lines:
        line = line.rstrip()
        match = ARC_TYPE.match(line)
        if match:
            arc_type = match.group(1)
            continue

        match = ARC.match(line)
        if match:
            if arc_type is None:
                raise StaError(f"{where}: arc {line!r} comes before any 'Arc type:' line")
            if arc is not None:
                raise StaError(f"{where}: arc {line!r} begins before arc {arc} ends")
            if line in arcs:
                raise StaError(f"{where}: arc {line!r} appears twice")
            arc = line
            arcs[arc] = {"arc_type": arc_type, "figures": {}}
            continue

        if ARC_END.match(line):
            if arc is None:
                raise StaError(f"{where}: an arc end line outside any arc")
            _check_arc(arcs[arc], arc, where)
            arc = None
            continue

        match = FIGURE.match(line)
        if match:
            label, word = match.groups()
            if arc is None:
                raise StaError(f"{where}: {line!r} stands outside any arc")
            if not re.fullmatch(NUMBER, word):
                raise StaError(f"{where}: arc {arc} prints {label} as {word!r}, not a number")
            if label in LOOKUP_LABELS:
                continue
            if label in arcs[arc]["figures"]:
                raise StaError(f"{where}: arc {arc} prints {label} twice")
            arcs[arc]["figures"][label] = float(word)
        elif "sigma" in line or (" = " in line and line[:1].isalpha() and not PVT.match(line)):
            raise StaError(f"{where}: unparsed line {line!r}")

    if arc is not None:
        raise StaError(f"{where}: arc {arc} has no end line; the report is truncated")
    if not arcs:
        raise StaError(f"{where}: no arc")
    return arcs


def read_sigma_modes(text, mode):
    # mode and quantile
    settings = {}
    for line in text.splitlines():
        match = SETTING.match(line)
        if match:
            if match.group(1) in settings:
                raise StaError(f"sta printed {match.group(1)} twice")
            settings[match.group(1)] = match.group(2)
    for key in ("pocv_mode", "pocv_quantile"):
        if key not in settings:
            raise StaError(f"sta printed no 'vestat {key}' line")
    if settings["pocv_mode"] != mode:
        raise StaError(f"sta ran in pocv mode {settings['pocv_mode']}, not {mode}")
    if not re.fullmatch(NUMBER, settings["pocv_quantile"]):
        raise StaError(f"sta printed the pocv quantile as {settings['pocv_quantile']!r}, not a number")

    # reports
    found = sections(text)
    missing = [name for name in SIGMA_MODES_SECTIONS if name not in found]
    if missing:
        raise StaError(f"sta printed no section {', '.join(missing)}")

    return {
        "mode": mode,
        "quantile": float(settings["pocv_quantile"]),
        "setup_path": path_report(found["setup_path"], SIGMA_MODES_PINS, "max", "setup", f"{mode} setup_path"),
        "hold_path": path_report(found["hold_path"], SIGMA_MODES_PINS, "min", "hold", f"{mode} hold_path"),
        "setup_arcs": dcalc_report(found["setup_arcs"], f"{mode} setup_arcs"),
        "hold_arcs": dcalc_report(found["hold_arcs"], f"{mode} hold_arcs"),
        "launch_arcs": dcalc_report(found["launch_arcs"], f"{mode} launch_arcs"),
    }


def _one(lines, pattern, marker, what, where):
    candidates = [line for line in lines if marker in line]
    if not candidates:
        raise StaError(f"{where}: {what} is absent")
    if len(candidates) > 1:
        raise StaError(f"{where}: {what} appears {len(candidates)} times")
    match = pattern.match(candidates[0].rstrip())
    if not match:
        raise StaError(f"{where}: {what} does not parse: {candidates[0].strip()!r}")
    return match


def _check_arc(arc, name, where):
    if arc["arc_type"] in CHECK_ARC_TYPES:
        needed = ["Check"]
    else:
        needed = ["Delay", "Slew"]
    missing = [label for label in needed if label not in arc["figures"]]
    if missing:
        raise StaError(f"{where}: arc {name} ({arc['arc_type']}) prints no {', '.join(missing)}")


def _tail(output, lines=40):
    return "\n".join(output.splitlines()[-lines:])
