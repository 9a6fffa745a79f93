wink-lock loop bench: the oscillator side open (hold), at one set of codes
*
* The preset search of benches/loop_tr.py: the loop's own oscillator side (cells/top/winklock_vco.sp:
* code buffers, bias, osc_reg, osc, coil, div_cml) with div_buf on div_cml, the pump in hold
* holding vp at its buffered vref (up and dn off, as the pfd leaves them with the loop open), and the
* PHY's load. The detectors, the TSPC stages and the logic are left out: they do not touch the tank,
* and without them a run is about 2.5 times as fast as the loop deck. The codes step from 0 at the
* operating point to this run's set at @T_CODE@ with 30 ps edges, as the logic's first outputs do in
* benches/loop_tr.sp, so a code step settles here as it does there. Enable and step as in that deck.

.include fit_header.inc
.include loop_kit.inc
.include @ROOT@/cells/top/winklock_vco.sp
.include open_codes_@RUN@.inc
.options method=trap

Vdd vdd 0 {vdd}
Vbias_en bias_en 0 {vdd}                         $ bias on from the operating point
Vosc_en osc_en 0 pwl(0 0 @T_EN@ 0 @T_EN_R@ {vdd})
Xbb_en ben bias_en vdd 0 sg13g2_buf_1
Xbe en osc_en vdd 0 sg13g2_buf_2
Xbh hold vdd vdd 0 sg13g2_buf_1                  $ the logic's hold, high with the loop open
Xvco l_fine0 l_fine1 l_fine2 l_fine3 l_fine4 l_fine5 l_fine6 l_fine7 l_fine8 l_fine9
+ l_band0 l_band1 l_band2 l_band3 l_ptrim0 l_ptrim1 l_ptrim2 ben en tp tn c2p c2n vp vref vg
+ ibias_cp vdd 0 winklock_vco
Xdbuf c2p c2n d2 d2b vdd 0 div_buf
Xcp 0 vdd 0 vdd vp vref ibias_cp ben hold vdd 0 cp
Cw_phy_p tp 0 20f                                $ the PHY's clock buffer, per side
Cw_phy_n tn 0 20f

.tran 2.5p @TSTOP@ 0 2.5p
.control
run
set wr_singlescale
wrdata open_@RUN@.dat v(tp)-v(tn)
quit
.endc
.end
