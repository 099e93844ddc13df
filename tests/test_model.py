#============================================================================
# test_model.py  known-answer tests of the model bench's measurements
#============================================================================
import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))
import model  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_measure import write_caps  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8


def case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


#----------------------------------------------------------------------------
# Netlist and decks
#----------------------------------------------------------------------------
class NetlistTest(unittest.TestCase):
    def test_extracted_core_passes(self):
        model.extracted_core(case("model_core_extracted.spice"))

    def test_schematic_core_fails(self):
        with self.assertRaisesRegex(MeasureError, "not marked as extracted"):
            model.extracted_core(case("model_core_schematic.spice"))

    def test_leaf_in_marked_core_fails(self):
        text = case("model_core_schematic.spice").replace("* orcgain_core\n", "* orcgain_core, extracted by Magic\n")
        with self.assertRaisesRegex(MeasureError, "places a leaf"):
            model.extracted_core(text)

    def test_core_without_capacitors_fails(self):
        text = "\n".join(line for line in case("model_core_extracted.spice").splitlines() if not line.startswith("C"))
        with self.assertRaisesRegex(MeasureError, "no extracted capacitor"):
            model.extracted_core(text)

    def test_missing_or_doubled_core_fails(self):
        text = case("model_core_extracted.spice")
        with self.assertRaisesRegex(MeasureError, "0 times"):
            model.extracted_core(text.replace("orcgain_core", "orcgain_other"))
        with self.assertRaisesRegex(MeasureError, "2 times"):
            model.extracted_core(text + text)

    def test_expand_fills_names_and_rejects_others(self):
        text = ".include $SIGNOFF_HEADER\n.include $ROOT/spice/orcgain.spice\n"
        self.assertEqual(model.expand(text, {"SIGNOFF_HEADER": "/h.spice", "ROOT": "/p"}),
                         ".include /h.spice\n.include /p/spice/orcgain.spice\n")
        with self.assertRaisesRegex(MeasureError, r"\$ROOT"):
            model.expand(text, {"SIGNOFF_HEADER": "/h.spice"})


#----------------------------------------------------------------------------
# Parameters
#----------------------------------------------------------------------------
def servo_waves(gain, high=1.47, low=-1.45):
    """The core servo's ports: V_od at +0.8 V, then -0.8 V, with V_id = V_od / gain, then at
    the swing limits where the servo asks for +2 and -2 V."""
    time = np.linspace(0, 6e-6, 6001)
    target = np.select([time < 2.55e-6, time < 4.05e-6, time < 5.05e-6], [0.8, -0.8, 2.0], -2.0)
    od = np.clip(target, low, high)
    vid = np.where(od == target, target / gain, target - od) + 1e-4
    return {"time": time, "outp": 0.8 + od / 2, "outn": 0.8 - od / 2,
            "inp": 0.8 + vid / 2, "inn": 0.8 - vid / 2}


class ChordGainTest(unittest.TestCase):
    def test_known_gain(self):
        self.assertAlmostEqual(model.chord_gain(servo_waves(1700.0)), 1700.0, delta=1.0)
        self.assertAlmostEqual(model.chord_gain(servo_waves(850.0)), 850.0, delta=0.5)

    def test_small_swing_fails(self):
        waves = servo_waves(1700.0)
        waves["outp"] = 0.8 + (waves["outp"] - 0.8) / 2
        waves["outn"] = 0.8 + (waves["outn"] - 0.8) / 2
        with self.assertRaisesRegex(MeasureError, "swung"):
            model.chord_gain(waves)

    def test_missing_column_fails(self):
        waves = servo_waves(1700.0)
        del waves["inn"]
        with self.assertRaisesRegex(MeasureError, "lack inn"):
            model.chord_gain(waves)


class SwingTest(unittest.TestCase):
    def test_smaller_limit_either_way(self):
        self.assertAlmostEqual(model.swing(servo_waves(1700.0, 1.47, -1.45)), 1.45, places=9)
        self.assertAlmostEqual(model.swing(servo_waves(1700.0, 1.41, -1.45)), 1.41, places=9)

    def test_limit_below_full_scale_fails(self):
        with self.assertRaisesRegex(MeasureError, "reached only"):
            model.swing(servo_waves(1700.0, 0.7, -1.45))

    def test_short_run_fails(self):
        waves = {name: values[:4500] for name, values in servo_waves(1700.0).items()}
        with self.assertRaisesRegex(MeasureError, "outside the run"):
            model.swing(waves)


