# Design failures

Each failure met while designing wink-lock: what failed, its cause, its fix. Figures are schematic
unless a note says otherwise; the run that showed each is named.

## Divider chain (div_cml, div_buf, div_tspc; bench `div`)

- **CML latch would not latch.** The cross-coupled pair was 6 um with 450 ohm loads (loop gain
  gm.R about 1): outputs stayed symmetric with about 0.1 V swing even at 2 GHz. Fix: 10 um
  cross-coupled pair and larger loads (600, then 800 ohm).
- **The noiseless simulator held the divider in its balanced state.** The latches' balanced DC
  solution is exact, so nothing divided. Fix: the bench starts one CML output off balance with
  `.ic`, as device noise does on silicon.
- **CML swing too small at slow.** With 600 ohm loads the swing at slow, 9 GHz was 0.27 V a side,
  too little for the buffer. Fix: 800 ohm loads and about 20 % more reference current.
- **Inverter-based div_buf failed at slow.** Self-biased inverters had gain <= 1 at 4 GHz: at
  1.14 V, Vthn + |Vthp| is about vdd, so an inverter at its trip point is in weak inversion; the
  first TSPC stage failed at 7.3 GHz input at slow, 125 C. Fix: a differential pair with a mirror
  load (0.7 mA tail) AC-coupled onto one self-biased inverter.
- **Bench counting was wrong during the chirp.** Counting input cycles between output edges gave
  non-integers because the chain's latency in cycles grows with frequency. Fix: each output edge is
  traced back stage by stage to the input crossing that made it.
- **A stopped chain was not seen as a failure.** Fix: a missing edge at the end of the run counts
  as a miscount from the last edge.
- **Bench over its time slot.** The fast corner took more than 2 minutes on a loaded machine with a
  21 ns chirp and a second, idle divider. Fix: a 16 ns chirp at 0.33 GHz/ns, no second divider.

## Logic (rtl/pll_ctrl.sv) and the behavioural loop (benches/loop_behav.sp)

- **RTL gear-up stuck in gear 3.** A same-sign run in gear 3 never geared up (directed test in
  tb/). Cause: the gear-3 reversal-count branch took priority over the gear-up. Fix: the reversal
  count is cleared apart from the shift decision.
- **Reference step lost in XSPICE d_osc.** A 1 ns control bump on the reference d_osc moved no
  edge: d_osc drops a control change that begins and ends between two of its output edges. Fix:
  two d_osc references 30 ps apart and a select switched while both are low.
- **Wrong starting phase in the behavioural loop.** The first run pulled in 1.9 ns, not the 30 ps
  step: the first divided edge came 1925.6 ps before the reference edge. Fix: the reference's
  starting phase set from that measurement.
- **d_osc "frequency 0 is not positive" during the operating point.** Source stepping sets the
  control to 0, which the map took as 0 Hz. Fix: maps where zero control means f0 or fref.
