from dataclasses import dataclass, field
from pathlib import Path

from vestat.decks import POWER_UP_PS
from vestat.errors import VestatError
from vestat.ngspice import BREAK_BEFORE_PS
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
    optional: list = None


CONSTRAINT_CHECKS = ("reference", "setup", "hold", "high_pulse", "low_pulse", "pulse_reference")
REFERENCE_CHECKS = ("reference", "pulse_reference")


DELAY_LIMIT = 0.10
# a clock-gate deck's clock has a last breakpoint this far before the stop time
STOP_BREAK_PS = BREAK_BEFORE_PS
EXCURSION_LIMIT = 0.10


@dataclass
class Reference:
    delay_ps: float
    transition_ps: float
    fall_delay_ps: float = None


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
    latch: dict = None
    statetable: dict = None
    attributes: dict = None
    pin_attributes: dict = None
    state_functions: tuple = ()
    test_cell: dict = None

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


def storage_nodes(kind, name, spec, count, form):
    storage = spec.split("=", 1)[1].split(",") if spec.startswith("storage=") else []
    if len(storage) != count:
        raise CellError(f"{name}: {kind} needs storage={form} in the cell list")
    return storage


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


# a weak output into a large load and a flip-flop's inner nodes still draw microamperes at the end
# of settle_ps, so an energy window lasts three times as long past its ramp
def energy_settle_ps(ramp_ps, load_ff):
    return ramp_ps + 3 * (100.0 + 20.0 * load_ff)


LEAK_WINDOW_PS = 20.0


def first_event_ps(levels, load_ff, settle=settle_ps):
    return POWER_UP_PS + settle(levels.ramp(levels.stimulus_slew_ps), load_ff)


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
    ]


def _energy_measures(levels, trigger, trigger_edge, output, output_edge, start, window):
    end = start + window
    return [
        f".meas tran level_{output_edge} find v({output}) at={start:.4f}p",
        f".meas tran final_{output_edge} avg v({output}) from={end - LEAK_WINDOW_PS:.4f}p to={end:.4f}p",
        f".meas tran supply_{output_edge} integ i(vdd) from={start:.4f}p to={end:.4f}p",
        f".meas tran leak_{output_edge} avg i(vdd) from={end - LEAK_WINDOW_PS:.4f}p to={end:.4f}p",
    ]


EDGE_MEASURES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "level_rise", "level_fall"]
ENERGY_MEASURES = ["level_rise", "level_fall", "final_rise", "final_fall", "supply_rise", "supply_fall",
                   "leak_rise", "leak_fall"]


def _toggle(levels, slew_ps, load_ff):
    """An input that rises and falls once, each edge with a settling window, for a capacitance run."""
    vdd = levels.vdd
    ramp = levels.ramp(slew_ps)
    window = settle_ps(ramp, load_ff)
    start = first_event_ps(levels, load_ff)
    second = start + window
    stop = second + window
    toggle = [(0, 0), (start, 0), (start + ramp, vdd), (second, vdd), (second + ramp, 0), (stop, 0)]
    return toggle, start, second, stop, window


def _input_measures(pin, start_rise, start_fall, window):
    node = pin.lower()
    return [
        f".meas tran input_rise integ i(v{node}) from={start_rise:.4f}p to={start_rise + window:.4f}p",
        f".meas tran input_fall integ i(v{node}) from={start_fall:.4f}p to={start_fall + window:.4f}p",
    ]


@dataclass
class LeakageState:
    """A held state: input levels, the output's level and the level of every storage node, with the
    nodes of the latch that holds it."""
    inputs: dict
    output: str
    level: int
    storage: dict = field(default_factory=dict)
    holding: tuple = ()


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

    def edge(self, cell, arc, levels, slew_ps, load_ff, energy=False):
        """Both edges of the related pin, each with a window for delay and transition or, with `energy`,
        a longer one for the supply charge."""
        settle, measure = (energy_settle_ps, _energy_measures) if energy else (settle_ps, _edge_measures)
        ramp = levels.ramp(slew_ps)
        window = settle(ramp, load_ff)
        start = first_event_ps(levels, load_ff, settle)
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
        measures = measure(levels, related, "rise", output, after_rise, start, window)
        measures += measure(levels, related, "fall", output, after_fall, second, window)
        expected = {"rise": "low", "fall": "high"}
        levels_before = {f"level_{edge}": expected[edge] for edge in ("rise", "fall")}
        if energy:
            return Stimulus(sources, measures, list(ENERGY_MEASURES), levels_before, stop, window)
        measures += _input_measures(arc.related, start, second, window)
        return Stimulus(sources, measures, EDGE_MEASURES + ["input_rise", "input_fall"], levels_before, stop, window)

    def leakage_states(self, cell):
        return list(assignments(cell.inputs))

    def leakage(self, cell, state):
        output = cell.outputs[0]
        return LeakageState({pin: state[pin] for pin in cell.inputs}, output,
                            int(Function(cell.functions[output])(state)))

    def when(self, cell, state):
        return " & ".join(pin if state[pin] else f"!{pin}" for pin in cell.inputs)

    def capacitance(self, cell, pin, levels, slew_ps, load_ff):
        arc = next(a for a in cell.arcs if a.related == pin)
        return self.edge(cell, arc, levels, slew_ps, load_ff)


