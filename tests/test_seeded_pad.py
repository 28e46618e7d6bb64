"""Tests of the seeded pad transients of the seeded driver bench."""
import math
import pathlib
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import seeds_driver  # noqa: E402

CODES = seeds_driver.CODES
IDEAL = [20 * math.log10(32 / (32 - n)) for n in range(CODES)]


def step_summary(db):
    """Largest step and count of steps that do not rise, as mite_measure deemph-summary gives them."""
    steps = [b - a for a, b in zip(db, db[1:])]
    return max(steps), sum(step <= 0 for step in steps)


# SEED CHOICE
class Choice(unittest.TestCase):
    SWING = {1: 0.35, 2: 0.30, 3: 0.33, 4: 0.31, 5: 0.40}
    DEEMPH = {1: 7.0, 2: 8.0, 3: 6.5, 4: 7.5, 5: 6.8}

    def test_lowest_of_each_in_turn(self):
        self.assertEqual(seeds_driver.pad_seeds(self.SWING, self.DEEMPH), [2, 3, 4])

    def test_order_of_the_seeds_does_not_matter(self):
        swing = dict(reversed(list(self.SWING.items())))
        deemph = dict(reversed(list(self.DEEMPH.items())))
        self.assertEqual(seeds_driver.pad_seeds(swing, deemph), [2, 3, 4])

    def test_one_seed_worst_in_both(self):
        deemph = {**self.DEEMPH, 2: 6.0}
        self.assertEqual(seeds_driver.pad_seeds(self.SWING, deemph), [2, 4, 3])

    def test_equal_values_take_the_lower_seed(self):
        swing = {1: 0.31, 2: 0.30, 3: 0.30, 4: 0.35}
        deemph = {1: 7.0, 2: 8.0, 3: 8.0, 4: 7.0}
        self.assertEqual(seeds_driver.pad_seeds(swing, deemph), [2, 1, 3])

    def test_too_few_or_unmatched_seeds_fail(self):
        with self.assertRaises(SystemExit):
            seeds_driver.pad_seeds({1: 0.3, 2: 0.31}, {1: 7.0, 2: 7.1})
        with self.assertRaises(SystemExit):
            seeds_driver.pad_seeds(self.SWING, {k: v for k, v in self.DEEMPH.items() if k != 5})


# CORRECTED CURVE
class Corrected(unittest.TestCase):
    def test_ends_on_the_pad_transients(self):
        pad = {0: IDEAL[0] + 0.1, 20: IDEAL[20] - 0.5}
        db = seeds_driver.pad_corrected(IDEAL, pad)
        self.assertEqual(len(db), CODES)
        self.assertAlmostEqual(db[0], 0.1, places=12)
        self.assertAlmostEqual(db[20], IDEAL[20] - 0.5, places=12)
        self.assertAlmostEqual(db[10], IDEAL[10] + 0.1 - 0.6 * 10 / 20, places=12)

    def test_no_change_where_the_methods_agree(self):
        db = seeds_driver.pad_corrected(IDEAL, {0: IDEAL[0], 20: IDEAL[20]})
        for got, want in zip(db, IDEAL):
            self.assertAlmostEqual(got, want, places=12)

    def test_missing_code_fails(self):
        with self.assertRaises(KeyError):
            seeds_driver.pad_corrected(IDEAL, {0: 0.0, 16: 6.0})


