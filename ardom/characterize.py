"""Liberty tables of the domino OR gates from ngspice runs on the netlists that signoff extract wrote."""

import csv
import os
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .liberty import Arc, CellModel, Corner, LibertyError, Table

SLEWS_PS = (20, 60, 150, 400, 1000)
LOADS_FF = (1, 5, 15, 40, 100)
PROBES = ((1, 1), (3, 3))            # (slew, load) indices every pin is run at
SHARE_TOLERANCE = 0.01
MAX_STEP_PS = 10
FAST_STEP_PS = 2              # output edges of 30 to 50 ps read 2.5 ps slow at a 10 ps step
SETUP_STEP_PS = 5
SETUP_STEPS = 8
FALL_SEARCH_NS = 0.5         # latest input fall searched, after CLK's fall
PRECHARGE_NS = 1.0
LEAKAGE_US = 100             # the diode-footed gate's S drains through the diode for tens of us
FALL_SETTLE_NS = 0.5          # X's fall at precharge, at tt with no load
FALL_SETTLE_NS_PER_FF = 0.02
CLOCK_SLEW_PS = 50
DATA_SLEW_PS = 60
CAP_LOAD_FF = 5

# 20% to 80% of a straight ramp is 0.6 of its length
RAMP = 1 / 0.6

CORNERS = {
    "tt": Corner("tt", "tt", 1.20, 25),
    "ss": Corner("ss", "ss", 1.08, 125),
}


class CharacterizeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Target:
    cell: str
    inputs: tuple
    netlist: Path
    area: float
    evaluate_ns: float          # time from an input's rise until X is surely high, at tt
    settle_ns: float            # settling time of an output edge at tt, with no load
    settle_ns_per_ff: float     # and its growth with the load
    slow_factor: float          # how much longer both take at ss
    clock: str = "CLK"
    output: str = "X"
    dynamic: str = "d"          # the dynamic node's name in the extracted netlist
    bias_pins: tuple = ()       # ports driven by the fixture, not by the decks
    fixture: tuple = ()         # (netlist, instance line) of each cell around the gate
    leakage_us: float = LEAKAGE_US

    @property
    def pins(self):
        return list(self.inputs) + [self.clock]


@dataclass(frozen=True)
class Job:
    target: Target
    corner: str
    kind: str                   # rise, fall, clock, setup
    pin: str
    points: tuple = ()          # (slew index, load index) pairs
    side: str = ""              # fall arcs: the input read before the precharge


# deck text

def _header(target, corner, job_name, active, fixture=True):
    """Models, the gate and its fixture, supplies, clock and inputs. Without the fixture the bias
    pins are left for the deck to drive."""
    c = CORNERS[corner]
    lines = [f"* ardom characterize {target.cell} {corner} {job_name}"]
    lines += spice.model_lines(c.process)
    lines += [f".temp {c.temp:g}", f".include \"{target.netlist.resolve()}\""]
    if fixture:
        lines += [f".include \"{Path(netlist).resolve()}\"" for netlist, _ in target.fixture]
    ports = [p.lower() for p in target.pins + [target.output] + list(target.bias_pins)]
    lines += [f".param vdd={c.vdd:g}",
              ".param tcr=0.1n tck=83.33p tcf=100n tckf=83.33p tnext=200n",
              ".param ta=100n ra=100p tfa=200n fa=100p tb=1 tfb=2 cl=5f",
              ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15",
              f"Xdut {' '.join(ports)} vdd vss {target.cell}"]
    if fixture:
        lines += [instance for _, instance in target.fixture]
    lines += ["Vvdd vdd 0 {vdd}",
              "Vvss vss 0 0",
              "Vclk clk 0 pwl(0 0 {tcr} 0 {tcr+tck} {vdd} {tcf} {vdd} {tcf+tckf} 0 {tnext} 0 {tnext+tck} {vdd})"]
    for pin in target.inputs:
        node = pin.lower()
        if pin == active:
            lines.append(f"V{node} {node} 0 pwl(0 0 {{ta}} 0 {{ta+ra}} {{vdd}} {{tfa}} {{vdd}} {{tfa+fa}} 0 "
                         f"{{tb}} 0 {{tb+ra}} {{vdd}} {{tfb}} {{vdd}} {{tfb+fa}} 0)")
        else:
            lines.append(f"V{node} {node} 0 0")
    lines += [f"Cload {target.output.lower()} 0 {{cl}}", ".control", "set num_threads=1"]
    return lines


