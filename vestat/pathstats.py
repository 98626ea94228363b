import json
import math
import numbers
from pathlib import Path

import numpy
from scipy.stats import chi2

from vestat import stats
from vestat.errors import VestatError
from vestat.sensitivity import device_sigmas, point_decks, sensitivities


class PathStatsError(VestatError):
    pass


EDGES = ("rise", "fall")
GATES = ("mean", "sigma", "reading", "draws")
GATE_NAMES = {"mean": "path mean", "sigma": "path sigma", "reading": "reading check", "draws": "draws check",
              "opensta": "OpenSTA sigma"}

# sigma_lin is checked against the spread of the linear values on the draws, because the control-variate
# reference follows sigma_lin and cannot show it wrong. Correct sums leave the band with this chance at each end.
DRAWS_TAIL = 1e-6

STAGE_FIELDS = ("instance", "cell", "from_pin", "to_pin", "from_edge", "to_edge")
STAGE_NUMBERS = ("input_slew_ps", "load_ff", "sigma_ps")
CHECK_FIELDS = ("instance", "cell", "pin", "related_pin", "check", "data_edge", "clock_edge")
CHECK_NUMBERS = ("data_slew_ps", "clock_slew_ps")
# an output port has no capture cell, and its check is the output delay of the constraints
OUTPUT_DELAY = "output_delay"
OUTPUT_FIELDS = ("pin", "check", "data_edge", "clock_edge")
OUTPUT_NUMBERS = ("data_slew_ps", "output_delay_ps")


def root_sum_square(values):
    return math.sqrt(sum(float(value) ** 2 for value in values))


# field readers

def _field(mapping, key, where):
    if not isinstance(mapping, dict):
        raise PathStatsError(f"{where}: expected an object, got {type(mapping).__name__}")
    if key not in mapping:
        raise PathStatsError(f"{where}: no {key!r}")
    return mapping[key]


