#!/usr/bin/env python3
import math
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

DECK = Path(__file__).resolve().parent.parent / "benches" / "balance.sp"
FIGURES = ("quad_err_deg", "lo90_lead_deg", "amp_imb_db", "il_through_db", "il_coupled_db")
BAND_SWEEP = "ac lin 101 23.5e9 24.5e9"
FIGURE = re.compile(r"^(\w+) = (.*)$", re.M)
ISSUE = re.compile(r"^\s*(error|warning)", re.I | re.M)
LSCALE = re.compile(r"^spiral inductances at (\S+) times the model inductance$", re.M)

Z0 = 50.0
CARRIER = 24.125e9
L1 = Z0 / (2 * math.pi * CARRIER)
L2 = Z0 / (2 * math.sqrt(2) * math.pi * CARRIER)
C = (1 + math.sqrt(2)) / (2 * math.pi * CARRIER * Z0)

# from tests/cases/balance/hand_values.py, on the bench's 101 points
# quad_err_deg, lo90_lead_deg, amp_imb_db, il_through_db, il_coupled_db
EXPECTED = {
    "ideal": (0.1327339, 90.1327339, 0.0677454, 3.0103000, 3.0103000),
    "capacitors_low": (0.7315789, 89.2684211, 0.5284526, 3.2595007, 3.0171641),
    "capacitors_high": (1.1716344, 91.1716344, 0.4028865, 3.2595007, 3.0171641),
    "l1_low": (1.8589051, 88.1410949, 2.2367335, 4.2160136, 2.1722708),
    "l2_low": (2.9163368, 92.9163368, 1.7739515, 2.3647172, 4.0729874),
    "lscale_high": (1.4285942, 91.4285942, 0.1698100, 3.1169701, 3.0384053),
    "swapped": (180.1327339, -90.1327339, 0.0677454, 3.0103000, 3.0103000),
}
# the ideal network alone at each band edge, through over coupled
EXPECTED_PHASE_23G5 = 90.1327339
EXPECTED_IMBALANCE_23G5 = -0.0677454
EXPECTED_PHASE_24G5 = 90.0776156
EXPECTED_IMBALANCE_24G5 = -0.0225793


def stand_in(l1_scale=1.0, l2_scale=1.0, c_scale=1.0, ports="in through coupled vss", c_in=None):
    """kemiq_hybrid of ideal parts, its inductors scaled by the deck's lscale as the spirals are."""
    l1 = l1_scale * L1
    l2 = l2_scale * L2
    c = repr(c_scale * C)
    return f""".subckt kemiq_hybrid {ports}
l_in_through in through {{lscale*{l2!r}}}
l_coupled_iso coupled iso {{lscale*{l2!r}}}
l_through_coupled through coupled {{lscale*{l1!r}}}
l_iso_in iso in {{lscale*{l1!r}}}
c_in in vss {c_in or c}
c_through through vss {c}
c_coupled coupled vss {c}
c_iso iso vss {c}
r_iso iso vss 50
.ends
"""


def numbered(output):
    """The figures printed with a finite number."""
    found = set()
    for name, value in FIGURE.findall(output):
        try:
            if name in FIGURES and math.isfinite(float(value)):
                found.add(name)
        except ValueError:
            pass
    return found


