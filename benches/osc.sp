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
*   0-48       start from a 0.1 mV differential kick, start level, hand-over; band 8, fine 512,
*              ptrim 3; calibration: vg_trim trials 4, then +-2, then +-1, swing_hi read at 30,
*              36 and 42 ns (the code set after the last read), 6 ns to settle
*   48-93      band 8, fine 512: ptrim 3 at vp = vref + 0/-0.15/+0.15 V, ptrim 0 at +0.15/0/-0.15,
*              ptrim 4 at vref, ptrim 7 at 0/+0.15/-0.15 (settle 2.5 ns after a 0.15 V step of
*              vp, 3.5 after a 0.3 V step, 5 after a ptrim change; ptrim never steps 7 -> 0,
*              whose tail at ss/-40 C outlasted 4 ns)
*   93-100     band 15 at fine 512 (three bank bits at once: settle 5.5)
*   100-186    fine 0: bands 15 14 12 13 9 8 10 11; fine 1023: bands 11 10 8 9 13 12 14 15
*   186-240    bit 3 with fine 0: bands 7 6 4 5 1 3 2 0; band 0 at fine 512
*   240-282    fine 1023: bands 0 1 3 2 6 7 5 4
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
Vvp 0 vpo pwl(0n 0 49.3n 0 49.35n -0.15 53.1n -0.15 53.15n 0.15 64.2n 0.15 64.25n 0
+ 68n 0 68.05n -0.15 71.8n -0.15 71.85n 0 84.4n 0 84.45n 0.15 88.2n 0.15 88.25n -0.15
+ 93n -0.15 93.05n 0)
Vb0 bb0 0 pwl(0n {vdd} 93n {vdd} 93.05n 0 110.1n 0 110.15n {vdd} 118.8n {vdd} 118.85n 0
+ 128.5n 0 128.55n {vdd} 137.2n {vdd} 137.25n 0 154.6n 0 154.65n {vdd} 163.3n {vdd} 163.35n 0
+ 173n 0 173.05n {vdd} 181.7n {vdd} 181.75n 0 196.1n 0 196.15n {vdd} 204.8n {vdd} 204.85n 0
+ 219.1n 0 219.15n {vdd} 250.4n {vdd} 250.45n 0 259.1n 0 259.15n {vdd} 268.8n {vdd} 268.85n 0
+ 277.5n 0 277.55n {vdd})
Xib0 band0 bb0 vdd 0 sg13g2_inv_1
Vb1 bb1 0 pwl(0n {vdd} 93n {vdd} 93.05n 0 114.2n 0 114.25n {vdd} 132.6n {vdd} 132.65n 0
+ 158.7n 0 158.75n {vdd} 177.1n {vdd} 177.15n 0 200.2n 0 200.25n {vdd} 214.5n {vdd} 214.55n 0
+ 223.2n 0 223.25n {vdd} 254.5n {vdd} 254.55n 0 272.9n 0 272.95n {vdd})
Xib1 band1 bb1 vdd 0 sg13g2_inv_1
Vb2 bb2 0 pwl(0n {vdd} 93n {vdd} 93.05n 0 122.9n 0 122.95n {vdd} 167.4n {vdd} 167.45n 0
+ 208.9n 0 208.95n {vdd} 263.2n {vdd} 263.25n 0)
Xib2 band2 bb2 vdd 0 sg13g2_inv_1
Vb3 bb3 0 pwl(0n 0 185.8n 0 185.85n {vdd})
Xib3 band3 bb3 vdd 0 sg13g2_inv_1
* fine0..8: one inv_4 for the nine inv_16 inputs (~0.3 pF)
Vflo flob 0 pwl(0n {vdd} 141.3n {vdd} 141.35n 0 185.8n 0 185.85n {vdd} 240.1n {vdd} 240.15n 0)
Xiflo flo flob vdd 0 sg13g2_inv_4
Vfhi fhib 0 pwl(0n 0 99.8n 0 99.85n {vdd} 141.3n {vdd} 141.35n 0 185.8n 0 185.85n {vdd}
+ 227.8n {vdd} 227.85n 0)
Xifhi fhi fhib vdd 0 sg13g2_inv_1
Vptl ptlb 0 pwl(0n 0 57.9n 0 57.95n {vdd} 78.1n {vdd} 78.15n 0)
Xiptl ptl ptlb vdd 0 sg13g2_inv_1
Vpth pthb 0 pwl(0n {vdd} 71.8n {vdd} 71.85n 0 93n 0 93.05n {vdd})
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
tran 2.5p 281.6n 0 2.5p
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
* k3m: change at 48 ns, settle 0 ns
meas tran pa_k3m TRIG v(vd) VAL=0 TD=48n RISE=1 TARG v(vd) VAL=0 TD=48n RISE=4
meas tran pb_k3m TRIG v(vd) VAL=0 TD=48n RISE=4 TARG v(vd) VAL=0 TD=48n RISE=9
meas tran sa_k3m PP v(vd) FROM=48n TO=48.33n
meas tran sb_k3m PP v(vd) FROM=48.5n TO=49n
* k3l: change at 49.3 ns, settle 2.5 ns
meas tran pa_k3l TRIG v(vd) VAL=0 TD=51.8n RISE=1 TARG v(vd) VAL=0 TD=51.8n RISE=4
meas tran pb_k3l TRIG v(vd) VAL=0 TD=51.8n RISE=4 TARG v(vd) VAL=0 TD=51.8n RISE=9
meas tran sa_k3l PP v(vd) FROM=51.8n TO=52.13n
meas tran sb_k3l PP v(vd) FROM=52.3n TO=52.8n
* k3h: change at 53.1 ns, settle 3.5 ns
meas tran pa_k3h TRIG v(vd) VAL=0 TD=56.6n RISE=1 TARG v(vd) VAL=0 TD=56.6n RISE=4
meas tran pb_k3h TRIG v(vd) VAL=0 TD=56.6n RISE=4 TARG v(vd) VAL=0 TD=56.6n RISE=9
meas tran sa_k3h PP v(vd) FROM=56.6n TO=56.93n
meas tran sb_k3h PP v(vd) FROM=57.1n TO=57.6n
* k0h: change at 57.9 ns, settle 5 ns
meas tran pa_k0h TRIG v(vd) VAL=0 TD=62.9n RISE=1 TARG v(vd) VAL=0 TD=62.9n RISE=4
meas tran pb_k0h TRIG v(vd) VAL=0 TD=62.9n RISE=4 TARG v(vd) VAL=0 TD=62.9n RISE=9
meas tran sa_k0h PP v(vd) FROM=62.9n TO=63.23n
meas tran sb_k0h PP v(vd) FROM=63.4n TO=63.9n
* k0m: change at 64.2 ns, settle 2.5 ns
meas tran pa_k0m TRIG v(vd) VAL=0 TD=66.7n RISE=1 TARG v(vd) VAL=0 TD=66.7n RISE=4
meas tran pb_k0m TRIG v(vd) VAL=0 TD=66.7n RISE=4 TARG v(vd) VAL=0 TD=66.7n RISE=9
meas tran sa_k0m PP v(vd) FROM=66.7n TO=67.03n
meas tran sb_k0m PP v(vd) FROM=67.2n TO=67.7n
* k0l: change at 68 ns, settle 2.5 ns
meas tran pa_k0l TRIG v(vd) VAL=0 TD=70.5n RISE=1 TARG v(vd) VAL=0 TD=70.5n RISE=4
meas tran pb_k0l TRIG v(vd) VAL=0 TD=70.5n RISE=4 TARG v(vd) VAL=0 TD=70.5n RISE=9
meas tran sa_k0l PP v(vd) FROM=70.5n TO=70.83n
meas tran sb_k0l PP v(vd) FROM=71n TO=71.5n
* k4m: change at 71.8 ns, settle 5 ns
meas tran pa_k4m TRIG v(vd) VAL=0 TD=76.8n RISE=1 TARG v(vd) VAL=0 TD=76.8n RISE=4
meas tran pb_k4m TRIG v(vd) VAL=0 TD=76.8n RISE=4 TARG v(vd) VAL=0 TD=76.8n RISE=9
meas tran sa_k4m PP v(vd) FROM=76.8n TO=77.13n
meas tran sb_k4m PP v(vd) FROM=77.3n TO=77.8n
* swing and core current (coil centre tap) at band 8, fine 512, ptrim 4, vp = vref: in k4m
meas tran swing_vpp PP v(vd) FROM=76.8n TO=77.9n
meas tran core_a AVG i(Vct) FROM=76.8n TO=77.9n
* k7m: change at 78.1 ns, settle 5 ns
meas tran pa_k7m TRIG v(vd) VAL=0 TD=83.1n RISE=1 TARG v(vd) VAL=0 TD=83.1n RISE=4
meas tran pb_k7m TRIG v(vd) VAL=0 TD=83.1n RISE=4 TARG v(vd) VAL=0 TD=83.1n RISE=9
meas tran sa_k7m PP v(vd) FROM=83.1n TO=83.43n
meas tran sb_k7m PP v(vd) FROM=83.6n TO=84.1n
* k7h: change at 84.4 ns, settle 2.5 ns
meas tran pa_k7h TRIG v(vd) VAL=0 TD=86.9n RISE=1 TARG v(vd) VAL=0 TD=86.9n RISE=4
meas tran pb_k7h TRIG v(vd) VAL=0 TD=86.9n RISE=4 TARG v(vd) VAL=0 TD=86.9n RISE=9
meas tran sa_k7h PP v(vd) FROM=86.9n TO=87.23n
meas tran sb_k7h PP v(vd) FROM=87.4n TO=87.9n
* k7l: change at 88.2 ns, settle 3.5 ns
meas tran pa_k7l TRIG v(vd) VAL=0 TD=91.7n RISE=1 TARG v(vd) VAL=0 TD=91.7n RISE=4
meas tran pb_k7l TRIG v(vd) VAL=0 TD=91.7n RISE=4 TARG v(vd) VAL=0 TD=91.7n RISE=9
meas tran sa_k7l PP v(vd) FROM=91.7n TO=92.03n
meas tran sb_k7l PP v(vd) FROM=92.2n TO=92.7n
* b15f512: change at 93 ns, settle 5.5 ns
meas tran pa_b15f512 TRIG v(vd) VAL=0 TD=98.5n RISE=1 TARG v(vd) VAL=0 TD=98.5n RISE=4
meas tran pb_b15f512 TRIG v(vd) VAL=0 TD=98.5n RISE=4 TARG v(vd) VAL=0 TD=98.5n RISE=9
meas tran sa_b15f512 PP v(vd) FROM=98.5n TO=98.83n
meas tran sb_b15f512 PP v(vd) FROM=99n TO=99.5n
meas tran vt_b15f512 AVG v(xosc.ntail) FROM=99n TO=99.5n
meas tran gx_b15f512 MAX v(vgsp) FROM=99n TO=99.5n
meas tran gn_b15f512 MIN v(vgsp) FROM=99n TO=99.5n
* b15f0000: change at 99.8 ns, settle 9 ns
meas tran pa_b15f0000 TRIG v(vd) VAL=0 TD=108.8n RISE=1 TARG v(vd) VAL=0 TD=108.8n RISE=4
meas tran pb_b15f0000 TRIG v(vd) VAL=0 TD=108.8n RISE=4 TARG v(vd) VAL=0 TD=108.8n RISE=9
meas tran sa_b15f0000 PP v(vd) FROM=108.8n TO=109.13n
meas tran sb_b15f0000 PP v(vd) FROM=109.3n TO=109.8n
meas tran vt_b15f0000 AVG v(xosc.ntail) FROM=109.3n TO=109.8n
meas tran gx_b15f0000 MAX v(vgsp) FROM=109.3n TO=109.8n
meas tran gn_b15f0000 MIN v(vgsp) FROM=109.3n TO=109.8n
* b14f0000: change at 110.1 ns, settle 2.8 ns
meas tran pa_b14f0000 TRIG v(vd) VAL=0 TD=112.9n RISE=1 TARG v(vd) VAL=0 TD=112.9n RISE=4
meas tran pb_b14f0000 TRIG v(vd) VAL=0 TD=112.9n RISE=4 TARG v(vd) VAL=0 TD=112.9n RISE=9
meas tran sa_b14f0000 PP v(vd) FROM=112.9n TO=113.23n
meas tran sb_b14f0000 PP v(vd) FROM=113.4n TO=113.9n
meas tran vt_b14f0000 AVG v(xosc.ntail) FROM=113.4n TO=113.9n
meas tran gx_b14f0000 MAX v(vgsp) FROM=113.4n TO=113.9n
meas tran gn_b14f0000 MIN v(vgsp) FROM=113.4n TO=113.9n
* b12f0000: change at 114.2 ns, settle 3.3 ns
meas tran pa_b12f0000 TRIG v(vd) VAL=0 TD=117.5n RISE=1 TARG v(vd) VAL=0 TD=117.5n RISE=4
meas tran pb_b12f0000 TRIG v(vd) VAL=0 TD=117.5n RISE=4 TARG v(vd) VAL=0 TD=117.5n RISE=9
meas tran sa_b12f0000 PP v(vd) FROM=117.5n TO=117.83n
meas tran sb_b12f0000 PP v(vd) FROM=118n TO=118.5n
meas tran vt_b12f0000 AVG v(xosc.ntail) FROM=118n TO=118.5n
meas tran gx_b12f0000 MAX v(vgsp) FROM=118n TO=118.5n
meas tran gn_b12f0000 MIN v(vgsp) FROM=118n TO=118.5n
* b13f0000: change at 118.8 ns, settle 2.8 ns
meas tran pa_b13f0000 TRIG v(vd) VAL=0 TD=121.6n RISE=1 TARG v(vd) VAL=0 TD=121.6n RISE=4
meas tran pb_b13f0000 TRIG v(vd) VAL=0 TD=121.6n RISE=4 TARG v(vd) VAL=0 TD=121.6n RISE=9
meas tran sa_b13f0000 PP v(vd) FROM=121.6n TO=121.93n
meas tran sb_b13f0000 PP v(vd) FROM=122.1n TO=122.6n
meas tran vt_b13f0000 AVG v(xosc.ntail) FROM=122.1n TO=122.6n
meas tran gx_b13f0000 MAX v(vgsp) FROM=122.1n TO=122.6n
meas tran gn_b13f0000 MIN v(vgsp) FROM=122.1n TO=122.6n
* b09f0000: change at 122.9 ns, settle 4.3 ns
meas tran pa_b09f0000 TRIG v(vd) VAL=0 TD=127.2n RISE=1 TARG v(vd) VAL=0 TD=127.2n RISE=4
meas tran pb_b09f0000 TRIG v(vd) VAL=0 TD=127.2n RISE=4 TARG v(vd) VAL=0 TD=127.2n RISE=9
meas tran sa_b09f0000 PP v(vd) FROM=127.2n TO=127.53n
meas tran sb_b09f0000 PP v(vd) FROM=127.7n TO=128.2n
meas tran vt_b09f0000 AVG v(xosc.ntail) FROM=127.7n TO=128.2n
meas tran gx_b09f0000 MAX v(vgsp) FROM=127.7n TO=128.2n
meas tran gn_b09f0000 MIN v(vgsp) FROM=127.7n TO=128.2n
* b08f0000: change at 128.5 ns, settle 2.8 ns
meas tran pa_b08f0000 TRIG v(vd) VAL=0 TD=131.3n RISE=1 TARG v(vd) VAL=0 TD=131.3n RISE=4
meas tran pb_b08f0000 TRIG v(vd) VAL=0 TD=131.3n RISE=4 TARG v(vd) VAL=0 TD=131.3n RISE=9
meas tran sa_b08f0000 PP v(vd) FROM=131.3n TO=131.63n
meas tran sb_b08f0000 PP v(vd) FROM=131.8n TO=132.3n
meas tran vt_b08f0000 AVG v(xosc.ntail) FROM=131.8n TO=132.3n
meas tran gx_b08f0000 MAX v(vgsp) FROM=131.8n TO=132.3n
meas tran gn_b08f0000 MIN v(vgsp) FROM=131.8n TO=132.3n
* b10f0000: change at 132.6 ns, settle 3.3 ns
meas tran pa_b10f0000 TRIG v(vd) VAL=0 TD=135.9n RISE=1 TARG v(vd) VAL=0 TD=135.9n RISE=4
meas tran pb_b10f0000 TRIG v(vd) VAL=0 TD=135.9n RISE=4 TARG v(vd) VAL=0 TD=135.9n RISE=9
meas tran sa_b10f0000 PP v(vd) FROM=135.9n TO=136.23n
meas tran sb_b10f0000 PP v(vd) FROM=136.4n TO=136.9n
meas tran vt_b10f0000 AVG v(xosc.ntail) FROM=136.4n TO=136.9n
meas tran gx_b10f0000 MAX v(vgsp) FROM=136.4n TO=136.9n
meas tran gn_b10f0000 MIN v(vgsp) FROM=136.4n TO=136.9n
* b11f0000: change at 137.2 ns, settle 2.8 ns
meas tran pa_b11f0000 TRIG v(vd) VAL=0 TD=140n RISE=1 TARG v(vd) VAL=0 TD=140n RISE=4
meas tran pb_b11f0000 TRIG v(vd) VAL=0 TD=140n RISE=4 TARG v(vd) VAL=0 TD=140n RISE=9
meas tran sa_b11f0000 PP v(vd) FROM=140n TO=140.33n
meas tran sb_b11f0000 PP v(vd) FROM=140.5n TO=141n
meas tran vt_b11f0000 AVG v(xosc.ntail) FROM=140.5n TO=141n
meas tran gx_b11f0000 MAX v(vgsp) FROM=140.5n TO=141n
meas tran gn_b11f0000 MIN v(vgsp) FROM=140.5n TO=141n
* b11f1023: change at 141.3 ns, settle 12 ns
meas tran pa_b11f1023 TRIG v(vd) VAL=0 TD=153.3n RISE=1 TARG v(vd) VAL=0 TD=153.3n RISE=4
meas tran pb_b11f1023 TRIG v(vd) VAL=0 TD=153.3n RISE=4 TARG v(vd) VAL=0 TD=153.3n RISE=9
meas tran sa_b11f1023 PP v(vd) FROM=153.3n TO=153.63n
meas tran sb_b11f1023 PP v(vd) FROM=153.8n TO=154.3n
meas tran vt_b11f1023 AVG v(xosc.ntail) FROM=153.8n TO=154.3n
meas tran gx_b11f1023 MAX v(vgsp) FROM=153.8n TO=154.3n
meas tran gn_b11f1023 MIN v(vgsp) FROM=153.8n TO=154.3n
* b10f1023: change at 154.6 ns, settle 2.8 ns
meas tran pa_b10f1023 TRIG v(vd) VAL=0 TD=157.4n RISE=1 TARG v(vd) VAL=0 TD=157.4n RISE=4
meas tran pb_b10f1023 TRIG v(vd) VAL=0 TD=157.4n RISE=4 TARG v(vd) VAL=0 TD=157.4n RISE=9
meas tran sa_b10f1023 PP v(vd) FROM=157.4n TO=157.73n
meas tran sb_b10f1023 PP v(vd) FROM=157.9n TO=158.4n
meas tran vt_b10f1023 AVG v(xosc.ntail) FROM=157.9n TO=158.4n
meas tran gx_b10f1023 MAX v(vgsp) FROM=157.9n TO=158.4n
meas tran gn_b10f1023 MIN v(vgsp) FROM=157.9n TO=158.4n
* b08f1023: change at 158.7 ns, settle 3.3 ns
meas tran pa_b08f1023 TRIG v(vd) VAL=0 TD=162n RISE=1 TARG v(vd) VAL=0 TD=162n RISE=4
meas tran pb_b08f1023 TRIG v(vd) VAL=0 TD=162n RISE=4 TARG v(vd) VAL=0 TD=162n RISE=9
meas tran sa_b08f1023 PP v(vd) FROM=162n TO=162.33n
meas tran sb_b08f1023 PP v(vd) FROM=162.5n TO=163n
meas tran vt_b08f1023 AVG v(xosc.ntail) FROM=162.5n TO=163n
meas tran gx_b08f1023 MAX v(vgsp) FROM=162.5n TO=163n
meas tran gn_b08f1023 MIN v(vgsp) FROM=162.5n TO=163n
* b09f1023: change at 163.3 ns, settle 2.8 ns
meas tran pa_b09f1023 TRIG v(vd) VAL=0 TD=166.1n RISE=1 TARG v(vd) VAL=0 TD=166.1n RISE=4
meas tran pb_b09f1023 TRIG v(vd) VAL=0 TD=166.1n RISE=4 TARG v(vd) VAL=0 TD=166.1n RISE=9
meas tran sa_b09f1023 PP v(vd) FROM=166.1n TO=166.43n
meas tran sb_b09f1023 PP v(vd) FROM=166.6n TO=167.1n
meas tran vt_b09f1023 AVG v(xosc.ntail) FROM=166.6n TO=167.1n
meas tran gx_b09f1023 MAX v(vgsp) FROM=166.6n TO=167.1n
meas tran gn_b09f1023 MIN v(vgsp) FROM=166.6n TO=167.1n
* b13f1023: change at 167.4 ns, settle 4.3 ns
meas tran pa_b13f1023 TRIG v(vd) VAL=0 TD=171.7n RISE=1 TARG v(vd) VAL=0 TD=171.7n RISE=4
meas tran pb_b13f1023 TRIG v(vd) VAL=0 TD=171.7n RISE=4 TARG v(vd) VAL=0 TD=171.7n RISE=9
meas tran sa_b13f1023 PP v(vd) FROM=171.7n TO=172.03n
meas tran sb_b13f1023 PP v(vd) FROM=172.2n TO=172.7n
meas tran vt_b13f1023 AVG v(xosc.ntail) FROM=172.2n TO=172.7n
meas tran gx_b13f1023 MAX v(vgsp) FROM=172.2n TO=172.7n
meas tran gn_b13f1023 MIN v(vgsp) FROM=172.2n TO=172.7n
* b12f1023: change at 173 ns, settle 2.8 ns
meas tran pa_b12f1023 TRIG v(vd) VAL=0 TD=175.8n RISE=1 TARG v(vd) VAL=0 TD=175.8n RISE=4
meas tran pb_b12f1023 TRIG v(vd) VAL=0 TD=175.8n RISE=4 TARG v(vd) VAL=0 TD=175.8n RISE=9
meas tran sa_b12f1023 PP v(vd) FROM=175.8n TO=176.13n
meas tran sb_b12f1023 PP v(vd) FROM=176.3n TO=176.8n
meas tran vt_b12f1023 AVG v(xosc.ntail) FROM=176.3n TO=176.8n
meas tran gx_b12f1023 MAX v(vgsp) FROM=176.3n TO=176.8n
meas tran gn_b12f1023 MIN v(vgsp) FROM=176.3n TO=176.8n
* b14f1023: change at 177.1 ns, settle 3.3 ns
meas tran pa_b14f1023 TRIG v(vd) VAL=0 TD=180.4n RISE=1 TARG v(vd) VAL=0 TD=180.4n RISE=4
meas tran pb_b14f1023 TRIG v(vd) VAL=0 TD=180.4n RISE=4 TARG v(vd) VAL=0 TD=180.4n RISE=9
meas tran sa_b14f1023 PP v(vd) FROM=180.4n TO=180.73n
meas tran sb_b14f1023 PP v(vd) FROM=180.9n TO=181.4n
meas tran vt_b14f1023 AVG v(xosc.ntail) FROM=180.9n TO=181.4n
meas tran gx_b14f1023 MAX v(vgsp) FROM=180.9n TO=181.4n
meas tran gn_b14f1023 MIN v(vgsp) FROM=180.9n TO=181.4n
* b15f1023: change at 181.7 ns, settle 2.8 ns
meas tran pa_b15f1023 TRIG v(vd) VAL=0 TD=184.5n RISE=1 TARG v(vd) VAL=0 TD=184.5n RISE=4
meas tran pb_b15f1023 TRIG v(vd) VAL=0 TD=184.5n RISE=4 TARG v(vd) VAL=0 TD=184.5n RISE=9
meas tran sa_b15f1023 PP v(vd) FROM=184.5n TO=184.83n
meas tran sb_b15f1023 PP v(vd) FROM=185n TO=185.5n
meas tran vt_b15f1023 AVG v(xosc.ntail) FROM=185n TO=185.5n
meas tran gx_b15f1023 MAX v(vgsp) FROM=185n TO=185.5n
meas tran gn_b15f1023 MIN v(vgsp) FROM=185n TO=185.5n
* b07f0000: change at 185.8 ns, settle 9 ns
meas tran pa_b07f0000 TRIG v(vd) VAL=0 TD=194.8n RISE=1 TARG v(vd) VAL=0 TD=194.8n RISE=4
meas tran pb_b07f0000 TRIG v(vd) VAL=0 TD=194.8n RISE=4 TARG v(vd) VAL=0 TD=194.8n RISE=9
meas tran sa_b07f0000 PP v(vd) FROM=194.8n TO=195.13n
meas tran sb_b07f0000 PP v(vd) FROM=195.3n TO=195.8n
meas tran vt_b07f0000 AVG v(xosc.ntail) FROM=195.3n TO=195.8n
meas tran gx_b07f0000 MAX v(vgsp) FROM=195.3n TO=195.8n
meas tran gn_b07f0000 MIN v(vgsp) FROM=195.3n TO=195.8n
* b06f0000: change at 196.1 ns, settle 2.8 ns
meas tran pa_b06f0000 TRIG v(vd) VAL=0 TD=198.9n RISE=1 TARG v(vd) VAL=0 TD=198.9n RISE=4
meas tran pb_b06f0000 TRIG v(vd) VAL=0 TD=198.9n RISE=4 TARG v(vd) VAL=0 TD=198.9n RISE=9
meas tran sa_b06f0000 PP v(vd) FROM=198.9n TO=199.23n
meas tran sb_b06f0000 PP v(vd) FROM=199.4n TO=199.9n
meas tran vt_b06f0000 AVG v(xosc.ntail) FROM=199.4n TO=199.9n
meas tran gx_b06f0000 MAX v(vgsp) FROM=199.4n TO=199.9n
meas tran gn_b06f0000 MIN v(vgsp) FROM=199.4n TO=199.9n
* b04f0000: change at 200.2 ns, settle 3.3 ns
meas tran pa_b04f0000 TRIG v(vd) VAL=0 TD=203.5n RISE=1 TARG v(vd) VAL=0 TD=203.5n RISE=4
meas tran pb_b04f0000 TRIG v(vd) VAL=0 TD=203.5n RISE=4 TARG v(vd) VAL=0 TD=203.5n RISE=9
meas tran sa_b04f0000 PP v(vd) FROM=203.5n TO=203.83n
meas tran sb_b04f0000 PP v(vd) FROM=204n TO=204.5n
meas tran vt_b04f0000 AVG v(xosc.ntail) FROM=204n TO=204.5n
meas tran gx_b04f0000 MAX v(vgsp) FROM=204n TO=204.5n
meas tran gn_b04f0000 MIN v(vgsp) FROM=204n TO=204.5n
* b05f0000: change at 204.8 ns, settle 2.8 ns
meas tran pa_b05f0000 TRIG v(vd) VAL=0 TD=207.6n RISE=1 TARG v(vd) VAL=0 TD=207.6n RISE=4
meas tran pb_b05f0000 TRIG v(vd) VAL=0 TD=207.6n RISE=4 TARG v(vd) VAL=0 TD=207.6n RISE=9
meas tran sa_b05f0000 PP v(vd) FROM=207.6n TO=207.93n
meas tran sb_b05f0000 PP v(vd) FROM=208.1n TO=208.6n
meas tran vt_b05f0000 AVG v(xosc.ntail) FROM=208.1n TO=208.6n
meas tran gx_b05f0000 MAX v(vgsp) FROM=208.1n TO=208.6n
meas tran gn_b05f0000 MIN v(vgsp) FROM=208.1n TO=208.6n
* b01f0000: change at 208.9 ns, settle 4.3 ns
meas tran pa_b01f0000 TRIG v(vd) VAL=0 TD=213.2n RISE=1 TARG v(vd) VAL=0 TD=213.2n RISE=4
meas tran pb_b01f0000 TRIG v(vd) VAL=0 TD=213.2n RISE=4 TARG v(vd) VAL=0 TD=213.2n RISE=9
meas tran sa_b01f0000 PP v(vd) FROM=213.2n TO=213.53n
meas tran sb_b01f0000 PP v(vd) FROM=213.7n TO=214.2n
meas tran vt_b01f0000 AVG v(xosc.ntail) FROM=213.7n TO=214.2n
meas tran gx_b01f0000 MAX v(vgsp) FROM=213.7n TO=214.2n
meas tran gn_b01f0000 MIN v(vgsp) FROM=213.7n TO=214.2n
* b03f0000: change at 214.5 ns, settle 3.3 ns
meas tran pa_b03f0000 TRIG v(vd) VAL=0 TD=217.8n RISE=1 TARG v(vd) VAL=0 TD=217.8n RISE=4
meas tran pb_b03f0000 TRIG v(vd) VAL=0 TD=217.8n RISE=4 TARG v(vd) VAL=0 TD=217.8n RISE=9
meas tran sa_b03f0000 PP v(vd) FROM=217.8n TO=218.13n
meas tran sb_b03f0000 PP v(vd) FROM=218.3n TO=218.8n
meas tran vt_b03f0000 AVG v(xosc.ntail) FROM=218.3n TO=218.8n
meas tran gx_b03f0000 MAX v(vgsp) FROM=218.3n TO=218.8n
meas tran gn_b03f0000 MIN v(vgsp) FROM=218.3n TO=218.8n
* b02f0000: change at 219.1 ns, settle 2.8 ns
meas tran pa_b02f0000 TRIG v(vd) VAL=0 TD=221.9n RISE=1 TARG v(vd) VAL=0 TD=221.9n RISE=4
meas tran pb_b02f0000 TRIG v(vd) VAL=0 TD=221.9n RISE=4 TARG v(vd) VAL=0 TD=221.9n RISE=9
meas tran sa_b02f0000 PP v(vd) FROM=221.9n TO=222.23n
meas tran sb_b02f0000 PP v(vd) FROM=222.4n TO=222.9n
meas tran vt_b02f0000 AVG v(xosc.ntail) FROM=222.4n TO=222.9n
meas tran gx_b02f0000 MAX v(vgsp) FROM=222.4n TO=222.9n
meas tran gn_b02f0000 MIN v(vgsp) FROM=222.4n TO=222.9n
* b00f0000: change at 223.2 ns, settle 3.3 ns
meas tran pa_b00f0000 TRIG v(vd) VAL=0 TD=226.5n RISE=1 TARG v(vd) VAL=0 TD=226.5n RISE=4
meas tran pb_b00f0000 TRIG v(vd) VAL=0 TD=226.5n RISE=4 TARG v(vd) VAL=0 TD=226.5n RISE=9
meas tran sa_b00f0000 PP v(vd) FROM=226.5n TO=226.83n
meas tran sb_b00f0000 PP v(vd) FROM=227n TO=227.5n
meas tran vt_b00f0000 AVG v(xosc.ntail) FROM=227n TO=227.5n
meas tran gx_b00f0000 MAX v(vgsp) FROM=227n TO=227.5n
meas tran gn_b00f0000 MIN v(vgsp) FROM=227n TO=227.5n
* b00f512: change at 227.8 ns, settle 11 ns
meas tran pa_b00f512 TRIG v(vd) VAL=0 TD=238.8n RISE=1 TARG v(vd) VAL=0 TD=238.8n RISE=4
meas tran pb_b00f512 TRIG v(vd) VAL=0 TD=238.8n RISE=4 TARG v(vd) VAL=0 TD=238.8n RISE=9
meas tran sa_b00f512 PP v(vd) FROM=238.8n TO=239.13n
meas tran sb_b00f512 PP v(vd) FROM=239.3n TO=239.8n
meas tran vt_b00f512 AVG v(xosc.ntail) FROM=239.3n TO=239.8n
meas tran gx_b00f512 MAX v(vgsp) FROM=239.3n TO=239.8n
meas tran gn_b00f512 MIN v(vgsp) FROM=239.3n TO=239.8n
* b00f1023: change at 240.1 ns, settle 9 ns
meas tran pa_b00f1023 TRIG v(vd) VAL=0 TD=249.1n RISE=1 TARG v(vd) VAL=0 TD=249.1n RISE=4
meas tran pb_b00f1023 TRIG v(vd) VAL=0 TD=249.1n RISE=4 TARG v(vd) VAL=0 TD=249.1n RISE=9
meas tran sa_b00f1023 PP v(vd) FROM=249.1n TO=249.43n
meas tran sb_b00f1023 PP v(vd) FROM=249.6n TO=250.1n
meas tran vt_b00f1023 AVG v(xosc.ntail) FROM=249.6n TO=250.1n
meas tran gx_b00f1023 MAX v(vgsp) FROM=249.6n TO=250.1n
meas tran gn_b00f1023 MIN v(vgsp) FROM=249.6n TO=250.1n
* b01f1023: change at 250.4 ns, settle 2.8 ns
meas tran pa_b01f1023 TRIG v(vd) VAL=0 TD=253.2n RISE=1 TARG v(vd) VAL=0 TD=253.2n RISE=4
meas tran pb_b01f1023 TRIG v(vd) VAL=0 TD=253.2n RISE=4 TARG v(vd) VAL=0 TD=253.2n RISE=9
meas tran sa_b01f1023 PP v(vd) FROM=253.2n TO=253.53n
meas tran sb_b01f1023 PP v(vd) FROM=253.7n TO=254.2n
meas tran vt_b01f1023 AVG v(xosc.ntail) FROM=253.7n TO=254.2n
meas tran gx_b01f1023 MAX v(vgsp) FROM=253.7n TO=254.2n
meas tran gn_b01f1023 MIN v(vgsp) FROM=253.7n TO=254.2n
* b03f1023: change at 254.5 ns, settle 3.3 ns
meas tran pa_b03f1023 TRIG v(vd) VAL=0 TD=257.8n RISE=1 TARG v(vd) VAL=0 TD=257.8n RISE=4
meas tran pb_b03f1023 TRIG v(vd) VAL=0 TD=257.8n RISE=4 TARG v(vd) VAL=0 TD=257.8n RISE=9
meas tran sa_b03f1023 PP v(vd) FROM=257.8n TO=258.13n
meas tran sb_b03f1023 PP v(vd) FROM=258.3n TO=258.8n
meas tran vt_b03f1023 AVG v(xosc.ntail) FROM=258.3n TO=258.8n
meas tran gx_b03f1023 MAX v(vgsp) FROM=258.3n TO=258.8n
meas tran gn_b03f1023 MIN v(vgsp) FROM=258.3n TO=258.8n
* b02f1023: change at 259.1 ns, settle 2.8 ns
meas tran pa_b02f1023 TRIG v(vd) VAL=0 TD=261.9n RISE=1 TARG v(vd) VAL=0 TD=261.9n RISE=4
meas tran pb_b02f1023 TRIG v(vd) VAL=0 TD=261.9n RISE=4 TARG v(vd) VAL=0 TD=261.9n RISE=9
meas tran sa_b02f1023 PP v(vd) FROM=261.9n TO=262.23n
meas tran sb_b02f1023 PP v(vd) FROM=262.4n TO=262.9n
meas tran vt_b02f1023 AVG v(xosc.ntail) FROM=262.4n TO=262.9n
meas tran gx_b02f1023 MAX v(vgsp) FROM=262.4n TO=262.9n
meas tran gn_b02f1023 MIN v(vgsp) FROM=262.4n TO=262.9n
* b06f1023: change at 263.2 ns, settle 4.3 ns
meas tran pa_b06f1023 TRIG v(vd) VAL=0 TD=267.5n RISE=1 TARG v(vd) VAL=0 TD=267.5n RISE=4
meas tran pb_b06f1023 TRIG v(vd) VAL=0 TD=267.5n RISE=4 TARG v(vd) VAL=0 TD=267.5n RISE=9
meas tran sa_b06f1023 PP v(vd) FROM=267.5n TO=267.83n
meas tran sb_b06f1023 PP v(vd) FROM=268n TO=268.5n
meas tran vt_b06f1023 AVG v(xosc.ntail) FROM=268n TO=268.5n
meas tran gx_b06f1023 MAX v(vgsp) FROM=268n TO=268.5n
meas tran gn_b06f1023 MIN v(vgsp) FROM=268n TO=268.5n
* b07f1023: change at 268.8 ns, settle 2.8 ns
meas tran pa_b07f1023 TRIG v(vd) VAL=0 TD=271.6n RISE=1 TARG v(vd) VAL=0 TD=271.6n RISE=4
meas tran pb_b07f1023 TRIG v(vd) VAL=0 TD=271.6n RISE=4 TARG v(vd) VAL=0 TD=271.6n RISE=9
meas tran sa_b07f1023 PP v(vd) FROM=271.6n TO=271.93n
meas tran sb_b07f1023 PP v(vd) FROM=272.1n TO=272.6n
meas tran vt_b07f1023 AVG v(xosc.ntail) FROM=272.1n TO=272.6n
meas tran gx_b07f1023 MAX v(vgsp) FROM=272.1n TO=272.6n
meas tran gn_b07f1023 MIN v(vgsp) FROM=272.1n TO=272.6n
* b05f1023: change at 272.9 ns, settle 3.3 ns
meas tran pa_b05f1023 TRIG v(vd) VAL=0 TD=276.2n RISE=1 TARG v(vd) VAL=0 TD=276.2n RISE=4
meas tran pb_b05f1023 TRIG v(vd) VAL=0 TD=276.2n RISE=4 TARG v(vd) VAL=0 TD=276.2n RISE=9
meas tran sa_b05f1023 PP v(vd) FROM=276.2n TO=276.53n
meas tran sb_b05f1023 PP v(vd) FROM=276.7n TO=277.2n
meas tran vt_b05f1023 AVG v(xosc.ntail) FROM=276.7n TO=277.2n
meas tran gx_b05f1023 MAX v(vgsp) FROM=276.7n TO=277.2n
meas tran gn_b05f1023 MIN v(vgsp) FROM=276.7n TO=277.2n
* b04f1023: change at 277.5 ns, settle 2.8 ns
meas tran pa_b04f1023 TRIG v(vd) VAL=0 TD=280.3n RISE=1 TARG v(vd) VAL=0 TD=280.3n RISE=4
meas tran pb_b04f1023 TRIG v(vd) VAL=0 TD=280.3n RISE=4 TARG v(vd) VAL=0 TD=280.3n RISE=9
meas tran sa_b04f1023 PP v(vd) FROM=280.3n TO=280.63n
meas tran sb_b04f1023 PP v(vd) FROM=280.8n TO=281.3n
meas tran vt_b04f1023 AVG v(xosc.ntail) FROM=280.8n TO=281.3n
meas tran gx_b04f1023 MAX v(vgsp) FROM=280.8n TO=281.3n
meas tran gn_b04f1023 MIN v(vgsp) FROM=280.8n TO=281.3n
meas tran vg_run AVG v(vg) FROM=76.8n TO=77.9n
let vdss = -999
let vthp = -999
meas tran vdss AVG @n.xosc.xmt.nsg13_lv_nmos[vdss] FROM=76.8n TO=77.9n
meas tran vthp AVG @n.xosc.xm1.nsg13_lv_nmos[vth] FROM=76.8n TO=77.9n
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
