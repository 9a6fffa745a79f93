// The integral path: accumulator with geared, clamped steps, first-order sigma-delta with LFSR
// dither. acc = fine (10 bits) . fraction (10 bits); step = KI[gear] (1/1024 of a fine LSB) per
// decision; gears 0 -> 3 after REV_SHIFT reversals each, every shift loading the mean of the
// last maximum and the last minimum of acc; RUN_GEAR_UP same-sign decisions gear up again.

// Simulation only (Icarus, d_cosim): 1 ps precision resolves a 2.5 ps analog step.
`timescale 1ns / 1ps

module pll_loop #(
  parameter int REV_SHIFT = 6,                 // reversals before each gear shift (4 let a wake's
                                               // phase transient set the first centre)
  parameter int RUN_GEAR_UP = 32,              // same-sign decisions that gear up again
  parameter int RUN_EXTREME = 8,               // run before a reversal that marks an extreme
  parameter int EXT_AGE = 32                   // clk_dig cycles after which the other extreme is stale
) (
  input  logic        clk_dig,
  input  logic        rst_n,
  input  logic [1:0]  bb,           // decisions of this cycle; 1 = reference first: raise f
  input  logic        loop_en,      // 0: open (hold, pump off, integral frozen)
  input  logic        freeze,       // closed, integral held (wake release rule)
  input  logic        preset_load,
  input  logic [3:0]  preset_band,
  input  logic [2:0]  preset_ptrim,
  input  logic [19:0] preset_acc,
  input  logic [63:0] ki_seg,       // top gear per 128-code segment, in units of 8 (AR-1)
  input  logic [7:0]  ki1, ki2, ki3,
  output logic [9:0]  fine,
  output logic [3:0]  band,
  output logic [2:0]  ptrim,
  output logic        hold,
  output logic        cp_en,
  output logic        fine_edge,
  output logic [1:0]  gear,
  output logic        rev           // a reversal among this cycle's decisions
);

  localparam int          AW        = 20;
  localparam logic [19:0] ACC_MAX   = 20'hFFFFF;   // 1023.999: the clamp, never a wrap
  localparam logic [19:0] ACC_MID   = 20'h80000;   // 512.0
  localparam logic [3:0]  BAND_MID  = 4'd8;
  localparam logic [2:0]  PTRIM_MID = 3'd4;
  localparam logic [15:0] LFSR_SEED = 16'hACE1;    // fixed seed: runs repeat exactly
  localparam int          RW = $clog2(RUN_GEAR_UP + 3);
  localparam int          VW = $clog2(REV_SHIFT + 3);

  logic [AW-1:0]  acc;
  logic           last_dec;
  logic           last_valid;
  logic [RW-1:0]  run;
  logic [VW-1:0]  revs;
  logic [AW-1:0]  rev_hi, rev_lo;  // acc at the last extreme, high and low
  logic [AW-1:0]  turn_hi, turn_lo; // acc at the last reversal of each sign, however short its run
  logic           turn_hi_new, turn_lo_new;   // that reversal came after the last extreme
  logic [6:0]     age;             // clk_dig cycles since the last extreme
  logic signed [11:0] sd_err;       // -64 .. 1087 (dither kept out of it)
  logic [15:0]    lfsr;

  // ---- decisions of this cycle: bb[0] the earlier, bb[1] the later ----------------------------
  logic        rev0, rev1;
  logic [1:0]  nrev;
  always_comb begin
    rev0 = last_valid && (bb[0] != last_dec);
    rev1 = (bb[1] != bb[0]);
    nrev = {1'b0, rev0} + {1'b0, rev1};
  end

  // ---- gear schedule ----------------------------------------------------------------------------
  logic [1:0]    gear_d;
  logic [VW-1:0] revs_d;
  logic [RW-1:0] run_d;
  logic          shift_down, shift_up, load_mean;
  logic [AW-1:0] rev_hi_d, rev_lo_d, turn_hi_d, turn_lo_d;
  logic          turn_hi_new_d, turn_lo_new_d;
  logic          ext, ext_up;
  logic [VW:0]   revs_sum;
  always_comb begin
    if (rev1)             run_d = RW'(1);
    else if (rev0)        run_d = RW'(2);
    else if (!last_valid) run_d = RW'(2);
    else if (run >= RW'(RUN_GEAR_UP)) run_d = run;         // saturate
    else                  run_d = run + RW'(2);

    revs_sum   = {1'b0, revs} + (VW+1)'(nrev);
    shift_down = (gear != 2'd3) && (revs_sum >= (VW+1)'(REV_SHIFT));
    shift_up   = !shift_down && (gear != 2'd0) && (run_d >= RW'(RUN_GEAR_UP));
    load_mean  = shift_down;                               // every shift: the limit cycle's centre
    // Arbiter noise near e = 0 gives bursts of reversals at one extreme; two points from one burst
    // made a "mean" half a limit cycle off. An extreme is a reversal after RUN_EXTREME same-sign
    // decisions, kept by its side, this cycle's included. An extreme more than EXT_AGE cycles
    // after the last one is stale-sided: see below.
    ext    = 1'b0;
    ext_up = 1'b0;
    if (rev0 && run >= RW'(RUN_EXTREME)) begin
      ext    = 1'b1;
      ext_up = bb[0];
    end else if (rev1 && !rev0 && run + RW'(1) >= RW'(RUN_EXTREME)) begin
      ext    = 1'b1;
      ext_up = bb[1];
    end
    turn_hi_d     = turn_hi;
    turn_lo_d     = turn_lo;
    turn_hi_new_d = turn_hi_new && !ext;
    turn_lo_new_d = turn_lo_new && !ext;
    if ((rev0 || rev1) && !ext) begin
      if (rev1 ? bb[1] : bb[0]) begin
        turn_lo_d     = acc;
        turn_lo_new_d = 1'b1;
      end else begin
        turn_hi_d     = acc;
        turn_hi_new_d = 1'b1;
      end
    end
    rev_hi_d = rev_hi;
    rev_lo_d = rev_lo;
    // A stale extreme takes its own side. The other takes that side's reversal since the last
    // extreme, however short its run (after a gear-up, noise cut the far side's runs and a copy
    // of the one extreme loaded a centre half a limit cycle off), or, with none, the extreme too
    // (the end of a slow pull-in lies near its centre).
    if (ext && age >= 7'(EXT_AGE) && ext_up) begin
      rev_lo_d = acc;
      rev_hi_d = (turn_hi_new && turn_hi > acc) ? turn_hi : acc;
    end else if (ext && age >= 7'(EXT_AGE)) begin
      rev_hi_d = acc;
      rev_lo_d = (turn_lo_new && turn_lo < acc) ? turn_lo : acc;
    end else if (ext && ext_up) begin
      rev_lo_d = acc;
    end else if (ext) begin
      rev_hi_d = acc;
    end

    gear_d = gear;
    revs_d = (gear == 2'd3) ? '0 : revs_sum[VW-1:0];
    if (shift_down) begin
      gear_d = gear + 2'd1;
      revs_d = '0;
    end else if (shift_up) begin
      gear_d = gear - 2'd1;
      revs_d = '0;
    end
    if (shift_up) run_d = '0;
  end

  // ---- step: top gear set per fine segment from the fitted slope (AR-1) -----------------------
  // The fine curve is convex, so one top-gear step would slew 2x slower at low codes.
  logic [10:0]          ki0;
  logic signed [AW+2:0] ki, step, acc_sum;
  logic [AW-1:0]        acc_d;
  logic                 acc_clamped;
  logic [AW:0]          mean_sum;
  always_comb begin
    ki0 = {ki_seg[{acc[19:17], 3'b000} +: 8], 3'b000};
    case (gear)
      2'd0:    ki = (AW+3)'(ki0);
      2'd1:    ki = (AW+3)'(ki1);
      2'd2:    ki = (AW+3)'(ki2);
      default: ki = (AW+3)'(ki3);
    endcase
    case (bb)                                              // ones - zeros = +2, -2 or 0
      2'b11:   step = ki + ki;
      2'b00:   step = -(ki + ki);
      default: step = '0;
    endcase
    acc_sum  = $signed({3'b000, acc}) + step;
    mean_sum = {1'b0, rev_hi_d} + {1'b0, rev_lo_d};

    acc_clamped = 1'b0;
    if (acc_sum < 0) begin
      acc_d       = '0;
      acc_clamped = 1'b1;
    end else if (acc_sum > $signed({3'b000, ACC_MAX})) begin
      acc_d       = ACC_MAX;
      acc_clamped = 1'b1;
    end else begin
      acc_d = acc_sum[AW-1:0];
    end
    if (load_mean) begin
      acc_d       = mean_sum[AW:1];                        // centre of the limit cycle
      acc_clamped = 1'b0;
    end
  end

  // ---- sigma-delta on the fraction --------------------------------------------------------------
  // y = [frac + e + d >= 1024], e' = frac + e - 1024 y: the dither d moves only the decision, so
  // the mean of y is frac/1024 exactly; d is 7 bits (-64 .. 63) from the LFSR.
  logic [AW-1:0]      sd_in;
  logic signed [12:0] sd_sum, sd_dec;
  logic signed [6:0]  dither;
  logic               carry;
  logic signed [11:0] sd_err_d;
  logic [10:0]        fine_sum;
  logic [9:0]         fine_d;
  logic               fine_clamped;
  logic               integrate;
  always_comb begin
    integrate = loop_en && !freeze;
    if (preset_load)    sd_in = preset_acc;
    else if (integrate) sd_in = acc_d;
    else                sd_in = acc;
    dither   = $signed(lfsr[6:0]);
    sd_sum   = $signed({3'b000, sd_in[9:0]}) + $signed({sd_err[11], sd_err});
    sd_dec   = sd_sum + $signed({{6{dither[6]}}, dither});
    carry    = (sd_dec >= 13'sd1024);
    sd_err_d = 12'(sd_sum - (carry ? 13'sd1024 : 13'sd0));
    fine_sum = {1'b0, sd_in[19:10]} + {10'd0, carry};
    fine_clamped = fine_sum[10];                           // 1023 plus a carry stays 1023 (DR-3)
    fine_d       = fine_clamped ? 10'd1023 : fine_sum[9:0];
  end

  assign rev = loop_en && (nrev != 2'd0);

  // ---- registers --------------------------------------------------------------------------------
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
      rev_hi      <= ACC_MID;
      rev_lo      <= ACC_MID;
      turn_hi     <= ACC_MID;
      turn_lo     <= ACC_MID;
      turn_hi_new <= 1'b0;
      turn_lo_new <= 1'b0;
      age         <= '1;
      sd_err      <= '0;
      lfsr        <= LFSR_SEED;
    end else begin
      // Galois LFSR x^16 + x^14 + x^13 + x^11 + 1, one step a cycle.
      lfsr   <= {1'b0, lfsr[15:1]} ^ (lfsr[0] ? 16'hB400 : 16'h0000);
      sd_err <= sd_err_d;
      fine   <= fine_d;
      hold   <= !loop_en;
      cp_en  <= loop_en;

      if (preset_load) begin
        acc         <= preset_acc;
        band        <= preset_band;
        ptrim       <= preset_ptrim;
        fine_edge   <= fine_clamped;
        gear        <= 2'd0;
        last_valid  <= 1'b0;
        run         <= '0;
        revs        <= '0;
        rev_hi      <= preset_acc;
        rev_lo      <= preset_acc;
        turn_hi     <= preset_acc;
        turn_lo     <= preset_acc;
        turn_hi_new <= 1'b0;
        turn_lo_new <= 1'b0;
        age         <= '1;
      end else if (!loop_en) begin
        fine_edge  <= fine_clamped;
        gear       <= 2'd0;
        last_valid <= 1'b0;
        run        <= '0;
        revs       <= '0;
      end else if (freeze) begin
        // Integral held: the decisions are followed, so the first reversal can release it.
        fine_edge  <= fine_clamped;
        last_dec   <= bb[1];
        last_valid <= 1'b1;
        if (nrev != 2'd0) begin
          rev_hi      <= acc;
          rev_lo      <= acc;
          turn_hi     <= acc;
          turn_lo     <= acc;
          turn_hi_new <= 1'b0;
          turn_lo_new <= 1'b0;
          age         <= '1;
        end
      end else begin
        acc        <= acc_d;
        fine_edge  <= acc_clamped | fine_clamped;
        gear       <= gear_d;
        last_dec   <= bb[1];
        last_valid <= 1'b1;
        run        <= run_d;
        revs       <= revs_d;
        rev_hi     <= load_mean ? acc_d : rev_hi_d;       // extremes of the limit cycle
        rev_lo     <= load_mean ? acc_d : rev_lo_d;
        turn_hi    <= turn_hi_d;
        turn_lo    <= turn_lo_d;
        turn_hi_new <= turn_hi_new_d;
        turn_lo_new <= turn_lo_new_d;
        age        <= ext ? '0 : (&age ? age : age + 7'd1);
      end
    end
  end

  logic unused;
  assign unused = ^{mean_sum[0], sd_sum[12]};

endmodule
