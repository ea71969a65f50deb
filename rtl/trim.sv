`timescale 1ns / 1ps

module trim (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               go,
  input  logic               abort,
  input  logic [5:0]         n,
  input  logic [11:0]        replica_settle,
  input  logic [11:0]        main_word,
  // window, injection off
  output logic               request,
  output logic               ring,
  output logic [11:0]        len8,
  output logic [11:0]        settle,
  input  logic               done,
  input  logic               slow,
  input  logic               zero,
  input  logic               full,
  input  logic [15:0]        count,
  // counts per lsb
  output logic               compute,
  output logic               convert,
  output logic signed [16:0] counts,
  input  logic               fit_ready,
  input  logic               fit_ok,
  input  logic signed [22:0] lsb16,
  // codes
  output logic               set_m,
  output logic               set_r,
  output logic [11:0]        fine_m_d,
  output logic [11:0]        fine_r_d,
  // result
  output logic               finished,
  output logic               fail,
  output logic               off_target,
  output logic [1:0]         stage,
  output logic signed [16:0] offset
);

  localparam logic [11:0] FINAL_LEN8  = 12'd2048;
  localparam logic [11:0] STEP_SETTLE = 12'd32;
  // the search's resolution: twice its last step, in sixteenths of an lsb
  localparam logic signed [22:0] MAIN_LIMIT16    = 23'sd448;
  localparam logic signed [22:0] REPLICA_LIMIT16 = 23'sd512;

  // the replica's search over +-2.5 % from the main's code
  function automatic logic [11:0] replica_len8(input logic [2:0] k);
    case (k)
      3'd0: return 12'd40;
      3'd1: return 12'd68;
      3'd2: return 12'd112;
      3'd3: return 12'd184;
      3'd4: return 12'd316;
      default: return 12'd412;
    endcase
  endfunction

  function automatic logic [9:0] replica_step(input logic [2:0] k);
    case (k)
      3'd0: return 10'd208;
      3'd1: return 10'd125;
      3'd2: return 10'd75;
      3'd3: return 10'd45;
      3'd4: return 10'd27;
      default: return 10'd16;
    endcase
  endfunction

  function automatic logic [11:0] clip(input logic signed [17:0] w);
    return (w < 0) ? 12'd0 : (w > 18'sd4095) ? 12'd4095 : w[11:0];
  endfunction

  function automatic logic signed [22:0] magnitude(input logic signed [22:0] v);
    return (v < 0) ? -v : v;
  endfunction

  typedef enum logic [3:0] {
    IDLE, MAIN_COUNT, MAIN_SOLVE, MAIN_CONVERT, REPLICA, REPLICA_COUNT, REPLICA_CONVERT, OFFSET_CONVERT
  } state_t;

  state_t             state;
  logic               solved;
  logic [15:0]        count_m, count_r;
  logic [11:0]        word_r;
  logic [2:0]         k;
  logic signed [21:0] replica16;

  logic [15:0] target;
  assign target = {n, 10'd0};

  // replica decision, every step moving
  logic [12:0] up, down;
  logic [11:0] stepped;
  assign up      = {1'b0, word_r} + 13'(replica_step(k));
  assign down    = {1'b0, word_r} - 13'(replica_step(k));
  assign stepped = slow ? (up[12] ? 12'd4095 : up[11:0]) : (down[12] ? 12'd0 : down[11:0]);

  // words from the fit
  logic signed [17:0] main_corrected, replica_word;
  logic signed [22:0] offset16;
  logic signed [17:0] main_follow;
  assign main_corrected = $signed({6'd0, main_word}) + 18'(($signed(lsb16) + 23'sd8) >>> 4);
  assign replica_word   = 18'((replica16 + 22'sd8) >>> 4);
  assign offset16       = 23'($signed({1'b0, main_word, 4'd0})) - 23'($signed({1'b0, word_r, 4'd0})) + lsb16;
  assign main_follow    = $signed({6'd0, clip(replica_word)}) + 18'((offset16 + 23'sd8) >>> 4);

  // finished and fail do not look at go or abort: the sequencer's next phase depends on them
  assign offset = (offset16 > 23'sd65535) ? 17'sd65535 : (offset16 < -23'sd65536) ? -17'sd65536 : offset16[16:0];

  logic bad;
  assign bad        = done && (zero || full);
  assign off_target = fit_ready && ((state == MAIN_SOLVE && solved && !fit_ok) ||
                                    (state == MAIN_CONVERT && magnitude(lsb16) > MAIN_LIMIT16) ||
                                    (state == REPLICA_CONVERT && magnitude(lsb16) > REPLICA_LIMIT16));
  assign fail       = off_target || (bad && (state == MAIN_COUNT || state == REPLICA || state == REPLICA_COUNT));
  assign finished   = state == OFFSET_CONVERT && fit_ready;

  always_comb begin
    request    = 1'b0;
    ring       = 1'b0;
    len8       = FINAL_LEN8;
    settle     = replica_settle;
    compute      = 1'b0;
    convert    = 1'b0;
    counts     = '0;
    set_m      = 1'b0;
    set_r      = 1'b0;
    fine_m_d   = clip(main_corrected);
    fine_r_d   = main_word;
    if (go) begin
      // the main's final count with the replica powered, as in tracking
      request = 1'b1;
      set_r   = 1'b1;
    end else if (!abort)
      case (state)
        MAIN_COUNT:
          compute = fit_ready && !solved;
        MAIN_SOLVE:
          if (fit_ready && solved && fit_ok) begin
            convert = 1'b1;
            counts  = $signed({1'b0, target}) - $signed({1'b0, count_m});
          end
        MAIN_CONVERT:
          if (fit_ready && magnitude(lsb16) <= MAIN_LIMIT16) begin
            set_m    = 1'b1;
            set_r    = 1'b1;
            fine_r_d = clip(main_corrected);
            request  = 1'b1;
            ring     = 1'b1;
            len8     = replica_len8(3'd0);
            settle   = STEP_SETTLE;
          end
        REPLICA:
          if (done && !bad) begin
            set_r    = 1'b1;
            fine_r_d = stepped;
            request  = 1'b1;
            ring     = 1'b1;
            settle   = STEP_SETTLE;
            len8     = (k == 3'd5) ? FINAL_LEN8 : replica_len8(k + 3'd1);
          end
        REPLICA_COUNT:
          if (done && !bad) begin
            convert = 1'b1;
            counts  = $signed({1'b0, target}) - $signed({1'b0, count});
          end
        REPLICA_CONVERT:
          if (fit_ready && magnitude(lsb16) <= REPLICA_LIMIT16) begin
            convert = 1'b1;
            counts  = $signed({1'b0, count_r}) - $signed({1'b0, count_m});
          end
        OFFSET_CONVERT:
          if (fit_ready) begin
            set_m    = 1'b1;
            set_r    = 1'b1;
            fine_r_d = clip(replica_word);
            fine_m_d = clip(main_follow);
          end
        default: ;
      endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= IDLE;
      solved    <= 1'b0;
      count_m   <= '0;
      count_r   <= '0;
      word_r    <= '0;
      k         <= '0;
      replica16 <= '0;
    end else if (go) begin
      state  <= MAIN_COUNT;
      solved <= 1'b0;
      k      <= '0;
    end else if (abort || fail)
      state <= IDLE;
    else begin
      if (compute) solved <= 1'b1;
      case (state)
        MAIN_COUNT:
          if (done) begin
            count_m <= count;
            state   <= MAIN_SOLVE;
          end
        MAIN_SOLVE:
          if (fit_ready && solved) state <= MAIN_CONVERT;
        MAIN_CONVERT:
          if (fit_ready) begin
            word_r <= clip(main_corrected);
            state  <= REPLICA;
          end
        REPLICA:
          if (done) begin
            word_r <= stepped;
            k      <= k + 3'd1;
            if (k == 3'd5) state <= REPLICA_COUNT;
          end
        REPLICA_COUNT:
          if (done) begin
            count_r <= count;
            state   <= REPLICA_CONVERT;
          end
        REPLICA_CONVERT:
          if (fit_ready) begin
            replica16 <= 22'($signed({1'b0, word_r, 4'd0})) + 22'(lsb16);
            state     <= OFFSET_CONVERT;
          end
        OFFSET_CONVERT:
          if (fit_ready) begin
            state <= IDLE;
          end
        default: state <= IDLE;
      endcase
    end

  always_comb
    case (state)
      REPLICA:                                          stage = 2'd1;
      REPLICA_COUNT, REPLICA_CONVERT, OFFSET_CONVERT:   stage = 2'd2;
      default:                                          stage = 2'd0;
    endcase

endmodule
