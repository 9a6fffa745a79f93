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

Figures from the CI run on 529c460 (`bash .ci/run` on a clean clone, empty HOME; run folders
`build/signoff/winklock/spec/BENCH/CORNER`), schematic unless marked model. That run ended SIGNOFF
FAIL on one row, drift_fixed, a project row new with the class-C core and missed at every corner;
the open list now holds it, and nothing else in the product changed after the run. The CI run on
db91d14 (the open list and docs changed, nothing else) read every row's figure the same and ended
SIGNOFF OPEN, rc 0: signoff 224.2 CPU-minutes in 47.0 minutes wall, make test 47 minutes. "met" means met
at every corner and temperature that the row names; the open list (`signoff/pending`, printed by
CI) says why a row is not.

| # | row | limit | value (worst over the run's points) | bench | kind | status |
|---|---|---|---|---|---|---|
| 1 | range_low, range_high | <= 7.62 / >= 8.0 GHz, every corner, -40/27/125 C | f_low 7.088-7.213, f_high 8.081-8.197 GHz (at least 81 MHz to spare); every window settled | `osc`, 9 points | schematic | met |
| 1 | band_overlap | >= 30 % | 45.86-57.71 % | `osc`, 9 points | schematic | met |
| - | class_c | <= 180 deg, every corner, -40/27/125 C | conduction_deg 137.5-175.5 deg (typ 27 C 147.6; slow 125 C 175.5), every band at the code calibrated at band 8 (codes 3-12): the osc bench of that run searched tail_trim at band 8 alone. The osc bench now searches it as the logic does at band 8 and again at bands 0 and 15 and judges those bands at their own codes (the rest at band 8's); design runs on d35435f: slow -40 C 139.7 deg (own codes 14 / 12 / 9 at bands 0 / 8 / 15: 139.3 / 136.8 / 134.8 deg), slow 125 C 174.6 deg (codes 12 / 8 / 7: 173.8 / 169.0 / 164.0 deg), typ 27 C 147.2 deg (codes 8 / 7 / 5) on its tree before a loop-point settle; the other six points not yet run on it (open list, case_recal_per_band) | `osc`, 9 points | schematic | met |
| 2 | start_up | t90 <= 40 ns, every corner, -40/27/125 C | 5.64-15.04 ns; step 8.4-14.7 ns at a start level 121-717 mV above the pair's vth; vg within 17.2 mV of the run level 5 ns after the hand-over | `start`, 9 points | schematic | met |
| 3 | bandwidth_min / _max | 3 to 6 MHz after trim | typ 3.913-4.559, slow 3.972-4.522, fast 3.996-4.559 MHz | `model` typ/slow/fast | model | met |
| 3 | peaking | <= 1.5 dB | typ 0.244, slow 0.206, fast 0.357 dB | `model` | model | met |
| 4 | jitter (estimate) | <= 1.5 ps rms | typ 0.407, slow 0.552, fast 0.297 ps | `model` | model: every term from .noise and the ISFs, with the tail, regulator and vtc terms | met |
| - | oscillator phase noise (estimate, printed) | FoM >= 185 dBc/Hz (budget) | L(1 MHz) -104.2 / -105.9 / -106.4 dBc/Hz, FoM 177.2 / 178.3 / 180.5, Leeson F 12.2 / 3.1 / 12.1 (typ / slow / fast) | `model` | model | budget missed (open list) |
| 5 | static_phase | <= 15 ps, 20 mismatch samples at typ | worst sample 3.81 ps; nominal typ 0.149, slow 0.053, fast 0.028 ps | `pfd`, on the IP's divided path | schematic | met |
| 6 | ref_spur | <= -40 dBc | typ -62.96, slow -59.02, fast -65.28 dBc (Kvp 307 / 313 / 286 MHz/V from its own deck) | `pfd` | schematic | met |
| 7 | wake | <= 1000 ns | typ 642.5, slow 550.1, fast 571.1 ns | `model` | model (the logic under cocotb) | met |
| 8 | power | <= 40 mW at typ | 7.75 mW (analog core on transistors, logic not included); slow 7.08, fast 8.54 | `loop`, run C | schematic | met |
| - | cold_lock (stretch) | <= 5 us | typ 7.34, slow 6.07, fast 10.58 us | `model` | model (the logic under cocotb) | stretch, missed |
| - | lock_typ, lock | <= 5 ps | typ 0.964, slow 3.103, fast 0.374 ps (run S) | `loop`, run S | schematic + behavioural osc/divider | met |
| - | divide_count | 0 cycles | 0 at typ, slow, fast | `loop`, run C | schematic | met |
| - | correction_sign | 1 | 1 at typ, slow, fast | `loop`, run C | schematic | met |
| - | agreement | <= 20 % | typ 7.98, slow 7.20, fast 5.16 % | `loop`, run C and the model from its measured state | schematic and model | met |
| - | divider_reach | >= 8.4 GHz, every corner, -40/27/125 C | 9.476 GHz worst (slow 125 C) | `div`, 9 points | schematic | met |
| - | div_edge_match (project) | <= 2 ps, every corner, -40/27/125 C | 0.13-0.50 ps | `edge`, 9 points | schematic | met |
| - | drift_lock (project) | 0 lock drops | 0 at typ, slow, fast | `model` | model (the logic under cocotb) | met |
| - | drift_fixed (project) | <= 0.3 band steps p-p | typ 0.555, slow 0.445, fast 0.651 (band 8, fine 0/512/1023, -40 to 125 C, the -40 C and the 125 C calibration's code each held across the range, the worse; CI run on 0feb4fa); supply pushing at fixed codes -169.5 / -250.5 / +73.6 MHz/V | `model` | model (f from the drift decks, schematic) | open |
| - | logic_bench, no_band_flag, reset_known | 0 / 1 / 0 | failures 0, no_band_flagged 1, unknown_outputs 0 | `rtl` (no corners) | logic in Icarus around the model's typical fit | met |
| - | route_clean, slack_slow, slack_fast | - | not built | - | - | open: the logic's flow is not built yet |

The loop bench's transistor runs start in the run state (enable from the operating point, a
0.4 pC kick into the tank, as the fit's oscillator decks do). Open runs of the oscillator side give
the fine curve near the code, and run C's own window reads the preset error (typ -0.907, slow
-0.433, fast -0.250 MHz; CI run on 529c460; typ -0.009 MHz with the third window near the code,
loop bench design run on fc28604); run D, the same open deck at the code where the two outer
windows' secant meets N fref, is the curve's third point and goes on 26 ns past the pause,
giving the open-loop course that sign_ok and the model carry, held at its last value beyond. The
logic in the loop deck reads the IP's own swing_hi, swing_ok (osc_pk) and fdiv (div_out) through
d_cosim's inputs; the bench checks what it saw (its fdiv counter against the deck's divided
edges, swing_ok high, ref_lost and lol low; loop bench, schematic, design run on fce3f2d). The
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
the cores' bench runs at once (at least two). In the CI run on 529c460 signoff took 227.7
CPU-minutes in 47.6 minutes wall on 8 cores, over the 180 CPU-minute aim (open list, case_ci_time):
wall minutes summed over each bench's runs osc 69.9 (nine points of 268.5 ns), loop 53.8, start
18.5, model 11.7, pfd 4.7, div 2.2, edge 0.8. The CI run on 438ecab, on the class-AB core, took 166.7
in 34.5.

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
| `rtl/` | the logic, one module a file in `files.f`'s order (register map: [doc/registers.md](doc/registers.md)) |
| `tb/` | the logic's reset and directed tests (Icarus) and the rtl bench's cocotb cases |
| `benches/` | ngspice decks and the bench scripts; `benches/fit/` the model's block decks; `benches/logic/` the d_cosim wrapper |
| `model/` | the Python loop model |
| `signoff/` | the configuration, the locked limits (a copy), the bench entries, the open list |
| `doc/` | blocks, register map, review table, design failures, plots |
| `tests/` | `cases/` the rtl bench's generated model table (with its generator), `faults/` the planted test bugs (the logic's lint has its own, applied by tb/run.sh) |
