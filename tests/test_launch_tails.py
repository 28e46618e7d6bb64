"""Tests of the launch bench's tail figures: the mux fold into tail_margin_mv and the transient minima."""
import contextlib
import importlib.machinery
import importlib.util
import io
import pathlib
import re
import sys
import tempfile
import unittest
from unittest import mock

SCRIPTS = pathlib.Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
loader = importlib.machinery.SourceFileLoader("mite_bench", str(SCRIPTS / "mite_bench"))
spec = importlib.util.spec_from_loader("mite_bench", loader)
mite_bench = importlib.util.module_from_spec(spec)
loader.exec_module(mite_bench)

CODES = mite_bench.CODES


def mux_log(midbit="41.5", lowest="-3.25"):
    lines = ["mux_edge_ps = 26.4", "mux_swing_v = 0.285", "mux_creep_pct = 2.1", "pre_first_mv = 331.0",
             "pre_last_mv = 340.2", "pre_creep_pct = 2.7"]
    if midbit is not None:
        lines.append(f"mux_tail_margin_midbit_mv = {midbit}")
    if lowest is not None:
        lines.append(f"mux_tail_min_transient_mv = {lowest}")
    return "\n".join(lines) + "\n"


class Launch(unittest.TestCase):
    """launch() with every ngspice run replaced by the text that its deck would print."""

    def run_launch(self, dc_margin=55.0, mux=None, driver=None, predriver=None):
        driver = driver or [40.0] * CODES
        predriver = predriver or [60.0] * CODES
        work = pathlib.Path(self.enterContext(tempfile.TemporaryDirectory()))

        def driver_run(work_folder, corner, tcode, n, dvdd=0.0):
            folder = work_folder / f"driver_n{n}"
            folder.mkdir(parents=True, exist_ok=True)
            lines = []
            if driver[n] is not None:
                lines.append(f"driver_tail_min_transient_mv = {driver[n]}")
            if predriver[n] is not None:
                lines.append(f"predriver_tail_min_transient_mv = {predriver[n]}")
            (folder / "driver.log").write_text("\n".join(lines) + "\n")
            return {"swing": 0.4, "db": 0.3 * n, "tcross": 9e-11, "edge_ps": 25.0,
                    "on_ma": 7.5, "off_ma": 0.4}

        def run_deck(name, folder, corner, params=None):
            texts = {"mux8": mux if mux is not None else mux_log(),
                     "pad_impedance": "pad_impedance_error_pct = 4.5\nmain_margin_mv = 40.0\n",
                     "predriver_ac": "pre_zload_ratio_10g = 1.01\npre_low_drop_v = 0.40\npre_load_low_vdsat_v = 0.29\n",
                     "mux8_ac": "mux_low_drop_v = 0.30\nmux_load_vdsat_v = 0.21\nmux_low_r_ohm = 250.0\n"
                                "mux_low_c_ff = 180.0\nmux_low_tau_ps = 45.0\n"}
            return texts[name]

        dc_text = f"tail_margin_mv = {dc_margin}\ni_off_main_ma_n0 = 0.01\n"
        patches = [mock.patch.object(mite_bench, "termination_code", return_value=70),
                   mock.patch.object(mite_bench, "driver_dc",
                                     return_value=(dc_text, [7.0] * CODES, [0.5] * CODES)),
                   mock.patch.object(mite_bench, "driver_run", side_effect=driver_run),
                   mock.patch.object(mite_bench, "run_deck", side_effect=run_deck),
                   mock.patch.object(mite_bench, "measure", return_value="deemph_max_db = 6.2\n")]
        output = io.StringIO()
        with contextlib.ExitStack() as stack:
            for patch in patches:
                stack.enter_context(patch)
            stack.enter_context(contextlib.redirect_stdout(output))
            mite_bench.launch(work, "ss_hot")
        return dict(re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", output.getvalue()))

    # MUX FOLD
    def test_mux_below_dc_sets_the_row(self):
        figures = self.run_launch(dc_margin=55.0, mux=mux_log(midbit="12.5"))
        self.assertAlmostEqual(float(figures["tail_margin_mv"]), 12.5)
        self.assertAlmostEqual(float(figures["tail_margin_dc_mv"]), 55.0)
        self.assertAlmostEqual(float(figures["mux_tail_margin_midbit_mv"]), 12.5)

    def test_dc_below_mux_sets_the_row(self):
        figures = self.run_launch(dc_margin=21.0, mux=mux_log(midbit="48.0"))
        self.assertAlmostEqual(float(figures["tail_margin_mv"]), 21.0)

    def test_negative_mux_margin_is_kept(self):
        figures = self.run_launch(dc_margin=35.0, mux=mux_log(midbit="-8.0"))
        self.assertAlmostEqual(float(figures["tail_margin_mv"]), -8.0)

    def test_missing_mux_figure_fails(self):
        with self.assertRaises(SystemExit):
            self.run_launch(mux=mux_log(midbit=None))

    def test_garbled_mux_figure_fails(self):
        with self.assertRaises(SystemExit):
            self.run_launch(mux=mux_log(midbit="nan"))

    # TRANSIENT MINIMA
    def test_driver_minimum_over_codes_in_both_orders(self):
        low_first = [40.0] * CODES
        low_first[2] = 14.6
        low_first[17] = 20.0
        low_last = [40.0] * CODES
        low_last[2] = 20.0
        low_last[17] = 14.6
        for driver in (low_first, low_last):
            figures = self.run_launch(driver=driver)
            self.assertAlmostEqual(float(figures["driver_tail_min_transient_mv"]), 14.6)

    def test_predriver_minimum_is_its_own(self):
        predriver = [60.0] * CODES
        predriver[20] = 31.0
        figures = self.run_launch(driver=[12.0] * CODES, predriver=predriver)
        self.assertAlmostEqual(float(figures["predriver_tail_min_transient_mv"]), 31.0)
        self.assertAlmostEqual(float(figures["driver_tail_min_transient_mv"]), 12.0)

    def test_mux_minimum_is_printed(self):
        figures = self.run_launch(mux=mux_log(lowest="-22.17"))
        self.assertAlmostEqual(float(figures["mux_tail_min_transient_mv"]), -22.17)

    def test_missing_driver_figure_at_one_code_fails(self):
        driver = [40.0] * CODES
        driver[9] = None
        with self.assertRaises(SystemExit):
            self.run_launch(driver=driver)

    def test_missing_mux_minimum_fails(self):
        with self.assertRaises(SystemExit):
            self.run_launch(mux=mux_log(lowest=None))


if __name__ == "__main__":
    unittest.main()