def _finite(value, name, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise PathStatsError(f"{where}: {name} is {value!r}, not a finite number")
    return float(value)


def _number(mapping, key, where):
    return _finite(_field(mapping, key, where), key, where)


def _text(mapping, key, where):
    value = _field(mapping, key, where)
    if not isinstance(value, str) or not value:
        raise PathStatsError(f"{where}: {key} is {value!r}, not a name")
    return value


def _edge(mapping, key, where):
    value = _field(mapping, key, where)
    if value not in EDGES:
        raise PathStatsError(f"{where}: {key} is {value!r}, not rise or fall")
    return value


def stage_name(stage):
    return f"stage {stage.get('instance')} {stage.get('from_pin')} to {stage.get('to_pin')}"


def path_name(record):
    return f"path {record.get('index')} ({record.get('startpoint')} to {record.get('endpoint')})"


# stage runs

def edge_tables(stage):
    edge = _edge(stage, "to_edge", stage_name(stage))
    return f"cell_{edge}", f"{edge}_transition"


def stage_arc(cell, stage):
    where = stage_name(stage)
    if cell.name != stage["cell"]:
        raise PathStatsError(f"{where}: the record names {stage['cell']}, not {cell.name}")
    arcs = [arc for arc in cell.arcs if arc.related == stage["from_pin"] and arc.output == stage["to_pin"]]
    if len(arcs) != 1:
        raise PathStatsError(f"{where}: {cell.name} has {len(arcs)} arcs from {stage['from_pin']} to "
                             f"{stage['to_pin']}, not one")
    arc = arcs[0]
    start, end = _edge(stage, "from_edge", where), _edge(stage, "to_edge", where)
    clocked = {"rising_edge": "rise", "falling_edge": "fall"}
    if arc.timing_type in clocked and start != clocked[arc.timing_type]:
        raise PathStatsError(f"{where}: a {arc.timing_type} arc of {cell.name} starts on a {clocked[arc.timing_type]}, "
                             f"not a {start}")
    unate = {"positive_unate": True, "negative_unate": False}
    if arc.timing_sense in unate and (start == end) != unate[arc.timing_sense]:
        raise PathStatsError(f"{where}: a {start} through the {arc.timing_sense} arc of {cell.name} "
                             f"cannot give a {end}")
    return arc


def stage_decks(setup, cell, stage):
    where = stage_name(stage)
    arc = stage_arc(cell, stage)
    slew, load = _number(stage, "input_slew_ps", where), _number(stage, "load_ff", where)
    stimulus = cell.kind.edge(cell, arc, setup.levels, slew, load)
    sigmas = device_sigmas(cell, setup.sigma_one_fin)
    return point_decks(setup, cell, arc, stimulus, slew, load, sigmas, "edge.sp")


def stage_sensitivities(values, sigmas, stage):
    delay, transition = edge_tables(stage)
    result = {"table": delay}
    for key, name in (("delay", delay), ("transition", transition)):
        slopes = sensitivities(values, sigmas, name)
        result[f"{key}_ps"] = values[0][name] * 1e12
        result[f"{key}_ps_per_v"] = {device: slope * 1e12 for device, slope in slopes.items()}
    return result


# library figures

def table_value(index_1, index_2, values, x, y):
    """The table at (x, y) as OpenSTA looks it up: bilinear inside, and outside it along the end
    interval of each axis, since OpenSTA extrapolates where a path's load lies under the first index."""
    axis_1, axis_2 = (_index_axis(name, index) for name, index in (("index_1", index_1), ("index_2", index_2)))
    x, y = _finite(x, "index_1 point", "table"), _finite(y, "index_2 point", "table")

    # the interpolation at the clamped point first, so that its checks of the table apply
    stats.bilinear(index_1, index_2, values, min(max(x, axis_1[0]), axis_1[-1]), min(max(y, axis_2[0]), axis_2[-1]))
    i, fraction_1 = _interval(axis_1, x)
    j, fraction_2 = _interval(axis_2, y)
    table = [[float(value) for value in row] for row in values]
    return ((1 - fraction_1) * (1 - fraction_2) * table[i][j] + fraction_1 * (1 - fraction_2) * table[i + 1][j]
            + fraction_1 * fraction_2 * table[i + 1][j + 1] + (1 - fraction_1) * fraction_2 * table[i][j + 1])


def _index_axis(name, index):
    axis = [float(value) for value in index]
    if len(axis) < 2:
        raise PathStatsError(f"{name}: a table of one point has no interval to look up or extrapolate along")
    return axis


def _interval(axis, x):
    low = max([0] + [number for number, value in enumerate(axis[:-1]) if value <= x])
    return low, (x - axis[low]) / (axis[low + 1] - axis[low])


def slew_slope(index_1, index_2, values, slew, load):
    table_value(index_1, index_2, values, slew, load)
    axis = _index_axis("index_1", index_1)

    # the interval that the lookup takes, the end interval outside the table
    low, _ = _interval(axis, slew)
    ends = [table_value(index_1, index_2, values, axis[number], load) for number in (low, low + 1)]
    return (ends[1] - ends[0]) / (axis[low + 1] - axis[low])


def stage_slope(tables, stage):
    where = stage_name(stage)
    delay, _ = edge_tables(stage)
    keys = [key for key in tables if key[:3] == (stage["cell"], stage["to_pin"], stage["from_pin"]) and key[4] == delay]
    if len(keys) != 1:
        raise PathStatsError(f"{where}: the library has {len(keys)} {delay} tables of {stage['cell']} from "
                             f"{stage['from_pin']} to {stage['to_pin']}, not one")
    table = tables[keys[0]]
    try:
        return slew_slope(table["index_1"], table["index_2"], table["values"],
                          _number(stage, "input_slew_ps", where), _number(stage, "load_ff", where))
    except VestatError as error:
        raise PathStatsError(f"{where}: {stage['cell']} {delay}: {error}") from None


def check_name(timing_type):
    return "output delay" if timing_type == OUTPUT_DELAY else timing_type


def _no_capture_cell(check, where):
    if check.get("instance") or check.get("cell"):
        raise PathStatsError(f"{where}: an output delay check names capture cell {check.get('cell')!r} "
                             f"{check.get('instance')!r}")


def setup_sigma(tables, check):
    if check.get("check") == OUTPUT_DELAY:
        where = f"endpoint {check.get('pin')}"
        _number(check, "output_delay_ps", where)
        _no_capture_cell(check, where)
        return {"timing_type": OUTPUT_DELAY, "table": None, "sigma_ps": 0.0}
    where = f"endpoint {check.get('instance')}/{check.get('pin')}"
    if check.get("check") != "setup":
        raise PathStatsError(f"{where}: the check is {check.get('check')!r}, not setup or {OUTPUT_DELAY}")
    timing_type = {"rise": "setup_rising", "fall": "setup_falling"}[_edge(check, "clock_edge", where)]
    name = f"ocv_sigma_{_edge(check, 'data_edge', where)}_constraint"
    key = (_text(check, "cell", where), check["pin"], check["related_pin"], timing_type, name)
    if key not in tables:
        raise PathStatsError(f"{where}: the library has no {timing_type} {name} of {check['cell']} on {check['pin']} "
                             f"by {check['related_pin']}")
    table = tables[key]
    try:
        sigma = table_value(table["index_1"], table["index_2"], table["values"],
                            _number(check, "data_slew_ps", where), _number(check, "clock_slew_ps", where))
    except VestatError as error:
        raise PathStatsError(f"{where}: {timing_type} {name}: {error}") from None
    return {"timing_type": timing_type, "table": name, "sigma_ps": sigma}


# draws

def capture(record):
    """The capture cell's instance and cell in a list, which is empty at an output port."""
    where = f"{path_name(record)} endpoint_check"
    check = _field(record, "endpoint_check", path_name(record))
    if _text(check, "check", where) == OUTPUT_DELAY:
        _no_capture_cell(check, where)
        return []
    return [{"instance": _text(check, "instance", where), "cell": _text(check, "cell", where)}]


def path_devices(record, cells, sigma_one_fin):
    instances = {}
    for item in [*_field(record, "stages", path_name(record)), *capture(record)]:
        instance, cell = item["instance"], item["cell"]
        if instances.setdefault(instance, cell) != cell:
            raise PathStatsError(f"{path_name(record)}: instance {instance} is both {instances[instance]} and {cell}")
    missing = sorted(set(instances.values()) - set(cells))
    if missing:
        raise PathStatsError(f"{path_name(record)}: no cell {', '.join(missing)} to draw devices from")
    return [{"instance": instance, "cell": cell, "sigmas_v": device_sigmas(cells[cell], sigma_one_fin)}
            for instance, cell in instances.items()]


def path_draws(seed, label, samples, devices):
    flat = {(item["instance"], device): sigma for item in devices for device, sigma in item["sigmas_v"].items()}
    return list(flat), stats.draws(seed, label, samples, flat)


def sample_shifts(keys, row):
    shifts = {}
    for (instance, device), value in zip(keys, row, strict=True):
        shifts.setdefault(instance, {})[device] = float(value)
    return shifts


# results file

def path_entry(record, nominal_ps, samples_ps, seed, label, devices, stage_values, tables):
    stages = record["stages"]
    if len(stage_values) != len(stages):
        raise PathStatsError(f"{path_name(record)}: runs of {len(stage_values)} stages for {len(stages)}")
    sigmas = {item["instance"]: item["sigmas_v"] for item in devices}
    entries = []
    for number, (stage, values) in enumerate(zip(stages, stage_values)):
        if stage["instance"] not in sigmas:
            raise PathStatsError(f"{path_name(record)} {stage_name(stage)}: no devices drawn for the instance")
        entry = {"instance": stage["instance"], **stage_sensitivities(values, sigmas[stage["instance"]], stage)}
        # the first stage's input comes from a port or a clock source that no device moves
        entry["slope"] = None if number == 0 else stage_slope(tables, stage)
        entries.append(entry)
    return {"record": record, "nominal_ps": float(nominal_ps), "samples": len(samples_ps),
            "samples_ps": [float(value) for value in samples_ps], "draw": {"seed": int(seed), "label": label},
            "devices": devices, "stages": entries, "setup": setup_sigma(tables, record["endpoint_check"])}


def _device_map(mapping, where, positive=False):
    if not isinstance(mapping, dict) or not mapping:
        raise PathStatsError(f"{where}: expected an object of devices, got {mapping!r}")
    result = {}
    for key in mapping:
        try:
            device = int(key)
        except (TypeError, ValueError):
            raise PathStatsError(f"{where}: device {key!r} is not a number") from None
        result[device] = _number(mapping, key, f"{where} device {device}")
        if positive and not result[device] > 0:
            raise PathStatsError(f"{where}: device {device} has a sigma of {result[device]!r}")
    return result


def _record(record, where):
    for key in ("index", "startpoint", "endpoint"):
        _field(record, key, where)
    for key in ("mean_ps", "opensta_sigma_ps"):
        _number(record, key, where)
    drive = _number(_field(record, "launch", where), "drive_delay_ps", f"{where} launch")
    if drive < 0:
        raise PathStatsError(f"{where}: launch drive_delay_ps is {drive!r}, not a delay")
    stages = _field(record, "stages", where)
    if not isinstance(stages, list) or not stages:
        raise PathStatsError(f"{where}: no stages")
    for number, stage in enumerate(stages):
        at = f"{where} stage {number}"
        for key in STAGE_FIELDS:
            (_edge if key.endswith("_edge") else _text)(stage, key, at)
        for key in STAGE_NUMBERS:
            _number(stage, key, at)
    check = _field(record, "endpoint_check", where)
    output = check.get("check") == OUTPUT_DELAY
    for key in OUTPUT_FIELDS if output else CHECK_FIELDS:
        (_edge if key.endswith("_edge") else _text)(check, key, f"{where} endpoint_check")
    for key in OUTPUT_NUMBERS if output else CHECK_NUMBERS:
        _number(check, key, f"{where} endpoint_check")
    capture(record)


def _entry(raw, number):
    where = f"path entry {number}"
    record = _field(raw, "record", where)
    _record(record, where)
    where = path_name(record)

    samples = _field(raw, "samples", where)
    values = _field(raw, "samples_ps", where)
    if isinstance(samples, bool) or not isinstance(samples, int) or not isinstance(values, list):
        raise PathStatsError(f"{where}: samples {samples!r} is not a count or samples_ps not a list")
    if len(values) != samples:
        raise PathStatsError(f"{where}: {len(values)} sample delays for {samples} samples")
    values = [_finite(value, f"sample {number}", where) for number, value in enumerate(values)]

    draw = _field(raw, "draw", where)
    seed, label = _field(draw, "seed", where), _text(draw, "label", f"{where} draw")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise PathStatsError(f"{where}: draw seed {seed!r} is not a non-negative integer")

    devices = []
    for item in _field(raw, "devices", where):
        instance = _text(item, "instance", f"{where} devices")
        devices.append({"instance": instance, "cell": _text(item, "cell", f"{where} devices"),
                        "sigmas_v": _device_map(_field(item, "sigmas_v", where), f"{where} {instance}", True)})
    sigmas = {item["instance"]: item["sigmas_v"] for item in devices}
    if len(sigmas) != len(devices):
        raise PathStatsError(f"{where}: an instance is drawn twice")
    wanted = {item["instance"] for item in [*record["stages"], *capture(record)]}
    if set(sigmas) != wanted:
        raise PathStatsError(f"{where}: devices drawn for {sorted(sigmas)}, but the path holds {sorted(wanted)}")

    stages = _field(raw, "stages", where)
    if not isinstance(stages, list) or len(stages) != len(record["stages"]):
        raise PathStatsError(f"{where}: the results hold {len(stages) if isinstance(stages, list) else 'no'} "
                             f"stages for the record's {len(record['stages'])}")
    parsed = []
    for position, (stage, listed) in enumerate(zip(stages, record["stages"])):
        at = f"{where} {stage_name(listed)}"
        if _field(stage, "instance", at) != listed["instance"] or _field(stage, "table", at) != edge_tables(listed)[0]:
            raise PathStatsError(f"{at}: the results hold {stage.get('instance')} {stage.get('table')}, not "
                                 f"{listed['instance']} {edge_tables(listed)[0]}")
        slope = _field(stage, "slope", at)
        if position > 0 or slope is not None:
            slope = _number(stage, "slope", at)
        entry = {"instance": listed["instance"], "table": stage["table"], "slope": slope,
                 "delay_ps": _number(stage, "delay_ps", at), "transition_ps": _number(stage, "transition_ps", at)}
        for key in ("delay_ps_per_v", "transition_ps_per_v"):
            entry[key] = _device_map(_field(stage, key, at), f"{at} {key}")
            if set(entry[key]) != set(sigmas[listed["instance"]]):
                raise PathStatsError(f"{at}: {key} holds devices {sorted(entry[key])}, but the instance draws "
                                     f"{sorted(sigmas[listed['instance']])}")
        parsed.append(entry)

    return {"record": record, "nominal_ps": _number(raw, "nominal_ps", where), "samples": samples,
            "samples_ps": values, "draw": {"seed": seed, "label": label}, "devices": devices, "stages": parsed,
            "setup": _setup(_field(raw, "setup", where), record["endpoint_check"], f"{where} setup")}


def _setup(setup, check, where):
    timing_type = _text(setup, "timing_type", where)
    sigma = _number(setup, "sigma_ps", where)
    if (timing_type == OUTPUT_DELAY) != (check["check"] == OUTPUT_DELAY):
        raise PathStatsError(f"{where}: the setup sigma is of {timing_type}, the endpoint check {check['check']}")
    if timing_type != OUTPUT_DELAY:
        return {"timing_type": timing_type, "table": _text(setup, "table", where), "sigma_ps": sigma}
    if _field(setup, "table", where) is not None or sigma != 0.0:
        raise PathStatsError(f"{where}: an output delay has no table and a sigma of zero, not "
                             f"{setup['table']!r} and {sigma!r}")
    return {"timing_type": timing_type, "table": None, "sigma_ps": sigma}


def _listed(raw, key, where):
    """The paths that the results name without judging them, each with its reason."""
    items = _field(raw, key, where)
    if not isinstance(items, list):
        raise PathStatsError(f"{where}: {key} is {items!r}, not a list")
    listed = []
    for number, item in enumerate(items, 1):
        at = f"{where} {key} entry {number}"
        index = _field(item, "index", at)
        if isinstance(index, bool) or not isinstance(index, int) or index < 1:
            raise PathStatsError(f"{at}: index {index!r} is not a path number")
        listed.append({"index": index, **{name: _text(item, name, at) for name in ("startpoint", "endpoint",
                                                                                    "reason")}})
    return listed


def _results(raw, where):
    bootstrap = _field(raw, "bootstrap", where)
    resamples, seed = _field(bootstrap, "resamples", where), _field(bootstrap, "seed", where)
    for name, value in (("resamples", resamples), ("seed", seed)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise PathStatsError(f"{where}: bootstrap {name} {value!r} is not a non-negative integer")
    paths = _field(raw, "paths", where)
    not_simulated = _listed(raw, "not_simulated", where)
    failed = _listed(raw, "failed", where)
    if not isinstance(paths, list) or not (paths or failed):
        raise PathStatsError(f"{where}: no paths")
    try:
        entries = [_entry(entry, number) for number, entry in enumerate(paths, 1)]
    except PathStatsError as error:
        raise PathStatsError(f"{where}: {error}") from None
    judged = {entry["record"]["index"] for entry in entries}
    listed = [item["index"] for item in not_simulated + failed]
    if len(set(listed)) != len(listed) or judged & set(listed):
        raise PathStatsError(f"{where}: a path that is not simulated or failed is listed twice or also judged")
    return {"bootstrap": {"resamples": resamples, "seed": seed}, "paths": entries, "not_simulated": not_simulated,
            "failed": failed}


def write_results(path, entries, bootstrap_resamples, bootstrap_seed, not_simulated=(), failed=()):
    path = Path(path)
    text = json.dumps({"bootstrap": {"resamples": bootstrap_resamples, "seed": bootstrap_seed}, "paths": entries,
                       "not_simulated": list(not_simulated), "failed": list(failed)}, indent=1)
    _results(json.loads(text), str(path))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text + "\n")


def read_results(path):
    path = Path(path)
    if not path.is_file():
        raise PathStatsError(f"{path}: no such path results file")
    try:
        raw = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PathStatsError(f"{path}: not a JSON file ({error})") from None
    return _results(raw, str(path))


# figures

def path_figures(entry, bootstrap):
    record = entry["record"]
    sigmas = {(item["instance"], device): sigma for item in entry["devices"]
              for device, sigma in item["sigmas_v"].items()}

    # device path sensitivities, with the next stage's slope on each transition
    sensitivity = dict.fromkeys(sigmas, 0.0)
    cell_terms = []
    stages = entry["stages"]
    for number, stage in enumerate(stages):
        slope = stages[number + 1]["slope"] if number + 1 < len(stages) else 0.0
        for device, delay in stage["delay_ps_per_v"].items():
            key = (stage["instance"], device)
            sensitivity[key] += delay + slope * stage["transition_ps_per_v"][device]
            cell_terms.append(delay * sigmas[key])
    gradient = numpy.array([sensitivity[key] for key in sigmas])
    sigma_lin = root_sum_square(gradient * numpy.array(list(sigmas.values())))
    if not sigma_lin > 0:
        raise PathStatsError(f"{path_name(record)}: the path sensitivities are all zero")

    # linear values on the same draws
    keys, shifts = path_draws(entry["draw"]["seed"], entry["draw"]["label"], entry["samples"], entry["devices"])
    linear = entry["nominal_ps"] + shifts @ gradient
    simulated = numpy.array(entry["samples_ps"])
    try:
        intervals = stats.bootstrap_intervals(simulated, linear, sigma_lin, bootstrap["resamples"], bootstrap["seed"])
        figures = {"mc_sigma_ps": stats.plain_sigma(simulated),
                   "reference_ps": stats.control_variate_sigma(simulated, linear, sigma_lin)}
    except VestatError as error:
        raise PathStatsError(f"{path_name(record)}: {error}") from None

    return {"index": record["index"], "startpoint": record["startpoint"], "endpoint": record["endpoint"],
            "drive_delay_ps": record["launch"]["drive_delay_ps"], "depth": len(stages), "samples": entry["samples"],
            "opensta_mean_ps": record["mean_ps"],
            "spice_mean_ps": entry["nominal_ps"], "plain_rss_ps": root_sum_square(
                [stage["sigma_ps"] for stage in record["stages"]]),
            "sigma_lin_ps": sigma_lin, "cell_rss_ps": root_sum_square(cell_terms),
            "opensta_sigma_ps": record["opensta_sigma_ps"], **figures,
            "mc_low_ps": intervals["plain"][0], "mc_high_ps": intervals["plain"][1],
            "reference_low_ps": intervals["control_variate"][0], "reference_high_ps": intervals["control_variate"][1],
            "s_lin_ps": float(numpy.std(linear, ddof=1)), "check": entry["setup"]["timing_type"],
            "setup_sigma_ps": entry["setup"]["sigma_ps"],
            "slack_sigma_ps": root_sum_square([sigma_lin, entry["setup"]["sigma_ps"]])}


def draws_band(samples):
    degrees = samples - 1
    low, high = chi2.ppf([DRAWS_TAIL, 1 - DRAWS_TAIL], degrees) / degrees
    return math.sqrt(low), math.sqrt(high)


def compare(value, reference, bound_pct, bound_ps):
    result = stats.value_within_bound(value, reference, bound_pct, bound_ps)
    error, limit = result["error_ps"], result["limit_ps"]
    result["error_pct"] = 100 * error / abs(reference) if reference else math.copysign(math.inf, error)
    result["excess"] = abs(error) / limit if limit > 0 else (math.inf if error else 0.0)
    return result


def judge(figures, bound_pct=20.0, bound_ps=0.6, mean_pct=10.0, reading_pct=1.0):
    gates = {
        "mean": compare(figures["opensta_mean_ps"], figures["spice_mean_ps"], mean_pct, 0.0),
        "sigma": compare(figures["sigma_lin_ps"], figures["reference_ps"], bound_pct, bound_ps),
        "reading": compare(figures["plain_rss_ps"], figures["opensta_sigma_ps"], reading_pct, 0.0),
        "opensta": compare(figures["opensta_sigma_ps"], figures["reference_ps"], bound_pct, bound_ps),
    }

    low, high = draws_band(figures["samples"])
    ratio = figures["s_lin_ps"] / figures["sigma_lin_ps"]
    gates["draws"] = {"ratio": ratio, "low": low, "high": high, "passed": low <= ratio <= high,
                      "excess": max(low / ratio, ratio / high)}

    row = {**figures, "gates": gates, "failures": [name for name in GATES if not gates[name]["passed"]]}
    row["tool"] = None if gates["opensta"]["passed"] or not gates["sigma"]["passed"] else tool_reason(row)
    return row


def tool_reason(row):
    opensta, own = row["gates"]["opensta"], row["gates"]["sigma"]
    return (f"tool: OpenSTA's sigma {row['opensta_sigma_ps']:.3f} ps is {opensta['error_pct']:+.1f}% from the "
            f"Monte Carlo reference {row['reference_ps']:.3f} ps, where vestat's slew-aware sigma "
            f"{row['sigma_lin_ps']:.3f} ps is {own['error_pct']:+.1f}%, against a limit of {own['limit_ps']:.3f} ps")


def check_results(results, bound_pct=20.0, bound_ps=0.6, mean_pct=10.0, reading_pct=1.0):
    return [judge(path_figures(entry, results["bootstrap"]), bound_pct, bound_ps, mean_pct, reading_pct)
            for entry in results["paths"]]


def worst_path(rows, gate):
    misses = [row for row in rows if not row["gates"][gate]["passed"]]
    if not misses:
        raise PathStatsError(f"no path misses the {GATE_NAMES[gate]}")
    return max(misses, key=lambda row: row["gates"][gate]["excess"])


def describe(row, gate):
    name = f"path {row['index']} ({row['startpoint']} to {row['endpoint']}, {row['depth']} stages)"
    if gate == "draws":
        result = row["gates"]["draws"]
        return (f"{name}, s_lin {row['s_lin_ps']:.3f} ps is {result['ratio']:.3f} of sigma_lin "
                f"{row['sigma_lin_ps']:.3f} ps, outside {result['low']:.3f} to {result['high']:.3f}")
    result = row["gates"][gate]
    return f"{name}, {result['error_ps']:+.3f} ps ({result['error_pct']:+.1f}%) against {result['limit_ps']:.3f} ps"


def misses(rows):
    found = []
    for gate in GATES:
        count = sum(not row["gates"][gate]["passed"] for row in rows)
        if count:
            found.append(f"{GATE_NAMES[gate]} misses on {count} of {len(rows)} paths, worst "
                         f"{describe(worst_path(rows, gate), gate)}")
    return found


def failures(results):
    """A message for each path that failed before it could be judged."""
    return [f"path {item['index']} ({item['startpoint']} to {item['endpoint']}) failed: {item['reason']}"
            for item in results["failed"]]


def listed_lines(results, rows):
    """The paths that were not simulated or failed, each with its reason, and the drive delay of each judged
    path that starts at a driven port."""
    lines = [f"path {item['index']} ({item['startpoint']} to {item['endpoint']}) is not simulated and not "
             f"counted as checked: it {item['reason']}" for item in results["not_simulated"]]
    lines += failures(results)
    lines += [f"path {row['index']} ({row['startpoint']} to {row['endpoint']}) starts at its port's own arrival, "
              f"which holds a drive delay of {row['drive_delay_ps']:.3f} ps left out of both means"
              for row in rows if row["drive_delay_ps"] > 0]
    return lines


def table_lines(rows):
    lines = [f"{'path':>4} {'depth':>5} {'sta mean':>9} {'spice':>9} {'error':>7} {'plain rss':>9} {'slew rss':>9} "
             f"{'cell rss':>9} {'sta sigma':>9} {'mc sigma (95%)':>23} {'reference (95%)':>23} {'error':>7} "
             f"{'sta error':>9} {'reading':>7} {'check':>13} {'setup':>6} {'slack':>6}  result"]
    for row in rows:
        gates = row["gates"]
        result = ", ".join(GATE_NAMES[name] for name in row["failures"]) or "pass"
        if row["tool"]:
            result += "; tool"
        lines.append(
            f"{row['index']:>4} {row['depth']:>5} {row['opensta_mean_ps']:9.3f} {row['spice_mean_ps']:9.3f} "
            f"{gates['mean']['error_pct']:+6.1f}% {row['plain_rss_ps']:9.3f} {row['sigma_lin_ps']:9.3f} "
            f"{row['cell_rss_ps']:9.3f} {row['opensta_sigma_ps']:9.3f} "
            f"{row['mc_sigma_ps']:7.3f} ({row['mc_low_ps']:6.3f}-{row['mc_high_ps']:6.3f}) "
            f"{row['reference_ps']:7.3f} ({row['reference_low_ps']:6.3f}-{row['reference_high_ps']:6.3f}) "
            f"{gates['sigma']['error_pct']:+6.1f}% {gates['opensta']['error_pct']:+8.1f}% "
            f"{gates['reading']['error_pct']:+6.2f}% {check_name(row['check']):>13} {row['setup_sigma_ps']:6.3f} "
            f"{row['slack_sigma_ps']:6.3f}  "
            f"{result}")
    return lines
