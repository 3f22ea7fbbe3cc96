"""Datasheet of the Enkapo macro from a sign-off run, the model sweeps and the README."""

import argparse
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)\s*$")
NETLISTS = {"schematic": "schematic", "configured": "extracted bias core",
            "layout": "extracted layout", "model": "model"}
LOAD_STEP_NS = 10000.0
LOAD_STEP_STOP_NS = 16000.0
LOAD_STEP_COUPLINGS = (3.0, 4.5)
DPI = 100
FIELD_LOSS = ("After a loss of the field long enough for VDC2 to sag well below its band, the "
              "receiver can stay off when the field returns, until the rails are precharged again.")
MISSED = "missed: "  # a pending reason that opens so gives its row as missed


class DatasheetError(Exception):
    pass


def clone_of(path):
    """Top folder of the git clone that holds path, or None."""
    folder = os.path.abspath(path)
    while True:
        if os.path.exists(os.path.join(folder, ".git")):
            return folder
        parent = os.path.dirname(folder)
        if parent == folder:
            return None
        folder = parent


def relative(path):
    """The path from the top of its clone, else from this repository, never an absolute one."""
    path = os.path.abspath(path)
    return os.path.relpath(path, clone_of(path) or ROOT)


def need_file(path, what):
    if not os.path.isfile(path):
        raise DatasheetError(f"missing input ({what}): {relative(path)}")
    return path


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: cannot read a number from {text!r}") from None
    return value


# SIGN-OFF CONFIGURATION

def spec_rows():
    """Every [[spec]] row of the macro's configuration, its limits file and the drawn core's."""
    rows, corners = [], {}
    for config in ("signoff/enkapo.toml", "signoff/bias_core.toml"):
        path = need_file(os.path.join(ROOT, config), "the sign-off configuration")
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        parts = [data]
        if "include" in data:
            with open(need_file(os.path.join(ROOT, data["include"]), "the limits file"), "rb") as handle:
                parts.insert(0, tomllib.load(handle))
        names = [corner["name"] for part in parts for corner in part.get("corner", [])]
        configuration = os.path.splitext(os.path.basename(config))[0]
        if configuration == "enkapo":
            corners = {corner["name"]: corner for part in parts for corner in part.get("corner", [])}
        for part in parts:
            for spec in part.get("spec", []):
                if "min" not in spec and "max" not in spec:
                    raise DatasheetError(f"{config}: row {spec['name']} has no limit")
                rows.append({**spec, "configuration": configuration,
                             "corners": spec.get("corners", names),
                             "locked": part is not data})
    return rows, corners


def read_pending():
    pending = {}
    with open(need_file(os.path.join(ROOT, "signoff/pending"), "the pending list")) as handle:
        for number_, line in enumerate(handle, 1):
            if not line.strip():
                continue
            parts = line.split(None, 1)
            if len(parts) != 2:
                raise DatasheetError(f"signoff/pending line {number_}: no reason after {parts[0]}")
            pending[parts[0]] = parts[1].strip()
    return pending


def first_clause(reason):
    """The reason up to its first colon or semicolon outside parentheses."""
    depth = 0
    for index, character in enumerate(reason):
        if character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
        elif character in ";:" and depth == 0 and reason[index + 1:index + 2] in (" ", ""):
            return reason[:index]
    return reason


# SIGN-OFF RESULTS

def read_values(folder):
    path = need_file(os.path.join(folder, "values.csv"), "the sign-off values")
    name = relative(path)
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{name}: unexpected header {header}")
        for line, fields in enumerate(reader, 2):
            if len(fields) != 5:
                raise DatasheetError(f"{name} line {line}: {len(fields)} fields, 5 expected")
            row, where, text, unit, netlist = fields
            value = number(text, f"{name} line {line}")
            if not math.isfinite(value):
                raise DatasheetError(f"{name} line {line}: {row} is {text}")
            values.setdefault(row, []).append({"where": where, "value": value, "unit": unit,
                                               "netlist": netlist})
    return values


def read_table(folder):
    """Status and worst figure of each row of table.md, keyed by the row's description."""
    path = need_file(os.path.join(folder, "table.md"), "the sign-off table")
    name = relative(path)
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip()]
    if not lines or not lines[0].startswith("| Row | Limit | Worst | Unit | Where |"):
        raise DatasheetError(f"{name}: unexpected header {lines[:1]}")
    table = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{name}: cannot read the line {line!r}")
        table[cells[0]] = {"worst": cells[2], "status": cells[7]}
    return table


def configuration_of(folder, expected):
    """The configuration that made the run, checked against the name in its report.json."""
    report = os.path.join(os.path.dirname(folder), "report.json")
    if os.path.isfile(report):
        with open(report) as handle:
            try:
                name = json.load(handle).get("name")
            except (json.JSONDecodeError, AttributeError):
                raise DatasheetError(f"{relative(report)}: cannot read the run's name") from None
        stem = os.path.splitext(os.path.basename(expected))[0]
        if name != stem:
            raise DatasheetError(f"{relative(report)}: a run of {name}, not of {expected}")
    return expected


