#!/usr/bin/env python3
"""Brivel real-number model bench"""

import argparse
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import eye
import model_fit
import ngspice_run
import noise_groups
import response
from model_fit import FitError

BENCHES = os.path.join(ROOT, "benches")
MODEL = os.path.join(ROOT, "model")

STAGES = ("vi", "s1", "b1", "b2", "b3", "buf")
SECTIONS = ("s1", "b1", "b2", "b3")
CELLS = {"vi": "brivel_vi", "s1": "brivel_s1", "b1": "brivel_bq1", "b2": "brivel_bq2", "b3": "brivel_bq3",
         "buf": "brivel_buf"}
ORDER = {"vi": 1, "s1": 1, "b1": 2, "b2": 2, "b3": 2, "buf": 1}
CODES = range(8)
VC_LOW = 1.0
VC_STEP = 0.1

# settings in MHz; the first and last also take the transistors' noise
SETTINGS = (25, 30, 35, 40, 45, 50)
NOISE_SETTINGS = (25, 50)
# settings of the sections' static curves; the V-I converter and the buffer take the middle one
CURVE_SETTINGS = (25, 40, 50)
CURVE_MIDDLE = 40
EYE_SETTINGS = {25: 62.5e6, 40: 100e6, 50: 125e6}
# the trim's output step is read at this setting, at both ends of the code and the middle
TRIM_SETTING = 40
TRIM_CODES = (0, 64, 127)
TRIM_FIGURES = tuple(f"trim{code}_mv" for code in TRIM_CODES)
OFFSET_NODES = "outp outn xdut.i5p xdut.i5n xdut.va"

SECTION_SWEEP = "ac dec 40 100k 2g"
# KLU solves the whole filter about twice as fast as Sparse. Most responses agree to parts
# in 1e8, but where a weakly held node (the switch node of an open capacitor unit) settles
# elsewhere a section's response can move by a few percent (B3 at ff_hot). The noise
# settings go back to Sparse.
SOLVER_OPTIONS = ".option klu"
GAIN_SWEEP = "dec 50 10k 1g"
NOISE_START = 10e3
# the whole filter's noise by device, one density for every device and part
SPECTRA_SWEEP = "dec 50 10k"
# Device densities must add up in power to the total within this share.
SPECTRA_TOLERANCE = 1e-3
# blocks of the whole filter's .noise, by the model's stage names
# The trim's current enters at the buffer's input and leaves through its loads alone, so
# its noise goes with the buffer's.
NOISE_BLOCKS = {"vi": "vi", "s1": "s1", "b1": "b1", "b2": "b2", "b3": "b3", "buffer": "buf", "trim": "buf",
                "bias": "bias", "other": "other"}
# Bias noise below this share of the output noise (%) is left out, since the differential
# outputs of a balanced netlist carry next to none and its shape cannot be fitted.
BIAS_NEGLIGIBLE_PCT = 0.01
# points where the model adds noise: S1 to B3 at their inputs, the buffer at its output
ENTRIES = ("s1", "b1", "b2", "b3", "buf")
# quasi-static transfer: a fast step to the lowest drive, then a slow ramp to the highest
RAMP_START = 0.2e-6
RAMP_TIME = 2e-6
RAMP_STEP = 1e-9
RAMP_CURRENT = 600e-6
RAMP_VI_V = 1.6

# model runs
STEP = 20e-12
TONE_HZ = 5e6
NOMINAL_VPPD = 0.4
IMPULSE_AREA = 1e-12
IMPULSE_STEPS = 1 << 17
THD_TARGET_DB = -40.0
LEVEL_SEARCH = 14
LEVEL_RANGE_VPPD = (0.1, 6.4)
THD_LEVELS_VPPD = (0.1, 0.2, 0.4, 0.8, 1.2, 1.6, 2.4, 3.2)
SNR_RECORD = 100e-6
SNR_START_HZ = 10e3
SETTLE = 2e-6
EYE_PATTERNS = 40
SEED = 1


class BenchError(Exception):
    pass


def say(text):
    print(f"model: {text}", flush=True)


# Decks

def code_lines(code, vdd):
    return [f"alter @vrange{k}[dc] = {vdd if code >> k & 1 else 0}" for k in range(3)]


def block_line(stage, name, inputs, outputs):
    cell = CELLS[stage]
    if stage == "vi":
        return f"{name} vdd 0 {inputs} {outputs} vbn vbnc vbp vbpc va {cell}"
    if stage == "buf":
        # The buffer's sinks take the trim's common-mode share, so the trim comes with it,
        # at the mid code (64) as in the whole filter's benches.
        return (f"{name} vdd 0 {inputs} {outputs} vbn vbnc vbp vbpc va {cell}\n"
                f"{name}trim vdd 0 {inputs} vbnc 0 0 0 0 0 0 vdd brivel_trim")
    return f"{name} vdd 0 {inputs} {outputs} vc vbn vbnc vbp vbpc va vtb range0 range1 range2 {cell}"


def load_lines(stage):
    """The next stage and its own load, from the output nodes xp and xn on."""
    following = STAGES[STAGES.index(stage) + 1]
    lines = [block_line(following, "Xnext", "xp xn", "lp ln")]
    if following == "buf":
        return lines + ["Clp lp 0 200f", "Cln ln 0 200f"]
    after = STAGES[STAGES.index(following) + 1]
    if after == "buf":
        return lines + [block_line("buf", "Xend", "lp ln", "ep en"), "Cep ep 0 200f", "Cen en 0 200f"]
    return lines + ["Xend vdd 0 lp ln ezp ezn vbn vbnc vbp vbpc va brivel_amp wo=36.6",
                    "Rezp ezp hold 1k", "Rezn ezn hold 1k"]


