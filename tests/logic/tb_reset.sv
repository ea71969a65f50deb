`timescale 1ns/1fs

module tb_reset;
  `include "tb_util.svh"
  `include "tb_top.svh"

  localparam int NBITS = 32 + 1 + 1 + 4 + 16 + 16 + 8 + 2 + 1 + 1 + 12 + 12 + 1 + 16 + 1;

  logic [NBITS-1:0] outs, bad_mask = '0;
  assign outs = {prdata, pready, pslverr, band, dac_m, dac_r, en_bias, en_main, en_rep, en_mux, sel, en_pre,
                 en_out, inj_en, pw, lock, fault, fine_m, fine_r, win, count, count_done};

  bit checking = 0;
  int n_checks = 0;

  task automatic sample();
    for (int i = 0; i < NBITS; i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) bad_mask[i] = 1'b1;
    n_checks++;
  endtask

  always @(negedge ref_clk) if (checking) sample();
  always @(posedge ref_clk) if (checking) begin #1; sample(); end

  function automatic bit at_reset_values();
    return band === 4'd8 && dac_m === 16'h1E00 && dac_r === 16'h1E00 && fine_m === 12'd2048 &&
           fine_r === 12'd2048 && {en_bias, en_main, en_rep, en_mux, sel, en_pre, en_out, inj_en, pw, win} === 11'd0 &&
           lock === 1'b0 && fault === 1'b0 && count === 16'd0 && count_done === 1'b0 &&
           prdata === 32'd32 && pready === 1'b1 && pslverr === 1'b0;
  endfunction

  initial begin
    logic [31:0] d;

    // rst_n low from time 0 with no falling edge, as the co-simulation wrapper holds it: the
    // first clock edge in reset applies it
    checking = 1;
    @(posedge ref_clk);
    #1;
    check(at_reset_values(), "reset values from the first edge in reset", "");
    repeat (3) @(posedge ref_clk);
    rst_n <= 1'b1;
    repeat (4) @(posedge ref_clk);
    check(at_reset_values(), "reset values after release", "");
    for (int a = 0; a < 64; a += 4) rd(8'(a), d);

    // a tracking step from preset codes, straight into tracking, then reads again
    wr(A_MANUAL, manual_word(3, 1000, 1001));
    wr(A_OFFSET, 32'h1FFF0);                  // -1 lsb
    wr(A_CTRL, ctrl_word(20, 1, 3));
    wr(A_TEST, test_word(8, 20, 1, 1, 0, 1));
    wait (win === 1'b1);
    wait (win === 1'b0);
    wait (en_pre === 1'b0);
    for (int a = 0; a < 64; a += 4) rd(8'(a), d);

    // a calibration started, then an asynchronous reset in its band search's window
    wr(A_CTRL, ctrl_word(20, 0));
    wr(A_MANUAL, manual_word(8, 2048, 2048, 0));
    wr(A_TEST, test_word(1248, 200));
    wr(A_CTRL, ctrl_word(20, 1));
    wait (win === 1'b1);
    repeat (10) @(posedge ref_clk);
    #3;
    rst_n = 1'b0;
    #1;
    check(at_reset_values(), "asynchronous reset in a window", "");
    repeat (3) @(posedge ref_clk);
    rst_n <= 1'b1;
    repeat (5) @(posedge ref_clk);
    check(at_reset_values(), "reset values after the second release", "");
    for (int a = 0; a < 64; a += 4) rd(8'(a), d);

    // a write held on the port through release is taken once the synchroniser lets go
    rst_n = 1'b0;
    #1;
    psel = 1'b1; penable = 1'b1; pwrite = 1'b1; paddr = A_MANUAL; pwdata = manual_word(12, 3000, 2900);
    repeat (3) @(posedge ref_clk);
    check(band == 4'd8 && fine_m == 12'd2048, "no write in reset", "");
    rst_n <= 1'b1;
    repeat (4) @(posedge ref_clk);
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0; paddr <= 8'd0;
    repeat (3) @(posedge ref_clk);
    check(band == 4'd12 && fine_m == 12'd3000 && fine_r == 12'd2900, "a write held through release is taken",
          $sformatf("(band %0d fine_m %0d fine_r %0d)", band, fine_m, fine_r));

    checking = 0;
    check(bad_mask == '0, "no X or Z on any output from the first edge in reset",
          $sformatf("(%0d samples of %0d bits, unknown bit mask %h)", n_checks, NBITS, bad_mask));
    $display("reset_unknown_bits = %0d", $countones(bad_mask));
    summary("tb_reset");
  end

  initial begin
    #2ms;
    check(0, "timeout");
    summary("tb_reset");
  end
endmodule
