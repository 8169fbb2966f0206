#!/usr/bin/env python3
import argparse
import csv
import glob
import json
import os
import re
import sys
import textwrap
import tomllib
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plots import draw_ugf, read_ugf  # noqa: E402

CONFIGS = ["krill", "krill_core", "krill_startup", "krill_bank", "krill_bias", "krill_ota", "krill_headroom"]
R_TT = 8.81e3           # the benches read the core current as V(SRC) over R at tt
T_SETTLE = 10e-6        # core_supply's slow ramp starts here
TABLE_BEGIN = "<!-- results: written by doc/datasheet_plots.py -->"
TABLE_END = "<!-- end of results -->"


class Run:
    """One configuration's folder of a signoff run, with its command and commit for the captions."""

    def __init__(self, root, name, commit, label="signoff run signoff/{name}.toml"):
        self.name = name
        self.folder = os.path.join(root, name)
        self.commit = commit
        self.label = label

    def caption(self):
        return f"{self.label.format(name=self.name)}, commit {self.commit}"

    def path(self, *parts):
        return os.path.join(self.folder, *parts)

    def runs(self, bench, pattern="*"):
        return sorted(glob.glob(self.path("spec", bench, pattern)))


def fail(message):
    raise SystemExit(f"datasheet_plots: {message}")


def read_wave(path):
    """Columns time, first, second of a bench's waveform.inc file."""
    return read_columns(path, ["time", "first", "second"])


def read_columns(path, header):
    """Columns of a bench's wrdata file whose first line names them."""
    if not os.path.exists(path):
        fail(f"missing curve {path}")
    rows = []
    with open(path) as stream:
        names = stream.readline().split()
        if names != header:
            fail(f"unreadable header in {path}: {names}, expected {header}")
        for line in stream:
            try:
                rows.append([float(field) for field in line.split()])
            except ValueError:
                fail(f"unreadable line in {path}: {line.strip()}")
    if len(rows) < 10 or any(len(row) != len(header) for row in rows):
        fail(f"too few or ragged rows in {path}")
    return [list(column) for column in zip(*rows)]


def point(folder):
    """Corner, temperature and supply from a run folder's name, as in tt_ramp_us_1_temp_-40_vdd_1.08."""
    name = os.path.basename(folder)
    fields = dict(re.findall(r"(temp|vdd|ramp_us)_(-?[0-9.]+)", name))
    return name.split("_temp_")[0].split("_ramp_us_")[0], fields


def save(figure, run, target, extra=""):
    width = round(figure.get_figwidth() * 20)
    footnote = textwrap.wrap(run.caption() + extra, width)
    figure.text(0.01, 0.01, "\n".join(footnote), fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.035 * len(footnote) + 0.01, 1, 1))
    figure.savefig(target)
    plt.close(figure)
    print(f"{target}: {os.path.getsize(target) // 1024} kB")


# PLOTS

def plot_ugf(run, target):
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    draw_ugf(axes, read_ugf(run.path("spec", "values.csv")),
             "UGF over temperature at each corner (ota_ac, core, start-up and bank extracted)")
    axes.axhline(40, color="grey", linestyle=":", linewidth=1)
    save(figure, run, target, ", bench ota_ac; dashed 25 MHz floor, dotted 40 MHz stretch")


def plot_core_supply(run, model, target):
    folders = run.runs("core_supply")
    if not folders:
        fail(f"no core_supply runs under {run.folder}")
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for folder in folders:
        corner, fields = point(folder)
        time, vdd, vsrc = read_wave(os.path.join(folder, "core_supply_wave.txt"))
        ramp = [(v, s) for t, v, s in zip(time, vdd, vsrc) if t >= T_SETTLE]
        if len(ramp) < 5 or ramp[0][1] <= 0:
            fail(f"no slow ramp in {folder}")
        axes.plot([v for v, _ in ramp], [100 * (s / ramp[0][1] - 1) for _, s in ramp],
                  label=f"{corner}, {fields['temp']} C")
    extra = ""
    if model:
        vdd, _, model_current, path = model
        axes.plot(vdd, [100 * (m / model_current[0] - 1) for m in model_current], "k--", label="model, tt")
        extra = f"; model from {os.path.relpath(path, run.folder)}"
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("core current change from 1.08 V (%)")
    axes.set_title("Core current over the supply range (core_supply, core and start-up extracted)", fontsize=9)
    axes.legend(fontsize=6, ncol=3)
    axes.grid(alpha=0.3)
    save(figure, run, target, ", bench core_supply" + extra)


