"""The read port's timing at one corner: OpenSTA's report of block/margins.tcl, read and judged."""

import argparse
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ardom import liberty

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "block" / "margins.tcl"
KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
OUR_LIBERTY = {"tt": "lib/ardom_tt_1p20V_25C.lib", "ss": "lib/ardom_ss_1p08V_125C.lib"}
INPUTS = 16
SECTIONS = ("order", "paths", "gating", "margins")
ORDERED = ("u_clkg", "u_wck")


class MarginError(ValueError):
    pass


@dataclass
class Margin:
    gate: str
    cell: str
    pin: str
    edge: str              # rise: clkg rises before the input; fall: the input falls before clkg
    clkg: float            # ns, at the gate's CLK pin
    arrival: float         # ns, at the input pin
    clkg_slew: float
    input_slew: float

    @property
    def margin(self):
        return self.arrival - self.clkg if self.edge == "rise" else self.clkg - self.arrival


@dataclass
class Gating:
    """A wordline or gate-input AND: its data input may change only while its clock input is low."""
    cell: str
    data: str
    clock: str
    clock_fall: float      # ns, the clock's latest fall at the AND
    clock_rise: float      # ns, its earliest rise, in the cycle before the next one's
    data_early: float      # ns, the data's earliest change after a falling edge
    data_late: float

    def hold(self):
        return self.data_early - self.clock_fall

    def setup(self, period):
        return self.clock_rise + period - self.data_late


@dataclass
class Report:
    corner: str = ""
    period: float = 0.0
    parasitics: str = ""
    order: dict = field(default_factory=dict)         # (cell, edge): (clk at A, the delayed clock at B)
    gating: list = field(default_factory=list)        # Gating
    paths: list = field(default_factory=list)         # (kind, gate, start, end, slack)
    arrivals: dict = field(default_factory=dict)      # (kind, gate): data arrival at the capture flop, ns
    margins: list = field(default_factory=list)


def _numbers(fields, what, line_number):
    try:
        values = [float(text) for text in fields]
    except ValueError:
        raise MarginError(f"line {line_number}: {what} holds a field that is not a number") from None
    if any(value != value or abs(value) == float("inf") for value in values):
        raise MarginError(f"line {line_number}: {what} holds a value that is not finite")
    return values


def parse(text):
    """Every line must be one the script writes; any other fails the read."""
    report = Report()
    section, seen = None, []
    for line_number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        word = fields[0]
        if section is None:
            if word == "corner" and len(fields) == 2:
                report.corner = fields[1]
            elif word == "period_ns" and len(fields) == 2:
                report.period = _numbers(fields[1:], "the period", line_number)[0]
            elif word == "parasitics" and len(fields) == 2 and fields[1] in ("none", "spef"):
                report.parasitics = fields[1]
            elif word == "section" and len(fields) == 2 and fields[1] in SECTIONS and fields[1] not in seen:
                section = fields[1]
            else:
                raise MarginError(f"line {line_number}: unparsed line: {line}")
            continue
        if fields == ["end", section]:
            seen.append(section)
            section = None
        elif section == "order" and word == "order" and len(fields) == 5 and fields[2] in ("rise", "fall"):
            report.order[(fields[1], fields[2])] = tuple(_numbers(fields[3:], "an order line", line_number))
        elif section == "gating" and word == "gating" and len(fields) == 4 and fields[3] == "none":
            raise MarginError(f"line {line_number}: no arrival at {fields[1]}/{fields[2]}")
        elif section == "gating" and word == "gating" and len(fields) == 8:
            values = _numbers(fields[4:], "a gating line", line_number)
            report.gating.append(Gating(fields[1], fields[2], fields[3], *values))
        elif section == "paths" and word == "path" and len(fields) == 4 and fields[3] == "none":
            raise MarginError(f"line {line_number}: no {fields[1]} path through {fields[2]}")
        elif section == "paths" and word == "path" and len(fields) == 7 and fields[1] in ("setup", "hold"):
            slack, arrival = _numbers(fields[5:], "a path line", line_number)
            report.paths.append((fields[1], fields[2], fields[3], fields[4], slack))
            report.arrivals[(fields[1], fields[2])] = arrival
        elif section == "margins" and word == "margin" and len(fields) == 5 and fields[4] == "none":
            raise MarginError(f"line {line_number}: no clock path to {fields[1]}/{fields[3]}")
        elif section == "margins" and word == "margin" and len(fields) == 9 and fields[4] in ("rise", "fall"):
            values = _numbers(fields[5:], "a margin line", line_number)
            report.margins.append(Margin(fields[1], fields[2], fields[3], fields[4], *values))
        else:
            raise MarginError(f"line {line_number}: unparsed line: {line}")
    if section is not None:
        raise MarginError(f"the {section} section has no end")
    missing = [name for name in SECTIONS if name not in seen]
    if missing:
        raise MarginError(f"the report has no {', '.join(missing)} section")
    if not report.corner or not report.parasitics or report.period <= 0:
        raise MarginError("the report does not name its corner, parasitics and period")
    wanted = {(cell, edge) for cell in ORDERED for edge in ("rise", "fall")}
    if set(report.order) != wanted:
        raise MarginError(f"the order section needs a rise and a fall line of {' and '.join(ORDERED)}")
    if not report.gating:
        raise MarginError("the gating section is empty")
    if not report.paths:
        raise MarginError("the paths section is empty")
    _complete(report.margins)
    return report


