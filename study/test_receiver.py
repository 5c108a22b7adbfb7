import csv
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import receiver  # noqa: E402
import sweep  # noqa: E402
import tables  # noqa: E402
from receiver import StudyError  # noqa: E402

CORNERS = {"tt": (3.0, 3.3, 3.6), "ss": (3.0, 3.6), "ff": (3.0, 3.6), "sf": (3.0, 3.6), "fs": (3.0, 3.6)}


def corner_name(process, vdd):
    return f"{process}_{vdd:.1f}".replace(".", "p")


def write_values(path, rows):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        table.writerows(rows)


def full_values():
    """A value for every row and point that the tables read, with the loops' points at tt."""
    rows = []
    for process, supplies in CORNERS.items():
        for vdd in supplies:
            for swing in receiver.SWINGS:
                where = f"{corner_name(process, vdd)} temp=25 vddl={swing:g}"
                for name, value in (("v01", 0.55 * swing), ("v10", 0.4 * swing), ("hysteresis", 0.15 * swing)):
                    rows.append([tables.swing_row(name, swing), where, value, "V", "schematic"])
                rows += [["nml", where, 0.55 * swing, "V", "schematic"], ["nmh", where, 0.6 * swing, "V", "schematic"]]
    for swing in receiver.SWINGS[1:]:
        where = f"tt_3p3 temp=25 vddl={swing:g}"
        rows += [[name, where, value, unit, "schematic"] for name, value, unit in
                 (("rise_time", 300, "ps"), ("fall_time", 310, "ps"), ("power_vdd", 80, "uW"), ("power_vddl", 20, "uW"), ("fmax", 400, "MHz"))]
    return rows


def write_loops(folder):
    for swing in receiver.SWINGS:
        run = folder / "dc" / receiver.point_folder(f"tt_3p3 temp=25 vddl={swing:g}")
        run.mkdir(parents=True)
        (run / "loop_rising.txt").write_text("share v(pad) v(y)\n0 0 0\n0.5 0.6 3.3\n1 1.2 3.3\n")
        (run / "loop_falling.txt").write_text("share v(pad) v(y)\n1 1.2 3.3\n0.5 0.6 3.3\n0 0 0\n")


