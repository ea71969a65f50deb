`timescale 1ns/1fs

module tb_cal;
  `include "tb_util.svh"
  `include "tb_top.svh"

  // from the enable's write to lock, every N; N = 20 is the longest
  task automatic calibrate(input int n_v, input real replica_off, output real t_lock_us,
                           output int phase, output logic [31:0] status);
    real t0;
    u_ring.n_lock      = n_v;
    u_ring.replica_off = replica_off;
    wr(A_CTRL, ctrl_word(n_v, 1));
    t0 = $realtime;
    repeat (2) @(posedge ref_clk);
    fork
      wait (lock === 1'b1);
      #700us;
    join_any
    disable fork;
    t_lock_us = ($realtime - t0) / 1000.0;
    rd(A_STATUS, status);
    phase = phase_of(status);
  endtask

  function automatic string words_text();
    return $sformatf("band %0d fine_m %0d (ideal %.2f) fine_r %0d (ideal %.2f) offset %0d/16",
                     band, fine_m, ideal_word(band, u_ring.n_lock, 0), fine_r,
                     ideal_word(band, u_ring.n_lock, 1), $signed(dut.offset));
  endfunction

  int n_list[4] = '{20, 21, 31, 32};

  // one count of the final window in lsb, the search's rounding, and 5 % of a correction
  function automatic real count_lsb(input int n_v);
    return 16.0 / (n_v * 16384.0) / (u_ring.fine_range / 4096.0);
  endfunction

  initial begin
    logic [31:0] st, d;
    real         t_us, em, er, eoff, tol_m, tol_d, slope;
    int          ph;

    do_reset();

    foreach (n_list[i]) begin
      calibrate(n_list[i], 0.004, t_us, ph, st);
      tol_m = count_lsb(n_list[i]) + 0.6;
      tol_d = 2.0 * count_lsb(n_list[i]) + 0.6;
      em   = fine_m - ideal_word(band, n_list[i], 0);
      er   = fine_r - ideal_word(band, n_list[i], 1);
      eoff = $signed(dut.offset) / 16.0 - (ideal_word(band, n_list[i], 0) - ideal_word(band, n_list[i], 1));
      check(ph == PHASE_TRACK && lock && !fault, $sformatf("N=%0d calibrates and locks", n_list[i]),
            $sformatf("(phase %0d, lock %0d, status %h, %.1f us)", ph, lock, st, t_us));
      check(em > -tol_m && em < tol_m && er > -tol_m && er < tol_m && eoff > -tol_d && eoff < tol_d,
            $sformatf("N=%0d words within a count and a half lsb of the ring's, offset within two counts", n_list[i]),
            {words_text(), $sformatf(" (limits %.2f, %.2f lsb)", tol_m, tol_d)});
      // counts per lsb over 32 cycles: 2 N d ln f / d word
      slope = 4096.0 / real'(dut.u_fit.ginv) / (2.0 * n_list[i] * u_ring.fine_range / 4096.0);
      check(slope > 0.95 && slope < 1.05, $sformatf("N=%0d counts per lsb fitted within 5 %%", n_list[i]),
            $sformatf("(fitted over true %.4f)", slope));
      if (n_list[i] == 20)
        check(t_us > 556.0 && t_us < 572.0, "N=20 reset to lock 556 to 572 us",
              $sformatf("(%.1f us)", t_us));
      wr(A_CTRL, ctrl_word(n_list[i], 0));
    end

    // a replica 1.5 % slow still trims to its own word
    calibrate(24, -0.015, t_us, ph, st);
    eoff = $signed(dut.offset) / 16.0 - (ideal_word(band, 24, 0) - ideal_word(band, 24, 1));
    check(ph == PHASE_TRACK && lock && eoff > -2.0 * count_lsb(24) - 0.6 && eoff < 2.0 * count_lsb(24) + 0.6,
          "N=24 replica 1.5 % slow", words_text());
    wr(A_CTRL, ctrl_word(24, 0));

    // a ring that cannot reach N fref: the search ends off target, FAULT, halted
    u_ring.f0_hz = 2.1e9;
    calibrate(20, 0.004, t_us, ph, st);
    check(ph == PHASE_HALT && st[1] && st[9] && !lock, "unreachable N=20 raises FAULT (off target)",
          $sformatf("(phase %0d status %h)", ph, st));
    wr(A_STATUS, 32'h2);
    wr(A_CTRL, ctrl_word(20, 0));
    u_ring.f0_hz = 1.55e9;

    // a dead prescaler: a count of zero raises FAULT and halts
    u_ring.dead = 1;
    calibrate(20, 0.004, t_us, ph, st);
    check(ph == PHASE_HALT && st[1] && st[10], "dead prescaler raises FAULT (zero count)",
          $sformatf("(phase %0d status %h)", ph, st));
    u_ring.dead = 0;
    wr(A_STATUS, 32'h2);

    // a new N in each phase restarts the sequence
    for (int p = 1; p <= 8; p++) begin
      wr(A_CTRL, ctrl_word(32, 0));
      wr(A_CTRL, ctrl_word(32, 1));
      u_ring.n_lock = 32;
      fork
        begin
          rd(A_STATUS, d);
          while (phase_of(d) != p) rd(A_STATUS, d);
        end
        #700us;
      join_any
      disable fork;
      calibrate(20, 0.004, t_us, ph, st);
      em = fine_m - ideal_word(band, 20, 0);
      check(ph == PHASE_TRACK && lock && em > -count_lsb(20) - 0.6 && em < count_lsb(20) + 0.6 && !fault,
            $sformatf("new N=20 in phase %0d restarts and locks", p),
            $sformatf("(phase %0d, %.1f us, %s)", ph, t_us, words_text()));
    end

    // a disable in the search powers everything down
    wr(A_CTRL, ctrl_word(20, 0));
    wr(A_CTRL, ctrl_word(20, 1));
    repeat (5000) @(posedge ref_clk);
    wr(A_CTRL, ctrl_word(20, 0));
    repeat (3) @(posedge ref_clk);
    rd(A_STATUS, st);
    check(phase_of(st) == 0 && !en_bias && !en_main && !en_mux && !en_pre && !en_rep && !inj_en && !win,
          "disable in the search powers down", $sformatf("(status %h)", st));

    summary("tb_cal");
  end

  initial begin
    #30ms;
    check(0, "timeout");
    summary("tb_cal");
  end
endmodule
