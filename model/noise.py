"""Integrated random jitter, 10 kHz to 100 MHz: an ESTIMATE from device noise and sensitivities.

ngspice's devices are silent in transient, so nothing here comes from a noisy time run. Each term says
where it comes from; a term marked "budget" is not simulated yet and carries the architecture's
budget figure (wink-lock architecture, "Loop budget", random jitter).

Output phase noise, one-sided S_phi (rad^2/Hz), at f0 = N fref; jitter sigma_t = sqrt(int S_phi) / (2 pi f0).

  oscillator   from its own sensitivities (model/fit.py), in two parts.
               White: the impulse sensitivity h(x) of the tank nodes (rad/C, charge kicks in one
               transient of osc_isf.sp) and, at 12 phases x of the cycle, the short-circuit noise
               currents that every device drives into the tank nodes (.noise at those bias points,
               osc_cyc_noise.sp), weighted by h(x) there: the phase rate's PSD, its mean over x at
               the carrier, S_w. S_phi = S_w / (2 pi f)^2, scaled by (f0 / f_isf)^2 to the
               locking carrier.
               Slow, the term "tail" (the tail's current with the bias cell's reference noise that
               its mirror carries, the pair's and the tail's flicker): the source node's
               short-circuit current noise, its mean over the cycle (same deck), through df/dI (a
               current step into the source node in osc_isf.sp): S_phi = (df/dI)^2 S_I / f^2. A
               slow perturbation moves the frequency quasi-statically, so the static gain is the
               right weight; a mean of h(x)-weighted PSDs would bound it only loosely. Both shaped
               by |1 - H|^2.
  regulator    the gates' mean bias (vg from osc_reg in its run state, through R_B, with R_B's own
               noise; .noise in osc_vg_noise.sp) through df/dvg (vg steps in osc_isf.sp):
               S_phi = (df/dvg)^2 S_vg / f^2. Shaped by |1 - H|^2.
  fine DAC     the varactor drive's noise (the R-2R ladder and the channel resistors, same deck)
               through df/dvf = (df/dcode) / (vdd / 1024) from the fitted fine curve at the locking
               code. Shaped by |1 - H|^2.
  vtc          the temperature varactor's bias: vtc's noise (.noise of the bias cell's PTAT unit,
               its rppd and its filter, same deck) through df/dvtc (a charge kick into vtc in
               osc_isf.sp): S_phi = (df/dvtc)^2 S_vtc / f^2. Shaped by |1 - H|^2.
  pump+R+vref  vp's noise from .noise on the pump and filter (bias points: pump off; up and dn both
               on). The pump's own part, as a current i = (S_on - S_off) / |Z|^2, flows into vp only
               during the PFD's reset pulse in lock (duty d = t_rst / Tref): its white floor (the
               10-100 MHz median) averages to d S, its slow (flicker) rest to d^2 S. Through Kvp:
               S_phi = Kvp^2 S_vp / f^2. Shaped by |1 - H|^2.
  sigma-delta  first-order sigma-delta on the fine code at clk_dig = fref/2, from its equation:
               S_f = 2 (LSB^2 / 12) / fs * (2 sin(pi f / fs))^2, S_phi = S_f / f^2. Shaped by |1 - H|^2.
  ref_in, divider, arbiter   a timing PSD at the detectors (f < fref / 2) from each stage that an
               edge passes. Inverters, NANDs and div_buf: the stage's own output noise at its
               crossing (.noise with its input AC-shorted and its output held at mid-rail,
               edge_noise.sp) over the slew there (div_lat.sp), S_v / SR^2, with the rest of the
               stage's noise above fref / 2 aliased there (2 sigma_hi^2 / fref); the stationary
               noise at the crossing bounds what an edge gathers in its short transition.
               The latches (div_cml, div_tspc): held at mid-rail a regenerative latch sits at its
               metastable point, where .noise bounds nothing; their timing ISF Gamma_j(tau) (s/C,
               the shift of the stage's delay per charge kicked into node j at time tau before its
               output edge, in div_lat.sp's running chain) weights each node's short-circuit noise
               current at the bias points of that window (div_cml_noise.sp, div_tspc_noise.sp):
               S_nt(tau, f) = PSD of sum_j Gamma_j i_j. Per edge, the white part's variance is
               (1/2) int S_nt,white dtau, spread over f < fref / 2 as 2 sigma^2 / fref; the slow
               part (flicker) moves every edge alike, (int sqrt(S_nt - S_nt,white) dtau)^2, the
               coherent sum over the window (a bound).
               ref_in and divider reach the output through H; the arbiter's two input sides
               through the integral path alone, L_int / (1 + L).
  PFD          its own edges on the way to the pump's two switches that set the charge (upb and
               dn): each stage of both flops and of the output paths, at set and at reset, as the
               inverters above (.noise at its crossing with every other PFD node held at its level
               there, pfd_noise.sp, over the slew there), added in power. Each edge moves the
               charge by Icp a second of shift, so their sum is a timing PSD at the pump alone:
               the arbiter never sees it, and it reaches the output through the proportional path,
               L_prop / (1 + L). The reset path before the flops (NAND, NAND, driver) moves both
               pulses' ends alike and cancels at equal currents. Before the PFD's deck has run
               (first-cut numbers only): a 100 fs budget.
"""
import numpy as np
from . import linear

