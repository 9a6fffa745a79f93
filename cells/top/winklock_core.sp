* wink-lock analog core: every analog block of the loop, as transistors, joined as in the
* architecture's loop diagram. A level above the leaves: decks .include it, the configuration lists
* only the leaves. Logic-level inputs from pll_ctrl enter through kit buffers here (never a bare
* bridge into an analog pin); the coil is the pi model outside the drawn oscillator.
*
* Pins: refin           reference input (a bench drives it through 50 ohm)
*       bias_en         enables bias; it stays on through standby (its start takes about 150 ns,
*                       longer than the 40 ns start-up row allows), off only in power-down
*       osc_en          enables the regulator, oscillator, dividers and detectors
*       div_rst         divider reset, active high (released on a reference edge by the deck)
*       l_fine0..9 l_band0..3 l_ptrim0..2 l_tail0..3 l_hold l_cp_en   logic levels from pll_ctrl
*       ref clk_dig fdiv bb0 bb1   detector-side nodes, brought out for the logic and the deck
*       swing_hi swing_ok          osc_pk's outputs, to the logic
*       tp tn vp vref vg           analog nodes brought out for measurement
.include winklock_vco.sp
.subckt winklock_core refin bias_en osc_en div_rst
+ l_fine0 l_fine1 l_fine2 l_fine3 l_fine4 l_fine5 l_fine6 l_fine7 l_fine8 l_fine9
+ l_band0 l_band1 l_band2 l_band3 l_ptrim0 l_ptrim1 l_ptrim2 l_tail0 l_tail1 l_tail2 l_tail3
+ l_hold l_cp_en
+ ref clk_dig fdiv bb0 bb1 swing_hi swing_ok tp tn vp vref vg vdd vss

* ---- logic to analog: kit buffers (the codes' own are in winklock_vco) ----
Xbh  hold l_hold vdd vss sg13g2_buf_1
Xbc  cp_en l_cp_en vdd vss sg13g2_buf_1
Xbe  en osc_en vdd vss sg13g2_buf_2
Xbr  rst div_rst vdd vss sg13g2_buf_1
Xbb_en ben bias_en vdd vss sg13g2_buf_1

* ---- codes, bias, regulator, oscillator with its coil, div_cml (cells/top/winklock_vco.sp); the
* PHY's clock-buffer load is the deck's ----
Xvco l_fine0 l_fine1 l_fine2 l_fine3 l_fine4 l_fine5 l_fine6 l_fine7 l_fine8 l_fine9
+ l_band0 l_band1 l_band2 l_band3 l_ptrim0 l_ptrim1 l_ptrim2 l_tail0 l_tail1 l_tail2 l_tail3
+ ben en tp tn c2p c2n vp vref vg ibias_cp swing_hi swing_ok vdd vss winklock_vco
Xref  refin ref clk_dig vdd vss ref_in

* ---- divider chain after div_cml: CML-to-CMOS, four TSPC /2, div_out ----
Xdbuf c2p c2n d2 d2b vdd vss div_buf
Xt1 d2 rst d4 d4b vdd vss div_tspc
Xt2 d4 rst d8 d8b vdd vss div_tspc
Xt3 d8 rst d16 d16b vdd vss div_tspc
Xt4 d16 rst fdiv_raw fdivb vdd vss div_tspc
* the divided edge's driver: ref_in's stages, so both detector inputs match
Xdo fdiv_raw fdiv vdd vss div_out

* ---- detectors and pump ----
* The logic's cp_en gates the PFD (no pump pulses while the loop is open); the pump itself stays
* powered with bias (its replica trim takes about 300 ns from off, longer than the wake wait), so
* that hold ties vp to its buffered vref in the open loop.
Xpen pfd_en en cp_en vdd vss sg13g2_and2_1
Xpfd ref fdiv pfd_en up upb dn dnb vdd vss pfd
Xcp  up upb dn dnb vp vref ibias_cp ben hold vdd vss cp
Xbbpd ref fdiv clk_dig en bb0 bb1 vdd vss bbpd
.ends winklock_core