def _footer():
    return [".endc", ".end", ""]


def _params(values):
    return [f"alterparam {name} = {value:.6g}" for name, value in values.items()]


def _step(load_ff):
    return FAST_STEP_PS if load_ff <= 5 else MAX_STEP_PS


def _slow(target, corner):
    return target.slow_factor if corner == "ss" else 1.0


def _settle(target, corner, load_ff):
    return (target.settle_ns + target.settle_ns_per_ff * load_ff) * _slow(target, corner)


def _check(prefix, node_d, at_ns, vdd, x_low=True):
    """Precharged before the edge: D above 90% of VDD, and X low (or high after an evaluation)."""
    lines = [f"meas tran {prefix}_dchk find v({node_d}) at={at_ns:.6g}n",
             f"meas tran {prefix}_xchk find v(x) at={at_ns:.6g}n"]
    if x_low:
        lines.append(f"if ({prefix}_dchk < {0.9 * vdd:.6g}) | ({prefix}_xchk > {0.1 * vdd:.6g})")
    else:
        lines.append(f"if ({prefix}_xchk < {0.9 * vdd:.6g})")
    lines += [f"  echo \"{prefix}_state = 1\"", "else", f"  echo \"{prefix}_state = 0\"", "end"]
    return lines


def rise_deck(job):
    """Data pin rising with CLK high: delay and slew of X, supply energy, and the pin's charge.

    Each point is the second of two reads of the pin on consecutive cycles, since a read can
    leave charge that the precharge does not clear (the diode-footed gate's S keeps about a
    quarter of VDD). The first read rises 0.3 ns after CLK and falls once X has settled, CLK
    falls, and after the precharge and X's fall at this load CLK rises again; the measured read
    rises 0.3 ns after it."""
    target, corner = job.target, job.corner
    vdd = CORNERS[corner].vdd
    node_d = f"xdut.{target.dynamic}"
    lines = _header(target, corner, f"rise {job.pin}", job.pin)
    expect = []
    clock_ramp = CLOCK_SLEW_PS * RAMP * 1e-3
    first = 0.4
    for slew_index, load_index in job.points:
        slew = SLEWS_PS[slew_index] * 1e-3
        load = LOADS_FF[load_index]
        ramp = slew * RAMP
        settle = _settle(target, corner, load)
        first_fall = first + ramp + settle
        clock_fall = first_fall + ramp + 0.1
        precharge = PRECHARGE_NS + (FALL_SETTLE_NS + FALL_SETTLE_NS_PER_FF * load) * _slow(target, corner)
        clock_rise = clock_fall + clock_ramp + precharge
        start = clock_rise + 0.3
        stop = start + ramp + settle
        capacitance = (slew_index, load_index) == PROBES[0]
        fall = stop
        end = fall + ramp + 0.3 if capacitance else stop
        p = f"p{slew_index}{load_index}"
        lines += _params({"ta": first * 1e-9, "ra": ramp * 1e-9, "tfa": first_fall * 1e-9, "fa": ramp * 1e-9,
                          "tcf": clock_fall * 1e-9, "tckf": clock_ramp * 1e-9, "tnext": clock_rise * 1e-9,
                          "tb": start * 1e-9, "tfb": (fall if capacitance else end + 1) * 1e-9,
                          "cl": load * 1e-15})
        lines += ["reset", f"tran 1p {end:.6g}n 0 {_step(load)}p"]
        lines += _check(f"{p}w", node_d, clock_fall, vdd, x_low=False)
        lines += _check(p, node_d, start, vdd)
        lines += [
            f"meas tran {p}_delay trig v({job.pin.lower()}) val={vdd / 2:.6g} rise=1 from={start:.6g}n "
            f"targ v(x) val={vdd / 2:.6g} rise=1 from={start:.6g}n",
            f"meas tran {p}_slew trig v(x) val={0.2 * vdd:.6g} rise=1 from={start:.6g}n "
            f"targ v(x) val={0.8 * vdd:.6g} rise=1 from={start:.6g}n",
            f"meas tran {p}_quiet avg i(vvdd) from={start - 0.1:.6g}n to={start:.6g}n",
            f"meas tran {p}_charge integ i(vvdd) from={start:.6g}n to={stop:.6g}n",
            f"let {p}_energy = -{vdd:.6g}*({p}_charge - {p}_quiet*{(stop - start) * 1e-9:.6g})"
            f" - {load * 1e-15:.6g}*{vdd:.6g}^2",
        ]
        names = ["state", "delay", "slew", "energy"]
        expect.append(f"{p}w_state")

        # the pin's charge over its rise and, with X held, its fall, at the capacitance point only
        if capacitance:
            lines += [
                f"meas tran {p}_pin_rise integ i(v{job.pin.lower()}) from={start:.6g}n to={fall:.6g}n",
                f"meas tran {p}_pin_fall integ i(v{job.pin.lower()}) from={fall:.6g}n to={end:.6g}n",
            ]
            names += ["pin_rise", "pin_fall"]
        for name in names:
            if name != "state":
                lines.append(f"echo \"{p}_{name} = $&{p}_{name}\"")
            expect.append(f"{p}_{name}")
    return "\n".join(lines + _footer()), expect


