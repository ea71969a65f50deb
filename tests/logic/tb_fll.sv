`timescale 1ns/1fs

module tb_fll;
  `include "tb_util.svh"
  `include "tb_top.svh"

  // replica model: open loop at f_rel, or closed on fine_r at 1% a fine LSB
  bit  closed = 0;
  int  f_lock_code = 2000;
  real f_rel = 0.0;
  int  n_now = 32;

  function automatic real half_of(input real rel);
    return 0.5e9 / (n_now * 1.0e8 / 32.0 * (1.0 + rel));
  endfunction

  always @(fine_r or closed or f_rel or n_now)
    u_div.half_ns = closed ? half_of((int'(fine_r) - f_lock_code) * 0.01) : half_of(f_rel);

  initial u_div.delay_ns = 1.37;

  int n_list[3] = '{20, 21, 31};

  // step observer
  real t_pu, t_w0, t_w1, t_pd, t_fm;
  int  n_steps = 0, en_mismatch = 0;
  real pu_times[$];
  always @(posedge en_rep) begin t_pu = $realtime; pu_times.push_back($realtime); end
  always @(posedge win)    t_w0 = $realtime;
  always @(negedge win)    t_w1 = $realtime;
  always @(negedge en_rep) begin t_pd = $realtime; n_steps++; end
  always @(fine_m)         t_fm = $realtime;
  always @(negedge ref_clk)
    if (rst_n && !(en_rep === en_mux && en_rep === en_pre && en_rep === sel)) en_mismatch++;

  // one track-now step from preset codes
  task automatic step_from(input int fr, input int fm, input int off, input real rel,
                           input int w8, input int settle_v,
                           output logic [31:0] status);
    int n0;
    f_rel = rel;
    wr(A_OFFSET, 32'(off));
    wr(A_MANUAL, manual_word(5, fm, fr));
    n0 = n_steps;
    wr(A_TEST, test_word(w8, settle_v, 0, 1));
    wait (n_steps == n0 + 1);
    repeat (2) @(posedge ref_clk);
    rd(A_STATUS, status);
  endtask

  task automatic expect_step(input string name, input int fr, input int fm, input int off,
                             input real rel, input int fr_exp, input int fm_exp,
                             input logic [1:0] sign_exp, input int w8 = 8);
    logic [31:0] st;
    step_from(fr, fm, off, rel, w8, 20, st);
    check(fine_r == fr_exp && fine_m == fm_exp && st[17:16] == sign_exp, name,
          $sformatf("(fine_r %0d->%0d, fine_m %0d->%0d, offset %0d, count %0d, sign %b)",
                    fr, fine_r, fm, fine_m, off, st[15:0], st[17:16]));
  endtask

  // short windows at 12 phases over a half period
  // The replica sits off_counts counts from the locked count. Every count must lie in lo..hi,
  // and every sign must follow twice the count against N x win8.
  task automatic short_window(input int n, input int w8, input real off_counts,
                              input int lo, input int hi);
    logic [31:0] st;
    real    locked, half;
    int     n_below = 0, n_above = 0, n_equal = 0, cnt;
    bit     ok_count = 1, ok_sign = 1, ok_codes = 1;
    logic [1:0] sign_exp;
    int     fr_exp;
    string  name;
    n_now  = n;
    wr(A_CTRL, 32'(n));
    locked = n * w8 / 2.0;
    half   = half_of(off_counts / locked);
    for (int k = 0; k < 12; k++) begin
      u_div.delay_ns = 0.3 + k * half / 12.0;
      step_from(1500, 1600, 100, off_counts / locked, w8, 20, st);
      cnt = st[15:0];
      if (cnt < lo || cnt > hi) ok_count = 0;
      sign_exp = (2 * cnt < n * w8) ? 2'b01 : (2 * cnt > n * w8) ? 2'b11 : 2'b00;
      fr_exp   = 1500 + ((sign_exp == 2'b01) ? 1 : (sign_exp == 2'b11) ? -1 : 0);
      if (st[17:16] != sign_exp) ok_sign = 0;
      if (fine_r != fr_exp || fine_m != fr_exp + 100) ok_codes = 0;
      if (sign_exp == 2'b01) n_below++;
      else if (sign_exp == 2'b11) n_above++;
      else n_equal++;
    end
    u_div.delay_ns = 1.37;
    name = $sformatf("window N=%0d win8=%0d W=%0d replica %+.2f counts", n, w8, 8 * w8, off_counts);
    check(ok_count && ok_sign && ok_codes, name,
          $sformatf("(target %.1f, counts in %0d..%0d, 12 phases: %0d up, %0d down, %0d hold)",
                    locked, lo, hi, n_below, n_above, n_equal));
  endtask

  initial begin
    logic [31:0] st, codes;
    int n0;

    do_reset();
    wr(A_CTRL, 32'd32);

    // sign both ways and hold on equal (N = 32, W = 64, target 128)
    expect_step("sign slow_up",   900, 1000, 100, -0.02,  901, 1001, 2'b01);
    expect_step("sign fast_down", 900, 1000, 100, +0.02,  899,  999, 2'b11);
    expect_step("sign locked_hold", 900, 1000, 100, 0.0,  900, 1000, 2'b00);
    rd(A_STATUS, st);
    check(st[15:0] == 16'd128, "status count locked", $sformatf("(%0d, target 128)", st[15:0]));
    rd(A_CODES, codes);
    check(codes == {12'd900, 12'd1000, 4'd5, 4'd0}, "codes readback",
          $sformatf("(band %0d fine_m %0d fine_r %0d)", codes[7:4], codes[19:8], codes[31:20]));
    // one count is 0.78% at N = 32, W = 64
    expect_step("sign one_count_slow", 2000, 2000, 0, -0.012, 2001, 2001, 2'b01);
    expect_step("sign one_count_fast", 2000, 2000, 0, +0.012, 1999, 1999, 2'b11);

    // step timing, from the last step: settle 20, W = 64
    check(t_w0 - t_pu == 20 * TREF, "timing settle",
          $sformatf("(window opens %.1f ns after power-up, settle 20 cycles)", t_w0 - t_pu));
    check(t_w1 - t_w0 == 64 * TREF, "timing window",
          $sformatf("(window %.1f ns, W = 64 cycles)", t_w1 - t_w0));
    check(t_pd > t_w1 && t_pd - t_w1 <= 5 * TREF && t_fm == t_pd, "timing power_down",
          $sformatf("(power-down %.1f ns after the window, fine_m at power-down %0d)",
                    t_pd - t_w1, t_fm == t_pd));
    step_from(2000, 2000, 0, 0.0, 8, 137, st);
    check(t_w0 - t_pu == 137 * TREF, "timing settle 137",
          $sformatf("(%.1f ns)", t_w0 - t_pu));
    step_from(2000, 2000, 0, 0.0, 1, 20, st);
    check(t_w1 - t_w0 == 8 * TREF, "timing window win8=1",
          $sformatf("(window %.1f ns, W = 8 cycles)", t_w1 - t_w0));
    step_from(2000, 2000, 0, 0.0, 0, 20, st);
    check(t_w1 - t_w0 == 8 * TREF, "timing window win8=0 acts as 1",
          $sformatf("(window %.1f ns)", t_w1 - t_w0));

    // saturation
    expect_step("limit fine_r_top",    4095, 4095,  100, -0.02, 4095, 4095, 2'b01);
    expect_step("limit fine_m_top",    4094, 4000,    5, -0.02, 4095, 4095, 2'b01);
    expect_step("limit fine_r_bottom",    0,    0, -100, +0.02,    0,    0, 2'b11);
    expect_step("limit fine_m_bottom",    3,   10,  -10, +0.02,    2,    0, 2'b11);
    expect_step("follow negative",     2000, 1963,  -37, -0.02, 2001, 1964, 2'b01);
    expect_step("follow extreme",      2000,    0, -4096, 0.0, 2000,    0, 2'b00);

    // targets at other N, W = 64 and the 100 us window (win8 = 1250, W = 10,000)
    foreach (n_list[i]) begin
      n_now = n_list[i];
      wr(A_CTRL, 32'(n_now));
      expect_step($sformatf("N=%0d locked_hold W=64", n_now), 1500, 1600, 100, 0.0,
                  1500, 1600, 2'b00);
      expect_step($sformatf("N=%0d slow_up W=64", n_now), 1500, 1600, 100, -0.025,
                  1501, 1601, 2'b01);
      expect_step($sformatf("N=%0d locked_hold W=10000", n_now), 1500, 1600, 100, 0.0,
                  1500, 1600, 2'b00, 1250);
      rd(A_STATUS, st);
      check(st[15:0] == 625 * n_now, $sformatf("N=%0d count 100us", n_now),
            $sformatf("(%0d, target %0d)", st[15:0], 625 * n_now));
    end

    // the longest window, W = 32,760: a locked count of 65,520 and a saturated one
    n_now = 32;
    wr(A_CTRL, 32'd32);
    expect_step("N=32 locked_hold W=32760", 1500, 1600, 100, 0.0, 1500, 1600, 2'b00, 4095);
    rd(A_STATUS, st);
    check(st[15:0] == 16'd65520, "N=32 count W=32760", $sformatf("(%0d, target 65520)", st[15:0]));
    expect_step("N=32 slow_up W=32760", 1500, 1600, 100, -0.0005, 1501, 1601, 2'b01, 4095);
    expect_step("N=32 saturated_down W=32760", 1500, 1600, 100, +0.001, 1499, 1599, 2'b11, 4095);
    rd(A_STATUS, st);
    check(st[15:0] == 16'hFFFF, "N=32 count saturates", $sformatf("(%0d)", st[15:0]));
    n_now = 31;
    wr(A_CTRL, 32'd31);
    expect_step("N=31 slow_up W=32760", 1500, 1600, 100, -0.0001, 1501, 1601, 2'b01, 4095);
    expect_step("N=31 fast_down W=32760", 1500, 1600, 100, +0.0001, 1499, 1599, 2'b11, 4095);

    // windows of 8 to 24 cycles
    // At N = 21 and W = 8 the target is 10.5 counts. A locked ring there reads 10 or 11 with
    // the phase, and a replica half a count off reads exactly 10 or 11.
    short_window(32, 1,  0.0, 16, 16);
    short_window(32, 1, -1.0, 15, 15);
    short_window(32, 1, +1.0, 17, 17);
    short_window(32, 2,  0.0, 32, 32);
    short_window(32, 2, -1.0, 31, 31);
    short_window(32, 2, +1.0, 33, 33);
    short_window(21, 2,  0.0, 21, 21);
    short_window(21, 2, -1.0, 20, 20);
    short_window(21, 2, +1.0, 22, 22);
    short_window(21, 1,  0.0, 10, 11);
    short_window(21, 1, -0.5, 10, 10);
    short_window(21, 1, +0.5, 11, 11);
    short_window(21, 1, -0.7,  9, 10);
    short_window(21, 1, +0.7, 11, 12);
    short_window(21, 3,  0.0, 31, 32);

    n_now = 32;
    wr(A_CTRL, 32'd32);

    // a track-now during a step runs one more step after it
    f_rel = -0.02;
    wr(A_MANUAL, manual_word(5, 1000, 1000));
    wr(A_OFFSET, 32'd0);
    n0 = n_steps;
    wr(A_TEST, test_word(8, 20, 0, 1));
    repeat (30) @(posedge ref_clk);
    rd(A_STATUS, st);
    check(st[20] == 1'b1 && st[21] == 1'b1, "status busy and window", $sformatf("(%b %b)", st[20], st[21]));
    wr(A_TEST, test_word(8, 20, 0, 1));
    wait (n_steps == n0 + 2);
    repeat (3) @(posedge ref_clk);
    check(fine_r == 1002, "queued track-now", $sformatf("(fine_r 1000 -> %0d after two steps)", fine_r));

    // periodic steps need CTRL.enable and TEST.periodic
    wr(A_PERIOD, 32'd400);
    n0 = n_steps;
    wr(A_TEST, test_word(8, 20, 1, 0));
    repeat (1000) @(posedge ref_clk);
    check(n_steps == n0, "periodic gated by enable", $sformatf("(%0d steps)", n_steps - n0));

    // closed loop, replica 1% a LSB locked at 2000, started 5 LSB low
    wr(A_TEST, test_word(8, 20, 0, 0));
    closed = 1;
    wr(A_OFFSET, 32'd100);
    wr(A_MANUAL, manual_word(5, 2095, 1995));
    pu_times.delete();
    n0 = n_steps;
    wr(A_CTRL, 32'd32 | 32'h100);
    wr(A_TEST, test_word(8, 20, 1, 0));
    wait (n_steps == n0 + 10);
    wr(A_TEST, test_word(8, 20, 0, 0));
    check(fine_r == 2000 && fine_m == 2100, "loop converges and holds",
          $sformatf("(fine_r 1995 -> %0d, fine_m %0d after 10 steps)", fine_r, fine_m));
    begin
      bit ok;
      ok = 1;
      for (int i = 1; i < pu_times.size(); i++)
        if (pu_times[i] - pu_times[i-1] != 400 * TREF) ok = 0;
      check(ok && pu_times.size() == 10, "periodic interval",
            $sformatf("(%0d steps, 400 cycles apart: %0d)", pu_times.size(), ok));
    end
    n0 = n_steps;
    repeat (1000) @(posedge ref_clk);
    check(n_steps == n0, "periodic off", $sformatf("(%0d steps)", n_steps - n0));
    check(en_mismatch == 0, "enables together", $sformatf("(%0d cycles apart)", en_mismatch));
    check_ld_monitor("tb_fll");

    summary("tb_fll");
  end

  initial begin
    #20ms;
    check(0, "timeout");
    summary("tb_fll");
  end
endmodule
