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
module gustrel_cdr
  import gustrel_pkg::count_ones;
#(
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
  localparam logic signed [AccWidth-1:0] SlowRamp = AccWidth'(1) <<< (Frac - 5);
  localparam int unsigned LearnBits = 11;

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

  logic [5:0] early_count, late_count;

  assign early_count = count_ones({2'b0, early});
  assign late_count  = count_ones({2'b0, late});

  // Registered counts
  // The vote's register splits the loop's one-cycle path at the filter, so the loop
  // holds four clk100 cycles from the edge samples to the code register.
  logic signed [6:0] vote_q;
  logic [5:0] vote_count_q, flat_count_q, mismatch_count_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      vote_q           <= '0;
      vote_count_q     <= '0;
      flat_count_q     <= '0;
      mismatch_count_q <= '0;
    end else begin
      vote_q           <= enable_i && !vote_hold_i ? signed'(7'(early_count) - 7'(late_count)) : '0;
      vote_count_q     <= enable_i && !vote_hold_i ? early_count + late_count : '0;
      flat_count_q     <= count_ones(flat);
      mismatch_count_q <= count_ones(flat_mismatch);
    end
  end

  // Loop filter
  logic [PhaseWidth-1:0] phase_q, phase_d;
  logic signed [AccWidth-1:0] integ_q, integ_d;
  logic signed [AccWidth-1:0] vote_scaled, proportional, integ_step;
  logic [3:0] kp_q, ki_q;

  // Gains are selected a cycle ahead, which keeps the gain mux off the shifters'
  // selects
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      kp_q <= '0;
      ki_q <= '0;
    end else begin
      kp_q <= track_i ? kp_track_i : kp_acquire_i;
      ki_q <= track_i ? ki_track_i : ki_acquire_i;
    end
  end

  assign vote_scaled  = AccWidth'(vote_q) <<< Frac;
  assign proportional = vote_scaled >>> kp_q;
  assign integ_step   = vote_scaled >>> ki_q;

  // Clamps against limits taken from the registers
  // The clamp of delta_raw = proportional + integ_q at one step is decided on
  // the vote itself: proportional is exactly vote * 2^(16-kp), so it exceeds a
  // limit L exactly when the vote exceeds L >>> (16-kp), and it falls below L
  // exactly when the vote is at most (L-1) >>> (16-kp). The limits come from
  // registers, and the phase and residue take ready-made sums for the clamped
  // cases. integ_q stays within one step and residue_q within 128 steps, so none
  // of these sums wraps.
  logic signed [AccWidth-1:0] up_limit, down_limit, vote_wide;
  logic [4:0] kp_room, ki_room;
  logic [PhaseWidth-1:0] phase_up, phase_down, phase_integ;
  logic delta_high, delta_low, integ_high, integ_low;

  assign up_limit    = OneStep - integ_q;
  assign down_limit  = -OneStep - integ_q;
  assign kp_room     = 5'd16 - 5'(kp_q);
  assign ki_room     = 5'd16 - 5'(ki_q);
  assign vote_wide   = AccWidth'(vote_q);
  assign delta_high  = vote_wide > (up_limit >>> kp_room);
  assign delta_low   = vote_wide <= ((down_limit - 1) >>> kp_room);
  assign integ_high  = vote_wide > (up_limit >>> ki_room);
  assign integ_low   = vote_wide <= ((down_limit - 1) >>> ki_room);
  assign phase_up    = phase_q + PhaseWidth'(OneStep);
  assign phase_down  = phase_q - PhaseWidth'(OneStep);

  // Learnt frequency
  // A single reading of the integrator is off by about 0.004 steps a cycle at
  // tracking gains, which is two steps of drift over a tie-break's probes, so
  // the hold loads the integrator's mean over the learnt cycles instead. The
  // sum starts afresh whenever the loop acquires.
  logic signed [AccWidth+LearnBits-1:0] integ_sum_q;
  logic [LearnBits:0] learnt_q;
  logic               integ_held_q, integ_load;
  logic signed [AccWidth-1:0] integ_mean;

  assign integ_load = integ_hold_i && !integ_held_q && learnt_q[LearnBits];
  assign integ_mean = AccWidth'(integ_sum_q >>> LearnBits);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      integ_sum_q  <= '0;
      learnt_q     <= '0;
      integ_held_q <= 1'b0;
    end else begin
      integ_held_q <= integ_hold_i;
      if (!track_i) begin
        integ_sum_q <= '0;
        learnt_q    <= '0;
      end else if (learn_i && !learnt_q[LearnBits]) begin
        integ_sum_q <= integ_sum_q + (AccWidth+LearnBits)'(integ_q);
        learnt_q    <= learnt_q + 1'b1;
      end
    end
  end

  // Phase offset while the votes are held
  // A held cycle has no vote, so the phase moves by the integrator alone, and an
  // offset step adds one code to it. The step is taken only where the integrator
  // does not also cross a code in the same direction, which is decided a cycle
  // ahead from the fraction of the next phase and registered, to keep the
  // decision off the filter's path.
  //
  // mark_o comes a cycle after the integrator has carried the phase into the
  // next code, which the present fraction less the integrator tells. A far end
  // off in frequency moves by most of a step in 16 words, so probes that count
  // at a fixed delay from a mark all cover the same part of a step. Below 1/32
  // step a cycle the ramp is too slow to wait for, and every held cycle is
  // marked.
  logic              held_q, up_ok_q, down_ok_q, mark_q;
  logic signed [5:0] offset_q;
  logic              offset_move, offset_up, offset_down;
  logic [PhaseWidth-1:0] phase_stepped;
  logic signed [Frac+1:0] fraction_next;
  logic signed [3:0] ramp_back;

  assign offset_move   = held_q && enable_i && !override_i;
  assign offset_up     = offset_move && up_ok_q && (offset_q < offset_i);
  assign offset_down   = offset_move && down_ok_q && (offset_q > offset_i);
  assign phase_stepped = {phase_q[PhaseWidth-1 -: 6] + (offset_up ? 6'd1 : offset_down ? 6'h3f : 6'd0),
                          phase_q[Frac-1:0]};
  assign phase_integ   = phase_stepped + PhaseWidth'(integ_q);
  assign fraction_next = (Frac+2)'(phase_integ[Frac-1:0]) + (Frac+2)'(integ_q);
  assign ramp_back     = 4'(((Frac+4)'(phase_q[Frac-1:0]) - (Frac+4)'(integ_q)) >>> Frac);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      held_q    <= 1'b0;
      up_ok_q   <= 1'b0;
      down_ok_q <= 1'b0;
      mark_q    <= 1'b0;
      offset_q  <= '0;
    end else begin
      held_q    <= vote_hold_i;
      up_ok_q   <= offset_move && !integ_load && fraction_next < (Frac+2)'(OneStep);
      down_ok_q <= offset_move && !integ_load && !fraction_next[Frac+1];
      mark_q    <= offset_move && ramp_back != '0;
      if (!vote_hold_i) begin
        offset_q <= '0;
      end else if (offset_up) begin
        offset_q <= offset_q + 6'sd1;
      end else if (offset_down) begin
        offset_q <= offset_q - 6'sd1;
      end
    end
  end

  assign offset_o = offset_q;
  assign mark_o   = offset_move && (mark_q || (integ_q < SlowRamp && integ_q > -SlowRamp));

  always_comb begin
    integ_d = integ_high ? OneStep : integ_low ? -OneStep : integ_q + integ_step;
    phase_d = delta_high ? phase_up : delta_low ? phase_down : phase_integ + PhaseWidth'(proportional);
    if (override_i) begin
      phase_d = {override_code_i, 1'b1, (Frac-1)'(0)};
      integ_d = '0;
    end else if (!enable_i) begin
      phase_d = phase_q;
      integ_d = integ_q;
    end else if (integ_load) begin
      integ_d = integ_mean;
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
  // Held votes clear the windows as a restart does, so that lock is never judged
  // on an offset phase
  logic [5:0]  window_q;
  logic signed [AccWidth-1:0] residue_q, residue_d;
  logic signed [11:0] vote_sum_q, vote_sum_d;
  logic [11:0] vote_total_q, vote_total_d;
  logic [11:0] flat_total_q, flat_total_d, mismatch_total_q, mismatch_total_d;
  logic        residue_bad_q, residue_bad_d;
  logic        locked_q, locked_d, misaligned_q, misaligned_d;
  logic        window_end;
  logic        window_done_q;

  assign window_end   = window_q == 6'd63;
  // Residue of the phase once the integral path's own ramp is taken out
  // residue_q + delta - integ_q, with the clamped cases summed from registers
  // and the free case reduced to residue_q + proportional
  logic signed [AccWidth-1:0] residue_up, residue_down, residue_high, residue_low;
  logic residue_out;

  assign residue_up   = residue_q - integ_q + OneStep;
  assign residue_down = residue_q - integ_q - OneStep;
  assign residue_high = TwoSteps - residue_q;
  assign residue_low  = -TwoSteps - residue_q;
  assign residue_d    = delta_high ? residue_up : delta_low ? residue_down : residue_q + proportional;
  assign residue_out  = delta_high ? (residue_up > TwoSteps) || (residue_up < -TwoSteps) :
                        delta_low  ? (residue_down > TwoSteps) || (residue_down < -TwoSteps) :
                                     (vote_wide > (residue_high >>> kp_room)) ||
                                     (vote_wide <= ((residue_low - 1) >>> kp_room));
  assign residue_bad_d    = residue_bad_q || residue_out;
  assign vote_sum_d       = vote_sum_q + 12'(vote_q);
  assign vote_total_d     = vote_total_q + 12'(vote_count_q);
  assign flat_total_d     = flat_total_q + 12'(flat_count_q);
  assign mismatch_total_d = mismatch_total_q + 12'(mismatch_count_q);

  // Early and late balance when 4 |vote_sum_d| <= vote_total_d
  logic [11:0] vote_magnitude;
  logic balanced;

  assign vote_magnitude = vote_sum_d[11] ? 12'(-vote_sum_d) : 12'(vote_sum_d);
  assign balanced       = (16'(vote_magnitude) << 2) <= 16'(vote_total_d);

  // A window needs 32 votes, so a line without transitions never locks
  always_comb begin
    locked_d     = locked_q;
    misaligned_d = misaligned_q;
    if (restart_i || !enable_i || vote_hold_i) begin
      locked_d     = 1'b0;
      misaligned_d = 1'b0;
    end else if (window_end) begin
      locked_d     = !residue_bad_d && (vote_total_d >= 12'd32) && balanced;
      misaligned_d = (16'(mismatch_total_d) << 3) > (16'(flat_total_d) * 16'd3);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      window_q         <= '0;
      residue_q        <= '0;
      residue_bad_q    <= 1'b0;
      vote_sum_q       <= '0;
      vote_total_q     <= '0;
      flat_total_q     <= '0;
      mismatch_total_q <= '0;
      locked_q         <= 1'b0;
      misaligned_q     <= 1'b0;
      window_done_q    <= 1'b0;
    end else begin
      locked_q         <= locked_d;
      misaligned_q     <= misaligned_d;
      window_done_q    <= window_end && enable_i && !restart_i && !vote_hold_i;
      if (restart_i || !enable_i || vote_hold_i || window_end) begin
        window_q         <= (restart_i || !enable_i || vote_hold_i) ? 6'd0 : window_q + 6'd1;
        residue_q        <= '0;
        residue_bad_q    <= 1'b0;
        vote_sum_q       <= '0;
        vote_total_q     <= '0;
        flat_total_q     <= '0;
        mismatch_total_q <= '0;
      end else begin
        window_q         <= window_q + 6'd1;
        residue_q        <= residue_d;
        residue_bad_q    <= residue_bad_d;
        vote_sum_q       <= vote_sum_d;
        vote_total_q     <= vote_total_d;
        flat_total_q     <= flat_total_d;
        mismatch_total_q <= mismatch_total_d;
      end
    end
  end

  // A window that ended just before a restart belongs to the old code
  assign window_done_o = window_done_q && !restart_i;
  assign locked_o      = locked_q;
  assign misaligned_o  = misaligned_q;

endmodule
