#!/usr/bin/env python3
"""Figures of the div bench from its waveform (benches/div.sp writes div_wave.txt).

The input is a phase-continuous chirp. Each output edge is traced back stage by stage (each
stage's clock edge is the latest one before its output edge) to the input zero crossing that made
it; the input half-cycles between the crossings of two successive output edges give an exact count,
which the latency's growth with frequency does not blur.

  fmax_ghz      input frequency at the last output edge before the first interval that is not
                exactly 4 input cycles (d4, first TSPC) or 32 (fdiv), i.e. the highest input
                frequency up to which the whole chain divides by 32
  latency_ps    input zero crossing to the fdiv rising edge it makes, traced back stage by stage
                (each stage's clock edge is the latest one before its output edge), at 8 GHz
  duty_pct      high time / period of div_buf's o at 8 GHz input
  icml_ma       div_cml supply current at 8 GHz input; idiv_ma the CMOS stages' (div_buf + TSPC)
  fdiv_rise_ps  10-90 % edge times of fdiv into the pfd's and bbpd's div inputs, at ~8 GHz input
  fdiv_fall_ps
A chain that stops dividing counts as a miscount from its last edge. Exits non-zero when the run
left no waveform; fmax_ghz is printed first, the 8 GHz figures only when the chain reaches 8 GHz.
"""
import os
import sys

import numpy as np

F_AT = 8.0e9          # the loop's operating point
F_WIN = 0.25e9        # window about it for currents, duty and edge times


