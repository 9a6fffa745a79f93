* osc_pk: swing detector of the wink-lock oscillator (amplitude code calibration, wake watchdog)
*
* Each tank side is AC-coupled onto a small NMOS follower biased at vb; the two followers share one
* hold node (pk), so pk rides at the larger gate peak less one Vgs. Replicas of the same follower at
* the same current, their gates at vb + a threshold, set the comparison levels (rh, ro): the Vgs
* cancels, and each comparator trips when the coupled single-ended peak exceeds its threshold.
* Thresholds are taps of one rhigh divider across vdd (ratios, so they move with vdd only, +-5 %).
* Nothing here acts on the core: the logic reads swing_hi during calibration and swing_ok at wake.
* en low: the bias current, hence every branch, is off and both outputs are held low.
.subckt osc_pk tp tn en swing_hi swing_ok vdd vss

*---- bias: ~5 uA from vdd through rhigh into an NMOS diode, switched by en --------------------
XIEN enb en vdd vss sg13g2_inv_1
XMBE bt enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 150 kohm: (vdd - Vgs) / R ~ 4-6 uA over corners; only the followers' match depends on it
XRB bt nbn vss rhigh w=0.5u l=55u
XMBN nbn nbn vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* PMOS bias for the comparators' tails, from one NMOS copy
XMBN2 pbp nbn vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBP pbp pbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMOFF nbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Cw_nbn nbn vss 2f

*---- threshold divider: vb 0.600, ok 0.680, hi 0.785 of vdd (rhigh, 100 kohm, ~12 uA) --------
* hi: ~1.33-1.65 Vpp differential on the loaded tank (band 8, settled in circuit, scratch runs:
* 1.49 at tt 27 C, 1.33 / 1.40 at ss -40 / 125 C, 1.61 / 1.65 at ff -40 / 125 C), so band 8's
* calibrated swing sits a code step below it; ok: about half of it. The detector's gain, pk - rh against the tank's Vpp, is
* 140-150 mV/Vpp; the peak follower's pulsed conduction sits ~40-70 mV below its replica at the
* mean current (n.Vt.ln of the peak-to-mean ratio), and the taps include it.
XMDE dt enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRD1 dt vhi vss rhigh w=0.5u l=7.91u
XRD2 vhi vok vss rhigh w=0.5u l=3.86u
XRD3 vok vb vss rhigh w=0.5u l=2.94u
XRD4 vb vss vss rhigh w=0.5u l=22.1u
* decoupling of the taps: the tank's 2f couples in through the followers' Cgs
XCD1 vhi vss cap_cmim w=5u l=5u
XCD2 vok vss cap_cmim w=5u l=5u
XCD3 vb vss cap_cmim w=5u l=5u

*---- coupling and followers ------------------------------------------------------------------
* 20 fF onto a ~3 fF gate: ~0.86 of the tank's swing; each side adds ~3 fF to the tank
XCCP tp ga cap_cmim w=3.6u l=3.6u
XCCN tn gb cap_cmim w=3.6u l=3.6u
* 100 kohm to vb: tau ~2.3 ns, corner ~70 MHz, far below any band. 300 kohm took 60-110 ns to
* recover from the start level's overshoot (ss -40 C), longer than the logic's first read.
XRGA vb ga vss rhigh w=0.5u l=36.7u
XRGB vb gb vss rhigh w=0.5u l=36.7u
XMFA vdd ga pk vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMFB vdd gb pk vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* hold: 60 fF against a 2x copy of the bias (~10 uA): droops ~10 mV a half cycle, follows a
* falling swing within ~3 ns
XCPK pk vss cap_cmim w=6.3u l=6.3u
XMPD pk nbn vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=1.06p as=1.06p pd=6.6u ps=6.6u
* replicas: one follower each at the same 2x current, gates on the taps
XMRH vdd vhi rh vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMRHD rh nbn vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=1.06p as=1.06p pd=6.6u ps=6.6u
XMRO vdd vok ro vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMROD ro nbn vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=1.06p as=1.06p pd=6.6u ps=6.6u
XCRH rh vss cap_cmim w=5u l=5u
XCRO ro vss cap_cmim w=5u l=5u

*---- comparators: PMOS pair (inputs at 0.2-0.6 V), mirror load, ~5 uA tail -----------------
* hi: out high when pk > rh
XMH1 hx rh th vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMH2 ho pk th vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMH3 hx hx vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMH4 ho hx vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMHT th pbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pk above rh pulls ho low through the pair: a second stage (kit inverter) restores the sense
XIH1 hb ho vdd vss sg13g2_inv_1
XBH swing_hi hb vdd vss sg13g2_buf_1
XMHO ho en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* ok: out high when pk > ro
XMO1 ox ro to vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMO2 oo pk to vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMO3 ox ox vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMO4 oo ox vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMOT to pbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XIO1 ob oo vdd vss sg13g2_inv_1
XBO swing_ok ob vdd vss sg13g2_buf_1
XMOO oo en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

*---- estimated wire loads ----------------------------------------------------------------------
Cw_ga ga vss 1f
Cw_gb gb vss 1f
Cw_pk pk vss 2f
Cw_ho ho vss 1f
Cw_oo oo vss 1f
.ends osc_pk