def plot_startup(run, target):
    figure, (ramp_axes, enable_axes) = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100, sharey=True)
    ramps = [folder for folder in run.runs("startup_ramp", "tt_*")
             if float(point(folder)[1].get("ramp_us", "nan")) == 1]
    enables = run.runs("startup_enable", "tt_*")
    if not ramps or not enables:
        fail(f"no tt runs of startup_ramp at ramp_us 1 or of startup_enable under {run.folder}")
    for folder in ramps:
        _, fields = point(folder)
        time, _, current = read_wave(os.path.join(folder, "startup_wave.txt"))
        ramp_axes.plot([1e6 * t for t in time], [1e6 * i for i in current],
                       label=f"{fields['temp']} C, {fields['vdd']} V")
        ramp_axes.axvline(1.08 / float(fields["vdd"]), color="grey", linewidth=0.5)
    for folder in enables:
        _, fields = point(folder)
        time, enable, current = read_wave(os.path.join(folder, "startup_wave.txt"))
        edge = next((t for t, e in zip(time, enable) if e > 0.5 * max(enable)), None)
        if edge is None:
            fail(f"EN never rises in {folder}")
        enable_axes.plot([1e6 * (t - edge) for t in time], [1e6 * i for i in current],
                         label=f"{fields['temp']} C, {fields['vdd']} V")
    enable_axes.set_xlim(-1, 4)
    ramp_axes.set_title("1 us supply ramp from rest (startup_ramp)", fontsize=9)
    enable_axes.set_title("EN edge with the supply up (startup_enable)", fontsize=9)
    ramp_axes.set_xlabel("time (us); grey: supply crosses 1.08 V")
    enable_axes.set_xlabel("time from the EN edge (us)")
    ramp_axes.set_ylabel("core current V(SRC) / 8.81 kOhm (uA)")
    for axes in (ramp_axes, enable_axes):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=6)
    save(figure, run, target, ", benches startup_ramp and startup_enable at tt, core, start-up and bank extracted")


def printed(log, name):
    with open(log) as stream:
        values = re.findall(rf"^{name} = *([-+0-9.eE]+)$", stream.read(), re.M)
    if not values:
        fail(f"{name} not printed in {log}")
    return float(values[-1])


