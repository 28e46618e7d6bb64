"""Tests of the seeded driver bench's arithmetic and netlist copies."""
import math
import pathlib
import re
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import seeds_driver  # noqa: E402

CODES = seeds_driver.CODES


def ideal_currents(total_ma=8.0):
    """Differential pad currents of an ideal 64-unit driver, 32 / (32 - n) of de-emphasis."""
    currents = {"one_run": [], "zero_run": [], "one_first": [], "zero_first": []}
    for n in range(CODES):
        main, post = total_ma * (64 - n) / 64, total_ma * n / 64
        currents["one_run"].append(main - post)
        currents["zero_run"].append(post - main)
        currents["one_first"].append(main + post)
        currents["zero_first"].append(-main - post)
    return currents


NETLIST = """.subckt unit drain bias vss
Ntail drain bias vss vss nmos_lvt l=20n nfin=20
.ends unit

.subckt top a b bias vss
Nbig a b vss vss nmos_lvt l=20n nfin=100
Xone a bias vss unit
Xtwo b bias vss
+ unit
.ends top
"""


# DE-EMPHASIS
class Deemphasis(unittest.TestCase):
    def test_ideal_driver(self):
        db = seeds_driver.dc_deemphasis(ideal_currents())
        for n in (0, 8, 16, 20):
            self.assertAlmostEqual(db[n], 20 * math.log10(32 / (32 - n)), places=9)
        self.assertAlmostEqual(db[16], 6.0206, places=3)

    def test_swapped_states_fail(self):
        currents = ideal_currents()
        currents["one_run"], currents["zero_run"] = currents["zero_run"], currents["one_run"]
        with self.assertRaises(SystemExit):
            seeds_driver.dc_deemphasis(currents)

    def test_switched_current(self):
        self.assertAlmostEqual(seeds_driver.switched_current(ideal_currents(), 0), 8.0)
        self.assertAlmostEqual(seeds_driver.switched_current(ideal_currents(6.0), 0), 6.0)

    def test_data_states_of_an_ideal_driver_agree(self):
        self.assertAlmostEqual(seeds_driver.data_state_difference(ideal_currents()), 0.0, places=9)

    def test_data_state_difference_in_both_orders(self):
        currents = ideal_currents()
        currents["one_run"][0], currents["zero_run"][0] = 8.0, -6.0
        self.assertAlmostEqual(seeds_driver.data_state_difference(currents), 200 / 7)
        currents["one_run"][0], currents["zero_run"][0] = 6.0, -8.0
        self.assertAlmostEqual(seeds_driver.data_state_difference(currents), 200 / 7)
        currents["one_run"][0], currents["zero_run"][0] = 7.6, -7.2
        self.assertAlmostEqual(seeds_driver.data_state_difference(currents), 0.4 / 7.4 * 100)

    def test_data_state_difference_without_switching_fails(self):
        currents = ideal_currents()
        currents["one_run"][0], currents["zero_run"][0] = -1.0, 1.0
        with self.assertRaises(SystemExit):
            seeds_driver.data_state_difference(currents)

    def test_offsets_at_measured_codes_and_between(self):
        dc = [0.1 * n for n in range(CODES)]
        pad = {0: 0.05, 16: 1.6 - 0.11, 17: 1.7, 18: 1.8, 19: 1.9, 20: 2.0 - 0.3}
        offsets = seeds_driver.pad_offsets(pad, dc)
        self.assertAlmostEqual(offsets[0], 0.05)
        self.assertAlmostEqual(offsets[16], -0.11)
        self.assertAlmostEqual(offsets[20], -0.3)
        self.assertAlmostEqual(offsets[8], 0.05 + (-0.11 - 0.05) * 8 / 16)
        self.assertAlmostEqual(offsets[17], 0.0)

    def test_seeded_figure_adds_the_offset(self):
        self.assertEqual(seeds_driver.seeded_deemphasis([1.0, 2.0], [0.5, -0.25]), [1.5, 1.75])


# TERMINATION AND WORST SEED
class Worst(unittest.TestCase):
    def test_termination_error_picks_the_worst_leg(self):
        legs = {"p_high": 50.5, "p_low": 47.0, "n_high": 51.0, "n_low": 50.0}
        self.assertAlmostEqual(seeds_driver.termination_error(legs), 6.0)
        legs["p_high"] = 55.0
        self.assertAlmostEqual(seeds_driver.termination_error(legs), 10.0)

    def test_worst_in_both_orders(self):
        self.assertEqual(seeds_driver.worst({1: 7.2, 2: 6.8, 3: 7.0}, min), (6.8, 2))
        self.assertEqual(seeds_driver.worst({1: 6.8, 2: 7.2, 3: 7.0}, min), (6.8, 1))
        self.assertEqual(seeds_driver.worst({1: 0.5, 2: 0.9}, max), (0.9, 2))
        self.assertEqual(seeds_driver.worst({1: 0.9, 2: 0.5}, max), (0.9, 1))


# NETLIST COPIES
class Copies(unittest.TestCase):
    def test_each_instance_gets_its_own_copy(self):
        text, made = seeds_driver.unique_instances(NETLIST, "top", ("unit",))
        self.assertEqual(made, ["unit_xone", "unit_xtwo"])
        self.assertIn("Xone a bias vss unit_xone", text)
        self.assertIn("Xtwo b bias vss unit_xtwo", text)
        self.assertEqual(len(re.findall(r"(?im)^\.subckt unit_x", text)), 2)

    def test_missing_subcircuit_fails(self):
        with self.assertRaises(SystemExit):
            seeds_driver.unique_instances(NETLIST, "top", ("absent",))

    def test_missing_figure_fails(self):
        with self.assertRaises(SystemExit):
            seeds_driver.figure("replica_code = 70\n", "replica_ref_v")
        with self.assertRaises(SystemExit):
            seeds_driver.figure("replica_code = nan\n", "replica_code")
        self.assertEqual(seeds_driver.figure("replica_code = 70\n", "replica_code"), 70.0)


