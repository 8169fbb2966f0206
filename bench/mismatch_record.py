#!/usr/bin/env python3
"""Write the record of `make mismatch` from the folders of its signoff sim runs."""

import argparse
import glob
import math
import os
import re
import statistics
import sys

FIGURE = re.compile(r"^ugf_mhz = (\S+)\s*$", re.MULTILINE)
TRIM_FIGURES = ("ugf_untrimmed_mhz", "trim_bracketed", "trim_code", "trimmed_ugf_min_mhz", "trimmed_ugf_max_mhz",
                "trimmed_cm_margin_mv", "trim_step_pct")


def sample_ugfs(folder):
    """Each sample's printed ugf_mhz, in sample order; a run that printed none is kept as None."""
    runs = glob.glob(os.path.join(folder, "spec", "ota_ac", "*_sample_*"))
    runs.sort(key=lambda path: int(path.rsplit("_", 1)[1]))
    values = []
    for run in runs:
        try:
            with open(os.path.join(run, "run.log")) as handle:
                found = FIGURE.findall(handle.read())
        except OSError:
            found = []
        value = float(found[0]) if len(found) == 1 else math.nan
        values.append(None if not math.isfinite(value) else value)
    return values


def read_figures(text, names):
    """{name: value} of the lines 'name = number' among names; a name printed twice or not as a finite
    number is left out."""
    figures = {}
    for name in names:
        found = re.findall(r"^%s = (\S+)\s*$" % name, text, re.MULTILINE)
        try:
            value = float(found[0]) if len(found) == 1 else math.nan
        except ValueError:
            value = math.nan
        if math.isfinite(value):
            figures[name] = value
    return figures


def trim_samples(folder):
    """{corner: [figures of each sample in sample order, None where its run left no log]} of a trim run."""
    runs = glob.glob(os.path.join(folder, "spec", "trim", "*_sample_*"))
    runs.sort(key=lambda path: int(path.rsplit("_", 1)[1]))
    samples = {}
    for run in runs:
        corner = os.path.basename(run).rsplit("_sample_", 1)[0]
        try:
            with open(os.path.join(run, "command.log")) as handle:
                figures = read_figures(handle.read(), TRIM_FIGURES)
        except OSError:
            figures = None
        samples.setdefault(corner, []).append(figures)
    return samples


def trimmed_spread(samples):
    """The trimmed spread over every sample of every corner: the largest trimmed UGF over the smallest, and
    the largest mean + 3 sigma of the corners' trimmed_ugf_max_mhz over the smallest mean - 3 sigma of their
    trimmed_ugf_min_mhz. Both need every sample bracketed and printed, and two samples a corner; else None."""
    lows, highs, low_bounds, high_bounds = [], [], [], []
    for corner, figures in samples.items():
        if len(figures) < 2 or not all(item and item.get("trim_bracketed") == 1 and "trimmed_ugf_min_mhz" in item
                                       and "trimmed_ugf_max_mhz" in item for item in figures):
            return None
        low = [item["trimmed_ugf_min_mhz"] for item in figures]
        high = [item["trimmed_ugf_max_mhz"] for item in figures]
        lows += low
        highs += high
        low_bounds.append(statistics.fmean(low) - 3 * statistics.stdev(low))
        high_bounds.append(statistics.fmean(high) + 3 * statistics.stdev(high))
    if not samples:
        return None
    return {"worst_sample": max(highs) / min(lows), "three_sigma": max(high_bounds) / min(low_bounds),
            "lowest_mhz": min(lows), "highest_mhz": max(highs), "low_bound_mhz": min(low_bounds),
            "high_bound_mhz": max(high_bounds)}


def run_table(folder, missing):
    """The lines of signoff's own table of a run, or a line saying that there is none."""
    table = os.path.join(folder, "spec", "table.md")
    if not os.path.exists(table):
        missing.append(table)
        return ["The run wrote no table."]
    with open(table) as handle:
        return [line.rstrip("\n") for line in handle]