K_B = 1.380649e-23
F_EXCESS = 2.0        # first-cut numbers only (no ISF data): the core's noise factor
F_FLICKER3 = 200e3    # first-cut numbers only: 1/f^3 corner
BUDGET_FS = {"pfd": 100.0}    # the PFD before its deck has run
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
    if blocks.s_osc_white > 0:
        out = {"oscillator": blocks.s_osc_white / (2 * np.pi * f) ** 2 * (f0 / blocks.f_isf) ** 2 * hp,
               "tail": osc_slow(blocks, f) * hp}
    else:
        out = {"oscillator": osc_free(blocks, f0, temp_c, f) * hp}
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
    if blocks.s_vg.size:
        s_vg = np.interp(f, blocks.f_ctrl, blocks.s_vg)
        out["regulator"] = blocks.dfdvg ** 2 * s_vg / f ** 2 * hp
        k = 512 if fine is None else fine
        dfdvf = blocks.fine_lsb(band, k) / (blocks.vdd / 1024)
        out["fine DAC"] = dfdvf ** 2 * np.interp(f, blocks.f_ctrl, blocks.s_vf) / f ** 2 * hp
    if blocks.s_vtc.size:
        out["vtc"] = blocks.kvtc ** 2 * np.interp(f, blocks.f_ctrl, blocks.s_vtc) / f ** 2 * hp
    if blocks.edges:
        lp, li = linear.loop_gain(blocks, band, ptrim, fref, sigma, f=f, fine=fine, parts=True)
        h2 = np.abs((lp + li) / (1 + lp + li)) ** 2
        hi2 = np.abs(li / (1 + lp + li)) ** 2
        w2 = (2 * np.pi * f0) ** 2
        out["ref_in"] = w2 * edge_timing(blocks, "ref_in", fref, f) * h2
        out["divider"] = w2 * edge_timing(blocks, "divider", fref, f) * h2
        out["arbiter"] = w2 * 2 * edge_timing(blocks, "arbiter", fref, f) * hi2
        if has_pfd(blocks):
            hp2 = np.abs(lp / (1 + lp + li)) ** 2
            out["pfd"] = w2 * edge_timing(blocks, "pfd", fref, f) * hp2
    return out


def has_pfd(blocks):
    return any(st["group"] == "pfd" for st in blocks.edges.values())


def pump_current_psd(blocks, fref, f):
    """The PFD's edge noise as the pump's mean output current noise, A^2/Hz one-sided (f < fref /
    2): a shift e of a cycle's pulse is Icp e of charge, Icp e fref of mean current."""
    icp = 0.5 * sum(blocks.icp(blocks.vref))
    return (icp * fref) ** 2 * edge_timing(blocks, "pfd", fref, f)


