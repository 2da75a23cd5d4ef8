module cspll_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,

  output logic [3:0]  n,
  output logic [2:0]  tp,
  output logic        confirm_en,
  output logic        restart,

  input  logic        locked,
  input  logic        fail,
  input  logic        lost_event,
  input  logic [3:0]  phase,
  input  logic [3:0]  fail_code,
  input  logic [3:0]  band,
  input  logic [4:0]  rd,
  input  logic [2:0]  cs,
  input  logic [7:0]  rc_count,
  input  logic [13:0] trim_difference,
  input  logic [4:0]  iterations,
  input  logic [1:0]  steps
);

  localparam logic [3:0] ADDR_CONTROL   = 4'h0;
  localparam logic [3:0] ADDR_N         = 4'h1;
  localparam logic [3:0] ADDR_TP        = 4'h2;
  localparam logic [3:0] ADDR_STATUS    = 4'h3;
  localparam logic [3:0] ADDR_FAIL_CODE = 4'h4;
  localparam logic [3:0] ADDR_BAND      = 4'h5;
  localparam logic [3:0] ADDR_RD        = 4'h6;
  localparam logic [3:0] ADDR_CS        = 4'h7;
  localparam logic [3:0] ADDR_RC_COUNT  = 4'h8;
  localparam logic [3:0] ADDR_TRIM_LOW  = 4'h9;
  localparam logic [3:0] ADDR_TRIM_HIGH = 4'hA;
  localparam logic [3:0] ADDR_STEERING  = 4'hB;

  logic lost;
  logic illegal_n;
  logic n_legal;

  assign n_legal = wdata >= 8'd10 && wdata <= 8'd14;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n          <= 4'd12;
      tp         <= 3'd4;
      confirm_en <= 1'b1;
      restart    <= 1'b0;
      lost       <= 1'b0;
      illegal_n  <= 1'b0;
    end else begin
      restart <= 1'b0;

      if (we) begin
        case (addr)
          ADDR_CONTROL: begin
            restart    <= wdata[0];
            confirm_en <= wdata[1];
          end
          // an illegal ratio is refused and flagged; a legal one restarts acquisition
          ADDR_N: begin
            if (n_legal) begin
              n       <= wdata[3:0];
              restart <= 1'b1;
            end else begin
              illegal_n <= 1'b1;
            end
          end
          ADDR_TP: tp <= wdata[2:0];
          ADDR_STATUS: begin
            if (wdata[2]) lost <= 1'b0;
            if (wdata[3]) illegal_n <= 1'b0;
          end
          default: ;
        endcase
      end

      if (lost_event) lost <= 1'b1;
    end
  end

  // read data
  always_comb begin
    case (addr)
      ADDR_CONTROL:   rdata = {6'd0, confirm_en, 1'b0};
      ADDR_N:         rdata = {4'd0, n};
      ADDR_TP:        rdata = {5'd0, tp};
      ADDR_STATUS:    rdata = {phase, illegal_n, lost, fail, locked};
      ADDR_FAIL_CODE: rdata = {4'd0, fail_code};
      ADDR_BAND:      rdata = {4'd0, band};
      ADDR_RD:        rdata = {3'd0, rd};
      ADDR_CS:        rdata = {5'd0, cs};
      ADDR_RC_COUNT:  rdata = rc_count;
      ADDR_TRIM_LOW:  rdata = trim_difference[7:0];
      ADDR_TRIM_HIGH: rdata = {{2{trim_difference[13]}}, trim_difference[13:8]};
      ADDR_STEERING:  rdata = {1'b0, steps, iterations};
      default:        rdata = 8'd0;
    endcase
  end

endmodule
