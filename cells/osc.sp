* osc: 8 GHz class-C LC core with its bank, fine DAC, varactors and tail (schematic)
.subckt osc tp tn vg vp vref ibias vtc band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4
+ fine5 fine6 fine7 fine8 fine9 ptrim0 ptrim1 ptrim2 tail_trim0 tail_trim1 tail_trim2 tail_trim3
+ start en fst vdd vss
* signs: band, fine, vp, vtc, tail_trim up -> f (or swing) up; ptrim 0 ~0.6x Kvp, 7 ~1.4x
* bank bit = 1 removes its capacitor; varactors sg13_lv_nmos, bulk at vss (svaricap stops > 50 C)
* en: the window of the tail line's short only; osc_reg holds vg, hence the gates, at vss in standby

*---- core ------------------------------------------------------------------------------------
* pair: 224u/0.2u (L = 1.5 Lmin). Class C is a sizing requirement: with a saturated tail and the
* tail cap the pair's mean current is the tail's, so its width against that current at the swing
* sets the conduction angle (wink-lock architecture, section 3). 224u keeps Vgs above Vth for
* 125-167 deg of the cycle (slow 125 C band 0 the worst). Its capacitance replaces the fixed
* tank capacitor. 2 um fingers keep the gate resistance low.
XM1 tp gp ntail vss sg13_lv_nmos w=224u l=0.2u ng=112 ad=42.6p as=44.8p pd=42.6u ps=58.2u
XM2 tn gn ntail vss sg13_lv_nmos w=224u l=0.2u ng=112 ad=42.6p as=44.8p pd=42.6u ps=58.2u
* C_B: 1.2 pF, ~4x the pair's gate load in conduction, so the gates see ~85 % of the drain swing
XCB1 tn gp cap_cmim w=28u l=28u
XCB2 tp gn cap_cmim w=28u l=28u
* R_B: 1.56 kohm (6 sq of rppd); tau_B ~2.3 ns with C_B and the gate
XRB1 vg gp vss rppd w=1u l=6u
XRB2 vg gn vss rppd w=1u l=6u
* start switches across R_B: a transmission gate in series with 1 kohm of rppd on each side,
* closed while the regulator's start level and hand-over act, so the gates follow vg with
* tau ~1 ns (DR-8). The series rppd keeps the path linear: a bare switch rectified the swing
* into the gates' bias.
XIST start_b start vdd vss sg13g2_inv_1
XMS1 vg start sp1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMS2 vg start sn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMSP1 vg start_b sp1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMSP2 vg start_b sn1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
* 1 kohm: 3.8 squares of rppd at 0.5 um
XRS1 sp1 gp vss rppd w=0.5u l=1.9u
XRS2 sn1 gn vss rppd w=0.5u l=1.9u
Cw_sp1 sp1 vss 0.5f
Cw_sn1 sn1 vss 0.5f

