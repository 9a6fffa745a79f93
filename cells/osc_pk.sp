* osc_pk: tank swing detector for the amplitude calibration and the wake watchdog
.subckt osc_pk tp tn en swing_hi swing_ok vdd vss
* swing_hi, swing_ok: pk above rh, ro; both low with en low

* ---- bias, gated by en ----
XIEN enb en vdd vss sg13g2_inv_1  $ enable inverter
XMBE bt enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ en switch
XRB bt nbn vss rhigh w=0.5u l=55u  $ 150 kohm: ~5 uA
XMBN nbn nbn vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ bias diode
XMBN2 pbp nbn vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ copy for PMOS bias
XMBP pbp pbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ comparator tail bias
XMOFF nbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ en low: bias off
Cw_nbn nbn vss 2f  $ bias route

* ---- taps: vb 0.600, ok 0.680, hi 0.785 of vdd ----
XMDE dt enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ en switch
XRD1 dt vhi vss rhigh w=0.5u l=7.91u  $ hi 0.785: trips at 1.33-1.65 Vpp (band 8, settled; schematic, design runs on the cells of 0762fb4)
XRD2 vhi vok vss rhigh w=0.5u l=3.86u  $ ok: about half
XRD3 vok vb vss rhigh w=0.5u l=2.94u  $ vb tap
XRD4 vb vss vss rhigh w=0.5u l=22.1u  $ 100 kohm total, ~12 uA
XCD1 vhi vss cap_cmim w=5u l=5u  $ tank's 2f via Cgs
XCD2 vok vss cap_cmim w=5u l=5u  $ as XCD1
XCD3 vb vss cap_cmim w=5u l=5u  $ as XCD1

* ---- coupling and peak followers ----
* Both sides' followers share pk, the larger gate peak less one Vgs; replicas of the follower
* at the same current, gates on the taps, give rh and ro, so the Vgs cancels.
XCCP tp ga cap_cmim w=3.6u l=3.6u  $ 20 fF: ~0.86 of swing
XCCN tn gb cap_cmim w=3.6u l=3.6u  $ as XCCP
XRGA vb ga vss rhigh w=0.5u l=36.7u  $ 100 kohm: tau ~2.3 ns
XRGB vb gb vss rhigh w=0.5u l=36.7u  $ as XRGA
XMFA vdd ga pk vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ pulsed: sits n.Vt.ln(peak/mean) under its replica, which the taps include
XMFB vdd gb pk vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ as XMFA
XCPK pk vss cap_cmim w=6.3u l=6.3u  $ 60 fF: ~10 mV droop
XMPD pk nbn vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=1.06p as=1.06p pd=6.6u ps=6.6u  $ 2x bias, ~10 uA
* replicas on the taps
XMRH vdd vhi rh vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ hi replica
XMRHD rh nbn vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=1.06p as=1.06p pd=6.6u ps=6.6u  $ as XMPD
XMRO vdd vok ro vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ ok replica
XMROD ro nbn vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=1.06p as=1.06p pd=6.6u ps=6.6u  $ as XMPD
XCRH rh vss cap_cmim w=5u l=5u  $ replica decoupling
XCRO ro vss cap_cmim w=5u l=5u  $ as XCRH

* ---- comparators: PMOS pair, mirror load ----
XMH1 hx rh th vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ PMOS: inputs 0.2-0.6 V
XMH2 ho pk th vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ as XMH1
XMH3 hx hx vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ mirror load
XMH4 ho hx vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ mirror load
XMHT th pbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ ~5 uA tail
XIH1 hb ho vdd vss sg13g2_inv_1  $ restores the sense
XBH swing_hi hb vdd vss sg13g2_buf_1  $ output buffer
XMHO ho en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ en low: swing_hi low
* ok comparator, as hi
XMO1 ox ro to vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ as XMH1
XMO2 oo pk to vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ as XMH1
XMO3 ox ox vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ mirror load
XMO4 oo ox vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ mirror load
XMOT to pbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ as XMHT
XIO1 ob oo vdd vss sg13g2_inv_1  $ restores the sense
XBO swing_ok ob vdd vss sg13g2_buf_1  $ output buffer
XMOO oo en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ en low: swing_ok low

* estimated wire loads
Cw_ga ga vss 1f
Cw_gb gb vss 1f
Cw_pk pk vss 2f
Cw_ho ho vss 1f
Cw_oo oo vss 1f
.ends osc_pk
