"""The model's own unit test, on the first-cut numbers (no simulation): python3 -m model.test_model
or python3 -m unittest model.test_model.

Checks the equations against hand figures of the wink-lock architecture ("Loop budget"):
omega_c / 2 pi = Kvp Icp R / (2 pi N) = 3.22 MHz and a -3 dB point near 1.3 of it; the proportional
path's static phase for a held offset, 6 ps per MHz; the real logic (rtl/files.f, cocotb on
Icarus) settling a +30 ps step and a 500 ppm wake inside the row.
"""
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

from . import blocks, fit, linear, loop, noise, wake

FAILS = []


def check(name, ok, detail):
    print(f"{'pass' if ok else 'FAIL'}  {name}: {detail}")
    if not ok:
        FAILS.append(name)


def main():
    b = blocks.first_cut()
    kvp = b.kvp(8, 3.5)
    wc = kvp * 300e-6 * 8e3 / 32 / (2 * np.pi)
    check("crossover", abs(wc - 3.22e6) < 0.05e6, f"{wc / 1e6:.2f} MHz")
    sig = noise.arbiter_sigma(b, 8, 3, 250e6, 27)
    bw, pk = linear.bw_peaking(linear.loop_gain(b, 8, 3, 250e6, sig))
    check("bandwidth near 1.3 wc", 1.1 < bw / wc < 1.45, f"bw {bw / 1e6:.2f} MHz, {bw / wc:.2f} wc")
    check("peaking", pk < 1.0, f"{pk:.2f} dB at sigma {sig * 1e15:.0f} fs")
    rj, terms = noise.jitter(b, 8, 3, 250e6, sig, 27)
    check("jitter estimate", 50 < rj < 400, f"{rj:.0f} fs: {terms}")
    # a latch's edge entry (its ISF's white variance an edge): white timing PSD 2 sigma^2 / fref
    lat = dict(group="divider", var_w=(50e-15) ** 2, f=np.array([1e3, 1e10]), s_t=np.zeros(2))
    s_t = noise.edge_timing(blocks.with_(b, edges={"latch": lat}), "divider", 250e6,
                            np.array([1e6]))[0]
    check("latch edge term", abs(s_t / (2 * (50e-15) ** 2 / 250e6) - 1) < 1e-9
          and abs(noise.stage_rms(lat) - 50e-15) < 1e-20,
          f"{s_t:.3e} s^2/Hz, {noise.stage_rms(lat) * 1e15:.1f} fs an edge")
    # the proportional path alone holding 1 MHz: e = df Tref / (Kvp Icp R)
    pl = loop.PhaseLoop(b, 250e6, f_offset=1e6)
    for _ in range(400):
        pl.cycle(8, 512, 3, 0, 1)
    hand = 1e6 * 4e-9 / (b.kvp(8, 3) * 300e-6 * 8e3) * 1e12
    check("static phase per MHz", abs(-pl.e * 1e12 - hand) < 0.3, f"{-pl.e * 1e12:.2f} ps, hand {hand:.2f} ps")
    with tempfile.TemporaryDirectory() as tmp:
        st = dict(band=8, ptrim=3, fine=512, frac=0, vp=0.6, fref=250e6, preset_err_hz=0.0,
                  e0_ps=30.0)
        e = loop.step_response(b, st, cycles=300, workdir=tmp)
        check("step settles", max(abs(x) for x in e[-32:]) < 5, f"last 32 within "
              f"{max(abs(x) for x in e[-32:]):.2f} ps, e[0..4] {np.round(e[:5], 1)}")
        table = linear.ptrim_table(b, 250e6, sig)
        jobs = wake.cases(b, [238.125e6, 250e6], table, 30e-9, sig)
        res = loop.run_logic(b, jobs, tmp)
        times = wake.wake_times(jobs, res)
        worst = max(1e9 if t is None else t for t in times.values())
        check("wake", worst < 1000, f"worst {worst:.0f} ns over {len(jobs)} cases")
    print(f"{len(FAILS)} failed")
    return list(FAILS)


class FirstCut(unittest.TestCase):
    def test_hand_figures(self):
        self.assertEqual(main(), [])


class SupplyLine(unittest.TestCase):
    """The pushing runs' supply: one line of osc_f.sp set, or the fit stops."""
    CIRC = ["Vdd vdd 0 {vdd}", "Xosc tp tn vg osc"]

    def test_one_line(self):
        with mock.patch.object(fit, "circuit_lines", return_value=list(self.CIRC)):
            self.assertEqual(fit.supply_lines(1.14)[0], "Vdd vdd 0 1.14")

    def test_none_or_two(self):
        for circ in (self.CIRC[1:], self.CIRC + ["vdd vdd 0 1.2"]):
            with mock.patch.object(fit, "circuit_lines", return_value=circ):
                self.assertRaises(fit.FitError, fit.supply_lines, 1.26)


class Saved(unittest.TestCase):
    def test_vectors(self):
        self.assertEqual(fit.saved(["v(tp)-v(tn) v(vg)", "i(vct) v(tp)"]),
                         ".save v(tp) v(tn) v(vg) i(vct)\n")


class ColdWait(unittest.TestCase):
    """Cold start from bias off: the fast start's wait counted once."""
    def test_rtl_without_wait(self):
        t = wake.cold_lock_time(5.72e-6, 2 * wake.T_CLK_DIG)
        self.assertAlmostEqual(t, 5.72e-6 + 3.0e-6 - 16e-9, delta=1e-12)

    def test_rtl_with_wait(self):
        t_en = (wake.T_FST_CYCLES + 1) * wake.T_CLK_DIG
        self.assertEqual(wake.cold_lock_time(8.8e-6, t_en), 8.8e-6)


class PfdTerm(unittest.TestCase):
    """A white PFD edge entry replaces the budget, through the proportional path."""
    def test_simulated_replaces_budget(self):
        b = blocks.first_cut()
        f = np.logspace(3, 11, 400)
        slew = 10e9
        st = dict(group="pfd", f=f, s_v=np.full_like(f, 1e-16), slew=slew)
        lat = dict(group="divider", var_w=(50e-15) ** 2, f=np.array([1e3, 1e10]), s_t=np.zeros(2))
        bb = blocks.with_(b, edges={"p": st, "latch": lat})
        self.assertEqual(noise.budget_terms(blocks.with_(b, edges={"latch": lat})), {"pfd": 100.0})
        self.assertEqual(noise.budget_terms(bb), {})
        sig = noise.arbiter_sigma(bb, 8, 3, 250e6, 27)
        _, terms = noise.jitter(bb, 8, 3, 250e6, sig, 27)
        self.assertIn("pfd", terms)
        # below fref / 2: the stage's own PSD over its slew plus the rest aliased there
        s_t = noise.edge_timing(bb, "pfd", 250e6, np.array([1e6]))[0]
        hi = f >= 125e6
        hand = (1e-16 + 2 * np.trapezoid(np.full(hi.sum(), 1e-16), f[hi]) / 250e6) / slew ** 2
        self.assertAlmostEqual(s_t / hand, 1.0, places=9)
        icp = 0.5 * sum(bb.icp(bb.vref))
        s_i = noise.pump_current_psd(bb, 250e6, np.array([1e6]))[0]
        self.assertAlmostEqual(s_i / ((icp * 250e6) ** 2 * s_t), 1.0, places=9)


if __name__ == "__main__":
    sys.exit(1 if main() else 0)
