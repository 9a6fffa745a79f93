* wink-lock fit: the oscillator's start-up, as the IP starts
*
* The circuit of osc_f.sp (copied into osc_circuit.inc by model/fit.py) at its first point (band 0,
* fine 512, ptrim 3, vp = vref), from an enable edge at 0: the regulator's start level, a 0.1 mV
* differential kick, the hand-over to the run level. osc_start_codes.inc holds the codes (through
* kit inverters, sg13g2_buf_1's output stage) and the run. model/fit.py takes the start-up time
* from the envelope of v(tp,tn): from enable until it stays above 90 % of the run state's swing
* (osc_f.sp's first segment, the same codes).

.include fit_header.inc
.include osc_circuit.inc
.include osc_start_codes.inc

.options method=trap
.end
