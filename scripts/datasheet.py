#!/usr/bin/env python3
"""Datasheet table and plots from a sign-off run"""

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import op_table

TABLE_BEGIN = "<!-- electrical table begin -->"
TABLE_END = "<!-- electrical table end -->"
RANGE_BEGIN = "<!-- range table begin -->"
RANGE_END = "<!-- range table end -->"
LAYOUT_BEGIN = "<!-- layout table begin -->"
LAYOUT_END = "<!-- layout table end -->"
SWEEPS_BEGIN = "<!-- sweeps table begin -->"
SWEEPS_END = "<!-- sweeps table end -->"
LAW_NAME = re.compile(r"^code(\d)_vc(\d+)_(v|mhz)$")
SPAN_NAME = re.compile(r"^code(\d)_(low|high)_mhz$")
CODES = 8
NAMES = {"brivel_bq1": "B1"}


class DatasheetError(Exception):
    pass


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}")


def read_rows(config_path):
    """Rows of a configuration and of the files it includes, in their order."""
    config = load_toml(config_path)
    rows = []
    included = config.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        rows += load_toml(path).get("spec", [])
    rows += config.get("spec", [])
    if not rows:
        raise DatasheetError(f"{config_path} holds no rows")
    return rows


def drawn_cells(config_path):
    """Cells that a configuration simulates from their extracted layout."""
    config = load_toml(config_path)
    return [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]


def read_values(path):
    """Figures of values.csv as {row: [(corner, value, unit, netlist)]}."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
                raise DatasheetError(f"{path} has no row, where, value, unit and netlist columns")
            records = list(reader)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}")
    values = {}
    for number, record in enumerate(records, start=2):
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}:{number}: value is not a number: '{record['value']}'")
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value is not finite")
        values.setdefault(record["row"], []).append((record["where"], value, record["unit"], record["netlist"]))
    if not values:
        raise DatasheetError(f"{path} holds no figures")
    return values


def read_pending(path):
    """Reasons of the pending rows of one configuration, by row name."""
    reasons = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}")
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if key.count(":") == 2 and key.split(":")[1] == "spec":
            reasons[key.split(":")[2]] = reason.strip()
    return reasons


def worst(row, figures):
    """The figure nearest its limit, or beyond it, with its corner."""
    if "min" in row and "max" in row:
        return min(figures, key=lambda one: min(one[1] - row["min"], row["max"] - one[1]))
    if "min" in row:
        return min(figures, key=lambda one: one[1])
    if "max" in row:
        return max(figures, key=lambda one: one[1])
    raise DatasheetError(f"row {row['name']} has no limit")


def limit_text(row, unit):
    unit = f" {unit}" if unit else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def source(row, drawn):
    if row["figure"].startswith("model."):
        return "model"
    if drawn:
        return "extracted " + ", ".join(NAMES.get(cell, cell) for cell in drawn)
    return "schematic"


def table(rows, values, pending, drawn, brief=False):
    """Rows with limit, typical and worst figure; brief leaves out the condition and typical."""
    header = ["Row", "Condition", "Limit", "Typical (tt)", "Worst", "Corner", "From", "Status"]
    table_rows = []
    for row in rows:
        name = row["name"]
        stretch = " (stretch)" if row.get("stretch") else ""
        figures = values.get(name)
        if not figures:
            if name in pending:
                status = f"unmet: {pending[name]}"
            elif row.get("stretch"):
                status = "no figure in this run"
            else:
                raise DatasheetError(f"row {name} has no figure and is not pending")
            table_rows.append([name, row.get("about", ""), limit_text(row, row.get("unit", "")), "", "", "", "",
                               status + stretch])
            continue
        unit = figures[0][2] or row.get("unit", "")
        typical = [one for one in figures if one[0].split(",")[0] == "tt"]
        bad = worst(row, figures)
        met = ("min" not in row or bad[1] >= row["min"]) and ("max" not in row or bad[1] <= row["max"])
        status = "met" if met else "unmet"
        if name in pending:
            status = f"unmet: {pending[name]}"
        suffix = f" {unit}" if unit else ""
        table_rows.append([name, row.get("about", ""), limit_text(row, unit),
                           f"{typical[0][1]:.4g}{suffix}" if typical else "", f"{bad[1]:.4g}{suffix}", bad[0],
                           source(row, drawn), status + stretch])

    # drop the condition and typical columns for the brief form
    keep = [0, 2, 4, 5, 6, 7] if brief else list(range(len(header)))
    lines = ["| " + " | ".join(header[index] for index in keep) + " |", "|" + "---|" * len(keep)]
    for cells in table_rows:
        lines.append("| " + " | ".join(cells[index] for index in keep) + " |")
    return "\n".join(lines) + "\n"


def sweeps_table(config_path, spec, pending):
    """Rows of the sweeps outside CI, from that configuration's own run."""
    rows = read_rows(config_path)
    values = read_values(os.path.join(spec, "values.csv"))
    return table(rows, values, pending, drawn_cells(config_path))


