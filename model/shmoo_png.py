#!/usr/bin/env python3
# ============================================================================
# shmoo_png.py    Drift shmoo picture for the datasheet
# ============================================================================

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
ENDS = [("0.9", "-20"), ("0.9", "85"), ("1.3", "-20"), ("1.3", "85")]


def fail(message):
    print(f"shmoo_png: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("csv")
    parser.add_argument("png")
    parser.add_argument("--run", required=True, help="name of the run, for the title")
    arguments = parser.parse_args()

    rows = list(csv.DictReader(open(arguments.csv)))
    if not rows:
        fail(f"no rows in {arguments.csv}")
    supplies = sorted({row["read_vdd"] for row in rows}, key=float)
    temps = sorted({row["read_temp"] for row in rows}, key=float)

    figure, axes = plt.subplots(1, len(PROCESSES), figsize=(11, 3.4), sharey=True)
    for axis, process in zip(axes, PROCESSES):
        mine = [row for row in rows if row["process"] == process]
        if not mine:
            fail(f"no rows of {process}")
        for y, supply in enumerate(supplies):
            for x, temp in enumerate(temps):
                own = [r for r in mine if r["lock_vdd"] == supply and r["lock_temp"] == temp
                       and r["read_vdd"] == supply and r["read_temp"] == temp]
                if len(own) != 1:
                    fail(f"no lock of {process} at {supply} V {temp} C")
                errors = sum(int(r["errors"]) for r in mine
                             if (r["lock_vdd"], r["lock_temp"]) in ENDS
                             and r["read_vdd"] == supply and r["read_temp"] == temp)
                colour = "#9fd89f" if errors == 0 else "#f08c8c"
                axis.add_patch(plt.Rectangle((x - 0.5, y - 0.5), 1, 1, facecolor=colour,
                                             edgecolor="white", linewidth=2))
                label = own[0]["locked_code"]
                if own[0]["calibration_fail"] != "0":
                    label += " F"
                axis.text(x, y, label, ha="center", va="center", fontsize=10)
        axis.set_xlim(-0.5, len(temps) - 0.5)
        axis.set_ylim(-0.5, len(supplies) - 0.5)
        axis.set_xticks(range(len(temps)), temps)
        axis.set_yticks(range(len(supplies)), supplies)
        axis.set_title(process)
        axis.set_xlabel("temperature (C)")
    axes[0].set_ylabel("supply (V)")
    figure.suptitle(f"Locked code at each point; green: the slow cell reads right after a lock "
                    f"at every end, red: it does not (model, {arguments.run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=80)


if __name__ == "__main__":
    main()
