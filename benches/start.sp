* start: oscillator start-up with its regulator (wink-lock, row start_up)
*
* osc + osc_reg + osc_pk + bias + coil, loaded as in the loop: 20 fF PHY clock buffer a side and the
* divider's first stage (div_cml, enabled with the core, its outputs loaded by 10 fF for
* div_buf's inputs). ibias, ibias_reg, vref, vtc and fst come from the bias cell; its enable is a
* port source through a kit buffer. Codes: band 8, fine 512, ptrim 3; tail_trim the corner's
* held code.
*
* Cases, in two transients:
*   pu    from the operating point with the bias on and osc's en low: the state at the logic's
*         osc_en, 3.0 us after the bias's enable, and after a long standby; en at 0.2 ns. Its
*         100 ns window holds the calibration's reads (60-100 ns), where the tail line is read.
*   re32  re-enable after 32 ns of standby, the logic's least (DR-6).
*   cold  from the bias off: its enable at 0.2 ns, osc's en low to 3.1 us. The filtered lines
*         (tail gate line, run level, vtc) are read when fst falls and at 3.0 us against pu's
*         operating point, which pu therefore starts from. The core does not run here, so this
*         transient alone takes a 1 ns step; every step with the 8 GHz core running is 2.5 ps.
* re32's window of 44 ns, inside the logic's 48 ns wait, holds the step (8-15 ns), the hand-over
* (7-12 ns) and the swing's settling after it; each settled swing is read in its window's last
* 5 ns, after start has fallen.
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
* trap; benches/start_post.py reads start.dat and prints t90_ns (worst case), the swings, and the
* frequency's drift at the end of pu's window.

* cold = 1: the bias's own start; osc's en edges then lie past the transient's end
.param cold=0
.param ten={0.2n + cold} tpu=100n tsby=32n tre1=44n
.param tsb={ten+tpu} tre={tsb+tsby} tend={tre+tre1} tkick={ten+2n} tkick2={tre+2n}
* the times, for the measures below
.csparam ten={ten} tsb={tsb} tre={tre} tend={tend} tkick={tkick} tkick2={tkick2}

vdd vdd 0 {vdd}
* the regulator's own supply, for its current
vreg vreg 0 {vdd}
ven en 0 pwl(0 0 {ten} 0 {ten+50p} {vdd} {tsb} {vdd} {tsb+50p} 0 {tre} 0 {tre+50p} {vdd})
vben bias_en 0 pwl(0 {vdd*(1-cold)} 0.2n {vdd*(1-cold)} 0.25n {vdd})
xbb ben bias_en vdd 0 sg13g2_buf_1
xbias ben ibosc ibcp ibreg vref vtc fst vdd 0 bias
* vp held at vref, as the pump's hold does before the loop closes
evp vp 0 vref 0 1
* the pump's tail diode as the load of ibias_cp (two 25 uA units)
xmcp ibcp ibcp 0 0 sg13_lv_nmos w=16u l=2u ng=2 m=2 ad=4.24p as=4.24p pd=25.1u ps=25.1u
* the held tail code of this corner and temperature (benches/tail_codes.py's table, handed to
* every deck by the configuration), through kit inverters
xtc tt0 tt1 tt2 tt3 vdd 0 tail_code
xreg en vg start ibreg fst vreg 0 osc_reg
* osc pins: tp tn vg vp vref ibias vtc band0-3 fine0-9 ptrim0-2 tail_trim0-3 start en fst vdd vss
xosc tp tn vg vp vref ibosc vtc 0 0 0 vdd 0 0 0 0 0 0 0 0 0 vdd vdd vdd 0 tt0 tt1 tt2 tt3
+ start en fst vdd 0 osc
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
save tp tn vg start xreg.step xreg.vr xreg.vrf xosc.ntg xosc.sh vtc fst vreg#branch @n.xosc.xm1.nsg13_lv_nmos[vth]
* ======== pu and re32: from the operating point with the bias on and en low ========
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
* ---- the tail gate line (fast start from en) and the run level's filter ----
let ntg0 = -999
let ntg60 = -999
let ntg100 = -999
let ntgre = -999
let ntgpk = -999
let vrf1 = -999
let tsh = -999
let tb = ten - 0.05n
meas tran ntg0 avg v(xosc.ntg) from=0 to=tb
meas tran vrf1 avg v(xreg.vrf) from=0 to=tb
let ta = ten + 60n
let tb = ten + 61n
meas tran ntg60 avg v(xosc.ntg) from=ta to=tb
let ta = ten + 99n
let tb = ten + 100n
meas tran ntg100 avg v(xosc.ntg) from=ta to=tb
let ta = tend - 1n
let tb = tend - 0.05n
meas tran ntgre avg v(xosc.ntg) from=ta to=tb
let dntg = v(xosc.ntg) - ntg0
let adntg = abs(dntg)
let tb = ten + 100n
meas tran ntgpk max adntg from=ten to=tb
meas tran tsh when v(xosc.sh)=0.6 fall=1
if ntg0 = -999 or ntg60 = -999 or ntg100 = -999 or ntgre = -999 or ntgpk = -999 or vrf1 = -999 or tsh = -999
  echo "ERROR: a measure of the tail line, vrf or the line's short failed"
  quit 1
