* wink-lock fit: the pump's up and down currents, the filter's R and vp's whole capacitance
*
* bias + cp as in the loop, with the oscillator's proportional varactor as vp's load (the osc cell,
* en low, band 8 fine 512 ptrim 3, on its coil). vp is held by Vvp at vref0 + dv, vref0 being the
* bias cell's vref with vp free (printed by cp_noise.sp, in cp_i_vref.inc): vref is a weak node, so
* vp must not follow it.
*   i(Vvp) > 0 is current that the pump pushes into vp.
*   states: off (up = dn = 0), up (up = 1), dn (dn = 1); dv = -0.15, 0, +0.15 V each.
*   Icp_up = i_up - i_off, Icp_dn = i_off - i_dn, R = -0.3 V / (i_off(+) - i_off(-)),
*   C = Im Y(vp) / w at 100 MHz from the .ac with the pump off.

.include fit_header.inc
.include cp_i_vref.inc

.param st_up=0 st_dn=0
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vhold hold 0 0
Vup up 0 {st_up*vdd}
Vupb upb 0 {(1-st_up)*vdd}
Vdn dn 0 {st_dn*vdd}
Vdnb dnb 0 {(1-st_dn)*vdd}
Xbias en ibias_osc ibias_cp ibias_reg vref vtc fst vdd 0 bias
Rosc ibias_osc 0 5k                      $ the oscillator's diode stand-in
Rreg ibias_reg 0 20k                     $ the regulator's run branch stand-in
Xcp up upb dn dnb vp vref ibias_cp en hold vdd 0 cp
Vfix vrb 0 dc {vref0}
Vvp vp vrb dc 0 ac 1
* the oscillator as vp's load: en low, mid codes (band 8 = 1000b, fine 512 = bit 9, ptrim 3 = 011b),
* the held tail_trim
Vlo lo 0 0
Vhi hi 0 {vdd}
Xtc t0 t1 t2 t3 vdd 0 tail_code
Xosc tp tn lo vp vref lo vtc lo lo lo hi lo lo lo lo lo lo lo lo lo hi hi hi lo t0 t1 t2 t3 lo lo fst vdd 0 osc
Xcoil tp tn vdd coil

.control
dc Vvp -0.15 0.15 0.15
wrdata cp_off.dat i(Vvp)
ac lin 1 100meg 100meg
wrdata cp_ac.dat i(Vvp)
alterparam st_up=1
reset
dc Vvp -0.15 0.15 0.15
wrdata cp_up.dat i(Vvp)
alterparam st_up=0
alterparam st_dn=1
reset
dc Vvp -0.15 0.15 0.15
wrdata cp_dn.dat i(Vvp)
quit
.endc
.end
