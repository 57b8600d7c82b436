"""ARDOM's own measurements of the gates, on the netlists that signoff extract wrote."""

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
DELAY_HIGH_NS = 4            # the diode-footed gate takes about 1 ns at tt and 2 ns at ss
DELAY_PERIOD_NS = 6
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
            self.lines.append(f"Va_busy_{name} {reads} 0 {self._reads(vdd)}")
            busy_inputs = [reads] + ["0"] * (len(gate.inputs) - 1)
            self.lines.append(_instance(gate, f"busy_{name}", busy_inputs, busy_clock, f"x_busy_{name}",
                                        supply, bias_nets) + f" m={BUSY_GATES}")
            self.lines.append(f"Cload_busy_{name} x_busy_{name} 0 {LOAD_FF * BUSY_GATES}f")
        return supply

    def _reads(self, vdd, cycles=64):
        """A0 of the busy gates: rising 200 ps into every evaluation, falling with CLK."""
        edge = RAMP_PS * 1e-3
        points = ["0 0"]
        for cycle in range(cycles):
            start = rise_of(cycle) + INTO_EVALUATION_PS * 1e-3
            fall = rise_of(cycle) + PERIOD_NS / 2
            points += [f"{_ns(start)} 0", f"{_ns(start + edge)} {vdd:.6g}",
                       f"{_ns(fall)} {vdd:.6g}", f"{_ns(fall + edge)} 0"]
        return f"pwl({' '.join(points)})"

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
        vdd = self.vdd
        x = figures[f"chk_{tag}_x"]
        d = figures.get(f"chk_{tag}_d")
        if (d is not None and d <= PRECHARGED_D * vdd) or x >= PRECHARGED_X * vdd:
            state = f"D at {d:.3f} V, " if d is not None else ""
            raise MeasureError(f"{deck}: not precharged before {tag} ({state}X at {x:.3f} V); "
                               "refusing to measure")


# routines

def delay(gate, corner, folder, busy=False):
    """A0 and then A15 read in two cycles, each rising 200 ps into evaluation and falling with
    CLK, which stays high for 4 ns here; the lowest D over the first nanosecond of A0's read
    and the lowest VREF over both. A static gate gives both edges, each the slower of its
    two inputs."""
    deck = Deck(gate, corner, f"delay{' busy' if busy else ''}")
    vdd = deck.vdd
    first = rise_of(WARM_CYCLES if busy else 0)
    reads = [first + index * DELAY_PERIOD_NS for index in range(2)]
    pins = (gate.inputs[0], gate.inputs[-1])
    sources = {}
    for pin, read in zip(pins, reads):
        node = f"in_{pin.lower()}"
        deck.source(node, node, _ramp(read + INTO_EVALUATION_PS * 1e-3, vdd, read + DELAY_HIGH_NS))
        sources[pin] = node
    if gate.clock:
        deck.source("clk", "clk", _clock(vdd, start=first, high=DELAY_HIGH_NS, period=DELAY_PERIOD_NS))
    deck.copy("dut", sources, busy=busy)
    _busy_check(deck, busy, first)
    half = vdd / 2
    for pin, read in zip(pins, reads):
        deck.check(pin.lower(), "dut", read)
        node = sources[pin]
        deck.measure(f"rise_{pin.lower()}", f"trig v({node}) val={half:.6g} rise=1 targ v(x_dut) "
                     f"val={half:.6g} td={_ns(read)} rise=1", 1e12)
        if not gate.clock:
            deck.measure(f"fall_{pin.lower()}", f"trig v({node}) val={half:.6g} fall=1 targ v(x_dut) "
                         f"val={half:.6g} td={_ns(read + DELAY_HIGH_NS)} fall=1", 1e12)
    stop = reads[-1] + DELAY_PERIOD_NS
    if gate.bias:
        deck.measure("dmin", f"min v(xdut.{gate.dynamic}) from={_ns(first)} to={_ns(first + PERIOD_NS / 2)}",
                     100 / vdd)
        deck.measure("vref", f"min v(vref_dut) from={_ns(first)} to={_ns(stop)}", 100 / vdd)
    deck.tran(stop)
    figures = deck.run(folder, f"delay{'_busy' if busy else ''}")
    _judge_busy(figures, busy, "delay")
    result = {"tpd_ps": max(figures[f"rise_{pin.lower()}"] for pin in pins)}
    if not gate.clock:
        result = {"tpd_rise_ps": result["tpd_ps"],
                  "tpd_fall_ps": max(figures[f"fall_{pin.lower()}"] for pin in pins)}
    if gate.bias:
        result["dyn_min_pct"] = figures["dmin"]
        result["vref_pct"] = figures["vref"]
    return result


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
    seen = {}

    def difference(amplitude):
        value, vref = una_point(gate, corner, folder, amplitude, busy)
        seen[amplitude] = vref
        return value

    low, high = UNA_LOW_FRACTION * vdd, vdd
    if difference(low) >= 0:
        raise MeasureError(f"{gate.cell} {corner} una: X already follows a pulse of {low * 1e3:.0f} mV")
    if difference(high) <= 0:
        # too slow to follow a 250 ps pulse at all, so the figure is a bound
        result = {"una_above_mV": high * 1e3}
    else:
        result = {"una_mV": brentq(difference, low, high, xtol=UNA_TOLERANCE_V) * 1e3}
    if gate.bias:
        result["vref_pct"] = min(v for v in seen.values())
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
    result = {"droop_mV": figures["xmax"]}
    if gate.bias:
        result["vref_pct"] = figures["vref"]
    return result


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
    if figure == "una_mV":
        return min(idle, busy)
    if figure == "dyn_min_pct":
        return idle if abs(idle - 50) >= abs(busy - 50) else busy
    return max(idle, busy)


