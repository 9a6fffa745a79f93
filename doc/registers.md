# wink-lock registers

APB-lite slave on `pclk` (`presetn` asynchronous, active low), 32-bit words, byte address
`paddr[5:0]` (word-aligned). No wait states (`pready` = 1); `prdata` and `pslverr` are registered
in the setup phase; an unmapped address answers `pslverr` = 1 and reads 0. Configuration reaches
clk_dig through two-flop synchronisers, so it is written while the sequencer is off, in manual mode,
or before a mode change; status reaches `pclk` the same way (a multi-bit field read while it
changes may be one step stale; read it twice). `ref_lost` comes straight from the fdiv domain, so it
reads true with the reference stopped. Source: rtl/pll_regs.sv and rtl/pll_ctrl.sv (list: rtl/files.f).

| addr | name | bits | field | reset | meaning |
|---|---|---|---|---|---|
| 0x00 | MODE | 1:0 | mode | 0 | 0 auto (sequencer), 1 manual (codes from MAN), 2 and 3 off |
| | | 2 | man_close | 0 | manual: 1 closes the loop from the MAN codes, 0 keeps loading them |
| | | 3 | stby | 0 | standby request, ORed with the `stby` pin |
| 0x04 | MAN | 9:0 | frac | 0 | manual fraction (1/1024 of a fine code) |
| | | 19:10 | fine | 512 | manual fine code |
| | | 23:20 | band | 8 | manual band |
| | | 26:24 | ptrim | 4 | manual ptrim |
| | | 31:28 | tail_trim | 8 | tail_trim in manual mode (with the `tm_preset` strap it comes from `preset_tail`) |
| 0x08 | KISEG_LO | 8s+7:8s | ki_seg[s], s = 0..3 | 255 255 163 93 | top-gear step in fine segment s (codes 128 s .. 128 s + 127), in units of 8/1024 of a fine code |
| 0x0C | KISEG_HI | 8(s-4)+7:8(s-4) | ki_seg[s], s = 4..7 | 65 49 40 33 | as KISEG_LO for segments 4..7 |
| 0x10 | KI123 | 7:0 | ki1 | 16 | gear 1 step, 1/1024 of a fine code |
| | | 15:8 | ki2 | 4 | gear 2 step |
| | | 23:16 | ki3 | 1 | gear 3 (track) step |
| 0x14 | PTRIM_LO | 4b+2:4b | ptrim table, bands 0..7 | 4 4 4 4 3 3 3 3 | ptrim used at band b in search, close and lock |
| 0x18 | PTRIM_HI | 4(b-8)+2:4(b-8) | ptrim table, bands 8..15 | 3 3 3 3 2 2 2 2 | as PTRIM_LO for bands 8..15 |
| 0x1C | SEARCH | 9:0 | hop_lo | 512 | a locked code below this hops one band down (close, standby entry) |
| | | 19:10 | hop_hi | 772 | a locked code above this hops one band up (close, standby entry) |
| | | 27:20 | cpc_up | 187 | fine codes per search count above mid (fine preset from the count) |
| 0x20 | SEARCH2 | 9:0 | cpc_dn | 425 | fine codes per search count below mid |
| | | 19:10 | step_c8 | 17 | band step in 1/8 of a search count (fine preset after a band change) |
| | | 29:20 | fine_ctr | 650 | code at the fine range's frequency centre: the preset after a hop in close or at standby entry |
| 0x2C | HOPSTEP | 9:0 | up_def | 348 | clamp hop up in lock (1023 in band b to band b+1): codes below 1023 to land at, before any such hop is measured |
| | | 19:10 | dn_def | 618 | clamp hop down in lock (0 in band b+1 to band b): code to land at, before any such hop is measured |
| 0x24 | STATUS (ro) | 3:0 | state | 0 | sequencer state (table below) |
| | | 7:4 | band | 8 | band code |
| | | 10:8 | ptrim | 4 | ptrim code |
| | | 15:12 | tail_trim | 8 | amplitude code: the tail current's, swing rising with it |
| | | 16 | lock | 0 | locked |
| | | 17 | lol | 0 | loss of lock seen since the last lock (or reference lost now) |
| | | 18 | fail | 0 | no band, an end band that clamps, two hops that clamp, a dead oscillator after its retry, or no en_det 64 cycles after the divider's release; cleared by reset or by MODE through off |
| | | 19 | fine_edge | 0 | the accumulator or the sigma-delta clamped at 0 or 1023 |
| | | 20 | ref_lost | 0 | no clk_dig toggle in 8 fdiv cycles (fdiv domain) |
| | | 22:21 | gear | 0 | integral gear, 0 top .. 3 track |
| 0x28 | FINE (ro) | 9:0 | fine | 512 | fine code |
| | | 25:16 | count | 0 | the last window's count of divided edges (256 in search, 512 in lock) |
| 0x30 | HOPS (ro) | 7:0 | hops | 0 | clamp hops in lock since reset (saturates at 255) |
| | | 15:8 | late | 0 | of those, hops that did not re-lock within 1 us (lock fell; saturates) |
| | | 16 | pending | 0 | a hop in lock is re-locking now |

