* wink-lock fit: the divider latches' timing sensitivity to charge kicks on the running chain
*
* div_lat.sp's chain as far as the third div_tspc (div_cml -> div_buf -> three div_tspc) on the same
* bench sine pair through 250 ohm a side (div_kick_drive.inc, model/fit.py). The third stage stays
* as the second's load; the fourth, div_out, the reference receiver and the detectors are left out:
* they load only the third stage's output, after every kicked stage (their kit flops took four
* fifths of div_lat.sp's time; the fourth stage and div_out a quarter of this deck's, with the
* same delays and ISF peaks to 0.01 ps and 0.001 ps/fC at typ).
* div_kick_run.inc (model/fit.py) holds small charge pulses into the CML stage's and the first two
* TSPC stages' nodes, each placed at a chosen time before one of that stage's output edges (from
* div_lat.sp's clean run), one kick to an edge; the fdiv period before the first kick is the
* reference. model/fit.py reads the shift of each kicked stage's delay over the charge: its timing
* ISF there, which div_cml_noise.sp and div_tspc_noise.sp weight the device noise by.

.include fit_header.inc
.include div_kick_drive.inc

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
Rsp ip sp 250
Rsn in sn 250
Xcml ip in op on en vdd 0 div_cml
Xbuf op on o ob vdd 0 div_buf
Xt1 o rst q1 q1b vdd 0 div_tspc
Xt2 q1 rst q2 q2b vdd 0 div_tspc
Xt3 q2 rst q3 q3b vdd 0 div_tspc

.options method=trap
.include div_kick_run.inc
.end
