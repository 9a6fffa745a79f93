#!/usr/bin/env python3
"""Figures of the osc bench from its measured periods (benches/osc.sp).

Each window times NA periods of v(tp)-v(tn) (pa, the check) and the next NB (pb, the figure), from
the zero crossings of vd in osc_pair.dat after the window opens, either way, and the deck takes the
swing over each (sa_, sb_). A window counts only when it has settled:

    drift = (fb - fa) / ((pa + pb) / 2)      at most 2 MHz/ns   (the tank has all but stopped)
    sb / sa                                  at least 0.95      (the swing is not dying away)
    sb                                       at least 0.1 Vpp   (the core oscillates at all)

What is left moving is the core's amplitude (gate bias, tau_B = R_B C_B ~2.5 ns in cells/osc.sp):
a tail of time constant TAU_TAIL still to run misses by drift * TAU_TAIL, at most 5 MHz a window.
overlap_bound_pct is the least overlap with that miss taken against every adjacent pair; the row
reads overlap_pct, as measured. A window whose periods end past its length W (into the next code
change) fails as well. The figures are printed from every window's fb regardless; a window that
fails a check, or a measure that is missing or failed, is named on stderr and the run exits
non-zero. No window is ever dropped from a figure.

Class C (conduction_deg): in each window's NB figure periods (the pb periods, between the
(1 + 2 NA)th and the (1 + 2 (NA + NB))th zero crossing of v(tp)-v(tn), either way, after the
window opens), the share of time in which each pair device's gate-source voltage exceeds its own
threshold, both from the PSP model's operating-point outputs (vgs, and vth: the threshold with
back bias at the device's own source-bulk voltage and drain bias, at this corner and temperature),
as degrees of the cycle; conduction_deg is the worst over every window that ran (every band at both
fine ends, bands 8 and 15 at fine 512, band 8's ptrim and vp windows at the loop bench's points)
and both devices. The same share against vts (back bias alone) is printed beside it.

Codes: bands 0, 8 and 15 run at their own calibrated codes, every other band at band 8's. The
swing, headroom and conduction of a band at its own code are printed per band (_own_), and
swing_min_vpp, swing_max_vpp and tail_headroom_mv are taken over those windows alone; the other
bands at band 8's code are printed apart (_at_b08_code_).

Each tail_trim code is the deck's own search's (benches/osc_deck.py): the run checks that the trial
codes and the result follow the logic's binary search from the reads the deck printed, and that
every read was a clean level. A read short of settling errs toward the code it left, so a read
whose margin (pk - rh over its last ns) lies near the trip and still moves toward the other
decision fails (read_unsettled). The read at each result is also
held against osc_pk's margin at the same state in the first window after the search: off by more
than READ_ERR_MAX, or swing_hi high there with the margin above MARGIN_RES, fails.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import numpy as np  # noqa: E402
import osc_deck  # noqa: E402

NA, NB = osc_deck.NA, osc_deck.NB
DRIFT_MAX = 2.0      # MHz/ns between the two groups
TAU_TAIL = 2.5       # ns, the amplitude's tail (tau_B)
DECAY_MIN = 0.95     # swing ratio, later group over earlier group
SWING_MIN = 0.1      # Vpp differential
READ_ERR_MAX = 3.0   # mV, a read at the result against osc_pk's settled margin (trials settle
                     # within 2.5 mV in 8 ns from a settled state)
READ_MOVE_MAX = 1.0  # mV/ns, a read's margin still moving toward the other decision over its
                     # last ns, where the margin is within READ_NEAR of the comparator's trip
READ_NEAR = 20.0     # mV
READ_CONTRA = 30.0   # mV of margin against a read's level: the comparator had not followed (it
                     # trips at a mean margin of -6 to -12 mV, the hold node's ripple; 4 ns after
                     # a step from code 8 to 4, typ 27 C, swing_hi still read high at -48 mV)
MARGIN_RES = 3.0     # mV of pk - rh within which swing_hi toggles with the hold node's ripple: a
                     # code there is at the comparator's threshold, and either decision is the logic's
VGS_ERR_MAX = 30.0   # mV, the model's vgs of the pair against v(gp) - v(ntail) (its own, not another)
BANDS = range(16)
VP_STEP = 0.30       # vp from 0.45 V to 0.75 V, vref +- 0.15 V
KWIN = tuple(n for n, _, _ in osc_deck.KVP)
LOOP_ONLY = osc_deck.LOOP_ONLY
OWN = (0, 8, 15)     # bands calibrated at their own code
SEARCHED = (8, 0, 15)


def windows(loop):
    """[(name, state, t_change, t_window, code)] that the run holds: the loop windows at the loop
    bench's points alone."""
    return [w for w in osc_deck.timeline()[0] if loop or w[0] not in LOOP_ONLY]


