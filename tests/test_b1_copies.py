"""Copies of B1 that each differ from it in one thing"""

import math
import os
import re
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "budget")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import b1_copies
import b1_terms
from b1_copies import CopyError

GAINS = {"pp": 0.73, "pn": -0.76, "np": -0.76, "nn": 0.73}


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def cells(text):
    return b1_copies.read_subckts("\n".join(text))


class Structure(unittest.TestCase):
    def setUp(self):
        self.b1 = b1_copies.B1(b1_copies.read_subckts(read("cells.spice")))

    def test_banks_and_units(self):
        print("b1_copies: two C1 and two C2 banks, 2 units at code 0 and 9 at code 7")
        self.assertEqual([len(self.b1.banks["c1"]), len(self.b1.banks["c2"])], [2, 2])
        for index in self.b1.banks["c2"]:
            self.assertIn(" vss range0", self.b1.sk.body[index])
        self.assertEqual([self.b1.units(code) for code in (0, 1, 2, 4, 7)], [2, 3, 4, 6, 9])
        self.assertEqual(self.b1.net_value("c2"), 14.61)

    def test_first_definition_is_kept(self):
        print("b1_copies: of two definitions of a name the first is read, as ngspice does")
        twice = cells([".subckt leaf a b", "R1 a b 1k", ".ends leaf", ".subckt leaf a b", "R1 a b 2k", ".ends leaf"])
        self.assertEqual(twice["leaf"].body, ["R1 a b 1k"])

    def test_missing_parts_fail(self):
        print("b1_copies: a netlist without the network, or with a bank of no switches, fails")
        text = read("cells.spice")
        without_network = re.sub(r"(?ms)^\.subckt brivel_sk .*?^\.ends brivel_sk\n", "", text)
        with self.assertRaises(CopyError):
            b1_copies.B1(b1_copies.read_subckts(without_network))
        no_switches = re.sub(r"(?m)^XMs\w+ .*\n", "", text)
        with self.assertRaises(CopyError):
            b1_copies.B1(b1_copies.read_subckts(no_switches))
        with self.assertRaises(CopyError):
            b1_copies.read_subckts(".subckt open a b\nR1 a b 1k\n")


class Banks(unittest.TestCase):
    def setUp(self):
        self.bank = b1_copies.read_subckts(read("cells.spice"))["brivel_cbank"]

    def test_closed_switches_become_tiny_resistors(self):
        print("b1_copies: at code 5 the range0 and range2 switches become 1 mohm, range1 stays")
        text = b1_copies.bank_copy(self.bank, "budget_cbank", 5, "tiny", "keep")
        resistors = re.findall(r"(?m)^R\S+ (\S+) bot 1m$", text)
        self.assertEqual(sorted(resistors), ["s01", "s21", "s22", "s23", "s24"])
        self.assertEqual(len(re.findall(r"(?m)^XMs1\d .*range1", text)), 2)
        self.assertEqual(len(re.findall(r"cap_mim", text)), 9)

    def test_open_switches_leave_with_their_units(self):
        print("b1_copies: at code 2 the open units and their switches are taken out")
        text = b1_copies.bank_copy(self.bank, "budget_cbank", 2, "keep", "remove")
        self.assertEqual(len(re.findall(r"cap_mim", text)), 4)
        self.assertEqual(re.findall(r"(?m)^XMs\S+ \S+ (\S+)", text), ["range1", "range1"])
        self.assertEqual(len(re.findall(r"cap_mim", b1_copies.bank_copy(self.bank, "x", 0, "keep", "remove"))), 2)


