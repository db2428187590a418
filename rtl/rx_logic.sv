// ==============================================================================
// rx_logic.sv  RX die logic top
// ==============================================================================
module rx_logic
  import biaxo_regs_pkg::*;
(
  input  logic        ck125,
  input  logic        ck250,
  input  logic        rst_n,

  input  logic [7:0]  des_d,
  input  logic [3:0]  des_e,
  input  logic        duty_q,

  output logic [4:0]  vref,
  output logic [5:0]  duty,
  output logic        duty_swap,
  output logic [5:0]  trim_even,
  output logic [5:0]  trim_odd,
  output logic [5:0]  trim_err,
  output logic [6:0]  threshold,
  output logic        cal,

  input  logic [7:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  input  logic        bus_we,
  input  logic        bus_re,
  output logic [15:0] bus_rdata,

  output logic        rly_rx2tx_req,
  output logic [15:0] rly_rx2tx_data,
  input  logic        rly_tx2rx_ack,
  input  logic [15:0] rly_tx2rx_data,

  output logic [3:0]  seq_step,
  output logic        seq_busy,
  output logic        seq_done,
  output logic        lock
);

  // TX registers kept equal to the RX's copy, and those read back in turn
  localparam logic [15:0] SYNC_MASK = (16'd1 << TX_PATTERN_ADDR) | (16'd1 << TX_SEED_LOW_ADDR)
                                    | (16'd1 << TX_SEED_HIGH_ADDR) | (16'd1 << TX_EDGE_ADDR)
                                    | (16'd1 << TX_POST_ADDR) | (16'd1 << TX_A0_ADDR) | (16'd1 << TX_A1_ADDR)
                                    | (16'd1 << TX_B0_ADDR) | (16'd1 << TX_B1_ADDR) | (16'd1 << TX_SETTLE_ADDR)
                                    | (16'd1 << TX_VOTES_ADDR) | (16'd1 << TX_TIMEOUT_ADDR);
  localparam logic [15:0] POLL_MASK = (16'd1 << TX_STATUS_ADDR) | (16'd1 << TX_TAIL_TRIM_ADDR)
                                    | (16'd1 << TX_CMP_TRIM_ADDR);

  // Training steps to a slower edge while a canceller code is within
  // STEP_MARGIN of an end code. At the fastest edges the two taps fit the
  // FEXT pulse poorly long before their codes reach the ends.
  localparam int          STEP_MARGIN = 12;

  logic                   rst125_n;
  logic                   rst250_n;
  logic [15:0]            word_d;
  logic [7:0]             word_e;
  logic                   duty_q_sync;
  logic [RX_COUNT*16-1:0] hw_value;
  logic [RX_COUNT*16-1:0] value;
  logic [RX_COUNT-1:0]    strobe;
  logic [15:0]            read_data;

  logic [175:0]           shadow;
  logic [15:0]            request;
  logic [175:0]           request_data;
  logic [255:0]           mirror;
  logic                   replied;
  logic [3:0]             replied_address;
  logic                   relay_synced;
  logic                   relay_timeout;
  logic                   tx_command;
  logic [10:0]            tx_command_data;
  logic [3:0]             pattern;

  logic [3:0]             engine_start;
  logic                   engine_abort;
  logic [3:0]             engine_busy;
  logic [3:0]             engine_range;
  logic [3:0]             engine_timeout;
  logic [3:0]             ones_even;
  logic [3:0]             ones_odd;
  logic [3:0]             ones_err;
  logic [5:0]             duty_straight;
  logic [5:0]             duty_swapped;
  logic [3:0]             duty_flags;
  logic                   sequence_cal;
  logic                   threshold_reset;

  logic [1:0]             checker_order;
  logic                   checker_restart;
  logic                   count;
  logic [14:0]            checker_state;
  logic [31:0]            errors;
  logic [31:0]            bits;

  logic                   lms_reset;
  logic                   lms_clear;
  logic                   lms_adapt;
  logic                   lms_track;
  logic                   lms_freeze;
  logic                   lms_clip;
  logic                   lms_busy;
  logic [4:0]             pinned;
  logic [29:0]            codes;

  logic                   vref_start;
  logic                   vref_abort;
  logic                   vref_track;
  logic                   vref_track_zero;
  logic [13:0]            levels;
  logic                   vref_busy;
  logic                   vref_range;
  logic                   vref_timeout;

  logic [1:0]             edge_code;
  logic [2:0]             passes;
  logic [8:0]             passed;
  logic [15:0]            status;
  logic [5:0]             status2;

  // ------------------------------------------------------------------------------
  // Resets, inputs and words
  // ------------------------------------------------------------------------------
  reset_sync u_reset125 (.clk(ck125), .rst_n(rst_n), .rst_sync_n(rst125_n));
  reset_sync u_reset250 (.clk(ck250), .rst_n(rst_n), .rst_sync_n(rst250_n));

  sync_2ff u_duty_sync (
    .clk   (ck125),
    .rst_n (rst125_n),
    .d     (duty_q),
    .q     (duty_q_sync)
  );

  rx_gearbox u_gearbox (
    .ck125    (ck125),
    .rst125_n (rst125_n),
    .ck250    (ck250),
    .rst250_n (rst250_n),
    .des_d    (des_d),
    .des_e    (des_e),
    .word_d   (word_d),
    .word_e   (word_e)
  );

  // ------------------------------------------------------------------------------
  // Register block
  // ------------------------------------------------------------------------------
  reg_block #(
    .COUNT        (RX_COUNT),
    .ADDRESS_BITS (8),
    .ADDRESS      (RX_ADDRESS),
    .RESET        (RX_RESET),
    .MASK         (RX_MASK),
    .IS_RW        (RX_IS_RW)
  ) u_registers (
    .clk           (ck125),
    .rst_n         (rst125_n),
    .write         (bus_we),
    .write_address (bus_addr),
    .write_data    (bus_wdata),
    .read_address  (bus_addr),
    .read_data     (read_data),
    .hw_value      (hw_value),
    .value         (value),
    .strobe        (strobe)
  );

  always_ff @(posedge ck125 or negedge rst125_n) begin
    if (!rst125_n)   bus_rdata <= '0;
    else if (bus_re) bus_rdata <= read_data;
  end

  // Registers that the logic drives, one word each, others read as zero
  logic [15:0] hw [RX_COUNT];

  for (genvar i = 0; i < RX_COUNT; i++) begin : g_hw
    if (!RX_IS_RO[i] && !RX_IS_HW[i]) begin : g_zero
      assign hw[i] = '0;
    end
    assign hw_value[i*16 +: 16] = hw[i];
  end

  assign hw[RX_STATE]       = {3'd0, passes, edge_code, duty_swap, lock, seq_done, seq_busy, seq_step};
  assign hw[RX_PASSED]      = {7'd0, passed};
  assign hw[RX_STATUS]      = status;
  assign hw[RX_STATUS2]     = {10'd0, status2 | (6'(relay_timeout) << RX_STATUS2_RELAY_TIMEOUT)};
  assign hw[RX_TRIM_EVEN]   = {10'd0, trim_even};
  assign hw[RX_TRIM_ODD]    = {10'd0, trim_odd};
  assign hw[RX_TRIM_ERR]    = {10'd0, trim_err};
  assign hw[RX_DUTY]        = {10'd0, duty};
  assign hw[RX_VREF]        = {11'd0, vref};
  assign hw[RX_THRESHOLD]   = {9'd0, threshold};
  assign hw[RX_EDGE]        = {14'd0, edge_code};
  assign hw[RX_POST]        = {10'd0, codes[0 +: 6]};
  assign hw[RX_A0]          = {10'd0, codes[6 +: 6]};
  assign hw[RX_A1]          = {10'd0, codes[12 +: 6]};
  assign hw[RX_B0]          = {10'd0, codes[18 +: 6]};
  assign hw[RX_B1]          = {10'd0, codes[24 +: 6]};
  assign hw[RX_TAIL_TRIM]   = mirror[TX_TAIL_TRIM_ADDR*16 +: 16];
  assign hw[RX_CMP_TRIM]    = mirror[TX_CMP_TRIM_ADDR*16 +: 16];
  assign hw[RX_TX_STATUS]   = mirror[TX_STATUS_ADDR*16 +: 16];
  assign hw[RX_DUTY_SEARCH] = {duty_flags[3:2], duty_swapped, duty_flags[1:0], duty_straight};
  assign hw[RX_ERRORS_LOW]  = errors[15:0];
  assign hw[RX_ERRORS_HIGH] = errors[31:16];
  assign hw[RX_BITS_LOW]    = bits[15:0];
  assign hw[RX_BITS_HIGH]   = bits[31:16];
  assign hw[RX_LEVELS]      = {1'b0, levels[13:7], 1'b0, levels[6:0]};

  // ------------------------------------------------------------------------------
  // Relay to the TX
  // ------------------------------------------------------------------------------
  // Shadows of the TX registers that the RX keeps in step, and one-off writes
  logic [10:0] shadow_word [16];
  logic [10:0] request_word [16];

  for (genvar a = 0; a < 16; a++) begin : g_relay
    if (!SYNC_MASK[a]) begin : g_no_shadow
      assign shadow_word[a] = '0;
    end
    if (a != TX_COMMAND_ADDR && a != TX_TAIL_TRIM_ADDR && a != TX_CMP_TRIM_ADDR) begin : g_no_request
      assign request[a]      = 1'b0;
      assign request_word[a] = '0;
    end
    assign shadow[a*11 +: 11]       = shadow_word[a];
    assign request_data[a*11 +: 11] = request_word[a];
  end

  assign shadow_word[TX_PATTERN_ADDR]   = {7'd0, pattern};
  assign shadow_word[TX_SEED_LOW_ADDR]  = value[RX_TX_SEED_LOW*16 +: 11];
  assign shadow_word[TX_SEED_HIGH_ADDR] = value[RX_TX_SEED_HIGH*16 +: 11];
  assign shadow_word[TX_EDGE_ADDR]      = {9'd0, edge_code};
  assign shadow_word[TX_POST_ADDR]      = {5'd0, codes[0 +: 6]};
  assign shadow_word[TX_A0_ADDR]        = {5'd0, codes[6 +: 6]};
  assign shadow_word[TX_A1_ADDR]        = {5'd0, codes[12 +: 6]};
  assign shadow_word[TX_B0_ADDR]        = {5'd0, codes[18 +: 6]};
  assign shadow_word[TX_B1_ADDR]        = {5'd0, codes[24 +: 6]};
  assign shadow_word[TX_SETTLE_ADDR]    = value[RX_TX_SETTLE*16 +: 11];
  assign shadow_word[TX_VOTES_ADDR]     = value[RX_TX_VOTES*16 +: 11];
  assign shadow_word[TX_TIMEOUT_ADDR]   = value[RX_TX_TIMEOUT*16 +: 11];

  assign request[TX_COMMAND_ADDR]        = tx_command;
  assign request[TX_TAIL_TRIM_ADDR]      = strobe[RX_TAIL_TRIM];
  assign request[TX_CMP_TRIM_ADDR]       = strobe[RX_CMP_TRIM];
  assign request_word[TX_COMMAND_ADDR]   = tx_command_data;
  assign request_word[TX_TAIL_TRIM_ADDR] = {5'd0, bus_wdata[5:0]};
  assign request_word[TX_CMP_TRIM_ADDR]  = {5'd0, bus_wdata[5:0]};

  relay_master #(
    .SYNC_MASK    (SYNC_MASK),
    .POLL_MASK    (POLL_MASK),
    .MIRROR_RESET (TX_RESET)
  ) u_relay (
    .clk             (ck125),
    .rst_n           (rst125_n),
    .req             (rly_rx2tx_req),
    .command         (rly_rx2tx_data),
    .ack             (rly_tx2rx_ack),
    .reply           (rly_tx2rx_data),
    .shadow          (shadow),
    .request         (request),
    .request_data    (request_data),
    .mirror          (mirror),
    .replied         (replied),
    .replied_address (replied_address),
    .synced          (relay_synced),
    .timeout_error   (relay_timeout)
  );

  // ------------------------------------------------------------------------------
  // Sequencer
  // ------------------------------------------------------------------------------
  rx_sequencer #(
    .STEP_MARGIN (STEP_MARGIN)
  ) u_sequencer (
    .clk             (ck125),
    .rst_n           (rst125_n),
    .start           (strobe[RX_CONTROL] && bus_wdata[RX_CONTROL_START]),
    .stop            (strobe[RX_CONTROL] && bus_wdata[RX_CONTROL_STOP]),
    .steps           (value[RX_STEPS*16 +: 9]),
    .train_words     (value[RX_TRAIN_WORDS*16 +: 16]),
    .lock_timeout    (value[RX_LOCK_TIMEOUT*16 +: 16]),
    .tx_wait         (value[RX_TX_WAIT*16 +: 16]),
    .idle_pattern    (value[RX_TX_PATTERN*16 +: 4]),
    .relay_synced    (relay_synced),
    .replied         (replied),
    .replied_address (replied_address),
    .tx_status       (mirror[TX_STATUS_ADDR*16 +: 8]),
    .tx_command      (tx_command),
    .tx_command_data (tx_command_data),
    .pattern         (pattern),
    .engine_start    (engine_start),
    .engine_abort    (engine_abort),
    .engine_busy     (engine_busy),
    .engine_range    (engine_range),
    .engine_timeout  (engine_timeout),
    .cal             (sequence_cal),
    .threshold_reset (threshold_reset),
    .checker_order   (checker_order),
    .checker_restart (checker_restart),
    .count           (count),
    .locked          (lock),
    .lms_reset       (lms_reset),
    .lms_clear       (lms_clear),
    .lms_adapt       (lms_adapt),
    .lms_track       (lms_track),
    .lms_freeze      (lms_freeze),
    .lms_clip        (lms_clip),
    .lms_busy        (lms_busy),
    .pinned          (pinned),
    .codes           (codes),
    .vref_start      (vref_start),
    .vref_abort      (vref_abort),
    .vref_busy       (vref_busy),
    .vref_range      (vref_range),
    .vref_timeout    (vref_timeout),
    .edge_load       (strobe[RX_EDGE]),
    .edge_load_code  (bus_wdata[1:0]),
    .edge_code       (edge_code),
    .step            (seq_step),
    .busy            (seq_busy),
    .done            (seq_done),
    .passes          (passes),
    .passed          (passed),
    .status          (status),
    .status2         (status2)
  );

  assign cal = sequence_cal || value[RX_FORCE*16 + RX_FORCE_CAL];

  // ------------------------------------------------------------------------------
  // Sampler offsets and duty
  // ------------------------------------------------------------------------------
  always_comb begin
    ones_even = '0;
    ones_odd  = '0;
    ones_err  = '0;
    for (int j = 0; j < 8; j++) begin
      ones_even = ones_even + 4'(word_d[2*j]);
      ones_odd  = ones_odd  + 4'(word_d[2*j + 1]);
      ones_err  = ones_err  + 4'(word_e[j]);
    end
  end

  // A larger sampler trim raises the threshold, so its decision tends to 0
  trim_search u_even (
    .clk (ck125), .rst_n (rst125_n), .start (engine_start[0]), .abort (engine_abort), .rising (1'b0),
    .settle (value[RX_CAL_SETTLE*16 +: 8]), .votes (value[RX_CAL_VOTES*16 +: 4]),
    .timeout (value[RX_CAL_TIMEOUT*16 +: 16]), .ones (ones_even), .total (4'd8),
    .load (strobe[RX_TRIM_EVEN]), .load_code (bus_wdata[5:0]), .code (trim_even),
    .busy (engine_busy[0]), .done (), .range_error (engine_range[0]),
    .timeout_error (engine_timeout[0])
  );

  trim_search u_odd (
    .clk (ck125), .rst_n (rst125_n), .start (engine_start[1]), .abort (engine_abort), .rising (1'b0),
    .settle (value[RX_CAL_SETTLE*16 +: 8]), .votes (value[RX_CAL_VOTES*16 +: 4]),
    .timeout (value[RX_CAL_TIMEOUT*16 +: 16]), .ones (ones_odd), .total (4'd8),
    .load (strobe[RX_TRIM_ODD]), .load_code (bus_wdata[5:0]), .code (trim_odd),
    .busy (engine_busy[1]), .done (), .range_error (engine_range[1]),
    .timeout_error (engine_timeout[1])
  );

  trim_search u_err (
    .clk (ck125), .rst_n (rst125_n), .start (engine_start[2]), .abort (engine_abort), .rising (1'b0),
    .settle (value[RX_CAL_SETTLE*16 +: 8]), .votes (value[RX_CAL_VOTES*16 +: 4]),
    .timeout (value[RX_CAL_TIMEOUT*16 +: 16]), .ones (ones_err), .total (4'd8),
    .load (strobe[RX_TRIM_ERR]), .load_code (bus_wdata[5:0]), .code (trim_err),
    .busy (engine_busy[2]), .done (), .range_error (engine_range[2]),
    .timeout_error (engine_timeout[2])
  );

  // The duty code is searched with the detector straight and then swapped,
  // and the rounded mean of the two codes cancels the detector's offset.
  duty_search u_duty (
    .clk              (ck125),
    .rst_n            (rst125_n),
    .start            (engine_start[3]),
    .abort            (engine_abort),
    .settle           (value[RX_DUTY_SETTLE*16 +: 8]),
    .votes            (value[RX_CAL_VOTES*16 +: 4]),
    .timeout          (value[RX_CAL_TIMEOUT*16 +: 16]),
    .q                (duty_q_sync),
    .load             (strobe[RX_DUTY]),
    .load_code        (bus_wdata[5:0]),
    .code             (duty),
    .swap             (duty_swap),
    .straight_code    (duty_straight),
    .straight_range   (duty_flags[0]),
    .straight_timeout (duty_flags[1]),
    .swapped_code     (duty_swapped),
    .swapped_range    (duty_flags[2]),
    .swapped_timeout  (duty_flags[3]),
    .busy             (engine_busy[3]),
    .range_error      (engine_range[3]),
    .timeout_error    (engine_timeout[3])
  );

  // ------------------------------------------------------------------------------
  // Checker, taps and vref
  // ------------------------------------------------------------------------------
  prbs_checker u_checker (
    .clk      (ck125),
    .rst_n    (rst125_n),
    .word     (word_d),
    .order    (checker_order),
    .restart  (checker_restart),
    .count    (count),
    .clear    (strobe[RX_CONTROL] && bus_wdata[RX_CONTROL_CLEAR]),
    .snapshot (strobe[RX_CONTROL] && bus_wdata[RX_CONTROL_SNAPSHOT]),
    .locked   (lock),
    .state    (checker_state),
    .errors   (errors),
    .bits     (bits)
  );

  lms_engine #(
    .STEP_MARGIN (STEP_MARGIN)
  ) u_lms (
    .clk                 (ck125),
    .rst_n               (rst125_n),
    .word_d              (word_d),
    .word_e              (word_e),
    .state               (checker_state),
    .locked              (lock),
    .adapt               (lms_adapt),
    .track               (lms_track || vref_track),
    .track_zero          (vref_track_zero),
    .clear               (lms_clear),
    .freeze              (lms_freeze),
    .clip                (lms_clip),
    .lms_limit           (value[RX_LMS_LIMIT*16 +: 10]),
    .level_limit         (value[RX_LEVEL_LIMIT*16 +: 8]),
    .load                ({strobe[RX_B1], strobe[RX_B0], strobe[RX_A1], strobe[RX_A0], strobe[RX_POST]}
                          | {5{lms_reset}}),
    .load_code           (lms_reset ? 6'd32 : bus_wdata[5:0]),
    .load_threshold      (strobe[RX_THRESHOLD] || threshold_reset),
    .load_threshold_code (threshold_reset ? 7'd64 : bus_wdata[6:0]),
    .codes               (codes),
    .threshold           (threshold),
    .busy                (lms_busy),
    .pinned              (pinned)
  );

  vref_engine u_vref (
    .clk           (ck125),
    .rst_n         (rst125_n),
    .start         (vref_start),
    .abort         (vref_abort),
    .settle_words  (value[RX_VREF_WORDS*16 +: 16]),
    .steps         (value[RX_VREF_STEPS*16 +: 6]),
    .threshold     (threshold),
    .load          (strobe[RX_VREF]),
    .load_code     (bus_wdata[4:0]),
    .vref          (vref),
    .track         (vref_track),
    .track_zero    (vref_track_zero),
    .levels        (levels),
    .busy          (vref_busy),
    .done          (),
    .range_error   (vref_range),
    .timeout_error (vref_timeout)
  );

endmodule
