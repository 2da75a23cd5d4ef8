`timescale 1ns / 1ps

// cspll_ctrl around a behavioural ring, divider, filter, window and rc timer
module ctrl_tb;

  // model settings, changed by each case
  real    ref_period   = 20.0;
  real    ring_scale   = 1.0;
  real    rc_tau       = 815.0;
  real    narrow_half  = 0.1167;
  real    steer_scale  = 1.0;
  integer harmonic     = 0;

  localparam real V_MID       = 0.896;
  localparam real TAP_OFFSET  = 0.0467;
  localparam real WIDE_HALF   = 0.1711;
  localparam real BAND_RATIO  = 0.95;
  localparam real TOP_HZ      = 900.0e6;
  localparam real SLOPE       = 2.121;      // relative gain per volt of vctrl, 9/7 of it on the ring
  localparam real STEER_SLEW  = 26.7e-6;    // volts per ns, 4 uA into 150 pF
  localparam real STEER_STEP  = 0.0389;     // 4 uA through 9.71 kohm
  localparam real PRESET_TAU  = 120.0;
  localparam real PULL_TAU    = 300.0;
  localparam real LOCK_IN_HZ  = 1.5e6;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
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

  always begin
    #(ref_period / 2.0) clk = ~clk;
  end

  // ring and filter
  real v_c1 = 0.0;
  real v_ctrl = 0.0;
  real f_ring = 0.0;
  real ring_cycles = 0.0;

  function automatic real ring_hz(input integer b, input real v);
    real f;
    f = ring_scale * TOP_HZ * (BAND_RATIO ** b) * (1.0 + SLOPE * (v - V_MID));
    return f > 0.0 ? f : 0.0;
  endfunction

  function automatic real goal_hz();
    return (n + harmonic) * 1.0e9 / ref_period;
  endfunction

  function automatic real lock_voltage(input integer b);
    return V_MID + (goal_hz() / (ring_scale * TOP_HZ * (BAND_RATIO ** b)) - 1.0) / SLOPE;
  endfunction

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  always begin
    #1;
    if (preset != 2'b00) begin
      real tap;
      tap = preset == 2'b01 ? V_MID : preset == 2'b10 ? V_MID - TAP_OFFSET : V_MID + TAP_OFFSET;
      v_c1 = v_c1 + (tap - v_c1) * (1.0 - $exp(-1.0 / PRESET_TAU));
    end else if (!track) begin
      v_c1 = v_c1 + steer_scale * STEER_SLEW * ((steer_up ? 1.0 : 0.0) - (steer_dn ? 1.0 : 0.0));
    end else if (magnitude(f_ring - goal_hz()) < LOCK_IN_HZ) begin
      v_c1 = v_c1 + (lock_voltage(band) - v_c1) / PULL_TAU;
    end
    v_ctrl = v_c1;
    if (preset == 2'b00 && !track)
      v_ctrl = v_c1 + STEER_STEP * ((steer_up ? 1.0 : 0.0) - (steer_dn ? 1.0 : 0.0));
    f_ring = ring_hz(band, v_ctrl);
    ring_cycles = ring_cycles + f_ring * 1.0e-9;
    win_hi = v_ctrl > V_MID + (wide ? WIDE_HALF : narrow_half);
    win_lo = v_ctrl < V_MID - (wide ? WIDE_HALF : narrow_half);
  end

  // divider capture: count n down to 1, gray wrap count, state cleared while off
  real    divider_base = 0.0;
  logic   divider_on = 1'b0;

  always @(posedge clk) begin
    integer cycles, position, wrap;
    logic [1:0] gray;
    logic [5:0] next_state;
    next_state = '0;
    if (!div_en) begin
      divider_on = 1'b0;
    end else if (!divider_on) begin
      divider_on = 1'b1;
      divider_base = ring_cycles;
    end else begin
      cycles = $rtoi(ring_cycles - divider_base);
      position = cycles % (4 * n);
      wrap = position / n;
      gray = 2'(wrap) ^ (2'(wrap) >> 1);
      next_state = {gray, 4'(n - position % n)};
    end
    #4 div_state = next_state;
  end

  // rc timer
  always @(posedge rc_start) begin
    #(rc_tau);
    if (rc_start) rc_done = 1'b1;
  end

  always @(negedge rc_start) rc_done = 1'b0;

  // hand-over watch and rule monitors
  real    handover_error = 0.0;
  integer handovers = 0;
  integer rule_breaks = 0;

  // pushes before the first band step of an acquisition
  integer unstepped_pushes = 0;

  always @(posedge steer_up or posedge steer_dn) begin
    if (dut.steps == 2'd0)
      unstepped_pushes = unstepped_pushes + 1;
  end

  always @(posedge track) begin
    handovers = handovers + 1;
    if (magnitude(f_ring - goal_hz()) > handover_error)
      handover_error = magnitude(f_ring - goal_hz());
  end

  always @(negedge clk) begin
    if (rst_n && (steer_up && steer_dn || (steer_up || steer_dn) && (track || preset != 2'b00)
                  || track && preset != 2'b00))
      rule_breaks = rule_breaks + 1;
  end

  // checks
  integer failures = 0;

  task automatic check(input bit condition, input string what);
    if (condition) begin
      $display("ok    %s", what);
    end else begin
      failures = failures + 1;
      $display("FAIL  %s", what);
    end
  endtask

  task automatic write_reg(input logic [3:0] addr, input logic [7:0] data);
    @(negedge clk);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk);
    reg_we    = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] addr, output logic [7:0] data);
    @(negedge clk);
    reg_addr = addr;
    #1 data = reg_rdata;
  endtask

  // lock time is taken from origin, the reset release or the last restart
  real origin = 0.0;

  task automatic start_case(input real period, input real scale, input real tau);
    ref_period  = period;
    ring_scale  = scale;
    rc_tau      = tau;
    narrow_half = 0.1167;
    steer_scale = 1.0;
    harmonic    = 0;
    rst_n = 1'b0;
    #(3 * period);
    v_c1 = 0.0;
    ring_cycles = 0.0;
    handover_error = 0.0;
    handovers = 0;
    rule_breaks = 0;
    unstepped_pushes = 0;
    @(negedge clk);
    rst_n = 1'b1;
    origin = $realtime;
    repeat (4) @(negedge clk);
  endtask

  task automatic wait_end(input real limit, output real took);
    while (!locked && !fail && $realtime - origin < limit) @(posedge clk);
    took = $realtime - origin;
  endtask

  task automatic wait_phase(input logic [3:0] phase, input real limit);
    logic [3:0] now;
    real start;
    start = $realtime;
    now = dut.phase;
    while (now != phase && $realtime - start < limit) begin
      @(posedge clk);
      now = dut.phase;
    end
  endtask

  function automatic integer ideal_rd(input integer b);
    real difference, code;
    difference = 128.0 * ref_period * 1.0e-9
               * (ring_hz(b, V_MID + TAP_OFFSET) - ring_hz(b, V_MID - TAP_OFFSET));
    code = 819.2 * n / difference - 20.0;
    if (code < 0.0) return 0;
    if (code > 31.0) return 31;
    return $rtoi(code + 0.5);
  endfunction

  function automatic integer ceiling(input real x);
    integer i;
    i = $rtoi(x);
    return (i < x) ? i + 1 : i;
  endfunction

  function automatic integer expected_cs(input integer count);
    if (count <= 28) return 7;
    if (count <= 31) return 6;
    if (count <= 34) return 5;
    if (count <= 38) return 4;
    if (count <= 43) return 3;
    if (count <= 49) return 2;
    if (count <= 58) return 1;
    return 0;
  endfunction

  // ring scaled at the start of the trim so that the searched band locks at
  // V_MID + offset
  task automatic scale_after_search(input real offset, output integer trim_band);
    wait_phase(4'd3, 40000.0);
    trim_band = band;
    ring_scale = goal_hz() / (TOP_HZ * (BAND_RATIO ** band) * (1.0 + SLOPE * offset));
  endtask

  // a locked loop sits within a count of n times the reference
  task automatic check_lock(input string name, input real took, input integer trim_band);
    logic [7:0] value;
    check(locked && !fail, $sformatf("%s: locked (fail code %0d)", name, dut.fail_code));
    if (took >= 0.0)
      check(took < 30000.0, $sformatf("%s: lock time %.2f us under 30 us", name, took / 1000.0));
    else
      $display("      %s: lock time %.2f us", name, -took / 1000.0);
    check(handovers > 0 && handover_error < 0.8e6,
          $sformatf("%s: hand-over error %.3f MHz under 0.8 MHz", name, handover_error / 1.0e6));
    check(!div_en && wide && track, $sformatf("%s: divider off, wide window, tracking", name));
    check(rule_breaks == 0, $sformatf("%s: steering, preset and track exclusive (%0d breaks)",
                                      name, rule_breaks));
    check(magnitude(f_ring - goal_hz()) < 0.1e6,
          $sformatf("%s: ring at %.3f MHz", name, f_ring / 1.0e6));
    if (trim_band >= 0)
      check(rd >= ideal_rd(trim_band) - 1 && rd <= ideal_rd(trim_band) + 1,
            $sformatf("%s: rd %0d against ideal %0d", name, rd, ideal_rd(trim_band)));
    read_reg(4'h3, value);
    check(value[1:0] == 2'b01 && value[7:4] == 4'd6, $sformatf("%s: status 0x%02h", name, value));
  endtask

  initial begin
    real took;
    logic [7:0] value;
    integer trim_band, trim_rd, expected;

    // nominal cold start, n = 12
    start_case(20.0, 1.0, 815.0);
    wait_phase(4'd4, 40000.0);
    trim_band = band;
    wait_end(40000.0, took);
    check(dut.rc_count == 41 && cs == 3, $sformatf("nominal: rc count %0d, cs %0d", dut.rc_count, cs));
    check_lock("nominal", took, dut.steps == 0 ? trim_band : -1);
    read_reg(4'h9, value);
    expected = $rtoi(128.0 * 20.0e-9 * (ring_hz(trim_band, V_MID + TAP_OFFSET)
                                        - ring_hz(trim_band, V_MID - TAP_OFFSET)));
    check(value + 256 * dut.trim_difference[13:8] >= expected - 2
          && value + 256 * dut.trim_difference[13:8] <= expected + 2,
          $sformatf("nominal: trim difference %0d against %0d", dut.trim_difference, expected));

    // each legal ratio
    for (int ratio = 10; ratio <= 14; ratio++) begin
      start_case(20.0, 1.0, 815.0);
      write_reg(4'h1, 8'(ratio));
      origin = $realtime;
      wait_phase(4'd4, 40000.0);
      trim_band = band;
      wait_end(40000.0, took);
      check(n == ratio, $sformatf("n = %0d taken", ratio));
      check_lock($sformatf("n = %0d", ratio), took, dut.steps == 0 ? trim_band : -1);
    end

    // steering current and C1 off their nominal values
    for (int i = 0; i < 4; i++) begin
      start_case(20.0, 1.0, 815.0);
      steer_scale = i == 0 ? 0.4 : i == 1 ? 0.7 : i == 2 ? 1.4 : 2.5;
      write_reg(4'h1, 8'(10 + 2 * (i % 3)));
      origin = $realtime;
      wait_end(40000.0, took);
      check_lock($sformatf("n = %0d, steering gain x%.1f", n, steer_scale), took, -1);
    end

    // rc count against ceil(tau / period) and the cs rule
    for (int i = 0; i < 6; i++) begin
      real tau;
      tau = i == 0 ? 477.3 : i == 1 ? 603.9 : i == 2 ? 700.5 : i == 3 ? 866.0 : i == 4 ? 1000.1 : 1311.5;
      start_case(20.0, 1.0, tau);
      wait_phase(4'd2, 5000.0);
      expected = ceiling(tau / 20.0);
      check(dut.rc_count == expected && cs == expected_cs(expected) && !fail,
            $sformatf("rc tau %.1f ns: count %0d (expected %0d), cs %0d", tau, dut.rc_count, expected, cs));
    end

    // rc count out of range
    start_case(20.0, 1.0, 1400.0);
    wait_end(10000.0, took);
    check(fail && !locked && dut.fail_code == 2, $sformatf("rc tau 1400 ns: fail code %0d", dut.fail_code));
    start_case(20.0, 1.0, 300.0);
    wait_end(10000.0, took);
    check(fail && !locked && dut.fail_code == 1, $sformatf("rc tau 300 ns: fail code %0d", dut.fail_code));

    // 10 MHz reference
    start_case(100.0, 1.0, 815.0);
    wait_end(50000.0, took);
    check(fail && !locked && dut.fail_code == 1 && dut.rc_count == 9,
          $sformatf("10 MHz reference: fail code %0d, rc count %0d", dut.fail_code, dut.rc_count));
    check(!div_en && !track && preset == 2'b00 && !rc_start, "10 MHz reference: outputs idle after failure");

    // reference outside every band
    start_case(20.0, 0.5, 815.0);
    wait_end(80000.0, took);
    check(fail && !locked && dut.fail_code == 3 && band == 0,
          $sformatf("ring too slow: fail code %0d at band %0d", dut.fail_code, band));
    start_case(20.0, 3.0, 815.0);
    wait_end(80000.0, took);
    check(fail && !locked && dut.fail_code == 4 && band == 15,
          $sformatf("ring too fast: fail code %0d at band %0d", dut.fail_code, band));

    // a window narrower than the band spacing: one step from cold start
    start_case(20.0, 1.0, 815.0);
    narrow_half = 0.0156;
    wait_phase(4'd4, 40000.0);
    trim_band = band;
    trim_rd = rd;
    wait_end(40000.0, took);
    check_lock("one band step", took, -1);
    expected = $rtoi((trim_rd + 20) / BAND_RATIO - 20.0 + 0.5);
    check(dut.steps == 1 && band == trim_band + 1,
          $sformatf("one band step: %0d steps from band %0d to %0d", dut.steps, trim_band, band));
    check(rd >= expected - 1 && rd <= expected + 1,
          $sformatf("one band step: rd %0d rescaled from %0d, expected %0d", rd, trim_rd, expected));

    // drift after the trim with a narrow window: two band steps and rd rescaled
    start_case(20.0, 1.0, 815.0);
    narrow_half = 0.0233;
    wait_phase(4'd4, 40000.0);
    trim_band = band;
    trim_rd = rd;
    ring_scale = 0.86;
    wait_end(60000.0, took);
    check_lock("band steps", -took, -1);
    expected = $rtoi((trim_rd + 20) * BAND_RATIO * BAND_RATIO - 20.0 + 0.5);
    check(dut.steps == 2 && band == trim_band - 2,
          $sformatf("band steps: %0d steps from band %0d to %0d", dut.steps, trim_band, band));
    check(rd >= expected - 1 && rd <= expected + 1,
          $sformatf("band steps: rd %0d rescaled from %0d, expected %0d", rd, trim_rd, expected));

    // a third step is refused
    start_case(20.0, 1.0, 815.0);
    narrow_half = 0.0233;
    wait_phase(4'd4, 40000.0);
    ring_scale = 0.80;
    wait_end(80000.0, took);
    check(fail && dut.fail_code == 7, $sformatf("three steps: fail code %0d", dut.fail_code));

    // lock voltage predicted by the trim beyond a narrow edge: the band steps
    // before any push
    for (int side = 0; side < 2; side++) begin
      string name;
      name = side == 0 ? "beyond the low edge" : "beyond the high edge";
      start_case(20.0, 1.0, 815.0);
      scale_after_search(side == 0 ? -0.1283 : 0.1283, trim_band);
      wait_phase(4'd4, 40000.0);
      trim_rd = rd;
      wait_end(40000.0, took);
      check_lock(name, took, -1);
      check(dut.steps == 1 && band == (side == 0 ? trim_band + 1 : trim_band - 1) && unstepped_pushes == 0,
            $sformatf("%s: %0d steps from band %0d to %0d, %0d pushes before", name, dut.steps,
                      trim_band, band, unstepped_pushes));
      expected = $rtoi((trim_rd + 20) * (side == 0 ? 1.0 / BAND_RATIO : BAND_RATIO) - 20.0 + 0.5);
      check(rd >= expected - 1 && rd <= expected + 1,
            $sformatf("%s: rd %0d rescaled from %0d, expected %0d", name, rd, trim_rd, expected));
    end

    // predicted inside the edges: no step
    start_case(20.0, 1.0, 815.0);
    scale_after_search(-0.0856, trim_band);
    wait_end(40000.0, took);
    check_lock("inside the low edge", took, trim_band);
    check(dut.steps == 0 && band == trim_band,
          $sformatf("inside the low edge: %0d steps from band %0d to %0d", dut.steps, trim_band, band));

    // illegal ratios are refused
    start_case(20.0, 1.0, 815.0);
    wait_end(40000.0, took);
    write_reg(4'h1, 8'd9);
    write_reg(4'h1, 8'd15);
    write_reg(4'h1, 8'h1c);
    read_reg(4'h3, value);
    check(n == 12 && value[3] && locked, $sformatf("illegal n refused, flagged, lock kept (status 0x%02h)", value));
    write_reg(4'h3, 8'h08);
    read_reg(4'h3, value);
    check(!value[3], "illegal n flag cleared");
    write_reg(4'h1, 8'd13);
    origin = $realtime;
    repeat (2) @(posedge clk);
    check(!locked && n == 13, "legal n restarts acquisition");
    wait_end(40000.0, took);
    check_lock("n = 13 after write", took, -1);

    // loss of lock: vctrl pushed out of the wide window
    start_case(20.0, 1.0, 815.0);
    wait_end(40000.0, took);
    #2000;
    v_c1 = v_c1 + 0.3;
    repeat (4) @(posedge clk);
    #1;
    check(!locked, "window exit drops lock within four cycles");
    repeat (2) @(posedge clk);
    read_reg(4'h3, value);
    check(value[2] && !value[0], $sformatf("loss of lock flagged (status 0x%02h)", value));
    origin = $realtime;
    wait_end(40000.0, took);
    check_lock("relock after window exit", took, -1);
    read_reg(4'h3, value);
    check(value[2], "loss-of-lock flag kept after relock");
    write_reg(4'h3, 8'h04);
    read_reg(4'h3, value);
    check(!value[2], "loss-of-lock flag cleared");

    // wrong harmonic inside the window, found by the periodic count
    start_case(20.0, 1.0, 815.0);
    wait_end(40000.0, took);
    harmonic = 1;
    v_c1 = lock_voltage(band);
    took = $realtime;
    while (locked && $realtime - took < 100000.0) @(posedge clk);
    check(!locked && $realtime - took < 4300 * 20.0,
          $sformatf("wrong harmonic found after %.1f us", ($realtime - took) / 1000.0));
    harmonic = 0;
    origin = $realtime;
    wait_end(40000.0, took);
    check_lock("relock after wrong harmonic", took, -1);

    // frequency step beyond the pull-in range, found by the periodic count
    #1000;
    ring_scale = 1.01;
    took = $realtime;
    while (locked && $realtime - took < 100000.0) @(posedge clk);
    check(!locked && $realtime - took < 4300 * 20.0,
          $sformatf("frequency step found after %.1f us", ($realtime - took) / 1000.0));

    // periodic count disabled
    start_case(20.0, 1.0, 815.0);
    write_reg(4'h0, 8'h00);
    wait_end(40000.0, took);
    harmonic = 1;
    repeat (3 * 4096) @(posedge clk);
    check(locked && !div_en, "periodic count off: no check, divider stays off");
    read_reg(4'h0, value);
    check(value == 8'h00, $sformatf("control reads 0x%02h", value));

    // restart in the middle of steering, and reset in the middle of a count
    start_case(20.0, 1.0, 815.0);
    wait_phase(4'd4, 40000.0);
    write_reg(4'h0, 8'h03);
    origin = $realtime;
    repeat (2) @(posedge clk);
    #1;
    check(dut.phase == 4'd0 && !div_en && !steer_up && !steer_dn, "restart returns to start-up");
    wait_end(40000.0, took);
    check_lock("after restart", took, -1);
    #3000;
    rst_n = 1'b0;
    #1;
    check(!locked && !track && !div_en && band == 8 && rd == 12 && cs == 3 && n == 12 && tp == 4,
          "asynchronous reset clears at once");
    @(negedge clk);
    rst_n = 1'b1;
    origin = $realtime;
    wait_end(40000.0, took);
    check_lock("after a reset", took, -1);

    // register defaults and tp
    start_case(20.0, 1.0, 815.0);
    read_reg(4'h0, value);
    check(value == 8'h02, $sformatf("control reset 0x%02h", value));
    read_reg(4'h1, value);
    check(value == 8'd12, $sformatf("n reset %0d", value));
    read_reg(4'h2, value);
    check(value == 8'd4, $sformatf("tp reset %0d", value));
    write_reg(4'h2, 8'hfe);
    check(tp == 3'd6, "tp written");
    read_reg(4'hc, value);
    check(value == 8'd0, "unused address reads zero");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
