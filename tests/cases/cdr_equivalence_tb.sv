// Co-simulation of gustrel_cdr against gustrel_cdr_reference on random words and controls;
// prints the cycles that differ in any output or filter register
module tb;
  logic clk = 0, rst_n = 0;
  logic [31:0] data, edges, expected;
  logic use_expected, enable, track, override, restart, learn, integ_hold, vote_hold;
  logic signed [5:0] offset, offset_a, offset_b;
  logic mark_a, mark_b;
  logic [3:0] kpa, kia, kpt, kit;
  logic [5:0] ocode;
  logic [5:0] code_a, code_b, gray_a, gray_b;
  logic wd_a, wd_b, lk_a, lk_b, mis_a, mis_b;
  int mismatches = 0, locks = 0, highs = 0, lows = 0, windows = 0, steps = 0, marks = 0, loads = 0, jumps = 0;
  logic [5:0] gray_before;
  logic signed [5:0] offset_before;
  int unsigned seed = 1;
  int bias;

  gustrel_cdr_reference a (.clk_i(clk), .rst_ni(rst_n), .data_i(data), .edge_i(edges), .expected_i(expected),
    .use_expected_i(use_expected), .enable_i(enable), .track_i(track), .kp_acquire_i(kpa), .ki_acquire_i(kia),
    .kp_track_i(kpt), .ki_track_i(kit), .override_i(override), .override_code_i(ocode), .restart_i(restart),
    .learn_i(learn), .integ_hold_i(integ_hold), .vote_hold_i(vote_hold), .offset_i(offset), .offset_o(offset_a),
    .mark_o(mark_a), .code_o(code_a), .gray_o(gray_a), .window_done_o(wd_a), .locked_o(lk_a), .misaligned_o(mis_a));
  gustrel_cdr b (.clk_i(clk), .rst_ni(rst_n), .data_i(data), .edge_i(edges), .expected_i(expected),
    .use_expected_i(use_expected), .enable_i(enable), .track_i(track), .kp_acquire_i(kpa), .ki_acquire_i(kia),
    .kp_track_i(kpt), .ki_track_i(kit), .override_i(override), .override_code_i(ocode), .restart_i(restart),
    .learn_i(learn), .integ_hold_i(integ_hold), .vote_hold_i(vote_hold), .offset_i(offset), .offset_o(offset_b),
    .mark_o(mark_b), .code_o(code_b), .gray_o(gray_b), .window_done_o(wd_b), .locked_o(lk_b), .misaligned_o(mis_b));

  always #5 clk = ~clk;

  initial begin
    data = 0; edges = 0; expected = 0; use_expected = 0; enable = 0; track = 0; override = 0; restart = 0;
    learn = 0; integ_hold = 0; vote_hold = 0; offset = 0;
    kpa = 3; kia = 10; kpt = 4; kit = 12; ocode = 0; bias = 0;
    #23 rst_n = 1;
    // Seeded once, so that every block of 2000 cycles draws its own gains
    void'($urandom(seed));
    for (int cycle = 0; cycle < `CYCLES; cycle++) begin
      @(negedge clk);
      if (cycle % 2000 == 0) begin
        kpa = $urandom % 16; kia = $urandom % 16; kpt = $urandom % 16; kit = $urandom % 16;
        bias = $urandom % 4;
      end
      data = $urandom; expected = $urandom; use_expected = ($urandom % 8) != 0;
      // edges: random, or copies of the decisions shifted to give mostly early or late votes
      case (bias)
        0: edges = $urandom;
        1: edges = use_expected ? expected : data;
        2: edges = use_expected ? expected >> 1 : data >> 1;
        default: edges = ($urandom % 2) ? (use_expected ? expected : data) : (use_expected ? expected >> 1 : data >> 1);
      endcase
      enable = ($urandom % 500) != 0;
      // Tracking for long stretches, so that the learnt mean fills up now and then
      track = track ? ($urandom % 10000) != 0 : ($urandom % 30) == 0;
      learn = learn ? ($urandom % 300) != 0 : ($urandom % 100) == 0;
      integ_hold = integ_hold ? ($urandom % 150) != 0 : ($urandom % 1500) == 0;
      vote_hold = vote_hold ? ($urandom % 100) != 0 : ($urandom % 600) == 0;
      if ($urandom % 40 == 0) offset = 6'($signed($urandom % 35) - 17);
      offset_before = offset_b;
      gray_before = gray_b;
      override = ($urandom % 700) == 0;
      ocode = $urandom;
      restart = ($urandom % 400) == 0;
      #1;
      if (a.integ_load) loads++;
      @(posedge clk); #1;
      if (a.delta_raw > a.OneStep) highs++;
      if (a.delta_raw < -a.OneStep) lows++;
      if (lk_a) locks++;
      if (wd_a) windows++;
      if (offset_b != offset_before) steps++;
      if (mark_a) marks++;
      // Outside an override the Gray code moves by one bit at most
      if (!override && $countones(gray_b ^ gray_before) > 1) jumps++;
      if ({code_a, gray_a, wd_a, lk_a, mis_a, offset_a, mark_a} !== {code_b, gray_b, wd_b, lk_b, mis_b, offset_b, mark_b} ||
          a.phase_q !== b.phase_q || a.integ_q !== b.integ_q || a.residue_q !== b.residue_q ||
          a.residue_bad_q !== b.residue_bad_q || a.vote_sum_q !== b.vote_sum_q) begin
        mismatches++;
        if (mismatches < 5) $display("mismatch at cycle %0d", cycle);
      end
    end
    $display("cycles=%0d mismatches=%0d clamp_high=%0d clamp_low=%0d locked_cycles=%0d windows=%0d steps=%0d marks=%0d loads=%0d jumps=%0d",
             `CYCLES, mismatches, highs, lows, locks, windows, steps, marks, loads, jumps);
    $finish;
  end
endmodule
