`timescale 1ns/1fs

module tb_regs;
  `include "tb_util.svh"
  `include "tb_top.svh"

  int bad[4] = '{19, 33, 0, 63};

  initial begin
    logic [31:0] d;
    bit          ok;

    do_reset();

    // reset values
    rd(A_CTRL, d);    check(d == 32'd32, "reset CTRL", $sformatf("(%h: N = 32, enable 0, pw 0)", d));
    rd(A_STATUS, d);  check(d == 32'd0, "reset STATUS", $sformatf("(%h)", d));
    rd(A_BAND, d);    check(d == 32'd8, "reset BAND", $sformatf("(%h)", d));
    rd(A_FINE_M, d);  check(d == 32'd2048, "reset FINE_M", $sformatf("(%h)", d));
    rd(A_FINE_R, d);  check(d == 32'd2048, "reset FINE_R", $sformatf("(%h)", d));
    rd(A_OFFSET, d);  check(d == 32'd0, "reset OFFSET", $sformatf("(%h)", d));
    rd(A_MANUAL, d);  check(d == manual_word(8, 2048, 2048, 0), "reset MANUAL", $sformatf("(%h)", d));
    rd(A_TEST, d);    check(d == test_word(1248, 200), "reset TEST", $sformatf("(%h)", d));
    rd(A_TIMING, d);  check(d == {18'd100000, 14'd3000}, "reset TIMING", $sformatf("(%h)", d));
    rd(8'h24, d);     check(d == 32'd0, "unmapped address reads 0", $sformatf("(%h)", d));
    check(pready === 1'b1 && pslverr === 1'b0, "pready high, pslverr low", "");
    check({en_bias, en_main, en_rep, en_mux, sel, en_pre, en_out, inj_en, pw, win, lock, fault} == 13'd0,
          "reset outputs: everything off", "");

    // N out of range refused whole, fault sticky, write 1 to clear
    wr(A_CTRL, ctrl_word(25, 0, 2));
    rd(A_CTRL, d);    check(d == ctrl_word(25, 0, 2), "N=25 taken with pw", $sformatf("(%h)", d));
    foreach (bad[i]) begin
      wr(A_CTRL, ctrl_word(bad[i], 1, 1));
      rd(A_CTRL, d);
      check(d == ctrl_word(25, 0, 2), $sformatf("N=%0d refused whole", bad[i]), $sformatf("(CTRL %h)", d));
      rd(A_STATUS, d);
      check(d[1] && d[8] && fault, $sformatf("N=%0d FAULT, cause range", bad[i]), $sformatf("(STATUS %h)", d));
      wr(A_CTRL, ctrl_word(24, 0));
      rd(A_STATUS, d);
      check(d[1] && d[8], $sformatf("N=%0d fault sticky", bad[i]), "");
      wr(A_STATUS, 32'h0000_0100);
      rd(A_STATUS, d);
      check(!d[1] && !d[8] && !fault, $sformatf("N=%0d fault cleared by its cause bit", bad[i]), "");
      wr(A_CTRL, ctrl_word(25, 0, 2));
    end
    ok = 1;
    for (int n_v = 20; n_v <= 32; n_v++) begin
      wr(A_CTRL, ctrl_word(n_v, 0));
      rd(A_CTRL, d);
      if (d != ctrl_word(n_v, 0)) ok = 0;
    end
    rd(A_STATUS, d);
    check(ok && !d[1], "N=20..32 taken", "");
    wr(A_CTRL, ctrl_word(19, 0));
    wr(A_STATUS, 32'h2);
    rd(A_STATUS, d);
    check(!d[1], "writing 1 to fault clears every cause", $sformatf("(%h)", d));

    // round trips; OFFSET written only in the manual mode
    wr(A_OFFSET, 32'h0000_0123);
    rd(A_OFFSET, d);  check(d == 32'd0, "OFFSET ignored outside the manual mode", $sformatf("(%h)", d));
    wr(A_MANUAL, manual_word(11, 3333, 1234));
    rd(A_MANUAL, d);  check(d == manual_word(11, 3333, 1234), "MANUAL", $sformatf("(%h)", d));
    @(posedge ref_clk);
    check(band == 4'd11 && fine_m == 12'd3333 && fine_r == 12'd1234, "MANUAL loads the codes",
          $sformatf("(band %0d fine_m %0d fine_r %0d)", band, fine_m, fine_r));
    rd(A_BAND, d);    check(d == 32'd11, "BAND reads the code", $sformatf("(%h)", d));
    rd(A_FINE_M, d);  check(d == 32'd3333, "FINE_M reads the code", $sformatf("(%h)", d));
    rd(A_FINE_R, d);  check(d == 32'd1234, "FINE_R reads the code", $sformatf("(%h)", d));
    wr(A_OFFSET, 32'h0001_0000);               // -65536 sixteenths
    rd(A_OFFSET, d);  check(d == 32'hFFFF_0000, "OFFSET -4096 lsb", $sformatf("(%h)", d));
    wr(A_OFFSET, 32'h0000_FFFF);
    rd(A_OFFSET, d);  check(d == 32'h0000_FFFF, "OFFSET +4095 15/16 lsb", $sformatf("(%h)", d));
    wr(A_TEST, test_word(4095, 4095, 1, 1, 1, 1));
    rd(A_TEST, d);    check(d == test_word(4095, 4095, 1, 1, 1, 0), "TEST, track-now reads 0", $sformatf("(%h)", d));
    wr(A_TIMING, 32'hFFFF_FFFF);
    rd(A_TIMING, d);  check(d == 32'hFFFF_FFFF, "TIMING", $sformatf("(%h)", d));
    wr(A_TIMING, {18'd100000, 14'd2000});
    wr(A_TEST, test_word(1248, 200));

    // the low address bits are not decoded; a read is no write
    wr(8'h1B, manual_word(3, 100, 200, 0));
    rd(8'h19, d);     check(d == manual_word(3, 100, 200, 0), "byte address bits 1:0 ignored", $sformatf("(%h)", d));
    psel <= 1'b1; penable <= 1'b1; pwrite <= 1'b0; paddr <= A_CTRL; pwdata <= ctrl_word(20, 1);
    @(posedge ref_clk);
    psel <= 1'b0; penable <= 1'b0;
    rd(A_CTRL, d);    check(d == ctrl_word(32, 0), "a read writes nothing", $sformatf("(%h)", d));

    // loss of lock sticky bit: set by the tracking, write 1 to clear
    force dut.lol_set = 1'b1;
    @(posedge ref_clk);
    release dut.lol_set;
    @(posedge ref_clk);
    rd(A_STATUS, d);  check(d[2], "loss of lock sticky", $sformatf("(%h)", d));
    wr(A_STATUS, 32'h4);
    rd(A_STATUS, d);  check(!d[2], "loss of lock cleared", $sformatf("(%h)", d));

    summary("tb_regs");
  end
endmodule