Sequencer states: 0 off, 1 cold start (fast-start wait, oscillator on, 12-cycle wait and
watchdog), 2 amplitude calibration, 3 band search, 4 closing (cold, or after a hop), 5 locked,
6 standby, 7 wake (oscillator on, 12-cycle wait and watchdog), 8 wake close
(divider released, detectors enabled, release rule), 9 re-arm (oscillator off 4 cycles before the
retry), 10 reference lost, 11 fail, 12 manual, 13 amplitude re-calibration (at the searched
band, before the close).

## Sequencer rules (fixed in the logic)

- Fast-start wait: the bias is enabled with `rst_n`'s release and its fast start shorts every
  filtered line (tail gate, `vtc`, run level) for up to 2.5 us, so the first osc_en after reset
  waits 375 cycles (3.0 us), in auto and manual mode alike (manual keeps the loop open until
  then). Bias runs until reset, so a re-arm, a mode change and a wake do not wait again. The
  `tm_preset` strap does not wait.
- Cold start: osc_en, 12 reference cycles, then `swing_ok` must rise within 8 cycles, else the
  oscillator is re-armed (osc_en low 4 cycles) and retried once, then `fail`. The divider is
  released once the swing is seen.
- Amplitude: a binary search of tail_trim over its 4 bits from 8 at band 8, loop open, 8 cycles a
  trial (the code leaves one cycle after its choice, and `swing_hi` is read through its
  synchroniser 40 ns later: the tail settles in a few ns, osc_pk in about 10); a trial bit stays
  unless `swing_hi` is high, so the highest code whose `swing_hi` stays low is kept (code 0 when
  every trial is high, 15 when none is).
- Band search: binary over the band bits at fine 512, loop open (hold), each trial band at its
  ptrim; 8 cycles to settle, then a window of 256 reference cycles on fdiv (target 256); a bit stays
  while the count is not above target (f rises with the band code). The chosen band's count (its
  own trial's, or a fifth window when no bit stayed) gives the fine preset; a preset beyond hop_lo
  or hop_hi moves to the neighbour band.
- Re-calibration (state 13): at that band and fine preset, loop still open, the same 4-bit binary
  search again from 8 (4 trials, 32 cycles): the tank's Rp, 1.19x across the bands at 8 % of swing
  a code (AR-7), moves the code by 2-3 steps, which a step search from band 8's code would need as
  many trials to follow. Every band search ends this way (after a loss of lock or a reference loss
  too); a hop, in close or in lock, keeps the code, and standby and wake hold it.
- Close: top gear; lock when the integral reaches the track gear. A clamp (`fine_edge`), or a
  locked code outside hop_lo .. hop_hi, hops one band that way and re-acquires from fine_ctr (at
  most two hops); an end band that clamps raises `fail`; no track gear in 8 us searches again.
- Locked: loss of lock when a 512-reference-cycle window counts more than 2 off 512, or 128
  same-sign decisions of the running integral in top gear (not while a hop re-locks); the
  sequencer then searches again.
