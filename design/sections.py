#!/usr/bin/env python3
"""Section capacitor design

Solves the capacitors of every section for the Bessel poles at one tuning
point, from a small-signal model of the transposed Sallen-and-Key network
with the amplifier's input resistance, gain, excess phase and the Z path.
"""
import argparse
import math

import numpy as np

# Normalised Bessel poles (fp, qp) to the -3 dB edge
POLES = {"s1": (1.687, None), "bq1": (2.053, 1.13), "bq2": (1.719, 0.53), "bq3": (1.825, 0.66)}

MIM_F_PER_UM2 = 2e-15
MIM_EDGE_UM = 0.15


def biquad_poles(c1, c2, r1, r2, rin, gain, amp_pole, gz, cx, ca, cb):
    """Return the eigenvalues of the section: nodes X, A, B and the amplifier state."""
    # states: vx, va, vb, y (amplifier output current)
    # X: (cx + c1) vx' - c1 va' = -vx/rin          (current into the amplifier is vx/rin)
    # A: -c1 vx' + (c1 + ca) va' = (vb - va)/r2 - va/r1
    # B: (c2 + cb) vb' = y - gz vb - (vb - va)/r2
    # amplifier: y' = amp_pole (gain vx/rin - y)
    cap = np.array([[cx + c1, -c1, 0, 0], [-c1, c1 + ca, 0, 0], [0, 0, c2 + cb, 0], [0, 0, 0, 1.0]])
    g = np.array([
        [-1 / rin, 0, 0, 0],
        [0, -1 / r2 - 1 / r1, 1 / r2, 0],
        [0, 1 / r2, -gz - 1 / r2, 1],
        [amp_pole * gain / rin, 0, 0, -amp_pole],
    ])
    return np.linalg.eigvals(np.linalg.solve(cap, g))


def dominant_pair(poles):
    complex_poles = [p for p in poles if p.imag > 0]
    if complex_poles:
        p = min(complex_poles, key=abs)
        wp = abs(p)
        return wp, wp / (-2 * p.real)
    real = sorted(poles, key=abs)[:2]
    wp = math.sqrt(abs(real[0] * real[1]))
    return wp, wp / abs(real[0] + real[1])


def solve_biquad(wp, qp, r1, r2, rin, gain, amp_pole, gz, cx, ca, cb):
    x = np.log([2 * qp / (wp * (r1 + rin)), 1 / (2 * qp * wp * (r1 + rin))])

    # match log(wp) and log(qp) by Newton steps with a numerical Jacobian
    def error(v):
        w, q = dominant_pair(biquad_poles(*np.exp(v), r1 + rin, r2, rin, gain, amp_pole, gz, cx, ca, cb))
        return np.array([math.log(w / wp), math.log(q / qp)])

    for _ in range(60):
        e = error(x)
        if np.max(np.abs(e)) < 1e-6:
            return np.exp(x)
        jac = np.empty((2, 2))
        for k in range(2):
            dx = np.zeros(2)
            dx[k] = 1e-5
            jac[:, k] = (error(x + dx) - e) / 1e-5
        x = x - np.clip(np.linalg.solve(jac, e), -0.3, 0.3)
    raise SystemExit("no solution for wp=%g qp=%g" % (wp, qp))


def solve_first_order(wp, r1, rin, gz, cb):
    # pole of (c + cb) with r1 + rin in parallel with the Z path
    return (1 / (r1 + rin) + gz) / wp - cb


def unity_gain_qp_bound(r1, r2, rin):
    # at K = 1 the Rin C1 term caps qp for any capacitors
    r1_total = r1 + rin
    return 0.5 * math.sqrt(1 + (r1_total * r2 / (r1_total + r2)) / rin)


def side_um(c):
    return math.sqrt(c / MIM_F_PER_UM2) - MIM_EDGE_UM


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--edge-mhz", type=float, default=40.0)
    parser.add_argument("--r", type=float, default=650.0, help="triode resistance at the setting, ohm")
    parser.add_argument("--rin", type=float, default=108.0)
    parser.add_argument("--amp-pole-mhz", type=float, default=780.0)
    parser.add_argument("--rz", type=float, default=20e3)
    parser.add_argument("--k-bq1", type=float, default=1.25)
    parser.add_argument("--cx", type=float, default=0.35e-12)
    parser.add_argument("--ca", type=float, default=0.2e-12)
    parser.add_argument("--cb", type=float, default=0.25e-12)
    parser.add_argument("--bound", action="store_true", help="print the unity-gain qp bound against R")
    args = parser.parse_args()

    if args.bound:
        for r in [330, 500, 650, 900, 1200, 1600, 2000, 2500]:
            print("R=%5.0f ohm  Rin/R=%.3f  qp at K=1 at most %.3f" % (r, args.rin / r, unity_gain_qp_bound(r, r, args.rin)))
        return

    wc = 2 * math.pi * args.edge_mhz * 1e6
    amp_pole = 2 * math.pi * args.amp_pole_mhz * 1e6
    for name, (fp, qp) in POLES.items():
        if qp is None:
            c = solve_first_order(fp * wc, args.r, args.rin, 1 / args.rz, args.cb)
            print("%s c=%.3f pF side=%.2f um" % (name, c * 1e12, side_um(c)))
            continue
        gain = args.k_bq1 if name == "bq1" else 1.0
        c1, c2 = solve_biquad(fp * wc, qp, args.r, args.r, args.rin, gain, amp_pole, 1 / args.rz, args.cx, args.ca, args.cb)
        print("%s K=%.3f c1=%.3f pF side=%.2f um  c2=%.3f pF side=%.2f um" % (
            name, gain, c1 * 1e12, side_um(c1), c2 * 1e12, side_um(c2)))


if __name__ == "__main__":
    main()
