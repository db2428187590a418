// ==============================================================================
// biaxo_logic.sv  TX and RX logic joined by the relay
// ==============================================================================
module biaxo_logic (
  input  logic        tx_ck125,
  input  logic        tx_ck250,
  input  logic        rx_ck125,
  input  logic        rx_ck250,
  input  logic        rst_n,

  // TX die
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
  output logic [7:0]  tx_status,

  // RX die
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
  output logic [3:0]  seq_step,
  output logic        seq_busy,
  output logic        seq_done,
  output logic        lock
);

  logic        rly_rx2tx_req;
  logic [15:0] rly_rx2tx_data;
  logic        rly_tx2rx_ack;
  logic [15:0] rly_tx2rx_data;

  tx_logic u_tx (
    .ck125          (tx_ck125),
    .ck250          (tx_ck250),
    .rst_n          (rst_n),
    .ser_d          (ser_d),
    .edge_code      (edge_code),
    .tail_trim      (tail_trim),
    .cmp_trim       (cmp_trim),
    .post           (post),
    .a0             (a0),
    .a1             (a1),
    .b0             (b0),
    .b1             (b1),
    .cmp_cal        (cmp_cal),
    .cmp_dec        (cmp_dec),
    .rly_rx2tx_req  (rly_rx2tx_req),
    .rly_rx2tx_data (rly_rx2tx_data),
    .rly_tx2rx_ack  (rly_tx2rx_ack),
    .rly_tx2rx_data (rly_tx2rx_data),
    .tx_status      (tx_status)
  );

  rx_logic u_rx (
    .ck125          (rx_ck125),
    .ck250          (rx_ck250),
    .rst_n          (rst_n),
    .des_d          (des_d),
    .des_e          (des_e),
    .duty_q         (duty_q),
    .vref           (vref),
    .duty           (duty),
    .duty_swap      (duty_swap),
    .trim_even      (trim_even),
    .trim_odd       (trim_odd),
    .trim_err       (trim_err),
    .threshold      (threshold),
    .cal            (cal),
    .bus_addr       (bus_addr),
    .bus_wdata      (bus_wdata),
    .bus_we         (bus_we),
    .bus_re         (bus_re),
    .bus_rdata      (bus_rdata),
    .rly_rx2tx_req  (rly_rx2tx_req),
    .rly_rx2tx_data (rly_rx2tx_data),
    .rly_tx2rx_ack  (rly_tx2rx_ack),
    .rly_tx2rx_data (rly_tx2rx_data),
    .seq_step       (seq_step),
    .seq_busy       (seq_busy),
    .seq_done       (seq_done),
    .lock           (lock)
  );

endmodule
