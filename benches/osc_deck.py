#!/usr/bin/env python3
"""Writes benches/osc.sp, the osc bench's deck, from the schedule below.

    python3 benches/osc_deck.py            rewrite benches/osc.sp

The schedule is a list of code changes, each followed by its settling time and one window; the
deck's sources (PWL) and its measures are both written from it, so they cannot disagree.
"""
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "osc.sp")

T_EN = 1.0          # ns, enable
# Calibration of tail_trim at band 8, fine 512, ptrim 4 (the logic's table ptrim at band 8), vp =
# vref: a binary search over 4 bits on osc_pk's swing_hi, as the logic's (wink-lock architecture,
# section 2, cold start), read from the control block at each trial's end.
CAL_STATE = (8, 512, 4, 0.0)
TRIALS = 4
# osc_pk's coupling nodes start from 0 V at enable (its vb divider is off in standby) and charge
# toward vb through 100 kohm: at ss -40 C, code 13, band 8, pk - rh reads 6 mV short 40 ns after
# enable, 2 at 50 and 0.5 at 60 (scratch runs on the cells of 0762fb4; with 300 kohm it was 18 mV
# short at 70 ns). A code step's swing settles in ~2 ns and the detector follows with ~2.3 ns.
# A read short of settling errs low only, toward a higher code; the post script holds the read at
# the result against osc_pk's margin in window k4m, the same state later.
T_FIRST = 60.0      # ns from enable to the first read, at code 8
T_TRIAL = 8.0       # ns from a code change to its read
T_CODE = 4.0        # ns from the result to the first window (swing and tail node ~2-4 ns)
NA, NB = 2, 2       # periods a window: the check group, then the figure group (even counts, so the
                    # divider's kickback, which alternates period to period by ~0.01 ps, cancels;
                    # two figure periods read within 0.15 MHz of four)
W = 0.68            # ns a window: up to half a period to the first zero crossing, either way,
                    # then NA + NB periods (0.64 ns at 7.0 GHz; periods past W fail the run)
SPLIT = 0.3         # ns into a window where the swing's second reading starts
# Band 8, fine 512: (name, (band, fine, ptrim, dvp), ns settled before the window). A ptrim
# change with vp off vref leaves a slow tail (ss -40 C: 3 to 7 at +0.15 V read +4.7 MHz/ns after
# 1.25 ns; 7 at -0.15 V to 0 at vref -16 MHz, still 6 MHz 7 ns later); in this order only k0h's
# ptrim change is off vref. The start is at vp = vref: started at vref - 0.15 V, tt 27 C read
# 60-130 MHz low, decaying over ~80 ns.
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
# after 10 ns at ff 125 C, the slowest
SET_FINE = {(512, 0): 6.0, (0, 1023): 10.0}

# one bank bit a step, bit 3 cleared with each fine step (the one-bit path of least settling
# under the bank times before the class-C core; a path with bit 3 cleared alone would save 4 ns)
SWEEP_F0 = [7, 6, 4, 5, 1, 0, 2, 3, 11, 10, 8, 9, 13, 12, 14, 15]
SWEEP_F1 = SWEEP_F0


def schedule():
    """(name, state, settle or None) for each window; state = band, fine, ptrim, dvp."""
    s = KVP + [("b15f512", (15, 512, 3, 0.0), None)]
    s += [(f"b{b:02d}f0000", (b, 0, 3, 0.0), None) for b in SWEEP_F0]
    s += [(f"b{b:02d}f1023", (b, 1023, 3, 0.0), None) for b in SWEEP_F1]
    return s


def settle(a, b):
    """Settling time after the change from state a to state b."""
    t = 0.0
    if a[1] != b[1]:
        t = max(t, SET_FINE[(a[1], b[1])])
    bits = a[0] ^ b[0]
    if bits:
        k = bits.bit_length() - 1
        one = CLR_BIT[k] if a[0] & bits else SET_BIT[k]
        t = max(t, one if bits & (bits - 1) == 0 else SET_MULTI)
    if a[2:] != b[2:]:
        t = max(t, SET_KVP)
    return t


