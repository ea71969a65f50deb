`timescale 1ns / 1ps

module fit (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               clear,
  // one point of the fine search: its step, word from the centre, count
  input  logic               point,
  input  logic [2:0]         step,
  input  logic signed [11:0] word,
  input  logic [15:0]        count,
  // counts per lsb from the points, then a count difference in lsb
  input  logic               compute,
  input  logic               convert,
  input  logic signed [16:0] counts,
  output logic               ready,
  output logic               ok,
  output logic signed [22:0] lsb16
);

  // The search's counts c_k over windows of 32 w_k cycles at words d_k are fitted as
  // c_k = w_k (a + g d_k) by least squares, each count's error weighted alike:
  // g = (S0 Sxc - Sx Sc) / (S0 Sxx - Sx^2), with u = w d, Sx = sum w u, Sxx = sum u^2,
  // Sc = sum w c, Sxc = sum u c and S0 = sum w^2 a constant. Every product is made one bit a
  // cycle on one adder, since the fit runs once a calibration.
  localparam logic [15:0] S0 = 16'd24895;

  function automatic logic [7:0] weight(input logic [2:0] k);
    case (k)
      3'd0: return 8'd4;
      3'd1: return 8'd6;
      3'd2: return 8'd10;
      3'd3: return 8'd17;
      3'd4: return 8'd28;
      3'd5: return 8'd46;
      3'd6: return 8'd77;
      default: return 8'd125;
    endcase
  endfunction

  typedef enum logic [3:0] {
    IDLE, U, SX, SXX, SC, SXC, DEN_A, DEN_B, NUM_A, NUM_B, CHECK, DIVIDE, PRODUCT
  } op_t;

  op_t                op;
  logic [4:0]         bit_index;
  logic [2:0]         step_q;
  logic signed [11:0] word_q;
  logic signed [16:0] counts_q;
  logic signed [18:0] u;
  logic signed [26:0] sx;
  logic [36:0]        sxx;
  logic [24:0]        sc;
  logic signed [36:0] sxc;
  logic [63:0]        den;
  logic signed [53:0] num;
  logic [22:0]        ginv;

  // multiplicand, multiplier and target of the product under way
  logic signed [63:0] a, t, sum;
  logic [26:0]        b;
  logic [4:0]         last;
  logic               negate;

  always_comb begin
    a      = '0;
    b      = '0;
    t      = '0;
    last   = '0;
    negate = 1'b0;
    case (op)
      U:       begin a = 64'(word_q);           b = 27'(weight(step_q)); last = 5'd7;  t = 64'(u);   end
      SX:      begin a = 64'(u);                b = 27'(weight(step_q)); last = 5'd7;  t = 64'(sx);  end
      SXX:     begin a = 64'(u);                b = 27'(u);              last = 5'd18; t = {27'd0, sxx}; end
      SC:      begin a = {48'd0, count};        b = 27'(weight(step_q)); last = 5'd7;  t = {39'd0, sc}; end
      SXC:     begin a = 64'(u);                b = {11'd0, count};      last = 5'd16; t = 64'(sxc); end
      DEN_A:   begin a = {27'd0, sxx};          b = {11'd0, S0};         last = 5'd15; t = den;      end
      DEN_B:   begin a = 64'(sx);               b = sx;                  last = 5'd26; t = den; negate = 1'b1; end
      NUM_A:   begin a = 64'(sxc);              b = {11'd0, S0};         last = 5'd15; t = 64'(num); end
      NUM_B:   begin a = 64'(sx);               b = {2'd0, sc};          last = 5'd25; t = 64'(num); negate = 1'b1; end
      PRODUCT: begin a = {41'd0, ginv};         b = 27'(counts_q);       last = 5'd16; t = 64'(num); end
      default: ;
    endcase
  end

  // the multiplier's top bit weighs minus its place
  logic               take, minus;
  logic signed [63:0] shifted;
  assign take    = b[bit_index];
  assign minus   = negate ^ (bit_index == last);
  assign shifted = a <<< bit_index;
  assign sum     = !take ? t : minus ? t - shifted : t + shifted;

  // restoring division, one quotient bit a cycle
  logic [63:0] divisor;
  logic        fits;
  assign divisor = 64'(num) << 10;
  assign fits    = den >= divisor;

  logic [64:0] den_limit;
  assign den_limit = 65'(num) << 11;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      op        <= IDLE;
      bit_index <= '0;
      step_q    <= '0;
      word_q    <= '0;
      counts_q  <= '0;
      u         <= '0;
      sx        <= '0;
      sxx       <= '0;
      sc        <= '0;
      sxc       <= '0;
      den       <= '0;
      num       <= '0;
      ginv      <= '0;
      ok        <= 1'b0;
    end else if (clear) begin
      op        <= IDLE;
      bit_index <= '0;
      sx        <= '0;
      sxx       <= '0;
      sc        <= '0;
      sxc       <= '0;
      ok        <= 1'b0;
    end else if (op == IDLE) begin
      bit_index <= '0;
      if (point) begin
        step_q <= step;
        word_q <= word;
        u      <= '0;
        op     <= U;
      end else if (compute) begin
        den <= '0;
        op  <= DEN_A;
      end else if (convert) begin
        counts_q <= counts;
        num      <= '0;
        op       <= PRODUCT;
      end
    end else if (op == CHECK) begin
      // a slope that is not positive, or under 1/2048 lsb a count, is no fit
      ok   <= (num > 0) && ({1'b0, den} < den_limit);
      ginv <= '0;
      if (num > 0 && {1'b0, den} < den_limit) op <= DIVIDE;
      else                                    op <= IDLE;
    end else if (op == DIVIDE) begin
      den       <= (fits ? den - divisor : den) << 1;
      ginv      <= {ginv[21:0], fits};
      bit_index <= bit_index + 1'b1;
      if (bit_index == 5'd22) op <= IDLE;
    end else begin
      case (op)
        U:       u   <= sum[18:0];
        SX:      sx  <= sum[26:0];
        SXX:     sxx <= sum[36:0];
        SC:      sc  <= sum[24:0];
        SXC:     sxc <= sum[36:0];
        DEN_A, DEN_B: den <= sum;
        default: num <= sum[53:0];
      endcase
      if (bit_index == last) begin
        bit_index <= '0;
        case (op)
          U:       op <= SX;
          SX:      op <= SXX;
          SXX:     op <= SC;
          SC:      op <= SXC;
          DEN_A:   op <= DEN_B;
          DEN_B:   begin op <= NUM_A; num <= '0; end
          NUM_A:   op <= NUM_B;
          NUM_B:   op <= CHECK;
          default: op <= IDLE;
        endcase
      end else
        bit_index <= bit_index + 1'b1;
    end

  assign ready = (op == IDLE);

  // lsb16 = counts ginv / 2^17, rounded: counts per lsb over 16,384 cycles are 512 g,
  // and ginv is 2^12 / g
  assign lsb16 = 23'(($signed(num[39:0]) + 40'sd65536) >>> 17);

endmodule
