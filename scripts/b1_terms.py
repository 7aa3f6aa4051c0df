#!/usr/bin/env python3
"""B1 error terms"""

import argparse
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import b1_copies
import ngspice_run
import response
from b1_copies import CAP_STEP, MATCH, MIM_DW_UM, TERMS, applies

BENCHES = os.path.join(ROOT, "benches")
TOP = os.path.join(ROOT, "circuits", "brivel.spice")
VC_POINTS = (1.2, 1.4, 1.6)
CODES = (0, 7)
SETTING_HZ = 40e6
SECTION_SWEEP = "ac dec 200 1k 1g"
FILTER_SWEEP = "ac dec 100 1k 1g"
DELAY_SWEEP = "ac dec 200 100k 1g"
# uniform grid for the step response, k times 0.5 MHz
STEP_SWEEP = "ac lin 4000 0.5meg 2000meg"
# the step bench's input rise
STEP_RISE = 0.625e-9
DELAY_SHARE = 0.8

# the kit's MIM mismatch is sw_mm_cmim / sqrt(area in um2), one sigma
MIM_MISMATCH = re.compile(r"\bsw_mm_cmim\s*=\s*([-+0-9.eE]+)")


class BudgetError(Exception):
    pass


def code_lines(code, vdd):
    return [f"alter @vrange{k}[dc] = {vdd if code >> k & 1 else 0}" for k in range(3)]


def head(paths, title, *lines):
    return [title, "", f".include {paths['header']}", f".include {paths['netlist']}", *lines]


def section_deck(paths, name, copy, next_input, code, points, vdd, before):
    lines = head(paths, f"B1 copy {name}", *copy, f".include {os.path.join(BENCHES, 'b1_budget.inc')}", next_input,
                 ".control", "save vsensep#branch vsensen#branch", "set wr_singlescale", "set wr_vecnames")
    lines += code_lines(code, vdd)
    for point, vc in points:
        lines += before.get(point, []) + [
            f"alter @vvc[dc] = {vc:.6g}", SECTION_SWEEP, "let gain = i(vsensep) - i(vsensen)",
            f"wrdata {name}_{point}.txt gain", "destroy $curplot"]
    return "\n".join(lines + [".endc", ".end", ""])


def filter_runs(name, code, vc, vdd, sweeps, before=()):
    lines = code_lines(code, vdd) + list(before) + [f"alter @vvc[dc] = {vc:.6g}"]
    for tag, sweep in sweeps:
        lines += [sweep, "let out = v(outp) - v(outn)", f"wrdata {name}_{tag}.txt out", "destroy $curplot"]
    return lines


def filter_head(paths, title, *lines):
    # Source and load come from the filter bench's own fragment.
    return head(paths, title, *lines, "Vsp sp 0 dc 0.45 ac 0.5", "Vsn sn 0 dc 0.45 ac 0.5 180",
                f".include {os.path.join(BENCHES, 'filter.inc')}",
                ".control", "save outp outn", "set wr_singlescale", "set wr_vecnames")


def real_filter_deck(paths, grid, vdd):
    lines = filter_head(paths, "Brivel at the 40 MHz setting, the top of the range and the B1 points")
    lines += [f"let target = {SETTING_HZ:g}", f".include {os.path.join(BENCHES, 'trim.inc')}",
              "if trim_found", DELAY_SWEEP, "let out = v(outp) - v(outn)", "wrdata filter_real_set40_log.txt out",
              "destroy $curplot", "end"]
    lines += filter_runs("filter_real_top", 0, vdd, vdd, [("log", FILTER_SWEEP), ("lin", STEP_SWEEP)])
    for code, points in grid.items():
        for point, vc in points:
            lines += filter_runs(f"filter_real_{point}", code, vc, vdd, [("log", FILTER_SWEEP)])
    return "\n".join(lines + [".endc", ".end", ""])


def copy_filter_deck(paths, name, copy, top, code, vc, vdd, sweeps, before):
    # ngspice keeps the first definition of a subcircuit, so this copy of the filter
    # stands in for the one that filter.inc includes.
    lines = filter_head(paths, f"Brivel with the B1 copy {name}", *copy, top)
    lines += filter_runs(name, code, vc, vdd, sweeps, before)
    return "\n".join(lines + [".endc", ".end", ""])


