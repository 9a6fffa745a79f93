* wink-lock first closed loop: behavioural oscillator, divider, PFD, pump and arbiter; real pll_ctrl
*
* One deck (architecture 7, "Loop run"; the settling half of the specification's two-run form).
* Behavioural stand-ins (XSPICE digital models and B-sources) close the loop around the real
* pll_ctrl, run through d_cosim (Icarus), whose codes reach the oscillator through kit buffers.
*
*   oscillator  f = f0 + kband (band - 8) + kfine (fine - 512) + kvp kpt (vp - vref), d_osc
*               kpt = 0.6 + 0.8 ptrim / 7 (blocks.md: ptrim 0 -> 0.6 x, 7 -> 1.4 x)
*   divider     / 32 (d_fdiv)
*   PFD + pump  tri-state PFD of two d_dff, reset delay 150 ps; Icp into R || C to vref
*   arbiter     the reference edge samples fdiv: 1 = reference first (raise f); two decisions a
*               clk_dig cycle, bb0 of the cycle's first reference edge, bb1 of its second
*   logic       pll_ctrl (rtl/pll_ctrl.sv) through benches/logic/pll_ctrl_cosim.v
*
* Run: reset until 4 ns; presets loaded at 12-20 ns (plusargs in sim_args: band 8, ptrim 4,
* fine 512.0); open loop (hold) until loop_en rises at 36 ns (closed at the next clk_dig edge);
* at 47 ns the reference moves 30 ps early (first stepped edge at 48.05 ns); settles to 440 ns.
* Prints: preset_err_mhz (open-loop frequency less 8 GHz, absolute), lock_err_ps (largest |phase
* error| over the last 32 reference cycles), count_err (|oscillator cycles over ten reference
* cycles in lock less 320|), pe_first_ps (the error of the first stepped edge), run times.
* Writes loop_behav_phase.txt: one line a reference cycle (see the control block).
* Needs build/logic/pll_ctrl_cosim.vvp (sh benches/logic/build.sh).

* ---- loop parameters (first-cut numbers; benches/loop_tr.py sets them from the fit) ----------
.param fref=250meg                      $ reference
.param ndiv=32                          $ divider: 8.0 GHz / 250 MHz
.param f0=8.0g                          $ band 8, fine 512, vp = vref
.param kband=65meg                      $ band step (50-80 MHz budget)
.param kfine=175k                       $ fine LSB (<= 180 kHz budget)
.param kvp=270meg                       $ proportional varactor, Hz/V, at kpt = 1
.param vref_v=0.6                       $ vp's return and hold level
.param icp=300u                         $ pump current
.param rf=8k                            $ proportional filter R
.param cf=0.6p                          $ and C: pole 33 MHz
.param tpfd_rst=150p                    $ PFD reset delay (>= 120 ps, no dead zone)
.param tdig=100p                        $ pll_ctrl clock to output (synthesised flops)
.param t_en=36n                         $ loop_en rises (half a reference cycle off the edges)
.param t_step=47n                       $ the reference moves step_ps early (both refs low)
.param step_ps=30                       $ reference edge moved this much early
* The first reference edge is put on the first divided edge (1927.57 ps apart at phase 0, with
* the select's two gates), so the only phase error at closing is the step.
.param ref_phase=173.4813               $ deg, the reference's starting phase
.csparam tstop=440n                     $ run length, also read by the control block
.csparam fref_c=250meg                  $ the reference, for the control block

* One fixed maximum step of 2.5 ps (50 a cycle at 8 GHz), trap; d_cosim present: xtrtol set.
.option method=trap xtrtol=7

Vvdd vdd 0 {vdd}
Vref vrefn 0 {vref_v}                   $ bench stand-in for bias's vref

* ---- reference: 250 MHz, edges exact in time ------------------------------------------------------
* Two d_osc references, the second step_ps ahead; a select moves from the first to the second at
* t_step, while both are low, so every later edge is step_ps early. (A short frequency bump on
* one d_osc does not serve: d_osc drops a control change that starts and ends between its edges.)
Vrctl rctl 0 0                                                $ control: GHz above fref
Aref1 rctl ref1 refosc
Aref2 rctl ref2 refosc_early
.model refosc d_osc(cntl_array=[0 1] freq_array=[{fref} {fref+1g}] duty_cycle=0.5
+ init_phase={ref_phase} rise_delay=1p fall_delay=1p)
.model refosc_early d_osc(cntl_array=[0 1] freq_array=[{fref} {fref+1g}] duty_cycle=0.5
+ init_phase={ref_phase + step_ps*1e-12*fref*360} rise_delay=1p fall_delay=1p)
Vsel rsel 0 PWL(0 0 {t_step} 0 {t_step+50p} {vdd})
Asel [rsel] [sel] a2d
Aseln sel seln inv
Am1 [ref1 seln] rm1 and2
Am2 [ref2 sel] rm2 and2
Amux [rm1 rm2] ref_d or2
.model or2 d_or(rise_delay=1p fall_delay=1p)

* ---- oscillator: frequency from the buffered codes and vp -----------------------------------------
* Codes are read as a DAC reads them: each buffer output's share of vdd, weighted.
Bfine fine_code 0 V = (v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4) + 32*v(fine5)
+ + 64*v(fine6) + 128*v(fine7) + 256*v(fine8) + 512*v(fine9)) / {vdd}
Bband band_code 0 V = (v(band0) + 2*v(band1) + 4*v(band2) + 8*v(band3)) / {vdd}
Bptrim ptrim_code 0 V = (v(ptrim0) + 2*v(ptrim1) + 4*v(ptrim2)) / {vdd}
* Control: GHz above f0, so the map's zero (operating point, source stepping) is still 8 GHz.
Bctl octl 0 V = ({kband}*(v(band_code) - 8) + {kfine}*(v(fine_code) - 512)
+ + {kvp}*(0.6 + 0.8*v(ptrim_code)/7)*(v(vp) - {vref_v})) / 1g
Aosc octl osc_d vco
.model vco d_osc(cntl_array=[0 1] freq_array=[{f0} {f0+1g}] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p)

* ---- divider: / 32 --------------------------------------------------------------------------------
Adiv osc_d div_d div32
.model div32 d_fdiv(div_factor={ndiv} high_cycles={ndiv/2} i_count=0 rise_delay=1p fall_delay=1p)

* ---- clk_dig = ref / 2 -----------------------------------------------------------------------------
Aclk ref_d clk_dig div2
.model div2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1p fall_delay=1p)
Aclkn clk_dig clk_dign inv
Arefn ref_d ref_dn inv
.model inv d_inverter(rise_delay=1p fall_delay=1p)
Aone one pullup
.model pullup d_pullup(load=0)