def read_measures(path):
    """{name: value} of the printed measures, and the failed lines."""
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


def crossings(t, v, a, n):
    """The first n zero crossings of v after time a, either way (interpolated), or None."""
    i = np.nonzero((t[:-1] >= a) & ((v[:-1] < 0) != (v[1:] < 0)))[0][:n]
    if len(i) < n:
        return None
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def share_above(t, x, a, b):
    """Share of [a, b] in which x > 0, x linear between samples."""
    if not (b > a) or a < t[0] or b > t[-1]:
        raise ValueError(f"interval {a:g}..{b:g} outside the data {t[0]:g}..{t[-1]:g}")
    s = (t > a) & (t < b)
    ts, xs = np.concatenate(([a], t[s], [b])), np.concatenate(
        ([np.interp(a, t, x)], x[s], [np.interp(b, t, x)]))
    dt, x0, x1 = np.diff(ts), xs[:-1], xs[1:]
    on = np.where((x0 > 0) & (x1 > 0), dt, 0.0)
    cross = (x0 > 0) != (x1 > 0)
    frac = np.where(cross, np.abs(np.where(x0 > 0, x0, x1)) / np.where(cross, np.abs(x1 - x0), 1),
                    0.0)
    on = on + np.where(cross, frac * dt, 0.0)
    return on.sum() / (b - a)


def conduction_deg(t, vgs, vth, a, b):
    """Degrees of the cycle [a, b] in which a device's own vgs exceeds its own vth."""
    return 360.0 * share_above(t, np.asarray(vgs) - np.asarray(vth), a, b)


def worst_conduction(cond):
    """(degrees, window, device) of the largest conduction; cond = {window: [deg of each device]}."""
    if not cond:
        raise ValueError("no window's conduction")
    best = None
    for w, degs in cond.items():
        for i, c in enumerate(degs):
            if not np.isfinite(c):
                raise ValueError(f"window {w}: conduction of device {i + 1} is {c}")
            if best is None or c > best[0]:
                best = (c, w, i + 1)
    return best


PAIR_COLS = ("time", "vd", "g1", "h1", "s1", "g2", "h2", "s2", "ic")


def read_pair(path):
    """osc_pair.dat as an array (time, vd, vgs vth vts of m1, of m2, core current); ValueError on a
    missing file, a header other than PAIR_COLS, a line that is not numbers, a non-finite value,
    or time not rising."""
    if not os.path.exists(path):
        raise ValueError(f"no {os.path.basename(path)} (the deck wrote no pair data)")
    with open(path, errors="replace") as fh:
        head = fh.readline().split()
        if tuple(head) != PAIR_COLS:
            raise ValueError(f"{os.path.basename(path)}: header {head}, not {list(PAIR_COLS)}")
        rows = []
        for n, line in enumerate(fh, 2):
            f = line.split()
            if len(f) != len(PAIR_COLS):
                raise ValueError(f"{os.path.basename(path)} line {n}: {len(f)} fields, "
                                 f"not {len(PAIR_COLS)}")
            try:
                rows.append([float(x) for x in f])
            except ValueError:
                raise ValueError(f"{os.path.basename(path)} line {n}: not numbers") from None
    d = np.array(rows)
    if len(d) < 2:
        raise ValueError(f"{os.path.basename(path)}: {len(d)} rows")
    if not np.all(np.isfinite(d)):
        raise ValueError(f"{os.path.basename(path)}: a value is not finite")
    if not np.all(np.diff(d[:, 0]) > 0):
        raise ValueError(f"{os.path.basename(path)}: time does not rise")
    return d


