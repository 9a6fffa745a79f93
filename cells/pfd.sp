* pfd: tri-state phase-frequency detector of wink-lock.
* Two kit reset flops (D high) clocked by ref and div; a NAND of their outputs, delayed, resets both.
* up is high while ref leads, dn while div leads; with no skew both pulse for the reset time, so the
* pump's switches are fully on before they turn off again: no dead zone.
* en low holds RESET_B low: both flops reset, up = dn = 0, upb = dnb = 1 (pump off).
* Outputs: each flop's Q_N splits into an inverter-inverter path (upb, dnb) and a transmission-gate-
* inverter path (up, dn); the always-on gate matches the first inverter's delay. The upb and dnb
* drivers are weaker than the up and dn drivers: with equal drivers the pump's switch pairs put a
* net up charge on vp at equal input edges (about 4 fC a cycle).
* ref and div go straight to the flops' clock pins: 3 fF each, the same on both sides.
.subckt pfd ref div en up upb dn dnb vdd vss
Xtie hi vdd vss sg13g2_tiehi
Xfu qu qub ref hi rstb vdd vss sg13g2_dfrbp_1
Xfd qd qdb div hi rstb vdd vss sg13g2_dfrbp_1
* reset path: NAND of both Q outputs, the enable gate and the RESET_B driver. Q lags Q_N by one
* inverter inside the flop, so the reset starts after the outputs (taken from Q_N) have switched.
* Delay from the later Q to RESET_B: 101/136/188 ps (fast/typ/slow). No extra delay stages: the kit
* flop's own RESET_B-to-Q_N delay (168/237/338 ps) already keeps both pump switches on for at least
* 276 ps (fast) and the gain near zero skew is 1.01-1.02 at every corner (no dead zone); added stages
* only lengthen the reset pulse (276/380/526 ps, fast/typ/slow; schematic, benches/pfd_unit.sp).
Xrn rb0 qu qd vdd vss sg13g2_nand2_1
Xen rs rb0 en vdd vss sg13g2_nand2_1
* RESET_B drive: two flops' reset pins (about 10 fF) with a fast edge, so both reset together
Xrd rstb rs vdd vss sg13g2_inv_2
* up/upb from qub (Q_N: one stage earlier than Q on both the set and the reset edge)
XMn1u x1u qub vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  $ first inverter: 1.5x the gate's size, so both paths have the same delay (within 2.3-4.5 ps over corners)
XMp1u x1u qub vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XMntu t1u vdd qub vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ always-on transmission gate: the matching non-inverting stage
XMptu t1u vss qub vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XMnou upb x1u vss vss sg13_lv_nmos w=0.85u l=0.13u ng=1 ad=0.289p as=0.289p pd=2.38u ps=2.38u  $ 0.57x the up driver: upb's slower edges put the pump's zero net charge at the arbiter's flip
XMpou upb x1u vdd vdd sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=0.4352p as=0.4352p pd=3.24u ps=3.24u  $ same ratio
XMnobu up t1u vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ output: about 15 fF (a pump switch gate and 50 um of wire)
XMpobu up t1u vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
* dn/dnb from qdb: the same devices
XMn1d x1d qdb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XMp1d x1d qdb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XMntd t1d vdd qdb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMptd t1d vss qdb vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XMnod dnb x1d vss vss sg13_lv_nmos w=0.85u l=0.13u ng=1 ad=0.289p as=0.289p pd=2.38u ps=2.38u  $ as upb's driver
XMpod dnb x1d vdd vdd sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=0.4352p as=0.4352p pd=3.24u ps=3.24u
XMnobd dn t1d vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMpobd dn t1d vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
* estimated wire loads
Cw_qub qub vss 2f
Cw_qu qu vss 1f
Cw_qdb qdb vss 2f
Cw_qd qd vss 1f
Cw_rst rstb vss 3f
Cw_up up vss 5f
Cw_upb upb vss 5f
Cw_dn dn vss 5f
Cw_dnb dnb vss 5f
.ends pfd
