"""The loop in time, one reference cycle a step, around the real logic (rtl/files.f).

State at reference edge k: e = t_div - t_ref (s) seen by both detectors, v = vp - vref (V).

  bang-bang:   bb = 1 (reference first: raise f) when e > bb_offset (+ arbiter noise, if given).
  PFD + pump:  up is on for max(e, 0) + t_rst, down for max(-e, 0) + t_rst (tri-state PFD, both on
               for the reset pulse); the net charge Q = Iup(vp) t_up - Idn(vp) t_dn lands on vp:
               v <- v + Q / C  (pulse << R C, so it lands at the edge), then v decays to vref
               through R:  v(t) = v e^{-t / RC}.  hold: v = 0.  cp_en = 0: no charge.
               Where the blocks carry the charge measured against e at the filter's rest (q_e,
               on the IP's divided path: edge mismatch, the pulses' own widths and the
               switches' injection), Q is that table, moved by the currents' change with vp:
               Q = q_e(e) + (Iup(vp) - Iup(vref)) t_up - (Idn(vp) - Idn(vref)) t_dn,
               straight beyond the table's ends with the currents at vref.
  fine DAC:    its output RC (tau_dac) smooths the code: k(t) = code + (k0 - code) e^{-t / tau_dac}.
  oscillator:  f(t) = table(band, k(t), vref + v(t), ptrim) + f_offset (+ a measured open-loop
               drift from the first cycle on, when the blocks carry one); the divided period is N
               oscillator cycles: e <- e + N / <f> - Tref, <f> the mean of f over the period
               (Gauss-Legendre over v's decay).
  logic:       clk_dig = ref / 2; in each clk_dig cycle the codes are those set at its rising edge,
               bb0 is the decision of its first reference edge, bb1 of its second; the logic samples
               both at the next rising edge (model/logic_tb.py drives the RTL under cocotb).

The divider's latency is a constant part of e (the static alignment), so it enters only as the phase
at which the first divided edge arrives after wake.
"""
from dataclasses import dataclass, field, fields
import pickle
from pathlib import Path

import numpy as np

from model.blocks import Blocks

ROOT = Path(__file__).resolve().parents[1]
_GL_X, _GL_W = np.polynomial.legendre.leggauss(8)


class PhaseLoop:
    def __init__(self, blocks, fref, f_offset=0.0, e0=0.0, v0=0.0, sigma_arb=0.0, seed=1):
        self.b, self.tref, self.f_offset = blocks, 1.0 / fref, f_offset
        self.e, self.v = e0, v0
        self.sigma_arb = sigma_arb
        self.k = None        # the fine DAC's output, in codes (set at the first cycle)
        self.t = 0.0         # time of the present edge from the first cycle
        self.rng = np.random.default_rng(seed)

    def decide(self):
        noise = self.rng.normal(0.0, self.sigma_arb) if self.sigma_arb else 0.0
        return int(self.e + noise > self.b.bb_offset)

    def _dac(self, fine, t):
        if self.b.tau_dac <= 0:
            return np.full_like(t, float(fine))
        return fine + (self.k - fine) * np.exp(-t / self.b.tau_dac)

    def mean_f(self, band, fine, ptrim):
        """Mean oscillator frequency over one reference period as v and the DAC move."""
        t = 0.5 * self.tref * (_GL_X + 1)
        v = self.v * np.exp(-t / self.b.tau_f)
        f = self.b.f(band, self._dac(fine, t), self.b.vref + v, ptrim)
        track = getattr(self.b, "f_track", None)
        if track is not None:
            f = f + track(self.t + t)
        return float(np.dot(_GL_W, f)) / 2 + self.f_offset

    def charge(self, e):
        """The pump's net charge for phase error e (s) at the present vp."""
        b = self.b
        i_up, i_dn = b.icp(b.vref + self.v)
        t_up, t_dn = max(e, 0.0) + b.t_rst, max(-e, 0.0) + b.t_rst
        if not len(b.q_e):
            return i_up * t_up - i_dn * t_dn
        u0, d0 = b.icp(b.vref)
        es, qs = b.q_e[:, 0], b.q_e[:, 1]
        if e > es[-1]:
            q = qs[-1] + u0 * (e - es[-1])
        elif e < es[0]:
            q = qs[0] + d0 * (e - es[0])
        else:
            q = float(np.interp(e, es, qs))
        return q + (i_up - u0) * t_up - (i_dn - d0) * t_dn

    def cycle(self, band, fine, ptrim, hold, cp_en):
        """One reference cycle from the present edge: returns the bang-bang decision of this edge."""
        b = self.b
        if self.k is None:
            self.k = float(fine)
        bb = self.decide()
        if hold:
            self.v = 0.0
        elif cp_en:
            e = float(np.clip(self.e, -self.tref + b.t_rst, self.tref - b.t_rst))
            self.v = float(np.clip(self.v + self.charge(e) / b.c_f, -b.vref, b.vdd - b.vref))
        f_mean = self.mean_f(band, fine, ptrim)
        self.e += b.n_div / f_mean - self.tref
        self.v *= np.exp(-self.tref / b.tau_f)
        self.k = float(self._dac(fine, np.array([self.tref]))[0])
        self.t += self.tref
        return bb


