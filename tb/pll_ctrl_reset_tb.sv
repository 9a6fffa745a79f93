// Reset test of pll_ctrl (architecture "Logic": every output defined from reset).
// Inputs are left unknown and the clock never toggles: reset is asynchronous, so every output
// must be 0 or 1 from the assertion on. Then the clock runs with known inputs, reset is released
// and the outputs must stay known. Prints "CHECK name pass|fail" lines for tb/run.sh.
`timescale 1ns/1ps
module pll_ctrl_reset_tb;
  logic        clk_dig = 1'b0;
  logic        rst_n;                    // X until asserted
  logic [1:0]  bb;                       // X: no detector yet
  logic        loop_en, preset_load;
  logic [3:0]  preset_band;
  logic [2:0]  preset_ptrim;
  logic [19:0] preset_acc;
  logic [9:0]  fine;
  logic [3:0]  band;
  logic [2:0]  ptrim;
  logic        hold, cp_en, fine_edge;
  logic [1:0]  gear;

  pll_ctrl dut (.*);

  int fails = 0;
  bit ok;
  task automatic check(input string name, input bit ok);
    $display("CHECK %s %s", name, ok ? "pass" : "fail");
    if (!ok) fails++;
  endtask

  // Any X or Z bit makes the XOR reduction X.
  wire known_w = ((^{fine, band, ptrim, hold, cp_en, fine_edge, gear}) !== 1'bx);
  function automatic bit known();
    return known_w;
  endfunction

  initial begin
    #5;
    check("outputs_unknown_before_reset", !known());   // the test sees X when it is there
    rst_n = 1'b0;                                      // assert, no clock edge at all
    #1;
    check("outputs_known_async_reset_no_clock", known());
    check("reset_values", fine == 10'd512 && band == 4'd8 && ptrim == 3'd4 && hold && !cp_en
                           && !fine_edge && gear == 2'd0);
    #20;
    check("outputs_known_reset_held", known());
    // Clock runs, inputs still unknown, reset held: nothing may go unknown.
    fork
      forever #4 clk_dig = ~clk_dig;                   // 125 MHz
    join_none
    #40;
    check("outputs_known_clock_in_reset", known());
    // Known inputs, reset released between edges (synchronous release by the level above).
    bb = 2'b01; loop_en = 1'b0; preset_load = 1'b0;
    preset_band = 4'd3; preset_ptrim = 3'd2; preset_acc = 20'h12345;
    @(negedge clk_dig) rst_n = 1'b1;
    begin : run
      ok = 1'b1;
      repeat (50) begin
        @(negedge clk_dig);
        ok &= known();
      end
      check("outputs_known_after_release_open", ok);
      loop_en = 1'b1;
      repeat (100) begin
        @(negedge clk_dig);
        bb = $urandom_range(3);
        ok &= known();
      end
      check("outputs_known_after_release_closed", ok);
      // Reset asserted again mid-run, between edges: outputs return at once.
      #1 rst_n = 1'b0;
      #0.5;
      check("async_reassert", known() && fine == 10'd512 && hold && !cp_en && gear == 2'd0);
    end
    $finish;
  end
endmodule
