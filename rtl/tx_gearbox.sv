// ==============================================================================
// tx_gearbox.sv  16-bit words at 125 MHz to 8-bit words at 250 MHz
// ==============================================================================
module tx_gearbox (
  input  logic        ck125,
  input  logic        rst125_n,
  input  logic        ck250,
  input  logic        rst250_n,
  input  logic [15:0] word,
  output logic [7:0]  ser_d
);

  logic       middle;
  logic [7:0] high;

  word_phase u_phase (
    .ck125    (ck125),
    .rst125_n (rst125_n),
    .ck250    (ck250),
    .rst250_n (rst250_n),
    .middle   (middle)
  );

  // low half first, bit 0 first
  always_ff @(posedge ck250 or negedge rst250_n) begin
    if (!rst250_n) begin
      ser_d <= '0;
      high  <= '0;
    end else if (middle) begin
      ser_d <= word[7:0];
      high  <= word[15:8];
    end else begin
      ser_d <= high;
    end
  end

endmodule
