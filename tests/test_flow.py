#============================================================================
# test_flow.py  tests of the flow's slack and route readers
#============================================================================
import contextlib
import io
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def swapped_corners(text):
    return text.replace("corner slow", "corner other").replace("corner fast", "corner slow") \
               .replace("corner other", "corner fast")


class Slack(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w") as stream:
            stream.write(text)
        return path

    def read_case(self, name):
        with open(case(name)) as stream:
            return stream.read()

    def test_worst_group_of_each_section(self):
        slacks = figures.read_slacks(case("flow_slack.txt"))
        self.assertAlmostEqual(slacks[("slow", "setup")], 397.3514)
        self.assertAlmostEqual(slacks[("slow", "hold")], 0.1436)
        self.assertAlmostEqual(slacks[("fast", "setup")], 398.9490)
        self.assertAlmostEqual(slacks[("fast", "hold")], 0.1055)

    def test_setup_worst_at_slow_and_hold_worst_at_fast(self):
        slacks = figures.read_slacks(case("flow_slack.txt"))
        self.assertAlmostEqual(figures.worst_slack(slacks, "setup"), 397.3514)
        self.assertAlmostEqual(figures.worst_slack(slacks, "hold"), 0.1055)

    def test_corners_swapped_give_the_same_worst(self):
        path = self.write("swapped.txt", swapped_corners(self.read_case("flow_slack.txt")))
        slacks = figures.read_slacks(path)
        self.assertAlmostEqual(slacks[("fast", "setup")], 397.3514)
        self.assertAlmostEqual(slacks[("slow", "hold")], 0.1055)
        self.assertAlmostEqual(figures.worst_slack(slacks, "setup"), 397.3514)
        self.assertAlmostEqual(figures.worst_slack(slacks, "hold"), 0.1055)

    def test_negative_slack_keeps_its_sign(self):
        slacks = figures.read_slacks(case("flow_slack_negative.txt"))
        self.assertAlmostEqual(figures.worst_slack(slacks, "setup"), -0.4120)
        self.assertAlmostEqual(figures.worst_slack(slacks, "hold"), -0.0230)

    def test_negative_slack_at_either_corner(self):
        path = self.write("swapped.txt", swapped_corners(self.read_case("flow_slack_negative.txt")))
        slacks = figures.read_slacks(path)
        self.assertAlmostEqual(slacks[("fast", "setup")], -0.4120)
        self.assertAlmostEqual(slacks[("slow", "hold")], -0.0230)
        self.assertAlmostEqual(figures.worst_slack(slacks, "setup"), -0.4120)
        self.assertAlmostEqual(figures.worst_slack(slacks, "hold"), -0.0230)

    def test_nan_fails(self):
        with self.assertRaises(figures.ReportError):
            figures.read_slacks(case("flow_slack_nan.txt"))

    def test_report_without_paths_fails(self):
        with self.assertRaises(figures.ReportError):
            figures.read_slacks(case("flow_slack_nopaths.txt"))

    def test_missing_corner_fails(self):
        with self.assertRaises(figures.ReportError):
            figures.read_slacks(case("flow_slack_slow_only.txt"))

    def test_section_given_twice_fails(self):
        text = self.read_case("flow_slack.txt")
        path = self.write("twice.txt", text + "\n" + text)
        with self.assertRaises(figures.ReportError):
            figures.read_slacks(path)

    def test_empty_report_fails(self):
        with self.assertRaises(figures.ReportError):
            figures.read_slacks(self.write("empty.txt", ""))

    def test_missing_report_fails(self):
        with self.assertRaises(OSError):
            figures.read_slacks(os.path.join(self.folder, "absent.txt"))


class Route(unittest.TestCase):

    def test_last_count_of_a_clean_route(self):
        self.assertEqual(figures.read_route_violations(case("flow_route.txt")), 0)

    def test_last_count_not_the_least_or_first(self):
        self.assertEqual(figures.read_route_violations(case("flow_route_open.txt")), 3)

    def test_garbled_count_fails(self):
        with self.assertRaises(figures.ReportError):
            figures.read_route_violations(case("flow_route_garbled.txt"))

    def test_log_without_count_fails(self):
        with self.assertRaises(figures.ReportError):
            figures.read_route_violations(case("flow_route_none.txt"))


class Main(unittest.TestCase):

    def run_main(self, *paths):
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = figures.main(["figures.py", *paths])
        return status, output.getvalue()

    def test_prints_three_figures(self):
        status, output = self.run_main(case("flow_slack.txt"), case("flow_route.txt"))
        self.assertEqual(status, 0)
        self.assertEqual(output.splitlines(), ["setup_slack_ns = 397.3514",
                                               "hold_slack_ns = 0.1055",
                                               "route_violations = 0"])

    def test_garbled_slack_report_exits_nonzero(self):
        status, output = self.run_main(case("flow_slack_nan.txt"), case("flow_route.txt"))
        self.assertNotEqual(status, 0)
        self.assertEqual(output, "")

    def test_missing_route_log_exits_nonzero(self):
        status, output = self.run_main(case("flow_slack.txt"), case("absent.txt"))
        self.assertNotEqual(status, 0)
        self.assertEqual(output, "")


if __name__ == "__main__":
    unittest.main()
