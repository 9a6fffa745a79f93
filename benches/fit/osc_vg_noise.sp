* wink-lock fit: noise of the oscillator's control nodes (.noise): the pair's gate bias (the mean of
* the two gates: the regulator's vg through R_B, and R_B's own noise), and the fine DAC's varactor
* drive (DAC output less the mean of the two AC-coupled channel nodes)
*
* osc_f.sp's circuit with its regulator (copied into osc_circuit_dc.inc by model/fit.py, enable
* high), at its operating point in the run state (the step latched: nodesets on the regulator's
* rectifier and step nodes), codes as in osc_isf.sp. The core does not
* oscillate at an operating point; the gates' noise is the regulator's (its diodes and resistors)
* seen through the gate network with R_B's own, and the DAC's the R-2R ladder's and the channel
* resistors'.
* Outputs in V/sqrt(Hz); model/fit.py multiplies them by df/dvg (osc_isf.sp), by df/dvf (the
* fitted fine curve) and by df/dvtc (osc_isf.sp's kick into vtc).

.include fit_header.inc
.include osc_circuit_dc.inc
.include osc_vg_codes.inc
.options sparse
Evf nvf 0 vol='v(xosc.vf) - 0.5 * (v(xosc.x1) + v(xosc.x2))'
Evg nvg 0 vol='0.5 * (v(xosc.gp) + v(xosc.gn))'
Vdum nd 0 dc 0 ac 1
Rdum nd 0 1k

.control
op
print v(vg) v(xosc.vf) v(start) v(vtc)
noise v(nvg) Vdum dec 10 1k 1g
setplot noise1
wrdata osc_vg_noise.dat onoise_spectrum
setplot const
noise v(nvf) Vdum dec 10 1k 1g
setplot noise3
wrdata osc_vf_noise.dat onoise_spectrum
setplot const
noise v(vtc) Vdum dec 10 1k 1g
setplot noise5
wrdata osc_vtc_noise.dat onoise_spectrum
quit
.endc
.end