def run_label(folder, configuration):
    """Short and running names of a run: the commit of the clone that holds it, else its path."""
    top = clone_of(folder)
    environment = {**os.environ, "GIT_OPTIONAL_LOCKS": "0"}
    commit = top and subprocess.run(["git", "-C", top, "rev-parse", "--short", "HEAD"],
                                    capture_output=True, text=True, env=environment)
    if not commit or commit.returncode != 0:
        where = relative(folder)
        return (f"run in {where}, {configuration}",
                f"the sign-off run of {configuration} in {where}")
    status = subprocess.run(["git", "-C", top, "status", "--porcelain", "--untracked-files=no"],
                            capture_output=True, text=True, env=environment)
    changes = " with local changes" if status.returncode != 0 or status.stdout.strip() else ""
    short = commit.stdout.strip()
    return (f"CI of commit {short}{changes}, {configuration}",
            f"the CI run of {configuration} on commit {short}{changes}")


def point_of(where):
    """Corner, conditions and mismatch sample of a point as values.csv names it."""
    words = where.split()
    if not words or "=" in words[0]:
        raise DatasheetError(f"cannot read the point {where!r}: no corner")
    point = {"corner": words[0], "conditions": {}, "sample": 0}
    rest = words[1:]
    if len(rest) >= 2 and rest[-2] == "sample":
        if not rest[-1].isdigit():
            raise DatasheetError(f"cannot read the point {where!r}: sample {rest[-1]}")
        point["sample"] = int(rest[-1])
        rest = rest[:-2]
    for word in rest:
        key, equals, value = word.partition("=")
        if not (key and equals):
            raise DatasheetError(f"cannot read the point {where!r}: {word}")
        point["conditions"][key] = number(value, f"the point {where!r}")
    return point


def point_folder(folder, bench, where):
    """The folder that signoff gives one run of a bench."""
    return os.path.join(folder, bench, re.sub(r"[^\w.+-]", "_", where))


def log_figures(path, what):
    """Figures that a bench command prints as 'name = value' lines."""
    figures = {}
    with open(need_file(path, what)) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = number(match.group(2), relative(path))
    return figures


def trim_dies(folder, values, row):
    """Bias error before and after trim of every die, from the bias_trim runs of the folder."""
    dies = []
    for entry in values.get(row, []):
        path = os.path.join(point_folder(folder, "bias_trim", entry["where"]), "command.log")
        figures = log_figures(path, f"the bias_trim log of {entry['where']}")
        for key in ("bias_error_untrimmed_pct", "bias_error_pct", "trim_code"):
            if key not in figures:
                raise DatasheetError(f"{relative(path)}: no {key}")
        if not math.isclose(figures["bias_error_pct"], entry["value"], rel_tol=1e-3):
            raise DatasheetError(f"{relative(path)}: bias_error_pct {figures['bias_error_pct']} "
                                 f"against {entry['value']} in values.csv")
        point = point_of(entry["where"])
        dies.append({"corner": point["corner"], "sample": point["sample"],
                     "before": figures["bias_error_untrimmed_pct"],
                     "after": figures["bias_error_pct"], "code": int(figures["trim_code"])})
    return dies


def loss_point(folder, values, tank_power):
    """The efficiency point of the run whose tank power the loss table gives, None without one."""
    wheres = sorted({entry["where"] for row in ("efficiency", "efficiency_typical")
                     for entry in values.get(row, [])})
    if not wheres:
        return None
    for where in wheres:
        path = os.path.join(point_folder(folder, "efficiency", where), "command.log")
        figures = log_figures(path, f"the efficiency log of {where}")
        if math.isclose(figures.get("tank_power_uw", math.nan), tank_power, abs_tol=0.1):
            return where
    raise DatasheetError(f"the loss table of the README is from no efficiency point of "
                         f"{relative(folder)} (no tank power of {tank_power:g} uW)")


# MODEL SWEEP AND README

def read_sweep(path):
    name = relative(path)
    with open(need_file(path, "the model sweep of make model")) as handle:
        lines = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
    if not lines:
        raise DatasheetError(f"{name}: empty")
    header = lines[0].split(",")
    for column in ("vac_oc_v", "load1_x_full", "load2_x_full", "vdc1_mean_v", "vdc2_mean_v"):
        if column not in header:
            raise DatasheetError(f"{name}: no column {column}")
    rows = []
    for index, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise DatasheetError(f"{name}: line {index} has {len(fields)} fields")
        rows.append({key: number(value, f"{name} line {index}") for key, value in zip(header, fields)})
    return rows


def readme_table(section):
    """The first markdown table after a heading of the README."""
    with open(need_file(os.path.join(ROOT, "README.md"), "the README")) as handle:
        text = handle.read()
    heading = re.search(rf"^#+ {re.escape(section)}\s*$", text, re.MULTILINE)
    if heading is None:
        raise DatasheetError(f"README.md has no section {section!r}")
    rows = []
    for line in text[heading.end():].splitlines():
        if line.startswith("|"):
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if not set("".join(cells)) <= set("-: "):
                rows.append(cells)
        elif rows:
            break
    if len(rows) < 2:
        raise DatasheetError(f"README.md section {section!r} has no table")
    return rows[0], rows[1:]


# MODEL RUNS