# WORSE OF THE TWO METHODS
class Check(unittest.TestCase):
    def results(self):
        curves = {seed: list(IDEAL) for seed in (1, 2, 3, 4)}
        swing = {1: 0.36, 2: 0.31, 3: 0.34, 4: 0.32}
        deemph = {1: 8.5, 2: 8.8, 3: 7.9, 4: 8.79}
        step, reversals = step_summary(IDEAL)
        return ({"swing": swing, "deemph": deemph, "step": {s: step for s in curves},
                 "reversals": {s: reversals for s in curves}, "term": {s: 1.0 for s in curves}}, curves)

    def check(self, pads):
        """seeded_pad_check with each seed's pad transients answered from pads[seed][n]."""
        results, curves = self.results()
        runs = []

        def pad_run(work, corner, tcode, seed, n):
            runs.append((seed, n))
            swing, db = pads[seed][n]
            return {"swing": swing, "db": db, "cpu_s": 20.0}

        with mock.patch.object(seeds_driver, "seeded_pad_run", pad_run), \
                mock.patch.object(seeds_driver, "summary", step_summary), mock.patch("builtins.print"):
            seeds_driver.seeded_pad_check(pathlib.Path("unused"), "ff_hot", 99, results, curves)
        return results, runs

    def test_worse_pad_figures_replace_the_dc_ones(self):
        # seed 4 collapses in its transient, seed 2 reads better than its DC figure
        pads = {2: {0: (0.33, 0.0), 20: (0.4, 9.0)}, 3: {0: (0.35, 0.0), 20: (0.4, 7.5)},
                4: {0: (0.29, 0.0), 20: (0.3, 8.27)}}
        results, runs = self.check(pads)
        self.assertEqual(sorted(runs), [(2, 0), (2, 20), (3, 0), (3, 20), (4, 0), (4, 20)])
        self.assertAlmostEqual(results["swing"][4], 0.29)
        self.assertAlmostEqual(results["deemph"][4], 8.27)
        self.assertAlmostEqual(results["swing"][2], 0.31)
        self.assertAlmostEqual(results["deemph"][2], 8.8)
        self.assertAlmostEqual(results["swing"][3], 0.34)
        self.assertAlmostEqual(results["deemph"][3], 7.5)
        self.assertAlmostEqual(results["swing"][1], 0.36)
        self.assertEqual(results["term"], {1: 1.0, 2: 1.0, 3: 1.0, 4: 1.0})

    def test_step_and_reversals_from_the_corrected_curve(self):
        # a drop of 1 dB at code 20 takes 0.05 dB off each step, and a rise of 0.3 dB at code 0
        # with none at 20 takes 0.015 dB off each, so neither is worse than the DC figure
        pads = {2: {0: (0.33, 0.0), 20: (0.4, IDEAL[20])}, 3: {0: (0.35, 0.3), 20: (0.4, IDEAL[20])},
                4: {0: (0.33, 0.0), 20: (0.4, IDEAL[20] - 1.0)}}
        results, _ = self.check(pads)
        step, _ = step_summary(IDEAL)
        self.assertAlmostEqual(results["step"][4], step)
        self.assertAlmostEqual(results["step"][3], step)
        self.assertEqual(results["reversals"][4], 0)

        # a rise of 1 dB at code 20 adds 0.05 dB to every step
        pads[4][20] = (0.4, IDEAL[20] + 1.0)
        results, _ = self.check(pads)
        self.assertAlmostEqual(results["step"][4], step + 0.05)

        # a drop of 14 dB at code 20 makes every step a reversal
        pads[4][20] = (0.4, IDEAL[20] - 14.0)
        results, _ = self.check(pads)
        self.assertEqual(results["reversals"][4], 20)


# SEEDED DECK
class Deck(unittest.TestCase):
    def test_predrivers_take_their_seeded_copies(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        work = pathlib.Path(folder.name)
        (work / "seed_driver_s4").mkdir()
        (work / "seed_driver_s4" / "cells.spice").write_text("* seeded cells of seed 4\n")
        decks = []

        def run(path, where, params=None):
            decks.append((pathlib.Path(path).read_text(), (where / "cells.spice").read_text(), params))
            seeds_driver.deck.CPU_SECONDS[str(path)] = 21.5
            return "tcross = 9e-11\n"

        def prepare(where, corner):
            where.mkdir(parents=True, exist_ok=True)
            (where / "cells.spice").write_text("* nominal cells\n")

        measured = "launch_swing_vppd = 0.29\ndeemph_db = 8.27\n"
        with mock.patch.object(seeds_driver.deck, "run", run), \
                mock.patch.object(seeds_driver.deck, "prepare", prepare), \
                mock.patch.object(seeds_driver, "measure", lambda *args: measured):
            found = seeds_driver.seeded_pad_run(work, "ff_hot", 99, 4, 20)
        self.assertEqual(found, {"swing": 0.29, "db": 8.27, "cpu_s": 21.5})
        text, cells, params = decks[0]
        self.assertEqual(cells, "* seeded cells of seed 4\n")
        self.assertEqual(params, {"n": 20, "tcode": 99, "dvdd": 0})
        lines = text.splitlines()
        self.assertIn("Xpremain muxmp muxmn mainp mainn nbias_pre pbias_pre vdd 0 predriver_main", lines)
        self.assertIn("Xprepost muxpn muxpp postp postn nbias_pre pbias_pre vdd 0 predriver_post", lines)
        nominal = seeds_driver.PAD_BENCH.read_text().splitlines()
        self.assertEqual(len(lines), len(nominal))
        self.assertEqual(sum(a != b for a, b in zip(lines, nominal)), 2)

    def test_missing_seeded_cells_fail(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(SystemExit):
            seeds_driver.seeded_pad_run(pathlib.Path(folder), "ff_hot", 99, 4, 0)


if __name__ == "__main__":
    unittest.main()
