// Directed test of the integral path (pll_loop), for tb/run.sh.
`timescale 1ns/1ps
module pll_ctrl_directed_tb;
  logic        clk_dig = 1'b0;
  logic        rst_n = 1'b0;
  logic [1:0]  bb = 2'b00;
  logic        loop_en = 1'b0, preset_load = 1'b0;
  logic [3:0]  preset_band = 4'd8;
  logic [2:0]  preset_ptrim = 3'd4;
  logic [19:0] preset_acc = 20'h80000;
  logic [9:0]  fine;
  logic [3:0]  band;
  logic [2:0]  ptrim;
  logic        hold, cp_en, fine_edge;
  logic [1:0]  gear;
  logic        freeze = 1'b0, rev;
  logic [63:0] ki_seg = {8{8'd32}};                 // top gear 256 in every segment
  logic [7:0]  ki1 = 8'd16, ki2 = 8'd4, ki3 = 8'd1;
  int          ki0 = 256;

  pll_loop dut (.*);

  always #4 clk_dig = ~clk_dig;                        // 125 MHz

  int fails = 0;
  // Work variables of the cases below (module-level: Icarus has no automatic block variables).
  int sum, lo, hi, cyc, n;
  bit never_low, never_high, edge_seen;
  int t_shift[4];
  logic [1:0] g_last;
  logic [19:0] a;
  task automatic check(input string name, input bit ok);
    $display("CHECK %s %s", name, ok ? "pass" : "fail");
    if (!ok) fails++;
  endtask

  // Inputs change on the falling edge; the design samples on the rising edge.
  task automatic preset(input logic [19:0] acc);
    @(negedge clk_dig);
    loop_en = 1'b0; preset_acc = acc; preset_load = 1'b1;
    @(negedge clk_dig);
    preset_load = 1'b0;
  endtask

  initial begin
    #10 @(negedge clk_dig) rst_n = 1'b1;

    // ---- presets reach the outputs; open loop holds -----------------------------------------
    preset_band = 4'd11; preset_ptrim = 3'd6;
    preset(20'h80100);                                 // 512.25
    check("preset_codes", band == 4'd11 && ptrim == 3'd6 && hold && !cp_en);

    // ---- sigma-delta mean with dither: 512.25 over 1024 cycles --------------------------------
    begin : sd_mean
      sum = 0; lo = 1023; hi = 0;
      repeat (1024) begin
        @(negedge clk_dig);
        sum += fine;
        if (fine < lo) lo = fine;
        if (fine > hi) hi = fine;
      end
      $display("INFO sigma-delta mean %.4f (512.25 set), codes %0d..%0d", sum / 1024.0, lo, hi);
      check("sd_mean", sum / 1024.0 > 512.24 && sum / 1024.0 < 512.26 && lo == 512 && hi == 513);
    end

    // ---- upper clamp: at 1023.9 with the loop pushing up; dither on --------------------------
    preset(20'hFFF00);                                 // 1023.75
    loop_en = 1'b1; bb = 2'b11;
    begin : top
      never_low = 1'b1; edge_seen = 1'b0;
      repeat (200) begin
        @(negedge clk_dig);
        if (fine < 10'd1023) never_low = 1'b0;          // a wrap would show as a small code
        if (fine_edge) edge_seen = 1'b1;
      end
      check("upper_clamp_no_wrap", never_low);
      check("upper_clamp_fine_edge", edge_seen && fine_edge);
      check("upper_clamp_acc", dut.acc == 20'hFFFFF);
    end
    // Turning back down leaves the clamp: fine_edge falls, the code moves down.
    bb = 2'b00;
    repeat (200) @(negedge clk_dig);
    // 200 cycles of 00 in top gear move 400 KI_G0 / 1024 codes down (8 codes of margin).
    check("upper_release", !fine_edge && fine < 10'd1023
                           && fine > 1023 - (400 * ki0) / 1024 - 8);

    // ---- lower clamp: at 0.1 with the loop pushing down ----------------------------------------
    bb = 2'b00;
    preset(20'h00066);                                 // 0.1
    loop_en = 1'b1;
    begin : bottom
      never_high = 1'b1; edge_seen = 1'b0;
      repeat (200) begin
        @(negedge clk_dig);
        if (fine > 10'd1) never_high = 1'b0;            // a wrap would show as a large code
        if (fine_edge) edge_seen = 1'b1;
      end
      check("lower_clamp_no_wrap", never_high && fine == 10'd0);
      check("lower_clamp_fine_edge", edge_seen && fine_edge);
      check("lower_clamp_acc", dut.acc == 20'h00000);
    end

    // ---- gear schedule: a limit cycle of reversals --------------------------------------------
    // Decisions 1,1,0,0 per two cycles: one reversal per cycle, the accumulator swinging about
    // its centre. Gears must step 0 -> 1 -> 2 -> 3 after 4 reversals each.
    preset(20'h80000);
    loop_en = 1'b1;
    begin : gears
      cyc = 0;
      g_last = 2'd0;
      foreach (t_shift[i]) t_shift[i] = -1;
      t_shift[0] = 0;
      repeat (40) begin
        bb = (cyc % 2 == 0) ? 2'b11 : 2'b00;
        @(negedge clk_dig);
        cyc++;
        if (gear != g_last) begin
          t_shift[gear] = cyc;
          g_last = gear;
        end
      end
      $display("INFO gear shifts at cycles 1:%0d 2:%0d 3:%0d", t_shift[1], t_shift[2], t_shift[3]);
      check("gears_down_on_reversals", gear == 2'd3 && t_shift[1] > 0 && t_shift[2] > t_shift[1]
                                       && t_shift[3] > t_shift[2]);
      // In gear 3 the swing is 2 steps of 1/1024 about the loaded mean: near 512.0.
      // The toggling centre drifts by up to one top-gear step pair as the gears shift.
      check("mean_loaded", dut.acc > 20'h80000 - (2 * ki0 + 172)
                           && dut.acc < 20'h80000 + (2 * ki0 + 172));
    end

    // ---- gear up on a same-sign run ----------------------------------------------------------
    begin : gearup
      n = 0;
      bb = 2'b11;
      while (gear == 2'd3 && n < 100) begin
        @(negedge clk_dig);
        n++;
      end
      $display("INFO gear 3 -> %0d after %0d cycles of same-sign pairs", gear, n);
      check("gear_up_after_run", gear == 2'd2 && n >= 15 && n <= 17);
      repeat (60) @(negedge clk_dig);
      check("gear_up_to_top", gear == 2'd0);
    end

    // ---- opening the loop freezes the integral and returns to top gear ------------------------
    begin : openloop
      @(negedge clk_dig);
      loop_en = 1'b0;
      @(negedge clk_dig);
      a = dut.acc;
      repeat (20) @(negedge clk_dig);
      check("open_freezes", dut.acc == a && hold && !cp_en && gear == 2'd0);
    end

    // ---- wake release rule: closed with the integral held, reversals still seen ---------------
    begin : frz
      preset(20'h80000);
      loop_en = 1'b1; freeze = 1'b1; bb = 2'b11;
      repeat (10) @(negedge clk_dig);
      check("freeze_holds", dut.acc == 20'h80000 && cp_en && !hold && gear == 2'd0);
      bb = 2'b01;                                      // the later decision turns
      #1 check("freeze_sees_reversal", rev);
      @(negedge clk_dig);
      freeze = 1'b0; bb = 2'b11;
      @(negedge clk_dig);
      check("release_steps", dut.acc == 20'h80000 + 2 * 256);
      loop_en = 1'b0;
    end

    // ---- top gear per fine segment (AR-1): the step follows the code's segment ------------------
    begin : seg
      ki_seg = {8'd33, 8'd40, 8'd49, 8'd65, 8'd93, 8'd163, 8'd255, 8'd255};   // segment 7 .. 0
      preset(20'h10000);                               // fine 64: segment 0
      loop_en = 1'b1; bb = 2'b11;
      @(negedge clk_dig);
      check("segment0_step", dut.acc == 20'h10000 + 2 * 255 * 8);
      preset(20'hF0000);                               // fine 960: segment 7
      loop_en = 1'b1; bb = 2'b00;
      @(negedge clk_dig);
      check("segment7_step", dut.acc == 20'hF0000 - 2 * 33 * 8);
      loop_en = 1'b0;
    end

    $finish;
  end
endmodule
