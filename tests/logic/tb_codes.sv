`timescale 1ns/1fs

module tb_codes;
  `include "tb_util.svh"

  logic        clk = 1'b0, rst_n = 1'b0;
  logic        set_band = 1'b0, set_m = 1'b0, set_r = 1'b0;
  logic [3:0]  band_d = 4'd0, band;
  logic [11:0] fine_m_d = 12'd0, fine_r_d = 12'd0, fine_m, fine_r;
  logic [15:0] dac_m, dac_r;

  always #5 clk = ~clk;

  codes dut (.*);

  // every output change must fall on a rising edge, all in the same delta of it
  real edge_ns = -1.0;
  int  off_edge = 0;
  always @(posedge clk) edge_ns = $realtime;
  always @(band or dac_m or dac_r)
    if (rst_n === 1'b1 && $realtime != edge_ns) off_edge++;

  function automatic logic [15:0] split(input int w);
    logic [15:0] l;
    for (int k = 0; k < 7; k++) l[9 + k] = (w / 512) > k;
    l[8:0] = 9'(w % 512);
    return l;
  endfunction

  initial begin
    int bad;
    // rst_n low from time 0 has no falling edge: the first clock edge in reset applies it
    @(posedge clk);
    #1;
    check(band == 4'd8 && dac_m == 16'h1E00 && dac_r == 16'h1E00 && fine_m == 12'd2048 && fine_r == 12'd2048,
          "reset: band 8 and the lines of word 2048 on both rings",
          $sformatf("(band %0d dac_m %h dac_r %h words %0d %0d)", band, dac_m, dac_r, fine_m, fine_r));
    repeat (2) @(posedge clk);
    rst_n <= 1'b1;
    repeat (2) @(posedge clk);
    check(band == 4'd8 && dac_m == 16'h1E00 && dac_r == 16'h1E00, "reset code held after release", "");

    // band and both words on one edge
    set_band <= 1'b1; set_m <= 1'b1; set_r <= 1'b1;
    band_d <= 4'd5; fine_m_d <= 12'd1535; fine_r_d <= 12'd1536;
    @(posedge clk);
    set_band <= 1'b0; set_m <= 1'b0; set_r <= 1'b0;
    #1;
    check(band == 4'd5 && dac_m == split(1535) && dac_r == split(1536) && fine_m == 12'd1535 && fine_r == 12'd1536,
          "band and both words' lines change on the same edge",
          $sformatf("(band %0d dac_m %h dac_r %h)", band, dac_m, dac_r));

    // every word through the lines and back
    bad = 0;
    for (int w = 0; w < 4096; w++) begin
      set_m <= 1'b1; fine_m_d <= 12'(w);
      @(posedge clk);
      #1;
      if (dac_m !== split(w) || fine_m !== 12'(w)) bad++;
    end
    set_m <= 1'b0;
    check(bad == 0, "every word's lines: nine binary, seven thermometer, and back", $sformatf("(%0d wrong)", bad));
    check(off_edge == 0, "no line or band moves off a clock edge", $sformatf("(%0d moves)", off_edge));

    // an asynchronous reset returns the reset code's split
    #2 rst_n = 1'b0;
    #1;
    check(band == 4'd8 && dac_m == 16'h1E00 && dac_r == 16'h1E00, "asynchronous reset to the reset code's split", "");
    summary("tb_codes");
  end
endmodule
