* start: oscillator start-up with its regulator (wink-lock, row start_up)
*
* osc + osc_reg + osc_pk + bias + coil, loaded as in the loop: 20 fF PHY clock buffer a side and the
* divider's first stage (div_cml, enabled with the core, its outputs loaded by 10 fF for
* div_buf's inputs). ibias comes from the bias cell, which stays enabled through standby (the
* architecture's standby turns off osc, osc_reg, dividers, pump and arbiter, not bias): its own
* start-up from en takes ~150 ns, so it cannot follow osc_en. Codes: band 8, fine 512, ptrim 3;
* vref from the bias cell, vp on it; vg_trim at the corner's calibrated code.
*
* Cases:
*   pu    from the operating point with en low; en at 0.2 ns. Also the long-standby case (ls):
*         only leakage empties the floating tail node, which still holds 0.4-0.5 V after 48 ns
*         of standby (typ and slow, -40 C).
*   re32  re-enable after 32 ns of standby, the logic's least (DR-6). Not shorter: the latch
*         re-arms within ~3 ns, but vg and the gates fall with tau ~4-4.5 ns (slow), and after
*         24 ns t90 reads up to 0.07 ns earlier (typ -40 C, slow 27 and 125 C).
* Windows: pu 27.6 ns, the drift read's span ending 27.5 ns after enable; the settled swing in
* its last 5 ns, vg 10 ns after the step and after start falls (DR-8), the running current.
* re32 17 ns: at slow the swing is within 0.5 % of its last value by ~14 ns; its last 3 ns are
* checked.
* Kick (DR-10): 2 ns after each enable edge, when vg has reached the start level, a 10 ps
* triangular current pulse (8 uA peak) from tn to tp puts 40 aC on the tank: 0.1 mV differential
* on its ~0.4 pF, the kT/C noise that is on the tank at every instant. A kick at the enable edge
* itself would die in the tank (tau ~0.4 ns) before the core has gain, and the symmetric noiseless
* core would then start from numerical noise alone. The deck measures the kick (kick_mv).
* One fixed maximum step of 2.5 ps, trap (the 8 GHz oscillator is in the deck).
* benches/start_post.py reads start.dat and prints t90_ns (worst case), the swings, and the
* frequency's drift 25 ns after the first enable edge.

.param ten=0.2n tpu=27.6n tsby=32n tre1=17n
.param tsb={ten+tpu} tre={tsb+tsby} tend={tre+tre1} tkick={ten+2n} tkick2={tre+2n}
* the times, for the measures below
.csparam ten={ten} tsb={tsb} tre={tre} tend={tend} tkick={tkick} tkick2={tkick2}

vdd vdd 0 {vdd}
* the regulator's own supply, for its current
vreg vreg 0 {vdd}
ven en 0 pwl(0 0 {ten} 0 {ten+50p} {vdd} {tsb} {vdd} {tsb+50p} 0 {tre} 0 {tre+50p} {vdd})
xbias vdd ibosc ibcp vref vdd 0 bias
* vp held at vref, as the pump's hold does before the loop closes
evp vp 0 vref 0 1
* the pump's tail diode as the load of ibias_cp (two 25 uA units)
xmcp ibcp ibcp 0 0 sg13_lv_nmos w=16u l=2u ng=2 m=2 ad=4.24p as=4.24p pd=25.1u ps=25.1u
* the held amplitude code of this corner and temperature (the osc bench's calibration, the table
* in cells/top/vg_trim_table.sp, which the configuration hands to every deck), through kit buffers
xcode vgt0 vgt1 vgt2 vdd 0 vg_trim_code
xreg en vg start vgt0 vgt1 vgt2 vreg 0 osc_reg
* osc pins: tp tn vg vp vref ibias band0-3 fine0-9 ptrim0-2 start en vdd vss
xosc tp tn vg vp vref ibosc 0 0 0 vdd 0 0 0 0 0 0 0 0 0 vdd vdd vdd 0 start en vdd 0 osc
xcoil tp tn vdd coil
* the swing detector on the tank, as in the IP (its outputs unloaded here)
xpk tp tn en shi sok vdd 0 osc_pk
cphyp tp 0 20f
cphyn tn 0 20f
xdiv tp tn dop don en vdd 0 div_cml
cdop dop 0 10f
cdon don 0 10f
ikick tn tp pwl(0 0 {tkick} 0 {tkick+5p} 8u {tkick+10p} 0 {tkick2} 0 {tkick2+5p} 8u {tkick2+10p} 0)

