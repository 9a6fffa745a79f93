* wink-lock fit: the div_cml stage's noise at the bias points of its rising output edge (.noise)
*
* One div_cml alone. At each of a set of times around the edge of op - on (from div_lat.sp's clean
* run) the latches' outputs that div_lat.sp kicks (the master's mp and mn, the slave's op and on)
* are forced to their values there, the tank inputs to theirs (the tank's noise is the
* oscillator's), and the cell's inner nodes (clock gates, tails, sources of the pairs, bias) are
* held at theirs through 1 H (a short at DC, open at every frequency of interest, and noiseless).
* Each device's noise then flows into the forcing sources; E1 to E4 weight each node's
* short-circuit current by that node's timing ISF there (s/C, from the kicks), so v(nt) is the rate
* at which the edge's time moves (s/s).
* div_cml_points.inc (model/fit.py) holds the points' values and the .control loop.

.include fit_header.inc
.options sparse
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vip ip 0 dc {vip}
Vin in 0 dc {vin}
Xs ip in op on en vdd 0 div_cml
Vfmp xs.mp 0 dc {vmp}
Vfmn xs.mn 0 dc {vmn}
Vfop op 0 dc {vop}
Vfon on 0 dc {von}
Lckp xs.ckp hckp 1
Vckp hckp 0 dc {vckp}
Lckn xs.ckn hckn 1
Vckn hckn 0 dc {vckn}
Lt1 xs.t1 ht1 1
Vt1 ht1 0 dc {vt1}
La1 xs.a1 ha1 1
Va1 ha1 0 dc {va1}
Lb1 xs.b1 hb1 1
Vb1 hb1 0 dc {vb1}
Lt2 xs.t2 ht2 1
Vt2 ht2 0 dc {vt2}
La2 xs.a2 ha2 1
Va2 ha2 0 dc {va2}
Lb2 xs.b2 hb2 1
Vb2 hb2 0 dc {vb2}
Hmp imp 0 Vfmp 1
Hmn imn 0 Vfmn 1
Hop iop 0 Vfop 1
Hon ion 0 Vfon 1
* gains in s/C (the currents read in A)
E1 nt m1 imp 0 {gmp}
E2 m1 m2 imn 0 {gmn}
E3 m2 m3 iop 0 {gop}
E4 m3 0 ion 0 {gon}
Vdum nd 0 dc 0 ac 1
Rdum nd 0 1k

.include div_cml_points.inc
.end
