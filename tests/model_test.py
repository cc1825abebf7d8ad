"""Tests of the behavioural model and of the short packet's decode check."""

import csv
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import beawick_model as model  # noqa: E402
import collect_sweeps  # noqa: E402
import model_bench  # noqa: E402
from packet_measure import MeasureError, decoded, read_waves  # noqa: E402


def pulse_wavelet(width_s, second_s=0.0, dt_s=model.STEP_S, length_s=10e-9):
    """1 V for width_s, then -1 V for second_s, then nothing."""
    times = np.arange(int(round(length_s / dt_s))) * dt_s
    return np.where(times < width_s, 1.0, np.where(times < width_s + second_s, -1.0, 0.0))


def chain(**changes):
    values = dict(pin_load_f=0.0, n_ut_v=0.04, pump_share=0.9, hold_rest_v=0.0,
                  hold_fast_share=0.0, hold_fast_tau_s=0.1e-6, hold_slow_tau_s=1e-6, trip_v=0.03, shifter_delay_s=1e-6, skew_v=0.010,
                  coupling=1.0, stage1_gain=10.0, tau1_s=1e-13, decision_flux_vs=5e-12,
                  decision_delay_s=0.5e-9, detector_delay_s=0.5e-9)
    values.update(changes)
    return model.Parameters(**values)


class Channel(unittest.TestCase):
    # lobes of the antenna-only run: +0.0535, -0.0649, +0.0464 V per volt of step

    def test_kchan(self):
        self.assertAlmostEqual(model.kchan(), 0.0649, delta=0.0005)

    def test_lobes_in_order_and_sign(self):
        times, pin = model.pin_wavelet(1.0)
        first = pin[times < 1.0e-9].max()
        second = pin[(times > 0.5e-9) & (times < 2.0e-9)].min()
        third = pin[(times > 1.5e-9) & (times < 3.2e-9)].max()
        self.assertAlmostEqual(first, 0.0535, delta=0.002)
        self.assertAlmostEqual(second, -0.0649, delta=0.002)
        self.assertAlmostEqual(third, 0.0464, delta=0.002)

    def test_load_lowers_peak(self):
        load = model.load_for_peak_ratio(0.95)
        self.assertAlmostEqual(model.kchan(load) / model.kchan(), 0.95, delta=0.002)
        self.assertGreater(load, 0.1e-12)

    def test_peak_ratio_out_of_range(self):
        with self.assertRaisesRegex(model.ModelError, "ratio"):
            model.load_for_peak_ratio(1.5)


