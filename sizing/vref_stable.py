"""Start-up, DC transfer and rest current of VREF sources with sizing/vref_stable*.sp into runs/vref_stable.csv."""

import argparse
import csv
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "sizing"
BIAS = ROOT / "cells" / "ardom_keeper_bias.spice"
OUTPUT = ROOT / "runs" / "vref_stable.csv"
WORK = ROOT / "build" / "vref_stable"
TIMEOUT_S = 1800

CORNERS = {"tt": 1.2, "ss": 1.08, "ff_hot": 1.32}
PERIOD_NS = 2.0
STOP_NS = 240.0
WINDOW_NS = 4 * PERIOD_NS
LOAD_MAX_UA = 150.0
LOAD_STEP_UA = 1.0

# rules in percent of VDD, and the rest current in nA
# BAND is the drawn gate's common VREF band in runs/lowswing_bands_drawn.csv cut to the
# specification's rows: the gate reads on consecutive cycles at every VREF from 20 to 100% of VDD
# at every corner, so the rows' 45% (busy) and 95% (idle) are the tighter bounds.
STARTS_AGREE = 1.0
SETTLED = 0.2
BAND = (45.0, 95.0)
BANDS = ROOT / "runs" / "lowswing_bands_drawn.csv"
REST_LIMIT_NA = 13.0
HAND_AGREE = 0.20

spec = importlib.util.spec_from_file_location("lowswing_bands", SIZING / "lowswing_bands.py")
bands = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bands)

# The drawn gate is E from X (ME2 on X), with E precharged from VDD through MEN, an n-device on
# D whose drive does not fall with VREF. drawn runs it as it stands, e_from_x_mep with MEN replaced
# by the p-device MEP from VREF on CLK (the E-from-X candidate of the candidate study), and
# e_from_x_men_clkb with MEN's gate on CLKB instead of D.
MEP = "XMEP E CLK VREF VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1"
MEN_CLKB = "XMEN VDD CLKB E VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1"
LOADS = {
    "drawn": ({}, []),
    "e_from_x_mep": ({"MEN": MEP}, []),
    "e_from_x_men_clkb": ({"MEN": MEN_CLKB}, []),
}

# regulated source
# MP passes the load current, and M1, a wide pmos from VREF with its gate on the diode MPA's level VR,
# holds VREF one subthreshold offset above VR (MPA runs about 30 times denser than M1). The stack
# MS0 to MND sets a few nA, which MND mirrors into MPA's and M1's sinks. MPM adds a small copy of
# MP's current to that bias so the loop speeds up with the load and returns to nA at rest.
REGULATED = [
    "XMS0 S0 S0 VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 m=1",
    "XMS1 S1 S1 S0 VDD sg13_lv_pmos w=0.15u l=3u ng=1 m=1",
    "XMS2 S2 S2 S1 VDD sg13_lv_pmos w=0.15u l=3u ng=1 m=1",
    "XMS3 VB S2 S2 VSS sg13_lv_nmos w=0.15u l=3u ng=1 m=1",
    "XMND VB VB VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 m=1",
    "XMPM VB N VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 m=1",
    "XMPA VR VR VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 m=1",
    "XMBA VR VB VSS VSS sg13_lv_nmos w=0.6u l=2u ng=2 m=1",
    "XM1 N VR VREF VDD sg13_lv_pmos w=8u l=1u ng=8 m=1",
    "XMB N VB VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 m=1",
    "XMP VREF N VDD VDD sg13_lv_pmos w=8u l=0.2u ng=8 m=1",
    "XMCV VREF VSS VREF VDD sg13_lv_pmos w=1u l=1.5u ng=4 m=1",
]
# diode: the bias cell's source as drawn (MSRC, MCV), two fingers of 0.75/2.0 um; wide_diode and
# wider_diode: eight and twelve fingers of 1.0/0.13 um, which hold VREF higher when busy but let
# it rise past 95% at rest with one gate
VREF_CAP = "XMCV VSS VREF VSS VSS sg13_lv_nmos w=1.48u l=1u ng=2 m=1"
SOURCES = {"diode": None,
           "wide_diode": ["XMSRC VREF VREF VDD VDD sg13_lv_pmos w=8u l=0.13u ng=8 m=1", VREF_CAP],
           "wider_diode": ["XMSRC VREF VREF VDD VDD sg13_lv_pmos w=12u l=0.13u ng=12 m=1", VREF_CAP],
           "regulated": REGULATED}
