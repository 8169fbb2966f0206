#!/usr/bin/env python3
"""Draws the README's UGF drift plot from the values.csv of a signoff sim run of ota_ac.

Run as: python3 doc/plots.py build/sim/drift/spec/values.csv doc/ugf_drift.png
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


def main():
    source, target = sys.argv[1], sys.argv[2]
    curves = read_ugf(source)
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner, points in sorted(curves.items()):
        temperatures = sorted(points)
        axes.plot(temperatures, [points[t] for t in temperatures], marker="o", label=corner)
    axes.axhline(25, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("client UGF (MHz)")
    axes.set_title("UGF over temperature at each corner (schematic)")
    axes.legend(fontsize=7, ncol=3)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
