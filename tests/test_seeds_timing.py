"""Tests of the timing measurements of the seeded path and retimer benches."""
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import seeds_timing  # noqa: E402

UI = 62.5e-12


def ramp_wave(edges, step=0.25e-12, stop=None, rise_time=10e-12, high=0.25):
    """Differential wave of +-high with linear edges centred on (time, direction) pairs."""
    stop = stop or edges[-1][0] + 2 * UI
    times, values = [], []
    level = -edges[0][1] * high
    t = 0.0
    while t <= stop:
        value = level
        for at, direction in edges:
            if t >= at + rise_time / 2:
                value = direction * high
            elif t > at - rise_time / 2:
                value = direction * high * (t - at) / (rise_time / 2)
                break
            else:
                break
        times.append(t)
        values.append(value)
        t += step
    return times, values


def edge_times(bits, shifts=None, delay=40e-12):
    """Ideal edge times of a bit pattern, each moved by shifts[n] seconds."""
    shifts = shifts or {}
    return {n: delay + n * UI + shifts.get(n, 0.0) for n, _ in seeds_timing.expected_edges(bits)}


# CROSSINGS
class Crossings(unittest.TestCase):
    def test_known_times_and_directions(self):
        times = [0.0, 1.0, 2.0, 3.0, 4.0]
        values = [-1.0, 1.0, 3.0, 1.0, -3.0]
        found = seeds_timing.crossings(times, values, 0.0)
        self.assertEqual(len(found), 2)
        self.assertAlmostEqual(found[0][0], 0.5)
        self.assertEqual(found[0][1], 1)
        self.assertAlmostEqual(found[1][0], 3.25)
        self.assertEqual(found[1][1], -1)

    def test_level(self):
        found = seeds_timing.crossings([0.0, 1.0], [0.0, 0.7], 0.35)
        self.assertAlmostEqual(found[0][0], 0.5)

    def test_edge_10_90_of_a_ramp(self):
        times = [k * 1e-12 for k in range(200)]
        values = [min(max((t - 80e-12) / 40e-12, 0.0), 1.0) - 0.5 for t in times]
        self.assertAlmostEqual(seeds_timing.edge_10_90(times, values, 100e-12), 32.0, places=3)


# UI WIDTHS
class Widths(unittest.TestCase):
    bits = seeds_timing.pattern_bits()

    def test_ideal_edges(self):
        found = seeds_timing.ui_figures(edge_times(self.bits), self.bits)
        self.assertAlmostEqual(found["ui_shortest_ps"], 62.5)
        self.assertAlmostEqual(found["eye_width_ps"], 62.5)
        self.assertAlmostEqual(found["dcd_ps"], 0.0)
        self.assertAlmostEqual(found["run_error_ps"], 0.0)

    def test_late_falling_edges_widen_the_ones(self):
        shifts = {n: 2e-12 for n, direction in seeds_timing.expected_edges(self.bits) if direction < 0}
        found = seeds_timing.ui_figures(edge_times(self.bits, shifts), self.bits)
        self.assertAlmostEqual(found["dcd_ps"], 4.0)
        self.assertAlmostEqual(found["ui_shortest_ps"], 60.5)
        self.assertAlmostEqual(found["eye_width_ps"], 60.5)
        self.assertAlmostEqual(found["run_error_ps"], 2.0)

    def test_late_rising_edges_widen_the_zeros(self):
        shifts = {n: 2e-12 for n, direction in seeds_timing.expected_edges(self.bits) if direction > 0}
        found = seeds_timing.ui_figures(edge_times(self.bits, shifts), self.bits)
        self.assertAlmostEqual(found["dcd_ps"], -4.0)
        self.assertAlmostEqual(found["run_error_ps"], -2.0)

    def test_one_late_edge_closes_the_eye_by_its_shift(self):
        # edge into bit 13 lies between single bits
        found = seeds_timing.ui_figures(edge_times(self.bits, {13: 3e-12}), self.bits)
        self.assertAlmostEqual(found["eye_width_ps"], 59.5)
        self.assertAlmostEqual(found["ui_shortest_ps"], 59.5)

    def test_waveform_to_figures(self):
        at = edge_times(self.bits)
        edges = [(at[n], direction) for n, direction in seeds_timing.expected_edges(self.bits)]
        times, values = ramp_wave(edges)
        found = seeds_timing.output_figures(times, values, self.bits, "test")
        self.assertAlmostEqual(found["eye_width_ps"], 62.5, places=2)
        self.assertAlmostEqual(found["swing_v"], 0.25, places=6)
        self.assertAlmostEqual(found["edge_ps"], 8.0, places=2)

    def test_swapped_edge_fails(self):
        expected = seeds_timing.expected_edges(self.bits)
        found = [(k * UI, -direction if k == 3 else direction) for k, (_, direction) in enumerate(expected)]
        with self.assertRaises(SystemExit):
            seeds_timing.match_edges(found, expected, "test")

    def test_extra_or_missing_edge_fails(self):
        expected = seeds_timing.expected_edges(self.bits)
        found = [(k * UI, direction) for k, (_, direction) in enumerate(expected)]
        with self.assertRaises(SystemExit):
            seeds_timing.match_edges(found[:-1], expected, "test")
        with self.assertRaises(SystemExit):
            seeds_timing.match_edges(found + [(99 * UI, 1)], expected, "test")


