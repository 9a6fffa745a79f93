"""Tests of the osc bench's conduction measurement and calibration search (benches/osc_post.py)."""
import math
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import osc_deck  # noqa: E402
import osc_post  # noqa: E402

CASES = os.path.join(os.path.dirname(HERE), "tests", "cases")


class Conduction(unittest.TestCase):
    def test_cosine_known_angle(self):
        # vgs = m + A cos(wt) above vth for 2 acos((vth - m) / A) of the cycle
        T, m, A, vth = 125e-12, 0.40, 0.50, 0.45
        t = np.linspace(0, 3 * T, 30001)
        vgs = m + A * np.cos(2 * np.pi * t / T)
        want = 2 * math.degrees(math.acos((vth - m) / A))
        got = osc_post.conduction_deg(t, vgs, np.full_like(t, vth), T, 2 * T)
        self.assertAlmostEqual(got, want, delta=0.05)

    def test_triangle_exact(self):
        # a triangle is linear between its samples: above 0.4 for 0.2 of the cycle -> 72 deg
        t = np.array([0.0, 0.5, 1.0, 1.5, 2.0])
        vgs = np.array([0.0, 0.5, 0.0, 0.5, 0.0])
        self.assertAlmostEqual(osc_post.conduction_deg(t, vgs, np.full(5, 0.4), 0.0, 1.0), 72.0)
        self.assertAlmostEqual(osc_post.conduction_deg(t, vgs, np.full(5, 0.6), 0.0, 1.0), 0.0)
        self.assertAlmostEqual(osc_post.conduction_deg(t, vgs, np.full(5, -0.1), 0.0, 1.0), 360.0)

    def test_threshold_is_the_devices_own(self):
        # a threshold that moves with the cycle (back bias): only vgs - vth counts
        t = np.linspace(0, 1, 1001)
        vgs = 0.5 + 0.0 * t
        vth = np.where(t < 0.25, 0.4, 0.6)
        self.assertAlmostEqual(osc_post.conduction_deg(t, vgs, vth, 0.0, 1.0), 90.0, delta=0.5)

    def test_interval_outside_data_fails(self):
        t = np.linspace(0, 1, 11)
        with self.assertRaises(ValueError):
            osc_post.conduction_deg(t, t, 0 * t, 0.5, 1.5)
        with self.assertRaises(ValueError):
            osc_post.conduction_deg(t, t, 0 * t, 0.6, 0.6)


class Worst(unittest.TestCase):
    def test_worst_in_either_order(self):
        a = {"b00f0000": (150.0, 171.0), "b08f0000": (169.0, 120.0)}
        b = {"b08f0000": (120.0, 169.0), "b00f0000": (171.0, 150.0)}
        self.assertEqual(osc_post.worst_conduction(a), (171.0, "b00f0000", 2))
        self.assertEqual(osc_post.worst_conduction(b), (171.0, "b00f0000", 1))
        c = {"x": (10.0, 20.0), "y": (30.0, 5.0)}
        self.assertEqual(osc_post.worst_conduction(c)[0], 30.0)
        self.assertEqual(osc_post.worst_conduction(dict(reversed(list(c.items()))))[0], 30.0)

    def test_empty_or_nan_fails(self):
        with self.assertRaises(ValueError):
            osc_post.worst_conduction({})
        with self.assertRaises(ValueError):
            osc_post.worst_conduction({"x": (10.0, float("nan"))})


