"""Tests of the crossed-corner sweep's comparator runs."""
import os
import pathlib
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import cal_tables  # noqa: E402
import crossed  # noqa: E402

FOUND = ("offset_mv = 0.9114\noffset_swapped_mv = 0.9114\nclk_to_out_ps = 37.93\n"
         "clk_to_out_swapped_ps = 38.13\ncomparator_ref_v = 0.5249\n")


class Comparator(unittest.TestCase):
    def folder(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        return pathlib.Path(folder.name)

    def run_with(self, corner, logs):
        """comparator_run with each ngspice run answered by logs in turn: text for a run that
        finishes, or ('failed', log) for one that stops. Returns the parameters of each run and
        the printed lines."""
        work = self.folder()
        params_seen = []

        def run(path, where, params=None, quiet=False):
            params_seen.append(dict(params))
            outcome = logs[len(params_seen) - 1]
            failed = isinstance(outcome, tuple)
            (where / f"{pathlib.Path(path).stem}.log").write_text(outcome[1] if failed else outcome)
            if failed:
                raise SystemExit("failed")
            return outcome

        printed = []
        plain = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        with mock.patch.dict(os.environ, plain, clear=True), mock.patch.object(cal_tables.deck, "run", run), \
                mock.patch("builtins.print", lambda *args, **kwargs: printed.append(" ".join(map(str, args)))):
            crossed.comparator_run(corner, work, None)
        return params_seen, printed, work

    def test_crossed_corner_takes_its_own_header(self):
        params, printed, work = self.run_with("x_ss_cold_r08", [FOUND])
        self.assertEqual(len(params), 1)
        self.assertEqual(params[0]["from_zero"], 0)
        header = (work / "header.spice").read_text()
        self.assertIn(".param rscale=0.8", header)
        self.assertIn(".temp -40", header)
        self.assertIn(".param vdd=0.665", header)
        self.assertIn("offset_mv = 0.9114", printed)
        self.assertIn("comparator_ref_v = 0.5249", printed)

    def test_locked_corner_takes_the_lock(self):
        _, _, work = self.run_with("ff_cold", [FOUND])
        header = (work / "header.spice").read_text()
        self.assertIn(".temp -40", header)
        self.assertIn("7nm_FF.pm", header)

    def test_failed_operating_point_runs_again_from_zero(self):
        stopped = ("failed", "Error: Transient op failed\ntrouble with node clock_sine\n")
        params, printed, _ = self.run_with("ss_cold", [stopped, FOUND])
        self.assertEqual([p["from_zero"] for p in params], [0, 1])
        self.assertEqual(params[1]["lead_cycles"], cal_tables.LEAD_FROM_ZERO)
        self.assertIn("offset_mv = 0.9114", printed)

    def test_every_retry_failing_fails(self):
        stopped = ("failed", "Error: Transient op failed\n")
        stalled = ("failed", "doAnalyses: TRAN:  Timestep too small\n")
        with mock.patch("sys.stderr"), self.assertRaises(SystemExit):
            self.run_with("x_ss_cold_r08", [stopped, stalled, stalled, stalled])

    def test_missing_figure_fails(self):
        with self.assertRaises(SystemExit):
            self.run_with("ss_cold", [FOUND.replace("offset_swapped_mv = 0.9114\n", "")])

    def test_unknown_corner_fails(self):
        with self.assertRaises(SystemExit):
            crossed.comparator_run("nokit_tt", self.folder(), None)

    def test_sweep_runs_the_comparator_through_the_retries(self):
        folder = pathlib.Path("/tmp/unused")
        command = crossed.run_command("cal_comparator", "x_ss_cold_r08", True, pathlib.Path("c.sp"), folder)
        self.assertEqual(command[1:], [str(crossed.ROOT / crossed.COMMAND), "--comparator-at", "x_ss_cold_r08",
                                       "--dir", str(folder), "--comparator-deck", "c.sp"])
        command = crossed.run_command("mux8", "x_ss_cold_r08", True, pathlib.Path("m.sp"), folder)
        self.assertEqual(command[1:], [str(crossed.RUN_DECK), "m.sp", "--crossed", "x_ss_cold_r08",
                                       "--dir", str(folder)])


if __name__ == "__main__":
    unittest.main()