PROBES = 'let vb_rest = v(xsrcl.vb)\necho "vb_rest = $&vb_rest"'

COLUMNS = ["kind", "source", "load", "corner", "vdd_v", "vref_power_pct", "vref_zero_pct", "difference_pct",
           "vref_low_pct", "vref_high_pct", "settled", "reads", "rest_nA", "rest_vref_pct", "rest_one_vref_pct",
           "transfer_low_pct", "transfer_high_pct", "transfer_at_worst_pct", "hysteresis_pct",
           "starts_pass", "band_pass", "rest_pass", "reason"]


class StableError(ValueError):
    pass


# netlists

def source_netlist(source):
    if SOURCES[source] is None:
        lines = bands.device_lines(BIAS.read_text(), ["MSRC", "MCV"])
        body = [lines["MSRC"], lines["MCV"]]
    else:
        body = SOURCES[source]
    return f"* {source}\n.subckt source VREF VDD VSS\n" + "\n".join(body) + "\n.ends\n"


def gate_netlist(load):
    replaced, additions = LOADS[load]
    text = bands.GATE.read_text()
    lines = bands.device_lines(text, ["ME2"] + list(replaced))
    for name, line in replaced.items():
        text = text.replace(lines[name], line, 1)
    body = "\n".join(additions)
    text = text.replace("\n.ends", f"\n{body}\n.ends" if body else "\n.ends", 1)
    return f"* {load}, from {bands.GATE.relative_to(ROOT)}\n{text}"


def window():
    last = STOP_NS - WINDOW_NS
    return {"@STOP@": f"{STOP_NS:g}n", "@PERIOD@": f"{PERIOD_NS:g}n", "@LAST@": f"{last:g}n",
            "@BEFORE@": f"{last - WINDOW_NS:g}n", "@READ@": f"{STOP_NS - PERIOD_NS:g}n"}


def deck_text(template, corner, probes=""):
    text = (SIZING / template).read_text().replace("@CORNER@", corner).replace("@PROBES@", probes)
    markers = dict(window(), **{"@IMAX@": f"{LOAD_MAX_UA:g}u", "@ISTEP@": f"{LOAD_STEP_UA:g}u"})
    for marker, value in markers.items():
        text = text.replace(marker, value)
    return text


# runs

def ngspice(folder, deck, netlists):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    shutil.copy(SIZING / "corners.lib", folder)
    for name, text in netlists.items():
        (folder / name).write_text(text)
    (folder / "deck.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S, env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise StableError(f"ngspice did not finish in {TIMEOUT_S} s in {folder.relative_to(ROOT)}") from None
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M) if is_number(value)}
    if result.returncode:
        raise StableError(f"ngspice stopped (status {result.returncode}), see {folder.relative_to(ROOT)}/ngspice.log")
    return figures


def is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def common_netlists(source, load):
    return {"gate.spice": gate_netlist(load), "replica.spice": bands.replica_netlist(),
            "source.spice": source_netlist(source)}


def startup(job):
    source, load, corner = job
    folder = WORK / f"startup_{source}_{load}_{corner}"
    start = time.time()
    figures = ngspice(folder, deck_text("vref_stable.sp", corner), common_netlists(source, load))
    needed = [f"{start}_{name}" for start in ("power", "zero") for name in ("avg", "min", "max", "before", "x")]
    missing = [name for name in needed + ["supply"] if name not in figures]
    if missing:
        raise StableError(f"{folder.relative_to(ROOT)}: no {', '.join(missing)} in the log")
    return job, figures, time.time() - start