def splice(document_path, text, begin=TABLE_BEGIN, end=TABLE_END):
    try:
        with open(document_path) as handle:
            document = handle.read()
    except OSError as error:
        raise DatasheetError(f"cannot read {document_path}: {error.strerror}")
    if document.count(begin) != 1 or document.count(end) != 1:
        raise DatasheetError(f"{document_path} must hold one {begin} and one {end}")
    head, rest = document.split(begin)
    _, tail = rest.split(end)
    with open(document_path, "w") as handle:
        handle.write(f"{head}{begin}\n{text}{end}{tail}")
    print(f"datasheet: wrote a table into {document_path}")


def layout_table(report_path, cell):
    """Checks and figures of a drawn cell from its configuration's report."""
    try:
        with open(report_path) as handle:
            report = json.load(handle)
        checks, figures = report["checks"], report["figures"]
    except OSError as error:
        raise DatasheetError(f"cannot read {report_path}: {error.strerror}")
    except (ValueError, KeyError, TypeError):
        raise DatasheetError(f"{report_path} is no sign-off report")
    lines = ["| Check or figure | Result |", "|---|---|"]
    for name, label in (("drc", "DRC, Magic and KLayout"), ("lvs", "LVS"), ("faults", "Planted layout fault")):
        items = checks.get(name, {}).get("items", [])
        if not items:
            raise DatasheetError(f"{report_path} holds no {name} check")
        lines.append(f"| {label} | {checks[name]['status']}: {'; '.join(item['text'] for item in items)} |")
    for name, label, unit in (("area_um2", "Area", "um2"), ("wiring_fF", "Wiring capacitance", "fF")):
        value = figures.get(f"{cell}.{name}")
        if not isinstance(value, (int, float)):
            raise DatasheetError(f"{report_path} holds no {cell}.{name}")
        lines.append(f"| {label} | {value:.0f} {unit} |")
    for item in checks.get("spec", {}).get("items", []):
        if item["name"] != "corners":
            lines.append(f"| {item['name']} | {item['status']}: {item['text']} |")
    return "\n".join(lines) + "\n"


