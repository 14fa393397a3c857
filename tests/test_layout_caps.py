# ==============================================================================
# test_layout_caps.py  Node and tap capacitance figures from known netlists
# ==============================================================================

import io
import os
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

from talro import layout_caps

NODES = " ".join(f"n{k}" for k in range(31))
TAPS = " ".join(f"t{k}" for k in range(31))


def netlist(node=None, tap=None, extra=()):
    """A ring of 2 fF nodes and 3 fF taps; node and tap map indices to other values in fF."""
    node, tap = node or {}, tap or {}
    lines = ["* ring, extracted", f".subckt ring en {NODES}", f"+ {TAPS} vdd vss"]
    for index in range(31):
        lines.append(f"Cn{index} n{index} vss {node.get(index, 2.0)}f")
        lines.append(f"Ct{index} vdd t{index} {tap.get(index, 3.0) * 1e-15:.6e}")
    lines += list(extra) + [".ends ring"]
    return "\n".join(lines) + "\n"


def figures(text):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "ring.spice")
        with open(path, "w") as file:
            file.write(text)
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = layout_caps.main([path])
    values = dict(line.split(" = ") for line in out.getvalue().splitlines())
    return code, {name: float(number) for name, number in values.items()}


class KnownAnswer(unittest.TestCase):

    def test_uniform_ring(self):
        code, found = figures(netlist())
        self.assertEqual(code, 0)
        self.assertAlmostEqual(found["node_mean_ff"], 2.0, places=3)
        self.assertAlmostEqual(found["tap_mean_ff"], 3.0, places=3)
        self.assertAlmostEqual(found["node_spread_pct"], 0.0, places=3)

    def test_coupling_counts_on_both_nets(self):
        # 0.3 fF between n4 and n20, in the kit's other notation and on a continued line
        code, found = figures(netlist(extra=["Cw9 n4", "+ n20 0.0003p"]))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(found["node_mean_ff"], 2.0 + 0.6 / 31, places=4)
        self.assertAlmostEqual(found["node_spread_pct"], 0.3 / (2.0 + 0.6 / 31) * 100, places=2)

    def test_one_heavy_tap(self):
        code, found = figures(netlist(tap={17: 3.6}))
        self.assertEqual(code, 0)
        mean = 3.0 + 0.6 / 31
        self.assertAlmostEqual(found["tap_mean_ff"], mean, places=4)
        self.assertAlmostEqual(found["tap_spread_pct"], 0.6 / mean * 100, places=2)


class LargestAndSmallest(unittest.TestCase):

    def test_rising_then_falling(self):
        # the largest first and the smallest last, then the other way round
        for node in ({0: 2.5, 30: 1.5}, {0: 1.5, 30: 2.5}):
            code, found = figures(netlist(node=node))
            self.assertEqual(code, 0)
            self.assertAlmostEqual(found["node_spread_pct"], 1.0 / 2.0 * 100, places=2)

    def test_taps_in_both_orders(self):
        for tap in ({3: 2.7, 21: 3.3}, {3: 3.3, 21: 2.7}):
            code, found = figures(netlist(tap=tap))
            self.assertEqual(code, 0)
            self.assertAlmostEqual(found["tap_spread_pct"], 0.6 / 3.0 * 100, places=2)


class BadNetlist(unittest.TestCase):

    def test_missing_file_fails(self):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            self.assertNotEqual(layout_caps.main(["/nonexistent/ring.spice"]), 0)
        self.assertEqual(out.getvalue(), "")

    def test_no_ring_fails(self):
        code, found = figures(netlist().replace("ring", "counter"))
        self.assertNotEqual(code, 0)
        self.assertEqual(found, {})

    def test_garbled_value_fails(self):
        code, _ = figures(netlist(extra=["Cw1 n3 vss 2..1f"]))
        self.assertNotEqual(code, 0)

    def test_tap_without_wiring_fails(self):
        text = "".join(line + "\n" for line in netlist().splitlines() if not line.startswith("Ct12 "))
        code, _ = figures(text)
        self.assertNotEqual(code, 0)

    def test_cut_line_fails(self):
        code, _ = figures(netlist(extra=["Cw2 n3"]))
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
