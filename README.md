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

Figures from the CI run on 0e3da4f (`bash .ci/run` on a clean clone beside a copy of the shared documents,
empty HOME; run folders `build/signoff/winklock/spec/BENCH/CORNER`), schematic unless marked model.
That run ended SIGNOFF FAIL (rc 2; the three fault runs passed): the osc bench stopped at ss 27 C on a search read at 0.89 vdd (the deck's test since narrowed to 0.25-0.75 vdd, after which that point met every osc row in a design run), the start bench's re-enable case at ss -40 C did not settle, drift_fixed missed at slow and fast, and held_code missed; each is now on the open list, so a run on the present tree is expected to end SIGNOFF OPEN, which no run has shown yet. "met" means met at every corner and temperature that the row names; the open list
(`signoff/pending`, printed by CI) says why a row is not.

| # | row | limit | value (worst over the run's points) | bench | kind | status |
|---|---|---|---|---|---|---|
| 1 | range_low, range_high | <= 7.62 / >= 8.0 GHz, every corner, -40/27/125 C | f_low 7.082-7.219, f_high 8.083-8.184 GHz at eight points (at least 83 MHz to spare); ss 27 C stopped there on a search read at 0.89 vdd, and reads 7.093 / 8.172 GHz on the deck of 8985b7c (design run) | `osc`, 9 points | schematic | met |
| 1 | band_overlap | >= 30 % | 46.10-57.50 % at eight points; ss 27 C 47.86 % (design run on the deck of 8985b7c) | `osc`, 9 points | schematic | met |
| - | class_c | <= 180 deg, every corner, -40/27/125 C | conduction_deg 136.8-175.0 deg at eight points; bands 0, 8 and 15 at their own codes (searched as the logic does) 134.1-173.9 deg, the other bands at band 8's code; ss 27 C 150.5 deg (design run on the deck of 8985b7c) | `osc`, 9 points | schematic | met |
| - | held_code (project) | 0 codes | held_code_err +3 at ff (-40/27/125 C), -3 at ss -40 C, +1 at tt -40 and 125 C, 0 at tt 27 and ss 125 C: the held table predates the 1 um tail mirror | `osc`, 9 points | schematic | open |
| 2 | start_up | t90 <= 40 ns, every corner, -40/27/125 C | 4.98-10.74 ns at eight points from the bias's enable; at ss -40 C the re-enable case had not settled (power-up 13.74 ns) (fst 1.16-2.06 us, every filtered line within 4.2 mV of its level when it falls); the tail line's step at enable 0.79-2.66 mV; vg within 16.5 mV of the run level 5 ns after the hand-over | `start`, 9 points | schematic | open |
| 3 | bandwidth_min / _max | 3 to 6 MHz after trim | typ 3.971-4.524, slow 3.960-4.487, fast 3.995-4.550 MHz | `model` typ/slow/fast | model | met |
| 3 | peaking | <= 1.5 dB | typ 0.234, slow 0.159, fast 0.340 dB | `model` | model | met |
| 4 | jitter (estimate) | <= 1.5 ps rms | typ 0.455, slow 0.659, fast 0.278 ps | `model` | model: every term from .noise and the ISFs, the PFD's own edges simulated (pfd_noise.sp) | met |
| - | oscillator phase noise (estimate, printed) | FoM >= 185 dBc/Hz (budget) | L(1 MHz) -104.04 / -106.81 / -106.05 dBc/Hz, FoM 176.39 / 178.74 / 179.50, Leeson F 17.6 / 3.13 / 17.9 (typ / slow / fast) | `model` | model | budget missed (open list) |
| 5 | static_phase | <= 15 ps, 20 mismatch samples at typ | worst sample 3.81 ps (design run of the pfd bench at typ on 0e3da4f); nominal typ 0.149, slow 0.053, fast 0.066 ps | `pfd`, on the IP's divided path | schematic | met |
| 6 | ref_spur | <= -40 dBc | typ -63.38, slow -59.36, fast -65.25 dBc (Kvp 292.7 / 303.7 / 285.3 MHz/V from its own deck) | `pfd` | schematic | met |
| 7 | wake | <= 1000 ns | typ 572.0, slow 520.0, fast 508.1 ns | `model` | model (the logic under cocotb) | met |
| 8 | power | <= 40 mW at typ | 8.650 mW (analog core on transistors, logic not included); slow 7.818, fast 9.037 | `loop`, run C | schematic | met |
| - | cold_lock (stretch) | <= 5 us | typ 10.96, slow 10.52, fast 10.03 us, from reset with the logic's 3.0 us wait for the bias's fast start | `model` | model (the logic under cocotb) | stretch, missed |
| - | lock_typ, lock | <= 5 ps | typ 2.406, slow 3.023, fast 1.075 ps (run S) | `loop`, run S | schematic + behavioural osc/divider | met |
| - | divide_count | 0 cycles | 0 at typ, slow, fast | `loop`, run C | schematic | met |
| - | correction_sign | 1 | 1 at typ, slow, fast | `loop`, run C | schematic | met |
| - | agreement | <= 20 % | typ 3.66, slow 9.69, fast 3.97 % | `loop`, run C and the model from its measured state | schematic and model | met |
| - | divider_reach | >= 8.4 GHz, every corner, -40/27/125 C | 9.476 GHz worst (slow 125 C); 9.476-11.23 GHz | `div`, 9 points | schematic | met |
| - | div_edge_match (project) | <= 2 ps, every corner, -40/27/125 C | 0.13-0.50 ps | `edge`, 9 points | schematic | met |
| - | drift_lock (project) | 0 lock drops | 0 at typ, slow, fast | `model` | model (the logic under cocotb) | met |
| - | drift_fixed (project) | <= 0.3 band steps p-p | typ 0.255, slow 0.401, fast 0.350 (band 8, fine 0/512/1023, -40 to 125 C, the -40 C and the 125 C calibration's code each held across the range, the worse); supply pushing at fixed codes +155.3 / +124.7 / +128.5 MHz/V with vtc referenced to vdd | `model` | model (f from the drift decks, schematic) | open |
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

CI time: the CI log prints the sign-off's CPU minutes (user and system of every bench and fault run, summed) and the wall minutes of each bench run (`make bench-times`). `make signoff` runs half the cores' bench runs at once (at least two). The CI run on 0e3da4f ran its spec benches 7247 s of bench wall summed on 8 cores and signoff 575.1 CPU-minutes in 131.9 minutes wall (make test longer still), past the 120-minute limit and far over the 150 CPU-minute aim: the osc bench's searches at bands 0 and 15 (306.4-345.7 ns a point), the start bench's 166 ns and cold transient, the loop bench's 39-40 minutes a corner (open list, case_ci_time). No 2-core run is recorded.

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
