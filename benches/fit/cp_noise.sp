* wink-lock fit: vp's noise from the pump, its bias and the filter (for the jitter estimate)
*
* bias + cp + the oscillator's varactor load (osc, en low, mid codes), vp free on the filter
* (R || C to vref), as in lock. Two bias points: pump off (R, vref and leakage), and up and dn
* both on (as during the PFD's reset pulse); model/noise.py weights the second by its duty.
* The operating point with the pump off prints vref (for cp_i.sp).
* Output: v(vp) in V/sqrt(Hz), against ground: the varactor's channel sees vp itself, and vref's noise
* reaches vp through R. The input source is a dummy (.noise needs one).

.include fit_header.inc

.options sparse
.param st_on=0
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vhold hold 0 0
Vup up 0 {st_on*vdd}
Vupb upb 0 {(1-st_on)*vdd}
Vdn dn 0 {st_on*vdd}
Vdnb dnb 0 {(1-st_on)*vdd}
Xbias en ibias_osc ibias_cp ibias_reg vref vtc fst vdd 0 bias
Rosc ibias_osc 0 5k                      $ the oscillator's diode stand-in
Rreg ibias_reg 0 20k                     $ the regulator's run branch stand-in
Xcp up upb dn dnb vp vref ibias_cp en hold vdd 0 cp
Vlo lo 0 0
Vhi hi 0 {vdd}
Xtc t0 t1 t2 t3 vdd 0 tail_code          $ the held tail_trim
Xosc tp tn lo vp vref lo vtc lo lo lo hi lo lo lo lo lo lo lo lo lo hi hi hi lo t0 t1 t2 t3 lo lo fst vdd 0 osc
Xcoil tp tn vdd coil
Vdum nd 0 dc 0 ac 1
Rdum nd 0 1k

.control
op
print v(vref)
noise v(vp) Vdum dec 10 1k 1g
setplot noise1
wrdata cp_noise_off.dat onoise_spectrum
setplot const
alterparam st_on=1
reset
noise v(vp) Vdum dec 10 1k 1g
setplot noise3
wrdata cp_noise_on.dat onoise_spectrum
quit
.endc
.end
