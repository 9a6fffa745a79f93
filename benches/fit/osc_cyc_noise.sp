* wink-lock fit: the oscillator core's noise at the bias points of its cycle (.noise)
*
* osc_f.sp's circuit without its regulator (vg and start from sources at their run values; the
* regulator's own noise is taken through df/dvg from osc_vg_noise.sp). At each of a set of phases of
* the cycle (from osc_isf.dat) the tank nodes tp and tn and the pair's source node are forced to
* their values there, and the pair's gates are held at theirs through 1 H (a short at DC, open at
* every frequency of interest, and noiseless). Each device's noise then flows into the forcing
* sources: Htp and Htn read the tank's short-circuit currents, E1 and E2 weight them by the impulse
* sensitivity of each node at that phase (rad/C, from osc_isf.sp), so v(nphi) is the phase rate
* (white part, read at the carrier); Hnt reads the source node's current (slow part, through
* df/dI of osc_isf.sp: the pair's and the tail's flicker).
* osc_cyc_points.inc (model/fit.py) holds the phases' values and the .control loop.

.include fit_header.inc
.include osc_noise_circuit.inc
.options sparse

Vftp tp 0 dc {vtp}
Vftn tn 0 dc {vtn}
Lgp xosc.gp ngp 1
Vgp ngp 0 dc {vgp}
Lgn xosc.gn ngn 1
Vgn ngn 0 dc {vgn}
Vnt xosc.ntail 0 dc {vnt}
Htp itp 0 Vftp 1
Hnt int 0 Vnt 1
Htn itn 0 Vftn 1
* gains in rad per pC (the currents read in A): v(nphi) is in 1e12 rad/s
E1 nphi nm itp 0 {htp}
E2 nm 0 itn 0 {htn}
Vdum nd 0 dc 0 ac 1
Rdum nd 0 1k

.include osc_cyc_points.inc
.end
