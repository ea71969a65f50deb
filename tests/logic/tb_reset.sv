// tb_reset: no unknown output after reset.
// rst_n is low from time 0 (no edge, as a bench's co-simulation wrapper holds it); from the first
// reference edge on, every output bit of chetrack_ctrl is checked with === against 0 and 1, twice a
// reference cycle, through reset release, every register read (rdata at all 16 addresses), a
// tracking step with div_clk running, and an asynchronous reset in the middle of a window (the
// outputs must return to their reset values before the next reference edge). Prints the number
// of output bits ever seen as X or Z as reset_unknown_bits.
`timescale 1ns/1fs

module tb_reset;
  `include "tb_util.svh"
  `include "tb_top.svh"

  localparam int NBITS = 32 + 4 + 12 + 12 + 8 + 2 + 1 + 16 + 1;   // 88 output bits

  logic [NBITS-1:0] outs, bad_mask = '0;
  assign outs = {rdata, band, fine_m, fine_r, en_bias, en_main, en_rep, en_mux, sel, en_pre,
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

  // reset values of the analog-facing outputs
  function automatic bit at_reset_values();
    return band === 4'd8 && fine_m === 12'd2048 && fine_r === 12'd2048 &&
           {en_bias, en_main, en_rep, en_mux, sel, en_pre, en_out, inj_en, pw, win} === 11'b100_0000_0000 &&
           count === 16'd0 && count_done === 1'b0;
  endfunction

  initial begin
    logic [31:0] d;
    @(posedge ref_clk);
    #1;
    checking = 1;
    check(at_reset_values(), "reset values during reset", "");
    repeat (3) @(posedge ref_clk);
    rst_n <= 1'b1;
    repeat (4) @(posedge ref_clk);
    check(at_reset_values(), "reset values after release", "");
    for (int a = 0; a < 16; a++) rd(4'(a), d);

    // a tracking step from preset codes, with power on, then reads again
    wr(A_POWER, 32'h3F);
    wr(A_OFFSET, 32'h1FFF);                   // -1
    wr(A_MANUAL, manual_word(3, 1000, 1001));
    wr(A_TEST, test_word(2, 20, 0, 1));
    wait (win === 1'b1);
    wait (win === 1'b0);
    wait (en_rep === 1'b0);
    for (int a = 0; a < 16; a++) rd(4'(a), d);

    // asynchronous reset in the middle of a window
    wr(A_TEST, test_word(2, 20, 0, 1));
    wait (win === 1'b1);
    repeat (10) @(posedge ref_clk);
    #3;
    rst_n = 1'b0;
    #1;
    check(at_reset_values(), "asynchronous reset in a window", "");
    repeat (3) @(posedge ref_clk);
    rst_n <= 1'b1;
    repeat (5) @(posedge ref_clk);
    for (int a = 0; a < 16; a++) rd(4'(a), d);
    check(at_reset_values(), "reset values after second release", "");

    checking = 0;
    check(bad_mask == '0, "no X or Z on any output after reset",
          $sformatf("(%0d samples, unknown bit mask %h)", n_checks, bad_mask));
    $display("reset_unknown_bits = %0d", $countones(bad_mask));
    summary("tb_reset");
  end

  initial begin
    #1ms;
    check(0, "timeout");
    summary("tb_reset");
  end
endmodule
