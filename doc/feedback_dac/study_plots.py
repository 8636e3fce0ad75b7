"""Draws the least-area study's pictures of the feedback DAC datasheet from study/trials.csv and study/grid.csv,
which python3 study/dac_study.py writes: area against trial, and area against switch error of every trial and
grid point whose switch error was simulated. Needs matplotlib (doc/requirements.txt)."""

import importlib.util
import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

here = Path(__file__).resolve().parent
root = here.parents[1]
spec = importlib.util.spec_from_file_location("dac_study", root / "study" / "dac_study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

trials = study.read_table(study.TRIAL_TABLE)
grid = study.read_table(study.GRID_TABLE)
hand = study.incumbent_area()


def area(row):
    return float(row["area_um2"]) if row["area_um2"] else math.nan


figure, axes = plt.subplots(figsize=(7, 3.6))
for verdict, marker, colour in (("not judged", ".", "0.6"), ("no", "x", "tab:red"), ("yes", "o", "tab:green")):
    chosen = [row for row in trials if row["feasible"] == verdict and row["area_um2"]]
    if not chosen:
        continue
    axes.scatter([int(row["number"]) for row in chosen], [area(row) for row in chosen], marker=marker, color=colour,
                 label={"not judged": "not below the hand-sized area, not simulated", "no": "infeasible",
                        "yes": "feasible"}[verdict])
axes.axhline(hand, color="k", linewidth=0.8, linestyle="--", label=f"hand-sized block, {hand:,.0f} um^2")
axes.set_yscale("log")
axes.set_xlabel("trial")
axes.set_ylabel("area, um^2")
axes.legend(fontsize=7)
figure.tight_layout()
figure.savefig(here / "study_area.png", dpi=110)

figure, axes = plt.subplots(figsize=(7, 3.6))
for rows, marker, label in ((grid, "s", "grid"), (trials, "o", "study")):
    for verdict, colour in (("yes", "tab:green"), ("no", "tab:red")):
        chosen = [row for row in rows if row["feasible"] == verdict and row["switch_error_pct"]]
        if chosen:
            axes.scatter([float(row["switch_error_pct"]) for row in chosen], [area(row) for row in chosen], marker=marker,
                         facecolors="none", edgecolors=colour, s=60 if label == "grid" else 25,
                         label=f"{label}, {'feasible' if verdict == 'yes' else 'infeasible'}")
axes.axvline(study.SWITCH_ERROR_MAX_PCT, color="tab:red", linewidth=0.8, label="switch error limit")
axes.axhline(hand, color="k", linewidth=0.8, linestyle="--", label="hand-sized block")
axes.set_xlabel("worst switch error, % (eight points, schematic with the study's estimates)")
axes.set_ylabel("area, um^2")
axes.legend(fontsize=7)
figure.tight_layout()
figure.savefig(here / "study_switch.png", dpi=110)
