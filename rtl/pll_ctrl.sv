// wink-lock: integral path of the loop (architecture "Modes", "Loop budget"; design review DR-2,
// DR-3, DR-9). Runs on clk_dig = ref/2 (125 MHz) and takes the two bang-bang decisions of each
// cycle.
//
//   accumulator  acc = fine code (10 bits) . fraction (10 bits), clamped to [0, 1023.999]
//   step         acc += KI[gear] * (ones(bb) - zeros(bb))      (KI in 1/1024 of a fine LSB)
//   gears        0 -> 1 -> 2 -> 3 after REV_SHIFT arbiter reversals each; the last shift loads
//                the mean of the last two reversal points; RUN_GEAR_UP same-sign decisions gear
//                up one step again
//   fine         acc's integer part plus the carry of a first-order sigma-delta on the fraction,
//                its decision dithered by an LFSR, clamped at 1023
//
// Latency: bb sampled at a clk_dig rising edge reaches `fine` at that same edge (one register:
// the accumulator's next value feeds the sigma-delta combinationally).
//
// The rest of the logic (sequencer, band search, lock, APB) is not built yet; it will drive
// loop_en and the presets.

// Simulation only (Icarus, d_cosim): 1 ps precision resolves a 2.5 ps analog step.
`timescale 1ns / 1ps

module pll_ctrl #(
  // Integral step per decision, in 1/1024 of a fine LSB. Top gear 256: two decisions a 8 ns cycle
  // slew about 9 MHz/us at a 140-175 kHz LSB, so 500 ppm (4 MHz) at wake is taken up well inside
  // 1 us (the model's wake cases at typical: 612 ns worst; 64 took 1.27 us, 512 limit-cycled past
  // 5 ps). Then 16, 4, 1 as the architecture's gears.
  parameter int KI_G0 = 256, KI_G1 = 16, KI_G2 = 4, KI_G3 = 1,
  parameter int REV_SHIFT = 4,                                  // arbiter reversals before each gear shift
  parameter int RUN_GEAR_UP = 32                                // same-sign decisions that gear up again
) (
  input  logic        clk_dig,      // ref/2, 125 MHz
  input  logic        rst_n,        // asynchronous assert, synchronous release
  input  logic [1:0]  bb,           // bang-bang decisions of this clk_dig cycle; 1 = reference first: raise f
  input  logic        loop_en,      // 0: open loop: hold = 1, cp_en = 0, integral frozen; 1: closed, top gear
  input  logic        preset_load,  // loads band, ptrim and the accumulator from the preset inputs
  input  logic [3:0]  preset_band,
  input  logic [2:0]  preset_ptrim,
  input  logic [19:0] preset_acc,   // fine code (10 bits) . fraction (10 bits)
  output logic [9:0]  fine,         // to the oscillator's fine DAC (code up -> f up)
  output logic [3:0]  band,
  output logic [2:0]  ptrim,
  output logic        hold,         // vp tied to vref
  output logic        cp_en,
  output logic        fine_edge,    // a clamp at 0 or 1023 acted
  output logic [1:0]  gear
);

  // ---- constants ----------------------------------------------------------------------------
  localparam int          AW       = 20;                  // accumulator width: 10 . 10
  localparam logic [19:0] ACC_MAX  = 20'hFFFFF;           // 1023.999: the clamp, never a wrap
  localparam logic [19:0] ACC_MID  = 20'h80000;           // 512.0: reset value, fine mid-range
  localparam logic [3:0]  BAND_MID = 4'd8;                // reset band: middle of 16
  localparam logic [2:0]  PTRIM_MID = 3'd4;               // reset ptrim: nominal proportional gain
  localparam logic [15:0] LFSR_SEED = 16'hACE1;           // fixed seed: runs repeat exactly
  // Run counter wide enough for RUN_GEAR_UP (+2 headroom, saturating).
  localparam int          RW = $clog2(RUN_GEAR_UP + 3);
  localparam int          VW = $clog2(REV_SHIFT + 3);

  // ---- state --------------------------------------------------------------------------------
  logic [AW-1:0]  acc;              // integral: fine . fraction
  logic           last_dec;         // last decision seen, for reversals and runs
  logic           last_valid;       // last_dec holds a decision of the closed loop
  logic [RW-1:0]  run;              // same-sign decisions in a row (saturating)
  logic [VW-1:0]  revs;             // reversals in the present gear
  logic [AW-1:0]  rev_pt, rev_pt_prev;  // accumulator at the last two reversals
  logic signed [11:0] sd_err;       // sigma-delta error, -64 .. 1087 (dither kept out of it)
  logic [15:0]    lfsr;

  // ---- decisions of this cycle --------------------------------------------------------------
  // bb[0] is the earlier decision (first reference edge of the cycle), bb[1] the later.
  logic        rev0, rev1;
  logic [1:0]  nrev;

  always_comb begin
    rev0 = last_valid && (bb[0] != last_dec);
    rev1 = (bb[1] != bb[0]);
    nrev = {1'b0, rev0} + {1'b0, rev1};
  end

  // ---- gear schedule ------------------------------------------------------------------------
  logic [1:0]    gear_d;
  logic [VW-1:0] revs_d;
  logic [RW-1:0] run_d;
  logic          shift_down, shift_up, load_mean;
  logic [VW:0]   revs_sum;

  always_comb begin
    // Same-sign run, counted in decisions: a reversal restarts it at the decisions since it.
    if (rev1)       run_d = RW'(1);
    else if (rev0)  run_d = RW'(2);
    else if (!last_valid) run_d = RW'(2);
    else if (run >= RW'(RUN_GEAR_UP)) run_d = run;              // saturate
    else            run_d = run + RW'(2);

    revs_sum   = {1'b0, revs} + (VW+1)'(nrev);
    shift_down = (gear != 2'd3) && (revs_sum >= (VW+1)'(REV_SHIFT));
    shift_up   = !shift_down && (gear != 2'd0) && (run_d >= RW'(RUN_GEAR_UP));
    load_mean  = shift_down && (gear == 2'd2);                 // the last shift: 2 -> 3

    gear_d = gear;
    revs_d = (gear == 2'd3) ? '0 : revs_sum[VW-1:0];   // the last gear needs no count
    if (shift_down) begin
      gear_d = gear + 2'd1;
      revs_d = '0;
    end else if (shift_up) begin
      gear_d = gear - 2'd1;
      revs_d = '0;
    end
    if (shift_up) run_d = '0;         // a fresh run is needed for the next gear-up
  end

  // ---- accumulator step and clamp -----------------------------------------------------------
  logic signed [AW+2:0] acc_sum;      // room for acc + 2 * KI_max of either sign
  logic signed [AW+2:0] step;
  logic signed [AW+2:0] ki;
  logic [AW-1:0]        acc_d;
  logic                 acc_clamped;
  logic [AW:0]          mean_sum;

  always_comb begin
    case (gear)
      2'd0:    ki = (AW+3)'(KI_G0);
      2'd1:    ki = (AW+3)'(KI_G1);
      2'd2:    ki = (AW+3)'(KI_G2);
      default: ki = (AW+3)'(KI_G3);
    endcase
    case (bb)                                          // ones - zeros = +2, -2 or 0
      2'b11:   step = ki + ki;
      2'b00:   step = -(ki + ki);
      default: step = '0;
    endcase
    acc_sum  = $signed({3'b000, acc}) + step;
    mean_sum = {1'b0, rev_pt} + {1'b0, rev_pt_prev};

    acc_clamped = 1'b0;
    if (acc_sum < 0) begin                             // below 0.000: clamp, never wrap
      acc_d       = '0;
      acc_clamped = 1'b1;
    end else if (acc_sum > $signed({3'b000, ACC_MAX})) begin   // above 1023.999
      acc_d       = ACC_MAX;
      acc_clamped = 1'b1;
    end else begin
      acc_d = acc_sum[AW-1:0];
    end
    if (load_mean) begin
      // The mean of the last two reversal points is the centre of the limit cycle.
      acc_d       = mean_sum[AW:1];
      acc_clamped = 1'b0;
    end
  end

  // ---- sigma-delta on the fraction ----------------------------------------------------------
  // Error feedback, one bit: y = [frac + e + d >= 1024], e' = frac + e - 1024 y. The dither d
  // moves only the decision, so the mean of y is exactly frac/1024 (no dither bias) and d comes
  // out first-order shaped. d is 7 bits (-64 .. 63, 1/16 LSB) from the LFSR, so e stays in
  // [-64, 1088) and 12 signed bits hold it.
  logic [AW-1:0]        sd_in;
  logic signed [12:0]   sd_sum;        // frac + e
  logic signed [12:0]   sd_dec;        // frac + e + d
  logic signed [6:0]    dither;
  logic                 carry;
  logic signed [11:0]   sd_err_d;
  logic [10:0]          fine_sum;
  logic [9:0]           fine_d;
  logic                 fine_clamped;

  always_comb begin
    // The accumulator's value from this edge on: preset, frozen (open loop) or stepped.
    if (preset_load)  sd_in = preset_acc;
    else if (loop_en) sd_in = acc_d;
    else              sd_in = acc;
    dither   = $signed(lfsr[6:0]);
    sd_sum   = $signed({3'b000, sd_in[9:0]}) + $signed({sd_err[11], sd_err});
    sd_dec   = sd_sum + $signed({{6{dither[6]}}, dither});
    carry    = (sd_dec >= 13'sd1024);
    sd_err_d = 12'(sd_sum - (carry ? 13'sd1024 : 13'sd0));
    fine_sum = {1'b0, sd_in[19:10]} + {10'd0, carry};
    // 1023 plus a carry stays 1023 (DR-3: a wrap to 0 is a 100+ MHz jump).
    fine_clamped = fine_sum[10];
    fine_d       = fine_clamped ? 10'd1023 : fine_sum[9:0];
  end

  // ---- registers ----------------------------------------------------------------------------
  // Every output is a register with an asynchronous reset: defined from reset with no clock.
  // Reset state: loop open (hold, pump off), mid band, mid ptrim, fine 512.0, top gear.
  always_ff @(posedge clk_dig or negedge rst_n) begin
    if (!rst_n) begin
      acc         <= ACC_MID;
      band        <= BAND_MID;
      ptrim       <= PTRIM_MID;
      fine        <= ACC_MID[19:10];
      hold        <= 1'b1;
      cp_en       <= 1'b0;
      fine_edge   <= 1'b0;
      gear        <= 2'd0;
      last_dec    <= 1'b0;
      last_valid  <= 1'b0;
      run         <= '0;
      revs        <= '0;
      rev_pt      <= ACC_MID;
      rev_pt_prev <= ACC_MID;
      sd_err      <= '0;
      lfsr        <= LFSR_SEED;
    end else begin
      // Galois LFSR x^16 + x^14 + x^13 + x^11 + 1 (maximal length), one step a cycle.
      lfsr   <= {1'b0, lfsr[15:1]} ^ (lfsr[0] ? 16'hB400 : 16'h0000);
      // The sigma-delta runs in every mode, so an open loop shows the preset's fraction.
      sd_err <= sd_err_d;
      fine   <= fine_d;
      hold   <= !loop_en;
      cp_en  <= loop_en;

      if (preset_load) begin
        // Presets win over the loop: codes and accumulator as given, sigma-delta error kept.
        acc        <= preset_acc;
        band       <= preset_band;
        ptrim      <= preset_ptrim;
        fine_edge  <= fine_clamped;
        gear       <= 2'd0;
        last_valid <= 1'b0;
        run        <= '0;
        revs       <= '0;
        rev_pt      <= preset_acc;
        rev_pt_prev <= preset_acc;
      end else if (!loop_en) begin
        // Open loop: integral frozen; closing starts in top gear with no history.
        fine_edge  <= fine_clamped;
        gear       <= 2'd0;
        last_valid <= 1'b0;
        run        <= '0;
        revs       <= '0;
      end else begin
        acc        <= acc_d;
        fine_edge  <= acc_clamped | fine_clamped;
        gear       <= gear_d;
        last_dec   <= bb[1];
        last_valid <= 1'b1;
        run        <= run_d;
        revs       <= revs_d;
        if (nrev != 2'd0) begin
          // A reversal point is the accumulator where the decisions turned: an extreme of the
          // limit cycle.
          rev_pt      <= acc;
          rev_pt_prev <= rev_pt;
        end
      end
    end
  end

  // The wrapper and tests read nothing else; keep synthesis from asking about unused bits.
  logic unused;
  assign unused = ^{mean_sum[0], sd_sum[12]};

endmodule
