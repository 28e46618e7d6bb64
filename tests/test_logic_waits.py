"""Tests of the logic's measured waits, and of the logic benches on planted bugs in copies of rtl/."""
import contextlib
import importlib.machinery
import importlib.util
import io
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rtl"
sys.path.insert(0, str(ROOT / "scripts"))
import logic_waits  # noqa: E402

# The design's waits in clk500 cycles: the bias wait, termcal's 32-cycle reference wait and its
# 4-cycle settle before the first decision that it uses, the driver settle and the time-out.
DESIGN = {"bias_wait_cycles": 256, "reference_wait_cycles": 36, "driver_settle_cycles": 16,
          "cal_timeout_cycles": 176}


def load_mite_bench():
    # The script has no .py suffix, so it needs a loader of its own.
    loader = importlib.machinery.SourceFileLoader("mite_bench", str(ROOT / "scripts" / "mite_bench"))
    spec = importlib.util.spec_from_loader("mite_bench", loader)
    module = importlib.util.module_from_spec(spec)
    loader.exec_module(module)
    return module


def printout(values=None, drop=None):
    values = dict(DESIGN, **(values or {}))
    lines = ["case bench constants pass"]
    for name, value in values.items():
        if name != drop:
            lines += [f"{name} = {value}", f"  {name} measured 3 times"]
    return "\n".join(lines + ["failures = 0", "cases = 1"]) + "\n"


# PARSER
class Parse(unittest.TestCase):
    def test_known_values(self):
        self.assertEqual(logic_waits.parse(printout()), DESIGN)

    def test_unequal_values_kept_apart(self):
        waits = logic_waits.parse(printout({"bias_wait_cycles": 300, "reference_wait_cycles": 20}))
        self.assertEqual((waits["bias_wait_cycles"], waits["reference_wait_cycles"]), (300, 20))

    def test_missing_count_fails(self):
        for name in DESIGN:
            with self.assertRaises(SystemExit, msg=name):
                logic_waits.parse(printout(drop=name))

    def test_garbled_count_fails(self):
        for value in ("36.0", "-4", "0", "x", "", "3 6", "0x24", "nan"):
            with self.assertRaises(SystemExit, msg=value):
                logic_waits.parse(printout({"reference_wait_cycles": value}))

    def test_repeated_count_fails(self):
        with self.assertRaises(SystemExit):
            logic_waits.parse(printout() + "bias_wait_cycles = 128\n")

    def test_empty_run_fails(self):
        with self.assertRaises(SystemExit):
            logic_waits.parse("")


# ERROR LINES
class ErrorLines(unittest.TestCase):
    def setUp(self):
        self.mite_bench = load_mite_bench()

    def test_icarus_and_verilator_lines(self):
        text = ("case a pass\nERROR: sequencer.sv:160: cal_done and cal_fail together\n       Time: 8 Scope: t\n"
                "[9] %Error: prbs7.sv:44: Assertion failed in TOP.mite_logic.u_prbs7: locked\n"
                "-Info: prbs7.sv:44: Verilog $stop, ignored due to +verilator+error+limit\n"
                "failures = 0\nassertion_errors = 1\n")
        self.assertEqual(self.mite_bench.error_lines(text), 2)

    def test_clean_run(self):
        self.assertEqual(self.mite_bench.error_lines("case a pass\nfailures = 0\nerror_lines = 0\n"), 0)


# MEASURED ON THE RTL
class Measured(unittest.TestCase):
    def test_design_waits(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(logic_waits.measure(folder), DESIGN)

    def test_missing_bench_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SystemExit):
                logic_waits.measure(pathlib.Path(folder) / "run", rtl=pathlib.Path(folder) / "no_rtl")


# PLANTED BUGS
# Each patch is applied to a copy of rtl/, and the Icarus logic bench and the logic sign-off
# bench must fail on it.
class PlantedBugs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = pathlib.Path(self.folder.name)
        shutil.copytree(ROOT / "rtl", self.root / "rtl")
        # the reset test runs the digital top of flow/
        shutil.copytree(ROOT / "flow", self.root / "flow")

    def tearDown(self):
        self.folder.cleanup()

    def plant(self, name):
        patch = CASES / name
        self.assertTrue(patch.read_text().startswith("Deliberate test bug"), name)
        result = subprocess.run(["patch", "-p1", "-d", str(self.root), "-i", str(patch)],
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.assertEqual(result.returncode, 0, result.stdout)

    def icarus(self):
        result = subprocess.run(["make", "-s", "-C", str(self.root / "rtl"), "logic-test",
                                 f"BUILD={self.root / 'build'}"],
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        return result.returncode, result.stdout

    def sign_off(self):
        """The logic sign-off bench on the copy, with the Verilated bench of the project's build."""
        binary = ROOT / "build" / "model" / "logic_bench"
        self.assertTrue(binary.exists(), "build/model/logic_bench is not built (make all)")
        (self.root / "build" / "model").mkdir(parents=True)
        (self.root / "build" / "model" / "logic_bench").symlink_to(binary)
        mite_bench = load_mite_bench()
        output = io.StringIO()
        with mock.patch.object(mite_bench, "ROOT", self.root), contextlib.redirect_stdout(output):
            mite_bench.logic(self.root / "build" / "sign_off")
        return {name: int(value) for name, value in
                re.findall(r"(?m)^(failures|error_lines|cases) = (\d+)$", output.getvalue())}

    def test_unpatched_copy_passes(self):
        status, text = self.icarus()
        self.assertEqual(status, 0, text[-2000:])
        self.assertEqual(self.sign_off()["failures"], 0)

    def test_reference_wait_cut_in_its_comparison(self):
        self.plant("reference_wait_comparison_cut.patch")
        status, text = self.icarus()
        self.assertNotEqual(status, 0)
        self.assertIn("reference wait measured 20 cycles, expected 36", text)
        self.assertEqual(logic_waits.measure(self.root / "waits", rtl=self.root / "rtl")["reference_wait_cycles"], 20)
        self.assertGreater(self.sign_off()["failures"], 0)

    def test_driver_settle_cut_in_its_comparison(self):
        self.plant("driver_settle_comparison_cut.patch")
        status, text = self.icarus()
        self.assertNotEqual(status, 0)
        self.assertIn("driver settle measured 1 cycles, expected 16", text)
        self.assertGreater(self.sign_off()["failures"], 0)

    def test_status_kept_at_a_recalibration(self):
        self.plant("status_kept_at_recalibration.patch")
        status, text = self.icarus()
        self.assertNotEqual(status, 0)
        self.assertIn("FAIL [recalibration clears STATUS at its start]", text)
        self.assertRegex(text, r"(?m)^ERROR: .*cal_done and cal_fail together")
        self.assertGreater(self.sign_off()["failures"], 0)

    def test_error_line_alone_fails(self):
        self.plant("prbs_assertion_inverted.patch")
        status, text = self.icarus()
        self.assertNotEqual(status, 0)
        self.assertRegex(text, r"(?m)^failures = 0$")
        self.assertRegex(text, r"(?m)^ERROR: .*PRBS register locked at zero")
        figures = self.sign_off()
        self.assertGreater(figures["error_lines"], 0)
        self.assertEqual(figures["failures"], figures["error_lines"])


if __name__ == "__main__":
    unittest.main()
