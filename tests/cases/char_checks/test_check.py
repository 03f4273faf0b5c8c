import pathlib
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import check  # noqa: E402

SLEWS = "0.01, 0.03, 0.1"
LOADS = "0.003, 0.01, 0.03"
RISE = ['"0.100, 0.120, 0.180"', '"0.110, 0.1539, 0.190"', '"0.140, 0.160, 0.220"']
FALL = ['"0.090, 0.100, 0.150"', '"0.095, 0.1611, 0.160"', '"0.120, 0.130, 0.200"']


def table(kind, slews=SLEWS, loads=LOADS, rows=None):
    rows = rows if rows is not None else (RISE if kind == "cell_rise" else FALL)
    indices = (f'        index_1 ("{slews}");\n' if slews is not None else "") + \
              (f'        index_2 ("{loads}");\n' if loads is not None else "")
    return (f'      {kind} ("delay_template") {{\n{indices}'
            f'        values ( {", ".join(rows)} );\n      }}\n')


UNITS = '  voltage_unit : "1V";\n  capacitive_load_unit (1, "pf");\n'


def liberty(cell="tu_iso0_1", timing=None, leakage=None, vpwr=1.95, vddl=1.32, units=UNITS):
    timing = timing if timing is not None else (
        '    timing () {\n      related_pin : "A";\n      timing_sense : positive_unate;\n'
        + table("cell_rise") + table("cell_fall") + "    }\n")
    leakage = leakage if leakage is not None else {"!A & ISO": 0.395197, "A & ISO": 0.429084}
    # a state's value is its VPWR power, or a power for each supply
    groups = [(when, rail, power) for when, value in leakage.items()
              for rail, power in (value.items() if isinstance(value, dict) else [("VPWR", value)])]
    states = "".join(f'    leakage_power () {{\n      when : "{when}";\n      related_pg_pin : "{rail}";\n'
                     f'      value : {power};\n    }}\n' for when, rail, power in groups)
    return (f'library ("tumo_test") {{\n{units}  voltage_map ("VPWR", {vpwr});\n  voltage_map ("VDDL", {vddl});\n'
            f'  lu_table_template ("delay_template") {{\n    index_1 ("{SLEWS}");\n    index_2 ("{LOADS}");\n  }}\n'
            f'  cell ("{cell}") {{\n{states}    pin ("X") {{\n      direction : output;\n'
            f'{timing}    }}\n  }}\n}}\n')


def model(paths="        (A +=> X) = (0.154, 0.161);\n"):
    return f"module tu_iso0_1 (A, ISO, X);\n    specify\n{paths}    endspecify\nendmodule\n"


