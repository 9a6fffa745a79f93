wink-lock closed loop on transistors (bench `loop`, run C)
*
* Every analog block of the loop as transistors (cells/top/winklock_core.sp: bias, ref_in,
* osc_reg, osc with its coil, div_cml, div_buf, four div_tspc, pfd, cp, bbpd), the logic
* rtl/files.f co-simulated through d_cosim (Icarus), its codes reaching the analog through the
* core's kit buffers. benches/loop_tr.py fills the @NAMES@ of this deck (run C): the open runs'
* preset, open loop (hold) through the measured window; there the run pauses and writes its
* waveforms, and the bench sets the moved reference train (+30 ps of phase error at the first closed
* edge) and loop_en's rise from the divided edges this run has made, then the run goes on closed in
* top gear for the closed edges the bench asks for.
* One fixed maximum step of 2.5 ps (trap) as in every bench with the 8 GHz oscillator.

.include fit_header.inc
.include loop_kit.inc
.include @ROOT@/cells/top/winklock_core.sp
.option xtrtol=7                                 $ d_cosim present (kit notes: set xtrtol)
.options method=trap

Vdd vdd 0 {vdd}

* ---- reference: 238-250 MHz through 50 ohm with 50 ps edges --------------------------------------
* the edges before the pause (this run's PWL) and the moved train after it, one source at the port
.include refpwl_@RUN@.inc
Vrefmv refmv 0 pulse(0 {vdd} 1u 50p 50p @T_HIGH@ @T_REF@)   $ delay set at the pause
Bref refsrc 0 V = v(refpwl) + v(refmv)
Rsrc refsrc refin 50
Cw_refin refin 0 10f                             $ pad and route to ref_in

* ---- bench controls standing in for the logic's sequencer (not built yet): 50 ps edges -
Vbias_en bias_en 0 {vdd}                         $ bias on from the operating point, as in standby
Vosc_en osc_en 0 {vdd}                           $ on from the operating point: the regulator at its run level
Iks tn tp pulse(0 40m @T_KICK@ 2.5p 2.5p 7.5p 1)  $ the start kick, 0.4 pC: the tank near its swing
Vdiv_rst div_rst 0 pwl(0 {vdd} @T_DIVREL@ {vdd} @T_DIVREL_R@ 0)
Vrstn rstn 0 pwl(0 0 2n 0 2.05n {vdd})
Vpl pl 0 pwl(0 0 2.5n 0 2.55n {vdd} @T_PLOFF@ {vdd} @T_PLOFF_R@ 0)
Vlen len 0 pulse(0 {vdd} 1u 50p 50p 1 2)                $ loop_en: delay set at the pause

* ---- the analog core ---------------------------------------------------------------------------
Xcore refin bias_en osc_en div_rst
+ l_fine0 l_fine1 l_fine2 l_fine3 l_fine4 l_fine5 l_fine6 l_fine7 l_fine8 l_fine9
+ l_band0 l_band1 l_band2 l_band3 l_ptrim0 l_ptrim1 l_ptrim2 l_tail0 l_tail1 l_tail2 l_tail3
+ l_hold l_cp_en ref clk_dig fdiv bb0 bb1 swing_hi swing_ok tp tn vp vref vg vdd 0 winklock_core
Cw_phy_p tp 0 20f                                $ the PHY's clock buffer, per side
Cw_phy_n tn 0 20f
Cw_swhi swing_hi 0 3f                            $ the logic's synchroniser pins
Cw_swok swing_ok 0 3f
Cw_fdiv fdiv 0 2f                                $ the logic's fdiv pin

* ---- the logic: pll_ctrl through d_cosim (benches/logic/pll_ctrl_cosim.v) --------------------
* osc_pk's swing_hi and swing_ok and div_out's fdiv are the IP's own; the wrapper writes the
* logic's view of them to loop_@RUNL@_view.txt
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

* ---- measurement only: the fine code as a number (not part of the loop) ---------------------
Bfine fine_code 0 V = (v(l_fine0) + 2*v(l_fine1) + 4*v(l_fine2) + 8*v(l_fine3) + 16*v(l_fine4)
+ + 32*v(l_fine5) + 64*v(l_fine6) + 128*v(l_fine7) + 256*v(l_fine8) + 512*v(l_fine9)) / {vdd}

.control
set wr_singlescale
set wr_vecnames
stop when time > @T_PAUSE@
tran 2.5p @TSTOP@ 0 2.5p
wrdata loop_@RUN@_part.dat @VECS@
shell echo done > loop_@RUN@_part.ok
* the bench writes the moved train's delay, loop_en's and the run's end, then the go flag
shell sh wait_go.sh loop_@RUNL@_go.ok
set td_ref = `cat loop_@RUNL@_td_ref.txt`
set td_len = `cat loop_@RUNL@_td_len.txt`
set t_end = `cat loop_@RUNL@_t_end.txt`
alter @vrefmv[pulse] = [ 0 @VDD@ $td_ref 50p 50p @T_HIGH@ @T_REF@ ]
alter @vlen[pulse] = [ 0 @VDD@ $td_len 50p 50p 1 2 ]
* a pause condition stays armed until deleted
delete all
stop when time > $t_end
resume
wrdata loop_@RUN@.dat @VECS@
quit
.endc
.end
