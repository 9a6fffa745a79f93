* osc_reg: switched gate bias that starts the class-C core, then holds it at a filtered run level
.subckt osc_reg en vg start ibias fst vdd vss
* ring, rectifier and step: Haghdoost, Torkzadeh, Chahardori, "Class-C VCO with Bias Regulator
* Circuitry for Enhanced Oscillation Swing and Robust Start-Up" (translated title), section 3,
* figure 7; here the ring is gated off by its own latched step
* junctions: ad = as = W*0.3um, pd = ps = 2*(W+0.3um); Cw_* wire estimates (~40 x 60 um cell)

* ---- enable -------------------------------------------------------------------------
* inverter: en_b drives the discharge switches and the gates below (small load, fast)
xmi0n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmi0p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
Cw_en_b en_b vss 3f

* ---- ring gate: run = en & ~step (NOR of en_b, step) ------------------------------------
* series PMOS 2x wide so the NOR pulls up as fast as it pulls down
xmr1p nr1 en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmr2p run step nr1 vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmr1n run en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmr2n run step vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
Cw_run run vss 3f

* ---- three-stage ring, gated by run -------------------------------------------------------
* L = 0.26 um (2x Lmin): flicker noise and a ring of a few GHz, well above 1/(R_rec C_rec);
* it runs only while step is low. Stage 1 is a NAND (run, x3); stopped, x1=1, x2=0, x3=1.
xmo1n1 x1 x3 no1 vss sg13_lv_nmos w=1u l=0.26u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmo1n2 no1 run vss vss sg13_lv_nmos w=1u l=0.26u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmo1p1 x1 x3 vdd vdd sg13_lv_pmos w=1u l=0.26u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmo1p2 x1 run vdd vdd sg13_lv_pmos w=1u l=0.26u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmo2n x2 x1 vss vss sg13_lv_nmos w=0.5u l=0.26u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmo2p x2 x1 vdd vdd sg13_lv_pmos w=1u l=0.26u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmo3n x3 x2 vss vss sg13_lv_nmos w=0.5u l=0.26u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmo3p x3 x2 vdd vdd sg13_lv_pmos w=1u l=0.26u ad=0.3p as=0.3p pd=2.6u ps=2.6u
Cw_x1 x1 vss 2f
Cw_x2 x2 vss 2f
Cw_x3 x3 vss 2f

