* div_buf: CML-to-CMOS buffer after div_cml (3-6 GHz), driving the first div_tspc.
*
* Pins: ip in   CML input from div_cml op/on (~0.3-0.6 V a side, high level vdd)
*       o ob    CMOS outputs: o in phase with ip (drives the TSPC clock), ob = not o
*       vdd vss
*
* At the slow corner (1.14 V) and -40 C, Vthn + |Vthp| is about vdd, so an inverter held at its
* trip point is in weak inversion and has no gain at 4 GHz. The gain therefore comes from a
* differential pair with a PMOS mirror load (gain set by its current, not by the supply); its
* output is AC-coupled (cmim) onto an inverter held at its own trip point by a feedback rppd, so
* the duty cycle is set by the signal's own mid-level and not by the CML common mode; a last
* inverter drives the TSPC clock.
* No enable pin: with div_cml off both inputs sit at vdd and the pair draws ~1 mA; an `en` here
* would save that in standby (see the report).
.subckt div_buf ip in o ob vdd vss

* ---- differential pair, mirror load: u in phase with ip ----
* input pair 6 um: ~5 mS at ~0.35 mA a device; each CML output sees one 6 um gate (~8 fF).
XM1 a ip s vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=0.68u ps=7.36u
XM2 u in s vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=0.68u ps=7.36u
* mirror 6 um: Vsg ~0.6 V at 0.35 mA; its pole (gm/C ~ 4 mS / 15 fF) sits far above 4.5 GHz.
XM3 a a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=0.68u ps=7.36u
XM4 u a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=0.68u ps=7.36u
* tail: ~460 ohm rppd (1 um x 1.5 um) from the source node (~0.3 V): ~0.7 mA, tracking the CML
* common mode, no bias line; 1.2 kohm (0.3 mA) did not reach 9 GHz at slow, -40 C.
XRt s vss vss rppd w=1u l=1.5u

* ---- AC coupling onto a self-biased inverter ----
* 50 fF (5.8 um square), ~5x the inverter's gate; 20 kohm rppd feedback: high-pass ~160 MHz.
XCp u w cap_cmim w=5.8u l=5.8u
XRf v w vss rppd w=0.5u l=38u
* N 3 um / P 6 um: P twice N for a mid-rail trip point; fanout ~1.3 into the output inverter.
XMn1 v w vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=0.68u ps=4.36u
XMp1 v w vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=0.68u ps=7.36u

* ---- outputs ----
* o: N 4 um / P 8 um into the TSPC clock (~9 um of gates, ~14 fF) with ~20 ps edges.
XMn2 o v vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u
XMp2 o v vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
* ob: minimum inverter, a light load only (the chain does not use it).
XMn3 ob o vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMp3 ob o vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wires (estimate): inner nodes ~10 um, output ~20 um to the TSPC
Cw_u u vss 1f
Cw_v v vss 1f
Cw_o o vss 2f
.ends div_buf
