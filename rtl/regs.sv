`timescale 1ns / 1ps

module regs (
  input  logic               clk,
  input  logic               rst_n,
  // apb slave, no wait states
  input  logic               psel,
  input  logic               penable,
  input  logic               pwrite,
  input  logic [7:0]         paddr,
  input  logic [31:0]        pwdata,
  output logic [31:0]        prdata,
  // status in
  input  logic               lock,
  input  logic               lol_set,
  input  logic [4:0]         cause_set,
  input  logic [3:0]         phase,
  input  logic               busy,
  input  logic [3:0]         band,
  input  logic [11:0]        fine_m,
  input  logic [11:0]        fine_r,
  input  logic signed [16:0] offset,
  // fields out
  output logic [5:0]         n,
  output logic               enable,
  output logic [1:0]         pw,
  output logic               restart,
  output logic               manual,
  output logic               preset_load,
  output logic [3:0]         preset_band,
  output logic [11:0]        preset_fine_m,
  output logic [11:0]        preset_fine_r,
  output logic               offset_we,
  output logic signed [16:0] offset_wd,
  output logic [11:0]        win8,
  output logic [11:0]        settle,
  output logic               entry,
  output logic               periodic_off,
  output logic               lock_count_off,
  output logic               track_now,
  output logic [13:0]        bias_settle,
  output logic [17:0]        period,
  output logic               fault
);

  localparam logic [5:0] A_CTRL = 6'h0, A_STATUS = 6'h1, A_BAND = 6'h2, A_FINE_M = 6'h3, A_FINE_R = 6'h4,
                         A_OFFSET = 6'h5, A_MANUAL = 6'h6, A_TEST = 6'h7, A_TIMING = 6'h8;
  localparam logic [5:0] N_MIN = 6'd20, N_MAX = 6'd32;
  localparam int C_RANGE = 0;

  logic [3:0]  manual_band;
  logic [11:0] manual_fine_m, manual_fine_r;
  logic       write;
  logic [5:0] word;
  logic       n_ok, lol;
  logic [4:0] cause;

  // byte addresses of words; the two low bits are not decoded
  assign write = psel && penable && pwrite;
  assign word  = paddr[7:2];
  logic unused;
  assign unused = ^paddr[1:0];
  assign n_ok  = (pwdata[5:0] >= N_MIN) && (pwdata[5:0] <= N_MAX);

  // a new N, a disable or a re-enable restarts the sequence; so does a new preset while enabled
  assign restart = write && ((word == A_CTRL && n_ok && pwdata[8] && (!enable || pwdata[5:0] != n)) ||
                             (word == A_MANUAL && enable));
  // the preset goes to the code register with the write itself
  assign preset_load   = write && word == A_MANUAL && pwdata[0];
  assign preset_band   = pwdata[7:4];
  assign preset_fine_m = pwdata[19:8];
  assign preset_fine_r = pwdata[31:20];
  assign offset_we   = write && word == A_OFFSET && manual;
  assign offset_wd   = pwdata[16:0];
  assign track_now   = write && word == A_TEST && pwdata[31];

  // writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      n              <= 6'd32;
      enable         <= 1'b0;
      pw             <= 2'd0;
      manual         <= 1'b0;
      manual_band    <= 4'd8;
      manual_fine_m  <= 12'd2048;
      manual_fine_r  <= 12'd2048;
      win8           <= 12'd1248;
      settle         <= 12'd200;
      entry          <= 1'b0;
      periodic_off   <= 1'b0;
      lock_count_off <= 1'b0;
      bias_settle    <= 14'd3000;        // 30 us: the DAC's fine gate line settles within it
      period         <= 18'd100_000;
      lol            <= 1'b0;
      cause          <= '0;
    end else begin
      lol   <= lol | lol_set;
      cause <= cause | cause_set;
      if (write)
        case (word)
          A_CTRL:
            if (n_ok) begin
              n      <= pwdata[5:0];
              enable <= pwdata[8];
              pw     <= pwdata[13:12];
            end else
              cause[C_RANGE] <= 1'b1;
          A_STATUS: begin
            if (pwdata[2]) lol <= lol_set;
            cause <= (pwdata[1] ? '0 : cause & ~pwdata[12:8]) | cause_set;
          end
          A_MANUAL: begin
            manual        <= pwdata[0];
            manual_band   <= pwdata[7:4];
            manual_fine_m <= pwdata[19:8];
            manual_fine_r <= pwdata[31:20];
          end
          A_TEST: begin
            win8           <= pwdata[11:0];
            settle         <= pwdata[23:12];
            entry          <= pwdata[24];
            periodic_off   <= pwdata[25];
            lock_count_off <= pwdata[26];
          end
          A_TIMING: begin
            bias_settle <= pwdata[13:0];
            period      <= pwdata[31:14];
          end
          default: ;
        endcase
    end

  assign fault = |cause;

  // reads
  always_comb
    case (word)
      A_CTRL:   prdata = {18'd0, pw, 3'd0, enable, 2'd0, n};
      A_STATUS: prdata = {15'd0, busy, 3'd0, cause, phase, 1'b0, lol, fault, lock};
      A_BAND:   prdata = {28'd0, band};
      A_FINE_M: prdata = {20'd0, fine_m};
      A_FINE_R: prdata = {20'd0, fine_r};
      A_OFFSET: prdata = 32'(offset);
      A_MANUAL: prdata = {manual_fine_r, manual_fine_m, manual_band, 3'd0, manual};
      A_TEST:   prdata = {5'd0, lock_count_off, periodic_off, entry, settle, win8};
      A_TIMING: prdata = {period, bias_settle};
      default:  prdata = 32'd0;
    endcase

endmodule