# a gate at a corner

def _job(kind, gate, corner, busy, folder):
    routines = {"delay": delay, "energy": energy, "standby": standby, "una": una, "hold": hold,
                "late_read": late_read}
    where = Path(folder) / gate.cell / corner
    if busy:
        return kind, gate.cell, corner, busy, routines[kind](gate, corner, where / "busy", busy=busy)
    return kind, gate.cell, corner, busy, routines[kind](gate, corner, where)


def plan(gates, corners):
    jobs = []
    for gate in gates:
        for corner in corners:
            kinds = ["delay", "standby"]
            if gate.clock:
                kinds += ["energy", "una", "hold"]
            if gate.style == "diode":
                kinds.append("late_read")
            jobs += [(kind, gate, corner, False) for kind in kinds]
            if gate.bias:
                jobs += [(kind, gate, corner, True) for kind in ("delay", "una", "hold")]
    return jobs


COST = {"una": 10, "hold": 5, "standby": 3}


def measure(gates, corners, folder, jobs=None, log=print):
    """Every figure of every gate at every corner, over the cores. Returns rows of
    (cell, corner, figure, value) and the seconds taken."""
    for corner in corners:
        if corner not in CORNERS:
            raise MeasureError(f"unknown corner {corner}; corners are {', '.join(CORNERS)}")
    work = plan(gates, corners)
    work.sort(key=lambda job: -COST.get(job[0], 1) * (4 if job[3] else 1))
    workers = jobs or len(os.sched_getaffinity(0)) or 1
    began = time.perf_counter()
    with ProcessPoolExecutor(max_workers=workers) as pool:
        settling = {(gate.cell, corner): pool.submit(settled_busy, gate, corner,
                                                     Path(folder) / gate.cell / corner / "busy" / "settle")
                    for gate in gates if gate.bias for corner in corners}
        futures = [pool.submit(_job, *job, folder) for job in work if not job[3]]
        settled = {key: future.result() for key, future in settling.items()}
        futures += [pool.submit(_job, kind, gate, corner, settled[(gate.cell, corner)], folder)
                    for kind, gate, corner, busy in work if busy]
        done = [future.result() for future in futures]
    wall = time.perf_counter() - began

    figures = {}
    for kind, cell, corner, busy, result in done:
        for name, value in result.items():
            figures.setdefault((cell, corner), {}).setdefault(name, {})["busy" if busy else "idle"] = value
    rows = []
    for gate in gates:
        for corner in corners:
            for name, values in figures[(gate.cell, corner)].items():
                rows += _report(gate, corner, name, values)
    log(f"measure: {len(work)} jobs in {wall:.1f} s on {workers} workers")
    return rows, wall


TWICE = ("tpd_ps", "dyn_min_pct", "una_mV", "una_above_mV", "droop_mV", "vref_pct")


def _report(gate, corner, name, values):
    """The figure, and for the low-swing gate its value at each VREF."""
    if gate.bias and name in TWICE and len(values) != 2:
        raise MeasureError(f"{gate.cell} {corner}: {name} was measured at the {' '.join(values)} VREF only")
    if "busy" not in values:
        if name == "vref_pct":
            return [(gate.cell, corner, "vref_idle_pct", values["idle"])]
        return [(gate.cell, corner, name, values["idle"])]
    stem, unit = name.rsplit("_", 1)
    if name == "vref_pct":
        return [(gate.cell, corner, "vref_idle_pct", values["idle"]),
                (gate.cell, corner, "vref_busy_pct", values["busy"])]
    return [(gate.cell, corner, name, worse(name, values["idle"], values["busy"])),
            (gate.cell, corner, f"{stem}_idle_{unit}", values["idle"]),
            (gate.cell, corner, f"{stem}_busy_{unit}", values["busy"])]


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


TABLE = (("tpd_ps", "tpd ps"), ("tpd_rise_ps", "rise ps"), ("tpd_fall_ps", "fall ps"),
         ("eval_fJ", "eval fJ"), ("idle_fJ", "idle fJ"), ("standby_nW", "standby nW"),
         ("una_mV", "UNA mV"), ("una_above_mV", "UNA above"), ("droop_mV", "droop mV"), ("dyn_min_pct", "D min %"),
         ("late_x_mV", "late X mV"))


def table(rows):
    values = {}
    for cell, corner, figure, value in rows:
        values.setdefault((cell, corner), {})[figure] = value
    columns = [(figure, title) for figure, title in TABLE if any(figure in v for v in values.values())]
    lines = [f"{'cell':<24} {'corner':<7}" + "".join(f"{title:>12}" for _, title in columns)]
    for (cell, corner), figures in values.items():
        cells = "".join(f"{figures[figure]:>12.4g}" if figure in figures else f"{'':>12}"
                        for figure, _ in columns)
        lines.append(f"{cell:<24} {corner:<7}{cells}")
    return "\n".join(lines)
