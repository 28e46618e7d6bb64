"""Tests of the start-up figures and the bias wait ratio."""
import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import startup  # noqa: E402

NETS = startup.NETS


def printout(settle, run_ns=1000.0, worst=None, tstop_ns=None):
    lines = []
    for net, value in zip(NETS, settle):
        lines += [f"target_mv_{net} = 300", f"end_error_mv_{net} = 1e-6", f"settle_ns_{net} = {value}"]
    lines.append(f"tstop_ns = {run_ns if tstop_ns is None else tstop_ns}")
    lines.append(f"run_ns = {run_ns}")
    lines.append(f"settle_ns_worst = {max(settle) if worst is None else worst}")
    return "\n".join(lines) + "\n"


# SETTLING
class Settling(unittest.TestCase):
    def test_known_values(self):
        result = startup.settling(printout([10.0, 12.0, 11.0, 200.0, 70.0]))
        self.assertEqual(result["settle_ns_pbias_mux"], 200.0)
        self.assertEqual(result["settle_ns_nbias_pre"], 12.0)
        self.assertEqual(result["settle_ns_worst"], 200.0)

    def test_worst_in_both_orders(self):
        first = startup.settling(printout([300.0, 12.0, 11.0, 200.0, 70.0]))
        last = startup.settling(printout([10.0, 12.0, 11.0, 200.0, 300.0]))
        self.assertEqual(first["settle_ns_worst"], 300.0)
        self.assertEqual(last["settle_ns_worst"], 300.0)

    def test_missing_figure_fails(self):
        text = printout([10.0, 12.0, 11.0, 200.0, 70.0]).replace("settle_ns_pbias_pre = 70.0\n", "")
        with self.assertRaises(SystemExit):
            startup.settling(text)

    def test_garbled_figure_fails(self):
        for bad in ("nan", "inf", "70.0.1", "x"):
            text = printout([10.0, 12.0, 11.0, 200.0, 70.0]).replace("settle_ns_pbias_pre = 70.0", f"settle_ns_pbias_pre = {bad}")
            with self.assertRaises(SystemExit):
                startup.settling(text)

    def test_unsettled_fails(self):
        with self.assertRaises(SystemExit):
            startup.settling(printout([10.0, 12.0, 11.0, 999.9, 70.0]))
        with self.assertRaises(SystemExit):
            startup.settling(printout([10.0, 12.0, 11.0, 501.0, 70.0]))

    def test_short_run_fails(self):
        with self.assertRaises(SystemExit):
            startup.settling(printout([10.0, 12.0, 11.0, 200.0, 70.0], run_ns=600.0, tstop_ns=1000.0))

    def test_zero_settling_fails(self):
        with self.assertRaises(SystemExit):
            startup.settling(printout([0.0, 0.0, 0.0, 0.0, 0.0]))

    def test_disagreeing_worst_fails(self):
        with self.assertRaises(SystemExit):
            startup.settling(printout([10.0, 12.0, 11.0, 200.0, 70.0], worst=70.0))

    def test_empty_log_fails(self):
        with self.assertRaises(SystemExit):
            startup.settling("")


# BIAS WAIT
class BiasWait(unittest.TestCase):
    def run_with(self, printouts, runs_ns=(500, 1000)):
        """startup() on canned printouts by run length, returning the result and the lengths run."""
        lengths = []

        def run(deck_path, folder, params, **options):
            lengths.append(params["tstop"])
            return printouts[params["tstop"]]
        original_prepare, original_run = startup.deck.prepare, startup.deck.run
        startup.deck.prepare = lambda folder, corner: None
        startup.deck.run = run
        try:
            return startup.startup("/tmp/unused", "tt", 100, runs_ns), lengths
        finally:
            startup.deck.prepare, startup.deck.run = original_prepare, original_run

    def test_ratio(self):
        result, lengths = self.run_with({"500n": printout([10.0, 12.0, 11.0, 50.0, 20.0], run_ns=500.0)})
        self.assertEqual(lengths, ["500n"])
        self.assertEqual(result["bias_wait_ns"], 200.0)
        self.assertEqual(result["bias_wait_ratio"], 4.0)

    def test_unsettled_short_run_runs_again(self):
        result, lengths = self.run_with({"500n": printout([10.0, 12.0, 11.0, 300.0, 20.0], run_ns=500.0),
                                         "1000n": printout([10.0, 12.0, 11.0, 300.0, 20.0])})
        self.assertEqual(lengths, ["500n", "1000n"])
        self.assertEqual(result["settle_ns_worst"], 300.0)
        self.assertAlmostEqual(result["bias_wait_ratio"], 200.0 / 300.0)

    def test_unsettled_long_run_fails(self):
        with self.assertRaises(SystemExit):
            self.run_with({"500n": printout([10.0, 12.0, 11.0, 300.0, 20.0], run_ns=500.0),
                           "1000n": printout([10.0, 12.0, 11.0, 600.0, 20.0])})

    def test_failed_run_is_not_repeated(self):
        with self.assertRaises(SystemExit):
            self.run_with({"500n": printout([10.0, 12.0, 11.0, 50.0, 20.0], run_ns=300.0, tstop_ns=500.0)})


if __name__ == "__main__":
    unittest.main()
