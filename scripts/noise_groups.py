#!/usr/bin/env python3
"""Shares of the output noise by device group and by block"""

import argparse
import math
import os
import re
import sys

SETTINGS = ("25", "50")

# Each part of a device's integrated noise, by the device's letter. ngspice joins
# the parts of a BSIM4 device with a dot and those of a resistor with an underscore.
PARTS = {
    "m": {
        "id": "thermal", "rd": "thermal", "rs": "thermal", "rg": "thermal",
        "rbps": "thermal", "rbpd": "thermal", "rbpb": "thermal", "rbsb": "thermal",
        "rbdb": "thermal", "1overf": "flicker", "igs": "shot", "igd": "shot", "igb": "shot",
    },
    "r": {"thermal": "thermal", "1overf": "flicker"},
}
KINDS = ("thermal", "flicker", "shot")

# The kit's own elements inside its device subcircuits, dropped from the instance name.
KIT_INNER = re.compile(r"msky130_fd_pr__\w+|rbody|rhead")

BLOCKS = {"xvi": "vi", "xs1": "s1", "xb1": "b1", "xb2": "b2", "xb3": "b3",
          "xbuf": "buffer", "xtrim": "trim", "xbias": "bias"}
BLOCK_ORDER = ("vi", "s1", "b1", "b2", "b3", "buffer", "trim", "bias", "other")
# blocks that are one group each
WHOLE_BLOCKS = ("buffer", "trim", "bias")

# devices of the current amplifier (brivel_amp), by role
AMPLIFIER = (
    ("cg_input", r"xmcg[pn]"),
    ("input_sink", r"xmsk[pn]|xrsk[pn]"),
    ("pmos_diode", r"xmpd[pn]"),
    ("pmos_output", r"xmo[12][pn]"),
    ("pmos_cascode", r"xmc[12][pn]"),
    ("nmos_cascode", r"xmnk[pn]"),
    ("nmos_mirror", r"xmn[io][pn]"),
    ("mirror_degeneration", r"xrn[io][pn]"),
)
AMPLIFIER_GROUPS = tuple(group for group, _ in AMPLIFIER)
# range switches anywhere in a section, once the amplifier's input sinks (XMsk) are taken
RANGE_SWITCH = r"xms\w*"
# devices of the networks (brivel_sk, the S1 section) and of the V-I converter
NETWORK = (("triode", r"xr[12][pn]"), ("z_path", r"xrz[pn]"))
VI_INPUT = r"xr[pn]"
GROUPS = AMPLIFIER_GROUPS + ("triode", "z_path", "vi_input", "range_switch", "buffer",
                             "trim", "bias", "other")

# Parts of a device and devices of the total must add up in power to this share.
SUM_TOLERANCE = 1e-4


class NoiseError(Exception):
    pass


