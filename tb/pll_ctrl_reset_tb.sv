// Reset test of the whole logic (architecture, "Logic": every output defined from reset).
// The reset is asynchronous, so no clock and no known input is needed for known outputs.
// unknown_outputs counts the output ports seen X or Z at any check after the first assertion.
`timescale 1ns/1ps
module pll_ctrl_reset_tb;
  logic        clk_dig = 1'b0, pclk = 1'b0, fdiv = 1'b0;
  logic        rst_n, presetn;                  // X until asserted
  logic [1:0]  bb;
  logic        swing_hi, swing_ok, en_det, stby;
  logic        tm_preset, loop_en, preset_load;
  logic [3:0]  preset_band;
  logic [2:0]  preset_ptrim;
  logic [19:0] preset_acc;
  logic [3:0]  preset_tail;
  logic        psel, penable, pwrite;
  logic [5:0]  paddr;
  logic [31:0] pwdata;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [9:0]  fine;
  logic [3:0]  band;
  logic [2:0]  ptrim;
  logic [3:0]  tail_trim;
  logic        osc_en, div_rst_n, hold, cp_en, fine_edge, lock, lol, fail, ref_lost;
  logic [1:0]  gear;
  logic [3:0]  state;

  pll_ctrl dut (.*);

  bit ck_run = 0, ref_run = 1;
  always #4    if (ck_run && ref_run) clk_dig = ~clk_dig;     // 125 MHz
  always #2    if (ck_run) fdiv = ~fdiv;                      // 250 MHz
  always #5    if (ck_run) pclk = ~pclk;                      // 100 MHz

  // One bit a port: 1 when that port holds an X or Z bit.
  function automatic logic [20:0] unknown_ports();
    unknown_ports = {$isunknown(prdata), $isunknown(pready), $isunknown(pslverr),
                     $isunknown(fine), $isunknown(band), $isunknown(ptrim), $isunknown(tail_trim),
                     $isunknown(osc_en), $isunknown(div_rst_n), $isunknown(hold),
                     $isunknown(cp_en), $isunknown(fine_edge), $isunknown(lock), $isunknown(lol),
                     $isunknown(fail), $isunknown(ref_lost), $isunknown(gear),
                     $isunknown(state), 3'b000};
  endfunction

  logic [20:0] seen = '0;                        // ports ever unknown after the assertion
  int fails = 0;
  bit ok;
  task automatic check(input string name, input bit pass);
    $display("CHECK %s %s", name, pass ? "pass" : "fail");
    if (!pass) fails++;
  endtask
  task automatic sample(inout bit ok);
    logic [20:0] u;
    u = unknown_ports();
    seen |= u;
    ok &= (u == '0);
  endtask

  initial begin
    #5;
    check("outputs_unknown_before_reset", unknown_ports() != '0);   // the test sees X
    rst_n = 1'b0; presetn = 1'b0;               // assert, no clock edge at all
    #1;
    ok = 1; sample(ok);
    check("outputs_known_async_reset_no_clock", ok);
    check("reset_values", fine == 10'd512 && band == 4'd8 && hold && !cp_en && !osc_en
                          && !div_rst_n && !lock && !fail && state == 4'd0 && tail_trim == 4'd8);
    // Clocks run, inputs still unknown, reset held.
    ck_run = 1;
    ok = 1;
    repeat (20) begin #3.3; sample(ok); end
    check("outputs_known_clocks_in_reset", ok);

    // Known inputs; the release between edges (synchronous release by the level above).
    bb = 2'b01; swing_hi = 0; swing_ok = 1; en_det = 0; stby = 0;
    tm_preset = 0; loop_en = 0; preset_load = 0;
    preset_band = 4'd3; preset_ptrim = 3'd2; preset_acc = 20'h12345; preset_tail = 4'd5;
    psel = 0; penable = 0; pwrite = 0; paddr = '0; pwdata = '0;
    @(negedge clk_dig) rst_n = 1'b1;
    @(negedge pclk) presetn = 1'b1;
    ok = 1;
    repeat (600) begin
      @(negedge clk_dig);
      bb = 2'($urandom_range(3));
      swing_hi = 1'($urandom_range(1));
      sample(ok);
    end
    check("outputs_known_after_release", ok);
    check("sequencer_left_reset", state != 4'd0 && osc_en);
    // An APB read of the status word.
    @(negedge pclk) begin psel = 1; paddr = 6'h24; end
    @(negedge pclk) penable = 1;
    @(negedge pclk) begin psel = 0; penable = 0; end
    ok = 1; sample(ok);
    check("outputs_known_after_read", ok && !pslverr);

    // The reference stops: clk_dig still, fdiv runs (DR-5).
    ref_run = 0;
    ok = 1;
    repeat (40) begin #2.1; sample(ok); end
    check("outputs_known_no_reference", ok && ref_lost && hold && !lock && lol);
    ref_run = 1;

    // Reset asserted again mid-run, between edges: outputs return at once.
    #1.3 rst_n = 1'b0; presetn = 1'b0;
    #0.5;
    ok = 1; sample(ok);
    check("async_reassert", ok && fine == 10'd512 && hold && !cp_en && !osc_en && state == 4'd0
                            && !ref_lost && tail_trim == 4'd8);
    $display("unknown_outputs = %0d", $countones(seen));
    $finish;
  end
endmodule
