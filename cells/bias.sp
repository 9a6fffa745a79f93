* bias: en ibias_osc ibias_cp ibias_reg vref vtc fst vdd vss
* Reference currents, vref, the tank's temperature bias vtc, and the fast-start signal fst.
.subckt bias en ibias_osc ibias_cp ibias_reg vref vtc fst vdd vss
Xien enb en vdd vss sg13g2_inv_1
* ---- divider: 4 x 12 kohm rppd, 25 uA; vref = vdd/2 (Thevenin 12 kohm), vq = vdd/4 ----
XMsd dt enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ ~100 ohm: 0.2 % of the divider
XRd1 dt d3 vss rppd w=1u l=44u  $ 12 kohm unit; 1 um wide for matching between units
XRd2 d3 vref vss rppd w=1u l=44u
XRd3 vref vq vss rppd w=1u l=44u
XRd4 vq vss vss rppd w=1u l=44u
XCr vref vss cap_cmim w=26u l=26u  $ 1 pF: vref pole ~ 13 MHz with 12 kohm; settles to 1 mV ~ 80 ns after enable (the pump buffers it)
* ---- V/R: OTA holds vs = vq, Iref = vq / Rb ----
XRb vs vss vss rppd w=1u l=44u  $ same 12 kohm unit as the divider: Iref = vdd / 48 kohm = 25 uA
XM1 pg og vs vss sg13_lv_nmos w=8u l=1u ng=2 ad=2.12p as=2.12p pd=13.1u ps=13.1u  $ follower: Vgs ~ 0.45 V at 25 uA; its drain feeds the PMOS diode
* OTA, PMOS input (vq = 0.3 V is too low for an NMOS pair); ota output og drives M1's gate (~0.75 V)
XMa1 oa vq ot vdd sg13_lv_pmos w=8u l=1u ng=2 ad=2.12p as=2.12p pd=13.1u ps=13.1u  $ + input (vq); 5 uA, weak inversion
XMa2 og vs ot vdd sg13_lv_pmos w=8u l=1u ng=2 ad=2.12p as=2.12p pd=13.1u ps=13.1u  $ - input (vs): vs up -> og down
XMa3 oa oa vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ mirror load
XMa4 og oa vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMat ot tg vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ tail 10 uA
XMatd tg tg vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ tail diode
XRt tg te vss rppd w=0.5u l=110u  $ 55 kohm: (vdd - Vsg) / Rt ~ 10 uA; the OTA needs no start-up
XMte te en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ en: opens the tail bias
XCc og vss cap_cmim w=10u l=10u  $ 0.15 pF: dominant pole at the OTA output (loop stable with the follower)
* ---- PMOS mirror: 25 uA unit ----
XMpd pg pg vdd vdd sg13_lv_pmos w=12u l=2u ng=2 m=1 ad=3.18p as=3.18p pd=19.1u ps=19.1u  $ diode, unit 25 uA; L = 2 um for output resistance
XMpc ibias_cp pg vdd vdd sg13_lv_pmos w=12u l=2u ng=2 m=2 ad=3.18p as=3.18p pd=19.1u ps=19.1u  $ 50 uA to the pump's diode; V/R, so Icp.R tracks the filter's rppd
* ---- PTAT reference for the oscillator's tail ----
* PTAT since the coil's Q falls from 13 to 7.5 over -40..125 C and the swing is tail current x Rp
* Mn1 : Mn2 = 1 : 8 in weak inversion (~20 uA at 20u/0.5u), dV = n.Vt.ln 8 ~ 80 mV across Rs
XMn1 ng ng vss vss sg13_lv_nmos w=20u l=0.5u ng=2 ad=5.3p as=5.3p pd=22.6u ps=22.6u
XMn2 nx ng ns vss sg13_lv_nmos w=160u l=0.5u ng=16 ad=42.4p as=42.4p pd=180u ps=180u
XRs ns vss vss rppd w=1u l=16u  $ ~4.4 kohm: 20 uA at 27 C; rppd's small tc keeps the PTAT slope
XMp1 ng nx vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=2.12p as=2.12p pd=13.1u ps=13.1u
XMp2 nx nx vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=2.12p as=2.12p pd=13.1u ps=13.1u  $ diode on the degenerated side
XMpt ibias_osc nx vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=5 ad=2.12p as=2.12p pd=13.1u ps=13.1u  $ 5 units: ~100 uA at typical, 1.67x over T
* ---- ibias_reg: 2 PTAT units less 0.8 of the V/R unit, ~20 uA at typical, 11 at -40 C, 33 at
* 125 C: osc_reg's run level must rise faster than PTAT, with the tail's Vdsat ----
XMpr ibias_reg nx vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=2 ad=2.12p as=2.12p pd=13.1u ps=13.1u  $ 40 uA PTAT
XMpk nck pg vdd vdd sg13_lv_pmos w=12u l=2u ng=2 m=1 ad=3.18p as=3.18p pd=19.1u ps=19.1u  $ one V/R unit, 25 uA
XMnk nck nck vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.5p as=1.5p pd=10.6u ps=10.6u  $ its diode
XMns ibias_reg nck vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ 0.8 of it, 20 uA, sunk
* ---- vtc: the PTAT unit less a V/R share across rppd, then a filter two decades below the loop bandwidth ----
XMpv vt0 nx vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1 ad=2.12p as=2.12p pd=13.1u ps=13.1u  $ one unit, ~20 uA; at slow 125 C only ~50 mV above its Vdsat
XMnv vt0 nck vss vss sg13_lv_nmos w=2.8u l=1u ng=1 ad=0.95p as=0.95p pd=6.28u ps=6.28u  $ 0.56 of the V/R unit by width (9-12 uA at slow)
XRv vt0 vss vss rppd w=0.5u l=147u  $ ~80 kohm: 3.3 mV/K at typical; the sunk share sets the offset
XRvf vt0 vtc vss rhigh w=0.5u l=735u  $ 2 Mohm: the PTAT unit's flicker, times 80 kohm, sets vtc's term in the jitter
XCvf vtc vss cap_cmim w=36.5u l=36.5u  $ 2 pF: pole ~38 kHz
XMfn vt0 fst vtc vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ fast-start switch across XRvf
XMfp vt0 fstb vtc vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ its charge ~0.3 mV on 2 pF
* ---- fast start: fst from en until a V/R current ramps a cmim to an inverter's threshold ----
XMft tmr pg vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ 1/48 of the V/R unit, ~0.5 uA
XCft tmr vss cap_cmim w=32.5u l=32.5u  $ ~1.6 pF: t = C.Vm.4Rb/vdd, no vdd term
XMfr tmr enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ reset while en low
Xfi tmrb tmr vdd vss sg13g2_inv_1  $ threshold
Xfa fst en tmrb vdd vss sg13g2_and2_1  $ low while en low
Xfb fstb fst vdd vss sg13g2_inv_1
* start-up: su stays high while the loop carries no current and pulls nx down; once ng is up,
* Msu1 (a copy of Mn1, ~10 uA) overpowers the weak pull-up and su falls to a few mV
XMsu1 su ng vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=2.65p as=2.65p pd=12.6u ps=12.6u
XMsu2 su vss vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.2u ps=1.2u  $ ~1 uA pull-up
XMsu3 nx su nsu vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsu4 nsu en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Cw_su su vss 1f
Cw_nx nx vss 3f
* ---- off state ----
XMo1 og enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ follower gate to vss
XMo2 pg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ mirror gates to vdd
XMo3 tg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ OTA tail gate to vdd
XMo4 nx en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ PTAT mirror gates to vdd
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