class WakePath(unittest.TestCase):

    def test_square_wave_rise(self):
        # +-a for equal times gives n UT ln cosh(a / n UT)
        wavelet = np.array([1.0, -1.0])
        rise = model.hold_rise_settled(0.1, 0.04, 0.5, wavelet)
        self.assertAlmostEqual(rise, 0.04 * math.log(math.cosh(0.05 / 0.04)), delta=1e-9)

    def test_no_burst_no_rise(self):
        self.assertAlmostEqual(model.hold_rise_settled(0.0, 0.04, 0.9, np.ones(10)), 0.0)

    def test_fit_recovers_rectifier_in_both_orders(self):
        _, wavelet = model.unit_wavelet()
        rises = [(a, model.hold_rise_settled(a, 0.045, 0.8, wavelet)) for a in (0.25, 0.15)]
        for order in (rises, rises[::-1]):
            n_ut, share = model.fit_rectifier(order, wavelet)
            self.assertAlmostEqual(n_ut, 0.045, delta=0.0005)
            self.assertAlmostEqual(share, 0.8, delta=0.01)

    def test_fit_refuses_falling_rise(self):
        _, wavelet = model.unit_wavelet()
        with self.assertRaisesRegex(model.ModelError, "do not grow"):
            model.fit_rectifier([(0.25, 0.02), (0.15, 0.03)], wavelet)

    def test_settled_from_two(self):
        final, tau = 0.05, 1.2e-6
        first = final * (1 - math.exp(-1.8e-6 / tau))
        second = final * (1 - math.exp(-3.6e-6 / tau))
        self.assertAlmostEqual(model.settled_from_two(first, second, 1.8e-6), final, delta=1e-9)

    def test_settled_refuses_falling_hold(self):
        with self.assertRaisesRegex(model.ModelError, "not a growing"):
            model.settled_from_two(0.03, 0.02, 1.8e-6)

    def test_hold_shape_recovered(self):
        # 30% at 0.2 us and 70% at 2 us, read every 100 ns as the bench does
        truth = chain(hold_fast_share=0.3, hold_fast_tau_s=0.2e-6, hold_slow_tau_s=2e-6)
        times = np.arange(0.05e-6, 3.6e-6, 0.1e-6)
        share, fast, slow, error = model.fit_hold_shape(times, model.hold_rise(times, 0.06, truth), 0.06)
        self.assertAlmostEqual(share, 0.3, delta=0.02)
        # the time constants lie on a grid of 6% steps
        self.assertAlmostEqual(fast / 0.2e-6, 1.0, delta=0.1)
        self.assertAlmostEqual(slow / 2e-6, 1.0, delta=0.1)
        self.assertLess(error, 0.2e-3)

    def test_hold_shape_refuses_falling_trace(self):
        times = np.arange(0.05e-6, 3.6e-6, 0.1e-6)
        with self.assertRaisesRegex(model.ModelError, "does not rise"):
            model.fit_hold_shape(times, 0.03 - times * 1e3, 0.06)

    def test_hold_shape_refuses_short_trace(self):
        with self.assertRaisesRegex(model.ModelError, "at least 6 points"):
            model.fit_hold_shape([1e-7, 2e-7], [0.01, 0.02], 0.06)

    def test_wake_time(self):
        # square wave: settled rise is n UT ln cosh; trip at half of it gives tau ln 2
        wavelet = np.array([1.0, -1.0])
        final = model.hold_rise_settled(0.25, 0.04, 0.9, wavelet)
        parameters = chain(trip_v=final / 2, shifter_delay_s=0.5e-6)
        self.assertAlmostEqual(model.wake_time(0.25, parameters, wavelet),
                               1e-6 * math.log(2) + 0.5e-6, delta=1e-12)
        self.assertEqual(model.wake_time(0.01, parameters, wavelet), math.inf)

    def test_wake_time_fast_share(self):
        # all of the rise in the fast part: tau_fast ln 2 to half of it
        wavelet = np.array([1.0, -1.0])
        final = model.hold_rise_settled(0.25, 0.04, 0.9, wavelet)
        parameters = chain(trip_v=final / 2, shifter_delay_s=0.0, hold_fast_share=1.0)
        self.assertAlmostEqual(model.wake_time(0.25, parameters, wavelet), 0.1e-6 * math.log(2),
                               delta=1e-12)

    def test_false_wake_odds(self):
        # settled hold one sigma under the trip: 15.9% of the samples wake
        wavelet = np.array([1.0, -1.0])
        settled = model.hold_rise_settled(0.1, 0.04, 0.9, wavelet)
        parameters = chain(trip_v=settled + 0.005, hold_rest_v=0.0)
        got, margin, share = model.false_wake_odds(0.1, parameters, wavelet, 0.005)
        self.assertAlmostEqual(got, settled, delta=1e-12)
        self.assertAlmostEqual(margin, 0.005, delta=1e-12)
        self.assertAlmostEqual(share, 0.1587, delta=0.0005)
        self.assertGreater(model.false_wake_odds(0.3, parameters, wavelet, 0.005)[2], 0.5)

    def test_false_wake_refuses_no_sigma(self):
        with self.assertRaisesRegex(model.ModelError, "sigma"):
            model.false_wake_odds(0.1, chain(), np.array([1.0, -1.0]), 0.0)


