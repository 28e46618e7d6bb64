"""Tests of the reference divider's settling figures."""
import math
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import cal_tables  # noqa: E402

ENABLE_NS = 0.6
SETTLED_V = 0.5


def printout(tau_ns=4.0, excess_v=0.16, count=cal_tables.DIVIDER_SAMPLES, run_ns=None, drop=None):
    """The divider deck's lines for an exponential fall from enable, sampled before each edge."""
    times = [2.5 + 2.0 * k - 0.02 for k in range(count)]
    tstop = ENABLE_NS + 2.0 * count + 0.5
    lines = [f"divider_enable_ns = {ENABLE_NS}", f"divider_rest_v = {SETTLED_V + excess_v}"]
    for k, time in enumerate(times):
        level = SETTLED_V + excess_v * math.exp(-(time - ENABLE_NS) / tau_ns)
        lines += [f"divider_t_ns_k{k} = {time}", f"divider_v_k{k} = {level:.9f}", f"divider_node_v_k{k} = 0.5"]
    lines += [f"divider_samples = {count}", f"divider_tstop_ns = {tstop}",
              f"divider_run_ns = {tstop if run_ns is None else run_ns}"]
    if drop:
        lines = [line for line in lines if not line.startswith(drop + " ")]
    return "\n".join(lines) + "\n"


def settle_ns(tau_ns, excess_v, quarter_v):
    return tau_ns * math.log(excess_v / quarter_v)


# SETTLING
class Settling(unittest.TestCase):
    def test_known_values(self):
        result = cal_tables.divider_settling(printout(), 0.2e-3)
        self.assertAlmostEqual(result["settle_ns"], settle_ns(4.0, 0.16, 0.2e-3), delta=0.3)
        self.assertAlmostEqual(result["tau_ns"], 4.0, delta=0.05)
        self.assertAlmostEqual(result["first_excess_mv"], 160 * math.exp(-1.88 / 4.0), delta=0.01)
        self.assertEqual(len(result["excess_v"]), cal_tables.DIVIDER_SAMPLES)
        self.assertAlmostEqual(result["excess_v"][-1], 0.0, delta=1e-6)

    def test_twice_the_time_constant(self):
        fast = cal_tables.divider_settling(printout(tau_ns=2.5, excess_v=0.16), 0.2e-3)
        slow = cal_tables.divider_settling(printout(tau_ns=5.0, excess_v=0.16), 0.2e-3)
        self.assertAlmostEqual(fast["settle_ns"], settle_ns(2.5, 0.16, 0.2e-3), delta=0.3)
        self.assertAlmostEqual(slow["settle_ns"], settle_ns(5.0, 0.16, 0.2e-3), delta=0.4)
        self.assertAlmostEqual(slow["tau_ns"], 5.0, delta=0.1)

    def test_quarter_code_sets_the_band(self):
        wide = cal_tables.divider_settling(printout(), 0.4e-3)["settle_ns"]
        narrow = cal_tables.divider_settling(printout(), 0.1e-3)["settle_ns"]
        self.assertAlmostEqual(narrow - wide, 4.0 * math.log(4), delta=0.4)

    def test_missing_figure_fails(self):
        for name in ("divider_v_k10", "divider_t_ns_k0", "divider_enable_ns", "divider_samples", "divider_run_ns"):
            with self.assertRaises(SystemExit, msg=name):
                cal_tables.divider_settling(printout(drop=name), 0.2e-3)

    def test_garbled_figure_fails(self):
        for bad in ("nan", "x", "0.5.1"):
            text = printout().replace("divider_v_k20 = ", f"divider_v_k20 = {bad}#")
            with self.assertRaises(SystemExit, msg=bad):
                cal_tables.divider_settling(text, 0.2e-3)

    def test_empty_log_fails(self):
        with self.assertRaises(SystemExit):
            cal_tables.divider_settling("", 0.2e-3)

    def test_short_run_fails(self):
        with self.assertRaises(SystemExit):
            cal_tables.divider_settling(printout(run_ns=40.0), 0.2e-3)

    def test_wrong_count_fails(self):
        with self.assertRaises(SystemExit):
            cal_tables.divider_settling(printout(count=cal_tables.DIVIDER_SAMPLES - 1), 0.2e-3)

    def test_unsettled_fails(self):
        with self.assertRaises(SystemExit):
            cal_tables.divider_settling(printout(tau_ns=40.0), 0.2e-3)

    def test_drift_at_the_end_fails(self):
        with self.assertRaises(SystemExit):
            cal_tables.divider_settling(printout(tau_ns=13.0, excess_v=0.02), 0.2e-3)

    def test_settled_at_first_decision_fails(self):
        with self.assertRaises(SystemExit):
            cal_tables.divider_settling(printout(excess_v=0.1e-3), 0.2e-3)


# QUARTER CODE
class QuarterCode(unittest.TestCase):
    def test_linear_table(self):
        levels = [0.58 - 0.8e-3 * code for code in range(128)]
        code, quarter = cal_tables.quarter_code(levels, 0.58 - 0.8e-3 * 70.2)
        self.assertEqual(code, 70)
        self.assertAlmostEqual(quarter, 0.2e-3, delta=1e-9)

    def test_slope_read_near_the_code(self):
        levels = [0.58 - 0.4e-3 * code for code in range(64)]
        levels += [levels[-1] - 1.2e-3 * (code + 1) for code in range(64)]
        low = cal_tables.quarter_code(levels, levels[30])
        high = cal_tables.quarter_code(levels, levels[100])
        self.assertEqual((low[0], high[0]), (30, 100))
        self.assertAlmostEqual(low[1], 0.1e-3, delta=1e-9)
        self.assertAlmostEqual(high[1], 0.3e-3, delta=1e-9)

    def test_flat_table_fails(self):
        with self.assertRaises(SystemExit):
            cal_tables.quarter_code([0.5] * 128, 0.5)


if __name__ == "__main__":
    unittest.main()