def window_periods(t, vd, tw):
    """(pa, pb, end) of the window opening at tw (s): NA periods from its first zero crossing,
    either way, the next NB, and the time of the last crossing; None if the data end first."""
    tc = crossings(t, vd, tw, 1 + 2 * (NA + NB))
    if tc is None:
        return None
    return tc[2 * NA] - tc[0], tc[2 * (NA + NB)] - tc[2 * NA], tc[2 * (NA + NB)]


def deck_windows(run_dir):
    """The windows named in the run's deck, [(name, 't_ns')], or None without the deck."""
    deck = os.path.join(run_dir, "run.sp")
    if not os.path.exists(deck):
        return None
    return re.findall(r"^\s*meas tran sa_(\w+) PP v\(vd\) FROM=([\d.]+)n", open(deck).read(),
                      re.M | re.I)


def conduction_of(d, loop=True):
    """{window: (deg vs vth m1, m2, deg vs vts m1, m2)} and the core current (A, from the coil's
    centre tap) over band 8's fine 512 window's figure periods, from the pair data; or an error
    string."""
    t, vd = d[:, 0], d[:, 1]
    out = {}
    for name, _, _, tw, _ in windows(loop):
        tc = crossings(t, vd, tw * 1e-9, 1 + 2 * (NA + NB))
        if tc is None:
            return f"window {name}: fewer than {1 + 2 * (NA + NB)} zero crossings in osc_pair.dat"
        a, b = tc[2 * NA], tc[2 * (NA + NB)]
        out[name] = tuple(conduction_deg(t, d[:, g], d[:, h], a, b)
                          for h, g in ((3, 2), (6, 5), (4, 2), (7, 5)))
        if name == osc_deck.win(8, 512):
            s = (t >= a) & (t <= b)
            ts = np.concatenate(([a], t[s], [b]))
            cs = np.concatenate(([np.interp(a, t, d[:, 8])], d[s, 8], [np.interp(b, t, d[:, 8])]))
            core = np.trapezoid(cs, ts) / (b - a)
    return out, core


def conduction(run_dir, loop=True):
    """conduction_of the run's osc_pair.dat; an error string if it is missing or garbled."""
    try:
        return conduction_of(read_pair(os.path.join(run_dir, "osc_pair.dat")), loop)
    except ValueError as e:
        return str(e)


def search(reads):
    """The logic's binary search over 4 bits from [(code, swing_hi high)]: the trial codes it
    would set and its result (the highest code whose swing_hi stays low, 0 if none)."""
    res, q, codes = 0, 8, []
    for k, (_, hi) in enumerate(reads):
        codes.append(q)
        if not hi:
            res = q
        q = (res if hi else q) | ((4 >> k) if k < 3 else 0)
    return codes, q


def last_switch(t, shi, a, b):
    """Time of swing_hi's last crossing of half vdd in [a, b] (ns), or None."""
    s = (t >= a) & (t <= b)
    x = shi[s] - 0.5
    i = np.nonzero((x[:-1] < 0) != (x[1:] < 0))[0]
    return t[s][i[-1] + 1] if len(i) else None


