#!/usr/bin/env python3
"""Bench pfd of wink-lock: static phase error (row static_phase) and reference spur (row ref_spur).

A command bench: signoff runs it once per corner and mismatch sample, with the corner's models in
$SIGNOFF_HEADER and the listed cells in $SIGNOFF_NETLIST; it works in $SIGNOFF_DIR. Four ngspice
runs, one after the other (one thread each):

  1. benches/pfd.sp, skew ramp: one skew a reference cycle, ascending. The bbpd's decision for
     each edge is read from bb0/bb1 just before the next rising clk_dig edge. The static phase
     error is the skew at the detector inputs where the decisions flip from 0 to 1: in the hybrid
     loop the integral path drives the fine code until the arbiter's decisions balance, so the loop
     holds there. The pump's net charge per cycle, q = C.d(vp - vr) + (1/R).int(vp - vr) dt, fitted
     by a straight line against the skew, gives the skew where it is zero (printed for comparison:
     the proportional path alone would hold there; the varactor's C is left out, so it is rough).
  2. benches/pfd.sp, skew held at the flip: vp's ripple over the last 3 cycles, A1 its
     fundamental at fref; spur = 20 log10(Kvp A1 / (2 fref)) (narrow-band FM: beta/2).
  3. benches/pfd_kvp.sp: the oscillator at vp = vref - 0.15, + 0.15, - 0.15 V gives Kvp.
  4. benches/cp_unit.sp: the pump's static currents and mismatch (same seed, its own netlist).
A mismatch sample runs 1 and 4 only: its row, static_phase, is the one with samples.

Prints name = number lines; exits non-zero when a simulation fails.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUN = Path(os.environ.get("SIGNOFF_DIR", "."))
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))
SAMPLE = os.environ.get("SIGNOFF_SEED", "")     # a mismatch sample's seed; empty in a nominal run

FREF = 250e6
T = 1 / FREF
T0 = 1e-9                          # first reference edge (source start)
R_F, C_F = 8.0e3, 0.6e-12          # the pump's filter as drawn (cells/cp.sp)
# skews for the ramp, ps: each twice in a row, so that both decisions of a clk_dig cycle (bb0 and bb1,
# each its own path through the bbpd's retiming) see it; 1 ps steps where the flip is expected
# (the flip is read to +-0.5 ps), 2 ps out to +-6 ps where mismatch puts it, then to +-15 ps (the
# row's limit); one cycle before and two after pad the ends
RAMP = [s for s in (-15, -10, -6, -4, -2, -1, 0, 1, 2, 4, 6, 10, 15) for _ in (0, 1)]
PAD_BEFORE, PAD_AFTER = 1, 2
HOLD_CYCLES, SPUR_CYCLES = 9, 3    # spur run: settle 6 cycles (5 RC), read the last 3

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such vector|failed!|Unable to open", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)


def fail(message):
    print(f"pfd bench: {message}", file=sys.stderr)
    sys.exit(1)


MIN_SWING_V = 0.3                  # Kvp deck: below this differential swing the oscillator is not running

# What a Kvp deck prints when the oscillator does not run: no zero crossing of vd for the period
# measures, and the frequencies computed from them cannot be evaluated.
NO_CROSSING = re.compile(r"^\s*(meas tran \w+ when vd=0 .* failed!|Error: measure\s+\w+\s+when\(WHEN\) : out "
                         r"of interval|Error: argument out of range for divide|in term: .*|Error: Can't "
                         r"evaluate .*|Error: RHS .* invalid)\s*$", re.M)


def ngspice(name, deck, extra="", crossings_may_fail=False):
    """Run a deck of the project under this corner's header and cells; return its name = value lines.
    crossings_may_fail: a `meas ... when vd=0` that finds no crossing is no error (the Kvp deck: an
    oscillator that does not run has none; its swing figures then tell, and no spur is printed)."""
    body = (ROOT / "benches" / deck).read_text().split("\n", 1)[1]
    path = RUN / f"{name}.sp"
    path.write_text(f"* {name}\n.include {HEADER}\n.include {NETLIST}\n{extra}{body}")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=RUN, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (RUN / f"{name}.log").write_text(log)
    judged = log
    if crossings_may_fail:
        swings = [float(v) for v in re.findall(r"(?m)^swing_(?:lo|hi)\s*=\s*(\S+)", log)]
        if len(swings) == 2 and max(swings) < MIN_SWING_V:   # not oscillating: no crossings
            judged = NO_CROSSING.sub("", log)
    if done.returncode or ERROR.search(judged):
        fail(f"ngspice failed in {name}: {ERROR.search(judged)[0] if ERROR.search(judged) else done.returncode}; see {name}.log")
    if (RUN / "pfd.dat").exists():
        (RUN / "pfd.dat").rename(RUN / f"{name}.dat")
    return {m[1].lower(): float(m[2]) for m in VALUE.finditer(log) if re.fullmatch(r"[-+.\deE]+", m[2])}


def div_source(skews, cycles):
    """pfd_div.inc: the divided input's source, rising edge k at T0 + k T + skews[k], 50 ps edges."""
    points = [(0.0, 0.0)]
    for k, s in enumerate(skews):
        rise = T0 + k * T + s
        points += [(rise, 0.0), (rise + 50e-12, VDD), (rise + T / 2, VDD), (rise + T / 2 + 50e-12, 0.0)]
    pwl = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    stop = T0 + cycles * T + 0.2e-9
    (RUN / "pfd_div.inc").write_text(f"vds ds 0 pwl({pwl})\n.param tstop={stop:.6e}\n")


