* pfd_kvp: the oscillator's proportional gain Kvp for the pfd bench (run by benches/pfd_bench.py).
* osc + osc_reg + bias + coil as in the loop (20 fF PHY clock buffer a side, div_cml on the tank),
* band 8, fine 512, ptrim 3 (the logic's table at band 8) through kit buffers, the held tail_trim.
* The IP's own state: bias on from the operating point (as through standby), osc_en rising at
* 0.1 ns, so the tail line's short holds the line while the swing builds and lets go 41-62 ns on
* (from enable high at the operating point the line keeps the source node's step, some 10 mV, for
* microseconds: the swing reads ~0.3 Vpp high and Kvp ~16 % low), and a charge pulse (0.4 pC into
* tp, out of tn) 2 ns on starts the tank. vp from a bench source at bias's vref - 0.05 V, stepped
* to vref + 0.05 V at 72 ns and back at 78 ns: the small-signal slope, each step held 3.5 ns before
* its window, for the bit-2 segment's node behind its gates (tau ~0.8 ns at ss, -40 C). The high
* window is read against the mean of a low window before it and one after, so the swing's last
* settling cancels: Kvp = (f_hi - (f_lo1 + f_lo2) / 2) / 0.1 V. Each window counts 8 cycles (from
* 70.5, 75.5 and 81.5 ns). One fixed maximum step of 2.5 ps, trap.
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 0.1n 0 0.15n {vdd})
vlo lo 0 0
vhi hi 0 {vdd}
Xbias hi ibias_osc ibias_cp ibias_reg vref vtc fst vdd 0 bias
XMcp ibias_cp ibias_cp 0 0 sg13_lv_nmos w=16u l=2u ng=2 m=1 ad=4.24p as=4.24p pd=25.1u ps=25.1u  $ the pump's diode
Xtc t0 t1 t2 t3 vdd 0 tail_code  $ the held tail_trim code of this corner (benches/tail_code.inc)
Xreg en vg start ibias_reg fst vdd 0 osc_reg
Xpk tp tn en swing_hi swing_ok vdd 0 osc_pk
* codes through kit buffers: band 8 = 1000b, fine 512 = bit 9, ptrim 3 = 011b
Xb0 b0 lo vdd 0 sg13g2_buf_1
Xb1 b1 lo vdd 0 sg13g2_buf_1
Xb2 b2 lo vdd 0 sg13g2_buf_1
Xb3 b3 hi vdd 0 sg13g2_buf_1
Xf0 f0 lo vdd 0 sg13g2_buf_1
Xf1 f1 lo vdd 0 sg13g2_buf_1
Xf2 f2 lo vdd 0 sg13g2_buf_1
Xf3 f3 lo vdd 0 sg13g2_buf_1
Xf4 f4 lo vdd 0 sg13g2_buf_1
Xf5 f5 lo vdd 0 sg13g2_buf_1
Xf6 f6 lo vdd 0 sg13g2_buf_1
Xf7 f7 lo vdd 0 sg13g2_buf_1
Xf8 f8 lo vdd 0 sg13g2_buf_1
Xf9 f9 hi vdd 0 sg13g2_buf_1
Xp0 p0 hi vdd 0 sg13g2_buf_1
Xp1 p1 hi vdd 0 sg13g2_buf_1
Xp2 p2 lo vdd 0 sg13g2_buf_1
Xosc tp tn vg vp vref ibias_osc vtc b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 p0 p1 p2 t0 t1 t2 t3 start en fst
+ vdd 0 osc
Xcoil tp tn vdd coil
Cw_phy_p tp 0 20f
Cw_phy_n tn 0 20f
Xdiv tp tn dop don en vdd 0 div_cml
Cw_dop dop 0 10f
Cw_don don 0 10f
* vp = vref + dv (an ideal VCVS and a step: bench stimuli)
Evp vp vpd vref 0 1
Vdv vpd 0 pwl(0 -0.05 72n -0.05 72.05n 0.05 78n 0.05 78.05n -0.05)
Iks tn tp pulse(0 40m 2.1n 2.5p 2.5p 7.5p 1)    $ the start kick, 0.4 pC, 2 ns after enable
.options method=trap
.tran 2.5p 83n 0 2.5p
.control
run
let vd = v(tp) - v(tn)
let tlo0 = -1
let tlo1 = -1
let thi0 = -1
let thi1 = -1
let tlp0 = -1
let tlp1 = -1
meas tran tlo0 when vd=0 rise=1 td=70.5n
meas tran tlo1 when vd=0 rise=9 td=70.5n
meas tran thi0 when vd=0 rise=1 td=75.5n
meas tran thi1 when vd=0 rise=9 td=75.5n
meas tran tlp0 when vd=0 rise=1 td=81.5n
meas tran tlp1 when vd=0 rise=9 td=81.5n
meas tran swing_lo pp vd from=70.5n to=71.5n
meas tran swing_hi pp vd from=75.5n to=76.5n
let f_lo_ghz = 8 / (tlo1 - tlo0) / 1e9
let f_hi_ghz = 8 / (thi1 - thi0) / 1e9
let f_lo2_ghz = 8 / (tlp1 - tlp0) / 1e9
let kvp_mhz_per_v = (f_hi_ghz - (f_lo_ghz + f_lo2_ghz) / 2) * 1000 / 0.1
print f_lo_ghz f_hi_ghz f_lo2_ghz kvp_mhz_per_v swing_lo swing_hi
.endc
.end
