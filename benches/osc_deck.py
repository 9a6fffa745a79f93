#!/usr/bin/env python3
"""Writes benches/osc.sp, the osc bench's deck, from the schedule below.

    python3 benches/osc_deck.py            rewrite benches/osc.sp

The schedule is a list of code changes, each followed by its settling time and one window, and of
the calibration's searches; the deck's sources (PWL), its stops and its measures are all written
from it, so they cannot disagree.
"""
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "osc.sp")

T_EN = 1.0          # ns, enable
# The logic's calibration (rtl/pll_ctrl.sv, S_AMP and S_RECAL): a binary search of tail_trim over
# 4 bits on osc_pk's swing_hi, from code 8 with no bit kept, at band 8 after the cold start, and
# again from code 8 at the band that the band search chose. Band 8 at its own code is the cold
# start's result (the same search at the same state), so band 8 is searched once.
TRIALS = 4
PTRIM = 3           # the logic's table ptrim at bands 4-11, band 8's calibration among them;
                    # bands 0-3 hold 4 and bands 12-15 hold 2, which the deck cannot set
                    # (ptrim bits 0 and 1 share one net in the osc instance); at vp = vref ptrim
                    # moves f by at most ~2.9 MHz over its whole range
CAL_STATE = (8, 512, PTRIM, 0.0)
# Bands 0 and 15 are calibrated at the fine end where each alone serves (the range's ends, where
# the hop rule cannot move the code toward mid).
RECAL = {0: (0, 0, PTRIM, 0.0), 15: (15, 1023, PTRIM, 0.0)}
# osc_pk's coupling nodes start from 0 V at enable (its vb divider is off in standby) and charge
# toward vb through 100 kohm: at ss -40 C, code 13, band 8, pk - rh reads 6 mV short 40 ns after
# enable, 2 at 50 and 0.5 at 60 (scratch runs on the cells of 0762fb4; with 300 kohm it was 18 mV
# short at 70 ns). A code step's swing settles within 2 ns (typ 27 C, steps of 4, 2 and 1 codes:
# flat to 0.3 % from 1.5-2 ns on) and the hold node follows a falling swing at ~0.17 mV/ps.
# A read short of settling errs toward the code it left; the post script checks each read's
# last-ns move and holds the read at each search's result against osc_pk's margin in the window
# that follows, at the same state.
T_FIRST = 60.0      # ns from enable to the first read, at code 8
T_TRIAL = 8.0       # ns from a code change to its read
T_CODE = 4.0        # ns from a search's result to its first window (swing and tail node ~2-4 ns)
NA, NB = 2, 2       # periods a window: the check group, then the figure group (even counts, so the
                    # divider's kickback, which alternates period to period by ~0.01 ps, cancels;
                    # two figure periods read within 0.15 MHz of four)
W = 0.68            # ns a window: up to half a period to the first zero crossing, either way,
                    # then NA + NB periods (0.64 ns at 7.0 GHz; periods past W fail the run)
SPLIT = 0.3         # ns into a window where the swing's second reading starts
# Band 8, fine 512 at band 8's code: (name, (band, fine, ptrim, dvp), ns settled before the
# window). These feed only budgets (Kvp, ptrim's shift) and run last, at the loop bench's points
# alone. A ptrim change with vp off vref leaves a slow tail (ss -40 C: 3 to 7 at +0.15 V read
# +4.7 MHz/ns after 1.25 ns; 7 at -0.15 V to 0 at vref -16 MHz, still 6 MHz 7 ns later); in this
# order only k0h's ptrim change is off vref.
KVP = [("k3m", (8, 512, 3, 0.0), None),
       ("k3l", (8, 512, 3, -0.15), 1.25),
       ("k3h", (8, 512, 3, 0.15), 1.5),
       ("k0h", (8, 512, 0, 0.15), 3.0),       # ptrim off vref: -1.2 MHz/ns after 2.2 ns
       ("k0m", (8, 512, 0, 0.0), 1.25),
       ("k0l", (8, 512, 0, -0.15), 1.25),
       ("k4m", (8, 512, 4, 0.0), 1.5),
       ("k7m", (8, 512, 7, 0.0), 1.5),
       ("k7h", (8, 512, 7, 0.15), 2.0),       # ptrim 7 moves f most: -1.7 MHz/ns after 1.5 ns
       ("k7l", (8, 512, 7, -0.15), 2.5)]      # -1.8 MHz/ns after 2.0 ns
