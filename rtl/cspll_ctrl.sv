module cspll_ctrl #(
  parameter int START_WAIT     = 32,
  parameter int PRESET_SETTLE  = 25,
  parameter int DIV_SETTLE     = 6,
  parameter int BAND_SETTLE    = 6,
  parameter int STEER_SETTLE   = 4,
  parameter int STEER_GAIN     = 36,
  parameter int STEER_MAX      = 255,
  parameter int FINE_ENTRY     = 1,
  parameter int FINE_EXIT      = 16,
  parameter int ADAPT_MIN      = 4,
  parameter int NARROW_LOW     = 17,
  parameter int NARROW_HIGH    = 12,
  parameter int PULLIN_WAIT    = 100,
  parameter int WIDE_SETTLE    = 8,
  parameter int CONFIRM_PERIOD = 4096
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  input  logic [5:0] div_state,
  input  logic       win_hi, win_lo, rc_done,
  output logic [3:0] band,
  output logic [4:0] rd,
  output logic [2:0] cs,
  output logic [2:0] tp,
  output logic [3:0] n,
  output logic       div_en, track, steer_up, steer_dn,
  output logic [1:0] preset,
  output logic       rc_start, wide,
  output logic       locked, fail
);

  logic        reset_n;
  logic        win_hi_sync, win_lo_sync, rc_done_sync;
  logic        confirm_en;
  logic        restart;
  logic        lost_event;
  logic [3:0]  phase;
  logic [3:0]  fail_code;
  logic [7:0]  rc_count;
  logic [13:0] trim_difference;
  logic [4:0]  iterations;
  logic [1:0]  steps;

  cspll_reset_sync reset_sync (
    .clk     (clk),
    .rst_n   (rst_n),
    .reset_n (reset_n)
  );

  cspll_sync #(.WIDTH(3)) flag_sync (
    .clk   (clk),
    .rst_n (reset_n),
    .in    ({win_hi, win_lo, rc_done}),
    .out   ({win_hi_sync, win_lo_sync, rc_done_sync})
  );

  cspll_regs regs (
    .clk             (clk),
    .rst_n           (reset_n),
    .addr            (reg_addr),
    .wdata           (reg_wdata),
    .we              (reg_we),
    .rdata           (reg_rdata),
    .n               (n),
    .tp              (tp),
    .confirm_en      (confirm_en),
    .restart         (restart),
    .locked          (locked),
    .fail            (fail),
    .lost_event      (lost_event),
    .phase           (phase),
    .fail_code       (fail_code),
    .band            (band),
    .rd              (rd),
    .cs              (cs),
    .rc_count        (rc_count),
    .trim_difference (trim_difference),
    .iterations      (iterations),
    .steps           (steps)
  );

  cspll_seq #(
    .START_WAIT     (START_WAIT),
    .PRESET_SETTLE  (PRESET_SETTLE),
    .DIV_SETTLE     (DIV_SETTLE),
    .BAND_SETTLE    (BAND_SETTLE),
    .STEER_SETTLE   (STEER_SETTLE),
    .STEER_GAIN     (STEER_GAIN),
    .STEER_MAX      (STEER_MAX),
    .FINE_ENTRY     (FINE_ENTRY),
    .FINE_EXIT      (FINE_EXIT),
    .ADAPT_MIN      (ADAPT_MIN),
    .NARROW_LOW     (NARROW_LOW),
    .NARROW_HIGH    (NARROW_HIGH),
    .PULLIN_WAIT    (PULLIN_WAIT),
    .WIDE_SETTLE    (WIDE_SETTLE),
    .CONFIRM_PERIOD (CONFIRM_PERIOD)
  ) seq (
    .clk             (clk),
    .rst_n           (reset_n),
    .n               (n),
    .confirm_en      (confirm_en),
    .restart         (restart),
    .div_state       (div_state),
    .win_hi          (win_hi_sync),
    .win_lo          (win_lo_sync),
    .rc_done         (rc_done_sync),
    .band            (band),
    .rd              (rd),
    .cs              (cs),
    .div_en          (div_en),
    .track           (track),
    .steer_up        (steer_up),
    .steer_dn        (steer_dn),
    .preset          (preset),
    .rc_start        (rc_start),
    .wide            (wide),
    .locked          (locked),
    .fail            (fail),
    .lost_event      (lost_event),
    .phase           (phase),
    .fail_code       (fail_code),
    .rc_count        (rc_count),
    .trim_difference (trim_difference),
    .iterations      (iterations),
    .steps           (steps)
  );

endmodule
