* div_out: divided-edge driver into pfd and bbpd, a copy of ref_in's path
.subckt div_out fdiv_raw fdiv vdd vss
* ref_in's four stages and loads: the detectors' two inputs get the same edge
* four inversions: in phase
XMn1 n1 fdiv_raw vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 ad=0.84p as=1.19p pd=4.46u ps=8.36u  $ ~10 fF on q
XMp1 n1 fdiv_raw vdd vdd sg13_lv_pmos w=5.25u l=0.13u ng=2 ad=1.26p as=1.785p pd=6.21u ps=11.86u  $ as ref_in's XMp1
XMn2 n2 n1 vss vss sg13_lv_nmos w=7u l=0.13u ng=4 ad=1.68p as=2.03p pd=8.92u ps=12.82u  $ fan-out 2
XMp2 n2 n1 vdd vdd sg13_lv_pmos w=10.5u l=0.13u ng=4 ad=2.52p as=3.045p pd=12.42u ps=18.07u  $ as ref_in's XMp2
XMn3 n3 n2 vss vss sg13_lv_nmos w=14u l=0.13u ng=8 ad=3.36p as=3.71p pd=17.84u ps=21.74u  $ fan-out 2
XMp3 n3 n2 vdd vdd sg13_lv_pmos w=21u l=0.13u ng=8 ad=5.04p as=5.565p pd=24.84u ps=30.49u  $ as ref_in's XMp3
XMn4 fdiv n3 vss vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=5.76p as=6.16p pd=29.76u ps=34.16u  $ fan-out 1.7, fdiv driver
XMp4 fdiv n3 vdd vdd sg13_lv_pmos w=36u l=0.13u ng=12 ad=8.64p as=9.24p pd=41.76u ps=48.16u  $ as ref_in's XMp4
* dummy load on n2
Xdum ndum n2 vdd vss sg13g2_buf_1  $ as ref_in's clock buffer
* estimated wire loads, as ref_in's
Cw_in fdiv_raw vss 2f  $ last TSPC, ~10 um
Cw_n1 n1 vss 1f
Cw_n2 n2 vss 1f
Cw_n3 n3 vss 2f
Cw_fdiv fdiv vss 15f  $ to detectors, ~100 um
Cw_dum ndum vss 2f  $ as ref_in's ckd
.ends div_out
