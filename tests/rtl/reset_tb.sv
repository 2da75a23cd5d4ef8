`timescale 1ns / 1ps

// random X-free inputs around cspll_ctrl; every output bit is checked for X
// or Z at each cycle from the first reset on
module reset_tb;

  localparam int CYCLES = 60000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic [5:0] div_state = '0;
  logic       win_hi = 1'b0, win_lo = 1'b0, rc_done = 1'b0;
  logic [3:0] band;
  logic [4:0] rd;
  logic [2:0] cs;
  logic [2:0] tp;
  logic [3:0] n;
  logic       div_en, track, steer_up, steer_dn;
  logic [1:0] preset;
  logic       rc_start, wide;
  logic       locked, fail;

  cspll_ctrl dut (.*);

  always #10 clk = ~clk;

  logic [44:0] outputs;
  assign outputs = {reg_rdata, band, rd, cs, tp, n, div_en, track, steer_up, steer_dn,
                    preset, rc_start, wide, locked, fail};

  integer unknown = 0;
  integer checked = 0;
  integer seed = 7;
  bit     armed = 1'b0;

  // inputs alternate between plain random values and a crude ring whose
  // captured count moves by about n a cycle, so the sequencer also reaches
  // steering, lock and its checks; every value stays X-free
  integer cycle = 0;
  integer position = 0;
  integer step;
  integer rc_wait = 0;
  integer pushes = 0;
  bit     pushed_up = 1'b0;
  bit     plausible;

  always @(posedge steer_up or posedge steer_dn) begin
    pushes = pushes + 1;
    pushed_up = steer_up;
  end

  always @(negedge clk) begin
    cycle = cycle + 1;
    plausible = cycle % 16000 >= 4000;

    step = n;
    if (preset == 2'b10 && cycle % 2 == 0) step = step - 1;
    if (preset == 2'b11 && cycle % 2 == 0) step = step + 1;
    if ($urandom(seed) % 64 == 0) step = step + int'($urandom(seed) % 3) - 1;
    position = div_en ? (position + step) % (4 * n) : 0;
    rc_wait = rc_start ? rc_wait + 1 : 0;

    if (plausible) begin
      div_state <= div_en ? {2'(position / n) ^ (2'(position / n) >> 1), 4'(n - position % n)} : 6'd0;
      win_hi    <= wide ? ($urandom(seed) % 20000) == 0 : pushes % 4 == 3 && pushed_up;
      win_lo    <= wide ? ($urandom(seed) % 20000) == 0 : pushes % 4 == 3 && !pushed_up;
      rc_done   <= rc_wait > 40;
      reg_we    <= cycle % 16000 == 4010;
    end else begin
      div_state <= 6'($urandom(seed));
      win_hi    <= ($urandom(seed) % 16) == 0;
      win_lo    <= ($urandom(seed) % 16) == 0;
      rc_done   <= ($urandom(seed) % 40) == 0;
      reg_we    <= ($urandom(seed) % 50) == 0;
    end
    reg_addr  <= plausible ? 4'h0 : 4'($urandom(seed));
    reg_wdata <= plausible ? 8'h03 : 8'($urandom(seed));
  end

  always @(negedge clk) begin
    if (armed) begin
      checked = checked + 1;
      for (int i = 0; i < $bits(outputs); i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
          unknown = unknown + 1;
    end
  end

  initial begin
    // outputs are unknown until the first reset
    repeat (3) @(posedge clk);
    #3 rst_n = 1'b0;
    armed = 1'b1;
    repeat (4) @(posedge clk);
    #7 rst_n = 1'b1;

    repeat (CYCLES / 2) @(posedge clk);

    // a second reset in mid-run, asserted away from the clock edge
    #4 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #5 rst_n = 1'b1;

    repeat (CYCLES / 2) @(posedge clk);
    $display("cycles_checked = %0d", checked);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
