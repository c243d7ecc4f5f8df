"""Baolift datasheet generator"""

import argparse
import csv
import glob
import json
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field

from baolift import measure, waveform

CONFIG = "signoff/baolift.toml"
CORE_CONFIG = "signoff/baolift_core.toml"
SIGNOFF = "build/signoff"
RUNS = "build/datasheet"
MODEL = "build/model"
DOC = "doc"
TOP_NETLIST = "cells/baolift.spice"
LAYOUT_PNG = "doc/baolift_core_layout.png"
PNG_LIMIT = 60 * 1024
MICRO = 1e-6

# Least wait from vdd at 1.62 V to en, from the power-up runs at ss_cold (make power-up)
EN_WAIT_US = 2.5
POWER_UP_COMMIT = "b580e91"

# Where the figures of each bench come from
EXTRACTED = "extracted core"
SCHEMATIC = "schematic"
MODEL_SOURCE = "model"
RTL = "RTL"
ROUTED = "routed logic"

SOURCES = {
    "startup": EXTRACTED, "loadstep": EXTRACTED, "ripple": EXTRACTED, "supply": EXTRACTED,
    "untrimmed": EXTRACTED, "trim": EXTRACTED, "trim_vref": EXTRACTED, "clkgen": EXTRACTED,
    "core": EXTRACTED,
    "rail": SCHEMATIC, "rail_load": SCHEMATIC, "rail_clock": SCHEMATIC, "rail_level": SCHEMATIC,
    "divider": SCHEMATIC, "divider_mismatch": SCHEMATIC, "comparator": SCHEMATIC,
    "comparator_offset": SCHEMATIC, "clkgate": SCHEMATIC,
    "model": MODEL_SOURCE, "trim_yield": MODEL_SOURCE,
    "rtl": RTL, "flow": ROUTED,
}

GROUPS = [
    (EXTRACTED, "Whole circuit on the extracted core",
     "These benches simulate the whole macro with the pump core extracted from its layout "
     "(capacitance only, fingers merged) and the other blocks from their schematics with "
     "estimated wire loads. The clkgen bench drives the extracted core from the phase splitter."),
    (SCHEMATIC, "Blocks on their schematics",
     "Each of these rows is judged on the block's own testbench. {undrawn} are not drawn "
     "yet, so these figures come from their schematics with estimated wire loads."),
    (MODEL_SOURCE, "Model",
     "These rows come from the model of errors and noise, whose parameters are taken from "
     "block simulations at the same corner."),
    (RTL, "Control logic",
     "The control logic is checked in Icarus on its RTL."),
    (ROUTED, "Control logic after routing",
     "These figures come from the kit's standard-cell flow on the control logic."),
]

# Plots that other runs feed, and which --leave-out may drop
HOOKS = {
    "load": "plot of regulated output against load (model and transistors)",
    "trim": "plot of output against trim code",
    "histogram": "long-ripple histogram of the model",
}

STATISTIC = re.compile(r"^(?P<corner>[a-z][a-z0-9_]*), (?P<statistic>sigma|mean|sigma/mean|3sigma)"
                       r" of (?P<count>\d+) samples$")
WHERE = re.compile(r"^(?P<corner>[a-z][a-z0-9_]*)(?: sample (?P<sample>\d+))?"
                   r"(?P<params>(?: [a-z_][a-z0-9_]*=\S+)*)$")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (met|missed)\b")


class DatasheetError(Exception):
    pass


def progress(text):
    print(text, flush=True)


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    low: float = None
    high: float = None
    stretch: bool = False
    corners: list = None
    samples: int = 0
    statistic: str = None

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def margin(self, value):
        distances = []
        if self.low is not None:
            distances.append(value - self.low)
        if self.high is not None:
            distances.append(self.high - value)
        return min(distances)

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{number(self.low)} to {number(self.high)}{unit}"
        if self.high is not None:
            return f"at most {number(self.high)}{unit}"
        return f"at least {number(self.low)}{unit}"

    def runs_at(self, corner):
        if self.samples:
            return False
        return self.corners is None or corner in self.corners


@dataclass
class Value:
    row: str
    corner: str
    value: float
    unit: str
    netlist: str
    sample: int = None
    statistic: str = None
    count: int = 0
    params: str = ""

    def where(self):
        if self.statistic:
            return f"{self.corner}, {self.statistic} of {self.count} samples"
        text = self.corner
        if self.sample is not None:
            text += f" sample {self.sample}"
        return text + self.params


@dataclass
class Result:
    row: Row
    source: str
    status: str
    corners: dict = field(default_factory=dict)
    samples: Value = None
    sample_count: int = 0
    worst: Value = None
    margin: float = None
    reason: str = ""


def number(value):
    return f"{value:.5g}"


# Sign-off inputs

