`timescale 1ns / 1ps

// cspll_ratio and cspll_quotient against integer round-half-up references of
// the trim, the band-step rescale and the push gain
module ratio_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [12:0] d = '0;
  logic [19:0] base = '0;
  logic [5:0]  scale = '0;
  logic        busy;
  logic [4:0]  rd;

  cspll_ratio dut (.*);

  logic        quotient_start = 1'b0;
  logic [7:0]  factor = '0;
  logic [12:0] multiplicand = '0;
  logic [12:0] divisor = '0;
  logic        quotient_busy;
  logic [7:0]  quotient;

  cspll_quotient gain (
    .clk          (clk),
    .rst_n        (rst_n),
    .start        (quotient_start),
    .factor       (factor),
    .multiplicand (multiplicand),
    .divisor      (divisor),
    .busy         (quotient_busy),
    .q            (quotient)
  );

  always #10 clk = ~clk;

  integer failures = 0;
  integer cases = 0;

  function automatic integer clamp_code(input longint k);
    if (k < 20) return 0;
    if (k > 51) return 31;
    return int'(k - 20);
  endfunction

  task automatic run(input logic [12:0] d_in, input logic [19:0] base_in, input logic [5:0] scale_in,
                     input integer expected, input string what);
    @(negedge clk);
    d = d_in;
    base = base_in;
    scale = scale_in;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    while (busy) @(negedge clk);
    cases = cases + 1;
    if (rd !== 5'(expected)) begin
      failures = failures + 1;
      if (failures <= 20)
        $display("FAIL  %s: rd %0d, expected %0d", what, rd, expected);
    end
  endtask

  task automatic divide(input longint factor_in, input longint multiplicand_in, input longint divisor_in,
                        input string what);
    longint expected, product;
    product = factor_in * multiplicand_in;
    expected = divisor_in == 0 ? 255 : (2 * product + divisor_in) / (2 * divisor_in);
    if (expected > 255) expected = 255;
    @(negedge clk);
    factor = 8'(factor_in);
    multiplicand = 13'(multiplicand_in);
    divisor = 13'(divisor_in);
    quotient_start = 1'b1;
    @(negedge clk);
    quotient_start = 1'b0;
    while (quotient_busy) @(negedge clk);
    cases = cases + 1;
    if (quotient !== 8'(expected)) begin
      failures = failures + 1;
      if (failures <= 20)
        $display("FAIL  %s: quotient %0d, expected %0d", what, quotient, expected);
    end
  endtask

  initial begin
    longint numerator, denominator;
    integer difference;

    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // trim: rd = clamp(round(819.2 n / dC - 20), 0, 31)
    for (int ratio = 10; ratio <= 14; ratio++) begin
      for (difference = 1; difference <= 1500; difference++) begin
        numerator = 64'd8192 * ratio;
        denominator = 10 * difference;
        run(13'(5 * (difference > 1023 ? 1023 : difference)), 20'(ratio) << 13, 6'd1,
            clamp_code((2 * numerator + denominator) / (2 * denominator)),
            $sformatf("trim n %0d dC %0d", ratio, difference));
      end
    end

    // rescale: (rd + 20) Cb / Ca, Cb from a 32-cycle count
    for (int code = 0; code < 32; code += 3) begin
      for (int count_before = 280; count_before <= 460; count_before += 9) begin
        for (int count_after = 280; count_after <= 460; count_after += 11) begin
          numerator = 64'(code + 20) * count_before;
          run(13'(count_after), 20'(2 * count_before), 6'(code + 20),
              clamp_code((2 * numerator + count_after) / (2 * count_after)),
              $sformatf("rescale rd %0d Cb %0d Ca %0d", code, count_before, count_after));
        end
      end
    end

    // rescale with Cb from a 128-cycle count and Ca scaled by 4
    for (int code = 0; code < 32; code += 5) begin
      for (int count_before = 1200; count_before <= 1800; count_before += 37) begin
        for (int count_after = 280; count_after <= 460; count_after += 13) begin
          numerator = 64'(code + 20) * count_before;
          run(13'(4 * count_after), 20'(2 * count_before), 6'(code + 20),
              clamp_code((2 * numerator + 4 * count_after) / (8 * count_after)),
              $sformatf("rescale long rd %0d Cb %0d Ca %0d", code, count_before, count_after));
        end
      end
    end

    // extremes of the widths
    run(13'd8191, 20'd14080, 6'd51, 24, "largest divisor and limit");
    run(13'd8191, 20'd2000, 6'd20, 0, "below the range");
    run(13'd1, 20'd14080, 6'd51, 31, "above the range");

    // push gain after the trim: gain 1536 / (5 dC)
    for (int value = 1; value <= 63; value += 2)
      for (difference = 1; difference <= 1023; difference += 3)
        divide(value, 1536, 5 * difference, $sformatf("gain %0d dC %0d", value, difference));

    // push gain at a band step: gain Cb / Ca, Ca scaled by 4 after a 128-cycle Cb
    for (int value = 11; value <= 188; value += 7) begin
      for (int count_before = 280; count_before <= 460; count_before += 23) begin
        for (int count_after = 280; count_after <= 460; count_after += 17) begin
          divide(value, count_before, count_after,
                 $sformatf("gain %0d Cb %0d Ca %0d", value, count_before, count_after));
          divide(value, 4 * count_before + 3, 4 * count_after,
                 $sformatf("gain %0d long Cb %0d Ca %0d", value, 4 * count_before + 3, count_after));
        end
      end
    end

    // limits and rounding at the top of the range
    divide(0, 300, 300, "zero factor");
    divide(255, 8191, 1, "largest product");
    divide(255, 8191, 8191, "largest product and divisor");
    divide(255, 8191, 8160, "255.9 saturates");
    divide(100, 1000, 0, "divisor zero");
    divide(1, 511, 2, "255.5 saturates");
    divide(1, 509, 2, "254.5 rounds up");
    divide(1, 507, 2, "253.5 rounds up");
    divide(149, 1, 100, "1.49 rounds down");
    divide(150, 1, 100, "1.5 rounds up");
    divide(1, 1, 3, "one third rounds to zero");

    $display("ratio_cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