def crossings(t, v, level, rising=True):
    """Interpolated times where v crosses level (rising or falling)."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])


def latest_before(edges, t):
    i = np.searchsorted(edges, t) - 1
    if i < 0:
        raise ValueError("no edge before %.4g" % t)
    return edges[i]


def main():
    run = os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else ".")
    path = os.path.join(run, "div_wave.txt")
    if not os.path.exists(path):
        sys.exit("div_post: no %s: the simulation did not finish" % path)
    w = np.loadtxt(path, skiprows=1)
    t, vin, vc2, d2, d4, d8, d16, fdiv, iddc, idd = w.T
    vdd = float(os.environ.get("SIGNOFF_VDD", np.max(fdiv)))
    mid = vdd / 2

    # input phase: rising zero crossings of the differential input
    tin = crossings(t, vin, 0.0, True)
    tin_any = np.sort(np.concatenate([tin, crossings(t, vin, 0.0, False)]))

    def cyc(x):
        return np.interp(x, tin, np.arange(len(tin)))

    def freq(x):
        i = np.clip(np.searchsorted(tin, x), 1, len(tin) - 1)
        return 1.0 / (tin[i] - tin[i - 1])

    e2 = crossings(t, d2, mid)
    e4 = crossings(t, d4, mid)
    e8 = crossings(t, d8, mid)
    e16 = crossings(t, d16, mid)
    ef = crossings(t, fdiv, mid)
    ec2 = crossings(t, vc2, 0.0)

    def trace(te, chain):
        """Input half-cycle index and time of the input crossing that made edge te: each stage's
        clock edge is the latest one before its output edge; None if the chain breaks."""
        try:
            for edges in chain:
                te = latest_before(edges, te)
            ti = latest_before(tin_any, te)
        except ValueError:
            return None, None
        if te - ti > 0.5 / freq(ti):
            return None, None               # CML delay above half a period: ambiguous
        return int(np.searchsorted(tin_any, ti)), ti

    # ---- reach: first output interval that is not exactly 4 (d4) or 32 (fdiv) input cycles ----
    bad = {}
    for name, edges, chain, n in (("d4", e4, (e2, ec2), 4), ("fdiv", ef, (e16, e8, e4, e2, ec2), 32)):
        idx = [trace(te, chain)[0] for te in edges]
        for k in range(1, len(edges)):
            if idx[k] is None or idx[k - 1] is None or idx[k] - idx[k - 1] != 2 * n:
                bad[name] = (edges[k - 1], edges[k])    # the failing interval
                break
    # a chain that stops makes no wrong interval: an edge missing at the end is a failure too
    t_end = t[-1]
    for name, edges, n in (("d4", e4, 4), ("fdiv", ef, 32)):
        if name not in bad:
            last = edges[-1] if len(edges) else t[0]
            if t_end - last > 1.5 * n / freq(min(last, tin[-2])):
                bad[name] = (last, t_end)
    if bad:
        # d4 places a failure within 4 input cycles; a later stage's only within its interval
        if "d4" in bad and ("fdiv" not in bad or bad["d4"][0] < bad["fdiv"][1]):
            t_bad = bad["d4"][0]
        else:
            t_bad = bad["fdiv"][0]
        ok4 = e4[e4 <= t_bad]
        fmax = freq(ok4[-1]) if len(ok4) and len(ef[ef <= t_bad]) >= 2 else 0.0
        note = "first miscount in the interval from %.2f ns" % (t_bad * 1e9)
    else:
        fmax = freq(ef[-1])
        note = "no miscount up to the last fdiv edge (sweep end): fmax is a lower bound"

    print("div_post: %s; %d fdiv edges" % (note, len(ef)))
    print("fmax_ghz = %.3f" % (fmax / 1e9))
    try:
        others(t, tin, freq, trace, e2, ef, e16, e8, e4, ec2, d2, fdiv, iddc, idd, vdd, mid)
    except ValueError as err:
        print("div_post: %s; the 8 GHz figures are not printed" % err)


def others(t, tin, freq, trace, e2, ef, e16, e8, e4, ec2, d2, fdiv, iddc, idd, vdd, mid):
    # ---- latency at 8 GHz: fdiv rising edge less the input crossing that made it ----
    lat, fl = [], []
    for tf in ef:
        i, ti = trace(tf, (e16, e8, e4, e2, ec2))
        if i is not None:
            lat.append(tf - ti)
            fl.append(freq(ti))
    lat, fl = np.array(lat), np.array(fl)
    near = np.abs(fl - F_AT) < 1.5e9
    if not np.any(near):
        raise ValueError("no fdiv edge near 8 GHz")
    if np.sum(near) >= 2:
        latency = np.polyval(np.polyfit(fl[near], lat[near], 1), F_AT)
    else:
        latency = lat[near][0]

    # ---- window about 8 GHz ----
    f_t = 1.0 / np.interp(t, tin[1:], np.diff(tin))
    win = np.abs(f_t - F_AT) < F_WIN
    if np.sum(win) < 10:
        raise ValueError("no samples near 8 GHz")
    tw = t[win]
    def mean(y):
        return np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(tw)) / (tw[-1] - tw[0])
    icml, idiv = -mean(iddc[win]), -mean(idd[win])

    r2 = e2[(e2 > tw[0]) & (e2 < tw[-1])]
    f2 = crossings(t, d2, mid, False)
    duties = []
    for a, b in zip(r2[:-1], r2[1:]):
        fall = f2[(f2 > a) & (f2 < b)]
        if len(fall) == 1:
            duties.append((fall[0] - a) / (b - a))
    if not duties:
        raise ValueError("no div_buf cycle near 8 GHz")
    duty = 100 * np.mean(duties)

    # ---- fdiv edge times (10-90 %) near 8 GHz ----
    def edge_time(rising):
        lo, hi = crossings(t, fdiv, 0.1 * vdd, rising), crossings(t, fdiv, 0.9 * vdd, rising)
        out = []
        for x in (hi if not rising else lo):
            other = (hi if rising else lo)
            nxt = other[other > x]
            if len(nxt) and nxt[0] - x < 200e-12 and abs(freq(x) - F_AT) < 1e9:
                out.append(nxt[0] - x)
        return 1e12 * np.mean(out) if out else float("nan")
    trise, tfall = edge_time(True), edge_time(False)

    print("div_post: latency from %d fdiv edges within 1.5 GHz of 8 GHz" % np.sum(near))
    print("latency_ps = %.1f" % (latency * 1e12))
    print("duty_pct = %.2f" % duty)
    print("icml_ma = %.3f" % (icml * 1e3))
    print("idiv_ma = %.3f" % (idiv * 1e3))
    print("fdiv_rise_ps = %.1f" % trise)
    print("fdiv_fall_ps = %.1f" % tfall)


if __name__ == "__main__":
    main()
