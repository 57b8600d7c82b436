"""Find the VREF band of each low-swing OR16 candidate with sizing/lowswing_bands.sp into runs/lowswing_bands.csv."""

import argparse
import csv
import io
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ardom import benches  # noqa: E402
from ardom.revision import revision  # noqa: E402

SIZING = ROOT / "sizing"
TEMPLATE = SIZING / "lowswing_bands.sp"
GATE = ROOT / "cells" / "ardom_or16_lowswing_1.spice"
BIAS = ROOT / "cells" / "ardom_keeper_bias.spice"
OUTPUT = ROOT / "runs" / "lowswing_bands.csv"
WORK = ROOT / "build" / "lowswing_bands"
RECORD = "train.txt"

CORNERS = {"tt": 1.2, "ss": 1.08, "ff_hot": 1.32}
GRID = [40 + 1.25 * step for step in range(49)]    # VREF in percent of VDD

# train timing in ns
PERIOD = 2.0
FIRST_RISE = 1.0
RAMP = 0.05
INTO_EVALUATION = 0.2
FALL_MID = 1.0 + RAMP / 2                           # CLK's falling 50% point after its rise starts
READS = 8
STOP = FIRST_RISE + (READS + 1) * PERIOD
STEP_PS = 2
TIMEOUT_S = 900

SETTLED = 0.01               # last read against the one before, as in ardom's trains
PRECHARGED_D = 90.0
PRECHARGED_X = 10.0
IDLE_X = 10.0

REPLICA = ("MNR", "MPR", "MCK")
WEAK_FOOTER = {"MF": {"w": 0.15, "l": 1.0}, "ME": {"ng": 5}, "MON": {"w": 0.15, "l": 0.5}}
E_FROM_X = ["XME2 E X VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1"]
# The candidates are changes to the gate drawn before the redesign (no ME2, MEP from VREF), and
# were run at e3c9049; "drawn" is the gate as drawn now, run on its own with --candidates drawn
# --out runs/lowswing_bands_drawn.csv.
CANDIDATES = {
    "weak_footer": (WEAK_FOOTER, []),
    "e_from_x": ({}, E_FROM_X),
    "both": (WEAK_FOOTER, E_FROM_X),
    "drawn": ({}, []),
}

COLUMNS = ["kind", "candidate", "corner", "vdd_v", "vref_pct", "vref_v", "pass", "reads_evaluated",
           "tpd_first_ps", "tpd_last_ps", "tpd_worst_ps", "settled", "d_low_pct", "x_fall_low_pct", "idle_x_max_pct",
           "iref_avg_uA", "iref_worst_uA", "band_low_pct", "band_high_pct", "band_gaps_pct",
           "tpd_low_end_ps", "tpd_high_end_ps", "iref_avg_low_end_uA", "iref_avg_high_end_uA",
           "iref_worst_low_end_uA", "iref_worst_high_end_uA", "reason"]
FAILED = "failed"


class BandError(ValueError):
    pass


# netlists

def resize(line, changes):
    """A device line with W, L or finger count replaced. A new finger count alone keeps the finger width."""
    values = dict(re.findall(r"\b(w|l|ng)=([\d.]+)u?", line))
    if set(values) != {"w", "l", "ng"}:
        raise BandError(f"cannot read w, l and ng in '{line}'")
    width, fingers = float(values["w"]), int(values["ng"])
    if "ng" in changes and "w" not in changes:
        changes = dict(changes, w=round(width / fingers * changes["ng"], 4))
    for key, value in changes.items():
        setting = f"{value:g}" if key == "ng" else f"{value:g}u"
        line = re.sub(rf"\b{key}=\S+", f"{key}={setting}", line, count=1)
    return line


def device_lines(text, names):
    found = {}
    for line in text.splitlines():
        name = line.split()[0][1:] if line.startswith("X") else None
        if name in names:
            if name in found:
                raise BandError(f"device {name} is drawn twice")
            found[name] = line
    missing = [name for name in names if name not in found]
    if missing:
        raise BandError(f"no device {', '.join(missing)} in the netlist")
    return found


