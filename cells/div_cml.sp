* div_cml: CML divide-by-2 on the oscillator tank
.subckt div_cml ip in op on en vdd vss
* Hazard: with en high and the tank stopped the latches self-oscillate at a few GHz, so divided
* edges do not prove that the oscillator runs.

* ---- input coupling ----
* The tank's common mode (vdd) is too high for a clock pair under a data pair at 1.14 V, so the
* input is AC-coupled onto vck (~0.8 V, made here).
XCcp ip ckp cap_cmim w=5.8u l=5.8u  $ 50 fF: ~75 % reaches gates
XCcn in ckn cap_cmim w=5.8u l=5.8u  $ as XCcp
XRbp vck ckp vss rppd w=0.5u l=38u  $ 20 kohm: high-pass ~120 MHz
XRbn vck ckn vss rppd w=0.5u l=38u  $ as XRbp
* tank to cell, estimated
Cw_ip ip vss 2f  $ ~40 um of M5
Cw_in in vss 2f  $ ~40 um of M5

* ---- bias, gated by en ----
XMi1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ enable inverter, minimum
XMi2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ p/n 2
XMsw vdr enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u  $ 4 um: < 20 mV drop
XRa vdr vck vss rppd w=0.5u l=5.6u  $ 3.0 kohm: Iref ~0.1 mA
XRb vck vbn vss rppd w=0.5u l=4.5u  $ 2.45 kohm: vck, tail headroom
XMr vbn vbn vss vss sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 1/10 tail, 2x min L
XMoff vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ en low: tails off
Cw_vck vck vss 5f  $ bias route

* ---- master latch, transparent on ckp ----
XMt1 t1 vbn vss vss sg13_lv_nmos w=40u l=0.26u ng=8 ad=6.8p as=8.5p pd=2.72u ps=13.4u  $ 10x XMr: Vdsat ~0.12 V
XMc1 a1 ckp t1 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=1.36u ps=7.04u  $ 10 um: swing vs load
XMc2 b1 ckn t1 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=1.36u ps=7.04u  $ as XMc1
XMd1 mn on a1 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=1.36u ps=7.04u  $ 10 um: steers at 0.3 V
XMd2 mp op a1 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=1.36u ps=7.04u  $ as XMd1
XMx1 mn mp b1 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=1.36u ps=7.04u  $ 10 um: gm.R ~3
XMx2 mp mn b1 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=1.36u ps=7.04u  $ as XMx1
XRl1 vdd mp vss rppd w=1u l=2.8u  $ 800 ohm: 0.3 V slow-hot
XRl2 vdd mn vss rppd w=1u l=2.8u  $ pole ~4.4 GHz sets reach

* ---- slave latch, transparent on ckn ----
XMt2 t2 vbn vss vss sg13_lv_nmos w=40u l=0.26u ng=8 ad=6.8p as=8.5p pd=2.72u ps=13.4u  $ as XMt1
XMc3 a2 ckn t2 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=1.36u ps=7.04u  $ as XMc1
XMc4 b2 ckp t2 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=1.36u ps=7.04u  $ as XMc1
XMd3 on mp a2 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=1.36u ps=7.04u  $ as XMd1
XMd4 op mn a2 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=1.36u ps=7.04u  $ as XMd1
XMx3 on op b2 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=1.36u ps=7.04u  $ as XMx1
XMx4 op on b2 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=1.36u ps=7.04u  $ as XMx1
XRl3 vdd op vss rppd w=1u l=2.8u  $ as XRl1
XRl4 vdd on vss rppd w=1u l=2.8u  $ as XRl1

* latch and output wires, estimated
Cw_mp mp vss 2f
Cw_mn mn vss 2f
Cw_op op vss 3f
Cw_on on vss 3f
.ends div_cml