def edge_timing(blocks, group, fref, f):
    """One-sided timing PSD at the detectors (s^2/Hz, f < fref / 2) from a group's stages."""
    tot = np.zeros_like(np.asarray(f, dtype=float))
    for st in blocks.edges.values():
        if st["group"] != group:
            continue
        if "var_w" in st:                     # a latch: from its ISF
            tot = tot + np.interp(f, st["f"], st["s_t"]) + 2 * st["var_w"] / fref
            continue
        hi = st["f"] >= fref / 2
        var_hi = np.trapezoid(st["s_v"][hi], st["f"][hi])
        tot = tot + (np.interp(f, st["f"], st["s_v"]) + 2 * var_hi / fref) / st["slew"] ** 2
    return tot


def stage_rms(st, fref=250e6):
    """rms timing noise of one edge through one stage, s: a latch's white part and its slow part
    up to fref / 2; another stage's whole simulated spectrum over its slew."""
    if "var_w" in st:
        lo = st["f"] <= fref / 2
        return float(np.sqrt(st["var_w"] + np.trapezoid(st["s_t"][lo], st["f"][lo])))
    return float(np.sqrt(np.trapezoid(st["s_v"], st["f"])) / st["slew"])


def edge_rms(blocks, group):
    """rms timing noise of one edge through a group's stages, s."""
    return float(np.sqrt(sum(stage_rms(st) ** 2 for st in blocks.edges.values()
                             if st["group"] == group)))


def osc_free(blocks, f0, temp_c, f=linear.F_GRID):
    """The free-running oscillator's S_phi (rad^2/Hz, one-sided) at carrier f0: from the ISF and
    the cycle's .noise when the fit has them, else (first-cut numbers only) Leeson's form."""
    if blocks.s_osc_white > 0:
        return blocks.s_osc_white / (2 * np.pi * f) ** 2 * (f0 / blocks.f_isf) ** 2 \
            + osc_slow(blocks, f)
    t_k = temp_c + 273.15
    ps = (blocks.swing_vpp / 2) ** 2 / (2 * blocks.rp_tank)
    return 2 * (2 * F_EXCESS * K_B * t_k / ps) * (f0 / (2 * blocks.q_tank * f)) ** 2 \
        * (1 + F_FLICKER3 / f)


def osc_slow(blocks, f):
    """The core's slow part, S_phi (rad^2/Hz): the source node's current noise through df/dI."""
    return blocks.dfdit ** 2 * np.interp(f, blocks.f_tail, blocks.s_tail) / f ** 2


# The bias cell's PTAT unit feeds the tail (ibias_osc), the run level (ibias_reg) and vtc, so these
# three terms are not independent; the estimate adds them in power, and the bench prints the bound
# with the three added in amplitude beside it.
SHARED = ("tail", "regulator", "vtc")


def correlated_bound(terms):
    """rms jitter (fs) with the SHARED terms added in amplitude, the rest in power."""
    rest = sum(v ** 2 for k, v in terms.items() if k not in SHARED)
    return float(np.sqrt(rest + sum(terms.get(k, 0.0) for k in SHARED) ** 2))


def leeson_f(blocks, f0, temp_c, f_off=1e6, s_phi=None):
    """The excess-noise factor F that Leeson's form (coil's Q and Rp, the ISF deck's swing) would
    need to give the ISF figure (or s_phi, rad^2/Hz) at f_off: a cross-check printed by the bench."""
    t_k = temp_c + 273.15
    ps = ((blocks.swing_isf or blocks.swing_vpp) / 2) ** 2 / (2 * blocks.rp_tank)
    one = 2 * (2 * K_B * t_k / ps) * (f0 / (2 * blocks.q_tank * f_off)) ** 2
    if s_phi is None:
        s_phi = osc_free(blocks, f0, temp_c, np.array([f_off]))[0]
    return float(s_phi / one)