# The loop bench's points (signoff/bench_loop.toml: each corner at its own temperature), told
# apart in the deck by the kit's sg13g2_lv_nmos_toxo (1.04 ss, 1.0 tt, 0.96 ff) and temper.
LOOP_POINTS = {"ss": 125, "tt": 27, "ff": -40}
SET_KVP = 2.2       # ns, a ptrim or vp change outside these
# ns after a bank bit, from the drift of two-period groups at ss and tt -40 C (the slowest):
# a bit cleared (capacitor in) leaves the frequency creeping up, 2.7-5 MHz/ns 2 ns after a clear of
# bits 0-1 at ss -40 C, under 1.0 after 4.0-4.25 ns, bit 2 under 0.35 after 5.0; a bit set
# overshoots and then relaxes down for several ns, the wider the bit the longer (ss -40 C: bit 2
# -2.0 MHz/ns 4.0 ns after its set, -0.4 after 6.0; bit 3 -2.8 at 5.0, 0.0 at 7.0; bit 0 under 0.3
# after 2.0, bit 1 under 0.6 after 2.75). Bit 3 is cleared only with a fine step.
SET_BIT = {0: 2.0, 1: 2.75, 2: 6.0, 3: 7.0}
CLR_BIT = {0: 4.0, 1: 4.25, 2: 5.0, 3: 4.25}
SET_MULTI = 6.5                     # ns after several bank bits at once (8 to 15: -0.6 MHz/ns at ss -40 C)
# DAC pole ~85 MHz: 512 to 0 read 1.4 MHz/ns after 5.5 ns (tt 27 C, the slowest); 0 to 1023 0.6
# after 10 ns at ff 125 C, the slowest; 1023 to 0 as 0 to 1023. 0 to 512 at band 15, the band's
# steep half, read +2.4 MHz/ns after 7.0 ns (typ 27 C).
SET_FINE = {(512, 0): 6.0, (0, 1023): 10.0, (1023, 0): 10.0, (0, 512): 9.5}

def win(band, fine):
    return f"b{band:02d}f{fine:04d}"


# Band 15 at fine 512 feeds only the fine LSB's budget, and runs with them.
LOOP_ONLY = {win(15, 512)} | set(n for n, _, _ in KVP)

# Band orders of least settling under the tables above (a search over every order; bit 3 cleared
# only with a fine step). Band 0's search opens the fine 0 sweep, band 15's follows the fine 1023
# sweep; bands 0 and 15 run at their own codes, the rest at band 8's.
SWEEP_F0 = [0, 2, 3, 1, 5, 4, 6, 7, 14, 12, 13, 9, 8, 10, 11]
SWEEP_F1 = [4, 5, 7, 6, 2, 3, 1, 0, 14, 12, 13, 9, 8, 10, 11]


def schedule():
    """[("search", band, state) or ("window", name, state, settle or None, code)] in time order;
    code is the band whose search set the tail code that the window runs."""
    def sweep(bands, fine):
        out = []
        for b in bands:
            if b == 0 and fine == RECAL[0][1]:
                out.append(("search", 0, RECAL[0]))
            out.append(("window", win(b, fine), (b, fine, PTRIM, 0.0), None, 0 if b == 0 else 8))
        return out
    s = [("search", 8, CAL_STATE), ("window", win(8, 512), CAL_STATE, None, 8)]
    s += sweep(SWEEP_F0, 0) + sweep(SWEEP_F1, 1023)
    s += [("search", 15, RECAL[15]), ("window", win(15, 1023), RECAL[15], None, 15),
          ("window", win(15, 0), (15, 0, PTRIM, 0.0), None, 15),
          ("window", win(15, 512), (15, 512, PTRIM, 0.0), None, 15)]
    s += [("window", n, st, own, 8) for n, st, own in KVP]
    return s


def settle(a, b):
    """Settling time after the change from state a to state b."""
    t = 0.0
    if a[1] != b[1]:
        t = max(t, SET_FINE[(a[1], b[1])])
    bits = a[0] ^ b[0]
    each = [CLR_BIT[k] if a[0] >> k & 1 else SET_BIT[k] for k in range(4) if bits >> k & 1]
    if each:
        t = max(t, *each)
    if len(each) > 1:
        t = max(t, SET_MULTI)
    if a[2:] != b[2:]:
        t = max(t, SET_KVP)
    return t