def read_config(path, root="."):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such configuration")
    with open(path, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
    corners = []
    specs = []

    # Take the included files first, as signoff does
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    for include in includes:
        included = read_config(os.path.join(root, include), root)
        corners += included["corners"]
        specs += included["specs"]
    corners += data.get("corner", [])
    specs += data.get("spec", [])
    cells = data.get("library", {}).get("cells", [])
    drawn = [cell["name"] for cell in data.get("cell", []) if "layout" in cell]
    return {"corners": corners, "specs": specs, "cells": cells, "drawn": drawn}


def config_rows(config, path):
    rows = []
    for spec in config["specs"]:
        missing = [key for key in ("name", "figure") if key not in spec]
        if missing or ("min" not in spec and "max" not in spec):
            raise DatasheetError(f"{path}: spec row {spec.get('name', '?')} lacks "
                                 f"{', '.join(missing) or 'a limit'}")
        rows.append(Row(name=spec["name"], figure=spec["figure"], about=spec.get("about", ""),
                        unit=spec.get("unit", ""), low=spec.get("min"), high=spec.get("max"),
                        stretch=bool(spec.get("stretch", False)), corners=spec.get("corners"),
                        samples=int(spec.get("samples", 0)), statistic=spec.get("statistic")))
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path}: a spec row name is used twice")
    return rows


def read_values(path, rows, corners):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no values file, so the sign-off table can't be filled")
    known = {row.name: row for row in rows}
    values = []
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}:1: header is not row,where,value,unit,netlist")
    for number_, fields in enumerate(lines[1:], start=2):
        place = f"{path}:{number_}"
        if len(fields) != 5:
            raise DatasheetError(f"{place}: {len(fields)} fields, 5 expected: {fields}")
        name, where, text, unit, netlist = fields
        if name not in known:
            raise DatasheetError(f"{place}: row {name} is not in the configuration")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{place}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{place}: value {text!r} is not finite")
        if unit != known[name].unit:
            raise DatasheetError(f"{place}: unit {unit!r}, the row has {known[name].unit!r}")
        if netlist not in ("schematic", "layout", "configured"):
            raise DatasheetError(f"{place}: netlist {netlist!r} is neither schematic nor layout")

        # Read the corner, and the sample or statistic
        match = STATISTIC.match(where)
        if match:
            entry = Value(name, match["corner"], value, unit, netlist,
                          statistic=match["statistic"], count=int(match["count"]))
        else:
            match = WHERE.match(where)
            if not match:
                raise DatasheetError(f"{place}: unreadable place {where!r}")
            sample = int(match["sample"]) if match["sample"] else None
            entry = Value(name, match["corner"], value, unit, netlist, sample=sample,
                          params=match["params"])
        if entry.corner not in corners:
            raise DatasheetError(f"{place}: corner {entry.corner} is not in the configuration")
        values.append(entry)
    return values


