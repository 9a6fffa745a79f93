* pfd: detectors and pump of wink-lock together (rows static_phase and ref_spur); run by
* benches/pfd_bench.py, which sets the skew parameters and reads pfd.dat.
* ref_in + pfd + bbpd + cp (its filter inside) + bias, with the oscillator's proportional varactor
* alone as vp's load (subcircuit prop_load below: the devices of cells/osc.sp's "proportional
* varactor in ptrim segments", ptrim 3, tank nodes at their DC level vdd, not averaged over the
* 8 GHz swing). The whole osc cell as the load costs 2.8 x the run time for the same load on vp.
* Reference: a bench source through 50 ohm, 50 ps edges, 250 MHz, into ref_in. Divided input: a
* second such source, its rising edge k skewed by s_k against reference edge k, through 50 ohm into
* a second ref_in, whose ref output stands for the divider's last CMOS stage: the div edge then has
* the ref edge's shape, delay and load (its route Cw_ref inside ref_in); its clk_dig is unused.
* The skews s_k and the run length come from pfd_div.inc, written by the script in its run folder:
* an ascending list of skews (one a cycle) for the static phase, or one held skew for the spur.
* Skew = div minus ref at the detector inputs, > 0 when ref leads (up pulses, bb = 1).
.param fref=250meg
.param tref={1/fref}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vho hold 0 0
vlo lo 0 0
vhi hi 0 {vdd}
* ---- stimuli: two sources through 50 ohm, 50 ps edges ----
vrs rs 0 pulse(0 {vdd} 1n 50p 50p {tref/2-50p} {tref})
rrs rs refin 50
.include pfd_div.inc
rds ds divin 50
* ---- the circuit ----
Xrin refin ref clk_dig vdd 0 ref_in
Xdin divin div clk_nc vdd 0 ref_in
Xpfd ref div en up upb dn dnb vdd 0 pfd
Xbbpd ref div clk_dig en bb0 bb1 vdd 0 bbpd
Xbias en ibias_osc ibias_cp vref vdd 0 bias
Xcp up upb dn dnb vp vref ibias_cp en hold vdd 0 cp
* the oscillator's proportional varactor as vp's load; ibias_osc into the oscillator's tail diode
Xvl vp vref hi hi lo vdd 0 prop_load
XMosc ibias_osc ibias_osc 0 0 sg13_lv_nmos w=8u l=0.26u ng=4 ad=1.52p as=2.12p pd=1.52u ps=6.12u
* prop_load: copied from cells/osc.sp (proportional varactor and its ptrim segments), tank at vdd
.subckt prop_load vp vref ptrim0 ptrim1 ptrim2 vdd vss
XMP1 vp vdd vp vss sg13_lv_nmos w=7u l=0.26u ng=4 ad=1.33p as=1.86p pd=1.52u ps=5.62u
XMP2 vp vdd vp vss sg13_lv_nmos w=7u l=0.26u ng=4 ad=1.33p as=1.86p pd=1.52u ps=5.62u
XIP0 np0 ptrim0 vdd vss sg13g2_inv_1
XMS0A s0 vdd s0 vss sg13_lv_nmos w=1.3u l=0.26u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
XMS0B s0 vdd s0 vss sg13_lv_nmos w=1.3u l=0.26u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
XT0N vp ptrim0 s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XT0P vp np0 s0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XR0N vref np0 s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XR0P vref ptrim0 s0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XIP1 np1 ptrim1 vdd vss sg13g2_inv_1
XMS1A s1 vdd s1 vss sg13_lv_nmos w=2.6u l=0.26u ng=2 ad=0.494p as=0.884p pd=0.76u ps=3.96u
XMS1B s1 vdd s1 vss sg13_lv_nmos w=2.6u l=0.26u ng=2 ad=0.494p as=0.884p pd=0.76u ps=3.96u
XT1N vp ptrim1 s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XT1P vp np1 s1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XR1N vref np1 s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XR1P vref ptrim1 s1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XIP2 np2 ptrim2 vdd vss sg13g2_inv_1
XMS2A s2 vdd s2 vss sg13_lv_nmos w=5.2u l=0.26u ng=4 ad=0.988p as=1.38p pd=1.52u ps=4.72u
XMS2B s2 vdd s2 vss sg13_lv_nmos w=5.2u l=0.26u ng=4 ad=0.988p as=1.38p pd=1.52u ps=4.72u
XT2N vp ptrim2 s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XT2P vp np2 s2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XR2N vref np2 s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XR2P vref ptrim2 s2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw_vp vp vss 20f  $ the route from the pump to the varactor, about 100 um
.ends prop_load
* the logic's load on bb0/bb1 and clk_dig is inside bbpd and ref_in (Cw_*)
.options method=trap
.tran 1p {tstop} 0 50p
.control
run
set wr_singlescale
set wr_vecnames
wrdata pfd.dat v(ref) v(div) v(clk_dig) v(bb0) v(bb1) v(vp) v(xcp.vr) v(vref)
.endc
.end