def plot_bank(run, alone, target):
    samples = run.runs("bank", "tt_sample_*")
    if not samples:
        fail(f"no mismatch samples of bank under {run.folder}")
    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    series = [("eight outputs in the whole IP (bank)", samples, "sigma_pct", "o")]
    bank_alone = alone.runs("bank_match", "tt_sample_*") if alone else []
    if bank_alone:
        series.append(("bank alone (bank_match)", bank_alone, "sigma_pct", "s"))
    highest = 0
    for label, folders, name, marker in series:
        numbers = sorted(folders, key=lambda folder: int(folder.rsplit("_", 1)[1]))
        values = [printed(os.path.join(folder, "run.log"), name) for folder in numbers]
        highest = max(highest, *values)
        mean = sum(values) / len(values)
        axes.plot(range(1, len(values) + 1), values, marker, markersize=4, linestyle="none",
                  label=f"{label}, mean {mean:.2f}% of {len(values)}")
    axes.axhline(1.5, color="grey", linestyle="--", linewidth=1)
    axes.set_ylim(0, max(1.8, 1.1 * highest))
    axes.set_xlabel("mismatch sample (fixed seed)")
    axes.set_ylabel("output spread about group means (%)")
    axes.set_title("Bank mismatch at tt, 1.2 V, 27 C (extracted); dashed: 1.5% limit on the mean", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    extra = f"; {alone.caption()}" if bank_alone else ""
    save(figure, run, target, ", bench bank" + extra)


def read_model(paths, columns):
    """The model bench's CSV with the given first column, or None when the model has not run."""
    if not paths:
        return None
    path = paths[0]
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != columns:
            fail(f"unreadable header in {path}: {reader.fieldnames}, expected {columns}")
        try:
            rows = [[float(row[column]) for column in columns] for row in reader]
        except (TypeError, ValueError):
            fail(f"unreadable row in {path}")
    if len(rows) < 2:
        fail(f"fewer than two rows in {path}")
    rows.sort()
    return [list(column) for column in zip(*rows)] + [path]


def plot_model(run, model, target):
    temperature, transistor, model_current, path = model
    figure, (current_axes, error_axes) = plt.subplots(2, 1, figsize=(6.0, 4.4), dpi=100, sharex=True)
    current_axes.plot(temperature, [1e6 * i for i in transistor], "o-", label="transistors")
    current_axes.plot(temperature, [1e6 * i for i in model_current], "s--", label="model")
    current_axes.set_ylabel("core current (uA)")
    current_axes.legend(fontsize=7)
    errors = [100 * (m / t - 1) for m, t in zip(model_current, transistor)]
    error_axes.plot(temperature, errors, "o-")
    for limit in (-3, 3):
        error_axes.axhline(limit, color="grey", linestyle="--", linewidth=1)
    error_axes.set_ylabel("model error (%)")
    error_axes.set_xlabel("temperature (C)")
    current_axes.set_title("Real-number model against the transistors at tt", fontsize=9)
    for axes in (current_axes, error_axes):
        axes.grid(alpha=0.3)
    save(figure, run, target, f", {os.path.relpath(path, run.folder)}")


CORNERS = ["tt", "ss_cold", "ff_hot"]
GROUPS = [("source", "sources ISRC0..3"), ("sink", "sinks ISNK0..2"), ("tail", "tail ITAIL")]


def psrr_folders(folder, what):
    """The psrr bench's run folder at 27 C for each corner, under a folder that holds spec/psrr."""
    found = {}
    for path in sorted(glob.glob(os.path.join(folder, "spec", "psrr", "*_temp_*"))):
        corner, fields = point(path)
        if corner in CORNERS and float(fields["temp"]) == 27:
            found[corner] = path
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        fail(f"no psrr run at 27 C for {', '.join(missing)} under {folder} ({what})")
    return found


def plot_psrr(run, before, target):
    after = psrr_folders(run.folder, "this run")
    earlier = psrr_folders(before.folder, "the run before") if before else {}
    figure, axes_row = plt.subplots(1, 3, figsize=(9.0, 3.4), dpi=100, sharey=True)
    colours = dict(zip(CORNERS, ["C0", "C1", "C2"]))
    for column, (axes, (group, label)) in enumerate(zip(axes_row, GROUPS)):
        for corner in CORNERS:
            frequency, *curves = read_columns(os.path.join(after[corner], "psrr_ripple.txt"),
                                              ["frequency", "source", "sink", "tail"])
            axes.loglog(frequency, curves[column], color=colours[corner], label=corner)
            if corner in earlier:
                frequency, *curves = read_columns(os.path.join(earlier[corner], "psrr_ripple.txt"),
                                                  ["frequency", "source", "sink", "tail"])
                axes.loglog(frequency, curves[column], color=colours[corner], linestyle="--",
                            linewidth=1, label=f"{corner}, before")
        axes.plot([1e6], [50], "kv", markersize=5)
        axes.set_xlim(1e2, 1e8)
        axes.set_title(label, fontsize=9)
        axes.set_xlabel("ripple frequency (Hz)")
        axes.grid(alpha=0.3, which="both")
    axes_row[0].set_ylabel("output current ripple (% of DC per V)")
    axes_row[0].legend(fontsize=6)
    extra = ", bench psrr at 27 C, outputs held at half the supply, core, start-up and bank extracted; triangle: 50%/V at 1 MHz"
    if before:
        extra += f"; dashed (before): {before.caption()}"
    else:
        extra += "; no run before was given"
    save(figure, run, target, extra)


def plot_noise(run, target):
    folders = psrr_folders(run.folder, "this run")
    figure, axes_row = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100, sharey=True)
    for corner in CORNERS:
        frequency, tail, source = read_columns(os.path.join(folders[corner], "psrr_noise.txt"),
                                               ["frequency", "tail", "source"])
        log = os.path.join(folders[corner], "run.log")
        axes_row[0].loglog(frequency, [1e12 * value for value in tail],
                           label=f"{corner}, {printed(log, 'tail_noise_na'):.1f} nA rms")
        axes_row[1].loglog(frequency, [1e12 * value for value in source],
                           label=f"{corner}, {printed(log, 'source_noise_na'):.1f} nA rms")
    for axes, title in zip(axes_row, ["ITAIL", "ISRC0"]):
        axes.set_title(f"{title} output current noise", fontsize=9)
        axes.set_xlabel("frequency (Hz)")
        axes.grid(alpha=0.3, which="both")
        axes.legend(fontsize=6)
    axes_row[0].set_ylabel("noise density (pA/sqrt(Hz))")
    save(figure, run, target, ", bench psrr at 27 C, outputs held at half the supply, core, start-up and bank extracted; "
         "legend: noise integrated from 1 Hz to 10 MHz")


