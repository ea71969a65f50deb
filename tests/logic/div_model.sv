// div_model: the prescaler output as the logic sees it, for the logic benches.
// While en is high, a square wave of half period half_ns with its first rising edge delay_ns after
// en rises (or after a restart); while en is low, held low (the prescaler's contract: en low turns
// it off, div held low). Edge n lies at t0 + n x half_ns computed from absolute time, so rounding
// to the time precision never accumulates. half_ns and delay_ns are set by the bench
// (hierarchically); a restart event starts a new train with them.
`timescale 1ns/1fs

module div_model (
  input  logic en,
  output logic div_clk
);
  real  half_ns  = 5.0;
  real  delay_ns = 1.0;
  event restart;
  int   edges = 0;                 // edges made, both kinds
  real  last_edge_ns = 0.0;

  initial div_clk = 1'b0;

  always begin
    wait (en === 1'b1);
    fork
      begin : gen
        real    t0, t;
        longint n;
        t0 = $realtime + delay_ns;
        n  = 0;
        forever begin
          t = t0 + n * half_ns;
          if (t > $realtime) #(t - $realtime);
          div_clk      = ~n[0];
          edges        = edges + 1;
          last_edge_ns = $realtime;
          n++;
        end
      end
      wait (en !== 1'b1);
      @(restart);
    join_any
    disable fork;
    if (div_clk) begin
      div_clk      = 1'b0;
      edges        = edges + 1;
      last_edge_ns = $realtime;
    end
  end
endmodule