def amp_deck(paths, b1, codes, vdd):
    amp = b1_copies.Instance("Xamp", ["vdd", "0", "xp", "xn", "zp", "zn", "vbn", "vbnc", "vbp", "vbpc", "va"],
                             b1.amp.cell, b1.amp.params)
    lines = head(paths, "B1 amplifier and C2 bank alone", b1.c2_bank(),
                 "Vdd vdd 0 {vdd}", "Ibias 0 ibias dc 50u", "Xbias vdd 0 ibias vbn vbnc vbp vbpc va vtb brivel_bias",
                 "Ehold hold 0 va 0 1",
                 "Vrange0 range0s 0 dc 0", "Vrange1 range1s 0 dc 0", "Vrange2 range2s 0 dc 0",
                 "Rrange0 range0s range0 1k", "Rrange1 range1s range1 1k", "Rrange2 range2s range2 1k",
                 amp.line(), "Ixp 0 xp dc 0 ac 0.5", "Ixn 0 xn dc 0 ac 0.5 180",
                 "Vzp zp hold dc 0 ac 0", "Vzn zn hold dc 0 ac 0",
                 f"Xc2 ctop 0 range0 range1 range2 budget_c2 {' '.join(b1.net.params)}", "Vc2 ctop hold dc 0 ac 1",
                 ".control", "set wr_singlescale", "set wr_vecnames")

    # current gain and X impedance with Z held at va
    lines += [SECTION_SWEEP, "let gain = i(vzp) - i(vzn)", "let zx = v(xp) - v(xn)",
              "wrdata amp_gain.txt gain zx", "destroy $curplot"]

    # gain from each input alone
    lines += ["alter @ixn[acmag] = 0", "alter @ixp[acmag] = 1", "ac dec 10 1k 10k",
              "let to_p = i(vzp)", "let to_n = i(vzn)", "wrdata amp_from_p.txt to_p to_n", "destroy $curplot",
              "alter @ixp[acmag] = 0", "alter @ixn[acmag] = 1", "alter @ixn[acphase] = 0", "ac dec 10 1k 10k",
              "let to_p = i(vzp)", "let to_n = i(vzn)", "wrdata amp_from_n.txt to_p to_n", "destroy $curplot"]

    # Z admittance with X open
    lines += ["alter @ixn[acmag] = 0", "alter @vzp[acmag] = 0.5", "alter @vzn[acmag] = 0.5",
              "alter @vzn[acphase] = 180", SECTION_SWEEP, "let yz = i(vzn) - i(vzp)",
              "wrdata amp_zout.txt yz", "destroy $curplot", "alter @vzp[acmag] = 0", "alter @vzn[acmag] = 0"]

    # C2 bank at each code
    for code in codes:
        lines += code_lines(code, vdd) + ["ac dec 10 100k 1meg", "let yc2 = -i(vc2)",
                                          f"wrdata c2_c{code}.txt yc2", "destroy $curplot"]
    return "\n".join(lines + [".endc", ".end", ""])



def run(folder, name, text):
    try:
        return ngspice_run.run(folder, name, text, lambda line: print(f"b1_terms: {line}", flush=True))
    except ngspice_run.SpiceError as error:
        raise BudgetError(str(error))


def figure(text, name):
    values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
    if not values:
        raise BudgetError(f"the run printed no {name}")
    try:
        return float(values[-1])
    except ValueError:
        raise BudgetError(f"{name} is not a number: {values[-1]}")


def load(folder, file, name):
    path = os.path.join(folder, file)
    return response.vector(response.read_response(path), name, path)


def kit_mismatch(header):
    """sw_mm_cmim from the model files that the header includes."""
    with open(header) as handle:
        files = re.findall(r"(?im)^\.include\s+\"?([^\"\s]+)", handle.read())
    for path in files:
        try:
            with open(path) as handle:
                if match := MIM_MISMATCH.search(handle.read()):
                    return float(match[1])
        except OSError:
            continue
    raise BudgetError("no model file that the header includes sets sw_mm_cmim")