def stage_deck(paths, stage, title, body):
    lines = [title, "", f".include {paths['header']}", f".include {paths['netlist']}", SOLVER_OPTIONS,
             ".param vicm=0.45", "Vdd vdd 0 {vdd}", "Ibias 0 ibias dc 50u", "Vvc vcs 0 dc 1.35", "Rvc vcs vc 1k"]
    for k in range(3):
        lines += [f"Vrange{k} range{k}s 0 dc 0", f"Rrange{k} range{k}s range{k} 1k"]
    lines += ["Xbias vdd 0 ibias vbn vbnc vbp vbpc va vtb brivel_bias", "Ehold hold 0 va 0 1"]

    # drive: the pins' source for the V-I converter, a floating current for the others
    if stage == "vi":
        lines += [drive_source(stage), "Vcm cm 0 {vicm}", "Esp sp cm d 0 0.5", "Esn sn cm d 0 -0.5",
                  "Rsp sp ip 100", "Rsn sn in 100"]
    else:
        lines += [drive_source(stage)]

    # the stage, its output sense and its load
    if stage == "buf":
        lines += [block_line(stage, "Xdut", "ip in", "op on"), "Clp op 0 200f", "Cln on 0 200f",
                  "Bout no 0 v = v(op) - v(on)"]
    else:
        lines += [block_line(stage, "Xdut", "ip in", "op on"), "Vsensep op xp 0", "Vsensen on xn 0",
                  "Bout no 0 v = i(vsensep) - i(vsensen)"]
        lines += load_lines(stage)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option noinit", "save no"] + body
    return "\n".join(lines + [".endc", ".end", ""])


def drive_source(stage):
    """A unit AC drive for the responses and gains, and a ramp for the transfers; both sit at 0
    in every operating point."""
    top = RAMP_VI_V if stage == "vi" else RAMP_CURRENT
    name, unit = ("Vd d 0", 1) if stage == "vi" else ("Idrv in ip", 0.5)
    return f"{name} dc 0 ac {unit} pwl(0 0 {RAMP_START:g} {-top:g} {RAMP_START + RAMP_TIME:g} {top:g})"


def ac_body(stage, grid, vdd):
    body = []
    for code in CODES:
        body += code_lines(code, vdd)
        for index, vc in enumerate(grid):
            body += [f"alter @vvc[dc] = {vc:.6g}", SECTION_SWEEP, "let gain = v(no)",
                     f"wrdata ac_{stage}_c{code}_v{index}.txt gain", "destroy $curplot"]
    return body


def fixed_ac_body(stage, code, vc, vdd):
    return code_lines(code, vdd) + [
        f"alter @vvc[dc] = {vc:.6g}", SECTION_SWEEP, "let gain = v(no)", f"wrdata ac_{stage}.txt gain",
        "destroy $curplot"]


def ramp_body(name, code, vc, vdd):
    """A slow rising ramp of the drive, for the quasi-static transfer."""
    return code_lines(code, vdd) + [
        f"alter @vvc[dc] = {vc:.6g}", f"tran {RAMP_STEP:g} {RAMP_START + RAMP_TIME:g} 0 {RAMP_STEP:g}",
        "let out = v(no)", f"wrdata {name}.txt out", "destroy $curplot"]


def ramp_level(stage, moment):
    """The differential drive of the ramp at each moment, V for the V-I converter, A for the others."""
    top = RAMP_VI_V if stage == "vi" else 2 * RAMP_CURRENT
    return np.interp(moment, [0, RAMP_START, RAMP_START + RAMP_TIME], [0, -top, top])


def gain_body(stage, points, vdd):
    body = []
    for tag, code, vc, _ in points:
        body += code_lines(code, vdd) + [
            f"alter @vvc[dc] = {vc:.6g}", f"ac {GAIN_SWEEP}", "let gain = v(no)",
            f"wrdata gain_{stage}_{tag}.txt gain", "destroy $curplot"]
    return body


def stage_body(stage, grid, settings, noise_points, vdd):
    """Every analysis of one stage: its responses, its transfers and, where the model adds
    noise, its gains at the noise settings."""
    if stage in SECTIONS:
        body = ac_body(stage, grid, vdd)
    else:
        middle = settings[CURVE_MIDDLE]
        body = fixed_ac_body(stage, int(middle["trim_code"]), middle["trim_vc_v"], vdd)
    for name, setting in ramp_runs():
        if name == stage:
            figures = settings[setting]
            body += ramp_body(f"ramp_{stage}_{setting}", int(figures["trim_code"]), figures["trim_vc_v"], vdd)
    if stage in ENTRIES:
        body += gain_body(stage, noise_points, vdd)
    return body


