// freq_counter: counts both edges of the prescaler output over a window of reference cycles.
//
// div_clk is the mux output divided by 32 (50% duty), so a ring at N x fref gives N/32 div_clk
// periods and N/16 edges per reference cycle. Two Gray-coded counters run in the div_clk domain,
// one on each edge. Each is read into the ref_clk domain through a two-flop synchroniser (a Gray
// value changes one bit per edge, so a sample is either the old or the new value, never a mix)
// and converted to binary there. The count of a window is the difference of the samples at its
// two ends, modulo 2^CW, summed over both counters.
//
// The window is the fll's win, a ref_clk register. win rises after edge k and falls after edge
// k+W; the synchroniser samples taken at those two edges are compared, two cycles later when they
// come out of the synchroniser (win is delayed by the same two flops). The count is therefore the
// number of div_clk edges in [t_k, t_k+W): an edge coincident with the window's first reference
// edge is counted, one coincident with its last is not. With W a multiple of 32 (design review
// R14) a ring locked at N x fref puts its edges at the same phase at both ends, so the count is
// exactly N x W / 16; an unlocked ring reads within one count of 2 x f_div x W x Tref.
//
// Ports:
//   ref_clk   100 MHz reference clock, all outputs in its domain
//   rst_n     reset, active low, asynchronous assertion; released synchronously to ref_clk by the
//             top while the prescaler is off (en_pre resets to 0, so div_clk is held low)
//   div_clk   prescaler output (the only use of div_clk in the logic)
//   win       count window, high for W reference cycles (from the fll)
//   count     edges counted in the last window, saturated at 65535
//   done      one-cycle strobe with each new count, two reference cycles after win falls
//
// Width: each edge counter must not wrap inside one window. The longest window (win32 = 1023,
// 327 us) at a 6 GHz mux input (the prescaler's top) is 61,380 edges of one kind: CW = 16 holds it.

`timescale 1ns / 1ps

module freq_counter #(
  parameter int CW = 16
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        div_clk,
  input  logic        win,
  output logic [15:0] count,
  output logic        done
);

  function automatic logic [CW-1:0] bin2gray(input logic [CW-1:0] b);
    return b ^ (b >> 1);
  endfunction

  function automatic logic [CW-1:0] gray2bin(input logic [CW-1:0] g);
    logic [CW-1:0] b;
    b[CW-1] = g[CW-1];
    for (int i = CW - 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    return b;
  endfunction

  // ---- div_clk domain: one counter on each edge, Gray code held in flops (glitch-free) ----
  logic [CW-1:0] bin_rise, gray_rise;
  logic [CW-1:0] bin_fall, gray_fall;

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      bin_rise  <= '0;
      gray_rise <= '0;
    end else begin
      bin_rise  <= bin_rise + 1'b1;
      gray_rise <= bin2gray(bin_rise + 1'b1);
    end

  always_ff @(negedge div_clk or negedge rst_n)
    if (!rst_n) begin
      bin_fall  <= '0;
      gray_fall <= '0;
    end else begin
      bin_fall  <= bin_fall + 1'b1;
      gray_fall <= bin2gray(bin_fall + 1'b1);
    end

  // ---- ref_clk domain: two-flop synchronisers, window delayed to match ----
  logic [CW-1:0] sync_rise1, sync_rise2, sync_fall1, sync_fall2;
  logic          win_d1, win_d2;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      sync_rise1 <= '0;
      sync_rise2 <= '0;
      sync_fall1 <= '0;
      sync_fall2 <= '0;
      win_d1     <= 1'b0;
      win_d2     <= 1'b0;
    end else begin
      sync_rise1 <= gray_rise;
      sync_rise2 <= sync_rise1;
      sync_fall1 <= gray_fall;
      sync_fall2 <= sync_fall1;
      win_d1     <= win;
      win_d2     <= win_d1;
    end

  logic [CW-1:0] now_rise, now_fall;    // counter values sampled two cycles ago, in binary
  assign now_rise = gray2bin(sync_rise2);
  assign now_fall = gray2bin(sync_fall2);

  // ---- window ends: difference of the samples, modulo 2^CW, both counters summed ----
  logic [CW-1:0] base_rise, base_fall;
  logic [CW-1:0] diff_rise, diff_fall;
  logic [CW:0]   total;

  assign diff_rise = now_rise - base_rise;
  assign diff_fall = now_fall - base_fall;
  assign total     = {1'b0, diff_rise} + {1'b0, diff_fall};

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      base_rise <= '0;
      base_fall <= '0;
      count     <= '0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (win_d1 && !win_d2) begin          // sample of the window's first edge
        base_rise <= now_rise;
        base_fall <= now_fall;
      end
      if (!win_d1 && win_d2) begin          // sample of the window's last edge
        count <= (total > (CW+1)'(16'hFFFF)) ? 16'hFFFF : total[15:0];
        done  <= 1'b1;
      end
    end

endmodule