# RESULTS TABLE

def load_config(name):
    path = f"signoff/{name}.toml"
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    rows, goals = [], []
    for source in [config.get("include")] + [path]:
        if source is None:
            continue
        with open(source, "rb") as stream:
            part = tomllib.load(stream)
        rows += part.get("spec", [])
        goals += part.get("goal", [])
    return rows, goals


def read_values(run):
    values = defaultdict(list)
    path = run.path("spec", "values.csv")
    if not os.path.exists(path):
        return values
    with open(path, newline="") as stream:
        for row in csv.DictReader(stream):
            try:
                values[row["row"]].append((float(row["value"]), row["where"], row["unit"], row["netlist"]))
            except (KeyError, ValueError):
                fail(f"unreadable line in {path}: {row}")
    return values


def read_pending():
    reasons = {}
    with open("signoff/pending") as stream:
        for line in stream:
            if line.strip():
                key, _, reason = line.strip().partition(" ")
                reasons[key] = reason.strip()
    return reasons


def number(value):
    return f"{value:.4g}"


def worst(spec, entries):
    """The least value against a floor and the greatest against a ceiling. A floor of 0 under a ceiling
    only rules out a reversed sign, so the ceiling decides there. A row with no bound shows its
    greatest value."""
    if "min" not in spec and "max" not in spec:
        return max(entries)
    if "max" not in spec:
        return min(entries)
    if "min" not in spec or spec["min"] == 0:
        return max(entries)
    span = spec["max"] - spec["min"]
    return min(entries, key=lambda entry: min(entry[0] - spec["min"], spec["max"] - entry[0]) / span)


# Benches whose figure comes from no transistor netlist, or not from one alone
VIEWS = {"logic": "RTL around the model", "flow": "routed controller",
         "model": "model against extracted blocks"}


def netlist(kind, bench):
    if bench in VIEWS:
        return VIEWS[bench]
    if kind in ("layout", "configured"):
        return "extracted"
    return kind


def limit_text(spec):
    if "min" not in spec and "max" not in spec:
        return "none, printed"
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts) + (f" {spec['unit']}" if spec.get("unit") else "")


def results_table(root, commit, label):
    pending = read_pending()
    lines = ["| row | limit | worst | where | netlist | run | status |", "|---|---|---|---|---|---|---|"]
    verdicts = []
    for name in CONFIGS:
        run = Run(root, name, commit, label)
        specs, goals = load_config(name)
        values = read_values(run)
        report = run.path("report.json")
        if os.path.exists(report):
            with open(report) as stream:
                verdicts.append(f"{name}: {json.load(stream)['verdict']}")
        else:
            verdicts.append(f"{name}: no report.json")
        figures = {}
        for spec in specs:
            kind = "stretch" if spec.get("stretch") else "row"
            label = spec["name"] + (" (stretch)" if kind == "stretch" else "")
            entries = values.get(spec["name"])
            if not entries:
                reason = pending.get(f"{name}:spec:{spec['name']}")
                status = f"pending: {reason}" if reason else "failed: no figure in the run"
                lines.append(f"| {label} | {limit_text(spec)} | | | | {name} | {status} |")
                continue
            value, where, unit, kind_of = worst(spec, entries)
            figures[spec["name"]] = value
            met = ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])
            status = "met" if met else "missed"
            if not met and f"{name}:spec:{spec['name']}" in pending:
                status = "missed, on the pending list"
            if "min" not in spec and "max" not in spec:
                status = "printed"
            lines.append(f"| {label} | {limit_text(spec)} | {number(value)} {unit} | {where} | "
                         f"{netlist(kind_of, spec['figure'].split('.')[0])} | {name} | {status} |")
        for goal in goals:
            if "min" not in goal and "max" not in goal:
                continue
            expression = re.sub(r"spec\.(\w+)", r"figures['\1']", goal["value"])
            try:
                value = eval(expression, {"figures": figures})  # noqa: S307, the expression is the project's own
            except KeyError as missing:
                lines.append(f"| {goal['figure']} (goal) | {limit_text(goal)} | | | | {name} | "
                             f"failed: no figure for row {missing} |")
                continue
            met = ("min" not in goal or value >= goal["min"]) and ("max" not in goal or value <= goal["max"])
            lines.append(f"| {goal['figure']} (goal) | {limit_text(goal)} | {number(value)} | {goal['value']} | "
                         f"| {name} | {'met' if met else 'missed'} |")
    return lines, verdicts


