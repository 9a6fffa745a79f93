* wink-lock fit: the oscillator's frequency at fixed codes at one end of the temperature range
*
* The circuit of osc_f.sp (copied into osc_circuit.inc by model/fit.py) at band 8, fine 512, ptrim 3,
* vp = vref, started in the run state as osc_f.sp is; osc_drift_codes.inc holds the codes (through
* kit inverters, sg13g2_buf_1's output stage), the run and its temperature (-40 C or 125 C, the
* corner's process and supply). model/fit.py reads the last window and scales the fitted table by
* f(T) / f(corner) for the drift case; at a corner that sits at one of the two temperatures,
* osc_f.sp's segment at these codes serves there.

.include fit_header.inc
.include osc_circuit.inc
.include osc_drift_codes.inc

.options method=trap
.end
