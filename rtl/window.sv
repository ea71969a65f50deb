`timescale 1ns / 1ps

module window (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        abort,
  // request: ring, injection, settle, length and target taken together
  input  logic        set,
  input  logic        set_ring,
  input  logic        set_inj,
  input  logic [11:0] set_settle,
  input  logic [11:0] set_len8,
  input  logic [5:0]  n,
  // counter
  input  logic [15:0] count,
  input  logic        count_done,
  output logic        win,
  // the ring counted and its injection while a window runs
  output logic        ring,
  output logic        inj,
  output logic        active,
  // result, valid with done
  output logic        done,
  output logic        slow,
  output logic        fast,
  output logic        zero,
  output logic        full
);

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT, WAIT} state_t;

  // request register
  logic        req_valid, req_ring, req_inj;
  logic [11:0] req_settle, req_len8;
  logic [5:0]  req_n;

  state_t      state;
  logic [14:0] timer;
  logic [11:0] len8;
  logic [16:0] target2;
  logic        accept;

  assign accept = (state == IDLE) && req_valid && !abort;

  // a set in the cycle the service takes the last request wins over the clear
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      req_valid  <= 1'b0;
      req_ring   <= 1'b0;
      req_inj    <= 1'b0;
      req_settle <= '0;
      req_len8   <= '0;
      req_n      <= '0;
    end else if (set) begin
      req_valid  <= 1'b1;
      req_ring   <= set_ring;
      req_inj    <= set_inj;
      req_settle <= set_settle;
      req_len8   <= (set_len8 == '0) ? 12'd1 : set_len8;
      req_n      <= n;
    end else if (accept || abort)
      req_valid  <= 1'b0;

  // settle, count, wait for the counter
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state   <= IDLE;
      timer   <= '0;
      win     <= 1'b0;
      ring    <= 1'b0;
      inj     <= 1'b0;
      len8    <= '0;
      target2 <= '0;
    end else if (abort) begin
      state <= IDLE;
      win   <= 1'b0;
    end else
      case (state)
        IDLE:
          if (accept) begin
            ring    <= req_ring;
            inj     <= req_inj;
            len8    <= req_len8;
            target2 <= 17'(req_n) * 17'(req_len8);
            timer   <= (req_settle == '0) ? '0 : 15'(req_settle - 12'd1);
            state   <= SETTLE;
          end
        SETTLE:
          if (timer == '0) begin
            win   <= 1'b1;
            timer <= {len8, 3'd0} - 15'd1;
            state <= COUNT;
          end else
            timer <= timer - 1'b1;
        COUNT:
          if (timer == '0) begin
            win   <= 1'b0;
            state <= WAIT;
          end else
            timer <= timer - 1'b1;
        WAIT:
          if (count_done) state <= IDLE;
      endcase

  assign active = (state != IDLE);

  // a locked ring reads n len8 / 2, so twice the count is compared; done does not look at abort,
  // since the sequencer's next phase depends on it
  assign done = (state == WAIT) && count_done;
  assign slow = {count, 1'b0} < target2;
  assign fast = {count, 1'b0} > target2;
  assign zero = (count == '0);
  assign full = (count == '1);

endmodule
