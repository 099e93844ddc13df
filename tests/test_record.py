#============================================================================
# test_record.py  tests of the record writer's readers
#============================================================================
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import record  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open switch leakage | at most 1 | 44.2 | nA | ff_hot_1v62 | 44.2 | 44.2 | missed on the schematic |
| Reset switch on-resistance | at most 500 | 96.2 | ohm | ff_hot_1v62 | 96.2 | 96.2 | met on the schematic |
"""


class Readers(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w") as stream:
            stream.write(text)
        return path

    def test_table_gives_limit_and_status_of_each_row(self):
        rows = record.read_table(self.write("table.md", TABLE))
        self.assertEqual(rows["Open switch leakage"], ("at most 1", "missed on the schematic"))
        self.assertEqual(rows["Reset switch on-resistance"], ("at most 500", "met on the schematic"))

    def test_values_keep_every_place(self):
        path = self.write("values.csv", "row,where,value,unit,netlist\n"
                                        "output_cm,tt vicm=0.7,21.5,mV,schematic\noutput_cm,tt vicm=1.1,19.5,mV,schematic\n")
        self.assertEqual(record.read_values(path)["output_cm"], [("tt vicm=0.7", 21.5, "mV"), ("tt vicm=1.1", 19.5, "mV")])

    def test_figures_of_a_post_log(self):
        path = self.write("post.log", "fall_first_valid = 2\nnoise line\nrise_vocm_1_mv = -12.5\n")
        self.assertEqual(record.read_figures(path), {"fall_first_valid": 2.0, "rise_vocm_1_mv": -12.5})

    def test_garbled_or_missing_input_fails(self):
        with self.assertRaises(record.RecordError):
            record.read_table(self.write("short.md", TABLE + "| only | three | cells |\n"))
        with self.assertRaises(record.RecordError):
            record.read_figures(self.write("empty.log", "no figures here\n"))
        with self.assertRaises(record.RecordError):
            record.read_values(os.path.join(self.folder, "absent.csv"))
        with self.assertRaises(record.RecordError):
            record.read_table(os.path.join(self.folder, "absent.md"))


if __name__ == "__main__":
    unittest.main()
