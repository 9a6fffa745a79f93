* start: oscillator start-up with its regulator (wink-lock, row start_up)
*
* osc + osc_reg + osc_pk + bias + coil, loaded as in the loop: 20 fF PHY clock buffer a side and the
* divider's first stage (div_cml, enabled with the core, its outputs loaded by 10 fF for
* div_buf's inputs). ibias, ibias_reg, vref and vtc come from the bias cell, which stays enabled
* through standby (wink-lock architecture, section 2: its own start takes ~150 ns, and vtc's
* filter longer). Codes: band 8, fine 512, ptrim 3; tail_trim the corner's held code.
*
* Cases:
*   pu    from the operating point with en low (the state after a long standby); en at 0.2 ns.
*   re32  re-enable after 32 ns of standby, the logic's least (DR-6).
* Windows of 34 ns each: the step (8-15 ns), the hand-over (7-12 ns) and 5 ns more end by ~32 ns at
* slow 125 C; the settled swing is read in the last 5 ns, after start has fallen.
* The regulator's figures (DR-8): the step's length and the hand-over's; the start level (vg over
* the step's last ns) against the pair's own threshold (PSP vth of xm1, with its drain and back
* bias, same span); vg less its run level 5 ns after the step and 5 ns after start falls. The run
* level is the run branch's node vr at rest before each enable (the level vg is handed to, with
* no DC current in the gates); vg over the window's last ns is printed beside it.
* Kick (DR-10): 2 ns after each enable edge, once the core has gain, a 10 ps triangular current
* pulse (8 uA peak) from tn to tp puts 40 aC on the tank: 0.1 mV differential on its ~0.4 pF, the
* kT/C noise that is on the tank at every instant. A kick at the enable edge itself would die in
* the tank (tau ~0.4 ns) before the core has gain, and the symmetric noiseless core would then
* start from numerical noise alone. The deck measures the kick (kick_mv).
* One fixed maximum step of 2.5 ps, trap (the 8 GHz oscillator is in the deck).
* benches/start_post.py reads start.dat and prints t90_ns (worst case), the swings, and the
* frequency's drift at the end of pu's window.

.param ten=0.2n tpu=34n tsby=32n tre1=34n
.param tsb={ten+tpu} tre={tsb+tsby} tend={tre+tre1} tkick={ten+2n} tkick2={tre+2n}
* the times, for the measures below
.csparam ten={ten} tsb={tsb} tre={tre} tend={tend} tkick={tkick} tkick2={tkick2}

vdd vdd 0 {vdd}
* the regulator's own supply, for its current
vreg vreg 0 {vdd}
ven en 0 pwl(0 0 {ten} 0 {ten+50p} {vdd} {tsb} {vdd} {tsb+50p} 0 {tre} 0 {tre+50p} {vdd})
xbias vdd ibosc ibcp ibreg vref vtc fst vdd 0 bias
* vp held at vref, as the pump's hold does before the loop closes
evp vp 0 vref 0 1
* the pump's tail diode as the load of ibias_cp (two 25 uA units)
xmcp ibcp ibcp 0 0 sg13_lv_nmos w=16u l=2u ng=2 m=2 ad=4.24p as=4.24p pd=25.1u ps=25.1u
* the held tail code of this corner and temperature (benches/tail_codes.py's table, handed to
* every deck by the configuration), through kit inverters
xtc tt0 tt1 tt2 tt3 vdd 0 tail_code
xreg en vg start ibreg vreg 0 osc_reg
* osc pins: tp tn vg vp vref ibias vtc band0-3 fine0-9 ptrim0-2 tail_trim0-3 start en vdd vss
xosc tp tn vg vp vref ibosc vtc 0 0 0 vdd 0 0 0 0 0 0 0 0 0 vdd vdd vdd 0 tt0 tt1 tt2 tt3
+ start en vdd 0 osc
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
save tp tn vg start xreg.step xreg.vr vreg#branch @n.xosc.xm1.nsg13_lv_nmos[vth]
* ======== from the operating point with en low; then 32 ns of standby ========
tran 2.5p $&tend 0 2.5p
let vth1 = @n.xosc.xm1.nsg13_lv_nmos[vth]
* a failed meas keeps the old value: start each at a flag value and check it afterwards
let tstep1 = -999
let tstep2 = -999
let tsf1 = -999
let tsf2 = -999
let vgs1 = -999
let vgs2 = -999
let vths1 = -999
let vths2 = -999
let vgst1 = -999
let vgst2 = -999
let vgsf1 = -999
let vgsf2 = -999
let vgrun1 = -999
let vgrun2 = -999
let vr1 = -999
let vr2 = -999
let irun = -999
let ioff = -999
let ioff0 = -999
let kick1 = -999
let kick2 = -999
meas tran tstep1 when v(xreg.step)=0.6 rise=1
meas tran tstep2 when v(xreg.step)=0.6 rise=2
meas tran tsf1 when v(start)=0.6 fall=1
meas tran tsf2 when v(start)=0.6 fall=2
if tsf1 = -999 or tsf2 = -999 or tstep1 = -999 or tstep2 = -999
  echo "ERROR: no step or no fall of start in a case"
  quit 1
