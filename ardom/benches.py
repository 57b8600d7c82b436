"""ARDOM's own measurements of the gates, on the netlists that signoff extract wrote."""

import bisect
import csv
import math
import os
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import characterize, spice
from .liberty import Corner

CORNERS = {**characterize.CORNERS, "ff_hot": Corner("ff_hot", "ff", 1.32, 125)}

RAMP_PS = 50
INTO_EVALUATION_PS = 200
PERIOD_NS = 2.0
LOAD_FF = 5
STEP_PS = 2                  # edges of 30 to 50 ps read 2.5 ps slow at a 10 ps step
PRECHARGED_D = 0.9
PRECHARGED_X = 0.1
BUSY_GATES = 15              # with the gate measured, 16 on one bias cell
WARM_CYCLES = 2              # after a start at the settled busy VREF
SETTLE_CYCLES = 40           # at ff_hot VREF falls for about 24 cycles before it settles
SETTLE_STEP_PS = 20
SETTLED_VREF = 0.01          # lowest VREF of a cycle against four cycles earlier
BUSY_VREF = 0.02             # lowest VREF before a measured cycle against the settled one
UNA_PULSE_PS = 250           # between the 50% points
UNA_EDGE_PS = 20
UNA_TOLERANCE_V = 0.005
UNA_LOW_FRACTION = 0.05      # the search's lower bound, as a fraction of VDD
HOLD_NS = 100
TRAIN_READS = 8
TRAIN_SETTLED = 0.01         # a read within this of the one before has settled
BUSY_TRAIN_STEP_PS = 5       # 56 cycles at 2 ps take two minutes; at tt 5 ps reads 0.2 ps slower
LONG_HIGH_NS = 4             # the diode-footed gate takes about 1 ns at tt and 2 ns at ss
STATIC_PERIOD_NS = 6
RECORD = "train.txt"
HALF_RAMP_NS = RAMP_PS * 5e-4
FALL_NS = PERIOD_NS / 2 + HALF_RAMP_NS      # CLK's falling 50% point after its rise starts
BUSY_READS = 64
UNA_STEP_PS = 10
SETTLED = 0.02               # the standby current's last two tenths of a run may differ by this


class MeasureError(RuntimeError):
    pass


@dataclass(frozen=True)
class Busy:
    """The low-swing gate's VREF with 15 more gates reading every cycle, once settled."""
    start: float        # at the end of a precharge, in V
    floor: float        # lowest over a cycle, in V


@dataclass(frozen=True)
class Gate:
    cell: str
    netlist: Path
    inputs: tuple
    clock: str = "CLK"          # None for a static gate
    dynamic: str = "d"          # None for a static gate
    bias: Path = None           # the keeper bias cell's netlist, for the low-swing gate
    includes: tuple = ()        # netlists the gate's own netlist needs
    wrapper: str = ""           # a subcircuit that builds the gate from the included cells
    standby_us: float = 10      # long enough for the standby current to settle

    @property
    def style(self):
        return self.cell.split("_")[2]


def domino(cell, netlist, fan_in=16, bias=None, standby_us=10):
    return Gate(cell, Path(netlist), tuple(f"A{i}" for i in range(fan_in)), bias=Path(bias) if bias else None,
                standby_us=standby_us)


KIT_TREE = "kit_or16_tree"


def kit_tree(folder):
    """Four sg13g2_nor4_1 and one sg13g2_nand4_1, as the static OR16 of the kit's cells."""
    inputs = tuple(f"A{i}" for i in range(16))
    lines = [f".subckt {KIT_TREE} {' '.join(inputs)} X VDD VSS"]
    for group in range(4):
        pins = " ".join(inputs[4 * group:4 * group + 4])
        lines.append(f"Xnor{group} n{group} {pins} VDD VSS sg13g2_nor4_1")
    lines += ["Xnand X n0 n1 n2 n3 VDD VSS sg13g2_nand4_1", ".ends"]
    folder = Path(folder)
    return Gate(KIT_TREE, folder / "sg13g2_nand4_1.spice", inputs, clock=None, dynamic=None,
                includes=(folder / "sg13g2_nor4_1.spice",), wrapper="\n".join(lines))


# deck text

def _ns(value):
    return f"{value:.6g}n"


def _ramp(start_ns, level, stop_ns=None, edge_ps=RAMP_PS):
    """PWL points of a pulse from 0 to LEVEL starting at START_NS, back to 0 at STOP_NS."""
    edge = edge_ps * 1e-3
    points = ["0 0", f"{_ns(start_ns)} 0", f"{_ns(start_ns + edge)} {level:.6g}"]
    if stop_ns is not None:
        points += [f"{_ns(stop_ns)} {level:.6g}", f"{_ns(stop_ns + edge)} 0"]
    return f"pwl({' '.join(points)})"


def _clock(vdd, held=False, start=1.0, high=PERIOD_NS / 2, period=PERIOD_NS):
    """Low until START, then cycles of PERIOD with CLK high for HIGH, or held high from START."""
    if held:
        return _ramp(start, vdd)
    flat = high - RAMP_PS * 1e-3
    return f"pulse(0 {vdd:.6g} {_ns(start)} {RAMP_PS}p {RAMP_PS}p {flat:.6g}n {period:g}n)"


def rise_of(cycle):
    """Start of CLK's rising ramp in a cycle, counted from 0, in ns."""
    return 1.0 + cycle * PERIOD_NS


def within(value, reference, fraction):
    return abs(value - reference) <= fraction * abs(reference)


