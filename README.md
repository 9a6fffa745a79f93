# wink-lock

wink-lock is an 8.0 GHz hybrid PLL IP: the transmit clock of a 16 Gb/s serial-link PHY on IHP SG13G2
1.2 V CMOS. A 250 MHz reference and N = 32 give 8.0 GHz; references from 238.125 to 250 MHz give 7.62
to 8.0 GHz. Its class-C LC oscillator starts through a switched gate-bias regulator, and its standby
keeps the loop's codes so the clock can stop through link idle and come back within 1 us.

The loop is hand-written SPICE on sg13_lv MOS, cap_cmim and rppd, with kit standard cells where the
logic meets the analog; the loop logic is synthesisable SystemVerilog co-simulated in ngspice through
XSPICE d_cosim (Icarus). A Python model fitted to the blocks' benches at each corner runs the same
logic under cocotb.

This is the first loop: every analog block as first-cut transistors, closed at the typical corner.
Nothing is drawn yet; every figure below is schematic or model.

## Block diagram

```
 ref 238-250 MHz --> ref_in --+------------------> pfd --up/dn--> cp --vp--> osc.prop varactor (ptrim)
 (50 ohm, 50 ps edges)        |                     ^                 R||C to vref
                              +--> bbpd --bb[1:0]--> pll_ctrl (SystemVerilog, clk_dig = ref/2)
                              |     ^                 | fine[9:0] --> osc.fine DAC
                              |     |                 | band[3:0] --> osc.bank (4-bit cmim)
                              +-clk_dig (ref/2)-------+ ptrim, hold, cp_en
                                    |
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

All figures below are from one CI run of `signoff run signoff/winklock.toml` (`bash .ci/run` on a
clean clone of commit b0dbd2e, 2026-12-20; each figure's run folder is
`build/signoff/winklock/spec/BENCH/CORNER`), schematic unless marked model, except the rows marked
"design runs" (one `signoff sim` of the bench at each corner, its three temperatures, on the commits named). "met" means met at
every corner and temperature that the row names; the open list says why a row is not.

| # | row | limit | value (worst run) | run | kind | status |
|---|---|---|---|---|---|---|
| 1 | range_low, range_high | <= 7.62 / >= 8.0 GHz, every corner, -40/27/125 C | 6.998-7.555 / 8.056-8.597 GHz, every window settled | `osc`, 9 points, design runs (build/osc/osc_{typ2,slow,fast2}, commits ee5a2fd-aa551b2) | schematic | met |
| 1 | band_overlap | >= 30 % | 41.7-50.6 % | `osc`, 9 points, as above | schematic | met |
| 2 | start_up | t90 <= 40 ns, every corner, -40/27/125 C | 4.61-13.33 ns (slow 125 C worst), 0.089-0.096 mV kick | `start`, 9 points, design runs (build/osc/start_{slow,typ,fast}, commit aa551b2) | schematic | met |
| 3 | bandwidth_min / _max | 3 to 6 MHz after trim | typ 3.98-4.30, fast 3.86-4.42 MHz | `model` typ, fast | model | open: no figure at slow (the fit's oscillator dies at ss 125 C) |
| 3 | peaking | <= 1.5 dB | typ 0.42, fast 0.37 dB | `model` typ, fast | model | open, as above |
| 4 | jitter (estimate) | <= 1.5 ps rms | typ 0.252, fast 0.187 ps | `model` typ, fast | model, estimate from .noise and tank loss (some terms budget) | open, as above |
| 5 | static_phase | <= 15 ps, 20 mismatch samples | 4.33 ps worst of 20 samples at typ (sample 19); nominal typ 0.24, fast 0.34, slow 0.21 ps | `pfd` typ samples 1-20 and corners | schematic | met |
| 6 | ref_spur | <= -40 dBc | typ -63.6, fast -59.2 dBc; slow: no Kvp | `pfd` typ, fast, slow | schematic | open: the oscillator of the pump bench's Kvp deck does not run at slow, so no figure there |
| 7 | wake | <= 1000 ns | typ 800, fast 815 ns | `model` typ, fast | model (loop logic under cocotb) | open: no figure at slow |
| 8 | power | <= 40 mW at typ | 8.04 mW (analog core on transistors, logic not included) | `loop` typ, run C | schematic | met |
| - | lock_typ | <= 5 ps, typ | 1.2 ps | `loop` typ, run S (two-run form) | schematic + fitted behavioural osc/divider | met |
| - | lock | <= 5 ps, every corner | typ 1.2, fast 2.1 ps; slow: no run | `loop`, run S | schematic + fitted behavioural osc/divider | open: no run at slow |
| - | divide_count | 0 cycles | typ 0, fast 0 (320 counted) | `loop`, run C | schematic | open: no run at slow |
| - | correction_sign | 1 | typ 1, fast 1 | `loop`, run C | schematic | open: no run at slow |
| - | agreement | <= 20 % | typ 85 %, fast 62 % | `loop`, run C and the model from its measured state | schematic and model | open: the transistors correct about 1.4 times as fast as the model (the model's Kvp is a large-signal secant), and the open-loop drift at steep fine codes is not modelled |
| - | divider_reach | >= 8.4 GHz, every corner, -40/27/125 C | 9.48 GHz worst (slow 125 C); 11.1-11.2 GHz at typ and fast (end of the sweep) | `div`, 9 points | schematic | met |
| - | logic_bench, no_band_flag, reset_known | - | not built | - | - | open: not built yet (sequencer, band search, lock, registers) |
| - | route_clean, slack_slow, slack_fast | - | not built | - | - | open: the logic's flow is not built yet |

The transistor run C starts from a preset measured in the deck: run A (the whole loop, open) at the
fitted table's code and two open runs of the oscillator side alone, 96 codes either way, give the
fine curve near the code; run C's open-loop frequency then reads -0.64 MHz (typ) and +0.37 MHz
(fast) from N fref (`preset_err_mhz`, same CI run).

Plots (generated by `make plots`, model/plots.py, from the same CI run's run folders): [tuning curves](doc/tuning_curves.png) (model table fitted to the typical oscillator deck), [loop after closing](doc/loop_lock.png) (run C on transistors, the model from its measured state, run S), [wake](doc/wake_transient.png) (model, 500 ppm), [phase noise by source](doc/phase_noise.png) (model estimate).

CI time: 57 minutes for `make test` on 8 cores in that run; the bench runs' wall minutes add up to
238 (loop 37.6 typ, 38.4 fast, 5.6 slow; 23 pfd runs at about 3 minutes; osc 3.7-4.6 a point). A
mismatch sample of the pfd bench now measures the static phase and the pump alone (its row is
the one with samples; the spur row is judged on the corners' nominal runs): 1.6 instead of 2.9
minutes a sample, about 26 minutes off that sum.

The figures' runs are `signoff run signoff/winklock.toml` in CI (each bench at each corner; the
log names each run folder) and, where the table says so, a named make target. Random jitter is an
estimate from simulated sensitivities and device noise (the model's noise terms), never the jitter
of a noiseless run. What is not met yet, and why, is the project's open list `signoff/pending`,
which CI prints.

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
| `rtl/` | `pll_ctrl.sv`, the loop logic |
| `tb/` | the logic's reset and directed tests (Icarus) |
| `benches/` | ngspice decks and the bench scripts; `benches/fit/` the model's block decks; `benches/logic/` the d_cosim wrapper |
| `model/` | the Python loop model |
| `signoff/` | the configuration, the locked limits (a copy), the bench entries, the open list |
| `doc/` | blocks, review table, design failures, plots |