class Balance(unittest.TestCase):
    def simulate(self, cell, params="", sweep=BAND_SWEEP):
        """Exit status and output of ngspice on the deck with `cell` and `params` after its body."""
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            self.fail("ngspice is not on PATH")
        deck = DECK.read_text()
        self.assertEqual(deck.count(BAND_SWEEP), 1, f"{DECK} sweeps other than '{BAND_SWEEP}'")
        deck = deck.replace(BAND_SWEEP, sweep)
        lines = deck.rstrip().splitlines()
        self.assertEqual(lines[-1].strip().lower(), ".end", f"{DECK} does not end in .end")
        # the ideal inductors close a loop, which has no operating point
        text = "\n".join(lines[:-1]) + "\n" + cell + ".options noopac\n" + params + ".end\n"
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "balance.sp").write_text(text)
            run = subprocess.run([ngspice, "-b", "balance.sp"], cwd=folder, capture_output=True,
                                 text=True, timeout=60)
        return run.returncode, run.stdout + run.stderr

    def measure(self, cell, params="", sweep=BAND_SWEEP):
        """Each figure of a clean run, printed once as a finite number."""
        status, output = self.simulate(cell, params, sweep)
        self.assertEqual(status, 0, output)
        self.assertIsNone(ISSUE.search(output), output)
        figures = {}
        for name in FIGURES:
            values = [value for found, value in FIGURE.findall(output) if found == name]
            self.assertEqual(len(values), 1, f"{name} printed {len(values)} times\n{output}")
            try:
                figures[name] = float(values[0])
            except ValueError:
                self.fail(f"{name} = '{values[0]}' is no number\n{output}")
            self.assertTrue(math.isfinite(figures[name]), f"{name} = {values[0]}")
        return figures, output

    def assertFigures(self, figures, expected):
        # echo prints six significant digits
        for name, value in zip(FIGURES, expected):
            self.assertAlmostEqual(figures[name], value, delta=1e-5 * abs(value) + 1e-6, msg=name)

    def test_ideal_network_is_in_quadrature_at_the_carrier(self):
        figures, _ = self.measure(stand_in(), sweep="ac lin 1 24.125e9 24.125e9")
        self.assertLess(figures["quad_err_deg"], 1e-6)
        self.assertAlmostEqual(figures["lo90_lead_deg"], 90, delta=1e-6)
        self.assertLess(figures["amp_imb_db"], 1e-6)
        self.assertAlmostEqual(figures["il_through_db"], 10 * math.log10(2), delta=1e-6)
        self.assertAlmostEqual(figures["il_coupled_db"], 10 * math.log10(2), delta=1e-6)

    def test_ideal_network_meets_the_nodal_analysis_at_each_band_edge(self):
        for sweep, phase, imbalance in [
            ("ac lin 1 23.5e9 23.5e9", EXPECTED_PHASE_23G5, EXPECTED_IMBALANCE_23G5),
            ("ac lin 1 24.5e9 24.5e9", EXPECTED_PHASE_24G5, EXPECTED_IMBALANCE_24G5),
        ]:
            with self.subTest(sweep=sweep):
                figures, _ = self.measure(stand_in(), sweep=sweep)
                self.assertAlmostEqual(figures["lo90_lead_deg"], phase, delta=1e-4)
                self.assertAlmostEqual(figures["quad_err_deg"], abs(phase - 90), delta=1e-6)
                self.assertAlmostEqual(figures["amp_imb_db"], abs(imbalance), delta=1e-6)

    def test_ideal_network_is_judged_at_its_worse_band_edge(self):
        figures, _ = self.measure(stand_in())
        self.assertFigures(figures, EXPECTED["ideal"])
        worse_error = max(abs(EXPECTED_PHASE_23G5 - 90), abs(EXPECTED_PHASE_24G5 - 90))
        self.assertAlmostEqual(figures["quad_err_deg"], worse_error, delta=1e-6)
        self.assertAlmostEqual(figures["lo90_lead_deg"], EXPECTED_PHASE_23G5, delta=1e-4)
        worse_imbalance = max(abs(EXPECTED_IMBALANCE_23G5), abs(EXPECTED_IMBALANCE_24G5))
        self.assertAlmostEqual(figures["amp_imb_db"], worse_imbalance, delta=1e-6)

    def test_worst_phase_keeps_its_edge_and_sign(self):
        # low: lagging most at 23.5 GHz (89.27, 89.71 at 24.5 GHz); high: leading most at
        # 24.5 GHz (91.17, 89.87 at 23.5 GHz)
        for name, c_scale in [("capacitors_low", 0.9), ("capacitors_high", 1.1)]:
            with self.subTest(name):
                figures, _ = self.measure(stand_in(c_scale=c_scale))
                self.assertFigures(figures, EXPECTED[name])

    def test_worst_imbalance_is_taken_whichever_output_is_louder(self):
        # l1 low: coupled louder, most at 23.5 GHz (-2.24 dB, -1.98 at 24.5 GHz); l2 low:
        # through louder, most at 24.5 GHz (+1.77 dB, +1.47 at 23.5 GHz)
        for name, scales in [("l1_low", (0.9, 1.0)), ("l2_low", (1.0, 0.9))]:
            with self.subTest(name):
                figures, _ = self.measure(stand_in(*scales))
                self.assertFigures(figures, EXPECTED[name])

    def test_a_row_lscale_reaches_the_cell_and_the_echo(self):
        figures, output = self.measure(stand_in(), params=".param lscale = 1.07\n")
        self.assertEqual(LSCALE.findall(output), ["1.07"], output)
        self.assertFigures(figures, EXPECTED["lscale_high"])

    def test_swapped_outputs_lag_by_90_degrees(self):
        figures, _ = self.measure(stand_in(ports="in coupled through vss"))
        self.assertFigures(figures, EXPECTED["swapped"])
        # below the quadrature_lead row's 85 to 95
        self.assertLess(figures["lo90_lead_deg"], 85)

    def test_a_deck_without_the_cell_prints_no_figure(self):
        status, output = self.simulate("")
        self.assertNotEqual(status, 0, output)
        self.assertIn("unknown subckt", output)
        self.assertEqual(numbered(output), set(), output)

    def test_a_cell_of_three_ports_prints_no_figure(self):
        status, output = self.simulate(stand_in(ports="in through coupled"))
        self.assertNotEqual(status, 0, output)
        self.assertIn("Too many parameters for subcircuit", output)
        self.assertEqual(numbered(output), set(), output)

    def test_a_garbled_value_prints_no_figure(self):
        status, output = self.simulate(stand_in(c_in="three"))
        self.assertNotEqual(status, 0, output)
        self.assertIn("unknown parameter (three)", output)
        self.assertEqual(numbered(output), set(), output)

    def test_an_unconnected_output_prints_no_balance_figure(self):
        # the cell's coupled node is inner; the deck's coupled has its load alone
        _, output = self.simulate(stand_in(ports="in through unused vss"))
        self.assertIn("Error:", output)
        self.assertEqual(numbered(output) & {"quad_err_deg", "lo90_lead_deg", "amp_imb_db"},
                         set(), output)


if __name__ == "__main__":
    unittest.main()