def crossings(t, v, level):
    """Times at which v rises through level, interpolated."""
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def waves(name):
    data = np.loadtxt(RUN / f"{name}.dat", skiprows=1)
    names = ["t", "ref", "div", "clk", "bb0", "bb1", "vp", "vr", "vref"]
    return dict(zip(names, data.T))


def edges(w, count):
    """Reference and divided edges at the detector inputs, paired by index."""
    tr = crossings(w["t"], w["ref"], VDD / 2)[:count]
    td = crossings(w["t"], w["div"], VDD / 2)[:count]
    if len(tr) < count or len(td) < count or np.any(abs(td - tr) > 0.1e-9):
        fail("reference and divided edges do not pair up")
    return tr, td


def decisions(w, tr):
    """The bbpd's decision for each reference edge, and which output gave it (0: bb0, for the edge that
    raised clk_dig; 1: bb1, for the next), both read 100 ps before the following rising clk_dig
    edge, where the logic samples them."""
    tc = crossings(w["t"], w["clk"], VDD / 2)
    d, out = np.full(len(tr), -1), np.full(len(tr), -1)
    for before, now in zip(tc[:-1], tc[1:]):
        k = np.searchsorted(tr, before) - 1
        at = now - 100e-12
        for j, bb in ((k, 0), (k + 1, 1)):
            if 0 <= j < len(tr):
                d[j], out[j] = int(np.interp(at, w["t"], w[f"bb{bb}"]) > VDD / 2), bb
    return d, out


def flip_of(s, d):
    """Skew where a stream of decisions turns from 0 to 1: midway between the largest skew that gave 0
    and the smallest that gave 1; nan if the stream does not go from 0 to 1 within the ramp."""
    order = np.argsort(s)
    s, d = s[order], d[order]
    if d[0] != 0 or d[-1] != 1:
        return float("nan"), float("nan")
    last0, first1 = s[d == 0].max(), s[d == 1].min()
    return (last0 + first1) / 2, first1 - last0


def net_charge(w, tr):
    """Net pump charge in each reference cycle (window centred on the edge), from the filter's node
    voltages: q = C.d(vp - vr) + (1/R).int(vp - vr) dt. The varactor's own C is left out."""
    t, u = w["t"], w["vp"] - w["vr"]
    q = []
    for edge in tr:
        a, b = edge - T / 2, edge + T / 2
        grid = np.linspace(a, b, 2001)
        ug = np.interp(grid, t, u)
        q.append(C_F * (ug[-1] - ug[0]) + np.trapezoid(ug, grid) / R_F)
    return np.array(q)


