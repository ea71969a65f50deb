// tb_freq_counter: the div_clk counter against a model of the edges it must count.
//
// For every case the bench opens windows of W reference cycles (win high from reference edge k
// to edge k+W, as the fll drives it) and checks the count against two things:
//   model  the div_clk edges the bench itself made in [t_k, t_k+W) (an edge on the window's first
//          reference edge belongs to it, one on its last does not): must be equal, every window;
//   ideal  2 x f_div x W x Tref: a ring locked at N x fref must give exactly N x W / 16 in every
//          window; an unlocked one must lie within one count.
// Cases: N = 20, 21, 31, 32; W = 32 and 64; div_clk phases from coincident with the reference
// edges to 0.91 of a half period; offsets of -2.1e-3 to +1.3e-2 and an unrelated 2.4567 GHz;
// the 100 us tracking window at N = 32 and the longest window (win32 = 1023) at N = 32; windows
// one reference cycle apart.
`timescale 1ns/1fs

module tb_freq_counter;
  `include "tb_util.svh"

  localparam real TREF = 10.0;            // ns

  logic        ref_clk = 1'b0;
  logic        rst_n   = 1'b0;
  logic        win     = 1'b0;
  logic        div_en  = 1'b1;
  logic        div_clk;
  logic [15:0] count;
  logic        done;

  always #(TREF / 2) ref_clk = ~ref_clk;

  div_model u_div (.en(div_en), .div_clk(div_clk));

  freq_counter dut (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .div_clk (div_clk),
    .win     (win),
    .count   (count),
    .done    (done)
  );

  // every div_clk edge, as simulated
  real edge_t[$];
  always @(div_clk) edge_t.push_back($realtime);

  function automatic int model_count(input real t_a, input real t_b);
    int n = 0;
    foreach (edge_t[i]) if (edge_t[i] >= t_a && edge_t[i] < t_b) n++;
    return n;
  endfunction

  // set the div_clk train: frequency and the delay of its first rising edge
  task automatic set_div(input real f_hz, input real delay_ns);
    u_div.half_ns  = 0.5e9 / f_hz;
    u_div.delay_ns = delay_ns;
    -> u_div.restart;
    repeat (3) @(posedge ref_clk);
  endtask

  // one window of w cycles; returns the count and the window's reference edge times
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

  // n_win windows, each checked against the model and the ideal count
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

  initial begin
    real f, half;
    repeat (3) @(posedge ref_clk);
    rst_n <= 1'b1;
    repeat (2) @(posedge ref_clk);

    // locked rings: exact N x W / 16 in every window, at several phases
    foreach (n_list[i]) foreach (w_list[j]) foreach (ph_list[k]) begin
      f    = n_list[i] * 1.0e8 / 32.0;
      half = 0.5e9 / f;
      // delay from the next reference edge: the bench's set_div starts just after one
      run_case($sformatf("locked N=%0d W=%0d phase=%.2f", n_list[i], w_list[j], ph_list[k]),
               f, TREF * 1 + ph_list[k] * half, w_list[j], 4, 1);
    end

    // unlocked rings: within one count, equal to the model
    foreach (n_list[i]) foreach (eps_list[j]) begin
      f = n_list[i] * 1.0e8 / 32.0 * (1.0 + eps_list[j]);
      run_case($sformatf("offset N=%0d eps=%+.4f W=64", n_list[i], eps_list[j]),
               f, 3.3, 64, 6, 0);
    end
    run_case("unrelated 2.4567GHz W=32", 2.4567e9 / 32.0, 1.7, 32, 6, 0);
    run_case("unrelated 2.4567GHz W=64", 2.4567e9 / 32.0, 1.7, 64, 6, 0);

    // windows one reference cycle apart
    run_case("locked N=21 W=32 gap=1", 21 * 1.0e8 / 32.0, 4.1, 32, 4, 1, 1);

    // the tracking window (win32 = 313) and the longest (win32 = 1023, count 65,472)
    run_case("locked N=32 W=32x313", 3.2e9 / 32.0, 2.2, 32 * 313, 2, 1);
    run_case("locked N=20 W=32x313", 2.0e9 / 32.0, 2.2, 32 * 313, 2, 1);
    run_case("locked N=32 W=32x1023", 3.2e9 / 32.0, 2.2, 32 * 1023, 1, 1);

    summary("tb_freq_counter");
  end

  initial begin
    #50ms;
    check(0, "timeout");
    summary("tb_freq_counter");
  end
endmodule