end
* every read of vg is a mean over 0.5-1 ns (vg carries the gates' 2f ripple, about 10 mV)
* the start level and the pair's own threshold over the step's last ns
let ta = tstep1 - 1n
let tb = tstep1 - 0.1n
meas tran vgs1 avg v(vg) from=ta to=tb
meas tran vths1 avg vth1 from=ta to=tb
let ta = tstep2 - 1n
let tb = tstep2 - 0.1n
meas tran vgs2 avg v(vg) from=ta to=tb
meas tran vths2 avg vth1 from=ta to=tb
* vg 5 ns after the step (the level handed from start to run) and 5 ns after start falls
let ta = tstep1 + 4.75n
let tb = tstep1 + 5.25n
meas tran vgst1 avg v(vg) from=ta to=tb
let ta = tstep2 + 4.75n
let tb = tstep2 + 5.25n
meas tran vgst2 avg v(vg) from=ta to=tb
let ta = tsf1 + 4.75n
let tb = tsf1 + 5.25n
let tc = tsb - 1n
if tb > tc
  echo "ERROR: pu's window ends before vg's read 5 ns after start falls"
  quit 1
end
meas tran vgsf1 avg v(vg) from=ta to=tb
let ta = tsf2 + 4.75n
let tb = tsf2 + 5.25n
let tc = tend - 1n
if tb > tc
  echo "ERROR: re32's window ends before vg's read 5 ns after start falls"
  quit 1
end
meas tran vgsf2 avg v(vg) from=ta to=tb
* vg over each window's last ns; the run level, the run branch's node vr at rest before each enable
let ta = tsb - 1n
let tb = tsb - 0.05n
meas tran vgrun1 avg v(vg) from=ta to=tb
let ta = tend - 1n
let tb = tend - 0.05n
meas tran vgrun2 avg v(vg) from=ta to=tb
let tb = ten - 0.05n
meas tran vr1 avg v(xreg.vr) from=0 to=tb
let ta = tre - 1n
let tb = tre - 0.05n
meas tran vr2 avg v(xreg.vr) from=ta to=tb
* the regulator's own current: running (after start fell), in standby, at the operating point
let ta = tsb - 4.5n
let tb = tsb - 0.1n
meas tran irun avg i(vreg) from=ta to=tb
let ta = tre - 13n
let tb = tre - 1n
meas tran ioff avg i(vreg) from=ta to=tb
let tb = ten - 0.05n
meas tran ioff0 avg i(vreg) from=0 to=tb
let vdiff = v(tp) - v(tn)
* the kick's own response: its first 40 ps (a third of a cycle); later the core's growth adds in
let tk1 = tkick + 40p
let tk2 = tkick2 + 40p
meas tran kick1 max vdiff from=tkick to=tk1
meas tran kick2 max vdiff from=tkick2 to=tk2
let nfail = 0
if vgs1 = -999 or vgs2 = -999 or vths1 = -999 or vths2 = -999
  let nfail = nfail + 1
end
if vgst1 = -999 or vgst2 = -999 or vgsf1 = -999 or vgsf2 = -999
  let nfail = nfail + 1
end
if vgrun1 = -999 or vgrun2 = -999 or vr1 = -999 or vr2 = -999
  let nfail = nfail + 1
end
if irun = -999 or ioff = -999 or ioff0 = -999 or kick1 = -999 or kick2 = -999
  let nfail = nfail + 1
end
if nfail > 0
  echo "ERROR: a measure failed in $&nfail of its groups"
  quit 1
end
let x = (tstep1 - ten - 25p) * 1e9
echo "step_ns = $&x"
let x = (tstep2 - tre - 25p) * 1e9
echo "step_ns_re32 = $&x"
let x = (tsf1 - tstep1) * 1e9
echo "handover_ns = $&x"
let x = (tsf2 - tstep2) * 1e9
echo "handover_ns_re32 = $&x"
let x = vgs1 * 1000
echo "vg_start_mv = $&x"
let x = vgs2 * 1000
echo "vg_start_mv_re32 = $&x"
let x = vths1 * 1000
echo "pair_vth_mv = $&x"
let x = vths2 * 1000
echo "pair_vth_mv_re32 = $&x"
let x = (vgs1 - vths1) * 1000
echo "start_over_vth_mv = $&x"
let x = (vgs2 - vths2) * 1000
echo "start_over_vth_mv_re32 = $&x"
let x = vgrun1 * 1000
echo "vg_run_mv = $&x"
let x = vgrun2 * 1000
echo "vg_run_mv_re32 = $&x"
let x = vr1 * 1000
echo "vr_mv = $&x"
let x = vr2 * 1000
echo "vr_mv_re32 = $&x"
* vg less its run level, 5 ns after the step and 5 ns after start falls; the worst of the four
let e1 = (vgst1 - vr1) * 1000
let e2 = (vgst2 - vr2) * 1000
let e3 = (vgsf1 - vr1) * 1000
let e4 = (vgsf2 - vr2) * 1000
echo "vg_err_step5_mv = $&e1"
echo "vg_err_step5_mv_re32 = $&e2"
echo "vg_err_start5_mv = $&e3"
echo "vg_err_start5_mv_re32 = $&e4"
let x = abs(e1)
if abs(e2) gt x
  let x = abs(e2)
end
if abs(e3) gt x
  let x = abs(e3)
end
if abs(e4) gt x
  let x = abs(e4)
end
echo "vg_err_worst_mv = $&x"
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