* ---- tri-state PFD: up = reference leads ----------------------------------------------------------
Aup one ref_d null pfd_rst up upb dff
Adn one div_d null pfd_rst dn dnb dff
Arst [up dn] pfd_rst and_rst
.model dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model and_rst d_and(rise_delay={tpfd_rst} fall_delay=1p)

* ---- bang-bang arbiter, two decisions per clk_dig ---------------------------------------------------
* dec_n = 1 when fdiv was still low at the reference edge (reference first: raise f).
Adec div_d ref_d null null dec decn dff
* Retimed in the middle of each reference cycle: gA after the cycle's first edge, gB its second.
Aga [ref_dn clk_dig] ga and2
Agb [ref_dn clk_dign] gb and2
.model and2 d_and(rise_delay=1p fall_delay=1p)
Abb0 decn ga null null bb0 bb0n dff
Abb1 decn gb null null bb1 bb1n dff

* ---- bench controls of the logic ------------------------------------------------------------------
Vrst rstn 0 PWL(0 0 4n 0 4.05n {vdd})                        $ reset from 0, released at 4 ns
Vpl  pl   0 PWL(0 0 12n 0 12.05n {vdd} 20n {vdd} 20.05n 0)   $ one clk_dig edge of preset_load
Ven  len  0 PWL(0 0 {t_en} 0 {t_en+50p} {vdd})               $ close the loop
Actl_in [len pl rstn] [d_len d_pl d_rstn] a2d
.model a2d adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* ---- pll_ctrl (d_cosim, Icarus): one input and one output vector, MSB first ----------------------
Actrl [d_len d_pl d_rstn bb1 bb0 clk_dig]
+ [d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+  d_band3 d_band2 d_band1 d_band0 d_ptrim2 d_ptrim1 d_ptrim0 d_hold d_cp_en d_fine_edge
+  d_gear1 d_gear0] pll_ctrl
.model pll_ctrl d_cosim simulation="ivlng" delay={tdig}
+ sim_args=["$ROOT/build/logic/pll_ctrl_cosim.vvp" "+band=8" "+ptrim=4" "+fine=512.0"]

