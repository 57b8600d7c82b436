"""Draw, extract and measure the low-swing candidates at both ends of their VREF bands into
runs/lowswing_candidates.csv."""

import argparse
import csv
import json
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ardom import benches  # noqa: E402
from ardom.revision import revision  # noqa: E402

OUTPUT = ROOT / "runs" / "lowswing_candidates.csv"
WORK = ROOT / "build" / "candidates"
BIAS = ROOT / "build" / "extracted" / "ardom_keeper_bias.spice"
CORNERS = ["tt", "ss", "ff_hot"]
LIBERTY = {"tt": "ardom_tt_1p20V_25C.lib", "ss": "ardom_ss_1p08V_125C.lib"}

# [lowswing] overrides of each candidate in um; the drawn cell is measured as it stands. Each
# candidate starts from the gate drawn before the redesign: no ME2, and E precharged from VREF
# through MEP rather than from VDD through MEN.
BEFORE = {"e_clear_width": 0, "e_precharge_width": 0.3, "e_precharge_n_width": 0}
WEAK_FOOTER = {"footer_width": 0.15, "footer_length": 1.0, "pulldown_fingers": 5, "output_n_width": 0.15,
               "output_n_length": 0.5}
E_FROM_X = {"e_clear_width": 0.3, "e_clear_length": 0.13}
CANDIDATES = {
    "drawn": None,
    "weak": {**BEFORE, **WEAK_FOOTER},
    "efromx": {**BEFORE, **E_FROM_X},
    "both": {**BEFORE, **WEAK_FOOTER, **E_FROM_X},
}

# each candidate's VREF band common to tt, ss and ff_hot (runs/lowswing_bands.csv, made by
# sizing/lowswing_bands.py), in % of VDD; the drawn cell is held to the band of E from X
BANDS = {"drawn": (55, 100), "weak": (60, 100), "efromx": (55, 100), "both": (61.25, 100)}

COLUMNS = ["kind", "candidate", "sizing", "vref_pct", "corner", "figure", "value", "seconds"]


KEPT = []                  # (candidate, VREF) read back from an earlier run on the same netlist


