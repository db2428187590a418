// ==============================================================================
// tx_logic.sv  TX die logic top
// ==============================================================================
module tx_logic
  import biaxo_regs_pkg::*;
(
  input  logic        ck125,
  input  logic        ck250,
  input  logic        rst_n,

  output logic [7:0]  ser_d,

  output logic [1:0]  edge_code,
  output logic [5:0]  tail_trim,
  output logic [5:0]  cmp_trim,
  output logic [5:0]  post,
  output logic [5:0]  a0,
  output logic [5:0]  a1,
  output logic [5:0]  b0,
  output logic [5:0]  b1,
  output logic        cmp_cal,
  input  logic        cmp_dec,

  input  logic        rly_rx2tx_req,
  input  logic [15:0] rly_rx2tx_data,
  output logic        rly_tx2rx_ack,
  output logic [15:0] rly_tx2rx_data,

  output logic [7:0]  tx_status
);

  logic                  rst125_n;
  logic                  rst250_n;
  logic                  cmp_dec_sync;
  logic                  write;
  logic [3:0]            write_address;
  logic [10:0]           write_data;
  logic [3:0]            read_address;
  logic [15:0]           read_data;
  logic [15:0]           reply_data;
  logic [TX_COUNT*16-1:0] hw_value;
  logic [TX_COUNT*16-1:0] value;
  logic [TX_COUNT-1:0]   strobe;
  logic                  hold_ones;
  logic                  restart;
  logic [15:0]           word;
  logic [5:0]            tail_code;
  logic                  level;

  // ------------------------------------------------------------------------------
  // Resets and inputs
  // ------------------------------------------------------------------------------
  reset_sync u_reset125 (.clk(ck125), .rst_n(rst_n), .rst_sync_n(rst125_n));
  reset_sync u_reset250 (.clk(ck250), .rst_n(rst_n), .rst_sync_n(rst250_n));

  sync_2ff u_cmp_dec_sync (
    .clk   (ck125),
    .rst_n (rst125_n),
    .d     (cmp_dec),
    .q     (cmp_dec_sync)
  );

  // ------------------------------------------------------------------------------
  // Relay and registers
  // ------------------------------------------------------------------------------
  relay_slave u_relay (
    .clk           (ck125),
    .rst_n         (rst125_n),
    .req           (rly_rx2tx_req),
    .command       (rly_rx2tx_data),
    .ack           (rly_tx2rx_ack),
    .reply         (rly_tx2rx_data),
    .write         (write),
    .write_address (write_address),
    .write_data    (write_data),
    .read_address  (read_address),
    .read_data     (reply_data)
  );

  reg_block #(
    .COUNT        (TX_COUNT),
    .ADDRESS_BITS (4),
    .ADDRESS      (TX_ADDRESS),
    .RESET        (TX_RESET),
    .MASK         (TX_MASK),
    .IS_RW        (TX_IS_RW)
  ) u_registers (
    .clk           (ck125),
    .rst_n         (rst125_n),
    .write         (write),
    .write_address (write_address),
    .write_data    ({5'd0, write_data}),
    .read_address  (read_address),
    .read_data     (read_data),
    .hw_value      (hw_value),
    .value         (value),
    .strobe        (strobe)
  );

  always_comb begin
    hw_value = '0;
    hw_value[TX_STATUS*16 +: 16]    = {8'd0, tx_status};
    hw_value[TX_TAIL_TRIM*16 +: 16] = {10'd0, tail_code};
    hw_value[TX_CMP_TRIM*16 +: 16]  = {10'd0, cmp_trim};
  end

  // a read of COMMAND returns STATUS, so each command's reply shows its effect
  assign reply_data = (read_address == TX_COMMAND_ADDR) ? {8'd0, tx_status} : read_data;

  // ------------------------------------------------------------------------------
  // Line held at the data's mean level
  // ------------------------------------------------------------------------------
  // While PATTERN.LEVEL is set and no TX engine runs, the pad carries the mean
  // of the data's two levels, so that the RX samplers are calibrated at the
  // input level at which they slice. The mean current is
  // (8 mA + 5 x 63 x 13 uA)/2 = 6.05 mA, 24.4 % under the trimmed 8 mA. All
  // zeros send the main tail to the pad; every tap at code 63 steers all its
  // segments to pair A, which sends nothing to the pad with zeros; and the
  // tail drops 28 trim steps of 0.87 % of the code-32 current (tx_bias),
  // 24.4 %. The trimmed code stays in its register and returns with LEVEL low.
  localparam int LEVEL_STEPS = 28;

  assign level = value[TX_PATTERN*16 + TX_PATTERN_LEVEL] && !tx_status[TX_STATUS_BUSY];

  assign tail_trim = !level ? tail_code
                   : (tail_code > 6'(LEVEL_STEPS)) ? tail_code - 6'(LEVEL_STEPS) : 6'd0;

  assign edge_code = value[TX_EDGE*16 +: 2];
  assign post      = level ? 6'd63 : value[TX_POST*16 +: 6];
  assign a0        = level ? 6'd63 : value[TX_A0*16 +: 6];
  assign a1        = level ? 6'd63 : value[TX_A1*16 +: 6];
  assign b0        = level ? 6'd63 : value[TX_B0*16 +: 6];
  assign b1        = level ? 6'd63 : value[TX_B1*16 +: 6];

  // ------------------------------------------------------------------------------
  // Comparator offset and tail
  // ------------------------------------------------------------------------------
  tx_calibration u_calibration (
    .clk       (ck125),
    .rst_n     (rst125_n),
    .run_cmp   (strobe[TX_COMMAND] && write_data[TX_COMMAND_CMP]),
    .run_tail  (strobe[TX_COMMAND] && write_data[TX_COMMAND_TAIL]),
    .cmp_dec   (cmp_dec_sync),
    .settle    (value[TX_SETTLE*16 +: 8]),
    .votes     (value[TX_VOTES*16 +: 4]),
    .timeout16 (value[TX_TIMEOUT*16 +: 11]),
    .load_cmp  (strobe[TX_CMP_TRIM]),
    .load_tail (strobe[TX_TAIL_TRIM]),
    .load_code (write_data[5:0]),
    .cmp_trim  (cmp_trim),
    .tail_trim (tail_code),
    .cmp_cal   (cmp_cal),
    .hold_ones (hold_ones),
    .status    (tx_status)
  );

  // ------------------------------------------------------------------------------
  // Pattern and serialiser words
  // ------------------------------------------------------------------------------
  // The restart waits one cycle, so that it starts from the order and seed
  // just written.
  always_ff @(posedge ck125 or negedge rst125_n) begin
    if (!rst125_n) restart <= 1'b0;
    else           restart <= strobe[TX_PATTERN] || (strobe[TX_COMMAND] && write_data[TX_COMMAND_RESTART]);
  end

  prbs_gen u_pattern (
    .clk     (ck125),
    .rst_n   (rst125_n),
    .order   (value[TX_PATTERN*16 + TX_PATTERN_ORDER_LSB +: 2]),
    .quiet   (value[TX_PATTERN*16 + TX_PATTERN_QUIET]),
    .zeros   (level),
    .ones    (hold_ones),
    .seed    ({value[TX_SEED_HIGH*16 +: 4], value[TX_SEED_LOW*16 +: 11]}),
    .restart (restart),
    .word    (word)
  );

  tx_gearbox u_gearbox (
    .ck125    (ck125),
    .rst125_n (rst125_n),
    .ck250    (ck250),
    .rst250_n (rst250_n),
    .word     (word),
    .ser_d    (ser_d)
  );

endmodule
