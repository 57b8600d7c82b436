"""Plots the low-swing candidates' energy and lowest D against delay at tt, beside the footed gate and
the drawn low-swing gate on its own bias cell, from runs/lowswing_candidates.csv and runs/measure.csv,
into doc/lowswing_candidates.png."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CANDIDATES = ROOT / "runs" / "lowswing_candidates.csv"
MEASURE = ROOT / "runs" / "measure.csv"
OUTPUT = ROOT / "doc" / "lowswing_candidates.png"


def rows(path):
    with open(path) as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def candidate_points(path):
    """{candidate: {vref: {figure: value}}} at tt."""
    points = {}
    for row in rows(path):
        if row["kind"] != "figure" or row["corner"] != "tt":
            continue
        points.setdefault(row["candidate"], {}).setdefault(float(row["vref_pct"]), {})[row["figure"]] = \
            float(row["value"])
    if not points:
        raise SystemExit(f"{path} has no tt figures")
    return points


# the candidate study's "drawn" is the gate drawn before the redesign
LABELS = {"drawn": "drawn before the redesign", "weak": "weak footer", "efromx": "E from X", "both": "both"}


def measured(path, cell, needed):
    found = {row["figure"]: float(row["value"]) for row in rows(path)
             if row["cell"] == cell and row["corner"] == "tt"}
    missing = [name for name in needed if name not in found]
    if missing:
        raise SystemExit(f"{path} lacks {cell}'s tt {', '.join(missing)}")
    return found


def main():
    points = candidate_points(CANDIDATES)
    reference = measured(MEASURE, "ardom_or16_footed_1", ("tpd_ps", "eval_fJ"))
    drawn = measured(MEASURE, "ardom_or16_lowswing_1", ("tpd_ps", "eval_fJ", "dyn_min_pct"))
    figure, (energy, swing) = plt.subplots(1, 2, figsize=(10, 4))
    skipped = []
    for name, levels in sorted(points.items()):
        for vref, values in sorted(levels.items()):
            label = f"{LABELS.get(name, name)}, VREF {vref:g}%"
            if "tpd_ps" not in values:
                skipped.append(label)
                continue
            energy.scatter(values["tpd_ps"], values["eval_fJ"], label=label)
            swing.scatter(values["tpd_ps"], values["dyn_min_pct"], label=label)
    energy.scatter(reference["tpd_ps"], reference["eval_fJ"], marker="s", color="black", label="footed gate")
    label = "drawn now (E from X, MEN), own bias cell"
    energy.scatter(drawn["tpd_ps"], drawn["eval_fJ"], marker="*", s=120, color="red", label=label)
    swing.scatter(drawn["tpd_ps"], drawn["dyn_min_pct"], marker="*", s=120, color="red", label=label)
    energy.axhline(80, linestyle=":", color="grey")
    energy.axvline(160, linestyle=":", color="grey")
    swing.axhspan(30, 70, color="grey", alpha=0.15)
    swing.axvline(160, linestyle=":", color="grey")
    energy.set(xlabel="delay at tt (ps)", ylabel="energy of a read at tt (fJ)")
    swing.set(xlabel="delay at tt (ps)", ylabel="lowest D in the reads at tt (% of VDD)")
    energy.legend(fontsize=7)
    title = ("low-swing candidates after extraction, ideal VREF (runs/lowswing_candidates.csv); footed gate and"
             " drawn gate from runs/measure.csv")
    if skipped:
        title += "\nnot read at tt, so not drawn: " + "; ".join(skipped)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=110)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    sys.exit(main())
