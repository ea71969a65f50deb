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
logic        ld;
logic        en_bias, en_main, en_rep, en_mux, sel, en_pre, en_out, inj_en;
logic [1:0]  pw;
logic [15:0] dac_m, dac_r;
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

function automatic logic [31:0] manual_word(input int band_v, input int fm, input int fr,
                                            input bit override = 1);
  return {12'(fr), 12'(fm), 4'(band_v), 3'd0, override};
endfunction

function automatic logic [31:0] test_word(input int w8, input int settle_v,
                                          input bit periodic, input bit now);
  return {now, 2'd0, periodic, 4'd0, 12'(settle_v), 12'(w8)};
endfunction

task automatic do_reset();
  rst_n <= 1'b0;
  repeat (3) @(posedge ref_clk);
  rst_n <= 1'b1;
  repeat (3) @(posedge ref_clk);
endtask

// dac load strobe monitor
// Sampled just after every reference edge: ld must rise exactly one cycle after each code
// change and only then (or once after a reset release, before any code change), last one
// cycle, and no code may change on an edge where ld rises, is high or falls.
logic [27:0] codes_now;
assign codes_now = {band, fine_m, fine_r};

logic [27:0] mon_codes_prev;
bit          mon_ld_prev = 0, mon_change_prev = 0, mon_reset_due = 1;
real         mon_edge_ns = 0.0;
int          mon_changes = 0, mon_pulses = 0, mon_reset_pulses = 0;
int          mon_change_under_ld = 0, mon_ld_missing = 0, mon_ld_spurious = 0;
int          mon_ld_long = 0, mon_change_before_reset_ld = 0, mon_off_edge = 0;

always @(posedge ref_clk) mon_edge_ns = $realtime;

always @(ld or codes_now)
  if (rst_n === 1'b1 && $realtime != mon_edge_ns) mon_off_edge++;

always @(posedge ref_clk) begin
  bit ch, l;
  #0.5;
  if (rst_n !== 1'b1) begin
    mon_reset_due   = 1;
    mon_codes_prev  = codes_now;
    mon_ld_prev     = 0;
    mon_change_prev = 0;
  end else begin
    ch = (codes_now !== mon_codes_prev);
    l  = (ld === 1'b1);
    if (ch) mon_changes++;
    if (l && !mon_ld_prev) mon_pulses++;
    if (ch && (l || mon_ld_prev)) mon_change_under_ld++;
    if (ch && mon_reset_due) mon_change_before_reset_ld++;
    if (mon_change_prev && !l) mon_ld_missing++;
    if (l && mon_ld_prev) mon_ld_long++;
    if (l && !mon_change_prev) begin
      if (mon_reset_due) mon_reset_pulses++;
      else mon_ld_spurious++;
    end
    if (l) mon_reset_due = 0;
    if (ld !== 1'b0 && ld !== 1'b1) mon_ld_spurious++;
    mon_codes_prev  = codes_now;
    mon_ld_prev     = l;
    mon_change_prev = ch;
  end
end

function automatic int mon_violations();
  return mon_change_under_ld + mon_ld_missing + mon_ld_spurious + mon_ld_long +
         mon_change_before_reset_ld + mon_off_edge;
endfunction

task automatic check_ld_monitor(input string bench);
  check(mon_violations() == 0 && mon_changes > 0 && mon_pulses == mon_changes + mon_reset_pulses,
        {bench, " ld follows every code change"},
        $sformatf("(%0d code changes, %0d ld pulses of which %0d after reset; change under ld %0d, missing %0d, spurious %0d, long %0d, change before the reset strobe %0d, off an edge %0d)",
                  mon_changes, mon_pulses, mon_reset_pulses, mon_change_under_ld,
                  mon_ld_missing, mon_ld_spurious, mon_ld_long, mon_change_before_reset_ld,
                  mon_off_edge));
endtask
