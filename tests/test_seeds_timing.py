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



# RETIMER MARGINS
def retimer_log(rise=27.0, fall=33.5, setup=(60.0, 62.0), hold=(50.0, 52.0), clock=(80.0, 70.0), source=40.0):
    """Deck figures with d crossing at the given times in each search's last passing run."""
    lines = [f"rt_clk2g_rise_delay_ps = {rise}", f"rt_clk2g_fall_delay_ps = {fall}"]
    for kind, data, at in (("setup", setup, clock[0]), ("hold", hold, clock[1])):
        for bit in (0, 1):
            lines += [f"rt_{kind}{bit}_data_ps = {data[bit]}", f"rt_{kind}{bit}_clock_ps = {at}",
                      f"rt_{kind}{bit}_source_ps = {source}", f"rt_{kind}{bit}_offset_ps = {90 + bit}"]
    return "\n".join(lines) + "\n"


class RetimerMargins(unittest.TestCase):
    budget = (40.0, 140.0)

    def test_known_edges(self):
        # Setup: the low group's clk2g edge is at 40 - 250 + 27 = -183 ps, so d at 60 ps changes
        # 243 ps after it, 103 ps past the budget; the high group's edge is 6.5 ps later.
        # Hold: the next low edge is at 40 + 62.5 + 27 = 129.5 ps, so d at 50 ps changes 79.5 ps
        # before it, 119.5 ps ahead of the budget's earliest change.
        found = seeds_timing.retimer_margins(retimer_log(), self.budget)
        self.assertAlmostEqual(found["rt_setup_margin_low_ps"], 103.0)
        self.assertAlmostEqual(found["rt_setup_margin_high_ps"], 96.5)
        self.assertAlmostEqual(found["rt_setup_margin_ps"], 96.5)
        self.assertAlmostEqual(found["rt_hold_margin_low_ps"], 117.5)
        self.assertAlmostEqual(found["rt_hold_margin_high_ps"], 124.0)
        self.assertAlmostEqual(found["rt_hold_margin_ps"], 117.5)
        self.assertAlmostEqual(found["rt_setup_time_ps"], 20.0)
        self.assertAlmostEqual(found["rt_hold_time_ps"], -18.0)
        self.assertAlmostEqual(found["rt_clk2g_high_extra_ps"], 6.5)

    def test_groups_swap_with_the_clk2g_edges(self):
        found = seeds_timing.retimer_margins(retimer_log(rise=33.5, fall=27.0), self.budget)
        self.assertAlmostEqual(found["rt_setup_margin_low_ps"], 96.5)
        self.assertAlmostEqual(found["rt_setup_margin_high_ps"], 103.0)
        self.assertAlmostEqual(found["rt_hold_margin_low_ps"], 124.0)
        self.assertAlmostEqual(found["rt_hold_margin_high_ps"], 117.5)
        self.assertAlmostEqual(found["rt_clk2g_high_extra_ps"], -6.5)

    def test_worse_captured_bit(self):
        found = seeds_timing.retimer_margins(retimer_log(setup=(60.0, 57.0), hold=(53.0, 50.0)), self.budget)
        self.assertAlmostEqual(found["rt_setup_margin_high_ps"], 93.5)
        self.assertAlmostEqual(found["rt_hold_margin_low_ps"], 116.5)

    def test_budget_moves_the_margins(self):
        found = seeds_timing.retimer_margins(retimer_log(), (30.0, 150.0))
        self.assertAlmostEqual(found["rt_setup_margin_ps"], 86.5)
        self.assertAlmostEqual(found["rt_hold_margin_ps"], 107.5)

    def test_missing_or_garbled_figure_fails(self):
        text = retimer_log()
        with self.assertRaises(SystemExit):
            seeds_timing.retimer_margins(text.replace("rt_hold1_data_ps = 52.0\n", ""), self.budget)
        with self.assertRaises(SystemExit):
            seeds_timing.retimer_margins(text.replace("= 33.5", "= nan"), self.budget)
        with self.assertRaises(SystemExit):
            seeds_timing.retimer_margins(text.replace("= 60.0", "= 1e30x"), self.budget)

    def test_offsets_and_narrowed_bounds(self):
        offsets = seeds_timing.retimer_offsets(retimer_log())
        self.assertEqual(offsets, {"setup0": 90.0, "setup1": 91.0, "hold0": 90.0, "hold1": 91.0})
        params = seeds_timing.narrowed({"setup0": 88.0, "setup1": 85.0, "hold0": 110.0, "hold1": 112.0})
        self.assertEqual(params["setup_pass1"], "79.000p")
        self.assertEqual(params["setup_fail1"], "91.000p")
        self.assertEqual(params["setup_first"], 1)
        self.assertEqual(params["hold_first"], 0)
        self.assertEqual((params["full"], params["check"]), (0, 1))


