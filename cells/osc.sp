* osc: 8 GHz class-C LC oscillator core of wink-lock (schematic, first cut).
*
* NMOS cross-coupled pair with AC-coupled gates biased from vg through R_B (class C: run level
* 0.58-0.96 V by the amplitude code, held from enable on; between current peaks the pair's Vgs is
* below threshold), a start
* switch (transmission gate + 2 kohm) across each R_B (gate tau ~1.3 ns while start is high, DR-8),
* mirrored PTAT tail source with tail capacitor and a start leg that adds ~4 mA while start is high,
* 4-bit binary cmim bank, 10-bit R-2R fine DAC onto an AC-coupled MOS varactor, and a
* proportional MOS varactor in ptrim-selected segments (trimmed-out segments parked at vref, DR-7).
* The coil (models/coil.sp) is outside: its ends are tp/tn, its centre tap goes to vdd, so tp/tn
* sit at about vdd.
*
* Signs (wink-lock blocks, "Conventions"): band up -> f up (bank bit = 1 removes its capacitor); fine up -> f up;
* vp up -> f up; ptrim 0 -> about 0.6x Kvp, 7 -> about 1.4x.
* Varactors are sg13_lv_nmos, bulk at vss (SG13G2's svaricap stops above 50 C). Proportional:
* gate on the tank, channel on vp; vp up -> Vgs down -> C down -> f up. Fine: see its section.
*
* Ports in the order of wink-lock blocks, "Ports".
.subckt osc tp tn vg vp vref ibias band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4
+ fine5 fine6 fine7 fine8 fine9 ptrim0 ptrim1 ptrim2 start en vdd vss

*---- core ------------------------------------------------------------------------------------
* pair: 64u/0.2u (L = 1.5 Lmin for flicker and Vth spread). Wide, so that the current peaks
* (~3x the mean) flow at a low overdrive (source node 0.2-0.5 V below a 0.6-0.95 V run level: Vgs
* 0.1-0.6 V below Vth between peaks, osc bench). A 32u pair needed vg ~0.85 V, where the triode limit A <= (vdd - vg + Vth)/2
* capped the swing and the core died at ss/125 C. 2 um fingers keep the gate resistance low.
XM1 tp gp ntail vss sg13_lv_nmos w=64u l=0.2u ng=32 ad=12.2p as=12.8p pd=12.2u ps=16.8u
XM2 tn gn ntail vss sg13_lv_nmos w=64u l=0.2u ng=32 ad=12.2p as=12.8p pd=12.2u ps=16.8u
* C_B gate coupling caps from the opposite drains: 800 fF, ~4x the pair's gate load, so the gates
* see ~80 % of the drain swing
XCB1 tn gp cap_cmim w=23u l=23u
XCB2 tp gn cap_cmim w=23u l=23u
* R_B gate bias from vg: 2.5 kohm (9.6 sq rppd); loads each tank side by ~6 %. tau_B = R_B C_B
* ~2.5 ns: the gates' bias recovers from a bank switch, a vp step or the start within ~2 ns
* (5 kohm: ~5 ns, which set the osc bench's windows and the frequency's drift after start)
XRB1 vg gp vss rppd w=1u l=9.6u
XRB2 vg gn vss rppd w=1u l=9.6u
* start switches across R_B: a transmission gate in series with 2 kohm of rppd on each side,
* ~3-4 kohm in all with start high, ~1.3 kohm with R_B, so the gate network (~1 pF a gate) settles
* with tau ~1.3 ns (DR-8). The NMOS alone (gate at vdd) has ~0.2-0.4 V of drive at a 0.8-0.95 V
* run level and 1.14 V (slow) and is off there: the PMOS (gate at start_b) carries it.
* The series rppd keeps the path linear: a bare switch, its Ron swinging with the gate's 1 V
* excursions, rectified the swing and left the gates' mean tens of mV off vg, which then bled
* into vg through R_B after start fell (vg 30-46 mV off 10 ns after the hand-over). The switches
* sit at the vg end, behind the 2 kohm, and are small (1u/2u): their junctions, seen through
* C_B, pull the run frequency by ~3 MHz (tt, 27 C; 4u PMOS: 6 MHz).
* Loading while on: ~2 kohm from each gate to vg, ~0.3 mS on the tank, covered by the start leg.
XIST start_b start vdd vss sg13g2_inv_1
XMS1 vg start sp1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMS2 vg start sn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMSP1 vg start_b sp1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMSP2 vg start_b sn1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
* 2 kohm: 7.7 squares of rppd at 0.5 um
XRS1 sp1 gp vss rppd w=0.5u l=3.85u
XRS2 sn1 gn vss rppd w=0.5u l=3.85u
Cw_sp1 sp1 vss 0.5f
Cw_sn1 sn1 vss 0.5f

*---- tail ------------------------------------------------------------------------------------
* diode that sinks the ~100 uA PTAT ibias from the bias block; L = 0.26 u (2 Lmin) for mirror accuracy
XMB ibias ibias vss vss sg13_lv_nmos w=8u l=0.26u ng=4 ad=1.52p as=2.12p pd=1.52u ps=6.12u
* en gate: pass the mirror gate when en is high, clamp the tail gate to vss when en is low
XIEN enb en vdd vss sg13g2_inv_1
* XMEN 16u: ~0.4 kohm, so the tail gate and the diode node settle as one (~2.4 pF on the diode's
* ~1 mS). 1u (~5 kohm at ss 125 C) let the tail gate, kicked ~15 mV up through the tail's Cgd
* by the source node's jump as the swing grows, take ~8 ns to return, which moved the tail
* current, the swing and the frequency (-0.5 MHz/ns 25 ns after enable)
XMEN ibias en ntg vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=3.26p pd=3.04u ps=7.12u
XMOFF ntg enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* no extra tail-gate cap: the tail's own ~0.9 pF of gate with the pass switch filters mirror
* noise (~120 MHz), and ibias (100 uA) alone must charge it at enable (~5 ns)
* tail: 36 x the PTAT ibias: ~3.5 mA at typical, ~3.9 at ss/125 C.
* The swing is the tail current times the tank's Rp (class C, tail saturated), so the current rises
* with T as the coil's Q falls; the run level keeps the source node >= 50 mV above its Vdsat.
XMT ntail ntg vss vss sg13_lv_nmos w=288u l=0.26u ng=144 ad=54.7p as=55.3p pd=54.7u ps=59.5u
* start leg: a second mirror leg, on only while start is high (series switch at its drain).
* Its gate sits on the diode (ibias), not on ntg: bias stays on through standby, so this gate is
* already charged when en rises and the leg conducts as soon as start does.
* 400u/0.26u: 50 x the diode (~4 mA typ) for the start phase only; the net negative
* conductance at vg = 0.78 V goes from -0.48 to -2.0 mS at ss/125 C (coil Q 7.5).
* The switch sits at the drain: at the source it left the leg's source floating up after start,
* and the leg's 1.5 pF of Cgs pushed the diode node, hence the tail gate, ~30 mV up for ~20 ns.
XMT2 nts ibias vss vss sg13_lv_nmos w=400.0u l=0.26u ng=200 ad=76p as=76.9p pd=76u ps=82.6u
* XMTS: 60u (~10 ohm at 1.14 V of gate): < 50 mV at 4 mA
XMTS ntail start nts vss sg13_lv_nmos w=60.0u l=0.13u ng=30 ad=11.4p as=12p pd=13.2u ps=17.4u
Cw_nts nts vss 3f
* tail capacitor: 1.35 pF, ~7 ohm at 16 GHz, holds the source node through the current pulses
XCT ntail vss cap_cmim w=30u l=30u

*---- fixed tank capacitor ---------------------------------------------------------------------
* 165 fF differential (330 fF a side): the devices alone leave the tank well above 9 GHz; this
* brings the middle bands to ~7.8 GHz (tank ~0.79 pF a side at 8 GHz with the 1 nH coil), with
* band 0 at fine 0 under 7.62 GHz at ff/-40 C and band 15 at fine 1023 over 8.04 GHz at ss/125 C
* with the divider on the tank (175 fF and a 2.6 % smaller bank left 7.99 GHz there)
XCFIX tp tn cap_cmim w=10.49u l=10.49u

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
* tau ~2.5 ns; 40 kohm took ~10 ns, a frequency tail after every start and band switch. 19u/0.26u (~4.9 um2) behind Cc = 200 fF: ~37 fF of C swing per side, 120-170 MHz
* (tt, 27 C), ~2 band steps; most of it lies at codes 512-1023 (vf below ~0.6 V, near Vth).
XCC1 tp x1 cap_cmim w=11.5u l=11.5u
XCC2 tn x2 cap_cmim w=11.5u l=11.5u
XRX1 x1 vss vss rppd w=0.5u l=19.2u
XRX2 x2 vss vss rppd w=0.5u l=19.2u
XMF1 x1 vf x1 vss sg13_lv_nmos w=19u l=0.26u ng=10 ad=3.61p as=4.18p pd=3.8u ps=8.2u
XMF2 x2 vf x2 vss sg13_lv_nmos w=19u l=0.26u ng=10 ad=3.61p as=4.18p pd=3.8u ps=8.2u

*---- proportional varactor in ptrim segments -------------------------------------------------
* 1.0x = 23u/0.26u a side (~6 um2: ~53 fF/V a side -> 270 MHz/V around vp = 0.6 V; the first
* cut's 11.5u gave 134 MHz/V: the tank swing flattens the MOS C-V to ~9 fF/V per um2).
* base 0.6x always on vp; segments 0.114x/0.229x/0.457x (binary, 0.8x over 7 steps) switched
* between vp (ptrim bit 1) and vref (bit 0, DR-7) by transmission gates, gated by the ptrim pin
* and one kit inverter (NMOS 1u + PMOS 2u:
* a few kohm anywhere in vref +- 0.15 V at every corner; the segment node pole stays > 1 GHz)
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
.ends osc
