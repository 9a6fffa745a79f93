# wink-lock

wink-lock is an 8.0 GHz hybrid PLL IP: the transmit clock of a 16 Gb/s serial-link PHY on IHP SG13G2
1.2 V CMOS. A 250 MHz reference and N = 32 give 8.0 GHz; references from 238.125 to 250 MHz give 7.62
to 8.0 GHz. Its class-C LC oscillator starts through a switched gate-bias regulator, and its standby
keeps the loop's codes so the clock can stop through link idle and come back within 1 us.

The loop is hand-written SPICE on sg13_lv MOS, cap_cmim and rppd, with kit standard cells where the
logic meets the analog; the loop logic is synthesisable SystemVerilog co-simulated in ngspice through
XSPICE d_cosim (Icarus). A Python model fitted to the blocks' benches at each corner runs the same
logic under cocotb.

Every analog block exists as hand-written transistors (the oscillator an NMOS cross-coupled class-C
core: a 224u pair whose width against the tail current holds its gates above threshold for under
half the cycle, a filtered PTAT tail trimmed by `tail_trim[3:0]`, a run level that the regulator
`osc_reg` takes from a PTAT-referenced diode after a start level above threshold, a temperature
varactor on the bias's `vtc`, and a swing detector `osc_pk`; the divided edge reaches the detectors
through `div_out`, ref_in's own stages); the logic is complete (sequencer, amplitude calibration at
band 8 and again at the chosen band, band search, lock and loss of lock, the hop in lock, reference
loss, standby and wake, APB registers). Nothing is drawn yet; every figure below is schematic or
model.

## Block diagram

```
 ref 238-250 MHz --> ref_in --+------------------> pfd --up/dn--> cp --vp--> osc.prop varactor (ptrim)
 (50 ohm, 50 ps edges)        |                     ^                 R||C to vref
                              +--> bbpd --bb[1:0]--> pll_ctrl (SystemVerilog, clk_dig = ref/2)
                              |     ^                 | fine[9:0] --> osc.fine DAC
                              |     |                 | band[3:0] --> osc.bank (4-bit cmim)
                              +-clk_dig (ref/2)-------+ ptrim, tail_trim, hold, cp_en, osc_en, div_rst_n
                                    |                 | <-- swing_hi, swing_ok (osc_pk on tp/tn)
       fdiv 250 MHz <---------------+-- div_out <-- div_tspc x4 <-- div_buf <-- div_cml <-- osc (8 GHz) --> clk_out
                                                                                             ^
                                                             osc_reg (switched gate bias) -- coil (pi model, outside)
```

Proportional path: tri-state PFD and a current-steering pump into R || C to vref, tuning the
proportional varactor. Integral path: a symmetric bang-bang arbiter on the same edges, two decisions
per 125 MHz cycle, an accumulator with reversal-geared gain and a first-order sigma-delta with LFSR
dither, clamped, driving a 10-bit R-2R fine DAC onto the fine varactor. Ports, signs and sizing
targets of every block: [wink-lock blocks](doc/blocks.md).

## Results

Figures from the CI run on be88bc8 (the CI run on 438ecab, after a mend that changes no figure,
read every figure the same; `bash .ci/run` on a clean clone, empty HOME; run folders
`build/signoff/winklock/spec/BENCH/CORNER`; SIGNOFF OPEN, every miss on the open list), schematic
unless marked model. "met" means met at every corner and temperature that the row names; the open
list (`signoff/pending`, printed by CI) says why a row is not.