def timeline():
    """(windows, searches, sets, t_loop, t_end): windows [(name, state, t_change, t_window,
    code)]; searches {band: (t_change, [t_read])}; sets [(t, band)], where a window's change
    also sets that band's code; t_loop the change into the first loop-point window; t_end the end
    of the last window."""
    out, cal, sets, prev, t, code, fresh = [], {}, [], None, 0.0, None, False
    knames = LOOP_ONLY
    t_loop = None
    for item in schedule():
        if item[0] == "search":
            _, band, st = item
            if prev is None:
                t0 = T_EN + T_FIRST
                cal[band] = (0.0, [t0 + k * T_TRIAL for k in range(TRIALS)])
            else:
                t0 = t + max(T_TRIAL, settle(prev, st))
                cal[band] = (t, [t0 + k * T_TRIAL for k in range(TRIALS)])
            t, prev, code, fresh = cal[band][1][-1], st, band, True
            continue
        _, name, st, own, wcode = item
        tc = t
        if name in knames and t_loop is None:
            t_loop = tc
        if wcode != code:
            sets.append((tc, wcode))
            code, fresh = wcode, True
        s = own if own is not None else settle(prev, st)
        if fresh:
            s = max(s, T_CODE)
        t = tc + s
        out.append((name, st, tc, t, code))
        t += W
        prev, fresh = st, False
    return out, cal, sets, t_loop, t


def pwl(points):
    """points: [(t_ns, v_expr)] with a step at each t (50 ps edges)."""
    txt, last = ["0n", points[0][1]], points[0][1]
    for t, v in points[1:]:
        if v != last:
            txt += [f"{t:.2f}n", last, f"{t + 0.05:.2f}n", v]
            last = v
    return "pwl(" + " ".join(txt) + ")"


def wrap(line, width=98):
    words, out, cur = line.split(" "), [], ""
    for w in words:
        if len(cur) + len(w) + 1 > width:
            out.append(cur)
            cur = "+ " + w
        else:
            cur = (cur + " " + w) if cur else w
    out.append(cur)
    return "\n".join(out)


def control_events(cal, sets, t_loop):
    """The control block's stops in time order: (t, kind, band, k); kind start (a search from
    code 8), read, set (a band's code back) or loop (the end of the transient but at the loop
    bench's points, where the stops after it follow)."""
    ev = []
    for band, (tc, rd) in cal.items():
        if tc > 0:
            ev.append((tc, "start", band, None))
        ev += [(t, "read", band, k) for k, t in enumerate(rd)]
    ev += [(t, "set", band, None) for t, band in sets]
    ev.append((t_loop, "loop", None, None))
    return sorted(ev, key=lambda e: (e[0], e[1] != "loop"))


def search_lines(band, k):
    """One read of a search: swing_hi at the stop, the bit kept or not, the next trial set."""
    b = f"b{band:02d}"
    bit = (4 >> k) if k < TRIALS - 1 else 0
    return f"""let n = length(time) - 1
let hi = v(swing_hi)[n] / vddv
let mg = v(pkrh)[n] * 1000
let tq = time[n] * 1e9
echo "cal_{b} read {k} at $&tq ns: code $&q, swing_hi $&hi of vdd, pk - rh $&mg mV"
echo "cal_{b}_code_{k} = $&q"
echo "cal_{b}_hi_{k} = $&hi"
if hi > 0.25
  if hi < 0.75
    let bad = 1
  end
end
if hi < 0.5
  let res = q
end
if hi >= 0.5
  let q = res
end
let q = q + {bit}
if forced = 0
  alter vcode dc = $&q
end"""


