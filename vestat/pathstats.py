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
GATES = ("mean", "sigma", "reading", "draws", "segment_mean", "segment_sigma")
GATE_NAMES = {"mean": "path mean", "sigma": "path sigma", "reading": "reading check", "draws": "draws check",
              "opensta": "OpenSTA sigma", "segment_mean": "segment mean", "segment_sigma": "segment sigma",
              "segment_rss": "segment RSS"}
BORROWED_FIELDS = ("instance", "cell", "pin")
BORROWED_NUMBERS = ("given_ps", "arrival_ps", "lending_mean_ps", "late_arrival_ps", "opensta_sigma_ps")
BORROW_NUMBERS = ("borrow_ps", "max_borrow_ps", "normal_borrow_ps", "normal_slack_ps")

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

def path_entry(record, nominal_ps, samples_ps, seed, label, devices, stage_values, tables, segment=None):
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
    entry = {"record": record, "nominal_ps": float(nominal_ps), "samples": len(samples_ps),
             "samples_ps": [float(value) for value in samples_ps], "draw": {"seed": int(seed), "label": label},
             "devices": devices, "stages": entries, "setup": setup_sigma(tables, record["endpoint_check"])}
    if record.get("borrowed"):
        if segment is None:
            raise PathStatsError(f"{path_name(record)}: a continuation needs the runs of its segment")
        nominal, values = segment
        entry["segment"] = {"nominal_ps": float(nominal), "samples_ps": [float(value) for value in values]}
        entry["lending_setup"] = setup_sigma(tables, record["borrowed"]["lending_check"])
    return entry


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
    _borrow(check, f"{where} endpoint_check")
    capture(record)
    borrowed = record.get("borrowed")
    if borrowed is not None:
        for key in BORROWED_FIELDS:
            _text(borrowed, key, f"{where} borrowed")
        for key in BORROWED_NUMBERS:
            _number(borrowed, key, f"{where} borrowed")
        _borrow(_field(borrowed, "lending_check", f"{where} borrowed"), f"{where} lending_check")
        segment_start(record)


def _borrow(check, where):
    if check.get("borrow_ps") is None:
        return
    for key in BORROW_NUMBERS:
        _number(check, key, where)


