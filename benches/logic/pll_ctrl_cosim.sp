* pll_ctrl through d_cosim (Icarus): clock, decisions and controls from sources, codes on kit buffers
*
* Shows the co-simulation working on its own: clk_dig 125 MHz from a pulse source, bb and the
* control pins from PWL sources through adc_bridge, pll_ctrl's codes through dac_bridge into
* sg13g2_buf_1 cells (never a bare bridge onto an analog pin). Presets come as plusargs in
* sim_args: band 5, ptrim 3, tail_trim 11, fine 1021.0. The loop closes at 30 ns with bb = 11 (raise f) until
* 300 ns, so the integral climbs into its upper clamp (fine 1023, fine_edge), then bb = 00
* brings it down. fdiv runs at 250 MHz until 200 ns, then stops: the reference-loss detector
* (fdiv domain) needs fdiv, so it stays quiet; swing_ok high, swing_hi high from 100 ns; the
* logic's view of them is in cosim_view.txt. Needs build/logic/pll_ctrl_cosim.vvp
* (sh benches/logic/build.sh).
*
* Prints: band_code ptrim_code tail_code fine_preset hold_open cp_en_open fine_clamped
*         fine_min_clamped hold_closed cp_en_closed fine_after_down

.param tclk=8n                                     $ clk_dig = ref/2 = 125 MHz
.option xtrtol=7                                   $ d_cosim present: keep trtol at its usual 7

Vvdd vdd 0 {vdd}

* ---- stimuli (bench sources; 50 ps edges) --------------------------------------------------
* clk_dig rises at 4, 12, 20 ... ns; every control moves half a cycle away from those edges.
Vclk  clk  0 PULSE(0 {vdd} 4n 50p 50p {tclk/2-50p} {tclk})
Vrst  rstn 0 PWL(0 0 10n 0 10.05n {vdd})          $ reset from time 0, released at 10 ns
Vpl   pl   0 PWL(0 0 14n 0 14.05n {vdd} 22n {vdd} 22.05n 0)  $ preset_load over the edge at 20 ns
Ven   len  0 PWL(0 0 30n 0 30.05n {vdd})          $ loop closed at the edge at 36 ns
Vbb0  bb0  0 PWL(0 0 30n 0 30.05n {vdd} 302n {vdd} 302.05n 0)  $ raise f, then lower
Vbb1  bb1  0 PWL(0 0 30n 0 30.05n {vdd} 302n {vdd} 302.05n 0)
Vfdiv fdiv 0 PULSE(0 {vdd} 1n 50p 50p 1.95n 4n 50)   $ 250 MHz, 50 edges
Vswok swok 0 {vdd}
Vswhi swhi 0 PWL(0 0 100n 0 100.05n {vdd})

* ---- analog to digital: thresholds at mid-supply, 1 ps (the XSPICE default is 1 ns) ----------
Aain [swhi swok fdiv len pl rstn bb1 bb0 clk] [d_swhi d_swok d_fdiv d_len d_pl d_rstn d_bb1 d_bb0 d_clk] a2d
.model a2d adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* ---- pll_ctrl: one input vector, one output vector, MSB first (benches/logic/pll_ctrl_cosim.v)
Actrl [d_swhi d_swok d_fdiv d_len d_pl d_rstn d_bb1 d_bb0 d_clk]
+ [d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+  d_band3 d_band2 d_band1 d_band0 d_ptrim2 d_ptrim1 d_ptrim0 d_hold d_cp_en d_fine_edge
+  d_gear1 d_gear0 d_tail3 d_tail2 d_tail1 d_tail0] pll_ctrl
* delay 100 ps: clock to output of the synthesised flops (kit dfrbp about 0.1 ns at typical)
.model pll_ctrl d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/logic/pll_ctrl_cosim.vvp" "+band=5" "+ptrim=3" "+tail=11" "+fine=1021.0"
+           "+view:cosim_view.txt"]

* ---- digital to analog: logic-level edges of 30 ps into the kit buffers -------------------------
Aaout [d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5 d_fine6 d_fine7 d_fine8 d_fine9
+      d_band0 d_band1 d_band2 d_band3 d_ptrim0 d_ptrim1 d_ptrim2 d_tail0 d_tail1 d_tail2 d_tail3
+      d_hold d_cp_en]
+     [a_fine0 a_fine1 a_fine2 a_fine3 a_fine4 a_fine5 a_fine6 a_fine7 a_fine8 a_fine9
+      a_band0 a_band1 a_band2 a_band3 a_ptrim0 a_ptrim1 a_ptrim2 a_tail0 a_tail1 a_tail2 a_tail3
+      a_hold a_cp_en] d2a
.model d2a dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)

