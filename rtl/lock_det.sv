`timescale 1ns / 1ps

module lock_det (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        active,
  input  logic        entry,
  input  logic [5:0]  n,
  input  logic        judge,
  input  logic [15:0] count,
  input  logic        end_hit,
  output logic        lock,
  output logic        lol_set
);

  // a locked main reads 40 N over 640 cycles; one count either way is the window's phase
  logic [15:0] expected;
  logic        off;
  assign expected = 16'(n) * 16'd40;
  assign off      = (count > expected + 16'd1) || (count + 16'd1 < expected);

  assign lol_set = active && ((judge && off) || end_hit);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      lock <= 1'b0;
    else if (entry)
      lock <= 1'b1;
    else if (!active)
      lock <= 1'b0;
    else if (lol_set)
      lock <= 1'b0;
    else if (judge)
      lock <= 1'b1;

endmodule
