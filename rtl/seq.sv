`timescale 1ns / 1ps

module seq (
  input  logic               clk,
  input  logic               rst_n,
  // registers
  input  logic               enable,
  input  logic               restart,
  input  logic               manual,
  input  logic               entry,
  input  logic [13:0]        bias_settle,
  input  logic               offset_we,
  input  logic signed [16:0] offset_wd,
  // calibration
  output logic               search_go,
  input  logic               search_done,
  input  logic               search_fail,
  output logic               trim_go,
  input  logic               trim_done,
  input  logic               trim_fail,
  input  logic signed [16:0] trim_offset,
  // tracking asks for the replica path, next state
  input  logic               track_rep_d,
  input  logic               track_path_d,
  // state
  output logic [2:0]         phase,
  output logic               abort,
  output logic               lock_entry,
  output logic               tracking_next,
  output logic signed [16:0] offset,
  // power and injection
  output logic               en_bias,
  output logic               en_main,
  output logic               en_out,
  output logic               en_rep,
  output logic               en_mux,
  output logic               en_pre,
  output logic               inj_en
);

  localparam logic [2:0] P_OFF = 3'd0, P_SETTLE = 3'd1, P_SEARCH = 3'd2, P_TRIM = 3'd3,
                         P_LOCK = 3'd4, P_TRACK = 3'd5, P_HALT = 3'd6;
  localparam logic [13:0] LOCK_CYCLES = 14'd15;

  logic [2:0]  phase_d;
  logic [13:0] timer;
  logic        straight, enable_q;

  // an enable, a restart or a preset entry leaves the current phase at once
  assign straight = enable && manual && entry && phase != P_TRACK;

  always_comb begin
    phase_d = phase;
    if (!enable)
      phase_d = P_OFF;
    else if (straight)
      phase_d = P_TRACK;
    else if (restart || !enable_q)
      phase_d = P_SETTLE;
    else
      case (phase)
        P_SETTLE: if (timer == '0) phase_d = manual ? P_LOCK : P_SEARCH;
        P_SEARCH: if (search_fail) phase_d = P_HALT; else if (search_done) phase_d = P_TRIM;
        P_TRIM:   if (trim_fail) phase_d = P_HALT; else if (trim_done) phase_d = P_LOCK;
        P_LOCK:   if (timer == '0) phase_d = P_TRACK;
        default: ;
      endcase
  end

  // the mux and prescaler settle with the bias before the band search
  logic search_path;
  assign search_path = (phase_d == P_SETTLE && !manual) || phase_d == P_SEARCH || phase_d == P_TRIM;

  // only a disable, a restart, a preset entry or a halt aborts; a block that finishes hands over
  // in the same cycle, its last outputs kept
  assign abort      = !enable || restart || !enable_q || straight || (phase_d == P_HALT);
  assign search_go  = (phase_d == P_SEARCH) && (phase != P_SEARCH);
  assign trim_go    = (phase_d == P_TRIM) && (phase != P_TRIM);
  assign lock_entry    = (phase_d == P_TRACK) && (phase != P_TRACK);
  assign tracking_next = (phase_d == P_TRACK);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase    <= P_OFF;
      enable_q <= 1'b0;
      timer    <= '0;
      offset   <= '0;
      en_bias  <= 1'b0;
      en_main  <= 1'b0;
      en_out   <= 1'b0;
      en_rep   <= 1'b0;
      en_mux   <= 1'b0;
      en_pre   <= 1'b0;
      inj_en   <= 1'b0;
    end else begin
      phase    <= phase_d;
      enable_q <= enable;

      // settle and lock timers
      if (phase_d == P_SETTLE && (phase != P_SETTLE || restart))
        timer <= bias_settle;
      else if (phase_d == P_LOCK && phase != P_LOCK)
        timer <= LOCK_CYCLES - 14'd1;
      else if (timer != '0)
        timer <= timer - 1'b1;

      // the offset, from the trim or written in the manual mode
      if (offset_we)
        offset <= offset_wd;
      else if (phase == P_TRIM && trim_done)
        offset <= trim_offset;
      else if (phase_d == P_SEARCH && phase != P_SEARCH)
        offset <= '0;

      // power by phase
      en_bias <= phase_d != P_OFF;
      en_main <= phase_d != P_OFF;
      en_out  <= phase_d != P_OFF;
      en_rep  <= (phase_d == P_TRIM) || (phase_d == P_TRACK && track_rep_d);
      en_mux  <= search_path || (phase_d == P_TRACK && track_path_d);
      en_pre  <= search_path || (phase_d == P_TRACK && track_path_d);
      inj_en  <= (phase_d == P_LOCK) || (phase_d == P_TRACK);
    end

endmodule