- Clamp in lock (`fine_edge`): the logic hops one band toward the clamp with the loop closed and
  `lock` held, loading the code that the pair's measured step gives (below), and counts the hop in
  HOPS. Until its first reversal after 4 guard cycles the hop pulls in at four times the
  top-gear step (each ki_seg at most 255): before a pair is measured it lands at HOPSTEP's
  default, which on the slow corner's fit lies 60-100 codes (11-15 MHz) from the pair's step,
  where top gear slews 7-20 MHz/us. It has re-locked once the integral has reversed 6 times
  after the guard cycles (a gear's shift; a drift keeps the loop out of the track gear) or
  reached the track gear; the code then, counted from the clamp's end, is stored as that pair's
  step in that direction. Not re-locked within 125 cycles (1 us), or a clamp again meanwhile:
  `lock` falls, `lol` rises, the hop counts as late, and the loop re-acquires closed (state 4).
  An end band that clamps cannot hop; the same-sign run then drops lock.
- Step of a band pair: a clamp hop starts at code 1023 (up) or 0 (down), so the code it re-locks
  at, counted from that end, is the pair's step in that direction; each pair keeps one of each.
  For a pair not yet measured the last step measured in that direction serves (in codes the step
  is nearly band-free: 332-352 codes up and 617-630 down over bands 2-13 of the typical fit),
  and before any is measured, HOPSTEP. The re-centre's difference is not used: it starts 0.5 band
  step from the centre, where the fine curve's slope differs, and on the typical fit it reads
  about 240-260 codes against 348 from the clamp, about 15 MHz apart.
- Standby (`stby` pin or MODE.stby, taken in lock): a code outside hop_lo .. hop_hi first hops one
  band and re-locks; then oscillator, divider and pump off, codes held, at least 4 cycles.
- Wake: the same wait and watchdog as cold start, the divider released, and the loop closed on
  `en_det` with the integral held until the first reversal or 32 decisions; a hop only on a
  clamp; after the release, 128 same-sign decisions in top gear search again (a wake that lands
  wrong); no `en_det` within 64 cycles raises `fail`.
- Reference lost (fdiv domain, no clk_dig toggle in 8 fdiv cycles): hold and lol at once, lock
  cleared; when the reference returns (16 clk_dig toggles) the sequencer searches again.

## Reset values

The ptrim table was set from the present (class-C) core's fits at the crossings of supply and
temperature (`trim` bench); ki_seg, cpc_up, cpc_dn and step_c8 from the model's fit at typical of
an earlier core (schematic block decks, `model` bench at typ, run build/logic/model_fit); hop_lo,
hop_hi, fine_ctr, up_def and dn_def from the typical fit in tests/cases/model_typ.json (generated
by tests/cases/gen_model_typ.py from the `model` bench at typ, build/s11/model_typ on 103b2a2, a
core before the class-C one). The rtl bench runs its cases around that file's fit with every reset
value, the ptrim table among them (written back over APB as it resets). The reset values were
derived as follows:

- ptrim table: per band, the code whose model bandwidth over the `trim` bench's twelve runs (tt,
  ss and ff at 1.14 and 1.26 V and at -40 and 125 C; the oscillator's and the pump's fit decks,
  schematic, Kvp read small-signal in the IP's state after the logic's tail_trim search) lies
  most nearly centred in the specification's 3-6 MHz, the greatest least ratio to either limit,
  each band at every reference of the range that it reaches inside its fine range (bw_min with
  the integral path off, bw_max with it at 0.2 ps of arbiter-input jitter): `python3
  benches/ptrim_table.py build/signoff/winklock/spec/trim/*`, which prints the word and exits 1
  when rtl/pll_ctrl.sv differs. Bands 0-3 take 4, 4-11 take 3 and 12-15 take 2
  (48'h4926DB6DB924); the least ratio to a limit is 0.94-1.14 by band (`trim` bench, CI run on
  6774fcc, the same as the design runs it was set from). It is under 1 at bands 0-5 and 9-13: over the twelve runs their
  bandwidth spreads 1.85-2.01x against the limits' 2x, and a code step moves it 3-15 %, so no
  code holds them inside 3-6 MHz (open list). Bands 0-5
  reach the reference range at none of the twelve runs; they are judged at their own fine mid,
  below it.
- ki_seg: the least fitted fine slope in each 128-code segment of band 8 sets a step of 68 kHz a
  decision, so top gear slews 17 MHz/us (two decisions a cycle), capped at 255 x 8. Segments 0
  and 1 (codes 0-255) reach only 0 and 6.5 MHz/us at the cap: the three-point fine fit dips there
  (slope -27 to 13 kHz a code) and no step serves such a slope. On the present typical fit the
  same steps give a least top-gear slew of 26, 27, 22, 15, 14, 18, 11 and 9 MHz/us in segments
  0 to 7: the upper segments are now slower than 16 MHz/us.
- hop_lo, hop_hi, fine_ctr: on the present core's typical fit (tests/cases/model_typ.json), the
  codes whose frequency lies 0.5 band step (band 8 to 9: 59.9 MHz) below and above the centre of band
  8's fine range (7.7200-7.8553 GHz; centre at code 650). The fine curve puts 37.7 MHz below code
  512 and 97.6 MHz above it, so the window is not centred on 512. (The earlier 541 and 915 were
  0.6 step about an earlier core's centre; on this fit they read -0.43 and +0.87 step.)
- up_def, dn_def: on the same fit, band 8 to 9: code 1023 of band 8 is code 675 of band 9 (348
  below 1023), and code 0 of band 9 is code 618 of band 8.
- cpc_up, cpc_dn: the codes that move band 8 one count (31.25 MHz at 250 MHz) above and below
  code 512.

## Pins besides the registers

| pin | dir | meaning |
|---|---|---|
| clk_dig, rst_n | in | ref/2; asynchronous assert, release synchronised by the level above |
| fdiv | in | divided oscillator (counter, reference-loss detector) |
| bb[1:0] | in | the arbiter's two decisions of a clk_dig cycle |
| swing_hi, swing_ok | in | osc_pk comparators (synchronised) |
| en_det | in | from the wake cell: the detectors are enabled (synchronised); wake closes the loop on it |
| stby | in | link idle: standby request (synchronised; a one-cycle request is kept) |
| tm_preset | in | static strap: 1 runs the loop from loop_en, preset_load, preset_band, preset_ptrim and preset_acc, and takes tail_trim from preset_tail (the loop benches and the model), the sequencer at rest, osc_en high with no fast-start wait |
| fine, band, ptrim, tail_trim | out | codes to the oscillator through kit buffers; tail_trim resets to 8 |
| osc_en, div_rst_n | out | to the wake cell, which retimes them to the reference |
| hold, cp_en | out | pump: hold ties vp to vref (also raised at once by the fdiv-domain ref_lost) |
| lock, lol, fail, ref_lost, fine_edge, gear, state | out | status |
