// ==============================================================================
// biaxo_bench.sv  clocks and deserialiser queue around the logic
// ==============================================================================
`timescale 1ps/1ps

module biaxo_bench #(
  parameter int PHASE_PS = 0,   // RX clocks behind the TX clocks, 0 to 7999
  parameter int LATENCY  = 4    // words between the model's answer and des_d
);

  // ------------------------------------------------------------------------------
  // Clocks
  // ------------------------------------------------------------------------------
  // ck250 starts high, so its rising edges fall on every rising edge of ck125
  logic tx_ck125 = 1'b0, tx_ck250 = 1'b1;
  logic rx_ck125 = 1'b0, rx_ck250 = 1'b1;

  always #2000 tx_ck250 = ~tx_ck250;
  always #4000 tx_ck125 = ~tx_ck125;

  initial begin
    #(PHASE_PS);
    fork
      forever #2000 rx_ck250 = ~rx_ck250;
      forever #4000 rx_ck125 = ~rx_ck125;
    join
  end

  // ------------------------------------------------------------------------------
  // Ports of the logic
  // ------------------------------------------------------------------------------
  logic        rst_n     = 1'b0;
  logic        cmp_dec   = 1'b0;
  logic        duty_q    = 1'b0;
  logic [7:0]  bus_addr  = '0;
  logic [15:0] bus_wdata = '0;
  logic        bus_we    = 1'b0;
  logic        bus_re    = 1'b0;
  logic [7:0]  des_d;
  logic [3:0]  des_e;

  logic [7:0]  ser_d;
  logic [1:0]  edge_code;
  logic [5:0]  tail_trim, cmp_trim, post, a0, a1, b0, b1;
  logic        cmp_cal;
  logic [7:0]  tx_status;
  logic [4:0]  vref;
  logic [5:0]  duty, trim_even, trim_odd, trim_err;
  logic [6:0]  threshold;
  logic        cal, duty_swap;
  logic [15:0] bus_rdata;
  logic [3:0]  seq_step;
  logic        seq_busy, seq_done, lock;

  biaxo_logic dut (.*);

  // codes in one read each, in the order of the bench's tables
  logic [49:0] tx_codes;
  logic [37:0] rx_codes;
  logic [9:0]  flags;

  // The tail's trimmed code as the TX engine holds it; the tail pins drop 28
  // codes below it while the TX holds the line at its data level.
  logic [5:0]  tail_register;

  assign tail_register = dut.u_tx.tail_code;
  assign tx_codes = {edge_code, tail_trim, cmp_trim, post, a0, a1, b0, b1};
  assign rx_codes = {vref, duty, trim_even, trim_odd, trim_err, threshold};
  assign flags    = {duty_swap, cal, cmp_cal, lock, seq_done, seq_busy, seq_step};

  // ------------------------------------------------------------------------------
  // Deserialiser queue
  // ------------------------------------------------------------------------------
  // The model answers each TX word right after the edge that launched it. The
  // answer is queued on the next TX edge and leaves on the RX clock, so the two
  // mesochronous clocks keep a fixed distance of LATENCY words.
  logic [7:0]  model_d = '0;
  logic [3:0]  model_e = '0;
  logic [11:0] queue [16];
  logic [3:0]  write_index = 4'(LATENCY);
  logic [3:0]  read_index  = '0;
  logic [31:0] tx_words    = '0;

  initial for (int i = 0; i < 16; i++) queue[i] = '0;

  always @(posedge tx_ck250) begin
    queue[write_index] <= {model_e, model_d};
    write_index        <= write_index + 1'b1;
    tx_words           <= tx_words + 1'b1;
  end

  always @(posedge rx_ck250) begin
    {des_e, des_d} <= queue[read_index];
    read_index     <= read_index + 1'b1;
  end

  initial {des_e, des_d} = '0;

endmodule
