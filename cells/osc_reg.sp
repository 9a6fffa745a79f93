* osc_reg: switched gate-bias regulator that starts the class-C core (wink-lock)
*
* After Haghdoost, Torkzadeh, Chahardori, "Class-C VCO with Bias Regulator Circuitry
* for Enhanced Oscillation Swing and Robust Start-Up" (translated title), section 3,
* figure 7, with this IP's change: the ring is gated off by its own latched step.
*
* Sequence (en high):
*   start phase  step low (8-15 ns): the ring runs, the rectifier charges c_rec; vg is
*                held at the start level (diode mds, about Vth+0.4 V) and start is high,
*                so the core's R_B is shorted and its gates follow vg.
*   hand-over    step rises and latches (the ring stops with x2d low, so the rectifier
*                switch stays on and holds rec at vdd); the start branch turns off, the
*                run diode mdr and a 3x boost copy of it pull vg to the run level
*                (0.58-0.96 V: the diode's Vgs plus the code's segments); start stays
*                high for a further RC delay (>= 5 ns) so the gates settle there.
*   run          start falls, the boost turns off; vg stays at the run level, held by
*                mdr at 6-20 uA, filtered into the gates by the core's R_B*C_B.
* Run level: vg = Vgs(mdr) + I.R(vg_trim), the amplitude code (0..7, vg up with the code) adding
* binary rppd segments under the diode, 25-60 mV a code.
* en low: rec and the hand-over delay are discharged at once (re-arm < 1 ns), every
* branch is off, vg is pulled to vss; leakage only.
*
* Diodes mds and mdr have the core pair's channel length (0.2 um) so their Vgs tracks
* the core's threshold over process and temperature.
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
* run_b: gate of the start-level switch (drives a 10 um PMOS, so 2x an inverter)
xmrbn run_b run vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmrbp run_b run vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
Cw_run run vss 3f
Cw_run_b run_b vss 3f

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
* C_rec 0.23 pF: step = (R_rec C_rec / duty) ln(vdd / |Vtp|) ~ 11 ns at duty ~0.5, set
* to the middle of 8-15 ns over the nine corner-temperature runs (R and C both +-10 %)
xc_rec rec vss cap_cmim w=12.75u l=12.75u
* discharge on en low: 1 um empties 0.2 pF in well under 1 ns (re-arm, DR-6)
xmqd rec en_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
Cw_q2 q2 vss 2f

* ---- two inverters make the step --------------------------------------------------------
* first: PMOS 8x wider than the NMOS, trip near vdd - |Vtp|: the low supply of the slow corner
* trips it earlier, taking out part of that corner's +23 % of R_rec C_rec
xms1n stepb rec vss vss sg13_lv_nmos w=0.5u l=0.26u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xms1p stepb rec vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* second: drives the NOR, the run switch and the hand-over RC (~10 fF)
xms2n step stepb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xms2p step stepb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
Cw_stepb stepb vss 2f
Cw_step step vss 4f

* ---- hand-over delay: start stays high >= 5 ns after step -----------------------------
* R_h 40 kohm, C_h 0.25 pF: t_h = R_h C_h ln 2 ~ 7 ns; emptied on en low (re-arm)
xr_h step hdl vss rppd w=0.5u l=76u
xc_h hdl vss cap_cmim w=13u l=13u
xmhd hdl en_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmh1n hdb hdl vss vss sg13_lv_nmos w=0.5u l=0.26u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmh1p hdb hdl vdd vdd sg13_lv_pmos w=1u l=0.26u ad=0.3p as=0.3p pd=2.6u ps=2.6u
Cw_hdb hdb vss 2f
* start = en & hdb: NAND then an output inverter sized for the core's R_B switch (~20 fF)
xmn1n sb1 en ns1 vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmn2n ns1 hdb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmn1p sb1 en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmn2p sb1 hdb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmson start sb1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsop start sb1 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
Cw_sb1 sb1 vss 2f
Cw_start start vss 10f