def osc_pn_fom(blocks, f0, temp_c, f_off=1e6):
    """The free-running oscillator's L(f_off) (dBc/Hz, single sideband, S_phi / 2) and its figure
    of merit FoM = -L + 20 log10(f0 / f_off) - 10 log10(P_core / 1 mW), dB (an estimate: the ISF
    and .noise of the fit's decks, the core's DC power from its supply current there)."""
    l_dbc = 10 * np.log10(osc_free(blocks, f0, temp_c, np.array([f_off]))[0] / 2)
    if not blocks.p_core > 0:
        raise ValueError("no core power from the fit: no figure of merit")
    return float(l_dbc), float(-l_dbc + 20 * np.log10(f0 / f_off) - 10 * np.log10(blocks.p_core / 1e-3))


def jitter(blocks, band, ptrim, fref, sigma, temp_c, fine=None):
    """(total fs, {source: fs}) of the IP alone, reference noiseless."""
    f0 = blocks.n_div * fref
    terms = {k: _integrate_fs(v, linear.F_GRID, f0)
             for k, v in phase_noise_by_source(blocks, band, ptrim, fref, sigma, temp_c,
                                                     fine=fine).items()}
    terms.update(budget_terms(blocks))
    return float(np.sqrt(sum(v ** 2 for v in terms.values()))), terms


def budget_terms(blocks):
    """Terms not simulated: with first-cut numbers, the architecture's whole divider, ref_in and
    detector budget; the PFD's, until its deck has run."""
    if not blocks.edges:
        return {"divider+ref_in+detectors": 100.0}
    return {} if has_pfd(blocks) else dict(BUDGET_FS)


def arbiter_own_fs(blocks):
    """The arbiter's own input noise with the raw (unfiltered) edge noise of ref_in and the divider
    that it sees, fs rms; the architecture's budget with first-cut numbers only."""
    if not blocks.edges:
        return ARBITER_FS
    return float(np.sqrt(2 * edge_rms(blocks, "arbiter") ** 2 + edge_rms(blocks, "ref_in") ** 2
                         + edge_rms(blocks, "divider") ** 2)) * 1e15


def arbiter_sigma(blocks, band, ptrim, fref, temp_c, iters=8, fine=None):
    """The arbiter-input jitter that sets the describing gain: the loop's own output jitter plus the
    arbiter's own and its inputs' edge noise, found as a fixed point (the gain moves the jitter that
    sets the gain)."""
    sigma, own = 0.2e-12, arbiter_own_fs(blocks)
    for _ in range(iters):
        total, _ = jitter(blocks, band, ptrim, fref, sigma, temp_c, fine)
        sigma = np.hypot(total, own) * 1e-15
    return sigma


# A stated 250 MHz crystal-oscillator profile for the datasheet's second figure (a typical low-jitter
# XO of that frequency as stated here, not a measured part): L(f) in dBc/Hz at offsets in Hz,
# straight between the points on log f, flat beyond the last.
XO_PROFILE = ((1e3, -120.0), (1e4, -140.0), (1e5, -150.0), (1e6, -155.0), (1e7, -160.0))


def reference_term(blocks, band, ptrim, fref, sigma, f=linear.F_GRID, fine=None):
    """The stated reference profile at the output: N^2 S_phi,ref |H|^2, rad^2/Hz, one-sided."""
    fx, lx = np.array([p[0] for p in XO_PROFILE]), np.array([p[1] for p in XO_PROFILE])
    l_ref = np.interp(np.log10(f), np.log10(fx), lx)
    L = linear.loop_gain(blocks, band, ptrim, fref, sigma, f=f, fine=fine)
    return blocks.n_div ** 2 * 2 * 10 ** (l_ref / 10) * np.abs(L / (1 + L)) ** 2


def jitter_with_reference(blocks, band, ptrim, fref, sigma, temp_c, fine=None):
    """(IP with the stated reference profile, the reference term alone), fs rms, 10 kHz-100 MHz."""
    total, _ = jitter(blocks, band, ptrim, fref, sigma, temp_c, fine)
    ref = _integrate_fs(reference_term(blocks, band, ptrim, fref, sigma, fine=fine),
                        linear.F_GRID, blocks.n_div * fref)
    return float(np.hypot(total, ref)), ref
