"""Figures of the routed read port: size, the timing at tt and ss, and what couples to the bias nets."""

import argparse
import csv
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from ardom import margins, spef
from ardom.revision import revision

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss")
BIAS_NETS = ("kbias", "vref")

# clock-shaped nets by name: the clock tree, the shaping cells' outputs, wordlines and gate inputs
CLASSES = [("clock tree", re.compile(r"^(clk|clk_regs|clkd|wck|clknet_.*_clk)$")),
           ("clkg", re.compile(r"^(clkg|clknet_.*_clkg)$")),
           ("wordlines", re.compile(r"^(wordline\[\d+\]|clknet_.*_wordline\[\d+\])$")),
           ("gate inputs", re.compile(r"^in\d\[\d+\]$")),
           ("gate outputs", re.compile(r"^x\[\d\]$"))]


class BlockError(ValueError):
    pass


def size(report_json):
    try:
        metrics = json.loads(Path(report_json).read_text())
    except (OSError, ValueError) as error:
        raise BlockError(f"{report_json} can't be read: {error}") from None
    keys = {"die_um2": "finish__design__die__area", "core_um2": "finish__design__core__area",
            "cells_um2": "finish__design__instance__area__stdcell",
            "utilisation": "finish__design__instance__utilization__stdcell"}
    figures = {}
    for name, key in keys.items():
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or value != value:
            raise BlockError(f"{report_json} gives no {key}")
        figures[name] = float(value)
    return figures


def classes(couplings):
    """Sums coupling by class of net; nets in no class are summed as 'other'."""
    sums = {name: 0.0 for name, _ in CLASSES}
    sums["other"] = 0.0
    for net, value in couplings.items():
        for name, pattern in CLASSES:
            if pattern.match(net):
                sums[name] += value
                break
        else:
            sums["other"] += value
    return sums


def extract(odb, out):
    """OpenRCX with no coupling threshold; the flow's own SPEF folds couplings under 0.1 fF into
    ground."""
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise BlockError("FLOW_HOME is not set, so the kit's extraction rules can't be found")
    if not Path(odb).is_file():
        raise BlockError(f"{odb} is missing")
    out.mkdir(parents=True, exist_ok=True)
    target = out / "coupling.spef"
    target.unlink(missing_ok=True)
    environment = dict(os.environ, ODB=str(odb), SPEF=str(target),
                       RULES=str(Path(flow) / "platforms" / "ihp-sg13g2" / "rcx_patterns.rules"))
    with open(out / "coupling.log", "w") as log:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "block" / "coupling.tcl")],
                                env=environment, stdout=log, stderr=subprocess.STDOUT, timeout=600)
    if result.returncode != 0 or not target.is_file():
        raise BlockError(f"OpenRCX failed ({result.returncode}); see {out / 'coupling.log'}")
    return target.read_text()


PROBE_TOLERANCE_NS = 0.025
PROBE_SHARE = 0.10