* ---- logic levels onto the analog pins: bridge, then kit buffers ------------------------------------
Actl_out [d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5 d_fine6 d_fine7 d_fine8 d_fine9
+         d_band0 d_band1 d_band2 d_band3 d_ptrim0 d_ptrim1 d_ptrim2 d_hold d_cp_en]
+        [a_fine0 a_fine1 a_fine2 a_fine3 a_fine4 a_fine5 a_fine6 a_fine7 a_fine8 a_fine9
+         a_band0 a_band1 a_band2 a_band3 a_ptrim0 a_ptrim1 a_ptrim2 a_hold a_cp_en] d2a
.model d2a dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)
Xbf0 fine0 a_fine0 vdd 0 sg13g2_buf_1
Xbf1 fine1 a_fine1 vdd 0 sg13g2_buf_1
Xbf2 fine2 a_fine2 vdd 0 sg13g2_buf_1
Xbf3 fine3 a_fine3 vdd 0 sg13g2_buf_1
Xbf4 fine4 a_fine4 vdd 0 sg13g2_buf_1
Xbf5 fine5 a_fine5 vdd 0 sg13g2_buf_1
Xbf6 fine6 a_fine6 vdd 0 sg13g2_buf_1
Xbf7 fine7 a_fine7 vdd 0 sg13g2_buf_1
Xbf8 fine8 a_fine8 vdd 0 sg13g2_buf_1
Xbf9 fine9 a_fine9 vdd 0 sg13g2_buf_1
Xbb0 band0 a_band0 vdd 0 sg13g2_buf_1
Xbb1 band1 a_band1 vdd 0 sg13g2_buf_1
Xbb2 band2 a_band2 vdd 0 sg13g2_buf_1
Xbb3 band3 a_band3 vdd 0 sg13g2_buf_1
Xbp0 ptrim0 a_ptrim0 vdd 0 sg13g2_buf_1
Xbp1 ptrim1 a_ptrim1 vdd 0 sg13g2_buf_1
Xbp2 ptrim2 a_ptrim2 vdd 0 sg13g2_buf_1
Xbh  hold a_hold vdd 0 sg13g2_buf_1
Xbc  cp_en a_cp_en vdd 0 sg13g2_buf_1
* Wire loads: about 20 um of route to the oscillator's code drivers each
Cw_f0 fine0 0 3f
Cw_f1 fine1 0 3f
Cw_f2 fine2 0 3f
Cw_f3 fine3 0 3f
Cw_f4 fine4 0 3f
Cw_f5 fine5 0 3f
Cw_f6 fine6 0 3f
Cw_f7 fine7 0 3f
Cw_f8 fine8 0 3f
Cw_f9 fine9 0 3f
Cw_b0 band0 0 3f
Cw_b1 band1 0 3f
Cw_b2 band2 0 3f
Cw_b3 band3 0 3f
Cw_p0 ptrim0 0 3f
Cw_p1 ptrim1 0 3f
Cw_p2 ptrim2 0 3f
Cw_h  hold 0 3f
Cw_c  cp_en 0 3f

