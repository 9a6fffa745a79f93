* osc_reg: switched gate-bias regulator that starts the class-C core (wink-lock)
*
* After Haghdoost, Torkzadeh, Chahardori, "Class-C VCO with Bias Regulator Circuitry
* for Enhanced Oscillation Swing and Robust Start-Up" (translated title), section 3,
* figure 7, with this IP's change: the ring is gated off by its own latched step.
*
* With en high, the ring runs until its latched step (~4-7 ns); start (the core's R_B shorted, its
* start leg on) lasts until the step. vg sits at the coded run level throughout: a 64x copy of the
* run branch drives it from en until ~11 ns after the step, the run branch alone (6-25 uA) after. Run level: vg = Vgs(mdr) + I.R(vg_trim), the
* amplitude code (0..7, vg up with the code) adding binary rppd segments under the diode.
* en low: rec and the hand-over delay are discharged at once (re-arm < 1 ns), every
* branch is off, vg is pulled to vss; leakage only.
*
* The diodes have the core pair's channel length (0.2 um) so their Vgs tracks the core's
* threshold over process and temperature.
* Junctions: ad = as = W*0.3um, pd = ps = 2*(W+0.3um) for every MOS.
* Wire loads Cw_* are estimates (routing in a ~40 x 60 um cell).

.subckt osc_reg en vg start vg_trim0 vg_trim1 vg_trim2 vdd vss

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
* C_rec 0.12 pF: step = (R_rec C_rec / duty) ln(vdd / |Vtp|) ~ 5.5 ns at duty ~0.5 (R and C
* both +-10 %): the start leg's gain is needed only until the swing has grown, and every ns of
* start swing is rectified by the start switches into the gates' bias, which R_B must then undo
xc_rec rec vss cap_cmim w=9u l=9u
* discharge on en low: 1 um empties 0.2 pF in well under 1 ns (re-arm, DR-6)
xmqd rec en_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
Cw_q2 q2 vss 2f

* ---- two inverters make the step --------------------------------------------------------
* first: PMOS 8x wider than the NMOS, trip near vdd - |Vtp|: the low supply of the slow corner
* trips it earlier, taking out part of that corner's +23 % of R_rec C_rec
xms1n stepb rec vss vss sg13_lv_nmos w=0.5u l=0.26u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xms1p stepb rec vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* second: drives the NOR and the hand-over RC (~10 fF)
xms2n step stepb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xms2p step stepb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
Cw_stepb stepb vss 2f
Cw_step step vss 4f

* ---- hand-over: start falls at the step, the start drive ~11 ns later --------------------
* R_h 40 kohm, C_h 0.4 pF: t_h = R_h C_h ln 2 ~ 11 ns, emptied on en low (re-arm). Between the
* two the gates settle onto a stiff vg through R_B alone (tau ~5 ns): the start switches'
* rectified start swing leaves them tens of mV off vg, which the run branch alone would take
* 30-40 ns to undo.
xr_h step hdl vss rppd w=0.5u l=76u
xc_h hdl vss cap_cmim w=16.3u l=16.3u
xmhd hdl en_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmh1n hob hdl vss vss sg13_lv_nmos w=0.5u l=0.26u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmh1p hob hdl vdd vdd sg13_lv_pmos w=1u l=0.26u ad=0.3p as=0.3p pd=2.6u ps=2.6u
Cw_hob hob vss 2f
* start = en & stepb: NAND then an output inverter sized for the core's R_B switch (~20 fF)
xmn1n sb1 en ns1 vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmn2n ns1 stepb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmn1p sb1 en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmn2p sb1 stepb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmson start sb1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsop start sb1 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
Cw_sb1 sb1 vss 2f
Cw_start start vss 10f
* start drive on: ho_b = ~(en & hob), ho its complement
xmg1n ho_b en no2 vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmg2n no2 hob vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmg1p ho_b en vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmg2p ho_b hob vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmhon ho ho_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmhop ho ho_b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
Cw_no2 no2 vss 1f
Cw_ho_b ho_b vss 5f
Cw_ho ho vss 3f

