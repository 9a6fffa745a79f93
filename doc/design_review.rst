wink-lock design review table
=============================

One row for each finding of the reviews (wink-lock design review: the plan's review, DR; the
review of the first loop, LR; the review of the plan's changes, AR; the review after the logic,
model and corners landed, RR), with the test or run that shows it, its figure and its status, and
the second review's cases below. Figures are schematic or model, each from the run it names: the
CI run of 2026-12-24 on commit 6774fcc (SIGNOFF OPEN: drift_fixed at typ and fast, the trim
bandwidth rows, the trim-table fault and the unbuilt flow's rows, all on the open list), the CI runs
of 2026-12-23 on commits 2873b48 and 2b20eef, of 2026-12-22 on commits 0e3da4f and 529c460 (the class-C core)
or of 2026-12-21 on commit be88bc8 (the class-AB core before it), or a design run (``bash .ci/run`` on a clean clone; run folders
``build/signoff/winklock/spec/BENCH/CORNER``), the logic's from ``make rtl-test``. Every open
item is also on the open list (signoff/pending) where it holds a row, cell, fault or case.

Review of the plan
------------------

.. list-table:: DR-1 to DR-14
   :header-rows: 1
   :widths: 6 18 26 26 24

   * - id
     - failing case
     - test or run
     - figure
     - status
   * - DR-1
     - static phase per MHz of preset error
     - ``loop`` bench: run C (transistors) prints preset_err_mhz; settling run S prints lock_err_ps
     - preset_err_mhz -0.091 / +1.119 / -0.792 (typ / fast / slow, run C's window); lock_err_ps 4.18 / 2.73 / 3.96 (run S, last 32 of 128 closed cycles, on the IP's divided path); CI run on be88bc8
     - lock met at every corner; the preset misses the 0.5 MHz aim at fast and slow
   * - DR-2
     - wake gears and limit cycle
     - ``model`` bench: wake at +-500 ppm x both start-phase signs x 238.125/250 MHz, every corner; rtl: 1 MHz step in lock
     - model wake, 8 cases a corner: typ 516.0, fast 512.0, slow 536.0 ns (CI run on be88bc8); ``rtl`` bench: 1 MHz steps in lock held, 26 of 26 cases pass around the typical fit (CI run on be88bc8)
     - met
   * - DR-3
     - fine code wraps at 1023
     - tb/pll_ctrl_directed_tb.sv: both clamps with dither on (no wrap, fine_edge); model wake from both fine_edge thresholds
     - both clamps hold (tb/run.sh: 29 passed, 0 failed); ``rtl`` bench (no corners; run build/logic/rtl on 701bef4, logic in Icarus with the model's typical fit): fine_clamp_high and fine_clamp_low in manual mode hold 1023 and 0 with fine_edge, no wrap
     - tb and rtl parts done; the model's wake from both fine_edge thresholds not run
   * - DR-4
     - band search target and hops
     - rtl bench and model cold start
     - ``rtl`` bench: cold start locks at 238.125 and 250 MHz, at +-0.45 band step offsets and below band 0's mid; no band raises fail (26 of 26 cases, CI run on be88bc8); model cold start at each corner's fit: cold_lock_us typ 7.07, fast 6.66, slow 7.81 (CI run on be88bc8)
     - met in the logic; the stretch row cold_lock (5 us) is missed: the band search's 256-cycle windows and the close take about 7 us
   * - DR-5
     - reference loss while locked
     - rtl bench; reset test with no reference
     - ``rtl`` bench (no corners; run build/logic/rtl on 701bef4, logic in Icarus with the model's typical fit): reference stopped 500 ns in lock: ref_lost, hold and lol 1, lock 0 (also in the APB status), lock again after it returns; reset test: outputs known with no reference
     - met (the 200 and 270 MHz references not run)
   * - DR-6
     - standby shorter than the regulator's re-arm
     - ``start`` bench: re-enable after 32 ns at -40 C; rtl: one-cycle standby, missing divided edge
     - t90 after the re-enable at 32 ns: 4.24-7.66 ns at all nine points, -40 C: 4.24 (typ), 6.07 (slow), 5.52 ns (fast) (CI run on be88bc8)
     - met; the rtl bench's one-cycle standby keeps the oscillator off 4 cycles, then lock (build/s11/rtl3)
   * - DR-7
     - trimmed-out segments at a rail
     - ``osc`` bench: ptrim_shift_mhz at every corner
     - ptrim_shift_mhz 1.50-1.85 MHz at the nine points (slow 1.73-1.85, typ 1.50-1.53, fast 1.56-1.76; the ptrim windows now read later in the start's slow tail), CI run on be88bc8
     - met: within the 2 MHz budget
   * - DR-8
     - start level inert through the RC bias
     - ``start`` bench: vg_step_end_mv, vg_handover_mv, t90 at -40/27/125 C
     - the run level is held from enable by a 64x copy of the run branch (no separate start level); step about 6 ns after enable (typ); frequency drift 25 ns after enable 0.017-0.054 MHz/ns (power-up case); t90 4.24-7.66 ns at all nine points (CI run on be88bc8)
     - met for start-up; the drift target of 0.05 MHz/ns at 25 ns is missed at slow -40 C (0.055)
   * - DR-9
     - bandwidth is the -3 dB point with the integral zero
     - ``model`` bench: bw_min/bw_max/peaking over bands and references at the logic's reset ptrim table, typ/slow/fast; ``trim`` bench: the same at tt, ss and ff with 1.14 / 1.26 V and -40 / 125 C (project rows trim_bandwidth_min, _max, trim_peaking)
     - model bench typ 4.208-4.901, slow 3.999-4.679, fast 4.158-4.837 MHz, peaking <= 0.305 dB; trim bench 2.894-6.241 MHz, peaking <= 1.069 dB, fit Kvp -1.60 to -0.73 % from the circuit's (row trim_kvp_gap) over the twelve crossings (model, CI run on 6774fcc)
     - open at the crossings. The fit had read Kvp 13-15 % low (run-state start, unsettled segments); it now reads the circuit's, and no ptrim table holds 3-6 MHz at bands 9-13 (design failures, open list)
   * - DR-10
     - symmetric start deck
     - ``start`` bench: the kick printed (kick_mv)
     - kick_mv 0.091-0.093 mV in every start run
     - met
   * - DR-11
     - preset from the table misses by MHz
     - ``loop`` bench: run A and two open runs of the oscillator side (benches/loop_open.sp) give the fine curve near the code; run C starts at the corrected code; preset_err_mhz < 0.5
     - open runs of the oscillator side at the table's code and +-96 give the curve; run C's own window reads -0.091 / +1.119 / -0.792 MHz (typ / fast / slow); CI run on be88bc8
     - met at typ; fast 1.12 MHz (the open runs' parabola spans the fine DAC's 511/512 carry) and slow 0.79 MHz miss the 0.5 MHz aim; the loop's rows no longer rest on it (run C's count is read from the oscillator's phase, and the model starts from the measured frequency)
   * - DR-12
     - the whole transistor loop exceeds the 30-minute slot
     - CI log: minutes per bench run (``make bench-times``); two-run form in CI, ``make loop-full`` recorded
     - loop bench about 17 wall minutes and 30 CPU-minutes a corner in the CI run on be88bc8 (run C 9.3-9.6 CPU-minutes, run S 9.1-9.8, the course run to 40 ns past the window 3.9-4.1, two more open runs 1.6-2.4, the loop's own fit before them), four bench runs at once
     - met: every run and the bench within the 30-minute slot
   * - DR-13
     - band step spreads 1.41x
     - ``osc`` bench: band_step_min/max_mhz, fine_range_min_mhz per corner and temperature
     - band steps 46.2-85.9 MHz; narrowest fine range 113.4-132.0 MHz (1.69-1.99 steps); largest fine LSB 197-268 kHz (osc, CI run on be88bc8)
     - open: the fine range is below 2.2 steps and 140 MHz, the fine LSB above 180 kHz
   * - DR-14
     - agreement must start from the measured state
     - ``loop`` bench: agree_pct with the common initial state printed
     - common state printed (typ: band 12, ptrim 3, fine 470.74, e0 +28.2 ps, the closing edge at +28.1 ps with the pump off and the arbiter's pair the logic samples there); agree_pct 5.55 / 2.10 / 11.68 (typ / fast / slow), the model carrying the detectors' charge against phase error measured on the IP's divided path (det_q.sp, the pump settled) and the open-loop course; CI run on be88bc8
     - met: the common state is used; agreement met at every corner

Review of the first loop
------------------------

.. list-table:: LR-1 to LR-8
   :header-rows: 1
   :widths: 6 18 26 26 24

   * - id
     - failing case
     - test or run
     - figure
     - status
   * - LR-1
     - the core is not class C and its swing spreads 5x over corners
     - ``osc`` bench at nine points: swing, tail headroom, run level, overdrive per band
     - osc bench at the calibrated code (CI run on be88bc8): swing over every band and window 1.02-1.67 Vpp (slow), 1.54-2.12 (typ), 1.58-2.58 (fast); conduction_deg 203-282 deg at the nine points (class AB: the pair's own vgs above its own vth for more than half the cycle); tail headroom 110-259 mV at slow, 175-346 at typ, -87 to +96 mV at fast
     - every band runs at every point; not class C (row class_c open); the swing goal (1.2-1.8 Vpp) is missed at slow 125 C (1.02), typ and fast (up to 2.58), and the tail headroom at fast 125 C (-87 mV)
   * - LR-2
     - ideal bias between blocks in the osc, start and fit decks
     - bench decks
     - osc and start benches take ibias, vref, vg and start from bias and osc_reg (vp is vref plus the Kvp steps); the fit, Kvp and loop decks take the held code from cells/top/vg_trim_table.sp
     - done in the osc and start decks; the fit deck still sets vp from a bench source at vref + dv (its table points)
   * - LR-3
     - the settling run replaces more than oscillator and dividers
     - ``loop`` bench, run S deck
     - run S: one phase accumulator on the measured fine curve and Kvp stands for the oscillator and the divider's first three stages; the fourth div_tspc, div_out, ref_in, pfd, cp with its filter, bbpd and bias on transistors; the logic through d_cosim; lock_err 4.18 / 2.73 / 3.96 ps (typ / fast / slow; CI run on be88bc8)
     - done
   * - LR-4
     - transistor run closes off frequency; sign wrong at fast
     - ``loop`` bench: preset_err_mhz, count_err, sign_ok every corner
     - preset_err -0.091 / +1.119 / -0.792 MHz, count_err 0 / 0 / 0 (320.13 / 320.14 / 320.13 cycles, the oscillator's phase read at both reference edges), sign_ok 1 / 1 / 1 (typ / fast / slow), 16 closed edges printed, CI run on be88bc8
     - met: sign and count at every corner
   * - LR-5
     - CI 76 minutes, loop bench 49-50
     - CI log minutes
     - CI run on 438ecab: signoff 166.7 CPU-minutes in 34.5 minutes wall on 8 cores, four bench runs at once (faults 3 minutes; the CI run on be88bc8, the same benches, 187.6 in 38.9); loop bench about 30 CPU-minutes a corner, model 5.5 a corner, osc 4.9 a point (nine points), start 1.6 a point, pfd about 4 in all; the faults judged on one run each (318.3 CPU-minutes in the CI run on 2c699ac)
     - met in the CI run on 438ecab (within 45 minutes and 180 CPU-minutes), with little room: the sum moves by some 10 % with the machine, and the osc bench (about 300 PSP devices at 2.5 ps steps, 160 ns of settled windows) and the loop's run C, run S and open runs are the floor
   * - LR-6
     - jitter estimate mostly budget
     - ``model`` bench: rj by source
     - rj by source at every corner: typ 0.287, fast 0.511, slow 0.455 ps (estimate); the divider's latches from their ISF (charge kicks on the running chain) and .noise at the edges' bias points; only the PFD's kit flops stay a 100 fs budget (CI run on be88bc8; the second TSPC stage's ISF at slow moves with the kick schedule, open item case_latch_kick_cross)
     - done but the PFD term
   * - LR-7
     - files name issues, leads and owners
     - grep over the tree
     - no such words left
     - done
   * - LR-8
     - doc/ and docs/ both exist; two review tables
     - the tree
     - one doc/, this one table
     - done

Review of the plan's changes
----------------------------

.. list-table:: AR-1 to AR-5
   :header-rows: 1
   :widths: 6 18 26 26 24

   * - id
     - failing case
     - test or run
     - figure
     - status
   * - AR-1
     - re-centre at wake
     - model wake at the code of least slope; rtl standby entry far from mid
     - ``rtl`` bench: a code drifted to 936 in band 11 hops to band 12, re-locks and stores its code, then wakes to lock (CI run on 2c699ac); the top-gear step table's reset values give 10-12 MHz/us in fine segments 6-7 at typ and 6.9-10 MHz/us in segments 3-4 at slow, from the fits of that run
     - rtl part met; top gear below 16 MHz/us in some segments (the table comes from an earlier core's fit); wake met at every corner with it
   * - AR-2
     - watchdog by counting fdiv
     - rtl dead-oscillator case; transistor case with the oscillator off
     - ``rtl`` bench (no corners; run build/logic/rtl on 701bef4, logic in Icarus with the model's typical fit): dead oscillator with the divider self-oscillating (fdiv 256 MHz), at cold start and at wake: one re-arm and retry, then ``fail``; no band search starts
     - rtl part met (the watchdog on swing_ok); osc_pk built (swing_ok through kit buffers); the transistor case with the oscillator held off not built
   * - AR-3
     - an amplitude loop on the tail cannot fix slow 125 C
     - ``osc`` bench at ss 125 C, every band
     - slow 125 C: every band runs, 1.02-1.57 Vpp, tail headroom 110 mV (CI run on be88bc8)
     - every band runs; the conduction angle is the pair's width against the tail current (AR-6), open with the class-C core
   * - AR-4
     - a continuous amplitude loop at wake
     - ``start`` bench at the held code; model wake
     - start bench at each corner's held code (cells/top/vg_trim_table.sp): t90 4.24-7.66 ns; model wake 512-536 ns at every corner (CI run on be88bc8)
     - met: the code is held, no loop acts on the core
   * - AR-5
     - two-run form: agreement compares the model with itself
     - CI log minutes; loop figures
     - run S on the phase accumulator through the IP's fourth divider stage and div_out; run C 16 closed edges from its own window (no run A), the runs started in the run state, the middle open run beside it to 40 ns past the window; CI run on be88bc8
     - done; agreement open at slow

Review after the logic, model and corners landed
------------------------------------------------

.. list-table:: RR-1 to RR-7
   :header-rows: 1
   :widths: 6 18 26 26 24

   * - id
     - failing case
     - test or run
     - figure
     - status
   * - RR-1
     - the core is class AB at typical; the amplitude code never chooses
     - ``osc`` bench: conduction_deg (locked row class_c) at nine points; swing, tail headroom, chosen code
     - conduction_deg 137.5-175.5 deg at the nine points (osc bench, CI run on 529c460; worst ss 125 C band 0; 147.6 at typ 27 C): a 224u pair in place of the fixed capacitor against a tail of 128u + 10u x tail_trim; calibrated codes 12 / 9 / 8 (ss -40 / 27 / 125 C), 7 / 7 / 6 (tt), 3 / 3 / 3 (ff); swing at band 8's code 1.01-1.60 Vpp over every band; start level 121-717 mV above the pair's vth, vg within 17.2 mV of the run level 5 ns after the hand-over (start bench, CI run on 529c460)
     - class_c met; the run level's headroom, the per-band re-calibration on transistors and the phase noise open (case_tail_headroom, case_recal_per_band, case_osc_phase_noise)
   * - RR-2
     - PFD and arbiter balance 14-45 ps apart on the bare TSPC edge; the pfd bench and run S on a copy of ref_in
     - new leaf ``div_out`` (ref_in's stages and loads) in the IP; ``edge`` bench (row div_edge_match); ``pfd`` bench and run S on the IP's path; ``loop`` agreement
     - div_out's edge within 0.13-0.50 ps of ref's (10-90 %, bench edge, nine points); on the IP's path the PFD's zero-charge skew lay 13-21 ps from the arbiter's flip until the PFD's upb and dnb drivers were sized to the pump's switch gates: now 0.42 / -0.16 / 2.03 ps (typ / slow / fast balance); agree_pct 5.55 / 2.10 / 11.68 (typ / fast / slow), the model carrying det_q's measured charge and closing as run C does; CI run on be88bc8
     - done: edge match, PFD-arbiter balance and agreement met at every corner
   * - RR-3
     - a loop locked cold warms out of lock; S_LOCK ignores fine_edge
     - ``rtl`` bench: clamp in lock, both directions; ``model`` drift case (row drift_lock)
     - the hop in lock as before; the tank's temperature varactor on vtc: drift at fixed codes 0.47 / 0.38 / 0.40 band steps peak to peak (typ / slow / fast; model, CI run on 529c460; 0.26 / 0.21 / 0.14 on the core before the tail's final sizing, model design runs); drift case 0 lock drops at every corner (model, CI run on 529c460)
     - drift_lock met; drift_fixed open (vtc not re-tuned on the final core)
   * - RR-4
     - run_long never assigned
     - ``rtl`` bench: same-sign run in lock, wake held 1 MHz off; tb/run.sh lint of undriven nets with a planted case
     - ``rtl`` bench: a same-sign run in lock raises lol 0.88 us after the oscillator sticks; a wake held 1 MHz off returns to search 0.61 us after osc_en (both failed on the earlier logic); tb/run.sh's Verilator lint fails on a planted copy without the assignment (31 passed, 0 failed)
     - done
   * - RR-5
     - B-sources in cells/top/vg_trim_table.sp choose the code from the deck's vdd and temperature
     - grep of cells/; loop deck
     - cells/top/vg_trim_table.sp removed; the loop deck takes tail_trim from the logic (d_cosim outputs 22-25, through the core's kit buffers), every other deck from bench sources through kit inverters (benches/tail_code.inc, generated by benches/tail_codes.py); grep of cells/ finds no B-source
     - done
   * - RR-6
     - the pfd bench's varactor load a stale half-size copy
     - ``pfd`` bench deck: vp loaded by the osc cell's own varactor section
     - the pfd bench cuts the osc cell's own 25 devices on vp and vref from the corner's netlist at each run (vp_load_devices 25); static phase worst sample 3.81 ps, spur -65.9 / -67.9 / -60.7 dBc (typ / fast / slow), CI run on be88bc8
     - done
   * - RR-7
     - README and doc claim class C and lock at every corner from design runs
     - README and this table against the CI log
     - figures restated from the CI run on be88bc8; no class-C claim until row class_c is met
     - done

Review of the plan's changes after RR
-------------------------------------

.. list-table:: AR-6 to AR-10
   :header-rows: 1
   :widths: 6 18 26 26 24

   * - id
     - failing case
     - test or run
     - figure
     - status
   * - AR-6
     - the run level cannot set the conduction angle with a saturated tail
     - ``osc`` bench: conduction_deg and tail headroom at nine points
     - conduction_deg 136.8-175.0 deg; tail headroom at the own codes 38.8-132.5 mV over the nine points (osc bench, CI run on 2b20eef): the run level follows the tail's Vdsat over temperature, not over process; three recorded attempts on the run level's R_off and diode, best 43.8-106.5 mV (osc bench, design runs; not landed)
     - class_c met; headroom open (case_tail_headroom, three recorded attempts)
   * - AR-7
     - a 3-bit tail trim leaves a swing spread of 1.6-1.7 across bands
     - ``osc`` bench: swing at every band after calibration, nine points
     - tail_trim[3:0], steps 10u on 128u (<= 7.8 % of the tail); the logic re-calibrates at the chosen band (rtl cases amplitude_recal_up / _down); the osc bench runs every band at band 8's code: swing 1.01-1.60 Vpp (CI run on 529c460)
     - built; the per-band re-calibration is not run on transistors (case_recal_per_band)
   * - AR-8
     - an in-lock hop pre-corrected by the count-based step holds about 94 ps
     - ``rtl`` bench: clamp in lock; ``model`` drift case
     - ``rtl`` bench clamp in lock: lands within 5 ps 184 ns (up) and 232 ns (down) after the hop, lock kept; drift case 0 drops at every corner (model)
     - met in the logic: the step is measured across clamp hops, per band pair and direction
   * - AR-9
     - vtc on the fine varactor's channel acts through the fine curve's local slope
     - model drift at fixed codes at fine 0, 512, 1023
     - a separate varactor on vtc (24u a side); vtc a PTAT unit less 0.56 of a V/R unit across 80 kohm, 0.3-0.9 V over -40..125 C, filtered at ~38 kHz; drift at fixed codes 0.47 / 0.38 / 0.40 band steps, worst of fine 0/512/1023 (typ / slow / fast; model, CI run on 529c460)
     - built; drift_fixed open (0.3 band steps)
   * - AR-10
     - vtc off in standby makes a hot wake start 69-117 MHz off
     - model wake; start bench from standby
     - bias, with vref and vtc, runs through standby; model wake 642.5 / 550.1 / 571.1 ns (typ / slow / fast, CI run on 529c460)
     - met; vtc's settling after the bias is enabled (~20 us) open (case_vtc_settle)

Review of the class-C core
--------------------------

.. list-table:: CR-1 to CR-8
   :header-rows: 1
   :widths: 6 18 26 26 24

   * - id
     - failing case
     - test or run
     - figure
     - status
   * - CR-1
     - held tail codes chosen by supply in some decks and by process in others
     - ``start`` bench at slow (-40/27/125 C) on the held table chosen by process; ``osc`` bench: held_code_err
     - the table selects on the kit's sg13g2_lv_nmos_toxo, never on vdd, and holds the calibration's band 8 codes (tt 8 / 7 / 7, ss 9 / 9 / 8, ff 6 at -40 / 27 / 125 C); held_code_err 0 at all nine points (osc bench, schematic, CI run on 2b20eef); start t90 4.71-14.23 ns on it (start bench, nine points, same run)
     - met
   * - CR-2
     - drift at fixed codes held each temperature's own code
     - ``model`` bench: drift with the -40 C and the 125 C calibration's code each held across -40..125 C
     - 0.363 / 0.175 / 0.588 band steps peak to peak (typ / slow / fast), the worse of the -40 C and the 125 C calibration's code held across the range, on the regenerated held table (model bench, schematic drift decks, CI run on 2b20eef); at fast vtc sits where the temperature varactor's gain is 44.5 MHz/V (223 at typ, 295 at slow)
     - built; drift_fixed open at typ and fast (three recorded attempts; best 0.182 / 0.226 / 0.234 on the earlier mirror)
   * - CR-3
     - oscillator FoM 177-181 dBc/Hz, Leeson F 3-12: bias noise
     - ``model`` bench: L(1 MHz), FoM, F and terms by source
     - second attempt built: tail mirror at L = 1 um (same W/L), fast start on its line, run level filtered on vr (30 kohm, ~0.4 MHz); FoM 176.39 / 178.74 / 175.73 dBc/Hz, Leeson F 17.6 / 3.13 / 55.6 (typ / slow / fast; model estimate, CI run on 2b20eef; fast's tail at code 6 on the regenerated table, 179.50 and 17.9 at code 3); the cmim tank share is not built
     - open (case_osc_phase_noise): two recorded attempts
   * - CR-4
     - class_c, swing and headroom judged only at band 8's code
     - ``osc`` bench: calibration at bands 0, 8 and 15
     - bands 0, 8 and 15 searched at their own codes: conduction 134.1-173.9 deg at the own codes; least swing at a band's own code 1.27-1.58 Vpp at band 0, 1.14-1.41 at band 15, 1.13-1.57 at band 8 (below 1.2 Vpp at ss -40 C at bands 8 and 15); tail headroom 38.8-132.5 mV (osc bench, schematic, nine points of CI run on 2b20eef)
     - built; band 8's swing at slow below 1.2 Vpp open (case_recal_per_band)
   * - CR-5
     - vtc referenced to vss: supply moves f through vdd - vtc
     - ``model`` bench: supply pushing at fixed codes (band 8, fine 512, vdd -/+5 %)
     - vtc is vdd less a pnp's Veb less a PTAT share on rhigh, its filter returned to vdd; pushing at fixed codes +155.3 / +124.7 / +147.4 MHz/V (typ / slow / fast; model bench, schematic drift decks, CI run on 2b20eef), most of it the tank's own (+117 to +134 MHz/V with vdd - vtc held, scratch runs)
     - built; pushing measured, no row bounds it (case_vtc_vdd)
   * - CR-6
     - vtc settles ~20 us after bias enable; cold start begins at ~50 ns
     - ``model`` and ``rtl``: cold start from bias off
     - bias's fst shorts vtc's filter for 1.16-2.06 us after enable; the logic waits 375 clk_dig cycles (3.0 us) before its first osc_en (tb/run.sh, rtl bench); the start bench's cold transient reads vtc within 4.2 mV and the tail line within 2.0 mV of their levels when fst falls (start bench, schematic, CI run on 2b20eef); model cold lock 10.96 / 10.52 / 8.91 us (typ / slow / fast, same run)
     - met
   * - CR-7
     - loop deck ties swing_hi, swing_ok and fdiv to constants
     - ``loop`` deck: run C and run S print the logic's view
     - osc_pk's swing_hi and swing_ok and div_out's fdiv through d_cosim's inputs; run C's fdiv counter +10 against the deck's 10 divided edges, swing_ok high, ref_lost and lol low (loop bench at typ and slow, schematic, design runs on fc28604); the preset strap stays, as the specification's loop run starts from preset codes
     - met at typ, slow and fast (the bench fails on a disagreeing view; CI run on 2b20eef); run C reads swing_hi high at every corner: the deck holds band 8's code at band 15, one above band 15's own code at typ and fast (case_loop_tail_code)
   * - CR-8
     - CI 227.7 CPU-minutes before the drawn core and the flow
     - CI log
     - CI run on 47e0d9c (eight cores, bench runs one a core): signoff 319.3 CPU-minutes in 51.7 minutes wall, make test 51 minutes; CI run on 2b20eef (six cores): 290.0 in 56.2; the 2-core run of the same commit (taskset -c 0,1) 327.9 CPU-minutes in 168.5 minutes wall, past the 120-minute limit; the osc bench about 11 minutes a point (99 of the 290), the loop bench 19.7 minutes wall a corner, the start bench 5 a point
     - open (case_ci_time)

Review of the plan's changes after CR
-------------------------------------

.. list-table:: AR-11 to AR-15
   :header-rows: 1
   :widths: 6 18 26 26 24

   * - id
     - failing case
     - test or run
     - figure
     - status
   * - AR-11
     - vdd less a PTAT drop would add the varactor's span to the tank's fall
     - ``model`` bench: drift_fixed and pushing
     - vtc = vdd less a drop that falls with T (a pnp's Veb less a PTAT share), filter to vdd; drift_fixed 0.363 / 0.175 / 0.588 (model bench, CI run on 2b20eef)
     - built; drift_fixed open at typ and fast (three recorded attempts; best 0.182 / 0.226 / 0.234 on the earlier mirror)
   * - AR-12
     - tail legs leave triode at enable and push charge onto the gate line
     - ``start`` bench: the line's step at enable and at the calibration's reads
     - the tail line's resistor shorted while fst and for 41-62 ns from osc_en: the line's step at enable 0.79-2.75 mV, and it moves less than 0.14 mV over the calibration's reads (start bench, schematic, nine points of CI run on 2b20eef)
     - built; 2.75 mV at fast 125 C against the 2 mV aim (case_fast_start)
   * - AR-13
     - every filtered line far from its level at a cold start from bias off
     - ``model`` and ``rtl``: cold start from bias off
     - one fst from bias (1.16-2.06 us) shorts vtc's, the tail line's and the run level's filters; the sequencer waits 3.0 us after reset; every line within 4.2 mV of its level when fst falls (start bench's cold transient, nine points of CI run on 2b20eef); the model's cold lock counts the wait (10.96 / 10.52 / 8.91 us)
     - met
   * - AR-14
     - a run-level filter on vg would hold the hand-over error
     - ``start`` bench: vg 5 ns after the hand-over
     - the run-level filter sits on vr (30 kohm rppd, ~0.4 MHz), shorted by fst; vg within 16.0 mV of the run level 5 ns after the hand-over (start bench, schematic, nine points of CI run on 2b20eef)
     - built; the filter's pole is ~0.4 MHz, not below 10 kHz (switch leakage; case_fast_start)
   * - AR-15
     - CPU budget with the drawn core and the flow
     - CI log
     - as CR-8
     - open (case_ci_time)

Margins held by the review of the first loop
---------------------------------------------

No row breaks on these; they are held as margins and kept in view.

.. list-table:: Margins
   :header-rows: 1
   :widths: 18 30 28 24

   * - margin
     - test or run
     - figure
     - status
   * - PFD reset pulse against its 250 ps budget (the pump is on 9.5-13 % of each cycle)
     - ``model`` bench, fit deck pfd_rst (schematic): mean of the up and down pulse widths
     - 379 ps (typ), 272 ps (fast), 530 ps (slow), CI run on be88bc8
     - held: over budget at typ and slow; the spur and static-phase rows are met with it
       (pfd bench); the NAND reset's delay (>= 120 ps for no dead zone) plus two kit flops sets it
   * - supply pushing through vref = vdd/2, the tank's centre tap and the DAC's full scale
     - hand estimate of the review (about 135 MHz/V through the proportional varactor)
     - no bench figure yet
     - open: a supply-pushing bench (frequency at vdd +-5 % with the loop open, codes held) is
       not built

Second review of the plan: cases that held
------------------------------------------

Six cases were raised by reading the plan and the specification. Each was checked with the shortest
run that shows it, or, for a part not built yet, written into that part's description
(wink-lock blocks, "Rules for parts not built yet") and kept on the open list (signoff/pending).

1. Wake can hang with the integral held (held for the plan)
   An overdamped wake from a 500 ppm offset and a 100 ps late first edge settles at about 25 ps
   without a sign change, so an integral held until the first reversal never starts, and a
   loss-of-lock masked until then never rises. The wake sequencing is not built yet. Rule:
   release the integral and the loss-of-lock mask at the first reversal or after 32 decisions,
   whichever comes first; the wake row runs both signs of frequency offset and of starting phase
   (the model already runs those four combinations at both reference ends).
   Done in the logic: the rtl bench's four wake cases (+-500 ppm, both first-edge signs) lock
   within 5 ps in 424-584 ns from osc_en.

2. After band search the offset can exceed the proportional range (held for the plan)
   One band step plus one count (about 111 MHz) cannot be held by the pump within its range, and
   the arbiter then reads the slips the wrong way. Band search is not built yet. Rule:
   before closing, preset the fine code from the chosen band's stored count, leaving about one
   count; cold-start cases at the largest offset of each sign, with vp limited as in the pump's
   bench. Done in the logic: the search presets the fine code from the chosen band's count (one rate
   above code 512, another below, for the convex fine curve); rtl bench cold cases at +-0.45 band
   step offsets lock.

3. A band locked cold can run out of fine range as the chip warms (held, and worse than the plan)
   The oscillator bench shows it directly: at fixed codes, band 8 fine 0 moves 146 MHz from
   -40 to 125 C (typical process, schematic), against a fine range of 122-170 MHz. The rule (fine
   range at least 1.2 band steps plus twice that drift) needs about 370 MHz. Not fixed: the drift
   comes mostly from the MOS varactors' threshold and the swing's temperature dependence, and a
   fix changes the tank's tuning plan. Open item: ``case_fine_drift``.

4. Enabling the detectors on a divided edge can make a false error of almost a cycle (held)
   The wake cell is not built. Rule: enable both detectors between edges, half a reference period
   after the first divided edge, so the next reference and divided edges are caught as a pair; the
   model's wake path models that enable time. Open item: ``case_detector_enable``.

5. The wake watchdog cannot see a dead oscillator (held)
   The divider bench shows the CML divide-by-2 self-oscillating with its input held at DC: 3.7 to
   4.5 GHz at its output over corners, so fdiv runs near 230-280 MHz with the oscillator dead.
   Rule: the watchdog takes a swing detector on tp/tn (or counts fdiv against the reference), not
   missing divided edges; a transistor case with the oscillator held off and the divider enabled.
   Done in the logic (a watchdog on swing_ok); rtl bench dead-oscillator cases. The transistor
   case waits for osc_pk.

6. An in-lock Kvp measurement by stepping vref also moves the parked segments (held for the plan)
   The oscillator parks trimmed-out segments at vref (DR-7), so such a measurement would read the
   whole varactor's gain. Not needed, so not built: the plan builds the in-lock measurement only if
   the per-band ptrim table leaves the bandwidth outside 3-6 MHz over corners. The logic's reset
   table gives 2.89-6.24 MHz over the twelve crossings of supply and temperature (trim bench, CI
   run on 6774fcc, model figures from schematic block decks), so that condition now holds; the
   in-lock measurement is not built (open list, the trim bandwidth rows). No vref step happens in
   lock, so the parked segments never see one. Rule kept for any later in-lock measurement: park
   trimmed-out segments on a fixed voltage that does not step with vref. Open.

Amplitude code across temperature
---------------------------------

The logic calibrates ``tail_trim`` at cold start (band 8, then the chosen band) and holds it; the
code chosen at one end of the temperature range must keep every band running at the other. The
``osc`` bench's own calibration at band 8 in the CI run on 529c460 (schematic; run folders
build/signoff/winklock/spec/osc/CORNER_temp_T):

.. list-table:: calibrated code, swing over every band and window at that code, tail headroom
   :header-rows: 1

   * - corner
     - -40 C
     - 27 C
     - 125 C
   * - slow (ss, 1.14 V)
     - code 12; 1.13-1.45 Vpp; 22-61 mV
     - code 9; 1.02-1.34 Vpp; 31-67 mV
     - code 8; 1.01-1.41 Vpp; 50-90 mV
   * - typ (tt, 1.2 V)
     - code 7; 1.24-1.46 Vpp; 43-70 mV
     - code 7; 1.30-1.59 Vpp; 62-95 mV
     - code 6; 1.24-1.60 Vpp; 80-115 mV
   * - fast (ff, 1.26 V)
     - code 3; 1.27-1.42 Vpp; 56-72 mV
     - code 3; 1.30-1.52 Vpp; 77-99 mV
     - code 3; 1.32-1.61 Vpp; 102-131 mV

The codes at the two temperature ends differ by at most four steps (slow); the tail is PTAT, so a
code held from one end to the other moves the swing by about its steps (<= 8 % each). No run holds
one end's code at the other end on this core: that check is not run (it was on the earlier core).
