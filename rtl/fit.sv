`timescale 1ns / 1ps

module fit (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               clear,
  // one point: its window in units of 32 cycles, word from the centre, count
  input  logic               point,
  input  logic [8:0]         weight,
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

  // The counts c_k over windows of 32 w_k cycles at words d_k are fitted as
  // c_k = w_k (a + g d_k) by least squares, each count's error weighted alike:
  // g = (S0 Sxc - Sx Sc) / (S0 Sxx - Sx^2), with u = w d, S0 = sum w^2, Sx = sum w u,
  // Sxx = sum u^2, Sc = sum w c and Sxc = sum u c. Every product is made one bit a cycle on one
  // adder, since the fit runs once a calibration. The widths hold ten points of weight up to 256.

  typedef enum logic [3:0] {
    IDLE, U, SQ, SX, SXX, SC, SXC, DEN_A, DEN_B, NUM_A, NUM_B, CHECK, DIVIDE, PRODUCT
  } op_t;

  op_t                op;
  logic [4:0]         bit_index;
  logic [8:0]         weight_q;
  logic signed [11:0] word_q;
  logic [15:0]        count_q;
  logic signed [16:0] counts_q;
  logic signed [19:0] u;
  logic [19:0]        s0;
  logic signed [31:0] sx;
  logic [41:0]        sxx;
  logic [27:0]        sc;
  logic signed [39:0] sxc;
  logic [69:0]        den;
  logic signed [59:0] num;
  logic [22:0]        ginv;

  // multiplicand, multiplier and target of the product under way
  logic signed [63:0] a, t, sum;
  logic [31:0]        b;
  logic [4:0]         last;
  logic               negate;

  always_comb begin
    a      = '0;
    b      = '0;
    t      = '0;
    last   = '0;
    negate = 1'b0;
    case (op)
      U:       begin a = 64'(word_q);           b = 32'(weight_q);    last = 5'd9;  t = 64'(u);   end
      SQ:      begin a = {55'd0, weight_q};     b = 32'(weight_q);    last = 5'd9;  t = {44'd0, s0}; end
      SX:      begin a = 64'(u);                b = 32'(weight_q);    last = 5'd9;  t = 64'(sx);  end
      SXX:     begin a = 64'(u);                b = 32'(u);           last = 5'd19; t = {22'd0, sxx}; end
      SC:      begin a = {48'd0, count_q};      b = 32'(weight_q);    last = 5'd9;  t = {36'd0, sc}; end
      SXC:     begin a = 64'(u);                b = 32'(count_q);     last = 5'd16; t = 64'(sxc); end
      DEN_A:   begin a = {22'd0, sxx};          b = 32'(s0);          last = 5'd20; t = 64'(den); end
      DEN_B:   begin a = 64'(sx);               b = sx;               last = 5'd31; t = 64'(den); negate = 1'b1; end
      NUM_A:   begin a = 64'(sxc);              b = 32'(s0);          last = 5'd20; t = 64'(num); end
      NUM_B:   begin a = 64'(sx);               b = 32'(sc);          last = 5'd28; t = 64'(num); negate = 1'b1; end
      PRODUCT: begin a = {41'd0, ginv};         b = 32'(counts_q);    last = 5'd16; t = 64'(num); end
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
  logic [69:0] divisor;
  logic        fits;
  assign divisor = 70'(num) << 10;
  assign fits    = den >= divisor;

  logic [70:0] den_limit;
  assign den_limit = 71'(num) << 11;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      op        <= IDLE;
      bit_index <= '0;
      weight_q  <= '0;
      word_q    <= '0;
      count_q   <= '0;
      counts_q  <= '0;
      u         <= '0;
      s0        <= '0;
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
      s0        <= '0;
      sx        <= '0;
      sxx       <= '0;
      sc        <= '0;
      sxc       <= '0;
      ok        <= 1'b0;
    end else if (op == IDLE) begin
      bit_index <= '0;
      if (point) begin
        weight_q <= weight;
        word_q   <= word;
        count_q  <= count;
        u        <= '0;
        op       <= U;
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
        U:       u   <= sum[19:0];
        SQ:      s0  <= sum[19:0];
        SX:      sx  <= sum[31:0];
        SXX:     sxx <= sum[41:0];
        SC:      sc  <= sum[27:0];
        SXC:     sxc <= sum[39:0];
        DEN_A, DEN_B: den <= {6'd0, sum};
        default: num <= sum[59:0];
      endcase
      if (bit_index == last) begin
        bit_index <= '0;
        case (op)
          U:       op <= SQ;
          SQ:      op <= SX;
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