def precharge_edge(target, corner):
    """When CLK falls in the precharge runs: long enough after the input's rise at 0.3 ns for X to
    settle at the largest load. The diode-footed gate's D keeps creeping down while CLK is high,
    which slows its precharge, so this time is kept the same at every point."""
    return 0.3 + target.evaluate_ns * _slow(target, corner) + _settle(target, corner, max(LOADS_FF))


def fall_deck(job):
    """CLK falling after an evaluation by JOB.side, which has fallen again: X is held high until then."""
    target, corner = job.target, job.corner
    vdd = CORNERS[corner].vdd
    lines = _header(target, corner, f"fall after {job.side}", job.side)
    expect = []
    rise = 0.3
    for slew_index, load_index in job.points:
        slew = SLEWS_PS[slew_index] * 1e-3
        load = LOADS_FF[load_index]
        ramp = slew * RAMP
        edge = precharge_edge(target, corner)
        stop = edge + ramp + (FALL_SETTLE_NS + FALL_SETTLE_NS_PER_FF * load) * _slow(target, corner)
        data_fall = edge - 0.2
        p = f"p{slew_index}{load_index}"
        lines += _params({"ta": rise * 1e-9, "ra": DATA_SLEW_PS * RAMP * 1e-12,
                          "tfa": data_fall * 1e-9, "fa": DATA_SLEW_PS * RAMP * 1e-12,
                          "tcf": edge * 1e-9, "tckf": ramp * 1e-9, "cl": load * 1e-15})
        lines += ["reset", f"tran 1p {stop:.6g}n 0 {_step(load)}p"]
        lines += _check(p, f"xdut.{target.dynamic}", edge, vdd, x_low=False)
        lines += [
            f"meas tran {p}_delay trig v(clk) val={vdd / 2:.6g} fall=1 targ v(x) val={vdd / 2:.6g} fall=1",
            f"meas tran {p}_slew trig v(x) val={0.8 * vdd:.6g} fall=1 targ v(x) val={0.2 * vdd:.6g} fall=1",
            f"meas tran {p}_quiet avg i(vvdd) from={edge - 0.1:.6g}n to={edge:.6g}n",
            f"meas tran {p}_charge integ i(vvdd) from={edge:.6g}n to={stop:.6g}n",
            f"let {p}_energy = -{vdd:.6g}*({p}_charge - {p}_quiet*{(stop - edge) * 1e-9:.6g})",
        ]
        for name in ("delay", "slew", "energy"):
            lines.append(f"echo \"{p}_{name} = $&{p}_{name}\"")
        expect += [f"{p}_{name}" for name in ("state", "delay", "slew", "energy")]
    return "\n".join(lines + _footer()), expect


