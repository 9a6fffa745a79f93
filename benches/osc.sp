* osc bench: wink-lock oscillator, every band at both fine ends, ptrim ends and Kvp, one transient
*
* osc + coil (models/coil.sp, centre tap on its own vdd source, so the core current is measured)
* + loads: 20 fF a side for the PHY's clock buffer, and 10 fF a side standing in for the div_cml
* input (its pair's gates, estimated; to be replaced by the divider itself once div_cml exists).
* vg comes from a bench source through 2 kohm (the regulator's output resistance): start level
* {vgstart} with `start` high, run level {vgrun} from 4 ns, `start` released at 5 ns (hand-over).
* ibias is a 100 uA bench source; en is tied high. Codes come from bench PWL sources through kit
* inverters (the PWL holds the complement); fine0..8 share one driver and ptrim0/1 share one, since
* codes 0/512/1023 and ptrim 0/3/4/7 are all that this bench sets. vp is a bench source.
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
*   0-18       start from a 5 mV differential kick, start level, hand-over; band 8, fine 512
*   18-63      band 8, fine 512: ptrim 3 at vp = 0.60/0.45/0.75 V, ptrim 0 at 0.75/0.60/0.45,
*              ptrim 4 at 0.60, ptrim 7 at 0.60/0.75/0.45 (settle 2.5 ns after a 0.15 V step of
*              vp, 3.5 after a 0.3 V step, 5 after a ptrim change; ptrim never steps 7 -> 0,
*              whose tail at ss/-40 C outlasted 4 ns)
*   63-70      band 15 at fine 512 (three bank bits at once: settle 5.5)
*   70-156     fine 0: bands 15 14 12 13 9 8 10 11; fine 1023: bands 11 10 8 9 13 12 14 15
*   156-210    bit 3 with fine 0: bands 7 6 4 5 1 3 2 0; band 0 at fine 512
*   210-252    fine 1023: bands 0 1 3 2 6 7 5 4
* Bands step in reflected Gray order (one bank bit at a time, bit 2 once a sweep); settle after
* bit 0: 2.8 ns, bit 1: 3.3, bit 2: 4.3, a fine change: 9 (11 into code 512; 12 from 0 to 1023,
* whose tail near vf = 0 still moved 2-4.5 MHz/ns after 9 ns at tt/125 C and ff). ptrim 3 and
* vp = vref in the band windows.
*
* Trap, one fixed maximum step of 2.5 ps (50 steps a cycle), as in every 8 GHz deck of the project.

.param vgstart=0.80 vgrun=0.60
Vdd vdd 0 {vdd}
Vct vct 0 {vdd}
Xcoil tp tn vct coil
Cphy_p tp 0 20f
Cphy_n tn 0 20f
Cdiv_p tp 0 10f
Cdiv_n tn 0 10f
* differential probe for the measures (ngspice allows at most 99 par() calls in a deck)
Evd vd 0 tp tn 1

Vvg vgs 0 pwl(0 {vgstart} 4n {vgstart} 4.2n {vgrun})
Rvg vgs vg 2k
Vst stb 0 pwl(0 0 5n 0 5.05n {vdd})
Xist start stb vdd 0 sg13g2_inv_1
Ibias vdd ibias 100u
Vref vref 0 0.6
Vvp vp 0 pwl(0n 0.6 19.3n 0.6 19.35n 0.45 23.1n 0.45 23.15n 0.75 34.2n 0.75 34.25n 0.6
+ 38n 0.6 38.05n 0.45 41.8n 0.45 41.85n 0.6 54.4n 0.6 54.45n 0.75 58.2n 0.75 58.25n 0.45
+ 63n 0.45 63.05n 0.6)
Vb0 bb0 0 pwl(0n {vdd} 63n {vdd} 63.05n 0 80.1n 0 80.15n {vdd} 88.8n {vdd} 88.85n 0
+ 98.5n 0 98.55n {vdd} 107.2n {vdd} 107.25n 0 124.6n 0 124.65n {vdd} 133.3n {vdd} 133.35n 0
+ 143n 0 143.05n {vdd} 151.7n {vdd} 151.75n 0 166.1n 0 166.15n {vdd} 174.8n {vdd} 174.85n 0
+ 189.1n 0 189.15n {vdd} 220.4n {vdd} 220.45n 0 229.1n 0 229.15n {vdd} 238.8n {vdd} 238.85n 0
+ 247.5n 0 247.55n {vdd})
Xib0 band0 bb0 vdd 0 sg13g2_inv_1
Vb1 bb1 0 pwl(0n {vdd} 63n {vdd} 63.05n 0 84.2n 0 84.25n {vdd} 102.6n {vdd} 102.65n 0
+ 128.7n 0 128.75n {vdd} 147.1n {vdd} 147.15n 0 170.2n 0 170.25n {vdd} 184.5n {vdd} 184.55n 0
+ 193.2n 0 193.25n {vdd} 224.5n {vdd} 224.55n 0 242.9n 0 242.95n {vdd})
Xib1 band1 bb1 vdd 0 sg13g2_inv_1
Vb2 bb2 0 pwl(0n {vdd} 63n {vdd} 63.05n 0 92.9n 0 92.95n {vdd} 137.4n {vdd} 137.45n 0
+ 178.9n 0 178.95n {vdd} 233.2n {vdd} 233.25n 0)
Xib2 band2 bb2 vdd 0 sg13g2_inv_1
Vb3 bb3 0 pwl(0n 0 155.8n 0 155.85n {vdd})
Xib3 band3 bb3 vdd 0 sg13g2_inv_1
* fine0..8: one inv_4 for the nine inv_16 inputs (~0.3 pF)
Vflo flob 0 pwl(0n {vdd} 111.3n {vdd} 111.35n 0 155.8n 0 155.85n {vdd} 210.1n {vdd} 210.15n 0)
Xiflo flo flob vdd 0 sg13g2_inv_4
Vfhi fhib 0 pwl(0n 0 69.8n 0 69.85n {vdd} 111.3n {vdd} 111.35n 0 155.8n 0 155.85n {vdd}
+ 197.8n {vdd} 197.85n 0)
Xifhi fhi fhib vdd 0 sg13g2_inv_1
Vptl ptlb 0 pwl(0n 0 27.9n 0 27.95n {vdd} 48.1n {vdd} 48.15n 0)
Xiptl ptl ptlb vdd 0 sg13g2_inv_1
Vpth pthb 0 pwl(0n {vdd} 41.8n {vdd} 41.85n 0 63n 0 63.05n {vdd})
Xipth pth pthb vdd 0 sg13g2_inv_1

Xosc tp tn vg vp vref ibias band0 band1 band2 band3 flo flo flo flo flo flo flo flo flo fhi
+ ptl ptl pth start vdd vdd 0 osc

* 5 mV differential kick
.ic v(tp)={vdd+2.5m} v(tn)={vdd-2.5m}
.options method=trap
.tran 2.5p 251.6n 0 2.5p

* swing and core current (coil centre tap) at band 8, fine 512, ptrim 4, vp = vref: in k4m
* k3m: change at 18 ns, settle 0 ns
.meas tran pa_k3m TRIG v(vd) VAL=0 TD=18n RISE=1 TARG v(vd) VAL=0 TD=18n RISE=4
.meas tran pb_k3m TRIG v(vd) VAL=0 TD=18n RISE=4 TARG v(vd) VAL=0 TD=18n RISE=9
.meas tran sa_k3m PP v(vd) FROM=18n TO=18.33n
.meas tran sb_k3m PP v(vd) FROM=18.5n TO=19n
* k3l: change at 19.3 ns, settle 2.5 ns
.meas tran pa_k3l TRIG v(vd) VAL=0 TD=21.8n RISE=1 TARG v(vd) VAL=0 TD=21.8n RISE=4
.meas tran pb_k3l TRIG v(vd) VAL=0 TD=21.8n RISE=4 TARG v(vd) VAL=0 TD=21.8n RISE=9
.meas tran sa_k3l PP v(vd) FROM=21.8n TO=22.13n
.meas tran sb_k3l PP v(vd) FROM=22.3n TO=22.8n
* k3h: change at 23.1 ns, settle 3.5 ns
.meas tran pa_k3h TRIG v(vd) VAL=0 TD=26.6n RISE=1 TARG v(vd) VAL=0 TD=26.6n RISE=4
.meas tran pb_k3h TRIG v(vd) VAL=0 TD=26.6n RISE=4 TARG v(vd) VAL=0 TD=26.6n RISE=9
.meas tran sa_k3h PP v(vd) FROM=26.6n TO=26.93n
.meas tran sb_k3h PP v(vd) FROM=27.1n TO=27.6n
* k0h: change at 27.9 ns, settle 5 ns
.meas tran pa_k0h TRIG v(vd) VAL=0 TD=32.9n RISE=1 TARG v(vd) VAL=0 TD=32.9n RISE=4
.meas tran pb_k0h TRIG v(vd) VAL=0 TD=32.9n RISE=4 TARG v(vd) VAL=0 TD=32.9n RISE=9
.meas tran sa_k0h PP v(vd) FROM=32.9n TO=33.23n
.meas tran sb_k0h PP v(vd) FROM=33.4n TO=33.9n
* k0m: change at 34.2 ns, settle 2.5 ns
.meas tran pa_k0m TRIG v(vd) VAL=0 TD=36.7n RISE=1 TARG v(vd) VAL=0 TD=36.7n RISE=4
.meas tran pb_k0m TRIG v(vd) VAL=0 TD=36.7n RISE=4 TARG v(vd) VAL=0 TD=36.7n RISE=9
.meas tran sa_k0m PP v(vd) FROM=36.7n TO=37.03n
.meas tran sb_k0m PP v(vd) FROM=37.2n TO=37.7n
* k0l: change at 38 ns, settle 2.5 ns
.meas tran pa_k0l TRIG v(vd) VAL=0 TD=40.5n RISE=1 TARG v(vd) VAL=0 TD=40.5n RISE=4
.meas tran pb_k0l TRIG v(vd) VAL=0 TD=40.5n RISE=4 TARG v(vd) VAL=0 TD=40.5n RISE=9
.meas tran sa_k0l PP v(vd) FROM=40.5n TO=40.83n
.meas tran sb_k0l PP v(vd) FROM=41n TO=41.5n
* k4m: change at 41.8 ns, settle 5 ns
.meas tran pa_k4m TRIG v(vd) VAL=0 TD=46.8n RISE=1 TARG v(vd) VAL=0 TD=46.8n RISE=4
.meas tran pb_k4m TRIG v(vd) VAL=0 TD=46.8n RISE=4 TARG v(vd) VAL=0 TD=46.8n RISE=9
.meas tran sa_k4m PP v(vd) FROM=46.8n TO=47.13n
.meas tran sb_k4m PP v(vd) FROM=47.3n TO=47.8n
.meas tran swing_vpp PP v(vd) FROM=46.8n TO=47.9n
.meas tran core_a AVG i(Vct) FROM=46.8n TO=47.9n
* k7m: change at 48.1 ns, settle 5 ns
.meas tran pa_k7m TRIG v(vd) VAL=0 TD=53.1n RISE=1 TARG v(vd) VAL=0 TD=53.1n RISE=4
.meas tran pb_k7m TRIG v(vd) VAL=0 TD=53.1n RISE=4 TARG v(vd) VAL=0 TD=53.1n RISE=9
.meas tran sa_k7m PP v(vd) FROM=53.1n TO=53.43n
.meas tran sb_k7m PP v(vd) FROM=53.6n TO=54.1n
* k7h: change at 54.4 ns, settle 2.5 ns
.meas tran pa_k7h TRIG v(vd) VAL=0 TD=56.9n RISE=1 TARG v(vd) VAL=0 TD=56.9n RISE=4
.meas tran pb_k7h TRIG v(vd) VAL=0 TD=56.9n RISE=4 TARG v(vd) VAL=0 TD=56.9n RISE=9
.meas tran sa_k7h PP v(vd) FROM=56.9n TO=57.23n
.meas tran sb_k7h PP v(vd) FROM=57.4n TO=57.9n
* k7l: change at 58.2 ns, settle 3.5 ns
.meas tran pa_k7l TRIG v(vd) VAL=0 TD=61.7n RISE=1 TARG v(vd) VAL=0 TD=61.7n RISE=4
.meas tran pb_k7l TRIG v(vd) VAL=0 TD=61.7n RISE=4 TARG v(vd) VAL=0 TD=61.7n RISE=9
.meas tran sa_k7l PP v(vd) FROM=61.7n TO=62.03n
.meas tran sb_k7l PP v(vd) FROM=62.2n TO=62.7n
* b15f512: change at 63 ns, settle 5.5 ns
.meas tran pa_b15f512 TRIG v(vd) VAL=0 TD=68.5n RISE=1 TARG v(vd) VAL=0 TD=68.5n RISE=4
.meas tran pb_b15f512 TRIG v(vd) VAL=0 TD=68.5n RISE=4 TARG v(vd) VAL=0 TD=68.5n RISE=9
.meas tran sa_b15f512 PP v(vd) FROM=68.5n TO=68.83n
.meas tran sb_b15f512 PP v(vd) FROM=69n TO=69.5n
* b15f0000: change at 69.8 ns, settle 9 ns
.meas tran pa_b15f0000 TRIG v(vd) VAL=0 TD=78.8n RISE=1 TARG v(vd) VAL=0 TD=78.8n RISE=4
.meas tran pb_b15f0000 TRIG v(vd) VAL=0 TD=78.8n RISE=4 TARG v(vd) VAL=0 TD=78.8n RISE=9
.meas tran sa_b15f0000 PP v(vd) FROM=78.8n TO=79.13n
.meas tran sb_b15f0000 PP v(vd) FROM=79.3n TO=79.8n
* b14f0000: change at 80.1 ns, settle 2.8 ns
.meas tran pa_b14f0000 TRIG v(vd) VAL=0 TD=82.9n RISE=1 TARG v(vd) VAL=0 TD=82.9n RISE=4
.meas tran pb_b14f0000 TRIG v(vd) VAL=0 TD=82.9n RISE=4 TARG v(vd) VAL=0 TD=82.9n RISE=9
.meas tran sa_b14f0000 PP v(vd) FROM=82.9n TO=83.23n
.meas tran sb_b14f0000 PP v(vd) FROM=83.4n TO=83.9n
* b12f0000: change at 84.2 ns, settle 3.3 ns
.meas tran pa_b12f0000 TRIG v(vd) VAL=0 TD=87.5n RISE=1 TARG v(vd) VAL=0 TD=87.5n RISE=4
.meas tran pb_b12f0000 TRIG v(vd) VAL=0 TD=87.5n RISE=4 TARG v(vd) VAL=0 TD=87.5n RISE=9
.meas tran sa_b12f0000 PP v(vd) FROM=87.5n TO=87.83n
.meas tran sb_b12f0000 PP v(vd) FROM=88n TO=88.5n
* b13f0000: change at 88.8 ns, settle 2.8 ns
.meas tran pa_b13f0000 TRIG v(vd) VAL=0 TD=91.6n RISE=1 TARG v(vd) VAL=0 TD=91.6n RISE=4
.meas tran pb_b13f0000 TRIG v(vd) VAL=0 TD=91.6n RISE=4 TARG v(vd) VAL=0 TD=91.6n RISE=9
.meas tran sa_b13f0000 PP v(vd) FROM=91.6n TO=91.93n
.meas tran sb_b13f0000 PP v(vd) FROM=92.1n TO=92.6n
* b09f0000: change at 92.9 ns, settle 4.3 ns
.meas tran pa_b09f0000 TRIG v(vd) VAL=0 TD=97.2n RISE=1 TARG v(vd) VAL=0 TD=97.2n RISE=4
.meas tran pb_b09f0000 TRIG v(vd) VAL=0 TD=97.2n RISE=4 TARG v(vd) VAL=0 TD=97.2n RISE=9
.meas tran sa_b09f0000 PP v(vd) FROM=97.2n TO=97.53n
.meas tran sb_b09f0000 PP v(vd) FROM=97.7n TO=98.2n
* b08f0000: change at 98.5 ns, settle 2.8 ns
.meas tran pa_b08f0000 TRIG v(vd) VAL=0 TD=101.3n RISE=1 TARG v(vd) VAL=0 TD=101.3n RISE=4
.meas tran pb_b08f0000 TRIG v(vd) VAL=0 TD=101.3n RISE=4 TARG v(vd) VAL=0 TD=101.3n RISE=9
.meas tran sa_b08f0000 PP v(vd) FROM=101.3n TO=101.63n
.meas tran sb_b08f0000 PP v(vd) FROM=101.8n TO=102.3n
* b10f0000: change at 102.6 ns, settle 3.3 ns
.meas tran pa_b10f0000 TRIG v(vd) VAL=0 TD=105.9n RISE=1 TARG v(vd) VAL=0 TD=105.9n RISE=4
.meas tran pb_b10f0000 TRIG v(vd) VAL=0 TD=105.9n RISE=4 TARG v(vd) VAL=0 TD=105.9n RISE=9
.meas tran sa_b10f0000 PP v(vd) FROM=105.9n TO=106.23n
.meas tran sb_b10f0000 PP v(vd) FROM=106.4n TO=106.9n
* b11f0000: change at 107.2 ns, settle 2.8 ns
.meas tran pa_b11f0000 TRIG v(vd) VAL=0 TD=110n RISE=1 TARG v(vd) VAL=0 TD=110n RISE=4
.meas tran pb_b11f0000 TRIG v(vd) VAL=0 TD=110n RISE=4 TARG v(vd) VAL=0 TD=110n RISE=9
.meas tran sa_b11f0000 PP v(vd) FROM=110n TO=110.33n
.meas tran sb_b11f0000 PP v(vd) FROM=110.5n TO=111n
* b11f1023: change at 111.3 ns, settle 12 ns
.meas tran pa_b11f1023 TRIG v(vd) VAL=0 TD=123.3n RISE=1 TARG v(vd) VAL=0 TD=123.3n RISE=4
.meas tran pb_b11f1023 TRIG v(vd) VAL=0 TD=123.3n RISE=4 TARG v(vd) VAL=0 TD=123.3n RISE=9
.meas tran sa_b11f1023 PP v(vd) FROM=123.3n TO=123.63n
.meas tran sb_b11f1023 PP v(vd) FROM=123.8n TO=124.3n
* b10f1023: change at 124.6 ns, settle 2.8 ns
.meas tran pa_b10f1023 TRIG v(vd) VAL=0 TD=127.4n RISE=1 TARG v(vd) VAL=0 TD=127.4n RISE=4
.meas tran pb_b10f1023 TRIG v(vd) VAL=0 TD=127.4n RISE=4 TARG v(vd) VAL=0 TD=127.4n RISE=9
.meas tran sa_b10f1023 PP v(vd) FROM=127.4n TO=127.73n
.meas tran sb_b10f1023 PP v(vd) FROM=127.9n TO=128.4n
* b08f1023: change at 128.7 ns, settle 3.3 ns
.meas tran pa_b08f1023 TRIG v(vd) VAL=0 TD=132n RISE=1 TARG v(vd) VAL=0 TD=132n RISE=4
.meas tran pb_b08f1023 TRIG v(vd) VAL=0 TD=132n RISE=4 TARG v(vd) VAL=0 TD=132n RISE=9
.meas tran sa_b08f1023 PP v(vd) FROM=132n TO=132.33n
.meas tran sb_b08f1023 PP v(vd) FROM=132.5n TO=133n
* b09f1023: change at 133.3 ns, settle 2.8 ns
.meas tran pa_b09f1023 TRIG v(vd) VAL=0 TD=136.1n RISE=1 TARG v(vd) VAL=0 TD=136.1n RISE=4
.meas tran pb_b09f1023 TRIG v(vd) VAL=0 TD=136.1n RISE=4 TARG v(vd) VAL=0 TD=136.1n RISE=9
.meas tran sa_b09f1023 PP v(vd) FROM=136.1n TO=136.43n
.meas tran sb_b09f1023 PP v(vd) FROM=136.6n TO=137.1n
* b13f1023: change at 137.4 ns, settle 4.3 ns
.meas tran pa_b13f1023 TRIG v(vd) VAL=0 TD=141.7n RISE=1 TARG v(vd) VAL=0 TD=141.7n RISE=4
.meas tran pb_b13f1023 TRIG v(vd) VAL=0 TD=141.7n RISE=4 TARG v(vd) VAL=0 TD=141.7n RISE=9
.meas tran sa_b13f1023 PP v(vd) FROM=141.7n TO=142.03n
.meas tran sb_b13f1023 PP v(vd) FROM=142.2n TO=142.7n
* b12f1023: change at 143 ns, settle 2.8 ns
.meas tran pa_b12f1023 TRIG v(vd) VAL=0 TD=145.8n RISE=1 TARG v(vd) VAL=0 TD=145.8n RISE=4
.meas tran pb_b12f1023 TRIG v(vd) VAL=0 TD=145.8n RISE=4 TARG v(vd) VAL=0 TD=145.8n RISE=9
.meas tran sa_b12f1023 PP v(vd) FROM=145.8n TO=146.13n
.meas tran sb_b12f1023 PP v(vd) FROM=146.3n TO=146.8n
* b14f1023: change at 147.1 ns, settle 3.3 ns
.meas tran pa_b14f1023 TRIG v(vd) VAL=0 TD=150.4n RISE=1 TARG v(vd) VAL=0 TD=150.4n RISE=4
.meas tran pb_b14f1023 TRIG v(vd) VAL=0 TD=150.4n RISE=4 TARG v(vd) VAL=0 TD=150.4n RISE=9
.meas tran sa_b14f1023 PP v(vd) FROM=150.4n TO=150.73n
.meas tran sb_b14f1023 PP v(vd) FROM=150.9n TO=151.4n
* b15f1023: change at 151.7 ns, settle 2.8 ns
.meas tran pa_b15f1023 TRIG v(vd) VAL=0 TD=154.5n RISE=1 TARG v(vd) VAL=0 TD=154.5n RISE=4
.meas tran pb_b15f1023 TRIG v(vd) VAL=0 TD=154.5n RISE=4 TARG v(vd) VAL=0 TD=154.5n RISE=9
.meas tran sa_b15f1023 PP v(vd) FROM=154.5n TO=154.83n
.meas tran sb_b15f1023 PP v(vd) FROM=155n TO=155.5n
* b07f0000: change at 155.8 ns, settle 9 ns
.meas tran pa_b07f0000 TRIG v(vd) VAL=0 TD=164.8n RISE=1 TARG v(vd) VAL=0 TD=164.8n RISE=4
.meas tran pb_b07f0000 TRIG v(vd) VAL=0 TD=164.8n RISE=4 TARG v(vd) VAL=0 TD=164.8n RISE=9
.meas tran sa_b07f0000 PP v(vd) FROM=164.8n TO=165.13n
.meas tran sb_b07f0000 PP v(vd) FROM=165.3n TO=165.8n
* b06f0000: change at 166.1 ns, settle 2.8 ns
.meas tran pa_b06f0000 TRIG v(vd) VAL=0 TD=168.9n RISE=1 TARG v(vd) VAL=0 TD=168.9n RISE=4
.meas tran pb_b06f0000 TRIG v(vd) VAL=0 TD=168.9n RISE=4 TARG v(vd) VAL=0 TD=168.9n RISE=9
.meas tran sa_b06f0000 PP v(vd) FROM=168.9n TO=169.23n
.meas tran sb_b06f0000 PP v(vd) FROM=169.4n TO=169.9n
* b04f0000: change at 170.2 ns, settle 3.3 ns
.meas tran pa_b04f0000 TRIG v(vd) VAL=0 TD=173.5n RISE=1 TARG v(vd) VAL=0 TD=173.5n RISE=4
.meas tran pb_b04f0000 TRIG v(vd) VAL=0 TD=173.5n RISE=4 TARG v(vd) VAL=0 TD=173.5n RISE=9
.meas tran sa_b04f0000 PP v(vd) FROM=173.5n TO=173.83n
.meas tran sb_b04f0000 PP v(vd) FROM=174n TO=174.5n
* b05f0000: change at 174.8 ns, settle 2.8 ns
.meas tran pa_b05f0000 TRIG v(vd) VAL=0 TD=177.6n RISE=1 TARG v(vd) VAL=0 TD=177.6n RISE=4
.meas tran pb_b05f0000 TRIG v(vd) VAL=0 TD=177.6n RISE=4 TARG v(vd) VAL=0 TD=177.6n RISE=9
.meas tran sa_b05f0000 PP v(vd) FROM=177.6n TO=177.93n
.meas tran sb_b05f0000 PP v(vd) FROM=178.1n TO=178.6n
* b01f0000: change at 178.9 ns, settle 4.3 ns
.meas tran pa_b01f0000 TRIG v(vd) VAL=0 TD=183.2n RISE=1 TARG v(vd) VAL=0 TD=183.2n RISE=4
.meas tran pb_b01f0000 TRIG v(vd) VAL=0 TD=183.2n RISE=4 TARG v(vd) VAL=0 TD=183.2n RISE=9
.meas tran sa_b01f0000 PP v(vd) FROM=183.2n TO=183.53n
.meas tran sb_b01f0000 PP v(vd) FROM=183.7n TO=184.2n
* b03f0000: change at 184.5 ns, settle 3.3 ns
.meas tran pa_b03f0000 TRIG v(vd) VAL=0 TD=187.8n RISE=1 TARG v(vd) VAL=0 TD=187.8n RISE=4
.meas tran pb_b03f0000 TRIG v(vd) VAL=0 TD=187.8n RISE=4 TARG v(vd) VAL=0 TD=187.8n RISE=9
.meas tran sa_b03f0000 PP v(vd) FROM=187.8n TO=188.13n
.meas tran sb_b03f0000 PP v(vd) FROM=188.3n TO=188.8n
* b02f0000: change at 189.1 ns, settle 2.8 ns
.meas tran pa_b02f0000 TRIG v(vd) VAL=0 TD=191.9n RISE=1 TARG v(vd) VAL=0 TD=191.9n RISE=4
.meas tran pb_b02f0000 TRIG v(vd) VAL=0 TD=191.9n RISE=4 TARG v(vd) VAL=0 TD=191.9n RISE=9
.meas tran sa_b02f0000 PP v(vd) FROM=191.9n TO=192.23n
.meas tran sb_b02f0000 PP v(vd) FROM=192.4n TO=192.9n
* b00f0000: change at 193.2 ns, settle 3.3 ns
.meas tran pa_b00f0000 TRIG v(vd) VAL=0 TD=196.5n RISE=1 TARG v(vd) VAL=0 TD=196.5n RISE=4
.meas tran pb_b00f0000 TRIG v(vd) VAL=0 TD=196.5n RISE=4 TARG v(vd) VAL=0 TD=196.5n RISE=9
.meas tran sa_b00f0000 PP v(vd) FROM=196.5n TO=196.83n
.meas tran sb_b00f0000 PP v(vd) FROM=197n TO=197.5n
* b00f512: change at 197.8 ns, settle 11 ns
.meas tran pa_b00f512 TRIG v(vd) VAL=0 TD=208.8n RISE=1 TARG v(vd) VAL=0 TD=208.8n RISE=4
.meas tran pb_b00f512 TRIG v(vd) VAL=0 TD=208.8n RISE=4 TARG v(vd) VAL=0 TD=208.8n RISE=9
.meas tran sa_b00f512 PP v(vd) FROM=208.8n TO=209.13n
.meas tran sb_b00f512 PP v(vd) FROM=209.3n TO=209.8n
* b00f1023: change at 210.1 ns, settle 9 ns
.meas tran pa_b00f1023 TRIG v(vd) VAL=0 TD=219.1n RISE=1 TARG v(vd) VAL=0 TD=219.1n RISE=4
.meas tran pb_b00f1023 TRIG v(vd) VAL=0 TD=219.1n RISE=4 TARG v(vd) VAL=0 TD=219.1n RISE=9
.meas tran sa_b00f1023 PP v(vd) FROM=219.1n TO=219.43n
.meas tran sb_b00f1023 PP v(vd) FROM=219.6n TO=220.1n
* b01f1023: change at 220.4 ns, settle 2.8 ns
.meas tran pa_b01f1023 TRIG v(vd) VAL=0 TD=223.2n RISE=1 TARG v(vd) VAL=0 TD=223.2n RISE=4
.meas tran pb_b01f1023 TRIG v(vd) VAL=0 TD=223.2n RISE=4 TARG v(vd) VAL=0 TD=223.2n RISE=9
.meas tran sa_b01f1023 PP v(vd) FROM=223.2n TO=223.53n
.meas tran sb_b01f1023 PP v(vd) FROM=223.7n TO=224.2n
* b03f1023: change at 224.5 ns, settle 3.3 ns
.meas tran pa_b03f1023 TRIG v(vd) VAL=0 TD=227.8n RISE=1 TARG v(vd) VAL=0 TD=227.8n RISE=4
.meas tran pb_b03f1023 TRIG v(vd) VAL=0 TD=227.8n RISE=4 TARG v(vd) VAL=0 TD=227.8n RISE=9
.meas tran sa_b03f1023 PP v(vd) FROM=227.8n TO=228.13n
.meas tran sb_b03f1023 PP v(vd) FROM=228.3n TO=228.8n
* b02f1023: change at 229.1 ns, settle 2.8 ns
.meas tran pa_b02f1023 TRIG v(vd) VAL=0 TD=231.9n RISE=1 TARG v(vd) VAL=0 TD=231.9n RISE=4
.meas tran pb_b02f1023 TRIG v(vd) VAL=0 TD=231.9n RISE=4 TARG v(vd) VAL=0 TD=231.9n RISE=9
.meas tran sa_b02f1023 PP v(vd) FROM=231.9n TO=232.23n
.meas tran sb_b02f1023 PP v(vd) FROM=232.4n TO=232.9n
* b06f1023: change at 233.2 ns, settle 4.3 ns
.meas tran pa_b06f1023 TRIG v(vd) VAL=0 TD=237.5n RISE=1 TARG v(vd) VAL=0 TD=237.5n RISE=4
.meas tran pb_b06f1023 TRIG v(vd) VAL=0 TD=237.5n RISE=4 TARG v(vd) VAL=0 TD=237.5n RISE=9
.meas tran sa_b06f1023 PP v(vd) FROM=237.5n TO=237.83n
.meas tran sb_b06f1023 PP v(vd) FROM=238n TO=238.5n
* b07f1023: change at 238.8 ns, settle 2.8 ns
.meas tran pa_b07f1023 TRIG v(vd) VAL=0 TD=241.6n RISE=1 TARG v(vd) VAL=0 TD=241.6n RISE=4
.meas tran pb_b07f1023 TRIG v(vd) VAL=0 TD=241.6n RISE=4 TARG v(vd) VAL=0 TD=241.6n RISE=9
.meas tran sa_b07f1023 PP v(vd) FROM=241.6n TO=241.93n
.meas tran sb_b07f1023 PP v(vd) FROM=242.1n TO=242.6n
* b05f1023: change at 242.9 ns, settle 3.3 ns
.meas tran pa_b05f1023 TRIG v(vd) VAL=0 TD=246.2n RISE=1 TARG v(vd) VAL=0 TD=246.2n RISE=4
.meas tran pb_b05f1023 TRIG v(vd) VAL=0 TD=246.2n RISE=4 TARG v(vd) VAL=0 TD=246.2n RISE=9
.meas tran sa_b05f1023 PP v(vd) FROM=246.2n TO=246.53n
.meas tran sb_b05f1023 PP v(vd) FROM=246.7n TO=247.2n
* b04f1023: change at 247.5 ns, settle 2.8 ns
.meas tran pa_b04f1023 TRIG v(vd) VAL=0 TD=250.3n RISE=1 TARG v(vd) VAL=0 TD=250.3n RISE=4
.meas tran pb_b04f1023 TRIG v(vd) VAL=0 TD=250.3n RISE=4 TARG v(vd) VAL=0 TD=250.3n RISE=9
.meas tran sa_b04f1023 PP v(vd) FROM=250.3n TO=250.63n
.meas tran sb_b04f1023 PP v(vd) FROM=250.8n TO=251.3n
.end