def write_table(root, commit, label, document):
    lines, verdicts = results_table(root, commit, label)
    note = (f"Written by doc/datasheet_plots.py from spec/values.csv of each configuration's "
            f"`{label.format(name='NAME')}` under build/signoff, commit {commit}. Verdicts in report.json: " + ", ".join(verdicts) + ".")
    with open(document) as stream:
        text = stream.read()
    if TABLE_BEGIN not in text or TABLE_END not in text:
        fail(f"{document} has no results markers")
    head, rest = text.split(TABLE_BEGIN, 1)
    _, tail = rest.split(TABLE_END, 1)
    with open(document, "w") as stream:
        stream.write(head + TABLE_BEGIN + "\n\n" + note + "\n\n" + "\n".join(lines) + "\n\n" + TABLE_END + tail)
    print(f"{document}: results table of {len(lines) - 2} rows")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder that holds one folder per configuration, as build/signoff")
    parser.add_argument("--commit", required=True, help="commit that the run was made at")
    parser.add_argument("--label", default="signoff run signoff/{name}.toml", help="command named in captions")
    parser.add_argument("--out", default="doc", help="folder of the plots")
    parser.add_argument("--document", default="doc/datasheet.md", help="datasheet whose results table is written")
    parser.add_argument("--no-table", action="store_true", help="draw the plots only")
    parser.add_argument("--before", help="folder that holds spec/psrr of the run drawn dashed in the supply-rejection plot")
    parser.add_argument("--before-commit", help="commit that the run before was made at")
    parser.add_argument("--before-label", default="signoff sim signoff/krill.toml psrr", help="command of the run before")
    options = parser.parse_args()
    root = options.run
    if not os.path.isdir(os.path.join(root, "krill")):
        fail(f"no krill run under {root}")
    before = None
    if options.before:
        if not options.before_commit:
            fail("--before needs --before-commit")
        before = Run(os.path.dirname(os.path.abspath(options.before)), os.path.basename(os.path.abspath(options.before)),
                     options.before_commit, options.before_label)
    krill, core, bank = (Run(root, name, options.commit, options.label)
                         for name in ("krill", "krill_core", "krill_bank"))
    temperature_model = read_model(krill.runs("model", "tt/model_temp.csv"), ["temp_c", "transistor_a", "model_a"])
    supply_model = read_model(krill.runs("model", "tt/model_supply.csv"), ["vdd", "transistor_a", "model_a"])

    plot_ugf(krill, os.path.join(options.out, "plot_ugf_temperature.png"))
    plot_core_supply(core, supply_model, os.path.join(options.out, "plot_core_supply.png"))
    plot_startup(krill, os.path.join(options.out, "plot_startup.png"))
    plot_bank(krill, bank if os.path.isdir(bank.folder) else None, os.path.join(options.out, "plot_bank_mismatch.png"))
    plot_psrr(krill, before, os.path.join(options.out, "plot_psrr.png"))
    plot_noise(krill, os.path.join(options.out, "plot_noise.png"))
    if temperature_model:
        plot_model(krill, temperature_model, os.path.join(options.out, "plot_model_temperature.png"))
    else:
        print("model: no model_temp.csv in the model bench's runs, plot_model_temperature.png not drawn")
    if not options.no_table:
        write_table(root, options.commit, options.label, options.document)


if __name__ == "__main__":
    main()
