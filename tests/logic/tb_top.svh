// tb_top.svh: chetrack_ctrl with a 100 MHz reference, a div_model on en_pre and register-port
// tasks; included inside the benches that drive the whole logic.

localparam real TREF = 10.0;                  // ns
localparam logic [3:0] A_CTRL = 4'd0, A_MANUAL = 4'd1, A_OFFSET = 4'd2, A_POWER = 4'd3,
                       A_TEST = 4'd4, A_PERIOD = 4'd5, A_STATUS = 4'd6, A_CODES = 4'd7;

logic        ref_clk = 1'b0;
logic        rst_n   = 1'b0;
logic        div_clk;
logic        we      = 1'b0;
logic [3:0]  addr    = 4'd0;
logic [31:0] wdata   = 32'd0;
logic [31:0] rdata;
logic [3:0]  band;
logic [11:0] fine_m, fine_r;
logic        en_bias, en_main, en_rep, en_mux, sel, en_pre, en_out, inj_en;
logic [1:0]  pw;
logic        win;
logic [15:0] count;
logic        count_done;

always #(TREF / 2) ref_clk = ~ref_clk;

div_model u_div (.en(en_pre), .div_clk(div_clk));

chetrack_ctrl dut (.*);

task automatic wr(input logic [3:0] a, input logic [31:0] d);
  @(posedge ref_clk);
  we    <= 1'b1;
  addr  <= a;
  wdata <= d;
  @(posedge ref_clk);
  we    <= 1'b0;
  addr  <= 4'd0;
  wdata <= 32'd0;
endtask

task automatic rd(input logic [3:0] a, output logic [31:0] d);
  @(posedge ref_clk);
  addr <= a;
  @(negedge ref_clk);
  d = rdata;
  @(posedge ref_clk);
  addr <= 4'd0;
endtask

function automatic logic [31:0] manual_word(input int band_v, input int fm, input int fr);
  return {12'(fr), 12'(fm), 4'(band_v), 3'd0, 1'b1};
endfunction

function automatic logic [31:0] test_word(input int w32, input int settle_v,
                                          input bit periodic, input bit now);
  return {now, 2'd0, periodic, 4'd0, 12'(settle_v), 2'd0, 10'(w32)};
endfunction

task automatic do_reset();
  rst_n <= 1'b0;
  repeat (3) @(posedge ref_clk);
  rst_n <= 1'b1;
  repeat (3) @(posedge ref_clk);
endtask
