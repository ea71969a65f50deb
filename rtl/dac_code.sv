`timescale 1ns / 1ps

module dac_code (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [11:0] fine_m,
  input  logic [11:0] fine_r,
  output logic [15:0] dac_m,
  output logic [15:0] dac_r
);

  // seven thermometer lines above the nine binary bits
  function automatic logic [15:0] split(input logic [11:0] word);
    logic [6:0] therm;
    for (int k = 0; k < 7; k++) therm[k] = (word[11:9] > 3'(k));
    return {therm, word[8:0]};
  endfunction

  // every line of both words moves on one clock edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dac_m <= '0;
      dac_r <= '0;
    end else begin
      dac_m <= split(fine_m);
      dac_r <= split(fine_r);
    end

endmodule
