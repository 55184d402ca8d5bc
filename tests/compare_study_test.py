#!/usr/bin/env python3
import contextlib
import io
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import compare_study  # noqa: E402
from judge_study_test import LIMITS  # noqa: E402

# tank in GHz and the four pout_dbm of each study at each corner and lscale
CORE = {
    ("tt", "1.0"): (23.3, [1.8, 1.7, 1.75, 1.8]),
    ("slow_hot", "1.0"): (22.7, [0.5, 0.46, 0.5, 0.48]),
}
CELLS = {
    ("tt", "0.93"): (24.9, [4.2] * 4),
    ("tt", "1.0"): (24.1, [4.6, 4.5, 4.55, 4.6]),
    ("tt", "1.07"): (23.3, [4.6] * 4),
    ("slow_hot", "0.93"): (24.3, [3.3] * 4),
    ("slow_hot", "1.0"): (23.4, [3.5, 3.45, 3.5, 3.5]),
    ("slow_hot", "1.07"): (22.6, [3.4] * 4),
}


class CompareStudy(unittest.TestCase):
    def setUp(self):
        self.temp = tempfile.TemporaryDirectory()
        self.root = Path(self.temp.name)
        self.limits = self.root / "limits.toml"
        self.limits.write_text(LIMITS)
        self.core = self.root / "core"
        self.cells = self.root / "cells"
        for out, runs in ((self.core, CORE), (self.cells, CELLS)):
            for (corner, lscale), (tank, pouts) in runs.items():
                self.write(out, corner, tank, pouts, lscale)

    def tearDown(self):
        self.temp.cleanup()

    def write(self, out, corner, tank, pouts, lscale="1.0"):
        run = out / "spec" / "states" / f"{corner}_lscale_{lscale}_vdd_3.3"
        run.mkdir(parents=True, exist_ok=True)
        (run / "run.log").write_text(f"f_tank_ghz = {tank}\nvce_switch_v = 1.4\n")
        (run / "post.log").write_text("".join(f"pout_dbm = {p}\n" for p in pouts))

    def run_main(self, *lscales):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = compare_study.main(["compare_study.py", str(self.core), str(self.cells),
                                         str(self.limits), *(lscales or ("1",))])
        return status, out.getvalue() + err.getvalue()

    def line(self, text, corner):
        return next(line.split() for line in text.splitlines() if line.startswith(corner + " "))

    def test_figures_side_by_side(self):
        status, text = self.run_main()
        self.assertEqual(status, 0, text)
        self.assertEqual(self.line(text, "tt"),
                         ["tt", "1", "23.300", "24.100", "-0.800", "1.700", "4.500", "-2.800"])
        self.assertEqual(self.line(text, "slow_hot"),
                         ["slow_hot", "1", "22.700", "23.400", "-0.700", "0.460", "3.450", "-2.990"])

    def test_the_study_runs_at_other_lscale_are_passed_over(self):
        for corner in ("tt", "slow_hot"):
            self.write(self.core, corner, 24.0, [1.0] * 4, "0.93")
        status, text = self.run_main("0.93", "1")
        self.assertEqual(status, 0, text)
        self.assertEqual(len([line for line in text.splitlines() if line.startswith("tt ")]), 2)

    def test_a_missing_run_or_figure_fails(self):
        shutil.rmtree(self.core / "spec" / "states" / "slow_hot_lscale_1.0_vdd_3.3")
        status, text = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("no states run at slow_hot lscale 1", text)

        self.tearDown()
        self.setUp()
        self.write(self.core, "tt", 23.3, [1.8, 1.7, 1.75])
        status, text = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("1 f_tank_ghz and 3 pout_dbm", text)

        self.tearDown()
        self.setUp()
        (self.cells / "spec" / "states" / "tt_lscale_1.0_vdd_3.3" / "run.log").write_text("")
        status, text = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("0 f_tank_ghz", text)

        self.tearDown()
        self.setUp()
        shutil.rmtree(self.cells)
        status, text = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("is missing", text)

    def test_a_garbled_figure_or_lscale_fails(self):
        self.write(self.core, "tt", "nan", [1.8] * 4)
        status, text = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("is not a number", text)
        self.assertEqual(self.run_main("one")[0], 2)


if __name__ == "__main__":
    unittest.main()
