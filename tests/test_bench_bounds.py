"""The logic benches on planted copies of rtl/: slips that once hung a bench end it within its
bounds, and slips that once passed every bench fail one."""
import os
import pathlib
import re
import shutil
import signal
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rtl"

# SIMULATED LIMITS
# A failing run must end by itself within these counts of cycles, far above a passing run and
# above every bound in the benches added up. The FATAL line gives the end in each bench's own
# time precision: a bench step (8 a clk500 cycle), 1 ps and 1 fs.
LOGIC_CYCLES = 200_000  # clk500, Icarus logic bench
RESET_CYCLES = 100_000  # clk2g, reset test
SERIALIZER_CYCLES = 2_000  # clk2g, serializer test
VERILATED_CYCLES = 200_000  # clk500, all Logic instances of the Verilated bench
STEPS_PER_CYCLE = {"logic": 8, "reset": 500, "serializer": 500_000}

# Wall-clock backstop for one build or run, which fails the test when it is reached.
BACKSTOP_S = 600


def end_in_cycles(text, bench):
    """Cycles simulated up to the FATAL line of an Icarus run."""
    found = re.search(r"(?m)^FATAL: .*\n\s+Time: (\d+)", text)
    return None if not found else int(found.group(1)) / STEPS_PER_CYCLE[bench]


class PlantedCopy(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = pathlib.Path(self.folder.name)
        shutil.copytree(ROOT / "rtl", self.root / "rtl")
        shutil.copytree(ROOT / "flow", self.root / "flow")

    def tearDown(self):
        self.folder.cleanup()

    def plant(self, name):
        patch = CASES / name
        self.assertTrue(patch.read_text().startswith("Deliberate test bug"), name)
        status, text = self.run_command(["patch", "-p1", "-d", str(self.root), "-i", str(patch)])
        self.assertEqual(status, 0, text)

    def run_command(self, command):
        """Exit status and output. The whole process group is killed at the backstop, so that no
        vvp is left behind make, and the test fails."""
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   start_new_session=True)
        try:
            text, _ = process.communicate(timeout=BACKSTOP_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            text, _ = process.communicate()
            self.fail(f"{' '.join(command[:4])} did not end by itself within the {BACKSTOP_S} s backstop:\n"
                      f"{text[-2000:]}")
        return process.returncode, text

    # BENCHES ON THE COPY
    def icarus(self, bench):
        """The Icarus logic bench, the reset test or the serializer test, as make runs them."""
        if bench == "serializer":
            command = ["make", "-s", "-C", str(ROOT / "synth"), "rtl-test", f"ROOT={self.root}"]
        else:
            command = ["make", "-s", "-C", str(self.root / "rtl"), f"{bench}-test", f"BUILD={self.root / 'build'}"]
        return self.run_command(command)

    def verilated(self):
        """The Verilated logic bench built from the copy's RTL, with the project's own sources."""
        library = ROOT / "build" / "meas" / "libmite_meas.a"
        self.assertTrue(library.exists(), "build/meas/libmite_meas.a is not built (make all)")
        binary = self.root / "build" / "model" / "logic_bench"
        status, text = self.run_command(["make", "-s", "-C", str(ROOT / "model"), f"ROOT={self.root}",
                                         f"SOURCE={ROOT / 'model'}", f"RTL={self.root / 'rtl'}",
                                         f"MEAS={library}", str(binary)])
        self.assertEqual(status, 0, text[-3000:])
        return self.run_command([str(binary), str(ROOT / "tests" / "cases" / "logic")])

    def assert_icarus_fails(self, bench, message, limit):
        status, text = self.icarus(bench)
        self.assertNotEqual(status, 0, text[-2000:])
        self.assertIn(message, text)
        cycles = end_in_cycles(text, bench)
        self.assertIsNotNone(cycles, f"the {bench} run printed no FATAL line:\n{text[-2000:]}")
        self.assertLessEqual(cycles, limit)
        return text

    def assert_verilated_fails(self, *messages):
        status, text = self.verilated()
        self.assertNotEqual(status, 0, text[-2000:])
        self.assertGreater(int(re.search(r"(?m)^failures = (\d+)$", text).group(1)), 0)
        self.assertLessEqual(int(re.search(r"(?m)^clk500_cycles = (\d+)$", text).group(1)), VERILATED_CYCLES)
        for message in messages:
            self.assertIn(message, text)
        return text


# SLIPS THAT HUNG A BENCH
class HungBenches(PlantedCopy):
    def test_unpatched_copy_passes_every_bench(self):
        for bench in ("logic", "reset", "serializer"):
            status, text = self.icarus(bench)
            self.assertEqual(status, 0, f"{bench}: {text[-2000:]}")
        status, text = self.verilated()
        self.assertEqual(status, 0, text[-2000:])
        self.assertLessEqual(int(re.search(r"(?m)^clk500_cycles = (\d+)$", text).group(1)), VERILATED_CYCLES)

    def test_termcal_not_idled_by_its_enable(self):
        self.plant("termcal_not_idled_by_enable.patch")
        text = self.assert_icarus_fails("logic", "no rise of termcal's finished within 176 cycles", LOGIC_CYCLES)
        self.assertRegex(text, r"FAIL \[TERM override written during a calibration stands\] at cycle \d+: "
                               r"no rise of termcal's finished within 176 cycles")
        self.assert_verilated_fails("FAIL recalibration from data on the settling reference")

    def test_ctrl_start_cal_and_prbs_select_swapped(self):
        self.plant("ctrl_start_cal_prbs_swapped.patch")
        text = self.assert_icarus_fails("logic", "no rise of termcal's finished within 176 cycles", LOGIC_CYCLES)
        self.assertRegex(text, r"FAIL \[TERM override written during a calibration stands\] at cycle \d+: "
                               r"no rise of termcal's finished within 176 cycles")
        self.assert_verilated_fails("FAIL PRBS7 words and host words")

    def test_serializer_count_not_cleared_by_its_reset(self):
        self.plant("serializer_count_not_reset.patch")
        self.assert_icarus_fails("reset", "no falling edge of clk500 within 8 cycles of clk2g, writing 0c to address 1",
                                 RESET_CYCLES)
        self.assert_icarus_fails("serializer", "no rise of clk500 within 8 cycles of clk2g, before word 0",
                                 SERIALIZER_CYCLES)


# SLIPS THAT PASSED EVERY BENCH
# A one-line change of termcal's result and one of the register block's write priorities passed
# every bench before the known-answer cases and the writes in a load's cycle were added.
class PassingSlips(PlantedCopy):
    def test_mean_rounded_without_the_half_code(self):
        self.plant("termcal_mean_rounded_down.patch")
        self.assert_icarus_fails("logic", "FAIL [known answer, searches 70 and 70]", LOGIC_CYCLES)
        self.assert_verilated_fails("FAIL known answer, ideal code 70.6, offset 0 mV")

    def test_calibration_load_dropped_under_a_host_write(self):
        self.plant("calibration_load_dropped_on_write.patch")
        self.assert_icarus_fails("logic", "FAIL [host writes in a load's cycle leave the calibrated code]",
                                 LOGIC_CYCLES)
        self.assert_verilated_fails("FAIL host writes in a load's cycle leave the calibrated code")


if __name__ == "__main__":
    unittest.main()
