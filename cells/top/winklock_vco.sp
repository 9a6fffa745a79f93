* winklock_vco: the oscillator side of the loop, a level above its leaves (decks .include it; the
* configuration lists only the leaves). Logic-level codes enter through kit buffers; the coil is the
* pi model outside the drawn oscillator; div_cml is the tank's divider load.
*
* Pins: l_fine0..9 l_band0..3 l_ptrim0..2 l_tail0..3   logic levels of the codes
*       ben             bias enable, kit-buffered (on through standby)
*       en              oscillator enable, kit-buffered
*       tp tn           tank
*       c2p c2n         div_cml's outputs (to div_buf)
*       vp vref vg      proportional node, reference, gate bias
*       ibias_cp        the pump's bias current
*       swing_hi swing_ok   osc_pk's outputs (kit buffers), to the logic
.subckt winklock_vco l_fine0 l_fine1 l_fine2 l_fine3 l_fine4 l_fine5 l_fine6 l_fine7 l_fine8
+ l_fine9 l_band0 l_band1 l_band2 l_band3 l_ptrim0 l_ptrim1 l_ptrim2 l_tail0 l_tail1 l_tail2
+ l_tail3 ben en tp tn c2p c2n vp vref vg ibias_cp swing_hi swing_ok vdd vss

* ---- codes: one kit buffer a bit (buf_1 drives the osc's own code drivers) ----
Xbf0 fine0 l_fine0 vdd vss sg13g2_buf_1
Xbf1 fine1 l_fine1 vdd vss sg13g2_buf_1
Xbf2 fine2 l_fine2 vdd vss sg13g2_buf_1
Xbf3 fine3 l_fine3 vdd vss sg13g2_buf_1
Xbf4 fine4 l_fine4 vdd vss sg13g2_buf_1
Xbf5 fine5 l_fine5 vdd vss sg13g2_buf_1
Xbf6 fine6 l_fine6 vdd vss sg13g2_buf_1
Xbf7 fine7 l_fine7 vdd vss sg13g2_buf_1
Xbf8 fine8 l_fine8 vdd vss sg13g2_buf_1
Xbf9 fine9 l_fine9 vdd vss sg13g2_buf_1
Xbb0 band0 l_band0 vdd vss sg13g2_buf_1
Xbb1 band1 l_band1 vdd vss sg13g2_buf_1
Xbb2 band2 l_band2 vdd vss sg13g2_buf_1
Xbb3 band3 l_band3 vdd vss sg13g2_buf_1
Xbp0 ptrim0 l_ptrim0 vdd vss sg13g2_buf_1
Xbp1 ptrim1 l_ptrim1 vdd vss sg13g2_buf_1
Xbp2 ptrim2 l_ptrim2 vdd vss sg13g2_buf_1
Xbt0 tail0 l_tail0 vdd vss sg13g2_buf_1
Xbt1 tail1 l_tail1 vdd vss sg13g2_buf_1
Xbt2 tail2 l_tail2 vdd vss sg13g2_buf_1
Xbt3 tail3 l_tail3 vdd vss sg13g2_buf_1

* ---- bias, regulator, oscillator, coil (centre tap at vdd), first divider ----
Xbias ben ibias_osc ibias_cp ibias_reg vref vtc fst vdd vss bias
Xreg  en vg start ibias_reg fst vdd vss osc_reg
Xpk   tp tn en swing_hi swing_ok vdd vss osc_pk
Xosc tp tn vg vp vref ibias_osc vtc band0 band1 band2 band3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 ptrim0 ptrim1 ptrim2
+ tail0 tail1 tail2 tail3 start en fst vdd vss osc
Xcoil tp tn vdd coil
Xdcml tp tn c2p c2n en vdd vss div_cml
.ends winklock_vco
