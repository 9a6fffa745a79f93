* wink-lock fit: the divider chain's latency (oscillator edge to fdiv edge) at the carrier
*
* div_cml -> div_buf -> four div_tspc -> div_out, as in the loop, fdiv loaded by the pfd's and the
* bbpd's div inputs; ref_in from the reference port (50 ohm, 50 ps edges) on their ref inputs, both
* enabled. The tank is a bench sine pair around vdd through 250 ohm a side (the tank's impedance);
* its amplitude and frequency are in div_lat_drive.inc (written by model/fit.py: the oscillator's
* measured swing, at the 8.0 GHz carrier). div_lat_run.inc (model/fit.py) holds the run and the
* nodes it writes: model/fit.py sums each stage's delay back from an fdiv edge (each is shorter than
* half its input period, so the edge that caused it is the last input crossing before it; the chain
* must divide by 32), and reads the slews at the crossings that edge_noise.sp's stages are divided
* by, and the latches' nodes over a cycle (their bias points for div_cml_noise.sp and
* div_tspc_noise.sp; their kicks are in div_kick.sp).

.include fit_header.inc
.include div_lat_drive.inc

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
Xt4 q3 rst q4 q4b vdd 0 div_tspc
Xdo q4 fdiv vdd 0 div_out
* the reference port and receiver
Vrs refs 0 pulse(0 {vdd} 1.2n 50p 50p 1.95n 4n)
Rrs refs refin 50
Xri refin ref clk_dig vdd 0 ref_in
* fdiv's and ref's loads: the pfd's and the bbpd's inputs
Xpfd ref fdiv en up upb dn dnb vdd 0 pfd
Xbb ref fdiv clk_dig en bb0 bb1 vdd 0 bbpd

.options method=trap
.include div_lat_run.inc
.end