def read_unsettled(high, margin, prev):
    """Whether a read (swing_hi high or low) was taken on a margin still moving toward the other
    decision: margin (mV, pk - rh over the read's last ns) within READ_NEAR, moving by more than
    READ_MOVE_MAX since the ns before (prev). The comparator trips a few mV from zero average
    margin (the hold node's ripple), so the margin's sign is not the decision."""
    move = margin - prev
    toward = move < 0 if high else move > 0
    return toward and abs(move) > READ_MOVE_MAX and abs(margin) < READ_NEAR


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    log = sys.argv[1] if len(sys.argv) > 1 else os.path.join(run_dir, "run.log")
    meas, failed = read_measures(log)
    if failed:
        print("osc_post: failed measures:\n  " + "\n  ".join(failed), file=sys.stderr)
        return 1
    try:
        pair = read_pair(os.path.join(run_dir, "osc_pair.dat"))
    except ValueError as e:
        print(f"osc_post: {e}", file=sys.stderr)
        return 1
    try:
        dc = np.loadtxt(os.path.join(run_dir, "osc_cal.dat"), skiprows=1)
        tcal, shi = dc[:, 0] * 1e9, dc[:, 1]
    except (OSError, ValueError, IndexError) as e:
        print(f"osc_post: osc_cal.dat: {e}", file=sys.stderr)
        return 1
    if "osc_loop_point" not in meas:
        print("osc_post: missing measure 'osc_loop_point'", file=sys.stderr)
        return 1
    loop = meas["osc_loop_point"] > 0.5
    tl = windows(loop)
    ran = deck_windows(run_dir)
    every = [(n, f"{tw:.2f}") for n, _, _, tw, _ in osc_deck.timeline()[0]]
    if ran is not None and ran != every:
        print("osc_post: the deck's windows are not benches/osc_deck.py's (regenerate "
              "benches/osc.sp)", file=sys.stderr)
        return 1
    WINDOWS = [n for n, _, _, _, _ in tl]
    t_win = {n: tw for n, _, _, tw, _ in tl}
    code_of = {n: c for n, _, _, _, c in tl}
    band_of = {n: st[0] for n, st, _, _, _ in tl}

    f, bad, drift = {}, [], {}
    for w in WINDOWS:
        try:
            sa, sb = meas[f"sa_{w}"], meas[f"sb_{w}"]
        except KeyError as e:
            print(f"osc_post: missing measure {e}", file=sys.stderr)
            return 1
        per = window_periods(pair[:, 0], pair[:, 1], t_win[w] * 1e-9)
        if per is None:
            print(f"osc_post: window {w}: fewer than {1 + 2 * (NA + NB)} zero crossings",
                  file=sys.stderr)
            return 1
        pa, pb, end = per
        if not (pa > 0 and pb > 0):
            print(f"osc_post: window {w}: no periods (pa {pa}, pb {pb})", file=sys.stderr)
            return 1
        fa, fb = NA / pa, NB / pb                                    # Hz
        drift[w] = (fb - fa) / 1e6 / ((pa + pb) / 2 * 1e9)          # MHz/ns
        f[w] = fb / 1e9                                              # GHz
        why = []
        if abs(drift[w]) > DRIFT_MAX:
            why.append(f"frequency still moving {drift[w]:+.2f} MHz/ns "
                       f"({fa / 1e9:.5f} -> {fb / 1e9:.5f} GHz)")
        if sb < SWING_MIN:
            why.append(f"no oscillation: swing {sb * 1e3:.1f} mVpp")
        elif sb < DECAY_MIN * sa:
            why.append(f"swing dying: {sa:.3f} -> {sb:.3f} Vpp")
        if why:
            bad.append(f"window {w} not settled: " + "; ".join(why))
        if end * 1e9 > t_win[w] + osc_deck.W + 1e-3:
            bad.append(f"window {w}: its periods end at {end * 1e9:.3f} ns, past the window's end "
                       f"({t_win[w] + osc_deck.W:.3f} ns, the next change)")

    unsettled = len(bad)
    win = osc_deck.win
    f0 = [f[win(b, 0)] for b in BANDS]                               # fine 0, vp = vref
    f1 = [f[win(b, 1023)] for b in BANDS]                            # fine 1023
    fm = {b: f[win(b, 512)] for b in (8, 15) if win(b, 512) in f}   # fine 512

    rng = [(f1[b] - f0[b]) * 1e3 for b in BANDS]                       # MHz
    steps = [(f0[b + 1] - f0[b]) * 1e3 for b in range(15)] + \
            [(f1[b + 1] - f1[b]) * 1e3 for b in range(15)]
    overlap = [100 * (f1[b] - f0[b + 1]) * 1e3 / min(rng[b], rng[b + 1]) for b in range(15)]
    miss = {w: abs(drift[w]) * TAU_TAIL for w in drift}                  # MHz
    bound = [overlap[b] - 100 * (miss[win(b, 1023)] + miss[win(b + 1, 0)])
             / min(rng[b], rng[b + 1]) for b in range(15)]
    ratio = [min(rng[b], rng[b + 1]) / ((f0[b + 1] - f0[b]) * 1e3) for b in range(15)]
    lsb_mean = [r * 1e3 / 1023 for r in rng]                            # kHz
    # the steepest stretch resolved: mean slope of each half of the range where fine 512 was run
    # (bands 8 and 15, band 15 at the loop bench's points alone: the slope grows with f^3, so the
    # lowest bands never set the largest)
    half = []
    for b in fm:
        half += [(fm[b] - f0[b]) * 1e6 / 512, (f1[b] - fm[b]) * 1e6 / 511]
    worst = max(drift, key=lambda w: abs(drift[w]))

    # the core's operating point in every band window: tail headroom over the tail's own Vdsat in
    # that window, the pair's peak overdrive, and its least Vgs less Vth (below zero: off between
    # the peaks)
    if meas.get("start_max_share", 1.0) > 0.1:
        bad.append(f"start rose to {meas.get('start_max_share')} of vdd during the windows: the "
                   "regulator was not in its run state")
    if meas.get("pair_vgs_model_err_mv", 1e9) > VGS_ERR_MAX:
        bad.append(f"the model's vgs of xosc.xm1 is {meas.get('pair_vgs_model_err_mv')} mV off "
                   "its gate-to-tail voltage: the pair data may not be the pair's own")
    bandwin = [w for w in WINDOWS if w.startswith("b")]
    own = [w for w in bandwin if band_of[w] == code_of[w]]
    other = [w for w in bandwin if band_of[w] != code_of[w]]
    try:
        vth = meas["pair_vth_mv"] / 1e3
        vg_run = meas["vg_run"]
        vt = {w: meas[f"vt_{w}"] for w in bandwin}
        vq = {w: meas[f"vq_{w}"] for w in bandwin}
        gx = {w: meas[f"gx_{w}"] for w in bandwin}
        gn = {w: meas[f"gn_{w}"] for w in bandwin}
        forced = meas["tail_trim_forced"] > 0.5
        held = meas["held_code"]
        meas["held_code_err"]
        cal = {}
        for b in SEARCHED:
            x = f"b{b:02d}"
            cal[b] = dict(
                code=meas[f"tail_trim_{x}_code"],
                reads=[(meas[f"cal_{x}_code_{k}"], meas[f"cal_{x}_hi_{k}"])
                       for k in range(osc_deck.TRIALS)],
                margins=[meas[f"cal_margin_mv_{x}_{k}"] for k in range(osc_deck.TRIALS)],
                prevs=[meas[f"cal_prev_mv_{x}_{k}"] for k in range(osc_deck.TRIALS)],
                m_set=meas[f"cal_margin_mv_{x}_set"],
                sh=meas[f"swing_hi_at_{x}_code"])
    except KeyError as e:
        print(f"osc_post: missing measure {e}", file=sys.stderr)
        return 1
    headroom = {w: (vt[w] - vq[w]) * 1e3 for w in bandwin}
    ov = {b: max(gx[w] for w in bandwin if band_of[w] == b) - vth for b in BANDS}
    off = max(gn[w] for w in bandwin) - vth

    # each search: every read a clean level whose decision holds once osc_pk settles, the trial
    # codes and the result the logic's search from those reads; the read at the result against
    # osc_pk's settled margin in the first window after the search (same state)
    if forced:
        print(f"osc_post: tail_trim forced to {int(cal[8]['code'])}: the searches' reads are "
              "not used", file=sys.stderr)
    read_err = {}
    for b in SEARCHED:
        c = cal[b]
        code, reads, m_set, sh = c["code"], c["reads"], c["m_set"], c["sh"]
        at_result = [k for k, (q, hi) in enumerate(reads) if int(q) == int(code) and hi < 0.5]
        read_err[b] = c["margins"][at_result[-1]] - m_set if at_result else None
        for k, ((q, hi), m, p) in enumerate(zip(reads, c["margins"], c["prevs"])):
            print(f"osc_post: band {b} search read {k}: code {int(q)}, swing_hi "
                  f"{'high' if hi >= 0.5 else 'low'}, pk - rh {m:+.1f} mV ({m - p:+.1f} over "
                  "its last ns)", file=sys.stderr)
        print(f"osc_post: band {b} at its result {int(code)}: swing_hi "
              f"{'high' if sh >= 0.5 else 'low'}, pk - rh {m_set:+.1f} mV", file=sys.stderr)
        if forced:
            continue
        tc0, rd = osc_deck.timeline()[1][b]
        starts = [tc0 if tc0 > 0 else osc_deck.T_EN] + rd[:-1]
        for k, ((q, hi), m, p) in enumerate(zip(reads, c["margins"], c["prevs"])):
            sw = last_switch(tcal, shi, starts[k], rd[k])
            print(f"osc_post: band {b} search read {k}: swing_hi last switched "
                  + ("never" if sw is None else f"{sw - starts[k]:.2f} ns") + " after the trial's "
                  "change", file=sys.stderr)
            if 0.25 < hi < 0.75:
                bad.append(f"band {b} search read {k} (code {int(q)}): swing_hi at {hi:.2f} of "
                           "vdd, neither low nor high")
            elif (m < -READ_CONTRA) if hi >= 0.5 else (m > READ_CONTRA):
                bad.append(f"band {b} search read {k} (code {int(q)}): swing_hi "
                           f"{'high' if hi >= 0.5 else 'low'} at pk - rh {m:+.1f} mV: the "
                           "comparator had not followed, a trial too short")
            elif read_unsettled(hi >= 0.5, m, p):
                bad.append(f"band {b} search read {k} (code {int(q)}): swing_hi "
                           f"{'high' if hi >= 0.5 else 'low'} at pk - rh {m:+.1f} mV, still "
                           f"moving {m - p:+.1f} mV/ns: a trial too short")
        codes, result = search([(q, hi >= 0.5) for q, hi in reads])
        if [int(q) for q, _ in reads] != codes or int(code) != result:
            bad.append(f"band {b} search: trial codes {[int(q) for q, _ in reads]} and result "
                       f"{int(code)}, the search's from these reads are {codes} and {result}")
        if read_err[b] is not None and abs(read_err[b]) > READ_ERR_MAX:
            bad.append(f"band {b} search: the read at code {int(code)} was {read_err[b]:+.1f} mV "
                       f"off osc_pk's settled margin there ({m_set:+.1f} mV): a trial too short")
        if code > 0 and sh > 0.5 and m_set > MARGIN_RES:
            bad.append(f"swing_hi high at band {b}'s calibrated code {int(code)}, "
                       f"{m_set:+.1f} mV over its reference: the search chose too high a code")
    if not (0 <= held <= 15 and held == int(held)):
        bad.append(f"the held table's code reads {held}: not a code")

    cond = conduction_of(pair, loop)
    if isinstance(cond, str):
        print(f"osc_post: {cond}", file=sys.stderr)
        return 1
    cond, core_ma = cond[0], -cond[1] * 1e3
    try:
        cmax, cworst, cdev = worst_conduction({w: c[:2] for w, c in cond.items()})
        cvts = worst_conduction({w: c[2:] for w, c in cond.items()})[0]
        cown = worst_conduction({w: cond[w][:2] for w in own})[0]
    except ValueError as e:
        print(f"osc_post: {e}", file=sys.stderr)
        return 1
    for w in WINDOWS:
        c = cond[w]
        print(f"osc_post: window {w} (band {code_of[w]}'s code): drift {drift[w]:+.2f} MHz/ns, "
              f"conduction {c[0]:.1f} / {c[1]:.1f} deg (m1 / m2, vs vth), "
              f"{c[2]:.1f} / {c[3]:.1f} deg (vs vts)", file=sys.stderr)

    fig = [
        ("conduction_deg", cmax),
        ("conduction_vts_deg", cvts),
        ("conduction_own_deg", cown),
        ("f_low_ghz", min(f0)),
        ("f_high_ghz", max(f1)),
        ("overlap_pct", min(overlap)),
        ("overlap_bound_pct", min(bound)),
        ("fine_lsb_khz", max(lsb_mean)),
        ("fine_lsb_max_khz", max(half)),
        ("band_step_min_mhz", min(steps)),
        ("band_step_max_mhz", max(steps)),
        ("fine_range_min_mhz", min(rng)),
        ("fine_range_max_mhz", max(rng)),
        ("fine_range_steps_min", min(ratio)),
    ]
    if loop:
        k = {n: f[n] for n in KWIN}
        kvp = {p: (k[f"k{p}h"] - k[f"k{p}l"]) * 1e3 / VP_STEP for p in (0, 3, 7)}
        shift = (max(k[f"k{p}m"] for p in (0, 3, 4, 7))
                 - min(k[f"k{p}m"] for p in (0, 3, 4, 7))) * 1e3
        fig += [("ptrim_shift_mhz", shift),
                ("kvp_mhz_per_v", kvp[3]),
                ("kvp_p0_mhz_per_v", kvp[0]),
                ("kvp_p3_mhz_per_v", kvp[3]),
                ("kvp_p7_mhz_per_v", kvp[7])]
    else:
        print("osc_post: not a loop bench point: ptrim and Kvp windows not run (they feed only "
              "budgets, which the loop's corners set)", file=sys.stderr)
    fig += [
        ("swing_vpp", meas["swing_vpp"]),
        ("swing_min_vpp", min(meas[f"sb_{w}"] for w in own)),
        ("swing_max_vpp", max(meas[f"sb_{w}"] for w in own)),
        ("swing_at_b08_code_min_vpp", min(meas[f"sb_{w}"] for w in other)),
        ("swing_at_b08_code_max_vpp", max(meas[f"sb_{w}"] for w in other)),
        ("swing_hi_at_code", cal[8]["sh"]),
        ("cal_margin_settled_mv", cal[8]["m_set"]),
        ("vg_run_mv", vg_run * 1e3),
        ("tail_vdsat_min_mv", min(vq.values()) * 1e3),
        ("tail_vdsat_max_mv", max(vq.values()) * 1e3),
        ("tail_headroom_mv", min(headroom[w] for w in own)),
        ("tail_headroom_min_mv", min(headroom[w] for w in own)),
        ("tail_headroom_max_mv", max(headroom[w] for w in own)),
        ("tail_headroom_at_b08_code_min_mv", min(headroom[w] for w in other)),
        ("tail_headroom_at_b08_code_max_mv", max(headroom[w] for w in other)),
        ("pair_peak_ov_min_mv", min(ov.values()) * 1e3),
        ("pair_peak_ov_max_mv", max(ov.values()) * 1e3),
        ("pair_vgs_min_less_vth_mv", off * 1e3),
        ("core_ma", core_ma),
        ("settle_drift_max_mhz_per_ns", abs(drift[worst])),
        ("settle_miss_max_mhz", max(miss.values())),
        ("windows_unsettled", unsettled),
        ("f_b08_f512_ghz", fm[8]),
    ]
    if 15 in fm:
        fig.append(("f_b15_f512_ghz", fm[15]))
    for b in OWN:
        ws = [w for w in own if band_of[w] == b]
        x = f"b{b:02d}"
        fig += [(f"conduction_own_{x}_deg", max(max(cond[w][:2]) for w in ws)),
                (f"swing_own_{x}_min_vpp", min(meas[f"sb_{w}"] for w in ws)),
                (f"swing_own_{x}_max_vpp", max(meas[f"sb_{w}"] for w in ws)),
                (f"tail_headroom_own_{x}_mv", min(headroom[w] for w in ws))]
        if read_err[b] is not None:
            fig.append((f"cal_read_err_{x}_mv", read_err[b]))
        else:
            print(f"osc_post: band {b}: no read at the result (every read high: code 0)",
                  file=sys.stderr)
    for name, v in fig:
        print(f"{name} = {v:.6g}")
    # the tuning table for the loop model (GHz), band by band
    for b in BANDS:
        print(f"f_b{b:02d}_f0000_ghz = {f0[b]:.6g}")
        print(f"f_b{b:02d}_f1023_ghz = {f1[b]:.6g}")
    for b in BANDS:
        print(f"pair_peak_ov_b{b:02d}_mv = {ov[b] * 1e3:.4g}")
    for b in BANDS:
        c = max(max(cond[w][:2]) for w in bandwin if band_of[w] == b)
        print(f"conduction_b{b:02d}_deg = {c:.4g}")
    print(f"osc_post: largest conduction {cmax:.1f} deg in window {cworst}, m{cdev}",
          file=sys.stderr)
    print(f"osc_post: largest drift {drift[worst]:+.2f} MHz/ns in window {worst}", file=sys.stderr)
    if bad:
        print("osc_post: FAIL (no figure above may be trusted):\n  "
              + "\n  ".join(bad), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