TRACE = """module datasheet_trace;
  initial begin
    #(enkapo_run.receiver.settle_ns);
    forever #2 $display("trace %.1f %.6f %.6f", $realtime, enkapo_run.receiver.vdc1,
                        enkapo_run.receiver.vdc2);
  end
endmodule
"""


def compile_model(folder, fit):
    os.makedirs(folder, exist_ok=True)
    defines = []
    if fit:
        shutil.copy(fit, os.path.join(folder, "enkapo_fit.svh"))
        defines = ["-DENKAPO_FIT"]
    trace = os.path.join(folder, "datasheet_trace.sv")
    with open(trace, "w") as handle:
        handle.write(TRACE)
    binary = os.path.join(folder, "model.vvp")
    result = subprocess.run(
        ["iverilog", "-g2012", *defines, f"-I{folder}", f"-I{ROOT}/model", "-s", "enkapo_run",
         "-s", "datasheet_trace", "-o", binary, f"{ROOT}/model/enkapo.sv",
         f"{ROOT}/rtl/ppfm_ctrl.sv", trace], capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"the model did not compile: {result.stderr.strip()[:400]}")
    return binary


def run_model(binary, name, **knobs):
    folder = os.path.dirname(binary)
    result = subprocess.run(["vvp", "-n", binary, *[f"+{k}={v}" for k, v in knobs.items()]],
                            cwd=folder, capture_output=True, text=True)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DatasheetError(f"the model run {name} failed, see {relative(log)}")
    figures, trace = {}, []
    for line in result.stdout.splitlines():
        if line.startswith("trace "):
            trace.append([number(field, relative(log)) for field in line.split()[1:]])
            continue
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = number(match.group(2), relative(log))
    if not trace:
        raise DatasheetError(f"the model run {name} printed no trace, see {relative(log)}")
    return figures, np.array(trace)


# FIGURES OF EACH ROW

def worst_of(spec, entries):
    """The entry with the least margin, and that margin in the row's unit."""
    def margin(value):
        sides = []
        if "min" in spec:
            sides.append(value - spec["min"])
        if "max" in spec:
            sides.append(spec["max"] - value)
        return min(sides)
    worst = min(entries, key=lambda entry: margin(entry["value"]))
    return worst, margin(worst["value"])


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        if spec["min"] == spec["max"]:
            return f"exactly {spec['min']:g}{unit}"
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "max" in spec:
        return f"at most {spec['max']:g}{unit}"
    return f"at least {spec['min']:g}{unit}"


def figure_text(value, unit):
    return f"{value:.4g} {unit}".strip()


def where_text(where):
    return ", ".join(where.replace(",", " ").split()).replace(", sample, ", ", sample ")


def results(rows, sources, pending):
    """One line of the results table a row, from the first source that has its figures."""
    lines = []
    for spec in rows:
        entries, run = None, None
        for lookup in sources:
            found = lookup(spec)
            if found and found[1]:
                run, entries = found
                break
        notes = []
        if spec.get("stretch"):
            notes.append("stretch")
        if entries:
            worst, margin = worst_of(spec, entries)
            unit = spec.get("unit", worst.get("unit", ""))
            status = "met" if margin >= 0 else "missed"
            netlist = NETLISTS.get(worst["netlist"], worst["netlist"])
            figure = figure_text(worst["value"], unit)
            where = where_text(worst["where"])
            margin_text = figure_text(margin, unit)
            if margin >= 0:
                margin_text = "+" + margin_text
            run_text = f"{run}, {netlist}"
        else:
            status, figure, where, margin_text, run_text = "not run", "not run", "", "", ""
        key = f"{spec['configuration']}:spec:{spec['name']}"
        reason = pending.get(key)
        if reason is not None and reason.startswith(MISSED):
            # a row that runs outside this run and that the pending list gives as missed
            if not entries:
                status = "missed"
            notes.append(MISSED + first_clause(reason[len(MISSED):]))
        elif reason is not None:
            notes.append("pending: " + first_clause(reason))
        lines.append([spec["name"], limit_text(spec), figure, where, margin_text, status, run_text,
                      "; ".join(notes)])
    return lines


# PLOTS

def style(axis, xlabel, ylabel):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, linewidth=0.4, alpha=0.5)


def band(axis, low, high):
    for level in (low, high):
        axis.axhline(level, color="grey", linestyle="--", linewidth=0.8)


def legend_of(axes):
    """Handles and labels of every axis, each label once."""
    legend = {}
    for axis in axes:
        for handle, label in zip(*axis.get_legend_handles_labels()):
            legend.setdefault(label, handle)
    return list(legend.values()), list(legend)


def save(figure, path, title, bottom=0.0):
    figure.suptitle(title, fontsize=9)
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_coupling(path, sweep, points, title):
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 5.8), sharex=True)
    line = sorted((row for row in sweep if row["load1_x_full"] == 1 and row["load2_x_full"] == 1),
                  key=lambda row: row["vac_oc_v"])
    for axis, rail, (low, high) in zip(axes, ("vdc1", "vdc2"), ((2.88, 3.12), (1.152, 1.248))):
        axis.plot([row["vac_oc_v"] for row in line], [row[f"{rail}_mean_v"] for row in line], "o-",
                  color="tab:blue", markersize=3, label="model, typical, full loads (make model)")
        for label, look, vac, values in points:
            if rail in values:
                axis.plot([vac], [values[rail]], linestyle="none", label=label, **look)
        band(axis, low, high)
        style(axis, "", f"{rail.upper()} mean (V)")
    axes[1].set_xlabel("open-circuit tank amplitude (V)")
    figure.legend(*legend_of(axes), fontsize=6.5, ncol=2, loc="lower center")
    save(figure, path, title, bottom=0.13)


