#============================================================================
# test_noise.py  known-answer tests of the noise bench's charge ratios
#============================================================================
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402
import noise  # noqa: E402
from test_measure import write_caps  # noqa: E402


class HeldRatioTest(unittest.TestCase):
    def ratios(self, sides):
        folder = tempfile.mkdtemp()
        write_caps(folder, sides)
        return {name: float(value) for name, value in noise.held_ratios(measure.sampler_capacitances(folder)).items()}

    def test_ratios_of_the_mean_side(self):
        ratios = self.ratios({"p": (2.0e-12, 0.5e-12, 0.1e-12, 0.0), "n": (2.2e-12, 0.6e-12, 0.2e-12, 0.0)})
        self.assertAlmostEqual(ratios["FEEDBACK_RATIO"], 0.55 / 2.1, places=7)
        self.assertAlmostEqual(ratios["OTHER_RATIO"], 0.15 / 2.1, places=7)

    def test_feedback_and_other_are_not_swapped(self):
        ratios = self.ratios({side: (2.0e-12, 0.5e-12, 0.16e-12, 0.0) for side in "pn"})
        self.assertAlmostEqual(ratios["FEEDBACK_RATIO"], 0.25, places=7)
        self.assertAlmostEqual(ratios["OTHER_RATIO"], 0.08, places=7)


if __name__ == "__main__":
    unittest.main()