def transfer(job):
    source, corner = job
    folder = WORK / f"dc_{source}_{corner}"
    start = time.time()
    probes = PROBES if SOURCES[source] is not None else ""
    figures = ngspice(folder, deck_text("vref_stable_dc.sp", corner, probes), common_netlists(source, "drawn"))
    if "done" not in figures:
        raise StableError(f"{folder.relative_to(ROOT)}: the DC sweeps did not finish")
    missing = [name for name in ("supply", "rest_low", "rest_vref_low", "rest_vref_one") if name not in figures]
    if missing:
        raise StableError(f"{folder.relative_to(ROOT)}: no {', '.join(missing)} in the log")
    up = read_sweep(folder / "transfer_up.txt")
    down = read_sweep(folder / "transfer_down.txt")
    return job, figures, up, down, time.time() - start


def read_sweep(path):
    """Load current in uA and VREF in V from a wrdata file of one sweep."""
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise StableError(f"the sweep record {path.name} is missing") from None
    points = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != 2 or not all(is_number(word) for word in words):
            raise StableError(f"{path.name}:{number} is not a pair of numbers")
        points.append((float(words[0]) * 1e6, float(words[1])))
    if not points:
        raise StableError(f"{path.name} holds no points")
    return sorted(points)


# hand calculation

HAND_DECK = """hand estimate of the regulated source's rest current, one device at a time
.lib corners.lib tt
VDD VDD 0 1.2
VGND VB 0 {vb}
XMND VB VB 0 0 sg13_lv_nmos w=0.3u l=2u ng=1 m=1
VCAP VREF 0 {vref}
XMCV VREF 0 VREF VDD sg13_lv_pmos w=1u l=1.5u ng=4 m=1
.control
set num_threads=1
op
let mnd = -i(vgnd)
let cap = -i(vcap)
echo "mnd = $&mnd"
echo "cap = $&cap"
.endc
.end
"""
# MND's mirror ratios at equal length: MBA 0.6/0.3, MB 0.15/0.3, and the stack itself
MIRROR_SUM = 1 + 0.6 / 0.3 + 0.15 / 0.3


def hand_estimate(vb, vref):
    """The rest current from MND alone at its rest VB times the mirror sum, plus MCV's oxide current."""
    deck = HAND_DECK.format(vb=f"{vb:.6g}", vref=f"{vref:.6g}")
    figures = ngspice(WORK / "hand_tt", deck, {})
    return figures["mnd"] * MIRROR_SUM + figures["cap"], figures


DIODE_DECK = """second estimate of the drawn diode source's rest current: one finger of MSRC alone
.lib corners.lib tt
VDD VDD 0 1.2
VREF VREF 0 {vref}
{finger}
.control
set num_threads=1
op
let finger = i(vref)
echo "finger = $&finger"
.endc
.end
"""


def diode_estimate(vref):
    """The drawn source's rest current at VREF (in V, tt) from one finger of MSRC alone at that bias, times
    its finger count: A, the per-finger figure and the count. MSRC is the only device from VDD."""
    lines = bands.device_lines(BIAS.read_text(), ["MSRC"])
    values = dict(re.findall(r"\b(w|l|ng)=([\d.]+)u?", lines["MSRC"]))
    fingers = int(values["ng"])
    finger = bands.resize(lines["MSRC"], {"ng": 1})
    deck = DIODE_DECK.format(vref=f"{vref:.6g}", finger=finger)
    figures = ngspice(WORK / "hand_diode_tt", deck, {})
    if "finger" not in figures:
        raise StableError("the second estimate printed no finger current")
    return figures["finger"] * fingers, figures["finger"], fingers


# rows

