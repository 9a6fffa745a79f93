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
- **CML clock pair: 8 um lost swing, 12 um loaded the tank.** 8 um lost 20 % of the slow corner's
  swing at 9 GHz: too weak a switch at the ~0.5 V peak clock. 12 um put 28 fF a side on the tank.
  Fix: 10 um (div bench, schematic, design runs before 400452a).
- **div_buf's 1.2 kohm tail did not reach 9 GHz** at slow, -40 C: 0.3 mA, too little current for
  the pair there. Fix: ~460 ohm, about 0.7 mA (div bench, schematic, design runs before 400452a).
- **Bench counting was wrong during the chirp.** Counting input cycles between output edges gave
  non-integers because the chain's latency in cycles grows with frequency. Fix: each output edge is
  traced back stage by stage to the input crossing that made it.
- **A stopped chain was not seen as a failure.** Fix: a missing edge at the end of the run counts
  as a miscount from the last edge.
- **Bench over its time slot.** The fast corner took more than 2 minutes on a loaded machine with a
  21 ns chirp and a second, idle divider. Fix: a 16 ns chirp at 0.33 GHz/ns, no second divider.

## Logic (rtl/) and the behavioural loop (benches/loop_behav.sp)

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

## Oscillator (osc, coil; bench `osc`)

- **Core died at the run level.** A 16 um pair with a 100 um tail died once vg dropped to
  0.40-0.55 V: the tail went into triode and the pair was too narrow. Fix: 64 um pair, 280 um tail.
- **Swing collapsed when hot.** With a 32 um pair vg had to be about 0.85 V; the triode limit
  A <= (vdd - vg + Vth)/2 capped the swing and the core died at ss, 125 C. Fix: 64 um pair at a
  0.6 V run level.
- **R-2R not monotonic.** The DAC stepped +3.7 mV instead of -1.17 mV at the MSB: rppd contact
  heads and the driver's Ron made 2R differ from 2R. Fix: legs trimmed against the series resistors,
  inv_16 drivers; DNL under 0.1 LSB at DC.
- **Tank far too high.** The first cut ran at 11.4 GHz: the devices came in far below the tank's
  capacitance budget. Fix: a fixed cmim, now 175 fF.
- **Kvp half its target.** 134 MHz/V, because the tank's swing flattens the MOS C-V. Fix: the
  proportional varactor doubled.
- **Frequency drift after start and band switches.** With R_B = 20 kohm (tau about 20 ns) the gate
  bias drifted for over 20 ns, about 20 MHz of error. Fix: R_B = 5 kohm.
- **Bank bit-3 switch upsets the tank for over 5 ns.** Windows after it read +-3 %. Fix in the
  bench: Gray order, each bit-3 switch inside a fine-settling gap; still open at slow.
- **f_low missed at fast, -40 C** (7.631 GHz against <= 7.62). Fix: +7 fF on the fixed capacitor.
- **Bench over its slot.** A 172 ns bench did not finish in 6 minutes. Fix: 2 ns windows, a faster
  DAC pole (85 MHz), shared code drivers.
- **Temperature drift at fixed codes (open).** Band 8 fine 0 moves 146 MHz from -40 to 125 C,
  against a 122-170 MHz fine range (second review, case 3). No fix yet.

- **Tail legs at L = 1 um did not settle cold (not landed).** Lengthening the tail mirror (diode,
  base and binary legs) from 0.26 to 1 um at the same W/L, for less flicker, with the legs' ~7.5 pF
  of gate as the line's filter capacitance and its resistor shorted for ~42 ns from enable, left
  the -40 C power-up unsettled in the start bench's 34 ns window (envelope 690.6 to 682.3 mV over
  its last 5 ns, so no t90), while 27 C read 5.89 ns (start bench at typ, schematic, design run on
  a scratch tree with the bias's fast-start output held low). Cause not yet found: the longer
  legs' source-node capacitance or the shorted line's course at start. The core keeps its
  0.26 um legs; the attempt is the first of three on the oscillator's phase noise.

## Start-up regulator (osc_reg; bench `start`)

- **Bias enabled with the oscillator.** No tail current within 40 ns: the bias cell takes about
  150 ns to start. Fix: bias stays on through standby (its own enable, `bias_en`, in the core).
- **Run level Vth - 0.1 V from one diode (0.23 V).** A 1.2 Vpp oscillation died after hand-over:
  the core's gates need its source node plus Vth. Fix: two stacked diodes, about 0.6 V at typical.
- **Start level Vth + 0.25 V (0.59 V).** The earlier core had no net negative resistance at typical.
  Fix: a 5 um diode, about 0.78 V.
- **Kick at the enable edge.** It died in the tank (about 0.4 ns) before the core had gain,
  leaving only numerical noise in a symmetric deck. Fix: the 0.1 mV kick comes 2 ns after enable.
- **Step spread 7.8-14.45 ns.** R and C each vary +-10 % over corners. Fix: a squaring buffer on
  the ring, a PMOS-heavy first inverter, a centred C_rec: 8.27-14.37 ns.
- **Hand-over through the stacked diodes too slow** (20-55 mV off after 10 ns). Fix: a 3x
  same-density boost branch during the hand-over: 4.5-18 mV.
- **NMOS start switch in osc.** The gates did not follow vg: an NMOS with its gate at vdd cannot
  pass the 0.78 V start level at slow. Fix under way: a transmission gate.
- **Post script accepted a dead oscillator.** With no start it printed the 40 ns window, which the
  row took as met. Fix: it prints no figure and exits 1.

## Detectors (ref_in, pfd, bbpd)

- **ref_in edges of 43-55 ps.** One or two inverters cannot sharpen a 50 ps input edge. Fix: four
  inverters tapered about 2x a stage.
- **PFD up pulse of 540 ps at zero skew.** Four delay inverters in the reset path on top of the kit
  flop's 240 ps reset-to-Q. Fix: outputs from Q_N, reset path down to NAND, enable NAND and inv_2
  (380 ps; the 250 ps budget is not reachable with sg13g2_dfrbp_1).
- **up led upb by 14 ps.** The transmission-gate path was faster than the first inverter. Fix: the
  first inverter 1.5x larger (2-5 ps).
- **Every other bang-bang decision was lost.** The sample clock (one delay cell, 478 ps) came too
  soon after clk_dig had switched the select. Fix: two delay cells (820 ps at typical).
- **Bench: "timestep too small".** PWL skew sources put breakpoints 2 ps from the reference's. Fix:
  smooth sources with a skew staircase that steps while both inputs are low.
- **Bench: `let x = a > b` gave the raw value.** In an ngspice control line `>` redirects output.
  Fix: `gt` / `lt`.

## Pump and bias (cp, bias; bench `pfd`)

- **Pump current read 46 uA, not 300 uA.** The filter returned to bias's vref (12 kohm), so the
  pump's current moved vref. Fix: a vref buffer inside cp; the filter and hold return to it.
- **Up/dn mismatch of 5.5-9 % over vref +- 0.15 V.** The PMOS source's low output resistance near
  saturation and 4 um switches dropping 0.2 V. Fix: a replica branch and an amplifier trimming the
  up-source gate, wider switches: <= 1.6 % at every corner.
- **2.8 % mismatch left at slow.** The replica's switches were 1/6-width copies. Fix: the main
  switches are 6 fingers and the replica one finger of the same shape.
- **Replica loop oscillated at about 200 MHz** (seen only in the transient bench). Two low poles.
  Fix: a 2 pF Miller capacitor and a 10 uA amplifier tail.
- **Pump took about 450 ns to settle after enable.** The amplifier slewing the up-source gate and
  bias's 2.4 pF vref capacitor through 12 kohm. Fix: a PMOS diode sets the gate coarsely; the vref
  capacitor down to 1 pF.
- **Bench missed the detectors' flip.** The divided input came straight from its source, missing
  ref_in's 124 ps delay. Fix: a second ref_in drives the divided input.
- **vtc referenced to vss pushed the tank with the supply.** vtc was a PTAT unit less a V/R share
  (V/R is vdd/48 kohm) on 80 kohm to vss, and the temperature varactor sees vdd - vtc: about
  1.9 V/V of vdd on its bias, -169.5 / -250.5 / +73.6 MHz/V at typ / slow / fast (model bench,
  schematic drift decks, CI run on 0feb4fa). Fix: vtc = vdd less a drop (Rv tied to vdd, the
  filter capacitor to vdd), the drop made of a pnp's Veb and the PTAT unit, neither set by vdd.
- **A drop from Mn1's Vgs moved with process.** The first CTAT tried was the PTAT core's ng (a
  weak-inversion Vgs, 0.19-0.35 V) forced across rppd; it needed a gain of about 5.5 to span the
  drop, so Vth's +-40 mV moved the drop by about +-0.12 V between ss and ff (op decks on the bias
  cell). Fix: a substrate pnp's Veb (set by Is), gain 1.4: the corners within 30 mV.
- **The drop's sink lost its current at ss 1.14 V, -40 C.** An L = 2 um sink read 8 % over 0.4 V
  on vt0 (about 0.3 V/V of vdd on the drop), and a cascode with its gate on the OTA's output sat
  in triode once vt0 fell to 0.29 V. Fix: a self-cascoded sink and diode, and a 40 um2 pnp at
  ~2.5 uA for the OTA's headroom: flat from 1.14 V up at ss -40 C.
- **Drift at fixed codes 0.414 band steps at fast with Rv and Rc in rppd.** The first vdd-referenced
  vtc read 0.189 / 0.289 / 0.414 band steps at typ / slow / fast (model/fit.py's drift decks run
  by hand on 99746ed, both held codes, schematic; band step from a band 9 deck at the corner's
  temperature). Cause: at a fixed drop the tank falls 107 / 124 / 142 MHz from -40 to 125 C at
  fast / typ / slow (scratch runs with an ideal vtc, band 8 fine 512), so fast needs more drop hot
  than typ and slow less, while the PTAT share's Rv.Ip (rppd over the core's rppd) moved the other
  way (+7 % at fast, -10 % at slow). Fix: Rv and Rc in rhigh, so the PTAT share goes as
  rhigh/rppd (+14 % at slow, -17 % at fast), refitted to 0.86 / 0.37 V at -40 / 125 C at typ:
  0.195 / 0.241 / 0.251 band steps (same decks by hand on a133833); the model bench reads 0.182
  at typ, 0.2257 at slow and 0.2336 at fast (design runs on a133833, schematic).

## Model (model/, bench `model`)

- **Wake took 1.27 us at typical.** The logic's top gear of 64/1024 LSB slewed about 2.3 MHz/us,
  not the 16 MHz/us the plan assumed. Fix: top gear 256 (model, typical fit: 612 ns worst); 512
  limit-cycled past 5 ps and kept gearing back up.
- **A pump deck let vp follow vref** through a controlled source; vref is weak, so the DC solution
  went to -0.83 V. Fix: vp held at the vref measured with vp free.
- **The oscillator did not start with osc_reg** in an earlier cell revision (2-4 mV at 8.8 GHz):
  the run and start levels were too low for the pair. Fix in the cells (see the regulator); the
  script now fails every window whose swing is under 0.2 V peak.

## Second pass: start-up at every corner, the osc bench's windows, the model's corners

- **Start switch could not pass the start level at slow.** NMOS only, gate at vdd: about 0.36 V of
  drive at 0.78 V and 1.14 V. Fix: a transmission gate, its PMOS on `start_b` from a kit inverter.
- **Start gain arrived late and the kick died.** A start leg on the tail gate charged only from
  ibias (81 uA at ss/125 C) and added gain about 11 ns after enable. Fix: the start leg's gate on
  the ibias diode node (charged through standby), its switch at the source: net conductance at
  ss/125 C with start high from -0.48 to -2.0 mS.
- **vg off by 30-46 mV after hand-over.** The bare start switches rectified the 1 V gate swing and
  the offset bled into vg through R_B. Fix: 2 kohm rppd in series with each switch, switches at the
  vg end (vg within 12 mV of its level after start falls, every corner run).
- **Run level fell about 1.4 mV/K.** Two stacked weak-inversion diodes gave 0.38 V at ff/125 C,
  where the core died after hand-over. Fix: one moderate-inversion diode fed through 19.7 kohm:
  0.56-0.66 V over corners.