def clock_deck(job):
    """CLK rising and falling with every input low: its charge and the supply energy of each edge."""
    target, corner = job.target, job.corner
    vdd = CORNERS[corner].vdd
    lines = _header(target, corner, "clock", None)
    ramp = DATA_SLEW_PS * RAMP * 1e-3
    rise, fall, load = 0.3, 1.3, CAP_LOAD_FF
    stop = fall + ramp + 0.7
    lines += _params({"tcr": rise * 1e-9, "tck": ramp * 1e-9, "tcf": fall * 1e-9, "tckf": ramp * 1e-9,
                      "cl": load * 1e-15})
    lines += ["reset", f"tran 1p {stop:.6g}n 0 {_step(load)}p"]
    lines += _check("c", f"xdut.{target.dynamic}", rise, vdd)
    lines += _check("e", f"xdut.{target.dynamic}", fall, vdd)
    lines += _check("z", f"xdut.{target.dynamic}", stop, vdd)
    lines += [
        f"meas tran c_quiet avg i(vvdd) from={rise - 0.1:.6g}n to={rise:.6g}n",
        f"meas tran c_rise_charge integ i(vvdd) from={rise:.6g}n to={fall:.6g}n",
        f"meas tran c_fall_charge integ i(vvdd) from={fall:.6g}n to={stop:.6g}n",
        f"meas tran c_pin_rise integ i(vclk) from={rise:.6g}n to={fall:.6g}n",
        f"meas tran c_pin_fall integ i(vclk) from={fall:.6g}n to={stop:.6g}n",
        f"let c_rise_energy = -{vdd:.6g}*(c_rise_charge - c_quiet*{(fall - rise) * 1e-9:.6g})",
        f"let c_fall_energy = -{vdd:.6g}*(c_fall_charge - c_quiet*{(stop - fall) * 1e-9:.6g})",
    ]
    expect = ["c_state", "e_state", "z_state"]
    for name in ("rise_energy", "fall_energy", "pin_rise", "pin_fall"):
        lines.append(f"echo \"c_{name} = $&c_{name}\"")
        expect.append(f"c_{name}")
    return "\n".join(lines + _footer()), expect


def bias_deck(job):
    """Each bias pin ramped from 0 to VDD in precharge, the fixture left out: its charge."""
    target, corner = job.target, job.corner
    lines = _header(target, corner, "bias pins", None, fixture=False)
    ramp = DATA_SLEW_PS * RAMP * 1e-3
    start, settle = 0.3, 0.7
    stop = start + ramp + settle
    index = lines.index(".control")
    lines[index:index] = [f"V{pin.lower()} {pin.lower()} 0 pwl(0 0 {start}n 0 {start + ramp:.6g}n {{vdd}})"
                          for pin in target.bias_pins]
    lines += [f"alterparam tcr = {2 * stop * 1e-9:.6g}", "reset", f"tran 1p {stop:.6g}n 0 {MAX_STEP_PS}p"]
    expect = []
    for pin in target.bias_pins:
        name = f"b_{pin.lower()}"
        lines += [f"meas tran {name} integ i(v{pin.lower()}) from={start:.6g}n to={stop:.6g}n",
                  f"echo \"{name} = $&{name}\""]
        expect.append(name)
    return "\n".join(lines + _footer()), expect