def segment_start(record):
    """The index of the stage from the borrowing latch's data pin, the first of the continuation's segment."""
    borrowed = record["borrowed"]
    starts = [number for number, stage in enumerate(record["stages"])
              if f"{stage['instance']}/{stage['from_pin']}" == borrowed["pin"]]
    if len(starts) != 1 or starts[0] == 0:
        raise PathStatsError(f"{path_name(record)}: {len(starts)} stages start at the latch data pin "
                             f"{borrowed['pin']}, not one after the lending path")
    return starts[0]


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

    entry = {"record": record, "nominal_ps": _number(raw, "nominal_ps", where), "samples": samples,
             "samples_ps": values, "draw": {"seed": seed, "label": label}, "devices": devices, "stages": parsed,
             "setup": _setup(_field(raw, "setup", where), record["endpoint_check"], f"{where} setup")}
    if record.get("borrowed") is None:
        if "segment" in raw:
            raise PathStatsError(f"{where}: segment runs of a path that passes through no borrowing latch")
        return entry
    segment = _field(raw, "segment", where)
    runs = _field(segment, "samples_ps", f"{where} segment")
    if not isinstance(runs, list) or len(runs) != samples:
        raise PathStatsError(f"{where}: the segment has {len(runs) if isinstance(runs, list) else 'no'} sample "
                             f"delays for {samples} samples")
    entry["segment"] = {"nominal_ps": _number(segment, "nominal_ps", f"{where} segment"),
                        "samples_ps": [_finite(value, f"segment sample {number}", where)
                                       for number, value in enumerate(runs)]}
    entry["lending_setup"] = _setup(_field(raw, "lending_setup", where), record["borrowed"]["lending_check"],
                                    f"{where} lending_setup")
    return entry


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
    keys, shifts = path_draws(entry["draw"]["seed"], entry["draw"]["label"], entry["samples"], entry["devices"])
    stages = entry["stages"]

    # device path sensitivities, with the next stage's slope on each transition
    whole = sensitivities_between(stages, sigmas, 0, len(stages))
    cell_terms = [delay * sigmas[(stage["instance"], device)] for stage in stages
                  for device, delay in stage["delay_ps_per_v"].items()]
    figures = spread(entry["nominal_ps"], entry["samples_ps"], whole, sigmas, shifts, bootstrap, path_name(record))

    result = {"index": record["index"], "startpoint": record["startpoint"], "endpoint": record["endpoint"],
              "drive_delay_ps": record["launch"]["drive_delay_ps"], "depth": len(stages), "samples": entry["samples"],
              "opensta_mean_ps": record["mean_ps"],
              "spice_mean_ps": entry["nominal_ps"], "plain_rss_ps": root_sum_square(
                  [stage["sigma_ps"] for stage in record["stages"]]),
              "cell_rss_ps": root_sum_square(cell_terms), "opensta_sigma_ps": record["opensta_sigma_ps"], **figures,
              "check": entry["setup"]["timing_type"], "setup_sigma_ps": entry["setup"]["sigma_ps"],
              "slack_sigma_ps": root_sum_square([figures["sigma_lin_ps"], entry["setup"]["sigma_ps"]]),
              "quantile": record.get("quantile", 3.0), "segment": None, "lending": None, "borrowing": None}

    # a continuation splits at the latch's data pin into its lending path and its segment
    borrowed = record.get("borrowed")
    if borrowed:
        start = segment_start(record)
        segment = spread(entry["segment"]["nominal_ps"], entry["segment"]["samples_ps"],
                         sensitivities_between(stages, sigmas, start, len(stages)), sigmas, shifts, bootstrap,
                         f"{path_name(record)} segment")
        lending_samples = numpy.array(entry["samples_ps"]) - numpy.array(entry["segment"]["samples_ps"])
        lending = spread(entry["nominal_ps"] - entry["segment"]["nominal_ps"], lending_samples,
                         sensitivities_between(stages, sigmas, 0, start), sigmas, shifts, bootstrap,
                         f"{path_name(record)} lending path")
        result["segment"] = {**segment, "opensta_mean_ps": record["arrival_ps"] - borrowed["arrival_ps"],
                             "spice_mean_ps": entry["segment"]["nominal_ps"], "plain_rss_ps": root_sum_square(
                                 [stage["sigma_ps"] for stage in record["stages"][start:]])}
        result["lending"] = {**lending, "opensta_mean_ps": borrowed["lending_mean_ps"],
                             "spice_mean_ps": entry["nominal_ps"] - entry["segment"]["nominal_ps"],
                             "opensta_sigma_ps": borrowed["opensta_sigma_ps"]}
        result["borrowing"] = borrowing_figures(borrowed["lending_check"], lending["reference_ps"],
                                                entry["lending_setup"]["sigma_ps"], result["quantile"])
    elif borrows(record["endpoint_check"]):
        result["borrowing"] = borrowing_figures(record["endpoint_check"], figures["reference_ps"],
                                                entry["setup"]["sigma_ps"], result["quantile"])
    return result


def borrows(check):
    """Whether a latch endpoint borrows in either mode; one that borrows in neither has a slack of its own."""
    return check.get("borrow_ps") is not None and (check["borrow_ps"] > 0 or check["normal_borrow_ps"] > 0)


def sensitivities_between(stages, sigmas, first, last):
    """Each device's sensitivity of the delay from the input of stage `first` to the output of stage `last` - 1.
    A stage before `first` moves it through its transition alone, on the slope of stage `first`, and the last
    stage's transition moves nothing that the delay holds."""
    sensitivity = dict.fromkeys(sigmas, 0.0)
    for number in range(max(first - 1, 0), last):
        stage = stages[number]
        slope = stages[number + 1]["slope"] if number + 1 < last else 0.0
        for device, delay in stage["delay_ps_per_v"].items():
            own = delay if number >= first else 0.0
            sensitivity[(stage["instance"], device)] += own + slope * stage["transition_ps_per_v"][device]
    return sensitivity


