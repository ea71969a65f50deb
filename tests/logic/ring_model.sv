`timescale 1ns/1fs

// main and replica rings behind the mux and the prescaler: f = f0 exp(band step x band +
// fine range x word / 4096) with the replica a set fraction off; a main within the lock range of
// N fref with injection on runs at N fref exactly
module ring_model (
  input  logic [3:0]  band,
  input  logic [15:0] dac_m,
  input  logic [15:0] dac_r,
  input  logic        en_main,
  input  logic        en_rep,
  input  logic        en_mux,
  input  logic        en_pre,
  input  logic        sel,
  input  logic        inj_en,
  output logic        div_clk
);
  real f0_hz         = 1.55e9;
  real band_step     = 0.06;
  real fine_range    = 0.16;
  real replica_off   = 0.004;     // replica over main, relative
  real lock_range    = 0.006;
  real n_lock        = 20.0;
  real fref_hz       = 1.0e8;
  real duty          = 0.5;
  bit  dead          = 0;          // a dead prescaler holds div_clk low
  int  edges         = 0;

  function automatic int word_of(input logic [15:0] lines);
    int upper = 0;
    for (int k = 9; k < 16; k++) upper += lines[k];
    return upper * 512 + lines[8:0];
  endfunction

  function automatic real ring_hz(input bit replica);
    real x;
    x = band_step * band + fine_range * (replica ? word_of(dac_r) : word_of(dac_m)) / 4096.0;
    return f0_hz * $exp(x) * (replica ? 1.0 + replica_off : 1.0);
  endfunction

  function automatic real main_hz();
    real f, target;
    f = ring_hz(0);
    target = n_lock * fref_hz;
    if (inj_en && f > target * (1.0 - lock_range) && f < target * (1.0 + lock_range)) return target;
    return f;
  endfunction

  function automatic real out_hz();
    if (!en_pre || !en_mux || dead) return 0.0;
    if (sel) return en_rep ? ring_hz(1) : 0.0;
    return en_main ? main_hz() : 0.0;
  endfunction

  initial div_clk = 1'b0;

  // the divider's edges, each from the frequency at the edge before
  always begin
    real f;
    f = out_hz();
    if (f <= 0.0) begin
      div_clk = 1'b0;
      @(en_main, en_rep, en_mux, en_pre, sel, dead);
    end else begin
      #((div_clk ? 2.0 * (1.0 - duty) : 2.0 * duty) * 0.5e9 * 32.0 / f);
      if (out_hz() > 0.0) begin
        div_clk = ~div_clk;
        edges++;
      end
    end
  end
endmodule
