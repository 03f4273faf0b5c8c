import contextlib
import io
import pathlib
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import match  # noqa: E402

PINS = {"tu_iso0_1": {"A": "0.001400", "ISO": "0.001700"},
        "tu_lsup_1": {"A": "0.006500"},
        "tu_lsiso0_1": {"A": "0.004100", "ISO": "0.001900"}}
WANTED = [(cell, pin) for cell, pins in PINS.items() for pin in pins]


def liberty(pins=PINS, unit='(1, "pf")', extra=""):
    cells = []
    for cell, capacitances in pins.items():
        groups = "".join(f'    pin ("{pin}") {{\n      direction : input;\n      capacitance : {value};\n{extra}'
                         f'      timing () {{\n        related_pin : "{pin}";\n      }}\n    }}\n'
                         for pin, value in capacitances.items())
        cells.append(f'  cell ("{cell}") {{\n    area : 7.5;\n{groups}    pin ("X") {{\n'
                     f'      direction : output;\n      function : "A&!ISO";\n    }}\n  }}\n')
    return (f"/* tt_27 */\nlibrary (tumo_tt_27) {{\n  capacitive_load_unit {unit};\n"
            f'  time_unit : "1ns";\n' + "".join(cells) + "}\n")


def rows(*ratios):
    return [match.Row("tu_iso0_1", f"P{index}", "VPWR", 2.0, 2.0 * ratio, ratio) for index, ratio in enumerate(ratios)]


class Interpolation(unittest.TestCase):
    loads = [1.0, 2.0, 4.0]
    delays = [10.0, 20.0, 30.0]

    def test_inside(self):
        self.assertAlmostEqual(match.interpolate(self.loads, self.delays, 15.0), 1.5)
        self.assertAlmostEqual(match.interpolate(self.loads, self.delays, 25.0), 3.0)

    def test_ends_of_the_range(self):
        self.assertEqual(match.interpolate(self.loads, self.delays, 10.0), 1.0)
        self.assertEqual(match.interpolate(self.loads, self.delays, 30.0), 4.0)

    def test_below_range(self):
        with self.assertRaisesRegex(match.MatchError, "outside the swept"):
            match.interpolate(self.loads, self.delays, 9.999)

    def test_above_range(self):
        with self.assertRaisesRegex(match.MatchError, "outside the swept"):
            match.interpolate(self.loads, self.delays, 30.001)

    def test_delays_not_monotonic(self):
        with self.assertRaisesRegex(match.MatchError, "do not rise"):
            match.interpolate(self.loads, [10.0, 25.0, 20.0], 15.0)
        with self.assertRaisesRegex(match.MatchError, "do not rise"):
            match.interpolate(self.loads, [10.0, 10.0, 20.0], 15.0)

    def test_loads_not_rising(self):
        with self.assertRaisesRegex(match.MatchError, "do not rise"):
            match.interpolate([1.0, 1.0, 4.0], self.delays, 15.0)

    def test_too_few_or_unequal(self):
        with self.assertRaises(match.MatchError):
            match.interpolate([1.0], [10.0], 10.0)
        with self.assertRaises(match.MatchError):
            match.interpolate(self.loads, self.delays[:2], 15.0)


class Figures(unittest.TestCase):
    def test_read(self):
        text = "fall_ps_a            =  1.99e-11 targ= 1e-9 trig= 1e-9\nfall_ps_a = 1.9980540000e+01\n"
        self.assertEqual(match.read_figures(text, ["fall_ps_a"], "run.log"), {"fall_ps_a": 19.98054})

    def test_missing_measure(self):
        with self.assertRaisesRegex(match.MatchError, "rise_ps_a is missing"):
            match.read_figures("fall_ps_a = 1.0e+01\n", ["fall_ps_a", "rise_ps_a"], "run.log")

    def test_garbled_number(self):
        with self.assertRaisesRegex(match.MatchError, "not a number"):
            match.read_figures("fall_ps_a = 1.0e+0x1\n", ["fall_ps_a"], "run.log")
        with self.assertRaisesRegex(match.MatchError, "not a number"):
            match.read_figures("fall_ps_a = nan\n", ["fall_ps_a"], "run.log")

    def test_printed_twice(self):
        with self.assertRaisesRegex(match.MatchError, "2 times"):
            match.read_figures("fall_ps_a = 1\nfall_ps_a = 2\n", ["fall_ps_a"], "run.log")

    def ladder(self, pin_delay):
        figures = {"fall_ps_a": pin_delay, "rise_ps_a": pin_delay}
        for index in range(match.LADDER_SIZE):
            figures[f"fall_ps_hi{index}"] = 10.0 + 2 * index
            figures[f"rise_ps_hi{index}"] = 20.0 + 4 * index
            figures[f"load_ff_hi{index}"] = 1.0 + index
        return figures

    def test_bench_matches_the_mean_of_both_edges(self):
        figures = self.ladder(0.0)
        figures["fall_ps_a"], figures["rise_ps_a"] = 12.0, 24.0
        row, = match.match_bench("tu_iso0_1", [("A", "hi")], figures)
        self.assertAlmostEqual(row.matched_ff, 2.0)
        self.assertEqual(row.supply, "VPWR")

    def test_bench_outside_the_ladder(self):
        with self.assertRaisesRegex(match.MatchError, "tu_iso0_1 pin A: delay"):
            match.match_bench("tu_iso0_1", [("A", "hi")], self.ladder(14.0))
        with self.assertRaisesRegex(match.MatchError, "tu_iso0_1 pin A: delay"):
            match.match_bench("tu_iso0_1", [("A", "hi")], self.ladder(60.0))

    def test_wanted_figures(self):
        names = match.wanted_figures([("A", "lo"), ("ISO", "hi")])
        self.assertIn("rise_ps_iso", names)
        self.assertIn("load_ff_lo9", names)
        self.assertEqual(len(names), 4 + 2 * match.LADDER_SIZE * 3)


