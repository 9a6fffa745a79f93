# Design review table

One row for each finding of the design review of the plan (wink-lock design review, one round,
before any circuit): the test or run that shows it, its figure, and its status. Figures are
schematic or model, from the runs named; the transistor and model figures are from the CI run of 2026-12-20 (`bash .ci/run` on a clean clone; run folders `build/signoff/winklock/spec/BENCH/CORNER`), the logic's from `make rtl-test`.

| id | finding (short) | test or run | figure | status |
|---|---|---|---|---|
| DR-1 | static phase per MHz of preset error | `loop` bench, run C (transistors): preset_err_mhz; settling run S: lock_err_ps | typ: preset_err_mhz 18.0 (run C), lock_err_ps 1.5 (run S, exact preset); fast 6.8 MHz | open: the transistor preset misses (see DR-11); the loop itself locks within 5 ps in run S |
| DR-2 | wake gears and limit cycle | `model` bench: wake at +-500 ppm x both start-phase signs x 238.125/250 MHz, every corner; rtl: 1 MHz step in lock | model wake, 8 cases a corner: typ 800 ns, fast 815 ns worst; slow: no figure | model part shown at typ and fast (met); slow open (oscillator at ss 125 C); rtl 1 MHz step owed by the logic issue |
| DR-3 | fine code wraps at 1023 | tb/pll_ctrl_directed_tb.sv: both clamps with dither on (no wrap, fine_edge); model wake from both fine_edge thresholds | both clamps hold in tb/run.sh | tb part done; model part owed by the logic issue (wake sequencing) |
| DR-4 | band search target and hops | rtl bench and model cold start | - | pending: band search is the logic issue's (next) |
| DR-5 | reference loss while locked | rtl bench | - | pending: the logic issue's (next) |
| DR-6 | standby shorter than the regulator's re-arm | `start` bench: re-enable after 32 ns at -40 C; rtl: one-cycle standby, missing divided edge | start re-enable after 32 ns at -40 C: t90 6.3 (typ), 32.0 (slow), 4.5 ns (fast) | start part met at -40 C; dwell and watchdog owed by the logic issue |
| DR-7 | trimmed-out segments at a rail | `osc` bench: ptrim_shift_mhz at every corner | ptrim_shift_mhz 1.7-8.6 MHz over the settled corner points (typ 27 C: 6.2) | open: above the 2 MHz goal (not a limit); the parked segments still pull the tank |
| DR-8 | start level inert through the RC bias | `start` bench: vg_step_end_mv, vg_handover_mv, t90 at -40/27/125 C | typ 27 C: vg at step end 782 mV, 10 ns after hand-over 615 mV (run level 0.61 V); vg within 12 mV of its level after start falls; t90 6.3/6.6 ns at -40/27 C, none at 125 C | start switch and hand-over fixed; open at 125 C (the core cannot hold its swing at the run level) |
| DR-9 | bandwidth is the -3 dB point with the integral zero | `model` bench: bw_min/bw_max/peaking over bands and references after trim | bw 3.98-4.30 MHz (typ), 3.86-4.42 MHz (fast), peaking <= 0.42 dB, after the per-band ptrim table | met at typ and fast; slow has no figure |
| DR-10 | symmetric start deck | `start` bench: the kick printed (kick_mv) | kick_mv 0.091-0.093 mV in every start run | met |
| DR-11 | preset from the table misses by MHz | `loop` bench: run A measures, run C corrects; preset_err_mhz < 0.5 | run A read -16.7 MHz at typ; the table's local LSB (130 kHz) is half the real slope, so run C landed +18.0 MHz (fast +6.8) | open: the correction needs a measured slope (a second open-loop point); the fit's three-point fine table is too coarse for a convex DAC curve |
| DR-12 | the whole transistor loop exceeds the 30-minute slot | CI log: minutes per loop run (`make bench-times`); two-run form in CI, `make loop-full` recorded | CI: loop 49.2 min (typ), 50.1 (fast), 7.6 (slow, fails in the fit); run C 23.2/24.3 min at about 5 ns of loop a wall minute | the two-run form serves in CI; `make loop-full` (about an hour) not run yet |
| DR-13 | band step spreads 1.41x | `osc` bench: band_step_min/max_mhz, fine_range_min_mhz per corner and temperature | band steps 44-87 MHz where settled; narrowest fine range 109-124 MHz (1.3-1.5 steps) | open: the fine range is below 2.2 steps and 140 MHz (the DAC onto one varactor is convex and short) |
| DR-14 | agreement must start from the measured state | `loop` bench: agree_pct with the common initial state printed | typ: e0 -34.5 ps from the measured state, agree_pct 79; fast 296 | the common state is printed and used; the agreement row is open while run C closes off frequency |
