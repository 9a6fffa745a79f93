pfd_unit: pfd up/dn pulse widths against skew, reset pulse, delays, enable
* ref and div each come through a ref_in receiver (the same driver on both pins) from a source of
* 50 ohm with 50 ps edges (10-90 %); ref at 250 MHz, div's edges placed at a set skew each cycle:
* cycle 0 warm-up, cycles 1-17 skew -200 -150 -100 -50 -20 -10 -5 -2 0 2 5 10 20 50 100 150 200 ps,
* cycles 18-19 skew +100 ps with en low. The skew printed is measured at the pfd's pins (0.6 V).
* Loads: the bbpd on ref and div (as in the IP), 5 fF of pump switch gate on each of up upb dn dnb,
* clk_dig loaded by 10 kit flop clock pins of the logic (30 fF).
* Prints: up_ps_K, dn_ps_K, skew_ps_K (K = 1..17), reset_pulse_ps, gain, gain_small (+-5 ps: no
* dead zone if about 1), ref_to_up_ps, div_to_dn_ps, reset_delay_ps (later Q to RESET_B),
* flop_reset_to_qn_ps, up_upb_ps, dn_dnb_ps (crossing of up after upb, mean of both edges),
* en_off_max_v, meas_failed.
Vdd vdd 0 {vdd}
Vss vss 0 0
* sources: vdd/2 (1 + tanh(28 sin(2 pi f (t - t0)))) has 50 ps 10-90 % edges at 250 MHz and no
* breakpoints, so the tiny skews below do not crowd the time step; the skew staircase skn (1 V = 1 ns)
* steps while both sources sit low
Brs sr 0 V = vdd/2*(1+tanh(28*sin(6.283185307179586*250e6*(time-1e-9))))
Rr sr refin 50
Vsk skn 0 PWL(0 0 3.9n 0 4n -0.2 7.9n -0.2 8n -0.15 11.9n -0.15 12n -0.1 15.9n -0.1
+ 16n -0.05 19.9n -0.05 20n -0.02 23.9n -0.02 24n -0.01 27.9n -0.01 28n -0.005 31.9n -0.005
+ 32n -0.002 35.9n -0.002 36n 0 39.9n 0 40n 0.002 43.9n 0.002 44n 0.005 47.9n 0.005
+ 48n 0.01 51.9n 0.01 52n 0.02 55.9n 0.02 56n 0.05 59.9n 0.05 60n 0.1 63.9n 0.1
+ 64n 0.15 67.9n 0.15 68n 0.2 71.9n 0.2 72n 0.1 75.9n 0.1 76n 0.1
+ )
Bds sd 0 V = vdd/2*(1+tanh(28*sin(6.283185307179586*250e6*(time-1e-9-v(skn)*1e-9))))
Rd sd divin 50
Ven en 0 PWL(0 {vdd} 72.5n {vdd} 72.55n 0)
Xri refin ref clk_dig vdd vss ref_in
Xdi divin div ckx vdd vss ref_in
Xdut ref div en up upb dn dnb vdd vss pfd
Xbb ref div clk_dig en bb0 bb1 vdd vss bbpd
* pump switch gates
Cu up 0 5f
Cub upb 0 5f
Cd dn 0 5f
Cdb dnb 0 5f
* the logic's clock pins on clk_dig (10 kit flop clock pins, about 3 fF each), the same on the replica's
Cl clk_dig 0 30f
Cx ckx 0 30f
.options method=trap
.tran 1p 80n 0 5p
.control
run
let nfail = 0
let k = 1
while k <= 17
  let tw = 1n + k*4n - 400p
  meas tran tr WHEN v(ref)=0.6 RISE=1 FROM=$&tw
  meas tran td WHEN v(div)=0.6 RISE=1 FROM=$&tw
  meas tran tur WHEN v(up)=0.6 RISE=1 FROM=$&tw
  meas tran tuf WHEN v(up)=0.6 FALL=1 FROM=$&tw
  meas tran tdr WHEN v(dn)=0.6 RISE=1 FROM=$&tw
  meas tran tdf WHEN v(dn)=0.6 FALL=1 FROM=$&tw
  if (tr < tw) | (td < tw) | (tur < tw) | (tuf < tur) | (tdr < tw) | (tdf < tdr)
    let nfail = nfail + 1
  end
  let sk = (td - tr)*1e12
  let upw = (tuf - tur)*1e12
  let dnw = (tdf - tdr)*1e12
  echo "skew_ps_$&k = $&sk"
  echo "up_ps_$&k = $&upw"
  echo "dn_ps_$&k = $&dnw"
  if k = 4
    let sk_m100 = sk
    let net_m100 = upw - dnw
  end
  if k = 8
    let sk_m5 = sk
    let net_m5 = upw - dnw
  end
  if k = 9
    let rp = (upw + dnw)/2
    let tq = tw
  end
  if k = 12
    let sk_p5 = sk
    let net_p5 = upw - dnw
  end
  if k = 14
    let tu50 = (tur - tr)*1e12
    meas tran tub WHEN v(upb)=0.6 FALL=1 FROM=$&tw
    meas tran tubr WHEN v(upb)=0.6 RISE=1 FROM=$&tw
    let au = ((tur - tub) + (tuf - tubr))*0.5e12
  end
  if k = 6
    let td50 = (tdr - td)*1e12
    meas tran tdb WHEN v(dnb)=0.6 FALL=1 FROM=$&tw
    meas tran tdbr WHEN v(dnb)=0.6 RISE=1 FROM=$&tw
    let ad = ((tdr - tdb) + (tdf - tdbr))*0.5e12
  end
  if k = 16
    let sk_p100 = sk
    let net_p100 = upw - dnw
  end
  let k = k + 1
end
* reset delay at zero skew: the later Q of the two flops to RESET_B falling
meas tran tqu WHEN v(xdut.qu)=0.6 RISE=1 FROM=$&tq
meas tran tqd WHEN v(xdut.qd)=0.6 RISE=1 FROM=$&tq
meas tran trs WHEN v(xdut.rstb)=0.6 FALL=1 FROM=$&tq
* the kit flop's own part of the reset pulse: RESET_B falling to Q_N rising
meas tran tqb WHEN v(xdut.qub)=0.6 RISE=1 FROM=$&trs
let fdel = (tqb - trs)*1e12
if (tqu < tq) | (tqd < tq) | (trs < tq) | (tqb < trs)
  let nfail = nfail + 1
end
let tql = tqu
if tqd > tqu
  let tql = tqd
end
let rdel = (trs - tql)*1e12
let gain = (net_p100 - net_m100)/(sk_p100 - sk_m100)
let gains = (net_p5 - net_m5)/(sk_p5 - sk_m5)
meas tran umax MAX v(up) FROM=73n TO=80n
meas tran dmax MAX v(dn) FROM=73n TO=80n
let enmax = umax
if dmax > umax
  let enmax = dmax
end
echo "reset_pulse_ps = $&rp"
echo "gain = $&gain"
echo "gain_small = $&gains"
echo "ref_to_up_ps = $&tu50"
echo "div_to_dn_ps = $&td50"
echo "reset_delay_ps = $&rdel"
echo "flop_reset_to_qn_ps = $&fdel"
echo "up_upb_ps = $&au"
echo "dn_dnb_ps = $&ad"
echo "en_off_max_v = $&enmax"
echo "meas_failed = $&nfail"
.endc
.end
