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
    rd(A_CTRL, d);    check(d == 32'd32, "reset CTRL", $sformatf("(%h: N = 32, enable 0)", d));
    rd(A_TEST, d);
    check(d == 32'h000C_84E2, "reset TEST",
          $sformatf("(win8 %0d settle %0d periodic %0d)", d[11:0], d[23:12], d[28]));
    rd(A_PERIOD, d);  check(d == 32'd100000, "reset PERIOD", $sformatf("(%0d)", d));
    rd(A_POWER, d);   check(d == 32'd1, "reset POWER", $sformatf("(%h: en_bias only)", d));
    rd(A_OFFSET, d);  check(d == 32'd0, "reset OFFSET", $sformatf("(%h)", d));
    rd(A_STATUS, d);  check(d == 32'd0, "reset STATUS", $sformatf("(%h)", d));
    check({en_bias, en_main, en_rep, en_mux, sel, en_pre, en_out, inj_en, pw, win, ld} ==
          12'b1000_0000_0000, "reset outputs: bias on, the rest off", "");

    // N out of range refused, fault sticky
    wr(A_CTRL, 32'd25 | 32'h100);
    rd(A_CTRL, d);    check(d == (32'd25 | 32'h100), "N=25 taken", $sformatf("(%h)", d));
    foreach (bad[i]) begin
      wr(A_CTRL, 32'(bad[i]));                  // enable cleared too, refused whole
      rd(A_CTRL, d);
      check(d == (32'd25 | 32'h100), $sformatf("N=%0d refused", bad[i]), $sformatf("(CTRL %h)", d));
      rd(A_STATUS, d);
      check(d[24] == 1'b1, $sformatf("N=%0d fault", bad[i]), $sformatf("(STATUS %h)", d));
      wr(A_CTRL, 32'd24);                       // a valid N later leaves the fault set
      rd(A_STATUS, d);
      check(d[24] == 1'b1, $sformatf("N=%0d fault sticky", bad[i]), "");
      wr(A_STATUS, 32'h0100_0000);              // write 1 to clear
      rd(A_STATUS, d);
      check(d[24] == 1'b0, $sformatf("N=%0d fault cleared", bad[i]), "");
      wr(A_CTRL, 32'd25 | 32'h100);
    end
    ok = 1;
    for (int n = 20; n <= 32; n++) begin
      wr(A_CTRL, 32'(n));
      rd(A_CTRL, d);
      if (d != 32'(n)) ok = 0;
    end
    rd(A_STATUS, d);
    check(ok && d[24] == 1'b0, "N=20..32 taken", "");

    // round trips
    wr(A_OFFSET, 32'h1000);                     // -4096
    rd(A_OFFSET, d);  check(d == 32'hFFFF_F000, "OFFSET -4096", $sformatf("(%h)", d));
    wr(A_OFFSET, 32'd4095);
    rd(A_OFFSET, d);  check(d == 32'd4095, "OFFSET +4095", $sformatf("(%h)", d));
    wr(A_MANUAL, manual_word(11, 3333, 1234));
    rd(A_MANUAL, d);  check(d == manual_word(11, 3333, 1234), "MANUAL", $sformatf("(%h)", d));
    @(posedge ref_clk);
    check(band == 4'd11 && fine_m == 12'd3333 && fine_r == 12'd1234, "MANUAL loads codes",
          $sformatf("(band %0d fine_m %0d fine_r %0d)", band, fine_m, fine_r));
    rd(A_CODES, d);   check(d == {12'd1234, 12'd3333, 4'd11, 4'd0}, "CODES", $sformatf("(%h)", d));
    wr(A_MANUAL, manual_word(3, 2, 1, 0));    // stored, codes untouched
    @(posedge ref_clk);
    check(band == 4'd11 && fine_m == 12'd3333 && fine_r == 12'd1234, "MANUAL without override", "");
    wr(A_POWER, 32'h3F);
    rd(A_POWER, d);
    check(d == 32'h3F && en_bias && en_main && en_out && inj_en && pw == 2'b11, "POWER on", "");
    wr(A_POWER, 32'h25);
    @(negedge ref_clk);
    check(en_bias && !en_main && en_out && !inj_en && pw == 2'b10, "POWER fields", "");
    wr(A_TEST, test_word(0, 0, 0, 0));
    rd(A_TEST, d);    check(d == 32'd1, "win8=0 stored as 1", $sformatf("(%h)", d));
    wr(A_TEST, test_word(4095, 4095, 1, 0));
    rd(A_TEST, d);
    check(d == 32'h10FF_FFFF, "TEST all fields", $sformatf("(%h)", d));
    wr(A_TEST, 32'h6F00_0000);
    rd(A_TEST, d);
    check(d == 32'd1, "TEST unused bits", $sformatf("(%h)", d));
    wr(A_TEST, test_word(2, 20, 0, 1));
    rd(A_TEST, d);    check(d[31] == 1'b0, "track-now self-clearing", $sformatf("(%h)", d));
    wr(A_PERIOD, 32'hFFFFF);
    rd(A_PERIOD, d);  check(d == 32'hFFFFF, "PERIOD", $sformatf("(%h)", d));
    rd(4'd9, d);      check(d == 32'd0, "unused address reads 0", "");

    check_ld_monitor("tb_regs");

    summary("tb_regs");
  end

  initial begin
    #1ms;
    check(0, "timeout");
    summary("tb_regs");
  end
endmodule
