`timescale 1ns/1fs

module tb_freq_counter;
  `include "tb_util.svh"

  localparam real TREF = 10.0;            // ns

  logic        ref_clk = 1'b0;
  logic        rst_n   = 1'b0;
  logic        win     = 1'b0;
  logic        mark    = 1'b0;
  logic        div_en  = 1'b1;
  logic        div_clk;
  logic [15:0] count, mark_count;
  logic        done;

  always #(TREF / 2) ref_clk = ~ref_clk;

  div_model u_div (.en(div_en), .div_clk(div_clk));

  freq_counter dut (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .div_clk (div_clk),
    .win        (win),
    .mark       (mark),
    .count      (count),
    .mark_count (mark_count),
    .done       (done)
  );

  // div_clk edges as simulated
  real edge_t[$];
  always @(div_clk) edge_t.push_back($realtime);

  function automatic int model_count(input real t_a, input real t_b);
    int n = 0;
    foreach (edge_t[i]) if (edge_t[i] >= t_a && edge_t[i] < t_b) n++;
    return n;
  endfunction

  // div_clk frequency and first rising edge
  task automatic set_div(input real f_hz, input real delay_ns);
    u_div.half_ns  = 0.5e9 / f_hz;
    u_div.delay_ns = delay_ns;
    -> u_div.restart;
    repeat (3) @(posedge ref_clk);
  endtask

  // one window of w cycles, as the window service drives it
  task automatic window(input int w, output int cnt, output real t_a, output real t_b);
    @(posedge ref_clk);
    t_a = $realtime;
    win <= 1'b1;
    repeat (w) @(posedge ref_clk);
    t_b = $realtime;
    win <= 1'b0;
    @(posedge done);
    cnt = count;
  endtask

  // one window of w cycles marked on its edge m, as the window service marks it
  task automatic marked_window(input int w, input int m, output int cnt, output int first,
                               output real t_a, output real t_m, output real t_b);
    @(posedge ref_clk);
    t_a = $realtime;
    win <= 1'b1;
    repeat (m) @(posedge ref_clk);
    t_m = $realtime;
    mark <= 1'b1;
    @(posedge ref_clk);
    mark <= 1'b0;
    repeat (w - m - 1) @(posedge ref_clk);
    t_b = $realtime;
    win <= 1'b0;
    @(posedge done);
    cnt   = count;
    first = mark_count;
  endtask

  // windows against the edge model and the ideal count
  // An edge on the window's first reference edge belongs to it, one on its last does not. A
  // locked case must read the ideal count exactly, an unlocked one within one count.
  task automatic run_case(input string name, input real f_hz, input real delay_ns, input int w,
                          input int n_win, input bit locked, input int gap = 3);
    int  cnt, m;
    real t_a, t_b, ideal;
    bit  ok_model, ok_ideal;
    set_div(f_hz, delay_ns);
    ok_model = 1;
    ok_ideal = 1;
    ideal = 2.0 * f_hz * w * TREF * 1e-9;
    for (int i = 0; i < n_win; i++) begin
      window(w, cnt, t_a, t_b);
      m = model_count(t_a, t_b);
      if (cnt != m) ok_model = 0;
      if (locked) begin
        if (cnt != $rtoi(ideal + 0.5)) ok_ideal = 0;
      end else begin
        if ((cnt - ideal) >= 1.0 || (ideal - cnt) >= 1.0) ok_ideal = 0;
      end
      if (!ok_model || !ok_ideal)
        $display("  window %0d: count %0d model %0d ideal %.4f", i, cnt, m, ideal);
      repeat (gap - 1) @(posedge ref_clk);
    end
    check(ok_model, {name, " model"}, $sformatf("(last count %0d, model %0d)", cnt, m));
    check(ok_ideal, {name, locked ? " exact" : " within_1"},
          $sformatf("(last count %0d, ideal %.4f)", cnt, ideal));
    edge_t.delete();
  endtask

  int  n_list[4] = '{20, 21, 31, 32};
  int  w_list[2] = '{32, 64};
  real ph_list[4] = '{0.0, 0.37, 0.5, 0.91};   // first edge, in half periods after a ref edge
  real eps_list[3] = '{3.7e-3, -2.1e-3, 1.3e-2};
  int  w_short[3] = '{8, 16, 24};

  initial begin
    real f, half;
    repeat (3) @(posedge ref_clk);
    rst_n <= 1'b1;
    repeat (2) @(posedge ref_clk);

    // locked, multiples of 32 cycles: exact at any N
    foreach (n_list[i]) foreach (w_list[j]) foreach (ph_list[k]) begin
      f    = n_list[i] * 1.0e8 / 32.0;
      half = 0.5e9 / f;
      run_case($sformatf("locked N=%0d W=%0d phase=%.2f", n_list[i], w_list[j], ph_list[k]),
               f, TREF * 1 + ph_list[k] * half, w_list[j], 4, 1);
    end

    // locked, 8 to 24 cycles: exact where N x W / 16 is whole, else within one count
    foreach (n_list[i]) foreach (w_short[j]) foreach (ph_list[k]) begin
      f    = n_list[i] * 1.0e8 / 32.0;
      half = 0.5e9 / f;
      run_case($sformatf("locked N=%0d W=%0d phase=%.2f", n_list[i], w_short[j], ph_list[k]),
               f, TREF * 1 + ph_list[k] * half, w_short[j], 4, (n_list[i] * w_short[j]) % 16 == 0);
    end

    // duty 0.47: W = 32 stays exact at N = 21, W = 16 reads 20 to 22 with the phase
    u_div.duty = 0.47;
    begin
      int  cnt, lo = 99, hi = 0;
      real t_a, t_b;
      bit  ok = 1;
      f    = 21 * 1.0e8 / 32.0;
      half = 0.5e9 / f;
      for (int k = 0; k < 64; k++) begin
        set_div(f, TREF + k / 32.0 * half);
        window(16, cnt, t_a, t_b);
        if (cnt != model_count(t_a, t_b)) ok = 0;
        lo = (cnt < lo) ? cnt : lo;
        hi = (cnt > hi) ? cnt : hi;
        repeat (2) @(posedge ref_clk);
        window(32, cnt, t_a, t_b);
        if (cnt != model_count(t_a, t_b) || cnt != 42) ok = 0;
        edge_t.delete();
      end
      check(ok && lo >= 20 && hi <= 22 && hi - lo >= 1, "duty 0.47 locked N=21 W=16 and W=32",
            $sformatf("(64 phases over a period: W = 16 reads %0d to %0d, W = 32 reads 42)", lo, hi));
    end
    u_div.duty = 0.5;

    // unlocked
    foreach (n_list[i]) foreach (eps_list[j]) begin
      f = n_list[i] * 1.0e8 / 32.0 * (1.0 + eps_list[j]);
      run_case($sformatf("offset N=%0d eps=%+.4f W=64", n_list[i], eps_list[j]),
               f, 3.3, 64, 6, 0);
    end
    run_case("unrelated 2.4567GHz W=32", 2.4567e9 / 32.0, 1.7, 32, 6, 0);
    run_case("unrelated 2.4567GHz W=64", 2.4567e9 / 32.0, 1.7, 64, 6, 0);

    // windows one reference cycle apart
    run_case("locked N=21 W=32 gap=1", 21 * 1.0e8 / 32.0, 4.1, 32, 4, 1, 1);

    // a mark splits the window: the count up to it and the rest, each against the edge model
    begin
      int  cnt, first, bad, cases;
      real t_a, t_m, t_b;
      bad   = 0;
      cases = 0;
      foreach (eps_list[j]) foreach (ph_list[k]) begin
        f    = 20 * 1.0e8 / 32.0 * (1.0 + eps_list[j]);
        half = 0.5e9 / f;
        set_div(f, TREF + ph_list[k] * half);
        marked_window(256, 128, cnt, first, t_a, t_m, t_b);
        cases++;
        if (first != model_count(t_a, t_m) || cnt - first != model_count(t_m, t_b)) begin
          bad++;
          $display("  marked window: first %0d model %0d, rest %0d model %0d", first, model_count(t_a, t_m),
                   cnt - first, model_count(t_m, t_b));
        end
        edge_t.delete();
      end
      set_div(3.1e9 / 32.0, 2.9);
      marked_window(96, 17, cnt, first, t_a, t_m, t_b);
      cases++;
      if (first != model_count(t_a, t_m) || cnt != model_count(t_a, t_b)) bad++;
      edge_t.delete();
      check(bad == 0, "a mark splits the window at its edge",
            $sformatf("(%0d of %0d windows off the edge model; last %0d then %0d of %0d)", bad, cases,
                      first, cnt - first, cnt));
    end

    // the tracking window (win8 = 1250) and the longest (win8 = 4095, count 65,520)
    run_case("locked N=32 W=10000", 3.2e9 / 32.0, 2.2, 10000, 2, 1);
    run_case("locked N=21 W=10000", 2.1e9 / 32.0, 2.2, 10000, 2, 1);
    run_case("locked N=20 W=10000", 2.0e9 / 32.0, 2.2, 10000, 2, 1);
    run_case("locked N=32 W=32760", 3.2e9 / 32.0, 2.2, 32760, 1, 1);
    begin
      int  cnt, m;
      real t_a, t_b;
      set_div(6.0e9 / 32.0, 2.2);
      window(32760, cnt, t_a, t_b);
      m = model_count(t_a, t_b);
      check(cnt == 65535 && m > 65535, "6GHz W=32760 saturates",
            $sformatf("(count %0d, model %0d)", cnt, m));
      edge_t.delete();
    end

    summary("tb_freq_counter");
  end

  initial begin
    #50ms;
    check(0, "timeout");
    summary("tb_freq_counter");
  end
endmodule