def plot_loads(path, sweep, centre, points, title):
    figure, axes = plt.subplots(2, 2, figsize=(6.4, 5.8), sharex=True)
    for column, load in enumerate(("load1_x_full", "load2_x_full")):
        other = "load2_x_full" if load == "load1_x_full" else "load1_x_full"
        line = sorted((row for row in sweep if math.isclose(row["vac_oc_v"], 3.6)
                       and row[other] == 1), key=lambda row: row[load])
        for row_index, (rail, (low, high)) in enumerate(
                zip(("vdc1", "vdc2"), ((2.88, 3.12), (1.152, 1.248)))):
            axis = axes[row_index][column]
            axis.plot([row[load] for row in line], [row[f"{rail}_mean_v"] for row in line], "o-",
                      color="tab:blue", markersize=3, label="model, 3.6 V (make model)")
            if centre and f"{rail}_mean_v" in centre:
                axis.plot([1.0], [centre[f"{rail}_mean_v"]], "o", color="tab:blue",
                          markerfacecolor="none", markersize=7,
                          label="model, 3.6 V, full loads (make datasheet)")
            for label, look, scale, values in points:
                if rail in values:
                    axis.plot([scale], [values[rail]], linestyle="none", label=label, **look)
            band(axis, low, high)
            axis.set_xscale("log")
            axis.set_xticks([0.2, 0.5, 1, 2], ["0.2", "0.5", "1", "2"])
            axis.minorticks_off()
            style(axis, "", f"{rail.upper()} mean (V)" if column == 0 else "")
        axes[1][column].set_xlabel(("VDC1" if column == 0 else "VDC2") + " load current (x full)")
    figure.legend(*legend_of(axes.flat), fontsize=6.5, ncol=2, loc="lower center")
    save(figure, path, title, bottom=0.13)


def plot_efficiency(path, points, limits, title):
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for label, look, temperature, value in points:
        axis.plot([temperature], [value], linestyle="none", label=label, **look)
    for value, text in limits:
        axis.axhline(value, color="grey", linestyle="--", linewidth=0.8)
        axis.annotate(text, (-28, value), fontsize=7, va="bottom")
    axis.set_xlim(-30, 95)
    axis.set_ylim(0, 100)
    style(axis, "temperature (C)", "efficiency (%)")
    axis.legend(*legend_of([axis]), fontsize=7, loc="lower right")
    save(figure, path, title)


def plot_load_step(path, traces, title):
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    for (vac, trace), color in zip(traces.items(), ("tab:blue", "tab:orange")):
        axis.plot(trace[:, 0] * 1e-3, trace[:, 2], color=color, linewidth=0.7,
                  label=f"model, {vac:g} V coupling")
    axis.axvline(LOAD_STEP_NS * 1e-3, color="black", linewidth=0.8)
    band(axis, 1.152, 1.248)
    style(axis, "time (us)", "VDC2 (V)")
    axis.legend(fontsize=7, loc="lower left")
    save(figure, path, title)


