`timescale 1ns / 1ps

module track (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               active,
  input  logic               active_next,
  input  logic               abort,
  input  logic               entry,
  // registers
  input  logic [17:0]        period,
  input  logic               periodic_off,
  input  logic               track_now,
  input  logic [11:0]        win8,
  input  logic [11:0]        settle,
  input  logic               lock_count_off,
  input  logic signed [16:0] offset,
  input  logic [11:0]        fine_r,
  // window, injection on
  output logic               request,
  output logic               ring,
  output logic [11:0]        len8,
  output logic [11:0]        settle_out,
  input  logic               done,
  input  logic               slow,
  input  logic               fast,
  input  logic               zero,
  input  logic               full,
  // codes, both words on one edge
  output logic               set_words,
  output logic [11:0]        fine_m_d,
  output logic [11:0]        fine_r_d,
  // replica and path power, next state
  output logic               rep_d,
  output logic               path_d,
  // lock detector and faults
  output logic               judge,
  output logic               end_hit,
  output logic               end_fault,
  output logic               busy
);

  // the tracking window is a multiple of 32 cycles, so a locked ring at odd N reads exactly
  localparam logic [11:0] TRACK_LEN8  = 12'd1248;
  localparam logic [11:0] LOCK_LEN8   = 12'd80;
  localparam logic [11:0] LOCK_SETTLE = 12'd8;

  typedef enum logic [1:0] {IDLE, REPLICA, MAIN} state_t;

  state_t      state, state_d;
  logic        pending, test;
  logic [17:0] timer;
  logic        tick;
  logic        hit_r_up, hit_r_down, hit_m_up, hit_m_down;

  // period timer
  assign tick = active && !periodic_off && ({1'b0, timer} + 19'd1 >= {1'b0, period});

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      timer <= '0;
    else if (!active || entry || periodic_off || tick)
      timer <= '0;
    else
      timer <= timer + 1'b1;

  // replica step, main follows before clipping
  logic [11:0]        stepped;
  logic signed [13:0] follow;
  logic               r_up_end, r_down_end, m_up_end, m_down_end;
  assign r_up_end   = slow && fine_r == 12'd4095;
  assign r_down_end = fast && fine_r == 12'd0;
  assign stepped    = (slow && !r_up_end) ? fine_r + 12'd1 : (fast && !r_down_end) ? fine_r - 12'd1 : fine_r;
  assign follow     = $signed({2'b00, stepped}) + 14'((offset + 17'sd8) >>> 4);
  assign m_up_end   = follow > 14'sd4095;
  assign m_down_end = follow < 14'sd0;

  logic start, stepping;
  assign start    = state == IDLE && active && pending && !abort;
  assign stepping = state == REPLICA && done && !zero && !full && !abort;

  always_comb begin
    state_d    = state;
    request    = 1'b0;
    ring       = 1'b1;
    len8       = test ? win8 : TRACK_LEN8;
    settle_out = settle;
    if (abort || !active)
      state_d = IDLE;
    else
      case (state)
        IDLE:
          if (pending) begin
            request = 1'b1;
            state_d = REPLICA;
          end
        REPLICA:
          if (done && (lock_count_off || zero || full))
            state_d = IDLE;
          else if (done) begin
            request    = 1'b1;
            ring       = 1'b0;
            len8       = LOCK_LEN8;
            settle_out = LOCK_SETTLE;
            state_d    = MAIN;
          end
        MAIN:
          if (done) state_d = IDLE;
        default: state_d = IDLE;
      endcase
  end

  assign set_words = stepping;
  assign fine_r_d  = stepped;
  assign fine_m_d  = m_up_end ? 12'd4095 : m_down_end ? 12'd0 : follow[11:0];
  assign rep_d     = state_d == REPLICA;
  assign path_d    = state_d != IDLE;
  assign judge     = state == MAIN && done && !abort && active;
  assign busy      = state != IDLE;

  // an end reached a second time in the same direction is a fault
  logic any_hit, again;
  assign any_hit = stepping && (r_up_end || r_down_end || m_up_end || m_down_end);
  assign again   = stepping && ((r_up_end && hit_r_up) || (r_down_end && hit_r_down) ||
                                (m_up_end && hit_m_up) || (m_down_end && hit_m_down));
  assign end_hit   = any_hit;
  assign end_fault = again;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= IDLE;
      pending    <= 1'b0;
      test       <= 1'b0;
      hit_r_up   <= 1'b0;
      hit_r_down <= 1'b0;
      hit_m_up   <= 1'b0;
      hit_m_down <= 1'b0;
    end else begin
      state <= state_d;

      // a new request wins over the clear of the last one; a request made on the way into
      // tracking is kept
      if (track_now || tick) begin
        pending <= 1'b1;
        test    <= track_now;
      end else if (start || !active_next)
        pending <= 1'b0;

      if (entry) begin
        hit_r_up   <= 1'b0;
        hit_r_down <= 1'b0;
        hit_m_up   <= 1'b0;
        hit_m_down <= 1'b0;
      end else if (stepping) begin
        hit_r_up   <= hit_r_up   | r_up_end;
        hit_r_down <= hit_r_down | r_down_end;
        hit_m_up   <= hit_m_up   | m_up_end;
        hit_m_down <= hit_m_down | m_down_end;
      end
    end

endmodule