def read_report(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no sign-off report; run make check first")
    try:
        with open(path) as handle:
            report = json.load(handle)
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = spec["notes"]
        verdict = report["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a signoff report with a spec check ({error})") from None
    stretch = {}
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if match:
            stretch[match[1]] = match[2]
    return {"verdict": verdict, "items": items, "stretch": stretch, "checks": report["checks"],
            "figures": report.get("figures", {})}


def worst_of(row, values):
    return min(values, key=lambda value: row.margin(value.value))


def summarize(rows, values, report, corners, path="report.json"):
    by_row = {}
    for value in values:
        by_row.setdefault(value.row, []).append(value)
    results = []
    for row in rows:
        if row.bench not in SOURCES:
            raise DatasheetError(f"row {row.name}: bench {row.bench} has no source "
                                 "(extracted core, schematic, model or logic) in the generator")
        result = Result(row, SOURCES[row.bench], "")
        found = by_row.get(row.name, [])

        # Pick the worst value at each corner and over the samples
        for corner in corners:
            here = [value for value in found if value.corner == corner
                    and value.sample is None and value.statistic is None]
            if here:
                result.corners[corner] = worst_of(row, here)
        drawn = [value for value in found if value.sample is not None or value.statistic]
        if drawn:
            result.samples = worst_of(row, drawn)
            statistic = [value for value in drawn if value.statistic]
            if statistic:
                result.sample_count = statistic[0].count
            else:
                result.sample_count = len({value.sample for value in drawn})
        if found:
            result.worst = worst_of(row, found)
            result.margin = row.margin(result.worst.value)

        # Judge the row and check the report agrees
        item = report["items"].get(row.name)
        if row.stretch and not found:
            result.status = "not measured"
        elif row.stretch:
            met = result.margin >= 0
            said = report["stretch"].get(row.name)
            if said is not None and (said == "met") != met:
                raise DatasheetError(f"{path}: stretch row {row.name} is {said} there, but its "
                                     f"values give a margin of {number(result.margin)}")
            result.status = "stretch, met" if met else "stretch, missed"
        elif item is None:
            raise DatasheetError(f"{path}: row {row.name} is not in the report")
        elif not found:
            if item["status"] == "pass":
                raise DatasheetError(f"{path}: row {row.name} passed with no values")
            result.status = "not measured"
            result.reason = item.get("pending") or item.get("text", "")
        elif item["status"] == "pass":
            if result.margin < 0:
                raise DatasheetError(f"{path}: row {row.name} passed, but its values give a "
                                     f"margin of {number(result.margin)}")
            result.status = "met"
        elif result.margin < 0:
            result.status = "missed, out of reach" if item.get("may_stand") else "missed"
            result.reason = item.get("pending") or ""
        else:
            result.status = "failed in sign-off"
            result.reason = item.get("pending") or item.get("text", "")
        results.append(result)
    return results


def signoff_results(config_path, folder):
    config = read_config(config_path)
    rows = config_rows(config, config_path)
    corners = [corner["name"] for corner in config["corners"]]
    report_path = os.path.join(folder, "report.json")
    values_path = os.path.join(folder, "spec", "values.csv")
    progress(f"reading {report_path} and {values_path}")
    report = read_report(report_path)
    values = read_values(values_path, rows, corners)
    results = summarize(rows, values, report, corners, report_path)
    return config, report, results


def bench_figures(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no bench log")
    figures = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = FIGURE_LINE.match(line)
            if match:
                figures.setdefault(match[1], []).append(float(match[2]))
    return figures


def bench_figure(folder, bench, corner, name):
    for log in ("run.log", "post.log", "command.log"):
        path = os.path.join(folder, "spec", bench, corner, log)
        if os.path.isfile(path):
            found = bench_figures(path).get(name)
            if found:
                return found[-1]
    raise DatasheetError(f"{folder}/spec/{bench}/{corner}: no {name} in the bench's logs")


# Waveform plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.linewidth": 0.4})
    return plt


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = os.path.getsize(path)
    if size >= PNG_LIMIT:
        raise DatasheetError(f"{path}: {size} bytes, more than the {PNG_LIMIT} allowed")
    progress(f"wrote {path} ({size / 1024:.1f} kB)")
    return size


def run_raw(runs, bench, corner):
    folder = os.path.join(runs, f"{bench}_{corner}")
    found = glob.glob(os.path.join(folder, "**", f"{bench}.raw"), recursive=True)
    if len(found) != 1:
        raise DatasheetError(f"{folder}: {len(found)} {bench}.raw files, one expected; "
                             "run make datasheet-runs first")
    return found[0]


def runs_commit(runs):
    path = os.path.join(runs, "commit")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing; run make datasheet-runs first")
    with open(path) as handle:
        commit = handle.read().strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise DatasheetError(f"{path}: {commit!r} is not a commit")
    return commit


def plot_startup(runs, corners, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.0))
    shaded = False
    for corner in corners:
        raw = run_raw(runs, "startup", corner)
        progress(f"reading {raw}")
        waves = waveform.read_raw(raw)
        time = measure.wave(waves, "time") / MICRO
        axes.plot(time, measure.wave(waves, "vout"), linewidth=0.8, label=corner)

        # Shade the time with en low after the first start
        if not shaded and "en" in waves:
            level = 0.5 * float(waves["en"].max())
            low = (waves["en"] < level) & (time > 0.1)
            if low.any():
                axes.axvspan(time[low][0], time[low][-1], color="0.9", label="en low")
                shaded = True
        del waves
    axes.set_xlabel("time (us)")
    axes.set_ylabel("vout (V)")
    axes.set_ylim(bottom=0)
    handles, labels = axes.get_legend_handles_labels()
    order = sorted(range(len(labels)), key=lambda index: labels[index] == "en low")
    axes.legend([handles[index] for index in order], [labels[index] for index in order],
                loc="lower right", ncol=5)
    return save(plt, figure, path)


def plot_ripple(runs, corner, path):
    plt = pyplot()
    raw = run_raw(runs, "ripple", corner)
    progress(f"reading {raw}")
    waves = waveform.read_raw(raw)
    time = measure.wave(waves, "time")
    vout = measure.wave(waves, "vout")
    start, stop = measure.window_of(measure.TIMING["ripple"]["window"])
    peak = waveform.ripple(time, vout, start, stop)
    average = waveform.settled_average(time, vout, start, stop)
    inside = (time >= start) & (time <= stop)
    figure, axes = plt.subplots(figsize=(6.4, 2.6))
    axes.plot(time[inside] / MICRO, vout[inside], linewidth=0.8)
    axes.axhline(average, color="0.5", linewidth=0.6, linestyle="--")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("vout (V)")
    size = save(plt, figure, path)
    return size, peak, average


def model_files(model, corners):
    files = {}
    for corner in corners:
        found = sorted(glob.glob(os.path.join(model, corner, "**", "model.json"), recursive=True))
        if len(found) != 1:
            return None, f"{os.path.join(model, corner)} holds {len(found) or 'no'} model.json"
        files[corner] = found[0]
    return files, ""


VREF_V = 1.2


def read_model(path, keys):
    """Columns of a model bench's parameter file: loads, model and transistor outputs,
    or codes and the output each code sets (vref plus the offset, over the tap ratio)"""
    try:
        with open(path) as handle:
            data = json.load(handle)
        if keys == "loads":
            loads = sorted(data["transistors_v"], key=float)
            columns = [[float(load) for load in loads],
                       [float(data["model_v"][load]) for load in loads],
                       [float(data["transistors_v"][load]) for load in loads]]
        else:
            ratios = [float(ratio) for ratio in data["divider"]["ratios"]]
            offset = float(data["comparator"]["offset_v"])
            columns = [list(range(len(ratios))), [(VREF_V + offset) / ratio for ratio in ratios]]
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError,
            ZeroDivisionError) as error:
        raise DatasheetError(f"{path}: cannot read the {keys} columns ({error!r})") from None
    if len({len(column) for column in columns}) != 1 or not columns[0]:
        raise DatasheetError(f"{path}: the {keys} columns differ in length or are empty")
    return columns


