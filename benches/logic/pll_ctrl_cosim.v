// d_cosim wrapper of pll_ctrl for ngspice (XSPICE d_cosim with Icarus: simulation="ivlng").
//
// ivlng connects the top module's ports in declaration order, each vector MSB first, so the
// wrapper has one input and one output vector and the SPICE instance lists its pins in the
// order of the comments below (pin 0 of the d_cosim instance is the MSB).
//
//   in  [8:0]  = {swing_hi, swing_ok, fdiv, loop_en, preset_load, rst_n, bb[1], bb[0], clk_dig}
//   out [25:0] = {fine[9:0], band[3:0], ptrim[2:0], hold, cp_en, fine_edge, gear[1:0],
//                 tail_trim[3:0]}
//
// tail_trim sits last (pins 22-25, tail_trim[3] first), so a deck that lists only pins 0-21
// keeps its order: d_cosim warns of the count and drops the outputs past its last pin.
//
// Presets come per run as plusargs in the model's sim_args, after the .vvp file (ngspice lowers
// their case, so the names are lower case): +band=N +ptrim=N +tail=N and either +acc=N (the
// accumulator in 1/1024 LSB, 0 .. 1048575) or +fine=X.Y (a real fine code, 0 .. 1023.999). Unset
// ones keep the reset presets: band 8, ptrim 4, tail_trim 8, fine 512.0. Band, ptrim and fine
// reach pll_ctrl on preset_load; tail_trim follows preset_tail from reset's release.
// Until pll_ctrl has taken that load, the wrapper's outputs carry the presets (fine: the integer
// part) with the loop open, so the analog sits at the preset codes from the first output on, one
// model delay after time 0: the run starts at its preset, and the slow settling of a code step
// (the fine varactor's coupling node) is the same in every run that starts this way.
//
// swing_hi, swing_ok (osc_pk) and fdiv (div_out) are the IP's own nets. With +view:FILE the
// wrapper writes the logic's view of them at each clk_dig rise (time ns, osc_en, div_rst_n,
// swing_hi and swing_ok after their synchroniser, ref_lost, lol, the fdiv counter): a bench reads
// it to show that the logic saw them.
//
// d_cosim starts every input at 0, so rst_n is low (reset asserted) from time 0.
`timescale 1ns / 1ps
module pll_ctrl_cosim (in, out);
  input  wire [8:0]  in;
  output wire [25:0] out;

  wire        swing_hi    = in[8];
  wire        swing_ok    = in[7];
  wire        fdiv        = in[6];
  wire        loop_en     = in[5];
  wire        preset_load = in[4];
  wire        rst_n       = in[3];
  wire [1:0]  bb          = in[2:1];
  wire        clk_dig     = in[0];

  reg  [3:0]  preset_band  = 4'd8;
  reg  [2:0]  preset_ptrim = 3'd4;
  reg  [19:0] preset_acc   = 20'h80000;
  reg  [3:0]  preset_tail  = 4'd8;

  integer     arg;
  real        fine_arg;
  integer     view = 0;
  reg [8*64-1:0] view_name;
  initial begin
    if ($value$plusargs("view:%s", view_name)) view = $fopen(view_name, "w");
    if ($value$plusargs("band=%d", arg))  preset_band  = arg[3:0];
    if ($value$plusargs("ptrim=%d", arg)) preset_ptrim = arg[2:0];
    if ($value$plusargs("acc=%d", arg))   preset_acc   = arg[19:0];
    if ($value$plusargs("tail=%d", arg))  preset_tail  = arg[3:0];
    if ($value$plusargs("fine=%f", fine_arg)) begin
      // Rounded to the nearest 1/1024 LSB, kept inside the clamps.
      if (fine_arg < 0.0) fine_arg = 0.0;
      if (fine_arg > 1023.999) fine_arg = 1023.999;
      preset_acc = $rtoi(fine_arg * 1024.0 + 0.5);
    end
    $display("pll_ctrl_cosim: presets band %0d ptrim %0d tail %0d acc %0d (fine %.4f)",
             preset_band, preset_ptrim, preset_tail, preset_acc, preset_acc / 1024.0);
  end

  wire [9:0] fine;
  wire [3:0] band;
  wire [2:0] ptrim;
  wire [3:0] tail_trim;
  wire       hold, cp_en, fine_edge;
  wire [1:0] gear;
  wire [31:0] prdata;
  wire        pready, pslverr, osc_en, div_rst_n, lock, lol, fail, ref_lost;
  wire [3:0]  state;

  // tm_preset strap: the specification's loop run starts from preset codes and voltages, and
  // cold start, calibration and wake are the model's; so the sequencer rests while the counter,
  // the reference-loss detector and the swing synchroniser run on the IP's nets. No wake cell
  // yet: en_det high, stby low.
  pll_ctrl u_ctrl (
    .clk_dig, .rst_n, .fdiv, .bb, .swing_hi, .swing_ok, .en_det(1'b1),
    .stby(1'b0), .tm_preset(1'b1), .loop_en, .preset_load,
    .preset_band, .preset_ptrim, .preset_acc, .preset_tail,
    .pclk(clk_dig), .presetn(rst_n), .psel(1'b0), .penable(1'b0), .pwrite(1'b0),
    .paddr(6'd0), .pwdata(32'd0), .prdata, .pready, .pslverr,
    .fine, .band, .ptrim, .tail_trim, .osc_en, .div_rst_n, .hold, .cp_en,
    .fine_edge, .gear, .lock, .lol, .fail, .ref_lost, .state
  );

  always @(posedge clk_dig)
    if (view != 0) begin
      $fdisplay(view, "%0.3f %b %b %b %b %b %b %0d", $realtime, osc_en, div_rst_n,
                u_ctrl.swing_hi_s, u_ctrl.swing_ok_s, ref_lost, lol, u_ctrl.cnt_now);
      $fflush(view);
    end

  // set on the clk_dig edge where pll_ctrl takes its preset load
  reg loaded = 1'b0;
  always @(posedge clk_dig) if (rst_n && preset_load) loaded <= 1'b1;

  assign out = loaded ? {fine, band, ptrim, hold, cp_en, fine_edge, gear, tail_trim}
                      : {preset_acc[19:10], preset_band, preset_ptrim, 1'b1, 1'b0, 1'b0, 2'd0,
                         preset_tail};
endmodule