* ---- kit buffers onto the analog pins (buf_1: the oscillator's own code drivers follow) ------
Xbf0 fine0 a_fine0 vdd 0 sg13g2_buf_1
Xbf1 fine1 a_fine1 vdd 0 sg13g2_buf_1
Xbf2 fine2 a_fine2 vdd 0 sg13g2_buf_1
Xbf3 fine3 a_fine3 vdd 0 sg13g2_buf_1
Xbf4 fine4 a_fine4 vdd 0 sg13g2_buf_1
Xbf5 fine5 a_fine5 vdd 0 sg13g2_buf_1
Xbf6 fine6 a_fine6 vdd 0 sg13g2_buf_1
Xbf7 fine7 a_fine7 vdd 0 sg13g2_buf_1
Xbf8 fine8 a_fine8 vdd 0 sg13g2_buf_1
Xbf9 fine9 a_fine9 vdd 0 sg13g2_buf_1
Xbb0 band0 a_band0 vdd 0 sg13g2_buf_1
Xbb1 band1 a_band1 vdd 0 sg13g2_buf_1
Xbb2 band2 a_band2 vdd 0 sg13g2_buf_1
Xbb3 band3 a_band3 vdd 0 sg13g2_buf_1
Xbp0 ptrim0 a_ptrim0 vdd 0 sg13g2_buf_1
Xbp1 ptrim1 a_ptrim1 vdd 0 sg13g2_buf_1
Xbp2 ptrim2 a_ptrim2 vdd 0 sg13g2_buf_1
Xbt0 tail0 a_tail0 vdd 0 sg13g2_buf_1
Xbt1 tail1 a_tail1 vdd 0 sg13g2_buf_1
Xbt2 tail2 a_tail2 vdd 0 sg13g2_buf_1
Xbt3 tail3 a_tail3 vdd 0 sg13g2_buf_1
Xbh  hold a_hold vdd 0 sg13g2_buf_1
Xbc  cp_en a_cp_en vdd 0 sg13g2_buf_1
* Wire loads: about 20 um of route to the next stage each
Cw_f0 fine0 0 3f
Cw_f1 fine1 0 3f
Cw_f2 fine2 0 3f
Cw_f3 fine3 0 3f
Cw_f4 fine4 0 3f
Cw_f5 fine5 0 3f
Cw_f6 fine6 0 3f
Cw_f7 fine7 0 3f
Cw_f8 fine8 0 3f
Cw_f9 fine9 0 3f
Cw_b0 band0 0 3f
Cw_b1 band1 0 3f
Cw_b2 band2 0 3f
Cw_b3 band3 0 3f
Cw_p0 ptrim0 0 3f
Cw_p1 ptrim1 0 3f
Cw_p2 ptrim2 0 3f
Cw_t0 tail0 0 3f
Cw_t1 tail1 0 3f
Cw_t2 tail2 0 3f
Cw_t3 tail3 0 3f
Cw_h  hold 0 3f
Cw_c  cp_en 0 3f

* ---- the codes read back from the buffer outputs ------------------------------------------
Bfine fine_code 0 V = (v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4) + 32*v(fine5)
+ + 64*v(fine6) + 128*v(fine7) + 256*v(fine8) + 512*v(fine9)) / {vdd}
Bband band_code 0 V = (v(band0) + 2*v(band1) + 4*v(band2) + 8*v(band3)) / {vdd}
Bptrim ptrim_code 0 V = (v(ptrim0) + 2*v(ptrim1) + 4*v(ptrim2)) / {vdd}
Btail tail_code 0 V = (v(tail0) + 2*v(tail1) + 4*v(tail2) + 8*v(tail3)) / {vdd}

.tran 10p 400n 0 10p

.meas tran band_code   find v(band_code)  at=28n
.meas tran ptrim_code  find v(ptrim_code) at=28n
.meas tran tail_code   find v(tail_code)  at=28n
.meas tran fine_preset find v(fine_code)  at=28n
.meas tran hold_open   find v(hold)       at=28n
.meas tran cp_en_open  find v(cp_en)      at=28n
.meas tran hold_closed  find v(hold)      at=60n
.meas tran cp_en_closed find v(cp_en)     at=60n
.meas tran fine_clamped find v(fine_code) at=298n
.meas tran fine_min_clamped min v(fine_code) from=250n to=300n
.meas tran fine_after_down avg v(fine_code) from=380n to=400n

.end
