"""Tests of the bench script's own arithmetic: termination error, switched share, figures."""
import importlib.machinery
import importlib.util
import math
import pathlib
import tempfile
import unittest
from unittest import mock

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "mite_bench"


def load_script():
    # The script has no .py suffix, so it needs a loader of its own.
    loader = importlib.machinery.SourceFileLoader("mite_bench", str(SCRIPT))
    spec = importlib.util.spec_from_loader("mite_bench", loader)
    module = importlib.util.module_from_spec(spec)
    loader.exec_module(module)
    return module


mite_bench = load_script()


def levels(high, low, mid=50.0, codes=4, code=2):
    """Level tables at 50 ohm except the given values at one code."""
    table = {name: [50.0] * codes for name in ("high", "low", "mid")}
    table["high"][code], table["low"][code], table["mid"][code] = high, low, mid
    return table


# TERMINATION ERROR

MUX = {"slope_per_ps": 0.02, "slow_share": 0.19, "slow_tau_ps": 232.0, "fit_rms": 0.0}

class TerminationError(unittest.TestCase):
    def test_low_side_below_target(self):
        self.assertAlmostEqual(mite_bench.termination_error(2, levels(52.0, 45.0)), 10.0, places=9)

    def test_worst_level_in_both_orders(self):
        self.assertAlmostEqual(mite_bench.termination_error(2, levels(45.0, 52.0)), 10.0, places=9)
        self.assertAlmostEqual(mite_bench.termination_error(2, levels(55.0, 49.0)), 10.0, places=9)
        self.assertAlmostEqual(mite_bench.termination_error(2, levels(49.0, 55.0)), 10.0, places=9)

    def test_both_levels_low(self):
        self.assertAlmostEqual(mite_bench.termination_error(2, levels(48.0, 46.0)), 8.0, places=9)

    def test_reads_the_given_code_only(self):
        table = levels(52.0, 45.0)
        self.assertAlmostEqual(mite_bench.termination_error(1, table), 0.0, places=9)
        table["low"][1] = 56.0
        self.assertAlmostEqual(mite_bench.termination_error(1, table), 12.0, places=9)

    def test_mid_level_is_not_judged(self):
        self.assertAlmostEqual(mite_bench.termination_error(2, levels(51.0, 50.0, mid=40.0)), 2.0, places=9)

    def test_missing_level_or_code_fails(self):
        table = levels(52.0, 45.0)
        del table["low"]
        with self.assertRaises(KeyError):
            mite_bench.termination_error(2, table)
        with self.assertRaises(IndexError):
            mite_bench.termination_error(4, levels(52.0, 45.0))


