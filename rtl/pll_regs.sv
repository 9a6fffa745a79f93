// APB-lite registers on pclk (map: wink-lock registers). No wait states; an unmapped address
// answers pslverr.

// Simulation only (Icarus, d_cosim): 1 ps precision resolves a 2.5 ps analog step.
`timescale 1ns / 1ps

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
