`timescale 1ns/1fs

module tb_track;
  `include "tb_util.svh"
  `include "tb_top.svh"

  // preset codes, offset and the entry straight into tracking, periodic steps off
  task automatic preset(input int n_v, input int band_v, input int fm, input int fr, input int offset16,
                        input int win8_v = 1248, input int settle_v = 200, input bit lock_off = 0);
    wr(A_CTRL, ctrl_word(n_v, 0));
    wr(A_MANUAL, manual_word(band_v, fm, fr));
    wr(A_OFFSET, 32'(offset16));
    wr(A_TEST, test_word(win8_v, settle_v, 1, 1, lock_off));
    wr(A_STATUS, 32'h1F06);
    u_ring.n_lock = n_v;
    wr(A_CTRL, ctrl_word(n_v, 1));
  endtask

  task automatic step_now(input int win8_v = 1248, input int settle_v = 200, input bit lock_off = 0);
    wr(A_TEST, test_word(win8_v, settle_v, 1, 1, lock_off, 1));
  endtask

  task automatic wait_idle();
    logic [31:0] s;
    repeat (4) @(posedge ref_clk);
    rd(A_STATUS, s);
    while (s[16]) rd(A_STATUS, s);
  endtask

  // the replica exactly at N fref at its word
  task automatic replica_at(input int n_v, input int band_v, input int fr);
    u_ring.replica_off = n_v * u_ring.fref_hz /
                         (u_ring.f0_hz * $exp(u_ring.band_step * band_v + u_ring.fine_range * fr / 4096.0)) - 1.0;
  endtask

  int windows = 0;
  always @(posedge ref_clk) if (count_done) windows++;

  int n_odd[2] = '{21, 31};

  initial begin
    logic [31:0] st;
    int          b, fm, fr, w0;

    do_reset();

    // locked replica and main at odd N: periodic steps move nothing, the lock detector holds
    foreach (n_odd[i]) begin
      b = 0;
      while (ideal_word(b, n_odd[i], 0) > 3000.0) b++;
      fm = $rtoi(ideal_word(b, n_odd[i], 0) + 0.5);
      fr = fm - 100;
      replica_at(n_odd[i], b, fr);
      preset(n_odd[i], b, fm, fr, (fm - fr) * 16);
      wr(A_TIMING, {18'd12000, 14'd2000});
      wr(A_TEST, test_word(1248, 200, 1, 0, 0));
      w0 = windows;
      repeat (5 * 12000) @(posedge ref_clk);
      rd(A_STATUS, st);
      check(fine_m == fm && fine_r == fr && lock && !st[2] && !fault && windows - w0 >= 8,
            $sformatf("N=%0d locked: five tracking steps move nothing, lock held", n_odd[i]),
            $sformatf("(fine_m %0d/%0d fine_r %0d/%0d lock %0d status %h, %0d windows)",
                      fine_m, fm, fine_r, fr, lock, st, windows - w0));
      wr(A_TEST, test_word(1248, 200, 1, 1, 0));
      wr(A_TIMING, {18'd100000, 14'd2000});
      wait_idle();
    end

    // N = 19 and 33 refused whole, FAULT raised
    wr(A_CTRL, ctrl_word(19, 1));
    rd(A_CTRL, st);
    check(st[5:0] == 6'd31 && fault, "N=19 refused and FAULT", $sformatf("(CTRL %h)", st));
    wr(A_STATUS, 32'h2);
    wr(A_CTRL, ctrl_word(33, 1));
    rd(A_CTRL, st);
    check(st[5:0] == 6'd31 && fault, "N=33 refused and FAULT", $sformatf("(CTRL %h)", st));
    wr(A_STATUS, 32'h2);

    // the replica slow: one lsb up, the main follows as replica plus offset
    b  = 11;
    fm = $rtoi(ideal_word(b, 32, 0) + 0.5);
    fr = fm - 60;
    u_ring.replica_off = 0.0;
    preset(32, b, fm, fr, 60 * 16 + 5);
    step_now();
    wait_idle();
    check(fine_r == fr + 1 && fine_m == fr + 1 + 60 && lock, "a slow replica steps up, the main follows",
          $sformatf("(fine_r %0d fine_m %0d lock %0d)", fine_r, fine_m, lock));
    u_ring.replica_off = 0.0030;
    preset(32, b, fm, fr, 60 * 16 + 8);
    step_now();
    wait_idle();
    check(fine_r == fr - 1 && fine_m == fr - 1 + 61, "a fast replica steps down, the offset rounded once",
          $sformatf("(fine_r %0d fine_m %0d)", fine_r, fine_m));

    // a request changed while pending: the TEST window rewritten in the settle
    replica_at(32, b, fr);
    preset(32, b, fm, fr, (fm - fr) * 16, 8, 40, 1);
    w0 = windows;
    step_now(8, 40, 1);
    wr(A_TEST, test_word(16, 40, 1, 1, 1));
    wait_idle();
    check(fine_r == fr && fine_m == fm && windows - w0 == 1 && count == 128,
          "TEST rewritten while a step is pending: length and target stay together",
          $sformatf("(count %0d, fine_r %0d/%0d, %0d windows)", count, fine_r, fr, windows - w0));

    // back-to-back requests: two steps
    u_ring.replica_off = -0.05;
    preset(32, b, fm, fr, (fm - fr) * 16, 8, 4, 1);
    w0 = windows;
    step_now(8, 4, 1);
    step_now(8, 4, 1);
    wait_idle();
    repeat (50) @(posedge ref_clk);
    check(windows - w0 == 2 && fine_r == fr + 2, "two track-now writes back to back give two steps",
          $sformatf("(%0d windows, fine_r %0d/%0d)", windows - w0, fine_r, fr + 2));

    // the main's word at its end, checked before clipping; the second time a FAULT
    u_ring.replica_off = -0.2;
    preset(32, b, 3700, 3900, 300 * 16);
    step_now(8, 4, 1);
    wait_idle();
    rd(A_STATUS, st);
    check(fine_r == 3901 && fine_m == 4095 && st[2] && !lock && !fault,
          "main's word past its end: clipped, loss of lock, no FAULT yet",
          $sformatf("(fine_r %0d fine_m %0d status %h)", fine_r, fine_m, st));
    step_now(8, 4, 1);
    wait_idle();
    rd(A_STATUS, st);
    check(fine_r == 3902 && fine_m == 4095 && fault && st[12], "main's word past its end twice: FAULT",
          $sformatf("(fine_r %0d fine_m %0d status %h)", fine_r, fine_m, st));

    // the replica's word at its end
    preset(32, b, 4000, 4095, -95 * 16);
    step_now(8, 4, 1);
    wait_idle();
    rd(A_STATUS, st);
    check(fine_r == 4095 && st[2] && !fault, "replica's word at its end: loss of lock, no FAULT yet",
          $sformatf("(fine_r %0d status %h)", fine_r, st));
    step_now(8, 4, 1);
    wait_idle();
    rd(A_STATUS, st);
    check(fault && st[12], "replica's word at its end twice: FAULT", $sformatf("(status %h)", st));

    // the lower ends
    u_ring.replica_off = 0.9;
    preset(20, 0, 40, 0, 30 * 16);
    step_now(8, 4, 1);
    wait_idle();
    step_now(8, 4, 1);
    wait_idle();
    rd(A_STATUS, st);
    check(fine_r == 0 && fine_m == 30 && fault && st[12], "replica's word at zero twice: FAULT",
          $sformatf("(fine_r %0d fine_m %0d status %h)", fine_r, fine_m, st));
    preset(20, 0, 40, 20, -30 * 16);
    step_now(8, 4, 1);
    wait_idle();
    rd(A_STATUS, st);
    check(fine_r == 19 && fine_m == 0 && st[2] && !fault, "main's word below zero: clipped, loss of lock",
          $sformatf("(fine_r %0d fine_m %0d status %h)", fine_r, fine_m, st));

    // a dead prescaler in tracking: FAULT, no move
    u_ring.replica_off = -0.001;
    preset(32, b, fm, fr, (fm - fr) * 16);
    u_ring.dead = 1;
    step_now();
    wait_idle();
    rd(A_STATUS, st);
    check(fine_r == fr && fine_m == fm && fault && st[10], "dead prescaler in tracking: zero count, FAULT, no move",
          $sformatf("(fine_r %0d fine_m %0d status %h)", fine_r, fine_m, st));
    u_ring.dead = 0;

    summary("tb_track");
  end

  initial begin
    #20ms;
    check(0, "timeout");
    summary("tb_track");
  end
endmodule