def log_figures(log_path, pattern):
    """Figures of a bench log whose names match pattern, each printed once."""
    try:
        with open(log_path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {log_path}: {error.strerror}")
    figures = {}
    for number, line in enumerate(lines, start=1):
        match = op_table.FIGURE_LINE.match(line)
        if match and pattern.match(match.group(1)):
            op_table.add_figure(figures, line, f"{log_path}:{number}", DatasheetError)
    return figures


def read_spans(log_path):
    """Lowest working edge and edge at vdd of every code, as {code: (low, high)} in MHz."""
    figures = log_figures(log_path, SPAN_NAME)
    spans = {}
    for code in range(CODES):
        low, high = figures.get(f"code{code}_low_mhz"), figures.get(f"code{code}_high_mhz")
        if low is None or high is None:
            raise DatasheetError(f"{log_path} holds no span of code {code}")
        if not 0 < low < high:
            raise DatasheetError(f"{log_path}: code {code} spans {low} to {high} MHz")
        spans[code] = (low, high)
    return spans


def range_table(spec, corners):
    """Edge span of every code at tt, and the span that every corner reaches."""
    spans = {corner: read_spans(os.path.join(spec, "tune", corner, "run.log")) for corner in corners}
    lines = ["| Code | C / C0 | Edge at tt (MHz) | Edge at every corner (MHz) |", "|---|---|---|---|"]
    for code in range(CODES):
        low, high = spans["tt"][code]
        common_low = max(spans[corner][code][0] for corner in corners)
        common_high = min(spans[corner][code][1] for corner in corners)
        common = f"{common_low:.1f} to {common_high:.1f}" if common_low < common_high else "none"
        lines.append(f"| {code} | {1 + code / 2:g} | {low:.1f} to {high:.1f} | {common} |")
    return "\n".join(lines) + "\n"


def read_law(log_path):
    """Edge against vc of every code from a tune bench log, as {code: (vc, MHz)}."""
    figures = log_figures(log_path, LAW_NAME)
    points = {}
    for name, value in figures.items():
        match = LAW_NAME.match(name)
        if match:
            code, index, kind = int(match.group(1)), int(match.group(2)), match.group(3)
            points.setdefault(code, {}).setdefault(index, {})[kind] = value
    if sorted(points) != list(range(CODES)):
        raise DatasheetError(f"{log_path} holds the law of codes {sorted(points)}, not 0 to {CODES - 1}")
    law = {}
    for code, by_index in points.items():
        indices = sorted(by_index)
        if indices != list(range(len(indices))) or len(indices) < 2:
            raise DatasheetError(f"{log_path}: code {code} has points {indices}")
        if any(set(by_index[index]) != {"v", "mhz"} for index in indices):
            raise DatasheetError(f"{log_path}: code {code} has a point without both vc and edge")
        law[code] = ([by_index[index]["v"] for index in indices], [by_index[index]["mhz"] for index in indices])
    return law


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_law(spec, corners, output, label):
    plt = pyplot()
    figure, axes = plt.subplots(1, len(corners), sharey=True, figsize=(3 * len(corners), 3.6))
    for axis, corner in zip(axes, corners):
        law = read_law(os.path.join(spec, "tune", corner, "run.log"))
        for code in range(CODES):
            vc, edge = law[code]
            axis.plot(vc, edge, marker=".", label=f"code {code}")
        for setting in (25, 50):
            axis.axhline(setting, color="grey", linewidth=0.7, linestyle="--")
        axis.set_title(corner)
        axis.set_xlabel("vc (V)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("edge (MHz)")
    axes[-1].legend(fontsize=7)
    figure.suptitle(f"Edge against vc for every range code ({label})")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)
    print(f"datasheet: wrote {output}")


def read_columns(path, count):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            if len(header) != count:
                raise DatasheetError(f"{path} has columns {header}, expected {count}")
            data = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}")
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}")
    if data.shape[0] < 2 or data.shape[1] != count or not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path} holds no usable data")
    return data


