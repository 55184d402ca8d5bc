#!/usr/bin/env python3
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "study"))
import crossings  # noqa: E402

LIMITS = """
[[spec]]
name = "vce_max"
figure = "states.vce_max_v"
max = 1.6
[[spec]]
name = "vce_min"
figure = "states.vce_min_v"
min = 0.35
[[spec]]
name = "tail_hold"
figure = "supply.i_tail_ma"
min = 13.5
max = 16.5
stretch = true
"""

LOG = """\
states slow_cold vdd=3.0: ftank=2.3635e+10, f_tank_ghz=23.635, pout_dbm=3.1694..3.1945, vce_min_v=0.6087, vce_max_v=1.2788
states slow_cold lscale=0.93 vdd=3.6: f_tank_ghz=24.534, vce_min_v=-0.05, vce_max_v=1.3302
row vce_max, met on the schematic: 1.3302 V (at most 1.6) at slow_cold vdd=3.6
Not a sign-off. Schematic of kemiq_mixer; runs in build/study/crossings/states/spec
"""


class Crossings(unittest.TestCase):
    def test_reads_every_figure_of_every_run(self):
        runs, failed = crossings.parse_log(LOG, "states")
        self.assertEqual(failed, [])
        first = runs[("slow_cold", "vdd=3.0")]
        self.assertEqual(first["ftank"], (2.3635e10, 2.3635e10))
        self.assertEqual(first["pout_dbm"], (3.1694, 3.1945))
        self.assertEqual(runs[("slow_cold", "lscale=0.93 vdd=3.6")]["vce_min_v"], (-0.05, -0.05))

    def test_a_run_without_its_figures_is_a_failure(self):
        for line in [
            "states fast_hot vdd=3.6: ngspice: Error: Transient op failed, timestep too small",
            "states fast_hot vdd=3.6: f_tank_ghz=, vce_min_v=0.4",
            "states fast_hot vdd=3.6: f_tank_ghz=nan",
            "states fast_hot vdd=3.6: ",
            "states fast_hot vdd=3.6",
        ]:
            runs, failed = crossings.parse_log(line + "\n", "states")
            self.assertEqual(runs, {}, line)
            self.assertEqual(failed, [line], line)

    def test_other_benches_and_rows_are_passed_over(self):
        runs, failed = crossings.parse_log(LOG, "supply")
        self.assertEqual((runs, failed), ({}, []))

    def test_an_operating_point_not_reached_is_named(self):
        log = ("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
               "Warning: source stepping failed\nError: Transient op failed, timestep too small\n"
               "Error: The operating point could not be simulated successfully.\n")
        notes = crossings.operating_point_failures(log)
        self.assertIn("transient op failed", notes)
        self.assertIn("operating point could not be simulated", notes)
        # gmin stepping that source stepping recovers is no failure
        recovered = "Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\n"
        self.assertEqual(crossings.operating_point_failures(recovered), [])

    def test_misses_just_past_each_limit(self):
        limits = crossings.rows(LIMITS)
        self.assertEqual(crossings.misses("states", {"vce_max_v": (1.0, 1.6)}, limits), [])
        self.assertEqual(crossings.misses("states", {"vce_max_v": (1.0, 1.6001)}, limits),
                         ["vce_max"])
        self.assertEqual(crossings.misses("states", {"vce_min_v": (0.35, 0.4)}, limits), [])
        self.assertEqual(crossings.misses("states", {"vce_min_v": (0.3499, 0.4)}, limits),
                         ["vce_min"])
        self.assertEqual(crossings.misses("supply", {"i_tail_ma": (16.51, 16.51)}, limits),
                         ["tail_hold (stretch)"])
        self.assertEqual(crossings.misses("supply", {"i_tail_ma": (13.49, 13.49)}, limits),
                         ["tail_hold (stretch)"])

    def test_a_range_is_judged_by_its_worse_end_in_either_order(self):
        limits = crossings.rows(LIMITS)
        for figures in [{"vce_min_v": (0.30, 0.60)}, {"vce_min_v": (0.30, 0.30)}]:
            self.assertEqual(crossings.misses("states", figures, limits), ["vce_min"])
        for figures in [{"vce_max_v": (1.2, 1.7)}, {"vce_max_v": (1.7, 1.7)}]:
            self.assertEqual(crossings.misses("states", figures, limits), ["vce_max"])

    def test_table_marks_the_missed_rows(self):
        runs, _ = crossings.parse_log(LOG, "states")
        text = crossings.table({"states": runs}, crossings.rows(LIMITS))
        lines = text.splitlines()
        self.assertEqual(lines[0], "states")
        missed = [line for line in lines if "MISSED" in line]
        self.assertEqual(len(missed), 1)
        self.assertIn("lscale=0.93 vdd=3.6", missed[0])
        self.assertIn("MISSED vce_min", missed[0])

    def test_config_gains_every_crossing(self):
        text = crossings.config_text('name = "kemiq_extracted_cells"\n', crossings.CROSSINGS)
        self.assertIn('name = "kemiq_crossings"', text)
        self.assertEqual(text.count("[[corner]]"), len(crossings.CROSSINGS))
        self.assertIn('name = "rc_fast_devices_slow_hot"\nprocess = "ss"\nres = "bcs"', text)
        with self.assertRaises(crossings.Refused):
            crossings.config_text('name = "kemiq"\n', crossings.CROSSINGS)

    def test_garbled_limits_fail(self):
        with self.assertRaises(Exception):
            crossings.rows("[[spec]\nname = ")


if __name__ == "__main__":
    unittest.main()
