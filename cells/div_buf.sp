* div_buf: CML-to-CMOS buffer into the first div_tspc
.subckt div_buf ip in o ob vdd vss
* o: in phase with ip
* Hazard: no en pin; with div_cml off both inputs sit at vdd and the pair draws ~1 mA.

* ---- pair, mirror load ----
* At ss 1.14 V, -40 C an inverter at its trip point is in weak inversion with no gain at
* 4 GHz; the pair's gain is set by its current, not by the supply.
XM1 a ip s vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=0.68u ps=7.36u  $ 6 um: ~5 mS each
XM2 u in s vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=0.68u ps=7.36u  $ as XM1
XM3 a a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=0.68u ps=7.36u  $ 6 um: pole >> 4.5 GHz
XM4 u a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=0.68u ps=7.36u  $ as XM3
XRt s vss vss rppd w=1u l=1.5u  $ ~0.7 mA, no bias line

* ---- AC coupling, self-biased inverter ----
XCp u w cap_cmim w=5.8u l=5.8u  $ 50 fF, ~5x the gate
XRf v w vss rppd w=0.5u l=38u  $ 20 kohm: duty from signal
XMn1 v w vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=0.68u ps=4.36u  $ fan-out ~1.3
XMp1 v w vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=0.68u ps=7.36u  $ p/n 2: mid-rail trip

* ---- output inverters ----
XMn2 o v vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u  $ TSPC clock, ~14 fF
XMp2 o v vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u  $ ~20 ps edges
XMn3 ob o vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum: light load
XMp3 ob o vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ p/n 2

* wires, estimated
Cw_u u vss 1f  $ ~10 um
Cw_v v vss 1f  $ ~10 um
Cw_o o vss 2f  $ ~20 um to TSPC
.ends div_buf
