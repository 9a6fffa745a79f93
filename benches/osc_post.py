#!/usr/bin/env python3
"""Figures of the osc bench from its measured periods (benches/osc.sp).

Each window of the deck measures the time of 8 periods of v(tp)-v(tn): f = 10 / p.
Every measure the figures use must be present and numeric, else this exits non-zero.
"""
import os
import re
import sys

NCYC = 8
BANDS = range(16)
VP_STEP = 0.30  # vp from 0.45 V to 0.75 V, vref +- 0.15 V


def read_measures(path):
    meas, failed = {}, []
    pat = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")
    for line in open(path, errors="replace"):
        low = line.lower()
        if "measure" in low and ("fail" in low or "error" in low):
            failed.append(line.strip())
        m = pat.match(low)
        if m:
            meas[m.group(1)] = float(m.group(2))
    return meas, failed


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    log = sys.argv[1] if len(sys.argv) > 1 else os.path.join(run_dir, "run.log")
    meas, failed = read_measures(log)
    if failed:
        print("osc_post: failed measures:\n  " + "\n  ".join(failed), file=sys.stderr)
        return 1

    def f_ghz(name):
        key = "p_" + name
        if key not in meas or not meas[key] > 0:
            raise KeyError(key)
        return NCYC / meas[key] / 1e9

    try:
        f0 = [f_ghz(f"b{b:02d}f0000") for b in BANDS]      # fine 0, vp = vref, ptrim 3
        f1 = [f_ghz(f"b{b:02d}f1023") for b in BANDS]      # fine 1023
        fm = {b: f_ghz(f"b{b:02d}f512") for b in (0, 15)}  # fine 512
        k = {n: f_ghz(n) for n in ("k3m", "k3l", "k3h", "k4m",
                                   "k7m", "k7l", "k7h", "k0m", "k0l", "k0h")}
        swing = meas["swing_vpp"]
        core_ma = -meas["core_a"] * 1e3
    except KeyError as e:
        print(f"osc_post: missing measure {e}", file=sys.stderr)
        return 1
    fm[8] = k["k3m"]

    rng = [(f1[b] - f0[b]) * 1e3 for b in BANDS]                       # MHz
    steps = [(f0[b + 1] - f0[b]) * 1e3 for b in range(15)] + \
            [(f1[b + 1] - f1[b]) * 1e3 for b in range(15)]
    overlap = [100 * (f1[b] - f0[b + 1]) * 1e3 / min(rng[b], rng[b + 1]) for b in range(15)]
    ratio = [min(rng[b], rng[b + 1]) / ((f0[b + 1] - f0[b]) * 1e3) for b in range(15)]
    lsb_mean = [r * 1e3 / 1023 for r in rng]                            # kHz
    # the steepest stretch resolved: mean slope of each half of the range where fine 512 was run
    half = []
    for b in (0, 8, 15):
        half += [(fm[b] - f0[b]) * 1e6 / 512, (f1[b] - fm[b]) * 1e6 / 511]
    kvp = {p: (k[f"k{p}h"] - k[f"k{p}l"]) * 1e3 / VP_STEP for p in (0, 3, 7)}
    shift = (max(k[f"k{p}m"] for p in (0, 3, 4, 7)) - min(k[f"k{p}m"] for p in (0, 3, 4, 7))) * 1e3

    fig = [
        ("f_low_ghz", min(f0)),
        ("f_high_ghz", max(f1)),
        ("overlap_pct", min(overlap)),
        ("ptrim_shift_mhz", shift),
        ("fine_lsb_khz", max(lsb_mean)),
        ("fine_lsb_max_khz", max(half)),
        ("band_step_min_mhz", min(steps)),
        ("band_step_max_mhz", max(steps)),
        ("fine_range_min_mhz", min(rng)),
        ("fine_range_max_mhz", max(rng)),
        ("fine_range_steps_min", min(ratio)),
        ("kvp_mhz_per_v", kvp[3]),
        ("kvp_p0_mhz_per_v", kvp[0]),
        ("kvp_p3_mhz_per_v", kvp[3]),
        ("kvp_p7_mhz_per_v", kvp[7]),
        ("swing_vpp", swing),
        ("core_ma", core_ma),
        ("f_b08_f512_ghz", fm[8]),
        ("f_b00_f512_ghz", fm[0]),
        ("f_b15_f512_ghz", fm[15]),
    ]
    for name, v in fig:
        print(f"{name} = {v:.6g}")
    # the tuning table for the loop model (GHz), band by band
    for b in BANDS:
        print(f"f_b{b:02d}_f0000_ghz = {f0[b]:.6g}")
        print(f"f_b{b:02d}_f1023_ghz = {f1[b]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
