// ==============================================================================
// tx_calibration.sv  comparator offset and tail current engines
// ==============================================================================
module tx_calibration (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run_cmp,
  input  logic        run_tail,
  input  logic        cmp_dec,
  input  logic [7:0]  settle,
  input  logic [3:0]  votes,
  input  logic [10:0] timeout16,
  input  logic        load_cmp,
  input  logic        load_tail,
  input  logic [5:0]  load_code,
  output logic [5:0]  cmp_trim,
  output logic [5:0]  tail_trim,
  output logic        cmp_cal,
  output logic        hold_ones,
  output logic [7:0]  status
);

  typedef enum logic [1:0] {IDLE, COMPARATOR, TAIL} state_t;

  state_t      state;
  logic        then_tail;
  logic [15:0] timeout;
  logic        cmp_start;
  logic        tail_start;
  logic        cmp_busy;
  logic        cmp_done;
  logic        cmp_range;
  logic        cmp_timeout;
  logic        tail_busy;
  logic        tail_done;
  logic        tail_range;
  logic        tail_timeout;
  logic        tail_skipped;
  logic        cmp_failed;

  assign timeout    = {1'b0, timeout16, 4'd0};
  assign cmp_failed = cmp_range || cmp_timeout;

  // ------------------------------------------------------------------------------
  // Engines
  // ------------------------------------------------------------------------------
  // Shorted inputs give decision 1 when offset and trim together are positive,
  // so a larger cmp_trim moves the decision towards 1.
  trim_search u_comparator (
    .clk           (clk),
    .rst_n         (rst_n),
    .start         (cmp_start),
    .abort         (1'b0),
    .rising        (1'b1),
    .settle        (settle),
    .votes         (votes),
    .timeout       (timeout),
    .ones          ({3'd0, cmp_dec}),
    .total         (4'd1),
    .load          (load_cmp),
    .load_code     (load_code),
    .code          (cmp_trim),
    .busy          (cmp_busy),
    .done          (cmp_done),
    .range_error   (cmp_range),
    .timeout_error (cmp_timeout)
  );

  // Decision 1 means the replica drop exceeds the reference, tail too large
  trim_search u_tail (
    .clk           (clk),
    .rst_n         (rst_n),
    .start         (tail_start),
    .abort         (1'b0),
    .rising        (1'b1),
    .settle        (settle),
    .votes         (votes),
    .timeout       (timeout),
    .ones          ({3'd0, cmp_dec}),
    .total         (4'd1),
    .load          (load_tail),
    .load_code     (load_code),
    .code          (tail_trim),
    .busy          (tail_busy),
    .done          (tail_done),
    .range_error   (tail_range),
    .timeout_error (tail_timeout)
  );

  // ------------------------------------------------------------------------------
  // Order of the steps
  // ------------------------------------------------------------------------------
  assign cmp_start  = state == IDLE && run_cmp;
  assign tail_start = (state == IDLE && run_tail && !run_cmp)
                   || (state == COMPARATOR && then_tail && !cmp_busy && !cmp_failed);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      then_tail    <= 1'b0;
      tail_skipped <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (run_cmp) begin
            state        <= COMPARATOR;
            then_tail    <= run_tail;
            tail_skipped <= 1'b0;
          end else if (run_tail) begin
            state        <= TAIL;
            tail_skipped <= 1'b0;
          end
        end

        COMPARATOR: begin
          if (!cmp_busy) begin
            if (!then_tail) begin
              state <= IDLE;
            end else if (cmp_failed) begin
              state        <= IDLE;
              tail_skipped <= 1'b1;
            end else begin
              state <= TAIL;
            end
          end
        end

        TAIL: begin
          if (!tail_busy && !tail_start) state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

  // The tail is trimmed with d held at 1, so the main current flows into the replica
  assign cmp_cal   = state == COMPARATOR;
  assign hold_ones = state == TAIL;

  // ------------------------------------------------------------------------------
  // Status
  // ------------------------------------------------------------------------------
  // A tail step that follows a failed comparator step is flagged as skipped
  // and never run, so its trim stays where it was.
  assign status = {
    tail_skipped,
    tail_timeout && !tail_skipped,
    tail_range && !tail_skipped,
    tail_done && !tail_skipped,
    cmp_timeout,
    cmp_range,
    cmp_done,
    state != IDLE
  };

endmodule
