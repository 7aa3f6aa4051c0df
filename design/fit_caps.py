#!/usr/bin/env python3
"""Whole-filter capacitor fit

Fits the seven section capacitors so that the whole filter's response, from
ngspice at one fixed vc, matches the ideal Bessel shape in gain to twice the
edge and in group delay to 1.2 times the edge. The overall scale is left to
the tuning, so only the ratios move. The deck comes from a signoff run folder
of a whole-filter bench (run.sp and cells.spice), which holds the corner's
models.
"""
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

POLES = [(1.687, None), (2.053, 1.13), (1.719, 0.53), (1.825, 0.66)]
NAMES = ["s1c", "b1c1", "b1c2", "b2c1", "b2c2", "b3c1", "b3c2"]
CIRCUITS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits")
X_SIDE_UM_PER_PF = 40.0
GROUND_SIDE_UM_PER_PF = 25.0
GRID = np.concatenate([np.linspace(0.05, 1.2, 24), np.linspace(1.3, 2.0, 6)])


def capacitance(side):
    return 2e-15 * (side + 0.15) ** 2


def side_of(cap):
    return math.sqrt(cap / 2e-15) - 0.15


def ideal(freq, edge):
    s = 1j * freq / edge
    h = np.ones_like(s)
    for fp, qp in POLES:
        h = h / (1 + s / fp) if qp is None else h / (1 + s / (fp * qp) + (s / fp) ** 2)
    return h


def read_sides():
    text = open(os.path.join(CIRCUITS, "brivel_s1.spice")).read()
    sides = [float(re.search(r"brivel_cbank side=([\d.]+)", text).group(1))]
    for cell in ["bq1", "bq2", "bq3"]:
        text = open(os.path.join(CIRCUITS, "brivel_%s.spice" % cell)).read()
        sides += [float(v) for v in re.search(r"c1=([\d.]+) c2=([\d.]+)", text).groups()]
    return sides


def switch_width(side, per_pf):
    # switch width in proportion to its unit, so every unit has the same time constant
    return per_pf * capacitance(side) * 1e12


def write_sides(sides):
    # B1's base sides c1b and c2b follow its extracted wiring and are left as they are;
    # set them again from the extraction after a refit
    for k, cell in enumerate(["bq1", "bq2", "bq3"]):
        path = os.path.join(CIRCUITS, "brivel_%s.spice" % cell)
        c1, c2 = sides[1 + 2 * k], sides[2 + 2 * k]
        text = re.sub(r"c1=[\d.]+ c2=[\d.]+ w1=[\d.]+ w2=[\d.]+", "c1=%.2f c2=%.2f w1=%.1f w2=%.1f" % (
            c1, c2, switch_width(c1, X_SIDE_UM_PER_PF), switch_width(c2, GROUND_SIDE_UM_PER_PF)), open(path).read())
        text = re.sub(r"C1 [\d.]+ pF and C2 [\d.]+ pF", "C1 %.2f pF and C2 %.2f pF" % (
            2 * capacitance(c1) * 1e12, 2 * capacitance(c2) * 1e12), text)
        open(path, "w").write(text)
    path = os.path.join(CIRCUITS, "brivel_s1.spice")
    text = re.sub(r"brivel_cbank side=[\d.]+ wsw=[\d.]+", "brivel_cbank side=%.2f wsw=%.1f" % (
        sides[0], switch_width(sides[0], GROUND_SIDE_UM_PER_PF)), open(path).read())
    text = re.sub(r"[\d.]+ pF at code 0", "%.2f pF at code 0" % (2 * capacitance(sides[0]) * 1e12), text, count=1)
    open(path, "w").write(text)


def make_template(run_folder):
    # turn the unit sizes of the inlined cells into parameters, with the switches following
    cells = open(os.path.join(run_folder, "cells.spice")).read()
    for k, cell in enumerate(["brivel_bq1", "brivel_bq2", "brivel_bq3"]):
        c1, c2 = NAMES[1 + 2 * k], NAMES[2 + 2 * k]
        cells = re.sub(r"(\.subckt %s .*?brivel_sk )c1=[\d.]+ c2=[\d.]+ w1=[\d.]+ w2=[\d.]+" % cell,
                       r"\1c1={%s} c2={%s} w1={%g*(%s+0.15)*(%s+0.15)} w2={%g*(%s+0.15)*(%s+0.15)}" % (
                           c1, c2, X_SIDE_UM_PER_PF * 2e-3, c1, c1, GROUND_SIDE_UM_PER_PF * 2e-3, c2, c2),
                       cells, flags=re.S)
    cells = re.sub(r"(XC[pn] z[pn] vss range0 range1 range2 vss brivel_cbank) side=[\d.]+ wsw=[\d.]+",
                   r"\1 side={s1c} wsw={%g*(s1c+0.15)*(s1c+0.15)}" % (GROUND_SIDE_UM_PER_PF * 2e-3), cells)
    head, body = open(os.path.join(run_folder, "run.sp")).read().split(".include cells.spice", 1)
    return head, cells, body.split(".control")[0]


