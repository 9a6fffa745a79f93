# wink-lock

wink-lock is an 8.0 GHz hybrid PLL IP: the transmit clock of a 16 Gb/s serial-link PHY on IHP SG13G2
1.2 V CMOS. A 250 MHz reference and N = 32 give 8.0 GHz; references from 238.125 to 250 MHz give 7.62
to 8.0 GHz. Its class-C LC oscillator starts through a switched gate-bias regulator, and its standby
keeps the loop's codes so the clock can stop through link idle and come back within 1 us.

The loop is hand-written SPICE on sg13_lv MOS, cap_cmim and rppd, with kit standard cells where the
logic meets the analog; the loop logic is synthesisable SystemVerilog co-simulated in ngspice through
XSPICE d_cosim (Icarus). A Python model fitted to the blocks' benches at each corner runs the same
logic under cocotb.

Every analog block exists as hand-written transistors (the oscillator a class-C core with a PTAT
tail, a coded run level `vg_trim` and a swing detector `osc_pk`); the logic is complete (sequencer,
amplitude calibration, band search, lock, reference loss, standby and wake, APB registers).
Nothing is drawn yet; every figure below is schematic or model.

## Block diagram

```
 ref 238-250 MHz --> ref_in --+------------------> pfd --up/dn--> cp --vp--> osc.prop varactor (ptrim)
 (50 ohm, 50 ps edges)        |                     ^                 R||C to vref
                              +--> bbpd --bb[1:0]--> pll_ctrl (SystemVerilog, clk_dig = ref/2)
                              |     ^                 | fine[9:0] --> osc.fine DAC
                              |     |                 | band[3:0] --> osc.bank (4-bit cmim)
                              +-clk_dig (ref/2)-------+ ptrim, vg_trim, hold, cp_en, osc_en, div_rst_n
                                    |                 | <-- swing_hi, swing_ok (osc_pk on tp/tn)
                  fdiv 250 MHz <----+-- div_tspc x4 <-- div_buf <-- div_cml <-- osc (8 GHz) --> clk_out
                                                                       ^
                                           osc_reg (switched gate bias) -- coil (pi model, outside)
```

Proportional path: tri-state PFD and a current-steering pump into R || C to vref, tuning the
proportional varactor. Integral path: a symmetric bang-bang arbiter on the same edges, two decisions
per 125 MHz cycle, an accumulator with reversal-geared gain and a first-order sigma-delta with LFSR
dither, clamped, driving a 10-bit R-2R fine DAC onto the fine varactor. Ports, signs and sizing
targets of every block: [wink-lock blocks](doc/blocks.md).

## Results

Figures from design runs: one `signoff sim signoff/winklock.toml BENCH --corner C` of a bench at a
corner (its three temperatures where the row names them), on the trees named; run folders as
given. The CI run of the same tree (`bash .ci/run` on a clean clone) prints every figure again
with its run folder `build/signoff/winklock/spec/BENCH/CORNER`. Schematic unless marked model.
"met" means met at every corner and temperature that the row names; the open list
(`signoff/pending`, printed by CI) says why a row is not.

