import json
import os
import re
import subprocess
from pathlib import Path

from vestat import sta
from vestat.errors import VestatError


class MappingError(VestatError):
    pass


TCL = Path(__file__).resolve().parent.parent / "tcl"
MAP_SCRIPT = TCL / "yosys_map.tcl"
PROVE_SCRIPT = TCL / "yosys_prove.tcl"
STA_SCRIPT = TCL / "mapped_sta.tcl"
TIMEOUT_S = 120
NOTICE = re.compile(r"^(Warning|ERROR)\b")
CELL = re.compile(r"^\s*cell \((\S+)\)", re.MULTILINE)
INDUCTION = re.compile(r"^\*\* Trying induction with length (\d+) \*\*$")
PROVEN = "Induction step proven: SUCCESS!"


def yosys(script, variables, timeout=TIMEOUT_S):
    # keep TMPDIR short, since abc under a long TMPDIR hangs
    command = ["yosys", "-c", str(script)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout,
                                env={**os.environ, **variables, "TMPDIR": "/tmp"})
    except FileNotFoundError:
        raise MappingError("yosys is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MappingError(f"yosys did not finish {script} within {timeout} s") from None

    # exit status
    output = result.stdout + result.stderr
    notices = [line for line in output.splitlines() if NOTICE.match(line)]
    if result.returncode < 0:
        raise MappingError(f"yosys crashed with {sta.signal_name(result.returncode)} on {script}:\n{_tail(output)}")
    if result.returncode != 0:
        raise MappingError(f"yosys exited with status {result.returncode} on {script}:\n"
                           + "\n".join(notices or [_tail(output)]))

    # warnings
    if notices:
        raise MappingError(f"yosys printed {len(notices)} warnings or errors on {script}:\n" + "\n".join(notices))
    return result.stdout


def library_cells(liberty):
    liberty = _existing(liberty, "library")
    names = CELL.findall(liberty.read_text())
    if not names:
        raise MappingError(f"{liberty}: no cell")
    return set(names)


def map_design(rtl, top, liberty, out):
    rtl = _existing(rtl, "RTL file")
    cells = library_cells(liberty)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    netlist = out / f"{top}.v"
    stat = out / f"{top}_stat.json"

    # drop the outputs of an earlier run, so that a failed run leaves none to be read
    for path in (netlist, stat):
        path.unlink(missing_ok=True)
    yosys(MAP_SCRIPT, {"VESTAT_RTL": str(rtl), "VESTAT_TOP": top, "VESTAT_LIBERTY": str(liberty),
                       "VESTAT_NETLIST": str(netlist), "VESTAT_STAT": str(stat)})
    for path in (netlist, stat):
        if not path.is_file():
            raise MappingError(f"yosys wrote no {path}")

    # cell counts
    modules = json.loads(stat.read_text()).get("modules", {})
    if f"\\{top}" not in modules:
        raise MappingError(f"{stat}: no module {top}")
    counts = modules[f"\\{top}"].get("num_cells_by_type", {})
    if not counts:
        raise MappingError(f"{stat}: module {top} has no cells")
    unmapped = sorted(kind for kind in counts if kind not in cells)
    if unmapped:
        raise MappingError(f"yosys left cells that {liberty} does not hold: {', '.join(unmapped)}")
    return netlist, dict(sorted(counts.items()))


def prove(rtl, netlist, top, liberty):
    rtl = _existing(rtl, "RTL file")
    netlist = _existing(netlist, "netlist")
    liberty = _existing(liberty, "library")
    output = yosys(PROVE_SCRIPT, {"VESTAT_RTL": str(rtl), "VESTAT_TOP": top, "VESTAT_LIBERTY": str(liberty),
                                  "VESTAT_NETLIST": str(netlist)})

    # require the proven step, since only a proof that ends in it decides
    lines = [line.strip() for line in output.splitlines()]
    lengths = [int(match.group(1)) for match in map(INDUCTION.match, lines) if match]
    if lines.count(PROVEN) != 1 or not lengths:
        raise MappingError(f"yosys printed no proven induction step for {netlist}:\n{_tail(output)}")
    return lengths[-1]


def read_in_sta(netlist, top, liberty, sdc):
    netlist = _existing(netlist, "netlist")
    liberty = _existing(liberty, "library")
    sdc = _existing(sdc, "SDC file")
    output = sta.run(STA_SCRIPT, {"VESTAT_LIBERTY": str(liberty), "VESTAT_NETLIST": str(netlist),
                                  "VESTAT_TOP": top, "VESTAT_SDC": str(sdc)})
    found = sta.sections(output)
    missing = [name for name in ("setup", "checks") if name not in found]
    if missing:
        raise MappingError(f"sta printed no section {', '.join(missing)}")

    # constraints
    remarks = [line for line in found["setup"] if line.strip()]
    if remarks:
        raise MappingError("sta check_setup found:\n" + "\n".join(remarks))

    # one path of each type
    types = [match.group(1) for match in map(sta.PATH_TYPE.match, found["checks"]) if match]
    slacks = [float(match.group(1)) for match in map(sta.SLACK.match, found["checks"]) if match]
    if sorted(types) != ["max", "min"] or len(slacks) != 2:
        raise MappingError(f"sta printed path types {types} and {len(slacks)} slack lines, not one min and one max "
                           "path with a slack each")
    return dict(zip(types, slacks))


def run(args):
    netlist, counts = map_design(args.rtl, args.top, args.lib, args.out)
    listed = ", ".join(f"{kind} {count}" for kind, count in counts.items())
    print(f"mapped {args.top} to {sum(counts.values())} cells: {listed}")

    length = prove(args.rtl, netlist, args.top, args.lib)
    print(f"proved {netlist} equal to {args.rtl} by induction of length {length} from all registers at zero")

    slacks = read_in_sta(netlist, args.top, args.lib, args.sdc)
    print(f"sta read {netlist} with no warning, setup slack {slacks['max']:.3f} ps, hold slack {slacks['min']:.3f} ps")


def register(subparsers):
    parser = subparsers.add_parser("map", help="map an RTL design with a library, prove it equal and read it in sta")
    parser.add_argument("--rtl", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--sdc", required=True)
    parser.add_argument("--lib", default="lib/merged/vestat_asap7_RVT_TT.lib")
    parser.add_argument("--out", required=True)
    parser.set_defaults(func=run)


def _existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"{path}: no such {what}")
    return path


def _tail(output, lines=40):
    return "\n".join(output.splitlines()[-lines:])