def settled_busy(gate, corner, folder):
    """Run the gate idle beside 15 busy gates until VREF settles, and return its level."""
    deck = Deck(gate, corner, "busy VREF")
    deck.source("clk", "clk", _clock(deck.vdd))
    deck.copy("dut", busy=True)
    last = rise_of(SETTLE_CYCLES)
    deck.measure("start", f"find v(vref_dut) at={_ns(last - 0.01)}")
    deck.measure("floor", f"min v(vref_dut) from={_ns(last - PERIOD_NS)} to={_ns(last)}")
    earlier = last - 4 * PERIOD_NS
    deck.measure("floor_before", f"min v(vref_dut) from={_ns(earlier - PERIOD_NS)} to={_ns(earlier)}")
    deck.tran(last, step_ps=SETTLE_STEP_PS)
    figures = deck.run(folder, "busy_vref")
    floor, before = figures["floor"], figures["floor_before"]
    if not within(floor, before, SETTLED_VREF):
        raise MeasureError(f"{gate.cell} {corner}: the busy VREF still moves from {before:.3f} V to "
                           f"{floor:.3f} V after {SETTLE_CYCLES} cycles")
    return Busy(figures["start"], floor)


def _busy_check(deck, busy, first):
    """Before the measured cycle: the lowest VREF of the cycle before it."""
    if isinstance(busy, Busy):
        deck.measure("vref_warm", f"min v(vref_dut) from={_ns(first - PERIOD_NS)} to={_ns(first)}")


def _judge_busy(figures, busy, deck):
    if isinstance(busy, Busy):
        if not within(figures["vref_warm"], busy.floor, BUSY_VREF):
            raise MeasureError(f"{deck}: VREF's lowest level before the measured cycle is "
                               f"{figures['vref_warm']:.3f} V, not the settled {busy.floor:.3f} V")


def _instance(gate, name, inputs, clock, output, supply, bias_nets=None):
    nets = list(inputs)
    if gate.clock:
        nets.append(clock)
    nets.append(output)
    if gate.bias:
        nets += bias_nets
    return f"X{name} {' '.join(nets)} {supply} 0 {gate.cell}"


class Deck:
    """A deck of one or more copies of a gate, each with its own supply source."""

    def __init__(self, gate, corner, title):
        self.gate, self.corner, self.title = gate, CORNERS[corner], f"{gate.cell} {title}"
        self.vdd = self.corner.vdd
        self.lines, self.control, self.expect = [], [], []
        self.checks = []

    def netlists(self):
        return [self.gate.netlist, *self.gate.includes] + ([self.gate.bias] if self.gate.bias else [])

    def copy(self, name, inputs=None, clock="clk", busy=False):
        """A copy of the gate: its inputs (node names, or 0), its clock node, its own supply and
        bias cell, and 5 fF on X. A busy copy also carries the 15 gates that read every cycle."""
        gate, vdd = self.gate, self.vdd
        inputs = inputs or {}
        nets = [inputs.get(pin, "0") for pin in gate.inputs]
        supply = f"vdd_{name}"
        self.lines.append(f"V{supply} {supply} 0 {vdd:.6g}")
        bias_nets = None
        if gate.bias:
            bias_nets = [f"kbias_{name}", f"vref_{name}"]
            self.lines.append(f"Xbias_{name} {' '.join(bias_nets)} {supply} 0 ardom_keeper_bias")
        self.lines.append(_instance(gate, name, nets, clock, f"x_{name}", supply, bias_nets))
        self.lines.append(f"Cload_{name} x_{name} 0 {LOAD_FF}f")
        if busy:
            if isinstance(busy, Busy):
                self.lines.append(f".ic v(vref_{name})={busy.start:.6g}")
            busy_clock = f"clk_busy_{name}"
            self.lines.append(f"Vclk_busy_{name} {busy_clock} 0 {_clock(vdd)}")
            reads = f"a_busy_{name}"
            self.lines.append(f"Va_busy_{name} {reads} 0 {_pulses(vdd, range(BUSY_READS))}")
            busy_inputs = [reads] + ["0"] * (len(gate.inputs) - 1)
            self.lines.append(_instance(gate, f"busy_{name}", busy_inputs, busy_clock, f"x_busy_{name}",
                                        supply, bias_nets) + f" m={BUSY_GATES}")
            self.lines.append(f"Cload_busy_{name} x_busy_{name} 0 {LOAD_FF * BUSY_GATES}f")
        return supply

    def source(self, name, node, waveform):
        self.lines.append(f"V{name} {node} 0 {waveform}")

    def bias_alone(self):
        """An unloaded bias cell on its own supply, for its standby share."""
        self.lines.append(f"Vvdd_alone vdd_alone 0 {self.vdd:.6g}")
        self.lines.append("Xbias_alone kbias_alone vref_alone vdd_alone 0 ardom_keeper_bias")

    def check(self, tag, name, at_ns):
        """Before a measured cycle: D above 90% and X below 10% of VDD."""
        if self.gate.dynamic:
            self.measure(f"chk_{tag}_d", f"find v(x{name}.{self.gate.dynamic}) at={_ns(at_ns)}")
        self.measure(f"chk_{tag}_x", f"find v(x_{name}) at={_ns(at_ns)}")
        self.checks.append(tag)

    def measure(self, name, text, scale=None):
        self.control.append(f"meas tran {name} {text}")
        if scale is None:
            self.control.append(f"echo \"{name} = $&{name}\"")
        else:
            self.control.append(f"let {name}_scaled = {name} * {scale:g}")
            self.control.append(f"echo \"{name} = $&{name}_scaled\"")
        self.expect.append(name)

    def record(self, vectors):
        """VECTORS written by wrdata after the run, with the count of points they must hold."""
        self.control += ["set wr_singlescale", "set wr_vecnames", f"wrdata {RECORD} {' '.join(vectors)}",
                         "let points = length(time)", 'echo "points = $&points"']
        self.expect.append("points")

    def tran(self, stop_ns, step_ps=STEP_PS):
        self.control.insert(0, f"tran 1p {_ns(stop_ns)} 0 {step_ps:g}p")

    def text(self):
        c = self.corner
        lines = [f"* ardom measure {self.title} {c.name}"] + spice.model_lines(c.process)
        lines.append(f".temp {c.temp:g}")
        lines += [f".include \"{Path(path).resolve()}\"" for path in self.netlists()]
        if self.gate.wrapper:
            lines.append(self.gate.wrapper)
        lines += [".option method=gear"] + self.lines
        lines += [".control", "set num_threads=1"] + self.control + [".endc", ".end", ""]
        return "\n".join(lines)

    def run(self, folder, name):
        for path in self.netlists():
            if not Path(path).is_file():
                raise MeasureError(f"{name}: netlist {path} is missing; run signoff extract first")
        deck = self.text()
        figures = spice.run(deck, Path(folder) / name, name, self.expect)
        for tag in self.checks:
            self._judge(figures, tag, Path(folder) / name / f"{name}.sp")
        return figures

    def _judge(self, figures, tag, deck):
        precharged(figures.get(f"chk_{tag}_d"), figures[f"chk_{tag}_x"], self.vdd,
                   f"{deck}: not precharged before {tag}")


