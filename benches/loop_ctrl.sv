// loop_ctrl: bench-side wrapper that runs chetrack_ctrl inside ngspice through d_cosim.
// Not product RTL: it holds reset, programs the registers from compile-time macros, and prints
// the logic's own count of each window into the ngspice log.
//
// Build, from the repository root into the folder where ngspice runs (keep the output name lower
// case: ngspice may lower the case of a path in sim_args):
//   iverilog -g2012 -o ctrl.vvp -DN=32 -DPRESET_BAND=8 -DPRESET_FINE_M=2048 -DPRESET_FINE_R=2048 \
//            -DOFFSET=0 -DWIN8=2 -DSETTLE=20 -DTRACK_AT=20 -DINJ_EN=1 -DPW=2 \
//            benches/loop_ctrl.sv rtl/*.sv
// and in the deck:
//   .model ctrl d_cosim(simulation="ivlng" sim_args=["ctrl.vvp"] delay=1p)
//   actrl [div_d ref_d] [<the 39 outputs in the order below>] ctrl
// The same wrapper runs under Verilator (same ports; without --timing it has no $realtime, so
// at_ns reads 0):
//   cat benches/loop_ctrl.sv rtl/*.sv > loop_ctrl.v
//   ngspice vlnggen -- -DN=32 ... loop_ctrl.v
//   .model ctrl d_cosim(simulation="./loop_ctrl.so" delay=1p)
//
// Ports. d_cosim maps a vector's bits most significant first, so list the nodes in this order:
//   din[1:0]        = {div_clk, ref_clk}               d_cosim inputs (2):  [div ref]
//   dout_ctrl[10:0] = {en_bias, en_main, en_rep, en_mux, sel, en_pre, en_out, inj_en, pw[1:0], win}
//                     d_cosim outputs 1..11:  en_bias en_main en_rep en_mux sel en_pre en_out
//                                             inj_en pw1 pw0 win
//   dout_code[27:0] = {band[3:0], fine_m[11:0], fine_r[11:0]}
//                     d_cosim outputs 12..39: b3 b2 b1 b0 m11 .. m0 r11 .. r0
// Two output vectors, not one: both co-simulation shims (Icarus and Verilator) move a port's bits
// through one 32-bit word, so a port holds at most 32 bits, and the outputs are 39. The 11-bit
// vector comes first because Verilator lists ports by C type (8, 16, then 32 bits) and Icarus by
// declaration: this order is the same in both.
//
// Sequence, in reference cycles (rising edges of ref_clk counted from the start; a write at cycle
// c takes effect on edge c + 1):
//   0, 1  reset held (the logic resets on the first reference edge; release is synchronised in
//         the logic by two flops, so the register port works from cycle 4)
//   4   MANUAL preset band, fine_m, fine_r, override on: the codes load at once (out by edge 6)
//   5   POWER  en_bias, en_main, en_out (EN_BIAS, EN_MAIN, EN_OUT, default 1), inj_en, pw
//   6   OFFSET fine_m - fine_r for the tracking step's follow
//   7   CTRL   N, enable (ENABLE, default 1)
//   8   PERIOD period of periodic tracking (PERIOD, default 100000)
//   9   TEST   win8, settle, periodic (PERIODIC, default 0)
//   TRACK_AT  TEST again with the track-now strobe (TRACK_AT >= 10; 0 = never)
// Until then the outputs hold the logic's reset values: everything off, band 8, fine words 2048.
// The tracking step then powers up the replica path (en_rep, en_mux, en_pre, sel), waits SETTLE
// cycles, opens win for 8 x WIN8 cycles, steps fine_r and fine_m and powers down.
//
// Output: at the end of each window one line,
//   logic_count = 128 at_ns = 1060.0 fine_r_before = 2048 fine_r_after = 2048
// with at_ns the time at which win fell (the window is [win rises, win falls) in reference
// edges: a div_clk edge on the first reference edge is counted, one on the last is not).

`timescale 1ns / 1fs

`ifndef N
  `define N 32
`endif
`ifndef ENABLE
  `define ENABLE 1
`endif
`ifndef PRESET_BAND
  `define PRESET_BAND 8
`endif
`ifndef PRESET_FINE_M
  `define PRESET_FINE_M 2048
`endif
`ifndef PRESET_FINE_R
  `define PRESET_FINE_R 2048
`endif
`ifndef OFFSET
  `define OFFSET 0
`endif
`ifndef WIN8
  `define WIN8 2
`endif
`ifndef SETTLE
  `define SETTLE 200
`endif
`ifndef TRACK_AT
  `define TRACK_AT 20
`endif
`ifndef PERIODIC
  `define PERIODIC 0
`endif
`ifndef PERIOD
  `define PERIOD 100000
`endif
`ifndef EN_BIAS
  `define EN_BIAS 1
`endif
`ifndef EN_MAIN
  `define EN_MAIN 1
`endif
`ifndef EN_OUT
  `define EN_OUT 1
`endif
`ifndef INJ_EN
  `define INJ_EN 0
`endif
`ifndef PW
  `define PW 0
