* cp: current-steering charge pump with its loop filter
.subckt cp up upb dn dnb vp vref ibias en hold vdd vss
* ---- control inverters ----
Xien enb en vdd vss sg13g2_inv_1  $ en inverter
Xiho holdb hold vdd vss sg13g2_inv_1  $ hold inverter
* ---- NMOS bias diode ----
XMnd ibias ibias vss vss sg13_lv_nmos w=16u l=2u ng=2 m=1 ad=4.24p as=4.24p pd=25.1u ps=25.1u  $ unit diode, Vov ~0.1 V
XMnoff ibias enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ en low: NMOS off
XMpoff pb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ en low: PMOS off
* ---- sources: 6 units, 300 uA ----
* Both run in every state, hold too, steered between vp and vx (a copy of vp): no charge sharing,
* no dead zone. ibias is V/R on rppd, so Icp.R tracks the filter's R.
XMps ps pb vdd vdd sg13_lv_pmos w=24u l=1u ng=4 m=6 ad=5.46p as=5.46p pd=31.8u ps=31.8u  $ up, saturated to 0.85 V
XMns ns ibias vss vss sg13_lv_nmos w=16u l=2u ng=2 m=6 ad=4.24p as=4.24p pd=25.1u ps=25.1u  $ dn, long L: flat Idn
* ---- switches: minimum L, 6 fingers ----
XMpu ps upb vp vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.58p as=2.58p pd=16.6u ps=16.6u  $ up: < 50 mV drop
XMpx ps up vx vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.58p as=2.58p pd=16.6u ps=16.6u  $ not up: as XMpu
XMnu vp dn ns vss sg13_lv_nmos w=6u l=0.13u ng=6 ad=1.29p as=1.29p pd=9.58u ps=9.58u  $ dn: < 50 mV drop
XMnx vx dnb ns vss sg13_lv_nmos w=6u l=0.13u ng=6 ad=1.29p as=1.29p pd=9.58u ps=9.58u  $ not dn: as XMnu
* ---- up-source gate pb ----
XMnr0 pb ibias vss vss sg13_lv_nmos w=16u l=2u ng=2 m=1 ad=4.24p as=4.24p pd=25.1u ps=25.1u  $ unit into the diode
XMpd pb pb vdd vdd sg13_lv_pmos w=24u l=1u ng=4 m=1 ad=5.46p as=5.46p pd=31.8u ps=31.8u  $ unit diode, ~2 kohm
* ---- replica: up = dn at vp ----
XMpr pr pb vdd vdd sg13_lv_pmos w=24u l=1u ng=4 m=1 ad=5.46p as=5.46p pd=31.8u ps=31.8u  $ up unit
XMprs vy vss pr vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ one XMpu finger, on
XMnrs vy vdd nr vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ one XMnu finger, on
XMnr nr ibias vss vss sg13_lv_nmos w=16u l=2u ng=2 m=1 ad=4.24p as=4.24p pd=25.1u ps=25.1u  $ dn unit
* replica amplifier, 5T OTA
XMr1 f1 vy tr vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=2.65p as=2.65p pd=16.1u ps=16.1u  $ wide: inputs to 0.4 V
XMr2 pb vp tr vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=2.65p as=2.65p pd=16.1u ps=16.1u  $ as XMr1
XMrl1 f1 f1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=2.12p as=2.12p pd=13.1u ps=13.1u  $ mirror load
XMrl2 pb f1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=2.12p as=2.12p pd=13.1u ps=13.1u  $ mirror load
XMrt tr ibias vss vss sg13_lv_nmos w=3.2u l=2u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u  $ 10 uA: +-20 mV trim
XCm pb vy cap_cmim w=36u l=36u  $ 2 pF Miller: with the replica PMOS the amplifier is a two-stage loop
* ---- vx buffer: unity-gain 5T OTA ----
XMb1 d1 vp tb vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=2.65p as=2.65p pd=16.1u ps=16.1u  $ wide: vp to 0.45 V
XMb2 vx vx tb vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=2.65p as=2.65p pd=16.1u ps=16.1u  $ unity-gain input
XMl1 d1 d1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=2.12p as=2.12p pd=13.1u ps=13.1u  $ mirror load
XMl2 vx d1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=2.12p as=2.12p pd=13.1u ps=13.1u  $ mirror load
XMbt tb ibias vss vss sg13_lv_nmos w=16u l=2u ng=2 m=1 ad=4.24p as=4.24p pd=25.1u ps=25.1u  $ unit tail, 50 uA
XCx vx vss cap_cmim w=26u l=26u  $ 1 pF: ~3 mV/pulse
* ---- vr: filter return, vref buffered ----
XMv1 e1 vr tv vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ feedback input
XMv2 e2 vref tv vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ vref input, gate only
XMvl1 e1 e1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ mirror load
XMvl2 e2 e1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ mirror load
XMvt tv ibias vss vss sg13_lv_nmos w=3.2u l=2u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u  $ 1/5 unit, 10 uA
XMvo vr e2 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=4.55p as=4.55p pd=26.8u ps=26.8u  $ 20x the load: no offset
XMvs vr ibias vss vss sg13_lv_nmos w=16u l=2u ng=2 m=2 ad=4.24p as=4.24p pd=25.1u ps=25.1u  $ class-A sink, 100 uA
XCc vr e2 cap_cmim w=20u l=20u  $ 0.6 pF Miller: unity gain ~ 40 MHz, below the output pole (gm / 1.6 pF ~ 120 MHz)
XCvr vr vss cap_cmim w=26u l=26u  $ 1 pF: takes the filter's charge at fref
* ---- loop filter: R || C from vp to vr ----
XRf vp vr vss rppd w=2u l=62u  $ 8 kohm (260 ohm/sq): Icp.R = 2.4 V at full duty
XCf vp vr cap_cmim w=20u l=20u  $ 0.6 pF: pole 1/(2 pi R C) ~ 33 MHz, >= 6 x the loop bandwidth
* ---- hold: vp to vr ----
XMhn vp hold vr vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ ~150 ohm with the PMOS at 0.6 V
XMhp vp holdb vr vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.12p as=2.12p pd=13.1u ps=13.1u  $ 2x XMhn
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