# PHASES
class Phases(unittest.TestCase):
    def square(self, rise_ps, high_ps, stop_ps=1800.0, edge_ps=10.0):
        """Trapezoid phase line crossing half the rail at rise_ps and high_ps later."""
        times = [k * 0.5e-12 for k in range(int(stop_ps * 2))]
        values = []
        for t in times:
            phase = (t * 1e12 - rise_ps + edge_ps) % seeds_timing.PERIOD_PS - edge_ps
            share = min(max(0.5 + phase / edge_ps, 0.0), 1.0, max(0.5 + (high_ps - phase) / edge_ps, 0.0))
            values.append(0.7 * share)
        return times, values

    def lines(self, rises, highs):
        waves = [self.square(r, h) for r, h in zip(rises, highs)]
        return waves[0][0], [values for _, values in waves]

    def test_ideal_phases(self):
        rises = [30.0 + 62.5 * k for k in range(8)]
        times, phases = self.lines(rises, [256.5] * 8)
        found = seeds_timing.phase_figures(times, phases, 0.7)
        self.assertAlmostEqual(found["phase_spacing_error_ps"], 0.0, places=1)
        self.assertAlmostEqual(found["phase_overlap_min_ps"], 6.5, places=1)
        self.assertAlmostEqual(found["phase_duty_min_pct"], 51.3, places=1)

    def test_one_late_phase(self):
        rises = [30.0 + 62.5 * k for k in range(8)]
        rises[3] += 2.0
        times, phases = self.lines(rises, [256.5] * 8)
        found = seeds_timing.phase_figures(times, phases, 0.7)
        self.assertAlmostEqual(found["phase_spacing_error_ps"], 2.0, places=1)
        # phase 3 rises late into branch 3 and falls late out of branch 6
        self.assertAlmostEqual(found["phase_overlap_min_ps"], 4.5, places=1)

    def test_short_high_time(self):
        rises = [30.0 + 62.5 * k for k in range(8)]
        highs = [256.5] * 8
        highs[5] = 240.0
        times, phases = self.lines(rises, highs)
        found = seeds_timing.phase_figures(times, phases, 0.7)
        self.assertAlmostEqual(found["phase_duty_min_pct"], 48.0, places=1)
        self.assertAlmostEqual(found["phase_overlap_min_ps"], -10.0, places=1)

    def test_dead_phase_fails(self):
        rises = [30.0 + 62.5 * k for k in range(8)]
        times, phases = self.lines(rises, [256.5] * 8)
        phases[2] = [0.0] * len(times)
        with self.assertRaises(SystemExit):
            seeds_timing.phase_figures(times, phases, 0.7)