# SWITCHED SHARE
class SwitchedShare(unittest.TestCase):
    def test_known_shares(self):
        self.assertAlmostEqual(mite_bench.switched_share(7.58, 0.42), 0.895, places=9)
        self.assertAlmostEqual(mite_bench.switched_share(6.0, 2.0), 0.5, places=9)
        self.assertAlmostEqual(mite_bench.switched_share(8.0, 0.0), 1.0, places=9)

    def test_swapped_or_broken_currents_fail(self):
        for on, off in ((0.42, 7.58), (4.0, 4.0), (0.0, 0.0), (8.0, -0.5)):
            with self.assertRaises(SystemExit):
                mite_bench.switched_share(on, off)

    def test_currents_scaled_by_the_share(self):
        scaled = mite_bench.switched_currents([8.0, 5.5, 0.0], 0.75)
        self.assertEqual(len(scaled), 3)
        for got, want in zip(scaled, [6.0, 4.125, 0.0]):
            self.assertAlmostEqual(got, want, places=12)

    def runs(self, on, off):
        """pad_edge with driver_run answering at code 0 and launch_path for the nominal and the
        raised supply, whose crossings come 0.4 and 0.6 ps earlier."""
        calls = []

        def driver_run(work, corner, tcode, n, dvdd=0.0):
            calls.append(("driver", n, dvdd))
            return {"edge_ps": 17.1, "tcross": 90e-12, "on_ma": on, "off_ma": off, "swing": 0.4, "db": 0.0}

        def launch_path(work, corner, tcode, dvdd=0.0):
            calls.append(("launch", 0, dvdd))
            crossings = [200e-12, 700e-12] if dvdd == 0 else [199.6e-12, 699.4e-12]
            return {"step": [0.0, 0.5, 1.0], "mux": MUX, "crossings": crossings}

        with mock.patch.object(mite_bench, "driver_run", driver_run), \
                mock.patch.object(mite_bench, "launch_path", launch_path):
            edge = mite_bench.pad_edge(pathlib.Path("unused"), "tt", 71)
        return edge, calls

    def write_pad(self, folder, times, diff):
        path = pathlib.Path(folder) / "pad_n0.txt"
        rows = ["time v(padp) v(padn)"] + [f"{t:.6e} {0.35 + d / 2:.6e} {0.35 - d / 2:.6e}"
                                             for t, d in zip(times, diff)]
        path.write_text("\n".join(rows) + "\n")
        return path

    def test_pad_step_of_a_known_ramp(self):
        # a 25 ps linear ramp from -0.2 to 0.2 V centred on tcross = 200 ps, written every 1 ps
        times = [k * 1e-12 for k in range(801)]
        diff = [max(-0.2, min(0.2, -0.2 + 0.4 * (t - 187.5e-12) / 25e-12)) for t in times]
        with tempfile.TemporaryDirectory() as folder:
            step = mite_bench.pad_step(self.write_pad(folder, times, diff), 200e-12)
        samples = 1062 + 1   # 531 ps of 0.5 ps samples, the whole samples within 8.5 UI
        self.assertEqual(len(step), samples)
        self.assertEqual(step[0], 0.0)
        self.assertEqual(step[-1], 1.0)
        at_cross = int(round(mite_bench.UI / mite_bench.STEP_SAMPLE))
        self.assertAlmostEqual(step[at_cross], 0.5, places=6)
        self.assertAlmostEqual(step[at_cross + 10], 0.7, places=6)

    def test_pad_step_short_or_falling_fails(self):
        times = [k * 1e-12 for k in range(801)]
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SystemExit):
                mite_bench.pad_step(self.write_pad(folder, times[:300], [0.0] * 300), 200e-12)
            with self.assertRaises(SystemExit):
                mite_bench.pad_step(self.write_pad(folder, times, [0.2 - t * 1e9 for t in times]), 200e-12)

    def test_pad_edge_from_the_code_0_transients(self):
        edge, calls = self.runs(7.58, 0.42)
        self.assertEqual(sorted(calls), [("driver", 0, 0.0), ("launch", 0, 0.0), ("launch", 0, mite_bench.DVDD)])
        self.assertAlmostEqual(edge["switched"], 0.895, places=9)
        self.assertAlmostEqual(edge["edge_ps"], 17.1, places=9)
        self.assertAlmostEqual(edge["delay_ps_per_v"], -0.5 / mite_bench.DVDD, places=6)
        self.assertEqual(edge["crossings"], [200e-12, 700e-12])

    def test_pad_edge_with_unequal_currents_in_both_orders(self):
        edge, _ = self.runs(6.0, 2.0)
        self.assertAlmostEqual(edge["switched"], 0.5, places=9)
        with self.assertRaises(SystemExit):
            self.runs(2.0, 6.0)

    def test_model_parameters_carry_the_switched_currents(self):
        codes = mite_bench.CODES
        main = [8.0 * (64 - n) / 64 for n in range(codes)]
        post = [8.0 * n / 64 for n in range(codes)]
        flat = [50.0] * mite_bench.TERM_CODES
        written = {}

        def driver_run(work, corner, tcode, n, dvdd=0.0):
            return {"edge_ps": 17.1, "tcross": 90e-12, "on_ma": 6.0, "off_ma": 2.0, "swing": 0.4, "db": 0.0}

        def run_model(params, *args):
            written["text"] = pathlib.Path(params).read_text()
            return "term_code = 70\ndeemph_code = 12\n"

        stubs = {"termination_code": lambda work, corner: 71,
                 "driver_dc": lambda work, corner, tcode: ("", main, post),
                 "driver_run": driver_run,
                 "replica_table": lambda work, corner: ("", [0.5] * mite_bench.TERM_CODES, 0.525),
                 "termination_levels": lambda work, corner: {"high": flat, "low": flat, "mid": flat},
                 "comparator_offset": lambda work, corner, seed: (0.0, 0.0),
                 "reference_settling": lambda work, corner, replica, reference: {
                     "settle_ns": 20.0, "excess_v": [0.0] * 40},
                 "launch_path": lambda work, corner, tcode, dvdd=0.0: {
                     "step": [0.0, 0.5, 1.0], "mux": MUX,
                     "crossings": [(100.0 + 62.5 * k) * 1e-12 for k in range(17)]},
                 "run_model": run_model}
        with tempfile.TemporaryDirectory() as folder, mock.patch("builtins.print"), \
                mock.patch.multiple(mite_bench, **stubs):
            _, _, tcode, n = mite_bench.lane_codes(pathlib.Path(folder), "tt")
        self.assertEqual((tcode, n), (70, 12))
        values = dict(line.split(" = ") for line in written["text"].splitlines() if " = " in line)
        self.assertAlmostEqual(float(values["i_main_ma_n0"]), 4.0, places=5)
        self.assertAlmostEqual(float(values["i_post_ma_n0"]), 0.0, places=9)
        self.assertAlmostEqual(float(values["i_main_ma_n20"]), 2.75, places=5)
        self.assertAlmostEqual(float(values["i_post_ma_n20"]), 1.25, places=5)
        self.assertAlmostEqual(float(values["mux_slow_share"]), 0.19, places=9)
        self.assertAlmostEqual(float(values["mux_slow_tau_ps"]), 232.0, places=9)
        self.assertAlmostEqual(float(values["mux_slope_per_ps"]), 0.02, places=9)
        self.assertEqual(values["pad_step_samples"], "3")
        self.assertEqual(values["launch_bits"], "28")
        self.assertEqual([values[f"launch_bit_k{k}"] for k in range(28)],
                         [str(bit) for bit in mite_bench.LAUNCH_BITS])
        self.assertEqual(values["launch_crossings"], "17")
        self.assertEqual(float(values["launch_crossing_ps_k0"]), 0.0)
        self.assertAlmostEqual(float(values["launch_crossing_ps_k16"]), 1000.0, places=6)
        self.assertAlmostEqual(float(values["path_delay_ps_per_v"]), 0.0, places=9)

    def test_mux_settling_of_a_known_step(self):
        # a linear edge through zero at 200 ps at 2% of the swing a ps, then 19% of the swing
        # left at the crossing that decays with 232 ps
        share, tau, slope = 0.19, 232e-12, 0.02e12
        times = [k * 0.5e-12 for k in range(2001)]
        low, high = -0.3, 0.3

        def level(t):
            x = t - 200e-12
            g = min(max(0.5 + slope * x, 0.0), 1.0)
            if x > 0:
                g = min(g, 1.0 - share * math.exp(-x / tau))
            return low + (high - low) * g
        mux = [level(t) for t in times]
        found = mite_bench.mux_settling(times, mux)
        self.assertAlmostEqual(found["slope_per_ps"], 0.02, places=4)
        self.assertAlmostEqual(found["slow_tau_ps"], 232.0, delta=2.0)
        self.assertAlmostEqual(found["slow_share"], share, delta=0.002)
        self.assertLess(found["fit_rms"], 1e-4)

    def test_path_settling_keeps_a_slow_part(self):
        # the known step above keeps its fit
        share, tau, slope = 0.19, 232e-12, 0.02e12
        times = [k * 0.5e-12 for k in range(2001)]

        def level(t):
            x = t - 200e-12
            g = min(max(0.5 + slope * x, 0.0), 1.0)
            if x > 0:
                g = min(g, 1.0 - share * math.exp(-x / tau))
            return -0.3 + 0.6 * g
        found = mite_bench.path_settling(times, [level(t) for t in times])
        self.assertAlmostEqual(found["slow_share"], share, delta=0.002)
        self.assertNotIn("settled_at_edge", found)

    def test_path_settling_of_a_fast_edge_has_no_slow_part(self):
        # two poles of 20 ps from -0.3 V at 200 ps, settled within a UI: the fit takes the edge
        # for its slow part (a share of 0.62)
        times = [k * 0.5e-12 for k in range(2001)]

        def level(t):
            x = max(t - 200e-12, 0.0) / 20e-12
            return -0.3 + 0.6 * (1.0 - (1.0 + x) * math.exp(-x))
        mux = [level(t) for t in times]
        self.assertGreaterEqual(mite_bench.mux_settling(times, mux)["slow_share"], 0.5)
        found = mite_bench.path_settling(times, mux)
        self.assertEqual(found["slow_share"], 0.0)
        self.assertEqual(found["settled_at_edge"], 1)

    def test_launch_crossings_either_way(self):
        times = [k * 1e-12 for k in range(6)]
        found = mite_bench.crossings(times, [-1.0, 1.0, 1.0, 0.5, -0.5, -1.0])
        self.assertEqual(len(found), 2)
        self.assertAlmostEqual(found[0], 0.5e-12, places=18)
        self.assertAlmostEqual(found[1], 3.5e-12, places=18)
        self.assertEqual(mite_bench.launch_changes(mite_bench.LAUNCH_BITS), 17)

    def test_mux_settling_that_never_rises_fails(self):
        times = [k * 1e-12 for k in range(1000)]
        with self.assertRaises(SystemExit):
            mite_bench.mux_settling(times, [-0.3] * 1000)


