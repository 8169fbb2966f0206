#!/usr/bin/env python3
"""Draws the UGF drift plot from the values.csv of a signoff sim run of ota_ac, with that run's command
as its caption.

Run as: python3 doc/plots.py VALUES.csv doc/ugf_drift.png "COMMAND"
"""
import csv
import re
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_ugf(path):
    curves = defaultdict(dict)
    with open(path, newline="") as stream:
        for row in csv.DictReader(stream):
            if row["row"] != "ugf":
                continue
            where = re.match(r"(\S+) temp=(\S+) vdd=(\S+)", row["where"])
            if not where:
                raise SystemExit(f"unreadable place in {path}: {row['where']}")
            curves[f"{where[1]}, {float(where[3]):g} V"][float(where[2])] = float(row["value"])
    if not curves:
        raise SystemExit(f"no ugf values in {path}")
    return curves


def draw_ugf(axes, curves, title):
    for corner, points in sorted(curves.items()):
        temperatures = sorted(points)
        axes.plot(temperatures, [points[t] for t in temperatures], marker="o", label=corner)
    axes.axhline(25, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("client open-loop UGF (MHz)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, ncol=3)
    axes.grid(alpha=0.3)


def main():
    source, target, command = sys.argv[1], sys.argv[2], sys.argv[3]
    figure, axes = plt.subplots(figsize=(6.0, 3.8), dpi=100)
    draw_ugf(axes, read_ugf(source), "UGF over temperature, VCM held at each corner (drawn blocks extracted)")
    figure.text(0.01, 0.01, command, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(target)


if __name__ == "__main__":
    main()