# WORST SEED
class Worst(unittest.TestCase):
    def test_both_orders(self):
        for values in ((1.0, -3.0, 2.0), (2.0, -3.0, 1.0)):
            by_seed = {seed: {"x_ps": value} for seed, value in zip((1, 2, 3), values)}
            self.assertEqual(seeds_timing.worst(by_seed, "x_ps", max), (2.0, values.index(2.0) + 1))
            self.assertEqual(seeds_timing.worst(by_seed, "x_ps", min), (-3.0, 2))
            self.assertEqual(seeds_timing.worst(by_seed, "x_ps", "abs"), (-3.0, 2))

    def test_no_seed_fails(self):
        with self.assertRaises(SystemExit):
            seeds_timing.worst({}, "x_ps", max)


# INPUTS
class Inputs(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        return handle.name

    def test_waves_read(self):
        waves = seeds_timing.read_waves(self.write("time pre\n0 -0.1\n1e-12 0.1\n2e-12 0.2\n"))
        self.assertEqual(waves["pre"], [-0.1, 0.1, 0.2])

    def test_missing_waves_fail(self):
        with self.assertRaises(SystemExit):
            seeds_timing.read_waves("/nonexistent/waves.txt")

    def test_garbled_waves_fail(self):
        for text in ("time pre\n0 -0.1\n1e-12\n2e-12 0.2\n", "time pre\n0 -0.1\n1e-12 x\n2e-12 0.2\n",
                     "time pre\n0 -0.1\n1e-12 nan\n2e-12 0.2\n", "time pre\n"):
            with self.assertRaises(SystemExit):
                seeds_timing.read_waves(self.write(text))

    def test_retimer_figures(self):
        text = "rt_setup_ps = 16.5\nrt_hold_ps = -12.5\nrt_setup_planned_ps = 30\nrt_hold_planned_ps = -20\n"
        found = seeds_timing.retimer_figures(text)
        self.assertAlmostEqual(found["rt_setup_margin_ps"], 83.5)
        self.assertAlmostEqual(found["rt_hold_margin_ps"], 112.5)
        with self.assertRaises(SystemExit):
            seeds_timing.retimer_figures(text.replace("rt_hold_ps = -12.5\n", ""))
        with self.assertRaises(SystemExit):
            seeds_timing.retimer_figures(text.replace("-12.5", "nan"))


# OPERATING POINT
class OperatingPoint(unittest.TestCase):
    log = ("Initial Transient Solution\n--------------------------\n\nNode      Voltage\n----      -------\n"
           "vdd       0.665\nxbias.tail 0.2003\nvd0#branch 1e-11\n\nNo. of Data Rows : 10\n")

    def test_known_nodes(self):
        nodes = seeds_timing.operating_point(self.log)
        self.assertEqual(nodes, {"vdd": 0.665, "xbias.tail": 0.2003})

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(SystemExit):
            seeds_timing.operating_point("No. of Data Rows : 10\n")
        with self.assertRaises(SystemExit):
            seeds_timing.operating_point(self.log.replace("0.2003", "x"))


# SEEDED COPIES
class Copies(unittest.TestCase):
    cells = (".subckt buf in out vdd vss\nNn out in vss vss nmos_lvt l=20n nfin=2 $ size\n"
             "Np out in vdd vdd pmos_lvt l=20n nfin=3\n.ends buf\n")

    def test_each_copy_draws_its_own(self):
        text = seeds_timing.seeded_cells(self.cells, {"buf_a": "buf", "buf_b": "buf"}, 4)
        self.assertIn(".subckt buf_a in out vdd vss", text)
        self.assertIn(".ends buf_b", text)
        draws = [line.split("delvtrand=")[1].split()[0] for line in text.splitlines() if "delvtrand" in line]
        self.assertEqual(len(draws), 4)
        self.assertEqual(len(set(draws)), 4)
        self.assertEqual(text, seeds_timing.seeded_cells(self.cells, {"buf_a": "buf", "buf_b": "buf"}, 4))

    def test_nominal_has_no_draw(self):
        text = seeds_timing.seeded_cells(self.cells, {"buf_a": "buf"}, 0)
        self.assertNotIn("delvtrand", text)

    def test_missing_block_fails(self):
        with self.assertRaises(SystemExit):
            seeds_timing.seeded_cells(self.cells, {"inv_a": "inv"}, 1)


if __name__ == "__main__":
    unittest.main()