def _complete(margins):
    """Each gate found must give both edges of all its inputs, once each."""
    if not margins:
        raise MarginError("the margins section names no dynamic gate")
    found = {}
    for margin in margins:
        key = (margin.pin, margin.edge)
        if key in found.setdefault(margin.gate, set()):
            raise MarginError(f"{margin.gate}/{margin.pin} {margin.edge} is given twice")
        found[margin.gate].add(key)
    wanted = {(f"A{index}", edge) for index in range(INPUTS) for edge in ("rise", "fall")}
    for gate, keys in found.items():
        if keys != wanted:
            missing = sorted(f"{pin} {edge}" for pin, edge in wanted - keys)
            raise MarginError(f"{gate} lacks {', '.join(missing[:4])}")


@dataclass
class Constraints:
    """The gates' characterised constraint of an input falling against CLK falling, and the slew
    thresholds that turn a slew into a whole edge."""
    fall: dict             # (cell, pin): ns
    slew_span: float       # fraction of the swing between the slew thresholds


def constraints(path):
    library = liberty.read(Path(path))
    try:
        lower = float(library["slew_lower_threshold_pct_fall"])
        upper = float(library["slew_upper_threshold_pct_fall"])
    except (KeyError, TypeError, ValueError):
        raise MarginError(f"{path} gives no slew thresholds") from None
    fall = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                if str(timing["timing_type"]) != "setup_falling":
                    continue
                values = timing.get_group("fall_constraint").get_array("values")
                fall[(name, str(pin.args[0]).strip('"'))] = float(values.flat[0]) if hasattr(values, "flat") \
                    else float(values[0][0])
    if not fall:
        raise MarginError(f"{path} has no setup_falling constraint")
    return Constraints(fall, (upper - lower) / 100)


def required(margin, limits):
    """A margin must cover the cell's constraint and keep the two edges apart over their whole
    swing, not only at their 50% points."""
    key = (margin.cell, margin.pin)
    if key not in limits.fall:
        raise MarginError(f"the Liberty has no constraint for {margin.cell} {margin.pin}")
    overlap = (margin.clkg_slew + margin.input_slew) / (2 * limits.slew_span)
    return max(limits.fall[key], overlap)


@dataclass
class Verdict:
    failures: list
    worst: dict            # (gate, edge): (margin, required, pin)
    paths: list
    gating: dict           # (hold or setup, wordline or input): (ns, AND)