def filter_deck(paths):
    lines = ["Brivel at the model's settings", "", f".include {paths['header']}", f".include {paths['netlist']}",
             SOLVER_OPTIONS, "Vsp sp 0 dc {vicm} ac 0.5", "Vsn sn 0 dc {vicm} ac 0.5 180",
             f".include {os.path.join(BENCHES, 'filter.inc')}", ".control", f"save {OFFSET_NODES}"]
    for setting in SETTINGS:
        lines += ["setplot const", f"echo \"model_setting = {setting}\"", f"let target = {setting}e6"]

        # Switch to Sparse for the noise settings, since ngspice's .noise refuses KLU. The
        # summary argument 1 gives every device's density in the spectral plot, the one
        # before the integrated plot that the analysis leaves current.
        if setting in NOISE_SETTINGS:
            lines += ["option sparse", f".include {os.path.join(BENCHES, 'snr.inc')}", "setplot const",
                      "if trim_found", "let spectra_stop = 2 * trim_edge", "save all",
                      f"noise v(outp,outn) vsp {SPECTRA_SWEEP} $&spectra_stop 1", "setplot previous",
                      "set filetype=binary", f"write spectra{setting}.raw", "destroy $curplot", "end",
                      "setplot const", "option klu"]
        else:
            lines += [f".include {os.path.join(BENCHES, 'trim.inc')}", "setplot const"]
        lines += [f"save {OFFSET_NODES}"]

        # output offset at both ends of the trim code and at its middle, for the trim step
        if setting == TRIM_SETTING:
            lines += ["if trim_found"]
            for code in TRIM_CODES:
                lines += [f"let offset_code = {code}", f".include {os.path.join(BENCHES, 'offset_code.inc')}",
                          f".include {os.path.join(BENCHES, 'offset_read.inc')}", "if offset_read_ok",
                          f"echo \"trim{code}_mv = $&offset_read_mv\"", "end"]
            lines += ["let offset_code = 64", f".include {os.path.join(BENCHES, 'offset_code.inc')}", "end",
                      "setplot const"]
    return "\n".join(lines + [".endc", ".end", ""])


def run(folder, name, text):
    try:
        return ngspice_run.run(folder, name, text, say)
    except ngspice_run.SpiceError as error:
        raise BenchError(str(error))


# Reading

def read_real(path, name):
    """Scale and one real vector of a wrdata file (wr_singlescale, wr_vecnames)."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 2 or len(lines[0]) != 2 or lines[0][1] != name:
        raise BenchError(f"{path} is not a wrdata file of the real vector {name}")
    try:
        table = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise BenchError(f"{path} holds a word that is not a number")
    if table.ndim != 2 or table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds a line that is not two finite numbers")
    return table[:, 0], table[:, 1]


def read_complex(path, name):
    try:
        return response.vector(response.read_response(path), name, path)
    except response.ResponseError as error:
        raise BenchError(str(error))


def read_spectra(path):
    """Frequency and every density (V/sqrt(Hz)) of a binary raw file of real vectors."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    marker = data.find(b"\nBinary:\n")
    if marker < 0:
        raise BenchError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    listing = False
    for line in header:
        if listing:
            words = line.split()
            if len(words) < 2 or words[0] != str(len(names)):
                raise BenchError(f"{path}: '{line.strip()}' is not variable {len(names)}")
            names.append(words[1])
            continue
        key, colon, value = line.partition(":")
        if key.strip() == "Variables":
            listing = True
        elif colon:
            fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real" or "Noise Spectral Density" not in fields.get("Plotname", ""):
        raise BenchError(f"{path} is not a real noise spectral density plot")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path} has no counts of variables and points")
    if len(names) != count or not names or names[0] != "frequency":
        raise BenchError(f"{path} lists {len(names)} of its {count} variables, or not frequency first")
    values = np.frombuffer(data[marker + len("\nBinary:\n"):], dtype="<f8")
    if values.size != count * points:
        raise BenchError(f"{path} holds {values.size} values, not {count} times {points}")
    table = values.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds a value that is not finite")
    return table[:, 0], {name: table[:, index] for index, name in enumerate(names) if index}


def block_spectra(vectors, path):
    """Output power density (V^2/Hz) of every block, from the densities of the devices."""
    if "onoise_spectrum" not in vectors:
        raise BenchError(f"{path} holds no onoise_spectrum")
    # ngspice names a BSIM4 device's density onoise.m.<path> and a resistor's onoise_r.<path>
    names = {name[len("onoise") + 1:]: name for name in vectors
             if re.match(r"onoise[._]", name) and name != "onoise_spectrum"}
    blocks = {}
    for name, vector in names.items():
        device, part = noise_groups._split(name, names)
        if part is not None:
            continue
        block, _ = noise_groups.classify(noise_groups.instance(device))
        stage = NOISE_BLOCKS[block]
        blocks[stage] = blocks.get(stage, 0.0) + vectors[vector] ** 2
    total = vectors["onoise_spectrum"] ** 2
    if not blocks or np.any(np.abs(sum(blocks.values()) / total - 1) > SPECTRA_TOLERANCE):
        raise BenchError(f"{path}: the devices' densities do not add up to onoise_spectrum")
    return blocks


