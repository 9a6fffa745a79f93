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
* Sequence (2 ns windows; each counts 8 periods of v(tp)-v(tn) after 0.7 ns of settling):
*   0-14 ns    start from a 5 mV differential kick, start level, hand-over
*   14-36 ns   fine 512: band 8 with ptrim 3/7/0 at vp = 0.60/0.45/0.75 V and ptrim 4
*               at 0.60 V, then band 15
*   36-154 ns  bands 8-15 at fine 0, then at fine 1023; bands 0-7 at fine 0, band 0 at
*               fine 512, bands 0-7 at fine 1023. Bands step in Gray order (one bank bit at a time);
*               the bit-3 switch and every fine change get 8-14 ns to settle (DAC pole ~85 MHz, and
*               the tank recovers slowly from a bit-3 switch)
* ptrim 3 and vp = vref in the band windows. benches/osc_post.py turns the periods into the
* figures and checks every measure.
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

Vvg vgs 0 pwl(0 {vgstart} 4n {vgstart} 4.2n {vgrun})
Rvg vgs vg 2k
Vst stb 0 pwl(0 0 5n 0 5.05n {vdd})
Xist start stb vdd 0 sg13g2_inv_1
Ibias vdd ibias 100u
Vref vref 0 0.6
Vvp vp 0 pwl(0n 0.6 16n 0.6 16.05n 0.45 18n 0.45 18.05n 0.75 22n 0.75
+ 22.05n 0.6 24n 0.6 24.05n 0.45 28n 0.45 28.05n 0.6 30n 0.6
+ 30.05n 0.75 32n 0.75 32.05n 0.6)

Vb0 bb0 0 pwl(0n {vdd} 34n {vdd} 34.05n 0 48n 0 48.05n {vdd} 52n {vdd}
+ 52.05n 0 56n 0 56.05n {vdd} 60n {vdd} 60.05n 0 76n 0
+ 76.05n {vdd} 80n {vdd} 80.05n 0 84n 0 84.05n {vdd} 88n {vdd}
+ 88.05n 0 106n 0 106.05n {vdd} 110n {vdd} 110.05n 0 116n 0
+ 116.05n {vdd} 140n {vdd} 140.05n 0 144n 0 144.05n {vdd} 148n {vdd}
+ 148.05n 0 152n 0 152.05n {vdd})
Xib0 band0 bb0 vdd 0 sg13g2_inv_1
Vb1 bb1 0 pwl(0n {vdd} 34n {vdd} 34.05n 0 54n 0 54.05n {vdd} 82n {vdd}
+ 82.05n 0 108n 0 108.05n {vdd} 114n {vdd} 114.05n 0 118n 0
+ 118.05n {vdd} 142n {vdd} 142.05n 0 150n 0 150.05n {vdd})
Xib1 band1 bb1 vdd 0 sg13g2_inv_1
Vb2 bb2 0 pwl(0n {vdd} 34n {vdd} 34.05n 0 50n 0 50.05n {vdd} 58n {vdd}
+ 58.05n 0 78n 0 78.05n {vdd} 86n {vdd} 86.05n 0 112n 0
+ 112.05n {vdd} 146n {vdd} 146.05n 0)
Xib2 band2 bb2 vdd 0 sg13g2_inv_1
Vb3 bb3 0 pwl(0n 0 90n 0 90.05n {vdd})
Xib3 band3 bb3 vdd 0 sg13g2_inv_1
* fine0..8: one inv_4 for the nine inv_16 inputs (~0.3 pF)
Vflo flob 0 pwl(0n {vdd} 62n {vdd} 62.05n 0 90n 0 90.05n {vdd} 130n {vdd}
+ 130.05n 0)
Xiflo flo flob vdd 0 sg13g2_inv_4
Vfhi fhib 0 pwl(0n 0 36n 0 36.05n {vdd} 62n {vdd} 62.05n 0 90n 0
+ 90.05n {vdd} 120n {vdd} 120.05n 0)
Xifhi fhi fhib vdd 0 sg13g2_inv_1
Vptl ptlb 0 pwl(0n 0 26n 0 26.05n {vdd} 34n {vdd} 34.05n 0)
Xiptl ptl ptlb vdd 0 sg13g2_inv_1
Vpth pthb 0 pwl(0n {vdd} 20n {vdd} 20.05n 0 26n 0 26.05n {vdd} 32n {vdd}
+ 32.05n 0 34n 0 34.05n {vdd})
Xipth pth pthb vdd 0 sg13g2_inv_1

Xosc tp tn vg vp vref ibias band0 band1 band2 band3 flo flo flo flo flo flo flo flo flo fhi
+ ptl ptl pth start vdd vdd 0 osc

* 5 mV differential kick
.ic v(tp)={vdd+2.5m} v(tn)={vdd-2.5m}
.options method=trap
.tran 2.5p 154n 0 2.5p

