* bbpd: bang-bang phase detector of wink-lock.
* A symmetric NAND-latch arbiter (mutual-exclusion element) decides which rising edge, ref or div,
* came first; kit flops retime its decision, two decisions per clk_dig (= ref/2) cycle.
*   bb0: decision at the first reference edge of the clk_dig cycle (the edge on which clk_dig rises)
*   bb1: decision at the second reference edge (the edge on which clk_dig falls)
*   1 = the reference edge came first (oscillator late: raise frequency).
* Timing: s, the reference delayed by two kit delay cells (0.6/0.8/1.2 ns fast/typ/slow), samples
* the decision after clk_dig (0.2-0.5 ns after ref) has switched the mux, after the latch has
* resolved, and while both inputs are still high. A kit mux steers it to bb0 while clk_dig is high,
* to bb1 while it is low. The logic samples both on the rising clk_dig edge: bb0 and bb1 then hold
* the decisions of the previous clk_dig cycle's two reference edges. bb0 changes 0.57/0.77/1.10 ns
* (fast/typ/slow) after that clk_dig edge (hold margin); bb1 has settled 3.4/3.2/2.9 ns before it
* (setup margin). Schematic figures from benches/bbpd_unit.sp.
* Symmetry: ref and div see the same input gate, the same two inverters on their buffered node, the
* same latch half and the same output inverter; the ref side's tap feeds the sample delay, the div
* side's tap an identical delay cell left unused. So the arbiter has no systematic offset.
* en low: both arbiter inputs held low (no switching), the retiming flops reset (bb0 = bb1 = 0).
.subckt bbpd ref div clk_dig en bb0 bb1 vdd vss
* ---- input stages: NAND with en, then the latch driver and a light tap; the same on both sides
XMnr1 rnn ref rx vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.48p as=0.68p pd=2.96u ps=5.36u  $ input at the output end of the stack: fast pull-down
XMnr2 rx en vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.48p as=0.68p pd=2.96u ps=5.36u   $ enable, static in operation
XMpr1 rnn ref vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.48p as=0.68p pd=2.96u ps=5.36u  $ 4 um of gate on the pin: about 5 fF, like pfd's flop pin plus wire
XMpr2 rnn en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.48p as=0.68p pd=2.96u ps=5.36u
XMnr3 ra rnn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ latch driver: steep edge at the latch input (time offset = mismatch / slope)
XMpr3 ra rnn vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
XMnr4 rt rnn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ tap to the sample delay
XMpr4 rt rnn vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XMnd1 dnn div dx vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.48p as=0.68p pd=2.96u ps=5.36u
XMnd2 dx en vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.48p as=0.68p pd=2.96u ps=5.36u
XMpd1 dnn div vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.48p as=0.68p pd=2.96u ps=5.36u
XMpd2 dnn en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.48p as=0.68p pd=2.96u ps=5.36u
XMnd3 da dnn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMpd3 da dnn vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
XMnd4 dt dnn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ dummy tap, matches the ref side's load
XMpd4 dt dnn vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* ---- arbiter: ga = NAND(ra, gb), gb = NAND(da, ga); the first rising input pulls its side low
* and holds the other side high. Input device next to the output, feedback device to ground, in
* both halves. 2 um NMOS: regeneration tau 22/36/51 ps (fast/typ/slow) with a small mismatch offset.
XMnl1 ga ra gax vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.48p as=0.68p pd=2.96u ps=5.36u
XMnl2 gax gb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.48p as=0.68p pd=2.96u ps=5.36u
XMpl1 ga ra vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ PMOS only restore the rest state
XMpl2 ga gb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMnl3 gb da gbx vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.48p as=0.68p pd=2.96u ps=5.36u
XMnl4 gbx ga vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.48p as=0.68p pd=2.96u ps=5.36u
XMpl3 gb da vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMpl4 gb ga vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* ---- output inverters, equal on both halves: a = 1 when ref won; b only balances the latch
XMno1 a ga vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMpo1 a ga vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XMno2 b gb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMpo2 b gb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* ---- sample clock: the ref tap delayed by two kit delay cells; the div tap drives the same first cell, unused
Xsd1 s0 rt vdd vss sg13g2_dlygate4sd3_1
Xsd2 s1 s0 vdd vss sg13g2_dlygate4sd3_1
Xsd3 s s1 vdd vss sg13g2_buf_1
Xdd1 dum dt vdd vss sg13g2_dlygate4sd3_1
* ---- retiming: bb0 takes a while clk_dig is high, bb1 while it is low; both held otherwise
Xm0 m0 bb0q a clk_dig vdd vss sg13g2_mux2_1
Xm1 m1 a bb1q clk_dig vdd vss sg13g2_mux2_1
Xf0 bb0q bb0n s m0 en vdd vss sg13g2_dfrbp_1
Xf1 bb1q bb1n s m1 en vdd vss sg13g2_dfrbp_1
* output buffers: the route into the logic block (about 100 um) and one flop's D pin
Xo0 bb0 bb0q vdd vss sg13g2_buf_1
Xo1 bb1 bb1q vdd vss sg13g2_buf_1
* estimated wire loads: equal on the two halves of the arbiter
Cw_ra ra vss 1f
Cw_da da vss 1f
Cw_ga ga vss 1f
Cw_gb gb vss 1f
Cw_a a vss 2f
Cw_b b vss 2f
Cw_s s vss 3f
Cw_bb0 bb0 vss 15f
Cw_bb1 bb1 vss 15f
.ends bbpd