def plot_load(files, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 2.8))
    for corner, source in files.items():
        loads, model, transistors = read_model(source, "loads")
        line, = axes.plot(loads, model, linewidth=0.8, label=f"{corner} model")
        axes.plot(loads, transistors, "o", color=line.get_color(), markersize=3,
                  label=f"{corner} transistors")
    axes.set_xlabel("load (uA)")
    axes.set_ylabel("average vout (V)")
    axes.legend(ncol=4, fontsize=6)
    return save(plt, figure, path)


def plot_trim(files, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 2.8))
    for corner, source in files.items():
        codes, vout = read_model(source, "codes")
        axes.plot(codes, vout, ".-", linewidth=0.8, markersize=3, label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("vout threshold (V)")
    axes.legend()
    return save(plt, figure, path)


# Document

def escape(text):
    text = re.sub(r"([*`|\\])", r"\\\1", text)
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1",
             "   :widths: " + " ".join(map(str, widths)), ""]
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            lines.append(("   * - " if index == 0 else "     - ") + (cell or "\u2013"))
    lines.append("")
    return lines


def heading(text, mark):
    return [text, mark * len(text), ""]


def paragraph(*sentences):
    text = " ".join(sentence for sentence in sentences if sentence)
    return [textwrap.fill(text, 90, break_long_words=False, break_on_hyphens=False), ""]


def figure(path, caption, alt):
    return [f".. figure:: {os.path.basename(path)}", f"   :alt: {alt}", "", f"   {caption}", ""]