* ---- pump and filter: Icp (up - dn) while cp_en, into R || C to vref; hold ties vp to vref ---------
Aupdn [up dn] [a_up a_dn] d2a_pfd
.model d2a_pfd dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
Bcp 0 vp I = {icp}*(v(a_up) - v(a_dn))*v(cp_en)/{vdd}
Bhold vp vrefn I = v(hold)/{vdd}*(v(vp) - v(vrefn))/100     $ 100 ohm tie while hold
Rf vp vrefn {rf}
Cf vp vrefn {cf}

* ---- edges for measurement (same bridge on both detector inputs, so their delays cancel) ----------
Ameas [ref_d div_d osc_d] [ref_a div_a osc_a] d2a_meas
.model d2a_meas dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)

.control
save v(ref_a) v(div_a) v(osc_a) v(vp) v(fine_code) v(band_code) v(ptrim_code) v(hold) v(cp_en)
tran 2.5p $&tstop 0 2.5p
rusage time

* -- open-loop frequency at the preset codes: 128 oscillator cycles between 20 and 36 ns --
meas tran t_pre trig v(osc_a) val=0.5 rise=161 targ v(osc_a) val=0.5 rise=289
let preset_f_mhz = 128 / t_pre / 1e6
let preset_err_mhz = abs(preset_f_mhz - 8000)
print preset_f_mhz preset_err_mhz

* -- phase error at the detector inputs, one line a reference cycle --
* loop_behav_phase.txt columns: cycle, reference edge (ns), divided edge minus reference edge (ps),
* fine code and vp - vref (mV) at the reference edge. Cycle 1 is the first reference edge
* (at 74 ps, left out: no divided edge before it to search from).
echo "# cycle t_ref_ns err_ps fine_code vp_mv" > loop_behav_phase.txt
let ncyc = floor(tstop * fref_c) - 1
let k = 2
let lock_err_ps = 0
let pe_first_ps = 0
let tlast = tstop - 32.5 / fref_c
while k le ncyc
  meas tran tr when v(ref_a)=0.5 rise=$&k
  let tfrom = tr - 2n
  meas tran td when v(div_a)=0.5 rise=1 td=$&tfrom
  let err = (td - tr) / 1p
  meas tran fc find v(fine_code) at=$&tr
  meas tran vpn find v(vp) at=$&tr
  let vpm = (vpn - 0.6) * 1000
  let trn = tr / 1n
  echo "$&k $&trn $&err $&fc $&vpm" >> loop_behav_phase.txt
  if tr gt tlast
    if abs(err) gt lock_err_ps
      let lock_err_ps = abs(err)
    end
  end
  if tr gt 47n
    if pe_first_ps = 0
      let pe_first_ps = err
    end
  end
  let k = k + 1
end

* -- oscillator cycles over ten reference cycles in lock, counted edge by edge --
* The window starts a quarter oscillator period after a reference edge, so edges lying on the
* reference edges in lock are not counted twice or missed.
let kc = ncyc - 12
let kc10 = kc + 10
meas tran tc1 when v(ref_a)=0.5 rise=$&kc
meas tran tc2 when v(ref_a)=0.5 rise=$&kc10
let w1 = tc1 + 31p
let w2 = tc2 + 31p
let hi = v(osc_a) gt 0.5
let np = length(hi)
let np1 = np - 1
let np2 = np - 2
let rises = (hi[1,$&np1] - hi[0,$&np2]) gt 0.5
let tt = time[1,$&np1]
let inwin = (tt gt w1) and (tt le w2)
let n_osc = mean(rises * inwin) * length(rises)
let count_err = abs(n_osc - 320)

print lock_err_ps pe_first_ps count_err n_osc
.endc

.end