def probes(text):
    """The read-back simulation's margins at one gate input: {(gate, pin, edge): ns}."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "probe":
            continue
        if len(fields) != 5 or fields[3] not in ("rise", "fall"):
            raise BlockError(f"unread probe line: {line}")
        try:
            value = float(fields[4])
        except ValueError:
            raise BlockError(f"unread probe line: {line}") from None
        found[(fields[1], fields[2], fields[3])] = value
    if {edge for _, _, edge in found} != {"rise", "fall"}:
        raise BlockError("the simulation printed no probe of both edges")
    return found


def compare(simulated, report):
    """Each simulated margin against OpenSTA's at the same pin, within 25 ps or 10%."""
    failures, rows = [], []
    margins_by_pin = {(m.gate, m.pin, m.edge): m.margin for m in report.margins}
    for key, value in sorted(simulated.items()):
        if key not in margins_by_pin:
            raise BlockError(f"OpenSTA gives no margin at {key[0]}/{key[1]} {key[2]}")
        sta = margins_by_pin[key]
        rows.append((key, value, sta))
        if abs(value - sta) > max(PROBE_TOLERANCE_NS, PROBE_SHARE * abs(sta)):
            failures.append(f"{key[0]}/{key[1]} {key[2]}: simulated {value:.4f} ns, OpenSTA {sta:.4f} ns")
    return failures, rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ardom.block")
    parser.add_argument("--results", default="build/block", help="6_final.v, .spef and 6_report.json")
    parser.add_argument("--out", default="build/block/timing")
    parser.add_argument("--record", help="CSV of the figures, e.g. runs/block.csv")
    parser.add_argument("--probe", action="append", default=[], metavar="CORNER=LOG",
                        help="the read-back simulation's log, whose probed margins must agree with OpenSTA's")
    arguments = parser.parse_args(argv)
    results, out = Path(arguments.results), Path(arguments.out)
    rows, failed = [], False
    logs = {}
    for entry in arguments.probe:
        corner, _, log = entry.partition("=")
        if corner not in CORNERS or not log:
            parser.error(f"--probe {entry}: give CORNER=LOG with a corner of {', '.join(CORNERS)}")
        logs[corner] = log
    run = f"make block at {revision()}"
    try:
        for name, value in size(results / "6_report.json").items():
            rows.append(("", "size", name, value))

        text = extract(results / "6_final.odb", out)
        for net in BIAS_NETS:
            couplings, total = spef.coupling(text, net)
            rows.append(("", f"{net} coupling", "total_fF", total))
            for group, value in classes(couplings).items():
                rows.append(("", f"{net} coupling", f"{group}_fF", value))

        for corner in CORNERS:
            path = margins.run_sta(corner, results / "6_final.v", results / "6_final.spef", out / corner)
            report = margins.parse(path.read_text())
            verdict = margins.judge(report, margins.constraints(ROOT / margins.OUR_LIBERTY[corner]))
            print(margins.summary(report, verdict))
            failed |= bool(verdict.failures)
            rows.append((corner, "clock", "period_ns", report.period))
            for kind, gate, _, _, slack in verdict.paths:
                rows.append((corner, gate, f"{kind}_slack_ns", slack))
                if kind == "setup":
                    rows.append((corner, gate, "read_arrival_ns", report.arrivals[(kind, gate)]))
            for (gate, edge), (value, need, pin) in sorted(verdict.worst.items()):
                rows.append((corner, gate, f"{edge}_margin_ns", value))
                rows.append((corner, gate, f"{edge}_needed_ns", need))
            for (kind, group), (value, _) in sorted(verdict.gating.items()):
                rows.append((corner, f"{group} ANDs", f"gating_{kind}_ns", value))
            if corner in logs:
                failures, compared = compare(probes(Path(logs[corner]).read_text()), report)
                for (gate, pin, edge), value, sta in compared:
                    print(f"  probe {gate}/{pin} {edge}: simulated {value:.3f} ns, OpenSTA {sta:.3f} ns")
                    rows.append((corner, f"{gate}/{pin}", f"{edge}_simulated_ns", value))
                for failure in failures:
                    print(f"  FAIL probe {failure}")
                failed |= bool(failures)
    except (BlockError, margins.MarginError, spef.SpefError, OSError) as error:
        print(f"block: FAIL, {error}")
        return 1

    for corner, subject, figure, value in rows:
        if not corner:
            print(f"  {subject:16s} {figure:18s} {value:10.3f}")
    if arguments.record:
        with open(arguments.record, "w", newline="") as handle:
            handle.write(f"# Written by python -m ardom.block, {run}\n")
            writer = csv.writer(handle)
            writer.writerow(["corner", "subject", "figure", "value"])
            for corner, subject, figure, value in rows:
                writer.writerow([corner, subject, figure, f"{value:.4f}"])
    print(f"block: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