def spread(nominal, samples, sensitivity, sigmas, shifts, bootstrap, where):
    """The slew-aware sigma of a delay, its linear values on the draws and the Monte Carlo reference."""
    gradient = numpy.array([sensitivity[key] for key in sigmas])
    sigma_lin = root_sum_square(gradient * numpy.array(list(sigmas.values())))
    if not sigma_lin > 0:
        raise PathStatsError(f"{where}: the path sensitivities are all zero")
    linear = nominal + shifts @ gradient
    simulated = numpy.array(samples)
    try:
        intervals = stats.bootstrap_intervals(simulated, linear, sigma_lin, bootstrap["resamples"], bootstrap["seed"])
        figures = {"mc_sigma_ps": stats.plain_sigma(simulated),
                   "reference_ps": stats.control_variate_sigma(simulated, linear, sigma_lin)}
    except VestatError as error:
        raise PathStatsError(f"{where}: {error}") from None
    return {"sigma_lin_ps": sigma_lin, **figures, "mc_low_ps": intervals["plain"][0],
            "mc_high_ps": intervals["plain"][1], "reference_low_ps": intervals["control_variate"][0],
            "reference_high_ps": intervals["control_variate"][1], "s_lin_ps": float(numpy.std(linear, ddof=1))}


def borrowing_figures(check, arrival_sigma, setup_sigma, quantile):
    """A borrowing endpoint's margin to its closing edge, the borrowing limit less the borrow, with the sigma of the
    arrival at the data pin and of the setup, against OpenSTA's normal-mode slack."""
    margin = check["max_borrow_ps"] - check["borrow_ps"]
    sigma = root_sum_square([arrival_sigma, setup_sigma])
    statistical = margin - quantile * sigma
    # a latch that borrows within its limit has no slack to lose
    slack = min(statistical, 0.0)
    return {"borrow_ps": check["borrow_ps"], "normal_borrow_ps": check["normal_borrow_ps"],
            "max_borrow_ps": check["max_borrow_ps"], "margin_ps": margin, "margin_sigma_ps": sigma,
            "statistical_margin_ps": statistical, "slack_ps": slack, "normal_slack_ps": check["normal_slack_ps"],
            "slack_error_ps": check["normal_slack_ps"] - slack,
            "mode_disagreement": (check["borrow_ps"] > 0) != (check["normal_borrow_ps"] > 0),
            "pin": f"{check['instance']}/{check['pin']}"}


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

    # a continuation's segment, from the latch's data pin, on the crossing differences of the same runs
    segment = figures.get("segment")
    if segment:
        gates["segment_mean"] = compare(segment["opensta_mean_ps"], segment["spice_mean_ps"], mean_pct, 0.0)
        gates["segment_sigma"] = compare(segment["sigma_lin_ps"], segment["reference_ps"], bound_pct, bound_ps)
        gates["segment_rss"] = compare(segment["plain_rss_ps"], segment["reference_ps"], bound_pct, bound_ps)

    row = {**figures, "gates": gates, "failures": [name for name in GATES if name in gates
                                                   and not gates[name]["passed"]]}
    row["tool"] = None if gates["opensta"]["passed"] or not gates["sigma"]["passed"] else tool_reason(row)
    row["findings"] = findings(row)
    return row


def tool_reason(row):
    opensta, own = row["gates"]["opensta"], row["gates"]["sigma"]
    return (f"tool: OpenSTA's sigma {row['opensta_sigma_ps']:.3f} ps is {opensta['error_pct']:+.1f}% from the "
            f"Monte Carlo reference {row['reference_ps']:.3f} ps, where vestat's slew-aware sigma "
            f"{row['sigma_lin_ps']:.3f} ps is {own['error_pct']:+.1f}%, against a limit of {own['limit_ps']:.3f} ps")