def precharged(d, x, vdd, refusal):
    """D above 90% and X below 10% of VDD, or the measurement is refused."""
    if (d is not None and d <= PRECHARGED_D * vdd) or x >= PRECHARGED_X * vdd:
        state = f"D at {d:.3f} V, " if d is not None else ""
        raise MeasureError(f"{refusal} ({state}X at {x:.3f} V); refusing to measure")


# routines

def _pulses(vdd, cycles):
    """An input that rises 200 ps into the evaluation of each of CYCLES and falls with CLK."""
    edge = RAMP_PS * 1e-3
    points = ["0 0"]
    for cycle in cycles:
        start = rise_of(cycle) + INTO_EVALUATION_PS * 1e-3
        fall = rise_of(cycle) + PERIOD_NS / 2
        points += [f"{_ns(start)} 0", f"{_ns(start + edge)} {vdd:.6g}",
                   f"{_ns(fall)} {vdd:.6g}", f"{_ns(fall + edge)} 0"]
    return f"pwl({' '.join(points)})"


class Waves:
    """Vectors of a train record, in ns and V."""

    def __init__(self, columns):
        self.time = [value * 1e9 for value in columns.pop("time")]
        self.columns = columns

    def _values(self, vector):
        if vector not in self.columns:
            raise MeasureError(f"the train record holds no {vector}")
        return self.columns[vector]

    def at(self, vector, when):
        values = self._values(vector)
        index = bisect.bisect_left(self.time, when)
        if index == 0 or index == len(self.time):
            raise MeasureError(f"{when:g} ns lies outside the train record")
        before, after = self.time[index - 1], self.time[index]
        share = (when - before) / (after - before)
        return values[index - 1] + share * (values[index] - values[index - 1])

    def rising(self, vector, level, start, stop):
        """The first time after START and no later than STOP at which VECTOR rises through LEVEL."""
        values = self._values(vector)
        first = bisect.bisect_right(self.time, start)
        last = bisect.bisect_right(self.time, stop)
        for index in range(max(first, 1), min(last + 1, len(self.time))):
            low, high = values[index - 1], values[index]
            if low < level <= high:
                before, after = self.time[index - 1], self.time[index]
                when = before + (level - low) / (high - low) * (after - before)
                if when > stop:
                    return None
                if when > start:
                    return when
        return None

    def lowest(self, vector, start, stop):
        return self._extreme(vector, start, stop, min)

    def highest(self, vector, start, stop):
        return self._extreme(vector, start, stop, max)

    def _extreme(self, vector, start, stop, pick):
        values = self._values(vector)
        first = bisect.bisect_left(self.time, start)
        last = bisect.bisect_right(self.time, stop)
        inside = values[first:last] + [self.at(vector, start), self.at(vector, stop)]
        return pick(inside)

    def integral(self, vector, start, stop):
        """VECTOR integrated over START to STOP by the trapezoid rule, in its unit times ns."""
        values = self._values(vector)
        first = bisect.bisect_right(self.time, start)
        last = bisect.bisect_left(self.time, stop)
        edges = [(start, self.at(vector, start))] + list(zip(self.time[first:last], values[first:last])) \
            + [(stop, self.at(vector, stop))]
        return sum(0.5 * (left[1] + right[1]) * (right[0] - left[0]) for left, right in zip(edges, edges[1:]))