# D BUDGET
class Budget(unittest.TestCase):
    text = ("# D PIN BUDGET\n# d_change_earliest_ps and d_change_latest_ps in ps\n"
            "set d_change_earliest_ps 40\nset d_change_latest_ps 140\n")

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False)
        handle.write(text)
        handle.close()
        return handle.name

    def test_known_budget(self):
        self.assertEqual(seeds_timing.read_budget(self.write(self.text)), (40.0, 140.0))

    def test_project_budget_reads(self):
        earliest, latest = seeds_timing.read_budget()
        self.assertLess(earliest, latest)

    def test_missing_file_or_line_fails(self):
        with self.assertRaises(SystemExit):
            seeds_timing.read_budget("/nonexistent/serializer_budget.tcl")
        with self.assertRaises(SystemExit):
            seeds_timing.read_budget(self.write(self.text.replace("set d_change_latest_ps 140\n", "")))

    def test_garbled_line_fails(self):
        for line in ("set d_change_latest_ps\n", "set d_change_latest_ps 14O\n", "set d_change_latest_ps 140 ps\n",
                     "set d_change_latest_ps nan\n", "set d_change_latest_ps [expr 140]\n",
                     "d_change_latest_ps 140\n", "set d_change_latest 140\n"):
            with self.assertRaises(SystemExit, msg=line):
                seeds_timing.read_budget(self.write(self.text.replace("set d_change_latest_ps 140\n", line)))

    def test_twice_or_reversed_fails(self):
        with self.assertRaises(SystemExit):
            seeds_timing.read_budget(self.write(self.text + "set d_change_latest_ps 150\n"))
        with self.assertRaises(SystemExit):
            seeds_timing.read_budget(self.write(self.text.replace(" 40\n", " 140\n")))


# SERIALIZER CLOCK TO D
class Serializer(unittest.TestCase):
    log = ("ser_tcq_rise_ps = 63.67\nser_tcq_fall_ps = 63.96\nser_tcq_min_ps = 61.16\nser_tcq_max_ps = 63.97\n"
           "ser_supply_ma = 0.13\nser_clk_cin_ff = 0.38\nser_transitions = 48\nser_checks = 119\nser_errors = 0\n")

    def test_known_figures(self):
        found = seeds_timing.serializer_figures(self.log)
        self.assertEqual(found, {"serializer_d_earliest_ps": 61.16, "serializer_d_latest_ps": 63.97,
                                 "serializer_clock_pin_ff": 0.38})
        self.assertEqual(seeds_timing.budget_misses(found, (40.0, 140.0)), [])

    def test_each_end_outside_the_budget(self):
        found = seeds_timing.serializer_figures(self.log)
        self.assertEqual(len(seeds_timing.budget_misses(found, (62.0, 140.0))), 1)
        self.assertEqual(len(seeds_timing.budget_misses(found, (40.0, 63.0))), 1)
        self.assertEqual(len(seeds_timing.budget_misses(found, (62.0, 63.0))), 2)
        self.assertEqual(seeds_timing.budget_misses(found, (61.16, 63.97)), [])

    def test_bit_errors_or_missing_figures_fail(self):
        for text in (self.log.replace("ser_errors = 0", "ser_errors = 2"),
                     self.log.replace("ser_checks = 119", "ser_checks = 0"),
                     self.log.replace("ser_transitions = 48", "ser_transitions = 0"),
                     self.log.replace("ser_tcq_max_ps = 63.97\n", ""),
                     self.log.replace("61.16", "-1E+12x")):
            with self.assertRaises(SystemExit):
                seeds_timing.serializer_figures(text)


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
