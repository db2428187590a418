// ==============================================================================
// rx_sequencer.sv  calibration and training sequence
// ==============================================================================
module rx_sequencer
  import biaxo_regs_pkg::*;
#(
  parameter int STEP_MARGIN = 12
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        stop,
  input  logic [8:0]  steps,
  input  logic [15:0] train_words,
  input  logic [15:0] lock_timeout,
  input  logic [15:0] tx_wait,
  input  logic [3:0]  idle_pattern,

  // relay
  input  logic        relay_synced,
  input  logic        replied,
  input  logic [3:0]  replied_address,
  input  logic [7:0]  tx_status,
  output logic        tx_command,
  output logic [10:0] tx_command_data,
  output logic [3:0]  pattern,

  // sampler and duty engines: even, odd, error, duty
  output logic [3:0]  engine_start,
  output logic        engine_abort,
  input  logic [3:0]  engine_busy,
  input  logic [3:0]  engine_range,
  input  logic [3:0]  engine_timeout,
  output logic        cal,
  output logic        threshold_reset,

  // checker
  output logic [1:0]  checker_order,
  output logic        checker_restart,
  output logic        count,
  input  logic        locked,

  // taps
  output logic        lms_reset,
  output logic        lms_clear,
  output logic        lms_adapt,
  output logic        lms_track,
  output logic        lms_freeze,
  output logic        lms_clip,
  input  logic        lms_busy,
  input  logic [4:0]  pinned,
  input  logic [29:0] codes,

  // vref
  output logic        vref_start,
  output logic        vref_abort,
  input  logic        vref_busy,
  input  logic        vref_range,
  input  logic        vref_timeout,

  // edge code
  input  logic        edge_load,
  input  logic [1:0]  edge_load_code,
  output logic [1:0]  edge_code,

  // status
  output logic [3:0]  step,
  output logic        busy,
  output logic        done,
  output logic [2:0]  passes,
  output logic [8:0]  passed,
  output logic [15:0] status,
  output logic [5:0]  status2
);

  typedef enum logic [3:0] {
    S_IDLE         = 4'd0,
    S_TX_SEND      = 4'd1,
    S_TX_WAIT      = 4'd2,
    S_SAMPLERS     = 4'd3,
    S_DUTY         = 4'd4,
    S_TRAIN_START  = 4'd5,
    S_TRAIN_LOCK   = 4'd6,
    S_TRAIN_RUN    = 4'd7,
    S_TRAIN_FREEZE = 4'd8,
    S_TRAIN_EDGE   = 4'd9,
    S_VREF         = 4'd10,
    S_DATA_START   = 4'd11,
    S_DATA_LOCK    = 4'd12,
    S_DATA         = 4'd13
  } state_t;

  localparam logic [1:0] PRBS7  = 2'd0;
  localparam logic [1:0] PRBS15 = 2'd3;
  localparam int         END_MARGIN  = 4;

  state_t      state;
  logic        fresh;
  logic [15:0] timer;
  logic [3:0]  sequence_pattern;
  logic        armed;           // the step's engines have been started
  logic        level_ready;
  logic [8:0]  fine;            // step passed or not enabled
  logic        near_end;
  logic        slower;
  logic [15:0] near_words;
  logic        final_pass;      // trial over, the whole pass runs
  logic        went_on;         // the whole pass is the trial gone on
  logic        trial;
  logic [15:0] trial_words;
  logic        trial_end;
  logic [15:0] near_limit;
  logic        cut_short;
  logic [2:0]  samplers;

  logic        run_cmp;
  logic        run_tail;
  logic        run_even;
  logic        run_odd;
  logic        run_err;
  logic        run_duty;
  logic        vref_ready;
  logic        train_ready;

  assign run_cmp     = steps[RX_STEPS_CMP];
  assign run_tail    = steps[RX_STEPS_TAIL];
  assign run_even    = steps[RX_STEPS_EVEN];
  assign run_odd     = steps[RX_STEPS_ODD];
  assign run_err     = steps[RX_STEPS_ERR];
  assign run_duty    = steps[RX_STEPS_DUTY];
  assign vref_ready  = steps[RX_STEPS_VREF] && fine[RX_STEPS_EVEN] && fine[RX_STEPS_ERR];
  assign train_ready = steps[RX_STEPS_TRAIN] && fine[RX_STEPS_EVEN] && fine[RX_STEPS_ODD]
                    && fine[RX_STEPS_ERR];

  assign step  = state;
  assign busy  = state != S_IDLE;
  assign fine  = ~steps | passed;
  assign count = state == S_DATA;
  assign cal   = state == S_SAMPLERS;

  assign pattern = busy ? sequence_pattern : idle_pattern;

  // The samplers' and duty steps hold the TX at its data level (PATTERN.LEVEL),
  // and their engines start once the relay has carried that to the TX. A TX that
  // never answers has already timed out in S_TX_SEND or S_TX_WAIT, so the wait
  // ends after TX_WAIT cycles in any case.
  assign level_ready = !fresh && !armed && timer >= 16'd4 && (relay_synced || timer >= tx_wait);

  // a canceller code within a margin of an end code
  function automatic logic outside(input logic [5:0] code, input int margin);
    return code < 6'(margin) || code > 6'(63 - margin);
  endfunction

  assign near_end = outside(codes[6 +: 6], END_MARGIN) || outside(codes[12 +: 6], END_MARGIN)
                 || outside(codes[18 +: 6], END_MARGIN) || outside(codes[24 +: 6], END_MARGIN);
  assign slower   = outside(codes[6 +: 6], STEP_MARGIN) || outside(codes[12 +: 6], STEP_MARGIN)
                 || outside(codes[18 +: 6], STEP_MARGIN) || outside(codes[24 +: 6], STEP_MARGIN);

  // A pass at an edge code below 3 starts as a trial of that edge code: half
  // of TRAIN_WORDS at edge code 0, whose codes start from mid code after
  // every START, and a quarter at edge codes 1 and 2, whose codes start at the
  // margin. A trial ends once a canceller tap is held against an end code,
  // once a canceller code has stayed within STEP_MARGIN for a sixteenth of
  // TRAIN_WORDS, or at its length with a code still within STEP_MARGIN. With
  // every code clear there it goes on as the whole pass, which a code ends
  // only after a quarter of TRAIN_WORDS within the margin, so the dither of a
  // trained code about the margin does not leave its edge code. The whole
  // pass after a trial cut short keeps the sixteenth, because its codes sit
  // on the margin.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                                near_words <= '0;
    else if (state != S_TRAIN_RUN || !slower)   near_words <= '0;
    else if (near_words != '1)                  near_words <= near_words + 16'd1;
  end

  assign trial       = edge_code != 2'd3 && !final_pass;
  assign trial_words = edge_code == 2'd0 ? {1'b0, train_words[15:1]} : {2'b00, train_words[15:2]};
  assign near_limit  = went_on ? {2'b00, train_words[15:2]} : {4'b0000, train_words[15:4]};
  assign trial_end   = timer >= trial_words;
  assign cut_short   = edge_code != 2'd3 && (|pinned[4:1] || near_words >= near_limit
                                             || (trial && trial_end && slower));

  // even, odd and error engines of the samplers step
  assign samplers = {run_err, run_odd, run_even};

  // ------------------------------------------------------------------------------
  // Strobes on entry to a state
  // ------------------------------------------------------------------------------
  // A STOP in the same cycle suppresses every strobe, since an engine takes its
  // start ahead of its abort and would otherwise run on after the sequence.
  always_comb begin
    tx_command      = 1'b0;
    tx_command_data = '0;
    engine_start    = '0;
    threshold_reset = 1'b0;
    lms_reset       = 1'b0;
    lms_clear       = 1'b0;
    lms_freeze      = 1'b0;
    lms_clip        = 1'b0;
    vref_start      = 1'b0;
    if (fresh && !stop) begin
      case (state)
        S_TX_SEND: begin
          tx_command      = run_cmp || run_tail;
          tx_command_data = (11'(run_cmp) << TX_COMMAND_CMP) | (11'(run_tail) << TX_COMMAND_TAIL);
        end
        S_TRAIN_START:  lms_reset       = train_ready;
        S_TRAIN_RUN:    lms_clear       = 1'b1;
        S_TRAIN_FREEZE: lms_freeze      = 1'b1;
        S_TRAIN_EDGE:   lms_clip        = 1'b1;
        S_VREF:         vref_start      = vref_ready;
        default: ;
      endcase
    end
    if (level_ready && !stop) begin
      case (state)
        S_SAMPLERS: begin
          engine_start    = {1'b0, samplers};
          threshold_reset = run_err;
        end
        S_DUTY:     engine_start = {run_duty, 3'd0};
        default: ;
      endcase
    end
  end

  assign lms_adapt    = state == S_TRAIN_RUN && !fresh;
  assign lms_track    = state == S_TRAIN_RUN && !fresh;
  assign engine_abort = stop;
  assign vref_abort   = stop;

  // ------------------------------------------------------------------------------
  // Steps
  // ------------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= S_IDLE;
      fresh            <= 1'b0;
      timer            <= '0;
      sequence_pattern <= '0;
      armed            <= 1'b0;
      checker_order    <= PRBS7;
      checker_restart  <= 1'b0;
      edge_code        <= '0;
      final_pass       <= 1'b0;
      went_on          <= 1'b0;
      passes           <= '0;
      passed           <= '0;
      status           <= '0;
      status2          <= '0;
      done             <= 1'b0;
    end else begin
      fresh           <= 1'b0;
      checker_restart <= 1'b0;
      if (timer != '1) timer <= timer + 16'd1;
      if (edge_load) edge_code <= edge_load_code;

      // A STOP during a duty search returns the duty code to its value from
      // before the step (duty_search), and DUTY_ABORTED records that.
      if (stop) begin
        state <= S_IDLE;
        if (engine_busy[3]) status2[RX_STATUS2_DUTY_ABORTED] <= 1'b1;
      end else if (start) begin
        state            <= S_TX_SEND;
        fresh            <= 1'b1;
        timer            <= '0;
        sequence_pattern <= idle_pattern;
        passes           <= '0;
        passed           <= '0;
        status           <= '0;
        status2          <= '0;
        done             <= 1'b0;
      end else begin
        case (state)
          S_IDLE: ;

          // TX calibration, run by the TX engines
          S_TX_SEND: begin
            if (!(steps[RX_STEPS_CMP] || steps[RX_STEPS_TAIL])) begin
              state <= S_SAMPLERS;
              fresh <= 1'b1;
            end else if (!fresh && replied && replied_address == TX_COMMAND_ADDR) begin
              state <= S_TX_WAIT;
            end else if (timer >= tx_wait) begin
              status[RX_STATUS_CMP_TIMEOUT]  <= steps[RX_STEPS_CMP];
              status[RX_STATUS_TAIL_TIMEOUT] <= steps[RX_STEPS_TAIL];
              state <= S_SAMPLERS;
              fresh <= 1'b1;
            end
          end

          S_TX_WAIT: begin
            if (replied && replied_address == TX_STATUS_ADDR && !tx_status[TX_STATUS_BUSY]) begin
              if (steps[RX_STEPS_CMP]) begin
                status[RX_STATUS_CMP_RANGE]   <= tx_status[TX_STATUS_CMP_RANGE];
                status[RX_STATUS_CMP_TIMEOUT] <= tx_status[TX_STATUS_CMP_TIMEOUT];
                passed[RX_STEPS_CMP]          <= tx_status[TX_STATUS_CMP_DONE]
                                              && !tx_status[TX_STATUS_CMP_RANGE]
                                              && !tx_status[TX_STATUS_CMP_TIMEOUT];
              end
              if (steps[RX_STEPS_TAIL]) begin
                status[RX_STATUS_TAIL_RANGE]   <= tx_status[TX_STATUS_TAIL_RANGE];
                status[RX_STATUS_TAIL_TIMEOUT] <= tx_status[TX_STATUS_TAIL_TIMEOUT];
                status[RX_STATUS_TAIL_SKIPPED] <= tx_status[TX_STATUS_TAIL_SKIPPED];
                passed[RX_STEPS_TAIL]          <= tx_status[TX_STATUS_TAIL_DONE]
                                               && !tx_status[TX_STATUS_TAIL_RANGE]
                                               && !tx_status[TX_STATUS_TAIL_TIMEOUT]
                                               && !tx_status[TX_STATUS_TAIL_SKIPPED];
              end
              state <= S_SAMPLERS;
              fresh <= 1'b1;
            end else if (timer >= tx_wait) begin
              status[RX_STATUS_CMP_TIMEOUT]  <= steps[RX_STEPS_CMP];
              status[RX_STATUS_TAIL_TIMEOUT] <= steps[RX_STEPS_TAIL];
              state <= S_SAMPLERS;
              fresh <= 1'b1;
            end
          end

          // The three sampler engines run together and the step ends once
          // the last has stopped. An engine not enabled is never started.
          S_SAMPLERS: begin
            if (fresh) begin
              timer            <= '0;
              armed            <= 1'b0;
              sequence_pattern <= {2'b10, sequence_pattern[1:0]};
            end else if (!armed) begin
              if (level_ready) armed <= 1'b1;
            end else if (!(|engine_busy[2:0])) begin
              for (int k = 0; k < 3; k++) begin
                if (samplers[k]) begin
                  passed[RX_STEPS_EVEN + k]             <= !engine_range[k] && !engine_timeout[k];
                  status[RX_STATUS_EVEN_RANGE + 2 * k]   <= engine_range[k];
                  status[RX_STATUS_EVEN_TIMEOUT + 2 * k] <= engine_timeout[k];
                end
              end
              state <= S_DUTY;
              fresh <= 1'b1;
            end
          end

          // duty, the line at its level
          S_DUTY: begin
            if (fresh) begin
              timer            <= '0;
              armed            <= 1'b0;
              sequence_pattern <= {2'b10, sequence_pattern[1:0]};
            end else if (!armed) begin
              if (level_ready) armed <= 1'b1;
            end else if (!engine_busy[3]) begin
              if (run_duty) begin
                passed[RX_STEPS_DUTY]         <= !engine_range[3] && !engine_timeout[3];
                status[RX_STATUS_DUTY_RANGE]   <= engine_range[3];
                status[RX_STATUS_DUTY_TIMEOUT] <= engine_timeout[3];
              end
              state <= S_TRAIN_START;
              fresh <= 1'b1;
            end
          end

          // Training restarts from edge code 0 with the post and canceller
          // codes at mid code (lms_reset), also on a trained lane, because
          // codes held from an earlier training belong to the edge code kept
          // then and would not match the trial lengths.
          S_TRAIN_START: begin
            if (fresh) begin
              timer <= '0;
              if (!steps[RX_STEPS_TRAIN]) begin
                state <= S_VREF;
                fresh <= 1'b1;
              end else if (!train_ready) begin
                status[RX_STATUS_TRAIN_SKIPPED] <= 1'b1;
                state <= S_VREF;
                fresh <= 1'b1;
              end else begin
                sequence_pattern <= {2'b00, PRBS15};
                checker_order    <= PRBS15;
                edge_code        <= '0;
                final_pass       <= 1'b0;
                went_on          <= 1'b0;
              end
            end else if (timer >= 16'd4 && relay_synced) begin
              checker_restart <= 1'b1;
              state <= S_TRAIN_LOCK;
              fresh <= 1'b1;
              timer <= '0;
            end
          end

          S_TRAIN_LOCK: begin
            if (fresh) begin
              timer <= '0;
            end else if (locked) begin
              state <= S_TRAIN_RUN;
              fresh <= 1'b1;
            end else if (timer >= lock_timeout) begin
              status[RX_STATUS_TRAIN_TIMEOUT] <= 1'b1;
              state <= S_VREF;
              fresh <= 1'b1;
            end
          end

          S_TRAIN_RUN: begin
            if (fresh) begin
              timer  <= '0;
              passes <= passes + 3'd1;
            end else if (timer >= train_words || cut_short) begin
              state <= S_TRAIN_FREEZE;
              fresh <= 1'b1;
            end else if (trial && trial_end) begin
              final_pass <= 1'b1;
              went_on    <= 1'b1;
            end
          end

          // slower edge while a canceller code ends within STEP_MARGIN of an
          // end, a whole pass after a trial cut short with every code clear
          S_TRAIN_FREEZE: begin
            if (!fresh && !lms_busy) begin
              fresh <= 1'b1;
              if (slower && edge_code != 2'd3) begin
                edge_code  <= edge_code + 2'd1;
                final_pass <= 1'b0;
                went_on    <= 1'b0;
                state      <= S_TRAIN_EDGE;
              end else if (trial) begin
                final_pass <= 1'b1;
                state      <= S_TRAIN_RUN;
              end else if (!near_end) begin
                passed[RX_STEPS_TRAIN] <= 1'b1;
                state <= S_VREF;
              end else begin
                status[RX_STATUS_EDGE] <= 1'b1;
                state <= S_VREF;
              end
            end
          end

          // The next pass starts its canceller codes no nearer than STEP_MARGIN
          // to an end, so a code whose optimum lies outside the margin at the
          // slower edge need not climb out through it.
          S_TRAIN_EDGE: begin
            if (fresh) begin
              timer <= '0;
            end else if (timer >= 16'd4 && relay_synced) begin
              if (locked) state <= S_TRAIN_RUN;
              else        state <= S_TRAIN_LOCK;
              fresh <= 1'b1;
            end
          end

          // vref from the mean levels
          S_VREF: begin
            if (fresh) begin
              sequence_pattern <= {2'b00, PRBS15};
              if (!steps[RX_STEPS_VREF]) begin
                state <= S_DATA_START;
                fresh <= 1'b1;
              end else if (!(fine[RX_STEPS_EVEN] && fine[RX_STEPS_ERR])) begin
                status2[RX_STATUS2_VREF_SKIPPED] <= 1'b1;
                state <= S_DATA_START;
                fresh <= 1'b1;
              end
            end else if (!vref_busy) begin
              passed[RX_STEPS_VREF]            <= !vref_range && !vref_timeout;
              status2[RX_STATUS2_VREF_RANGE]   <= vref_range;
              status2[RX_STATUS2_VREF_TIMEOUT] <= vref_timeout;
              state <= S_DATA_START;
              fresh <= 1'b1;
            end
          end

          // data mode
          S_DATA_START: begin
            if (fresh) begin
              timer <= '0;
              if (!steps[RX_STEPS_DATA]) begin
                state <= S_IDLE;
                done  <= 1'b1;
              end else begin
                sequence_pattern <= {2'b00, PRBS7};
                checker_order    <= PRBS7;
              end
            end else if (timer >= 16'd4 && relay_synced) begin
              checker_restart <= 1'b1;
              state <= S_DATA_LOCK;
              fresh <= 1'b1;
            end
          end

          S_DATA_LOCK: begin
            if (fresh) begin
              timer <= '0;
            end else if (locked) begin
              passed[RX_STEPS_DATA] <= 1'b1;
              state <= S_DATA;
              done  <= 1'b1;
            end else if (timer >= lock_timeout) begin
              status2[RX_STATUS2_DATA_TIMEOUT] <= 1'b1;
              state <= S_DATA;
              done  <= 1'b1;
            end
          end

          S_DATA: ;

          default: state <= S_IDLE;
        endcase
      end
    end
  end

endmodule
