#!/usr/bin/env python3
import sys
import tempfile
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

SWEPT = LIMITS + """
[[spec]]
name = "tank_lscale"
figure = "states.f_tank_ghz"
min = 21.7
at = {lscale = [0.93, 1.07], vdd = [3.0, 3.3, 3.6]}
"""

# every states run at slow_cold and 3.0 V, and a clean run.log in each run's folder
RUNS = """\
states slow_cold vdd=3.0: f_tank_ghz=23.6, vce_min_v=0.6, vce_max_v=1.3
states slow_cold lscale=0.93 vdd=3.0: f_tank_ghz=24.5, vce_min_v=0.6, vce_max_v=1.3
states slow_cold lscale=1.07 vdd=3.0: f_tank_ghz=22.8, vce_min_v=0.6, vce_max_v=1.3
"""
CLEAN = {folder: "Note: Starting dynamic gmin stepping\n" for folder in
         ("slow_cold_vdd_3.0", "slow_cold_lscale_0.93_vdd_3.0", "slow_cold_lscale_1.07_vdd_3.0")}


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

    def test_every_run_of_a_bench_is_expected(self):
        self.assertEqual(crossings.points("states", ["3.0", "3.6"], SWEPT), [
            {"vdd": 3.0}, {"vdd": 3.6},
            {"lscale": 0.93, "vdd": 3.0}, {"lscale": 0.93, "vdd": 3.6},
            {"lscale": 1.07, "vdd": 3.0}, {"lscale": 1.07, "vdd": 3.6},
        ])
        self.assertEqual(crossings.points("supply", ["3.0", "3.6"], SWEPT),
                         [{"vdd": 3.0}, {"vdd": 3.6}])
        with self.assertRaises(crossings.Refused):
            crossings.points("wake", ["3.0", "3.6"], SWEPT)
        with self.assertRaises(crossings.Refused):
            crossings.points("states", ["3.0"], SWEPT.replace("[0.93, 1.07]", '["low", "high"]'))

    def run_failures(self, log, logs):
        """The failures of the states runs of LOG at slow_cold and 3.0 V, LOGS holding the
        run.log of each run folder."""
        with tempfile.TemporaryDirectory() as temp:
            sim = Path(temp)
            for folder, text in logs.items():
                (sim / "spec" / "states" / folder).mkdir(parents=True)
                (sim / "spec" / "states" / folder / "run.log").write_text(text)
            runs, failed = crossings.parse_log(log, "states")
            return crossings.run_failures("states", runs, failed, ["slow_cold"],
                                          crossings.points("states", ["3.0"], SWEPT),
                                          crossings.rows(SWEPT), sim)

    def test_every_run_with_its_figures_passes(self):
        self.assertEqual(self.run_failures(RUNS, CLEAN), [])
        # lscale read as a number
        logs = {folder.replace("1.07", "1.070"): text for folder, text in CLEAN.items()}
        self.assertEqual(self.run_failures(RUNS.replace("lscale=1.07", "lscale=1.070"), logs), [])

    def test_a_missing_lscale_run_fails(self):
        log = "".join(line + "\n" for line in RUNS.splitlines() if "lscale=1.07" not in line)
        failures = self.run_failures(log, CLEAN)
        self.assertEqual(len(failures), 1, failures)
        self.assertIn("states slow_cold lscale=1.07 vdd=3.0: no figures", failures[0])
        # a run just past the point is another run
        failures = self.run_failures(RUNS.replace("lscale=1.07", "lscale=1.071"), CLEAN)
        self.assertEqual(len(failures), 1, failures)
        self.assertIn("lscale=1.07 vdd=3.0: no figures", failures[0])

    def test_an_lscale_run_without_its_log_or_operating_point_fails(self):
        logs = {folder: text for folder, text in CLEAN.items() if "1.07" not in folder}
        failures = self.run_failures(RUNS, logs)
        self.assertEqual(len(failures), 1, failures)
        self.assertIn("states slow_cold lscale=1.07 vdd=3.0: no run.log in ", failures[0])
        logs = dict(CLEAN)
        logs["slow_cold_lscale_0.93_vdd_3.0"] = "Error: Transient op failed, timestep too small\n"
        self.assertEqual(self.run_failures(RUNS, logs), [
            "states slow_cold lscale=0.93 vdd=3.0: transient op failed, timestep too small"])

    def test_a_failed_run_is_reported_once(self):
        log = RUNS.replace("lscale=0.93 vdd=3.0: f_tank_ghz=24.5, vce_min_v=0.6, vce_max_v=1.3",
                           "lscale=0.93 vdd=3.0: ngspice: Error: Transient op failed")
        runs, failed = crossings.parse_log(log, "states")
        self.assertEqual(len(failed), 1)
        self.assertEqual(self.run_failures(log, CLEAN), [])

    def test_a_garbled_parameter_is_a_failed_run(self):
        line = "states slow_cold lscale=1.0.7 vdd=3.0: f_tank_ghz=22.8"
        self.assertEqual(crossings.parse_log(line + "\n", "states"), ({}, [line]))

    def test_a_run_without_a_needed_figure_fails(self):
        log = RUNS.replace("f_tank_ghz=24.5, vce_min_v=0.6, ", "f_tank_ghz=24.5, ")
        self.assertEqual(self.run_failures(log, CLEAN),
                         ["states slow_cold lscale=0.93 vdd=3.0: printed no vce_min_v"])
        runs, _ = crossings.parse_log(log, "states")
        limits = crossings.rows(SWEPT)
        self.assertEqual(
            crossings.unprinted("states", runs[("slow_cold", "lscale=0.93 vdd=3.0")], limits),
            ["vce_min_v"])
        text = crossings.table({"states": runs}, limits)
        marked = [line.split()[:2] for line in text.splitlines() if "NOT PRINTED vce_min_v" in line]
        self.assertEqual(marked, [["slow_cold", "lscale=0.93"]])

    def test_garbled_limits_fail(self):
        with self.assertRaises(Exception):
            crossings.rows("[[spec]\nname = ")


if __name__ == "__main__":
    unittest.main()