| # | row | limit | value (worst over the run's points) | bench | kind | status |
|---|---|---|---|---|---|---|
| 1 | range_low, range_high | <= 7.62 / >= 8.0 GHz, every corner, -40/27/125 C | f_low 7.012-7.565, f_high 8.118-8.657 GHz; every window settled | `osc`, 9 points | schematic | met |
| 1 | band_overlap | >= 30 % | 40.95-49.73 % | `osc`, 9 points | schematic | met |
| - | class_c | <= 180 deg, every corner, -40/27/125 C | conduction_deg 202.9-281.8 deg (typ 27 C 224.9; slow 125 C 281.8): class AB | `osc`, 9 points | schematic | open |
| 2 | start_up | t90 <= 40 ns, every corner, -40/27/125 C | 4.24-7.66 ns | `start`, 9 points | schematic | met |
| 3 | bandwidth_min / _max | 3 to 6 MHz after trim | typ 3.930-4.466, fast 3.932-4.411, slow 3.980-4.484 MHz | `model` typ/fast/slow | model | met |
| 3 | peaking | <= 1.5 dB | typ 0.254, fast 0.232, slow 0.160 dB | `model` | model | met |
| 4 | jitter (estimate) | <= 1.5 ps rms | typ 0.287, fast 0.511, slow 0.455 ps | `model` | model: every term from .noise and the ISFs (the divider's latches from charge kicks on the running chain) but the PFD's kit flops (100 fs budget) | met |
| 5 | static_phase | <= 15 ps, 20 mismatch samples at typ | worst sample 3.81 ps; nominal typ 0.149, fast 0.027, slow 0.103 ps | `pfd`, on the IP's divided path (last div_tspc stage and div_out) | schematic | met |
| 6 | ref_spur | <= -40 dBc | typ -65.9, fast -67.9, slow -60.7 dBc (Kvp 218 / 200 / 262 MHz/V from its own deck) | `pfd` | schematic | met |
| 7 | wake | <= 1000 ns | typ 516, fast 512, slow 536 ns (8 cases a corner) | `model` | model (the logic under cocotb) | met |
| 8 | power | <= 40 mW at typ | 9.30 mW (analog core on transistors, logic not included); fast 10.25, slow 7.98 | `loop`, run C | schematic | met |
| - | cold_lock (stretch) | <= 5 us | typ 7.07, fast 6.66, slow 7.81 us (four cold-start cases around each corner's fit; the figure moves by up to 0.8 us with fits that differ in their last digits) | `model` | model (the logic under cocotb) | stretch, missed |
| - | lock_typ, lock | <= 5 ps | typ 4.18, fast 2.73, slow 3.96 ps (run S, last 32 of 128 closed cycles) | `loop`, run S (phase accumulator to the third divider stage; the fourth div_tspc, div_out, ref_in, pfd, cp, bbpd, bias on transistors) | schematic + behavioural osc/divider | met |
| - | divide_count | 0 cycles | 0 at typ, fast, slow (320.13 / 320.14 / 320.13 cycles over run C's last ten reference cycles, the oscillator's phase read at both edges) | `loop`, run C | schematic | met |
| - | correction_sign | 1 | 1 at typ, fast, slow | `loop`, run C | schematic | met |
| - | agreement | <= 20 % | typ 5.55, fast 2.10, slow 11.68 % | `loop`, run C and the model from its measured state | schematic and model | met |
| - | divider_reach | >= 8.4 GHz, every corner, -40/27/125 C | 9.476 GHz worst (slow 125 C) | `div`, 9 points | schematic | met |
| - | div_edge_match (project) | <= 2 ps, every corner, -40/27/125 C | 0.13-0.50 ps | `edge`, 9 points | schematic | met |
| - | drift_lock (project) | 0 lock drops | 0 at typ, fast, slow; worst phase error while hopping 25.0 / 43.6 / 96.9 ps, 5-6 hops (ramp 5 C/us, -40 to 125 C and back, from either end) | `model` | model (the logic under cocotb; the hop alone carries it) | met |
| - | logic_bench, no_band_flag, reset_known | 0 / 1 / 0 | failures 0 of 26 cases, no_band_flagged 1, unknown_outputs 0 | `rtl` (no corners) | logic in Icarus around the model's typical fit | met |
| - | route_clean, slack_slow, slack_fast | - | not built | - | - | open: the logic's flow is not built yet |

The loop bench's transistor runs start in the run state (enable from the operating point, a
0.4 pC kick into the tank, as the fit's oscillator decks do). Open runs of the oscillator side give
the fine curve near the code, and run C's own window reads the preset error (typ -0.091, fast
+1.119, slow -0.792 MHz); the middle open run (or one at run C's code) goes on 40 ns past the window
and gives the open-loop course that sign_ok and the model carry, held at its last value beyond. The
model starts from run C's measured state, including the closing edge (its e, with the pump still
off) and the arbiter's pair that the logic samples there, and carries the detectors' charge against
phase error measured on the IP's divided path (benches/fit/det_q.sp, the pump settled over 24
edges). Random jitter is an estimate from simulated sensitivities and device noise (the model's
noise terms, `rj` by source in the model bench's log), never the jitter of a noiseless run. The
blocks' shortest benches at the corner crossings (slow and cold, fast and hot at 1.14 V, passives
against transistors) are in [Corner crossings](doc/crossings.md); they were run on an earlier tree,
before div_out.