class Scratch(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = self.path / name
        path.write_text(text)
        return path


class TableReader(unittest.TestCase):
    def group(self, text):
        library = check.parse_liberty(liberty(timing="    timing () {\n" + text + "    }\n"))
        cell = check.liberty_cell(library, "tu_iso0_1")
        return cell.children("pin", "X")[0].children("timing")[0].groups[0], check.templates_of(library)

    def test_reads_the_entry(self):
        group, templates = self.group(table("cell_rise"))
        found = check.read_table(group, templates, "test")
        self.assertEqual(found.values[check.position(found.slews, 0.03, "slew")][
            check.position(found.loads, 0.01, "load")], 0.1539)

    def test_takes_a_missing_index_from_the_template(self):
        group, templates = self.group(table("cell_rise", slews=None, loads=None))
        self.assertEqual(check.read_table(group, templates, "test").slews, [0.01, 0.03, 0.1])

    def test_refuses_an_index_without_the_value(self):
        group, templates = self.group(table("cell_rise", slews="0.01, 0.05, 0.1"))
        found = check.read_table(group, templates, "test")
        with self.assertRaisesRegex(check.FAILURES, "lacks 0.03"):
            check.position(found.slews, 0.03, "slew")

    def test_refuses_a_garbled_number(self):
        rows = [RISE[0], '"0.110, 0.15x, 0.190"', RISE[2]]
        group, templates = self.group(table("cell_rise", rows=rows))
        with self.assertRaisesRegex(check.FAILURES, "0.15x"):
            check.read_table(group, templates, "test")

    def test_refuses_a_garbled_index(self):
        group, templates = self.group(table("cell_rise", slews="0.01, 0.03, O.1"))
        with self.assertRaisesRegex(check.FAILURES, "O.1"):
            check.read_table(group, templates, "test")

    def test_refuses_a_row_count_that_disagrees(self):
        group, templates = self.group(table("cell_rise", rows=RISE[:2]))
        with self.assertRaisesRegex(check.FAILURES, "2 rows of values for 3 entries"):
            check.read_table(group, templates, "test")

    def test_refuses_a_short_row(self):
        group, templates = self.group(table("cell_rise", rows=[RISE[0], '"0.110, 0.1539"', RISE[2]]))
        with self.assertRaisesRegex(check.FAILURES, "row 2 has 2 values"):
            check.read_table(group, templates, "test")

    def test_refuses_an_unclosed_group(self):
        with self.assertRaises(check.FAILURES):
            check.parse_liberty(liberty()[:-3])


class Specify(Scratch):
    def run_check(self, lib_text=None, model_text=None):
        lib = self.write("test.lib", lib_text if lib_text is not None else liberty())
        verilog = self.write("tu_iso0_1.v", model_text if model_text is not None else model())
        return check.check_specify(lib, [verilog])

    def test_agrees(self):
        rows = self.run_check()
        self.assertEqual([row[-1] for row in rows], ["agrees", "agrees"])
        self.assertFalse(check.failed(rows))

    def test_just_past_half_a_picosecond_differs(self):
        rows = self.run_check(model_text=model("        (A +=> X) = (0.15441, 0.161);\n"))
        self.assertEqual(rows[0][-1], "differs")
        self.assertEqual(len(check.failed(rows)), 1)

    def test_just_inside_half_a_picosecond_agrees(self):
        rows = self.run_check(model_text=model("        (A +=> X) = (0.15439, 0.16061);\n"))
        self.assertFalse(check.failed(rows))

    def test_prints_neighbours(self):
        rows = self.run_check()
        self.assertIn("slew 0.01: 0.1200", rows[0][7])
        self.assertIn("load 0.03: 0.1900", rows[0][7])

    def test_another_entry_fails(self):
        rows = self.run_check(model_text=model("        (A +=> X) = (0.190, 0.161);\n"))
        self.assertEqual(rows[0][-1], "differs")
        self.assertIn("(0.03, 0.03)", rows[0][8])

    def test_missing_specify_block_fails(self):
        rows = self.run_check(model_text="module tu_iso0_1 (A, ISO, X);\nendmodule\n")
        self.assertRegex(rows[0][-1], "fails: .*no specify blocks")

    def test_path_without_timing_group_fails(self):
        rows = self.run_check(model_text=model("        (ISO -=> X) = (0.202, 0.176);\n"))
        self.assertRegex(rows[0][-1], "fails: .*no timing groups of related_pin ISO")

    def test_conditional_path_needs_its_when(self):
        rows = self.run_check(model_text=model("        if (!ISO) (A +=> X) = (0.154, 0.161);\n"))
        self.assertRegex(rows[0][-1], "fails: .*related_pin A with !ISO")

    def test_wrong_sense_fails(self):
        rows = self.run_check(model_text=model("        (A -=> X) = (0.154, 0.161);\n"))
        self.assertRegex(rows[0][-1], "fails: .*negative_unate")

    def test_table_lacking_the_slew_fails(self):
        timing = ('    timing () {\n      related_pin : "A";\n      timing_sense : positive_unate;\n'
                  + table("cell_rise", slews="0.01, 0.05, 0.1") + table("cell_fall") + "    }\n")
        rows = self.run_check(lib_text=liberty(timing=timing))
        self.assertRegex(rows[0][-1], "fails: .*lacks 0.03")

    def test_table_lacking_the_load_fails(self):
        timing = ('    timing () {\n      related_pin : "A";\n      timing_sense : positive_unate;\n'
                  + table("cell_rise") + table("cell_fall", loads="0.003, 0.02, 0.03") + "    }\n")
        rows = self.run_check(lib_text=liberty(timing=timing))
        self.assertRegex(rows[0][-1], "fails: .*lacks 0.01")

    def test_missing_liberty_file_fails(self):
        verilog = self.write("tu_iso0_1.v", model())
        rows = check.check_specify(self.path / "nokit.lib", [verilog])
        self.assertRegex(rows[0][-1], "fails: no Liberty file")

    def test_missing_liberty_cell_fails(self):
        rows = self.run_check(lib_text=liberty(cell="tu_iso1_1"))
        self.assertRegex(rows[0][-1], "fails: .*no cell tu_iso0_1")

    def test_no_models_fails(self):
        rows = check.check_specify(self.write("test.lib", liberty()), [])
        self.assertTrue(check.failed(rows))


class Gate(unittest.TestCase):
    def test_just_past_five_percent_above_fails(self):
        self.assertFalse(check.within_tolerance(105.01, 100.0))

    def test_just_past_five_percent_below_fails(self):
        self.assertFalse(check.within_tolerance(94.99, 100.0))

    def test_just_inside_passes(self):
        self.assertTrue(check.within_tolerance(104.99, 100.0))
        self.assertTrue(check.within_tolerance(95.01, 100.0))

    def test_zero_bench_cannot_be_compared(self):
        with self.assertRaises(check.FAILURES):
            check.within_tolerance(1.0, 0.0)


class Larger(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(check.larger(("low", 1.0), ("high", 2.0)), ("high", 2.0))
        self.assertEqual(check.larger(("high", 2.0), ("low", 1.0)), ("high", 2.0))


ISO_SLEEP = check.SLEEPS[0]
LSUP_SLEEP = check.SLEEPS[2]
DECK = ".param vdd=1.95\n.param vddl=1.32\n.include cells.spice\n.param vdd=1.95\n"


class SleepRow(unittest.TestCase):
    def row(self, leakage, figures, sleep=ISO_SLEEP, cell="tu_iso0_1", deck=DECK, volts=(1.95, 1.32)):
        library = check.parse_liberty(liberty(cell=cell, leakage=leakage, vpwr=volts[0], vddl=volts[1]))
        return check.sleep_row(sleep, library, figures, deck)

    def test_liberty_larger_state_in_both_orders(self):
        figures = {"i_a0_pa": 300.0, "i_a1_pa": 100.0, "i_max_pa": 300.0}
        for leakage in ({"!A & ISO": 0.585, "A & ISO": 0.195}, {"!A & ISO": 0.195, "A & ISO": 0.585}):
            with self.subTest(leakage=leakage):
                row = self.row(leakage, figures)
                self.assertEqual(row[6], "300.00 pA")
                self.assertEqual(row[-1], "agrees")

    def test_bench_larger_level_in_both_orders(self):
        leakage = {"!A & ISO": 0.39, "A & ISO": 0.39}
        first = self.row(leakage, {"i_a0_pa": 200.0, "i_a1_pa": 150.0, "i_max_pa": 200.0})
        second = self.row(leakage, {"i_a0_pa": 150.0, "i_a1_pa": 200.0, "i_max_pa": 200.0})
        self.assertIn("larger A = 0", first[3])
        self.assertIn("larger A = VPWR", second[3])

    def test_outside_five_percent_differs(self):
        row = self.row({"!A & ISO": 0.2, "A & ISO": 0.429}, {"i_a0_pa": 100.0, "i_a1_pa": 200.0, "i_max_pa": 200.0})
        self.assertEqual(row[-1], "differs")

    def test_each_supply_compared_on_its_own(self):
        figures = {"i_vpwr_pa": 485.56, "i_vddl_pa": 15.884, "i_max_pa": 501.444}
        rails = {"VPWR": 0.946842, "VDDL": 0.0209669}
        row = self.row({"!A": rails, "A": 528.7}, figures, sleep=LSUP_SLEEP, cell="tu_lsup_1")
        self.assertEqual(row[-1], "agrees")
        row = self.row({"!A": {**rails, "VDDL": 0.0209669 * 1.06}, "A": 528.7}, figures, sleep=LSUP_SLEEP,
                       cell="tu_lsup_1")
        self.assertEqual(row[-1], "differs")
        row = self.row({"!A": {"VPWR": rails["VDDL"], "VDDL": rails["VPWR"]}, "A": 528.7}, figures,
                       sleep=LSUP_SLEEP, cell="tu_lsup_1")
        self.assertEqual(row[-1], "differs")

    def test_vddl_current_counts_at_vddl(self):
        figures = {"i_vpwr_pa": 100.0, "i_vddl_pa": 1000.0, "i_max_pa": 1100.0}
        row = self.row({"!A": {"VPWR": 0.195, "VDDL": 1.32}, "A": 528.7}, figures, sleep=LSUP_SLEEP, cell="tu_lsup_1")
        self.assertEqual(row[-1], "agrees")
        row = self.row({"!A": {"VPWR": 0.195, "VDDL": 1.95}, "A": 528.7}, figures, sleep=LSUP_SLEEP, cell="tu_lsup_1")
        self.assertEqual(row[-1], "differs")

    def test_missing_state_fails(self):
        with self.assertRaisesRegex(check.FAILURES, "no leakage_power groups for A & ISO on VPWR"):
            self.row({"!A & ISO": 0.39}, {"i_a0_pa": 1.0, "i_a1_pa": 1.0, "i_max_pa": 1.0})

    def test_missing_cell_fails(self):
        with self.assertRaisesRegex(check.FAILURES, "no cell tu_iso0_1"):
            self.row(None, {"i_a0_pa": 1.0, "i_a1_pa": 1.0, "i_max_pa": 1.0}, cell="tu_lsup_1")

    def test_other_supply_fails(self):
        with self.assertRaisesRegex(check.FAILURES, "ran at vdd = 1.8 V"):
            self.row(None, {"i_a0_pa": 1.0, "i_a1_pa": 1.0, "i_max_pa": 1.0}, deck=DECK.replace("1.95", "1.8"))

    def test_unlike_state_is_not_comparable_and_not_a_failure(self):
        row = self.row(None, {"i_max_pa": 127.8}, sleep=check.SLEEPS[3])
        self.assertTrue(row[-1].startswith("not comparable: the bench holds VDDL at 0 V"))
        self.assertFalse(check.failed([row]))

    def test_one_level_at_the_cold_corner(self):
        cold = DECK.replace("1.95", "1.6").replace("1.32", "1.08")
        figures = {"i_a0_pa": 0.0072694}
        row = self.row({"!A & ISO": 1.16303e-05, "A & ISO": 0.000505}, figures, sleep=check.COLD_SLEEPS[0],
                       cell="tu_iso1_1", deck=cold, volts=(1.6, 1.08))
        self.assertEqual(row[-1], "agrees")
        for factor in (1.051, 0.949):
            with self.subTest(factor=factor):
                row = self.row({"!A & ISO": 1.16303e-05 * factor, "A & ISO": 0.000505}, figures,
                               sleep=check.COLD_SLEEPS[0], cell="tu_iso1_1", deck=cold, volts=(1.6, 1.08))
                self.assertEqual(row[-1], "differs")

    def test_one_level_reads_the_state_it_names(self):
        cold = DECK.replace("1.95", "1.6").replace("1.32", "1.08")
        row = self.row({"!A & ISO": 0.000505, "A & ISO": 1.16303e-05}, {"i_a0_pa": 0.0072694},
                       sleep=check.COLD_SLEEPS[0], cell="tu_iso1_1", deck=cold, volts=(1.6, 1.08))
        self.assertEqual(row[-1], "differs")

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(check.FAILURES, "i_a1_pa is missing"):
            check.read_figures("i_a0_pa = 1.0\ni_max_pa = 1.0\n", check.FIGURES["larger"], "run.log")


HEADER = [".param MC_MM_SWITCH=0", ".param corner_factor=1", ".include /pdk/nokit/parameters_fet_ff.spice",
          ".include /pdk/nokit/models_fet.spice", ".include /pdk/nokit/corners/ff.spice"]


def deck(lines, temperature="100", tail=".include cells.spice\n"):
    text = "title\n" + "\n".join(lines) + "\n"
    if temperature is not None:
        text += f".temp {temperature}\n"
    return text + ".param vdd=1.95\n" + tail


class Includes(unittest.TestCase):
    def compare(self, lines, temperature="100"):
        signoff = check.model_lines(deck(HEADER), "/run/ff_100")
        char = check.model_lines(deck(lines, temperature, tail=""), "/char/ff_100")
        return check.differences(signoff, char)

    def test_same_passes(self):
        self.assertEqual(self.compare(HEADER), [])

    def test_netlist_beside_the_deck_is_left_out(self):
        self.assertEqual(check.model_lines(deck(HEADER), "/run/ff_100").own, ["cells.spice"])

    def test_swapped_order_fails(self):
        swapped = HEADER[:2] + [HEADER[3], HEADER[2], HEADER[4]]
        found = self.compare(swapped)
        self.assertEqual(len(found), 2)
        self.assertIn("includes line 1", found[0])

    def test_missing_include_fails(self):
        found = self.compare(HEADER[:3] + HEADER[4:])
        self.assertTrue(found)
        self.assertIn("(none)", found[-1])

    def test_missing_param_fails(self):
        self.assertTrue(self.compare(HEADER[1:]))

    def test_other_param_value_fails(self):
        self.assertTrue(self.compare([".param MC_MM_SWITCH=1"] + HEADER[1:]))

    def test_other_temperature_fails(self):
        self.assertIn("temperature: signoff 100, char 27", self.compare(HEADER, "27"))

    def test_missing_temperature_fails(self):
        with self.assertRaisesRegex(check.FAILURES, "no .temp"):
            self.compare(HEADER, None)

    def test_no_model_files_fails(self):
        with self.assertRaisesRegex(check.FAILURES, "no model files"):
            check.model_lines(deck(HEADER[:2]), "/run/ff_100")


# bench figures and the per-supply energies (fJ) that they give at 1.8 V and 1.2 V
FIGURES = {"q_vpwr_a_rise_fc": 31.4, "q_vpwr_a_fall_fc": 20.6, "q_vddl_a_rise_fc": -0.4, "q_vddl_a_fall_fc": 4.75,
           "i_vpwr_a_high_pa": 100.0, "i_vpwr_a_low_pa": 10.0, "i_vddl_a_high_pa": 2000.0, "i_vddl_a_low_pa": 1.0,
           "x_a_rise_v": 1.8, "x_a_fall_v": 0.0, "load_ff": 10.0}
ENERGIES = {("VPWR", "rise"): 24.1182, ("VPWR", "fall"): 37.07982, ("VDDL", "rise"): -0.504,
            ("VDDL", "fall"): 5.699988}
VOLTS = {"VPWR": 1.8, "VDDL": 1.2}


def power_table(kind, entry_fj, slews=SLEWS):
    pj = entry_fj / 1e3
    rows = [", ".join(f"{value:.9g}" for value in row) for row in
            ((pj + 0.002, pj + 0.001, pj + 0.003), (pj - 0.001, pj, pj + 0.001), (pj + 0.004, pj + 0.005, pj + 0.006))]
    rows = [f'"{row}"' for row in rows]
    return (f'        {kind} ("energy_template") {{\n          index_1 ("{slews}");\n'
            f'          index_2 ("{LOADS}");\n          values ( {", ".join(rows)} );\n        }}\n')


def power_group(rail, rise_fj, fall_fj, kinds=("rise_power", "fall_power"), slews=SLEWS):
    return (f'      internal_power () {{\n        related_pin : "A";\n        related_pg_pin : "{rail}";\n'
            + power_table(kinds[0], rise_fj, slews) + power_table(kinds[1], fall_fj, slews) + "      }\n")


def energy_liberty(energies=ENERGIES, groups=None, units=UNITS):
    groups = groups if groups is not None else "".join(
        power_group(rail, energies[rail, "rise"], energies[rail, "fall"]) for rail in ("VPWR", "VDDL"))
    return liberty(cell="tu_lsup_1", timing=groups, leakage={}, vpwr=1.8, vddl=1.2, units=units)


def swapped_supplies(table):
    return {(("VDDL" if rail == "VPWR" else "VPWR"), edge): value for (rail, edge), value in table.items()}


def swapped_edges(table):
    return {(rail, ("fall" if edge == "rise" else "rise")): value for (rail, edge), value in table.items()}


# the charges of the two names exchanged, every other figure kept
def exchanged(figures, first, second):
    return {**figures, first: figures[second], second: figures[first]}


class EnergyGate(unittest.TestCase):
    def test_just_past_five_percent_fails(self):
        self.assertFalse(check.energy_agrees(105.01, 100.0))
        self.assertFalse(check.energy_agrees(94.99, 100.0))

    def test_just_inside_five_percent_passes(self):
        self.assertTrue(check.energy_agrees(104.99, 100.0))
        self.assertTrue(check.energy_agrees(95.01, 100.0))

    def test_just_past_half_a_femtojoule_fails(self):
        self.assertFalse(check.energy_agrees(2.51, 2.0))
        self.assertFalse(check.energy_agrees(1.49, 2.0))
        self.assertFalse(check.energy_agrees(0.02, -0.49))

    def test_just_inside_half_a_femtojoule_passes(self):
        self.assertTrue(check.energy_agrees(2.49, 2.0))
        self.assertTrue(check.energy_agrees(-0.98, -0.49))

    def test_larger_allowance_applies(self):
        self.assertEqual(check.energy_allowed(20.0), 1.0)
        self.assertEqual(check.energy_allowed(-4.0), 0.5)

    def test_figure_that_is_not_finite_cannot_be_compared(self):
        with self.assertRaises(check.FAILURES):
            check.energy_agrees(1.0, float("nan"))


class BenchEnergies(unittest.TestCase):
    def test_subtracts_leakage_and_the_load(self):
        found = check.bench_energies(FIGURES, VOLTS, 1000.0)
        for key, value in ENERGIES.items():
            self.assertAlmostEqual(found[key].net, value, places=9)
        self.assertAlmostEqual(found["VPWR", "rise"].load, 32.4)
        self.assertEqual(found["VDDL", "rise"].load, 0.0)
        self.assertAlmostEqual(found["VDDL", "rise"].leakage, 0.024)

    def test_windows_are_named_by_the_output_edge(self):
        found = check.bench_energies({**FIGURES, "x_a_rise_v": 0.0, "x_a_fall_v": 1.8}, VOLTS, 1000.0)
        self.assertEqual(found["VPWR", "rise"].window, "fall")
        self.assertAlmostEqual(found["VPWR", "rise"].net, 20.6 * 1.8 - 10.0 * 1.8e-5 - 32.4)
        self.assertAlmostEqual(found["VPWR", "fall"].net, 31.4 * 1.8 - 100.0 * 1.8e-5)

    def test_output_just_past_a_tenth_of_the_rail_fails(self):
        with self.assertRaisesRegex(check.FAILURES, "X stood at 0.181 V"):
            check.bench_energies({**FIGURES, "x_a_fall_v": 0.181}, VOLTS, 1000.0)
        with self.assertRaisesRegex(check.FAILURES, "X stood at 1.619 V"):
            check.bench_energies({**FIGURES, "x_a_rise_v": 1.619}, VOLTS, 1000.0)
        check.bench_energies({**FIGURES, "x_a_rise_v": 1.621, "x_a_fall_v": 0.179}, VOLTS, 1000.0)

    def test_output_between_the_rails_fails(self):
        with self.assertRaisesRegex(check.FAILURES, "X stood at 0.9 V"):
            check.bench_energies({**FIGURES, "x_a_fall_v": 0.9}, VOLTS, 1000.0)

    def test_output_ending_both_windows_high_fails(self):
        with self.assertRaisesRegex(check.FAILURES, "same rail"):
            check.bench_energies({**FIGURES, "x_a_fall_v": 1.8}, VOLTS, 1000.0)

    def test_other_load_fails(self):
        with self.assertRaisesRegex(check.FAILURES, "loads X with 20 fF"):
            check.bench_energies({**FIGURES, "load_ff": 20.0}, VOLTS, 1000.0)


class InternalEnergies(unittest.TestCase):
    def read(self, text):
        return check.internal_energies(check.parse_liberty(text), "test.lib")

    def test_reads_the_entries_in_femtojoules(self):
        found = self.read(energy_liberty())
        for key, value in ENERGIES.items():
            self.assertAlmostEqual(found[key], value, places=6)

    def test_femtofarad_unit_reads_femtojoules(self):
        found = self.read(energy_liberty(units='  voltage_unit : "1V";\n  capacitive_load_unit (1, "ff");\n'))
        self.assertAlmostEqual(found["VPWR", "rise"], ENERGIES["VPWR", "rise"] / 1e3)

    def test_other_voltage_unit_fails(self):
        with self.assertRaisesRegex(check.FAILURES, "voltage_unit is '1mV'"):
            self.read(energy_liberty(units='  voltage_unit : "1mV";\n  capacitive_load_unit (1, "pf");\n'))

    def test_garbled_capacitance_unit_fails(self):
        with self.assertRaisesRegex(check.FAILURES, "capacitive_load_unit"):
            self.read(energy_liberty(units='  voltage_unit : "1V";\n  capacitive_load_unit (1, "nokit");\n'))

    def test_missing_supply_fails(self):
        groups = power_group("VPWR", 24.0, 37.0)
        with self.assertRaisesRegex(check.FAILURES, "no internal_power groups of related_pin A on VDDL"):
            self.read(energy_liberty(groups=groups))

    def test_repeated_supply_fails(self):
        groups = power_group("VPWR", 24.0, 37.0) * 2 + power_group("VDDL", -0.5, 5.7)
        with self.assertRaisesRegex(check.FAILURES, "2 internal_power groups of related_pin A on VPWR"):
            self.read(energy_liberty(groups=groups))

    def test_missing_fall_table_fails(self):
        groups = power_group("VPWR", 24.0, 37.0, kinds=("rise_power", "rise_transition")) \
            + power_group("VDDL", -0.5, 5.7)
        with self.assertRaisesRegex(check.FAILURES, "VPWR fall_power: no tables"):
            self.read(energy_liberty(groups=groups))

    def test_table_lacking_the_slew_fails(self):
        groups = power_group("VPWR", 24.0, 37.0, slews="0.01, 0.05, 0.1") + power_group("VDDL", -0.5, 5.7)
        with self.assertRaisesRegex(check.FAILURES, "lacks 0.03"):
            self.read(energy_liberty(groups=groups))

    def test_missing_cell_fails(self):
        with self.assertRaisesRegex(check.FAILURES, "no cell tu_lsup_1"):
            self.read(liberty())


class EnergyRows(unittest.TestCase):
    def statuses(self, figures=FIGURES, liberty_energies=ENERGIES):
        rows = check.energy_rows(check.bench_energies(figures, VOLTS, 1000.0), liberty_energies)
        return [row[-1] for row in rows]

    def test_agrees(self):
        self.assertEqual(self.statuses(), ["agrees"] * 4)

    def test_swapped_supplies_in_the_liberty_fail(self):
        self.assertEqual(self.statuses(liberty_energies=swapped_supplies(ENERGIES)), ["differs"] * 4)

    def test_swapped_supplies_in_the_bench_fail(self):
        figures = exchanged(exchanged(FIGURES, "q_vpwr_a_rise_fc", "q_vddl_a_rise_fc"),
                            "q_vpwr_a_fall_fc", "q_vddl_a_fall_fc")
        self.assertEqual(self.statuses(figures=figures), ["differs"] * 4)

    def test_swapped_edges_in_the_liberty_fail(self):
        self.assertEqual(self.statuses(liberty_energies=swapped_edges(ENERGIES)), ["differs"] * 4)

    def test_swapped_edges_in_the_bench_fail(self):
        figures = exchanged(exchanged(FIGURES, "q_vpwr_a_rise_fc", "q_vpwr_a_fall_fc"),
                            "q_vddl_a_rise_fc", "q_vddl_a_fall_fc")
        self.assertEqual(self.statuses(figures=figures), ["differs"] * 4)

    def test_output_that_falls_first_takes_the_other_window(self):
        self.assertEqual(self.statuses(figures={**FIGURES, "x_a_rise_v": 0.0, "x_a_fall_v": 1.8}), ["differs"] * 4)

    def test_swapped_supply_labels_in_the_file_fail(self):
        groups = "".join(power_group(rail, ENERGIES[other, "rise"], ENERGIES[other, "fall"])
                         for rail, other in (("VPWR", "VDDL"), ("VDDL", "VPWR")))
        found = check.internal_energies(check.parse_liberty(energy_liberty(groups=groups)), "test.lib")
        self.assertEqual(self.statuses(liberty_energies=found), ["differs"] * 4)

    def test_swapped_edge_tables_in_the_file_fail(self):
        groups = "".join(power_group(rail, ENERGIES[rail, "rise"], ENERGIES[rail, "fall"],
                                     kinds=("fall_power", "rise_power")) for rail in ("VPWR", "VDDL"))
        found = check.internal_energies(check.parse_liberty(energy_liberty(groups=groups)), "test.lib")
        self.assertEqual(self.statuses(liberty_energies=found), ["differs"] * 4)

    def test_one_entry_past_its_allowance_fails_alone(self):
        entries = {**ENERGIES, ("VDDL", "fall"): ENERGIES["VDDL", "fall"] + 0.51}
        self.assertEqual(self.statuses(liberty_energies=entries), ["agrees"] * 3 + ["differs"])

    def test_names_other_entries_that_would_pass(self):
        entries = {**ENERGIES, ("VDDL", "rise"): 5.5}
        rows = check.energy_rows(check.bench_energies(FIGURES, VOLTS, 1000.0), entries)
        self.assertEqual(rows[3][-2], "VDDL rise")
        self.assertEqual(rows[0][-2], "none")


class CheckEnergy(unittest.TestCase):
    def run_check(self, figures=FIGURES, deck=".param vdd=1.8\n.param vddl=1.2\n", lib_text=None):
        with tempfile.TemporaryDirectory() as folder:
            root = pathlib.Path(folder)
            runs = root / "runs"
            run = runs / check.ENERGY_BENCH / check.ENERGY_CORNER
            run.mkdir(parents=True)
            (run / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
            (run / "run.sp").write_text(deck)
            if lib_text is not None:
                (root / "lib").mkdir()
                (root / check.TYPICAL_LIBERTY).write_text(lib_text)
            with mock.patch.object(check, "ROOT", root), mock.patch.object(check, "simulate", return_value=runs):
                return check.check_energy()

    def test_agrees(self):
        self.assertEqual([row[-1] for row in self.run_check(lib_text=energy_liberty())], ["agrees"] * 4)

    def test_missing_figure_fails(self):
        figures = {name: value for name, value in FIGURES.items() if name != "i_vddl_a_low_pa"}
        rows = self.run_check(figures=figures, lib_text=energy_liberty())
        self.assertRegex(rows[0][-1], "fails: .*i_vddl_a_low_pa is missing")

    def test_garbled_figure_fails(self):
        rows = self.run_check(figures={**FIGURES, "q_vpwr_a_rise_fc": "3l.4"}, lib_text=energy_liberty())
        self.assertRegex(rows[0][-1], "fails: .*cannot read '3l.4'")

    def test_other_supply_fails(self):
        rows = self.run_check(deck=".param vdd=1.8\n.param vddl=1.32\n", lib_text=energy_liberty())
        self.assertRegex(rows[0][-1], "fails: .*ran at vddl = 1.32 V")

    def test_private_configuration_names_the_deck(self):
        text = check.energy_configuration()
        self.assertIn('deck = "tests/cases/char_checks/lsup_1_energy.sp"', text)
        self.assertIn('cells = ["tu_lsup_1"]', text)


class SimulatingChecks(unittest.TestCase):
    def cases(self):
        return [(check.check_sleep, check.LEAKAGE_LIBERTY, liberty()),
                (check.check_energy, check.TYPICAL_LIBERTY, energy_liberty())]

    def test_missing_liberty_file_fails_before_simulating(self):
        for run, _, _ in self.cases():
            with self.subTest(check=run.__name__), tempfile.TemporaryDirectory() as folder, \
                    mock.patch.object(check, "ROOT", pathlib.Path(folder)), \
                    mock.patch.object(check, "simulate", side_effect=AssertionError("simulated")):
                self.assertRegex(run()[0][-1], "fails: no Liberty file")

    def test_failed_simulation_fails(self):
        for run, path, text in self.cases():
            with self.subTest(check=run.__name__), tempfile.TemporaryDirectory() as folder, \
                    mock.patch.object(check, "ROOT", pathlib.Path(folder)), \
                    mock.patch.object(check, "simulate", side_effect=check.CheckError("signoff sim exited with 1")):
                (pathlib.Path(folder) / "lib").mkdir()
                (pathlib.Path(folder) / path).write_text(text)
                self.assertRegex(run()[0][-1], "fails: signoff sim exited")


SHIFTER_PINS = {"A": ("input", "VDDL"), "ISO": ("input", "VPWR"), "X": ("output", "VPWR")}
ISOLATION_PINS = {"A": ("input", "VPWR"), "ISO": ("input", "VPWR"), "X": ("output", "VPWR")}
SPANS = {"VPWR": (1.6, 1.95), "VDDL": (1.08, 1.32)}
INPUT_RANGE = "input_voltage_range (1.08, 1.32);"
OUTPUT_RANGE = "output_voltage_range (1.6, 1.95);"


def ranged_liberty(a=INPUT_RANGE, iso="", x=OUTPUT_RANGE, cell="tu_lsiso0_1", vpwr=1.95, vddl=1.32):
    pins = "".join(f'    pin ("{name}") {{\n      direction : {direction};\n      {text}\n    }}\n'
                   for name, direction, text in (("A", "input", a), ("ISO", "input", iso), ("X", "output", x)))
    return (f'library ("tumo_test") {{\n  voltage_map ("VPWR", {vpwr});\n  voltage_map ("VDDL", {vddl});\n'
            f'  cell ("{cell}") {{\n{pins}  }}\n}}\n')


def cell_source(pins=SHIFTER_PINS):
    return "".join(f'[[pin]]\nname = "{name}"\ndirection = "{direction}"\nsupply = "{supply}"\n\n'
                   for name, (direction, supply) in pins.items())


class Spans(unittest.TestCase):
    def libraries(self, levels):
        return {name: check.parse_liberty(ranged_liberty(vpwr=vpwr, vddl=vddl)) for name, vpwr, vddl in levels}

    def test_least_and_greatest_in_either_order(self):
        levels = [("tt_27", 1.8, 1.2), ("ss_n40", 1.6, 1.08), ("ff_100", 1.95, 1.32)]
        for order in (levels, levels[::-1]):
            with self.subTest(order=[name for name, _, _ in order]):
                self.assertEqual(check.supply_spans(self.libraries(order)), SPANS)

    def test_one_library_spans_its_own_level(self):
        self.assertEqual(check.supply_spans(self.libraries([("tt_27", 1.8, 1.2)]))["VDDL"], (1.2, 1.2))

    def test_library_without_vddl_fails(self):
        library = check.parse_liberty(ranged_liberty().replace('  voltage_map ("VDDL", 1.32);\n', ""))
        with self.assertRaisesRegex(check.FAILURES, "maps no voltage for VDDL"):
            check.supply_spans({"tt_27": library})

    def test_no_library_fails(self):
        with self.assertRaises(check.FAILURES):
            check.supply_spans({})


class Ranges(unittest.TestCase):
    def statuses(self, text, pins=SHIFTER_PINS, cell="tu_lsiso0_1"):
        rows = check.range_rows("ss_n40", check.parse_liberty(text), cell, pins, SPANS)
        return {(row[2], row[3]): row[-1] for row in rows}

    def test_shifting_isolation_cell_agrees(self):
        found = self.statuses(ranged_liberty())
        self.assertEqual(set(found.values()), {"agrees"})
        self.assertEqual(len(found), 6)

    def test_isolation_cell_without_ranges_agrees(self):
        text = ranged_liberty(a="", x="", cell="tu_iso0_1")
        self.assertEqual(set(self.statuses(text, ISOLATION_PINS, "tu_iso0_1").values()), {"agrees"})

    def test_wrong_or_missing_input_range_fails(self):
        for a in ("input_voltage_range (1, 1.95);", "input_voltage_range (1.08, 1.3);",
                  "input_voltage_range (1.6, 1.95);", ""):
            with self.subTest(a=a):
                self.assertEqual(self.statuses(ranged_liberty(a=a))["A", "input_voltage_range"], "differs")

    def test_wrong_or_missing_output_range_fails(self):
        for x in ("output_voltage_range (1.08, 1.32);", "output_voltage_range (1.6, 1.9);", ""):
            with self.subTest(x=x):
                self.assertEqual(self.statuses(ranged_liberty(x=x))["X", "output_voltage_range"], "differs")

    def test_range_on_a_vpwr_input_fails(self):
        self.assertEqual(self.statuses(ranged_liberty(iso=INPUT_RANGE))["ISO", "input_voltage_range"], "differs")
        text = ranged_liberty(a=INPUT_RANGE, x="", cell="tu_iso0_1")
        self.assertEqual(self.statuses(text, ISOLATION_PINS, "tu_iso0_1")["A", "input_voltage_range"], "differs")

    def test_output_range_on_a_cell_that_does_not_shift_fails(self):
        text = ranged_liberty(a="", cell="tu_iso0_1")
        self.assertEqual(self.statuses(text, ISOLATION_PINS, "tu_iso0_1")["X", "output_voltage_range"], "differs")

    def test_down_shifter_output_takes_vddl(self):
        pins = {"A": ("input", "VPWR"), "X": ("output", "VDDL")}
        wanted = check.wanted_ranges(pins, SPANS)
        self.assertEqual(wanted["X", "output_voltage_range"], SPANS["VDDL"])
        self.assertIsNone(wanted["A", "input_voltage_range"])

    def test_garbled_range_fails(self):
        for a in ("input_voltage_range (1.08);", "input_voltage_range (1.08, 1.3x);",
                  "input_voltage_range (1.32, 1.08);", INPUT_RANGE + "\n      " + INPUT_RANGE):
            with self.subTest(a=a), self.assertRaises(check.FAILURES):
                self.statuses(ranged_liberty(a=a))

    def test_missing_pin_fails(self):
        with self.assertRaisesRegex(check.FAILURES, "no pin Y"):
            self.statuses(ranged_liberty(), {**SHIFTER_PINS, "Y": ("output", "VPWR")})

    def test_unknown_supply_fails(self):
        with self.assertRaisesRegex(check.FAILURES, "on VNB"):
            check.wanted_ranges({"A": ("input", "VNB")}, SPANS)


class PinSupplies(unittest.TestCase):
    def test_reads_each_pin(self):
        self.assertEqual(check.pin_supplies(cell_source(), "test.cell"), SHIFTER_PINS)

    def test_pin_without_supply_fails(self):
        with self.assertRaisesRegex(check.FAILURES, "lacks its name, direction or supply"):
            check.pin_supplies(cell_source().replace('supply = "VDDL"\n', ""), "test.cell")

    def test_garbled_source_fails(self):
        with self.assertRaisesRegex(check.FAILURES, "test.cell"):
            check.pin_supplies(cell_source().replace('name = "A"', 'name = A"'), "test.cell")

    def test_source_without_pins_fails(self):
        with self.assertRaisesRegex(check.FAILURES, "no pins"):
            check.pin_supplies('sites = 5\n', "test.cell")


class CheckRanges(unittest.TestCase):
    def run_check(self, libraries=check.LIBRARY_CORNERS, source=cell_source()):
        with tempfile.TemporaryDirectory() as folder:
            root = pathlib.Path(folder)
            (root / "lib").mkdir()
            (root / "cells").mkdir()
            levels = {"tt_27": (1.8, 1.2), "ss_100": (1.6, 1.08), "ss_n40": (1.6, 1.08), "ff_100": (1.95, 1.32)}
            for corner in libraries:
                vpwr, vddl = levels[corner]
                (root / "lib" / f"tumo_{corner}.lib").write_text(ranged_liberty(vpwr=vpwr, vddl=vddl))
            if source is not None:
                (root / "cells" / "tu_lsiso0_1.cell").write_text(source)
            with mock.patch.object(check, "ROOT", root):
                return check.check_ranges(["tu_lsiso0_1"])

    def test_agrees(self):
        rows = self.run_check()
        self.assertEqual(len(rows), 24)
        self.assertFalse(check.failed(rows))

    def test_missing_library_fails(self):
        rows = self.run_check(libraries=("tt_27", "ss_100", "ff_100"))
        self.assertRegex(rows[0][-1], "fails: no Liberty file at .*tumo_ss_n40.lib")

    def test_missing_cell_source_fails(self):
        self.assertRegex(self.run_check(source=None)[0][-1], "fails: no cell source")

    def test_no_cells_fails(self):
        self.assertTrue(check.failed(check.check_ranges([])))


class Status(unittest.TestCase):
    def test_only_agreement_and_not_comparable_pass(self):
        rows = [["agrees"], ["same"], ["not comparable: reason"], ["differs"], ["fails: reason"]]
        self.assertEqual(check.failed(rows), [["differs"], ["fails: reason"]])

    def test_no_cells_fails(self):
        rows, _ = check.check_models([])
        self.assertTrue(check.failed(rows))


if __name__ == "__main__":
    unittest.main()