*---- tail: a filtered mirror of the PTAT ibias, legs switched at their drains by tail_trim ------
* diode: 30.8u/1u at ~100 uA; L = 1 um, as the legs: their flicker stays under the tank's (CR-3)
XMB ibias ibias vss vss sg13_lv_nmos w=30.8u l=1u ng=4 ad=5.85p as=8.15p pd=5.85u ps=23.5u
* filter: 300 kohm and the legs' ~7.5 pF of gate, pole ~70 kHz; more R turns the gates' leakage
* (~6 nA at fast 125 C) into a level that the short steps. The mirror's noise (the
* bias's PTAT devices and this diode), copied ~30x into a core whose f moves ~40 MHz per mA,
* would set the oscillator's phase noise unfiltered. The line stays biased through
* standby (bias runs; osc_reg holds the pair's gates at vss), so it need not settle at enable, and
* the legs switch at their drains: switching ~0.5 pF of gate onto it would dip it for a time
* constant of ~2.2 us.
XRFT ibias ntg vss rhigh w=0.5u l=110u
* line's short across XRFT: while fst, and from en for ~50 ns (the logic's 12-cycle wait). In
* standby the source node falls to 0 V and the legs sit in triode; at en they saturate and push
* charge onto the line (~30 mV), which the diode then takes in ~15 ns.
XSHN ibias sh ntg vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u  $ ~0.4 kohm: the PMOS is off cold
XSHP ibias sh_b ntg vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.2p as=2.4p pd=4.6u ps=9.2u  $ charges cancel the NMOS's
XIEN en_b en vdd vss sg13g2_inv_1
* window: R_w C_w ln 2 ~ 50 ns at typical; rppd (tc ~0.02 %/K) keeps it 41-62 ns over corners
XRW en rcw vss rppd w=0.5u l=134u
XCW rcw vss cap_cmim w=26u l=26u  $ ~1 pF
XMWD rcw en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ re-arm at en low
XIW rcw_b rcw vdd vss sg13g2_inv_1
XSHG sh_b en rcw_b fst vdd vss sg13g2_a21oi_1  $ sh = fst | (en & window)
XISH sh sh_b vdd vss sg13g2_inv_1
Cw_sh sh vss 1f
* base leg: 64 fingers of 7.7u/1u (16x the diode); a step (5 fingers) is then <= 8 % of the
* tail at every code (AR-7): 492u + 38.5u x code
XMT ntail ntg vss vss sg13_lv_nmos w=492u l=1u ng=64 ad=93.5p as=98.6p pd=93.5u ps=128u
* binary legs of 5, 10, 20, 40 fingers, each behind a drain switch on its code bit (gate at vdd:
* ~4 mV at the leg's current, wide for the least drop from the source node's headroom)
XMT0 nd0 ntg vss vss sg13_lv_nmos w=38.5u l=1u ng=5 ad=7.3p as=9.6p pd=7.3u ps=16.5u
XSW0T ntail tail_trim0 nd0 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=1.52u ps=6.12u
XMT1 nd1 ntg vss vss sg13_lv_nmos w=77u l=1u ng=10 ad=14.6p as=16.9p pd=14.6u ps=23.9u
XSW1T ntail tail_trim1 nd1 vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=3.04u ps=7.64u
XMT2 nd2 ntg vss vss sg13_lv_nmos w=154u l=1u ng=20 ad=29.3p as=31.6p pd=29.3u ps=38.5u
XSW2T ntail tail_trim2 nd2 vss sg13_lv_nmos w=32u l=0.13u ng=16 ad=6.08p as=6.68p pd=6.08u ps=10.7u
XMT3 nd3 ntg vss vss sg13_lv_nmos w=308u l=1u ng=40 ad=58.5p as=60.8p pd=58.5u ps=76.2u
XSW3T ntail tail_trim3 nd3 vss sg13_lv_nmos w=64u l=0.13u ng=32 ad=12.2p as=12.8p pd=12.2u ps=16.8u
Cw_ntg ntg vss 5f
* tail capacitor: 1.35 pF, ~7 ohm at 16 GHz, holds the source node through the current pulses
XCT ntail vss cap_cmim w=30u l=30u

*---- 4-bit cmim bank -------------------------------------------------------------------------
* Each bit: tp - cu - a - switch - b - cu - tn; one kit inverter drives the switch gate, and the
* a/b bias resistors hang on the band pin itself (a kit-buffered logic level that carries no AC).
* Bit = 1: switch off (gate low) and a/b pulled to vdd through R (junctions reverse-biased: least
* residual C), capacitor removed, f up.
* Unit cu = 15.7 fF (3.23 um square cmim): one band step ~ 11 fF per side, 50-88 MHz (tt, 27 C)
* over the 7.3-8.5 GHz span (f^3); sized for a fine range of ~2 steps (2.2 not yet reached).
* Unit switch 6.8u/0.13u: Ron ~ 80 ohm -> unit branch Q ~ 35 at 8 GHz; scaled with the bit weight.
* Bias R = 25 kohm / 2^k: same R*C (0.5 ns settle per band switch) and the same loss share per bit.
XIB0 nb0 band0 vdd vss sg13g2_inv_1
XCU0P tp a0 cap_cmim w=3.23u l=3.23u
XCU0N tn c0 cap_cmim w=3.23u l=3.23u
XSW0 a0 nb0 c0 vss sg13_lv_nmos w=6.8u l=0.13u ng=4 ad=1.29p as=1.8p pd=1.52u ps=5.52u
XRA0 band0 a0 vss rppd w=0.5u l=48u
XRC0 band0 c0 vss rppd w=0.5u l=48u

XIB1 nb1 band1 vdd vss sg13g2_inv_1
XCU1P tp a1 cap_cmim w=4.57u l=4.57u
XCU1N tn c1 cap_cmim w=4.57u l=4.57u
XSW1 a1 nb1 c1 vss sg13_lv_nmos w=13.6u l=0.13u ng=8 ad=2.58p as=3.09p pd=3.04u ps=7.04u
XRA1 band1 a1 vss rppd w=0.5u l=24u
XRC1 band1 c1 vss rppd w=0.5u l=24u

XIB2 nb2 band2 vdd vss sg13g2_inv_1
XCU2P tp a2 cap_cmim w=6.46u l=6.46u
XCU2N tn c2 cap_cmim w=6.46u l=6.46u
XSW2 a2 nb2 c2 vss sg13_lv_nmos w=27.2u l=0.13u ng=16 ad=5.17p as=5.68p pd=6.08u ps=10.1u
XRA2 band2 a2 vss rppd w=1u l=24u
XRC2 band2 c2 vss rppd w=1u l=24u

