wink-lock loop bench, run S: the settling run (behavioural oscillator and dividers)
*
* The settling half of the specification's two-run form. The oscillator and the divider chain up
* to the third div_tspc are one phase accumulator; everything else is the loop's own: the fourth
* div_tspc and div_out (the divided edge as the detectors see it in the IP), ref_in, pfd, cp with
* its filter (rppd, cmim) and vref buffer, bbpd and bias on transistors, pll_ctrl through d_cosim,
* its codes (tail_trim too) through the kit buffers of cells/top/. The oscillator cell itself sits
* in the deck held off, so that its proportional varactor loads vp, its code drivers load the
* buffers and its mirror and temperature varactor load bias, as in the loop; osc_reg's run branch
* loads ibias_reg. benches/loop_tr.py fills the @NAMES@ from the open runs and from run C's state:
*
*   f(t) = f_c + a1 dk + a2 dk^2 + kvp (v(vp) - v(vref) - vp_c),  dk = fine(t) - fine_c
*     f_c   run C's open-loop frequency at its preset fine_c (the state it closed from)
*     a1 a2 the fine curve through the open runs' points (convex: the DAC onto a MOS varactor)
*     kvp   the small-signal Kvp of the open runs' pump pulses
*     fine(t) the buffered code bits, through the DAC's output pole (tau_dac, fitted)
*   x(t) = integral of (f - N fref) dt, oscillator cycles gained on N fref
*   ph = (t - t0) fref + x / N, the divided phase: the third divider stage's q (the accumulator's
*   output) rises where 2 ph crosses an integer; the fourth div_tspc and div_out, on transistors as
*   in the IP, make the divided edge from it, so the detectors see the IP's own edge. No 8 GHz
*   waveform sets the step.
*
* No tank here, so the 2.5 ps step of the oscillator decks (set for the LC's frequency) is not
* needed: a 10 ps maximum, with the detectors' edges cutting the step where they switch. A longer
* step strides over the accumulator's 30 ps edge (no breakpoint marks it) and moves e by several
* ps from edge to edge.

.include fit_header.inc
.include loop_kit.inc
.option xtrtol=7                                 $ d_cosim present (kit notes: set xtrtol)
.options method=trap

.param f_c=@F_C@ fnom=@F_NOM@ fine_c=@FINE_C@ a1=@A1@ a2=@A2@ kvp=@KVP@ vp_c=@VP_C@
.param fref=@FREF@ ndiv=@NDIV@ t0=@T0@ tau_dac=@TAU_DAC@
.param w_edge={30p*2*fref}                       $ the accumulator's edge: 30 ps of its 2 fref cycle

Vdd vdd 0 {vdd}

* ---- reference: ideal source at the IP's port, through 50 ohm ----------------------------------
.include refpwl_@RUN@.inc
Rsrc refsrc refin 50
Cw_refin refin 0 10f                             $ pad and route to ref_in
Xref refin ref clk_dig vdd 0 ref_in

* ---- bench controls standing in for the logic's sequencer: 50 ps edges ----------------------
Vbias_en bias_en 0 {vdd}                         $ bias on from the operating point, as in standby
Vosc_en osc_en 0 {vdd}                           $ detectors and pump on from the operating point
Vrstn rstn 0 pwl(0 0 2n 0 2.05n {vdd})
* the divider's reset, released so that fdiv rises at whole ph
Vdiv_rst div_rst 0 pwl(0 {vdd} @T_DIVREL@ {vdd} @T_DIVREL_R@ 0)
Vpl pl 0 pwl(0 0 2.5n 0 2.55n {vdd} 20n {vdd} 20.05n 0)
Vlen len 0 pwl(0 0 @T_CLOSE@ 0 @T_CLOSE_R@ {vdd})
Xbh  hold l_hold vdd 0 sg13g2_buf_1
Xbc  cp_en l_cp_en vdd 0 sg13g2_buf_1
Xbe  en osc_en vdd 0 sg13g2_buf_2
Xbb_en ben bias_en vdd 0 sg13g2_buf_1
Xbr  rst div_rst vdd 0 sg13g2_buf_1

* ---- the loop's blocks on transistors ---------------------------------------------------------
Xbias ben ibias_osc ibias_cp ibias_reg vref vtc fst vdd 0 bias
Xpen pfd_en en cp_en vdd 0 sg13g2_and2_1
Xpfd ref fdiv pfd_en up upb dn dnb vdd 0 pfd
Xcp  up upb dn dnb vp vref ibias_cp ben hold vdd 0 cp
Xbbpd ref fdiv clk_dig en bb0 bb1 vdd 0 bbpd

* ---- the oscillator cell, held off, as the load of vp, of the code buffers and of bias ---------
Xbf0 fine0 l_fine0 vdd 0 sg13g2_buf_1
Xbf1 fine1 l_fine1 vdd 0 sg13g2_buf_1
Xbf2 fine2 l_fine2 vdd 0 sg13g2_buf_1
Xbf3 fine3 l_fine3 vdd 0 sg13g2_buf_1
Xbf4 fine4 l_fine4 vdd 0 sg13g2_buf_1
Xbf5 fine5 l_fine5 vdd 0 sg13g2_buf_1
Xbf6 fine6 l_fine6 vdd 0 sg13g2_buf_1
Xbf7 fine7 l_fine7 vdd 0 sg13g2_buf_1
Xbf8 fine8 l_fine8 vdd 0 sg13g2_buf_1
Xbf9 fine9 l_fine9 vdd 0 sg13g2_buf_1
Xbb0 band0 l_band0 vdd 0 sg13g2_buf_1
Xbb1 band1 l_band1 vdd 0 sg13g2_buf_1
Xbb2 band2 l_band2 vdd 0 sg13g2_buf_1
Xbb3 band3 l_band3 vdd 0 sg13g2_buf_1
Xbp0 ptrim0 l_ptrim0 vdd 0 sg13g2_buf_1
Xbp1 ptrim1 l_ptrim1 vdd 0 sg13g2_buf_1
Xbp2 ptrim2 l_ptrim2 vdd 0 sg13g2_buf_1
Xbt0 tail0 l_tail0 vdd 0 sg13g2_buf_1
Xbt1 tail1 l_tail1 vdd 0 sg13g2_buf_1
Xbt2 tail2 l_tail2 vdd 0 sg13g2_buf_1
Xbt3 tail3 l_tail3 vdd 0 sg13g2_buf_1
Xosc tp tn 0 vp vref ibias_osc vtc band0 band1 band2 band3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 ptrim0 ptrim1 ptrim2
+ tail0 tail1 tail2 tail3 0 0 fst vdd 0 osc
Xcoil tp tn vdd coil
* ibias_reg into osc_reg's run branch (R_off, diode, foot switch): the regulator's standby load
XRreg ibias_reg rreg 0 rppd w=1u l=16.1u
XMreg rreg rreg nreg 0 sg13_lv_nmos w=1.6u l=0.26u ad=0.48p as=0.48p pd=3.8u ps=3.8u
XMregs nreg vdd 0 0 sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* ---- oscillator and dividers: one phase accumulator -----------------------------------------
* fine code off the preset, read from the buffered bits, through the DAC's output pole; held at 0
* until the logic's first outputs (its presets, at 0.1 ns) have come through the buffers
Bdk dk_raw 0 V = u(time - 1n) * ((v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4) + 32*v(fine5)
+ + 64*v(fine6) + 128*v(fine7) + 256*v(fine8) + 512*v(fine9)) / {vdd} - {fine_c})
Rdac dk_raw dk 1k
Cdac dk 0 {tau_dac/1k}
* x: oscillator cycles gained on N fref (1 V a cycle); nothing flows before time 0+
Bx 0 x I = 1p * u(time - 1f) * ({f_c} - {fnom} + {a1}*v(dk) + {a2}*v(dk)*v(dk)
+ + {kvp}*(v(vp) - v(vref) - {vp_c}))
Cx x 0 1p
Rx x 0 1e15                                      $ a DC path only (1000 s)
* divided phase in cycles of fref; the third stage's q rises at each integer of 2 ph, falls a
* quarter cycle later
Bph ph 0 V = (time - {t0})*{fref} + v(x)/{ndiv}
Bph2 ph2 0 V = 2*v(ph)
Bck d16 0 V = {vdd} * min(max(min((v(ph2) - floor(v(ph2) + 0.25))/{w_edge} + 0.5, 1), 0),
+ max(min((0.5 - v(ph2) + floor(v(ph2) + 0.25))/{w_edge} + 0.5, 1), 0))
* the fourth divider stage and the divided edge's driver, as in the core
Xt4 d16 rst fdiv_raw fdivb vdd 0 div_tspc
Xdo fdiv_raw fdiv vdd 0 div_out

