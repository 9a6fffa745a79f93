"""start bench, after the deck: start-up time t90 of each case from the tank's envelope.

The envelope is the largest |v(tp) - v(tn)| within one oscillation period around each sample.
The settled swing of a case is the envelope's mean over the last 5 ns of its window, and
t90 is the time from the enable edge after which the envelope stays above 90 % of it.
The worst case is the row's figure t90_ns.
"""
import os
import sys

import numpy as np

RUN = os.environ.get("SIGNOFF_DIR", ".")
PERIOD = 125e-12          # one 8 GHz cycle: the envelope's window
SETTLE = 5e-9             # the settled swing is the mean envelope over the window's last 5 ns
MIN_SWING = 0.4           # V differential amplitude: less means the core did not start

# Cases: (name, data file, enable edge, end of window), times as in benches/start.sp.
CASES = [
    ("pu", "start.dat", 1e-9, 41e-9),      # first enable from the operating point (= long standby)
    ("re32", "start.dat", 73e-9, 113e-9),  # re-enable after 32 ns of standby
]


def envelope(t, v, window):
    """Running maximum of |v| over +-window/2 (uniform time grid)."""
    dt = t[1] - t[0]
    half = max(1, int(round(window / dt / 2)))
    a = np.abs(v)
    padded = np.pad(a, half, mode="edge")
    strided = np.lib.stride_tricks.sliding_window_view(padded, 2 * half + 1)
    return strided.max(axis=1)


def t90(t, v, t_en, t_end):
    sel = (t >= t_en) & (t <= t_end)
    ts, env = t[sel], envelope(t[sel], v[sel], PERIOD)
    settled = env[ts >= t_end - SETTLE].mean()
    if settled < MIN_SWING:
        return None, settled
    low = np.nonzero(env < 0.9 * settled)[0]
    t_stay = ts[low[-1] + 1] if len(low) else ts[0]
    return t_stay - t_en, settled


def main():
    worst = 0.0
    failed = False
    for name, fname, t_en, t_end in CASES:
        data = np.loadtxt(os.path.join(RUN, fname), skiprows=1)
        t_up, settled = t90(data[:, 0], data[:, 1], t_en, t_end)
        if t_up is None:
            print(f"note: case {name} did not start (settled amplitude {settled * 1e3:.1f} mV)")
            failed = True
            continue
        worst = max(worst, t_up * 1e9)
        print(f"t90_ns_{name} = {t_up * 1e9:.2f}")
        print(f"swing_vpp_{name} = {2 * settled:.3f}")
    if failed:
        # a core that does not start has no t90: print none, and fail the run
        print("note: no t90_ns: the core did not start in every case")
        return 1
    print(f"t90_ns = {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
