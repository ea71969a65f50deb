`timescale 1ns / 1ps

module codes (
  input  logic        clk,
  input  logic        rst_n,
  // writes, one source a phase
  input  logic        set_band,
  input  logic        set_m,
  input  logic        set_r,
  input  logic [3:0]  band_d,
  input  logic [11:0] fine_m_d,
  input  logic [11:0] fine_r_d,
  // the dac's lines, straight from one bank of flip-flops
  output logic [3:0]  band,
  output logic [15:0] dac_m,
  output logic [15:0] dac_r,
  // the words as the lines carry them
  output logic [11:0] fine_m,
  output logic [11:0] fine_r
);

  localparam logic [3:0]  BAND_RESET = 4'd8;
  localparam logic [11:0] FINE_RESET = 12'd2048;

  logic [15:0] split_m, split_r, reset_lines;
  dac_split u_split_m (.word(fine_m_d), .lines(split_m));
  dac_split u_split_r (.word(fine_r_d), .lines(split_r));
  dac_split u_split_0 (.word(FINE_RESET), .lines(reset_lines));

  // band and lines on one edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band  <= BAND_RESET;
      dac_m <= reset_lines;
      dac_r <= reset_lines;
    end else begin
      if (set_band) band  <= band_d;
      if (set_m)    dac_m <= split_m;
      if (set_r)    dac_r <= split_r;
    end

  // words back from the lines
  function automatic logic [11:0] join_lines(input logic [15:0] lines);
    logic [2:0] upper;
    upper = '0;
    for (int k = 9; k < 16; k++) upper = upper + 3'(lines[k]);
    return {upper, lines[8:0]};
  endfunction

  assign fine_m = join_lines(dac_m);
  assign fine_r = join_lines(dac_r);

endmodule
