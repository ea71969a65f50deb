// bench-side wrapper of chetrack_ctrl for the window bench, run in ngspice through d_cosim
// (Verilator: cat benches/window_ctrl.sv rtl/*.sv > window_ctrl.v; ngspice vlnggen -- -DN=32 ...
// window_ctrl.v). It plays the SoC: reset, the register writes over APB, and one track-now strobe.
// Until the logic is programmed the outputs show the programmed values themselves, so the main
// runs and locks from the first reference edge instead of ten cycles later.

`timescale 1ns / 1ps

`ifndef N
  `define N 32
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
  `define WIN8 1
`endif
`ifndef SETTLE
  `define SETTLE 4
`endif
`ifndef TRACK_AT
  `define TRACK_AT 9
`endif
`ifndef PW
  `define PW 2
`endif

module window_ctrl (
  input  logic [1:0]  din,          // {div_clk, ref_clk}
  output logic [10:0] dout_ctrl,    // {en_bias, en_main, en_rep, en_mux, sel, en_pre, en_out, inj_en, pw[1:0], win}
  output logic [31:0] dout_code     // {dac_m[15:0], dac_r[15:0]}; the band is the bench's
);

  // the strobe's write enters tracking, whose power shows two edges later
  localparam int LIVE_AT = `TRACK_AT + 2;
  localparam logic [7:0] A_OFFSET = 8'h14, A_MANUAL = 8'h18, A_TEST = 8'h1C, A_CTRL = 8'h00;
  localparam logic [31:0] W_MANUAL = {12'(`PRESET_FINE_R), 12'(`PRESET_FINE_M), 4'(`PRESET_BAND), 3'd0, 1'b1};
  localparam logic [31:0] W_OFFSET = 32'((`OFFSET) * 16);
  localparam logic [31:0] W_CTRL   = {18'd0, 2'(`PW), 3'd0, 1'b1, 2'd0, 6'(`N)};
  // track-now, the lock detector's count off, periodic steps off, entry from the preset codes
  localparam logic [31:0] W_TEST   = {1'b1, 4'd0, 1'b1, 1'b1, 1'b1, 12'(`SETTLE), 12'(`WIN8)};

  logic ref_clk, div_clk;
  assign ref_clk = din[0];
  assign div_clk = din[1];

  // soc side: reset, then one APB write every two cycles (setup, access), the last the strobe
  logic [31:0] cyc = 32'd0;
  always_ff @(posedge ref_clk) if (cyc != 32'hFFFF_FFFF) cyc <= cyc + 1;

  logic        rst_n, live, psel, penable, pwrite, pready, pslverr;
  logic [7:0]  paddr;
  logic [31:0] pwdata, prdata;
  assign rst_n = (cyc >= 1);
  assign live  = (cyc >= LIVE_AT);

  always_comb begin
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b1;
    paddr   = 8'd0;
    pwdata  = 32'd0;
    for (int k = 0; k < 4; k++)
      if (cyc == 32'(`TRACK_AT - 7 + 2 * k) || cyc == 32'(`TRACK_AT - 6 + 2 * k)) begin
        psel    = 1'b1;
        penable = (cyc == 32'(`TRACK_AT - 6 + 2 * k));
        case (k)
          0: begin paddr = A_MANUAL; pwdata = W_MANUAL; end
          1: begin paddr = A_OFFSET; pwdata = W_OFFSET; end
          2: begin paddr = A_CTRL;   pwdata = W_CTRL;   end
          default: begin paddr = A_TEST; pwdata = W_TEST; end
        endcase
      end
  end

  // the logic
  logic [3:0]  band;
  logic [11:0] fine_m, fine_r;
  logic [15:0] dac_m, dac_r;
  logic        en_bias, en_main, en_rep, en_mux, sel, en_pre, en_out, inj_en, lock, fault, win, count_done;
  logic [1:0]  pw;
  logic [15:0] count;

  chetrack_ctrl u_ctrl (
    .ref_clk (ref_clk), .rst_n (rst_n), .div_clk (div_clk),
    .psel (psel), .penable (penable), .pwrite (pwrite), .paddr (paddr), .pwdata (pwdata),
    .prdata (prdata), .pready (pready), .pslverr (pslverr),
    .band (band), .dac_m (dac_m), .dac_r (dac_r),
    .en_bias (en_bias), .en_main (en_main), .en_rep (en_rep), .en_mux (en_mux), .sel (sel),
    .en_pre (en_pre), .en_out (en_out), .inj_en (inj_en), .pw (pw), .lock (lock), .fault (fault),
    .fine_m (fine_m), .fine_r (fine_r), .win (win), .count (count), .count_done (count_done)
  );

  // programmed values until the logic holds them
  assign dout_ctrl = live ? {en_bias, en_main, en_rep, en_mux, sel, en_pre, en_out, inj_en, pw, win}
                          : {1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b1, 2'(`PW), 1'b0};
  // the preset words as the dac lines carry them
  logic [15:0] preset_m, preset_r;
  dac_split u_pm (.word(12'(`PRESET_FINE_M)), .lines(preset_m));
  dac_split u_pr (.word(12'(`PRESET_FINE_R)), .lines(preset_r));

  assign dout_code = live ? {dac_m, dac_r} : {preset_m, preset_r};

  // the logic's count, into the ngspice log; the words step on the edge after the count
  logic [15:0] cnt_q = 16'd0;
  logic [11:0] fr_before = 12'd0, fm_before = 12'd0;
  logic [3:0]  print_in = 4'd0;

  always @(posedge ref_clk) begin
    if (count_done) begin
      cnt_q     <= count;
      fr_before <= fine_r;
      fm_before <= fine_m;
      print_in  <= 4'd3;
    end else if (print_in != 4'd0) begin
      print_in <= print_in - 4'd1;
      if (print_in == 4'd1)
        $display("logic_count = %0d fine_r_before = %0d fine_r_after = %0d fine_m_before = %0d fine_m_after = %0d",
                 cnt_q, fr_before, fine_r, fm_before, fine_m);
    end
  end

  logic unused;
  assign unused = ^prdata ^ ^band ^ pready ^ pslverr ^ lock ^ fault;

endmodule