class Clocked:
    """Shared by the flip-flops and latches. Their stimuli are written for an effective clock
    that captures (or opens) on its rise, and a cell clocked on the falling edge gets that
    waveform inverted on CLK."""

    clock = "CLK"
    data = "D"
    inverted_clock = False
    inverted_output = False
    static_inputs = {}
    capacitance_side = {}
    reference_at_data_slew = False

    def reference_point(self, check, captured, data_slew_ps, stimulus_slew_ps):
        """The check, captured value and data slew of the reference run that judges a point."""
        reference = self.reference_check(check)
        at_data_slew = reference == "reference" and self.reference_at_data_slew
        return reference, captured, data_slew_ps if at_data_slew else stimulus_slew_ps

    def variants(self, pin, level):
        """The side states of the other data inputs under which `pin` at `level` on the clock edge
        decides the stored value, each with the value it stores."""
        return [({}, level)]

    def statics(self, vdd, side=None, skip=()):
        levels = {**self.static_inputs, **(side or {})}
        return [f"v{pin.lower()} {pin.lower()} 0 {vdd * level:.6g}" for pin, level in levels.items()
                if pin not in skip]

    def clock_edge(self, edge):
        if not self.inverted_clock:
            return edge
        return "fall" if edge == "rise" else "rise"

    def clock_source(self, points, vdd):
        if self.inverted_clock:
            points = [(time_ps, vdd - volts) for time_ps, volts in points]
        return f"vclk clk 0 {pwl(points)}"

    def output_edge(self, captured):
        """The output's edge when the cell stores `captured` over its inverse."""
        return "fall" if bool(captured) == self.inverted_output else "rise"

    def stored(self, level, captured, vdd):
        return level > 0.9 * vdd if self.output_edge(captured) == "rise" else level < 0.1 * vdd

    def _check_ports(self, name, ports):
        for pin in (self.clock, self.data, self.output):
            if pin not in ports:
                raise CellError(f"{name}: {self.name} needs port {pin}")

    def _storage(self, name, spec, count, form):
        return storage_nodes(self.name, name, spec, count, form)

    def _timeline(self, levels, slew_ps, load_ff, energy=False):
        settle = energy_settle_ps if energy else settle_ps
        ramp = levels.ramp(slew_ps)
        write_ramp = levels.ramp(levels.stimulus_slew_ps)
        write_window = settle(write_ramp, load_ff)
        window = settle(ramp, load_ff)
        # the data's edge before a tested clock edge drives inner nodes alone, with no load
        setup = settle(write_ramp, 0.0) if energy else 150.0
        write = POWER_UP_PS + 50.0
        first = write + write_window + 2 * write_ramp + 50.0 + setup
        second = first + window + ramp + 50.0 + write_ramp + setup
        return ramp, write_ramp, write_window, window, write, first, second

    def clocked_edge(self, cell, levels, slew_ps, load_ff, energy=False):
        """A write of 0, then the tested clock edges storing a 1 and then a 0, each with a window for
        delay and transition or, with `energy`, a longer one for the supply charge."""
        vdd = levels.vdd
        ramp, write_ramp, write_window, window, write, first, second = self._timeline(levels, slew_ps, load_ff,
                                                                                      energy)
        stop = second + window
        clock = [
            (0, 0), (write, 0), (write + write_ramp, vdd),
            (write + write_window, vdd), (write + write_window + write_ramp, 0),
            (first, 0), (first + ramp, vdd), (first + window, vdd), (first + window + ramp, 0),
            (second, 0), (second + ramp, vdd), (stop, vdd)]
        data_rise = write + write_window + write_ramp + 50.0
        data_fall = first + window + ramp + 50.0
        data = pwl([(0, 0), (data_rise, 0), (data_rise + write_ramp, vdd),
                    (data_fall, vdd), (data_fall + write_ramp, 0), (stop, 0)])
        sources = [self.clock_source(clock, vdd), f"vd d 0 {data}"] + self.statics(vdd)
        output = self.output.lower()
        trigger = self.clock_edge("rise")
        one, zero = self.output_edge(1), self.output_edge(0)
        measure = _energy_measures if energy else _edge_measures
        measures = measure(levels, "clk", trigger, output, one, first, window)
        measures += measure(levels, "clk", trigger, output, zero, second, window)
        before = {"rise": "low", "fall": "high"}
        return Stimulus(sources, measures, list(ENERGY_MEASURES if energy else EDGE_MEASURES),
                        {f"level_{one}": before[one], f"level_{zero}": before[zero]}, stop, window)

    def capacitance(self, cell, pin, levels, slew_ps, load_ff):
        vdd = levels.vdd
        toggle, start, second, stop, window = _toggle(levels, slew_ps, load_ff)
        if pin == self.clock:
            sources = [f"vclk clk 0 {pwl(toggle)}", "vd d 0 0"]
        else:
            sources = [f"v{pin.lower()} {pin.lower()} 0 {pwl(toggle)}", f"vclk clk 0 {vdd * self.inverted_clock:.6g}"]
            if pin != self.data:
                sources.append("vd d 0 0")
        sources += self.statics(vdd, self.capacitance_side.get(pin), skip=(pin,))
        return Stimulus(sources, _input_measures(pin, start, second, window),
                        ["input_rise", "input_fall"], {}, stop, window)

    def when(self, cell, state):
        return " & ".join(pin if state[pin] else f"!{pin}" for pin in (self.clock, self.data, self.output))

    def _ramps(self, levels, data_slew_ps, clock_slew_ps):
        """The write, data and clock ramps of a constraint run and its ample setup or hold."""
        data_ramp = levels.ramp(data_slew_ps)
        clock_ramp = levels.ramp(clock_slew_ps)
        return levels.ramp(levels.stimulus_slew_ps), data_ramp, clock_ramp, 150.0 + data_ramp + clock_ramp

    def _constraint_times(self, cell, check, offset_ps, write_ramp, data_ramp, clock_ramp, load_ff, ample,
                          reference, pin="D"):
        """Start and end of the write, the tested edge and the end of a constraint run."""
        write = POWER_UP_PS + 50.0
        write_end = write + settle_ps(write_ramp, load_ff) + write_ramp
        capture = write_end + 50.0 + ample + data_ramp + clock_ramp / 2
        tail = settle_ps(clock_ramp, load_ff)
        if check == "hold":
            tail += max(offset_ps, 0.0) + data_ramp
            if offset_ps - data_ramp / 2 < -ample + data_ramp / 2 + 10.0:
                raise CellError(f"{cell.name}: a hold offset of {offset_ps:.4g} ps leaves {pin} no pulse to capture")
        elif check == "setup":
            tail += max(-offset_ps, 0.0) + data_ramp
        elif check == "high_pulse":
            tail += offset_ps + clock_ramp
        if reference is not None:
            tail = max(tail, 1.1 * reference.delay_ps + 2 * reference.transition_ps + 50.0)
        return write, write_end, capture, capture + tail

    def judged(self, check, captured):
        """The measures an outcome reads, and those of them a run may lack when the output never crosses."""
        return ["level_end", "delay"] + (["excursion"] if check == "hold" else []), ["delay"]

    def margin(self, check, captured, measures, reference, vdd):
        """Whether the run stored the wrong value, and the criterion's margin as a share of its limit."""
        if not self.stored(measures["level_end"], captured, vdd):
            return True, None
        delay = measures["delay"]
        if delay is None:
            return False, None
        delay *= 1e12
        limit = DELAY_LIMIT * reference.delay_ps
        if check != "hold":
            return False, (reference.delay_ps + limit - delay) / limit
        excursion = measures["excursion"]
        distance = excursion if self.output_edge(captured) == "fall" else vdd - excursion
        return False, min((limit - abs(delay - reference.delay_ps)) / limit,
                          (EXCURSION_LIMIT * vdd - distance) / (EXCURSION_LIMIT * vdd))

    def _checked(self, cell, check, captured, offset_ps, reference, ample):
        if check not in CONSTRAINT_CHECKS:
            raise CellError(f"{cell.name}: unknown constraint check {check!r}")
        if captured not in (0, 1):
            raise CellError(f"{cell.name}: the captured value is {captured!r}, not 0 or 1")
        if (check in REFERENCE_CHECKS) != (reference is None):
            raise CellError(f"{cell.name}: a {check} run needs {'no' if check in REFERENCE_CHECKS else 'a'} "
                            "reference")
        if check not in REFERENCE_CHECKS and not -ample <= offset_ps <= ample:
            raise CellError(f"{cell.name}: {check} offset {offset_ps:.4g} ps lies outside the deck's "
                            f"+/-{ample:.4g} ps")
        if check in ("high_pulse", "low_pulse") and offset_ps <= 0:
            raise CellError(f"{cell.name}: a pulse of {offset_ps:.4g} ps is not a pulse")
        if check not in self.checks:
            raise CellError(f"{cell.name}: {self.name} has no {check} check")


