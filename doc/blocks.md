# wink-lock blocks: ports, signs and sizing targets

The contract between the leaf cells, the logic, the benches and the model. Limits are the
specification's (wink-lock specification, section "Limits"); every other number here is a budget from
the wink-lock architecture ("Blocks and ports", "Loop budget") or a choice made for the first loop,
with its reason.

## Conventions

- Supply `vdd` = 1.2 V (corner: 1.14 V slow, 1.26 V fast), `vss` = 0. Every leaf has `vdd vss` as its
  last two ports. Buses are split into single pins, LSB first: `band0 .. band3`, `fine0 .. fine9`,
  `ptrim0 .. ptrim2`, `bb0 bb1`.
- Devices: `sg13_lv_nmos`, `sg13_lv_pmos`, `cap_cmim`, `rppd`, and kit cells `sg13g2_*`. No ideal
  source, switch, delay or amplifier inside or between blocks. Every MOS instance gives `ad as pd ps`
  (junctions) and every internal net of more than a few um has an estimated wire load (a small
  `cap_cmim` is not used for that: a plain `C` named `Cw_*`, wire capacitance to vss, is the estimate).
- Logic-level inputs from `pll_ctrl` reach analog pins through kit buffers (`sg13g2_buf_*`) at the
  level above, never through a bare bridge.
- Signs (the loop depends on them):
  - `band` code up -> frequency up. Band 0 is the lowest-frequency band (a bank bit = 1 removes its
    capacitor). 16 bands.
  - `fine` code up -> frequency up. 0 .. 1023.
  - `vp` up -> frequency up (Kvp > 0). `vp` sits at `vref` = 0.6 V in hold.
  - `ptrim` 0 -> least proportional gain, 7 -> most: at band 8, Kvp at ptrim 0 / 3 / 7 reads
    130-261 / 215-397 / 332-540 MHz/V over the `trim` bench's twelve runs (0.60-0.66 x and
    1.36-1.54 x of ptrim 3; small-signal, vp -+50 mV about vref, each step settled 3.5 ns in the
    IP's state after the logic's tail_trim search; ptrim 0-4 read, 5-7 the sum of their bits;
    schematic decks, `trim` bench, CI run on 6774fcc). Kvp falls as vdd rises and as T rises.
    Trimmed-out segments are parked at `vref`, so ptrim moves f by 2.56-3.02 MHz over its whole
    range at vp = vref (osc bench, the loop bench's three points, same run), against a 2 MHz
    budget.
  - The logic's reset table runs bands 0-3 at ptrim 4, 4-11 at 3 and 12-15 at 2 (wink-lock
    registers, "Reset values"): Kvp at the table 215-397 MHz/V at band 8 and 214-370 at band 15,
    Icp R 2.17-2.60 V, bandwidth 2.89-6.24 MHz over bands and references (model, same run): no
    table holds 3-6 MHz at bands 9-13 over the twelve crossings (open list).
  - PFD `up` high when the reference edge leads the divided edge; `up` charges `vp` up.
  - BBPD `bb0`/`bb1` = 1 when the reference edge came first (oscillator late: raise frequency).
    `bb0` is the decision of the first reference edge of the clk_dig cycle, `bb1` of the second.
- Currents from `bias` leave the bias block from a PMOS mirror (sourced from vdd) and are sunk by a
  diode-connected NMOS in the receiving block: `ibias_osc` about 100 uA at typical, PTAT (a
  weak-inversion beta multiplier, rising about 1.67x from -40 to 125 C, so the core's tail follows
  the coil's Q), `ibias_cp` 50 uA, V/R on an rppd replica.
- `tail_trim` (amplitude code, 4 bits) up -> tail current and swing up (128u + 10u x code of tail
  at 16-30x the PTAT `ibias_osc`; each step <= 8 % of the swing). The logic chooses it at cold start
  (binary search at band 8 on `swing_hi`: the highest code whose swing stays under swing_hi's
  threshold), again at the band the search chose, and holds it through standby.
- `vtc` (from bias: vdd less a drop of a pnp's Veb less a PTAT share, 0.86 / 0.65 / 0.37 V at
  -40 / 27 / 125 C at typical in schematic op runs of the bias cell, free of vdd, filtered at
  ~38 kHz to vdd) up -> the temperature varactor's capacitance down -> f up, against the tank's
  fall with T.
- `fst` (from bias) high from bias's `en` for 1.2-2.1 us over corners and temperature (schematic
  runs of the bias cell from bias off), low while `en` is low: the fast start that shorts every
  filtered line's resistor: vtc's inside bias, the tail gate line's in osc (also shorted from osc's
  `en` for 41-62 ns over corners, through the logic's 12-cycle wait) and the run level's on `vr` in
  osc_reg. The logic raises its first `osc_en` 375 clk_dig cycles (3.0 us) after reset's release.
- `swing_hi` high when the tank's swing exceeds about 1.33-1.65 Vpp differential (band 8, settled,
  over corners); `swing_ok` high above about half of that. Both low when `en` is low.

