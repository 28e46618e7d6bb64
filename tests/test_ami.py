"""Known answers of the transmitter's AMI model, loaded and run through pyibis-ami."""
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import deck  # noqa: E402

LIBRARY = ROOT / "build" / "ami" / "mite_tx_ami.so"
AMI_FILE = ROOT / "ami" / "mite_tx.ami"

# The model needs pyibis-ami, so a Python without it fails every test here rather than skipping.
try:
    import numpy as np
    from pyibisami.ami.model import AMIModel, AMIModelInitializer
    from pyibisami.ami.parser import parse_ami_file_contents
    IMPORT_PROBLEM = None
except ImportError as error:
    IMPORT_PROBLEM = f"pyibis-ami cannot be imported ({error}); run the tests with a Python that has pyibis-ami 10.1.0"

UI = 62.5e-12
STEP = 0.5e-12
SAMPLES_PER_UI = 125


def taps(code):
    return (64 - code) / 64, -code / 64


class AmiCase(unittest.TestCase):
    def setUp(self):
        if IMPORT_PROBLEM:
            self.fail(IMPORT_PROBLEM)
        if not LIBRARY.exists():
            self.fail(f"{LIBRARY.relative_to(ROOT)} is not built (make -C ami)")

    def initialized(self, response, code=None, sample_interval=STEP, bit_time=UI):
        """A model after AMI_Init on the response, with deemph at code or left to its default."""
        parameters = {"root_name": "mite_tx"}
        if code is not None:
            parameters["deemph"] = code
        init = AMIModelInitializer(parameters)
        init.sample_interval = sample_interval
        init.bit_time = bit_time
        init.channel_response = [float(value) for value in response]
        model = AMIModel(str(LIBRARY))
        model.initialize(init)
        return model


# AMI_INIT
class Init(AmiCase):
    def test_single_sample_impulse(self):
        for code in (0, 12, 20):
            with self.subTest(code=code):
                impulse = np.zeros(1000)
                impulse[10] = 1.0
                out = np.array(self.initialized(impulse, code).initOut)
                want = np.zeros(1000)
                c0, c1 = taps(code)
                want[10] += c0
                want[10 + SAMPLES_PER_UI] += c1
                np.testing.assert_allclose(out, want, rtol=0, atol=1e-15)

    def test_one_ui_pulse_of_a_channel(self):
        # a one-UI pulse through a first-order channel of 20 ps
        t = np.arange(4000) * STEP
        pulse = np.where(t < UI, 1.0 - np.exp(-t / 20e-12), (1.0 - np.exp(-UI / 20e-12)) * np.exp(-(t - UI) / 20e-12))
        delayed = np.concatenate((np.zeros(SAMPLES_PER_UI), pulse[:-SAMPLES_PER_UI]))
        for code in (0, 12, 20):
            with self.subTest(code=code):
                c0, c1 = taps(code)
                out = np.array(self.initialized(pulse, code).initOut)
                np.testing.assert_allclose(out, c0 * pulse + c1 * delayed, rtol=0, atol=1e-12)

    def test_fraction_of_a_sample_interpolated(self):
        # a UI of 62.5 samples of 1 ps: a ramp delayed by it is still a ramp
        ramp = np.arange(400, dtype=float)
        c0, c1 = taps(12)
        out = np.array(self.initialized(ramp, 12, sample_interval=1e-12).initOut)
        n = ramp[63:]
        np.testing.assert_allclose(out[63:], c0 * n + c1 * (n - 62.5), rtol=0, atol=1e-9)

    def test_default_code_and_message(self):
        impulse = np.zeros(500)
        impulse[0] = 1.0
        model = self.initialized(impulse)
        self.assertAlmostEqual(model.initOut[SAMPLES_PER_UI], -12 / 64, places=15)
        self.assertIn(b"de-emphasis code 12", model.msg)
        self.assertEqual(model.ami_params_out, "(mite_tx)")

    def test_code_out_of_range_refused(self):
        impulse = np.zeros(500)
        impulse[0] = 1.0
        for code in (21, -1):
            with self.subTest(code=code):
                model = self.initialized(impulse, code)
                self.assertIn(b"not an integer from 0 to 20", model.msg)
                self.assertEqual(model.initOut, list(impulse))


# AMI_GETWAVE
class GetWave(AmiCase):
    def test_prbs7_waveform_against_python_fir(self):
        samples = 8
        bits = deck.prbs7(127 * 2)
        wave = np.repeat(np.array(bits) - 0.5, samples)
        previous = np.concatenate((np.full(samples, wave[0]), wave[:-samples]))
        for code in (0, 12, 20):
            with self.subTest(code=code):
                c0, c1 = taps(code)
                model = self.initialized(np.zeros(64), code, sample_interval=UI / samples)
                # Three bits a call, so the last UI is carried across every call.
                out, _, _ = model.getWave(wave, bits_per_call=3)
                np.testing.assert_allclose(out, c0 * wave + c1 * previous, rtol=0, atol=1e-15)

    def test_calls_of_any_length_agree(self):
        wave = np.sin(np.arange(3000) * 0.01) + 0.3 * np.cos(np.arange(3000) * 0.37)
        whole, _, _ = self.initialized(np.zeros(64), 12).getWave(wave, bits_per_call=len(wave) // SAMPLES_PER_UI + 1)
        # 875 samples a call and a short last call
        pieces, _, _ = self.initialized(np.zeros(64), 12).getWave(wave, bits_per_call=7)
        np.testing.assert_allclose(pieces, whole, rtol=0, atol=1e-15)

    def test_settled_start(self):
        out, _, _ = self.initialized(np.zeros(64), 20).getWave(np.full(400, 0.5), bits_per_call=1)
        np.testing.assert_allclose(out, np.full(400, 0.5 * (64 - 2 * 20) / 64), rtol=0, atol=1e-15)


# PARAMETER FILE
class ParameterFile(unittest.TestCase):
    def setUp(self):
        if IMPORT_PROBLEM:
            self.fail(IMPORT_PROBLEM)

    def test_parses_with_deemph_range_and_default(self):
        errors, warnings, root, _, reserved, specific = parse_ami_file_contents(AMI_FILE.read_text())
        self.assertEqual(errors, [])
        self.assertEqual(warnings, [])
        self.assertEqual(root, "mite_tx")
        deemph = specific["deemph"]
        self.assertEqual((deemph.pusage, deemph.ptype, deemph.pformat), ("In", "Integer", "Range"))
        self.assertEqual((deemph.pmin, deemph.pmax, deemph.pdefault, deemph.pvalue), (0, 20, 12, 12))
        self.assertIs(reserved["Init_Returns_Impulse"].pvalue, True)
        self.assertIs(reserved["GetWave_Exists"].pvalue, True)
        self.assertEqual(reserved["Max_Init_Aggressors"].pvalue, 0)


if __name__ == "__main__":
    unittest.main()
