* ref_in: reference receiver, ref and clk_dig = ref/2
.subckt ref_in refin ref clk_dig vdd vss
* four stages tapered ~2x: one inverter cannot sharpen a 50 ps edge
XMn1 n1 refin vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 ad=0.84p as=1.19p pd=4.46u ps=8.36u  $ ~10 fF on the pad
XMp1 n1 refin vdd vdd sg13_lv_pmos w=5.25u l=0.13u ng=2 ad=1.26p as=1.785p pd=6.21u ps=11.86u  $ p/n 1.5: mid-rail trip
XMn2 n2 n1 vss vss sg13_lv_nmos w=7u l=0.13u ng=4 ad=1.68p as=2.03p pd=8.92u ps=12.82u  $ fan-out 2
XMp2 n2 n1 vdd vdd sg13_lv_pmos w=10.5u l=0.13u ng=4 ad=2.52p as=3.045p pd=12.42u ps=18.07u  $ also the flop's clock
XMn3 n3 n2 vss vss sg13_lv_nmos w=14u l=0.13u ng=8 ad=3.36p as=3.71p pd=17.84u ps=21.74u  $ fan-out 2
XMp3 n3 n2 vdd vdd sg13_lv_pmos w=21u l=0.13u ng=8 ad=5.04p as=5.565p pd=24.84u ps=30.49u  $ fast edge into stage 4
XMn4 ref n3 vss vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=5.76p as=6.16p pd=29.76u ps=34.16u  $ fan-out 1.7, ref driver
XMp4 ref n3 vdd vdd sg13_lv_pmos w=36u l=0.13u ng=12 ad=8.64p as=9.24p pd=41.76u ps=48.16u  $ 23 fF load plus drain
* ref/2 divider
Xck ckd n2 vdd vss sg13g2_buf_1  $ flop kickback off ref
Xtie rsth vdd vss sg13g2_tiehi  $ reset held high
Xdiv q qn ckd qn rsth vdd vss sg13g2_dfrbp_1  $ toggles: Q_N to D
Xbuf clk_dig q vdd vss sg13g2_buf_4  $ ~10 clock pins, route
* estimated wire loads
Cw_refin refin vss 10f  $ pad route, ~60 um
Cw_n1 n1 vss 1f
Cw_n2 n2 vss 1f
Cw_n3 n3 vss 2f
Cw_ref ref vss 15f  $ to detectors, ~100 um
Cw_ckd ckd vss 2f
Cw_q q vss 1f
Cw_clk clk_dig vss 20f  $ to bbpd and logic
.ends ref_in