# NODE SET
RAW = """Title: test
Plotname: Operating Point
No. Variables: 5
No. Points: 1
Variables:
	0	v(vdd)	voltage
	1	v(xdrv.main)	voltage
	2	v(n.xdrv.nmainp0#di)	voltage
	3	vsupply#branch	current
	4	v(padp)	voltage
Values:
 0	0.7
	0.25
	0.2
	-0.008
	0.5
"""

BENCH = """title
Vsupply vdd 0 0.7
Bmp muxmp 0 v=0.4
Xdrv a b c driver
"""


class NodeSet(unittest.TestCase):
    def raw(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = pathlib.Path(folder.name) / "start.raw"
        path.write_text(text)
        return path

    def test_circuit_nodes_only(self):
        lines = seeds_driver.node_set(self.raw(RAW), BENCH)
        self.assertEqual(lines, ".nodeset v(xdrv.main)=0.25 v(padp)=0.5\n")

    def test_short_or_broken_file_fails(self):
        with self.assertRaises(SystemExit):
            seeds_driver.node_set(self.raw(RAW.replace("\t0.5\n", "")), BENCH)
        with self.assertRaises(SystemExit):
            seeds_driver.node_set(self.raw(RAW.replace("0.25", "nan")), BENCH)
        with self.assertRaises(SystemExit):
            seeds_driver.node_set(self.raw("Title: test\n"), BENCH)


# REPLICA RETRIES
class Replica(unittest.TestCase):
    def run_with(self, outcomes):
        """replica_code with deck.run answering from outcomes; returns the code and the decks run."""
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        decks = []

        def run(path, where, params=None, quiet=False):
            decks.append(pathlib.Path(path))
            outcome = outcomes[len(decks) - 1]
            if outcome is None:
                raise SystemExit("failed")
            return outcome

        with mock.patch.object(seeds_driver.deck, "run", run), mock.patch("builtins.print"):
            code = seeds_driver.replica_code(pathlib.Path(folder.name), 14)
        return code, [deck.read_text() if deck.parent == pathlib.Path(folder.name) else None for deck in decks]

    def test_first_run_passes(self):
        code, decks = self.run_with(["replica_code = 42\n"])
        self.assertEqual((code, len(decks)), (42, 1))

    def test_retries_in_order(self):
        code, decks = self.run_with([None, None, "replica_code = 41\n"])
        self.assertEqual(code, 41)
        self.assertEqual([deck.splitlines()[1] for deck in decks[1:]], list(seeds_driver.REPLICA_RETRIES))

    def test_every_retry_failing_fails(self):
        with self.assertRaises(SystemExit):
            self.run_with([None] * (1 + len(seeds_driver.REPLICA_RETRIES)))
        with self.assertRaises(SystemExit):
            self.run_with([None, "replica_code = nan\n", "replica_code = nan\n"])


# SWEEP OF THE SEED DECK
class Sweep(unittest.TestCase):
    """The deck's stimulus functions, evaluated in Python at the points its control section reads."""

    def setUp(self):
        text = seeds_driver.SEED_BENCH.read_text()
        params = dict(re.findall(r"(?m)^\.param (sub|turn)=(\d+)$", text))
        self.sub, self.turn = int(params["sub"]), int(params["turn"])
        self.block = 3 * self.turn + self.sub
        functions = dict(re.findall(r"(?m)^\.func (\w+)\(\w\) \{(.*)\}$", text))
        sources = dict(re.findall(r"(?m)^B(ncode|mainbit|postbit) \w+ 0 v=(.*)$", text))
        names = {"min": min, "max": max, "floor": math.floor, "block": self.block, "sub": self.sub,
                 "turn": self.turn}
        for name in ("clamp", "codeblock", "blockstep", "oddblock"):
            argument = "x" if name == "clamp" else "p"
            names[name] = eval(f"lambda {argument}: {functions[name]}", names)
        self.stimulus = {name: eval(f"lambda path: {expression.replace('v(path)', 'path')}", names)
                         for name, expression in sources.items()}

    def state(self, point):
        return tuple(round(self.stimulus[name](point), 9) for name in ("ncode", "mainbit", "postbit"))

    def test_read_points_hold_the_named_states(self):
        turn = self.turn
        for n in range(CODES):
            base, odd = n * self.block, n % 2
            self.assertEqual(self.state(base + 3 * turn * odd), (n, 0, 0))
            self.assertEqual(self.state(base + turn + turn * odd), (n, 1, 0))
            self.assertEqual(self.state(base + 2 * turn - turn * odd), (n, 1, 1))
            self.assertEqual(self.state(base + 3 * turn - 3 * turn * odd), (n, 0, 1))

    def test_every_step_is_small(self):
        last = 20 * self.block + 3 * self.turn
        for point in range(last):
            before, after = self.state(point), self.state(point + 1)
            self.assertLessEqual(abs(after[0] - before[0]), 1 / self.sub + 1e-9)
            self.assertLessEqual(max(abs(after[1] - before[1]), abs(after[2] - before[2])), 1 / self.turn + 1e-9)
        self.assertEqual(self.state(last), (20, 0, 1))


if __name__ == "__main__":
    unittest.main()
