from dataclasses import dataclass, field
from pathlib import Path

from vestat.decks import POWER_UP_PS
from vestat.errors import VestatError
from vestat.logic import Function, assignments, sensitizing_states

SUPPLIES = ("VDD", "VSS")


class CellError(VestatError):
    pass


@dataclass
class Arc:
    related: str
    output: str
    timing_type: str
    timing_sense: str
    side: dict = field(default_factory=dict)

    @property
    def name(self):
        return f"{self.related}_{self.output}"


@dataclass
class Stimulus:
    sources: list
    measures: list
    expected: list
    levels: dict
    stop_ps: float
    window_ps: float = None
    initial: list = None
    optional: list = None


CONSTRAINT_CHECKS = ("reference", "setup", "hold", "high_pulse", "low_pulse")


@dataclass
class Reference:
    delay_ps: float
    transition_ps: float


@dataclass
class Cell:
    name: str
    kind: object
    ports: list
    inputs: list
    outputs: list
    functions: dict
    arcs: list
    devices: list
    ff: dict = None
    clock: str = None
    storage: list = None
    netlist: Path = None

    @property
    def signal_ports(self):
        return [p for p in self.ports if p not in SUPPLIES]


@dataclass
class Levels:
    vdd: float
    delay_pct: float
    slew_low_pct: float
    slew_high_pct: float
    stimulus_slew_ps: float

    @property
    def delay(self):
        return self.vdd * self.delay_pct / 100

    @property
    def slew_low(self):
        return self.vdd * self.slew_low_pct / 100

    @property
    def slew_high(self):
        return self.vdd * self.slew_high_pct / 100

    def ramp(self, slew_ps):
        return slew_ps / ((self.slew_high_pct - self.slew_low_pct) / 100)

    @classmethod
    def from_header(cls, header, characterisation):
        for edge in ("rise", "fall"):
            if header[f"input_threshold_pct_{edge}"] != header[f"output_threshold_pct_{edge}"]:
                raise CellError("the kit header has different input and output thresholds")
        if header["slew_lower_threshold_pct_rise"] != header["slew_lower_threshold_pct_fall"] \
                or header["slew_upper_threshold_pct_rise"] != header["slew_upper_threshold_pct_fall"]:
            raise CellError("the kit header has different slew thresholds for rise and fall")
        if float(header["slew_derate_from_library"]) != 1.0:
            raise CellError("the kit header has a slew derate other than 1")
        return cls(float(header["nom_voltage"]), float(header["output_threshold_pct_rise"]),
                   float(header["slew_lower_threshold_pct_rise"]), float(header["slew_upper_threshold_pct_rise"]),
                   float(characterisation["stimulus_slew_ps"]))


def pwl(points):
    words = []
    for time_ps, volts in points:
        words.append(f"{time_ps:.4f}p {volts:.6g}")
    return "pwl(" + " ".join(words) + ")"


def _ramp(start_ps, ramp_ps, low, high):
    return [(start_ps, low), (start_ps + ramp_ps, high)]


def _pulse(middle_ps, width_ps, ramp_ps, rest, peak):
    """A pulse whose 50% points lie `width_ps` apart from `middle_ps` on; a pulse narrower than its
    ramp turns back before the rail, at the same slope."""
    start = middle_ps - ramp_ps / 2
    if width_ps >= ramp_ps:
        return [(start, rest), (start + ramp_ps, peak), (start + width_ps, peak),
                (start + width_ps + ramp_ps, rest)]
    top = rest + (peak - rest) * (0.5 + width_ps / (2 * ramp_ps))
    turn = start + ramp_ps / 2 + width_ps / 2
    return [(start, rest), (turn, top), (start + width_ps + ramp_ps, rest)]


def settle_ps(ramp_ps, load_ff):
    return ramp_ps + 100.0 + 20.0 * load_ff


def first_event_ps(levels, load_ff):
    return POWER_UP_PS + settle_ps(levels.ramp(levels.stimulus_slew_ps), load_ff)