* ---- start level: switched current into a diode -----------------------------------------
* mps: triode switch, 20 um (~80 ohm) so r_s sets the current; r_s 600 ohm -> ~0.6 mA into mds
* for the 10 ns start phase only (10 pC)
xmps ps1 run_b vdd vdd sg13_lv_pmos w=20u l=0.13u ad=6p as=6p pd=40.6u ps=40.6u
xr_s ps1 vg vss rppd w=4u l=9.2u
* mds: 5 um diode, L of the core, at ~0.6 mA (~120 uA/um, twice the pair's density at its
* tail current): vg ~0.72 V typ (Vth + ~0.4 V), so the pair is tail-limited, at its largest
* gm, at every corner; the core needs vg > ~0.6 V for net negative resistance at typ.
* gm ~ 3 mS with r_s settles vg fast; the gates follow through the core's start switches
xmds vg vg nds vss sg13_lv_nmos w=5u l=0.2u ad=1.5p as=1.5p pd=10.6u ps=10.6u
* mdss: series switch, off after the step; 20 um drops ~15 mV at 0.6 mA
xmdss nds run vss vss sg13_lv_nmos w=20u l=0.13u ad=6p as=6p pd=40.6u ps=40.6u
Cw_nds nds vss 3f

* ---- run level: diode reference with the code's segments ----------------------------------
* One diode of the core's L in moderate inversion: Vgs = Vth + Vov, Vth falling and Vov rising
* with T, so the level follows the process's Vth. Under it, three rppd segments
* (5.2, 10.4, 20.8 kohm) each shorted by a switch while its code bit is 0: vg = Vgs + I.R(code). The core needs its run
* level well above Vth: the class-C source node is the run level less ~0.55 V (osc bench), and the
* tail needs >= Vdsat + 50 mV there. The first cut's fixed 0.6 V left the tail in triode when hot.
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
Cw_t0b t0b vss 1f
Cw_t1b t1b vss 1f
Cw_t2b t2b vss 1f
* segments: unit 5.2 kohm (20 sq of rppd); switches 4 um: ~0.15 kohm with 0.9 V of drive
xrs0 rl0 rl1 vss rppd w=1u l=20u
xms0 rl0 t0b rl1 vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xrs1 rl1 rl2 vss rppd w=1u l=40u
xms1 rl1 t1b rl2 vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xrs2 rl2 ndr vss rppd w=1u l=80u
xms2 rl2 t2b ndr vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
Cw_rl0 rl0 vss 2f
* mdrs: on after the step (off while the start branch acts), 4 um: < 1 mV at 20 uA
xmdrs ndr step vss vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
Cw_ndr ndr vss 3f

* ---- hand-over boost: 3x the run branch, on while step and start are both high ----------
* Same current density as the run branch (3x the current into 3x the width), so it adds gm
* (4x in all) but no offset: vg falls from the start level to within 20 mV of the run level
* in ~2 ns; off when start falls, so not in the static current.
xmh2n1 ho_b step nh2 vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmh2n2 nh2 start vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmh2p1 ho_b step vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmh2p2 ho_b start vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmhon ho ho_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmhop ho ho_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
Cw_ho_b ho_b vss 2f
Cw_ho ho vss 3f
* r_b = r_r / 3, mdb = 3 x mdr, and segments of a third (switched by the same bits), so the boost
* lands on the coded level
xmpb pb1 ho_b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xr_b pb1 vg vss rppd w=0.5u l=12.8u
xmdb vg vg nb0 vss sg13_lv_nmos w=3u l=0.2u ad=0.9p as=0.9p pd=6.6u ps=6.6u
xrb0 nb0 nb1 vss rppd w=1u l=6.67u
xmb0 nb0 t0b nb1 vss sg13_lv_nmos w=12u l=0.13u ad=3.6p as=3.6p pd=24.6u ps=24.6u
xrb1 nb1 nb2 vss rppd w=1u l=13.3u
xmb1 nb1 t1b nb2 vss sg13_lv_nmos w=12u l=0.13u ad=3.6p as=3.6p pd=24.6u ps=24.6u
xrb2 nb2 nbs vss rppd w=1u l=26.7u
xmb2 nb2 t2b nbs vss sg13_lv_nmos w=12u l=0.13u ad=3.6p as=3.6p pd=24.6u ps=24.6u
xmdbs nbs ho vss vss sg13_lv_nmos w=12u l=0.13u ad=3.6p as=3.6p pd=24.6u ps=24.6u
Cw_nbs nbs vss 3f

* ---- standby: vg to vss -------------------------------------------------------------------
xmoff vg en_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* vg wire to the core's gate network
Cw_vg vg vss 20f

.ends osc_reg