def reads():
    """Times (ns) of the calibration's swing_hi reads: code 8 from the start, then one trial a
    bit; the code after the last read is the search's result."""
    t0 = T_EN + T_FIRST
    return [t0 + k * T_TRIAL for k in range(TRIALS)]


def timeline():
    """[(name, state, t_change, t_window)], and the end of the last window; the first window
    follows the calibration's result (and the change from the calibration's state)."""
    out, prev = [], CAL_STATE
    t = reads()[-1]
    for name, st, own in schedule():
        tc = t
        s = own if own is not None else settle(prev, st)
        if not out:
            s = max(s, T_CODE)
        t = tc + s
        out.append((name, st, tc, t))
        t += W
        prev = st
    return out, t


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


def main():
    tl, t_end = timeline()
    rd = reads()
    changes = [(0.0, CAL_STATE)] + [(tc, st) for _, st, tc, _ in tl]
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
    k4m = next(x for x in tl if x[0] == "k4m")
    times = ", ".join(f"{t:.2f}" for t in rd)

    d = []
    d.append(f"""* osc bench: wink-lock oscillator, tail_trim calibrated, then every band at both fine ends, ptrim and Kvp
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
* Calibration as the logic's: tail_trim 8 from enable; at band 8, fine 512, ptrim 4, the control
* block reads swing_hi at {times} ns, keeps a bit whose swing_hi reads low, sets the next bit, and
* holds the result from the last read on ({T_FIRST:g} ns to the first read, {T_TRIAL:g} ns a trial).
* The search's result then runs every window. tailforce >= 0 holds that code from enable and
* skips the search (a code chosen at another temperature).
*
* Every window reads the tank after its settling time, as two groups of periods of v(tp)-v(tn):
* {NA} periods (the check) then the next {NB} (the figure), timed by benches/osc_post.py from the
* zero crossings in osc_pair.dat (ngspice's TRIG/TARG with TD read up to 35 fs off where a
* crossing fell just after TD), and the swing over each (sa_, sb_, whose FROM opens the window).
* benches/osc_post.py accepts a window only if the two groups agree (drift <= 2 MHz/ns) and the
* swing is neither dying nor gone; any other window fails the run by name, none is dropped.
* Order: the calibration; the ptrim and vp windows (k<ptrim><vp>); band 15 at fine 512; fine 0
* over every band, then fine 1023 over every band (one bank bit a step, but bit 3 cleared with
* each fine step). Band windows also read the tail node (vt_), the tail's own Vdsat (vq_) and the
* pair's largest and least Vgs (gx_, gn_) for headroom and overdrive.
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
Epkrh pkrh 0 xpk.pk xpk.rh 1""")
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
save vd vgsp xosc.ntail vg start swing_hi vdd ncode nforce vct#branch pkrh {mt}
save {pair}""")
    for t in rd:
        d.append(f"stop when time = {t:.2f}n")
    d.append(f"""tran 2.5p {t_end:.2f}n 0 2.5p
let vddv = v(vdd)[0]
let force = v(nforce)[0]
let forced = 0
if force >= 0
  let forced = 1
end
echo "tail_trim_forced = $&forced"
* the search: res holds the bits kept, q the trial; a read is a clean level or the run fails
let res = 0
let q = 8
let bit = 4
let k = 0
let bad = 0
repeat {TRIALS}
  let n = length(time) - 1
  let hi = v(swing_hi)[n] / vddv
  let mg = v(pkrh)[n] * 1000
  let tq = time[n] * 1e9
  echo "cal_read $&k at $&tq ns: code $&q, swing_hi $&hi of vdd, pk - rh $&mg mV"
  echo "cal_code_$&k = $&q"
  echo "cal_hi_$&k = $&hi"
  if hi > 0.1
    if hi < 0.9
      let bad = 1
    end
  end
  if hi < 0.5
    let res = q
  end
  if hi >= 0.5
    let q = res
  end
  let q = q + bit
  let bit = floor(bit / 2)
  let k = k + 1
  if forced = 0
    alter vcode dc = $&q
  end
  resume
end""")
    d.append(f"""if bad = 1
  echo "ERROR: a swing_hi read was neither low nor high"
  quit 1