def _edge_measures(levels, trigger, trigger_edge, output, output_edge, start, window):
    threshold = levels.delay
    low, high = levels.slew_low, levels.slew_high
    first, second = (low, high) if output_edge == "rise" else (high, low)
    return [
        f".meas tran cell_{output_edge} trig v({trigger}) val={threshold:.6g} td={start:.4f}p {trigger_edge}=1 "
        f"targ v({output}) val={threshold:.6g} td={start:.4f}p {output_edge}=1",
        f".meas tran {output_edge}_transition trig v({output}) val={first:.6g} td={start:.4f}p {output_edge}=1 "
        f"targ v({output}) val={second:.6g} td={start:.4f}p {output_edge}=1",
        f".meas tran level_{output_edge} find v({output}) at={start:.4f}p",
        f".meas tran supply_{output_edge} integ i(vdd) from={start:.4f}p to={start + window:.4f}p",
        f".meas tran leak_{output_edge} avg i(vdd) from={start + window - 20:.4f}p to={start + window:.4f}p",
    ]


EDGE_MEASURES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition",
                 "level_rise", "level_fall", "supply_rise", "supply_fall", "leak_rise", "leak_fall"]


def _input_measures(pin, start_rise, start_fall, window):
    node = pin.lower()
    return [
        f".meas tran input_rise integ i(v{node}) from={start_rise:.4f}p to={start_rise + window:.4f}p",
        f".meas tran input_fall integ i(v{node}) from={start_fall:.4f}p to={start_fall + window:.4f}p",
    ]


LEAKAGE_STOP_PS = 1000.0


def _leakage_stimulus(sources, output, level, initial):
    stop = LEAKAGE_STOP_PS
    measures = [f".meas tran level_out find v({output.lower()}) at={stop:.4f}p",
                f".meas tran leakage avg i(vdd) from={0.8 * stop:.4f}p to={stop:.4f}p"]
    return Stimulus(sources, measures, ["level_out", "leakage"], {"level_out": level}, stop, initial=initial)


class Combinational:
    name = "combinational"

    def build(self, name, ports, devices, spec):
        if "=" not in spec:
            raise CellError(f"{name}: a combinational cell needs OUTPUT=FUNCTION in its cell list line")
        output, text = spec.split("=", 1)
        function = Function(text)
        signals = [p for p in ports if p not in SUPPLIES]
        if output not in signals:
            raise CellError(f"{name}: output {output} is not a port of the cell")
        inputs = [p for p in signals if p != output]
        unknown = set(function.variables) - set(inputs)
        if unknown:
            raise CellError(f"{name}: function {text} names {sorted(unknown)}, which are not inputs")
        arcs = []
        for pin in inputs:
            states = sensitizing_states(function, pin, inputs)
            if not states:
                raise CellError(f"{name}: output {output} does not depend on {pin}")
            if len(states) > 1:
                raise CellError(f"{name}: arc {pin} to {output} has {len(states)} side states; "
                                "the combinational class takes cells with one")
            side, sense = states[0]
            arcs.append(Arc(pin, output, "combinational", sense, side))
        return Cell(name, self, ports, inputs, [output], {output: text}, arcs, devices)

    def edge(self, cell, arc, levels, slew_ps, load_ff):
        ramp = levels.ramp(slew_ps)
        window = settle_ps(ramp, load_ff)
        start = first_event_ps(levels, load_ff)
        second = start + window
        stop = second + window
        vdd = levels.vdd
        sources = []
        for pin in cell.inputs:
            node = pin.lower()
            if pin == arc.related:
                wave = pwl([(0, 0), (start, 0), (start + ramp, vdd), (second, vdd), (second + ramp, 0), (stop, 0)])
                sources.append(f"v{node} {node} 0 {wave}")
            else:
                sources.append(f"v{node} {node} 0 {vdd * arc.side[pin]:.6g}")
        after_rise = "rise" if arc.timing_sense == "positive_unate" else "fall"
        after_fall = "fall" if after_rise == "rise" else "rise"
        related = arc.related.lower()
        output = arc.output.lower()
        measures = _edge_measures(levels, related, "rise", output, after_rise, start, window)
        measures += _edge_measures(levels, related, "fall", output, after_fall, second, window)
        measures += _input_measures(arc.related, start, second, window)
        expected = {"rise": "low", "fall": "high"}
        return Stimulus(sources, measures, EDGE_MEASURES + ["input_rise", "input_fall"],
                        {f"level_{edge}": expected[edge] for edge in ("rise", "fall")}, stop, window)

    def leakage_states(self, cell):
        return list(assignments(cell.inputs))

    def leakage(self, cell, state, levels):
        sources = [f"v{pin.lower()} {pin.lower()} 0 {levels.vdd * state[pin]:.6g}" for pin in cell.inputs]
        output = cell.outputs[0]
        level = "high" if Function(cell.functions[output])(state) else "low"
        return _leakage_stimulus(sources, output, level, [])

    def when(self, cell, state):
        return " & ".join(pin if state[pin] else f"!{pin}" for pin in cell.inputs)

    def capacitance(self, cell, pin, levels, slew_ps, load_ff):
        arc = next(a for a in cell.arcs if a.related == pin)
        return self.edge(cell, arc, levels, slew_ps, load_ff)