def startup_row(source, load, corner, figures):
    vdd = figures["supply"]
    pct = 100 / vdd
    power, zero = pct * figures["power_avg"], pct * figures["zero_avg"]
    low = pct * min(figures["power_min"], figures["zero_min"])
    high = pct * max(figures["power_max"], figures["zero_max"])
    settled = all(abs(figures[f"{start}_avg"] - figures[f"{start}_before"]) * pct <= SETTLED
                  for start in ("power", "zero"))
    reads = all(figures[f"{start}_x"] > vdd / 2 for start in ("power", "zero"))
    reasons = []
    if not settled:
        reasons.append(f"not settled within {SETTLED:g}% over the last {WINDOW_NS:g} ns")
    if not reads:
        reasons.append("X did not pass 50% in the last read")
    starts = starts_agree(power, zero) and settled
    band = in_band(low, max(power, zero))
    return {"kind": "startup", "source": source, "load": load, "corner": corner, "vdd_v": f"{vdd:g}",
            "vref_power_pct": f"{power:.2f}", "vref_zero_pct": f"{zero:.2f}",
            "difference_pct": f"{power - zero:.2f}", "vref_low_pct": f"{low:.2f}", "vref_high_pct": f"{high:.2f}",
            "settled": "yes" if settled else "no", "reads": "yes" if reads else "no",
            "starts_pass": "yes" if starts else "no", "band_pass": "yes" if band and reads else "no",
            "reason": "; ".join(reasons)}


def starts_agree(power_pct, zero_pct):
    return abs(power_pct - zero_pct) <= STARTS_AGREE


def in_band(lowest_pct, highest_pct):
    """The lowest VREF over a busy cycle at or over the band's bottom, and the highest level at or under its top."""
    return BAND[0] <= lowest_pct and highest_pct <= BAND[1]


def band_currents(lines, candidate="drawn", percent=BAND[0]):
    """Each corner's worst VREF current of CANDIDATE at PERCENT in a bands CSV, in uA. A negative
    current is one that the gates push into VREF."""
    found = {}
    for point in bands.read_points(lines):
        if point.candidate == candidate and abs(point.vref_pct - percent) < 1e-6:
            if not point.passed:
                raise StableError(f"{candidate} does not read at {percent:g}% at {point.corner} in the bands record")
            found[point.corner] = point.iref_worst_ua
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise StableError(f"the bands record has no {candidate} point at {percent:g}% at {', '.join(missing)}")
    return found


def transfer_row(source, corner, figures, up, down, worst_ua):
    vdd = figures["supply"]
    pct = 100 / vdd
    rest = figures["rest_low"] * 1e9
    rest_vref = pct * figures["rest_vref_low"]
    rest_one = pct * figures["rest_vref_one"]
    span = max(worst_ua, 1.0)
    loaded = [vref for load, vref in up if 1.0 <= load <= span]
    hysteresis = max(abs(a[1] - b[1]) for a, b in zip(up, down)) * pct
    at_worst = min(up, key=lambda point: abs(point[0] - max(worst_ua, 0.0)))[1] * pct
    row = {"kind": "transfer", "source": source, "load": "dc", "corner": corner, "vdd_v": f"{vdd:g}",
           "rest_nA": f"{rest:.2f}", "rest_vref_pct": f"{rest_vref:.2f}", "rest_one_vref_pct": f"{rest_one:.2f}",
           "transfer_low_pct": f"{pct * min(loaded):.2f}", "transfer_high_pct": f"{pct * max(loaded):.2f}",
           "transfer_at_worst_pct": f"{at_worst:.2f}", "hysteresis_pct": f"{hysteresis:.3f}"}
    band = in_band(at_worst, max(rest_vref, rest_one))
    row["band_pass"] = "yes" if band else "no"
    row["rest_pass"] = ("yes" if rest <= REST_LIMIT_NA else "no") if corner == "tt" else ""
    return row


# reading rows back

