import json
import math
import os
import re
import signal
import subprocess
from pathlib import Path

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
    quantile, _ = read_settings(text, mode)

    # reports
    found = sections(text)
    missing = [name for name in SIGMA_MODES_SECTIONS if name not in found]
    if missing:
        raise StaError(f"sta printed no section {', '.join(missing)}")

    return {
        "mode": mode,
        "quantile": quantile,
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


PATHS_SCRIPT = Path(__file__).resolve().parent.parent / "tcl" / "paths.tcl"
CLOCK_SOURCE = re.compile(r"^vestat clock (\S+) (.*)$")
PATH_ARGS = re.compile(r"^vestat path_args (\d+) (.+)$")
PATH_COUNT = re.compile(r"^vestat path_count (\d+) (\d+)$")
SPICE_SKIPPED = re.compile(r"^vestat spice_skipped (\d+) (\d+)$")
CLOSING_CLOCK = re.compile(rf"^vestat (closing_clock|lending_closing) (\d+) (\S+) ({NUMBER}) ({NUMBER})$")
BORROWED = re.compile(r"^vestat borrowed (\d+) (\S+) ?(.*)$")
LENDING_ARGS = re.compile(r"^vestat lending_args (\d+) (.+)$")
LENDING_COUNT = re.compile(r"^vestat lending_count (\d+) (\d+)$")
PIN_EDGE = re.compile(r"^(\S+) ([\^v-])$")
LOAD_PIN = re.compile(rf"^(\S+) (\S+) (\S+) (\S+)(?: ({NUMBER}))?$")
WIRE = re.compile(rf"^wire (\S+) ({NUMBER})$")
ZERO_SLEW = re.compile(rf"^vestat zero_slew (\d+) (\S+) ({NUMBER}) ({NUMBER})$")
NOT_SIMULATED = "crosses no cell arc, so write_path_spice cannot write it"
HEADER = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type): (.+)$")
COLUMNS = ["Cap", "Slew", "Delay", "Time", "Description"]
RULER = re.compile(r"^-{20,}$")
CLOCK_EDGE = re.compile(r"^clock (\S+) \((rise|fall) edge\)$")
PIN_DESCRIPTION = re.compile(r"^(\S+) \((\S+)\)$")
SLACK_LABEL = re.compile(r"^slack \((MET|VIOLATED)\)$")
EDGE_WORDS = {"^": "rise", "v": "fall"}
ENDPOINT_KINDS = {"check": "register", "latch_check": "latch", "output_delay": "output"}
# lines of the capture side that shift the required time and carry nothing the record holds
REQUIRED_LABELS = ("clock source latency", "clock network delay (propagated)", "clock reconvergence pessimism",
                   "clock uncertainty")
# lines under a latch endpoint's slack, which sta prints even when the latch borrows nothing, each with a letter
# for the forms below, the pulse width after the clock's name
BORROW_CODES = {"nominal pulse width": "P", "clock latency difference": "L", "library setup time": "S",
                "CRPR difference": "C", "max time borrow": "M", "user max time borrow": "U", "actual time borrow": "A",
                "open edge uncertainty": "E", "open edge CRPR": "O", "time given to startpoint": "G"}
# the forms of ReportPath's borrowing section, '-' a ruler: the limit from the pulse width or set_max_time_borrow,
# then the borrow alone or with the open edge's uncertainty and CRPR and the time given to the startpoint. sta
# leaves out the latency difference and each CRPR line at zero.
BORROW_FORM = re.compile(r"^(PL?S-C?M|U)(A|-A(?:EO?|O)-G)-$")
BORROW_LINE = re.compile(rf"^(\S.*?)\s+({NUMBER})$")
# report_dcalc and the path report look the latch's setup up apart and print it 0.002 ps apart
CHECK_ROUNDING = 3 * 1e-3
# JSON prints 4 significant digits in seconds and farads, the text report 3 decimals in ps and fF
JSON_RELATIVE = 5e-4
TEXT_ROUNDING = 5e-4
# two figures printed to 3 decimals from one value or from a difference of two such values
PRINT_UNIT = 1e-3
# a difference of two printed figures carries a binary rounding error, so one print unit apart can read as more
FLOAT_SLACK = 1e-9


def apart(first, second, limit=PRINT_UNIT):
    """Whether two printed figures differ by more than `limit`."""
    return abs(first - second) > limit + FLOAT_SLACK


def tcl_word(text):
    text = str(text)
    if not text or re.search(r"[\s{}\\\[\]$\"]", text):
        if re.search(r"[{}\\]", text):
            raise StaError(f"{text!r} cannot be passed to sta as one word")
        return "{" + text + "}"
    return text


def time_paths(liberty, netlist, top, sdc, count, folder, cells_netlist, models, endpoint_count=1):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    libraries = [liberty] if isinstance(liberty, (str, Path)) else list(liberty)
    common = {"VESTAT_LIBERTY": " ".join(tcl_word(path) for path in libraries), "VESTAT_NETLIST": str(netlist),
              "VESTAT_TOP": top, "VESTAT_SDC": str(sdc)}

    # scalar paths
    for stale in [*folder.glob("spice_*_1.sp"), *folder.glob("spice_*_1.subckt")]:
        stale.unlink()
    scalar = run(PATHS_SCRIPT, {**common, "VESTAT_POCV_MODE": "scalar", "VESTAT_COUNT": str(count),
                                "VESTAT_ENDPOINT_COUNT": str(endpoint_count), "VESTAT_FOLDER": str(folder),
                                "VESTAT_CELLS_NETLIST": str(cells_netlist), "VESTAT_MODELS": str(models)})
    records, listed = read_scalar_paths(scalar, count)

    # exact pins in normal mode
    paths = " ".join(f"{record['index']} {{{' '.join(normal_arguments(record))}}}" for record in records)
    lending = " ".join(f"{record['index']} {{{' '.join(record['borrowed']['lending_arguments'])}}}"
                       for record in records if "borrowed" in record)
    normal = run(PATHS_SCRIPT, {**common, "VESTAT_POCV_MODE": "normal", "VESTAT_PATHS": paths,
                                "VESTAT_LENDING": lending})
    read_normal_paths(normal, records)

    # vestat writes the deck of a continuation from the record
    for record in records:
        if "borrowed" in record:
            record["spice"] = {"deck": f"path_{record['index']}.sp", "subckt": f"path_{record['index']}.subckt"}
        else:
            record["spice"] = place_spice(folder, record)
        for pin in record["pins"]:
            del pin["tcl_edge"], pin["delay_ps"]
        for stage in record["stages"]:
            del stage["position"]
    (folder / "paths.json").write_text(json.dumps({"paths": records, "not_simulated": listed}, indent=1) + "\n")
    return records, listed