def setup_deck(job):
    """Bisection on how close to CLK's fall the pin may rise (X still reaches 90%) and fall (X's fall
    delayed by at most 10%, D kept in the next evaluation), both as the time from the pin's 50% point
    to CLK's."""
    target, corner = job.target, job.corner
    vdd = CORNERS[corner].vdd
    lines = _header(target, corner, f"setup {job.pin}", job.pin)
    node_d = f"xdut.{target.dynamic}"
    ramp = DATA_SLEW_PS * RAMP * 1e-3
    clock_ramp = CLOCK_SLEW_PS * RAMP * 1e-3
    evaluate = target.evaluate_ns * _slow(target, corner)
    edge = 0.3 + evaluate + 0.4
    stop = edge + clock_ramp + _settle(target, corner, CAP_LOAD_FF)
    window = evaluate + 0.4
    common = {"tcf": edge * 1e-9, "tckf": clock_ramp * 1e-9, "cl": CAP_LOAD_FF * 1e-15,
              "ra": ramp * 1e-9, "fa": ramp * 1e-9}
    half = ramp / 2

    # rise: the pin's 50% point comes 'offset' before CLK's 50% point
    # A reset starts a new plot, so the search bounds are kept in variables, not vectors.
    lines += _params(common)
    lines += ["set lo = 0", f"set hi = {window:.6g}"]
    lines += [f"alterparam ta = {(edge + clock_ramp / 2 - window - half) * 1e-9:.6g}",
              f"alterparam tfa = {(stop + 1) * 1e-9:.6g}",
              "reset", f"tran 1p {stop:.6g}n 0 {SETUP_STEP_PS}p",
              f"meas tran s_xmax max v(x) from={edge - window - 0.1:.6g}n to={stop:.6g}n",
              f"if s_xmax < {0.9 * vdd:.6g}",
              "  echo \"s_rise_range = 1\"",
              "else",
              "  echo \"s_rise_range = 0\"",
              "end",
              f"repeat {SETUP_STEPS}",
              "  let mid = ($lo + $hi)/2",
              "  set mid = \"$&mid\"",
              f"  let start = {(edge + clock_ramp / 2 - half) * 1e-9:.6g} - $mid*1e-9",
              "  set start = \"$&start\"",
              "  alterparam ta = $start",
              "  reset",
              f"  tran 1p {stop:.6g}n 0 {SETUP_STEP_PS}p",
              f"  meas tran s_xmax max v(x) from={edge - window - 0.1:.6g}n to={stop:.6g}n",
              f"  if s_xmax < {0.9 * vdd:.6g}",
              "    set lo = $mid",
              "  else",
              "    set hi = $mid",
              "  end",
              "end",
              "echo \"s_rise = $hi\""]

    # fall: the reference is the pin fallen 0.3 ns before CLK, then the fall moves later. A run
    # passes if X's fall is at most 10% slower and D stays above 90% of VDD through the next
    # evaluation with every input low, which a charge left on the network would pull down.
    rise_at = edge - window
    following = edge + clock_ramp + PRECHARGE_NS
    end = following + clock_ramp + PRECHARGE_NS
    late_limit = -FALL_SEARCH_NS
    lines += [f"alterparam ta = {rise_at * 1e-9:.6g}",
              f"alterparam tnext = {following * 1e-9:.6g}",
              f"alterparam tfa = {(edge + clock_ramp / 2 - 0.3 - half) * 1e-9:.6g}",
              "reset", f"tran 1p {end:.6g}n 0 {SETUP_STEP_PS}p",
              f"meas tran s_ref trig v(clk) val={vdd / 2:.6g} fall=1 targ v(x) val={vdd / 2:.6g} fall=1",
              "set reference = \"$&s_ref\"",
              f"set flo = {late_limit:.6g}",
              "set fhi = 0.3",
              "repeat " + str(SETUP_STEPS),
              "  let mid = ($flo + $fhi)/2",
              "  set mid = \"$&mid\"",
              f"  let fall = {(edge + clock_ramp / 2 - half) * 1e-9:.6g} - $mid*1e-9",
              "  set fall = \"$&fall\"",
              "  alterparam tfa = $fall",
              "  reset",
              f"  tran 1p {end:.6g}n 0 {SETUP_STEP_PS}p",
              f"  meas tran s_fd trig v(clk) val={vdd / 2:.6g} fall=1 targ v(x) val={vdd / 2:.6g} fall=1",
              f"  meas tran s_dmin min v({node_d}) from={following + clock_ramp:.6g}n to={end:.6g}n",
              f"  if (s_fd > 1.1*$reference) | (s_dmin < {0.9 * vdd:.6g})",
              "    set flo = $mid",
              "  else",
              "    set fhi = $mid",
              "  end",
              "end",
              "echo \"s_fall = $fhi\"",
              "echo \"s_fall_low = $flo\""]
    return "\n".join(lines + _footer()), ["s_rise_range", "s_rise", "s_fall", "s_fall_low"]


DECKS = {"rise": rise_deck, "fall": fall_deck, "clock": clock_deck, "setup": setup_deck, "bias": bias_deck}


def run_job(job, folder):
    deck, expect = DECKS[job.kind](job)
    name = f"{job.kind}_{job.pin or job.side}".replace("/", "_")
    began = time.perf_counter()
    figures = spice.run(deck, Path(folder) / job.target.cell / job.corner / name, name, expect)
    seconds = time.perf_counter() - began
    bad = [key for key, value in figures.items() if key.endswith("_state") and value != 0]
    if bad:
        raise CharacterizeError(f"{job.target.cell} {job.corner} {name}: the gate was not in its "
                                f"expected state before {', '.join(bad)}")
    if job.kind == "setup" and figures["s_rise_range"] != 0:
        raise CharacterizeError(f"{job.target.cell} {job.corner} {name}: X never reached 90% of VDD "
                                "even with the pin rising at the start of the search")
    return job, figures, seconds