class Copies(unittest.TestCase):
    def setUp(self):
        self.b1 = b1_copies.B1(b1_copies.read_subckts(read("cells.spice")))

    def test_every_copy_is_one_dut(self):
        print("b1_copies: each copy defines budget_dut once, with the ports of brivel_bq1")
        for term in ("real",) + b1_copies.TERMS + b1_copies.MATCH:
            with self.subTest(term=term):
                subckts = cells(self.b1.copy(term, 2, GAINS))
                self.assertIn("budget_dut", subckts)
                self.assertEqual(subckts["budget_dut"].ports, self.b1.bq1.ports)

    def test_switch_copies_touch_one_kind_of_bank(self):
        print("b1_copies: ron_c1 and open_z change the C1 or the C2 banks only")
        for term, kind in (("ron_c1", "c1"), ("open_z", "c2")):
            network = cells(self.b1.copy(term, 2))["budget_sk"]
            for index in self.b1.banks[kind]:
                self.assertIn("budget_cbank", network.body[index])
            for index in self.b1.banks["c2" if kind == "c1" else "c1"]:
                self.assertIn("brivel_cbank", network.body[index])

    def test_match_step_is_one_percent(self):
        print("b1_copies: the matching copy steps one C2 bank's area by exactly 1%")
        network = cells(self.b1.copy("match_c2", 0))["budget_sk"]
        stepped = [line for line in network.body if "side={(" in line]
        self.assertEqual(len(stepped), 1)
        expression = re.search(r"side=\{(.*?)\}\s", stepped[0] + " ")[1]
        side = eval(expression.replace("c2", "14.61"))
        self.assertAlmostEqual(((side + 0.15) / (14.61 + 0.15)) ** 2, 1.01, places=9)

    def test_match_step_scales_the_base_units_too(self):
        print("b1_copies: the matching step scales base_side like side and leaves other words")
        for word in ("side={c2}", "base_side={c2b}"):
            key, _, expression = b1_copies.scaled_side(word, math.sqrt(1.01)).partition("=")
            side = eval(expression.strip("{}").replace(word.split("=")[1].strip("{}"), "7.0"))
            self.assertAlmostEqual(((side + 0.15) / (7.0 + 0.15)) ** 2, 1.01, places=9)
        self.assertEqual(b1_copies.scaled_side("wsw={w2}", 1.1), "wsw={w2}")

    def test_phase_copy_carries_the_gains(self):
        print("b1_copies: the phase copy injects the four gains into Z and needs all of them")
        dut = cells(self.b1.copy("phase", 0, GAINS))["budget_dut"]
        sources = [line.split() for line in dut.body if line.startswith("F")]
        self.assertEqual(sorted((words[2], words[3].lower(), float(words[4])) for words in sources),
                         sorted([("zp", "vbudget_sxp", 0.73), ("zp", "vbudget_sxn", -0.76),
                                 ("zn", "vbudget_sxp", -0.76), ("zn", "vbudget_sxn", 0.73)]))
        with self.assertRaises(CopyError):
            self.b1.copy("phase", 0, {"pp": 1.0})

    def test_rin_copies_hold_their_node(self):
        print("b1_copies: rin holds the network's X, rin_next the end of R1, at va")
        dut = cells(self.b1.copy("rin", 0))["budget_dut"]
        network = [line for line in dut.body if line.endswith(" ".join(self.b1.net.params))][0]
        self.assertEqual(network.split()[1:3], ["budget_xp", "budget_xn"])
        self.assertIn("Fbudget_xp vss ip Vbudget_sxp 1", dut.body)
        dut = cells(self.b1.copy("rin_next", 0))["budget_dut"]
        self.assertIn("Fbudget_op vss op Vbudget_sop 1", dut.body)

    def test_filter_copy(self):
        print("b1_copies: the filter copy puts budget_dut in place of B1, and needs exactly one B1")
        text, name = b1_copies.filter_copy(b1_copies.read_subckts(read("top.spice"))["brivel"])
        self.assertEqual(name, "Xb1")
        self.assertIn("range2 budget_dut", text)
        self.assertNotIn("brivel_bq1", text)
        top = b1_copies.read_subckts(read("top.spice").replace("brivel_bq1", "brivel_bq2"))["brivel"]
        with self.assertRaises(CopyError):
            b1_copies.filter_copy(top)


