module cspll_seq #(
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
  input  logic        clk,
  input  logic        rst_n,

  input  logic [3:0]  n,
  input  logic        confirm_en,
  input  logic        restart,
  input  logic [5:0]  div_state,
  input  logic        win_hi,
  input  logic        win_lo,
  input  logic        rc_done,

  output logic [3:0]  band,
  output logic [4:0]  rd,
  output logic [2:0]  cs,
  output logic        div_en,
  output logic        track,
  output logic        steer_up,
  output logic        steer_dn,
  output logic [1:0]  preset,
  output logic        rc_start,
  output logic        wide,
  output logic        locked,
  output logic        fail,

  output logic        lost_event,
  output logic [3:0]  phase,
  output logic [3:0]  fail_code,
  output logic [7:0]  rc_count,
  output logic [13:0] trim_difference,
  output logic [4:0]  iterations,
  output logic [1:0]  steps
);

  // rules of the acquisition, fixed by the loop design
  localparam int RC_MIN        = 24;
  localparam int RC_MAX        = 66;
  localparam int HANDOVER_TOL  = 1;
  localparam int LOCK_TOL      = 1;
  localparam int ITERATIONS    = 16;
  localparam int MAX_STEPS     = 2;

  localparam int TRIM_SETTLE   = PRESET_SETTLE > BAND_SETTLE ? PRESET_SETTLE : BAND_SETTLE;
  localparam int SEARCH_SETTLE = TRIM_SETTLE > DIV_SETTLE ? TRIM_SETTLE : DIV_SETTLE;
  localparam int GAIN_MIN      = STEER_GAIN / 4 > 1 ? STEER_GAIN / 4 : 1;
  localparam int GAIN_MAX      = STEER_GAIN * 4 < 255 ? STEER_GAIN * 4 : 255;
  // STEER_GAIN holds where dC is 307.2 (1000 MHz/V on vreg), or 1536 / 5
  localparam int NOMINAL_TRIM  = 1536;
  localparam int TAP_HALFWAY   = 4;

  localparam logic [1:0] PRESET_OFF = 2'b00;
  localparam logic [1:0] PRESET_MID = 2'b01;
  localparam logic [1:0] PRESET_LOW = 2'b10;
  localparam logic [1:0] PRESET_HIGH = 2'b11;

  localparam logic [3:0] FAIL_NONE          = 4'd0;
  localparam logic [3:0] FAIL_RC_SHORT      = 4'd1;
  localparam logic [3:0] FAIL_RC_LONG       = 4'd2;
  localparam logic [3:0] FAIL_BAND_FAST     = 4'd3;
  localparam logic [3:0] FAIL_BAND_SLOW     = 4'd4;
  localparam logic [3:0] FAIL_NOT_CONVERGED = 4'd5;
  localparam logic [3:0] FAIL_TRIM          = 4'd6;
  localparam logic [3:0] FAIL_STEP_LIMIT    = 4'd7;

  typedef enum logic [4:0] {
    START,
    RC_RUN,
    SEARCH_WAIT,
    SEARCH_COUNT,
    TRIM_LOW_WAIT,
    TRIM_LOW_COUNT,
    TRIM_HIGH_WAIT,
    TRIM_HIGH_COUNT,
    TRIM_CALC,
    STEER_WAIT,
    STEER_COUNT,
    STEER_EVAL,
    PUSH,
    STEP_WAIT,
    STEP_AFTER,
    STEP_CALC,
    PULLIN,
    CONFIRM,
    LOCKED,
    CHECK_WAIT,
    CHECK_COUNT,
    FAILED
  } state_t;

  typedef enum logic [1:0] {
    LEN_16,
    LEN_32,
    LEN_128
  } length_t;

  state_t      state;
  logic [15:0] timer;
  logic [3:0]  search_bit;
  logic [12:0] low_count;
  logic [12:0] before_count;
  logic [12:0] measure;
  length_t     length;
  logic        next_fine;
  logic        before_long;
  logic [7:0]  gain;
  logic        pushed;
  length_t     pushed_length;
  logic        pushed_negative;
  logic [7:0]  pushed_size;
  logic [7:0]  blank;
  logic        early_faster;
  logic        early_slower;

  logic        count_start;
  logic [7:0]  count_periods;
  logic        count_done;
  logic [12:0] count_value;

  logic        ratio_start;
  logic [12:0] ratio_d;
  logic [19:0] ratio_base;
  logic [5:0]  ratio_scale;
  logic        ratio_busy;
  logic [4:0]  ratio_rd;

  logic [7:0]  quotient_factor;
  logic [12:0] quotient_multiplicand;
  logic        quotient_busy;
  logic [7:0]  quotient;

  cspll_ring_count ring_count (
    .clk       (clk),
    .rst_n     (rst_n),
    .div_state (div_state),
    .n         (n),
    .start     (count_start),
    .periods   (count_periods),
    .done      (count_done),
    .count     (count_value)
  );

  cspll_ratio ratio (
    .clk   (clk),
    .rst_n (rst_n),
    .start (ratio_start),
    .d     (ratio_d),
    .base  (ratio_base),
    .scale (ratio_scale),
    .busy  (ratio_busy),
    .rd    (ratio_rd)
  );

  cspll_quotient gain_quotient (
    .clk          (clk),
    .rst_n        (rst_n),
    .start        (ratio_start),
    .factor       (quotient_factor),
    .multiplicand (quotient_multiplicand),
    .divisor      (ratio_d),
    .busy         (quotient_busy),
    .q            (quotient)
  );

  // count error against the target n times the periods counted
  logic [10:0] target;
  logic [13:0] error;
  logic        error_negative;
  logic        error_positive;
  logic [12:0] error_size;
  logic        adapt;
  logic [7:0]  gain_next;
  logic [7:0]  push_error;
  logic [15:0] push_product;
  logic [15:0] push_scaled;
  logic [15:0] push_length;
  logic        toward_edge;
  logic [3:0]  band_kept;
  logic        outside;
  logic [7:0]  rc_measured;
  logic [13:0] trim_new;
  logic [2:0]  cs_new;
  logic [9:0]  trim_clamped;
  logic [13:0] lock_offset;
  logic        lock_within;
  logic [13:0] trim_sum;
  logic [13:0] trim_target;
  logic        trim_fast;
  logic [16:0] trim_excess;
  logic [19:0] edge_excess;
  logic        beyond;
  logic        near;
  logic [1:0]  start_tap;
  logic [12:0] start_count;
  logic [7:0]  gain_measured;
  logic        step_faster;
  logic        step_slower;

  always_comb begin
    case (length)
      LEN_16:  target = {3'd0, n, 4'd0};
      LEN_32:  target = {2'd0, n, 5'd0};
      default: target = {n, 7'd0};
    endcase
    error          = {1'b0, measure} - {3'd0, target};
    error_negative = error[13];
    error_positive = !error[13] && error != '0;
    error_size     = error_negative ? 13'(-error) : error[12:0];
    band_kept      = count_value < {2'd0, target} ? band & ~search_bit : band;
    outside        = win_hi || win_lo;
    toward_edge    = (win_hi && !error_positive) || (win_lo && !error_negative);
    step_faster    = toward_edge ? win_hi : early_faster;
    step_slower    = toward_edge ? win_lo : early_slower;
  end

  // gain follows the last push: halved after an overshoot, raised by half
  // after a push that fell well short; small errors are too coarse to judge
  always_comb begin
    adapt = pushed && pushed_length == length && pushed_size >= 8'(ADAPT_MIN)
            && {error_size, 1'b0} > {6'd0, pushed_size};
    gain_next = gain;
    if (adapt && error_negative != pushed_negative && error != '0) begin
      if ((gain >> 1) >= 8'(GAIN_MIN))
        gain_next = gain >> 1;
      else
        gain_next = 8'(GAIN_MIN);
    end else if (adapt && error_negative == pushed_negative) begin
      if (9'(gain) + 9'(gain >> 1) <= 9'(GAIN_MAX))
        gain_next = gain + (gain >> 1);
      else
        gain_next = 8'(GAIN_MAX);
    end
  end

  // push length in reference cycles; gain is in sixteenths of a cycle per
  // count of a 32-cycle error, and an error beyond 255 counts pushes as 255
  always_comb begin
    push_error   = error_size > 13'd255 ? 8'd255 : error_size[7:0];
    push_product = 16'(push_error) * 16'(gain_next);
    if (length == LEN_128)
      push_scaled = (push_product + 16'd32) >> 6;
    else
      push_scaled = (push_product + 16'd8) >> 4;
    if (push_scaled == '0)
      push_length = 16'd1;
    else if (push_scaled > 16'(STEER_MAX))
      push_length = 16'(STEER_MAX);
    else
      push_length = push_scaled;
  end

  // rc count, corrected for the two-flop synchroniser, and the cs rule
  always_comb begin
    rc_measured = timer == '0 ? 8'd0 : timer[7:0] - 8'd1;
    if (rc_measured <= 8'd28)      cs_new = 3'd7;
    else if (rc_measured <= 8'd31) cs_new = 3'd6;
    else if (rc_measured <= 8'd34) cs_new = 3'd5;
    else if (rc_measured <= 8'd38) cs_new = 3'd4;
    else if (rc_measured <= 8'd43) cs_new = 3'd3;
    else if (rc_measured <= 8'd49) cs_new = 3'd2;
    else if (rc_measured <= 8'd58) cs_new = 3'd1;
    else                           cs_new = 3'd0;
    trim_new = {1'b0, count_value} - {1'b0, low_count};
  end

  // rd from the trim, 819.2 n / dC as 8192 n / (2 * 5 dC), or rescaled after
  // a band step as (rd + 20) Cb / Ca with Cb from a 32 or a 128-cycle count;
  // every dC above 1023 gives rd 0, and no 32-cycle count exceeds 2047
  always_comb begin
    trim_clamped = trim_difference[12:10] != '0 ? 10'd1023 : trim_difference[9:0];
    if (state == STEP_CALC) begin
      ratio_d     = before_long ? {measure[10:0], 2'b00} : measure;
      ratio_base  = {6'd0, before_count, 1'b0};
      ratio_scale = {1'b0, rd} + 6'd20;
    end else begin
      ratio_d     = 13'(trim_clamped) * 13'd5;
      ratio_base  = {3'd0, n, 13'd0};
      ratio_scale = 6'd1;
    end
  end

  // lock voltage from the line through the two trim counts, in sixteenths
  // of the tap span from mid-window; steering starts from the nearest tap,
  // and a target beyond a narrow window edge steps the band before any push
  always_comb begin
    trim_sum    = {1'b0, low_count} + {1'b0, count_value};
    trim_target = {2'd0, n, 8'd0};
    trim_fast   = trim_sum > trim_target;
    trim_excess = trim_fast ? {trim_sum - trim_target, 3'd0} : {trim_target - trim_sum, 3'd0};
    edge_excess = 20'(trim_new) * 20'(trim_fast ? NARROW_LOW : NARROW_HIGH);
    near        = 20'(trim_excess) > 20'(trim_new) * 20'(TAP_HALFWAY);
    beyond      = 20'(trim_excess) > edge_excess;
    if (near && trim_fast) begin
      start_tap   = PRESET_LOW;
      start_count = low_count >> 2;
    end else if (near) begin
      start_tap   = PRESET_HIGH;
      start_count = count_value >> 2;
    end else begin
      start_tap   = PRESET_MID;
      start_count = 13'(trim_sum >> 3);
    end
  end

  // push gain for the measured ring gain: STEER_GAIN * 307.2 / dC after the
  // trim, and scaled by Cb / Ca at a band step
  always_comb begin
    if (state == STEP_CALC) begin
      quotient_factor       = gain;
      quotient_multiplicand = before_count;
    end else begin
      quotient_factor       = 8'(STEER_GAIN);
      quotient_multiplicand = 13'(NOMINAL_TRIM);
    end
    if (quotient < 8'(GAIN_MIN))
      gain_measured = 8'(GAIN_MIN);
    else if (quotient > 8'(GAIN_MAX))
      gain_measured = 8'(GAIN_MAX);
    else
      gain_measured = quotient;
  end

  // lock test on a 128-cycle count
  always_comb begin
    lock_offset = {1'b0, count_value} - {3'd0, n, 7'd0} + 14'(LOCK_TOL);
    lock_within = lock_offset <= 14'(2 * LOCK_TOL);
  end

  always_comb begin
    case (state)
      START:                                  phase = 4'd0;
      RC_RUN:                                 phase = 4'd1;
      SEARCH_WAIT, SEARCH_COUNT:              phase = 4'd2;
      TRIM_LOW_WAIT, TRIM_LOW_COUNT,
      TRIM_HIGH_WAIT, TRIM_HIGH_COUNT,
      TRIM_CALC:                              phase = 4'd3;
      PULLIN, CONFIRM:                        phase = 4'd5;
      LOCKED, CHECK_WAIT, CHECK_COUNT:        phase = 4'd6;
      FAILED:                                 phase = 4'd7;
      default:                                phase = 4'd4;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= START;
      timer           <= 16'(START_WAIT);
      search_bit      <= 4'b1000;
      low_count       <= '0;
      before_count    <= '0;
      measure         <= '0;
      length          <= LEN_16;
      next_fine       <= 1'b0;
      before_long     <= 1'b0;
      gain            <= 8'(STEER_GAIN);
      pushed          <= 1'b0;
      pushed_length   <= LEN_32;
      pushed_negative <= 1'b0;
      pushed_size     <= '0;
      blank           <= '0;
      early_faster    <= 1'b0;
      early_slower    <= 1'b0;
      count_start     <= 1'b0;
      count_periods   <= 8'd16;
      ratio_start     <= 1'b0;
      band            <= 4'd8;
      rd              <= 5'd12;
      cs              <= 3'd3;
      div_en          <= 1'b0;
      track           <= 1'b0;
      steer_up        <= 1'b0;
      steer_dn        <= 1'b0;
      preset          <= PRESET_OFF;
      rc_start        <= 1'b0;
      wide            <= 1'b0;
      locked          <= 1'b0;
      fail            <= 1'b0;
      lost_event      <= 1'b0;
      fail_code       <= FAIL_NONE;
      rc_count        <= '0;
      trim_difference <= '0;
      iterations      <= '0;
      steps           <= '0;
    end else begin
      count_start <= 1'b0;
      ratio_start <= 1'b0;
      lost_event  <= 1'b0;

      if (restart) begin
        state      <= START;
        timer      <= 16'(START_WAIT);
        div_en     <= 1'b0;
        track      <= 1'b0;
        steer_up   <= 1'b0;
        steer_dn   <= 1'b0;
        preset     <= PRESET_OFF;
        rc_start   <= 1'b0;
        wide       <= 1'b0;
        locked     <= 1'b0;
        fail       <= 1'b0;
        fail_code  <= FAIL_NONE;
        iterations <= '0;
        steps      <= '0;
      end else begin
        case (state)

          // bias and regulator start-up
          START: begin
            if (timer == '0) begin
              state     <= RC_RUN;
              timer     <= '0;
              rc_start  <= 1'b1;
              preset    <= PRESET_MID;
              div_en    <= 1'b1;
              fail_code <= FAIL_NONE;
            end else begin
              timer <= timer - 16'd1;
            end
          end

          // rc timer; timer counts reference edges since rc_start rose
          RC_RUN: begin
            if (rc_done) begin
              rc_start <= 1'b0;
              rc_count <= rc_measured;
              if (rc_measured < 8'(RC_MIN)) begin
                state     <= FAILED;
                fail_code <= FAIL_RC_SHORT;
              end else if (rc_measured > 8'(RC_MAX)) begin
                state     <= FAILED;
                fail_code <= FAIL_RC_LONG;
              end else begin
                cs         <= cs_new;
                band       <= 4'b1000;
                search_bit <= 4'b1000;
                state      <= SEARCH_WAIT;
                timer      <= 16'(SEARCH_SETTLE);
              end
            end else if (timer > 16'(RC_MAX)) begin
              rc_start  <= 1'b0;
              rc_count  <= timer[7:0];
              state     <= FAILED;
              fail_code <= FAIL_RC_LONG;
            end else begin
              timer <= timer + 16'd1;
            end
          end

          // binary band search at mid-window, 16-cycle counts
          SEARCH_WAIT: begin
            if (timer == '0) begin
              state         <= SEARCH_COUNT;
              count_start   <= 1'b1;
              count_periods <= 8'd16;
              length        <= LEN_16;
            end else begin
              timer <= timer - 16'd1;
            end
          end

          SEARCH_COUNT: begin
            if (count_done) begin
              // a trial at or above target keeps its bit, the slower half
              if (search_bit == 4'b0001) begin
                band   <= band_kept;
                state  <= TRIM_LOW_WAIT;
                preset <= PRESET_LOW;
                timer  <= 16'(TRIM_SETTLE);
              end else begin
                band       <= band_kept | (search_bit >> 1);
                search_bit <= search_bit >> 1;
                state      <= SEARCH_WAIT;
                timer      <= 16'(BAND_SETTLE);
              end
            end
          end

          // bandwidth trim at the two ladder taps
          TRIM_LOW_WAIT: begin
            if (timer == '0) begin
              state         <= TRIM_LOW_COUNT;
              count_start   <= 1'b1;
              count_periods <= 8'd128;
              length        <= LEN_128;
            end else begin
              timer <= timer - 16'd1;
            end
          end

          TRIM_LOW_COUNT: begin
            if (count_done) begin
              low_count <= count_value;
              preset    <= PRESET_HIGH;
              state     <= TRIM_HIGH_WAIT;
              timer     <= 16'(PRESET_SETTLE);
            end
          end

          TRIM_HIGH_WAIT: begin
            if (timer == '0) begin
              state         <= TRIM_HIGH_COUNT;
              count_start   <= 1'b1;
              count_periods <= 8'd128;
              length        <= LEN_128;
            end else begin
              timer <= timer - 16'd1;
            end
          end

          TRIM_HIGH_COUNT: begin
            if (count_done) begin
              trim_difference <= trim_new;
              measure         <= start_count;
              length          <= LEN_32;
              early_faster    <= beyond && !trim_fast && band != 4'd0;
              early_slower    <= beyond && trim_fast && band != 4'd15;
              if (trim_new[13] || trim_new == '0) begin
                state     <= FAILED;
                fail_code <= FAIL_TRIM;
              end else begin
                ratio_start <= 1'b1;
                preset      <= start_tap;
                timer       <= 16'(PRESET_SETTLE);
                state       <= TRIM_CALC;
              end
            end
          end

          // to the starting tap while rd and the gain are found; its trim
          // count, or the mean of both at mid-window, scaled to 32 cycles,
          // stands for the first steering count
          TRIM_CALC: begin
            if (timer != '0) begin
              timer <= timer - 16'd1;
            end else if (!ratio_start && !ratio_busy && !quotient_busy) begin
              rd         <= ratio_rd;
              preset     <= PRESET_OFF;
              iterations <= '0;
              steps      <= '0;
              next_fine  <= 1'b0;
              gain       <= gain_measured;
              pushed     <= 1'b0;
              state      <= STEER_EVAL;
            end
          end

          // steering: count, then push sized from the signed error
          STEER_WAIT: begin
            if (timer == '0) begin
              state         <= STEER_COUNT;
              count_start   <= 1'b1;
              if (next_fine) begin
                count_periods <= 8'd128;
                length        <= LEN_128;
              end else begin
                count_periods <= 8'd32;
                length        <= LEN_32;
              end
            end else begin
              timer <= timer - 16'd1;
            end
          end

          STEER_COUNT: begin
            if (count_done) begin
              measure <= count_value;
              state   <= STEER_EVAL;
            end
          end

          // outside the narrow window and not pulled back, or beyond it by
          // the trim's prediction: step the band; hand-over only inside it
          STEER_EVAL: begin
            early_faster <= 1'b0;
            early_slower <= 1'b0;
            if (toward_edge || early_faster || early_slower) begin
              if (steps == 2'(MAX_STEPS)) begin
                state     <= FAILED;
                fail_code <= FAIL_STEP_LIMIT;
              end else if (step_faster && band == 4'd0) begin
                state     <= FAILED;
                fail_code <= FAIL_BAND_FAST;
              end else if (step_slower && band == 4'd15) begin
                state     <= FAILED;
                fail_code <= FAIL_BAND_SLOW;
              end else begin
                before_count <= measure;
                before_long  <= length == LEN_128;
                band         <= step_faster ? band - 4'd1 : band + 4'd1;
                next_fine    <= 1'b0;
                pushed       <= 1'b0;
                state        <= STEP_WAIT;
                timer        <= 16'(BAND_SETTLE);
              end
            end else if (!outside && length == LEN_128 && error_size <= 13'(HANDOVER_TOL)) begin
              track <= 1'b1;
              state <= PULLIN;
              timer <= 16'(PULLIN_WAIT);
            end else if (!outside && length != LEN_128 && error_size <= 13'(FINE_ENTRY)) begin
              next_fine <= 1'b1;
              pushed    <= 1'b0;
              state     <= STEER_WAIT;
              timer     <= 16'(STEER_SETTLE);
            end else if (iterations == 5'(ITERATIONS)) begin
              state     <= FAILED;
              fail_code <= FAIL_NOT_CONVERGED;
            end else begin
              iterations      <= iterations + 5'd1;
              gain            <= gain_next;
              pushed          <= 1'b1;
              pushed_length   <= length;
              pushed_negative <= error_negative;
              pushed_size     <= push_error;
              steer_up        <= error_negative;
              steer_dn        <= error_positive;
              next_fine       <= length == LEN_128 && error_size <= 13'(FINE_EXIT);
              state           <= PUSH;
              timer           <= push_length - 16'd1;
            end
          end

          PUSH: begin
            if (timer == '0) begin
              steer_up <= 1'b0;
              steer_dn <= 1'b0;
              state    <= STEER_WAIT;
              timer    <= 16'(STEER_SETTLE);
            end else begin
              timer <= timer - 16'd1;
            end
          end

          // band step; the count before it is the one just evaluated
          STEP_WAIT: begin
            if (timer == '0) begin
              state         <= STEP_AFTER;
              count_start   <= 1'b1;
              count_periods <= 8'd32;
              length        <= LEN_32;
            end else begin
              timer <= timer - 16'd1;
            end
          end

          STEP_AFTER: begin
            if (count_done) begin
              measure     <= count_value;
              ratio_start <= 1'b1;
              state       <= STEP_CALC;
            end
          end

          STEP_CALC: begin
            if (!ratio_start && !ratio_busy && !quotient_busy) begin
              rd         <= ratio_rd;
              gain       <= gain_measured;
              steps      <= steps + 2'd1;
              iterations <= '0;
              state      <= STEER_EVAL;
            end
          end

          // detector drives the filter; one more count confirms lock
          PULLIN: begin
            if (timer == '0) begin
              state         <= CONFIRM;
              count_start   <= 1'b1;
              count_periods <= 8'd128;
              length        <= LEN_128;
            end else begin
              timer <= timer - 16'd1;
            end
          end

          CONFIRM: begin
            if (count_done) begin
              measure <= count_value;
              if (lock_within) begin
                state  <= LOCKED;
                div_en <= 1'b0;
                wide   <= 1'b1;
                locked <= 1'b1;
                blank  <= 8'(WIDE_SETTLE);
                timer  <= 16'(CONFIRM_PERIOD - 1);
              end else if (iterations == 5'(ITERATIONS)) begin
                track     <= 1'b0;
                state     <= FAILED;
                fail_code <= FAIL_NOT_CONVERGED;
              end else begin
                track      <= 1'b0;
                iterations <= iterations + 5'd1;
                pushed     <= 1'b0;
                state      <= STEER_EVAL;
              end
            end
          end

          // locked: divider off, wide window watched, periodic confirming count
          LOCKED, CHECK_WAIT, CHECK_COUNT: begin
            if (blank != '0) begin
              blank <= blank - 8'd1;
            end

            if (blank == '0 && (win_hi || win_lo)) begin
              state      <= START;
              timer      <= 16'(START_WAIT);
              div_en     <= 1'b0;
              track      <= 1'b0;
              wide       <= 1'b0;
              locked     <= 1'b0;
              lost_event <= 1'b1;
            end else begin
              case (state)
                LOCKED: begin
                  if (timer == '0) begin
                    if (confirm_en) begin
                      state  <= CHECK_WAIT;
                      div_en <= 1'b1;
                      timer  <= 16'(DIV_SETTLE);
                    end else begin
                      timer <= 16'(CONFIRM_PERIOD - 1);
                    end
                  end else begin
                    timer <= timer - 16'd1;
                  end
                end
                CHECK_WAIT: begin
                  if (timer == '0) begin
                    state         <= CHECK_COUNT;
                    count_start   <= 1'b1;
                    count_periods <= 8'd128;
                    length        <= LEN_128;
                  end else begin
                    timer <= timer - 16'd1;
                  end
                end
                default: begin
                  if (count_done) begin
                    measure <= count_value;
                    div_en  <= 1'b0;
                    if (lock_within) begin
                      state <= LOCKED;
                      timer <= 16'(CONFIRM_PERIOD - 1);
                    end else begin
                      state      <= START;
                      timer      <= 16'(START_WAIT);
                      track      <= 1'b0;
                      wide       <= 1'b0;
                      locked     <= 1'b0;
                      lost_event <= 1'b1;
                    end
                  end
                end
              endcase
            end
          end

          // failed: everything off until a restart
          default: begin
            state    <= FAILED;
            div_en   <= 1'b0;
            track    <= 1'b0;
            steer_up <= 1'b0;
            steer_dn <= 1'b0;
            preset   <= PRESET_OFF;
            rc_start <= 1'b0;
            wide     <= 1'b0;
            locked   <= 1'b0;
            fail     <= 1'b1;
          end
        endcase
      end
    end
  end

endmodule
