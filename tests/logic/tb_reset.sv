`timescale 1ns/1fs

module tb_reset;
  `include "tb_util.svh"
  `include "tb_top.svh"

  localparam int NBITS = 32 + 4 + 12 + 12 + 16 + 16 + 1 + 8 + 2 + 1 + 16 + 1;

  logic [NBITS-1:0] outs, bad_mask = '0;
  assign outs = {rdata, band, fine_m, fine_r, dac_m, dac_r, ld, en_bias, en_main, en_rep, en_mux, sel, en_pre,
                 en_out, inj_en, pw, win, count, count_done};

  bit checking = 0;
  int n_checks = 0;

  task automatic sample();
    for (int i = 0; i < NBITS; i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) bad_mask[i] = 1'b1;
    n_checks++;
  endtask

  always @(negedge ref_clk) if (checking) sample();
  always @(posedge ref_clk) if (checking) begin #1; sample(); end

  // ld pulses, by reference edge after rst_n rises (the edge that releases it counts as 1)
  int  ld_cycles[$];
  int  cyc_since_release = 0;
  always @(posedge ref_clk) begin
    #1;
    if (rst_n !== 1'b1) cyc_since_release = 0;
    else begin
      cyc_since_release++;
      if (ld === 1'b1) ld_cycles.push_back(cyc_since_release);
    end
  end

  function automatic bit at_reset_values();
    return band === 4'd8 && fine_m === 12'd2048 && fine_r === 12'd2048 && ld === 1'b0 &&
           {en_bias, en_main, en_rep, en_mux, sel, en_pre, en_out, inj_en, pw, win} === 11'b100_0000_0000 &&
           count === 16'd0 && count_done === 1'b0;
  endfunction

  function automatic string cycles_text();
    string s = "";
    foreach (ld_cycles[i]) s = {s, $sformatf(" %0d", ld_cycles[i])};
    return s;
  endfunction

  initial begin
    logic [31:0] d;

    // rst_n low from time 0, with no edge, as the co-simulation wrapper holds it
    @(posedge ref_clk);
    #1;
    checking = 1;
    check(at_reset_values(), "reset values during reset", "");
    repeat (3) @(posedge ref_clk);
    rst_n <= 1'b1;
    repeat (4) @(posedge ref_clk);
    check(band === 4'd8 && fine_m === 12'd2048 && fine_r === 12'd2048, "reset codes after release", "");
    repeat (20) @(posedge ref_clk);
    check(ld_cycles.size() == 1 && ld_cycles[0] == 4, "one ld after release, reset codes",
          $sformatf("(ld high in cycle%s after release)", cycles_text()));
    for (int a = 0; a < 16; a++) rd(4'(a), d);

    // a tracking step from preset codes, with power on, then reads again
    wr(A_POWER, 32'h3F);
    wr(A_OFFSET, 32'h1FFF);                   // -1
    wr(A_MANUAL, manual_word(3, 1000, 1001));
    wr(A_TEST, test_word(8, 20, 0, 1));
    wait (win === 1'b1);
    wait (win === 1'b0);
    wait (en_rep === 1'b0);
    for (int a = 0; a < 16; a++) rd(4'(a), d);

    // asynchronous reset in the middle of a window
    wr(A_TEST, test_word(8, 20, 0, 1));
    wait (win === 1'b1);
    repeat (10) @(posedge ref_clk);
    #3;
    rst_n = 1'b0;
    #1;
    check(at_reset_values(), "asynchronous reset in a window", "");
    repeat (3) @(posedge ref_clk);
    ld_cycles.delete();
    rst_n <= 1'b1;
    repeat (5) @(posedge ref_clk);
    for (int a = 0; a < 16; a++) rd(4'(a), d);
    check(at_reset_values(), "reset values after second release", "");
    check(ld_cycles.size() == 1 && ld_cycles[0] == 4, "one ld after the second release",
          $sformatf("(ld high in cycle%s)", cycles_text()));

    // a MANUAL write held on the port through release: taken on the first edge out of reset,
    // held off by the reset strobe, loaded after it
    rst_n = 1'b0;
    ld_cycles.delete();
    #1;
    we    = 1'b1;
    addr  = A_MANUAL;
    wdata = manual_word(12, 3000, 2900);
    repeat (3) @(posedge ref_clk);
    rst_n <= 1'b1;
    repeat (6) @(posedge ref_clk);
    we    <= 1'b0;
    addr  <= 4'd0;
    wdata <= 32'd0;
    repeat (10) @(posedge ref_clk);
    check(band == 4'd12 && fine_m == 12'd3000 && fine_r == 12'd2900 &&
          ld_cycles.size() == 2 && ld_cycles[0] == 4 && ld_cycles[1] == 7,
          "write at release waits for the reset strobe",
          $sformatf("(band %0d fine_m %0d fine_r %0d, ld high in cycle%s)",
                    band, fine_m, fine_r, cycles_text()));

    checking = 0;
    check(bad_mask == '0, "no X or Z on any output after reset",
          $sformatf("(%0d samples of %0d bits, unknown bit mask %h)", n_checks, NBITS, bad_mask));
    check_ld_monitor("tb_reset");
    $display("reset_unknown_bits = %0d", $countones(bad_mask));
    summary("tb_reset");
  end

  initial begin
    #1ms;
    check(0, "timeout");
    summary("tb_reset");
  end
endmodule
