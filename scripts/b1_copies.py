"""Copies of B1 that each differ from it in one thing"""

import math
import re

TINY_OHM = "1m"

# The matching sensitivity steps one bank's area by 1%. The kit grows each MIM side
# by sw_cap_mim_dw, 0.15 um at the typical corner.
CAP_STEP = 0.01
MIM_DW_UM = 0.15

KIT_MOSFET = re.compile(r"sky130_fd_pr__[np]fet\w*", re.I)
KIT_CAPACITOR = re.compile(r"sky130_fd_pr__cap_\w+", re.I)
RANGE_PIN = re.compile(r"range(\d)", re.I)
TOKEN = re.compile(r"(?:[^\s{]|\{[^}]*\})+")

# nodes of b1_budget.inc for the load's ports
LOAD_NODES = ("vdd", "vss", "xp", "xn", "zp", "zn", "vbn", "vbnc", "vbp", "vbpc", "va")

# Each term is taken out by one copy. Switch copies differ from B1 only at some codes.
TERMS = ("phase", "rin", "rin_next", "cout", "gout", "ron_c1", "ron_c2", "open_a", "open_z")
MATCH = ("match_c1", "match_c2")


class CopyError(Exception):
    pass


class Subckt:
    def __init__(self, name, ports, params, body):
        self.name, self.ports, self.params, self.body = name, ports, params, body

    def text(self, name=None, body=None):
        head = " ".join([".subckt", name or self.name, *self.ports, *self.params])
        return "\n".join([head, *(self.body if body is None else body), f".ends {name or self.name}"])


class Instance:
    def __init__(self, name, nodes, cell, params):
        self.name, self.nodes, self.cell, self.params = name, list(nodes), cell, list(params)

    def line(self):
        return " ".join([self.name, *self.nodes, self.cell, *self.params])


def read_subckts(text):
    """Every subcircuit of a netlist by its name in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    found, current = {}, None
    for line in lines:
        words = TOKEN.findall(line)
        key = words[0].lower()
        if key == ".subckt":
            if current is not None or len(words) < 2:
                raise CopyError(f"a nested or empty .subckt: {line}")
            current = Subckt(words[1], [word for word in words[2:] if "=" not in word],
                             [word for word in words[2:] if "=" in word], [])
        elif key == ".ends":
            if current is None:
                raise CopyError(f".ends outside a subcircuit: {line}")
            # ngspice keeps the first definition of a name, and so does this
            found.setdefault(current.name.lower(), current)
            current = None
        elif current is not None:
            current.body.append(line)
    if current is not None:
        raise CopyError(f"subcircuit {current.name} has no .ends")
    return found


def instance(line):
    """An X line as an Instance, or None for any other element."""
    words = TOKEN.findall(line)
    if not words or words[0][0].lower() != "x":
        return None
    split = next((k for k, word in enumerate(words) if "=" in word), len(words))
    if split < 3:
        raise CopyError(f"an instance without nodes: {line}")
    return Instance(words[0], words[1:split - 1], words[split - 1], words[split:])


def need(subckts, name):
    if name not in subckts:
        raise CopyError(f"the netlist has no subcircuit {name}")
    return subckts[name]


def only(items, what):
    if len(items) != 1:
        raise CopyError(f"{what}: found {len(items)}, expected exactly 1")
    return items[0]


def bit(code, pin):
    match = RANGE_PIN.fullmatch(pin)
    return bool(match) and bool(code >> int(match[1]) & 1)


def applies(term, code):
    """Whether the copy for a term differs from B1 at a code."""
    if term in ("ron_c1", "ron_c2"):
        return code != 0
    if term in ("open_a", "open_z"):
        return code != 7
    return True


def bank_units(bank):
    """Units that are always in, and units behind each range pin."""
    caps, switches = [], []
    for line in bank.body:
        one = instance(line)
        if one and KIT_CAPACITOR.fullmatch(one.cell):
            caps.append(one)
        elif one and KIT_MOSFET.fullmatch(one.cell):
            switches.append(one)
    base, pins = 0, {}
    for cap in caps:
        inner = [node for node in cap.nodes[:2] if node not in bank.ports]
        if not inner:
            base += 1
            continue
        gates = {switch.nodes[1] for switch in switches if inner[0] in (switch.nodes[0], switch.nodes[2])}
        if len(gates) != 1 or not RANGE_PIN.fullmatch(next(iter(gates))):
            raise CopyError(f"unit {cap.name} of {bank.name} is not behind exactly one range switch")
        pin = gates.pop()
        pins[pin] = pins.get(pin, 0) + 1
    if base == 0 or not pins:
        raise CopyError(f"{bank.name} has no base unit or no switched unit")
    return base, pins


def bank_copy(bank, name, code, closed, opened):
    """The bank at one code with each closed switch a tiny resistor (closed = "tiny"),
    or each open switch and its unit taken out (opened = "remove")."""
    body, cut = [], set()
    for line in bank.body:
        one = instance(line)
        if not one or not KIT_MOSFET.fullmatch(one.cell):
            body.append(line)
            continue
        drain, gate, source = one.nodes[:3]
        on = bit(code, gate)
        if on and closed == "tiny":
            body.append(f"R{one.name[1:]} {drain} {source} {TINY_OHM}")
        elif not on and opened == "remove":
            cut |= {drain, source} - set(bank.ports)
        else:
            body.append(line)
    body = [line for line in body if not (instance(line) and cut & set(instance(line).nodes))]
    return bank.text(name, body)


def scaled_side(word, scale):
    """A bank's side or base_side parameter with its area scaled, else the word as it is."""
    key, _, value = word.partition("=")
    if key.lower() not in ("side", "base_side"):
        return word
    return f"{key}={{({value.strip('{}')} + {MIM_DW_UM}) * {scale:.12g} - {MIM_DW_UM}}}"