class FlipFlop(Clocked):
    """D flip-flop with an inverted output, pins CLK, D and QN."""

    output = "QN"
    inverted_output = True
    checks = ("reference", "setup", "hold", "high_pulse", "low_pulse")

    def __init__(self, name, falling):
        self.name = name
        self.inverted_clock = falling
        edge = "falling" if falling else "rising"
        self.edge_type = f"{edge}_edge"
        self.clocked_on = "!CLK" if falling else "CLK"
        # timing type, check and the value captured for the rise and the fall table
        self.constraint_arcs = [
            ("D", f"setup_{edge}", "setup", {"rise_constraint": 1, "fall_constraint": 0}),
            ("D", f"hold_{edge}", "hold", {"rise_constraint": 0, "fall_constraint": 1}),
        ]
        # the checks name the effective clock's pulses, the tables CLK's own
        if falling:
            self.pulse_checks = {"rise_constraint": "low_pulse", "fall_constraint": "high_pulse"}
        else:
            self.pulse_checks = {"rise_constraint": "high_pulse", "fall_constraint": "low_pulse"}

    def build(self, name, ports, devices, spec):
        storage = self._storage(name, spec, 4, "MASTER,MASTER_BAR,SLAVE,SLAVE_BAR, the nodes that hold D, "
                                "its inverse, the stored value and its inverse")
        self._check_ports(name, ports)
        arcs = [Arc("CLK", "QN", self.edge_type, "non_unate")]
        ff = {"variables": ("IQ", "IQN"), "clocked_on": self.clocked_on, "next_state": "D"}
        return Cell(name, self, ports, ["CLK", "D"], ["QN"], {"QN": "IQN"}, arcs, devices, ff, "CLK", storage)

    def edge(self, cell, arc, levels, slew_ps, load_ff, energy=False):
        return self.clocked_edge(cell, levels, slew_ps, load_ff, energy)

    def reference_check(self, check):
        return "reference"

    def constraint(self, cell, levels, check, captured, data_slew_ps, clock_slew_ps, load_ff, offset_ps,
                   reference=None, pin="D", side=None, level=None):
        """One capture of `captured` on the tested clock edge after a clocked write of its inverse.

        `pin` moves between the inverse of `level` and `level`, its level on the clock edge, while
        the other data inputs stay at `side`; for D alone `level` is the captured value. setup moves
        the pin's edge to `offset_ps` before the clock edge, hold moves it back `offset_ps` after it,
        and the pulse checks set the width of the effective clock's high or low pulse before the
        capture; all offsets run between 50% points."""
        vdd = levels.vdd
        level = captured if level is None else level
        old = 1 - level
        write_ramp, data_ramp, clock_ramp, ample = self._ramps(levels, data_slew_ps, clock_slew_ps)
        self._checked(cell, check, captured, offset_ps, reference, ample)

        # write, then the tested edge
        write, write_end, capture, stop = self._constraint_times(cell, check, offset_ps, write_ramp, data_ramp,
                                                                 clock_ramp, load_ff, ample, reference, pin)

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
            data = [(0, vdd * old)] + _ramp(moved - data_ramp / 2, data_ramp, vdd * old, vdd * level)
        elif check == "hold":
            arrive = capture - ample
            back = capture + offset_ps
            data = [(0, vdd * old)] + _ramp(arrive - data_ramp / 2, data_ramp, vdd * old, vdd * level) \
                + _ramp(back - data_ramp / 2, data_ramp, vdd * level, vdd * old)
        elif check == "low_pulse":
            data = [(0, vdd * old)] + _ramp(write + write_ramp + 50.0, write_ramp, vdd * old, vdd * level)
        else:
            arrive = capture - ample
            data = [(0, vdd * old)] + _ramp(arrive - write_ramp / 2, write_ramp, vdd * old, vdd * level)
        data.append((stop, data[-1][1]))
        sources = [self.clock_source(clock, vdd), f"v{pin.lower()} {pin.lower()} 0 {pwl(data)}"]
        if pin != self.data:
            sources.append(f"vd d 0 {vdd * (side or {})[self.data]:.6g}")
        sources += self.statics(vdd, side, skip=(pin, self.data))

        # measures
        output = self.output_edge(captured)
        before = (capture - offset_ps if check == "low_pulse" else capture) - clock_ramp / 2 - 1.0
        measures = _capture_measures(levels, "clk", self.clock_edge("rise"), "qn", output, before, stop)
        return _capture_stimulus(levels, sources, measures, check, "qn", output, before, capture, stop, reference)

    def leakage_states(self, cell):
        return list(assignments(["CLK", "D", "QN"]))

    def leakage(self, cell, state):
        stored = 1 - state["QN"]
        open_master = state["CLK"] == self.inverted_clock
        held = state["D"] if open_master else stored
        master, master_bar, slave, slave_bar = cell.storage
        storage = {master: held, master_bar: 1 - held, slave: stored, slave_bar: 1 - stored}
        holding = (slave, slave_bar) if open_master else (master, master_bar)
        return LeakageState({"CLK": state["CLK"], "D": state["D"]}, "QN", state["QN"], storage, holding)


