* ref_in: reference receiver of wink-lock.
* refin: 238-250 MHz CMOS clock from the pad (50 ohm source, 50 ps 10-90 % edges).
* ref: in phase with refin, edges <= 20 ps (20-80 %) at typical; drives pfd.ref (one kit flop clock
*      pin, 3 fF) and bbpd.ref (its input NAND, 5 fF) over about 100 um of wire (15 fF).
* clk_dig: ref/2 from a kit reset flop toggling on its inverted output, so it rises on every second
*      rising refin edge; buffered for about 10 kit flop clock pins of the logic, the bbpd's two mux
*      selects and the route to them.
* Four inverters tapered by about 2 per stage: a 50 ps input edge is sharpened stage by stage (a
* single large inverter after a 50 ps edge gives 40 ps at best). The divider takes its clock from
* the second stage through a kit buffer, so its pin and the flop's kickback stay off the ref edge.
.subckt ref_in refin ref clk_dig vdd vss
* stage 1: 9 um of gate on the pad net (about 10 fF, 0.5 ps with 50 ohm); p/n 1.5 for a mid-rail threshold
XMn1 n1 refin vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 ad=0.84p as=1.19p pd=4.46u ps=8.36u
XMp1 n1 refin vdd vdd sg13_lv_pmos w=5.25u l=0.13u ng=2 ad=1.26p as=1.785p pd=6.21u ps=11.86u
* stage 2: fan-out 2; also drives the divider's clock buffer
XMn2 n2 n1 vss vss sg13_lv_nmos w=7u l=0.13u ng=4 ad=1.68p as=2.03p pd=8.92u ps=12.82u
XMp2 n2 n1 vdd vdd sg13_lv_pmos w=10.5u l=0.13u ng=4 ad=2.52p as=3.045p pd=12.42u ps=18.07u
* stage 3: fan-out 2, so the last stage sees a fast input edge
XMn3 n3 n2 vss vss sg13_lv_nmos w=14u l=0.13u ng=8 ad=3.36p as=3.71p pd=17.84u ps=21.74u
XMp3 n3 n2 vdd vdd sg13_lv_pmos w=21u l=0.13u ng=8 ad=5.04p as=5.565p pd=24.84u ps=30.49u
* stage 4, ref driver: fan-out 1.7 from stage 3; 23 fF of external load plus its own 30 fF of drain
XMn4 ref n3 vss vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=5.76p as=6.16p pd=29.76u ps=34.16u
XMp4 ref n3 vdd vdd sg13_lv_pmos w=36u l=0.13u ng=12 ad=8.64p as=9.24p pd=41.76u ps=48.16u
* ref/2: the buffered clock (in phase with refin) toggles a kit flop whose Q_N feeds its D;
* its reset pin is tied high through a kit tie cell
Xck ckd n2 vdd vss sg13g2_buf_1
Xtie rsth vdd vss sg13g2_tiehi
Xdiv q qn ckd qn rsth vdd vss sg13g2_dfrbp_1
* clk_dig driver: buf_4 for about 10 flop clock pins (30 fF), two mux selects and 20 fF of route
Xbuf clk_dig q vdd vss sg13g2_buf_4
* estimated wire loads
Cw_refin refin vss 10f  $ pad to receiver, about 60 um
Cw_n1 n1 vss 1f
Cw_n2 n2 vss 1f
Cw_n3 n3 vss 2f
Cw_ref ref vss 15f      $ to pfd and bbpd, about 100 um
Cw_ckd ckd vss 2f
Cw_q q vss 1f
Cw_clk clk_dig vss 20f  $ to the bbpd and the edge of the logic block
.ends ref_in
