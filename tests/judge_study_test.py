#!/usr/bin/env python3
import contextlib
import io
import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import judge_study  # noqa: E402

LIMITS = """kind = "analog"
kit = "ihp-sg13g2"
[[corner]]
name = "tt"
[[corner]]
name = "slow_hot"
[[spec]]
name = "pout"
min = 0
[[spec]]
name = "tank"
min = 21.7
max = 26.5
"""

# tank in GHz and the four pout_dbm at each corner and lscale, all met
MET = {
    ("tt", "0.93"): (24.9, [4.8, 4.81, 4.8, 4.81]),
    ("tt", "1.0"): (24.1, [4.9, 4.91, 4.9, 4.91]),
    ("tt", "1.07"): (23.3, [4.7, 4.71, 4.7, 4.71]),
    ("slow_hot", "0.93"): (23.6, [3.9, 4.0, 3.9, 4.0]),
    ("slow_hot", "1.0"): (22.8, [4.0, 4.1, 4.0, 4.1]),
    ("slow_hot", "1.07"): (22.0, [3.8, 3.9, 3.8, 3.9]),
}
INDUCTANCE_H = 2.4063234802967377e-10


class JudgeStudy(unittest.TestCase):
    def setUp(self):
        self.temp = tempfile.TemporaryDirectory()
        self.root = Path(self.temp.name)
        self.limits = self.root / "limits.toml"
        self.limits.write_text(LIMITS)
        self.pending = self.root / "pending"
        self.pending.write_text("kemiq:spec:pout    mixer block layout not drawn\n")
        self.out = self.root / "sim"
        self.states = self.out / "spec" / "states"
        for (corner, lscale), (tank, pouts) in MET.items():
            self.write(corner, tank, pouts, lscale)
        self.hand = self.root / "tank_hand.txt"
        self.write_hand(24.1)

    def tearDown(self):
        self.temp.cleanup()

    def write(self, corner, tank, pouts, lscale="1.0", tank_text=None):
        run = self.states / f"{corner}_lscale_{lscale}_vdd_3.3"
        run.mkdir(parents=True, exist_ok=True)
        (run / "run.log").write_text(f"f_tank_ghz = {tank_text or tank}\nvce_switch_v = 1.4\n")
        (run / "post.log").write_text("".join(f"pout_dbm = {p}\n" for p in pouts) + "vce_min_v = 0.46\n")

    def write_hand(self, tank_ghz, tank_hz=None, inductance=INDUCTANCE_H, extra=""):
        capacitance = 1 / ((2 * math.pi * tank_ghz * 1e9) ** 2 * INDUCTANCE_H / 2)
        self.hand.write_text(
            "# written by kemiq mixer: the tank by hand from the drawn spirals and the node\n"
            f"differential_inductance_h = {inductance!r}\n"
            f"node_capacitance_f = {capacitance!r}\n"
            "conducting_transistor_f = 5.489239699090532e-14\n"
            "idle_transistor_f = 4.3588402522765144e-14\n"
            "wiring_f = 1.3820930000000002e-13\n"
            f"tank_hz = {tank_hz or tank_ghz * 1e9!r}\n" + extra)

    def run_main(self):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = judge_study.main(["judge_study.py", str(self.out), str(self.limits),
                                       str(self.pending), str(self.hand)])
        return status, out.getvalue() + err.getvalue()

    def rows(self):
        corners, tank, pout_min = judge_study.limits(self.limits)
        return judge_study.judge(self.out, corners, tank, pout_min, judge_study.hand_tank(self.hand))

    def test_met_everywhere_passes(self):
        status, text = self.run_main()
        self.assertEqual(status, 0, text)
        self.assertNotIn("missed", text)
        self.assertIn("slow_hot 0.93", text)
        self.assertIn("f_tank_ghz_lscale", text)
        self.assertIn("hand 24.1000 GHz", text)

    def test_just_past_each_limit_fails(self):
        for corner, lscale, tank, pouts, figure in [
            ("tt", "1.0", 21.69, [4.9] * 4, "f_tank_ghz"),
            ("tt", "1.0", 26.51, [4.9] * 4, "f_tank_ghz"),
            ("tt", "1.0", 24.1, [4.9, -0.01, 4.9, 4.9], "pout_dbm"),
            ("slow_hot", "1.0", 22.8, [1.49, 4.0, 4.0, 4.0], "pout_dbm"),
            ("tt", "0.93", 26.51, [4.9] * 4, "f_tank_ghz_lscale"),
            ("slow_hot", "1.07", 22.0, [3.8, 3.8, -0.01, 3.8], "pout_dbm_lscale"),
        ]:
            with self.subTest(corner=corner, lscale=lscale, tank=tank, pouts=pouts):
                self.tearDown()
                self.setUp()
                self.write(corner, tank, pouts, lscale)
                status, text = self.run_main()
                self.assertEqual(status, 1)
                self.assertIn(f"no row own:study:{figure} holds it", text)

    def test_just_within_each_limit_passes(self):
        self.write("tt", 24.1, [0.01, 4.9, 4.9, 4.9])
        self.write("slow_hot", 21.71, [1.51, 4.0, 4.0, 4.0])
        self.write("tt", 26.49, [4.0, 0.01, 4.0, 4.0], "0.93")
        self.write("slow_hot", 21.71, [4.0, 4.0, 0.01, 4.0], "1.07")
        status, text = self.run_main()
        self.assertEqual(status, 0, text)

    def test_the_margin_holds_only_at_lscale_one(self):
        for lscale in ("0.93", "1.07"):
            self.write("slow_hot", 22.8, [1.2, 4.0, 4.0, 4.0], lscale)
        status, text = self.run_main()
        self.assertEqual(status, 0, text)
        self.assertEqual([row.at for row in self.rows() if row.at.endswith("margin")], ["slow_hot 1 margin"])

    def test_the_least_state_in_either_order(self):
        for pouts in ([1.2, 3.1, 4.0, 2.5], [2.5, 4.0, 3.1, 1.2], [3.0, 1.2, 2.0, 4.0]):
            with self.subTest(pouts=pouts):
                self.write("slow_hot", 22.8, pouts)
                self.write("tt", 23.3, list(reversed([value - 1.3 for value in pouts])), "1.07")
                rows = self.rows()
                margin = [row for row in rows if row.at == "slow_hot 1 margin"][0]
                self.assertEqual(margin.value, 1.2)
                self.assertEqual(margin.low, 1.5)
                self.assertTrue(judge_study.missed(margin))
                low = [row for row in rows if row.figure == "pout_dbm_lscale" and row.at == "tt 1.07"][0]
                self.assertAlmostEqual(low.value, -0.1)
                self.assertTrue(judge_study.missed(low))

    def test_a_miss_held_by_its_pending_row_passes(self):
        self.write("slow_hot", 17.59, [1.06, 1.07, 1.06, 1.07])
        self.pending.write_text("own:study:f_tank_ghz  17.59 GHz\nown:study:pout_dbm  1.06 dBm\n")
        status, text = self.run_main()
        self.assertEqual(status, 0, text)
        self.assertIn("held by the pending row: own:study:f_tank_ghz", text)
        self.pending.write_text("own:study:f_tank_ghz  17.59 GHz\n")
        status, text = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("no row own:study:pout_dbm", text)

    def test_a_miss_away_from_lscale_one_held_by_its_pending_row_passes(self):
        self.write("tt", 26.51, [4.9] * 4, "0.93")
        self.write("slow_hot", 22.0, [3.8, -0.01, 3.8, 3.8], "1.07")
        self.pending.write_text("own:study:f_tank_ghz_lscale  26.51 GHz\n")
        status, text = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("held by the pending row: own:study:f_tank_ghz_lscale", text)
        self.assertIn("no row own:study:pout_dbm_lscale", text)
        self.pending.write_text("own:study:f_tank_ghz_lscale  26.51 GHz\n"
                                "own:study:pout_dbm_lscale  -0.01 dBm\n")
        status, text = self.run_main()
        self.assertEqual(status, 0, text)
        self.assertIn("held by the pending row: own:study:pout_dbm_lscale", text)
        self.pending.write_text("own:study:f_tank_ghz  26.51 GHz\nown:study:pout_dbm  -0.01 dBm\n")
        self.assertEqual(self.run_main()[0], 1)

    def test_the_hand_check_holds_three_percent_either_way(self):
        for study_over_hand, status in [(1.029, 0), (1.031, 1), (0.971, 0), (0.969, 1)]:
            with self.subTest(study_over_hand=study_over_hand):
                self.write_hand(24.1 / study_over_hand)
                result, text = self.run_main()
                self.assertEqual(result, status, text)
                self.assertIn("f_tank_hand", text)
                if status:
                    self.assertIn("no row own:study:f_tank_hand holds it", text)
        self.pending.write_text("own:study:f_tank_hand  study 3.2 percent below\n")
        status, text = self.run_main()
        self.assertEqual(status, 0, text)
        self.assertIn("held by the pending row: own:study:f_tank_hand", text)

    def test_a_bad_hand_file_fails(self):
        good = self.hand.read_text()
        for name, text, message in [
            ("missing key", good.replace("node_capacitance_f", "# node_capacitance_f"),
             "no node_capacitance_f"),
            ("garbled line", good + "wiring of the tank\n", "is not key = number"),
            ("garbled value", good.replace("wiring_f = ", "wiring_f = x"), "is not key = number"),
            ("negative value", good.replace("wiring_f = ", "wiring_f = -"), "is not a positive number"),
            ("zero value", good.replace("idle_transistor_f = 4.3588402522765144e-14", "idle_transistor_f = 0"),
             "is not a positive number"),
            ("infinite value", good.replace("wiring_f = 1.3820930000000002e-13", "wiring_f = inf"),
             "is not a positive number"),
            ("repeated key", good + "tank_hz = 2.41e10\n", "tank_hz is given twice"),
        ]:
            with self.subTest(name):
                self.hand.write_text(text)
                status, output = self.run_main()
                self.assertEqual(status, 1)
                self.assertIn(message, output)
        self.hand.unlink()
        status, output = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("hand file", output)

    def test_a_hand_file_whose_tank_disagrees_with_its_l_and_c_fails(self):
        self.write_hand(24.1, tank_hz=24.1e9 * 1.0011)
        status, text = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("disagrees", text)
        self.write_hand(24.1, inductance=INDUCTANCE_H * 1.003)
        self.assertEqual(self.run_main()[0], 1)
        self.write_hand(24.1, tank_hz=24.1e9 * 0.9991)
        status, text = self.run_main()
        self.assertEqual(status, 0, text)

    def test_a_missing_run_or_figure_fails(self):
        (self.states / "tt_lscale_1.0_vdd_3.3" / "run.log").write_text("no figure here\n")
        self.assertEqual(self.run_main()[0], 1)
        self.tearDown()
        self.setUp()
        self.write("tt", 24.1, [4.9, 4.9, 4.9])
        self.assertEqual(self.run_main()[0], 1)
        self.tearDown()
        self.setUp()
        self.write("slow_hot", 22.0, [3.8, 3.8, 3.8], "1.07")
        self.assertEqual(self.run_main()[0], 1)
        for lscale in ("1.0", "0.93", "1.07"):
            with self.subTest(lscale=lscale):
                self.tearDown()
                self.setUp()
                shutil.rmtree(self.states / f"slow_hot_lscale_{lscale}_vdd_3.3")
                status, text = self.run_main()
                self.assertEqual(status, 1)
                self.assertIn(f"0 states runs at slow_hot lscale {float(lscale):g} ", text)
        shutil.rmtree(self.out)
        status, text = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("is missing", text)

    def test_lscale_read_as_a_number(self):
        for corner in ("tt", "slow_hot"):
            for old, new in [("1.0", "1"), ("0.93", "0.930")]:
                (self.states / f"{corner}_lscale_{old}_vdd_3.3").rename(
                    self.states / f"{corner}_lscale_{new}_vdd_3.3")
        status, text = self.run_main()
        self.assertEqual(status, 0, text)
        self.assertIn("tt 1 ", text)

    def test_two_runs_at_a_corner_and_lscale_or_another_supply_fail(self):
        shutil.copytree(self.states / "tt_lscale_1.0_vdd_3.3", self.states / "tt_lscale_1_vdd_3.3")
        status, text = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("2 states runs at tt lscale 1 ", text)
        shutil.rmtree(self.states / "tt_lscale_1_vdd_3.3")
        shutil.copytree(self.states / "slow_hot_lscale_0.93_vdd_3.3",
                        self.states / "slow_hot_vdd_3.3_lscale_0.93")
        status, text = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("2 states runs at slow_hot lscale 0.93 ", text)
        shutil.rmtree(self.states / "slow_hot_vdd_3.3_lscale_0.93")
        (self.states / "tt_lscale_1.0_vdd_3.3").rename(self.states / "tt_lscale_1.0_vdd_3.0")
        status, text = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("is not a run at 3.3 V", text)
        (self.states / "tt_lscale_1.0_vdd_3.0").rename(self.states / "tt_vdd_3.3")
        status, text = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("names no lscale", text)

    def test_a_run_at_another_lscale_or_a_garbled_name_fails(self):
        self.write("tt", 24.1, [4.9] * 4, "1.2")
        status, text = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("is at lscale 1.2, not one of 0.93, 1, 1.07", text)
        shutil.rmtree(self.states / "tt_lscale_1.2_vdd_3.3")
        self.write("tt", 24.1, [4.9] * 4, "high")
        status, text = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("is not a corner then _NAME_VALUE pairs", text)

    def test_a_garbled_figure_fails(self):
        self.write("tt", 24.1, [4.9] * 4, tank_text="fast")
        status, text = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("is not name = number", text)

    def test_limits_without_the_rows_fail(self):
        self.limits.write_text(LIMITS.replace('name = "tank"', 'name = "tank_other"'))
        status, text = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("no row tank", text)
        self.limits.write_text("kind = [garbled")
        self.assertEqual(self.run_main()[0], 1)

    def test_a_missing_pending_list_fails(self):
        self.pending.unlink()
        self.assertEqual(self.run_main()[0], 1)

    def test_the_old_usage_is_refused(self):
        err = io.StringIO()
        with contextlib.redirect_stderr(err):
            status = judge_study.main(["judge_study.py", str(self.out), str(self.limits),
                                       str(self.pending)])
        self.assertEqual(status, 2)
        self.assertIn("usage: judge_study.py OUT LIMITS PENDING HAND", err.getvalue())


if __name__ == "__main__":
    unittest.main()