.meas tran p_k3m TRIG par('v(tp)-v(tn)') VAL=0 TD=14.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=14.7n RISE=9
.meas tran p_k3l TRIG par('v(tp)-v(tn)') VAL=0 TD=16.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=16.7n RISE=9
.meas tran p_k3h TRIG par('v(tp)-v(tn)') VAL=0 TD=18.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=18.7n RISE=9
.meas tran p_k7h TRIG par('v(tp)-v(tn)') VAL=0 TD=20.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=20.7n RISE=9
.meas tran p_k7m TRIG par('v(tp)-v(tn)') VAL=0 TD=22.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=22.7n RISE=9
.meas tran p_k7l TRIG par('v(tp)-v(tn)') VAL=0 TD=24.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=24.7n RISE=9
.meas tran p_k0l TRIG par('v(tp)-v(tn)') VAL=0 TD=26.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=26.7n RISE=9
.meas tran p_k0m TRIG par('v(tp)-v(tn)') VAL=0 TD=28.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=28.7n RISE=9
.meas tran p_k0h TRIG par('v(tp)-v(tn)') VAL=0 TD=30.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=30.7n RISE=9
.meas tran p_k4m TRIG par('v(tp)-v(tn)') VAL=0 TD=32.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=32.7n RISE=9
.meas tran p_b15f512 TRIG par('v(tp)-v(tn)') VAL=0 TD=34.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=34.7n RISE=9
.meas tran p_b15f0000 TRIG par('v(tp)-v(tn)') VAL=0 TD=46.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=46.7n RISE=9
.meas tran p_b14f0000 TRIG par('v(tp)-v(tn)') VAL=0 TD=48.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=48.7n RISE=9
.meas tran p_b10f0000 TRIG par('v(tp)-v(tn)') VAL=0 TD=50.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=50.7n RISE=9
.meas tran p_b11f0000 TRIG par('v(tp)-v(tn)') VAL=0 TD=52.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=52.7n RISE=9
.meas tran p_b09f0000 TRIG par('v(tp)-v(tn)') VAL=0 TD=54.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=54.7n RISE=9
.meas tran p_b08f0000 TRIG par('v(tp)-v(tn)') VAL=0 TD=56.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=56.7n RISE=9
.meas tran p_b12f0000 TRIG par('v(tp)-v(tn)') VAL=0 TD=58.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=58.7n RISE=9
.meas tran p_b13f0000 TRIG par('v(tp)-v(tn)') VAL=0 TD=60.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=60.7n RISE=9
.meas tran p_b13f1023 TRIG par('v(tp)-v(tn)') VAL=0 TD=74.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=74.7n RISE=9
.meas tran p_b12f1023 TRIG par('v(tp)-v(tn)') VAL=0 TD=76.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=76.7n RISE=9
.meas tran p_b08f1023 TRIG par('v(tp)-v(tn)') VAL=0 TD=78.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=78.7n RISE=9
.meas tran p_b09f1023 TRIG par('v(tp)-v(tn)') VAL=0 TD=80.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=80.7n RISE=9
.meas tran p_b11f1023 TRIG par('v(tp)-v(tn)') VAL=0 TD=82.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=82.7n RISE=9
.meas tran p_b10f1023 TRIG par('v(tp)-v(tn)') VAL=0 TD=84.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=84.7n RISE=9
.meas tran p_b14f1023 TRIG par('v(tp)-v(tn)') VAL=0 TD=86.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=86.7n RISE=9
.meas tran p_b15f1023 TRIG par('v(tp)-v(tn)') VAL=0 TD=88.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=88.7n RISE=9
.meas tran p_b07f0000 TRIG par('v(tp)-v(tn)') VAL=0 TD=104.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=104.7n RISE=9
.meas tran p_b06f0000 TRIG par('v(tp)-v(tn)') VAL=0 TD=106.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=106.7n RISE=9
.meas tran p_b04f0000 TRIG par('v(tp)-v(tn)') VAL=0 TD=108.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=108.7n RISE=9
.meas tran p_b05f0000 TRIG par('v(tp)-v(tn)') VAL=0 TD=110.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=110.7n RISE=9
.meas tran p_b01f0000 TRIG par('v(tp)-v(tn)') VAL=0 TD=112.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=112.7n RISE=9
.meas tran p_b03f0000 TRIG par('v(tp)-v(tn)') VAL=0 TD=114.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=114.7n RISE=9
.meas tran p_b02f0000 TRIG par('v(tp)-v(tn)') VAL=0 TD=116.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=116.7n RISE=9
.meas tran p_b00f0000 TRIG par('v(tp)-v(tn)') VAL=0 TD=118.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=118.7n RISE=9
.meas tran p_b00f512 TRIG par('v(tp)-v(tn)') VAL=0 TD=128.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=128.7n RISE=9
.meas tran p_b00f1023 TRIG par('v(tp)-v(tn)') VAL=0 TD=138.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=138.7n RISE=9
.meas tran p_b01f1023 TRIG par('v(tp)-v(tn)') VAL=0 TD=140.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=140.7n RISE=9
.meas tran p_b03f1023 TRIG par('v(tp)-v(tn)') VAL=0 TD=142.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=142.7n RISE=9
.meas tran p_b02f1023 TRIG par('v(tp)-v(tn)') VAL=0 TD=144.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=144.7n RISE=9
.meas tran p_b06f1023 TRIG par('v(tp)-v(tn)') VAL=0 TD=146.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=146.7n RISE=9
.meas tran p_b07f1023 TRIG par('v(tp)-v(tn)') VAL=0 TD=148.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=148.7n RISE=9
.meas tran p_b05f1023 TRIG par('v(tp)-v(tn)') VAL=0 TD=150.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=150.7n RISE=9
.meas tran p_b04f1023 TRIG par('v(tp)-v(tn)') VAL=0 TD=152.7n RISE=1 TARG par('v(tp)-v(tn)') VAL=0 TD=152.7n RISE=9
* swing and core current (coil centre tap) at band 8, fine 512, ptrim 4, vp = vref
.meas tran swing_vpp PP par('v(tp)-v(tn)') FROM=32.7n TO=34n
.meas tran core_a AVG i(Vct) FROM=32.7n TO=34n
.end