| # | row | limit | value (worst run) | run | kind | status |
|---|---|---|---|---|---|---|
| 1 | range_low, range_high | <= 7.62 / >= 8.0 GHz, every corner, -40/27/125 C | 6.998-7.555 / 8.056-8.597 GHz, every window settled | `osc`, 9 points (build/osc/osc_{typ2,slow,fast2}, commits ee5a2fd-aa551b2) | schematic | met |
| 1 | band_overlap | >= 30 % | 41.7-50.6 % | `osc`, 9 points, as above | schematic | met |
| 2 | start_up | t90 <= 40 ns, every corner, -40/27/125 C | 4.61-13.33 ns (slow 125 C worst), 0.089-0.096 mV kick | `start`, 9 points (build/osc/start_{slow,typ,fast}, aa551b2) | schematic | met |
| 3 | bandwidth_min / _max | 3 to 6 MHz after trim | typ 3.93-4.49, fast 4.04-4.49, slow 3.93-4.51 MHz | `model` typ/fast/slow (build/chk/model_*, tree of a9601c1) | model | met |
| 3 | peaking | <= 1.5 dB | typ 0.23, fast 0.20, slow 0.09 dB | `model`, as above | model | met |
| 4 | jitter (estimate) | <= 1.5 ps rms | typ 0.346, fast 0.446, slow 0.668 ps | `model`, as above | model: every term from .noise and the oscillator's ISF but the PFD's kit flops (100 fs budget) | met |
| 5 | static_phase | <= 15 ps, 20 mismatch samples | slow 7.87 ps worst of 20 samples (sample 19), nominal 0.21 ps | `pfd` slow (build/chk/pfd_slow, tree of 4923259) | schematic | met |
| 6 | ref_spur | <= -40 dBc | slow -59.3 dBc (Kvp 185 MHz/V) | `pfd` slow, as above | schematic | met |
| 7 | wake | <= 1000 ns | typ 533 ns; fast 1020 ns; slow: four 250 MHz cases do not settle | `model`, as for row 3 | model (the logic under cocotb) | open |
| 8 | power | <= 40 mW at typ | 9.18 mW (analog core on transistors, logic not included) | `loop` typ, run C (build/chk/loop_typ, tree of a9601c1) | schematic | met |
| - | lock_typ | <= 5 ps, typ | 3.59 ps | `loop` typ, run S (phase accumulator on the measured curve; ref_in, pfd, cp, bbpd, bias on transistors) | schematic + behavioural osc/divider | met |
| - | lock, divide_count | <= 5 ps / 0 cycles, every corner | typ 3.59 ps / 0 (320 counted) | `loop` typ, runs S and C | schematic | open: fast and slow not run with the present core |
| - | correction_sign | 1 | typ 0 | `loop` typ, run C | schematic | open: the core's frequency still falls 0.55 MHz/ns after enable |
| - | agreement | <= 20 % | typ 219 % | `loop` typ, run C and the model from its measured state | schematic and model | open: the same drift, which the model leaves out |
| - | divider_reach | >= 8.4 GHz, every corner, -40/27/125 C | 9.48 GHz worst (slow 125 C) | `div`, 9 points (CI run on b0dbd2e; the divider is unchanged) | schematic | met |
| - | logic_bench, no_band_flag, reset_known | 0 / 1 / 0 | failures 0 of 22 cases, no_band_flagged 1, unknown_outputs 0 | `rtl` (no corners; build/logic/rtl, 701bef4) | logic in Icarus around the model's typical fit | met |
| - | route_clean, slack_slow, slack_fast | - | not built | - | - | open: the logic's flow is not built yet |

The transistor run C starts from a preset measured in the deck: three open runs of the oscillator
side (fine 494, 590, 686) and run A (the whole loop, open) at their estimate give the fine curve
near the code and the divided edge's phase; run C's open window then read +0.011 MHz from N fref
(typ, same run). Random jitter is an estimate from simulated sensitivities and device noise (the
model's noise terms, `rj` by source in the model bench's log), never the jitter of a noiseless run.

Plots (generated by `make plots`, model/plots.py, from a CI run's folders): [tuning curves](doc/tuning_curves.png), [loop after closing](doc/loop_lock.png), [wake](doc/wake_transient.png), [phase noise by source](doc/phase_noise.png) (model estimate, typical, from the model bench's noise terms). The tuning curves and loop plot are still those of the first-loop core (CI run on b0dbd2e).

CI time: the bench runs' wall minutes are printed at the end of the CI log (`make bench-times`).

## Tools the project needs

- `signoff` (installed on the machine): the project's sign-off. Only a last line of
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the open list.
- ngspice 45 with XSPICE and d_cosim (ivlng), Icarus Verilog 13, Yosys with read_slang, the IHP
  SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt` (numpy, matplotlib,
  cocotb). `.ci/run` installs the Python packages and checks the rest.

## The two commands

    make lock     # the main job: the loop on transistors at the typical corner, printing its lock
    make test     # the tests: the logic's tests, then signoff on every configuration in signoff/

`bash .ci/run` is what CI runs: it installs what the project uses and runs `make test`. Other
targets: `make loop-full` (the whole settling run on transistors at typical, about an hour),
`make rtl-test`, `make plots`.

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | one leaf block a file (`osc`, `osc_reg`, `osc_pk`, `div_cml`, `div_buf`, `div_tspc`, `ref_in`, `pfd`, `cp`, `bbpd`, `bias`); `cells/top/` the levels above |
| `models/` | the coil's pi model |
| `rtl/` | `pll_ctrl.sv`, the logic (register map: [doc/registers.md](doc/registers.md)) |
| `tb/` | the logic's reset and directed tests (Icarus) and the rtl bench's cocotb cases |
| `benches/` | ngspice decks and the bench scripts; `benches/fit/` the model's block decks; `benches/logic/` the d_cosim wrapper |
| `model/` | the Python loop model |
| `signoff/` | the configuration, the locked limits (a copy), the bench entries, the open list |
| `doc/` | blocks, register map, review table, design failures, plots |
| `tests/` | `cases/` the rtl bench's generated model table (with its generator), `faults/` the planted test bugs |
