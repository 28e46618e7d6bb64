"""Tests of the ngspice cost counts: the report added to each deck, its parsing and the bench totals."""
import pathlib
import sys
import unittest
from unittest import mock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import bench_times  # noqa: E402
import deck  # noqa: E402

REPORT = """Total elapsed time (seconds) = 1.082
Total iterations = 784
Transient iterations = 450
Transient timepoints = 226
Accepted timepoints = 226
Rejected timepoints = 1
Total analysis time (seconds) = 1.05739
Transient iterations for the last time point = 0
"""

LOG = """figures at tt from schematic transistor simulation, model_ figures from the link model
eye_height_mv = 151.2
bench_cpu_s = 1234.5
bench_timepoints = 98765
bench_iterations = 201234
bench_seconds = 1300.2
"""


# READING A RUN'S COUNTS

class ReadCounts(unittest.TestCase):
    def test_known_report(self):
        self.assertEqual(deck.read_counts("lane_sim_done = 1\n" + REPORT), (226, 784))

    def test_last_report_wins(self):
        first = REPORT.replace("= 784", "= 12").replace("timepoints = 226", "timepoints = 5")
        self.assertEqual(deck.read_counts(first + "echo\n" + REPORT), (226, 784))

    def test_dc_run_counts_no_timepoints(self):
        report = "Total iterations = 52\nTransient iterations = 0\nTransient timepoints = 0\n"
        self.assertEqual(deck.read_counts(report), (0, 52))

    def test_missing_line_fails(self):
        for name in ("Total iterations", "Transient timepoints"):
            text = "\n".join(line for line in REPORT.splitlines() if not line.startswith(name))
            self.assertIsNone(deck.read_counts(text), name)

    def test_garbled_line_fails(self):
        for bad in ("Total iterations = 7.5e2", "Total iterations = -784", "Total iterations = nan",
                    "Total iterations = "):
            self.assertIsNone(deck.read_counts(REPORT.replace("Total iterations = 784", bad)), bad)
        self.assertIsNone(deck.read_counts(REPORT.replace("timepoints = 226\nAccepted", "timepoints = 2x6\nAccepted")))

    def test_no_report_fails(self):
        self.assertIsNone(deck.read_counts("no circuit loaded\n"))


# THE REPORT ADDED TO A DECK

class WithCounts(unittest.TestCase):
    CONTROL = "title\nr1 a 0 1k\n.control\nop\nif x = 1\n  quit\nend\n.endc\n.end\n"

    def test_report_before_end(self):
        text = deck.with_counts(self.CONTROL)
        self.assertTrue(text.endswith(".endc\n" + deck.COUNT_BLOCK + ".end\n"))

    def test_report_before_each_quit(self):
        self.assertIn("  rusage all\n  quit\n", deck.with_counts(self.CONTROL))
        self.assertIn("rusage all\nexit 1\n", deck.with_counts(self.CONTROL.replace("  quit", "exit 1")))

    def test_quit_outside_control_untouched(self):
        text = deck.with_counts("title\nexit a 0 b 0 1\n.control\nop\n.endc\n.end\n")
        self.assertIn("title\nexit a 0 b 0 1\n", text)

    def test_added_once(self):
        once = deck.with_counts(self.CONTROL)
        self.assertEqual(deck.with_counts(once), once)

    def test_deck_without_end(self):
        text = deck.with_counts("title\n.control\nop\n.endc\n")
        self.assertTrue(text.endswith(".endc\n" + deck.COUNT_BLOCK))

    def test_deck_without_control_gets_acct(self):
        text = deck.with_counts("title\nr1 a 0 1k\n.tran 1p 1n\n.print tran v(a)\n.end\n")
        self.assertEqual(text.splitlines()[1], ".option acct")
        self.assertNotIn(".control", text)


# BENCH TOTALS

class BenchCounts(unittest.TestCase):
    def test_sums_every_run(self):
        with mock.patch.object(deck, "COUNT_RUNS", [(226, 784), (0, 52), (1000, 2500)]):
            self.assertEqual(deck.bench_counts(), (1226, 3336))

    def test_no_runs_is_zero(self):
        with mock.patch.object(deck, "COUNT_RUNS", []):
            self.assertEqual(deck.bench_counts(), (0, 0))

    def test_run_without_counts_fails(self):
        with mock.patch.object(deck, "COUNT_RUNS", [(226, 784), None]):
            with self.assertRaises(SystemExit):
                deck.bench_counts()


class BenchLog(unittest.TestCase):
    def test_known_log(self):
        self.assertEqual(bench_times.read_log(LOG), {"seconds": 1300.2, "cpu_s": 1234.5,
                                                     "timepoints": 98765, "iterations": 201234})

    def test_flow_log_of_zeros(self):
        log = "bench_cpu_s = 0.0\nbench_timepoints = 0\nbench_iterations = 0\nbench_seconds = 812.4\n"
        self.assertEqual(bench_times.read_log(log), {"seconds": 812.4, "cpu_s": 0.0, "timepoints": 0,
                                                     "iterations": 0})

    def test_missing_line_fails(self):
        for name in ("bench_cpu_s", "bench_timepoints", "bench_iterations", "bench_seconds"):
            text = "\n".join(line for line in LOG.splitlines() if not line.startswith(name))
            self.assertIsNone(bench_times.read_log(text), name)

    def test_garbled_line_fails(self):
        for good, bad in (("bench_timepoints = 98765", "bench_timepoints = 9.8e4"),
                          ("bench_iterations = 201234", "bench_iterations = many"),
                          ("bench_timepoints = 98765", "bench_timepoints = 98765 points"),
                          ("bench_cpu_s = 1234.5", "bench_cpu_s = nan")):
            self.assertIsNone(bench_times.read_log(LOG.replace(good, bad)), bad)


if __name__ == "__main__":
    unittest.main()