def simulate(template, sides, vc, code, folder):
    head, cells, body = template
    os.makedirs(folder, exist_ok=True)
    params = "".join(".param %s=%.4f\n" % (n, v) for n, v in zip(NAMES, sides))
    pins = "".join("let pin_level = %d * @vdd[dc]\nalter @vrange%d[dc] = $&pin_level\n" % ((code >> bit) & 1, bit)
                   for bit in range(3))
    control = (".control\nset num_threads=1\n" + pins + "alter @vvc[dc] = %g\nac dec 60 1meg 1g\n"
               "let out = v(outp) - v(outn)\nlet out_re = real(out)\nlet out_im = imag(out)\n"
               "set wr_singlescale\nwrdata response.txt out_re out_im\n.endc\n.end\n" % vc)
    open(os.path.join(folder, "run.sp"), "w").write(head + params + cells + body + control)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(os.path.join(folder, "response.txt")):
        sys.exit("ngspice failed in %s" % folder)
    data = np.loadtxt(os.path.join(folder, "response.txt"))
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def residual(freq, h):
    h = h / h[0]
    gain = 20 * np.log10(abs(h))
    i = np.argmax(gain < -3)
    edge = freq[i - 1] + (freq[i] - freq[i - 1]) * (-3 - gain[i - 1]) / (gain[i] - gain[i - 1])
    delay = -np.gradient(np.unwrap(np.angle(h)), 2 * np.pi * freq)
    hi = ideal(freq, edge)
    delay_ideal = -np.gradient(np.unwrap(np.angle(hi)), 2 * np.pi * freq)
    u = freq / edge
    gain_error = np.interp(GRID, u, gain - 20 * np.log10(abs(hi)))
    delay_error = np.interp(GRID[GRID <= 1.2], u, 100 * (delay / delay[0] - delay_ideal / delay_ideal[0]))
    band = freq <= 0.8 * edge
    deviation = 100 * max(abs(delay[band] - delay[0])) / delay[0]
    return np.concatenate([gain_error, 0.5 * delay_error]), edge, deviation


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_folder", help="signoff run folder of a whole-filter bench")
    parser.add_argument("--vc", type=float, required=True)
    parser.add_argument("--code", type=int, required=True, choices=range(8))
    parser.add_argument("--iterations", type=int, default=2)
    parser.add_argument("--work", default="/tmp/brivel_fit")
    parser.add_argument("--write", action="store_true", help="write the fitted sizes into circuits/")
    args = parser.parse_args()

    template = make_template(args.run_folder)
    x = np.log([capacitance(s) for s in read_sides()])
    step_size = 0.03

    def evaluate(point, tag):
        sides = [side_of(math.exp(v)) for v in point]
        return residual(*simulate(template, sides, args.vc, args.code, os.path.join(args.work, tag)))

    # take Gauss-Newton steps, three simulations at a time
    for iteration in range(args.iterations):
        r0, edge, deviation = evaluate(x, "base")
        print("iteration %d: edge %.2f MHz, group delay deviation %.2f%%, cost %.3f" % (
            iteration, edge / 1e6, deviation, np.sum(r0 ** 2)), flush=True)
        with ThreadPoolExecutor(3) as pool:
            columns = list(pool.map(lambda k: evaluate(x + step_size * np.eye(7)[k], str(k))[0], range(7)))
        jac = np.stack([(c - r0) / step_size for c in columns], 1)
        damping = 0.01 * np.trace(jac.T @ jac) / 7
        step = -np.linalg.solve(jac.T @ jac + damping * np.eye(7), jac.T @ r0)

        # drop the common scale, which the tuning takes up
        x = x + np.clip(step - step.mean(), -0.15, 0.15)

    r0, edge, deviation = evaluate(x, "base")
    sides = [side_of(math.exp(v)) for v in x]
    print("fitted: edge %.2f MHz, group delay deviation %.2f%%, cost %.3f" % (edge / 1e6, deviation, np.sum(r0 ** 2)))
    print(" ".join("%s=%.2f" % (n, s) for n, s in zip(NAMES, sides)))
    if args.write:
        write_sides(sides)
        print("written to circuits/")


if __name__ == "__main__":
    main()