- **Kick measure caught the core's own growth** (0.43 mV read at ff/-40 C). Fix: a 40 ps window.
- **Core cannot hold its swing at 125 C at the run level (open).** At ss and tt, 125 C, the main
  tail is in triode (about 1.8-2.2 mA against the mirror's 3.5 mA) and the coil's Q is 7.5: the
  swing dies or settles near 0.8 Vpp once `start` falls. Fix owed: a tail with more headroom, or an
  oscillator bias current that rises with temperature.
- **osc bench windows read a tank still moving.** At ss, windows 0.7 ns after a bank switch gave an
  overlap of -104 %. Fix: settling per change, a drift and swing check on every window (a window
  that has not settled fails the run by name), reflected Gray band order.
- **ngspice "More than 99 function calls to par()"** with 177 measures. Fix: a differential probe
  (`Evd vd 0 tp tn 1`) in the bench.
- **Model: locking points missed.** The fine table was inverted over codes -512 to 1535, where the
  three-point quadratic is not monotonic. Fix: search codes 0-1023 for the first code that reaches
  the target.
- **Model: integral gain from the mean fine LSB.** The fine DAC onto the varactor is strongly convex
  (28 MHz over codes 0-512, 111 MHz over 512-1023 at band 8, typical): local LSB 62-295 kHz. Fix:
  the local slope at the locking code (typical peaking 0.22 -> 0.42 dB).

## The loop run on transistors (bench `loop`)

- **Presets never reached the logic.** preset_load was high over 2.5-6 ns, between two clk_dig
  rising edges, so the loop ran at band 8, fine 512 and the open-loop frequency read 300 MHz low.
  Fix: preset_load high over two clk_dig edges (2.5-20 ns).
- **vp drifted 160 mV in hold.** The pump's enable came from the logic's cp_en, low in the open
  loop, which also turns off the pump's vref buffer that hold ties vp to. Fix: the pump stays
  powered with bias; the logic's cp_en gates the PFD (a kit and2).
- **Bias enabled with the oscillator.** Its 150 ns start left the tail without current (see the
  regulator above). Fix: its own enable, on through standby.
- **Oscillator still drifting at closing (first-cut regulator).** In the typical run the frequency
  rose 27 MHz from 20 to 48 ns after enable (7.981 to 8.008 GHz) as the gate bias settled, so the
  +11 ps closing step ran to -55 ps in 15 cycles while the loop chased 8 MHz. Cause: the run level's
  slow settling (DR-8). Fix: the second-pass regulator and start switches above (vg within 12 mV
  after start falls); the loop run in CI is on them.
- **Preset correction overshot.** In the CI run of 2026-12-20 at typ, run A read 16.7 MHz low at
  fine 447; the correction used the fitted table's local LSB (130 kHz), but the DAC onto the
  varactor is convex and the real slope there is about 270 kHz, so run C landed 18.0 MHz high and
  the +30 ps step ran away (e0 -34 ps, -122 ps after 15 cycles; 321 cycles counted). Fix: two runs
  of the oscillator side alone (benches/loop_open.sp, 2.5 times as fast as the loop deck) beside
  run A, 96 codes either side; a parabola through the three gives the code (typ: fine 521.2 at a
  local slope of 282 kHz a code; run C's preset error -0.64 MHz, 320 cycles counted; fast: table
  miss -6.8 MHz, fine 522.9, preset error +0.37 MHz, 320 counted; CI run of 2026-12-20 on
  b0dbd2e).
- **A code step at the preset load settled through the open window.** The logic's first outputs
  were its reset codes (band 8, fine 512), and the preset arrived at the first clk_dig edge after
  preset_load (9.5 ns), so each run settled a different step during the measured window. Fix: the
  d_cosim wrapper puts the presets on its outputs until the logic takes its preset load, so every
  run (and the open runs) steps from 0 to its own codes at 0.1 ns.
- **Open-loop frequency still rises at steep fine codes (open).** Run C at fine 521 rose
  0.16 MHz/ns over the window and 2 MHz to the closing edge; an open run at fine 543 rose 3.6 MHz
  from 28 to 40 ns, one at fine 351 0.7 MHz. Cause: the fine varactor's channel node, held at vss
  by 40 kohm behind the 200 fF coupling capacitor, settles with about 10 ns after every code step
  and after the swing changes at hand-over. With 10 kohm there (tau about 2.5 ns) the run at
  fine 543 rose 0.5 MHz over the same 12 ns (a trial on a copy, not in the cell): the change costs
  about 2 % of the tank's Rp and moves the fine curve, so it waits for the oscillator's rework.
- **Model and transistors part after closing (open).** At typ the transistors take the +40 ps
  step down 6 ps a cycle and through zero in 8 cycles; the model, from the same state, 2 ps a cycle
  (agree_pct 85). Cause: the model's Kvp (242 MHz/V at band 8, 255 at band 12) is the secant over
  vref +-0.15 V, while run C moves about 350 MHz/V for the 30 mV that vp moves near vref, and the
  drift above is not in the model.
- **The settling run inherited the transistors' preset miss.** Run S started from run C's 18 MHz
  error and could not settle in 440 ns (lock_err 103.9 ps). Cause: its oscillator was moved onto
  run C's measured open-loop frequency. Fix: the behavioural settling run starts from its own
  preset, exact in the fitted table (the two-run form's settling run); the transistors' preset
  error stays reported as preset_err_mhz. Re-run on the CI run's typical fit: 1.5 ps.
- **pfd bench voided at slow.** Its Kvp deck's oscillator did not run at ss 125 C, the period
  measures failed, and the whole run (static phase too) was lost. Fix: an oscillator that does not
  run gives no Kvp and no spur figure, with a note; the detector figures stand (re-run at slow:
  static phase 0.21 ps, spur not measured).

## Logic: sequencer, search and wake (rtl/pll_ctrl.sv, rtl/pll_loop.sv; bench `rtl`)

- **Top gear too slow at low fine codes (AR-1).** One top-gear step (256/1024 of a code) slews
  8-9 MHz/us where the convex fine curve is flat and 17 MHz/us only at its top. Fix: the top-gear
  step is a register per 128-code segment, set from the typical fit's least slope in each segment
  (68 kHz a decision). Segments 0 and 1 stay short: the three-point fit dips there (slope -27 to
  13 kHz a code), and no step serves it.
- **Cold close never reached the track gear.** With the larger top-gear steps, the shift from gear
  0 to gear 1 left the accumulator up to one top-gear limit cycle off; gear 1 could not take that
  up within 32 same-sign decisions, so it geared back up every 16 cycles and the close timed out
  into a new search (rtl bench, cold_250MHz: state 4 for 8 us). Fix: every gear shift loads the
  mean of the last two reversal points, not only the last one. With 4 reversals a gear, that
  first mean was taken inside a wake's phase transient and the model's worst wake rose from 580
  to 894 ns (model bench, typ, 238.125 MHz, +500 ppm, late edge); 6 reversals a gear bring it back
  to 580 ns and keep every cold case of the rtl bench.
- **A hop window centred on code 512 does not fit the fine curve.** At typ, band 8 spans 27.5 MHz
  below code 512 and 113.6 MHz above it, so a window of +-0.6 band step in codes about 512 would
  hop a code into the next band's lower clamp. Fix: hop_lo and hop_hi are the codes 0.6 band step
  either side of the range's frequency centre (541 and 915), and a hop presets the centre code
  (756); the search converts its count to codes at one rate above 512 and another below.
- **The bench's first case read X on lol.** The harness set its asynchronous resets to 0 at time
  0, which gives Icarus no edge, so the fdiv domain (no clock yet) stayed unknown. Fix: the harness
  asserts the resets from X, as the reset test does.

## The model: noise terms and fit decks (model/, benches/fit/)

- **Flicker bound far above the oscillator's white noise.** The first cut of the oscillator's slow
  noise took the mean over the cycle of the h(x)-weighted .noise below 100 MHz (osc_cyc_noise.sp),
  which bounds the upconversion from above: at typ it read 62 times the white level at 1 MHz
  (L = -92 dBc/Hz). Cause: slow currents into the forced tank nodes (R_B's noise on the gates below
  the R_B C_B pole, the tail's current) weighted by h(x)^2 instead of by the cycle's mean
  sensitivity, which is small. Fix: the slow part through the quasi-static gains that the ISF
  deck measures, df/dI of a current step into the source node and df/dvg of a step into vg, with
  the source node's current noise and the gates' bias noise from .noise (model/noise.py).
- **Edge-noise operating points slow.** Each stage of edge_noise.sp took 20-27 s, most of it the
  operating point (dynamic gmin stepping failed, then source stepping): the TSPC stages' dynamic
  nodes float at DC. Fix: 1 Gohm from every node to ground (`rshunt`), 1-8 s a stage, and a DC
  loop with 1 H and 1 F to put each stage at its crossing instead of a 1200-point sweep.
- **ISF kicks at four phases.** The first ISF deck offset each kick by a fixed share of an estimated
  period; with 2.5 ns between kicks, T_KICK f (about 18.2 cycles at typ, 18.9 at fast) aliased that
  share, so at typ 16 kicks fell at about four phases and at fast within 0.6 of a cycle. The
  fitted Fourier series then swung wide between them (its mean 36 rad/pC against an rms of 1 at
  fast), and the white phase rate at some bias points read 10^4 times the rest: rj 4.66 ps at fast.
  Fix: fixed pseudo-random offsets of up to a period (uniform phases at any frequency; the widest
  gap 0.12 cycle at typ) and straight lines between the measured phases instead of a series; fast
  then reads 0.236 ps, with the oscillator's term at 27 fs.

## Third pass: a class-C core at every corner (osc, osc_reg, osc_pk, bias)

- **The run level did not set the swing while the tail kept its headroom.** With AC-coupled gates
  and a large tail capacitor, the source node settles where the pair's mean current equals the
  tail's, so the swing is the tail current times the tank's Rp (band 8: 0.35 V/mA at ss 125 C,
  0.55 at tt 27 C, 0.75 at ff -40 C, schematic sweeps of vg 0.6-1.1 V with the 3.5 mA mirror); the
  run level moves the source node and, through the tail's output conductance, the current by
  10-20 %. The pair's triode limit is soft: at ff -40 C a run level of 1.1 V still left 2.6 Vpp.
  Fix: the tail current rises with T as the coil's Q falls (a PTAT reference in bias), and the
  coded run level keeps the tail's headroom; the calibration takes the highest code whose swing
  stays under swing_hi's threshold.
- **Tail in triode at the fixed 0.6 V run level.** Source node 0.08-0.11 V at ss 125 C (2.1 mA of the
  mirror's 3.5). Fix: vg_trim spans about 0.58-0.96 V over the nine points (osc_reg).
- **A V/R reference cannot give the tail's temperature slope.** The rppd V/R current is flat in T
  (and 19 % low at ss 125 C); a strong-inversion beta multiplier rose 1.6x over -40..125 C but fell
  21 % at ss (R squared). Fix: a weak-inversion beta multiplier, n.Vt.ln 8 / R: 1.67x over the range;
  its process spread (ss -17 %, ff +19 % at 27 C) stays, and it moves the swing with it.
- **PTAT start-up stayed on.** A 0.5u/4u pull-up against a 2 um copy of the diode held the start
  node at 0.5-0.8 V and injected ~200 uA. Fix: a 0.3u/10u pull-up (~1 uA) against a 10 um copy.
- **PTAT off switch inverted.** Its PMOS had its gate on en_b, so it held the mirror off while
  enabled. Fix: gate on en.
- **Run level pinned near vdd.** The code segments' nodes took the names of the ring gate's NOR
  nodes (nr1, nr2), so the diode's source sat on vdd. Fix: own names (rl0-rl2).
- **Deck measures ran at the calibration's first stop.** The osc bench's binary search stops the
  transient to read swing_hi; ngspice ran the deck's .meas lines at that first stop and failed them
  all. Fix: the measures run from the control block after the last resume.
- **First window after the calibration still moving at fast.** The last trial's code step (at
  42 ns) moved the run level for longer than the 6 ns left before the first Kvp window, which read
  +2.2-2.8 MHz/ns at ff (osc bench, fast, all three temperatures). Fix: 12 ns after the last read.
- **At fast the swing stays above the detector's threshold at every code (open).** The PTAT tail
  gives ff ~19 % more current than tt and the cold coil's Q is 13: swing 2.0-2.7 Vpp at code 0 (ff,
  -40..125 C). The search then lowers the run level to code 0, which leaves the tail in triode at
  ff 125 C (headroom -81 mV) and 39 mV at ff 27 C. The run level cannot bring the swing down without
  taking the tail's headroom; the tail current's process spread needs a reference that does not
  follow rppd's sheet resistance (or a tail trim), not yet built.
- **Run level slow to settle at the top codes (open).** At code 7 the run level sits above the start
  level and the diode's segments raise the regulator's output resistance: 10 ns after the step vg is
  44-52 mV short of its level, 10 ns after start falls 10-24 mV (start bench, slow, -40..125 C), not
  within 20 mV in 5 ns. Start-up still meets its row (t90 11.4-13.3 ns at slow). A stronger
  hand-over boost with the same segments, or a run level taken from a buffered tap, would settle it.
- **The calibration's reads of swing_hi disagree with the detector alone (open).** Driven alone by
  an ideal 8 GHz differential sine whose swing ramps over 220 ns, osc_pk trips swing_hi at 1.43,
  1.53 and 1.65 Vpp and swing_ok at 0.69, 0.76 and 0.81 Vpp (ss 125, tt 27, ff -40 C; within +-8 % of
  their means, below the 1.8 Vpp aimed at; 55-75 uA from vdd). In the osc bench the search read
  swing_hi low at 1.9-2.0 Vpp (typ, code 7 at every temperature) but high at fast. The reads at 30,
  36 and 42 ns, or the detector's own settling after en in that deck, are suspect; not yet traced.

## The loop bench's third form: open runs, run C, the phase-accumulator settling run

- **The settling run replaced the pump and the detectors** (design review LR-3). Its oscillator,
  divider, PFD, pump, arbiter, hold, vref and filter were behavioural, so run S judged lock on
  fitted numbers alone. Fix: run S (benches/loop_behav.sp) keeps ref_in, pfd, cp with its rppd and
  cmim, bbpd and bias on transistors, and only the oscillator and dividers are behavioural, as one
  phase accumulator whose divided edges come from the integral of f - N fref.
- **The accumulator started a billion cycles off.** ngspice's u(0) is 1, so at the operating point
  the integrator's current flowed into its 1e15 ohm DC path. Fix: u(time - 1f).
- **The accumulator's fine code dipped 8 codes at start.** At the operating point the logic's
  outputs are all 0, and the kit buffers carry the presets only some 0.2 ns after time 0; the
  DAC's pole held the dip for its time constant, and the first divided edge came 52 ps late. Fix:
  the code offset is held at 0 until 1 ns.
- **Run S at a 5 ps step ran 19 ns a CPU minute**: 23 minutes for a 430 ns settling run. It has no
  tank, so the 2.5 ps rule (set for the LC's frequency) does not bind it: at 10 ps it runs about
  40 ns a minute, the detectors' edges cutting the step where they switch.
- **The Kvp pulses of 60 ps moved vp by 8 mV** (+10, -3 mV): the kit buffers' edges eat much of a
  short pulse into the switches, and vp carries +-4 mV of tank ripple in hold. Fix: 100 ps pulses
  (+33 and -37 mV at typical).
- **The Kvp run's check counted periods it could not have**: two 6 ns decays hold about 85
  oscillator periods, and the run asked for 100, so a good run failed. Fix: 60.
- **Run C closed 200 ps off its +30 ps step when its reference came from an open run.** The open
  runs (oscillator side with the divider chain, no logic, no detectors) measured the curve well
  (run C's preset error -0.03 MHz at typical), but their divided edge fell about 200 ps, some 1.6
  oscillator periods, from where run C's fell: e0 read -170.8 ps (typical, loop bench on
  ae800ba). Cause: the divided edge's phase depends on the CML stage's state and the
  tank's phase when the TSPC reset releases, which differ from deck to deck with the time steps.
  So a separate run A is still needed: the whole loop, open, now at the open runs' estimate (a
  point of the curve in the loop's own deck as well), whose edges run C shares up to the code.
- **A resume after a finished run ran it again.** With the pause time beyond the run's end,
  ngspice's `resume` started the whole transient over. Fix: run A's deck has no pause lines.
- **Run S held -11 to -25 ps after the step** (lock_err 15.4 ps at typical, loop bench on
  ae800ba). The detectors' divided input came from the accumulator through a kit buf_2, and the
  PFD and pump balanced near -25 ps (vp at rest, f on target) while the arbiter still said
  "lower": the integral, geared down by then, pulled the rest at about 0.1 ps a cycle. With the
  divided input through a ref_in, as in the pump bench, the same run (a copy of that deck) held
  4.1 ps over its last 32 edges. Fix: run S drives the detectors' divided input through a ref_in.
  How far the real last TSPC stage's edge moves the PFD's balance against the arbiter is not
  measured yet: run C's 17 closed cycles do not reach it.
- **Agreement 105 % with the oscillator measured in the deck (open).** With the preset at
  -0.026 MHz and e0 +29.9 ps, run C's closed cycles move 292 MHz/V (the open runs' pump pulses
  280 MHz/V, the fit's secant 250), and the model now uses that gain and the open runs' fine
  curve, yet the transistors take the step to -27 ps in 16 cycles while the model reaches +4 ps
  (typical, loop bench on d4778b7). Run A's frequency still rises 0.18 MHz/ns at the end of its
  window, so run C's oscillator closes some MHz above the window's frequency and keeps rising;
  the model holds the window's frequency. With e0 at -170.8 ps (the run on ae800ba) the gap had
  the other sign (the model faster), as an upward drift gives. Fix owed: the coupling node's
  settling (a cell change), or the drift measured in the deck and carried into the model.
- **Wake at fast geared up again and again (logic).** At fast the 250 MHz, -500 ppm, late-edge
  wake took 1020 ns (model bench, fast, schematic block decks): in band 8 near fine 590 the local
  LSB is 261 kHz against the typical fit's 134, so the top-gear limit cycle spans about 10 codes,
  and the arbiter's noise near e = 0 gives a burst of reversals at one extreme. The "mean of the
  last two reversal points" then took both from one burst, the shift loaded an extreme half a
  limit cycle off, and gear 1 geared back up after 32 same-sign decisions. Fix: the mean is of the
  last maximum and the last minimum of acc, each a reversal after at least 8 same-sign decisions,
  the shifting cycle's own included. That alone took a slow wake's pull-in extreme (108 reference
  cycles old) as half a limit cycle at slow with other arbiter seeds (1348 ns); an extreme that
  comes more than 32 clk_dig cycles after the last one now replaces both. Worst wake (model, given
  fits, seed 1): fast 468 ns, typ unchanged at 533 ns; over seeds 1-6, fast 550, typ 533, slow at
  238.125 MHz 697 ns, against 828, 776 and 714 ns before.
- **Wake at slow, 250 MHz (open).** The four 250 MHz cases never stay within 5 ps: at ss, 125 C
  the fit's band 15 reaches 7.990 GHz at fine 1023 (vp at vref), short of 8.0 GHz, so the held
  codes lie past the fine range (fine 1067 and 1125 asked for) and the loop rests on the
  proportional path with a 57 ps static error. Not a logic fault: the oscillator's top of range
  at slow has to reach 8.0 GHz plus 500 ppm.

## The merged core in the loop (loop bench at typ, design run on the tree of a9601c1, build/chk/loop_typ)

- **The core's frequency still falls 0.4-0.55 MHz/ns 30-60 ns after enable (open).** With the PTAT
  tail and the run level at code 7, the swing rises to 3.7 Vpp differential during the start level
  and settles slowly after the hand-over: 2.28 Vpp at 24-28 ns, 2.13 at 28-32, 2.08 at 40-44 ns
  (run A and the open run at fine 590, schematic); the frequency follows it down (8.0037 GHz at 28-32
  ns, 7.9987 at 40-44 ns) and the open runs read -0.55 MHz/ns at their windows. vp - vref in hold
  moves about -2 mV over the same time, about a tenth of the drift. The loop's integral slews 16
  MHz/us, so run C's phase error grows from +26 to +61 ps over its 16 closed edges while sign_ok
  stays 1 and the count stays 320; run S (the phase accumulator on the measured curve, no drift)
  settles. Likely cause, not yet traced (these runs do not write vg): the run level's slow settling
  at the top code (the regulator's diode string, tens of kohm, into the gate network) after the
  start level's overshoot of the swing. Fix needed in
  the core or the regulator: a run level that settles within the 12-cycle wake wait (a buffered tap
  or a stronger hand-over), and a start level that does not drive the tank to 3.7 Vpp.

## Kvp in the pump bench (pfd bench, CI run on 2792625 and crossing runs on b125e27)

- **The pump bench's Kvp reads a third of the loop's (fixed).** benches/pfd_kvp.sp gave 74 / 51 /
  185 MHz/V at typ / fast / slow and 65-314 at the crossings, while the loop's closed cycles read
  208-292 MHz/V. First taken for the core's settling after start; the cause was the deck's
  differential initial condition (next section, 'A differential initial condition is no kick').
  The spur row held by more than 10 dB even when scaled to 300 MHz/V by hand (Corner crossings).

## The model bench's time and its fit decks (model/fit.py, benches/fit/; bench `pfd`)

- **Model bench over its time.** 15.5-16.3 minutes wall a corner in CI, budget 10: 306 ns of
  oscillator transient a corner at typ (osc_f 117 ns, osc_isf 137.5 ns, two drift decks of 26 ns),
  at 11 ns a wall minute there; the loop bench's fit ran the whole ISF deck for the fine shape
  alone. Fix: the table, ISF and drift decks start in the run state (next item), so one start-up
  deck of 26 ns serves (osc_start.sp); the table reads shorter windows (a segment 2 ns, read over
  its last 1.4; a band switch 2 ns more; the DAC's tails 8 ns); the ISF deck keeps its 20 kicks at 2
  ns apart (the last nanosecond before a kick serves as the window after the one before), three step
  windows (10, 10 and 5 ns) and shape windows of 6 and 8 ns; a drift deck is 10 ns, and none runs at
  a corner that sits at its temperature; the loop bench's fit runs the shape alone (24 ns) and the
  start-up deck. 211.5 ns a corner at typ, 201.5 at slow and fast.
- **The table read a core still settling from start-up.** After a start through the start level the
  core's frequency falls for tens of ns (band 0, typ: 7.2442 GHz at 26 ns, 7.2352 at 73 ns, vg
  rising 0.88 to 0.94 V), so the old table's points read different moments of that fall: its ptrim
  shift read +6.2 / +3.5 MHz for ptrim 0 / 7 (typ, the model bench before this change), the fall
  between segments 30 ns apart. Started in the run state (enable high from the operating point, the
  regulator's step latched, a 0.4 pC kick), the core holds 7.2324 GHz at 6 ns and 7.2312 at 27 ns
  (vg 0.957 V, the channel nodes near 0; a design run of the deck alone), and the shift reads -0.76
  / -0.43 MHz. At slow the start level holds to ~25 ns at twice the run's swing: the old table's
  first segment (22-24 ns) read 2.16 Vpp, and the old ISF deck's first kicks (26 ns) came while the
  swing still fell from 1.3 to 1.1 Vpp; the run state holds 1.085 Vpp, as the start's own run level
  does from ~40 ns (1.06). The start-up time comes from its own deck.
- **A differential initial condition is no kick.** pfd_kvp.sp started the tank from .ic 1.6 / 0.8 V:
  at the operating point that puts 0.8 V across the coil, whose current rang the tank to 5.7 V peak
  in the first nanosecond; that charged the fine varactor's channel nodes (x1, x2) to 0.6 V, which
  then decayed with ~10 ns, and f fell 95 MHz over 40 ns (band 0, typ). With vp stepped up once, the
  fall read as gain: Kvp 185 MHz/V at slow against the fit's 251 (pfd and model benches, slow,
  before this change). Fix: the same 0.4 pC charge kick, and the high window read against the mean
  of a low window before it and one after: 209.6 and 244.1 MHz/V at typ and slow against the fit's
  207 and 248 (pfd and model benches, design runs).
- **df/dvg lost in short windows.** f follows a step into vg over ~10 ns (the gates behind R_B C_B,
  the swing behind them): 6 ns windows read df/dvg -22 MHz/V where 10 ns windows read -51 (typ,
  model bench design runs started through the start level). The vg windows stay 10 ns; in the run
  state they read -99 MHz/V at typ. df/dI of the source node moves with the window and the start
  (typ: -0.87 MHz/mA before this change, +6.5 now; fast: -34 and -49); it sets the oscillator's slow
  noise, 94 fs of the 350 fs estimate at typ and 570 of 612 at fast.
- **One-sided Kvp read low.** Kvp from vref and vref + 0.15 V alone, with the curvature measured at
  band 8, ptrim 3, read 309 MHz/V at ptrim 7 and 162 at band 0 where both steps read 339 and 174
  (typ): the curvature differs by ptrim and band. Both steps stay at every Kvp point.
- **Pfd bench over its time, then too coarse.** A mismatch sample ran a 41-cycle skew ramp, 2.1-2.9
  minutes, budget about 1. An 11-skew ramp (25 cycles, 63 s a sample at typ) read mismatch sample 19
  at -4.9 ps inside a 4.5 ps window (its steps 4 ps apart there; pfd bench, typ, 20 samples,
  0.003-4.918 ps). Fix: 13 skews, 1 ps apart to +-2 ps, 2 ps to +-6, then 10 and 15 (29 cycles): sample 19
  reads 4.327 ps in a 3.3 ps window, all 20 within 0.003-4.327 ps, 98 s a sample on a machine
  loaded 7 of 8 cores (pfd bench, typ, design run).

## The loop bench in its 30-minute slot (loop bench, design runs on the tree of c8071fd)

- **The loop bench took 42-43 minutes a corner** (CI run on 2792625, typ and fast: fit 9.5, three
  open runs 6.3, run A 7.4, run C 18.4 CPU minutes with run S beside it). Run A was there only for
  the divided edge's phase, which no other deck gives (the CML stage's state at the divider's
  release), and run C closed after a window at 36-44 ns. Fix: run C pauses after its own window
  (25-30 ns), writes its waveforms, and the bench sets the moved reference train and loop_en from
  run C's own divided edges: both are pulse sources whose delays ngspice's `alter` sets at the
  pause, the reference one beside the PWL of the edges before it. The preset comes from the three
  open runs alone, which now stop at the window; loop_en rises 1 ns before the first moved edge,
  so the loop closes one or two edges after it; run C stops after its 16th closed edge; run S
  runs 84 closed cycles. Design runs (on c1e7ec4 at typ, 9db20a4 at fast, with the machine shared
  by other benches): typ 35 minutes wall (fit 8.3, open windows 3.7, run C 97 ns in 21.7 at
  5 ns a CPU minute, runs D and S beside it), fast 38 (fit 11.0, open windows 4.6, run C 21.8); the
  same typ loop part on a quieter machine took 16.2 minutes (run C 14.0). Still over the slot when
  loaded: run C's 16 closed edges and its start-up are 97 ns of the whole loop at 5-8 ns a minute,
  and the fit's two oscillator decks take 8-11 minutes before any loop run can start.
- **The paused run read no delays.** ngspice lowers the case of a file name inside backquotes
  (``set td = `cat loop_C_td.txt` `` looks for loop_c_td.txt), so the alter lines failed and run C went
  on open to its end. Fix: lower-case file names for what the deck reads back.
- **sign_ok 0 at typ with every decision right** (CI run on 2792625): vp rose and every arbiter
  decision said "raise", but |e| grew +26.0 -> +29.1 ps over the first three edges, because the
  core's frequency fell faster than the loop corrected; the check judged the drift, not the loop.
  Fix: sign_ok compares e at the fourth closed edge with the open-loop course e would take from e0
  with the window's frequency and the measured drift (run D below): the correction must oppose e0.
- **The model held the window's frequency** (agree_pct 219 % at typ, 71 % at fast on 2792625).
  Run C's open-loop frequency keeps moving for tens of ns after its window, and a straight drift
  from the window cannot carry it: at typ the course rises to 30 ns, then falls 23 MHz by 110 ns,
  slowing as it goes. Fix: run D, the oscillator side open at run C's code beside run C, gives the
  open-loop frequency's course after the window; the model's oscillator carries it from the first
  closed edge (f_c + drift(t)), as run C's reference placement and sign_ok do.
- **The transistors correct faster than the model (open).** From the same measured state, with the
  open-loop course in both, run C's phase error at typ peaks at +58.6 ps over 16 closed edges and
  the model's at +79.1 ps (agree_pct 73 %; 190 % without the course, 80 % with the open run's Kvp
  instead of run C's). Run C's vp just before each edge follows v' = (v + g (e + X)) exp(-Tref/RC)
  with the fit's RC (5.35 ns) to 0.9 mV rms for g 0.444 mV/ps, the model's Icp / C (0.448), and
  X = +30 ps: the PFD and pump put the charge of e + 30 ps on vp, the model that of e. Likely
  cause: the PFD's divided input comes from the last TSPC stage, whose edge the PFD's flop takes
  later than its 0.6 V crossing where e is read, while the fit's PFD deck, the pump bench and run S
  drive it through a ref_in like the reference (the offset the settling run's note above left
  unmeasured). In lock the arbiter still holds e near 0, and the offset becomes a standing charge
  on vp that the integral code takes up. Fix owed: measure the PFD and pump's offset with the
  divider's own edge (a fit deck) so that the model carries it, or give the divided input the
  reference's edge. At fast the same fit gives g 0.749 mV/ps against the model's 0.567 and X
  +13 ps (residual 3.4 mV rms), agree_pct 46 % (116 % without the course).
- **count_err 1 at typ when closing into the core's drift (open).** With the loop closed at 32 ns
  the open-loop frequency still falls 20 MHz over the 16 closed edges (run D, typ), the loop's
  proportional path holds only part of it, and e grows +31 ps over the last ten reference cycles:
  319 oscillator cycles counted where 320 is met in lock (the run that closed at 48 ns counted 320
  with e growing +17 ps). Not a divider fault: each divided period holds 32 cycles. It goes with
  the core's settling after enable above.

## The core's drift after enable, the range at slow and the bench times (osc, osc_reg; benches `osc`, `start`)

- **Frequency still falling 0.4-0.55 MHz/ns 30-60 ns after enable (fixed).** Traced in a design
  deck (band 8, fine 512, typ 27 C, schematic): vg crawled from 0.88 to 0.94 V with a ~40 ns time
  constant after the hand-over, and the frequency moves -0.26 MHz per mV of vg (the pair's
  capacitance follows its bias; the swing stayed at 1.91 Vpp). Cause: the run level at code 7 is
  ~13 kohm (r_r against the diode and 36 kohm of segments) into the ~2 pF gate network, and the
  start level (0.79 V) sat 110 mV below it. Fix: vg held at the coded run level from enable by a
  64x copy of the run branch (m = 64 of every device, so the same level), on until ~11 ns after
  the step; no separate start level. With the fixes below: 0.03-0.06 MHz/ns 25 ns after enable
  (start bench, schematic, design runs on the cells of 260f245).
- **The copy's foot switch drained vg when it opened.** Its segment nodes (~0.2 pF of rppd) then
  floated and charged from vg through the copy's diode in weak inversion: a 150 mV dip that took
  tens of ns to recover. Fix: the copy joins vg through switches at its top and floats whole.
- **The start switches rectify the start swing.** With start high the gates' mean sat 30-60 mV
  below vg (3.5 Vpp at typ with the start leg on), and R_B took that back only after start fell.
  Fix: start ends at the step (~4-8 ns, C_rec 0.12 pF), the copy holds vg ~11 ns longer while the
  gates settle through R_B, and R_B is 2.5 kohm (tau ~2.5 ns instead of ~5).
- **The tail gate settled in ~8 ns at slow.** The source node's jump as the swing grows kicked the
  tail gate ~15 mV up through the tail's Cgd, and the 1 um en pass (~5 kohm) let it back slowly:
  tail current, swing and frequency moved -0.5 MHz/ns 25 ns after enable. Fix: 16 um pass. The
  start leg's switch moved from its source to its drain: at the source, the floating source rose
  after start and its 1.5 pF of Cgs pushed the diode node up.
- **A large top switch injects its channel charge.** A 24 um PMOS (needed for a ~2 ns charge of vg)
  puts ~10 fC on vg when it opens. Fix: it opens at the step, while a small switch holds vg ~11 ns
  longer; the small one's ~3 fC is ~1.5 mV on the gates.
- **Band 15 at fine 1023 reached only 7.990 GHz at ss, 125 C** with div_cml on the tank (osc bench,
  slow, schematic: 7.991). Fix: fixed capacitor 175 -> 165 fF and the bank 2.6 % larger: 8.119 GHz
  there, band 0 at fine 0 7.565 GHz at ff -40 C (osc bench, schematic, design runs on the cells of
  260f245).
- **The osc bench's divider stand-in.** 10 fF a side stood for div_cml, whose input is ~24 fF a
  side: 0.8 % of frequency. Fix: div_cml with div_buf on the tank.
- **A bank bit cleared settles slower than one set.** With 2.0-2.4 ns after every bit 0 or 1
  change, four windows at ss -40 C read 2.1-2.8 MHz/ns, all after a bit was cleared (capacitor
  switched in); after a bit set they read under 0.9 MHz/ns. Likely cause, not traced: the switch's
  nodes sit at vdd while the bit is set and discharge through the bias resistors, so the switch
  turns fully on late. Fix: the schedule gives a cleared bit 4.0-4.8 ns and a set bit 1.5-3.2 ns.
- **Osc bench 14-17 CPU-minutes a run (9 here at slow), start bench 4.5-7.** Fix, in part: the
  held code checked instead of a three-trial search (swing_hi low at the code, high after a wake
  at the code above, the wake only below code 7), two fine-code changes instead of five, settling
  times from the faster gate bias, no band-0 fine-512 window (band 0 never sets the largest fine
  LSB); start windows 28 ns instead of 40. Still over the budget (4 and 1): the per-step cost
  (~250 PSP devices, ~2.9 Newton iterations a 2.5 ps step, unchanged by looser tolerances) leaves
  ~2 s a simulated ns, and 32 settled band windows with two fine changes need ~150 ns.
- **A small drift remains after enable (open).** 20-28 ns after enable the frequency still falls
  0.03-0.06 MHz/ns at every corner run (start bench, band 8, fine 512: 0.055 MHz/ns at ss -40 C
  25 ns after power-up, 0.03 at ss 125, tt 27 and ff -40 C), with the swing falling ~1 mV/ns and
  vg flat. Not traced; candidates are the slower nodes outside the gate network (the swing
  detector's 300 kohm input bias, vref's 12 kohm, the PTAT reference).

## The merged tree in CI (CI run on adcc63c)

- **Lock missed at fast and slow in run S (fixed).** With run S cut to 84 closed cycles, its last 32
  cycles read 6.49 ps (fast) and 5.23 ps (slow), 4.60 ps at typ: after closing from e0 +25 ps the
  phase undershoots to -17 ps at 30-40 cycles and swings back to +4..+6 ps at 60-70 cycles, so the
  last 32 still hold the tail of that swing. With 100 cycles the typical run read 2.97 ps (loop
  bench design run before the cut). Fix: run S closes 128 cycles (548 ns, 14-15 CPU minutes beside
  run D): its last 32 read 3.50 / 4.22 / 3.41 ps at typ / fast / slow (loop bench design runs on
  2838fec, the loop bench 30 minutes wall a corner with the three corners side by side).
- **Preset at fast 1.15 MHz off.** The three open runs' curve put the code at 566.5, but run C's own
  window read +1.151 MHz from N fref at fast (typ -0.257, slow -0.239); the open runs stop at 30 ns
  and run C's window sits later, while the core's frequency still moves about 0.1 MHz/ns there at
  fast (run C's drift). No row gates the preset; count_err and sign_ok hold at 0 and 1.

## Loss of lock and the hop in lock (rtl/pll_ctrl.sv, model/drift.py; benches `rtl`, `model`)

- **`run_long` never assigned (design review RR-4).** Loss of lock on same-sign runs never fired,
  and a wake held 1 MHz off sat in S_WCLOSE past 8 us (rtl bench cases on the earlier logic: no
  `lol` after 8 us, no search within 9.6 us). Cause: the net was declared and read but never
  driven, and the reset test cannot see an internal net. Fix: `run_long` after 128 same-sign
  decisions in top gear, cleared while a wake holds the integral; tb/run.sh lints undriven nets
  (Verilator, fatal) and checks that the lint fails on a planted copy without the assignment.
- **A hop in lock judged by the track gear never re-locked under a ramp.** A drift trial at 5 C/us
  (typical fit) had 2 late hops and dropped lock: a ramp keeps the loop in gears 0-1, so it never
  reached the track gear until the ramp ended, then hopped to the range centre with 134-158 ps of
  error. Fix: a hop counts as re-locked after six arbiter reversals; the same trial then had no
  drop and 22.8 / 24.7 ps worst error.
- **A band pair's step in codes depends on where it is measured.** On the convex fine curve the
  re-centre's fine-code difference reads 240-260 codes against 348 across a clamp hop (about
  15 MHz apart, the size of the count-based error it replaces). Fix: steps are stored from clamp
  hops only, per band pair and direction; a pair not yet measured takes the last step measured in
  that direction, else the HOPSTEP register (wink-lock register map).
- **The logic's cocotb runs spent about 5 ms a cycle in the fit's spline.** Fix: the runs read the
  fitted oscillator from a per-code table (within 300 Hz of the fit); the rtl bench went from 106
  to 19 CPU-seconds.

## The detectors on the IP's divided edge (div_out; benches `edge`, `pfd`, `div`)

- **The pfd bench judged an edge the IP does not have (design review RR-2, RR-6).** Its divided
  input came through a copy of ref_in and its vp load was a half-size copy of the varactor. Fix: a
  new leaf div_out (ref_in's four stages and loads) between the last div_tspc stage and the
  detectors; the bench's divided edge comes through one div_tspc stage and div_out, and vp carries
  the osc cell's own devices on vp and vref, cut from the corner's netlist at each run.
- **The PFD and pump balance 13-21 ps from the arbiter on the IP's path.** With div_out the two
  detector inputs' edges match within 0.5 ps at all nine points (bench `edge`), yet the pump's net
  charge is zero at -17.1 / -21.0 / -13.5 ps (typ / slow / fast) while the arbiter flips near 0, so
  in lock the pump puts about 5 fC a cycle on vp (pfd bench design runs on the tree of 5b3c927).
  Cause: the PFD's output timing into the steering pump, not the divided edge: the four equal
  output drivers load the pump's 12 um PMOS switch gates on up/upb and its 6 um NMOS gates on
  dn/dnb, so up rises about 12.5 ps after dn; the pump alone with ideal windows gives about 2 ps.
  The pulses themselves were equal within 1.5 ps where each complementary pair crosses: with equal
  drivers all four switch gates crossed near 0.57 V, where both switches of a pair are weak, so the
  pairs' source nodes jumped at each switching (ps +0.13 V, ns -0.13 V at turn-on, typ) and about
  4 fC of net up charge remained; stronger up drivers made it worse. Fix: the upb and dnb drivers at
  0.57 of the up and dn drivers (0.85u/1.28u): the pump's zero-charge skew now lies 0.42 / -0.16 /
  2.03 ps from the arbiter's flip, spur -65.9 / -60.7 / -67.9 dBc, reset pulse and gain unchanged
  (pfd bench and pfd_unit.sp design runs on 43a856f; static phase on 20 samples, worst 3.806 ps).
- **The bench's pump started from a held dn.** With the detectors enabled from the operating point
  the PFD's div flop sat set (fdiv is high while the divider is in reset), vp sat at 0.03 V and
  the pump's replica loop trimmed itself there: the held offset read 30 mV instead of about 10.
  Fix: the detectors are enabled at 1.5 ns through a kit buffer.
- **The time step mistimed the kit flops.** At the default trtol (7) with 50-100 ps steps the PFD's
  reset read 46-54 ps late, the pump's charge 10 % low, edge times up to 3 ps off and a mismatch
  sample's flip 0.7-1.2 ps off converged runs. Fix: trtol 2 in nominal runs, 3 in samples, 1 in the
  edge deck.
- **The first divided edge was placed with typ's delays.** At slow it landed 30-37 ps late and one
  sample printed no flip. Fix: the first edge is placed from the process's path delays, and the
  search steps out (+-4, 8, 16 ps) before it bisects.
- **The pfd bench was over its time** (126 CPU-s nominal plus about 92 a sample: a 29-cycle ramp, a
  separate hold, a 15 ns Kvp deck). Fix: the arbiter's flip found by a search inside one paused run
  (4-7 edges), samples without the pump, a 3-cycle hold, Kvp windows of 8 cycles: about 6.5
  CPU-minutes for three corners and 20 samples.

## The divider's timing noise and the model bench's decks (model/, benches/fit/; bench `model`)

- **Divider latch noise read at the latch's metastable point.** edge_noise.sp held each CML and
  TSPC output at mid-rail and took .noise there; for a regenerative latch that is its balanced,
  metastable point, where .noise bounds nothing an edge gathers. It gave the CML stage 85 fs an
  edge at typ and 2129 fs at slow, the divider 210 of 345 fs (typ) and 576 of 706 fs (slow) of the
  estimate. Fix: the latches' timing ISF from small charge kicks on the running chain
  (benches/fit/div_kick.sp) with .noise at the edge's bias points (div_cml_noise.sp,
  div_tspc_noise.sp). In the same run at typ (model bench design run on the tree of ca0498a): CML
  42 fs against 85 mid-rail, a TSPC stage 66 fs against about 180, the divider term 76 fs against
  215. ref_in, div_buf and div_out are not latches and keep the mid-rail .noise.
- **Kicking every stage at once contaminated the delays.** The CML kicks moved later edges through
  div_buf's AC coupling, so the first TSPC read 0.5-0.7 ps/fC before its own window and the second
  up to 12.9 ps/fC. Fix: the CML edge two before each kicked q2 edge is kicked, the second TSPC's
  delay is read from its own clock edge, and the first TSPC takes the second's figure (a bound: its
  clock edge is sharper).
- **The divider deck's detectors took most of its time.** div_lat.sp ran 11 ns in 42 s with ref_in,
  pfd and bbpd and 7.8 s without them. Fix: the kick deck leaves them out; they load only div_out.
- **df/dvg from 10 ns steps had not settled** (-128 MHz/V at typ against -196.5 at DC), and a first
  3 uA step into vg moved it 45 mV (the regulator's output is about 15 kohm, not 3.5). Fix: df/dvg
  at DC from a 0.7 uA step against the table deck's first segment.
- **DAC tails watched 6 ns extrapolated the top codes high** (band 0, fine 1023: 7.4081 against
  7.3898 GHz; the DAC's tau 2.70 ns against 2.10, typ). Fix: 8 ns again.
- **A 12 ns start-up deck failed at slow, 125 C**: the swing from the 0.1 mV kick begins to grow
  about 8 ns after enable and is 0.13 V at 11.5 ns. Fix: 26 ns again.
- **The model bench stays over its 6 CPU-minute aim** (10.4 / 12.4 / 13.3 CPU-minutes at typ /
  slow / fast on a loaded machine, from 11.3 at typ): the oscillator decks are about 60 % of it at
  2.5-3.7 CPU-s a simulated ns, the 2.5 ps step binding on some 280 PSP devices. Shorter segments
  (1.2 ns), start settling (6 ns), ISF kick spacing (1.8 ns) and drift decks (7 ns) took it down;
  f at fine 512 moved up to 1.5 MHz (band 15) and Kvp up to 3 MHz/V with them (typ).

## The osc and start benches: the class-C figure and their time (benches `osc`, `start`)

- **No class-C figure that could fail.** The bench's least Vgs - Vth passed a class-AB core. Fix:
  conduction_deg, the share of each settled window's cycle in which a pair device's own vgs exceeds
  its own vth (the PSP model's operating-point outputs, with back bias), worst over 43 windows and
  both devices; the run fails if the model's vgs differs from v(gp) - v(ntail) by over 30 mV. The
  present core reads 203-282 deg at the nine points (band 8 at typ 27 C: 219 deg, the review's
  220); its vth at typ 27 C is 429.3 mV, the review's 429.
- **The osc bench read swing_hi before osc_pk had settled.** The start level's 3.7 Vpp overshoot
  pulls the detector's coupling node to 0.07 V, which recovers with about 15 ns; at the 36 ns read
  pk sat at 0.375 V against rh 0.397 V, so the read was low at 1.87 Vpp, and high when the run
  started in the run state. Not fixed: open item case_swing_hi_read.
- **A cleared bank bit 2 was unsettled at 3.4 ns** (slow -40 C: +1.87 MHz/ns). Fix: 4.2 ns for bit
  2 and 4.6 ns for bit 3.
- **The osc and start benches stay over their time aims**: 7.2-10.1 CPU-minutes a point against 3
  (185 ns, down from 208: shorter clears, fine steps and windows) and 2.3-3.1 against 1 (78 ns, down
  from 89). One simulated ns costs 2.5-3.2 CPU-s, about 90 % of it in some 300 PSP devices at about
  3 Newton iterations a 2.5 ps step; looser tolerances cut iterations by under 6 %, bypass nothing.
  The 43 settled windows need about 185 ns at the project's single 2.5 ps step.
- **Every hop in lock at slow was late** (drift case in the CI run on 4a38a2f: 6 lock drops, 112 ps).
  Before a band pair's step is measured, a hop lands at HOPSTEP's default from the typical fit (up
  348, down 618 codes); slow's steps for the pairs the case crosses are about 283-291 up and 712-719
  down, 11-15 MHz away, and top gear there slews 7-20 MHz/us against the 4.19 MHz/us ramp, so the
  pull-in took 108-120 of the 125 cycles. No hop re-locked, so no step was stored, and each late
  hop went back through S_CLOSE to a full search. Fix: until its first reversal a hop pulls in at
  four times the top-gear step (capped at 255): on the CI run's saved fits the worst hop re-locks
  at cycle 91 / 90 / 93 (typ / fast / slow), the drift case holds with no drop, worst 26.6 / 44.3 /
  98.0 ps, and wake and cold start are unchanged (model, logic on 00a1e16).

## The loop bench on the IP's divided path (bench `loop`; benches/fit/det_q.sp)

- **Agreement 48 % at typ on the div_out path** (loop bench design run on d5be4fc). The model put
  Icp e plus the reset pulse's mismatch (0.15 fC at e = 0); the PFD and pump on the IP's path put
  4.1 fC at e = 0, the charge of e + 14 ps. Cause: an offset inside the PFD and pump that no fit deck
  measured (div_out already matched the edges). Fix: det_q.sp measures the pump's charge and the
  arbiter's flip against e on the IP's divided path at each corner and the model carries the table:
  12.2 / 9.0 / 42.2 % (typ / fast / slow) on that PFD, then 7.84 / 3.12 / 33.61 % with the PFD's
  drivers balanced (CI run on 4a38a2f). Slow stays open (open list).
- **det_q first read 1.3 fC low at e = 0.** vp was held at bias's vref while the filter returns to
  the pump's buffered copy a few mV away, so about 0.3 uA flowed through R. Fix: (vp - vr)/R is added
  back to the pump's current.
- **Run S at 25 or 50 ps steps jumped 5-10 ps from edge to edge**: the step overran the
  accumulator's 30 ps edge, which no breakpoint marks. Fix: 10 ps.
- **The preset at fast is 1.14 MHz high.** The open runs at 401 / 497 / 593 span the fine DAC's
  511/512 carry, so the parabola through them misses: the open deck reads +1.307 MHz at 567 where it
  predicted +0.16, and run C agrees with the open deck. In the CI run on 4a38a2f run C then counted
  321 cycles over its last ten reference cycles at fast (row divide_count, open). Not fixed: the
  preset needs a window at its own code, or open-run codes on one side of a major carry.
- **The loop bench stays over its time aims** (about 55 CPU-minutes and 32 wall minutes a corner
  against 30 and 15): run C (97 ns, 16 CPU-minutes) and run S (548 ns, 13-14) alone take about 30;
  run S's time is almost all transistor evaluation (removing the held-off oscillator cell saved
  nothing), and a longer step in it breaks the edges (above). The middle open run now goes on to run
  C's end and replaces run D.

## The loop bench's closing state, its count and its time (bench `loop`; model/logic_tb.py)

- **Agreement 33.6 % at slow** (CI run on 2c699ac). The model closed the logic at the first edge of
  a clk_dig cycle with the arbiter's input at 0, where run C closes at a clk_dig rising edge whose
  own reference edge passes with the pump still off (the first closed edge is the cycle's second),
  and its logic samples there the arbiter's last pair with the loop open. And the runs started
  through the start level, so the core was still drifting 0.7 MHz over run C's closed cycles (still
  moving 75 ns after enable). Fix: the model takes the closing edge (its e, pump off, its decision
  in the first pair) and the sampled pair from run C's state; every transistor run starts in the
  run state from a 0.4 pC tank kick, as the fit's oscillator decks do (drift after the window some
  0.3 MHz, settled within about 35 ns), and the course run ends 40 ns past the window, held beyond.
  Design runs on the tree of b4d26c8: 5.55 / 2.10 / 11.61 % (typ / fast / slow; slow before det_q
  settled its pump, below); CI run on be88bc8: 5.55 / 2.10 / 11.68 %.
- **det_q's rows drifted 1-3 fC at slow.** The PFD left the operating point with dn on for 3.2 ns
  and the pump's inner nodes took some 20 cycles to settle, so the table's offset depended on where
  in the run a row fell. Fix: cp_en holds the PFD cleared for 2 ns, 24 warm edges run first, and
  the fit fails unless the last eight agree within 0.5 fC (they agreed within 0.01 fC at slow).
- **divide_count read 321 at fast with a good divider.** Crossings were counted between two
  reference edges while the loop still pulls e in (about 13 ps over those ten cycles), so the count
  is 10 N less the change in e over T_osc, 320.14 at fast, and an oscillator crossing falling in
  the span the edges move through adds one. Fix: the oscillator's phase is read at both edges
  (crossings plus the fractions at the ends) and rounded: 320.13 / 320.14 / 320.13 (typ / fast /
  slow); a divider that drops or adds a cycle a division still reads 10 off.
- **The sign-off's CPU time grew with contention.** signoff gives each bench run one core, but the
  loop bench runs up to three ngspice processes and the model bench two, so on 8 cores the machine
  held about twice as many processes as cores and each run's CPU time came out 1.6-1.8 times a
  quiet machine's (run C 14.5 against 8.8 CPU-minutes, the middle open run 11.3 against 6.4).
  Fix: `make signoff` runs half the cores' bench runs at once. With the benches' own cuts (below)
  the CI run on be88bc8 took 187.6 CPU-minutes in 38.9 minutes wall, from 318.3 in 48.5 (CI run on
  2c699ac), and the CI run on 438ecab, the same benches, 166.7 in 34.5: the sum moves by some 10 %
  with the machine.

## The model and start benches' time (benches `model`, `start`; benches/fit/)

- **The model bench took 7.2 CPU-minutes a corner** (quiet machine, typ), four runs with its fault.
  Fix: the oscillator's ISF from eight kicks an eighth of a cycle apart with a periodic cubic
  between them (20 before; the ISF's rms moved 1.090 -> 1.098 rad/pC, rj under 1 fs), the start-up
  deck 18 ns (rerun to 30 ns only if its swing is under 90 % in its last nanosecond), the drift
  decks 5.5 ns, the latch kick deck ending at the third div_tspc, the edge-noise stages in one run,
  the codes of the start-up, ISF and drift decks through kit inverters: 5.5-5.6 CPU-minutes at typ,
  slow and fast (design runs on the tree of 1e5a298). osc_f.sp, a third of what is left, is shared
  with the loop bench and unchanged.
- **The second TSPC stage's ISF at slow moved with the kick schedule** (not fixed). With ten kick
  periods two samples read 6.60 and 10.70 ps/fC against neighbours near 1.5 and 4; with nine, 2.00
  and 4.52, and the stage's white term fell from 223 to 145 fs. Cause: the stage's delay is read
  less its clock edge's shift, and a CML kick in the same period moves that edge about 1.1 ps rms.
  Fix owed: kick the CML and TSPC stages in different periods, or smaller CML kicks. Open item
  case_latch_kick_cross.
- **cold_lock_us moves by up to 0.8 us with fits that differ in their last digits** (typ 7.63, 7.83,
  7.07 us for tables within 0.2 MHz): the stretch row's figure is not a smooth function of the fit.
- **The start bench's note on the long standby was wrong.** It said the operating point is the
  state after any standby over ~10 ns; the floating tail node still holds 0.4-0.5 V after 48 ns of
  standby. Fix: the note says only leakage brings that state back. A standby of 24 ns instead of
  32 moved the re-enable t90 by up to 0.07 ns (vg and the gates still 3-7 mV up), so the bench keeps
  the logic's least standby, 32 ns; the start bench went from 78 to 76.8 ns (about 2 %): every step
  is the fixed 2.5 ps, and the PSP evaluation is 62 % of its CPU.

## The osc bench's time (bench `osc`)

- **185 ns at the nine points, 5.2-5.6 CPU-minutes each** (quiet machine). Fix: windows of two check
  and two figure periods from the first zero crossing (0.68 ns; two figure periods read within
  0.15 MHz of four at typ 27 C, and a window whose periods run past its end fails), settling times
  re-measured on those windows at ss -40, tt 27, ff 125 and ff -40 C, and both band sweeps on the
  one-bit path of least total settling (37.35 ns a sweep against 38.35 and 40.6), the bit-3 clear
  taken with each fine step; the start lengthened so that the held code's swing_hi read stays at
  34.95 ns: 160 ns, 4.2-5.0 CPU-minutes a point (design runs on the tree of 15dbe06). The ptrim and
  Kvp windows stay (DR-7's ptrim_shift_mhz; the Kvp by ptrim that the blocks' notes quote).
- **A start off vref read 60-130 MHz low** (vp = vref - 0.15 V at tt 27 C, decaying over about
  80 ns; eight windows unsettled). Cause not traced. Fix: the start stays at vp = vref.
- **Ptrim changes with vp off vref leave a slow tail** (ss -40 C: 3 to 7 at +0.15 V still moving
  4.7 MHz/ns after 1.25 ns; 7 at -0.15 V to 0 at vref still 6 MHz off 7 ns later). Likely current
  through the segments' switches into vref, not traced. Fix: the order in which only one ptrim
  change is off vref, with 3.0 ns after it.
- **A settling fit over 1.0-2.5 ns after a bank change missed the settled value by 5-25 MHz**: the
  first nanosecond is not one exponential. Not used; the bench waits the settling out.
- **core_ma over a fractional number of periods read 3.66 mA for 3.55.** Fix: whole periods.
- **A band's window depends on the order of bank changes by up to 2.1 MHz** at ss -40 C (bands
  11-15 at fine 0) while every window's drift stays under 1.4 MHz/ns: a tail slower than the drift
  check sees (not fixed; overlap at slow -40 C moved 41.54 to 40.95 %).

## The class-C core (osc, osc_reg, osc_pk, bias, coil; benches `osc`, `start`, `model`, `loop`)

- **A 64u pair was class AB at every point** (conduction 203-282 deg, CI run on be88bc8). Cause:
  with a saturated tail and a tail capacitor the pair's mean current is the tail's, so its width
  against that current sets the conduction; the run level only moved the source node. Fix: a
  224u pair in place of the fixed tank capacitor, C_B 1.2 pF, the tail current set by tail_trim.
- **At slow 125 C band 0 even a 384u pair stayed at 184-190 deg** (scratch runs with an ideal
  vg). Cause: the coil model's halves were uncoupled, so the core's 2f current pulses, which flow
  in common mode, saw 0.25 nH and put ~0.15 V of 2f ripple on both drains; it flattened each gate's
  peak (the gate follows the opposite drain) and held it above threshold longer. The halves of a
  symmetric spiral are interleaved and coupled: with k = 0.5 (same 1 nH and Q 10 differential,
  0.08 nH common mode) the same core read 164 deg. Fix: models/coil.sp with k = 0.5.
- **A run level from a diode and a PTAT drop could not follow the tail's Vdsat.** Needed: vg 0.47
  V (ff -40 C) to 0.63 V (ss 125 C) for 75 mV of headroom; the offset over the tail diode's own Vgs
  rose 0.02 -> 0.055 -> 0.12 V from -40 to 125 C, faster than PTAT. Fix: bias's ibias_reg is two
  PTAT units less 0.8 of a V/R unit (9-38 uA). Not fixed: the process spread (see the open list).
- **The regulator's copy mirrored a reference that charged from 0 V through 20 uA** and vg crept
  up for 70 ns. Fix: the run branch runs through standby on its own node and joins vg after start.
- **The kit's rppd takes no m=**: the copy's R/64 segments were the unit value. Fix: widths.
- **vg sat 40 mV under the run branch at slow 125 C** behind two series NMOS with 0.5 V of drive.
  Fix: a PMOS pair beside them.
- **osc_pk read its swing 18 mV short 70 ns after enable at ss -40 C** (300 kohm coupling charging
  from 0 V): the calibration chose a code too high. Fix: 100 kohm (0.5 mV short at 60 ns); the
  osc bench reads at 61-85 ns. swing_hi retuned to trip at 1.33-1.65 Vpp settled (tap 0.785).
- **The tail mirror's noise set the oscillator's phase noise** (Leeson F 15-197, FoM 167-173 dBc/Hz;
  model bench on the first class-C core): the bias's PTAT devices and the tail diode, copied ~30x into
  a core whose f moves ~40 MHz per mA. Fix: a 1 Mohm / 2.4 pF filter (pole ~65 kHz) on the mirror's
  gate line, kept biased through standby (the core is off with its gates at vss), the legs switched
  at their drains.
- **The tank fell 1.0-1.3 band steps at fixed codes from -40 to 125 C** with vtc a PTAT unit
  across 30 kohm (0.40-0.79 V; model bench drift decks, design runs): vtc sat in the temperature
  varactor's flat region cold (df/dvtc 71 MHz/V at fast -40 C against 231 at typ) while the tank's
  fall steepens hot (typ fine 512: 8.5 MHz from -40 to 27 C, 42 MHz from 27 to 125 C). Fix: vtc a
  PTAT unit less 0.56 of a V/R unit across 80 kohm (0.3 V at -40 C to 0.81-0.91 V at 125 C), so the
  varactor leaves its flat region as T rises: 0.26 / 0.21 / 0.14 band steps (typ / slow / fast).
- **vtc then became the largest jitter term** (384 fs at typ behind a 200 kohm filter): the PTAT
  unit's flicker times the larger resistor, below the loop's bandwidth. Fix: a 2 Mohm filter (pole
  ~38 kHz); 176 fs at typ. vtc now settles ~20 us after the bias is enabled (open list).
- **The regulator's step was 4.8-8.3 ns** against 8-15 (C_rec sized for ~5.5 ns). Fix: C_rec
  0.24 pF (8.4-14.7 ns over the nine points).
- **The x128 copy sat 45 mV off the run branch at slow 125 C** after start fell: its mirror's drain
  had 0.14 V from the PMOS diode, 3.2 um fingers against mdr's 1.6 um, an 80 um start switch
  dropping 10-36 mV. Fix: a x32 copy in mdr's own fingers and ratios (-17.7 to +17.9 mV 5 ns after
  the hand-over over the nine points, against 20 mV: met by trims, little margin).
- **The osc bench's calibration read before osc_pk had settled** and chose a code whose settled
  swing_hi was high (ss 27 and -40 C); **the cold bank settles grew** on the new core (a set bit
  overshoots and relaxes for up to 7 ns). Fix: the reads follow osc_pk's settling, each run checks
  the read at the result against the detector's settled margin, and the bank's settles were
  re-measured at ss and tt -40 C. The bench grew from 160 to 268.5 ns (open list: CI time).
- **ngspice's TRIG/TARG with TD read a period group 35 fs off** where a crossing fell just after
  TD (+4.23 MHz/ns of false drift at ff 125 C). Fix: periods from the crossings in osc_pair.dat.
- **The loop's open runs missed run C by 2.1 MHz at slow**: they held tail_trim from the operating
  point while run C's logic steps it from 0, and the core keeps that start's history (vg 6 mV,
  source node 5.5 mV apart 25 ns later). Fix: the open runs' tail bits step with the other codes.
- **A second transient after `alter` in one ngspice session** started the drift decks from a
  disturbed state (vg -0.98 V). Fix: one ngspice run per code.
- **The drift at fixed codes came back to 0.38-0.47 band steps on the final core** (model bench,
  CI run on 529c460; 0.26 / 0.21 / 0.14 at typ / slow / fast on the core before the tail legs'
  final sizing, the held codes from the osc bench and the regulator's PMOS path). The tank's fall
  with T depends on the core's bias, and vtc's span was fitted to the earlier one: the final core
  is over-compensated, f rising 12-25 MHz from -40 to 125 C (typ fine 0: -4.0 / -10.9 / +14.9 MHz
  at -40 / 27 / 125 C about their mean). A scratch deck of the oscillator side (bias, osc_reg,
  osc, osc_pk, coil, div_cml; typ, code 7, 45 ns from enable) read 0.18-0.31 steps with vtc's
  80 kohm and 0.20-0.26 with 72 kohm; it reads less drift than the model's drift decks, so it only
  points the way. Not fixed: vtc is to be re-fitted on the final core against the model bench's own
  drift decks (open list, drift_fixed).

## The detectors' noise term, the cold start and the fit's time (model/, benches/fit/; bench `model`)

- **The PFD's slave stage at the clock edge read no crossing.** Swept on clkpos with every other
  PFD node held at its level at net5's rising crossing, net5 sat at 0.78 V: by then clkneg has
  fallen and the transmission gate's PMOS is fully on, so clkpos no longer moves net5. Fix: that
  stage is swept on net4, the gate's input; the clock's own edges are clkneg's and clkpos's stages
  (pfd_noise.sp, typ, design run).
- **The PFD's term is nearly three times its budget.** The 100 fs that the model carried for the
  PFD reads 276 fs at typ once simulated (734 fs rms a cycle on the pulse edges, flicker of the
  kit flops' and the output inverters' small devices about 70 % of its power), rj 0.4067 ->
  0.4850 ps (model bench, typ, design run on 2a152fb). Not mended: the open list's
  case_pfd_noise.
- **Saving every vector was no cost to cut.** An osc_drift deck read 17.3 s CPU with every vector
  kept and 9.8 s with only its two tank nodes, run one after the other on a loaded machine; side by
  side the two read 14.4 and 14.0 s. The fit keeps the save lines (output the same to the bit) but
  they are not a cut: the decks' cost is the PSP devices at the fixed 2.5 ps step.

## The osc bench's calibration at bands 0, 8 and 15 (bench `osc`)

- **Trials of 4 ns read the comparator before it had followed.** To pay for the two added
  searches, a trial was cut from 8 to 4 ns (the tank's swing settles within 2 ns of a code step:
  typ 27 C, flat to 0.3 % from 1.5-2 ns on). 4 ns after the step from code 8 (high) to code 4,
  swing_hi still read high with pk - rh at -48 mV, and the search ended at code 3 instead of 7
  (typ 27 C, design run on a scratch deck, stopped). Cause: osc_pk's comparator, not the tank,
  sets a trial's length when swing_hi falls. Fix: 8 ns trials as before, and the post script fails
  a read whose level contradicts its margin by more than 15 mV or whose swing_hi switched within
  1 ns of the read.
- **Band 15's fine step from 0 to 512 had not settled in 7 ns** (+2.4 MHz/ns, typ 27 C, design run
  before d35435f): the step lies on the band's steep half, the fine range's largest. Fix: 9.5 ns.

## The loop deck's logic inputs and the loop bench's time (bench `loop`; loop bench design runs at typ on fce3f2d and fc28604)

- **The logic in the loop deck saw no IP net.** The d_cosim wrapper tied swing_hi to 0, swing_ok
  to 1 and fdiv to 0, so the counter and the reference-loss detector ran on constants. Fix:
  winklock_vco and winklock_core bring osc_pk's outputs out, the deck feeds them and div_out's
  fdiv through adc_bridge inputs, and the wrapper writes the logic's view; run C's counter gained
  10 against the deck's 10 divided edges, swing_ok high, ref_lost and lol low (typ, fc28604).
  The counter's value at a clk_dig rise is the fdiv count two rises before (synchroniser), and
  run C's pause leaves out one rise: a shift by two nominal periods read 13 against 14.
- **Preset 0.907 MHz off at typ.** The parabola through windows at 505 / 601 / 697 (96 codes
  about the table's code, itself 66 codes off) put the code at 535.5, where the course run's own
  window read -0.904 MHz (curvature 154 Hz a code^2 there against 317 over a nearer span). Fix:
  the third window at the code where the two outer windows' secant meets N fref (533): the curve
  through it put run C at 538.3 and run C's window read -0.009 MHz (slow: +0.008, table 77 codes
  off; fc28604).
- **A whole open run lost where the table misses.** The middle run at the table's code went on
  as the course run only within D_COURSE (48 codes) of run C's code; at typ (66 off) it was
  stopped at its window and a run D started at run C's code. Fix: the course run is the third
  window at the secant's code, re-aimed only if the curve's code lies past D_COURSE from it;
  the open deck's time at typ fell from 153 to 114 ns, the course run ending 26 ns after the
  pause instead of 40 (on fce3f2d's run C, judged again with the course cut: agree_pct 8.23 % with
  40 ns, 7.43 % with 26, 6.72 % with 20; count_err 0 and sign_ok 1 in each).
- **The loop bench stays far over its CPU aim (open).** At typ 67.1 CPU-minutes before these cuts
  and 60.3 after, on a shared machine (5-8 ns of transistor loop a CPU-minute): run C (93 ns, 16
  closed edges, 16.0 CPU-minutes) and run S (548 ns, 15.5) are the rows' runs and stay whole, and
  run S's largest error over 32 cycles still falls late (2.95 ps at cycles 64-95, 1.51 at
  96-127), so its length is not cut. At slow on fc28604: 61.5 CPU-minutes, every loop row met
  (lock_err 2.973 ps, count_err 0, sign_ok 1, agree_pct 7.31 %, power 7.082 mW).

## The fast start and the long tail legs (osc, osc_reg, bias; bench `start`)

- **Notes that left the netlists.** The proportional varactor's first cut, 11.5u a side, gave
  134 MHz/V (the tank's swing flattens the MOS C-V): 23u. Tail legs of 76 + 6 x code fingers put
  fast 125 C at code 1: 64 + 5 x code. The regulator's vgb-to-vg switches at 16u/32u, gated at
  mid-rail, left vg a ~4 ns tail behind the copy at slow -40 C: 64u/128u.
- **The tail gate line stepped at enable** (design review AR-12: +14 mV 35 ns after en, relaxing
  over ~2.4 us, so the calibration chose its code on a current that was not the running one).
  Cause: in standby the source node falls to 0 V, the legs sit in triode and at en they saturate,
  pushing charge onto the line behind its 1 Mohm. Fix: a transmission gate across the resistor,
  closed while the bias's fst is high and from en for 41-62 ns over corners and temperature (an
  rppd-cmim window; rhigh's -2300 ppm/K would have spread it 1.5x more). Start bench, schematic,
  design run on the tree of 0ba3c25 with the bias's fst stood in by an RC timer: the line +0.64
  mV at the calibration's first read (60 ns) against its level before en, -0.01 mV over 60-100 ns
  at typ 27 C; -0.06 / +0.28 mV at slow 125 C, where the window ends at 62 ns.
- **A run-level filter on vg would hold the copy's hand-over error** for its time constant and be
  emptied in every standby (AR-14). Fix: the filter on the run branch's own node, joined to vg by
  the existing switches after start falls, its resistor shorted while fst.
- **The run-level filter below 10 kHz (3 Mohm rhigh, 10 pF) moved the run level with leakage.**
  The switches on vg leak at hot: the copy's 64u/128u gate to its emptied stack, xmoff, and in
  standby the run switches into vg at 0 V. Behind 3 Mohm the running level sat 3.2 / 105 / 304 mV
  under the branch at typ 27 / typ 125 / fast 125 C and the standby level 0.3 / 12.7 / 43.5 mV
  under it (op decks on bias + osc_reg, schematic, design runs on d2bc840; the start bench read
  vg 11.8 mV low 5 ns after the hand-over at typ 125 C). No bench saw the running offset: it
  builds with the filter's 30 us. Fix for now: 30 kohm rppd (pole ~0.4 MHz with the branch's
  ~8 kohm), -1.3 / -5.8 mV running at typ / fast 125 C. Not fixed: a pole below 10 kHz needs the
  leaking switches made T-switches with their midpoints held at vr (open list).
- **The start bench's time doubled.** Reading the tail line at the calibration's reads needs a
  100 ns window after an enable, and the re-enable case keeps its 32 ns standby and 34 ns window:
  166.2 ns at 2.5 ps plus the cold transient from the bias off, 7.7-9.5 CPU-minutes a point on a
  loaded machine against 3.8 for the 100.2 ns form (start bench at typ 27 C, before and after).
  A 3 us transient from the bias's enable through osc_en at one 2.5 ps step would cost ~30x;
  the cold start therefore runs as its own transient with the core off, and pu starts from the
  operating point that the cold transient is checked against at 3.0 us. Not fixed: the bench is
  over the CPU it had.
- **Tail legs at L = 1 um, second attempt (landed).** The mirror (diode, base and binary legs) at
  1 um, same W/L, the legs' ~7.5 pF of gate as the line's filter capacitance, with the fast start
  in place: typ -40 C now settles (t90 8.75 ns) where the first attempt did not; 6.70 ns at 27 C,
  5.95 ns at 125 C (start bench, schematic, design runs on d2bc840); the osc bench at typ 27 C
  calibrates to code 7, the held code, class C 148 deg, tail headroom 70.7-100.3 mV. The cause
  of the first attempt's unsettled -40 C was the unshorted line: the legs' larger push (38-50 mV
  peak on the line at enable) relaxing through 1 Mohm. Left: with 7.5 pF on the line the diode
  takes the push back only to +1.9 / +1.9 / +2.5 mV (-40 / 27 / 125 C) by the window's end,
  against an aim of 2 mV (1 Mohm line); with the 300 kohm line below, +0.80 mV at typ -40 C and
  +2.66 mV at fast 125 C (t90 8.81 and 5.26 ns; design runs on 2f20884). A stiffer diode or a
  window to the calibration's first read would close it. FoM and F on the long legs are not yet
  run (model bench).
- **The 1 Mohm tail line stepped 6.5 mV at fast 125 C** at the calibration's first read, and stood
  5.7 mV off its running level when fst fell (start bench, schematic, design run on a303d4a).
  Cause: the 1 um legs' gates and the line's junctions leak ~6 nA hot; behind 1 Mohm that sets
  the line's resting level below the diode's, and each short ties it to the diode's. Fix: 300
  kohm (pole ~70 kHz with the legs' 7.5 pF, as the first filter's 65 kHz): 2.66 mV and 1.85 mV
  (start bench, fast 125 C, schematic, design run on the tree of this fix).

## The core's last schematic pass, judged together (CI run on 0e3da4f)

- **The 1 um tail mirror did not raise FoM.** With the mirror at L = 1 um (same W/L), its line
  shorted at enable and while fst, and the run level filtered on vr, FoM reads 176.39 / 178.74 /
  179.50 dBc/Hz and F 17.6 / 3.13 / 17.9 (typ / slow / fast; model bench estimate), against 177.2 /
  178.3 / 180.5 on the 0.26 um mirror. Cause not traced: the run-level filter sits near 0.4 MHz
  (switch leakage, not below 10 kHz) and the tank's share in cmim is not built. Not fixed (open
  list, case_osc_phase_noise).