def read_raw(path):
    """The vectors of a one-point ascii raw file, as a dict of name to value."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise NoiseError(f"{path} is not text")
    if not any(line.strip() for line in lines):
        raise NoiseError(f"{path} is empty")

    # header up to the variable list
    header = {}
    number = 0
    for number, line in enumerate(lines, start=1):
        if line.strip() == "Variables:":
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise NoiseError(f"{path}: line {number} is not a header line: {line.strip()}")
        header[key.strip()] = value.strip()
    else:
        raise NoiseError(f"{path} has no variable list")
    if header.get("Plotname") != "Integrated Noise":
        raise NoiseError(f"{path} is not an integrated noise plot "
                         f"(plot name {header.get('Plotname', 'missing')})")
    if header.get("Flags") != "real":
        raise NoiseError(f"{path} is not an ascii raw file of real values")
    count = _count(path, header, "No. Variables")
    if _count(path, header, "No. Points") != 1:
        raise NoiseError(f"{path} holds {header['No. Points']} points, not 1")

    # variable list
    names = []
    body = lines[number:]
    for index in range(count):
        if index >= len(body):
            raise NoiseError(f"{path} ends in its variable list")
        fields = body[index].split()
        if len(fields) < 2 or fields[0] != str(index):
            raise NoiseError(f"{path}: line {number + index + 1} is not variable {index}: "
                             f"{body[index].strip()}")
        name = fields[1]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    if len(set(names)) != len(names):
        raise NoiseError(f"{path} names a variable twice")

    # values, the first after the point's index
    rest = body[count:]
    if not rest or rest[0].strip() != "Values:":
        raise NoiseError(f"{path} has no values after its {count} variables")
    fields = [line.split() for line in rest[1:]]
    while fields and not fields[-1]:
        fields.pop()
    if len(fields) < count:
        raise NoiseError(f"{path} holds {len(fields)} of its {count} values")
    if len(fields) > count:
        raise NoiseError(f"{path} holds more lines than its {count} values")
    if not fields[0] or fields[0][0] != "0":
        raise NoiseError(f"{path}: the values do not start with point 0")
    fields[0] = fields[0][1:]
    values = {}
    for index, (name, field) in enumerate(zip(names, fields)):
        if len(field) != 1:
            raise NoiseError(f"{path}: value {index} ({name}) is not one number: "
                             f"{' '.join(field)}")
        try:
            value = float(field[0])
        except ValueError:
            raise NoiseError(f"{path}: value {index} ({name}) is not numeric: {field[0]}")
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{path}: value {index} ({name}) is {value:g}, not a noise voltage")
        values[name] = value
    return values


def _count(path, header, key):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no whole number in its '{key}' line")


def devices(values, path):
    """Each noisy device's power by kind, and the total output noise power."""
    if "onoise_total" not in values:
        raise NoiseError(f"{path} holds no onoise_total")
    total = values["onoise_total"] ** 2
    if total <= 0:
        raise NoiseError(f"{path}: the total output noise is zero")
    names = {}
    for name in values:
        if name == "onoise_total" or name.startswith("inoise_total"):
            continue
        match = re.fullmatch(r"onoise_total[._](.+)", name)
        if not match:
            raise NoiseError(f"{path}: {name} is no output noise vector")
        names[match[1]] = values[name]

    # split each name into its device and part
    found = {}
    parts_of = {}
    for name in names:
        device, part = _split(name, names)
        if part is None:
            found[name] = {kind: 0.0 for kind in KINDS}
            parts_of.setdefault(name, [])
        else:
            parts_of.setdefault(device, []).append(part)
    for device, parts in parts_of.items():
        letter = device[0].lower()
        if letter not in PARTS:
            raise NoiseError(f"{path}: cannot read the noise of {device}, "
                             f"a device of a kind that has no known parts")
        if not parts:
            raise NoiseError(f"{path}: {device} has no thermal or flicker part")
        for part, separator in parts:
            kind = PARTS[letter].get(part.lower())
            if kind is None:
                raise NoiseError(f"{path}: {device} has a noise part '{part}' that is not known")
            found[device][kind] += names[device + separator + part] ** 2
        # the parts add up to the device's own total
        whole = names[device] ** 2
        if abs(sum(found[device].values()) - whole) > SUM_TOLERANCE * max(whole, total * 1e-6):
            raise NoiseError(f"{path}: the parts of {device} do not add up to its total")
    return found, total


def _split(name, names):
    # a part is a name that is a device's name, a dot or an underscore, and a word
    for separator in (".", "_"):
        device, dot, part = name.rpartition(separator)
        if dot and device in names and re.fullmatch(r"\w+", part):
            return device, (part, separator)
    return name, None


def instance(device):
    """The instance of the netlist, xdut.xb1.xamp.xmnip, of an ngspice device name."""
    fields = device.lower().split(".")
    if len(fields) == 1:
        return fields[0]
    path = fields[1:]
    if len(path) > 1 and KIT_INNER.fullmatch(path[-1]):
        path = path[:-1]
    return ".".join(path)


def classify(name):
    """The block and the group of an instance."""
    path = name.split(".")
    if len(path) < 3 or path[0] != "xdut" or path[1] not in BLOCKS:
        return "other", "other"
    block = BLOCKS[path[1]]
    if block in WHOLE_BLOCKS:
        return block, block
    rest, leaf = path[2:], path[-1]
    if rest[0] == "xamp" and len(rest) == 2:
        for group, pattern in AMPLIFIER:
            if re.fullmatch(pattern, leaf):
                return block, group
    if re.fullmatch(RANGE_SWITCH, leaf):
        return block, "range_switch"
    if block == "vi" and len(rest) == 1 and re.fullmatch(VI_INPUT, leaf):
        return block, "vi_input"
    # S1 holds its triode devices and Z paths itself, each biquad in its network Xnet
    if block != "vi" and (len(rest) == 1 if block == "s1" else rest[:-1] == ["xnet"]):
        for group, pattern in NETWORK:
            if re.fullmatch(pattern, leaf):
                return block, group
    return block, "other"