class CapacitanceTest(unittest.TestCase):
    def test_known_capacitances(self):
        folder = tempfile.mkdtemp()
        write_caps(folder, {side: (2.0e-12, 0.45e-12, 0.15e-12, 0.0) for side in "pn"})
        c1, c2, other = model.capacitances(folder)
        self.assertAlmostEqual(c1, 0.5, places=6)
        self.assertAlmostEqual(c2, 0.45, places=6)
        self.assertAlmostEqual(other, 0.15, places=6)

    def test_sides_are_averaged(self):
        folder = tempfile.mkdtemp()
        write_caps(folder, {"p": (1.92e-12, 0.5e-12, 0.1e-12, 0.0), "n": (2.08e-12, 0.52e-12, 0.2e-12, 0.0)})
        c1, c2, other = model.capacitances(folder)
        self.assertAlmostEqual(c1, 0.5, places=6)
        self.assertAlmostEqual(c2, 0.51, places=6)
        self.assertAlmostEqual(other, 0.15, places=6)

    def test_out_of_range_fails(self):
        folder = tempfile.mkdtemp()
        write_caps(folder, {side: (2.0e-9, 0.5e-12, 0.15e-12, 0.0) for side in "pn"})
        with self.assertRaisesRegex(MeasureError, "out of range"):
            model.capacitances(folder)

    def test_missing_run_fails(self):
        folder = tempfile.mkdtemp()
        write_caps(folder, {side: (2.0e-12, 0.5e-12, 0.15e-12, 0.0) for side in "pn"}, runs=("c1", "total", "coupling"))
        with self.assertRaisesRegex(MeasureError, "sampler_caps_feedback"):
            model.capacitances(folder)


def step_waves(size, slew, tau, start=100e-9, stop=500e-9, offset=0.0):
    """V_od that slews at slew (V/ns) to within slew x tau of size, then settles with tau (ns)."""
    time = np.arange(0, 600e-9, 0.1e-9)
    knee = slew * tau
    slewing = (abs(size) - knee) / slew
    elapsed = np.clip((time - start) * 1e9, 0, None)
    direction = math.copysign(1, size)
    od = np.where(elapsed < slewing, direction * slew * elapsed,
                  size - direction * knee * np.exp(-(elapsed - slewing) / tau))
    od = np.where(time > stop, size, od) + offset
    return {"time": time, "outp": 0.8 + od / 2, "outn": 0.8 - od / 2}


class StepTest(unittest.TestCase):
    def test_known_slew_and_tau(self):
        slew, tau, final = model.step(step_waves(0.8, 0.05, 12.0), 100e-9, 500e-9)
        self.assertAlmostEqual(slew, 0.05, delta=0.001)
        self.assertAlmostEqual(tau, 12.0, delta=0.2)
        self.assertAlmostEqual(final, 0.8, places=6)

    def test_negative_step(self):
        slew, tau, final = model.step(step_waves(-0.8, 0.02, 30.0), 100e-9, 500e-9)
        self.assertAlmostEqual(slew, 0.02, delta=0.0005)
        self.assertAlmostEqual(tau, 30.0, delta=0.5)
        self.assertAlmostEqual(final, -0.8, delta=1e-5)

    def test_unsettled_step_fails(self):
        with self.assertRaisesRegex(MeasureError, "less than three time constants"):
            model.step(step_waves(0.8, 0.05, 100.0), 100e-9, 300e-9)

    def test_no_step_fails(self):
        with self.assertRaisesRegex(MeasureError, "only"):
            model.step(step_waves(0.1, 0.05, 12.0), 100e-9, 500e-9)

    def test_delay_matches_the_model_step(self):
        # a model step of 0.8 V at 0.05 V/ns and 12 ns settles to 1 mV in
        # 6 + 12 ln(600) ns; the block run took 10 ns longer
        model_ns = (0.8 - 0.6) / 0.05 + 12 * math.log(0.6 / 1e-3)
        self.assertAlmostEqual(model.delay_ns(0.05, 12.0, 0.8, model_ns + 10), 10.0, places=9)
        self.assertAlmostEqual(model.delay_ns(0.05, 12.0, 0.4, 12 * math.log(400) + 3), 3.0, places=9)


