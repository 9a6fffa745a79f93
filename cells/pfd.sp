* pfd: tri-state phase-frequency detector
.subckt pfd ref div en up upb dn dnb vdd vss
Xtie hi vdd vss sg13g2_tiehi  $ D tied high
Xfu qu qub ref hi rstb vdd vss sg13g2_dfrbp_1  $ ref flop, 3 fF pin
Xfd qd qdb div hi rstb vdd vss sg13g2_dfrbp_1  $ div flop, same pin
* reset path
* No delay stages: the flops' own RESET_B-to-Q_N holds both pump switches on, so no dead zone
* (reset pulse 276/380/526 ps fast/typ/slow; pfd_unit.sp, schematic, design runs on 43a856f).
Xrn rb0 qu qd vdd vss sg13g2_nand2_1  $ from Q: lags Q_N
Xen rs rb0 en vdd vss sg13g2_nand2_1  $ en low: pump off
Xrd rstb rs vdd vss sg13g2_inv_2  $ two reset pins, ~10 fF
* up, upb from Q_N
XMn1u x1u qub vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  $ 1.5x: matches the gate's delay
XMp1u x1u qub vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u  $ p/n 1.5
XMntu t1u vdd qub vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ always-on gate, non-inverting
XMptu t1u vss qub vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  $ p/n 1.5
XMnou upb x1u vss vss sg13_lv_nmos w=0.85u l=0.13u ng=1 ad=0.289p as=0.289p pd=2.38u ps=2.38u  $ 0.57x the up driver: slower upb edges null the pump's net charge at the arbiter's flip
XMpou upb x1u vdd vdd sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=0.4352p as=0.4352p pd=3.24u ps=3.24u  $ same ratio
XMnobu up t1u vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ switch gate, 50 um wire
XMpobu up t1u vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u  $ p/n 1.5
* dn, dnb from Q_N
XMn1d x1d qdb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  $ as XMn1u
XMp1d x1d qdb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u  $ as XMp1u
XMntd t1d vdd qdb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as XMntu
XMptd t1d vss qdb vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  $ as XMptu
XMnod dnb x1d vss vss sg13_lv_nmos w=0.85u l=0.13u ng=1 ad=0.289p as=0.289p pd=2.38u ps=2.38u  $ as upb's driver
XMpod dnb x1d vdd vdd sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=0.4352p as=0.4352p pd=3.24u ps=3.24u  $ as upb's driver
XMnobd dn t1d vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ as up's driver
XMpobd dn t1d vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u  $ as up's driver
* estimated wire loads
Cw_qub qub vss 2f
Cw_qu qu vss 1f
Cw_qdb qdb vss 2f
Cw_qd qd vss 1f
Cw_rst rstb vss 3f
Cw_up up vss 5f  $ to the pump
Cw_upb upb vss 5f  $ to the pump
Cw_dn dn vss 5f  $ to the pump
Cw_dnb dnb vss 5f  $ to the pump
.ends pfd
