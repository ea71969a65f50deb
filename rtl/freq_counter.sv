`timescale 1ns / 1ps

module freq_counter #(
  // An edge counter must not wrap inside a window. The longest window (32,760 cycles) at the
  // prescaler's 6 GHz top holds 61,425 edges of one kind.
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

  // div_clk domain, one gray counter on each edge
  // The Gray word is itself the flops, so that a sample taken mid-change reads the old or the new
  // value and never a mix. rst_n releases while the prescaler is off (en_pre resets low and holds
  // div_clk low), so that release needs no synchroniser on div_clk.
  logic [CW-1:0] gray_rise, gray_fall;

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) gray_rise <= '0;
    else        gray_rise <= bin2gray(gray2bin(gray_rise) + 1'b1);

  always_ff @(negedge div_clk or negedge rst_n)
    if (!rst_n) gray_fall <= '0;
    else        gray_fall <= bin2gray(gray2bin(gray_fall) + 1'b1);

  // synchronisers, window delayed to match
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

  logic [CW-1:0] now_rise, now_fall;
  assign now_rise = gray2bin(sync_rise2);
  assign now_fall = gray2bin(sync_fall2);

  // window ends, both counters summed
  // The samples at the window's first and last reference edges are compared, so an edge on the
  // first is counted and one on the last is not. A locked ring reads exactly N x W / 16 when that
  // is an integer. When N x W / 32 is not an integer as well (W = 16 at odd N), the exact count
  // also needs the prescaler's 50% duty. A half-integer N x W / 16 reads either neighbour.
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
      if (win_d1 && !win_d2) begin
        base_rise <= now_rise;
        base_fall <= now_fall;
      end
      if (!win_d1 && win_d2) begin
        count <= (total > (CW+1)'(16'hFFFF)) ? 16'hFFFF : total[15:0];   // saturating
        done  <= 1'b1;
      end
    end

endmodule