def top_ports(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no top-level netlist")
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == "baolift":
                return words[2:]
    raise DatasheetError(f"{path}: no .subckt baolift")


def result_rows(results, corners):
    rows = []
    for result in results:
        row = result.row
        cells = [f"{escape(row.about)} (``{row.name}``)", escape(row.limit_text())]
        for corner in corners:
            if corner in result.corners:
                cells.append(number(result.corners[corner].value))
            elif row.runs_at(corner) and result.status != "not measured":
                cells.append("no value")
            else:
                cells.append("")
        if result.samples is not None:
            sample = result.samples
            if sample.statistic:
                cells.append(f"{number(sample.value)} ({sample.statistic} of {sample.count})")
            else:
                cells.append(f"{number(sample.value)} (sample {sample.sample} "
                             f"of {result.sample_count})")
        else:
            cells.append("")
        if result.worst is not None:
            cells.append(f"{number(result.worst.value)} ({escape(result.worst.where())})")
            cells.append(number(result.margin))
        else:
            cells += ["", ""]
        cells.append(result.status)
        rows.append(cells)
    return rows


def results_table(results, corners):
    header = ["Row", "Limit"] + corners + ["Samples", "Worst", "Margin", "Status"]
    widths = [30, 12] + [8] * len(corners) + [12, 14, 8, 10]
    return list_table(header, result_rows(results, corners), widths)


def command_line(args):
    words = ["make datasheet"]
    if args.commit:
        words.append(f"COMMIT={args.commit}")
    if args.leave_out:
        words.append(f"LEAVE_OUT={','.join(args.leave_out)}")
    return " ".join(words)


def render(context):
    lines = [
        ".. Generated by baolift/datasheet.py, run as", f"   ``{context['command']}``.",
        "   Edit the generator, not this file.", "",
    ]
    commit = context["commit"]
    runs = context["runs_commit"]
    results = context["results"]
    by_name = {result.row.name: result for result in results}
    corners = context["corners"]

    lines += heading("Baolift datasheet", "=")
    rise = by_name.get("rise_time")
    lines += paragraph(
        "Baolift is a regulated 5.0 V charge-pump hard macro for the SKY130 PDK. It boosts the "
        "1.62 to 1.98 V core rail to drive the gates of NMOS load switches, from -40 to 125 C.",
        "Four cross-coupled stages of 1.8 V devices, each in its own deep n-well tub, are pushed "
        "through the bottom plates of their MIM flying capacitors by inverter drivers on a "
        "regulated 1.355 V rail.",
        "A StrongARM comparator compares a trimmed tap of the output divider with your 1.2 V "
        "reference at every clock edge, and the pump advances by one phase only when the output "
        "is low (skip-mode regulation).",
        (f"From en, raised at least {EN_WAIT_US} us after vdd reached its range, the output "
         f"settles within 2% of its regulated value on 100 pF in "
         f"{rise.worst.value:.3g} us at the slowest corner ({rise.worst.corner}), against "
         f"the specification's limit of {number(rise.row.high)} us."
         if rise is not None and rise.worst is not None else ""))

    # Ports
    lines += heading("Ports", "-")
    ports = [
        ["vdd", "supply", "1.62 to 1.98 V", "Core rail."],
        ["vss", "ground", "0 V", "Substrate and ground."],
        ["clk", "input", "logic", "50 MHz clock, 50% duty. If it stops for about 0.5 us with en "
         "high, the driver rail discharges, and it ramps again when clk returns."],
        ["vref", "input", "1.2 V", "Reference from your bandgap, through up to 10 kOhm."],
        ["en", "input", "logic", "High runs the pump. Low holds the phase and discharges the "
         "driver rail."],
        ["trim[4:0]", "input", "logic", "Static trim code. Code 16 is nominal, and each code "
         "above it raises the output by 0.625%."],
        ["vout", "output", "0 to 5.5 V", "Regulated output for 100 pF and 0 to 200 uA."],
        ["ready", "output", "logic, vlogic high", "High once the output has first reached "
         "regulation after en rises, cleared at once by en low."],
    ]
    lines += list_table(["Pin", "Direction", "Level", "Function"], ports, [10, 10, 14, 66])
    lines += paragraph(
        "Inputs swing to vdd. ready swings to vlogic, the logic's own supply, which sits 0.12 "
        "to 0.15 V below vdd with the clock still (a resistor ratio) and up to about 0.23 V "
        "below it with the clock running.")
    if "ready" not in context["ports"]:
        lines += paragraph(
            f"In this build the ready output is not yet a port of the macro's netlist "
            f"({TOP_NETLIST}), so no figure in this datasheet covers it.")

    # Operating conditions
    lines += heading("Operating conditions", "-")
    conditions = [
        ["Supply voltage (vdd)", "1.62", "1.8", "1.98", "V"],
        ["Temperature", "-40", "27", "125", "C"],
        ["Clock frequency (clk), 50% duty", "", "50", "", "MHz"],
        ["Reference voltage (vref)", "", "1.2", "", "V"],
        ["Reference source resistance", "", "", "10", "kOhm"],
        ["Load capacitance on vout", "", "100", "", "pF"],
        ["Load current from vout", "0", "", "200", "uA"],
        ["Trim code (trim[4:0])", "0", "16", "31", ""],
        ["Trim step", "", "0.625", "", "% of vout"],
        ["Time from vdd at 1.62 V to en rising", f"{EN_WAIT_US}", "", "", "us"],
    ]
    lines += list_table(["Parameter", "Min", "Typ", "Max", "Unit"], conditions,
                        [40, 12, 12, 12, 14])
    lines += paragraph(
        "The sign-off runs every row at the corners below, which tie the supply and the passives "
        "to the process.")
    corner_rows = []
    for corner in context["corner_table"]:
        passives = corner.get("res", "typical")
        corner_rows.append([corner["name"], corner.get("process", ""), f"{corner['vdd']} V",
                            f"{corner['temp']} C", passives])
    lines += list_table(["Corner", "Process", "vdd", "Temperature", "Resistors and MIM"],
                        corner_rows, [20, 16, 16, 16, 20])

    # Operation
    lines += heading("Operation", "-")
    lines += heading("Start-up", "~")
    lines += paragraph(
        "Run clk and settle vref before you raise en.",
        f"After vdd first reaches 1.62 V, keep en low for at least {EN_WAIT_US} us, so that the "
        f"driver rail's amplifier is preset. Raised sooner, the start-up is slower, and at "
        f"ss_cold it misses the 2.5 us limit when en rises 1 us after a 20 ns vdd ramp "
        f"(``make power-up`` at commit {POWER_UP_COMMIT}).",
        "When en rises, the driver rail ramps "
        "under a soft start timed by the clock, and the pump then lifts vout from 0 V.",
        "When en falls, the phase is held and the driver rail discharges, so the output decays "
        "with its load until en rises again. A restart begins from an empty driver rail.")
    startup = context["plots"]["startup"]
    lines += figure(startup["path"],
                    f"Start-up at 100 uA and trim code 16 at each corner, from ``signoff sim "
                    f"signoff/baolift.toml startup --corner C --samples 0`` (make datasheet-runs) "
                    f"at commit {runs}, extracted core.",
                    "vout against time at the four corners")
    lines += heading("Regulation and ripple", "~")
    ripple = context["plots"]["ripple"]
    lines += paragraph(
        "The comparator samples the divider tap at every clk edge, and each \"up\" decision "
        "advances the pump by one phase. The output therefore carries a limit cycle, whose ripple "
        "grows with the load.",
        f"In the run plotted below (200 uA at tt) the ripple is {ripple['peak'] * 1e3:.1f} mV peak "
        f"to peak around an average of {ripple['average']:.4f} V, between "
        f"{ripple['window'][0]} and {ripple['window'][1]} us.")
    lines += figure(ripple["path"],
                    f"Output at 200 uA at tt, from ``signoff sim signoff/baolift.toml ripple "
                    f"--corner tt --samples 0`` (make datasheet-runs) at commit {runs}, "
                    f"extracted core.",
                    "vout against time at 200 uA")
    lines += heading("Trim", "~")
    lines += paragraph(
        "The output is set by trim[4:0] through the divider's tap tree. Code 16 gives about "
        "5.0 V, and the codes span about 4.5 V (code 0) to 5.47 V (code 31) in steps of 0.625%.",
        "Trim each part once at test, at 100 uA, 1.8 V and 27 C. The production procedure "
        "(baolift/trim.py) is a binary search of the code, MSB first, on the tester's averaged "
        "reading of vout, and one more reading compares the final code with the code above it "
        "to keep the nearer. Then hold the code while supply, temperature and load move.")
    lines += hook_section(context, "trim", "regulation threshold (vref plus the comparator "
                          "offset, over the tap ratio) against trim code at each corner",
                          "average vout against trim code")
    lines += heading("Ready", "~")
    lines += paragraph(
        "The control logic synchronises en to clk in two flip-flops and sets ready at the "
        "first \"down\" decision of the comparator after the pump starts, read at either clk "
        "edge. Use ready to hold off the load switches until the output has first reached "
        "regulation. Note that ready then stays high, whatever the output does, until en "
        "falls and clears it at once.",
        "The logic has no power-on reset of its own, so hold en low while vdd ramps. Keep en "
        "low for at least 1 us to restart, so that the driver rail discharges and every "
        "flip-flop is cleared. After a short en-low pulse at light load the output may still "
        "be in regulation, and ready then rises within a few clock cycles while the driver "
        "rail is still ramping, so apply the full load only after the rail's ramp, about "
        "0.5 us after en rises.")

    # Supply current
    lines += heading("Supply current", "-")
    budget = context["budget"]
    lines += paragraph(
        f"The macro draws {budget['total']:.0f} uA from vdd at tt with a 100 uA load (supply "
        f"bench). The lines below come from the block benches of the same sign-off run at tt, "
        f"and the pump line is the rest.")
    budget_rows = [
        ["comparator", f"{budget['comparator']:.0f} uA", "comparator bench, idd_ua"],
        ["clock gate", f"{budget['clkgate']:.0f} uA", "clkgate bench, idd_ua"],
        ["driver rail regulator with no load", f"{budget['rail']:.0f} uA",
         "rail_load bench, iq_ua"],
        ["pump, drivers and phase splitter", f"{budget['pump']:.0f} uA", "the rest"],
        ["whole macro", f"{budget['total']:.0f} uA", "supply bench, idd_ma"],
    ]
    lines += list_table(["Line", "Current", "From"], budget_rows, [40, 16, 44])
    lines += paragraph(
        "The pump line also carries the current that the macro itself draws from vout, for its "
        "divider and its minimum load, besides your 100 uA.")

    # Sign-off results
    lines += heading("Sign-off results", "-")
    lines += paragraph(
        f"Every figure in this section comes from ``signoff run signoff/baolift.toml`` in make "
        f"check at commit {commit}, whose verdict was SIGNOFF {context['verdict']}.",
        "Each corner's value is the worst that the bench printed there (over loads, codes or "
        "edges), and the samples column gives the worst of the fixed-seed mismatch samples at tt "
        "or their statistic.",
        "The margin is the distance from the worst value to the nearer limit, in the row's unit, "
        "and is negative where the row is missed. A stretch row gates nothing. A corner at which "
        "a row is not run is marked \u2013.")
    for source, title, text in GROUPS:
        members = [result for result in results if result.source == source]
        if not members:
            continue
        lines += heading(title, "~")
        lines += paragraph(text.format(undrawn=context["undrawn"]))
        lines += results_table(members, corners)
    open_rows = [result for result in results if result.reason]
    if open_rows:
        lines += heading("Rows not met", "~")
        lines += paragraph("These rows are listed as open in the sign-off, with the reasons "
                           "given there.")
        lines += list_table(["Row", "Status", "Reason"],
                            [[f"``{result.row.name}``", result.status, escape(result.reason)]
                             for result in open_rows], [20, 14, 66])

    # Noise and the model's records
    lines += heading("Model figures", "-")
    lines += heading("Comparator noise", "~")
    noise = context["noise"]
    if noise:
        lines += paragraph(
            "The comparator's input-referred noise below is an estimate from a .noise analysis "
            "of its preamplifier, because ngspice has no periodic noise analysis of the clocked "
            f"latch. It is printed by the model bench of the sign-off run at commit {commit} "
            "(model.noise_uv).")
        lines += list_table(["Corner", "Input noise (uV rms)"],
                            [[corner, number(value)] for corner, value in noise.items()], [30, 30])
    else:
        lines += paragraph(
            "The comparator's input noise is not in this issue, because the sign-off run at "
            f"commit {commit} had no model bench to print it (model.noise_uv). It will be an "
            "estimate from .noise, because ngspice has no periodic noise analysis.")
    lines += heading("Regulated output against load", "~")
    lines += hook_section(context, "load", "regulated output against load, model (lines) and "
                          "transistors (points), at each corner",
                          "average vout against load, model and transistors")
    lines += heading("Long ripple record", "~")
    lines += hook_section(context, "histogram", None, "distribution of vout over a long record")

    # Layout
    core = context["core"]
    lines += heading("Pump core layout", "-")
    lines += paragraph(
        f"The pump core (baolift_core) is drawn in Magic from the kit's device generators and "
        f"checked alone by ``signoff run signoff/baolift_core.toml`` in make check at commit "
        f"{commit}, whose verdict was SIGNOFF {core['verdict']}.")
    lines += list_table(["Check", "Result"], core["checks"], [30, 70])
    lines += paragraph("Its own row runs the extracted core alone and open loop on the core "
                       "testbench.")
    lines += results_table(core["results"], corners)
    lines += figure(LAYOUT_PNG, f"Pump core layout, from make layout-plot "
                    f"(layout/plot_core.py), committed at {context['layout_commit']}.",
                    "baolift_core layout")
    return "\n".join(lines).rstrip() + "\n"


def hook_section(context, hook, caption, alt):
    plot = context["plots"].get(hook)
    if plot is None:
        return paragraph(f"The {HOOKS[hook]} is left out of this issue "
                         f"(LEAVE_OUT={hook}), {context['left_out'][hook]}.")
    lines = []
    for path in plot["paths"]:
        text = caption or ("Long ripple record of the model, "
                           f"{os.path.basename(plot['sources'][path])}")
        lines += figure(path, f"{text}, from {plot['run']}.", alt)
    return lines


# Inputs of the three plots fed by the model

def model_plots(args, corners):
    plots = {}
    left_out = {}
    files, problem = model_files(args.model, corners)
    run = (f"``signoff sim signoff/baolift.toml model --corner C --samples 0 --out "
           f"{args.model}/C`` (make model-records)")
    for hook, draw in (("load", plot_load), ("trim", plot_trim)):
        path = os.path.join(args.doc, f"datasheet_{hook}.png")
        if hook in args.leave_out:
            left_out[hook] = f"because {problem} from the model bench" if problem else "on request"
            continue
        if files is None:
            raise DatasheetError(f"{problem}: the {HOOKS[hook]} plot needs one at each corner; "
                                 f"run make model-records, or leave it out with "
                                 f"LEAVE_OUT={hook}")
        draw(files, path)
        plots[hook] = {"paths": [path], "run": run}

    # Copy the model's histograms, which it draws itself
    histograms = sorted(glob.glob(os.path.join(args.model, "*.png")))
    if "histogram" in args.leave_out:
        left_out["histogram"] = ("on request" if histograms else
                                 f"because {args.model} holds no PNG from make model-records")
    elif not histograms:
        raise DatasheetError(f"{args.model}/*.png: no long-ripple histogram; run make "
                             f"model-records, or leave it out with LEAVE_OUT=histogram")
    else:
        sources = {}
        for source in histograms:
            size = os.path.getsize(source)
            if size >= PNG_LIMIT:
                raise DatasheetError(f"{source}: {size} bytes, more than the {PNG_LIMIT} allowed")
            # The records target writes the same file under the same name into doc/
            target = os.path.join(args.doc, os.path.basename(source))
            shutil.copyfile(source, target)
            progress(f"copied {source} to {target}")
            sources[target] = source
        plots["histogram"] = {"paths": list(sources), "sources": sources,
                              "run": "make model-records"}
    return plots, left_out


def model_noise(folder, corners):
    noise = {}
    for corner in corners:
        path = os.path.join(folder, "spec", "model", corner, "command.log")
        if os.path.isfile(path):
            found = bench_figures(path).get("noise_uv")
            if found:
                noise[corner] = found[-1]
    return noise


def core_summary(folder, results, report):
    checks = report["checks"]
    rows = []
    for name, title in (("drc", "DRC"), ("lvs", "LVS"), ("pex", "Extraction")):
        items = checks.get(name, {}).get("items", [])
        if not items:
            raise DatasheetError(f"{folder}/report.json: no {name} result")
        for item in items:
            rows.append([title, f"{item['status']}, {escape(item['text'])}"])
    area = report["figures"].get("baolift_core.area_um2")
    if not isinstance(area, (int, float)):
        raise DatasheetError(f"{folder}/report.json: no baolift_core.area_um2")
    rows.append(["Area", f"{area:,.0f} um2"])
    return {"verdict": report["verdict"], "checks": rows, "results": results}


def undrawn_text(config):
    names = [cell.removeprefix("baolift_") for cell in config["cells"]
             if cell not in config["drawn"]]
    if not names:
        raise DatasheetError(f"{CONFIG}: every block is drawn, so SOURCES must move the "
                             "block benches to the extracted core")
    names = ["phase splitter" if name == "clkgen" else
             "clock gate" if name == "clkgate" else name for name in names]
    text = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    return "The " + text


def git(*words):
    try:
        return subprocess.run(["git", *words], check=True, capture_output=True,
                              text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git {' '.join(words)} failed ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m baolift.datasheet")
    parser.add_argument("--commit", help="commit of the sign-off run (default: HEAD)")
    parser.add_argument("--leave-out", default="",
                        help="plots to leave out, with commas: " + ", ".join(HOOKS))
    parser.add_argument("--signoff", default=SIGNOFF)
    parser.add_argument("--runs", default=RUNS)
    parser.add_argument("--model", default=MODEL)
    parser.add_argument("--doc", default=DOC)
    args = parser.parse_args(argv)
    args.leave_out = [word for word in args.leave_out.split(",") if word]
    unknown = [word for word in args.leave_out if word not in HOOKS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}; choose from {', '.join(HOOKS)}")

    try:
        # Read the sign-off of the macro and of the drawn core
        config, report, results = signoff_results(CONFIG, os.path.join(args.signoff, "baolift"))
        corners = [corner["name"] for corner in config["corners"]]
        core_folder = os.path.join(args.signoff, "baolift_core")
        _, core_report, core_results = signoff_results(CORE_CONFIG, core_folder)
        folder = os.path.join(args.signoff, "baolift")
        total = bench_figure(folder, "supply", "tt", "idd_ma") * 1e3
        budget = {
            "comparator": bench_figure(folder, "comparator", "tt", "idd_ua"),
            "clkgate": bench_figure(folder, "clkgate", "tt", "idd_ua"),
            "rail": bench_figure(folder, "rail_load", "tt", "iq_ua"),
            "total": total,
        }
        budget["pump"] = total - budget["comparator"] - budget["clkgate"] - budget["rail"]

        # Draw the plots from the waveform runs and the model
        if not os.path.isfile(LAYOUT_PNG):
            raise DatasheetError(f"{LAYOUT_PNG}: missing; run make layout-plot")
        commit = args.commit or git("rev-parse", "--short", "HEAD")
        plots = {}
        startup_path = os.path.join(args.doc, "datasheet_startup.png")
        plots["startup"] = {"path": startup_path,
                            "size": plot_startup(args.runs, corners, startup_path)}
        ripple_path = os.path.join(args.doc, "datasheet_ripple.png")
        size, peak, average = plot_ripple(args.runs, "tt", ripple_path)
        plots["ripple"] = {"path": ripple_path, "size": size, "peak": peak, "average": average,
                           "window": measure.TIMING["ripple"]["window"]}
        hooks, left_out = model_plots(args, corners)
        plots.update(hooks)

        context = {
            "command": command_line(args), "commit": commit, "runs_commit": runs_commit(args.runs),
            "results": results, "corners": corners, "corner_table": config["corners"],
            "undrawn": undrawn_text(config),
            "verdict": report["verdict"], "ports": top_ports(TOP_NETLIST), "budget": budget,
            "plots": plots, "left_out": left_out,
            "noise": model_noise(folder, corners),
            "core": core_summary(core_folder, core_results, core_report),
            "layout_commit": git("log", "-1", "--format=%h", "--", LAYOUT_PNG),
        }
        text = render(context)
    except (DatasheetError, waveform.WaveformError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    output = os.path.join(args.doc, "datasheet.rst")
    with open(output, "w") as handle:
        handle.write(text)
    progress(f"wrote {output}")
    for hook, reason in left_out.items():
        progress(f"left out the {HOOKS[hook]}, {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
