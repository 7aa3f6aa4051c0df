#!/usr/bin/env python3
"""Error budget of B1 and the filter"""

import argparse
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from b1_copies import TERMS, applies

CORNERS = ("tt", "ss_hot", "ff_cold")
REFERENCE = ("tt", "set40")
TOP = "c0_vdd"
QUANTITIES = ("fp", "qp")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class BudgetError(Exception):
    pass


def read_figures(path):
    """The last value of every line 'name = number' of a log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise BudgetError(f"{path} is not text")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and NUMBER.fullmatch(match[2]):
            found[match[1]] = float(match[2])
    if not found:
        raise BudgetError(f"{path} holds no figure")
    return found


class Runs:
    """The figures of the b1_terms, gd40 and step benches, by corner."""

    def __init__(self, folder, corners):
        self.corners = corners
        self.logs = {}
        for corner in corners:
            for bench, log in (("b1_terms", "command.log"), ("gd40", "run.log"), ("step", "run.log")):
                self.logs[bench, corner] = (os.path.join(folder, bench, corner, log), read_figures(os.path.join(folder, bench, corner, log)))

    def get(self, bench, corner, name):
        path, figures = self.logs[bench, corner]
        if name not in figures:
            raise BudgetError(f"{path} has no figure {name}")
        value = figures[name]
        if not math.isfinite(value):
            raise BudgetError(f"{name} in {path} is not finite")
        return value

    def b1(self, corner, name):
        return self.get("b1_terms", corner, name)

    def points(self, corner):
        code40 = int(self.b1(corner, "set40_code"))
        found = [name[:-len("_fp_mhz")] for name in self.logs["b1_terms", corner][1] if name.endswith("_fp_mhz")]
        if TOP not in found or "set40" not in found:
            raise BudgetError(f"the b1_terms run at {corner} lacks the point {TOP} or set40")
        return [(point, code40 if point == "set40" else int(point[1:point.index("_")])) for point in found]

    def effect(self, corner, point, code, term, quantity):
        # a switch copy that matches B1 at this code has no effect
        if not applies(term, code):
            return 0.0
        return self.b1(corner, f"{point}_{term}_{quantity}_pct")

    def drift(self, corner, point, code, term, quantity):
        """The term's effect here, against its effect at the tt 40 MHz setting, in percent."""
        reference = self.effect(*REFERENCE, int(self.b1(REFERENCE[0], "set40_code")), term, quantity)
        return 100 * ((1 + self.effect(corner, point, code, term, quantity) / 100) / (1 + reference / 100) - 1)

    def error(self, corner, point, quantity):
        """B1's fp over the edge, or its qp, against the tt 40 MHz setting, in percent."""
        name = "fp_edge" if quantity == "fp" else "qp"
        return 100 * (self.b1(corner, f"{point}_{name}") / self.b1(REFERENCE[0], f"{REFERENCE[1]}_{name}") - 1)


