"""The linearised loop: open-loop gain, jitter transfer, -3 dB bandwidth and peaking.

Phase error e = t_div - t_ref (s). Output phase phi (rad at f0 = N fref), e = -phi / (2 pi f0).

  proportional path:  the pump's mean current Icp e / Tref into Z(s) = R / (1 + s R C) moves f by
                      Kvp Icp Z(s) e / Tref, after half a reference period of sampling delay;
  integral path:      one bang-bang decision a reference cycle, each moving f by KIf = KI/1024 * LSB;
                      the sign's describing gain at Gaussian arbiter-input jitter sigma is
                      Kbb = sqrt(2/pi) / sigma, so f moves Kbb KIf e / (Tref s), after the retiming
                      and the clk_dig update (T_int) and through the fine DAC's RC (tau_dac);
  oscillator:         phi = 2 pi df / s.

  L(s) = [Kvp Icp Z(s) e^{-s Tref/2} + Kbb KIf e^{-s T_int} / (s (1 + s tau_dac))] / (N s),
  H(s) = L / (1 + L).

H is the jitter transfer from the reference to the output; 1 - H = 1 / (1 + L) shapes the noise that
enters at the oscillator (its own, and vp's).
"""
import re
from pathlib import Path

import numpy as np

RTL = Path(__file__).resolve().parents[1] / "rtl" / "pll_ctrl.sv"
F_GRID = np.logspace(3, 9, 3000)     # Hz
BW_TARGET = 4.2e6                    # wink-lock architecture, "Loop budget": -3 dB point target
# Where no noise is fitted, the describing gain is bounded instead: 0.2 ps of arbiter-input jitter
# lies below every corner's own fixed point (arbiter_sigma), so it gives more integral gain.
SIGMA_FLOOR = 0.2e-12


def kbb(sigma):
    """Describing gain of a sign detector at Gaussian input jitter sigma (s): 1/s."""
    return np.sqrt(2.0 / np.pi) / sigma


def open_loop(f, kvp, icp, r, c, n, tref, kif, k_bb, t_int, tau_dac, parts=False):
    s = 2j * np.pi * f
    z = r / (1 + s * r * c)
    integral = k_bb * kif * np.exp(-s * t_int) / (s * (1 + s * tau_dac))
    prop = kvp * icp * z * np.exp(-s * tref / 2)
    if parts:
        return prop / (n * s), integral / (n * s)
    return (prop + integral) / (n * s)


def loop_gain(blocks, band, ptrim, fref, sigma, ki=1, f=F_GRID, fine=None, parts=False, kvp=None):
    """L(f) at a band and ptrim, reference fref, arbiter-input jitter sigma, integral step ki; the
    integral's step is the fine LSB at the code `fine` (the band's mean LSB when None); kvp, where
    given, in place of the fit's."""
    icp = 0.5 * sum(blocks.icp(blocks.vref))
    kif = ki / 1024.0 * max(blocks.fine_lsb(band, fine), 0.0)
    tref = 1.0 / fref
    t_int = 2.5 * tref    # decision to the sampling clk_dig edge (1.5 Tref mean), then one more
                          # clk_dig half-cycle mean until the code holds over its cycle
    kvp = blocks.kvp(band, ptrim) if kvp is None else kvp
    return open_loop(f, kvp, icp, blocks.r_f, blocks.c_f, blocks.n_div, tref,
                     kif, kbb(sigma), t_int, blocks.tau_dac, parts=parts)


def bw_peaking(L, f=F_GRID):
    """-3 dB bandwidth (Hz: the last frequency where |H| falls through 1/sqrt 2) and peaking (dB)."""
    h = np.abs(L / (1 + L))
    above = np.nonzero(h >= 1 / np.sqrt(2))[0]
    i = above[-1]
    bw = np.interp(1 / np.sqrt(2), [h[i + 1], h[i]], [f[i + 1], f[i]])
    return bw, max(0.0, 20 * np.log10(h.max()))


def bw_bounds(blocks, band, ptrim, fref, fine=None, kvp=None):
    """(bw with the integral path off, bw with it at SIGMA_FLOOR, the greater peaking): the
    bandwidth's bounds where the arbiter's jitter is not known."""
    lo = bw_peaking(loop_gain(blocks, band, ptrim, fref, SIGMA_FLOOR, ki=0, fine=fine, kvp=kvp))
    hi = bw_peaking(loop_gain(blocks, band, ptrim, fref, SIGMA_FLOOR, fine=fine, kvp=kvp))
    return lo[0], hi[0], max(lo[1], hi[1])


def ptrim_table(blocks, fref, sigma, target=BW_TARGET):
    """Per band, the ptrim whose bandwidth at this fit lies nearest the target (a design aid: the
    loop runs on logic_table())."""
    table = []
    for band in range(16):
        bws = [bw_peaking(loop_gain(blocks, band, p, fref, sigma))[0] for p in range(8)]
        table.append(int(np.argmin(np.abs(np.array(bws) - target))))
    return table


def logic_table(rtl=RTL):
    """The ptrim table as the logic resets it: pll_ctrl's PTRIM_RESET, three bits a band."""
    m = re.search(r"parameter\s+logic\s*\[47:0\]\s*PTRIM_RESET\s*=\s*48'h([0-9A-Fa-f_]+)",
                  Path(rtl).read_text())
    if m is None:
        raise RuntimeError(f"{rtl}: no 48-bit PTRIM_RESET parameter")
    word = int(m.group(1).replace("_", ""), 16)
    return [(word >> (3 * band)) & 7 for band in range(16)]


def locking_points(blocks, frefs, table):
    """Every (fref, band, fine) where a band reaches N fref inside its fine range at its ptrim."""
    pts = []
    for fref in frefs:
        for band in range(16):
            k = blocks.fine_for(band, blocks.n_div * fref, table[band])
            if 0 <= k <= 1023:
                pts.append((fref, band, k))
    return pts


def sweep(blocks, frefs, sigma, table):
    """bw_min, bw_max, peaking over every band that can lock at each reference, after trim."""
    rows = []
    for fref, band, k in locking_points(blocks, frefs, table):
        bw, pk = bw_peaking(loop_gain(blocks, band, table[band], fref, sigma))
        rows.append((fref, band, k, table[band], bw, pk))
    if not rows:
        raise RuntimeError("no band reaches any reference inside its fine range")
    a = np.array(rows)
    return a[:, 4].min(), a[:, 4].max(), a[:, 5].max(), rows