# assembling the model

def nearest_full(probes, full_pins, pin):
    """The fully characterised pin whose probe points agree with PIN's within the tolerance, or None."""
    candidates = []
    for full in full_pins:
        differences = []
        for point in PROBES:
            for quantity in ("delay", "slew"):
                mine = probes[pin][point][quantity]
                theirs = probes[full][point][quantity]
                differences.append(abs(mine - theirs) / abs(theirs))
        if max(differences) <= SHARE_TOLERANCE:
            candidates.append((max(differences), full))
    return min(candidates)[1] if candidates else None


def _table(points, quantity, scale):
    return Table([s * 1e-3 for s in SLEWS_PS], [c * 1e-3 for c in LOADS_FF],
                 [[points[(i, j)][quantity] * scale for j in range(len(LOADS_FF))]
                  for i in range(len(SLEWS_PS))])


def _points(figures, indices):
    points = {}
    for i, j in indices:
        p = f"p{i}{j}"
        points[(i, j)] = {key[len(p) + 1:]: value for key, value in figures.items() if key.startswith(p + "_")}
    return points


def slowest_side(falls):
    """The side state with the full precharge table, which must be the slowest at every probe point
    within the tolerance; a slower probed side state stops the run."""
    full = [side for side, points in falls.items() if len(points) == len(full_grid())]
    if len(full) != 1:
        raise CharacterizeError(f"expected one side state with a full table, found {len(full)}")
    for side, points in falls.items():
        for point in points:
            for quantity in ("delay", "slew"):
                theirs = points[point][quantity]
                mine = falls[full[0]][point][quantity]
                if theirs > mine * (1 + SHARE_TOLERANCE):
                    raise CharacterizeError(f"precharge after {side} is {theirs / mine - 1:.1%} slower "
                                            f"in {quantity} than after {full[0]}; characterise it fully")
    return full[0]


def full_grid():
    return tuple((i, j) for i in range(len(SLEWS_PS)) for j in range(len(LOADS_FF)))


def plan(target, corner, full_pins):
    jobs = []
    for pin in target.inputs:
        points = full_grid() if pin in full_pins else PROBES
        jobs.append(Job(target, corner, "rise", pin, points))
        if pin in full_pins:
            jobs.append(Job(target, corner, "setup", pin))
            points = full_grid() if pin == full_pins[0] else PROBES
            jobs.append(Job(target, corner, "fall", "", points, pin))
    jobs.append(Job(target, corner, "clock", target.clock))
    if target.bias_pins:
        jobs.append(Job(target, corner, "bias", "bias"))
    return jobs