def settings_from(log):
    """Code, vc and edge of every setting from the filter deck's log, with the snr.inc
    figures where it printed them."""
    found = {}
    current = None
    for line in log.splitlines():
        match = re.match(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        name, value = match.groups()
        if name == "model_setting":
            current = int(float(value))
            found[current] = {}
        elif current is not None and name in ("trim_code", "trim_vc_v", "trim_edge_mhz", "gain_5m_db",
                                              "noise_uv", "snr_db") + TRIM_FIGURES:
            try:
                found[current][name] = float(value)
            except ValueError:
                raise BenchError(f"the filter deck printed {name} = {value}, which is not a number")
    for setting in SETTINGS:
        figures = found.get(setting, {})
        missing = [name for name in ("trim_code", "trim_vc_v", "trim_edge_mhz") if name not in figures]
        if missing:
            raise BenchError(f"the trim search printed no {', '.join(missing)} at the {setting} MHz setting")
        if setting in NOISE_SETTINGS and not {"snr_db", "noise_uv"} <= set(figures):
            raise BenchError(f"the transistors' SNR or noise is missing at the {setting} MHz setting")
        if setting == TRIM_SETTING and not set(TRIM_FIGURES) <= set(figures):
            raise BenchError(f"the output offset at trim codes {TRIM_CODES} is missing at the {setting} MHz setting")
    return found


def trim_step(figures):
    """Output step of one trim code (V), from the offsets at both ends of the code."""
    low, high = figures["trim0_mv"], figures[f"trim{TRIM_CODES[-1]}_mv"]
    step = 1e-3 * (high - low) / TRIM_CODES[-1]
    if not step > 0:
        raise BenchError(f"the output offset does not rise from trim code 0 ({low} mV) to "
                         f"{TRIM_CODES[-1]} ({high} mV)")
    return step


# Fits

def fit_sections(folder, grid):
    """fp, qp and gain of every section at every code and vc; None where no fit holds."""
    tables = {}
    for stage in SECTIONS:
        for code in CODES:
            for index, vc in enumerate(grid):
                frequency, value = read_complex(os.path.join(folder, f"ac_{stage}_c{code}_v{index}.txt"), "gain")
                try:
                    tables[stage, code, index] = model_fit.section(frequency, value, ORDER[stage])
                except FitError:
                    tables[stage, code, index] = None
    return tables


def first_valid(tables, grid):
    """Per section and code, the first vc index from which every fit holds up to vdd."""
    first = {}
    for stage in SECTIONS:
        for code in CODES:
            valid = [tables[stage, code, index] is not None for index in range(len(grid))]
            if not valid[-1]:
                raise BenchError(f"{stage} at code {code} has no fit at vc = vdd")
            index = len(grid) - 1
            while index > 0 and valid[index - 1]:
                index -= 1
            if len(grid) - index < 3:
                raise BenchError(f"{stage} at code {code} fits at fewer than three vc points")
            first[stage, code] = index
    return first


def ramp_runs():
    """Stage and setting of every ramp: the sections at each curve setting, the others at the middle."""
    return [(stage, setting) for stage in STAGES
            for setting in (CURVE_SETTINGS if stage in SECTIONS else (CURVE_MIDDLE,))]


def fit_clips(folder):
    """Gain, clipping level and curvature of every stage and setting from the rising part of
    its ramp, by (stage, setting)."""
    clips = {}
    for stage, setting in ramp_runs():
        moment, value = read_real(os.path.join(folder, f"ramp_{stage}_{setting}.txt"), "out")
        rising = moment > RAMP_START + 10 * RAMP_STEP
        try:
            clips[stage, setting] = model_fit.clip(ramp_level(stage, moment[rising]), value[rising])
        except FitError as error:
            raise BenchError(f"{stage} transfer at the {setting} MHz setting: {error}")
    return clips


def power_transfers(folder, tag, frequency):
    """Power transfer to the output from each point where the model adds noise, the product
    of the stage benches' gains from that point on, at the given frequencies."""
    gains = {}
    for stage in ENTRIES:
        gain_f, gain = read_complex(os.path.join(folder, f"gain_{stage}_{tag}.txt"), "gain")
        if frequency[0] < gain_f[0] * (1 - 1e-9) or frequency[-1] > gain_f[-1] * (1 + 1e-9):
            raise BenchError(f"the gain sweep of {stage} does not span the noise sweep")
        gains[stage] = np.exp(np.interp(np.log(frequency), np.log(gain_f), np.log(np.abs(gain) ** 2)))
    transfers = {"buf": np.ones_like(frequency)}
    following = gains["buf"]
    for stage in reversed(SECTIONS):
        following = gains[stage] * following
        transfers[stage] = following
    return transfers


def fit_noise(folder, points):
    """White and flicker parts of each stage's noise at each noise setting, from the whole
    filter's .noise by device, referred to the point where the model adds it: the input of
    S1 to B3, the output current of the V-I converter and the output voltage of the buffer.

    Returns the parts by (stage, tag), and the shares of the output noise and the entry
    of the bias generator by tag."""
    noise = {}
    bias = {}
    for tag, _, _, edge in points:
        path = os.path.join(folder, f"spectra{tag}.raw")
        frequency, vectors = read_spectra(path)
        blocks = block_spectra(vectors, path)
        transfers = power_transfers(folder, tag, frequency)
        stop = 2 * edge
        densities = {stage: blocks.get(stage, np.zeros_like(frequency)) for stage in STAGES}

        # the pins' sources and any other top-level device go with the V-I converter
        densities["vi"] = densities["vi"] + blocks.get("other", 0.0)

        # The bias generator feeds every stage; its noise goes in once, at the point whose
        # transfer best matches its shape.
        total = model_fit.output_power(frequency, vectors["onoise_spectrum"] ** 2, NOISE_START, stop)
        share = 0.0
        entry = None
        if "bias" in blocks:
            share = 100 * model_fit.output_power(frequency, blocks["bias"], NOISE_START, stop) / total
        if share > BIAS_NEGLIGIBLE_PCT:
            try:
                entry = ENTRIES[model_fit.entry(frequency, blocks["bias"], [transfers[name] for name in ENTRIES],
                                                stop)]
            except FitError as error:
                raise BenchError(f"bias noise at the {tag} MHz setting: {error}")
            densities[entry] = densities[entry] + blocks["bias"]
        bias[tag] = (share, entry)

        for stage in STAGES:
            transfer = transfers["s1" if stage == "vi" else stage]
            try:
                noise[stage, tag] = model_fit.referred_noise(frequency, densities[stage], transfer, NOISE_START, stop)
            except FitError as error:
                raise BenchError(f"{stage} noise at the {tag} MHz setting: {error}")
    return noise, bias


# Parameters

def sv_real(value):
    return f"{value:.9e}"


def sv_array(values):
    if isinstance(values, (list, tuple)):
        return "'{" + ", ".join(sv_array(value) for value in values) + "}"
    return sv_real(values)


def position(tables, first, grid, code, vc):
    """Mean log fp of the sections at a code and vc, linear between the fitted points; the
    model reads the same position by its spline."""
    total = 0.0
    for stage in SECTIONS:
        start = first[stage, code]
        fps = [tables[stage, code, max(index, start)][1] for index in range(len(grid))]
        total += math.log(np.interp(vc, grid, fps))
    return total / len(SECTIONS)


def anchor_lines(name, anchors, tables, first, grid):
    """Code and vc of each anchor setting, which must rise along the tuning range."""
    places = [position(tables, first, grid, code, vc) for _, code, vc in anchors]
    if any(later <= earlier for earlier, later in zip(places, places[1:])):
        raise BenchError(f"the {name.lower()} settings {', '.join(str(s) for s, _, _ in anchors)} MHz do not rise "
                         "in the sections' fp")
    return [f"localparam int {name}_ANCHORS = {len(anchors)};",
            f"localparam int {name}_CODE [0:{len(anchors) - 1}] = '{{" + ", ".join(str(code) for _, code, _ in anchors)
            + "};",
            f"localparam real {name}_VC [0:{len(anchors) - 1}] = {sv_array([vc for _, _, vc in anchors])};"]


def write_parameters(path, corner, grid, tables, first, clips, linear, noise, anchors, step):
    lines = [f"// Brivel model parameters at {corner}, written by scripts/model_bench.py", "",
             f"localparam real STEP = {sv_real(STEP)};",
             f"localparam int VC_COUNT = {len(grid)};",
             f"localparam real VC_GRID [0:VC_COUNT-1] = {sv_array(list(grid))};",
             f"localparam real TRIM_STEP = {sv_real(step)};", ""]

    # section tables, filled below the first valid point with that point
    for name, part in (("FP", 1), ("QP", 2), ("GAIN", 0), ("ZERO", 3)):
        table = []
        for stage in SECTIONS:
            rows = []
            for code in CODES:
                start = first[stage, code]
                row = []
                for index in range(len(grid)):
                    fit = tables[stage, code, max(index, start)]
                    value = fit[part]
                    row.append(1.0 if value is None else value)
                rows.append(row)
            table.append(rows)
        lines.append(f"localparam real SECTION_{name} [0:3][0:7][0:VC_COUNT-1] = {sv_array(table)};")
    starts = [[first[stage, code] for code in CODES] for stage in SECTIONS]
    lines.append("localparam int SECTION_FIRST [0:3][0:7] = '{" +
                 ", ".join("'{" + ", ".join(str(v) for v in row) + "}" for row in starts) + "};")
    lines.append("")

    # static curves of the sections at each curve setting
    curves = [(setting, code, vc) for setting, code, vc in anchors if setting in CURVE_SETTINGS]
    lines += anchor_lines("CURVE", curves, tables, first, grid)
    for name, part in (("CLIP", 1), ("C2", 2), ("C3", 3)):
        table = [[clips[stage, setting][part] for stage in SECTIONS] for setting, _, _ in curves]
        lines.append(f"localparam real SECTION_{name} [0:{len(curves) - 1}][0:3] = {sv_array(table)};")
    lines.append("")

    # V-I converter and buffer
    for stage, prefix in (("vi", "VI"), ("buf", "BUF")):
        gain, fp, _, zero = linear[stage]
        _, level_clip, c2, c3 = clips[stage, CURVE_MIDDLE]
        lines += [f"localparam real {prefix}_GAIN = {sv_real(gain)};", f"localparam real {prefix}_FP = {sv_real(fp)};",
                  f"localparam real {prefix}_ZERO = {sv_real(zero)};",
                  f"localparam real {prefix}_CLIP = {sv_real(level_clip)};", f"localparam real {prefix}_C2 = {sv_real(c2)};",
                  f"localparam real {prefix}_C3 = {sv_real(c3)};"]
    lines.append("")

    # noise, V-I to buffer, at each noise setting
    points = [(setting, code, vc) for setting, code, vc in anchors if setting in NOISE_SETTINGS]
    lines += anchor_lines("NOISE", points, tables, first, grid)
    for name, part in (("WHITE", 0), ("FLICKER", 1)):
        table = [[noise[stage, str(setting)][part] for stage in STAGES] for setting, _, _ in points]
        lines.append(f"localparam real NOISE_{name} [0:{len(points) - 1}][0:5] = {sv_array(table)};")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def build(folder):
    """Verilate the model with the parameters in folder; returns the executable."""
    work = os.path.join(folder, "obj_dir")
    command = ["verilator", "-O2", "--cc", "--exe", "--build", "--build-jobs", "1", "-Wall", "-Wno-DECLFILENAME",
               "-Wno-UNUSEDPARAM", "-Wno-BLKSEQ", "-Wno-UNUSEDSIGNAL", "-MAKEFLAGS", "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2", "-CFLAGS", "-O2",
               f"-I{folder}", "--Mdir", work, "-o", "brivel_model", "--top-module", "brivel",
               os.path.join(MODEL, "brivel.sv"), os.path.join(MODEL, "harness.cpp")]
    say("building the model with Verilator")
    log = os.path.join(folder, "build.log")
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    executable = os.path.join(work, "brivel_model")
    if done.returncode != 0 or not os.path.isfile(executable):
        raise BenchError(f"the Verilator build failed; see {log}")
    return executable


# Model runs

class Model:
    def __init__(self, executable, folder):
        self.executable = executable
        self.folder = folder
        self.steps = 0
        self.seconds = 0.0

    def record(self, name, code, vc, stimulus, duration, settle=0.0, decimate=1, amplitude=0.0, frequency=0.0,
               noise=False, seed=SEED, trim=64, offset=0.0):
        path = os.path.join(self.folder, f"{name}.bin")
        command = [self.executable, "--code", str(code), "--vc", f"{vc:.9g}", "--stimulus", stimulus,
                   "--trim", str(trim), "--offset", f"{offset:.9g}",
                   "--amplitude", f"{amplitude:.9g}", "--frequency", f"{frequency:.9g}",
                   "--duration", f"{duration:.9g}", "--settle", f"{settle:.9g}", "--decimate", str(decimate),
                   "--noise", "1" if noise else "0", "--seed", str(seed), "--out", path]
        started = time.perf_counter()
        done = subprocess.run(command, capture_output=True, text=True)
        self.seconds += time.perf_counter() - started
        if done.returncode != 0:
            raise BenchError(f"the model failed on {name}: {done.stderr.strip() or done.stdout.strip()}")
        samples = np.fromfile(path, dtype=np.float64)
        os.remove(path)
        expected = int(round(duration / STEP)) // decimate
        if samples.size != expected:
            raise BenchError(f"the model wrote {samples.size} samples for {name}, not {expected}")
        if not np.all(np.isfinite(samples)):
            raise BenchError(f"the model's record {name} holds a value that is not finite")
        self.steps += int(round((duration + settle) / STEP))
        return samples

    def level(self, code, vc, trim, offset):
        """Settled output with no input, at a trim code and an offset at the mid code."""
        samples = self.record("level", code, vc, "none", 100e-9, settle=SETTLE, trim=trim, offset=offset)
        return float(np.mean(samples))

    def edge(self, code, vc):
        samples = self.record("impulse", code, vc, "impulse", IMPULSE_STEPS * STEP, amplitude=IMPULSE_AREA)
        frequency, value = model_fit.impulse_response(samples, STEP, IMPULSE_AREA)
        band = frequency <= 1e9
        try:
            return model_fit.edge(frequency[band], value[band]), abs(value[0])
        except FitError as error:
            raise BenchError(f"model edge at code {code}, vc = {vc:.4g} V: {error}")

    def thd(self, code, vc, vppd):
        period = 1 / TONE_HZ
        samples = self.record("tone", code, vc, "tone", 4 * period, settle=1e-6, amplitude=vppd / 2,
                              frequency=TONE_HZ)
        try:
            amplitudes = model_fit.tone(samples, STEP, TONE_HZ)
            return model_fit.thd_db(amplitudes), amplitudes[0]
        except FitError as error:
            raise BenchError(f"model THD at code {code}, vc = {vc:.4g} V: {error}")

    def level_at_thd(self, code, vc):
        """Input (Vppd) at which the THD reaches THD_TARGET_DB, bisected in log level."""
        low, high = LEVEL_RANGE_VPPD
        if self.thd(code, vc, high)[0] < THD_TARGET_DB:
            raise BenchError(f"the THD stays below {THD_TARGET_DB:g} dB up to {high:g} Vppd at code {code}, "
                             f"vc = {vc:.4g} V")
        if self.thd(code, vc, low)[0] > THD_TARGET_DB:
            raise BenchError(f"the THD is above {THD_TARGET_DB:g} dB at {low:g} Vppd at code {code}, vc = {vc:.4g} V")
        for _ in range(LEVEL_SEARCH):
            middle = math.sqrt(low * high)
            if self.thd(code, vc, middle)[0] < THD_TARGET_DB:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def noise(self, code, vc, vppd, edge, seed=SEED):
        """Tone and noise power of a long record with the model's noise."""
        decimate = 25
        samples = self.record("snr", code, vc, "tone", SNR_RECORD, settle=SETTLE, decimate=decimate,
                              amplitude=vppd / 2, frequency=TONE_HZ, noise=True, seed=seed)
        try:
            return model_fit.tone_and_noise(samples, STEP * decimate, TONE_HZ, SNR_START_HZ, 2 * edge)
        except FitError as error:
            raise BenchError(f"model SNR at code {code}, vc = {vc:.4g} V: {error}")

    def eye(self, code, vc, rate, noise=True, patterns=EYE_PATTERNS, seed=SEED):
        period = 1 / rate
        decimate = 5
        duration = patterns * eye.PATTERN_BITS * period
        samples = self.record("eye", code, vc, "prbs", duration, settle=SETTLE, decimate=decimate,
                              amplitude=NOMINAL_VPPD / 2, frequency=rate, noise=noise, seed=seed)
        moments = SETTLE + STEP * decimate * (1 + np.arange(samples.size))
        try:
            opening, _ = eye.measure(moments, samples, period, moments[0])
        except eye.EyeError as error:
            raise BenchError(f"model eye at {rate / 1e6:g} MBd: {error}")
        return opening, samples, moments


# Bench

def grid_for(vdd):
    count = int(math.floor((vdd - VC_LOW) / VC_STEP + 1e-6)) + 1
    grid = [VC_LOW + VC_STEP * k for k in range(count)]
    if vdd - grid[-1] > 1e-6:
        grid.append(vdd)
    return grid


def check_vc(first, grid, code, vc, setting):
    for stage in SECTIONS:
        if vc < grid[first[stage, code]] - 1e-9:
            raise BenchError(f"the {setting} MHz setting (code {code}, vc = {vc:.4g} V) lies below the fitted range "
                             f"of {stage}, which starts at {grid[first[stage, code]]:.3g} V")


def write_table(path, title, header, rows):
    with open(path, "w") as handle:
        handle.write(f"# {title}\n")
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(row) + "\n")


