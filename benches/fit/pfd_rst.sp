* wink-lock fit: the PFD's reset pulse (up and dn both on with no skew), on its pump load
*
* ref and div from identical bench pulses (250 MHz, 20 ps edges; four cycles, since the third
* pulse after 4.5 ns ends past 14 ns at slow) through identical kit buffers,
* so their skew is zero; the pfd drives the cp (with bias) as in the loop, vp on its filter.
* model/fit.py reads up and dn from pfd_rst.dat: the mean width of each pulse at vdd/2.

.include fit_header.inc

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vhold hold 0 0
Vr rs 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Vd ds 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Xbr ref rs vdd 0 sg13g2_buf_1
Xbd div ds vdd 0 sg13g2_buf_1
Xpfd ref div en up upb dn dnb vdd 0 pfd
Xbias en ibias_osc ibias_cp ibias_reg vref vtc fst vdd 0 bias
Rosc ibias_osc 0 5k                      $ the oscillator's diode stand-in
Rreg ibias_reg 0 20k                     $ the regulator's run branch stand-in
Xcp up upb dn dnb vp vref ibias_cp en hold vdd 0 cp

.options method=trap
.control
tran 2p 16n 0 5p
wrdata pfd_rst.dat v(up) v(dn)
quit
.endc
.end
