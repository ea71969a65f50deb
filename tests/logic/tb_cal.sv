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

  // the points the calibration's fit takes
  int point_weight[$], point_word[$], point_count[$];
  always @(posedge ref_clk)
    if (dut.search_go) begin
      point_weight.delete();
      point_word.delete();
      point_count.delete();
    end else if (dut.u_fit.ready && dut.u_fit.point) begin
      point_weight.push_back(dut.u_fit.weight);
      point_word.push_back(dut.u_fit.word);
      point_count.push_back(dut.u_fit.count);
    end

  // the main's lines in the final count: one change, on the edge the count is marked
  int          line_changes = 0, change_edge = -1, mark_edge = -1, edge_index = 0, word_from = -1, word_to = -1;
  logic [15:0] dac_m_before = '0;
  always @(posedge ref_clk) begin
    edge_index++;
    if (dut.search_go) line_changes = 0;
    if (dut.u_window.split && win) begin
      if (dac_m !== dac_m_before) begin
        line_changes++;
        change_edge = edge_index;
        word_from   = u_ring.word_of(dac_m_before);
        word_to     = u_ring.word_of(dac_m);
      end
      if (dut.u_window.mark) mark_edge = edge_index;
    end
    dac_m_before = dac_m;
  end

  // the main's word before rounding, in sixteenths, and the halves' curvature term in it
  int unrounded16 = 0, curvature16 = 0;
  always @(posedge ref_clk)
    if (dut.u_trim.request && dut.u_trim.ring && dut.u_trim.set_m) begin
      unrounded16 = 16 * int'(dut.u_trim.main_word) + int'(dut.u_trim.lsb16) + int'(dut.u_trim.curvature16);
      curvature16 = int'(dut.u_trim.curvature16);
    end

  // a second fit, clocked by the case itself, for every sign pattern of those points' counts
  logic               probe_clk = 1'b0, probe_clear = 1'b0, probe_point = 1'b0, probe_compute = 1'b0;
  logic [8:0]         probe_weight = '0;
  logic signed [11:0] probe_word = '0;
  logic [15:0]        probe_count = '0;
  logic               probe_ready, probe_ok;
  logic signed [22:0] probe_lsb16;

  fit u_probe (.clk(probe_clk), .rst_n(rst_n), .clear(probe_clear), .point(probe_point), .weight(probe_weight),
               .word(probe_word), .count(probe_count), .compute(probe_compute), .convert(1'b0),
               .counts(17'sd0), .ready(probe_ready), .ok(probe_ok), .lsb16(probe_lsb16));

  task automatic tick();
    #0.5 probe_clk = 1'b1;
    #0.5 probe_clk = 1'b0;
  endtask

  // counts per lsb over 32 cycles from the first points, each count moved by one toward its
  // pattern bit (1 up, 0 down) or left as read
  task automatic probe_fit(input int points, input int pattern, input bit moved, output real g, output bit ok);
    probe_clear = 1'b1;
    tick();
    probe_clear = 1'b0;
    for (int i = 0; i < points; i++) begin
      probe_weight = 9'(point_weight[i]);
      probe_word   = 12'(point_word[i]);
      probe_count  = 16'(point_count[i] + (!moved ? 0 : pattern[i] ? 1 : -1));
      probe_point  = 1'b1;
      tick();
      probe_point  = 1'b0;
      while (!probe_ready) tick();
    end
    probe_compute = 1'b1;
    tick();
    probe_compute = 1'b0;
    while (!probe_ready) tick();
    ok = probe_ok && u_probe.ginv != 0;
    g  = ok ? 4096.0 / real'(u_probe.ginv) : 0.0;
  endtask

  // the worst of every +-1 pattern against the counts as read, over the ring's true slope
  task automatic worst_pattern(input int points, input real g_true, output real worst, output int worst_pattern_bits,
                               output real worst_total, output bit ok);
    real g0, g;
    bit  fitted;
    probe_fit(points, 0, 0, g0, ok);
    worst = 0.0;
    worst_total = 0.0;
    worst_pattern_bits = 0;
    for (int pattern = 0; pattern < (1 << points); pattern++) begin
      probe_fit(points, pattern, 1, g, fitted);
      ok = ok && fitted;
      if ($abs(g - g0) / g_true > $abs(worst)) begin
        worst = (g - g0) / g_true;
        worst_pattern_bits = pattern;
      end
      if ($abs(g / g_true - 1.0) > $abs(worst_total)) worst_total = g / g_true - 1.0;
    end
  endtask

  function automatic string pattern_text(input int points, input int pattern);
    string t = "";
    for (int i = 0; i < points; i++) t = {t, pattern[i] ? "+" : "-"};
    return t;
  endfunction

  // one count of the final window in lsb, the search's rounding, and 5 % of a correction
  function automatic real count_lsb(input int n_v);
    return 16.0 / (n_v * 16384.0) / (u_ring.fine_range / 4096.0);
  endfunction

  initial begin
    logic [31:0] st, d;
    real         t_us, em, er, eoff, tol_m, tol_d, slope, g_true, worst, worst_total, worst_search, total_search;
    int          ph, bits, bits_search;
    bit          ok, ok_search;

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
      check(line_changes == 1 && change_edge == mark_edge && word_to - word_from == 256,
            $sformatf("N=%0d the main's word steps 256 lsb in its final count, on the marked edge", n_list[i]),
            $sformatf("(%0d changes, %0d to %0d, %0d edges from the mark)", line_changes, word_from, word_to,
                      change_edge - mark_edge));
      // counts per lsb over 32 cycles: 2 N d ln f / d word
      slope = 4096.0 / real'(dut.u_fit.ginv) / (2.0 * n_list[i] * u_ring.fine_range / 4096.0);
      check(slope > 0.95 && slope < 1.05, $sformatf("N=%0d counts per lsb fitted within 5 %%", n_list[i]),
            $sformatf("(fitted over true %.4f)", slope));

      // every +-1 pattern of the fit's counts, and of the search's eight alone for comparison
      if (n_list[i] == 20 || n_list[i] == 31) begin
        wr(A_CTRL, ctrl_word(n_list[i], 0));
        g_true = 2.0 * n_list[i] * u_ring.fine_range / 4096.0;
        if (point_count.size() == 10) begin
          worst_pattern(10, g_true, worst, bits, worst_total, ok);
          worst_pattern(8, g_true, worst_search, bits_search, total_search, ok_search);
        end else
          ok = 0;
        check(ok && worst > -0.05 && worst < 0.05,
              $sformatf("N=%0d counts per lsb within 5 %% under every +-1 pattern of the fit's counts", n_list[i]),
              $sformatf("(%0d counts, worst %+.2f %% at %s, with the counts' own errors %+.2f %%; the search's eight alone %+.2f %% at %s; %.1f ppm a word)",
                        point_count.size(), 100.0 * worst, pattern_text(10, bits), 100.0 * worst_total,
                        100.0 * worst_search, pattern_text(8, bits_search), 1e6 * u_ring.fine_range / 4096.0));
      end
      if (n_list[i] == 20)
        check(t_us > 566.0 && t_us < 582.0, "N=20 reset to lock 566 to 582 us",
              $sformatf("(%.1f us)", t_us));
      wr(A_CTRL, ctrl_word(n_list[i], 0));
    end

    // a replica 1.5 % slow still trims to its own word
    calibrate(24, -0.015, t_us, ph, st);
    eoff = $signed(dut.offset) / 16.0 - (ideal_word(band, 24, 0) - ideal_word(band, 24, 1));
    check(ph == PHASE_TRACK && lock && eoff > -2.0 * count_lsb(24) - 0.6 && eoff < 2.0 * count_lsb(24) + 0.6,
          "N=24 replica 1.5 % slow", words_text());
    wr(A_CTRL, ctrl_word(24, 0));

    // rings of 90 ppm a word 0.1 % apart: the main's word before rounding against the ring's,
    // with and without the halves' curvature term
    begin
      real f0_kept, range_kept, with_term, without_term;
      bit  all_locked;
      f0_kept      = u_ring.f0_hz;
      range_kept   = u_ring.fine_range;
      with_term    = 0.0;
      without_term = 0.0;
      all_locked   = 1;
      u_ring.fine_range = 90e-6 * 4096.0;
      for (int k = 0; k < 8; k++) begin
        u_ring.f0_hz = f0_kept * (1.0 + 0.001 * k);
        calibrate(20, 0.004, t_us, ph, st);
        all_locked   = all_locked && ph == PHASE_TRACK && lock;
        with_term    += (unrounded16 / 16.0 - ideal_word(band, 20, 0)) / 8.0;
        without_term += ((unrounded16 - curvature16) / 16.0 - ideal_word(band, 20, 0)) / 8.0;
        wr(A_CTRL, ctrl_word(20, 0));
      end
      u_ring.f0_hz      = f0_kept;
      u_ring.fine_range = range_kept;
      check(all_locked && with_term > -0.3 && with_term < 0.3,
            "N=20 90 ppm a word: the main's unrounded word within 0.3 lsb of the ring's, mean of eight rings",
            $sformatf("(mean %+.2f lsb, %+.2f without the halves' curvature term)", with_term, without_term));
    end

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