def cancel(term, path, frequency, admittance, at):
    """The lines that set the Cout or Rout copy's negative elements to the amplifier's own at a frequency."""
    if term == "cout":
        value = response.capacitance_at(frequency, admittance, at)
        return [f"alter c.{path}.cbudget_z{side} = {-value:.6g}" for side in ("p", "n")]
    if term == "gout":
        value = response.real_at(frequency, admittance, at)
        if value <= 0:
            raise BudgetError(f"the amplifier's output conductance at {at:g} Hz is not positive")
        return [f"alter r.{path}.rbudget_z{side} = {-1 / value:.6g}" for side in ("p", "n")]
    return []


def percent(real, other):
    return 100 * (real / other - 1)


# edge as a relative change, the others in points of percent
CHANGES = {"edge_mhz": ("edge_pct", percent), "overshoot_pct": ("overshoot_pts", lambda real, other: real - other),
           "gd_dev_pct": ("gd_dev_pts", lambda real, other: real - other)}


def filter_figures(folder, term, setting):
    name = f"filter_{term}_{setting}"
    frequency, value = load(folder, f"{name}_log.txt", "out")
    edge = response.edge(frequency, value)
    if setting == "top":
        step = response.overshoot(*load(folder, f"{name}_lin.txt", "out"), value[0], STEP_RISE)
        return {"edge_mhz": edge / 1e6, "overshoot_pct": 100 * step}
    return {"edge_mhz": edge / 1e6, "gd_dev_pct": 100 * response.delay_deviation(frequency, value, DELAY_SHARE * edge)}


