// q = min(round(factor * multiplicand / divisor), 255), rounded half up;
// the product is formed by shift and add, most significant bit first, then
// divided one bit a cycle as floor(2 product / divisor). The inputs must hold
// while busy, and a divisor of 0 gives 255.
module cspll_quotient (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [7:0]  factor,
  input  logic [12:0] multiplicand,
  input  logic [12:0] divisor,
  output logic        busy,
  output logic [7:0]  q
);

  logic [21:0] remainder;
  logic [8:0]  doubled;
  logic [3:0]  index;
  logic        forming;

  logic [21:0] shifted;
  logic [21:0] aligned;

  always_comb begin
    shifted = remainder << 1;
    aligned = {1'b0, divisor, 8'd0};
    q = doubled == 9'd511 ? 8'd255 : 8'((10'(doubled) + 10'd1) >> 1);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      doubled   <= '0;
      index     <= '0;
      forming   <= 1'b0;
      busy      <= 1'b0;
    end else begin
      if (start) begin
        remainder <= '0;
        doubled   <= '0;
        index     <= 4'd7;
        forming   <= 1'b1;
        busy      <= 1'b1;
      end else if (busy && forming) begin
        remainder <= shifted + (factor[index[2:0]] ? 22'(multiplicand) : 22'd0);
        index     <= index - 4'd1;
        if (index == 4'd0) begin
          forming <= 1'b0;
          index   <= 4'd8;
        end
      end else if (busy) begin
        // a product of 256 divisors or more saturates before the first bit
        if (index == 4'd8 && remainder >= aligned) begin
          doubled <= 9'd511;
          busy    <= 1'b0;
        end else begin
          if (shifted >= aligned) begin
            remainder <= shifted - aligned;
            doubled   <= {doubled[7:0], 1'b1};
          end else begin
            remainder <= shifted;
            doubled   <= {doubled[7:0], 1'b0};
          end
          index <= index - 4'd1;
          busy  <= index != 4'd0;
        end
      end
    end
  end

endmodule
