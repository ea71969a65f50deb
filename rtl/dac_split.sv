`timescale 1ns / 1ps

module dac_split (
  input  logic [11:0] word,
  output logic [15:0] lines
);

  // seven thermometer lines above the nine binary bits
  always_comb begin
    for (int k = 0; k < 7; k++) lines[9 + k] = (word[11:9] > 3'(k));
    lines[8:0] = word[8:0];
  end

endmodule