class ScanFlipFlop(FlipFlop):
    """Scan D flip-flop with an inverted output, pins CLK, D, SE, SI and QN; SE high selects SI."""

    static_inputs = {"SE": 0, "SI": 0}
    # SI is measured selected, where its transmission path adds to the gate charge
    capacitance_side = {"SI": {"SE": 1}}
    next_state = "(D & !SE) | (SI & SE)"

    def __init__(self, name):
        super().__init__(name, False)
        # the tables give the constrained pin's level on the clock edge
        self.constraint_arcs = [
            (pin, f"{check}_rising", check, levels)
            for pin in ("D", "SE", "SI")
            for check, levels in (("setup", {"rise_constraint": 1, "fall_constraint": 0}),
                                  ("hold", {"rise_constraint": 0, "fall_constraint": 1}))]

    def variants(self, pin, level):
        # the data input that is not selected holds the old value, so that a leak through it
        # opposes the capture; SE is judged under both states in which D and SI differ
        if pin == "SE":
            sides = [{"D": 0, "SI": 1}, {"D": 1, "SI": 0}]
        elif pin == "D":
            sides = [{"SE": 0, "SI": 1 - level}]
        elif pin == "SI":
            sides = [{"SE": 1, "D": 1 - level}]
        else:
            raise CellError(f"{self.name} has no constrained pin {pin}")
        function = Function(self.next_state)
        return [(side, int(function({**side, pin: level}))) for side in sides]

    def build(self, name, ports, devices, spec):
        storage = self._storage(name, spec, 4, "MASTER,MASTER_BAR,SLAVE,SLAVE_BAR, the nodes that hold the "
                                "selected input, its inverse, the stored value and its inverse")
        for pin in ("CLK", "D", "SE", "SI", "QN"):
            if pin not in ports:
                raise CellError(f"{name}: {self.name} needs port {pin}")
        arcs = [Arc("CLK", "QN", self.edge_type, "non_unate")]
        ff = {"variables": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": self.next_state}
        test_cell = {
            "ff": {"variables": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "D"},
            "pins": [("CLK", "input", None), ("D", "input", None), ("SE", "input", "test_scan_enable"),
                     ("SI", "input", "test_scan_in"), ("QN", "output", "test_scan_out_inverted")],
            "functions": {"QN": "IQN"},
        }
        return Cell(name, self, ports, ["CLK", "D", "SE", "SI"], ["QN"], {"QN": "IQN"}, arcs, devices, ff, "CLK",
                    storage, test_cell=test_cell)

    def leakage_states(self, cell):
        return list(assignments(["CLK", "D", "SE", "SI", "QN"]))

    def leakage(self, cell, state):
        stored = 1 - state["QN"]
        held = (state["SI"] if state["SE"] else state["D"]) if not state["CLK"] else stored
        master, master_bar, slave, slave_bar = cell.storage
        storage = {master: held, master_bar: 1 - held, slave: stored, slave_bar: 1 - stored}
        holding = (master, master_bar) if state["CLK"] else (slave, slave_bar)
        inputs = {pin: state[pin] for pin in ("CLK", "D", "SE", "SI")}
        return LeakageState(inputs, "QN", state["QN"], storage, holding)

    def when(self, cell, state):
        return " & ".join(pin if state[pin] else f"!{pin}" for pin in ("CLK", "D", "SE", "SI", "QN"))


class ClockGate:
    """Integrated clock gate, pins CLK, ENA, SE and GCLK: a latch open while CLK is low holds
    ENA | SE, and GCLK is CLK & IQ."""

    name = "clock_gate"
    clock = "CLK"
    output = "GCLK"
    checks = ("reference", "setup", "hold")
    # full clock cycles before the tested edge, each capturing the inverse of the tested level; one
    # cycle left the setup 0.078 ps short of two, and two came within 0.04 ps of three
    prior_cycles = 2
    pulse_checks = {}
    # GCLK's bump in a passing run of a closed gate does not track the latch's metastable point, so these
    # (check, captured) pairs take each device's sigma from verdicts alone
    verdict_checks = (("setup", 0), ("hold", 0))
    statetable = {"inputs": ("CLK", "ENA", "SE"), "internal": ("IQ",),
                  "rows": ("L L L : - : L", "L L H : - : H", "L H L : - : H", "L H H : - : H", "H - - : - : N")}
    # the tables give the constrained pin's level on the clock edge, high enabling the clock
    constraint_arcs = [
        (pin, f"{check}_rising", check, levels)
        for pin in ("ENA", "SE")
        for check, levels in (("setup", {"rise_constraint": 1, "fall_constraint": 0}),
                              ("hold", {"rise_constraint": 0, "fall_constraint": 1}))]

    def variants(self, pin, level):
        if pin not in ("ENA", "SE"):
            raise CellError(f"{self.name} has no constrained pin {pin}")
        return [({"SE" if pin == "ENA" else "ENA": 0}, level)]

    def build(self, name, ports, devices, spec):
        storage = storage_nodes(self.name, name, spec, 2, "STORED,STORED_BAR, the latch node that holds ENA | SE "
                                   "and its inverse")
        for pin in ("CLK", "ENA", "SE", "GCLK"):
            if pin not in ports:
                raise CellError(f"{name}: {self.name} needs port {pin}")
        arcs = [Arc("CLK", "GCLK", "combinational", "positive_unate", {"ENA": 1, "SE": 0})]
        attributes = {"clock_gating_integrated_cell": "latch_posedge_precontrol"}
        pin_attributes = {"CLK": {"clock_gate_clock_pin": "true"}, "ENA": {"clock_gate_enable_pin": "true"},
                          "SE": {"clock_gate_test_pin": "true"}, "GCLK": {"clock_gate_out_pin": "true"}}
        return Cell(name, self, ports, ["CLK", "ENA", "SE"], ["GCLK"], {"GCLK": "CLK & IQ"}, arcs, devices,
                    clock="CLK", storage=storage, statetable=dict(self.statetable), attributes=attributes,
                    pin_attributes=pin_attributes, state_functions=("GCLK",))

    def edge(self, cell, arc, levels, slew_ps, load_ff, energy=False):
        return Combinational().edge(cell, arc, levels, slew_ps, load_ff, energy)

    def capacitance(self, cell, pin, levels, slew_ps, load_ff):
        # CLK is measured with the gate enabled, so that GCLK follows it
        side = {"CLK": 0, "ENA": 1 if pin == "CLK" else 0, "SE": 0}
        vdd = levels.vdd
        toggle, start, second, stop, window = _toggle(levels, slew_ps, load_ff)
        sources = [f"v{name.lower()} {name.lower()} 0 {pwl(toggle) if name == pin else f'{vdd * level:.6g}'}"
                   for name, level in side.items()]
        return Stimulus(sources, _input_measures(pin, start, second, window), ["input_rise", "input_fall"], {},
                        stop, window)

    def leakage_states(self, cell):
        return [state for state in assignments(["CLK", "ENA", "SE", "GCLK"]) if state["CLK"] or not state["GCLK"]]

    def leakage(self, cell, state):
        # with CLK low the open latch follows ENA | SE, and with CLK high GCLK shows what it holds
        stored, stored_bar = cell.storage
        held = state["GCLK"] if state["CLK"] else int(state["ENA"] or state["SE"])
        holding = (stored, stored_bar) if state["CLK"] else ()
        inputs = {pin: state[pin] for pin in ("CLK", "ENA", "SE")}
        return LeakageState(inputs, "GCLK", state["GCLK"], {stored: held, stored_bar: 1 - held}, holding)

    def when(self, cell, state):
        return " & ".join(pin if state[pin] else f"!{pin}" for pin in ("CLK", "ENA", "SE", "GCLK"))

    def stored(self, level, captured, vdd):
        return level > 0.9 * vdd if captured else level < 0.1 * vdd

    def reference_point(self, check, captured, data_slew_ps, stimulus_slew_ps):
        return "reference", 1, stimulus_slew_ps

    def judged(self, check, captured):
        if check == "reference":
            return ["level_end", "delay", "transition", "fall_delay"], []
        if check == "hold" and captured:
            return ["level_end", "delay", "fall_delay", "dip"], ["delay", "fall_delay"]
        if captured:
            return ["level_end", "delay"], ["delay"]
        return ["level_end", "peak"], []

    def margin(self, check, captured, measures, reference, vdd):
        if not self.stored(measures["level_end"], captured, vdd):
            return True, None
        glitch = EXCURSION_LIMIT * vdd
        if not captured:
            return False, (glitch - measures["peak"]) / glitch
        if measures["delay"] is None:
            return False, None
        delay = measures["delay"] * 1e12
        limit = DELAY_LIMIT * reference.delay_ps
        if check == "setup":
            return False, (reference.delay_ps + limit - delay) / limit
        if measures["fall_delay"] is None:
            return False, None
        fall = measures["fall_delay"] * 1e12
        fall_limit = DELAY_LIMIT * reference.fall_delay_ps
        return False, min((limit - abs(delay - reference.delay_ps)) / limit,
                          (fall_limit - abs(fall - reference.fall_delay_ps)) / fall_limit,
                          (glitch - (vdd - measures["dip"])) / glitch)

    def constraint(self, cell, levels, check, captured, data_slew_ps, clock_slew_ps, load_ff, offset_ps,
                   reference=None, pin="ENA", side=None, level=None):
        """One rising edge of CLK with `pin` moving to `level`, its level on that edge, and the other
        enable at `side`.

        setup moves the pin's edge to `offset_ps` before the clock edge, and hold moves it back
        `offset_ps` after it. A run that keeps the gate closed (`captured` 0) ends with CLK high and
        judges GCLK's peak. An enabling setup judges GCLK's rise. The disabling hold and the reference
        pulse CLK, and judge both of GCLK's edges and its dip in between."""
        vdd = levels.vdd
        level = captured if level is None else level
        old = 1 - level
        data_ramp = levels.ramp(data_slew_ps)
        clock_ramp = levels.ramp(clock_slew_ps)
        write_ramp = levels.ramp(levels.stimulus_slew_ps)
        ample = 150.0 + data_ramp + clock_ramp
        if check not in self.checks:
            raise CellError(f"{cell.name}: {self.name} has no {check} check")
        if captured not in (0, 1) or level not in (0, 1):
            raise CellError(f"{cell.name}: the captured value {captured!r} and level {level!r} are not 0 or 1")
        if (check == "reference") != (reference is None):
            raise CellError(f"{cell.name}: a {check} run needs {'no' if check == 'reference' else 'a'} reference")
        if check == "reference":
            offset_ps = ample
        elif not -ample <= offset_ps <= ample:
            raise CellError(f"{cell.name}: {check} offset {offset_ps:.4g} ps lies outside the deck's "
                            f"+/-{ample:.4g} ps")
        if check == "hold" and offset_ps - data_ramp / 2 < -ample + data_ramp / 2 + 10.0:
            raise CellError(f"{cell.name}: a hold offset of {offset_ps:.4g} ps leaves {pin} no pulse")
        if not (isinstance(self.prior_cycles, int) and self.prior_cycles >= 1):
            raise CellError(f"{cell.name}: a clock-gate deck needs at least one clock cycle before the tested "
                            f"edge, not {self.prior_cycles!r}")

        # timeline
        settle = settle_ps(write_ramp, load_ff)
        cycle = 2 * (write_ramp + settle)
        first = POWER_UP_PS + 50.0
        capture = first + self.prior_cycles * cycle + settle + ample + data_ramp + clock_ramp / 2
        pulsed = check == "reference" or (check == "hold" and captured)
        fall = capture + ample + data_ramp + clock_ramp / 2 + 50.0
        if pulsed:
            stop = fall + settle_ps(clock_ramp, load_ff)
        else:
            stop = capture + settle_ps(clock_ramp, load_ff) + data_ramp + abs(offset_ps)
            if reference is not None:
                stop = max(stop, capture + 1.1 * reference.delay_ps + 2 * reference.transition_ps + 50.0)

        # prior cycles, then the tested edge
        clock = [(0, 0)]
        for k in range(self.prior_cycles):
            rise = first + k * cycle
            clock += _ramp(rise, write_ramp, 0, vdd) + _ramp(rise + write_ramp + settle, write_ramp, vdd, 0)
        clock += _ramp(capture - clock_ramp / 2, clock_ramp, 0, vdd)
        if pulsed:
            clock += _ramp(fall - clock_ramp / 2, clock_ramp, vdd, 0)

        # cut ngspice's last step onto the stop time with a breakpoint. Whole 1 ps steps from the
        # enable's last edge fell 1.3e-22 s short of the stop, and the step that followed was too
        # small for the settled latch node
        clock += [(stop - STOP_BREAK_PS, clock[-1][1]), (stop, clock[-1][1])]

        # enable
        if check == "reference":
            arrive = capture - ample
            data = [(0, vdd * old)] + _ramp(arrive - data_ramp / 2, data_ramp, vdd * old, vdd * level)
        elif check == "setup":
            moved = capture - offset_ps
            data = [(0, vdd * old)] + _ramp(moved - data_ramp / 2, data_ramp, vdd * old, vdd * level)
        else:
            arrive = capture - ample
            back = capture + offset_ps
            data = [(0, vdd * old)] + _ramp(arrive - data_ramp / 2, data_ramp, vdd * old, vdd * level) \
                + _ramp(back - data_ramp / 2, data_ramp, vdd * level, vdd * old)
        data.append((stop, data[-1][1]))
        other = "SE" if pin == "ENA" else "ENA"
        sources = [f"vclk clk 0 {pwl(clock)}", f"v{pin.lower()} {pin.lower()} 0 {pwl(data)}",
                   f"v{other.lower()} {other.lower()} 0 {vdd * (side or {}).get(other, 0):.6g}"]

        # measures
        before = capture - clock_ramp / 2 - 1.0
        threshold = levels.delay
        measures = [f".meas tran level_before find v(gclk) at={before:.4f}p"]
        if captured:
            measures.append(f".meas tran delay trig v(clk) val={threshold:.6g} td={before:.4f}p rise=1 "
                            f"targ v(gclk) val={threshold:.6g} td={before:.4f}p rise=1")
        else:
            measures.append(f".meas tran peak max v(gclk) from={before:.4f}p to={stop - 1.0:.4f}p")
        if pulsed:
            open_end = fall - clock_ramp / 2 - 1.0
            measures += [f".meas tran level_end find v(gclk) at={open_end:.4f}p",
                         f".meas tran fall_delay trig v(clk) val={threshold:.6g} td={open_end:.4f}p fall=1 "
                         f"targ v(gclk) val={threshold:.6g} td={open_end:.4f}p fall=1"]
        else:
            measures.append(f".meas tran level_end find v(gclk) at={stop - 1.0:.4f}p")
        expected, optional = self.judged(check, captured)
        if check == "reference":
            measures.append(_transition_measure(levels, "gclk", "rise", before))
        elif pulsed:
            settled = capture + 1.1 * reference.delay_ps + 2 * reference.transition_ps
            measures.append(f".meas tran dip min v(gclk) from={settled:.4f}p to={open_end:.4f}p")
        return Stimulus(sources, measures, ["level_before"] + expected, {"level_before": "low"}, stop,
                        optional=optional)


class Latch(Clocked):
    """D latch with a true output, pins CLK, D and Q, transparent while the effective clock is high."""

    output = "Q"
    checks = ("reference", "pulse_reference", "setup", "hold", "high_pulse")
    # a latch's data-to-output reference runs at the point's own data slew
    reference_at_data_slew = True

    def __init__(self, name, low_enable):
        self.name = name
        self.inverted_clock = low_enable
        self.open_level = 0 if low_enable else 1
        self.enable = "!CLK" if low_enable else "CLK"
        self.edge_type = "falling_edge" if low_enable else "rising_edge"
        # setup and hold run against the closing edge
        closing = "rising" if low_enable else "falling"
        self.constraint_arcs = [
            ("D", f"setup_{closing}", "setup", {"rise_constraint": 1, "fall_constraint": 0}),
            ("D", f"hold_{closing}", "hold", {"rise_constraint": 0, "fall_constraint": 1}),
        ]
        self.pulse_checks = {("fall_constraint" if low_enable else "rise_constraint"): "high_pulse"}
        # full clock cycles on the old value before a setup or hold edge; the pulse-width deck's write is one
        self.prior_cycles = 1

    def build(self, name, ports, devices, spec):
        storage = self._storage(name, spec, 2, "STORED,STORED_BAR, the nodes that hold the stored value and "
                                "its inverse")
        self._check_ports(name, ports)
        arcs = [Arc("CLK", "Q", self.edge_type, "non_unate"),
                Arc("D", "Q", "combinational", "positive_unate", {"CLK": self.open_level})]
        latch = {"variables": ("IQ", "IQN"), "enable": self.enable, "data_in": "D"}
        return Cell(name, self, ports, ["CLK", "D"], ["Q"], {"Q": "IQ"}, arcs, devices, None, "CLK", storage,
                    latch=latch)

    def edge(self, cell, arc, levels, slew_ps, load_ff, energy=False):
        if arc.timing_type == "combinational":
            return Combinational().edge(cell, arc, levels, slew_ps, load_ff, energy)
        return self.clocked_edge(cell, levels, slew_ps, load_ff, energy)

    def reference_check(self, check):
        return "pulse_reference" if check == "high_pulse" else "reference"

    def constraint(self, cell, levels, check, captured, data_slew_ps, clock_slew_ps, load_ff, offset_ps,
                   reference=None):
        """One closing edge after prior clock cycles that stored the inverse of `captured` and a last
        opening on it, or one enabling pulse of a closed latch.

        setup moves the D edge to `offset_ps` before the closing edge and measures the data-to-output
        delay; hold brings D back to the old value `offset_ps` after it; high_pulse opens the latch
        for `offset_ps` with D set long before and measures the clock-to-output delay. The
        reference runs are a setup with ample time and a pulse that stays open."""
        vdd = levels.vdd
        old = 1 - captured
        write_ramp, data_ramp, clock_ramp, ample = self._ramps(levels, data_slew_ps, clock_slew_ps)
        self._checked(cell, check, captured, offset_ps, reference, ample)
        if check == "reference":
            check, offset_ps = "setup", ample

        # open the latch on the old value, then the tested edge
        write, written, capture, stop = self._constraint_times(cell, check, offset_ps, write_ramp, data_ramp,
                                                               clock_ramp, load_ff, ample, reference)
        pulsed = check in ("high_pulse", "pulse_reference")
        if not pulsed and not (isinstance(self.prior_cycles, int) and self.prior_cycles >= 1):
            raise CellError(f"{cell.name}: a latch deck needs at least one clock cycle before the tested "
                            f"edge, not {self.prior_cycles!r}")

        # prior cycles that close the latch on the old value, each as long as the write
        cycle = 2 * (written - write)
        shift = 0.0 if pulsed else self.prior_cycles * cycle
        capture, stop = capture + shift, stop + shift

        # clock
        clock = [(0, 0)]
        for k in range(0 if pulsed else self.prior_cycles):
            clock += _ramp(write + k * cycle, write_ramp, 0, vdd) + _ramp(written + k * cycle, write_ramp, vdd, 0)
        clock += _ramp(write + shift, write_ramp, 0, vdd)
        if pulsed:
            clock += _ramp(written, write_ramp, vdd, 0)
            if check == "high_pulse":
                clock += _pulse(capture, offset_ps, clock_ramp, 0, vdd) + [(stop, 0)]
            else:
                clock += _ramp(capture - clock_ramp / 2, clock_ramp, 0, vdd) + [(stop, vdd)]
        else:
            clock += _ramp(capture - clock_ramp / 2, clock_ramp, vdd, 0) + [(stop, 0)]

        # data
        if check == "setup":
            edge = capture - offset_ps
        elif check == "hold":
            edge = capture - ample
        else:
            edge = written + write_ramp + 50.0 + data_ramp / 2
        data = [(0, vdd * old)] + _ramp(edge - data_ramp / 2, data_ramp, vdd * old, vdd * captured)
        if check == "hold":
            data += _ramp(capture + offset_ps - data_ramp / 2, data_ramp, vdd * captured, vdd * old)
        data.append((stop, data[-1][1]))
        sources = [self.clock_source(clock, vdd), f"vd d 0 {pwl(data)}"]

        # measures
        output = self.output_edge(captured)
        if check in ("high_pulse", "pulse_reference"):
            before = capture - clock_ramp / 2 - 1.0
            measures = _capture_measures(levels, "clk", self.clock_edge("rise"), "q", output, before, stop)
        else:
            before = edge - data_ramp / 2 - 1.0
            data_edge = "rise" if captured else "fall"
            measures = _capture_measures(levels, "d", data_edge, "q", output, before, stop)
        return _capture_stimulus(levels, sources, measures, check, "q", output, before, edge, stop, reference)

    def leakage_states(self, cell):
        return [state for state in assignments(["CLK", "D", "Q"])
                if state["CLK"] != self.open_level or state["Q"] == state["D"]]

    def leakage(self, cell, state):
        stored, stored_bar = cell.storage
        holding = (stored, stored_bar) if state["CLK"] != self.open_level else ()
        return LeakageState({"CLK": state["CLK"], "D": state["D"]}, "Q", state["Q"],
                            {stored: state["Q"], stored_bar: 1 - state["Q"]}, holding)


def _capture_stimulus(levels, sources, measures, check, node, output, before, edge, stop, reference):
    """A constraint run's stimulus: a reference run also measures the transition, and a hold run
    the output's excursion from the settling of the edge at `edge` to the end."""
    expected = ["level_before", "delay", "level_end"]
    if reference is None:
        measures.append(_transition_measure(levels, node, output, before))
        expected.append("transition")
    elif check == "hold":
        settled = edge + 1.1 * reference.delay_ps + 2 * reference.transition_ps
        measures.append(_excursion_measure(node, output, settled, stop))
        expected.append("excursion")
    optional = [] if reference is None else ["delay"]
    levels_before = {"level_before": "high" if output == "fall" else "low"}
    return Stimulus(sources, measures, expected, levels_before, stop, optional=optional)


def _capture_measures(levels, trigger, trigger_edge, node, output, before, stop):
    threshold = levels.delay
    return [
        f".meas tran level_before find v({node}) at={before:.4f}p",
        f".meas tran delay trig v({trigger}) val={threshold:.6g} td={before:.4f}p {trigger_edge}=1 "
        f"targ v({node}) val={threshold:.6g} td={before:.4f}p {output}=1",
        f".meas tran level_end find v({node}) at={stop - 1.0:.4f}p",
    ]


def _transition_measure(levels, node, output, before):
    first, second = (levels.slew_low, levels.slew_high) if output == "rise" else (levels.slew_high, levels.slew_low)
    return (f".meas tran transition trig v({node}) val={first:.6g} td={before:.4f}p {output}=1 "
            f"targ v({node}) val={second:.6g} td={before:.4f}p {output}=1")


def _excursion_measure(node, output, settled, stop):
    extreme = "max" if output == "fall" else "min"
    return f".meas tran excursion {extreme} v({node}) from={settled:.4f}p to={stop:.4f}p"


CLASSES = {kind.name: kind for kind in (
    Combinational(), FlipFlop("flip_flop_rising", False), FlipFlop("flip_flop_falling", True),
    ScanFlipFlop("scan_flip_flop_rising"), Latch("latch_high", False), Latch("latch_low", True), ClockGate())}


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


def listed_entries(cell_lists, only=None):
    """The entries of the cell list files, or those of the cells named in `only`."""
    entries = [entry for path in cell_lists for entry in read_cell_list(path)]
    if only:
        entries = [entry for entry in entries if entry[0] in only]
        if not entries:
            raise CellError(f"none of {only} is in the cell lists")
    return entries


def build_cell(entry, flat):
    name, kind, spec = entry
    return CLASSES[kind].build(name, flat.ports, flat.devices, spec)