def read_levels(path):
    """Model THD and SNR against input level, as {setting: (vppd, thd, snr)}."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}")
    columns = ["setting_mhz", "input_vppd", "thd_db", "snr_db"]
    if not lines or lines[0] != columns:
        raise DatasheetError(f"{path} does not begin with the columns {' '.join(columns)}")
    levels = {}
    for number, fields in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DatasheetError(f"{path}: row {number} is not numeric: {' '.join(fields)}")
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise DatasheetError(f"{path}: row {number} does not hold {len(columns)} finite values")
        setting = values[0]
        levels.setdefault(setting, ([], [], []))
        for column, value in zip(levels[setting], values[1:]):
            column.append(value)
    if not levels or any(len(one[0]) < 2 for one in levels.values()):
        raise DatasheetError(f"{path} holds fewer than two levels of a setting")
    return levels


def plot_linearity(spec, output):
    plt = pyplot()
    levels = read_levels(os.path.join(spec, "model", "tt", "model_levels.txt"))
    figure, (thd_axis, snr_axis) = plt.subplots(1, 2, figsize=(9, 3.6))
    for setting, (vppd, thd, snr) in sorted(levels.items()):
        thd_axis.semilogx(vppd, thd, marker=".", label=f"{setting:g} MHz")
        snr_axis.semilogx(vppd, snr, marker=".", label=f"{setting:g} MHz")
    thd_axis.axhline(-40, color="grey", linewidth=0.7, linestyle="--")
    thd_axis.set_ylabel("THD at 5 MHz (dB)")
    snr_axis.set_ylabel("SNR, noise to twice the edge (dB)")
    for axis in (thd_axis, snr_axis):
        axis.axvline(0.4, color="grey", linewidth=0.7, linestyle=":")
        axis.set_xlabel("input level (Vppd)")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle("THD and SNR against input level at tt (model)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)
    print(f"datasheet: wrote {output}")


def plot_responses(spec, output, label):
    plt = pyplot()
    figure, (gain_axis, delay_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.5, 5.5))
    for bench, label in (("atten25", "25 MHz"), ("gd40", "40 MHz"), ("atten50", "50 MHz")):
        data = read_columns(os.path.join(spec, bench, "tt", "response.txt"), 3)
        frequency, gain, delay = data[:, 0], data[:, 1], data[:, 2]
        gain_axis.semilogx(frequency, gain - gain[0], label=label)
        # draw the delay only where the gain is above -60 dB, where its phase is still clean
        shown = gain > gain[0] - 60
        delay_axis.semilogx(frequency[shown], delay[shown], label=label)
    gain_axis.set_ylabel("gain (dB, from 100 kHz)")
    gain_axis.set_ylim(-80, 5)
    gain_axis.grid(True, which="both", alpha=0.3)
    gain_axis.legend(fontsize=8)
    delay_axis.set_ylabel("group delay (ns)")
    delay_axis.set_xlabel("frequency (Hz)")
    delay_axis.set_ylim(bottom=0)
    delay_axis.grid(True, which="both", alpha=0.3)
    figure.suptitle(f"Tuned responses at tt ({label})")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)
    print(f"datasheet: wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/brivel/spec")
    parser.add_argument("--config", default="signoff/brivel.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--readme", help="a second document that takes the table without conditions")
    parser.add_argument("--drawn-run", default="build/signoff/brivel_bq1",
                        help="the sign-off run of the drawn cell's own configuration")
    parser.add_argument("--plots", help="folder for the plots; none are drawn without it")
    parser.add_argument("--corners", default="tt,ss_cold,ss_hot,ff_hot,ff_cold")
    parser.add_argument("--sweeps-config", help="the configuration of the sweeps outside CI")
    parser.add_argument("--sweeps-spec", default="build/signoff/brivel_sweeps/spec",
                        help="the spec folder of that configuration's last run")
    options = parser.parse_args(argv)

    try:
        rows = read_rows(options.config)
        values = read_values(os.path.join(options.spec, "values.csv"))
        pending = read_pending(options.pending)
        corners = options.corners.split(",")
        drawn = drawn_cells(options.config)
        splice(options.datasheet, table(rows, values, pending, drawn))
        if options.readme:
            splice(options.readme, table(rows, values, pending, drawn, brief=True))
        splice(options.datasheet, range_table(options.spec, corners), RANGE_BEGIN, RANGE_END)

        if options.sweeps_config:
            splice(options.datasheet, sweeps_table(options.sweeps_config, options.sweeps_spec, pending),
                   SWEEPS_BEGIN, SWEEPS_END)
        splice(options.datasheet, layout_table(os.path.join(options.drawn_run, "report.json"), "brivel_bq1"),
               LAYOUT_BEGIN, LAYOUT_END)
        if options.plots:
            os.makedirs(options.plots, exist_ok=True)
            label = source({"figure": "tune.edge_low_mhz"}, drawn)
            plot_law(options.spec, corners, os.path.join(options.plots, "datasheet_law.png"), label)
            plot_responses(options.spec, os.path.join(options.plots, "datasheet_response.png"), label)
            plot_linearity(options.spec, os.path.join(options.plots, "datasheet_linearity.png"))
            import plot
            plot.plot_eye(os.path.join(options.spec, "func", "tt", "eye.txt"), 10e-9, 300e-9,
                          os.path.join(options.plots, "datasheet_eye.png"), label)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
