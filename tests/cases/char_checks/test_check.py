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


def liberty(cell="tu_iso0_1", timing=None, leakage=None, vpwr=1.95, vddl=1.32):
    timing = timing if timing is not None else (
        '    timing () {\n      related_pin : "A";\n      timing_sense : positive_unate;\n'
        + table("cell_rise") + table("cell_fall") + "    }\n")
    leakage = leakage if leakage is not None else {"!A & ISO": 0.395197, "A & ISO": 0.429084}
    # a state's value is its VPWR power, or a power for each supply
    groups = [(when, rail, power) for when, value in leakage.items()
              for rail, power in (value.items() if isinstance(value, dict) else [("VPWR", value)])]
    states = "".join(f'    leakage_power () {{\n      when : "{when}";\n      related_pg_pin : "{rail}";\n'
                     f'      value : {power};\n    }}\n' for when, rail, power in groups)
    return (f'library ("tumo_test") {{\n  voltage_map ("VPWR", {vpwr});\n  voltage_map ("VDDL", {vddl});\n'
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
    def row(self, leakage, figures, sleep=ISO_SLEEP, cell="tu_iso0_1", deck=DECK):
        library = check.parse_liberty(liberty(cell=cell, leakage=leakage))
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

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(check.FAILURES, "i_a1_pa is missing"):
            check.read_figures("i_a0_pa = 1.0\ni_max_pa = 1.0\n", check.FIGURES["larger"], "run.log")

    def test_missing_liberty_file_fails_before_simulating(self):
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.object(check, "ROOT", pathlib.Path(folder)), \
                mock.patch.object(check, "simulate", side_effect=AssertionError("simulated")):
            rows = check.check_sleep()
        self.assertRegex(rows[0][-1], "fails: no Liberty file")

    def test_failed_simulation_fails(self):
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.object(check, "ROOT", pathlib.Path(folder)), \
                mock.patch.object(check, "simulate", side_effect=check.CheckError("signoff sim exited with 1")):
            (pathlib.Path(folder) / "lib").mkdir()
            (pathlib.Path(folder) / check.LEAKAGE_LIBERTY).write_text(liberty())
            rows = check.check_sleep()
        self.assertRegex(rows[0][-1], "fails: signoff sim exited")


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


class Status(unittest.TestCase):
    def test_only_agreement_and_not_comparable_pass(self):
        rows = [["agrees"], ["same"], ["not comparable: reason"], ["differs"], ["fails: reason"]]
        self.assertEqual(check.failed(rows), [["differs"], ["fails: reason"]])

    def test_no_cells_fails(self):
        rows, _ = check.check_models([])
        self.assertTrue(check.failed(rows))


if __name__ == "__main__":
    unittest.main()