def assemble(target, corner, results, leakage):
    """Build the cell's model from finished jobs, sharing tables only where the probes agree."""
    c = CORNERS[corner]
    vdd = c.vdd
    rise_points, setups, falls, clock, bias = {}, {}, {}, None, None
    for job, figures, _ in results:
        if job.kind == "rise":
            rise_points[job.pin] = _points(figures, job.points)
        elif job.kind == "setup":
            fall = figures["s_fall"]
            if figures["s_fall_low"] <= -FALL_SEARCH_NS + 1e-9:
                fall = -FALL_SEARCH_NS
            setups[job.pin] = (figures["s_rise"], fall)
        elif job.kind == "fall":
            falls[job.side] = _points(figures, job.points)
        elif job.kind == "clock":
            clock = figures
        elif job.kind == "bias":
            bias = figures
    missing = [pin for pin in target.inputs if pin not in rise_points]
    if target.bias_pins and bias is None:
        missing.append("the bias pins")
    if missing or clock is None or not falls or set(falls) != set(setups):
        raise CharacterizeError(f"{target.cell} {corner}: runs missing for {', '.join(missing) or 'CLK'}")

    full_pins = [pin for pin, points in rise_points.items() if len(points) == len(full_grid())]
    arcs, shared = {}, {}
    for pin in target.inputs:
        source = pin if pin in full_pins else nearest_full(rise_points, full_pins, pin)
        if source is None:
            raise CharacterizeError(f"{target.cell} {corner}: pin {pin} agrees with no full pin within "
                                    f"{SHARE_TOLERANCE:.0%}; characterise it fully")
        shared[pin] = source
        if source not in setups:
            raise CharacterizeError(f"{target.cell} {corner}: full pin {source} has no setup run")
        points = rise_points[source]
        arcs[pin] = Arc(_table(points, "delay", 1e9), _table(points, "slew", 1e9),
                        _table(points, "energy", 1e12))

    slowest = falls[slowest_side(falls)]
    clock_fall = Arc(_table(slowest, "delay", 1e9), _table(slowest, "slew", 1e9),
                     _table(slowest, "energy", 1e12))

    capacitance = {}
    for pin in target.inputs:
        probe = rise_points[pin][PROBES[0]]
        capacitance[pin] = (-probe["pin_rise"] / vdd * 1e12, probe["pin_fall"] / vdd * 1e12)
    capacitance[target.clock] = (-clock["c_pin_rise"] / vdd * 1e12, clock["c_pin_fall"] / vdd * 1e12)
    for pin in target.bias_pins:
        charge = -bias[f"b_{pin.lower()}"] / vdd * 1e12
        capacitance[pin] = (charge, charge)
    for pin, (rise_cap, fall_cap) in capacitance.items():
        if rise_cap <= 0 or fall_cap <= 0:
            raise CharacterizeError(f"{target.cell} {corner}: pin {pin} reads a capacitance of "
                                    f"{rise_cap:.4g}, {fall_cap:.4g} pF")

    model = CellModel(
        name=target.cell, area=target.area, inputs=list(target.inputs), clock=target.clock,
        output=target.output, capacitance=capacitance, rise=arcs, clock_fall=clock_fall,
        setup={pin: setups[shared[pin]] for pin in target.inputs},
        pin_energy={target.clock: (clock["c_rise_energy"] * 1e12, clock["c_fall_energy"] * 1e12)},
        leakage=leakage, bias_pins=list(target.bias_pins))
    return model, shared


def leakage_deck(target, corner):
    """Power drawn from the supply, CLK and A0 in three held states, each entered from a precharge."""
    c = CORNERS[corner]
    vdd = c.vdd
    active = target.inputs[0]
    lines = _header(target, corner, "leakage", active)
    never = 10 * target.leakage_us * 1e-6     # later than the run ends
    states = (("precharge", {"tcr": never, "ta": 2 * never}),
              ("evaluate", {"tcr": 0.1e-9, "ta": 2 * never}),
              ("discharged", {"tcr": 0.1e-9, "ta": 0.3e-9}))
    expect = []
    for name, values in states:
        lines += _params({"tcf": 3 * never, "tnext": 4 * never, "tfa": 5 * never, "tb": 6 * never,
                          "tfb": 7 * never, "ra": DATA_SLEW_PS * RAMP * 1e-12, **values})
        lines += ["reset", f"tran 10p {target.leakage_us:g}u 0 {target.leakage_us:g}n",
                  f"let p_all = -(v(vdd)*i(vvdd) + v(clk)*i(vclk) + v({active.lower()})*i(v{active.lower()}))",
                  f"meas tran l_{name} avg p_all from={0.8 * target.leakage_us:g}u to={target.leakage_us:g}u",
                  f"meas tran l_{name}_d find v(xdut.{target.dynamic}) at={target.leakage_us:g}u",
                  f"echo \"l_{name} = $&l_{name}\"",
                  f"echo \"l_{name}_d = $&l_{name}_d\""]
        expect += [f"l_{name}", f"l_{name}_d"]
    return "\n".join(lines + _footer()), expect


def bias_cell_leakage(cell, ports, netlist, corner, folder):
    """Standby power of a cell with no logic and its outputs unloaded, in pW."""
    if not Path(netlist).is_file():
        raise CharacterizeError(f"{cell}: extracted netlist {netlist} is missing; run signoff extract first")
    c = CORNERS[corner]
    lines = [f"* ardom characterize {cell} {corner} standby"] + spice.model_lines(c.process)
    lines += [f".temp {c.temp:g}", f".include \"{Path(netlist).resolve()}\"",
              f"Xcell {' '.join('0' if p == 'VSS' else p.lower() for p in ports)} {cell}",
              f"Vvdd vdd 0 {c.vdd:g}",
              ".control", "set num_threads=1", "op",
              f"let standby = -{c.vdd:g} * i(vvdd) * 1e12", "echo \"standby = $&standby\""]
    figures = spice.run("\n".join(lines + _footer()), Path(folder) / cell / corner, "standby", ["standby"])
    return figures["standby"]