def read_record(path, deck, points):
    """The columns that wrdata wrote, which must hold POINTS rows of numbers."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise MeasureError(f"{deck}: the train record {path} is missing") from None
    names = lines[0].split() if lines else []
    if names[:1] != ["time"] or len(names) < 2:
        raise MeasureError(f"{deck}: {path}:1: the header is not time and the vectors")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{deck}: {path}:{number}: '{line.strip()}' is not a row of {len(names)} numbers")
        if columns[0] and values[0] <= columns[0][-1]:
            raise MeasureError(f"{deck}: {path}:{number}: time {values[0]:g} does not follow {columns[0][-1]:g}")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) != points:
        raise MeasureError(f"{deck}: {path}: {len(columns[0])} rows where ngspice wrote {points:g}")
    return Waves(dict(zip(names, columns)))


@dataclass(frozen=True)
class Read:
    """One read: the delay, or None when X stays under half of VDD until CLK's falling 50% point,
    and X's level there in percent of VDD."""
    delay_ps: float
    x_pct: float


@dataclass(frozen=True)
class Train:
    """A train of reads, up to its settled read or to the first read that did not evaluate."""
    reads: int
    first_ps: float = None
    settled_ps: float = None
    x_pct: float = None         # X at CLK's fall in the read that did not evaluate

    @property
    def delay_ps(self):
        return max(self.first_ps, self.settled_ps)


def settle(delays, what):
    """The train's first and settled reads, where a read is settled once it lies within 1% of
    the one before, or the first read that did not evaluate. A train that does not settle fails."""
    for index, read in enumerate(delays):
        if read.delay_ps is None:
            return Train(index + 1, x_pct=read.x_pct)
        if index and within(read.delay_ps, delays[index - 1].delay_ps, TRAIN_SETTLED):
            return Train(index + 1, delays[0].delay_ps, read.delay_ps)
    listed = ", ".join(f"{read.delay_ps:.1f}" for read in delays)
    raise MeasureError(f"{what}: no read lies within {TRAIN_SETTLED:.0%} of the one before in "
                       f"{len(delays)} reads ({listed} ps)")


def train_figures(trains):
    """The delay figures over the trains of both pins: tpd_ps is the worse of the first and the
    settled read. Where a train ended at a read that did not evaluate, only X's level is given."""
    ended = [train.x_pct for train in trains if train.x_pct is not None]
    if ended:
        return {"tpd_x_pct": min(ended)}
    return {"tpd_ps": max(train.delay_ps for train in trains),
            "tpd_first_ps": max(train.first_ps for train in trains),
            "tpd_settled_ps": max(train.settled_ps for train in trains)}


def _read(waves, vdd, node, copy, rise, fall, what, dynamic):
    """The read whose CLK starts to rise at RISE, judged at CLK's falling 50% point FALL. It must
    start precharged."""
    x_node = f"v(x_{copy})"
    d = waves.at(f"v(x{copy}.{dynamic})", rise) if dynamic else None
    precharged(d, waves.at(x_node, rise), vdd, f"{what}: not precharged before the read at {rise:g} ns")
    half = vdd / 2
    start = waves.rising(f"v({node})", half, rise, fall)
    if start is None:
        raise MeasureError(f"{what}: the input {node} does not rise in the read at {rise:g} ns")
    end = waves.rising(x_node, half, rise, fall)
    level = 100 * waves.at(x_node, fall) / vdd
    return Read(None if end is None else (end - start) * 1e3, level)


@dataclass
class TrainRun:
    """The reads of a train deck: for each pin its input node, its copy and its cycles."""
    deck: Path
    waves: Waves
    vdd: float
    reads: dict
    busy: bool

    def delays(self, pin, dynamic):
        node, copy, cycles = self.reads[pin]
        return [_read(self.waves, self.vdd, node, copy, rise_of(cycle), rise_of(cycle) + FALL_NS,
                      f"{self.deck} {pin}", dynamic) for cycle in cycles]

    @property
    def window(self):
        cycles = [cycle for _, _, span in self.reads.values() for cycle in span]
        return min(cycles), max(cycles) + 1


def run_trains(gate, corner, folder, busy=False):
    """A0 and A15 each read in a train on consecutive 2 ns cycles. Idle, each pin has a copy of
    its own, read from the first cycle. Busy, one copy beside 15 gates that read every cycle reads
    A0 through 40 warm-up cycles and a train, then A15 in a train."""
    deck = Deck(gate, corner, f"train{' busy' if busy else ''}")
    vdd = deck.vdd
    pins = (gate.inputs[0], gate.inputs[-1])
    deck.source("clk", "clk", _clock(vdd))
    if busy:
        warm = SETTLE_CYCLES
        last = range(warm + TRAIN_READS, warm + 2 * TRAIN_READS)
        deck.source("in_first", "in_first", _pulses(vdd, range(warm + TRAIN_READS)))
        deck.source("in_last", "in_last", _pulses(vdd, last))
        deck.copy("dut", {pins[0]: "in_first", pins[1]: "in_last"}, busy=True)
        reads = {pins[0]: ("in_first", "dut", range(warm, warm + TRAIN_READS)), pins[1]: ("in_last", "dut", last)}
    else:
        reads = {}
        for pin in pins:
            node, copy = f"in_{pin.lower()}", pin.lower()
            deck.source(node, node, _pulses(vdd, range(TRAIN_READS)))
            deck.copy(copy, {pin: node})
            reads[pin] = (node, copy, range(TRAIN_READS))

    vectors = [f"v({node})" for node, _, _ in reads.values()]
    for copy in sorted({copy for _, copy, _ in reads.values()}):
        vectors += [f"v(x_{copy})", f"v(x{copy}.{gate.dynamic})"]
        if gate.bias:
            vectors += [f"v(vref_{copy})", f"v(kbias_{copy})"]
    deck.record(vectors)
    stop = max(cycle for _, _, span in reads.values() for cycle in span) + 1
    deck.tran(rise_of(stop), step_ps=BUSY_TRAIN_STEP_PS if busy else STEP_PS)
    name = f"delay{'_busy' if busy else ''}"
    figures = deck.run(folder, name)
    where = Path(folder) / name / f"{name}.sp"
    waves = read_record(Path(folder) / name / RECORD, where, figures["points"])
    return TrainRun(where, waves, vdd, reads, busy)