Plots (generated by `make plots`, model/plots.py; model and schematic as each says): [tuning curves](doc/tuning_curves.png), [loop after closing](doc/loop_lock.png), [wake](doc/wake_transient.png), [phase noise by source](doc/phase_noise.png).

CI time: the CI log prints the sign-off's CPU minutes (user and system of every bench and fault
run, summed) and the wall minutes of each bench run (`make bench-times`). `make signoff` runs half
the cores' bench runs at once (at least two): the loop bench runs up to three ngspice processes and
the model bench two, so one bench run a core had held twice as many processes as cores, and each
run's CPU time had come out 1.6-1.8 times a quiet machine's. In the CI run on 438ecab signoff took
166.7 CPU-minutes in 34.5 minutes wall on 8 cores (four bench runs at once; faults 3 minutes),
within the 180 CPU-minute aim; the CI run on be88bc8, the same benches, took 187.6 in 38.9, so the
sum moves by some 10 % with the machine (318.3 in 48.5 in the CI run on 2c699ac). A 2-core machine
would need about 85-100 minutes. The loop bench is about half of it (about 27-30 CPU-minutes a
corner: run C 8.3-9.6, run S 8.0-9.8, the open runs 8, its fit about 5), the osc bench 37-44
(4.1-4.9 a point at nine points), the model bench about 16 (5.5 a corner, and 5.5 more for its
fault), the start bench 13-14, the pfd bench 4.

## Tools the project needs

- `signoff` (installed on the machine): the project's sign-off. Only a last line of
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the open list.
- ngspice 45 with XSPICE and d_cosim (ivlng), Icarus Verilog 13, Verilator (the logic's lint), Yosys with read_slang, the IHP
  SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt` (numpy, matplotlib,
  cocotb). `.ci/run` installs the Python packages and checks the rest.

## The two commands

    make lock     # the main job: the loop on transistors at the typical corner, printing its lock
    make test     # the tests: the logic's tests, then signoff on every configuration in signoff/

`bash .ci/run` is what CI runs: it installs what the project uses and runs `make test`. Other
targets: `make loop-full` (the whole settling run on transistors at typical, about an hour),
`make rtl-test`, `make plots`, `make crossings` (the corner crossings).

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | one leaf block a file (`osc`, `osc_reg`, `osc_pk`, `div_cml`, `div_buf`, `div_tspc`, `div_out`, `ref_in`, `pfd`, `cp`, `bbpd`, `bias`); `cells/top/` the levels above |
| `models/` | the coil's pi model |
| `rtl/` | `pll_ctrl.sv`, the logic (register map: [doc/registers.md](doc/registers.md)) |
| `tb/` | the logic's reset and directed tests (Icarus) and the rtl bench's cocotb cases |
| `benches/` | ngspice decks and the bench scripts; `benches/fit/` the model's block decks; `benches/logic/` the d_cosim wrapper |
| `model/` | the Python loop model |
| `signoff/` | the configuration, the locked limits (a copy), the bench entries, the open list |
| `doc/` | blocks, register map, review table, design failures, plots |
| `tests/` | `cases/` the rtl bench's generated model table (with its generator), `faults/` the planted test bugs (the logic's lint has its own, applied by tb/run.sh) |