class FlipFlopRising:
    """Rising-edge D flip-flop with an inverted output, pins CLK, D and QN."""

    name = "flip_flop_rising"
    clock = "CLK"
    data = "D"
    output = "QN"

    def build(self, name, ports, devices, spec):
        storage = spec.split("=", 1)[1].split(",") if spec.startswith("storage=") else []
        if len(storage) != 4:
            raise CellError(f"{name}: flip_flop_rising needs storage=MASTER,MASTER_BAR,SLAVE,SLAVE_BAR in the cell "
                            "list, the nodes that hold D, its inverse, the stored value and its inverse")
        for pin in ("CLK", "D", "QN"):
            if pin not in ports:
                raise CellError(f"{name}: flip_flop_rising needs port {pin}")
        arcs = [Arc("CLK", "QN", "rising_edge", "non_unate")]
        ff = {"variables": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "D"}
        return Cell(name, self, ports, ["CLK", "D"], ["QN"], {"QN": "IQN"}, arcs, devices, ff, "CLK", storage)

    def _timeline(self, levels, slew_ps, load_ff):
        ramp = levels.ramp(slew_ps)
        write_ramp = levels.ramp(levels.stimulus_slew_ps)
        write_window = settle_ps(write_ramp, load_ff)
        window = settle_ps(ramp, load_ff)
        setup = 150.0
        write = POWER_UP_PS + 50.0
        first = write + write_window + 2 * write_ramp + 50.0 + setup
        second = first + window + ramp + 50.0 + write_ramp + setup
        return ramp, write_ramp, write_window, window, write, first, second

    def edge(self, cell, arc, levels, slew_ps, load_ff):
        vdd = levels.vdd
        ramp, write_ramp, write_window, window, write, first, second = self._timeline(levels, slew_ps, load_ff)
        stop = second + window
        clock = pwl([
            (0, 0), (write, 0), (write + write_ramp, vdd),
            (write + write_window, vdd), (write + write_window + write_ramp, 0),
            (first, 0), (first + ramp, vdd), (first + window, vdd), (first + window + ramp, 0),
            (second, 0), (second + ramp, vdd), (stop, vdd)])
        data_rise = write + write_window + write_ramp + 50.0
        data_fall = first + window + ramp + 50.0
        data = pwl([(0, 0), (data_rise, 0), (data_rise + write_ramp, vdd),
                    (data_fall, vdd), (data_fall + write_ramp, 0), (stop, 0)])
        sources = [f"vclk clk 0 {clock}", f"vd d 0 {data}"]
        measures = _edge_measures(levels, "clk", "rise", "qn", "fall", first, window)
        measures += _edge_measures(levels, "clk", "rise", "qn", "rise", second, window)
        return Stimulus(sources, measures, list(EDGE_MEASURES),
                        {"level_fall": "high", "level_rise": "low"}, stop, window)

    # timing type, check and the value captured for the rise and the fall table
    constraint_arcs = [
        ("D", "setup_rising", "setup", {"rise_constraint": 1, "fall_constraint": 0}),
        ("D", "hold_rising", "hold", {"rise_constraint": 0, "fall_constraint": 1}),
    ]
    pulse_checks = {"rise_constraint": "high_pulse", "fall_constraint": "low_pulse"}

    def capacitance(self, cell, pin, levels, slew_ps, load_ff):
        vdd = levels.vdd
        ramp = levels.ramp(slew_ps)
        window = settle_ps(ramp, load_ff)
        start = first_event_ps(levels, load_ff)
        second = start + window
        stop = second + window
        toggle = pwl([(0, 0), (start, 0), (start + ramp, vdd), (second, vdd), (second + ramp, 0), (stop, 0)])
        other = "D" if pin == "CLK" else "CLK"
        sources = [f"v{pin.lower()} {pin.lower()} 0 {toggle}", f"v{other.lower()} {other.lower()} 0 0"]
        return Stimulus(sources, _input_measures(pin, start, second, window),
                        ["input_rise", "input_fall"], {}, stop, window)

    def constraint(self, cell, levels, check, captured, data_slew_ps, clock_slew_ps, load_ff, offset_ps,
                   reference=None):
        """One capture of `captured` on the tested rising clock edge after a clocked write of its inverse.

        setup moves the D edge to `offset_ps` before the clock edge, hold moves the D edge back to
        the old value `offset_ps` after it, and the pulse checks set the width of the clock's high
        or low pulse before the capture; all offsets run between 50% points."""
        if check not in CONSTRAINT_CHECKS:
            raise CellError(f"{cell.name}: unknown constraint check {check!r}")
        if captured not in (0, 1):
            raise CellError(f"{cell.name}: the captured value is {captured!r}, not 0 or 1")
        if (check == "reference") != (reference is None):
            raise CellError(f"{cell.name}: a {check} run needs {'no' if check == 'reference' else 'a'} reference")

        vdd = levels.vdd
        old = 1 - captured
        write_ramp = levels.ramp(levels.stimulus_slew_ps)
        data_ramp = levels.ramp(data_slew_ps)
        clock_ramp = levels.ramp(clock_slew_ps)
        ample = 150.0 + data_ramp + clock_ramp
        if check != "reference" and not -ample <= offset_ps <= ample:
            raise CellError(f"{cell.name}: {check} offset {offset_ps:.4g} ps lies outside the deck's "
                            f"+/-{ample:.4g} ps")
        if check in ("high_pulse", "low_pulse") and offset_ps <= 0:
            raise CellError(f"{cell.name}: a pulse of {offset_ps:.4g} ps is not a pulse")

        # write, then the tested edge
        write = POWER_UP_PS + 50.0
        write_end = write + settle_ps(write_ramp, load_ff) + write_ramp
        capture = write_end + 50.0 + ample + data_ramp + clock_ramp / 2
        tail = settle_ps(clock_ramp, load_ff)
        if check == "hold":
            tail += max(offset_ps, 0.0) + data_ramp
            if offset_ps - data_ramp / 2 < -ample + data_ramp / 2 + 10.0:
                raise CellError(f"{cell.name}: a hold offset of {offset_ps:.4g} ps leaves D no pulse to capture")
        elif check == "setup":
            tail += max(-offset_ps, 0.0) + data_ramp
        elif check == "high_pulse":
            tail += offset_ps + clock_ramp
        if reference is not None:
            tail = max(tail, 1.1 * reference.delay_ps + 2 * reference.transition_ps + 50.0)
        stop = capture + tail

        # clock
        if check == "low_pulse":
            fall = capture - offset_ps
            clock = [(0, 0)] + _ramp(write, write_ramp, 0, vdd) + _pulse(fall, offset_ps, clock_ramp, vdd, 0) \
                + [(stop, vdd)]
        else:
            clock = [(0, 0)] + _ramp(write, write_ramp, 0, vdd) + _ramp(write_end - write_ramp, write_ramp, vdd, 0)
            if check == "high_pulse":
                clock += _pulse(capture, offset_ps, clock_ramp, 0, vdd) + [(stop, 0)]
            else:
                clock += _ramp(capture - clock_ramp / 2, clock_ramp, 0, vdd) + [(stop, vdd)]

        # data
        if check == "setup":
            moved = capture - offset_ps
            data = [(0, vdd * old)] + _ramp(moved - data_ramp / 2, data_ramp, vdd * old, vdd * captured)
        elif check == "hold":
            arrive = capture - ample
            back = capture + offset_ps
            data = [(0, vdd * old)] + _ramp(arrive - data_ramp / 2, data_ramp, vdd * old, vdd * captured) \
                + _ramp(back - data_ramp / 2, data_ramp, vdd * captured, vdd * old)
        elif check == "low_pulse":
            data = [(0, vdd * old)] + _ramp(write + write_ramp + 50.0, write_ramp, vdd * old, vdd * captured)
        else:
            arrive = capture - ample
            data = [(0, vdd * old)] + _ramp(arrive - write_ramp / 2, write_ramp, vdd * old, vdd * captured)
        data.append((stop, data[-1][1]))
        sources = [f"vclk clk 0 {pwl(clock)}", f"vd d 0 {pwl(data)}"]

        # measures
        output = "fall" if captured else "rise"
        threshold = levels.delay
        before = (capture - offset_ps if check == "low_pulse" else capture) - clock_ramp / 2 - 1.0
        measures = [
            f".meas tran level_before find v(qn) at={before:.4f}p",
            f".meas tran delay trig v(clk) val={threshold:.6g} td={before:.4f}p rise=1 "
            f"targ v(qn) val={threshold:.6g} td={before:.4f}p {output}=1",
            f".meas tran level_end find v(qn) at={stop - 1.0:.4f}p",
        ]
        expected = ["level_before", "delay", "level_end"]
        if check == "reference":
            first, second = (levels.slew_low, levels.slew_high) if output == "rise" else (levels.slew_high, levels.slew_low)
            measures.append(f".meas tran transition trig v(qn) val={first:.6g} td={before:.4f}p {output}=1 "
                            f"targ v(qn) val={second:.6g} td={before:.4f}p {output}=1")
            expected.append("transition")
        elif check == "hold":
            settled = capture + 1.1 * reference.delay_ps + 2 * reference.transition_ps
            extreme = "max" if output == "fall" else "min"
            measures.append(f".meas tran excursion {extreme} v(qn) from={settled:.4f}p to={stop:.4f}p")
            expected.append("excursion")
        optional = [] if check == "reference" else ["delay"]
        levels_before = {"level_before": "low" if old else "high"}
        return Stimulus(sources, measures, expected, levels_before, stop, optional=optional)

    def leakage_states(self, cell):
        return list(assignments(["CLK", "D", "QN"]))

    def leakage(self, cell, state, levels):
        vdd = levels.vdd
        stored = 1 - state["QN"]
        held = state["D"] if not state["CLK"] else stored
        master, master_bar, slave, slave_bar = cell.storage
        levels_at = {master: held, master_bar: 1 - held, slave: stored, slave_bar: 1 - stored}
        initial = ".ic " + " ".join(f"v(xdut.{node.lower()})={vdd * level:.6g}" for node, level in levels_at.items())
        sources = [f"vclk clk 0 {vdd * state['CLK']:.6g}", f"vd d 0 {vdd * state['D']:.6g}"]
        return _leakage_stimulus(sources, "QN", "high" if state["QN"] else "low", [initial])

    def when(self, cell, state):
        return " & ".join(pin if state[pin] else f"!{pin}" for pin in ("CLK", "D", "QN"))


CLASSES = {kind.name: kind for kind in (Combinational(), FlipFlopRising())}


def read_cell_list(path):
    path = Path(path)
    if not path.is_file():
        raise CellError(f"{path}: no such cell list")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) not in (2, 3):
            raise CellError(f"{path}:{number}: expected 'CELL CLASS [OUTPUT=FUNCTION]', got {line!r}")
        if words[1] not in CLASSES:
            raise CellError(f"{path}:{number}: unknown cell class {words[1]!r}; known: {sorted(CLASSES)}")
        entries.append((words[0], words[1], words[2] if len(words) == 3 else ""))
    if not entries:
        raise CellError(f"{path}: the cell list is empty")
    names = [e[0] for e in entries]
    if len(set(names)) != len(names):
        raise CellError(f"{path}: a cell is listed twice")
    return entries


def build_cell(entry, flat):
    name, kind, spec = entry
    return CLASSES[kind].build(name, flat.ports, flat.devices, spec)