def measure(paths, vdd):
    folder = paths["dir"]
    with open(paths["netlist"]) as handle:
        cells = b1_copies.read_subckts(handle.read())
    b1 = b1_copies.B1(cells)
    with open(TOP) as handle:
        top_cell = b1_copies.need(b1_copies.read_subckts(handle.read()), "brivel")
    top, b1_instance = b1_copies.filter_copy(top_cell)
    next_input = b1_copies.load_line(b1_copies.next_amplifier(top_cell, cells), b1.amp_cell.ports)
    mismatch = kit_mismatch(paths["header"])
    grid_vc = [(f"v{round(vc * 10)}", vc) for vc in VC_POINTS if vc < vdd - 1e-9] + [("vdd", vdd)]
    grid = {code: [(f"c{code}_{name}", vc) for name, vc in grid_vc] for code in CODES}

    # whole filter: 40 MHz setting, top of the range, B1 points
    text = run(folder, "filter_real", real_filter_deck(paths, grid, vdd))
    if not re.search(r"(?m)^trim_vc_v\s*=", text):
        raise BudgetError("the trim search found no 40 MHz setting; see filter_real.log")
    code40, vc40 = int(figure(text, "trim_code")), figure(text, "trim_vc_v")
    points = {code: list(chosen) for code, chosen in grid.items()}
    points.setdefault(code40, []).append(("set40", vc40))
    codes = sorted(points)

    # amplifier and C2 bank alone
    run(folder, "amp", amp_deck(paths, b1, codes, vdd))
    gains = {}
    for into in ("p", "n"):
        vectors = response.read_response(os.path.join(folder, f"amp_from_{into}.txt"))
        for out in ("p", "n"):
            gains[out + into] = response.vector(vectors, f"to_{out}")[1][0].real
    gain_f, gain = load(folder, "amp_gain.txt", "gain")
    zx_f, zx = load(folder, "amp_gain.txt", "zx")
    yz_f, yz = load(folder, "amp_zout.txt", "yz")
    c2 = {code: response.capacitance_at(*load(folder, f"c2_c{code}.txt", "yc2"), 1e6) for code in codes}

    # B1 alone, then each copy at the codes where it differs
    found = {}
    for term in ("real",) + TERMS + MATCH:
        for code, chosen in points.items():
            if not applies(term, code):
                continue
            before = {point: cancel(term, "xdut", yz_f, yz, found["real", point][0])
                      for point, _ in chosen if term in ("cout", "gout")}
            name = f"{term}_c{code}"
            run(folder, name, section_deck(paths, name, b1.copy(term, code, gains), next_input, code, chosen, vdd, before))
            for point, _ in chosen:
                found[term, point] = response.pole(*load(folder, f"{name}_{point}.txt", "gain"))

    # whole filter with each B1 copy, at the top of the range and the 40 MHz setting
    settings = {"top": (0, vdd, "c0_vdd", [("log", FILTER_SWEEP), ("lin", STEP_SWEEP)]),
                "set40": (code40, vc40, "set40", [("log", DELAY_SWEEP)])}
    for setting, (code, vc, point, sweeps) in settings.items():
        for term in TERMS:
            if not applies(term, code):
                continue
            before = cancel(term, f"xdut.{b1_instance.lower()}", yz_f, yz, found["real", point][0])
            name = f"filter_{term}_{setting}"
            run(folder, name, copy_filter_deck(paths, name, b1.copy(term, code, gains), top, code, vc, vdd, sweeps, before))

    # section figures
    lines = [f"set40_code = {code40}", f"set40_vc_v = {vc40:.6g}", f"k_lf = {gain[0].real:.6g}",
             f"rin_lf_ohm = {zx[0].real:.6g}"]
    lines += [f"c2_c{code}_pf = {c2[code] * 1e12:.6g}" for code in codes]
    for code, chosen in points.items():
        sigma = {bank: mismatch / (b1.net_value(bank) + MIM_DW_UM) / math.sqrt(b1.units(code)) for bank in ("c1", "c2")}
        for point, vc in chosen:
            fp, qp = found["real", point]
            edge = response.edge(*load(folder, f"filter_real_{point}_log.txt", "out"))
            cout = response.capacitance_at(yz_f, yz, fp)
            lines += [f"{point}_vc_v = {vc:.6g}", f"{point}_fp_mhz = {fp / 1e6:.6g}", f"{point}_qp = {qp:.6g}",
                      f"{point}_edge_mhz = {edge / 1e6:.6g}", f"{point}_fp_edge = {fp / edge:.6g}",
                      f"{point}_phase_deg = {response.lag_deg(gain_f, gain, fp):.6g}",
                      f"{point}_rin_ohm = {response.real_at(zx_f, zx, fp):.6g}",
                      f"{point}_cout_ff = {cout * 1e15:.6g}", f"{point}_cout_c2_pct = {100 * cout / c2[code]:.6g}",
                      f"{point}_rout_kohm = {1e-3 / response.real_at(yz_f, yz, fp):.6g}"]
            for term in TERMS:
                if (term, point) in found:
                    other_fp, other_qp = found[term, point]
                    lines += [f"{point}_{term}_fp_pct = {percent(fp, other_fp):.6g}",
                              f"{point}_{term}_qp_pct = {percent(qp, other_qp):.6g}"]

            # Each of the four banks (C1 and C2, both halves) has the kit's sigma on its own.
            spread = [0.0, 0.0]
            for bank in ("c1", "c2"):
                stepped = found[f"match_{bank}", point]
                for k, value in enumerate((fp, qp)):
                    spread[k] += 2 * (percent(stepped[k], value) / 100 / CAP_STEP * sigma[bank]) ** 2
            lines += [f"{point}_sigma_c1_pct = {100 * sigma['c1']:.6g}", f"{point}_sigma_c2_pct = {100 * sigma['c2']:.6g}",
                      f"{point}_match_fp_pct = {100 * math.sqrt(spread[0]):.6g}",
                      f"{point}_match_qp_pct = {100 * math.sqrt(spread[1]):.6g}"]

    # filter figures, with the change that each term of B1 makes
    for setting, (code, _, _, _) in settings.items():
        real = filter_figures(folder, "real", setting)
        lines += [f"filter_{setting}_{key} = {value:.6g}" for key, value in real.items()]
        for term in TERMS:
            if applies(term, code):
                other = filter_figures(folder, term, setting)
                for key, value in real.items():
                    label, change = CHANGES[key]
                    lines.append(f"filter_{setting}_{term}_{label} = {change(value, other[key]):.6g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="cells, default $SIGNOFF_NETLIST")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models, default $SIGNOFF_HEADER")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"), help="supply (V), default $SIGNOFF_VDD")
    options = parser.parse_args(argv)
    missing = [name for name in ("netlist", "header", "dir", "vdd") if not getattr(options, name)]
    if missing:
        print(f"b1_terms: error: no {', '.join(missing)} given, and the SIGNOFF_ variables are not set", file=sys.stderr)
        return 2
    paths = {name: os.path.abspath(getattr(options, name)) for name in ("netlist", "header", "dir")}
    try:
        lines = measure(paths, float(options.vdd))
    except (BudgetError, b1_copies.CopyError, response.ResponseError, OSError, ValueError) as error:
        print(f"b1_terms: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
