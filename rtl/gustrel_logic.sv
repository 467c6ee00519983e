// Gustrel lane logic on clk100
//
// The geared data word goes to the PRBS7 checker and, with the geared edge
// word, to the bang-bang CDR that drives the interpolator. The sequencer trains
// the lane after reset through the equaliser code, the sampler trims and cal,
// and the register block gives the host gains, overrides and status.
module gustrel_logic (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [15:0] dout_i,
  input  logic [15:0] eout_i,
  output logic [31:0] word_o,
  output logic [5:0]  pi_code_o,
  output logic [2:0]  eq_code_o,
  output logic [7:1]  eq_o,
  output logic [55:0] trim_o,
  output logic        cal_o,
  input  logic [5:0]  reg_addr_i,
  input  logic [31:0] reg_wdata_i,
  input  logic        reg_write_i,
  output logic [31:0] reg_rdata_o,
  output logic        lock_o
);

  // Reset synchroniser, asserted at once and released on clk100
  logic [1:0] reset_sync_q;
  logic       rst_sync_n;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      reset_sync_q <= '0;
    end else begin
      reset_sync_q <= {reset_sync_q[0], 1'b1};
    end
  end

  assign rst_sync_n = reset_sync_q[1];

  logic [31:0] data_word, edge_word;
  logic [31:0] expected, mismatch;
  logic        synced, inverted, word_ok;
  logic        start, eq_override, eq_override_next, pi_override;
  logic [2:0]  eq_override_code, eq_override_code_next, start_code, start_code_next;
  logic [2:0]  seq_eq_code, seq_eq_code_next, eq_code_next, trained_code;
  logic [5:0]  pi_override_code, pi_code, pi_gray;
  logic [3:0]  kp_acquire, ki_acquire, kp_track, ki_track, state, retries;
  logic        cdr_enable, cdr_track, cdr_restart, search;
  logic        window_done, cdr_locked, misaligned, lock;
  logic [7:0]  cal_fail;
  logic        align_fail, cal;
  logic [6:0]  score, open_sides;
  logic [7:0][6:0] trims;
  logic        cdr_learn, cdr_integ_hold, cdr_vote_hold, cdr_mark, tie_ran;
  logic signed [5:0] cdr_offset, applied_offset;
  logic [1:0][2:0] tie_codes;
  logic [1:0][5:0] tie_windows;

  gustrel_gearbox i_gearbox (
    .clk_i  ( clk_i      ),
    .rst_ni ( rst_sync_n ),
    .dout_i ( dout_i     ),
    .eout_i ( eout_i     ),
    .data_o ( data_word  ),
    .edge_o ( edge_word  )
  );

  gustrel_prbs7_check i_check (
    .clk_i      ( clk_i      ),
    .rst_ni     ( rst_sync_n ),
    .word_i     ( data_word  ),
    .hold_i     ( search     ),
    .synced_o   ( synced     ),
    .inverted_o ( inverted   ),
    .expected_o ( expected   ),
    .mismatch_o ( mismatch   ),
    .word_ok_o  ( word_ok    )
  );

  // The phase detector takes the checker's bits whenever it is synchronised, so
  // wrong decisions (a scanned threshold, a poor code) never make false votes
  gustrel_cdr i_cdr (
    .clk_i           ( clk_i            ),
    .rst_ni          ( rst_sync_n       ),
    .data_i          ( data_word        ),
    .edge_i          ( edge_word        ),
    .expected_i      ( expected         ),
    .use_expected_i  ( synced           ),
    .enable_i        ( cdr_enable       ),
    .track_i         ( cdr_track        ),
    .kp_acquire_i    ( kp_acquire       ),
    .ki_acquire_i    ( ki_acquire       ),
    .kp_track_i      ( kp_track         ),
    .ki_track_i      ( ki_track         ),
    .override_i      ( pi_override      ),
    .override_code_i ( pi_override_code ),
    .restart_i       ( cdr_restart      ),
    .learn_i         ( cdr_learn        ),
    .integ_hold_i    ( cdr_integ_hold   ),
    .vote_hold_i     ( cdr_vote_hold    ),
    .offset_i        ( cdr_offset       ),
    .offset_o        ( applied_offset   ),
    .mark_o          ( cdr_mark         ),
    .code_o          ( pi_code          ),
    .gray_o          ( pi_gray          ),
    .window_done_o   ( window_done      ),
    .locked_o        ( cdr_locked       ),
    .misaligned_o    ( misaligned       )
  );

  gustrel_seq i_seq (
    .clk_i             ( clk_i            ),
    .rst_ni            ( rst_sync_n       ),
    .start_i           ( start            ),
    .start_code_i      ( start_code       ),
    .start_code_next_i ( start_code_next  ),
    .data_i            ( data_word        ),
    .edge_i            ( edge_word        ),
    .mismatch_i        ( mismatch         ),
    .synced_i          ( synced           ),
    .word_ok_i         ( word_ok          ),
    .window_done_i     ( window_done      ),
    .cdr_locked_i      ( cdr_locked       ),
    .misaligned_i      ( misaligned       ),
    .cdr_offset_i      ( applied_offset   ),
    .cdr_mark_i        ( cdr_mark         ),
    .eq_code_o         ( seq_eq_code      ),
    .eq_code_next_o    ( seq_eq_code_next ),
    .trim_o            ( trims            ),
    .cal_o             ( cal              ),
    .cdr_enable_o      ( cdr_enable       ),
    .cdr_track_o       ( cdr_track        ),
    .cdr_restart_o     ( cdr_restart      ),
    .cdr_learn_o       ( cdr_learn        ),
    .cdr_integ_hold_o  ( cdr_integ_hold   ),
    .cdr_vote_hold_o   ( cdr_vote_hold    ),
    .cdr_offset_o      ( cdr_offset       ),
    .search_o          ( search           ),
    .lock_o            ( lock             ),
    .cal_fail_o        ( cal_fail         ),
    .align_fail_o      ( align_fail       ),
    .state_o           ( state            ),
    .trained_code_o    ( trained_code     ),
    .score_o           ( score            ),
    .retries_o         ( retries          ),
    .open_sides_o      ( open_sides       ),
    .tie_ran_o         ( tie_ran          ),
    .tie_codes_o       ( tie_codes        ),
    .tie_windows_o     ( tie_windows      )
  );

  gustrel_regs i_regs (
    .clk_i                   ( clk_i                 ),
    .rst_ni                  ( rst_sync_n            ),
    .addr_i                  ( reg_addr_i            ),
    .wdata_i                 ( reg_wdata_i           ),
    .write_i                 ( reg_write_i           ),
    .rdata_o                 ( reg_rdata_o           ),
    .start_o                 ( start                 ),
    .eq_override_o           ( eq_override           ),
    .eq_override_code_o      ( eq_override_code      ),
    .pi_override_o           ( pi_override           ),
    .pi_override_code_o      ( pi_override_code      ),
    .start_code_o            ( start_code            ),
    .eq_override_next_o      ( eq_override_next      ),
    .eq_override_code_next_o ( eq_override_code_next ),
    .start_code_next_o       ( start_code_next       ),
    .kp_acquire_o            ( kp_acquire            ),
    .ki_acquire_o            ( ki_acquire            ),
    .kp_track_o              ( kp_track              ),
    .ki_track_o              ( ki_track              ),
    .cal_fail_i              ( cal_fail              ),
    .align_fail_i            ( align_fail            ),
    .inverted_i              ( inverted              ),
    .cdr_locked_i            ( cdr_locked            ),
    .lock_i                  ( lock                  ),
    .synced_i                ( synced                ),
    .state_i                 ( state                 ),
    .retries_i               ( retries               ),
    .eq_code_i               ( eq_code_o             ),
    .trained_code_i          ( trained_code          ),
    .pi_code_i               ( pi_code               ),
    .score_i                 ( score                 ),
    .trim_i                  ( trims                 ),
    .open_sides_i            ( open_sides            ),
    .tie_ran_i               ( tie_ran               ),
    .tie_codes_i             ( tie_codes             ),
    .tie_windows_i           ( tie_windows           ),
    .mismatch_i              ( mismatch              )
  );

  // Trims leave as sign and magnitude, sign set for a positive value
  for (genvar k = 0; k < 8; k++) begin : gen_trim
    logic [5:0] magnitude;
    assign magnitude        = trims[k][6] ? 6'(-trims[k]) : trims[k][5:0];
    assign trim_o[7*k +: 7] = {!trims[k][6] && trims[k] != '0, magnitude};
  end

  // Equaliser lines
  // The thermometer is registered from the code's next value, so that the lines
  // change on the same edge as eq_code_o and reach the AFE straight from flops
  logic [7:1] eq_d, eq_q;

  assign eq_code_next = eq_override_next ? eq_override_code_next : seq_eq_code_next;

  for (genvar k = 1; k < 8; k++) begin : gen_eq
    assign eq_d[k] = eq_code_next >= 3'(k);
  end

  always_ff @(posedge clk_i or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      eq_q <= '0;
    end else begin
      eq_q <= eq_d;
    end
  end

  assign word_o    = data_word;
  assign pi_code_o = pi_gray;
  assign eq_code_o = eq_override ? eq_override_code : seq_eq_code;
  assign eq_o      = eq_q;
  assign cal_o     = cal;
  assign lock_o    = lock;

endmodule