* bit 3 drives 54 um of switch gate (~80 fF): inv_2 keeps its edge under 0.2 ns
XIB3 nb3 band3 vdd vss sg13g2_inv_2
XCU3P tp a3 cap_cmim w=9.14u l=9.14u
XCU3N tn c3 cap_cmim w=9.14u l=9.14u
XSW3 a3 nb3 c3 vss sg13_lv_nmos w=54.4u l=0.13u ng=32 ad=10.3p as=10.8p pd=12.2u ps=16.2u
XRA3 band3 a3 vss rppd w=1u l=12u
XRC3 band3 c3 vss rppd w=1u l=12u

*---- 10-bit fine DAC: R-2R of rppd driven by kit inverters, onto the fine varactor ---------------
* Drivers are inv_16 (2 MOS instances each, for run time): their Ron (~40 ohm down, ~130 up) is
* < 0.6 % of 2R. vf = vdd (1023 - code)/1024.
* R = 12.5 kohm (24 um), 2R = 25 kohm: leg length 48.1 um, not 48, takes up the two extra contact
* heads of a 2R leg and the drivers' mean Ron (checked at DC, tt: every major carry 1.17-1.27 mV,
* 1 LSB = 1.17 mV, DNL < 0.1 LSB); the termination (no driver) is 48.0 um.
* Output impedance R = 12.5 kohm with Cf + varactor gates (~150 fF): pole ~ 85 MHz, settles a
* full-scale step to 0.1 % in ~13 ns. The sigma-delta's 1-LSB steps at 125 MHz move the phase by
* < 1 fs, so this pole is set by settling, not by smoothing.
XDF0 d0 fine0 vdd vss sg13g2_inv_16
XDF1 d1 fine1 vdd vss sg13g2_inv_16
XDF2 d2 fine2 vdd vss sg13g2_inv_16
XDF3 d3 fine3 vdd vss sg13g2_inv_16
XDF4 d4 fine4 vdd vss sg13g2_inv_16
XDF5 d5 fine5 vdd vss sg13g2_inv_16
XDF6 d6 fine6 vdd vss sg13g2_inv_16
XDF7 d7 fine7 vdd vss sg13g2_inv_16
XDF8 d8 fine8 vdd vss sg13g2_inv_16
XDF9 d9 fine9 vdd vss sg13g2_inv_16
* termination 2R to vss, legs 2R from each driver, ladder R between taps (tap 9 is the output)
XRT  vss r0 vss rppd w=0.5u l=48.0u
XL0  d0 r0 vss rppd w=0.5u l=48.1u
XS0  r0 r1 vss rppd w=0.5u l=24u
XL1  d1 r1 vss rppd w=0.5u l=48.1u
XS1  r1 r2 vss rppd w=0.5u l=24u
XL2  d2 r2 vss rppd w=0.5u l=48.1u
XS2  r2 r3 vss rppd w=0.5u l=24u
XL3  d3 r3 vss rppd w=0.5u l=48.1u
XS3  r3 r4 vss rppd w=0.5u l=24u
XL4  d4 r4 vss rppd w=0.5u l=48.1u
XS4  r4 r5 vss rppd w=0.5u l=24u
XL5  d5 r5 vss rppd w=0.5u l=48.1u
XS5  r5 r6 vss rppd w=0.5u l=24u
XL6  d6 r6 vss rppd w=0.5u l=48.1u
XS6  r6 r7 vss rppd w=0.5u l=24u
XL7  d7 r7 vss rppd w=0.5u l=48.1u
XS7  r7 r8 vss rppd w=0.5u l=24u
XL8  d8 r8 vss rppd w=0.5u l=48.1u
XS8  r8 vf vss rppd w=0.5u l=24u
XL9  d9 vf vss rppd w=0.5u l=48.1u
* smoothing cap on the DAC output: 60 fF (6.3 um square); also the vf node's return at 2f
XCF vf vss cap_cmim w=6.3u l=6.3u
* fine varactor, AC-coupled (the in-cell inverters complement the code, so the varactor gate is
* on the DAC output and its channel on the tank through Cc): Vgs = vf -> C up with vf, vf down
* with the code -> f up with the code. Channel node DC-held at vss by 10 kohm: its loss is ~1 % of
* the tank's, and it follows a change of swing (rectified by the channel's junctions) with
* tau ~2.5 ns. 19u/0.26u (~4.9 um2) behind Cc = 200 fF: ~37 fF of C swing per side, 120-170 MHz
* (tt, 27 C), ~2 band steps; most of it lies at codes 512-1023 (vf below ~0.6 V, near Vth).
XCC1 tp x1 cap_cmim w=11.5u l=11.5u
XCC2 tn x2 cap_cmim w=11.5u l=11.5u
XRX1 x1 vss vss rppd w=0.5u l=19.2u
XRX2 x2 vss vss rppd w=0.5u l=19.2u
XMF1 x1 vf x1 vss sg13_lv_nmos w=19u l=0.26u ng=10 ad=3.61p as=4.18p pd=3.8u ps=8.2u
XMF2 x2 vf x2 vss sg13_lv_nmos w=19u l=0.26u ng=10 ad=3.61p as=4.18p pd=3.8u ps=8.2u

