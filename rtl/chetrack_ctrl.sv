`timescale 1ns / 1ps

module chetrack_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        div_clk,
  // apb slave
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  // dac lines
  output logic [3:0]  band,
  output logic [15:0] dac_m,
  output logic [15:0] dac_r,
  // analog controls
  output logic        en_bias,
  output logic        en_main,
  output logic        en_rep,
  output logic        en_mux,
  output logic        sel,
  output logic        en_pre,
  output logic        en_out,
  output logic        inj_en,
  output logic [1:0]  pw,
  // status
  output logic        lock,
  output logic        fault,
  // observation
  output logic [11:0] fine_m,
  output logic [11:0] fine_r,
  output logic        win,
  output logic [15:0] count,
  output logic        count_done
);

  assign prdata  = '0;
  assign pready  = 1'b1;
  assign pslverr = 1'b0;
  assign band    = 4'd8;
  assign dac_m   = 16'h0100;
  assign dac_r   = 16'h0100;
  assign {en_bias, en_main, en_rep, en_mux, sel, en_pre, en_out, inj_en} = '0;
  assign pw      = '0;
  assign lock    = 1'b0;
  assign fault   = 1'b0;
  assign fine_m  = 12'd2048;
  assign fine_r  = 12'd2048;
  assign win     = 1'b0;
  assign count   = '0;
  assign count_done = 1'b0;

  logic unused;
  assign unused = ref_clk ^ rst_n ^ div_clk ^ psel ^ penable ^ pwrite ^ ^paddr ^ ^pwdata;

endmodule