def leakage_states(target, corner, figures):
    vdd = CORNERS[corner].vdd
    low = "&".join(f"!{pin}" for pin in target.inputs)
    d_precharge, d_evaluate = figures["l_precharge_d"], figures["l_evaluate_d"]
    if d_precharge < 0.9 * vdd or d_evaluate < 0.9 * vdd:
        raise CharacterizeError(f"{target.cell} {corner}: the precharged state was lost in a leakage run")
    return [(f"!{target.clock}&{low}", figures["l_precharge"] * 1e12),
            (f"{target.clock}&{low}", figures["l_evaluate"] * 1e12),
            (f"{target.clock}&{target.inputs[0]}", figures["l_discharged"] * 1e12)]


def _leakage_job(target, corner, folder):
    deck, expect = leakage_deck(target, corner)
    began = time.perf_counter()
    figures = spice.run(deck, Path(folder) / target.cell / corner / "leakage", "leakage", expect)
    return figures, time.perf_counter() - began


def _runs(job):
    """Transients in a job: one a table point, two searches and their two checks a setup."""
    return len(job.points) or (2 * SETUP_STEPS + 2 if job.kind == "setup" else 1)


def _cost(job):
    """A rough measure of a job's simulated time, to start the longest first."""
    return _runs(job) * _settle(job.target, job.corner, max(LOADS_FF))


def characterize(targets, corners, folder, full_pins_of, jobs=None, log=print):
    """Run every deck over the cores; return {corner: [models]} and the rows of the run record."""
    for target in targets:
        if not target.netlist.is_file():
            raise CharacterizeError(f"{target.cell}: extracted netlist {target.netlist} is missing; "
                                    "run signoff extract first")
        text = target.netlist.read_text()
        if f".subckt {target.cell} " not in text or ".ends" not in text:
            raise CharacterizeError(f"{target.cell}: {target.netlist} holds no subcircuit {target.cell}")
        for netlist, instance in target.fixture:
            if not Path(netlist).is_file():
                raise CharacterizeError(f"{target.cell}: the fixture's netlist {netlist} is missing; "
                                        "run signoff extract first")
    work = []
    for target in targets:
        for corner in corners:
            work += plan(target, corner, full_pins_of(target))
    work.sort(key=lambda job: -_cost(job))
    workers = jobs or len(os.sched_getaffinity(0)) or 1
    began = time.perf_counter()
    results, leakages = [], {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, job, folder) for job in work]
        leak_futures = {(t.cell, c): pool.submit(_leakage_job, t, c, folder) for t in targets for c in corners}
        for future in futures:
            results.append(future.result())
        for key, future in leak_futures.items():
            leakages[key] = future.result()
    wall = time.perf_counter() - began

    models, rows = {corner: [] for corner in corners}, []
    points = sum(_runs(job) for job, _, _ in results) + 3 * len(leakages)
    for target in targets:
        for corner in corners:
            mine = [r for r in results if r[0].target == target and r[0].corner == corner]
            figures, _ = leakages[(target.cell, corner)]
            model, shared = assemble(target, corner, mine, leakage_states(target, corner, figures))
            models[corner].append(model)
            for job, _, seconds in mine:
                rows.append({"cell": target.cell, "corner": corner, "deck": job.kind,
                             "pin": job.pin or job.side, "points": _runs(job),
                             "table_from": shared.get(job.pin, "") if job.kind == "rise" else "",
                             "seconds": f"{seconds:.2f}"})
    log(f"characterize: {points} points in {wall:.1f} s on {workers} workers, "
        f"{wall * workers / points:.2f} s a point")
    return models, rows, {"points": points, "seconds": wall, "workers": workers}


def write_record(path, rows, summary, command):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {command}: {summary['points']} points in {summary['seconds']:.0f} s "
                     f"on {summary['workers']} workers ({summary['seconds'] * summary['workers'] / summary['points']:.2f} s a point)\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