*---- proportional varactor in ptrim segments -------------------------------------------------
* 1.0x = 23u/0.26u a side (~6 um2: ~53 fF/V a side -> 270 MHz/V around vp = 0.6 V; the tank
* swing flattens the MOS C-V to ~9 fF/V per um2).
* base 0.6x always on vp; segments 0.114x/0.229x/0.457x (binary, 0.8x over 7 steps) switched
* between vp (ptrim bit 1) and vref (bit 0, DR-7) by transmission gates, gated by the ptrim pin
* and one kit inverter (NMOS 1u + PMOS 2u: a few kohm anywhere in vref +- 0.15 V at every corner;
* the segments' Kvp follows a vp step with tau ~0.8 ns at ss, -40 C, a pole near 0.2 GHz: far
* above the loop, but a Kvp read 2 ns after the step reads 6 % short at ptrim 3, 1.14 V)
XMP1 vp tp vp vss sg13_lv_nmos w=14u l=0.26u ng=8 ad=2.66p as=3.19p pd=3.04u ps=7.14u
XMP2 vp tn vp vss sg13_lv_nmos w=14u l=0.26u ng=8 ad=2.66p as=3.19p pd=3.04u ps=7.14u

XIP0 np0 ptrim0 vdd vss sg13g2_inv_1
XMS0A s0 tp s0 vss sg13_lv_nmos w=2.6u l=0.26u ng=2 ad=0.494p as=0.884p pd=0.76u ps=3.96u
XMS0B s0 tn s0 vss sg13_lv_nmos w=2.6u l=0.26u ng=2 ad=0.494p as=0.884p pd=0.76u ps=3.96u
XT0N vp ptrim0 s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XT0P vp np0 s0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XR0N vref np0 s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XR0P vref ptrim0 s0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

XIP1 np1 ptrim1 vdd vss sg13g2_inv_1
XMS1A s1 tp s1 vss sg13_lv_nmos w=5.2u l=0.26u ng=4 ad=0.988p as=1.38p pd=1.52u ps=4.72u
XMS1B s1 tn s1 vss sg13_lv_nmos w=5.2u l=0.26u ng=4 ad=0.988p as=1.38p pd=1.52u ps=4.72u
XT1N vp ptrim1 s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XT1P vp np1 s1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XR1N vref np1 s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XR1P vref ptrim1 s1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

XIP2 np2 ptrim2 vdd vss sg13g2_inv_1
XMS2A s2 tp s2 vss sg13_lv_nmos w=10.4u l=0.26u ng=8 ad=1.98p as=2.37p pd=3.04u ps=6.24u
XMS2B s2 tn s2 vss sg13_lv_nmos w=10.4u l=0.26u ng=8 ad=1.98p as=2.37p pd=3.04u ps=6.24u
XT2N vp ptrim2 s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XT2P vp np2 s2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XR2N vref np2 s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XR2P vref ptrim2 s2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

*---- temperature varactor on vtc (PTAT, from bias) --------------------------------------------
* gate on the tank, channel on vtc: vtc rises with T -> Vgs and C fall -> f rises, against the
* tank's fall with T at fixed codes (coil loss, device capacitance; design review RR-3, AR-9).
* Separate from the fine varactor, so its pull does not depend on the fine code's local slope.
XMV1 vtc tp vtc vss sg13_lv_nmos w=24u l=0.26u ng=12 ad=4.56p as=5.16p pd=4.56u ps=6.96u
XMV2 vtc tn vtc vss sg13_lv_nmos w=24u l=0.26u ng=12 ad=4.56p as=5.16p pd=4.56u ps=6.96u

*---- estimated wire loads (to vss) -------------------------------------------------------------
* tank rails: ~150 um of wide top-metal bus a side between coil taps, bank, varactors and pair
Cw_tp tp vss 12f
Cw_tn tn vss 12f
* gate nets: ~20 um from C_B to the pair
Cw_gp gp vss 2f
Cw_gn gn vss 2f
* source node: ~40 um strap between pair, tail device and tail cap
Cw_ntail ntail vss 5f
* DAC output and vp/vref: ~100 um routes
Cw_vf vf vss 5f
Cw_vp vp vss 5f
Cw_vref vref vss 5f
Cw_vtc vtc vss 5f
.ends osc
