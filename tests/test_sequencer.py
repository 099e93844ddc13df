#============================================================================
# test_sequencer.py  tests of the sequencer runs' figure readers
#============================================================================
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import sequencer  # noqa: E402
from sequencer import BenchError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


#----------------------------------------------------------------------------
# Bench output
#----------------------------------------------------------------------------
class BenchFigures(unittest.TestCase):
    def test_clean_run(self):
        self.assertEqual(sequencer.bench_figures(case("sequencer_bench_pass.txt")),
                         {"bench_failures": 0})

    def test_failures_counted(self):
        self.assertEqual(sequencer.bench_figures(case("sequencer_bench_fail.txt")),
                         {"bench_failures": 3})

    def test_count_that_disagrees_with_the_printed_failures_fails(self):
        with self.assertRaisesRegex(BenchError, "bench_failures is 0, but 2 failures"):
            sequencer.bench_figures(case("sequencer_bench_miscount.txt"))

    def test_garbled_line_fails(self):
        with self.assertRaisesRegex(BenchError, "unread figure line: bench_failures = -1"):
            sequencer.bench_figures(case("sequencer_bench_garbled.txt"))
        for line in ("bench_failures = 0.5", "bench_failures = ", "bench_failures=0", "bench_failures = 0 1"):
            text = case("sequencer_bench_pass.txt").replace("bench_failures = 0", line)
            with self.subTest(line=line), self.assertRaisesRegex(BenchError, "unread figure line"):
                sequencer.bench_figures(text)

    def test_line_given_twice_fails(self):
        with self.assertRaisesRegex(BenchError, "bench_failures is given 2 times"):
            sequencer.bench_figures(case("sequencer_bench_twice.txt"))

    def test_missing_line_fails(self):
        text = case("sequencer_bench_pass.txt").replace("bench_failures = 0\n", "")
        with self.assertRaisesRegex(BenchError, "no bench_failures line"):
            sequencer.bench_figures(text)
        with self.assertRaisesRegex(BenchError, "no bench_failures line"):
            sequencer.bench_figures(case("sequencer_reset_pass.txt"))
        with self.assertRaisesRegex(BenchError, "without \\$finish"):
            sequencer.bench_figures("")

    def test_run_without_finish_fails(self):
        with self.assertRaisesRegex(BenchError, "without \\$finish"):
            sequencer.bench_figures(case("sequencer_bench_unfinished.txt"))


#----------------------------------------------------------------------------
# Reset test output
#----------------------------------------------------------------------------
class ResetFigures(unittest.TestCase):
    def test_clean_run(self):
        self.assertEqual(sequencer.reset_figures(case("sequencer_reset_pass.txt")), {"reset_unknowns": 0})

    def test_unknown_bits_summed(self):
        self.assertEqual(sequencer.reset_figures(case("sequencer_reset_unknowns.txt")), {"reset_unknowns": 5})

    def test_count_that_disagrees_with_the_printed_bits_fails(self):
        text = case("sequencer_reset_unknowns.txt").replace("reset_unknowns = 5", "reset_unknowns = 3")
        with self.assertRaisesRegex(BenchError, "reset_unknowns is 3, but 5 unknown bits"):
            sequencer.reset_figures(text)

    def test_garbled_or_missing_line_fails(self):
        with self.assertRaisesRegex(BenchError, "unread figure line: reset_unknowns = x"):
            sequencer.reset_figures(case("sequencer_reset_garbled.txt"))
        with self.assertRaisesRegex(BenchError, "no reset_unknowns line"):
            sequencer.reset_figures(case("sequencer_bench_pass.txt"))
        text = case("sequencer_reset_unknowns.txt").replace("2 output bits 1 ns", "two output bits 1 ns")
        with self.assertRaisesRegex(BenchError, "unread line"):
            sequencer.reset_figures(text)

    def test_line_given_twice_fails(self):
        text = case("sequencer_reset_pass.txt").replace("reset_unknowns = 0\n", "reset_unknowns = 0\n" * 2)
        with self.assertRaisesRegex(BenchError, "reset_unknowns is given 2 times"):
            sequencer.reset_figures(text)


#----------------------------------------------------------------------------
# Reset test in Icarus
#----------------------------------------------------------------------------
# Stand-ins for the sequencer: one leaves gain_q[0] and ready unknown, so
# each of the reset test's 20 looks finds two bits; the other starts with
# every output known, which the test must refuse.
class ResetTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def test_two_unreset_bits_counted_at_every_look(self):
        sources = ("benches/sequencer_reset.sv", "tests/cases/sequencer_unreset.sv")
        text = sequencer.simulate("sequencer_reset", sources, self.folder)
        self.assertEqual(sequencer.reset_figures(text), {"reset_unknowns": 40})

    def test_outputs_known_before_reset_fail(self):
        sources = ("benches/sequencer_reset.sv", "tests/cases/sequencer_preset.sv")
        with self.assertRaisesRegex(BenchError, "vvp exited with 1"):
            sequencer.simulate("sequencer_reset", sources, self.folder)

    def test_compile_error_fails(self):
        with self.assertRaisesRegex(BenchError, "iverilog exited"):
            sequencer.simulate("sequencer_reset", ("benches/sequencer_reset.sv",), self.folder)


if __name__ == "__main__":
    unittest.main()