def delay(gate, corner, folder, busy=False):
    """The delay figures of the trains. The low-swing gate also gives its lowest D over the
    measured reads, its lowest VREF, and when busy its highest VREF and KBIAS."""
    if not gate.clock:
        return static_delay(gate, corner, folder)
    run = run_trains(gate, corner, folder, busy)
    trains = [settle(run.delays(pin, gate.dynamic), f"{run.deck} {pin} train") for pin in run.reads]
    result = train_figures(trains)
    if gate.bias:
        result.update(_bias_figures(gate, run))
    return result


def _bias_figures(gate, run):
    waves, vdd = run.waves, run.vdd
    first, stop = run.window
    window = (rise_of(first), rise_of(stop))
    copies = sorted({copy for _, copy, _ in run.reads.values()})
    if run.busy:
        floor = waves.lowest("v(vref_dut)", rise_of(first - 1), rise_of(first))
        before = waves.lowest("v(vref_dut)", rise_of(first - 5), rise_of(first - 4))
        if not within(floor, before, SETTLED_VREF):
            raise MeasureError(f"{run.deck}: VREF's lowest level still moves from {before:.3f} V to {floor:.3f} V "
                               f"over the last four of {first} warm-up cycles")
    dips = [waves.lowest(f"v(x{copy}.{gate.dynamic})", rise_of(cycle), rise_of(cycle) + PERIOD_NS / 2)
            for _, copy, cycles in run.reads.values() for cycle in cycles]
    result = {"dyn_min_pct": 100 * min(dips) / vdd,
              "vref_pct": 100 * min(waves.lowest(f"v(vref_{copy})", *window) for copy in copies) / vdd}
    if run.busy:
        result["vref_top_pct"] = 100 * waves.highest("v(vref_dut)", *window) / vdd
        result["kbias_top_pct"] = 100 * waves.highest("v(kbias_dut)", *window) / vdd
    return result


def long_delay(gate, corner, folder):
    """A0 and A15 each read once from a precharge on a copy of its own, with CLK high for 4 ns,
    for a gate too slow for the cycle. Never reported as tpd_ps."""
    deck = Deck(gate, corner, "long delay")
    vdd = deck.vdd
    pins = (gate.inputs[0], gate.inputs[-1])
    rise, fall = 1.0, 1.0 + LONG_HIGH_NS
    deck.source("clk", "clk", _ramp(rise, vdd, fall))
    reads = {}
    for pin in pins:
        node, copy = f"in_{pin.lower()}", pin.lower()
        deck.source(node, node, _ramp(rise + INTO_EVALUATION_PS * 1e-3, vdd, fall))
        deck.copy(copy, {pin: node})
        reads[pin] = (node, copy)
    vectors = []
    for node, copy in reads.values():
        vectors += [f"v({node})", f"v(x_{copy})", f"v(x{copy}.{gate.dynamic})"]
    deck.record(vectors)
    deck.tran(fall + 0.2)
    figures = deck.run(folder, "long_delay")
    where = Path(folder) / "long_delay" / "long_delay.sp"
    waves = read_record(Path(folder) / "long_delay" / RECORD, where, figures["points"])
    found = [_read(waves, vdd, node, copy, rise, fall + HALF_RAMP_NS, f"{where} {pin}", gate.dynamic)
             for pin, (node, copy) in reads.items()]
    if any(read.delay_ps is None for read in found):
        return {"tpd_long_x_pct": min(read.x_pct for read in found if read.delay_ps is None)}
    return {"tpd_long_ps": max(read.delay_ps for read in found)}


def static_delay(gate, corner, folder):
    """A static gate: A0 and then A15 read in two windows of 6 ns, each input high for 4 ns.
    Both edges of X, each the slower of its two inputs."""
    deck = Deck(gate, corner, "delay")
    vdd = deck.vdd
    reads = [1.0 + index * STATIC_PERIOD_NS for index in range(2)]
    pins = (gate.inputs[0], gate.inputs[-1])
    sources = {}
    for pin, read in zip(pins, reads):
        node = f"in_{pin.lower()}"
        deck.source(node, node, _ramp(read + INTO_EVALUATION_PS * 1e-3, vdd, read + LONG_HIGH_NS))
        sources[pin] = node
    deck.copy("dut", sources)
    half = vdd / 2
    for pin, read in zip(pins, reads):
        deck.check(pin.lower(), "dut", read)
        node = sources[pin]
        deck.measure(f"rise_{pin.lower()}", f"trig v({node}) val={half:.6g} rise=1 targ v(x_dut) "
                     f"val={half:.6g} td={_ns(read)} rise=1", 1e12)
        deck.measure(f"fall_{pin.lower()}", f"trig v({node}) val={half:.6g} fall=1 targ v(x_dut) "
                     f"val={half:.6g} td={_ns(read + LONG_HIGH_NS)} fall=1", 1e12)
    deck.tran(reads[-1] + STATIC_PERIOD_NS)
    figures = deck.run(folder, "delay")
    return {"tpd_rise_ps": max(figures[f"rise_{pin.lower()}"] for pin in pins),
            "tpd_fall_ps": max(figures[f"fall_{pin.lower()}"] for pin in pins)}


