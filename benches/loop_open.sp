wink-lock loop bench: the oscillator side open (hold), at one set of codes
*
* The preset search of benches/loop_tr.py: the loop's own oscillator side (cells/top/winklock_vco.sp:
* code buffers, bias, osc_reg, osc, coil, div_cml) with the rest of the divider chain to div_out,
* ref_in on the run's reference, the pump in hold, and the PHY's load. The logic and the detectors
* are left out (the codes come from kit buffers on bench sources); a run is about twice as fast as
* the loop deck. The codes, tail_trim's held code among them, step from 0 at the operating point
* to this run's set at @T_CODE@ with 30 ps edges, as the logic's first outputs do in
* benches/loop_tr.sp, so a code step settles here as it does there. Enable, start kick, divider
* release and reference as in that deck.
* After the measured window the pump's hold falls and one up and one down pulse of @T_PULSE@ move vp
* by some tens of mV either way; vp's decay back to vref gives the small-signal Kvp. A run may pause
* to write what it has so far (the window, for the preset; the open-loop course, for run C's
* reference) and go on.

.include fit_header.inc
.include loop_kit.inc
.include @ROOT@/cells/top/winklock_vco.sp
.include open_codes_@RUN@.inc
.include refpwl_@RUN@.inc
.options method=trap

Vdd vdd 0 {vdd}
Vbias_en bias_en 0 {vdd}                         $ bias on from the operating point
Vosc_en osc_en 0 {vdd}                           $ on from the operating point: the regulator at its run level
Iks tn tp pulse(0 40m @T_KICK@ 2.5p 2.5p 7.5p 1)  $ the start kick, 0.4 pC: the tank near its swing
Vdiv_rst div_rst 0 pwl(0 {vdd} @T_DIVREL@ {vdd} @T_DIVREL_R@ 0)
Vhold l_hold 0 pwl(0 {vdd} @T_HOLD@ {vdd} @T_HOLD_R@ 0)
Vup l_up 0 pwl(0 0 @T_UP@ 0 @T_UP_R@ {vdd} @T_UP_F@ {vdd} @T_UP_F_R@ 0)
Vdn l_dn 0 pwl(0 0 @T_DN@ 0 @T_DN_R@ {vdd} @T_DN_F@ {vdd} @T_DN_F_R@ 0)
Xbb_en ben bias_en vdd 0 sg13g2_buf_1
Xbe en osc_en vdd 0 sg13g2_buf_2
Xbr rst div_rst vdd 0 sg13g2_buf_1
Xbh hold l_hold vdd 0 sg13g2_buf_1
* pump switch drives, complementary as the PFD's outputs
Xbu up l_up vdd 0 sg13g2_buf_2
Xiu upb l_up vdd 0 sg13g2_inv_2
Xbd dn l_dn vdd 0 sg13g2_buf_2
Xid dnb l_dn vdd 0 sg13g2_inv_2

Rsrc refsrc refin 50
Cw_refin refin 0 10f                             $ pad and route to ref_in
Xref refin ref clk_dig vdd 0 ref_in

Xvco l_fine0 l_fine1 l_fine2 l_fine3 l_fine4 l_fine5 l_fine6 l_fine7 l_fine8 l_fine9
+ l_band0 l_band1 l_band2 l_band3 l_ptrim0 l_ptrim1 l_ptrim2 l_tail0 l_tail1 l_tail2 l_tail3
+ ben en tp tn c2p c2n vp vref vg ibias_cp swing_hi swing_ok vdd 0 winklock_vco
Cw_swhi swing_hi 0 3f                            $ the logic's synchroniser pins
Cw_swok swing_ok 0 3f
Xdbuf c2p c2n d2 d2b vdd 0 div_buf
Xt1 d2 rst d4 d4b vdd 0 div_tspc
Xt2 d4 rst d8 d8b vdd 0 div_tspc
Xt3 d8 rst d16 d16b vdd 0 div_tspc
Xt4 d16 rst fdiv_raw fdivb vdd 0 div_tspc
Xdo fdiv_raw fdiv vdd 0 div_out
Cw_fdiv fdiv 0 8f                                $ the detectors' pins: pfd flop clock, bbpd's 4 um gate
Xcp up upb dn dnb vp vref ibias_cp ben hold vdd 0 cp
Cw_phy_p tp 0 20f                                $ the PHY's clock buffer, per side
Cw_phy_n tn 0 20f

.control
set wr_singlescale
set wr_vecnames
@PAUSE@
tran 2.5p @TSTOP@ 0 2.5p
@PART@
wrdata open_@RUN@.dat @VECS@
quit
.endc
.end