def main():
    # ---- 1. skew ramp ----
    ramp = np.array([RAMP[0]] * PAD_BEFORE + RAMP + [RAMP[-1]] * PAD_AFTER) * 1e-12
    div_source(ramp, len(ramp))
    ngspice("pfd_ramp", "pfd.sp")
    w = waves("pfd_ramp")
    tr, td = edges(w, len(ramp))
    skew = td - tr                                # at the detector inputs
    d, out = decisions(w, tr)
    use = np.arange(PAD_BEFORE, PAD_BEFORE + len(RAMP))
    s, dd, oo = skew[use], d[use], out[use]
    if np.any(dd < 0):
        fail(f"a reference edge of the ramp has no bbpd decision: {dd.tolist()}")
    flips = [flip_of(s[oo == bb], dd[oo == bb]) for bb in (0, 1)]
    # the integral path balances both decisions; the loop holds at the worse flip of the two
    flip = max((f for f, _ in flips), key=lambda f: abs(f) if f == f else np.inf)
    if flip != flip:
        flip_hold = np.nanmean([f for f, _ in flips]) if any(f == f for f, _ in flips) else 0.0
    else:
        flip_hold = flip
    # net charge per cycle against skew: a straight line fitted past the first two (settling) cycles
    q = net_charge(w, tr)[use][2:]
    slope, q0 = np.polyfit(s[2:], q, 1)
    zero = -q0 / slope if slope > 0 else float("nan")
    offset = np.mean(skew[use] - ramp[use])       # input skew minus source skew (edge shapes, ref_in delay)

    # ---- 2, 3. the spur: the corners' nominal runs only (the spur row has no mismatch samples) ----
    spur = ([f"note: mismatch sample {SAMPLE}: the spur (row ref_spur, judged on the corners' "
             f"nominal runs) is not measured here"] if SAMPLE else spur_lines(flip_hold - offset))

    # ---- 4. the pump's static currents ----
    u = ngspice("pfd_cp", "cp_unit.sp")

    print(f"static_phase_ps = {abs(flip) * 1e12:.3f}")
    print(f"static_phase_signed_ps = {flip * 1e12:.3f}")
    for bb, (f, width) in enumerate(flips):
        print(f"bb{bb}_flip_ps = {f * 1e12:.3f}")
        print(f"bb{bb}_flip_window_ps = {width * 1e12:.3f}")
        if f != f:
            print(f"note: bb{bb} does not turn from 0 to 1 between -15 and +15 ps: {dd[oo == bb].tolist()}")
    print(f"zero_charge_ps = {zero * 1e12:.3f}")
    print(f"net_charge_at_flip_fc = {(q0 + slope * flip_hold) * 1e15:.3f}")
    print(f"charge_gain_ua = {slope * 1e6:.1f}")
    print("\n".join(spur))
    for name in ("icp_ua", "icp_up_ua", "icp_dn_ua", "mismatch_pct", "rf_kohm", "vref_v", "bias_mw"):
        print(f"{name} = {u.get(name, float('nan')):.4g}")


def spur_lines(source_skew):
    """Steps 2 and 3: vp's ripple with the skew held at the flip, the oscillator's Kvp, the spur."""
    div_source(np.full(HOLD_CYCLES, source_skew), HOLD_CYCLES)
    ngspice("pfd_hold", "pfd.sp")
    w2 = waves("pfd_hold")
    tr2, td2 = edges(w2, HOLD_CYCLES)
    held = np.mean((td2 - tr2)[-SPUR_CYCLES:])
    b = T0 + HOLD_CYCLES * T
    grid = np.linspace(b - SPUR_CYCLES * T, b, 4096, endpoint=False)
    vp = np.interp(grid, w2["t"], w2["vp"])
    a1 = 2 * abs(np.mean(vp * np.exp(-2j * np.pi * FREF * grid)))
    vp_off = np.mean(vp - np.interp(grid, w2["t"], w2["vref"]))

    k = ngspice("pfd_kvp", "pfd_kvp.sp", crossings_may_fail=True)
    swing_ok = min(k.get("swing_lo", 0), k.get("swing_hi", 0)) > MIN_SWING_V
    lines = [f"held_skew_ps = {held * 1e12:.3f}", f"ripple_a1_mv = {a1 * 1e3:.4f}",
             f"vp_offset_mv = {vp_off * 1e3:.3f}",
             f"osc_swing_lo_v = {k.get('swing_lo', float('nan')):.3f}"]
    if swing_ok:                # no frequency, gain or spur from an oscillator that does not run
        kvp = k.get("kvp_mhz_per_v", float("nan")) * 1e6
        lines += [f"kvp_mhz_per_v = {kvp / 1e6:.2f}",
                  f"osc_f_lo_ghz = {k.get('f_lo_ghz', float('nan')):.4f}",
                  f"osc_f_hi_ghz = {k.get('f_hi_ghz', float('nan')):.4f}",
                  f"osc_f_lo2_ghz = {k.get('f_lo2_ghz', float('nan')):.4f}",
                  f"spur_dbc = {20 * np.log10(kvp * a1 / (2 * FREF)):.2f}"]
    else:   # no figure: the row reads "not measured" at this corner, with this note in the log
        lines.append("note: the oscillator did not run in pfd_kvp (swing below 0.3 V): no Kvp, so "
                     "no spur figure at this corner")
    return lines


if __name__ == "__main__":
    main()