def main():
    tl, cal, sets, t_loop, t_end = timeline()
    ev = control_events(cal, sets, t_loop)
    changes = [(0.0, CAL_STATE)] + [(tc, st) for _, st, tc, _, _ in tl]
    for band, (tc, _) in cal.items():
        if tc > 0:
            changes.append((tc, RECAL[band]))
    changes.sort(key=lambda x: x[0])
    V = "{vdd}"

    def src(fn):
        return pwl([(t, fn(st)) for t, st in changes])

    bands = [src(lambda st, k=k: "0" if (st[0] >> k) & 1 else V) for k in range(4)]   # complement
    flo = src(lambda st: "0" if st[1] == 1023 else V)                                  # complement
    fhi = src(lambda st: "0" if st[1] >= 512 else V)
    ptl = src(lambda st: "0" if st[2] & 3 else V)                                       # bits 0, 1
    pth = src(lambda st: "0" if st[2] & 4 else V)                                       # bit 2
    vp = pwl([(t, f"{st[3]:g}") for t, st in changes])                                  # vp = vref + dvp
    en = f"pwl(0 0 {T_EN:g}n 0 {T_EN + 0.05:g}n {V})"
    t_stop = t_loop
    reads = ", ".join(f"{t:.2f}" for t in cal[8][1])
    recal = "; ".join(f"band {b}: " + ", ".join(f"{t:.2f}" for t in cal[b][1]) for b in (0, 15))
    loop_sel = " : ".join(
        f"(abs(sg13g2_lv_nmos_toxo - {x}) < 0.02 ? (abs(temper - {LOOP_POINTS[p]}) < 1 ? 1 : 0)"
        for p, x in (("ss", 1.04), ("ff", 0.96), ("tt", 1.0))) + " : 0" + ")" * 3

    d = []
    d.append(f"""* osc bench: wink-lock oscillator, tail_trim calibrated as the logic does at bands 8, 0 and 15, every band at both fine ends, ptrim and Kvp
* Generated by benches/osc_deck.py from its schedule; edit the generator, not this deck.
*
* osc + coil (models/coil.sp, centre tap on its own vdd source, so the core current is measured)
* + loads as in the loop: 20 fF a side for the PHY's clock buffer, and the divider's first stage
* (div_cml, enabled with the core) with its own load, div_buf, whose output carries the first
* div_tspc's clock gates (~12 fF).
* The IP's own blocks feed the core: bias (ibias_osc, ibias_reg, vref, vtc), osc_reg (vg, start)
* and osc_pk (swing_hi). Ideal sources only at the IP's ports: supply, en, the codes through kit
* cells (PWLs and B-sources holding the complement), and vp as vref plus the bench's Kvp steps.
* fine0..8 share one driver and ptrim0/1 share one, since codes 0/512/1023 and ptrim 0/3/4/7 are
* all that this bench sets.
*
* Calibration as the logic's (rtl/pll_ctrl.sv): tail_trim 8 from enable; at band 8, fine 512,
* ptrim {PTRIM}, the control block reads swing_hi at {reads} ns, keeps a bit whose
* swing_hi reads low, sets the next bit, and holds the result from the last read on ({T_FIRST:g} ns to
* the first read, {T_TRIAL:g} ns a trial). The same search from code 8 again at band 0, fine 0 and at
* band 15, fine 1023, the logic's re-calibration at a chosen band; reads at
* {recal} ns.
* Bands 0, 8 and 15 run at their own codes, the other bands at band 8's. tailforce >= 0 holds one
* code from enable and skips every search (a code chosen at another temperature).
* held_code_err: band 8's code less benches/tail_code.inc's at this point (Xheld, as every other
* deck holds it).
*
* Every window reads the tank after its settling time, as two groups of periods of v(tp)-v(tn):
* {NA} periods (the check) then the next {NB} (the figure), timed by benches/osc_post.py from the
* zero crossings in osc_pair.dat (ngspice's TRIG/TARG with TD read up to 35 fs off where a
* crossing fell just after TD), and the swing over each (sa_, sb_, whose FROM opens the window).
* benches/osc_post.py accepts a window only if the two groups agree (drift <= 2 MHz/ns) and the
* swing is neither dying nor gone; any other window fails the run by name, none is dropped.
* Order: band 8's search; band 8 at fine 512; fine 0 over every band, band 0's search first,
* then fine 1023 (one bank bit a step but with a fine step, orders of least settling); band 15's
* search, band 15 at fine 1023 and 0. At the loop bench's points alone (isloop) the transient goes
* on from {t_loop:.2f} to {t_end:.2f} ns for what feeds only budgets: band 15 at fine 512, and the
* ptrim and vp windows (k<ptrim><vp>) at band 8's code. Band windows also read the tail node
* (vt_), the tail's own Vdsat (vq_) and the pair's largest and least Vgs (gx_, gn_).
* Class C: the pair's own gate-source voltage and threshold (PSP operating-point outputs vgs, vth
* with back and drain bias, vts with back bias alone) are written to osc_pair.dat; the post
* script takes each window's share of the {NB} figure periods with vgs above vth.
* The measures run after the whole transient (in the control block: deck measures would run at
* the first stop). Trap, one fixed maximum step of 2.5 ps, as in every 8 GHz deck of the project.

Vdd vdd 0 {{vdd}}
Vct vct 0 {{vdd}}
Xcoil tp tn vct coil
Cphy_p tp 0 20f
Cphy_n tn 0 20f
Xdcml tp tn c2p c2n en vdd 0 div_cml
Xdbuf c2p c2n d2 d2b vdd 0 div_buf
Cd2 d2 0 12f
* differential probe for the measures (ngspice allows at most 99 par() calls in a deck)
Evd vd 0 tp tn 1

* the IP's own bias, regulator and swing detector; bias is on from the operating point
""")
    d.append(wrap(f"Ven en 0 {en}"))
    d.append(f"""Xbias vdd ibias ibcp ibreg vref vtc fst vdd 0 bias
* the pump's tail diode as the load of ibias_cp
XMcp ibcp ibcp 0 0 sg13_lv_nmos w=16u l=2u ng=2 m=2 ad=4.24p as=4.24p pd=25.1u ps=25.1u
Xreg en vg start ibreg fst vdd 0 osc_reg
Xpk tp tn en swing_hi swing_ok vdd 0 osc_pk
* tail_trim through kit inverters (B-sources hold the complement of the code on ncode): the
* search's trial code (Vcode, set by the control block), or tailforce >= 0
.param tailforce=-1
Vforce nforce 0 {{tailforce}}
Vcode ncq 0 8
Bcode ncode 0 V = v(nforce) >= 0 ? v(nforce) : v(ncq)
* osc_pk's hold node against its hi reference, for the reads' margins
Epkrh pkrh 0 xpk.pk xpk.rh 1
* the held table's code at this point, as every other deck gets it
Xheld hc0 hc1 hc2 hc3 vdd 0 tail_code
* loop bench's point: 1, else 0
Bloop isloop 0 V = {loop_sel}""")
    for k in range(4):
        d.append(f"Btc{k} tc{k} 0 V = {{vdd}} * (1 - floor(v(ncode) / {2 ** k} + 0.01) "
                 f"+ 2 * floor(v(ncode) / {2 ** (k + 1)} + 0.01))")
    d.append("* inv_1: the output stage of buf_1, two devices fewer")
    for k in range(4):
        d.append(f"Xbt{k} tt{k} tc{k} vdd 0 sg13g2_inv_1")
    d.append("""* 0.1 mV differential kick 2 ns after enable (kT/C on the tank; the deck is otherwise symmetric)
Ikick tn tp pwl(0 0 3n 0 3.005n 8u 3.01n 0)
* vp: vref plus the bench's step, vref from the bias cell
Evp vp 0 vref vpo 1""")
    d.append(wrap(f"Vvp 0 vpo {vp}"))
    for k in range(4):
        d.append(wrap(f"Vb{k} bb{k} 0 {bands[k]}"))
        d.append(f"Xib{k} band{k} bb{k} vdd 0 sg13g2_inv_{2 if k == 3 else 1}")
    d.append("* fine0..8: one inv_4 for the nine inv_16 inputs (~0.3 pF)")
    d.append(wrap(f"Vflo flob 0 {flo}"))
    d.append("Xiflo flo flob vdd 0 sg13g2_inv_4")
    d.append(wrap(f"Vfhi fhib 0 {fhi}"))
    d.append("Xifhi fhi fhib vdd 0 sg13g2_inv_1")
    d.append(wrap(f"Vptl ptlb 0 {ptl}"))
    d.append("Xiptl ptl ptlb vdd 0 sg13g2_inv_1")
    d.append(wrap(f"Vpth pthb 0 {pth}"))
    d.append("Xipth pth pthb vdd 0 sg13g2_inv_1")
    m1, m2 = "@n.xosc.xm1.nsg13_lv_nmos", "@n.xosc.xm2.nsg13_lv_nmos"
    mt = "@n.xosc.xmt.nsg13_lv_nmos[vdss]"
    pair = " ".join(f"{m}[{q}]" for m in (m1, m2) for q in ("vgs", "vth", "vts"))
    d.append(f"""
Xosc tp tn vg vp vref ibias vtc band0 band1 band2 band3 flo flo flo flo flo flo flo flo flo fhi
+ ptl ptl pth tt0 tt1 tt2 tt3 start en fst vdd 0 osc
* the pair's Vgs and the tail node, for the class-C and headroom figures
Evgs vgsp 0 xosc.gp xosc.ntail 1

.options method=trap

.control
set noaskquit
save vd vgsp xosc.ntail vg start swing_hi vdd ncode nforce vct#branch pkrh isloop {mt}
save hc0 hc1 hc2 hc3
save {pair}""")
    for t, _, _, _ in ev:
        d.append(f"stop when time = {t:.2f}n")
    held_bits = "\n".join(f"if v(hc{k})[0] > vddv / 2\n  let held = held + {1 << k}\nend" for k in range(4))
    d.append(f"""tran 2.5p {t_end:.2f}n 0 2.5p
let vddv = v(vdd)[0]
let force = v(nforce)[0]
let loop = v(isloop)[0]
echo "osc_loop_point = $&loop"
let forced = 0
if force >= 0
  let forced = 1
end
echo "tail_trim_forced = $&forced"
let held = 0
{held_bits}
echo "held_code = $&held"
* the searches: res holds the bits kept, q the trial; a read inside 0.25-0.75 vdd, where the
* logic's synchroniser could go either way, fails the run
let bad = 0
let res = 0
let q = 8""")
    ind = ""
    for i, (t, kind, band, k) in enumerate(ev):
        b = "" if band is None else f"b{band:02d}"
        lines = [f"* stop {i}: {kind} {b}{'' if k is None else f' read {k}'} at {t:.2f} ns"]
        if kind == "start":
            lines += ["let res = 0", "let q = 8", "if forced = 0", "  alter vcode dc = 8", "end"]
        elif kind == "read":
            lines += search_lines(band, k).split("\n")
            if k == TRIALS - 1:
                lines += [f"let code_{b} = q", "if forced = 1", f"  let code_{b} = force", "end",
                          f"echo \"tail_trim_{b}_code = $&code_{b}\""]
        elif kind == "set":
            lines += ["if forced = 0", f"  alter vcode dc = $&code_{b}", "end"]
        if kind == "loop":
            d += lines + ["if loop > 0.5", "  resume"]
            ind = "  "
            continue
        d += [lines[0]] + [ind + x for x in lines[1:] + ["resume"]]
    d.append(f"""end
if bad = 1
  echo "ERROR: a swing_hi read was neither low nor high"
  quit 1
end
let x = code_b08 - held
echo "held_code_err = $&x"
let x = code_b08
echo "tail_trim_code = $&x\"""")

    def meas_ok(name, scale, out):
        return (f"if {name} = -999\n  echo \"ERROR: measure {name} failed\"\n  quit 1\nend\n"
                f"let x = {name} * {scale}\necho \"{out} = $&x\"")

    kset = LOOP_ONLY
    body = []
    for name, st, tc, tw, code in tl:
        lines = [f"* {name}: change at {tc:.2f} ns, settle {tw - tc:.2f} ns, band {code}'s code",
                 f"meas tran sa_{name} PP v(vd) FROM={tw:.2f}n TO={tw + SPLIT:.2f}n",
                 f"meas tran sb_{name} PP v(vd) FROM={tw + SPLIT:.2f}n TO={tw + W:.2f}n"]
        if name.startswith("b"):
            a, b = tw + SPLIT, tw + W
            lines += [f"meas tran vt_{name} AVG v(xosc.ntail) FROM={a:.2f}n TO={b:.2f}n",
                      f"meas tran vq_{name} AVG {mt} FROM={a:.2f}n TO={b:.2f}n",
                      f"meas tran gx_{name} MAX v(vgsp) FROM={a:.2f}n TO={b:.2f}n",
                      f"meas tran gn_{name} MIN v(vgsp) FROM={a:.2f}n TO={b:.2f}n"]
        if name in kset:
            lines = ["if loop > 0.5"] + ["  " + x for x in lines] + ["end"]
        body += lines
    d += body
    # each search's result against osc_pk's settled margin in the first window after it
    first = {}
    for name, st, tc, tw, code in tl:
        first.setdefault(code, (name, tw))
    a8 = first[8][1]
    d.append("* swing, run level and swing_hi at band 8's search state and result (the core")
    d.append("* current from osc_pair.dat, over whole periods)")
    d.append(f"meas tran swing_vpp PP v(vd) FROM={a8:.2f}n TO={a8 + W:.2f}n")
    d.append(f"meas tran vg_run AVG v(vg) FROM={a8:.2f}n TO={a8 + W:.2f}n")
    d.append("* osc_pk's margin (pk - rh) over the ns before each read and the ns before that, and over")
    d.append("* the first window at each search's result, in the search's own state")
    for band, (_, rd) in cal.items():
        b = f"b{band:02d}"
        for k, t in enumerate(rd):
            d.append(f"let cal_margin_{b}_{k} = -999")
            d.append(f"meas tran cal_margin_{b}_{k} AVG v(pkrh) FROM={t - 1:.2f}n TO={t:.2f}n")
            d.append(meas_ok(f"cal_margin_{b}_{k}", 1000, f"cal_margin_mv_{b}_{k}"))
            d.append(f"let cal_prev_{b}_{k} = -999")
            d.append(f"meas tran cal_prev_{b}_{k} AVG v(pkrh) FROM={t - 2:.2f}n TO={t - 1:.2f}n")
            d.append(meas_ok(f"cal_prev_{b}_{k}", 1000, f"cal_prev_mv_{b}_{k}"))
        name, tw = first[band]
        d.append(f"let cal_margin_{b}_set = -999")
        d.append(f"meas tran cal_margin_{b}_set AVG v(pkrh) FROM={tw:.2f}n TO={tw + W:.2f}n")
        d.append(meas_ok(f"cal_margin_{b}_set", 1000, f"cal_margin_mv_{b}_set"))
        d.append(f"meas tran sh_{b} FIND v(swing_hi) AT={tw + W:.2f}n")
        d.append(f"let x = sh_{b} / vddv\necho \"swing_hi_at_{b}_code = $&x\"")
    d.append(f"""* the pair's own threshold at band 8's search state; the model's vgs against the nodes'
* (gate to the tail node), so the vectors are the pair's own
let stmax = -999
let vthp = -999
let vtsp = -999
let vgserr = -999
let vgse = abs({m1}[vgs] - v(vgsp))
* the regulator's start output stays low through the windows
meas tran stmax MAX v(start) FROM={tl[0][3]:.2f}n TO={t_stop:.2f}n
if loop > 0.5
  let stk = -999
  meas tran stk MAX v(start) FROM={t_stop:.2f}n TO={t_end:.2f}n
  if stk > stmax
    let stmax = stk
  end
end
meas tran vthp AVG {m1}[vth] FROM={a8:.2f}n TO={a8 + W:.2f}n
meas tran vtsp AVG {m1}[vts] FROM={a8:.2f}n TO={a8 + W:.2f}n
meas tran vgserr MAX vgse FROM={a8:.2f}n TO={a8 + W:.2f}n""")
    for n in ("vthp", "stmax", "vtsp", "vgserr"):
        d.append(f"if {n} = -999\n  echo \"ERROR: measure {n} failed\"\n  quit 1\nend")
    d.append(f"""let x = stmax / vddv
echo "start_max_share = $&x"
let x = vthp * 1000
echo "pair_vth_mv = $&x"
let x = vtsp * 1000
echo "pair_vts_mv = $&x"
let x = vgserr * 1000
echo "pair_vgs_model_err_mv = $&x"
* the pair's own vgs, vth and vts for the conduction angle, and the core current from the coil's
* centre tap (benches/osc_post.py)
let g1 = {m1}[vgs]
let h1 = {m1}[vth]
let s1 = {m1}[vts]
let g2 = {m2}[vgs]
let h2 = {m2}[vth]
let s2 = {m2}[vts]
set wr_singlescale
set wr_vecnames
let ic = vct#branch
wrdata osc_pair.dat vd g1 h1 s1 g2 h2 s2 ic
* swing_hi and osc_pk's margin, for the reads' timing
let shi = v(swing_hi) / vddv
let mrg = v(pkrh) * 1000
wrdata osc_cal.dat shi mrg
.endc
.end""")
    open(DECK, "w").write("\n".join(d) + "\n")
    print(f"osc_deck: wrote {DECK}: {len(tl)} windows, to {t_stop:.1f} ns "
          f"({t_end:.1f} at the loop points)")


if __name__ == "__main__":
    main()
