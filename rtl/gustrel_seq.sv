// Bring-up sequencer
//
// After reset we calibrate all eight samplers at once with cal asserted, by a
// successive approximation of each trim on the majority of 64 decisions, and
// stop for good if a search ends at a DAC end still one-sided. We then lock the
// CDR at acquisition gains and for every equaliser code relock and search the
// upper and lower error-free trim of each data sampler, while the edge
// alignment is judged on windows of clean data. The code whose narrowest window
// is widest is kept, the data samplers are centred in their own windows, the
// edge samplers follow their mean shift, and lock is reported after 64 clean
// words.
//
// Codes tie where their narrowest windows lie within a step of each other, and
// then the two lowest tied codes are measured again in phase. The lowest ones
// are taken because they open the eye with the least boost, so the least noise
// and the least over-equalisation. For each, the data samplers are centred and
// the CDR relocks with its integrator held at the mean it learnt in the sweep.
// Its votes are then held, and its phase is stepped away from the lock point on
// both sides in turn, a step per probe, until a probe sees errors. The code with
// more clean offsets is kept, and the lower one on a tie.
module gustrel_seq (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              start_i,
  input  logic [2:0]        start_code_i,
  input  logic [2:0]        start_code_next_i,
  input  logic [31:0]       data_i,
  input  logic [31:0]       edge_i,
  input  logic [31:0]       mismatch_i,
  input  logic              synced_i,
  input  logic              word_ok_i,
  input  logic              window_done_i,
  input  logic              cdr_locked_i,
  input  logic              misaligned_i,
  input  logic signed [5:0] cdr_offset_i,
  input  logic              cdr_mark_i,
  output logic [2:0]        eq_code_o,
  output logic [2:0]        eq_code_next_o,
  output logic [7:0][6:0]   trim_o,
  output logic              cal_o,
  output logic              cdr_enable_o,
  output logic              cdr_track_o,
  output logic              cdr_restart_o,
  output logic              cdr_learn_o,
  output logic              cdr_integ_hold_o,
  output logic              cdr_vote_hold_o,
  output logic signed [5:0] cdr_offset_o,
  output logic              search_o,
  output logic              lock_o,
  output logic [7:0]        cal_fail_o,
  output logic              align_fail_o,
  output logic [3:0]        state_o,
  output logic [2:0]        trained_code_o,
  output logic [6:0]        score_o,
  output logic [3:0]        retries_o,
  output logic [6:0]        open_sides_o,
  output logic              tie_ran_o,
  output logic [1:0][2:0]   tie_codes_o,
  output logic [1:0][5:0]   tie_windows_o
);

  typedef enum logic [3:0] {
    Calibrate, Halt, FirstLock, Relock, WaitSync, Probe, Score, FinalLock, DataLock, Locked,
    PhaseProbe, TieBreak
  } state_e;

  // Cycle counts
  localparam int unsigned Discard        = 6;
  localparam int unsigned CalWords       = 8;
  localparam int unsigned ProbeWords     = 16;
  localparam int unsigned Probes         = 7;
  localparam int unsigned CleanWords     = 64;
  localparam int unsigned WindowWords    = 64;
  localparam int unsigned FirstLockLimit = 512;
  localparam int unsigned RelockLimit    = 320;
  localparam int unsigned SyncLimit      = 128;
  localparam int unsigned FinalLimit     = 512;
  localparam int unsigned DataLimit      = 512;
  localparam int unsigned MoveLimit      = 128;
  localparam int unsigned PhaseReach     = 16;
  localparam int unsigned BurstWords     = ProbeWords / 2;

  localparam logic signed [7:0] TrimMax = 8'sd63;
  localparam logic signed [7:0] TrimMin = -8'sd63;

  function automatic logic [3:0] sampler_ones(input logic [31:0] bits, input int unsigned k);
    logic [3:0] count;
    count = '0;
    for (int j = 0; j < 8; j++) begin
      count = count + 4'(bits[k + 4*j]);
    end
    return count;
  endfunction

  // Equaliser code that a state applies
  function automatic logic [2:0] applied_code(input state_e state, input logic [2:0] start_code,
                                              input logic [2:0] kept_code, input logic [2:0] scanned_code);
    case (state)
      FirstLock:                   return start_code;
      FinalLock, DataLock, Locked: return kept_code;
      default:                     return scanned_code;
    endcase
  endfunction

  function automatic logic signed [7:0] clamp_trim(input logic signed [8:0] value);
    if (value > 9'sd63) begin
      return TrimMax;
    end else if (value < -9'sd63) begin
      return TrimMin;
    end
    return 8'(value);
  endfunction

  state_e state_q, state_d;
  logic [9:0] timer_q, timer_d;
  logic [2:0] step_q, step_d;
  logic       side_q, side_d;
  logic [2:0] code_q, code_d;
  logic       restart_q, restart_d;
  logic       cdr_enable_q, cdr_track_q;
  logic [7:0] cal_fail_q, cal_fail_d;
  logic       align_fail_q, align_fail_d;
  logic [3:0] retries_q, retries_d;
  logic [6:0] clean_q, clean_d;
  logic [6:0] clean_run_q, clean_run_d;
  logic       window_clean_q, window_clean;
  logic       word_ok_q;
  logic       aligned_q, aligned_d;

  logic [6:0] sar_q [8], sar_d [8];
  logic [6:0] ones_q [8], ones_d [8];
  logic [3:0] word_ones_q [8];
  logic signed [7:0] cal_trim_q [8], cal_trim_d [8];
  logic signed [7:0] trim_q [8], trim_d [8];

  logic signed [7:0] low_q [4], low_d [4], high_q [4], high_d [4];
  logic signed [7:0] upper_q [4], upper_d [4], lower_q [4], lower_d [4];
  logic signed [7:0] best_centre_q [4], best_centre_d [4];
  logic [3:0] probe_error_q, probe_error_d;
  logic [6:0] best_score_q, best_score_d;
  logic [2:0] best_code_q, best_code_d;
  logic       have_best_q, have_best_d;
  logic       code_failed_q, code_failed_d;
  logic [6:0] open_sides_q, open_sides_d;

  // Tie-break state
  logic       tie_found_q, tie_found_d;
  logic [2:0] tie_code_q, tie_code_d;
  logic signed [7:0] tie_centre_q [4], tie_centre_d [4];
  logic       tie_active_q, tie_active_d;
  logic       use_second_q, use_second_d;
  logic       tie_ran_q, tie_ran_d;
  logic [5:0] tie_window_q [2], tie_window_d [2];
  logic signed [5:0] offset_q, offset_d;
  logic       moving_q, moving_d;
  logic       burst_q, burst_d;
  logic [4:0] up_clean_q, up_clean_d, down_clean_q, down_clean_d;
  logic       up_closed_q, up_closed_d, down_closed_q, down_closed_d;
  logic       cdr_learn_q, cdr_integ_hold_q, cdr_vote_hold_q;

  // Probe helpers
  logic [3:0] error_now;
  logic signed [7:0] middle [4];
  logic [6:0] width [4];
  logic [6:0] code_score, code_score_q;
  logic signed [7:0] scan_centre [4];
  logic [3:0] scan_open;
  logic signed [7:0] centre [4];
  logic signed [8:0] shift_sum;
  logic signed [7:0] mean_shift;

  for (genvar k = 0; k < 4; k++) begin : gen_probe
    logic signed [8:0] span;
    assign error_now[k] = probe_error_q[k] || !synced_i ||
                          ((mismatch_i & (32'h1111_1111 << k)) != '0);
    assign span         = 9'(low_q[k]) + 9'(high_q[k]) + 9'(!side_q);
    assign middle[k]    = 8'(span >>> 1);
    assign width[k]     = code_failed_q ? 7'd0 : 7'(upper_q[k] - lower_q[k]);
  end

  always_comb begin
    code_score = width[0];
    for (int k = 1; k < 4; k++) begin
      if (width[k] < code_score) begin
        code_score = width[k];
      end
    end
  end

  // The scan finds each side of a window to one trim step, so a code replaces the
  // best only where its window is wider by more than a step, and otherwise ties.
  logic score_wider, score_level;
  assign score_wider = !have_best_q || (best_score_q == '0 && code_score_q != '0) ||
                       {1'b0, code_score_q} > {1'b0, best_score_q} + 8'd1;
  assign score_level = {1'b0, code_score_q} + 8'd1 >= {1'b0, best_score_q};

  // Centres and open sides of the scanned code
  always_comb begin
    scan_open = '0;
    for (int k = 0; k < 4; k++) begin
      if (!code_failed_q && upper_q[k] != TrimMax && lower_q[k] != TrimMin) begin
        scan_centre[k] = 8'((9'(upper_q[k]) + 9'(lower_q[k]) + 9'sd1) >>> 1);
      end else begin
        scan_centre[k] = cal_trim_q[k];
      end
      scan_open = scan_open + 4'(upper_q[k] == TrimMax) + 4'(lower_q[k] == TrimMin);
    end
  end

  // Centring on the kept code
  always_comb begin
    shift_sum = '0;
    for (int k = 0; k < 4; k++) begin
      centre[k] = use_second_q ? tie_centre_q[k] : best_centre_q[k];
      shift_sum = shift_sum + 9'(centre[k]) - 9'(cal_trim_q[k]);
    end
    mean_shift = 8'(shift_sum >>> 2);
  end

  // Phase probes
  logic       offset_settled, probe_failed, next_side;
  logic [5:0] phase_window;

  assign offset_settled = cdr_offset_i == offset_q;
  assign probe_failed   = error_now != '0;
  assign phase_window   = 6'(up_clean_q) + 6'(down_clean_q);

  // Clean data windows
  // WindowWords must equal the CDR's lock window. The CDR judges its window on
  // counts registered a cycle after each word, so the checker's verdict is
  // registered too, and the window that ends at window_done_i is then exactly
  // the last WindowWords words counted here. A run that long means that every
  // word of it passed the checker.
  assign clean_run_d  = !word_ok_q                        ? '0 :
                        clean_run_q == 7'(WindowWords)    ? clean_run_q : clean_run_q + 7'd1;
  assign window_clean = window_done_i ? clean_run_q == 7'(WindowWords) : window_clean_q;

  // Next state
  logic retry;

  always_comb begin
    state_d       = state_q;
    timer_d       = timer_q + 10'd1;
    step_d        = step_q;
    side_d        = side_q;
    code_d        = code_q;
    restart_d     = 1'b0;
    cal_fail_d    = cal_fail_q;
    align_fail_d  = align_fail_q;
    aligned_d     = aligned_q;
    retries_d     = retries_q;
    clean_d       = clean_q;
    for (int k = 0; k < 8; k++) begin
      sar_d[k]      = sar_q[k];
      ones_d[k]     = ones_q[k];
      cal_trim_d[k] = cal_trim_q[k];
      trim_d[k]     = trim_q[k];
    end
    for (int k = 0; k < 4; k++) begin
      low_d[k]         = low_q[k];
      high_d[k]        = high_q[k];
      upper_d[k]       = upper_q[k];
      lower_d[k]       = lower_q[k];
      best_centre_d[k] = best_centre_q[k];
      tie_centre_d[k]  = tie_centre_q[k];
    end
    probe_error_d = probe_error_q;
    best_score_d  = best_score_q;
    best_code_d   = best_code_q;
    have_best_d   = have_best_q;
    code_failed_d = code_failed_q;
    open_sides_d  = open_sides_q;
    tie_found_d   = tie_found_q;
    tie_code_d    = tie_code_q;
    tie_active_d  = tie_active_q;
    use_second_d  = use_second_q;
    tie_ran_d     = tie_ran_q;
    tie_window_d[0] = tie_window_q[0];
    tie_window_d[1] = tie_window_q[1];
    offset_d      = offset_q;
    moving_d      = moving_q;
    burst_d       = burst_q;
    up_clean_d    = up_clean_q;
    down_clean_d  = down_clean_q;
    up_closed_d   = up_closed_q;
    down_closed_d = down_closed_q;
    next_side     = side_q;
    retry         = 1'b0;

    unique case (state_q)
      // Each word's ones are registered before they are summed, so the words counted
      // lie one cycle earlier; a trim reaches a clean word three cycles after it
      // changes, well inside the discarded words.
      Calibrate: begin
        if (timer_q >= 10'(Discard)) begin
          for (int k = 0; k < 8; k++) begin
            ones_d[k] = ones_q[k] + 7'(word_ones_q[k]);
          end
        end
        if (timer_q == 10'(Discard + CalWords - 1)) begin
          timer_d = '0;
          for (int k = 0; k < 8; k++) begin
            // Mostly ones means the threshold is still below the offset
            if (ones_d[k] <= 7'd32) begin
              sar_d[k][step_q] = 1'b0;
            end
            ones_d[k] = '0;
            if (step_q != 3'd0) begin
              sar_d[k][step_q - 3'd1] = 1'b1;
            end
            trim_d[k] = (sar_d[k] == 7'd0) ? TrimMin : signed'(8'(sar_d[k]) - 8'sd64);
          end
          if (step_q != 3'd0) begin
            step_d = step_q - 3'd1;
          end else begin
            for (int k = 0; k < 8; k++) begin
              cal_fail_d[k] = (sar_d[k] == 7'd127) || (sar_d[k] == 7'd0);
              cal_trim_d[k] = trim_d[k];
            end
            if (cal_fail_d != '0) begin
              state_d = Halt;
            end else begin
              state_d   = FirstLock;
              restart_d = 1'b1;
            end
          end
        end
      end

      Halt: begin
        timer_d = timer_q;
      end

      // Only an aligned reading on clean data counts at the start code. A misaligned
      // one is left to the sweep, because an over-equalised code flips half of the
      // edge samples between equal bits, clean data or not, just as a demux four
      // bits off does. A retry starts from the calibrated trims, which are set in
      // the first cycle here rather than with the time-out, to keep the time-out's
      // decision off the trims' path.
      FirstLock: begin
        if (timer_q == '0) begin
          for (int k = 0; k < 8; k++) begin
            trim_d[k] = cal_trim_q[k];
          end
        end
        if ((window_done_i && cdr_locked_i) || timer_q == 10'(FirstLockLimit - 1)) begin
          aligned_d     = aligned_q || (window_clean && !misaligned_i);
          state_d       = Relock;
          code_d        = '0;
          restart_d     = 1'b1;
          have_best_d   = 1'b0;
          code_failed_d = 1'b0;
          open_sides_d  = '0;
          tie_found_d   = 1'b0;
          tie_active_d  = 1'b0;
          use_second_d  = 1'b0;
          tie_ran_d     = 1'b0;
          tie_window_d[0] = '0;
          tie_window_d[1] = '0;
        end
      end

      // A time-out in the tie-break gives the code no phase window
      Relock: begin
        if (window_done_i && cdr_locked_i) begin
          state_d = WaitSync;
        end else if (timer_q == 10'(RelockLimit - 1)) begin
          if (tie_active_q) begin
            state_d = TieBreak;
            tie_window_d[use_second_q] = '0;
          end else begin
            state_d       = Score;
            code_failed_d = 1'b1;
          end
        end
      end

      WaitSync: begin
        if (synced_i) begin
          state_d       = Probe;
          side_d        = 1'b0;
          step_d        = '0;
          probe_error_d = '0;
          for (int k = 0; k < 4; k++) begin
            low_d[k]  = cal_trim_q[k];
            high_d[k] = TrimMax;
          end
          if (tie_active_q) begin
            state_d = PhaseProbe;
          end
          offset_d      = 6'sd1;
          moving_d      = 1'b1;
          burst_d       = 1'b0;
          up_clean_d    = '0;
          down_clean_d  = '0;
          up_closed_d   = 1'b0;
          down_closed_d = 1'b0;
        end else if (timer_q == 10'(SyncLimit - 1)) begin
          if (tie_active_q) begin
            state_d = TieBreak;
            tie_window_d[use_second_q] = '0;
          end else begin
            state_d       = Score;
            code_failed_d = 1'b1;
          end
        end
      end

      // Upper side first, then lower; the error-free end is kept in low or high
      Probe: begin
        for (int k = 0; k < 4; k++) begin
          trim_d[k] = middle[k];
        end
        if (timer_q >= 10'(Discard)) begin
          probe_error_d = error_now;
        end
        if (timer_q == 10'(Discard + ProbeWords - 1)) begin
          timer_d       = '0;
          probe_error_d = '0;
          for (int k = 0; k < 4; k++) begin
            if (low_q[k] < high_q[k]) begin
              if (!side_q) begin
                if (error_now[k]) high_d[k] = middle[k] - 8'sd1;
                else              low_d[k]  = middle[k];
              end else begin
                if (error_now[k]) low_d[k]  = middle[k] + 8'sd1;
                else              high_d[k] = middle[k];
              end
            end
          end
          if (step_q != 3'(Probes - 1)) begin
            step_d = step_q + 3'd1;
          end else if (!side_q) begin
            step_d = '0;
            side_d = 1'b1;
            for (int k = 0; k < 4; k++) begin
              upper_d[k] = low_d[k];
              low_d[k]   = TrimMin;
              high_d[k]  = cal_trim_q[k];
            end
          end else begin
            state_d = Score;
            for (int k = 0; k < 4; k++) begin
              lower_d[k] = high_d[k];
            end
          end
        end
      end

      // Ties keep the lower code because codes are tried upwards. The narrowest
      // window is registered in the first cycle and compared in the second, to
      // keep the minimum and the compare out of one cycle at the slow corner.
      Score: begin
        for (int k = 0; k < 4; k++) begin
          trim_d[k] = cal_trim_q[k];
        end
        if (timer_q != '0) begin
          if (score_wider) begin
            have_best_d   = 1'b1;
            best_score_d  = code_score_q;
            best_code_d   = code_q;
            tie_found_d   = 1'b0;
            for (int k = 0; k < 4; k++) begin
              best_centre_d[k] = scan_centre[k];
            end
          end else if (score_level && !tie_found_q) begin
            tie_found_d = 1'b1;
            tie_code_d  = code_q;
            for (int k = 0; k < 4; k++) begin
              tie_centre_d[k] = scan_centre[k];
            end
          end
          if (!code_failed_q) begin
            open_sides_d = open_sides_q + 7'(scan_open);
          end
          code_failed_d = 1'b0;
          if (code_q != 3'd7) begin
            code_d    = code_q + 3'd1;
            state_d   = Relock;
            restart_d = 1'b1;
          end else begin
            state_d = TieBreak;
          end
        end
      end

      // Both tied codes in turn, then the kept one. A zero score means that no
      // code opened, and then there is nothing to break.
      TieBreak: begin
        restart_d = 1'b1;
        if (!tie_active_q && tie_found_q && best_score_q != '0) begin
          tie_active_d = 1'b1;
          code_d       = best_code_q;
          state_d      = Relock;
          for (int k = 0; k < 4; k++) begin
            trim_d[k] = best_centre_q[k];
          end
        end else if (tie_active_q && !use_second_q) begin
          use_second_d = 1'b1;
          code_d       = tie_code_q;
          state_d      = Relock;
          for (int k = 0; k < 4; k++) begin
            trim_d[k] = tie_centre_q[k];
          end
        end else begin
          if (tie_active_q) begin
            use_second_d = tie_window_q[1] > tie_window_q[0];
            tie_ran_d    = 1'b1;
          end
          tie_active_d = 1'b0;
          state_d      = FinalLock;
        end
      end

      // One offset a probe, on each side in turn while both are open, then back to
      // the lock point. A probe counts its words in two bursts of 8, each at a
      // mark of the CDR once the offset has been reached and after 6 discarded
      // words. At 100 ppm the far end moves 0.8 steps in 16 words, and bursts
      // taken at the same point of the integrator's ramp see 0.4 steps of it.
      PhaseProbe: begin
        if (moving_q) begin
          if (offset_settled && (cdr_mark_i || (up_closed_q && down_closed_q))) begin
            moving_d = 1'b0;
            timer_d  = '0;
          end else if (timer_q == 10'(MoveLimit - 1)) begin
            tie_window_d[use_second_q] = '0;
            state_d = TieBreak;
          end
        end else if (up_closed_q && down_closed_q) begin
          tie_window_d[use_second_q] = phase_window;
          state_d = TieBreak;
        end else begin
          if (timer_q >= 10'(Discard)) begin
            probe_error_d = error_now;
          end
          if (timer_q == 10'(Discard + BurstWords - 1)) begin
            timer_d  = '0;
            moving_d = 1'b1;
            burst_d  = 1'b1;
          end
          // A probe that failed in its first burst ends there
          if (timer_q == 10'(Discard + BurstWords - 1) && (burst_q || probe_failed)) begin
            burst_d       = 1'b0;
            probe_error_d = '0;
            if (!side_q) begin
              up_clean_d  = probe_failed ? up_clean_q : up_clean_q + 5'd1;
              up_closed_d = probe_failed || up_clean_q == 5'(PhaseReach - 1);
              next_side   = !down_closed_q;
            end else begin
              down_clean_d  = probe_failed ? down_clean_q : down_clean_q + 5'd1;
              down_closed_d = probe_failed || down_clean_q == 5'(PhaseReach - 1);
              next_side     = up_closed_q;
            end
            side_d = next_side;
            if (up_closed_d && down_closed_d) begin
              offset_d = '0;
            end else if (next_side) begin
              offset_d = -signed'(6'(down_clean_d)) - 6'sd1;
            end else begin
              offset_d = signed'(6'(up_clean_d)) + 6'sd1;
            end
          end
        end
      end

      FinalLock: begin
        for (int k = 0; k < 4; k++) begin
          trim_d[k]   = centre[k];
          trim_d[k+4] = clamp_trim(9'(cal_trim_q[k+4]) + 9'(mean_shift));
        end
        clean_d = '0;
        // Data lock waits for an aligned reading on clean data
        if (window_done_i && cdr_locked_i) begin
          if (misaligned_i && window_clean) begin
            align_fail_d = 1'b1;
            state_d      = Halt;
          end else if (aligned_q || window_clean) begin
            aligned_d = 1'b1;
            state_d   = DataLock;
          end
        end else if (timer_q == 10'(FinalLimit - 1)) begin
          retry = 1'b1;
        end
      end

      DataLock: begin
        clean_d = word_ok_i ? clean_q + 7'd1 : '0;
        if (clean_q == 7'(CleanWords - 1) && word_ok_i) begin
          state_d = Locked;
        end else if (timer_q == 10'(DataLimit - 1)) begin
          retry = 1'b1;
        end
      end

      Locked: begin
        timer_d = timer_q;
      end

      default: state_d = Halt;
    endcase

    // Retry from the first lock
    if (retry) begin
      state_d   = FirstLock;
      restart_d = 1'b1;
      if (retries_q != 4'hf) begin
        retries_d = retries_q + 4'd1;
      end
    end

    // Alignment in the sweep
    // Codes rise from the least boost, so the first clean window is judged at the
    // least-boosted code that opens the eye
    if ((state_q == Relock || state_q == WaitSync || state_q == Probe) &&
        window_done_i && window_clean && !aligned_q) begin
      if (misaligned_i) begin
        align_fail_d = 1'b1;
        state_d      = Halt;
      end else begin
        aligned_d = 1'b1;
      end
    end

    if (state_d != state_q) begin
      timer_d = '0;
    end

    if (start_i) begin
      state_d      = Calibrate;
      timer_d      = '0;
      step_d       = 3'd6;
      cal_fail_d   = '0;
      align_fail_d = 1'b0;
      aligned_d    = 1'b0;
      retries_d    = '0;
      for (int k = 0; k < 8; k++) begin
        sar_d[k]      = 7'd64;
        ones_d[k]     = '0;
        trim_d[k]     = '0;
        cal_trim_d[k] = '0;
      end
    end
  end

  // Sequence and search state
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q       <= Calibrate;
      timer_q       <= '0;
      step_q        <= 3'd6;
      side_q        <= 1'b0;
      code_q        <= '0;
      restart_q     <= 1'b0;
      cdr_enable_q  <= 1'b0;
      cdr_track_q   <= 1'b1;
      cal_fail_q    <= '0;
      align_fail_q  <= 1'b0;
      retries_q     <= '0;
      clean_q       <= '0;
      probe_error_q <= '0;
      best_score_q  <= '0;
      best_code_q   <= '0;
      have_best_q   <= 1'b0;
      code_failed_q <= 1'b0;
      open_sides_q     <= '0;
      cdr_learn_q      <= 1'b0;
      cdr_integ_hold_q <= 1'b0;
      cdr_vote_hold_q  <= 1'b0;
    end else begin
      state_q       <= state_d;
      timer_q       <= timer_d;
      step_q        <= step_d;
      side_q        <= side_d;
      code_q        <= code_d;
      restart_q     <= restart_d;
      // The loop's controls follow the state a cycle later, off the filter's path
      cdr_enable_q  <= state_q != Calibrate && state_q != Halt;
      cdr_track_q   <= state_q != FirstLock;
      cal_fail_q    <= cal_fail_d;
      align_fail_q  <= align_fail_d;
      retries_q     <= retries_d;
      clean_q       <= clean_d;
      probe_error_q <= probe_error_d;
      best_score_q  <= best_score_d;
      best_code_q   <= best_code_d;
      have_best_q   <= have_best_d;
      code_failed_q <= code_failed_d;
      open_sides_q     <= open_sides_d;
      cdr_learn_q      <= state_q == Probe;
      cdr_integ_hold_q <= tie_active_q;
      cdr_vote_hold_q  <= state_q == PhaseProbe;
    end
  end

  // Tie-break and phase probes
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      tie_found_q     <= 1'b0;
      tie_code_q      <= '0;
      tie_active_q    <= 1'b0;
      use_second_q    <= 1'b0;
      tie_ran_q       <= 1'b0;
      tie_window_q[0] <= '0;
      tie_window_q[1] <= '0;
      offset_q        <= '0;
      moving_q        <= 1'b0;
      burst_q         <= 1'b0;
      up_clean_q      <= '0;
      down_clean_q    <= '0;
      up_closed_q     <= 1'b0;
      down_closed_q   <= 1'b0;
      for (int k = 0; k < 4; k++) begin
        tie_centre_q[k] <= '0;
      end
    end else begin
      tie_found_q     <= tie_found_d;
      tie_code_q      <= tie_code_d;
      tie_active_q    <= tie_active_d;
      use_second_q    <= use_second_d;
      tie_ran_q       <= tie_ran_d;
      tie_window_q[0] <= tie_window_d[0];
      tie_window_q[1] <= tie_window_d[1];
      offset_q        <= offset_d;
      moving_q        <= moving_d;
      burst_q         <= burst_d;
      up_clean_q      <= up_clean_d;
      down_clean_q    <= down_clean_d;
      up_closed_q     <= up_closed_d;
      down_closed_q   <= down_closed_d;
      for (int k = 0; k < 4; k++) begin
        tie_centre_q[k] <= tie_centre_d[k];
      end
    end
  end

  // Clean windows, alignment and the narrowest window
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      code_score_q   <= '0;
      word_ok_q      <= 1'b0;
      clean_run_q    <= '0;
      window_clean_q <= 1'b0;
      aligned_q      <= 1'b0;
    end else begin
      code_score_q   <= code_score;
      word_ok_q      <= word_ok_i;
      clean_run_q    <= clean_run_d;
      window_clean_q <= window_clean && !restart_q;
      aligned_q      <= aligned_d;
    end
  end

  // Trims and calibration
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      for (int k = 0; k < 8; k++) begin
        word_ones_q[k] <= '0;
        sar_q[k]       <= 7'd64;
        ones_q[k]      <= '0;
        cal_trim_q[k]  <= '0;
        trim_q[k]      <= '0;
      end
    end else begin
      for (int k = 0; k < 4; k++) begin
        word_ones_q[k]   <= sampler_ones(data_i, k);
        word_ones_q[k+4] <= sampler_ones(edge_i, k);
      end
      for (int k = 0; k < 8; k++) begin
        sar_q[k]       <= sar_d[k];
        ones_q[k]      <= ones_d[k];
        cal_trim_q[k]  <= cal_trim_d[k];
        trim_q[k]      <= trim_d[k];
      end
    end
  end

  // Window bounds
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      for (int k = 0; k < 4; k++) begin
        low_q[k]         <= '0;
        high_q[k]        <= '0;
        upper_q[k]       <= '0;
        lower_q[k]       <= '0;
        best_centre_q[k] <= '0;
      end
    end else begin
      for (int k = 0; k < 4; k++) begin
        low_q[k]         <= low_d[k];
        high_q[k]        <= high_d[k];
        upper_q[k]       <= upper_d[k];
        lower_q[k]       <= lower_d[k];
        best_centre_q[k] <= best_centre_d[k];
      end
    end
  end

  // Outputs
  logic [2:0] kept_code, kept_code_d;

  assign kept_code   = use_second_q ? tie_code_q : best_code_q;
  assign kept_code_d = use_second_d ? tie_code_d : best_code_d;

  always_comb begin
    for (int k = 0; k < 8; k++) begin
      trim_o[k] = 7'(trim_q[k]);
    end
  end

  assign eq_code_o      = applied_code(state_q, start_code_i, kept_code, code_q);
  assign eq_code_next_o = applied_code(state_d, start_code_next_i, kept_code_d, code_d);
  assign cal_o          = state_q == Calibrate;
  assign cdr_enable_o   = cdr_enable_q;
  assign cdr_track_o    = cdr_track_q;
  assign cdr_restart_o  = restart_q;
  assign cdr_learn_o      = cdr_learn_q;
  assign cdr_integ_hold_o = cdr_integ_hold_q;
  assign cdr_vote_hold_o  = cdr_vote_hold_q;
  assign cdr_offset_o   = offset_q;
  assign search_o       = state_q == Probe || state_q == PhaseProbe;
  assign lock_o         = state_q == Locked;
  assign cal_fail_o     = cal_fail_q;
  assign align_fail_o   = align_fail_q;
  assign state_o        = state_q;
  assign trained_code_o = kept_code;
  assign score_o        = best_score_q;
  assign retries_o      = retries_q;
  assign open_sides_o   = open_sides_q;
  assign tie_ran_o      = tie_ran_q;
  assign tie_codes_o    = {tie_code_q, best_code_q};
  assign tie_windows_o  = {tie_window_q[1], tie_window_q[0]};

endmodule
