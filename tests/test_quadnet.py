"""Tests of the quad's inner net names"""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from lescad.quadnet import QuadNets  # noqa: E402
from lescad.spicedata import SimulationError  # noqa: E402

SCHEMATIC = """* cells
.subckt lescad_quad bus_a bus_b vdda vssa
xn1 bus_a bus_b vdda vssa lescad_copier_n
xp1 bus_b bus_a vdda vssa lescad_copier_p
.ends lescad_quad
"""

EXTRACTED = """* extracted
.subckt lescad_quad bus_a bus_b vdda vssa
X0 xn1_d xn1_g4 xn1_gc vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
Cw0 xn1_gc vssa 1.2e-15
.ends lescad_quad
"""


class QuadNetNames(unittest.TestCase):

    def netlist(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def test_schematic_names_are_hierarchical(self):
        nets = QuadNets(self.netlist(SCHEMATIC))
        self.assertFalse(nets.flat)
        self.assertEqual(nets.net("n1", "gc"), "xadc.xquad.xn1.gc")

    def test_extracted_names_are_flat(self):
        nets = QuadNets(self.netlist(EXTRACTED))
        self.assertTrue(nets.flat)
        self.assertEqual(nets.net("p2", "gf"), "xadc.xquad.xp2_gf")

    def test_missing_quad_fails(self):
        with self.assertRaises(SimulationError):
            QuadNets(self.netlist("* nothing here\n"))

    def test_missing_file_fails(self):
        with self.assertRaises(SimulationError):
            QuadNets("/nonexistent/cells.spice")


if __name__ == "__main__":
    unittest.main()
