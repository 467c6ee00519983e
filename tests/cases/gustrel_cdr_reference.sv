// Reference form of gustrel_cdr: the loop filter and lock check written plainly,
// for the co-simulation in tests/test_cdr_equivalence.py
// Bang-bang CDR onto the interpolator code
//
// Early and late votes are taken only on symmetric transitions (0011 and 1100
// around the edge sample), summed over the word and registered. A
// proportional-integral filter with Kp and Ki as right shifts moves a fractional
// phase from the registered vote, and the step per cycle is clamped to one code,
// so the Gray output changes one bit at a time. Lock is judged by the loop itself
// over 64-cycle windows of the registered counts: the phase, less the ramp that
// the integrator predicts, stays within two steps, and early and late votes
// balance. The integrator can be held at the mean it has learnt over 2048
// tracking cycles. While the votes are held, that frequency alone moves the
// phase, and the phase walks one step a cycle to an offset from the tracked
// phase.
module gustrel_cdr_reference #(
  parameter int unsigned Frac = 16
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [31:0] data_i,
  input  logic [31:0] edge_i,
  input  logic [31:0] expected_i,
  input  logic        use_expected_i,
  input  logic        enable_i,
  input  logic        track_i,
  input  logic [3:0]  kp_acquire_i,
  input  logic [3:0]  ki_acquire_i,
  input  logic [3:0]  kp_track_i,
  input  logic [3:0]  ki_track_i,
  input  logic        override_i,
  input  logic [5:0]  override_code_i,
  input  logic        restart_i,
  input  logic        learn_i,
  input  logic        integ_hold_i,
  input  logic        vote_hold_i,
  input  logic signed [5:0] offset_i,
  output logic signed [5:0] offset_o,
  output logic        mark_o,
  output logic [5:0]  code_o,
  output logic [5:0]  gray_o,
  output logic        window_done_o,
  output logic        locked_o,
  output logic        misaligned_o
);

  localparam int unsigned PhaseWidth = Frac + 6;
  localparam int unsigned AccWidth   = Frac + 10;
  localparam logic signed [AccWidth-1:0] OneStep  = AccWidth'(1) <<< Frac;
  localparam logic signed [AccWidth-1:0] TwoSteps = AccWidth'(2) <<< Frac;

  // Vote bits
  logic [31:0] decision;
  logic [32:0] around;
  logic [29:0] early, late;
  logic [31:0] flat, flat_mismatch;
  logic        last_bit_q;

  assign decision = use_expected_i ? expected_i : data_i;
  assign around   = {decision, last_bit_q};

  // around[k] is decision[k-1]
  for (genvar k = 0; k < 30; k++) begin : gen_vote
    logic symmetric;
    assign symmetric = (around[k] == around[k+1]) && (around[k+2] == around[k+3]) &&
                       (around[k+1] != around[k+2]);
    assign early[k]  = symmetric && (edge_i[k] == decision[k]);
    assign late[k]   = symmetric && (edge_i[k] == decision[k+1]);
  end

  // Alignment uses the real decisions only
  logic last_data_q, last_edge_q;

  assign flat[0]          = last_data_q == data_i[0];
  assign flat_mismatch[0] = flat[0] && (last_edge_q != last_data_q);
  for (genvar k = 0; k < 31; k++) begin : gen_flat
    assign flat[k+1]          = data_i[k] == data_i[k+1];
    assign flat_mismatch[k+1] = flat[k+1] && (edge_i[k] != data_i[k]);
  end

  function automatic logic [5:0] count_ones(input logic [31:0] bits);
    logic [5:0] count;
    count = '0;
    for (int i = 0; i < 32; i++) begin
      count = count + 6'(bits[i]);
    end
    return count;
  endfunction

  logic [5:0] early_count, late_count;
  logic signed [6:0] vote;
  logic [5:0] vote_count, flat_count, mismatch_count;

  assign early_count = count_ones({2'b0, early});
  assign late_count  = count_ones({2'b0, late});

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      vote           <= '0;
      vote_count     <= '0;
      flat_count     <= '0;
      mismatch_count <= '0;
    end else begin
      vote           <= enable_i && !vote_hold_i ? signed'(7'(early_count) - 7'(late_count)) : '0;
      vote_count     <= enable_i && !vote_hold_i ? early_count + late_count : '0;
      flat_count     <= count_ones(flat);
      mismatch_count <= count_ones(flat_mismatch);
    end
  end

  // Loop filter
  logic [PhaseWidth-1:0] phase_q, phase_d;
  logic signed [AccWidth-1:0] integ_q, integ_d;
  logic signed [AccWidth-1:0] vote_scaled, proportional, integ_step, delta, delta_raw;
  logic [3:0] kp, ki;

  // Gains take effect a cycle after they are selected
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      kp <= '0;
      ki <= '0;
    end else begin
      kp <= track_i ? kp_track_i : kp_acquire_i;
      ki <= track_i ? ki_track_i : ki_acquire_i;
    end
  end
  assign vote_scaled  = AccWidth'(vote) <<< Frac;
  assign proportional = vote_scaled >>> kp;
  assign integ_step   = vote_scaled >>> ki;
  assign delta_raw    = proportional + integ_q;

  // Learnt frequency: the mean of 2048 tracking cycles, loaded as the hold starts
  logic signed [AccWidth+10:0] integ_sum;
  logic [11:0] learnt;
  logic        integ_held, integ_load;

  assign integ_load = integ_hold_i && !integ_held && learnt == 12'd2048;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      integ_sum  <= '0;
      learnt     <= '0;
      integ_held <= 1'b0;
    end else begin
      integ_held <= integ_hold_i;
      if (!track_i) begin
        integ_sum <= '0;
        learnt    <= '0;
      end else if (learn_i && learnt < 12'd2048) begin
        integ_sum <= integ_sum + (AccWidth+11)'(integ_q);
        learnt    <= learnt + 12'd1;
      end
    end
  end

  // Offset steps: with the votes held, a step goes ahead only where the code then
  // moves by at most one, and only after a held cycle with a steady integrator
  logic        held, steady;
  logic signed [5:0] offset;
  logic        move, step_up, step_down;
  logic [PhaseWidth-1:0] ramped;
  logic [5:0]  code_now;

  assign move      = held && enable_i && !override_i;
  assign ramped    = phase_q + PhaseWidth'(integ_q);
  assign code_now  = phase_q[PhaseWidth-1 -: 6];
  assign step_up   = move && steady && offset < offset_i &&
                     6'(ramped[PhaseWidth-1 -: 6] + 6'd1 - code_now) inside {6'd0, 6'd1};
  assign step_down = move && steady && offset > offset_i &&
                     6'(ramped[PhaseWidth-1 -: 6] - 6'd1 - code_now) inside {6'd0, 6'h3f};

  // Marks follow a code carried by the integrator, or every held cycle of a slow one
  logic        carried;
  logic [PhaseWidth-1:0] phase_back;

  assign phase_back = phase_q - PhaseWidth'(integ_q);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      held    <= 1'b0;
      steady  <= 1'b0;
      offset  <= '0;
      carried <= 1'b0;
    end else begin
      held    <= vote_hold_i;
      steady  <= move && !integ_load;
      carried <= move && phase_back[PhaseWidth-1 -: 6] != code_now;
      if (!vote_hold_i) begin
        offset <= '0;
      end else if (step_up) begin
        offset <= offset + 6'sd1;
      end else if (step_down) begin
        offset <= offset - 6'sd1;
      end
    end
  end

  assign offset_o = offset;
  assign mark_o   = move && (carried || (integ_q < (AccWidth'(1) <<< (Frac - 5)) &&
                                         integ_q > -(AccWidth'(1) <<< (Frac - 5))));

  always_comb begin
    delta = delta_raw;
    if (delta_raw > OneStep) begin
      delta = OneStep;
    end else if (delta_raw < -OneStep) begin
      delta = -OneStep;
    end

    integ_d = integ_q + integ_step;
    if (integ_d > OneStep) begin
      integ_d = OneStep;
    end else if (integ_d < -OneStep) begin
      integ_d = -OneStep;
    end

    phase_d = phase_q + PhaseWidth'(delta);
    if (step_up) begin
      phase_d = phase_d + PhaseWidth'(OneStep);
    end else if (step_down) begin
      phase_d = phase_d - PhaseWidth'(OneStep);
    end
    if (override_i) begin
      phase_d = {override_code_i, 1'b1, (Frac-1)'(0)};
      integ_d = '0;
    end else if (!enable_i) begin
      phase_d = phase_q;
      integ_d = integ_q;
    end else if (integ_load) begin
      integ_d = AccWidth'(integ_sum >>> 11);
    end else if (integ_hold_i) begin
      integ_d = integ_q;
    end
  end

  logic [5:0] gray_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q     <= '0;
      integ_q     <= '0;
      gray_q      <= '0;
      last_bit_q  <= 1'b0;
      last_data_q <= 1'b0;
      last_edge_q <= 1'b0;
    end else begin
      phase_q     <= phase_d;
      integ_q     <= integ_d;
      gray_q      <= phase_d[PhaseWidth-1 -: 6] ^ (phase_d[PhaseWidth-1 -: 6] >> 1);
      last_bit_q  <= decision[31];
      last_data_q <= data_i[31];
      last_edge_q <= edge_i[31];
    end
  end

  assign code_o = phase_q[PhaseWidth-1 -: 6];
  assign gray_o = gray_q;

  // Lock and alignment windows
  logic [5:0]  window_q;
  logic signed [AccWidth-1:0] residue_q, residue_d;
  logic signed [11:0] vote_sum_q, vote_sum_d;
  logic [11:0] vote_total_q, vote_total_d;
  logic [11:0] flat_total_q, flat_total_d, flat_bad_q, flat_bad_d;
  logic        residue_bad_q, residue_bad_d;
  logic        locked_q, locked_d, misaligned_q, misaligned_d;
  logic        window_end;
  logic [11:0] vote_magnitude;
  logic [15:0] vote_balance;
  logic        window_done_q;

  assign window_end   = window_q == 6'd63;
  // Residue of the phase once the integral path's own ramp is taken out
  assign residue_d    = residue_q + delta - integ_q;
  assign residue_bad_d = residue_bad_q || (residue_d > TwoSteps) || (residue_d < -TwoSteps);
  assign vote_sum_d   = vote_sum_q + 12'(vote);
  assign vote_total_d = vote_total_q + 12'(vote_count);
  assign flat_total_d = flat_total_q + 12'(flat_count);
  assign flat_bad_d   = flat_bad_q + 12'(mismatch_count);
  assign vote_magnitude = vote_sum_d[11] ? 12'(-vote_sum_d) : 12'(vote_sum_d);
  assign vote_balance   = {4'd0, vote_magnitude};

  // A window needs 32 votes, so a line without transitions never locks
  always_comb begin
    locked_d     = locked_q;
    misaligned_d = misaligned_q;
    if (restart_i || !enable_i || vote_hold_i) begin
      locked_d     = 1'b0;
      misaligned_d = 1'b0;
    end else if (window_end) begin
      locked_d     = !residue_bad_d && (vote_total_d >= 12'd32) &&
                     ((vote_balance << 2) <= 16'(vote_total_d));
      misaligned_d = (16'(flat_bad_d) << 3) > (16'(flat_total_d) * 16'd3);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      window_q      <= '0;
      residue_q     <= '0;
      residue_bad_q <= 1'b0;
      vote_sum_q    <= '0;
      vote_total_q  <= '0;
      flat_total_q  <= '0;
      flat_bad_q    <= '0;
      locked_q      <= 1'b0;
      misaligned_q  <= 1'b0;
      window_done_q <= 1'b0;
    end else begin
      locked_q      <= locked_d;
      misaligned_q  <= misaligned_d;
      window_done_q <= window_end && enable_i && !restart_i && !vote_hold_i;
      if (restart_i || !enable_i || vote_hold_i || window_end) begin
        window_q      <= (restart_i || !enable_i || vote_hold_i) ? 6'd0 : window_q + 6'd1;
        residue_q     <= '0;
        residue_bad_q <= 1'b0;
        vote_sum_q    <= '0;
        vote_total_q  <= '0;
        flat_total_q  <= '0;
        flat_bad_q    <= '0;
      end else begin
        window_q      <= window_q + 6'd1;
        residue_q     <= residue_d;
        residue_bad_q <= residue_bad_d;
        vote_sum_q    <= vote_sum_d;
        vote_total_q  <= vote_total_d;
        flat_total_q  <= flat_total_d;
        flat_bad_q    <= flat_bad_d;
      end
    end
  end

  // A window that ended just before a restart belongs to the old code
  assign window_done_o = window_done_q && !restart_i;
  assign locked_o      = locked_q;
  assign misaligned_o  = misaligned_q;

endmodule