def energy(gate, corner, folder):
    """An idle cycle, then one in which A0 reads: VDD's charge over each 2 ns cycle and the
    charge into CLK while it is high, both times VDD."""
    deck = Deck(gate, corner, "energy")
    vdd = deck.vdd
    idle, read = rise_of(0), rise_of(1)
    deck.source("a0", "a0", _ramp(read + INTO_EVALUATION_PS * 1e-3, vdd, read + PERIOD_NS / 2))
    deck.source("clk", "clk", _clock(vdd))
    supply = deck.copy("dut", {gate.inputs[0]: "a0"})
    if gate.bias:
        deck.bias_alone()
    for tag, start in (("idle", idle), ("read", read), ("after", rise_of(2))):
        deck.check(tag, "dut", start)
    for tag, start in (("idle", idle), ("read", read)):
        stop = start + PERIOD_NS
        deck.measure(f"q_{tag}", f"integ i(v{supply}) from={_ns(start)} to={_ns(stop)}")
        deck.measure(f"q_clk_{tag}", f"integ i(vclk) from={_ns(start)} to={_ns(start + PERIOD_NS / 2)}")
        if gate.bias:
            deck.measure(f"q_alone_{tag}", f"integ i(vvdd_alone) from={_ns(start)} to={_ns(stop)}")
    deck.tran(rise_of(2) + 0.01)
    figures = deck.run(folder, "energy")
    result = {}
    for tag, figure in (("idle", "idle_fJ"), ("read", "eval_fJ")):
        charge = figures[f"q_{tag}"] + figures[f"q_clk_{tag}"]
        if gate.bias:
            charge -= (BUSY_GATES / (BUSY_GATES + 1)) * figures[f"q_alone_{tag}"]
        result[figure] = -vdd * charge * 1e15
    return result


def standby(gate, corner, folder):
    """Every input low, CLK held low from the start and CLK held high after a precharge, each on
    its own supply: VDD times the current averaged over the run's last tenth."""
    deck = Deck(gate, corner, "standby")
    vdd = deck.vdd
    stop = gate.standby_us * 1e3
    states = {"low": "clk_low", "high": "clk_high"} if gate.clock else {"static": "clk_low"}
    if gate.clock:
        deck.source("clk_low", "clk_low", "0")
        deck.source("clk_high", "clk_high", _clock(vdd, held=True))
    supplies = {state: deck.copy(state, clock=clock) for state, clock in states.items()}
    if gate.bias:
        deck.bias_alone()
        supplies["alone"] = "vdd_alone"
    for state, supply in supplies.items():
        deck.measure(f"i_{state}_late", f"avg i(v{supply}) from={_ns(0.9 * stop)} to={_ns(stop)}")
        deck.measure(f"i_{state}_before", f"avg i(v{supply}) from={_ns(0.8 * stop)} to={_ns(0.9 * stop)}")
    for state in states:
        deck.check(f"end_{state}", state, stop)
    deck.tran(stop, step_ps=stop * 1e3 / 2000)
    figures = deck.run(folder, "standby")
    result = {}
    for state in supplies:
        late, before = figures[f"i_{state}_late"], figures[f"i_{state}_before"]
        if not within(before, late, SETTLED):
            raise MeasureError(f"{gate.cell} {corner} standby: the {state} state's current still moves "
                               f"{abs(late / before - 1):.1%} in the last tenth of {gate.standby_us:g} us")
    share = 0.0
    if gate.bias:
        share = BUSY_GATES / (BUSY_GATES + 1) * -vdd * figures["i_alone_late"]
    for state in states:
        result[f"standby_{state}_nW"] = (-vdd * figures[f"i_{state}_late"] - share) * 1e9
    if not gate.clock:
        return {"standby_nW": result["standby_static_nW"]}
    result["standby_nW"] = larger_state(result["standby_low_nW"], result["standby_high_nW"])
    return result


def larger_state(low, high):
    return max(low, high)


def una_point(gate, corner, folder, amplitude, busy=False):
    """Average of X less the average of the inputs over the evaluation phase, with a pulse of
    AMPLITUDE on every input."""
    deck = Deck(gate, corner, f"una {amplitude:.4f} V{' busy' if busy else ''}")
    vdd = deck.vdd
    cycle = rise_of(WARM_CYCLES if busy else 0)
    start = cycle + INTO_EVALUATION_PS * 1e-3
    flat = (UNA_PULSE_PS - UNA_EDGE_PS) * 1e-3
    edge = UNA_EDGE_PS * 1e-3
    deck.source("noise", "noise", f"pwl(0 0 {_ns(start)} 0 {_ns(start + edge)} {amplitude:.6g} "
                                  f"{_ns(start + edge + flat)} {amplitude:.6g} {_ns(start + 2 * edge + flat)} 0)")
    deck.source("clk", "clk", _clock(vdd))
    deck.copy("dut", {pin: "noise" for pin in gate.inputs}, busy=busy)
    _busy_check(deck, busy, cycle)
    deck.check("noise", "dut", cycle)
    window = f"from={_ns(cycle)} to={_ns(cycle + PERIOD_NS / 2)}"
    deck.measure("x_avg", f"avg v(x_dut) {window}")
    deck.measure("in_avg", f"avg v(noise) {window}")
    if gate.bias:
        deck.measure("vref", f"min v(vref_dut) {window}", 100 / vdd)
    deck.tran(cycle + PERIOD_NS / 2 + 0.01, step_ps=UNA_STEP_PS)
    figures = deck.run(folder, f"una_{amplitude * 1e3:.1f}mV{'_busy' if busy else ''}")
    _judge_busy(figures, busy, f"una {amplitude * 1e3:.1f} mV")
    return figures["x_avg"] - figures["in_avg"], figures.get("vref")


