"""Tests of the closed calibration loop's figures."""
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import cal_loop  # noqa: E402


def printout(**changes):
    values = {"cal_loop_code": "51", "cal_loop_fail": "0", "cal_loop_cycles": "57.97",
              "cal_loop_first_decision_ns": "9.96", "cal_loop_ref_first_v": "0.5722",
              "cal_loop_ref_final_v": "0.5257"}
    values.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None)


def levels(code, high, low):
    """Leg tables of 50 ohm everywhere but at code."""
    table = {level: [50.0] * 128 for level in ("high", "low", "mid")}
    table["high"][code] = high
    table["low"][code] = low
    return table


# LOOP DECK
class LoopFigures(unittest.TestCase):
    def test_known_values(self):
        result = cal_loop.loop_figures(printout())
        self.assertEqual(result["cal_loop_code"], 51)
        self.assertEqual(result["cal_loop_fail"], 0)
        self.assertEqual(result["cal_loop_cycles"], 57.97)
        self.assertEqual(result["cal_loop_ref_first_v"], 0.5722)

    def test_missing_figure_fails(self):
        for name in cal_loop.FIGURES:
            with self.assertRaises(SystemExit):
                cal_loop.loop_figures(printout(**{name: None}))

    def test_garbled_figure_fails(self):
        for bad in ("nan", "inf", "-inf", "0.5.1", "x"):
            with self.assertRaises(SystemExit):
                cal_loop.loop_figures(printout(cal_loop_ref_first_v=bad))

    def test_code_outside_seven_bits_fails(self):
        for bad in ("128", "-1", "51.5"):
            with self.assertRaises(SystemExit):
                cal_loop.loop_figures(printout(cal_loop_code=bad))

    def test_fail_flag_must_be_a_flag(self):
        self.assertEqual(cal_loop.loop_figures(printout(cal_loop_fail="1"))["cal_loop_fail"], 1)
        with self.assertRaises(SystemExit):
            cal_loop.loop_figures(printout(cal_loop_fail="0.5"))

    def test_finish_before_enable_fails(self):
        with self.assertRaises(SystemExit):
            cal_loop.loop_figures(printout(cal_loop_cycles="0"))
        with self.assertRaises(SystemExit):
            cal_loop.loop_figures(printout(cal_loop_first_decision_ns="-2"))

    def test_failed_measurement_fails(self):
        text = "meas tran finish_time failed!\n" + printout()
        with self.assertRaises(SystemExit):
            cal_loop.loop_figures(text)


# CODE AND TERMINATION
class Compare(unittest.TestCase):
    def test_difference_has_sign_and_error_does_not(self):
        table = levels(60, 50.0, 50.0)
        self.assertEqual(cal_loop.compare(60, 57, table)["cal_loop_code_difference"], 3)
        self.assertEqual(cal_loop.compare(57, 60, table)["cal_loop_code_difference"], -3)
        self.assertEqual(cal_loop.compare(60, 57, table)["cal_loop_code_error"], 3)
        self.assertEqual(cal_loop.compare(57, 60, table)["cal_loop_code_error"], 3)

    def test_termination_is_read_at_the_found_code(self):
        result = cal_loop.compare(40, 90, levels(40, 54.0, 47.0))
        self.assertEqual(result["cal_loop_term_high_ohm"], 54.0)
        self.assertEqual(result["cal_loop_term_low_ohm"], 47.0)
        self.assertAlmostEqual(result["cal_loop_term_error_pct"], 8.0)

    def test_worst_level_in_both_orders(self):
        high_worse = cal_loop.compare(70, 70, levels(70, 56.0, 49.0))
        low_worse = cal_loop.compare(70, 70, levels(70, 49.0, 44.0))
        self.assertAlmostEqual(high_worse["cal_loop_term_error_pct"], 12.0)
        self.assertAlmostEqual(low_worse["cal_loop_term_error_pct"], 12.0)

    def test_bad_code_or_table_fails(self):
        with self.assertRaises(SystemExit):
            cal_loop.compare(128, 60, levels(60, 50.0, 50.0))
        with self.assertRaises(SystemExit):
            cal_loop.compare(60, -1, levels(60, 50.0, 50.0))
        short = levels(60, 50.0, 50.0)
        short["low"] = short["low"][:100]
        with self.assertRaises(SystemExit):
            cal_loop.compare(60, 60, short)


# LOG CHECK
HALT = ("1 : condition met: stop  when v(finished) > 0.63\n"
        "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n")


class CheckLog(unittest.TestCase):
    def test_stop_halt_passes(self):
        cal_loop.check_log("Initial Transient Solution\n" + HALT + printout(), 0)

    def test_aborted_run_fails(self):
        aborted = ("doAnalyses: TRAN:  Timestep too small; time = 5.2e-10, timestep = 6.25e-23: cause unrecorded.\n"
                   "tran simulation(s) aborted\n")
        for text in (aborted + printout(), HALT + aborted + printout()):
            with self.assertRaises(SystemExit):
                cal_loop.check_log(text, 0)

    def test_convergence_failure_without_the_stop_fails(self):
        text = HALT.replace("1 : condition met: stop  when v(finished) > 0.63\n", "")
        with self.assertRaises(SystemExit):
            cal_loop.check_log(text + printout(), 0)

    def test_second_halt_or_exit_status_fails(self):
        with self.assertRaises(SystemExit):
            cal_loop.check_log(HALT + HALT + printout(), 0)
        with self.assertRaises(SystemExit):
            cal_loop.check_log(HALT + printout(), 1)

    def test_error_line_fails(self):
        with self.assertRaises(SystemExit):
            cal_loop.check_log("error: termcal did not finish within 2.6E-07 s\n", 0)


# TIME-OUT FROM THE RTL
class CalibrationTimeout(unittest.TestCase):
    def sequencer(self, folder, body):
        path = pathlib.Path(folder) / "sequencer.sv"
        path.write_text("module sequencer (input logic clk500);\n" + body + "endmodule\n")
        return path

    def test_expression_is_elaborated(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.sequencer(folder, "  localparam int Wait = 88;\n"
                                          "  localparam int CalTimeoutCycles = 2 * (Wait + 62);\n")
            self.assertEqual(cal_loop.calibration_timeout(pathlib.Path(folder), path), 300)

    def test_project_sequencer_reads(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertGreater(cal_loop.calibration_timeout(pathlib.Path(folder)), 0)

    def test_missing_parameter_or_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.sequencer(folder, "  localparam int BiasWaitCycles = 256;\n")
            with self.assertRaises(SystemExit):
                cal_loop.calibration_timeout(pathlib.Path(folder), path)
            with self.assertRaises(SystemExit):
                cal_loop.calibration_timeout(pathlib.Path(folder), pathlib.Path(folder) / "none.sv")

    def test_zero_timeout_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.sequencer(folder, "  localparam int CalTimeoutCycles = 0;\n")
            with self.assertRaises(SystemExit):
                cal_loop.calibration_timeout(pathlib.Path(folder), path)


if __name__ == "__main__":
    unittest.main()
