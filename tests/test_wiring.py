"""Fixed wiring on B1's Z and A nodes"""

import contextlib
import io
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import wiring

NETLIST = """* brivel_bq1, extracted by Magic
.subckt brivel_bq1 vdd vss ip in op on vc vbn vbnc vbp vbpc va range0 range1 range2
X0 zp vss sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X1 zp s1 sky130_fd_pr__cap_mim_m3_1 l=14.29 w=14.29
X2 zn vss sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X3 zn s2 sky130_fd_pr__cap_mim_m3_1 l=14.29 w=14.29
X4 ap ip sky130_fd_pr__cap_mim_m3_1 l=21.49 w=21.49
X5 ap s3 sky130_fd_pr__cap_mim_m3_1 l=21.49 w=21.49
X6 an in sky130_fd_pr__cap_mim_m3_1 l=21.49 w=21.49
X7 an s4 sky130_fd_pr__cap_mim_m3_1 l=21.49 w=21.49
C0 zp vss 100e-15
C1 zn vss 100e-15
C2 zp zn 10e-15
C3 zp s1 19e-15
C4 zn s2 19e-15
C5 s1 vss 9e-15
C6 s2 vss 9e-15
C7 zp ap 20e-15
C8 zp range1 5e-15
C9 ap vss 90e-15
C10 an vss 90e-15
C11 ap ip 40e-15
C12 an in 40e-15
C13 ap an 5e-15
C14 ap s3 47e-15
C15 an s4 47e-15
C16 s3 vss 13e-15
C17 s3 ip 12e-15
C18 s4 vss 25e-15
.ends
"""

class Wiring(unittest.TestCase):
    def setUp(self):
        folder = tempfile.mkdtemp()
        self.netlist = os.path.join(folder, "brivel_bq1.spice")
        with open(self.netlist, "w") as handle:
            handle.write(NETLIST)

    def test_parts_of_each_node(self):
        print("wiring: vss, pair twice, base fringe and other count; own units and R2 do not")
        caps, bottoms = wiring.read_netlist(self.netlist)
        zp = wiring.wiring(caps, bottoms, "zp")
        self.assertAlmostEqual(zp["vss"], 100)
        self.assertAlmostEqual(zp["pair"], 20)
        self.assertAlmostEqual(zp["other"], 5)
        self.assertAlmostEqual(zp["fixed"], 125)
        self.assertAlmostEqual(zp["open"], 9)
        ap = wiring.wiring(caps, bottoms, "ap")
        self.assertAlmostEqual(ap["base"], 40)
        self.assertAlmostEqual(ap["pair"], 10)
        self.assertAlmostEqual(ap["fixed"], 140)
        self.assertAlmostEqual(ap["open"], 25)
        self.assertEqual(ap["units"], 1)

    def test_report(self):
        print("wiring: the report gives the Z and A figures")
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            code = wiring.main([self.netlist])
        self.assertEqual(code, 0)
        self.assertIn("wiring_z_ff = 122.5", out.getvalue())
        self.assertIn("wiring_a_ff = 140.0", out.getvalue())
        self.assertIn("open_a_ff = 25.0", out.getvalue())

    def test_no_capacitor_is_an_error(self):
        print("wiring: a netlist with no capacitor is refused")
        with open(self.netlist, "w") as handle:
            handle.write(".subckt brivel_bq1 a b\n.ends\n")
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(wiring.main([self.netlist]), 2)


if __name__ == "__main__":
    unittest.main()