* ---- the logic: pll_ctrl through d_cosim (benches/logic/pll_ctrl_cosim.v) --------------------
* fdiv is div_out's; with no tank here osc_pk is left out, so its two outputs are bench levels
* (swing ok, not high), which the preset strap's sequencer never reads
Vswhi swing_hi 0 0
Vswok swing_ok 0 {vdd}
Cw_fdiv fdiv 0 2f                                $ the logic's fdiv pin
Aain [swing_hi swing_ok fdiv len pl rstn bb1 bb0 clk_dig]
+    [d_swhi d_swok d_fdiv d_len d_pl d_rstn d_bb1 d_bb0 d_clk] a2d
.model a2d adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Actrl [d_swhi d_swok d_fdiv d_len d_pl d_rstn d_bb1 d_bb0 d_clk]
+ [d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+  d_band3 d_band2 d_band1 d_band0 d_ptrim2 d_ptrim1 d_ptrim0 d_hold d_cp_en d_fine_edge
+  d_gear1 d_gear0 d_tail3 d_tail2 d_tail1 d_tail0] pll_ctrl
* 100 ps: clock to output of the synthesised flops (kit dfrbp, about 0.1 ns at typical)
.model pll_ctrl d_cosim simulation="ivlng" delay=100p
+ sim_args=["@VVP@" "+band=@BAND@" "+ptrim=@PTRIM@" "+fine=@FINE@" "+tail=@TAIL@"
+           "+view:loop_@RUNL@_view.txt"]
Aaout [d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5 d_fine6 d_fine7 d_fine8 d_fine9
+      d_band0 d_band1 d_band2 d_band3 d_ptrim0 d_ptrim1 d_ptrim2 d_tail0 d_tail1 d_tail2 d_tail3
+      d_hold d_cp_en]
+     [l_fine0 l_fine1 l_fine2 l_fine3 l_fine4 l_fine5 l_fine6 l_fine7 l_fine8 l_fine9
+      l_band0 l_band1 l_band2 l_band3 l_ptrim0 l_ptrim1 l_ptrim2 l_tail0 l_tail1 l_tail2 l_tail3
+      l_hold l_cp_en] d2a
.model d2a dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)

.tran 10p @TSTOP@ 0 10p
.control
run
set wr_singlescale
set wr_vecnames
wrdata loop_@RUN@.dat v(ref) v(fdiv) v(vp)-v(vref) v(dk) v(l_cp_en) v(x)
quit
.endc
.end