def plot_trim(path, dies, drawn, title):
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    colors = {"typical": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
    index, ticks, names = 0, [], []
    for corner in colors:
        group = [die for die in dies if die["corner"] == corner]
        positions = np.arange(index, index + len(group))
        axis.plot(positions, [die["before"] for die in group], "x", color=colors[corner],
                  markersize=4, label=f"{corner}, before trim")
        axis.plot(positions, [die["after"] for die in group], "o", color=colors[corner],
                  markersize=3, label=f"{corner}, after trim")
        if group:
            ticks.append(positions.mean())
            names.append(corner)
        index += len(group) + 2
    if drawn:
        positions = np.arange(index, index + len(drawn))
        axis.plot(positions, [die["before"] for die in drawn], "x", color="tab:purple",
                  markersize=4, label="drawn core alone, before trim")
        axis.plot(positions, [die["after"] for die in drawn], "o", color="tab:purple",
                  markersize=3, label="drawn core alone, after trim")
        ticks.append(positions.mean())
        names.append("drawn core")
    axis.axhline(5, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xticks(ticks, names)
    style(axis, "mismatch dies at 27 C", "worst bias current error (%)")
    figure.legend(*axis.get_legend_handles_labels(), fontsize=6.5, ncol=4, loc="lower center")
    save(figure, path, title, bottom=0.14)


# DOCUMENT

def rst_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + str(cell))
    return lines + [""]


def image(name, caption):
    return [f".. figure:: {name}", "", f"   {caption}", ""]


def section(title, mark="-"):
    return [title, mark * len(title), ""]


def build(args):
    signoff = os.path.abspath(args.signoff)
    drawn_folder = os.path.abspath(args.drawn) if args.drawn else os.path.join(
        os.path.dirname(os.path.dirname(signoff)), "bias_core", "spec")
    out = os.path.abspath(args.out)
    sweep_path = os.path.abspath(args.sweep)
    layout = need_file(os.path.join(ROOT, "doc", "bias_core_layout.png"), "the layout view")
    fit = os.path.join(ROOT, "build", "model", "enkapo_fit.svh")
    fit = fit if os.path.isfile(fit) else None

    # INPUTS
    rows, corners = spec_rows()
    pending = read_pending()
    values = read_values(signoff)
    table = read_table(signoff)
    ci, ci_words = run_label(signoff, configuration_of(signoff, "signoff/enkapo.toml"))
    drawn_values, drawn_label, drawn_words = {}, None, None
    if os.path.isdir(drawn_folder):
        drawn_values = read_values(drawn_folder)
        read_table(drawn_folder)
        drawn_label, drawn_words = run_label(
            drawn_folder, configuration_of(drawn_folder, "signoff/bias_core.toml"))
    sweep = read_sweep(sweep_path)
    pin_header, pins = readme_table("Pins")
    loss_header, losses = readme_table("Where the power goes")
    tank = next((row for row in losses if row[0] == "tank power"), None)
    if tank is None:
        raise DatasheetError("the loss table of the README has no tank power")
    loss_where = loss_point(signoff, values, number(tank[1], "the README's loss table"))
    dies = trim_dies(signoff, values, "bias_error")
    drawn_dies = trim_dies(drawn_folder, drawn_values, "bias_error_drawn") if drawn_values else []

    # CI AGAINST ITS OWN TABLE
    for spec in rows:
        entries = (drawn_values if spec["configuration"] == "bias_core" else values).get(spec["name"])
        listed = table.get(spec.get("about", ""))
        if entries and listed and listed["worst"]:
            worst, _ = worst_of(spec, entries)
            if not math.isclose(worst["value"], number(listed["worst"], "table.md"), rel_tol=1e-3):
                raise DatasheetError(f"{spec['name']}: worst {worst['value']} from values.csv "
                                     f"against {listed['worst']} in table.md")

    # MODEL RUNS
    work = os.path.abspath(args.work)
    binary = compile_model(work, fit)
    model_run = "make datasheet, model with the fit of make model" if fit else \
        "make datasheet, model with the plan's values"
    centre, _ = run_model(binary, "full_loads", vac_oc=3.6)
    traces = {}
    for vac in LOAD_STEP_COUPLINGS:
        _, trace = run_model(binary, f"load_step_{vac:g}", vac_oc=vac, load2=5, load2_after=1,
                             load_step_ns=LOAD_STEP_NS, stop_ns=LOAD_STEP_STOP_NS)
        traces[vac] = trace

    # SOURCES OF EACH ROW
    def from_ci(spec):
        if spec["configuration"] == "bias_core":
            return drawn_label, drawn_values.get(spec["name"])
        return ci, values.get(spec["name"])

    def from_model(spec):
        if spec["figure"] == "model_fit.model_vdc2_mean_v" and fit and "vdc2_mean_v" in centre:
            return "make datasheet", [{"where": "typical vac_oc=3.6 load=1",
                                       "value": centre["vdc2_mean_v"], "netlist": "model"}]
        return None

    result_rows = results(rows, [from_ci, from_model], pending)

    # TRANSISTOR POINTS ON THE MODEL PLOTS
    coupling_points, load_points = [], []
    typical_ci = {rail: values[f"typical_{rail}"][0]["value"] for rail in ("vdc1", "vdc2")
                  if f"typical_{rail}" in values}
    if typical_ci:
        look = {"marker": "D", "color": "tab:red"}
        coupling_points.append(("transistors, typical bench, full loads", look, 3.6, typical_ci))
        load_points.append(("transistors, typical bench, full loads", look, 1.0, typical_ci))
    markers = {"typical": ("^", "tab:orange"), "slow_cold": ("v", "tab:purple"),
               "fast_hot": ("s", "tab:brown")}
    regulation_points = {}
    for rail in ("vdc1", "vdc2"):
        for entry in values.get(f"{rail}_mean", []):
            regulation_points.setdefault(entry["where"], {})[rail] = entry["value"]
    for where, rails in regulation_points.items():
        point = point_of(where)
        vac, load = point["conditions"].get("vac_oc"), point["conditions"].get("load", 1.0)
        if vac is None:
            raise DatasheetError(f"regulation point {where!r} has no vac_oc")
        loads = {1.0: "full loads", 5.0: "light loads"}.get(load, f"loads at {1 / load:g} x full")
        marker, color = markers.get(point["corner"], ("o", "black"))
        look = {"marker": marker, "color": color, "markersize": 4}
        if load != 1.0:
            look["markerfacecolor"] = "none"
        label = f"transistors, {point['corner']}, {loads}"
        coupling_points.append((label, look, vac, rails))
        if math.isclose(vac, 3.6):
            load_points.append((label, look, 1 / load, rails))

    # Corners share the temperatures of the efficiency row, so each is drawn 2 C apart to keep
    # its points apart.
    spread = {"slow_cold": -2.0, "typical": 0.0, "fast_hot": 2.0}
    efficiency_points = {}
    for row in ("efficiency", "efficiency_typical"):
        for entry in values.get(row, []):
            point = point_of(entry["where"])
            corner = corners.get(point["corner"], {})
            temperature = point["conditions"].get("temp", corner.get("temp"))
            if temperature is None:
                raise DatasheetError(f"efficiency point {entry['where']!r} has no temperature")
            marker, color = markers.get(point["corner"], ("o", "black"))
            efficiency_points[entry["where"]] = (
                f"transistors, {point['corner']}", {"marker": marker, "color": color},
                temperature + spread.get(point["corner"], 0.0), entry["value"])
    efficiency_points = list(efficiency_points.values())

    # PLOTS
    os.makedirs(out, exist_ok=True)
    names = {key: f"datasheet_{key}.png" for key in ("coupling", "loads", "efficiency", "load_step",
                                                     "trim")}
    plot_coupling(os.path.join(out, names["coupling"]), sweep, coupling_points,
                  f"Rail means against coupling\nmake model and {ci}")
    plot_loads(os.path.join(out, names["loads"]), sweep, centre if fit else None, load_points,
               f"Rail means against each load at 3.6 V\nmake model, make datasheet and {ci}")
    if efficiency_points:
        limits = [(spec["min"], f"{spec['name']}, at least {spec['min']:g} %") for spec in rows
                  if spec["figure"] == "efficiency.efficiency_pct" and "min" in spec]
        plot_efficiency(os.path.join(out, names["efficiency"]), efficiency_points, limits,
                        f"Efficiency at 3.6 V and full loads against temperature\n{ci}")
    plot_load_step(os.path.join(out, names["load_step"]), traces,
                   f"VDC2 through a load step light to full at {LOAD_STEP_NS * 1e-3:g} us: "
                   + model_run)
    trim_labels = [ci] + ([drawn_label] if drawn_dies else [])
    trim_runs = " and ".join(trim_labels)
    plot_trim(os.path.join(out, names["trim"]), dies, drawn_dies,
              "Bias error before and after trim at 27 C\n" + "\n".join(trim_labels))

    # TEXT
    inputs = [f"{relative(os.path.join(signoff, name))} ({ci})"
              for name in ("values.csv", "table.md")]
    if drawn_values:
        inputs += [f"{relative(os.path.join(drawn_folder, 'values.csv'))} ({drawn_label})"]
    inputs += ["signoff/enkapo.toml", "signoff/enkapo.limits.toml", "signoff/bias_core.toml",
               "signoff/pending", relative(sweep_path), "README.md", "model/enkapo.sv"]
    inputs += [relative(fit)] if fit else []
    text = [".. Generated by doc/datasheet.py (make datasheet), do not edit. Inputs:"]
    text += [f"   {name}" for name in inputs]
    text += ["", "Enkapo datasheet", "================", ""]
    text += [
        "Enkapo is an analog hard macro for IHP SG13G2. It is a single-stage, dual-output "
        "regulating voltage doubler that receives 6.78 MHz inductive power and regulates VDC1 at "
        "3.0 V and VDC2 at 1.2 V. A parallel L_RX C_RX tank sits between AC and VDC2. MP charges "
        "VDC1 from AC, MN charges VDC2 through AC, and FW shorts the tank while both rails are "
        "satisfied. Two hysteresis comparators tell the controller on VDC2 which rail needs "
        "charge, and every switch edge comes from a comparator through a gated driver. The bias "
        "current of the comparators has a 5-bit production trim.",
        "",
        f"This datasheet is generated by doc/datasheet.py. The transistor figures, the whole "
        f"receiver's included, come from {ci_words}"
        + (f", and the drawn core's own figures from {drawn_words}" if drawn_words else "")
        + ". The model figures come from make model and from the model runs of make datasheet. "
        "Each figure and plot names its run.",
        "",
    ]

    text += section("Pins")
    text += rst_table([cell.capitalize() for cell in pin_header], pins, [20, 80])

    text += section("Operating conditions")
    text += [
        "The sign-off judges every row at the three corners below unless the row names fewer. "
        "VDC1 and VDC2 are held at the edges of their 4 % bands for the block testbenches. The "
        "whole receiver makes its own rails, so there the corner's supplies set only the "
        "precharge.",
        "",
        "VDC1 and VDC2 must be precharged before the field reaches the coil. The receiver does "
        "not start from empty rails, and the tank then drives sg13_hv devices beyond their 3.6 V "
        "rating. " + FIELD_LOSS,
        "",
    ]
    corner_rows = []
    for name, corner in corners.items():
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner)
        corner_rows.append([name, corner["process"], f"{corner['vdd']:.2f}",
                            f"{corner['params']['vdd2']:.3f}", f"{corner['temp']:g}",
                            passives or "typical"])
    text += rst_table(["Corner", "Process", "VDC1 (V)", "VDC2 (V)", "Temperature (C)",
                       "Passives and HBT"], corner_rows)
    regulation = next(spec for spec in rows if spec["name"] == "vdc1_mean")
    couplings = ", ".join(f"{value:g}" for value in regulation["at"]["vac_oc"])
    text += [
        f"The rails are judged at open-circuit tank amplitudes of {couplings} V and at full and "
        "light loads. Full loads are 20 kOhm on VDC1 and 10 kOhm on VDC2, and light loads are "
        "five times those. The efficiency row searches its worst corner at -20 C and 85 C.",
        "",
    ]

    text += section("Results")
    met = sum(1 for row in result_rows if row[5] == "met")
    missed = sum(1 for row in result_rows if row[5] == "missed")
    not_run = sum(1 for row in result_rows if row[5] == "not run")
    text += [
        f"The table holds every row of the sign-off, {len(result_rows)} in all: {met} met, "
        f"{missed} missed and {not_run} not run. The worst figure is the one with the least "
        "margin over every corner, condition and mismatch sample of its run, and a negative "
        "margin is a miss. A row without a figure in the run is marked not run, except the model's "
        "own row, which make datasheet measures when the fit of make model is present, and a row "
        "whose pending reason gives it as missed. Pending rows carry the first clause of their "
        "reason.",
        "",
    ]
    text += rst_table(["Row", "Limit", "Worst", "Where", "Margin", "Status", "Run", "Notes"],
                      result_rows, [12, 11, 9, 14, 8, 6, 14, 26])

    # REGULATION
    text += section("Regulation")
    model_centre = (f"{centre['vdc2_mean_v']:.4f} V" if "vdc2_mean_v" in centre else
                    "no whole period")
    centre_points = []
    for where, rails in regulation_points.items():
        point = point_of(where)
        conditions = point["conditions"]
        if ("vdc2" in rails and point["corner"] == "typical" and conditions.get("load", 1.0) == 1.0
                and math.isclose(conditions["vac_oc"], 3.6)):
            centre_points.append(rails["vdc2"])
    transistors = []
    if "vdc2" in typical_ci:
        transistors.append(f"{typical_ci['vdc2']:.4f} V from the typical testbench")
    if centre_points:
        transistors.append(f"{min(centre_points):.4f} to {max(centre_points):.4f} V from the "
                           f"regulation testbench over {len(centre_points)} "
                           f"run{'s' if len(centre_points) > 1 else ''} at typical")
    transistor_text = (f"against {' and '.join(transistors)} ({ci})" if transistors else
                       f"and {ci} has no transistor figure there")
    if regulation_points:
        points_text = ("The transistor points are the regulation testbench at every corner, "
                       "coupling, load and mismatch sample of the run. Those at slow_cold and "
                       "fast_hot and at light loads lie off the model line, so they show the "
                       "spread rather than the model's error.")
    else:
        points_text = ("The run has no figure of the regulation testbench, so the plots hold no "
                       "point of it.")
    text += [
        "The model is fitted at typical from block simulations and swept over the coupling and "
        "over each load alone (make model). " + points_text,
        "",
        f"At 3.6 V and full loads the model's VDC2 mean is {model_centre} ({model_run}), "
        f"{transistor_text}.",
        "",
    ]
    missing = [f"{row['vac_oc_v']:g}" for row in sweep
               if row["load1_x_full"] == 1 and row["load2_x_full"] == 1
               and not math.isfinite(row["vdc1_mean_v"])]
    if missing:
        listed = missing[0] if len(missing) == 1 else ", ".join(missing[:-1]) + " and " + missing[-1]
        text += [f"The model has no whole VDC1 regulation period at {listed} V, so no VDC1 mean "
                 "is plotted there.", ""]
    text += image(names["coupling"], "VDC1 and VDC2 means against the open-circuit tank amplitude "
                  f"(model from make model, transistors from {ci}).")
    text += image(names["loads"], "VDC1 and VDC2 means at 3.6 V against the VDC1 load and the "
                  f"VDC2 load, the other at full load (model from make model and make datasheet, "
                  f"transistors from {ci}). Light loads are light on both rails.")

    # LOAD STEP
    text += section("Load step")
    step_rows = []
    for vac, trace in traces.items():
        window = trace[trace[:, 0] >= LOAD_STEP_NS - 4000]
        row = [f"{vac:.1f}", f"{(window[:, 2].max() - window[:, 2].min()) * 1e3:.1f}"]
        ripples = []
        for entry in values.get("vdc2_ripple", []):
            point = point_of(entry["where"])
            if math.isclose(point["conditions"].get("vac_oc", -1), vac):
                ripples.append((entry["value"], point["corner"]))
        typical = [value for value, corner in ripples if corner == "typical"]
        row.append(f"{max(typical):.1f}" if typical else "not run")
        worst = max(ripples, default=None)
        row.append(f"{worst[0]:.1f} ({worst[1]})" if worst else "not run")
        step_rows.append(row)
    text += [
        f"The model runs with the VDC2 load at light load until {LOAD_STEP_NS * 1e-3:g} us and "
        "at full load after it, VDC1 at full load. The transistor testbench steps light to full "
        "and back with 1 ns edges, so its peak-to-peak spans both steps, while the model's spans "
        f"the 4 us before its single step and the {(LOAD_STEP_STOP_NS - LOAD_STEP_NS) * 1e-3:g} "
        f"us after it. The transistor columns give the largest peak-to-peak of the run ({ci}) "
        "at typical and over every corner.",
        "",
    ]
    text += rst_table(["Coupling (V)", f"Model, VDC2 peak-to-peak (mV, {model_run})",
                       "Transistors at typical (mV)", "Transistors, worst corner (mV)"],
                      step_rows)
    text += image(names["load_step"], f"VDC2 through the load step ({model_run}).")

    # EFFICIENCY
    text += section("Efficiency and losses")
    text += [
        "The model has no loss model, so efficiency comes from the transistors alone. The "
        "efficiency testbench runs at 3.6 V and full loads, at -20 C and 85 C at every corner "
        "and at 27 C at typical.",
        "",
    ]
    if efficiency_points:
        text += image(names["efficiency"], "Efficiency against temperature at 3.6 V and full "
                      f"loads (transistors, {ci}), with the limits of the efficiency rows. The "
                      "corners are drawn 2 C apart at each temperature.")
    else:
        if os.path.exists(os.path.join(out, names["efficiency"])):
            os.remove(os.path.join(out, names["efficiency"]))
        text += ["The run gives no efficiency figure, so no plot is made.", ""]
    if loss_where:
        text += [
            f"The loss table comes from the efficiency testbench at {where_text(loss_where)} "
            f"({ci}), as the project overview gives it under Where the power goes. Every part is "
            "a mean over the same whole VDC1 period.",
            "",
        ]
    else:
        text += [
            "The run has no efficiency point, so the loss table is printed as the project "
            "overview gives it under Where the power goes, without a check against the run. "
            "Every part is a mean over the same whole VDC1 period.",
            "",
        ]
    text += rst_table(["Part", "Power (uW)"], losses, [70, 30])

    # TRIM
    text += section("Bias trim")
    trim_rows = []
    for corner in corners:
        group = [die for die in dies if die["corner"] == corner]
        if not group:
            trim_rows.append([corner, "not run", "not run", "not run", "not run", ci])
            continue
        trim_rows.append(trim_row(corner, group, ci))
    if drawn_dies:
        trim_rows.append(trim_row("typical, drawn core alone", drawn_dies, drawn_label))
    text += [
        "Each die is a mismatch sample at 27 C. The trim procedure reads the bias monitor "
        "mirror, picks the 5-bit code and sets it, and the error is the worst distributed bias "
        "current against its target. The whole-receiver rows simulate the extracted bias core.",
        "",
    ]
    text += rst_table(["Corner", "Dies", "Error before trim (%)", "Error after trim (%)",
                       "Codes", "Run"], trim_rows)
    text += image(names["trim"], "Worst bias current error of each die before and after trim "
                  f"({trim_runs}).")

    # DRIFT
    text += section("Bias drift")
    temperatures = {re.search(r"temp=(-?[\d.]+)", entry["where"]).group(1)
                    for entry in values.get("bias_error", []) if "temp=" in entry["where"]}
    drift_rows = [name for name in values if "drift" in name]
    if drift_rows:
        for name in drift_rows:
            spec_unit = values[name][0]["unit"]
            worst = max(values[name], key=lambda entry: abs(entry["value"]))
            text += [f"{name}: {figure_text(worst['value'], spec_unit)} at "
                     f"{where_text(worst['where'])} ({ci}).", ""]
    else:
        text += [
            "No run gives the bias drift from -20 to 85 C. The bias_trim testbench trims and "
            f"measures at {', '.join(sorted(temperatures)) or 'no'} C only, and no row of the "
            "sign-off holds a trimmed die across temperature.",
            "",
        ]

    # LAYOUT
    text += section("Layout")
    if os.path.dirname(layout) != out:
        shutil.copy(layout, os.path.join(out, "bias_core_layout.png"))
    text += [
        "The bias core is drawn from the PDK's PCells. Its DRC, LVS and extraction are checked "
        "by its own sign-off configuration, and every bench of the macro simulates its extracted "
        "netlist.",
        "",
    ]
    text += image("bias_core_layout.png", "Layout of the bias core (make layout).")

    # OPEN ITEMS
    others = [(key, reason) for key, reason in pending.items()
              if ":spec:" not in key and key != "datasheet"]
    if others:
        text += section("Open items")
        text += ["These items of the pending list are not tied to one row.", ""]
        text += [f"- {key}: {reason if len(reason) < 400 else first_clause(reason)}."
                 for key, reason in others] + [""]

    with open(os.path.join(out, "datasheet.rst"), "w") as handle:
        handle.write("\n".join(text).rstrip() + "\n")
    return [os.path.join(out, "datasheet.rst")] + [os.path.join(out, name) for name in names.values()
                                                   if os.path.exists(os.path.join(out, name))]


def trim_row(corner, group, run):
    before = [die["before"] for die in group]
    after = [die["after"] for die in group]
    codes = [die["code"] for die in group]
    return [corner, str(len(group)), f"{min(before):.2f} to {max(before):.2f}",
            f"{min(after):.2f} to {max(after):.2f}", f"{min(codes)} to {max(codes)}", run]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default=os.path.join(ROOT, "build/signoff/enkapo/spec"),
                        help="spec folder of a sign-off run of signoff/enkapo.toml")
    parser.add_argument("--drawn", help="spec folder of signoff/bias_core.toml, default beside --signoff")
    parser.add_argument("--sweep", default=os.path.join(ROOT, "runs/model.csv"))
    parser.add_argument("--work", default=os.path.join(ROOT, "build/datasheet"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args(argv)
    try:
        written = build(args)
    except (DatasheetError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"datasheet: wrote {relative(path)} ({os.path.getsize(path) // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