def stage_waves(period, lag, slew, tau, offset=0.2e-3, cm_error=2e-3):
    """Gain-stage run with clk: equal inputs in the phase 2 after 1.3 us, then a
    +0.8 V step that starts lag (ns) after the next falling clk edge."""
    time = np.arange(0, 1.3e-6 + 2.5 * period, 0.1e-9)
    clk = np.where(((time - 1.3e-6) % period < period / 2) | (time < 1.3e-6), VDD, 0.0)
    start = 1.3e-6 + 1.5 * period
    shifted = step_waves(0.8, slew, tau, start=lag * 1e-9, stop=10)
    od = np.interp(time - start, shifted["time"], shifted["outp"] - shifted["outn"], left=0.0)
    od = np.where(time < start, 0.0, od) + offset
    vcmo = np.full_like(time, 0.8)
    return {"time": time, "clk": clk, "outp": 0.8 + cm_error + od / 2, "outn": 0.8 + cm_error - od / 2,
            "vcmo": vcmo}


class StageTest(unittest.TestCase):
    def test_dead_times_of_each_bias(self):
        full = stage_waves(500e-9, 8.0, 0.045, 11.0)
        quarter = stage_waves(2000e-9, 20.0, 0.012, 36.0)
        parameters = model.stage(full, quarter, VDD)
        self.assertAlmostEqual(parameters["lag_ns"], 8.0, delta=0.5)
        self.assertAlmostEqual(parameters["lag_q_ns"], 20.0, delta=0.5)
        self.assertAlmostEqual(parameters["tau_q_ns"], 36.0, delta=1.0)
        self.assertAlmostEqual(parameters["offset_v"], 0.2e-3, delta=1e-6)
        self.assertAlmostEqual(parameters["cm_error_v"], 2e-3, delta=1e-6)


#----------------------------------------------------------------------------
# Agreement
#----------------------------------------------------------------------------
class AgreementTest(unittest.TestCase):
    def test_worst_sample_in_both_orders(self):
        model_pairs = [(0.2, 0.8), (-0.2, -0.8)]
        worse_first = [(0.2, 0.8 / 1.002), (-0.2, -0.8 / 1.001)]
        worse_last = [(0.2, 0.8 / 1.001), (-0.2, -0.8 / 1.002)]
        self.assertAlmostEqual(model.agreement_pct(model_pairs, worse_first), 0.2, places=9)
        self.assertAlmostEqual(model.agreement_pct(model_pairs, worse_last), 0.2, places=9)

    def test_sign_of_the_gain_counts(self):
        self.assertAlmostEqual(model.agreement_pct([(0.2, 0.8)], [(0.2, -0.8)]), 200.0, places=9)

    def test_unequal_counts_or_no_input_fail(self):
        with self.assertRaisesRegex(MeasureError, "against"):
            model.agreement_pct([(0.2, 0.8)], [])
        with self.assertRaisesRegex(MeasureError, "no input"):
            model.agreement_pct([(0.0, 0.8)], [(0.2, 0.8)])

    def test_model_lines(self):
        pairs = model.model_samples("VCD info\nsample vid=0.2 vod=0.7977\nsample vid=-0.2 vod=-0.7974\n")
        self.assertEqual(pairs, [(0.2, 0.7977), (-0.2, -0.7974)])
        with self.assertRaisesRegex(MeasureError, "unread"):
            model.model_samples(case("model_tb_garbled.txt"))
        with self.assertRaisesRegex(MeasureError, "not finite"):
            model.model_samples("sample vid=0.2 vod=nan\n")

    def test_parameter_file_needs_every_value(self):
        values = {key: 1.0 for key in model.PARAMETERS.values()}
        text = model.parameter_file(values, "tt")
        self.assertIn(".CHORD_GAIN(1)", text)
        del values["cp_pf"]
        with self.assertRaisesRegex(MeasureError, "cp_pf"):
            model.parameter_file(values, "tt")


if __name__ == "__main__":
    unittest.main()
