`timescale 1ns/1fs

module tb_ld;
  `include "tb_util.svh"
  `include "tb_top.svh"

  // replica: open loop at f_rel, or closed on fine_r at 1% a fine LSB
  bit  closed = 0;
  real f_rel = 0.0;

  function automatic real half_of(input real rel);
    return 0.5e9 / (32 * 1.0e8 / 32.0 * (1.0 + rel));
  endfunction

  always @(fine_r or closed or f_rel)
    u_div.half_ns = closed ? half_of((int'(fine_r) - 2000) * 0.01) : half_of(f_rel);

  initial u_div.delay_ns = 1.37;

  // fixed-seed generator
  logic [31:0] rng = 32'd12345;
  function automatic int rand_below(input int n);
    rng = rng * 32'd1103515245 + 32'd12345;
    return int'(rng[30:16]) % n;
  endfunction

  real t_code = 0.0, t_rise = 0.0, t_fall = 0.0, t_pd = 0.0, t_win_fall = 0.0;
  int  n_steps = 0;
  always @(codes_now)     t_code = $realtime;
  always @(posedge ld)    t_rise = $realtime;
  always @(negedge ld)    t_fall = $realtime;
  always @(negedge en_rep) begin t_pd = $realtime; n_steps++; end
  always @(negedge win)   t_win_fall = $realtime;

  // MANUAL written on consecutive cycles
  task automatic manual_burst(input int n, input logic [31:0] d0, input logic [31:0] d1,
                              input logic [31:0] d2 = 32'd0);
    for (int i = 0; i < n; i++) begin
      @(posedge ref_clk);
      we    <= 1'b1;
      addr  <= A_MANUAL;
      wdata <= (i == 0) ? d0 : (i == 1) ? d1 : d2;
    end
    @(posedge ref_clk);
    we    <= 1'b0;
    addr  <= 4'd0;
    wdata <= 32'd0;
  endtask

  task automatic track_now_step(input real rel);
    int n0;
    f_rel = rel;
    n0 = n_steps;
    wr(A_TEST, test_word(8, 20, 0, 1));
    wait (n_steps == n0 + 1);
    repeat (4) @(posedge ref_clk);
  endtask

  initial begin
    int p0, n0, ok;
    logic [31:0] st;

    do_reset();
    wr(A_CTRL, 32'd32);
    repeat (5) @(posedge ref_clk);

    // a preset load
    p0 = mon_pulses;
    wr(A_MANUAL, manual_word(6, 1000, 900));
    repeat (4) @(posedge ref_clk);
    check(t_rise - t_code == TREF && t_fall - t_rise == TREF && mon_pulses == p0 + 1,
          "preset: ld one cycle after the codes, for one cycle",
          $sformatf("(ld rises %.1f ns after the change, high %.1f ns, %0d pulses)",
                    t_rise - t_code, t_fall - t_rise, mon_pulses - p0));

    // the same codes again: no change, no ld
    p0 = mon_pulses;
    wr(A_MANUAL, manual_word(6, 1000, 900));
    repeat (4) @(posedge ref_clk);
    check(mon_pulses == p0, "preset of the same codes: ld stays low",
          $sformatf("(%0d pulses)", mon_pulses - p0));

    // a tracking step up: both words on the power-down edge, ld one cycle later
    wr(A_OFFSET, 32'd100);
    p0 = mon_pulses;
    track_now_step(-0.02);
    check(fine_r == 901 && fine_m == 1001 && t_code == t_pd && t_rise - t_code == TREF &&
          t_fall - t_rise == TREF && mon_pulses == p0 + 1,
          "step: both words at power-down, ld one cycle later",
          $sformatf("(fine_r %0d fine_m %0d, change at power-down %0d, ld %.1f ns after, high %.1f ns)",
                    fine_r, fine_m, t_code == t_pd, t_rise - t_code, t_fall - t_rise));

    // a held step that leaves both words as they are: no ld
    p0 = mon_pulses;
    track_now_step(0.0);
    rd(A_STATUS, st);
    check(st[17:16] == 2'b00 && fine_r == 901 && fine_m == 1001 && mon_pulses == p0,
          "held step: ld stays low", $sformatf("(sign %b, %0d pulses)", st[17:16], mon_pulses - p0));

    // a held step with a new offset: fine_m alone moves, ld follows
    wr(A_OFFSET, 32'd90);
    p0 = mon_pulses;
    track_now_step(0.0);
    check(fine_r == 901 && fine_m == 991 && mon_pulses == p0 + 1 && t_rise - t_code == TREF,
          "held step, new offset: ld after fine_m",
          $sformatf("(fine_m %0d, %0d pulses)", fine_m, mon_pulses - p0));

    // two presets on consecutive cycles: the second waits until ld has fallen
    p0 = mon_pulses;
    manual_burst(2, manual_word(7, 1100, 1000), manual_word(8, 1200, 1100));
    repeat (8) @(posedge ref_clk);
    check(band == 4'd8 && fine_m == 12'd1200 && fine_r == 12'd1100 && mon_pulses == p0 + 2,
          "presets back to back: the second after ld",
          $sformatf("(band %0d fine_m %0d fine_r %0d, %0d pulses)", band, fine_m, fine_r,
                    mon_pulses - p0));
    check(dac_m == {7'b0000011, 9'd176} && dac_r == {7'b0000011, 9'd76},
          "dac lines: two thermometer lines above the binary bits",
          $sformatf("(dac_m %h dac_r %h)", dac_m, dac_r));

    // a waiting preset keeps its codes when MANUAL is written again without override
    p0 = mon_pulses;
    manual_burst(3, manual_word(9, 1300, 1200), manual_word(10, 1400, 1300),
                 manual_word(11, 1500, 1400, 0));
    repeat (8) @(posedge ref_clk);
    check(band == 4'd10 && fine_m == 12'd1400 && fine_r == 12'd1300 && mon_pulses == p0 + 2,
          "waiting preset keeps its codes",
          $sformatf("(band %0d fine_m %0d fine_r %0d, %0d pulses)", band, fine_m, fine_r,
                    mon_pulses - p0));

    // a preset written 0 to 7 cycles after the window closes, around the step's own update
    ok = 1;
    for (int k = 0; k < 8; k++) begin
      int fr0;
      wr(A_OFFSET, 32'd100);
      wr(A_MANUAL, manual_word(5, 2100, 2000));
      f_rel = -0.02;
      n0 = n_steps;
      wr(A_TEST, test_word(8, 20, 0, 1));
      wait (win === 1'b1);
      wait (win === 1'b0);
      repeat (k) @(posedge ref_clk);
      wr(A_MANUAL, manual_word(4, 1700 + k, 1600 + k));
      wait (n_steps == n0 + 1);
      repeat (8) @(posedge ref_clk);
      // the preset lands last, or before the step, which then moves on from it
      if (!(band == 4'd4 && ((fine_r == 1600 + k && fine_m == 1700 + k) ||
                             (fine_r == 1601 + k && fine_m == 1701 + k)))) begin
        ok = 0;
        $display("  preset %0d cycles after the window: band %0d fine_m %0d fine_r %0d",
                 k, band, fine_m, fine_r);
      end
    end
    check(ok, "preset around a step's update", "(8 offsets)");

    // closed loop with periodic steps every 37 cycles, 8-cycle windows, and presets and
    // offsets written at random
    closed = 1;
    wr(A_PERIOD, 32'd37);
    wr(A_CTRL, 32'd32 | 32'h100);
    wr(A_TEST, test_word(1, 1, 1, 0));
    n0 = n_steps;
    p0 = mon_pulses;
    for (int i = 0; i < 600; i++) begin
      repeat (rand_below(9)) @(posedge ref_clk);
      case (rand_below(4))
        0: wr(A_MANUAL, manual_word(rand_below(16), 1900 + rand_below(200), 1950 + rand_below(100)));
        1: wr(A_OFFSET, 32'(rand_below(21) - 10));
        2: manual_burst(2, manual_word(3, 2001, 1999), manual_word(3, 2001, 2000));
        default: ;
      endcase
    end
    wr(A_TEST, test_word(1, 1, 0, 0));
    repeat (100) @(posedge ref_clk);
    check(n_steps - n0 > 50 && mon_pulses - p0 > 200, "random writes under periodic steps",
          $sformatf("(%0d steps, %0d ld pulses)", n_steps - n0, mon_pulses - p0));

    check_ld_monitor("tb_ld");
    summary("tb_ld");
  end

  initial begin
    #5ms;
    check(0, "timeout");
    summary("tb_ld");
  end
endmodule