class Values(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def test_a_missing_file_fails(self):
        with self.assertRaises(StudyError):
            receiver.read_values(self.folder / "values.csv")

    def test_a_garbled_header_fails(self):
        (self.folder / "values.csv").write_text("row;where;value\nv01;tt_3p3 temp=25 vddl=1.2;0.6\n")
        with self.assertRaises(StudyError):
            receiver.read_values(self.folder / "values.csv")

    def test_a_value_that_is_no_number_fails(self):
        write_values(self.folder / "values.csv", [["v01_1p2", "tt_3p3 temp=25 vddl=1.2", "nan", "V", "schematic"]])
        with self.assertRaises(StudyError):
            receiver.read_values(self.folder / "values.csv")
        write_values(self.folder / "values.csv", [["v01_1p2", "tt_3p3 temp=25 vddl=1.2", "0.6 V", "V", "schematic"]])
        with self.assertRaises(StudyError):
            receiver.read_values(self.folder / "values.csv")

    def test_a_point_that_is_garbled_fails(self):
        write_values(self.folder / "values.csv", [["v01_1p2", "tt_3p3 t=25 vddl=1.2", "0.6", "V", "schematic"]])
        with self.assertRaises(StudyError):
            receiver.read_values(self.folder / "values.csv")

    def test_a_file_with_only_its_header_fails(self):
        write_values(self.folder / "values.csv", [])
        with self.assertRaises(StudyError):
            receiver.read_values(self.folder / "values.csv")

    def test_a_row_and_its_point_are_read(self):
        write_values(self.folder / "values.csv", [["v10_1p2", "ss_3p0 temp=-40 vddl=1.2 sample 3", "0.45", "V", "schematic"]])
        entry = receiver.read_values(self.folder / "values.csv")[0]
        self.assertEqual((entry["row"], entry["process"], entry["vdd"], entry["temp"], entry["vddl"], entry["sample"]),
                         ("v10_1p2", "ss", 3.0, -40.0, 1.2, 3))


class Worst(unittest.TestCase):
    def entries(self, values):
        return [{"value": value, "where": str(index)} for index, value in enumerate(values)]

    def test_the_least_for_a_lower_limit_in_both_orders(self):
        self.assertEqual(receiver.worst(self.entries([0.41, 0.38]), "min")["value"], 0.38)
        self.assertEqual(receiver.worst(self.entries([0.38, 0.41]), "min")["value"], 0.38)

    def test_the_greatest_for_an_upper_limit_in_both_orders(self):
        self.assertEqual(receiver.worst(self.entries([0.70, 0.71]), "max")["value"], 0.71)
        self.assertEqual(receiver.worst(self.entries([0.71, 0.70]), "max")["value"], 0.71)

    def test_no_values_or_no_sense_fails(self):
        with self.assertRaises(StudyError):
            receiver.worst([], "min")
        with self.assertRaises(StudyError):
            receiver.worst(self.entries([1.0]), "worst")

    def test_two_values_at_one_point_fail(self):
        rows = [{"row": "fmax", "value": value, "corner": "tt_3p3", "temp": 25.0, "vddl": 1.2} for value in (400.0, 410.0)]
        with self.assertRaises(StudyError):
            receiver.one(rows, "fmax", corner="tt_3p3", temp=25.0, vddl=1.2)


class Loops(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def test_a_missing_loop_fails(self):
        with self.assertRaises(StudyError):
            receiver.read_loop(self.folder / "loop_rising.txt")

    def test_a_loop_without_its_header_fails(self):
        (self.folder / "loop.txt").write_text("0 0 0\n1 1.2 3.3\n")
        with self.assertRaises(StudyError):
            receiver.read_loop(self.folder / "loop.txt")

    def test_a_garbled_line_fails(self):
        (self.folder / "loop.txt").write_text("share v(pad) v(y)\n0 0 0\n1 1.2\n")
        with self.assertRaises(StudyError):
            receiver.read_loop(self.folder / "loop.txt")

    def test_the_columns_are_found_by_name(self):
        (self.folder / "loop.txt").write_text("share v(y) v(pad)\n0 0 0.1\n1 3.3 1.2\n")
        self.assertEqual(receiver.read_loop(self.folder / "loop.txt"), [(0.1, 0.0), (1.2, 3.3)])


class Tables(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        write_loops(self.folder / "spec")

    def run_tables(self, rows):
        write_values(self.folder / "values.csv", rows)
        tables.main(["--values", str(self.folder / "values.csv"), "--runs", str(self.folder / "spec"), "--out", str(self.folder / "out")])

    def test_every_table_and_loop_is_written(self):
        self.run_tables(full_values())
        text = (self.folder / "out" / "paper_tables.md").read_text()
        for number in range(1, 9):
            self.assertIn(f"### Table {number}:", text)
        self.assertEqual(len(list((self.folder / "out").glob("loop_swing_*.svg"))), len(receiver.SWINGS))
        self.assertIn("<polyline", (self.folder / "out" / "loop_swing_1p2.svg").read_text())

    def test_the_nearest_swing_stands_beside_the_papers(self):
        self.run_tables(full_values())
        text = (self.folder / "out" / "paper_tables.md").read_text()
        self.assertIn("| 0.9 | 0.37 | 1.08 | 0.162 |", text)
        self.assertIn("| 5.0 | 500 | 3.3 | 400 |", text)

    def test_a_missing_row_fails(self):
        with self.assertRaises(StudyError):
            self.run_tables([row for row in full_values() if row[0] != "fmax"])

    def test_a_missing_loop_fails(self):
        (self.folder / "spec" / "dc" / "tt_3p3_temp_25_vddl_3.3" / "loop_falling.txt").unlink()
        with self.assertRaises(StudyError):
            self.run_tables(full_values())

    def test_the_lower_supply_wins_a_tie(self):
        rows = receiver.read_values(self.write(full_values()))
        self.assertEqual(tables.corner_of(rows, "nml", "ss"), "ss_3p0")
        self.assertEqual(tables.corner_of(rows, "nml", "tt"), "tt_3p3")

    def write(self, rows):
        write_values(self.folder / "values.csv", rows)
        return self.folder / "values.csv"


class Sweep(unittest.TestCase):
    SCHEMATIC = ".subckt ahv_rx_1 PAD Y VDD VDDL VSS\nXp1 out1 in1 s1 s1 sg13_hv_pmos w=6.0u l=0.40u ng=2 m=1\n" \
                "Xp3 out2 out1 s2 s2 sg13_hv_pmos w=4.0u l=0.40u ng=2 m=1\n.ends ahv_rx_1\n"

    def test_bodies_go_to_the_island_or_the_own_source(self):
        island = sweep.variant_netlist(self.SCHEMATIC, {}, "island")
        self.assertIn("Xp1 out1 in1 s1 VDDL", island)
        self.assertIn("Xp3 out2 out1 s2 VDDL", island)
        self.assertIn("Xp3 out2 out1 s2 s2", sweep.variant_netlist(island, {}, "source"))

    def test_sizes_are_replaced_and_an_unknown_device_fails(self):
        text = sweep.variant_netlist(self.SCHEMATIC, {"Xp1": "w=9.0u l=0.40u ng=3"}, "source")
        self.assertIn("w=9.0u l=0.40u ng=3 m=1", text)
        with self.assertRaises(StudyError):
            sweep.variant_netlist(self.SCHEMATIC, {"Xnhyst": "w=1u l=1u ng=1"}, "source")
        with self.assertRaises(StudyError):
            sweep.variant_netlist(self.SCHEMATIC, {}, "substrate")

    def test_a_run_folder_that_names_no_point_fails(self):
        self.assertEqual(receiver.folder_point("ss_3p0_temp_-40.0_vddl_1.08")["vddl"], 1.08)
        with self.assertRaises(StudyError):
            receiver.folder_point("ss_3p0_-40_1.08")

    def found(self, first, second):
        found = {}
        for swing in receiver.SWINGS:
            for corner, values in (("ss_3p0", first), ("ff_3p6", second)):
                found[("dc", corner, -40.0, swing)] = dict(values)
                found[("tran", corner, -40.0, swing)] = {"delay_rise_ns": values["v01"] * 2, "delay_fall_ns": 1.0}
        return found

    def test_the_worst_is_picked_in_both_orders(self):
        low = {"v01": 0.70, "v10": 0.38, "hysteresis": 0.11, "y_return_share": 0.0}
        high = {"v01": 0.71, "v10": 0.40, "hysteresis": 0.10, "y_return_share": 0.0}
        for first, second, v01, v10, hysteresis in ((low, high, "ff_3p6", "ss_3p0", "ff_3p6"), (high, low, "ss_3p0", "ff_3p6", "ss_3p0")):
            entry = sweep.summary(self.found(first, second))[1.08]
            self.assertEqual(entry["v01"], (0.71, f"{v01} -40 C"))
            self.assertEqual(entry["v10"], (0.38, f"{v10} -40 C"))
            self.assertEqual(entry["hysteresis"], (0.10, f"{hysteresis} -40 C"))
            self.assertEqual(entry["delay"], (1.42, f"{v01} -40 C"))

    def test_a_falling_sweep_that_never_returned_is_counted(self):
        latched = {"v01": 0.9, "y_return_share": 1.0}
        entry = sweep.summary(self.found({"v01": 0.7, "v10": 0.4, "hysteresis": 0.3, "y_return_share": 0.0}, latched))[3.3]
        self.assertEqual(entry["latched"], ["ff_3p6 -40 C"])
        self.assertEqual(entry["v10"], (0.4, "ss_3p0 -40 C"))
        self.assertIn("1 of 2", sweep.markdown({"x": {3.3: entry}}))

    def test_a_dc_run_that_printed_no_return_fails(self):
        found = self.found({"v01": 0.7, "v10": 0.4, "hysteresis": 0.3, "y_return_share": 0.0}, {"v01": 0.9})
        with self.assertRaises(StudyError):
            sweep.summary(found)

    def test_log_values_reads_printed_and_measured_lines(self):
        text = "v01                 =  6.639000e-01\nhysteresis = 3.7860000000e-01\nNo. of Data Rows : 2001\n"
        self.assertEqual(receiver.log_values(text), {"v01": 0.6639, "hysteresis": 0.3786})


if __name__ == "__main__":
    unittest.main()
