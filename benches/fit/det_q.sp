* wink-lock fit: the detectors' and the pump's charge against phase error, on the IP's own paths
*
* The reference through 50 ohm into ref_in; the divided edge as in the IP: the fourth div_tspc,
* then div_out, onto pfd (gated by its and2, as in the core) and bbpd, both enabled, clk_dig from
* ref_in. A bench clock at 2 fref with 30 ps edges stands for the third stage's q. The reference's
* rising edges move against the divided ones by a schedule of skews, and the pump's enable rises
* 2 ns in (the PFD cleared first), both in det_q_src.inc (written by
* model/fit.py).
* vp is held at vref, so i(Vvp) is the pump's current into vp less the filter's: the filter
* returns to cp's buffered copy of vref (vr), a few mV off, so model/fit.py adds (vp - vr) / R back
* (some 0.2 uA, a tenth of the charge at e = 0). It integrates that over each reference cycle and
* reads e at the detector inputs, the arbiter's decisions, and the delay from the fourth stage's
* clock to fdiv.

.include fit_header.inc
.include det_q_src.inc
.include det_q_kit.inc

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vhold hold 0 0
Rsrc refsrc refin 50
Cw_refin refin 0 10f                     $ pad and route to ref_in
Xref refin ref clk_dig vdd 0 ref_in
* the divided path: the fourth stage and div_out; its reset through a kit buffer, as in the core
Xbr rst rst_s vdd 0 sg13g2_buf_1
Xt4 ck rst fdiv_raw fdivb vdd 0 div_tspc
Cw_ck ck 0 2f                            $ the third stage's q wire
Xdo fdiv_raw fdiv vdd 0 div_out
* detectors and pump, as in the core
Xpen pfd_en en cp_en vdd 0 sg13g2_and2_1
Xpfd ref fdiv pfd_en up upb dn dnb vdd 0 pfd
Xbias en ibias_osc ibias_cp ibias_reg vref vtc fst vdd 0 bias
Rosc ibias_osc 0 5k                      $ the oscillator's diode stand-in (as in cp_i.sp)
Rreg ibias_reg 0 20k                     $ the regulator's run branch stand-in (as in cp_i.sp)
Xcp up upb dn dnb vp vref ibias_cp en hold vdd 0 cp
Xbbpd ref fdiv clk_dig en bb0 bb1 vdd 0 bbpd
Evp vpx 0 vref 0 1
Vvp vp vpx 0

.options method=trap
.control
run
set wr_singlescale
set wr_vecnames
wrdata det_q.dat v(ref) v(fdiv) i(Vvp) v(bb0) v(bb1) v(clk_dig) v(ck) v(vp)-v(xcp.vr)
quit
.endc
.end