# FIGURES
class Figures(unittest.TestCase):
    def test_known_figure(self):
        self.assertEqual(mite_bench.figure("x = 1\npad_current_ma = 7.58\n", "pad_current_ma"), 7.58)

    def test_missing_or_garbled_figure_fails(self):
        with self.assertRaises(SystemExit):
            mite_bench.figure("pad_current_ma = 7.58\n", "pad_current_off_ma")
        for bad in ("nan", "inf", "-inf"):
            with self.assertRaises(SystemExit):
                mite_bench.figure(f"pad_current_ma = {bad}\n", "pad_current_ma")
        with self.assertRaises((SystemExit, ValueError)):
            mite_bench.figure("pad_current_ma = 7.5.8\n", "pad_current_ma")

    def test_table_in_order(self):
        text = "term_high_ohm_c0 = 60\nterm_high_ohm_c1 = 55\nterm_high_ohm_c2 = 50\n"
        self.assertEqual(mite_bench.table(text, "term_high_ohm_c", 3), [60.0, 55.0, 50.0])
        with self.assertRaises(SystemExit):
            mite_bench.table(text, "term_high_ohm_c", 4)



# WORD TIMING

def clk500_run(folder, delay, tstop=8e-9, vdd=0.7, column="v(clk500)"):
    """A lane.dat whose clk500 rises delay after each R(4k+4) of phase 0, with 20 ps edges, or
    stays low with no delay."""
    step, edge = 5e-12, 20e-12
    first = mite_bench.FIRST_CAPTURE - mite_bench.WORD_PERIOD / 2
    lines = [f"time v(farp) {column}"]
    for i in range(int(tstop / step) + 1):
        t = i * step
        level = 0.0
        if delay is not None and t >= first + delay - edge / 2:
            k = math.floor((t - first - delay + edge / 2) / mite_bench.WORD_PERIOD)
            since = t - (first + delay + k * mite_bench.WORD_PERIOD)
            if since < edge / 2:
                level = vdd * (since + edge / 2) / edge
            elif since < 1e-9 - edge / 2:
                level = vdd
            elif since < 1e-9 + edge / 2:
                level = vdd * (1e-9 + edge / 2 - since) / edge
        lines.append(f"{t:.6e} 0 {level:.6g}")
    (folder / "lane.dat").write_text("\n".join(lines) + "\n")


class WordTiming(unittest.TestCase):
    def check(self, delay, column="v(clk500)"):
        with tempfile.TemporaryDirectory() as name, mock.patch("builtins.print"):
            folder = pathlib.Path(name)
            clk500_run(folder, delay, column=column)
            mite_bench.word_timing(folder, 0.7)

    def test_words_at_clk500_edges_pass(self):
        self.check(mite_bench.CLK500_DELAY)
        self.check(mite_bench.CLK500_DELAY + 0.8 * mite_bench.WORD_TOLERANCE)
        self.check(mite_bench.CLK500_DELAY - 0.8 * mite_bench.WORD_TOLERANCE)

    def test_words_away_from_clk500_edges_fail(self):
        for offset in (1.2 * mite_bench.WORD_TOLERANCE, -1.2 * mite_bench.WORD_TOLERANCE, 1e-9):
            with self.assertRaises(SystemExit):
                self.check(mite_bench.CLK500_DELAY + offset)

    def test_stopped_or_missing_clk500_fails(self):
        with self.assertRaises(SystemExit):
            self.check(None)
        with self.assertRaises(SystemExit):
            self.check(mite_bench.CLK500_DELAY, column="v(clk2g)")


if __name__ == "__main__":
    unittest.main()
