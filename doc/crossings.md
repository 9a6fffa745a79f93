# Corner crossings

The configuration's three corners are typ (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 125 C, passives
wcs) and fast (ff, 1.26 V, -40 C, passives bcs); the osc, start and div rows also run at -40, 27 and
125 C at each. The crossings below are the points that those corners do not reach: slow and cold,
fast and hot at the low supply, and passives against transistors. They are design runs of each
block's shortest bench, outside CI (`make crossings`, configuration benches/crossings.toml: the
loop's configuration plus these four corners). Every figure is schematic (block decks with junction
areas and estimated wire loads); the pfd bench ran its nominal sample only (no mismatch samples).
They predate the class-C core (the pair, tail, regulator and vtc of the CI run on 529c460): the osc
and start figures below are the class-AB core's, and are not re-run on the present one (open list).

| crossing | process | vdd (V) | temp (C) | res, cap, hbt |
|---|---|---|---|---|
| slow_cold | ss | 1.14 | -40 | wcs |
| fast_hot_low | ff | 1.14 | 125 | bcs |
| ss_bcs (slow transistors, fast passives) | ss | 1.14 | 125 | bcs |
| ff_wcs (fast transistors, slow passives) | ff | 1.26 | -40 | wcs |

The osc bench (the range rows) has not run at the crossings yet: `make crossings` runs it with
the others.

## Runs on the tree of b125e27 (run folders build/cross/BENCH_CROSSING)

| bench | figure (limit) | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| div | fmax_ghz (>= 8.4) | 9.511 | 11.17 | 9.683 | 11.14 |
| start | t90_ns (<= 40) | 11.44 | 5.98 | 9.05 | 6.18 |
| pfd | static_phase_ps, nominal (<= 15) | 0.336 | 0.204 | 0.214 | 0.344 |
| pfd | spur_dbc (<= -40) | -58.45 | -64.08 | -60.24 | -63.52 |
| pfd | charge-pump current icp_ua | 247.9 | 305.2 | 285.5 | 298.9 |
| pfd | Kvp from its oscillator deck (MHz/V) | 314.2 | 85.4 | 142.2 | 65.3 |
| pfd | spur_dbc scaled to Kvp 300 MHz/V (hand, from the row above) | -58.5 | -53.2 | -53.8 | -50.3 |

Every row holds at every crossing. The least margins: the divider at slow_cold (9.51 GHz against
8.4, as at the slow corner's -40 C point) and the spur at ff_wcs once scaled to the loop's gain
(-50.3 dBc: the fast pump into the slow passives' larger filter resistor).

The pfd bench's Kvp deck read 65-142 MHz/V at three crossings (and 51-185 at the three corners
in CI), against 208-292 MHz/V that the loop's runs measure in their closed cycles: its tank started
from a differential initial condition that charged the fine varactor's channel nodes, whose decay
entered the gain (Design failures, 'A differential initial condition is no kick'; mended since,
but these crossing runs are on the tree before the mend). The spur scales with Kvp, so the row
above scales each spur to 300 MHz/V by hand: every crossing still meets -40 dBc with at least 10 dB
to spare.
