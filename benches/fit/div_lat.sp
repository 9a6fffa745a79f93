* wink-lock fit: the divider chain's latency (oscillator edge to fdiv edge) at the carrier
*
* div_cml -> div_buf -> four div_tspc, as in the loop, fdiv loaded by the pfd's and the bbpd's div
* inputs; ref_in from the reference port (50 ohm, 50 ps edges) on their ref inputs, both enabled. The tank is a bench sine pair around vdd through 250 ohm a side (the tank's impedance);
* its amplitude and frequency are in div_lat_drive.inc (written by model/fit.py: the oscillator's
* measured swing, at the 8.0 GHz carrier). model/fit.py reads the nodes from
* div_lat.dat and sums each stage's delay (each is shorter than half its input period, so the
* edge that caused it is the last input crossing before it); the chain must divide by 32.
* The further columns (each stage's inner nodes, the reference path and the arbiter's inputs) give
* the slew rates at the crossings that model/fit.py divides the stages' noise by (edge_noise.sp).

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
Xt4 q3 rst fdiv q4b vdd 0 div_tspc
* the reference port and receiver
Vrs refs 0 pulse(0 {vdd} 1.2n 50p 50p 1.95n 4n)
Rrs refs refin 50
Xri refin ref clk_dig vdd 0 ref_in
* fdiv's and ref's loads: the pfd's and the bbpd's inputs
Xpfd ref fdiv en up upb dn dnb vdd 0 pfd
Xbb ref fdiv clk_dig en bb0 bb1 vdd 0 bbpd

.options method=trap
.control
tran 2.5p 11n 0 2.5p
wrdata div_lat.dat v(ip)-v(in) v(op)-v(on) v(o) v(q1) v(q2) v(q3) v(fdiv) v(xbuf.u) v(xbuf.v)
+ v(xt1.y) v(xt1.s) v(xt2.y) v(xt2.s) v(xt3.y) v(xt3.s) v(xt4.y) v(xt4.s)
+ v(xri.n1) v(xri.n2) v(xri.n3) v(ref) v(xbb.rnn) v(xbb.ra) v(refin)
quit
.endc
.end
