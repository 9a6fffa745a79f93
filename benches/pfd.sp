* pfd: detectors and pump of wink-lock on the IP's two paths (filled in by benches/pfd_bench.py)
.param pump=@PUMP@
.param fref=250meg
.param tref={1/fref}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
* ---- reference: 50 ohm, 50 ps edges ----
vrs rs 0 pulse(0 {vdd} @T0@ 50p 50p {tref/2-50p} {tref})
rrs rs refin 50
Xrin refin ref clk_dig vdd 0 ref_in
* ---- divided edge: the last TSPC stage and div_out; its clock at 2 fref through 50 ohm, with the
* stage before's edge; reset released through a kit buffer ----
vrst rsts 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
Xrb rst rsts vdd 0 sg13g2_buf_1
vck cks 0 pulse(0 {vdd} @TCK0@ 30p 30p {tref/4-30p} {tref/2})  $ delay moved at each pause
rck cks ck 50
Xt4 ck rst fdiv_raw fdivb vdd 0 div_tspc
Xdo fdiv_raw div vdd 0 div_out
* ---- detectors, enabled at 1.5 ns through a kit buffer (from the operating point a kit flop may
* sit set: the pump then starts from a held dn) ----
vdens dens 0 pwl(0 0 1.45n 0 1.5n {vdd})
Xden den dens vdd 0 sg13g2_buf_1
Xpfd ref div den up upb dn dnb vdd 0 pfd
Xbbpd ref div clk_dig den bb0 bb1 vdd 0 bbpd
* ---- pump, bias and vp's load (nominal runs): the osc cell's own varactor section, cut from
* this corner's cell by the script, its tank ends held at vdd ----
.include pfd_vp.inc
.if (pump == 1)
vho hold 0 0
Xbias en ibias_osc ibias_cp ibias_reg vref vtc fst vdd 0 bias
Xcp up upb dn dnb vp vref ibias_cp en hold vdd 0 cp
* ptrim 3 (011b), the logic's table at band 8, through kit buffers
Xp0 p0 hi vdd 0 sg13g2_buf_1
Xp1 p1 hi vdd 0 sg13g2_buf_1
Xp2 p2 lo vdd 0 sg13g2_buf_1
Xvl vdd vdd vp vref p0 p1 p2 vdd 0 osc_prop
* ibias_osc into a copy of the oscillator's tail diode (XMB)
XMosc ibias_osc ibias_osc 0 0 sg13_lv_nmos w=8u l=0.26u ng=4 ad=1.52p as=2.12p pd=1.52u ps=6.12u
* ibias_reg into a copy of osc_reg's run branch (R_off, diode, foot switch); vtc carries only
* the temperature varactor's channel in the IP, so it is left to its own filter here
XRreg ibias_reg rreg 0 rppd w=1u l=16.1u
XMreg rreg rreg nreg 0 sg13_lv_nmos w=1.6u l=0.26u ad=0.48p as=0.48p pd=3.8u ps=3.8u
XMregs nreg vdd 0 0 sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
.endif
* noopiter: the direct operating point fails here every time, so straight to gmin stepping
.options method=trap noopiter @OPTIONS@
.control
set noaskquit
set wr_singlescale
set wr_vecnames
let b_t0 = @T0@
let b_td = @TCK0@
let b_tref = 4e-9
let b_k = 0
let b_has0 = 0
let b_has1 = 0
let b_lo = 0
let b_hi = 0
let b_tgt = 0
let b_sar = 1
let b_nsar = 0
let b_last = @NMAX@
let b_tp = b_t0 + 1.55e-9
stop when time > $&b_tp
tran 1p @TSTOP@ 0 @MAXSTEP@
* after each edge: its skew (div - ref at vdd/2, > 0 when ref leads) and the arbiter's latch. Until
* both a 0 and a 1 are read, the next edge goes to 0, then +-4, +-8, +-16 ps, beyond the skews read;
* then midway between the largest 0 and the smallest 1, until they lie @WIDTH@ s apart or
* @NSARMAX@ edges are spent; @NHOLD@ more edges at the last target
repeat @NMAX@
  let b_tk = b_t0 + b_k * b_tref
  let b_ta = b_tk - 1e-9
  let b_tb = b_tk + 1.5e-9
  let b_tr = -1
  let b_tdv = -1
  let b_av = -1
  meas tran b_tr when v(ref)=@VMID@ rise=1 from=$&b_ta
  meas tran b_tdv when v(div)=@VMID@ rise=1 from=$&b_ta
  meas tran b_av find v(xbbpd.a) at=$&b_tb
  if (b_tr < b_tk) | (b_tdv < b_ta) | (b_av < -0.5)
    echo "Error: pfd bench: edge $&b_k has no crossing or decision"
    quit
  end
  let b_s = b_tdv - b_tr
  if b_sar = 1
    let b_nsar = b_nsar + 1
    if b_av > @VMID@
      if (b_has1 = 0) | (b_s < b_hi)
        let b_hi = b_s
      end
      let b_has1 = 1
    else
      if (b_has0 = 0) | (b_s > b_lo)
        let b_lo = b_s
      end
      let b_has0 = 1
    end
    if (b_has0 = 1) & (b_has1 = 1)
      let b_tgt = (b_lo + b_hi) / 2
      if b_hi - b_lo < @WIDTH@
        let b_sar = 0
      end
    else
      if b_has1 = 1
        let b_tgt = -16e-12
        if b_hi > -7e-12
          let b_tgt = -8e-12
        end
        if b_hi > -3e-12
          let b_tgt = -4e-12
        end
        if b_hi > 1e-12
          let b_tgt = 0
        end
        if b_hi < -15e-12
          let b_sar = 0
        end
      else
        let b_tgt = 16e-12
        if b_lo < 7e-12
          let b_tgt = 8e-12
        end
        if b_lo < 3e-12
          let b_tgt = 4e-12
        end
        if b_lo < -1e-12
          let b_tgt = 0
        end
        if b_lo > 15e-12
          let b_sar = 0
        end
      end
    end
    if b_nsar = @NSARMAX@
      let b_sar = 0
    end
    if b_sar = 0
      let b_last = b_k + @NHOLD@
    end
  end
  let b_td = b_td + b_tgt - b_s
  alter @vck[pulse] = [ 0 @VDD@ $&b_td 30p 30p 0.97n 2n ]
  let b_tp = b_t0 + (b_k + 1) * b_tref + 1.55e-9
  if b_k = b_last
    let b_tp = b_tk + @TAIL@
  end
  delete all
  stop when time > $&b_tp
  resume
  if b_k = b_last
    break
  end
  let b_k = b_k + 1
end
echo "sar_edges = $&b_nsar"
echo "last_edge = $&b_k"
wrdata pfd.dat v(ref) v(div) v(clk_dig) v(bb0) v(bb1) v(xbbpd.a) @VECS@
.endc
.end
