`timescale 1ns / 1ps

module regs (
  input  logic               clk,
  input  logic               rst_n,
  // register port, rdata combinational
  input  logic               we,
  input  logic [3:0]         addr,
  input  logic [31:0]        wdata,
  output logic [31:0]        rdata,
  // status in
  input  logic [15:0]        last_count,
  input  logic [1:0]         last_sign,
  input  logic               busy,
  input  logic               win,
  input  logic               fault_in,
  input  logic [3:0]         band,
  input  logic [11:0]        fine_m,
  input  logic [11:0]        fine_r,
  // fields out
  output logic [5:0]         n_mult,
  output logic               enable,
  output logic               manual,
  output logic               preset_load,
  output logic [3:0]         preset_band,
  output logic [11:0]        preset_fine_m,
  output logic [11:0]        preset_fine_r,
  output logic signed [12:0] offset,
  output logic               en_bias,
  output logic               en_main,
  output logic               en_out,
  output logic               inj_en,
  output logic [1:0]         pw,
  output logic [11:0]        win8,
  output logic [11:0]        settle,
  output logic               periodic_en,
  output logic               track_now,
  output logic [19:0]        period,
  output logic               fault
);

  localparam logic [3:0] A_CTRL = 4'd0, A_MANUAL = 4'd1, A_OFFSET = 4'd2, A_POWER = 4'd3,
                         A_TEST = 4'd4, A_PERIOD = 4'd5, A_STATUS = 4'd6, A_CODES  = 4'd7;
  localparam logic [5:0] N_MIN = 6'd20, N_MAX = 6'd32;

  // writes
  logic n_ok;
  assign n_ok = (wdata[5:0] >= N_MIN) && (wdata[5:0] <= N_MAX);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      n_mult        <= 6'd32;
      enable        <= 1'b0;
      manual        <= 1'b0;
      preset_load   <= 1'b0;
      preset_band   <= 4'd8;
      preset_fine_m <= 12'd2048;
      preset_fine_r <= 12'd2048;
      offset        <= '0;
      en_bias       <= 1'b1;                   // bias settles during the soc's own reset
      en_main       <= 1'b0;
      en_out        <= 1'b0;
      inj_en        <= 1'b0;
      pw            <= 2'd0;
      win8          <= 12'd1250;
      settle        <= 12'd200;
      periodic_en   <= 1'b0;
      track_now     <= 1'b0;
      period        <= 20'd100_000;
      fault         <= 1'b0;
    end else begin
      preset_load <= 1'b0;
      track_now   <= 1'b0;
      if (fault_in) fault <= 1'b1;
      if (we)
        case (addr)
          A_CTRL:
            if (n_ok) begin
              n_mult <= wdata[5:0];
              enable <= wdata[8];
            end else
              fault  <= 1'b1;                       // N outside 20..32: refused whole
          A_MANUAL: begin
            manual        <= wdata[0];
            preset_band   <= wdata[7:4];
            preset_fine_m <= wdata[19:8];
            preset_fine_r <= wdata[31:20];
            preset_load   <= wdata[0];
          end
          A_OFFSET:
            offset <= wdata[12:0];
          A_POWER: begin
            en_bias <= wdata[0];
            en_main <= wdata[1];
            en_out  <= wdata[2];
            inj_en  <= wdata[3];
            pw      <= wdata[5:4];
          end
          A_TEST: begin
            win8        <= (wdata[11:0] == 12'd0) ? 12'd1 : wdata[11:0];
            settle      <= wdata[23:12];
            periodic_en <= wdata[28];
            track_now   <= wdata[31];
          end
          A_PERIOD:
            period <= wdata[19:0];
          A_STATUS:
            if (wdata[24] && !fault_in) fault <= 1'b0;   // write 1 to clear
          default: ;
        endcase
    end

  // reads
  logic [31:0] offset_sx;
  assign offset_sx = 32'(offset);

  always_comb
    case (addr)
      A_CTRL:   rdata = {23'd0, enable, 2'd0, n_mult};
      A_MANUAL: rdata = {preset_fine_r, preset_fine_m, preset_band, 3'd0, manual};
      A_OFFSET: rdata = offset_sx;
      A_POWER:  rdata = {26'd0, pw, inj_en, en_out, en_main, en_bias};
      A_TEST:   rdata = {3'd0, periodic_en, 4'd0, settle, win8};
      A_PERIOD: rdata = {12'd0, period};
      A_STATUS: rdata = {7'd0, fault, 2'd0, win, busy, 2'd0, last_sign, last_count};
      A_CODES:  rdata = {fine_r, fine_m, band, 4'd0};
      default:  rdata = 32'd0;
    endcase

endmodule