class Liberty(unittest.TestCase):
    def setUp(self):
        folder = match.ROOT / match.OUT
        folder.mkdir(parents=True, exist_ok=True)
        self.folder = tempfile.TemporaryDirectory(dir=folder, prefix="test_match_")
        self.path = pathlib.Path(self.folder.name) / "tumo_tt_27.lib"

    def tearDown(self):
        self.folder.cleanup()

    def read(self, text):
        self.path.write_text(text)
        return match.pin_capacitances(self.path, WANTED)

    def test_reads_every_pin_in_ff(self):
        found = self.read(liberty())
        self.assertAlmostEqual(found["tu_iso0_1", "A"], 1.4)
        self.assertAlmostEqual(found["tu_lsup_1", "A"], 6.5)
        self.assertEqual(len(found), 5)

    def test_unit_in_ff(self):
        pins = {cell: {pin: "1.4" for pin in capacitances} for cell, capacitances in PINS.items()}
        self.assertAlmostEqual(self.read(liberty(pins, unit='(1, "ff")'))["tu_iso0_1", "ISO"], 1.4)

    def test_missing_unit(self):
        with self.assertRaisesRegex(match.LibertyError, "capacitive_load_unit is missing"):
            self.read(liberty().replace('  capacitive_load_unit (1, "pf");\n', ""))

    def test_unknown_unit(self):
        with self.assertRaisesRegex(match.LibertyError, "capacitive_load_unit"):
            self.read(liberty(unit='(1, "nf")'))

    def test_missing_file(self):
        with self.assertRaisesRegex(match.LibertyError, "No such file"):
            match.pin_capacitances(pathlib.Path(self.folder.name) / "absent.lib", WANTED)

    def test_missing_pin(self):
        pins = {**PINS, "tu_lsiso0_1": {"A": "0.004100"}}
        with self.assertRaisesRegex(match.LibertyError, "tu_lsiso0_1 pin ISO is missing"):
            self.read(liberty(pins))

    def test_missing_cell(self):
        pins = {cell: value for cell, value in PINS.items() if cell != "tu_lsup_1"}
        with self.assertRaisesRegex(match.LibertyError, "cell tu_lsup_1 is missing"):
            self.read(liberty(pins))

    def test_garbled_number(self):
        for value in ["0.00x14", "0.0014.2", "-0.0014", "0", '"0.0014"', "nan"]:
            with self.subTest(value=value), self.assertRaises(match.LibertyError):
                self.read(liberty({**PINS, "tu_iso0_1": {"A": value, "ISO": "0.001700"}}))

    def test_second_capacitance(self):
        with self.assertRaisesRegex(match.LibertyError, "appears 2 times"):
            self.read(liberty(extra="      capacitance : 0.002;\n"))

    def test_missing_capacitance(self):
        with self.assertRaisesRegex(match.LibertyError, "capacitance of tu_iso0_1 pin A is missing"):
            self.read(liberty().replace("      capacitance : 0.001400;\n", ""))

    def test_rise_capacitance_is_not_the_capacitance(self):
        text = liberty().replace("capacitance : 0.001400;", "rise_capacitance : 0.001400;")
        with self.assertRaisesRegex(match.LibertyError, "capacitance of tu_iso0_1 pin A is missing"):
            self.read(text)

    def test_group_not_closed(self):
        with self.assertRaisesRegex(match.LibertyError, "not closed"):
            self.read(liberty().rstrip().rstrip("}"))

    def test_stray_brace(self):
        with self.assertRaisesRegex(match.LibertyError, "unexpected"):
            self.read(liberty() + "}\n")

    def test_missing_semicolon(self):
        with self.assertRaisesRegex(match.LibertyError, "expected ';'"):
            self.read(liberty().replace("direction : input;", "direction : input"))


