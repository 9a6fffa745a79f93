"""Drift case: lock at -40 C, warm to 125 C at fixed band, the fine code following.

The band and code at -40 C are those the re-centre at standby entry leaves (the band whose code lies
nearest mid). Warming moves f at fixed codes by the ratio that osc_drift.sp measures at band 8, fine
512 (model/fit.py), taken as the same for every code and band; the loop then needs the code that
puts the warm table on the same output. It holds while that code stays inside 0..1023; beyond, the
fine code clamps in lock (fine_edge) before 125 C, and the temperature where it does is found with
f(T) straight between the two ends.
"""
import numpy as np


def case(blocks, f_t, frefs):
    """Per reference: dict(fref, band, k_cold, k_hot, holds, t_clamp) or None when a temperature
    end has no frequency (the core does not hold its swing there)."""
    if any(v is None for v in f_t.values()):
        return None
    f_ref = float(blocks.f(8, 512, blocks.vref, 3))
    (t_c, f_c), (t_h, f_h) = sorted(f_t.items())
    r_c, r_h = f_c / f_ref, f_h / f_ref
    rows = []
    for fref in frefs:
        f_out = blocks.n_div * fref
        band = min(range(16), key=lambda b: abs(blocks.fine_for(b, f_out / r_c) - 512))
        k_c = blocks.fine_for(band, f_out / r_c)
        k_h = blocks.fine_for(band, f_out / r_h)
        holds = 0.0 <= k_h <= 1023.0
        t_clamp = None
        if not holds:
            edge = 1023.0 if k_h > 1023 else 0.0
            r_edge = f_out / float(blocks.f_vref(band, edge))
            t_clamp = t_c + (t_h - t_c) * (r_edge - r_c) / (r_h - r_c)
        rows.append(dict(fref=fref, band=band, k_cold=k_c, k_hot=k_h, holds=holds,
                         t_clamp=t_clamp, ratio=(r_c, r_h)))
    return rows
