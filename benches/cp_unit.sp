* cp_unit: the charge pump and bias at one corner.
* Prints Icp up and down at vp = vref and vref +- 0.15 V, up/dn mismatch, vref, the filter R, the
* bias power and currents, hold, and the pump's output noise into the filter (.noise at its bias
* point with both sources steered into vp, as in the pfd's reset pulse, and with both steered away).
* Static currents: switches held by DC levels, vp forced against vref; each current is the change
* from the state with both sources in the dummy node, which also takes out the filter R's current.
vdd vdd 0 {vdd}
ven en 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 0
vho hold 0 0
* vp = bias's vref + the swept offset (an ideal VCVS: a bench stimulus)
evp vpe 0 vref 0 1
vvp vp vpe 0
vic ibias_cp icp 0
vio ibias_osc iosc 0
vddb vddb 0 {vdd}
Xbias en ibias_osc ibias_cp ibias_reg vref vtc fst vddb 0 bias
Xcp up upb dn dnb vp vref icp en hold vdd 0 cp
* the oscillator's tail diode as ibias_osc's load (two pump units: 100 uA)
XMosc iosc iosc 0 0 sg13_lv_nmos w=16u l=2u ng=2 m=2 ad=4.24p as=4.24p pd=25.1u ps=25.1u
* osc_reg's run branch as ibias_reg's load (R_off, diode, foot switch)
XRreg ibias_reg rreg 0 rppd w=1u l=16.1u
XMreg rreg rreg nreg 0 sg13_lv_nmos w=1.6u l=0.26u ad=0.48p as=0.48p pd=3.8u ps=3.8u
XMregs nreg vdd 0 0 sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* a second pump and bias with vp free, for hold and .noise
vddn vddn 0 {vdd} ac 1
vupn upn 0 {vdd}
vupbn upbn 0 0
vdnn dnn 0 {vdd}
vdnbn dnbn 0 0
vhon holdn 0 0
Xbiasn en iosn icn iregn vrefn vtcn fstn vddn 0 bias
Xcpn upn upbn dnn dnbn vpn vrefn icn en holdn vddn 0 cp
XMoscn iosn iosn 0 0 sg13_lv_nmos w=16u l=2u ng=2 m=2 ad=4.24p as=4.24p pd=25.1u ps=25.1u
XRregn iregn rregn 0 rppd w=1u l=16.1u
XMregn rregn rregn nregn 0 sg13_lv_nmos w=1.6u l=0.26u ad=0.48p as=0.48p pd=3.8u ps=3.8u
XMregsn nregn vdd 0 0 sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
.options sparse
.control
set noaskquit
* each source alone into vp, the other switched away from both nodes (this is a static test, and the
* buffer is not sized to carry Icp into the dummy node in DC): dc1 none, dc2 up, dc3 dn
alter vup dc = 1.2
dc vvp -0.15 0.15 0.15
alter vupb dc = 0
dc vvp -0.15 0.15 0.15
alter vupb dc = 1.2
alter vdn dc = 1.2
alter vdnb dc = 0
dc vvp -0.15 0.15 0.15
let iup = dc2.i(vvp) - dc1.i(vvp)
let idn = dc1.i(vvp) - dc3.i(vvp)
let icp_up_lo_ua = iup[0] * 1e6
let icp_up_ua = iup[1] * 1e6
let icp_up_hi_ua = iup[2] * 1e6
let icp_dn_lo_ua = idn[0] * 1e6
let icp_dn_ua = idn[1] * 1e6
let icp_dn_hi_ua = idn[2] * 1e6
let icp_ua = 0.5e6 * (iup[1] + idn[1])
let mm = 200 * (iup - idn) / (iup + idn)
let mismatch_pct = maximum(abs(mm))
let mismatch_lo_pct = mm[0]
let mismatch_mid_pct = mm[1]
let mismatch_hi_pct = mm[2]
let rf_kohm = 0.15 / (dc1.i(vvp)[0] - dc1.i(vvp)[2]) * 2 / 1000
print icp_ua icp_up_ua icp_dn_ua icp_up_lo_ua icp_dn_lo_ua icp_up_hi_ua icp_dn_hi_ua
print mismatch_pct mismatch_lo_pct mismatch_mid_pct mismatch_hi_pct rf_kohm
* idle state: vref, bias currents and power
alter vup dc = 0
alter vdn dc = 0
alter vdnb dc = 1.2
op
let vref_v = v(vref)
let ibias_cp_ua = i(vic) * 1e6
let ibias_osc_ua = i(vio) * 1e6
let bias_mw = -i(vddb) * v(vddb) * 1000
let pump_mw = -i(vdd) * v(vdd) * 1000
* vp free, both sources into vp (the reset pulse's state): where vp rests; then in hold
let vp_both_mv = (v(vpn) - v(vrefn)) * 1000
print vref_v ibias_cp_ua ibias_osc_ua bias_mw pump_mw vp_both_mv
alter vhon dc = 1.2
op
let vp_hold_mv = (v(vpn) - v(vrefn)) * 1000
print vp_hold_mv
alter vhon dc = 0
* noise at vp - vref: both sources into vp, then both in the dummy node (R, vref and bias only)
noise v(vpn, vrefn) vddn dec 10 1k 1g

setplot previous
let vp_noise_100k_nv = onoise_spectrum[20] * 1e9
let vp_noise_1m_nv = onoise_spectrum[30] * 1e9
let vp_noise_10m_nv = onoise_spectrum[40] * 1e9
print frequency[20] frequency[30] frequency[40]
print vp_noise_100k_nv vp_noise_1m_nv vp_noise_10m_nv
alter vupn dc = 0
alter vupbn dc = 1.2
alter vdnn dc = 0
alter vdnbn dc = 1.2
noise v(vpn, vrefn) vddn dec 10 1k 1g
setplot previous
let vp_noise_off_100k_nv = onoise_spectrum[20] * 1e9
let vp_noise_off_1m_nv = onoise_spectrum[30] * 1e9
let vp_noise_off_10m_nv = onoise_spectrum[40] * 1e9
print vp_noise_off_100k_nv vp_noise_off_1m_nv vp_noise_off_10m_nv
.endc
.end