* ---- run level: diode reference with the code's segments ----------------------------------
* One diode of the core's L in moderate inversion: Vgs = Vth + Vov, Vth falling and Vov rising
* with T, so the level follows the process's Vth. Under it, three rppd segments
* (5.2, 10.4, 20.8 kohm) each shorted by a switch while its code bit is 0: vg = Vgs + I.R(code).
* The class-C source node is the run level less ~0.55 V, and the tail needs >= Vdsat + 50 mV there.
* r_r 20 kohm (77 sq of rppd) from vdd, switched by mpr on en: 8-25 uA over corners and codes
xmpr pr1 en_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xr_r pr1 vg vss rppd w=0.5u l=38.5u
* mdr: 1u/0.2u, 6-20 uA/um: Vth + ~0.15 V at code 0
xmdr vg vg rl0 vss sg13_lv_nmos w=1u l=0.2u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* code inverters: a segment's switch is on (segment shorted) while its bit is 0
xmt0n t0b vg_trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmt0p t0b vg_trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmt1n t1b vg_trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmt1p t1b vg_trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmt2n t2b vg_trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmt2p t2b vg_trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
Cw_t0b t0b vss 2f
Cw_t1b t1b vss 2f
Cw_t2b t2b vss 2f
* segments: unit 5.2 kohm (20 sq of rppd); switches 4 um: ~0.15 kohm with 0.9 V of drive
xrs0 rl0 rl1 vss rppd w=1u l=20u
xms0 rl0 t0b rl1 vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xrs1 rl1 rl2 vss rppd w=1u l=40u
xms1 rl1 t1b rl2 vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xrs2 rl2 ndr vss rppd w=1u l=80u
xms2 rl2 t2b ndr vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
Cw_rl0 rl0 vss 2f
* mdrs: foot switch on en, 4 um: < 1 mV at 20 uA
xmdrs ndr en vss vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
Cw_ndr ndr vss 3f

* ---- start drive: 64 copies of the run branch in parallel, on from en to after start ---------
* The run branch alone is ~13 kohm, and the gate network behind R_B is ~2 pF, a 30-40 ns tail
* that moved the core's frequency 0.4 MHz/ns 30-60 ns after enable (~0.26 MHz per mV of vg, tt).
* An exact copy (m = 64 of every device, same gate drives) sits on the same coded level at
* 64x the current (~1.2 mA, for ~15 ns), ~0.2 kohm: vg and the gates settle in a few ns from enable, and
* nothing moves when it lets go. Its level is also the start level: the start leg in osc, not a
* raised gate bias, gives the start-up its gain.
* The copy joins vg through a transmission gate at its top, so that when off it floats whole:
* a foot switch instead left its segment nodes (~0.2 pF of rppd) to charge from vg through the
* copy's diode in weak inversion, a 150 mV dip of vg that took tens of ns to recover.
xmpb pb1 ho_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u m=64
xr_b pb1 vgb vss rppd w=0.5u l=38.5u m=64
xmdb vgb vgb nb0 vss sg13_lv_nmos w=1u l=0.2u ad=0.3p as=0.3p pd=2.6u ps=2.6u m=64
xrb0 nb0 nb1 vss rppd w=1u l=20u m=64
xmb0 nb0 t0b nb1 vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u m=64
xrb1 nb1 nb2 vss rppd w=1u l=40u m=64
xmb1 nb1 t1b nb2 vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u m=64
xrb2 nb2 nbs vss rppd w=1u l=80u m=64
xmb2 nb2 t2b nbs vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u m=64
* the run branch's foot switch, copied (on with en)
xmdbs nbs en vss vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u m=64
Cw_nbs nbs vss 3f
* top switches. No current flows through them once both branches sit on the level. A 24 um
* PMOS (~0.2 kohm) while start is high charges vg and the gates from enable (tau ~2 ns); it opens
* at the step, while the small gate (~0.6 kohm) still holds vg for ~11 ns, so its channel charge
* (~10 fC) is gone before the small gate opens; the small gate's own (~3 fC) lands on the gates'
* ~2 pF as ~1.5 mV
xmtgs vgb sb1 vg vdd sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.6p as=5.2p pd=25.2u ps=29.6u
xmtgn vgb ho vg vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmtgp vgb ho_b vg vdd sg13_lv_pmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u
Cw_vgb vgb vss 3f

* ---- standby: vg to vss -------------------------------------------------------------------
xmoff vg en_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* vg wire to the core's gate network
Cw_vg vg vss 20f

.ends osc_reg