def trim_record(command, folder):
    """The lines of the trimmed runs' record, and what is missing from them."""
    out = ["", "## " + os.path.basename(folder) + ", each sample trimmed", "", "    " + command, ""]
    missing = []
    if os.path.exists(os.path.join(folder, "spec", "table.md")):
        out += ["signoff's table of the run's rows:", ""]
    out += run_table(folder, missing)
    samples = trim_samples(folder)
    if not samples:
        missing.append(folder + ": no sample runs")
    for corner, figures in sorted(samples.items()):
        out += ["", "### " + corner, ""]
        out.append("| sample | untrimmed UGF (MHz) | code | bracketed | trimmed UGF least (MHz) | trimmed UGF greatest (MHz) "
                   "| cm margin (mV) | step (%) |")
        out.append("|---|---|---|---|---|---|---|---|")
        for index, item in enumerate(figures):
            cells = []
            for name, form in zip(TRIM_FIGURES, ("%.3f", "%d", "%d", "%.3f", "%.3f", "%.1f", "%.3f")):
                cells.append(form % item[name] if item and name in item else "none")
            out.append("| %d | %s |" % (index + 1, " | ".join(cells[:1] + cells[2:3] + cells[1:2] + cells[3:])))
            if not item or item.get("trim_bracketed") != 1:
                missing.append("%s: %s sample %d has no bracketed code" % (folder, corner, index + 1))
            elif not all(name in item for name in TRIM_FIGURES):
                missing.append("%s: %s sample %d printed no %s" % (folder, corner, index + 1, ", no ".join(
                    name for name in TRIM_FIGURES if name not in item)))
    spread = trimmed_spread(samples)
    out.append("")
    if spread:
        out.append("Trimmed spread over the samples of both corners: %.4f (%.3f / %.3f MHz, the greatest and least "
                   "sample), and %.4f at three sigma (%.3f / %.3f MHz, the largest mean + 3 sigma of the greatest "
                   "and the smallest mean - 3 sigma of the least)." % (
                       spread["worst_sample"], spread["highest_mhz"], spread["lowest_mhz"], spread["three_sigma"],
                       spread["high_bound_mhz"], spread["low_bound_mhz"]))
    else:
        out.append("No trimmed spread: a sample has no bracketed code or printed no trimmed UGF.")
    return out, missing


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", nargs=2, action="append", required=True, metavar=("COMMAND", "FOLDER"))
    parser.add_argument("--trim-run", nargs=2, action="append", default=[], metavar=("COMMAND", "FOLDER"))
    parser.add_argument("--commit", required=True, help="commit whose design the runs simulated")
    arguments = parser.parse_args()

    out = ["# Client UGF under mismatch", ""]
    out.append("This file was generated by bench/mismatch_record.py from the runs of `make mismatch` below, on")
    out.append(f"the design of commit {arguments.commit}. Each table is signoff's own, copied from the run's")
    out.append("spec/table.md, and the samples are the ugf_mhz that each sample's run printed. A sample shown as")
    out.append("none printed no figure. In the trimmed runs each sample is one die, trimmed by the trim bench at")
    out.append("27 C and 1.2 V and held at its code over 1.08 and 1.32 V and -40 and 105 C.")
    missing = []
    for command, folder in arguments.run:
        out += ["", "## " + os.path.basename(folder), "", "    " + command, ""]
        out += run_table(folder, missing)
        values = sample_ugfs(folder)
        if not values:
            missing.append(folder + ": no sample runs")
        cells = ["none" if value is None else "%.3f" % value for value in values]
        out += ["", "Samples (MHz): " + ", ".join(cells) + "."]
        missing += [f"{folder}: sample {index + 1} printed no ugf_mhz" for index, value in enumerate(values)
                    if value is None]
    for command, folder in arguments.trim_run:
        lines, absent = trim_record(command, folder)
        out += lines
        missing += absent
    if missing:
        out += ["", "## Missing", ""] + ["- " + item for item in missing]
    print("\n".join(out))
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