def read_rows(lines):
    """The rows of a vref_stable CSV (comment lines allowed at the top), checked field by field."""
    rows = []
    for where, row in bands.table_rows(lines, COLUMNS, "vref_stable", StableError):
        if row["kind"] not in ("startup", "transfer") or row["source"] not in SOURCES:
            raise StableError(f"{where}: kind '{row['kind']}' or source '{row['source']}' is unknown")
        if row["corner"] not in CORNERS:
            raise StableError(f"{where}: the corner '{row['corner']}' is unknown")
        for flag in ("starts_pass", "band_pass", "rest_pass"):
            if row[flag] not in ("yes", "no", ""):
                raise StableError(f"{where}: {flag} is '{row[flag]}', not yes, no or empty")
        if row["kind"] == "startup":
            if row["load"] not in LOADS:
                raise StableError(f"{where}: the load '{row['load']}' is unknown")
            values = {name: number(row[name], name, where) for name in
                      ("vref_power_pct", "vref_zero_pct", "difference_pct", "vref_low_pct", "vref_high_pct")}
            if abs(values["vref_power_pct"] - values["vref_zero_pct"] - values["difference_pct"]) > 0.011:
                raise StableError(f"{where}: the difference does not match the two starts")
            expected = "yes" if starts_agree(values["vref_power_pct"], values["vref_zero_pct"]) else "no"
            if row["settled"] == "yes" and row["starts_pass"] != expected:
                raise StableError(f"{where}: starts_pass is '{row['starts_pass']}' where the starts give {expected}")
        else:
            for name in ("rest_nA", "rest_vref_pct", "rest_one_vref_pct", "transfer_low_pct", "transfer_high_pct",
                         "hysteresis_pct"):
                number(row[name], name, where)
        rows.append(row)
    return rows