def una(gate, corner, folder, busy=False):
    """The pulse amplitude at which X's average equals the inputs', by brentq to 5 mV."""
    from scipy.optimize import brentq

    vdd = CORNERS[corner].vdd

    def difference(amplitude):
        return una_point(gate, corner, folder, amplitude, busy)[0]

    low, high = UNA_LOW_FRACTION * vdd, vdd
    if difference(low) >= 0:
        raise MeasureError(f"{gate.cell} {corner} una: X already follows a pulse of {low * 1e3:.0f} mV")
    if difference(high) <= 0:
        # too slow to follow a 250 ps pulse at all, so the figure is a bound
        result = {"una_above_mV": high * 1e3}
    else:
        result = {"una_mV": brentq(difference, low, high, xtol=UNA_TOLERANCE_V) * 1e3}
    return result


def hold(gate, corner, folder, busy=False):
    """CLK held high for 100 ns after a precharge, every input low: the highest level of X."""
    deck = Deck(gate, corner, f"hold{' busy' if busy else ''}")
    vdd = deck.vdd
    first = rise_of(WARM_CYCLES if busy else 0)
    deck.source("clk", "clk", _clock(vdd, held=True, start=first))
    deck.copy("dut", busy=busy)
    _busy_check(deck, busy, first)
    deck.check("hold", "dut", first)
    window = f"from={_ns(first)} to={_ns(first + HOLD_NS)}"
    deck.measure("xmax", f"max v(x_dut) {window}", 1e3)
    if gate.bias:
        deck.measure("vref", f"min v(vref_dut) {window}", 100 / vdd)
    deck.tran(first + HOLD_NS + 0.1, step_ps=50)
    figures = deck.run(folder, f"hold{'_busy' if busy else ''}")
    _judge_busy(figures, busy, "hold")
    return {"droop_mV": figures["xmax"]}


def late_read(gate, corner, folder):
    """A0 read with its fall starting with CLK's, then an evaluation with every input low:
    X's highest level and D's loss over that second evaluation."""
    deck = Deck(gate, corner, "late read")
    vdd = deck.vdd
    read, after = rise_of(0), rise_of(1)
    deck.source("a0", "a0", _ramp(read + INTO_EVALUATION_PS * 1e-3, vdd, read + PERIOD_NS / 2))
    deck.source("clk", "clk", _clock(vdd))
    deck.copy("dut", {gate.inputs[0]: "a0"})
    deck.check("read", "dut", read)
    deck.check("after", "dut", after)
    window = f"from={_ns(after)} to={_ns(after + PERIOD_NS / 2)}"
    deck.measure("xmax", f"max v(x_dut) {window}", 1e3)
    deck.measure("dmin", f"min v(xdut.{gate.dynamic}) {window}")
    deck.tran(after + PERIOD_NS / 2)
    figures = deck.run(folder, "late_read")
    return {"late_x_mV": figures["xmax"], "late_dloss_mV": (vdd - figures["dmin"]) * 1e3}


# the worse of the two VREFs

def worse(figure, idle, busy):
    if figure in ("una_mV", "tpd_x_pct"):
        return min(idle, busy)
    if figure == "dyn_min_pct":
        return idle if abs(idle - 50) >= abs(busy - 50) else busy
    return max(idle, busy)


# a gate at a corner

def _job(kind, gate, corner, busy, folder):
    routines = {"delay": delay, "long_delay": long_delay, "energy": energy, "standby": standby, "una": una,
                "hold": hold, "late_read": late_read}
    where = Path(folder) / gate.cell / corner
    if busy:
        return kind, gate.cell, corner, busy, routines[kind](gate, corner, where / "busy", busy=busy)
    return kind, gate.cell, corner, busy, routines[kind](gate, corner, where)


DELAYS = ("delay", "long_delay")


def plan(gates, corners, kinds=None):
    jobs = []
    for gate in gates:
        for corner in corners:
            routines = ["delay", "standby"]
            if gate.clock:
                routines += ["long_delay", "energy", "una", "hold"]
            if gate.style == "diode":
                routines.append("late_read")
            jobs += [(kind, gate, corner, False) for kind in routines]
            if gate.bias:
                jobs += [(kind, gate, corner, True) for kind in ("delay", "una", "hold")]
    return [job for job in jobs if kinds is None or job[0] in kinds]


# the busy delay train runs from power-up, the other busy runs from the settled VREF
COST = {"delay": 12, "una": 10, "hold": 5, "standby": 3}


