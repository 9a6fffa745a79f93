* cp: current-steering charge pump of wink-lock, with its loop filter.
* Both current sources run all the time; up/dn only steer them between vp and a dummy node vx,
* which a unity-gain buffer holds at vp. The sources' drains never move when the switches turn, so
* no charge is shared and Icp is the same in every state (no dead zone with the pfd's reset pulse).
* Icp = 6 x ibias (50 uA from `bias`, V/R on an rppd replica) = 300 uA, so Icp.R tracks the filter R.
* Up/dn matching: a replica branch (one unit of each source, its switches on) has its mid node vy
* held at vp by an amplifier that sets the up sources' gate pb, so up equals dn at whatever vp is:
* the PMOS's low output resistance at vp = vref + 0.15 V no longer shows as mismatch.
* Filter: R 8 kohm rppd in parallel with C 0.6 pF cmim, vp to vr (pole 33 MHz); vr is vref through a
* buffer in this cell, so the pump's net current does not flow into bias's vref (12 kohm).
* en low turns the sources and the amplifiers off (40 nW left). After en rises (with bias's en): ibias
* in ~50 ns, pb within ~20 mV by ~100 ns, the replica trim settled by ~300 ns. hold high ties vp to
* vr through a transmission gate; the sources keep running in hold, so the pump is ready the moment
* hold falls.
* Unit devices: NMOS 16u/2u (50 uA, Vov ~ 0.1 V: the sink stays saturated down to vp = 0.4 V),
* PMOS 24u/1u (50 uA, Vsd,sat ~ 0.2 V: the source stays saturated up to vp = 0.85 V at 1.14 V).
* Ratios by m, so they match.
.subckt cp up upb dn dnb vp vref ibias en hold vdd vss
* ---- control ----
Xien enb en vdd vss sg13g2_inv_1
Xiho holdb hold vdd vss sg13g2_inv_1
* ---- bias: ibias (50 uA from bias's PMOS mirror) into an NMOS diode; every NMOS source is a copy ----
XMnd ibias ibias vss vss sg13_lv_nmos w=16u l=2u ng=2 m=1 ad=4.24p as=4.24p pd=25.1u ps=25.1u  $ diode, unit (50 uA, Vgs ~ 0.4 V)
XMnoff ibias enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ en low: NMOS gates to vss
XMpoff pb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ en low: PMOS gates to vdd
* ---- current sources, 6 units each = 300 uA ----
XMps ps pb vdd vdd sg13_lv_pmos w=24u l=1u ng=4 m=6 ad=5.46p as=5.46p pd=31.8u ps=31.8u  $ up source, 6 x unit
XMns ns ibias vss vss sg13_lv_nmos w=16u l=2u ng=2 m=6 ad=4.24p as=4.24p pd=25.1u ps=25.1u  $ dn sink, 6 x unit; L = 2 um: Idn moves < 1 % over vp +- 0.15 V
* ---- steering switches: minimum L for speed; W for < 50 mV drop at 300 uA; 6 fingers each, so the
* replica's switches are one finger of the same shape (no narrow-width error); gates 6-12 fF ----
XMpu ps upb vp vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.58p as=2.58p pd=16.6u ps=16.6u  $ up: source to vp
XMpx ps up vx vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.58p as=2.58p pd=16.6u ps=16.6u  $ not up: source to vx (same size)
XMnu vp dn ns vss sg13_lv_nmos w=6u l=0.13u ng=6 ad=1.29p as=1.29p pd=9.58u ps=9.58u  $ dn: vp to sink
XMnx vx dnb ns vss sg13_lv_nmos w=6u l=0.13u ng=6 ad=1.29p as=1.29p pd=9.58u ps=9.58u  $ not dn: vx to sink (same size)
* ---- up-source gate pb: a PMOS diode (one unit, fed by one NMOS unit) sets it to within a few %
* at low impedance (~2 kohm: settles in ~10 ns at enable); the replica amplifier trims it by up to
* +-10 uA into that diode, so up = dn at vp ----
XMnr0 pb ibias vss vss sg13_lv_nmos w=16u l=2u ng=2 m=1 ad=4.24p as=4.24p pd=25.1u ps=25.1u  $ unit copy, 50 uA into the PMOS diode
XMpd pb pb vdd vdd sg13_lv_pmos w=24u l=1u ng=4 m=1 ad=5.46p as=5.46p pd=31.8u ps=31.8u  $ PMOS diode, unit
* ---- replica: one unit of each source through one switch finger held on; amplifier sets pb so vy = vp ----
XMpr pr pb vdd vdd sg13_lv_pmos w=24u l=1u ng=4 m=1 ad=5.46p as=5.46p pd=31.8u ps=31.8u  $ up unit
XMprs vy vss pr vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ switch replica (one finger of XMpu), on
XMnrs vy vdd nr vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ switch replica (one finger of XMnu), on
XMnr nr ibias vss vss sg13_lv_nmos w=16u l=2u ng=2 m=1 ad=4.24p as=4.24p pd=25.1u ps=25.1u  $ dn unit
* amplifier: NMOS-input 5T OTA; vy up -> pb up -> less up current. With the replica PMOS it is a
* two-stage loop (OTA into the diode-loaded pb, then the PMOS into the high-impedance vy), Miller
* compensated by Cm from pb to vy. (Without Cm and the diode it oscillated at ~200 MHz: the pb and vy
* poles were both low.)
XMr1 f1 vy tr vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=2.65p as=2.65p pd=16.1u ps=16.1u  $ wide pair, weak inversion: input down to ~0.4 V
XMr2 pb vp tr vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=2.65p as=2.65p pd=16.1u ps=16.1u
XMrl1 f1 f1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=2.12p as=2.12p pd=13.1u ps=13.1u  $ mirror load
XMrl2 pb f1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=2.12p as=2.12p pd=13.1u ps=13.1u
XMrt tr ibias vss vss sg13_lv_nmos w=3.2u l=2u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u  $ tail, 1/5 unit = 10 uA: trims pb by up to +-20 mV across the diode
XCm pb vy cap_cmim w=36u l=36u  $ 2 pF Miller
* ---- unity-gain buffer vx = vp: NMOS-input 5T OTA, 50 uA tail ----
XMb1 d1 vp tb vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=2.65p as=2.65p pd=16.1u ps=16.1u  $ wide pair: Vgs ~ 0.3 V leaves the tail its Vds at vp = 0.45 V
XMb2 vx vx tb vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=2.65p as=2.65p pd=16.1u ps=16.1u  $ output tied to its own gate: unity gain
XMl1 d1 d1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=2.12p as=2.12p pd=13.1u ps=13.1u  $ mirror load
XMl2 vx d1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=2.12p as=2.12p pd=13.1u ps=13.1u
XMbt tb ibias vss vss sg13_lv_nmos w=16u l=2u ng=2 m=1 ad=4.24p as=4.24p pd=25.1u ps=25.1u  $ tail, unit (50 uA)
XCx vx vss cap_cmim w=26u l=26u  $ 1 pF: holds vx within ~3 mV while one source alone steers a 10 ps pulse into it
* ---- vref buffer: the filter returns to vr, a copy of vref with a low impedance (tens of ohms at the
* loop bandwidth), so the pump's net current through R does not move vref and the proportional
* gain stays Icp.R. Two stages: NMOS-input OTA (10 uA), PMOS common source (100 uA class A
* against an NMOS sink), Miller compensated ----
XMv1 e1 vr tv vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ feedback input; weak inversion
XMv2 e2 vref tv vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ reference input (gate only: bias's vref carries no current)
XMvl1 e1 e1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ mirror load
XMvl2 e2 e1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMvt tv ibias vss vss sg13_lv_nmos w=3.2u l=2u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u  $ tail, 1/5 unit = 10 uA
XMvo vr e2 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=4.55p as=4.55p pd=26.8u ps=26.8u  $ output: W/L 20 x the load at 20 x its current, so e2 = e1 (no systematic offset)
XMvs vr ibias vss vss sg13_lv_nmos w=16u l=2u ng=2 m=2 ad=4.24p as=4.24p pd=25.1u ps=25.1u  $ class-A sink, 2 units = 100 uA
XCc vr e2 cap_cmim w=20u l=20u  $ 0.6 pF Miller: unity gain ~ 40 MHz, below the output pole (gm / 1.6 pF ~ 120 MHz)
XCvr vr vss cap_cmim w=26u l=26u  $ 1 pF: takes the filter's charge at fref
* ---- loop filter: R || C from vp to vr ----
XRf vp vr vss rppd w=2u l=62u  $ 8 kohm (260 ohm/sq): Icp.R = 2.4 V at full duty
XCf vp vr cap_cmim w=20u l=20u  $ 0.6 pF: pole 1/(2 pi R C) ~ 33 MHz, >= 6 x the loop bandwidth
* ---- hold: vp to vr ----
XMhn vp hold vr vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ ~150 ohm with the PMOS at 0.6 V
XMhp vp holdb vr vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.12p as=2.12p pd=13.1u ps=13.1u
* ---- estimated wire loads ----
Cw_vp vp vss 10f   $ pump to varactor, about 60 um
Cw_vx vx vss 3f
Cw_vy vy vss 2f
Cw_ps ps vss 3f
Cw_ns ns vss 3f
Cw_pb pb vss 5f
Cw_vr vr vss 3f
Cw_ib ibias vss 5f  $ from bias, about 40 um
.ends cp