end
let x = (tsh - ten) * 1e9
echo "tail_short_ns = $&x"
* the line's step: at the calibration's first read against its level before enable
let x = (ntg60 - ntg0) * 1000
echo "tail_line_step_mv = $&x"
let x = (ntg100 - ntg60) * 1000
echo "tail_line_cal_mv = $&x"
let x = ntgpk * 1000
echo "tail_line_peak_mv = $&x"
let x = (ntgre - ntg0) * 1000
echo "tail_line_re32_mv = $&x"
* vrf less vr at rest: the leakage into the run level's filter resistor
let x = (vrf1 - vr1) * 1000
echo "vrf_offset_mv = $&x"
set ntg0s = "$&ntg0"
set vrf0s = "$&vrf1"
set vr0s = "$&vr1"
meas tran vtc0 avg v(vtc) from=0 to=0.1n
set vtc0s = "$&vtc0"
linearize vdiff v(vg)
set wr_singlescale
set wr_vecnames
wrdata start.dat vdiff v(vg)

* ======== cold: the bias from off, osc's en low; the lines against pu's operating point ========
alterparam cold=1
reset
tran 1n 3.1u 0 1n
let tfst = -999
let nf = -999
let rf = -999
let vf = -999
let n3 = -999
let r3 = -999
let v3 = -999
meas tran tfst when v(fst)=0.6 fall=1
if tfst = -999
  echo "ERROR: fst does not fall within 3.1 us of the bias's enable"
  quit 1
end
let tf = tfst + 2n
meas tran nf find v(xosc.ntg) at=tf
meas tran rf find v(xreg.vrf) at=tf
meas tran vf find v(vtc) at=tf
meas tran n3 find v(xosc.ntg) at=3.0u
meas tran r3 find v(xreg.vrf) at=3.0u
meas tran v3 find v(vtc) at=3.0u
if nf = -999 or rf = -999 or vf = -999 or n3 = -999 or r3 = -999 or v3 = -999
  echo "ERROR: a read of the cold case failed"
  quit 1
end
let x = (tfst - 0.2n) * 1e6
echo "fst_us = $&x"
let x = (nf - $ntg0s) * 1000
echo "cold_tail_line_fst_mv = $&x"
let x = (rf - $vrf0s) * 1000
echo "cold_vrf_fst_mv = $&x"
let x = (vf - $vtc0s) * 1000
echo "cold_vtc_fst_mv = $&x"
let x = (n3 - $ntg0s) * 1000
echo "cold_tail_line_mv = $&x"
let x = (r3 - $vrf0s) * 1000
echo "cold_vrf_mv = $&x"
let x = (v3 - $vtc0s) * 1000
echo "cold_vtc_mv = $&x"

.endc
.end