def read_settings(text, mode):
    settings = {}
    clocks = {}
    for line in text.splitlines():
        match = SETTING.match(line)
        if match:
            if match.group(1) in settings:
                raise StaError(f"{mode} sta printed {match.group(1)} twice")
            settings[match.group(1)] = match.group(2)
        match = CLOCK_SOURCE.match(line)
        if match:
            clocks[match.group(1)] = match.group(2).split()
    for key in ("pocv_mode", "pocv_quantile"):
        if key not in settings:
            raise StaError(f"{mode} sta printed no 'vestat {key}' line")
    if settings["pocv_mode"] != mode:
        raise StaError(f"sta ran in pocv mode {settings['pocv_mode']}, not {mode}")
    if not re.fullmatch(NUMBER, settings["pocv_quantile"]):
        raise StaError(f"sta printed the pocv quantile as {settings['pocv_quantile']!r}, not a number")
    return float(settings["pocv_quantile"]), clocks


def read_scalar_paths(text, count):
    """The records of the first `count` paths that cross a cell, and the paths before them that cross none."""
    _, clocks = read_settings(text, "scalar")
    lines = text.splitlines()
    flat = [match.groups() for match in map(ZERO_SLEW.match, lines) if match]
    if flat:
        ports = sorted({port for _, port, _, _ in flat})
        raise StaError(f"sta gives {'port' if len(ports) == 1 else 'ports'} {', '.join(ports)} a slew of 0 ps, so no "
                       "deck can ramp the path's source; set its slew with set_input_transition, since a "
                       "propagated clock ignores set_clock_transition")
    found = sections(text)
    for name in ("paths_json", "paths_text"):
        if name not in found:
            raise StaError(f"scalar sta printed no section {name}")
    checks = json_paths(found["paths_json"])
    texts = text_paths(found["paths_text"], "scalar paths_text")
    if len(checks) != len(texts):
        raise StaError(f"scalar sta printed {len(checks)} paths in JSON and {len(texts)} in text")
    arguments = {int(match.group(1)): match.group(2) for match in map(PATH_ARGS.match, lines) if match}
    skipped = {int(match.group(1)): int(match.group(2)) for match in map(SPICE_SKIPPED.match, lines) if match}
    closing = {}
    for match in map(CLOSING_CLOCK.match, lines):
        if match:
            closing[(match.group(1), int(match.group(2)))] = {"pin": match.group(3), "rise": float(match.group(4)),
                                                              "fall": float(match.group(5))}
    borrowed = {int(match.group(1)): (match.group(2), match.group(3).split())
                for match in map(BORROWED.match, lines) if match}
    lending_arguments = {int(match.group(1)): match.group(2) for match in map(LENDING_ARGS.match, lines) if match}

    records = []
    listed = []
    for index, (check, report) in enumerate(zip(checks, texts), 1):
        if len(records) == count:
            break
        where = f"scalar path {index}"
        record = path_record(index, check, report, clocks, where, closing.get(("closing_clock", index)),
                             setup_arcs(found, f"check_{index}", where))
        if report["given"] is not None:
            record = continuation(index, record, report, found, clocks, borrowed.get(index),
                                  closing.get(("lending_closing", index)), lending_arguments.get(index), where)
        elif index in borrowed:
            raise StaError(f"{where}: sta found a latch data pin {borrowed[index][0]} before {record['startpoint']}, "
                           "and the report gives it no time")
        tcl_pins = pin_list(found, index, where)
        if tcl_pins != [(pin["pin"], pin["tcl_edge"]) for pin in record["pins"]]:
            raise StaError(f"{where}: sta's own path has pins {tcl_pins}, the reports "
                           f"{[pin['pin'] for pin in record['pins']]}")
        record["stages"] = path_stages(found, index, record, where)
        if not record["stages"]:
            listed.append({"index": index, "startpoint": record["startpoint"], "endpoint": record["endpoint"],
                           "reason": NOT_SIMULATED})
            continue
        first = record["pins"][0]
        if not first["instance"] and first["slew_ps"] == 0:
            raise StaError(f"{where}: sta gives port {first['pin']} a slew of 0 ps, so no deck can ramp the path's "
                           "source; set its slew with set_input_transition")
        path_loads(found, index, record, where)
        expected = " ".join(record["borrowed"]["arguments"] if "borrowed" in record else
                            exact_arguments(record, launch_edge=False))
        if arguments.get(index) != expected:
            raise StaError(f"{where}: write_path_spice was given {arguments.get(index)!r}, not {expected!r}")
        if index in skipped:
            raise StaError(f"{where}: sta finds {skipped[index]} paths through the pins of {record['startpoint']} to "
                           f"{record['endpoint']}, so write_path_spice cannot write it")
        records.append(record)
    if len(records) < count:
        raise StaError(f"sta found {len(records)} constrained paths that cross a cell where {count} were asked for")
    return records, listed


