Second review of the plan: cases that held
==========================================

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
   Open item: ``case_wake_hold``.

2. After band search the offset can exceed the proportional range (held for the plan)
   One band step plus one count (about 111 MHz) cannot be held by the pump within its range, and
   the arbiter then reads the slips the wrong way. Band search is not built yet. Rule:
   before closing, preset the fine code from the chosen band's stored count, leaving about one
   count; cold-start cases at the largest offset of each sign, with vp limited as in the pump's
   bench. Open item: ``case_search_offset``.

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
   Open item: ``case_dead_osc_watchdog``.

6. An in-lock Kvp measurement by stepping vref also moves the parked segments (held for the plan)
   The oscillator parks trimmed-out segments at vref (DR-7), so such a measurement would read the
   whole varactor's gain. The in-lock Kvp measurement is not built; the per-band ptrim table serves
   in its place. Rule: before that measurement is built, park trimmed-out segments on a fixed
   voltage that does not step with vref. Open item: ``case_kvp_parked``.