## Ports (subcircuit pin order)

| cell | pins |
|---|---|
| osc | `tp tn vg vp vref ibias vtc band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 ptrim0 ptrim1 ptrim2 tail_trim0 tail_trim1 tail_trim2 tail_trim3 start en fst vdd vss` (`en` opens the tail line's short window; the core is off while vg is at vss) |
| osc_reg | `en vg start ibias fst vdd vss` (`ibias` is bias's `ibias_reg`) |
| osc_pk | `tp tn en swing_hi swing_ok vdd vss` |
| coil (models/coil.sp) | `tp tn ct` (substrate returns to node 0 inside) |
| div_cml | `ip in op on en vdd vss` |
| div_buf | `ip in o ob vdd vss` |
| div_tspc | `ck rst q qb vdd vss` |
| div_out | `fdiv_raw fdiv vdd vss` |
| ref_in | `refin ref clk_dig vdd vss` |
| pfd | `ref div en up upb dn dnb vdd vss` |
| cp | `up upb dn dnb vp vref ibias en hold vdd vss` (`ibias` added: the pump's current comes from `bias`) |
| bbpd | `ref div clk_dig en bb0 bb1 vdd vss` |
| bias | `en ibias_osc ibias_cp ibias_reg vref vtc fst vdd vss` |
| wake | not built yet |

Active levels: every `en` is active high; `start` high shorts R_B; `hold` high ties `vp` to `vref`;
`rst` of div_tspc is active high with synchronous release.

## The chain

```
refin (50 ohm, 50 ps edges) -> ref_in -> ref ------------------------> pfd.ref, bbpd.ref
                                      -> clk_dig (ref/2, kit flop) -----> bbpd, pll_ctrl
osc tp/tn (8 GHz, coil between tp and tn, ct at vdd, 20 fF PHY load a side)
   -> div_cml (4 GHz) -> div_buf (CMOS 4 GHz) -> div_tspc x4 -> div_out -> fdiv 250 MHz -> pfd.div, bbpd.div
pfd up/dn -> cp -> vp (R || C to vref) -> osc.vp
pll_ctrl fine/band/ptrim -> kit buffers -> osc
osc_reg (en = osc_en) -> vg, start -> osc; pll_ctrl tail_trim (held) -> kit buffers -> osc
bias -> ibias_osc, vtc -> osc; ibias_reg -> osc_reg
osc tp/tn -> osc_pk -> swing_hi, swing_ok -> kit buffers -> pll_ctrl
```

## First-loop sizing targets (typical unless noted)

| block | target |
|---|---|
| tank | L 1.0 nH differential (coil), C about 0.40 pF differential in all, Rp about 500 ohm at Q 10 |
| osc core | core at most 4 mA, swing at least 1.4 Vpp differential, L >= 1.5 Lmin on the pair |
| bank | 4-bit binary cmim bank, band step 50-80 MHz over corners |
| fine DAC | 10 bits, LSB <= 180 kHz, monotonic, range >= 2.2 band steps and >= 140 MHz at every corner |
| prop varactor | Kvp about 270 MHz/V at mid ptrim, range +-40 % by ptrim (as built: see `ptrim` under Conventions) |
| osc_reg | step 8-15 ns at the start level (run level + 0.03-0.43 V), then the run level through a x32 copy for a 7-12 ns hand-over; vg within 20 mV of the run level 5 ns after it; <= 50 uA running |
| osc_pk | thresholds within +-10 % over corners; <= 0.2 mW; off when en is low |
| div_cml | <= 2.5 mA; divides 6-9 GHz at every corner |
| div_tspc | first stage 4.2 GHz at slow-hot |
| ref_in | <= 20 ps edges |
| div_out | ref_in's stages and loads: fdiv's 10-90 % edges within 2 ps of ref's at every corner and temperature (bench `edge`) |
| pfd | reset delay >= 120 ps, reset pulse <= 250 ps, no dead zone |
| cp | Icp about 300 uA; R about 8 kohm rppd, C about 0.6 pF cmim, vp to vref; up/dn mismatch <= 2 % over vref +- 0.15 V |
| bbpd | offset sigma <= 2 ps, no systematic offset |
| bias | <= 0.3 mW |

## Rules for parts not built yet (from the second review of the plan)

- wake: enable the PFD and the arbiter half a reference period after the first divided edge, so the
  next reference and divided edges are caught as a pair. Release the integral and the loss-of-lock
  mask at the first arbiter reversal or after 32 decisions, whichever comes first. The watchdog
  judges the oscillator by a swing detector on tp/tn (or by counting fdiv against the reference),
  since the CML divider self-oscillates at 3.7-4.5 GHz with its input at DC.
- band search: before closing, preset the fine code from the chosen band's stored count, leaving
  about one count of offset for the loop.
- an in-lock Kvp measurement by a vref step: park trimmed-out segments on a fixed voltage that does
  not step with vref before it is built.