.option method=trap

.control
save tp tn vg start xreg.step vreg#branch
* ======== from the operating point with en low; then 32 ns of standby ========
tran 2.5p $&tend 0 2.5p
* a failed meas keeps the old value: start each at a flag value and check it afterwards
let tstep1 = -999
let tstep2 = -999
let tsf1 = -999
let tsf2 = -999
let vgse1 = -999
let vgse2 = -999
let vgho1 = -999
let vgend1 = -999
let vgsf1 = -999
let irun = -999
let ioff = -999
let ioff0 = -999
let kick1 = -999
let kick2 = -999
meas tran tstep1 when v(xreg.step)=0.6 rise=1
meas tran tstep2 when v(xreg.step)=0.6 rise=2
meas tran tsf1 when v(start)=0.6 fall=1
meas tran tsf2 when v(start)=0.6 fall=2
meas tran vgse1 find v(vg) at=tstep1
meas tran vgse2 find v(vg) at=tstep2
let tho1 = tstep1 + 10n
meas tran vgho1 find v(vg) at=tho1
let tpe = tsb - 0.1n
meas tran vgend1 find v(vg) at=tpe
* and 10 ns after start fell (the hand-over's end, DR-8)
let tsfm1 = tsf1 + 10n
meas tran vgsf1 find v(vg) at=tsfm1
let tir = tpe - 4.5n
meas tran irun avg i(vreg) from=tir to=tpe
let tof1 = tre - 13n
let tof2 = tre - 1n
meas tran ioff avg i(vreg) from=tof1 to=tof2
let tof0 = ten - 0.05n
meas tran ioff0 avg i(vreg) from=0 to=tof0
let vdiff = v(tp) - v(tn)
* the kick's own response: its first 40 ps (a third of a cycle); later the core's growth adds in
let tk1 = tkick + 40p
let tk2 = tkick2 + 40p
meas tran kick1 max vdiff from=tkick to=tk1
meas tran kick2 max vdiff from=tkick2 to=tk2
let nfail = 0
if tstep1 = -999
  let nfail = nfail + 1
end
if tstep2 = -999
  let nfail = nfail + 1
end
if tsf1 = -999
  let nfail = nfail + 1
end
if tsf2 = -999
  let nfail = nfail + 1
end
if vgse1 = -999
  let nfail = nfail + 1
end
if vgse2 = -999
  let nfail = nfail + 1
end
if vgho1 = -999
  let nfail = nfail + 1
end
if vgend1 = -999
  let nfail = nfail + 1
end
if vgsf1 = -999
  let nfail = nfail + 1
end
if irun = -999
  let nfail = nfail + 1
end
if ioff = -999
  let nfail = nfail + 1
end
if ioff0 = -999
  let nfail = nfail + 1
end
if kick1 = -999
  let nfail = nfail + 1
end
if kick2 = -999
  let nfail = nfail + 1
end
if nfail > 0
  echo "ERROR: $&nfail measures failed"
  quit 1
end
let x = (tstep1 - ten - 25p) * 1e9
echo "step_ns = $&x"
let x = (tstep2 - tre - 25p) * 1e9
echo "step_ns_re32 = $&x"
let x = (tsf1 - tstep1) * 1e9
echo "handover_ns = $&x"
let x = vgse1 * 1000
echo "vg_step_end_mv = $&x"
let x = vgse2 * 1000
echo "vg_step_end_mv_re32 = $&x"
let x = vgho1 * 1000
echo "vg_handover_mv = $&x"
let x = (vgho1 - vgend1) * 1000
echo "vg_handover_err_mv = $&x"
let x = (vgsf1 - vgend1) * 1000
echo "vg_run_err_mv = $&x"
let x = -irun * 1e6
echo "ireg_run_ua = $&x"
let x = -ioff * 1e6
echo "ireg_off_ua = $&x"
let x = -ioff0 * 1e6
echo "ireg_off_ua_op = $&x"
let x = kick1 * 1000
echo "kick_mv = $&x"
let x = kick2 * 1000
echo "kick_mv_re32 = $&x"
linearize vdiff v(vg)
set wr_singlescale
set wr_vecnames
wrdata start.dat vdiff v(vg)

.endc
.end
