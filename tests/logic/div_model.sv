`timescale 1ns/1fs

module div_model (
  input  logic en,
  output logic div_clk
);
  real  half_ns  = 5.0;
  real  delay_ns = 1.0;
  real  duty     = 0.5;
  event restart;
  int   edges = 0;
  real  last_edge_ns = 0.0;

  // held low while en is low, as the prescaler holds it
  initial div_clk = 1'b0;

  always begin
    wait (en === 1'b1);
    fork
      begin : gen
        real    t0, t;
        longint n;
        t0 = $realtime + delay_ns;
        n  = 0;
        // each edge from absolute time, so rounding never accumulates
        forever begin
          t = t0 + (n - n[0]) * half_ns + (n[0] ? 2.0 * duty * half_ns : 0.0);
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
