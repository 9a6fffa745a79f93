* wink-lock fit: the oscillator's frequency at fixed codes at one end of the temperature range
*
* The circuit of osc_f.sp (copied into osc_circuit.inc by model/fit.py) at band 8, ptrim 3, vp = vref,
* started in the run state as osc_f.sp is, at one of fine 512, 0 and 1023 (a run a code, from its
* own operating point, so the DAC is settled); osc_drift_codes.inc holds the codes (through kit
* inverters; tail_trim the -40 C or the 125 C calibration's code, held at every temperature), the
* run and its temperature and supply (-40 C, the corner's, 125 C; vdd -/+5 % for pushing). vtc, from the bias cell at that
* temperature, tunes the tank's temperature varactor. model/fit.py reads each run's last window
* (a run whose last two 2 ns windows differ by over 2 MHz runs again, longer):
* the drift at fixed codes, and the drift case's scale of the fitted table (f(T) / f(corner) at fine
* 512). The pushing runs take their supply from osc_circuit.inc's one Vdd line (model/fit.py stops
* if it finds none, or two).

.include fit_header.inc
.include osc_circuit.inc
.include osc_drift_codes.inc

.options method=trap
.end