class PairData(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(ValueError):
            osc_post.read_pair(os.path.join(CASES, "no_such_run", "osc_pair.dat"))
        self.assertIsInstance(osc_post.conduction(os.path.join(CASES, "no_such_run")), str)

    def test_garbled_number_fails(self):
        with self.assertRaises(ValueError):
            osc_post.read_pair(os.path.join(CASES, "osc_pair_garbled", "osc_pair.dat"))
        self.assertIsInstance(osc_post.conduction(os.path.join(CASES, "osc_pair_garbled")), str)

    def test_short_line_fails(self):
        with self.assertRaises(ValueError):
            osc_post.read_pair(os.path.join(CASES, "osc_pair_short", "osc_pair.dat"))


class Periods(unittest.TestCase):
    def test_periods_of_a_sine(self):
        # 7.8 GHz with an offset, sampled at 2.5 ps from a phase that puts a crossing just
        # after the window opens: both groups read the one frequency
        f, h = 7.8e9, 2.5e-12
        t = np.arange(0, 2e-9, h)
        vd = 0.03 + 0.8 * np.sin(2 * np.pi * f * (t - 0.2001e-9))
        pa, pb, end = osc_post.window_periods(t, vd, 0.2e-9)
        self.assertAlmostEqual(osc_post.NA / pa / 1e6, f / 1e6, delta=0.05)
        self.assertAlmostEqual(osc_post.NB / pb / 1e6, f / 1e6, delta=0.05)
        self.assertLess(end, 0.2e-9 + (osc_post.NA + osc_post.NB + 0.6) / f)
        self.assertIsNone(osc_post.window_periods(t, vd, 1.8e-9))


class Search(unittest.TestCase):
    def test_binary_search(self):
        # every read low: 8, 12, 14, 15 -> 15; every read high: 8, 4, 2, 1 -> 0
        self.assertEqual(osc_post.search([(0, False)] * 4), ([8, 12, 14, 15], 15))
        self.assertEqual(osc_post.search([(0, True)] * 4), ([8, 4, 2, 1], 0))
        # threshold between 9 and 10: 8 low, 12 high, 10 high, 9 low -> 9
        self.assertEqual(osc_post.search([(8, False), (12, True), (10, True), (9, False)]),
                         ([8, 12, 10, 9], 9))
        # the last trial high falls back to the last code kept
        self.assertEqual(osc_post.search([(8, True), (4, False), (6, False), (7, True)]),
                         ([8, 4, 6, 7], 6))


class Reads(unittest.TestCase):
    def test_unsettled_read(self):
        # high read on a margin still falling toward the trip: unsettled; settled or far: not
        self.assertTrue(osc_post.read_unsettled(True, 4.0, 7.0))
        self.assertFalse(osc_post.read_unsettled(True, 4.0, 4.5))
        self.assertFalse(osc_post.read_unsettled(True, 40.0, 50.0))
        # moving away from the other decision is no hazard
        self.assertFalse(osc_post.read_unsettled(True, 4.0, 1.0))
        self.assertTrue(osc_post.read_unsettled(False, -4.0, -7.0))
        self.assertFalse(osc_post.read_unsettled(False, -4.0, -1.0))


class Schedule(unittest.TestCase):
    def setUp(self):
        self.tl, self.cal, self.sets, self.t_loop, self.t_end = osc_deck.timeline()

    def test_every_band_both_ends(self):
        names = [w[0] for w in self.tl]
        for b in range(16):
            for c in (0, 1023):
                self.assertEqual(names.count(osc_deck.win(b, c)), 1)

    def test_own_codes(self):
        # bands 0, 8 and 15 run at their own codes, every other band window at band 8's
        for name, st, _, _, code in self.tl:
            if name.startswith("b"):
                self.assertEqual(code, st[0] if st[0] in (0, 8, 15) else 8, name)

    def test_searches_as_the_logic(self):
        self.assertEqual(sorted(self.cal), [0, 8, 15])
        for band, (tc, reads) in self.cal.items():
            self.assertEqual(len(reads), osc_deck.TRIALS)
            self.assertGreaterEqual(reads[0] - tc, osc_deck.T_TRIAL)
            first = next(w for w in self.tl if w[2] >= reads[-1])
            self.assertEqual(first[1], osc_deck.RECAL.get(band, osc_deck.CAL_STATE))
            self.assertGreaterEqual(first[3] - reads[-1], osc_deck.T_CODE)

    def test_loop_windows_last(self):
        knames = osc_deck.LOOP_ONLY
        for name, _, tc, tw, code in self.tl:
            self.assertEqual(name in knames, tc >= self.t_loop, name)
            if name in knames and name.startswith("k"):
                self.assertEqual(code, 8)

    def test_windows_do_not_overlap(self):
        for a, b in zip(self.tl, self.tl[1:]):
            self.assertLessEqual(a[3] + osc_deck.W, b[2] + 1e-9)


if __name__ == "__main__":
    unittest.main()
