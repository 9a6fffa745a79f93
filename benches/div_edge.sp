* div_edge: ref and fdiv edges at the detectors' inputs
.param fref=250meg
.param tref={1/fref}
Vdd vdd 0 {vdd}
* reference: 50 ohm, 50 ps edges
Vrs rs 0 pulse(0 {vdd} 2.5n 50p 50p {tref/2-50p} {tref})
Rrs rs refin 50
Xrin refin ref clk_dig vdd 0 ref_in
* divided path: the last TSPC stage and div_out; the clock as the stage before's q (~24 ps 10-90 %)
Vrst rsts 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
Xrb rst rsts vdd 0 sg13g2_buf_1
Vck cks 0 pulse(0 {vdd} 0.425n 30p 30p {tref/4-30p} {tref/2})  $ fdiv's first edge at ref's
Rck cks ck 50
Xt4 ck rst fdiv_raw fdivb vdd 0 div_tspc
Xdo fdiv_raw fdiv vdd 0 div_out
* the same load on both: one pfd and one bbpd, enabled before the first edge
Vdens dens 0 pwl(0 0 1.45n 0 1.5n {vdd})
Xden den dens vdd 0 sg13g2_buf_1
Xpfd ref fdiv den up upb dn dnb vdd 0 pfd
Xbbpd ref fdiv clk_dig den bb0 bb1 vdd 0 bbpd
* trtol 1: at the default the 10-90 % times land up to 3 ps off
.options method=trap trtol=1
.tran 1p 5.2n 0 10p
.control
run
let vv = v(vdd)[0]
let lo = 0.1 * vv
let hi = 0.9 * vv
let mid = 0.5 * vv
* first rise and fall of each; delays at mid-rail
meas tran ref_r trig v(ref) val=$&lo rise=1 targ v(ref) val=$&hi rise=1
meas tran ref_f trig v(ref) val=$&hi fall=1 targ v(ref) val=$&lo fall=1
meas tran div_r trig v(fdiv) val=$&lo rise=1 targ v(fdiv) val=$&hi rise=1
meas tran div_f trig v(fdiv) val=$&hi fall=1 td=2n targ v(fdiv) val=$&lo fall=1 td=2n
meas tran dref_r trig v(refin) val=$&mid rise=1 targ v(ref) val=$&mid rise=1
meas tran dref_f trig v(refin) val=$&mid fall=1 targ v(ref) val=$&mid fall=1
meas tran dout_r trig v(fdiv_raw) val=$&mid rise=1 targ v(fdiv) val=$&mid rise=1
meas tran dout_f trig v(fdiv_raw) val=$&mid fall=1 td=2n targ v(fdiv) val=$&mid fall=1 td=2n
meas tran dck trig v(ck) val=$&mid rise=2 targ v(fdiv) val=$&mid rise=1
meas tran sk trig v(ref) val=$&mid rise=1 targ v(fdiv) val=$&mid rise=1
let ref_rise_ps = ref_r * 1e12
let ref_fall_ps = ref_f * 1e12
let fdiv_rise_ps = div_r * 1e12
let fdiv_fall_ps = div_f * 1e12
let rise_match_ps = (div_r - ref_r) * 1e12
let fall_match_ps = (div_f - ref_f) * 1e12
let edge_match_ps = abs(rise_match_ps)
if abs(fall_match_ps) > edge_match_ps
  let edge_match_ps = abs(fall_match_ps)
end
let ref_delay_ps = dref_r * 1e12
let ref_delay_fall_ps = dref_f * 1e12
let div_out_delay_ps = dout_r * 1e12
let div_out_delay_fall_ps = dout_f * 1e12
let delay_diff_ps = (dout_r - dref_r) * 1e12
let ck_to_fdiv_ps = dck * 1e12
let skew_ps = sk * 1e12
print ref_rise_ps ref_fall_ps fdiv_rise_ps fdiv_fall_ps rise_match_ps fall_match_ps edge_match_ps
print ref_delay_ps ref_delay_fall_ps div_out_delay_ps div_out_delay_fall_ps delay_diff_ps ck_to_fdiv_ps skew_ps
.endc
.end
