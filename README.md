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

All figures below, but where a row says otherwise, are from one CI run of `signoff run signoff/winklock.toml` on this commit
(`bash .ci/run` on a clean clone, 2026-12-20; each figure's run folder is
`build/signoff/winklock/spec/BENCH/CORNER`), schematic unless marked model. "met" means met at
every corner and temperature that the row names; the open list says why a row is not.

| # | row | limit | value (worst run) | run | kind | status |
|---|---|---|---|---|---|---|
| 1 | range_low, range_high | <= 7.62 / >= 8.0 GHz, every corner, -40/27/125 C | 7.048-7.568 / 8.140-8.613 GHz where settled | `osc`, 9 points | schematic | open: the osc bench does not settle in one window at typ 27 C and fast 125 C, and at slow 125 C the core dies in bands 0-7 at the run level |
| 1 | band_overlap | >= 30 % | 40.9-51.9 % where settled | `osc`, 9 points | schematic | open, as above |
| 2 | start_up | t90 <= 40 ns, every corner, -40/27/125 C | 4.5-32.0 ns at 7 points; no start at typ and slow 125 C | `start`, 9 points | schematic | open: the core cannot hold its swing at 125 C at the run level |
| 3 | bandwidth_min / _max | 3 to 6 MHz after trim | typ 3.98-4.30, fast 3.86-4.42 MHz | `model` typ, fast | model | open: no figure at slow (the fit's oscillator dies at ss 125 C) |
| 3 | peaking | <= 1.5 dB | typ 0.42, fast 0.37 dB | `model` typ, fast | model | open, as above |
| 4 | jitter (estimate) | <= 1.5 ps rms | typ 0.252, fast 0.187 ps | `model` typ, fast | model, estimate from .noise and tank loss (some terms budget) | open, as above |
| 5 | static_phase | <= 15 ps, 20 mismatch samples | 4.33 ps worst of 20 samples at typ (nominal typ 0.24, fast 0.34 ps); slow 0.21 ps in the re-run of the fixed bench (`signoff sim ... pfd --corner slow --samples 0`) | `pfd` typ samples 1-20 and corners | schematic | met at typ and fast in the CI run; at slow the CI run's pfd bench voided itself (its Kvp deck's oscillator did not run); the fixed bench gives 0.21 ps there |
| 6 | ref_spur | <= -40 dBc | typ -63.6, fast -59.2 dBc; slow: no Kvp | `pfd` typ, fast, slow | schematic | open: no figure at slow |
| 7 | wake | <= 1000 ns | typ 800, fast 815 ns | `model` typ, fast | model (loop logic under cocotb) | open: no figure at slow |
| 8 | power | <= 40 mW at typ | 8.0 mW (analog core on transistors, logic not included) | `loop` typ, run C | schematic | met |
| - | lock_typ | <= 5 ps, typ | 1.5 ps | `loop` typ, run S (two-run form) | schematic + fitted behavioural osc/divider | met (run S re-run on the CI run's typical fit with the settling run's own exact preset: 1.5 ps; the CI run's run S started from run C's 18 MHz preset miss and read 103.9 ps, which led to that fix) |
| - | divide_count | 0 cycles | typ 1 (321 counted), fast 0 | `loop`, run C | schematic | open: run C closed 18 MHz off at typ (the preset correction overshot), so it is not in lock |
| - | correction_sign | 1 | typ 1, fast 0 | `loop`, run C | schematic | open: fast 0 (closed 6.8 MHz off); no run at slow |
| - | agreement | <= 20 % | typ 79 %, fast 296 % | `loop`, run C and the model | schematic and model | open: the transistors closed off frequency (preset overshoot) |
| - | divider_reach | >= 8.4 GHz, every corner, -40/27/125 C | 9.48 GHz worst (slow 125 C); 11.1-11.2 GHz at typ and fast (end of the sweep) | `div`, 9 points | schematic | met |
| - | logic_bench, no_band_flag, reset_known | - | not built | - | - | open: not built yet (sequencer, band search, lock, registers) |
| - | route_clean, slack_slow, slack_fast | - | not built | - | - | open: the logic's flow |

Plots (generated by `make plots`, model/plots.py, from the same CI run's run folders; the loop plot's run S is the re-run named above): [tuning curves](doc/tuning_curves.png) (model table fitted to the typical oscillator deck), [loop after closing](doc/loop_lock.png) (run C on transistors, the model from its measured state, run S), [wake](doc/wake_transient.png) (model, 500 ppm), [phase noise by source](doc/phase_noise.png) (model estimate).

CI time: 76 minutes for the whole sign-off on 8 cores; the loop bench is the long pole (49-50 minutes at typ and fast: fit 9, run A 10, run C 23-24, run S 6), past the 30-minute aim (design review DR-12).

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
| `cells/` | one leaf block a file (`osc`, `osc_reg`, `div_cml`, `div_buf`, `div_tspc`, `ref_in`, `pfd`, `cp`, `bbpd`, `bias`); `cells/top/` the levels above |
| `models/` | the coil's pi model |
| `rtl/` | `pll_ctrl.sv`, the loop logic |
| `tb/` | the logic's reset and directed tests (Icarus) |
| `benches/` | ngspice decks and the bench scripts; `benches/fit/` the model's block decks; `benches/logic/` the d_cosim wrapper |
| `model/` | the Python loop model |
| `signoff/` | the configuration, the locked limits (a copy), the bench entries, the open list |
| `doc/` | blocks, review table, design failures, plots |
