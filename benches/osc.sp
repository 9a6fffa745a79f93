* osc bench: wink-lock oscillator, every band at both fine ends, ptrim ends and Kvp, one transient
*
* osc + coil (models/coil.sp, centre tap on its own vdd source, so the core current is measured)
* + loads: 20 fF a side for the PHY's clock buffer, and 10 fF a side standing in for the div_cml
* input (its pair's gates, estimated; to be replaced by the divider itself once div_cml exists).
* The IP's own blocks feed the core: bias (ibias_osc, PTAT, and vref), osc_reg (vg, start) at the
* amplitude code that the calibration below chooses, and osc_pk (swing_hi for that search). Ideal
* sources only at the IP's ports: supply, en (osc, osc_reg, osc_pk at 1 ns; bias on from the
* operating point), the codes through kit cells (PWLs holding the complement), and vp as vref plus
* the bench's Kvp steps. fine0..8 share one driver and ptrim0/1 share one, since codes 0/512/1023
* and ptrim 0/3/4/7 are all that this bench sets.
*
* Every window reads the tank after its settling time, as two groups of periods of v(tp)-v(tn):
* 3 periods (pa_, the check) then the next 5 (pb_, the figure), and the swing over each (sa_, sb_).
* benches/osc_post.py accepts a window only if the two groups agree (drift <= 2 MHz/ns) and the
* swing is neither dying nor gone; any other window fails the run by name, none is dropped.
* Settling, from per-period traces at ss: the hand-over settles to < 0.5 MHz/ns by ~17 ns
* (-40 C); a vp or ptrim step moves the tank at once, but the core's amplitude (gate bias tau
* ~4.5 ns) pulls it for ~2.5 ns more, most at ptrim 7; after a bank switch the tank moves within
* ~1 ns and the amplitude pulls it for 2-4 ns more, longest after bit 2 or 3; the fine DAC (pole
* ~85 MHz) needs ~9 ns from one end to the other and ~11 ns into code 512 (vf ~0.6 V, steepest).
*
* Sequence (ns; after each change: its settling, then 8 periods, <= 1.3 ns even at 7 GHz):
*   0-54       start from a 0.1 mV differential kick, start level, hand-over; band 8, fine 512,
*              ptrim 3; calibration: vg_trim trials 4, then +-2, then +-1, swing_hi read at 30,
*              36 and 42 ns (the code set after the last read), 12 ns to settle (6 ns left the
*              first window moving 2.8 MHz/ns at fast)
*   54-99      band 8, fine 512: ptrim 3 at vp = vref + 0/-0.15/+0.15 V, ptrim 0 at +0.15/0/-0.15,
*              ptrim 4 at vref, ptrim 7 at 0/+0.15/-0.15 (settle 2.5 ns after a 0.15 V step of
*              vp, 3.5 after a 0.3 V step, 5 after a ptrim change; ptrim never steps 7 -> 0,
*              whose tail at ss/-40 C outlasted 4 ns)
*   99-106     band 15 at fine 512 (three bank bits at once: settle 5.5)
*   106-192    fine 0: bands 15 14 12 13 9 8 10 11; fine 1023: bands 11 10 8 9 13 12 14 15
*   192-246    bit 3 with fine 0: bands 7 6 4 5 1 3 2 0; band 0 at fine 512
*   246-288    fine 1023: bands 0 1 3 2 6 7 5 4
* Bands step in reflected Gray order (one bank bit at a time, bit 2 once a sweep); settle after
* bit 0: 2.8 ns, bit 1: 3.3, bit 2: 4.3, a fine change: 9 (11 into code 512; 12 from 0 to 1023,
* whose tail near vf = 0 still moved 2-4.5 MHz/ns after 9 ns at tt/125 C and ff). ptrim 3 and
* vp = vref in the band windows.
*
* Each band window also reads the tail node (vt_) and the pair's largest and least Vgs (gx_, gn_):
* with the tail's Vdsat and the pair's Vth (device quantities, band 8) they give the tail headroom,
* the peak overdrive per band and the class-C figure. The measures run after the whole transient
* (in the control block: deck measures would run at the calibration's first stop).
* Trap, one fixed maximum step of 2.5 ps (50 steps a cycle), as in every 8 GHz deck of the project.

Vdd vdd 0 {vdd}
Vct vct 0 {vdd}
Xcoil tp tn vct coil
Cphy_p tp 0 20f
Cphy_n tn 0 20f
Cdiv_p tp 0 10f
Cdiv_n tn 0 10f
* differential probe for the measures (ngspice allows at most 99 par() calls in a deck)
Evd vd 0 tp tn 1

* the IP's own bias, regulator and swing detector; en (osc, osc_reg, osc_pk) rises at 1 ns,
* bias is on from the operating point (it stays on through standby)
Ven en 0 pwl(0 0 1n 0 1.05n {vdd})
Xbias vdd ibias ibcp vref vdd 0 bias
* the pump's tail diode as the load of ibias_cp
XMcp ibcp ibcp 0 0 sg13_lv_nmos w=16u l=2u ng=2 m=2 ad=4.24p as=4.24p pd=25.1u ps=25.1u
Xreg en vg start vgt0 vgt1 vgt2 vdd 0 osc_reg
Xpk tp tn en swing_hi swing_ok vdd 0 osc_pk
* vg_trim through kit buffers from bench levels that the calibration below alters (binary search
* at band 8 on swing_hi, as the logic does at cold start); trial code 4 first
* vgforce >= 0 holds that code instead (a run at one temperature with the code chosen at another)
.param vgforce=-1
Vforce nforce 0 {vgforce}
Vtc0 tc0 0 0
Vtc1 tc1 0 0
Vtc2 tc2 0 {vdd}
Xbt0 vgt0 tc0 vdd 0 sg13g2_buf_1
Xbt1 vgt1 tc1 vdd 0 sg13g2_buf_1
Xbt2 vgt2 tc2 vdd 0 sg13g2_buf_1
* 0.1 mV differential kick 2 ns after enable (kT/C on the tank; the deck is otherwise symmetric)
Ikick tn tp pwl(0 0 3n 0 3.005n 8u 3.01n 0)
* vp: vref plus the bench's step (Kvp windows), vref from the bias cell
Evp vp 0 vref vpo 1
Vvp 0 vpo pwl(0n 0 55.3n 0 55.35n -0.15 59.1n -0.15 59.15n 0.15 70.2n 0.15 70.25n 0
+ 74n 0 74.05n -0.15 77.8n -0.15 77.85n 0 90.4n 0 90.45n 0.15 94.2n 0.15 94.25n -0.15
+ 99n -0.15 99.05n 0)
Vb0 bb0 0 pwl(0n {vdd} 99n {vdd} 99.05n 0 116.1n 0 116.15n {vdd} 124.8n {vdd} 124.85n 0
+ 134.5n 0 134.55n {vdd} 143.2n {vdd} 143.25n 0 160.6n 0 160.65n {vdd} 169.3n {vdd} 169.35n 0
+ 179n 0 179.05n {vdd} 187.7n {vdd} 187.75n 0 202.1n 0 202.15n {vdd} 210.8n {vdd} 210.85n 0
+ 225.1n 0 225.15n {vdd} 256.4n {vdd} 256.45n 0 265.1n 0 265.15n {vdd} 274.8n {vdd} 274.85n 0
+ 283.5n 0 283.55n {vdd})
Xib0 band0 bb0 vdd 0 sg13g2_inv_1
Vb1 bb1 0 pwl(0n {vdd} 99n {vdd} 99.05n 0 120.2n 0 120.25n {vdd} 138.6n {vdd} 138.65n 0
+ 164.7n 0 164.75n {vdd} 183.1n {vdd} 183.15n 0 206.2n 0 206.25n {vdd} 220.5n {vdd} 220.55n 0
+ 229.2n 0 229.25n {vdd} 260.5n {vdd} 260.55n 0 278.9n 0 278.95n {vdd})
Xib1 band1 bb1 vdd 0 sg13g2_inv_1
Vb2 bb2 0 pwl(0n {vdd} 99n {vdd} 99.05n 0 128.9n 0 128.95n {vdd} 173.4n {vdd} 173.45n 0
+ 214.9n 0 214.95n {vdd} 269.2n {vdd} 269.25n 0)
Xib2 band2 bb2 vdd 0 sg13g2_inv_1
Vb3 bb3 0 pwl(0n 0 191.8n 0 191.85n {vdd})
Xib3 band3 bb3 vdd 0 sg13g2_inv_1
* fine0..8: one inv_4 for the nine inv_16 inputs (~0.3 pF)
Vflo flob 0 pwl(0n {vdd} 147.3n {vdd} 147.35n 0 191.8n 0 191.85n {vdd} 246.1n {vdd} 246.15n 0)
Xiflo flo flob vdd 0 sg13g2_inv_4
Vfhi fhib 0 pwl(0n 0 105.8n 0 105.85n {vdd} 147.3n {vdd} 147.35n 0 191.8n 0 191.85n {vdd}
+ 233.8n {vdd} 233.85n 0)
Xifhi fhi fhib vdd 0 sg13g2_inv_1
Vptl ptlb 0 pwl(0n 0 63.9n 0 63.95n {vdd} 84.1n {vdd} 84.15n 0)
Xiptl ptl ptlb vdd 0 sg13g2_inv_1
Vpth pthb 0 pwl(0n {vdd} 77.8n {vdd} 77.85n 0 99n 0 99.05n {vdd})
Xipth pth pthb vdd 0 sg13g2_inv_1

Xosc tp tn vg vp vref ibias band0 band1 band2 band3 flo flo flo flo flo flo flo flo flo fhi
+ ptl ptl pth start en vdd 0 osc
* the pair's Vgs and the tail node, for the class-C and headroom figures
Evgs vgsp 0 xosc.gp xosc.ntail 1

.options method=trap


.control
set noaskquit
save vd vgsp xosc.ntail vg swing_hi vdd nforce vct#branch @n.xosc.xmt.nsg13_lv_nmos[vdss] @n.xosc.xm1.nsg13_lv_nmos[vth]
* calibration: binary search of vg_trim at band 8, fine 512, on swing_hi, one bit a trial (the
* run level and the detector settle within a trial: start falls by ~22 ns at the slowest point)
stop when time = 30n
stop when time = 36n
stop when time = 42n
tran 2.5p 287.6n 0 2.5p
let code = 4
let vddv = v(vdd)[0]
let force = v(nforce)[0]
let n = length(time) - 1
let sh1 = v(swing_hi)[n]
if force < 0
  if sh1 > vddv / 2
    let code = 0
    alter vtc2 dc = 0
  end
  let code = code + 2
  alter vtc1 dc = $&vddv
else
  let code = force
  let b2 = floor(force / 4)
  let b1 = floor((force - 4 * b2) / 2)
  let b0 = force - 4 * b2 - 2 * b1
  let x = b0 * vddv
  alter vtc0 dc = $&x
  let x = b1 * vddv
  alter vtc1 dc = $&x
  let x = b2 * vddv
  alter vtc2 dc = $&x
end
resume
let n = length(time) - 1
let sh2 = v(swing_hi)[n]
if force < 0
  if sh2 > vddv / 2
    let code = code - 2
    alter vtc1 dc = 0
  end
  let code = code + 1
  alter vtc0 dc = $&vddv
end
resume
let n = length(time) - 1
let sh3 = v(swing_hi)[n]
if force < 0
  if sh3 > vddv / 2
    let code = code - 1
    alter vtc0 dc = 0
  end
end
resume
echo "vg_trim_code = $&code"
* k3m: change at 54 ns, settle 0 ns
meas tran pa_k3m TRIG v(vd) VAL=0 TD=54n RISE=1 TARG v(vd) VAL=0 TD=54n RISE=4
meas tran pb_k3m TRIG v(vd) VAL=0 TD=54n RISE=4 TARG v(vd) VAL=0 TD=54n RISE=9
meas tran sa_k3m PP v(vd) FROM=54n TO=54.33n
meas tran sb_k3m PP v(vd) FROM=54.5n TO=55n
* k3l: change at 55.3 ns, settle 2.5 ns
meas tran pa_k3l TRIG v(vd) VAL=0 TD=57.8n RISE=1 TARG v(vd) VAL=0 TD=57.8n RISE=4
meas tran pb_k3l TRIG v(vd) VAL=0 TD=57.8n RISE=4 TARG v(vd) VAL=0 TD=57.8n RISE=9
meas tran sa_k3l PP v(vd) FROM=57.8n TO=58.13n
meas tran sb_k3l PP v(vd) FROM=58.3n TO=58.8n
* k3h: change at 59.1 ns, settle 3.5 ns
meas tran pa_k3h TRIG v(vd) VAL=0 TD=62.6n RISE=1 TARG v(vd) VAL=0 TD=62.6n RISE=4
meas tran pb_k3h TRIG v(vd) VAL=0 TD=62.6n RISE=4 TARG v(vd) VAL=0 TD=62.6n RISE=9
meas tran sa_k3h PP v(vd) FROM=62.6n TO=62.93n
meas tran sb_k3h PP v(vd) FROM=63.1n TO=63.6n
* k0h: change at 63.9 ns, settle 5 ns
meas tran pa_k0h TRIG v(vd) VAL=0 TD=68.9n RISE=1 TARG v(vd) VAL=0 TD=68.9n RISE=4
meas tran pb_k0h TRIG v(vd) VAL=0 TD=68.9n RISE=4 TARG v(vd) VAL=0 TD=68.9n RISE=9
meas tran sa_k0h PP v(vd) FROM=68.9n TO=69.23n
meas tran sb_k0h PP v(vd) FROM=69.4n TO=69.9n
* k0m: change at 70.2 ns, settle 2.5 ns
meas tran pa_k0m TRIG v(vd) VAL=0 TD=72.7n RISE=1 TARG v(vd) VAL=0 TD=72.7n RISE=4
meas tran pb_k0m TRIG v(vd) VAL=0 TD=72.7n RISE=4 TARG v(vd) VAL=0 TD=72.7n RISE=9
meas tran sa_k0m PP v(vd) FROM=72.7n TO=73.03n
meas tran sb_k0m PP v(vd) FROM=73.2n TO=73.7n
* k0l: change at 74 ns, settle 2.5 ns
meas tran pa_k0l TRIG v(vd) VAL=0 TD=76.5n RISE=1 TARG v(vd) VAL=0 TD=76.5n RISE=4
meas tran pb_k0l TRIG v(vd) VAL=0 TD=76.5n RISE=4 TARG v(vd) VAL=0 TD=76.5n RISE=9
meas tran sa_k0l PP v(vd) FROM=76.5n TO=76.83n
meas tran sb_k0l PP v(vd) FROM=77n TO=77.5n
* k4m: change at 77.8 ns, settle 5 ns
meas tran pa_k4m TRIG v(vd) VAL=0 TD=82.8n RISE=1 TARG v(vd) VAL=0 TD=82.8n RISE=4
meas tran pb_k4m TRIG v(vd) VAL=0 TD=82.8n RISE=4 TARG v(vd) VAL=0 TD=82.8n RISE=9
meas tran sa_k4m PP v(vd) FROM=82.8n TO=83.13n
meas tran sb_k4m PP v(vd) FROM=83.3n TO=83.8n
* swing and core current (coil centre tap) at band 8, fine 512, ptrim 4, vp = vref: in k4m
meas tran swing_vpp PP v(vd) FROM=82.8n TO=83.9n
meas tran core_a AVG i(Vct) FROM=82.8n TO=83.9n
* k7m: change at 84.1 ns, settle 5 ns
meas tran pa_k7m TRIG v(vd) VAL=0 TD=89.1n RISE=1 TARG v(vd) VAL=0 TD=89.1n RISE=4
meas tran pb_k7m TRIG v(vd) VAL=0 TD=89.1n RISE=4 TARG v(vd) VAL=0 TD=89.1n RISE=9
meas tran sa_k7m PP v(vd) FROM=89.1n TO=89.43n
meas tran sb_k7m PP v(vd) FROM=89.6n TO=90.1n
* k7h: change at 90.4 ns, settle 2.5 ns
meas tran pa_k7h TRIG v(vd) VAL=0 TD=92.9n RISE=1 TARG v(vd) VAL=0 TD=92.9n RISE=4
meas tran pb_k7h TRIG v(vd) VAL=0 TD=92.9n RISE=4 TARG v(vd) VAL=0 TD=92.9n RISE=9
meas tran sa_k7h PP v(vd) FROM=92.9n TO=93.23n
meas tran sb_k7h PP v(vd) FROM=93.4n TO=93.9n
* k7l: change at 94.2 ns, settle 3.5 ns
meas tran pa_k7l TRIG v(vd) VAL=0 TD=97.7n RISE=1 TARG v(vd) VAL=0 TD=97.7n RISE=4
meas tran pb_k7l TRIG v(vd) VAL=0 TD=97.7n RISE=4 TARG v(vd) VAL=0 TD=97.7n RISE=9
meas tran sa_k7l PP v(vd) FROM=97.7n TO=98.03n
meas tran sb_k7l PP v(vd) FROM=98.2n TO=98.7n
* b15f512: change at 99 ns, settle 5.5 ns
meas tran pa_b15f512 TRIG v(vd) VAL=0 TD=104.5n RISE=1 TARG v(vd) VAL=0 TD=104.5n RISE=4
meas tran pb_b15f512 TRIG v(vd) VAL=0 TD=104.5n RISE=4 TARG v(vd) VAL=0 TD=104.5n RISE=9
meas tran sa_b15f512 PP v(vd) FROM=104.5n TO=104.83n
meas tran sb_b15f512 PP v(vd) FROM=105n TO=105.5n
meas tran vt_b15f512 AVG v(xosc.ntail) FROM=105n TO=105.5n
meas tran gx_b15f512 MAX v(vgsp) FROM=105n TO=105.5n
meas tran gn_b15f512 MIN v(vgsp) FROM=105n TO=105.5n
* b15f0000: change at 105.8 ns, settle 9 ns
meas tran pa_b15f0000 TRIG v(vd) VAL=0 TD=114.8n RISE=1 TARG v(vd) VAL=0 TD=114.8n RISE=4
meas tran pb_b15f0000 TRIG v(vd) VAL=0 TD=114.8n RISE=4 TARG v(vd) VAL=0 TD=114.8n RISE=9
meas tran sa_b15f0000 PP v(vd) FROM=114.8n TO=115.13n
meas tran sb_b15f0000 PP v(vd) FROM=115.3n TO=115.8n
meas tran vt_b15f0000 AVG v(xosc.ntail) FROM=115.3n TO=115.8n
meas tran gx_b15f0000 MAX v(vgsp) FROM=115.3n TO=115.8n
meas tran gn_b15f0000 MIN v(vgsp) FROM=115.3n TO=115.8n
* b14f0000: change at 116.1 ns, settle 2.8 ns
meas tran pa_b14f0000 TRIG v(vd) VAL=0 TD=118.9n RISE=1 TARG v(vd) VAL=0 TD=118.9n RISE=4
meas tran pb_b14f0000 TRIG v(vd) VAL=0 TD=118.9n RISE=4 TARG v(vd) VAL=0 TD=118.9n RISE=9
meas tran sa_b14f0000 PP v(vd) FROM=118.9n TO=119.23n
meas tran sb_b14f0000 PP v(vd) FROM=119.4n TO=119.9n
meas tran vt_b14f0000 AVG v(xosc.ntail) FROM=119.4n TO=119.9n
meas tran gx_b14f0000 MAX v(vgsp) FROM=119.4n TO=119.9n
meas tran gn_b14f0000 MIN v(vgsp) FROM=119.4n TO=119.9n
* b12f0000: change at 120.2 ns, settle 3.3 ns
meas tran pa_b12f0000 TRIG v(vd) VAL=0 TD=123.5n RISE=1 TARG v(vd) VAL=0 TD=123.5n RISE=4
meas tran pb_b12f0000 TRIG v(vd) VAL=0 TD=123.5n RISE=4 TARG v(vd) VAL=0 TD=123.5n RISE=9
meas tran sa_b12f0000 PP v(vd) FROM=123.5n TO=123.83n
meas tran sb_b12f0000 PP v(vd) FROM=124n TO=124.5n
meas tran vt_b12f0000 AVG v(xosc.ntail) FROM=124n TO=124.5n
meas tran gx_b12f0000 MAX v(vgsp) FROM=124n TO=124.5n
meas tran gn_b12f0000 MIN v(vgsp) FROM=124n TO=124.5n
* b13f0000: change at 124.8 ns, settle 2.8 ns
meas tran pa_b13f0000 TRIG v(vd) VAL=0 TD=127.6n RISE=1 TARG v(vd) VAL=0 TD=127.6n RISE=4
meas tran pb_b13f0000 TRIG v(vd) VAL=0 TD=127.6n RISE=4 TARG v(vd) VAL=0 TD=127.6n RISE=9
meas tran sa_b13f0000 PP v(vd) FROM=127.6n TO=127.93n
meas tran sb_b13f0000 PP v(vd) FROM=128.1n TO=128.6n
meas tran vt_b13f0000 AVG v(xosc.ntail) FROM=128.1n TO=128.6n
meas tran gx_b13f0000 MAX v(vgsp) FROM=128.1n TO=128.6n
meas tran gn_b13f0000 MIN v(vgsp) FROM=128.1n TO=128.6n
* b09f0000: change at 128.9 ns, settle 4.3 ns
meas tran pa_b09f0000 TRIG v(vd) VAL=0 TD=133.2n RISE=1 TARG v(vd) VAL=0 TD=133.2n RISE=4
meas tran pb_b09f0000 TRIG v(vd) VAL=0 TD=133.2n RISE=4 TARG v(vd) VAL=0 TD=133.2n RISE=9
meas tran sa_b09f0000 PP v(vd) FROM=133.2n TO=133.53n
meas tran sb_b09f0000 PP v(vd) FROM=133.7n TO=134.2n
meas tran vt_b09f0000 AVG v(xosc.ntail) FROM=133.7n TO=134.2n
meas tran gx_b09f0000 MAX v(vgsp) FROM=133.7n TO=134.2n
meas tran gn_b09f0000 MIN v(vgsp) FROM=133.7n TO=134.2n
* b08f0000: change at 134.5 ns, settle 2.8 ns
meas tran pa_b08f0000 TRIG v(vd) VAL=0 TD=137.3n RISE=1 TARG v(vd) VAL=0 TD=137.3n RISE=4
meas tran pb_b08f0000 TRIG v(vd) VAL=0 TD=137.3n RISE=4 TARG v(vd) VAL=0 TD=137.3n RISE=9
meas tran sa_b08f0000 PP v(vd) FROM=137.3n TO=137.63n
meas tran sb_b08f0000 PP v(vd) FROM=137.8n TO=138.3n
meas tran vt_b08f0000 AVG v(xosc.ntail) FROM=137.8n TO=138.3n
meas tran gx_b08f0000 MAX v(vgsp) FROM=137.8n TO=138.3n
meas tran gn_b08f0000 MIN v(vgsp) FROM=137.8n TO=138.3n
* b10f0000: change at 138.6 ns, settle 3.3 ns
meas tran pa_b10f0000 TRIG v(vd) VAL=0 TD=141.9n RISE=1 TARG v(vd) VAL=0 TD=141.9n RISE=4
meas tran pb_b10f0000 TRIG v(vd) VAL=0 TD=141.9n RISE=4 TARG v(vd) VAL=0 TD=141.9n RISE=9
meas tran sa_b10f0000 PP v(vd) FROM=141.9n TO=142.23n
meas tran sb_b10f0000 PP v(vd) FROM=142.4n TO=142.9n
meas tran vt_b10f0000 AVG v(xosc.ntail) FROM=142.4n TO=142.9n
meas tran gx_b10f0000 MAX v(vgsp) FROM=142.4n TO=142.9n
meas tran gn_b10f0000 MIN v(vgsp) FROM=142.4n TO=142.9n
* b11f0000: change at 143.2 ns, settle 2.8 ns
meas tran pa_b11f0000 TRIG v(vd) VAL=0 TD=146n RISE=1 TARG v(vd) VAL=0 TD=146n RISE=4
meas tran pb_b11f0000 TRIG v(vd) VAL=0 TD=146n RISE=4 TARG v(vd) VAL=0 TD=146n RISE=9
meas tran sa_b11f0000 PP v(vd) FROM=146n TO=146.33n
meas tran sb_b11f0000 PP v(vd) FROM=146.5n TO=147n
meas tran vt_b11f0000 AVG v(xosc.ntail) FROM=146.5n TO=147n
meas tran gx_b11f0000 MAX v(vgsp) FROM=146.5n TO=147n
meas tran gn_b11f0000 MIN v(vgsp) FROM=146.5n TO=147n
* b11f1023: change at 147.3 ns, settle 12 ns
meas tran pa_b11f1023 TRIG v(vd) VAL=0 TD=159.3n RISE=1 TARG v(vd) VAL=0 TD=159.3n RISE=4
meas tran pb_b11f1023 TRIG v(vd) VAL=0 TD=159.3n RISE=4 TARG v(vd) VAL=0 TD=159.3n RISE=9
meas tran sa_b11f1023 PP v(vd) FROM=159.3n TO=159.63n
meas tran sb_b11f1023 PP v(vd) FROM=159.8n TO=160.3n
meas tran vt_b11f1023 AVG v(xosc.ntail) FROM=159.8n TO=160.3n
meas tran gx_b11f1023 MAX v(vgsp) FROM=159.8n TO=160.3n
meas tran gn_b11f1023 MIN v(vgsp) FROM=159.8n TO=160.3n
* b10f1023: change at 160.6 ns, settle 2.8 ns
meas tran pa_b10f1023 TRIG v(vd) VAL=0 TD=163.4n RISE=1 TARG v(vd) VAL=0 TD=163.4n RISE=4
meas tran pb_b10f1023 TRIG v(vd) VAL=0 TD=163.4n RISE=4 TARG v(vd) VAL=0 TD=163.4n RISE=9
meas tran sa_b10f1023 PP v(vd) FROM=163.4n TO=163.73n
meas tran sb_b10f1023 PP v(vd) FROM=163.9n TO=164.4n
meas tran vt_b10f1023 AVG v(xosc.ntail) FROM=163.9n TO=164.4n
meas tran gx_b10f1023 MAX v(vgsp) FROM=163.9n TO=164.4n
meas tran gn_b10f1023 MIN v(vgsp) FROM=163.9n TO=164.4n
* b08f1023: change at 164.7 ns, settle 3.3 ns
meas tran pa_b08f1023 TRIG v(vd) VAL=0 TD=168n RISE=1 TARG v(vd) VAL=0 TD=168n RISE=4
meas tran pb_b08f1023 TRIG v(vd) VAL=0 TD=168n RISE=4 TARG v(vd) VAL=0 TD=168n RISE=9
meas tran sa_b08f1023 PP v(vd) FROM=168n TO=168.33n
meas tran sb_b08f1023 PP v(vd) FROM=168.5n TO=169n
meas tran vt_b08f1023 AVG v(xosc.ntail) FROM=168.5n TO=169n
meas tran gx_b08f1023 MAX v(vgsp) FROM=168.5n TO=169n
meas tran gn_b08f1023 MIN v(vgsp) FROM=168.5n TO=169n
* b09f1023: change at 169.3 ns, settle 2.8 ns
meas tran pa_b09f1023 TRIG v(vd) VAL=0 TD=172.1n RISE=1 TARG v(vd) VAL=0 TD=172.1n RISE=4
meas tran pb_b09f1023 TRIG v(vd) VAL=0 TD=172.1n RISE=4 TARG v(vd) VAL=0 TD=172.1n RISE=9
meas tran sa_b09f1023 PP v(vd) FROM=172.1n TO=172.43n
meas tran sb_b09f1023 PP v(vd) FROM=172.6n TO=173.1n
meas tran vt_b09f1023 AVG v(xosc.ntail) FROM=172.6n TO=173.1n
meas tran gx_b09f1023 MAX v(vgsp) FROM=172.6n TO=173.1n
meas tran gn_b09f1023 MIN v(vgsp) FROM=172.6n TO=173.1n
* b13f1023: change at 173.4 ns, settle 4.3 ns
meas tran pa_b13f1023 TRIG v(vd) VAL=0 TD=177.7n RISE=1 TARG v(vd) VAL=0 TD=177.7n RISE=4
meas tran pb_b13f1023 TRIG v(vd) VAL=0 TD=177.7n RISE=4 TARG v(vd) VAL=0 TD=177.7n RISE=9
meas tran sa_b13f1023 PP v(vd) FROM=177.7n TO=178.03n
meas tran sb_b13f1023 PP v(vd) FROM=178.2n TO=178.7n
meas tran vt_b13f1023 AVG v(xosc.ntail) FROM=178.2n TO=178.7n
meas tran gx_b13f1023 MAX v(vgsp) FROM=178.2n TO=178.7n
meas tran gn_b13f1023 MIN v(vgsp) FROM=178.2n TO=178.7n
* b12f1023: change at 179 ns, settle 2.8 ns
meas tran pa_b12f1023 TRIG v(vd) VAL=0 TD=181.8n RISE=1 TARG v(vd) VAL=0 TD=181.8n RISE=4
meas tran pb_b12f1023 TRIG v(vd) VAL=0 TD=181.8n RISE=4 TARG v(vd) VAL=0 TD=181.8n RISE=9
meas tran sa_b12f1023 PP v(vd) FROM=181.8n TO=182.13n
meas tran sb_b12f1023 PP v(vd) FROM=182.3n TO=182.8n
meas tran vt_b12f1023 AVG v(xosc.ntail) FROM=182.3n TO=182.8n
meas tran gx_b12f1023 MAX v(vgsp) FROM=182.3n TO=182.8n
meas tran gn_b12f1023 MIN v(vgsp) FROM=182.3n TO=182.8n
* b14f1023: change at 183.1 ns, settle 3.3 ns
meas tran pa_b14f1023 TRIG v(vd) VAL=0 TD=186.4n RISE=1 TARG v(vd) VAL=0 TD=186.4n RISE=4
meas tran pb_b14f1023 TRIG v(vd) VAL=0 TD=186.4n RISE=4 TARG v(vd) VAL=0 TD=186.4n RISE=9
meas tran sa_b14f1023 PP v(vd) FROM=186.4n TO=186.73n
meas tran sb_b14f1023 PP v(vd) FROM=186.9n TO=187.4n
meas tran vt_b14f1023 AVG v(xosc.ntail) FROM=186.9n TO=187.4n
meas tran gx_b14f1023 MAX v(vgsp) FROM=186.9n TO=187.4n
meas tran gn_b14f1023 MIN v(vgsp) FROM=186.9n TO=187.4n
* b15f1023: change at 187.7 ns, settle 2.8 ns
meas tran pa_b15f1023 TRIG v(vd) VAL=0 TD=190.5n RISE=1 TARG v(vd) VAL=0 TD=190.5n RISE=4
meas tran pb_b15f1023 TRIG v(vd) VAL=0 TD=190.5n RISE=4 TARG v(vd) VAL=0 TD=190.5n RISE=9
meas tran sa_b15f1023 PP v(vd) FROM=190.5n TO=190.83n
meas tran sb_b15f1023 PP v(vd) FROM=191n TO=191.5n
meas tran vt_b15f1023 AVG v(xosc.ntail) FROM=191n TO=191.5n
meas tran gx_b15f1023 MAX v(vgsp) FROM=191n TO=191.5n
meas tran gn_b15f1023 MIN v(vgsp) FROM=191n TO=191.5n
* b07f0000: change at 191.8 ns, settle 9 ns
meas tran pa_b07f0000 TRIG v(vd) VAL=0 TD=200.8n RISE=1 TARG v(vd) VAL=0 TD=200.8n RISE=4
meas tran pb_b07f0000 TRIG v(vd) VAL=0 TD=200.8n RISE=4 TARG v(vd) VAL=0 TD=200.8n RISE=9
meas tran sa_b07f0000 PP v(vd) FROM=200.8n TO=201.13n
meas tran sb_b07f0000 PP v(vd) FROM=201.3n TO=201.8n
meas tran vt_b07f0000 AVG v(xosc.ntail) FROM=201.3n TO=201.8n
meas tran gx_b07f0000 MAX v(vgsp) FROM=201.3n TO=201.8n
meas tran gn_b07f0000 MIN v(vgsp) FROM=201.3n TO=201.8n
* b06f0000: change at 202.1 ns, settle 2.8 ns
meas tran pa_b06f0000 TRIG v(vd) VAL=0 TD=204.9n RISE=1 TARG v(vd) VAL=0 TD=204.9n RISE=4
meas tran pb_b06f0000 TRIG v(vd) VAL=0 TD=204.9n RISE=4 TARG v(vd) VAL=0 TD=204.9n RISE=9
meas tran sa_b06f0000 PP v(vd) FROM=204.9n TO=205.23n
meas tran sb_b06f0000 PP v(vd) FROM=205.4n TO=205.9n
meas tran vt_b06f0000 AVG v(xosc.ntail) FROM=205.4n TO=205.9n
meas tran gx_b06f0000 MAX v(vgsp) FROM=205.4n TO=205.9n
meas tran gn_b06f0000 MIN v(vgsp) FROM=205.4n TO=205.9n
* b04f0000: change at 206.2 ns, settle 3.3 ns
meas tran pa_b04f0000 TRIG v(vd) VAL=0 TD=209.5n RISE=1 TARG v(vd) VAL=0 TD=209.5n RISE=4
meas tran pb_b04f0000 TRIG v(vd) VAL=0 TD=209.5n RISE=4 TARG v(vd) VAL=0 TD=209.5n RISE=9
meas tran sa_b04f0000 PP v(vd) FROM=209.5n TO=209.83n
meas tran sb_b04f0000 PP v(vd) FROM=210n TO=210.5n
meas tran vt_b04f0000 AVG v(xosc.ntail) FROM=210n TO=210.5n
meas tran gx_b04f0000 MAX v(vgsp) FROM=210n TO=210.5n
meas tran gn_b04f0000 MIN v(vgsp) FROM=210n TO=210.5n
* b05f0000: change at 210.8 ns, settle 2.8 ns
meas tran pa_b05f0000 TRIG v(vd) VAL=0 TD=213.6n RISE=1 TARG v(vd) VAL=0 TD=213.6n RISE=4
meas tran pb_b05f0000 TRIG v(vd) VAL=0 TD=213.6n RISE=4 TARG v(vd) VAL=0 TD=213.6n RISE=9
meas tran sa_b05f0000 PP v(vd) FROM=213.6n TO=213.93n
meas tran sb_b05f0000 PP v(vd) FROM=214.1n TO=214.6n
meas tran vt_b05f0000 AVG v(xosc.ntail) FROM=214.1n TO=214.6n
meas tran gx_b05f0000 MAX v(vgsp) FROM=214.1n TO=214.6n
meas tran gn_b05f0000 MIN v(vgsp) FROM=214.1n TO=214.6n
* b01f0000: change at 214.9 ns, settle 4.3 ns
meas tran pa_b01f0000 TRIG v(vd) VAL=0 TD=219.2n RISE=1 TARG v(vd) VAL=0 TD=219.2n RISE=4
meas tran pb_b01f0000 TRIG v(vd) VAL=0 TD=219.2n RISE=4 TARG v(vd) VAL=0 TD=219.2n RISE=9
meas tran sa_b01f0000 PP v(vd) FROM=219.2n TO=219.53n
meas tran sb_b01f0000 PP v(vd) FROM=219.7n TO=220.2n
meas tran vt_b01f0000 AVG v(xosc.ntail) FROM=219.7n TO=220.2n
meas tran gx_b01f0000 MAX v(vgsp) FROM=219.7n TO=220.2n
meas tran gn_b01f0000 MIN v(vgsp) FROM=219.7n TO=220.2n
* b03f0000: change at 220.5 ns, settle 3.3 ns
meas tran pa_b03f0000 TRIG v(vd) VAL=0 TD=223.8n RISE=1 TARG v(vd) VAL=0 TD=223.8n RISE=4
meas tran pb_b03f0000 TRIG v(vd) VAL=0 TD=223.8n RISE=4 TARG v(vd) VAL=0 TD=223.8n RISE=9
meas tran sa_b03f0000 PP v(vd) FROM=223.8n TO=224.13n
meas tran sb_b03f0000 PP v(vd) FROM=224.3n TO=224.8n
meas tran vt_b03f0000 AVG v(xosc.ntail) FROM=224.3n TO=224.8n
meas tran gx_b03f0000 MAX v(vgsp) FROM=224.3n TO=224.8n
meas tran gn_b03f0000 MIN v(vgsp) FROM=224.3n TO=224.8n
* b02f0000: change at 225.1 ns, settle 2.8 ns
meas tran pa_b02f0000 TRIG v(vd) VAL=0 TD=227.9n RISE=1 TARG v(vd) VAL=0 TD=227.9n RISE=4
meas tran pb_b02f0000 TRIG v(vd) VAL=0 TD=227.9n RISE=4 TARG v(vd) VAL=0 TD=227.9n RISE=9
meas tran sa_b02f0000 PP v(vd) FROM=227.9n TO=228.23n
meas tran sb_b02f0000 PP v(vd) FROM=228.4n TO=228.9n
meas tran vt_b02f0000 AVG v(xosc.ntail) FROM=228.4n TO=228.9n
meas tran gx_b02f0000 MAX v(vgsp) FROM=228.4n TO=228.9n
meas tran gn_b02f0000 MIN v(vgsp) FROM=228.4n TO=228.9n
* b00f0000: change at 229.2 ns, settle 3.3 ns
meas tran pa_b00f0000 TRIG v(vd) VAL=0 TD=232.5n RISE=1 TARG v(vd) VAL=0 TD=232.5n RISE=4
meas tran pb_b00f0000 TRIG v(vd) VAL=0 TD=232.5n RISE=4 TARG v(vd) VAL=0 TD=232.5n RISE=9
meas tran sa_b00f0000 PP v(vd) FROM=232.5n TO=232.83n
meas tran sb_b00f0000 PP v(vd) FROM=233n TO=233.5n
meas tran vt_b00f0000 AVG v(xosc.ntail) FROM=233n TO=233.5n
meas tran gx_b00f0000 MAX v(vgsp) FROM=233n TO=233.5n
meas tran gn_b00f0000 MIN v(vgsp) FROM=233n TO=233.5n
* b00f512: change at 233.8 ns, settle 11 ns
meas tran pa_b00f512 TRIG v(vd) VAL=0 TD=244.8n RISE=1 TARG v(vd) VAL=0 TD=244.8n RISE=4
meas tran pb_b00f512 TRIG v(vd) VAL=0 TD=244.8n RISE=4 TARG v(vd) VAL=0 TD=244.8n RISE=9
meas tran sa_b00f512 PP v(vd) FROM=244.8n TO=245.13n
meas tran sb_b00f512 PP v(vd) FROM=245.3n TO=245.8n
meas tran vt_b00f512 AVG v(xosc.ntail) FROM=245.3n TO=245.8n
meas tran gx_b00f512 MAX v(vgsp) FROM=245.3n TO=245.8n
meas tran gn_b00f512 MIN v(vgsp) FROM=245.3n TO=245.8n
* b00f1023: change at 246.1 ns, settle 9 ns
meas tran pa_b00f1023 TRIG v(vd) VAL=0 TD=255.1n RISE=1 TARG v(vd) VAL=0 TD=255.1n RISE=4
meas tran pb_b00f1023 TRIG v(vd) VAL=0 TD=255.1n RISE=4 TARG v(vd) VAL=0 TD=255.1n RISE=9
meas tran sa_b00f1023 PP v(vd) FROM=255.1n TO=255.43n
meas tran sb_b00f1023 PP v(vd) FROM=255.6n TO=256.1n
meas tran vt_b00f1023 AVG v(xosc.ntail) FROM=255.6n TO=256.1n
meas tran gx_b00f1023 MAX v(vgsp) FROM=255.6n TO=256.1n
meas tran gn_b00f1023 MIN v(vgsp) FROM=255.6n TO=256.1n
* b01f1023: change at 256.4 ns, settle 2.8 ns
meas tran pa_b01f1023 TRIG v(vd) VAL=0 TD=259.2n RISE=1 TARG v(vd) VAL=0 TD=259.2n RISE=4
meas tran pb_b01f1023 TRIG v(vd) VAL=0 TD=259.2n RISE=4 TARG v(vd) VAL=0 TD=259.2n RISE=9
meas tran sa_b01f1023 PP v(vd) FROM=259.2n TO=259.53n
meas tran sb_b01f1023 PP v(vd) FROM=259.7n TO=260.2n
meas tran vt_b01f1023 AVG v(xosc.ntail) FROM=259.7n TO=260.2n
meas tran gx_b01f1023 MAX v(vgsp) FROM=259.7n TO=260.2n
meas tran gn_b01f1023 MIN v(vgsp) FROM=259.7n TO=260.2n
* b03f1023: change at 260.5 ns, settle 3.3 ns
meas tran pa_b03f1023 TRIG v(vd) VAL=0 TD=263.8n RISE=1 TARG v(vd) VAL=0 TD=263.8n RISE=4
meas tran pb_b03f1023 TRIG v(vd) VAL=0 TD=263.8n RISE=4 TARG v(vd) VAL=0 TD=263.8n RISE=9
meas tran sa_b03f1023 PP v(vd) FROM=263.8n TO=264.13n
meas tran sb_b03f1023 PP v(vd) FROM=264.3n TO=264.8n
meas tran vt_b03f1023 AVG v(xosc.ntail) FROM=264.3n TO=264.8n
meas tran gx_b03f1023 MAX v(vgsp) FROM=264.3n TO=264.8n
meas tran gn_b03f1023 MIN v(vgsp) FROM=264.3n TO=264.8n
* b02f1023: change at 265.1 ns, settle 2.8 ns
meas tran pa_b02f1023 TRIG v(vd) VAL=0 TD=267.9n RISE=1 TARG v(vd) VAL=0 TD=267.9n RISE=4
meas tran pb_b02f1023 TRIG v(vd) VAL=0 TD=267.9n RISE=4 TARG v(vd) VAL=0 TD=267.9n RISE=9
meas tran sa_b02f1023 PP v(vd) FROM=267.9n TO=268.23n
meas tran sb_b02f1023 PP v(vd) FROM=268.4n TO=268.9n
meas tran vt_b02f1023 AVG v(xosc.ntail) FROM=268.4n TO=268.9n
meas tran gx_b02f1023 MAX v(vgsp) FROM=268.4n TO=268.9n
meas tran gn_b02f1023 MIN v(vgsp) FROM=268.4n TO=268.9n
* b06f1023: change at 269.2 ns, settle 4.3 ns
meas tran pa_b06f1023 TRIG v(vd) VAL=0 TD=273.5n RISE=1 TARG v(vd) VAL=0 TD=273.5n RISE=4
meas tran pb_b06f1023 TRIG v(vd) VAL=0 TD=273.5n RISE=4 TARG v(vd) VAL=0 TD=273.5n RISE=9
meas tran sa_b06f1023 PP v(vd) FROM=273.5n TO=273.83n
meas tran sb_b06f1023 PP v(vd) FROM=274n TO=274.5n
meas tran vt_b06f1023 AVG v(xosc.ntail) FROM=274n TO=274.5n
meas tran gx_b06f1023 MAX v(vgsp) FROM=274n TO=274.5n
meas tran gn_b06f1023 MIN v(vgsp) FROM=274n TO=274.5n
* b07f1023: change at 274.8 ns, settle 2.8 ns
meas tran pa_b07f1023 TRIG v(vd) VAL=0 TD=277.6n RISE=1 TARG v(vd) VAL=0 TD=277.6n RISE=4
meas tran pb_b07f1023 TRIG v(vd) VAL=0 TD=277.6n RISE=4 TARG v(vd) VAL=0 TD=277.6n RISE=9
meas tran sa_b07f1023 PP v(vd) FROM=277.6n TO=277.93n
meas tran sb_b07f1023 PP v(vd) FROM=278.1n TO=278.6n
meas tran vt_b07f1023 AVG v(xosc.ntail) FROM=278.1n TO=278.6n
meas tran gx_b07f1023 MAX v(vgsp) FROM=278.1n TO=278.6n
meas tran gn_b07f1023 MIN v(vgsp) FROM=278.1n TO=278.6n
* b05f1023: change at 278.9 ns, settle 3.3 ns
meas tran pa_b05f1023 TRIG v(vd) VAL=0 TD=282.2n RISE=1 TARG v(vd) VAL=0 TD=282.2n RISE=4
meas tran pb_b05f1023 TRIG v(vd) VAL=0 TD=282.2n RISE=4 TARG v(vd) VAL=0 TD=282.2n RISE=9
meas tran sa_b05f1023 PP v(vd) FROM=282.2n TO=282.53n
meas tran sb_b05f1023 PP v(vd) FROM=282.7n TO=283.2n
meas tran vt_b05f1023 AVG v(xosc.ntail) FROM=282.7n TO=283.2n
meas tran gx_b05f1023 MAX v(vgsp) FROM=282.7n TO=283.2n
meas tran gn_b05f1023 MIN v(vgsp) FROM=282.7n TO=283.2n
* b04f1023: change at 283.5 ns, settle 2.8 ns
meas tran pa_b04f1023 TRIG v(vd) VAL=0 TD=286.3n RISE=1 TARG v(vd) VAL=0 TD=286.3n RISE=4
meas tran pb_b04f1023 TRIG v(vd) VAL=0 TD=286.3n RISE=4 TARG v(vd) VAL=0 TD=286.3n RISE=9
meas tran sa_b04f1023 PP v(vd) FROM=286.3n TO=286.63n
meas tran sb_b04f1023 PP v(vd) FROM=286.8n TO=287.3n
meas tran vt_b04f1023 AVG v(xosc.ntail) FROM=286.8n TO=287.3n
meas tran gx_b04f1023 MAX v(vgsp) FROM=286.8n TO=287.3n
meas tran gn_b04f1023 MIN v(vgsp) FROM=286.8n TO=287.3n
meas tran vg_run AVG v(vg) FROM=82.8n TO=83.9n
let vdss = -999
let vthp = -999
meas tran vdss AVG @n.xosc.xmt.nsg13_lv_nmos[vdss] FROM=82.8n TO=83.9n
meas tran vthp AVG @n.xosc.xm1.nsg13_lv_nmos[vth] FROM=82.8n TO=83.9n
if vdss = -999
  echo "ERROR: measure vdss failed"
  quit 1
end
if vthp = -999
  echo "ERROR: measure vthp failed"
  quit 1
end
let x = vdss * 1000
echo "tail_vdsat_mv = $&x"
let x = vthp * 1000
echo "pair_vth_mv = $&x"
.endc
.end