class Amplifier(unittest.TestCase):

    def test_square_lobe_threshold(self):
        # (A - skew) * 1 ns must reach 5 mV ns, so A = 15 mV
        mda = model.smallest_wavelet(1, chain(), pulse_wavelet(1e-9))
        self.assertAlmostEqual(mda, 0.015, delta=0.0002)

    def test_coupling_scales_threshold(self):
        mda = model.smallest_wavelet(1, chain(coupling=0.5), pulse_wavelet(1e-9))
        self.assertAlmostEqual(mda, 0.030, delta=0.0004)

    def test_wrong_sign_never_fires(self):
        with self.assertRaisesRegex(model.ModelError, "does not fire"):
            model.smallest_wavelet(-1, chain(), pulse_wavelet(1e-9))

    def test_worse_polarity_in_both_orders(self):
        # a 1 ns positive lobe then a 2 ns negative one: the negative polarity fires sooner
        wavelet = pulse_wavelet(1e-9, 2e-9)
        for sign in (1, -1):
            worst, rising, falling = model.minimum_detectable_amplitude(chain(), sign * wavelet)
            self.assertAlmostEqual(worst, 0.015, delta=0.0002)
            self.assertAlmostEqual(min(rising, falling), 0.0125, delta=0.0002)

    def test_decision_margin(self):
        # a 1 ns lobe at 25 mV: (25 - 10) mV ns over 5 mV ns; the falling wavelet gives nothing
        rising, falling = model.decision_margin(0.025, chain(), pulse_wavelet(1e-9))
        self.assertAlmostEqual(rising, 3.0, delta=0.01)
        self.assertEqual(falling, 0.0)

    def test_decision_from_steps_in_both_orders(self):
        flux, delay, tau1 = 2e-12, 0.3e-9, 0.2e-9
        overdrives = [0.004, 0.016]
        times = [delay + tau1 + flux / o for o in overdrives]
        for order in (slice(None), slice(None, None, -1)):
            got_flux, got_delay = model.decision_from_steps(overdrives[order], times[order], tau1)
            self.assertAlmostEqual(got_flux, flux, delta=1e-16)
            self.assertAlmostEqual(got_delay, delay, delta=1e-13)

    def test_decision_refuses_swapped_times(self):
        with self.assertRaisesRegex(model.ModelError, "fall"):
            model.decision_from_steps([0.004, 0.016], [0.6e-9, 1.0e-9], 0.2e-9)


class Sequencer(unittest.TestCase):

    def test_listening(self):
        self.assertAlmostEqual(model.listening_after_wake(0.0), 160e-9, delta=1e-15)
        self.assertAlmostEqual(model.listening_after_wake(0.5e-9), 179.5e-9, delta=1e-15)

    def test_first_bit(self):
        worst = max(model.first_bit_latency(phase * 1e-9) for phase in range(20))
        self.assertAlmostEqual(worst, 190e-9, delta=1e-15)
        self.assertAlmostEqual(model.first_bit_latency(0.0, gate_delay_s=40e-9), 240e-9, delta=1e-15)


class ShortPacket(unittest.TestCase):

    def judge(self, name):
        return decoded(read_waves(CASES / f"short_packet_{name}.dat"), 0.9)

    def test_decoded(self):
        self.assertTrue(self.judge("decoded")["decoded"])

    def test_missed_edge(self):
        result = self.judge("missed")
        self.assertFalse(result["decoded"])
        self.assertEqual(result["missed"], 1)

    def test_spurious_edge(self):
        result = self.judge("spurious")
        self.assertFalse(result["decoded"])
        self.assertEqual(result["spurious"], 1)

    def test_inverted_data(self):
        result = self.judge("inverted")
        self.assertFalse(result["decoded"])
        self.assertEqual(result["wrong"], 6)

    def test_garbled(self):
        with self.assertRaisesRegex(MeasureError, "not a number"):
            self.judge("garbled")

    def test_missing_column(self):
        with self.assertRaisesRegex(MeasureError, "no column rx_data"):
            self.judge("no_rx_data")

    def test_missing_file(self):
        with self.assertRaisesRegex(MeasureError, "no waveform file"):
            self.judge("no_such_case")


class BenchLog(unittest.TestCase):
    log = "skew_v = 0.0218\ndecision_s = 0.004 1.07E-09\ndecision_s = 0.016 6.5E-10\n"

    def test_echoed(self):
        self.assertEqual(model_bench.echoed(self.log, "decision_s", 2),
                         [[0.004, 1.07e-9], [0.016, 6.5e-10]])

    def test_missing_line(self):
        with self.assertRaisesRegex(model_bench.BenchError, "no line 'tau1_s"):
            model_bench.echoed(self.log, "tau1_s", 1)

    def test_garbled_line(self):
        with self.assertRaisesRegex(model_bench.BenchError, "not 1 numbers"):
            model_bench.echoed("skew_v = 0.02x\n", "skew_v", 1)