def setup_arcs(found, name, where):
    """report_dcalc of a latch endpoint's setup arc, or None where sta printed none."""
    return dcalc_report(found[name], f"{where} {name}") if name in found else None


def continuation(index, record, report, found, clocks, borrowed, closing, lending_arguments, where):
    """The chain of the worst path into a borrowing latch's data pin and the path that starts there with the
    time the latch borrowed, launched by the lending path's clock edge."""
    given = report["given"]
    if borrowed is None or borrowed[0] != given["pin"]:
        raise StaError(f"{where}: the path starts with time given to {given['pin']}, and sta named "
                       f"{borrowed[0] if borrowed else 'no latch data pin'}")
    if borrowed[1] != [given["edge"]]:
        raise StaError(f"{where}: sta finds the path from {given['pin']} on the edges {borrowed[1]}, "
                       f"not on its {given['edge']} alone")
    for name in (f"lending_json_{index}", f"lending_text_{index}"):
        if name not in found:
            raise StaError(f"{where}: sta printed no section {name}")
    checks = json_paths(found[f"lending_json_{index}"])
    texts = text_paths(found[f"lending_text_{index}"], f"{where} lending")
    if len(checks) != 1 or len(texts) != 1:
        raise StaError(f"{where}: sta printed {len(checks)} and {len(texts)} paths into {given['pin']}, not one")
    lending = path_record(index, checks[0], texts[0], clocks, f"{where} lending path", closing,
                          setup_arcs(found, f"lending_check_{index}", where))
    if texts[0]["given"] is not None:
        raise StaError(f"{where}: the lending path into {given['pin']} itself starts with borrowed time")

    # the lending path ends where the continuation starts
    end = lending["pins"][-1]
    if (end["pin"], end["edge"]) != (given["pin"], given["edge"]) or apart(end["arrival_ps"], given["arrival_ps"]):
        raise StaError(f"{where}: the lending path ends at {end['pin']} {end['edge']} at {end['arrival_ps']} ps, "
                       f"the continuation starts at {given['pin']} {given['edge']} at {given['arrival_ps']} ps")
    opening = [pin for pin in record["pins"] if pin["clock"]]
    if not opening or apart(opening[-1]["arrival_ps"] + given["delay_ps"], given["arrival_ps"]):
        raise StaError(f"{where}: the opening edge and the time given to {given['pin']} do not add up to its "
                       f"arrival of {given['arrival_ps']} ps")
    instance = given["pin"].rsplit("/", 1)[0]
    check = lending["endpoint_check"]
    if check.get("instance") != instance or check.get("borrow_ps") is None:
        raise StaError(f"{where}: the lending path into {given['pin']} does not end at a latch check of {instance}")

    pins = lending["pins"] + [pin for pin in record["pins"] if not pin["clock"]]
    arguments = [f"-{given['edge']}_through", given["pin"]]
    for pin in pins[len(lending["pins"]):-1]:
        arguments += [f"-{pin['edge']}_through", pin["pin"]]
    arguments += [f"-{pins[-1]['edge']}_to", pins[-1]["pin"]]
    named = " ".join(exact_arguments(lending, launch_edge=False))
    if lending_arguments != named:
        raise StaError(f"{where}: the lending path was named by {lending_arguments!r}, not {named!r}")
    return {
        **record,
        "startpoint": lending["startpoint"],
        "launch": lending["launch"],
        "pins": pins,
        "mean_ps": record["arrival_ps"] - pins[0]["arrival_ps"],
        "borrowed": {"instance": instance, "cell": given["cell"], "pin": given["pin"], "edge": given["edge"],
                     "position": len(lending["pins"]) - 1, "given_ps": given["delay_ps"],
                     "arrival_ps": given["arrival_ps"], "opening_pin": opening[-1]["pin"],
                     "opening_arrival_ps": opening[-1]["arrival_ps"],
                     "lending_mean_ps": lending["mean_ps"], "lending_check": check,
                     "pins": [[pin["pin"], pin["edge"]] for pin in record["pins"]],
                     "arguments": arguments, "lending_arguments": exact_arguments(lending)},
    }


