* bias: en ibias_osc ibias_cp ibias_reg vref vtc fst vdd vss
* Reference currents, vref, the tank's temperature bias vtc, and the fast-start signal fst.
.subckt bias en ibias_osc ibias_cp ibias_reg vref vtc fst vdd vss
Xien enb en vdd vss sg13g2_inv_1
* ---- divider: 4 x 12 kohm rppd, 25 uA; vref = vdd/2 (Thevenin 12 kohm), vq = vdd/4 ----
XMsd dt enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ ~100 ohm: 0.2 % of the divider
XRd1 dt d3 vss rppd w=1u l=44u  $ 12 kohm unit, 1 um wide
XRd2 d3 vref vss rppd w=1u l=44u
XRd3 vref vq vss rppd w=1u l=44u
XRd4 vq vss vss rppd w=1u l=44u
XCr vref vss cap_cmim w=26u l=26u  $ 1 pF: 1 mV ~80 ns after enable
* ---- V/R: OTA holds vs = vq, Iref = vq / Rb ----
XRb vs vss vss rppd w=1u l=44u  $ divider's unit: Iref = vdd/48k
XM1 pg og vs vss sg13_lv_nmos w=8u l=1u ng=2 ad=2.12p as=2.12p pd=13.1u ps=13.1u  $ follower, Vgs ~0.45 V
* OTA with a PMOS pair: vq = 0.3 V is too low for an NMOS one
XMa1 oa vq ot vdd sg13_lv_pmos w=8u l=1u ng=2 ad=2.12p as=2.12p pd=13.1u ps=13.1u  $ + input, weak inversion
XMa2 og vs ot vdd sg13_lv_pmos w=8u l=1u ng=2 ad=2.12p as=2.12p pd=13.1u ps=13.1u  $ - input
XMa3 oa oa vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ mirror load
XMa4 og oa vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMat ot tg vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ tail 10 uA
XMatd tg tg vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ tail diode
XRt tg te vss rppd w=0.5u l=110u  $ 55 kohm: no start-up needed
XMte te en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ tail bias switch
XCc og vss cap_cmim w=10u l=10u  $ 0.15 pF: dominant pole
* ---- PMOS mirror: 25 uA unit ----
XMpd pg pg vdd vdd sg13_lv_pmos w=12u l=2u ng=2 m=1 ad=3.18p as=3.18p pd=19.1u ps=19.1u  $ diode; L = 2 um for rout
XMpc ibias_cp pg vdd vdd sg13_lv_pmos w=12u l=2u ng=2 m=2 ad=3.18p as=3.18p pd=19.1u ps=19.1u  $ 50 uA: Icp.R tracks the filter's rppd
* ---- PTAT reference: the coil's Q falls from 13 to 7.5 over -40..125 C ----
XMn1 ng ng vss vss sg13_lv_nmos w=20u l=0.5u ng=2 ad=5.3p as=5.3p pd=22.6u ps=22.6u  $ 1 : 8, weak inversion
XMn2 nx ng ns vss sg13_lv_nmos w=160u l=0.5u ng=16 ad=42.4p as=42.4p pd=180u ps=180u  $ n.Vt.ln 8 ~80 mV on Rs
XRs ns vss vss rppd w=1u l=16u  $ ~4.4 kohm: 20 uA at 27 C
XMp1 ng nx vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=2.12p as=2.12p pd=13.1u ps=13.1u
XMp2 nx nx vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=2.12p as=2.12p pd=13.1u ps=13.1u  $ diode, degenerated side
XMpt ibias_osc nx vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=5 ad=2.12p as=2.12p pd=13.1u ps=13.1u  $ ~100 uA typ, 1.67x over T
* ---- ibias_reg: 2 PTAT units less 0.8 V/R unit, 11 / 20 / 33 uA over T ----
* osc_reg's run level must rise faster than PTAT, with the tail's Vdsat
XMpr ibias_reg nx vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=2 ad=2.12p as=2.12p pd=13.1u ps=13.1u  $ 40 uA PTAT
XMpk nck pg vdd vdd sg13_lv_pmos w=12u l=2u ng=2 m=1 ad=3.18p as=3.18p pd=19.1u ps=19.1u  $ one V/R unit
XMnk nck nck vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.5p as=1.5p pd=10.6u ps=10.6u  $ its diode
XMns ibias_reg nck vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ 0.8 of it, sunk
* ---- vtc = vdd - Rv.(kc.Veb/Rc - kp.Ip): a drop free of vdd, falling with T ----
XMqe ve nx vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ emitter, ~2.5 uA PTAT
XQe vss vss ve pnpMPA a=40p p=25.3u  $ Veb 0.80-0.51 V; a CTAT set by Is, not Vth, so the drop holds over process; 40 um2 keeps the OTA in headroom at ss 1.14 V -40 C
XMb1 ob vc ot2 vss sg13_lv_nmos w=8u l=1u ng=2 ad=2.12p as=2.12p pd=13.1u ps=13.1u  $ + input
XMb2 oc ve ot2 vss sg13_lv_nmos w=8u l=1u ng=2 ad=2.12p as=2.12p pd=13.1u ps=13.1u  $ - input
XMb3 ob ob vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ mirror load
XMb4 oc ob vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbt ot2 ng vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ad=1.5p as=1.5p pd=10.6u ps=10.6u  $ tail, 1/4 of Mn1
XCc2 oc vdd cap_cmim w=10u l=10u  $ 0.15 pF: dominant pole
XMc vc oc vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ Ic = Veb/Rc, ~7 uA cold
XRc vc vss vss rhigh w=0.5u l=41.1u  $ ~113 kohm: Veb gain 1.4
XMcm ncd oc vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ kc = 2
XMpk2 ncd ng vss vss sg13_lv_nmos w=4.65u l=0.5u ng=1 ad=1.4p as=1.4p pd=7.7u ps=7.7u  $ kp: sets the slope
XMnd ncd ncd nds vss sg13_lv_nmos w=16u l=1u ng=2 ad=2.12p as=2.12p pd=13.1u ps=13.1u  $ diode, as the sink
XMnd2 nds ncd vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMnv vt0 ncd nvs vss sg13_lv_nmos w=16u l=1u ng=2 ad=2.12p as=2.12p pd=13.1u ps=13.1u  $ sink, 1 : 1
XMnv2 nvs ncd vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ self-cascode: vt0 moves with vdd, down to 0.28 V at ss 1.14 V -40 C
XRv vdd vt0 vss rhigh w=0.5u l=29u  $ ~80 kohm to vdd; rhigh, as Rc, so the PTAT share (rppd in the core) goes as rhigh/rppd: +14 % at slow, -17 % at fast, with the tank's fall over T
XRvf vt0 vtc vss rhigh w=0.5u l=735u  $ 2 Mohm filter
XCvf vtc vdd cap_cmim w=36.5u l=36.5u  $ 2 pF to vdd: pole ~38 kHz
XMfn vt0 fst vtc vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ fast-start switch
XMfp vt0 fstb vtc vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ charge ~0.3 mV on 2 pF
* ---- fast start: a V/R current ramps a cmim to an inverter's threshold ----
XMft tmr pg vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ 1/48 V/R unit, ~0.5 uA
XCft tmr vss cap_cmim w=32.5u l=32.5u  $ ~1.6 pF: 1.2-2.1 us
XMfr tmr enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ reset while en low
Xfi tmrb tmr vdd vss sg13g2_inv_1  $ threshold
Xfa fst en tmrb vdd vss sg13g2_and2_1  $ low while en low
Xfb fstb fst vdd vss sg13g2_inv_1
* ---- PTAT start-up ----
XMsu1 su ng vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=2.65p as=2.65p pd=12.6u ps=12.6u  $ Mn1 copy, beats the pull-up
XMsu2 su vss vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.2u ps=1.2u  $ ~1 uA pull-up
XMsu3 nx su nsu vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ pulls nx down
XMsu4 nsu en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Cw_su su vss 1f
Cw_nx nx vss 3f
* ---- off state ----
XMo1 og enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ follower gate to vss
XMo2 pg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ mirror gates to vdd
XMo3 tg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ OTA tail gate to vdd
XMo4 nx en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ PTAT mirror gates to vdd
XMo6 oc en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ Ic mirror gates to vdd
XMo5 ng enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ PTAT diode to vss
* ---- estimated wire loads ----
Cw_vref vref vss 20f  $ to the pump and the oscillator's parked segments, about 150 um
Cw_pg pg vss 3f
Cw_nck nck vss 1f
Cw_og og vss 2f
Cw_io ibias_osc vss 15f  $ to the oscillator, about 100 um
Cw_ic ibias_cp vss 5f
Cw_ir ibias_reg vss 5f
.ends bias
