* pfd_kvp: the oscillator's proportional gain Kvp for the pfd bench (run by benches/pfd_bench.py).
* osc + osc_reg + bias + coil as in the loop (20 fF PHY clock buffer a side, div_cml on the tank),
* band 8, fine 512, ptrim 4 (the logic's table at band 8) through kit buffers; vp from a bench
* source at bias's vref - 0.15 V, stepped to vref + 0.15 V at 3.4 ns and back at 5.5 ns. en is
* high from the start, so the regulator's operating point is its run state (vg at the run level,
* start low), and a charge pulse (0.4 pC into tp, out of tn) kicks the tank to about its swing:
* this run measures the running oscillator, not its start-up (bench start does). A differential
* initial condition is no kick here:
* its current through the coil rings the tank far past its swing, which charges the fine
* varactor's channel nodes, and f then falls some MHz a ns for tens of ns.
* The high window is read against the mean of a low window before it and one after, so the
* swing's last settling cancels: Kvp = (f_hi - (f_lo1 + f_lo2) / 2) / 0.3 V. Each window counts
* 8 cycles (from 2.2, 4.3 and 6.4 ns), 0.6 ns after its step has ended. One fixed maximum step
* of 2.5 ps, trap.
vdd vdd 0 {vdd}
ven en 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
Xbias en ibias_osc ibias_cp ibias_reg vref vtc fst vdd 0 bias
XMcp ibias_cp ibias_cp 0 0 sg13_lv_nmos w=16u l=2u ng=2 m=1 ad=4.24p as=4.24p pd=25.1u ps=25.1u  $ the pump's diode
Xtc t0 t1 t2 t3 vdd 0 tail_code  $ the held tail_trim code of this corner (benches/tail_code.inc)
Xreg en vg start ibias_reg fst vdd 0 osc_reg
Xpk tp tn en swing_hi swing_ok vdd 0 osc_pk
* codes through kit buffers: band 8 = 1000b, fine 512 = bit 9, ptrim 4 = 100b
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
Xp0 p0 lo vdd 0 sg13g2_buf_1
Xp1 p1 lo vdd 0 sg13g2_buf_1
Xp2 p2 hi vdd 0 sg13g2_buf_1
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
Vdv vpd 0 pwl(0 -0.15 3.4n -0.15 3.7n 0.15 5.5n 0.15 5.8n -0.15)
Iks tn tp pulse(0 40m 0.2n 2.5p 2.5p 7.5p 1)    $ the start kick, 0.4 pC
.options method=trap
.tran 2.5p 7.6n 0 2.5p
.control
run
let vd = v(tp) - v(tn)
let tlo0 = -1
let tlo1 = -1
let thi0 = -1
let thi1 = -1
let tlp0 = -1
let tlp1 = -1
meas tran tlo0 when vd=0 rise=1 td=2.2n
meas tran tlo1 when vd=0 rise=9 td=2.2n
meas tran thi0 when vd=0 rise=1 td=4.3n
meas tran thi1 when vd=0 rise=9 td=4.3n
meas tran tlp0 when vd=0 rise=1 td=6.4n
meas tran tlp1 when vd=0 rise=9 td=6.4n
meas tran swing_lo pp vd from=2.2n to=3.2n
meas tran swing_hi pp vd from=4.3n to=5.3n
let f_lo_ghz = 8 / (tlo1 - tlo0) / 1e9
let f_hi_ghz = 8 / (thi1 - thi0) / 1e9
let f_lo2_ghz = 8 / (tlp1 - tlp0) / 1e9
let kvp_mhz_per_v = (f_hi_ghz - (f_lo_ghz + f_lo2_ghz) / 2) * 1000 / 0.3
print f_lo_ghz f_hi_ghz f_lo2_ghz kvp_mhz_per_v swing_lo swing_hi
.endc
.end
