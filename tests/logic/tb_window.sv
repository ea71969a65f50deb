`timescale 1ns/1fs

module tb_window;
  `include "tb_util.svh"

  localparam real TREF = 10.0;

  logic        ref_clk = 1'b0;
  logic        rst_n   = 1'b0;
  logic        div_en  = 1'b1;
  logic        div_clk;
  logic        abort = 1'b0, set = 1'b0, set_ring = 1'b0, set_inj = 1'b0;
  logic [11:0] set_settle = 12'd4, set_len8 = 12'd8;
  logic [5:0]  n = 6'd32;
  logic [15:0] count;
  logic        count_done, win, ring, inj, active, done, slow, fast, zero, full;

  always #(TREF / 2) ref_clk = ~ref_clk;

  div_model u_div (.en(div_en), .div_clk(div_clk));
  freq_counter u_counter (.ref_clk(ref_clk), .rst_n(rst_n), .div_clk(div_clk), .win(win), .count(count),
                          .done(count_done));
  window dut (.clk(ref_clk), .*);

  // windows, their lengths and results as they end
  int lengths[$], counts[$], rings[$];
  int high = 0;
  bit slow_q[$], fast_q[$];
  always @(posedge ref_clk) begin
    if (win) high++;
    else if (high != 0) begin
      lengths.push_back(high);
      high = 0;
    end
    if (done) begin
      counts.push_back(count);
      rings.push_back(ring);
      slow_q.push_back(slow);
      fast_q.push_back(fast);
    end
  end

  function automatic string text_of(input int which);
    string t = "";
    if (which == 0) foreach (lengths[i]) t = {t, $sformatf(" %0d", lengths[i])};
    if (which == 1) foreach (counts[i]) t = {t, $sformatf(" %0d", counts[i])};
    if (which == 2) foreach (rings[i]) t = {t, $sformatf(" %0d", rings[i])};
    return t;
  endfunction

  task automatic request(input bit r, input int len8, input int settle_v, input int n_v);
    set        <= 1'b1;
    set_ring   <= r;
    set_len8   <= 12'(len8);
    set_settle <= 12'(settle_v);
    n          <= 6'(n_v);
    @(posedge ref_clk);
    set        <= 1'b0;
    set_len8   <= 12'd1;
    n          <= 6'd20;
  endtask

  task automatic locked(input int n_v);
    u_div.half_ns  = 0.5e9 / (n_v * 1.0e8 / 32.0);
    u_div.delay_ns = 2.3;
    -> u_div.restart;
  endtask

  task automatic drain();
    wait (!active);
    repeat (40) @(posedge ref_clk);
    lengths.delete();
    counts.delete();
    rings.delete();
    slow_q.delete();
    fast_q.delete();
  endtask

  initial begin
    repeat (3) @(posedge ref_clk);
    rst_n <= 1'b1;
    repeat (3) @(posedge ref_clk);

    // one request: settle, then a window of 8 len8 cycles, locked count exact, neither slow nor fast
    locked(32);
    repeat (4) @(posedge ref_clk);
    request(1, 8, 4, 32);
    drain();
    request(1, 8, 4, 32);
    wait (done);
    @(negedge ref_clk);
    check(count == 128 && !slow && !fast && !zero && !full && ring, "one window, N=32 locked, 64 cycles",
          $sformatf("(count %0d slow %0d fast %0d)", count, slow, fast));
    drain();

    // a request rewritten while pending: length and target are taken from the same write
    request(0, 8, 40, 32);
    repeat (3) @(posedge ref_clk);
    request(0, 16, 4, 32);                      // while the first settles: pending
    request(0, 4, 4, 32);                       // rewritten before it is taken
    repeat (400) @(posedge ref_clk);
    check(lengths.size() == 2 && lengths[0] == 64 && lengths[1] == 32 && counts.size() == 2 &&
          counts[1] == 64 && !slow_q[1] && !fast_q[1],
          "a request changed while pending keeps its length and target together",
          $sformatf("(%0d windows, lengths%s, counts%s)", lengths.size(), text_of(0), text_of(1)));
    drain();

    // back-to-back requests: a set in the cycle the service takes the last one is kept
    request(0, 8, 2, 32);
    request(1, 8, 2, 32);
    repeat (400) @(posedge ref_clk);
    check(counts.size() == 2 && rings.size() == 2 && rings[0] == 0 && rings[1] == 1,
          "back-to-back requests give two windows in order",
          $sformatf("(%0d windows, rings%s)", counts.size(), text_of(2)));
    drain();

    // a set on the edge the idle service takes the pending request
    request(0, 8, 30, 32);
    wait (active);
    request(1, 8, 2, 32);
    @(posedge ref_clk);
    request(0, 8, 2, 32);                      // replaces the second before it is taken
    repeat (400) @(posedge ref_clk);
    check(counts.size() == 2 && rings[1] == 0, "the later of two pending requests wins",
          $sformatf("(%0d windows, rings%s)", counts.size(), text_of(2)));
    drain();

    // abort in a window: no done, the next request runs whole
    request(0, 64, 2, 32);
    repeat (20) @(posedge ref_clk);
    abort <= 1'b1;
    @(posedge ref_clk);
    abort <= 1'b0;
    repeat (3) @(posedge ref_clk);
    check(!active && !win && counts.size() == 0, "abort ends the window without done",
          $sformatf("(active %0d win %0d, %0d results)", active, win, counts.size()));
    request(0, 8, 1, 32);
    wait (done);
    @(negedge ref_clk);
    check(count == 128, "a window right after an abort counts whole", $sformatf("(count %0d)", count));
    drain();

    // slow and fast against twice the count, odd N, short window
    locked(21);
    repeat (4) @(posedge ref_clk);
    request(0, 4, 2, 21);                    // 32 cycles at N = 21: 42 exactly
    wait (done);
    @(negedge ref_clk);
    check(count == 42 && !slow && !fast, "N=21 32 cycles locked: 42, on target",
          $sformatf("(count %0d slow %0d fast %0d)", count, slow, fast));
    drain();
    request(0, 4, 2, 22);
    wait (done);
    @(negedge ref_clk);
    check(slow && !fast, "a count under the target reads slow", $sformatf("(count %0d)", count));
    drain();
    request(0, 4, 2, 20);
    wait (done);
    @(negedge ref_clk);
    check(fast && !slow, "a count over the target reads fast", $sformatf("(count %0d)", count));
    drain();

    // zero and full scale
    div_en = 1'b0;
    repeat (4) @(posedge ref_clk);
    request(0, 4, 2, 21);
    wait (done);
    @(negedge ref_clk);
    check(zero && count == 0 && slow, "a dead divider reads zero", $sformatf("(count %0d)", count));
    drain();
    div_en = 1'b1;
    u_div.half_ns = 0.5e9 / (6.0e9 / 32.0);
    -> u_div.restart;
    repeat (4) @(posedge ref_clk);
    request(0, 4095, 2, 32);
    wait (done);
    @(negedge ref_clk);
    check(full && count == 16'hFFFF, "6 GHz over 32,760 cycles reads full scale", $sformatf("(count %0d)", count));

    summary("tb_window");
  end

  initial begin
    #5ms;
    check(0, "timeout");
    summary("tb_window");
  end
endmodule
