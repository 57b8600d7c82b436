"""Run sizing/diode_start.sp over the study's sizings and corners into runs/diode_start.csv."""

import csv
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

SIZING = Path(__file__).resolve().parent
OUTPUT = SIZING.parent / "runs" / "diode_start.csv"
WORK = SIZING.parent / "build" / "diode_study"
CORNERS = ["tt", "ss", "ff_hot", "ss_cold"]
WORKERS = 6

# widths and lengths in um, finger counts as integers
START = dict(wnet=0.64, lnet=0.13, wdio=0.30, ndio=1, wmir=0.64, nmir=1, wfoot=0.74, nfoot=2,
             wsd=0.30, wcp=0.30, wcn=0.30, wpre=0.40, lpre=0.13, wkeep=0.30, lkeep=0.225,
             wop=0.85, nop=1, lop=0.13, won=0.40)
COUNTS = {"ndio", "nmir", "nfoot", "nop"}
FIGURES = ["tpd_ps", "tpd_held_ps", "eval_fJ", "standby_nW", "standby_high_nW", "standby_low_nW",
           "standby_drift_pct", "una_mV", "droop_mV", "late_read_x_mV", "late_read_d_min_mV", "checks_failed"]
COMMENT = [
    "# made by python3 sizing/diode_start.py, which runs ngspice -b sizing/diode_start.sp with its sizing .param"
    " lines and its .lib corner line set per row, schematic, no wiring",
    "# d52 is the sizing first drawn: d50, the fastest row that the diode-footed floorplan holds in 36 sites (d45, the"
    " fastest row, takes 41), with the clock p-device at 0.40 um, the narrowest that the floorplan draws clean. d01 to d20 are the grid over the diode and mirror with the footed keeper and output"
    " stage and a 2 x 0.74 um footer, and later rows change a few parts at a time (d30 and d46 have 11 fingers in"
    " MDIODE, MMIR, MFOOT, MSD and MCN, one over the cell's budget). tpd_ps is none where X stays low through the"
    " 1 ns phase, and tpd_held_ps holds CLK high for 10 ns. run_s is wall time with four runs in parallel"
    " (six from d52 on).",
    "# ss_cold is ss transistors at 1.08 V and 25 C, run from d52 on; d52 never lifts X there. d53 to d65 change"
    " the keeper, mirror, diode, output stage and network of d52; d64, with a 0.15/1.4 um keeper, is drawn now.",
]

# diode and mirror grid, as (width per finger, fingers)
DIODES = [(0.30, 1), (0.64, 1), (0.50, 2), (0.74, 2)]
MIRRORS = [(0.64, 1), (0.64, 2), (0.64, 3), (0.64, 4), (0.74, 4)]
ROWS = {}
for diode in DIODES:
    for mirror in MIRRORS:
        name = f"d{len(ROWS) + 1:02d}"
        ROWS[name] = dict(START, wdio=diode[0], ndio=diode[1], wmir=mirror[0], nmir=mirror[1])


def vary(base, **changes):
    ROWS[f"d{len(ROWS) + 1:02d}"] = dict(ROWS[base], **changes)


# keeper, since no grid point switches at tt against the footed one
vary("d18", lkeep=0.5)
vary("d18", lkeep=1.0)
vary("d18", lkeep=2.0)
vary("d20", lkeep=1.0)
vary("d16", lkeep=1.0)

# output stage, diode and footer at the 1 um keeper
vary("d22", wop=1.12, nop=2, won=0.30)
vary("d22", wop=1.12, nop=3, won=0.30)
vary("d22", wop=1.12, nop=1, won=0.30)
vary("d22", wdio=0.74, ndio=3, nfoot=1)
vary("d22", wdio=0.74, ndio=4, wmir=0.74, nmir=4, nfoot=1)
vary("d22", wdio=0.74, ndio=3, wmir=0.74, nmir=4, nfoot=1)
vary("d22", nfoot=1)
vary("d22", wnet=0.74)

# other splits of the diode, mirror and footer fingers, and the devices on D
vary("d22", wdio=0.74, ndio=3, wmir=0.74, nmir=3)
vary("d22", wmir=0.74, nmir=3)
vary("d22", wfoot=0.74, nfoot=3)
vary("d22", won=0.30)
vary("d22", wpre=0.30)
vary("d22", lkeep=0.75)

