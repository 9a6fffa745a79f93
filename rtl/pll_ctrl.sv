// wink-lock logic (architecture, "Logic"). One file, so the model's cocotb runs and the d_cosim
// build compile it alone.
//
// Clock domains: clk_dig (ref/2, 125 MHz) runs the loop and the sequencer; fdiv runs the
// frequency counter and the reference-loss detector; pclk runs the registers. Crossings:
// the fdiv count in Gray code, everything else through two-flop synchronisers (pll_sync2).
// Register map: wink-lock registers.

// Simulation only (Icarus, d_cosim): 1 ps precision resolves a 2.5 ps analog step.
`timescale 1ns / 1ps

// ================================================================================================
// Two-flop synchroniser, asynchronous reset to a given value.
module pll_sync2 #(parameter int W = 1, parameter logic [W-1:0] INIT = '0) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [W-1:0] d,
  output logic [W-1:0] q
);
  logic [W-1:0] meta;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= INIT;
      q    <= INIT;
    end else begin
      meta <= d;
      q    <= meta;
    end
  end
endmodule

// ================================================================================================
// fdiv domain: free-running Gray counter of divided edges, and the reference-loss detector.
module pll_fdiv (
  input  logic       fdiv,
  input  logic       rst_n,        // asynchronous assert; release synchronised here
  input  logic       clk_dig,      // sampled as data
  output logic [9:0] gray,         // divided edges, Gray code, mod 1024
  output logic       ref_lost
);
  logic       rst_f_n;
  logic [9:0] bin;
  logic       ck_s, ck_d;
  logic [3:0] quiet;               // fdiv cycles since the last clk_dig toggle (saturating)
  logic [4:0] good;                // clk_dig toggles seen while lost

  pll_sync2 #(.W(1), .INIT(1'b0)) u_rst (.clk(fdiv), .rst_n, .d(1'b1), .q(rst_f_n));
  pll_sync2 #(.W(1), .INIT(1'b0)) u_ck  (.clk(fdiv), .rst_n(rst_f_n), .d(clk_dig), .q(ck_s));

  always_ff @(posedge fdiv or negedge rst_f_n) begin
    if (!rst_f_n) begin
      bin      <= '0;
      gray     <= '0;
      ck_d     <= 1'b0;
      quiet    <= '0;
      good     <= '0;
      ref_lost <= 1'b0;
    end else begin
      bin  <= bin + 10'd1;
      gray <= (bin + 10'd1) ^ ((bin + 10'd1) >> 1);
      ck_d <= ck_s;
      if (ck_s != ck_d) begin
        quiet <= '0;
        if (ref_lost) good <= good + 5'd1;
        // Cleared only after 16 toggles of a returned reference, so clk_dig's synchroniser
        // has seen ref_lost for at least 8 of its own cycles.
        if (ref_lost && good == 5'd15) begin
          ref_lost <= 1'b0;
          good     <= '0;
        end
      end else if (quiet != 4'd15) begin
        quiet <= quiet + 4'd1;
      end
      // No toggle in 8 fdiv cycles: clk_dig toggles every 2 (250 vs 125 MHz).
      if (!ref_lost && quiet >= 4'd8) begin
        ref_lost <= 1'b1;
        good     <= '0;
      end
    end
  end
endmodule

// ================================================================================================
// The integral path: accumulator with geared, clamped steps, first-order sigma-delta with LFSR
// dither. acc = fine (10 bits) . fraction (10 bits); step = KI[gear] (1/1024 of a fine LSB) per
// decision; gears 0 -> 3 after REV_SHIFT reversals each, every shift loading the mean of the
// last maximum and the last minimum of acc; RUN_GEAR_UP same-sign decisions gear up again.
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
  logic [AW-1:0] rev_hi_d, rev_lo_d;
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
    // after the last one ends a slow transient (a wake's pull-in), not a limit cycle: both sides
    // take it.
    ext    = 1'b0;
    ext_up = 1'b0;
    if (rev0 && run >= RW'(RUN_EXTREME)) begin
      ext    = 1'b1;
      ext_up = bb[0];
    end else if (rev1 && !rev0 && run + RW'(1) >= RW'(RUN_EXTREME)) begin
      ext    = 1'b1;
      ext_up = bb[1];
    end
    rev_hi_d = rev_hi;
    rev_lo_d = rev_lo;
    if (ext && age >= 7'(EXT_AGE)) begin
      rev_hi_d = acc;
      rev_lo_d = acc;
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
        age        <= ext ? '0 : (&age ? age : age + 7'd1);
      end
    end
  end

  logic unused;
  assign unused = ^{mean_sum[0], sd_sum[12]};

endmodule

// ================================================================================================
// APB-lite registers on pclk (map: wink-lock registers). No wait states; an unmapped address
// answers pslverr.
module pll_regs #(
  parameter logic [47:0] PTRIM_RESET   = '0,
  parameter logic [63:0] KISEG_RESET   = '0,
  parameter logic [31:0] SEARCH_RESET  = '0,
  parameter logic [31:0] SEARCH2_RESET = '0,
  parameter logic [31:0] HOPSTEP_RESET = '0
) (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  // configuration (pclk domain, synchronised by the reader)
  output logic [31:0] r_mode,
  output logic [31:0] r_man,
  output logic [63:0] r_kiseg,
  output logic [31:0] r_ki123,
  output logic [47:0] r_ptrim,
  output logic [31:0] r_search,
  output logic [31:0] r_search2,
  output logic [31:0] r_hopstep,
  // status (already synchronised to pclk)
  input  logic [31:0] s_status,
  input  logic [31:0] s_fine,
  input  logic [31:0] s_hops
);
  localparam logic [31:0] MODE_RESET  = 32'h0;                           // auto
  localparam logic [31:0] MAN_RESET   = {4'd8, 1'b0, 3'd4, 4'd8, 10'd512, 10'd0};
  localparam logic [31:0] KI123_RESET = {8'd0, 8'd1, 8'd4, 8'd16};

  logic wr;
  assign wr      = psel && penable && pwrite;
  assign pready  = 1'b1;

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      r_mode   <= MODE_RESET;
      r_man    <= MAN_RESET;
      r_kiseg   <= KISEG_RESET;
      r_ki123   <= KI123_RESET;
      r_ptrim   <= PTRIM_RESET;
      r_search  <= SEARCH_RESET;
      r_search2 <= SEARCH2_RESET;
      r_hopstep <= HOPSTEP_RESET;
    end else if (wr) begin
      case (paddr[5:2])
        4'h0: r_mode   <= {28'd0, pwdata[3:0]};
        4'h1: r_man    <= {pwdata[31:28], 1'b0, pwdata[26:0]};
        4'h2: r_kiseg[31:0]  <= pwdata;
        4'h3: r_kiseg[63:32] <= pwdata;
        4'h4: r_ki123  <= {8'd0, pwdata[23:0]};
        4'h5: r_ptrim[23:0]  <= {pwdata[30:28], pwdata[26:24], pwdata[22:20], pwdata[18:16],
                                 pwdata[14:12], pwdata[10:8], pwdata[6:4], pwdata[2:0]};
        4'h6: r_ptrim[47:24] <= {pwdata[30:28], pwdata[26:24], pwdata[22:20], pwdata[18:16],
                                 pwdata[14:12], pwdata[10:8], pwdata[6:4], pwdata[2:0]};
        4'h7: r_search  <= {4'd0, pwdata[27:0]};
        4'h8: r_search2 <= {2'd0, pwdata[29:0]};
        4'hB: r_hopstep <= {12'd0, pwdata[19:0]};
        default: ;
      endcase
    end
  end

  // Three bits a band in the registers, four in the word (band b at [4b+2:4b]).
  function automatic logic [31:0] ptrim_word(input logic [23:0] t);
    ptrim_word = {1'b0, t[23:21], 1'b0, t[20:18], 1'b0, t[17:15], 1'b0, t[14:12],
                  1'b0, t[11:9],  1'b0, t[8:6],   1'b0, t[5:3],   1'b0, t[2:0]};
  endfunction

  // Read data registered in the setup phase: no output follows an input combinationally.
  logic [31:0] rd;
  logic        rd_err;
  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      prdata  <= '0;
      pslverr <= 1'b0;
    end else if (psel && !penable) begin
      prdata  <= pwrite ? 32'd0 : rd;
      pslverr <= rd_err;
    end
  end

  always_comb begin
    rd_err = 1'b0;
    case (paddr[5:2])
      4'h0: rd = r_mode;
      4'h1: rd = r_man;
      4'h2: rd = r_kiseg[31:0];
      4'h3: rd = r_kiseg[63:32];
      4'h4: rd = r_ki123;
      4'h5: rd = ptrim_word(r_ptrim[23:0]);
      4'h6: rd = ptrim_word(r_ptrim[47:24]);
      4'h7: rd = r_search;
      4'h8: rd = r_search2;
      4'h9: rd = s_status;
      4'hA: rd = s_fine;
      4'hB: rd = r_hopstep;
      4'hC: rd = s_hops;
      default: begin
        rd     = '0;
        rd_err = 1'b1;
      end
    endcase
  end
endmodule

// ================================================================================================
// Top: sequencer, band search, amplitude calibration, lock, standby and wake.
module pll_ctrl #(
  // Reset values of the tables: the model's typical fit (wink-lock registers, "Reset values").
  parameter logic [47:0] PTRIM_RESET   = 48'h924924925B6D,   // ptrim 5 in bands 0-4, 4 above
  parameter logic [63:0] KISEG_RESET   = 64'h212831415DA3FFFF, // 2040 .. 264: 17 MHz/us
  parameter logic [31:0] SEARCH_RESET  = {4'd0, 8'd187, 10'd772, 10'd512},  // cpc_up hop_hi hop_lo
  parameter logic [31:0] SEARCH2_RESET = {2'd0, 10'd650, 10'd17, 10'd425},  // fine_ctr step_c8 cpc_dn
  parameter logic [31:0] HOPSTEP_RESET = {12'd0, 10'd618, 10'd348}          // dn_def up_def
) (
  input  logic        clk_dig,      // ref/2, 125 MHz
  input  logic        rst_n,        // asynchronous assert, synchronous release by the level above
  input  logic        fdiv,         // divided oscillator, 250 MHz
  input  logic [1:0]  bb,           // arbiter decisions of this cycle; 1 = reference first
  input  logic        swing_hi,     // osc_pk: swing above its target (asynchronous)
  input  logic        swing_ok,     // osc_pk: swing above about half of it (asynchronous)
  input  logic        en_det,       // wake cell: detectors enabled (asynchronous)
  input  logic        stby,         // link idle: standby request (asynchronous)
  // Preset port: tm_preset = 1 (a static strap) runs the loop from these pins alone.
  input  logic        tm_preset,
  input  logic        loop_en,
  input  logic        preset_load,
  input  logic [3:0]  preset_band,
  input  logic [2:0]  preset_ptrim,
  input  logic [19:0] preset_acc,   // fine (10 bits) . fraction (10 bits)
  input  logic [3:0]  preset_tail,  // tail_trim while tm_preset
  // APB-lite
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  // codes and controls, to the analog through kit buffers
  output logic [9:0]  fine,
  output logic [3:0]  band,
  output logic [2:0]  ptrim,
  output logic [3:0]  tail_trim,    // tail current code: swing rises with it
  output logic        osc_en,       // to the wake cell (retimed to the reference there)
  output logic        div_rst_n,    // to the wake cell (retimed to the reference there)
  output logic        hold,
  output logic        cp_en,
  // status
  output logic        fine_edge,
  output logic [1:0]  gear,
  output logic        lock,
  output logic        lol,
  output logic        fail,
  output logic        ref_lost,
  output logic [3:0]  state
);

  // ---- states ---------------------------------------------------------------------------------
  localparam logic [3:0] S_OFF = 4'd0, S_START = 4'd1, S_AMP = 4'd2, S_SEARCH = 4'd3,
                         S_CLOSE = 4'd4, S_LOCK = 4'd5, S_STBY = 4'd6, S_WAKE = 4'd7,
                         S_WCLOSE = 4'd8, S_REARM = 4'd9, S_REFLOST = 4'd10, S_FAIL = 4'd11,
                         S_MANUAL = 4'd12, S_RECAL = 4'd13;

  // ---- timing, in clk_dig cycles --------------------------------------------------------------
  // Bias is enabled with rst_n's release; its fast start shorts every filter for up to 2.5 us.
  localparam int T_FST    = 375;    // 3.0 us: the first osc_en waits for the fast start
  localparam int T_WAIT   = 6;      // 12 reference cycles after osc_en
  localparam int T_DOG    = 8;      // swing_ok low this long after the wait: retry, then fail
  localparam int T_REARM  = 4;      // osc_en low: the regulator's latched step clears (DR-6)
  localparam int T_DWELL  = 4;      // least standby (DR-6)
  // A tail_trim trial: the code leaves one cycle after its choice and swing_hi is read through
  // the synchroniser, so the tail (a few ns) and osc_pk (about 10 ns) get 5 cycles, 40 ns.
  localparam int T_AMP    = 8;
  localparam int T_SET    = 8;      // a trial band's codes settle (DAC pole 2.5-7.6 ns)
  localparam int T_WIN    = 128;    // 256 reference cycles: band-search window
  localparam int T_LOCKW  = 256;    // 512 reference cycles: lock window
  localparam int T_GUARD  = 4;      // after a preset, the loop's outputs are fresh
  localparam int T_DET    = 64;     // en_det must follow div_rst_n within this
  localparam int T_ACQ    = 1023;   // closed acquisition limit (8 us)
  localparam int N_REL    = 32;     // wake: decisions before the integral is released
  localparam int T_RELOCK = 125;    // a hop in lock must re-lock within 1 us
  localparam int N_RELOCK = 6;      // reversals after a hop that show it re-locked (a gear's shift)
  localparam logic [7:0] RUN_LOL = 8'd128;   // same-sign decisions in top gear: loss of lock
  localparam logic [9:0] CNT_WIN  = 10'd256;
  localparam logic [9:0] CNT_LOCK = 10'd512;

  // ---- registers (pclk) and their synchronised copies -----------------------------------------
  logic [31:0] r_mode, r_man, r_ki123, r_search, r_search2, r_hopstep;
  logic [63:0] r_kiseg;
  logic [47:0] r_ptrim;
  logic [31:0] s_status, s_fine, s_hops;
  logic [31:0] c_status, c_fine, c_hops;

  pll_regs #(.PTRIM_RESET(PTRIM_RESET), .KISEG_RESET(KISEG_RESET), .SEARCH_RESET(SEARCH_RESET),
             .SEARCH2_RESET(SEARCH2_RESET), .HOPSTEP_RESET(HOPSTEP_RESET)) u_regs (
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .r_mode, .r_man, .r_kiseg, .r_ki123, .r_ptrim, .r_search, .r_search2, .r_hopstep,
    .s_status, .s_fine, .s_hops);

  // Configuration is quasi-static: written while the sequencer idles or before a mode change.
  logic [3:0]  k_mode;
  logic [31:0] k_man;
  logic [63:0] k_kiseg;
  logic [23:0] k_ki123;
  logic [47:0] k_ptrim;
  logic [27:0] k_search;
  logic [29:0] k_search2;
  logic [19:0] k_hopstep;
  pll_sync2 #(.W(4),  .INIT(4'd0))                                        u_s_mode (.clk(clk_dig), .rst_n, .d(r_mode[3:0]), .q(k_mode));
  pll_sync2 #(.W(32), .INIT({4'd8, 1'b0, 3'd4, 4'd8, 10'd512, 10'd0}))     u_s_man  (.clk(clk_dig), .rst_n, .d(r_man), .q(k_man));
  pll_sync2 #(.W(64), .INIT(KISEG_RESET))                                 u_s_kis  (.clk(clk_dig), .rst_n, .d(r_kiseg), .q(k_kiseg));
  pll_sync2 #(.W(24), .INIT({8'd1, 8'd4, 8'd16}))                         u_s_ki   (.clk(clk_dig), .rst_n, .d(r_ki123[23:0]), .q(k_ki123));
  pll_sync2 #(.W(48), .INIT(PTRIM_RESET))                                 u_s_pt   (.clk(clk_dig), .rst_n, .d(r_ptrim), .q(k_ptrim));
  pll_sync2 #(.W(28), .INIT(SEARCH_RESET[27:0]))                          u_s_srch (.clk(clk_dig), .rst_n, .d(r_search[27:0]), .q(k_search));
  pll_sync2 #(.W(30), .INIT(SEARCH2_RESET[29:0]))                         u_s_sr2  (.clk(clk_dig), .rst_n, .d(r_search2[29:0]), .q(k_search2));
  pll_sync2 #(.W(20), .INIT(HOPSTEP_RESET[19:0]))                         u_s_hop  (.clk(clk_dig), .rst_n, .d(r_hopstep[19:0]), .q(k_hopstep));

  logic [1:0] mode;
  logic       man_close, stby_reg;
  logic [9:0] hop_lo, hop_hi;       // a locked code outside these hops one band
  logic [7:0] cpc_up;               // fine codes per count above mid
  logic [9:0] cpc_dn;               // fine codes per count below mid
  logic [9:0] step_c8;              // band step, in 1/8 counts
  logic [9:0] fine_ctr;             // code at the fine range's frequency centre: hop preset
  logic [9:0] up_def, dn_def;       // a pair's clamp-hop step before any is measured
  assign mode       = k_mode[1:0];
  assign man_close  = k_mode[2];
  assign stby_reg   = k_mode[3];
  assign hop_lo     = k_search[9:0];
  assign hop_hi     = k_search[19:10];
  assign cpc_up     = k_search[27:20];
  assign cpc_dn     = k_search2[9:0];
  assign step_c8    = k_search2[19:10];
  assign fine_ctr   = k_search2[29:20];
  assign up_def     = k_hopstep[9:0];
  assign dn_def     = k_hopstep[19:10];

  // ---- asynchronous inputs --------------------------------------------------------------------
  logic swing_hi_s, swing_ok_s, en_det_s, stby_s;
  pll_sync2 #(.W(4), .INIT(4'd0)) u_s_in (.clk(clk_dig), .rst_n,
    .d({swing_hi, swing_ok, en_det, stby}), .q({swing_hi_s, swing_ok_s, en_det_s, stby_s}));

  // ---- fdiv domain ----------------------------------------------------------------------------
  logic [9:0] gray_f, gray_s, cnt_now;
  logic       ref_lost_f, ref_lost_s;
  pll_fdiv u_fdiv (.fdiv, .rst_n, .clk_dig, .gray(gray_f), .ref_lost(ref_lost_f));
  pll_sync2 #(.W(10), .INIT(10'd0)) u_s_gray (.clk(clk_dig), .rst_n, .d(gray_f), .q(gray_s));
  pll_sync2 #(.W(1),  .INIT(1'b0))  u_s_rl   (.clk(clk_dig), .rst_n, .d(ref_lost_f), .q(ref_lost_s));
  always_comb begin
    cnt_now[9] = gray_s[9];
    for (int i = 8; i >= 0; i--) cnt_now[i] = cnt_now[i+1] ^ gray_s[i];
  end

  // ---- the loop -------------------------------------------------------------------------------
  logic        l_en, l_freeze, l_load;
  logic [3:0]  l_band;
  logic [2:0]  l_ptrim;
  logic [19:0] l_acc;
  logic        m_en, m_load;
  logic [3:0]  m_band;
  logic [2:0]  m_ptrim;
  logic [19:0] m_acc;
  logic        hold_l, rev;
  logic [63:0] ki_seg_l;            // top-gear steps, raised while a hop in lock pulls in

  assign m_en    = tm_preset ? loop_en      : l_en;
  assign m_load  = tm_preset ? preset_load  : l_load;
  assign m_band  = tm_preset ? preset_band  : l_band;
  assign m_ptrim = tm_preset ? preset_ptrim : l_ptrim;
  assign m_acc   = tm_preset ? preset_acc   : l_acc;

  pll_loop u_loop (
    .clk_dig, .rst_n, .bb, .loop_en(m_en), .freeze(l_freeze && !tm_preset),
    .preset_load(m_load), .preset_band(m_band), .preset_ptrim(m_ptrim), .preset_acc(m_acc),
    .ki_seg(ki_seg_l), .ki1(k_ki123[7:0]), .ki2(k_ki123[15:8]), .ki3(k_ki123[23:16]),
    .fine, .band, .ptrim, .hold(hold_l), .cp_en, .fine_edge, .gear, .rev);

  // ---- sequencer ------------------------------------------------------------------------------
  logic [3:0]  st;
  logic [9:0]  tmr;
  logic [2:0]  sub;                 // trial index of a binary search
  logic [3:0]  tail_res, tail_q;
  logic [3:0]  band_res;
  logic [9:0]  win0, cnt_last;
  logic [1:0]  hops;
  logic        retry, cold, stby_l, released;
  logic [7:0]  runc;                // same-sign decisions in top gear (saturating)
  logic        run_long;
  logic [3:0]  tail_out;
  logic [5:0]  ndec;                // decisions since the wake close (saturating)
  logic [3:0]  dog;                 // cycles of swing_ok low after the wait
  logic [8:0]  fst;                 // cycles since reset's release (saturating)
  logic        fst_done;
  logic        lock_q, lol_q, fail_q;
  // In-lock hops (RR-3). A clamp hop starts at code 1023 or 0, so the code it re-locks at,
  // counted from that end, is the pair's step there; a step taken elsewhere (a re-centre) is not
  // (the fine curve's slope varies 3:1 along the range).
  logic        hop_pend, hop_up;
  logic [6:0]  hop_t;
  logic [2:0]  hop_rev;             // reversals since the hop's guard time
  logic [3:0]  hop_pair;            // lower band of the pair
  logic [9:0]  meas_up [16];        // 1023 in band p to the code in band p+1
  logic [9:0]  meas_dn [16];        // 0 in band p+1 to the code in band p
  logic [15:0] ok_up, ok_dn;        // measured (entry 15 unused)
  logic [9:0]  last_up, last_dn;    // the last measured, for a pair not yet measured
  logic        any_up, any_dn;
  logic [7:0]  n_hops, n_late;      // hops in lock; hops not re-locked in 1 us (saturating)
  logic        hop_pull;            // a hop in lock before its first reversal

  // Until a pair's step is measured a hop lands at HOPSTEP's, up to 100 codes (15 MHz) off the
  // slow corner's step, where top gear slews only 7-20 MHz/us against the drift. Until its first
  // reversal a hop pulls in at four times the top-gear step, saturating at 255 (twice left too
  // little of the 1 us).
  assign hop_pull = hop_pend && (hop_rev == 3'd0);
  always_comb begin
    for (int s = 0; s < 8; s++)
      ki_seg_l[8*s +: 8] = !hop_pull ? k_kiseg[8*s +: 8]
                         : (|k_kiseg[8*s+6 +: 2] ? 8'd255 : {k_kiseg[8*s +: 6], 2'b00});
  end

  function automatic logic [2:0] ptrim_of(input logic [47:0] t, input logic [3:0] b);
    ptrim_of = t[{b, 1'b0} + {2'b0, b} +: 3];     // 3 b
  endfunction

  // Window counts and the search's fine preset (second review, case 2). The fine curve is
  // convex, so a count converts to codes at one rate above mid and another below.
  function automatic logic [9:0] code_of(input logic signed [11:0] d8,   // 1/8 counts above f(mid)
                                         input logic [7:0] up, input logic [9:0] dn);
    logic signed [23:0] k;
    k = (d8 >= 0) ? (24'sd4096 + d8 * $signed({14'd0, up})) >>> 3
                  : (24'sd4096 + d8 * $signed({12'd0, dn})) >>> 3;
    if (k < 0)              code_of = 10'd0;
    else if (k > 24'sd1023) code_of = 10'd1023;
    else                    code_of = k[9:0];
  endfunction

  // The chosen band is the last trial that kept its bit, so its count is already known; only
  // when no trial kept one (band 0) does a fifth window measure it.
  logic [9:0]         cnt_win, cnt_keep, cnt_sel;
  logic               keep, kept;
  logic [3:0]         band_sel;
  logic signed [11:0] d8, d8h;      // target minus count, 1/8 counts, limited to +-8 counts
  logic [9:0]         fine_p0, fine_pc;
  logic [3:0]         band_p;
  logic               far, dir_up, can_hop;
  always_comb begin
    cnt_win  = cnt_now - win0;
    keep     = (cnt_win <= CNT_WIN);                // f rises with the band code
    band_sel = (sub != 3'd0 && keep) ? l_band : band_res;
    cnt_sel  = (sub == 3'd0 || keep) ? cnt_win : cnt_keep;
    d8 = ($signed({2'b00, CNT_WIN}) - $signed({2'b00, cnt_sel})) <<< 3;
    if (d8 > 12'sd64)  d8 = 12'sd64;
    if (d8 < -12'sd64) d8 = -12'sd64;
    fine_p0 = code_of(d8, cpc_up, cpc_dn);
    band_p  = band_sel;
    d8h     = d8;
    if (fine_p0 > hop_hi && band_sel != 4'd15) begin
      band_p = band_sel + 4'd1;
      d8h    = d8 - $signed({2'b00, step_c8});
    end else if (fine_p0 < hop_lo && band_sel != 4'd0) begin
      band_p = band_sel - 4'd1;
      d8h    = d8 + $signed({2'b00, step_c8});
    end
    fine_pc = code_of(d8h, cpc_up, cpc_dn);

    // Hop rule: a clamp, or a code outside hop_lo .. hop_hi, moves one band that way.
    far     = (fine > hop_hi) || (fine < hop_lo);
    dir_up  = fine >= fine_ctr;                    // code high: f low in this band, go up
    can_hop = dir_up ? (band != 4'd15) : (band != 4'd0);
  end

  logic in_loop_state;
  assign in_loop_state = (st == S_SEARCH) || (st == S_RECAL) || (st == S_CLOSE) || (st == S_LOCK)
                         || (st == S_WCLOSE);

  // RR-4: a same-sign run of the running integral in top gear.
  assign run_long = (runc >= RUN_LOL);

  // Landing of a clamp hop in lock: the pair's measured step, else the last one measured that
  // way (band steps in codes are nearly band-free), else the register's.
  logic [9:0] step_up, step_dn, land;
  logic [3:0] pair_dn;
  always_comb begin
    pair_dn = band - 4'd1;
    step_up = ok_up[band] ? meas_up[band] : (any_up ? last_up : up_def);
    step_dn = ok_dn[pair_dn] ? meas_dn[pair_dn] : (any_dn ? last_dn : dn_def);
    land    = dir_up ? 10'd1023 - step_up : step_dn;
  end

  // Fast-start wait: once after reset; re-arm, standby and wake keep the bias on.
  assign fst_done = (fst == 9'(T_FST));
  always_ff @(posedge clk_dig or negedge rst_n) begin
    if (!rst_n)         fst <= '0;
    else if (!fst_done) fst <= fst + 9'd1;
  end

  always_ff @(posedge clk_dig or negedge rst_n) begin
    if (!rst_n) begin
      st        <= S_OFF;
      tmr       <= '0;
      sub       <= '0;
      tail_res  <= 4'd0;
      tail_q    <= 4'd8;
      band_res  <= 4'd0;
      cnt_keep  <= '0;
      kept      <= 1'b0;
      win0      <= '0;
      cnt_last  <= '0;
      hops      <= '0;
      retry     <= 1'b0;
      cold      <= 1'b1;
      stby_l    <= 1'b0;
      released  <= 1'b0;
      runc      <= '0;
      tail_out  <= 4'd8;
      ndec      <= '0;
      dog       <= '0;
      lock_q    <= 1'b0;
      lol_q     <= 1'b0;
      fail_q    <= 1'b0;
      hop_pend  <= 1'b0;
      hop_up    <= 1'b0;
      hop_t     <= '0;
      hop_rev   <= '0;
      hop_pair  <= '0;
      for (int i = 0; i < 16; i++) begin
        meas_up[i] <= '0;
        meas_dn[i] <= '0;
      end
      ok_up     <= '0;
      ok_dn     <= '0;
      last_up   <= '0;
      last_dn   <= '0;
      any_up    <= 1'b0;
      any_dn    <= 1'b0;
      n_hops    <= '0;
      n_late    <= '0;
      l_en      <= 1'b0;
      l_freeze  <= 1'b0;
      l_load    <= 1'b0;
      l_band    <= 4'd8;
      l_ptrim   <= 3'd4;
      l_acc     <= 20'h80000;
      osc_en    <= 1'b0;
      div_rst_n <= 1'b0;
    end else begin
      tmr    <= (tmr == 10'd1023) ? tmr : tmr + 10'd1;
      runc   <= (rev || gear != 2'd0 || !l_en || l_freeze) ? 8'd0
                : (runc >= 8'd254 ? runc : runc + 8'd2);
      tail_out <= tm_preset ? preset_tail : (st == S_MANUAL) ? k_man[31:28] : tail_q;
      l_load <= 1'b0;
      // A standby request is kept until standby is entered (a one-cycle request counts).
      if ((stby_s || stby_reg) && (st == S_LOCK || st == S_CLOSE || stby_l)) stby_l <= 1'b1;

      if (tm_preset) begin
        // No fast-start wait: the strap's benches start from their preset levels.
        st        <= S_OFF;
        osc_en    <= 1'b1;
        div_rst_n <= 1'b1;
        l_en      <= 1'b0;
        lock_q    <= 1'b0;
        hop_pend  <= 1'b0;
      end else if (mode == 2'd1 && st != S_MANUAL) begin
        st       <= S_MANUAL;
        hop_pend <= 1'b0;
      end else if (mode >= 2'd2 && st != S_OFF) begin
        st        <= S_OFF;
        osc_en    <= 1'b0;
        div_rst_n <= 1'b0;
        l_en      <= 1'b0;
        lock_q    <= 1'b0;
        hop_pend  <= 1'b0;
      end else if (ref_lost_s && in_loop_state) begin
        // DR-5: the fdiv-domain detector has already raised hold and dropped lock.
        st       <= S_REFLOST;
        l_en     <= 1'b0;
        l_freeze <= 1'b0;
        lock_q   <= 1'b0;
        lol_q    <= 1'b1;
        hop_pend <= 1'b0;
      end else begin
        case (st)
          S_OFF: begin
            osc_en    <= 1'b0;
            div_rst_n <= 1'b0;
            l_en      <= 1'b0;
            if (mode == 2'd0) begin
              st     <= S_START;
              tmr    <= '0;
              cold   <= 1'b1;
              retry  <= 1'b0;
              fail_q <= 1'b0;
              lol_q  <= 1'b0;
              stby_l <= 1'b0;
            end
          end

          S_MANUAL: begin
            osc_en    <= fst_done;
            div_rst_n <= fst_done;
            lock_q    <= 1'b0;
            l_band    <= k_man[23:20];
            l_ptrim   <= k_man[26:24];
            l_acc     <= k_man[19:0];
            l_load    <= !man_close || !fst_done;           // closes on a running oscillator only
            l_en      <= man_close && fst_done;
            l_freeze  <= 1'b0;
            if (mode == 2'd0) begin
              st     <= S_START;
              tmr    <= '0;
              cold   <= 1'b1;
              retry  <= 1'b0;
              fail_q <= 1'b0;
            end
          end

          // ---- cold start: oscillator on at band 8, fine mid, tail_trim mid --------------------
          S_START, S_WAKE: begin
            osc_en    <= 1'b1;
            div_rst_n <= 1'b0;
            l_en      <= 1'b0;
            if (st == S_START && !fst_done) begin
              osc_en <= 1'b0;                             // fast-start wait
              tmr    <= '0;
            end else if (st == S_START && tmr == 10'd0) begin
              tail_q   <= 4'd8;
              l_load   <= 1'b1;
              l_band   <= 4'd8;
              l_ptrim  <= ptrim_of(k_ptrim, 4'd8);
              l_acc    <= 20'h80000;
            end
            if (tmr == 10'd0) dog <= '0;
            if (tmr >= 10'(T_WAIT)) begin
              // Watchdog on the swing (AR-2): a divided edge proves nothing.
              if (swing_ok_s) begin
                div_rst_n <= 1'b1;
                tmr       <= '0;
                dog       <= '0;
                if (st == S_START) begin
                  st       <= S_AMP;
                  sub      <= 3'd3;
                  tail_res <= 4'd0;
                  tail_q   <= 4'd8;
                end else begin
                  st       <= S_WCLOSE;
                  released <= 1'b0;
                  ndec     <= '0;
                end
              end else if (dog == 4'(T_DOG - 1)) begin
                if (retry) begin
                  st     <= S_FAIL;
                  fail_q <= 1'b1;
                end else begin
                  st    <= S_REARM;
                  retry <= 1'b1;
                  cold  <= (st == S_START);
                  tmr   <= '0;
                end
              end else begin
                dog <= dog + 4'd1;
              end
            end
          end

          S_REARM: begin
            osc_en    <= 1'b0;
            div_rst_n <= 1'b0;
            if (tmr >= 10'(T_REARM - 1)) begin
              st  <= cold ? S_START : S_WAKE;
              tmr <= '0;
            end
          end

          // ---- amplitude: binary search of tail_trim on swing_hi, loop open --------------------
          // S_AMP at band 8 before the search; S_RECAL at the band that the search chose (AR-7),
          // again over all 4 bits: 4 trials, the same as a step search needs for the 2-3 codes
          // that Rp's spread across bands moves, and no bound on how far the code may move.
          // The highest code whose swing_hi stays low is kept; code 0 when every trial is high.
          S_AMP, S_RECAL: begin
            if (tmr == 10'(T_AMP - 1)) begin
              tmr <= '0;
              if (!swing_hi_s) tail_res <= tail_q;        // not above target: keep the bit
              if (sub == 3'd0) begin
                tail_q <= swing_hi_s ? tail_res : tail_q;
                sub    <= 3'd4;
                if (st == S_AMP) begin
                  st       <= S_SEARCH;
                  band_res <= 4'd0;
                  hops     <= '0;
                end else begin
                  st   <= S_CLOSE;
                  hops <= '0;
                end
              end else begin
                sub    <= sub - 3'd1;
                tail_q <= (swing_hi_s ? tail_res : tail_q) | (4'd1 << (sub - 3'd1));
              end
            end
          end

          // ---- band search: 256-cycle windows on fdiv, binary over 4 bits at fine mid -------------
          // sub 4..1 try bit sub-1; sub 0 measures band 0 when no trial kept its bit.
          S_SEARCH: begin
            l_en     <= 1'b0;
            l_freeze <= 1'b0;
            lock_q   <= 1'b0;
            if (tmr == 10'd0 && sub == 3'd4) kept <= 1'b0;
            if (tmr == 10'd0) begin
              l_load  <= 1'b1;
              l_band  <= (sub == 3'd0) ? band_res : (band_res | (4'd1 << (sub - 3'd1)));
              l_ptrim <= ptrim_of(k_ptrim, (sub == 3'd0) ? band_res
                                                        : (band_res | (4'd1 << (sub - 3'd1))));
              l_acc   <= 20'h80000;
            end
            if (tmr == 10'(T_SET)) win0 <= cnt_now;
            if (tmr == 10'(T_SET + T_WIN)) begin
              tmr      <= '0;
              cnt_last <= cnt_win;
              if (keep && sub != 3'd0) begin
                band_res <= l_band;
                cnt_keep <= cnt_win;
                kept     <= 1'b1;
              end
              if (sub > 3'd1 || (sub == 3'd1 && !keep && !kept)) begin
                sub <= sub - 3'd1;
              end else begin
                // Second review, case 2: preset the fine code from this band's count; the
                // amplitude is calibrated again there before the loop closes.
                st       <= S_RECAL;
                sub      <= 3'd3;
                tail_res <= 4'd0;
                tail_q   <= 4'd8;
                l_load   <= 1'b1;
                l_band   <= band_p;
                l_ptrim  <= ptrim_of(k_ptrim, band_p);
                l_acc    <= {fine_pc, 10'd0};
              end
            end
          end

          // ---- closed loop, top gear, until the track gear; hops on a clamp or far code -----
          S_CLOSE, S_WCLOSE: begin
            osc_en    <= 1'b1;
            div_rst_n <= 1'b1;
            if (st == S_WCLOSE && !l_en) begin
              // Wake: the detectors run half a reference period after the first divided edge.
              if (en_det_s) begin
                l_en     <= 1'b1;
                l_freeze <= 1'b1;
                tmr      <= '0;
              end else if (tmr == 10'(T_DET)) begin
                st     <= S_FAIL;
                fail_q <= 1'b1;
              end
            end else begin
              l_en <= 1'b1;
              // Wake release rule (second review, case 1): first reversal or 32 decisions.
              if (l_freeze && (rev || ndec >= 6'(N_REL - 2))) begin
                l_freeze <= 1'b0;
                released <= 1'b1;
              end
              if (l_freeze && ndec != 6'd63) ndec <= ndec + 6'd2;
              if (tmr >= 10'(T_GUARD) && (fine_edge || (gear == 2'd3 && far))
                  && (st == S_CLOSE || fine_edge)) begin
                // Hop one band that way; an end band that clamps fails (DR-4).
                if (can_hop && hops != 2'd2) begin
                  st       <= S_CLOSE;
                  hops     <= hops + 2'd1;
                  l_load   <= 1'b1;
                  l_freeze <= 1'b0;
                  l_band   <= dir_up ? band + 4'd1 : band - 4'd1;
                  l_ptrim  <= ptrim_of(k_ptrim, dir_up ? band + 4'd1 : band - 4'd1);
                  l_acc    <= {fine_ctr, 10'd0};
                  tmr      <= '0;
                end else if (fine_edge) begin
                  st     <= S_FAIL;
                  fail_q <= 1'b1;
                  l_en   <= 1'b0;
                end else begin
                  st     <= stby_l ? S_STBY : S_LOCK;     // far at an end band: lock there
                  lock_q <= !stby_l;
                  lol_q  <= 1'b0;
                  tmr    <= '0;
                end
              end else if (tmr >= 10'(T_GUARD) && gear == 2'd3 && !l_freeze) begin
                st     <= stby_l ? S_STBY : S_LOCK;
                lock_q <= !stby_l;
                lol_q  <= 1'b0;
                tmr    <= '0;
              end else if (tmr == 10'(T_ACQ)) begin
                st       <= S_SEARCH;                      // no lock: search again
                sub      <= 3'd4;
                band_res <= 4'd0;
                lol_q    <= 1'b1;
                l_en     <= 1'b0;
                l_freeze <= 1'b0;
                tmr      <= '0;
              end else if (st == S_WCLOSE && released && run_long) begin
                st       <= S_SEARCH;                      // lol after the mask's release
                sub      <= 3'd4;
                band_res <= 4'd0;
                lol_q    <= 1'b1;
                l_en     <= 1'b0;
                tmr      <= '0;
              end
            end
          end

          // ---- locked: counter windows, top-gear runs, clamp hops; standby after a re-centre --
          S_LOCK: begin
            l_en <= 1'b1;
            if (tmr == 10'd0) win0 <= cnt_now;
            if ((run_long && !hop_pend) || (tmr == 10'(T_LOCKW) && (cnt_win > CNT_LOCK + 10'd2
                                                                   || cnt_win < CNT_LOCK - 10'd2))) begin
              st       <= S_SEARCH;
              sub      <= 3'd4;
              band_res <= 4'd0;
              lock_q   <= 1'b0;
              lol_q    <= 1'b1;
              l_en     <= 1'b0;
              tmr      <= '0;
              hop_pend <= 1'b0;
            end else if (hop_pend && (hop_t == 7'(T_RELOCK)
                                      || (hop_t >= 7'(T_GUARD) && fine_edge))) begin
              // Not re-locked in 1 us: lock falls, the loop stays closed and re-acquires.
              st       <= S_CLOSE;
              hops     <= 2'd1;
              lock_q   <= 1'b0;
              lol_q    <= 1'b1;
              tmr      <= '0;
              hop_pend <= 1'b0;
              n_late   <= (&n_late) ? n_late : n_late + 8'd1;
            end else if (!hop_pend && fine_edge && can_hop) begin
              // RR-3: hop toward the clamp, the code pre-corrected by the pair's step (AR-8).
              hop_pend <= 1'b1;
              hop_t    <= '0;
              hop_rev  <= '0;
              hop_up   <= dir_up;
              hop_pair <= dir_up ? band : pair_dn;
              l_load   <= 1'b1;
              l_band   <= dir_up ? band + 4'd1 : band - 4'd1;
              l_ptrim  <= ptrim_of(k_ptrim, dir_up ? band + 4'd1 : band - 4'd1);
              l_acc    <= {land, 10'd0};
              n_hops   <= (&n_hops) ? n_hops : n_hops + 8'd1;
            end else begin
              if (tmr == 10'(T_LOCKW)) begin
                cnt_last <= cnt_win;
                tmr      <= '0;
              end
              if (hop_pend) begin
                // Re-locked once the integral reverses about the new code as often as a gear's
                // shift asks: a drift in lock keeps the loop in the top gears, never the track.
                hop_t <= hop_t + 7'd1;
                if (hop_t >= 7'(T_GUARD) && rev) hop_rev <= hop_rev + 3'd1;
                if (hop_t >= 7'(T_GUARD) && (gear == 2'd3 || hop_rev == 3'(N_RELOCK))) begin
                  // Re-locked: the code from the clamp's end is this pair's step.
                  hop_pend <= 1'b0;
                  if (hop_up) begin
                    meas_up[hop_pair] <= 10'd1023 - fine;
                    ok_up[hop_pair]   <= 1'b1;
                    last_up           <= 10'd1023 - fine;
                    any_up            <= 1'b1;
                  end else begin
                    meas_dn[hop_pair] <= fine;
                    ok_dn[hop_pair]   <= 1'b1;
                    last_dn           <= fine;
                    any_dn            <= 1'b1;
                  end
                end
              end else if (stby_l) begin
                if (far && can_hop) begin
                  // AR-1: re-centre with the loop closed before the codes are stored.
                  st      <= S_CLOSE;
                  hops    <= 2'd1;
                  lock_q  <= 1'b0;
                  l_load  <= 1'b1;
                  l_band  <= dir_up ? band + 4'd1 : band - 4'd1;
                  l_ptrim <= ptrim_of(k_ptrim, dir_up ? band + 4'd1 : band - 4'd1);
                  l_acc   <= {fine_ctr, 10'd0};
                  tmr     <= '0;
                end else begin
                  st     <= S_STBY;
                  lock_q <= 1'b0;
                  tmr    <= '0;
                end
              end
            end
          end

          // ---- standby: codes held (band, integral with fraction, ptrim, tail_trim) -----------
          S_STBY: begin
            l_en      <= 1'b0;
            l_freeze  <= 1'b0;
            osc_en    <= 1'b0;
            div_rst_n <= 1'b0;
            lock_q    <= 1'b0;
            stby_l    <= 1'b0;
            if (tmr >= 10'(T_DWELL - 1) && !stby_s && !stby_reg) begin
              st    <= S_WAKE;
              tmr   <= '0;
              retry <= 1'b0;
              cold  <= 1'b0;
              hops  <= '0;
            end
          end

          S_REFLOST: begin
            l_en <= 1'b0;
            if (!ref_lost_s) begin
              st       <= S_SEARCH;
              sub      <= 3'd4;
              band_res <= 4'd0;
              tmr      <= '0;
            end
          end

          S_FAIL: begin
            l_en     <= 1'b0;
            l_freeze <= 1'b0;
            lock_q   <= 1'b0;
            fail_q   <= 1'b1;
          end

          default: st <= S_OFF;
        endcase
      end
    end
  end

  // ---- outputs --------------------------------------------------------------------------------
  // The fdiv-domain detector acts at once: with the reference gone clk_dig does not run (DR-5).
  assign hold     = hold_l | ref_lost_f;
  assign lock     = lock_q & ~ref_lost_f;
  assign lol      = lol_q | ref_lost_f;
  assign ref_lost = ref_lost_f;
  assign fail     = fail_q;
  assign state    = st;
  assign tail_trim = tail_out;

  // ---- status to pclk -------------------------------------------------------------------------
  assign c_status = {9'd0, gear, ref_lost_f, fine_edge, fail_q, lol_q | ref_lost_f,
                     lock_q & ~ref_lost_f, tail_trim, 1'b0, ptrim, band, st};
  assign c_fine   = {6'd0, cnt_last, 6'd0, fine};
  assign c_hops   = {15'd0, hop_pend, n_late, n_hops};
  pll_sync2 #(.W(32), .INIT(32'd0)) u_s_stat (.clk(pclk), .rst_n(presetn), .d(c_status), .q(s_status));
  pll_sync2 #(.W(32), .INIT(32'd0)) u_s_fine (.clk(pclk), .rst_n(presetn), .d(c_fine), .q(s_fine));
  pll_sync2 #(.W(32), .INIT(32'd0)) u_s_hops (.clk(pclk), .rst_n(presetn), .d(c_hops), .q(s_hops));

endmodule
