#!/usr/bin/env python3
import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "study"))
import compare_forms  # noqa: E402


def write_run(root, bench, run, lines, log="post.log"):
    folder = Path(root) / "spec" / bench / run
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text("".join(f"{line}\n" for line in lines))


class CompareForms(unittest.TestCase):
    def setUp(self):
        self.temp = tempfile.TemporaryDirectory()
        self.full = Path(self.temp.name) / "full"
        self.short = Path(self.temp.name) / "short"

    def tearDown(self):
        self.temp.cleanup()

    def run_main(self):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = compare_forms.main(["compare_forms.py", str(self.full), str(self.short)])
        return status, out.getvalue() + err.getvalue()

    def wake(self, full, short):
        write_run(self.full, "wake", "tt_vdd_3.3", [f"t_wake_ns = {full}"])
        write_run(self.short, "wake", "tt_vdd_3.3", [f"t_wake_ns = {short}"])

    def test_within_the_limit_passes(self):
        self.wake(7.1, 7.29)
        status, text = self.run_main()
        self.assertEqual(status, 0, text)
        self.assertIn("1 within, 0 over, 0 refused", text)

    def test_just_past_the_limit_fails(self):
        self.wake(7.1, 7.31)
        status, text = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("over", text)

    def test_just_past_each_limit_fails(self):
        for bench, figure, limit in [
            ("states", "pout_dbm", 0.05),
            ("states", "f_tank_ghz", 0.05),
            ("states", "vce_min_v", 0.005),
            ("states", "vce_max_v", 0.005),
            ("leak", "leak_dbc", 0.5),
        ]:
            with self.subTest(figure=figure):
                self.tearDown()
                self.setUp()
                base = 1.0
                others = [f"{name} = 1.0" for name in compare_forms.TOLERANCES[bench] if name != figure]
                write_run(self.full, bench, "tt_vdd_3.3", others + [f"{figure} = {base}"])
                write_run(self.short, bench, "tt_vdd_3.3",
                          others + [f"{figure} = {base + limit * 1.02}"])
                self.assertEqual(self.run_main()[0], 1)
                write_run(self.short, bench, "tt_vdd_3.3",
                          others + [f"{figure} = {base + limit * 0.98}"])
                self.assertEqual(self.run_main()[0], 0)

    def test_a_missing_figure_of_the_short_form_fails(self):
        write_run(self.full, "wake", "tt_vdd_3.3", ["t_wake_ns = 7.1"])
        write_run(self.short, "wake", "tt_vdd_3.3", ["settled = 1"])
        status, text = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("prints t_wake_ns 0 times", text)

    def test_a_missing_run_of_the_short_form_fails(self):
        write_run(self.full, "wake", "slow_hot_vdd_3.3", ["t_wake_ns = 7.1"])
        write_run(self.short, "wake", "tt_vdd_3.3", ["t_wake_ns = 7.1"])
        status, text = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("no run of the short form", text)

    def test_a_repeated_figure_is_compared_in_order(self):
        lines = ["pout_dbm = 4.90", "pout_dbm = 4.91", "f_tank_ghz = 24.1", "vce_min_v = 0.46",
                 "vce_max_v = 1.29", "vce_switch_v = 1.40", "veb_switch_v = -0.03"]
        write_run(self.full, "states", "tt_vdd_3.3", lines)
        swapped = ["pout_dbm = 4.91", "pout_dbm = 4.90"] + lines[2:]
        write_run(self.short, "states", "tt_vdd_3.3", swapped)
        self.assertEqual(self.run_main()[0], 0)
        write_run(self.short, "states", "tt_vdd_3.3", lines[1:])
        status, text = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("prints pout_dbm 1 times, the full form 2", text)

    def test_a_garbled_figure_fails(self):
        write_run(self.full, "wake", "tt_vdd_3.3", ["t_wake_ns = 7.1"])
        write_run(self.short, "wake", "tt_vdd_3.3", ["t_wake_ns = seven"])
        status, text = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("is not name = number", text)

    def test_no_run_at_all_fails(self):
        self.full.mkdir()
        self.short.mkdir()
        self.assertEqual(self.run_main()[0], 1)

    def test_the_largest_difference_in_either_order(self):
        for first, second in [(0.1, 0.15), (0.15, 0.1)]:
            with self.subTest(first=first):
                self.tearDown()
                self.setUp()
                write_run(self.full, "wake", "tt_vdd_3.3", ["t_wake_ns = 7.0"])
                write_run(self.short, "wake", "tt_vdd_3.3", [f"t_wake_ns = {7.0 + first}"])
                write_run(self.full, "wake", "slow_hot_vdd_3.3", ["t_wake_ns = 8.0"])
                write_run(self.short, "wake", "slow_hot_vdd_3.3", [f"t_wake_ns = {8.0 + second}"])
                rows, refusals = compare_forms.compare(self.full, self.short)
                self.assertEqual(refusals, [])
                largest = compare_forms.worst(rows)[("wake", "t_wake_ns")]
                self.assertEqual(largest[1], "tt_vdd_3.3" if first > second else "slow_hot_vdd_3.3")
                self.assertAlmostEqual(abs(largest[6]), 0.15)


if __name__ == "__main__":
    unittest.main()