def candidate_netlist(candidate):
    changes, additions = CANDIDATES[candidate]
    text = GATE.read_text()
    drawn = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    twice = [line.split()[0][1:] for line in additions if line.split()[0] in drawn]
    if twice:
        raise BandError(f"{candidate} adds {', '.join(twice)}, which {GATE.relative_to(ROOT)} already draws")
    for name, line in device_lines(text, list(changes)).items():
        text = text.replace(line, resize(line, changes[name]), 1)
    body = "\n".join(additions)
    text = text.replace("\n.ends", f"\n{body}\n.ends" if body else "\n.ends", 1)
    return f"* {candidate}, from {GATE.relative_to(ROOT)}\n{text}"


def replica_netlist():
    lines = device_lines(BIAS.read_text(), REPLICA)
    for line in lines.values():
        nets = line.split()[1:5]
        if not set(nets) <= {"KBIAS", "VDD", "VSS"}:
            raise BandError(f"replica device reaches past KBIAS: '{line}'")
    body = "\n".join(lines[name] for name in REPLICA)
    return f"* {', '.join(REPLICA)} of {BIAS.relative_to(ROOT)}\n.subckt replica KBIAS VDD VSS\n{body}\n.ends\n"


def input_train(vdd):
    points = ["0 0"]
    for read in range(READS):
        start = FIRST_RISE + read * PERIOD + INTO_EVALUATION
        fall = FIRST_RISE + read * PERIOD + 1.0
        points += [f"{start:.4f}n 0", f"{start + RAMP:.4f}n {vdd:g}", f"{fall:.4f}n {vdd:g}",
                   f"{fall + RAMP:.4f}n 0"]
    return " ".join(points)


def deck_text(corner, vref):
    vdd = CORNERS[corner]
    text = TEMPLATE.read_text()
    for marker, value in {"@CORNER@": corner, "@VREF@": f"{vref:.6g}", "@INPUT@": input_train(vdd),
                          "@STOP@": f"{STOP:g}n", "@STEP@": f"{STEP_PS}p"}.items():
        text = text.replace(marker, value)
    return text


# runs

def folder_of(candidate, corner, percent):
    return WORK / f"{candidate}_{corner}_{percent:06.2f}"