def findings(row):
    """What the row records beside its gates: the reading exemption of a continuation, the segment's RSS where
    only it misses, OpenSTA's normal-mode slack at a borrowing endpoint and a borrow that the modes disagree on."""
    found = []
    segment, gates = row.get("segment"), row["gates"]
    if segment:
        found.append(f"the segment's own arcs give an RSS of {segment['plain_rss_ps']:.3f} ps against OpenSTA's "
                     f"(late less scalar)/{row.get('quantile', 3.0):g} of {row['opensta_sigma_ps']:.3f} ps, which carries "
                     "the lending path's spread from the latch's data pin, so the reading check takes the arcs of "
                     "the whole chain")
        if not gates["segment_rss"]["passed"] and gates["segment_sigma"]["passed"]:
            found.append(f"tool: the segment's RSS {segment['plain_rss_ps']:.3f} ps is "
                         f"{gates['segment_rss']['error_pct']:+.1f}% from its Monte Carlo reference "
                         f"{segment['reference_ps']:.3f} ps, where vestat's slew-aware sigma "
                         f"{segment['sigma_lin_ps']:.3f} ps is {gates['segment_sigma']['error_pct']:+.1f}%")
    borrowing = row.get("borrowing")
    if borrowing:
        verdict = "VIOLATED" if borrowing["normal_slack_ps"] < 0 else "MET"
        if apart_ps(borrowing["slack_error_ps"]):
            found.append(f"tool: OpenSTA's normal-mode slack at {borrowing['pin']} is "
                         f"{borrowing['normal_slack_ps']:.3f} ps ({verdict}) where the latch borrows "
                         f"{borrowing['borrow_ps']:.3f} ps of {borrowing['max_borrow_ps']:.3f} ps in scalar mode; "
                         f"its margin to the closing edge is {borrowing['margin_ps']:.3f} ps with a sigma of "
                         f"{borrowing['margin_sigma_ps']:.3f} ps, {borrowing['statistical_margin_ps']:+.3f} ps at "
                         f"{row.get('quantile', 3.0):g} sigma, so OpenSTA's slack is {borrowing['slack_error_ps']:+.3f} ps "
                         f"from vestat's {borrowing['slack_ps']:.3f} ps")
        if borrowing["mode_disagreement"]:
            found.append(f"mode disagreement: {borrowing['pin']} borrows {borrowing['borrow_ps']:.3f} ps in scalar "
                         f"mode and {borrowing['normal_borrow_ps']:.3f} ps in normal mode")
    return found


def apart_ps(value):
    # two figures printed to 3 decimals
    return abs(value) > 1e-3 + 1e-9


def check_results(results, bound_pct=20.0, bound_ps=0.6, mean_pct=10.0, reading_pct=1.0):
    return [judge(path_figures(entry, results["bootstrap"]), bound_pct, bound_ps, mean_pct, reading_pct)
            for entry in results["paths"]]


def worst_path(rows, gate):
    misses = [row for row in rows if gate in row["gates"] and not row["gates"][gate]["passed"]]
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
        count = sum(gate in row["gates"] and not row["gates"][gate]["passed"] for row in rows)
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
        lines += part_lines(row)
    return lines


def part_lines(row):
    """The lending path and the segment of a continuation, a borrowing endpoint's margin, and the findings."""
    lines = []
    for name in ("lending", "segment"):
        part = row.get(name)
        if not part:
            continue
        mean_error = 100 * (part["opensta_mean_ps"] - part["spice_mean_ps"]) / part["spice_mean_ps"]
        sigma_error = 100 * (part["sigma_lin_ps"] - part["reference_ps"]) / part["reference_ps"]
        lines.append(f"{'':>4} {name:>7} sta mean {part['opensta_mean_ps']:.3f} ps, spice {part['spice_mean_ps']:.3f} ps "
                     f"({mean_error:+.1f}%), slew rss {part['sigma_lin_ps']:.3f} ps, reference {part['reference_ps']:.3f} "
                     f"ps ({part['reference_low_ps']:.3f}-{part['reference_high_ps']:.3f}, {sigma_error:+.1f}%)")
    borrowing = row.get("borrowing")
    if borrowing:
        lines.append(f"{'':>4} {'borrow':>7} {borrowing['pin']} borrows {borrowing['borrow_ps']:.3f} of "
                     f"{borrowing['max_borrow_ps']:.3f} ps, margin {borrowing['margin_ps']:.3f} ps, sigma "
                     f"{borrowing['margin_sigma_ps']:.3f} ps, {borrowing['statistical_margin_ps']:+.3f} ps at "
                     f"{row.get('quantile', 3.0):g} sigma")
    lines += [f"{'':>4} {'note':>7} {text}" for text in row["findings"]]
    return lines