@dataclass
class MeasuredOsc(Blocks):
    """The fitted blocks with the oscillator replaced by one measured about an operating point:
    f = f_c + a1 dk + a2 dk^2 + kvp_c (vp - vref - vp_c) + drift(t), dk = fine - fine_c (band and
    ptrim fixed), so the loops compare with the gains the transistors have there; drift(t) is the
    open-loop frequency's measured course from the first closed edge (t = 0), held at its last
    value past the table."""
    f_c: float = 0.0
    fine_c: float = 0.0
    a1: float = 0.0           # Hz a code
    a2: float = 0.0           # Hz a code^2
    kvp_c: float = 0.0        # Hz/V, small-signal
    vp_c: float = 0.0         # vp - vref at the operating point, V
    drift_t: np.ndarray = field(default_factory=lambda: np.zeros(0))     # s from the first edge
    drift_f: np.ndarray = field(default_factory=lambda: np.zeros(0))     # Hz

    def f_track(self, t):
        if not len(self.drift_t):
            return np.zeros_like(np.asarray(t, dtype=float))
        return np.interp(t, self.drift_t, self.drift_f)

    @classmethod
    def about(cls, blocks, **kw):
        return cls(**{f.name: getattr(blocks, f.name) for f in fields(Blocks)}, **kw)

    def f(self, band, fine, vp, ptrim):
        dk = np.asarray(fine, dtype=float) - self.fine_c
        return (self.f_c + self.a1 * dk + self.a2 * dk * dk
                + self.kvp_c * (np.asarray(vp) - self.vref - self.vp_c))


def preset_acc(fine_real):
    """20-bit fine.fraction word for a real fine code, clamped to 0 .. 1023.999."""
    return int(np.clip(round(fine_real * 1024), 0, (1 << 20) - 1))


def run_logic(blocks, jobs, workdir, rtl=None, params=None):
    """Run each job through the PhaseLoop around the logic (rtl/files.f) on Icarus (cocotb); returns, per job,
    a dict of per-reference-cycle lists: e_ps, v, fine, gear (from the closing edge on).

    A job: name, fref, band, ptrim, acc (20-bit word), f_offset (Hz), e0 (s), v0 (V),
    open_cycles (clk_dig cycles with loop_en = 0 after the preset), cycles (clk_dig cycles closed),
    sigma_arb (s, 0 for a noiseless run), seed."""
    from .runner import cocotb_run
    rtl = Path(rtl or ROOT / "rtl" / "files.f")
    if not rtl.exists():
        raise FileNotFoundError(f"the logic {rtl} is missing: the model runs the real RTL only")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    with open(workdir / "jobs.pkl", "wb") as fh:
        pickle.dump((blocks, jobs), fh)
    results = workdir / "results.json"
    env = {"WINKLOCK_JOBS": str(workdir / "jobs.pkl"), "WINKLOCK_RESULTS": str(results)}
    return cocotb_run([rtl], "pll_ctrl", "model.logic_tb", workdir, env, results, params=params,
                      timescale=("1ns", "1ps"))


def settle_time(e_ps, tref, within_ps, t0=0.0):
    """Time (s, from t0 at the first listed edge) after which |e| stays within `within_ps`; None if
    it never does by the end of the run, or if the run's last 32 edges are not all within."""
    bad = np.nonzero(np.abs(np.asarray(e_ps)) > within_ps)[0]
    if len(e_ps) < 32 or (len(bad) and bad[-1] >= len(e_ps) - 32):
        return None
    return t0 + ((bad[-1] + 1) if len(bad) else 0) * tref


def step_response(blocks, state, cycles=150, workdir=None, rtl=None):
    """The model's phase-step response from the transistor deck's measured state (for `loop`).

    state: band, ptrim, fine (code), frac (0..1023, the fraction word), vp (V), fref (Hz),
           preset_err_hz (measured f minus N fref at those codes and vp), e0_ps (e.g. +30);
           optionally bb_pre (the arbiter's pair that the logic samples as it closes) and
           e_lead_ps (e at the closing edge, the pump still off, when the first closed edge is
           the second of its clk_dig cycle).
    The table's frequency at the state is moved onto the measured one (f_offset), so both loops
    start from the same frequency error and the comparison is on the loops' responses (DR-14).
    Returns the phase error (ps) at each reference edge from the closing edge on."""
    fref = state["fref"]
    f_table = float(blocks.f(state["band"], state["fine"] + state["frac"] / 1024.0, state["vp"],
                             state["ptrim"]))
    f_offset = blocks.n_div * fref + state["preset_err_hz"] - f_table
    job = dict(name="step", fref=fref, band=state["band"], ptrim=state["ptrim"],
               acc=(int(state["fine"]) << 10) | int(state["frac"]), f_offset=f_offset,
               e0=state["e0_ps"] * 1e-12, v0=state["vp"] - blocks.vref, open_cycles=2,
               cycles=int(np.ceil((cycles + 1) / 2)), sigma_arb=0.0, seed=1,
               bb_pre=int(state.get("bb_pre", 0)))
    if state.get("e_lead_ps") is not None:
        job["lead_e"] = state["e_lead_ps"] * 1e-12
    res = run_logic(blocks, [job], workdir or Path("/tmp") / "winklock_step", rtl=rtl)
    return res["step"]["e_ps"][:cycles]
