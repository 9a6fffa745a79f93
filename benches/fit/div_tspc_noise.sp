* wink-lock fit: a div_tspc stage's noise at the bias points of its rising output edge (.noise)
*
* One div_tspc alone. At each of a set of times around the edge (from div_lat.sp's clean run) the
* nodes that div_lat.sp kicks (x, y, s, q) are forced to their values there, the clock input to
* its own, and the stage's other inner nodes are held at theirs through 1 H (a short at DC, open at
* every frequency of interest, and noiseless). Each device's noise then flows into the forcing
* sources; E1 to E4 weight each node's short-circuit current by that node's timing ISF there (s/C,
* from the kicks), so v(nt) is the rate at which the edge's time moves (s/s). The clock input's own
* noise is the stage before's.
* div_tspc_points.inc (model/fit.py) holds the points' values and the .control loop.

.include fit_header.inc
.options sparse
Vdd vdd 0 {vdd}
Vck ck 0 dc {vck}
Vrst rst 0 dc 0
Xs ck rst q qb vdd 0 div_tspc
Vfx xs.x 0 dc {vx}
Vfy xs.y 0 dc {vy}
Vfs xs.s 0 dc {vs}
Vfq q 0 dc {vq}
Ln0 xs.n0 hn0 1
Vn0 hn0 0 dc {vn0}
Ln1 xs.n1 hn1 1
Vn1 hn1 0 dc {vn1}
Ln2 xs.n2 hn2 1
Vn2 hn2 0 dc {vn2}
Ln3 xs.n3 hn3 1
Vn3 hn3 0 dc {vn3}
Hx ix 0 Vfx 1
Hy iy 0 Vfy 1
Hs is 0 Vfs 1
Hq iq 0 Vfq 1
* gains in s/C (the currents read in A)
E1 nt m1 ix 0 {gx}
E2 m1 m2 iy 0 {gy}
E3 m2 m3 is 0 {gs}
E4 m3 0 iq 0 {gq}
Vdum nd 0 dc 0 ac 1
Rdum nd 0 1k

.include div_tspc_points.inc
.end