def check_complete(rows, sources, loads, corners):
    keys = [(row["kind"], row["source"], row["load"], row["corner"]) for row in rows]
    for key in set(keys):
        if keys.count(key) > 1:
            raise StableError(f"two rows for {' '.join(key)}")
    wanted = [("startup", s, l, c) for s in sources for l in loads for c in corners]
    wanted += [("transfer", s, "dc", c) for s in sources for c in corners]
    missing = [key for key in wanted if key not in keys]
    if missing:
        raise StableError(f"no row for {' '.join(missing[0])}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))


def number(text, what, where):
    return bands.number(text, what, where, StableError)


# output

def write(rows, command, commit, minutes, jobs):
    comment = [
        f"# generated by {command} at {commit}",
        "# schematic decks: each VREF source as a subcircuit, 16 gates of each load as one m=16 instance with"
        " 5 fF each on X, A0 read on every 2 ns cycle, KBIAS from the drawn bias cell's replica;"
        f" {len(rows)} rows in {minutes:.1f} min with {jobs} ngspice runs at a time",
        f"# startup rows: VREF averaged over the last {WINDOW_NS:g} ns of a {STOP_NS:g} ns run from the operating"
        " point with CLK low (power) and from VREF at 0 V (zero), with the lowest and highest VREF of both in that"
        f" window; starts pass within {STARTS_AGREE:g}% of VDD when both settle within {SETTLED:g}% over the"
        f" window before, band passes when the lowest VREF of both is at least {BAND[0]:g}%, both averages are at"
        f" most {BAND[1]:g}% and X rises in the last read",
        "# transfer rows: the source alone against a DC load swept up and down from 0 to"
        f" {LOAD_MAX_UA:g} uA (low, high over 1 uA to the corner's worst current of the drawn gate at {BAND[0]:g}% in"
        " runs/lowswing_bands_drawn.csv, the level at that current, or at no load where the gates push current"
        " into VREF there, and the largest up/down difference), and rest_nA"
        " the source's supply current with 16 drawn gates at rest (inputs low, CLK held low) at rest_vref_pct, and"
        " rest_one_vref_pct the level with one gate at rest;"
        f" band passes when the level at that current is at least {BAND[0]:g}% and both rest levels at most"
        f" {BAND[1]:g}%, rest passes at tt within {REST_LIMIT_NA:g} nA",
    ]
    with open(OUTPUT, "w", newline="") as handle:
        handle.write("\n".join(comment) + "\n")
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at a time, one thread each")
    parser.add_argument("--sources", nargs="*", default=list(SOURCES), choices=list(SOURCES))
    parser.add_argument("--loads", nargs="*", default=list(LOADS), choices=list(LOADS))
    parser.add_argument("--corners", nargs="*", default=list(CORNERS), choices=list(CORNERS))
    arguments = parser.parse_args()

    command = " ".join([".venv/bin/python", "sizing/vref_stable.py", *sys.argv[1:]])
    commit = bands.revision()
    WORK.mkdir(parents=True, exist_ok=True)
    worst = band_currents(BANDS.read_text().splitlines())
    start = time.time()
    rows = []
    with ThreadPoolExecutor(min(arguments.jobs, 3)) as pool:
        dc_jobs = [(source, corner) for source in arguments.sources for corner in arguments.corners]
        tran_jobs = [(source, load, corner) for source in arguments.sources for load in arguments.loads
                     for corner in arguments.corners]
        dc_results = pool.map(transfer, dc_jobs)
        for (source, corner), figures, up, down, seconds in dc_results:
            rows.append(transfer_row(source, corner, figures, up, down, worst[corner]))
            print(f"dc {source} {corner}: rest {rows[-1]['rest_nA']} nA, transfer {rows[-1]['transfer_low_pct']}"
                  f" to {rows[-1]['transfer_high_pct']}% ({seconds:.0f} s)", flush=True)
            if source == "regulated" and corner == "tt":
                rest_figures = figures
        for (source, load, corner), figures, seconds in pool.map(startup, tran_jobs):
            rows.append(startup_row(source, load, corner, figures))
            row = rows[-1]
            print(f"startup {source} {load} {corner}: {row['vref_power_pct']}% and {row['vref_zero_pct']}%,"
                  f" {row['vref_low_pct']} to {row['vref_high_pct']}% {row['reason']} ({seconds:.0f} s)", flush=True)
    rows = [dict(dict.fromkeys(COLUMNS, ""), **row) for row in rows]
    write(rows, command, commit, (time.time() - start) / 60, arguments.jobs)

    if "diode" in arguments.sources and "tt" in arguments.corners:
        deck = next(r for r in rows if r["kind"] == "transfer" and r["source"] == "diode" and r["corner"] == "tt")
        vref = float(deck["rest_vref_pct"]) / 100 * CORNERS["tt"]
        estimate, finger, fingers = diode_estimate(vref)
        measured = float(deck["rest_nA"])
        share = abs(estimate * 1e9 - measured) / measured
        print(f"second estimate: one finger of MSRC at VREF {vref * 1e3:.1f} mV carries {finger * 1e9:.3f} nA,"
              f" times {fingers} is {estimate * 1e9:.2f} nA against the deck's {measured:.2f} nA,"
              f" {100 * share:.1f}% apart ({'within' if share <= HAND_AGREE else 'outside'} {100 * HAND_AGREE:g}%)")

    if "regulated" in arguments.sources and "tt" in arguments.corners:
        deck = next(r for r in rows if r["kind"] == "transfer" and r["source"] == "regulated" and r["corner"] == "tt")
        vb = float(re.search(r"^vb_rest = (\S+)", (WORK / "dc_regulated_tt" / "ngspice.log").read_text(),
                             flags=re.M).group(1))
        estimate, parts = hand_estimate(vb, rest_figures["rest_vref_low"])
        measured = float(deck["rest_nA"])
        share = abs(estimate * 1e9 - measured) / measured
        print(f"hand: MND alone at VB {vb * 1e3:.1f} mV carries {parts['mnd'] * 1e9:.3f} nA, times {MIRROR_SUM:g}"
              f" (stack, MBA, MB) plus MCV's {parts['cap'] * 1e9:.3f} nA is {estimate * 1e9:.2f} nA against"
              f" the deck's {measured:.2f} nA, {100 * share:.1f}% apart"
              f" ({'within' if share <= HAND_AGREE else 'outside'} {100 * HAND_AGREE:g}%)")


if __name__ == "__main__":
    main()
