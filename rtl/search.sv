`timescale 1ns / 1ps

module search (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               go,
  input  logic               abort,
  // window on the main, injection off
  output logic               request,
  output logic [11:0]        len8,
  output logic [11:0]        settle,
  input  logic               done,
  input  logic               slow,
  input  logic               fast,
  input  logic               zero,
  input  logic               full,
  // codes
  output logic               set_band,
  output logic               set_word,
  output logic [3:0]         band_d,
  output logic [11:0]        word_d,
  // points for the fit
  output logic               point,
  output logic [2:0]         step,
  output logic signed [11:0] offcentre,
  // result
  output logic               finished,
  output logic               fail,
  output logic               fine,
  output logic [11:0]        word
);

  localparam logic [11:0] CENTRE = 12'd2048;
  // The band windows run half a band step below the centre, so that the highest band not above
  // the target leaves the fine word near its centre.
  localparam logic [11:0] BAND_WORD   = 12'd1024;
  localparam logic [11:0] BAND_LEN8   = 12'd32;
  localparam logic [11:0] BAND_SETTLE = 12'd100;
  localparam logic [11:0] FINE_SETTLE = 12'd32;

  // windows grow as the steps shrink by 0.6, so one count stays under a quarter step
  function automatic logic [11:0] fine_len8(input logic [2:0] k);
    case (k)
      3'd0: return 12'd16;
      3'd1: return 12'd24;
      3'd2: return 12'd40;
      3'd3: return 12'd68;
      3'd4: return 12'd112;
      3'd5: return 12'd184;
      3'd6: return 12'd308;
      default: return 12'd500;
    endcase
  endfunction

  function automatic logic [9:0] fine_step(input logic [2:0] k);
    case (k)
      3'd0: return 10'd512;
      3'd1: return 10'd307;
      3'd2: return 10'd184;
      3'd3: return 10'd110;
      3'd4: return 10'd66;
      3'd5: return 10'd40;
      3'd6: return 10'd24;
      default: return 10'd14;
    endcase
  endfunction

  typedef enum logic [1:0] {IDLE, BAND, FINE} state_t;

  state_t     state;
  logic [3:0] kept, trial;
  logic [1:0] band_bit;
  logic [2:0] k;

  // band decision: keep the trial bit unless the main runs fast there
  logic [3:0]  kept_d;
  logic [3:0]  next_trial;
  assign kept_d     = fast ? kept : trial;
  assign next_trial = kept_d | (4'd1 << (band_bit - 2'd1));

  // fine decision: a count on target steps down too, so the words spread about it for the fit
  logic [12:0] up, down;
  logic [11:0] stepped;
  assign up      = {1'b0, word} + 13'(fine_step(k));
  assign down    = {1'b0, word} - 13'(fine_step(k));
  assign stepped = slow ? (up[12] ? 12'd4095 : up[11:0]) : (down[12] ? 12'd0 : down[11:0]);

  // finished and fail do not look at go or abort: the sequencer's next phase depends on them
  logic bad;
  assign bad      = done && (zero || full);
  assign fail     = state != IDLE && bad;
  assign finished = state == FINE && done && !bad && k == 3'd7;

  always_comb begin
    request  = 1'b0;
    len8     = BAND_LEN8;
    settle   = BAND_SETTLE;
    set_band = 1'b0;
    set_word = 1'b0;
    band_d   = 4'd8;
    word_d   = BAND_WORD;
    point    = 1'b0;
    if (go) begin
      request  = 1'b1;
      set_band = 1'b1;
      set_word = 1'b1;
    end else if (!abort && state == BAND && done && !bad) begin
      set_band = 1'b1;
      set_word = 1'b1;
      request  = 1'b1;
      if (band_bit == 2'd0) begin
        band_d = kept_d;
        word_d = CENTRE;
        len8   = fine_len8(3'd0);
        settle = FINE_SETTLE;
      end else
        band_d = next_trial;
    end else if (!abort && state == FINE && done && !bad) begin
      point    = 1'b1;
      set_word = 1'b1;
      word_d   = stepped;
      if (k != 3'd7) begin
        request = 1'b1;
        len8    = fine_len8(k + 3'd1);
        settle  = FINE_SETTLE;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state    <= IDLE;
      kept     <= '0;
      trial    <= '0;
      band_bit <= '0;
      k        <= '0;
      word     <= CENTRE;
    end else if (go) begin
      state    <= BAND;
      kept     <= '0;
      trial    <= 4'd8;
      band_bit <= 2'd3;
      k        <= '0;
      word     <= CENTRE;
    end else if (abort || fail)
      state <= IDLE;
    else if (state == BAND && done) begin
      kept     <= kept_d;
      trial    <= next_trial;
      band_bit <= band_bit - 2'd1;
      if (band_bit == 2'd0) state <= FINE;
    end else if (state == FINE && done) begin
      word <= stepped;
      k    <= k + 3'd1;
      if (k == 3'd7) state <= IDLE;
    end

  assign fine      = (state == FINE);
  assign step      = k;
  assign offcentre = $signed(word - CENTRE);

endmodule
