"""start bench, after the deck: start-up time t90 of each case from the tank's envelope, and the
frequency's drift at the end of the power-up window.

The envelope is the largest |v(tp) - v(tn)| within one oscillation period around each sample.
The settled swing of a case is the envelope's mean over the last 5 ns of its window, after start
has fallen, and t90 is the time from the enable edge after which the envelope stays above 90 % of
it. A window counts only if the two halves of that span agree within 1 % (one that has not settled
has no t90, and fails the run). The worst case is the row's figure t90_ns.

The frequency is read from the rising zero crossings of v(tp) - v(tn), over 2.5 ns spans; its drift
is the change from the window's second-last span to its last, over 2.5 ns, 100 ns after enable, at
the calibration's last read (the integral slews 16 MHz/us, so the core should then move less than
0.05 MHz/ns). vg's mean is read over the same 5 ns.
"""
import os
import sys

import numpy as np

RUN = os.environ.get("SIGNOFF_DIR", ".")
PERIOD = 125e-12          # one 8 GHz cycle: the envelope's window
SETTLED = 0.01            # the two halves of that span agree within this share
MIN_SWING = 0.4           # V differential amplitude: less means the core did not start

# times as in benches/start.sp
T_EN = 0.2e-9             # first enable edge
T_PU = 100e-9             # pu's window
T_SBY = 32e-9             # standby
T_RE = 44e-9              # re-enable's window
SPAN_SETTLED = 5e-9       # settled swing: each window's last 5 ns
# Cases: (name, enable edge, end of window, drift read)
CASES = [
    ("pu", T_EN, T_EN + T_PU, True),
    ("re32", T_EN + T_PU + T_SBY, T_EN + T_PU + T_SBY + T_RE, False),
]
SPAN = 2.5e-9             # frequency spans at the window's end


def envelope(t, v, window):
    """Running maximum of |v| over +-window/2 (uniform time grid)."""
    dt = t[1] - t[0]
    half = max(1, int(round(window / dt / 2)))
    a = np.abs(v)
    padded = np.pad(a, half, mode="edge")
    strided = np.lib.stride_tricks.sliding_window_view(padded, 2 * half + 1)
    return strided.max(axis=1)


def t90(t, v, t_en, t_end, span):
    sel = (t >= t_en) & (t <= t_end)
    ts, env = t[sel], envelope(t[sel], v[sel], PERIOD)
    settled = env[ts >= t_end - span].mean()
    e1 = env[(ts >= t_end - span) & (ts < t_end - span / 2)].mean()
    e2 = env[ts >= t_end - span / 2].mean()
    if settled < MIN_SWING:
        return None, settled, "did not start"
    if abs(e2 - e1) > SETTLED * settled:
        return None, settled, (f"had not settled: envelope {e1 * 1e3:.1f} -> {e2 * 1e3:.1f} mV "
                               f"over the last {span * 1e9:.0f} ns")
    low = np.nonzero(env < 0.9 * settled)[0]
    t_stay = ts[low[-1] + 1] if len(low) else ts[0]
    return t_stay - t_en, settled, ""


def freq(t, v, a, b):
    """Mean frequency from the rising zero crossings in [a, b] (Hz), or None."""
    i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0) & (t[:-1] >= a) & (t[1:] <= b))[0]
    if len(i) < 3:
        return None
    tc = t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return (len(tc) - 1) / (tc[-1] - tc[0])


def main():
    data = np.loadtxt(os.path.join(RUN, "start.dat"), skiprows=1)
    t, vd, vg = data[:, 0], data[:, 1], data[:, 2]
    worst = 0.0
    worst_drift = 0.0
    failed = False
    for name, t_en, t_end, drift_read in CASES:
        t_up, settled, why = t90(t, vd, t_en, t_end, SPAN_SETTLED)
        if t_up is None:
            print(f"note: case {name} {why} (settled amplitude {settled * 1e3:.1f} mV)")
            failed = True
            continue
        worst = max(worst, t_up * 1e9)
        print(f"t90_ns_{name} = {t_up * 1e9:.2f}")
        print(f"swing_vpp_{name} = {2 * settled:.3f}")
        if not drift_read:
            continue
        t0 = t_end - SPAN
        f1 = freq(t, vd, t0 - SPAN, t0)
        f2 = freq(t, vd, t0, t_end)
        if f1 is None or f2 is None:
            print(f"note: case {name}: no frequency in the window's last {2 * SPAN * 1e9:.0f} ns")
            failed = True
            continue
        drift = (f2 - f1) / 1e6 / (SPAN * 1e9)
        worst_drift = max(worst_drift, abs(drift))
        print(f"f_ghz_{name} = {(f1 + f2) / 2e9:.5f}")
        print(f"f_drift_mhz_per_ns_{name} = {drift:+.4f}")
        sel = (t >= t0 - SPAN) & (t <= t_end)
        print(f"vg_mv_{name} = {vg[sel].mean() * 1e3:.1f}")
    if failed:
        # a core that does not start has no t90: print none, and fail the run
        print("note: no t90_ns: the core did not start, or did not settle, in every case")
        return 1
    print(f"t90_ns = {worst:.2f}")
    print(f"f_drift_end_mhz_per_ns = {worst_drift:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
