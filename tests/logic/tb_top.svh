localparam real TREF = 10.0;                  // ns
localparam logic [7:0] A_CTRL = 8'h00, A_STATUS = 8'h04, A_BAND = 8'h08, A_FINE_M = 8'h0C, A_FINE_R = 8'h10,
                       A_OFFSET = 8'h14, A_MANUAL = 8'h18, A_TEST = 8'h1C, A_TIMING = 8'h20;
localparam int PHASE_TRACK = 8, PHASE_HALT = 9;

logic        ref_clk = 1'b0;
logic        rst_n   = 1'b0;
logic        div_clk;
logic        psel    = 1'b0;
logic        penable = 1'b0;
logic        pwrite  = 1'b0;
logic [7:0]  paddr   = 8'd0;
logic [31:0] pwdata  = 32'd0;
logic [31:0] prdata;
logic        pready, pslverr;
logic [3:0]  band;
logic [15:0] dac_m, dac_r;
logic        en_bias, en_main, en_rep, en_mux, sel, en_pre, en_out, inj_en;
logic [1:0]  pw;
logic        lock, fault;
logic [11:0] fine_m, fine_r;
logic        win;
logic [15:0] count;
logic        count_done;

always #(TREF / 2) ref_clk = ~ref_clk;

ring_model u_ring (.band(band), .dac_m(dac_m), .dac_r(dac_r), .en_main(en_main), .en_rep(en_rep),
                   .en_mux(en_mux), .en_pre(en_pre), .sel(sel), .inj_en(inj_en), .div_clk(div_clk));

chetrack_ctrl dut (.*);

// apb: a setup cycle, then the access
task automatic wr(input logic [7:0] a, input logic [31:0] d);
  @(posedge ref_clk);
  psel    <= 1'b1;
  penable <= 1'b0;
  pwrite  <= 1'b1;
  paddr   <= a;
  pwdata  <= d;
  @(posedge ref_clk);
  penable <= 1'b1;
  @(posedge ref_clk);
  psel    <= 1'b0;
  penable <= 1'b0;
  pwrite  <= 1'b0;
endtask

task automatic rd(input logic [7:0] a, output logic [31:0] d);
  @(posedge ref_clk);
  psel    <= 1'b1;
  penable <= 1'b0;
  pwrite  <= 1'b0;
  paddr   <= a;
  @(posedge ref_clk);
  penable <= 1'b1;
  @(negedge ref_clk);
  d = prdata;
  @(posedge ref_clk);
  psel    <= 1'b0;
  penable <= 1'b0;
endtask

function automatic logic [31:0] ctrl_word(input int n_v, input bit en, input int pw_v = 0);
  return {18'd0, 2'(pw_v), 3'd0, en, 2'd0, 6'(n_v)};
endfunction

function automatic logic [31:0] manual_word(input int band_v, input int fm, input int fr,
                                            input bit override = 1);
  return {12'(fr), 12'(fm), 4'(band_v), 3'd0, override};
endfunction

function automatic logic [31:0] test_word(input int w8, input int settle_v, input bit entry_v = 0,
                                          input bit periodic_off_v = 0, input bit lock_off = 0,
                                          input bit now = 0);
  return {now, 4'd0, lock_off, periodic_off_v, entry_v, 12'(settle_v), 12'(w8)};
endfunction

function automatic int phase_of(input logic [31:0] status);
  return status[7:4];
endfunction

task automatic do_reset();
  rst_n <= 1'b0;
  repeat (3) @(posedge ref_clk);
  rst_n <= 1'b1;
  repeat (3) @(posedge ref_clk);
endtask

// the ring model's frequencies as words: the main's word that puts it at n fref
function automatic real ideal_word(input int band_v, input real n_v, input bit replica);
  real x;
  x = $ln(n_v * u_ring.fref_hz / (u_ring.f0_hz * (replica ? 1.0 + u_ring.replica_off : 1.0)))
      - u_ring.band_step * band_v;
  return x / u_ring.fine_range * 4096.0;
endfunction