def table(title, head, rows):
    """A title and a reStructuredText simple table, which reads as plain text too."""
    widths = [max(len(str(row[k])) for row in [head] + rows) for k in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return ["", title, "", rule, "  ".join(cell.ljust(width) for cell, width in zip(head, widths)).rstrip(), rule, *body, rule]


def report(runs):
    lines = []

    # B1 alone
    rows = []
    for corner in runs.corners:
        for point, code in runs.points(corner):
            rows.append([corner, point, code] + [f"{runs.b1(corner, f'{point}_{name}'):{form}}" for name, form in (
                ("vc_v", ".3f"), ("fp_mhz", ".1f"), ("qp", ".3f"), ("edge_mhz", ".1f"), ("fp_edge", ".3f"),
                ("phase_deg", ".1f"), ("rin_ohm", ".1f"), ("cout_ff", ".1f"), ("cout_c2_pct", ".1f"),
                ("rout_kohm", ".1f"), ("sigma_c1_pct", ".4f"), ("sigma_c2_pct", ".4f"))])
    lines += table("B1 alone (b1_terms)", ["corner", "point", "code", "vc_v", "fp_mhz", "qp", "edge_mhz", "fp_edge",
                                          "phase_deg", "rin_ohm", "cout_ff", "cout_c2_pct", "rout_kohm",
                                          "sigma_c1_pct", "sigma_c2_pct"], rows)

    # each term's effect, fp and qp in percent
    for quantity in QUANTITIES:
        rows = []
        for corner in runs.corners:
            for point, code in runs.points(corner):
                cells = [f"{runs.effect(corner, point, code, term, quantity):+.2f}" if applies(term, code) else "n/a" for term in TERMS]
                rows.append([corner, point] + cells + [f"{runs.b1(corner, f'{point}_match_{quantity}_pct'):.4f}"])
        lines += table(f"B1 {quantity} with the term against without it, percent (b1_terms)",
                       ["corner", "point", *TERMS, "match_sigma"], rows)

    # the top of the range against the tt 40 MHz setting
    rows, largest = [], {}
    for corner in runs.corners:
        for point, code in [(TOP, 0), ("set40", int(runs.b1(corner, "set40_code")))]:
            for quantity in QUANTITIES:
                drifts = {term: runs.drift(corner, point, code, term, quantity) for term in TERMS}
                total = runs.error(corner, point, quantity)
                rest = 100 * ((1 + total / 100) / math.prod(1 + value / 100 for value in drifts.values()) - 1)
                rows.append([corner, point, quantity] + [f"{value:+.2f}" for value in drifts.values()]
                            + [f"{runs.b1(corner, f'{point}_match_{quantity}_pct'):.4f}", f"{rest:+.2f}", f"{total:+.2f}"])
                drifts["match"] = runs.b1(corner, f"{point}_match_{quantity}_pct")
                if point == TOP:
                    for term, value in drifts.items():
                        if abs(value) > abs(largest.get(corner, ("", 0.0, ""))[1]):
                            largest[corner] = (term, value, quantity)
    lines += table("Change of each term from the tt 40 MHz setting, and B1's whole change (fp over the edge, qp), percent",
                   ["corner", "point", "of", *TERMS, "match_sigma", "rest", "b1_total"], rows)

    # whole filter
    rows = []
    for corner in runs.corners:
        rows.append([corner, f"{runs.get('gd40', corner, 'trim_code'):.0f}", f"{runs.get('gd40', corner, 'trim_vc_v'):.3f}",
                     f"{runs.get('gd40', corner, 'gd_dev_pct'):.2f}", f"{runs.b1(corner, 'filter_set40_gd_dev_pct'):.2f}",
                     f"{runs.get('step', corner, 'overshoot_pct'):.2f}", f"{runs.b1(corner, 'filter_top_overshoot_pct'):.2f}",
                     f"{runs.b1(corner, 'filter_top_edge_mhz'):.1f}"])
    lines += table("Whole filter (gd40, step and the AC runs of b1_terms)",
                   ["corner", "code_40", "vc_40", "gd40_dev_pct", "ac_gd_dev_pct", "step_overshoot_pct",
                    "ac_overshoot_pct", "top_edge_mhz"], rows)
    for setting, names in (("top", ("edge_pct", "overshoot_pts")), ("set40", ("edge_pct", "gd_dev_pts"))):
        rows = []
        for corner in runs.corners:
            code = 0 if setting == "top" else int(runs.b1(corner, "set40_code"))
            for name in names:
                rows.append([corner, name] + [f"{runs.b1(corner, f'filter_{setting}_{term}_{name}'):+.2f}"
                                              if applies(term, code) else "n/a" for term in TERMS])
        where = "top of the range (code 0, vc = vdd)" if setting == "top" else "40 MHz setting"
        lines += table(f"Filter with B1's term against without it, {where}", ["corner", "change", *TERMS], rows)

    # largest term at the top of the range
    lines.append("")
    for corner in runs.corners:
        term, value, quantity = largest[corner]
        lines.append(f"{corner}: the largest term at the top of the range is {term}, {quantity} {value:+.2f}%")
    for corner in runs.corners:
        for term in list(TERMS) + ["match"]:
            for quantity in QUANTITIES:
                code = 0
                value = runs.b1(corner, f"{TOP}_match_{quantity}_pct") if term == "match" else runs.drift(corner, TOP, code, term, quantity)
                lines.append(f"{corner}_top_{term}_{quantity}_change_pct = {value:.4g}")
        for quantity in QUANTITIES:
            lines.append(f"{corner}_top_b1_{quantity}_error_pct = {runs.error(corner, TOP, quantity):.4g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/budget/spec", help="spec folder of the signoff sim run")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    options = parser.parse_args(argv)
    corners = [corner.strip() for corner in options.corners.split(",") if corner.strip()]
    if REFERENCE[0] not in corners:
        print(f"budget: error: the corners must include {REFERENCE[0]}, the reference", file=sys.stderr)
        return 2
    print(f"budget: reading {options.runs}")
    try:
        lines = report(Runs(options.runs, corners))
    except BudgetError as error:
        print(f"budget: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
