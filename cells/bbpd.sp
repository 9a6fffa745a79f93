* bbpd: bang-bang phase detector, two decisions a clk_dig cycle
.subckt bbpd ref div clk_dig en bb0 bb1 vdd vss
* bb0, bb1: 1 = ref edge first, at the ref edge where clk_dig rises, falls
* ---- inputs: en NAND, latch driver, tap; both sides equal ----
XMnr1 rnn ref rx vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.48p as=0.68p pd=2.96u ps=5.36u  $ input at the output end
XMnr2 rx en vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.48p as=0.68p pd=2.96u ps=5.36u  $ enable, static
XMpr1 rnn ref vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.48p as=0.68p pd=2.96u ps=5.36u  $ ~5 fF, like pfd's pin
XMpr2 rnn en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.48p as=0.68p pd=2.96u ps=5.36u  $ enable pull-up
XMnr3 ra rnn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ steep edge: offset = mismatch/slope
XMpr3 ra rnn vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u  $ p/n 1.5
XMnr4 rt rnn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ light tap: sample delay
XMpr4 rt rnn vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  $ p/n 1.5
XMnd1 dnn div dx vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.48p as=0.68p pd=2.96u ps=5.36u  $ as XMnr1
XMnd2 dx en vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.48p as=0.68p pd=2.96u ps=5.36u  $ as XMnr2
XMpd1 dnn div vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.48p as=0.68p pd=2.96u ps=5.36u  $ as XMpr1
XMpd2 dnn en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.48p as=0.68p pd=2.96u ps=5.36u  $ as XMpr2
XMnd3 da dnn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ as XMnr3
XMpd3 da dnn vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u  $ as XMpr3
XMnd4 dt dnn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ dummy tap, as XMnr4
XMpd4 dt dnn vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  $ as XMpr4
* ---- arbiter: ga = NAND(ra, gb), gb = NAND(da, ga); input device at the output ----
XMnl1 ga ra gax vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.48p as=0.68p pd=2.96u ps=5.36u  $ 2 um: fast, small offset
XMnl2 gax gb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.48p as=0.68p pd=2.96u ps=5.36u  $ feedback device at ground
XMpl1 ga ra vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ restore only
XMpl2 ga gb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ restore only
XMnl3 gb da gbx vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.48p as=0.68p pd=2.96u ps=5.36u  $ as XMnl1
XMnl4 gbx ga vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.48p as=0.68p pd=2.96u ps=5.36u  $ as XMnl2
XMpl3 gb da vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ restore only
XMpl4 gb ga vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ restore only
* ---- output inverters, equal on both halves ----
XMno1 a ga vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ a: ref won
XMpo1 a ga vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  $ p/n 1.5
XMno2 b gb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ b: balance only
XMpo2 b gb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  $ p/n 1.5
* ---- sample clock s ----
* s samples after clk_dig has switched the mux and the latch has resolved, while both inputs
* are still high.
Xsd1 s0 rt vdd vss sg13g2_dlygate4sd3_1  $ first delay cell
Xsd2 s1 s0 vdd vss sg13g2_dlygate4sd3_1  $ second delay cell
Xsd3 s s1 vdd vss sg13g2_buf_1  $ clock buffer
Xdd1 dum dt vdd vss sg13g2_dlygate4sd3_1  $ unused: matches rt's load
* ---- retiming flops ----
Xm0 m0 bb0q a clk_dig vdd vss sg13g2_mux2_1  $ bb0 while clk_dig high
Xm1 m1 a bb1q clk_dig vdd vss sg13g2_mux2_1  $ bb1 while clk_dig low
Xf0 bb0q bb0n s m0 en vdd vss sg13g2_dfrbp_1  $ reset by en
Xf1 bb1q bb1n s m1 en vdd vss sg13g2_dfrbp_1  $ reset by en
* output buffers
Xo0 bb0 bb0q vdd vss sg13g2_buf_1  $ 100 um route
Xo1 bb1 bb1q vdd vss sg13g2_buf_1  $ 100 um route
* estimated wire loads, equal halves
Cw_ra ra vss 1f
Cw_da da vss 1f
Cw_ga ga vss 1f
Cw_gb gb vss 1f
Cw_a a vss 2f
Cw_b b vss 2f
Cw_s s vss 3f
Cw_bb0 bb0 vss 15f  $ route to logic
Cw_bb1 bb1 vss 15f  $ route to logic
.ends bbpd
