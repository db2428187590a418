// ==============================================================================
// prbs_checker.sv  self-aligning PRBS checker with error count
// ==============================================================================
module prbs_checker
  import biaxo_pkg::*;
#(
  parameter int LOCK_WORDS = 4,    // consecutive clean words to lock
  parameter int LOSE_WORDS = 4,    // consecutive bad words to unlock
  parameter int BAD_BITS   = 4     // errors that make a word bad
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] word,
  input  logic [1:0]  order,
  input  logic        restart,
  input  logic        count,
  input  logic        clear,
  input  logic        snapshot,
  output logic        locked,
  output logic [14:0] state,          // bits k to k + 14 of this word when locked
  output logic [31:0] errors,         // at the last snapshot
  output logic [31:0] bits            // at the last snapshot
);

  logic [30:0] run_state;
  logic [30:0] run_word;
  logic [4:0]  mismatch;
  logic [3:0]  good;
  logic [3:0]  bad;
  logic [31:0] error_count;
  logic [31:0] bit_count;
  logic [14:0] word_low;

  // ------------------------------------------------------------------------------
  // Prediction from the state and from the word itself
  // ------------------------------------------------------------------------------
  assign word_low = word[14:0];

  always_comb begin
    case (order)
      2'd0:    begin run_state = prbs_run(state, 7, 6);   run_word = prbs_run(word_low, 7, 6);   end
      2'd1:    begin run_state = prbs_run(state, 9, 5);   run_word = prbs_run(word_low, 9, 5);   end
      2'd2:    begin run_state = prbs_run(state, 11, 9);  run_word = prbs_run(word_low, 11, 9);  end
      default: begin run_state = prbs_run(state, 15, 14); run_word = prbs_run(word_low, 15, 14); end
    endcase
  end

  assign mismatch = popcount16(run_state[15:0] ^ word);

  // ------------------------------------------------------------------------------
  // Alignment
  // ------------------------------------------------------------------------------
  // Unlocked, the state is reseeded from every word, and a word that the
  // previous one predicts in full counts towards lock. An all-zero word is
  // never counted, because zeros satisfy every recurrence.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= '0;
      locked <= 1'b0;
      good   <= '0;
      bad    <= '0;
    end else if (restart) begin
      locked <= 1'b0;
      good   <= '0;
      bad    <= '0;
    end else if (!locked) begin
      state <= run_word[16 +: 15];
      if (mismatch == 5'd0 && word != '0) begin
        good <= good + 4'd1;
        if (good == 4'(LOCK_WORDS - 1)) begin
          locked <= 1'b1;
          state  <= run_state[16 +: 15];
          bad    <= '0;
        end
      end else begin
        good <= '0;
      end
    end else begin
      state <= run_state[16 +: 15];
      if (mismatch >= 5'(BAD_BITS)) begin
        bad <= bad + 4'd1;
        if (bad == 4'(LOSE_WORDS - 1)) begin
          locked <= 1'b0;
          good   <= '0;
        end
      end else begin
        bad <= '0;
      end
    end
  end

  // ------------------------------------------------------------------------------
  // Counts
  // ------------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      error_count <= '0;
      bit_count   <= '0;
      errors      <= '0;
      bits        <= '0;
    end else begin
      if (clear) begin
        error_count <= '0;
        bit_count   <= '0;
      end else if (count && locked && !restart) begin
        if (error_count <= 32'hffff_ffff - 32'd16) error_count <= error_count + 32'(mismatch);
        else                                      error_count <= '1;
        if (bit_count != '1 && bit_count[31:4] != '1) bit_count <= bit_count + 32'd16;
      end
      if (snapshot) begin
        errors <= error_count;
        bits   <= bit_count;
      end
    end
  end

endmodule