- **The held tail codes no longer match the calibration on the 1 um mirror.** held_code_err reads
  +3 at ff, -3 at ss -40 C, +1 at tt -40 and 125 C. Cause: benches/tail_code.inc was chosen on the
  earlier mirror; the longer legs move the code for a given swing by process. Fix: regenerate the
  table from the osc bench's nine points (benches/tail_codes.py), then re-run the benches that hold it.
- **drift_fixed, met on the earlier mirror, is missed on the new one** at slow (0.401) and fast
  (0.350), on the cold calibration's code: vtc's span was fitted on the earlier mirror and tail
  current. Fix: refit vtc's PTAT share on the final core, with the regenerated table.
- **An osc bench search read of 0.89 vdd stopped the run at ss 27 C.** osc_pk's swing_hi rose slowly
  at a margin of +5.3 mV (band 0, code 12) and the deck's clean-level test (0.1-0.9 vdd) failed the
  run. Cause: the test was stricter than the logic, whose synchroniser resolves a level away from
  its threshold. Fix: the deck fails only a read inside 0.25-0.75 vdd; the post script the same.
- **The re-enable case did not settle at ss -40 C on the 1 um tail mirror.** osc_en again 32 ns
  after it fell: the envelope still fell 698.8 -> 685.9 mV over the bench's last 5 ns (start bench,
  schematic, CI run on 0e3da4f), so the row start_up has no t90 there. Cause: the legs' 7.5 pF of
  gate, recharged by the diode after the line's short, as in the first 1 um attempt. Fix, not built:
  the mirror back at 0.26 um (its FoM was no worse), or the legs' drains held in standby.
  Cause, found later: the held table's code 12 at ss -40 C, three above the calibration's 9. With
  the regenerated table (code 9) the envelope still fell 593.7 -> 585.0 mV over 29-34 ns after the
  re-enable (start bench, schematic, design run on c4d962b with the new table): the step and the
  hand-over take 24.6 ns there, and the swing settles in the ns after it. Fix: re32's window
  44 ns, inside the logic's 12-reference-cycle wait (48 ns) after osc_en; ss -40 C reads t90 14.06 /
  14.23 ns (power-up / re-enable), settled.
