// Directed test of the sequencer's start (pll_ctrl), for tb/run.sh.
`timescale 1ns/1ps
module pll_ctrl_start_tb;
  localparam int T_FST = 375;                        // fast-start wait, clk_dig cycles
  localparam logic [3:0] S_START = 4'd1, S_CLOSE = 4'd4, S_STBY = 4'd6, S_WAKE = 4'd7,
                         S_REARM = 4'd9;

  logic        clk_dig = 1'b0, pclk = 1'b0, fdiv = 1'b0;
  logic        rst_n, presetn;
  logic [1:0]  bb = 2'b01;                           // two reversals a cycle: gears down fast
  logic        swing_hi = 1'b0, swing_ok = 1'b0, en_det = 1'b0, stby = 1'b0;
  logic        tm_preset = 1'b0, loop_en = 1'b0, preset_load = 1'b0;
  logic [3:0]  preset_band = 4'd8;
  logic [2:0]  preset_ptrim = 3'd4;
  logic [19:0] preset_acc = 20'h80000;
  logic [3:0]  preset_tail = 4'd8;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [5:0]  paddr = 6'd0;
  logic [31:0] pwdata = 32'd0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [9:0]  fine;
  logic [3:0]  band, tail_trim, state;
  logic [2:0]  ptrim;
  logic        osc_en, div_rst_n, hold, cp_en, fine_edge, lock, lol, fail, ref_lost;
  logic [1:0]  gear;

  pll_ctrl dut (.*);

  always #4 clk_dig = ~clk_dig;                      // 125 MHz
  always #2 fdiv = ~fdiv;                            // 250 MHz: on target
  always #5 pclk = ~pclk;                            // 100 MHz

  int cyc;                                           // clk_dig edges since reset's release
  always @(posedge clk_dig) if (rst_n === 1'b1) cyc++;

  int fails = 0;
  int c_rise, c_fall, c_rel;
  bit st_ok, open_ok, seen_rearm;
  task automatic check(input string name, input bit ok);
    $display("CHECK %s %s", name, ok ? "pass" : "fail");
    if (!ok) fails++;
  endtask

  task automatic apb_write(input logic [5:0] a, input logic [31:0] d);
    @(negedge pclk) begin psel = 1; pwrite = 1; paddr = a; pwdata = d; end
    @(negedge pclk) penable = 1;
    @(negedge pclk) begin psel = 0; penable = 0; pwrite = 0; end
  endtask

  // Reset, MODE written, then rst_n released between clk_dig edges.
  task automatic restart(input logic [31:0] mode);
    rst_n = 1'b0; presetn = 1'b0; stby = 1'b0; swing_ok = 1'b0;
    #20;
    @(negedge pclk) presetn = 1'b1;
    if (mode != 0) apb_write(6'h00, mode);
    @(negedge clk_dig) begin rst_n = 1'b1; cyc = 0; end
  endtask

  // First cycle with osc_en high; st_ok: state stays `want` while waiting, open_ok: loop open.
  task automatic first_rise(input logic [3:0] want, input int limit);
    c_rise = -1; st_ok = 1; open_ok = 1;
    while (c_rise < 0 && cyc < limit) begin
      @(negedge clk_dig);
      if (osc_en) c_rise = cyc;
      else begin
        if (cyc > 3 && state != want) st_ok = 0;
        if (cp_en || !hold) open_ok = 0;
      end
    end
  endtask

  task automatic wait_state(input logic [3:0] s, input int limit);
    while (state != s && cyc < limit) @(negedge clk_dig);
  endtask

  initial begin
    #200000;
    check("start_tb_finished", 0);
    $finish;
  end

  initial begin
    // ---- auto: osc_en waits for the bias's fast start ----------------------------------------
    restart(32'd0);
    first_rise(S_START, 1000);
    $display("INFO auto: osc_en first high %0d cycles after reset's release", c_rise);
    check("auto_osc_en_waits_fast_start", c_rise >= T_FST && c_rise <= T_FST + 4);
    check("auto_state_cold_start_in_wait", st_ok && open_ok);

    // ---- dead first try: the re-arm's retry does not wait again ---------------------------------
    seen_rearm = 0;
    while (osc_en && cyc < 1000) @(negedge clk_dig);
    c_fall = cyc;
    while (!osc_en && cyc < 1000) begin
      @(negedge clk_dig);
      if (state == S_REARM) seen_rearm = 1;
    end
    $display("INFO re-arm: osc_en low %0d cycles", cyc - c_fall);
    check("rearm_no_wait", seen_rearm && osc_en && cyc - c_fall <= 8);
    swing_ok = 1'b1;                                   // the retry starts

    // ---- close, then standby: wake does not wait ----------------------------------------------
    wait_state(S_CLOSE, 3000);
    stby = 1'b1;
    wait_state(S_STBY, 4000);
    repeat (10) @(negedge clk_dig);
    check("standby_reached", state == S_STBY && !osc_en);
    stby = 1'b0;
    c_rel = cyc;
    while (!osc_en && cyc < c_rel + 400) @(negedge clk_dig);
    $display("INFO wake: osc_en high %0d cycles after the standby request fell", cyc - c_rel);
    check("wake_no_wait", osc_en && state == S_WAKE && cyc - c_rel <= 8);

    // ---- manual, loop closed: osc_en and the close wait too -----------------------------------
    restart(32'd5);                                    // manual, man_close
    first_rise(4'd12, 1000);
    $display("INFO manual: osc_en first high %0d cycles after reset's release", c_rise);
    check("manual_osc_en_waits_fast_start", c_rise >= T_FST && c_rise <= T_FST + 4);
    check("manual_loop_open_in_wait", st_ok && open_ok);
    repeat (4) @(negedge clk_dig);
    check("manual_loop_closes_after", cp_en && !hold && osc_en && div_rst_n);
    $finish;
  end
endmodule
