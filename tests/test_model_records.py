#============================================================================
# test_model_records.py  known-answer tests of the model records
#============================================================================
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model_records  # noqa: E402
from measure import MeasureError  # noqa: E402


def points_text(gain, code, slope, intercept, bow=0.0, count=11):
    lines = []
    for vid in np.linspace(-0.8 / gain, 0.8 / gain, count):
        vod = slope * vid + intercept + bow * (1 - (vid * gain / 0.8) ** 2)
        lines.append(f"point gain={gain} code={code} vid={vid:.9f} vod={vod:.9f}")
    return "\n".join(lines) + "\n"


class LinearityTest(unittest.TestCase):
    def test_known_line(self):
        text = points_text(4, 2, 4 * 0.997, 0.2e-3) + points_text(1, 0, 1.002, -0.1e-3) + "done\n"
        figures = model_records.linearity(model_records.parse(text, model_records.POINT, "point"))
        self.assertAlmostEqual(figures[4][0], -0.3, places=6)
        self.assertAlmostEqual(figures[4][1], 0.2, places=6)
        self.assertAlmostEqual(figures[1][0], 0.2, places=6)
        self.assertAlmostEqual(figures[1][1], -0.1, places=6)
        self.assertLess(figures[4][2], 1e-6)

    def test_bow_shows_as_deviation(self):
        text = points_text(2, 1, 2.0, 0.0, bow=1e-3) + "done\n"
        _, _, deviation = model_records.linearity(model_records.parse(text, model_records.POINT, "point"))[2]
        self.assertGreater(deviation, 0.4)
        self.assertLess(deviation, 1.0)

    def test_wrong_code_fails(self):
        text = points_text(4, 1, 4.0, 0.0) + "done\n"
        with self.assertRaisesRegex(MeasureError, "another gain code"):
            model_records.linearity(model_records.parse(text, model_records.POINT, "point"))

    def test_garbled_or_unfinished_fails(self):
        with self.assertRaisesRegex(MeasureError, "unread"):
            model_records.parse("point gain=4 code=2 vid=0.1\ndone\n", model_records.POINT, "point")
        with self.assertRaisesRegex(MeasureError, "did not finish"):
            model_records.parse(points_text(4, 2, 4.0, 0.0), model_records.POINT, "point")
        with self.assertRaisesRegex(MeasureError, "not finite"):
            model_records.parse("point gain=4 code=2 vid=0.1 vod=nan\ndone\n", model_records.POINT, "point")
        with self.assertRaisesRegex(MeasureError, "no 'point' line"):
            model_records.parse("done\n", model_records.POINT, "point")


class BurstTest(unittest.TestCase):
    def test_errors_and_latency(self):
        rows = np.array([
            [2, 2, 0.1, 0.4000, 0.4000],
            [1, 2, 0.1, 0.4000, 0.4000],
            [1, 2, 0.1, 0.4015, 0.4000],
            [1, 1, 0.1, 0.2000, 0.2005],
            [0, 1, 0.1, 0.2000, 0.2000],
            [0, 0, 0.1, 0.1000, 0.1000],
        ])
        count, worst, over, latency = model_records.burst(rows)
        self.assertEqual(count, 6)
        self.assertAlmostEqual(worst, 1.5, places=6)
        self.assertEqual(over, 1)
        self.assertEqual(latency, 2)

    def test_worst_in_both_orders(self):
        first = np.array([[2, 2, 0.1, 0.4020, 0.4], [2, 2, 0.1, 0.4010, 0.4]])
        self.assertAlmostEqual(model_records.burst(first)[1], 2.0, places=6)
        self.assertAlmostEqual(model_records.burst(first[::-1])[1], 2.0, places=6)


class RecordTest(unittest.TestCase):
    def test_misses_and_failed_corners_count(self):
        good = ({4: (-0.3, 0.1, 0.0)}, (96, 0.0, 0, 4))
        bad = ({4: (-1.3, 0.1, 0.0)}, (96, 2.0, 3, 4))
        _, misses = model_records.record({"tt": good})
        self.assertEqual(misses, 0)
        text, misses = model_records.record({"tt": good, "ss_cold": bad, "ff_cold": "no model parameters"})
        self.assertEqual(misses, 5)
        self.assertIn("failed: no model parameters", text)


if __name__ == "__main__":
    unittest.main()
