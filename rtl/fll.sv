// fll: the frequency-locked loop's code registers and its tracking step (first cut: tracking only).
//
// One tracking step (architecture, Calibration and Residual):
//   1. power up the replica, mux and prescaler: en_rep, en_mux, en_pre = 1, sel = 1 (replica);
//   2. wait settle reference cycles (at least 1) for the replica, the shared reference and div_clk;
//   3. count one window of W = 32 x win32 reference cycles (win high for exactly W cycles);
//   4. compare with the target N x W / 16 = 2 x N x win32: count below target -> fine_r + 1 LSB
//      (a higher fine word is a higher frequency), above -> fine_r - 1 LSB, equal -> hold;
//      fine_r saturates at 0 and 4095;
//   5. the main follows: fine_m = fine_r + offset, saturated at 0 and 4095; then power down
//      (en_rep, en_mux, en_pre, sel back to 0).
// A step starts when the loop is idle and a request is pending: a track-now strobe (TEST
// register, design review R10) or the periodic timer (every period reference cycles while
// periodic tracking is enabled; 100,000 = 1 ms). A request during a step waits for its end.
//
// The code registers (band, fine_m, fine_r) live here so that the band and fine search and the
// trim of the next issue write the same registers; preset_load copies the MANUAL register's codes
// into them (the loop bench starts from preset codes).
//
// Ports: see the declarations; all synchronous to clk (ref_clk), rst_n asynchronous assertion.

`timescale 1ns / 1ps

module fll (
  input  logic               clk,
  input  logic               rst_n,
  // configuration, from regs
  input  logic [5:0]         n_mult,        // N, 20..32 (regs refuse other values)
  input  logic [9:0]         win32,         // window length in 32-cycle blocks, 1..1023
  input  logic [11:0]        settle,        // reference cycles from power-up to window start
  input  logic [19:0]        period,        // reference cycles between periodic steps
  input  logic               periodic_en,
  input  logic               track_now,     // strobe: one step at once
  input  logic signed [12:0] offset,        // fine_m - fine_r, from the trim (or the register)
  input  logic               preset_load,   // strobe: load the preset codes
  input  logic [3:0]         preset_band,
  input  logic [11:0]        preset_fine_m,
  input  logic [11:0]        preset_fine_r,
  // frequency counter
  input  logic [15:0]        count,
  input  logic               count_done,
  output logic               win,
  // codes to the DAC
  output logic [3:0]         band,
  output logic [11:0]        fine_m,
  output logic [11:0]        fine_r,
  // power of the tracking path
  output logic               en_rep,
  output logic               en_mux,
  output logic               en_pre,
  output logic               sel,           // 1 = replica to the prescaler
  // status
  output logic               busy,          // a step is in progress
  output logic [15:0]        last_count,
  output logic [1:0]         last_sign,     // +1 = 2'b01, -1 = 2'b11, hold = 2'b00
  output logic               step_done      // strobe at the end of each step
);

  localparam logic [11:0] FINE_MAX = 12'd4095;

  typedef enum logic [2:0] {
    S_IDLE,      // tracking path off, waiting for a request
    S_SETTLE,    // tracking path on, settling
    S_COUNT,     // window open
    S_WAIT,      // window closed, count coming out of the synchroniser
    S_FOLLOW     // fine_r stepped; the main follows, power down
  } state_t;

  state_t       state;
  logic [14:0]  timer;        // settle (12 bits) or window (32 x 1023 - 1) countdown
  logic [16:0]  target;       // N x W / 16 = 2 x N x win32, at most 65,472
  logic         pending;      // a step has been requested
  logic [19:0]  ptimer;       // periodic timer

  // ---- requests: track-now strobe or periodic timer ----
  logic tick;
  assign tick = periodic_en && ({1'b0, ptimer} + 21'd1 >= {1'b0, period});   // period 0 acts as 1

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      ptimer <= '0;
    else if (!periodic_en || tick)
      ptimer <= '0;
    else
      ptimer <= ptimer + 1'b1;

  // ---- the main's word follows the replica's: saturating signed add ----
  logic signed [13:0] follow_sum;
  logic [11:0]        follow;
  assign follow_sum = $signed({2'b00, fine_r}) + 14'(offset);
  assign follow     = (follow_sum < 0) ? 12'd0 :
                      (follow_sum > $signed({2'b00, FINE_MAX})) ? FINE_MAX : follow_sum[11:0];

  // ---- step sequence ----
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= S_IDLE;
      timer      <= '0;
      target     <= '0;
      pending    <= 1'b0;
      win        <= 1'b0;
      en_rep     <= 1'b0;
      en_mux     <= 1'b0;
      en_pre     <= 1'b0;
      sel        <= 1'b0;
      band       <= 4'd8;        // mid-scale: where a search starts
      fine_m     <= 12'd2048;
      fine_r     <= 12'd2048;
      last_count <= '0;
      last_sign  <= 2'b00;
      step_done  <= 1'b0;
    end else begin
      step_done <= 1'b0;
      if (track_now || tick) pending <= 1'b1;

      case (state)
        S_IDLE:
          if (pending) begin
            pending <= 1'b0;
            en_rep  <= 1'b1;
            en_mux  <= 1'b1;
            en_pre  <= 1'b1;
            sel     <= 1'b1;
            timer   <= 15'(settle);
            target  <= {10'd0, n_mult, 1'b0} * {7'd0, win32};   // 2 x N x win32
            state   <= S_SETTLE;
          end

        S_SETTLE:
          if (timer <= 15'd1) begin                 // window opens settle cycles after power-up
            win   <= 1'b1;
            timer <= {win32, 5'd0} - 15'd1;         // W - 1
            state <= S_COUNT;
          end else
            timer <= timer - 1'b1;

        S_COUNT:
          if (timer == '0) begin                    // win high for exactly W cycles
            win   <= 1'b0;
            state <= S_WAIT;
          end else
            timer <= timer - 1'b1;

        S_WAIT:
          if (count_done) begin
            last_count <= count;
            if ({1'b0, count} < target) begin       // slow: raise the fine word
              last_sign <= 2'b01;
              if (fine_r != FINE_MAX) fine_r <= fine_r + 1'b1;
            end else if ({1'b0, count} > target) begin  // fast: lower it
              last_sign <= 2'b11;
              if (fine_r != 12'd0) fine_r <= fine_r - 1'b1;
            end else
              last_sign <= 2'b00;
            state <= S_FOLLOW;
          end

        S_FOLLOW: begin
          fine_m    <= follow;
          en_rep    <= 1'b0;
          en_mux    <= 1'b0;
          en_pre    <= 1'b0;
          sel       <= 1'b0;
          step_done <= 1'b1;
          state     <= S_IDLE;
        end

        default: state <= S_IDLE;
      endcase

      if (preset_load) begin                         // manual codes win over a step's update
        band   <= preset_band;
        fine_m <= preset_fine_m;
        fine_r <= preset_fine_r;
      end
    end

  assign busy = (state != S_IDLE);

endmodule