class B1:
    """B1 as the netlist draws it, and the copies of it."""

    def __init__(self, subckts):
        self.bq1 = need(subckts, "brivel_bq1")
        self.amp_cell = need(subckts, "brivel_amp")
        self.sk = need(subckts, "brivel_sk")
        self.bank = need(subckts, "brivel_cbank")

        # amplifier and network of the section
        children = [one for one in map(instance, self.bq1.body) if one]
        self.amp = only([one for one in children if one.cell.lower() == "brivel_amp"], "amplifiers in brivel_bq1")
        self.net = only([one for one in children if one.cell.lower() == "brivel_sk"], "networks in brivel_bq1")
        for port in ("vss", "va", "xp", "xn", "zp", "zn"):
            if port not in self.amp_cell.ports:
                raise CopyError(f"brivel_amp has no port {port}")
        if len(self.amp.nodes) != len(self.amp_cell.ports):
            raise CopyError("the amplifier instance of brivel_bq1 does not match the ports of brivel_amp")
        self.node = dict(zip(self.amp_cell.ports, self.amp.nodes))

        # C1 banks have their bottom plates at X, C2 banks at vss
        for port in ("top", "bot"):
            if port not in self.bank.ports:
                raise CopyError(f"brivel_cbank has no port {port}")
        for port in ("vss", "xp", "xn", "op", "on"):
            if port not in self.sk.ports:
                raise CopyError(f"brivel_sk has no port {port}")
        if len(self.net.nodes) != len(self.sk.ports):
            raise CopyError("the network instance of brivel_bq1 does not match the ports of brivel_sk")
        self.banks = {"c1": [], "c2": []}
        for index, line in enumerate(self.sk.body):
            one = instance(line)
            if one and one.cell.lower() == "brivel_cbank":
                bottom = dict(zip(self.bank.ports, one.nodes))["bot"]
                self.banks["c2" if bottom == "vss" else "c1"].append(index)
        if [len(self.banks["c1"]), len(self.banks["c2"])] != [2, 2]:
            raise CopyError(f"brivel_sk has {len(self.banks['c1'])} C1 and {len(self.banks['c2'])} C2 banks, expected 2 of each")
        for index in self.banks["c1"] + self.banks["c2"]:
            if not any(word.lower().startswith("side=") for word in instance(self.sk.body[index]).params):
                raise CopyError("a bank instance of brivel_sk sets no side")
        self.base_units, self.pin_units = bank_units(self.bank)

    def net_value(self, name):
        params = dict(word.split("=", 1) for word in self.net.params)
        if name not in params:
            raise CopyError(f"the network instance of brivel_bq1 sets no {name}")
        try:
            return float(params[name])
        except ValueError:
            raise CopyError(f"{name} of the network instance is not a number: {params[name]}")

    def units(self, code):
        return self.base_units + sum(count for pin, count in self.pin_units.items() if bit(code, pin))

    def _dut(self, net_cell=None, amp_lines=None, net_lines=None, extra=()):
        body = []
        for line in self.bq1.body:
            one = instance(line)
            if one and one.name == self.amp.name:
                body += amp_lines or [line]
            elif one and one.name == self.net.name and net_lines:
                body += net_lines
            elif one and one.name == self.net.name and net_cell:
                one.cell = net_cell
                body.append(one.line())
            else:
                body.append(line)
        return self.bq1.text("budget_dut", body + list(extra))

    def _network(self, lines):
        body = list(self.sk.body)
        for index, line in lines.items():
            body[index] = line
        return self.sk.text("budget_sk", body)

    def _amp(self, ports, name=None):
        one = Instance(name or self.amp.name, self.amp.nodes, self.amp.cell, self.amp.params)
        for port, node in ports.items():
            one.nodes[self.amp_cell.ports.index(port)] = node
        return one.line()

    def copy(self, term, code, gains=None):
        """The subcircuits of the B1 copy without one term (budget_dut and its own cells)."""
        node = self.node
        hold = f"Ebudget_hold budget_hold {node['vss']} {node['va']} {node['vss']} 1"
        if term == "real":
            return [self._dut()]

        if term == "phase":
            # The amplifier keeps its X, a twin without input gives Z its admittance and
            # DC current, and F sources carry the 1 kHz current gain into Z.
            if set(gains or ()) != {"pp", "pn", "np", "nn"}:
                raise CopyError("the phase copy needs the four 1 kHz current gains")
            lines = [self._amp({"xp": "budget_xp", "xn": "budget_xn", "zp": "budget_hp", "zn": "budget_hn"}),
                     f"Vbudget_sxp {node['xp']} budget_xp 0", f"Vbudget_sxn {node['xn']} budget_xn 0",
                     hold, "Vbudget_hp budget_hp budget_hold 0", "Vbudget_hn budget_hn budget_hold 0",
                     self._amp({"xp": "budget_twin_xp", "xn": "budget_twin_xn"}, "Xbudget_twin")]
            for out in ("p", "n"):
                for into in ("p", "n"):
                    lines.append(f"Fbudget_{out}{into} {node['vss']} {node['z' + out]} Vbudget_sx{into} {gains[out + into]:.9g}")
            return [self._dut(amp_lines=lines)]

        if term == "rin":
            # The network's X, the bottom plates of C1, is held at va, and its current is
            # carried into the amplifier's X, where the section input still arrives.
            net = Instance(self.net.name, self.net.nodes, self.net.cell, self.net.params)
            for port in ("xp", "xn"):
                net.nodes[self.sk.ports.index(port)] = f"budget_{port}"
            lines = [net.line(), hold,
                     "Vbudget_sxp budget_xp budget_hold 0", "Vbudget_sxn budget_xn budget_hold 0",
                     f"Fbudget_xp {node['vss']} {node['xp']} Vbudget_sxp 1", f"Fbudget_xn {node['vss']} {node['xn']} Vbudget_sxn 1"]
            return [self._dut(net_lines=lines)]

        if term == "rin_next":
            # R1 ends on a node held at va, and its current is carried into the next X.
            net = Instance(self.net.name, self.net.nodes, self.net.cell, self.net.params)
            for port in ("op", "on"):
                net.nodes[self.sk.ports.index(port)] = f"budget_{port}"
            outputs = [self.net.nodes[self.sk.ports.index(port)] for port in ("op", "on")]
            lines = [net.line(), hold,
                     "Vbudget_sop budget_op budget_hold 0", "Vbudget_son budget_on budget_hold 0",
                     f"Fbudget_op {node['vss']} {outputs[0]} Vbudget_sop 1", f"Fbudget_on {node['vss']} {outputs[1]} Vbudget_son 1"]
            return [self._dut(net_lines=lines)]

        if term == "cout":
            # The deck sets both to minus Cout at each point's fp.
            return [self._dut(extra=[f"Cbudget_zp {node['zp']} {node['vss']} -1f",
                                     f"Cbudget_zn {node['zn']} {node['vss']} -1f"])]

        if term == "gout":
            # The deck sets both to minus Rout at each point's fp. They end on a copy of
            # va, where Z sits, so that they carry almost no DC current.
            return [self._dut(extra=[hold, f"Rbudget_zp {node['zp']} budget_hold -1meg",
                                     f"Rbudget_zn {node['zn']} budget_hold -1meg"])]

        if term in ("ron_c1", "ron_c2", "open_a", "open_z"):
            closed, opened = ("tiny", "keep") if term.startswith("ron") else ("keep", "remove")
            banks = self.banks["c1" if term in ("ron_c1", "open_a") else "c2"]
            lines = {}
            for index in banks:
                one = instance(self.sk.body[index])
                one.cell = "budget_cbank"
                lines[index] = one.line()
            return [bank_copy(self.bank, "budget_cbank", code, closed, opened), self._network(lines),
                    self._dut(net_cell="budget_sk")]

        if term in MATCH:
            # step the area of one half's bank only
            index = self.banks[term[-2:]][0]
            one = instance(self.sk.body[index])
            scale = math.sqrt(1 + CAP_STEP)
            one.params = [scaled_side(word, scale) for word in one.params]
            return [self._network({index: one.line()}), self._dut(net_cell="budget_sk")]
        raise CopyError(f"no B1 copy for {term}")

    def c2_bank(self):
        """One C2 bank as brivel_bq1 sets it, in budget_c2 (top vss range0 range1 range2)."""
        one = instance(self.sk.body[self.banks["c2"][0]])
        top = dict(zip(self.bank.ports, one.nodes))["top"]
        one.nodes = ["top" if node == top else node for node in one.nodes]
        ports = ["top", "vss"] + [pin for pin in self.bank.ports if RANGE_PIN.fullmatch(pin)]
        if stray := [node for node in one.nodes if node not in ports]:
            raise CopyError(f"the C2 bank reaches nodes other than its top, vss and the range pins: {stray}")
        return Subckt("budget_c2", ports, self.sk.params, [one.line()]).text()


