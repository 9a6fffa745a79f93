* div_cml: CML divide-by-2 (master-slave pair of CML latches) on the oscillator tank.
*
* Pins: ip in   tank tp/tn (common mode at vdd from the coil's centre tap, ~0.7 V peak a side)
*       op on   divided output, differential CML (swing ~0.5 V a side typical, high level vdd)
*       en      active high; low turns the reference, tails and clock bias off (no current)
*       vdd vss
*
* The tank's common mode (vdd) is above what a clock pair stacked under a data pair can take at
* 1.14 V, so the input is AC-coupled (cmim) onto a clock bias vck ~0.8 V made in the cell. The
* bias is resistor-referenced: vdd -> PMOS switch (en) -> Ra -> vck -> Rb -> diode XMr; the diode
* sets vbn for the two tails (mirror x10), and vck = Vgs(XMr) + I*Rb puts the clock pair's common
* source ~0.2 V above vss, enough for the tail to stay a current source.
* Master latch (x1) is transparent while ip is high, slave (x2) while in is high; the slave's
* output fed back inverted to the master makes the divide-by-2.
* Input load (div bench, small-signal at 8 GHz, differential drive): ~24 fF a side.
* With en high and the tank stopped (inputs at vdd) the pair self-oscillates, ~3.7-4.5 GHz at its
* output over corners: divided edges then do not prove that the oscillator runs.
.subckt div_cml ip in op on en vdd vss

* ---- input coupling: Cin seen by the tank ~ Cc in series with two clock gates ----
* 50 fF: 5.8 um square, ~3x the two clock gates it drives, so ~75% of the tank swing reaches
* them; larger would load the tank more (Cin a side ~ Cc in series with the gates).
XCcp ip ckp cap_cmim w=5.8u l=5.8u
XCcn in ckn cap_cmim w=5.8u l=5.8u
* 20 kohm from vck to each clock node: high-pass 1/(2 pi 20k 65f) ~ 120 MHz, well below 6 GHz.
XRbp vck ckp vss rppd w=0.5u l=38u
XRbn vck ckn vss rppd w=0.5u l=38u
* wire from the tank to the cell (estimate, ~40 um of M5 a side)
Cw_ip ip vss 2f
Cw_in in vss 2f

* ---- bias: resistor-referenced, gated by en ----
* enable inverter: minimum devices, it only gates the reference.
XMi1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMi2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* switch: 4 um keeps its drop < 20 mV at 0.1 mA.
XMsw vdr enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u
* Ra 3.0 kohm and Rb 2.45 kohm (rppd 260 ohm/sq + 70 ohm a head at 0.5 um): Iref ~ 0.1 mA, so
* the tails carry ~0.65 mA each at slow-hot, ~0.9 mA typical, ~1.1 mA fast-cold; Rb sets vck.
XRa vdr vck vss rppd w=0.5u l=5.6u
XRb vck vbn vss rppd w=0.5u l=4.5u
* reference diode: 4 um / 0.26 um, 1/10 of a tail; L 2x min for mirror accuracy.
XMr vbn vbn vss vss sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-down: holds vbn and vck at 0 with en low (no tail current, no leakage path).
XMoff vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Cw_vck vck vss 5f

* ---- master latch: tail ~0.9 mA typical, transparent on ckp ----
* tail: 40 um / 0.26 um (x10 of XMr): Vdsat ~0.12 V, so it stays a source at Vds ~0.2 V.
XMt1 t1 vbn vss vss sg13_lv_nmos w=40u l=0.26u ng=8 ad=6.8p as=8.5p pd=2.72u ps=13.4u
* clock pair: 10 um, a switch at the ~0.5 V peak clock; 8 um lost 20 % of the slow-corner
* swing at 9 GHz, 12 um loaded the tank with 28 fF a side.
XMc1 a1 ckp t1 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=1.36u ps=7.04u
XMc2 b1 ckn t1 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=1.36u ps=7.04u
* data pair: 10 um steers the tail fully on a 0.3 V input swing.
XMd1 mn on a1 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=1.36u ps=7.04u
XMd2 mp op a1 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=1.36u ps=7.04u
* cross-coupled pair: 10 um, loop gain gm*R ~ 3; 6 um with 450 ohm (gm*R ~ 1) did not latch.
XMx1 mn mp b1 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=1.36u ps=7.04u
XMx2 mp mn b1 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=1.36u ps=7.04u
* loads: 800 ohm rppd (1 um wide, 2.8 um long): ~0.5 V a side at 8 GHz typical, 0.3 V at
* slow-hot 9 GHz, what div_buf needs there (600 ohm left 0.27 V and a failing buffer); the
* output pole ~1/(2 pi 800 ohm 45 fF) ~ 4.4 GHz sets the reach with the buffer.
XRl1 vdd mp vss rppd w=1u l=2.8u
XRl2 vdd mn vss rppd w=1u l=2.8u

* ---- slave latch: same sizes, transparent on ckn ----
XMt2 t2 vbn vss vss sg13_lv_nmos w=40u l=0.26u ng=8 ad=6.8p as=8.5p pd=2.72u ps=13.4u
XMc3 a2 ckn t2 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=1.36u ps=7.04u
XMc4 b2 ckp t2 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=1.36u ps=7.04u
XMd3 on mp a2 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=1.36u ps=7.04u
XMd4 op mn a2 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=1.36u ps=7.04u
XMx3 on op b2 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=1.36u ps=7.04u
XMx4 op on b2 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=1.36u ps=7.04u
XRl3 vdd op vss rppd w=1u l=2.8u
XRl4 vdd on vss rppd w=1u l=2.8u

* latch-to-latch and output wires (estimate, ~20 um each)
Cw_mp mp vss 2f
Cw_mn mn vss 2f
Cw_op op vss 3f
Cw_on on vss 3f
.ends div_cml
