`timescale 1ns / 1ps

module fll (
  input  logic               clk,
  input  logic               rst_n,
  // configuration
  input  logic [5:0]         n_mult,
  input  logic [11:0]        win8,
  input  logic [11:0]        settle,
  input  logic [19:0]        period,
  input  logic               periodic_en,
  input  logic               track_now,
  input  logic signed [12:0] offset,
  input  logic               preset_load,
  input  logic [3:0]         preset_band,
  input  logic [11:0]        preset_fine_m,
  input  logic [11:0]        preset_fine_r,
  // frequency counter
  input  logic [15:0]        count,
  input  logic               count_done,
  output logic               win,
  // to the dac
  output logic [3:0]         band,
  output logic [11:0]        fine_m,
  output logic [11:0]        fine_r,
  output logic               ld,
  // tracking path power
  output logic               en_rep,
  output logic               en_mux,
  output logic               en_pre,
  output logic               sel,
  // status
  output logic               busy,
  output logic [15:0]        last_count,
  output logic [1:0]         last_sign,     // 01 up, 11 down, 00 hold
  output logic               step_done
);

  localparam logic [11:0] FINE_MAX = 12'd4095;

  typedef enum logic [2:0] {
    S_IDLE,
    S_SETTLE,
    S_COUNT,
    S_WAIT,
    S_FOLLOW
  } state_t;

  state_t      state;
  logic [14:0] timer;          // settle, or window W - 1 up to 32,759
  logic [16:0] target;         // N x win8, twice the locked count
  logic        pending;
  logic [19:0] ptimer;

  // request timer
  logic tick;
  assign tick = periodic_en && ({1'b0, ptimer} + 21'd1 >= {1'b0, period});   // period 0 acts as 1

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      ptimer <= '0;
    else if (!periodic_en || tick)
      ptimer <= '0;
    else
      ptimer <= ptimer + 1'b1;

  // dac load strobe
  // Codes change only where ld is low on both sides of the edge, so the dac's latches never
  // close on moving data. changed is high the cycle after a change and ld the cycle after that,
  // and both hold off the next code update. changed resets high, so ld strobes the reset codes
  // into the dac once, on the first edge after rst_n releases.
  logic changed, code_ok;
  assign code_ok = !changed && !ld;

  // preset capture
  // A preset held off by ld waits here, so that a later MANUAL write without override cannot
  // change what is loaded.
  logic        preset_wait;
  logic [3:0]  wait_band;
  logic [11:0] wait_fine_m, wait_fine_r;

  logic [3:0]  use_band;
  logic [11:0] use_fine_m, use_fine_r;
  assign use_band   = preset_load ? preset_band   : wait_band;
  assign use_fine_m = preset_load ? preset_fine_m : wait_fine_m;
  assign use_fine_r = preset_load ? preset_fine_r : wait_fine_r;

  // replica step, main follows
  logic [11:0]        stepped;
  logic signed [13:0] follow_sum;
  logic [11:0]        follow;
  assign stepped    = (last_sign == 2'b01 && fine_r != FINE_MAX) ? fine_r + 1'b1 :
                      (last_sign == 2'b11 && fine_r != 12'd0)    ? fine_r - 1'b1 : fine_r;
  assign follow_sum = $signed({2'b00, stepped}) + 14'(offset);
  assign follow     = (follow_sum < 0) ? 12'd0 :
                      (follow_sum > $signed({2'b00, FINE_MAX})) ? FINE_MAX : follow_sum[11:0];

  // next codes
  logic        load_preset, load_step;
  logic [3:0]  band_d;
  logic [11:0] fine_m_d, fine_r_d;

  assign load_preset = (preset_load || preset_wait) && code_ok;
  assign load_step   = (state == S_FOLLOW) && code_ok && !load_preset;   // a preset wins

  always_comb begin
    band_d   = band;
    fine_m_d = fine_m;
    fine_r_d = fine_r;
    if (load_preset) begin
      band_d   = use_band;
      fine_m_d = use_fine_m;
      fine_r_d = use_fine_r;
    end else if (load_step) begin
      fine_m_d = follow;
      fine_r_d = stepped;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band        <= 4'd8;
      fine_m      <= 12'd2048;
      fine_r      <= 12'd2048;
      changed     <= 1'b1;
      ld          <= 1'b0;
      preset_wait <= 1'b0;
      wait_band   <= 4'd8;
      wait_fine_m <= 12'd2048;
      wait_fine_r <= 12'd2048;
    end else begin
      band    <= band_d;
      fine_m  <= fine_m_d;
      fine_r  <= fine_r_d;
      changed <= (band_d != band) || (fine_m_d != fine_m) || (fine_r_d != fine_r);
      ld      <= changed;
      preset_wait <= (preset_load || preset_wait) && !code_ok;
      if (preset_load) begin
        wait_band   <= preset_band;
        wait_fine_m <= preset_fine_m;
        wait_fine_r <= preset_fine_r;
      end
    end

  // tracking step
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
            target  <= 17'(n_mult) * 17'(win8);
            state   <= S_SETTLE;
          end

        S_SETTLE:
          if (timer <= 15'd1) begin                 // settle 0 acts as 1
            win   <= 1'b1;
            timer <= {win8, 3'd0} - 15'd1;
            state <= S_COUNT;
          end else
            timer <= timer - 1'b1;

        S_COUNT:
          if (timer == '0) begin
            win   <= 1'b0;
            state <= S_WAIT;
          end else
            timer <= timer - 1'b1;

        // The locked count N x win8 / 2 is a half count when N x win8 is odd, so twice the count
        // is compared and a locked ring then dithers by one LSB instead of holding. A count
        // saturated at 65,535 still reads above the largest target (65,520).
        S_WAIT:
          if (count_done) begin
            last_count <= count;
            if ({count, 1'b0} < target)
              last_sign <= 2'b01;
            else if ({count, 1'b0} > target)
              last_sign <= 2'b11;
            else
              last_sign <= 2'b00;
            state <= S_FOLLOW;
          end

        // codes and power-down on one edge, once ld allows
        S_FOLLOW:
          if (code_ok) begin
            en_rep    <= 1'b0;
            en_mux    <= 1'b0;
            en_pre    <= 1'b0;
            sel       <= 1'b0;
            step_done <= 1'b1;
            state     <= S_IDLE;
          end

        default: state <= S_IDLE;
      endcase
    end

  assign busy = (state != S_IDLE);

endmodule
