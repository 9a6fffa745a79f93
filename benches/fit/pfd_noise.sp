* wink-lock fit: the PFD's edge noise on the pump's switches at the locked point (.noise)
*
* pfd_rst.sp's circuit: ref and div from identical bench pulses through identical kit buffers (zero
* skew, pulses at the reset width), the pump and its bias as the PFD's load, vp on its filter.
* model/fit.py runs it twice. First a transient (pfd_noise_run.inc: three reference cycles) writes
* every PFD node. Then, one stage at a time, a DC loop puts the stage's output at mid-rail with its
* input AC-shorted while every other PFD node is held at its level at that crossing, and .noise
* reads the stage alone there; model/fit.py divides it by the slew at the crossing. A transmission
* gate follows its input, so its loop turns sign. At the operating point the bench pulses sit at 0.

.include fit_header.inc
.options sparse noopiter
.options rshunt=1e9
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vhold hold 0 0
Vr rsrc 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Vd dsrc 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Xbr ref rsrc vdd 0 sg13g2_buf_1
Xbd div dsrc vdd 0 sg13g2_buf_1
Xpfd ref div en up upb dn dnb vdd 0 pfd
Xbias en ibias_osc ibias_cp ibias_reg vref vtc fst vdd 0 bias
Rosc ibias_osc 0 5k                      $ the oscillator's diode stand-in
Rreg ibias_reg 0 20k                     $ the regulator's run branch stand-in
Xcp up upb dn dnb vp vref ibias_cp en hold vdd 0 cp
Vdum nd 0 dc 0 ac 1
Rdum nd 0 1k

.options method=trap
.include pfd_noise_run.inc
.end
