// ==============================================================================
// rx_gearbox.sv  8-bit words at 250 MHz to 16-bit words at 125 MHz
// ==============================================================================
module rx_gearbox (
  input  logic        ck125,
  input  logic        rst125_n,
  input  logic        ck250,
  input  logic        rst250_n,
  input  logic [7:0]  des_d,
  input  logic [3:0]  des_e,
  output logic [15:0] word_d,
  output logic [7:0]  word_e
);

  logic        middle;
  logic [7:0]  low_d;
  logic [3:0]  low_e;
  logic [15:0] pair_d;
  logic [7:0]  pair_e;

  word_phase u_phase (
    .ck125    (ck125),
    .rst125_n (rst125_n),
    .ck250    (ck250),
    .rst250_n (rst250_n),
    .middle   (middle)
  );

  // The pair is completed half-way through the word clock's cycle, so the
  // word clock takes it a whole ck250 period later.
  always_ff @(posedge ck250 or negedge rst250_n) begin
    if (!rst250_n) begin
      low_d  <= '0;
      low_e  <= '0;
      pair_d <= '0;
      pair_e <= '0;
    end else if (middle) begin
      pair_d <= {des_d, low_d};
      pair_e <= {des_e, low_e};
    end else begin
      low_d <= des_d;
      low_e <= des_e;
    end
  end

  always_ff @(posedge ck125 or negedge rst125_n) begin
    if (!rst125_n) begin
      word_d <= '0;
      word_e <= '0;
    end else begin
      word_d <= pair_d;
      word_e <= pair_e;
    end
  end

endmodule