def read_normal_paths(text, records):
    quantile, _ = read_settings(text, "normal")
    found = sections(text)
    lines = text.splitlines()
    counts = {int(match.group(1)): int(match.group(2)) for match in map(PATH_COUNT.match, lines) if match}
    lending_counts = {int(match.group(1)): int(match.group(2)) for match in map(LENDING_COUNT.match, lines) if match}
    for record in records:
        index = record["index"]
        where = f"normal path {index}"
        borrowed = record.get("borrowed")
        if f"path_{index}" not in found or index not in counts:
            raise StaError(f"{where}: sta printed no report of the exact pins")
        reports = text_paths(found[f"path_{index}"], where, scalar=False)
        if borrowed and counts[index] == 0 and not reports:
            raise StaError(f"{where}: mode disagreement, scalar mode gives {borrowed['given_ps']} ps to "
                           f"{borrowed['pin']} and normal mode finds no path from it")
        if counts[index] != 1 or len(reports) != 1:
            raise StaError(f"{where}: sta found {counts[index]} paths through the exact pins of "
                           f"{record['startpoint']} to {record['endpoint']}, not one")
        report = reports[0]
        seen = [(pin["pin"], pin["edge"]) for pin in report["pins"]]
        wanted = [tuple(pin) for pin in borrowed["pins"]] if borrowed else \
            [(pin["pin"], pin["edge"]) for pin in record["pins"]]
        if seen != wanted:
            raise StaError(f"{where}: normal mode timed pins {seen}, the scalar path has {wanted}")
        if bool(borrowed) != (report["given"] is not None) or \
                (borrowed and (report["given"]["pin"], report["given"]["edge"]) != (borrowed["pin"], borrowed["edge"])):
            raise StaError(f"{where}: normal mode starts the path with time given to "
                           f"{report['given']['pin'] if report['given'] else 'no pin'}, scalar mode to "
                           f"{borrowed['pin'] if borrowed else 'no pin'}")
        tcl_pins = [name for name, _ in pin_list(found, index, where)]
        if tcl_pins != [pin["pin"] for pin in record["pins"]]:
            raise StaError(f"{where}: sta's own path has pins {tcl_pins}")

        # sigma of each arc
        for stage in record["stages"]:
            arc = stage_arc(found, index, stage, where)
            if apart(arc["Delay"], stage["delay_ps"]):
                raise StaError(f"{where}: {stage['instance']} {arc_name(stage)} delays {arc['Delay']} ps in normal "
                               f"mode and {stage['delay_ps']} ps in scalar mode")
            if "Delay sigma(late)" not in arc:
                raise StaError(f"{where}: {stage['instance']} {arc_name(stage)} prints no 'Delay sigma(late)'")
            stage["sigma_ps"] = arc["Delay sigma(late)"]

        # OpenSTA adds the variances along the path, so the drive cell's leaves in quadrature
        first = record["pins"][0]
        start = lending_normal(found, lending_counts, record, where) if borrowed else report
        drive = (start["pins"][0]["arrival_ps"] - first["arrival_ps"]) / quantile
        whole = (report["arrival"] - record["arrival_ps"]) / quantile
        if drive < -PRINT_UNIT or whole < drive - PRINT_UNIT:
            raise StaError(f"{where}: {first['pin']} arrives {drive * quantile:.3f} ps late in normal mode and the "
                           f"endpoint {whole * quantile:.3f} ps, which leaves the path no variance of its own")
        record["late_arrival_ps"] = report["arrival"]
        record["quantile"] = quantile
        record["launch"]["drive_sigma_ps"] = max(drive, 0.0)
        record["opensta_sigma_ps"] = math.sqrt(max(whole * whole - max(drive, 0.0) ** 2, 0.0))
        if borrowed:
            lending = (borrowed["late_arrival_ps"] - borrowed["arrival_ps"]) / quantile
            borrowed["opensta_sigma_ps"] = math.sqrt(max(lending * lending - max(drive, 0.0) ** 2, 0.0))
        check = record["endpoint_check"]
        if check.get("borrow_ps") is not None:
            if report["borrow"] is None:
                raise StaError(f"{where}: normal mode times {record['endpoint']} as no latch endpoint")
            check["normal_borrow_ps"] = report["borrow"]
            check["normal_slack_ps"] = report["slack"]


def lending_normal(found, counts, record, where):
    """The normal-mode report of a continuation's lending path into the latch's data pin."""
    borrowed = record["borrowed"]
    index = record["index"]
    name = f"lending_{index}"
    if name not in found or index not in counts:
        raise StaError(f"{where}: sta printed no report of the lending path into {borrowed['pin']}")
    reports = text_paths(found[name], f"{where} lending", scalar=False)
    if counts[index] != 1 or len(reports) != 1:
        raise StaError(f"{where}: sta found {counts[index]} lending paths into {borrowed['pin']}, not one")
    report = reports[0]
    wanted = [(pin["pin"], pin["edge"]) for pin in record["pins"][:borrowed["position"] + 1]]
    seen = [(pin["pin"], pin["edge"]) for pin in report["pins"]]
    if seen != wanted:
        raise StaError(f"{where}: normal mode timed the lending path on pins {seen}, the scalar path has {wanted}")
    if report["borrow"] is None:
        raise StaError(f"{where}: normal mode times {borrowed['pin']} as no latch endpoint")
    borrowed["late_arrival_ps"] = report["arrival"]
    borrowed["lending_check"]["normal_borrow_ps"] = report["borrow"]
    borrowed["lending_check"]["normal_slack_ps"] = report["slack"]
    return report


