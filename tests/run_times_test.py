#!/usr/bin/env python3
import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "study"))
import run_times  # noqa: E402


def write_log(root, place, bench, run, cpu):
    folder = Path(root) / place / bench / run
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["tran 2p 40n", "Total analysis time (seconds) = 1.5", "tran 2p 40n",
             f"Total analysis time (seconds) = {cpu}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


class RunTimes(unittest.TestCase):
    def setUp(self):
        self.temp = tempfile.TemporaryDirectory()
        self.root = Path(self.temp.name)

    def tearDown(self):
        self.temp.cleanup()

    def run_main(self):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = run_times.main(["run_times.py", str(self.root)])
        return status, out.getvalue() + err.getvalue()

    def test_totals_by_hand(self):
        write_log(self.root, "spec", "wake", "tt", 30.5)
        write_log(self.root, "spec", "wake", "slow_hot", 40.0)
        write_log(self.root, "faults/bias_cap_x10/run/spec", "wake", "tt", 100.0)
        table = run_times.totals(run_times.runs(self.root))
        self.assertEqual(table[("spec", "wake")][:2], (2, 70.5))
        self.assertEqual(table[("fault bias_cap_x10", "wake")][:2], (1, 100.0))
        status, text = self.run_main()
        self.assertEqual(status, 0, text)
        self.assertIn("all runs: 3, 170.5 cpu_s", text)

    def test_the_run_of_most_cpu_in_either_order(self):
        for first, second in [(10.0, 20.0), (20.0, 10.0)]:
            with self.subTest(first=first):
                self.tearDown()
                self.setUp()
                write_log(self.root, "spec", "states", "a", first)
                write_log(self.root, "spec", "states", "b", second)
                slowest = run_times.totals(run_times.runs(self.root))[("spec", "states")][2]
                self.assertEqual(slowest, ("a", 20.0) if first > second else ("b", 20.0))

    def test_a_log_without_the_lines_fails(self):
        write_log(self.root, "spec", "wake", "tt", 30.5)
        folder = self.root / "spec" / "leak" / "tt_sample_1"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("leak run without rusage\n")
        status, text = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("no line 'Total analysis time", text)

    def test_a_garbled_time_fails(self):
        write_log(self.root, "spec", "wake", "tt", "thirty")
        status, text = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("is no number", text)

    def test_no_run_fails(self):
        self.assertEqual(self.run_main()[0], 1)


if __name__ == "__main__":
    unittest.main()