end""")
    for name, st, tc, tw in tl:
        d.append(f"* {name}: change at {tc:.2f} ns, settle {tw - tc:.2f} ns")
        d.append(f"meas tran sa_{name} PP v(vd) FROM={tw:.2f}n TO={tw + SPLIT:.2f}n")
        d.append(f"meas tran sb_{name} PP v(vd) FROM={tw + SPLIT:.2f}n TO={tw + W:.2f}n")
        if name.startswith("b") and not name.endswith("f512"):
            a, b = tw + SPLIT, tw + W
            d.append(f"meas tran vt_{name} AVG v(xosc.ntail) FROM={a:.2f}n TO={b:.2f}n")
            d.append(f"meas tran vq_{name} AVG {mt} FROM={a:.2f}n TO={b:.2f}n")
            d.append(f"meas tran gx_{name} MAX v(vgsp) FROM={a:.2f}n TO={b:.2f}n")
            d.append(f"meas tran gn_{name} MIN v(vgsp) FROM={a:.2f}n TO={b:.2f}n")
        if name == "k4m":
            d.append("* swing, run level and swing_hi at the calibration's state and result (the")
            d.append("* core current from osc_pair.dat, over whole periods)")
            d.append(f"meas tran swing_vpp PP v(vd) FROM={tw:.2f}n TO={tw + W:.2f}n")
            d.append(f"meas tran vg_run AVG v(vg) FROM={tw:.2f}n TO={tw + W:.2f}n")
            d.append(f"meas tran sh_code FIND v(swing_hi) AT={tw + W:.2f}n")
            at = (tw, tw + W)
    d.append("* osc_pk's margin (pk - rh) over the ns before each read, and over window k4m at the result")
    for k, t in enumerate(rd):
        d.append(f"let cal_margin_{k} = -999")
        d.append(f"meas tran cal_margin_{k} AVG v(pkrh) FROM={t - 1:.2f}n TO={t:.2f}n")
    d.append("let cal_margin_k4m = -999")
    d.append(f"meas tran cal_margin_k4m AVG v(pkrh) FROM={at[0]:.2f}n TO={at[1]:.2f}n")
    for k in list(range(len(rd))) + ["k4m"]:
        d.append(f"if cal_margin_{k} = -999\n  echo \"ERROR: measure cal_margin_{k} failed\"\n"
                 f"  quit 1\nend\nlet x = cal_margin_{k} * 1000\n"
                 f"echo \"cal_margin_mv_{k} = $&x\"")
    d.append(f"""* the code run, and swing_hi at it in window k4m (low unless the code is 0)
let code = v(ncode)[length(time) - 1]
echo "tail_trim_code = $&code"
let x = sh_code / vddv
echo "swing_hi_at_code = $&x"
* the pair's own threshold at band 8, fine 512, ptrim 4; the model's vgs against the nodes'
* (gate to the tail node), so the vectors are the pair's own
let stmax = -999
let vthp = -999
let vtsp = -999
let vgserr = -999
let vgse = abs({m1}[vgs] - v(vgsp))
* the regulator's start output stays low through the windows
meas tran stmax MAX v(start) FROM={tl[0][3]:.2f}n TO={t_end:.2f}n
meas tran vthp AVG {m1}[vth] FROM={at[0]:.2f}n TO={at[1]:.2f}n
meas tran vtsp AVG {m1}[vts] FROM={at[0]:.2f}n TO={at[1]:.2f}n
meas tran vgserr MAX vgse FROM={at[0]:.2f}n TO={at[1]:.2f}n
if vthp = -999
  echo "ERROR: measure vthp failed"
  quit 1
end
if stmax = -999
  echo "ERROR: measure stmax failed"
  quit 1
end
if vtsp = -999
  echo "ERROR: measure vtsp failed"
  quit 1
end
if vgserr = -999
  echo "ERROR: measure vgserr failed"
  quit 1
end
let x = stmax / vddv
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
.endc
.end""")
    open(DECK, "w").write("\n".join(d) + "\n")
    print(f"osc_deck: wrote {DECK}: reads at {times} ns, {len(tl)} windows, "
          f"to {t_end:.1f} ns")


if __name__ == "__main__":
    main()