def simulate(job):
    candidate, corner, percent = job
    vdd = CORNERS[corner]
    vref = round(percent / 100 * vdd, 6)
    folder = folder_of(candidate, corner, percent)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    shutil.copy(SIZING / "corners.lib", folder)
    (folder / "gate.spice").write_text(candidate_netlist(candidate))
    (folder / "replica.spice").write_text(replica_netlist())
    (folder / "bands.sp").write_text(deck_text(corner, vref))

    start = time.time()
    row = {"kind": "point", "candidate": candidate, "corner": corner, "vdd_v": f"{vdd:g}",
           "vref_pct": f"{percent:.2f}", "vref_v": f"{vref:.4f}"}
    try:
        result = subprocess.run(["ngspice", "-b", "bands.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S, env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        row.update(failure(f"ngspice did not finish in {TIMEOUT_S} s"))
        return row, time.time() - start
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    try:
        points = re.search(r"^points = (\d+)", result.stdout, flags=re.M)
        if result.returncode or not points:
            raise BandError(f"ngspice stopped (status {result.returncode}), see {folder.relative_to(ROOT)}/ngspice.log")
        waves = read_record(folder / RECORD, int(points.group(1)))
        row.update(judge(waves, vdd))
    except (BandError, benches.MeasureError) as error:
        row.update(failure(str(error)))
    return row, time.time() - start


def failure(reason):
    return {"pass": "no", "reads_evaluated": "0", "tpd_first_ps": FAILED, "tpd_last_ps": FAILED,
            "tpd_worst_ps": FAILED, "reason": reason}


def read_record(path, points):
    """The train record through ardom's own reader, its errors as this study's."""
    try:
        return benches.read_record(path, path.parent.name, points)
    except benches.MeasureError as error:
        raise BandError(str(error)) from None


def judge(waves, vdd):
    """The figures of one train, or the reasons it fails."""
    supply = waves.at("v(vdd)", FIRST_RISE)
    if abs(supply - vdd) > 1e-3:
        raise BandError(f"the deck ran at {supply:.3f} V, not the corner's {vdd:g} V")
    pct = 100 / vdd
    reasons, delays, d_lows, x_falls, missed = [], [], [], [], []
    unprecharged = []

    for read in range(READS + 1):
        rise = FIRST_RISE + read * PERIOD
        fall = rise + FALL_MID
        d_start, x_start = pct * waves.at("v(xdut.d)", rise), pct * waves.at("v(x)", rise)
        if d_start <= PRECHARGED_D or x_start >= PRECHARGED_X:
            unprecharged.append(f"not precharged before {'the idle cycle' if read == READS else f'read {read + 1}'}"
                                f" (D {d_start:.1f}%, X {x_start:.1f}%)")
        if read == READS:
            idle_x = pct * waves.highest("v(x)", rise, fall)
            break
        d_lows.append(pct * waves.lowest("v(xdut.d)", rise, fall))
        source = waves.rising("v(a0)", vdd / 2, rise, fall)
        if source is None:
            raise BandError(f"the input does not rise in read {read + 1}")
        output = waves.rising("v(x)", vdd / 2, rise, fall)
        x_falls.append(pct * waves.at("v(x)", fall))
        if output is None:
            missed.append((read + 1, x_falls[-1]))
        else:
            delays.append((output - source) * 1e3)

    # VREF current of the 16 gates, per read cycle
    currents = [-waves.integral("i(vref)", FIRST_RISE + read * PERIOD, FIRST_RISE + (read + 1) * PERIOD)
                / PERIOD * 1e6 for read in range(READS)]

    reasons += unprecharged
    if missed:
        first, level = missed[0]
        more = f", {len(missed)} of {READS} reads failed" if len(missed) > 1 else ""
        reasons.append(f"read {first} did not evaluate, X at {level:.1f}% when CLK fell{more}")
    if idle_x >= IDLE_X:
        reasons.append(f"X reached {idle_x:.1f}% in the idle cycle")
    evaluated = not missed
    return {
        "pass": "no" if reasons else "yes",
        "reads_evaluated": str(READS - len(missed)),
        "tpd_first_ps": f"{delays[0]:.1f}" if evaluated else FAILED,
        "tpd_last_ps": f"{delays[-1]:.1f}" if evaluated else FAILED,
        "tpd_worst_ps": f"{max(delays):.1f}" if evaluated else FAILED,
        "settled": ("yes" if abs(delays[-1] - delays[-2]) <= SETTLED * delays[-2] else "no") if evaluated else "",
        "d_low_pct": f"{min(d_lows):.1f}",
        "x_fall_low_pct": f"{min(x_falls):.1f}",
        "idle_x_max_pct": f"{idle_x:.1f}",
        "iref_avg_uA": f"{sum(currents) / len(currents):.2f}",
        "iref_worst_uA": f"{max(currents):.2f}",
        "reason": "; ".join(reasons),
    }


# reading rows back and summarising bands

@dataclass(frozen=True)
class Point:
    candidate: str
    corner: str
    vref_pct: float
    passed: bool
    tpd_worst_ps: float = None
    iref_avg_ua: float = None
    iref_worst_ua: float = None


@dataclass(frozen=True)
class Band:
    candidate: str
    corner: str
    low: float = None                  # lowest and highest passing VREF, in percent of VDD
    high: float = None
    gaps: tuple = ()                   # failing grid points between them
    low_end: tuple = ()                # the passing points at each end, one per corner
    high_end: tuple = ()


def number(text, what, where, error=BandError):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise error(f"{where}: {what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: {what} '{text}' is not finite")
    return value


def table_rows(lines, columns, name, error=BandError):
    """(where, row) for each row of a CSV whose comment lines stand at the top, with its header
    and each row's field count checked."""
    lines = list(lines)
    skipped = 0
    while skipped < len(lines) and lines[skipped].startswith("#"):
        skipped += 1
    reader = csv.DictReader(lines[skipped:])
    if reader.fieldnames != columns:
        raise error(f"line {skipped + 1}: the header is not the {name} header")
    for offset, row in enumerate(reader):
        where = f"line {skipped + 2 + offset}"
        if None in row or None in row.values():
            raise error(f"{where}: the row does not have {len(columns)} fields")
        yield where, row


def read_points(lines):
    """The point rows of a bands CSV (comment lines allowed at the top), checked field by field."""
    points = []
    for where, row in table_rows(lines, COLUMNS, "bands"):
        if row["kind"] != "point":
            continue
        if row["corner"] not in CORNERS or not row["candidate"]:
            raise BandError(f"{where}: no candidate, or the corner '{row['corner']}' is unknown")
        if row["pass"] not in ("yes", "no"):
            raise BandError(f"{where}: pass is '{row['pass']}', not yes or no")
        reads = number(row["reads_evaluated"], "reads_evaluated", where)
        if reads < READS and row["tpd_worst_ps"] != FAILED:
            raise BandError(f"{where}: a read did not evaluate but the delay reads '{row['tpd_worst_ps']}'")
        passed = row["pass"] == "yes"
        if passed == bool(row["reason"]):
            raise BandError(f"{where}: pass is '{row['pass']}' with the reason '{row['reason']}'")
        figures = {}
        if passed:
            figures = {"tpd_worst_ps": number(row["tpd_worst_ps"], "tpd_worst_ps", where),
                       "iref_avg_ua": number(row["iref_avg_uA"], "iref_avg_uA", where),
                       "iref_worst_ua": number(row["iref_worst_uA"], "iref_worst_uA", where)}
        points.append(Point(row["candidate"], row["corner"], number(row["vref_pct"], "vref_pct", where),
                            passed, **figures))
    return points


def band_of(candidate, corner, grid, passing):
    """PASSING maps each passing grid point to its points, one per corner."""
    if not passing:
        return Band(candidate, corner)
    low, high = min(passing), max(passing)
    gaps = tuple(percent for percent in grid if low < percent < high and percent not in passing)
    return Band(candidate, corner, low, high, gaps, passing[low], passing[high])


def summarise(points, candidates, corners=tuple(CORNERS), grid=tuple(GRID)):
    """Each candidate's band at each corner and its band common to every corner. Every candidate,
    corner and grid point needs exactly one row."""
    table = {}
    for point in points:
        key = (point.candidate, point.corner, point.vref_pct)
        if key in table:
            raise BandError(f"two rows for {point.candidate} at {point.corner}, VREF {point.vref_pct:g}%")
        table[key] = point
    missing = [key for key in ((c, k, p) for c in candidates for k in corners for p in grid) if key not in table]
    if missing:
        listed = ", ".join(f"{c} {k} {p:g}%" for c, k, p in missing[:3])
        raise BandError(f"no row for {listed}" + (f" and {len(missing) - 3} more" if len(missing) > 3 else ""))

    bands = []
    for candidate in candidates:
        for corner in corners:
            passing = {p: (table[candidate, corner, p],) for p in grid if table[candidate, corner, p].passed}
            bands.append(band_of(candidate, corner, grid, passing))
        common = {p: tuple(table[candidate, k, p] for k in corners) for p in grid
                  if all(table[candidate, k, p].passed for k in corners)}
        bands.append(band_of(candidate, "all", grid, common))
    return bands


def band_row(band):
    row = dict.fromkeys(COLUMNS, "")
    row.update(kind="band" if band.corner != "all" else "common", candidate=band.candidate, corner=band.corner)
    if band.low is None:
        row.update({"pass": "no", "band_low_pct": "none", "band_high_pct": "none", "band_gaps_pct": "",
                    "reason": "no passing VREF on the grid"})
        return row

    def worst(points, figure):
        return max(getattr(point, figure) for point in points)

    row.update({
        "pass": "yes", "band_low_pct": f"{band.low:.2f}", "band_high_pct": f"{band.high:.2f}",
        "band_gaps_pct": " ".join(f"{gap:.2f}" for gap in band.gaps) or "none",
        "tpd_low_end_ps": f"{worst(band.low_end, 'tpd_worst_ps'):.1f}",
        "tpd_high_end_ps": f"{worst(band.high_end, 'tpd_worst_ps'):.1f}",
        "iref_avg_low_end_uA": f"{worst(band.low_end, 'iref_avg_ua'):.2f}",
        "iref_avg_high_end_uA": f"{worst(band.high_end, 'iref_avg_ua'):.2f}",
        "iref_worst_low_end_uA": f"{worst(band.low_end, 'iref_worst_ua'):.2f}",
        "iref_worst_high_end_uA": f"{worst(band.high_end, 'iref_worst_ua'):.2f}",
    })
    if band.gaps:
        row["reason"] = "fails inside the band"
    return row


# output

def write(rows, command, commit, minutes, jobs, grid, out=OUTPUT):
    decks = sum(row["kind"] == "point" for row in rows)
    steps = {round(right - left, 6) for left, right in zip(grid, grid[1:])}
    spacing = f"in {steps.pop():g}% steps" if len(steps) == 1 else f"at {len(grid)} points"
    comment = [
        f"# generated by {command} at {commit}",
        "# schematic decks of the drawn ardom_or16_lowswing_1 with each candidate's changes, 16 gates as one m=16"
        f" instance with 5 fF each on X, an ideal VREF from {min(grid):g}% to {max(grid):g}% of VDD {spacing},"
        " KBIAS from the drawn bias cell's MNR, MPR and MCK (its VREF source left out), 2 ns cycle, CLK low from"
        f" t=0, {READS} reads of A0 on consecutive cycles and then one idle cycle; {decks} decks in"
        f" {minutes:.1f} min with {jobs} ngspice runs at a time",
        "# a point passes when X passes 50% of VDD before CLK's falling 50% point in every read, every cycle"
        " starts precharged (D above 90%, X below 10%) and X stays below 10% in the idle cycle. tpd runs from 50%"
        " of A0 to 50% of X, d_low is over the reads' evaluation phases, x_fall_low is X's lowest level at CLK's"
        " falling 50% point, settled says whether the last read lies within 1% of the one before, and iref is"
        " the 16 gates' VREF current averaged over each read cycle (mean and worst cycle). A band row gives the"
        " lowest and highest passing VREF of a corner with the figures at both ends, and a common row the band"
        " passing at every corner with the worst corner's figures at its ends",
    ]
    with open(out, "w", newline="") as handle:
        handle.write("\n".join(comment) + "\n")
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at a time, one thread each")
    parser.add_argument("--candidates", nargs="*", default=list(CANDIDATES), choices=list(CANDIDATES))
    parser.add_argument("--corners", nargs="*", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--grid", nargs="*", type=float, default=GRID, help="VREF points in percent of VDD")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    arguments = parser.parse_args()

    command = " ".join([".venv/bin/python", "sizing/lowswing_bands.py", *sys.argv[1:]])
    commit = revision()
    jobs = [(candidate, corner, percent) for candidate in arguments.candidates for corner in arguments.corners
            for percent in arguments.grid]
    WORK.mkdir(parents=True, exist_ok=True)
    start = time.time()
    rows = []
    with ThreadPoolExecutor(arguments.jobs) as pool:
        for row, seconds in pool.map(simulate, jobs):
            rows.append(row)
            print(f"{row['candidate']} {row['corner']} {row['vref_pct']}% {row['pass']} tpd {row['tpd_worst_ps']}"
                  f" iref {row.get('iref_worst_uA', '')} {row['reason']} ({seconds:.0f} s)", flush=True)
    rows = [dict(dict.fromkeys(COLUMNS, ""), **row) for row in rows]

    # the bands come from the rows as written, through the same reader as any later check
    text = io.StringIO()
    writer = csv.DictWriter(text, COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    points = read_points(text.getvalue().splitlines())
    bands = summarise(points, arguments.candidates, arguments.corners, arguments.grid)
    rows += [band_row(band) for band in bands]
    write(rows, command, commit, (time.time() - start) / 60, arguments.jobs, sorted(arguments.grid), arguments.out)
    for band in bands:
        where = "none" if band.low is None else f"{band.low:.2f} to {band.high:.2f}%"
        print(f"band {band.candidate} {band.corner}: {where}" + (f", gaps {band.gaps}" if band.gaps else ""))


if __name__ == "__main__":
    main()