class Gate(unittest.TestCase):
    def test_just_past_the_top(self):
        self.assertFalse(match.ratio_within(1.2501))
        self.assertEqual(len(match.outside(rows(1.2501))), 1)

    def test_just_below_the_bottom(self):
        self.assertFalse(match.ratio_within(0.7999))
        self.assertEqual(len(match.outside(rows(0.7999))), 1)

    def test_just_inside(self):
        self.assertTrue(match.ratio_within(1.2499))
        self.assertTrue(match.ratio_within(0.8001))
        self.assertEqual(match.outside(rows(1.2499, 0.8001, 1.0)), [])

    def test_one_outside_in_either_order(self):
        self.assertEqual([row.ratio for row in match.outside(rows(1.0, 1.3))], [1.3])
        self.assertEqual([row.ratio for row in match.outside(rows(1.3, 1.0))], [1.3])

    def test_ratio_is_liberty_over_matched(self):
        row, = match.compared([match.Row("tu_iso0_1", "A", "VPWR", 2.0)], {("tu_iso0_1", "A"): 2.6})
        self.assertAlmostEqual(row.ratio, 1.3)


class Command(unittest.TestCase):
    matched = [match.Row(cell, pin, "VPWR", float(value) * 1000) for cell, pins in PINS.items()
               for pin, value in pins.items()]

    def setUp(self):
        folder = match.ROOT / match.OUT
        folder.mkdir(parents=True, exist_ok=True)
        self.folder = tempfile.TemporaryDirectory(dir=folder, prefix="test_match_")
        self.path = pathlib.Path(self.folder.name) / "tumo_tt_27.lib"

    def tearDown(self):
        self.folder.cleanup()

    def run_main(self, *argv, rows=None):
        output, errors = io.StringIO(), io.StringIO()
        simulate = mock.Mock(return_value=self.matched if rows is None else rows)
        with mock.patch.object(match, "simulate", simulate), contextlib.redirect_stdout(output), \
                contextlib.redirect_stderr(errors):
            code = match.main(list(argv))
        return code, output.getvalue(), errors.getvalue(), simulate

    def test_no_liberty(self):
        code, output, _, _ = self.run_main("--no-liberty")
        self.assertEqual(code, 0)
        self.assertIn("no Liberty compared", output.splitlines()[-1])
        self.assertNotIn("ratio", output)

    def test_liberty_agrees(self):
        self.path.write_text(liberty())
        code, output, _, _ = self.run_main("--liberty", str(self.path))
        self.assertEqual(code, 0)
        self.assertTrue(output.splitlines()[-1].startswith("PASS"))

    def test_liberty_disagrees(self):
        self.path.write_text(liberty({**PINS, "tu_lsup_1": {"A": "0.008200"}}))
        code, output, _, _ = self.run_main("--liberty", str(self.path))
        self.assertEqual(code, 1)
        self.assertIn("tu_lsup_1/A", output.splitlines()[-1])

    def test_missing_liberty_fails_before_simulating(self):
        code, _, errors, simulate = self.run_main("--liberty", str(self.path))
        self.assertEqual(code, 1)
        self.assertIn("No such file", errors)
        simulate.assert_not_called()

    def test_liberty_lacking_a_pin(self):
        self.path.write_text(liberty({**PINS, "tu_iso0_1": {"A": "0.001400"}}))
        code, _, errors, _ = self.run_main("--liberty", str(self.path))
        self.assertEqual(code, 1)
        self.assertIn("tu_iso0_1 pin ISO is missing", errors)

    def test_failed_simulation(self):
        failed = subprocess.CompletedProcess([], 1, "iso0_1_pins tt_27: ngspice: Error\n", "")
        with mock.patch.object(match.subprocess, "run", return_value=failed):
            with self.assertRaisesRegex(match.MatchError, "signoff sim failed"):
                match.simulate(self.folder.name, 1)

    def test_missing_run_log(self):
        passed = subprocess.CompletedProcess([], 0, "", "")
        with mock.patch.object(match.subprocess, "run", return_value=passed):
            with self.assertRaisesRegex(match.MatchError, "run.log"):
                match.simulate(self.folder.name, 1)


if __name__ == "__main__":
    unittest.main()
