"""Datasheet table and tuning law"""

import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet

HEADER = "row,where,value,unit,netlist\n"


class Folder(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path


class Worst(unittest.TestCase):

    def test_min_row_takes_the_smallest_in_both_orders(self):
        row = {"name": "atten", "min": 30}
        for figures in ([("tt", 46.0, "dB", "schematic"), ("ss_cold", 41.0, "dB", "schematic")],
                        [("ss_cold", 41.0, "dB", "schematic"), ("tt", 46.0, "dB", "schematic")]):
            self.assertEqual(datasheet.worst(row, figures)[0], "ss_cold")

    def test_max_row_takes_the_largest_in_both_orders(self):
        row = {"name": "thd", "max": -40}
        for figures in ([("tt", -52.0, "dB", "schematic"), ("ss_hot", -48.0, "dB", "schematic")],
                        [("ss_hot", -48.0, "dB", "schematic"), ("tt", -52.0, "dB", "schematic")]):
            self.assertEqual(datasheet.worst(row, figures)[0], "ss_hot")

    def test_band_row_takes_the_figure_nearest_an_end(self):
        row = {"name": "cm", "min": 0.55, "max": 0.9}
        for figures in ([("a", 0.60, "V", ""), ("b", 0.88, "V", "")],
                        [("b", 0.88, "V", ""), ("a", 0.60, "V", "")]):
            self.assertEqual(datasheet.worst(row, figures)[0], "b")

    def test_row_without_limit_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.worst({"name": "free"}, [("tt", 1.0, "", "")])


class Table(Folder):

    def test_known_values_give_typical_worst_and_status(self):
        path = self.write("values.csv", HEADER + "power,tt,25.1,mW,schematic\n"
                          "thd_25,tt,-52.2,dB,schematic\nthd_25,ss_hot,-38.0,dB,schematic\n")
        rows = [{"name": "power", "figure": "power.total_mw", "max": 40},
                {"name": "thd_25", "figure": "thd25.thd_db", "max": -40}]
        text = datasheet.table(rows, datasheet.read_values(path), {}, [])
        lines = text.splitlines()
        self.assertIn("| power |  | at most 40 mW | 25.1 mW | 25.1 mW | tt | schematic | met |", lines)
        self.assertIn("| thd_25 |  | at most -40 dB | -52.2 dB | -38 dB | ss_hot | schematic | unmet |", lines)

    def test_drawn_cell_is_named_in_the_source(self):
        path = self.write("values.csv", HEADER + "power,tt,25.1,mW,schematic\n")
        rows = [{"name": "power", "figure": "power.total_mw", "max": 40}]
        text = datasheet.table(rows, datasheet.read_values(path), {}, ["brivel_bq1"])
        self.assertIn("| extracted B1 |", text)

    def test_drawn_cells_come_from_cell_entries_with_a_layout(self):
        path = self.write("config.toml", '[[cell]]\nname = "brivel_bq1"\nlayout = "x.gds"\n'
                          '[[cell]]\nname = "brivel_vi"\nschematic = "x.spice"\n')
        self.assertEqual(datasheet.drawn_cells(path), ["brivel_bq1"])

    def test_brief_table_leaves_out_condition_and_typical(self):
        path = self.write("values.csv", HEADER + "power,tt,25.1,mW,schematic\n")
        rows = [{"name": "power", "figure": "power.total_mw", "max": 40, "about": "Power at tt"}]
        lines = datasheet.table(rows, datasheet.read_values(path), {}, [], brief=True).splitlines()
        self.assertEqual(lines[0], "| Row | Limit | Worst | Corner | From | Status |")
        self.assertEqual(lines[2], "| power | at most 40 mW | 25.1 mW | tt | schematic | met |")

    def test_model_rows_say_model(self):
        path = self.write("values.csv", HEADER + "model_edge,tt,1.5,%,schematic\n")
        rows = [{"name": "model_edge", "figure": "model.edge_err_pct", "max": 4}]
        text = datasheet.table(rows, datasheet.read_values(path), {}, [])
        self.assertIn("| model |", text)

    def test_pending_row_without_figure_gives_its_reason(self):
        path = self.write("values.csv", HEADER + "power,tt,25.1,mW,schematic\n")
        rows = [{"name": "power", "figure": "power.total_mw", "max": 40},
                {"name": "model_edge", "figure": "model.edge_err_pct", "max": 4, "unit": "%"}]
        text = datasheet.table(rows, datasheet.read_values(path), {"model_edge": "not built"}, [])
        self.assertIn("unmet: not built", text)

    def test_row_without_figure_that_is_not_pending_fails(self):
        path = self.write("values.csv", HEADER + "power,tt,25.1,mW,schematic\n")
        rows = [{"name": "gain", "figure": "ac.gain_db", "min": 1}]
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.table(rows, datasheet.read_values(path), {}, [])

    def test_garbled_value_fails(self):
        path = self.write("values.csv", HEADER + "power,tt,25.1x,mW,schematic\n")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(path)

    def test_missing_column_fails(self):
        path = self.write("values.csv", "row,where,value\npower,tt,25.1\n")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(path)

    def test_missing_file_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(os.path.join(self.folder, "values.csv"))

    def test_pending_reads_only_spec_rows_of_a_configuration(self):
        path = self.write("pending", "# open\nbrivel:spec:model_edge   no model yet\nmodel   not built\n")
        self.assertEqual(datasheet.read_pending(path), {"model_edge": "no model yet"})

    def test_splice_needs_one_pair_of_markers(self):
        path = self.write("sheet.md", "top\n")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.splice(path, "| a |\n")
        path = self.write("sheet.md", f"top\n{datasheet.TABLE_BEGIN}\nold\n{datasheet.TABLE_END}\nend\n")
        datasheet.splice(path, "| a |\n")
        with open(path) as handle:
            self.assertEqual(handle.read(), f"top\n{datasheet.TABLE_BEGIN}\n| a |\n{datasheet.TABLE_END}\nend\n")

    def test_sweeps_table_takes_rows_and_figures_of_its_own_run(self):
        config = self.write("sweeps.toml", '[[cell]]\nname = "brivel_bq1"\nlayout = "x.gds"\n\n'
                            '[[spec]]\nname = "trim_range"\nfigure = "trim_dac.trim_range_mv"\nmin = 160\n'
                            'unit = "mV"\n')
        os.mkdir(os.path.join(self.folder, "spec"))
        self.write(os.path.join("spec", "values.csv"),
                   HEADER + "trim_range,tt,175.8,mV,extracted\ntrim_range,ss_cold,150.2,mV,extracted\n")
        text = datasheet.sweeps_table(config, os.path.join(self.folder, "spec"), {})
        self.assertIn("| trim_range |  | at least 160 mV | 175.8 mV | 150.2 mV | ss_cold | extracted B1 | unmet |", text)

    def test_sweeps_table_without_its_run_fails(self):
        config = self.write("sweeps.toml", '[[spec]]\nname = "trim_range"\nfigure = "trim_dac.trim_range_mv"\n'
                            'min = 160\n')
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.sweeps_table(config, os.path.join(self.folder, "spec"), {})


LEVELS = """# Model THD and SNR against input level at tt
setting_mhz input_vppd thd_db snr_db
25 0.100 -74.9 33.9
25 0.400 -54.2 45.9
50 0.100 -74.8 31.4
50 0.400 -54.1 43.4
"""


class Levels(Folder):

    def test_known_levels_are_read_by_setting(self):
        levels = datasheet.read_levels(self.write("levels.txt", LEVELS))
        self.assertEqual(sorted(levels), [25.0, 50.0])
        self.assertEqual(levels[50.0], ([0.1, 0.4], [-74.8, -54.1], [31.4, 43.4]))

    def test_swapped_columns_fail(self):
        text = LEVELS.replace("thd_db snr_db", "snr_db thd_db")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_levels(self.write("levels.txt", text))

    def test_garbled_row_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_levels(self.write("levels.txt", LEVELS.replace("-54.1", "-54.1.")))

    def test_short_row_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_levels(self.write("levels.txt", LEVELS.replace(" 43.4", "")))

    def test_missing_file_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_levels(os.path.join(self.folder, "levels.txt"))


def law_log(codes=range(8), points=3, skip=None):
    lines = ["tune: start"]
    for code in codes:
        for index in range(points):
            if skip == (code, index):
                continue
            lines.append(f"code{code}_vc{index}_v = {0.9 + 0.45 * index}")
            lines.append(f"code{code}_vc{index}_mhz = {(60 - 5 * code) * (1 + index)}")
    return "\n".join(lines) + "\n"


REPORT = {
    "checks": {
        "drc": {"status": "pass", "items": [{"name": "cell", "status": "pass", "text": "no violation"}]},
        "lvs": {"status": "pass", "items": [{"name": "cell", "status": "pass", "text": "96 devices match"}]},
        "faults": {"status": "pass", "items": [{"name": "dummy", "status": "pass", "text": "caught by lvs"}]},
        "spec": {"status": "open", "items": [{"name": "fp", "status": "fail", "text": "105 MHz at ss_hot"},
                                             {"name": "corners", "status": "pass", "text": "tt"}]},
    },
    "figures": {"cell.area_um2": 160088.4, "cell.wiring_fF": 5388.0},
}


class Layout(Folder):

    def report(self, data):
        import json
        return self.write("report.json", json.dumps(data))

    def test_known_report_gives_checks_and_figures(self):
        lines = datasheet.layout_table(self.report(REPORT), "cell").splitlines()
        self.assertIn("| DRC, Magic and KLayout | pass: no violation |", lines)
        self.assertIn("| Area | 160088 um2 |", lines)
        self.assertIn("| Wiring capacitance | 5388 fF |", lines)
        self.assertIn("| fp | fail: 105 MHz at ss_hot |", lines)
        self.assertFalse(any(line.startswith("| corners") for line in lines))

    def test_missing_check_fails(self):
        import copy
        data = copy.deepcopy(REPORT)
        del data["checks"]["lvs"]
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.layout_table(self.report(data), "cell")

    def test_missing_figure_fails(self):
        import copy
        data = copy.deepcopy(REPORT)
        del data["figures"]["cell.wiring_fF"]
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.layout_table(self.report(data), "cell")

    def test_garbled_report_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.layout_table(self.write("report.json", "{not json"), "cell")


def span_log(spans):
    return "".join(f"code{code}_low_mhz = {low}\ncode{code}_high_mhz = {high}\n" for code, (low, high) in spans.items())


class Spans(Folder):

    def spans(self, shift=0.0):
        return {code: (10.0 + shift + code, 80.0 + shift - 5 * code) for code in range(8)}

    def test_common_span_takes_the_highest_low_and_lowest_high(self):
        spec = os.path.join(self.folder, "spec")
        for corner, shift in (("tt", 0.0), ("ss", -5.0), ("ff", 5.0)):
            os.makedirs(os.path.join(spec, "tune", corner))
            self.write(os.path.join("spec", "tune", corner, "run.log"), span_log(self.spans(shift)))
        for corners in (["tt", "ss", "ff"], ["tt", "ff", "ss"]):
            lines = datasheet.range_table(spec, corners).splitlines()
            self.assertEqual(lines[2], "| 0 | 1 | 10.0 to 80.0 | 15.0 to 75.0 |")
            self.assertEqual(lines[9], "| 7 | 4.5 | 17.0 to 45.0 | 22.0 to 40.0 |")

    def test_missing_code_fails(self):
        spans = self.spans()
        del spans[5]
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_spans(self.write("run.log", span_log(spans)))

    def test_swapped_span_fails(self):
        spans = self.spans()
        spans[2] = (spans[2][1], spans[2][0])
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_spans(self.write("run.log", span_log(spans)))

    def test_garbled_span_fails(self):
        text = span_log(self.spans()).replace("code3_high_mhz = 65.0", "code3_high_mhz = 65,0")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_spans(self.write("run.log", text))


class Law(Folder):

    def test_known_law_is_read_in_order(self):
        law = datasheet.read_law(self.write("run.log", law_log()))
        self.assertEqual(sorted(law), list(range(8)))
        self.assertEqual(law[2], ([0.9, 1.35, 1.8], [50.0, 100.0, 150.0]))

    def test_missing_code_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_law(self.write("run.log", law_log(codes=range(7))))

    def test_point_without_its_edge_fails(self):
        text = law_log().replace("code3_vc1_mhz = 90\n", "")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_law(self.write("run.log", text))

    def test_garbled_figure_fails(self):
        text = law_log().replace("code3_vc1_mhz = 90", "code3_vc1_mhz = 9O")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_law(self.write("run.log", text))

    def test_law_figure_printed_twice_fails(self):
        text = law_log() + "code3_vc1_mhz = 91\n"
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_law(self.write("run.log", text))

    def test_other_figures_printed_twice_are_ignored(self):
        text = "edge_ref = 1\nedge_ref = 2\n" + law_log()
        self.assertEqual(len(datasheet.read_law(self.write("run.log", text))), 8)

    def test_missing_log_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_law(os.path.join(self.folder, "run.log"))


if __name__ == "__main__":
    unittest.main()
