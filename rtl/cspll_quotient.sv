// q = min(round(a / b), 255), rounded half up, by restoring division of 2a
// one quotient bit a cycle; a and b are taken at start, and b = 0 gives 255
module cspll_quotient (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [20:0] a,
  input  logic [12:0] b,
  output logic        busy,
  output logic [7:0]  q
);

  logic [21:0] remainder;
  logic [21:0] divisor;
  logic [8:0]  doubled;
  logic [3:0]  index;

  // 2a >= 512 b saturates before the first bit
  logic [21:0] top;
  assign top = {b, 9'd0};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      divisor   <= '0;
      doubled   <= '0;
      index     <= '0;
      busy      <= 1'b0;
      q         <= '0;
    end else begin
      if (start) begin
        remainder <= {a, 1'b0};
        divisor   <= {1'b0, b, 8'd0};
        doubled   <= '0;
        index     <= 4'd8;
        busy      <= 1'b1;
        if ({a, 1'b0} >= top) begin
          doubled <= 9'd511;
          index   <= 4'd15;
        end
      end else if (busy) begin
        if (index == 4'd15) begin
          busy <= 1'b0;
          q    <= doubled == 9'd511 ? 8'd255 : 8'((10'(doubled) + 10'd1) >> 1);
        end else begin
          if (remainder >= divisor) begin
            remainder      <= remainder - divisor;
            doubled[index] <= 1'b1;
          end
          divisor <= divisor >> 1;
          index   <= index - 4'd1;
        end
      end
    end
  end

endmodule