class Load(unittest.TestCase):
    def setUp(self):
        self.cells = b1_copies.read_subckts(read("cells.spice"))
        self.top = b1_copies.read_subckts(read("top.spice"))["brivel"]

    def test_load_is_the_next_amplifier(self):
        print("b1_copies: the load is the amplifier of the section that B1 drives, not B1's own")
        amp = b1_copies.next_amplifier(self.top, self.cells)
        line = b1_copies.load_line(amp, self.cells["brivel_amp"].ports)
        self.assertEqual(line, "Xload vdd 0 xp xn zp zn vbn vbnc vbp vbpc va brivel_amp wo=36.6")

    def test_unconnected_next_section_fails(self):
        print("b1_copies: a top cell where no section takes B1's output fails")
        text = read("top.spice").replace("Xb2 vdd vss i3p i3n", "Xb2 vdd vss i9p i9n")
        with self.assertRaises(CopyError):
            b1_copies.next_amplifier(b1_copies.read_subckts(text)["brivel"], self.cells)

    def test_bq1_bench_load_follows_the_circuits(self):
        print("b1_copies: the bq1 bench loads B1 with the amplifier that the circuits put after it")
        text = ""
        for name in sorted(os.listdir(os.path.join(ROOT, "circuits"))):
            with open(os.path.join(ROOT, "circuits", name)) as handle:
                text += handle.read() + "\n"
        cells = b1_copies.read_subckts(text)
        amp = b1_copies.next_amplifier(cells["brivel"], cells)
        with open(os.path.join(ROOT, "benches", "bq1.inc")) as handle:
            bench = [b1_copies.instance(line) for line in handle if line.startswith("Xload ")]
        self.assertEqual(len(bench), 1)
        self.assertEqual((bench[0].cell, bench[0].params), (amp.cell, amp.params))


class Deck(unittest.TestCase):
    def test_cancel_lines(self):
        print("b1_terms: Cout and Rout copies are set to minus the amplifier's own")
        import numpy as np
        frequency = np.logspace(3, 9, 601)
        admittance = 70e-6 + 2j * math.pi * frequency * 100e-15
        lines = b1_terms.cancel("cout", "xdut", frequency, admittance, 1e8)
        self.assertEqual(lines, ["alter c.xdut.cbudget_zp = -1e-13", "alter c.xdut.cbudget_zn = -1e-13"])
        lines = b1_terms.cancel("gout", "xdut.xb1", frequency, admittance, 1e8)
        self.assertEqual(lines[0], "alter r.xdut.xb1.rbudget_zp = -14285.7")
        with self.assertRaises(b1_terms.BudgetError):
            b1_terms.cancel("gout", "xdut", frequency, -admittance, 1e8)

    def test_section_deck_places_the_load(self):
        print("b1_terms: a section deck places the load after b1_budget.inc and sweeps each point")
        paths = {"header": "header.spice", "netlist": "cells.spice"}
        load = "Xload vdd 0 xp xn zp zn vbn vbnc vbp vbpc va brivel_amp wo=36.6"
        text = b1_terms.section_deck(paths, "real_c0", [".subckt budget_dut a", ".ends budget_dut"], load, 0,
                                     [("c0_v12", 1.2), ("c0_vdd", 1.8)], 1.8, {})
        lines = text.splitlines()
        self.assertEqual(lines.index(load), [k for k, line in enumerate(lines) if "b1_budget.inc" in line][0] + 1)
        self.assertEqual(len(re.findall(r"(?m)^wrdata real_c0_c0_(v12|vdd)\.txt gain$", text)), 2)

    def test_kit_mismatch(self):
        print("b1_terms: sw_mm_cmim comes from a file that the header includes, or the run fails")
        folder = tempfile.mkdtemp()
        models = os.path.join(folder, "models_global.spice")
        with open(models, "w") as handle:
            handle.write(".param\n+ sw_mm_cmim = 4.700e-03 ;  MIM capacitor\n")
        header = os.path.join(folder, "header.spice")
        with open(header, "w") as handle:
            handle.write(f".include {os.path.join(folder, 'absent.spice')}\n.include {models}\n")
        self.assertEqual(b1_terms.kit_mismatch(header), 4.7e-3)
        with open(header, "w") as handle:
            handle.write(".temp 27\n")
        with self.assertRaises(b1_terms.BudgetError):
            b1_terms.kit_mismatch(header)


if __name__ == "__main__":
    unittest.main()