- **The held table, regenerated, moves the drift at fixed codes by process.** With the
  calibration's codes held (tt 8 / 7 / 7, ss 9 / 9 / 8, ff 6 at -40 / 27 / 125 C) drift_fixed reads
  0.3625 / 0.1745 / 0.5882 band steps at typ / slow / fast (model bench, schematic drift decks,
  design runs on c4d962b with the new table), against 0.255 / 0.401 / 0.350 with the old table's
  codes. At fast the tail's code went from 3 to 6, and vtc sits at 0.387 V, where the temperature
  varactor's gain is 44.5 MHz/V against 223 at typ and 295 at slow (osc_isf.sp): vtc barely acts
  at fast. Not fixed: vtc's level by process (its drop tracks rhigh, the varactor's knee tracks
  the MOS), open list.

- **Half the cores idle through the sign-off.** `make signoff` ran half the cores' bench runs at
  once on a measured 1.6-1.8x CPU growth under contention; on this machine six copies of one start
  deck beside the loop bench's two runs (8 cores busy) took 1.01-1.09 times the CPU of one alone,
  and signoff queues every run in the rows' order, so the loop bench's three long runs started
  late, while half the cores stood idle. Fix: one bench run a core. The CI run on 2b20eef, pinned
  to six cores beside the 2-core run on the other two, took 290.0 CPU-minutes in 56.2 minutes wall (make test
  56 minutes), against 575.1 in 131.9 on 0e3da4f (8 cores, four runs at once, a shared machine);
  on all eight cores, the CI run on 47e0d9c (the same benches) 319.3 in 51.7.
  Where the minutes go (that run's bench wall, about its CPU): osc 9 points at 10.1-12.4 minutes
  (99 in all), loop 3 corners at 19.6-19.7 (each about 30 CPU-minutes: fit 5, open runs 7, run C 9,
  run S 10), start 9 at 4.9-5.1 (45), model 3 at 6.7-8.3 with two decks at once, faults 6.3
  minutes. The 2-core run of the same commit (taskset -c 0,1, beside it) took 327.9 CPU-minutes in
  168.5 minutes wall: there the loop bench's three ngspice processes beside another bench run ran
  7 ns of loop a CPU-minute against 9-10 on six cores (45 minutes wall a corner), so a processor
  shared among more processes than cores does cost CPU. Not fixed: 290 against the 150 CPU-minute
  aim, and 168.6 minutes on two cores against the 120-minute limit (open list, case_ci_time).

## The tail's headroom over process (osc_reg's run level; bench `osc`)

- **The run level follows temperature but not process.** At each band's own code the source node
  sat 38.8-46.8 mV over the tail's Vdsat at ss -40 C and 120.5-132.5 mV at ff 125 C, against
  50-100 (osc bench, schematic, CI run on 2b20eef). Cause: vg - Vs, the pair's effective
  gate-source drop in class C, spans 259-391 mV over the nine points (124 mV from ss to ff at
  -40 C), while the run level's diode spans 57 mV there, and its I.R_off term runs against process
  (13-24 mV higher at ff: the bias's current goes as 1/rppd, and so does R_off's drop, but the
  bias subtracts a Vgs/R unit that is smaller at ff). An op sweep of bias + osc_reg at the nine
  points (the diode's width and length 0.2-0.5 um, R_off in rppd, rhigh or both), each level read
  against the headroom it moves, found no form whose spread over the nine points is under about
  60 mV, against the window's 50. Three attempts (none landed; the core keeps its all-rppd R_off), each at ss -40 and 125 C and ff 27 and 125 C
  (osc bench, schematic, design runs on 2b20eef with the change; headroom at the own codes of bands
  0, 8 and 15):
  - R_off all rhigh (2.6 um, ~3.6 kohm), the diode 1.5 um: 43.1-105.1 mV; at ss -40 C band 0's
    search chose code 12, whose settled swing trips swing_hi (+3.4 mV), and the run failed.
  - R_off mostly rhigh (2.3 um) with 2 um of rppd, the diode 1.55 um: 43.8-106.5 mV, every run
    whole (the best figure); at the nine points (a CI run of the change on 2b20eef, stopped after the osc bench
    and six start points) 43.8-106.5 mV as well, but band 8's code at ss 27 C moved to 8 (held 9),
    and vg stood 22.3 mV off the run level 5 ns after the hand-over at ss 125 C (16.0 before): the
    copy's trims were set on the all-rppd R_off. Not landed.
  - the diode at the pair's L of 0.2 um, R_off rhigh 3.0 um: 57.0-120.2 mV; at ss 125 C the run
    failed on an unsettled window (band 15, fine 512: +2.45 MHz/ns).

## The loop bandwidth at the logic's ptrim table (model; benches `trim`, `model`, `pfd`)

- **Bandwidth above 6 MHz at ss, 1.26 V, -40 C with the reset table.** The table that the logic
  resets to, ptrim 5 in bands 0-4 and 4 in 5-15, read 3.47-6.41 MHz over bands and references at
  the twelve crossings of 1.14 / 1.26 V and -40 / 125 C with tt, ss and ff, 6.41 at ss, 1.26 V,
  -40 C (band 14 at 250 MHz: Kvp 385 MHz/V, Icp R 2.49 V), and 5.65 MHz at typical (model from
  schematic fit decks, `trim` bench design runs on ab492a5 with the bench added, build/d/trim_all_old).
  Cause: the table had been set from the model's fit of an earlier core; the model bench took its
  own per-corner table for 4.2 MHz and so never judged the one the logic loads, and it ran only
  the three corners, where supply and temperature move together. Kvp rises cold and at ss (band 8,
  ptrim 3: 214 MHz/V at ff 125 C, 1.26 V, 325 at ss -40 C, 1.14 V) and falls as vdd rises, while
  Icp R rises about 15 % from 1.14 to 1.26 V, so the cold, high-supply crossing at ss reads
  highest. Fix: the model, its wake and cold-start cases, the rtl bench and the loop bench run the
  table read from rtl/pll_ctrl.sv; the `trim` bench (osc_f.sp and the pump's decks alone, 2 CPU
  minutes a point) judges it at the crossings; the table is derived from those runs
  (benches/ptrim_table.py: 5 / 4 / 3 in bands 0-2 / 3-9 / 10-15), 3.20-5.68 MHz, peaking at most
  0.80 dB over the twelve (design runs on ffc7232, build/d/trim_all_new).
- **The pump bench's Kvp at ptrim 3 where the logic runs band 8 at 4.** pfd_kvp.sp and pfd.sp's
  varactor load ran band 8 at ptrim 3 (292.7 MHz/V at typ, CI run on 2b20eef) while the table held
  4 there. Fix: both at ptrim 4: Kvp 331.9 MHz/V and the spur -62.23 dBc at typ (pfd bench, design
  run on ffc7232, samples 0).
- **The rtl bench's fit moved onto the present core loses a case.** With tests/cases/model_typ.json
  regenerated from the model bench at typ on ffc7232, no_band_low's +0.8 GHz offset lay inside the
  class-C core's 7.08-8.18 GHz reach, band 0 locked at fine 673 and fail stayed low (rtl bench,
  design run): the case's premise, no band reaching the target, belongs to the earlier fit. Not
  landed: the bench keeps that fit and loads the logic's reset table (open list, case_rtl_fit).
- **Wake at fast 1060 ns with the table (logic).** In the CI run on ffc7232 the model's wake at
  fast, 250 MHz, +500 ppm, late first edge took 1060 ns (limit 1000; 558.5 on the model's own
  table). In band 15 at ptrim 3 the loop had settled in 400 ns; a gear-up then left the limit
  cycle's far side with only runs cut by arbiter noise (no extreme), so the next extreme came
  stale (age 32), both sides took it, and the shift loaded 636.94 for a centre near 640.5: gear 1
  sat about 0.9 MHz off, which the proportional path holds at 5.2 ps a MHz (Kvp 297 MHz/V, Icp R
  2.6 V), and e stood at +5.3 ps until the next gear-up (model, logic traced in cocotb). Fix
  (rtl/pll_loop.sv): a stale extreme takes its own side; the other takes that side's last
  reversal since the last extreme, however short its run, and only with none the extreme itself
  (a slow pull-in's end, which the copy was there for). Wake over arbiter seeds 1-8 on that run's
  fits: typ 544, slow 508-517, fast 521 ns, as before at typ and slow (seeds 3, 4 and 6 at slow
  had read 777-869 ns with the far side's reversal taken even after a pull-in); tb/run.sh 39 of
  39, rtl bench 28 of 28 cases (design runs).

## The fit's Kvp in the IP's own state (model/fit.py, osc_f.sp, pfd_kvp.sp; benches `trim`, `model`, `pfd`)

- **The fit read Kvp 13-15 % below the circuit.** At ss, 1.26 V, -40 C the fit gave band 9 at
  ptrim 4 347.6 MHz/V and band 10 at ptrim 3 318.5, against 407.5 and 366.0 read with vp held
  -+50 mV for 5 ns after an enable edge and the logic's tail_trim search (kept code 9, as held);
  with that Kvp the reset table's bandwidth reached 6.92 MHz where the model read 5.68 (`trim`
  bench with its check deck, design run on the commit that added it). Causes: (1) the fit decks
  start in the run state, enable high from the operating point; as the swing builds, the source
  node steps from 0.07 to 0.2 V and the tail legs' gate capacitance carries part of it onto the
  tail line, +10.8 mV, which the line's 300 kohm and 7.5 pF hold for microseconds. The core then
  ran 1.50 Vpp at band 8, code 9, where the IP, started by an enable edge with the line shorted
  for its first 41-62 ns, runs 1.22 Vpp (line within 0.4 mV of the diode), f 14 MHz higher, and
  Kvp at ptrim 4 350 against 416 MHz/V (held -+50 mV, scratch runs of osc_f.sp both ways).
  (2) each vp point was read 0.4-1.2 ns after its step, while ptrim bit 2's segment node follows
  through its 1u/2u gates with tau ~0.8 ns at ss, -40 C (the cell's comment had its pole above
  1 GHz), and ptrim 3's points came after ptrim 7's at +0.15 V with bit 2 parking as vp stepped
  -0.3 V. (3) The secant over -+0.15 V reads 4-5 % below the slope at vref. Fix: osc_f.sp reads
  the run state's window (df/dvg's and the start deck's reference), takes enable low for 10 ns
  and high again as the IP starts, and reads the table 66 ns on (past the line's short) or, in
  the `trim` bench, after the logic's tail_trim search at the osc bench's read times; vp points
  -+50 mV with ptrim held, 3.5 ns to settle where bit 2 is on vp, ptrim changed only at vref;
  Kvp at ptrim 0, 1, 2, 3 and 4 read, 5-7 the sum of their bits (ptrim 3 read 361.0 against 360.3
  from its bits); a cubic term from the -+0.15 V secant. The `trim` bench's check deck compares
  the fit with the circuit where the rows lie highest and lowest (row trim_kvp_gap): -0.7 and
  +0.2 % at ss, 1.26 V, -40 C (design run). The pump bench's Kvp deck starts the same way and reads
  -+50 mV held 3.5 ns. The loop bench's decks and fit, and the model bench's ISF, noise and drift
  decks, still start in the run state (open list).
- **The loop bench at slow: no band held 8 GHz.** In the CI run on 2196784 the loop bench at slow
  stopped before its first deck: the run state's table read band 8 at fine 512 7.2345 GHz, between
  band 0's 7.1094 and its own fine 0 (7.5480). Its first point followed the run state's window at
  band 0 after 1 ns, timed as if the state before it were the IP's start at band 8. Fix: the
  points are timed from the state that precedes them, and a band switch before a read settles
  6.5 ns. The loop bench at slow then reads lock 3.634 ps, agreement 7.50 % (design run).
- **trim_kvp_gap -6.54 % at ss, 1.14 V, -40 C.** In the same CI run the fit read band 15 at
  ptrim 3 395.5 MHz/V and band 12 at ptrim 2 338.5, where the check deck read 421.0 and 362.2.
  Causes: (1) the segments on bits 0 and 1 lag a vp step as bit 2's does: at band 15, ptrim 3,
  1.14 V, a -+50 mV pair read 1.6 ns after each step gives 412.2 MHz/V, 3.5 ns 438.2 and 8.5 ns
  440.0 (osc_f.sp at held code 9, design run); the fit gave 1.6 ns to every step with bit 2
  parked. (2) After a band switch the bank's bits creep for several ns (-0.6 MHz/ns 6.5 ns after 8
  to 15 at ss, -40 C), which a - then + pair reads as slope; the fit had read bands 0 and 15
  3.6 ns after the switch. Fix: every vp step settles 3.5 ns; a band's pair is read -, +, - after
  6.5 ns, the + read against the mean of the two - reads, in the fit and in the check deck. The
  gap then reads -1.60 to -0.73 % at the twelve crossings (`trim` bench, CI run on 6774fcc).
- **No ptrim table holds 3-6 MHz over the crossings (open).** Derived by `benches/ptrim_table.py`
  at the rows' own locking points on the fit in the IP's state, then again on the fit with settled
  steps: 4/3/2/3 in bands 0-3/4-11/12-14/15 read 2.91-6.21 MHz, and 4/3/2 in bands 0-3/4-11/12-15
  2.89 (band 12, ff, 1.26 V, 125 C) to 6.24 MHz (band 11, ss, 1.26 V, -40 C) (model, twelve `trim`
  bench design runs each). Cause: at bands 9-13 the bandwidth at one code spreads 1.85-1.90x over
  the crossings (Icp R 2.17-2.60 V, up about 15 % with vdd; Kvp highest at ss and -40 C), against
  the limits' 2x, and a code step moves it 3-15 %. Fix, not built: a proportional path whose gain
  tracks supply and temperature less (one attempt, the table alone, recorded; open list).