def shares(values, path):
    """Shares in percent of the output noise power: groups by kind, blocks, kinds, others."""
    found, total = devices(values, path)
    groups = {}
    blocks = {}
    kinds = {kind: 0.0 for kind in KINDS}
    others = {}
    for device, power in found.items():
        name = instance(device)
        block, group = classify(name)
        share = {kind: 100 * value / total for kind, value in power.items()}
        into = groups.setdefault(group, {kind: 0.0 for kind in KINDS})
        for kind in KINDS:
            into[kind] += share[kind]
            kinds[kind] += share[kind]
        blocks[block] = blocks.get(block, 0.0) + sum(share.values())
        if group == "other":
            others[name] = others.get(name, 0.0) + sum(share.values())
    whole = sum(kinds.values())
    if abs(whole - 100) > 100 * SUM_TOLERANCE:
        raise NoiseError(f"{path}: the devices add up to {whole:.4f}% of onoise_total, not 100%")
    return groups, blocks, kinds, others


def logged_noise(log, tag):
    """The n<tag>_noise_uv that the deck printed in run.log."""
    try:
        with open(log) as handle:
            text = handle.read()
    except OSError as error:
        raise NoiseError(f"cannot read {log}: {error.strerror}")
    found = re.findall(rf"(?m)^n{tag}_noise_uv\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise NoiseError(f"{log} holds {len(found)} lines n{tag}_noise_uv, not 1")
    try:
        return float(found[0])
    except ValueError:
        raise NoiseError(f"{log}: n{tag}_noise_uv is not numeric: {found[0]}")


def report(tag, values, path, log):
    # Prints n<tag>_<group>_<kind>_pct for each group that has a device (shot only where
    # a gate current makes noise), n<tag>_block_<block>_pct, n<tag>_amplifier_pct (the
    # five current amplifiers, buffer apart), the kinds' totals and their sum.
    groups, blocks, kinds, others = shares(values, path)
    if log is not None:
        printed = logged_noise(log, tag)
        integrated = 1e6 * values["onoise_total"]
        if abs(printed / integrated - 1) > 1e-4:
            raise NoiseError(f"{path}: onoise_total is {integrated:.6g} uV, but {log} "
                             f"gives n{tag}_noise_uv = {printed:g}")

    lines = []
    for group in GROUPS:
        if group not in groups:
            lines.append(f"noise_groups: no {group} device at the {tag} MHz setting")
            continue
        for kind in KINDS:
            if kind != "shot" or groups[group][kind] > 0:
                lines.append(f"n{tag}_{group}_{kind}_pct = {groups[group][kind]:.3f}")
    for block in BLOCK_ORDER:
        if block in blocks:
            lines.append(f"n{tag}_block_{block}_pct = {blocks[block]:.3f}")
    amplifiers = sum(sum(groups[group].values()) for group in AMPLIFIER_GROUPS if group in groups)
    lines.append(f"n{tag}_amplifier_pct = {amplifiers:.3f}")
    for kind in KINDS:
        if kind != "shot" or kinds[kind] > 0:
            lines.append(f"n{tag}_{kind}_pct = {kinds[kind]:.3f}")
    total = sum(sum(group.values()) for group in groups.values())
    lines.append(f"n{tag}_sum_pct = {total:.3f}")
    for name, share in sorted(others.items(), key=lambda item: -item[1]):
        lines.append(f"noise_groups: other at the {tag} MHz setting: {name}, {share:.3f}%")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder with noise<setting>.raw and run.log, "
                                      "default $SIGNOFF_DIR")
    parser.add_argument("--settings", default=",".join(SETTINGS),
                        help="settings in MHz, default 25,50")
    parser.add_argument("--no-log", action="store_true",
                        help="do not compare onoise_total with the noise printed in run.log")
    options = parser.parse_args(argv)

    folder = options.dir
    if folder is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("noise_groups: error: no --dir given and SIGNOFF_DIR is not set",
                  file=sys.stderr)
            return 2
    tags = [tag.strip() for tag in options.settings.split(",")]
    if not all(re.fullmatch(r"\d+", tag) for tag in tags) or len(set(tags)) != len(tags):
        print(f"noise_groups: error: settings must be distinct whole MHz: {options.settings}",
              file=sys.stderr)
        return 2
    log = None if options.no_log else os.path.join(folder, "run.log")

    # read every setting before printing any figure
    lines = []
    try:
        for tag in tags:
            path = os.path.join(folder, f"noise{tag}.raw")
            print(f"noise_groups: reading {path}")
            lines += report(tag, read_raw(path), path, log)
    except NoiseError as error:
        print(f"noise_groups: error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
