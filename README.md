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
model. The bias's fast-start signal `fst` shorts every filtered line (the tail's gate line, the run
level on `vr`, `vtc`) for its first 1.2-2.1 us, and the logic raises its first `osc_en` 3.0 us after
reset; `vtc` is vdd less a drop that falls as T rises.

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

Figures from the CI run on 6774fcc (`bash .ci/run` on a clean clone beside a copy of the shared
documents, empty HOME, on all eight of the machine's cores; run folders
`build/signoff/winklock/spec/BENCH/CORNER`), schematic unless marked model. That run ended SIGNOFF
OPEN (rc 0; 29 of 36 spec items met, three of the four fault runs caught): what failed is
drift_fixed at typ and fast, the three trim bandwidth rows (no ptrim table holds 3-6 MHz over the
crossings), the three rows of the logic's flow, which is not built, and the trim-table fault, whose
row misses without it, all on the open list. "met" means met at every corner and temperature that the row names; the open list
(`signoff/pending`, printed by CI) says why a row is not.

| # | row | limit | value (worst over the run's points) | bench | kind | status |
|---|---|---|---|---|---|---|
| 1 | range_low, range_high | <= 7.62 / >= 8.0 GHz, every corner, -40/27/125 C | f_low 7.082-7.219, f_high 8.083-8.184 GHz at nine points (at least 83 MHz to spare) | `osc`, 9 points | schematic | met |
| 1 | band_overlap | >= 30 % | 46.10-57.50 % | `osc`, 9 points | schematic | met |
| - | class_c | <= 180 deg, every corner, -40/27/125 C | conduction_deg 136.8-175.0 deg; bands 0, 8 and 15 at their own codes (searched as the logic does) 134.1-173.9 deg, the other bands at band 8's code | `osc`, 9 points | schematic | met |
| - | held_code (project) | 0 codes | 0 at every point: the held table (tt 8 / 7 / 7, ss 9 / 9 / 8, ff 6 at -40 / 27 / 125 C) is the calibration's band 8 code | `osc`, 9 points | schematic | met |
| 2 | start_up | t90 <= 40 ns, every corner, -40/27/125 C | 4.71-14.23 ns from the bias's enable (worst ss -40 C, the re-enable after 32 ns of standby) (fst 1.16-2.06 us, every filtered line within 4.2 mV of its level when it falls); the tail line's step at enable 0.79-2.75 mV, its move over the calibration's reads at most 0.14 mV; vg within 16.0 mV of the run level 5 ns after the hand-over | `start`, 9 points | schematic | met |
| 3 | bandwidth_min / _max | 3 to 6 MHz after trim | typ 4.208-4.901, slow 3.999-4.679, fast 4.158-4.837 MHz at the logic's reset ptrim table | `model` typ/slow/fast | model | met |
| 3 | peaking | <= 1.5 dB | typ 0.218, slow 0.183, fast 0.305 dB | `model` | model | met |
| 3 | trim_bandwidth_min / _max, trim_peaking, trim_kvp_gap (project) | 3 to 6 MHz, <= 1.5 dB, +-5 %, at tt, ss and ff with 1.14 / 1.26 V and -40 / 125 C | 2.894 MHz (ff, 1.26 V, 125 C, band 12) to 6.241 MHz (ss, 1.26 V, -40 C, band 11), peaking <= 1.069 dB, at the logic's reset table (ptrim 4 / 3 / 2 in bands 0-3 / 4-11 / 12-15); bw_min with the integral path off, bw_max and peaking with it at 0.2 ps of arbiter-input jitter; the fit's Kvp -1.60 to -0.73 % from the circuit's small-signal Kvp (check deck, IP's state, where the rows lie highest and lowest) | `trim`, 12 points | model (osc_f.sp and the pump's decks); the gap schematic | bandwidth open (open list); peaking, gap met |
| 4 | jitter (estimate) | <= 1.5 ps rms | typ 0.451, slow 0.664, fast 0.320 ps | `model` | model: every term from .noise and the ISFs, the PFD's own edges simulated (pfd_noise.sp) | met |
| - | oscillator phase noise (estimate, printed) | FoM >= 185 dBc/Hz (budget) | L(1 MHz) -104.0 / -106.8 / -103.3 dBc/Hz, FoM 176.39 / 178.74 / 175.73, Leeson F 17.6 / 3.13 / 55.6 (typ / slow / fast; fast's tail now at code 6) | `model` | model | budget missed (open list) |
| 5 | static_phase | <= 15 ps, 20 mismatch samples at typ | worst sample 3.806 ps (sample 6); nominal typ 0.149, slow 0.053, fast 0.066 ps | `pfd`, on the IP's divided path | schematic | met |
| 6 | ref_spur | <= -40 dBc | typ -62.73, slow -58.79, fast -65.08 dBc (Kvp 315.5 / 324.0 / 290.8 MHz/V from its own deck, band 8 at the table's ptrim 3) | `pfd` | schematic | met |
| 7 | wake | <= 1000 ns | typ 536.0, slow 520.7, fast 488.0 ns | `model` | model (the logic under cocotb) | met |
| 8 | power | <= 40 mW at typ | 8.652 mW (analog core on transistors, logic not included); slow 7.825, fast 9.971 | `loop`, run C | schematic | met |
| - | cold_lock (stretch) | <= 5 us | typ 11.58, slow 10.88, fast 9.37 us, from reset with the logic's 3.0 us wait for the bias's fast start | `model` | model (the logic under cocotb) | stretch, missed |
| - | lock_typ, lock | <= 5 ps | typ 2.168, slow 3.634, fast 1.578 ps (run S) | `loop`, run S | schematic + behavioural osc/divider | met |
| - | divide_count | 0 cycles | 0 at typ, slow, fast | `loop`, run C | schematic | met |
| - | correction_sign | 1 | 1 at typ, slow, fast | `loop`, run C | schematic | met |
| - | agreement | <= 20 % | typ 3.93, slow 7.50, fast 4.50 % | `loop`, run C and the model from its measured state | schematic and model | met |
| - | divider_reach | >= 8.4 GHz, every corner, -40/27/125 C | 9.476 GHz worst (slow 125 C); 9.476-11.23 GHz | `div`, 9 points | schematic | met |
| - | div_edge_match (project) | <= 2 ps, every corner, -40/27/125 C | 0.13-0.50 ps | `edge`, 9 points | schematic | met |
| - | drift_lock (project) | 0 lock drops | 0 at typ, slow, fast | `model` | model (the logic under cocotb) | met |
| - | drift_fixed (project) | <= 0.3 band steps p-p | typ 0.359, slow 0.171, fast 0.589 (band 8, fine 0/512/1023, -40 to 125 C, the -40 C and the 125 C calibration's code each held across the range, the worse); supply pushing at fixed codes +155.3 / +124.7 / +147.4 MHz/V with vtc referenced to vdd | `model` | model (f from the drift decks, schematic) | open |
| - | logic_bench, no_band_flag, reset_known | 0 / 1 / 0 | failures 0, no_band_flagged 1, unknown_outputs 0 | `rtl` (no corners) | logic in Icarus around the model's typical fit of an earlier core (open list, case_rtl_fit), at the logic's reset ptrim table | met |
| - | route_clean, slack_slow, slack_fast | - | not built | - | - | open: the logic's flow is not built yet |

The loop bench's transistor runs start in the run state (enable from the operating point, a
0.4 pC kick into the tank, as the fit's oscillator decks do). Open runs of the oscillator side give
the fine curve near the code, and run C's own window reads the preset error (typ +0.015, slow
-0.008, fast +0.075 MHz; CI run on 6774fcc); run D, the same open deck at the code where the two outer
windows' secant meets N fref, is the curve's third point and goes on 26 ns past the pause,
giving the open-loop course that sign_ok and the model carry, held at its last value beyond. The
logic in the loop deck reads the IP's own swing_hi, swing_ok (osc_pk) and fdiv (div_out) through
d_cosim's inputs; the bench checks what it saw (its fdiv counter against the deck's divided
edges, swing_ok high, ref_lost and lol low; loop bench, schematic, CI run on 6774fcc; swing_hi
reads high there, since the deck holds band 8's code at band 15, open list). The
model starts from run C's measured state, including the closing edge (its e, with the pump still
off) and the arbiter's pair that the logic samples there, and carries the detectors' charge against
phase error measured on the IP's divided path (benches/fit/det_q.sp, the pump settled over 24
edges). Random jitter is an estimate from simulated sensitivities and device noise (the model's
noise terms, `rj` by source in the model bench's log), never the jitter of a noiseless run. The
blocks' shortest benches at the corner crossings (slow and cold, fast and hot at 1.14 V, passives
against transistors) are in [Corner crossings](doc/crossings.md); they were run on an earlier tree,
before div_out.

Plots (generated by `make plots`, model/plots.py; model and schematic as each says): [tuning curves](doc/tuning_curves.png), [loop after closing](doc/loop_lock.png), [wake](doc/wake_transient.png), [phase noise by source](doc/phase_noise.png).

CI time: the CI log prints the sign-off's CPU minutes (user and system of every bench and fault run, summed) and the wall minutes of each bench run (`make bench-times`). `make signoff` runs one bench run a core (at least two). The CI run on 6774fcc on all eight cores: signoff 587.3 CPU-minutes in 90.0 minutes wall, make test 90 minutes, SIGNOFF OPEN; bench runs' wall minutes summed (runs side by side): trim 207.9 (twelve points, 14.5-21.2 each: an IP-state fit deck and a check deck), loop 109.6 (three corners), osc 107.1 (nine points), start 53.5, model 50.4, pfd 20.1, div, edge and rtl 5.8, the four fault runs 14.3 minutes wall. No 2-core run was made on this tree; the last, on 2b20eef (`taskset -c 0,1 bash .ci/run` on a clean clone, beside a six-core run and design runs), took signoff 327.9 CPU-minutes in 168.5 minutes wall, .ci/run 168.6 minutes, past the 120-minute limit as well as the 100-minute aim: on two cores the loop bench's three ngspice processes beside another bench run ran 7 ns of transistor loop a CPU-minute against 9-10 on six cores. Both are over the 150 CPU-minute aim (open list, case_ci_time).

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
