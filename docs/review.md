# Design review table

One row for each finding of the design review of the plan (wink-lock design review, one round,
before any circuit): the test or run that shows it, its figure, and its status. Figures are
schematic or model, from the runs named; FIGURES_NOTE

| id | finding (short) | test or run | figure | status |
|---|---|---|---|---|
| DR-1 | static phase per MHz of preset error | `loop` bench, run C (transistors): preset_err_mhz; settling run S: lock_err_ps | DR1_FIG | DR1_ST |
| DR-2 | wake gears and limit cycle | `model` bench: wake at +-500 ppm x both start-phase signs x 238.125/250 MHz, every corner; rtl: 1 MHz step in lock | DR2_FIG | DR2_ST |
| DR-3 | fine code wraps at 1023 | tb/pll_ctrl_directed_tb.sv: both clamps with dither on (no wrap, fine_edge); model wake from both fine_edge thresholds | both clamps hold in tb/run.sh | tb part done; model part owed by the logic issue (wake sequencing) |
| DR-4 | band search target and hops | rtl bench and model cold start | - | pending: band search is the logic issue's (next) |
| DR-5 | reference loss while locked | rtl bench | - | pending: the logic issue's (next) |
| DR-6 | standby shorter than the regulator's re-arm | `start` bench: re-enable after 32 ns at -40 C; rtl: one-cycle standby, missing divided edge | DR6_FIG | DR6_ST |
| DR-7 | trimmed-out segments at a rail | `osc` bench: ptrim_shift_mhz at every corner | DR7_FIG | DR7_ST |
| DR-8 | start level inert through the RC bias | `start` bench: vg_step_end_mv, vg_handover_mv, t90 at -40/27/125 C | DR8_FIG | DR8_ST |
| DR-9 | bandwidth is the -3 dB point with the integral zero | `model` bench: bw_min/bw_max/peaking over bands and references after trim | DR9_FIG | DR9_ST |
| DR-10 | symmetric start deck | `start` bench: the kick printed (kick_mv) | DR10_FIG | DR10_ST |
| DR-11 | preset from the table misses by MHz | `loop` bench: run A measures, run C corrects; preset_err_mhz < 0.5 | DR11_FIG | DR11_ST |
| DR-12 | the whole transistor loop exceeds the 30-minute slot | CI log: minutes per loop run (`make bench-times`); two-run form in CI, `make loop-full` recorded | DR12_FIG | DR12_ST |
| DR-13 | band step spreads 1.41x | `osc` bench: band_step_min/max_mhz, fine_range_min_mhz per corner and temperature | DR13_FIG | DR13_ST |
| DR-14 | agreement must start from the measured state | `loop` bench: agree_pct with the common initial state printed | DR14_FIG | DR14_ST |
