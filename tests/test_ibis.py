"""Tests of the transmitter's IBIS model, ibis/mite_tx.ibs, through pyibis-ami's parser."""
import pathlib
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
IBIS = ROOT / "ibis" / "mite_tx.ibs"
COLUMNS = ("typ", "min", "max")
FIXTURE_V = 0.7
FIXTURE_OHM = 50.0
LEVEL_TOLERANCE = 0.002     # V, as scripts/write_ibis.py checks the waveforms

try:
    from pyibisami.ibis.parser import number, parse_ibis_file
    MISSING = None
except ImportError as error:
    MISSING = (f"pyibis-ami cannot be imported ({error}); run the tests with a Python that has "
               "pyibis-ami 10.1.0, such as build/pyenv/bin/python from make python")


def interpolate(xs, ys, x):
    for k in range(1, len(xs)):
        if x <= xs[k] or k == len(xs) - 1:
            return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - xs[k - 1]) / (xs[k] - xs[k - 1])


def fixture_level(current):
    """Pad voltage at which the fixture feeds the pin the current the pin takes."""
    low, high = -0.5, 1.5
    for _ in range(60):
        middle = (low + high) / 2
        if current(middle) - (FIXTURE_V - middle) / FIXTURE_OHM > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def waveform(text, keyword):
    """Sub-parameters and rows of one V-t table; pyibis-ami's parser skips these tables."""
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(keyword.lower()))
    settings, rows = {}, []
    for line in lines[start + 1:]:
        body = line.split("|", 1)[0].strip()
        if line.startswith("["):
            break
        if not body:
            continue
        if "=" in body:
            name, value = (part.strip() for part in body.split("=", 1))
            settings[name.lower()] = number.parse(value)
        else:
            rows.append([number.parse(word) for word in body.split()])
    return settings, rows


class Model(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.text = IBIS.read_text() if IBIS.exists() else None
        cls.result = None
        if MISSING is None and cls.text is not None:
            cls.result = parse_ibis_file(cls.text)

    def parsed(self):
        if MISSING:
            self.fail(MISSING)
        if self.text is None:
            self.fail(f"{IBIS} is missing (scripts/write_ibis.py writes it)")
        message, content = self.result
        self.assertEqual(message, "Success!", f"pyibis-ami could not parse {IBIS.name}: {message}")
        return content

    def model(self):
        return self.parsed()["models"]["mite_tx"]

    def rail(self, column):
        return self.model().vrange[COLUMNS.index(column)]

    def pin_current(self, keyword, column, pin_voltage):
        """Current into the pin from one column, the pulldown against ground and the clamp against
        that column's own supply."""
        curve = self.model().iv_data.curves[keyword]
        table_voltage = pin_voltage if keyword == "pulldown" else self.rail(column) - pin_voltage
        return interpolate(list(curve.v), list(curve.current(column)), table_voltage)

    def test_parses_without_warnings(self):
        self.assertEqual(self.parsed()["warnings"], [])

    def test_component_and_pins(self):
        content = self.parsed()
        self.assertEqual(list(content["components"]), ["MITE_TX"])
        pins = content["components"]["MITE_TX"].pins
        self.assertEqual(sorted(pins), ["padn(padn)", "padp(padp)"])
        self.assertTrue(all(model == "mite_tx" for model, _ in pins.values()))
        self.assertEqual(content["file_name"], "mite_tx.ibs")

    def test_model_type_and_keywords(self):
        model = self.model()
        self.assertEqual(model.mtype, "Open_drain")
        self.assertEqual(sorted(model.iv_data.curves), ["power_clamp", "pulldown"])
        self.assertIsNotNone(model.slew)
        self.assertGreater(model.slew, 0)

    def test_corner_columns(self):
        model = self.model()
        self.assertEqual(model.vrange, [0.7, 0.665, 0.735])
        self.assertEqual(model.trange, [25, 125, -40])
        self.assertEqual(len(model.ccomp), 3)
        for capacitance in model.ccomp:
            self.assertGreater(capacitance, 150e-15 * 0.8)
        for keyword, curve in model.iv_data.curves.items():
            with self.subTest(keyword=keyword):
                self.assertEqual(len(curve.v), 46)
                self.assertNotEqual(list(curve.i_min), list(curve.i_typ))
                self.assertNotEqual(list(curve.i_max), list(curve.i_typ))

    def test_pulldown_monotonic_above_ground(self):
        """The switched current grows with the pad voltage over every level the pad can reach."""
        curve = self.model().iv_data.curves["pulldown"]
        for column in COLUMNS:
            currents = [i for v, i in zip(curve.v, curve.current(column)) if v >= 0]
            with self.subTest(column=column):
                self.assertTrue(all(b > a for a, b in zip(currents, currents[1:])))

    def test_clamp_monotonic(self):
        curve = self.model().iv_data.curves["power_clamp"]
        for column in COLUMNS:
            currents = list(curve.current(column))
            with self.subTest(column=column):
                self.assertTrue(all(b < a for a, b in zip(currents, currents[1:])))

    def test_tail_current(self):
        """The driver switches about 8 mA at code 0 with the pad at the rail."""
        self.parsed()
        for column in COLUMNS:
            with self.subTest(column=column):
                current = self.pin_current("pulldown", column, self.rail(column))
                self.assertGreater(current, 7e-3)
                self.assertLess(current, 9e-3)

    def test_termination_near_50_ohm(self):
        """The off-state clamp's slope at the high level is the calibrated termination."""
        self.parsed()
        for column in COLUMNS:
            rail = self.rail(column)
            slope = (self.pin_current("power_clamp", column, rail - 0.05)
                     - self.pin_current("power_clamp", column, rail - 0.25)) / 0.2
            with self.subTest(column=column):
                self.assertAlmostEqual(1 / slope, 50, delta=50 * 0.08)

    def test_waveforms_end_at_fixture_levels(self):
        self.parsed()
        for keyword, rising in (("[Rising Waveform]", True), ("[Falling Waveform]", False)):
            settings, rows = waveform(self.text, keyword)
            self.assertEqual(settings["r_fixture"], FIXTURE_OHM)
            for name in ("v_fixture", "v_fixture_min", "v_fixture_max"):
                self.assertEqual(settings[name], FIXTURE_V)
            times = [row[0] for row in rows]
            self.assertEqual(times, sorted(times))
            for index, column in enumerate(COLUMNS, start=1):
                high = fixture_level(lambda v: self.pin_current("power_clamp", column, v))
                low = fixture_level(lambda v: self.pin_current("power_clamp", column, v)
                                    + self.pin_current("pulldown", column, v))
                first, last = (low, high) if rising else (high, low)
                with self.subTest(keyword=keyword, column=column):
                    self.assertAlmostEqual(rows[0][index], first, delta=LEVEL_TOLERANCE)
                    self.assertAlmostEqual(rows[-1][index], last, delta=LEVEL_TOLERANCE)
                    self.assertGreater(high - low, 0.15)

    def test_generated_by_note(self):
        self.parsed()
        head = self.text.splitlines()[:5]
        self.assertTrue(head[0].startswith("[IBIS Ver]"))
        self.assertTrue(any("Generated by scripts/write_ibis.py" in line for line in head))
        self.assertTrue(all(len(line) <= 80 for line in self.text.splitlines()))


if __name__ == "__main__":
    unittest.main()
