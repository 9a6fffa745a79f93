* wink-lock fit: the oscillator's impulse sensitivity and its gain from the gate bias
*
* The circuit of osc_f.sp (osc with osc_reg, bias, coil, divider and PHY loads), copied line for line
* into osc_circuit.inc by model/fit.py, so the two decks never differ. One band, fine 512, ptrim 3,
* vp = vref, started in the run state as osc_f.sp is. osc_isf_codes.inc (model/fit.py) holds the
* codes (through kit inverters, sg13g2_buf_1's output stage), the kicks, the currents and the run:
*   Ivg: a few uA into vg from the operating point on; the window of osc_f.sp's first segment
*       (the same codes and start) read here against that deck's gives df/dvg at DC.
*   Ik: eight small charge kicks into tp about 1.4 ns apart, each an eighth of a cycle on from
*       the one before (the spacing from osc_f.sp's frequency at these codes); the phase shift of
*       v(tp,tn) across each kick gives the sensitivity of tp, rad per coulomb.
*   Itl: a step into the pair's source node after the kicks (df/dI), then the fine codes of the
*       curve's shape.
*   Ivtc: a charge kick into vtc after the shape codes: the tank's gain from vtc (its 2 pF filter
*       capacitor holds the step for far longer than the window).
* The waveforms go to osc_isf.dat; the bias points of the cycle (tp, tn, gates, source node) are
* read from the same file for osc_cyc_noise.sp, and the coil's centre-tap current (the core's supply
* current) over the same cycles.

.include fit_header.inc
.include osc_circuit.inc
.include osc_isf_codes.inc

.options method=trap
.control
run
wrdata osc_isf.dat v(tp) v(tn) v(xosc.gp) v(xosc.gn) v(xosc.ntail) v(vg) v(vtc) i(vct)
quit
.endc
.end
