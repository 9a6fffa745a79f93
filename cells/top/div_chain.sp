* div_chain: the divider chain, a level above its leaves (decks .include it; the configuration lists
* only the leaves): div_cml (/2, CML) -> div_buf (CML to CMOS) -> four div_tspc (/2 each) = /32 ->
* div_out (the divided edge's driver, ref_in's stages).
*
* Pins: ip in   oscillator tank tp/tn (common mode vdd)
*       en      active high, turns div_cml's tails and bias on (the CMOS stages need no enable)
*       rst     active high, synchronous release (see div_tspc): q of every TSPC is 1 in reset
*       fdiv    divided output (div_out after the fourth TSPC), to pfd.div and bbpd.div
*       vddc    supply of div_cml alone (brought out so a bench can read its current; tie to vdd)
*       vdd vss
.subckt div_chain ip in en rst fdiv vddc vdd vss
Xdcml ip in c2p c2n en vddc vss div_cml
Xdbuf c2p c2n d2 d2b vdd vss div_buf
Xt1 d2 rst d4 d4b vdd vss div_tspc
Xt2 d4 rst d8 d8b vdd vss div_tspc
Xt3 d8 rst d16 d16b vdd vss div_tspc
Xt4 d16 rst fdiv_raw fdivb vdd vss div_tspc
Xdo fdiv_raw fdiv vdd vss div_out
.ends div_chain
