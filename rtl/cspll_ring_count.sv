module cspll_ring_count (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  div_state,
  input  logic [3:0]  n,
  input  logic        start,
  input  logic [7:0]  periods,
  output logic        done,
  output logic [12:0] count
);

  logic [5:0] state_q;
  logic [1:0] wrap;
  logic [7:0] position, position_q, difference, span, folded;
  logic [5:0] wrapped;
  logic [5:0] cycles_q;
  logic [7:0] remaining;
  logic       busy;

  // capture decode: position = wrap*n + (n - count) in [0, 4n)
  always_comb begin
    wrap = {state_q[5], state_q[5] ^ state_q[4]};
    position = 8'(wrap) * 8'(n) + 8'(n) - 8'(state_q[3:0]);
    span = {2'b00, n, 2'b00};
    difference = position - position_q;
  end

  // ring cycles between captures, modulo 4n; anything else reads as zero
  always_comb begin
    if (difference[7])
      folded = difference + span;
    else if (difference >= span)
      folded = difference - span;
    else
      folded = difference;
    wrapped = (folded[7] || folded >= span) ? 6'd0 : folded[5:0];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q    <= '0;
      position_q <= '0;
      cycles_q   <= '0;
    end else begin
      state_q    <= div_state;
      position_q <= position;
      cycles_q   <= wrapped;
    end
  end

  // sum over the requested reference periods
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      done      <= 1'b0;
      remaining <= '0;
      count     <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy      <= 1'b1;
        remaining <= periods;
        count     <= '0;
      end else if (busy) begin
        count     <= count + {7'd0, cycles_q};
        remaining <= remaining - 8'd1;
        if (remaining == 8'd1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