def measure(gates, corners, folder, jobs=None, log=print, kinds=None):
    """Every figure of every gate at every corner, or those of KINDS, over the cores. Returns
    rows of (cell, corner, figure, value) and the seconds taken."""
    for corner in corners:
        if corner not in CORNERS:
            raise MeasureError(f"unknown corner {corner}; corners are {', '.join(CORNERS)}")
    work = plan(gates, corners, kinds)
    work.sort(key=lambda job: -COST.get(job[0], 1) * (4 if job[3] else 1))
    workers = jobs or len(os.sched_getaffinity(0)) or 1
    began = time.perf_counter()
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(_job, *job, folder) for job in work if job[3] and job[0] == "delay"]
        starts = {(gate.cell, corner): gate for kind, gate, corner, busy in work if busy and kind != "delay"}
        settling = {(cell, corner): pool.submit(settled_busy, gate, corner,
                                                Path(folder) / cell / corner / "busy" / "settle")
                    for (cell, corner), gate in starts.items()}
        futures += [pool.submit(_job, *job, folder) for job in work if not job[3]]
        settled = {key: future.result() for key, future in settling.items()}
        futures += [pool.submit(_job, kind, gate, corner, settled[(gate.cell, corner)], folder)
                    for kind, gate, corner, busy in work if busy and kind != "delay"]
        done = [future.result() for future in futures]
    wall = time.perf_counter() - began

    figures = {}
    for kind, cell, corner, busy, result in done:
        for name, value in result.items():
            figures.setdefault((cell, corner), {}).setdefault(name, {})["busy" if busy else "idle"] = value
    rows = []
    for gate in gates:
        for corner in corners:
            rows += _report(gate, corner, figures[(gate.cell, corner)])
    log(f"measure: {len(work)} jobs in {wall:.1f} s on {workers} workers")
    return rows, wall


TWICE = ("tpd_ps", "tpd_first_ps", "tpd_settled_ps", "dyn_min_pct", "una_mV", "una_above_mV", "droop_mV",
         "vref_pct")
NO_DELAY = ("tpd_ps", "tpd_first_ps", "tpd_settled_ps")


def _report(gate, corner, figures):
    """Rows of one gate at one corner. The low-swing gate's figures measured at both VREFs are
    given at each and as the worse of the two; where a train at either VREF ended at a read that
    did not evaluate, X's level stands for the delays. Where the gate did not follow a full pulse
    at one VREF (una_above_mV, a bound), the UNA measured at the other is the worse."""
    rows = []
    ended = "tpd_x_pct" in figures
    bounded = figures.get("una_above_mV", {})
    for name, values in figures.items():
        if gate.bias and name == "una_above_mV":
            rows += [(gate.cell, corner, f"una_above_{state}_mV", value) for state, value in values.items()]
            if "una_mV" not in figures:
                rows.append((gate.cell, corner, name, min(values.values())))
            continue
        if not gate.bias or name not in TWICE + ("tpd_x_pct",):
            rows += [(gate.cell, corner, name, value) for value in values.values()]
            continue
        if name == "vref_pct":
            if len(values) != 2:
                raise MeasureError(f"{gate.cell} {corner}: VREF was measured at the {' '.join(values)} VREF only")
            rows += [(gate.cell, corner, "vref_idle_pct", values["idle"]),
                     (gate.cell, corner, "vref_busy_pct", values["busy"])]
            continue
        stem, unit = name.rsplit("_", 1)
        if len(values) == 2:
            rows.append((gate.cell, corner, name, worse(name, values["idle"], values["busy"])))
        elif name == "tpd_x_pct":
            rows.append((gate.cell, corner, name, *values.values()))
        elif name == "una_mV" and set(values) | set(bounded) == {"idle", "busy"}:
            # the other VREF's gate did not follow a full pulse, so its UNA lies above this one
            rows.append((gate.cell, corner, name, *values.values()))
        elif not (ended and name in NO_DELAY):
            raise MeasureError(f"{gate.cell} {corner}: {name} was measured at the {' '.join(values)} VREF only")
        rows += [(gate.cell, corner, f"{stem}_{state}_{unit}", value) for state, value in values.items()]
    return rows


UNITS = {"ps": "ps", "fJ": "fJ", "nW": "nW", "mV": "mV", "pct": "%"}


def write_record(path, rows, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {command}\n")
        writer = csv.writer(handle)
        writer.writerow(["cell", "corner", "figure", "value", "unit"])
        for cell, corner, figure, value in rows:
            if not math.isfinite(value):
                raise MeasureError(f"{cell} {corner} {figure} is {value}")
            writer.writerow([cell, corner, figure, f"{value:.6g}", UNITS[figure.rsplit("_", 1)[1]]])


TABLE = (("tpd_ps", "tpd ps"), ("tpd_first_ps", "first ps"), ("tpd_settled_ps", "settled ps"),
         ("tpd_long_ps", "long ps"), ("tpd_rise_ps", "rise ps"), ("tpd_fall_ps", "fall ps"),
         ("eval_fJ", "eval fJ"), ("idle_fJ", "idle fJ"), ("standby_nW", "standby nW"),
         ("una_mV", "UNA mV"), ("una_above_mV", "UNA above"), ("droop_mV", "droop mV"), ("dyn_min_pct", "D min %"),
         ("late_x_mV", "late X mV"))


def table(rows):
    values = {}
    for cell, corner, figure, value in rows:
        values.setdefault((cell, corner), {})[figure] = value
    columns = [(figure, title) for figure, title in TABLE
               if any(figure in v or (figure == "tpd_ps" and "tpd_x_pct" in v) for v in values.values())]
    lines = [f"{'cell':<24} {'corner':<7}" + "".join(f"{title:>12}" for _, title in columns)]
    for (cell, corner), figures in values.items():
        cells = "".join(_cell(figures, figure) for figure, _ in columns)
        lines.append(f"{cell:<24} {corner:<7}{cells}")
    return "\n".join(lines)


def _cell(figures, figure):
    """A figure for the table. A delay with no evaluation prints X's level at CLK's fall."""
    if figure in figures:
        return f"{figures[figure]:>12.4g}"
    if figure == "tpd_ps" and "tpd_x_pct" in figures:
        return f"{'X ' + format(figures['tpd_x_pct'], '.3g') + '%':>12}"
    return f"{'':>12}"
