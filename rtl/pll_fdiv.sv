// fdiv domain: free-running Gray counter of divided edges, and the reference-loss detector.

// Simulation only (Icarus, d_cosim): 1 ps precision resolves a 2.5 ps analog step.
`timescale 1ns / 1ps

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