def judge(report, limits):
    failures, worst, gated = [], {}, {}
    for (cell, edge), (direct, delayed) in sorted(report.order.items()):
        if direct > delayed:
            failures.append(f"order {cell} {edge}: clk arrives at {direct:.4f} ns, after the delayed "
                            f"clock at {delayed:.4f} ns")
    for gating in report.gating:
        for kind, value in (("hold", gating.hold()), ("setup", gating.setup(report.period))):
            if value < 0:
                failures.append(f"gating {kind} at {gating.cell}/{gating.data}: {value:.4f} ns")
            key = (kind, "wordline" if gating.cell.startswith("u_wl") else "input")
            if key not in gated or value < gated[key][0]:
                gated[key] = (value, gating.cell)
    for kind, gate, start, end, slack in report.paths:
        if slack < 0:
            failures.append(f"{kind} through {gate} ({start} to {end}): slack {slack:.4f} ns")
    for margin in report.margins:
        need = required(margin, limits)
        value = margin.margin
        if value < need:
            failures.append(f"{margin.gate}/{margin.pin} {margin.edge}: margin {value:.4f} ns against "
                            f"{need:.4f} ns")
        key = (margin.gate, margin.edge)
        if key not in worst or value - need < worst[key][0] - worst[key][1]:
            worst[key] = (value, need, margin.pin)
    return Verdict(failures, worst, report.paths, gated)


def summary(report, verdict):
    lines = [f"corner {report.corner}, period {report.period:g} ns, parasitics {report.parasitics}"]
    for kind, gate, start, end, slack in verdict.paths:
        lines.append(f"  {kind:5s} {gate:8s} {slack:8.3f} ns  {start} to {end}")
    for (gate, edge), (value, need, pin) in sorted(verdict.worst.items()):
        lines.append(f"  {edge:4s} margin {gate:8s} {value:8.3f} ns at {pin}, needs {need:.3f} ns")
    for (kind, group), (value, cell) in sorted(verdict.gating.items()):
        lines.append(f"  gating {kind:5s} at the {group} ANDs {value:8.3f} ns at {cell}")
    for failure in verdict.failures:
        lines.append(f"  FAIL {failure}")
    lines.append(f"margins {report.corner}: {'PASS' if not verdict.failures else 'FAIL'}")
    return "\n".join(lines)


def run_sta(corner, netlist, spef, out):
    """Runs OpenSTA with block/margins.tcl and returns the report's path."""
    out.mkdir(parents=True, exist_ok=True)
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise MarginError("FLOW_HOME is not set, so the kit's Liberty can't be found")
    kit = Path(flow) / "platforms" / "ihp-sg13g2" / "lib" / KIT_LIBERTY[corner]
    ours = ROOT / OUR_LIBERTY[corner]
    for path in (kit, ours, Path(netlist)) + ((Path(spef),) if spef else ()):
        if not path.is_file():
            raise MarginError(f"{path} is missing")
    report = out / "margins.txt"
    report.unlink(missing_ok=True)
    environment = dict(os.environ, LIBERTY=f"{kit} {ours}", NETLIST=str(Path(netlist).resolve()),
                       SDC=str(ROOT / "block" / "constraint.sdc"), SPEF=str(Path(spef).resolve()) if spef else "",
                       CORNER=corner, REPORT=str(report.resolve()), FULL=str((out / "paths.rpt").resolve()))
    with open(out / "sta.log", "w") as log:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], env=environment,
                                stdout=log, stderr=subprocess.STDOUT, timeout=600)
    if result.returncode != 0:
        raise MarginError(f"OpenSTA exited with {result.returncode}; see {out / 'sta.log'}")
    if not report.is_file():
        raise MarginError(f"OpenSTA wrote no report; see {out / 'sta.log'}")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ardom.margins")
    parser.add_argument("--corner", choices=sorted(KIT_LIBERTY), required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--spef", default="")
    parser.add_argument("--out", required=True)
    parser.add_argument("--report", help="judge this report instead of running OpenSTA")
    arguments = parser.parse_args(argv)
    try:
        path = Path(arguments.report) if arguments.report else \
            run_sta(arguments.corner, arguments.netlist, arguments.spef, Path(arguments.out))
        try:
            text = path.read_text()
        except OSError as error:
            raise MarginError(f"{path} can't be read: {error.strerror}") from None
        report = parse(text)
        if report.corner != arguments.corner:
            raise MarginError(f"the report is for {report.corner}, not {arguments.corner}")
        verdict = judge(report, constraints(ROOT / OUR_LIBERTY[arguments.corner]))
    except (MarginError, liberty.LibertyError) as error:
        print(f"margins {arguments.corner}: FAIL, {error}")
        return 1
    print(summary(report, verdict))
    return 0 if not verdict.failures else 1


if __name__ == "__main__":
    sys.exit(main())
