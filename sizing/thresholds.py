"""Thresholds of the low-swing gate's ME (n-device, gate on F) and MOP (p-device, gate on D) at tt,
ss and ff_hot, into runs/thresholds.csv.

A threshold here is the gate-source voltage at which one finger as drawn carries 100 nA times its
W/L with half the supply across it (the constant-current definition), read from a DC sweep of the
gate. ME's source is at VSS and MOP's at VDD, as in the gate, so neither has body bias.
"""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ardom import sizing  # noqa: E402
from ardom.revision import revision  # noqa: E402

OUTPUT = ROOT / "runs" / "thresholds.csv"
WORK = ROOT / "build" / "thresholds"
CORNERS = {"tt": 1.2, "ss": 1.08, "ff_hot": 1.32}
CURRENT_PER_SQUARE = 100e-9
COLUMNS = ["corner", "vdd_v", "me_vt_mV", "mop_vt_mV", "sum_mV", "sum_pct"]

DECK = """thresholds of one ME finger and one MOP finger, constant current
.lib corners.lib {corner}
VDD vdd 0 {vdd}
VGN gn 0 0
VDN dn 0 {half}
XME dn gn 0 0 sg13_lv_nmos w={me_w}u l={me_l}u ng=1 m=1
VGP gp 0 {vdd}
VDP dp 0 {half}
XMOP dp gp vdd vdd sg13_lv_pmos w={mop_w}u l={mop_l}u ng=1 m=1
.control
set num_threads=1
dc VGN 0 {vdd} 1m
let idn = -i(vdn)
meas dc me_vgs when idn={me_target}
echo "me_vgs = $&me_vgs"
dc VGP {vdd} 0 -1m
let idp = i(vdp)
meas dc mop_vg when idp={mop_target}
let mop_vgs = {vdd} - mop_vg
echo "mop_vgs = $&mop_vgs"
.endc
.end
"""


CHECK = """second simulation: one ME finger and one MOP finger biased at their thresholds
.lib corners.lib {corner}
VDD vdd 0 {vdd}
VGN gn 0 {me_vgs}
VDN dn 0 {half}
XME dn gn 0 0 sg13_lv_nmos w={me_w}u l={me_l}u ng=1 m=1
VGP gp 0 {mop_vg}
VDP dp 0 {half}
XMOP dp gp vdd vdd sg13_lv_pmos w={mop_w}u l={mop_l}u ng=1 m=1
.control
set num_threads=1
op
let me_current = -i(vdn)
let mop_current = i(vdp)
echo "me_current = $&me_current"
echo "mop_current = $&mop_current"
.endc
.end
"""
AGREE = 0.02


class ThresholdError(RuntimeError):
    pass


def deck(corner, gate):
    vdd = CORNERS[corner]
    me_w, me_l, mop_w, mop_l = widths(gate)
    return DECK.format(corner=corner, vdd=vdd, half=vdd / 2, me_w=me_w, me_l=me_l, mop_w=mop_w, mop_l=mop_l,
                       me_target=CURRENT_PER_SQUARE * me_w / me_l, mop_target=CURRENT_PER_SQUARE * mop_w / mop_l)


def widths(gate):
    return (gate.pulldown_width / 1000, gate.network_length / 1000, gate.output_p_width / 1000,
            gate.output_length / 1000)


def ngspice(folder, text):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    shutil.copy(ROOT / "sizing" / "corners.lib", folder)
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    return result.stdout


def check(corner, gate, found):
    """The currents of both fingers biased at the thresholds found, against the target, in a deck of
    its own: (ME's, MOP's) as fractions of the target."""
    vdd = CORNERS[corner]
    me_w, me_l, mop_w, mop_l = widths(gate)
    text = ngspice(WORK / f"{corner}_check", CHECK.format(
        corner=corner, vdd=vdd, half=vdd / 2, me_vgs=found["me_vgs"], mop_vg=vdd - found["mop_vgs"], me_w=me_w,
        me_l=me_l, mop_w=mop_w, mop_l=mop_l))
    ratios = []
    for name, target in (("me_current", CURRENT_PER_SQUARE * me_w / me_l),
                         ("mop_current", CURRENT_PER_SQUARE * mop_w / mop_l)):
        match = re.search(rf"^{name} = (\S+)$", text, flags=re.M)
        if not match:
            raise ThresholdError(f"{corner}: the second simulation printed no {name}")
        ratios.append(float(match.group(1)) / target)
    return tuple(ratios)


def agrees(*ratios):
    return all(abs(ratio - 1) <= AGREE for ratio in ratios)


def run(corner, gate):
    return figures(ngspice(WORK / corner, deck(corner, gate)), corner)


def figures(text, corner):
    """me_vgs and mop_vgs in V from ngspice's output; both must be there and finite."""
    found = {}
    for name in ("me_vgs", "mop_vgs"):
        match = re.search(rf"^{name} = (\S+)$", text, flags=re.M)
        try:
            value = float(match.group(1)) if match else None
        except ValueError:
            value = None
        if value is None or not 0 < value < CORNERS[corner]:
            raise ThresholdError(f"{corner}: no {name} between 0 V and VDD in ngspice's output")
        found[name] = value
    return found


def row(corner, found):
    vdd = CORNERS[corner]
    total = found["me_vgs"] + found["mop_vgs"]
    return {"corner": corner, "vdd_v": f"{vdd:g}", "me_vt_mV": f"{found['me_vgs'] * 1e3:.1f}",
            "mop_vt_mV": f"{found['mop_vgs'] * 1e3:.1f}", "sum_mV": f"{total * 1e3:.1f}",
            "sum_pct": f"{100 * total / vdd:.1f}"}


def main(argv=None):
    """Writes the record only when every corner gave both thresholds and tt's second simulation agrees."""
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    gate = sizing.lowswing(ROOT / "sizing" / "or16.toml")
    found = {corner: run(corner, gate) for corner in CORNERS}
    rows = [row(corner, found[corner]) for corner in CORNERS]
    me_ratio, mop_ratio = check("tt", gate, found["tt"])
    print(f"second simulation at tt: ME carries {me_ratio:.3f} and MOP {mop_ratio:.3f} times the target at the"
          " thresholds found")
    if not agrees(me_ratio, mop_ratio):
        raise ThresholdError(f"the second simulation lies more than {100 * AGREE:g}% from the target")
    with open(OUTPUT, "w", newline="") as handle:
        handle.write(f"# generated by python sizing/thresholds.py at {revision()}: gate-source voltage of one"
                     f" finger at {CURRENT_PER_SQUARE * 1e9:g} nA times W/L with half the supply across it\n")
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    for line in rows:
        print(f"{line['corner']}: ME {line['me_vt_mV']} mV, MOP {line['mop_vt_mV']} mV, together"
              f" {line['sum_mV']} mV, {line['sum_pct']}% of VDD")
    return 0


if __name__ == "__main__":
    sys.exit(main())
