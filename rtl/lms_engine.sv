// ==============================================================================
// lms_engine.sv  SS-LMS of the post and canceller taps
// ==============================================================================
module lms_engine
  import biaxo_pkg::*;
#(
  parameter int STEP_MARGIN = 12
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] word_d,
  input  logic [7:0]  word_e,
  input  logic [14:0] state,         // checker state of this word
  input  logic        locked,
  input  logic        adapt,         // taps adapt
  input  logic        track,         // threshold follows a level
  input  logic        track_zero,    // the '0' level instead of the '1' level
  input  logic        clear,
  input  logic        freeze,
  input  logic        clip,          // canceller codes out to STEP_MARGIN
  input  logic [9:0]  lms_limit,
  input  logic [7:0]  level_limit,
  input  logic [4:0]  load,          // post, a0, a1, b0, b1
  input  logic [5:0]  load_code,
  input  logic        load_threshold,
  input  logic [6:0]  load_threshold_code,
  output logic [29:0] codes,         // {b1, b0, a1, a0, post}
  output logic [6:0]  threshold,
  output logic        busy,
  output logic [4:0]  pinned         // {b1, b0, a1, a0, post}
);

  logic [15:0]        victim;
  logic [15:0]        neighbour_a;
  logic [15:0]        neighbour_b;
  logic [30:0]        run_victim;
  logic [30:0]        run_a;
  logic [30:0]        run_b;
  logic               last_victim;
  logic               last_a;
  logic               last_b;
  logic [16:0]        victim_k1;
  logic [16:0]        a_k1;
  logic [16:0]        b_k1;
  logic signed [4:0]  sum [5];
  logic signed [4:0]  sum_level;
  logic signed [4:0]  step [5];
  logic signed [4:0]  step_level;
  logic               adapt_q;
  logic               track_q;
  logic [4:0]         tap_busy;

  // ------------------------------------------------------------------------------
  // Reference bits
  // ------------------------------------------------------------------------------
  // The neighbours carry the victim's PRBS15 ahead by a fixed count, so their
  // states are fixed GF(2) maps of the locked victim state.
  assign run_victim  = prbs_run(state, 15, 14);
  assign run_a       = prbs_run(gf2_apply(JUMP_A, state), 15, 14);
  assign run_b       = prbs_run(gf2_apply(JUMP_B, state), 15, 14);
  assign victim      = run_victim[15:0];
  assign neighbour_a = run_a[15:0];
  assign neighbour_b = run_b[15:0];

  // bit k - 1 of every position, the first from the previous word
  assign victim_k1 = {victim, last_victim};
  assign a_k1      = {neighbour_a, last_a};
  assign b_k1      = {neighbour_b, last_b};

  // ------------------------------------------------------------------------------
  // Sign-sign products
  // ------------------------------------------------------------------------------
  // Errors count only where the even decision is the level tracked, and
  // s(e) s(x) is +1 where e equals x.
  always_comb begin
    for (int t = 0; t < 5; t++) sum[t] = '0;
    sum_level = '0;
    for (int j = 0; j < 8; j++) begin
      if (word_d[2*j] != track_zero) begin
        sum[0]    = sum[0] + ((word_e[j] == victim_k1[2*j])      ? 5'sd1 : -5'sd1);
        sum[1]    = sum[1] + ((word_e[j] == neighbour_a[2*j])    ? 5'sd1 : -5'sd1);
        sum[2]    = sum[2] + ((word_e[j] == a_k1[2*j])           ? 5'sd1 : -5'sd1);
        sum[3]    = sum[3] + ((word_e[j] == neighbour_b[2*j])    ? 5'sd1 : -5'sd1);
        sum[4]    = sum[4] + ((word_e[j] == b_k1[2*j])           ? 5'sd1 : -5'sd1);
        sum_level = sum_level + (word_e[j] ? 5'sd1 : -5'sd1);
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_victim <= 1'b0;
      last_a      <= 1'b0;
      last_b      <= 1'b0;
      adapt_q     <= 1'b0;
      track_q     <= 1'b0;
      step_level  <= '0;
      for (int t = 0; t < 5; t++) step[t] <= '0;
    end else begin
      last_victim <= victim[15];
      last_a      <= neighbour_a[15];
      last_b      <= neighbour_b[15];
      adapt_q     <= adapt && locked && !track_zero;
      track_q     <= track;
      step_level  <= sum_level;
      for (int t = 0; t < 5; t++) step[t] <= sum[t];
    end
  end

  // ------------------------------------------------------------------------------
  // Taps and threshold
  // ------------------------------------------------------------------------------
  for (genvar t = 0; t < 5; t++) begin : g_tap
    lms_tap #(
      .CLIP (t == 0 ? 0 : STEP_MARGIN)
    ) u_tap (
      .clk       (clk),
      .rst_n     (rst_n),
      .clear     (clear),
      .enable    (adapt_q),
      .step      (step[t]),
      .limit     (lms_limit),
      .freeze    (freeze),
      .clip      (clip),
      .load      (load[t]),
      .load_code (load_code),
      .code      (codes[t*6 +: 6]),
      .busy      (tap_busy[t]),
      .pinned    (pinned[t])
    );
  end

  assign busy = |tap_busy;

  level_tracker u_level (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (track_q),
    .step      (step_level),
    .limit     (level_limit),
    .load      (load_threshold),
    .load_code (load_threshold_code),
    .code      (threshold)
  );

endmodule
