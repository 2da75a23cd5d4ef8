// rd = clamp(round(base * scale / (2 d)) - 20, 0, 31); base * scale is formed
// by shift and add, most significant bit first, then rd is the number of k in
// 21..51 with (2k - 1) d <= base * scale. The inputs must hold while busy.
module cspll_ratio (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [12:0] d,
  input  logic [19:0] base,
  input  logic [5:0]  scale,
  output logic        busy,
  output logic [4:0]  rd
);

  logic [19:0] limit;
  logic [19:0] product;
  logic [2:0]  index;
  logic        forming;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      limit   <= '0;
      product <= '0;
      index   <= '0;
      forming <= 1'b0;
      busy    <= 1'b0;
      rd      <= '0;
    end else begin
      if (start) begin
        limit   <= '0;
        product <= 20'(d) * 20'd41;
        index   <= 3'd5;
        forming <= 1'b1;
        rd      <= '0;
        busy    <= 1'b1;
      end else if (busy) begin
        if (forming) begin
          limit   <= (limit << 1) + (scale[index] ? base : 20'd0);
          index   <= index - 3'd1;
          forming <= index != 3'd0;
        end else if (rd != 5'd31 && product <= limit) begin
          rd      <= rd + 5'd1;
          product <= product + {6'd0, d, 1'b0};
        end else begin
          busy <= 1'b0;
        end
      end
    end
  end

endmodule
