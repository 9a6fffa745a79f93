* div_tspc: TSPC divide-by-2 (Yuan-Svensson flop, D = s), synchronous-release reset
.subckt div_tspc ck rst q qb vdd vss
* rst high: q = 1, qb = 0, held statically; the first ck rise after release toggles q

XMin rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ reset inverter, minimum
XMip rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ p/n 2

* stage 1, p-latch: three PMOS in series charge x in the ~119 ps low phase of 4.2 GHz at
* slow-hot, so each is 3 um; the NMOS pull-down is unclocked and needs only 1 um.
XMr1 n0 rst vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=0.68u ps=4.36u
XM1 n1 s n0 vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=0.68u ps=4.36u
XM2 x ck n1 vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=0.68u ps=4.36u
XM3 x s vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* reset: x low (its pull-up is cut by XMr1, so no fight), minimum size.
XMrx x rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* stage 2, precharged
XM4 y ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=0.68u ps=3.36u  $ 2 um precharge
XM5 y x n2 vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=0.68u ps=3.36u  $ 2 um stack: ~20 ps
XM6 n2 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=0.68u ps=3.36u  $ 2 um stack: ~20 ps
XMry y rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ reset: holds y while ck rests high

* stage 3, n-latch
XM7 s y vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=0.68u ps=4.36u  $ 3 um: drives s
XM8 s ck n3 vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=0.68u ps=3.36u  $ 2 um stack
XM9 n3 y vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=0.68u ps=3.36u  $ 2 um stack
XMrs s rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ reset: s low, XM7 off

* output inverters
XMqn q s vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=0.68u ps=3.36u  $ next ck, ~14 fF
XMqp q s vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u  $ p/n 2
XMbn qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum: light load
XMbp qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ p/n 2

* wires, estimated
Cw_x x vss 0.5f  $ ~5 um
Cw_y y vss 0.5f  $ ~5 um
Cw_s s vss 0.5f  $ ~5 um
Cw_q q vss 2f  $ ~20 um to next stage
.ends div_tspc
