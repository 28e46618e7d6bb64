"""Tests of the bias loops' seed figures."""
import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import seeds_bias  # noqa: E402


def printout(pre=(1.0, 100.0, 50.0, 80.0), mux=(-2.0, 120.0, 90.0, 60.0), tail_margin=45.0):
    lines = [f"pre_tail_margin_mv = {tail_margin}"]
    for loop, values in (("pre", pre), ("mux", mux)):
        for name, value in zip(seeds_bias.FIGURES, values):
            lines.append(f"{loop}_{name} = {value}")
    return "\n".join(lines) + "\n"


REFERENCE = {"pre": 100.0, "mux": 120.0}


# ONE RUN
class LoopFigures(unittest.TestCase):
    def test_known_values(self):
        result = seeds_bias.loop_figures(printout())
        self.assertEqual(result["pre_error_mv"], 1.0)
        self.assertEqual(result["mux_room_rail_mv"], 60.0)
        self.assertEqual(result["mux_loop_gain_vv"], 120.0)

    def test_missing_figure_fails(self):
        text = printout().replace("mux_room_floor_mv = 90.0\n", "")
        with self.assertRaises(SystemExit):
            seeds_bias.loop_figures(text)

    def test_missing_tail_margin_fails(self):
        text = printout().replace("pre_tail_margin_mv = 45.0\n", "")
        with self.assertRaises(SystemExit):
            seeds_bias.loop_figures(text)

    def test_garbled_figure_fails(self):
        for bad in ("nan", "inf", "1.0.2", "x", ""):
            text = printout().replace("pre_error_mv = 1.0", f"pre_error_mv = {bad}")
            with self.assertRaises(SystemExit):
                seeds_bias.loop_figures(text)

    def test_failed_gain_fails(self):
        with self.assertRaises(SystemExit):
            seeds_bias.loop_figures(printout(pre=(1.0, 0.0, 50.0, 80.0)))


# WORST OVER SEEDS
class Worst(unittest.TestCase):
    def runs(self, values):
        return [(seed, seeds_bias.loop_figures(text)) for seed, text in values]

    def test_error_is_largest_magnitude_in_both_orders(self):
        small = printout(pre=(3.0, 100.0, 50.0, 80.0))
        large = printout(pre=(-7.0, 100.0, 50.0, 80.0))
        for order in ([(1, small), (2, large)], [(2, large), (1, small)]):
            result = seeds_bias.worst(self.runs(order), REFERENCE)
            self.assertEqual(result["bias_pre_error_mv"], 7.0)
            self.assertEqual(result["bias_pre_error_worst_seed"], 2)

    def test_room_is_smaller_side_and_smallest_seed(self):
        floor_short = printout(pre=(0.0, 100.0, 20.0, 80.0))
        rail_short = printout(pre=(0.0, 100.0, 70.0, 30.0))
        for order in ([(4, floor_short), (5, rail_short)], [(5, rail_short), (4, floor_short)]):
            result = seeds_bias.worst(self.runs(order), REFERENCE)
            self.assertEqual(result["bias_pre_room_mv"], 20.0)
            self.assertEqual(result["bias_pre_room_worst_seed"], 4)

    def test_gain_ratio_against_tt(self):
        low = printout(mux=(0.0, 30.0, 90.0, 60.0))
        high = printout(mux=(0.0, 240.0, 90.0, 60.0))
        for order in ([(0, low), (3, high)], [(3, high), (0, low)]):
            result = seeds_bias.worst(self.runs(order), REFERENCE)
            self.assertEqual(result["bias_mux_gain_ratio"], 0.25)
            self.assertEqual(result["bias_mux_gain_worst_seed"], 0)

    def test_tail_margin_is_smallest_in_both_orders(self):
        wide = printout(tail_margin=62.0)
        narrow = printout(tail_margin=-8.0)
        for order in ([(0, wide), (7, narrow)], [(7, narrow), (0, wide)]):
            result = seeds_bias.worst(self.runs(order), REFERENCE)
            self.assertEqual(result["bias_pre_tail_margin_mv"], -8.0)
            self.assertEqual(result["bias_pre_tail_margin_worst_seed"], 7)

    def test_no_runs_or_reference_fails(self):
        with self.assertRaises(SystemExit):
            seeds_bias.worst([], REFERENCE)
        with self.assertRaises(SystemExit):
            seeds_bias.worst(self.runs([(0, printout())]), {"pre": 100.0, "mux": 0.0})


# NETLIST
class Subcircuit(unittest.TestCase):
    def test_missing_bias_fails(self):
        with self.assertRaises(SystemExit):
            seeds_bias.subcircuit(".subckt pad pad vss\n.ends pad\n", "bias")

    def test_finds_bias(self):
        text = ".subckt pad pad vss\n.ends pad\n.subckt bias iref vdd vss\nN1 a b c d nmos_lvt\n.ends bias\n"
        self.assertIn("N1", seeds_bias.subcircuit(text, "bias").group(0))


if __name__ == "__main__":
    unittest.main()
