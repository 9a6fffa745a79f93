// Top: sequencer, band search, amplitude calibration, lock, standby and wake.
//
// Clock domains: clk_dig (ref/2, 125 MHz) runs the loop and the sequencer; fdiv runs the
// frequency counter and the reference-loss detector; pclk runs the registers. Crossings:
// the fdiv count in Gray code, everything else through two-flop synchronisers (pll_sync2).
// Register map: wink-lock registers.

// Simulation only (Icarus, d_cosim): 1 ps precision resolves a 2.5 ps analog step.
`timescale 1ns / 1ps

module pll_ctrl #(
  // Reset values of the tables: the model's fits (wink-lock registers, "Reset values").
  parameter logic [47:0] PTRIM_RESET   = 48'h4926DB6DB924,   // ptrim 4 in bands 0-3, 3 in 4-11, 2 in 12-15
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