# the useful moves together, then small steps around them
vary("d22", wfoot=0.74, nfoot=3, wop=1.12, won=0.30, wpre=0.30)
vary("d40", wmir=0.60)
vary("d40", ndio=3, nfoot=2)
vary("d40", wmir=0.74)
vary("d40", wop=0.85, nop=2)
vary("d41", lkeep=1.5)
vary("d41", nfoot=4)
vary("d41", lkeep=2.0)
vary("d45", wpre=0.40)

# what the drawn cell holds in 36 sites: a 2-finger mirror, one diode finger, a shorter keeper
vary("d45", wmir=0.74, nmir=2, ndio=1, lkeep=0.75)
vary("d49", lkeep=0.9)
vary("d45", wmir=0.74, nmir=2)
vary("d50", wcp=0.40)

# the drawn start never evaluates at ss, 1.08 V, 25 C (corner ss_cold): the keeper, the mirror,
# the diode and the output stage one at a time
vary("d52", lkeep=1.8)
vary("d52", lkeep=3.6)
vary("d52", nmir=3)
vary("d52", nmir=4)
vary("d52", ndio=2, nmir=4)
vary("d52", nop=2)
vary("d52", won=0.15)
vary("d52", wnet=0.84)
vary("d52", wkeep=0.15)

# a keeper of the same gate area at a quarter of the drawn strength, and weaker
vary("d52", wkeep=0.15, lkeep=1.8)
vary("d52", wkeep=0.15, lkeep=2.7)

# the longest keeper of that width that the floorplan holds in 36 sites, with the precharge
# device and the keeper around one VDD diffusion, and with a narrower diode
vary("d52", wkeep=0.15, lkeep=1.4)
vary("d64", wdio=0.50)


def column(key):
    return key if key in COUNTS else f"{key}_um"


def setting(key, value):
    if key in COUNTS:
        return str(value)
    return f"{value:.2f}" if round(value, 2) == value else f"{value:.3f}"


def deck_text(sizing, corner):
    text = (SIZING / "diode_start.sp").read_text()
    text = re.sub(r"^\.lib corners\.lib \w+$", f".lib corners.lib {corner}", text, count=1, flags=re.M)
    for key, value in sizing.items():
        setting = str(value) if key in COUNTS else f"{value:.3f}u"
        text = re.sub(rf"(?<=\s){key}=\S+", f"{key}={setting}", text, count=1)
    return text


def tidy(figure, value):
    try:
        number = float(value)
    except ValueError:
        return value
    if figure == "checks_failed":
        return str(int(number))
    if figure.endswith("_nW"):
        return f"{number:.4g}"
    return f"{number:.2f}" if figure.endswith("_pct") else f"{number:.1f}"


def run(name, corner):
    folder = WORK / f"{name}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    shutil.copy(SIZING / "corners.lib", folder)
    (folder / "diode_start.sp").write_text(deck_text(ROWS[name], corner))
    start = time.time()
    result = subprocess.run(["ngspice", "-b", "diode_start.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    found = dict(re.findall(r"^diode_(\w+) = (\S+)", result.stdout, flags=re.M))
    row = {"sizing": name, "corner": corner}
    row.update({column(key): setting(key, ROWS[name][key]) for key in START})
    row.update({figure: tidy(figure, found.get(figure, "missing")) for figure in FIGURES})
    row["run_s"] = f"{time.time() - start:.1f}"
    return row


def main(names):
    rows = {}
    if OUTPUT.exists():
        lines = [line for line in OUTPUT.read_text().splitlines() if not line.startswith("#")]
        rows = {(row["sizing"], row["corner"]): row for row in csv.DictReader(lines)}

    jobs = [(name, corner) for name in names or ROWS for corner in CORNERS]
    with ThreadPoolExecutor(WORKERS) as pool:
        for row in pool.map(lambda job: run(*job), jobs):
            rows[row["sizing"], row["corner"]] = row
            print(row["sizing"], row["corner"], row["tpd_ps"], row["standby_nW"], row["checks_failed"], flush=True)

    header = ["sizing", "corner"] + [column(key) for key in START] + FIGURES + ["run_s"]
    order = sorted(rows, key=lambda key: (key[0], CORNERS.index(key[1])))
    with open(OUTPUT, "w", newline="") as file:
        file.write("\n".join(COMMENT) + "\n")
        writer = csv.DictWriter(file, header, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows[key] for key in order)


if __name__ == "__main__":
    main(sys.argv[1:])