class LogCheck(unittest.TestCase):
    stepping = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                "Note: Starting true gmin stepping\n")

    def test_clean_log(self):
        self.assertIsNone(model_bench.log_problem("trip_v = 0.0316\n"))

    def test_stepping_that_recovers(self):
        log = self.stepping + "Note: True gmin stepping completed\ntrip_v = 0.0316\n"
        self.assertIsNone(model_bench.log_problem(log))

    def test_stepping_that_does_not_recover(self):
        log = self.stepping + "Warning: True gmin stepping failed\n"
        self.assertEqual(model_bench.log_problem(log), "Warning: Dynamic gmin stepping failed")

    def test_failed_measure(self):
        log = "Note: True gmin stepping completed\nmeasure 'trip' failed\n"
        self.assertEqual(model_bench.log_problem(log), "measure 'trip' failed")

    def test_iterations_only_when_not_stopped(self):
        log = "doAnalyses: TRAN:  Timestep too small; too many iterations\n"
        self.assertIsNone(model_bench.log_problem(log, stopped=True))
        self.assertIsNotNone(model_bench.log_problem(log))


class HoldTrace(unittest.TestCase):
    # the cases rise by 10 mV/us from the burst's start at 1 us

    def test_slot_means_of_a_ramp(self):
        times, means = model_bench.slot_means(CASES / "hold_ramp.dat")
        self.assertEqual(len(times), 36)
        self.assertAlmostEqual(times[0], 0.05e-6, delta=1e-12)
        for time, mean in zip(times, means):
            self.assertAlmostEqual(mean, time * 1e4, delta=0.03e-3)

    def test_crossing_of_a_ramp(self):
        times, means = model_bench.slot_means(CASES / "hold_ramp.dat")
        self.assertAlmostEqual(model_bench.crossing_time(times, means, 0.02), 2.0e-6, delta=0.01e-6)

    def test_never_crossing(self):
        times, means = model_bench.slot_means(CASES / "hold_ramp.dat")
        with self.assertRaisesRegex(model_bench.BenchError, "never reached"):
            model_bench.crossing_time(times, means, 0.05)

    def test_short_trace(self):
        with self.assertRaisesRegex(model_bench.BenchError, "before the burst does"):
            model_bench.slot_means(CASES / "hold_short.dat")

    def test_garbled_trace(self):
        with self.assertRaisesRegex(model_bench.BenchError, "cannot read"):
            model_bench.slot_means(CASES / "hold_garbled.dat")

    def test_missing_trace(self):
        with self.assertRaisesRegex(model_bench.BenchError, "cannot read"):
            model_bench.slot_means(CASES / "hold_none.dat")


class CollectSweeps(unittest.TestCase):

    def collect(self, runs, corners):
        output = Path(tempfile.mkdtemp())
        failed = collect_sweeps.collect(CASES / runs, corners, output, "abc1234")
        return failed, output

    def test_good_and_failed_corner(self):
        failed, output = self.collect("sweeps", ["tt", "ss_cold"])
        self.assertEqual(failed, {"ss_cold": "level_shifter: wake never rose on the ramp"})
        lines = (output / "wake_time.csv").read_text().splitlines()
        self.assertEqual(lines[0], "# generated by make sweeps (model/model_sweeps.py, "
                                   "model/collect_sweeps.py) at commit abc1234")
        rows = list(csv.reader(lines[1:]))
        self.assertEqual(rows[0], ["corner", "status", "burst_mv", "hold_settled_mv", "wake_time_us"])
        self.assertEqual(rows[1], ["tt", "ok", "150", "16.30", "none"])
        self.assertEqual(rows[2], ["tt", "ok", "250", "66.10", "1.950"])
        self.assertEqual(rows[3][:2], ["ss_cold", "failed: level_shifter: wake never rose on the ramp"])
        self.assertEqual(len(rows), 4)

    def test_garbled_row(self):
        with self.assertRaisesRegex(collect_sweeps.CollectError, "not 4 fields"):
            self.collect("sweeps_garbled", ["tt"])

    def test_missing_corner(self):
        with self.assertRaisesRegex(collect_sweeps.CollectError, "no run folder"):
            self.collect("sweeps", ["ff_hot"])


if __name__ == "__main__":
    unittest.main()
