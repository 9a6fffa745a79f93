* div_tspc: true-single-phase-clock divide-by-2 with synchronous-release reset. Four in a chain,
* each clocked by the previous q; the first runs at 4.2 GHz at slow-hot, so all four use its sizes.
*
* Pins: ck      clock (CMOS), the state toggles on its rising edge
*       rst     active high. While high: s = 0, so q = 1 and qb = 0, statically (no dynamic node
*               left floating). Release is synchronous: after rst falls, the first rising ck edge
*               toggles q to 0; a ripple of four from q = 1111 then gives the first rising fdiv
*               edge 16 ck cycles (32 oscillator cycles) after that edge.
*       q qb    outputs; q drives the next stage's ck (or the detectors), qb is its complement
*       vdd vss
*
* Core (Yuan-Svensson 9-device TSPC flop with D = s, which is the inverted output, so it toggles):
*   stage 1 (p-latch):    x = not s while ck low, holds while ck high
*   stage 2 (precharged): y precharged high while ck low, y = not x on the rising edge
*   stage 3 (n-latch):    s = not y while ck high, holds while ck low
.subckt div_tspc ck rst q qb vdd vss

* reset inverter: minimum devices, rst is a slow level.
XMin rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMip rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* stage 1: three PMOS in series (rst, D, ck) pull x up within the ~119 ps low phase of 4.2 GHz at
* slow-hot, so each is 3 um; the NMOS pull-down is unclocked and needs only 1 um.
XMr1 n0 rst vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=0.68u ps=4.36u
XM1 n1 s n0 vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=0.68u ps=4.36u
XM2 x ck n1 vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=0.68u ps=4.36u
XM3 x s vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* reset: x low (its pull-up is cut by XMr1, so no fight), minimum size.
XMrx x rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* stage 2: precharge PMOS 2 um; the two-NMOS stack 2 um each discharges y in ~20 ps.
XM4 y ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=0.68u ps=3.36u
XM5 y x n2 vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=0.68u ps=3.36u
XM6 n2 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=0.68u ps=3.36u
* reset: keeps y high while ck rests high (later stages), minimum size.
XMry y rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* stage 3: PMOS 3 um and NMOS stack 2 um each, to drive s (D of stage 1 and the output inverter).
XM7 s y vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=0.68u ps=4.36u
XM8 s ck n3 vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=0.68u ps=3.36u
XM9 n3 y vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=0.68u ps=3.36u
* reset: s low (its pull-up XM7 is off since y is held high), minimum size.
XMrs s rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output: q = not s, N 2 um / P 4 um to drive the next stage's clock (~9 um of gates, ~14 fF)
* or the detectors' flop clock pins; qb = not q, minimum size (a light load only).
XMqn q s vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=0.68u ps=3.36u
XMqp q s vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u
XMbn qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMbp qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wires (estimate): inner nodes ~5 um, output ~20 um to the next stage
Cw_x x vss 0.5f
Cw_y y vss 0.5f
Cw_s s vss 0.5f
Cw_q q vss 2f
.ends div_tspc
