wink-lock design review table
=============================

One row for each finding of the reviews (wink-lock design review: the plan's review, DR; the
review of the first loop, LR; the review of the plan's changes, AR), with the test or run that
shows it, its figure and its status, and the second review's cases below. Figures are schematic
or model, from the CI run of 2026-12-20 on commit b0dbd2e (``bash .ci/run`` on a clean clone; run folders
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
     - preset_err_mhz +0.011; lock_err_ps 3.59 (run S), loop bench design run at typ on the tree of a9601c1 (build/chk/loop_typ)
     - met at typ; fast and slow not yet run with the present core
   * - DR-2
     - wake gears and limit cycle
     - ``model`` bench: wake at +-500 ppm x both start-phase signs x 238.125/250 MHz, every corner; rtl: 1 MHz step in lock
     - model wake, 8 cases a corner: typ 533 ns, fast 1020 ns (250 MHz, -500 ppm, late first edge), slow: the four 250 MHz cases do not settle in the run (model bench design runs on the tree of a9601c1); ``rtl`` bench (no corners; build/logic/rtl on 701bef4): step_1MHz_in_lock and step_-1MHz_in_lock keep lock, lol 0
     - met at typ; open at fast and slow; rtl part met
   * - DR-3
     - fine code wraps at 1023
     - tb/pll_ctrl_directed_tb.sv: both clamps with dither on (no wrap, fine_edge); model wake from both fine_edge thresholds
     - both clamps hold (tb/run.sh: 29 passed, 0 failed); ``rtl`` bench (no corners; run build/logic/rtl on 701bef4, logic in Icarus with the model's typical fit): fine_clamp_high and fine_clamp_low in manual mode hold 1023 and 0 with fine_edge, no wrap
     - tb and rtl parts done; the model's wake from both fine_edge thresholds not run
   * - DR-4
     - band search target and hops
     - rtl bench and model cold start
     - ``rtl`` bench (no corners; run build/logic/rtl on 701bef4, logic in Icarus with the model's typical fit): cold start locks at 238.125 and 250 MHz, at +-0.45 band step offsets and below band 0's mid (5.9-7.7 us from reset); with no band (oscillator 0.8 GHz off either way) the end band clamps and ``fail`` rises (no_band_flagged 1)
     - rtl part met; the model's cold start (cold_lock_us) is not printed by the model bench yet
   * - DR-5
     - reference loss while locked
     - rtl bench; reset test with no reference
     - ``rtl`` bench (no corners; run build/logic/rtl on 701bef4, logic in Icarus with the model's typical fit): reference stopped 500 ns in lock: ref_lost, hold and lol 1, lock 0 (also in the APB status), lock again after it returns; reset test: outputs known with no reference
     - met (the 200 and 270 MHz references not run)
   * - DR-6
     - standby shorter than the regulator's re-arm
     - ``start`` bench: re-enable after 32 ns at -40 C; rtl: one-cycle standby, missing divided edge
     - t90 after the re-enable at -40 C: 7.7 (typ), 11.4 (slow), 4.9 ns (fast) (design runs, build/osc/start_CORNER, held code)
     - start part met at -40 C; ``rtl`` bench (no corners; run build/logic/rtl on 701bef4, logic in Icarus with the model's typical fit): a one-cycle request keeps the oscillator off 4 cycles, then lock; the watchdog is on swing_ok (AR-2), not on divided edges
   * - DR-7
     - trimmed-out segments at a rail
     - ``osc`` bench: ptrim_shift_mhz at every corner
     - 4.7-15.7 MHz at the nine points (design runs at the calibrated code: slow 4.7-6.8, typ 11.4-15.7, fast 7.9-10.5)
     - open: above the 2 MHz budget (not a limit); the parked segments still pull the tank
   * - DR-8
     - start level inert through the RC bias
     - ``start`` bench: vg_step_end_mv, vg_handover_mv, t90 at -40/27/125 C
     - vg 10 ns after the step's end 37-62 mV short of the run level at code 7 (slow, typ), within 21 mV at code 0 (fast); 10 ns after start falls within 24 mV; t90 4.6-13.3 ns at all nine points (design runs)
     - start-up met at every point; the run level settles slower than 20 mV in 5 ns at the top codes (open, Design failures, "Third pass")
   * - DR-9
     - bandwidth is the -3 dB point with the integral zero
     - ``model`` bench: bw_min/bw_max/peaking over bands and references after trim
     - bw typ 3.93-4.49, fast 4.04-4.49, slow 3.93-4.51 MHz; peaking <= 0.23 dB, model bench design runs on the tree of a9601c1 (build/chk/model_typ, _fast, _slow2)
     - met at every corner
   * - DR-10
     - symmetric start deck
     - ``start`` bench: the kick printed (kick_mv)
     - kick_mv 0.091-0.093 mV in every start run
     - met
   * - DR-11
     - preset from the table misses by MHz
     - ``loop`` bench: run A and two open runs of the oscillator side (benches/loop_open.sp) give the fine curve near the code; run C starts at the corrected code; preset_err_mhz < 0.5
     - three open runs (fine 494, 590, 686: -20.3, +6.4, +31.9 MHz) and run A at 566 (-0.25 MHz) give code 566.9; run C's window +0.011 MHz, loop bench design run at typ on the tree of a9601c1 (build/chk/loop_typ)
     - met at typ
   * - DR-12
     - the whole transistor loop exceeds the 30-minute slot
     - CI log: minutes per bench run (``make bench-times``); two-run form in CI, ``make loop-full`` recorded
     - run C 23.1, run S 13.5, run A 8.2, open runs 5.1-6.2 CPU minutes; loop bench 51 min wall on a loaded machine, loop bench design run at typ on the tree of a9601c1 (build/chk/loop_typ)
     - open: the loop bench stays above 30 minutes wall at typ
   * - DR-13
     - band step spreads 1.41x
     - ``osc`` bench: band_step_min/max_mhz, fine_range_min_mhz per corner and temperature
     - band steps 44-87 MHz where settled; narrowest fine range 109-124 MHz (1.3-1.5 steps)
     - open: the fine range is below 2.2 steps and 140 MHz
   * - DR-14
     - agreement must start from the measured state
     - ``loop`` bench: agree_pct with the common initial state printed
     - common state printed (band 13, ptrim 3, fine 566.898, e0 +26.0 ps); agree_pct 219, loop bench design run at typ on the tree of a9601c1 (build/chk/loop_typ)
     - the common state is used; the agreement row is open: the core's frequency still falls 0.55 MHz/ns after enable (Design failures, 'The merged core in the loop')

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
     - schematic, osc bench at the calibrated code: swing over every band and window 1.07-1.92 Vpp (slow), 1.60-2.21 (typ), 1.67-2.73 (fast, earlier window timing); class C at all nine points (pair's least Vgs 98-633 mV below Vth); tail headroom 113-353 mV at slow and typ, 38 mV at fast 27 C and -81 mV at fast 125 C (code 0); core 3.52 mA (typ 27 C), 3.52 mA (slow 125 C)
     - partly met: class C, headroom and current at slow and typ; the swing stays above 1.8 Vpp at typ -40 C and fast, where the tail's PTAT current (+19 % at ff) is the swing and the search at fast takes the tail's headroom
   * - LR-2
     - ideal bias between blocks in the osc, start and fit decks
     - bench decks
     - osc and start benches take ibias, vref, vg and start from bias and osc_reg (vp is vref plus the Kvp steps); the fit, Kvp and loop decks take the held code from cells/top/vg_trim_table.sp
     - done in the osc and start decks; the fit deck still sets vp from a bench source at vref + dv (its table points)
   * - LR-3
     - the settling run replaces more than oscillator and dividers
     - ``loop`` bench, run S deck
     - run S: one phase accumulator on the measured fine curve and Kvp emits fdiv; ref_in, pfd, cp with its filter, bbpd and bias on transistors; the logic through d_cosim; lock_err 3.59 ps, loop bench design run at typ on the tree of a9601c1 (build/chk/loop_typ)
     - done
   * - LR-4
     - transistor run closes off frequency; sign wrong at fast
     - ``loop`` bench: preset_err_mhz, count_err, sign_ok every corner
     - preset_err +0.011 MHz, count_err 0, sign_ok 0 (e +26.0 -> +29.1 ps over the first three edges while vp and the arbiter move the right way), 16 closed edges printed, loop bench design run at typ on the tree of a9601c1 (build/chk/loop_typ)
     - preset and count met at typ; sign open (the core's drift after enable); fast and slow not yet run
   * - LR-5
     - CI 76 minutes, loop bench 49-50
     - CI log minutes
     - loop bench 51 min wall at typ (run A still separate: the divided edge's phase in an open run of the oscillator side differs from the loop deck's)
     - open
   * - LR-6
     - jitter estimate mostly budget
     - ``model`` bench: rj by source
     - rj by source in the model bench's log at every corner: typ 0.346, fast 0.446, slow 0.668 ps (estimate); only the PFD's kit flops stay a 100 fs budget, model bench design runs on the tree of a9601c1 (build/chk/model_typ, _fast, _slow2)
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
     - ``rtl`` bench (no corners; run build/logic/rtl on 701bef4, logic in Icarus with the model's typical fit): a code drifted to 936 in band 11 hops to band 12, re-locks and stores 628, then wakes to lock; top gear 17 MHz/us per fine segment except codes 0-255, where the fit's fine slope dips
     - rtl part met; model wake at the code of least slope not run
   * - AR-2
     - watchdog by counting fdiv
     - rtl dead-oscillator case; transistor case with the oscillator off
     - ``rtl`` bench (no corners; run build/logic/rtl on 701bef4, logic in Icarus with the model's typical fit): dead oscillator with the divider self-oscillating (fdiv 256 MHz), at cold start and at wake: one re-arm and retry, then ``fail``; no band search starts
     - rtl part met (the watchdog on swing_ok); osc_pk built (swing_ok through kit buffers); the transistor case with the oscillator held off not built
   * - AR-3
     - an amplitude loop on the tail cannot fix slow 125 C
     - ``osc`` bench at ss 125 C, every band
     - slow 125 C: every band runs, 1.07-1.63 Vpp, run level 873 mV (code 7), tail headroom 113 mV, peak overdrive 380-420 mV
     - met on the schematic: the tail is a PTAT current (bias) and the run level a held code; the run level sets the headroom, the tail the swing (Design failures, "Third pass")
   * - AR-4
     - a continuous amplitude loop at wake
     - ``start`` bench at the held code; model wake
     - start bench at each corner's code from cells/top/vg_trim_table.sp (see the start row)
     - the code is held (no loop acts on the core); model wake not re-run
   * - AR-5
     - two-run form: agreement compares the model with itself
     - CI log minutes; loop figures
     - run S on the phase accumulator (13.5 CPU min); run C 16 closed edges, preset within 0.011 MHz, loop bench design run at typ on the tree of a9601c1 (build/chk/loop_typ)
     - done at typ; agreement open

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
     - 379 ps (typ), 273 ps (fast), CI run on b0dbd2e; 526 ps at slow in the review's run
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
   the per-band ptrim table leaves the bandwidth outside 3-6 MHz over corners, and the model bench
   with that table gives 3.93-4.51 MHz at typ, fast and slow (CI run on 2792625, model
   figures from schematic block decks). No vref step happens in lock, so the parked segments never
   see one. Rule kept for any later in-lock measurement: park trimmed-out segments on a fixed
   voltage that does not step with vref. Closed.

Amplitude code across temperature
---------------------------------

The logic calibrates ``vg_trim`` once, at cold start, and holds it; the code chosen at one end of the
temperature range must keep every band running at the other. Design runs of the ``osc`` bench
(schematic; ``signoff sim`` at each corner, its three temperatures; run folders
``build/osc/osc_slow``, ``build/osc/osc_typ2``, ``build/osc/osc_fast2``, spec/osc/CORNER_temp_T;
commits ee5a2fd, 6cb39f7, 6cb39f7), the calibration in the deck at band 8:

.. list-table:: calibrated code, least swing over every band and window, tail headroom
   :header-rows: 1

   * - corner
     - -40 C
     - 27 C
     - 125 C
   * - slow (ss, 1.14 V)
     - code 7; 1.20 Vpp; 262 mV
     - code 7; 1.19 Vpp; 211 mV
     - code 7; 1.07 Vpp; 113 mV
   * - typ (tt, 1.2 V)
     - code 7; 1.80 Vpp; 353 mV
     - code 7; 1.73 Vpp; 291 mV
     - code 7; 1.60 Vpp; 178 mV
   * - fast (ff, 1.26 V)
     - code 0; 2.12 Vpp; 110 mV
     - code 0; 1.99 Vpp; 38 mV
     - code 0; 1.67 Vpp; -81 mV

At each corner the search chose the same code at -40 and at 125 C, so each end's run is the run at
the other end's code: every band runs there, every window settled, the least swing 1.07 Vpp. The
fast corner's code 0 leaves the tail in triode at 125 C (open: the tail current's process spread,
Design failures, "Third pass").
