ref_in_unit: reference receiver edges, delay and clk_dig = ref/2
* refin: 250 MHz, CMOS levels, 50 ohm source, 50 ps 10-90 % edges (62.5 ps ramps).
* Loads as in the IP: ref drives the pfd and the bbpd; clk_dig drives the bbpd and the logic's
* 10 kit flop clock pins (real flops here).
* Prints: ref_rise_ps ref_fall_ps (10-90 %), ref_rise2080_ps ref_fall2080_ps, refin_to_ref_ps,
* clk_dig_period_ns, clk_dig_delay_ps (ref rising to clk_dig rising, at 0.6 V), clk_dig_rise_ps,
* clk_dig_fall_ps (10-90 %), clk_dig_duty_pct, ref_in_uw (average supply power of ref_in alone),
* meas_failed.
Vdd vdd 0 {vdd}
Vri vddr 0 {vdd}
Vss vss 0 0
Vr sr 0 PULSE(0 {vdd} 1n 62.5p 62.5p 1.9375n 4n)
Rr sr refin 50
Ven en 0 {vdd}
Xdut refin ref clk_dig vddr vss ref_in
Xpf ref ref en up upb dn dnb vdd vss pfd
Xbb ref ref clk_dig en bb0 bb1 vdd vss bbpd
Xl0 lq0 lqn0 clk_dig lqn0 vdd vdd vss sg13g2_dfrbp_1
Xl1 lq1 lqn1 clk_dig lqn1 vdd vdd vss sg13g2_dfrbp_1
Xl2 lq2 lqn2 clk_dig lqn2 vdd vdd vss sg13g2_dfrbp_1
Xl3 lq3 lqn3 clk_dig lqn3 vdd vdd vss sg13g2_dfrbp_1
Xl4 lq4 lqn4 clk_dig lqn4 vdd vdd vss sg13g2_dfrbp_1
Xl5 lq5 lqn5 clk_dig lqn5 vdd vdd vss sg13g2_dfrbp_1
Xl6 lq6 lqn6 clk_dig lqn6 vdd vdd vss sg13g2_dfrbp_1
Xl7 lq7 lqn7 clk_dig lqn7 vdd vdd vss sg13g2_dfrbp_1
Xl8 lq8 lqn8 clk_dig lqn8 vdd vdd vss sg13g2_dfrbp_1
Xl9 lq9 lqn9 clk_dig lqn9 vdd vdd vss sg13g2_dfrbp_1
.options method=trap
.tran 1p 22n 0 5p
.control
run
let nfail = 0
meas tran rr TRIG v(ref) VAL=0.12 RISE=3 TARG v(ref) VAL=1.08 RISE=3
meas tran rf TRIG v(ref) VAL=1.08 FALL=3 TARG v(ref) VAL=0.12 FALL=3
meas tran rr2 TRIG v(ref) VAL=0.24 RISE=3 TARG v(ref) VAL=0.96 RISE=3
meas tran rf2 TRIG v(ref) VAL=0.96 FALL=3 TARG v(ref) VAL=0.24 FALL=3
meas tran dl TRIG v(refin) VAL=0.6 RISE=3 TARG v(ref) VAL=0.6 RISE=3
meas tran c1 WHEN v(clk_dig)=0.6 RISE=1 FROM=8.5n
meas tran c2 WHEN v(clk_dig)=0.6 RISE=2 FROM=8.5n
meas tran cf WHEN v(clk_dig)=0.6 FALL=1 FROM=$&c1
let tw = c1 - 1n
meas tran tr WHEN v(ref)=0.6 RISE=1 FROM=$&tw
meas tran cr TRIG v(clk_dig) VAL=0.12 RISE=1 TARG v(clk_dig) VAL=1.08 RISE=1 FROM=8.5n
meas tran cfl TRIG v(clk_dig) VAL=1.08 FALL=1 TARG v(clk_dig) VAL=0.12 FALL=1 FROM=8.5n
meas tran iavg AVG i(vri) FROM=6n TO=22n
if (rr <= 0) | (rf <= 0) | (dl <= 0) | (c1 < 8.5n) | (c2 < c1) | (cf < c1) | (tr < tw) | (cr <= 0) | (cfl <= 0)
  let nfail = nfail + 1
end
let a = rr*1e12
echo "ref_rise_ps = $&a"
let a = rf*1e12
echo "ref_fall_ps = $&a"
let a = rr2*1e12
echo "ref_rise2080_ps = $&a"
let a = rf2*1e12
echo "ref_fall2080_ps = $&a"
let a = dl*1e12
echo "refin_to_ref_ps = $&a"
let a = (c2 - c1)*1e9
echo "clk_dig_period_ns = $&a"
let a = (c1 - tr)*1e12
echo "clk_dig_delay_ps = $&a"
let a = cr*1e12
echo "clk_dig_rise_ps = $&a"
let a = cfl*1e12
echo "clk_dig_fall_ps = $&a"
let a = 100*(cf - c1)/(c2 - c1)
echo "clk_dig_duty_pct = $&a"
let a = -iavg*1e6*v(vddr)[0]
echo "ref_in_uw = $&a"
echo "meas_failed = $&nfail"
.endc
.end
