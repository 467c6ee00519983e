// Register block: control, loop gains, overrides, status, error counter and scan results
module gustrel_regs
  import gustrel_pkg::count_ones;
(
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [5:0]  addr_i,
  // verilator lint_off UNUSEDSIGNAL
  input  logic [31:0] wdata_i,
  // verilator lint_on UNUSEDSIGNAL
  input  logic        write_i,
  output logic [31:0] rdata_o,

  output logic        start_o,
  output logic        eq_override_o,
  output logic [2:0]  eq_override_code_o,
  output logic        pi_override_o,
  output logic [5:0]  pi_override_code_o,
  output logic [2:0]  start_code_o,
  output logic        eq_override_next_o,
  output logic [2:0]  eq_override_code_next_o,
  output logic [2:0]  start_code_next_o,
  output logic [3:0]  kp_acquire_o,
  output logic [3:0]  ki_acquire_o,
  output logic [3:0]  kp_track_o,
  output logic [3:0]  ki_track_o,

  input  logic [7:0]  cal_fail_i,
  input  logic        align_fail_i,
  input  logic        inverted_i,
  input  logic        cdr_locked_i,
  input  logic        lock_i,
  input  logic        synced_i,
  input  logic [3:0]  state_i,
  input  logic [3:0]  retries_i,
  input  logic [2:0]  eq_code_i,
  input  logic [2:0]  trained_code_i,
  input  logic [5:0]  pi_code_i,
  input  logic [6:0]  score_i,
  input  logic [7:0][6:0] trim_i,
  input  logic [6:0]  open_sides_i,
  input  logic        tie_ran_i,
  input  logic [1:0][2:0] tie_codes_i,
  input  logic [1:0][5:0] tie_windows_i,
  input  logic [31:0] mismatch_i
);

  localparam logic [5:0] AddrControl    = 6'h00;
  localparam logic [5:0] AddrGains      = 6'h01;
  localparam logic [5:0] AddrStartCode  = 6'h02;
  localparam logic [5:0] AddrEqOverride = 6'h03;
  localparam logic [5:0] AddrPiOverride = 6'h04;
  localparam logic [5:0] AddrStatus     = 6'h08;
  localparam logic [5:0] AddrErrors     = 6'h09;
  localparam logic [5:0] AddrCodes      = 6'h0a;
  localparam logic [5:0] AddrDataTrims  = 6'h0b;
  localparam logic [5:0] AddrEdgeTrims  = 6'h0c;
  localparam logic [5:0] AddrLockCycles = 6'h0d;
  localparam logic [5:0] AddrScan       = 6'h0e;
  localparam logic [5:0] AddrTieBreak   = 6'h0f;

  localparam logic [15:0] GainsReset = 16'hc5_a3;

  logic        start_q, eq_override_q, eq_override_d, pi_override_q;
  logic [2:0]  eq_override_code_q, eq_override_code_d, start_code_q, start_code_d;
  logic [5:0]  pi_override_code_q;
  logic [15:0] gains_q;
  logic [31:0] errors_q;
  logic [31:0] lock_cycles_q;
  logic        lock_seen_q;
  logic [32:0] errors_sum;

  // Equaliser controls
  // Their next values also leave the block, because the equaliser lines are
  // registered from the next code
  assign eq_override_d      = write_i && addr_i == AddrControl    ? wdata_i[1]   : eq_override_q;
  assign eq_override_code_d = write_i && addr_i == AddrEqOverride ? wdata_i[2:0] : eq_override_code_q;
  assign start_code_d       = write_i && addr_i == AddrStartCode  ? wdata_i[2:0] : start_code_q;

  // Control registers
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      start_q            <= 1'b0;
      eq_override_q      <= 1'b0;
      pi_override_q      <= 1'b0;
      eq_override_code_q <= '0;
      pi_override_code_q <= '0;
      start_code_q       <= 3'd7;
      gains_q            <= GainsReset;
    end else begin
      start_q            <= write_i && addr_i == AddrControl && wdata_i[0];
      eq_override_q      <= eq_override_d;
      eq_override_code_q <= eq_override_code_d;
      start_code_q       <= start_code_d;
      if (write_i) begin
        unique case (addr_i)
          AddrControl:    pi_override_q      <= wdata_i[2];
          AddrGains:      gains_q            <= wdata_i[15:0];
          AddrPiOverride: pi_override_code_q <= wdata_i[5:0];
          default: ;
        endcase
      end
    end
  end

  // Errors after lock, saturating
  // Each word's count is registered before the sum, which keeps the popcount and the
  // 33-bit add out of one cycle at the slow corner.
  logic [5:0] word_errors_q;

  assign errors_sum = {1'b0, errors_q} + 33'(word_errors_q);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_errors_q <= '0;
      errors_q      <= '0;
    end else begin
      word_errors_q <= lock_i ? count_ones(mismatch_i) : '0;
      if (write_i && addr_i == AddrErrors) begin
        errors_q <= '0;
      end else begin
        errors_q <= errors_sum[32] ? '1 : errors_sum[31:0];
      end
    end
  end

  // Cycles from training start to lock
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      lock_cycles_q <= '0;
      lock_seen_q   <= 1'b0;
    end else if (start_q) begin
      lock_cycles_q <= '0;
      lock_seen_q   <= 1'b0;
    end else if (lock_i) begin
      lock_seen_q <= 1'b1;
    end else if (!lock_seen_q && lock_cycles_q != '1) begin
      lock_cycles_q <= lock_cycles_q + 32'd1;
    end
  end

  // Read data, combinational from the address
  always_comb begin
    rdata_o = '0;
    unique case (addr_i)
      AddrControl:    rdata_o = {29'd0, pi_override_q, eq_override_q, 1'b0};
      AddrGains:      rdata_o = {16'd0, gains_q};
      AddrStartCode:  rdata_o = {29'd0, start_code_q};
      AddrEqOverride: rdata_o = {29'd0, eq_override_code_q};
      AddrPiOverride: rdata_o = {26'd0, pi_override_code_q};
      AddrStatus:     rdata_o = {8'd0, retries_i, state_i, 3'd0, synced_i, lock_i, cdr_locked_i,
                                 inverted_i, align_fail_i, cal_fail_i};
      AddrErrors:     rdata_o = errors_q;
      AddrCodes:      rdata_o = {1'b0, score_i, 2'd0, pi_code_i, 5'd0, trained_code_i, 5'd0, eq_code_i};
      AddrDataTrims:  rdata_o = {{trim_i[3][6]}, trim_i[3], {trim_i[2][6]}, trim_i[2],
                                 {trim_i[1][6]}, trim_i[1], {trim_i[0][6]}, trim_i[0]};
      AddrEdgeTrims:  rdata_o = {{trim_i[7][6]}, trim_i[7], {trim_i[6][6]}, trim_i[6],
                                 {trim_i[5][6]}, trim_i[5], {trim_i[4][6]}, trim_i[4]};
      AddrLockCycles: rdata_o = lock_cycles_q;
      AddrScan:       rdata_o = {25'd0, open_sides_i};
      AddrTieBreak:   rdata_o = {2'd0, tie_windows_i[1], 2'd0, tie_windows_i[0], 5'd0, tie_codes_i[1],
                                 1'b0, tie_codes_i[0], 3'd0, tie_ran_i};
      default:        rdata_o = '0;
    endcase
  end

  assign start_o                 = start_q;
  assign eq_override_o           = eq_override_q;
  assign eq_override_code_o      = eq_override_code_q;
  assign pi_override_o           = pi_override_q;
  assign pi_override_code_o      = pi_override_code_q;
  assign start_code_o            = start_code_q;
  assign eq_override_next_o      = eq_override_d;
  assign eq_override_code_next_o = eq_override_code_d;
  assign start_code_next_o       = start_code_d;
  assign kp_acquire_o            = gains_q[3:0];
  assign ki_acquire_o            = gains_q[7:4];
  assign kp_track_o              = gains_q[11:8];
  assign ki_track_o              = gains_q[15:12];

endmodule
