#!/usr/bin/env python3
import contextlib
import io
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


class JudgeStudy(unittest.TestCase):
    def setUp(self):
        self.temp = tempfile.TemporaryDirectory()
        self.root = Path(self.temp.name)
        self.limits = self.root / "limits.toml"
        self.limits.write_text(LIMITS)
        self.pending = self.root / "pending"
        self.pending.write_text("kemiq:spec:pout    mixer block layout not drawn\n")
        self.out = self.root / "sim"
        self.write("tt", 24.1, [4.9, 4.91, 4.9, 4.91])
        self.write("slow_hot", 22.8, [4.0, 4.1, 4.0, 4.1])

    def tearDown(self):
        self.temp.cleanup()

    def write(self, corner, tank, pouts, tank_text=None):
        run = self.out / "spec" / "states" / f"{corner}_lscale_1.0_vdd_3.3"
        run.mkdir(parents=True, exist_ok=True)
        (run / "run.log").write_text(f"f_tank_ghz = {tank_text or tank}\nvce_switch_v = 1.4\n")
        (run / "post.log").write_text("".join(f"pout_dbm = {p}\n" for p in pouts) + "vce_min_v = 0.46\n")

    def run_main(self):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = judge_study.main(["judge_study.py", str(self.out), str(self.limits), str(self.pending)])
        return status, out.getvalue() + err.getvalue()

    def test_met_everywhere_passes(self):
        status, text = self.run_main()
        self.assertEqual(status, 0, text)
        self.assertNotIn("missed", text)

    def test_just_past_each_limit_fails(self):
        for corner, tank, pouts in [
            ("tt", 21.69, [4.9] * 4),
            ("tt", 26.51, [4.9] * 4),
            ("tt", 24.1, [4.9, -0.01, 4.9, 4.9]),
            ("slow_hot", 22.8, [1.49, 4.0, 4.0, 4.0]),
        ]:
            with self.subTest(corner=corner, tank=tank, pouts=pouts):
                self.tearDown()
                self.setUp()
                self.write(corner, tank, pouts)
                self.assertEqual(self.run_main()[0], 1)

    def test_just_within_each_limit_passes(self):
        self.write("tt", 21.71, [0.01, 4.9, 4.9, 4.9])
        self.write("slow_hot", 26.49, [1.51, 4.0, 4.0, 4.0])
        status, text = self.run_main()
        self.assertEqual(status, 0, text)

    def test_the_least_state_in_either_order(self):
        for pouts in ([1.2, 4.0, 4.0, 4.0], [4.0, 4.0, 4.0, 1.2]):
            with self.subTest(pouts=pouts):
                self.write("slow_hot", 22.8, pouts)
                corners, tank, pout_min = judge_study.limits(self.limits)
                rows = judge_study.judge(self.out, corners, tank, pout_min)
                margin = [row for row in rows if row[1] == "slow_hot margin"][0]
                self.assertEqual(margin[2], 1.2)
                self.assertEqual(margin[3], 1.5)
                self.assertTrue(judge_study.missed(margin))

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

    def test_a_missing_run_or_figure_fails(self):
        (self.out / "spec" / "states" / "tt_lscale_1.0_vdd_3.3" / "run.log").write_text("no figure here\n")
        self.assertEqual(self.run_main()[0], 1)
        self.tearDown()
        self.setUp()
        self.write("tt", 24.1, [4.9, 4.9, 4.9])
        self.assertEqual(self.run_main()[0], 1)
        self.tearDown()
        self.setUp()
        for log in (self.out / "spec" / "states" / "slow_hot_lscale_1.0_vdd_3.3").iterdir():
            log.unlink()
        (self.out / "spec" / "states" / "slow_hot_lscale_1.0_vdd_3.3").rmdir()
        status, text = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("0 states runs at slow_hot", text)

    def test_two_runs_at_a_corner_or_another_supply_fail(self):
        (self.out / "spec" / "states" / "tt_lscale_1.07_vdd_3.3").mkdir()
        status, text = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("2 states runs at tt", text)
        (self.out / "spec" / "states" / "tt_lscale_1.07_vdd_3.3").rmdir()
        (self.out / "spec" / "states" / "tt_lscale_1.0_vdd_3.3").rename(self.out / "spec" / "states" / "tt_vdd_3.0")
        status, text = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("is not a run at 3.3 V", text)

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


if __name__ == "__main__":
    unittest.main()