class CandidateError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str            # ardom measure's name, e.g. tpd_ps
    corners: tuple
    low: float = None
    high: float = None

    def meets(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


def rows_of_specification(path=ROOT / "signoff" / "ardom.limits.toml"):
    """The specification's low-swing rows that ardom measure gives, and the area. The keeper ratio
    is the bias bench's and is not ranked here."""
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    found = []
    for spec in limits["spec"]:
        bench, _, figure = spec["figure"].partition(".")
        if spec["figure"] == "ardom_or16_lowswing_1.area_um2":
            found.append(Row(spec["name"], "area_um2", ("layout",), spec.get("min"), spec.get("max")))
        if not figure.startswith("lowswing_") or bench == "bias":
            continue
        found.append(Row(spec["name"], figure.removeprefix("lowswing_"), tuple(spec.get("corners", CORNERS)),
                         spec.get("min"), spec.get("max")))
    if not found:
        raise CandidateError(f"{path} has no low-swing row")
    return found


def area(candidate):
    """The bounding box of the candidate's drawn GDS, in um2, as the specification's area rows read it."""
    import gdstk
    cell = cell_of(candidate)
    path = ROOT / "build" / "gds" / f"{cell}.gds" if CANDIDATES[candidate] is None else WORK / cell / f"{cell}.gds"
    library = gdstk.read_gds(str(path))
    top = [item for item in library.top_level() if item.name == cell]
    if not top:
        raise CandidateError(f"{candidate}: {path} has no cell {cell}")
    (x0, y0), (x1, y1) = top[0].bounding_box()
    return (x1 - x0) * (y1 - y0)


def score(figures, limits, name="candidate"):
    """Rows met and the rows' worst values over a candidate's VREF points. figures maps
    (vref, corner, figure) to a value; a figure a row needs and the record lacks stops the study."""
    met, worst = [], {}
    points = sorted({vref for vref, _, _ in figures})
    if not points:
        raise CandidateError(f"{name}: no figures")
    for row in limits:
        values = []
        for vref in points:
            for corner in row.corners:
                key = (vref, corner, row.figure)
                if key in figures:
                    values.append(figures[key])
                elif row.figure == "tpd_ps" and (vref, corner, "tpd_x_pct") in figures:
                    # a read that did not evaluate before CLK fell has X's level and no delay
                    values.append(float("inf"))
                elif row.figure == "una_mV" and (vref, corner, "una_above_mV") in figures:
                    # a gate too slow to follow the pulse at any amplitude has a bound, VDD
                    values.append(figures[(vref, corner, "una_above_mV")])
                else:
                    raise CandidateError(f"{name}: no {row.figure} at {corner} and VREF {vref:g}%")
        if all(row.meets(value) for value in values):
            met.append(row.name)
        if row.low is not None and row.high is not None:
            worst[row.name] = (min(values), max(values))
        else:
            worst[row.name] = max(values) if row.high is not None else min(values)
    return met, worst


def rank(results, limits):
    """Candidates that pass the logic check, most rows met first. A tie goes to the lower energy at
    tt where both meet the tt delay row, and to the lower tt delay where neither does."""
    ranked = []
    for name, (figures, logic) in results.items():
        if not logic:
            continue
        met, worst = score(figures, limits, name)
        delay = worst.get("lowswing_delay_tt")
        energy = worst.get("lowswing_energy_tt")
        fast = "lowswing_delay_tt" in met
        ranked.append((-len(met), 0 if fast else 1, energy if fast else delay, name))
    return [name for *_, name in sorted(ranked)]


def ideal_bias(percent, folder):
    """The drawn bias cell for KBIAS, with VREF held at a fraction of VDD by an ideal source whose
    current is drawn from VDD, so the gates' energy still pays for VREF's charge."""
    if not BIAS.is_file():
        raise CandidateError(f"{BIAS} is missing; run make extract")
    text = BIAS.read_text().replace("ardom_keeper_bias", "ardom_keeper_bias_drawn")
    fraction = percent / 100
    lines = [f"* the drawn bias cell's KBIAS with VREF at {percent:g}% of VDD from an ideal source",
             text,
             ".subckt ardom_keeper_bias KBIAS VREF VDD VSS",
             "Xdrawn KBIAS vref_drawn VDD VSS ardom_keeper_bias_drawn",
             f"Evref VREF VSS VDD VSS {fraction:.6g}",
             "Fdraw VDD VSS Evref 1",
             ".ends"]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"bias_{percent:g}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


CONFIG = """\
# Generated by sizing/lowswing_candidates.py: the low-swing candidates, for signoff's drawn
# checks and extraction.
include = "signoff/ardom.limits.toml"

[library]
cells = [{cells}]
layout = "build/candidates/{{cell}}/{{cell}}.gds"
schematic = "build/candidates/{{cell}}/{{cell}}.spice"
lef = ["build/candidates/{{cell}}/{{cell}}.lef"]
precharge = "!CLK"
bias = {{KBIAS = "open", VREF = "open"}}
fixture = "xbias KBIAS VREF VDD VSS ardom_keeper_bias"
"""


def cell_of(candidate):
    return "ardom_or16_lowswing_1" if CANDIDATES[candidate] is None else f"ardom_or16_lscand_{candidate}"


def draw(names):
    """Writes the candidates' views and the configuration that names them, and extracts each with
    signoff extract under its own cell name in its own folder."""
    from ardom import views
    drawn = [name for name in names if CANDIDATES[name] is not None]
    for name in drawn:
        views.write_candidate(CANDIDATES[name], cell_of(name), WORK / cell_of(name), root=ROOT)
    config = WORK / "candidates.toml"
    config.write_text(CONFIG.format(cells=", ".join(f'"{cell_of(name)}"' for name in CANDIDATES
                                                    if CANDIDATES[name] is not None)))
    for name in drawn:
        cell = cell_of(name)
        result = subprocess.run(["signoff", "extract", str(config.relative_to(ROOT)), cell, "--out",
                                 f"build/candidates/{cell}/log", "--to", f"build/candidates/{cell}/extracted"],
                                cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise CandidateError(f"{name}: signoff extract failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


def _liberty(corner, cells):
    """The committed Liberty of a corner with the drawn low-swing cell's group copied under each
    candidate's name, since a candidate has the drawn cell's pins and function."""
    text = (ROOT / "lib" / LIBERTY[corner]).read_text()
    start = text.index("  cell (ardom_or16_lowswing_1)")
    end = text.index("\n  cell (", start + 1) + 1
    group = text[start:end]
    copies = "".join(group.replace("ardom_or16_lowswing_1", cell) for cell in cells)
    path = WORK / f"candidates_{corner}.lib"
    path.write_text(text[:end] + copies + text[end:])
    return path


def logic(names):
    """signoff's logic check on each candidate at tt and ss: {name: (passed, failing items)}."""
    with open(ROOT / "signoff" / "ardom.toml", "rb") as handle:
        library = tomllib.load(handle)["library"]
    cells = [cell_of(name) for name in names if CANDIDATES[name] is not None]
    model = (ROOT / "verilog" / "ardom_or16_lowswing_1.v").read_text()
    for cell in cells:
        (WORK / cell / f"{cell}.v").write_text(model.replace("ardom_or16_lowswing_1", cell))
    lines = ['# Generated by sizing/lowswing_candidates.py: the candidates for signoff\'s logic check.',
             'include = "signoff/ardom.limits.toml"', 'name = "lscand"', "", "[library]",
             f"cells = [{', '.join(repr(cell).replace(chr(39), chr(34)) for cell in cells + ['ardom_keeper_bias'])}]",
             'layout = "build/candidates/{cell}/{cell}.gds"', 'schematic = "build/candidates/{cell}/{cell}.spice"',
             'lef = ["build/candidates/{cell}/{cell}.lef"]', 'verilog = "build/candidates/{cell}/{cell}.v"',
             'precharge = "!CLK"', f'legal = "{library["legal"]}"',
             "vectors = [" + ", ".join(f'"{step}"' for step in library["vectors"]) + "]",
             'bias = {KBIAS = "open", VREF = "open"}', 'fixture = "xbias KBIAS VREF VDD VSS ardom_keeper_bias"']
    for corner in ("tt", "ss"):
        lines += ["", "[[corner]]", f'name = "{corner}"',
                  f'lib = ["{_liberty(corner, cells).relative_to(ROOT)}"]']
    lines += ["", "[[cell]]", 'name = "ardom_keeper_bias"', 'layout = "build/gds/ardom_keeper_bias.gds"',
              'schematic = "cells/ardom_keeper_bias.spice"', 'lef = ["lef/ardom_keeper_bias.lef"]',
              'verilog = "verilog/ardom_keeper_bias.v"', 'precharge = ""', 'legal = ""', "vectors = []",
              "bias = {}", 'fixture = ""', 'reason = "the candidates\' fixture, judged in signoff/ardom.toml"']
    config = WORK / "logic.toml"
    config.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["signoff", "run", str(config.relative_to(ROOT)), "--only", "logic"], cwd=ROOT,
                            capture_output=True, text=True)
    report = ROOT / "build" / "signoff" / "lscand" / "report.json"
    if not report.is_file():
        raise CandidateError(f"signoff's logic check wrote no report:\n{result.stdout[-2000:]}")
    items = json.loads(report.read_text())["checks"]["logic"]["items"]
    verdicts = {}
    for name in names:
        cell = cell_of(name)
        if CANDIDATES[name] is None:
            continue
        mine = [item for item in items if item["name"].startswith(f"{cell}/tt/") or item["name"].startswith(f"{cell}/ss/")]
        if not mine:
            raise CandidateError(f"{name}: signoff's logic check gave no item at tt or ss")
        failing = [item["name"] for item in mine if item["status"] != "pass"]
        verdicts[name] = (not failing, failing)
    return verdicts


def netlist_of(candidate):
    cell = cell_of(candidate)
    if CANDIDATES[candidate] is None:
        path = ROOT / "build" / "extracted" / f"{cell}.spice"
    else:
        path = WORK / cell / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise CandidateError(f"{candidate}: {path} is missing")
    return cell, path


def measure(candidate, percent, jobs, fresh=False):
    """ardom measure at tt, ss and ff_hot with VREF ideal at PERCENT of VDD. The figures are kept in
    the run folder beside the netlist's text, and a later run on the same netlist reads them back."""
    cell, netlist = netlist_of(candidate)
    folder = WORK / candidate / f"vref_{percent:g}"
    kept = folder / "figures.json"
    text = netlist.read_text()
    if kept.is_file() and not fresh:
        record = json.loads(kept.read_text())
        if record["netlist"] == text:
            KEPT.append((candidate, percent))
            return [tuple(row) for row in record["rows"]]
    gate = benches.domino(cell, netlist, bias=ideal_bias(percent, folder))
    began = time.perf_counter()
    rows, _ = benches.measure([gate], CORNERS, folder / "runs", jobs)
    seconds = time.perf_counter() - began
    found = [(candidate, percent, corner, figure, value, seconds) for _, corner, figure, value in rows]
    kept.write_text(json.dumps({"netlist": text, "rows": found}))
    return found


def sizing_of(candidate):
    overrides = CANDIDATES[candidate]
    if overrides is None:
        return "as drawn"
    return " ".join(f"{key}={value:g}" for key, value in sorted(overrides.items()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("candidates", nargs="*", default=list(CANDIDATES))
    parser.add_argument("--vref", type=float, action="append", help="VREF in %% of VDD (default: the band's ends)")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("--fresh", action="store_true", help="measure again, not from the kept figures")
    arguments = parser.parse_args(argv)
    names = arguments.candidates
    measured, results, verdicts = [], {}, {}
    try:
        for name in names:
            if name not in CANDIDATES:
                raise CandidateError(f"unknown candidate {name}")
        draw(names)
        verdicts = logic(names)
        for name in names:
            figures = {}
            for percent in arguments.vref or BANDS[name]:
                rows = measure(name, percent, arguments.jobs, arguments.fresh)
                measured += rows
                figures.update({(vref, corner, figure): value for _, vref, corner, figure, value, _ in rows})
                figures[(percent, "layout", "area_um2")] = area(name)
                measured.append((name, percent, "layout", "area_um2", figures[(percent, "layout", "area_um2")], 0))
            # the drawn cell's logic is judged by signoff/ardom.toml in every CI run
            results[name] = (figures, verdicts.get(name, (True, []))[0])
        limits = rows_of_specification()
        ranking = rank(results, limits)
    except (CandidateError, benches.MeasureError) as error:
        print(f"candidates: FAIL, {error}")
        return 1

    with open(arguments.out, "w", newline="") as handle:
        handle.write(f"# generated by python sizing/lowswing_candidates.py {' '.join(argv or sys.argv[1:])} "
                     f"at {revision()}, {len(KEPT)} of the VREF points read back from earlier runs on the same "
                     "netlists; figures of ardom measure on each candidate's extraction with an ideal "
                     "VREF, and a rank row per candidate (rows met of the specification's low-swing rows "
                     "that ardom measure gives, worst over the VREF points and corners)\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for name, percent, corner, figure, value, seconds in measured:
            writer.writerow(["figure", name, sizing_of(name), f"{percent:g}", corner, figure, f"{value:.6g}",
                             f"{seconds:.0f}"])
        for name in names:
            met, worst = score(results[name][0], limits, name)
            place = ranking.index(name) + 1 if name in ranking else ""
            passed, failing = verdicts.get(name, (True, []))
            writer.writerow(["rank", name, sizing_of(name), "", "", "place", place, ""])
            writer.writerow(["rank", name, sizing_of(name), "", "", "logic",
                             "pass" if passed else "fail " + " ".join(failing), ""])
            writer.writerow(["rank", name, sizing_of(name), "", "", "rows_met", len(met), ""])
            for row in limits:
                value = worst[row.name]
                text = f"{value[0]:.6g} to {value[1]:.6g}" if isinstance(value, tuple) else f"{value:.6g}"
                writer.writerow(["rank", name, sizing_of(name), "", "", row.name,
                                 f"{text} {'met' if row.name in met else 'missed'}", ""])
            print(f"  {name:7s} place {place or '-'}, {len(met)} of {len(limits)} rows, logic "
                  f"{'pass' if passed else 'fail'}")
    print(f"candidates: {len(measured)} figures into {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