def next_amplifier(top, subckts):
    """The amplifier at the input of the section that B1 drives in the top cell."""
    cells = [one for one in map(instance, top.body) if one]
    b1 = only([one for one in cells if one.cell.lower() == "brivel_bq1"], f"instances of brivel_bq1 in {top.name}")
    ports = need(subckts, "brivel_bq1").ports
    if "op" not in ports or "on" not in ports or len(ports) != len(b1.nodes):
        raise CopyError("brivel_bq1 has no ports op and on, or its instance does not match them")
    outputs = [dict(zip(ports, b1.nodes))[port] for port in ("op", "on")]

    # the section whose ip and in are B1's outputs
    following = []
    for one in cells:
        cell = subckts.get(one.cell.lower())
        if cell and {"ip", "in"} <= set(cell.ports) and len(cell.ports) == len(one.nodes):
            if [dict(zip(cell.ports, one.nodes))[port] for port in ("ip", "in")] == outputs:
                following.append(cell)
    section = only(following, f"sections driven by B1 in {top.name}")

    # its amplifier, with X on the section input
    amp_ports = need(subckts, "brivel_amp").ports
    amps = []
    for one in map(instance, section.body):
        if one and one.cell.lower() == "brivel_amp" and len(one.nodes) == len(amp_ports):
            if [dict(zip(amp_ports, one.nodes))[port] for port in ("xp", "xn")] == ["ip", "in"]:
                amps.append(one)
    return only(amps, f"amplifiers at the input of {section.name}")


def load_line(amp, ports):
    """The next section's amplifier as the load Xload of b1_budget.inc, whose nodes
    carry the port names, with vss on ground."""
    if unknown := [port for port in ports if port not in LOAD_NODES]:
        raise CopyError(f"brivel_amp has ports that the budget benches do not drive: {unknown}")
    return Instance("Xload", ["0" if port == "vss" else port for port in ports], amp.cell, amp.params).line()


def filter_copy(top):
    """The filter with budget_dut in place of B1, under the filter's own name, and
    the name of that instance."""
    body, found = [], []
    for line in top.body:
        one = instance(line)
        if one and one.cell.lower() == "brivel_bq1":
            one.cell = "budget_dut"
            line = one.line()
            found.append(one.name)
        body.append(line)
    return top.text(body=body), only(found, f"instances of brivel_bq1 in {top.name}")