* ---- rectifier: switch on the ring's low half, R_rec, C_rec -----------------------------
* two minimum inverters square up x2 (x2d): the switch's duty is then the ring's own,
* not a share of its slow edges (less spread over corners)
xmb1n x2b x2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmb1p x2b x2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmb2n x2d x2b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmb2p x2d x2b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
Cw_x2b x2b vss 1f
Cw_x2d x2d vss 2f
* mq1 (en) and mq2 (ring, x2d) in series: c_rec charges through r_rec only while x2d is
* low, i.e. at the ring's duty, toward vdd; 2 um each keeps them << R_rec.
* Once the ring stops (x2d low) the switch stays on: rec goes to vdd and latches the step.
xmq1 q1 en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmq2 q2 x2d q1 vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* R_rec 40 kohm (paper's value): 150 squares of rppd, w 0.5 um
xr_rec q2 rec vss rppd w=0.5u l=76u
* C_rec 0.24 pF: step = (R_rec C_rec / duty) ln(vdd / |Vtp|) + the gates' delay, 8.4-14.7 ns
* over corners and -40..125 C, centred in the 8-15 ns window
xc_rec rec vss cap_cmim w=12.6u l=12.6u
* discharge on en low: 1 um empties 0.2 pF in well under 1 ns (re-arm, DR-6)
xmqd rec en_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
Cw_q2 q2 vss 2f

* ---- two inverters make the step --------------------------------------------------------
* first: PMOS 8x wider than the NMOS, trip near vdd - |Vtp|: the low supply of the slow corner
* trips it earlier, taking out part of that corner's +23 % of R_rec C_rec
xms1n stepb rec vss vss sg13_lv_nmos w=0.5u l=0.26u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xms1p stepb rec vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* second: drives the NOR, the hand-over RC and the copy's start-resistor switch (~0.15 pF)
xms2n step stepb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xms2p step stepb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
Cw_stepb stepb vss 2f
Cw_step step vss 4f

* ---- hand-over: the copy holds vg at the run level 7-12 ns past the step -------------------------
* R_h 40 kohm, C_h 0.3 pF: t_h = R_h C_h ln 2 ~ 9 ns at typical, emptied on en low (re-arm). With
* R_B still shorted, the gates settle onto the run level with the copy's stiffness.
xr_h step hdl vss rppd w=0.5u l=76u
xc_h hdl vss cap_cmim w=14.1u l=14.1u
xmhd hdl en_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmh1n hob hdl vss vss sg13_lv_nmos w=0.5u l=0.26u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmh1p hob hdl vdd vdd sg13_lv_pmos w=1u l=0.26u ad=0.3p as=0.3p pd=2.6u ps=2.6u
Cw_hob hob vss 2f
* copy on and start out: start = en & hob (from en to the hand-over's end)
xmg1n ho_b en no2 vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmg2n no2 hob vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmg1p ho_b en vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmg2p ho_b hob vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmhon start ho_b vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmhop start ho_b vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
Cw_no2 no2 vss 1f
Cw_ho_b ho_b vss 5f
Cw_start start vss 10f

* ---- run level: PTAT current, rppd, diode ----------------------------------------------------
* below the pair's threshold: the source node ~50-100 mV above the tail's Vdsat
* ibias (bias's ibias_reg: two PTAT units less 0.8 of a V/R unit, 9-38 uA over corners and
* -40..125 C, 20 uA at typical) through R_off and a diode at the tail mirror's density:
* vg = Vgs(tail density) + I.R_off. The tail's Vdsat rises with T faster than PTAT, so the source
* node's margin over it narrows hot and widens cold (osc bench: headroom per point).
* R_off 4.4 kohm (16.1 sq of rppd): ~88 mV at 27 C, ~45 at -40 C, ~150 at 125 C
* The branch runs through standby on its own node vr (fed by the bias through standby), so mdr's
* gate, which the copy mirrors, and the filter below are at their levels when en rises.
xr_off vr rd0 vss rppd w=1u l=16.1u
* ibias onto vr (a short: the port is the branch's top)
xr_in ibias vr vss rppd w=2u l=0.5u
* run-level filter on the branch's own node: 30 kohm and 10 pF, with the branch's ~8 kohm a pole
* near 0.4 MHz. R_f is small for a reason: the switches on vg leak (the copy's 64u/128u gate to
* its emptied stack, xmoff, the run switches in standby) up to ~0.1 uA at fast 125 C, and 3 Mohm
* put the run level 0.1-0.3 V low there. Not on vg: the copy's hand-over error would sit on it.
xr_f vr vrf vss rppd w=1u l=115u
xc_f vrf vss cap_cmim w=82u l=82u
* fst shorts R_f through the bias's start
xmi1n fst_b fst vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmi1p fst_b fst vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmfn vr fst vrf vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmfp vr fst_b vrf vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
Cw_fst_b fst_b vss 1f
Cw_vrf vrf vss 3f
* vrf onto vg while en and not start: two NMOS in series and two PMOS in series (vr 0.49-0.66 V
* leaves either pair only 0.5-0.7 V of drive)
xmrn vrf ho_b nrv vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmre nrv en vg vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmrp vrf start nrp vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.5p as=2.1p pd=4.6u ps=8.6u
xmrq nrp en_b vg vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.5p as=2.1p pd=4.6u ps=8.6u
Cw_nrv nrv vss 1f
Cw_nrp nrp vss 1f
Cw_vr vr vss 3f
* mdr: 1.6u/0.26u at 20 uA, the tail mirror's 12.5 uA/um
xmdr rd0 rd0 ndr vss sg13_lv_nmos w=1.6u l=0.26u ad=0.48p as=0.48p pd=3.8u ps=3.8u
* foot switch, always on (the copy's mirror keeps its source at vss too)
xmdrs ndr vdd vss vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
Cw_rd0 rd0 vss 2f
Cw_ndr ndr vss 3f

* ---- the 32x copy: start level, then the run level through the hand-over ------------------------
* start level (en until the step): run level + ~0.2 V, about Vth + 0.25 V: class AB start, tail
* saturated; start (R_B shorted in osc) stays high until the hand-over ends
* Its current is the run branch's, mirrored x32 (0.64 mA at typical, only while start is high):
* an NMOS mirror off mdr's gate, a drain switch, a PMOS 1:1 mirror into the copy's stack.
* The run branch alone is ~6 kohm against the gate network behind R_B; the copy, ~0.25 kohm,
* sets the level in a few ns, and its level is near the run branch's, so little moves at release.
* Not matched: xmcs's Vds (ncs, from the PMOS diode and the supply) against mdr's (its Vgs). At
* L = 0.26 um the ratio moves ~0.5 per volt of that difference; x32 leaves the PMOS diode room.
* xmcs and xmdb in mdr's 1.6u fingers
xmcs ncs rd0 vss vss sg13_lv_nmos w=51.2u l=0.26u ng=32 ad=9.7p as=10p pd=12.2u ps=17u
xmcw pdg start ncs vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=8.6p pd=16u ps=28u
* L = 0.5 um: the sides' Vds differ by up to 0.2 V (vdd - vgb against Vsg)
xmpd pdg pdg vdd vdd sg13_lv_pmos w=192u l=0.5u ng=32 ad=36.5p as=37.6p pd=64u ps=96u
xmpm vgb pdg vdd vdd sg13_lv_pmos w=192u l=0.5u ng=32 ad=36.5p as=37.6p pd=64u ps=96u
* PMOS gates to vdd while the copy is off (4u: ~1.3 pF of mirror gates)
xmpu pdg start vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
Cw_ncs ncs vss 3f
Cw_pdg pdg vss 5f
* the copy's stack: R_off/32 and the diode, over R_start/32 (~470 ohm) until the step shorts it.
* Widths, not m=, scale the copy: the kit's rppd takes no multiplier.
* Trims that centre vg on the run branch 5 ns after start falls over corners: the diode 43
* fingers, not 32 (xmcs has no foot under it, mdr has mdrs), and R_off/32 3 % long, whose PTAT
* current adds most where the mirror's ratio falls (hot)
xrb_off vgb nb0 vss rppd w=8u l=4.15u
xmdb nb0 nb0 nbs vss sg13_lv_nmos w=68.8u l=0.26u ng=43 ad=13.1p as=13.4p pd=16.3u ps=22.9u
xrb_st nbs vss vss rppd w=8u l=13.7u
* mdrs x32: the copy's diode on mdr's foot drop
xmbst nbs step vss vss sg13_lv_nmos w=128u l=0.13u ng=32 ad=24.3p as=25.1p pd=30.4u ps=42.6u
Cw_nb0 nb0 vss 3f
Cw_nbs nbs vss 3f
* vgb onto vg while start is high; 64u/128u, gated near mid-rail
xmtgn vgb start vg vss sg13_lv_nmos w=64u l=0.13u ng=16 ad=12p as=12.8p pd=36.8u ps=48.8u
xmtgp vgb ho_b vg vdd sg13_lv_pmos w=128u l=0.13u ng=32 ad=24p as=24.8p pd=73.6u ps=97.6u
Cw_vgb vgb vss 3f

* ---- standby: vg to vss (rec, hdl emptied at en low: re-arm < 1 ns) ---------------------------
xmoff vg en_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* vg wire to the core's gate network
Cw_vg vg vss 20f

.ends osc_reg
