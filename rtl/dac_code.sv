`timescale 1ns / 1ps

module dac_code (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [11:0] fine_m,
  input  logic [11:0] fine_r,
  output logic [15:0] dac_m,
  output logic [15:0] dac_r
);

  logic [15:0] lines_m, lines_r;
  dac_split u_m (.word(fine_m), .lines(lines_m));
  dac_split u_r (.word(fine_r), .lines(lines_r));

  // every line of both words moves on one clock edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dac_m <= '0;
      dac_r <= '0;
    end else begin
      dac_m <= lines_m;
      dac_r <= lines_r;
    end

endmodule