`endif

module loop_ctrl (
  input  logic [1:0]  din,          // {div_clk, ref_clk}
  output logic [10:0] dout_ctrl,    // {en_bias, en_main, en_rep, en_mux, sel, en_pre, en_out,
                                    //  inj_en, pw[1:0], win}
  output logic [27:0] dout_code     // {band[3:0], fine_m[11:0], fine_r[11:0]}
);

  localparam int RESET_CYCLES = 2;
  localparam logic [3:0] A_CTRL = 4'd0, A_MANUAL = 4'd1, A_OFFSET = 4'd2, A_POWER = 4'd3,
                         A_TEST = 4'd4, A_PERIOD = 4'd5;

  localparam logic [31:0] W_CTRL   = {23'd0, 1'(`ENABLE), 2'd0, 6'(`N)};
  localparam logic [31:0] W_MANUAL = {12'(`PRESET_FINE_R), 12'(`PRESET_FINE_M),
                                      4'(`PRESET_BAND), 3'd0, 1'b1};
  localparam logic [31:0] W_OFFSET = 32'(`OFFSET);
  localparam logic [31:0] W_POWER  = {26'd0, 2'(`PW), 1'(`INJ_EN), 1'(`EN_OUT), 1'(`EN_MAIN),
                                      1'(`EN_BIAS)};
  localparam logic [31:0] W_PERIOD = 32'(`PERIOD);
  localparam logic [31:0] W_TEST   = {3'd0, 1'(`PERIODIC), 4'd0, 12'(`SETTLE), 12'(`WIN8)};

  logic ref_clk, div_clk;
  assign ref_clk = din[0];
  assign div_clk = din[1];

  // ---- reset and register programming, counted in reference cycles ----
  logic [31:0] cyc = 32'd0;
  always_ff @(posedge ref_clk) if (cyc != 32'hFFFF_FFFF) cyc <= cyc + 1;

  logic        rst_n, we;
  logic [3:0]  addr;
  logic [31:0] wdata, rdata;
  assign rst_n = (cyc >= RESET_CYCLES);

  always_comb begin
    we    = 1'b1;
    addr  = 4'd0;
    wdata = 32'd0;
    case (cyc)
      32'd4:   begin addr = A_MANUAL; wdata = W_MANUAL; end
      32'd5:   begin addr = A_POWER;  wdata = W_POWER;  end
      32'd6:   begin addr = A_OFFSET; wdata = W_OFFSET; end
      32'd7:   begin addr = A_CTRL;   wdata = W_CTRL;   end
      32'd8:   begin addr = A_PERIOD; wdata = W_PERIOD; end
      32'd9:   begin addr = A_TEST;   wdata = W_TEST;   end
      default:
        if (`TRACK_AT != 0 && cyc == 32'(`TRACK_AT)) begin
          addr  = A_TEST;
          wdata = W_TEST | 32'h8000_0000;          // track-now
        end else
          we = 1'b0;
    endcase
  end

  // ---- the logic ----
  logic [3:0]  band;
  logic [11:0] fine_m, fine_r;
  logic        en_bias, en_main, en_rep, en_mux, sel, en_pre, en_out, inj_en, win, count_done;
  logic [1:0]  pw;
  logic [15:0] count;

  chetrack_ctrl u_ctrl (
    .ref_clk    (ref_clk),
    .rst_n      (rst_n),
    .div_clk    (div_clk),
    .we         (we),
    .addr       (addr),
    .wdata      (wdata),
    .rdata      (rdata),
    .band       (band),
    .fine_m     (fine_m),
    .fine_r     (fine_r),
    .en_bias    (en_bias),
    .en_main    (en_main),
    .en_rep     (en_rep),
    .en_mux     (en_mux),
    .sel        (sel),
    .en_pre     (en_pre),
    .en_out     (en_out),
    .inj_en     (inj_en),
    .pw         (pw),
    .win        (win),
    .count      (count),
    .count_done (count_done)
  );

  assign dout_code = {band, fine_m, fine_r};
  assign dout_ctrl = {en_bias, en_main, en_rep, en_mux, sel, en_pre, en_out, inj_en, pw, win};

  // ---- the logic's count of each window, into the ngspice log ----
  real         t_end_ns = 0.0;
  logic [15:0] cnt_q = 16'd0;
  logic [11:0] fr_before = 12'd0;
  logic [2:0]  print_in = 3'd0;

  always @(negedge win) t_end_ns = $realtime;

  always @(posedge ref_clk) begin
    if (count_done) begin                    // fine_r steps on the next reference edge
      cnt_q     <= count;
      fr_before <= fine_r;
      print_in  <= 3'd3;
    end else if (print_in != 3'd0) begin
      print_in <= print_in - 3'd1;
      if (print_in == 3'd1)
        $display("logic_count = %0d at_ns = %.1f fine_r_before = %0d fine_r_after = %0d",
                 cnt_q, t_end_ns, fr_before, fine_r);
    end
  end

  logic unused;
  assign unused = ^rdata;

endmodule