def measure(paths, corner, vdd):
    folder = paths["dir"]
    started = time.perf_counter()
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    grid = grid_for(vdd)

    # whole filter on transistors at every setting
    log = run(folder, "filter", filter_deck(paths))
    settings = settings_from(log)

    # Run each stage's analyses in one deck, since every run reads the kit's models again.
    noise_points = [(str(setting), int(settings[setting]["trim_code"]), settings[setting]["trim_vc_v"],
                     1e6 * settings[setting]["trim_edge_mhz"]) for setting in NOISE_SETTINGS]
    for stage in STAGES:
        run(folder, f"stage_{stage}", stage_deck(paths, stage, f"{CELLS[stage]} responses, transfers and gains",
                                                 stage_body(stage, grid, settings, noise_points, vdd)))
    simulated = time.perf_counter() - started

    # fits
    say("fitting the sections, static curves and noise")
    tables = fit_sections(folder, grid)
    first = first_valid(tables, grid)
    linear = {}
    for stage in ("vi", "buf"):
        frequency, value = read_complex(os.path.join(folder, f"ac_{stage}.txt"), "gain")
        try:
            linear[stage] = model_fit.section(frequency, value, 1)
        except FitError as error:
            raise BenchError(f"{stage} response: {error}")
    clips = fit_clips(folder)
    noise, bias = fit_noise(folder, noise_points)
    anchors = [(setting, int(settings[setting]["trim_code"]), settings[setting]["trim_vc_v"])
               for setting in sorted(set(CURVE_SETTINGS) | set(NOISE_SETTINGS))]
    step = trim_step(settings[TRIM_SETTING])
    write_parameters(os.path.join(folder, "brivel_params.svh"), corner, grid, tables, first, clips, linear, noise,
                     anchors, step)
    model = Model(build(folder), folder)

    lines = [f"fit_vc_points = {len(grid)}",
             f"vi_gain_ms = {1e3 * linear['vi'][0]:.6g}", f"vi_fp_mhz = {linear['vi'][1] / 1e6:.6g}",
             f"vi_clip_ua = {1e6 * clips['vi', CURVE_MIDDLE][1] * abs(clips['vi', CURVE_MIDDLE][0]):.6g}",
             f"buf_gain_kohm = {linear['buf'][0] / 1e3:.6g}", f"buf_fp_mhz = {linear['buf'][1] / 1e6:.6g}",
             f"buf_clip_v = {clips['buf', CURVE_MIDDLE][1] * abs(clips['buf', CURVE_MIDDLE][0]):.6g}"]

    # the trim at both ends of the code, with the transistors' mid-code offset as the input
    figures = settings[TRIM_SETTING]
    mid = 1e-3 * figures["trim64_mv"]
    trim_errors = []
    for code in (TRIM_CODES[0], TRIM_CODES[-1]):
        level = model.level(int(figures["trim_code"]), figures["trim_vc_v"], code, mid)
        trim_errors.append(1e3 * level - figures[f"trim{code}_mv"])
        lines += [f"trim{code}_transistor_mv = {figures[f'trim{code}_mv']:.6g}",
                  f"trim{code}_model_mv = {1e3 * level:.6g}"]
    lines += [f"trim_step_mv = {1e3 * step:.6g}", f"trim_mid_mv = {1e3 * mid:.6g}",
              f"trim_err_mv = {max(abs(error) for error in trim_errors):.4g}"]
    for stage in SECTIONS:
        middle_clip = clips[stage, CURVE_MIDDLE]
        lines += [f"{stage}_clip_ua = {1e6 * middle_clip[1]:.6g}", f"{stage}_c3_per_ma2 = {1e-6 * middle_clip[3]:.6g}"]
        for setting in CURVE_SETTINGS:
            if setting != CURVE_MIDDLE:
                lines += [f"curve{setting}_{stage}_clip_ua = {1e6 * clips[stage, setting][1]:.6g}",
                          f"curve{setting}_{stage}_c3_per_ma2 = {1e-6 * clips[stage, setting][3]:.6g}"]

    # noise of each stage, the larger of the settings first
    for stage in STAGES:
        name, scale = ("white_nv", 1e9) if stage == "buf" else ("white_pa", 1e12)
        white = max(noise[stage, tag][0] for tag, _, _, _ in noise_points)
        flicker = max(noise[stage, tag][1] for tag, _, _, _ in noise_points)
        lines += [f"{stage}_noise_{name} = {scale * math.sqrt(white):.6g}",
                  f"{stage}_noise_corner_khz = {flicker / white / 1e3:.6g}"]
        for tag, _, _, _ in noise_points:
            white, flicker = noise[stage, tag]
            lines += [f"noise{tag}_{stage}_{name} = {scale * math.sqrt(white):.6g}",
                      f"noise{tag}_{stage}_corner_khz = {flicker / white / 1e3:.6g}"]
    for tag, (share, entry) in bias.items():
        say(f"the bias generator's noise, {share:.3g}% of the output noise at the {tag} MHz setting, "
            + (f"goes in at {entry}" if entry else "is left out"))
        lines.append(f"noise{tag}_bias_pct = {share:.4g}")

    # edge of the model against the transistors
    say("running the model's edges")
    errors = {}
    edge_rows = []
    for setting in SETTINGS:
        figures = settings[setting]
        code, vc = int(figures["trim_code"]), figures["trim_vc_v"]
        check_vc(first, grid, code, vc, setting)
        edge, _ = model.edge(code, vc)
        real = 1e6 * figures["trim_edge_mhz"]
        errors[setting] = 100 * (edge / real - 1)
        edge_rows.append([str(setting), str(code), f"{vc:.5f}", f"{real / 1e6:.4f}", f"{edge / 1e6:.4f}",
                          f"{errors[setting]:.3f}"])
        lines += [f"edge{setting}_code = {code}", f"edge{setting}_vc_v = {vc:.6g}",
                  f"edge{setting}_transistor_mhz = {real / 1e6:.6g}", f"edge{setting}_model_mhz = {edge / 1e6:.6g}",
                  f"edge{setting}_err_pct = {errors[setting]:.4g}"]
    worst_setting, worst_error = model_fit.worst(errors, abs)
    lines += [f"edge_err_pct = {abs(worst_error):.4g}", f"edge_err_setting_mhz = {worst_setting}"]
    write_table(os.path.join(folder, "model_edges.txt"), f"Model edge against the transistors at {corner}",
                ["setting_mhz", "code", "vc_v", "transistor_mhz", "model_mhz", "error_pct"], edge_rows)

    # THD against level, and SNR at 1% THD at every setting
    say("running the model's tones and noise records")
    snrs = {}
    noise_errors = {}
    level_rows = []
    for setting in SETTINGS:
        figures = settings[setting]
        code, vc, edge = int(figures["trim_code"]), figures["trim_vc_v"], 1e6 * figures["trim_edge_mhz"]
        level = model.level_at_thd(code, vc)
        tone_power, noise_power = model.noise(code, vc, level, edge)
        snrs[setting] = model_fit.snr_db(tone_power, noise_power)
        lines += [f"snr{setting}_level_vppd = {level:.4g}", f"snr{setting}_db = {snrs[setting]:.4g}",
                  f"snr{setting}_noise_uv = {1e6 * math.sqrt(noise_power):.4g}"]

        # Below 1% THD the noise of that record stands for every level.
        if setting in NOISE_SETTINGS:
            thd_nominal, fundamental = model.thd(code, vc, NOMINAL_VPPD)
            snr_nominal = model_fit.snr_db(fundamental ** 2 / 2, noise_power)
            noise_errors[setting] = 10 * math.log10(noise_power) - 20 * math.log10(1e-6 * figures["noise_uv"])
            lines += [f"thd{setting}_db = {thd_nominal:.4g}", f"snr{setting}_400mv_db = {snr_nominal:.4g}",
                      f"snr{setting}_transistor_db = {figures['snr_db']:.4g}",
                      f"noise{setting}_transistor_uv = {figures['noise_uv']:.4g}",
                      f"noise{setting}_err_db = {noise_errors[setting]:.4g}"]
            for vppd in THD_LEVELS_VPPD:
                thd, fundamental = model.thd(code, vc, vppd)
                snr = model_fit.snr_db(fundamental ** 2 / 2, noise_power)
                level_rows.append([str(setting), f"{vppd:.3f}", f"{thd:.3f}", f"{snr:.3f}"])
    worst_setting, worst_snr = model_fit.worst(snrs, lambda value: -value)
    lines += [f"snr_db = {worst_snr:.4g}", f"snr_setting_mhz = {worst_setting}"]
    worst_setting, worst_error = model_fit.worst(noise_errors, abs)
    lines += [f"noise_err_db = {abs(worst_error):.4g}", f"noise_err_setting_mhz = {worst_setting}"]
    write_table(os.path.join(folder, "model_levels.txt"), f"Model THD and SNR against input level at {corner}",
                ["setting_mhz", "input_vppd", "thd_db", "snr_db"], level_rows)

    # PRBS7 eyes
    say("running the model's PRBS7 eyes")
    eye_rows = []
    for setting, rate in EYE_SETTINGS.items():
        figures = settings[setting]
        code, vc = int(figures["trim_code"]), figures["trim_vc_v"]
        opening, _, _ = model.eye(code, vc, rate)
        clean, _, _ = model.eye(code, vc, rate, noise=False, patterns=4)
        tag = f"{rate / 1e6:g}".replace(".", "m")
        lines += [f"eye{tag}_pct = {opening:.4g}", f"eye{tag}_clean_pct = {clean:.4g}"]
        eye_rows.append([str(setting), f"{rate / 1e6:g}", str(EYE_PATTERNS), f"{opening:.3f}", f"{clean:.3f}"])
    write_table(os.path.join(folder, "model_eyes.txt"), f"Model PRBS7 eye at {corner}",
                ["setting_mhz", "rate_mbd", "patterns", "eye_pct", "eye_noiseless_pct"], eye_rows)

    # a 2.85 us record of 100 MBd PRBS7 on the model, for its run time
    record_started = time.perf_counter()
    figures = settings[40]
    model.record("func", int(figures["trim_code"]), figures["trim_vc_v"], "prbs", 2.85e-6,
                 amplitude=NOMINAL_VPPD / 2, frequency=100e6, decimate=2)
    lines += [f"func_record_model_s = {time.perf_counter() - record_started:.4g}",
              f"model_steps = {model.steps}", f"model_run_s = {model.seconds:.4g}",
              f"ngspice_s = {simulated:.4g}", f"bench_s = {time.perf_counter() - started:.4g}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="cells, default $SIGNOFF_NETLIST")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models, default $SIGNOFF_HEADER")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"), help="supply (V), default $SIGNOFF_VDD")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="corner, default $SIGNOFF_CORNER")
    options = parser.parse_args(argv)
    missing = [name for name in ("netlist", "header", "dir", "vdd", "corner") if not getattr(options, name)]
    if missing:
        print(f"model: error: no {', '.join(missing)} given, and the SIGNOFF_ variables are not set", file=sys.stderr)
        return 2
    paths = {name: os.path.abspath(getattr(options, name)) for name in ("netlist", "header", "dir")}
    try:
        lines = measure(paths, options.corner, float(options.vdd))
    except (BenchError, FitError, OSError, ValueError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