def json_paths(lines):
    try:
        data = json.loads("\n".join(lines))
    except json.JSONDecodeError as error:
        raise StaError(f"the JSON path report does not parse: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("checks"), list):
        raise StaError("the JSON path report holds no list of checks")
    return data["checks"]


def text_paths(lines, where, scalar=True):
    blocks = []
    for line in lines:
        if line.startswith("Startpoint: "):
            blocks.append([])
        elif not blocks:
            if line.strip() == "No paths found.":
                return []
            if line.strip():
                raise StaError(f"{where}: unparsed line {line!r} before the first path")
            continue
        blocks[-1].append(line.rstrip())
    return [text_path(block, f"{where} path {number}", scalar) for number, block in enumerate(blocks, 1)]


def columns(line):
    words = line.split()
    numbers = []
    while words and re.fullmatch(NUMBER, words[0]):
        numbers.append(float(words.pop(0)))
    edge = words.pop(0) if words and words[0] in EDGE_WORDS else None
    return numbers, edge, " ".join(words)


def text_path(block, where, scalar=True):
    # header
    header = {}
    position = 1
    while position < len(block) and block[position].strip():
        match = HEADER.match(block[position])
        if not match:
            raise StaError(f"{where}: unparsed header line {block[position]!r}")
        header[match.group(1)] = match.group(2)
        position += 1
    if header.get("Path Type") != "max":
        raise StaError(f"{where}: path type is {header.get('Path Type')}, not max")
    lines = [line for line in block[position:] if line.strip()]
    if len(lines) < 2 or lines[0].split() != COLUMNS or not RULER.match(lines[1]):
        raise StaError(f"{where}: the column heading is absent")

    # launch side
    report = {"group": header.get("Path Group"), "pins": [], "source_latency": 0.0, "input_delay": 0.0,
              "capture_pins": [], "check": None, "output_delay": None, "borrow": None, "borrowing": None,
              "given": None}
    rest = iter(lines[2:])
    for line in rest:
        numbers, edge, label = columns(line)
        match = CLOCK_EDGE.match(label)
        pin = PIN_DESCRIPTION.match(label)
        if "ideal" in label:
            raise StaError(f"{where}: the launch clock is ideal ({label.strip()}); the SDC must propagate the clock")
        if match and numbers:
            if "edge_time" in report:
                raise StaError(f"{where}: the launch clock edge line appears twice; the data arrival line is absent")
            report["clock"], report["clock_edge"], report["edge_time"] = match.group(1), match.group(2), numbers[-1]
        elif label in ("clock source latency", "clock network delay (propagated)") and len(numbers) == 2:
            report["source_latency"] += numbers[0]
        elif label == "input external delay" and len(numbers) == 2 and edge:
            report["input_delay"] = numbers[0]
        elif label == "time given to startpoint" and len(numbers) == 2:
            if report["given"] is not None or "edge_time" not in report:
                raise StaError(f"{where}: the time given to the startpoint appears twice or before the launch edge")
            report["given"] = {"delay_ps": numbers[0]}
        elif pin and edge and len(numbers) == 3 and report["given"] is not None and "pin" not in report["given"]:
            # the latch's data pin, which the JSON report leaves out of the path
            report["given"].update({"pin": pin.group(1), "cell": pin.group(2), "edge": EDGE_WORDS[edge],
                                    "slew_ps": numbers[0], "arrival_ps": numbers[2]})
        elif pin and edge and len(numbers) in (3, 4):
            load = numbers[0] if len(numbers) == 4 else None
            report["pins"].append({"pin": pin.group(1), "cell": pin.group(2), "edge": EDGE_WORDS[edge],
                                   "load_ff": load, "slew_ps": numbers[-3], "delay_ps": numbers[-2],
                                   "arrival_ps": numbers[-1]})
        elif label == "data arrival time" and len(numbers) == 1:
            report["arrival"] = numbers[0]
            break
        else:
            raise StaError(f"{where}: unparsed line {line.strip()!r}")
    else:
        raise StaError(f"{where}: the data arrival time line is absent")
    if "edge_time" not in report or not report["pins"]:
        raise StaError(f"{where}: the launch clock edge or the path's pins are absent")
    if report["given"] is not None and "pin" not in report["given"]:
        raise StaError(f"{where}: no latch data pin follows the time given to the startpoint")

    # capture side
    for line in rest:
        numbers, edge, label = columns(line)
        pin = PIN_DESCRIPTION.match(label)
        if "ideal" in label:
            raise StaError(f"{where}: the capture clock is ideal ({label.strip()}); the SDC must propagate the clock")
        if CLOCK_EDGE.match(label) and numbers:
            continue
        if pin and edge and len(numbers) in (3, 4):
            report["capture_pins"].append({"pin": pin.group(1), "edge": EDGE_WORDS[edge], "slew_ps": numbers[-3]})
        elif label in REQUIRED_LABELS and len(numbers) == 2:
            continue
        elif label == "library setup time" and len(numbers) == 2:
            report["check"] = numbers[0]
        elif label == "time borrowed from endpoint" and len(numbers) == 2:
            report["borrow"] = numbers[0]
        elif label == "output external delay" and len(numbers) == 2:
            report["output_delay"] = numbers[0]
        elif label == "data required time" and len(numbers) == 1:
            break
        else:
            raise StaError(f"{where}: unparsed line {line.strip()!r}")
    else:
        raise StaError(f"{where}: the data required time line is absent")
    rest = list(rest)
    tail = [columns(line) for line in rest[:5]]
    labels = [label for _, _, label in tail]
    if len(tail) != 5 or labels[1:3] != ["data required time", "data arrival time"] or \
            not SLACK_LABEL.match(labels[4]):
        raise StaError(f"{where}: the slack lines are absent or unparsed: {labels}")
    report["slack"] = tail[4][0][0]
    report["borrowing"] = borrowing(rest[5:], where, scalar)
    if (report["borrow"] is None) != (report["borrowing"] is None):
        raise StaError(f"{where}: the time borrowed from the endpoint and the time borrowing information "
                       "come without each other")
    if report["borrow"] is not None and apart(report["borrow"], report["borrowing"]["actual time borrow"]):
        raise StaError(f"{where}: the endpoint borrows {report['borrow']} ps and the time borrowing information "
                       f"{report['borrowing']['actual time borrow']} ps")
    return report


def borrowing(lines, where, scalar=True):
    """The figures under a latch endpoint's slack, or None when nothing follows the slack."""
    if not lines:
        return None
    if lines[0].strip() != "Time Borrowing Information" or len(lines) < 2 or not RULER.match(lines[1].strip()):
        raise StaError(f"{where}: unparsed line {lines[0].strip()!r} after the slack")

    # lines
    figures = {}
    form = ""
    for line in lines[2:]:
        line = line.strip()
        if RULER.match(line):
            form += "-"
            continue
        match = BORROW_LINE.match(line)
        label = match and re.sub(r"^\S+ (?=nominal pulse width$)", "", match.group(1))
        if label not in BORROW_CODES or label in figures:
            raise StaError(f"{where}: unparsed line {line!r} in the time borrowing information")
        figures[label] = float(match.group(2))
        form += BORROW_CODES[label]
    if not BORROW_FORM.match(form):
        names = {code: label for label, code in BORROW_CODES.items()}
        order = ", ".join(names.get(code, "ruler") for code in form)
        raise StaError(f"{where}: the time borrowing information has lines {order}, in no form that sta prints")

    # arithmetic, which normal mode's figures of mean and sigma do not keep
    borrow = figures["actual time borrow"]
    limit = figures.get("user max time borrow", figures.get("max time borrow"))
    if scalar and "max time borrow" in figures:
        total = sum(figures.get(label, 0.0) for label in ("nominal pulse width", "clock latency difference",
                                                         "library setup time", "CRPR difference"))
        if apart(total, figures["max time borrow"], 4 * PRINT_UNIT):
            raise StaError(f"{where}: the borrowing limit's lines add up to {total:.3f} ps, not the max time borrow "
                           f"{figures['max time borrow']} ps")
    if scalar and apart(max(borrow - limit, 0.0), 0.0):
        raise StaError(f"{where}: the actual time borrow {borrow} ps exceeds its limit of {limit} ps")
    if scalar and "time given to startpoint" in figures:
        given = borrow + figures.get("open edge uncertainty", 0.0) + figures.get("open edge CRPR", 0.0)
        if apart(given, figures["time given to startpoint"], 2 * PRINT_UNIT):
            raise StaError(f"{where}: the actual time borrow {borrow} ps and the open edge's uncertainty and CRPR "
                           f"give {given:.3f} ps, not the time given to the startpoint "
                           f"{figures['time given to startpoint']} ps")
    return figures


def pin_list(found, index, where):
    name = f"pins_{index}"
    if name not in found:
        raise StaError(f"{where}: sta printed no section {name}")
    pins = []
    for line in found[name]:
        match = PIN_EDGE.match(line.strip())
        if not match:
            raise StaError(f"{where}: unparsed line {line!r} in section {name}")
        pins.append(match.groups())
    return pins


def agrees(text_figure, json_figure, scale):
    value = json_figure * scale
    return abs(text_figure - value) <= JSON_RELATIVE * abs(value) + TEXT_ROUNDING


def path_record(index, check, report, clocks, where, closing=None, arcs=None):
    endpoint_kind = ENDPOINT_KINDS.get(check.get("type"))
    if endpoint_kind is None:
        raise StaError(f"{where}: path type {check.get('type')!r} is not a register, latch or output check")
    clock_pins = check.get("source_clock_path") or []
    json_pins = clock_pins + (check.get("source_path") or [])
    names = [pin.get("pin") for pin in json_pins]
    if names != [pin["pin"] for pin in report["pins"]]:
        raise StaError(f"{where}: the JSON report has pins {names}, the text report "
                       f"{[pin['pin'] for pin in report['pins']]}")
    if check.get("source_clock") != report.get("clock") or check.get("source_clock_edge") != report["clock_edge"]:
        raise StaError(f"{where}: the JSON report launches on {check.get('source_clock')} "
                       f"{check.get('source_clock_edge')}, the text report on {report['clock']} {report['clock_edge']}")

    # pins
    pins = []
    for position, (entry, printed) in enumerate(zip(json_pins, report["pins"])):
        instance = entry.get("instance", "")
        cell = entry.get("cell", "") if instance else ""
        if instance and printed["cell"] != cell:
            raise StaError(f"{where}: pin {printed['pin']} is on {cell} in JSON and {printed['cell']} in text")
        # the JSON report gives the first port its arrival before the delay of its driving cell
        text = dict(printed)
        if position == 0 and not instance:
            text["arrival_ps"] = printed["arrival_ps"] - printed["delay_ps"]
        for key, field, scale in (("arrival", "arrival_ps", 1e12), ("slew", "slew_ps", 1e12),
                                  ("capacitance", "load_ff", 1e15)):
            if printed[field] is None and key not in entry:
                continue
            if key not in entry or printed[field] is None or not agrees(text[field], entry[key], scale):
                raise StaError(f"{where}: pin {printed['pin']} {key} is {entry.get(key)} in JSON and "
                               f"{printed[field]} in text")
        pins.append({"pin": printed["pin"], "instance": instance, "cell": cell, "edge": printed["edge"],
                     "arrival_ps": printed["arrival_ps"], "slew_ps": printed["slew_ps"],
                     "load_ff": printed["load_ff"], "clock": position < len(clock_pins),
                     "delay_ps": printed["delay_ps"]})

    # launch
    first_data = len(clock_pins)
    if clock_pins:
        launch_kind, launch = "register", pins[first_data - 1]
    else:
        launch_kind, launch = "port", pins[0]
    if check.get("startpoint") != pins[first_data]["pin"]:
        raise StaError(f"{where}: JSON starts the path at {check.get('startpoint')}, not {pins[first_data]['pin']}")
    if check.get("endpoint") != pins[-1]["pin"]:
        raise StaError(f"{where}: JSON ends the path at {check.get('endpoint')}, not {pins[-1]['pin']}")
    if report["clock"] not in clocks:
        raise StaError(f"{where}: sta printed no source of clock {report['clock']}")
    # a port's own line holds the delay of its driving cell, which the deck's first crossing follows
    offset = report["edge_time"] + report["source_latency"] + report["input_delay"]
    drive = pins[0]["delay_ps"]
    if drive < 0 or apart(pins[0]["arrival_ps"], offset + drive, 3 * PRINT_UNIT):
        raise StaError(f"{where}: port {pins[0]['pin']} arrives at {pins[0]['arrival_ps']} ps, not at the "
                       f"launch edge, latency and input delay, {offset:.3f} ps, and its drive delay of {drive} ps")
    for pin in pins:
        pin["tcl_edge"] = "-" if pin["clock"] else {"rise": "^", "fall": "v"}[pin["edge"]]

    return {
        "index": index,
        "group": report["group"],
        "startpoint": launch["pin"],
        "endpoint": pins[-1]["pin"],
        "launch": {"clock": report["clock"], "clock_port": " ".join(clocks[report["clock"]]),
                   "edge": report["clock_edge"], "edge_time_ps": report["edge_time"],
                   "source_latency_ps": report["source_latency"], "input_delay_ps": report["input_delay"],
                   "drive_delay_ps": drive, "kind": launch_kind},
        "pins": pins,
        "stages": [],
        "endpoint_check": endpoint_check(endpoint_kind, report, pins[-1], where, closing, arcs),
        "arrival_ps": report["arrival"],
        "mean_ps": report["arrival"] - pins[0]["arrival_ps"],
    }


def endpoint_check(endpoint_kind, report, endpoint, where, closing=None, arcs=None):
    if apart(endpoint["arrival_ps"], report["arrival"]):
        raise StaError(f"{where}: endpoint {endpoint['pin']} arrives at {endpoint['arrival_ps']} ps and the data "
                       f"arrival time is {report['arrival']} ps")
    if endpoint_kind == "output":
        if report["output_delay"] is None:
            raise StaError(f"{where}: the output external delay line is absent")
        return {"instance": "", "cell": "", "pin": endpoint["pin"], "related_pin": "", "check": "output_delay",
                "data_edge": endpoint["edge"], "clock_edge": report["clock_edge"],
                "data_slew_ps": endpoint["slew_ps"], "clock_slew_ps": None, "library_check_ps": None,
                "output_delay_ps": report["output_delay"]}
    if not report["capture_pins"]:
        raise StaError(f"{where}: the capture clock path is absent")
    clock_pin = report["capture_pins"][-1]
    instance = endpoint["instance"]
    if not instance or not clock_pin["pin"].startswith(instance + "/"):
        raise StaError(f"{where}: the capture clock reaches {clock_pin['pin']}, not a pin of {instance or 'a cell'}")
    check = {"instance": instance, "cell": endpoint["cell"], "pin": endpoint["pin"][len(instance) + 1:],
             "related_pin": clock_pin["pin"][len(instance) + 1:], "check": "setup", "data_edge": endpoint["edge"],
             "clock_edge": clock_pin["edge"], "data_slew_ps": endpoint["slew_ps"],
             "clock_slew_ps": clock_pin["slew_ps"], "library_check_ps": report["check"]}
    if endpoint_kind == "register":
        if report["borrow"] is not None or closing is not None:
            raise StaError(f"{where}: a register endpoint with a latch's time borrowing")
        if report["check"] is None:
            raise StaError(f"{where}: the library setup time line is absent")
        return check

    # a latch's setup refers to its closing edge, the other edge of the clock that opens it
    if report["borrow"] is None:
        raise StaError(f"{where}: the latch endpoint has no time borrowed from endpoint line")
    if report["check"] is not None:
        raise StaError(f"{where}: the latch endpoint has a library setup time line on its capture side")
    if closing is None or closing["pin"] != clock_pin["pin"]:
        raise StaError(f"{where}: sta printed no slews of the latch clock pin {clock_pin['pin']}")
    edge = {"rise": "fall", "fall": "rise"}[clock_pin["edge"]]
    if apart(closing[clock_pin["edge"]], clock_pin["slew_ps"], TEXT_ROUNDING + PRINT_UNIT):
        raise StaError(f"{where}: the latch clock pin {clock_pin['pin']} {clock_pin['edge']}s with a slew of "
                       f"{clock_pin['slew_ps']} ps in the report and {closing[clock_pin['edge']]} ps in its slews")
    figures = report["borrowing"]
    printed = figures.get("library setup time")
    looked_up = None
    if arcs is not None:
        edges = {"rise": "^", "fall": "v"}
        name = f"{check['related_pin']} {edges[edge]} -> {check['pin']} {edges[check['data_edge']]}"
        if name not in arcs or arcs[name]["arc_type"] != "setup":
            raise StaError(f"{where}: report_dcalc prints no setup arc {name} of {instance}, only {sorted(arcs)}")
        looked_up = -arcs[name]["figures"]["Check"]
    if printed is None and looked_up is None:
        raise StaError(f"{where}: the time borrowing information hides the library setup time of {instance}, and "
                       "sta printed no report_dcalc of its setup arc")
    if printed is not None and looked_up is not None and apart(printed, looked_up, CHECK_ROUNDING):
        raise StaError(f"{where}: the library setup time of {instance} is {printed} ps in the path report and "
                       f"{looked_up} ps in report_dcalc")
    return {**check, "clock_edge": edge, "clock_slew_ps": closing[edge],
            "library_check_ps": printed if printed is not None else looked_up, "borrow_ps": report["borrow"],
            "max_borrow_ps": figures.get("user max time borrow", figures.get("max time borrow"))}


def arc_name(stage):
    edges = {"rise": "^", "fall": "v"}
    return f"{stage['from_pin']} {edges[stage['from_edge']]} -> {stage['to_pin']} {edges[stage['to_edge']]}"


def stage_arc(found, index, stage, where):
    name = f"arc_{index}_{stage['position']}"
    if name not in found:
        raise StaError(f"{where}: sta printed no section {name} for {stage['instance']} {arc_name(stage)}")
    arcs = dcalc_report(found[name], f"{where} {name}")
    if arc_name(stage) not in arcs:
        raise StaError(f"{where}: report_dcalc of {stage['instance']} prints no arc {arc_name(stage)}, "
                       f"only {sorted(arcs)}")
    return arcs[arc_name(stage)]["figures"]


def path_stages(found, index, record, where):
    stages = []
    pins = record["pins"]
    for position in range(1, len(pins)):
        source, target = pins[position - 1], pins[position]
        if not source["instance"] or source["instance"] != target["instance"]:
            continue
        instance = source["instance"]
        stage = {"instance": instance, "cell": source["cell"], "from_pin": source["pin"][len(instance) + 1:],
                 "to_pin": target["pin"][len(instance) + 1:], "from_edge": source["edge"],
                 "to_edge": target["edge"], "input_slew_ps": source["slew_ps"], "load_ff": target["load_ff"],
                 "delay_ps": target["delay_ps"], "output_slew_ps": target["slew_ps"],
                 "clock": source["clock"] and target["clock"], "position": position}
        # keep the arc's own slew beside the pin's, since sta gives a pin the worst slew of all arcs into it
        arc = stage_arc(found, index, stage, where)
        if apart(arc["Delay"], stage["delay_ps"]):
            raise StaError(f"{where}: report_dcalc gives {instance} {arc_name(stage)} a delay of {arc['Delay']} ps "
                           f"and the path report {stage['delay_ps']} ps")
        stage["arc_output_slew_ps"] = arc["Slew"]
        stages.append(stage)
    extra = {name for name in found if name.startswith(f"arc_{index}_")} - \
        {f"arc_{index}_{stage['position']}" for stage in stages}
    if extra:
        raise StaError(f"{where}: sta reported arcs {sorted(extra)} that the path report does not cross")
    return stages


def drives_net(pins, position):
    source = pins[position]
    return position + 1 < len(pins) and (not source["instance"] or source["instance"] != pins[position + 1]["instance"])


def path_loads(found, index, record, where):
    name = f"loads_{index}"
    if name not in found:
        raise StaError(f"{where}: sta printed no section {name}")
    loads = {}
    wires = {}
    for line in found[name]:
        match = WIRE.match(line.strip())
        if match:
            if match.group(1) in wires:
                raise StaError(f"{where}: sta gave the net that {match.group(1)} drives two wire capacitances")
            wires[match.group(1)] = float(match.group(2))
            continue
        match = LOAD_PIN.match(line.strip())
        if not match:
            raise StaError(f"{where}: unparsed line {line!r} in section {name}")
        driver, pin, instance, cell, load = match.groups()
        if (instance == "-") != (cell == "-") or (instance != "-" and not pin.startswith(instance + "/")):
            raise StaError(f"{where}: load {pin} of the net that {driver} drives is not a pin of instance {instance}")
        if (instance == "-") != (load is not None):
            raise StaError(f"{where}: load {pin} of the net that {driver} drives "
                           f"{'is a port without its own load' if load is None else 'is a cell pin with a port load'}")
        if any(load["pin"] == pin for load in loads.get(driver, [])):
            raise StaError(f"{where}: sta listed load {pin} of the net that {driver} drives twice")
        loads.setdefault(driver, []).append({"pin": pin, "instance": "" if instance == "-" else instance,
                                             "cell": "" if cell == "-" else cell,
                                             "port_load_ff": None if load is None else float(load)})

    # one list a net, holding the path's next pin
    pins = record["pins"]
    drivers = [position for position in range(len(pins)) if drives_net(pins, position)]
    extra = sorted((set(loads) | set(wires)) - {pins[position]["pin"] for position in drivers})
    if extra:
        raise StaError(f"{where}: sta listed loads of {extra[0]}, which drives no net of the path")
    for position, pin in enumerate(pins):
        pin["load_pins"] = None
        pin["wire_ff"] = None
        if position not in drivers:
            continue
        following = pins[position + 1]["pin"]
        if pin["pin"] not in loads:
            raise StaError(f"{where}: sta listed no loads of the net that {pin['pin']} drives")
        if pin["pin"] not in wires:
            raise StaError(f"{where}: sta gave no wire capacitance of the net that {pin['pin']} drives")
        pin["wire_ff"] = wires[pin["pin"]]
        if not any(load["pin"] == following for load in loads[pin["pin"]]):
            raise StaError(f"{where}: the loads of the net that {pin['pin']} drives leave out the path's next pin "
                           f"{following}")
        pin["load_pins"] = sorted(loads[pin["pin"]], key=lambda load: load["pin"])


def normal_arguments(record):
    return record["borrowed"]["arguments"] if "borrowed" in record else exact_arguments(record)


def exact_arguments(record, launch_edge=True):
    pins = record["pins"]
    first = next(position for position, pin in enumerate(pins) if not pin["clock"])
    if first == 0:
        arguments = [f"-{pins[0]['edge']}_from", pins[0]["pin"]]
    else:
        launch = pins[first - 1]
        arguments = [f"-{launch['edge']}_from" if launch_edge else "-from", launch["pin"],
                     f"-{pins[first]['edge']}_through", pins[first]["pin"]]
    for pin in pins[first + 1:-1]:
        arguments += [f"-{pin['edge']}_through", pin["pin"]]
    arguments += [f"-{pins[-1]['edge']}_to", pins[-1]["pin"]]
    return arguments


def place_spice(folder, record):
    index = record["index"]
    written = {suffix: folder / f"spice_{index}_1.{suffix}" for suffix in ("sp", "subckt")}
    missing = [path.name for path in written.values() if not path.is_file()]
    if missing:
        raise StaError(f"path {index}: write_path_spice wrote no {', '.join(missing)} in {folder}")
    deck = written["sp"].read_text().splitlines()
    data = [pin for pin in record["pins"] if not pin["clock"]]
    edges = {"rise": "^", "fall": "v"}
    title = f"* Path from {data[0]['pin']} {edges[data[0]['edge']]} to {data[-1]['pin']} {edges[data[-1]['edge']]}"
    if not deck or deck[0] != title:
        raise StaError(f"path {index}: write_path_spice wrote {deck[0] if deck else 'an empty deck'!r}, "
                       f"not {title!r}")
    include = f'.include "{written["subckt"].name}"'
    if deck.count(include) != 1:
        raise StaError(f"path {index}: the deck includes its subcircuit file {deck.count(include)} times, not once")

    names = {"deck": f"path_{index}.sp", "subckt": f"path_{index}.subckt"}
    deck[deck.index(include)] = f'.include "{names["subckt"]}"'
    (folder / names["deck"]).write_text("\n".join(deck) + "\n")
    written["subckt"].replace(folder / names["subckt"])
    written["sp"].unlink()
    return names
