// PRBS7 checker (x^7 + x^6 + 1)
//
// While hunting, every bit is predicted from the two received bits 7 and 6
// before it. After four clean words in a row the generator is loaded from the
// word and then runs free, so every error is charged to its own bit position
// and therefore to its sampler. A word with fewer than 8 or more than 24 ones
// is never clean, which keeps a silent far end from passing, and a run of
// words that mismatch in every bit is reported as inverted data.
module gustrel_prbs7_check
  import gustrel_pkg::count_ones;
(
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [31:0] word_i,
  input  logic        hold_i,
  output logic        synced_o,
  output logic        inverted_o,
  output logic [31:0] expected_o,
  output logic [31:0] mismatch_o,
  output logic        word_ok_o
);

  localparam int unsigned SyncWords   = 4;
  localparam int unsigned InvertWords = 4;
  localparam int unsigned DropWords   = 32;
  localparam int unsigned DropErrors  = 8;

  logic        synced_q, synced_d;
  logic        inverted_q, inverted_d;
  logic [6:0]  history_q, history_d;
  logic [6:0]  state_d;
  logic [5:0]  run_q, run_d;
  logic [2:0]  invert_run_q, invert_run_d;

  logic [32:0] received;
  logic [38:0] generated;
  logic [31:0] expected_q;
  logic [31:0] self_mismatch, gen_mismatch;
  logic [5:0]  ones, error_count;
  logic        ones_ok;

  // Predictions from received and generated bits
  // The generator runs one word ahead into expected_q, which keeps its XOR
  // chain out of the CDR's path.
  assign received[6:0]  = history_q;
  assign received[32:7] = word_i[25:0];
  assign generated[6:0] = state_d;
  for (genvar i = 0; i < 32; i++) begin : gen_predict
    assign self_mismatch[i]   = word_i[i] ^ received[i] ^ received[i+1];
    assign generated[i+7]     = generated[i] ^ generated[i+1];
    assign gen_mismatch[i]    = word_i[i] ^ expected_q[i];
  end

  assign ones        = count_ones(word_i);
  assign ones_ok     = (ones >= 6'd8) && (ones <= 6'd24);
  assign error_count = count_ones(gen_mismatch);

  // Hunt, sync and drop
  always_comb begin
    synced_d     = synced_q;
    inverted_d   = inverted_q;
    history_d    = word_i[31:25];
    state_d      = expected_q[31:25];
    run_d        = run_q;
    invert_run_d = invert_run_q;

    if (!synced_q) begin
      if (ones_ok && self_mismatch == '0) begin
        run_d = run_q + 6'd1;
        if (run_q == 6'(SyncWords - 1)) begin
          synced_d   = 1'b1;
          inverted_d = 1'b0;
          state_d    = word_i[31:25];
          run_d      = '0;
        end
      end else begin
        run_d = '0;
      end

      if (ones_ok && self_mismatch == '1) begin
        if (invert_run_q == 3'(InvertWords - 1)) begin
          inverted_d = 1'b1;
        end else begin
          invert_run_d = invert_run_q + 3'd1;
        end
      end else begin
        invert_run_d = '0;
      end
    end else begin
      invert_run_d = '0;
      if (!hold_i && error_count >= 6'(DropErrors)) begin
        run_d = run_q + 6'd1;
        if (run_q == 6'(DropWords - 1)) begin
          synced_d = 1'b0;
          run_d    = '0;
        end
      end else begin
        run_d = '0;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      synced_q     <= 1'b0;
      inverted_q   <= 1'b0;
      history_q    <= '0;
      expected_q   <= '0;
      run_q        <= '0;
      invert_run_q <= '0;
    end else begin
      synced_q     <= synced_d;
      inverted_q   <= inverted_d;
      history_q    <= history_d;
      expected_q   <= generated[38:7];
      run_q        <= run_d;
      invert_run_q <= invert_run_d;
    end
  end

  assign synced_o   = synced_q;
  assign inverted_o = inverted_q;
  assign expected_o = expected_q;
  assign mismatch_o = synced_q ? gen_mismatch : self_mismatch;
  assign word_ok_o  = synced_q && ones_ok && (gen_mismatch == '0);

endmodule
