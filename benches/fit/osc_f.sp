* wink-lock fit: oscillator frequency at the model's table points (run by benches/winklock.py)
*
* The real osc with its regulator (osc_reg), bias (bias), swing detector (osc_pk) and coil, loaded
* as in the loop: div_cml on the tank and 20 fF of PHY clock buffer a side. Codes, tail_trim among
* them, come from bench sources through kit inverters (the output stage of the kit buffers that
* carry pll_ctrl's codes); vp is a bench source at vref + dv. The enable and its kicks, the code
* schedule, the run and what it writes are in osc_f_codes.inc, written by model/fit.py from its
* table of points (a search of tail_trim on swing_hi, where asked, in its control block).
* The coil's centre tap takes its current through Vct: the core's supply current.

.include fit_header.inc
.include osc_f_codes.inc

Vdd vdd 0 {vdd}
* the bias block stays on through standby (architecture, "Modes"): on from the operating point,
* since its vref decoupling takes far longer than the deck to charge from cold
Xbias vdd ibias_osc ibias_cp ibias_reg vref vtc fst vdd 0 bias
Rcp ibias_cp 0 10k                       $ the pump's diode stand-in: keeps the cp mirror out of its rail
Xreg en vg start ibias_reg fst vdd 0 osc_reg
Xpk tp tn en swing_hi swing_ok vdd 0 osc_pk
Xosc tp tn vg vp vref ibias_osc vtc b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 p0 p1 p2 t0 t1 t2 t3
+ start en fst vdd 0 osc
Vct vdd ct 0                             $ the core's supply current
Xcoil tp tn ct coil
Cw_phy_p tp 0 20f                        $ PHY clock buffer, per side (wink-lock blocks, "Conventions")
Cw_phy_n tn 0 20f
Xdiv tp tn dop don en vdd 0 div_cml      $ the divider's input load on the tank
Cw_dop dop 0 5f
Cw_don don 0 5f
* vp: a bench source Vdv (in the schedule) at vrb + dv, vrb following vref
Evr vrb 0 vref 0 1

.options method=trap
.end
