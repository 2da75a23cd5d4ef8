// vlnggen orders the ports of the top module as it likes, so the logic and
// the divider meet the deck through one input vector and one output vector.
// d_cosim numbers the bits of a vector from its msb, so the deck lists them
// top down: index 0 of the d_cosim input is in_bits[18]. The vlnggen shim
// tests each bit against a 32-bit int mask, so no vector may be wider than
// 32 bits; tp and n leave through the register port instead.
module cspll_ctrl_cosim (
  input  logic [18:0] in_bits,
  output logic [29:0] out_bits
);

  logic       ref_clk, rst_n, ring_clk, win_hi, win_lo, rc_done;
  logic       reg_we;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;

  logic [5:0] div_state;
  logic [3:0] band, n;
  logic [4:0] rd;
  logic [2:0] cs, tp;
  logic       div_en, track, steer_up, steer_dn;
  logic [1:0] preset;
  logic       rc_start, wide, locked, fail;

  assign {ref_clk, rst_n, ring_clk, win_hi, win_lo, rc_done, reg_we, reg_addr, reg_wdata} = in_bits;

  assign out_bits = {band, rd, cs, div_en, track, steer_up, steer_dn, preset,
                     rc_start, wide, locked, fail, reg_rdata};

  cspll_ctrl ctrl (
    .clk       (ref_clk),
    .rst_n     (rst_n),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_we    (reg_we),
    .reg_rdata (reg_rdata),
    .div_state (div_state),
    .win_hi    (win_hi),
    .win_lo    (win_lo),
    .rc_done   (rc_done),
    .band      (band),
    .rd        (rd),
    .cs        (cs),
    .tp        (tp),
    .n         (n),
    .div_en    (div_en),
    .track     (track),
    .steer_up  (steer_up),
    .steer_dn  (steer_dn),
    .preset    (preset),
    .rc_start  (rc_start),
    .wide      (wide),
    .locked    (locked),
    .fail      (fail)
  );

  // tspc divider: count n down to 1 on the ring clock, gray wrap count
  // (00 01 11 10) advancing at each load, both held in reset while disabled
  logic [3:0] count, count_next;
  logic [1:0] gray, gray_next;
  logic [2:0] ref_sync;

  always_comb begin
    count_next = (count == 4'd1) ? n : count - 4'd1;
    gray_next  = (count == 4'd1) ? {gray[0], ~gray[1]} : gray;
  end

  // capture: the reference passes two flops in the ring clock domain, and the
  // state after the edge that sees it rise is held until the next reference edge
  always_ff @(posedge ring_clk or negedge div_en) begin
    if (!div_en) begin
      count     <= 4'd1;
      gray      <= 2'b00;
      ref_sync  <= 3'b000;
      div_state <= 6'd0;
    end else begin
      count    <= count_next;
      gray     <= gray_next;
      ref_sync <= {ref_sync[1:0], ref_clk};
      if (ref_sync[1] && !ref_sync[2])
        div_state <= {gray_next, count_next};
    end
  end

endmodule
