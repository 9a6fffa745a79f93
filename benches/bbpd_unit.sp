bbpd_unit: bbpd decision against skew (-10..10 ps), offset, retiming margins, metastability
* ref and div each come through a ref_in receiver (the same driver on both pins; in the IP div_out
* gives div ref's edge, bench edge) from a 50 ohm source with 50 ps edges; ref at 250 MHz; div's
* edge placed at a set skew each cycle: cycle 0 warm-up, cycles 1-25 skew -10 -8 -6 -5 -4 -3 -2.5
* -2 -1.5 -1 -0.5 -0.25 0 0.25 0.5 1 1.5 2 2.5 3 4 5 6 8 10 ps, cycles 26-27 read out. Skew =
* div - ref at the bbpd pins (0.6 V); positive: ref first, decision 1. clk_dig from the ref receiver. Loads: the pfd on ref
* and div, 10 flop clock pins on clk_dig (30 fF), one logic input on bb0 and bb1 (3 fF).
* Each decision is read as the logic reads it: bb0 (first edge of the clk_dig cycle) or bb1
* (second edge) at the next rising clk_dig edge.
* Prints: skew_ps_K dec_K tres_ps_K (K = 1..25), offset_ps, nonmonotonic, path_errors,
* clk_dig_delay_ps, sample_delay_ps, ref_to_bb_ps, hold_ps, setup_ps, meta_tau_ps, meas_failed.
* offset_ps: midpoint of the last skew read 0 and the first read 1 (resolution: the skew step there).
* tres_ps_K: later input at the pins to the winner's output inverter at 0.6 V; it grows as
* tau ln(1/|skew - offset|), and meta_tau_ps takes tau from the 0.25 and 2.5 ps cycles, valid when
* the offset is under 0.25 ps (no mismatch). hold_ps: bb0 changes this long after the rising clk_dig
* edge on which the logic samples; setup_ps: bb1 settles this long before the next one.
Vdd vdd 0 {vdd}
Vss vss 0 0
* sources: vdd/2 (1 + tanh(28 sin(2 pi f (t - t0)))) has 50 ps 10-90 % edges at 250 MHz and no
* breakpoints, so the tiny skews below do not crowd the time step; the skew staircase skn (1 V = 1 ns)
* steps while both sources sit low
Brs sr 0 V = vdd/2*(1+tanh(28*sin(6.283185307179586*250e6*(time-1e-9))))
Rr sr refin 50
Vsk skn 0 PWL(0 0 3.9n 0 4n -0.01 7.9n -0.01 8n -0.008 11.9n -0.008 12n -0.006 15.9n -0.006
+ 16n -0.005 19.9n -0.005 20n -0.004 23.9n -0.004 24n -0.003 27.9n -0.003 28n -0.0025 31.9n -0.0025
+ 32n -0.002 35.9n -0.002 36n -0.0015 39.9n -0.0015 40n -0.001 43.9n -0.001 44n -0.0005 47.9n -0.0005
+ 48n -0.00025 51.9n -0.00025 52n 0 55.9n 0 56n 0.00025 59.9n 0.00025 60n 0.0005 63.9n 0.0005
+ 64n 0.001 67.9n 0.001 68n 0.0015 71.9n 0.0015 72n 0.002 75.9n 0.002 76n 0.0025 79.9n 0.0025
+ 80n 0.003 83.9n 0.003 84n 0.004 87.9n 0.004 88n 0.005 91.9n 0.005 92n 0.006 95.9n 0.006
+ 96n 0.008 99.9n 0.008 100n 0.01 103.9n 0.01 104n 0 107.9n 0 108n 0
+ )
Bds sd 0 V = vdd/2*(1+tanh(28*sin(6.283185307179586*250e6*(time-1e-9-v(skn)*1e-9))))
Rd sd divin 50
Ven en 0 {vdd}
Xri refin ref clk_dig vdd vss ref_in
Xdi divin div ckx vdd vss ref_in
Xdut ref div clk_dig en bb0 bb1 vdd vss bbpd
Xpf ref div en up upb dn dnb vdd vss pfd
Cu up 0 5f
Cub upb 0 5f
Cd dn 0 5f
Cdb dnb 0 5f
* the logic: 10 flop clock pins on clk_dig, one input on each decision
Cl clk_dig 0 30f
Cx ckx 0 30f
Cb0 bb0 0 3f
Cb1 bb1 0 3f
.options method=trap
.tran 1p 112n 0 5p
.control
run
let absum = v(xdut.a) + v(xdut.b)
let nfail = 0
let lo = -1e3
let hi = 1e3
let nerr = 0
let k = 1
while k <= 25
  let tk = 1n + k*4n
  let tw = tk - 300p
  meas tran tr WHEN v(ref)=0.6 RISE=1 FROM=$&tw
  meas tran td WHEN v(div)=0.6 RISE=1 FROM=$&tw
  let tc = tk + 1.5n
  meas tran cst FIND v(clk_dig) AT=$&tc
  if cst > 0.6
    let tn = tk + 7.5n
    meas tran tcs WHEN v(clk_dig)=0.6 RISE=1 FROM=$&tn
    meas tran bv FIND v(bb0) AT=$&tcs
  else
    let tn = tk + 3.5n
    meas tran tcs WHEN v(clk_dig)=0.6 RISE=1 FROM=$&tn
    meas tran bv FIND v(bb1) AT=$&tcs
  end
  * the arbiter's own decision: a rises when ref won, b when div won, the loser stays low; a + b
  * rises once either way, which times the resolution without a measure that must fail
  meas tran tab WHEN absum=0.6 RISE=1 FROM=$&tw
  let tq = tk + 1200p
  meas tran av FIND v(xdut.a) AT=$&tq
  if (tr < tw) | (td < tw) | (tcs < tn) | (tab < tw)
    let nfail = nfail + 1
  end
  let sk = (td - tr)*1e12
  let dec = bv gt 0.6
  * resolution time: from the later input at the pins to the winner's output inverter at 0.6 V
  let tl = tr
  if td > tr
    let tl = td
  end
  let tres = (tab - tl)*1e12
  let deca = av gt 0.6
  if deca <> dec
    let nerr = nerr + 1
  end
  if (dec = 0) & (sk > lo)
    let lo = sk
  end
  if (dec = 1) & (sk < hi)
    let hi = sk
  end
  echo "skew_ps_$&k = $&sk"
  echo "dec_$&k = $&dec"
  echo "tres_ps_$&k = $&tres"
  if k = 14
    let tres_p025 = tres
  end
  if k = 19
    let tres_p25 = tres
  end
  if k = 1
    let tref1 = tr
    meas tran tcd WHEN v(clk_dig)=0.6 CROSS=1 FROM=$&tw
    let ckdel = (tcd - tr)*1e12
    meas tran tsm WHEN v(xdut.s)=0.6 RISE=1 FROM=$&tw
    let sdel = (tsm - tr)*1e12
  end
  let k = k + 1
end
let off = (lo + hi)/2
let nonmono = lo gt hi
* retiming: the first change of bb0 and of bb1 after the sweep starts (a decision flips once)
meas tran tb0 WHEN v(bb0)=0.6 CROSS=1 FROM=5n
meas tran tb1 WHEN v(bb1)=0.6 CROSS=1 FROM=5n
let kb0 = floor((tb0 - 1n)/4n)
let tk0 = 1n + kb0*4n - 200p
meas tran tc0 WHEN v(clk_dig)=0.6 RISE=1 FROM=$&tk0
meas tran tr0 WHEN v(ref)=0.6 RISE=1 FROM=$&tk0
let kb1 = floor((tb1 - 1n)/4n)
let tk1 = 1n + kb1*4n + 3.8n
meas tran tc1 WHEN v(clk_dig)=0.6 RISE=1 FROM=$&tk1
if (tb0 < 5n) | (tb1 < 5n) | (tc0 < tk0) | (tc1 < tk1)
  let nfail = nfail + 1
end
let hold = (tb0 - tc0)*1e12
let setup = (tc1 - tb1)*1e12
let rbb = (tb0 - tr0)*1e12
let tau = (tres_p025 - tres_p25)/ln(10)
echo "offset_ps = $&off"
echo "nonmonotonic = $&nonmono"
echo "path_errors = $&nerr"
echo "clk_dig_delay_ps = $&ckdel"
echo "sample_delay_ps = $&sdel"
echo "ref_to_bb_ps = $&rbb"
echo "hold_ps = $&hold"
echo "setup_ps = $&setup"
echo "meta_tau_ps = $&tau"
echo "meas_failed = $&nfail"
.endc
.end
