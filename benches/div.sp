* div bench: the divider chain (div_cml -> div_buf -> 4 x div_tspc -> div_out) at a swept input,
* loaded by the pfd's div flop clock pin and the bbpd's div input gate, one transient.
*
* Input: the oscillator as a bench source, a differential sine at common mode vdd (the coil's
* centre tap), 0.7 V peak a side, through 250 ohm a side (half the tank's ~500 ohm Rp).
* a linear chirp, 6.0 GHz at t = 0 to 11.3 GHz at 16 ns (0.33 GHz/ns; 8.0 GHz at 6 ns), so one
* run shows the low end, the 8 GHz figures and the reach. At 0.33 GHz/ns the frequency moves
* 0.15 GHz in four input cycles, the resolution of the reach.
* The reset (active high) is released at 0.3 ns through a kit buffer, as from the wake logic.
* Post script benches/div_post.py counts input cycles between output edges and prints fmax_ghz,
* icml_ma, idiv_ma, duty_pct, latency_ps, fdiv_rise_ps, fdiv_fall_ps; this deck
* prints cin_ff (small-signal, 8 GHz, differential drive, input load a side).
* Fixed maximum step 2.5 ps, trap (as every deck at 8 GHz). Schematic.

.include cells/top/div_chain.sp

.param a=0.7 f0=6e9 k=0.33e18
.func ph(t) { f0*t + 0.5*k*t*t }

* ---- supplies: vddc div_cml alone, vdd the chain's CMOS stages, vddx the bench's own parts ----
Vdd  vdd  0 {vdd}
Vddc vddc 0 {vdd}
Vddx vddx 0 {vdd}
Ven  en   0 {vdd}

* ---- reset, released at 0.3 ns, 50 ps edge, through a kit buffer ----
Vrs rsts 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
Xrb rst rsts vddx 0 sg13g2_buf_1

* ---- oscillator stand-in: differential sine, common mode vdd, 250 ohm a side ----
Bsp bp 0 V = {vdd} + {a}*sin(2*pi*ph(time))
Bsn bn 0 V = {vdd} - {a}*sin(2*pi*ph(time))
Vacp bp sp dc 0 ac 1
Vacn bn sn dc 0 ac 1 180
Rsp sp ip 250
Rsn sn in 250

* ---- device under test ----
Xd ip in en rst fdiv vddc vdd 0 div_chain

* ---- load: what fdiv drives in cells/pfd.sp and cells/bbpd.sp ----
* pfd: the clock pin of its div flop (kit sg13g2_dfrbp_1)
Xf1 q1 qb1 fdiv vddx vddx vddx 0 sg13g2_dfrbp_1
* bbpd: its div input gate, N 2 um and P 2 um (XMnd1, XMpd1 there), here with its drain node
XMl1 ldn fdiv ldx 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.48p as=0.68p pd=2.96u ps=5.36u
XMl2 ldn fdiv vddx vddx sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.48p as=0.68p pd=2.96u ps=5.36u
XMl3 ldx vddx 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.48p as=0.68p pd=2.96u ps=5.36u
* the route to the detectors (15 fF) is div_out's own, as ref_in's is

* The CML latches have a symmetric (metastable) DC solution that a noiseless simulator keeps:
* start both from one side, as the chip's own noise would.
.ic v(xd.c2p)=1.2 v(xd.c2n)=0.8

.options method=trap maxstep=2.5p
.control
set wr_singlescale
set wr_vecnames
* input load a side at 8 GHz, with the bias point of the running chain
ac lin 1 8e9 8e9
let yin = (v(sp)-v(ip))/250/v(ip)
let cin_ff = imag(yin)/(2*pi*8e9)*1e15
print cin_ff
tran 2.5p 16n 0 2.5p
wrdata div_wave.txt v(sp)-v(sn) v(xd.c2p)-v(xd.c2n) v(xd.d2) v(xd.d4) v(xd.d8) v(xd.d16) v(fdiv) i(vddc) i(vdd)
.endc
.end
