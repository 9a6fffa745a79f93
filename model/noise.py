"""Integrated random jitter, 10 kHz to 100 MHz: an ESTIMATE from device noise and sensitivities.

ngspice's devices are silent in transient, so nothing here comes from a noisy time run. Each term says
where it comes from; a term marked "budget" is not simulated yet and carries the architecture's
budget figure (wink-lock architecture, "Loop budget", random jitter).

Output phase noise, one-sided S_phi (rad^2/Hz), at f0 = N fref; jitter sigma_t = sqrt(int S_phi) / (2 pi f0).

  oscillator   Leeson's tank-limited form with the simulated tank loss Rp (coil .ac) and the simulated
               swing: S_phi = 2 * (2 F k T / Ps) * (f0 / (2 Q f))^2 * (1 + f3 / f), Ps = (Vpp/2)^2 / (2 Rp).
               F (the core's excess noise) and f3 (its flicker corner) are BUDGET figures until the ISF
               deck runs: F = 2, f3 = 200 kHz.  Shaped by |1 - H|^2.
  pump+R+vref  vp's noise from .noise on the pump and filter (bias points: pump off; up and dn both
               on). The pump's own part, as a current i = (S_on - S_off) / |Z|^2, flows into vp only
               during the PFD's reset pulse in lock (duty d = t_rst / Tref): its white floor (the
               10-100 MHz median) averages to d S, its slow (flicker) rest to d^2 S. Through Kvp:
               S_phi = Kvp^2 S_vp / f^2. Shaped by |1 - H|^2.
  sigma-delta  first-order sigma-delta on the fine code at clk_dig = fref/2, from its equation:
               S_f = 2 (LSB^2 / 12) / fs * (2 sin(pi f / fs))^2, S_phi = S_f / f^2. Shaped by |1 - H|^2.
  divider, ref_in, detectors   BUDGET 100 fs rms (not simulated).
  regulator through df/dvg     BUDGET 50 fs rms (not simulated).
"""
import numpy as np
from . import linear

K_B = 1.380649e-23
F_EXCESS = 2.0        # budget: the class-C core's noise factor (no ISF run yet)
F_FLICKER3 = 200e3    # budget: 1/f^3 corner (no ISF run yet)
BUDGET_FS = {"divider+ref_in+detectors": 100.0, "regulator": 50.0}
ARBITER_FS = 100.0    # budget: the arbiter's own input-referred noise (no .noise run on bbpd yet)
F_LO, F_HI = 10e3, 100e6


def _integrate_fs(s_phi, f, f0):
    band = (f >= F_LO) & (f <= F_HI)
    var = np.trapezoid(s_phi[band], f[band])
    return np.sqrt(var) / (2 * np.pi * f0) * 1e15


def phase_noise_by_source(blocks, band, ptrim, fref, sigma, temp_c, f=linear.F_GRID, fine=None):
    """One-sided S_phi at the output for each simulated or equation-based source, rad^2/Hz."""
    f0 = blocks.n_div * fref
    L = linear.loop_gain(blocks, band, ptrim, fref, sigma, f=f, fine=fine)
    hp = np.abs(1 / (1 + L)) ** 2
    kvp = blocks.kvp(band, ptrim)
    t_k = temp_c + 273.15
    ps = (blocks.swing_vpp / 2) ** 2 / (2 * blocks.rp_tank)
    s_osc = 2 * (2 * F_EXCESS * K_B * t_k / ps) * (f0 / (2 * blocks.q_tank * f)) ** 2 \
        * (1 + F_FLICKER3 / f)
    out = {"oscillator": s_osc * hp}
    if blocks.f_noise.size:
        d = blocks.t_rst * fref
        z2 = blocks.r_f ** 2 / (1 + (2 * np.pi * f * blocks.r_f * blocks.c_f) ** 2)
        s_off = np.interp(f, blocks.f_noise, blocks.svp_off)
        s_i = np.clip(np.interp(f, blocks.f_noise, blocks.svp_on) - s_off, 0, None) / z2
        white = np.median(s_i[(f >= 10e6) & (f <= 100e6)])
        s_i_gated = d * np.minimum(s_i, white) + d ** 2 * np.clip(s_i - white, 0, None)
        s_vp = s_off + s_i_gated * z2
        out["pump+R+vref"] = kvp ** 2 * s_vp / f ** 2 * hp
    fs = fref / 2
    lsb = max(blocks.fine_lsb(band, fine), 0.0)
    s_f = 2 * (lsb ** 2 / 12) / fs * (2 * np.sin(np.pi * np.minimum(f, fs / 2) / fs)) ** 2
    out["sigma-delta"] = s_f / f ** 2 * hp
    return out


def jitter(blocks, band, ptrim, fref, sigma, temp_c, fine=None):
    """(total fs, {source: fs}) of the IP alone, reference noiseless."""
    f0 = blocks.n_div * fref
    terms = {k: _integrate_fs(v, linear.F_GRID, f0)
             for k, v in phase_noise_by_source(blocks, band, ptrim, fref, sigma, temp_c,
                                                     fine=fine).items()}
    terms.update(BUDGET_FS)
    return float(np.sqrt(sum(v ** 2 for v in terms.values()))), terms


def arbiter_sigma(blocks, band, ptrim, fref, temp_c, iters=8, fine=None):
    """The arbiter-input jitter that sets the describing gain: the loop's own output jitter plus the
    arbiter's budget noise, found as a fixed point (the gain moves the jitter that sets the gain)."""
    sigma = 0.2e-12
    for _ in range(iters):
        total, _ = jitter(blocks, band, ptrim, fref, sigma, temp_c, fine)
        sigma = np.hypot(total, ARBITER_FS) * 1e-15
    return sigma
