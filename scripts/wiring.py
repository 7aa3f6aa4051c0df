#!/usr/bin/env python3
"""Fixed wiring on B1's Z and A nodes"""

import argparse
import sys
from collections import defaultdict

# each node: its bank's name, the other half's node, the node across R2 of its own half,
# and the node the base units' bottom plates sit on (X, or vss for C2)
NODES = {
    "zp": ("c2", "zn", "ap", "vss"),
    "zn": ("c2", "zp", "an", "vss"),
    "ap": ("c1", "an", "zp", "ip"),
    "an": ("c1", "ap", "zn", "in"),
}


class WiringError(Exception):
    pass


def read_netlist(path):
    """Capacitors between node pairs, in F, and the bottom-plate nodes of each MIM top."""
    caps = defaultdict(float)
    bottoms = defaultdict(set)
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0][0] in "Cc" and len(words) >= 4:
                a, b = words[1].lower(), words[2].lower()
                if a != b:
                    caps[frozenset((a, b))] += float(words[3])
            elif words[0][0] in "Xx" and len(words) >= 4 and "cap_mim" in words[3].lower():
                bottoms[words[1].lower()].add(words[2].lower())
    if not caps:
        raise WiringError(f"{path} holds no capacitor")
    return caps, bottoms


def wiring(caps, bottoms, node):
    """The node's capacitance by kind, in fF. The coupling to the other half counts
    twice, as a differential signal sees it. The coupling to the switched units'
    own bottom plates follows the code and is left out, and so is the coupling across
    R2 of the same half, which is no load. An open unit still loads the node with
    what its bottom plate sees apart from its top (the unit itself is far larger), so
    open is that load at code 0, with every switched unit open."""
    bank, pair, across, base = NODES[node]
    switched = bottoms.get(node, set()) - {"vss", base}
    parts = defaultdict(float)
    for key, value in caps.items():
        if node not in key:
            continue
        other = next(iter(key - {node}))
        if other in switched or other == across:
            continue
        if other == "vss":
            parts["vss"] += value
        elif other == pair:
            parts["pair"] += 2 * value
        elif other == base:
            parts["base"] += value
        else:
            parts["other"] += value
    for key, value in caps.items():
        if key & switched and node not in key:
            parts["open"] += value
    parts = {kind: value * 1e15 for kind, value in parts.items()}
    parts["fixed"] = sum(value for kind, value in parts.items() if kind != "open")
    parts["units"] = len(switched)
    return parts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/brivel_bq1.spice")
    options = parser.parse_args(argv)

    try:
        caps, bottoms = read_netlist(options.netlist)
    except (OSError, WiringError) as error:
        print(f"wiring: error: {error}", file=sys.stderr)
        return 2

    # each node's parts
    print(f"wiring: {options.netlist}, fF")
    kinds = ("vss", "pair", "base", "other", "fixed", "open")
    print("node  " + "".join(f"{kind:>8}" for kind in kinds))
    found = defaultdict(lambda: defaultdict(list))
    for node in NODES:
        parts = wiring(caps, bottoms, node)
        for kind in ("fixed", "open", "units"):
            found[NODES[node][0]][kind].append(parts.get(kind, 0.0))
        print(f"{node:6}" + "".join(f"{parts.get(kind, 0.0):8.1f}" for kind in kinds))
    mean = {bank: {kind: sum(values) / len(values) for kind, values in kinds_found.items()}
            for bank, kinds_found in found.items()}
    print(f"wiring_z_ff = {mean['c2']['fixed']:.1f}")
    print(f"wiring_a_ff = {mean['c1']['fixed']:.1f}")
    print(f"open_z_ff = {mean['c2']['open']:.1f}")
    print(f"open_a_ff = {mean['c1']['open']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
