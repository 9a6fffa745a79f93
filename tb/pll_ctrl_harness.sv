// Harness of the logic's bench (bench rtl): the reference and clk_dig = ref/2, the divided clock
// at the period the loop model sets, APB clock, and the wake cell's detector enable. The loop
// model (tb/pll_ctrl_cases.py) drives the rest through cocotb.
`timescale 1ns / 1fs
module pll_ctrl_harness;
  // set by the cases
  integer tref_fs  = 4000000;       // reference period
  integer tdiv_fs  = 2000000;       // half period of fdiv
  reg     ref_on   = 1'b1;          // 0: the reference stops (clk_dig with it)
  reg     fdiv_run = 1'b0;          // divider out of reset and driven (or self-oscillating)
  // Unknown at time 0, then asserted: an X-to-0 edge reaches every asynchronous reset.
  reg        rst_n, presetn;
  initial #0.1 begin
    rst_n = 1'b0;
    presetn = 1'b0;
  end
  reg [1:0]  bb = 2'b00;
  reg        swing_hi = 1'b0, swing_ok = 1'b0, stby = 1'b0;
  reg        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  reg [5:0]  paddr = 6'd0;
  reg [31:0] pwdata = 32'd0;

  reg clk_ref = 1'b0, clk_dig = 1'b0, fdiv = 1'b0, pclk = 1'b0;
  always begin
    #(tref_fs * 0.5e-6);
    if (ref_on) clk_ref = ~clk_ref;
  end
  always @(posedge clk_ref) clk_dig <= ~clk_dig;          // ref_in's kit flop
  always #5 pclk = ~pclk;                                  // 100 MHz
  always begin
    if (fdiv_run) begin
      #(tdiv_fs * 1.0e-6);
      fdiv = ~fdiv;
    end else begin
      fdiv = 1'b0;
      @(fdiv_run);
    end
  end

  wire [31:0] prdata;
  wire        pready, pslverr;
  wire [9:0]  fine;
  wire [3:0]  band, state;
  wire [2:0]  ptrim;
  wire [3:0]  tail_trim;
  wire        osc_en, div_rst_n, hold, cp_en, fine_edge, lock, lol, fail, ref_lost;
  wire [1:0]  gear;

  // Wake cell: detectors enabled half a reference period after the first divided edge.
  reg seen = 1'b0, en_det = 1'b0;
  always @(posedge fdiv or negedge div_rst_n)
    if (!div_rst_n) seen <= 1'b0;
    else            seen <= 1'b1;
  always @(seen)
    if (!seen) en_det = 1'b0;
    else begin
      #(tref_fs * 0.5e-6);
      en_det = seen;
    end

  pll_ctrl u (
    .clk_dig, .rst_n, .fdiv, .bb, .swing_hi, .swing_ok, .en_det, .stby,
    .tm_preset(1'b0), .loop_en(1'b0), .preset_load(1'b0), .preset_band(4'd0),
    .preset_ptrim(3'd0), .preset_acc(20'd0), .preset_tail(4'd0),
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .fine, .band, .ptrim, .tail_trim, .osc_en, .div_rst_n, .hold, .cp_en,
    .fine_edge, .gear, .lock, .lol, .fail, .ref_lost, .state);
endmodule
